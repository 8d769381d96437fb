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

# Branch currents, Cc side and searched gate areas of the committed
# sizes, from its header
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

# Margin (degrees) and crossover (Hz) of half the model's open-loop gain
# times the feedback pole of INN, 1 / (1 + s 50 kOhm C), C being the
# capacitance that the closed network gives inn. A second calculation of
# the loop that sizing::loop_network breaks at INN: it differs only in
# the output's load, 200 kOhm in place of 100 kOhm and the 100 kOhm to
# INN, which is small beside 10 pF at the crossover.
proc tests::cascade_margin {result corner cc} {
    set open [sizing::network $result $corner $cc 0.0]
    set tau [expr {50e3 * [dict get [sizing::network $result $corner $cc 0.5] c inn]}]
    set pi [expr {acos(-1)}]
    set previous ""
    set turn 0.0
    for {set k 0} {$k <= 800} {incr k} {
        set f [expr {1e3 * pow(1e5, $k / 800.0)}]
        set omega [expr {2 * $pi * $f}]
        set gain [model::scale [model::div [model::transfer $open out [list 0.0 $omega]] \
            [list 1.0 [expr {$omega * $tau}]]] 0.5]
        set phase [expr {atan2([lindex $gain 1], [lindex $gain 0]) * 180 / $pi + $turn}]
        if {$previous ne ""} {
            while {$phase - [lindex $previous 2] > 180} { set phase [expr {$phase - 360}]; set turn [expr {$turn - 360}] }
            while {$phase - [lindex $previous 2] < -180} { set phase [expr {$phase + 360}]; set turn [expr {$turn + 360}] }
        }
        set magnitude [model::mag $gain]
        if {$previous ne "" && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            lassign $previous f0 m0 p0
            set x [expr {log($m0) / (log($m0) - log($magnitude))}]
            return [list [expr {180 + $p0 + $x * ($phase - $p0)}] [expr {$f0 * pow($f / $f0, $x)}]]
        }
        set previous [list $f $magnitude $phase]
    }
    error "the cascaded loop gain never falls through 1"
}

# The committed amplifier at tt and ff_cold: the loop broken at INN
# against half the open-loop gain times the feedback pole, within half a
# degree and 2 % of crossover. The pole costs tens of degrees, so a loop
# that left INN's capacitance out would miss by far more.
tests::test model_loop_margin_against_cascade {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    sizing::with_design $currents $areas {
        set result [sizing::size $corners]
        foreach corner {tt ff_cold} {
            set cc [sizing::corner_cc $side $corner [dict get $corners $corner]]
            lassign [sizing::loop_margin $result $corner $cc] margin crossover
            lassign [cascade_margin $result $corner $cc] hand hand_crossover
            lassign [model::phase_margin [sizing::network $result $corner $cc 0.0] out 0.5] held
            check {abs($margin - $hand) <= 0.5 && abs($crossover / $hand_crossover - 1) <= 0.02} \
                "$corner: $margin degrees at $crossover Hz against $hand degrees at $hand_crossover Hz"
            check {$held - $margin >= 5} "$corner: $margin degrees, $held with INN held"
        }
    }
}

