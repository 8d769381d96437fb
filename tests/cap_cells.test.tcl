# ----------------------------------------------------------------------
# cap_cells.test.tcl  drawn geometry of the cap array test cells
# ----------------------------------------------------------------------

namespace eval tests {}

# Units of a call drawn in this process
proc tests::drawn_call_units {arguments} {
    set name [locant::cap_array {*}$arguments -name t_cap_drawn]
    set path [cell_ext $name]
    locant::discard $name
    return [centroid::read_cap_ext $path]
}

proc tests::drawn_units {cell} {
    return [centroid::read_cap_ext [cell_ext $cell [built_cell $cell]]]
}

interp alias {} tests::unit_counts {} tests::count_roles centroid::cap_role {}

proc tests::all_centred {units} {
    set off {}
    dict for {cap offset} [centroid::cap_offsets $units] {
        if {![lindex $offset 2]} {
            lappend off "$cap by [lrange $offset 0 1]"
        }
    }
    return $off
}

source [file join $tests::root layout cells.tcl]

foreach {cell call} $test_cells {
    if {![string match cap_* $cell]} {
        continue
    }
    set arguments [lrange $call 1 end]
    set expected [dict get $arguments -assign]
    set ring [expr {[dict exists $arguments -dummy_ring] ? [dict get $arguments -dummy_ring] : 0}]
    set columns [dict get $arguments -fingers]
    set rows [dict get $arguments -mult]
    if {$ring} {
        dict set expected dummy [expr {2 * ($columns + $rows) - 4}]
    }

    tests::test ${cell}_centroids_at_array_centre [string map [list CELL $cell] {
        set off [all_centred [drawn_units CELL]]
        check {$off eq ""} "off centre: $off"
    }]

    tests::test ${cell}_unit_counts [string map [list CELL $cell EXPECTED $expected] {
        set counts [unit_counts [drawn_units CELL]]
        foreach {cap count} {EXPECTED} {
            check {[dict exists $counts $cap] && [dict get $counts $cap] == $count} "counts $counts, expected EXPECTED"
        }
        check {[dict size $counts] == [dict size {EXPECTED}]} "counts $counts, expected EXPECTED"
    }]
}

tests::test cap_large_dummy_ring_on_the_edge {
    set units [drawn_units cap_large]
    set xs [lsort -integer -unique [lmap unit $units {dict get $unit x}]]
    set ys [lsort -integer -unique [lmap unit $units {dict get $unit y}]]
    set edge {}
    set inside {}
    foreach unit $units {
        set on [expr {[dict get $unit x] in [list [lindex $xs 0] [lindex $xs end]]
                      || [dict get $unit y] in [list [lindex $ys 0] [lindex $ys end]]}]
        lappend [expr {$on ? "edge" : "inside"}] [centroid::cap_role $unit]
    }
    check {[llength $xs] == 6 && [llength $ys] == 6} "grid [llength $xs] x [llength $ys]"
    check {[lsort -unique $edge] eq "dummy" && [llength $edge] == 20} "edge $edge"
    check {"dummy" ni $inside} "inside $inside"
}

# ----------------------------------------------------------------------
# Calls beyond the test cells
# ----------------------------------------------------------------------

tests::test cap_odd_count_takes_the_centre {
    set units [drawn_call_units {-w 2 -l 2 -fingers 3 -mult 3 -assign {A 1 B 8}}]
    check {[all_centred $units] eq ""} "off centre: [all_centred $units]"
    check {[dict get [unit_counts $units] A] == 1} "counts [unit_counts $units]"
}

tests::test cap_single_capacitor_with_ring {
    set units [drawn_call_units {-w 2 -l 3 -fingers 4 -mult 3 -dummy_ring 1 -assign {C 2}}]
    check {[all_centred $units] eq ""} "off centre: [all_centred $units]"
    check {[unit_counts $units] eq {dummy 10 C 2} || [unit_counts $units] eq {C 2 dummy 10}} "counts [unit_counts $units]"
}

tests::test cap_rectangular_array_in_pairs {
    set units [drawn_call_units {-w 3 -l 2 -fingers 3 -mult 2 -assign {A 2 B 4}}]
    check {[all_centred $units] eq ""} "off centre: [all_centred $units]"
}

# With a ring, the smaller capacitor's sides against the dummies match
# its share, both above and below and left and right.
tests::test cap_ring_sides_shared_evenly {
    set grid [locant::cap_grid t 6 6 1 {A 8 B 8}]
    foreach cap {A B} {
        set v 0
        set h 0
        for {set row 1} {$row <= 4} {incr row} {
            for {set column 1} {$column <= 4} {incr column} {
                if {[lindex $grid $row $column] ne $cap} {
                    continue
                }
                set above [lindex $grid [expr {$row + 1}] $column]
                set below [lindex $grid [expr {$row - 1}] $column]
                set left  [lindex $grid $row [expr {$column - 1}]]
                set right [lindex $grid $row [expr {$column + 1}]]
                incr v [expr {($above eq "D") + ($below eq "D")}]
                incr h [expr {($left eq "D") + ($right eq "D")}]
            }
        }
        check {$v == 4 && $h == 4} "$cap has $v sides above or below and $h beside dummies: $grid"
    }
}

tests::test cap_unequal_smaller_takes_centre {
    set grid [locant::cap_grid t 4 4 0 {B 12 A 4}]
    check {$grid eq {{B B B B} {B A A B} {B A A B} {B B B B}}} "grid $grid"
}
