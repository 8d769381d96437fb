# ----------------------------------------------------------------------
# offset.test.tcl  offset budget and its predictor
# ----------------------------------------------------------------------

namespace eval tests {}
source [file join $tests::root sizing size_opamp.tcl]
source [file join $tests::root sizing design.tcl]

proc tests::term {group coefficient width length fingers gain} {
    return [dict create group $group coefficient $coefficient width $width length $length \
        fingers $fingers gain $gain]
}

proc tests::near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# ----------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------

# By hand, one draw a finger: 10 mV um / sqrt(4 um x 1 um) = 5 mV at a
# gain of 0.2 is 1 mV; 8 mV um / sqrt(1 um x 1 um) = 8 mV at a gain of
# -0.25 is 2 mV. Together sqrt(1 + 4) = sqrt(5) = 2.2361 mV.
tests::test offset_budget_two_devices_by_hand {
    set small [term small 0.010 4 1 4 0.2]
    set large [term large 0.008 1 1 1 -0.25]
    foreach terms [list [list $small $large] [list $large $small]] {
        set budget [sizing::offset_budget $terms finger]
        check {[near [dict get $budget total] [expr {sqrt(5) * 1e-3}]]} "total [dict get $budget total]"
        check {[near [dict get $budget groups small] 1e-3]} "small [dict get $budget groups small]"
        check {[near [dict get $budget groups large] 2e-3]} "large [dict get $budget groups large]"
        check {[dict get $budget largest] eq "large"} "largest [dict get $budget largest] of [dict keys [dict get $budget groups]]"
    }
}

# By hand, one draw an instance: the small device's four fingers of 1 um
# share 10 mV um / sqrt(1 um x 1 um) = 10 mV, 2 mV at 0.2; the large one
# has one finger and stays at 2 mV. Together sqrt(4 + 4) = 2.8284 mV.
tests::test offset_budget_one_draw_an_instance_by_hand {
    set budget [sizing::offset_budget [list [term small 0.010 4 1 4 0.2] [term large 0.008 1 1 1 -0.25]] instance]
    check {[near [dict get $budget total] [expr {sqrt(8) * 1e-3}]]} "total [dict get $budget total]"
    check {[near [dict get $budget groups small] 2e-3]} "small [dict get $budget groups small]"
}

# Two devices of 1.5 mV make a group of 2.12 mV, larger than one of 2 mV
tests::test offset_budget_adds_a_group_before_naming_the_largest {
    set pair [list [term pair 0.010 4 1 1 0.3] [term pair 0.010 4 1 1 0.3]]
    set single [term single 0.008 1 1 1 0.25]
    foreach terms [list [concat $pair [list $single]] [concat [list $single] $pair]] {
        set budget [sizing::offset_budget $terms]
        check {[dict get $budget largest] eq "pair"} "largest [dict get $budget largest]"
        check {[near [dict get $budget groups pair] [expr {sqrt(2) * 1.5e-3}]]} "pair [dict get $budget groups pair]"
    }
}

tests::test offset_budget_refuses_missing_coefficient {
    set term [dict remove [term pair 0.010 4 1 2 1] coefficient]
    dict set term name xa
    refused {sizing::offset_budget [list $term]} "offset term 1 (xa)" "no coefficient"
}

tests::test offset_budget_refuses_garbled_number {
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 1] [term top 0.012 4,5 2 2 3]]} \
        "offset term 2" "width = '4,5'" "not a number"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 one]]} "gain = 'one'" "not a number"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 nan]]} "gain = 'nan'" "not a number"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 1.5 1]]} "1.5 fingers"
    refused {sizing::offset_budget [list {group pair coefficient}]} "offset term 1 is not a dict"
}

tests::test offset_budget_refuses_zero_or_negative_area {
    refused {sizing::offset_budget [list [term pair 0.010 0 1 2 1]]} "gate area 0 um x 1 um" "not positive"
    refused {sizing::offset_budget [list [term pair 0.010 4 -1 2 1]]} "gate area 4 um x -1 um" "not positive"
    refused {sizing::offset_budget [list [term pair 0 4 1 2 1]]} "coefficient 0" "not positive"
}

tests::test offset_budget_refuses_empty_list {
    refused {sizing::offset_budget {}} "no offset terms"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 1]] device} "per 'device'"
}

# The committed sizes keep the figures that size_opamp.tcl printed before
# the budget became a procedure of its own
tests::test offset_predictor_keeps_committed_figures {
    variable root
    set kept $::design::currents
    try {
        lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents
        set ::design::currents $currents
        set result [sizing::size [sizing_corners]]
        set finger [format %.2f [expr {[sizing::offset_sigma $result tt finger] * 1e3}]]
        set instance [format %.2f [expr {[sizing::offset_sigma $result tt instance] * 1e3}]]
    } finally {
        set ::design::currents $kept
    }
    check {$finger eq "31.90" && $instance eq "53.46"} "finger $finger mV, instance $instance mV"
}
