# ----------------------------------------------------------------------
# search.tcl  search over branch currents and Cc
# ----------------------------------------------------------------------

# Supply and reference current of a set of branch currents, A
proc sizing::quiescent {currents} {
    set c $currents
    return [expr {[dict get $c bias] + 3 * [dict get $c leg] + 2 * [dict get $c stack] \
        + [dict get $c tail] + 2 * [dict get $c top] + [dict get $c output]}]
}

# Unit currents of the tail and of the folding sinks, A, as {tail sink}
proc sizing::search_units {currents densities} {
    set kept $::design::currents
    set ::design::currents $currents
    try {
        lassign [mirror_unit pmirror $densities] - tail_unit
        lassign [mirror_unit nmirror $densities] - sink_unit
    } finally {
        set ::design::currents $kept
    }
    return [list $tail_unit $sink_unit]
}

# Currents with the tail and the folding sinks moved down or up to whole
# units of their mirrors, the sinks in pairs of units. The top sources
# carry the sinks' current less half the tail.
proc sizing::round_units {currents corners direction} {
    lassign [group_densities $corners] densities
    lassign [search_units $currents $densities] tail_unit sink_unit
    set tail [dict get $currents tail]
    set sink [expr {[dict get $currents top] + $tail / 2.0}]
    set tail [expr {$tail_unit * [whole $direction [expr {$tail / $tail_unit}]]}]
    set sink [expr {2 * $sink_unit * [whole $direction [expr {$sink / (2 * $sink_unit)}]]}]
    dict set currents tail $tail
    dict set currents top [expr {$sink - $tail / 2.0}]
    return $currents
}

proc sizing::whole {direction value} {
    return [expr {$direction eq "up" ? int(ceil($value - 1e-9)) : int(floor($value + 1e-9))}]
}

# Branch currents to search, in whole units of the mirrors that carry
# them: the tail in units of the PMOS bias mirror, the folding sinks in
# pairs of units of the NMOS bias mirror (two equal outputs, so an odd
# count would give the palindrome two odd groups). The top sources carry
# the sink less half the tail and must be 0.625 of the tail or more.
proc sizing::candidates {corners} {
    variable top_fraction
    lassign [group_densities $corners] densities
    lassign $::design::search_tail tail_low tail_high
    lassign $::design::search_sink sink_low sink_high
    set kept $::design::currents
    set list {}
    try {
        foreach leg $::design::search_leg {
            dict set ::design::currents leg $leg
            dict set ::design::currents stack $leg
            lassign [search_units $::design::currents $densities] tail_unit sink_unit
            for {set tail_units $tail_low} {$tail_units <= $tail_high} {incr tail_units} {
                set tail [expr {$tail_units * $tail_unit}]
                for {set sink_units $sink_low} {$sink_units <= $sink_high} {incr sink_units 2} {
                    set top [expr {$sink_units * $sink_unit - $tail / 2.0}]
                    if {$top < $top_fraction * $tail - 1e-12} {
                        continue
                    }
                    foreach output $::design::search_output {
                        set currents $::design::currents
                        dict set currents tail $tail
                        dict set currents top $top
                        dict set currents output $output
                        lappend list $currents
                    }
                }
            }
        }
    } finally {
        set ::design::currents $kept
    }
    return $list
}

# Candidates by quiescent current, then by tail and output current
proc sizing::order {candidates} {
    return [lsort -command {apply {{a b} {
        foreach key {quiescent tail output} {
            set va [expr {$key eq "quiescent" ? [sizing::quiescent $a] : [dict get $a $key]}]
            set vb [expr {$key eq "quiescent" ? [sizing::quiescent $b] : [dict get $b $key]}]
            if {abs($va - $vb) > 1e-12} {
                return [expr {$va < $vb ? -1 : 1}]
            }
        }
        return 0
    }}} $candidates]
}

# "" when a prediction meets the targets, else why not
proc sizing::refusal {corner prediction} {
    set settling [expr {max([dict get $prediction rise], [dict get $prediction fall])}]
    if {$settling > $::design::settling_target} {
        return [format "%s settles in %.0f ns" $corner [expr {$settling * 1e9}]]
    }
    if {[dict get $prediction margin] < $::design::margin_target} {
        return [format "%s has %.1f degrees of margin" $corner [dict get $prediction margin]]
    }
    return ""
}

# Cc at a corner with a unit of the given side, F
proc sizing::corner_cc {side corner spec} {
    lassign $spec process vdd temp cap
    return [expr {[cc_of $side] * [mim_factor $cap]}]
}

# Sides of the Cc unit that the search tries, um, smallest first
proc sizing::cc_sides {} {
    lassign $::design::search_cc low high step
    set sides {}
    for {set i 0} {$low + $i * $step <= $high + 1e-9} {incr i} {
        lappend sides [expr {round(($low + $i * $step) * 1000) / 1000.0}]
    }
    return $sides
}

# The slow corners settle last, so they are tried first
proc sizing::corner_order {a b} {
    set rank {ss_hot 0 fs_hot 1 tt 2 sf_cold 3 ff_cold 4}
    set ra [expr {[dict exists $rank $a] ? [dict get $rank $a] : 9}]
    set rb [expr {[dict exists $rank $b] ? [dict get $rank $b] : 9}]
    return [expr {$ra - $rb}]
}

