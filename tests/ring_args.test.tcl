# ----------------------------------------------------------------------
# ring_args.test.tcl  argument checks of locant::guard_ring
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::refused_ring {} tests::refused_call locant::guard_ring
interp alias {} tests::accepted_ring {} tests::accepted_call locant::guard_ring

# A small NMOS mirror to put in a ring, 6.63 x 4.49 um
proc tests::ring_content {} {
    if {"t_ring_content" ni [cellname list allcells]} {
        locant::mirror -type n -w 1 -l 0.5 -fingers 2 -mult 1 -body TAP -name t_ring_content
    }
    return t_ring_content
}

# ----------------------------------------------------------------------
# Limits, just past and at
# ----------------------------------------------------------------------

tests::test ring_refuses_w_0.415 {
    refused_ring {-w 0.415 -l 5 -name t_ring} -w 0.415 "0.42 um"
}

tests::test ring_accepts_w_0.42 {
    accepted_ring {-w 0.42 -l 5 -moat dnwell -name t_ring}
}

tests::test ring_refuses_l_0.415 {
    refused_ring {-w 5 -l 0.415 -inner p -name t_ring} -l 0.415 "0.42 um"
}

tests::test ring_accepts_l_0.42 {
    accepted_ring {-w 5 -l 0.42 -inner p -name t_ring}
}

tests::test ring_accepts_smallest_opening_each_kind {
    foreach arguments {
        {-mult 1 -inner n}
        {-mult 1 -inner p}
        {-mult 2 -inner n -moat nwell}
        {-mult 2 -inner p -moat nwell}
        {-mult 2 -inner n -moat dnwell}
    } {
        accepted_ring [list -w 0.42 -l 0.42 {*}$arguments -name t_ring]
    }
}

tests::test ring_refuses_zero_fingers {
    refused_ring {-w 5 -l 5 -fingers 0 -name t_ring} -fingers 0 "integer, 1 or more"
}

tests::test ring_accepts_three_fingers {
    accepted_ring {-w 5 -l 5 -fingers 3 -inner p -name t_ring}
}

tests::test ring_refuses_mult_0 {
    refused_ring {-w 5 -l 5 -mult 0 -name t_ring} -mult 0 "1, 2"
}

tests::test ring_refuses_mult_3 {
    refused_ring {-w 5 -l 5 -mult 3 -name t_ring} -mult 3 "1, 2"
}

tests::test ring_refuses_unknown_moat {
    refused_ring {-w 5 -l 5 -moat pwell -name t_ring} -moat pwell "nwell, dnwell"
}

tests::test ring_refuses_unknown_inner {
    refused_ring {-w 5 -l 5 -inner x -name t_ring} -inner x "n, p"
}

tests::test ring_refuses_deep_well_round_pmos {
    refused_ring {-w 5 -l 5 -moat dnwell -inner p -name t_ring} -inner p "allowed: n"
}

# ----------------------------------------------------------------------
# Opening from an enclosed cell
# ----------------------------------------------------------------------

tests::test ring_refuses_around_missing_cell {
    refused_ring {-around t_no_such_cell -name t_ring} -around t_no_such_cell "a cell that exists"
}

tests::test ring_refuses_opening_without_size {
    refused_ring {-name t_ring} -w "-around"
}

tests::test ring_sizes_opening_from_cell {
    set content [ring_content]
    accepted_ring [list -around $content -name t_ring]
}

tests::test ring_accepts_opening_equal_to_cell {
    set content [ring_content]
    accepted_ring [list -w 6.63 -l 4.49 -around $content -name t_ring]
}

tests::test ring_refuses_opening_under_cell {
    set content [ring_content]
    refused_ring [list -w 6.625 -l 10 -around $content -name t_ring] -w 6.625 "6.63 um of -around"
    refused_ring [list -w 10 -l 4.485 -around $content -name t_ring] -l 4.485 "4.49 um of -around"
}

tests::test ring_brings_up_enclosed_ports {
    set content [ring_content]
    set name [locant::guard_ring -w 10 -l 10 -around $content -name t_ring_ports]
    load $name -silent
    set ports [locant::port_names]
    locant::discard $name
    check {$ports eq {TAP MOAT IN OUT S}} "ports $ports"
}

# ----------------------------------------------------------------------
# n-wells inside the ring
# ----------------------------------------------------------------------

# A small PMOS device, 7.71 x 6.15 um, whose n-well is its bounding box
proc tests::ring_pmos {name {body S}} {
    if {$name ni [cellname list allcells]} {
        locant::device -type p -w 2 -l 1 -fingers 2 -body $body -name $name
    }
    return $name
}

# Two PMOS devices side by side with their wells space um apart, the
# second on body net B
proc tests::ring_two_wells {space name} {
    set cells [list [ring_pmos t_ring_pmos] [ring_pmos t_ring_pmos_b B]]
    return [locant::place_row -space $space -cells $cells \
        -ports {{D D1 G G1 S S1} {D D2 G G2 S S2}} -name $name]
}

