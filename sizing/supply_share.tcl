# ----------------------------------------------------------------------
# supply_share.tcl  share of each rail capacitance in supply gain
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/supply_share.tcl NETLIST ?-corner tt? ?-bench psrr?
#            ?-folder build/share? ?GROUP ...?
# A GROUP is net:rail or net:net, or several joined by commas. Sourced, it only
# defines its procedures.

if {![llength [info commands sizing::simulate]]} {
    source [file join [file dirname [file normalize [info script]]] size_opamp.tcl]
}

namespace eval share {
    variable root $sizing::root
    variable rails {VDD VSS}

    # measure name suffix and frequency, Hz
    variable frequencies {10k 1e4 1m 1e6}

    # one A-side device of the input pair, both fingers (m = 2)
    variable pair_vector @m.x1.xpair.xa.msky130_fd_pr__pfet_g5v0d10v5
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# Net of a node: NET__piece belongs to NET, any other node is its own
proc share::net_of {node} {
    set cut [string first __ $node]
    if {$cut > 0} {
        return [string range $node 0 [expr {$cut - 1}]]
    }
    return $node
}

# Farads of a SPICE capacitance with an optional scale letter
proc share::farads {text} {
    set scales {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)f?$} $text -> number scale]} {
        error "capacitance '$text' is not a number"
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# Lines of a netlist and its capacitors, as {lines capacitors}, each
# capacitor {index a b farads} with index into lines
proc share::read_netlist {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "supply_share: cannot read $path"
    }
    set lines [split [read $handle] \n]
    close $handle
    set capacitors {}
    set index -1
    foreach line $lines {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "supply_share: $path line [expr {$index + 1}] is no capacitor: [string trim $line]"
        }
        if {[catch {farads [lindex $fields 3]} value]} {
            error "supply_share: $path line [expr {$index + 1}]: $value"
        }
        lappend capacitors [list $index [lindex $fields 1] [lindex $fields 2] $value]
    }
    return [list $lines $capacitors]
}

# Rail and signal net of a capacitor, "" when it does not join a signal
# net to a rail
proc share::rail_pair {a b} {
    variable rails
    set a [net_of $a]
    set b [net_of $b]
    if {[lsearch -exact $rails $a] >= 0 && [lsearch -exact $rails $b] < 0} {
        return [list $b $a]
    }
    if {[lsearch -exact $rails $b] >= 0 && [lsearch -exact $rails $a] < 0} {
        return [list $a $b]
    }
    return ""
}

# ----------------------------------------------------------------------
# Rail table
# ----------------------------------------------------------------------

# Rows {net NET vdd_ff F vss_ff F vdd_count N vss_count N} of a
# netlist file, nets in dictionary order
proc share::rail_table {path} {
    return [rail_rows [read_netlist $path] $path]
}

# Rail table of a netlist read by read_netlist, where names it in a
# refusal
proc share::rail_rows {netlist where} {
    lassign $netlist - capacitors
    set sums [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor - a b value
        set pair [rail_pair $a $b]
        if {$pair eq ""} {
            continue
        }
        lassign $pair net rail
        set rail [string tolower $rail]
        if {![dict exists $sums $net]} {
            dict set sums $net [dict create net $net vdd_ff 0.0 vss_ff 0.0 vdd_count 0 vss_count 0]
        }
        dict set sums $net ${rail}_ff [expr {[dict get $sums $net ${rail}_ff] + $value * 1e15}]
        dict set sums $net ${rail}_count [expr {[dict get $sums $net ${rail}_count] + 1}]
    }
    if {![dict size $sums]} {
        error "supply_share: $where holds no capacitor from a signal net to VDD or VSS"
    }
    return [lmap net [lsort -dictionary [dict keys $sums]] {dict get $sums $net}]
}

# Unordered pairs of nets that capacitors join, each sorted: pair -> 1
proc share::joined_pairs {netlist} {
    lassign $netlist - capacitors
    set joined [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor - a b
        set a [net_of $a]
        set b [net_of $b]
        if {$a ne $b} {
            dict set joined [lsort [list $a $b]] 1
        }
    }
    return $joined
}

