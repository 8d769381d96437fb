# ----------------------------------------------------------------------
# compensation_fault.test.tcl  halved-Cc fault patch on any sizes file
# ----------------------------------------------------------------------

namespace eval tests {}
source [file join $tests::root sizing supply_study.tcl]
source [file join $tests::root sizing studies.tcl]
source [file join $tests::root sizing design.tcl]

namespace eval tests {
    variable halved_patch [file join $root tests faults compensation_halved.patch]
}

# Tracked files copied to NAME/tree, the sizes file replaced by the text
# given, and the fault patch applied exactly; returns the tree
proc tests::halved_copy {name {sizes ""}} {
    variable root
    variable halved_patch
    set tree [file join [fresh_dir $name] tree]
    study::copy_tree $root $tree
    if {$sizes ne ""} {
        fileutil::writeFile [file join $tree netlist opamp_sizes.spice] $sizes
    }
    set output [study::apply_patch $tree $halved_patch]
    foreach file {layout/amplifier.tcl netlist/opamp.spice} {
        check {[regexp "patching file $file" $output]} "$file not patched: $output"
    }
    check {![regexp {opamp_sizes} $output]} "the patch edits the sizes file: $output"
    return $tree
}

proc tests::case_text {name} {
    variable root
    return [fileutil::cat [file join $root tests cases $name]]
}

# The case's sizes with the value of w_cc replaced
proc tests::with_side {name side} {
    set text [case_text $name]
    check {[regsub -line {^(\.param w_cc\s+=\s+)\S+} $text "\\1$side" text] == 1} "$name holds no w_cc"
    return $text
}

# Call of opamp_cc that the tree's layout script makes from its sizes
# file, in a Magic run of its own. With draw set the array is drawn too.
# A refused size fails with the script's message.
proc tests::layout_call {tree {draw 0}} {
    set dir [file join [file dirname $tree] magic]
    file mkdir $dir
    set script [file join $dir call.tcl]
    fileutil::writeFile $script [join [list [list set tree $tree] [list set draw $draw] {
        lappend auto_path [file join $tree locant]
        if {[catch {
            package require locant
            source [file join $tree sizing size_opamp.tcl]
            source [file join $tree sizing design.tcl]
            source [file join $tree layout amplifier.tcl]
            set sizes [sizing::check_sizes [file join $tree netlist opamp_sizes.spice]]
            set call [dict get [amplifier::calls $sizes] opamp_cc]
            puts "opamp_cc call: $call"
            if {$draw} {
                locant::[lindex $call 0] {*}[lrange $call 1 end] -name halved_cc
                puts "opamp_cc drawn"
            }
        } message]} {
            puts "opamp_cc refused: [regsub -all {\s*\n\s*} $message { }]"
            exit 1
        }
        exit 0
    }] \n]
    lassign [run_command {*}[magic_command] $script < /dev/null] code output
    if {$code || ![regexp -line {^opamp_cc call: (.*)$} $output -> call]} {
        set last [lindex [regexp -all -inline -line {^opamp_cc refused: .*$} $output] end]
        error "layout script: [expr {$last ne "" ? $last : [string range $output end-300 end]}]"
    }
    if {$draw && ![regexp -line {^opamp_cc drawn$} $output]} {
        error "layout script: opamp_cc not drawn: [string range $output end-300 end]"
    }
    return $call
}

