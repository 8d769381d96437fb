# ----------------------------------------------------------------------
# route.test.tcl  placement, pins and wires between instance ports
# ----------------------------------------------------------------------

namespace eval tests {}

# Two NMOS mirrors side by side in a new cell: A (one output unit) at
# the origin and B (two output units) 10 um to its right
proc tests::route_case {name} {
    foreach {cell mult} {t_route_a 1 t_route_b 2} {
        if {$cell ni [cellname list allcells]} {
            locant::mirror -type n -w 1 -fingers 2 -mult $mult -name $cell
        }
    }
    locant::new_cell route_case $name
    locant::place t_route_a a 0 0
    locant::place t_route_b b 10 0
    return $name
}

# Centre of an instance port in the open cell, um
proc tests::port_centre {instance port} {
    lassign [locant::port_shape [locant::instances] test $instance $port] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2000.0}] [expr {($y1 + $y2) / 2000.0}]]
}

# The wires and pins of the routed case: A's output into B's reference
# as MID, the sources joined as S
proc tests::route_mirrors {name} {
    route_case $name
    lassign [port_centre b IN] bx
    lassign [port_centre a OUT] - ay
    locant::wire -net MID -from {a OUT} -to [list @ $bx $ay] -layer m3
    locant::wire -net MID -from [list @ $bx $ay] -to {b IN} -layer m4
    locant::wire -net S -from {a S} -to {b S} -layer m2
    locant::pin IN a IN
    locant::pin OUT b OUT
    locant::pin S a S
    return $name
}

# The open cell's wires and nets, to show that a refused wire drew nothing
proc tests::route_state {name} {
    return [list [locant::cell_box $name] \
        [dict filter $locant::pieces script {key value} {expr {[lindex $key 0] eq $name}}] \
        [expr {[dict exists $locant::nets $name] ? [dict get $locant::nets $name] : {}}]]
}

# ----------------------------------------------------------------------
# The two-cell case through DRC and LVS
# ----------------------------------------------------------------------

# Magic's DRC, then the kit's deck and LVS through signoff against
# tests/cases/route_mirrors.spice
tests::test route_two_mirrors_drc_and_lvs_clean {
    variable root
    set name [route_mirrors t_route_mirrors]
    set errors [locant::drc_errors $name]
    set dir [fresh_dir route]
    load $name -silent
    gds write [file join $dir $name.gds]
    locant::discard $name
    check {$errors eq ""} "Magic DRC: $errors"

    set relative [string range $dir [string length $root/] end]
    fileutil::writeFile [file join $dir route.toml] [join [list \
        {include = "signoff/primitives.limits.toml"} {[library]} \
        "cells     = \[\"$name\"\]" \
        "layout    = \"$relative/{cell}.gds\"" \
        {schematic = "tests/cases/route_mirrors.spice"}] \n]\n
    lassign [run_command sh -c "cd '$root' && signoff run '$relative/route.toml' --only drc,lvs"] code output
    check {[regexp {PASS\s+lvs\s+1 of 1} $output] && [regexp {PASS\s+drc\s+1 of 1} $output]} "signoff: $output"
}

# The same case with the wire into B's reference left out: LVS must see
# MID in two pieces
tests::test route_two_mirrors_open_wire_fails_lvs {
    variable root
    set name [route_case t_route_mirrors]
    lassign [port_centre b IN] bx
    lassign [port_centre a OUT] - ay
    locant::wire -net MID -from {a OUT} -to [list @ $bx $ay] -layer m3
    locant::wire -net S -from {a S} -to {b S} -layer m2
    locant::pin IN a IN
    locant::pin OUT b OUT
    locant::pin S a S
    set dir [fresh_dir route_open]
    load $name -silent
    gds write [file join $dir t_route_mirrors.gds]
    locant::discard $name
    set relative [string range $dir [string length $root/] end]
    fileutil::writeFile [file join $dir route.toml] [join [list \
        {include = "signoff/primitives.limits.toml"} {[library]} \
        {cells     = ["t_route_mirrors"]} \
        "layout    = \"$relative/{cell}.gds\"" \
        {schematic = "tests/cases/route_mirrors.spice"}] \n]\n
    lassign [run_command sh -c "cd '$root' && signoff run '$relative/route.toml' --only lvs"] code output
    check {[regexp {FAIL\s+lvs} $output] && [string match -nocase "*mid*" $output]} "signoff: $output"
}

