hold: loop switch resistance and droop of the held G over the open phase
.include ../circuits/core.sp
.include ../circuits/amp.sp
* Every node gets 1 Tohm to ground: at ss, 0 C, 1.32 V the transient operating point of the held
* instances failed without it ("Timestep too small"). Its pA pull is two orders below the leakage
* onto h.
.options rshunt=1e12

* SUPPLY AND CONTROLS
* The loop opens at 2 us with the controls of the open edge: loop and cc fall, sel and mid_en rise.
Vdd vdd 0 {vdd}
Vloop loops 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vsel sels 0 pwl(0 0 2u 0 2.01u {vdd})
Xbl loop loops vdd 0 sg13g2_buf_1
Xbc cc loops vdd 0 sg13g2_buf_1
Xbs sel sels vdd 0 sg13g2_buf_1
Xbm mid_en sels vdd 0 sg13g2_buf_1
Xrst rst1 vdd 0 sg13g2_tielo
Xlclk lclk vdd 0 sg13g2_tielo
Xhalf half vdd 0 sg13g2_tielo
Xone one vdd 0 sg13g2_tiehi
Xzero zero vdd 0 sg13g2_tielo
Xbr rise sels vdd 0 sg13g2_buf_1
Xbf fall loops vdd 0 sg13g2_buf_1

* HELD H WITH OUT AT EACH RAIL
* Each copy is the whole loop, calibrated from its own closed state, so h starts at its live level.
* Both hold code 100000 until the open edge, which puts both inputs on A and applies a full-scale
* code, 111111 or 000000, so the second stage takes out to vdd or vss through its own output
* impedance. A full-scale code held from the start moved h by 50 mV.
Xcoreh vdd 0 gh ah bh vrefh ibiash hh core
Xstarth vdd 0 gh okh hh startup
Xamph vdd 0 ah innh outh ibiash cc rst1 one rise rise rise rise rise half zero okh amp
Xswh vdd 0 ah bh innh outh hh loop sel cal_switches
Xmidh vdd 0 mid_en vmidh mid_tap
Xlatchh vdd 0 outh vmidh lclk dech latch

Xcorel vdd 0 gl al bl vrefl ibiasl hl core
Xstartl vdd 0 gl okl hl startup
Xampl vdd 0 al innl outl ibiasl cc rst1 fall zero zero zero zero zero half zero okl amp
Xswl vdd 0 al bl innl outl hl loop sel cal_switches
Xmidl vdd 0 mid_en vmidl mid_tap
Xlatchl vdd 0 outl vmidl lclk decl latch

* WIRE LOADS
XCWgh gh 0 cparasitic c=5f
XCWhh hh 0 cparasitic c=5f
XCWah ah 0 cparasitic c=5f
XCWbh bh 0 cparasitic c=5f
XCWinnh innh 0 cparasitic c=5f
XCWouth outh 0 cparasitic c=5f
XCWibiash ibiash 0 cparasitic c=5f
XCWvmidh vmidh 0 cparasitic c=5f
XCWgl gl 0 cparasitic c=5f
XCWhl hl 0 cparasitic c=5f
XCWal al 0 cparasitic c=5f
XCWbl bl 0 cparasitic c=5f
XCWinnl innl 0 cparasitic c=5f
XCWoutl outl 0 cparasitic c=5f
XCWibiasl ibiasl 0 cparasitic c=5f
XCWvmidl vmidl 0 cparasitic c=5f
XCWloop loop 0 cparasitic c=5f
XCWsel sel 0 cparasitic c=5f
XCWcc cc 0 cparasitic c=5f
XCWmid_en mid_en 0 cparasitic c=5f
XCWrise rise 0 cparasitic c=5f
XCWfall fall 0 cparasitic c=5f

* ON RESISTANCE
* A probe of the switch alone, with out and h held by sources 5 mV apart.
Vron outr 0 {vdd-0.45}
Vprobe gr gs 0
Vgs gs 0 {vdd-0.45}
Xron vdd 0 0 0 innr outr gr vdd 0 cal_switches

* The reference has a zero-current state, so each loop starts near the live one (levels of core_dc).
.nodeset v(gh)={vdd < 1.0 ? vdd-0.42 : vdd > 1.25 ? vdd-0.34 : vdd-0.38} v(hh)=0.58
+ v(ah)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35} v(bh)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35}
+ v(gl)={vdd < 1.0 ? vdd-0.42 : vdd > 1.25 ? vdd-0.34 : vdd-0.38} v(hl)=0.58
+ v(al)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35} v(bl)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35}

.save v(gh) v(gl) v(hh) v(hl) v(outh) v(outl) v(loop) i(vprobe)
.control
let vdd = @vdd[dc]

* on resistance near the h level and the worst over h from 0.35 V to vdd - 0.3 V
let vg = vdd - 0.45
alter vron dc = $&vg
let vt = vg - 0.005
alter vgs dc = $&vt
op
let ron_kohm = 0.005 / i(vprobe) / 1000
echo "ron_kohm = $&ron_kohm"
set worst = 0
set vt = 0.35
let vtop = vdd - 0.3
set vtop = "$&vtop"
while $vt <= $vtop
  let vo = $vt + 0.005
  alter vron dc = $&vo
  alter vgs dc = $vt
  op
  let r = 0.005 / i(vprobe) / 1000
  if r > $worst
    set worst = "$&r"
  end
  let vn = $vt + 0.05
  set vt = "$&vn"
end
echo "ron_max_kohm = $worst"

* droop over the open phase, 14 clock periods from the open edge to the close edge
tran 20n 142.1u
meas tran gh0 find v(gh) at=1.99u
meas tran gh1 find v(gh) at=142u
meas tran gl0 find v(gl) at=1.99u
meas tran gl1 find v(gl) at=142u
meas tran ghp find v(gh) at=2.15u
meas tran hh0 find v(hh) at=1.99u
meas tran hh1 find v(hh) at=142u
meas tran hl0 find v(hl) at=1.99u
meas tran hl1 find v(hl) at=142u
meas tran oh1 find v(outh) at=142u
meas tran ol1 find v(outl) at=142u
let h_level_mv = 1000 * hh0
echo "h_level_mv = $&h_level_mv"
let droop_mv_out_high = 1000 * (gh1 - gh0)
let droop_mv_out_low = 1000 * (gl1 - gl0)
let pedestal_mv = 1000 * (ghp - gh0)
let droop_mv = abs(droop_mv_out_high)
if abs(droop_mv_out_low) > droop_mv
  let droop_mv = abs(droop_mv_out_low)
end
echo "droop_mv_out_high = $&droop_mv_out_high"
echo "droop_mv_out_low = $&droop_mv_out_low"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"
let h_droop_mv_out_high = 1000 * (hh1 - hh0)
let h_droop_mv_out_low = 1000 * (hl1 - hl0)
echo "h_droop_mv_out_high = $&h_droop_mv_out_high"
echo "h_droop_mv_out_low = $&h_droop_mv_out_low"

* out must sit at its rail, or the copy does not test what its name says
let out_high_mv = 1000 * (vdd - oh1)
let out_low_mv = 1000 * ol1
echo "out_high_from_vdd_mv = $&out_high_mv"
echo "out_low_from_vss_mv = $&out_low_mv"
.endc
.end
