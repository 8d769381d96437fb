# ----------------------------------------------------------------------
# search.tcl  search over currents, gate areas and Cc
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

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

# Every {gm_id length} of one searched group
proc sizing::area_options {group} {
    set spec [dict get $::design::search_area $group]
    set options {}
    foreach gm_id [dict get $spec gm_id] {
        foreach length [dict get $spec length] {
            lappend options [list $gm_id $length]
        }
    }
    return $options
}

# Sets of branch currents with the NMOS mirror's area, in whole units of
# the mirrors that carry them: the tail in units of the PMOS bias mirror,
# the folding sinks in pairs of units of the NMOS bias mirror (two equal
# outputs, so an odd count would give the palindrome two odd groups). The
# top sources carry the sink less half the tail and must be 0.625 of the
# tail or more. Returns {currents areas} items in the order of
# order_sets, areas holding nsink alone.
proc sizing::current_sets {corners} {
    variable top_fraction
    lassign $::design::search_tail tail_low tail_high tail_step
    lassign $::design::search_sink sink_low sink_high
    set sets {}
    foreach nsink [area_options nsink] {
        foreach leg $::design::search_leg {
            set base [dict replace $::design::currents leg $leg stack $leg]
            set areas [dict create nsink $nsink]
            if {[catch {with_design $base $areas {
                lassign [group_densities $corners] densities
                search_units $base $densities
            }} units]} {
                continue
            }
            lassign $units tail_unit sink_unit
            for {set tail_units $tail_low} {$tail_units <= $tail_high} {incr tail_units $tail_step} {
                set tail [expr {$tail_units * $tail_unit}]
                for {set sink_units $sink_low} {$sink_units <= $sink_high} {incr sink_units 2} {
                    set top [expr {$sink_units * $sink_unit - $tail / 2.0}]
                    if {$top < $top_fraction * $tail - 1e-12} {
                        continue
                    }
                    foreach output $::design::search_output {
                        lappend sets [list [dict replace $base tail $tail top $top output $output] $areas]
                    }
                }
            }
        }
    }
    return [order_sets $sets]
}

# {currents areas} items by quiescent current, then tail and output
# current
proc sizing::order_sets {sets} {
    set keyed [lmap set $sets {
        set currents [lindex $set 0]
        list [quiescent $currents] [dict get $currents tail] [dict get $currents output] $set
    }]
    set keyed [lsort -real -index 2 $keyed]
    set keyed [lsort -real -index 1 $keyed]
    set keyed [lsort -real -index 0 $keyed]
    return [lmap item $keyed {lindex $item 3}]
}

# Density at the binding corner (A/um) and gm/Id at tt of a group's
# device at one gm/Id and L, cached
proc sizing::group_point {device gm_id length corners} {
    variable points
    set key [list $device $gm_id $length]
    if {![info exists points] || ![dict exists $points $key]} {
        set density ""
        foreach corner [dict keys $corners] {
            set here [density_at $device $corner $length $gm_id]
            if {$density eq "" || $here < $density} {
                set density $here
            }
        }
        set tt [dict get [at_density $device tt $length $density] gm_id]
        dict set points $key [list $density $tt]
    }
    return [dict get $points $key]
}

proc sizing::coefficient {device} {
    variable coefficients
    if {![info exists coefficients] || ![dict exists $coefficients $device]} {
        dict set coefficients $device [mismatch_coefficient $device]
    }
    return [dict get $coefficients $device]
}

