# ----------------------------------------------------------------------
# supply_study.test.tcl  parsing, patches, groups and report of the
# floorplan study of supply rejection
# ----------------------------------------------------------------------

namespace eval tests {}
source [file join $tests::root sizing supply_study.tcl]

proc tests::study_case {name} {
    variable root
    return [file join $root tests cases $name]
}

proc tests::study_text {name} {
    set handle [open [study_case $name]]
    set text [read $handle]
    close $handle
    return $text
}

# study_target.txt copied to DIR/notes/target.txt, its path returned
proc tests::study_target {name} {
    set dir [fresh_dir $name]
    file mkdir [file join $dir notes]
    file copy [study_case study_target.txt] [file join $dir notes target.txt]
    return $dir
}

proc tests::study_write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# ----------------------------------------------------------------------
# Figures printed by signoff sim
# ----------------------------------------------------------------------

tests::test supply_study_parses_sim {
    set found [study::parse_sim [study_text study_sim_complete.txt] {psrr psrr_vss} tt]
    check {[dict get $found psrr psrr_10k_db] eq "84.388" && [dict get $found psrr psrr_1m_db] eq "43.419"} \
        "psrr [dict get $found psrr]"
    check {[dict get $found psrr_vss psrr_10k_db] eq "54.52" && [dict get $found psrr_vss psrr_1m_db] eq "14.582"} \
        "psrr_vss [dict get $found psrr_vss]"
    # one bench asked for: the other's line is not read
    set found [study::parse_sim [study_text study_sim_complete.txt] psrr_vss tt]
    check {[dict keys $found] eq "psrr_vss"} "benches [dict keys $found]"
}

tests::test supply_study_refuses_bad_sim_output {
    refused {study::parse_sim [study_text study_sim_garbled.txt] {psrr psrr_vss} tt} \
        "psrr_10k_db of psrr" "'84.3.88'" "not a number"
    refused {study::parse_sim [study_text study_sim_missing.txt] {psrr psrr_vss} tt} \
        "no psrr_1m_db of psrr_vss"
    refused {study::parse_sim [study_text study_sim_complete.txt] {psrr psrr_vss} ss_hot} \
        "psrr at tt where ss_hot"
    refused {study::parse_sim [study_text study_sim_complete.txt] {psrr ac} tt} \
        "no figures of ac"
    refused {study::parse_sim "" psrr tt} "no figures of psrr"
    set twice "[study_text study_sim_complete.txt]\npsrr tt: psrr_10k_db=80, psrr_1m_db=40"
    refused {study::parse_sim $twice psrr tt} "psrr at tt twice"
    refused {study::parse_sim "psrr tt: psrr_10k_db=80, psrr_1m_db 40" psrr tt} "unparsed item 'psrr_1m_db 40'"
}

# ----------------------------------------------------------------------
# Patches
# ----------------------------------------------------------------------

tests::test supply_study_applies_exact_patch {
    set dir [study_target study_clean]
    study::apply_patch $dir [study_case study_clean.patch]
    set handle [open [file join $dir notes target.txt]]
    set text [read $handle]
    close $handle
    check {[regexp -line {^shields    gp VDD$} $text] && ![regexp -line {^shields    none$} $text]} "patched: $text"
    # applied a second time it is refused, not reversed
    refused {study::apply_patch $dir [study_case study_clean.patch]} "does not apply"
    set handle [open [file join $dir notes target.txt]]
    set again [read $handle]
    close $handle
    check {$again eq $text} "the second try changed the file"
}

tests::test supply_study_refuses_inexact_patch {
    set dir [study_target study_fuzz]
    refused {study::apply_patch $dir [study_case study_fuzz.patch]} study_fuzz.patch "does not apply exactly" fuzz
    set dir [study_target study_stale]
    refused {study::apply_patch $dir [study_case study_stale.patch]} study_stale.patch "does not apply"
    set dir [study_target study_garbled]
    refused {study::apply_patch $dir [study_case study_garbled.patch]} study_garbled.patch
    refused {study::apply_patch $dir [study_case study_absent.patch]} "no patch" study_absent.patch
}

# Every variant of the study applies exactly to a copy of the tracked
# files; no variant is built here
tests::test supply_study_variants_apply {
    set dir [fresh_dir study_copy]
    study::copy_tree $tests::root [file join $dir tree]
    foreach {name patch description} $study::variants {
        if {$patch eq ""} {
            continue
        }
        set copy [file join $dir $name]
        file delete -force $copy
        file copy [file join $dir tree] $copy
        set output [study::apply_patch $copy [file join $tests::root $patch]]
        check {[regexp {patching file layout/amplifier.tcl} $output]} "$name: $output"
    }
}

