# ----------------------------------------------------------------------
# centroid.test.tcl  tests of the centroid reader on written cases
# ----------------------------------------------------------------------

namespace eval tests {}

proc tests::case {name} {
    variable root
    return [file join $root tests cases $name]
}

proc tests::mirror_offset {name} {
    set devices [centroid::read_ext [case $name]]
    return [centroid::offset $devices centroid::mirror_role reference output]
}

tests::test centroid_equal_passes {
    lassign [mirror_offset mirror_centred.ext] dx dy exact
    check {$exact} "offset $dx $dy"
}

tests::test centroid_output_one_step_right_fails {
    lassign [mirror_offset mirror_output_right.ext] dx dy exact
    check {!$exact && $dx == 0.5 && $dy == 0} "offset $dx $dy"
}

tests::test centroid_output_one_step_left_fails {
    lassign [mirror_offset mirror_output_left.ext] dx dy exact
    check {!$exact && $dx == -0.5 && $dy == 0} "offset $dx $dy"
}

# Mirrors with several outputs: each output against the reference
tests::test centroid_multi_outputs_centred_pass {
    set devices [centroid::read_ext [case mirror_multi_centred.ext]]
    foreach output {OUT1 OUT2} {
        lassign [centroid::offset $devices centroid::mirror_role reference $output] dx dy exact
        check {$exact} "$output offset $dx $dy"
    }
}

tests::test centroid_multi_output_one_unit_right_fails {
    set devices [centroid::read_ext [case mirror_multi_out2_right.ext]]
    lassign [centroid::offset $devices centroid::mirror_role reference OUT2] dx dy exact
    check {!$exact && $dx == 20 && $dy == 0} "OUT2 offset $dx $dy"
    lassign [centroid::offset $devices centroid::mirror_role reference OUT1] dx dy exact
    check {!$exact && $dx == 10 && $dy == 0} "OUT1 offset $dx $dy"
}

tests::test centroid_multi_output_roles {
    set devices [centroid::read_ext [case mirror_multi_centred.ext]]
    set roles [lsort -unique [lmap device $devices {centroid::mirror_role $device}]]
    check {$roles eq {OUT1 OUT2 dummy reference}} "roles $roles"
}

tests::test centroid_multi_output_zero_refused {
    set device [dict create x 0 y 0 gate IN terminals {OUT0 S}]
    refused {centroid::mirror_role $device} "gate IN" "OUT0"
}

tests::test centroid_reference_one_step_high_fails {
    lassign [mirror_offset mirror_reference_high.ext] dx dy exact
    check {!$exact && $dx == 0 && $dy == -0.5} "offset $dx $dy"
}

tests::test centroid_row_with_end_dummies_passes {
    set devices [centroid::read_ext [case mirror_centred.ext]]
    set faults [centroid::row_end_faults $devices centroid::mirror_role 1]
    check {$faults eq ""} $faults
}

tests::test centroid_row_without_end_dummy_fails {
    set devices [centroid::read_ext [case mirror_open_end.ext]]
    set faults [centroid::row_end_faults $devices centroid::mirror_role 1]
    check {[llength $faults] == 1} "faults: $faults"
}

tests::test centroid_dummy_inside_row_fails {
    set devices [centroid::read_ext [case mirror_inner_dummy.ext]]
    set faults [centroid::row_end_faults $devices centroid::mirror_role 1]
    check {[string match "*dummy inside*" $faults]} "faults: $faults"
}

tests::test centroid_two_dummies_asked_fails {
    set devices [centroid::read_ext [case mirror_centred.ext]]
    set faults [centroid::row_end_faults $devices centroid::mirror_role 2]
    check {[llength $faults] == 1} "faults: $faults"
}

tests::test centroid_unknown_role_fails {
    refused {mirror_offset mirror_unknown_role.ext} "gate OUT"
}

tests::test centroid_garbled_record_fails {
    refused {centroid::read_ext [case mirror_garbled.ext]} "line 7" "not a device record"
}

tests::test centroid_file_without_devices_fails {
    refused {centroid::read_ext [case mirror_no_devices.ext]} "no devices"
}

