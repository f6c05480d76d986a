amp_ol: amplifier alone, open loop, gain, trim step and stage-1 reset
.include ../circuits/input_pair.sp
.include ../circuits/dac.sp
.include ../circuits/amp.sp

.param vcm=0.3

* SOLVER
* With Cc out, its plate between two off switches has no DC path, and the operating points of the
* reset search failed in slow mismatch samples. 1 Tohm from every node to ground gives it one at a
* cost of under 1 pA on any node. Sparse, because KLU also met a singular matrix at an off DAC
* switch, and this deck holds none of the extracted string's capacitors that KLU is chosen for.
.options sparse rshunt=1e12

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vamp vdda 0 {vdd}
* ibias comes from a copy of the core's MPB with its gate at the core's level of G, which the
* control section sets. An ideal current source into the bias diode failed to converge.
Vgb gbias 0 {vdd-0.38}
Vibm ibm ibias 0
XMPBb ibm gbias vdd vdd sg13_lv_pmos w=5.2u l=10u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ the core's MPB

* CORE LEVELS
* V(a) and vdd - V(g) of the closed reference at tt, slow and fast (core_dc, schematic), and the level
* of h (loop bench's operating point), chosen
* by the temperature that names the corner. A crossing run takes the levels of the corner at its
* temperature. The reference itself stays out of this deck, because its extracted leaves made each
* of the 100 operating points of the search below take seconds.
Btemp tsense 0 V={temper}
Rtemp tsense 0 1meg

* INPUTS
* Vp is moved by the control section to set the differential input.
Vp inps 0 dc {vcm} ac 1
Vn inns 0 dc {vcm}
Rp inps inp 10k
Rn inns inn 10k

* CONTROLS THROUGH KIT BUFFERS
Vd5 d5s 0 {vdd}
Vd4 d4s 0 0
Vd3 d3s 0 0
Vd2 d2s 0 0
Vd1 d1s 0 0
Vd0 d0s 0 0
Vhalf halfs 0 0
Vcc ccs 0 {vdd}
Vloop loops 0 {vdd}
Vsel sels 0 {vdd}
Vrst rsts 0 pwl(0 0 1u 0 1.01u {vdd} 10u {vdd} 10.01u 0)
Xb5 d5 d5s vdd 0 sg13g2_buf_1
Xb4 d4 d4s vdd 0 sg13g2_buf_1
Xb3 d3 d3s vdd 0 sg13g2_buf_1
Xb2 d2 d2s vdd 0 sg13g2_buf_1
Xb1 d1 d1s vdd 0 sg13g2_buf_1
Xb0 d0 d0s vdd 0 sg13g2_buf_1
Xbh half halfs vdd 0 sg13g2_buf_1
Xbc cc ccs vdd 0 sg13g2_buf_1
Xbl loop loops vdd 0 sg13g2_buf_1
Xbs sel sels vdd 0 sg13g2_buf_1
Xbr rst1 rsts vdd 0 sg13g2_buf_1

* AMPLIFIER AND LOAD
Xdut vdda 0 inp inn out ibias cc rst1 d5 d4 d3 d2 d1 d0 half 0 vdda amp
* out carries what it carries in the reference: the calibration switches with the hold capacitor on
* h, the latch's input and the top level's wire estimate. The switches' inputs are tied to -in, where
* a and b sit in the reference. h is kept at its level in the closed reference through 1 Gohm, which
* stands in for the charge that the hold capacitor keeps while the loop is open (about 4.5 ms on its
* 4.5 pF); with h held by leakage alone, 8 of 10 operating points of the reset search failed at slow.
* The load runs from the bench's vdd, so that Vamp carries the amplifier's current alone: in half the
* samples the latch's operating point drew 24 uA while its clock was low.
Xsw vdd 0 inn inn inn out h loop sel cal_switches
Rh h hset 1g
Vh hset 0 0.58
Xlatch vdd 0 out vmid 0 dec latch
Vmid vmid 0 {vdd/2}
XCWout out 0 cparasitic c=5f

.control
let vdd = @vdd[dc]
set vdd_s = "$&vdd"

* BIAS FROM THE CORE LEVELS
op
let temp_now = v(tsense)
if temp_now < 13
  let vcm_now = 0.40887
  let vsg_now = 0.42250
  let h_now = 0.584
else
  if temp_now < 48
    let vcm_now = 0.34840
    let vsg_now = 0.38040
    let h_now = 0.580
  else
    let vcm_now = 0.28470
    let vsg_now = 0.33640
    let h_now = 0.588
  end
end
let g_now = vdd - vsg_now
let vcm_mv = 1000 * vcm_now
let g_level_mv = 1000 * g_now
set vcm_s = "$&vcm_now"
set g_s = "$&g_now"
set h_s = "$&h_now"
echo "vcm_mv = $&vcm_mv"
echo "g_level_mv = $&g_level_mv"
alter vgb dc = $g_s
alter vh dc = $h_s
alter vn dc = $vcm_s
alter vp dc = $vcm_s
op
let ibias_na = 1e9 * i(vibm)
echo "ibias_na = $&ibias_na"
* Later vectors must live in the constant plot, which every analysis can see.
setplot const
let vdd = $vdd_s
let vcm = $vcm_s
let vh = $h_s
let vmid = vdd / 2

* CODE SWEEP FOR STEP AND FULL SCALE
* Each code is set by altering the bit sources, then the input that puts out at the level of h in the
* closed reference (loop bench's operating point) is found. Code 32 comes first, and the other codes
* are searched in windows placed from its balance by the step and full scale of every corner. Each
* search is a DC sweep from the high end, coarse in 50 uV and fine in 5 uV over 40 uV either side,
* because operating points solved from scratch failed now and then next to the balance.
let codes = vector(4)
let codes[0] = 32
let codes[1] = 31
let codes[2] = 0
let codes[3] = 63
let wlo = vector(4)
let whi = vector(4)
let wlo[0] = -0.005
let whi[0] = 0.005
let wlo[1] = -0.0005
let whi[1] = 0.0015
let wlo[2] = 0.004
let whi[2] = 0.016
let wlo[3] = -0.016
let whi[3] = -0.004
let vos = vector(4)
let i = 0
while i < 4
  let rem = codes[i]
  let lvl = vdd * (rem >= 32)
  alter vd5 dc = $&lvl
  let rem = rem - 32 * (rem >= 32)
  let lvl = vdd * (rem >= 16)
  alter vd4 dc = $&lvl
  let rem = rem - 16 * (rem >= 16)
  let lvl = vdd * (rem >= 8)
  alter vd3 dc = $&lvl
  let rem = rem - 8 * (rem >= 8)
  let lvl = vdd * (rem >= 4)
  alter vd2 dc = $&lvl
  let rem = rem - 4 * (rem >= 4)
  let lvl = vdd * (rem >= 2)
  alter vd1 dc = $&lvl
  let rem = rem - 2 * (rem >= 2)
  let lvl = vdd * (rem >= 1)
  alter vd0 dc = $&lvl
  let base = vcm
  if i > 0
    let base = vcm + vos[0]
  end
  let lo = base + wlo[i]
  let hi = base + whi[i]
  set lo_s = "$&lo"
  set hi_s = "$&hi"
  dc vp $hi_s $lo_s -50u
  let vx = -1
  meas dc vx when v(out)=vh fall=1
  if vx < 0
    echo "amp_ol: the balance of a code lies outside its window in the code sweep"
    quit 1
  end
  let lo = vx - 40u
  let hi = vx + 40u
  set lo_s = "$&lo"
  set hi_s = "$&hi"
  setplot const
  dc vp $hi_s $lo_s -5u
  let vx = -1
  meas dc vx when v(out)=vh fall=1
  if vx < 0
    echo "amp_ol: the fine sweep of a code lost the balance that the coarse sweep found"
    quit 1
  end
  set vx_s = "$&vx"
  setplot const
  let vos[i] = $vx_s - vcm
  let i = i + 1
end
let step_mv = 1000 * (vos[1] - vos[0])
let fullscale_mv = 1000 * (vos[2] - vos[3]) / 2
let vos32_mv = 1000 * vos[0]
echo "vos_code32_mv = $&vos32_mv"
echo "step_mv = $&step_mv"
echo "fullscale_mv = $&fullscale_mv"

* OPEN-LOOP GAIN AT THE LEVEL OF H, CODE 32
alter vd5 dc = $&vdd
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
let vbal = vcm + vos[0]
alter vp dc = $&vbal
ac dec 20 0.1 100meg
let mag = abs(v(out))
let ph = 180 / pi * cph(v(out))
meas ac a0 find mag at=0.1
meas ac ugf when mag=1 fall=1
meas ac phu find ph when mag=1 fall=1
let a0_db = 20 * log10(a0)
let ugf_khz = ugf / 1000
let pm = 180 + phu
echo "a0_db = $&a0_db"
echo "ugf_khz = $&ugf_khz"
echo "pm = $&pm"
* crossover of the reference loop, taken as 3.2 times the amplifier's gain
meas ac floop when mag=0.3125 fall=1
meas ac phl find ph when mag=0.3125 fall=1
let loop_fc_khz = floop / 1000
let loop_pm = 180 + phl
echo "loop_fc_khz = $&loop_fc_khz"
echo "loop_pm = $&loop_pm"
meas ac a1 find vm(xdut.o1) at=0.1
let a1_db = 20 * log10(a1)
echo "a1_db = $&a1_db"

* SUPPLY CURRENT AT THE LEVEL OF H
tran 10n 0.9u
meas tran iamp avg i(vamp) from=0.2u to=0.9u
let idd_ua = -1e6 * iamp
echo "idd_ua = $&idd_ua"

* STAGE-1 RESET, SEARCH CONDITIONS
* Cc out, loop open, trial code 32 with the half step, out balanced at mid supply. The reset is held from
* 1 to 10 us, then out must reach the correct side of mid supply by 15 us.
* The balance lies within half a step of code 32's. A search over the whole window of the code
* sweep drove the uncompensated amplifier to its rails, where an operating point failed in a slow
* mismatch sample.
alter vcc dc = 0
alter vloop dc = 0
alter vhalf dc = $&vdd
setplot const
let lo = vcm + vos[0] - 0.003
let hi = vcm + vos[0] + 0.003
set lo_s = "$&lo"
set hi_s = "$&hi"
* A DC sweep carries each point from its neighbour, from the high end down. A bisection of operating
* points from scratch failed next to the balance in a tt mismatch sample, and so did a sweep that
* started from the low end, with out at vss. A coarse sweep in 50 uV brackets the balance, and a fine
* one in 5 uV over 40 uV either side of it finds it: out is linear over about 50 uV of input, and each
* point next to the balance takes most of a second, so a finer sweep costs more than it resolves.
dc vp $hi_s $lo_s -50u
let vx = -1
meas dc vx when v(out)=vmid fall=1
if vx < 0
  echo "amp_ol: the balance with the half step lies outside the search window"
  quit 1
end
let hi = vx + 40u
let lo = vx - 40u
set lo_s = "$&lo"
set hi_s = "$&hi"
setplot const
dc vp $hi_s $lo_s -5u
let vx = -1
meas dc vx when v(out)=vmid fall=1
if vx < 0
  echo "amp_ol: the fine sweep lost the balance that the coarse sweep found"
  quit 1
end
set vx_s = "$&vx"
setplot const
let vx = $vx_s
let vsearch_mv = 1000 * (vx - vcm)
echo "vos_search_mv = $&vsearch_mv"
let vres = vx + 0.2m
alter vp dc = $&vres
tran 20n 15.5u
meas tran orel find v(out) at=10.02u
meas tran opos find v(out) at=15.02u
meas tran o1pos find v(xdut.o1) at=15.02u
set orel_s = "$&orel"
set opos_s = "$&opos"
let vres = vx - 0.2m
alter vp dc = $&vres
tran 20n 15.5u
meas tran oneg find v(out) at=15.02u
meas tran o1neg find v(xdut.o1) at=15.02u
set oneg_s = "$&oneg"
let vmid = @vdd[dc] / 2
let orel = $orel_s
let opos = $opos_s
let oneg = $oneg_s
let rst_pos_margin_mv = 1000 * (opos - vmid)
let rst_neg_margin_mv = 1000 * (vmid - oneg)
let out_release_mv = 1000 * (orel - vmid)
echo "out_release_mv = $&out_release_mv"
echo "rst_pos_margin_mv = $&rst_pos_margin_mv"
echo "rst_neg_margin_mv = $&rst_neg_margin_mv"
let rst_margin_mv = rst_pos_margin_mv
if rst_neg_margin_mv < rst_margin_mv
  let rst_margin_mv = rst_neg_margin_mv
end
echo "rst_margin_mv = $&rst_margin_mv"
.endc
.end
