# ----------------------------------------------------------------------
# sizing.test.tcl  the sizing script against ngspice and its limits
# ----------------------------------------------------------------------

namespace eval tests {}

source [file join $tests::root sizing size_opamp.tcl]
source [file join $tests::root sizing design.tcl]

# ----------------------------------------------------------------------
# Widths against a direct simulation
# ----------------------------------------------------------------------

# The pair width at its binding corner, simulated as one device: a DC
# sweep of the gate finds the current at which gm/Id reaches the target.
# That current over the design current scales the width the target needs.
tests::test sizing_pair_width_matches_direct_sweep {
    global env
    set corners [sizing_corners]
    set result [sizing::size $corners]
    set width [dict get $result widths pair]
    set corner [dict get $result bound pair]
    lassign [dict get $corners $corner] process vdd temp
    lassign [dict get $::design::groups pair] - gm_id length
    set current [expr {[dict get $::design::currents tail] / 2.0}]

    set dir [fresh_dir sizing_pair_sweep]
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set deck [join [list "* pair width at $corner" ".lib $library $process" ".temp $temp" \
        "vs s 0 1.5" "vd d 0 0.5" "vg g 0 1.5" \
        "x1 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=$width L=$length" \
        ".save @m.x1.msky130_fd_pr__pfet_g5v0d10v5\[gm\] @m.x1.msky130_fd_pr__pfet_g5v0d10v5\[id\]" \
        ".control" "dc vg 1.5 -1.0 -0.002" \
        "wrdata sweep.txt @m.x1.msky130_fd_pr__pfet_g5v0d10v5\[gm\] @m.x1.msky130_fd_pr__pfet_g5v0d10v5\[id\]" \
        ".endc" ".end"] \n]
    run_deck $dir $deck
    set rows {}
    foreach line [split [fileutil::cat [file join $dir sweep.txt]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 4} {
            lassign $fields - gm - id
            set id [expr {abs($id)}]
            if {$id > 0} {
                lappend rows [list [expr {$gm / $id}] $id]
            }
        }
    }
    check {[llength $rows] > 100} "sweep gave [llength $rows] points"

    # the sweep runs from weak to strong inversion, so gm/Id falls
    set found ""
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] g1 i1
        lassign [lindex $rows $i] g2 i2
        if {$g1 >= $gm_id && $g2 < $gm_id} {
            set found [expr {$i1 + ($gm_id - $g1) / ($g2 - $g1) * ($i2 - $i1)}]
            break
        }
    }
    check {$found ne ""} "gm/Id never crosses $gm_id"
    set direct [expr {$width * $current / $found}]
    check {abs($direct / $width - 1) <= 0.05} "script $width um, direct $direct um at $corner"
}

# ----------------------------------------------------------------------
# Binding corner
# ----------------------------------------------------------------------

tests::test sizing_binding_takes_wider_demand {
    check {[sizing::binding {tt 10.0 ss_hot 12.5}] eq {ss_hot 12.5}} "[sizing::binding {tt 10.0 ss_hot 12.5}]"
    check {[sizing::binding {ss_hot 12.5 tt 10.0}] eq {ss_hot 12.5}} "[sizing::binding {ss_hot 12.5 tt 10.0}]"
}

tests::test sizing_binding_refuses_no_corner {
    refused {sizing::binding {}} "no corner"
}

# The width of a group is set at the corner that asks for the most; at
# every other corner the same width gives at least the group's gm/Id.
tests::test sizing_group_meets_gm_id_everywhere {
    set corners [sizing_corners]
    set result [sizing::size $corners]
    lassign [dict get $::design::groups pair] - target
    dict for {corner points} [dict get $result points] {
        set gm_id [dict get $points pair gm_id]
        check {$gm_id >= $target - 1e-6} "pair gm/Id $gm_id at $corner"
    }
}

# ----------------------------------------------------------------------
# Limits, just past and just inside
# ----------------------------------------------------------------------

tests::test sizing_saturation_margin_limit {
    set limit $sizing::saturation_margin
    check {[sizing::verdict m tt [expr {$limit - 0.0005}] min $limit] ne ""} "just under passed"
    check {[sizing::verdict m tt [expr {$limit + 0.0005}] min $limit] eq ""} "just over failed"
}

tests::test sizing_stack_margin_limit {
    set limit $sizing::stack_margin
    check {[sizing::verdict s sf_cold [expr {$limit - 0.0005}] min $limit] ne ""} "just under passed"
    check {[sizing::verdict s sf_cold [expr {$limit + 0.0005}] min $limit] eq ""} "just over failed"
}

