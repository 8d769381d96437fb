# ----------------------------------------------------------------------
# guard_ring_cells.test.tcl  guard ring rule on the built ring cells
# ----------------------------------------------------------------------

namespace eval tests {}

source [file join $tests::root layout cells.tcl]

# Rings that make check-guard passes to the rule after the inner cell,
# read from the command that it runs
proc tests::guard_ring_make_rings {inner args} {
    variable root
    lassign [run_command make -s -n --no-print-directory -C $root check-guard {*}$args] code output
    if {$code} {
        error "make -n check-guard [join $args] failed: $output"
    }
    set words [regexp -all -inline {\S+} [lsearch -inline -regexp [split $output \n] {checks/guard_ring\.py}]]
    set at [lsearch -exact $words $inner]
    if {$at < 0 || $at == [llength $words] - 1} {
        error "make check-guard [join $args] runs no guard_ring.py with rings on $inner: $output"
    }
    return [lrange $words $at+1 end]
}

# Rings a cell needs, read from the command that make check-guard runs
# for the cell's inner type, so the tests run the rings that the target
# passes
proc tests::guard_ring_cell_rings {cell} {
    global test_cells
    set inner [dict get [lrange [dict get $test_cells $cell] 1 end] -inner]
    return [guard_ring_make_rings ${cell}_core CELL=$cell INNER=$inner]
}

proc tests::guard_ring_cell_variant {cell variant {source ""}} {
    variable root
    variable guard_ring_cell_folder
    if {![info exists guard_ring_cell_folder]} {
        set guard_ring_cell_folder [fresh_dir guard_ring_cells]
    }
    if {$source eq ""} {
        set source [built_cell $cell gds]
    }
    set stem [file rootname [file tail $source]]
    set target [file join $guard_ring_cell_folder ${stem}_$variant.gds]
    set script [file join $root tests cases ring_variants.py]
    lassign [run_command [guard_ring_python] $script $source $target $cell $variant] code output
    if {$code} {
        error "ring_variants.py $variant on $cell failed: $output"
    }
    return $target
}

# Run the rule with the cell's rings round the instance of inner (the
# cell's core unless given). Every ring not named in faults must pass.
proc tests::guard_ring_cell_expect {gds cell faults {rings ""} {inner ""}} {
    if {$rings eq ""} {
        set rings [guard_ring_cell_rings $cell]
    }
    if {$inner eq ""} {
        set inner ${cell}_core
    }
    lassign [guard_ring $gds $cell $inner {*}$rings] code output
    set failed 0
    foreach ring $rings {
        set verdict [lsearch -inline -glob $faults "$ring  fail:*"]
        if {$verdict eq ""} {
            lassign [split $ring :] kind net
            set verdict [guard_ring_pass $kind $net]
        } else {
            incr failed
        }
        check {[string first $verdict $output] >= 0} "no '$verdict' in: $output"
    }
    check {$failed == [llength $faults]} "faults name rings not checked: $faults"
    if {$failed} {
        set summary "guard_ring: FAIL ($failed of [llength $rings] rings)"
        check {$code == 1} "exit $code, expected 1: $output"
    } else {
        set summary "guard_ring: PASS"
        check {$code == 0} "exit $code, expected 0: $output"
    }
    check {[string first $summary $output] >= 0} "no '$summary' in: $output"
    return $output
}

# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------

foreach {cell call} $test_cells {
    if {![string match ring_* $cell]} {
        continue
    }
    tests::test guard_ring_cell_[string range $cell 5 end]_passes [string map [list CELL $cell] {
        guard_ring_cell_expect [built_cell CELL gds] CELL {}
    }]
}

# The rings that each kind of cell must have: round PMOS the well tie,
# the substrate ring and the moat; round NMOS the tap ring and the
# n-well moat or the deep n-well with its n-well ring. With -mult 1 only
# the tap ring is drawn, and round PMOS cells that keep their own wells
# it is the substrate ring.
tests::test guard_ring_cell_make_passes_the_rings_of_its_type {
    global test_cells
    set wrong {}
    foreach {cell call} $test_cells {
        if {![string match ring_* $cell]} {
            continue
        }
        set options [dict merge {-moat nwell -wells ring} [lrange $call 1 end]]
        set inner [dict get $options -inner]
        if {[dict get $options -wells] eq "own"} {
            set expected ptap:SUB
        } elseif {[dict get $options -mult] == 1} {
            set expected [expr {$inner eq "p" ? "ntap:TAP" : "ptap:TAP"}]
        } elseif {$inner eq "p"} {
            set expected {ntap:TAP ptap:SUB moat:MOAT}
        } else {
            set expected [expr {[dict get $options -moat] eq "dnwell" ? {ptap:TAP dnwell:MOAT} : {ptap:TAP moat:MOAT}}]
        }
        set rings [guard_ring_cell_rings $cell]
        if {$rings ne $expected} {
            lappend wrong "$cell: $rings, expected $expected"
        }
    }
    check {$wrong eq ""} [join $wrong "; "]
}

