# ----------------------------------------------------------------------
# offset_study.tcl  input offset budget by device group
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/offset_study.tcl ?-report PATH?
# Sourced, it only defines its procedures.

if {![llength [info commands study::run_in]]} {
    source [file join [file dirname [file normalize [info script]]] supply_study.tcl]
}

namespace eval offset {
    variable root   $sizing::root
    variable folder [file join $sizing::root build studies offset]
    variable report [file join $sizing::root doc studies offset_budget.rst]

    # bench, its figure and corner
    variable bench  offset
    variable figure offset_mv
    variable corner tt

    # gate step of the central difference, V
    variable step 1e-3

    # Tolerances of the sensitivity run. With ngspice's defaults the
    # follower's offset without mismatch reads 47.2 uV against 19.7 uV with
    # these, and the NMOS bias reference's gain 0.093 against -0.001 (the
    # deck run both ways at tt on the sizes of commit 43f46da).
    variable tolerances {reltol=1e-8 vntol=1e-12 abstol=1e-16}

    # Lines of the offset bench left out of the sensitivity run. With KLU
    # the operating point of the probed netlist of the sizes of commit
    # 75c6d80 fails to converge at tt, where the default solver finds it
    # (0.1032 mV without mismatch, as the plain bench with KLU).
    variable dropped {{.option klu}}

    # Monte Carlo of the extracted netlist
    variable samples 30
    variable sim_out build/signoff/offset_study_mc

    # predictor against the Monte Carlo, either way
    variable factor 1.4

    # measured gains against their hand figures
    variable hand_tolerance 0.10

    # groups and their devices; a device listed in none is in others
    variable groups {
        pair     {xpair.XA xpair.XB}
        sinks    {xnmirror.XOUT4 xnmirror.XOUT5}
        top      {xtop.XA xtop.XB}
        cascodes {XM4 XM7 XM8 XM11 XM12}
        bias     {xnmirror.XREF xnmirror.XOUT1 xnmirror.XOUT2 xnmirror.XOUT3
                  xpmirror.XREF xpmirror.XOUT1 xpmirror.XOUT2 xpmirror.XOUT3 XMB5 XMB7}
        class_ab {XMFP XMFN XMABP XMABN XMD1 XMD2 XMD3 XMD4}
    }
    variable titles {
        pair     "Input pair"
        sinks    "Folding sinks"
        top      "Top mirror"
        cascodes "Cascodes"
        bias     "Bias mirrors"
        class_ab "Class-AB devices"
        others   "All others"
    }
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# Kit device line: {name drain gate source body model parameters}, or ""
proc offset::kit_device {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]
            || ![regexp {^sky130_fd_pr__([np]fet)_g5v0d10v5$} [lindex $fields 5]]} {
        return ""
    }
    return $fields
}

proc offset::dummy {name} {
    return [string match -nocase xdum* $name]
}

# Value of W=, L= or m= on a device line, a number or {name} from sizes
proc offset::parameter {fields key sizes} {
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $field -> name value] || ![string equal -nocase $name $key]} {
            continue
        }
        if {[regexp {^\{(\w+)\}$} $value -> param]} {
            if {![dict exists $sizes $param]} {
                error "offset_study: [lindex $fields 0] takes $key from $param, which the sizes file lacks"
            }
            set value [dict get $sizes $param]
        }
        if {![sizing::is_number $value] || $value <= 0} {
            error "offset_study: [lindex $fields 0] has $key = $value"
        }
        return $value
    }
    error "offset_study: [lindex $fields 0] has no $key="
}

