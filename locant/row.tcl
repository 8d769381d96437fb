# ----------------------------------------------------------------------
# row.tcl  finger-row engine for thick-oxide MOS rows
# ----------------------------------------------------------------------
#
# A row is one strip of diffusion crossed by vertical gates. Strip i lies
# left of gate i, and each strip carries a contact column, local
# interconnect, mcon and a met1 column. All lengths are in nm, with the
# bottom edge of the diffusion at y = 0 and its left edge at x = 0.

namespace eval locant {
    variable layers [dict create \
        n {diff mvndiff gate mvnfet contact mvndc tap mvpsd tapcontact mvpsc well {}} \
        p {diff mvpdiff gate mvpfet contact mvpdc tap mvnsd tapcontact mvnsc well nwell}]
}

# Gates of one net in a run share a poly-contact bar. A bar whose net is
# also the net of the strip just outside the run (a dummy tied to its
# outer source) is joined to that strip in local interconnect. Every other
# bar gets a met1 strap, and the strips of the same net under the bar are
# raised in met1 to meet it (a diode connection). The top tap sits at
# least ABOVE nm over the poly-contact bars, to leave room for straps.
proc locant::draw_row {type w l strips gates below {above 0}} {
    variable layers
    set layer [dict get $layers $type]
    if {[llength $strips] != [llength $gates] + 1} {
        error "locant: a row of [llength $gates] gates needs [expr {[llength $gates] + 1}] strips"
    }

    # rule values
    set contact      [rule contact]
    set half         [expr {$contact / 2}]
    set strip        [expr {max(2 * [rule gate_to_diffcont], [rule diff_extension], [rule poly_spacing])}]
    set inset        [rule diff_surround]
    set li_over      [rule li_surround]
    set li_space     [rule li_spacing]
    set m1_over      [rule m1_mcon_surround]
    set m1_space     [rule metal_spacing]
    set tap_over     [rule tap_surround]
    set well_over    [expr {max([rule mv_well_enclosure], [rule mv_ntap_enclosure])}]
    set column       [rule via1]

    # x positions
    set pitch [expr {$strip + $l}]
    set strip_x {}
    set gate_left {}
    set gate_x {}
    for {set i 0} {$i < [llength $strips]} {incr i} {
        lappend strip_x [on_grid [expr {$i * $pitch + $strip / 2}]]
        if {$i < [llength $gates]} {
            set x1 [expr {$i * $pitch + $strip}]
            lappend gate_left $x1
            lappend gate_x [on_grid [expr {$x1 + $l / 2}]]
        }
    }
    set right [expr {[llength $strips] * $strip + [llength $gates] * $l}]

    # y positions above the row
    set levels [row_levels $w $above]
    dict with levels {}

    # diffusion and gates
    paint [dict get $layer diff] 0 0 $right $w
    foreach x1 $gate_left {
        set x2 [expr {$x1 + $l}]
        paint [dict get $layer gate] $x1 0 $x2 $w
        paint poly $x1 [expr {-[rule gate_extension]}] $x2 0
        paint poly $x1 $w $x2 $poly_top
    }

    # strip columns
    set m1_columns {}
    foreach x $strip_x {
        paint li [expr {$x - $half}] [expr {$inset - $li_over}] [expr {$x + $half}] $li_top
        lappend m1_columns [list [expr {$x - $column / 2}] 0 [expr {$x + $column / 2}] $w]
    }

    # gate bars
    set bars {}
    set first 0
    while {$first < [llength $gates]} {
        set net [lindex $gates $first]
        set last $first
        while {$last + 1 < [llength $gates] && [lindex $gates [expr {$last + 1}]] eq $net} {
            incr last
        }
        set x1 [expr {[lindex $gate_x $first] - $half - $li_over}]
        set x2 [expr {[lindex $gate_x $last] + $half + $li_over}]
        set outer {}
        if {$first == 0 && [lindex $strips 0] eq $net} {
            set outer 0
        } elseif {$last == [llength $gates] - 1 && [lindex $strips end] eq $net} {
            set outer [expr {$last + 1}]
        }
        if {$outer ne ""} {
            set x [lindex $strip_x $outer]
            set x1 [expr {min($x1, $x - $half)}]
            set x2 [expr {max($x2, $x + $half)}]
            paint li [expr {$x - $half}] $li_top [expr {$x + $half}] $bar_li_top
            paint li $x1 [expr {$bar_bottom - $li_over}] $x2 $bar_li_top
        } else {
            paint li $x1 [expr {$bar_bottom - $li_over}] $x2 $bar_li_top
            set m1 [list [expr {$x1 + $li_over - $m1_over}] [expr {$bar_bottom - $m1_over}] \
                         [expr {$x2 - $li_over + $m1_over}] [expr {$bar_top + $m1_over}]]
            paint m1 {*}$m1
            lappend bars [list $net {*}$m1]
            for {set i $first} {$i <= $last + 1} {incr i} {
                if {[lindex $strips $i] eq $net} {
                    lset m1_columns $i 3 [lindex $m1 3]
                }
            }
        }
        foreach x [lrange $gate_x $first $last] {
            paint pc [expr {$x - $half}] $bar_bottom [expr {$x + $half}] $bar_top
        }
        if {$outer eq ""} {
            mcon [expr {[lindex $gate_x $first] - $half}] $bar_bottom \
                 [expr {[lindex $gate_x $last] + $half}] $bar_top
        }
        set first [expr {$last + 1}]
    }

    # strip contacts, after the local interconnect they sit in
    foreach x $strip_x column $m1_columns {
        paint m1 {*}$column
        paint [dict get $layer contact] [expr {$x - $half}] $inset [expr {$x + $half}] [expr {$w - $inset}]
        mcon [expr {$x - $half}] $inset [expr {$x + $half}] [expr {$w - $inset}]
    }

    # body taps, rails and the verticals that join them
    set vertical  400
    set rail_gap  [expr {2 * $m1_space}]
    set left_v    [list [expr {-$rail_gap - $vertical}] [expr {-$rail_gap}]]
    set right_v   [list [expr {$right + $rail_gap}] [expr {$right + $rail_gap + $vertical}]]
    set tap_x1    [expr {[lindex $left_v 0] - $tap_over}]
    set tap_x2    [expr {[lindex $right_v 1] + $tap_over}]
    set rails {}
    set taps {}
    foreach y1 [list [expr {-$below - $tap_height}] $top_tap] {
        set y2 [expr {$y1 + $tap_height}]
        lappend taps [list $y1 $y2]
        set c1 [expr {$y1 + $tap_over}]
        set c2 [expr {$y2 - $tap_over}]
        paint [dict get $layer tap] $tap_x1 $y1 $tap_x2 $y2
        paint li [expr {$tap_x1 + $tap_over - $li_over}] [expr {$c1 - $li_over}] \
                 [expr {$tap_x2 - $tap_over + $li_over}] [expr {$c2 + $li_over}]
        set rail [list [expr {$tap_x1 + $tap_over - $m1_over}] [expr {$c1 - $m1_over}] \
                       [expr {$tap_x2 - $tap_over + $m1_over}] [expr {$c2 + $m1_over}]]
        paint m1 {*}$rail
        lappend rails $rail
        paint [dict get $layer tapcontact] [expr {$tap_x1 + $tap_over}] $c1 [expr {$tap_x2 - $tap_over}] $c2
        mcon [expr {$tap_x1 + $tap_over}] $c1 [expr {$tap_x2 - $tap_over}] $c2
    }
    set verticals {}
    foreach span [list $left_v $right_v] {
        set rect [list [lindex $span 0] [lindex $rails 0 1] [lindex $span 1] [lindex $rails 1 3]]
        paint m1 {*}$rect
        lappend verticals $rect
    }

    # n-well of a PMOS row
    set outline [list [expr {$tap_x1}] [expr {-$below - $tap_height}] $tap_x2 [expr {$top_tap + $tap_height}]]
    if {[dict get $layer well] ne ""} {
        paint nwell [expr {$tap_x1 - $well_over}] [expr {-$below - $tap_height - $well_over}] \
                    [expr {$tap_x2 + $well_over}] [expr {$top_tap + $tap_height + $well_over}]
    }

    return [dict create strip_x $strip_x gate_x $gate_x columns $m1_columns bars $bars \
                rails $rails verticals $verticals right $right outline $outline \
                column_width $column taps $taps bar_y [list $bar_bottom $bar_top]]
}