# Offset sigma (V) with one draw a finger and the gate area of the pair,
# the sinks and the top mirror (um2, both sides of each), estimated from
# the widths before rounding, as {sigma area}
proc sizing::offset_estimate {currents areas corners} {
    set groups [with_areas $::design::groups $areas]
    set pair [expr {[dict get $currents tail] / 2.0}]
    set flows [dict create pair $pair nsink [expr {[dict get $currents top] + $pair}] ptop [dict get $currents top]]
    set gm_pair ""
    set variance 0.0
    set area 0.0
    foreach group {pair nsink ptop} {
        lassign [dict get $groups $group] device gm_id length
        lassign [group_point $device $gm_id $length $corners] density tt
        set current [dict get $flows $group]
        set gate [expr {$current / $density * $length}]
        if {$gm_pair eq ""} {
            set gm_pair [expr {$tt * $current}]
        }
        set gain [expr {$tt * $current / $gm_pair}]
        set variance [expr {$variance + 2 * pow([coefficient $device] * $gain, 2) / $gate}]
        set area [expr {$area + 2 * $gate}]
    }
    return [list [expr {sqrt($variance)}] $area]
}

# Estimated offset and gate area of every pair and top-mirror area for
# one tail, top current and NMOS mirror area, as {sigma area areas}
# items, cached because the legs and the output do not enter
proc sizing::area_estimates {currents nsink corners} {
    variable estimates
    set key [list [dict get $currents tail] [dict get $currents top] $nsink]
    if {![info exists estimates] || ![dict exists $estimates $key]} {
        set found {}
        foreach pair [area_options pair] {
            foreach ptop [area_options ptop] {
                set areas [dict create pair $pair ptop $ptop nsink $nsink]
                if {![catch {offset_estimate $currents $areas $corners} estimate]} {
                    lappend found [list {*}$estimate $areas]
                }
            }
        }
        dict set estimates $key $found
    }
    return [dict get $estimates $key]
}

# Gate areas for one set of currents whose estimated offset meets the
# target, smallest area first, at most count of them
proc sizing::areas_meeting {currents nsink corners count} {
    set found {}
    foreach item [area_estimates $currents $nsink $corners] {
        lassign $item sigma area areas
        if {$sigma <= $::design::offset_target} {
            lappend found [list $area $areas]
        }
    }
    return [lrange [lmap item [lsort -real -index 0 $found] {lindex $item 1}] 0 [expr {$count - 1}]]
}

# The gate area of the least estimated offset for one set of currents,
# as {sigma areas}, or ""
proc sizing::least_offset_areas {currents nsink corners} {
    set best ""
    foreach item [area_estimates $currents $nsink $corners] {
        lassign $item sigma area areas
        if {$best eq "" || $sigma < [lindex $best 0]} {
            set best [list $sigma $areas]
        }
    }
    return $best
}

# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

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

# Checks of one Cc side that need no step response: the slower edge must
# slew 2 V within the settling target, the top mirror's gate pole must lie
# above the loop's crossover (half the gain-bandwidth product), and with
# vss set the rejection of VSS at 10 kHz, about the gain-bandwidth
# product over the frequency, must meet the project's row with the
# layout's loss. Returns "" or the first failure.
proc sizing::screen {result side corners vss} {
    set c $::design::currents
    set pi [expr {acos(-1)}]
    foreach corner [lsort -command sizing::corner_order [dict keys $corners]] {
        set cc [corner_cc $side $corner [dict get $corners $corner]]
        set gm_pair [expr {[dict get $result points $corner pair gm_id] * [dict get $c tail] / 2.0}]
        lassign [speed $gm_pair [dict get $c tail] [dict get $c top] $cc] gbw rise fall
        set slewing [expr {2.0 / min($rise, $fall)}]
        if {$slewing > $::design::settling_target} {
            return [format "%s slews 2 V in %.0f ns" $corner [expr {$slewing * 1e9}]]
        }
        set network [network $result $corner $cc 0.0]
        set pole [expr {[dict get $network g mirror] / (2 * $pi * [dict get $network c mirror])}]
        set crossover [expr {$gbw / 2.0}]
        if {$pole <= $crossover} {
            return [format "%s has the top mirror's pole at %.3g MHz inside the loop's %.3g MHz" $corner \
                [expr {$pole / 1e6}] [expr {$crossover / 1e6}]]
        }
        if {$vss} {
            set rejection [expr {20 * log10($gbw / 1e4) - $::design::vss_10k_layout}]
            if {$rejection < $::design::vss_10k_row} {
                return [format "%s rejects VSS by %.1f dB at 10 kHz" $corner $rejection]
            }
        }
    }
    return ""
}

