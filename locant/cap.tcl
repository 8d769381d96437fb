# ----------------------------------------------------------------------
# cap.tcl  common-centroid array of unit MIM capacitors
# ----------------------------------------------------------------------
#
# Units stand in columns. Each column's bottom plates share one met3
# strip, and the strips are joined by met3 bars under and over the
# array, so the buses of both capacitors cross one bar each. Every
# unit of capacitor A reaches a met4 bus in the channel on its right,
# every unit of B a bus in the channel on its left, through stubs of one
# length, so no stub crosses a bus. A's buses rise to a header above the
# array and B's fall to one below it.

proc locant::cap_array {args} {
    set caller locant::cap_array
    set values [parse $caller [list \
        -w          4   um     {2 30} \
        -l          4   um     {2 30} \
        -fingers    2   count  1 \
        -mult       2   count  1 \
        -assign     {}  list   {} \
        -dummy_ring 0   choice {0 1} \
        -name       {}  name   {}] $args]
    set columns [dict get $values -fingers]
    set rows    [dict get $values -mult]
    set ring    [dict get $values -dummy_ring]
    set name    [dict get $values -name]
    set w [nm [dict get $values -w]]
    set l [nm [dict get $values -l]]

    # grid of units, dummies marked D
    set grid [cap_grid $caller $columns $rows $ring [dict get $values -assign]]
    set caps [lsort -unique [lsearch -all -inline -not [concat {*}$grid] D]]
    if {$name eq ""} {
        set name [string map {. p} "cap_w[dict get $values -w]_l[dict get $values -l]_f${columns}_m${rows}_r${ring}"]
    }

    # sizes, nm
    set margin   [rule m3_capm_surround]
    set gap      [rule capm_spacing]
    set inset    [rule capm_contact_inset]
    set via      [rule via3]
    set to_via   [rule capm_to_via3]
    set m4_over  [rule m4_via3_surround]
    set bus      500
    set stub     500
    set bus_gap  1000
    set between  [expr {max([rule m4_wide_spacing], [rule m4_width]) + 200}]
    set channel  [expr {max(2 * $bus_gap + 2 * $bus + $between, [rule capm_to_metal3] - $margin)}]
    set strip    [expr {$w + 2 * $margin}]
    set pitch_x  [expr {$strip + $channel}]
    set pitch_y  [expr {$l + $gap}]
    set bottom   [expr {-$gap}]
    set top      [expr {($rows - 1) * $pitch_y + $l + $gap}]
    set bar      500

    draw_cell $caller $name {
        # bottom-plate strips and the bars that join them
        for {set column 0} {$column < $columns} {incr column} {
            set x1 [expr {$column * $pitch_x}]
            paint m3 $x1 [expr {$bottom - $bar}] [expr {$x1 + $strip}] [expr {$top + $bar}]
        }
        set right [expr {($columns - 1) * $pitch_x + $strip}]
        paint m3 0 [expr {$bottom - $bar}] $right $bottom
        paint m3 0 $top $right [expr {$top + $bar}]

        # units, top plates and stubs
        set spans [dict create]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set cap [lindex $grid $row $column]
                set x1 [expr {$column * $pitch_x + $margin}]
                set y1 [expr {$row * $pitch_y}]
                set x2 [expr {$x1 + $w}]
                set y2 [expr {$y1 + $l}]
                paint mimcap $x1 $y1 $x2 $y2
                paint mimcc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
                paint m4 [expr {$x1 + $inset - $m4_over}] [expr {$y1 + $inset - $m4_over}] \
                         [expr {$x2 - $inset + $m4_over}] [expr {$y2 - $inset + $m4_over}]

                # dummy: top plate down to the strip through via3 under the unit
                if {$cap eq "D"} {
                    set vx [on_grid [expr {($x1 + $x2 - $via) / 2}]]
                    set vy2 [expr {$y1 - $to_via}]
                    paint via3 $vx [expr {$vy2 - $via}] [expr {$vx + $via}] $vy2
                    paint m4 [expr {$vx - $m4_over}] [expr {$vy2 - $via - $m4_over}] \
                             [expr {$vx + $via + $m4_over}] [expr {$y1 + $inset}]
                    continue
                }

                set sy1 [on_grid [expr {($y1 + $y2 - $stub) / 2}]]
                set sy2 [expr {$sy1 + $stub}]
                if {$cap eq [lindex $caps 0]} {
                    set bx1 [expr {$x2 + $margin + $bus_gap}]
                    paint m4 [expr {$x2 - $inset}] $sy1 [expr {$bx1 + $bus}] $sy2
                } else {
                    set bx1 [expr {$x1 - $margin - $bus_gap - $bus}]
                    paint m4 $bx1 $sy1 [expr {$x1 + $inset}] $sy2
                }
                dict lappend spans [list $cap $bx1] $sy1 $sy2
            }
        }

        # buses to the headers, A's up and B's down
        set header_gap 1000
        set a_header [list [expr {$top + $bar + $header_gap}] [expr {$top + $bar + $header_gap + $bus}]]
        set b_header [list [expr {$bottom - $bar - $header_gap - $bus}] [expr {$bottom - $bar - $header_gap}]]
        set ends [dict create]
        dict for {key span} $spans {
            lassign $key cap bx1
            set bx2 [expr {$bx1 + $bus}]
            if {$cap eq [lindex $caps 0]} {
                paint m4 $bx1 [tcl::mathfunc::min {*}$span] $bx2 [lindex $a_header 1]
            } else {
                paint m4 $bx1 [lindex $b_header 0] $bx2 [tcl::mathfunc::max {*}$span]
            }
            dict lappend ends $cap $bx1 $bx2
        }
        set index 0
        foreach cap $caps header [lrange [list $a_header $b_header] 0 [llength $caps]-1] {
            set xs [dict get $ends $cap]
            set hx1 [tcl::mathfunc::min {*}$xs]
            set hx2 [tcl::mathfunc::max {*}$xs]
            paint m4 $hx1 {*}[lindex $header 0] $hx2 [lindex $header 1]
            port $cap m4 $hx1 [lindex $header 0] $hx2 [lindex $header 1] [incr index]
        }
        port BOT m3 0 [expr {$bottom - $bar}] $right $bottom [incr index]
    }
    return $name
}

