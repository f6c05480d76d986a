mystic-null supply rejection with the code pinned at 100000
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

Vsup vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref 0 0 cal_done mystic_null
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load

* The reference has a zero-current state, so the operating point is started near the live one, as in
* the loop bench. Without it the operating point failed at slow.
.nodeset v(xdut.g)={vdd < 1.0 ? vdd-0.42 : vdd > 1.25 ? vdd-0.34 : vdd-0.38} v(xdut.h)=0.58 v(xdut.out)=0.58 v(xdut.xamp.o1)=0.36
+ v(xdut.a)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35} v(xdut.b)={vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35}

.ac dec 10 10 1meg
.control
op
let vref_op_mv = v(vref) * 1000
echo "vref_op_mv = $&vref_op_mv"
run
meas ac gain_1k find vdb(vref) at=1k
let psrr = -gain_1k
echo "psrr_1k_db = $&psrr"
.endc
.end
