# ----------------------------------------------------------------------
# size_opamp.tcl  amplifier sizes from the tables and the search
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/size_opamp.tcl [OUT_FILE]
# Sourced by the tests, it only defines its procedures.

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tables [dict create]
    variable lengths [dict create]

    # limits of the operating-point checks, V
    variable saturation_margin 0.05
    variable stack_margin      0.10
    variable fold_limit        0.50
    variable top_fraction      0.625

    # follower input of the operating-point checks, V
    variable input_level 1.0

    # narrowest thick-oxide device the kit's models cover, um
    variable narrowest 0.42

    # fingers of at most this width, um
    variable finger_limit 10

    # ngspice runs of the search, and their limit
    variable runs      0
    variable run_limit 300

    # benches of a confirmation, run at every corner with the operating
    # point
    variable confirm_benches {ac step swing ac_cm psrr psrr_vss}
}

source [file join $sizing::root sizing limits.tcl]
source [file join $sizing::root sizing ngspice.tcl]
foreach step {tables operating_point sizes_file offset confirm model loop search} {
    source [file join $sizing::root sizing $step.tcl]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc sizing::main {arguments} {
    variable root
    variable runs
    variable evaluations
    source [file join $root sizing design.tcl]
    set out [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root netlist opamp_sizes.spice]}]
    set corners [corners [file join $root signoff opamp.limits.toml]]
    set folder [file join $root build sizing]
    file delete -force $folder

    # rows first, then the least current: the model screens, ngspice confirms
    variable tried 0
    lassign [search $corners [list sizing::confirm_candidate $corners $folder]] \
        pass candidate evaluation evaluations figures
    lassign $candidate currents areas side
    set result [dict get $evaluation result]
    set ::design::currents $currents
    set ::design::groups [with_areas $::design::groups $areas]
    puts "chosen in the pass of $pass"
    puts "model evaluations $evaluations, ngspice runs $runs"
    puts [format "quiescent current %.4g uA by the branches, %.4g uA in ngspice at tt" \
        [expr {[quiescent $currents] * 1e6}] [dict get $figures tt supply_ua]]
    puts [format "Cc: four units of %g um, %.3f pF nominal; halved: four units of %g um" $side \
        [expr {[cc_of $side] * 1e12}] [halved_side $side]]

    puts "finger widths (um), fingers, L (um) and the corner that binds each group:"
    dict for {name size} [dict get $result drawn] {
        set group [expr {[dict exists [devices] $name] ? [lindex [dict get [devices] $name] 0] : $name}]
        set length [expr {[dict exists $::design::groups $group] ? [lindex [dict get $::design::groups $group] 2] \
            : [lindex [dict get $::design::diodes $group] 1]}]
        puts [format "  %-14s %6.2f %4d %5g  %s" $name {*}$size $length [dict get [dict get $result bound] $group]]
    }

    puts "predicted against ngspice, and ngspice with Cc halved:"
    puts [format "  %-8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" corner pm pm_sim rise fall \
        settle_sim cc_pF gbw_MHz sr_rise sr_fall psrr_1m vss_10k sat_mV pm_half settle_half]
    dict for {corner spec} $corners {
        set cc [corner_cc $side $corner $spec]
        set p [predict $result $corner $cc]
        set f [dict get $figures $corner]
        puts [format "  %-8s %8.1f %8.1f %8.0f %8.0f %8.0f %8.3f %8.3f %8.3f %8.3f %8.2f %8.2f %8.1f %8.1f %8.0f" $corner \
            [dict get $p margin] [dict get $f phase_margin_deg] \
            [expr {[dict get $p rise] * 1e9}] [expr {[dict get $p fall] * 1e9}] [dict get $f settling_ns] \
            [expr {$cc * 1e12}] [expr {[dict get $p gbw] / 1e6}] [expr {[dict get $p slew_rise] / 1e6}] \
            [expr {[dict get $p slew_fall] / 1e6}] [dict get $f psrr_1m_db] [dict get $f vss_psrr_10k_db] \
            [expr {[dict get $f saturation_v] * 1e3}] [dict get $f halved_phase_margin_deg] \
            [dict get $f halved_settling_ns]]
    }

    set budget [offset_budget [offset_terms $result tt] finger]
    puts [format "input offset sigma at tt: %.2f mV with one draw a schematic instance, %.2f mV with one a finger" \
        [expr {[offset_sigma $result tt instance] * 1e3}] [expr {[dict get $budget total] * 1e3}]]
    dict for {group sigma} [dict get $budget groups] {
        puts [format "  %-8s %6.2f mV" $group [expr {$sigma * 1e3}]]
    }

    set handle [open $out w]
    puts -nonewline $handle [sizes_text $result $side]
    close $handle
    check_sizes $out

    set failures [dict get $result failures]
    if {[llength $failures]} {
        puts "failed checks:"
        foreach line $failures {
            puts "  $line"
        }
        return 1
    }
    puts "every check met at [dict size $corners] corners"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
