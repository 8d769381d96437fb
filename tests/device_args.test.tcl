# ----------------------------------------------------------------------
# device_args.test.tcl  argument checks of locant::device
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::refused_device {} tests::refused_call locant::device
interp alias {} tests::accepted_device {} tests::accepted_call locant::device

# ----------------------------------------------------------------------
# Limits, just past and at
# ----------------------------------------------------------------------

tests::test device_refuses_w_0.41 {
    refused_device {-w 0.41 -name t_dev} -w 0.41 "0.42 um"
}

tests::test device_accepts_w_0.42 {
    accepted_device {-w 0.42 -name t_dev}
}

# The same straps under the row as a mirror's, so the same widest finger
# (LU.2, LU.3)
tests::test device_accepts_w_26.92 {
    accepted_device {-type p -w 26.92 -name t_dev}
}

tests::test device_refuses_w_26.925 {
    refused_device {-type n -w 26.925 -name t_dev} -w 26.925 "0.42 um to 26.92 um"
}

tests::test device_refuses_l_0.49 {
    refused_device {-l 0.49 -name t_dev} -l 0.49 "0.5 um"
}

tests::test device_accepts_l_0.5 {
    accepted_device {-type p -l 0.5 -w 0.42 -name t_dev}
}

tests::test device_refuses_zero_fingers {
    refused_device {-fingers 0 -name t_dev} -fingers 0 "integer, 1 or more"
}

tests::test device_refuses_zero_mult {
    refused_device {-mult 0 -name t_dev} -mult 0 "integer, 1 or more"
}

tests::test device_refuses_one_finger {
    set message [refused_device {-fingers 1 -mult 1 -name t_dev} -fingers 1 -mult "gives 1 finger," "even"]
    check {![string match "*1 fingers*" $message]} "plural of one: $message"
}

tests::test device_refuses_odd_product {
    refused_device {-fingers 3 -mult 3 -name t_dev} "gives 9 fingers" "-fingers times -mult even"
}

tests::test device_accepts_odd_fingers_even_product {
    accepted_device {-fingers 3 -mult 2 -name t_dev}
}

tests::test device_refuses_fractional_mult {
    refused_device {-mult 1.5 -name t_dev} -mult 1.5 "integer, 1 or more"
}

tests::test device_refuses_negative_dummies {
    refused_device {-dummies -1 -name t_dev} -dummies -1 "0 or more"
}

tests::test device_accepts_no_dummies {
    accepted_device {-dummies 0 -name t_dev}
}

tests::test device_refuses_unknown_type {
    refused_device {-type q -name t_dev} -type q "n, p"
}

tests::test device_refuses_body_on_drain {
    refused_device {-body D -name t_dev} -body D "other than D and G"
}

tests::test device_refuses_body_on_gate {
    refused_device {-body G -name t_dev} -body G "other than D and G"
}

tests::test device_refuses_bad_body_name {
    refused_device {-body 1x -name t_dev} -body 1x "letters, digits"
}

tests::test device_refuses_bad_name {
    refused_device {-name 9cell} -name 9cell
}

# ----------------------------------------------------------------------
# Missing or garbled argument lists
# ----------------------------------------------------------------------

tests::test device_refuses_missing_value {
    refused_device {-type p -l} "-l has no value"
}

tests::test device_refuses_text_length {
    refused_device {-l long -name t_dev} -l long "0.5 um"
}

tests::test device_refuses_unknown_option {
    refused_device {-ratio 2 -name t_dev} "unknown option -ratio" -body
}

tests::test device_refuses_off_grid_length {
    refused_device {-l 0.5001 -name t_dev} 0.5001 "grid"
}

tests::test device_refuses_existing_cell {
    set name [locant::device -name t_dev_twice]
    refused {locant::device -name t_dev_twice -w 2} t_dev_twice "already exists"
    set kept [expr {"t_dev_twice" in [cellname list allcells]}]
    locant::discard $name
    check {$kept} "the first t_dev_twice was removed"
}

tests::test device_drawing_failure_leaves_no_cell {
    drawing_failure_leaves_no_cell draw_straps m2 {locant::device -name t_dev_broken}
}
