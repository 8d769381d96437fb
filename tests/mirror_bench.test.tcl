# ----------------------------------------------------------------------
# mirror_bench.test.tcl  the mirror bench sees strap resistance
# ----------------------------------------------------------------------

namespace eval tests {}

# A 50 Ohm resistor in one source strap of a reference finger of
# mirror_n_medium. The finger carries 1 uA (0.5 uA/um, W = 2 um), so its
# gate-source voltage falls by 50 uV. In weak inversion gm/Id is
# 1/(n Ut) = 29.8 1/V (n = 1.3, 27 C), so the finger loses 0.149 % and the
# mirror moves that much shared over its four reference fingers:
# 0.037 percentage points. The planted figure must rise by between half
# and twice that.
tests::test mirror_bench_sees_planted_source_resistor {
    set cells {mirror_n_small mirror_n_medium mirror_n_large mirror_p_small mirror_p_medium mirror_p_large
               mirror_n_multi_small mirror_p_multi_medium mirror_n_multi_large}
    lassign [planted_source_figures mirror $cells mirror_n_medium IN IN] base planted
    check {[dict size $base] == 16 && [dict size $planted] == 16} "figures missing: $base / $planted"
    set rise [expr {[dict get $planted n_medium_error_pct] - [dict get $base n_medium_error_pct]}]
    set hand [expr {29.8 * 1e-6 * 50 / 4 * 100}]
    check {$rise >= 0.5 * $hand && $rise <= 2 * $hand} "rise $rise against hand estimate $hand"
    foreach figure {n_small_error_pct n_large_error_pct p_medium_error_pct} {
        check {abs([dict get $planted $figure] - [dict get $base $figure]) < 1e-4} "$figure moved"
    }
}

tests::test mirror_plant_without_target_fails {
    refused {plant_source_resistor "X0 a b c d model" IN IN 50} "no device"
}
