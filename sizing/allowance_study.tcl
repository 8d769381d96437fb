# ----------------------------------------------------------------------
# allowance_study.tcl  margin and settling lost to wiring
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/allowance_study.tcl ?-report PATH?
# Sourced, it only defines its procedures.

if {![llength [info commands study::simulate]]} {
    source [file join [file dirname [file normalize [info script]]] supply_study.tcl]
}

namespace eval allowance {
    variable root   $sizing::root
    variable report [file join $sizing::root doc studies wiring_allowances.rst]
    variable out    study_allowance
}

# ----------------------------------------------------------------------
# Losses
# ----------------------------------------------------------------------

# Rows {corner pm_schematic pm_wired pm_extracted lost residual
# settle_schematic settle_wired settle_extracted lost residual} from
# figures keyed {bench figure corner} of the schematic, the schematic
# with the model's wiring and the extracted netlist. A margin lost is
# the schematic's less the extracted netlist's, and a settling lost the
# extracted netlist's less the schematic's. The residual is the same
# against the schematic with the model's wiring.
proc allowance::losses {schematic wired extracted corners} {
    set rows {}
    foreach corner $corners {
        set values {}
        foreach {bench name} {ac phase_margin_deg step settling_ns} {
            foreach {label figures} [list schematic $schematic "schematic with wiring" $wired extracted $extracted] {
                set key [list $bench $name $corner]
                if {![dict exists $figures $key]} {
                    error "allowance_study: no $name of $bench at $corner on the $label"
                }
                set value [dict get $figures $key]
                if {![sizing::is_number $value]} {
                    error "allowance_study: $name of $bench at $corner on the $label is '$value', not a number"
                }
                lappend values $value
            }
        }
        lassign $values pm_s pm_w pm_e st_s st_w st_e
        lappend rows [list $corner $pm_s $pm_w $pm_e [expr {$pm_s - $pm_e}] [expr {$pm_w - $pm_e}] \
            $st_s $st_w $st_e [expr {$st_e - $st_s}] [expr {$st_e - $st_w}]]
    }
    return $rows
}

# The row with the largest value in column index, as {corner value}; the
# first of equal values wins
proc allowance::largest {rows index} {
    if {![llength $rows]} {
        error "allowance_study: no corner to take the largest loss from"
    }
    set best ""
    foreach row $rows {
        set value [lindex $row $index]
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list [lindex $row 0] $value]
        }
    }
    return $best
}

