hold: loop switch resistance and droop of the held G
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/cal_switches.sp

* SUPPLY AND CORE NODES
Vdd vdd 0 {vdd}
Va a 0 0.3
Vb b 0 0.4
Vsel sels 0 0
Xbs sel sels vdd 0 sg13g2_buf_1

* LOOP CONTROL
* The loop opens at 2 us, and out leaves the G level for a rail 0.2 us later.
Vloop loops 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Xbl loop loops vdd 0 sg13g2_buf_1

* TWO SWITCH INSTANCES, OUT DRIVEN HIGH AND LOW
Vhigh outh 0 pwl(0 {vdd-0.45} 2.2u {vdd-0.45} 2.3u {vdd})
Vlow outl 0 pwl(0 {vdd-0.45} 2.2u {vdd-0.45} 2.3u 0)
Xhigh vdd 0 a b inph outh gh loop sel cal_switches
Xlow vdd 0 a b inpl outl gl loop sel cal_switches
* the core's PMOS gates, the rest of C_G
Cgh gh vdd 2p
Cgl gl vdd 2p

* ON RESISTANCE
Vron outr 0 {vdd-0.45}
Vprobe gr gs 0
Vgs gs 0 {vdd-0.45}
Xron vdd 0 a b inpr outr gr vdd sel cal_switches

.control
let vdd = @vdd[dc]
let vg = vdd - 0.45

* on resistance at the G level and the worst over G from 0.35 V to vdd - 0.3 V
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
let vdd = @vdd[dc]
let vg = vdd - 0.45
alter vron dc = $&vg
alter vgs dc = $&vg

tran 10n 12.1u
meas tran gh0 find v(gh) at=1.99u
meas tran gh1 find v(gh) at=12.01u
meas tran gl0 find v(gl) at=1.99u
meas tran gl1 find v(gl) at=12.01u
meas tran ghp find v(gh) at=2.15u
let droop_mv_out_high = 1000 * abs(gh1 - gh0)
let droop_mv_out_low = 1000 * abs(gl1 - gl0)
let pedestal_mv = 1000 * (ghp - gh0)
echo "droop_mv_out_high = $&droop_mv_out_high"
echo "droop_mv_out_low = $&droop_mv_out_low"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
