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
