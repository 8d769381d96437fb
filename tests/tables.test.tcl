# ----------------------------------------------------------------------
# tables.test.tcl  gm/Id tables against the model
# ----------------------------------------------------------------------

namespace eval tests {
    variable table_devices {nfet pfet}
    variable table_corners {tt ss_hot ff_cold sf_cold fs_hot}
    variable table_lengths {0.5 1 2 4 8 20}
    variable table_header  {gm_id id_w gds_id cgg_w vgs vdsat cdd_w}
}

proc tests::table_path {device corner length} {
    variable root
    return [file join $root sizing tables ${device}_${corner}_l[string map {. p} $length].tbl]
}

# Returns a dict of the table's comment lines, header and rows. Any line
# that is not seven numbers fails.
proc tests::read_table {path} {
    if {![file isfile $path]} {
        error "no table $path"
    }
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set rows {}
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 7
            || [lsearch -not -exact [lmap value $values {string is double -strict $value}] 1] >= 0} {
            error "[file tail $path]:$number: cannot read '$line'"
        }
        lappend rows $values
    }
    return [dict create first [lindex $lines 0] conditions [lindex $lines 1] \
        header [regexp -all -inline {\S+} [lindex $lines 2]] rows $rows]
}

proc tests::nearest_row {rows gm_id} {
    set best {}
    foreach row $rows {
        if {$best eq "" || abs([lindex $row 0] - $gm_id) < abs([lindex $best 0] - $gm_id)} {
            set best $row
        }
    }
    return $best
}

# Operating point and 1 kHz gate admittance of one W = 10 um device.
# The pfet sits under a 3.3 V source rather than on turned-round sources,
# so the deck shares no polarity trick with the characterisation deck.
proc tests::device_op {dir device process temp length vgs} {
    global env
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set model sky130_fd_pr__${device}_g5v0d10v5
    set instance @m.x1.m$model
    if {$device eq "nfet"} {
        set source 0
    } else {
        set source 3.3
    }
    set polarity [expr {$device eq "nfet" ? 1 : -1}]
    set deck [concat [list \
        "* $device at $process, |Vgs| $vgs V" \
        ".lib $library $process" \
        ".temp $temp" \
        "X1 d g s s $model W=10 L=$length" \
        "Vsource s 0 $source" \
        "Vdrain  d 0 [expr {$source + $polarity * 1.0}]" \
        "Vgate   g 0 DC [expr {$source + $polarity * $vgs}] AC 1"] \
        [list \
        ".control" \
        "op" \
        "let gm = $instance\[gm\]" \
        "let id = abs($instance\[id\])" \
        "print gm id" \
        "ac lin 1 1k 1k" \
        "let cgate = abs(imag(i(Vgate))) / (2 * pi * 1e3)" \
        "print cgate" \
        ".endc" \
        ".end"]]
    set figures [run_deck $dir [join $deck \n]]
    foreach name {gm id cgate} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name in $dir"
        }
    }
    return $figures
}

proc tests::check_row_against_op {name device corner process temp length gm_id} {
    set table [read_table [table_path $device $corner $length]]
    set conditions [dict get $table conditions]
    check {[string match "*temperature $temp C*" $conditions]} "conditions line: $conditions"
    check {[string match "*process $process,*" $conditions]} "conditions line: $conditions"

    lassign [nearest_row [dict get $table rows] $gm_id] table_gm_id table_id_w - - vgs
    set op [device_op [fresh_dir $name] $device $process $temp $length $vgs]
    set op_gm_id [expr {[dict get $op gm] / [dict get $op id]}]
    set op_id_w  [expr {[dict get $op id] / 10.0}]
    check {abs($table_gm_id / $op_gm_id - 1) <= 0.02} "gm/Id $table_gm_id in the table, $op_gm_id at op, |Vgs| $vgs V"
    check {abs($table_id_w / $op_id_w - 1) <= 0.02} "Id/W $table_id_w in the table, $op_id_w at op, |Vgs| $vgs V"
}

