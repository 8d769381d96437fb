# ----------------------------------------------------------------------
# offset.test.tcl  offset budget, its predictor and its study
# ----------------------------------------------------------------------

namespace eval tests {}
source [file join $tests::root sizing offset_study.tcl]
source [file join $tests::root sizing design.tcl]

proc tests::term {group coefficient width length fingers gain} {
    return [dict create group $group coefficient $coefficient width $width length $length \
        fingers $fingers gain $gain]
}

proc tests::near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# ----------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------

# By hand, one draw a finger: 10 mV um / sqrt(4 um x 1 um) = 5 mV at a
# gain of 0.2 is 1 mV; 8 mV um / sqrt(1 um x 1 um) = 8 mV at a gain of
# -0.25 is 2 mV. Together sqrt(1 + 4) = sqrt(5) = 2.2361 mV.
tests::test offset_budget_two_devices_by_hand {
    set small [term small 0.010 4 1 4 0.2]
    set large [term large 0.008 1 1 1 -0.25]
    foreach terms [list [list $small $large] [list $large $small]] {
        set budget [sizing::offset_budget $terms finger]
        check {[near [dict get $budget total] [expr {sqrt(5) * 1e-3}]]} "total [dict get $budget total]"
        check {[near [dict get $budget groups small] 1e-3]} "small [dict get $budget groups small]"
        check {[near [dict get $budget groups large] 2e-3]} "large [dict get $budget groups large]"
        check {[dict get $budget largest] eq "large"} "largest [dict get $budget largest] of [dict keys [dict get $budget groups]]"
    }
}

# By hand, one draw an instance: the small device's four fingers of 1 um
# share 10 mV um / sqrt(1 um x 1 um) = 10 mV, 2 mV at 0.2; the large one
# has one finger and stays at 2 mV. Together sqrt(4 + 4) = 2.8284 mV.
tests::test offset_budget_one_draw_an_instance_by_hand {
    set budget [sizing::offset_budget [list [term small 0.010 4 1 4 0.2] [term large 0.008 1 1 1 -0.25]] instance]
    check {[near [dict get $budget total] [expr {sqrt(8) * 1e-3}]]} "total [dict get $budget total]"
    check {[near [dict get $budget groups small] 2e-3]} "small [dict get $budget groups small]"
}

# Two devices of 1.5 mV make a group of 2.12 mV, larger than one of 2 mV
tests::test offset_budget_adds_a_group_before_naming_the_largest {
    set pair [list [term pair 0.010 4 1 1 0.3] [term pair 0.010 4 1 1 0.3]]
    set single [term single 0.008 1 1 1 0.25]
    foreach terms [list [concat $pair [list $single]] [concat [list $single] $pair]] {
        set budget [sizing::offset_budget $terms]
        check {[dict get $budget largest] eq "pair"} "largest [dict get $budget largest]"
        check {[near [dict get $budget groups pair] [expr {sqrt(2) * 1.5e-3}]]} "pair [dict get $budget groups pair]"
    }
}

tests::test offset_budget_refuses_missing_coefficient {
    set term [dict remove [term pair 0.010 4 1 2 1] coefficient]
    dict set term name xa
    refused {sizing::offset_budget [list $term]} "offset term 1 (xa)" "no coefficient"
}

tests::test offset_budget_refuses_garbled_number {
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 1] [term top 0.012 4,5 2 2 3]]} \
        "offset term 2" "width = '4,5'" "not a number"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 one]]} "gain = 'one'" "not a number"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 nan]]} "gain = 'nan'" "not a number"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 1.5 1]]} "1.5 fingers"
    refused {sizing::offset_budget [list {group pair coefficient}]} "offset term 1 is not a dict"
}

tests::test offset_budget_refuses_zero_or_negative_area {
    refused {sizing::offset_budget [list [term pair 0.010 0 1 2 1]]} "gate area 0 um x 1 um" "not positive"
    refused {sizing::offset_budget [list [term pair 0.010 4 -1 2 1]]} "gate area 4 um x -1 um" "not positive"
    refused {sizing::offset_budget [list [term pair 0 4 1 2 1]]} "coefficient 0" "not positive"
}

