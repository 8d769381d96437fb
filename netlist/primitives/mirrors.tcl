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

# Mirrors with several outputs: reference fingers and the fingers of each
# output, OUT1 first. Their rows end on source strips.
#   cell                   type  w    l    reference  outputs
set multi_cells {
    mirror_n_multi_small   n     1    0.5  4          {4 4}
    mirror_p_multi_medium  p     2    1    4          {4 4 8}
    mirror_n_multi_large   n     4    2    8          {4 4 4 8 8}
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

foreach {cell type w l reference outputs} $multi_cells {
    set device sky130_fd_pr__${type}fet_g5v0d10v5
    set kind [expr {$type eq "n" ? "NMOS" : "PMOS"}]
    set lines [list [format "XREF   %-5s IN  S  S  %s  W=%s L=%s m=%d" IN $device $w $l $reference]]
    set names {}
    set k 0
    foreach fingers $outputs {
        incr k
        lappend names OUT$k
        lappend lines [format "XOUT%d  %-5s IN  S  S  %s  W=%s L=%s m=%d" $k OUT$k $device $w $l $fingers]
    }
    lappend lines [format "XDUM   %-5s S   S  S  %s  W=%s L=%s m=2" S $device $w $l]
    schematic::write $folder mirrors.tcl $cell "$kind mirror test cell, [llength $outputs] outputs" \
        "IN [join $names] S" $lines
}
