# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of the SAR control
# ----------------------------------------------------------------------------

set period 1250.0

# ----------------------------------------------------------------------------
# clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# Each gated clock gets a combinational generated clock on its gate's output
# pin. Synthesis makes up the gates' instance names, so the pins are found
# from the nets that the logic names. The stored constraints of later steps
# then name the pins.
proc driver {net} {
  get_pins -of_objects [get_nets $net] -filter "direction == output"
}

create_generated_clock -name code_clk -source [get_ports clk] -combinational [driver code_clk]

# The OR of sar_clk is mapped to a NOR and an inverter, and the flow replaces
# a clock inverter by copies beside its registers before the tree is built,
# which removes the net sar_clk. Its clock therefore sits on the NOR, inverted.
set inverter [get_cells -of_objects [driver sar_clk]]
if {![get_property [get_lib_cells -of_objects $inverter] is_inverter]} {
  error "sar_clk is not driven by an inverter"
}
set nor_output [get_nets -of_objects [get_pins -of_objects $inverter -filter "direction == input"]]
create_generated_clock -name sar_clk_b -source [get_ports clk] -combinational -invert \
  [driver $nor_output]

# comp_clk leaves the block for the comparator, whose decision returns on comp
create_generated_clock -name comp_clk -source [get_ports clk] -combinational [get_ports comp_clk]

# ----------------------------------------------------------------------------
# derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

set inputs  [get_ports {rst_n test_mode remap[*]}]
set outputs [get_ports {track track_b reset reset_b seg[*] b5 b4 sub[*] code[*] valid remap_error}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]

# static pins and the reset
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min [expr {0.05 * $period}] $inputs

# comparator decision, about 50 ns after comp_clk rises
set_input_delay -clock comp_clk -max 50.0 [get_ports comp]
set_input_delay -clock comp_clk -min 1.0  [get_ports comp]

# drivers, sampler and reset switch
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
