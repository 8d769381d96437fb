# ----------------------------------------------------------------------
# loop.tcl  small-signal network of the gain-of-2 loop
# ----------------------------------------------------------------------

# Area capacitance of the MIM at a corner's cap setting over nominal, from
# the kit's parameter files
proc sizing::mim_factor {setting} {
    global env
    set files [dict create high parameters_cap_high.spice low parameters_cap_low.spice nominal parameters_cap_nom.spice]
    if {![dict exists $files $setting]} {
        error "sizing: cap setting $setting is not high, low or nominal"
    }
    set path [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous [dict get $files $setting]]
    if {![file readable $path]} {
        error "sizing: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {sw_cap_mim_ca\s*=\s*\{([-0-9.eE+]+)\+corner_factor\*([-0-9.eE+]+)\}} $text -> base delta]} {
        error "sizing: no sw_cap_mim_ca in $path"
    }
    return [expr {($base + $delta) / $base}]
}

# Network of the amplifier at one corner, nodes fold_out, fold_m, mirror
# (the top mirror's gates), gp and gn (the output gates) and out. beta is the
# feedback fraction: 0 for the open loop with INN held, as the ac bench's
# open-loop copy holds it, or that of a divider of 200 kOhm in all, whose
# tap inn carries half the gate capacitance of one pair side, because the
# common source follows the mean of both inputs.
# A drain adds its overlap and junction capacitance, cdd_w of the tables
# at its own length and density, so a longer device adds gate area to the
# node its gate is on and only drain width to the node its drain is on.
# Every node adds its wiring, the folding nodes' straps running the
# length of the NMOS mirror.
proc sizing::network {result corner cc beta} {
    set points [dict get $result points $corner]
    set widths [dict get $result widths]
    set devices [devices]
    foreach name [dict keys $devices] {
        lassign [dict get $devices $name] group current
        set p [dict get $points $name]
        set gm($name)  [expr {[dict get $p gm_id] * $current}]
        set gds($name) [expr {[dict get $p gds_id] * $current}]
        set cg($name)  [expr {[dict get $p cgg_w] * [dict get $widths $name]}]
        set cd($name)  [expr {[dict get $p cdd_w] * [dict get $widths $name]}]
    }
    set load [expr {10e-12 + $cd(pout) + $cd(nout)}]
    set wiring [wiring $result]
    set strap [dict get $wiring fold_out]
    set half [expr {$gm(pair) / 2.0}]
    set g [dict create \
        fold_out   [expr {$gds(sink) + $gm(cascode)}] \
        {fold_out gn} $gds(cascode) \
        fold_m     [expr {$gds(sink) + $gm(cascode)}] \
        mirror     $gm(top) \
        gp         [expr {$gds(top) * $gds(top_cascode) / $gm(top_cascode)}] \
        {gp gn}    [expr {$gds(pfloat) + $gds(nfloat)}] \
        out        [expr {$gds(pout) + $gds(nout) + 1.0 / 200e3}]]
    set c [dict create \
        fold_out   [expr {$cg(cascode) + $cd(sink) + $cd(pair) + $strap}] \
        fold_m     [expr {$cg(cascode) + $cd(sink) + $cd(pair) + $strap}] \
        mirror     [expr {2 * $cg(top) + $cd(top_cascode) + $cg(pfloat) + $cg(nfloat) + [dict get $wiring m_top]}] \
        gp         [expr {$cg(pout) + $cd(top_cascode) + $cg(pfloat) + $cd(nfloat) + [dict get $wiring gp]}] \
        gn         [expr {$cg(nout) + $cd(cascode) + $cg(nfloat) + $cd(pfloat) + [dict get $wiring gn]}] \
        out        $load \
        {out fold_out} $cc]

    # the class-AB pair: each floating device is driven at its source,
    # pfloat's on gp and nfloat's on gn
    set gm_list [list \
        [list mirror fold_m $gm(cascode)] \
        [list gn fold_out $gm(cascode)] \
        [list gp mirror [expr {-$gm(top)}]] \
        [list gp gp [expr {-$gm(pfloat)}]] [list gn gp $gm(pfloat)] \
        [list gn gn [expr {-$gm(nfloat)}]] [list gp gn $gm(nfloat)] \
        [list out gp [expr {-$gm(pout)}]] \
        [list out gn [expr {-$gm(nout)}]]]
    set nodes {fold_out fold_m mirror gp gn out}
    if {$beta > 0} {
        lappend nodes inn
        dict set g out [expr {$gds(pout) + $gds(nout)}]
        dict set g {out inn} [expr {1.0 / (200e3 * (1 - $beta))}]
        dict set g inn [expr {1.0 / (200e3 * $beta)}]
        dict set c inn [expr {$cg(pair) / 2.0 + [dict get $wiring INN]}]
        lappend gm_list [list fold_out inn $half] [list fold_m inn [expr {-$half}]]
    }
    return [dict create nodes $nodes g $g c $c gm $gm_list \
        input [dict create fold_out [expr {-$half}] fold_m $half]]
}

