// Calibration sequencer that trims the amplifier offset by a 6-bit search.

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       core_ok,
    input  logic       dec,      // 1: amplifier output above vmid
    output logic [5:0] code,
    output logic       half,
    output logic       loop,
    output logic       sel,
    output logic       cc,
    output logic       rst1,
    output logic       latch_en,
    output logic       mid_en,
    output logic       cal_done
);

  // STATES
  localparam logic [2:0] WAIT   = 3'd0;
  localparam logic [2:0] OPEN   = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] CLOSE1 = 3'd3;
  localparam logic [2:0] CLOSE2 = 3'd4;
  localparam logic [2:0] DONE   = 3'd5;

  localparam int SETTLE_CYCLES = 10; // edges with the synchronized core_ok high before the loop opens

  // Yosys would re-encode the state one-hot and drop the default branch, and a one-hot code with
  // no bit or two bits set would then stick. The binary code keeps the recovery in the netlist.
  (* fsm_encoding = "none" *)
  logic [2:0] state;
  logic [1:0] sync;              // core_ok synchronizer
  logic [3:0] settle;            // wait cycles after core_ok
  logic [5:0] trial;             // one-hot bit under test
  logic       fire;              // second edge of a bit

  // RESET VALUES
  // Every register but the synchronizer, shared by rst_n and the recovery from an unused state.
  task automatic restart();
    state    <= WAIT;
    settle   <= '0;
    trial    <= 6'b100000;
    fire     <= 1'b0;
    code     <= 6'b100000;
    half     <= 1'b0;
    loop     <= 1'b1;
    sel      <= 1'b0;
    cc       <= 1'b1;
    rst1     <= 1'b0;
    latch_en <= 1'b0;
    mid_en   <= 1'b0;
    cal_done <= 1'b0;
  endtask

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync <= 2'b00;
      restart();
    end else begin
      sync <= {sync[0], core_ok};

      case (state)
        // The count restarts whenever the synchronized core_ok drops.
        WAIT: begin
          if (!sync[1]) begin
            settle <= '0;
          end else begin
            settle <= settle + 1'b1;
            if (settle == 4'(SETTLE_CYCLES - 1)) begin
              state  <= OPEN;
              loop   <= 1'b0;
              cc     <= 1'b0;
              sel    <= 1'b1;
              mid_en <= 1'b1;
              rst1   <= 1'b1;
            end
          end
        end

        // The reset code already holds the MSB trial, so this edge only raises half.
        OPEN: begin
          state <= SEARCH;
          half  <= 1'b1;
          rst1  <= 1'b1;
          fire  <= 1'b0;
        end

        SEARCH: begin
          if (!fire) begin
            rst1     <= 1'b0;
            latch_en <= 1'b1;
            fire     <= 1'b1;
          end else begin
            latch_en <= 1'b0;
            rst1     <= 1'b1;
            fire     <= 1'b0;
            trial    <= trial >> 1;
            code     <= (dec ? (code & ~trial) : code) | (trial >> 1);
            // Cc goes in one cycle before the loop closes, while stage 1 is still held in reset,
            // so that it brings the output near h first and the close does not kick h.
            if (trial[0]) begin
              state <= CLOSE1;
              half  <= 1'b0;
              cc    <= 1'b1;
            end
          end
        end

        CLOSE1: begin
          state  <= CLOSE2;
          loop   <= 1'b1;
          sel    <= 1'b0;
          rst1   <= 1'b0;
          mid_en <= 1'b0;
        end

        CLOSE2: begin
          state    <= DONE;
          cal_done <= 1'b1;
        end

        DONE: ;

        // An unused state code returns to WAIT with the reset values, so the loop closes and the
        // wait starts again. The synchronizer keeps running.
        default: restart();
      endcase
    end
  end

endmodule

// COSIM WRAPPER
// d_cosim sees one input and one output vector, most significant bit first on its pin list.
module sar_control_cosim (
    input  logic [3:0]  ins,     // clk rst_n core_ok dec
    output logic [13:0] outs     // code[5:0] half loop sel cc rst1 latch_en mid_en cal_done
);

  sar_control control (
      .clk     (ins[3]),
      .rst_n   (ins[2]),
      .core_ok (ins[1]),
      .dec     (ins[0]),
      .code    (outs[13:8]),
      .half    (outs[7]),
      .loop    (outs[6]),
      .sel     (outs[5]),
      .cc      (outs[4]),
      .rst1    (outs[3]),
      .latch_en(outs[2]),
      .mid_en  (outs[1]),
      .cal_done(outs[0])
  );

  // The compiled model starts every flop at zero and sees no reset edge at time zero, so the
  // nonzero reset values are loaded here to give the analog blocks their reset state at once.
  initial begin
    control.trial = 6'b100000;
    control.code  = 6'b100000;
    control.loop  = 1'b1;
    control.cc    = 1'b1;
  end

endmodule
