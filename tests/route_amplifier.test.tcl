# ----------------------------------------------------------------------
# route_amplifier.test.tcl  wiring of the top cell and the guard-ring
# rule on the built amplifier
# ----------------------------------------------------------------------

namespace eval tests {}

# layout/amplifier.tcl is sourced by amplifier_layout.test.tcl, and the
# guard-ring helpers come from guard_ring.test.tcl and
# guard_ring_cells.test.tcl; the runner loads them before this file.

# ----------------------------------------------------------------------
# Planning of the wires
# ----------------------------------------------------------------------

# Runs body with amplifier's planned shapes set to shapes, and puts them
# back afterwards
proc tests::with_taken {shapes body} {
    set kept $amplifier::taken
    set amplifier::taken $shapes
    try {
        return [uplevel 1 $body]
    } finally {
        set amplifier::taken $kept
    }
}

# Another net's wire ends at x = 1000 nm: a shape of a third net may
# start 300 nm (met3.2) away, not 295 nm
tests::test amplifier_wire_space_to_other_net {
    with_taken {{m3 a 0 0 1000 500}} {
        check {[amplifier::is_free m3 b {1300 0 2000 500}]} "refused at 300 nm"
        check {![amplifier::is_free m3 b {1295 0 2000 500}]} "taken at 295 nm"
        check {[amplifier::is_free m4 b {1000 0 2000 500}]} "another layer refused"
    }
}

# A shape of the same net touches or keeps the space; two via pads of
# one net are one pad or stand apart, as their vias would be too near
tests::test amplifier_wire_same_net_touches_or_keeps_space {
    with_taken {{m3 a 0 0 520 520}} {
        check {[amplifier::is_free m3 a {520 0 2000 300}]} "touching wire refused"
        check {![amplifier::is_free m3 a {600 0 2000 300}]} "wire 80 nm away taken"
        check {[amplifier::is_free m3 a {820 0 1340 520}]} "pad 300 nm away refused"
        check {[amplifier::is_free m3 a {0 0 520 520}]} "the same pad refused"
        check {![amplifier::is_free m3 a {330 0 850 520}]} "overlapping pads taken"
    }
}

# The first free place nearest the preferred x, with the blockers on
# either side in turn
tests::test amplifier_wire_free_place_nearest_in_both_orders {
    foreach {blocked expected} {-1800 1600 1800 -1600} {
        set shapes [list [list m4 other [expr {$blocked - 260}] -5000 [expr {$blocked + 260}] 5000] \
                         {m4 other -1000 -5000 1000 5000}]
        with_taken $shapes {
            set x [amplifier::free_x net -5000 5000 0 0 1000 test]
        }
        check {$x == $expected} "blocked at $blocked: $x, expected $expected"
    }
}

tests::test amplifier_wire_no_free_place_refused {
    with_taken {{m4 other -5000 -5000 5000 5000}} {
        refused {amplifier::free_x net -1000 1000 0 0 1000 "the test drop"} \
            "no free place for the test drop of net net" "in the way: m4 of net other"
    }
}

# Tracks that need more than the channel's height are refused
tests::test amplifier_wire_channel_too_full_refused {
    set kept $amplifier::channel_order
    set amplifier::channel_order {1 {VDD VSS a b c d e f}}
    try {
        refused {amplifier::track_heights {1 {20 10} 2 {0 10}}} "channel 1 holds 10.000 um, its tracks need 12.000 um"
        set amplifier::channel_order {1 {VDD VSS a b c d}}
        set tracks [amplifier::track_heights {1 {20 10} 2 {0 10}}]
        check {[dict get $tracks 1 VDD] == 18500 && [dict get $tracks 1 d] == 10500} "tracks $tracks"
    } finally {
        set amplifier::channel_order $kept
    }
}

tests::test amplifier_wire_garbled_terminal_refused {
    refused {amplifier::terminal {XM8_D beside 2}} "terminal {XM8_D beside 2} is out of range"
    refused {amplifier::terminal {XM8_D along two}} "out of range"
    refused {amplifier::row_of_port XQ_D} "port XQ_D is in no row"
}

# ----------------------------------------------------------------------
# Rail shields
# ----------------------------------------------------------------------

# Shapes of a layer and net among the planned ones
proc tests::taken_of {layer net} {
    return [lmap shape $amplifier::taken {
        if {[lrange $shape 0 1] ne [list $layer $net]} continue
        lrange $shape 2 end
    }]
}

