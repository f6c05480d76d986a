.subckt cal_switches vdd vss a b inn out h loop sel

* CONTROL COMPLEMENTS
Xinvl1 loopb loop vdd vss sg13g2_inv_1 $ PMOS gates of the loop switch
Xinvl2 loopt loopb vdd vss sg13g2_inv_1 $ NMOS gates, same delay as loopb
Xinvs1 selb sel vdd vss sg13g2_inv_1 $ selects b
Xinvs2 selt selb vdd vss sg13g2_inv_1 $ selects a

* LOOP SWITCH
* Two transmission gates in series. While the loop is open, mid is pulled down to b, so both devices
* next to h are cut off by at least 0.3 V of gate drive, whatever out does.
XMN1 out loopt mid vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half-micron length for a lower VTH at 0.9 V
XMP1 out loopb mid vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries h near mid supply at 0.9 V
XMN2 mid loopt h vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ second gate of the stack
XMP2 mid loopb h vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second gate of the stack
XMNU mid loopb b vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls mid to b while the loop is open, small because only leakage flows
* The PMOS carries most of the channel charge at the h level, so a half-size dummy on h takes it back.
XMPD h loopt h vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of XMP2, on as XMP2 turns off

* HOLD CAPACITOR
* Referenced to vss like the amplifier's output. The start-up pump's off-state leakage sets most of
* the droop, so a short pump once needed two plates here (0.37 nA at ff, 1.32 V, 70 C).
XCH h vss cap_cmim w=55u l=55u $ about 4.5 pF, G moves by an eighth of its droop

* INPUT SELECT
* No current flows in these switches, so they are small single NMOS devices.
XMSB inn selb b vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sel=0, input from b
XMSA inn selt a vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sel=1, input from a
.ends cal_switches
