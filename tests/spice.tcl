# ----------------------------------------------------------------------
# spice.tcl  ngspice runs of the benches outside sign-off
# ----------------------------------------------------------------------

package require fileutil

namespace eval tests {}

# Deck of one bench at one corner on the given cell netlists. The header
# stands in for the one that sign-off writes.
proc tests::bench_deck {bench corner vdd temp netlists} {
    global env
    variable root
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set lines [list "* $bench at $corner" ".lib $library $corner" ".temp $temp" ".param vdd=$vdd"]
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    set body [lrange [split [fileutil::cat [file join $root bench $bench.sp]] \n] 1 end]
    return [join [concat $lines $body] \n]
}

# Runs a deck in its own folder through the sizing scripts' runner.
# Returns a dict of the figures printed as "name = number"; any ngspice
# error fails.
proc tests::run_deck {dir deck} {
    set log [ngspice::run $dir $deck]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {![string is double -strict $value]} {
            error "ngspice printed $name = $value in $dir"
        }
        dict set figures $name $value
    }
    return $figures
}

# Extracted netlists of the primitive cells, as sign-off simulates them
proc tests::extracted {cells} {
    variable root
    set result [run_command sh -c "cd '$root' && signoff extract signoff/primitives.toml [join $cells]"]
    if {[lindex $result 0]} {
        error "signoff extract failed: [lindex $result 1]"
    }
    return [lmap cell $cells {file join $root build extracted $cell.spice}]
}

# Corners of the amplifier's limits, through the sizing script's reader
proc tests::sizing_corners {} {
    variable root
    return [sizing::corners [file join $root signoff opamp.limits.toml]]
}

# Puts a resistor in series with the source, the terminal on an S net, of
# the first device whose gate is on net prefix GATE and whose other
# channel terminal is on net prefix DRAIN. Returns the new text.
proc tests::plant_source_resistor {text gate drain ohms} {
    set lines {}
    set planted 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {!$planted && [string match X* [lindex $fields 0]] && [string match $gate* [lindex $fields 2]]} {
            foreach index {1 3} other {3 1} {
                if {[string match S* [lindex $fields $index]] && [string match $drain* [lindex $fields $other]]} {
                    set node [lindex $fields $index]
                    lset fields $index planted_source
                    set line [join [list [join $fields] "Rplanted planted_source $node $ohms"] \n]
                    set planted 1
                    break
                }
            }
        }
        lappend lines $line
    }
    if {!$planted} {
        error "no device with gate $gate, drain $drain and a source on S to plant on"
    }
    return [join $lines \n]
}

# Figures of a bench at tt on the extracted cells, and again with 50 Ohm
# planted by plant_source_resistor in a copy of one of them, as {base
# planted}
proc tests::planted_source_figures {bench cells cell gate drain} {
    set netlists [extracted $cells]
    set base [run_deck [fresh_dir ${bench}_base] [bench_deck $bench tt 3.3 27 $netlists]]
    set index [lsearch -exact $cells $cell]
    set dir [fresh_dir ${bench}_planted]
    set copy [file join $dir $cell.spice]
    fileutil::writeFile $copy [plant_source_resistor [fileutil::cat [lindex $netlists $index]] $gate $drain 50]\n
    set planted [run_deck $dir [bench_deck $bench tt 3.3 27 [lreplace $netlists $index $index $copy]]]
    return [list $base $planted]
}

# A copy of the committed sizes file with one parameter's value replaced
proc tests::sizes_with {name value} {
    variable root
    set text [fileutil::cat [file join $root netlist opamp_sizes.spice]]
    set changed [regsub "($name\\s*=\\s*)\\S+" $text "\\1$value"]
    check {$changed ne $text} "no $name in the sizes file"
    set path [file join [fresh_dir sizes_$name] opamp_sizes.spice]
    fileutil::writeFile $path $changed
    return $path
}
