# ----------------------------------------------------------------------
# model.tcl  small-signal model, step response and phase margin
# ----------------------------------------------------------------------
#
# A network is a dict: nodes (names), g and c (node pair -> value, a pair
# of one name for a conductance or capacitance to ground), gm (list of
# {node control_node value}: current value * v(control) injected into
# node) and input (node -> gain: current injected per volt of input).
# Complex numbers are {re im}.

namespace eval model {}

# ----------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------

proc model::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc model::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc model::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "model: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc model::mag {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc model::scale {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }
proc model::cexp {a} {
    set m [expr {exp([lindex $a 0])}]
    list [expr {$m * cos([lindex $a 1])}] [expr {$m * sin([lindex $a 1])}]
}

# ----------------------------------------------------------------------
# Linear algebra
# ----------------------------------------------------------------------

# Determinant of a complex square matrix (list of rows)
proc model::det {matrix} {
    set n [llength $matrix]
    set result {1.0 0.0}
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[mag [lindex $matrix $i $k]] > [mag [lindex $matrix $pivot $k]]} {
                set pivot $i
            }
        }
        if {[mag [lindex $matrix $pivot $k]] == 0} {
            return {0.0 0.0}
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set result [scale $result -1]
        }
        set head [lindex $matrix $k $k]
        set result [mul $result $head]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [div [lindex $matrix $i $k] $head]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [sub [lindex $matrix $i $j] [mul $factor [lindex $matrix $k $j]]]
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Network matrices
# ----------------------------------------------------------------------

# Matrix G + sC of a network with the input source set to zero, and the
# right-hand side for one volt of input
proc model::system {network s} {
    set nodes [dict get $network nodes]
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]
    foreach {kind weight} [list g {1.0 0.0} c $s] {
        dict for {pair value} [dict get $network $kind] {
            set term [scale $weight $value]
            set a [lsearch -exact $nodes [lindex $pair 0]]
            if {$a < 0} {
                error "model: unknown node [lindex $pair 0]"
            }
            lset matrix $a $a [add [lindex $matrix $a $a] $term]
            if {[llength $pair] == 2} {
                set b [lsearch -exact $nodes [lindex $pair 1]]
                if {$b < 0} {
                    error "model: unknown node [lindex $pair 1]"
                }
                lset matrix $b $b [add [lindex $matrix $b $b] $term]
                lset matrix $a $b [sub [lindex $matrix $a $b] $term]
                lset matrix $b $a [sub [lindex $matrix $b $a] $term]
            }
        }
    }
    foreach source [dict get $network gm] {
        lassign $source node control value
        set a [lsearch -exact $nodes $node]
        set b [lsearch -exact $nodes $control]
        if {$a < 0 || $b < 0} {
            error "model: unknown node in $source"
        }
        # injected current moves to the left side with the opposite sign
        lset matrix $a $b [sub [lindex $matrix $a $b] [list $value 0.0]]
    }
    set rhs [lrepeat $n {0.0 0.0}]
    dict for {node value} [dict get $network input] {
        set a [lsearch -exact $nodes $node]
        lset rhs $a [list $value 0.0]
    }
    return [list $matrix $rhs]
}

# Determinants of the system with the column of node out replaced by the
# right-hand side, and of the system itself (Cramer's rule)
proc model::cramer {network out s} {
    lassign [system $network $s] matrix rhs
    set column [lsearch -exact [dict get $network nodes] $out]
    set replaced $matrix
    for {set i 0} {$i < [llength $matrix]} {incr i} {
        lset replaced $i $column [lindex $rhs $i]
    }
    return [list [det $replaced] [det $matrix]]
}

# Transfer from the input to node out at complex frequency s
proc model::transfer {network out s} {
    return [div {*}[cramer $network $out $s]]
}

# Coefficients (lowest power first) of numerator and denominator of the
# transfer, in the scaled variable s / omega, from samples on a circle
proc model::polynomials {network out omega} {
    set count [llength [dict get $network nodes]]
    set points [expr {2 * $count + 2}]
    set numerator_samples {}
    set denominator_samples {}
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $points}]
        set s [list [expr {$omega * cos($angle)}] [expr {$omega * sin($angle)}]]
        lassign [cramer $network $out $s] numerator denominator
        lappend numerator_samples $numerator
        lappend denominator_samples $denominator
    }
    set result {}
    foreach samples [list $numerator_samples $denominator_samples] {
        set coefficients {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum {0.0 0.0}
            for {set k 0} {$k < $points} {incr k} {
                set angle [expr {-2 * acos(-1) * $j * $k / $points}]
                set sum [add $sum [mul [lindex $samples $k] [list [expr {cos($angle)}] [expr {sin($angle)}]]]]
            }
            lappend coefficients [expr {[lindex $sum 0] / $points}]
        }
        lappend result $coefficients
    }
    return $result
}

# ----------------------------------------------------------------------
# Polynomials
# ----------------------------------------------------------------------

proc model::evaluate {coefficients x} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        set value [add [mul $value $x] [list $coefficient 0.0]]
    }
    return $value
}

proc model::derivative {coefficients} {
    set result {}
    for {set i 1} {$i < [llength $coefficients]} {incr i} {
        lappend result [expr {$i * [lindex $coefficients $i]}]
    }
    return $result
}