# Least phase margin over the corners with Cc of the given side
proc sizing::least_margin {result side corners} {
    set least ""
    dict for {corner spec} $corners {
        set open [network $result $corner [corner_cc $side $corner $spec] 0.0]
        set margin [lindex [model::phase_margin $open out 0.5] 0]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# Predictions at every corner with Cc of the given side, slow corners
# first, stopping at the first refusal or once the settling passes
# slowest: {predictions worst reason}
proc sizing::predict_side {result side corners {slowest ""}} {
    set predictions [dict create]
    set worst 0.0
    foreach corner [lsort -command sizing::corner_order [dict keys $corners]] {
        set prediction [predict $result $corner [corner_cc $side $corner [dict get $corners $corner]]]
        dict set predictions $corner $prediction
        set worst [expr {max($worst, [dict get $prediction rise], [dict get $prediction fall])}]
        set reason [refusal $corner $prediction]
        if {$reason ne ""} {
            return [list $predictions $worst $reason]
        }
        if {$slowest ne "" && $worst >= $slowest} {
            return [list $predictions $worst "slower than a smaller side"]
        }
    }
    return [list $predictions $worst ""]
}

# The side, among measured ones {side least_margin worst reason}, that
# keeps the margin target with no refusal and settles fastest at its worst
# corner, a smaller side winning a tie; "" when none does
proc sizing::best_side {measured} {
    set best ""
    foreach item $measured {
        lassign $item side margin worst reason
        if {$reason ne "" || $margin < $::design::margin_target} {
            continue
        }
        lassign $best best_side - best_worst
        if {$best eq "" || $worst < $best_worst - 1e-12
                || (abs($worst - $best_worst) <= 1e-12 && $side < $best_side)} {
            set best $item
        }
    }
    return [lindex $best 0]
}

# The Cc choice for sized currents, by best_side over the sides that keep
# the margin target at every corner with its MIM setting. Settling is
# taken to fall and then rise as Cc grows, so the sides are walked from
# the smallest and the walk stops two sides after the fastest so far.
# Returns {side predictions reason evaluations}, side "" when no side
# passes.
proc sizing::choose_cc {result corners} {
    set evaluations 0
    set measured {}
    set predictions [dict create]
    set reason "no Cc side keeps $::design::margin_target degrees"
    set since 0
    foreach side [cc_sides] {
        set margin [least_margin $result $side $corners]
        if {$margin < $::design::margin_target} {
            continue
        }
        incr evaluations
        set best [best_side $measured]
        set slowest [expr {$best eq "" ? "" : [lindex [lsearch -inline -exact -index 0 $measured $best] 2]}]
        lassign [predict_side $result $side $corners $slowest] found worst why
        lappend measured [list $side $margin $worst $why]
        dict set predictions $side $found
        if {$why ne "" && $best eq ""} {
            set reason $why
        }
        if {[best_side $measured] ne $side && $best ne "" && [incr since] >= 2} {
            break
        }
        if {[best_side $measured] eq $side} {
            set since 0
        }
    }
    set side [best_side $measured]
    if {$side eq ""} {
        return [list "" {} $reason $evaluations]
    }
    return [list $side [dict get $predictions $side] "" $evaluations]
}

# Sizes and predictions of one set of currents, with its Cc side and the
# reason it fails or ""
proc sizing::evaluate {currents corners} {
    set kept $::design::currents
    set ::design::currents $currents
    try {
        set result [size $corners]
        set side ""
        set predictions {}
        set evaluations 0
        if {[llength [dict get $result failures]]} {
            set reason "headroom: [lindex [dict get $result failures] 0]"
        } else {
            lassign [choose_cc $result $corners] side predictions reason evaluations
        }
    } finally {
        set ::design::currents $kept
    }
    return [dict create result $result side $side predictions $predictions reason $reason \
        evaluations $evaluations]
}

# Currents, Cc side and, where the model predicted them, the least
# gain-bandwidth product and slew rates over the corners of a candidate
proc sizing::describe {currents evaluation} {
    set text [format "tail %.4g uA, top %.4g uA, output %.4g uA" [expr {[dict get $currents tail] * 1e6}] \
        [expr {[dict get $currents top] * 1e6}] [expr {[dict get $currents output] * 1e6}]]
    set predictions [dict get $evaluation predictions]
    if {[dict get $evaluation side] eq "" || ![dict size $predictions]} {
        return $text
    }
    set least {}
    dict for {corner prediction} $predictions {
        foreach key {gbw slew_rise slew_fall} {
            set value [dict get $prediction $key]
            if {![dict exists $least $key] || $value < [dict get $least $key]} {
                dict set least $key $value
            }
        }
    }
    return [format "%s, Cc side %g um, GBW %.3g MHz, slew %.3g V/us rising and %.3g V/us falling" $text \
        [dict get $evaluation side] [expr {[dict get $least gbw] / 1e6}] \
        [expr {[dict get $least slew_rise] / 1e6}] [expr {[dict get $least slew_fall] / 1e6}]]
}

# The first set of currents, in order of quiescent current, that meets
# every target at every corner in the model with its chosen Cc and that
# confirm, when given, confirms. confirm is called with {currents side}
# and the evaluation and returns {figures reason}, reason "" for a pass.
# Returns {{currents side} evaluation evaluations figures}, evaluations
# counting the sets of currents and Cc sides that the model judged.
proc sizing::pick {candidates corners {confirm ""}} {
    set count 0
    foreach currents [order $candidates] {
        set evaluation [evaluate $currents $corners]
        incr count [expr {max(1, [dict get $evaluation evaluations])}]
        puts [format "model: %s, %s" [describe $currents $evaluation] \
            [expr {[dict get $evaluation reason] eq "" ? "passed" : [dict get $evaluation reason]}]]
        if {[dict get $evaluation reason] ne ""} {
            continue
        }
        set candidate [list $currents [dict get $evaluation side]]
        set figures {}
        if {$confirm ne ""} {
            lassign [{*}$confirm $candidate $evaluation] figures reason
            if {$reason ne ""} {
                continue
            }
        }
        return [list $candidate $evaluation $count $figures]
    }
    error "sizing: no candidate of [llength $candidates] meets the targets"
}
