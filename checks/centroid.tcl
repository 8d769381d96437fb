# ----------------------------------------------------------------------
# centroid.tcl  device centroids from Magic's extraction
# ----------------------------------------------------------------------
#
# Reads the device records of a Magic .ext file, so the positions come
# from the drawn gates and not from the drawing procedures.

namespace eval centroid {}

# One dict a device: model x y w l substrate gate terminals
proc centroid::read_ext {path} {
    set devices {}
    foreach record [records $path msubckt 3 "device record"] {
        lassign $record model x y w l substrate terminals
        lappend devices [dict create model $model x $x y $y w $w l $l substrate $substrate \
            gate [lindex $terminals 0] terminals [lrange $terminals 1 2]]
    }
    if {$devices eq ""} {
        error "centroid: $path holds no devices"
    }
    return $devices
}

# Device records of one kind with the given number of terminals, as
# lists of model x y w l substrate terminals. A line that starts as a
# device record and does not parse is an error that names it as what.
proc centroid::records {path kind count what} {
    if {![file readable $path]} {
        error "centroid: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "device *" $line]} {
            continue
        }
        if {[catch {llength $line}] || [llength $line] < 13 || [lindex $line 1] ne $kind} {
            error "centroid: $path line $number is not a $what: $line"
        }
        lassign [lrange $line 3 6] x y
        set rest [lrange $line 7 end]
        set params [dict create]
        while {[llength $rest] && [regexp {^([a-z]+)=(.+)$} [lindex $rest 0] -> key value]} {
            dict set params $key $value
            set rest [lrange $rest 1 end]
        }
        # substrate, then name, length and attributes of each terminal
        set terminals {}
        foreach {name length attributes} [lrange $rest 1 end] {
            lappend terminals $name
        }
        if {![dict exists $params w] || ![dict exists $params l]
                || ![string is integer -strict $x] || ![string is integer -strict $y]
                || [llength $terminals] != $count || ([llength $rest] - 1) % 3} {
            error "centroid: $path line $number is not a $what: $line"
        }
        lappend records [list [lindex $line 2] $x $y [dict get $params w] [dict get $params l] \
            [lindex $rest 0] $terminals]
    }
    return $records
}

# Role of a device in a mirror: reference, output or dummy, or the
# output's net (OUT1, OUT2 ...) in a mirror with several outputs
proc centroid::mirror_role {device} {
    set gate [dict get $device gate]
    set terminals [dict get $device terminals]
    if {$gate eq "S" && "IN" ni $terminals} {
        return dummy
    }
    if {$gate eq "IN" && "IN" in $terminals && "OUT" ni $terminals} {
        return reference
    }
    if {$gate eq "IN" && "OUT" in $terminals && "IN" ni $terminals} {
        return output
    }
    set drain [lsearch -inline -not -exact $terminals S]
    if {$gate eq "IN" && "S" in $terminals && [regexp {^OUT[1-9][0-9]*$} $drain]} {
        return $drain
    }
    error "centroid: device at [dict get $device x] [dict get $device y] has gate $gate and terminals $terminals"
}

# Role of a finger in a single-device cell: device or dummy
proc centroid::device_role {device} {
    set gate [dict get $device gate]
    set terminals [lsort [dict get $device terminals]]
    if {$gate eq "S" && $terminals eq {S S}} {
        return dummy
    }
    if {$gate eq "G" && $terminals eq {D S}} {
        return device
    }
    error "centroid: device at [dict get $device x] [dict get $device y] has gate $gate and terminals [dict get $device terminals]"
}

# Role of a device in a differential pair: A, B or dummy
proc centroid::pair_role {device} {
    set gate [dict get $device gate]
    set terminals [lsort [dict get $device terminals]]
    if {$gate eq "S" && $terminals in {{S S} {DA S} {DB S}}} {
        return dummy
    }
    if {$gate eq "GA" && $terminals eq {DA S}} {
        return A
    }
    if {$gate eq "GB" && $terminals eq {DB S}} {
        return B
    }
    error "centroid: device at [dict get $device x] [dict get $device y] has gate $gate and terminals [dict get $device terminals]"
}

