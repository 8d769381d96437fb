# ----------------------------------------------------------------------
# place.tcl  placement of drawn cells, pins and wires
# ----------------------------------------------------------------------

# A row of cells from left to right, bottoms level, with -space between
# their bounding boxes. Each cell's ports come up in the row cell, renamed
# by the cell's entry in -ports, and no two may share a name.
proc locant::place_row {args} {
    set caller locant::place_row
    set values [parse $caller [list \
        -cells {}  list {} \
        -space 2.0 um   0 \
        -ports {}  list {} \
        -name  {}  name {}] $args]
    set cells [dict get $values -cells]
    set space [nm [dict get $values -space]]
    set ports [dict get $values -ports]
    set name  [dict get $values -name]
    if {![llength $cells]} {
        error "$caller: -cells {} is out of range (allowed: one or more cells that exist)"
    }
    foreach cell $cells {
        if {$cell ni [cellname list allcells]} {
            error "$caller: -cells $cell is out of range (allowed: cells that exist)"
        }
    }
    if {[llength $ports] > [llength $cells]} {
        error "$caller: -ports has [llength $ports] entries for [plural [llength $cells] cell] (allowed: one rename list a cell at most)"
    }
    foreach renames $ports {
        if {[catch {dict size $renames}]} {
            error "$caller: -ports entry {$renames} is out of range (allowed: pairs of port and new name)"
        }
    }
    if {$name eq ""} {
        set name "row_[join $cells _]"
    }
    set boxes [lmap cell $cells {cell_box $cell}]

    draw_cell $caller $name {
        set x 0
        set index 0
        foreach cell $cells box $boxes renames $ports {
            lassign $box x1 y1 x2 y2
            if {[catch {place_cell $cell [list $x1 $y1] $x 0 $index $renames error} message]} {
                error "$caller: $message (allowed: a rename in -ports)"
            }
            set index [llength [port_names]]
            set x [expr {$x + $x2 - $x1 + $space}]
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

# An instance of name, whose own lower left corner is corner, placed with
# that corner at x, y, and each of its ports labelled again in the open
# cell on a copy of the port's shape, renamed where renames say. A port
# whose name the open cell already has is joined through the wells and
# substrate, not brought up twice, unless taken is error, when it is
# refused.
proc locant::place_cell {name corner x y index {renames {}} {taken_is ""}} {
    set grid [rule grid]
    lassign $corner x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    set open [cellname list self]

    set ports [cell_ports $name]
    set taken [port_names]

    variable origin
    lassign $origin ox oy
    box values [expr {($x + $ox) / $grid}] [expr {($y + $oy) / $grid}] \
               [expr {($x + $ox) / $grid}] [expr {($y + $oy) / $grid}]
    getcell $name
    dict for {label shape} $ports {
        set shape [lassign $shape layer]
        if {[dict exists $renames $label]} {
            set label [dict get $renames $label]
        }
        if {$label in $taken && $taken_is eq "error"} {
            error "port $label of $name is already a port of $open"
        }
        if {$label in $taken} {
            continue
        }
        lappend taken $label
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

# ----------------------------------------------------------------------
# Instances, pins and wires
# ----------------------------------------------------------------------

namespace eval locant {
    # open cell -> {instance port} -> net, as the wires name them
    variable nets [dict create]

    # cell -> port -> {layer x1 y1 x2 y2}, nm, in the cell's own frame
    variable port_shapes [dict create]

    # {open cell, net} -> pieces {layer x1 y1 x2 y2} of its wires, nm
    variable pieces [dict create]

    # metal layers that wires use, with the contact up from each
    variable wire_layers {m1 via1 m2 via2 m3 via3 m4 {}}
}

# An instance of cell named name, the lower left corner of its bounding
# box at x, y (um) in the open cell. Returns the name.
proc locant::place {cell name x y} {
    set caller locant::place
    if {$cell ni [cellname list allcells]} {
        error "$caller: cell $cell is out of range (allowed: a cell that exists)"
    }
    set open [cellname list self]
    if {$name in [cellname list childinst $open]} {
        error "$caller: instance $name is already in $open"
    }
    set grid [rule grid]
    variable origin
    lassign $origin ox oy
    set x [expr {[nm $x] + $ox}]
    set y [expr {[nm $y] + $oy}]
    box values [expr {$x / $grid}] [expr {$y / $grid}] [expr {$x / $grid}] [expr {$y / $grid}]
    getcell $cell
    identify $name
    select clear
    return $name
}

# Ports of a cell: port -> {layer x1 y1 x2 y2}, nm, in its own frame, in
# index order. They are kept until a cell of that name is drawn again.
proc locant::cell_ports {cell} {
    variable port_shapes
    if {[dict exists $port_shapes $cell]} {
        return [dict get $port_shapes $cell]
    }
    set grid [rule grid]
    set open [cellname list self]
    load $cell -silent
    set ports [dict create]
    foreach label [port_names] {
        findlabel $label
        set shape [lmap value [box values] {expr {$value * $grid}}]
        select area label
        set layer [setlabel layer]
        select clear
        dict set ports $label [list $layer {*}$shape]
    }
    load $open -silent
    dict set port_shapes $cell $ports
    return $ports
}

# Cell and offset (nm) of every instance of the open cell:
# instance -> {cell dx dy}
proc locant::instances {} {
    set grid [rule grid]
    set open [cellname list self]
    set found {}
    foreach instance [cellname list childinst $open] {
        select clear
        select cell $instance
        lappend found $instance [instance list celldef $instance] [lmap value [select bbox] {expr {$value * $grid}}]
    }
    select clear
    set placed [dict create]
    foreach {instance cell box} $found {
        lassign [cell_box $cell] x1 y1
        dict set placed $instance [list $cell [expr {[lindex $box 0] - $x1}] [expr {[lindex $box 1] - $y1}]]
    }
    return $placed
}

# Shape of an instance's port in the open cell: {layer x1 y1 x2 y2}, nm
proc locant::port_shape {placed caller instance port} {
    if {![dict exists $placed $instance]} {
        error "$caller: instance $instance is not in [cellname list self]"
    }
    lassign [dict get $placed $instance] cell dx dy
    set ports [cell_ports $cell]
    if {![dict exists $ports $port]} {
        error "$caller: port $port is not a port of $instance ($cell; ports: [join [dict keys $ports] {, }])"
    }
    lassign [dict get $ports $port] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# A pin of the open cell: the port of an instance labelled again on a
# copy of its shape, under the pin's name
proc locant::pin {name instance port} {
    set caller locant::pin
    set placed [instances]
    lassign [port_shape $placed $caller $instance $port] layer x1 y1 x2 y2
    set index [expr {[llength [port_names]] + 1}]
    variable origin
    set kept $origin
    set origin {0 0}
    try {
        paint $layer $x1 $y1 $x2 $y2
        port $name $layer $x1 $y1 $x2 $y2 $index
    } finally {
        set origin $kept
    }
    return $name
}

# Magic's name of a metal layer, as labels give it, in the short form
proc locant::metal {layer} {
    set short [string map {metal m} $layer]
    if {$short ni {m1 m2 m3 m4}} {
        error "locant: $layer is not a metal that wires join (allowed: m1 to m4)"
    }
    return $short
}

# One end of a wire: {layer x1 y1 x2 y2} of an instance port, or of a
# point {@ X Y} (um), with the layer of the piece of the net drawn before
# that holds it or "" for a free end
proc locant::wire_end {placed caller net end} {
    variable pieces
    set open [cellname list self]
    if {[llength $end] == 3 && [lindex $end 0] eq "@"} {
        set x [on_grid [nm [lindex $end 1]]]
        set y [on_grid [nm [lindex $end 2]]]
        set found ""
        if {[dict exists $pieces [list $open $net]]} {
            foreach piece [dict get $pieces [list $open $net]] {
                lassign $piece layer x1 y1 x2 y2
                if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                    set found $layer
                    break
                }
            }
        }
        return [list $found $x $y $x $y]
    }
    if {[llength $end] != 2} {
        error "$caller: end {$end} is out of range (allowed: an instance and a port, or @ x y)"
    }
    lassign [port_shape $placed $caller {*}$end] layer x1 y1 x2 y2
    return [list [metal $layer] $x1 $y1 $x2 $y2]
}

# A straight wire of net between two ends, each an instance port or a
# point on a wire of the net drawn before: a segment on layer along the
# centre line of the first end, to the centre of the second, whose shape
# that line must cross, and a stack of vias at each end from the end's
# layer to the wire's. Refused before anything is drawn when a port is on
# another net, when the wire cannot be straight, or when the segment or a
# via pad would overlap a port or a wire of another net.
proc locant::wire {args} {
    set caller locant::wire
    set values [parse $caller [list \
        -net   {}  name   {} \
        -from  {}  list   {} \
        -to    {}  list   {} \
        -layer m3  choice {m1 m2 m3 m4} \
        -width 0.5 um     [rule_um m4_width]] $args]
    set net   [dict get $values -net]
    set layer [dict get $values -layer]
    set width [nm [dict get $values -width]]
    if {$net eq ""} {
        error "$caller: -net has no value (allowed: the net's name)"
    }
    set open [cellname list self]
    set placed [instances]
    set ends [list [dict get $values -from] [dict get $values -to]]
    set shapes {}
    variable nets
    variable pieces
    foreach end $ends {
        lappend shapes [wire_end $placed $caller $net $end]
        if {[dict exists $nets $open $end] && [dict get $nets $open $end] ne $net} {
            error "$caller: port [join $end /] is on net [dict get $nets $open $end], not $net"
        }
    }

    # the segment along the first end's centre line
    lassign [lindex $shapes 0] layer_a ax1 ay1 ax2 ay2
    lassign [lindex $shapes 1] layer_b bx1 by1 bx2 by2
    set ax [on_grid [expr {($ax1 + $ax2) / 2}]]
    set ay [on_grid [expr {($ay1 + $ay2) / 2}]]
    set bx [on_grid [expr {($bx1 + $bx2) / 2}]]
    set by [on_grid [expr {($by1 + $by2) / 2}]]
    set half [on_grid [expr {$width / 2}]]
    if {$ay >= $by1 && $ay <= $by2} {
        set segment [list [expr {min($ax, $bx) - $half}] [expr {$ay - $half}] [expr {max($ax, $bx) + $half}] [expr {$ay + $half}]]
        set points [list [list $ax $ay] [list $bx $ay]]
    } elseif {$ax >= $bx1 && $ax <= $bx2} {
        set segment [list [expr {$ax - $half}] [expr {min($ay, $by) - $half}] [expr {$ax + $half}] [expr {max($ay, $by) + $half}]]
        set points [list [list $ax $ay] [list $ax $by]]
    } else {
        error "$caller: [join [lindex $ends 0] /] and [join [lindex $ends 1] /] are not in line (allowed: the second end across the first's centre line)"
    }

    # every shape of the wire on its layer, before any is drawn
    set drawn [list [list $layer {*}$segment]]
    foreach point $points end_layer [list $layer_a $layer_b] {
        if {$end_layer ne ""} {
            lappend drawn {*}[via_stack $end_layer $layer {*}$point $width]
        }
    }
    dict for {key list} $pieces {
        lassign $key cell other
        if {$cell ne $open || $other eq $net} {
            continue
        }
        foreach piece $drawn {
            foreach old $list {
                if {[lindex $piece 0] eq [lindex $old 0] && [overlap [lrange $piece 1 4] [lrange $old 1 4]]} {
                    error "$caller: net $net on [lindex $piece 0] would touch a wire of net $other"
                }
            }
        }
    }
    dict for {instance spec} $placed {
        lassign $spec cell dx dy
        dict for {port shape} [cell_ports $cell] {
            if {[list $instance $port] in $ends} {
                continue
            }
            if {[dict exists $nets $open [list $instance $port]] && [dict get $nets $open [list $instance $port]] eq $net} {
                continue
            }
            lassign $shape port_layer x1 y1 x2 y2
            set moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            foreach piece $drawn {
                if {[lindex $piece 0] eq [metal $port_layer] && [overlap [lrange $piece 1 4] $moved]} {
                    error "$caller: net $net on [lindex $piece 0] would cross port $instance/$port"
                }
            }
        }
    }

    variable origin
    set kept $origin
    set origin {0 0}
    # Metal first: paint over a contact would replace it.
    try {
        foreach piece [lsort -command {apply {{a b} {
            expr {[string match via* [lindex $a 0]] - [string match via* [lindex $b 0]]}
        }}} $drawn] {
            paint {*}$piece
        }
    } finally {
        set origin $kept
    }
    foreach end $ends {
        if {[llength $end] == 2} {
            dict set nets $open $end $net
        }
    }
    foreach piece $drawn {
        if {[lindex $piece 0] in {m1 m2 m3 m4}} {
            dict lappend pieces [list $open $net] $piece
        }
    }
    return $net
}

# Shapes of a via stack at x, y from one metal layer to another: a pad
# on every metal between them and the via between each two
proc locant::via_stack {from to x y width} {
    variable wire_layers
    set metals {m1 m2 m3 m4}
    set low [lsearch -exact $metals $from]
    set high [lsearch -exact $metals $to]
    if {$low < 0} {
        error "locant: a wire cannot start on $from (allowed: m1 to m4)"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    set shapes {}
    set via_size [dict create via1 [rule via1] via2 [rule via2] via3 [rule via3]]
    set half [expr {max($width, [rule via3] + 2 * [rule wire_via_surround]) / 2}]
    set half [on_grid $half]
    # a stack that starts on met1 keeps its met1 pad to the via's own
    # enclosure, so that it stays clear of the met1 around a port
    set m1_half [on_grid [expr {([rule via1] + 2 * [rule m1_via1_surround]) / 2}]]
    for {set level $low} {$level <= $high} {incr level} {
        set size [expr {$level == 0 && $low != $high ? $m1_half : $half}]
        lappend shapes [list [lindex $metals $level] [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]]
        if {$level < $high} {
            set via [dict get $wire_layers [lindex $metals $level]]
            set side [on_grid [expr {[dict get $via_size $via] / 2}]]
            lappend shapes [list $via [expr {$x - $side}] [expr {$y - $side}] [expr {$x + $side}] [expr {$y + $side}]]
        }
    }
    return $shapes
}

# 1 when two rectangles share area or touch
proc locant::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# A label of the open cell on a shape that is painted with it, um: with
# kind port, a port with the next index (a pin of the cell); with kind
# net, a plain label that names the net for extraction and checks
proc locant::label_shape {name layer x1 y1 x2 y2 {kind port}} {
    set caller locant::label_shape
    if {$kind ni {port net}} {
        error "$caller: kind $kind is out of range (allowed: port, net)"
    }
    set layer [metal $layer]
    set box [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
    variable origin
    set kept $origin
    set origin {0 0}
    try {
        paint $layer {*}$box
        if {$kind eq "port"} {
            port $name $layer {*}$box [expr {[llength [port_names]] + 1}]
        } else {
            box_nm {*}$box
            ::magic::label $name c $layer
        }
    } finally {
        set origin $kept
    }
    return $name
}