# Both moats once drew their n-well ring 1.34 um from the n-well of a
# PMOS cell inside, which failed nwell.8 in the composed cell.
tests::test ring_moat_keeps_nwell_spacing_from_pmos_inside {
    set content [ring_pmos t_ring_pmos]
    foreach moat {dnwell nwell} {
        accepted_ring [list -mult 2 -moat $moat -inner n -around $content -name t_ring]
    }
}

tests::test ring_moat_keeps_nwell_spacing_with_opening_given {
    set content [ring_pmos t_ring_pmos]
    accepted_ring [list -w 7.71 -l 6.15 -mult 2 -moat dnwell -inner n -around $content -name t_ring]
}

# Two deep n-well rings in one cell, the one named near on the west or
# east edge and the one named far 2 um inside every edge
proc tests::ring_deep_wells {name near_side names} {
    set deep t_ring_deep
    if {$deep ni [cellname list allcells]} {
        locant::guard_ring -w 3 -l 3 -mult 2 -moat dnwell -inner n -name $deep
    }
    lassign [locant::cell_box $deep] x1 y1 x2 y2
    set side [expr {($x2 - $x1) / 1000.0}]
    set width [expr {3 * $side + 4}]
    set height [expr {$side + 4}]
    set near_x [expr {$near_side eq "west" ? 0 : $width - $side}]
    set far_x [expr {$near_side eq "west" ? $width - $side - 2 : 2}]
    lassign $names near far
    return [locant::draw_cell tests::ring_deep_wells $name {
        locant::place $deep $near $near_x 2
        locant::place $deep $far $far_x 2
        locant::paint m1 0 0 300 300
        locant::paint m1 [locant::nm [expr {$width - 0.3}]] [locant::nm [expr {$height - 0.3}]] \
            [locant::nm $width] [locant::nm $height]
    }]
}

# Deep n-wells 0.4 um and 2.4 um inside the opening, listed in both
# orders: the moat keeps nwell.7 from the nearer one, and no more
tests::test ring_moat_keeps_dnwell_spacing_from_deep_wells_inside {
    foreach {near_side names} {west {a_near b_far} east {b_near a_far}} {
        set content [ring_deep_wells t_deep_wells $near_side $names]
        set deep [locant::instance_wells $content "" dnwell]
        set ring [locant::guard_ring -mult 2 -moat nwell -inner n -around $content -name t_ring_deep_moat]
        set errors [locant::drc_errors $ring]
        lassign [locant::cell_box $content] cx1 cy1 cx2 cy2
        lassign [locant::cell_box $ring] rx1 ry1 rx2 ry2
        locant::discard $ring
        locant::discard $content
        check {$errors eq ""} "near the $near_side edge, DRC: $errors"

        set nearest [tcl::mathfunc::min {*}[lmap box $deep {
            lassign $box - x1 y1 x2 y2
            expr {min($x1 - $cx1, $y1 - $cy1, $cx2 - $x2, $cy2 - $y2)}
        }]]
        set tap [expr {[locant::rule contact] + 2 * [locant::rule tap_surround]}]
        set moat_in [expr {($rx2 - $rx1 - ($cx2 - $cx1)) / 2 - $tap - 2 * [locant::rule mv_ntap_enclosure]}]
        set gap [expr {$moat_in + $nearest}]
        set least [locant::rule dnwell_nwell_spacing]
        check {[llength $deep] == 2 && $nearest == 400} "near the $near_side edge, deep n-wells $deep"
        check {$gap >= $least && $gap < $least + 2 * [locant::rule grid]} "near the $near_side edge, moat $gap nm from the deep n-well"
    }
}

tests::test ring_wells_own_accepts_wells_2.0_apart {
    set row [ring_two_wells 2.0 t_wells_2p0]
    set name [locant::guard_ring -mult 1 -inner p -wells own -around $row -name t_ring_wells]
    set errors [locant::drc_errors $name]
    load $name -silent
    set ports [locant::port_names]
    set own [locant::well_box $name]
    locant::discard $name
    locant::discard $row
    check {$errors eq ""} "DRC errors: $errors"
    check {$ports eq {SUB D1 G1 S1 D2 G2 S2 B}} "ports $ports"
    check {$own eq ""} "the ring drew an n-well: $own"
}

tests::test ring_wells_own_refuses_wells_1.995_apart {
    set row [ring_two_wells 1.995 t_wells_1p995]
    set code [catch {refused_ring [list -mult 1 -inner p -wells own -around $row -name t_ring] \
        "n-wells of" "1.995 um apart" "nwell.8"} message]
    locant::discard $row
    check {!$code} $message
}

