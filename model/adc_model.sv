// ----------------------------------------------------------------------------
// adc_model.sv   real-number model of the converter around sar_control
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module adc_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_mode,
  input  logic [59:0] remap,
  input  real         vin,
  input  logic        noise_on,
  input  logic [63:0] noise_seed,
  output logic        track,
  output logic        reset,
  output logic        comp_clk,
  output logic        comp,
  output logic [14:0] seg,
  output logic        b5,
  output logic        b4,
  output logic [3:0]  sub,
  output logic [9:0]  code,
  output logic        valid,
  output logic        remap_error,
  output real         top,        // T - vcm now
  output real         bridge,     // B now
  output real         trial,      // T - vcm at the last decision
  output real         residue     // T - vcm before the last rising clock edge out of reset
);

  import "DPI-C" function int  model_parameters_load(input string path);
  import "DPI-C" function real model_parameter(input string name);

  // --------------------------------------------------------------------------
  // Logic under test
  // --------------------------------------------------------------------------

  // verilator lint_off UNUSEDSIGNAL
  logic track_b, reset_b;
  // verilator lint_on UNUSEDSIGNAL

  sar_control logic_core (
    .clk, .rst_n, .test_mode, .comp, .remap,
    .track, .track_b, .reset, .reset_b, .comp_clk,
    .seg, .b5, .b4, .sub, .code, .valid, .remap_error);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  // Main plate p is segment p (0 to 14), b5 (15) or b4 (16). Sub plate k is
  // the sub-DAC bit k (1, 2, 4 and 8 units).

  localparam int MAIN = 17;
  localparam int SUBS = 4;
  localparam int MAIN_UNITS [MAIN] = '{4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 2, 1};
  localparam int SUB_UNITS  [SUBS] = '{1, 2, 4, 8};

  real c_main [MAIN];
  real c_sub  [SUBS];
  real c_bridge, c_coupling, c_term, c_top, c_node_b;
  real vref, vcm;
  real comparator_offset, comparator_charge, comparator_noise;
  real reset_charge_top, reset_charge_bridge;

  function automatic string main_name(int p);
    if (p < 15)  return $sformatf("seg%0d", p);
    if (p == 15) return "b5";
    return "b4";
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "adc_model: no +parameters=FILE");
    if (model_parameters_load(path) != 0)
      $fatal(1, "adc_model: parameter file %s refused", path);

    // Each plate is the sum of its own units, so a unit's draw moves it alone
    for (int p = 0; p < MAIN; p++) begin
      c_main[p] = 0.0;
      for (int u = 0; u < MAIN_UNITS[p]; u++)
        c_main[p] += model_parameter($sformatf("unit_%s_%0d", main_name(p), u));
    end
    for (int k = 0; k < SUBS; k++) begin
      c_sub[k] = 0.0;
      for (int u = 0; u < SUB_UNITS[k]; u++)
        c_sub[k] += model_parameter($sformatf("unit_sub%0d_%0d", k, u));
    end

    c_bridge            = model_parameter("c_bridge");
    c_coupling          = model_parameter("c_coupling");
    c_term              = model_parameter("c_term");
    c_top               = model_parameter("c_top");
    c_node_b            = model_parameter("c_node_b");
    vref                = model_parameter("vref");
    vcm                 = model_parameter("vcm");
    comparator_offset   = model_parameter("comparator_offset");
    comparator_charge   = model_parameter("comparator_charge");
    comparator_noise    = model_parameter("comparator_noise");
    reset_charge_top    = model_parameter("reset_charge_top");
    reset_charge_bridge = model_parameter("reset_charge_bridge");
  end

  // --------------------------------------------------------------------------
  // Node charges
  // --------------------------------------------------------------------------
  // While reset is high T sits at vcm and B at vss. The charge on each node
  // is fixed when reset opens, with the main bottom plates still tracking vin
  // and the sub plates at vss, plus what the opening switch leaves behind.

  real c_tb, c_tt, c_bb;
  real q_top, q_bridge;

  always_comb begin
    c_tb = c_bridge + c_coupling;
    c_tt = c_top + c_tb;
    for (int p = 0; p < MAIN; p++) c_tt += c_main[p];
    c_bb = c_term + c_node_b + c_tb;
    for (int k = 0; k < SUBS; k++) c_bb += c_sub[k];
  end

  real c_main_total;

  always_comb begin
    c_main_total = 0.0;
    for (int p = 0; p < MAIN; p++) c_main_total += c_main[p];
  end

  // --------------------------------------------------------------------------
  // Top plate and bridge node
  // --------------------------------------------------------------------------
  // Charge balance on the two floating nodes, with every bottom plate at vin
  // (tracking), vref or vss:
  //   c_tt T - c_tb B = q_top    + sum c_main v_main
  //   c_bb B - c_tb T = q_bridge + sum c_sub  v_sub

  real v_top, v_bridge;

  always_comb begin
    real drive_top, drive_bridge, determinant;
    logic [MAIN-1:0] main_on;

    main_on = {b4, b5, seg};
    drive_top = q_top;
    for (int p = 0; p < MAIN; p++)
      drive_top += c_main[p] * (track ? vin : (main_on[p] ? vref : 0.0));
    drive_bridge = q_bridge;
    for (int k = 0; k < SUBS; k++)
      drive_bridge += c_sub[k] * (sub[k] ? vref : 0.0);

    determinant = c_tt * c_bb - c_tb * c_tb;
    if (reset) begin
      v_top    = vcm;
      v_bridge = 0.0;
    end else begin
      v_top    = (drive_top * c_bb + c_tb * drive_bridge) / determinant;
      v_bridge = (drive_bridge * c_tt + c_tb * drive_top) / determinant;
    end
  end

  assign top    = v_top - vcm;
  assign bridge = v_bridge;

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------
  // Each decision compares T with vcm, adds the input-referred noise (an
  // estimate from .noise) and takes its own charge out of T after deciding.

  logic [63:0] state;

  function automatic logic [63:0] shuffle(logic [63:0] x);
    x ^= x >> 12;
    x ^= x << 25;
    x ^= x >> 27;
    return x;
  endfunction

  function automatic real uniform(logic [63:0] x);
    return (real'((x * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // The node charges change at two events only: reset opening and a
  // decision. Both are kept in one process so that each charge has one driver.
  always @(negedge rst_n or negedge reset or posedge comp_clk)
    if (!rst_n) begin
      state    <= (noise_seed == 64'd0) ? 64'h9E3779B97F4A7C15 : noise_seed;
      comp     <= 1'b0;
      trial    <= 0.0;
      q_top    <= 0.0;
      q_bridge <= 0.0;
    end else if (comp_clk) begin
      logic [63:0] first, second;
      real noise;
      first  = shuffle(state);
      second = shuffle(first);
      noise  = noise_on ? comparator_noise * $sqrt(-2.0 * $ln(uniform(first)))
                          * $cos(6.283185307179586 * uniform(second)) : 0.0;
      state  <= second;
      comp   <= top + noise > comparator_offset;
      trial  <= top;
      q_top  <= q_top - comparator_charge;
    end else if (!reset) begin
      q_top    <= c_main_total * (vcm - vin) + (c_top + c_tb) * vcm + reset_charge_top;
      q_bridge <= -c_tb * vcm + reset_charge_bridge;
    end

  // verilator lint_off SYNCASYNCNET
  always_ff @(posedge clk)
    if (!reset) residue <= top;
  // verilator lint_on SYNCASYNCNET

endmodule
