# ----------------------------------------------------------------------
# pair_cells.test.tcl  drawn geometry of the pair test cells
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::count_pair_roles {} tests::count_roles centroid::pair_role {A B dummy}

# Devices of a pair drawn in this process, with its DRC errors, after
# which the cell is removed
proc tests::drawn_pair {arguments} {
    set name [locant::diff_pair {*}$arguments]
    set devices [drawn_devices $name]
    set errors [locant::drc_errors $name]
    locant::discard $name
    return [list $devices $errors]
}

source [file join $tests::root layout cells.tcl]

foreach {cell call} $test_cells {
    if {![string match pair_* $cell]} {
        continue
    }
    set options [lrange $call 1 end]
    set fingers [dict get $options -fingers]
    set mult [dict get $options -mult]
    set rows [expr {[dict exists $options -rows] ? [dict get $options -rows] : 1}]

    tests::test ${cell}_centroids_coincide [string map [list CELL $cell] {
        set devices [drawn_devices CELL [built_cell CELL]]
        lassign [centroid::offset $devices centroid::pair_role A B] dx dy exact
        check {$exact} "side B centroid off by $dx, $dy"
    }]

    tests::test ${cell}_dummies_at_every_row_end [string map [list CELL $cell ROWS $rows] {
        set devices [drawn_devices CELL [built_cell CELL]]
        set faults [centroid::row_end_faults $devices centroid::pair_role 1]
        set rows [llength [lsort -unique [lmap device $devices {dict get $device y}]]]
        check {$faults eq ""} $faults
        check {$rows == ROWS} "$rows rows, expected ROWS"
    }]

    tests::test ${cell}_finger_counts [string map [list CELL $cell SIDE [expr {$fingers * $mult}] ROWS $rows] {
        set counts [count_pair_roles [drawn_devices CELL [built_cell CELL]]]
        set expected [dict create A SIDE B SIDE dummy [expr {2 * ROWS}]]
        check {$counts eq $expected} "counts $counts, expected $expected"
    }]
}

# ----------------------------------------------------------------------
# Calls beyond the test cells
# ----------------------------------------------------------------------

tests::test pair_two_rows_odd_count_a_row {
    lassign [drawn_pair {-type p -w 1 -fingers 1 -mult 2 -rows 2 -name t_quad1}] devices errors
    lassign [centroid::offset $devices centroid::pair_role A B] dx dy exact
    set counts [count_pair_roles $devices]
    check {$exact} "side B centroid off by $dx, $dy"
    check {$counts eq {A 2 B 2 dummy 4}} "counts $counts"
    check {$errors eq ""} $errors
}

tests::test pair_two_dummies_each_end {
    lassign [drawn_pair {-type n -w 2 -l 1 -fingers 2 -mult 2 -dummies 2 -name t_pair_d2}] devices errors
    set faults [centroid::row_end_faults $devices centroid::pair_role 2]
    set counts [count_pair_roles $devices]
    check {$faults eq ""} $faults
    check {[dict get $counts dummy] == 4} "counts $counts"
    check {$errors eq ""} $errors
}

tests::test pair_without_dummies_keeps_centroid {
    lassign [drawn_pair {-type n -w 1 -fingers 2 -mult 3 -dummies 0 -name t_pair_d0}] devices errors
    lassign [centroid::offset $devices centroid::pair_role A B] dx dy exact
    set counts [count_pair_roles $devices]
    check {$exact} "side B centroid off by $dx, $dy"
    check {$counts eq {A 6 B 6 dummy 0}} "counts $counts"
    check {$errors eq ""} $errors
}

# Under 1 um the drain straps leave the diffusion for the channel
tests::test pair_narrow_fingers_strap_below {
    lassign [drawn_pair {-type p -w 0.42 -fingers 2 -mult 2 -name t_pair_narrow}] devices errors
    lassign [centroid::offset $devices centroid::pair_role A B] dx dy exact
    check {$exact} "side B centroid off by $dx, $dy"
    check {$errors eq ""} $errors
}

tests::test pair_body_is_its_own_pin {
    variable scratch
    lassign [drawn_pair {-type n -w 1 -fingers 2 -mult 1 -name t_pair_body}] devices errors
    set text [fileutil::cat [file join $scratch extract_t_pair_body t_pair_body.ext]]
    set substrates [lsort -unique [lmap device $devices {dict get $device substrate}]]
    foreach {port index} {DA 1 DB 2 GA 3 GB 4 S 5 B 6} {
        check {[regexp "port \"$port\" $index " $text]} "port $port $index not in the extraction"
    }
    check {$substrates eq "B"} "device bodies on $substrates"
    check {$errors eq ""} $errors
}
