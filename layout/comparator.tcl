# ----------------------------------------------------------------------------
# comparator.tcl   preamp comparator drawn in Magic
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

source layout/magic_common.tcl

set cell comparator
set gds  build/gds/$cell.gds

# ----------------------------------------------------------------------------
# Helpers (um)
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    set left   [format %.3f [expr {min($x0, $x1)}]]
    set right  [format %.3f [expr {max($x0, $x1)}]]
    set bottom [format %.3f [expr {min($y0, $y1)}]]
    set top    [format %.3f [expr {max($y0, $y1)}]]
    box $left $bottom $right $top
    if {$layer ne "space"} {
        paint $layer
    }
}

# erase the given layers, or everything, in a box
proc wipe {x0 y0 x1 y1 args} {
    rect space $x0 $y0 $x1 $y1
    erase {*}$args
}

proc pin {name layer x y} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    box $x $y $x $y
    label $name c $layer
}

# Vias are painted last, over the finished metal.
set vias {}
array set via_size {via1 0.26 via2 0.28 via3 0.32}

proc via {layer x y} {
    lappend ::vias [list $layer $x $y]
}

# Magic ends a script quietly on a Tcl error, so a fault in the tables
# leaves by exit 1 instead.
proc stop {message} {
    puts stderr "comparator.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
# Every terminal reaches a met3 track of its net by a met2 stub. A channel
# holds one track per net; mirror-twin nets that stay on their own half
# share one height. Met4 spines join a net's tracks across channels.

set pitch 0.8
set track_half 0.17

proc channel {name base direction nets} {
    set index 0
    foreach group $nets {
        set y [expr {$base + $direction * $index * $::pitch}]
        foreach net $group {
            set ::track($name,$net) $y
            set ::points($name,$net) {}
        }
        incr index
    }
    return [expr {$base + $direction * ($index - 1) * $::pitch}]
}

# via1 at (x, y), met2 to the track, via2 on it. A narrow strip or pad
# gets met1 past the via along its length.
proc stub {net channel x y {patch 1}} {
    set track $::track($channel,$net)
    if {$patch} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.14}] [expr {min($y - 0.16, $track - 0.185)}] \
            [expr {$x + 0.14}] [expr {max($y + 0.16, $track + 0.185)}]
    via via1 $x $y
    via via2 $x $track
    lappend ::points($channel,$net) $x
}

# via3 on the track, met4 down or up to a capacitor's top plate
proc drop {net channel x y} {
    set track $::track($channel,$net)
    rect m4 [expr {$x - $::track_half}] [expr {$track - $::track_half * ($y > $track ? 1 : -1)}] \
            [expr {$x + $::track_half}] $y
    via via3 $x $track
    lappend ::points($channel,$net) $x
}

# met4 through every track of the net, or those in the channels given, and
# on to any reach given
proc spine {net x {reach {}} {channels {}}} {
    set levels $reach
    foreach key [array names ::track "*,$net"] {
        if {[llength $channels] && [lindex [split $key ,] 0] ni $channels} {
            continue
        }
        set y $::track($key)
        lappend levels $y
        via via3 $x $y
        lappend ::points($key) $x
    }
    set levels [lsort -real $levels]
    rect m4 [expr {$x - $::track_half}] [expr {[lindex $levels 0] - $::track_half}] \
            [expr {$x + $::track_half}] [expr {[lindex $levels end] + $::track_half}]
}

