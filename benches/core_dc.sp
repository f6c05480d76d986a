Core alone, DC sweep of g to the balance point V(a) = V(b)

.include ../circuits/pair_array.sp
.include ../circuits/res_string.sp
.include ../circuits/core.sp

* SUPPLY AND GATE DRIVE
Vdd vdd 0 {vdd}
Vg g 0 0.7

* CORE UNDER TEST
Xcore vdd 0 g a b vref ibias 0 core

* LOADS
* The amplifier inputs are a small capacitance on a and b; the output sees the 2 pF hold cap and one gate.
Cina a 0 20f
Cinb b 0 20f
XCref vref 0 cap_cmim w=36.5u l=36.5u
XMref 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vbias ibias bias_sink 0
XMbias bias_sink bias_sink 0 0 sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RUN TEMPERATURE
Btemp temp_c 0 V=temper

.control
save all @n.xcore.xpair.xm1s01.nsg13_lv_nmos[ids] @n.xcore.xmp3.nsg13_lv_pmos[vdss]
dc Vg 0.1 1.3 2m

* BALANCE POINT
let unbalance = v(a) - v(b)
meas dc g_bal when unbalance=0 rise=1

* FIGURES AT BALANCE
let i_m1 = @n.xcore.xpair.xm1s01.nsg13_lv_nmos[ids]
let vt = 8.617333e-5*(v(temp_c) + 273.15)
let slope_n = deriv(v(a))/deriv(ln(i_m1))/vt
let vsd3 = v(vdd) - v(xcore.z)
let headroom3 = vsd3 - abs(@n.xcore.xmp3.nsg13_lv_pmos[vdss])
let vgs2_vt = v(xcore.x)/vt
let ir1 = v(b) - v(xcore.x)
meas dc vgs1 find v(a) at=g_bal
meas dc vgs2_ratio find vgs2_vt at=g_bal
meas dc ir1_bal find ir1 at=g_bal
meas dc n_bal find slope_n at=g_bal
meas dc vt_bal find vt at=g_bal
meas dc vz find v(xcore.z) at=g_bal
meas dc vref_bal find v(vref) at=g_bal
meas dc i_core find i_m1 at=g_bal
meas dc headroom find headroom3 at=g_bal
meas dc i_bias find i(Vbias) at=g_bal

let vgs1_mv = 1000*vgs1
let ir1_mv = 1000*ir1_bal
let nvtln24_mv = 1000*n_bal*vt_bal*ln(24)
let vz_mv = 1000*vz
let vref_mv = 1000*vref_bal
let i_core_na = 1e9*i_core
let vsd_mp3_headroom_mv = 1000*headroom
let g_bal_mv = 1000*g_bal
let ibias_na = 1e9*i_bias
echo "vgs1_mv = $&vgs1_mv"
echo "vgs2_over_vt = $&vgs2_ratio"
echo "ir1_mv = $&ir1_mv"
echo "n_slope = $&n_bal"
echo "nvtln24_mv = $&nvtln24_mv"
echo "vz_mv = $&vz_mv"
echo "vref_mv = $&vref_mv"
echo "i_core_na = $&i_core_na"
echo "vsd_mp3_headroom_mv = $&vsd_mp3_headroom_mv"
echo "g_bal_mv = $&g_bal_mv"
echo "ibias_na = $&ibias_na"
.endc

.end
