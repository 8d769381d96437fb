# ----------------------------------------------------------------------
# op_report.tcl  operating point of the amplifier at every corner
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/op_report.tcl [REPORT]
# One ngspice run a corner, each in its own folder under build/op.

namespace eval op {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $op::root sizing size_opamp.tcl]

# Kit transistors of the amplifier as {path model}, path from x1
proc op::devices {netlist} {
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
        error "op_report: no transistors in subcircuit opamp of $netlist"
    }
    return $found
}

proc op::run_corner {corner spec devices} {
    global env
    variable root
    lassign $spec process vdd temp
    set dir [file join $root build op $corner]
    file delete -force $dir
    file mkdir $dir
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set handle [open [file join $root bench op.sp]]
    set body [split [string trim [read $handle]] \n]
    close $handle
    set lines [list "* op at $corner" ".lib $library $process" ".temp $temp" ".param vdd=$vdd" \
        ".include [file join $root netlist opamp.spice]"]
    set printing {}
    foreach device $devices {
        lassign $device path model
        set vector "@m.x1.$path.m$model"
        foreach value {id vds vgs vdsat vth} {
            lappend printing "print $vector\[$value\]"
        }
    }
    foreach line [lrange $body 1 end] {
        if {[string trim $line] eq ".endc"} {
            lappend lines {*}$printing
        }
        lappend lines $line
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=8"
    close $handle
    set handle [open [file join $dir run.sp] w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "op_report: ngspice failed at $corner: $message (see $dir/run.log)"
    }
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "op_report: ngspice at $corner: $line"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\S+)\s+=\s+(\S+)\s*$} $log] {
        dict set values [string tolower $name] $value
    }
    return $values
}

# Region of one device from its operating point
proc op::region {id margin vgs vth} {
    if {$id < 1e-9} {
        return off
    }
    if {$margin < 0} {
        return triode
    }
    if {abs($vgs) < abs($vth)} {
        return "sat, weak"
    }
    return saturation
}

# The least margin of devices that carry current, from {margin device
# corner id} items: {margin device corner}
proc op::worst {items} {
    set worst {}
    foreach item $items {
        lassign $item margin device corner id
        if {$id >= 1e-9 && ($worst eq "" || $margin < [lindex $worst 0])} {
            set worst [list $margin $device $corner]
        }
    }
    if {$worst eq ""} {
        error "op_report: no device carries current"
    }
    return $worst
}

# The plan's budget for the supply and reference current at tt, uA
proc op::budget {supply} {
    if {$supply > 200} {
        return "supply current $supply uA at tt is over the 200 uA budget"
    }
    return ""
}

proc op::main {report} {
    variable root
    set corners [sizing::corners [file join $root signoff opamp.limits.toml]]
    set devices [devices [file join $root netlist opamp.spice]]
    set out [list "# generated by sizing/op_report.tcl from bench/op.sp; do not edit" \
        "# unity-gain follower at 1.0 V, 10 pF, IBIAS 5 uA; margin = |Vds| - |Vdsat|"]
    set items {}
    set budget_fail ""
    dict for {corner spec} $corners {
        set values [run_corner $corner $spec $devices]
        foreach key {supply_ua out_v} {
            if {![dict exists $values $key]} {
                error "op_report: no $key at $corner"
            }
        }
        lappend out "" [format "corner %s  VDD %s V  %s C  supply %.2f uA  output %.4f V" \
            $corner [lindex $spec 1] [lindex $spec 2] [dict get $values supply_ua] [dict get $values out_v]]
        lappend out [format "  %-14s %-10s %10s %9s %9s %9s" device region id_ua vds vdsat margin]
        foreach device $devices {
            lassign $device path model
            set vector "@m.x1.$path.m$model"
            set op [dict create]
            foreach value {id vds vgs vdsat vth} {
                set key [string tolower "$vector\[$value\]"]
                if {![dict exists $values $key]} {
                    error "op_report: no $value of $path at $corner"
                }
                dict set op $value [dict get $values $key]
            }
            set id [expr {abs([dict get $op id])}]
            set vds [expr {abs([dict get $op vds])}]
            set vdsat [expr {abs([dict get $op vdsat])}]
            set margin [expr {$vds - $vdsat}]
            lappend items [list $margin $path $corner $id]
            lappend out [format "  %-14s %-10s %10.3f %9.4f %9.4f %9.4f" $path \
                [region $id $margin [dict get $op vgs] [dict get $op vth]] [expr {$id * 1e6}] $vds $vdsat $margin]
        }
        if {$corner eq "tt"} {
            set budget_fail [budget [dict get $values supply_ua]]
        }
    }
    lappend out "" [format "worst margin %.4f V: %s at %s" {*}[worst $items]]
    set handle [open $report w]
    puts $handle [join $out \n]
    close $handle
    puts [join $out \n]
    if {$budget_fail ne ""} {
        error "op_report: $budget_fail"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {op::main [expr {[llength $argv] ? [lindex $argv 0] : [file join $op::root doc opamp_op.txt]}]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
