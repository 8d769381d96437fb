# ----------------------------------------------------------------------
# confirm.tcl  ngspice confirmation of a candidate
# ----------------------------------------------------------------------

# Model header of a corner: the kit's library section of its process,
# with the resistor and capacitor parameters of its res and cap settings
proc sizing::corner_header {spec} {
    global env
    lassign $spec process vdd temp cap res
    set folder [file join $env(PDK_ROOT) $env(PDK) libs.tech combined]
    set handle [open [file join $folder sky130.lib.spice]]
    set text [read $handle]
    close $handle
    if {![regexp "\\n\\.lib $process\\n(.*?)\\n\\.endl $process" $text -> section]} {
        error "sizing: the kit's library has no section $process"
    }
    set words {nominal nom high high low low}
    set rescap {nominal typical high high low low}
    set lines {}
    foreach line [split $section \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            set path [string map [list parameters_res_nom parameters_res_[dict get $words $res] \
                parameters_cap_nom parameters_cap_[dict get $words $cap]] $path]
            if {[string match rescap/* $path]} {
                set path "rescap/res_[dict get $rescap $res]__cap_[dict get $rescap $cap][expr {[string match *__lin* $path] ? "__lin" : ""}].spice"
            }
            set line ".include [file join $folder $path]"
        }
        lappend lines $line
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Values that one bench prints (name = value, names in lower case) for a
# netlist at a corner, in a run folder of its own with one thread. Extra
# control lines go before the bench's .endc.
proc sizing::simulate {bench netlist corner spec folder {extra {}}} {
    variable root
    variable runs
    incr runs
    set dir [file join $folder $bench.$corner]
    file delete -force $dir
    set handle [open [file join $root bench $bench.sp]]
    set body {}
    foreach line [lrange [split [read $handle] \n] 1 end] {
        if {[string trim $line] eq ".endc"} {
            lappend body {*}$extra
        }
        lappend body $line
    }
    close $handle
    set deck [join [list "* $bench at $corner" [corner_header $spec] ".include $netlist" {*}$body] \n]
    if {[catch {ngspice::run $dir $deck} log]} {
        error "sizing: $log"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\S+)\s+=\s+(\S+)\s*$} $log] {
        dict set values [string tolower $name] $value
    }
    return $values
}

# Netlist of a candidate in a folder of its own, with its sizes file
proc sizing::candidate_netlist {result side folder} {
    variable root
    file mkdir $folder
    set handle [open [file join $folder opamp_sizes.spice] w]
    puts -nonewline $handle [sizes_text $result $side]
    close $handle
    file copy -force [file join $root netlist opamp.spice] [file join $folder opamp.spice]
    return [file join $folder opamp.spice]
}

# Figure, sense and limit of each confirmation: the design's settling and
# margin targets, the swing, PSRR and gain rows of the limits file, and
# the project's gain rows at the ends of the input range
proc sizing::confirm_limits {} {
    variable root
    set limits [list settling_ns max [expr {$::design::settling_target * 1e9}] \
        phase_margin_deg min $::design::confirm_margin]
    foreach {file rows} {
        opamp.limits.toml {swing_high swing_low psrr_10k dc_gain}
        opamp.toml        {dc_gain_cm_low dc_gain_cm_high}
    } {
        foreach row $rows {
            if {[catch {limits::row [file join $root signoff $file] $row} fields]} {
                error "sizing: $fields"
            }
            set sense [expr {[dict exists $fields min] ? "min" : "max"}]
            lappend limits [lindex [split [dict get $fields figure] .] 1] $sense [dict get $fields $sense]
        }
    }
    return $limits
}

# ngspice figures of a candidate at every corner: corner -> figures, and
# the reason it fails a target or ""
proc sizing::confirm {result side corners folder} {
    variable confirm_benches
    set netlist [candidate_netlist $result $side $folder]
    set figures [dict create]
    set reason ""
    foreach corner [lsort -command sizing::corner_order [dict keys $corners]] {
        set spec [dict get $corners $corner]
        set found [dict create]
        foreach bench $confirm_benches {
            set found [dict merge $found [simulate $bench $netlist $corner $spec $folder]]
        }
        dict set figures $corner $found
        foreach {name sense limit} [confirm_limits] {
            if {![dict exists $found $name]} {
                error "sizing: ngspice printed no $name at $corner"
            }
            set reason [verdict "$name in ngspice" $corner [dict get $found $name] $sense $limit]
            if {$reason ne ""} {
                break
            }
        }
        if {$reason ne ""} {
            break
        }
    }
    return [list $figures $reason]
}

# Confirmation of one candidate that the model passes, for the search:
# its ngspice figures and the reason it fails or "", with a line printed.
# It refuses to start when its runs could pass the run limit.
proc sizing::confirm_candidate {corners folder candidate evaluation} {
    variable runs
    variable run_limit
    variable tried
    variable confirm_benches
    set need [expr {[llength $confirm_benches] * 5}]
    if {$runs + $need > $run_limit} {
        error "sizing: the next confirmation would pass $run_limit ngspice runs"
    }
    lassign $candidate currents side
    set kept $::design::currents
    set ::design::currents $currents
    try {
        lassign [confirm [dict get $evaluation result] $side $corners \
            [file join $folder candidate[incr tried]]] figures reason
    } finally {
        set ::design::currents $kept
    }
    puts [format "candidate %d: %s, %.4g uA: %s" $tried [describe $currents $evaluation] \
        [expr {[quiescent $currents] * 1e6}] [expr {$reason eq "" ? "confirmed" : $reason}]]
    return [list $figures $reason]
}
