# ----------------------------------------------------------------------
# op_report.test.tcl  the amplifier's operating-point report
# ----------------------------------------------------------------------

namespace eval tests {}

source [file join $tests::root sizing op_report.tcl]

tests::test op_region_classes {
    check {[op::region 5e-10 0.3 1.2 0.8] eq "off"} "a device under 1 nA is off"
    check {[op::region 1e-6 -0.001 1.2 0.8] eq "triode"} "negative margin is triode"
    check {[op::region 1e-6 0.001 1.2 0.8] eq "saturation"} "small positive margin is saturation"
    check {[op::region 1e-6 0.2 0.7 0.8] eq "sat, weak"} "under threshold is weak inversion"
}

tests::test op_worst_takes_least_margin_in_both_orders {
    set a {0.20 xm3 tt 1e-5}
    set b {0.10 xm9 ss_hot 1e-5}
    check {[op::worst [list $a $b]] eq {0.10 xm9 ss_hot}} "[op::worst [list $a $b]]"
    check {[op::worst [list $b $a]] eq {0.10 xm9 ss_hot}} "[op::worst [list $b $a]]"
}

tests::test op_worst_skips_devices_without_current {
    set items {{-1.0 xduma tt 0} {0.30 xm3 tt 1e-5}}
    check {[op::worst $items] eq {0.30 xm3 tt}} "[op::worst $items]"
    refused {op::worst {{-1.0 xduma tt 0}}} "no device carries current"
}

tests::test op_budget_limit {
    check {[op::budget 200.01] ne ""} "200.01 uA passed"
    check {[op::budget 199.99] eq ""} "199.99 uA failed"
}

# The supply figure against the sum of the currents of the devices whose
# sources sit on VDD, read from the same run at tt, plus IBIAS.
tests::test op_supply_matches_device_sum {
    set report [file join [fresh_dir op_report] opamp_op.txt]
    op::main $report
    set text [fileutil::cat $report]
    regexp {corner tt .*?supply (\S+) uA} $text -> supply
    set block [lindex [regexp -inline {corner tt [^\n]*\n(.*?)\n\n} $text] 1]
    set sum 5.0
    foreach device {xpmirror.xref xpmirror.xout1 xpmirror.xout2 xpmirror.xout3 xmb5.xd
                    xtop.xa xtop.xb xmd1.xd xmpo.xd} {
        set pattern [string map {. \\.} $device]
        check {[regexp -line "^\\s+$pattern\\s+\\S+(?: weak)?\\s+(\\S+)" $block -> id]} "no $device at tt"
        set sum [expr {$sum + $id}]
    }
    check {abs($sum / $supply - 1) < 0.005} "devices $sum uA against supply $supply uA"
}