# Least phase margin over the corners with Cc of the given side
proc sizing::least_margin {result side corners} {
    set least ""
    dict for {corner spec} $corners {
        set margin [lindex [loop_margin $result $corner [corner_cc $side $corner $spec]] 0]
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

# The Cc choice for sized currents, by best_side over the sides that pass
# the screens and keep the margin target at every corner with its MIM
# setting. The margin grows with Cc, so the smallest side that keeps the
# target is found by bisection. Settling is taken to fall and then rise
# as Cc grows, so the sides are walked up from there and the walk stops
# two sides after the fastest so far. Returns {side predictions reason
# evaluations}, side "" when no side passes.
proc sizing::choose_cc {result corners {vss 0}} {
    set sides {}
    set reason ""
    foreach side [cc_sides] {
        set why [screen $result $side $corners $vss]
        if {$why eq ""} {
            lappend sides $side
        } elseif {$reason eq ""} {
            set reason $why
        }
    }
    if {![llength $sides]} {
        return [list "" {} $reason 0]
    }

    # smallest side that keeps the margin
    set evaluations 0
    set low 0
    set high [expr {[llength $sides] - 1}]
    incr evaluations
    set margin [least_margin $result [lindex $sides $high] $corners]
    if {$margin < $::design::margin_target} {
        return [list "" {} [format "no Cc side keeps %g degrees, %.1f at %g um" $::design::margin_target \
            $margin [lindex $sides $high]] $evaluations]
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        incr evaluations
        if {[least_margin $result [lindex $sides $middle] $corners] >= $::design::margin_target} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }

    set measured {}
    set predictions [dict create]
    set reason ""
    set since 0
    foreach side [lrange $sides $high end] {
        incr evaluations
        set margin [least_margin $result $side $corners]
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

# Sizes and predictions of one candidate {currents areas}, with its Cc
# side, its offset sigma with one draw a finger, and the reason it fails
# or "". With offset set the offset target is held, and with vss the
# rejection of VSS.
proc sizing::evaluate {candidate corners {offset 0} {vss 0}} {
    lassign $candidate currents areas
    return [with_design $currents $areas {
        set result [size $corners]
        set side ""
        set predictions {}
        set evaluations 0
        set sigma ""
        if {[llength [dict get $result failures]]} {
            set reason "headroom: [lindex [dict get $result failures] 0]"
        } else {
            set sigma [offset_sigma $result tt finger]
            if {$offset && $sigma > $::design::offset_target} {
                set reason [format "offset sigma %.2f mV" [expr {$sigma * 1e3}]]
            } else {
                lassign [choose_cc $result $corners $vss] side predictions reason evaluations
            }
        }
        dict create result $result side $side predictions $predictions reason $reason \
            evaluations $evaluations offset $sigma
    }]
}

# Currents, gate areas, Cc side and, where the model predicted them, the
# offset, the least gain-bandwidth product and slew rates over the
# corners of a candidate
proc sizing::describe {candidate evaluation} {
    lassign $candidate currents areas
    set text [format "tail %.4g uA, top %.4g uA, output %.4g uA" [expr {[dict get $currents tail] * 1e6}] \
        [expr {[dict get $currents top] * 1e6}] [expr {[dict get $currents output] * 1e6}]]
    foreach group {pair ptop nsink} {
        if {[dict exists $areas $group]} {
            append text [format ", %s %g/%g" $group {*}[dict get $areas $group]]
        }
    }
    if {[dict exists $evaluation offset] && [dict get $evaluation offset] ne ""} {
        append text [format ", offset %.2f mV" [expr {[dict get $evaluation offset] * 1e3}]]
    }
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

# ----------------------------------------------------------------------
# Passes
# ----------------------------------------------------------------------

# The first candidate, in order, that meets every target of the pass at
# every corner in the model with its chosen Cc and that confirm, when
# given, confirms. The candidates are those that expand gives for each
# set of currents in turn ({currents areas} items). A pass holds rows, a
# list of offset, psrr_1m and vss. confirm is called with the candidate,
# the evaluation and the rows, and returns {figures reason}, reason ""
# for a pass. Once ngspice refuses a candidate, the other gate areas of
# its currents are not tried, because its refusals (gain, swing and
# settling at one corner) follow the currents. At most limit candidates
# reach the model. Returns
# {candidate evaluation evaluations figures}, evaluations counting the
# sets of sizes and Cc sides that the model judged, or {} when none
# passes.
proc sizing::pick {sets expand corners rows {confirm ""} {limit ""}} {
    variable evaluations
    set offset [expr {"offset" in $rows}]
    set vss [expr {"vss" in $rows}]
    set judged 0
    set refused {}
    foreach set $sets {
        foreach candidate [{*}$expand $set] {
            if {$limit ne "" && $judged >= $limit} {
                return {}
            }
            if {[lindex $candidate 0] in $refused} {
                continue
            }
            set evaluation [evaluate $candidate $corners $offset $vss]
            incr evaluations [dict get $evaluation evaluations]
            if {[dict get $evaluation evaluations] > 0} {
                incr judged
            }
            puts [format "model: %s, %s" [describe $candidate $evaluation] \
                [expr {[dict get $evaluation reason] eq "" ? "passed" : [dict get $evaluation reason]}]]
            if {[dict get $evaluation reason] ne ""} {
                continue
            }
            set candidate [list {*}$candidate [dict get $evaluation side]]
            set figures {}
            if {$confirm ne ""} {
                lassign [{*}$confirm $candidate $evaluation $rows] figures reason
                if {$reason ne ""} {
                    lappend refused [lindex $candidate 0]
                    continue
                }
            }
            return [list $candidate $evaluation $evaluations $figures]
        }
    }
    return {}
}

# The set itself, as one candidate
proc sizing::as_given {corners set} {
    return [list $set]
}

# Candidates of a set of currents in a pass that holds the offset target:
# its smallest gate areas that meet the estimate
proc sizing::offset_candidates {corners set} {
    lassign $set currents areas
    return [lmap found [areas_meeting $currents [dict get $areas nsink] $corners $::design::area_tries] {
        list $currents $found
    }]
}

# Sets of currents with the gate areas of their least estimated offset,
# least offset first, for the last pass
proc sizing::least_offset_sets {sets corners} {
    set keyed {}
    foreach set $sets {
        lassign $set currents areas
        set best [least_offset_areas $currents [dict get $areas nsink] $corners]
        if {$best ne ""} {
            lappend keyed [list [lindex $best 0] [list $currents [lindex $best 1]]]
        }
    }
    return [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
}

# The search in the order of the plan: every stretch row, then the
# specification's stretch rows without the project's VSS row, then the
# binding rows alone with the least offset first. Every set of currents
# keeps the 200 uA budget. Returns {pass candidate evaluation
# evaluations figures}.
proc sizing::search {corners confirm} {
    variable evaluations 0
    set sets [lmap set [current_sets $corners] {
        if {[quiescent [lindex $set 0]] > 200e-6} continue
        set set
    }]
    puts "sets of currents within 200 uA: [llength $sets]"
    foreach {pass rows} {
        "every stretch row"           {offset psrr_1m vss}
        "the specification's rows"    {offset psrr_1m}
        "the binding rows"            {}
    } {
        puts "pass: $pass"
        if {"offset" in $rows} {
            set found [pick $sets [list sizing::offset_candidates $corners] $corners $rows $confirm \
                $::design::model_limit]
        } else {
            set found [pick [least_offset_sets $sets $corners] [list sizing::as_given $corners] $corners $rows \
                $confirm $::design::model_limit]
        }
        if {[llength $found]} {
            return [list $pass {*}$found]
        }
    }
    error "sizing: no candidate meets the binding rows"
}
