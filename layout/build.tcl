# ----------------------------------------------------------------------
# build.tcl  draw one test cell, check DRC, write views
# ----------------------------------------------------------------------
#
# Run inside Magic with the kit's rc file, with CELL and BUILD set in the
# environment. Exits 1 on a refused call or any DRC error.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root locant]

# Draw a cell after the cells that its call names in -around or -cells
proc draw {cell} {
    global calls drawn
    set call [dict get $calls $cell]
    set arguments [lrange $call 1 end]
    foreach option {-around -cells} {
        if {[dict exists $arguments $option]} {
            foreach part [dict get $arguments $option] {
                draw $part
            }
        }
    }
    locant::[lindex $call 0] {*}$arguments -name $cell
    lappend drawn $cell
}

if {[catch {
    package require locant
    source [file join $root layout cells.tcl]
    set cell $env(CELL)
    set build $env(BUILD)
    if {![dict exists $test_cells $cell]} {
        error "build.tcl: no call for cell $cell in layout/cells.tcl"
    }
    set calls [dict merge $part_cells $enclosed_cells $test_cells]
    set drawn {}
    draw $cell

    set errors [locant::drc_errors $cell]
    if {$errors ne ""} {
        error "build.tcl: $cell has [llength $errors] DRC errors:\n[join $errors \n]"
    }
    file mkdir [file join $build mag] [file join $build gds]
    foreach name $drawn {
        load $name -silent
        cellname filepath $name [file normalize [file join $build mag]]
        save
    }
    load $cell -silent
    gds write [file join $build gds $cell.gds]
    puts "build.tcl: $cell drawn, DRC clean"
} message]} {
    puts stderr $message
    exit 1
}
exit 0
