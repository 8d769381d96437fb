# ----------------------------------------------------------------------
# device_cells.test.tcl  drawn geometry of the device test cells
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::device_roles {} tests::count_roles centroid::device_role {device dummy}

source [file join $tests::root layout cells.tcl]

foreach {cell call} $test_cells {
    if {![string match device_* $cell]} {
        continue
    }
    set options [lrange $call 1 end]
    set fingers [expr {[dict get $options -fingers] * [dict get $options -mult]}]
    set body [expr {[dict exists $options -body] ? [dict get $options -body] : "S"}]

    tests::test ${cell}_dummies_at_both_ends [string map [list CELL $cell] {
        set devices [drawn_devices CELL [built_cell CELL]]
        set faults [centroid::row_end_faults $devices centroid::device_role 1]
        check {$faults eq ""} $faults
    }]

    tests::test ${cell}_finger_counts [string map [list CELL $cell FINGERS $fingers] {
        set counts [device_roles [drawn_devices CELL [built_cell CELL]]]
        check {$counts eq {device FINGERS dummy 2}} "counts $counts, expected FINGERS and 2 dummies"
    }]

    tests::test ${cell}_body_on_BODY [string map [list CELL $cell BODY $body] {
        set devices [drawn_devices CELL [built_cell CELL]]
        set bodies [lsort -unique [lmap device $devices {dict get $device substrate}]]
        check {$bodies eq "BODY"} "device bodies on $bodies"
    }]
}

# ----------------------------------------------------------------------
# Calls beyond the test cells
# ----------------------------------------------------------------------

tests::test device_two_dummies_each_end {
    set name [locant::device -type p -w 2 -l 1 -fingers 2 -mult 2 -dummies 2 -name t_dev_d2]
    set devices [drawn_devices $name]
    set errors [locant::drc_errors $name]
    locant::discard $name
    set faults [centroid::row_end_faults $devices centroid::device_role 2]
    check {$faults eq ""} $faults
    check {[device_roles $devices] eq {device 4 dummy 4}} "counts [device_roles $devices]"
    check {$errors eq ""} $errors
}

tests::test device_ports_in_order {
    variable scratch
    set name [locant::device -type n -w 1 -fingers 2 -body VB -name t_dev_ports]
    drawn_devices $name
    locant::discard $name
    set text [fileutil::cat [file join $scratch extract_$name $name.ext]]
    set ports [lmap {all port index} [regexp -all -inline {port "([A-Z]+)" ([0-9]+)} $text] {list $index $port}]
    set ports [lmap item [lsort -integer -index 0 $ports] {lindex $item 1}]
    check {$ports eq {D G S VB}} "ports $ports"
}
