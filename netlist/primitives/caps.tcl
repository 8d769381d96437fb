# ----------------------------------------------------------------------
# caps.tcl  write the schematics of the cap array test cells
# ----------------------------------------------------------------------
#
# Usage: tclsh netlist/primitives/caps.tcl FOLDER
# The table is kept apart from the drawing code on purpose, so LVS
# compares the drawing with an independent statement of the cells. The
# MIM top plate is the first terminal. Dummies have both plates on BOT.

#   cell         w    l    A   B   dummies
set cells {
    cap_small    4    4    2   2   0
    cap_medium   4    4    4   12  0
    cap_large    12   12   8   8   20
}

source [file join [file dirname [info script]] write.tcl]
set folder [schematic::folder caps.tcl]

set device sky130_fd_pr__cap_mim_m3_1
foreach {cell w l a b dummies} $cells {
    set lines [list \
        [format "XA    A    BOT  %s  W=%s L=%s m=%d" $device $w $l $a] \
        [format "XB    B    BOT  %s  W=%s L=%s m=%d" $device $w $l $b]]
    if {$dummies} {
        lappend lines [format "XDUM  BOT  BOT  %s  W=%s L=%s m=%d" $device $w $l $dummies]
    }
    schematic::write $folder caps.tcl $cell "unit MIM capacitor array test cell" "A B BOT" $lines
}
