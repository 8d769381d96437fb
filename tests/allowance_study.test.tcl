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

# The schematic keeps 68 and 70 degrees, the schematic with the model's
# wiring 55 and 58 and the layout 60 and 63, so 8 and 7 degrees are lost
# and the residuals are -5 both. The layout settles in 560 and 530 ns
# against 500 and 480 ns, and 600 and 510 ns with the wiring, so 60 and
# 50 ns are lost and the residuals are -40 and +20 ns.
tests::test allowance_losses_take_each_sense {
    set schematic [allowance_figures tt 68 500 ss_hot 70 480]
    set wired [allowance_figures tt 55 600 ss_hot 58 510]
    set extracted [allowance_figures tt 60 560 ss_hot 63 530]
    set rows [allowance::losses $schematic $wired $extracted {tt ss_hot}]
    check {[lindex $rows 0] eq {tt 68 55 60 8 -5 500 600 560 60 -40}} "tt row [lindex $rows 0]"
    check {[lindex $rows 1] eq {ss_hot 70 58 63 7 -5 480 510 530 50 20}} "ss_hot row [lindex $rows 1]"
}

tests::test allowance_largest_in_both_orders {
    set small {tt 68 55 60 8 -5.1 500 600 560 60 -40}
    set large {ss_hot 70 58 63 7 -5 480 510 530 50 20}
    check {[allowance::largest [list $small $large] 5] eq {ss_hot -5}} "[allowance::largest [list $small $large] 5]"
    check {[allowance::largest [list $large $small] 5] eq {ss_hot -5}} "[allowance::largest [list $large $small] 5]"
    check {[allowance::largest [list $small $large] 10] eq {ss_hot 20}} "[allowance::largest [list $small $large] 10]"
    check {[allowance::largest [list $large $small] 10] eq {ss_hot 20}} "[allowance::largest [list $large $small] 10]"
}

tests::test allowance_refuses_missing_and_garbled {
    set schematic [allowance_figures tt 68 500]
    set wired [allowance_figures tt 55 600]
    set extracted [allowance_figures tt 60 560]
    refused {allowance::losses $schematic $wired [dict remove $extracted {step settling_ns tt}] {tt}} \
        "no settling_ns of step at tt on the extracted"
    refused {allowance::losses $schematic $wired $extracted {tt ss_hot}} "no phase_margin_deg of ac at ss_hot on the schematic"
    refused {allowance::losses $schematic [dict remove $wired {ac phase_margin_deg tt}] $extracted {tt}} \
        "no phase_margin_deg of ac at tt on the schematic with wiring"
    refused {allowance::losses [dict replace $schematic {ac phase_margin_deg tt} 68deg] $wired $extracted {tt}} \
        "is '68deg', not a number"
    refused {allowance::largest {} 3} "no corner"
}

# ----------------------------------------------------------------------
# Node wiring
# ----------------------------------------------------------------------

# gp carries 10 fF to VSS and 2.5 fF to gn, gn the same 2.5 fF and 4 fF
# to VDD; a capacitor between two nodes of gp is left out, and m_top,
# which no capacitor touches, reads zero.
tests::test allowance_net_capacitance_by_hand {
    set path [file join [fresh_dir allowance_caps] opamp.spice]
    fileutil::writeFile $path [join {
        "* extracted"
        ".subckt opamp VDD VSS"
        "Cw0 gp__a_1_2n3 VSS 1e-14"
        "Cw1 gp__a_1_2n3 gn__a_5_6t1 2.5e-15"
        "Cw2 gn VDD__label0xn1 4e-15"
        "Cw3 gp__a_1_2n3 gp__a_1_2t4 3e-15"
        "Rw0 gp gp__a_1_2n3 12.5"
        ".ends"
    } \n]
    set found [allowance::net_capacitance $path {gp gn m_top}]
    check {abs([dict get $found gp] - 12.5e-15) < 1e-21} "gp [dict get $found gp]"
    check {abs([dict get $found gn] - 6.5e-15) < 1e-21} "gn [dict get $found gn]"
    check {[dict get $found m_top] == 0.0} "m_top [dict get $found m_top]"
}

tests::test allowance_net_capacitance_refuses_missing_and_garbled {
    set dir [fresh_dir allowance_caps_bad]
    refused {allowance::net_capacitance [file join $dir absent.spice] {gp}} "cannot read"
    fileutil::writeFile [file join $dir short.spice] "Cw0 gp VSS\n"
    refused {allowance::net_capacitance [file join $dir short.spice] {gp}} "line 1" "not a capacitor"
    fileutil::writeFile [file join $dir unit.spice] "Cw0 gp VSS 10f\n"
    refused {allowance::net_capacitance [file join $dir unit.spice] {gp}} "line 1" "value in F"
}

# ----------------------------------------------------------------------
# Runs with missed rows
# ----------------------------------------------------------------------

tests::test allowance_missed_rows_kept {
    set text [join {
        "ac tt: phase_margin_deg=51.132"
        "row dc_gain, met: 95.79 dB (at least 70) at tt"
        "row phase_margin, missed: 51.13 deg (at least 55) at tt"
        "Not a sign-off. Extracted netlists; runs in build/signoff/x/spec"
        "child process exited abnormally"
    } \n]
    check {[study::missed_only $text]} "a run with one missed row refused"
    set met [string map {"phase_margin, missed" "phase_margin, met"} $text]
    check {![study::missed_only $met]} "a failed run with no missed row kept"
    set broken [string map {"Not a sign-off." "ERROR: ngspice crashed."} $text]
    check {![study::missed_only $broken]} "a run that did not end as a study kept"
    set odd [string map {"row dc_gain, met" "row dc_gain, undecided"} $text]
    check {![study::missed_only $odd]} "a run with an undecided row kept"
}