tests::test guard_ring_cell_nwell_small_as_nmos_fails {
    set cell ring_nwell_small
    guard_ring_cell_expect [built_cell $cell gds] $cell \
        {"ptap:TAP  fail: reaches SUB, not TAP"} {ptap:TAP moat:MOAT}
}

tests::test guard_ring_cell_nwell_medium_as_pmos_fails {
    set cell ring_nwell_medium
    guard_ring_cell_expect [built_cell $cell gds] $cell \
        {"ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance"} {ntap:TAP moat:MOAT}
}

tests::test guard_ring_cell_missing_gds_asks_for_make {
    refused {built_cell ring_nwell_absent gds} "ring_nwell_absent.gds is missing" "run make first"
}

# ----------------------------------------------------------------------
# Planted faults in copies of the built cells
# ----------------------------------------------------------------------

# The moat's n+ tap lies outside the instance's n-well, so with the inner
# n-tap ring gone no n-tap ring counts.
set tests::guard_ring_cell_faults {
    ring_nwell_small {
        tap_ring_removed             {"ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance"}
        tap_ring_gap                 {"ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance"}
        moat_gap                     {"moat:MOAT  fail: no closed moat ring encloses the instance"}
        moat_removed                 {"moat:MOAT  fail: no closed moat ring encloses the instance"}
        instance_moved               {"ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance"
                                      "ptap:SUB  fail: no closed ptap ring encloses the instance"
                                      "moat:MOAT  fail: no closed moat ring encloses the instance"}
        outer_rings_own_tap_missing  {"ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance"}
        outer_rings_own_moat_missing {"moat:MOAT  fail: the only closed moat ring also encloses 1 other transistor"}
        moat_strap_cut               {"moat:MOAT  fail: reaches no labelled net"}
        moat_to_other_net            {"moat:MOAT  fail: reaches SUB, not MOAT"}
    }
    ring_nwell_medium {
        tap_ring_removed             {"ptap:TAP  fail: no closed ptap ring encloses the instance"}
        tap_ring_gap                 {"ptap:TAP  fail: no closed ptap ring encloses the instance"}
        moat_gap                     {"moat:MOAT  fail: no closed moat ring encloses the instance"}
        moat_removed                 {"moat:MOAT  fail: no closed moat ring encloses the instance"}
        instance_moved               {"ptap:TAP  fail: no closed ptap ring encloses the instance"
                                      "moat:MOAT  fail: no closed moat ring encloses the instance"}
        outer_rings_own_tap_missing  {"ptap:TAP  fail: the only closed ptap ring also encloses 1 other transistor"}
        outer_rings_own_moat_missing {"moat:MOAT  fail: the only closed moat ring also encloses 1 other transistor"}
        moat_strap_cut               {"moat:MOAT  fail: reaches no labelled net"}
        moat_to_other_net            {"moat:MOAT  fail: reaches TAP, not MOAT"}
    }
    ring_dnwell_small {
        tap_ring_removed             {"ptap:TAP  fail: no closed ptap ring encloses the instance"}
        tap_ring_gap                 {"ptap:TAP  fail: no closed ptap ring encloses the instance"}
        moat_gap                     {"dnwell:MOAT  fail: no closed dnwell ring encloses the instance"}
        moat_removed                 {"dnwell:MOAT  fail: no closed dnwell ring encloses the instance"}
        instance_moved               {"ptap:TAP  fail: no closed ptap ring encloses the instance"
                                      "dnwell:MOAT  fail: no closed dnwell ring encloses the instance"}
        outer_rings_own_tap_missing  {"ptap:TAP  fail: the only closed ptap ring also encloses 1 other transistor"
                                      "dnwell:MOAT  fail: the only closed dnwell ring also encloses 1 other transistor"}
        outer_rings_own_moat_missing {"dnwell:MOAT  fail: the only closed dnwell ring also encloses 1 other transistor"}
        moat_strap_cut               {"dnwell:MOAT  fail: reaches no labelled net"}
        moat_to_other_net            {"dnwell:MOAT  fail: reaches TAP, not MOAT"}
    }
}

dict for {cell variants} $tests::guard_ring_cell_faults {
    dict for {variant faults} $variants {
        set name guard_ring_cell_[string range $cell 5 end]_${variant}_fails
        tests::test $name [string map [list CELL $cell VARIANT $variant FAULTS [list $faults]] {
            guard_ring_cell_expect [guard_ring_cell_variant CELL VARIANT] CELL FAULTS
        }]
    }
}

tests::test guard_ring_cell_variant_without_moat_refused {
    set cell ring_nwell_medium
    set bare [guard_ring_cell_variant $cell moat_removed]
    refused {guard_ring_cell_variant $cell moat_gap $bare} "moat_gap on $cell failed" "no n-well moat"
}
