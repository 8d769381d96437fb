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

# The deep n-well of row 2 then stands 0.4 um inside the block's opening,
# and the block's moat must keep nwell.7 from it.
tests::test floorplan_nmos_row_widest_is_clean {
    lassign [draw_floorplan opamp_sizes_nmos_widest.spice _t_nmos] block placed
    set top [amplifier::top opamp_t_nmos $block $placed]
    check_widest $placed 2
    check_clean [list $block $top]
}

tests::test floorplan_pair_row_widest_is_clean {
    lassign [draw_floorplan opamp_sizes_pair_widest.spice _t_pair] block placed
    set top [amplifier::top opamp_t_pair $block $placed]
    check_widest $placed 1
    check_clean [list $block $top]
}

tests::test floorplan_output_row_widest_is_clean {
    lassign [draw_floorplan opamp_sizes_output_widest.spice _t_output] block placed
    set top [amplifier::top opamp_t_output $block $placed]
    check_widest $placed 5
    check_clean [list $block $top]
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
