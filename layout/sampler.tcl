# ----------------------------------------------------------------------------
# sampler.tcl   bottom-plate transmission gate drawn in Magic
# ----------------------------------------------------------------------------

source layout/magic_common.tcl

# ----------------------------------------------------------------------------
# Placement (um)
# ----------------------------------------------------------------------------
# The pfet sits above the nfet so that vin and bot run straight down the west
# and east sides and leave through the gap between the guard rings. The cell's
# lower-left corner is the origin.

set centre_x    1.155
set nfet_y      1.26
set pfet_y      [expr {$nfet_y + 2.565}]
set top         [expr {$pfet_y + 1.305}]
set gap_y       [expr {$nfet_y + 1.08 + 0.12}]

proc wire {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

file mkdir build/gds
load sampler_devices
device sky130_fd_pr__nfet_01v8_lvt $centre_x $nfet_y w 0.42 l 0.15 nf 1 guard 1 viagb 100
device sky130_fd_pr__pfet_01v8_lvt $centre_x $pfet_y w 0.42 l 0.35 nf 1 guard 1 viagr 100
flatten sampler
load sampler
units microns

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

set west [expr {$centre_x - 1.155}]
set east [expr {$centre_x + 1.155}]

# vin and bot straps
wire metal1 [expr {$centre_x - 0.475}] $nfet_y [expr {$centre_x - 0.295}] $pfet_y
wire metal1 [expr {$centre_x + 0.295}] $nfet_y [expr {$centre_x + 0.475}] $pfet_y
wire metal1 $west $gap_y [expr {$centre_x - 0.295}] [expr {$gap_y + 0.2}]
wire metal1 [expr {$centre_x + 0.295}] $gap_y $east [expr {$gap_y + 0.2}]

# track_b north from the pfet gate
wire metal1 [expr {$centre_x - 0.155}] [expr {$pfet_y + 0.415}] [expr {$centre_x + 0.155}] $top

# track over the pfet on met2
wire metal1 [expr {$centre_x - 0.145}] [expr {$nfet_y + 0.37}] [expr {$centre_x + 0.145}] [expr {$nfet_y + 0.69}]
wire via1   [expr {$centre_x - 0.13}] [expr {$nfet_y + 0.40}] [expr {$centre_x + 0.13}] [expr {$nfet_y + 0.66}]
wire metal2 [expr {$centre_x - 0.13}] [expr {$nfet_y + 0.37}] [expr {$centre_x + 0.13}] $top

# unused gate pads grown to met1.6
wire metal1 [expr {$centre_x - 0.145}] [expr {$nfet_y - 0.66}] [expr {$centre_x + 0.145}] [expr {$nfet_y - 0.37}]
wire metal1 [expr {$centre_x - 0.155}] [expr {$pfet_y - 0.685}] [expr {$centre_x + 0.155}] [expr {$pfet_y - 0.415}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc port {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

port vin     metal1 [expr {$west + 0.05}] [expr {$gap_y + 0.1}]
port bot     metal1 [expr {$east - 0.05}] [expr {$gap_y + 0.1}]
port track   metal2 $centre_x [expr {$top - 0.05}]
port track_b metal1 $centre_x [expr {$top - 0.05}]
port vdd     metal1 [expr {$centre_x + 0.89}] [expr {$pfet_y + 0.995}]
port vss     metal1 [expr {$centre_x - 0.745}] [expr {$nfet_y - 0.995}]

# ----------------------------------------------------------------------------
# Write and check
# ----------------------------------------------------------------------------

write_and_check build/gds/sampler.gds