# Draw every track over its points and stop on two nets that would touch.
proc tracks {} {
    set spans {}
    foreach key [lsort [array names ::track]] {
        lassign [split $key ,] channel net
        set xs [lsort -real $::points($key)]
        if {[llength $xs] == 0} {
            stop "track $net in $channel has no terminal"
        }
        set x0 [expr {[lindex $xs 0] - 0.2}]
        set x1 [expr {[lindex $xs end] + 0.2}]

        # met3 minimum area
        if {$x1 - $x0 < 0.75} {
            set middle [expr {($x0 + $x1) / 2}]
            set x0 [expr {$middle - 0.375}]
            set x1 [expr {$middle + 0.375}]
        }
        set y $::track($key)
        rect m3 $x0 [expr {$y - $::track_half}] $x1 [expr {$y + $::track_half}]
        foreach other $spans {
            lassign $other other_channel other_net other_y other_x0 other_x1
            if {$other_channel eq $channel && abs($other_y - $y) < 0.01
                    && $x0 < $other_x1 + 0.3 && $other_x0 < $x1 + 0.3} {
                stop "tracks $net and $other_net touch in $channel"
            }
        }
        lappend spans [list $channel $net $y $x0 $x1]
    }
}

# ----------------------------------------------------------------------------
# Transistor geometry
# ----------------------------------------------------------------------------
# Offsets of the kit's single-finger generator, read from its drawn cells.

array set model {
    n    sky130_fd_pr__nfet_01v8
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}

proc geometry {kind w l} {
    set pmos   [expr {$kind ne "n"}]
    set strip  [expr {($l + 0.29) / 2.0}]
    set pad    [expr {$w / 2.0 + ($pmos ? 0.205 : 0.16)}]
    set half   [expr {max($l / 2.0 - 0.02, 0.145)}]
    set ring_x [expr {$strip + 0.655}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.915 : 0.87)}]
    return [list $strip $pad $half $ring_x $ring_y]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The input pair sits on the symmetry axis x = 0 with its centre at the
# origin, the input networks below it. Above it are six rows of
# single-finger devices, each with a channel of tracks below (drains,
# sources and rings) and above (gates), and the tail capacitor on top.

set pair_offset 3.285
set pair_ring   6.655
set track_gap   0.65

# The rows that load tail and di come first, so that their spines stay
# short: both nodes set how far the tail capacitor lets di fall.
#      row         kind  tracks below, nearest first                       tracks above, nearest first
set rows {
    tail        n    {tail_s stop tail bias vss}                            {{set_b reset_b} clk}
    precharge   p    {{di_p di_n} {q_p q_n} tail vdd}                       {clk}
    latch       p    {{di_p di_n} ltail {latch_p latch_n} {q_p q_n} vdd}    {latch_p clk_b latch_n}
    pulldown    n    {{latch_p latch_n} bias vss}                           {latch_n clk_b latch_p}
    logic_nmos  n    {{sr_p sr_n} {outp outn} {set_b reset_b} clk_b vss}    {{set_b reset_b} outn {latch_p latch_n} outp clk}
    logic_pmos  p    {{outp outn} {set_b reset_b} clk_b vdd}                {{set_b reset_b} outn {latch_p latch_n} outp clk}
}

# Where a net crosses the axis to its twin's side, the twin crosses the
# other way two tracks further on, with a clock or the shared latch track
# between them, so that both twins see the same coupling to it. The
# crossing latch nodes swap places from the latch row to the pulldown row,
# so that each lies once next to a supply track.