tests::test offset_budget_refuses_empty_list {
    refused {sizing::offset_budget {}} "no offset terms"
    refused {sizing::offset_budget [list [term pair 0.010 4 1 2 1]] device} "per 'device'"
}

# ----------------------------------------------------------------------
# Checks of the study
# ----------------------------------------------------------------------

tests::test offset_agreement_limit_both_ways {
    check {abs([offset::agreement 13.9 10 1.4] - 1.39) < 1e-9} "1.39 over refused"
    check {abs([offset::agreement 10 13.9 1.4] - 10 / 13.9) < 1e-9} "1.39 under refused"
    refused {offset::agreement 14.1 10 1.4} "1.410 times" "factor of 1.4"
    refused {offset::agreement 10 14.1 1.4} "0.709 times" "factor of 1.4"
}

tests::test offset_agreement_refuses_missing_or_garbled {
    refused {offset::agreement "" 37.3 1.4} "predictor" "not a number"
    refused {offset::agreement 31.9 abc 1.4} "Monte Carlo" "'abc'" "not a number"
    refused {offset::agreement 31.9 0 1.4} "Monte Carlo" "not positive"
    refused {offset::agreement -31.9 37.3 1.4} "predictor" "not positive"
}

tests::test offset_hand_check_limit_both_ways {
    check {abs([offset::hand_check g 1.099 1.0 0.10] - 0.099) < 1e-9} "9.9 % over refused"
    check {abs([offset::hand_check g -4.06 -4.5 0.10] + 0.0978) < 1e-3} "9.8 % under refused"
    refused {offset::hand_check g 1.101 1.0 0.10} "+10.1 %" "outside 10 %"
    refused {offset::hand_check g -4.04 -4.5 0.10} "-10.2 %" "outside 10 %"
}

tests::test offset_hand_check_catches_sense_and_factor {
    refused {offset::hand_check "gain of xpair.XA" -1.0 1.0 0.10} "gain of xpair.XA" "-200.0 %"
    refused {offset::hand_check g 9.0 4.5 0.10} "+100.0 %"
    refused {offset::hand_check g 2.25 4.5 0.10} "-50.0 %"
    refused {offset::hand_check g "" 4.5 0.10} "measured" "not a number"
    refused {offset::hand_check g 4.5 x 0.10} "by hand" "not a number"
    refused {offset::hand_check g 4.5 0 0.10} "hand figure of 0"
}

# ----------------------------------------------------------------------
# What signoff sim prints
# ----------------------------------------------------------------------

proc tests::mc_text {} {
    variable root
    return [fileutil::cat [file join $root tests cases offset_mc_complete.txt]]
}

tests::test offset_mc_parses_signoff_output {
    set mc [offset::parse_mc [mc_text] tt 30]
    check {[dict get $mc sigma] eq "37.34038"} "sigma [dict get $mc sigma]"
    check {[dict get $mc least] eq "-69.008" && [dict get $mc greatest] eq "80.454"} "range $mc"
    check {[dict get $mc folder] eq "build/signoff/offset_study_mc/spec"} "folder [dict get $mc folder]"
}