# Active devices of the amplifier, in the order of its instances: dicts
# of name, group, type, source (the gate source's name under the
# bench's x1), finger, length and fingers. Dummies (XDUM*) are left out.
proc offset::devices {text sizes} {
    variable groups
    set inside ""
    set cells [dict create]
    set top {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            dict set cells $inside {}
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {$inside eq ""} {
            continue
        }
        set fields [kit_device $line]
        if {$fields ne ""} {
            if {![dummy [lindex $fields 0]]} {
                dict lappend cells $inside $fields
            }
        } elseif {$inside eq "opamp" && [string match x* $first]} {
            lappend top [list [lindex $words 0] [lindex $words end]]
        }
    }
    if {![dict exists $cells opamp]} {
        error "offset_study: the schematic has no subcircuit opamp"
    }

    set devices {}
    foreach fields [dict get $cells opamp] {
        lappend devices [device $fields "" 1 $sizes]
    }
    foreach instance $top {
        lassign $instance path cell
        if {![dict exists $cells $cell]} {
            error "offset_study: $path is a $cell, which the schematic does not define"
        }
        set members [dict get $cells $cell]
        foreach fields $members {
            lappend devices [device $fields $path [llength $members] $sizes]
        }
    }
    if {![llength $devices]} {
        error "offset_study: the schematic holds no active kit device"
    }
    set names [lmap device $devices {dict get $device name}]
    dict for {group members} $groups {
        foreach member $members {
            if {$member ni $names} {
                error "offset_study: $member of group $group is no active device of the schematic"
            }
        }
    }
    return $devices
}

# One device of an instance at path ("" for the amplifier's own) whose
# cell holds count active devices
proc offset::device {fields path count sizes} {
    set inner [lindex $fields 0]
    regexp {__([np]fet)_} [lindex $fields 5] -> type
    if {$path eq ""} {
        set name $inner
        set source "v.x1.vg[string tolower $inner]"
    } else {
        set name [expr {$count == 1 ? $path : "$path.$inner"}]
        set source "v.x1.[string tolower $path].vg[string tolower $inner]"
    }
    return [dict create name $name group [group_of $name] type $type source $source \
        finger [parameter $fields W $sizes] length [parameter $fields L $sizes] \
        fingers [parameter $fields m $sizes]]
}

proc offset::group_of {name} {
    variable groups
    dict for {group members} $groups {
        if {$name in $members} {
            return $group
        }
    }
    return others
}

