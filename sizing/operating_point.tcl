# ----------------------------------------------------------------------
# operating_point.tcl  device widths and headroom at every corner
# ----------------------------------------------------------------------

# The corner that asks for the widest device, from corner -> width, and
# that width. The first of equal demands wins.
proc sizing::binding {demands} {
    set corner ""
    dict for {name width} $demands {
        if {$corner eq "" || $width > $best} {
            set corner $name
            set best $width
        }
    }
    if {$corner eq ""} {
        error "sizing: no corner to size at"
    }
    return [list $corner $best]
}

# "" when value meets the limit in the given sense (min or max), else the
# failure line
proc sizing::verdict {what corner value sense limit} {
    if {($sense eq "min" && $value >= $limit) || ($sense eq "max" && $value <= $limit)} {
        return ""
    }
    set word [expr {$sense eq "min" ? "under" : "over"}]
    return [format "%-8s %-34s %8.4f %s the limit %g" $corner $what $value $word $limit]
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# name -> {process vdd temp cap res} from the [[corner]] blocks of a
# limits file, cap and res nominal where the block names none
proc sizing::corners {path} {
    if {[catch {limits::corners $path} corners]} {
        error "sizing: $corners"
    }
    return $corners
}

# ----------------------------------------------------------------------
# The amplifier
# ----------------------------------------------------------------------

# Device -> {group current}, currents from the design's branches
proc sizing::devices {} {
    set c $::design::currents
    set tail [dict get $c tail]
    set top  [dict get $c top]
    set leg  [dict get $c leg]
    set half [expr {$top / 2.0}]
    return [dict create \
        pair          [list pair     [expr {$tail / 2.0}]] \
        tail          [list ptail    $tail] \
        top           [list ptop     $top] \
        pbias         [list ptail    $leg] \
        ncas_source   [list ptail    $leg] \
        nstack_source [list ptail    [dict get $c stack]] \
        tail_cascode  [list pcascode $tail] \
        top_cascode   [list pcascode $top] \
        nbias         [list nsink    [dict get $c bias]] \
        pbias_sink    [list nsink    $leg] \
        pcas_sink     [list nsink    $leg] \
        pstack_sink   [list nsink    [dict get $c stack]] \
        sink          [list nsink    [expr {$top + $tail / 2.0}]] \
        cascode       [list ncascode $top] \
        pdiode        [list pstack   [dict get $c stack]] \
        pfloat        [list pstack   $half] \
        pout          [list pstack   [dict get $c output]] \
        ndiode        [list nstack   [dict get $c stack]] \
        nfloat        [list nstack   $half] \
        nout          [list nstack   [dict get $c output]]]
}

# Densities (A/um) of the device groups at the corner that binds each,
# as {densities bound}. A group or diode at an untabled L is refused first.
proc sizing::group_densities {corners} {
    check_lengths
    set densities [dict create]
    set bound [dict create]
    dict for {group spec} $::design::groups {
        lassign $spec device gm_id length
        set demands [dict create]
        foreach corner [dict keys $corners] {
            dict set demands $corner [expr {1.0 / [density_at $device $corner $length $gm_id]}]
        }
        lassign [binding $demands] corner width
        dict set densities $group [expr {1.0 / $width}]
        dict set bound $group $corner
    }
    return [list $densities $bound]
}

# Finger width on the 0.01 um grid of the sizes file, up or down
proc sizing::on_grid {width direction} {
    set steps [expr {$width * 100.0}]
    set steps [expr {$direction eq "up" ? ceil($steps - 1e-6) : floor($steps + 1e-6)}]
    return [expr {$steps / 100.0}]
}

# Reference fingers, unit current (A) and finger width (um) of a mirror
# cell. The reference takes the most fingers that give each fixed output
# an even number of two-finger units, so the palindrome's one odd group
# is left to the searched outputs, that keep the finger at the narrowest
# width or wider at the group's density, and whose count times L stays
# within the design's reference span.
proc sizing::mirror_unit {cell densities} {
    variable narrowest
    lassign [dict get $::design::cells $cell] form reference fixed
    set devices [devices]
    lassign [dict get $devices $reference] group current
    set density [dict get $densities $group]
    set length [lindex [dict get $::design::groups $group] 2]
    for {set fingers 64} {$fingers >= 2} {incr fingers -2} {
        set finger [expr {$current / ($fingers * $density)}]
        if {$finger < $narrowest || $fingers * $length > $::design::reference_span + 1e-9} {
            continue
        }
        set even 1
        foreach member $fixed {
            set units [expr {$fingers / 2.0 * [lindex [dict get $devices $member] 1] / $current}]
            if {abs($units - round($units)) > 1e-6 || round($units) % 2} {
                set even 0
            }
        }
        if {$even} {
            return [list $fingers [expr {2.0 * $current / $fingers}] [on_grid $finger up]]
        }
    }
    error "sizing: no reference of $cell gives its fixed outputs even units at [format %.3g $narrowest] um fingers or wider within [format %g $::design::reference_span] um of fingers times L"
}

# Whole two-finger units of a current, "" when it is not whole
proc sizing::whole_units {current unit} {
    set units [expr {$current / $unit}]
    if {abs($units - round($units)) > 1e-6 * max(1.0, $units)} {
        return ""
    }
    return [expr {int(round($units))}]
}

# Finger width and fingers of a device of its own or a pair side: an
# even count of fingers no wider than finger_limit, the width rounded in
# the direction that keeps the device's target
proc sizing::even_fingers {width direction} {
    variable finger_limit
    set fingers [expr {2 * max(1, int(ceil($width / (2.0 * $finger_limit) - 1e-9)))}]
    return [list [on_grid [expr {$width / $fingers}] $direction] $fingers]
}

# Sizes and the operating point at every corner, for the sizes as drawn.
# Returns a dict with drawn (device -> {finger fingers}), widths (device
# -> um, all fingers), units (mirror cell -> {fingers unit finger}),
# bound (group -> corner), points (corner -> device -> op), nodes (corner
# -> node -> V) and failures (lines).
proc sizing::size {corners} {
    set groups $::design::groups
    set devices [devices]
    lassign [group_densities $corners] densities bound
    set failures {}

    # mirrors in whole units of their reference's unit
    set drawn [dict create]
    set units [dict create]
    dict for {cell spec} $::design::cells {
        lassign $spec form reference fixed searched
        if {$form ne "mirror"} {
            continue
        }
        lassign [mirror_unit $cell $densities] fingers unit finger
        dict set units $cell [list $fingers $unit $finger]
        set odd {}
        foreach member [concat $reference $fixed $searched] {
            set current [lindex [dict get $devices $member] 1]
            set count [whole_units $current $unit]
            if {$count eq ""} {
                lappend failures [format "%s: %s carries %.4g uA, %.4g units of %.4g uA (allowed: whole units)" \
                    $cell $member [expr {$current * 1e6}] [expr {$current / $unit}] [expr {$unit * 1e6}]]
                set count [expr {max(1, int(round($current / $unit)))}]
            }
            if {$count % 2} {
                lappend odd $member
            }
            dict set drawn $member [list $finger [expr {2 * $count}]]
        }
        if {[llength $odd] > 1} {
            lappend failures "$cell: [join $odd {, }] have odd unit counts (allowed: one group, for a palindrome)"
        }
    }

    # every other device from its group's density, rounded up so that it
    # keeps at least its gm/Id
    dict for {name spec} $devices {
        if {[dict exists $drawn $name]} {
            continue
        }
        lassign $spec group current
        dict set drawn $name [even_fingers [expr {$current / [dict get $densities $group]}] up]
    }

    # operating points of the drawn devices
    set widths [dict create]
    set points [dict create]
    dict for {name spec} $devices {
        lassign $spec group current
        lassign [dict get $drawn $name] finger fingers
        dict set widths $name [expr {$finger * $fingers}]
        lassign [dict get $groups $group] device - length
        foreach corner [dict keys $corners] {
            dict set points $corner $name [at_density $device $corner $length [expr {$current / ($finger * $fingers)}]]
        }
    }

    # cascode bias diodes: each one's |Vgs| must cover its cascode and the
    # device under it with the margin, at every corner, so the narrowest
    # demand binds and the drawn width is rounded down
    set margin $::design::cascode_margin
    set leg [dict get $::design::currents leg]
    foreach {diode cascode under extra} {
        pcas  top_cascode top  0
        ncas  cascode     sink fold
    } {
        lassign [dict get $::design::diodes $diode] device length
        set demands [dict create]
        foreach corner [dict keys $corners] {
            set vgs [expr {[dict get $points $corner $cascode vgs] + [dict get $points $corner $under vdsat]}]
            if {$extra eq "fold"} {
                set vgs [expr {$vgs + $::design::fold_margin}]
            } else {
                set vgs [expr {$vgs + $margin}]
            }
            dict set demands $corner [expr {$leg / [density_at_vgs $device $corner $length $vgs]}]
        }
        set narrowest_demand [lsort -real -stride 2 -index 1 $demands]
        dict set bound $diode [lindex $narrowest_demand 0]
        dict set drawn $diode [even_fingers [lindex $narrowest_demand 1] down]
        lassign [dict get $drawn $diode] finger fingers
        dict set widths $diode [expr {$finger * $fingers}]
        foreach corner [dict keys $corners] {
            dict set points $corner $diode [at_density $device $corner $length [expr {$leg / ($finger * $fingers)}]]
        }
    }
    # node voltages and checks
    set nodes [dict create]
    set input $sizing::input_level
    dict for {corner spec} $corners {
        lassign $spec process vdd
        set p [dict get $points $corner]
        set v [dict create]
        dict set v tail    [expr {$input + [dict get $p pair vgs]}]
        dict set v fold    [expr {[dict get $p ncas vgs] - [dict get $p cascode vgs]}]
        dict set v tail_d  [expr {$vdd - [dict get $p pcas vgs] + [dict get $p tail_cascode vgs]}]
        dict set v top_d   [expr {$vdd - [dict get $p pcas vgs] + [dict get $p top_cascode vgs]}]
        dict set v m_top   [expr {$vdd - [dict get $p top vgs]}]
        dict set v gp      [expr {$vdd - [dict get $p pout vgs]}]
        dict set v gn      [dict get $p nout vgs]
        dict set v vab_p   [expr {$vdd - 2 * [dict get $p pdiode vgs]}]
        dict set v vab_n   [expr {2 * [dict get $p ndiode vgs]}]
        dict set v m_bot   [expr {[dict get $v vab_n] - [dict get $p nfloat vgs]}]
        dict set v pbias   [expr {$vdd - [dict get $p pbias vgs]}]
        dict set v nbias   [dict get $p nbias vgs]
        dict set nodes $corner $v

        set checks [list \
            "pair |Vds|"            [expr {[dict get $v tail] - [dict get $v fold]}]            pair \
            "tail |Vds|"            [expr {$vdd - [dict get $v tail_d]}]                       tail \
            "tail cascode |Vds|"    [expr {[dict get $v tail_d] - [dict get $v tail]}]          tail_cascode \
            "top |Vds|"             [expr {$vdd - [dict get $v top_d]}]                         top \
            "top cascode, mirror"   [expr {[dict get $v top_d] - [dict get $v m_top]}]          top_cascode \
            "top cascode, output"   [expr {[dict get $v top_d] - [dict get $v gp]}]             top_cascode \
            "sink Vds"              [dict get $v fold]                                          sink \
            "cascode Vds, mirror"   [expr {[dict get $v m_bot] - [dict get $v fold]}]           cascode \
            "cascode Vds, output"   [expr {[dict get $v gn] - [dict get $v fold]}]              cascode \
            "class-AB pair |Vds|"   [expr {[dict get $v gp] - [dict get $v gn]}]                pfloat \
            "floating source |Vds|" [expr {[dict get $v m_top] - [dict get $v m_bot]}]          pfloat \
            "pout |Vds|"            [expr {$vdd - $input}]                                      pout \
            "nout Vds"              $input                                                      nout \
            "pstack sink Vds"       [dict get $v vab_p]                                         pstack_sink \
            "nstack source |Vds|"   [expr {$vdd - [dict get $v vab_n]}]                         nstack_source]
        foreach {what vds device} $checks {
            set margin_now [expr {$vds - [dict get $p $device vdsat]}]
            lappend failures [verdict "$what margin" $corner $margin_now min $sizing::saturation_margin]
        }
        lappend failures [verdict "pstack bottom over sink Vdsat" $corner \
            [expr {[dict get $v vab_p] - [dict get $p pstack_sink vdsat]}] min $sizing::stack_margin]
        lappend failures [verdict "nstack top under source Vdsat" $corner \
            [expr {$vdd - [dict get $v vab_n] - [dict get $p nstack_source vdsat]}] min $sizing::stack_margin]
        lappend failures [verdict "folding node" $corner [dict get $v fold] max $sizing::fold_limit]
    }
    dict for {name size} $drawn {
        lappend failures [verdict "$name finger (um)" all [lindex $size 0] min $sizing::narrowest]
    }
    set c $::design::currents
    lappend failures [verdict "top source over tail" all \
        [expr {[dict get $c top] / double([dict get $c tail])}] min $sizing::top_fraction]

    return [dict create drawn $drawn widths $widths units $units bound $bound points $points \
        nodes $nodes failures [lsearch -all -inline -not $failures ""]]
}
