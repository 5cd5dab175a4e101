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

  localparam logic [3:0] LAST   = 4'd10;
  localparam logic [3:0] OUTPUT = 4'd11;
  localparam logic [9:0] TRIAL  = 10'b10_0000_0000;

  // --------------------------------------------------------------------------
  // Frame counter
  // --------------------------------------------------------------------------

  logic [3:0] cycle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 4'd15;
    else        cycle <= cycle + 4'd1;

  // --------------------------------------------------------------------------
  // Phase registers
  // --------------------------------------------------------------------------

  logic held;          // sampler open, falling edges 0 to 11
  logic convert;       // comp_clk enable, falling edges 0 to 10
  logic sar_enable;    // SAR register clock enable, cycles 1 to 11
  logic code_enable;   // output register clock enable, around edge 11
  logic sar_clk;
  logic code_clk;

  // sar_enable is set in reset, so that sar_clk follows clk and the SAR
  // register takes its reset value on clock edges even when rst_n has been
  // low since power-up and never fell. It clears on the first rising edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset      <= 1'b1;
      sar_enable <= 1'b1;
      valid      <= 1'b0;
    end else begin
      reset      <= cycle >= LAST && cycle != 4'd15;
      sar_enable <= cycle <= LAST;
      valid      <= cycle == LAST;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      held        <= 1'b0;
      convert     <= 1'b0;
      code_enable <= 1'b0;
    end else begin
      held        <= cycle <= LAST;
      convert     <= cycle <  LAST;
      code_enable <= cycle == LAST;
    end

  // Each OR/AND pair below is glitch-free only because its enable changes in
  // the clock phase that holds the gate output still.
  assign track    = reset | ~held;
  assign track_b  = ~track;
  assign reset_b  = ~reset;
  assign comp_clk = clk & convert;
  assign sar_clk  = clk | ~sar_enable;
  assign code_clk = clk & code_enable;

  // --------------------------------------------------------------------------
  // SAR register
  // --------------------------------------------------------------------------

  // Bit i is decided on the falling edge of cycle 10 - i, and the next trial
  // is set on the same edge. The MSB trial is loaded on the falling edge of
  // cycle 11, after the code has been taken, so it is in place well before
  // the drivers are enabled in cycle 0.
  logic [9:0] sar;

  always_ff @(negedge sar_clk or negedge rst_n)
    if (!rst_n)
      sar <= TRIAL;
    else if (cycle == OUTPUT)
      sar <= TRIAL;
    else
      for (int i = 0; i < 10; i++)
        if (cycle == LAST - 4'(i))
          sar[i] <= ~comp;
        else if (i < 9 && cycle == LAST - 4'(i + 1))
          sar[i] <= 1'b1;

  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= sar;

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

  logic [3:0] segments;
  logic       upper;
  logic       use_map;
  logic [4:0] bound;
  logic [3:0] place [15];

  assign segments = sar[9:6];
  assign upper    = ~test_mode & segments[3];
  assign use_map  = ~test_mode & ~remap_error;
  assign bound    = 5'(segments) + 5'(upper);

  // Position p is on for p < s. Above mid-scale in normal mode it is on for
  // p >= 15 - s, which is the same as ~p < s + 1. One comparison a segment is
  // smaller than a selection from the thermometer vector.
  always_comb
    for (int j = 0; j < 15; j++) begin
      place[j] = (use_map ? position[j] : 4'(j)) ^ {4{upper}};
      seg[j]   = 5'(place[j]) < bound;
    end

  assign b5  = sar[5];
  assign b4  = sar[4];
  assign sub = reset ? 4'd0 : sar[3:0];

endmodule
