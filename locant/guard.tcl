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
        -wells   ring  choice {ring own} \
        -around  {}    name   {} \
        -name    {}    name   {}] $args]
    options $values
    if {$moat eq "dnwell" && $inner eq "p"} {
        error "$caller: -inner p is out of range with -moat dnwell (allowed: n, as a deep n-well isolates NMOS only)"
    }
    if {$wells eq "own" && ($inner ne "p" || $mult != 1)} {
        error "$caller: -wells own is out of range with -inner $inner -mult $mult (allowed: only with -inner p -mult 1, a p+ ring round PMOS cells that keep their own wells)"
    }

    # opening, from the arguments or the enclosed cell
    set size {}
    if {$around ne ""} {
        if {$around ni [cellname list allcells]} {
            error "$caller: -around $around is out of range (allowed: a cell that exists)"
        }
        lassign [cell_box $around] x1 y1 x2 y2
        set size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        set inner_wells [instance_wells $around]
        set inner_deep [instance_wells $around "" dnwell]
        if {$wells eq "own"} {
            check_well_spacing $caller $around $inner_wells
        }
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

    # n-wells and deep n-wells inside, in the opening's frame
    set offset {0 0}
    set inside_wells {}
    set inside_deep {}
    set clearance 500
    if {$around ne ""} {
        set offset [list [on_grid [expr {($w - [lindex $size 0]) / 2}]] [on_grid [expr {($l - [lindex $size 1]) / 2}]]]

        # The tap ring keeps hvi_clearance from the enclosed cell, whose
        # thick-oxide taps may sit on its edge, so HVI stays 0.7 um apart
        # across the two cells.
        set clearance [expr {max($clearance, [rule hvi_clearance] - [tcl::mathfunc::min {*}$offset])}]
        set clearance [expr {$clearance + (-$clearance) % [rule grid]}]
        foreach found {inner_wells inner_deep} kept {inside_wells inside_deep} {
            foreach item [set $found] {
                lassign $item instance wx1 wy1 wx2 wy2
                lappend $kept [list [expr {$wx1 - $x1 + [lindex $offset 0]}] [expr {$wy1 - $y1 + [lindex $offset 1]}] \
                                    [expr {$wx2 - $x1 + [lindex $offset 0]}] [expr {$wy2 - $y1 + [lindex $offset 1]}]]
            }
        }
    }

    # ring widths and gaps, nm
    set tap_over  [rule tap_surround]
    set band      [expr {(2 * $fingers - 1) * [rule contact]}]
    set tap       [expr {$band + 2 * $tap_over}]
    set well_over [rule mv_ntap_enclosure]
    set well_gap  [rule mv_nwell_spacing]
    set ptap_gap  [rule mv_ntap_to_ptap]

    draw_cell $caller $name {
        set index 0
        set inside [expr {$inner eq "n" ? "p" : "n"}]

        # tap ring of the inner type, in an n-well round PMOS, or a p+
        # ring alone round PMOS cells that keep their own wells
        set edge $clearance
        if {$wells eq "own"} {
            tap_ring p $w $l $edge $tap SUB [incr index]
        } else {
            tap_ring $inside $w $l $edge $tap TAP [incr index]
        }
        set edge [expr {$edge + $tap}]
        if {$inner eq "p" && $wells eq "ring"} {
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

            # The moat is pushed out to keep nwell.8 from every n-well of
            # the enclosed cell, which the ring does not tie, and nwell.7
            # from every deep n-well of it.
            foreach boxes [list $inside_wells $inside_deep] gap [list $well_gap [rule dnwell_nwell_spacing]] {
                foreach box $boxes {
                    lassign $box wx1 wy1 wx2 wy2
                    set nearest [expr {min($wx1, $wy1, $w - $wx2, $l - $wy2)}]
                    set moat_in [expr {max($moat_in, $gap - $nearest)}]
                }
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
            place_cell $around [list $x1 $y1] {*}$offset $index
        }
    }
    return $name
}

# Well boxes in a cell, one {source x1 y1 x2 y2} for its own paint and
# one for the own paint of each cell below it at any depth, in the cell's
# frame, nm. Each box is the bounding box of one cell's own paint of the
# layer (nwell or dnwell), its source the instance of the first level
# that holds it, and instances are taken as placed unrotated.
proc locant::instance_wells {name {source ""} {layer nwell}} {
    set grid [rule grid]
    set open [cellname list self]
    load $name -silent
    # Magic's selection of an instance is lost once another cell has been
    # loaded, so every instance is read before any cell is.
    set placed {}
    foreach instance [lsort [cellname list childinst $name]] {
        select clear
        select cell $instance
        set box [lmap value [select bbox] {expr {$value * $grid}}]
        lappend placed [list $instance [instance list celldef $instance] $box]
    }
    select clear
    set wells {}
    set own [well_box $name $layer]
    if {$own ne ""} {
        lappend wells [list [expr {$source eq "" ? $name : $source}] {*}$own]
    }
    foreach item $placed {
        lassign $item instance cell box
        lassign [cell_box $cell] cx1 cy1
        set dx [expr {[lindex $box 0] - $cx1}]
        set dy [expr {[lindex $box 1] - $cy1}]
        foreach well [instance_wells $cell [expr {$source eq "" ? $instance : $source}] $layer] {
            lassign $well from x1 y1 x2 y2
            lappend wells [list $from [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    load $open -silent
    return $wells
}

# Bounding box of a cell's own paint of the layer, nm, or ""
proc locant::well_box {cell {layer nwell}} {
    set grid [rule grid]
    lassign [cell_box $cell] x1 y1 x2 y2
    load $cell -silent
    box values [expr {$x1 / $grid}] [expr {$y1 / $grid}] [expr {$x2 / $grid}] [expr {$y2 / $grid}]
    select clear
    select area $layer
    set layers [lindex [what -list] 0]
    set found [select bbox]
    select clear
    if {$layer ni $layers} {
        return ""
    }
    return [lmap value $found {expr {$value * $grid}}]
}

# Separate n-wells inside the ring must stand nwell.8 apart, as the ring
# cannot tell their nets. Wells that touch or overlap are one.
proc locant::check_well_spacing {caller around wells} {
    set least [rule mv_nwell_spacing]
    for {set i 0} {$i < [llength $wells]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $wells]} {incr j} {
            lassign [lindex $wells $i] name_a ax1 ay1 ax2 ay2
            lassign [lindex $wells $j] name_b bx1 by1 bx2 by2
            set gap_x [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
            set gap_y [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
            set gap [expr {hypot($gap_x, $gap_y)}]
            if {$gap > 0 && $gap < $least} {
                error "$caller: -around $around has the n-wells of $name_a and $name_b [format %g [expr {$gap / 1000.0}]] um apart (allowed: [format %g [rule_um mv_nwell_spacing]] um or more, nwell.8, or one well)"
            }
        }
    }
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
