.subckt startup vdd vss g isense core_ok

* REFERENCE SINK
* Thick-oxide stack with its gate on vdd. A thin-oxide stack leaked 20 nA (110 nA at fast) through its gates.
XMREFS01 isense vdd sink_1 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS02 sink_1 vdd sink_2 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS03 sink_2 vdd sink_3 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS04 sink_3 vdd sink_4 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS05 sink_4 vdd sink_5 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS06 sink_5 vdd sink_6 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS07 sink_6 vdd sink_7 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS08 sink_7 vdd sink_8 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS09 sink_8 vdd sink_9 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA
XMREFS10 sink_9 vdd vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 in series set about 50 nA

* DETECTOR
* The sink's gate ramps with vdd and drags isense up before the sink conducts. The cap holds isense low during the ramp.
XCsense isense vss cap_cmim w=26u l=26u $ 1 pF against the sink's gate coupling
Xinvsense core_off isense vdd vss sg13g2_inv_1 $ low once isense beats the sink
Xinvok core_ok core_off vdd vss sg13g2_inv_1 $ rail-to-rail core_ok

* PUMP
XMPUMPA g core_off pump_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short L for high VTH, low leakage
XMPUMPB pump_mid core_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair cuts off-state leakage
.ends