# Groups as lists of net pairs, from specs "net:other,net:other", where
# other is a rail or a signal net, or one group a pair of the rail table
# when no spec is given. netlist is what read_netlist returns.
proc share::groups {netlist specs where} {
    variable rails
    if {![llength $specs]} {
        set groups {}
        foreach row [rail_rows $netlist $where] {
            foreach rail $rails {
                if {[dict get $row [string tolower $rail]_count]} {
                    lappend groups [list [list [dict get $row net] $rail]]
                }
            }
        }
        return $groups
    }
    set joined [joined_pairs $netlist]
    set groups {}
    foreach spec $specs {
        set group {}
        set seen {}
        foreach item [split $spec ,] {
            if {![regexp {^([^:\s]+):([^:\s]+)$} $item -> net other]} {
                error "supply_share: group '$spec' is not net:rail or net:net joined by commas"
            }
            if {$net eq $other} {
                error "supply_share: $item in group '$spec' joins a net to itself"
            }
            set key [lsort [list $net $other]]
            if {![dict exists $joined $key]} {
                error "supply_share: no capacitor joins $net and $other (group '$spec')"
            }
            if {[lsearch -exact $seen $key] >= 0} {
                error "supply_share: group '$spec' names $net:$other twice"
            }
            lappend seen $key
            lappend group [list $net $other]
        }
        lappend groups $group
    }
    return $groups
}

proc share::label {group} {
    return [join [lmap pair $group {join $pair :}] ,]
}

# Text of the netlist without the group's capacitors, and the farads
# removed, as {text farads count}
proc share::without {netlist group} {
    lassign $netlist lines capacitors
    set keys [lmap pair $group {lsort $pair}]
    set dropped [dict create]
    set removed 0.0
    foreach capacitor $capacitors {
        lassign $capacitor index a b value
        set pair [lsort [list [net_of $a] [net_of $b]]]
        if {[lsearch -exact $keys $pair] >= 0} {
            dict set dropped $index 1
            set removed [expr {$removed + $value}]
        }
    }
    if {![dict size $dropped]} {
        error "supply_share: no capacitor joins group [label $group]"
    }
    set kept {}
    set index -1
    foreach line $lines {
        if {![dict exists $dropped [incr index]]} {
            lappend kept $line
        }
    }
    return [list [join $kept \n] $removed [dict size $dropped]]
}

# ----------------------------------------------------------------------
# Supply gain
# ----------------------------------------------------------------------

# Control lines that print the real and imaginary output at each frequency
proc share::measures {} {
    variable frequencies
    set lines {}
    foreach {name hertz} $frequencies {
        lappend lines "meas ac share_re_$name find vr(out) at=$hertz" \
            "meas ac share_im_$name find vi(out) at=$hertz"
    }
    return $lines
}

# {name {re im}} at each frequency from printed values, where names the
# run in a refusal
proc share::complex_of {values where} {
    variable frequencies
    set gains [dict create]
    foreach {name -} $frequencies {
        set parts {}
        foreach part {re im} {
            set key share_${part}_$name
            if {![dict exists $values $key]} {
                error "supply_share: ngspice printed no $key in $where"
            }
            set value [dict get $values $key]
            if {![string is double -strict $value]} {
                error "supply_share: ngspice printed $key = $value in $where"
            }
            lappend parts $value
        }
        dict set gains $name $parts
    }
    return $gains
}

# Supply gain v(out)/v(supply) of a netlist at a corner, one run in a
# folder of its own
proc share::gain {bench netlist corner spec folder} {
    variable root
    set deck [file join $root bench $bench.sp]
    if {![file isfile $deck]} {
        error "supply_share: no bench $bench ([file join bench $bench.sp])"
    }
    set values [sizing::simulate $bench [file normalize $netlist] $corner $spec $folder [measures]]
    return [complex_of $values [file join $folder $bench.$corner]]
}

proc share::magnitude {gain} {
    lassign $gain re im
    return [expr {hypot($re, $im)}]
}

# PSRR = 20 log10(2 / |g|) for the gain-of-2 bench
proc share::psrr_db {gain} {
    set size [magnitude $gain]
    if {$size <= 0} {
        error "supply_share: supply gain is zero"
    }
    return [expr {20 * log10(2.0 / $size)}]
}

