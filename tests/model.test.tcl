# ----------------------------------------------------------------------
# model.test.tcl  the small-signal model and the sizing search
# ----------------------------------------------------------------------

namespace eval tests {}

source [file join $tests::root sizing size_opamp.tcl]
source [file join $tests::root sizing design.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# One node, 100 kOhm and 1 pF, driven through its own conductance
proc tests::single_pole {} {
    return [dict create nodes {out} g [dict create out 1e-5] c [dict create out 1e-12] \
        gm {} input [dict create out 1e-5]]
}

# Branch currents and Cc side of the committed sizes, from its header
proc tests::committed {} {
    variable root
    return [sizing::committed [file join $root netlist opamp_sizes.spice]]
}

# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

tests::test model_single_pole_settles_in_tau_ln_1000 {
    lassign [model::polynomials [single_pole] out 1e7] numerator denominator
    set terms [model::step_terms $numerator $denominator 1e7]
    set settling [model::settling $terms 2.0 2.0 0.002 1.2e-6 0.5e-9]
    set hand [expr {100e-9 * log(1000)}]
    check {abs($settling / $hand - 1) < 0.01} "settling $settling s against $hand s"
}

# A second-order loop of damping 0.4 overshoots by exp(-pi zeta /
# sqrt(1 - zeta^2)), 25.4 %.
tests::test model_two_pole_overshoot {
    set zeta 0.4
    set omega 1e7
    set terms [model::step_terms {1.0} [list 1.0 [expr {2 * $zeta}] 1.0] $omega]
    set peak 0.0
    for {set t 0.0} {$t < 2e-6} {set t [expr {$t + 1e-9}]} {
        set peak [expr {max($peak, [model::step_value $terms $t])}]
    }
    set hand [expr {exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}]
    set overshoot [expr {$peak - 1.0}]
    check {abs($overshoot / $hand - 1) < 0.01} "overshoot $overshoot against $hand"
}

# A single pole slews at 1 V/us, so a 2 V step ramps for 2 us less the
# time constant before it follows the exponential: 1.9 us plus tau ln(1000)
# from the error it then has, 0.1 V.
tests::test model_slewing_shifts_the_response {
    lassign [model::polynomials [single_pole] out 1e7] numerator denominator
    set terms [model::step_terms $numerator $denominator 1e7]
    set settling [model::settling $terms 2.0 2.0 0.002 5e-6 0.5e-9 1e6]
    set hand [expr {1.9e-6 + 100e-9 * log(0.1 / 0.002)}]
    check {abs($settling / $hand - 1) < 0.02} "settling $settling s against $hand s"
}

# ----------------------------------------------------------------------
# Phase margin against ngspice
# ----------------------------------------------------------------------

# The committed amplifier at tt: the model's margin against the ac bench
tests::test model_phase_margin_against_ngspice {
    variable root
    set corners [sizing_corners]
    lassign [committed] currents side
    set kept $::design::currents
    set ::design::currents $currents
    try {
        set result [sizing::size $corners]
        set predicted [dict get [sizing::predict $result tt \
            [sizing::corner_cc $side tt [dict get $corners tt]]] margin]
    } finally {
        set ::design::currents $kept
    }
    set netlist [file join $root netlist opamp.spice]
    set figures [run_deck [fresh_dir model_margin] [bench_deck ac tt 3.3 27 [list $netlist]]]
    set simulated [dict get $figures phase_margin_deg]
    check {abs($predicted - $simulated) <= 3} "model $predicted degrees, ngspice $simulated degrees"
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

tests::test model_search_picks_lower_current_in_both_orders {
    set corners [sizing_corners]
    lassign [committed] low side
    set high [dict replace $low output 48e-6]
    foreach order [list [list $low $high] [list $high $low]] {
        lassign [sizing::pick $order $corners] picked
        lassign $picked currents picked_side
        check {$currents eq $low && $picked_side == $side} "picked $picked"
    }
}

# A confirmation takes up to 25 runs, five benches at five corners, so the
# search refuses one from 176 runs on and starts one at 175. The one
# started runs at tt alone.
tests::test model_confirmation_run_limit {
    set corners [sizing_corners]
    lassign [committed] currents side
    set kept_runs $::sizing::runs
    set ::sizing::tried 0
    try {
        set evaluation [sizing::evaluate $currents $corners]
        set candidate [list $currents $side]
        set ::sizing::runs 176
        refused {sizing::confirm_candidate $corners [fresh_dir model_run_limit] $candidate $evaluation} \
            "would pass 200 ngspice runs"
        set ::sizing::runs 175
        set tt [dict create tt [dict get $corners tt]]
        lassign [sizing::confirm_candidate $tt [fresh_dir model_run_limit] $candidate $evaluation] figures reason
        set after $::sizing::runs
    } finally {
        set ::sizing::runs $kept_runs
    }
    check {$reason eq "" && $after == 180} "reason '$reason', $after runs after the confirmation"
}

tests::test model_refuses_just_past_targets {
    set fine [dict create rise 800e-9 fall 800e-9 margin 70]
    check {[sizing::refusal tt $fine] eq ""} "a fine prediction refused"
    set target $::design::settling_target
    check {[sizing::refusal tt [dict replace $fine fall [expr {$target + 0.1e-9}]]] ne ""} "settling just past passed"
    check {[sizing::refusal tt [dict replace $fine rise [expr {$target - 0.1e-9}]]] eq ""} "settling just inside refused"
    set margin $::design::margin_target
    check {[sizing::refusal tt [dict replace $fine margin [expr {$margin - 0.01}]]] ne ""} "margin just past passed"
    check {[sizing::refusal tt [dict replace $fine margin [expr {$margin + 0.01}]]] eq ""} "margin just inside refused"
}

# ----------------------------------------------------------------------
# Gain-bandwidth and slew rate
# ----------------------------------------------------------------------

# 10 uS over 1 pF is 1.5915 MHz. A 1 uA tail slews 1 V/us rising, and
# the falling edge takes the smaller of the tail and top currents. With
# gm/Id 20 a side, 4 pi GBW / (gm/Id) is the rising rate again.
tests::test model_speed_hand_case {
    lassign [sizing::speed 10e-6 1e-6 0.625e-6 1e-12] gbw rise fall
    check {abs($gbw / 1.5915e6 - 1) < 1e-4} "GBW $gbw Hz"
    check {abs($rise / 1e6 - 1) < 1e-9} "rising $rise V/s"
    check {abs($fall / 0.625e6 - 1) < 1e-9} "falling $fall V/s with the top under the tail"
    check {abs(4 * acos(-1) * $gbw / 20 / $rise - 1) < 1e-4} "4 pi GBW / (gm/Id) [expr {4 * acos(-1) * $gbw / 20}] V/s"
    lassign [sizing::speed 10e-6 1e-6 1.6e-6 1e-12] - rise fall
    check {abs($fall / 1e6 - 1) < 1e-9} "falling $fall V/s with the tail under the top"
}

# A weak-inversion pair (gm/Id 21) at 4.6 MHz slews 2.75 V/us rising and,
# with the top sources at 0.625 of the tail, 1.72 V/us falling, so 1.84 V
# of slewing takes 1.07 us.
tests::test model_speed_weak_inversion_pair {
    set cc 1e-12
    set gm [expr {2 * acos(-1) * 4.6e6 * $cc}]
    set tail [expr {2 * $gm / 21}]
    lassign [sizing::speed $gm $tail [expr {0.625 * $tail}] $cc] gbw rise fall
    check {abs($gbw / 4.6e6 - 1) < 1e-6} "GBW $gbw Hz"
    check {abs($rise / 2.75e6 - 1) < 0.005} "rising $rise V/s"
    check {abs($fall / 1.72e6 - 1) < 0.005} "falling $fall V/s"
    check {abs(1.84 / $fall / 1.07e-6 - 1) < 0.005} "slewing [expr {1.84 / $fall}] s"
}

# ----------------------------------------------------------------------
# Capacitance of long devices
# ----------------------------------------------------------------------

# Sizes and the tt network of the committed currents with one group at
# another length, as {result network}
proc tests::network_with_length {group length} {
    set corners [sizing_corners]
    lassign [committed] currents side
    set kept_currents $::design::currents
    set kept_groups $::design::groups
    set ::design::currents $currents
    dict set ::design::groups $group [lreplace [dict get $::design::groups $group] 2 2 $length]
    try {
        set result [sizing::size $corners]
        set network [sizing::network $result tt [sizing::corner_cc $side tt [dict get $corners tt]] 0.0]
    } finally {
        set ::design::currents $kept_currents
        set ::design::groups $kept_groups
    }
    return [list $result $network]
}

# The top mirror at 20 um: at one gm/Id the device is about ten times as
# wide as at 2 um, and its two gates load the mirror node with about
# 2/3 Cox W L each, Cox = 3.9 e0 / 11.75 nm = 2.94 fF/um2. The pole
# gm / (2 pi C) of that node then falls under 1 MHz, inside the loop.
tests::test model_long_top_mirror_loads_its_gate_node {
    lassign [network_with_length ptail 2] short
    lassign [network_with_length ptail 20] long network
    set ratio [expr {[dict get $long widths top] / [dict get $short widths top]}]
    check {$ratio > 5 && $ratio < 15} "top width grows $ratio times"
    set cox [expr {3.9 * 8.854e-12 / 11.75e-9}]
    set hand [expr {2 * 2.0 / 3 * $cox * [dict get $long widths top] * 20 * 1e-12}]
    set modelled [dict get $network c mirror]
    check {abs($modelled / $hand - 1) < 0.25} "mirror node $modelled F, 2/3 Cox W L of both gates $hand F"
    set pole [expr {[dict get $network g mirror] / (2 * acos(-1) * $modelled)}]
    check {$pole < 1e6} "mirror pole $pole Hz"
}

# The sinks at 20 um are about ten times as wide, but only their drains
# are on the folding nodes: overlap and junction, under 1 fF/um, where
# half the gate (the rule before the drain column) would add some
# 20 fF/um at 20 um.
tests::test model_long_sinks_load_folding_nodes_by_drain {
    lassign [network_with_length nsink 2] short short_network
    lassign [network_with_length nsink 20] long long_network
    set added [expr {[dict get $long widths sink] - [dict get $short widths sink]}]
    set ratio [expr {[dict get $long widths sink] / [dict get $short widths sink]}]
    check {$ratio > 5 && $ratio < 15} "sink width grows $ratio times"
    set grown [expr {[dict get $long_network c fold_out] - [dict get $short_network c fold_out]}]
    set per_um [expr {$grown / $added * 1e15}]
    check {$per_um > 0.1 && $per_um < 1.0} "fold_out grows [format %.3g $per_um] fF per um of sink"
}

tests::test model_speed_refuses_bad_input {
    refused {sizing::speed 10e-6 1e-6 1e-6 0} "positive cc"
    refused {sizing::speed -1e-6 1e-6 1e-6 1e-12} "positive gm_pair"
    refused {sizing::speed 10e-6 {} 1e-6 1e-12} "positive tail"
    refused {sizing::speed 10e-6 1e-6 1u 1e-12} "positive top, not '1u'"
}

# ----------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------

# The kit's MIM area capacitance is 2.0 fF/um2 nominal, 2.23 high and 1.78
# low.
tests::test model_mim_factor_from_kit {
    check {abs([sizing::mim_factor high] - 1.115) < 1e-6} "high [sizing::mim_factor high]"
    check {abs([sizing::mim_factor low] - 0.89) < 1e-6} "low [sizing::mim_factor low]"
    check {[sizing::mim_factor nominal] == 1.0} "nominal [sizing::mim_factor nominal]"
    refused {sizing::mim_factor typical} "not high, low or nominal"
}

tests::test model_mismatch_coefficients_from_kit {
    check {[sizing::mismatch_coefficient nfet] == 8.2e-3} "nfet [sizing::mismatch_coefficient nfet]"
    check {[sizing::mismatch_coefficient pfet] == 1.2e-2} "pfet [sizing::mismatch_coefficient pfet]"
}
