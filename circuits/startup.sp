.subckt startup vdd vss g core_ok h

* SENSE COPIES
XMPR nr g vdd vdd sg13_lv_pmos w=2.6u l=10u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ reference leg, 0.2 of a core unit
XMPC det g vdd vdd sg13_lv_pmos w=2.6u l=10u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ compare leg, 0.2 of a core unit

* PTAT REPLICA
* MD is one unit as a diode on the reference leg. MS, four units with the same gate, sinks the
* compare leg through RS, so its capacity is 4*I*exp(-I*RS/VT) and falls below the copy current I
* once I*RS = VT*ln(4). RS puts that point near 0.7 of the final core current, and its ratio to R1
* takes out the resistor corner and most of the temperature.
XMD nr nr vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit as a diode
XMS det nr ns vss sg13_lv_nmos w=1u l=10u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 units, pull det low until the core runs
XRS ns vss vss rhigh w=1u l=960u b=0 $ about 1.3 Mohm

* DETECTOR
* det stays low through the ramp (the cap) and with no core current (the NMOS leakage of MS beats
* that of the PMOS copy), so the pump runs until the core passes the replica point. With 1 pF, det
* trailed the core by several microseconds and the pump drove h far past its settled level.
XCdet det vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, well above the junctions that couple det to vdd
Xinvoff core_off det vdd vss sg13g2_inv_1 $ pump control
Xinvok core_ok core_off vdd vss sg13g2_inv_1 $ rail-to-rail core_ok

* PUMP
* A long device limits the current to 0.8, 2.1 and 2.7 uA at slow, tt and fast (h at 0.5 V). The held
* amplifier loads h with the hold capacitor and about four times Cc, and core_ok rises 10.9 to 19.5 us
* after the start of a 10 us ramp at the corners of CI.
XMPUMP h core_ok vdd vdd sg13_lv_pmos w=0.4u l=5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ current-limited pump
.ends
