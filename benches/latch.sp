StrongARM latch decision time and idle current

.include ../circuits/latch.sp
.options method=gear reltol=1e-4

* SUPPLIES
* The clock buffer has its own supply, so the latch current is read alone.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* CLOCK
Vclk clk_s 0 pulse(0 {vdd} 1u 20n 20n 4.98u 10u)
Rclk clk_s clk_r 1k
Xbclk clk clk_r vddb 0 sg13g2_buf_1

* INPUTS
* The differential input is -10 mV for the first decision, +10 mV for the second and
* -10 mV for the third, around vdd/2, changed while the clock is low.
Vcm cm 0 {vdd/2}
Vdp inp_s cm pwl(0 -5m 6u -5m 6.02u 5m 16u 5m 16.02u -5m)
Vdn inn_s cm pwl(0 5m 6u 5m 6.02u -5m 16u -5m 16.02u 5m)
Rinp inp_s inp 1meg
Rinn inn_s inn 1meg
Cinp inp 0 5f
Cinn inn 0 5f

* DEVICE UNDER TEST
Xdut vdd 0 inp inn clk dec latch
Xload dec_buf dec vddb 0 sg13g2_buf_1
Cdec dec 0 5f

.save vdd clk dec inp inn vdd#branch

.control
tran 1n 30u
let th = v(vdd)[0] / 2
let hi = 0.9 * v(vdd)[0]
let lo = 0.1 * v(vdd)[0]

meas tran t_pos when v(dec)=hi rise=1 td=10u
meas tran t_neg when v(dec)=lo fall=1 td=20u
meas tran clk_pos when v(clk)=th rise=1 td=10u
meas tran clk_neg when v(clk)=th rise=1 td=20u
meas tran dec_high find v(dec) at=19.9u
meas tran dec_low find v(dec) at=29.9u
meas tran idd_low avg vdd#branch from=27u to=30u
meas tran kick_max max v(inp) from=20u to=22u

let t_decide_pos_ns = (t_pos - clk_pos) * 1e9
let t_decide_neg_ns = (t_neg - clk_neg) * 1e9
let dec_high_v = dec_high
let dec_low_v = dec_low
let iq_na = -idd_low * 1e9
let kick_mv = (kick_max - v(vdd)[0] / 2 + 5m) * 1e3

echo "t_decide_pos_ns = $&t_decide_pos_ns"
echo "t_decide_neg_ns = $&t_decide_neg_ns"
echo "dec_high_v = $&dec_high_v"
echo "dec_low_v = $&dec_low_v"
echo "iq_na = $&iq_na"
echo "kick_mv = $&kick_mv"
.endc
.end
