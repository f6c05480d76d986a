* written for tests/test_merge.py: three fingers of one level, one drawn the other way round, and one other device
.subckt cell a x vss
X0 x_1 x x vss sg13_lv_nmos ad=2p pd=10u as=4p ps=20u w=11.5u l=0.18u pre_layout=0
X1 x x x_1 vss sg13_lv_nmos ad=4p pd=20u as=2p ps=10u w=11.5u l=0.18u pre_layout=0
X2 x_1 x x vss sg13_lv_nmos ad=2p pd=10u as=1p
+ ps=5u w=11.5u l=0.18u pre_layout=0
X3 a a vss vss sg13_lv_nmos ad=2p pd=10u as=2p ps=10u w=11.5u l=0.18u pre_layout=0
C0 x vss 1.5f
C1 a x 0.2f
.ends cell
