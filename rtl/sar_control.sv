// ----------------------------------------------------------------------------
// sar_control.sv   SAR sequencer, segment decoder and remap check
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sar_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_mode,
  input  logic        comp,
  input  logic [59:0] remap,
  output logic        track,
  output logic        track_b,
  output logic        reset,
  output logic        reset_b,
  output logic        comp_clk,
  output logic [14:0] seg,
  output logic        b5,
  output logic        b4,
  output logic [3:0]  sub,
  output logic [9:0]  code,
  output logic        valid,
  output logic        remap_error
);

  // --------------------------------------------------------------------------
  // Frame counter
  // --------------------------------------------------------------------------
  // A ripple counter, one state ahead of the cycle: 0 in reset and in cycle
  // 15, 1 in cycle 0, 12 in cycle 11. Only count[0] sees every clock edge.
  // The counter ripples just after each rising edge, and a decode of an even
  // count can pulse while it does, so decodes feed only gate enables that
  // are sampled at falling edges, or outputs whose other inputs mask them.

  logic [3:0] count;
  logic       first_stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) first_stage <= 1'b0;
    else        first_stage <= ~first_stage;

  assign count[0] = first_stage;

  // Each stage resets to 0, so with rst_n held from power-up the reset edge
  // of one stage (x to 0) clocks the next in simulation.
  for (genvar k = 1; k < 4; k++) begin : ripple
    logic stage;

    always_ff @(negedge count[k-1] or negedge rst_n)
      if (!rst_n) stage <= 1'b0;
      else        stage <= ~stage;

    assign count[k] = stage;
  end

  localparam logic [3:0] FIRST  = 4'd1;    // cycle 0
  localparam logic [3:0] LAST   = 4'd11;   // cycle 10, last decision
  localparam logic [3:0] OUTPUT = 4'd12;   // cycle 11, reload
  localparam logic [3:0] SETTLE = 4'd13;   // cycle 12

  // --------------------------------------------------------------------------
  // Phases
  // --------------------------------------------------------------------------
  // reset is the one phase register on the free-running clock, high in
  // cycles 11 to 15. convert (comp_clk enable, falling edges 0 to 10) and
  // window (falling edges 10 to 12) change only at falling edges of their own
  // gated clock, which runs in cycles 0, 10 and 12, and follows clk in reset.

  logic convert;
  logic window;
  logic phase_clock;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset <= 1'b1;
    else        reset <= count >= LAST;

  clock_gate phase_gate (
    .clk, .enable(~rst_n | count == FIRST | count == LAST | count == SETTLE),
    .gated(phase_clock));

  always_ff @(negedge phase_clock or negedge rst_n)
    if (!rst_n) begin
      convert <= 1'b0;
      window  <= 1'b0;
    end else begin
      convert <= count == FIRST;
      window  <= count == LAST;
    end

  // The count of cycle 10 is odd, so its decode never pulses. In cycles 11 to
  // 15 reset holds track high while the counter ripples through it.
  assign track    = reset | ~(convert | count == LAST);
  assign track_b  = ~track;
  assign reset_b  = ~reset;
  assign comp_clk = clk & convert;

  // valid rises with reset and falls when count[0] rises at cycle 12. window
  // is low in cycles 13 and 15, where count[0] is low again.
  assign valid = reset & window & ~count[0];

  // --------------------------------------------------------------------------
  // SAR register
  // --------------------------------------------------------------------------
  // Bit i has its own gated clock with three falling edges a frame: reload
  // in cycle 11, trial in cycle 9 - i and decision in cycle 10 - i. The MSB
  // is reloaded to one, which is its trial, so it needs two.

  logic [9:0] sar;

  for (genvar i = 0; i < 10; i++) begin : slice
    localparam logic [3:0] TRIAL  = 4'(10 - i);
    localparam logic [3:0] DECIDE = 4'(11 - i);
    localparam bit         MSB    = i == 9;

    logic enable;
    logic clock;
    logic next;
    logic decision;

    assign enable = ~rst_n | count == OUTPUT | count == DECIDE | (!MSB && count == TRIAL);
    assign next   = count == DECIDE ? ~comp : MSB || count == TRIAL;

    clock_gate gate (.clk, .enable, .gated(clock));

    always_ff @(negedge clock or negedge rst_n)
      if (!rst_n) decision <= MSB;
      else        decision <= next;

    assign sar[i] = decision;
  end

  // The code is taken with the last decision, at the falling edge of cycle 10
  logic code_clock;

  clock_gate code_gate (.clk, .enable(~rst_n | count == LAST), .gated(code_clock));

  always_ff @(negedge code_clock or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= {sar[9:1], ~comp};

  assign b5  = sar[5];
  assign b4  = sar[4];
  assign sub = sar[3:0] & {4{~reset}};

  // --------------------------------------------------------------------------
  // Remap check
  // --------------------------------------------------------------------------

  logic [3:0]  position [15];
  logic [14:0] covered;

  always_comb
    for (int j = 0; j < 15; j++)
      position[j] = remap[4*j +: 4] ^ 4'(j);

  // Fifteen positions that cover 0 to 14 form a permutation
  always_comb begin
    covered = '0;
    for (int p = 0; p < 15; p++)
      for (int j = 0; j < 15; j++)
        if (position[j] == 4'(p))
          covered[p] = 1'b1;
  end

  assign remap_error = ~&covered;

  // --------------------------------------------------------------------------
  // Segment decoder
  // --------------------------------------------------------------------------
  // In normal mode positions 7 to 14 are all on exactly when the MSB is set,
  // and positions 0 to 6 take a thermometer of the three bits below it,
  // counted from the other end when the MSB is set. A change of the MSBs
  // thus moves at most eight nets into the static selection. The test-mode
  // thermometer is fed through test_mode, so it stays still in normal mode.

  logic [3:0]  segments;
  logic [3:0]  segments_test;
  logic [6:0]  lower;
  logic [14:0] thermometer;
  logic        use_map;

  assign segments      = sar[9:6];
  assign segments_test = segments & {4{test_mode}};
  assign use_map       = ~test_mode & ~remap_error;

  for (genvar p = 0; p < 7; p++) begin : low_position
    assign lower[p] = segments[3] ? segments[2:0] >= 3'(7 - p) : segments[2:0] > 3'(p);
  end

  for (genvar p = 0; p < 15; p++) begin : test_position
    assign thermometer[p] = segments_test > 4'(p);
  end

  for (genvar j = 0; j < 15; j++) begin : segment
    segment_select select (
      .place(use_map ? position[j] : 4'(j)), .test_mode, .upper(segments[3]), .lower,
      .test(thermometer[j]), .on(seg[j]));
  end

endmodule

// verilator lint_off DECLFILENAME

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// Passes the falling edges of clk while enable is high. enable changes just
// after a rising edge, while clk holds the output high, so the output never
// pulses. Kept as its own module in synthesis, so that it stays one OR gate.

(* keep_hierarchy *)
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  assign gated = clk | ~enable;

endmodule

// ----------------------------------------------------------------------------
// Segment select
// ----------------------------------------------------------------------------
// One segment's logical position is static, so a change of the MSBs reaches
// a segment only through the one input that the position selects.

(* keep_hierarchy *)
module segment_select (
  input  logic [3:0] place,
  input  logic       test_mode,
  input  logic       upper,
  input  logic [6:0] lower,
  input  logic       test,
  output logic       on
);

  logic normal;

  assign normal = place[3] || place[2:0] == 3'd7 ? upper : lower[place[2:0]];
  assign on     = test_mode ? test : normal;

endmodule
