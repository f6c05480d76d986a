Core alone from 0 to 70 C, g set by a bench loop to V(a) = V(b)

.include ../circuits/pair_array.sp
.include ../circuits/res_string.sp
.include ../circuits/core.sp

* SUPPLY AND LOOP
* A behavioural source stands in for the amplifier, so that the core's own temperature behaviour is
* seen without the amplifier's offset and the trim.
Vdd vdd 0 {vdd}
Bloop g 0 V=max(0, min({vdd}, 0.6 + 1000*(v(b) - v(a))))
.nodeset v(g)={vdd - 0.4}

* CORE UNDER TEST
Xcore vdd 0 g a b vref ibias 0 core
Vbias ibias 0 0
XCref vref 0 cap_cmim w=36.5u l=36.5u
XMref 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The first point, 72 C, lies outside the range and is not measured.
.dc temp 72 0 -1
.control
run
let ptat = v(xcore.z) - v(xcore.d)
meas dc vref_max max v(vref) from=0 to=70
meas dc vref_min min v(vref) from=0 to=70
meas dc vref_avg avg v(vref) from=0 to=70
meas dc vref_0 find v(vref) at=0
meas dc vref_27 find v(vref) at=27
meas dc vref_70 find v(vref) at=70
meas dc vz_0 find v(xcore.z) at=0
meas dc vz_27 find v(xcore.z) at=27
meas dc vz_70 find v(xcore.z) at=70
meas dc vd_0 find v(xcore.d) at=0
meas dc vd_70 find v(xcore.d) at=70
meas dc ptat_0 find ptat at=0
meas dc ptat_70 find ptat at=70
let tc_ppm = (vref_max - vref_min) / (vref_avg * 70) * 1e6
let vref_mv = 1000 * vref_27
let vref_drift_mv = 1000 * (vref_70 - vref_0)
let vz_mv = 1000 * vz_27
let vz_drift_mv = 1000 * (vz_70 - vz_0)
let vd_drift_mv = 1000 * (vd_70 - vd_0)
let ptat_drift_mv = 1000 * (ptat_70 - ptat_0)
echo "tc_ppm = $&tc_ppm"
echo "vref_mv = $&vref_mv"
echo "vref_drift_mv = $&vref_drift_mv"
echo "vz_mv = $&vz_mv"
echo "vz_drift_mv = $&vz_drift_mv"
echo "vd_drift_mv = $&vd_drift_mv"
echo "ptat_drift_mv = $&ptat_drift_mv"
.endc

.end
