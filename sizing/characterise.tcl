# ----------------------------------------------------------------------
# characterise.tcl  gm/Id table of one 5 V device
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

#   setting        value
set width          10
set drain_volts    1.0
set sweep_top      2.0
set sweep_step     0.005
set strong_gm_id   3.0
set drain_length   0.145
set columns        {gm_id id_w gds_id cgg_w vgs vdsat cdd_w}
set quantities     {gm id gds cgg cgso cgdo cgbo vdsat cdd}

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# ----------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------

source [file join $root sizing limits.tcl]
source [file join $root sizing ngspice.tcl]

proc find_corner {path name} {
    if {[catch {limits::corners $path} corners]} {
        fail $corners
    }
    if {![dict exists $corners $name]} {
        fail "unknown corner $name, $path has: [join [dict keys $corners] {, }]"
    }
    lassign [dict get $corners $name] process vdd temp
    return [dict create name $name process $process temp $temp]
}

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

if {$argc != 4} {
    fail "usage: tclsh sizing/characterise.tcl nfet|pfet CORNER L OUT_FILE"
}
lassign $argv device corner length out_file

if {$device ni {nfet pfet}} {
    fail "device must be nfet or pfet, not '$device'"
}
if {![string is double -strict $length] || $length < 0.5} {
    fail "L must be a number of um, 0.5 or more, not '$length'"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

set limits_file [file join $root signoff opamp.limits.toml]
set fields      [find_corner $limits_file $corner]
set process     [dict get $fields process]
set temp        [dict get $fields temp]

set pdk     [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set library [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
if {![file isfile $library]} {
    fail "no model library at $library"
}
set handle [open $library]
set sections [read $handle]
close $handle
if {![regexp -line "^\\s*\\.lib\\s+[string map {. \\.} $process]\\s*$" $sections]} {
    fail "corner $corner names process '$process', which $library does not hold"
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

set model    sky130_fd_pr__${device}_g5v0d10v5
set instance @m.x1.m$model
set run_name ${device}_${corner}_l[string map {. p} $length]
set run_dir  [file join $root build tables $run_name]
set points   [expr {round($sweep_top / $sweep_step) + 1}]

file delete -force $run_dir
file mkdir $run_dir

set vectors [lmap quantity $quantities {set quantity $instance\[$quantity\]}]
set junction [string map {.x1. .x2.} $instance]\[capbd\]
lappend vectors $junction

# The pfet's sources are turned round so both devices sweep positive
# values, which are |Vgs| and |Vds|.
if {$device eq "nfet"} {
    set drain_source "Vdrain d 0 $drain_volts"
    set gate_source  "Vgate  g 0 0"
} else {
    set drain_source "Vdrain 0 d $drain_volts"
    set gate_source  "Vgate  0 g 0"
}

set deck [list \
    "* $run_name  $model W=$width L=$length at $corner" \
    ".lib $library $process" \
    ".temp $temp" \
    "" \
    "X1 d g 0 0 $model W=$width L=$length" \
    "X2 d g 0 0 $model W=$width L=$length ad=[expr {$width * $drain_length}] pd=[expr {$width + 2 * $drain_length}]" \
    $drain_source \
    $gate_source \
    "" \
    ".save [join $vectors]" \
    "" \
    ".control" \
    "dc Vgate 0 $sweep_top $sweep_step" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata sweep.txt [join $vectors]" \
    ".endc" \
    ".end"]

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

if {[catch {ngspice::run $run_dir [join $deck \n]} message]} {
    fail "$message, see [file join $run_dir run.log]"
}

# ----------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------

set data_file [file join $run_dir sweep.txt]
if {![file isfile $data_file]} {
    fail "ngspice wrote no $data_file"
}
set handle [open $data_file]
set rows [split [string trim [read $handle]] \n]
close $handle

set header [regexp -all -inline {\S+} [lindex $rows 0]]
if {[string tolower $header] ne [string tolower [concat v-sweep $vectors]]} {
    fail "unexpected header in $data_file: [lindex $rows 0]"
}
if {[llength $rows] != $points + 1} {
    fail "$data_file has [expr {[llength $rows] - 1}] points, not $points"
}

set sweep {}
set index 0
foreach row [lrange $rows 1 end] {
    set values [regexp -all -inline {\S+} $row]
    if {[llength $values] != [llength $vectors] + 1
        || [lsearch -not -exact [lmap value $values {string is double -strict $value}] 1] >= 0} {
        fail "cannot read '$row' in $data_file"
    }
    set vgs [lindex $values 0]
    if {abs($vgs - $index * $sweep_step) > 1e-9} {
        fail "sweep point $index at $vgs V in $data_file"
    }
    lappend sweep [lrange $values 1 end]
    incr index
}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# Rows are kept while the printed gm/Id rises, walking down from the top
# of the sweep, so rounding on the weak-inversion plateau ends the table
# as surely as a falling gm/Id does.
# ngspice's cgg is the intrinsic part only, so the overlap capacitances
# are added to give what the gate drives. The drain's capacitance adds the
# overlap and the junction of a drain shared by two fingers, as the
# device cells draw it, from a second instance that carries its area and
# perimeter so the first one's figures stay as they were.
set table {}
set last 0
for {set index [expr {$points - 1}]} {$index >= 0} {incr index -1} {
    lassign [lindex $sweep $index] gm id gds cgg cgso cgdo cgbo vdsat cdd capbd
    set id [expr {abs($id)}]
    if {$id <= 0 || $gm <= 0} {
        break
    }
    set row [lmap value [list \
        [expr {$gm / $id}] \
        [expr {$id / $width}] \
        [expr {$gds / $id}] \
        [expr {($cgg + $cgso + $cgdo + $cgbo) / $width}] \
        [expr {$index * $sweep_step}] \
        [expr {abs($vdsat)}] \
        [expr {($cdd + $cgdo + $capbd) / $width}]] {format %.4e $value}]
    if {[lindex $row 0] <= $last} {
        break
    }
    set last [lindex $row 0]
    lappend table $row
}

if {[llength $table] < 2} {
    fail "gm/Id does not rise at the top of the sweep in $data_file"
}
if {[lindex $table 0 0] > $strong_gm_id} {
    fail "gm/Id is [lindex $table 0 0] at $sweep_top V, above $strong_gm_id, in $data_file"
}

set lines [list \
    "# generated by sizing/characterise.tcl $device $corner $length; do not edit" \
    "# W $width um, |Vds| $drain_volts V, Vsb 0 V, temperature $temp C, process $process, cgg_w with overlap, cdd_w with overlap and junction" \
    [join [lmap column $columns {format %-12s $column}] ""]]
foreach row $table {
    lappend lines [join [lmap value $row {format %-12s $value}] ""]
}

file mkdir [file dirname $out_file]
set handle [open $out_file.part w]
puts $handle [join [lmap line $lines {string trimright $line}] \n]
close $handle
file rename -force $out_file.part $out_file

puts [format "%s: %d rows, gm/Id %.2f to %.2f 1/V" $run_name [llength $table] \
    [lindex $table 0 0] [lindex $table end 0]]
