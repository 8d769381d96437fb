# ----------------------------------------------------------------------
# mirror_list.test.tcl  mirrors with several outputs
# ----------------------------------------------------------------------

namespace eval tests {}

interp alias {} tests::refused_mirror {} tests::refused_call locant::mirror
interp alias {} tests::accepted_mirror {} tests::accepted_call locant::mirror

# Every role's positions in an order are symmetric about its centre, and
# each role has its count
proc tests::palindrome_faults {order roles} {
    set faults {}
    if {$order ne [lreverse $order]} {
        lappend faults "not a palindrome: $order"
    }
    foreach {role count} $roles {
        set found [llength [lsearch -all -exact $order $role]]
        if {$found != $count} {
            lappend faults "$role has $found units, expected $count"
        }
    }
    return $faults
}

# ----------------------------------------------------------------------
# Order of units
# ----------------------------------------------------------------------

tests::test mirror_list_order_in_both_orders {
    foreach roles {
        {IN 2 OUT1 4}
        {OUT1 4 IN 2}
        {IN 4 OUT1 2 OUT2 2 OUT3 2 OUT4 4 OUT5 4}
        {OUT5 4 OUT4 4 OUT3 2 OUT2 2 OUT1 2 IN 4}
        {IN 2 OUT1 1 OUT2 4}
        {OUT2 4 OUT1 1 IN 2}
    } {
        set order [locant::palindrome_of $roles]
        set faults [palindrome_faults $order $roles]
        check {$faults eq ""} "$roles: $faults"
    }
}

# The group furthest behind its share is taken at each place, so the
# larger group leads and neither runs more than twice in a row
tests::test mirror_list_order_spreads_groups {
    check {[locant::palindrome_of {IN 2 OUT1 4}] eq {OUT1 IN OUT1 OUT1 IN OUT1}} "[locant::palindrome_of {IN 2 OUT1 4}]"
    check {[locant::palindrome_of {OUT1 4 IN 2}] eq {OUT1 IN OUT1 OUT1 IN OUT1}} "[locant::palindrome_of {OUT1 4 IN 2}]"
}

tests::test mirror_list_order_odd_group_takes_centre {
    set order [locant::palindrome_of {IN 2 OUT1 1 OUT2 2}]
    check {[lindex $order 2] eq "OUT1" && [llength $order] == 5} "order $order"
}

tests::test mirror_list_order_refuses_two_odd_groups {
    check {[locant::palindrome_of {IN 1 OUT1 1}] eq ""} "order for two odd groups"
    check {[locant::palindrome_of {OUT1 2 OUT2 3 IN 3}] eq ""} "order for two odd groups"
}

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

tests::test mirror_list_accepts_bias_ratios {
    accepted_mirror {-type n -w 1 -fingers 8 -mult {0.5 0.5 1} -name t_list}
}

tests::test mirror_list_accepts_quarter_of_eight {
    accepted_mirror {-type n -w 1 -fingers 8 -mult {0.25 1} -name t_list}
}

tests::test mirror_list_refuses_eighth_of_eight {
    refused_mirror {-fingers 8 -mult {0.125 1} -name t_list} -mult 0.125 "OUT1 0.5 two-finger units" "whole number"
}

tests::test mirror_list_refuses_half_of_two {
    refused_mirror {-fingers 2 -mult {1 0.5} -name t_list} -mult 0.5 "OUT2 0.5 two-finger units"
}

tests::test mirror_list_refuses_one_third {
    refused_mirror {-fingers 6 -mult {0.333 1} -name t_list} -mult 0.333 "OUT1 0.999 two-finger units"
}

tests::test mirror_list_refuses_two_odd_outputs {
    refused_mirror {-fingers 4 -mult {0.5 0.5} -name t_list} "odd unit counts to OUT1 and OUT2" "common centroid"
}

tests::test mirror_list_refuses_odd_reference_and_output {
    refused_mirror {-fingers 2 -mult {1 2} -name t_list} "odd unit counts to IN and OUT1"
}

tests::test mirror_list_accepts_one_odd_output {
    accepted_mirror {-type p -w 1 -fingers 4 -mult {1 0.5} -name t_list}
}

tests::test mirror_list_refuses_zero_ratio {
    refused_mirror {-mult {1 0} -name t_list} -mult 0 "whole number"
}

tests::test mirror_list_refuses_negative_ratio {
    refused_mirror {-mult {1 -1} -name t_list} -mult -1 "whole number"
}

tests::test mirror_list_refuses_text_ratio {
    refused_mirror {-mult {1 half} -name t_list} -mult half "ratios"
}

tests::test mirror_list_refuses_empty {
    refused_mirror {-mult {} -name t_list} -mult "a ratio or a list of ratios"
}

tests::test mirror_list_refuses_garbled_list {
    refused_mirror [list -mult "1 \{2" -name t_list] -mult "Tcl list"
}

tests::test mirror_list_refuses_body_on_output {
    refused_mirror {-fingers 4 -mult {1 1} -body OUT2 -name t_list} -body OUT2 "other than IN and OUT1, OUT2"
}

# ----------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------

tests::test mirror_list_ports_in_order {
    variable scratch
    set name [locant::mirror -type n -w 1 -fingers 4 -mult {1 1 2} -body VB -name t_list_ports]
    drawn_devices $name
    locant::discard $name
    set text [fileutil::cat [file join $scratch extract_$name $name.ext]]
    set ports [lmap {all port index} [regexp -all -inline {port "([A-Z0-9]+)" ([0-9]+)} $text] {list $index $port}]
    set ports [lmap item [lsort -integer -index 0 $ports] {lindex $item 1}]
    check {$ports eq {IN OUT1 OUT2 OUT3 S VB}} "ports $ports"
}

tests::test mirror_list_one_odd_output_centred {
    set name [locant::mirror -type p -w 1 -fingers 4 -mult {1 0.5} -name t_list_odd]
    set devices [drawn_devices $name]
    locant::discard $name
    foreach output {OUT1 OUT2} {
        lassign [centroid::offset $devices centroid::mirror_role reference $output] dx dy exact
        check {$exact} "$output centroid off by $dx, $dy"
    }
}

# A single ratio draws the cell that it drew before the list form: the
# device records equal those extracted from the build of commit 21766cd.
foreach {cell call} {
    mirror_n_small   {-type n -w 1 -l 0.5 -fingers 2 -mult 1}
    mirror_n_medium  {-type n -w 2 -l 1 -fingers 4 -mult 2}
} {
    tests::test mirror_single_ratio_unchanged_${cell} [string map [list CELL $cell CALL $call] {
        variable root
        set name [locant::mirror CALL -name t_CELL_before]
        set path [cell_ext $name]
        locant::discard $name
        set drawn [lsearch -all -inline -glob [split [fileutil::cat $path] \n] "device *"]
        set before [lsearch -all -inline -glob [split [fileutil::cat [file join $root tests cases CELL_before.ext]] \n] "device *"]
        check {[llength $before] > 0 && $drawn eq $before} "device records differ"
    }]
}
