# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of the SAR control
# ----------------------------------------------------------------------------

set period 1250.0

# ----------------------------------------------------------------------------
# clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# Synthesis makes up the cells' instance names, so each derived clock is
# found from the instance or net that the logic names. The constraints that
# later steps store then name the pins.
proc one {objects what} {
  if {[llength $objects] != 1} {
    error "$what: found [llength $objects], expected one"
  }
  return $objects
}

proc driver {net} {
  one [get_pins -of_objects [get_nets $net] -filter "direction == output"] "driver of $net"
}

# Ripple frame counter. The first stage toggles on each rising edge of clk,
# and each later stage on each falling edge of the stage before. Each
# stage's clock is defined on the clock pin of the stage that it drives, so
# the decodes that read the same net stay data paths.
proc clock_pin {net} {
  one [get_pins -of_objects [get_nets $net] -filter "is_clock"] "clock pin on $net"
}

set source [get_ports clk]
set master clk
set edges  {1 3 5}
foreach stage {0 1 2} {
  set net [expr {$stage == 0 ? "first_stage" : "ripple\[$stage\].stage"}]
  set pin [clock_pin $net]
  create_generated_clock -name count$stage -source $source -master_clock $master \
    -edges $edges $pin
  set source $pin
  set master count$stage
  set edges  {2 4 6}
}

# Each gate is its own module instance. The cell in it that reads the given
# clock net is the gate, and that cell's other input is the enable.
proc gate_pins {instance clock_net} {
  set clock {}
  foreach pin [get_pins -of_objects [get_cells $instance/*] -filter "direction == input"] {
    if {[get_full_name [get_nets -of_objects $pin]] == $clock_net} {
      lappend clock $pin
    }
  }
  one $clock "$clock_net input of $instance"
  set enable {}
  foreach pin [get_pins -of_objects [get_cells -of_objects $clock] -filter "direction == input"] {
    if {[get_full_name $pin] != [get_full_name $clock]} {
      lappend enable $pin
    }
  }
  one $enable "enable input of $instance"
  return [list $clock $enable]
}

# Group clocks, one NOR gate of clk and idle each, for the bit gates of bits
# 4 to 0 and the code register (group 0) and of bits 9 to 5 (group 1). Each
# clock is defined on its NOR gate's output, ahead of the inverter that
# drives the bit gates.
foreach group {0 1} {
  lassign [gate_pins "group\[$group\].gate/gate" clk] clock enable
  set output [get_pins -of_objects [get_cells -of_objects $clock] -filter "direction == output"]
  create_generated_clock -name group_clock$group -source [get_ports clk] -combinational \
    -invert $output
  set group_source($group) $output
}

# Bit, code and phase clocks: NOR of a clock and idle, which rises at each
# falling edge of clk that the gate passes. Each entry is the gate, its
# clock's name, its net, the net it gates and the name of that net's clock.
# Behind a group clock's inverter the gate inverts it back.
set gates [list phase_gate phase_clock phase_clock clk clk \
                code_gate  code_clock  code_clock  {group_clock[0]} group_clock0]
for {set bit 0} {$bit < 10} {incr bit} {
  set group [expr {$bit / 5}]
  lappend gates "slice\[$bit\].gate" sar_clock$bit "slice\[$bit\].clock" \
    "group_clock\[$group\]" group_clock$group
}
foreach {instance name net parent master} $gates {
  if {$master == "clk"} {
    create_generated_clock -name $name -source [get_ports clk] -combinational -invert \
      [driver $net]
  } else {
    create_generated_clock -name $name -source $group_source([string index $master end]) \
      -master_clock $master -combinational [driver $net]
  }
}

# comp_clk leaves the block for the comparator, whose decision returns on comp
create_generated_clock -name comp_clk -source [get_ports clk] -combinational [driver comp_clk]

# The reset register's clock, clk while convert is low. It is defined on the
# gate's NAND output, ahead of the inverter, so that the clock hides the
# gate from the inferred clock-gating check, which the multicycle settings
# below would move by a cycle.
lassign [gate_pins reset_gate clk] clock enable
create_generated_clock -name reset_clock -source [get_ports clk] -combinational -invert \
  [get_pins -of_objects [get_cells -of_objects $clock] -filter "direction == output"]

# A gate's own clock hides its enable from the inferred clock-gating checks,
# so each enable carries data checks against the gate's clock input. An OR or
# NOR gate's enable may change only while its clock input is high, the
# comp_clk and reset gates' only while clk is low. A data check is a
# zero-cycle check, so the multicycle settings move setup to the next edge
# after the launch and hold to the launching edge itself.
proc gate_check {instance clock_net setup hold} {
  lassign [gate_pins $instance $clock_net] clock enable
  set_data_check -${setup}_from $clock -to $enable -setup 0.0
  set_data_check -${hold}_from  $clock -to $enable -hold  0.0
  set_multicycle_path -setup 1  -through $enable
  set_multicycle_path -hold  -1 -through $enable
}

foreach group {0 1} {
  gate_check "group\[$group\].gate/gate" clk fall rise
}
foreach {instance name net parent master} $gates {
  gate_check $instance $parent fall rise
}
gate_check comp_gate clk rise fall
gate_check reset_gate clk rise fall

# The code register takes bits 9 to 1 at the falling edge of cycle 10, and
# none of them changes there: bit i changes only at the falling edges of
# cycles 9 - i, 10 - i and 11. Bit 0 changes there and is not read, because
# the code takes the comparator's decision in its place. The hold check of
# these paths moves to the edge before.
set_multicycle_path -hold 1 -from [get_clocks sar_clock*] -to [get_clocks code_clock]

# ----------------------------------------------------------------------------
# derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

set static  [get_ports {test_mode remap[*]}]
set outputs [get_ports {track track_b reset reset_b seg[*] b5 b4 sub[*] code[*] valid remap_error}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]

# reset and the static pins
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.05 * $period}] [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.2 * $period}] $static
set_input_delay -clock clk -min [expr {0.05 * $period}] $static

# The remap pins and test_mode are written by the tester and held while the
# converter runs, so no hold check applies to paths from them.
set_false_path -hold -from $static

# comparator decision, at most 50 ns after comp_clk rises
set_input_delay -clock comp_clk -max 50.0 [get_ports comp]
set_input_delay -clock comp_clk -min 1.0  [get_ports comp]

# Drivers, sampler and reset switch need their inputs settled before the next
# edge but have no hold requirement, so the outputs carry no hold check and
# the flow adds no delay cells to them.
set_output_delay -clock clk [expr {0.2 * $period}] $outputs
set_false_path -hold -to $outputs

# The comparator's clock input is timed like the other outputs
set_output_delay -clock clk [expr {0.2 * $period}] [get_ports comp_clk]
set_false_path -hold -to [get_ports comp_clk]
