Pair array alone, VGS(M1) minus VGS(M2) at the core's leg current

.include ../circuits/pair_array.sp

* CORNER CURRENT
* The core's leg current at each corner (core_dc), told apart by the corner's supply.
.param ileg = {vdd < 1.0 ? 164n : vdd > 1.25 ? 437n : 254n}

* LEG CURRENTS
* Each leg is a current source with the output resistance of a core PMOS unit.
Vdd vdd 0 {vdd}
Ia vdd a {ileg}
Ra vdd a 1g
Ix vdd x {ileg}
Rx vdd x 1g

* DEVICE UNDER TEST
Xdut a x 0 pair_array

.control
op
let dvgs_mv = 1000*(v(a) - v(x))
let vgs1_mv = 1000*v(a)
echo "dvgs_mv = $&dvgs_mv"
echo "vgs1_mv = $&vgs1_mv"
.endc

.end