tests::test centroid_missing_file_fails {
    refused {centroid::read_ext [case mirror_absent.ext]} "cannot read"
}

# ----------------------------------------------------------------------
# Differential pair cases
# ----------------------------------------------------------------------

proc tests::pair_offset {name} {
    set devices [centroid::read_ext [case $name]]
    return [centroid::offset $devices centroid::pair_role A B]
}

tests::test centroid_pair_quad_passes {
    lassign [pair_offset pair_quad.ext] dx dy exact
    check {$exact} "offset $dx $dy"
    set faults [centroid::row_end_faults [centroid::read_ext [case pair_quad.ext]] centroid::pair_role 1]
    check {$faults eq ""} $faults
}

tests::test centroid_pair_b_one_unit_right_fails {
    lassign [pair_offset pair_b_right.ext] dx dy exact
    check {!$exact && $dx == 0.5 && $dy == 0} "offset $dx $dy"
}

tests::test centroid_pair_b_one_unit_left_fails {
    lassign [pair_offset pair_b_left.ext] dx dy exact
    check {!$exact && $dx == -0.5 && $dy == 0} "offset $dx $dy"
}

tests::test centroid_pair_b_one_unit_up_fails {
    lassign [pair_offset pair_b_up.ext] dx dy exact
    check {!$exact && $dx == 0 && $dy == 0.25} "offset $dx $dy"
}

tests::test centroid_pair_crossed_drain_fails {
    refused {pair_offset pair_crossed_drain.ext} "gate GA" "DB"
}

tests::test centroid_pair_row_without_end_dummy_fails {
    set devices [centroid::read_ext [case pair_row_open_end.ext]]
    set faults [centroid::row_end_faults $devices centroid::pair_role 1]
    check {[llength $faults] == 1 && [string match "*y = 20*" $faults]} "faults: $faults"
}

# ----------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------

proc tests::cap_exact {name cap} {
    return [lindex [dict get [centroid::cap_offsets [centroid::read_cap_ext [case $name]]] $cap] 2]
}

tests::test centroid_cap_diagonal_passes {
    check {[cap_exact cap_diagonal.ext A] && [cap_exact cap_diagonal.ext B]} "diagonal off centre"
}

tests::test centroid_cap_a_one_step_right_fails {
    set offsets [centroid::cap_offsets [centroid::read_cap_ext [case cap_a_right.ext]]]
    lassign [dict get $offsets A] dx dy exact
    check {!$exact && $dx > 0 && $dy == 0} "A offset $dx $dy"
}

tests::test centroid_cap_a_one_step_down_fails {
    set offsets [centroid::cap_offsets [centroid::read_cap_ext [case cap_a_down.ext]]]
    lassign [dict get $offsets A] dx dy exact
    check {!$exact && $dx == 0 && $dy < 0} "A offset $dx $dy"
}

tests::test centroid_cap_centre_passes {
    check {[cap_exact cap_centre.ext A] && [cap_exact cap_centre.ext B]} "centre case off centre"
}

tests::test centroid_cap_b_cornered_fails {
    set offsets [centroid::cap_offsets [centroid::read_cap_ext [case cap_b_cornered.ext]]]
    lassign [dict get $offsets B] dx dy exact
    check {!$exact && $dx > 0} "B offset $dx $dy"
}

tests::test centroid_cap_ring_dummies_counted {
    set units [centroid::read_cap_ext [case cap_ring.ext]]
    set roles [lmap unit $units {centroid::cap_role $unit}]
    check {[llength [lsearch -all $roles dummy]] == 8 && [lsearch -all $roles A] eq 4} "roles $roles"
    check {[dict keys [centroid::cap_offsets $units]] eq {A}} "capacitors [dict keys [centroid::cap_offsets $units]]"
}

tests::test centroid_cap_one_plate_fails {
    refused {centroid::read_cap_ext [case cap_one_plate.ext]} "line 8" "not a capacitor record"
}

tests::test centroid_cap_mos_record_fails {
    refused {centroid::read_cap_ext [case pair_quad.ext]} "not a capacitor record"
}

tests::test centroid_cap_missing_file_fails {
    refused {centroid::read_cap_ext [case cap_absent.ext]} "cannot read"
}
