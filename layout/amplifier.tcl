# ----------------------------------------------------------------------
# amplifier.tcl  group cells and floorplan of the amplifier
# ----------------------------------------------------------------------

namespace eval amplifier {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Single devices: cell, type, the sizes' name and whether the body is
    # a pin B of its own (1) or the source (0), as netlist/opamp.spice
    # writes each subcircuit
    variable devices {
        opamp_tail_cascode  p  tail_cascode  1
        opamp_pcascode      p  top_cascode   1
        opamp_ncascode      n  cascode       1
        opamp_pcas          p  pcas          0
        opamp_ncas          n  ncas          0
        opamp_pdiode        p  pdiode        0
        opamp_ndiode        n  ndiode        1
        opamp_pfloat        p  pfloat        0
        opamp_nfloat        n  nfloat        1
        opamp_pout          p  pout          0
        opamp_nout          n  nout          0
    }

    # Rows of the floorplan from north to south: the instances of the
    # schematic that each holds, as cell and instance name
    variable rows {
        1 {opamp_pair xpair}
        2 {opamp_ndiode XMD4  opamp_ndiode XMD3  opamp_ncas XMB7  opamp_nfloat XMFN  opamp_ncascode XM7
           opamp_nfloat XMABN  opamp_ncascode XM8  opamp_nmirror xnmirror}
        3 {opamp_pdiode XMD2  opamp_pdiode XMD1  opamp_pcas XMB5  opamp_top xtop  opamp_pcascode XM11
           opamp_pfloat XMFP  opamp_tail_cascode XM4  opamp_pcascode XM12  opamp_pfloat XMABP
           opamp_pmirror xpmirror}
        4 {opamp_cc xcc}
        5 {opamp_pout XMPO  opamp_nout XMNO}
    }

    # Pins on the north edge (row 0) and on the south edge (row 6)
    variable edge_pins {INP 0 INN 0 IBIAS 0 OUT 6 VDD 6 VSS 6}

    # Channel between two rows: 1.0 um a track for every signal net that
    # crosses it (a 0.5 um wire and 0.5 um of space), two supply branches
    # of 2.0 um with 1.0 um of space each, and 2.0 um between the wells
    # of the rows (nwell.8)
    variable track 1.0
    variable branch 3.0
    variable well_gap 2.0

    # Space between group cells in a row, um: the PMOS rows keep their
    # wells 2.0 um apart (nwell.8), and the NMOS row the 1.07 um between
    # thick-oxide taps of locant's hvi_clearance, rounded up
    variable cell_space {1 0 2 1.1 3 2.0 4 0 5 2.0}
}

# ----------------------------------------------------------------------
# Group cells from the sizes file
# ----------------------------------------------------------------------

# Ratios of a mirror's outputs to its reference, from the finger counts
proc amplifier::ratios {params reference outputs} {
    return [lmap output $outputs {
        format %g [expr {double([dict get $params nf_$output]) / [dict get $params nf_$reference]}]
    }]
}

# Calls of every group cell: cell -> call
proc amplifier::calls {params} {
    variable devices
    set p $params
    set calls [dict create]
    foreach {cell type reference} {opamp_nmirror n nbias opamp_pmirror p pbias} {
        lassign [dict get $::design::cells [string range $cell 6 end]] - - fixed searched
        dict set calls $cell [list mirror -type $type -w [dict get $p w_$reference] -l [dict get $p l_$reference] \
            -fingers [format %g [dict get $p nf_$reference]] -mult [ratios $p $reference [concat $fixed $searched]]]
    }
    foreach {cell name} {opamp_pair pair opamp_top top} {
        dict set calls $cell [list diff_pair -type p -w [dict get $p w_$name] -l [dict get $p l_$name] \
            -fingers [format %g [dict get $p nf_$name]] -mult 1]
    }
    foreach {cell type name body} $devices {
        set call [list device -type $type -w [dict get $p w_$name] -l [dict get $p l_$name] \
            -fingers [format %g [dict get $p nf_$name]] -mult 1]
        if {$body} {
            lappend call -body B
        }
        dict set calls $cell $call
    }
    set across [expr {int(round(sqrt([dict get $p n_cc])))}]
    dict set calls opamp_cc [list cap_array -w [dict get $p w_cc] -l [dict get $p w_cc] \
        -fingers [expr {$across + 2}] -mult [expr {$across + 2}] -dummy_ring 1 -assign [list A [format %g [dict get $p n_cc]]]]
    return $calls
}

