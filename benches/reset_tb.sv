`timescale 1ns / 1ns

module reset_tb;

  localparam int OUTPUTS = 14;
  localparam logic [OUTPUTS-1:0] RESET_VALUES = {6'b100000, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
  localparam int LAST_EDGE = 34;  // a few edges past cal_done

  logic clk = 1'b0;
  logic rst_n;
  logic core_ok;
  logic dec;

  logic [5:0] code;
  logic half, loop, sel, cc, rst1, latch_en, mid_en, cal_done;

  sar_control dut (
      .clk, .rst_n, .core_ok, .dec, .code, .half, .loop, .sel, .cc, .rst1, .latch_en, .mid_en, .cal_done
  );

  wire [OUTPUTS-1:0] outs = {code, half, loop, sel, cc, rst1, latch_en, mid_en, cal_done};

  always #5000 clk = ~clk;

  // COMPARATOR
  // A fixed trim target, or an unknown decision while x_decision is set
  logic x_decision = 1'b0;
  always @(negedge clk) if (latch_en === 1'b1) dec <= x_decision ? 1'bx : (code > 6'd37);

  // TALLIES
  int unknown_bits = 0;
  int checked_bits = 0;
  int wrong_bits = 0;
  int unknown_before_reset = 0;
  int unknown_cleared = 0;
  logic [7:0] states_reset = '0;

  function automatic int count_unknown(input logic [OUTPUTS-1:0] value);
    int count = 0;
    for (int i = 0; i < OUTPUTS; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic check_outputs(input string where);
    int unknown = count_unknown(outs);
    int wrong = 0;
    for (int i = 0; i < OUTPUTS; i++) if (outs[i] !== RESET_VALUES[i]) wrong++;
    unknown_bits += unknown;
    wrong_bits += wrong - unknown;
    checked_bits += OUTPUTS;
    if (wrong > 0) $display("FAIL %s: outputs %b, reset values %b", where, outs, RESET_VALUES);
  endtask

  // rst_n low at the given time inside the cycle, checked at once and over two clock edges
  task automatic assert_reset(input string where);
    if (dut.state !== 3'bx) states_reset[dut.state] = 1'b1;
    rst_n = 1'b0;
    #1 check_outputs({where, ", at once"});
    repeat (2) @(posedge clk);
    #1 check_outputs({where, ", two edges later"});
  endtask

  task automatic release_reset;
    @(negedge clk) #2500 rst_n = 1'b1;
  endtask

  initial begin
    // POWER-UP
    // Every flop starts unknown, so the outputs must show X before the first reset.
    #1 unknown_before_reset = count_unknown(outs);
    @(negedge clk) #2500;
    assert_reset("first reset");
    core_ok = 1'b1;
    dec = 1'b0;

    // EVERY EDGE OF A CALIBRATION
    // rst_n is asserted after each edge from the release to past cal_done, once in the high and
    // once in the low half of clk.
    for (int edge_count = 0; edge_count <= LAST_EDGE; edge_count++) begin
      for (int low_half = 0; low_half < 2; low_half++) begin
        release_reset();
        repeat (edge_count) @(posedge clk);
        if (low_half) @(negedge clk);
        #2500 assert_reset($sformatf("edge %0d, clk %s", edge_count, low_half ? "low" : "high"));
      end
    end

    // UNKNOWN DECISIONS
    // The search runs on unknown decisions, so code holds X when rst_n is asserted.
    x_decision = 1'b1;
    release_reset();
    wait (dut.state == 3'd2 && dut.trial == 6'b000100);
    @(negedge clk) #2500 unknown_cleared = count_unknown(outs);
    assert_reset("unknown decisions");
    x_decision = 1'b0;

    // UNUSED STATE CODES
    // rst_n falls before the next edge, which would return the state machine to WAIT.
    for (int code_value = 6; code_value < 8; code_value++) begin
      release_reset();
      repeat (3) @(posedge clk);
      #2500 if (code_value == 6) force dut.state = 3'd6;
      else force dut.state = 3'd7;
      #1 release dut.state;
      #1 assert_reset($sformatf("state %0d", code_value));
    end

    $display("unknown_bits = %0d", unknown_bits);
    $display("checked_bits = %0d", checked_bits);
    $display("wrong_bits = %0d", wrong_bits);
    $display("unknown_before_reset = %0d", unknown_before_reset);
    $display("unknown_cleared = %0d", unknown_cleared);
    $display("states_reset = %0d", $countones(states_reset));
    $finish;
  end

endmodule