tests::test sizing_fold_limit {
    set limit $sizing::fold_limit
    check {[sizing::verdict f ss_hot [expr {$limit + 0.0005}] max $limit] ne ""} "just over passed"
    check {[sizing::verdict f ss_hot [expr {$limit - 0.0005}] max $limit] eq ""} "just under failed"
}

# The top sources against the tail, through the whole script
tests::test sizing_top_fraction_limit {
    set corners [sizing_corners]
    set kept $::design::currents
    set tail [dict get $kept tail]
    try {
        dict set ::design::currents top [expr {0.624 * $tail}]
        set low [sizing::size $corners]
        dict set ::design::currents top [expr {0.626 * $tail}]
        set high [sizing::size $corners]
    } finally {
        set ::design::currents $kept
    }
    check {[lsearch -glob [dict get $low failures] "*top source over tail*"] >= 0} "0.624 of the tail passed"
    check {[lsearch -glob [dict get $high failures] "*top source over tail*"] < 0} "0.626 of the tail failed"
}

# ----------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------

tests::test sizing_missing_table_fails {
    set kept_root $sizing::root
    set kept_tables $sizing::tables
    set sizing::root [fresh_dir sizing_no_tables]
    set sizing::tables [dict create]
    try {
        refused {sizing::table pfet tt 1} "pfet_tt_l1.tbl is missing" "make tables"
    } finally {
        set sizing::root $kept_root
        set sizing::tables $kept_tables
    }
}

tests::test sizing_garbled_table_fails {
    variable root
    set dir [fresh_dir sizing_garbled]
    set good [file join $root sizing tables pfet_tt_l1.tbl]
    set lines [split [fileutil::cat $good] \n]

    fileutil::writeFile [file join $dir bad_row.tbl] [join [lreplace $lines 5 5 "12.0 3e-7 oops 1e-15 1.1 0.1 4e-16"] \n]
    refused {sizing::read_table [file join $dir bad_row.tbl]} "line 6" "seven numbers"

    fileutil::writeFile [file join $dir short_row.tbl] [join [lreplace $lines 5 5 "12.0 3e-7 1e-2 1e-15 1.1 0.1"] \n]
    refused {sizing::read_table [file join $dir short_row.tbl]} "line 6" "seven numbers"

    fileutil::writeFile [file join $dir no_header.tbl] [join [lreplace $lines 0 0 "# a table from elsewhere"] \n]
    refused {sizing::read_table [file join $dir no_header.tbl]} "line 1"

    set swapped [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]
    fileutil::writeFile [file join $dir swapped.tbl] [join $swapped \n]
    refused {sizing::read_table [file join $dir swapped.tbl]} "does not rise"
}

tests::test sizing_value_outside_table_fails {
    refused {sizing::density_at pfet tt 1 200} "outside the table"
}

# ----------------------------------------------------------------------
# Tabled lengths
# ----------------------------------------------------------------------

# The design's groups and diodes with one entry replaced, run through the
# size step with an empty table cache. Returns {code message tables},
# tables being the keys that the step read.
proc tests::size_with {kind name spec} {
    set corners [sizing_corners]
    set kept_groups $::design::groups
    set kept_diodes $::design::diodes
    set kept_tables $sizing::tables
    set sizing::tables [dict create]
    try {
        dict set ::design::$kind $name $spec
        set code [catch {sizing::size $corners} message]
        set read [dict keys $sizing::tables]
    } finally {
        set ::design::groups $kept_groups
        set ::design::diodes $kept_diodes
        set sizing::tables $kept_tables
    }
    return [list $code $message $read]
}

proc tests::check_length_refused {kind name spec label} {
    lassign [size_with $kind $name $spec] code message read
    set length [lindex $spec end]
    check {$code != 0} "$label at L = $length um accepted"
    check {[llength [split $message \n]] == 1} "message is not one line: $message"
    foreach pattern [list "$label at L = $length um" "L = 0.5, 1, 2, 4, 8, 20 um" TABLE_LENGTHS] {
        check {[string match *$pattern* $message]} "message lacks '$pattern': $message"
    }
    check {![llength $read]} "tables read before the refusal: $read"
}

tests::test sizing_group_at_3_um_refused {
    check_length_refused groups nsink {nfet 8 3} "group nsink"
}

