.subckt amp vdd vss inp inn out ibias cc rst1 d5 d4 d3 d2 d1 d0 half cal_done core_ok

* BIAS
XMB1 ibias ibias vss vss sg13_lv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode for the core's 100 nA, long against DIBL
XMB2 ibias ibias vss vss sg13_lv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second half of the diode
XMB3 pb ibias vss vss sg13_lv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of ibias, 50 nA into pb
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ PMOS unit, weak inversion at 50 nA
* The DAC units (about 3000 um2 of gate) get their own diode. On pb they made a pole near 15 kHz in the
* bias of the tail and loads, inside the reference loop, and a slow settling tail after start-up.
XMB4 pbd ibias vss vss sg13_lv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 nA for the DAC diode
XMPBD pbd pbd vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ DAC bias diode, a PMOS unit

* TAIL
XMT1 cs pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four units, 200 nA
XMT2 cs pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ tail unit
XMT3 cs pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ tail unit
XMT4 cs pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ tail unit

* INPUT PAIR
Xpair inp inn o1 dn cs input_pair

* LOAD MIRROR
* Stacks of 4 devices keep the load near strong inversion at 120 um2, so its mismatch stays below 0.25 mV at the input.
XML1 dn dn ml1 vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ diode side, 3/40 um in all, wide so dn leaves the input pair its headroom at fast
XML2 ml1 dn ml2 vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ diode side
XML3 ml2 dn ml3 vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ diode side
XML4 ml3 dn vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ diode side
XMR1 o1 dn mr1 vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ output side, 3/40 um in all
XMR2 mr1 dn mr2 vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ output side
XMR3 mr2 dn mr3 vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ output side
XMR4 mr3 dn vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ output side

* SECOND STAGE
* Three stacks with the load's W/L at three times its current, so o1 balances near the level of dn
* at every corner and the load's output side stays in saturation. Their length is half the load's,
* which quarters the gate area on o1 and so raises the gain that stage 1 reaches in the 5 us
* before a decision.
XMS1_1 out o1 ms1_1 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ load W/L at half its length, 100 nA
XMS1_2 ms1_1 o1 ms1_2 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS1_3 ms1_2 o1 ms1_3 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS1_4 ms1_3 o1 vss vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS2_1 out o1 ms2_1 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS2_2 ms2_1 o1 ms2_2 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS2_3 ms2_2 o1 ms2_3 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS2_4 ms2_3 o1 vss vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS3_1 out o1 ms3_1 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS3_2 ms3_1 o1 ms3_2 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS3_3 ms3_2 o1 ms3_3 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMS3_4 ms3_3 o1 vss vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second-stage stack
XMSL1 out pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ six PMOS units, 300 nA
XMSL2 out pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ load unit
XMSL3 out pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ load unit
XMSL4 out pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ load unit
XMSL5 out pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ load unit
XMSL6 out pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ load unit

* RESET LEVEL
* One second-stage stack as a diode with a third of the second-stage current sets the level that
* stage 1 is reset to, so stage 1 starts within millivolts of its balance.
XMRP1 vrst pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two load units, one third of the second stage
XMRP2 vrst pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ replica load unit
XMRN1 vrst vrst mrn1 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ one second-stage stack as a diode
XMRN2 mrn1 vrst mrn2 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ replica stack
XMRN3 mrn2 vrst mrn3 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ replica stack
XMRN4 mrn3 vrst mrn4 vss sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ replica stack
XMRE mrn4 legs_on vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ leg switch, wide against a drop at the foot of the replica
XMRS o1 rst1 vrst vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to keep the injection well below 0.1 mV at the input

* START-UP HOLD
* While core_ok is low, o1 sits on vrst, so the second stage sinks what its load sources at any
* bias and only the start-up pump moves h. Unheld, o1 followed h through Cc and the second stage
* sank the pump current. The current that a rising h drives through Cc into vrst is still copied
* by the second stage, so h sees about four times Cc beside the hold capacitor.
Xinvok core_okb core_ok vdd vss sg13g2_inv_1 $ hold control
XMRH o1 core_okb vrst vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ beside XMRS, same size

* CALIBRATION LEGS
* The reset replica and the park leg are cut at their foot while cal_done and core_ok are both
* high. A fall of core_ok after calibration brings them back for the hold. Cut at the foot, vrst
* and vpark rise to vdd, so XMRS, XMRH and XMCP see a negative gate drive and leak nothing into o1.
Xlegs legs_on cal_done core_ok vdd vss sg13g2_nand2_1 $ high while a leg is needed

* COMPENSATION
Xinvc ccb cc vdd vss sg13g2_inv_1 $ park control
XMCS o1 cc ccn vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Cc switch, a few kohm beside Rz
* The open network is parked on its own replica, because Cc currents would disturb vrst while out slews.
XMQP vpark pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one PMOS unit, 50 nA
XMQN1 vpark vpark mqn1 vss sg13_lv_nmos w=0.75u l=5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ half-width second-stage stack, its density at 50 nA
XMQN2 mqn1 vpark mqn2 vss sg13_lv_nmos w=0.75u l=5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ park stack
XMQN3 mqn2 vpark mqn3 vss sg13_lv_nmos w=0.75u l=5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ park stack
XMQN4 mqn3 vpark mqn4 vss sg13_lv_nmos w=0.75u l=5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ park stack
XMQE mqn4 legs_on vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leg switch
XMCP ccn ccb vpark vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks ccn while cc=0, so closing Cc barely kicks o1
XRZ ccn ccm vss rhigh w=1u l=180u b=0 $ about 240 k, the zero sits on the output pole
* The output side is switched too. Left on out during the search, Cc held out to a few tens of mV of
* swing in 5 us, and the decision followed out's starting level instead of the residual.
XMCON out cc cco vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ output-side Cc switch, 1 um for a low VTH at mid-rail
XMCOP out ccb cco vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ passes G levels up to vdd at fast
* The bottom plates sit on ccm, so their parasitic loads neither G nor stage 1 during the search.
XCC1 cco ccm cap_cmim w=55u l=55u $ two plates, about 9 pF, loop crossover 9 to 22 kHz through the G driver
XCC2 cco ccm cap_cmim w=55u l=55u $ Cc plate

* TRIM DAC
Xdac vdd vss pbd dn o1 d5 d4 d3 d2 d1 d0 half dac

* WIRE LOADS
XCW1 cs vss cparasitic c=5f $ joins children
XCW2 o1 vss cparasitic c=5f $ joins children
XCW3 dn vss cparasitic c=5f $ joins children
XCW4 pbd vss cparasitic c=5f $ joins children
.ends amp