# The latch, the precharge devices and the logic mirror about the axis: a
# _p device at -x, its _n twin at +x, drain on the inner strip and ring
# contact on the outer side, so that twin nodes carry the same wiring and
# neighbours, and no drain stub runs between two supply stubs. The tail
# switch and the other single devices sit on the axis, drain on the west
# strip. Every device has its own guard ring.
#   name     kind  w     l     row         x       drain    gate     source
set transistors {
    xstop_p  n     0.42  0.15  tail        -2.475  tail_s   set_b    stop
    xtail    n     0.6   1     tail         0      tail     clk      tail_s
    xstop_n  n     0.42  0.15  tail         2.475  stop     reset_b  bias

    xrs_p    n     0.42  0.15  pulldown    -4.1    latch_p  clk_b    vss
    xlat_np  n     0.42  0.15  pulldown    -2.05   latch_p  latch_n  vss
    xrst_b   n     0.42  0.15  pulldown     0      bias     clk_b    vss
    xlat_nn  n     0.42  0.15  pulldown     2.05   latch_n  latch_p  vss
    xrs_n    n     0.42  0.15  pulldown     4.1    latch_n  clk_b    vss

    xpre_qp  p     0.42  0.15  precharge   -4.1    q_p      clk      vdd
    xpre_p   p     0.42  0.15  precharge   -2.05   di_p     clk      vdd
    xpre_t   p     0.42  0.15  precharge    0      tail     clk      vdd
    xpre_n   p     0.42  0.15  precharge    2.05   di_n     clk      vdd
    xpre_qn  p     0.42  0.15  precharge    4.1    q_n      clk      vdd

    xl_ip    plvt  4     1     latch       -4.525  latch_p  di_p     q_p
    xlat_pp  p     0.84  0.15  latch       -2.05   q_p      latch_n  ltail
    xl_tail  p     1     0.15  latch        0      ltail    clk_b    vdd
    xlat_pn  p     0.84  0.15  latch        2.05   q_n      latch_p  ltail
    xl_in    plvt  4     1     latch        4.525  latch_n  di_n     q_n

    xsn_b    n     0.42  0.15  logic_nmos  -6.15   sr_p     outn     vss
    xsn_a    n     0.42  0.15  logic_nmos  -4.1    outp     set_b    sr_p
    xbp_n    n     0.42  0.15  logic_nmos  -2.05   set_b    latch_p  vss
    xck_n    n     0.42  0.15  logic_nmos   0      clk_b    clk      vss
    xbn_n    n     0.42  0.15  logic_nmos   2.05   reset_b  latch_n  vss
    xrn_a    n     0.42  0.15  logic_nmos   4.1    outn     reset_b  sr_n
    xrn_b    n     0.42  0.15  logic_nmos   6.15   sr_n     outp     vss

    xsp_b    p     0.42  0.15  logic_pmos  -6.15   outp     outn     vdd
    xsp_a    p     0.42  0.15  logic_pmos  -4.1    outp     set_b    vdd
    xbp_p    p     0.42  0.15  logic_pmos  -2.05   set_b    latch_p  vdd
    xck_p    p     0.42  0.15  logic_pmos   0      clk_b    clk      vdd
    xbn_p    p     0.42  0.15  logic_pmos   2.05   reset_b  latch_n  vdd
    xrp_a    p     0.42  0.15  logic_pmos   4.1    outn     reset_b  vdd
    xrp_b    p     0.42  0.15  logic_pmos   6.15   outn     outp     vdd
}

# The latch input devices take their gate from the bottom pad, so that the
# di spines end in the channel under the latch row.
set gates_below {xl_ip xl_in}

