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
        2 {opamp_nmirror xnmirror  opamp_ncas XMB7  opamp_ncascode XM7  opamp_ncascode XM8
           opamp_nfloat XMFN  opamp_nfloat XMABN  opamp_ndiode XMD3  opamp_ndiode XMD4}
        3 {opamp_pmirror xpmirror  opamp_tail_cascode XM4  opamp_pcas XMB5  opamp_top xtop
           opamp_pcascode XM11  opamp_pcascode XM12  opamp_pfloat XMFP  opamp_pfloat XMABP
           opamp_pdiode XMD1  opamp_pdiode XMD2}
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
# place and height, each channel's height and the nets that cross it.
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
            dict set placed $row [list $y [expr {($y2 - $y1) / 1000.0}]]
            set y [expr {$y + ($y2 - $y1) / 1000.0}]
        }
    }
    set block [locant::guard_ring -fingers 1 -mult 2 -moat nwell -inner n -around opamp_rows$suffix -name opamp_floorplan$suffix]
    return [list $block $placed $heights $crossing]
}
