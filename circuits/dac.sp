.subckt dac vdd vss pb outp outn d5 d4 d3 d2 d1 d0 half

* BIT COMPLEMENTS
Xinvb5 d5b d5 vdd vss sg13g2_inv_1 $ drives the outp switch
Xinvt5 d5t d5b vdd vss sg13g2_inv_1 $ drives the outn switch, same delay as d5b
Xinvb4 d4b d4 vdd vss sg13g2_inv_1 $ drives the outp switch
Xinvt4 d4t d4b vdd vss sg13g2_inv_1 $ drives the outn switch, same delay as d4b
Xinvb3 d3b d3 vdd vss sg13g2_inv_1 $ drives the outp switch
Xinvt3 d3t d3b vdd vss sg13g2_inv_1 $ drives the outn switch, same delay as d3b
Xinvb2 d2b d2 vdd vss sg13g2_inv_1 $ drives the outp switch
Xinvt2 d2t d2b vdd vss sg13g2_inv_1 $ drives the outn switch, same delay as d2b
Xinvb1 d1b d1 vdd vss sg13g2_inv_1 $ drives the outp switch
Xinvt1 d1t d1b vdd vss sg13g2_inv_1 $ drives the outn switch, same delay as d1b
Xinvb0 d0b d0 vdd vss sg13g2_inv_1 $ drives the outp switch
Xinvt0 d0t d0b vdd vss sg13g2_inv_1 $ drives the outn switch, same delay as d0b
Xinvbh halfb half vdd vss sg13g2_inv_1 $ drives the outn switch of the half unit
Xinvth halft halfb vdd vss sg13g2_inv_1 $ drives the park switch of the half unit

* BIT 5
XMU5_0 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source, 46 um2 for 1 % sigma, 0.44 nA for a 0.32 mV step
XMU5_1 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_2 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_3 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_4 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_5 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_6 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_7 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_8 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_9 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_10 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_11 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_12 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_13 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_14 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_15 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_16 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_17 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_18 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_19 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_20 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_21 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_22 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_23 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_24 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_25 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_26 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_27 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_28 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_29 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_30 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU5_31 s5 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMP5 outp d5b s5 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d5=1, narrow because its drain junction leaks into the output
XMN5 outn d5t s5 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d5=0

* BIT 4
XMU4_0 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source, 46 um2 for 1 % sigma, 0.44 nA for a 0.32 mV step
XMU4_1 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_2 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_3 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_4 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_5 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_6 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_7 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_8 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_9 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_10 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_11 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_12 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_13 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_14 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU4_15 s4 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMP4 outp d4b s4 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d4=1, narrow because its drain junction leaks into the output
XMN4 outn d4t s4 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d4=0

* BIT 3
XMU3_0 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source, 46 um2 for 1 % sigma, 0.44 nA for a 0.32 mV step
XMU3_1 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU3_2 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU3_3 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU3_4 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU3_5 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU3_6 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU3_7 s3 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMP3 outp d3b s3 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d3=1, narrow because its drain junction leaks into the output
XMN3 outn d3t s3 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d3=0

* BIT 2
XMU2_0 s2 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source, 46 um2 for 1 % sigma, 0.44 nA for a 0.32 mV step
XMU2_1 s2 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU2_2 s2 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMU2_3 s2 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMP2 outp d2b s2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d2=1, narrow because its drain junction leaks into the output
XMN2 outn d2t s2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d2=0

* BIT 1
XMU1_0 s1 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source, 46 um2 for 1 % sigma, 0.44 nA for a 0.32 mV step
XMU1_1 s1 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMP1 outp d1b s1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d1=1, narrow because its drain junction leaks into the output
XMN1 outn d1t s1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d1=0

* BIT 0
XMU0_0 s0 pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source, 46 um2 for 1 % sigma, 0.44 nA for a 0.32 mV step
XMP0 outp d0b s0 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d0=1, narrow because its drain junction leaks into the output
XMN0 outn d0t s0 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, on when d0=0

* HALF UNIT
XMUH sh pb vdd vdd sg13_lv_pmos w=1u l=46u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source
XMHN outn halfb sh vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half step down while half=1
XMHP vss halft sh vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the unit while half=0
.ends dac
