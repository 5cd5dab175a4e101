# ----------------------------------------------------------------------------
# reset_switch.tcl   top-plate and bridge-node reset switch layout
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/reset_switch.tcl

source layout/magic_common.tcl

set cell reset_switch
set gds  build/gds/$cell.gds

# ----------------------------------------------------------------------------
# Helpers (um)
# ----------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# via1 with met1 and met2 reaching 0.03 further along y
proc via {x y} {
    paint_box m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc port {name layer x1 y1 {x2 {}} {y2 {}}} {
    if {$x2 eq {}} {
        box $x1 $y1 $x1 $y1
    } else {
        box $x1 $y1 $x2 $y2
    }
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The nfet pair sits at the origin, the pfet to its right so that T is one
# short met1 bar between their facing strips, and the bridge switch below
# the nfet so that reset runs straight down between the two gates.
set pfet_x   2.7
set bridge_y -2.95

load ${cell}_devices
device sky130_fd_pr__nfet_01v8_lvt 0        0         w 1    l 0.15 nf 1 guard 1 viagl 100
device sky130_fd_pr__pfet_01v8_lvt $pfet_x  0         w 1    l 0.35 nf 1 guard 1 viagr 100
device sky130_fd_pr__nfet_01v8     0        $bridge_y w 0.42 l 0.5  nf 1 guard 1 viagl 100
flatten $cell
load $cell
units microns

# ----------------------------------------------------------------------------
# Top plate and vcm
# ----------------------------------------------------------------------------

# top
paint_box m1 0.2 -0.1 [expr {$pfet_x - 0.3}] 0.1

# vcm over the top, on met2
set vcm_y 1.75
via -0.22 0
via [expr {$pfet_x + 0.32}] 0
paint_box m2 -0.35 -0.16 -0.09 [expr {$vcm_y + 0.15}]
paint_box m2 [expr {$pfet_x + 0.19}] -0.16 [expr {$pfet_x + 0.45}] [expr {$vcm_y + 0.15}]
paint_box m2 -0.35 [expr {$vcm_y - 0.15}] [expr {$pfet_x + 0.45}] [expr {$vcm_y + 0.15}]

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# reset, nfet to bridge switch
paint_box m1 -0.145 [expr {$bridge_y + 0.37}] 0.145 -0.66

# reset_b, pfet gate out below its ring
paint_box m1 [expr {$pfet_x - 0.155}] -2.0 [expr {$pfet_x + 0.155}] -0.705

# unused pads grown to met1 minimum area
paint_box m1 -0.145 0.66 0.145 0.95
paint_box m1 [expr {$pfet_x - 0.155}] 0.705 [expr {$pfet_x + 0.155}] 0.985

# ----------------------------------------------------------------------------
# Bridge node and supplies
# ----------------------------------------------------------------------------

# bridge switch source to its ring
paint_box m1 -1.08 [expr {$bridge_y - 0.1}] -0.28 [expr {$bridge_y + 0.1}]

# vss, ring to ring
paint_box m1 -1.08 -2.1 -0.675 -1.15

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port top     m1 1.2 0
port bridge  m1 0.28 [expr {$bridge_y + 0.16}] 0.51 [expr {$bridge_y + 0.205}]
port vcm     m2 1.2 $vcm_y
port reset   m1 0 -1.5
port reset_b m1 $pfet_x -1.8

# Ring ends past the last contact, so the labels stay on met1.
port vdd     m1 [expr {$pfet_x + 0.775}] 1.25 [expr {$pfet_x + 1.005}] 1.3
port vss     m1 -0.905 1.205 -0.675 1.255

# ----------------------------------------------------------------------------
# Write and check
# ----------------------------------------------------------------------------

write_and_check $gds
