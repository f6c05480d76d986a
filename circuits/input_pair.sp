.subckt input_pair inp inn dp dn cs

* PAIR FINGERS (ABBA BAAB)
XMA1 dp inp cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ A, 21 um2 finger, W/L 1: VSG low enough for the tail at ss, 0.9 V, 0 C, high enough that the source clears dn by 0.15 V at fast
XMB1 dn inn cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ B
XMB2 dn inn cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ B
XMA2 dp inp cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ A
XMB3 dn inn cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ B
XMA3 dp inp cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ A
XMA4 dp inp cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ A, four fingers give 85 um2 for a sigma near 0.39 mV
XMB4 dn inn cs cs sg13_lv_pmos w=4.6u l=4.6u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ B, four fingers give 85 um2 for a sigma near 0.39 mV

.ends input_pair