# Draws every group cell, its name followed by suffix; a refused size
# stops with the procedure's message and leaves no cell. Returns the
# cells drawn.
proc amplifier::groups {sizes {suffix ""}} {
    set params [sizing::check_sizes $sizes]
    set drawn {}
    dict for {cell call} [calls $params] {
        if {[catch {locant::[lindex $call 0] {*}[lrange $call 1 end] -name $cell$suffix} message]} {
            foreach name $drawn {
                locant::discard $name
            }
            error "amplifier: $cell ($call) refused: $message"
        }
        lappend drawn $cell$suffix
    }
    return $drawn
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Rows of the terminals of every net of subcircuit opamp, the edge pins
# included: net -> rows
proc amplifier::net_rows {netlist} {
    variable rows
    variable edge_pins
    set row_of [dict create]
    dict for {row members} $rows {
        foreach {cell instance} $members {
            dict set row_of [string tolower $instance] $row
        }
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp {(?:^|\n)\.subckt opamp ([^\n]*)\n(.*?)\n\.ends} $text -> pins body]} {
        error "amplifier: $netlist holds no subcircuit opamp"
    }
    set found [dict create]
    foreach {pin row} $edge_pins {
        dict lappend found $pin $row
    }
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set instance [string tolower [lindex $fields 0]]
        if {![dict exists $row_of $instance]} {
            error "amplifier: instance [lindex $fields 0] of $netlist is in no row"
        }
        foreach net [lrange $fields 1 end-1] {
            dict lappend found $net [dict get $row_of $instance]
        }
    }
    dict for {net list} $found {
        dict set found $net [lsort -unique -integer $list]
    }
    return $found
}

# Signal nets that cross the channel under each row: row -> nets
proc amplifier::channel_nets {net_rows} {
    set crossing [dict create]
    foreach row {1 2 3 4} {
        set nets {}
        dict for {net list} $net_rows {
            if {$net in {VDD VSS}} {
                continue
            }
            if {[lindex $list 0] <= $row && [lindex $list end] >= $row + 1} {
                lappend nets $net
            }
        }
        dict set crossing $row [lsort $nets]
    }
    return $crossing
}

# Height of the channel under each row, um
proc amplifier::channel_heights {crossing} {
    variable track
    variable branch
    variable well_gap
    return [dict map {row nets} $crossing {
        expr {$well_gap + 2 * $branch + $track * [llength $nets]}
    }]
}

# A row cell: the instances side by side, each port brought up as
# INSTANCE_PORT. The cells' names are followed by suffix.
proc amplifier::row_cell {name members space suffix} {
    locant::draw_cell amplifier::row_cell $name {
        set x 0.0
        foreach {cell instance} $members {
            locant::place $cell$suffix $instance $x 0
            lassign [locant::cell_box $cell$suffix] x1 y1 x2 y2
            set x [expr {$x + ($x2 - $x1) / 1000.0 + $space}]
        }
        foreach {cell instance} $members {
            foreach port [dict keys [locant::cell_ports $cell$suffix]] {
                locant::pin ${instance}_$port $instance $port
            }
        }
    }
    return $name
}

# Every row with its rings, stacked from north to south and centred, in
# the block's p+ ring and n-well moat, every cell's name followed by
# suffix. Returns {cell rows heights crossing}: the block, each row's
# place, height and width, each channel's height and the nets that cross it.
proc amplifier::floorplan {netlist {suffix ""}} {
    variable rows
    variable cell_space
    set crossing [channel_nets [net_rows $netlist]]
    set heights [channel_heights $crossing]

    # the rows and their rings
    set row_cells [dict create]
    set pair [row_cell opamp_row1_core$suffix [dict get $rows 1] 0 $suffix]
    dict set row_cells 1 [locant::guard_ring -fingers 1 -mult 2 -moat nwell -inner p -around $pair -name opamp_row1$suffix]
    set nmos [row_cell opamp_row2_core$suffix [dict get $rows 2] [dict get $cell_space 2] $suffix]
    dict set row_cells 2 [locant::guard_ring -fingers 1 -mult 2 -moat dnwell -inner n -around $nmos -name opamp_row2$suffix]
    set pmos [row_cell opamp_row3_core$suffix [dict get $rows 3] [dict get $cell_space 3] $suffix]
    dict set row_cells 3 [locant::guard_ring -fingers 1 -mult 1 -inner p -wells own -around $pmos -name opamp_row3$suffix]
    dict set row_cells 4 [row_cell opamp_row4$suffix [dict get $rows 4] 0 $suffix]
    lassign [dict get $rows 5] pout_cell pout nout_cell nout
    set pout_ring [locant::guard_ring -fingers 1 -mult 1 -inner p -around $pout_cell$suffix -name opamp_row5_pout$suffix]
    set nout_ring [locant::guard_ring -fingers 1 -mult 1 -inner n -around $nout_cell$suffix -name opamp_row5_nout$suffix]
    dict set row_cells 5 [locant::place_row -space [dict get $cell_space 5] -cells [list $pout_ring $nout_ring] \
        -ports [list [list TAP ${pout}_TAP D ${pout}_D G ${pout}_G S ${pout}_S] \
                     [list TAP ${nout}_TAP D ${nout}_D G ${nout}_G S ${nout}_S]] -name opamp_row5$suffix]

    # rows stacked, south first, centred on the widest
    set widest 0
    dict for {row cell} $row_cells {
        lassign [locant::cell_box $cell] x1 y1 x2 y2
        set widest [expr {max($widest, $x2 - $x1)}]
    }
    locant::draw_cell amplifier::floorplan opamp_rows$suffix {
        set y 0.0
        set index 0
        foreach row {5 4 3 2 1} {
            set cell [dict get $row_cells $row]
            lassign [locant::cell_box $cell] x1 y1 x2 y2
            set x [expr {($widest - ($x2 - $x1)) / 2000.0}]
            set x [expr {round($x * 200) / 200.0}]
            if {$row < 5} {
                set y [expr {$y + [dict get $heights $row]}]
            }
            set renames {}
            foreach ring {TAP SUB MOAT} {
                lappend renames $ring row${row}_$ring
            }
            locant::place_cell $cell [list $x1 $y1] [locant::nm $x] [locant::nm $y] $index $renames error
            set index [llength [locant::port_names]]
            dict set placed $row [list $y [expr {($y2 - $y1) / 1000.0}] [expr {($x2 - $x1) / 1000.0}]]
            set y [expr {$y + ($y2 - $y1) / 1000.0}]
        }
    }
    set block [locant::guard_ring -fingers 1 -mult 2 -moat nwell -inner n -around opamp_rows$suffix -name opamp_floorplan$suffix]
    return [list $block $placed $heights $crossing]
}

