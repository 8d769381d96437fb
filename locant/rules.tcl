# ----------------------------------------------------------------------
# rules.tcl  layout rule table for thick-oxide primitives
# ----------------------------------------------------------------------
#
# Values in um. A row with a kit key is read from sky130::ruleset at
# load time. The others are thick-oxide or metal values that the kit's
# ruleset does not hold, cited by rule name from the SkyWater SKY130
# design rules (Periphery rules). Names joined by + give a sum of two
# rules, - a difference, and names joined by a comma a drawn size built
# from both. wire_via_surround is the metal kept round every via of a
# wire, the largest of the enclosures named (0.085 um) rounded up.
# hvi_clearance is the gap between two thick-oxide taps or diffusions of
# different cells that keeps their HVI 0.7 um apart, with the 0.185 um
# by which Magic's GDS output grows each into HVI.

namespace eval locant {
    variable rules [dict create]

    # name               kit key            value  rule
    variable rule_table {
        contact              contact_size       -      licon.1
        diff_surround        diff_surround      -      licon.5c
        poly_surround        poly_surround      -      licon.8a
        gate_extension       gate_extension     -      poly.8
        gate_to_diffcont     gate_to_diffcont   -      licon.11
        diff_extension       diff_extension     -      poly.7
        poly_spacing         poly_spacing       -      poly.2
        li_spacing           metal_spacing      -      li.3
        li_surround          metal_surround     -      li.5
        metal_spacing        mmetal_spacing     -      m1.2
        grid                 -                  0.005  x.1b
        mv_gate_length       -                  0.50   poly.13
        mv_gate_width        -                  0.42   difftap.2
        mv_ndiff_to_ptap     -                  0.37   difftap.15b
        mv_well_enclosure    -                  0.33   difftap.17
        mv_ntap_enclosure    -                  0.33   difftap.19
        polycont_to_pdiff    -                  0.235  licon.9+psd.5a
        tap_surround         -                  0.12   licon.7
        m1_mcon_surround     -                  0.06   m1.5
        via1                 -                  0.26   via.1a,via.4a
        m1_via1_surround     -                  0.03   via.5a,via.4a
        ndiff_tap_reach      -                  15.0   LU.2
        pdiff_tap_reach      -                  15.0   LU.3
        mv_ntap_to_ptap      -                  0.76   difftap.20+difftap.19
        ptap_to_nwell        -                  0.13   difftap.11
        mv_nwell_spacing     -                  2.0    nwell.8
        hvi_clearance        -                  1.07   hvi.2a+hvi.4+hvi.4
        dnwell_nwell_inside  -                  1.03   nwell.6
        dnwell_nwell_outside -                  0.40   nwell.5
        dnwell_nwell_spacing -                  4.50   nwell.7
        capm_spacing         -                  0.84   capm.2a
        m3_capm_surround     -                  0.14   capm.3
        capm_contact_inset   -                  0.08   capm.4-via3.4
        capm_to_via3         -                  0.08   capm.5-via3.4
        capm_to_metal3       -                  1.34   capm.11
        via2                 -                  0.28   via2.1a,via2.4
        via3                 -                  0.32   via3.1,via3.4
        wire_via_surround    -                  0.10   via2.4a,via2.5,via3.5,met4.3
        m4_width             -                  0.30   met4.1
        m4_via3_surround     -                  0.005  met4.3-via3.4
        m4_wide_spacing      -                  0.40   met4.5b
    }
}

proc locant::load_rules {} {
    variable rules
    variable rule_table
    if {![namespace exists ::sky130] || ![info exists ::sky130::ruleset]} {
        error "locant: the kit's sky130::ruleset is not loaded"
    }
    foreach {name key value rule} $rule_table {
        if {$key ne "-"} {
            set value [dict get $::sky130::ruleset $key]
        }
        dict set rules $name [list $value $rule]
    }
}

# value in um
proc locant::rule_um {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "locant: no rule named $name in locant/rules.tcl"
    }
    return [lindex [dict get $rules $name] 0]
}

# value in nm, as the drawing code works in integer nanometres
proc locant::rule {name} {
    return [expr {int(round([rule_um $name] * 1000))}]
}
