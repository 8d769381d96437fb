# ----------------------------------------------------------------------
# guard_ring.test.tcl  tests of the guard ring rule on written layouts
# ----------------------------------------------------------------------

namespace eval tests {}

proc tests::guard_ring_standard {} {
    return {ntap:TAP ptap:SUB moat:MOAT}
}

proc tests::guard_ring_python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so the guard ring rule cannot run"
    }
    return $env(PYTHON_EXE)
}

# The cases are written once a run; a failure is kept and given to every test.
proc tests::guard_ring_folder {} {
    variable root
    variable guard_ring_written
    if {![info exists guard_ring_written]} {
        set python [guard_ring_python]
        set folder [fresh_dir guard_ring]
        set script [file join $root tests cases guard_ring_cases.py]
        if {[catch {exec $python $script $folder 2>@1} message]} {
            set guard_ring_written [list 1 "guard_ring_cases.py failed: $message"]
        } else {
            set guard_ring_written [list 0 $folder]
        }
    }
    lassign $guard_ring_written failed result
    if {$failed} {
        error $result
    }
    return $result
}

# Exit code and output of one run of the rule
proc tests::guard_ring {gds args} {
    variable root
    set script [file join $root checks guard_ring.py]
    set code [catch {exec [guard_ring_python] $script $gds {*}$args 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "guard_ring.py did not run: $output"
        }
        set code $status
    }
    return [list $code $output]
}

# Run the rule on a written case; check the exit code and each given text.
proc tests::guard_ring_expect {name rings code args} {
    set gds [file join [guard_ring_folder] $name.gds]
    lassign [guard_ring $gds top core {*}$rings] status output
    check {$status == $code} "exit $status, expected $code: $output"
    foreach text $args {
        check {[string first $text $output] >= 0} "no '$text' in: $output"
    }
    if {$code == 2} {
        check {[llength [split [string trim $output] \n]] <= 2} "more than one message: $output"
        check {![string match *Traceback* $output]} "crashed: $output"
    }
    return $output
}

proc tests::guard_ring_pass {kind net} {
    return "$kind:$net  closed, encloses the instance, no other transistor, reaches $net  pass"
}

# ----------------------------------------------------------------------
# Rings drawn right
# ----------------------------------------------------------------------

tests::test guard_ring_clean_passes {
    guard_ring_expect clean [guard_ring_standard] 0 \
        [guard_ring_pass ntap TAP] [guard_ring_pass ptap SUB] [guard_ring_pass moat MOAT] \
        "guard_ring: PASS"
}

tests::test guard_ring_dnwell_clean_passes {
    guard_ring_expect dnwell_clean {ptap:TAP dnwell:MOAT} 0 \
        [guard_ring_pass ptap TAP] [guard_ring_pass dnwell MOAT] "guard_ring: PASS"
}

tests::test guard_ring_instance_at_ring_edge_passes {
    guard_ring_expect instance_at_ring_edge [guard_ring_standard] 0 \
        "core at (-0.500, 0.000)" [guard_ring_pass ptap SUB] "guard_ring: PASS"
}

tests::test guard_ring_nested_rotated_passes {
    guard_ring_expect nested_rotated [guard_ring_standard] 0 \
        "core at (20.000, 10.000)" [guard_ring_pass moat MOAT] "guard_ring: PASS"
}

tests::test guard_ring_pin_labels_pass {
    guard_ring_expect pin_labels [guard_ring_standard] 0 \
        [guard_ring_pass ntap TAP] [guard_ring_pass moat MOAT] "guard_ring: PASS"
}

# ----------------------------------------------------------------------
# Open, missing or misplaced rings
# ----------------------------------------------------------------------

