# ----------------------------------------------------------------------
# allowance_study.test.tcl  wiring allowances from two netlists' figures
# ----------------------------------------------------------------------

namespace eval tests {}
source [file join $tests::root sizing allowance_study.tcl]

# Figures keyed {bench figure corner} of ac and step at each corner
proc tests::allowance_figures {args} {
    set figures [dict create]
    foreach {corner margin settling} $args {
        dict set figures [list ac phase_margin_deg $corner] $margin
        dict set figures [list step settling_ns $corner] $settling
    }
    return $figures
}

# ----------------------------------------------------------------------
# Losses
# ----------------------------------------------------------------------

# The schematic keeps 68 and 70 degrees and the layout 60 and 63, so 8
# and 7 degrees are lost. The layout settles in 560 and 530 ns against
# 500 and 480 ns, 60 and 50 ns lost.
tests::test allowance_losses_take_each_sense {
    set schematic [allowance_figures tt 68 500 ss_hot 70 480]
    set extracted [allowance_figures tt 60 560 ss_hot 63 530]
    set rows [allowance::losses $schematic $extracted {tt ss_hot}]
    check {[lindex $rows 0] eq {tt 68 60 8 500 560 60}} "tt row [lindex $rows 0]"
    check {[lindex $rows 1] eq {ss_hot 70 63 7 480 530 50}} "ss_hot row [lindex $rows 1]"
}

tests::test allowance_largest_in_both_orders {
    set small {tt 68 60 7.9 500 560 60}
    set large {ss_hot 70 61 9 480 530 70}
    check {[allowance::largest [list $small $large] 3] eq {ss_hot 9}} "[allowance::largest [list $small $large] 3]"
    check {[allowance::largest [list $large $small] 3] eq {ss_hot 9}} "[allowance::largest [list $large $small] 3]"
    check {[allowance::largest [list $small $large] 6] eq {ss_hot 70}} "[allowance::largest [list $small $large] 6]"
    check {[allowance::largest [list $large $small] 6] eq {ss_hot 70}} "[allowance::largest [list $large $small] 6]"
}

tests::test allowance_refuses_missing_and_garbled {
    set schematic [allowance_figures tt 68 500]
    set extracted [allowance_figures tt 60 560]
    refused {allowance::losses $schematic [dict remove $extracted {step settling_ns tt}] {tt}} \
        "no settling_ns of step at tt on the extracted"
    refused {allowance::losses $schematic $extracted {tt ss_hot}} "no phase_margin_deg of ac at ss_hot on the schematic"
    refused {allowance::losses [dict replace $schematic {ac phase_margin_deg tt} 68deg] $extracted {tt}} \
        "is '68deg', not a number"
    refused {allowance::largest {} 3} "no corner"
}