# Heights above the row's diffusion, nm
proc locant::row_levels {w {above 0}} {
    set contact    [rule contact]
    set li_over    [rule li_surround]
    set li_space   [rule li_spacing]
    set tap_over   [rule tap_surround]
    set li_top     [expr {$w - [rule diff_surround] + $li_over}]
    set bar_bottom [expr {max($li_top + $li_space + $li_over, $w + [rule polycont_to_pdiff])}]
    set bar_top    [expr {$bar_bottom + $contact}]
    set bar_li_top [expr {$bar_top + $li_over}]
    set top_tap    [expr {max($bar_li_top + $li_space - ($tap_over - $li_over),
                              $w + [rule mv_ndiff_to_ptap], $bar_top + $above)}]
    return [dict create li_top $li_top bar_bottom $bar_bottom bar_top $bar_top \
                poly_top [expr {$bar_top + [rule poly_surround]}] bar_li_top $bar_li_top \
                top_tap $top_tap tap_height [expr {$contact + 2 * $tap_over}]]
}

# Refuses a finger width that puts the middle of the diffusion out of
# reach of both rows of tap contacts. The kit's Magic deck measures the
# reach from the centre line of the tap contacts. Every level above the
# row grows with w, so the widest allowed finger follows from one call.
proc locant::check_tap_reach {caller type w below above} {
    set reach [rule [expr {$type eq "n" ? "ndiff_tap_reach" : "pdiff_tap_reach"}]]
    set over [expr {[dict get [row_levels $w $above] top_tap] - $w}]
    set inside [expr {[rule tap_surround] + [rule contact] / 2}]
    set widest [expr {2 * ($reach - $inside) - $below - $over}]
    if {$w > $widest} {
        error "$caller: -w [format %g [expr {$w / 1000.0}]] is out of range (allowed: [format %g [rule_um mv_gate_width]] um to [format %g [expr {$widest / 1000.0}]] um)"
    }
}