# The schematic with a 0 V source in series with the gate of every
# active device, named vg and the device's name
proc offset::probed {text} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        set fields [kit_device $line]
        if {$fields eq "" || [dummy [lindex $fields 0]]} {
            lappend lines $line
            continue
        }
        set inner [string tolower [lindex $fields 0]]
        set gate [lindex $fields 2]
        lset fields 2 g_$inner
        lappend lines [join $fields] "vg$inner g_$inner $gate 0"
        incr count
    }
    if {!$count} {
        error "offset_study: no active kit device to put a gate source on"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------

# Control lines of the sensitivity run: the offset without mismatch, each
# gate source stepped up and down in turn, then the follower's
# closed-loop gain from vin
proc offset::sensitivity_lines {devices step tolerances} {
    set lines [list "option [join $tolerances]" op "let systematic_mv = (v(out) - v(inp)) * 1000" \
        "print systematic_mv"]
    set index 0
    foreach device $devices {
        incr index
        set source [dict get $device source]
        foreach sense {plus minus} value [list $step [expr {-$step}]] {
            lappend lines "alter @$source\[dc\] = [format %g $value]" op \
                "let ${sense}_$index = v(out)" "print ${sense}_$index"
        }
        lappend lines "alter @$source\[dc\] = 0"
    }
    lappend lines "tf v(out) vin" "print transfer_function"
    return $lines
}

proc offset::printed {values key} {
    if {![dict exists $values $key]} {
        error "offset_study: ngspice printed no $key"
    }
    set value [dict get $values $key]
    if {![sizing::is_number $value]} {
        error "offset_study: ngspice printed $key = $value, not a number"
    }
    return $value
}

# d v(out) / d v(gate) of each device, central difference
proc offset::gains {values devices step} {
    set gains {}
    set index 0
    foreach device $devices {
        incr index
        if {[catch {list [printed $values plus_$index] [printed $values minus_$index]} pair]} {
            error "$pair ([dict get $device name])"
        }
        lassign $pair plus minus
        lappend gains [expr {($plus - $minus) / (2.0 * $step)}]
    }
    return $gains
}

# Loop gain of the follower from its closed-loop gain T = A / (1 + A)
proc offset::loop_gain {values} {
    set closed [printed $values transfer_function]
    if {$closed <= 0 || $closed >= 1} {
        error "offset_study: the follower's closed-loop gain $closed is not between 0 and 1"
    }
    return [list $closed [expr {$closed / (1 - $closed)}]]
}

# Hand figure of a folding sink's gain, gm of a sink over gm of a pair
# side from the tables, as the predictor takes it
proc offset::sink_gain {result corner} {
    foreach term [sizing::offset_terms $result $corner] {
        if {[dict get $term name] eq "sink_a"} {
            return [dict get $term gain]
        }
    }
    error "offset_study: the predictor has no term of a folding sink"
}

# Terms of sizing::offset_budget, one a device
proc offset::terms {devices gains} {
    set terms {}
    foreach device $devices gain $gains {
        lappend terms [dict create name [dict get $device name] group [dict get $device group] \
            coefficient [sizing::mismatch_coefficient [dict get $device type]] \
            width [expr {[dict get $device finger] * [dict get $device fingers]}] \
            length [dict get $device length] fingers [dict get $device fingers] gain $gain]
    }
    return $terms
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

proc offset::number {what value} {
    if {![sizing::is_number $value]} {
        error "offset_study: $what '$value' is not a number"
    }
    return $value
}

# Measured over hand, less one. Past tolerance, a fraction, either way
# fails, so does a swapped sign.
proc offset::hand_check {what measured hand tolerance} {
    number "$what, measured" $measured
    number "$what, by hand" $hand
    if {$hand == 0} {
        error "offset_study: $what has a hand figure of 0"
    }
    set apart [expr {double($measured) / $hand - 1}]
    if {abs($apart) > $tolerance} {
        error [format "offset_study: %s is %.4g against %.4g by hand, %+.1f %% apart, outside %g %%" \
            $what $measured $hand [expr {$apart * 100}] [expr {$tolerance * 100}]]
    }
    return $apart
}

# Predictor over Monte Carlo, sigmas in mV. Beyond factor either way
# fails.
proc offset::agreement {predicted measured factor} {
    foreach {what value} [list predictor $predicted "Monte Carlo" $measured] {
        number "sigma of the $what" $value
        if {$value <= 0} {
            error "offset_study: sigma of the $what $value mV is not positive"
        }
    }
    set ratio [expr {double($predicted) / $measured}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        error [format "offset_study: the predictor's %.2f mV is %.3f times the Monte Carlo's %.2f mV, outside a factor of %g" \
            $predicted $ratio $measured $factor]
    }
    return $ratio
}

# ----------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------

# Figures of what signoff sim prints for a run with samples: the bench's
# summary, the row's line and the closing line, each exactly once and
# nothing else. Returns sigma (mV, the row's), least, greatest, samples
# and folder.
proc offset::parse_mc {text corner samples} {
    variable bench
    variable figure
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp "^$bench (\\S+) mismatch: (.*)$" $line -> where items]} {
            set kind summary
            if {![regexp "^$figure=(\\S+)\\(sigma (\\S+)\\)$" $items -> range spread]} {
                error "offset_study: signoff sim reports for $bench at $where: $items"
            }
            set cut [string first .. $range]
            if {$cut < 0} {
                error "offset_study: signoff sim gives $figure as '$range', not a range of samples"
            }
            set values [list where $where least [string range $range 0 [expr {$cut - 1}]] \
                greatest [string range $range [expr {$cut + 2}] end] spread $spread]
        } elseif {[regexp {^row (\w+), ([\w ]+): (\S+) (\S+) \(([^)]*)\) at (\S+), (\w+) of (\S+) samples$} $line \
                -> row status value unit limit where statistic count]} {
            set kind row
            if {$statistic ne "sigma" || $unit ne "mV"} {
                error "offset_study: row $row gives the $statistic in $unit, not the sigma in mV"
            }
            set values [list row $row where $where sigma $value count $count]
        } elseif {[regexp {^Not a sign-off\. (.*); runs in (\S+)$} $line -> netlists folder]} {
            set kind closing
            if {$netlists ne "Extracted netlists"} {
                error "offset_study: signoff sim ran on '$netlists', not the extracted netlists"
            }
            set values [list folder $folder]
        } else {
            error "offset_study: unparsed line from signoff sim: $line"
        }
        if {[dict exists $found $kind]} {
            error "offset_study: signoff sim printed its $kind line twice"
        }
        dict set found $kind $values
    }
    foreach kind {summary row closing} {
        if {![dict exists $found $kind]} {
            error "offset_study: signoff sim printed no $kind line"
        }
    }
    set summary [dict get $found summary]
    set row [dict get $found row]
    set closing [dict get $found closing]
    foreach {what value} [list least [dict get $summary least] greatest [dict get $summary greatest] \
            "summary sigma" [dict get $summary spread] "row sigma" [dict get $row sigma]] {
        number "signoff sim's $what" $value
    }
    foreach kind {summary row} values [list $summary $row] {
        if {[dict get $values where] ne $corner} {
            error "offset_study: signoff sim's $kind line is at [dict get $values where], not $corner"
        }
    }
    if {[dict get $row count] ne $samples} {
        error "offset_study: signoff sim drew [dict get $row count] samples, not $samples"
    }
    set sigma [dict get $row sigma]
    set spread [dict get $summary spread]
    if {$sigma <= 0 || abs($spread - $sigma) > 0.51 * pow(10, floor(log10($sigma)) - 2)} {
        error "offset_study: signoff sim's summary sigma $spread disagrees with its row's $sigma"
    }
    return [dict create sigma $sigma least [dict get $summary least] greatest [dict get $summary greatest] \
        samples $samples folder [dict get $closing folder]]
}

