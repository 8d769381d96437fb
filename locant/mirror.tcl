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

# Strip and gate nets of a mirror row. Rows end on source strips where the
# unit counts allow, so the dummies are shorted. Otherwise a single output
# finger stands at each end and the dummies sit between OUT and S.
proc locant::mirror_pattern {fingers mult dummies} {
    set units_ref [expr {$fingers / 2}]
    set units_out [expr {$fingers * $mult / 2}]
    set order [palindrome IN $units_ref OUT $units_out]
    set strips {}
    set gates {}
    if {$order ne ""} {
        lappend strips S
        foreach drain $order {
            lappend strips $drain S
            lappend gates IN IN
        }
    } else {
        set order [palindrome IN $units_ref OUT [expr {$units_out - 1}]]
        lappend strips OUT S
        lappend gates IN
        foreach drain $order {
            lappend strips $drain S
            lappend gates IN IN
        }
        lappend strips OUT
        lappend gates IN
    }
    set strips [concat [lrepeat $dummies S] $strips [lrepeat $dummies S]]
    set gates [concat [lrepeat $dummies S] $gates [lrepeat $dummies S]]
    return [list $strips $gates]
}

proc locant::mirror {args} {
    set caller locant::mirror
    set values [parse $caller [list \
        -type    n  choice {n p} \
        -w       1  um     [rule_um mv_gate_width] \
        -l       0.5 um    [rule_um mv_gate_length] \
        -fingers 2  even   2 \
        -mult    1  count  1 \
        -dummies 1  count  0 \
        -body    S  name   {} \
        -name    {} name   {}] $args]
    set type    [dict get $values -type]
    set fingers [dict get $values -fingers]
    set mult    [dict get $values -mult]
    set dummies [dict get $values -dummies]
    set body    [dict get $values -body]
    set w       [nm [dict get $values -w]]
    set l       [nm [dict get $values -l]]
    set name    [dict get $values -name]
    if {$body eq ""} {
        set body S
    }
    if {$body in {IN OUT}} {
        error "$caller: -body $body is out of range (allowed: S or a net other than IN and OUT)"
    }
    if {$name eq ""} {
        set name [string map {. p} "mirror_${type}_w[dict get $values -w]_l[dict get $values -l]_f${fingers}_m${mult}"]
    }

    lassign [mirror_pattern $fingers $mult $dummies] strips gates

    # strap region under the row
    set gap    300
    set strap  500
    set space  300
    set out_y  [list [expr {-$gap - $strap}] [expr {-$gap}]]
    set src_y  [list [expr {[lindex $out_y 0] - $space - $strap}] [expr {[lindex $out_y 0] - $space}]]
    set below  [expr {-[lindex $src_y 0] + $space}]
    set via_over [rule m1_via1_surround]
    check_tap_reach $caller $type $w $below 0

    draw_cell $caller $name {
        set row [draw_row $type $w $l $strips $gates $below]
        set columns [dict get $row columns]

        # drain and source columns down to their straps
        set out_x {}
        set src_x {}
        foreach net $strips column $columns {
            lassign $column x1 y1 x2 y2
            switch -- $net {
                OUT {
                    paint m1 $x1 [lindex $out_y 0] $x2 $y2
                    lappend out_x $x1 $x2
                }
                S {
                    paint m1 $x1 [lindex $src_y 0] $x2 $y2
                    lappend src_x $x1 $x2
                }
            }
        }
        set out_strap [list [expr {min(0, [tcl::mathfunc::min {*}$out_x] - 200)}] [lindex $out_y 0] \
                            [expr {max([dict get $row right], [tcl::mathfunc::max {*}$out_x] + 200)}] [lindex $out_y 1]]
        if {$body eq "S"} {
            set verticals [dict get $row verticals]
            set src_strap [list [lindex $verticals 0 0] [lindex $src_y 0] \
                                [lindex $verticals 1 2] [lindex $src_y 1]]
        } else {
            set src_strap [list [lindex $out_strap 0] [lindex $src_y 0] [lindex $out_strap 2] [lindex $src_y 1]]
        }
        paint m2 {*}$out_strap
        paint m2 {*}$src_strap

        # vias where a column meets its own strap
        foreach net $strips column $columns {
            lassign $column x1 y1 x2 y2
            switch -- $net {
                OUT { set y $out_y }
                S   { set y $src_y }
                default { continue }
            }
            paint via1 $x1 [expr {[lindex $y 0] + $via_over}] $x2 [expr {[lindex $y 1] - $via_over}]
        }
        if {$body eq "S"} {
            foreach vertical [dict get $row verticals] {
                lassign $vertical x1 y1 x2 y2
                paint via1 $x1 [expr {[lindex $src_y 0] + $via_over}] $x2 [expr {[lindex $src_y 1] - $via_over}]
            }
        }

        # ports
        set bar [lindex [dict get $row bars] 0]
        port IN  m1 {*}[lrange $bar 1 4] 1
        port OUT m2 {*}$out_strap 2
        port S   m2 {*}$src_strap 3
        if {$body ne "S"} {
            port $body m1 {*}[lindex [dict get $row rails] 0] 4
        }
    }
    return $name
}
