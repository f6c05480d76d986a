dac_codes: trim DAC alone, all 64 codes
.include ../circuits/dac.sp

* SUPPLY AND BIAS
* pb comes from one PMOS bias unit at 50 nA, as in the amplifier.
Vdd vdd 0 {vdd}
Ib pb 0 50n
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* OUTPUTS HELD AT THE STAGE-1 LEVELS
Vop outp 0 0.42
Von outn 0 0.28

* CODE THROUGH KIT BUFFERS
Vd5 d5s 0 0
Vd4 d4s 0 0
Vd3 d3s 0 0
Vd2 d2s 0 0
Vd1 d1s 0 0
Vd0 d0s 0 0
Vhalf halfs 0 0
Xb5 d5 d5s vdd 0 sg13g2_buf_1
Xb4 d4 d4s vdd 0 sg13g2_buf_1
Xb3 d3 d3s vdd 0 sg13g2_buf_1
Xb2 d2 d2s vdd 0 sg13g2_buf_1
Xb1 d1 d1s vdd 0 sg13g2_buf_1
Xb0 d0 d0s vdd 0 sg13g2_buf_1
Xbh half halfs vdd 0 sg13g2_buf_1
Xdut vdd 0 pb outp outn d5 d4 d3 d2 d1 d0 half dac

.control
let vdd = @vdd[dc]
let idiff = vector(64)
let c = 0
while c < 64
  let rem = c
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
  op
  let idiff[c] = i(vop) - i(von)
  let c = c + 1
  if c = 64
    let ilk = i(von)
    set ilk_s = "$&ilk"
  end
end
setplot const
let iu = (idiff[63] - idiff[0]) / 126
let unit_na = 1e9 * iu
let dnl = 0
let inl = 0
let c = 1
while c < 64
  let d = abs((idiff[c] - idiff[c - 1]) / (2 * iu) - 1)
  if d > dnl
    let dnl = d
  end
  let line = idiff[0] + c * 2 * iu
  let e = abs((idiff[c] - line) / (2 * iu))
  if e > inl
    let inl = e
  end
  let c = c + 1
end
* leakage of the off switches into outn with every bit on outp and the half unit parked
let leak_pct = 100 * abs($ilk_s) / iu
echo "unit_na = $&unit_na"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "leak_pct = $&leak_pct"
.endc
.end