# Spine x for each net, mirror twins at +-x. Nets on the axis other than
# tail get a spine on each side, so that their tracks and spines are
# symmetric too.
set spine_x {
    clk      {-0.8 0.8}
    clk_b    {-1.6 1.6}
    bias     {-2.4 2.4}
    gate_p  -3.1     gate_n    3.1
    latch_p -4.2     latch_n   4.2
    di_p    -5.3     di_n      5.3
    q_p     -6.1     q_n       6.1
    set_b   -6.9     reset_b   6.9
    outp    -7.7     outn      7.7
    vdd     {-20.9 20.9}
    vss     {-21.7 21.7}
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

set base [expr {$pair_ring + $track_gap}]
set top  [channel pair_above $base 1 {{gate_p gate_n} vss}]
channel pair_below [expr {-$base}] -1 {{gate_p gate_n}}

# Each bar sits on its row of the pair, joined to the strips by stacked
# vias, and clear of the integration capacitors by the capm.11 keep-out.
channel pair_upper [expr {$pair_offset + 0.2}] 1 {{di_p di_n} tail}
channel pair_lower [expr {-$pair_offset - 0.2}] -1 {di_p tail di_n}

foreach {row kind below above} $rows {
    set ring 0
    foreach {name device_kind w l device_row x drain gate source} $transistors {
        if {$device_row eq $row} {
            set ring [expr {max($ring, [lindex [geometry $device_kind $w $l] 4])}]
        }
    }
    set outer [expr {$top + $pitch}]
    set nearest [expr {$outer + ([llength $below] - 1) * $pitch}]
    channel ${row}_below $nearest -1 $below
    set row_y($row) [expr {$nearest + $track_gap + $ring}]
    set top [channel ${row}_above [expr {$row_y($row) + $ring + $track_gap}] 1 $above]
}

# capacitors clear of the nearest tracks by the capm.11 keep-out
set tail_size  17
set tail_half  [expr {$tail_size / 2.0}]
set keep_out   [expr {0.2 + 1.4 + 7.5}]
set tail_cap_y [expr {$top + 0.2 + 1.4 + $tail_half}]
set cap_y      [expr {-$base - $keep_out}]
set cap_x      9.2
set ground_y   [expr {$cap_y - 8.615}]
set roof_y     [expr {$tail_cap_y + $tail_half + 0.8}]

# resistors, their rings on the ground bar
set resistor_x 20.0
set resistor_y [expr {$ground_y + 24.645}]
set edge       21.9

# integration capacitors, beside the pair under the di spines
set integrator_x 6.03

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

load ${cell}_devices

# Input pair, as a cross-coupled quad: two rows stacked on the axis, A A B B
# over B B A A, so that xin_p and xin_n share one centroid and see the same
# neighbours, with a dummy finger at both ends of each row. The two rings
# share the middle bar.
device sky130_fd_pr__nfet_01v8 0 $pair_offset w 5 l 0.6 nf 6 guard 1 viagt 100
device sky130_fd_pr__nfet_01v8 0 [expr {-$pair_offset}] w 5 l 0.6 nf 6 guard 1 viagb 100

foreach {name kind w l row x drain gate source} $transistors {
    device $model($kind) $x $row_y($row) w $w l $l nf 1 guard 1 viagb 100
}

# Input networks, mirrored about the axis so that both gates see the same
# resistor, capacitor and track. The west capacitor is flipped so that both
# bottom-plate straps face outwards.
device sky130_fd_pr__res_high_po_0p35 [expr {-$resistor_x}] $resistor_y l 44 viagb 100
device sky130_fd_pr__res_high_po_0p35 $resistor_x $resistor_y l 44 viagb 100
device sky130_fd_pr__cap_mim_m3_1 [expr {-$cap_x}] $cap_y w 15 l 15
sideways
device sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 15 l 15

# Tail capacitor, its plate centred on the axis. It sits above the rows, so
# that the bias spines never pass the input pair or its gate tracks.
device sky130_fd_pr__cap_mim_m3_1 0.73 $tail_cap_y w $tail_size l $tail_size

# Integration capacitors, mirrored beside the pair under the di spines.
device sky130_fd_pr__cap_mim_m3_1 [expr {-$integrator_x}] 0 w 3.5 l 3.5
sideways
device sky130_fd_pr__cap_mim_m3_1 $integrator_x 0 w 3.5 l 3.5

flatten $cell
load $cell
units microns

# ----------------------------------------------------------------------------
# Input pair wiring
# ----------------------------------------------------------------------------
# Fingers at x = -2.225 .. 2.225, 0.89 apart, strips between them. Upper row
# fingers D A A B B D over strips tail di_p tail di_n tail, lower row D B B
# A A D over tail di_n tail di_p tail (A = xin_p, B = xin_n, D = dummy), so
# that each di node, whose load sets the decision time, has one strip per
# row.
#   row     y centre               strips
set pair_rows [list \
    upper   $pair_offset           {{} tail di_p tail di_n tail {}} \
    lower   [expr {-$pair_offset}] {{} tail di_n tail di_p tail {}}]

foreach {row centre strips} $pair_rows {
    set side [expr {$row eq "upper" ? 1 : -1}]

    # The dummy fingers keep only their poly, 0.075 um from the diffusion,
    # with their gates on the ring. Left on diffusion, a dummy would be a
    # device: LVS keeps one that is not shorted on all three terminals, and
    # one shorted to di or tail loads the very nodes that set the decision
    # time.
    foreach flank {-1 1} {
        wipe [expr {$flank * 2.815}] [expr {$centre - 2.55}] [expr {$flank * 1.925}] [expr {$centre + 2.55}]
        rect poly [expr {$flank * 2.525}] [expr {$centre - 2.55}] [expr {$flank * 2.0}] [expr {$centre + 2.55}]
        foreach end {-1 1} {
            wipe [expr {$flank * 2.0}] [expr {$centre + $end * 2.55}] \
                 [expr {$flank * 1.925}] [expr {$centre + $end * 2.61}] poly
        }
        rect m1 [expr {$flank * 2.225 - 0.28}] [expr {$centre + $side * 2.89}] \
                [expr {$flank * 2.225 + 0.28}] [expr {$centre + $side * 3.17}]
    }

    # strips to the bars
    foreach net $strips index {0 1 2 3 4 5 6} {
        if {$net ne ""} {
            stub $net pair_$row [expr {($index - 3) * 0.89}] $track(pair_$row,$net)
        }
    }

    # the two fingers of each device joined on the inner pads
    foreach flank {-1 1} {
        rect m1 [expr {$flank * 0.165}] [expr {$centre - $side * 2.66}] \
                [expr {$flank * 1.615}] [expr {$centre - $side * 2.92}]
    }
}

# gates out through the upper row's outer pads
foreach flank {-1 1} net {gate_p gate_n} {
    set pad [expr {$pair_offset + 2.66}]
    rect m1 [expr {$flank * 0.165}] $pad [expr {$flank * 1.615}] [expr {$pad + 0.26}]
    stub $net pair_above [expr {$flank * 0.89}] [expr {$pad + 0.13}] 0
}

# ring to vss, on the upper bar
set ring_stub 2.9
foreach x [list -$ring_stub $ring_stub] {
    stub vss pair_above $x [expr {$pair_ring - 0.1}]
}

# Crossover on the inner pads: gate_p on met2 from the upper A fingers down
# to the lower ones, gate_n on met3 the other way. Both inputs then reach
# the pair only from above, on mirrored tracks, and the one place where
# they differ is the crossing itself.
set inner [expr {$pair_offset - 2.89 + 0.1}]
foreach x {-0.89 0.89} {
    foreach y [list $inner [expr {-$inner}]] {
        via via1 $x $y
    }
}

# gate_p
rect m2 -1.03 -0.14 -0.75 [expr {$inner + 0.16}]
rect m2 -1.03 -0.14  1.03 0.14
rect m2  0.75 [expr {-$inner - 0.16}] 1.03 0.14

# gate_n
foreach x {0.89 -0.89} y [list $inner [expr {-$inner}]] {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    via via2 $x $y
}
rect m3  0.69 -0.2 1.09 [expr {$inner + 0.2}]
rect m3 -1.09 -0.2 1.09 0.2
rect m3 -1.09 [expr {-$inner - 0.2}] -0.69 0.2

# ----------------------------------------------------------------------------
# Row wiring
# ----------------------------------------------------------------------------
# Gates leave upwards from the top pad, drains, sources and the ring
# downwards. Unused pads are grown to the met1 minimum area.

foreach {name kind w l row x drain gate source} $transistors {
    lassign [geometry $kind $w $l] strip pad half ring_x ring_y
    set y $row_y($row)
    set outward [expr {$x > 0 ? 1 : -1}]
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]

    # gate
    set width [expr {max($half, 0.16)}]
    set up [expr {$name in $gates_below ? -1 : 1}]
    set channel ${row}_[expr {$up > 0 ? "above" : "below"}]
    rect m1 [expr {$x - $width}] [expr {$y + $up * $pad}] [expr {$x + $width}] [expr {$y + $up * ($pad + 0.29)}]
    stub $gate $channel $x [expr {$y + $up * ($pad + 0.13)}] 0
    rect m1 [expr {$x - $half}] [expr {$y - $up * ($pad + 0.29)}] [expr {$x + $half}] [expr {$y - $up * $pad}]

    # drain and source
    set inward [expr {$x == 0 ? -1 : -$outward}]
    stub $drain  ${row}_below [expr {$x + $inward * $strip}] $y
    stub $source ${row}_below [expr {$x - $inward * $strip}] $y

    # ring
    set ring_via [expr {$x + $outward * ($ring_x - 0.215)}]
    set ring_bottom [expr {$y - $ring_y - 0.03}]
    rect m1 [expr {$ring_via - 0.16}] $ring_bottom [expr {$ring_via + 0.16}] [expr {$ring_bottom + 0.26}]
    stub $supply ${row}_below $ring_via [expr {$ring_bottom + 0.13}] 0
}

