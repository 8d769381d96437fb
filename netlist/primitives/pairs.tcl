# ----------------------------------------------------------------------
# pairs.tcl  write the schematics of the pair test cells
# ----------------------------------------------------------------------
#
# Usage: tclsh netlist/primitives/pairs.tcl FOLDER
# The table is kept apart from the drawing code on purpose, so LVS
# compares the drawing with an independent statement of the cells. Every
# row ends in a dummy at each side, drained on the row's end strip: DA in
# the first row and DB in the second.

#   cell            type  w    l    fingers  dummy drains, a row each
set cells {
    pair_n_small    n     1    0.5  2        DA
    pair_n_medium   n     2    1    8        DA
    pair_n_large    n     5    1    32       {DA DB}
    pair_p_small    p     1    0.5  2        DA
    pair_p_medium   p     2    1    8        DA
    pair_p_large    p     5    1    32       {DA DB}
}

source [file join [file dirname [info script]] write.tcl]
set folder [schematic::folder pairs.tcl]

foreach {cell type w l fingers dummies} $cells {
    set device sky130_fd_pr__${type}fet_g5v0d10v5
    set kind [expr {$type eq "n" ? "NMOS" : "PMOS"}]
    set lines [list \
        [format "XA     DA  GA  S  B  %s  W=%s L=%s m=%d" $device $w $l $fingers] \
        [format "XB     DB  GB  S  B  %s  W=%s L=%s m=%d" $device $w $l $fingers]]
    foreach drain $dummies {
        lappend lines [format "XDUM%s  %-3s S   S  B  %s  W=%s L=%s m=2" \
            [string index $drain 1] $drain $device $w $l]
    }
    schematic::write $folder pairs.tcl $cell "$kind differential pair test cell" "DA DB GA GB S B" $lines
}