# Width-weighted sums of one role: total width, sum of x w, sum of y w
proc centroid::moments {devices role_proc role} {
    set total 0
    set sum_x 0
    set sum_y 0
    foreach device $devices {
        if {[$role_proc $device] ne $role} {
            continue
        }
        set w [dict get $device w]
        incr total $w
        incr sum_x [expr {[dict get $device x] * $w}]
        incr sum_y [expr {[dict get $device y] * $w}]
    }
    if {$total == 0} {
        error "centroid: no $role devices"
    }
    return [list $total $sum_x $sum_y]
}

# Centroid offset of role b from role a as {dx dy}, in .ext units.
# Exact: the comparison is made on integer cross products.
proc centroid::offset {devices role_proc a b} {
    lassign [moments $devices $role_proc $a] total_a x_a y_a
    lassign [moments $devices $role_proc $b] total_b x_b y_b
    set dx [expr {$x_b * $total_a - $x_a * $total_b}]
    set dy [expr {$y_b * $total_a - $y_a * $total_b}]
    return [list [expr {double($dx) / ($total_a * $total_b)}] \
                 [expr {double($dy) / ($total_a * $total_b)}] \
                 [expr {$dx == 0 && $dy == 0}]]
}

# Dummies at both ends of every row: returns "" or a list of faults
proc centroid::row_end_faults {devices role_proc count} {
    set rows [dict create]
    foreach device $devices {
        dict lappend rows [dict get $device y] $device
    }
    set faults {}
    dict for {y row} $rows {
        set row [lsort -command [list apply {{a b} {
            expr {[dict get $a x] - [dict get $b x]}
        }}] $row]
        set roles [lmap device $row {$role_proc $device}]
        set ends [concat [lrange $roles 0 [expr {$count - 1}]] [lrange $roles end-[expr {$count - 1}] end]]
        set inner [lrange $roles $count end-$count]
        if {[llength $roles] < 2 * $count || [lsearch -exact -not -all $ends dummy] ne ""} {
            lappend faults "row at y = $y ends in $roles"
        } elseif {"dummy" in $inner} {
            lappend faults "row at y = $y has a dummy inside: $roles"
        }
    }
    return $faults
}

# ----------------------------------------------------------------------
# MIM capacitor arrays
# ----------------------------------------------------------------------

# One dict a unit: model x y w l top bottom. The position is the lower
# left corner of the unit's MIM layer, so equal units compare directly.
proc centroid::read_cap_ext {path} {
    set units {}
    foreach record [records $path csubckt 2 "capacitor record"] {
        lassign $record model x y w l substrate plates
        lappend units [dict create model $model x $x y $y w $w l $l \
            top [lindex $plates 0] bottom [lindex $plates 1]]
    }
    if {$units eq ""} {
        error "centroid: $path holds no capacitors"
    }
    return $units
}

# Capacitor of a unit, or dummy when its top plate is on the bottom plate
proc centroid::cap_role {unit} {
    if {[dict get $unit top] eq [dict get $unit bottom]} {
        return dummy
    }
    return [dict get $unit top]
}

# Area-weighted centroid of each capacitor against that of the whole
# array, dummies included: cap -> {dx dy exact}, in .ext units
proc centroid::cap_offsets {units} {
    set sums [dict create]
    foreach unit $units {
        set area [expr {[dict get $unit w] * [dict get $unit l]}]
        foreach key [list all [cap_role $unit]] {
            set sum {0 0 0}
            if {[dict exists $sums $key]} {
                set sum [dict get $sums $key]
            }
            lassign $sum total sum_x sum_y
            dict set sums $key [list [expr {$total + $area}] \
                [expr {$sum_x + [dict get $unit x] * $area}] [expr {$sum_y + [dict get $unit y] * $area}]]
        }
    }
    lassign [dict get $sums all] total_all x_all y_all
    set offsets [dict create]
    dict for {key sum} $sums {
        if {$key in {all dummy}} {
            continue
        }
        lassign $sum total sum_x sum_y
        set dx [expr {$sum_x * $total_all - $x_all * $total}]
        set dy [expr {$sum_y * $total_all - $y_all * $total}]
        dict set offsets $key [list [expr {double($dx) / ($total * $total_all)}] \
            [expr {double($dy) / ($total * $total_all)}] [expr {$dx == 0 && $dy == 0}]]
    }
    return $offsets
}
