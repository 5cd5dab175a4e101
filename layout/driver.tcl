# ----------------------------------------------------------------------------
# driver.tcl   tristate bottom-plate driver drawn in Magic
# ----------------------------------------------------------------------------

source layout/magic_common.tcl

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each stack is one two-finger device, so the series node is the shared
# diffusion strip. The gate pads alternate top and bottom at l = 0.15. The
# NMOS is flipped so that its in pad faces the PMOS in pad and both bot
# strips sit on the west side.

set low -2.75

load driver_devices
device sky130_fd_pr__pfet_01v8 0 0    w 0.84 l 0.15 nf 2 guard 1 viagr 100
device sky130_fd_pr__nfet_01v8 0 $low w 0.42 l 0.15 nf 2 guard 1 viagl 100
sideways
flatten driver
load driver
units microns

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# bot, west strips to the south edge
rect m1 -0.82 [expr {$low - 1.2}] -0.55 0.42

# in, pad to pad, then north on met2
rect m1   -0.385 [expr {$low + 0.37}] -0.095 -0.625
rect via1 -0.37 -1.63 -0.11 -1.37
rect m2   -0.37 -1.66 -0.11 1.515

# en_b, top pad north
rect m1   0.095 0.625 0.385 1.41
rect via1 0.11 1.12 0.37 1.38
rect m2   0.11 1.09 0.37 1.515

# en, bottom pad east then north on met2
set pad_y [expr {$low - 0.485}]
rect m1   0.08 [expr {$pad_y - 0.13}] 0.40 [expr {$pad_y + 0.13}]
rect via1 0.11 [expr {$pad_y - 0.13}] 0.37 [expr {$pad_y + 0.13}]
rect m2   0.08 [expr {$pad_y - 0.13}] 0.86 [expr {$pad_y + 0.13}]
rect m2   0.72 [expr {$pad_y - 0.13}] 0.86 1.515

# supply strips to their rings
rect m1 0.595 -0.115 0.935 0.115
rect m1 0.595 [expr {$low - 0.115}] 0.935 [expr {$low + 0.115}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin in   m2 -0.24 1.45
pin en_b m2  0.24 1.45
pin en   m2  0.79 1.45
pin bot  m1 -0.685 [expr {$low - 1.1}]
pin vref m1  1.05 0.18
pin vss  m1  1.05 [expr {$low + 0.18}]

# ----------------------------------------------------------------------------
# Write and check
# ----------------------------------------------------------------------------

write_and_check build/gds/driver.gds
