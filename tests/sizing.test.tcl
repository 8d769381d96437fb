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

    fileutil::writeFile [file join $dir bad_row.tbl] [join [lreplace $lines 5 5 "12.0 3e-7 oops 1e-15 1.1 0.1"] \n]
    refused {sizing::read_table [file join $dir bad_row.tbl]} "line 6" "six numbers"

    fileutil::writeFile [file join $dir no_header.tbl] [join [lreplace $lines 0 0 "# a table from elsewhere"] \n]
    refused {sizing::read_table [file join $dir no_header.tbl]} "line 1"

    set swapped [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]
    fileutil::writeFile [file join $dir swapped.tbl] [join $swapped \n]
    refused {sizing::read_table [file join $dir swapped.tbl]} "does not rise"
}

tests::test sizing_value_outside_table_fails {
    refused {sizing::density_at pfet tt 1 200} "outside the table"
}
