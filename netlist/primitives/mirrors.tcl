# ----------------------------------------------------------------------
# mirrors.tcl  write the schematics of the mirror test cells
# ----------------------------------------------------------------------
#
# Usage: tclsh netlist/primitives/mirrors.tcl FOLDER
# The table is kept apart from the drawing code on purpose, so LVS
# compares the drawing with an independent statement of the cells. The
# dummy drain is OUT where a row ends on output drains (both unit counts
# odd) and S where it ends on source strips.

#   cell              type  w    l    reference  output  dummy drain
set cells {
    mirror_n_small    n     1    0.5  2          2       OUT
    mirror_n_medium   n     2    1    4          8       S
    mirror_n_large    n     5    2    8          32      S
    mirror_p_small    p     1    0.5  2          2       OUT
    mirror_p_medium   p     2    1    4          8       S
    mirror_p_large    p     5    2    8          32      S
}

source [file join [file dirname [info script]] write.tcl]
set folder [schematic::folder mirrors.tcl]

foreach {cell type w l reference output dummy} $cells {
    set device sky130_fd_pr__${type}fet_g5v0d10v5
    set kind [expr {$type eq "n" ? "NMOS" : "PMOS"}]
    schematic::write $folder mirrors.tcl $cell "$kind current mirror test cell" "IN OUT S" [list \
        [format "XREF  %-4s IN  S  S  %s  W=%s L=%s m=%d" IN $device $w $l $reference] \
        [format "XOUT  %-4s IN  S  S  %s  W=%s L=%s m=%d" OUT $device $w $l $output] \
        [format "XDUM  %-4s S   S  S  %s  W=%s L=%s m=2" $dummy $device $w $l]]
}
