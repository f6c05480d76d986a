mystic-null output impedance with the code pinned at 100000
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

Vsup vdd 0 {vdd}
Xdut vdd 0 vref 0 0 cal_done mystic_null
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load

* TEST CURRENT
* 1 A of AC into vref, so |v(vref)| reads in ohms. The 2 pF load is left out to see the source alone.
Itest 0 vref dc 0 ac 1

.ac dec 10 10 1meg
.control
run
meas ac zout_10 find vm(vref) at=10
meas ac zout_1k find vm(vref) at=1k
let zout_10_kohm = zout_10 / 1e3
let zout_1k_kohm = zout_1k / 1e3
echo "zout_10_kohm = $&zout_10_kohm"
echo "zout_1k_kohm = $&zout_1k_kohm"
.endc
.end