# ----------------------------------------------------------------------
# Changes, groups and the well
# ----------------------------------------------------------------------

# Variants above and below the layout, given in both orders
tests::test supply_study_changes_by_hand {
    set keys {}
    foreach {bench figure corner -} $study::columns {
        lappend keys [list $bench $figure $corner]
    }
    set layout [dict create]
    set up [dict create]
    set down [dict create]
    set offset 0
    foreach key $keys {
        incr offset
        dict set layout $key [expr {50.0 + $offset}]
        dict set up $key [expr {50.0 + $offset + 0.25 * $offset}]
        dict set down $key [expr {50.0 + $offset - 1.5}]
    }
    set figures [dict create layout $layout up $up down $down]
    foreach names {{layout up down} {down up layout}} {
        set rows [study::changes $names $figures]
        set named [dict create]
        foreach row $rows {
            dict set named [lindex $row 0] [lrange $row 1 end]
        }
        check {[dict keys $named] eq [lsearch -all -inline -not -exact $names layout]} "$names: rows [dict keys $named]"
        set index 0
        foreach u [dict get $named up] d [dict get $named down] {
            incr index
            check {abs($u - 0.25 * $index) < 1e-9 && abs($d + 1.5) < 1e-9} "$names: column $index up $u down $d"
        }
    }
    refused {study::changes {up down} [dict create up $up down $down]} "no figures of the layout"
}

# share_rails.spice: every net-rail group, then VSS_sub:fold_m (4 fF)
# before gp:m_top (3 fF) whichever the netlist gives first
tests::test supply_study_share_specs {
    set expected {a_10_20:VDD gp:VDD gp:VSS m_top:VSS VSS_sub:fold_m gp:m_top}
    set netlist [share::read_netlist [study_case share_rails.spice]]
    set specs [study::share_specs $netlist share_rails]
    check {$specs eq $expected} "forward: $specs"
    lassign $netlist lines capacitors
    set kept [lsearch -all -inline -not -regexp $lines {^[Cc]w[58] }]
    set moved [lsearch -all -inline -regexp $lines {^[Cc]w[58] }]
    set reversed [linsert $kept 8 {*}[lreverse $moved]]
    set path [study_write [file join [fresh_dir study_specs] rails.spice] $reversed]
    set specs [study::share_specs [share::read_netlist $path] reversed]
    check {$specs eq $expected} "reversed: $specs"
    # below coupling_ff a pair is left to the rail groups
    set small [lmap line $reversed {regsub {^Cw5 (\S+) (\S+) 3e-15$} $line {Cw5 \1 \2 0.9e-15}}]
    set path [study_write [file join [fresh_dir study_specs_small] rails.spice] $small]
    set specs [study::share_specs [share::read_netlist $path] small]
    check {$specs eq [lrange $expected 0 end-1]} "0.9 fF: $specs"
    refused {study::share_specs [share::read_netlist [study_case share_no_rails.spice]] no_rails} "no capacitor from a signal net"
}