tests::test sizing_group_just_under_8_um_refused {
    check_length_refused groups ptail {pfet 8 7.995} "group ptail"
}

tests::test sizing_diode_at_6_um_refused {
    check_length_refused diodes ncas {nfet 6} "diode ncas"
}

tests::test sizing_group_at_8_um_accepted {
    lassign [size_with groups nsink {nfet 8 8}] code message read
    check {$code == 0} "refused: $message"
    check {[lsearch -exact $read {nfet tt 8}] >= 0} "no L = 8 um table read: $read"
    check {[dict get $message widths sink] > 0} "sink width [dict get $message widths sink]"
}

tests::test sizing_group_at_20_um_accepted {
    lassign [size_with groups ptop {pfet 8 20}] code message read
    check {$code == 0} "refused: $message"
    check {[lsearch -exact $read {pfet tt 20}] >= 0} "no L = 20 um table read: $read"
    check {[dict get $message widths top] > 0} "top width [dict get $message widths top]"
}

# Every length of the Makefile has a table for each device and corner,
# and no table lies at another length.
tests::test sizing_tabled_lengths_match_table_files {
    variable root
    set lengths [sizing::tabled_lengths]
    set expected {}
    foreach device {nfet pfet} {
        dict for {corner -} [sizing_corners] {
            foreach length $lengths {
                lappend expected ${device}_${corner}_l[string map {. p} $length].tbl
            }
        }
    }
    set present [lmap path [glob -nocomplain -directory [file join $root sizing tables] *.tbl] {file tail $path}]
    set missing [lmap name $expected {if {$name in $present} continue; set name}]
    set extra [lmap name $present {if {$name in $expected} continue; set name}]
    check {![llength $missing]} "no table [join $missing {, }]"
    check {![llength $extra]} "tables outside TABLE_LENGTHS: [join $extra {, }]"
}

tests::test sizing_lengths_missing_makefile_refused {
    refused {sizing::read_lengths [file join [fresh_dir lengths_none] Makefile]} "cannot read" "TABLE_LENGTHS"
}

tests::test sizing_lengths_garbled_refused {
    set dir [fresh_dir lengths_garbled]
    foreach {name text patterns} {
        word       "TABLE_LENGTHS = 0.5 1 two\n"            {"line 1" "cannot read"}
        zero       "X = 1\nTABLE_LENGTHS = 0 1 2\n"         {"line 2" "cannot read"}
        continued  "TABLE_LENGTHS = 0.5 1 \\\n  2 4\n"      {"line 1" "cannot read"}
        empty      "TABLE_LENGTHS =\n"                      {"line 1" "cannot read"}
        default    "TABLE_LENGTHS ?= 0.5 1\n"               {"line 1" "cannot read"}
        appended   "TABLE_LENGTHS = 0.5 1\nTABLE_LENGTHS += 8\n" {"2 times"}
        absent     "TABLE_CORNERS = tt\n"                   {"0 times"}
    } {
        set path [file join $dir $name.mk]
        fileutil::writeFile $path $text
        refused {sizing::read_lengths $path} {*}$patterns
    }
    fileutil::writeFile [file join $dir good.mk] "TABLE_LENGTHS := 0.5 1 2\n"
    check {[sizing::read_lengths [file join $dir good.mk]] eq {0.5 1 2}} "good.mk read as [sizing::read_lengths [file join $dir good.mk]]"
}

# ----------------------------------------------------------------------
# Whole units
# ----------------------------------------------------------------------

# Committed currents with the tail at tail_units of the PMOS mirror's
# unit, the sinks unchanged, as {currents side areas}
proc tests::tail_at {tail_units} {
    variable root
    set corners [sizing_corners]
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents side areas
    lassign [sizing::with_design $currents $areas {
        lassign [sizing::group_densities $corners] densities
        sizing::search_units $currents $densities
    }] tail_unit
    set sink [expr {[dict get $currents top] + [dict get $currents tail] / 2.0}]
    set tail [expr {$tail_units * $tail_unit}]
    dict set currents tail $tail
    dict set currents top [expr {$sink - $tail / 2.0}]
    return [list $currents $side $areas]
}

# Sizes, failures and the model's refusal at a fixed Cc side
proc tests::judge {currents side areas} {
    set corners [sizing_corners]
    return [sizing::with_design $currents $areas {
        set result [sizing::size $corners]
        set reason ""
        if {![llength [dict get $result failures]]} {
            lassign [sizing::predict_side $result $side $corners] - - reason
        }
        list [dict get $result failures] $reason
    }]
}

