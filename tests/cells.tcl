# ----------------------------------------------------------------------
# cells.tcl  built, drawn and refused cells for the tests
# ----------------------------------------------------------------------

namespace eval tests {}

# A view of a cell that make built, mag or gds
proc tests::built_cell {cell {view mag}} {
    variable root
    set path [file join $root build $view $cell.$view]
    if {![file exists $path]} {
        error "$path is missing; run make first"
    }
    return $path
}

# Magic's extraction of a cell, in a Magic of its own. A cell drawn in
# this process is saved first. Returns the .ext path.
proc tests::cell_ext {cell {path ""}} {
    variable root
    set dir [fresh_dir extract_$cell]
    if {$path eq ""} {
        load $cell -silent
        cellname filepath $cell $dir
        save
        set path [file join $dir $cell.mag]
    }
    lassign [run_command sh -c "cd '$dir' && CELL_PATH='$path' OUT_DIR='$dir' [magic_command] '[file join $root tests extract.tcl]' < /dev/null"] code output
    if {$code} {
        error "extraction of $cell failed: $output"
    }
    return [file join $dir $cell.ext]
}

proc tests::drawn_devices {cell {path ""}} {
    return [centroid::read_ext [cell_ext $cell $path]]
}

# Devices or units of each role, the roles named counted from 0
proc tests::count_roles {role_proc roles devices} {
    set counts [dict create]
    foreach role $roles {
        dict set counts $role 0
    }
    foreach device $devices {
        dict incr counts [$role_proc $device]
    }
    return $counts
}

# ----------------------------------------------------------------------
# Calls of the primitives
# ----------------------------------------------------------------------

# A refused call names the argument, the value and the range, and leaves
# the cell list as it was. Returns the message.
proc tests::refused_call {command arguments args} {
    set before [lsort [cellname list allcells]]
    set message [refused [list $command {*}$arguments] {*}$args]
    set after [lsort [cellname list allcells]]
    check {$before eq $after} "cell list changed: [lindex $after end]"
    return $message
}

proc tests::accepted_call {command arguments} {
    set name [$command {*}$arguments]
    set errors [locant::drc_errors $name]
    locant::discard $name
    check {$errors eq ""} "DRC errors in $name: $errors"
}

# The script must fail where locant::TARGET, called while the cell is
# drawn, paints on LAYER and fails, and leave no cell and no origin shift.
proc tests::drawing_failure_leaves_no_cell {target layer script} {
    set before [lsort [cellname list allcells]]
    rename ::locant::$target ::locant::${target}_kept
    proc ::locant::$target {args} "paint $layer 0 0 1000 1000\nerror {planted failure in $target}"
    set code [catch {uplevel 1 $script} message]
    rename ::locant::$target {}
    rename ::locant::${target}_kept ::locant::$target
    set after [lsort [cellname list allcells]]
    check {$code == 1 && [string match "*planted failure*" $message]} "no failure: $message"
    check {$before eq $after} "cells left behind: $after"
    check {$locant::origin eq {0 0}} "origin left at $locant::origin"
}
