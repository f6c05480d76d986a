mystic-null reference loop gain, broken at the amplifier output (Tian)
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp

Vsup vdd 0 {vdd}

* REFERENCE WITH THE PROBE AT THE AMPLIFIER OUTPUT
Xcore vdd 0 g a b vref ibias h core
Xstart vdd 0 g core_ok h startup
Xamp vdd 0 a inn outa ibias cc rst1 d5 d4 d3 d2 d1 d0 half cal_done core_ok amp
Vprobe outb outa dc 0 ac 0
Iprobe 0 outb dc 0 ac 0
Xswitch vdd 0 a b inn outb h loop sel cal_switches
Xmid vdd 0 mid_en vmid mid_tap
Xlatch vdd 0 outb vmid lclk dec latch
Xlogic vdd 0 0 vdd core_ok dec d5 d4 d3 d2 d1 d0 half loop sel cc rst1 lclk mid_en cal_done logic_if

* LOADS
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load
XCWg g 0 cparasitic c=5f
XCWa a 0 cparasitic c=5f
XCWb b 0 cparasitic c=5f
XCWinn inn 0 cparasitic c=5f
XCWh h 0 cparasitic c=5f
XCWout outb 0 cparasitic c=5f

* The reference has a zero-current state, so the operating point is started near the live one, the
* levels of core_dc told apart by the corner's supply. With g alone the DC point failed, and with the
* Rz fault at slow the transient fallback failed too. Every node gets 1 Tohm to ground as well, without
* which the operating point at ss_bcs failed with the G driver; its pA pull is far below the core's nA.
.options rshunt=1e12
.nodeset v(g)={vdd < 1.0 ? vdd-0.42 : vdd > 1.25 ? vdd-0.34 : vdd-0.38}
+ v(h)=0.58 v(a)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35} v(b)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35}
.control
op
let vref_op_mv = v(vref) * 1000
let offset_op_mv = (v(a) - v(inn)) * 1000
echo "vref_op_mv = $&vref_op_mv"
echo "offset_op_mv = $&offset_op_mv"
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let a1 = ac1.v(outb)
let b1 = ac1.i(vprobe)
let c2 = ac2.v(outb)
let d2 = ac2.i(vprobe)
let loopgain = -1 / (1 - 1 / (2 * (b1 * c2 - a1 * d2) + a1 + d2))
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
meas ac f180 when phase_deg=-180 fall=1
meas ac gain_at_f180 find gain_db at=f180
let pm = 180 + phase_at_ugf
let ugf_k = ugf / 1000
let gm = -gain_at_f180
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
echo "gain_margin_db = $&gm"
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase_deg
.endc
.end
