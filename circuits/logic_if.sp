.subckt logic_if vdd vss clk rst_n core_ok dec d5 d4 d3 d2 d1 d0 half loop sel cc rst1 lclk mid_en cal_done

* INPUT BUFFERS
Xbclk clk_b clk vdd vss sg13g2_buf_1 $ sharp edge for the bridge and the latch clock gate
Xbrst rst_b rst_n vdd vss sg13g2_buf_1 $ one kit input on the pin
Xbcok core_b core_ok vdd vss sg13g2_buf_1 $ one kit input on the start-up output
Xbdec dec_b dec vdd vss sg13g2_buf_1 $ one kit input on the latch output

* BRIDGES AND STATE MACHINE
* The kit's gates switch near half their own supply, so each input is read against half the present
* vdd rather than a fixed level. With a fixed level a dip of vdd read rst_n low and reset the model,
* which a flop on the same dipped supply would not see.
Bclk clk_s vss V=v(clk_b, vss) / max(v(vdd, vss), 0.05)
Brst rst_s vss V=v(rst_b, vss) / max(v(vdd, vss), 0.05)
Bcore core_s vss V=v(core_b, vss) / max(v(vdd, vss), 0.05)
Bdec dec_s vss V=v(dec_b, vss) / max(v(vdd, vss), 0.05)
Ain [clk_s rst_s core_s dec_s] [clk_d rst_d core_d dec_d] logic_if_in
Actl [clk_d rst_d core_d dec_d] [d5_d d4_d d3_d d2_d d1_d d0_d half_d loop_d sel_d cc_d rst1_d len_d mid_d done_d] logic_if_sar
Aout [d5_d d4_d d3_d d2_d d1_d d0_d half_d loop_d sel_d cc_d rst1_d len_d mid_d done_d] [d5_r d4_r d3_r d2_r d1_r d0_r half_r loop_r sel_r cc_r rst1_r len_r mid_r done_r] logic_if_out

.model logic_if_in adc_bridge in_low=0.5 in_high=0.5
.model logic_if_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model logic_if_sar d_cosim simulation="$ROOT/build/sar_control.so"

* OUTPUT DRIVERS
Xod5 d5 d5_r vdd vss sg13g2_buf_1 $ DAC bit 5
Xod4 d4 d4_r vdd vss sg13g2_buf_1 $ DAC bit 4
Xod3 d3 d3_r vdd vss sg13g2_buf_1 $ DAC bit 3
Xod2 d2 d2_r vdd vss sg13g2_buf_1 $ DAC bit 2
Xod1 d1 d1_r vdd vss sg13g2_buf_1 $ DAC bit 1
Xod0 d0 d0_r vdd vss sg13g2_buf_1 $ DAC bit 0
Xohalf half half_r vdd vss sg13g2_buf_1 $ DAC half unit
Xoloop loop loop_r vdd vss sg13g2_buf_1 $ loop switch
Xosel sel sel_r vdd vss sg13g2_buf_1 $ input select switch
Xocc cc cc_r vdd vss sg13g2_buf_1 $ Miller capacitor switch
Xorst1 rst1 rst1_r vdd vss sg13g2_buf_1 $ stage-1 reset switch
Xomid mid_en mid_r vdd vss sg13g2_buf_1 $ mid tap enable
Xodone cal_done done_r vdd vss sg13g2_buf_1 $ one kit input in the top level

* LATCH CLOCK
Xilen len_n len_r vdd vss sg13g2_inv_1 $ complement for the nor gate
Xlclk lclk clk_b len_n vdd vss sg13g2_nor2_1 $ high only while clk is low and the latch is enabled
.ends
