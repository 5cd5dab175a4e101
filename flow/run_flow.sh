#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh   stock OpenROAD flow and logic power of the SAR control
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sar_control/base
reports=$work/reports/sky130hd/sar_control/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

# The stock flow does not notice a changed configuration, so every run starts
# from an empty folder.
rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------------
# synthesis, placement, clock tree and routing
# ----------------------------------------------------------------------------

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

# ----------------------------------------------------------------------------
# switching activity of the routed netlist
# ----------------------------------------------------------------------------

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity.vvp" \
  "$root/flow/activity.sv" "$results/6_final.v" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"
(cd "$work" && vvp -n activity.vvp)

# ----------------------------------------------------------------------------
# power at typical, 1.8 V
# ----------------------------------------------------------------------------

FLOW_RESULTS="$results" \
TYPICAL_LIB="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
ACTIVITY_VCD="$work/activity.vcd" \
POWER_REPORT="$reports/6_power_tt.rpt.part" \
  openroad -exit -no_init "$root/flow/power.tcl"
mv "$reports/6_power_tt.rpt.part" "$reports/6_power_tt.rpt"
