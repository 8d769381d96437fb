# ----------------------------------------------------------------------
# supply_share.test.tcl  rail table and shares of the supply gain
# ----------------------------------------------------------------------

namespace eval tests {}
source [file join $tests::root sizing supply_share.tcl]

proc tests::share_case {name} {
    variable root
    return [file join $root tests cases share_$name.spice]
}

# Supply gain of a node tied to one rail by 1 MOhm with C to the other:
# j x / (1 + j x), x = omega R C, as {re im}
proc tests::share_lag {farads hertz} {
    set x [expr {2 * acos(-1) * $hertz * 1e6 * $farads}]
    return [list [expr {$x * $x / (1 + $x * $x)}] [expr {$x / (1 + $x * $x)}]]
}

# Sum of {re im} terms, each with a sign
proc tests::share_sum {terms} {
    set re 0.0
    set im 0.0
    foreach {sign term} $terms {
        set re [expr {$re + $sign * [lindex $term 0]}]
        set im [expr {$im + $sign * [lindex $term 1]}]
    }
    return [list $re $im]
}

# Hand supply gain of share_amplifier.spice at a frequency with the given
# groups of {gp m_top gn} removed
proc tests::share_hand_gain {hertz removed} {
    set terms {}
    foreach {node sign farads} {gp 1 0.3e-12 m_top -1 0.4e-12 gn 1 0.2e-12} {
        if {[lsearch -exact $removed $node] < 0} {
            lappend terms $sign [share_lag $farads $hertz]
        }
    }
    return [share_sum $terms]
}

# ----------------------------------------------------------------------
# Rail table and groups
# ----------------------------------------------------------------------

# Sums by hand in the case's header
tests::test supply_share_rail_table_by_hand {
    set table [share::rail_table [share_case rails]]
    set nets [lmap row $table {dict get $row net}]
    check {$nets eq {a_10_20 gp m_top}} "nets $nets"
    foreach {net vdd vss} {a_10_20 0.75 0.0 gp 0.25 1.7 m_top 0.0 2.0} {
        set row [lindex $table [lsearch -exact $nets $net]]
        check {abs([dict get $row vdd_ff] - $vdd) < 1e-9 && abs([dict get $row vss_ff] - $vss) < 1e-9} \
            "$net: [dict get $row vdd_ff] fF to VDD, [dict get $row vss_ff] fF to VSS against $vdd and $vss"
    }
}

tests::test supply_share_groups {
    set netlist [share::read_netlist [share_case rails]]
    set groups [share::groups $netlist {} rails]
    check {$groups eq {{{a_10_20 VDD}} {{gp VDD}} {{gp VSS}} {{m_top VSS}}}} "default groups $groups"
    set groups [share::groups $netlist {m_top:VSS,gp:VDD gp:VSS} rails]
    check {$groups eq {{{m_top VSS} {gp VDD}} {{gp VSS}}}} "named groups $groups"
    check {[share::label [lindex $groups 0]] eq "m_top:VSS,gp:VDD"} "label [share::label [lindex $groups 0]]"
}

# Cw5 alone joins gp and m_top, 3 fF, named in either order
tests::test supply_share_group_of_two_signal_nets {
    set netlist [share::read_netlist [share_case rails]]
    foreach spec {m_top:gp gp:m_top} {
        set group [lindex [share::groups $netlist [list $spec] rails] 0]
        lassign [share::without $netlist $group] text removed count
        set kept [regexp -all -line {^Cw} $text]
        check {abs($removed - 3e-15) < 1e-24 && $count == 1 && $kept == 7 && ![regexp -line {^Cw5\s} $text]} \
            "$spec: removed $removed F in $count, $kept capacitors kept"
    }
}

