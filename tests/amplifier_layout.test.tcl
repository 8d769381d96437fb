# ----------------------------------------------------------------------
# amplifier_layout.test.tcl  group cells and floorplan of the amplifier
# ----------------------------------------------------------------------

namespace eval tests {}

source [file join $tests::root sizing size_opamp.tcl]
source [file join $tests::root sizing design.tcl]
source [file join $tests::root layout amplifier.tcl]

# A pair finger under the kit's 0.42 um passes the sizes file's own rules
# but not diff_pair: the build stops with that refusal and no group cell
# is left, the ones drawn before it included.
tests::test amplifier_refused_size_stops_the_layout {
    set sizes [sizes_with w_pair 0.40]
    set before [lsort [cellname list allcells]]
    set code [catch {amplifier::groups $sizes _t_refused} message]
    set after [lsort [cellname list allcells]]
    check {$code && [string match "*opamp_pair*locant::diff_pair: -w 0.40 is out of range*" $message]} "message: $message"
    check {$before eq $after} "cells left behind: [lmap cell $after {expr {$cell in $before ? [continue] : $cell}}]"
}

tests::test amplifier_sizes_refused_before_drawing {
    set sizes [sizes_with nf_sink 3]
    set before [lsort [cellname list allcells]]
    set code [catch {amplifier::groups $sizes _t_rule} message]
    check {$code && [string match "*cell nmirror: sink has 3 fingers*" $message]} "message: $message"
    check {[lsort [cellname list allcells]] eq $before} "cells left behind"
}

# The calls from the committed sizes: each bias mirror's ratios are its
# outputs' fingers over its reference's
tests::test amplifier_mirror_calls_from_sizes {
    variable root
    set params [sizing::read_sizes [file join $root netlist opamp_sizes.spice]]
    set calls [amplifier::calls $params]
    set nmirror [dict get $calls opamp_nmirror]
    set ratios [dict get [lrange $nmirror 1 end] -mult]
    set expected [lmap output {pbias_sink pcas_sink pstack_sink sink sink} {
        expr {double([dict get $params nf_$output]) / [dict get $params nf_nbias]}
    }]
    check {[llength $ratios] == 5} "ratios $ratios"
    foreach ratio $ratios value $expected {
        check {abs($ratio - $value) < 1e-9} "ratios $ratios, expected $expected"
    }
    check {[dict get [lrange [dict get $calls opamp_ncascode] 1 end] -body] eq "B"} "ncascode body"
    check {![dict exists [lrange [dict get $calls opamp_pout] 1 end] -body]} "pout body"
}

# ----------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------

tests::test amplifier_channel_nets_of_a_written_case {
    variable root
    set rows [amplifier::net_rows [file join $root tests cases amp_channels.spice]]
    check {[dict get $rows a] eq {1 2} && [dict get $rows b] eq {2 5} && [dict get $rows c] eq 3} "rows $rows"
    set crossing [amplifier::channel_nets $rows]
    check {[dict get $crossing 1] eq {a}} "channel 1: [dict get $crossing 1]"
    check {[dict get $crossing 2] eq {b}} "channel 2: [dict get $crossing 2]"
    check {[dict get $crossing 3] eq {b}} "channel 3: [dict get $crossing 3]"
    check {[dict get $crossing 4] eq {OUT b}} "channel 4: [dict get $crossing 4]"
    set heights [amplifier::channel_heights $crossing]
    check {[dict get $heights 4] == 2.0 + 2 * 3.0 + 2 * 1.0} "channel 4 height [dict get $heights 4]"
}

tests::test amplifier_channel_refuses_instance_in_no_row {
    variable root
    set path [file join [fresh_dir amplifier_rows] opamp.spice]
    fileutil::writeFile $path ".subckt opamp VDD VSS\nXNEW a b VSS opamp_ncas\n.ends\n"
    refused {amplifier::net_rows $path} "instance XNEW" "in no row"
}

tests::test amplifier_channel_refuses_netlist_without_opamp {
    variable root
    set path [file join [fresh_dir amplifier_none] opamp.spice]
    fileutil::writeFile $path ".subckt other A B\n.ends\n"
    refused {amplifier::net_rows $path} "no subcircuit opamp"
}

# ----------------------------------------------------------------------
# Rings round cells with thick-oxide taps at their edges
# ----------------------------------------------------------------------

# The inner tap ring keeps hvi_clearance from an enclosed cell whose
# opening is taken from the cell, and 0.5 um from a larger opening.
tests::test ring_keeps_hvi_clearance_from_enclosed_cell {
    set inner [locant::device -type n -w 1 -fingers 2 -name t_hvi_inner]
    lassign [locant::cell_box $inner] ix1 iy1 ix2 iy2
    set tight [locant::guard_ring -mult 1 -inner n -around $inner -name t_hvi_tight]
    lassign [locant::cell_box $tight] tx1 ty1 tx2 ty2
    set wide [locant::guard_ring -mult 1 -inner n -w 20 -l 20 -around $inner -name t_hvi_wide]
    lassign [locant::cell_box $wide] wx1 wy1 wx2 wy2
    set errors [locant::drc_errors $tight]
    foreach cell [list $wide $tight $inner] {
        locant::discard $cell
    }
    set tap [expr {[locant::rule contact] + 2 * [locant::rule tap_surround]}]
    set gap [expr {($tx2 - $tx1 - ($ix2 - $ix1)) / 2 - $tap}]
    check {$gap >= [locant::rule hvi_clearance]} "tap ring $gap nm from the cell"
    check {$gap < [locant::rule hvi_clearance] + [locant::rule grid] * 2} "tap ring $gap nm from the cell, further than needed"
    check {$wx2 - $wx1 == 20000 + 2 * (500 + $tap)} "wide ring [expr {$wx2 - $wx1}] nm across"
    check {$errors eq ""} "DRC: $errors"
}

# ----------------------------------------------------------------------
# The floorplan in the kit's deck
# ----------------------------------------------------------------------

# Magic's DRC at build time does not see HVI, which Magic's GDS output
# makes, so the built floorplan also goes through the kit's KLayout deck
tests::test amplifier_floorplan_clean_in_kit_deck {
    variable root
    set gds [built_cell opamp_floorplan gds]
    set dir [fresh_dir floorplan_drc]
    set relative [string range $dir [string length $root/] end]
    fileutil::writeFile [file join $dir floorplan.toml] [join [list \
        {include = "signoff/opamp.limits.toml"} {[library]} \
        {cells     = ["opamp_floorplan"]} \
        {layout    = "build/gds/{cell}.gds"} \
        {schematic = "netlist/opamp.spice"}] \n]\n
    lassign [run_command sh -c "cd '$root' && signoff run '$relative/floorplan.toml' --only drc"] code output
    check {[regexp {PASS\s+drc\s+1 of 1} $output]} "signoff: $output"
}
