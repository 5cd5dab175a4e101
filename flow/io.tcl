# ----------------------------------------------------------------------------
# io.tcl   pin placement of the SAR control
# ----------------------------------------------------------------------------

# Every pin that switches while converting, in order along the bottom edge.
# The remap pins, test_mode and remap_error are static and go anywhere.
set_io_pin_constraint -region bottom:* -group -order -pin_names {
  sub[0] sub[1] sub[2] sub[3] b4 b5 seg[0] seg[1] seg[2] seg[3] seg[4] seg[5] \
  seg[6] seg[7] seg[8] seg[9] seg[10] seg[11] seg[12] seg[13] seg[14] track \
  track_b reset reset_b comp_clk comp clk rst_n valid code[0] code[1] code[2] \
  code[3] code[4] code[5] code[6] code[7] code[8] code[9]
}
