# ----------------------------------------------------------------------
# pair_bench.test.tcl  the pair bench finds planted offsets
# ----------------------------------------------------------------------

namespace eval tests {
    variable bench_pairs {pair_n_small pair_n_medium pair_n_large pair_p_small pair_p_medium pair_p_large}
}

# Puts a voltage source in series with the gate of every device whose
# gate is on net GATE. Returns the new text.
proc tests::plant_pair_gate_source {text gate volts} {
    set lines {}
    set planted 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $fields 0]] && [lindex $fields 2] eq $gate} {
            lset fields 2 planted_gate
            lappend lines [join $fields]
            if {!$planted} {
                lappend lines "Vplanted planted_gate $gate $volts"
                set planted 1
            }
            continue
        }
        lappend lines $line
    }
    if {!$planted} {
        error "no device with gate $gate to plant on"
    }
    return [join $lines \n]
}

proc tests::pair_schematics {} {
    variable root
    variable bench_pairs
    return [lmap cell $bench_pairs {file join $root netlist primitives $cell.spice}]
}

# Netlists with a gate source planted in copies of the named cells
proc tests::pair_planted_gates {dir netlists cells gate volts} {
    return [lmap netlist $netlists {
        set cell [file rootname [file tail $netlist]]
        if {$cell in $cells} {
            set copy [file join $dir $cell.spice]
            fileutil::writeFile $copy [plant_pair_gate_source [fileutil::cat $netlist] $gate $volts]\n
            set copy
        } else {
            set netlist
        }
    }]
}

# ----------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------

# 500 uV in series with one gate must read as 500 uV of input offset, of
# the sign that cancels it, once the schematic's own offset is taken off.
# The other cells must not move.
tests::test pair_bench_finds_planted_gate_source {
    variable bench_pairs
    set netlists [pair_schematics]
    set base [run_deck [fresh_dir pair_bench_base] [bench_deck pair tt 3.3 27 $netlists]]
    check {[dict size $base] == 12} "figures missing: $base"

    set planted_cells {pair_n_small pair_p_large}
    set shifts [dict create]
    foreach gate {GA GB} {
        set dir [fresh_dir pair_bench_$gate]
        set copies [pair_planted_gates $dir $netlists $planted_cells $gate 500u]
        set planted [run_deck $dir [bench_deck pair tt 3.3 27 $copies]]
        check {[dict size $planted] == 12} "figures missing: $planted"
        foreach cell $bench_pairs {
            set figure [string range $cell 5 end]
            set signed [dict get $planted ${figure}_signed_uv]
            set magnitude [dict get $planted ${figure}_offset_uv]
            check {abs($magnitude - abs($signed)) < 1e-3} "$figure prints $magnitude against signed $signed"
            set shift [expr {$signed - [dict get $base ${figure}_signed_uv]}]
            if {$cell in $planted_cells} {
                check {abs(abs($shift) - 500) <= 5} "$figure moved $shift uV with 500 uV on $gate"
                dict set shifts $figure $gate $shift
            } else {
                check {abs($shift) < 0.01} "$figure moved $shift uV with nothing planted"
            }
        }
    }

    dict for {figure moves} $shifts {
        check {[dict get $moves GA] < 0 && [dict get $moves GB] > 0} "$figure signs $moves"
    }
}

tests::test pair_bench_fails_without_a_cell {
    set netlists [lsearch -all -inline -not [pair_schematics] *pair_p_medium.spice]
    refused {run_deck [fresh_dir pair_bench_missing] [bench_deck pair tt 3.3 27 $netlists]} "ngspice"
}

tests::test pair_plant_without_target_fails {
    variable root
    set text [fileutil::cat [file join $root tests cases pair_dummies_only.spice]]
    refused {plant_pair_gate_source $text GA 500u} "no device"
    refused {plant_source_resistor $text GA DA 50} "no device"
}

# ----------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------

# A 50 Ohm resistor in the source of one side-A finger of pair_n_small.
# The finger carries 0.5 uA (0.5 uA/um, W = 1 um), so its source rises by
# 25 uV. Its gate-source voltage falls by 25 uV and, with the body at
# ground, its source-body voltage rises as much, which the model weighs at
# gmb/gm = 0.16 at tt. Side A has two fingers, so the input offset moves
# by 25 * 1.16 / 2 = 14.5 uV towards more drive on GA. Degeneration
# (gm R near 5e-4) is negligible.
tests::test pair_bench_sees_planted_source_resistor {
    variable bench_pairs
    lassign [planted_source_figures pair $bench_pairs pair_n_small GA DA] base planted
    check {[dict size $base] == 12 && [dict size $planted] == 12} "figures missing: $base / $planted"
    set rise [expr {[dict get $planted n_small_signed_uv] - [dict get $base n_small_signed_uv]}]
    set hand [expr {25 * 1.16 / 2}]
    check {$rise >= 0.5 * $hand && $rise <= 2 * $hand} "rise $rise uV against hand estimate $hand uV"
    foreach figure {n_medium n_large p_small p_medium p_large} {
        set shift [expr {[dict get $planted ${figure}_signed_uv] - [dict get $base ${figure}_signed_uv]}]
        check {abs($shift) < 0.1} "$figure moved $shift uV"
    }
}