tests::test offset_mc_refuses_bad_output {
    set text [mc_text]
    set lines [split [string trim $text] \n]
    refused {offset::parse_mc [join [lreplace $lines 1 1] \n] tt 30} "no row line"
    refused {offset::parse_mc [join [lreplace $lines 0 0] \n] tt 30} "no summary line"
    refused {offset::parse_mc [join [lreplace $lines 2 2] \n] tt 30} "no closing line"
    refused {offset::parse_mc "" tt 30} "no summary line"
    refused {offset::parse_mc [string map {37.34038 37.3.4038} $text] tt 30} "'37.3.4038'" "not a number"
    refused {offset::parse_mc [string map {37.34038 35.1} $text] tt 30} "summary sigma 37.3 disagrees"
    refused {offset::parse_mc $text ss_hot 30} "at tt, not ss_hot"
    refused {offset::parse_mc $text tt 300} "drew 30 samples, not 300"
    refused {offset::parse_mc [string map {"Extracted netlists" "Schematic of opamp"} $text] tt 30} \
        "'Schematic of opamp'"
    refused {offset::parse_mc [string map {"offset_mv=-69.008..80.454(sigma 37.3)" \
        "3 of 30 runs failed: ngspice error"} $text] tt 30} "reports for offset at tt" "runs failed"
    refused {offset::parse_mc "$text\nWarning: seed reused" tt 30} "unparsed line" "seed reused"
    refused {offset::parse_mc "$text\n[lindex $lines 1]" tt 30} "row line twice"
}

# ----------------------------------------------------------------------
# Schematic with gate sources
# ----------------------------------------------------------------------

proc tests::schematic {} {
    variable root
    return [fileutil::cat [file join $root netlist opamp.spice]]
}

proc tests::sizes {} {
    variable root
    return [sizing::read_sizes [file join $root netlist opamp_sizes.spice]]
}

tests::test offset_probes_every_active_device {
    set text [schematic]
    set devices [offset::devices $text [sizes]]
    set names [lmap device $devices {dict get $device name}]
    check {[llength $devices] == 31} "[llength $devices] devices: $names"
    check {[lsearch -nocase $names *dum*] < 0} "a dummy probed: $names"
    set pair [lindex $devices [lsearch -exact $names xpair.XA]]
    check {[dict get $pair group] eq "pair" && [dict get $pair source] eq "v.x1.xpair.vgxa"} "pair $pair"
    set sizes [sizes]
    check {[dict get $pair finger] == [dict get $sizes w_pair] && [dict get $pair fingers] == [dict get $sizes nf_pair]
        && [dict get $pair type] eq "pfet"} "pair $pair"
    set cascode [lindex $devices [lsearch -exact $names XM7]]
    check {[dict get $cascode source] eq "v.x1.xm7.vgxd" && [dict get $cascode group] eq "cascodes"} "XM7 $cascode"
    check {[dict get [lindex $devices [lsearch -exact $names XMPO]] group] eq "others"} "XMPO not in others"

    set probed [offset::probed $text]
    set sources [regexp -all -line {^vg\S+ g_\S+ \S+ 0$} $probed]
    set dummies [regexp -all -line {^XDUM\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130} $probed]
    check {$sources == 25} "$sources gate sources, one a device line of a subcircuit"
    check {$dummies == [regexp -all -line {^XDUM\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130} $text]} "dummies changed"
    check {[regexp -line {^XA DA g_xa S B sky130_fd_pr__pfet_g5v0d10v5 } $probed]
        && [regexp -line {^vgxa g_xa GA 0$} $probed]} "pair side A not probed"
}

tests::test offset_devices_refuse_bad_schematic {
    set text [schematic]
    refused {offset::devices [string map {".subckt opamp " ".subckt amp "} $text] [sizes]} "no subcircuit opamp"
    refused {offset::devices [string map {"XM7    m_bot" "XM17   m_bot"} $text] [sizes]} "XM7 of group cascodes"
    refused {offset::devices $text [dict remove [sizes] w_top]} "XA takes W from w_top"
    refused {offset::probed "* nothing\n.end"} "no active kit device"
}

tests::test offset_gains_refuse_missing_print {
    set devices [list [dict create name xpair.XA] [dict create name XM7]]
    set values {plus_1 1.001 minus_1 0.999 plus_2 1.0001}
    refused {offset::gains $values $devices 1e-3} "no minus_2" "XM7"
    refused {offset::gains {plus_1 1.001 minus_1 nan} [lrange $devices 0 0] 1e-3} "minus_1 = nan"
    set gains [offset::gains [dict remove $values plus_2] [lrange $devices 0 0] 1e-3]
    check {abs([lindex $gains 0] - 1.0) < 1e-9} "gain $gains"
    refused {offset::loop_gain {transfer_function 1.2}} "not between 0 and 1"
    refused {offset::loop_gain {}} "no transfer_function"
}

