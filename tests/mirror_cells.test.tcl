# ----------------------------------------------------------------------
# mirror_cells.test.tcl  drawn geometry of the mirror test cells
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::mirror_roles {} tests::count_roles centroid::mirror_role {reference output dummy}

source [file join $tests::root layout cells.tcl]

# Outputs of a mirror call and the fingers of each, from its -mult
proc tests::mirror_outputs {fingers mult} {
    if {[llength $mult] == 1} {
        return [list output [expr {$fingers * $mult}]]
    }
    set outputs {}
    set k 0
    foreach ratio $mult {
        lappend outputs OUT[incr k] [expr {round($fingers * $ratio)}]
    }
    return $outputs
}

foreach {cell call} $test_cells {
    if {![string match mirror_* $cell]} {
        continue
    }
    set fingers [dict get [lrange $call 1 end] -fingers]
    set outputs [tests::mirror_outputs $fingers [dict get [lrange $call 1 end] -mult]]

    tests::test ${cell}_centroids_coincide [string map [list CELL $cell OUTPUTS [list [dict keys $outputs]]] {
        set devices [drawn_devices CELL [built_cell CELL]]
        foreach output OUTPUTS {
            lassign [centroid::offset $devices centroid::mirror_role reference $output] dx dy exact
            check {$exact} "$output centroid off by $dx, $dy"
        }
    }]

    tests::test ${cell}_dummies_at_both_ends [string map [list CELL $cell] {
        set devices [drawn_devices CELL [built_cell CELL]]
        set faults [centroid::row_end_faults $devices centroid::mirror_role 1]
        check {$faults eq ""} $faults
    }]

    tests::test ${cell}_finger_counts [string map [list CELL $cell FINGERS $fingers OUTPUTS [list $outputs]] {
        set expected [dict merge [dict create reference FINGERS] OUTPUTS [dict create dummy 2]]
        set counts [count_roles centroid::mirror_role [dict keys $expected] [drawn_devices CELL [built_cell CELL]]]
        check {$counts eq $expected} "counts $counts, expected $expected"
    }]
}

tests::test mirror_two_dummies_each_end {
    set name [locant::mirror -type p -w 2 -l 1 -fingers 4 -mult 2 -dummies 2 -name t_dummies2]
    set devices [drawn_devices $name]
    set faults [centroid::row_end_faults $devices centroid::mirror_role 2]
    set counts [mirror_roles $devices]
    locant::discard $name
    check {$faults eq ""} $faults
    check {[dict get $counts dummy] == 4} "counts $counts"
}

tests::test mirror_without_dummies_keeps_centroid {
    set name [locant::mirror -w 1 -fingers 2 -mult 3 -dummies 0 -name t_dummies0]
    set devices [drawn_devices $name]
    lassign [centroid::offset $devices centroid::mirror_role reference output] dx dy exact
    set counts [mirror_roles $devices]
    set errors [locant::drc_errors $name]
    locant::discard $name
    check {$exact} "output centroid off by $dx, $dy"
    check {[dict get $counts dummy] == 0 && [dict get $counts output] == 6} "counts $counts"
    check {$errors eq ""} $errors
}

tests::test mirror_separate_body_pin {
    variable scratch
    set name [locant::mirror -type n -w 1 -fingers 2 -mult 2 -body B -name t_body]
    set devices [drawn_devices $name]
    set errors [locant::drc_errors $name]
    locant::discard $name
    set text [fileutil::cat [file join $scratch extract_$name $name.ext]]
    set substrates [lsort -unique [lmap device $devices {dict get $device substrate}]]
    check {[regexp {port "B" 4} $text] && [regexp {port "S" 3} $text]} "ports B and S not both in the extraction"
    check {$substrates eq "B"} "device bodies on $substrates"
    check {$errors eq ""} $errors
}
