# ----------------------------------------------------------------------
# floorplan.test.tcl  amplifier floorplans with each row the widest
# ----------------------------------------------------------------------

namespace eval tests {}

# layout/amplifier.tcl is sourced by amplifier_layout.test.tcl, which
# the runner loads before this file.

# The group cells and floorplan from a sizes file of tests/cases, each
# cell's name followed by suffix. Returns {block placed}.
proc tests::draw_floorplan {case suffix} {
    variable root
    amplifier::groups [file join $root tests cases $case] $suffix
    lassign [amplifier::floorplan [file join $root netlist opamp.spice] $suffix] block placed
    return [list $block $placed]
}

# The case must make row the widest of the floorplan, or it no longer
# tests what its name says
proc tests::check_widest {placed row} {
    set width [lindex [dict get $placed $row] 2]
    dict for {other spec} $placed {
        if {$other != $row} {
            check {$width > [lindex $spec 2]} "row $row is $width um wide, row $other [lindex $spec 2] um"
        }
    }
}

proc tests::check_clean {cells} {
    foreach cell $cells {
        set errors [locant::drc_errors $cell]
        check {$errors eq ""} "$cell has DRC errors: $errors"
    }
}

# ----------------------------------------------------------------------
# Each row the widest
# ----------------------------------------------------------------------

# The floorplan and wired top cell of a case, with the row that must be
# widest checked first and both cells then checked for DRC errors
proc tests::check_wired_widest {case suffix row} {
    lassign [draw_floorplan $case $suffix] block placed
    set top [amplifier::top opamp$suffix $block $placed]
    check_widest $placed $row
    check_clean [list $block $top]
}

# The deep n-well of row 2 then stands 0.4 um inside the block's opening,
# and the block's moat must keep nwell.7 from it.
tests::test floorplan_nmos_row_widest_is_clean {
    check_wired_widest opamp_sizes_nmos_widest.spice _t_nmos 2
}

tests::test floorplan_pair_row_widest_is_clean {
    check_wired_widest opamp_sizes_pair_widest.spice _t_pair 1
}

tests::test floorplan_output_row_widest_is_clean {
    check_wired_widest opamp_sizes_output_widest.spice _t_output 5
}

tests::test floorplan_cap_row_widest_is_clean {
    lassign [draw_floorplan opamp_sizes_cap_widest.spice _t_cap] block placed
    check_widest $placed 4
    check_clean [list $block]
}

tests::test floorplan_cap_row_widest_top_is_wired {
    lassign [draw_floorplan opamp_sizes_cap_widest.spice _t_cap_top] block placed
    set top [amplifier::top opamp_t_cap_top $block $placed]
    check_clean [list $top]
}
