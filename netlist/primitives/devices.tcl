# ----------------------------------------------------------------------
# devices.tcl  write the schematics of the device test cells
# ----------------------------------------------------------------------
#
# Usage: tclsh netlist/primitives/devices.tcl FOLDER
# The table is kept apart from the drawing code on purpose, so LVS
# compares the drawing with an independent statement of the cells. Both
# dummies are shorted to S.

#   cell             type  w    l    fingers  body
set cells {
    device_n_small   n     1    0.5  2        S
    device_n_medium  n     4    1    6        B
    device_n_large   n     8    2    16       S
    device_p_small   p     1    0.5  2        S
    device_p_medium  p     4    1    6        B
    device_p_large   p     8    2    16       S
}

source [file join [file dirname [info script]] write.tcl]
set folder [schematic::folder devices.tcl]

foreach {cell type w l fingers body} $cells {
    set device sky130_fd_pr__${type}fet_g5v0d10v5
    set kind [expr {$type eq "n" ? "NMOS" : "PMOS"}]
    set ports [expr {$body eq "S" ? "D G S" : "D G S $body"}]
    schematic::write $folder devices.tcl $cell "$kind device test cell" $ports [list \
        [format "XD    D  G  S  %s  %s  W=%s L=%s m=%d" $body $device $w $l $fingers] \
        [format "XDUM  S  S  S  %s  %s  W=%s L=%s m=2" $body $device $w $l]]
}
