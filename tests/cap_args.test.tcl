# ----------------------------------------------------------------------
# cap_args.test.tcl  argument checks of locant::cap_array
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::refused_cap {} tests::refused_call locant::cap_array
interp alias {} tests::accepted_cap {} tests::accepted_call locant::cap_array

# ----------------------------------------------------------------------
# Unit size, just past and at
# ----------------------------------------------------------------------

tests::test cap_refuses_w_1.99 {
    refused_cap {-w 1.99 -assign {A 2 B 2} -name t_cap} -w 1.99 "2 um to 30 um"
}

tests::test cap_accepts_w_2.00 {
    accepted_cap {-w 2.00 -assign {A 2 B 2} -name t_cap}
}

tests::test cap_accepts_w_30.00 {
    accepted_cap {-w 30.00 -l 2 -assign {A 2 B 2} -name t_cap}
}

tests::test cap_refuses_w_30.01 {
    refused_cap {-w 30.01 -assign {A 2 B 2} -name t_cap} -w 30.01 "2 um to 30 um"
}

tests::test cap_refuses_l_1.99 {
    refused_cap {-l 1.99 -assign {A 2 B 2} -name t_cap} -l 1.99 "2 um to 30 um"
}

tests::test cap_accepts_l_2.00 {
    accepted_cap {-l 2.00 -assign {A 2 B 2} -name t_cap}
}

tests::test cap_accepts_l_30.00 {
    accepted_cap {-w 2 -l 30.00 -assign {A 2 B 2} -name t_cap}
}

tests::test cap_refuses_l_30.01 {
    refused_cap {-l 30.01 -assign {A 2 B 2} -name t_cap} -l 30.01 "2 um to 30 um"
}

# ----------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------

tests::test cap_refuses_counts_short {
    set message [refused_cap {-fingers 4 -mult 4 -assign {A 4 B 11} -name t_cap} "15 units" "exactly the 16 units"]
    check {![string match -nocase "*dumm*" $message]} "dummies named without a ring: $message"
}

tests::test cap_refuses_counts_over {
    refused_cap {-fingers 4 -mult 4 -assign {A 4 B 13} -name t_cap} "17 units" "exactly the 16 units"
}

tests::test cap_refuses_counts_with_ring_taken {
    refused_cap {-fingers 6 -mult 6 -dummy_ring 1 -assign {A 18 B 18} -name t_cap} "36 units" "16 units of a 4 x 4 array inside the dummy ring"
}

tests::test cap_refuses_one_unit_of_one {
    set message [refused_cap {-fingers 1 -mult 2 -assign {A 1} -name t_cap} "gives 1 unit " "exactly the 2 units"]
    check {![string match "*1 units*" $message]} "plural of one: $message"
}

tests::test cap_refuses_odd_count_in_even_array {
    refused_cap {-fingers 4 -mult 4 -assign {A 5 B 11} -name t_cap} "A and B an odd count" "common-centroid"
}

tests::test cap_refuses_two_odd_counts {
    refused_cap {-fingers 3 -mult 4 -assign {A 5 B 7} -name t_cap} "A and B an odd count" "common-centroid"
}

tests::test cap_refuses_pair_split_unevenly {
    refused_cap {-fingers 1 -mult 2 -assign {A 1 B 1} -name t_cap} "A and B an odd count" "1 x 2 array"
}

tests::test cap_accepts_odd_count_at_centre {
    accepted_cap {-w 2 -l 2 -fingers 3 -mult 3 -assign {A 1 B 8} -name t_cap}
}

tests::test cap_refuses_three_capacitors {
    refused_cap {-fingers 4 -mult 4 -assign {A 4 B 4 C 8} -name t_cap} "3 capacitors" "one or two"
}

tests::test cap_refuses_zero_count {
    refused_cap {-fingers 2 -mult 2 -assign {A 0 B 4} -name t_cap} "count 0 of A" "1 or more"
}

tests::test cap_refuses_reserved_names {
    refused_cap {-assign {BOT 2 B 2} -name t_cap} "capacitor BOT" "not D or BOT"
    refused_cap {-assign {A 2 D 2} -name t_cap} "capacitor D" "not D or BOT"
}

tests::test cap_refuses_repeated_name {
    refused_cap {-assign {A 2 A 2} -name t_cap} "capacitor A" "distinct"
}

tests::test cap_refuses_garbled_assign {
    refused_cap {-assign {A 2 B} -name t_cap} -assign "as {A 4 B 12}"
    refused_cap {-assign "A 2 \{B 2" -name t_cap} -assign "Tcl list"
    refused_cap {-name t_cap} -assign "as {A 4 B 12}"
}

tests::test cap_refuses_ring_without_inside {
    refused_cap {-fingers 2 -mult 4 -dummy_ring 1 -assign {A 1} -name t_cap} "-dummy_ring 1" "3 columns and 3 rows"
}

tests::test cap_refuses_ring_flag_2 {
    refused_cap {-fingers 4 -mult 4 -dummy_ring 2 -assign {A 2 B 2} -name t_cap} -dummy_ring "0, 1"
}

# ----------------------------------------------------------------------
# Options and names
# ----------------------------------------------------------------------

tests::test cap_refuses_unknown_option {
    refused_cap {-assign {A 2 B 2} -rows 2 -name t_cap} -rows "options"
}

tests::test cap_refuses_zero_columns {
    refused_cap {-fingers 0 -assign {A 2 B 2} -name t_cap} -fingers "integer, 1 or more"
}

tests::test cap_refuses_existing_cell {
    set name [locant::cap_array -assign {A 2 B 2} -name t_cap_kept]
    refused_cap {-assign {A 2 B 2} -name t_cap_kept} t_cap_kept "already exists"
    locant::discard $name
}

tests::test cap_drawing_failure_leaves_no_cell {
    drawing_failure_leaves_no_cell port m3 {locant::cap_array -assign {A 2 B 2} -name t_cap_broken}
}
