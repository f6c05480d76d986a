.subckt latch vdd vss inp inn clk dec

* STRONGARM COMPARATOR
* The tail current is limited by a long device with its gate on vdd rather than by a long clocked
* switch, because a large clocked gate bootstraps the tail node above vdd on the clock edge and
* kicks both inputs by more than 100 mV.
XM0 foot clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ tail switch, small gate for little clock feedthrough
XM11 tail vdd foot vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ tail limiter, slows integration so the inputs recover from the kick
XM1 p inp tail vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small gate against kickback into the amplifier, L for a lower VTH at vdd/2
XM2 q inn tail vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XM1
XM3 outn outp p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ regenerative pair, small for speed
XM4 outp outn q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XM3
XM5 outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ regenerative pair, restores the high side
XM6 outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XM5

* PRECHARGE
XM7 outn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, 5 us to reset
XM8 outp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XM7
XM9 p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears the memory of the last decision
XM10 q clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XM9

* SR LATCH
* Inverters give both comparator outputs the same load in every latch state. With the nand gates
* on them directly the load changed with the stored bit and the offset exceeded 10 mV at ff.
Xsetn set outn vdd vss sg13g2_inv_1 $ set rises when inp > inn
Xresetn reset outp vdd vss sg13g2_inv_1 $ loads outp as Xsetn loads outn
Xq dec reset decn vdd vss sg13g2_nor2_1 $ latch output, one kit input outside
Xqn decn set dec vdd vss sg13g2_nor2_1 $ matches Xq
.ends