# ----------------------------------------------------------------------
# Refusals, each before anything is drawn
# ----------------------------------------------------------------------

# A's straps run below its row, S under OUT, and its gate bar IN above
# it. A wire down to A's OUT from under the row crosses A's S strap in
# m2, and one from over the row crosses A's gate bar in m1.
tests::test route_refuses_wire_across_port_of_other_net {
    set name [route_case t_route_cross]
    lassign [port_centre a OUT] ox oy
    lassign [port_centre a S] - sy
    lassign [port_centre a IN] - iy
    set before [route_state $name]
    set below [catch {locant::wire -net X -from [list @ $ox [expr {$sy - 2}]] -to {a OUT} -layer m2} under]
    set above [catch {locant::wire -net X -from [list @ $ox [expr {$iy + 2}]] -to {a OUT} -layer m1} over]
    set after [route_state $name]
    locant::discard $name
    check {$below && [string match "*net X on m2 would cross port a/S*" $under]} "from below: $under"
    check {$above && [string match "*net X on m1 would cross port a/IN*" $over]} "from above: $over"
    check {$before eq $after} "a refused wire drew: $after"
}

tests::test route_refuses_port_of_another_net {
    set name [route_case t_route_nets]
    lassign [port_centre b IN] bx
    lassign [port_centre a OUT] - ay
    locant::wire -net MID -from {a OUT} -to [list @ $bx $ay] -layer m3
    set before [route_state $name]
    set code [catch {locant::wire -net OTHER -from {a OUT} -to {b OUT} -layer m2} message]
    set after [route_state $name]
    locant::discard $name
    check {$code && [string match "*port a/OUT is on net MID, not OTHER*" $message]} "accepted or wrong: $message"
    check {$before eq $after} "a refused wire drew: $after"
}

tests::test route_refuses_wire_onto_other_net {
    set name [route_case t_route_touch]
    lassign [port_centre b IN] bx
    lassign [port_centre a OUT] - ay
    locant::wire -net MID -from {a OUT} -to [list @ $bx $ay] -layer m3
    set code [catch {locant::wire -net OTHER -from [list @ [expr {$bx - 1}] [expr {$ay + 0.3}]] -to [list @ [expr {$bx - 1}] [expr {$ay + 5}]] -layer m3} message]
    locant::discard $name
    check {$code && [string match "*would touch a wire of net MID*" $message]} "accepted or wrong: $message"
}

# Refusals of a wire in a fresh case, each with the words it must hold
set tests::route_refusals {
    unknown_port      {-net N -from {a DRAIN} -to {b IN} -layer m3}  "port DRAIN is not a port of a"
    unknown_instance  {-net N -from {c OUT} -to {b IN} -layer m3}    "instance c is not in t_route_unknown_instance"
    layer_m5          {-net N -from {a OUT} -to {b OUT} -layer m5}   "-layer m5 is out of range (allowed: m1, m2, m3, m4)"
    ends_out_of_line  {-net N -from {a S} -to {b IN} -layer m3}      "a/S and b/IN are not in line"
    garbled_end       {-net N -from {a} -to {b IN} -layer m3}        "end {a} is out of range"
    wire_without_net  {-from {a OUT} -to {b OUT} -layer m2}          "-net has no value"
}

foreach {what arguments words} $tests::route_refusals {
    tests::test route_refuses_$what [string map [list WHAT $what ARGUMENTS [list $arguments] WORDS [list $words]] {
        set name [route_case t_route_WHAT]
        set code [catch {locant::wire {*}ARGUMENTS} message]
        locant::discard $name
        check {$code && [string first WORDS $message] >= 0} "accepted or wrong: $message"
    }]
}

tests::test place_refuses_second_instance_of_a_name {
    set name [route_case t_route_twice]
    set code [catch {locant::place t_route_a a 30 0} message]
    locant::discard $name
    check {$code && [string match "*instance a is already in t_route_twice*" $message]} "accepted or wrong: $message"
}
