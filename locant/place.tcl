# ----------------------------------------------------------------------
# place.tcl  placing drawn cells and bringing up their ports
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