# Re((full - removed) / full)
proc share::share_of {full removed} {
    lassign $full fr fi
    lassign $removed rr ri
    set size [expr {$fr * $fr + $fi * $fi}]
    if {$size <= 0} {
        error "supply_share: supply gain of the full netlist is zero"
    }
    return [expr {(($fr - $rr) * $fr + ($fi - $ri) * $fi) / $size}]
}

# Rows in order of the magnitude of the 10 kHz share, largest first;
# equal magnitudes keep their order
proc share::by_share {rows} {
    return [lsort -command {apply {{a b} {
        set x [expr {abs([dict get $a share_10k])}]
        set y [expr {abs([dict get $b share_10k])}]
        expr {$x > $y ? -1 : ($x < $y ? 1 : 0)}
    }}} $rows]
}

# Folder name of the group at a position, its label cut short so that a
# group of many pairs still names a folder
proc share::folder_of {position group} {
    return [format %02d_%s $position [string range [string map {: _ , +} [label $group]] 0 39]]
}

# Share rows of a netlist at a corner, one dict a group, sorted by
# by_share. The full netlist runs in folder/full and every group in a
# folder of its own beside it, with its copy of the netlist.
proc share::shares {path corner spec bench folder {specs {}}} {
    variable frequencies
    set netlist [read_netlist $path]
    set groups [groups $netlist $specs $path]
    file mkdir $folder
    set full [gain $bench $path $corner $spec [file join $folder full]]
    set rows {}
    set position 0
    foreach group $groups {
        lassign [without $netlist $group] text removed count
        set dir [file join $folder [folder_of [incr position] $group]]
        file mkdir $dir
        set copy [file join $dir [file tail $path]]
        set handle [open $copy w]
        puts -nonewline $handle $text
        close $handle
        set gains [gain $bench $copy $corner $spec $dir]
        set row [dict create group [label $group] pairs $group \
            removed_ff [expr {$removed * 1e15}] capacitors $count]
        foreach {name -} $frequencies {
            set g [dict get $gains $name]
            set f [dict get $full $name]
            lassign $f fr fi
            lassign $g gr gi
            dict set row full_$name $f
            dict set row gain_$name $g
            dict set row full_psrr_${name}_db [psrr_db $f]
            dict set row psrr_${name}_db [psrr_db $g]
            dict set row delta_${name}_db [expr {[psrr_db $g] - [psrr_db $f]}]
            dict set row share_$name [share_of $f $g]
            dict set row change_$name [expr {hypot($fr - $gr, $fi - $gi)}]
        }
        lappend rows $row
    }
    return [by_share $rows]
}

# ----------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------

# gm and Id of the input pair's A side at the operating point of the
# psrr bench's circuit on a schematic netlist, as {gm S id A}
proc share::pair_point {netlist corner spec folder} {
    variable pair_vector
    set lines [list op "print $pair_vector\[gm\]" "print $pair_vector\[id\]"]
    set values [sizing::simulate psrr [file normalize $netlist] $corner $spec $folder $lines]
    set point [dict create]
    foreach name {gm id} {
        set key [string tolower "$pair_vector\[$name\]"]
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "supply_share: ngspice printed no $name of the input pair in [file join $folder psrr.$corner]"
        }
        dict set point $name [dict get $values $key]
    }
    if {[dict get $point gm] <= 0} {
        error "supply_share: gm of the input pair is [dict get $point gm] S in [file join $folder psrr.$corner]"
    }
    return $point
}

proc share::pair_gm {netlist corner spec folder} {
    return [dict get [pair_point $netlist $corner $spec $folder] gm]
}

# Supply gain at the output of C to the other rail: 2 omega C / gm1
proc share::hand_gain {farads gm frequency} {
    if {$gm <= 0} {
        error "supply_share: gm $gm is not positive"
    }
    return [expr {2 * 2 * acos(-1) * $frequency * $farads / $gm}]
}

# ----------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------