tests::test supply_study_well_by_hand {
    set farads [study::well_farads [study_case study_pfloat.spice] S untied_substrate]
    check {abs($farads - 3.75e-15) < 1e-24} "S to substrate $farads F against 3.75 fF"
    refused {study::well_farads [study_case study_pfloat.spice] B untied_substrate} "no capacitor joins B"
    refused {study::well_farads [study_case study_absent.spice] S untied_substrate} "cannot read"
    set net [study::instance_net [file join $tests::root netlist opamp.spice] XMABP opamp_pfloat S]
    check {$net eq "gp"} "S of XMABP on $net"
    refused {study::instance_net [file join $tests::root netlist opamp.spice] XMABQ opamp_pfloat S} "no instance XMABQ"
    refused {study::instance_net [file join $tests::root netlist opamp.spice] XMABP opamp_pfloat B} "no port B"
    refused {study::instance_net [file join $tests::root netlist opamp.spice] XMABP opamp_nfloat S} "XMABP" "is no opamp_nfloat"
    # 3 fF of a 12 fF group that shares +0.8 and -0.4
    set row [dict create group gp:VSS removed_ff 12.0 share_10k 0.8 share_1m -0.4]
    lassign [study::well_part 3.0 $row] fraction part_10k part_1m
    check {abs($fraction - 0.25) < 1e-12 && abs($part_10k - 0.2) < 1e-12 && abs($part_1m + 0.1) < 1e-12} \
        "fraction $fraction, parts $part_10k and $part_1m"
    refused {study::well_part 12.5 $row} "not a part of gp:VSS"
    refused {study::well_part 1.0 [dict replace $row removed_ff 0.0]} "not a part of gp:VSS"
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# A report from written data: the schematic's change is its loss to the
# layout with its sign, and the hand figure stands beside the largest
# share only, whichever order the shares come in
tests::test supply_study_report_by_hand {
    set figures [dict create]
    set offset 0
    foreach {bench figure corner -} $study::columns {
        incr offset
        dict set figures layout [list $bench $figure $corner] [expr {70.0 + $offset}]
        dict set figures rail_shields [list $bench $figure $corner] [expr {70.5 + $offset}]
        dict set figures schematic [list $bench $figure $corner] [expr {80.0 + $offset}]
    }
    set large [dict create group gp:VSS removed_ff 12.0 share_10k 0.75 share_1m 0.5 delta_10k_db 11.0 \
        delta_1m_db 9.0 change_10k 2.8e-4 full_psrr_10k_db 74.0 full_psrr_1m_db 34.0]
    set small [dict create group m_top:VSS removed_ff 9.0 share_10k -0.5 share_1m -0.25 delta_10k_db -3.0 \
        delta_1m_db -2.0 change_10k 2.1e-4 full_psrr_10k_db 74.0 full_psrr_1m_db 34.0]
    set gm 5.0e-6
    set hand [format %.3e [share::hand_gain 12e-15 $gm 1e4]]
    foreach shares [list [list $large $small] [list $small $large]] {
        set data [dict create commit abc1234 \
            variants {layout {} "the layout" rail_shields doc/studies/rail_shields.patch "shields"} \
            figures $figures rails [list [dict create net gp vdd_ff 0.5 vss_ff 12.0]] shares $shares \
            gm $gm well_ff 3.0 runs {{layout "PSRR at tt" "signoff sim" build/x}} signoff_runs 4 ngspice_runs 9]
        set lines [study::report_lines $data]
        set text [join $lines \n]
        check {[regexp -line {^schematic\s+\+10\.00\s+\+10\.00} $text]} "schematic's change: $text"
        check {[regexp -line {^rail_shields\s+\+0\.50\s} $text]} "shields' change"
        set large_line [lsearch -inline -regexp $lines {^gp:VSS\s+12\.000}]
        set small_line [lsearch -inline -regexp $lines {^m_top:VSS\s+9\.000}]
        check {[string match "*$hand" $large_line] && ![string match "*$hand" $small_line]} \
            "hand $hand: '$large_line' / '$small_line'"
        check {[lsearch -exact $lines $large_line] < [lsearch -exact $lines $small_line]} "largest share first"
        check {[regexp -line {^Well's part at 10 kHz\s+\+0\.188$} $text]} "well's part 3/12 of +0.75"
        check {[regexp {commit abc1234} $text]} "commit"
        # 2.8e-4 against 3.016e-4 by hand
        check {[regexp {gain change of gp:VSS is 7\.2 % from its hand figure, within the 10 %} $text]} "hand comparison"
    }
    # with gm 12 % lower the hand figure is 3.43e-4, 18.3 % from 2.8e-4
    set lines [study::report_lines [dict replace $data gm 4.4e-6 shares [list $large $small]]]
    check {[regexp {is 18\.3 % from its hand figure, outside the 10 %} [join $lines \n]]} "outside: [lsearch -inline -regexp $lines {hand figure,}]"
    # just inside and just past 10 %: gm for a hand figure 9.9 % and 10.1 % from 2.8e-4
    foreach {ratio word} {0.901 within 0.899 outside} {
        set at [expr {$gm * [share::hand_gain 12e-15 $gm 1e4] / (2.8e-4 / $ratio)}]
        set lines [study::report_lines [dict replace $data gm $at shares [list $large $small]]]
        check {[regexp "from its hand figure, $word the 10 %" [join $lines \n]]} "$ratio: [lsearch -inline -regexp $lines {hand figure,}]"
    }
    set data [dict replace $data shares [list $small]]
    refused {study::report_lines $data} "no share of the group gp:VSS"
}
