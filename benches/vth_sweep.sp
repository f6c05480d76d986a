VTH of sg13_lv_nmos against L

* VTH here is VGS of a diode-connected device at ID = 100 nA * W/L, W = 10 um.

* LENGTH SWEEP
Il0p13 0 g0p13 {100n*10/0.13}
XMl0p13 g0p13 g0p13 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il0p18 0 g0p18 {100n*10/0.18}
XMl0p18 g0p18 g0p18 0 0 sg13_lv_nmos w=10u l=0.18u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il0p25 0 g0p25 {100n*10/0.25}
XMl0p25 g0p25 g0p25 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il0p35 0 g0p35 {100n*10/0.35}
XMl0p35 g0p35 g0p35 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il0p5 0 g0p5 {100n*10/0.5}
XMl0p5 g0p5 g0p5 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il0p7 0 g0p7 {100n*10/0.7}
XMl0p7 g0p7 g0p7 0 0 sg13_lv_nmos w=10u l=0.7u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il1 0 g1 {100n*10/1}
XMl1 g1 g1 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il1p5 0 g1p5 {100n*10/1.5}
XMl1p5 g1p5 g1p5 0 0 sg13_lv_nmos w=10u l=1.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il2 0 g2 {100n*10/2}
XMl2 g2 g2 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il3 0 g3 {100n*10/3}
XMl3 g3 g3 0 0 sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il5 0 g5 {100n*10/5}
XMl5 g5 g5 0 0 sg13_lv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Il10 0 g10 {100n*10/10}
XMl10 g10 g10 0 0 sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SINGLE 44 UM2 DEVICES AT THE CORE CURRENTS
Ione4 0 one4_0 250n
XMone4_0 one4_0 one4_0 0 0 sg13_lv_nmos w=11u l=4u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
Itwo4 0 two4_0 {250n/24}
XMtwo4_0 two4_0 two4_0 0 0 sg13_lv_nmos w=11u l=4u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
Ione11 0 one11_0 250n
XMone11_0 one11_0 one11_0 0 0 sg13_lv_nmos w=4u l=11u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Itwo11 0 two11_0 {250n/24}
XMtwo11_0 two11_0 two11_0 0 0 sg13_lv_nmos w=4u l=11u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STACKS OF THE FIRST CUT, 22 x 11.5/0.18 FOR M1 AND M2, 24 x 6.5/0.13 FOR M3 (THE CORE NOW USES
* 28 x 9.05/0.18 AND A THICK-OXIDE M3)
Im1 0 m1_0 250n
XMm1_0 m1_0 m1_0 m1_1 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_1 m1_1 m1_0 m1_2 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_2 m1_2 m1_0 m1_3 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_3 m1_3 m1_0 m1_4 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_4 m1_4 m1_0 m1_5 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_5 m1_5 m1_0 m1_6 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_6 m1_6 m1_0 m1_7 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_7 m1_7 m1_0 m1_8 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_8 m1_8 m1_0 m1_9 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_9 m1_9 m1_0 m1_10 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_10 m1_10 m1_0 m1_11 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_11 m1_11 m1_0 m1_12 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_12 m1_12 m1_0 m1_13 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_13 m1_13 m1_0 m1_14 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_14 m1_14 m1_0 m1_15 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_15 m1_15 m1_0 m1_16 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_16 m1_16 m1_0 m1_17 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_17 m1_17 m1_0 m1_18 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_18 m1_18 m1_0 m1_19 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_19 m1_19 m1_0 m1_20 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_20 m1_20 m1_0 m1_21 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm1_21 m1_21 m1_0 0 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
Im2 0 m2_0 {250n/24}
XMm2_0 m2_0 m2_0 m2_1 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_1 m2_1 m2_0 m2_2 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_2 m2_2 m2_0 m2_3 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_3 m2_3 m2_0 m2_4 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_4 m2_4 m2_0 m2_5 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_5 m2_5 m2_0 m2_6 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_6 m2_6 m2_0 m2_7 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_7 m2_7 m2_0 m2_8 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_8 m2_8 m2_0 m2_9 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_9 m2_9 m2_0 m2_10 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_10 m2_10 m2_0 m2_11 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_11 m2_11 m2_0 m2_12 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_12 m2_12 m2_0 m2_13 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_13 m2_13 m2_0 m2_14 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_14 m2_14 m2_0 m2_15 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_15 m2_15 m2_0 m2_16 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_16 m2_16 m2_0 m2_17 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_17 m2_17 m2_0 m2_18 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_18 m2_18 m2_0 m2_19 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_19 m2_19 m2_0 m2_20 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_20 m2_20 m2_0 m2_21 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
XMm2_21 m2_21 m2_0 0 0 sg13_lv_nmos w=11.5u l=0.18u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
Im3 0 m3_0 150n
XMm3_0 m3_0 m3_0 m3_1 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_1 m3_1 m3_0 m3_2 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_2 m3_2 m3_0 m3_3 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_3 m3_3 m3_0 m3_4 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_4 m3_4 m3_0 m3_5 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_5 m3_5 m3_0 m3_6 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_6 m3_6 m3_0 m3_7 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_7 m3_7 m3_0 m3_8 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_8 m3_8 m3_0 m3_9 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_9 m3_9 m3_0 m3_10 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_10 m3_10 m3_0 m3_11 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_11 m3_11 m3_0 m3_12 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_12 m3_12 m3_0 m3_13 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_13 m3_13 m3_0 m3_14 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_14 m3_14 m3_0 m3_15 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_15 m3_15 m3_0 m3_16 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_16 m3_16 m3_0 m3_17 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_17 m3_17 m3_0 m3_18 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_18 m3_18 m3_0 m3_19 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_19 m3_19 m3_0 m3_20 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_20 m3_20 m3_0 m3_21 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_21 m3_21 m3_0 m3_22 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_22 m3_22 m3_0 m3_23 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XMm3_23 m3_23 m3_0 0 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u

