# ----------------------------------------------------------------------
# device.tcl  single transistor with dummies and body taps
# ----------------------------------------------------------------------

# Strips S D S D ... S under one gate net, dummies at both ends
proc locant::device_pattern {count dummies} {
    set strips S
    set gates {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend strips [expr {$i % 2 ? "D" : "S"}]
        lappend gates G
    }
    return [list [concat [lrepeat $dummies S] $strips [lrepeat $dummies S]] \
                 [concat [lrepeat $dummies S] $gates [lrepeat $dummies S]]]
}

proc locant::device {args} {
    set caller locant::device
    set values [parse $caller [list \
        -type    n   choice {n p} \
        -w       1   um     [rule_um mv_gate_width] \
        -l       0.5 um     [rule_um mv_gate_length] \
        -fingers 2   count  1 \
        -mult    1   count  1 \
        -dummies 1   count  0 \
        -body    S   name   {} \
        -name    {}  name   {}] $args]
    options $values
    set w [nm $w]
    set l [nm $l]

    # An odd count would end the row on a drain, with a dummy on D.
    set count [expr {$fingers * $mult}]
    if {$count % 2} {
        error "$caller: -fingers $fingers with -mult $mult gives [plural $count finger], which cannot end on source strips at both ends (allowed: -fingers times -mult even)"
    }
    if {$body eq ""} {
        set body S
    }
    if {$body in {D G}} {
        error "$caller: -body $body is out of range (allowed: S or a net other than D and G)"
    }
    if {$name eq ""} {
        set name [string map {. p} "device_${type}_w[dict get $values -w]_l[dict get $values -l]_f${fingers}_m${mult}"]
    }

    lassign [device_pattern $count $dummies] strips gates
    lassign [strap_levels 2] levels below
    check_tap_reach $caller $type $w $below 0

    draw_cell $caller $name {
        set row [draw_row $type $w $l $strips $gates $below]
        set straps [draw_straps $row $strips D $levels $body]

        set bar [lindex [dict get $row bars] 0]
        port D m2 {*}[dict get $straps D] 1
        port G m1 {*}[lrange $bar 1 4] 2
        port S m2 {*}[dict get $straps S] 3
        if {$body ne "S"} {
            port $body m1 {*}[lindex [dict get $row rails] 0] 4
        }
    }
    return $name
}
