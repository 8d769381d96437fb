# ----------------------------------------------------------------------
# pair_args.test.tcl  argument checks of locant::diff_pair
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::refused_pair {} tests::refused_call locant::diff_pair
interp alias {} tests::accepted_pair {} tests::accepted_call locant::diff_pair

# ----------------------------------------------------------------------
# Limits, just past and at
# ----------------------------------------------------------------------

tests::test pair_refuses_w_0.41 {
    refused_pair {-w 0.41 -name t_w} -w 0.41 "0.42 um"
}

tests::test pair_accepts_w_0.42 {
    accepted_pair {-w 0.42 -name t_w}
}

# The pair's gate straps raise the top tap, so its widest finger is
# narrower than the mirror's.
tests::test pair_accepts_w_26.03 {
    accepted_pair {-type n -w 26.03 -name t_wide}
}

tests::test pair_refuses_w_26.035 {
    refused_pair {-type p -w 26.035 -rows 2 -name t_wide} -w 26.035 "0.42 um to 26.03 um"
}

tests::test pair_refuses_l_0.49 {
    refused_pair {-l 0.49 -name t_l} -l 0.49 "0.5 um"
}

tests::test pair_accepts_l_0.5 {
    accepted_pair {-type p -l 0.5 -w 0.42 -name t_l}
}

tests::test pair_refuses_zero_fingers {
    refused_pair {-fingers 0 -name t_f} -fingers 0 "integer, 1 or more"
}

tests::test pair_refuses_fractional_fingers {
    refused_pair {-fingers 1.5 -mult 2 -name t_f} -fingers 1.5 "integer"
}

tests::test pair_refuses_zero_mult {
    refused_pair {-mult 0 -name t_m} -mult 0 "integer, 1 or more"
}

tests::test pair_refuses_fractional_mult {
    refused_pair {-mult 1.5 -name t_m} -mult 1.5 "integer, 1 or more"
}

tests::test pair_refuses_negative_dummies {
    refused_pair {-dummies -1 -name t_d} -dummies -1 "0 or more"
}

tests::test pair_refuses_zero_rows {
    refused_pair {-rows 0 -name t_r} -rows 0 "1, 2"
}

tests::test pair_refuses_three_rows {
    refused_pair {-rows 3 -name t_r} -rows 3 "1, 2"
}

# one finger a side, and three, cannot share a centroid
tests::test pair_refuses_one_finger_a_side {
    set message [refused_pair {-fingers 1 -mult 1 -name t_split} -fingers 1 -mult "1 finger a side" "even"]
    check {![string match "*1 fingers*" $message]} "plural of one: $message"
}

tests::test pair_refuses_odd_split_in_two_rows {
    refused_pair {-fingers 3 -mult 1 -rows 2 -name t_split} -fingers 3 "3 fingers a side" "even"
}

tests::test pair_accepts_two_fingers_a_side_in_two_rows {
    accepted_pair {-fingers 1 -mult 2 -rows 2 -name t_split}
}

tests::test pair_accepts_odd_fingers_even_split {
    accepted_pair {-fingers 3 -mult 2 -name t_split}
}

tests::test pair_refuses_unknown_type {
    refused_pair {-type q -name t_t} -type q "n, p"
}

tests::test pair_refuses_unknown_option {
    refused_pair {-body B -name t_o} -body "unknown option" -rows
}

tests::test pair_refuses_bad_name {
    refused_pair {-name 9pair} -name 9pair
}

# ----------------------------------------------------------------------
# Missing or garbled argument lists
# ----------------------------------------------------------------------

tests::test pair_refuses_missing_value {
    refused_pair {-type n -rows} "-rows has no value"
}

tests::test pair_refuses_text_length {
    refused_pair {-l long -name t_g} -l long "0.5 um"
}

tests::test pair_refuses_value_without_option {
    refused_pair {p -w 1 -name t_g} "unknown option p"
}

tests::test pair_refuses_off_grid_length {
    refused_pair {-l 0.5001 -name t_g} 0.5001 "grid"
}

tests::test pair_refuses_existing_cell {
    set name [locant::diff_pair -name t_pair_twice]
    refused {locant::diff_pair -name t_pair_twice -w 2} t_pair_twice "already exists"
    set kept [expr {"t_pair_twice" in [cellname list allcells]}]
    locant::discard $name
    check {$kept} "the first t_pair_twice was removed"
}

tests::test pair_drawing_failure_leaves_no_cell {
    drawing_failure_leaves_no_cell pair_straps m2 {locant::diff_pair -rows 2 -name t_pair_broken}
}