tests::test supply_share_refuses_bad_input {
    refused {share::rail_table [share_case garbled_fields]} share_garbled_fields.spice "line 6" "no capacitor"
    refused {share::rail_table [share_case garbled_value]} share_garbled_value.spice "line 6" "1.2x-15" "not a number"
    refused {share::rail_table [share_case absent]} "cannot read" share_absent.spice
    refused {share::rail_table [share_case no_rails]} share_no_rails.spice "no capacitor from a signal net"
    set netlist [share::read_netlist [share_case rails]]
    refused {share::groups $netlist nonet:VSS rails} "no capacitor joins nonet and VSS"
    refused {share::groups $netlist gp:VSS,m_top:VDD rails} "no capacitor joins m_top and VDD"
    refused {share::groups $netlist gp:VDDA rails} "no capacitor joins gp and VDDA"
    refused {share::groups $netlist gp rails} "'gp'" "net:rail or net:net"
    refused {share::groups $netlist gp:VSS,gp:VSS rails} "gp:VSS twice"
    refused {share::groups $netlist gp:VSS,VSS:gp rails} "VSS:gp twice"
    refused {share::groups $netlist gp:gp rails} "gp:gp" "itself"
    refused {share::farads 1.2.3} "'1.2.3' is not a number"
    check {abs([share::farads 0.5f] - 0.5e-15) < 1e-30 && abs([share::farads 1.2e-15] - 1.2e-15) < 1e-30} "values"
}

# ----------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------

# 10 kHz shares about 3 (gp), -4 (m_top), 2 (gn) and 5 (gp with gn),
# worked exactly from share_lag. The groups go in both orders and must
# come out largest magnitude first, the negative m_top second.
tests::test supply_share_shares_by_hand {
    set spec [dict get [sizing_corners] tt]
    set expected {gp:VSS,gn:VDD m_top:VSS gp:VSS gn:VDD}
    set removed {gp:VSS gp m_top:VSS m_top gn:VDD gn gp:VSS,gn:VDD {gp gn}}
    foreach {name specs} {forward {gp:VSS m_top:VSS gn:VDD gp:VSS,gn:VDD}
                          reverse {gp:VSS,gn:VDD gn:VDD m_top:VSS gp:VSS}} {
        set rows [share::shares [share_case amplifier] tt $spec psrr [fresh_dir share_$name] $specs]
        set order [lmap row $rows {dict get $row group}]
        check {$order eq $expected} "$name: order $order"
        foreach row $rows {
            set group [dict get $row group]
            foreach {frequency hertz} {10k 1e4 1m 1e6} {
                set full [share_hand_gain $hertz {}]
                set left [share_hand_gain $hertz [dict get $removed $group]]
                set hand [share::share_of $full $left]
                set share [dict get $row share_$frequency]
                check {abs($share - $hand) <= 1e-4 * max(1, abs($hand))} \
                    "$name $group at $frequency: share $share against $hand"
                set psrr [expr {20 * log10(2 / [share::magnitude $left])}]
                set delta [expr {$psrr - 20 * log10(2 / [share::magnitude $full])}]
                check {abs([dict get $row psrr_${frequency}_db] - $psrr) < 1e-3 && abs([dict get $row delta_${frequency}_db] - $delta) < 1e-3} \
                    "$name $group at $frequency: [dict get $row psrr_${frequency}_db] dB, change [dict get $row delta_${frequency}_db] dB against $psrr and $delta"
            }
        }
        set signs [lmap row $rows {expr {[dict get $row share_10k] > 0 ? "+" : "-"}}]
        check {$signs eq {+ - + +}} "$name: signs $signs"
        set removed_ff [lmap row $rows {format %.1f [dict get $row removed_ff]}]
        check {$removed_ff eq {500.0 400.0 300.0 200.0}} "$name: removed $removed_ff fF"
    }
}

tests::test supply_share_sorts_by_magnitude {
    set a [dict create group a share_10k 0.5]
    set b [dict create group b share_10k -0.6]
    set c [dict create group c share_10k 0.55]
    foreach rows [list [list $a $b $c] [list $c $b $a] [list $b $a $c]] {
        set order [lmap row [share::by_share $rows] {dict get $row group}]
        check {$order eq {b c a}} "order $order"
    }
}