# W and L that the tree's schematic gives each MIM instance of opamp_cc,
# from ngspice with a stand-in for the kit's capacitor that puts both on
# nodes: {XA {w l} XDUM {w l}}
proc tests::schematic_sizes {tree} {
    set deck [join [list "* sizes of the MIM units of opamp_cc" \
        ".include [file join $tree netlist opamp.spice]" \
        ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=0 L=0" \
        "Rc  c0 c1 1" "Vw  w  0  {W}" "Rw  w  0  1" "Vl  l  0  {L}" "Rl  l  0  1" \
        ".ends" "Xcc a 0 opamp_cc" ".control" "op" \
        "let xa_w = v(xcc.xa.w)" "let xa_l = v(xcc.xa.l)" \
        "let xdum_w = v(xcc.xdum.w)" "let xdum_l = v(xcc.xdum.l)" \
        "print xa_w" "print xa_l" "print xdum_w" "print xdum_l" ".endc" ".end"] \n]
    set figures [run_deck [file join [file dirname $tree] schematic] $deck]
    set sizes [dict create]
    foreach instance {XA XDUM} {
        set key [string tolower $instance]
        foreach side {w l} {
            if {![dict exists $figures ${key}_$side]} {
                error "ngspice printed no ${key}_$side: $figures"
            }
        }
        dict set sizes $instance [list [dict get $figures ${key}_w] [dict get $figures ${key}_l]]
    }
    return $sizes
}

# The side is the grid point nearest the side of half the MIM estimate
proc tests::check_halved_side {full side} {
    set grid [locant::rule_um grid]
    set half [expr {[sizing::cc_of $full] / 2}]
    check {abs($side / $grid - round($side / $grid)) < 1e-6} "$side um is off the $grid um grid"
    check {[sizing::cc_of [expr {$side - $grid / 2}]] <= $half && $half <= [sizing::cc_of [expr {$side + $grid / 2}]]} \
        "$side um is not the grid point nearest half of a $full um unit"
}

# Both sides of the schematic's units and the layout call carry side
proc tests::check_both_carry {tree side} {
    set call [layout_call $tree]
    check {[dict get [lrange $call 1 end] -w] == $side && [dict get [lrange $call 1 end] -l] == $side} \
        "layout call $call, wanted $side um"
    dict for {instance sizes} [schematic_sizes $tree] {
        lassign $sizes w l
        check {abs($w - $side) < 1e-9 && abs($l - $side) < 1e-9} "schematic $instance W $w L $l, wanted $side um"
    }
}

# ----------------------------------------------------------------------
# Patch on the committed sizes and on another sizes file
# ----------------------------------------------------------------------

tests::test compensation_fault_applies_to_committed_tree {
    variable root
    set tree [halved_copy fault_committed]
    set sizes [file join $tree netlist opamp_sizes.spice]
    check {[fileutil::cat $sizes] eq [fileutil::cat [file join $root netlist opamp_sizes.spice]]} "sizes file changed"
    set full [dict get [sizing::read_sizes $sizes] w_cc]
    set call [layout_call $tree]
    set side [dict get [lrange $call 1 end] -w]
    check_halved_side $full $side
    check {$side < $full} "halved side $side um, full $full um"
    check_both_carry $tree $side
}

# A 6.25 um unit of 82.88 fF by the estimate halves to 4.365 um, 41.42 fF
tests::test compensation_fault_applies_to_other_sizes {
    set tree [halved_copy fault_other [case_text sizes_cc_6p25.spice]]
    check {[dict get [sizing::read_sizes [file join $tree netlist opamp_sizes.spice]] w_cc] == 6.25} "case not in place"
    check_halved_side 6.25 4.365
    check_both_carry $tree 4.365
    set call [layout_call $tree 1]
    check {[lindex $call 0] eq "cap_array" && [dict get [lrange $call 1 end] -assign] eq "A 4"} "call $call"
}

# 2.90 um halves to 2.0 um, the array's least side; 2.89 um to 1.99 um,
# which the array refuses, so the build fails rather than clamp
tests::test compensation_fault_at_least_array_side {
    set tree [halved_copy fault_least [with_side sizes_cc_6p25.spice 2.90]]
    check_both_carry $tree 2
    layout_call $tree 1
    set tree [halved_copy fault_below [with_side sizes_cc_6p25.spice 2.89]]
    refused {layout_call $tree 1} "-w 1.99" "out of range"
}

# ----------------------------------------------------------------------
# Missing and garbled sizes in the patched copy
# ----------------------------------------------------------------------

tests::test compensation_fault_refuses_bad_sizes {
    set text [case_text sizes_cc_6p25.spice]
    set no_cc [regsub -line -all {^\.param w_cc\s.*\n} $text ""]
    check {$no_cc ne $text} "case holds no w_cc line"
    set garbled [with_side sizes_cc_6p25.spice 6.2.5]
    set cut [join [lrange [split $text \n] 0 10] \n]\n
    foreach {name sizes patterns built} [list \
            missing  {}       {"cannot read" opamp_sizes.spice} "No rule to make target 'netlist/opamp_sizes.spice'" \
            no_cc    $no_cc   {"names no w_cc"}                   "names no w_cc" \
            garbled  $garbled {w_cc "6.2.5" "not a number"}       "w_cc = 6.2.5 is not a number" \
            cut      $cut     {"names no w_pair"}                 "names no w_pair"] {
        set tree [halved_copy fault_bad_$name $text]
        set path [file join $tree netlist opamp_sizes.spice]
        if {$name eq "missing"} {
            file delete $path
        } else {
            fileutil::writeFile $path $sizes
        }
        refused {layout_call $tree} {*}$patterns
        lassign [run_command make -C $tree layout] code output
        check {$code != 0 && [string first $built $output] >= 0} "$name: make layout gave $code:\n$output"
        check {![file exists [file join $tree build gds opamp_cc.gds]]} "$name: opamp_cc drawn"
        if {$name in {missing no_cc}} {
            refused {schematic_sizes $tree} ngspice
        }
    }
}

# ----------------------------------------------------------------------
# Halved-Cc study
# ----------------------------------------------------------------------

tests::test compensation_fault_study_variant {
    set studies::folder [fresh_dir fault_study]
    set netlist [studies::halved_variant]
    set tree [file dirname [file dirname $netlist]]
    variable root
    set path [file join $tree netlist opamp_sizes.spice]
    check {[fileutil::cat $path] eq [fileutil::cat [file join $root netlist opamp_sizes.spice]]} "sizes file changed"
    set full [dict get [sizing::read_sizes $path] w_cc]
    dict for {instance sizes} [schematic_sizes $tree] {
        lassign $sizes w l
        check {$w == $l} "$instance W $w L $l"
        check_halved_side $full $w
    }
    check {[regexp {proc amplifier::halved_side} [fileutil::cat [file join $tree layout amplifier.tcl]]]} \
        "layout script of the variant not patched"
}
