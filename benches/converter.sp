* ----------------------------------------------------------------------------
* converter.sp   supplies, clock, logic and converter of ADC benches
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
* The comparator and its clock buffer each have their own source, so that
* the power deck can split the converter's supply current.
vdd     vdd             0       {vdd}
vcomp   vdd_comparator  0       {vdd}
vclock  vdd_clock       0       {vdd}
vss     vss             0       0
vref    vref_s          0       {vref}
rref    vref_s          vref    10
vcm     vcm_s           0       {vcm}
rcm     vcm_s           vcm     100

* The clock and reset buffers of the bench have their own supply, so that
* vdd carries the converter's current alone.
vbench  vbench  0       {vdd}

* ----------------------------------------------------------------------------
* clock and reset
* ----------------------------------------------------------------------------
* 800 kHz, 1 ns edges through 1 kOhm into a kit buffer. The first rising edge
* after rst_n rises (3 us) is cycle 0 of the first conversion.
vclk    clk_s   0       pulse(0 {vdd} 0.5u 1n 1n 624n 1.25u)
rclk    clk_s   clk_in  1k
xclk    clk_in  vss vss vbench vbench  clk    sky130_fd_sc_hd__buf_2

* rst_n starts high and falls at 0.2 us. The logic sees no edge on a level
* held from time zero, and the SAR register, whose clock is gated off in
* reset, would then stay unknown into the first conversion.
vrst    rst_s   0       pwl(0 {vdd} 0.2u {vdd} 0.201u 0 2.8u 0 2.801u {vdd})
rrst    rst_s   rst_in  1k
xrst    rst_in  vss vss vbench vbench  rst_n  sky130_fd_sc_hd__buf_1

* static test-mode pin
vtest   test_s  0       {test_mode*vdd}
rtest   test_s  test_in 1k
xtest   test_in vss vss vbench vbench  test_mode  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* SAR control in d_cosim
* ----------------------------------------------------------------------------
* test_mode follows the deck's parameter of that name through a kit buffer,
* and every remap pin is held low (unprogrammed).
.model to_logic    adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2}
+                  input_load=1f t_rise=200p t_fall=200p
.model sar_logic   d_cosim  simulation="ivlng" sim_args=["$ROOT/build/sar_control.vvp"]

abr_in  [clk rst_n comp vss test_mode] [d_clk d_rst_n d_comp d_low d_test_mode]  to_logic

alogic  [d_clk d_rst_n d_test_mode d_comp
+        d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+        d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+        d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+        d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+       ]
+       [d_track d_track_b d_reset d_reset_b d_comp_clk
+        d_seg14 d_seg13 d_seg12 d_seg11 d_seg10 d_seg9 d_seg8 d_seg7
+        d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_seg0 d_b5
+        d_b4 d_sub3 d_sub2 d_sub1 d_sub0 d_code9 d_code8 d_code7
+        d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+        d_remap_error
+       ]  sar_logic
abr_out [d_track d_track_b d_reset d_reset_b d_comp_clk
+        d_seg14 d_seg13 d_seg12 d_seg11 d_seg10 d_seg9 d_seg8 d_seg7
+        d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_seg0 d_b5
+        d_b4 d_sub3 d_sub2 d_sub1 d_sub0 d_code9 d_code8 d_code7
+        d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+        d_remap_error
+       ]
+       [track track_b reset reset_b comp_clk
+        seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7
+        seg6 seg5 seg4 seg3 seg2 seg1 seg0 b5
+        b4 sub3 sub2 sub1 sub0 code9 code8 code7
+        code6 code5 code4 code3 code2 code1 code0 valid
+        remap_error
+       ]  from_logic

* ----------------------------------------------------------------------------
* converter
* ----------------------------------------------------------------------------
xdut    vin vref vcm vdd vdd_comparator vdd_clock vss track track_b reset reset_b comp_clk
+       seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+       seg8 seg9 seg10 seg11 seg12 seg13 seg14
+       b5 b4 sub3 sub2 sub1 sub0 comp  sar_analog

