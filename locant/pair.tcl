# ----------------------------------------------------------------------
# pair.tcl  common-centroid differential pair
# ----------------------------------------------------------------------

# Strip and gate nets of one row with count fingers a side. Drain strips
# alternate between the two sides, starting on side first, with a source
# strip between each two, so the fingers run ABBA ABBA and every source
# strip carries one finger of each side. With an even count the row is a
# palindrome and ends on the first side's drain at both ends. With an odd
# count it ends on one drain of each side, and only the second row, with
# the sides exchanged, brings the centroids together.
proc locant::pair_row {count first} {
    set other [expr {$first eq "A" ? "B" : "A"}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $count} {incr k} {
        set side [expr {$k % 2 ? $other : $first}]
        if {$k > 0} {
            lappend gates G$side
        }
        lappend strips D$side
        if {$k < $count} {
            lappend strips S
            lappend gates G$side
        }
    }
    return [list $strips $gates]
}

# Strip and gate lists of each row, dummies included, bottom row first
proc locant::pair_pattern {fingers mult rows dummies} {
    set count [expr {$fingers * $mult / $rows}]
    set pattern {}
    foreach first [lrange {B A} end-[expr {$rows - 1}] end] {
        lassign [pair_row $count $first] strips gates
        lappend pattern [list \
            [concat [lrepeat $dummies S] $strips [lrepeat $dummies S]] \
            [concat [lrepeat $dummies S] $gates [lrepeat $dummies S]]]
    }
    return $pattern
}

proc locant::diff_pair {args} {
    set caller locant::diff_pair
    set values [parse $caller [list \
        -type    n   choice {n p} \
        -w       1   um     [rule_um mv_gate_width] \
        -l       0.5 um     [rule_um mv_gate_length] \
        -fingers 2   count  1 \
        -mult    1   count  1 \
        -dummies 1   count  0 \
        -rows    1   choice {1 2} \
        -name    {}  name   {}] $args]
    options $values
    set w [nm $w]
    set l [nm $l]
    set side    [expr {$fingers * $mult}]
    if {$side % 2} {
        error "$caller: -fingers $fingers with -mult $mult gives [plural $side finger] a side, which cannot be placed common-centroid (allowed: -fingers times -mult even)"
    }
    if {$name eq ""} {
        set name [string map {. p} "pair_${type}_w[dict get $values -w]_l[dict get $values -l]_f${fingers}_m${mult}_r${rows}"]
    }

    # strap sizes, nm
    set strap     500
    set gap       300
    set space     300
    set via_over  [rule m1_via1_surround]
    set stub      [rule via1]
    set m1_over   [rule m1_mcon_surround]

    # Drain straps lie over the diffusion, mirrored about its centre line,
    # so both drains reach their strap through the same length of column.
    # Narrow rows take them in the channel under the row instead.
    set drain_height [on_grid [expr {min($strap, ($w - $space) / 2)}]]
    set over [expr {$drain_height >= $stub + 2 * $via_over}]
    if {$over} {
        set edge [on_grid [expr {($w - $space - 2 * $drain_height) / 2}]]
        set upper [list [expr {$w - $edge - $drain_height}] [expr {$w - $edge}]]
        set lower [list $edge [expr {$edge + $drain_height}]]
        set channel {S}
    } else {
        set channel {S D1 D2}
    }
    set levels [dict create]
    set y [expr {-$gap}]
    foreach net $channel {
        dict set levels $net [list [expr {$y - $strap}] $y]
        set y [expr {$y - $strap - $space}]
    }
    set below [expr {-$y}]

    # gate straps over the poly-contact bars, then the top tap
    set gate_low  [expr {$m1_over + $space}]
    set gate_high [expr {$gate_low + $strap + $space}]
    set above     [expr {$gate_high + $strap + $space}]

    check_tap_reach $caller $type $w $below $above
    set pattern [pair_pattern $fingers $mult $rows $dummies]

    draw_cell $caller $name {
        set placed {}
        set dy 0
        foreach row_nets $pattern {
            lassign $row_nets strips gates
            set first [string index [lindex $gates $dummies] 1]
            set other [expr {$first eq "A" ? "B" : "A"}]
            at 0 $dy {
                set row [draw_row $type $w $l $strips $gates $below $above]
                set straps [pair_straps $row $strips $first $other $levels $over \
                    [expr {$over ? [list $upper $lower] : {}}] $gate_low $gate_high $strap]
            }
            lappend placed [dict create row $row dy $dy straps $straps]
            set top_tap [lindex [dict get $row taps] 1 0]
            set bottom_tap [lindex [dict get $row taps] 0 0]
            set dy [expr {$dy + $top_tap - $bottom_tap}]
        }

        # rows joined beyond the row ends, side A left and side B right
        set row [dict get [lindex $placed 0] row]
        set left  [expr {[lindex [dict get $row rails] 0 0] - [rule metal_spacing] - $space}]
        set right [expr {[lindex [dict get $row rails] 0 2] + [rule metal_spacing] + $space}]
        if {$rows == 2} {
            set x $left
            foreach net {S DA GA} {
                pair_joiner $net [expr {$x - $stub}] $x $placed $via_over
                set x [expr {$x - $stub - $space}]
            }
            set x $right
            foreach net {S DB GB} {
                pair_joiner $net $x [expr {$x + $stub}] $placed $via_over
                set x [expr {$x + $stub + $space}]
            }
        }

        # ports on the middle of each strap, side A on the top row and
        # side B on the bottom row
        set top [lindex $placed end]
        set bottom [lindex $placed 0]
        set middle [expr {[dict get $row right] / 2}]
        set index 0
        foreach {net holder} [list DA $top DB $bottom GA $top GB $bottom S $top] {
            lassign [dict get $holder straps $net] x1 y1 x2 y2
            set y1 [expr {$y1 + [dict get $holder dy]}]
            set y2 [expr {$y2 + [dict get $holder dy]}]
            port $net m2 [on_grid [expr {$middle - 500}]] $y1 [on_grid [expr {$middle + 500}]] $y2 [incr index]
        }
        set rail [lindex [dict get $bottom row rails] 0]
        port B m1 {*}$rail [incr index]
    }
    return $name
}

