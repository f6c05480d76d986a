.subckt mid_tap vdd vss en vmid

* ENABLE
Xinv enb en vdd vss sg13g2_inv_1 $ complement for the top switch

* SWITCHED DIVIDER
* Two equal PMOS diodes, each with its body on its own source, split vdd in half without
* body effect. Switches at both ends keep the stack symmetric.
XM1 top enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ top switch, drop well below 1 mV at tens of nA
XM2 vmid vmid top top sg13_lv_pmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ upper diode, narrow and long for about 30 nA at tt
XM3 bot bot vmid vmid sg13_lv_pmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower diode, matches XM2
XM4 bot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom switch, matches the top drop
.ends
