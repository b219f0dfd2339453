`timescale 1ps/1ps

module cam_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       search,
  input  logic       write,
  input  logic       rflag,
  output logic       rst,
  output logic       req,
  output logic       we,
  output logic [3:0] code,
  output logic       ready,
  output logic       cal_fail
);

  logic [1:0] reset_sync;
  logic       core_rst_n;

  logic       calibrated;
  logic       probing;
  logic       second;
  logic       retry;
  logic       first_early;
  logic [3:0] bit_mask;
  logic [3:0] best;

  logic       too_early;
  logic       agree;
  logic [3:0] best_next;
  logic [4:0] margin_code;

  logic       write_first;
  logic       accept;
  logic       enable;
  logic       gate;

  logic       regs_enable;
  logic       regs_clk;

  // register clock gate
  // After calibration the registers change only in the two clocks of a write, so their clock
  // stops in every other cycle. Each register holds its value in a cycle that the gate blocks.
  assign regs_enable = ~core_rst_n | ~calibrated | write | write_first;

  OPENROAD_CLKGATE regs_gate (.CK(clk), .E(regs_enable), .GCK(regs_clk));

  // reset release
  always_ff @(posedge regs_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];
  assign rst        = ~core_rst_n;

  // replica decision
  // An unknown flag must count as too early. Synthesis reads !== as !=, which is the
  // same function on real logic levels.
  assign too_early   = rflag !== 1'b0;
  assign agree       = first_early == too_early;
  assign best_next   = (first_early | too_early) ? code : best;
  assign margin_code = {1'b0, best_next} + 5'd3;

  // calibration and ready
  always_ff @(posedge regs_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      calibrated  <= 1'b0;
      probing     <= 1'b0;
      second      <= 1'b0;
      retry       <= 1'b0;
      first_early <= 1'b0;
      bit_mask    <= 4'd0;
      best        <= 4'd0;
      code        <= 4'd0;
      ready       <= 1'b0;
      cal_fail    <= 1'b0;
    end else if (calibrated) begin
      ready <= ~(accept & write);
    end else if (!probing) begin
      probing  <= 1'b1;
      bit_mask <= 4'b1000;
      code     <= 4'b1000;
    end else if (!second) begin
      first_early <= too_early;
      second      <= 1'b1;
    end else if (!agree && !retry) begin
      // one repeat of a split pair, then it counts as too early
      retry  <= 1'b1;
      second <= 1'b0;
    end else begin
      best   <= best_next;
      second <= 1'b0;
      retry  <= 1'b0;
      if (bit_mask[0]) begin
        probing    <= 1'b0;
        calibrated <= 1'b1;
        ready      <= 1'b1;
        cal_fail   <= &best_next;
        code       <= margin_code[4] ? 4'd15 : margin_code[3:0];
      end else begin
        bit_mask <= bit_mask >> 1;
        code     <= best_next | (bit_mask >> 1);
      end
    end

  // write sequencing
  assign accept = calibrated & ~write_first;

  always_ff @(posedge regs_clk or negedge core_rst_n)
    if (!core_rst_n) write_first <= 1'b0;
    else             write_first <= accept & write;

  always_ff @(negedge regs_clk or negedge core_rst_n)
    if (!core_rst_n) we <= 1'b0;
    else             we <= write_first;

  // search request gate
  // Calibration keeps the enable high up to its last edge, so one spare search runs at
  // the final code. A write wins over a search presented in the same cycle.
  assign enable = ~rst & (~calibrated | (accept & search & ~write));

  always_latch
    if (!clk) gate <= enable;

  // rst in the gate drops req at once on an asynchronous reset during the high phase
  assign req = clk & gate & ~rst;

endmodule

`ifndef SYNTHESIS

// The stock flow maps its generic clock gate onto the kit's gated-clock latch. This is its
// behaviour for simulation.
module OPENROAD_CLKGATE (
  input  logic CK,
  input  logic E,
  output logic GCK
);

  logic enable;

  always_latch
    if (!CK) enable <= E;

  assign GCK = CK & enable;

endmodule

`endif