# ----------------------------------------------------------------------
# Wiring of the top cell
# ----------------------------------------------------------------------
#
# Every connection of subcircuit opamp, named here. Wires run on met3
# along the channels between rows (tracks) and on met4 across them
# (drops from a track to a port), as section 4.4 of Locant architecture
# sets out; the group cells use met1 and met2 only. A terminal is a port
# of the floorplan, optionally followed by
#   along D   a run on the port's own strap to D um from its label's
#             centre, where the drop starts (labels that stand one above
#             the other in a narrow column, as in a pair or at a ring)
#   near D    the drop taken as near as it can be to D um from the centre
# or south, the OUT pin on the south edge between the output stage's
# rings.
# A net's track lies in each channel listed (channel k is under row k);
# a net in two channels is joined by a riser beside the cap array, on
# its east or west side.

namespace eval amplifier {
    # net  channels  riser  terminals
    variable signals {
        fold_m   1  -     {{xpair_DB along -2.96} {xnmirror_OUT5 near 33} XM7_S}
        tail     2  -     {{xpair_S along -1.16} {xpair_B near 1.1} {row1_TAP along -3.86} XM4_D}
        fold_out 2  -     {{xpair_DA along -2.06} {xnmirror_OUT4 near 30.5} XM8_S xcc_A}
        pbias    2  -     {xnmirror_OUT1 xpmirror_IN}
        pcas     2  -     {xnmirror_OUT2 XMB5_D XMB5_G XM4_G XM11_G XM12_G}
        vab_p    2  -     {xnmirror_OUT3 XMFP_G XMABP_G XMD2_D XMD2_G}
        ncas     2  -     {xpmirror_OUT1 XMB7_D XMB7_G XM7_G XM8_G}
        vab_n    2  -     {xpmirror_OUT2 XMFN_G XMABN_G XMD4_D XMD4_G}
        m_bot    2  -     {XM7_D XMFN_S XMFP_D}
        m_top    2  -     {{xtop_GA along -2.8} xtop_GB XM11_D XMFP_S XMFN_D}
        sn1      2  -     {XMD3_D XMD3_G XMD4_S}
        gn       {2 4} east {XM8_D XMABN_S XMABP_D XMNO_G}
        gp       {2 4} west {XM12_D XMABP_S XMABN_D XMPO_G}
        tail_d   3  -     {xpmirror_OUT3 XM4_S}
        top_m    3  -     {{xtop_DA along -5.8} XM11_S}
        top_out  3  -     {{xtop_DB along -3.8} XM12_S}
        sd1      3  -     {XMD1_D XMD1_G XMD2_S}
        OUT      4  -     {XMPO_D XMNO_D xcc_BOT south}
    }

    # Pins on the north edge, each a drop from the edge to its port
    variable north_pins {
        IBIAS {xnmirror_IN near -20}
        INP   {xpair_GA along -1.66}
        INN   {xpair_GB along 1.64}
    }

    # Supply branches of the first stage and bias: channel, net and the
    # terminals that each feeds. VDD comes from its trunk on the west
    # edge and VSS from its trunk on the east edge.
    variable branches {
        1 VSS {{row1_SUB along 2.94}}
        1 VDD {row1_MOAT}
        2 VSS {{xnmirror_S near 20} XMB7_S XM7_B XM8_B XMFN_B XMABN_B XMD3_S XMD3_B XMD4_B {row2_TAP along 2.64}}
        2 VDD {row2_MOAT}
        3 VSS {row3_SUB}
        3 VDD {{xpmirror_S near -60} XM4_B XMB5_S xtop_S xtop_B XM11_B XM12_B XMD1_S}
    }

    # The output stage's own supply: each terminal joins the trunk of its
    # net beside row 5 on a straight wire
    variable output_supply {
        VDD {XMPO_S XMPO_TAP}
        VSS {XMNO_S XMNO_TAP}
    }

