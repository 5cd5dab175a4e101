// ----------------------------------------------------------------------------
// logic_bench.sv   self-checking bench of sar_control around the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD  = 1250.0;
  localparam real VREF    = 1.2;
  localparam real LSB     = VREF / 1008.0;   // only the main array samples
  localparam int  SEGMENT = 64;              // codes per segment

  // --------------------------------------------------------------------------
  // Model with the logic
  // --------------------------------------------------------------------------

  logic        clk;
  logic        rst_n;
  logic        test_mode = 1'b0;
  logic [59:0] remap = '0;
  real         vin = 0.0;

  logic        track, reset, comp_clk, comp, b5, b4, valid, remap_error;
  logic [14:0] seg;
  logic [3:0]  sub;
  logic [9:0]  code;
  real         top, bridge, trial, residue;

  adc_model dut (
    .clk, .rst_n, .test_mode, .remap, .vin,
    .noise_on(1'b0), .noise_seed(64'd1),
    .track, .reset, .comp_clk, .comp, .seg, .b5, .b4, .sub, .code, .valid, .remap_error,
    .top, .bridge, .trial, .residue);

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Failures
  // --------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic check(bit good, string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // --------------------------------------------------------------------------
  // Frame
  // --------------------------------------------------------------------------
  // comp_clk never rises while the sampler is on, and the sampler never
  // turns on while comp_clk is high. Each frame holds the sample for half a
  // cycle before the first decision, takes exactly ten decisions and shows
  // valid for one cycle every sixteen.

  int  decisions = 0;
  real track_fell = -1.0;
  real reset_fell = -1.0;
  real valid_rose = -1.0;
  bit  running = 1'b0;

  always @(posedge comp_clk) begin
    check(!track, "comp_clk rose while the sampler is on");
    if (decisions == 0)
      check(track_fell >= 0 && $realtime - track_fell >= PERIOD / 2 - 1.0,
            $sformatf("first decision %0.1f ns after the sampler opened, not half a cycle",
                      $realtime - track_fell));
    decisions++;
  end

  always @(posedge track)
    check(!comp_clk, "the sampler turned on while comp_clk is high");

  always @(negedge reset) reset_fell = $realtime;

  always @(negedge track) begin
    track_fell = $realtime;
    check(reset_fell >= 0 && $realtime > reset_fell && !reset,
          "the sampler opened before the top-plate reset");
  end

  always @(posedge valid) begin
    if (running) begin
      check(decisions == 10, $sformatf("%0d decisions in a frame, expected ten", decisions));
      if (valid_rose >= 0)
        check($realtime - valid_rose > 16 * PERIOD - 1.0 && $realtime - valid_rose < 16 * PERIOD + 1.0,
              $sformatf("valid %0.1f ns after the previous one, not sixteen cycles",
                        $realtime - valid_rose));
    end
    decisions  = 0;
    valid_rose = $realtime;
  end

  always @(negedge valid)
    if (running)
      check($realtime - valid_rose > PERIOD - 1.0 && $realtime - valid_rose < PERIOD + 1.0,
            "valid not high for exactly one cycle");

  // --------------------------------------------------------------------------
  // Decoder from the specification's formula
  // --------------------------------------------------------------------------

  function automatic logic [14:0] therm(int count);
    return 15'((32'd1 << count) - 32'd1);
  endfunction

  function automatic bit permutation(logic [59:0] pins);
    logic [15:0] seen = '0;
    for (int j = 0; j < 15; j++) seen[pins[4*j +: 4] ^ 4'(j)] = 1'b1;
    return seen == 16'h7fff;
  endfunction

  function automatic logic [14:0] expected_seg(logic [3:0] segments, logic mode,
                                               logic [59:0] pins);
    logic [14:0] logical, result;
    logic [3:0]  position;
    logical = (!mode && segments[3]) ? ~therm(15 - int'(segments)) : therm(int'(segments));
    for (int j = 0; j < 15; j++) begin
      position  = (!mode && permutation(pins)) ? pins[4*j +: 4] ^ 4'(j) : 4'(j);
      result[j] = logical[position];
    end
    return result;
  endfunction

  // --------------------------------------------------------------------------
  // Conversions
  // --------------------------------------------------------------------------
  // Each input is applied while tracking, just after valid, and held through
  // the next frame. With ideal capacitors an input in the middle of code k
  // converts to k whatever the map, since every segment weighs the same.

  task automatic convert_at(real volts, int expected, string name);
    vin = volts;
    @(posedge valid);
    #1;
    check(code == 10'(expected), $sformatf("%s: code %0d, expected %0d", name, code, expected));
    check(seg == expected_seg(code[9:6], test_mode, remap),
          $sformatf("%s: code %0d drives segments %h, expected %h", name, code, seg,
                    expected_seg(code[9:6], test_mode, remap)));
    check({b5, b4} == code[5:4], $sformatf("%s: b5 b4 = %b%b for code %0d", name, b5, b4, code));
    check(sub == 4'd0, $sformatf("%s: sub drivers %b while tracking", name, sub));
    check(remap_error == !permutation(remap),
          $sformatf("%s: remap_error %b for pins %h", name, remap_error, remap));
  endtask

  task automatic convert(int expected, string name);
    convert_at((real'(expected) + 0.5) * LSB, expected, name);
  endtask

  // Every segment code, then the end codes and both sides of mid-scale
  localparam int EDGES [6] = '{0, 1, 511, 512, 1022, 1023};

  task automatic sweep(logic mode, logic [59:0] pins, string name);
    test_mode = mode;
    remap     = pins;
    for (int segments = 0; segments < 16; segments++)
      convert(SEGMENT * segments + 32, name);
    foreach (EDGES[index])
      convert(EDGES[index], name);
  endtask

  // --------------------------------------------------------------------------
  // Decisions that repeat the last one
  // --------------------------------------------------------------------------
  // A bit must take its decision from clk even when comp does not change:
  // at 0.95 vref after a conversion that ended on comp = 0 the first
  // decisions repeat it (a register clocked by comp reads 512). A bit must
  // also be cleared before its own trial: at 705 LSB a register without the
  // reload edge reads 768.

  task automatic repeated_decisions();
    test_mode = 1'b0;
    remap     = '0;
    convert(1023, "full scale, ending on comp = 0");
    check(!comp, "the conversion at full scale ended on comp = 1");
    convert_at(0.95 * VREF, 957, "0.95 vref after comp = 0");
    convert(705, "705 LSB");
  endtask

  // --------------------------------------------------------------------------
  // Remap cases
  // --------------------------------------------------------------------------

  function automatic logic [59:0] pins_for(int positions [15]);
    logic [59:0] pins;
    for (int j = 0; j < 15; j++) pins[4*j +: 4] = 4'(positions[j]) ^ 4'(j);
    return pins;
  endfunction

  int reversed [15], shuffled [15], repeated [15], beyond [15];

  initial begin
    $timeformat(-9, 1, " ns", 0);
    clk   = 1'b0;
    rst_n = 1'b1;
    for (int j = 0; j < 15; j++) begin
      reversed[j] = 14 - j;
      shuffled[j] = (7 * j + 3) % 15;    // 7 is prime to 15, so a permutation
      repeated[j] = j;
      beyond[j]   = j;
    end
    repeated[1] = 0;
    beyond[3]   = 15;

    // reset from a falling edge, two cycles long
    #(PERIOD / 4) rst_n = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;
    @(posedge valid);
    running = 1'b1;

    repeated_decisions();
    sweep(1'b0, '0,                 "normal, pins unprogrammed");
    sweep(1'b0, pins_for(reversed), "normal, reversed map");
    sweep(1'b0, pins_for(shuffled), "normal, shuffled map");
    sweep(1'b0, pins_for(repeated), "normal, repeated position");
    sweep(1'b0, pins_for(beyond),   "normal, position 15");
    sweep(1'b1, '0,                 "test mode, pins unprogrammed");
    sweep(1'b1, pins_for(shuffled), "test mode, shuffled map");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