proc tests::refused_table {arguments args} {
    variable root
    set dir [fresh_dir tables_refused]
    set out [file join $dir out.tbl]
    set script [file join $root sizing characterise.tcl]
    if {[llength $args] && [lindex $args 0] eq "-script"} {
        set script [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set code [catch {exec tclsh $script {*}$arguments $out 2>@1} output options]
    check {$code != 0 && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} "accepted: $arguments"
    set message [string trim [string map {"child process exited abnormally" ""} $output]]
    check {[llength [split $message \n]] == 1} "message is not one line: $message"
    foreach pattern $args {
        check {[string match -nocase *$pattern* $message]} "message lacks '$pattern': $message"
    }
    check {![file exists $out]} "table written for $arguments"
}

# ----------------------------------------------------------------------
# Against the model
# ----------------------------------------------------------------------

tests::test tables_pfet_tt_l1_matches_op {
    check_row_against_op tables_pfet_tt_l1 pfet tt tt 27 1 12
}

tests::test tables_nfet_ss_hot_l0p5_matches_op {
    check_row_against_op tables_nfet_ss_hot_l0p5 nfet ss_hot ss 125 0.5 10
}

tests::test tables_nfet_sf_cold_l8_matches_op {
    check_row_against_op tables_nfet_sf_cold_l8 nfet sf_cold sf -40 8 10
}

tests::test tables_pfet_tt_l8_matches_op {
    check_row_against_op tables_pfet_tt_l8 pfet tt tt 27 8 12
}

tests::test tables_pfet_ss_hot_l20_matches_op {
    check_row_against_op tables_pfet_ss_hot_l20 pfet ss_hot ss 125 20 8
}

tests::test tables_nfet_fs_hot_l20_matches_op {
    check_row_against_op tables_nfet_fs_hot_l20 nfet fs_hot fs 125 20 12
}

# cgg_w is the instance's cgg with the overlap capacitances added, which
# must equal the capacitance seen from the gate with the drain held.
tests::test tables_cgg_matches_gate_admittance {
    set table [read_table [table_path pfet tt 1]]
    lassign [nearest_row [dict get $table rows] 12] - - - cgg_w vgs
    set op [device_op [fresh_dir tables_cgg] pfet tt 27 1 $vgs]
    set gate_w [expr {[dict get $op cgate] / 10.0}]
    check {abs($cgg_w / $gate_w - 1) <= 0.02} "cgg_w $cgg_w in the table, $gate_w from the gate admittance"
}

# Capacitance seen from the drain of a W = 10 um device with the gate
# and source held, at 1 kHz, with the drain's area and perimeter of a
# drain shared by two fingers (0.145 um of diffusion a finger)
proc tests::drain_capacitance {dir device process temp length vgs} {
    global env
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set source [expr {$device eq "nfet" ? 0 : 3.3}]
    set polarity [expr {$device eq "nfet" ? 1 : -1}]
    set deck [join [list \
        "* drain of $device at $process, |Vgs| $vgs V" \
        ".lib $library $process" \
        ".temp $temp" \
        "X1 d g s s sky130_fd_pr__${device}_g5v0d10v5 W=10 L=$length ad=1.45 pd=10.29" \
        "Vsource s 0 $source" \
        "Vgate   g 0 [expr {$source + $polarity * $vgs}]" \
        "Vdrain  d 0 DC [expr {$source + $polarity * 1.0}] AC 1" \
        ".control" \
        "ac lin 1 1k 1k" \
        "let cdrain = abs(imag(i(Vdrain))) / (2 * pi * 1e3)" \
        "print cdrain" \
        ".endc" \
        ".end"] \n]
    set figures [run_deck $dir $deck]
    if {![dict exists $figures cdrain]} {
        error "ngspice printed no cdrain in $dir"
    }
    return [dict get $figures cdrain]
}

# cdd_w is the drain's own capacitance with its overlap and junction,
# which must equal the capacitance seen from the drain with the gate
# held, at a short and a long device.
tests::test tables_cdd_matches_drain_admittance {
    foreach {device corner process temp length} {pfet tt tt 27 1 nfet ss_hot ss 125 20} {
        set table [read_table [table_path $device $corner $length]]
        lassign [nearest_row [dict get $table rows] 10] - - - - vgs - cdd_w
        set drain [drain_capacitance [fresh_dir tables_cdd_$device] $device $process $temp $length $vgs]
        set drain_w [expr {$drain / 10.0}]
        check {abs($cdd_w / $drain_w - 1) <= 0.02} "$device L $length: cdd_w $cdd_w in the table, $drain_w from the drain admittance"
    }
}

# At 27 C, Ut = kT/q. In weak inversion gm/Id = 1/(n Ut), with n from
# 1.1 to 1.6 expected of a bulk device.
tests::test tables_nfet_tt_l4_weak_inversion_slope {
    set table [read_table [table_path nfet tt 4]]
    set largest [lindex [dict get $table rows] end 0]
    set thermal [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    set low  [expr {1 / (1.6 * $thermal)}]
    set high [expr {1 / (1.1 * $thermal)}]
    set n [expr {1 / ($largest * $thermal)}]
    check {$largest >= $low && $largest <= $high} \
        [format "largest gm/Id %.2f 1/V, n = %.2f, outside %.2f to %.2f 1/V" $largest $n $low $high]
}

# ----------------------------------------------------------------------
# Every table
# ----------------------------------------------------------------------

tests::test tables_every_table_parses_and_rises {
    variable table_devices
    variable table_corners
    variable table_lengths
    variable table_header
    set problems {}
    foreach device $table_devices {
        foreach corner $table_corners {
            foreach length $table_lengths {
                set path [table_path $device $corner $length]
                set name [file tail $path]
                if {[catch {read_table $path} table]} {
                    lappend problems $table
                    continue
                }
                set first "# generated by sizing/characterise.tcl $device $corner $length; do not edit"
                if {[dict get $table first] ne $first} {
                    lappend problems "$name first line: [dict get $table first]"
                }
                if {![string match "# W 10 um, |Vds| 1.0 V, Vsb 0 V, *" [dict get $table conditions]]} {
                    lappend problems "$name conditions: [dict get $table conditions]"
                }
                if {[dict get $table header] ne $table_header} {
                    lappend problems "$name header: [dict get $table header]"
                }
                set rows [dict get $table rows]
                if {[llength $rows] < 2} {
                    lappend problems "$name has [llength $rows] rows"
                    continue
                }
                if {[lindex $rows 0 0] > 3} {
                    lappend problems "$name starts at gm/Id [lindex $rows 0 0]"
                }
                set last 0
                foreach row $rows {
                    if {[lindex $row 0] <= $last} {
                        lappend problems "$name: gm/Id [lindex $row 0] after $last"
                        break
                    }
                    set last [lindex $row 0]
                }
            }
        }
    }
    check {![llength $problems]} [join $problems "; "]
}

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

tests::test tables_refuses_unknown_device {
    refused_table {xfet tt 1} "nfet or pfet" xfet
}

tests::test tables_refuses_unknown_corner {
    refused_table {nfet nokit_corner 1} "unknown corner nokit_corner" ss_hot
}

tests::test tables_refuses_non_numeric_l {
    refused_table {pfet tt long} "L must be a number" long
}

tests::test tables_refuses_missing_limits_file {
    variable root
    set tree [fresh_dir tables_no_limits]
    file mkdir [file join $tree sizing]
    foreach script {characterise.tcl limits.tcl ngspice.tcl} {
        file copy [file join $root sizing $script] [file join $tree sizing]
    }
    refused_table {nfet tt 1} -script [file join $tree sizing characterise.tcl] \
        "no limits file" opamp.limits.toml
}

tests::test tables_refuses_unreadable_limits_line {
    variable root
    set tree [fresh_dir tables_bad_limits]
    file mkdir [file join $tree sizing] [file join $tree signoff]
    foreach script {characterise.tcl limits.tcl ngspice.tcl} {
        file copy [file join $root sizing $script] [file join $tree sizing]
    }
    set text [fileutil::cat [file join $root signoff opamp.limits.toml]]
    set text [string map {"vdd     = 3.3" "vdd     = \[3.3, 3.0\]"} $text]
    fileutil::writeFile [file join $tree signoff opamp.limits.toml] $text
    refused_table {nfet tt 1} -script [file join $tree sizing characterise.tcl] \
        "opamp.limits.toml:11" "cannot read" "vdd"
}
