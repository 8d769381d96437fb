# ----------------------------------------------------------------------
# build_amplifier.tcl  draw the amplifier's cells, check DRC, write views
# ----------------------------------------------------------------------
#
# Run inside Magic with the kit's rc file and BUILD set. The group cells,
# the floorplan and the wired top cell opamp are drawn three times in
# this session and timed, and the last drawing is checked and written.
# Exits 1 on a refused size, a refused wire or any DRC error.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root locant]

if {[catch {
    package require locant
    source [file join $root sizing size_opamp.tcl]
    source [file join $root sizing design.tcl]
    source [file join $root layout amplifier.tcl]
    set build $env(BUILD)
    set sizes [file join $root netlist opamp_sizes.spice]
    set netlist [file join $root netlist opamp.spice]

    # Three timed drawings in this session, the first two under names of
    # their own and left unsaved
    set times {}
    foreach suffix {_t1 _t2 ""} {
        set spent [time {
            set groups [amplifier::groups $sizes $suffix]
            lassign [amplifier::floorplan $netlist $suffix] block placed heights crossing
            set top [amplifier::top opamp$suffix $block $placed]
        }]
        lappend times [format %.2f [expr {[lindex $spent 0] / 1e6}]]
    }
    puts "build_amplifier.tcl: drawing times [join $times { s, }] s"

    foreach cell [concat $groups $block $top] {
        set errors [locant::drc_errors $cell]
        if {$errors ne ""} {
            error "build_amplifier.tcl: $cell has [llength $errors] DRC errors:\n[join $errors \n]"
        }
    }
    file mkdir [file join $build mag] [file join $build gds]
    foreach cell [cellname list allcells] {
        if {$cell eq "(UNNAMED)" || [regexp {_t[12]$} $cell]} {
            continue
        }
        load $cell -silent
        cellname filepath $cell [file normalize [file join $build mag]]
        save
    }
    foreach cell [concat $groups $block $top] {
        load $cell -silent
        gds write [file join $build gds $cell.gds]
    }

    # floorplan figures
    lassign [locant::cell_box $block] x1 y1 x2 y2
    puts [format "build_amplifier.tcl: %s %.2f x %.2f um" $block [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
    dict for {row spec} $placed {
        lassign $spec y height width
        puts [format "build_amplifier.tcl: row %d at %.2f um, %.2f um wide, %.2f um high" $row $y $width $height]
    }
    dict for {row nets} $crossing {
        puts [format "build_amplifier.tcl: channel under row %d, %.2f um, %d nets: %s" $row \
            [dict get $heights $row] [llength $nets] [join $nets {, }]]
    }
    puts "build_amplifier.tcl: [llength $groups] group cells, $block and $top drawn, DRC clean"
} message]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