# Commit of the tree, noted when tracked files differ from it
proc offset::commit_of {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "offset_study: cannot name the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "offset_study: git status failed: $changes"
    }
    return [expr {[string trim $changes] eq "" ? $commit : "$commit plus uncommitted changes"}]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc offset::title {text mark} {
    return [list $text [string repeat $mark [string length $text]]]
}

proc offset::mv {volts} {
    return [format %.2f [expr {$volts * 1e3}]]
}

# Lines of the report from data: commit, currents, devices, gains, study
# and predictor (budgets), instance (predictor per instance, V), closed,
# loop, systematic (mV), coefficients (type -> V um), mc, ratio, hands
# {what measured hand apart verdict}, runs {what command folder} and
# failures
proc offset::report_lines {data} {
    variable titles
    variable corner
    variable step
    variable samples
    variable factor
    variable hand_tolerance
    set study [dict get $data study]
    set predictor [dict get $data predictor]
    set mc [dict get $data mc]
    set total [dict get $study total]
    set currents [dict get $data currents]

    set lines [list ".. generated by sizing/offset_study.tcl on the tree of commit [dict get $data commit]; do not edit" \
        ".. (tclsh sizing/offset_study.tcl, run by make studies)" ""]
    set heading "Study: input offset budget"
    set rule [string repeat = [string length $heading]]
    lappend lines $rule $heading $rule ""

    lappend lines {*}[title "1. Design" -] "" \
        "The input offset of the amplifier is set by threshold mismatch. Each device's threshold" \
        "reaches the input through its gain to the output in the unity-gain follower of" \
        "``bench/offset.sp`` (1.0 V input, 10 pF, 5 uA reference) at ``$corner``. The committed sizes run a" \
        [format "%.4g uA tail, %.4g uA top sources and %.4g uA of output current. The stretch row is a" \
            [expr {[dict get $currents tail] * 1e6}] [expr {[dict get $currents top] * 1e6}] \
            [expr {[dict get $currents output] * 1e6}]] \
        "sigma of 2 mV over $samples samples on the extracted netlist. Without mismatch the schematic's" \
        [format "offset is %.3f mV." [dict get $data systematic]] ""

    lappend lines {*}[title "2. Method" -] "" \
        "A copy of the schematic has a 0 V source in series with the gate of every active device." \
        "The dummies are left out, because their gates are tied to their sources. One ngspice run at" \
        "``$corner`` steps each source by +[format %g [expr {$step * 1e3}]] mV and -[format %g [expr {$step * 1e3}]] mV in turn, and the gain of a device is the" \
        "change of ``v(out)`` over the change of its source. The follower's closed-loop gain from its" \
        [format "input is %.7f, a loop gain of %.0f dB, so a gain read at the output is the gain to the" \
            [dict get $data closed] [expr {20 * log10([dict get $data loop])}]] \
        [format "input within %.3f %%. Every finger draws its own threshold, as in the extracted netlist, so" \
            [expr {100.0 / [dict get $data loop]}]] \
        "a device of total width W and length L has a sigma at the input of its gain times the kit's" \
        [format "coefficient over sqrt(W L), with %g mV um for NMOS and %g mV um for PMOS. Devices and groups" \
            [expr {[dict get $data coefficients nfet] * 1e3}] [expr {[dict get $data coefficients pfet] * 1e3}]] \
        "add in power." ""

    # devices
    lappend lines {*}[title "3. Devices" -] "" \
        "The gain and the sigma at the input of each active device are listed below, with the finger" \
        "width, length and finger count." ""
    set rows {}
    foreach group [dict keys $titles] {
        foreach device [dict get $data devices] gain [dict get $data gains] sigma [dict get $study sigmas] {
            if {[dict get $device group] ne $group} {
                continue
            }
            lappend rows [list [dict get $device name] [dict get $titles $group] \
                [format "%g x %g x %d" [dict get $device finger] [dict get $device length] \
                    [expr {int([dict get $device fingers])}]] \
                [format %+.4g $gain] [format %.3f [expr {$sigma * 1e3}]]]
        }
    }
    lappend lines {*}[share::table {Instance Group "W x L x NF (um)" Gain "Sigma (mV)"} $rows 1] ""

    # groups
    lappend lines {*}[title "4. Groups" -] "" \
        "The sigma of each group is listed below with its share of the variance, beside the sizing" \
        "script's predictor, which takes the pair, the sinks and the top mirror with gains of gm over" \
        "the pair's gm from the tables." ""
    set counts [dict create]
    foreach device [dict get $data devices] {
        dict incr counts [dict get $device group]
    }
    set rows {}
    foreach group [dict keys $titles] {
        if {![dict exists $study groups $group]} {
            continue
        }
        set sigma [dict get $study groups $group]
        set predicted -
        if {[dict exists $predictor groups $group]} {
            set predicted [mv [dict get $predictor groups $group]]
        }
        lappend rows [list [dict get $titles $group] [dict get $counts $group] [mv $sigma] \
            [format %.1f [expr {100 * ($sigma / $total) ** 2}]] $predicted]
    }
    lappend rows [list Total [llength [dict get $data devices]] [mv $total] 100.0 [mv [dict get $predictor total]]]
    lappend lines {*}[share::table {Group Devices "Sigma (mV)" "Share (%)" "Predictor (mV)"} $rows 1] ""

    # against the Monte Carlo
    set error_fraction [expr {1.0 / sqrt(2.0 * ($samples - 1))}]
    lappend lines {*}[title "5. Against the Monte Carlo" -] "" \
        "The three figures of the sigma at ``$corner`` are compared below. The Monte Carlo is ``signoff sim``" \
        "of the extracted netlist over $samples samples, whose sigma has a standard error of about" \
        "[format %.0f [expr {100 * $error_fraction}]] %. The predictor must lie within a factor of $factor of the Monte Carlo." ""
    set mc_sigma [dict get $mc sigma]
    set rows [list \
        [list "This study" [mv $total] [format %.3f [expr {$total * 1e3 / $mc_sigma}]]] \
        [list "Predictor, one draw a finger" [mv [dict get $predictor total]] [format %.3f [dict get $data ratio]]] \
        [list "Monte Carlo, extracted netlist" [format %.2f $mc_sigma] 1.000]]
    lappend lines {*}[share::table {Figure "Sigma (mV)" "Over the Monte Carlo"} $rows 1] ""
    set below [expr {1 - $total * 1e3 / $mc_sigma}]
    lappend lines [format "The study lies %.0f %% %s the Monte Carlo, %.1f standard errors of its sigma. The predictor" \
            [expr {abs($below) * 100}] [expr {$below >= 0 ? "below" : "above"}] [expr {abs($below) / $error_fraction}]] \
        "leaves out the cascodes ([mv [dict get $study groups cascodes]] mV here) and takes its gains from the tables." ""
    lappend lines "The predictor with one draw a schematic instance gives [mv [dict get $data instance]] mV, the figure" \
        "for a Monte Carlo of the schematic, whose instances carry m= and draw once for all fingers." ""

    lappend lines "The gains of the pair and the folding sinks are compared below with their hand figures," \
        "1 for the pair and gm of a sink over gm of a pair side for the sinks, gm from the tables at" \
        "``$corner``. Each must lie within [format %.0f [expr {$hand_tolerance * 100}]] %." ""
    set rows [lmap hand [dict get $data hands] {
        lassign $hand what measured figure apart verdict
        list $what [format %+.4f $measured] [format %+.4f $figure] [share::signed [expr {$apart * 100}] 1] $verdict
    }]
    lappend lines {*}[share::table {Device Gain "Hand figure" "Apart (%)" Verdict} $rows 1] ""

    # what limits the offset
    set groups [dict get $study groups]
    set ranked [lsort -real -decreasing -stride 2 -index 1 $groups]
    lassign $ranked first first_sigma second second_sigma third third_sigma
    set rest [expr {sqrt(max(0.0, $total ** 2 - [dict get $groups pair] ** 2)) * 1e3}]
    set areas [lmap group {pair sinks top} {
        format %.2f [expr {3 * ([dict get $groups $group] * 1e3 / 2.0) ** 2}]
    }]
    set share [expr {100 * ($first_sigma ** 2 + $second_sigma ** 2 + $third_sigma ** 2) / $total ** 2}]
    set named [lmap group [list $first $second $third] {string tolower [dict get $titles $group]}]
    lappend lines {*}[title "6. What limits the offset" -] "" \
        [format "The %s, the %s and the %s carry %.1f %% of the variance, in that order." {*}$named $share]
    if {$rest > 2} {
        lappend lines [format "Without the pair the other groups leave %.1f mV, so a larger pair alone cannot reach 2 mV." $rest]
    }
    lappend lines "At its present gain a group's sigma falls with the square root of its gate area. For 2 mV in" \
        [format "total, shared equally by the three, the pair would need %s times its area, the sinks %s times and" {*}[lrange $areas 0 1]] \
        [format "the top mirror %s times." [lindex $areas 2]]
    if {$total * 1e3 > 2} {
        lappend lines "A designer would first lower the gain of the sinks and the top" \
            "mirror, their gm over the pair's, with longer devices at a lower gm/Id and a pair at a higher" \
            "gm/Id, and then add the gate area, as length." ""
    } else {
        lappend lines [format "The study's total of %.2f mV meets the row with %.2f mV to spare." \
            [expr {$total * 1e3}] [expr {2 - $total * 1e3}]] ""
    }

    # runs
    lappend lines {*}[title "7. Runs" -] "" \
        "Each figure comes from the run listed below, in the project's root." ""
    set rows [lmap run [dict get $data runs] {
        lassign $run what command folder
        list $what "``$command``" "``$folder``"
    }]
    lappend lines {*}[share::table {Figures Command Folder} $rows 1]
    if {[llength [dict get $data failures]]} {
        lappend lines "" "The study failed its checks:" ""
        foreach failure [dict get $data failures] {
            lappend lines "- [regsub {^offset_study: } $failure {}]"
        }
    }
    return $lines
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc offset::main {arguments} {
    variable root
    variable folder
    variable report
    variable bench
    variable corner
    variable step
    variable tolerances
    variable dropped
    variable samples
    variable sim_out
    variable factor
    variable hand_tolerance

    set path $report
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-report"} {
        set path [file normalize [lindex $arguments 1]]
    } elseif {[llength $arguments]} {
        error "usage: tclsh sizing/offset_study.tcl ?-report PATH?"
    }
    set study::caller offset_study
    set commit [commit_of]
    set start [clock milliseconds]
    file delete -force $folder
    file mkdir $folder
    set runs {}
    set failures {}

    # committed sizes through the sizing script
    source [file join $root sizing design.tcl]
    set corners [sizing::corners [file join $root signoff opamp.limits.toml]]
    lassign [sizing::committed [file join $root netlist opamp_sizes.spice]] currents - areas
    set ::design::currents $currents
    set ::design::groups [sizing::with_areas $::design::groups $areas]
    set result [sizing::size $corners]
    set predictor [sizing::offset_budget [sizing::offset_terms $result $corner] finger]
    set instance [sizing::offset_sigma $result $corner instance]
    lappend runs [list predictor "sizing::offset_sigma, committed sizes" sizing/tables]

    # sensitivities on the probed copy
    set handle [open [file join $root netlist opamp.spice]]
    set text [read $handle]
    close $handle
    set sizes [sizing::read_sizes [file join $root netlist opamp_sizes.spice]]
    set devices [devices $text $sizes]
    set handle [open [file join $folder opamp.spice] w]
    puts $handle [probed $text]
    close $handle
    file copy -force [file join $root netlist opamp_sizes.spice] [file join $folder opamp_sizes.spice]
    puts "offset_study: [llength $devices] devices"
    set values [sizing::simulate $bench [file join $folder opamp.spice] $corner [dict get $corners $corner] \
        $folder [sensitivity_lines $devices $step $tolerances] $dropped]
    lappend runs [list "gains at $corner" "ngspice -b run.sp" [study::relative [file join $folder $bench.$corner]]]
    set gains [gains $values $devices $step]
    lassign [loop_gain $values] closed loop
    set systematic [printed $values systematic_mv]
    set study [sizing::offset_budget [terms $devices $gains] finger]

    # gains against their hand figures
    set sink_gain [sink_gain $result $corner]
    set names [lmap device $devices {dict get $device name}]
    set hands {}
    foreach {name figure_by_hand} [list xpair.XA 1.0 xpair.XB -1.0 \
            xnmirror.XOUT4 $sink_gain xnmirror.XOUT5 [expr {-$sink_gain}]] {
        set measured [lindex $gains [lsearch -exact $names $name]]
        if {[catch {hand_check "gain of $name" $measured $figure_by_hand $hand_tolerance} apart]} {
            lappend failures $apart
            set apart [expr {$measured / $figure_by_hand - 1}]
            set verdict outside
        } else {
            set verdict within
        }
        lappend hands [list $name $measured $figure_by_hand $apart $verdict]
    }

    # Monte Carlo of the extracted netlist
    puts "offset_study: layout, extraction and $samples samples"
    study::run_in $root [file join $root build log offset_study_layout.log] make layout
    lappend runs [list layout "make layout" build/gds]
    if {![file isfile [file join $root build gds opamp.gds]]} {
        error "offset_study: make layout left no build/gds/opamp.gds"
    }
    lassign [study::extract $root opamp] - run
    lappend runs [list "extracted netlist" {*}$run]
    set command [list signoff sim signoff/opamp.toml $bench --corner $corner --samples $samples --out $sim_out]
    set output [study::run_in $root [file join $root build log offset_study_mc.log] {*}$command]
    set mc [parse_mc $output $corner $samples]
    lappend runs [list "Monte Carlo" [join $command] [dict get $mc folder]]

    set predicted_mv [expr {[dict get $predictor total] * 1e3}]
    if {[catch {agreement $predicted_mv [dict get $mc sigma] $factor} ratio]} {
        lappend failures $ratio
        set ratio [expr {$predicted_mv / [dict get $mc sigma]}]
    }

    set coefficients [dict create nfet [sizing::mismatch_coefficient nfet] pfet [sizing::mismatch_coefficient pfet]]
    set data [dict create commit $commit currents $currents devices $devices gains $gains study $study \
        predictor $predictor instance $instance closed $closed loop $loop systematic $systematic \
        coefficients $coefficients mc $mc ratio $ratio hands $hands runs $runs failures $failures]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join [report_lines $data] \n]
    close $handle
    puts [format "offset_study: %s written: study %.2f mV, predictor %.2f mV, Monte Carlo %.2f mV, %.0f s" \
        [study::relative $path] [expr {[dict get $study total] * 1e3}] $predicted_mv [dict get $mc sigma] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main $argv} message]} {
        puts stderr [regsub -all {\s*\n\s*} $message " "]
        exit 1
    }
    exit 0
}
