Core and start-up from a 10 us supply ramp, h held weakly by the bench

.include ../circuits/core.sp

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 10u {vdd})
Vsupply_su vdd vdd_su 0

* AMPLIFIER STAND-IN
* While core_ok is low the amplifier holds o1 on its reset replica, so h sees the hold capacitor and Cc,
* whose current the second stage mirrors three times over: about 40 pF in all. 50 Mohm to 0.58 V (about
* the balanced h of the loop) would start the core alone only after milliseconds, so a start within
* the ramp is the pump's work.
Vh_bal h_bal 0 0.58
Rhold h_bal h 50Meg
XChold h 0 cap_cmim w=55u l=55u
XCmiller h 0 cap_cmim w=155u l=155u $ 4 Cc, about 36 pF

* CORE AND START-UP
Xcore vdd 0 g a b vref ibias h core
Vpump h h_su 0
Xstart vdd_su 0 g core_ok h_su startup
Xok_load ok_load core_ok vdd 0 sg13g2_inv_1

* LOADS
XCref vref 0 cap_cmim w=36.5u l=36.5u
XMref 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vbias ibias bias_sink 0
XMbias bias_sink bias_sink 0 0 sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* START-UP WITH NO CORE CURRENT
* G is held at vdd, so its copies carry no current and its core_ok must stay low with the pump on.
Xdead vdd 0 g_dead core_ok_dead h_dead startup
Vg_dead g_dead vdd 0
XCh_dead h_dead 0 cap_cmim w=55u l=55u

.save v(vdd) v(g) v(a) v(b) v(vref) v(core_ok) v(core_ok_dead) i(Vsupply_su) i(Vpump) i(Vbias)

.control
tran 20n 100u
let vdd_final = v(vdd)[length(v(vdd))-1]
let vdd_half = vdd_final/2
meas tran t_ok when v(core_ok)=$&vdd_half rise=1
meas tran pump_after avg i(Vpump) from=80u to=100u
meas tran su_after avg i(Vsupply_su) from=80u to=100u
meas tran vref_end find v(vref) at=100u
meas tran g_end find v(g) at=100u
meas tran dead_ok max v(core_ok_dead) from=10u to=100u
let core_ok_time_us = 1e6*t_ok
let pump_na_after = 1e9*abs(pump_after)
let startup_ua = 1e6*su_after
let vref_end_mv = 1000*vref_end
let g_end_mv = 1000*g_end
let core_ok_dead_mv = 1000*dead_ok
echo "core_ok_time_us = $&core_ok_time_us"
echo "pump_na_after = $&pump_na_after"
echo "startup_ua = $&startup_ua"
echo "vref_end_mv = $&vref_end_mv"
echo "g_end_mv = $&g_end_mv"
echo "core_ok_dead_mv = $&core_ok_dead_mv"
.endc

.end