# ----------------------------------------------------------------------------
# Input networks and capacitors
# ----------------------------------------------------------------------------

foreach side {-1 1} net {gate_p gate_n} {
    set x [expr {$side * $resistor_x}]

    # resistor bottom terminal to the gate track
    stub $net pair_below $x [expr {$resistor_y - 21.945 - 0.2}]

    # isolation capacitor plate, and its bottom strap to ground
    drop $net pair_below [expr {$side * ($cap_x - 0.73)}] [expr {$cap_y + 7.0}]
    set strap [expr {$side * ($cap_x + 8.17)}]
    rect m4 [expr {$strap - 0.24}] $ground_y [expr {$strap + 0.24}] [expr {$cap_y - 7.0}]

    # resistor ring to ground
    rect m1 [expr {$x - 0.2}] [expr {$ground_y - 0.13}] [expr {$x + 0.2}] [expr {$ground_y + 0.13}]
    rect m2 [expr {$x - 0.25}] [expr {$ground_y - 0.25}] [expr {$x + 0.25}] [expr {$ground_y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$ground_y - 0.25}] [expr {$x + 0.25}] [expr {$ground_y + 0.25}]
    via via1 $x $ground_y
    via via2 $x $ground_y
    via via3 $x $ground_y

    # integration capacitor strap to the ground spine
    set strap [expr {$side * ($integrator_x + 2.42)}]
    rect m4 $strap -0.3 [expr {$side * $edge}] 0.3
}

