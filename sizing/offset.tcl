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

# Input offset sigma (V) at a corner from the threshold mismatch of the
# pair, the folding sinks and the top mirror, each referred to the input
# by its gm over the pair's. With per "finger" every finger draws its own
# threshold, as in the layout; with per "instance" all fingers of one
# schematic instance share a draw, as in a Monte Carlo of the schematic.
proc sizing::offset_sigma {result corner per} {
    set widths [dict get $result widths]
    set points [dict get $result points $corner]
    set devices [devices]
    set sum 0.0
    set gm_pair [expr {[dict get $points pair gm_id] * [lindex [dict get $devices pair] 1]}]
    foreach name {pair sink top} {
        lassign [dict get $devices $name] group current
        lassign [dict get $::design::groups $group] device - length
        set width [dict get $widths $name]
        if {$per eq "instance"} {
            set width [lindex [dict get $result drawn $name] 0]
        }
        set sigma [expr {[mismatch_coefficient $device] / sqrt($width * $length)}]
        set gain [expr {[dict get $points $name gm_id] * $current / $gm_pair}]
        set sum [expr {$sum + 2 * pow($sigma * $gain, 2)}]
    }
    return [expr {sqrt($sum)}]
}
