mystic-null start-up in closed loop with the code pinned at 100000
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

* TWO SUPPLY RAMPS
Vfast vdd_fast 0 PWL(0 0 10u {vdd})
Vslow vdd_slow 0 PWL(0 0 1m {vdd})

* DEVICES AND LOADS
Xfast vdd_fast 0 vref_fast 0 0 done_fast mystic_null
Xslow vdd_slow 0 vref_slow 0 0 done_slow mystic_null
XCfast vref_fast 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XCslow vref_slow 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMfast 0 vref_fast 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load
XMslow 0 vref_slow 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load

.save i(vfast) i(vslow) v(vdd_fast) v(vdd_slow) v(vref_fast) v(vref_slow) v(xfast.core_ok) v(xslow.core_ok) v(xfast.b) v(xslow.b) v(xfast.xcore.x) v(xslow.xcore.x)
+ v(xfast.inn) v(xslow.inn) v(xfast.a) v(xslow.a) v(xfast.g) v(xslow.g) v(xfast.h) v(xslow.h)
.tran 100n 1.4m
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata startup.txt i(vfast) i(vslow) v(vdd_fast) v(vdd_slow) v(vref_fast) v(vref_slow) v(xfast.core_ok) v(xslow.core_ok) v(xfast.b) v(xslow.b) v(xfast.xcore.x) v(xslow.xcore.x) v(xfast.inn) v(xslow.inn) v(xfast.a) v(xslow.a) v(xfast.g) v(xslow.g) v(xfast.h) v(xslow.h)
.endc
.end