# Down to the manufacturing grid. A gate of an odd number of grid steps
# has its contacts a half step off centre.
proc locant::on_grid {value} {
    set grid [rule grid]
    return [expr {$value - $value % $grid}]
}

# ----------------------------------------------------------------------
# Straps under a row
# ----------------------------------------------------------------------

# m2 strap levels under the row, nearest first, as {y1 y2} each, and the
# depth that they take below the diffusion
proc locant::strap_levels {count} {
    set gap   300
    set strap 500
    set space 300
    set levels {}
    set y [expr {-$gap}]
    for {set i 0} {$i < $count} {incr i} {
        lappend levels [list [expr {$y - $strap}] $y]
        set y [expr {$y - $strap - $space}]
    }
    return [list $levels [expr {-$y}]]
}

# Drain straps in the order of nets and the source strap S below them,
# each column joined to its own strap by via1. The source strap spans the
# tap verticals when the body is S, so the taps tie the body to the
# source. Returns a dict from net to its strap.
proc locant::draw_straps {row strips nets levels body} {
    set via_over [rule m1_via1_surround]
    set columns  [dict get $row columns]
    set depth    [dict create]
    foreach net [concat $nets S] level $levels {
        dict set depth $net $level
    }

    # columns down to their straps
    set reach [dict create]
    foreach net $strips column $columns {
        if {![dict exists $depth $net]} {
            continue
        }
        lassign $column x1 y1 x2 y2
        paint m1 $x1 [lindex [dict get $depth $net] 0] $x2 $y2
        dict lappend reach $net $x1 $x2
    }

    set straps [dict create]
    foreach net $nets {
        set xs [dict get $reach $net]
        dict set straps $net [list [expr {min(0, [tcl::mathfunc::min {*}$xs] - 200)}] \
            [lindex [dict get $depth $net] 0] \
            [expr {max([dict get $row right], [tcl::mathfunc::max {*}$xs] + 200)}] \
            [lindex [dict get $depth $net] 1]]
    }
    lassign [dict get $depth S] y1 y2
    if {$body eq "S"} {
        set verticals [dict get $row verticals]
        dict set straps S [list [lindex $verticals 0 0] $y1 [lindex $verticals 1 2] $y2]
    } else {
        set first [dict get $straps [lindex $nets 0]]
        dict set straps S [list [lindex $first 0] $y1 [lindex $first 2] $y2]
    }
    dict for {net strap} $straps {
        paint m2 {*}$strap
    }

    # vias where a column meets its own strap
    foreach net $strips column $columns {
        if {![dict exists $depth $net]} {
            continue
        }
        lassign $column x1 y1 x2 y2
        lassign [dict get $depth $net] sy1 sy2
        paint via1 $x1 [expr {$sy1 + $via_over}] $x2 [expr {$sy2 - $via_over}]
    }
    if {$body eq "S"} {
        lassign [dict get $depth S] sy1 sy2
        foreach vertical [dict get $row verticals] {
            lassign $vertical x1 y1 x2 y2
            paint via1 $x1 [expr {$sy1 + $via_over}] $x2 [expr {$sy2 - $via_over}]
        }
    }
    return $straps
}

# mcon over local interconnect and met1 already painted
proc locant::mcon {x1 y1 x2 y2} {
    paint mcon $x1 $y1 $x2 $y2
}
