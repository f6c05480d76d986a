hold: loop switch resistance and droop of the held G over the open phase
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp
* Every node gets 1 Tohm to ground: at ss, 0 C, 1.32 V the transient operating point of the held
* instances failed without it ("Timestep too small"). Its pA pull on G runs against the droop, which
* goes toward vdd: at ff, 70 C, 0.9 V the droop read 1.718 mV with it and 1.750 mV without.
.options rshunt=1e12

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsel sels 0 0
Xbs sel sels vdd 0 sg13g2_buf_1
* The loop opens at 2 us, and out leaves the h level for a rail 0.2 us later.
Vloop loops 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Xbl loop loops vdd 0 sg13g2_buf_1

* REFERENCE LOOP
* Closed through its own amplifier with the code pinned. Its h sets the level that the two held
* instances start from.
Xref vdd 0 vref_ref 0 0 done_ref mystic_null

* HELD H WITH OUT AT EACH RAIL
* Each h carries the G driver and the start-up pump, whose leakage is part of the droop. The row judges
* G, which the held h sets through the driver.
Vhigh outh 0 pwl(0 {vdd-0.4} 2.2u {vdd-0.4} 2.3u {vdd})
Vlow outl 0 pwl(0 {vdd-0.4} 2.2u {vdd-0.4} 2.3u 0)
Xcoreh vdd 0 gh ah bh vrefh ibiash hh core
Xcorel vdd 0 gl al bl vrefl ibiasl hl core
Xstarth vdd 0 gh okh hh startup
Xstartl vdd 0 gl okl hl startup
Xhigh vdd 0 ah bh innh outh hh loop sel cal_switches
Xlow vdd 0 al bl innl outl hl loop sel cal_switches
XMbh ibiash ibiash 0 0 sg13_lv_nmos w=1u l=15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the amplifier's bias diode
XMbl ibiasl ibiasl 0 0 sg13_lv_nmos w=1u l=15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the amplifier's bias diode
XCWgh gh 0 cparasitic c=5f
XCWgl gl 0 cparasitic c=5f
XCWhh hh 0 cparasitic c=5f
XCWhl hl 0 cparasitic c=5f

* ON RESISTANCE
Vron outr 0 {vdd-0.45}
Vprobe gr gs 0
Vgs gs 0 {vdd-0.45}
Xron vdd 0 0 0 innr outr gr vdd sel cal_switches

.save v(gh) v(gl) v(hh) v(hl) v(xref.h) v(loop) i(vprobe)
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

* h level of the reference loop
let hlevel = v(xref.h)
let h_level_mv = 1000 * hlevel
echo "h_level_mv = $&h_level_mv"
let top = vdd
alter @vhigh[pwl] = [ 0 $&hlevel 2.2e-6 $&hlevel 2.3e-6 $&top ]
alter @vlow[pwl] = [ 0 $&hlevel 2.2e-6 $&hlevel 2.3e-6 0 ]

* droop over the open phase, 13 clock periods from the open edge to the close edge
tran 20n 132.1u
meas tran gh0 find v(gh) at=1.99u
meas tran gh1 find v(gh) at=132u
meas tran gl0 find v(gl) at=1.99u
meas tran gl1 find v(gl) at=132u
meas tran ghp find v(gh) at=2.15u
meas tran hh0 find v(hh) at=1.99u
meas tran hh1 find v(hh) at=132u
meas tran hl0 find v(hl) at=1.99u
meas tran hl1 find v(hl) at=132u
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
.endc
.end
