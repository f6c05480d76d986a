Input pair alone, input difference that balances the drain currents at half the tail current

.include ../circuits/input_pair.sp

* CORNER LEVELS
* Common mode at VA (M1's level) from core_dc at each corner, told apart by the corner's supply.
.param vcm = {vdd < 1.0 ? 0.409 : vdd > 1.25 ? 0.285 : 0.348}

* TAIL
Vdd vdd 0 {vdd}
Itail vdd cs 200n
Rtail vdd cs 1g

* INPUTS
* Each input is driven through the resistance of the core node that feeds it, +in from A (the diode
* M1, about 130k) and -in from B behind R1 (about 450k).
Vcm cm 0 {vcm}
Vdiff inp_s cm 0
Rinp inp_s inp 130k
Rinn cm inn 450k

* LOAD LEVEL
* Both drains are held at the NMOS load's level, and the sources read the drain currents.
Vdp dp load 0
Vdn dn load 0
Vload load 0 0.34

* DEVICE UNDER TEST
Xdut inp inn dp dn cs input_pair

.control
dc Vdiff -10m 10m 20u
let unbalance = i(Vdp) - i(Vdn)
meas dc balance when unbalance=0
let offset_mv = 1000*balance
let vcs_mv = 1000*v(cs)[0]
echo "offset_mv = $&offset_mv"
.endc

.end