# Ruled table, first column left and the others right aligned, or every
# column left aligned when left is 1
proc share::table {header rows {left 0}} {
    set widths {}
    foreach column [lsearch -all $header *] {
        set width 0
        foreach row [concat [list $header] $rows] {
            set width [expr {max($width, [string length [lindex $row $column]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header RULE] $rows] {
        if {$row eq "RULE"} {
            lappend lines $rule
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format [expr {[llength $cells] && !$left ? "%*s" : "%-*s"}] $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return $lines
}

proc share::rail_lines {table} {
    set rows [lmap row $table {
        list [dict get $row net] [format %.3f [dict get $row vdd_ff]] [format %.3f [dict get $row vss_ff]]
    }]
    return [concat [list "Capacitance from each signal net to the rails." ""] \
        [table {Net "To VDD (fF)" "To VSS (fF)"} $rows]]
}

# Signed figure, without a sign when it rounds to zero
proc share::signed {value digits} {
    set text [format %+.${digits}f $value]
    if {[string trimleft $text +-] == 0} {
        return [string trimleft $text +-]
    }
    return $text
}

# Share table, with the hand figure 2 omega C / gm1 at 10 kHz when gm is
# given
proc share::share_lines {rows corner bench {gm ""}} {
    set first [lindex $rows 0]
    set header {Group "Removed (fF)" "PSRR 10 kHz (dB)" "Change (dB)" "Share" \
        "PSRR 1 MHz (dB)" "Change (dB)" "Share" "Gain change 10 kHz"}
    if {$gm ne ""} {
        lappend header "Hand 10 kHz"
    }
    set cells {}
    foreach row $rows {
        set cell [list [dict get $row group] [format %.3f [dict get $row removed_ff]]]
        foreach name {10k 1m} {
            lappend cell [format %.2f [dict get $row psrr_${name}_db]] \
                [signed [dict get $row delta_${name}_db] 2] [signed [dict get $row share_$name] 3]
        }
        lappend cell [format %.3e [dict get $row change_10k]]
        if {$gm ne ""} {
            lappend cell [format %.3e [hand_gain [expr {[dict get $row removed_ff] * 1e-15}] $gm 1e4]]
        }
        lappend cells $cell
    }
    set lines [list [format "Supply gain at %s from bench %s, full netlist %.2f dB at 10 kHz and %.2f dB at 1 MHz." \
        $corner $bench [dict get $first full_psrr_10k_db] [dict get $first full_psrr_1m_db]] ""]
    lappend lines {*}[table $header $cells]
    if {$gm ne ""} {
        lappend lines "" [format "Hand is 2 omega C / gm1 with gm1 = %.3f uS, for a node that follows the other rail." \
            [expr {$gm * 1e6}]]
    }
    return $lines
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc share::main {arguments} {
    variable root
    set options [dict create -corner tt -bench psrr -folder [file join $root build share]]
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {[dict exists $options $word]} {
            if {$i + 1 >= [llength $arguments]} {
                error "supply_share: $word needs a value"
            }
            dict set options $word [lindex $arguments [incr i]]
        } elseif {[string match -* $word]} {
            error "supply_share: unknown option $word"
        } else {
            lappend positional $word
        }
    }
    if {![llength $positional]} {
        error "usage: tclsh sizing/supply_share.tcl NETLIST ?-corner tt? ?-bench psrr? ?-folder DIR? ?GROUP ...?"
    }
    set specs [lassign $positional path]
    set corner [dict get $options -corner]
    set bench [dict get $options -bench]
    set folder [file normalize [dict get $options -folder]]
    set corners [sizing::corners [file join $root signoff opamp.limits.toml]]
    if {![dict exists $corners $corner]} {
        error "supply_share: no corner $corner (corners: [join [dict keys $corners] {, }])"
    }
    set spec [dict get $corners $corner]

    set start [clock milliseconds]
    set runs $sizing::runs
    set table [rail_table $path]
    set rows [shares $path $corner $spec $bench $folder $specs]
    set gm [pair_gm [file join $root netlist opamp.spice] $corner $spec [file join $folder pair]]

    puts [join [rail_lines $table] \n]
    puts ""
    puts [join [share_lines $rows $corner $bench $gm] \n]
    puts ""
    puts [format "%d ngspice runs in %.1f s, in %s" [expr {$sizing::runs - $runs}] \
        [expr {([clock milliseconds] - $start) / 1000.0}] $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {share::main $argv} message]} {
        puts stderr [regsub -all {\s*\n\s*} $message " "]
        exit 1
    }
    exit 0
}
