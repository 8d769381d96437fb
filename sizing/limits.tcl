# ----------------------------------------------------------------------
# limits.tcl  corners and rows of a signoff limits file
# ----------------------------------------------------------------------

namespace eval limits {}

proc limits::value {text} {
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return $text
    }
    if {[regexp {^[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $text]} {
        return $text
    }
    error "value $text"
}

# Reads the subset of TOML the limits and sign-off files use: comments,
# [[table]] and [table] headers and key = value with strings, numbers and
# booleans, and one-line arrays outside [[table]] blocks, an array kept
# as its text. Returns a list of table name and dict pairs, in file
# order.
proc limits::read {path} {
    if {![file isfile $path]} {
        error "no limits file at $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set tables {}
    set current [dict create]
    set table {}
    set repeated 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set header [regexp {^\[\[([A-Za-z0-9_-]+)\]\]\s*(#.*)?$} $line -> name]
        if {$header || [regexp {^\[([A-Za-z0-9_-]+)\]\s*(#.*)?$} $line -> name]} {
            if {$table ne ""} {
                lappend tables $table $current
            }
            set table $name
            set repeated $header
            set current [dict create]
            continue
        }
        if {!$repeated && [regexp {^([A-Za-z0-9_-]+)\s*=\s*(\[[^\]\[]*\])\s*(#.*)?$} $line -> key text]} {
            set value $text
        } elseif {![regexp {^([A-Za-z0-9_-]+)\s*=\s*("[^"]*"|[^\s#]+)\s*(#.*)?$} $line -> key text]
            || [catch {value $text} value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: $key given twice"
        }
        dict set current $key $value
    }
    if {$table ne ""} {
        lappend tables $table $current
    }
    return $tables
}

# name -> {process vdd temp cap res}, cap and res nominal where a corner
# names none
proc limits::corners {path} {
    set corners [dict create]
    foreach {table fields} [read $path] {
        if {$table ne "corner"} {
            continue
        }
        foreach key {name process vdd temp} {
            if {![dict exists $fields $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $fields $key]]} {
                error "$path: corner [dict get $fields name] has $key [dict get $fields $key]"
            }
        }
        dict set corners [dict get $fields name] [list [dict get $fields process] \
            [dict get $fields vdd] [dict get $fields temp] \
            [expr {[dict exists $fields cap] ? [dict get $fields cap] : "nominal"}] \
            [expr {[dict exists $fields res] ? [dict get $fields res] : "nominal"}]]
    }
    if {![dict size $corners]} {
        error "$path holds no corner"
    }
    return $corners
}

# The [[spec]] row of a given name, as a dict
proc limits::row {path name} {
    foreach {table fields} [read $path] {
        if {$table eq "spec" && [dict exists $fields name] && [dict get $fields name] eq $name} {
            return $fields
        }
    }
    error "$path has no row $name"
}
