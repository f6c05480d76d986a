mystic-null closed-loop step of 1 mV in series with +in, code pinned, seen on V(B) - V(A)
.include ../circuits/core.sp
.include ../circuits/amp.sp

* Trim code of the nominal powerup run at the corner, given with --at code=N or by default 32.
.param code=32

* The supply ramps in 10 us and the start-up runs, because the slow corner finds no operating point.
Vsup vdd 0 PWL(0 0 10u {vdd})

* REFERENCE LOOP
* The step source sits between B and the input select, so the loop sees a 1 mV offset step at 200 us.
Xcore vdd 0 g a b vref ibias h core
Xstart vdd 0 g core_ok h startup
Vstep bs b PWL(0 0 200u 0 200.01u 1m)
Xamp vdd 0 a inn out ibias cc rst1 d5 d4 d3 d2 d1 d0 half cal_done core_ok amp
Xswitch vdd 0 a bs inn out h loop sel cal_switches
Xok_load ok_load core_ok vdd 0 sg13g2_buf_1

* CONTROLS THROUGH KIT BUFFERS
Vd5 d5s 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vd4 d4s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vd3 d3s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vd2 d2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vd1 d1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vd0 d0s 0 {vdd * (code - 2 * floor(code / 2))}
Xb5 d5 d5s vdd 0 sg13g2_buf_1
Xb4 d4 d4s vdd 0 sg13g2_buf_1
Xb3 d3 d3s vdd 0 sg13g2_buf_1
Xb2 d2 d2s vdd 0 sg13g2_buf_1
Xb1 d1 d1s vdd 0 sg13g2_buf_1
Xb0 d0 d0s vdd 0 sg13g2_buf_1
Xhalf half 0 vdd 0 sg13g2_buf_1
Xloop loop vdd vdd 0 sg13g2_buf_1
Xsel sel 0 vdd 0 sg13g2_buf_1
Xcc cc vdd vdd 0 sg13g2_buf_1
Xrst1 rst1 0 vdd 0 sg13g2_buf_1
Xcal_done cal_done 0 vdd 0 sg13g2_buf_1

* LOADS
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load
Xmid vdd 0 0 vmid mid_tap
Xlatch vdd 0 out vmid 0 dec latch
XCWg g 0 cparasitic c=5f
XCWa a 0 cparasitic c=5f
XCWb b 0 cparasitic c=5f
XCWinn inn 0 cparasitic c=5f
XCWh h 0 cparasitic c=5f
XCWout out 0 cparasitic c=5f

.save v(inn) v(a) v(b) v(g) v(h) v(xamp.pb) v(xamp.pbd)
.control
tran 50n 400u
let err = v(b) - v(a)
meas tran e0 avg err from=190u to=199u
meas tran e1 avg err from=390u to=399u
let step_mv = 1000 * (e1 - e0)
echo "step_mv = $&step_mv"
let rel = abs((err - e1) / (e1 - e0))
* time after the step at which the remaining error falls below 1 %, 5 % and 20 % of the step
meas tran t20 when rel=0.2 cross=last
meas tran t5 when rel=0.05 cross=last
meas tran t1 when rel=0.01 cross=last
let settle20_us = 1e6 * (t20 - 200u)
let settle5_us = 1e6 * (t5 - 200u)
let settle1_us = 1e6 * (t1 - 200u)
echo "settle20_us = $&settle20_us"
echo "settle5_us = $&settle5_us"
echo "settle1_us = $&settle1_us"
meas tran r30 find rel at=230u
meas tran r60 find rel at=260u
echo "rest_30us = $&r30"
echo "rest_60us = $&r60"
.endc
.end