# Straps of one row, in the row's own frame. Returns a dict from net to
# its m2 strap.
proc locant::pair_straps {row strips first other levels over drains gate_low gate_high strap} {
    set via_over [rule m1_via1_surround]
    set stub     [rule via1]
    set columns  [dict get $row columns]
    set x1 [lindex $columns 0 0]
    set x2 [lindex $columns end 2]
    set straps [dict create]

    # source and drain straps
    set depth [dict create S [dict get $levels S]]
    if {$over} {
        dict set depth D$first [lindex $drains 0]
        dict set depth D$other [lindex $drains 1]
    } else {
        dict set depth D$first [dict get $levels D1]
        dict set depth D$other [dict get $levels D2]
    }
    dict for {net span} $depth {
        lassign $span y1 y2
        paint m2 $x1 $y1 $x2 $y2
        dict set straps $net [list $x1 $y1 $x2 $y2]
    }
    foreach net $strips column $columns {
        lassign $column cx1 cy1 cx2 cy2
        lassign [dict get $depth $net] y1 y2
        if {$y1 < $cy1} {
            paint m1 $cx1 $y1 $cx2 $cy2
        }
        paint via1 $cx1 [expr {$y1 + $via_over}] $cx2 [expr {$y2 - $via_over}]
    }

    # gate straps above the bars, the first side's nearer the row
    set bar_top [lindex [dict get $row bar_y] 1]
    set gate_depth [dict create \
        G$first [list [expr {$bar_top + $gate_low}] [expr {$bar_top + $gate_low + $strap}]] \
        G$other [list [expr {$bar_top + $gate_high}] [expr {$bar_top + $gate_high + $strap}]]]
    set gx1 [lindex [dict get $row bars] 0 1]
    set gx2 [lindex [dict get $row bars] end 3]
    dict for {net span} $gate_depth {
        lassign $span y1 y2
        paint m2 $gx1 $y1 $gx2 $y2
        dict set straps $net [list $gx1 $y1 $gx2 $y2]
    }
    foreach bar [dict get $row bars] {
        lassign $bar net bx1 by1 bx2 by2
        lassign [dict get $gate_depth $net] y1 y2
        set sx1 [expr {$bx1 + [on_grid [expr {($bx2 - $bx1 - $stub) / 2}]]}]
        set sx2 [expr {$sx1 + $stub}]
        paint m1 $sx1 $by1 $sx2 $y2
        paint via1 $sx1 [expr {$y1 + $via_over}] $sx2 [expr {$y2 - $via_over}]
    }
    return $straps
}

# m1 joiner of one net's straps in every row, at x1..x2
proc locant::pair_joiner {net x1 x2 placed via_over} {
    set spans {}
    foreach holder $placed {
        lassign [dict get $holder straps $net] sx1 y1 sx2 y2
        set dy [dict get $holder dy]
        set y1 [expr {$y1 + $dy}]
        set y2 [expr {$y2 + $dy}]
        paint m2 [expr {min($sx1, $x1)}] $y1 [expr {max($sx2, $x2)}] $y2
        paint via1 $x1 [expr {$y1 + $via_over}] $x2 [expr {$y2 - $via_over}]
        lappend spans $y1 $y2
    }
    paint m1 $x1 [tcl::mathfunc::min {*}$spans] $x2 [tcl::mathfunc::max {*}$spans]
}