tests::test supply_share_refuses_failed_runs {
    set spec [dict get [sizing_corners] tt]
    refused {share::shares [share_case broken] tt $spec psrr [fresh_dir share_broken]} ngspice
    refused {share::shares [share_case amplifier] tt $spec nobench [fresh_dir share_nobench]} "no bench nobench"
    set values [dict create share_re_10k 1e-4 share_im_10k 2e-4 share_re_1m 1e-2]
    refused {share::complex_of $values run} "printed no share_im_1m in run"
    dict set values share_im_1m failed
    refused {share::complex_of $values run} "share_im_1m = failed"
    refused {share::psrr_db {0.0 0.0}} "zero"
}

# ----------------------------------------------------------------------
# Hand figure and the input pair
# ----------------------------------------------------------------------

tests::test supply_share_hand_gain {
    set hand [share::hand_gain 11.9e-15 5.35e-6 1e4]
    check {abs($hand / 2.7953e-4 - 1) < 1e-4} "hand $hand against 2.7953e-4"
    refused {share::hand_gain 1e-15 0 1e4} "not positive"
}

# gm against gm/Id of the sizing table at the same current density times
# Id. The table is drawn at W = 10 um and |Vds| 1.0 V, so 10 % is allowed,
# and 15 % against the committed tail's half, which ngspice's bias moves.
tests::test supply_share_pair_gm_at_tt {
    variable root
    set spec [dict get [sizing_corners] tt]
    set schematic [file join $root netlist opamp.spice]
    set gm [share::pair_gm $schematic tt $spec [fresh_dir share_pair_gm]]
    set point [share::pair_point $schematic tt $spec [fresh_dir share_pair_point]]
    set sizes [sizing::read_sizes [file join $root netlist opamp_sizes.spice]]
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents
    set half [expr {[dict get $currents tail] / 2.0}]
    set width [expr {[dict get $sizes w_pair] * [dict get $sizes nf_pair]}]
    set design [expr {$half * [dict get [sizing::at_density pfet tt [dict get $sizes l_pair] [expr {$half / $width}]] gm_id]}]
    check {abs($gm / $design - 1) < 0.15} "gm $gm S against $design S at the committed tail's half"
    set id [expr {abs([dict get $point id])}]
    set width [expr {[dict get $sizes w_pair] * [dict get $sizes nf_pair]}]
    set table [dict get [sizing::at_density pfet tt [dict get $sizes l_pair] [expr {$id / $width}]] gm_id]
    check {abs([dict get $point gm] / ($table * $id) - 1) < 0.10} \
        "gm [dict get $point gm] S against [expr {$table * $id}] S ($table 1/V, $id A)"
}

# ----------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------

tests::test supply_share_script {
    variable root
    set script [file join $root sizing supply_share.tcl]
    lassign [run_command tclsh $script [share_case absent]] code output

    # exec adds its own line on a non-zero exit
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    check {$code != 0 && [llength $lines] == 1 && [string match *share_absent.spice* $lines]} \
        "exit $code: $output"
    lassign [run_command tclsh $script [share_case amplifier] nonet:VSS] code output
    check {$code != 0 && [string match "*no capacitor joins nonet and VSS*" $output]} "exit $code: $output"
    lassign [run_command tclsh $script [share_case amplifier] -folder [fresh_dir share_script] gp:VSS m_top:VSS] code output
    set first [lsearch -glob [split $output \n] m_top:VSS*]
    set second [lsearch -glob [split $output \n] gp:VSS*]
    check {$code == 0 && $first >= 0 && $second > $first && [string match "*4 ngspice runs*" $output]} \
        "exit $code: $output"
}

# The first column left and the rest right aligned, or all left aligned
tests::test supply_share_table_alignment {
    set rows {{gp 1.5} {m_top 12.25}}
    set right [share::table {Net fF} $rows]
    set left [share::table {Net fF} $rows 1]
    check {[lindex $right 3] eq "gp       1.5" && [lindex $right 4] eq "m_top  12.25"} "right: $right"
    check {[lindex $left 3] eq "gp     1.5" && [lindex $left 4] eq "m_top  12.25"} "left: $left"
    check {[lindex $left 0] eq "=====  =====" && [lindex $left 0] eq [lindex $left end]} "rules: $left"
}
