mystic-null power-up calibration on transistors
.include powerup_body.sp

Vsup vdd 0 PWL(0 0 10u {vdd})

.save v(vdd) v(vref) v(cal_done) v(clk) i(vsup) v(xdut.inn) v(xdut.a) v(xdut.b) v(xdut.sel) v(xdut.out)
+ v(xdut.xcore.x) v(xdut.g) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.core_ok)
* The print step also caps the time step. 50 ns took a fifth more iterations for the same figures.
.tran 100n 380u
.control
set wr_singlescale
set wr_vecnames
* 15 digits, because the short steps at the clock edges lie closer than 10 digits resolve
option numdgt=15
run
wrdata powerup.txt v(vdd) v(vref) v(cal_done) v(clk) i(vsup) v(xdut.inn) v(xdut.a) v(xdut.b) v(xdut.sel) v(xdut.out) v(xdut.xcore.x) v(xdut.g) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.core_ok)
rusage everything
.endc
.end
