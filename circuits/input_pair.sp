.subckt input_pair inp inn dp dn cs

* PAIR FINGERS (ABBAAB BAABBA)
* Every extra finger lowers VSG further and takes headroom from the drains at fast, where VA is low
* and the load's level dn is high.
XMA1 dp inp cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ A, W/L 24 a side, so the tail keeps 50 mV of headroom at ss, bcs rhigh, 0.9 V, 0 C
XMB1 dn inn cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ B
XMB2 dn inn cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ B
XMA2 dp inp cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ A
XMA3 dp inp cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ A
XMB3 dn inn cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ B
XMB4 dn inn cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ B
XMA4 dp inp cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ A
XMA5 dp inp cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ A
XMB5 dn inn cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ B
XMB6 dn inn cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ B, six fingers as A
XMA6 dp inp cs cs sg13_lv_pmos w=9.2u l=2.3u ng=1 as=3.128p ad=3.128p ps=19.08u pd=19.08u $ A, six fingers give 127 um2 a side, sigma near 0.3 mV

.ends input_pair