# A riser of gp at x = 0 from a pad at y = 0 to one at y = 50 um. Another
# net's track crosses it at 30 um, and a VDD branch at 20 um or 40 um.
# Only the stretch that meets VDD is shielded, and it keeps 300 nm from
# the pads and the track.
tests::test amplifier_shield_riser_ties_the_stretch_on_its_rail {
    foreach {branch expected} {20000 {-450 560 450 29700} 40000 {-450 30600 450 49440}} {
        set shapes [list {m3 gp -260 -260 260 260} {m3 gp -260 49740 260 50260} \
            {m3 tail_d -9000 30000 9000 30300} [list m3 VDD -9000 $branch 9000 [expr {$branch + 2000}]]]
        with_taken $shapes {
            locant::draw_cell tests t_shield_riser_$branch {
                amplifier::shield_riser gp VDD 0 50000 0
            }
            set drawn [taken_of m3 VDD]
        }
        check {[lrange $drawn 1 end] eq [list $expected]} "branch at $branch nm: $drawn"
    }
}

tests::test amplifier_shield_riser_without_its_rail_refused {
    with_taken {{m3 gp -260 -260 260 260} {m3 gp -260 49740 260 50260} {m3 VSS -9000 20000 9000 22000}} {
        locant::draw_cell tests t_shield_riser_untied {
            set code [catch {amplifier::shield_riser gp VDD 0 50000 0} message]
        }
    }
    check {$code && [string match "*crosses no met3 of VDD that could tie a shield*" $message]} "$code: $message"
}

# A track from 10 um to 20 um at y = 5 um, shielded from a trunk at
# x = 0: the strip runs 560 nm past the track's far end, under its pad
tests::test amplifier_shield_track_from_the_trunk {
    with_taken {} {
        locant::draw_cell tests t_shield_track {
            amplifier::shield_track gp VDD {10000 20000 5000} 0
        }
        set strip [taken_of m2 VDD]
        set joint [taken_of m3 VDD]
    }
    check {$strip eq {{-450 4550 21010 5450}}} "strip $strip"
    check {$joint eq {{-450 4550 450 5450}}} "joint $joint"
}

# Another net's met2 300 nm from the strip leaves it free, 295 nm not
tests::test amplifier_shield_track_space_to_other_net {
    foreach {edge free} {5750 1 5745 0} {
        with_taken [list [list m2 vab_p 0 $edge 30000 [expr {$edge + 300}]]] {
            locant::draw_cell tests t_shield_track_$edge {
                set code [catch {amplifier::shield_track gp VDD {10000 20000 5000} 0} message]
            }
        }
        check {$code == !$free} "met2 of vab_p at $edge nm: $code $message"
        if {!$free} {
            check {[string match "*shield of net gp (VDD) at 5.000 um is not free on m2*vab_p*" $message]} $message
        }
    }
}

# ----------------------------------------------------------------------
# A connection between ports of two nets
# ----------------------------------------------------------------------

# The drain of XM8 is gn. Named also on fold_out, the connection is
# refused before the top cell is begun.
tests::test amplifier_wire_between_two_nets_refused {
    variable root
    set groups [amplifier::groups [file join $root netlist opamp_sizes.spice] _t_nets]
    lassign [amplifier::floorplan [file join $root netlist opamp.spice] _t_nets] block placed
    set kept $amplifier::signals
    set at [lsearch -exact $amplifier::signals fold_out]
    lset amplifier::signals [expr {$at + 3}] [concat [lindex $amplifier::signals [expr {$at + 3}]] XM8_D]
    try {
        refused {amplifier::top opamp_t_nets $block $placed} "port XM8_D is named on nets fold_out and gn"
    } finally {
        set amplifier::signals $kept
    }
    check {"opamp_t_nets" ni [cellname list allcells]} "the refused top cell is left"
}

# ----------------------------------------------------------------------
# Guard-ring rule on the built amplifier
# ----------------------------------------------------------------------

# The rule on the built amplifier or a planted copy of it, round the
# pair's instance with the rings of make check-guard CELL=opamp; the
# copies change the pair's ring cell opamp_row1
proc tests::amplifier_guard_rings {} {
    return [guard_ring_make_rings opamp_pair CELL=opamp]
}

proc tests::amplifier_guard_variant {variant} {
    return [guard_ring_cell_variant opamp_row1 $variant [built_cell opamp gds]]
}

proc tests::amplifier_guard_expect {gds faults} {
    guard_ring_cell_expect $gds opamp $faults [amplifier_guard_rings] opamp_pair
}

