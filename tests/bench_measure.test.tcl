# ----------------------------------------------------------------------
# bench_measure.test.tcl  amplifier benches against behavioural models
# ----------------------------------------------------------------------

namespace eval tests {}

proc tests::model {name} {
    variable root
    return [file join $root tests cases $name.spice]
}

# Runs BENCH, a name under bench/ or the path of a .sp file, at tt, 3.3 V
# and 27 C, in a run folder named after the first netlist and the bench.
# Every name in NAMES must be among the printed figures.
proc tests::bench_figures {bench netlists names} {
    set label [file rootname [file tail [lindex $netlists 0]]]_[file rootname [file tail $bench]]
    set dir [fresh_dir $label]

    # bench_deck appends .sp to a path under bench/, and file join starts
    # over at an absolute part, so a copy elsewhere goes in without .sp.
    if {[file extension $bench] eq ".sp"} {
        set bench [file rootname [file normalize $bench]]
    }
    set figures [run_deck $dir [bench_deck $bench tt 3.3 27 $netlists]]

    set missing [lmap name $names {
        if {[dict exists $figures $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "[file tail $bench] printed no [join $missing {, }] in $dir"
    }
    return $figures
}

proc tests::settling_hand_ns {tau_ns} {
    return [expr {$tau_ns * log(1000)}]
}

# Margin in degrees of T0 over the product of (1 + s tau) for each tau in
# TAUS. The crossover is found by bisection on a log scale of angular
# frequency.
proc tests::pole_margin_deg {loop_gain taus} {
    set low  1.0
    set high 1e12
    for {set i 0} {$i < 100} {incr i} {
        set omega [expr {sqrt($low * $high)}]
        set magnitude $loop_gain
        foreach tau $taus {
            set magnitude [expr {$magnitude / sqrt(1 + ($omega * $tau) ** 2)}]
        }
        if {$magnitude > 1} {
            set low $omega
        } else {
            set high $omega
        }
    }
    set phase 0.0
    foreach tau $taus {
        set phase [expr {$phase + atan($omega * $tau) * 180 / acos(-1)}]
    }
    return [expr {180 - $phase}]
}

# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

# 100 kOhm and 1 pF, tau = 100 ns, so 690.8 ns to 0.1 %
tests::test bench_step_single_pole {
    set figures [bench_figures step [list [model bench_pole_690]] {settling_ns rise_ns fall_ns}]
    set hand [settling_hand_ns 100]
    set settling [dict get $figures settling_ns]
    check {abs($settling / $hand - 1) <= 0.02} "settling $settling ns against $hand ns"
}

# tau = 143.317 ns and 146.212 ns settle in 990 ns and 1010 ns on either
# edge, one each side of the 1000 ns limit.
tests::test bench_step_passes_at_990_ns {
    set figures [bench_figures step [list [model bench_pole_990]] {settling_ns rise_ns fall_ns}]
    check {[dict get $figures settling_ns] < 1000} \
        "settling [dict get $figures settling_ns] ns (rise [dict get $figures rise_ns], fall [dict get $figures fall_ns]) against [settling_hand_ns 143.317] ns"
}

tests::test bench_step_fails_at_1010_ns {
    set figures [bench_figures step [list [model bench_pole_1010]] {settling_ns rise_ns fall_ns}]
    check {[dict get $figures settling_ns] > 1000} \
        "settling [dict get $figures settling_ns] ns against [settling_hand_ns 146.212] ns"
}

# The falling band is centred on the output just before the fall less
# 2 V, as the step bench defines it, so what the rising edge has left
# to settle at 1299 ns, r = 2 exp(-1199 ns / tau), carries into the fall:
# t = tau ln((2 - r) / (0.002 - r)). tau = 139.262 ns and 141.438 ns give
# 990 ns and 1010 ns on the falling edge.
proc tests::carried_fall_ns {tau_ns} {
    set r [expr {2 * exp(-1199.0 / $tau_ns)}]
    return [expr {$tau_ns * log((2 - $r) / (0.002 - $r))}]
}

tests::test bench_step_carried_fall_passes_at_990_ns {
    set figures [bench_figures step [list [model bench_carry_990]] {settling_ns rise_ns fall_ns}]
    set hand [carried_fall_ns 139.262]
    set settling [dict get $figures settling_ns]
    check {abs($settling / $hand - 1) <= 0.02} "settling $settling ns against $hand ns"
    check {$settling < 1000} "settling $settling ns"
}

tests::test bench_step_carried_fall_fails_at_1010_ns {
    set figures [bench_figures step [list [model bench_carry_1010]] {settling_ns rise_ns fall_ns}]
    set hand [carried_fall_ns 141.438]
    set settling [dict get $figures settling_ns]
    check {abs($settling / $hand - 1) <= 0.02} "settling $settling ns against $hand ns"
    check {$settling > 1000} "settling $settling ns"
}

# 1 pF charged through 100 kOhm and discharged through 60 kOhm, then the
# other way round: 690.8 ns on the slow edge, 414.5 ns on the fast one.
tests::test bench_step_takes_slower_edge {
    set slow [settling_hand_ns 100]
    set fast [settling_hand_ns 60]
    foreach {name rise fall} [list bench_rise_slow $slow $fast bench_fall_slow $fast $slow] {
        set figures [bench_figures step [list [model $name]] {settling_ns rise_ns fall_ns}]
        foreach figure {settling_ns rise_ns fall_ns} hand [list $slow $rise $fall] {
            set value [dict get $figures $figure]
            check {abs($value / $hand - 1) <= 0.02} "$name $figure $value ns against $hand ns"
        }
    }
}

tests::test bench_step_gain_error_never_settles {
    set figures [bench_figures step [list [model bench_gain_error]] {settling_ns}]
    check {[dict get $figures settling_ns] > 1000} "settling [dict get $figures settling_ns] ns with a 10 mV error"
}

tests::test bench_step_ripple_never_settles {
    set figures [bench_figures step [list [model bench_ripple]] {settling_ns}]
    check {[dict get $figures settling_ns] > 1000} "settling [dict get $figures settling_ns] ns with 5 mV of ripple"
}

# ----------------------------------------------------------------------
# Loop gain and supply rejection
# ----------------------------------------------------------------------

# A0 = 1e4 with time constants of 1.6 ms and 0.2 us. T = A/2 crosses at
# 436 kHz with 61.3 degrees of margin, and A itself, the follower's loop
# gain, at 732 kHz with 47.4 degrees.
tests::test bench_ac_two_pole {
    set figures [bench_figures ac [list [model bench_two_pole]] {dc_gain_db phase_margin_deg follower_margin_deg}]
    set margin [pole_margin_deg 5e3 {1.6e-3 0.2e-6}]
    set follower [pole_margin_deg 1e4 {1.6e-3 0.2e-6}]
    set gain   [expr {20 * log10(1e4)}]
    check {abs([dict get $figures phase_margin_deg] - $margin) <= 1} \
        "margin [dict get $figures phase_margin_deg] deg against $margin deg"
    check {abs([dict get $figures follower_margin_deg] - $follower) <= 1} \
        "follower margin [dict get $figures follower_margin_deg] deg against $follower deg"
    check {abs([dict get $figures dc_gain_db] - $gain) <= 0.1} \
        "gain [dict get $figures dc_gain_db] dB against $gain dB"
}

# The same amplifier with 5 pF on each input. INN sees the network's
# 50 kOhm, a third time constant of 0.25 us in the loop, which then
# crosses at 384 kHz with 33.2 degrees of margin, 28 degrees under the
# figure with INN held at AC ground.
tests::test bench_ac_input_capacitance {
    set figures [bench_figures ac [list [model bench_two_pole_cin]] {dc_gain_db phase_margin_deg crossover_hz}]
    set margin [pole_margin_deg 5e3 {1.6e-3 0.2e-6 0.25e-6}]
    set gain   [expr {20 * log10(1e4)}]
    check {abs([dict get $figures phase_margin_deg] - $margin) <= 1} \
        "margin [dict get $figures phase_margin_deg] deg against $margin deg"
    check {abs([dict get $figures crossover_hz] / 383.70e3 - 1) <= 0.02} \
        "crossover [dict get $figures crossover_hz] Hz against 383.70 kHz"
    check {abs([dict get $figures dc_gain_db] - $gain) <= 0.1} \
        "gain [dict get $figures dc_gain_db] dB against $gain dB"
}

# g = 0.002 from VDD to the output, 20 log10(2 / g) = 60 dB at every
# frequency
tests::test bench_psrr_flat_supply_gain {
    set figures [bench_figures psrr [list [model bench_supply_gain]] {psrr_10k_db psrr_1m_db}]
    set hand [expr {20 * log10(2 / 0.002)}]
    foreach figure {psrr_10k_db psrr_1m_db} {
        check {abs([dict get $figures $figure] - $hand) <= 0.5} "$figure [dict get $figures $figure] dB against $hand dB"
    }
}

# ----------------------------------------------------------------------
# Output swing
# ----------------------------------------------------------------------

# Clipped at VSS + 0.10 V and VDD - 0.15 V behind 1 Ohm. The 10 kOhm
# load moves each level by under 0.2 mV.
tests::test bench_swing_clamped {
    set figures [bench_figures swing [list [model bench_clamp]] {headroom_low_mv headroom_high_mv}]
    foreach figure {headroom_low_mv headroom_high_mv} hand {100 150} {
        check {abs([dict get $figures $figure] - $hand) <= 5} "$figure [dict get $figures $figure] mV against $hand mV"
    }
}

# ----------------------------------------------------------------------
# Quiescent current, offset, input range
# ----------------------------------------------------------------------

# 33 kOhm across the supply draws 100 uA, and the bench adds 5 uA for IBIAS
tests::test bench_iq_ideal {
    set figures [bench_figures iq [list [model bench_ideal]] {supply_ua}]
    set hand [expr {3.3 / 33e3 * 1e6 + 5}]
    check {abs([dict get $figures supply_ua] - $hand) <= 0.5} "supply [dict get $figures supply_ua] uA against $hand uA"
}

tests::test bench_offset_reads_model_offset {
    set figures [bench_figures offset [list [model bench_offset]] {offset_mv}]
    check {abs([dict get $figures offset_mv] - 1.5) <= 0.05} "offset [dict get $figures offset_mv] mV against 1.5 mV"
}

# A0 = 1e5 leaves each output 33 uV under VDD/2
tests::test bench_ac_cm_ideal {
    set names {out_low_v out_high_v dc_gain_low_db dc_gain_high_db}
    set figures [bench_figures ac_cm [list [model bench_ideal]] $names]
    foreach figure {out_low_v out_high_v} {
        check {abs([dict get $figures $figure] - 1.65) <= 1e-3} "$figure [dict get $figures $figure] V against 1.65 V"
    }
    foreach figure {dc_gain_low_db dc_gain_high_db} {
        check {abs([dict get $figures $figure] - 100) <= 0.1} "$figure [dict get $figures $figure] dB against 100 dB"
    }
}

# ----------------------------------------------------------------------
# Missing figures
# ----------------------------------------------------------------------

# A copy of a bench without the echo of one figure, run on a model, must
# be refused for that figure
proc tests::refuses_without_echo {bench figure model figures} {
    variable root
    set dir [fresh_dir bench_missing_${bench}_$figure]
    set text [fileutil::cat [file join $root bench $bench.sp]]
    set short [regsub -line "^echo \"$figure = .*\n" $text ""]
    check {$short ne $text} "no $figure echo in bench/$bench.sp"
    set copy [file join $dir ${bench}_short.sp]
    fileutil::writeFile $copy $short
    refused {bench_figures $copy [list [model $model]] $figures} "printed no $figure"
}

tests::test bench_figures_refuses_missing_figure {
    refuses_without_echo step fall_ns bench_ideal {settling_ns rise_ns fall_ns}
}

tests::test bench_figures_returns_all_present {
    set figures [bench_figures step [list [model bench_ideal]] {settling_ns rise_ns fall_ns}]
    check {[dict size $figures] == 3} "figures $figures"
}

# ----------------------------------------------------------------------
# Rejection of VSS
# ----------------------------------------------------------------------

# .param values of a case, name -> number
proc tests::case_params {name} {
    set params [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} \
            [join [regexp -all -inline -line {^\.param .*$} [fileutil::cat [model $name]]]]] {
        dict set params $key $value
    }
    if {![dict size $params]} {
        error "[model $name] holds no .param"
    }
    return $params
}

proc tests::psrr_hand_db {gain} {
    return [expr {20 * log10(2 / $gain)}]
}

# The gain of a limit case at a frequency, |g0 + j omega k|
proc tests::vss_case_gain {name frequency} {
    set params [case_params $name]
    return [expr {hypot([dict get $params g0], 2 * acos(-1) * $frequency * [dict get $params k])}]
}

proc tests::vss_limit {row} {
    variable root
    if {![llength [info procs ::limits::row]]} {
        uplevel #0 [list source [file join $root sizing limits.tcl]]
    }
    return [dict get [limits::row [file join $root signoff opamp.toml] $row] min]
}

# Both cases against their hand figures, one each side of both limits
tests::test bench_psrr_vss_limit_cases {
    foreach name {bench_vss_inside bench_vss_past} meets {1 0} {
        set figures [bench_figures psrr_vss [list [model $name]] {psrr_10k_db psrr_1m_db}]
        foreach figure {psrr_10k_db psrr_1m_db} frequency {1e4 1e6} row {psrr_vss_10k psrr_vss_1m} {
            set value [dict get $figures $figure]
            set hand  [psrr_hand_db [vss_case_gain $name $frequency]]
            set limit [vss_limit $row]
            check {abs($value - $hand) <= 0.02} "$name $figure $value dB against $hand dB"
            check {($value >= $limit) == $meets} "$name $figure $value dB against the $row limit $limit dB"
        }
    }
}

# Each bench must read its own supply alone, tried with the heavy gain on
# either supply
tests::test bench_psrr_vss_sees_vss_alone {
    foreach name {bench_vss_vdd_heavy bench_vss_vss_heavy} {
        set params [case_params $name]
        foreach bench {psrr_vss psrr} key {g_vss g_vdd} {
            set figures [bench_figures $bench [list [model $name]] {psrr_10k_db psrr_1m_db}]
            set hand [psrr_hand_db [dict get $params $key]]
            foreach figure {psrr_10k_db psrr_1m_db} {
                set value [dict get $figures $figure]
                check {abs($value - $hand) <= 0.02} "$name $bench $figure $value dB against $hand dB"
            }
        }
    }
}

# Hand figure of bench_vss_ota, 20 log10(2 |gm / 2 + 1 / R + j omega C| / gx)
proc tests::vss_ota_hand_db {frequency} {
    set params [case_params bench_vss_ota]
    set real [expr {[dict get $params gm] / 2 + 1 / 200e3}]
    set imaginary [expr {2 * acos(-1) * $frequency * 10e-12}]
    return [expr {20 * log10(2 * hypot($real, $imaginary) / [dict get $params gx])}]
}

# The model's VSS current returns to the bench ground, so the bench must
# read the hand figure, and a copy with the load, the network or the
# input returned to VSS must miss it by far more than the tolerance.
tests::test bench_psrr_vss_ground_returns {
    variable root
    set names {psrr_10k_db psrr_1m_db}
    set figures [bench_figures psrr_vss [list [model bench_vss_ota]] $names]
    foreach figure $names frequency {1e4 1e6} {
        set hand [vss_ota_hand_db $frequency]
        check {abs([dict get $figures $figure] - $hand) <= 0.02} "$figure [dict get $figures $figure] dB against $hand dB"
    }

    set dir [fresh_dir bench_vss_wrong_returns]
    set text [fileutil::cat [file join $root bench psrr_vss.sp]]
    foreach {wrong pattern} {load {^(cload\s+out\s+)0\M} network {^(rbot\s+inn\s+)0\M} input {^(vin\s+inp\s+)0\M}} {
        set changed [regsub -line $pattern $text {\1vss}]
        check {$changed ne $text} "no $wrong line to return to VSS in bench/psrr_vss.sp"
        set copy [file join $dir psrr_vss_$wrong.sp]
        fileutil::writeFile $copy $changed
        set wrong_figures [bench_figures $copy [list [model bench_vss_ota]] $names]
        set errors [lmap figure $names frequency {1e4 1e6} {
            expr {abs([dict get $wrong_figures $figure] - [vss_ota_hand_db $frequency])}
        }]
        check {[tcl::mathfunc::max {*}$errors] > 3} "$wrong returned to VSS reads $wrong_figures, off the hand figures by $errors dB"
    }
}

tests::test bench_psrr_vss_refuses_missing_figure {
    refuses_without_echo psrr_vss psrr_1m_db bench_vss_inside {psrr_10k_db psrr_1m_db}
}

# No gain from VSS leaves nothing to divide, and the run must fail rather
# than read an endless rejection.
tests::test bench_psrr_vss_refuses_no_vss_path {
    refused {bench_figures psrr_vss [list [model bench_vss_none]] {psrr_10k_db psrr_1m_db}} "ngspice reported"
}

# Cc of the schematic's xcc with the kit's MIM model at tt, F, from the
# current of 1 V AC at 10 kHz
proc tests::schematic_cc {netlist} {
    set dir [fresh_dir psrr_vss_cc]
    set deck [file join $dir cc_probe.sp]
    fileutil::writeFile $deck [join {
        "* cc_probe.sp  compensation capacitor of the schematic"
        "vdrive    top     0       dc 0 ac 1"
        "xcc       top     0       opamp_cc"
        ".control"
        "ac lin 1 10k 10k"
        "let cc_f = mag(i(vdrive)) / (2 * pi * 10e3)"
        "echo \"cc_f = $&cc_f\""
        ".endc"
        ".end"
    } \n]\n
    return [dict get [bench_figures $deck [list $netlist] {cc_f}] cc_f]
}

# With Cc returned to fold_out, PSRR from VSS is about gm1 / (omega Cc)
tests::test bench_psrr_vss_against_hand {
    variable root
    set script [file join $root sizing supply_share.tcl]
    check {[file isfile $script]} "no sizing/supply_share.tcl for the gm of the input pair"
    uplevel #0 [list source $script]

    set netlist [file join $root netlist opamp.spice]
    set spec [dict get [sizing_corners] tt]
    set gm [share::pair_gm $netlist tt $spec [fresh_dir psrr_vss_gm]]
    set cc [schematic_cc $netlist]
    set hand [expr {20 * log10($gm / (2 * acos(-1) * 1e4 * $cc))}]

    set value [dict get [bench_figures psrr_vss [list $netlist] {psrr_10k_db}] psrr_10k_db]
    check {abs($value - $hand) <= 2} \
        [format "psrr_vss 10 kHz %.2f dB in ngspice against %.2f dB by hand (gm1 %.3f uS, Cc %.4f pF)" \
            $value $hand [expr {$gm * 1e6}] [expr {$cc * 1e12}]]
}
