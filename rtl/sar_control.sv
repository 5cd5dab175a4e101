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
  // count can pulse while it does, so decodes feed only gate inputs that
  // must hold still across falling edges, or outputs whose other inputs mask
  // them.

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

  localparam int FIRST  = 1;    // cycle 0
  localparam int LAST   = 11;   // cycle 10, last decision
  localparam int OUTPUT = 12;   // cycle 11, reload
  localparam int SETTLE = 13;   // cycle 12

  // Count decodes from two predecoded halves, so that count[0] reaches only
  // the predecode, its own stage and the next, and each low line four gates
  logic [3:0]  low;
  logic [3:0]  high;
  logic [15:0] at;

  predecode low_half  (.pair(count[1:0]), .one_hot(low));
  predecode high_half (.pair(count[3:2]), .one_hot(high));

  count_decode decode (.low, .high, .at);

  // --------------------------------------------------------------------------
  // Phases
  // --------------------------------------------------------------------------
  // reset is high in cycles 11 to 15 and changes at rising edges, which its
  // gate passes only while convert is low (cycles 11 to 15 and 0). convert
  // (comp_clk enable, falling edges 0 to 10) and window (falling edges 10 to
  // 12) change only at falling edges of their own gated clock, which runs in
  // cycles 0, 10 and 12. Both gates follow clk in reset.

  logic convert;
  logic window;
  logic phase_clock;
  logic reset_clock;

  // The enable is inverted outside the gate, so that clk reaches one NAND.
  high_phase_gate reset_gate (.clk, .enable(~convert), .gated(reset_clock));

  always_ff @(posedge reset_clock or negedge rst_n)
    if (!rst_n) reset <= 1'b1;
    else        reset <= high[2] & low[3] | high[3];

  clock_gate phase_gate (
    .clk, .idle(rst_n & ~(at[FIRST] | at[LAST] | at[SETTLE])), .gated(phase_clock));

  always_ff @(posedge phase_clock or negedge rst_n)
    if (!rst_n) begin
      convert <= 1'b0;
      window  <= 1'b0;
    end else begin
      convert <= at[FIRST];
      window  <= at[LAST];
    end

  // The count of cycle 10 is odd, so its decode never pulses. In cycles 11 to
  // 15 reset holds track high while the counter ripples through it.
  assign track    = reset | ~(convert | at[LAST]);
  assign track_b  = ~track;
  assign reset_b  = ~reset;

  high_phase_gate comp_gate (.clk, .enable(convert), .gated(comp_clk));

  // valid rises with reset at cycle 11 and falls when count[0] rises at cycle
  // 12. Of the other cycles with reset high, only cycle 15 has count[1:0] at
  // 0 again, and window is low there.
  assign valid = reset & window & low[0];

  // --------------------------------------------------------------------------
  // SAR register
  // --------------------------------------------------------------------------
  // Bit i has its own gated clock with three edges a frame, each at a falling
  // edge of clk: reload in cycle 11, trial in cycle 9 - i and decision in
  // cycle 10 - i. The MSB is reloaded to one, which is its trial, so it needs
  // two. The bit gates hang on two group clocks, which pass clk in cycles 1
  // to 5 and 11 (bits 9 to 5) and in cycles 5 to 11 (bits 4 to 0 and the
  // code register), so the gates see fewer edges than clk.

  localparam int GROUPS = 2;

  logic [GROUPS-1:0] group_idle;
  logic [GROUPS-1:0] group_clock;

  assign group_idle[1] = rst_n & ~(at[2] | at[3] | at[4] | at[5] | at[6] | at[OUTPUT]);
  assign group_idle[0] = rst_n & ~(at[6] | at[7] | at[8] | at[9] | at[10] | at[LAST] | at[OUTPUT]);

  for (genvar g = 0; g < GROUPS; g++) begin : group
    group_gate gate (.clk, .idle(group_idle[g]), .gated(group_clock[g]));
  end

  logic [9:0] sar;

  for (genvar i = 0; i < 10; i++) begin : slice
    localparam int  TRIAL  = 10 - i;
    localparam int  DECIDE = 11 - i;
    localparam bit  MSB    = i == 9;

    logic idle;
    logic clock;
    logic next;
    logic decision;

    if (MSB) begin : top
      assign idle = rst_n & ~(at[OUTPUT] | at[DECIDE]);
      assign next = ~(at[DECIDE] & comp);
    end else begin : lower
      assign idle = rst_n & ~(at[OUTPUT] | at[DECIDE] | at[TRIAL]);
      assign next = at[TRIAL] | at[DECIDE] & ~comp;
    end

    clock_gate gate (.clk(group_clock[i / 5]), .idle, .gated(clock));

    always_ff @(posedge clock or negedge rst_n)
      if (!rst_n) decision <= MSB;
      else        decision <= next;

    assign sar[i] = decision;
  end

  // The code is taken with the last decision, at the falling edge of cycle 10
  logic code_clock;

  clock_gate code_gate (.clk(group_clock[0]), .idle(rst_n & ~at[LAST]), .gated(code_clock));

  always_ff @(posedge code_clock or negedge rst_n)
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
  // counted from the other end when the MSB is set. Eight lines carry these
  // states, and each segment selects its line through a static one-hot
  // source, so a change of the MSBs moves only the lines that change. The
  // test-mode thermometer is fed through test_mode, so it stays still in
  // normal mode.

  logic [3:0]  segments;
  logic [3:0]  segments_test;
  logic [7:0]  line;
  logic [14:0] thermometer;
  logic        use_map;

  assign segments      = sar[9:6];
  assign segments_test = segments & {4{test_mode}};
  assign use_map       = ~test_mode & ~remap_error;

  for (genvar p = 0; p < 7; p++) begin : low_position
    assign line[p] = segments[3] ? segments[2:0] >= 3'(7 - p) : segments[2:0] > 3'(p);
  end
  assign line[7] = segments[3];

  for (genvar p = 0; p < 15; p++) begin : test_position
    assign thermometer[p] = segments_test > 4'(p);
  end

  for (genvar j = 0; j < 15; j++) begin : segment
    logic [3:0] place;
    logic [7:0] source;

    assign place = use_map ? position[j] : 4'(j);

    for (genvar p = 0; p < 8; p++) begin : choice
      if (p < 7) begin : low
        assign source[p] = ~test_mode & place == 4'(p);
      end else begin : high
        assign source[p] = ~test_mode & place >= 4'd7;
      end
    end

    segment_select select (.source, .line, .test(thermometer[j]), .on(seg[j]));
  end

