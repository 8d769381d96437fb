# ----------------------------------------------------------------------
# cells.tcl  built and drawn cells for the geometry tests
# ----------------------------------------------------------------------

namespace eval tests {}

proc tests::built_cell {cell} {
    variable root
    set path [file join $root build mag $cell.mag]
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
