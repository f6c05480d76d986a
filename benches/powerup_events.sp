mystic-null supply steps and a supply dip after calibration, logic in the loop
.include powerup_body.sp

* SUPPLY
* After cal_done: a 1 us step to the other end of the range, 200 us there and back, then a dip to 0.4 V
* for 20 us with rst_n held high.
.param vother={vdd < 1.0 ? 1.32 : 0.9}
Vsup vdd 0 PWL(0 0 10u {vdd} 330u {vdd} 331u {vother} 531u {vother} 532u {vdd} 630u {vdd} 631u 0.4
+ 651u 0.4 652u {vdd})

.save v(vdd) v(vref) v(cal_done) i(vsup) v(xdut.g) v(xdut.h) v(xdut.core_ok)
+ v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
* The print step also caps the time step, as in the powerup bench.
.tran 100n 800u
.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata powerup_events.txt v(vdd) v(vref) v(cal_done) i(vsup) v(xdut.g) v(xdut.h) v(xdut.core_ok) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
rusage everything
.endc
.end
