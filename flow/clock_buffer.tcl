# ----------------------------------------------------------------------------
# clock_buffer.tcl   one clock buffer for the SAR control, no tree
# ----------------------------------------------------------------------------

# clk port to every sink of clk
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_1 -net clk -buffer_name clock_buffer \
  -net_name clock

# The gates stay as synthesized. Left free, the clock step clones the
# inverters of the group clocks and of the reset gate, and then stops on them
# or crashes.
set_dont_touch [get_cells {phase_gate/* code_gate/* comp_gate/* reset_gate/* slice*.gate/* \
                           group*.gate/* group*.gate/gate/*}]
