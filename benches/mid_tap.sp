Mid tap level and current, enabled and disabled

.include ../circuits/mid_tap.sp
.options method=gear reltol=1e-4

* SUPPLY
* The enable inverter has its share of the current, so one supply feeds the block alone.
Vdd vdd 0 {vdd}

* ENABLE
* en is low for 20 us, high up to 60 us and low afterwards, and the block starts from an operating point taken with en low.
Ven en_s 0 pwl(0 0 20u 0 20.02u {vdd} 60u {vdd} 60.02u 0)
Ren en_s en 1k

* DEVICE UNDER TEST
Xdut vdd 0 en vmid mid_tap
Cvmid vmid 0 5f
Xload1 vmid_dummy1 vmid vdd_load 0 sg13g2_buf_1
Vload vdd_load 0 {vdd}

.save vdd vmid en vdd#branch

.control
tran 10n 80u
meas tran vmid_on find v(vmid) at=58u
meas tran idd_on avg vdd#branch from=50u to=58u
meas tran idd_off avg vdd#branch from=70u to=80u
meas tran vmid_off find v(vmid) at=79u

* settling to 2 mV after en rises
let t_settle = 20u
let n = length(time)
let i = 0
let vm = v(vmid)
while i < n
  if time[i] > 20u
    if time[i] < 58u
      if abs(vm[i] - vmid_on) > 2m
        let t_settle = time[i]
      end
    end
  end
  let i = i + 1
end
let settle_us = (t_settle - 20u) * 1e6
let vmid_mv = vmid_on * 1e3
let vmid_err_mv = (vmid_on - v(vdd)[0] / 2) * 1e3
let ion_na = -idd_on * 1e9
let ioff_na = -idd_off * 1e9
let vmid_off_mv = vmid_off * 1e3
echo "vmid_mv = $&vmid_mv"
echo "vmid_err_mv = $&vmid_err_mv"
echo "ion_na = $&ion_na"
echo "ioff_na = $&ioff_na"
echo "vmid_off_mv = $&vmid_off_mv"
echo "settle_us = $&settle_us"
.endc
.end
