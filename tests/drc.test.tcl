# ----------------------------------------------------------------------
# drc.test.tcl  tests of the build-time DRC call
# ----------------------------------------------------------------------

namespace eval tests {}

# Two met1 plates a given gap apart; met1.2 asks for 0.14 um
proc tests::metal_gap {name gap} {
    locant::new_cell test $name
    locant::paint m1 0 0 1000 1000
    locant::paint m1 [expr {1000 + $gap}] 0 [expr {2000 + $gap}] 1000
    set errors [locant::drc_errors $name]
    locant::discard $name
    return $errors
}

tests::test drc_gap_at_rule_passes {
    set errors [metal_gap t_gap140 140]
    check {$errors eq ""} $errors
}

tests::test drc_gap_one_step_under_fails {
    set errors [metal_gap t_gap135 135]
    check {[string match "*met1.2*" $errors]} "errors: $errors"
}

tests::test drc_fault_painted_last_is_found {
    locant::new_cell test t_last
    locant::paint m1 0 0 1000 1000
    locant::paint m2 3000 0 3100 1000
    set errors [locant::drc_errors t_last]
    locant::discard t_last
    check {[string match "*met2.1*" $errors]} "errors: $errors"
}

tests::test drc_built_cells_clean {
    variable root
    source [file join $root layout cells.tcl]
    set dirty {}
    set missing {}
    foreach cell [dict keys $test_cells] {
        set path [file join $root build mag $cell.mag]
        if {![file exists $path]} {
            lappend missing $cell
            continue
        }
        load $path -silent
        set errors [locant::drc_errors $cell]
        if {$errors ne ""} {
            lappend dirty "$cell: $errors"
        }
    }
    check {$missing eq ""} "not in build/mag, run make first: $missing"
    check {$dirty eq ""} [join $dirty \n]
}