# Leading coefficients smaller than tiny times the largest are dropped
proc model::trim {coefficients {tiny 1e-12}} {
    set largest [tcl::mathfunc::max {*}[lmap c $coefficients {expr {abs($c)}}]]
    while {[llength $coefficients] > 1 && abs([lindex $coefficients end]) <= $tiny * $largest} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    return $coefficients
}

# Roots by the Durand-Kerner iteration, a fixed number of rounds
proc model::roots {coefficients} {
    set coefficients [trim $coefficients]
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return {}
    }
    set lead [lindex $coefficients end]
    set monic [lmap c $coefficients {expr {$c / $lead}}]
    set roots {}
    for {set i 0} {$i < $degree} {incr i} {
        lappend roots [cexp [list [expr {log(1.0 + [tcl::mathfunc::max {*}[lmap c $monic {expr {abs($c)}}]]) / 2}] [expr {0.4 + 2 * acos(-1) * $i / $degree}]]]
    }
    for {set round 0} {$round < 500} {incr round} {
        set moved 0.0
        for {set i 0} {$i < $degree} {incr i} {
            set x [lindex $roots $i]
            set denominator {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $i} {
                    set denominator [mul $denominator [sub $x [lindex $roots $j]]]
                }
            }
            set step [div [evaluate $monic $x] $denominator]
            lset roots $i [sub $x $step]
            set moved [expr {max($moved, [mag $step] / max(1e-30, [mag $x]))}]
        }
        if {$moved < 1e-14} {
            break
        }
    }
    return $roots
}

# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

# Poles (rad/s) and residues of a step of one volt through the transfer
# N/D of the scaled variable, and the final value. Returns a dict.
proc model::step_terms {numerator denominator omega} {
    set numerator [trim $numerator]
    set denominator [trim $denominator]
    set final [expr {[lindex $numerator 0] / [lindex $denominator 0]}]
    set slope [derivative $denominator]
    set terms {}
    foreach root [roots $denominator] {
        set residue [div [evaluate $numerator $root] [mul $root [evaluate $slope $root]]]
        lappend terms [list [scale $root $omega] $residue]
    }
    return [dict create final $final terms $terms]
}

proc model::step_value {terms t} {
    set value [dict get $terms final]
    foreach term [dict get $terms terms] {
        lassign $term pole residue
        set value [expr {$value + [lindex [mul $residue [cexp [scale $pole $t]]] 0]}]
    }
    return $value
}

proc model::step_slope {terms t} {
    set value 0.0
    foreach term [dict get $terms terms] {
        lassign $term pole residue
        set value [expr {$value + [lindex [mul [mul $residue $pole] [cexp [scale $pole $t]]] 0]}]
    }
    return $value
}

# Settling of a step of size height to within band of the ideal level,
# counted to the last time outside the band before stop, on a grid of
# step seconds. Slewing at rate (V/s, "" for none): the output ramps at
# the rate until the linear response's falling slope equals it, then
# follows the linear response.
proc model::settling {terms height ideal band stop grid {rate ""}} {
    set last 0.0
    set shift 0.0
    if {$rate ne ""} {
        set peak 0.0
        set peak_time 0.0
        for {set t 0.0} {$t <= $stop} {set t [expr {$t + $grid}]} {
            set slope [expr {abs($height * [step_slope $terms $t])}]
            if {$slope > $peak} {
                set peak $slope
                set peak_time $t
            }
        }
        if {$peak > $rate} {
            set t $peak_time
            while {$t <= $stop && abs($height * [step_slope $terms $t]) > $rate} {
                set t [expr {$t + $grid}]
            }
            set shift [expr {abs($height * [step_value $terms $t]) / $rate - $t}]
        }
    }
    # the last time outside the band, scanning back from the end
    set steps [expr {int($stop / $grid)}]
    for {set k $steps} {$k >= 0} {incr k -1} {
        set t [expr {$k * $grid}]
        if {abs($height * [step_value $terms $t] - $ideal) > $band} {
            set last $t
            break
        }
    }
    return [expr {min($stop, $last + max(0.0, $shift))}]
}

# ----------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------

# Phase margin of the loop gain (the transfer times beta), degrees, and
# the crossover frequency in Hz. The phase is unwrapped point by point
# up from the lowest frequency.
proc model::phase_margin {network out beta {low 1.0} {high 1e10}} {
    set previous ""
    set turn 0.0
    set points 400
    set last_phase ""
    for {set k 0} {$k <= $points} {incr k} {
        set f [expr {$low * pow($high / $low, double($k) / $points)}]
        set gain [scale [transfer $network $out [list 0.0 [expr {2 * acos(-1) * $f}]]] $beta]
        set phase [expr {atan2([lindex $gain 1], [lindex $gain 0]) * 180 / acos(-1)}]
        if {$last_phase ne ""} {
            while {$phase + $turn - $last_phase > 180} { set turn [expr {$turn - 360}] }
            while {$phase + $turn - $last_phase < -180} { set turn [expr {$turn + 360}] }
        }
        set phase [expr {$phase + $turn}]
        set magnitude [mag $gain]
        if {$previous ne "" && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            lassign $previous f0 m0 p0
            set x [expr {log($m0) / (log($m0) - log($magnitude))}]
            set crossing [expr {$f0 * pow($f / $f0, $x)}]
            set at [expr {$p0 + $x * ($phase - $p0)}]
            return [list [expr {180 + $at}] $crossing]
        }
        set previous [list $f $magnitude $phase]
        set last_phase $phase
    }
    error "model: the loop gain never falls through 1"
}