# Rows of capacitor names, bottom row first, D for a dummy. Every
# capacitor takes whole sets of units that map onto each other under the
# two mirrorings of the array, so its centroid is the centre and its
# units share few surroundings. Where no split into such sets exists,
# units are taken in pairs point-symmetric about the centre.
proc locant::cap_grid {caller columns rows ring assign} {
    if {[llength $assign] % 2 || ![llength $assign]} {
        error "$caller: -assign {$assign} is out of range (allowed: capacitor names and counts, as {A 4 B 12})"
    }
    set counts [dict create]
    foreach {cap count} $assign {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cap] || $cap in {D BOT} || [dict exists $counts $cap]} {
            error "$caller: -assign capacitor $cap is out of range (allowed: one or two distinct names of letters, digits and _, not D or BOT)"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "$caller: -assign count $count of $cap is out of range (allowed: an integer, 1 or more)"
        }
        dict set counts $cap $count
    }
    if {[dict size $counts] > 2} {
        error "$caller: -assign {$assign} names [dict size $counts] capacitors (allowed: one or two)"
    }

    # interior of the array
    if {$ring && ($columns < 3 || $rows < 3)} {
        error "$caller: -dummy_ring 1 needs at least 3 columns and 3 rows (given $columns x $rows)"
    }
    set inner_columns [expr {$columns - 2 * $ring}]
    set inner_rows    [expr {$rows - 2 * $ring}]
    set units [expr {$inner_columns * $inner_rows}]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total != $units} {
        set array "a $inner_columns x $inner_rows array"
        if {$ring} {
            set array "$array inside the dummy ring"
        }
        error "$caller: -assign {$assign} gives [plural $total unit] (allowed: exactly the $units units of $array)"
    }

    # sets of units under both mirrorings, innermost first
    set sets [dict create]
    for {set row 0} {$row < $inner_rows} {incr row} {
        for {set column 0} {$column < $inner_columns} {incr column} {
            set key [list [expr {min($column, $inner_columns - 1 - $column)}] \
                          [expr {min($row, $inner_rows - 1 - $row)}]]
            dict lappend sets $key [list $column $row]
        }
    }
    set order [lsort -command [list locant::cap_outward $inner_columns $inner_rows] [dict keys $sets]]
    set members [lmap key $order {dict get $sets $key}]

    set placed [cap_split $members $counts $inner_columns $inner_rows $ring]
    if {$placed eq ""} {
        set placed [cap_pairs $caller $inner_columns $inner_rows $counts]
    }

    set grid [lrepeat $rows [lrepeat $columns D]]
    dict for {cap cells} $placed {
        foreach cell $cells {
            lassign $cell column row
            lset grid [expr {$row + $ring}] [expr {$column + $ring}] $cap
        }
    }
    return $grid
}

