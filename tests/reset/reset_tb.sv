// ----------------------------------------------------------------------------
// reset_tb.sv   unknown outputs of the SAR control around reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD  = 1250.0;
  localparam int  FRAME   = 16;
  localparam int  OUTPUTS = 38;

  // Declared low, so reset is held from time zero with no edge on rst_n
  logic        rst_n = 1'b0;
  logic        clk   = 1'b0;
  logic        comp  = 1'b0;
  logic        test_mode = 1'b0;
  logic [59:0] remap = '0;

  wire        track, track_b, reset, reset_b, comp_clk, b5, b4, valid, remap_error;
  wire [14:0] seg;
  wire [3:0]  sub;
  wire [9:0]  code;

  sar_control dut (
    .clk, .rst_n, .test_mode, .comp, .remap,
    .track, .track_b, .reset, .reset_b, .comp_clk,
    .seg, .b5, .b4, .sub, .code, .valid, .remap_error
  );

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------

  int seed = 7;

  always @(posedge comp_clk) comp <= #50 $random(seed);

  // --------------------------------------------------------------------------
  // Output check
  // --------------------------------------------------------------------------

  wire [OUTPUTS-1:0] outputs = {track, track_b, reset, reset_b, comp_clk, seg, b5, b4,
                                sub, code, valid, remap_error};

  string names [OUTPUTS];
  logic  [OUTPUTS-1:0] unknown = '0;
  bit    checking = 1'b0;
  string phase;
  int    valids;

  int index = OUTPUTS;

  initial begin
    $timeformat(-9, 0, " ns", 10);
    names[--index] = "track";
    names[--index] = "track_b";
    names[--index] = "reset";
    names[--index] = "reset_b";
    names[--index] = "comp_clk";
    for (int i = 14; i >= 0; i--) names[--index] = $sformatf("seg[%0d]", i);
    names[--index] = "b5";
    names[--index] = "b4";
    for (int i = 3; i >= 0; i--) names[--index] = $sformatf("sub[%0d]", i);
    for (int i = 9; i >= 0; i--) names[--index] = $sformatf("code[%0d]", i);
    names[--index] = "valid";
    names[--index] = "remap_error";
  end

  // Four strobes a cycle, clear of the edges
  initial begin
    #(PERIOD / 8);
    forever begin
      if (checking)
        for (int i = 0; i < OUTPUTS; i++)
          if ($isunknown(outputs[i]) && !unknown[i]) begin
            unknown[i] = 1'b1;
            $display("%t  %s: %s is %b", $realtime, phase, names[i], outputs[i]);
          end
      #(PERIOD / 4);
    end
  end

  always @(posedge clk) if (valid) valids++;

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // Release between edges, then two whole frames
  task automatic release_and_convert(string name);
    #(PERIOD / 4) rst_n = 1'b1;
    phase = name;
    valids = 0;
    cycles(2 * FRAME + 2);
    if (valids == 0) $fatal(1, "no conversion finished %s", name);
  endtask

  initial begin
    // held from time zero, checked once both clock edges have passed
    phase = "held from time zero";
    @(posedge clk);
    @(negedge clk);
    checking = 1'b1;
    cycles(3);

    release_and_convert("after release");

    // asserted in cycle 5 of a conversion, between edges; valid marks cycle 11
    @(posedge valid);
    cycles(FRAME - 11 + 5);
    @(negedge clk);
    #(PERIOD / 8) rst_n = 1'b0;
    phase = "asserted mid-conversion";
    cycles(3);

    release_and_convert("after second release");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