# Transistors of the amplifier outside the input pair, fingers and
# dummies each one, from the schematic's m= and the committed sizes
proc tests::amplifier_other_transistors {} {
    variable root
    set sizes [sizing::read_sizes [file join $root netlist opamp_sizes.spice]]
    set fingers [dict create]
    set instances {}
    set current ""
    foreach line [split [fileutil::cat [file join $root netlist opamp.spice]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt { set current [lindex $fields 1]; dict set fingers $current 0 }
            .ends   { set current "" }
            x* {
                if {$current eq "opamp"} {
                    lappend instances [list [lindex $fields 0] [lindex $fields end]]
                } elseif {$current ne "" && [string match *fet* $line] && [regexp {m=\{?(\w+)\}?} $line -> count]} {
                    set count [expr {[string is integer -strict $count] ? $count : [dict get $sizes $count]}]
                    dict incr fingers $current [expr {int($count)}]
                }
            }
        }
    }
    set total 0
    foreach item $instances {
        lassign $item name cell
        if {$name ne "xpair" && [dict exists $fingers $cell]} {
            incr total [dict get $fingers $cell]
        }
    }
    return $total
}

tests::test amplifier_guard_rings_of_make {
    set rings [amplifier_guard_rings]
    check {$rings eq {ntap:tail ptap:VSS moat:VDD}} "rings $rings"
}

tests::test amplifier_guard_clean_passes {
    amplifier_guard_expect [built_cell opamp gds] {}
}

tests::test amplifier_guard_pair_tap_ring_removed_fails {
    amplifier_guard_expect [amplifier_guard_variant tap_ring_removed] \
        {"ntap:tail  fail: no closed ntap ring in its n-well encloses the instance"}
}

tests::test amplifier_guard_moat_cut_one_grid_step_fails {
    set others [amplifier_other_transistors]
    amplifier_guard_expect [amplifier_guard_variant moat_gap] \
        [list "moat:VDD  fail: the only closed moat ring also encloses $others other transistors"]
}

tests::test amplifier_guard_substrate_ring_strapped_to_tail_fails {
    amplifier_guard_expect [amplifier_guard_variant substrate_ring_to_tap_ring] \
        {"ptap:VSS  fail: reaches tail, not VSS"}
}

# With the pair's own rings gone, the block's p+ ring and moat still
# enclose it, with every other transistor of the amplifier
tests::test amplifier_guard_block_rings_only_fails {
    set others [amplifier_other_transistors]
    amplifier_guard_expect [amplifier_guard_variant own_rings_removed] \
        [list "ntap:tail  fail: no closed ntap ring in its n-well encloses the instance" \
         "ptap:VSS  fail: the only closed ptap ring also encloses $others other transistors" \
         "moat:VDD  fail: the only closed moat ring also encloses $others other transistors"]
}

# The count of the other transistors by hand on the sizes of commit
# 94be0d1: the NMOS mirror's 30 fingers, the PMOS mirror's 56, the top
# mirror's 6 and 17 device cells of 4, 160 in all
tests::test amplifier_other_transistors_by_hand {
    variable root
    set dir [fresh_dir other_transistors]
    file mkdir [file join $dir netlist]
    file copy [file join $root netlist opamp.spice] [file join $dir netlist opamp.spice]
    fileutil::writeFile [file join $dir netlist opamp_sizes.spice] [fileutil::cat [file join $root tests cases opamp_sizes_94be0d1.spice]]
    set kept $tests::root
    set tests::root $dir
    try {
        set others [amplifier_other_transistors]
    } finally {
        set tests::root $kept
    }
    check {$others == 160} "$others other transistors"
}

# ----------------------------------------------------------------------
# Faults of the sign-off
# ----------------------------------------------------------------------

# Every planted bug applies to the tree as it stands and says first that
# it is one
tests::test faults_patches_apply_and_say_so {
    variable root
    foreach patch [glob -directory [file join $root tests faults] *.patch] {
        set handle [open $patch]
        set first [gets $handle]
        close $handle
        check {[string match "Deliberate test bug*" $first]} "[file tail $patch] starts: $first"
        lassign [run_command patch -p1 --dry-run -s -d $root -i $patch] code output
        check {$code == 0} "[file tail $patch] does not apply: $output"
    }
}

# ----------------------------------------------------------------------
# Labels on drawn shapes
# ----------------------------------------------------------------------

# A port takes the next index and a net label makes no port; a kind that
# is neither, or a layer that wires do not use, is refused
tests::test label_shape_port_and_net_label {
    locant::draw_cell tests t_label_shape {
        locant::label_shape A m3 0 0 1 1
        locant::label_shape B m4 2 0 3 1
        locant::label_shape n m3 4 0 5 1 net
        set ports [locant::port_names]
        set bad_kind [catch {locant::label_shape C m3 6 0 7 1 pin} kind_message]
        set bad_layer [catch {locant::label_shape C m5 6 0 7 1} layer_message]
    }
    check {$ports eq {A B}} "ports $ports"
    check {$bad_kind && [string match "*kind pin is out of range*" $kind_message]} "kind: $kind_message"
    check {$bad_layer && [string match "*m5 is not a metal that wires join*" $layer_message]} "layer: $layer_message"
}