endmodule

// verilator lint_off DECLFILENAME

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// Passes the falling edges of clk as rising edges while idle is low. idle
// changes just after a rising edge, while clk holds the output low, so the
// output never pulses. Kept as its own module in synthesis, so that it stays
// one NOR gate with clk on a plain input.

(* keep_hierarchy *)
module clock_gate (
  input  logic clk,
  input  logic idle,
  output logic gated
);

  assign gated = ~(clk | idle);

endmodule

// ----------------------------------------------------------------------------
// Group gate
// ----------------------------------------------------------------------------
// Passes the low half of each cycle while idle is low, for the clock gates
// behind it. idle changes while clk is high, so the output never pulses. A
// NOR gate and an inverter, so that only the NOR's input sees every edge.

(* keep_hierarchy *)
module group_gate (
  input  logic clk,
  input  logic idle,
  output logic gated
);

  logic pulse;

  clock_gate gate (.clk, .idle, .gated(pulse));

  assign gated = ~pulse;

endmodule

// ----------------------------------------------------------------------------
// High-phase clock gate
// ----------------------------------------------------------------------------
// Passes the high half of each cycle while enable is high. enable changes at
// falling edges, while clk holds the output low. The comp_clk gate and the
// reset register's gate are both of this kind.

(* keep_hierarchy *)
module high_phase_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  assign gated = clk & enable;

endmodule

// ----------------------------------------------------------------------------
// Segment select
// ----------------------------------------------------------------------------
// The source is static, so a line that changes reaches the segment's output
// only if it is the line selected.

(* keep_hierarchy *)
module segment_select (
  input  logic [7:0] source,
  input  logic [7:0] line,
  input  logic       test,
  output logic       on
);

  assign on = |(source & line) | test;

endmodule

// ----------------------------------------------------------------------------
// Count decode
// ----------------------------------------------------------------------------
// One AND of a low and a high line a count, kept as its own module, so that
// each fast low line drives four gates.

(* keep_hierarchy *)
module count_decode (
  input  logic [3:0]  low,
  input  logic [3:0]  high,
  output logic [15:0] at
);

  for (genvar c = 0; c < 16; c++) begin : count
    assign at[c] = high[c / 4] & low[c % 4];
  end

endmodule

// ----------------------------------------------------------------------------
// Predecode
// ----------------------------------------------------------------------------
// Kept as its own module in synthesis, so that the decodes read these four
// lines and not the counter bits.

(* keep_hierarchy *)
module predecode (
  input  logic [1:0] pair,
  output logic [3:0] one_hot
);

  for (genvar k = 0; k < 4; k++) begin : value
    assign one_hot[k] = pair == 2'(k);
  end

endmodule