    # Order of the tracks in each channel, north to south; a supply
    # branch takes 3.0 um (2.0 um of metal), a signal 1.0 um
    variable channel_order {
        1 {VSS VDD fold_m}
        2 {VDD VSS sn1 vab_n ncas fold_out tail m_bot gn pbias gp vab_p m_top pcas}
        3 {tail_d top_m top_out sd1 VSS VDD}
        4 {gn gp OUT}
    }

    # Rail shields: net, the rail that it follows, and the stretches of
    # its route laid over a strip of that rail one layer down (track K,
    # its met3 track in channel K; riser, its met4 riser where it crosses
    # no track of another net). None is adopted. Variant (a) of the
    # floorplan study (Study: supply rejection of the floorplan, sections
    # 2 and 3) shields gp, top_out, m_bot and fold_m: PSRR from VDD gains
    # 1.9 dB at 10 kHz at tt, a row 24 dB over its limit without them, and
    # the phase margin at ff_cold, the binding row with the least margin,
    # loses 1.4 degrees.
    variable shields {}

    # Wire widths and the space kept between wires of different nets
    # (met3.2 and met4.2 are 0.3 um), nm
    variable signal_width 300
    variable supply_width 2000
    variable pad 520
    variable space 300

    # shapes planned so far, {layer net x1 y1 x2 y2} each, nm
    variable taken {}
}

# Centre of a floorplan port on the manufacturing grid, nm, and its shape
proc amplifier::port_at {placed port} {
    lassign [locant::port_shape $placed amplifier::top xfloor $port] layer x1 y1 x2 y2
    return [list [locant::metal $layer] $x1 $y1 $x2 $y2 \
        [locant::on_grid [expr {($x1 + $x2) / 2}]] [locant::on_grid [expr {($y1 + $y2) / 2}]]]
}

# um string of a value in nm
proc amplifier::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# 1 when a rectangle on layer keeps the space from every shape already
# planned: a shape of another net must stand the space apart, and one of
# the same net must either stand apart or touch it, and a via pad may
# touch another only where the two are one (two vias that close would be
# nearer than via2.2 or via3.2 allow)
proc amplifier::is_free {layer net rect} {
    variable taken
    variable space
    variable pad
    variable blocker
    lassign $rect x1 y1 x2 y2
    set is_pad [expr {$x2 - $x1 == $pad && $y2 - $y1 == $pad}]
    foreach shape $taken {
        lassign $shape other_layer other_net ox1 oy1 ox2 oy2
        if {$other_layer ne $layer} {
            continue
        }
        if {!($x1 < $ox2 + $space && $ox1 < $x2 + $space && $y1 < $oy2 + $space && $oy1 < $y2 + $space)} {
            continue
        }
        set touch [expr {$x1 <= $ox2 && $ox1 <= $x2 && $y1 <= $oy2 && $oy1 <= $y2}]
        set both_pads [expr {$is_pad && $ox2 - $ox1 == $pad && $oy2 - $oy1 == $pad}]
        if {$other_net ne $net || !$touch || ($both_pads && [list $x1 $y1] ne [list $ox1 $oy1])} {
            set blocker "$layer of net $other_net at ([um $ox1], [um $oy1]) to ([um $ox2], [um $oy2]) um"
            return 0
        }
    }
    return 1
}

proc amplifier::take {layer net rect} {
    variable taken
    lappend taken [list $layer $net {*}$rect]
}

# Shapes of a met4 drop at x from y_a to y_b with a via stack at each
# end: {layer rect} pairs
proc amplifier::drop_shapes {x y_a y_b} {
    variable pad
    set half [expr {$pad / 2}]
    set low [expr {min($y_a, $y_b)}]
    set high [expr {max($y_a, $y_b)}]
    return [list m4 [list [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]] \
                 m3 [list [expr {$x - $half}] [expr {$y_a - $half}] [expr {$x + $half}] [expr {$y_a + $half}]] \
                 m3 [list [expr {$x - $half}] [expr {$y_b - $half}] [expr {$x + $half}] [expr {$y_b + $half}]]]
}

# The x of a drop of net from y_a to y_b: the first free place among the
# candidates, nearest to prefer first, between x1 and x2
proc amplifier::free_x {net x1 x2 prefer y_a y_b what} {
    set step 50
    set prefer [locant::on_grid [expr {max($x1, min($x2, $prefer))}]]
    set reach [expr {max($prefer - $x1, $x2 - $prefer)}]
    for {set offset 0} {$offset <= $reach} {incr offset $step} {
        foreach x [list [expr {$prefer - $offset}] [expr {$prefer + $offset}]] {
            if {$x < $x1 || $x > $x2} {
                continue
            }
            set free 1
            foreach {layer rect} [drop_shapes $x $y_a $y_b] {
                if {![is_free $layer $net $rect]} {
                    set free 0
                    break
                }
            }
            if {$free} {
                return $x
            }
        }
    }
    set near {}
    variable blocker
    for {set x $x1} {$x <= $x2} {incr x 250} {
        foreach {layer rect} [drop_shapes $x $y_a $y_b] {
            if {![is_free $layer $net $rect] && $blocker ni $near} {
                lappend near $blocker
            }
        }
    }
    error "amplifier: no free place for $what of net $net between [um $x1] and [um $x2] um; in the way: [join $near {; }]"
}

