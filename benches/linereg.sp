mystic-null line regulation with the code pinned at 100000
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

Vsup vdd 0 {vdd}
Xdut vdd 0 vref 0 0 cal_done mystic_null
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load

* The first point lies outside the range and is not measured. At slow ngspice reaches it only
* through its transient operating point, which need not match the DC solution that every later
* point reaches from its neighbour.
.dc Vsup 0.89 1.32 0.01
.control
run
meas dc vref_max max v(vref) from=0.9 to=1.32
meas dc vref_min min v(vref) from=0.9 to=1.32
let line = (vref_max - vref_min) * 1000
echo "line_mv = $&line"
set wr_singlescale
set wr_vecnames
wrdata linereg.txt v(vref)
.endc
.end
