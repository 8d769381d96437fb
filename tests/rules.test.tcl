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

# Errors of Magic's nwell.7 between a deep n-well and an n-well gap nm
# east of it
proc tests::deep_well_gap_errors {gap} {
    set name [locant::draw_cell tests::deep_well_gap_errors t_deep_gap {
        locant::paint dnwell 0 0 10000 10000
        locant::paint nwell [expr {10000 + $gap}] 0 [expr {13000 + $gap}] 10000
    }]
    set errors [locant::drc_errors $name]
    locant::discard $name
    return [lsearch -all -inline $errors "*(nwell.7)*"]
}

tests::test rules_dnwell_nwell_spacing_against_kit_drc {
    set gap [locant::rule dnwell_nwell_spacing]
    set at [deep_well_gap_errors $gap]
    set past [deep_well_gap_errors [expr {$gap - [locant::rule grid]}]]
    check {$at eq ""} "nwell.7 flagged at $gap nm: $at"
    check {$past ne ""} "nwell.7 not flagged at [expr {$gap - [locant::rule grid]}] nm"
}
