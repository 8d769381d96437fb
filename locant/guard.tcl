# ----------------------------------------------------------------------
# guard.tcl  guard rings with n-well or deep n-well moat
# ----------------------------------------------------------------------
#
# The opening is the rectangle 0..w by 0..l, in nm. Every ring is drawn
# round it at an offset from its edges, so offsets grow outwards.

proc locant::guard_ring {args} {
    set caller locant::guard_ring
    set values [parse $caller [list \
        -w       {}    um     [rule_um mv_gate_width] \
        -l       {}    um     [rule_um mv_gate_width] \
        -fingers 1     count  1 \
        -mult    2     choice {1 2} \
        -moat    nwell choice {nwell dnwell} \
        -inner   n     choice {n p} \
        -around  {}    name   {} \
        -name    {}    name   {}] $args]
    set fingers [dict get $values -fingers]
    set mult    [dict get $values -mult]
    set moat    [dict get $values -moat]
    set inner   [dict get $values -inner]
    set around  [dict get $values -around]
    set name    [dict get $values -name]
    if {$moat eq "dnwell" && $inner eq "p"} {
        error "$caller: -inner p is out of range with -moat dnwell (allowed: n, as a deep n-well isolates NMOS only)"
    }

    # opening, from the arguments or the enclosed cell
    set size {}
    if {$around ne ""} {
        if {$around ni [cellname list allcells]} {
            error "$caller: -around $around is out of range (allowed: a cell that exists)"
        }
        lassign [cell_box $around] x1 y1 x2 y2
        set size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    foreach option {-w -l} index {0 1} {
        set value [dict get $values $option]
        if {$value eq "" && $size eq ""} {
            error "$caller: $option has no value (allowed: [rule_um mv_gate_width] um or more, or -around a cell)"
        }
        if {$value eq ""} {
            set opening($option) [lindex $size $index]
            continue
        }
        set opening($option) [nm $value]
        if {$size ne "" && $opening($option) < [lindex $size $index]} {
            error "$caller: $option $value is out of range (allowed: at least the [format %g [expr {[lindex $size $index] / 1000.0}]] um of -around $around)"
        }
    }
    set w $opening(-w)
    set l $opening(-l)
    if {$name eq ""} {
        set name [string map {. p} "ring_${moat}_${inner}_w[expr {$w / 1000.0}]_l[expr {$l / 1000.0}]_f${fingers}_m${mult}"]
    }

    # ring widths and gaps, nm
    set tap_over  [rule tap_surround]
    set band      [expr {(2 * $fingers - 1) * [rule contact]}]
    set tap       [expr {$band + 2 * $tap_over}]
    set clearance 500
    set well_over [rule mv_ntap_enclosure]
    set well_gap  [rule mv_nwell_spacing]
    set ptap_gap  [rule mv_ntap_to_ptap]

    draw_cell $caller $name {
        set index 0
        set inside [expr {$inner eq "n" ? "p" : "n"}]

        # tap ring of the inner type, in an n-well round PMOS
        set edge $clearance
        tap_ring $inside $w $l $edge $tap TAP [incr index]
        set edge [expr {$edge + $tap}]
        if {$inner eq "p"} {
            set well [expr {$edge + $well_over}]
            paint nwell [expr {-$well}] [expr {-$well}] [expr {$w + $well}] [expr {$l + $well}]
        }

        if {$mult == 2} {
            # p+ substrate ring between the well tie and the moat
            if {$inner eq "p"} {
                set edge [expr {$edge + $ptap_gap}]
                tap_ring p $w $l $edge $tap SUB [incr index]
                set edge [expr {$edge + $tap}]
                set moat_in [expr {max($well + $well_gap, $edge + max($ptap_gap - $well_over, [rule ptap_to_nwell]))}]
            } else {
                set moat_in [expr {$edge + max($ptap_gap - $well_over, [rule ptap_to_nwell])}]
            }

            # moat: n-well ring with its n+ tap, over the deep n-well's edge
            set moat_tap [expr {$moat_in + $well_over}]
            set moat_out [expr {$moat_tap + $tap + $well_over}]
            if {$moat eq "dnwell"} {
                set deep [expr {$moat_in + [rule dnwell_nwell_inside]}]
                set moat_out [expr {max($moat_out, $deep + [rule dnwell_nwell_outside])}]
                paint dnwell [expr {-$deep}] [expr {-$deep}] [expr {$w + $deep}] [expr {$l + $deep}]
            }
            ring nwell $w $l $moat_in $moat_out
            tap_ring n $w $l $moat_tap $tap MOAT [incr index]
        }

        # enclosed cell at the centre, its ports brought up
        if {$around ne ""} {
            lassign $size width height
            place_cell $around [list $x1 $y1] [on_grid [expr {($w - $width) / 2}]] [on_grid [expr {($l - $height) / 2}]] $index
        }
    }
    return $name
}

# Bounding box of a cell in its own frame, nm
proc locant::cell_box {name} {
    set grid [rule grid]
    set open [cellname list self]
    load $name -silent
    select top cell
    set box [lmap value [box values] {expr {$value * $grid}}]
    select clear
    load $open -silent
    return $box
}

# Four sides of a ring from offset inner to offset outer
proc locant::ring {layer w l inner outer} {
    paint $layer [expr {-$outer}] [expr {-$outer}] [expr {$w + $outer}] [expr {-$inner}]
    paint $layer [expr {-$outer}] [expr {$l + $inner}] [expr {$w + $outer}] [expr {$l + $outer}]
    paint $layer [expr {-$outer}] [expr {-$inner}] [expr {-$inner}] [expr {$l + $inner}]
    paint $layer [expr {$w + $inner}] [expr {-$inner}] [expr {$w + $outer}] [expr {$l + $inner}]
}

# Tap ring of type n or p with contacts along every side, local
# interconnect and a met1 ring. Its port is a met2 pad on the middle of
# the bottom side, joined by via1.
proc locant::tap_ring {type w l inner width port index} {
    set tap_over [rule tap_surround]
    set li_over  [rule li_surround]
    set m1_over  [rule m1_mcon_surround]
    set via_over [rule m1_via1_surround]
    set via      [rule via1]
    set tap_layer     [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set contact_layer [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]

    set band_in  [expr {$inner + $tap_over}]
    set band_out [expr {$inner + $width - $tap_over}]
    ring $tap_layer $w $l $inner [expr {$inner + $width}]
    ring li $w $l [expr {$band_in - $li_over}] [expr {$band_out + $li_over}]
    ring m1 $w $l [expr {$band_in - $m1_over}] [expr {$band_out + $m1_over}]
    ring $contact_layer $w $l $band_in $band_out
    ring mcon $w $l $band_in $band_out

    # pad, with met1 widened under the via where the band is narrow
    set middle [on_grid [expr {($band_in + $band_out) / 2}]]
    set half   [expr {max(($band_out - $band_in) / 2 + $m1_over, $via / 2 + $via_over)}]
    set y1 [expr {-$middle - $half}]
    set y2 [expr {-$middle + $half}]
    set x1 [on_grid [expr {$w / 2 - 500}]]
    set x2 [expr {$x1 + 1000}]
    paint m1 $x1 $y1 $x2 $y2
    paint m2 $x1 $y1 $x2 $y2
    paint via1 [expr {$x1 + $via_over}] [expr {$y1 + $via_over}] [expr {$x2 - $via_over}] [expr {$y2 - $via_over}]
    port $port m2 $x1 $y1 $x2 $y2 $index
}

# An instance of name, whose own lower left corner is corner, placed with
# that corner at x, y, and each of its ports labelled again in the open
# cell on a copy of the port's shape. A port whose name the open cell
# already has is joined through the wells and substrate, not brought up
# twice.
proc locant::place_cell {name corner x y index} {
    set grid [rule grid]
    lassign $corner x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    set open [cellname list self]

    load $name -silent
    set ports {}
    foreach label [port_names] {
        findlabel $label
        set shape [lmap value [box values] {expr {$value * $grid}}]
        select area label
        set layer [setlabel layer]
        select clear
        lappend ports [list $label $layer $shape]
    }
    load $open -silent
    set taken [port_names]

    variable origin
    lassign $origin ox oy
    box values [expr {($x + $ox) / $grid}] [expr {($y + $oy) / $grid}] \
               [expr {($x + $ox) / $grid}] [expr {($y + $oy) / $grid}]
    getcell $name
    foreach item $ports {
        lassign $item label layer shape
        if {$label in $taken} {
            continue
        }
        lassign $shape sx1 sy1 sx2 sy2
        set shape [list [expr {$sx1 + $dx}] [expr {$sy1 + $dy}] [expr {$sx2 + $dx}] [expr {$sy2 + $dy}]]
        paint $layer {*}$shape
        port $label $layer {*}$shape [incr index]
    }
}

# Port names of the cell just loaded, in index order. Magic's port queries
# read the cell that the box is in, so the box is moved there first.
proc locant::port_names {} {
    box values 0 0 0 0
    set names {}
    set number [::magic::port first]
    while {$number >= 0} {
        lappend names [::magic::port $number name]
        set number [::magic::port $number next]
    }
    return $names
}