# A tail of 27.5 units lies between two counts. As it stands the mirror
# cannot draw it; rounded down to the committed 27 units it keeps every
# target at the committed Cc, and rounded up to 28 units the top sources
# fall to 5.63 uA and the falling edge at ss_hot takes 958 ns in the
# model, past the settling target of the measured allowance.
tests::test sizing_rounding_between_counts {
    lassign [tail_at 27.5] currents side areas
    lassign [judge $currents $side $areas] failures reason
    check {[lsearch -glob $failures "pmirror: tail carries * 27.5 units of *whole units*"] >= 0} "exact tail passed: $failures"

    set down [sizing::with_design $currents $areas {sizing::round_units $currents [sizing_corners] down}]
    lassign [judge $down $side $areas] failures reason
    check {$failures eq "" && $reason eq ""} "rounded down: $failures $reason"

    set up [sizing::with_design $currents $areas {sizing::round_units $currents [sizing_corners] up}]
    lassign [judge $up $side $areas] failures reason
    check {$failures eq "" && [string match "ss_hot settles in * ns" $reason]} "rounded up: $failures '$reason'"
    check {[dict get $up tail] > [dict get $down tail]} "rounding went the same way"
}

tests::test sizing_sinks_odd_units_fail {
    variable root
    set corners [sizing_corners]
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents side areas
    lassign [sizing::with_design $currents $areas {
        lassign [sizing::group_densities $corners] densities
        sizing::search_units $currents $densities
    }] - sink_unit
    set units [expr {int(round(([dict get $currents top] + [dict get $currents tail] / 2.0) / $sink_unit))}]
    set odd [expr {$units % 2 ? $units : $units + 1}]
    dict set currents top [expr {$odd * $sink_unit - [dict get $currents tail] / 2.0}]
    lassign [judge $currents $side $areas] failures
    check {[lsearch -glob $failures "nmirror: sink, sink have odd unit counts*"] >= 0} "failures $failures"
}

# The reference of each bias mirror against the rule: the most fingers
# that give the fixed outputs even units at 0.42 um or wider, with the
# count times L within the reference span
tests::test sizing_mirror_reference_fingers {
    variable root
    set corners [sizing_corners]
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents side areas
    sizing::with_design $currents $areas {
        lassign [sizing::group_densities $corners] densities
        foreach cell {nmirror pmirror} {
            lassign [sizing::mirror_unit $cell $densities] fingers unit finger
            lassign [dict get $::design::cells $cell] - reference
            lassign [dict get [sizing::devices] $reference] group current
            set density [dict get $densities $group]
            set length [lindex [dict get $::design::groups $group] 2]
            check {$current / ($fingers * $density) >= 0.42} "$cell: $fingers fingers under 0.42 um"
            check {$fingers * $length <= $::design::reference_span} "$cell: $fingers fingers of L = $length um"
            set more [expr {$fingers + 2}]
            set wider [expr {$current / ($more * $density)}]
            set even [expr {$more % 4 == 0 && ($cell ne "nmirror" || $more % 8 == 0)}]
            check {$wider < 0.42 || !$even || $more * $length > $::design::reference_span} \
                "$cell: $more fingers would also do"
        }
    }
}

# A span of exactly the committed reference's fingers times L keeps its
# count, and one just under it leaves the reference fewer fingers or
# none that the rule allows.
tests::test sizing_mirror_reference_span {
    variable root
    set corners [sizing_corners]
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents side areas
    sizing::with_design $currents $areas {
        lassign [sizing::group_densities $corners] densities
        set length [lindex [dict get $::design::groups nsink] 2]
        set kept $::design::reference_span
        try {
            lassign [sizing::mirror_unit nmirror $densities] fingers
            set ::design::reference_span [expr {$fingers * $length}]
            lassign [sizing::mirror_unit nmirror $densities] inside
            set ::design::reference_span [expr {$fingers * $length - 0.01}]
            set code [catch {sizing::mirror_unit nmirror $densities} past]
        } finally {
            set ::design::reference_span $kept
        }
    }
    check {$inside == $fingers} "span of exactly $fingers fingers gave $inside"
    check {$code != 0 || [lindex $past 0] < $fingers} "span just under $fingers fingers gave $past"
}

# ----------------------------------------------------------------------
# Cc choice
# ----------------------------------------------------------------------