# Network of the gain-of-2 loop at one corner, broken at INN: the pair is
# driven as INN drives it, and node inn keeps the network and its own
# capacitance, so the loop gain is minus the transfer to inn. This is the
# loop that the ac bench breaks by double injection.
proc sizing::loop_network {result corner cc} {
    set network [network $result $corner $cc 0.5]
    set gm_list {}
    set input [dict create]
    foreach item [dict get $network gm] {
        lassign $item node control value
        if {$control eq "inn"} {
            dict set input $node $value
        } else {
            lappend gm_list $item
        }
    }
    if {[dict size $input] != 2} {
        error "sizing: the closed network has no pair driven from inn"
    }
    dict set network gm $gm_list
    dict set network input $input
    return $network
}

# Phase margin (degrees) and crossover (Hz) of the gain-of-2 loop at one
# corner with compensation cc (F)
proc sizing::loop_margin {result corner cc} {
    return [model::phase_margin [loop_network $result $corner $cc] inn -1.0]
}

# Area (um2) of the input pair's row of fingers, both sides and the end
# dummies, from the drawn finger width and count and its L
proc sizing::pair_area {result} {
    lassign [dict get $result drawn pair] finger fingers
    set length [lindex [dict get $::design::groups pair] 2]
    return [expr {(2 * $fingers + 4) * ($length + $::design::finger_pitch) * $finger}]
}

# Wiring capacitance (F) that the model and the confirmation add to each
# node: the folding nodes' straps by the NMOS mirror's length, the common
# source and INN by the pair's area, and the measured routes of the rest
proc sizing::wiring {result} {
    set strap [expr {$::design::fold_wiring * [mirror_length $result nmirror]}]
    set wiring [dict create fold_out $strap fold_m $strap]
    set area [pair_area $result]
    dict for {node value} $::design::pair_wiring {
        dict set wiring $node [expr {$value * $area}]
    }
    return [dict merge $wiring $::design::node_wiring]
}

# Length (um) of a mirror cell's row of fingers, dummies included, from
# the drawn finger counts and the group's L
proc sizing::mirror_length {result cell} {
    lassign [dict get $::design::cells $cell] form reference fixed searched
    set devices [devices]
    set group [lindex [dict get $devices $reference] 0]
    set length [lindex [dict get $::design::groups $group] 2]
    set fingers 2
    foreach member [concat $reference $fixed $searched] {
        incr fingers [lindex [dict get $result drawn $member] 1]
    }
    return [expr {$fingers * ($length + $::design::finger_pitch)}]
}

# Gain-bandwidth product (Hz) and slew rate of each edge (V/s) from one
# pair device's gm (S), the tail and top currents (A) and Cc (F), as
# {gbw rise fall}. The rising edge slews at the tail current and the
# falling edge at the smaller of the tail and top currents.
proc sizing::speed {gm_pair tail top cc} {
    foreach {name value} [list gm_pair $gm_pair tail $tail top $top cc $cc] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: speed needs a positive $name, not '$value'"
        }
    }
    set pi [expr {acos(-1)}]
    return [list [expr {$gm_pair / (2 * $pi * $cc)}] [expr {$tail / $cc}] [expr {min($tail, $top) / $cc}]]
}

# Predicted phase margin (degrees), crossover (Hz), settling (s) of the
# rising and falling step, gain-bandwidth product (Hz) and slew rate of
# each edge (V/s) at one corner, for compensation cc (F)
proc sizing::predict {result corner cc} {
    lassign [loop_margin $result $corner $cc] margin crossover
    set closed [network $result $corner $cc 0.5]
    set omega 1e7
    lassign [model::polynomials $closed out $omega] numerator denominator
    set terms [model::step_terms $numerator $denominator $omega]

    # slewing
    set c $::design::currents
    set gm_pair [expr {[dict get $result points $corner pair gm_id] * [dict get $c tail] / 2.0}]
    lassign [speed $gm_pair [dict get $c tail] [dict get $c top] $cc] gbw rise_rate fall_rate
    set ideal 2.0
    set rise [model::settling $terms 1.0 $ideal 0.002 1.2e-6 0.5e-9 $rise_rate]
    set fall [model::settling $terms 1.0 $ideal 0.002 1.2e-6 0.5e-9 $fall_rate]

    # the rising edge first lifts the common source by the 1 V input step,
    # charging its well and wiring from the tail current
    set tail_node [dict get [wiring $result] tail]
    set rise [expr {min(1.2e-6, $rise + $tail_node * 1.0 / [dict get $c tail])}]
    return [dict create margin $margin crossover $crossover rise $rise fall $fall \
        final [dict get $terms final] gbw $gbw slew_rise $rise_rate slew_fall $fall_rate]
}
