mystic-null supply steps in the calibrated state, logic pinned
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

* SUPPLY
* Ramp and settle, then a 1 us step to the other end of the range, 200 us there and a 1 us step back.
.param vother={vdd < 1.0 ? 1.32 : 0.9}
Vsup vdd 0 PWL(0 0 10u {vdd} 200u {vdd} 201u {vother} 401u {vother} 402u {vdd})

* DEVICE AND LOADS
Xdut vdd 0 vref 0 0 cal_done mystic_null
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load

.save v(vdd) v(vref) v(xdut.g) v(xdut.h) v(xdut.out) v(xdut.core_ok) i(vsup)
.tran 100n 600u
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata supply_step.txt v(vdd) v(vref) v(xdut.g) v(xdut.h) v(xdut.out) v(xdut.core_ok) i(vsup)
.endc
.end
