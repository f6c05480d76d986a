mystic-null supply rejection with the code pinned at 100000
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

Vsup vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref 0 0 cal_done mystic_null
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load

.ac dec 10 10 1meg
.control
run
meas ac gain_1k find vdb(vref) at=1k
let psrr = -gain_1k
echo "psrr_1k_db = $&psrr"
.endc
.end
