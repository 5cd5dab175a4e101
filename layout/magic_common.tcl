# ----------------------------------------------------------------------------
# magic_common.tcl   procedures shared by the Magic block scripts
# ----------------------------------------------------------------------------
# Each block script sources this file from the project's root.

# The generators draw broken contacts under `units microns`, so each device
# is made in internal units.
proc device {model x y args} {
    units internal
    set name [magic::gencell_makecell sky130::$model {*}$args]
    units microns
    getcell $name child 0 0 parent $x $y
}

# The GDS is written before the check: after Magic's full DRC has run, its
# writer leaves out the resistor implant (RPM), and resistors extract as
# plain poly. Magic ends a script quietly on a Tcl error, so DRC errors
# leave by exit 1, which make sees.
proc write_and_check {gds} {
    file mkdir [file dirname $gds]
    gds write $gds

    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "DRC errors: $errors"
    if {$errors != 0} {
        foreach {rule boxes} [drc listall why] {
            puts "  $rule: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]"
        }
        exit 1
    }
    quit -noprompt
}
