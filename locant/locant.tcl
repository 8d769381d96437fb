# ----------------------------------------------------------------------
# locant.tcl  package body, kit check and drawing helpers
# ----------------------------------------------------------------------

namespace eval locant {
    variable version 0.1
    variable dir [file dirname [info script]]
    variable kits {sky130A}
    variable previous {}
    variable origin {0 0}
}

source [file join $locant::dir rules.tcl]
source [file join $locant::dir row.tcl]
source [file join $locant::dir mirror.tcl]
source [file join $locant::dir device.tcl]
source [file join $locant::dir pair.tcl]
source [file join $locant::dir place.tcl]
source [file join $locant::dir guard.tcl]
source [file join $locant::dir cap.tcl]

# ----------------------------------------------------------------------
# Kit check
# ----------------------------------------------------------------------

proc locant::check_kit {name} {
    variable kits
    if {$name ni $kits} {
        error "locant: kit $name is not supported (allowed: [join $kits {, }])"
    }
}

# ----------------------------------------------------------------------
# Argument parsing
# ----------------------------------------------------------------------

# spec: option default kind range, kind one of
#   um RANGE   a length in um, MIN or more or MIN to MAX for a range of
#              two (may stay empty where the default is empty)
#   count MIN  an integer, MIN or more
#   even MIN   an even integer, MIN or more
#   choice     one of the words in range
#   list       a Tcl list, checked by the caller
#   name       a Magic cell or net name
proc locant::parse {caller spec arguments} {
    set values [dict create]
    set known {}
    foreach {option default kind range} $spec {
        dict set values $option $default
        lappend known $option
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni $known} {
            error "$caller: unknown option $option (options: [join $known {, }])"
        }
        if {![llength $arguments]} {
            error "$caller: option $option has no value"
        }
        set arguments [lassign $arguments value]
        dict set values $option $value
    }
    foreach {option default kind range} $spec {
        set value [dict get $values $option]
        switch -- $kind {
            um {
                if {$value eq "" && $default eq ""} {
                    continue
                }
                lassign $range low high
                set allowed [expr {$high eq "" ? "[format %g $low] um or more" : "[format %g $low] um to [format %g $high] um"}]
                if {![string is double -strict $value] || $value < $low || ($high ne "" && $value > $high)} {
                    error "$caller: $option $value is out of range (allowed: $allowed)"
                }
                if {[catch {nm $value}]} {
                    error "$caller: $option $value is off the [rule_um grid] um grid"
                }
            }
            count - even {
                set allowed [expr {$kind eq "even" ? "an even integer, $range or more" : "an integer, $range or more"}]
                if {![string is integer -strict $value] || $value < $range
                        || ($kind eq "even" && $value % 2)} {
                    error "$caller: $option $value is out of range (allowed: $allowed)"
                }
            }
            choice {
                if {$value ni $range} {
                    error "$caller: $option $value is out of range (allowed: [join $range {, }])"
                }
            }
            list {
                if {[catch {llength $value}]} {
                    error "$caller: $option $value is out of range (allowed: a Tcl list)"
                }
            }
            name {
                if {$value ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                    error "$caller: $option $value is out of range (allowed: letters, digits and _, not starting with a digit)"
                }
            }
        }
    }
    return $values
}

# Each parsed option as a variable of the caller, named without its dash
proc locant::options {values} {
    dict for {option value} $values {
        upvar 1 [string range $option 1 end] variable
        set variable $value
    }
}

# um to nm, refusing a value off the manufacturing grid
proc locant::nm {um} {
    set grid [rule grid]
    set value [expr {int(round($um * 1000.0))}]
    if {abs($um * 1000.0 - $value) > 1e-6 || $value % $grid} {
        error "locant: $um um is off the [rule_um grid] um grid"
    }
    return $value
}

# "1 finger", "2 fingers"
proc locant::plural {count word} {
    return [expr {$count == 1 ? "$count $word" : "$count ${word}s"}]
}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

proc locant::new_cell {caller name} {
    variable previous
    if {$name in [cellname list allcells]} {
        error "$caller: cell $name already exists"
    }
    set previous [cellname list self]
    forget $name
    load $name -silent
    units internal
    snap internal
    return $name
}

# Run a drawing body; on any error the half-drawn cell is deleted.
proc locant::draw_cell {caller name body} {
    new_cell $caller $name
    if {[catch {uplevel 1 $body} message options]} {
        discard $name
        return -options $options $message
    }
    return $name
}

# What the wiring procedures keep about a cell, dropped when a cell of
# that name is drawn again or removed
proc locant::forget {name} {
    variable port_shapes
    variable nets
    variable pieces
    dict unset port_shapes $name
    dict unset nets $name
    set pieces [dict filter $pieces script {key value} {expr {[lindex $key 0] ne $name}}]
}

# Magic will not delete the cell being edited, so the cell that was open
# before is loaded first.
proc locant::discard {name} {
    variable previous
    forget $name
    if {$previous eq "" || $previous eq $name || $previous ni [cellname list allcells]} {
        set previous "(UNNAMED)"
    }
    load $previous -silent
    cellname delete $name
}

# ----------------------------------------------------------------------
# Painting in nm
# ----------------------------------------------------------------------

# Magic's internal unit is the 5 nm grid of the sky130 technology.
# Coordinates are shifted by the origin that locant::at sets.
proc locant::box_nm {x1 y1 x2 y2} {
    variable origin
    set grid [rule grid]
    lassign $origin dx dy
    set x1 [expr {$x1 + $dx}]
    set x2 [expr {$x2 + $dx}]
    set y1 [expr {$y1 + $dy}]
    set y2 [expr {$y2 + $dy}]
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $grid} {
            error "locant: coordinate $value nm is off the [rule_um grid] um grid"
        }
    }
    box values [expr {$x1 / $grid}] [expr {$y1 / $grid}] [expr {$x2 / $grid}] [expr {$y2 / $grid}]
}

# Run a body with every painted shape moved by dx, dy
proc locant::at {dx dy body} {
    variable origin
    set kept $origin
    set origin [list [expr {[lindex $kept 0] + $dx}] [expr {[lindex $kept 1] + $dy}]]
    catch {uplevel 1 $body} message options
    set origin $kept
    return -options $options $message
}

proc locant::paint {layer x1 y1 x2 y2} {
    box_nm $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

proc locant::port {name layer x1 y1 x2 y2 index} {
    box_nm $x1 $y1 $x2 $y2
    ::magic::label $name c $layer
    ::magic::port make $index
}

# ----------------------------------------------------------------------
# DRC
# ----------------------------------------------------------------------

# Magic's full rule deck on the whole cell. Returns one line an error
# type, "" when clean.
proc locant::drc_errors {name} {
    load $name -silent
    set style [drc list style]
    drc style drc(full)

    # The first pass can miss the shape painted last, so check twice.
    foreach pass {1 2} {
        select top cell
        drc check
        drc catchup
    }
    set errors {}
    foreach {why boxes} [drc listall why] {
        lappend errors "[llength $boxes] x $why"
    }
    set count [drc list count total]
    drc style $style
    if {$count eq "" || ![string is integer -strict $count]} {
        error "locant: Magic gave no DRC count for $name"
    }
    if {$count > 0 && $errors eq ""} {
        lappend errors "$count errors with no description"
    }
    return $errors
}

locant::check_kit [tech name]
locant::load_rules

package provide locant $locant::version