# ----------------------------------------------------------------------
# Gains against hand figures, one ngspice run at tt
# ----------------------------------------------------------------------

# Gains by device name from the study's sensitivity run, and the sinks'
# hand figure gm_sink / gm_pair from the tables, run once for the tests
proc tests::offset_gains {} {
    variable root
    variable offset_measured
    if {[info exists offset_measured]} {
        return $offset_measured
    }
    set dir [fresh_dir offset_gains]
    set text [schematic]
    set devices [offset::devices $text [sizes]]
    fileutil::writeFile [file join $dir opamp.spice] [offset::probed $text]\n
    file copy [file join $root netlist opamp_sizes.spice] [file join $dir opamp_sizes.spice]
    set corners [sizing_corners]
    set values [sizing::simulate offset [file join $dir opamp.spice] tt [dict get $corners tt] $dir \
        [offset::sensitivity_lines $devices $offset::step $offset::tolerances] $offset::dropped]
    set gains [dict create]
    foreach device $devices gain [offset::gains $values $devices $offset::step] {
        dict set gains [dict get $device name] $gain
    }
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents - areas
    set hand [sizing::with_design $currents $areas {offset::sink_gain [sizing::size $corners] tt}]
    set offset_measured [list $gains $hand]
    return $offset_measured
}

tests::test offset_pair_gain_against_one {
    lassign [offset_gains] gains
    offset::hand_check "gain of xpair.XA" [dict get $gains xpair.XA] 1.0 $offset::hand_tolerance
    offset::hand_check "gain of xpair.XB" [dict get $gains xpair.XB] -1.0 $offset::hand_tolerance
}

# The predictor, with gains of gm over the pair's gm from the tables,
# against the same three groups with the gains of the ngspice run, 5 %
tests::test offset_predictor_against_simulated_gains {
    variable root
    lassign [offset_gains] gains
    set devices [offset::devices [schematic] [sizes]]
    set kept [list]
    foreach device $devices {
        if {[dict get $device group] in {pair sinks top}} {
            lappend kept $device
        }
    }
    set simulated [dict get [sizing::offset_budget [offset::terms $kept \
        [lmap device $kept {dict get $gains [dict get $device name]}]]] total]
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents - areas
    set predicted [sizing::with_design $currents $areas {
        sizing::offset_sigma [sizing::size [sizing_corners]] tt finger
    }]
    check {[llength $kept] == 6} "[llength $kept] devices in the three groups"
    check {abs($predicted / $simulated - 1) < 0.05} "predictor $predicted V, simulated gains $simulated V"
}

tests::test offset_sink_gain_against_tables {
    lassign [offset_gains] gains hand
    offset::hand_check "gain of xnmirror.XOUT4" [dict get $gains xnmirror.XOUT4] $hand $offset::hand_tolerance
    offset::hand_check "gain of xnmirror.XOUT5" [dict get $gains xnmirror.XOUT5] [expr {-$hand}] $offset::hand_tolerance
}

# The sensitivity run leaves the bench's KLU line out, and only that line
tests::test offset_sensitivity_run_drops_klu {
    variable root
    set dir [fresh_dir offset_dropped]
    set corners [sizing_corners]
    sizing::simulate offset [file join $root netlist opamp.spice] tt [dict get $corners tt] $dir {} $offset::dropped
    set deck [fileutil::cat [file join $dir offset.tt run.sp]]
    check {[string first ".option klu" $deck] < 0} "KLU line kept"
    check {[string first "let offset_mv" $deck] >= 0} "bench body lost"
    set kept [fileutil::cat [file join $root bench offset.sp]]
    check {[string first ".option klu" $kept] >= 0} "the bench itself has no KLU line to drop"
}