# ground bars under the isolation capacitors and over the tail capacitor
rect m4 [expr {$tail_half + 1.16}] [expr {$tail_cap_y + $tail_half - 0.5}] \
    [expr {$tail_half + 1.64}] $roof_y
foreach y [list $ground_y $roof_y] {
    rect m4 [expr {-$edge}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Spines and tracks
# ----------------------------------------------------------------------------

foreach {net xs} $spine_x {
    foreach x $xs {
        set reach {}
        switch $net {
            vss  {set reach [list $ground_y $roof_y]}
            bias {set reach [expr {$tail_cap_y - $tail_half + 0.5}]}
            di_p -
            di_n {set reach $track(pair_lower,di_n)}
        }
        spine $net $x $reach
    }
}

# The tail's centre spine starts at the upper bar, clear of the crossover,
# and the lower bar reaches the upper one through a spine on each side.
spine tail 0 {} {pair_upper tail_below precharge_below}
spine tail -1.6 {} {pair_lower pair_upper}
spine tail 1.6 {} {pair_lower pair_upper}

tracks

foreach entry $vias {
    lassign $entry layer x y
    set half [expr {$via_size($layer) / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set logic_y $row_y(logic_pmos)
pin inp  m1 [expr {-$resistor_x}] [expr {$resistor_y + 23.0}]
pin inm  m1 $resistor_x [expr {$resistor_y + 23.0}]
pin clk  m2 0 [expr {$row_y(tail) + 1.2}]
pin outp m2 -3.88 [expr {$logic_y - 0.4}]
pin outn m2 3.88 [expr {$logic_y - 0.4}]
pin vdd  m2 -0.66 [expr {$row_y(precharge) - 1.5}]
pin vss  m2 -$ring_stub [expr {$pair_ring + 0.4}]

# ----------------------------------------------------------------------------
# Write and check
# ----------------------------------------------------------------------------

write_and_check $gds
