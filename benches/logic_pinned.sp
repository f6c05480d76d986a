* Stands in for logic_if in the closed-loop benches: kit tie cells hold the reset state with code 100000.
.subckt logic_if vdd vss clk rst_n core_ok dec d5 d4 d3 d2 d1 d0 half loop sel cc rst1 lclk mid_en cal_done

* INPUT LOADS
Xload_core_ok core_ok_in core_ok vdd vss sg13g2_buf_1
Xload_dec dec_in dec vdd vss sg13g2_buf_1

* CODE 100000
Xd5 d5 vdd vss sg13g2_tiehi
Xd4 d4 vdd vss sg13g2_tielo
Xd3 d3 vdd vss sg13g2_tielo
Xd2 d2 vdd vss sg13g2_tielo
Xd1 d1 vdd vss sg13g2_tielo
Xd0 d0 vdd vss sg13g2_tielo

* LOOP CLOSED, CC IN, +IN ON B
Xhalf half vdd vss sg13g2_tielo
Xloop loop vdd vss sg13g2_tiehi
Xsel sel vdd vss sg13g2_tielo
Xcc cc vdd vss sg13g2_tiehi
Xrst1 rst1 vdd vss sg13g2_tielo
Xlclk lclk vdd vss sg13g2_tielo
Xmid_en mid_en vdd vss sg13g2_tielo
Xcal_done cal_done vdd vss sg13g2_tielo
.ends logic_if
