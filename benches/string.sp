Resistor string alone, tap voltage with the pair's PTAT voltage across R1

.include ../circuits/res_string.sp

* CORNER LEVELS
* M2's level at x, the PTAT voltage across R1 and M3's level at d, from core_dc at each corner
* (commit 83bca3a, pair unit of 28 levels, R2 of 25 segments),
* told apart by the corner's supply. M3's level is VZ less R2's share of the current times R2.
.param vx = {vdd < 1.0 ? 0.311 : vdd > 1.25 ? 0.150 : 0.233}
.param vptat = {vdd < 1.0 ? 0.0983 : vdd > 1.25 ? 0.1345 : 0.1151}
.param vd = {vdd < 1.0 ? 0.448 : vdd > 1.25 ? 0.328 : 0.396}

* PTAT DRIVE ACROSS R1
* x is held at M2's level and b a PTAT voltage above it, each through 1 kOhm. Vsense reads R1's current.
Vdd vdd 0 {vdd}
Vx xs 0 {vx}
Rx xs x 1k
Vptat bs xs {vptat}
Rb bs bi 1k
Vsense bi b 0

* COPY INTO Z
* The output leg's PMOS copies R1's current into z, with a unit's output resistance.
Fcopy 0 z Vsense 1
Rz z vdd 1g

* CTAT DIODE
Vd ds 0 {vd}
Rd ds d 1k

* DEVICE UNDER TEST
Xdut b x z d vref 0 res_string
Cvref vref 0 2p

.control
op
let vref_mv = 1000*v(vref)
let vz_mv = 1000*v(z)
let i_r1_na = 1e9*i(Vsense)
echo "vref_mv = $&vref_mv"
echo "vz_mv = $&vz_mv"
echo "i_r1_na = $&i_r1_na"
.endc

.end
