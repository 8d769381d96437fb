# ----------------------------------------------------------------------
# cap_bench.test.tcl  the cap bench against hand figures
# ----------------------------------------------------------------------

namespace eval tests {
    variable bench_caps {cap_small cap_medium cap_large}
}

# One 4 um x 4 um unit from the kit's MIM values: 2.0 fF/um2 of area and
# 0.19 fF/um of perimeter, 32 + 3.04 = 35.04 fF.
proc tests::unit_hand_ff {} {
    return [expr {2.0 * 4 * 4 + 0.19 * 4 * 4}]
}

# The extracted A of cap_small holds two units and their wiring. Each
# unit must lie within 10 % of the hand figure.
tests::test cap_unit_matches_hand_estimate {
    variable bench_caps
    set figures [run_deck [fresh_dir cap_bench_unit] [bench_deck cap tt 3.3 27 [extracted $bench_caps]]]
    set unit [expr {[dict get $figures small_a_ff] / 2}]
    set hand [unit_hand_ff]
    check {abs($unit / $hand - 1) <= 0.10} "unit $unit fF against $hand fF"
}

# 2 fF planted from A to BOT in a copy of the extracted cap_medium. A has
# four units, 4 x 35.04 = 140.2 fF by hand, so A/B rises by 2 / 140.2, and
# the figure by 1.43 points. It must move by between 1/1.5 and 1.5 times
# that.
tests::test cap_bench_sees_planted_wiring {
    variable bench_caps
    set netlists [extracted $bench_caps]
    set base [run_deck [fresh_dir cap_bench_base] [bench_deck cap tt 3.3 27 $netlists]]

    set dir [fresh_dir cap_bench_planted]
    set copy [file join $dir cap_medium.spice]
    set text [fileutil::cat [lindex $netlists 1]]
    set planted [regsub {\n\.ends} $text "\nCplanted A BOT 2f\n.ends"]
    check {$planted ne $text} "no .ends line in the extracted cap_medium"
    fileutil::writeFile $copy $planted\n
    set moved [run_deck $dir [bench_deck cap tt 3.3 27 [lreplace $netlists 1 1 $copy]]]

    set rise [expr {[dict get $moved medium_ratio_error_pct] - [dict get $base medium_ratio_error_pct]}]
    set hand [expr {2.0 / (4 * [unit_hand_ff]) * 100}]
    check {$rise >= $hand / 1.5 && $rise <= $hand * 1.5} "rise $rise points against $hand"
    foreach figure {small_ratio_error_pct large_ratio_error_pct} {
        check {[dict get $moved $figure] == [dict get $base $figure]} "$figure moved"
    }
}

tests::test cap_bench_fails_without_a_cell {
    variable root
    set netlists [lmap cell {cap_small cap_medium} {file join $root netlist primitives $cell.spice}]
    refused {run_deck [fresh_dir cap_bench_missing] [bench_deck cap tt 3.3 27 $netlists]} "ngspice"
}
