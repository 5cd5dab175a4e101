// ----------------------------------------------------------------------------
// activity.sv   switching activity of the routed SAR control
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module activity;

  localparam real PERIOD = 1250.0;
  localparam int  FRAMES = 32;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp  = 1'b0;
  logic [59:0] remap = '0;

  wire        track, track_b, reset, reset_b, comp_clk, b5, b4, valid, remap_error;
  wire [14:0] seg;
  wire [3:0]  sub;
  wire [9:0]  code;

  sar_control dut (
    .clk, .rst_n, .test_mode(1'b0), .comp, .remap,
    .track, .track_b, .reset, .reset_b, .comp_clk,
    .seg, .b5, .b4, .sub, .code, .valid, .remap_error
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator: a random decision 50 ns after each comp_clk edge
  int seed = 1;

  always @(posedge comp_clk) comp <= #50 $random(seed);

  // Record whole frames after reset, normal mode, unprogrammed pins
  initial begin
    #(2 * PERIOD) rst_n = 1'b1;
    #(4 * 16 * PERIOD);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #(FRAMES * 16 * PERIOD);
    $finish;
  end

endmodule