tests::test ring_wells_own_accepts_one_well_near_nmos {
    set nmos [locant::device -type n -w 2 -l 1 -fingers 2 -name t_ring_nmos]
    set row [locant::place_row -space 0.5 -cells [list [ring_pmos t_ring_pmos] $nmos] \
        -ports {{D D1 G G1 S S1} {D D2 G G2 S S2}} -name t_wells_mixed]
    set code [catch {accepted_ring [list -mult 1 -inner p -wells own -around $row -name t_ring]} message]
    locant::discard $row
    locant::discard $nmos
    check {!$code} $message
}

tests::test ring_refuses_wells_own_round_nmos {
    refused_ring {-w 5 -l 5 -inner n -wells own -name t_ring} -wells own "-inner p -mult 1"
}

tests::test ring_refuses_wells_own_with_moat {
    refused_ring {-w 5 -l 5 -inner p -mult 2 -wells own -name t_ring} -wells own "-inner p -mult 1"
}

tests::test ring_refuses_unknown_wells {
    refused_ring {-w 5 -l 5 -wells shared -name t_ring} -wells shared "ring, own"
}

# Separate wells in both orders, straight and across a corner
tests::test ring_well_spacing_limits {
    set cases {
        {{a 0 0 1000 1000} {b 2995 0 4000 1000}}  1
        {{b 2995 0 4000 1000} {a 0 0 1000 1000}}  1
        {{a 0 0 1000 1000} {b 3000 0 4000 1000}}  0
        {{b 0 3000 1000 4000} {a 0 0 1000 1000}}  0
        {{a 0 0 1000 1000} {b 2400 2400 3000 3000}}  1
        {{a 0 0 1000 1000} {b 2500 2500 3000 3000}}  0
        {{a 0 0 1000 1000} {b 1000 0 2000 1000}}  0
        {{a 0 0 1000 1000} {b 500 500 2000 2000} {c 4000 0 5000 1000}}  0
    }
    foreach {wells refused} $cases {
        set code [catch {locant::check_well_spacing t_caller t_cell $wells} message]
        check {$code == $refused} "wells $wells: $message"
    }
}

# ----------------------------------------------------------------------
# Rows of cells
# ----------------------------------------------------------------------

tests::test place_row_refuses_shared_port_names {
    set cells [list [ring_pmos t_ring_pmos] [ring_pmos t_ring_pmos_b B]]
    set before [lsort [cellname list allcells]]
    refused {locant::place_row -cells $cells -name t_row} "port D of t_ring_pmos_b" "a rename in -ports"
    check {[lsort [cellname list allcells]] eq $before} "cell left behind"
}

tests::test place_row_refuses_missing_cell {
    refused {locant::place_row -cells {t_no_such_cell} -name t_row} -cells t_no_such_cell "cells that exist"
}

tests::test place_row_refuses_empty_cells {
    refused {locant::place_row -cells {} -name t_row} -cells "one or more"
}

tests::test place_row_refuses_garbled_ports {
    refused {locant::place_row -cells [list [ring_pmos t_ring_pmos]] -ports {{D}} -name t_row} "-ports entry" "pairs"
}

tests::test place_row_refuses_extra_ports {
    refused {locant::place_row -cells [list [ring_pmos t_ring_pmos]] -ports {{} {}} -name t_row} "2 entries for 1 cell"
}

tests::test place_row_refuses_negative_space {
    refused {locant::place_row -cells [list [ring_pmos t_ring_pmos]] -space -0.005 -name t_row} -space -0.005 "0 um or more"
}

tests::test place_row_places_at_space {
    set row [ring_two_wells 2.5 t_row_space]
    set wells [locant::instance_wells $row]
    locant::discard $row
    check {$wells eq {{t_ring_pmos_0 0 0 7710 6150} {t_ring_pmos_b_0 10210 0 17920 6150}}} "wells $wells"
}

# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

tests::test ring_refuses_unknown_option {
    refused_ring {-w 5 -l 5 -rows 2 -name t_ring} -rows "options"
}

tests::test ring_refuses_missing_value {
    refused_ring {-w 5 -l 5 -name} -name "no value"
}

tests::test ring_refuses_text_width {
    refused_ring {-w wide -l 5 -name t_ring} -w wide
}

tests::test ring_refuses_off_grid_width {
    refused_ring {-w 5.002 -l 5 -name t_ring} 5.002 "grid"
}

tests::test ring_refuses_bad_name {
    refused_ring {-w 5 -l 5 -name 9ring} -name 9ring "letters"
}

tests::test ring_refuses_existing_cell {
    set content [ring_content]
    refused_ring [list -w 5 -l 5 -name $content] $content "already exists"
}

tests::test ring_drawing_failure_leaves_no_cell {
    drawing_failure_leaves_no_cell tap_ring m2 {locant::guard_ring -w 5 -l 5 -name t_ring_broken}
}