# The committed amplifier at tt: the model's margin against the ac bench
# on the schematic with the model's wiring, as make sizes confirms it
tests::test model_phase_margin_against_ngspice {
    variable root
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set dir [fresh_dir model_margin]
    lassign [sizing::with_design $currents $areas {
        set result [sizing::size $corners]
        list [dict get [sizing::predict $result tt [sizing::corner_cc $side tt [dict get $corners tt]]] margin] \
            [sizing::candidate_netlist $result $side [file join $dir netlist]]
    }] predicted netlist
    set figures [run_deck $dir [bench_deck ac tt 3.3 27 [list $netlist]]]
    set simulated [dict get $figures phase_margin_deg]
    check {abs($predicted - $simulated) <= 3} "model $predicted degrees, ngspice $simulated degrees"
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

tests::test model_search_picks_lower_current_in_both_orders {
    set corners [sizing_corners]
    lassign [committed] low side areas
    set high [dict replace $low output [expr {[dict get $low output] + 6e-6}]]
    foreach given [list [list $low $high] [list $high $low]] {
        set sets [sizing::order_sets [lmap currents $given {list $currents $areas}]]
        set found [sizing::pick $sets [list sizing::as_given $corners] $corners {}]
        lassign [lindex $found 0] currents picked_areas picked_side
        check {$currents eq $low && $picked_areas eq $areas} "picked [lindex $found 0]"
    }
}

# With the offset row held, a candidate whose predicted offset is just
# over the target is refused before the model, and the same candidate
# passes when the row is not held.
tests::test model_search_offset_row_comes_before_current {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set sigma [sizing::with_design $currents $areas {sizing::offset_sigma [sizing::size $corners] tt finger}]
    set kept $::design::offset_target
    try {
        set ::design::offset_target [expr {$sigma * 0.999}]
        set refused [sizing::evaluate [list $currents $areas] $corners 1]
        set ::design::offset_target [expr {$sigma * 1.001}]
        set kept_offset [sizing::evaluate [list $currents $areas] $corners 1]
    } finally {
        set ::design::offset_target $kept
    }
    check {[string match "offset sigma *" [dict get $refused reason]]} "just over: '[dict get $refused reason]'"
    check {[dict get $refused evaluations] == 0} "the model judged a refused offset"
    check {[dict get $kept_offset reason] eq ""} "just under: '[dict get $kept_offset reason]'"
}

# The first pass holds the offset. Of two sets, the one of less current
# (a tail and top an eighth of the committed ones) has a least estimated
# offset above that of the committed currents. With the target between
# the two, the search skips the first whichever order they are given in.
tests::test model_search_offset_pass_skips_lower_current {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set small [dict replace $currents tail [expr {[dict get $currents tail] / 8.0}] \
        top [expr {[dict get $currents top] / 8.0}]]
    set nsink [dict get $areas nsink]
    set low [lindex [sizing::least_offset_areas $small $nsink $corners] 0]
    set high [lindex [sizing::least_offset_areas $currents $nsink $corners] 0]
    check {$low > $high} "small currents reach $low V, committed $high V"
    set kept $::design::offset_target
    set ::design::offset_target [expr {sqrt($low * $high)}]
    try {
        foreach given [list [list $small $currents] [list $currents $small]] {
            set sets [sizing::order_sets [lmap set $given {list $set [dict create nsink $nsink]}]]
            check {[lindex $sets 0 0] eq $small} "order_sets did not put the small set first"
            set candidates [concat {*}[lmap set $sets {sizing::offset_candidates $corners $set}]]
            check {[llength $candidates] >= 1} "no candidate"
            check {[lindex $candidates 0 0] eq $currents} "first candidate [lindex $candidates 0]"
        }
    } finally {
        set ::design::offset_target $kept
    }
}

# The gate areas of one set that meet the offset estimate, smallest area
# first, and none of smaller area left out
tests::test model_search_areas_smallest_first {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set nsink [dict get $areas nsink]
    set all [sizing::area_estimates $currents $nsink $corners]
    set meeting [lsort -real -index 1 [lmap item $all {
        if {[lindex $item 0] > $::design::offset_target} continue
        set item
    }]]
    set picked [sizing::areas_meeting $currents $nsink $corners 3]
    check {[llength $picked] == min(3, [llength $meeting])} "[llength $picked] picked of [llength $meeting]"
    foreach choice $picked item [lrange $meeting 0 2] {
        check {$choice eq [lindex $item 2]} "picked $choice, smallest [lindex $item 2]"
    }
}

# The estimate before rounding against the predictor on the rounded
# sizes, within 10 %
tests::test model_offset_estimate_against_predictor {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    lassign [sizing::offset_estimate $currents $areas $corners] estimate
    set predicted [sizing::with_design $currents $areas {sizing::offset_sigma [sizing::size $corners] tt finger}]
    check {abs($estimate / $predicted - 1) < 0.10} "estimate $estimate V, predictor $predicted V"
}

# A confirmation takes up to 45 runs, six benches, the operating point
# and two benches with Cc halved at five corners, so the search refuses
# one from 256 runs on and starts one at 255. The one started runs at tt
# alone, nine runs.
tests::test model_confirmation_run_limit {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set kept_runs $::sizing::runs
    set ::sizing::tried 0
    try {
        set evaluation [sizing::evaluate [list $currents $areas] $corners]
        set candidate [list $currents $areas $side]
        set ::sizing::runs 256
        refused {sizing::confirm_candidate $corners [fresh_dir model_run_limit] $candidate $evaluation} \
            "would pass 300 ngspice runs"
        set ::sizing::runs 255
        set tt [dict create tt [dict get $corners tt]]
        lassign [sizing::confirm_candidate $tt [fresh_dir model_run_limit] $candidate $evaluation] figures reason
        set after $::sizing::runs
    } finally {
        set ::sizing::runs $kept_runs
    }
    check {$reason eq "" && $after == 264} "reason '$reason', $after runs after the confirmation"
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
# another length, as {result network mirror_length}
proc tests::network_with_length {group length} {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    return [sizing::with_design $currents $areas {
        dict set ::design::groups $group [lreplace [dict get $::design::groups $group] 2 2 $length]
        set result [sizing::size $corners]
        list $result [sizing::network $result tt [sizing::corner_cc $side tt [dict get $corners tt]] 0.0] \
            [sizing::mirror_length $result nmirror]
    }]
}

# The top mirror at 20 um: at one gm/Id the device is about ten times as
# wide as at 2 um, and its two gates load the mirror node with about
# 2/3 Cox W L each, Cox = 3.9 e0 / 11.75 nm = 2.94 fF/um2. The pole
# gm / (2 pi C) of that node then falls inside the loop, under half the
# gain-bandwidth product at tt.
tests::test model_long_top_mirror_loads_its_gate_node {
    set corners [sizing_corners]
    lassign [committed] currents side
    lassign [network_with_length ptop 2] short
    lassign [network_with_length ptop 20] long network
    set ratio [expr {[dict get $long widths top] / [dict get $short widths top]}]
    check {$ratio > 5 && $ratio < 15} "top width grows $ratio times"
    set cox [expr {3.9 * 8.854e-12 / 11.75e-9}]
    set hand [expr {2 * 2.0 / 3 * $cox * [dict get $long widths top] * 20 * 1e-12}]
    set modelled [dict get $network c mirror]
    check {abs($modelled / $hand - 1) < 0.25} "mirror node $modelled F, 2/3 Cox W L of both gates $hand F"
    set pole [expr {[dict get $network g mirror] / (2 * acos(-1) * $modelled)}]
    set gm_pair [expr {[dict get $long points tt pair gm_id] * [dict get $currents tail] / 2.0}]
    set cc [sizing::corner_cc $side tt [dict get $corners tt]]
    set crossover [expr {$gm_pair / (2 * acos(-1) * $cc) / 2.0}]
    check {$pole < $crossover} "mirror pole $pole Hz, crossover $crossover Hz"
}

# The sinks at 8 um are about four times as wide as at 2 um, but only
# their drains are on the folding nodes: overlap and junction, under
# 1 fF/um, where half the gate (the rule before the drain column) would
# add some 8 fF/um at 8 um. The straps, which grow with the mirror's
# length, are taken out first.
tests::test model_long_sinks_load_folding_nodes_by_drain {
    lassign [network_with_length nsink 2] short short_network short_length
    lassign [network_with_length nsink 8] long long_network long_length
    set added [expr {[dict get $long widths sink] - [dict get $short widths sink]}]
    set ratio [expr {[dict get $long widths sink] / [dict get $short widths sink]}]
    check {$ratio > 2.5 && $ratio < 6} "sink width grows $ratio times"
    set straps [expr {$::design::fold_wiring * ($long_length - $short_length)}]
    set grown [expr {[dict get $long_network c fold_out] - [dict get $short_network c fold_out] - $straps}]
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

# ----------------------------------------------------------------------
# Screens before the step response
# ----------------------------------------------------------------------

# The slowest slewing over the corners, 2 V over the smaller of the tail
# and top currents over Cc, at a Cc unit of the given side, s
proc tests::slewing_at {result side corners} {
    set c $::design::currents
    set worst 0.0
    dict for {corner spec} $corners {
        set cc [sizing::corner_cc $side $corner $spec]
        set worst [expr {max($worst, 2.0 * $cc / min([dict get $c tail], [dict get $c top]))}]
    }
    return $worst
}

# Side (um) at which f(side) reaches target, f rising with the side
proc tests::side_where {script target} {
    set low 0.5
    set high 40.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[uplevel 1 [list apply [list side $script] $middle]] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The screens of the committed sizes just past and just inside the Cc
# side at which a figure (a proc of result, side and corners, rising
# with the side) reaches its target; past is the side's factor past it
proc tests::screens_around {figure target past} {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    return [sizing::with_design $currents $areas {
        set result [sizing::size $corners]
        set edge [side_where "$figure [list $result] \$side [list $corners]" $target]
        list [sizing::screen $result [expr {$edge * $past}] $corners 0] \
            [sizing::screen $result [expr {$edge * (2.0 - $past)}] $corners 0]
    }]
}

# A side just past the one whose slowest edge slews 2 V in the settling
# target is refused by the model, naming the slewing, and one just under
# it is not refused for slewing.
tests::test model_screen_slewing_just_past {
    lassign [screens_around tests::slewing_at $::design::settling_target 1.001] past inside
    check {[string match "* slews 2 V in *" $past]} "just past: '$past'"
    check {![string match "* slews 2 V in *" $inside]} "just inside: '$inside'"
}

# The least ratio over the corners of the top mirror's pole to the
# loop's crossover, half the gain-bandwidth product
proc tests::pole_ratio_at {result side corners} {
    set least ""
    dict for {corner spec} $corners {
        set cc [sizing::corner_cc $side $corner $spec]
        set network [sizing::network $result $corner $cc 0.0]
        set pole [expr {[dict get $network g mirror] / (2 * acos(-1) * [dict get $network c mirror])}]
        set gm [expr {[dict get $result points $corner pair gm_id] * [dict get $::design::currents tail] / 2.0}]
        set crossover [expr {$gm / (2 * acos(-1) * $cc) / 2.0}]
        set ratio [expr {$pole / $crossover}]
        if {$least eq "" || $ratio < $least} {
            set least $ratio
        }
    }
    return $least
}

# The top mirror's pole against the loop's crossover: a Cc just smaller
# than the one that puts them together is refused, naming the pole, and
# one just larger is not refused for it.
tests::test model_screen_top_mirror_pole_just_past {
    lassign [screens_around tests::pole_ratio_at 1.0 0.999] past inside
    check {[string match "* top mirror's pole at *" $past]} "just past: '$past'"
    check {![string match "* top mirror's pole at *" $inside]} "just inside: '$inside'"
}

# The least rejection of VSS at 10 kHz over the corners, 20 log10 of the
# gain-bandwidth product over 10 kHz less the layout's loss, dB
proc tests::vss_at {result side corners} {
    set least ""
    dict for {corner spec} $corners {
        set cc [sizing::corner_cc $side $corner $spec]
        set gm [expr {[dict get $result points $corner pair gm_id] * [dict get $::design::currents tail] / 2.0}]
        set rejection [expr {20 * log10($gm / (2 * acos(-1) * $cc) / 1e4) - $::design::vss_10k_layout}]
        if {$least eq "" || $rejection < $least} {
            set least $rejection
        }
    }
    return $least
}

# With the VSS row held, a Cc just larger than the one at which the
# rejection meets the row is refused, naming it, and one just smaller is
# not; without the row neither is refused for it. The row is set for
# the test where the top mirror's pole lies well above the crossover,
# at half again the side that puts them together, so that no other
# screen binds there.
tests::test model_screen_vss_just_past {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set kept $::design::vss_10k_row
    try {
        sizing::with_design $currents $areas {
            set result [sizing::size $corners]
            set pole_edge [side_where "tests::pole_ratio_at [list $result] \$side [list $corners]" 1.0]
            set ::design::vss_10k_row [tests::vss_at $result [expr {1.5 * $pole_edge}] $corners]
            set edge [side_where "expr {-\[tests::vss_at [list $result] \$side [list $corners]\]}" -$::design::vss_10k_row]
            set past [sizing::screen $result [expr {$edge * 1.001}] $corners 1]
            set inside [sizing::screen $result [expr {$edge * 0.999}] $corners 1]
            set free [sizing::screen $result [expr {$edge * 1.001}] $corners 0]
        }
    } finally {
        set ::design::vss_10k_row $kept
    }
    check {[string match "* rejects VSS by *" $past]} "just past: '$past'"
    check {$inside eq ""} "just inside: '$inside'"
    check {![string match "* rejects VSS by *" $free]} "without the row: '$free'"
}

# ----------------------------------------------------------------------
# Confirmation
# ----------------------------------------------------------------------

# Four units of 4.00 um hold 140.2 fF at 2.0 fF/um2 and 0.19 fF/um, and
# four of 2.775 um 70.0 fF, half within 0.5 %.
tests::test model_halved_side_by_hand {
    check {abs([sizing::halved_side 4.0] - 2.775) < 1e-9} "4.00 um halved to [sizing::halved_side 4.0] um"
    foreach side {4.0 9.5 12.0} {
        set ratio [expr {[sizing::cc_of [sizing::halved_side $side]] / [sizing::cc_of $side]}]
        check {abs($ratio - 0.5) < 0.005} "$side um: ratio $ratio"
    }
}

# The least margin of the devices that carry current, in both orders; a
# device under 1 nA (a dummy) is left out, and no device fails.
tests::test model_least_saturation_in_both_orders {
    set a [dict create id 5e-6 vds 0.40 vdsat 0.30 vgs 1.0 vth 0.8]
    set b [dict create id -3e-6 vds -0.36 vdsat -0.30 vgs -1.0 vth -0.8]
    set dummy [dict create id 1e-12 vds 0.0 vdsat 0.2 vgs 0.0 vth 0.8]
    set one [sizing::least_saturation [dict create xa $a xb $b xd $dummy]]
    set two [sizing::least_saturation [dict create xd $dummy xb $b xa $a]]
    foreach found [list $one $two] {
        check {[lindex $found 1] eq "xb" && abs([lindex $found 0] - 0.06) < 1e-9} "least $found"
    }
    refused {sizing::least_saturation [dict create xd $dummy]} "no device carries current"
}

# The saturation limit of the confirmation, just past and just inside
tests::test model_saturation_limit_of_confirmation {
    set limit $sizing::saturation_margin
    check {[sizing::verdict "saturation_v in ngspice" fs_hot [expr {$limit - 0.0005}] min $limit] ne ""} "just under passed"
    check {[sizing::verdict "saturation_v in ngspice" fs_hot [expr {$limit + 0.0005}] min $limit] eq ""} "just over failed"
}

tests::test model_stretch_limits_of_each_pass {
    check {[sizing::stretch_limits {}] eq {}} "binding pass holds [sizing::stretch_limits {}]"
    set spec [sizing::stretch_limits {offset psrr_1m}]
    check {[lindex $spec 0] eq "psrr_1m_db" && [lindex $spec 2] == $::design::psrr_1m_row + $::design::psrr_1m_layout} "$spec"
    set every [sizing::stretch_limits {offset psrr_1m vss}]
    check {[lindex $every 3] eq "vss_psrr_10k_db" && [lindex $every 5] == $::design::vss_10k_row + $::design::vss_10k_layout} "$every"
}

# The candidate's netlist holds the model's wiring in subcircuit opamp,
# and a schematic without that subcircuit is refused.
tests::test model_candidate_netlist_carries_wiring {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set dir [fresh_dir model_candidate]
    sizing::with_design $currents $areas {
        set result [sizing::size $corners]
        set path [sizing::candidate_netlist $result $side $dir]
        set strap [expr {$::design::fold_wiring * [sizing::mirror_length $result nmirror] * 1e15}]
    }
    set text [fileutil::cat $path]
    set inside [string range $text [string first ".subckt opamp " $text] end]
    foreach {node value} [list fold_out $strap fold_m $strap gp [expr {[dict get $::design::node_wiring gp] * 1e15}]] {
        check {[regexp "CWIRE_$node $node VSS (\\S+)f" $inside -> found] && abs($found / $value - 1) < 1e-3} \
            "$node wiring [expr {[info exists found] ? $found : "none"}] fF against $value fF"
    }
    set kept $::sizing::root
    set empty [fresh_dir model_candidate_root]
    file mkdir [file join $empty netlist]
    fileutil::writeFile [file join $empty netlist opamp.spice] "* no amplifier\n.subckt other A\n.ends\n"
    set ::sizing::root $empty
    try {
        sizing::with_design $currents $areas {
            refused {sizing::candidate_netlist $result $side [fresh_dir model_candidate_bad]} "holds no subcircuit opamp"
        }
    } finally {
        set ::sizing::root $kept
    }
}

# ----------------------------------------------------------------------
# Gate areas and wiring
# ----------------------------------------------------------------------

# Of three estimates for one set, the least offset and, among those that
# meet the target, the least area are picked whichever order the cache
# holds them in.
tests::test model_search_least_picks_in_both_orders {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    set nsink [dict get $areas nsink]
    set key [list [dict get $currents tail] [dict get $currents top] $nsink]
    set a [list 1.5e-3 400.0 [dict create pair {12 1} ptop {5 2} nsink $nsink]]
    set b [list 1.2e-3 900.0 [dict create pair {14 4} ptop {5 4} nsink $nsink]]
    set c [list 2.5e-3 100.0 [dict create pair {16 1} ptop {8 2} nsink $nsink]]
    set kept [expr {[info exists ::sizing::estimates] ? $::sizing::estimates : [dict create]}]
    try {
        foreach order [list [list $a $b $c] [list $c $b $a]] {
            dict set ::sizing::estimates $key $order
            set least [sizing::least_offset_areas $currents $nsink $corners]
            check {[lindex $least 1] eq [lindex $b 2]} "least offset $least"
            set meeting [sizing::areas_meeting $currents $nsink $corners 2]
            check {$meeting eq [list [lindex $a 2] [lindex $b 2]]} "meeting $meeting"
        }
    } finally {
        set ::sizing::estimates $kept
    }
}

# The NMOS mirror of the committed sizes by hand: 8, 4, 4, 4, 16 and 16
# fingers and two dummies at L = 8 um and a pitch of L and 0.33 um,
# 449.82 um, and the drawn cell within 2 % of it (449.55 um as built on
# the tree of commit 3f3d709). The pair's row: 2 x 10 fingers and 4
# dummies of 8.31 um at a pitch of 4.33 um, 863.575 um2.
tests::test model_mirror_length_and_pair_area_by_hand {
    set corners [sizing_corners]
    lassign [committed] currents side areas
    sizing::with_design $currents $areas {
        set result [sizing::size $corners]
        set length [sizing::mirror_length $result nmirror]
        set area [sizing::pair_area $result]
        set wiring [sizing::wiring $result]
    }
    check {abs($length - 449.82) < 0.01} "mirror length $length um"
    set xs {}
    foreach {- left - right -} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
            [fileutil::cat [built_cell opamp_nmirror]]] {
        lappend xs $left $right
    }
    set drawn [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) / 200.0}]
    check {abs($drawn / $length - 1) < 0.02} "drawn mirror $drawn um against $length um"
    check {abs($area - 863.575) < 0.01} "pair area $area um2"
    check {abs([dict get $wiring fold_out] / ($::design::fold_wiring * 449.82) - 1) < 1e-6} "fold_out [dict get $wiring fold_out]"
    check {abs([dict get $wiring tail] / ([dict get $::design::pair_wiring tail] * 863.575) - 1) < 1e-5} "tail [dict get $wiring tail]"
    check {[dict get $wiring gp] == [dict get $::design::node_wiring gp]} "gp [dict get $wiring gp]"
}

# A sizes file whose header names no searched gate area is refused
tests::test model_committed_refuses_missing_areas {
    variable root
    set dir [fresh_dir committed_areas]
    set text [fileutil::cat [file join $root netlist opamp_sizes.spice]]
    fileutil::writeFile [file join $dir no_areas.spice] [regsub -line {^\* areas:.*$} $text "* areas: none"]
    refused {sizing::committed [file join $dir no_areas.spice]} "names no gm/Id and L of group pair"
    fileutil::writeFile [file join $dir garbled.spice] [regsub {ptop gm/Id \S+ L} $text "ptop gm/Id five L"]
    refused {sizing::committed [file join $dir garbled.spice]} "group ptop"
}

# The devices of the operating point come from subcircuit opamp, and a
# schematic without it is refused
tests::test model_op_devices_refuse_missing_subcircuit {
    set dir [fresh_dir op_devices]
    fileutil::writeFile [file join $dir other.spice] ".subckt other A B\nXA A B A A sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n.ends\n"
    refused {sizing::op_devices [file join $dir other.spice]} "no subcircuit opamp"
}