tests::test sizing_cc_takes_faster_side_in_both_orders {
    set target $::design::margin_target
    set a [list 4.0 [expr {$target + 5}] 500e-9 ""]
    set b [list 4.5 [expr {$target + 9}] 480e-9 ""]
    check {[sizing::best_side [list $a $b]] eq "4.5"} "[sizing::best_side [list $a $b]]"
    check {[sizing::best_side [list $b $a]] eq "4.5"} "[sizing::best_side [list $b $a]]"
}

# Equal current, margins just either side of the target: the faster side
# misses it and the slower one is taken.
tests::test sizing_cc_margins_straddle_target {
    set target $::design::margin_target
    set under [list 3.5 [expr {$target - 0.01}] 400e-9 ""]
    set over [list 3.75 [expr {$target + 0.01}] 450e-9 ""]
    check {[sizing::best_side [list $under $over]] eq "3.75"} "[sizing::best_side [list $under $over]]"
    check {[sizing::best_side [list $over $under]] eq "3.75"} "[sizing::best_side [list $over $under]]"
    check {[sizing::best_side [list $under]] eq ""} "a side under the target taken"
}

tests::test sizing_cc_tie_takes_smaller_side {
    set target $::design::margin_target
    set small [list 4.0 [expr {$target + 1}] 450e-9 ""]
    set large [list 4.25 [expr {$target + 2}] 450e-9 ""]
    check {[sizing::best_side [list $large $small]] eq "4.0"} "[sizing::best_side [list $large $small]]"
    check {[sizing::best_side [list $small $large]] eq "4.0"} "[sizing::best_side [list $small $large]]"
}

tests::test sizing_cc_refused_side_not_taken {
    set target $::design::margin_target
    set refused [list 3.0 [expr {$target + 3}] 300e-9 "ss_hot settles in 900 ns"]
    set kept [list 3.25 [expr {$target + 4}] 700e-9 ""]
    check {[sizing::best_side [list $refused $kept]] eq "3.25"} "[sizing::best_side [list $refused $kept]]"
}

# ----------------------------------------------------------------------
# Sizes files that a primitive cannot draw
# ----------------------------------------------------------------------

tests::test sizing_sizes_committed_pass {
    variable root
    sizing::check_sizes [file join $root netlist opamp_sizes.spice]
}

tests::test sizing_sizes_output_not_whole_units_refused {
    refused {sizing::check_sizes [sizes_with nf_pcas_sink 3]} "cell nmirror" "pcas_sink has 3 fingers" "whole two-finger units"
}

tests::test sizing_sizes_odd_pair_split_refused {
    refused {sizing::check_sizes [sizes_with nf_pair 3]} "cell pair" "3 fingers a side" "fingers times mult even"
}

tests::test sizing_sizes_two_odd_groups_refused {
    refused {sizing::check_sizes [sizes_with nf_sink 6]} "cell nmirror" "sink, sink have odd unit counts"
}

tests::test sizing_sizes_mirror_finger_differs_refused {
    refused {sizing::check_sizes [sizes_with w_sink 0.90]} "cell nmirror" "w_sink differs from w_nbias"
}

tests::test sizing_sizes_odd_device_refused {
    refused {sizing::check_sizes [sizes_with nf_pout 3]} "cell pout" "3 fingers" "fingers times mult even"
}

tests::test sizing_sizes_cc_side_refused {
    refused {sizing::check_sizes [sizes_with w_cc 1.99]} "Cc unit side 1.99 um" "2 um to 30 um"
}

tests::test sizing_sizes_garbled_refused {
    refused {sizing::check_sizes [sizes_with nf_top two]} "nf_top = two is not a number"
}

tests::test sizing_sizes_missing_refused {
    refused {sizing::check_sizes [file join [fresh_dir sizes_none] absent.spice]} "cannot read"
}

# ----------------------------------------------------------------------
# Limits and sign-off files
# ----------------------------------------------------------------------

tests::test limits_reads_rows_of_the_signoff_file {
    variable root
    set row [limits::row [file join $root signoff opamp.toml] dc_gain_cm_low]
    check {[dict get $row min] == 70 && [dict get $row figure] eq "ac_cm.dc_gain_low_db"} "row $row"
}

tests::test limits_refuses_array_over_lines {
    set path [file join [fresh_dir limits_array] broken.toml]
    fileutil::writeFile $path "\[library\]\ncells = \[\"a\",\n  \"b\"\]\n"
    refused {limits::read $path} "broken.toml:2" "cannot read"
}
