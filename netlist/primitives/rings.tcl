# ----------------------------------------------------------------------
# rings.tcl  write the schematics of the guard-ring test cells
# ----------------------------------------------------------------------
#
# Usage: tclsh netlist/primitives/rings.tcl FOLDER
# The table is kept apart from the drawing code on purpose, so LVS
# compares the drawing with an independent statement of the cells. Each
# cell is a mirror whose body is the inner tap ring's net TAP, with the
# ring nets as ports. SUB and MOAT hold no device.

#   cell                type  w    l    reference  output  dummy drain  rings
set cells {
    ring_nwell_small    p     1    0.5  2          2       OUT          {TAP SUB MOAT}
    ring_nwell_medium   n     2    1    4          8       S            {TAP MOAT}
    ring_nwell_large    p     5    2    4          8       S            {TAP SUB MOAT}
    ring_dnwell_small   n     1    0.5  2          2       OUT          {TAP MOAT}
    ring_dnwell_medium  n     2    1    4          8       S            {TAP MOAT}
    ring_dnwell_large   n     5    2    4          8       S            {TAP MOAT}
    ring_tap_n_small    n     1    0.5  2          2       OUT          TAP
    ring_tap_p_medium   p     2    1    4          8       S            TAP
}

# A p+ ring alone round two PMOS devices that keep their own wells and
# taps, one with its body on VDD and one on B
#   cell                  type  w    l    fingers  bodies
set well_cells {
    ring_tap_wells_large  p     8    2    8        {VDD B}
}

source [file join [file dirname [info script]] write.tcl]
set folder [schematic::folder rings.tcl]

foreach {cell type w l reference output dummy rings} $cells {
    set device sky130_fd_pr__${type}fet_g5v0d10v5
    set kind [expr {$type eq "n" ? "NMOS" : "PMOS"}]
    schematic::write $folder rings.tcl $cell "$kind mirror in guard rings" "$rings IN OUT S" [list \
        [format "XREF  %-4s IN  S  TAP  %s  W=%s L=%s m=%d" IN $device $w $l $reference] \
        [format "XOUT  %-4s IN  S  TAP  %s  W=%s L=%s m=%d" OUT $device $w $l $output] \
        [format "XDUM  %-4s S   S  TAP  %s  W=%s L=%s m=2" $dummy $device $w $l]]
}

foreach {cell type w l fingers bodies} $well_cells {
    set device sky130_fd_pr__${type}fet_g5v0d10v5
    set lines {}
    set ports SUB
    set k 0
    foreach body $bodies {
        incr k
        lappend ports D$k G$k S$k $body
        lappend lines [format "XD%d    D%d  G%d  S%d  %-3s  %s  W=%s L=%s m=%d" $k $k $k $k $body $device $w $l $fingers]
        lappend lines [format "XDUM%d  S%d  S%d  S%d  %-3s  %s  W=%s L=%s m=2" $k $k $k $k $body $device $w $l]
    }
    schematic::write $folder rings.tcl $cell "PMOS devices on own wells in a p+ ring" $ports $lines
}
