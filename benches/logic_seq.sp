Calibration sequence of logic_if against an ideal comparator

.param k=37
.include ../circuits/logic_if.sp
.options method=gear reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}
Vkref kref 0 {k}

* STIMULI
* The clock stops after 34 periods, so the held state is read with no clock running.
Vclk clk_s 0 pulse(0 {vdd} 2.5u 20n 20n 4.98u 10u 34)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 15u 0 15.02u {vdd})
Rrst rst_s rst_n 1k
* core_ok drops again at 32 us after a first rise, so the wait must restart from the second rise at 60 us.
Vcok cok_s 0 pwl(0 0 20u 0 20.02u {vdd} 32u {vdd} 32.02u 0 60u 0 60.02u {vdd})
Rcok cok_s core_ok 1k

* IDEAL COMPARATOR
* The trial code is read back from the kit-cell outputs and held at each rising lclk edge,
* as the StrongARM and its SR latch would do.
Btrial trial 0 V = (32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / {vdd}
Bcmp cmp 0 V = v(trial) > {k} + 0.5 ? {vdd} : 0
Acmp [cmp lclk] [cmp_d lclk_d] bench_in
Aff cmp_d lclk_d null null dec_d dec_nd bench_ff
Adec [dec_d] [dec_s] bench_out
Rdec dec_s dec 1k
.model bench_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_ff d_dff
.model bench_out dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

* DEVICE UNDER TEST
Xdut vdd 0 clk rst_n core_ok dec d5 d4 d3 d2 d1 d0 half loop sel cc rst1 lclk mid_en cal_done logic_if
Cload1 d5 0 5f
Cload2 d4 0 5f
Cload3 d3 0 5f
Cload4 d2 0 5f
Cload5 d1 0 5f
Cload6 d0 0 5f
Cload7 half 0 5f
Cload8 loop 0 5f
Cload9 sel 0 5f
Cload10 cc 0 5f
Cload11 rst1 0 5f
Cload12 lclk 0 10f
Cload13 mid_en 0 5f
Cload14 cal_done 0 5f

.save vdd kref clk rst_n core_ok dec d5 d4 d3 d2 d1 d0 half loop sel cc rst1 lclk mid_en cal_done trial

.control
tran 10n 400u
let th = v(vdd)[0] / 2
let kval = v(kref)[0]

* reset state before the first clock edge matters for the top level
meas tran loop_reset find v(loop) at=10u
meas tran cc_reset find v(cc) at=10u
meas tran trial_reset find v(trial) at=10u

meas tran open_t when v(sel)=th rise=1
meas tran search_t when v(half)=th rise=1
meas tran close_t when v(loop)=th td=60u rise=1
meas tran mid_off_t when v(mid_en)=th fall=1
meas tran done_t when v(cal_done)=th rise=1
meas tran trial_end find v(trial) at=395u
meas tran done_end find v(cal_done) at=395u
meas tran clk_end find v(clk) at=395u

let open_us = open_t * 1e6
let open_delay_us = (open_t - 60u) * 1e6
let cal_done_us = done_t * 1e6
let search_cycles = (close_t - search_t) / 10u
let mid_on_cycles = (mid_off_t - open_t) / 10u
let code = floor(trial_end + 0.5)
let code_error = code - kval

* count latch firings and rst1 pulses during the search
let lclk_pulses = 0
let rst1_pulses = 0
let n = length(time)
let i = 1
let lv = v(lclk)
let rv = v(rst1)
while i < n
  if lv[i] > th
    if lv[i-1] <= th
      let lclk_pulses = lclk_pulses + 1
    end
  end
  if rv[i] > th
    if rv[i-1] <= th
      let rst1_pulses = rst1_pulses + 1
    end
  end
  let i = i + 1
end

echo "code = $&code"
echo "code_error = $&code_error"
echo "open_us = $&open_us"
echo "open_delay_us = $&open_delay_us"
echo "search_cycles = $&search_cycles"
echo "mid_on_cycles = $&mid_on_cycles"
echo "cal_done_us = $&cal_done_us"
echo "lclk_pulses = $&lclk_pulses"
echo "rst1_pulses = $&rst1_pulses"
echo "loop_reset_v = $&loop_reset"
echo "cc_reset_v = $&cc_reset"
echo "done_held_v = $&done_end"
echo "clk_stopped_v = $&clk_end"
.endc
.end
