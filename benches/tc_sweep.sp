mystic-null VREF against temperature with the code pinned at 100000
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

Vsup vdd 0 {vdd}
Xdut vdd 0 vref 0 0 cal_done mystic_null
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load

* The sweep starts outside the range at 72 C, because at ss the operating point at 70 C was not
* found from scratch. Every later point starts from its neighbour.
.dc temp 72 0 -2
.control
run
meas dc vref_max max v(vref) from=0 to=70
meas dc vref_min min v(vref) from=0 to=70
meas dc vref_avg avg v(vref) from=0 to=70
meas dc vref_0 find v(vref) at=0
meas dc vref_70 find v(vref) at=70
meas dc vz_0 find v(xdut.xcore.z) at=0
meas dc vz_70 find v(xdut.xcore.z) at=70
let tc = (vref_max - vref_min) / (vref_avg * 70) * 1e6
echo "tc_ppm = $&tc"
.endc
.end
