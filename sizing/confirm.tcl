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
# control lines go before the bench's .endc, and the bench's lines listed
# in dropped are left out.
proc sizing::simulate {bench netlist corner spec folder {extra {}} {dropped {}}} {
    variable root
    variable runs
    incr runs
    set dir [file join $folder $bench.$corner]
    file delete -force $dir
    set handle [open [file join $root bench $bench.sp]]
    set body {}
    foreach line [lrange [split [read $handle] \n] 1 end] {
        if {[string trim $line] in $dropped} {
            continue
        }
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

# Netlist of a candidate in a folder of its own, with its sizes file and
# the wiring that the model gives its nodes, as capacitors to VSS in
# subcircuit opamp
proc sizing::candidate_netlist {result side folder} {
    variable root
    file mkdir $folder
    set handle [open [file join $folder opamp_sizes.spice] w]
    puts -nonewline $handle [sizes_text $result $side]
    close $handle
    set handle [open [file join $root netlist opamp.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -regexp $lines {^\.subckt\s+opamp\s}]
    set end [expr {$start < 0 ? -1 : [lsearch -start $start -regexp $lines {^\.ends}]}]
    if {$end < 0} {
        error "sizing: [file join $root netlist opamp.spice] holds no subcircuit opamp"
    }
    set added [list "* wiring of the model"]
    dict for {node value} [wiring $result] {
        lappend added [format "CWIRE_%s %s VSS %.4gf" $node $node [expr {$value * 1e15}]]
    }
    set handle [open [file join $folder opamp.spice] w]
    puts -nonewline $handle [join [linsert $lines $end {*}$added] \n]
    close $handle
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

# Kit transistors of a netlist's subcircuit opamp as {path model}, path
# from the bench's instance x1
proc sizing::op_devices {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set subckts [dict create]
    set current ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt { set current [lindex $fields 1]; dict set subckts $current {} }
            .ends   { set current "" }
            x* {
                if {$current ne ""} {
                    set model [lsearch -inline -glob $fields sky130_fd_pr__*fet*]
                    if {$model eq ""} {
                        set model [lsearch -inline -glob $fields opamp_*]
                    }
                    dict lappend subckts $current [list [string tolower [lindex $fields 0]] $model]
                }
            }
        }
    }
    if {![dict exists $subckts opamp]} {
        error "sizing: no subcircuit opamp in $netlist"
    }
    set found {}
    foreach item [dict get $subckts opamp] {
        lassign $item name model
        if {[string match sky130_fd_pr__*fet* $model]} {
            lappend found [list $name $model]
        } elseif {[dict exists $subckts $model]} {
            foreach inner [dict get $subckts $model] {
                lassign $inner inner_name inner_model
                if {[string match sky130_fd_pr__*fet* $inner_model]} {
                    lappend found [list $name.$inner_name $inner_model]
                }
            }
        }
    }
    if {![llength $found]} {
        error "sizing: no transistors in subcircuit opamp of $netlist"
    }
    return $found
}

# ngspice vector of a device's operating point
proc sizing::op_vector {path model} {
    return "@m.x1.$path.m$model"
}

# Operating point of every transistor at one corner: path -> {id vds vgs
# vdsat vth}, and the values that the bench prints (supply_ua, out_v), as
# {points values}
proc sizing::operating_point {netlist corner spec folder} {
    set devices [op_devices $netlist]
    set printing {}
    foreach device $devices {
        foreach value {id vds vgs vdsat vth} {
            lappend printing "print [op_vector {*}$device]\[$value\]"
        }
    }
    set values [simulate op $netlist $corner $spec $folder $printing]
    foreach key {supply_ua out_v} {
        if {![dict exists $values $key]} {
            error "sizing: ngspice printed no $key at $corner"
        }
    }
    set points [dict create]
    foreach device $devices {
        lassign $device path model
        foreach value {id vds vgs vdsat vth} {
            set key [string tolower "[op_vector $path $model]\[$value\]"]
            if {![dict exists $values $key] || ![is_number [dict get $values $key]]} {
                error "sizing: ngspice printed no $value of $path at $corner"
            }
            dict set points $path $value [dict get $values $key]
        }
    }
    return [list $points $values]
}

# The least saturation margin |Vds| - |Vdsat| over the devices that carry
# 1 nA or more, as {margin path}
proc sizing::least_saturation {points} {
    set least ""
    dict for {path op} $points {
        if {abs([dict get $op id]) < 1e-9} {
            continue
        }
        set margin [expr {abs([dict get $op vds]) - abs([dict get $op vdsat])}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $path]
        }
    }
    if {$least eq ""} {
        error "sizing: no device carries current"
    }
    return $least
}

# Stretch figures that a pass holds, as {figure sense limit} with the
# layout's loss added to each PSRR row
proc sizing::stretch_limits {rows} {
    set limits {}
    if {"psrr_1m" in $rows} {
        lappend limits psrr_1m_db min [expr {$::design::psrr_1m_row + $::design::psrr_1m_layout}]
    }
    if {"vss" in $rows} {
        lappend limits vss_psrr_10k_db min [expr {$::design::vss_10k_row + $::design::vss_10k_layout}]
    }
    return $limits
}

# ngspice figures of a candidate at every corner: corner -> figures, and
# the reason it fails a target or "". Every device that carries current
# keeps the saturation margin, the supply current at tt keeps the 200 uA
# budget, and the stretch rows of the pass hold.
proc sizing::confirm {result side corners folder {rows {}}} {
    variable confirm_benches
    variable saturation_margin
    set netlist [candidate_netlist $result $side $folder]
    set figures [dict create]
    set reason ""
    set order [lsort -command sizing::corner_order [dict keys $corners]]

    # gain and margin at every corner first, the quickest refusal
    foreach corner $order {
        set found [simulate ac $netlist $corner [dict get $corners $corner] $folder]
        dict set figures $corner $found
        foreach {name sense limit} [confirm_limits] {
            if {[dict exists $found $name]} {
                set reason [verdict "$name in ngspice" $corner [dict get $found $name] $sense $limit]
                if {$reason ne ""} {
                    return [list $figures $reason]
                }
            }
        }
    }

    foreach corner $order {
        set spec [dict get $corners $corner]
        set found [dict get $figures $corner]
        foreach bench $confirm_benches {
            if {$bench eq "ac"} {
                continue
            }
            set values [simulate $bench $netlist $corner $spec $folder]
            if {$bench eq "psrr_vss"} {
                set renamed [dict create]
                dict for {name value} $values {
                    dict set renamed vss_$name $value
                }
                set values $renamed
            }
            set found [dict merge $found $values]
        }
        lassign [operating_point $netlist $corner $spec $folder] points printed
        set supply [dict get $printed supply_ua]
        lassign [least_saturation $points] least device
        dict set found saturation_v $least
        dict set found saturation_device $device
        dict set found supply_ua $supply
        dict set figures $corner $found

        set limits [concat [confirm_limits] saturation_v min $saturation_margin [stretch_limits $rows]]
        if {$corner eq "tt"} {
            lappend limits supply_ua max 200
        }
        foreach {name sense limit} $limits {
            if {![dict exists $found $name]} {
                error "sizing: ngspice printed no $name at $corner"
            }
            set reason [verdict "$name in ngspice" $corner [dict get $found $name] $sense $limit]
            if {$reason ne ""} {
                if {$name eq "saturation_v"} {
                    append reason " ($device)"
                }
                break
            }
        }
        if {$reason ne ""} {
            break
        }
    }
    return [list $figures $reason]
}

# Unit side (um) whose units hold half the capacitance of units of the
# given side by cc_of, at the nearest point of the 5 nm drawing grid, as
# the halved-capacitor fault draws it
proc sizing::halved_side {side} {
    set half [expr {(sqrt(0.5776 + 8.0 * ($side * $side + 0.38 * $side)) - 0.76) / 4.0}]
    return [expr {0.005 * floor($half / 0.005 + 0.5)}]
}

# Settling (ns) and phase margin (degrees) at every corner with Cc
# halved, for the report: corner -> {settling_ns phase_margin_deg}
proc sizing::halved_figures {result side corners folder} {
    set netlist [candidate_netlist $result [halved_side $side] $folder]
    set figures [dict create]
    foreach corner [lsort -command sizing::corner_order [dict keys $corners]] {
        set spec [dict get $corners $corner]
        set found [dict merge [simulate step $netlist $corner $spec $folder] \
            [simulate ac $netlist $corner $spec $folder]]
        foreach name {settling_ns phase_margin_deg} {
            if {![dict exists $found $name]} {
                error "sizing: ngspice printed no $name at $corner with Cc halved"
            }
        }
        dict set figures $corner [dict filter $found key settling_ns phase_margin_deg]
    }
    return $figures
}

# Confirmation of one candidate {currents areas side} that the model
# passes, for the search: its ngspice figures and the reason it fails or
# "", with a line printed. A confirmed candidate also gets its figures
# with Cc halved, which the search never reads. It refuses to start when
# its runs could pass the run limit.
proc sizing::confirm_candidate {corners folder candidate evaluation {rows {}}} {
    variable runs
    variable run_limit
    variable tried
    variable confirm_benches
    set need [expr {([llength $confirm_benches] + 3) * [dict size $corners]}]
    if {$runs + $need > $run_limit} {
        error "sizing: the next confirmation would pass $run_limit ngspice runs"
    }
    lassign $candidate currents areas side
    set dir [file join $folder candidate[incr tried]]
    with_design $currents $areas {
        lassign [confirm [dict get $evaluation result] $side $corners $dir $rows] figures reason
        if {$reason eq ""} {
            set halved [halved_figures [dict get $evaluation result] $side $corners [file join $dir halved]]
            dict for {corner values} $halved {
                dict for {name value} $values {
                    dict set figures $corner halved_$name $value
                }
            }
        }
    }
    puts [format "candidate %d: %s, %.4g uA: %s" $tried [describe [lrange $candidate 0 1] $evaluation] \
        [expr {[quiescent $currents] * 1e6}] [expr {$reason eq "" ? "confirmed" : $reason}]]
    return [list $figures $reason]
}
