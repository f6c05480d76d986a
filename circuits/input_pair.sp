.subckt input_pair inp inn dp dn cs

* PAIR FINGERS (ABBA BAAB)
XMA1 dp inp cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ A, 21 um2 finger, W/L low enough that the source clears dn by 0.15 V at fast
XMB1 dn inn cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ B
XMB2 dn inn cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ B
XMA2 dp inp cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ A
XMB3 dn inn cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ B
XMA3 dp inp cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ A
XMA4 dp inp cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ A, four fingers give 84 um2 for a sigma near 0.39 mV
XMB4 dn inn cs cs sg13_lv_pmos w=3.5u l=6u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ B, four fingers give 84 um2 for a sigma near 0.39 mV

.ends input_pair
