# ----------------------------------------------------------------------
# offset.tcl  input offset predicted from threshold mismatch
# ----------------------------------------------------------------------

# Threshold mismatch coefficient of a device type, V um, from the kit's
# global model parameters
proc sizing::mismatch_coefficient {device} {
    global env
    set path [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous models_global.spice]
    if {![file readable $path]} {
        error "sizing: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${device}_g5v0d10v5\\s*=\\s*(\\S+)" $text -> value]} {
        error "sizing: no threshold mismatch of $device in $path"
    }
    return $value
}

# ----------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------

# A finite decimal number; string is double also takes nan and inf
proc sizing::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Input offset sigma of a list of terms, one a device. A term is a dict
# of group, coefficient (V um), width (all fingers, um), length (um),
# fingers, gain (to the input) and optionally name.
#
# With per "finger" every finger draws its own threshold, as in the
# extracted netlist: each of n fingers carries 1/n of the gate and draws
# coefficient / sqrt(W L / n), so the device gives coefficient /
# sqrt(W L). With per "instance" one draw serves all fingers, as in the
# schematic, where m= leaves the kit's mult at 1: coefficient / sqrt(W L
# / n).
#
# Returns a dict: total (V), groups (group -> V, in order of first
# use), largest (group) and sigmas (V, one a term).
proc sizing::offset_budget {terms {per finger}} {
    if {$per ni {finger instance}} {
        error "sizing: offset draws per '$per', not finger or instance"
    }
    if {![llength $terms]} {
        error "sizing: no offset terms to add"
    }
    set groups [dict create]
    set sigmas {}
    set index 0
    foreach term $terms {
        incr index
        if {[catch {dict size $term}]} {
            error "sizing: offset term $index is not a dict: $term"
        }
        set label "offset term $index"
        if {[dict exists $term name]} {
            append label " ([dict get $term name])"
        }
        foreach key {group coefficient width length fingers gain} {
            if {![dict exists $term $key]} {
                error "sizing: $label has no $key"
            }
        }
        set group [dict get $term group]
        if {[string trim $group] eq ""} {
            error "sizing: $label has an empty group"
        }
        foreach key {coefficient width length fingers gain} {
            set value [dict get $term $key]
            if {![is_number $value]} {
                error "sizing: $label: $key = '$value' is not a number"
            }
            set $key $value
        }
        if {$coefficient <= 0} {
            error "sizing: $label: coefficient $coefficient V um is not positive"
        }
        if {$width <= 0 || $length <= 0} {
            error "sizing: $label: gate area $width um x $length um is not positive"
        }
        if {$fingers < 1 || $fingers != round($fingers)} {
            error "sizing: $label: $fingers fingers is not a whole count of one or more"
        }
        set area [expr {$width * $length}]
        if {$per eq "instance"} {
            set area [expr {$area / $fingers}]
        }
        set sigma [expr {abs($gain) * $coefficient / sqrt($area)}]
        lappend sigmas $sigma
        if {![dict exists $groups $group]} {
            dict set groups $group 0.0
        }
        dict set groups $group [expr {[dict get $groups $group] + $sigma * $sigma}]
    }

    set total 0.0
    set largest ""
    dict for {group variance} $groups {
        set total [expr {$total + $variance}]
        if {$largest eq "" || $variance > [dict get $groups $largest]} {
            set largest $group
        }
    }
    dict for {group variance} $groups {
        dict set groups $group [expr {sqrt($variance)}]
    }
    return [dict create total [expr {sqrt($total)}] groups $groups largest $largest sigmas $sigmas]
}

# ----------------------------------------------------------------------
# Predictor
# ----------------------------------------------------------------------

# Terms of a sizing result at a corner: both sides of the pair, the
# folding sinks and the top mirror, each referred to the input by its gm
# over the pair's, gm from the tables
proc sizing::offset_terms {result corner} {
    set points [dict get $result points $corner]
    set devices [devices]
    set gm_pair [expr {[dict get $points pair gm_id] * [lindex [dict get $devices pair] 1]}]
    set terms {}
    foreach {name group} {pair pair sink sinks top top} {
        lassign [dict get $devices $name] type current
        lassign [dict get $::design::groups $type] device - length
        set gain [expr {[dict get $points $name gm_id] * $current / $gm_pair}]
        foreach side {a b} {
            lappend terms [dict create name ${name}_$side group $group \
                coefficient [mismatch_coefficient $device] width [dict get $result widths $name] \
                length $length fingers [lindex [dict get $result drawn $name] 1] gain $gain]
        }
    }
    return $terms
}

# Input offset sigma (V) at a corner, with one draw a "finger" or a
# schematic "instance"
proc sizing::offset_sigma {result corner per} {
    return [dict get [offset_budget [offset_terms $result $corner] $per] total]
}
