# ----------------------------------------------------------------------
# rules.test.tcl  rule table against the kit's ruleset
# ----------------------------------------------------------------------

namespace eval tests {}

tests::test rules_follow_kit_ruleset {
    foreach {name key} {contact contact_size li_spacing metal_spacing gate_to_diffcont gate_to_diffcont} {
        set kit [dict get $::sky130::ruleset $key]
        check {[locant::rule_um $name] == $kit} "$name is [locant::rule_um $name], the kit has $kit"
        check {[locant::rule $name] == round($kit * 1000)} "$name in nm"
    }
}

tests::test rules_refuse_missing_kit_ruleset {
    variable root
    set script [file join [fresh_dir rules] load.tcl]
    fileutil::writeFile $script "source [file join $root locant rules.tcl]\nlocant::load_rules\n"
    lassign [run_command tclsh $script] code output
    check {$code != 0} "rules loaded with no kit: $output"
    check {[string match "*sky130::ruleset is not loaded*" $output]} $output
}

tests::test rules_refuse_unknown_name {
    refused {locant::rule no_such_rule} "no rule named no_such_rule"
}