# Row of a floorplan port, from its instance or ring name
proc amplifier::row_of_port {port} {
    variable rows
    if {[regexp {^row([1-5])_} $port -> row]} {
        return $row
    }
    dict for {row members} $rows {
        foreach {cell instance} $members {
            if {[string match ${instance}_* $port]} {
                return $row
            }
        }
    }
    error "amplifier: port $port is in no row"
}

# A terminal as {port mode offset}: mode is along, near or ""
proc amplifier::terminal {spec} {
    lassign $spec port mode offset
    if {$mode ni {"" along near} || ($mode ne "" && ![string is double -strict $offset])} {
        error "amplifier: terminal {$spec} is out of range (allowed: PORT, PORT along D or PORT near D)"
    }
    return [list $port $mode [expr {$mode eq "" ? 0 : [locant::nm $offset]}]]
}

# Adds a planned drop to the net's channel in the dict held in variable
proc amplifier::add_drop {variable net channel drop} {
    upvar 1 $variable planned
    set drops {}
    if {[dict exists $planned $net $channel]} {
        set drops [dict get $planned $net $channel]
    }
    lappend drops $drop
    dict set planned $net $channel $drops
}

# Room that a terminal leaves for its drop, nm: none for a fixed place
proc amplifier::room {placed spec} {
    if {$spec eq "south"} {
        return 4000
    }
    lassign [terminal $spec] port mode
    if {$mode eq "along"} {
        return 0
    }
    lassign [port_at $placed $port] - x1 - x2
    return [expr {$x2 - $x1}]
}

# Plans the drop of one terminal to a track at y: {port x cy layer mode}
proc amplifier::plan_drop {placed net spec y} {
    if {$spec eq "south"} {
        variable south_pin
        lassign $south_pin x_prefer y_edge
        set x [free_x $net [expr {$x_prefer - 2000}] [expr {$x_prefer + 2000}] $x_prefer $y $y_edge "the pin"]
        foreach {shape_layer rect} [drop_shapes $x $y $y_edge] {
            take $shape_layer $net $rect
        }
        return [list south $x $y_edge m4 pin]
    }
    lassign [terminal $spec] port mode offset
    lassign [port_at $placed $port] layer x1 y1 x2 y2 cx cy
    if {$mode eq "along"} {
        set x [expr {$cx + $offset}]
        foreach {shape_layer rect} [drop_shapes $x $y $cy] {
            if {![is_free $shape_layer $net $rect]} {
                variable blocker
                error "amplifier: the drop of $port (net $net) at [um $x] um is not free: it comes too near the $blocker"
            }
        }
    } else {
        variable pad
        set margin [expr {$pad / 2 + 40}]
        set low [expr {$x1 + $margin}]
        set high [expr {$x2 - $margin}]
        if {$low > $high} {
            set low $cx
            set high $cx
        }
        set x [free_x $net $low $high [expr {$cx + $offset}] $y $cy "the drop of $port"]
    }
    foreach {shape_layer rect} [drop_shapes $x $y $cy] {
        take $shape_layer $net $rect
    }
    return [list $port $x $cy $layer $mode]
}

# Draws a planned drop from the track at y
proc amplifier::draw_drop {net drop y} {
    variable signal_width
    lassign $drop port x cy layer mode
    set width [um $signal_width]
    if {$mode eq "pin"} {
        set half [expr {$signal_width / 2}]
        locant::wire -net $net -layer m4 -width $width -from [list @ [um $x] [um $y]] -to [list @ [um $x] [um [expr {$cy + $half}]]]
        locant::label_shape $net m4 [um [expr {$x - $half}]] [um [expr {$cy}]] [um [expr {$x + $half}]] [um [expr {$cy + 2 * $half}]]
    } elseif {$mode eq "along"} {
        locant::wire -net $net -layer $layer -width $width -from [list xfloor $port] -to [list @ [um $x] [um $cy]]
        locant::wire -net $net -layer m4 -width $width -from [list @ [um $x] [um $y]] -to [list @ [um $x] [um $cy]]
    } else {
        locant::wire -net $net -layer m4 -width $width -from [list @ [um $x] [um $y]] -to [list xfloor $port]
    }
}