.control
op
let vth_l0p13_mv = 1000*v(g0p13)
echo "vth_l0p13_mv = $&vth_l0p13_mv"
let vth_l0p18_mv = 1000*v(g0p18)
echo "vth_l0p18_mv = $&vth_l0p18_mv"
let vth_l0p25_mv = 1000*v(g0p25)
echo "vth_l0p25_mv = $&vth_l0p25_mv"
let vth_l0p35_mv = 1000*v(g0p35)
echo "vth_l0p35_mv = $&vth_l0p35_mv"
let vth_l0p5_mv = 1000*v(g0p5)
echo "vth_l0p5_mv = $&vth_l0p5_mv"
let vth_l0p7_mv = 1000*v(g0p7)
echo "vth_l0p7_mv = $&vth_l0p7_mv"
let vth_l1_mv = 1000*v(g1)
echo "vth_l1_mv = $&vth_l1_mv"
let vth_l1p5_mv = 1000*v(g1p5)
echo "vth_l1p5_mv = $&vth_l1p5_mv"
let vth_l2_mv = 1000*v(g2)
echo "vth_l2_mv = $&vth_l2_mv"
let vth_l3_mv = 1000*v(g3)
echo "vth_l3_mv = $&vth_l3_mv"
let vth_l5_mv = 1000*v(g5)
echo "vth_l5_mv = $&vth_l5_mv"
let vth_l10_mv = 1000*v(g10)
echo "vth_l10_mv = $&vth_l10_mv"
let vgs1_l4_mv = 1000*v(one4_0)
let vgs2_l4_mv = 1000*v(two4_0)
echo "vgs1_l4_mv = $&vgs1_l4_mv"
echo "vgs2_l4_mv = $&vgs2_l4_mv"
let vgs1_l11_mv = 1000*v(one11_0)
let vgs2_l11_mv = 1000*v(two11_0)
echo "vgs1_l11_mv = $&vgs1_l11_mv"
echo "vgs2_l11_mv = $&vgs2_l11_mv"
let vgs1_stack_mv = 1000*v(m1_0)
let vgs2_stack_mv = 1000*v(m2_0)
echo "vgs1_stack_mv = $&vgs1_stack_mv"
echo "vgs2_stack_mv = $&vgs2_stack_mv"
let vgs3_stack_mv = 1000*v(m3_0)
echo "vgs3_stack_mv = $&vgs3_stack_mv"
.endc

.end
