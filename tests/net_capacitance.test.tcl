# ----------------------------------------------------------------------
# net_capacitance.test.tcl  capacitance on nets of an extracted netlist
# ----------------------------------------------------------------------

namespace eval tests {}

# Output and exit code of layout/net_capacitance.py on a netlist
proc tests::net_capacitance {netlist args} {
    global env
    variable root
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
    return [run_command $python [file join $root layout net_capacitance.py] $netlist {*}$args]
}

# The sums by hand of the written case, in both orders of the nets
tests::test net_capacitance_of_written_case {
    variable root
    set case [file join $root tests cases net_cap_case.spice]
    lassign [net_capacitance $case a b] code output
    check {$code == 0 && $output eq "a = 3.75 fF\nb = 1.50 fF"} "exit $code: $output"
    lassign [net_capacitance $case b a] code output
    check {$code == 0 && $output eq "b = 1.50 fF\na = 3.75 fF"} "exit $code: $output"
}

tests::test net_capacitance_refuses_bad_input {
    variable root
    foreach {arguments words} [list \
        [list [file join $root tests cases net_cap_garbled.spice] a] "line 3 is no capacitor" \
        [list [file join $root tests cases absent.spice] a]          "cannot read" \
        [list [file join $root tests cases net_cap_case.spice] c]    "no capacitor touches net c" \
        [list [file join $root tests cases net_cap_case.spice]]      "usage"] {
        lassign [net_capacitance {*}$arguments] code output
        check {$code != 0 && [string match *$words* $output]} "[lindex $arguments end]: exit $code: $output"
    }
}
