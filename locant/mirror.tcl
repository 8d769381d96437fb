# ----------------------------------------------------------------------
# mirror.tcl  current mirror with interleaved fingers and dummies
# ----------------------------------------------------------------------

# Order of drain units in a symmetric row. Each unit is two fingers that
# share a drain strip. Returns a palindrome of count_a A and count_b B,
# with A spread evenly through each half, or "" when none exists.
proc locant::palindrome {a count_a b count_b} {
    set total [expr {$count_a + $count_b}]
    if {$count_a % 2 && $count_b % 2} {
        return ""
    }
    set half [expr {$total / 2}]
    set placed [expr {$count_a / 2}]
    set side [lrepeat $half $b]
    for {set j 0} {$j < $placed} {incr j} {
        lset side [expr {int(($j + 0.5) * $half / $placed)}] $a
    }
    set centre {}
    if {$total % 2} {
        set centre [expr {$count_a % 2 ? $a : $b}]
    }
    return [concat $side $centre [lreverse $side]]
}

# Order of drain units for several roles, each a name and a unit count.
# One half of the row is filled by always taking the role furthest behind
# its share, and the other half mirrors it, so every role's centroid is
# the row's centre. Returns "" when more than one count is odd.
proc locant::palindrome_of {roles} {
    set odd {}
    set half {}
    set total 0
    foreach {role count} $roles {
        if {$count % 2} {
            lappend odd $role
        }
        dict set half $role [expr {$count / 2}]
        incr total [expr {$count / 2}]
    }
    if {[llength $odd] > 1} {
        return ""
    }
    set placed [dict map {role count} $half {set count 0}]
    set side {}
    for {set position 1} {$position <= $total} {incr position} {
        set best ""
        dict for {role count} $half {
            set behind [expr {double($position) * $count / $total - [dict get $placed $role]}]
            if {[dict get $placed $role] < $count && ($best eq "" || $behind > $most + 1e-9)} {
                set best $role
                set most $behind
            }
        }
        lappend side $best
        dict incr placed $best
    }
    return [concat $side $odd [lreverse $side]]
}

# Strips and gates of two-finger units in the given drain order, source
# strips between them and dummies at both ends
proc locant::mirror_strips {order dummies} {
    set strips S
    set gates {}
    foreach drain $order {
        lappend strips $drain S
        lappend gates IN IN
    }
    return [list [concat [lrepeat $dummies S] $strips [lrepeat $dummies S]] \
                 [concat [lrepeat $dummies S] $gates [lrepeat $dummies S]]]
}

# Strip and gate nets of a mirror row of one output. Rows end on source
# strips where the unit counts allow, so the dummies are shorted.
# Otherwise a single output finger stands at each end and the dummies sit
# between OUT and S.
proc locant::mirror_pattern {units_ref units_out dummies} {
    set order [palindrome IN $units_ref OUT $units_out]
    if {$order ne ""} {
        return [mirror_strips $order $dummies]
    }
    set order [palindrome IN $units_ref OUT [expr {$units_out - 1}]]
    lassign [mirror_strips $order 0] strips gates
    set strips [concat [lrepeat $dummies S] OUT $strips OUT [lrepeat $dummies S]]
    set gates [concat [lrepeat $dummies S] IN $gates IN [lrepeat $dummies S]]
    return [list $strips $gates]
}

# Two-finger units of each output, from its ratio to the reference
proc locant::mirror_units {caller fingers ratios outputs} {
    set units {}
    foreach ratio $ratios output $outputs {
        set allowed "ratios that give each output a whole number of two-finger units, 1 or more"
        if {![string is double -strict $ratio] || $ratio <= 0} {
            error "$caller: -mult $ratio is out of range (allowed: $allowed)"
        }
        set exact [expr {$ratio * $fingers / 2.0}]
        set count [expr {round($exact)}]
        if {abs($exact - $count) > 1e-9 || $count < 1} {
            error "$caller: -mult $ratio gives $output [plural [format %g $exact] {two-finger unit}] against the reference's [expr {$fingers / 2}] (allowed: $allowed)"
        }
        lappend units $count
    }
    return $units
}

proc locant::mirror {args} {
    set caller locant::mirror
    set values [parse $caller [list \
        -type    n  choice {n p} \
        -w       1  um     [rule_um mv_gate_width] \
        -l       0.5 um    [rule_um mv_gate_length] \
        -fingers 2  even   2 \
        -mult    1  list   {} \
        -dummies 1  count  0 \
        -body    S  name   {} \
        -name    {} name   {}] $args]
    options $values
    set w [nm $w]
    set l [nm $l]

    # outputs and their units
    if {[llength $mult] == 0} {
        error "$caller: -mult {} is out of range (allowed: a ratio or a list of ratios, one an output)"
    }
    set outputs OUT
    if {[llength $mult] > 1} {
        set outputs {}
        for {set k 1} {$k <= [llength $mult]} {incr k} {
            lappend outputs OUT$k
        }
    }
    set units [mirror_units $caller $fingers $mult $outputs]
    set units_ref [expr {$fingers / 2}]
    if {[llength $mult] == 1} {
        set pattern [mirror_pattern $units_ref $units $dummies]
    } else {
        set roles [list IN $units_ref]
        foreach output $outputs count $units {
            lappend roles $output $count
        }
        set order [palindrome_of $roles]
        if {$order eq ""} {
            set odd {}
            foreach {role count} $roles {
                if {$count % 2} {
                    lappend odd $role
                }
            }
            set named [expr {[llength $odd] > 2 ? "[join [lrange $odd 0 end-1] {, }] and [lindex $odd end]" : [join $odd { and }]}]
            error "$caller: -mult {$mult} with -fingers $fingers gives odd unit counts to $named, which cannot be placed with a common centroid (allowed: at most one of the reference and the outputs with an odd number of two-finger units)"
        }
        set pattern [mirror_strips $order $dummies]
    }
    lassign $pattern strips gates

    if {$body eq ""} {
        set body S
    }
    if {$body in [concat IN $outputs]} {
        error "$caller: -body $body is out of range (allowed: S or a net other than IN and [join $outputs {, }])"
    }
    if {$name eq ""} {
        set name [string map {. p} "mirror_${type}_w[dict get $values -w]_l[dict get $values -l]_f${fingers}_m[join $mult _]"]
    }

    # straps under the row, outputs nearest
    lassign [strap_levels [expr {[llength $outputs] + 1}]] levels below
    check_tap_reach $caller $type $w $below 0

    draw_cell $caller $name {
        set row [draw_row $type $w $l $strips $gates $below]
        set straps [draw_straps $row $strips $outputs $levels $body]

        set bar [lindex [dict get $row bars] 0]
        set index 0
        port IN m1 {*}[lrange $bar 1 4] [incr index]
        foreach net [concat $outputs S] {
            port $net m2 {*}[dict get $straps $net] [incr index]
        }
        if {$body ne "S"} {
            port $body m1 {*}[lindex [dict get $row rails] 0] [incr index]
        }
    }
    return $name
}
