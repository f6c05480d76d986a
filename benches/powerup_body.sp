* Reset, clock, device and loads of the whole-circuit power-up, shared by the decks that add a supply.
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include ../circuits/logic_if.sp
.include ../circuits/mystic_null.sp

* RESET AND CLOCK
* The clock gives 29 pulses and stops low at 305.02 us. The post scripts check that cal_done came
* before 307 us.
Vrst rst_src 0 PWL(0 0 15u 0 15.02u {vdd})
Rrst rst_src rst_n 1k
Vclk clk_src 0 PULSE(0 {vdd} 20u 20n 20n 4.98u 10u 29)
Rclk clk_src clk 1k

* STEP CONTROL
* Every clock edge starts 40 ns of vertices 2 ns apart on an idle source, so that ngspice lands on
* short steps while the logic and its switches change. Without them some mismatch samples stopped
* at a clock edge with NaN on nearly every node, which ngspice keeps for every retry.
Vsteps steps 0 PWL(0 0 2n 0 4n 0 6n 0 8n 0 10n 0 12n 0 14n 0 16n 0 18n 0 20n 0 22n 0 24n 0 26n 0
+ 28n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0 5u 0) td=20u r=0
Rsteps steps 0 1k

* DEVICE AND LOADS
Xdut vdd 0 vref clk rst_n cal_done mystic_null
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF load of the port table
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate of the load
Xdone_load done_out cal_done vdd 0 sg13g2_buf_1