tests::test guard_ring_tap_ring_removed_fails {
    guard_ring_expect tap_ring_removed [guard_ring_standard] 1 \
        "ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance" \
        [guard_ring_pass moat MOAT] "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_tap_ring_gap_fails {
    guard_ring_expect tap_ring_gap [guard_ring_standard] 1 \
        "ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance" \
        "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_moat_gap_fails {
    guard_ring_expect moat_gap [guard_ring_standard] 1 \
        "moat:MOAT  fail: no closed moat ring encloses the instance" \
        [guard_ring_pass ntap TAP] "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_moat_removed_fails {
    guard_ring_expect moat_removed [guard_ring_standard] 1 \
        "moat:MOAT  fail: no closed moat ring encloses the instance" \
        "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_instance_over_ring_fails {
    guard_ring_expect instance_over_ring [guard_ring_standard] 1 \
        "ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance" \
        [guard_ring_pass ptap SUB] "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_instance_outside_ring_fails {
    guard_ring_expect instance_outside_ring [guard_ring_standard] 1 \
        "ntap:TAP  fail: no closed ntap ring" "ptap:SUB  fail: no closed ptap ring" \
        "guard_ring: FAIL (2 of 3 rings)"
}

tests::test guard_ring_solid_well_is_no_moat {
    guard_ring_expect solid_well {ntap:TAP ptap:SUB moat:TAP} 1 \
        [guard_ring_pass ntap TAP] "moat:TAP  fail: no closed moat ring encloses the instance" \
        "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_dnwell_without_nwell_ring_fails {
    guard_ring_expect dnwell_no_nwell_ring {ptap:TAP dnwell:MOAT} 1 \
        "dnwell:MOAT  fail: no closed dnwell ring encloses the instance" \
        "guard_ring: FAIL (1 of 2 rings)"
}

# ----------------------------------------------------------------------
# Block rings holding other transistors
# ----------------------------------------------------------------------

tests::test guard_ring_outer_rings_without_own_tap_ring_fails {
    guard_ring_expect outer_rings_no_tap_ring [guard_ring_standard] 1 \
        "ptap:SUB  fail: the only closed ptap ring also encloses 1 other transistor" \
        [guard_ring_pass ntap TAP] [guard_ring_pass moat MOAT] "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_outer_rings_without_own_moat_fails {
    guard_ring_expect outer_rings_no_moat [guard_ring_standard] 1 \
        "moat:MOAT  fail: the only closed moat ring also encloses 1 other transistor" \
        [guard_ring_pass ntap TAP] "guard_ring: FAIL (1 of 3 rings)"
}

foreach name {two_outer_tap_rings two_outer_tap_rings_swapped} {
    tests::test guard_ring_${name}_fails [string map [list @name $name] {
        guard_ring_expect @name ptap:SUB 1 \
            "fail: all 2 closed ptap rings also enclose other transistors, 1 at least" \
            "guard_ring: FAIL (1 of 1 rings)"
    }]
}

# ----------------------------------------------------------------------
# Ring nets
# ----------------------------------------------------------------------

# The moat's own n+ tap lies outside the instance's n-well, so it never
# stands in for the well tie.
tests::test guard_ring_moat_tap_is_no_well_tie {
    guard_ring_expect moat_tap_as_well_tie {ntap:TAP ptap:SUB moat:TAP} 1 \
        "ntap:TAP  fail: no closed ntap ring in its n-well encloses the instance" \
        [guard_ring_pass ptap SUB] [guard_ring_pass moat TAP] "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_moat_floating_fails {
    guard_ring_expect moat_floating [guard_ring_standard] 1 \
        "moat:MOAT  fail: reaches no labelled net" "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_moat_via_touching_fails {
    guard_ring_expect moat_via_touching [guard_ring_standard] 1 \
        "moat:MOAT  fail: reaches no labelled net" "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_moat_on_vss_fails {
    guard_ring_expect moat_on_vss [guard_ring_standard] 1 \
        "moat:MOAT  fail: reaches VSS, not MOAT" "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_moat_two_nets_fails {
    guard_ring_expect moat_two_nets [guard_ring_standard] 1 \
        "moat:MOAT  fail: reaches MOAT and VSS" "guard_ring: FAIL (1 of 3 rings)"
}

