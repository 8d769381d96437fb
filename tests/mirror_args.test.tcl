# ----------------------------------------------------------------------
# mirror_args.test.tcl  argument checks of locant::mirror
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::refused_mirror {} tests::refused_call locant::mirror
interp alias {} tests::accepted_mirror {} tests::accepted_call locant::mirror

# ----------------------------------------------------------------------
# Limits, just past and at
# ----------------------------------------------------------------------

tests::test mirror_refuses_w_0.41 {
    refused_mirror {-w 0.41 -name t_w} -w 0.41 "0.42 um"
}

tests::test mirror_accepts_w_0.42 {
    accepted_mirror {-w 0.42 -name t_w}
}

# The widest finger keeps the middle of the diffusion within 15 um of
# the tap contacts (LU.2, LU.3), which the build-time DRC also checks.
tests::test mirror_accepts_w_26.92 {
    accepted_mirror {-type p -w 26.92 -name t_wide}
}

tests::test mirror_refuses_w_26.925 {
    refused_mirror {-type n -w 26.925 -name t_wide} -w 26.925 "0.42 um to 26.92 um"
}

tests::test mirror_refuses_l_0.49 {
    refused_mirror {-l 0.49 -name t_l} -l 0.49 "0.5 um"
}

tests::test mirror_accepts_l_0.5 {
    accepted_mirror {-type p -l 0.5 -w 0.42 -name t_l}
}

tests::test mirror_refuses_zero_fingers {
    refused_mirror {-fingers 0 -name t_f} -fingers 0 "even integer, 2 or more"
}

tests::test mirror_refuses_fractional_fingers {
    refused_mirror {-fingers 2.5 -name t_f} -fingers 2.5 "even integer"
}

tests::test mirror_refuses_odd_fingers {
    refused_mirror {-fingers 3 -name t_f} -fingers 3 "even integer"
}

tests::test mirror_refuses_zero_mult {
    refused_mirror {-mult 0 -name t_m} -mult 0 "whole number of two-finger units"
}

tests::test mirror_refuses_fractional_mult {
    refused_mirror {-mult 1.5 -name t_m} -mult 1.5 "1.5 two-finger units" "whole number"
}

tests::test mirror_refuses_negative_dummies {
    refused_mirror {-dummies -1 -name t_d} -dummies -1 "0 or more"
}

tests::test mirror_refuses_unknown_type {
    refused_mirror {-type q -name t_t} -type q "n, p"
}

tests::test mirror_refuses_unknown_option {
    refused_mirror {-width 1 -name t_o} -width "unknown option" -fingers
}

tests::test mirror_refuses_body_on_drain {
    refused_mirror {-body OUT -name t_b} -body OUT
}

tests::test mirror_refuses_bad_name {
    refused_mirror {-name 9cell} -name 9cell
}

# ----------------------------------------------------------------------
# Missing or garbled argument lists
# ----------------------------------------------------------------------

tests::test mirror_refuses_missing_value {
    refused_mirror {-type n -w} "-w has no value"
}

tests::test mirror_refuses_text_width {
    refused_mirror {-w wide -name t_g} -w wide "0.42 um"
}

tests::test mirror_refuses_empty_width {
    refused_mirror {-w {} -name t_g} -w "0.42 um"
}

tests::test mirror_refuses_value_without_option {
    refused_mirror {n -w 1 -name t_g} "unknown option n"
}

tests::test mirror_refuses_off_grid_width {
    refused_mirror {-w 1.0001 -name t_g} 1.0001 "grid"
}

tests::test mirror_refuses_existing_cell {
    set name [locant::mirror -name t_twice]
    set message [refused {locant::mirror -name t_twice -w 2} t_twice "already exists"]
    set kept [expr {"t_twice" in [cellname list allcells]}]
    locant::discard $name
    check {$kept} "the first t_twice was removed"
}

# ----------------------------------------------------------------------
# Wrong kit
# ----------------------------------------------------------------------

tests::test locant_refuses_nokit {
    variable root
    set tech [file join $root tests cases nokit.tech]
    set script [file join $root tests cases load_locant.tcl]
    lassign [run_command sh -c "cd '[fresh_dir nokit]' && magic -dnull -noconsole -norcfile -T '$tech' '$script' < /dev/null"] code output
    check {[string match "*kit nokit is not supported*" $output]} "no refusal naming nokit: $output"
    check {[regexp {load_locant: refused} $output]} "package loaded under nokit"
}

tests::test locant_loads_on_kit {
    variable root
    set script [file join $root tests cases load_locant.tcl]
    lassign [run_command sh -c "cd '[fresh_dir kit]' && [magic_command] '$script' < /dev/null"] code output
    check {[regexp {load_locant: loaded} $output]} "package did not load on the kit: $output"
}

# ----------------------------------------------------------------------
# Odd grid sizes and a failure while drawing
# ----------------------------------------------------------------------

tests::test mirror_accepts_odd_grid_steps {
    accepted_mirror {-w 0.425 -l 0.505 -fingers 4 -name t_odd}
}

tests::test mirror_drawing_failure_leaves_no_cell {
    drawing_failure_leaves_no_cell draw_row m1 {locant::mirror -name t_broken}
}
