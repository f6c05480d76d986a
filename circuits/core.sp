.subckt core vdd vss g a b vref isense ibias

* PMOS MIRROR
XMP1 a g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ moderate inversion, matched to MP2
XMP2 b g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ moderate inversion
XMP3 z g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ moderate inversion
XMPS isense g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ start-up sense copy
XMPB ibias g vdd vdd sg13_lv_pmos w=5.2u l=10u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 0.4 of a unit for the amplifier bias

* PTAT PAIR AND RESISTORS
Xpair a x vss pair_array
Xres b x z d vref vss res_string

* CTAT DIODE
XM3S01 d d d_1 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S02 d_1 d d_2 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S03 d_2 d d_3 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S04 d_3 d d_4 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S05 d_4 d d_5 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S06 d_5 d d_6 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S07 d_6 d d_7 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S08 d_7 d d_8 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S09 d_8 d d_9 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S10 d_9 d d_10 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S11 d_10 d d_11 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S12 d_11 d d_12 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S13 d_12 d d_13 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S14 d_13 d d_14 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S15 d_14 d d_15 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S16 d_15 d d_16 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S17 d_16 d d_17 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S18 d_17 d d_18 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S19 d_18 d d_19 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S20 d_19 d d_20 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S21 d_20 d d_21 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S22 d_21 d d_22 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S23 d_22 d d_23 vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term
XM3S24 d_23 d vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 24 x 0.13u, highest VTH for the CTAT term

* WIRE LOADS
XCWA a vss cparasitic c=5f
XCWB b vss cparasitic c=5f
XCWX x vss cparasitic c=5f
XCWZ z vss cparasitic c=5f
XCWD d vss cparasitic c=5f
XCWVREF vref vss cparasitic c=5f
.ends