# Sets nearer the centre first
proc locant::cap_outward {columns rows a b} {
    set da [expr {hypot(($columns - 1) / 2.0 - [lindex $a 0], ($rows - 1) / 2.0 - [lindex $a 1])}]
    set db [expr {hypot(($columns - 1) / 2.0 - [lindex $b 0], ($rows - 1) / 2.0 - [lindex $b 1])}]
    if {abs($da - $db) > 1e-9} {
        return [expr {$da < $db ? -1 : 1}]
    }
    return [expr {[lindex $a 0] - [lindex $b 0]}]
}

# Whole sets for every capacitor. With a dummy ring, the smaller
# capacitor takes the sets whose sides against the dummies, counted apart
# above and below and left and right, come nearest its share, because a
# dummy's top plate is on BOT and couples to its neighbours. Ties go to
# the sets nearer the centre. Returns cap -> units, or "" when no split
# into whole sets gives the counts.
proc locant::cap_split {members counts columns rows ring} {
    set caps [lsort -command [list locant::cap_by_count $counts] [dict keys $counts]]
    if {[llength $caps] == 1} {
        return [dict create [lindex $caps 0] [concat {*}$members]]
    }
    lassign $caps small large
    set need [dict get $counts $small]

    # sides against the dummies of each set
    set sides {}
    set total_v 0
    set total_h 0
    foreach set $members {
        set v 0
        set h 0
        if {$ring} {
            foreach cell $set {
                lassign $cell column row
                incr v [expr {($row == 0) + ($row == $rows - 1)}]
                incr h [expr {($column == 0) + ($column == $columns - 1)}]
            }
        }
        lappend sides [list $v $h]
        incr total_v $v
        incr total_h $h
    }

    # reachable (count, v, h), first found kept
    set states [dict create {0 0 0} {}]
    foreach set $members side $sides number [lsearch -all $members *] {
        lassign $side v h
        dict for {state chosen} $states {
            lassign $state count sv sh
            set next [list [expr {$count + [llength $set]}] [expr {$sv + $v}] [expr {$sh + $h}]]
            if {[lindex $next 0] <= $need && ![dict exists $states $next]} {
                dict set states $next [concat $chosen $number]
            }
        }
    }

    set units [expr {$columns * $rows}]
    set best ""
    dict for {state chosen} $states {
        lassign $state count sv sh
        if {$count != $need} {
            continue
        }
        set miss [expr {abs($sv - $need * $total_v / double($units)) + abs($sh - $need * $total_h / double($units))}]
        if {$best eq "" || $miss < $best_miss - 1e-9} {
            set best $chosen
            set best_miss $miss
        }
    }
    if {$best eq ""} {
        return ""
    }
    set taken {}
    set left {}
    foreach set $members number [lsearch -all $members *] {
        if {$number in $best} {
            lappend taken {*}$set
        } else {
            lappend left {*}$set
        }
    }
    return [dict create $small $taken $large $left]
}

proc locant::cap_by_count {counts a b} {
    set difference [expr {[dict get $counts $a] - [dict get $counts $b]}]
    return [expr {$difference ? $difference : [string compare $a $b]}]
}

# Point-symmetric pairs dealt out in turn, innermost first. A capacitor
# with an odd count takes the centre unit, which exists only when both
# sides of the array are odd.
proc locant::cap_pairs {caller columns rows counts} {
    set centre [expr {$columns % 2 && $rows % 2}]
    set odd {}
    dict for {cap count} $counts {
        if {$count % 2} {
            lappend odd $cap
        }
    }
    if {[llength $odd] > $centre} {
        error "$caller: -assign gives [join $odd { and }] an odd count, which cannot be placed common-centroid in a $columns x $rows array (allowed: even counts, and one odd count where both sides are odd)"
    }

    # each unit of the first half with its mirror image through the centre
    set pairs {}
    set units [expr {$columns * $rows}]
    for {set index 0} {2 * $index + 1 < $units} {incr index} {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        lappend pairs [list [list $column $row] [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]]
    }
    set pairs [lsort -command [list locant::cap_pair_outward $columns $rows] $pairs]

    set placed [dict create]
    set given [dict map {cap count} $counts {expr 0}]
    if {[llength $odd]} {
        dict set placed $odd [list [list [expr {$columns / 2}] [expr {$rows / 2}]]]
    }
    set total [llength $pairs]
    set number 0
    foreach pair $pairs {
        incr number
        set best ""
        dict for {cap count} $counts {
            set share [expr {($count / 2) * $number / double($total) - [dict get $given $cap]}]
            if {$best eq "" || $share > $best_share} {
                set best $cap
                set best_share $share
            }
        }
        dict incr given $best
        dict lappend placed $best {*}$pair
    }
    return $placed
}

proc locant::cap_pair_outward {columns rows a b} {
    return [cap_outward $columns $rows [lindex $a 0] [lindex $b 0]]
}