# Capacitance (F) of every capacitor of an extracted netlist on each
# named net, a capacitor between two nodes of one net left out. A node
# belongs to the net named before its first "__".
proc allowance::net_capacitance {path nets} {
    if {![file readable $path]} {
        error "allowance_study: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 || ![sizing::is_number [lindex $fields 3]]} {
            error "allowance_study: $path line $number is not a capacitor of two nodes and a value in F: $line"
        }
        lassign $fields - a b value
        set a [lindex [split [string map {__ \x01} $a] \x01] 0]
        set b [lindex [split [string map {__ \x01} $b] \x01] 0]
        if {$a eq $b} {
            continue
        }
        foreach net [list $a $b] {
            if {[dict exists $totals $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
        }
    }
    return $totals
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc allowance::write_report {path rows wiring length area commit runs} {
    lassign [largest $rows 5] margin_corner margin
    lassign [largest $rows 10] settle_corner settle
    lassign [largest $rows 4] lost_corner lost
    set table {}
    foreach row $rows {
        lassign $row corner pm_s pm_w pm_e lost_pm residual_pm st_s st_w st_e lost_st residual_st
        lappend table [list $corner [format %.2f $pm_s] [format %.2f $pm_w] [format %.2f $pm_e] \
            [format %+.2f $lost_pm] [format %+.2f $residual_pm] [format %.1f $st_s] [format %.1f $st_w] \
            [format %.1f $st_e] [format %+.1f $lost_st] [format %+.1f $residual_st]]
    }
    set nodes {}
    dict for {net value} $wiring {
        lappend nodes [list $net [format %.1f [expr {$value * 1e15}]]]
    }
    set fold [expr {max([dict get $wiring fold_out], [dict get $wiring fold_m]) / $length}]
    set tail [expr {[dict get $wiring tail] / $area}]
    set inn [expr {[dict get $wiring INN] / $area}]
    set lines [list \
        ".. generated by sizing/allowance_study.tcl on the tree of commit $commit; do not edit" "" \
        "==================================" \
        "Study: allowances for wiring" \
        "==================================" "" \
        "The sizing judges each candidate with the wiring of seven nodes added to the schematic as" \
        "capacitors to VSS: the straps of the folding nodes, which run the NMOS mirror's length, the" \
        "common source and INN, which grow with the input pair, and the routes of the output gates and" \
        "of the top mirror's gates. This study measures that wiring and what it leaves out, on the" \
        "committed sizes. ``make layout`` draws the amplifier, ``signoff" \
        "extract`` extracts it with wire resistance and capacitance, and ``signoff sim`` runs the ``ac``" \
        "and ``step`` benches at the five corners on the extracted netlist and on the schematic" \
        "(``--schematic``). ngspice runs the same benches on the schematic with the model's wiring, as" \
        "``make sizes`` confirms a candidate." "" \
        "1. Wiring of the model's nodes" \
        "-------------------------------" "" \
        "The capacitance of every extracted capacitor on each node is listed below, to any other net." ""]
    lappend lines {*}[share::table {Net "Wiring (fF)"} $nodes 1]
    lappend lines "" [format "The NMOS mirror's row is %.1f um long, so the larger folding node carries %.3f fF a um of it." \
        $length [expr {$fold * 1e15}]] \
        [format "The input pair's row of fingers covers %.1f um2, so the common source carries %.4f fF and INN" \
            $area [expr {$tail * 1e15}]] \
        [format "%.4f fF a um2 of it. The search takes its wiring from such a measurement, named in" [expr {$inn * 1e15}]] \
        "\`\`sizing/design.tcl\`\`, and this one is of the committed sizes." "" \
        "2. Margin and settling" \
        "----------------------" "" \
        "The figures of each corner are listed below. A loss is against the schematic, and a residual is" \
        "against the schematic with the model's wiring, both positive where the extracted netlist does" \
        "worse." ""
    lappend lines {*}[share::table {Corner "PM schematic" "PM wired" "PM extracted" "Lost" "Residual" \
        "Settling schematic (ns)" "Settling wired (ns)" "Settling extracted (ns)" "Lost (ns)" "Residual (ns)"} $table 1]
    lappend lines "" \
        [format "The wiring costs up to %.2f degrees against the schematic, at %s. The largest margin residual" \
            $lost $lost_corner] \
        [format "is %+.2f degrees, at %s, and the largest settling residual is %+.1f ns, at %s. These are the" \
            $margin $margin_corner $settle $settle_corner] \
        "allowances of the committed sizes. The search takes its allowances from such a measurement," \
        "named in \`\`sizing/design.tcl\`\`, and a residual under zero as zero." \
        "" "3. Runs" "-------" "" \
        "The commands below were run from the project's root on the tree of commit $commit, each" \
        "writing its folder under \`\`build/signoff\`\`, with ngspice on the wired schematic in" \
        "\`\`build/study/allowance\`\`." ""
    foreach {command -} $runs {
        lappend lines "- \`\`$command\`\`"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [list $margin $margin_corner $settle $settle_corner $fold]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc allowance::main {arguments} {
    variable root
    variable report
    variable out
    set study::caller allowance_study
    dict set study::wanted step {settling_ns}
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-report"} {
        set report [file normalize [lindex $arguments 1]]
    } elseif {[llength $arguments]} {
        error "usage: tclsh sizing/allowance_study.tcl ?-report PATH?"
    }
    source [file join $root sizing design.tcl]
    set limits [sizing::corners [file join $root signoff opamp.limits.toml]]
    set corners [dict keys $limits]
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]

    study::run_in $root [file join $root build log $out.layout.log] make layout
    lassign [study::extract $root opamp] netlist run
    set runs $run
    set schematic [dict create]
    set extracted [dict create]
    foreach corner $corners {
        lassign [study::simulate $root ${out}_$corner {ac step} $corner 0 1] figures run
        set extracted [dict merge $extracted $figures]
        lappend runs {*}$run
        lassign [study::simulate $root ${out}_${corner}_schematic {ac step} $corner 1 1] figures run
        set schematic [dict merge $schematic $figures]
        lappend runs {*}$run
    }

    # the schematic with the model's wiring, as make sizes runs it
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents side areas
    set folder [file join $root build study allowance]
    file delete -force $folder
    lassign [sizing::with_design $currents $areas {
        set result [sizing::size $limits]
        set wired [dict create]
        set deck [sizing::candidate_netlist $result $side $folder]
        foreach corner $corners {
            foreach bench {ac step} {
                set values [sizing::simulate $bench $deck $corner [dict get $limits $corner] $folder]
                foreach name {phase_margin_deg settling_ns} {
                    if {[dict exists $values $name]} {
                        dict set wired [list $bench $name $corner] [dict get $values $name]
                    }
                }
            }
        }
        list $wired [sizing::mirror_length $result nmirror] [sizing::pair_area $result]
    }] wired length area

    set wiring [net_capacitance $netlist {fold_out fold_m gp gn m_top tail INN}]
    set rows [losses $schematic $wired $extracted $corners]
    lassign [write_report $report $rows $wiring $length $area $commit $runs] margin margin_corner settle settle_corner fold
    puts [format "allowance_study: %s written; residual %+.2f deg at %s and %+.1f ns at %s, folding nodes %.3f fF/um" \
        [study::relative $report] $margin $margin_corner $settle $settle_corner [expr {$fold * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {allowance::main $argv} message]} {
        puts stderr [regsub -all {\s*\n\s*} $message " "]
        exit 1
    }
    exit 0
}