# A straight wire between two points, planned and drawn: layer, net,
# width and the two points, nm
proc amplifier::run {net layer width xa ya xb yb} {
    set half [expr {$width / 2}]
    set rect [list [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
                   [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]]
    if {![is_free $layer $net $rect]} {
        error "amplifier: the $layer run of net $net from ([um $xa], [um $ya]) to ([um $xb], [um $yb]) um is not free"
    }
    take $layer $net $rect
    locant::wire -net $net -layer $layer -width [um $width] -from [list @ [um $xa] [um $ya]] -to [list @ [um $xb] [um $yb]]
}

# Track heights of every channel: channel -> net -> y (nm), the tracks
# centred in the channel
proc amplifier::track_heights {placed_rows} {
    variable channel_order
    set tracks [dict create]
    dict for {channel order} $channel_order {
        lassign [dict get $placed_rows [expr {$channel + 1}]] below_y below_height
        lassign [dict get $placed_rows $channel] above_y
        set low [locant::nm [expr {$below_y + $below_height}]]
        set high [locant::nm $above_y]
        set slots [lmap net $order {expr {$net in {VDD VSS} ? 3000 : 1000}}]
        set used [tcl::mathop::+ {*}$slots]
        if {$used > $high - $low} {
            error "amplifier: channel $channel holds [um [expr {$high - $low}]] um, its tracks need [um $used] um"
        }
        set y [locant::on_grid [expr {$high - ($high - $low - $used) / 2}]]
        foreach net $order slot $slots {
            dict set tracks $channel $net [locant::on_grid [expr {$y - $slot / 2}]]
            set y [expr {$y - $slot}]
        }
    }
    return $tracks
}

# ----------------------------------------------------------------------
# Rail shields
# ----------------------------------------------------------------------

# Half the width of a shield, nm: the signal wire and 0.3 um each side
proc amplifier::shield_half {} {
    variable signal_width
    return [expr {$signal_width / 2 + 300}]
}

# 1 when the shield table names a stretch of this kind for net
proc amplifier::shielded {net kind} {
    variable shields
    foreach {name rail stretches} $shields {
        if {$name eq $net && [lsearch -index 0 $stretches $kind] >= 0} {
            return 1
        }
    }
    return 0
}

# A met2 strip of the rail under a net's track, span {x1 x2 y}, run from
# the rail's trunk at trunk_x past the far end of the track and its via
# pads
proc amplifier::shield_track {net rail span trunk_x} {
    variable pad
    lassign $span x1 x2 y
    set half [shield_half]
    set reach [expr {$pad / 2 + 300}]
    set end [expr {$trunk_x < $x1 ? $x2 + $reach : $x1 - $reach}]
    set rect [list [expr {min($trunk_x, $end) - $half}] [expr {$y - $half}] \
                   [expr {max($trunk_x, $end) + $half}] [expr {$y + $half}]]
    set joint [list [expr {$trunk_x - $half}] [expr {$y - $half}] [expr {$trunk_x + $half}] [expr {$y + $half}]]
    foreach {layer shape} [list m2 $rect m3 $joint] {
        if {![is_free $layer $rail $shape]} {
            variable blocker
            error "amplifier: the shield of net $net ($rail) at [um $y] um is not free on $layer: it comes too near the $blocker"
        }
    }
    take m2 $rail $rect
    take m3 $rail $joint
    locant::wire -net $rail -layer m2 -width [um [expr {2 * $half}]] \
        -from [list @ [um $trunk_x] [um $y]] -to [list @ [um $end] [um $y]]
}

# Met3 strips of the rail under a net's met4 riser at x from y_a to y_b,
# on every stretch that keeps the space from met3 of other nets and
# meets met3 of the rail, which ties it
proc amplifier::shield_riser {net rail x y_a y_b} {
    variable taken
    variable space
    set half [shield_half]
    set blocked {}
    set ties {}
    foreach shape $taken {
        lassign $shape layer other ox1 oy1 ox2 oy2
        if {$layer ne "m3" || $ox2 + $space <= $x - $half || $ox1 - $space >= $x + $half} {
            continue
        }
        if {$other eq $rail} {
            lappend ties [list $oy1 $oy2]
        } else {
            lappend blocked [list [expr {$oy1 - $space}] [expr {$oy2 + $space}]]
        }
    }
    set stretches {}
    set y [expr {min($y_a, $y_b)}]
    foreach block [lsort -integer -index 0 $blocked] {
        lassign $block low high
        if {$low > $y} {
            lappend stretches [list $y $low]
        }
        set y [expr {max($y, $high)}]
    }
    if {$y < max($y_a, $y_b)} {
        lappend stretches [list $y [expr {max($y_a, $y_b)}]]
    }
    set drawn 0
    foreach stretch $stretches {
        lassign $stretch low high
        foreach tie $ties {
            lassign $tie tie_low tie_high
            if {$tie_low > $high || $tie_high < $low} {
                continue
            }
            set y_tie [locant::on_grid [expr {(max($tie_low, $low) + min($tie_high, $high)) / 2}]]
            foreach end [list [expr {$low + $half}] [expr {$high - $half}]] {
                if {abs($end - $y_tie) > 0} {
                    locant::wire -net $rail -layer m3 -width [um [expr {2 * $half}]] \
                        -from [list @ [um $x] [um $y_tie]] -to [list @ [um $x] [um $end]]
                }
            }
            take m3 $rail [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
            incr drawn
            break
        }
    }
    if {!$drawn} {
        error "amplifier: the riser of net $net at [um $x] um crosses no met3 of $rail that could tie a shield"
    }
}

# Nets of the ports that the connections name: port -> net. A port
# named on two nets is refused.
proc amplifier::port_nets {} {
    variable signals
    variable north_pins
    variable branches
    variable output_supply
    set named {}
    foreach {net channels riser terminals} $signals {
        lappend named $net $terminals
    }
    foreach {pin spec} $north_pins {
        lappend named $pin [list $spec]
    }
    foreach {channel net terminals} $branches {
        lappend named $net $terminals
    }
    dict for {net ports} $output_supply {
        lappend named $net $ports
    }
    set nets [dict create]
    foreach {net terminals} $named {
        foreach spec $terminals {
            set port [lindex $spec 0]
            if {$port eq "south"} {
                continue
            }
            if {[dict exists $nets $port] && [dict get $nets $port] ne $net} {
                error "amplifier: port $port is named on nets [dict get $nets $port] and $net"
            }
            dict set nets $port $net
        }
    }
    return $nets
}

# The amplifier: the floorplan placed, every net wired and the pins
# labelled. Returns the cell's name.
proc amplifier::top {name floorplan placed_rows} {
    variable signals
    variable north_pins
    variable branches
    variable output_supply
    variable signal_width
    variable supply_width
    variable pad
    variable space
    variable taken {}
    port_nets
    locant::draw_cell amplifier::top $name {
        lassign [locant::cell_box $floorplan] bx1 by1 bx2 by2
        locant::place $floorplan xfloor [um $bx1] [um $by1]
        set placed [locant::instances]
        set tracks [track_heights $placed_rows]

        # Keep met3 and met4 off the cap array's plates
        lassign [port_at $placed xcc_BOT] - cap_x1 - cap_x2 cap_y2
        lassign [port_at $placed xcc_A] - - cap_y1
        foreach layer {m3 m4} {
            take $layer xcc [list [expr {$cap_x1 - 1000}] [expr {$cap_y2 + 600}] [expr {$cap_x2 + 1000}] [expr {$cap_y1 - 600}]]
        }

        # Pins and trunks on the south edge: VDD west of the output
        # stage, VSS east of it and OUT between its rings
        set edge_y [expr {$by1 + $supply_width / 2}]
        set vdd_x [expr {$cap_x1 - 2000}]
        set vss_x [expr {$cap_x2 + 2000}]
        set west_x [expr {$bx1 + 3570}]
        set east_x [expr {$bx2 - 1500}]
        set top_branch [expr {max([dict get $tracks 1 VDD], [dict get $tracks 1 VSS])}]

        # the output stage's trunks, from the pins to its terminals
        lassign [port_at $placed XMPO_S] - - - - - - vdd_top
        lassign [port_at $placed XMNO_S] - - - - - - vss_top
        run VDD m4 $supply_width $vdd_x $edge_y $vdd_x $vdd_top
        run VSS m3 $supply_width $vss_x $edge_y $vss_x $vss_top
        foreach {net trunk_x layer} [list VDD $vdd_x m4 VSS $vss_x m3] {
            foreach port [dict get $output_supply $net] {
                lassign [port_at $placed $port] - - - - - cx cy
                foreach {shape_layer rect} [drop_shapes $cx $cy $cy] {
                    take $shape_layer $net $rect
                }
                take $layer $net [list [expr {min($cx, $trunk_x)}] [expr {$cy - $pad / 2}] [expr {max($cx, $trunk_x)}] [expr {$cy + $pad / 2}]]
                locant::wire -net $net -layer $layer -width [um $signal_width] -from [list xfloor $port] -to [list @ [um $trunk_x] [um $cy]]
            }
        }

        # the first stage's trunks: VDD along the south and west edges,
        # VSS along the south and east edges
        run VDD m4 $supply_width $vdd_x $edge_y $west_x $edge_y
        run VDD m4 $supply_width $west_x $edge_y $west_x $top_branch
        run VSS m3 $supply_width $vss_x $edge_y $east_x $edge_y
        run VSS m3 $supply_width $east_x $edge_y $east_x $top_branch

        # the block's rings, tied at the pins on their own straps
        foreach {port net x} [list TAP VSS $vss_x MOAT VDD $vdd_x] {
            lassign [port_at $placed $port] - - - - - - cy
            foreach {shape_layer rect} [drop_shapes $x $cy $cy] {
                take $shape_layer $net $rect
            }
            locant::wire -net $net -layer m2 -width [um $signal_width] -from [list xfloor $port] -to [list @ [um $x] [um $cy]]
        }
        locant::label_shape VDD m4 [um [expr {$vdd_x - $supply_width / 2}]] [um $by1] [um [expr {$vdd_x + $supply_width / 2}]] [um [expr {$by1 + $supply_width}]]
        locant::label_shape VSS m3 [um [expr {$vss_x - $supply_width / 2}]] [um $by1] [um [expr {$vss_x + $supply_width / 2}]] [um [expr {$by1 + $supply_width}]]

        # Every drop is planned before any is drawn, those with the least
        # room first, each to the nearest of its net's tracks
        lassign [port_at $placed XMPO_TAP] - - - - - west_ring
        lassign [port_at $placed XMNO_TAP] - - - - - east_ring
        variable south_pin [list [locant::on_grid [expr {($west_ring + $east_ring) / 2}]] $by1]
        set wanted {}
        foreach {channel net terminals} $branches {
            foreach spec $terminals {
                lappend wanted [list $net $channel $spec]
            }
        }
        foreach {net channels riser terminals} $signals {
            foreach spec $terminals {
                set row [expr {$spec eq "south" ? 6 : [row_of_port [lindex $spec 0]]}]
                set channel [lindex [lsort -integer -command [list apply {{row a b} {
                    expr {min(abs($row - $a), abs($row - $a - 1)) - min(abs($row - $b), abs($row - $b - 1))}
                }} $row] $channels] 0]
                lappend wanted [list $net $channel $spec]
            }
        }
        set planned [dict create]
        foreach item [lsort -integer -index 0 [lmap item $wanted {list [room $placed [lindex $item 2]] {*}$item}]] {
            lassign $item - net channel spec
            add_drop planned $net $channel [plan_drop $placed $net $spec [dict get $tracks $channel $net]]
        }

        # the first stage's branches from the trunks, and their drops
        foreach {channel net terminals} $branches {
            set y [dict get $tracks $channel $net]
            set drops [dict get $planned $net $channel]
            set xs [lmap drop $drops {lindex $drop 1}]
            if {$net eq "VDD"} {
                run VDD m3 $supply_width $west_x $y [tcl::mathfunc::max {*}$xs] $y
            } else {
                run VSS m3 $supply_width $east_x $y [tcl::mathfunc::min {*}$xs] $y
            }
            foreach drop $drops {
                draw_drop $net $drop $y
            }
        }

        # signal nets: the risers planned, then the tracks, risers and
        # drops drawn. A shielded riser stands further from the cap
        # array, so that its shield keeps the space from the plates.
        set risers [dict create]
        foreach {net channels riser terminals} $signals {
            if {[llength $channels] == 2} {
                lassign $channels upper lower
                set ya [dict get $tracks $upper $net]
                set yb [dict get $tracks $lower $net]
                set inset [expr {[shielded $net riser] ? 1000 + $space + [shield_half] : 1500}]
                if {$riser eq "east"} {
                    set x [free_x $net [expr {$cap_x2 + $inset}] $east_x [expr {$cap_x2 + $inset}] $ya $yb "the riser"]
                } else {
                    set x [free_x $net $west_x [expr {$cap_x1 - $inset}] [expr {$cap_x1 - $inset}] $ya $yb "the riser"]
                }
                foreach {layer rect} [drop_shapes $x $ya $yb] {
                    take $layer $net $rect
                }
                dict set risers $net [list $x $ya $yb]
                add_drop planned $net $upper [list riser $x]
                add_drop planned $net $lower [list riser $x]
            }
        }
        foreach {net channels riser terminals} $signals {
            dict for {channel drops} [dict get $planned $net] {
                set y [dict get $tracks $channel $net]
                set xs [lmap drop $drops {lindex $drop 1}]
                dict set track_x $net [list [tcl::mathfunc::min {*}$xs] $y]
                dict set spans $net $channel [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
                run $net m3 $signal_width [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
                foreach drop $drops {
                    if {[lindex $drop 0] ne "riser"} {
                        draw_drop $net $drop $y
                    }
                }
            }
            if {[dict exists $risers $net]} {
                lassign [dict get $risers $net] x ya yb
                locant::wire -net $net -layer m4 -width [um $signal_width] \
                    -from [list @ [um $x] [um $ya]] -to [list @ [um $x] [um $yb]]
            }
        }

        # rail shields, tied to the first stage's trunk of their rail
        variable shields
        set trunks [dict create VDD $west_x VSS $east_x]
        foreach {net rail stretches} $shields {
            foreach stretch $stretches {
                lassign $stretch kind channel
                if {$kind eq "track"} {
                    shield_track $net $rail [dict get $spans $net $channel] [dict get $trunks $rail]
                } else {
                    shield_riser $net $rail {*}[dict get $risers $net]
                }
            }
        }

        # the north pins, each a drop from the edge to its port
        foreach {pin spec} $north_pins {
            set y_edge [expr {$by2 - $signal_width / 2}]
            set drop [plan_drop $placed $pin $spec $y_edge]
            draw_drop $pin $drop $y_edge
            set x [lindex $drop 1]
            locant::label_shape $pin m4 [um [expr {$x - $signal_width / 2}]] [um [expr {$by2 - $signal_width}]] \
                [um [expr {$x + $signal_width / 2}]] [um $by2]
        }

        # tail is labelled on the via pad at the west end of its track,
        # for the guard-ring rule
        lassign [dict get $track_x tail] x y
        set half [expr {$pad / 2}]
        locant::label_shape tail m3 [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]] net
    }
    return $name
}