tests::test guard_ring_label_beside_pad_fails {
    guard_ring_expect label_beside_pad [guard_ring_standard] 1 \
        "moat:MOAT  fail: reaches no labelled net" "guard_ring: FAIL (1 of 3 rings)"
}

foreach name {two_tap_rings_inner_wrong two_tap_rings_outer_wrong} {
    tests::test guard_ring_${name}_fails [string map [list @name $name] {
        guard_ring_expect @name ptap:SUB 1 \
            "ptap:SUB  fail: reaches SUB and VSS" "guard_ring: FAIL (1 of 1 rings)"
    }]
}

# ----------------------------------------------------------------------
# Two instances, one ringed
# ----------------------------------------------------------------------

foreach name {two_instances two_instances_swapped} {
    tests::test guard_ring_${name}_fails [string map [list @name $name] {
        set output [guard_ring_expect @name [guard_ring_standard] 1 "guard_ring: FAIL (3 of 6 rings)"]
        set ringed [regexp -all {core at \(0\.000, 0\.000\) [a-z]+:[A-Z]+  closed[^\n]*  pass} $output]
        set bare [regexp -all {core at \([1-9][0-9.]*, 0\.000\) [a-z]+:[A-Z]+  fail: no closed} $output]
        check {$ringed == 3 && $bare == 3} "ringed $ringed, bare $bare: $output"
    }]
}

# ----------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------

tests::test guard_ring_label_absent_fails {
    guard_ring_expect label_absent [guard_ring_standard] 2 "guard_ring: no label MOAT in top"
}

tests::test guard_ring_label_in_subcell_fails {
    guard_ring_expect label_in_subcell [guard_ring_standard] 2 "guard_ring: no label MOAT in top"
}

tests::test guard_ring_net_without_label_fails {
    guard_ring_expect clean {ntap:TAP ptap:VDD} 2 "no label VDD"
}

tests::test guard_ring_missing_gds_fails {
    guard_ring_expect absent [guard_ring_standard] 2 "cannot read" "absent.gds"
}

tests::test guard_ring_garbled_gds_fails {
    set gds [file join [guard_ring_folder] garbled.gds]
    set handle [open $gds w]
    puts $handle "top core ntap:TAP"
    close $handle
    guard_ring_expect garbled [guard_ring_standard] 2 "garbled.gds is not a GDS stream"
}

tests::test guard_ring_truncated_gds_fails {
    set folder [guard_ring_folder]
    set handle [open [file join $folder clean.gds] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $folder truncated.gds] wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    guard_ring_expect truncated [guard_ring_standard] 2 "cannot read" "truncated.gds"
}

tests::test guard_ring_unknown_top_fails {
    lassign [guard_ring [file join [guard_ring_folder] clean.gds] TOP core ntap:TAP] code output
    check {$code == 2 && [string match "*has no cell TOP*" $output]} "exit $code: $output"
}

tests::test guard_ring_no_instance_fails {
    set gds [file join [guard_ring_folder] clean.gds]
    foreach cell {nosuch top} {
        lassign [guard_ring $gds top $cell ntap:TAP] code output
        check {$code == 2 && [string match "*no instance of $cell*" $output]} "$cell: exit $code: $output"
    }
}

tests::test guard_ring_bad_ring_fails {
    foreach ring {foo:VDD ntap ntap: :TAP} {
        lassign [guard_ring [file join [guard_ring_folder] clean.gds] top core $ring] code output
        check {$code == 2 && [string match "*bad RING '$ring'*" $output]} "$ring: exit $code: $output"
    }
}

tests::test guard_ring_without_ring_fails {
    lassign [guard_ring [file join [guard_ring_folder] clean.gds] top core] code output
    check {$code == 2 && [string match "*usage:*" $output]} "exit $code: $output"
}
