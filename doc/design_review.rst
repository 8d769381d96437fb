====================
Design review record
====================

1. Findings
===========

The plan was checked for failures in ordinary operation, limits and mode changes, and budgets,
and a second set of cases was raised later against the specification. Each finding is one row
below, with its failing case, severity, fix and the test or run that covers it. A part that is
not built yet is covered by the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Class-AB stack at ``sf_cold``. Two stacked ``pfet_g5v0d10v5`` diodes at 0.5 uA/um with
       wells at VDD need 3.01 V, so the 5 uA sink under the stack drops into triode.
     - high
     - Lower stack diode and floating PMOS in their own n-wells tied to their sources. The
       sizing script keeps each stack bottom 0.1 V above its sink's saturation voltage.
     - The headroom checks of ``sizing/size_opamp.tcl`` at the five corners, and the
       operating point of ``make op``: the stack bottom sits 0.274 V over its sink's
       saturation voltage at ``sf_cold`` in the whole-finger design (run on the tree of
       commit 8afc7d2).
       Not built:
       ``unbuilt:opamp:crossings`` (slow and cold).
   * - 2
     - Mirror and pair test cells without a body tie extract a floating well and fail LVS.
     - high
     - The row engine draws n+ or p+ tap strips above and below every row with met1 rails.
       The mirror's body pin is ``S`` by default, or its own pin with ``-body``.
     - LVS of the twelve mirror and pair cells in ``signoff run signoff/primitives.toml``, and
       the tests ``mirror_separate_body_pin`` and ``pair_body_is_its_own_pin``.
   * - 3
     - With ``parasitics = "c"`` every finger is identical at DC and the matching figures print
       numerical zero with a random sign.
     - medium
     - MOS cells are extracted with ``"rc"``. The ``mirror`` and ``pair`` benches run at
       0.5 uA/um and print magnitudes, and ``mirror_mc`` and ``pair_mc`` are listed.
     - Test ``mirror_bench_sees_planted_source_resistor``: 50 Ohm in one reference source moves
       ``n_medium_error_pct`` within a factor of 2 of the hand estimate (0.037 points). Test
       ``pair_bench_sees_planted_source_resistor``: 50 Ohm in one side-A source of
       ``pair_n_small`` moves its signed offset within a factor of 2 of 14.5 uV.
   * - 4
     - Compensation split over both folding nodes cancels, so there is no dominant pole.
     - medium
     - The whole ``Cc`` returns to ``fold_out``, the output-branch NMOS cascode source.
     - ``netlist/opamp.spice`` returns ``xcc`` to ``fold_out``, and the ``phase_margin`` row,
       on the loop broken at ``INN``, holds on the extracted layout at the five corners, worst
       61.7 deg at ``ff_cold`` (sign-off run on the tree of commit 2c2bba6). Study: compensation
       point (tree of commit 2c2bba6) gives 71.4 deg and 641 ns at ``tt`` against 38.3 deg and
       no settling within 1200 ns for Cc split to both output gates.
   * - 5
     - Halved ``Cc`` passes both the 55 degree margin row and the settling row at the budgeted
       sizes.
     - high
     - The lowest-current search is expected to bring margin to 60 to 70 degrees, where halving
       fails the margin row. The settling fault stays a listed miss if it is not caught.
     - The two ``[[fault]]`` entries of ``signoff/opamp.toml``. On the committed amplifier
       (47.5 uA, ``Cc`` of four 15.25 um units, 1.907 pF), halving ``Cc`` on the extracted
       layout leaves 29.8 to 47.7 degrees, so the margin fault is caught, and the step settles
       in 576 ns to 729 ns, within the 1000 ns row, so the settling fault is not caught and
       stands in ``signoff/pending`` (sign-off run of commit 2c2bba6). Finding 29 gives why.
   * - 6
     - A ``[[fault]]`` without ``build`` leaves the copied GDS unpatched, so the guard-ring rule
       passes.
     - medium
     - Every fault entry will carry ``build = "make layout"``. The ``layout`` target exists in
       the Makefile.
     - Not built. ``unbuilt:opamp:fault_input_guard_ring_removed``.
   * - 7
     - A 1 V step steers the whole tail to one folding node and leaves its cascode with no
       current, so ``fold_out`` loses its low impedance.
     - medium
     - Top sources at least 0.625 times the tail current, and slewing modelled per direction.
     - The top sources carry 2.2 times the tail in the whole-finger design, and
       ``sizing/size_opamp.tcl`` fails under 0.625 (test ``sizing_top_fraction_limit``), with
       the candidates of the search held to it. The sizing model slews each edge at its own
       current, and the ``step`` bench runs both edges.
   * - 8
     - Variants with no configuration could never leave the pending list, and crossing misses
       under ``opamp:spec`` keys fail in CI.
     - high
     - ``signoff/pending`` uses ``primitives:CHECK:ITEM`` rows for what is open and ``unbuilt:``
       rows for parts not built. Crossing misses will stand under ``crossing:`` rows.
     - The ``lock`` check of every sign-off run. The four missed stretch rows stand under
       ``stretch:primitives:`` rows with their best figures.
   * - 9
     - Two sign-off runs started together on 2 cores overrun 60 minutes.
     - high
     - Sign-off runs one configuration after another, and the benches are short.
     - Stage times of each CI run, printed by ``.ci/run`` and the Makefile. The run of commit
       09c7164 on 2 cores took 39 s for layout, 325 s for the tests, 37 s for the amplifier's
       sizes and operating point, 46 s for the primitives' sign-off and 37 s for the
       amplifier's.
   * - 10
     - The input-pair budget used the NMOS gm/Id, so gain-bandwidth and gain at 10 kHz were
       high.
     - medium
     - The budget uses 12.4 1/V at ``tt`` and 10.2 1/V at ``ss_hot``.
     - Not built. ``unbuilt:opamp:psrr_10k`` and the compensation study.
   * - 11
     - No bench tests the low end of the input range (VSS - 0.1 V). With folding nodes at
       0.75 V the PMOS input device is in triode at ``ss_hot`` and ``fs_hot``, so the gain
       collapses at that input.
     - high
     - The NMOS cascode bias must keep the folding nodes at or below 0.50 V at every corner,
       which keeps the input device's gm/gds at least half its value at a 0.3 V drain.
     - Study ``doc/studies/input_cm_low.sp`` (case held), and the operating point of
       ``make op``, where both folding nodes lie between 0.25 V and 0.31 V at the five
       corners. Bench not built:
       ``opamp:spec:dc_gain_cm_low``, the open-loop gain at 70 dB with the inputs at
       VSS - 0.1 V and VDD - 1.75 V at every corner.
   * - 12
     - The block's outer p+ ring and moat enclose the input pair too, so a rule that only asks
       for closed rings round the pair passes a pair drawn with its n+ well tie alone.
     - high
     - A ring counts only when it encloses the named instance and no transistor outside it.
     - Tests ``guard_ring_outer_rings_without_own_tap_ring_fails`` and
       ``guard_ring_outer_rings_without_own_moat_fails`` on small cases, and
       ``guard_ring_cell_nwell_medium_outer_rings_own_tap_missing_fails`` with the other
       outer-ring tests on copies of the built ring cells.
   * - 13
     - A moat holds no transistor, so LVS has no device on its net. A moat with its strap left
       out, or landed on the wrong supply, is clean in DRC and LVS.
     - high
     - The rule traces every ring through contacts and metal to the labelled net that it must
       reach, and fails on no net or on another net.
     - Tests ``guard_ring_moat_floating_fails``, ``guard_ring_moat_on_vss_fails`` and
       ``guard_ring_moat_two_nets_fails``, and ``guard_ring_cell_*_moat_strap_cut_fails`` and
       ``guard_ring_cell_*_moat_to_other_net_fails`` on copies of the built ring cells.
   * - 14
     - With equal counts, equal wiring on A and B cancels whatever its size, so a 1:1 cap cell
       shows no fixed wiring. With 4 um units and 2 fF on each capacitor, ``{A 4 B 12}`` is off
       by 0.95 %.
     - medium
     - ``cap_medium`` is ``-w 4 -l 4 -fingers 4 -mult 4 -assign {A 4 B 12}`` under the 0.5 %
       row. Every unit has a stub of one length, and every bus crosses one met3 bar.
     - The ``cap`` bench on the extracted ``cap_medium`` in ``signoff run
       signoff/primitives.toml``, and test ``cap_bench_sees_planted_wiring``: 2 fF on A moves
       the figure by 1.375 points against 1.43 by hand (tests on the tree of commit ce8bb9c).
   * - 15
     - A missed stretch row could not stand under its ``spec`` key, which sign-off refuses for a
       row that gates nothing, so the mirror mismatch misses stood under ``tool:`` reasons.
     - medium
     - A missed stretch row stands as ``stretch:CONFIG:ROW`` with its best figure and run, and
       ``tool:`` is kept for faults of ``signoff`` itself.
     - The ``lock`` check of every sign-off run. ``signoff/pending`` holds the four medium
       mirror and pair mismatch misses as ``stretch:primitives:`` rows.
   * - 16
     - The input pair's n+ ring ties the pair's own n-well, which carries the common source
       node, so a rule that demands the n+ ring reach VDD cannot be met.
     - medium
     - The rule takes the net of each ring as an argument (``KIND:NET``).
     - Tests ``guard_ring_two_tap_rings_inner_wrong_fails`` and
       ``guard_ring_two_tap_rings_outer_wrong_fails``. The amplifier's guard-ring fault is not
       built (``unbuilt:opamp:fault_input_guard_ring_removed``).
   * - 17
     - The gain-of-2 network returns to VSS, so at DC it forces the output to twice the input:
       -0.2 V with the inputs at -0.1 V, and above the supply at the top of the range. The
       output device leaves saturation and the gain rows at the range ends fail by the
       bench's own doing.
     - high
     - In ``bench/ac_cm.sp`` the lower 100 kOhm returns to a bench source at
       2 Vcm - VDD/2, so the output sits at VDD/2, and the bench prints the level reached.
     - The ``ac_cm`` bench in ``signoff run signoff/opamp.toml`` at the five corners
       (run of commit 0b1b6d0: both outputs at VDD/2 and the gain 92.4 dB or more).
   * - 18
     - ``guard_ring -inner p -mult 2 -moat nwell`` drew only the n+ well tie and the moat, so
       the input pair's three rings would first meet DRC and LVS in the amplifier.
     - medium
     - With ``-inner p`` and ``-mult 2`` the primitive draws a p+ ring between the well tie and
       the moat.
     - DRC, LVS and extraction of ``ring_nwell_small`` and ``ring_nwell_large`` in
       ``signoff run signoff/primitives.toml``, and tests ``guard_ring_cell_nwell_small_passes``
       and ``guard_ring_cell_nwell_large_passes`` with all three rings required.
   * - 19
     - With 8 um units (134 fF), 2 fF of fixed wiring on each capacitor of ``{A 4 B 12}`` gives
       0.25 %, which passes the 0.5 % row, while on 4 um units it gives 0.95 %.
     - medium
     - ``cap_medium`` is drawn with 4 um units.
     - The ``cap`` bench on the extracted ``cap_medium`` and test
       ``cap_bench_sees_planted_wiring``.
   * - 20
     - With no layout, a stretch row gates nothing, so a pending row under its ``spec`` key is
       refused, and a saturation miss under a new key is neither a sign-off item nor a row that
       the locked list allows.
     - medium
     - Only binding rows and the two rows of the input range stand under ``opamp:spec:`` keys,
       a missed stretch row stands as ``stretch:opamp:ROW``, and a saturation miss would keep
       ``unbuilt:opamp:schematic`` open with the device, corner and margin.
     - The ``lock`` check and ``signoff run signoff/opamp.toml``, which ends in SIGNOFF OPEN
       (run of commit 0b1b6d0). ``make op`` finds every transistor saturated with 100 mV or more.
   * - 21
     - The mirror counts outputs in whole reference units, so the bias legs at half the 5 uA
       reference would round up to 5 uA, and the top sources would fall to 0.5 of the tail.
     - high
     - ``mirror -mult`` takes a list of ratios, below one included, with every output in whole
       two-finger units and every centroid on the reference's.
     - ``mirror_n_multi_large`` (ratios 0.5, 0.5, 0.5, 1, 1) through drc, lvs, pex and its own
       1 % rows at five corners, worst 0.115 % (sign-off run of commit 0e786e9), and the
       centroid and refusal tests of ``tests/mirror_cells.test.tcl`` and
       ``tests/mirror_list.test.tcl``. The sizing searches the tail and the sinks in whole
       units of the two bias mirrors, and ``make op`` reruns the operating-point checks on the
       rounded sizes at five corners: every transistor saturated, least margin 0.120 V (run on
       the tree of commit 8afc7d2).
   * - 22
     - One n+ ring round row 3 would join the wells on ``VDD``, ``sd1``, ``m_top`` and ``gp``, and
       the tail cascode inside the pair's rings would join ``VDD`` to ``tail``.
     - high
     - Row 3 is ringed by a p+ ring alone (``guard_ring -wells own``), each device keeps its own
       well and n+ taps, wells stand 2.0 um apart, and the tail cascode ``XM4`` sits in row 3.
     - ``ring_tap_wells_large`` through drc, lvs and pex (sign-off run of commit 0e786e9), the
       refusal of wells 1.995 um apart (``ring_wells_own_refuses_wells_1.995_apart``), and the
       floorplan ``opamp_floorplan``, whose row 3 is drawn by that call, DRC clean in Magic and
       in the kit's deck (build of commit f8b552e), and LVS of the wired amplifier ``opamp``
       in ``signoff run signoff/opamp.toml`` (CI run of commit eab2c22).
   * - 23
     - The guard-ring fault's patch left out only the pair's ring call, while the layout script
       names the ring's straps to ``tail``, ``VSS`` and ``VDD``, so the patched copy would stop
       in ``make layout`` and sign-off would count the crash as no catch. ``tail`` was not
       labelled, so the rule could not trace the pair's n+ ring to it.
     - high
     - The patch of ``input_guard_ring_removed`` leaves the ring call and its three straps (the
       terminals ``row1_TAP``, ``row1_SUB`` and ``row1_MOAT`` of the wiring tables) out
       together, and ``tail`` is labelled on its met3 track in the top cell. ``guard_ring``
       reads the wells at every depth of the cell that it encloses, so the block's moat keeps
       nwell.8 from the pair's well when the pair has no rings of its own and the patched copy
       builds DRC clean.
     - The ``faults`` check of ``signoff run signoff/opamp.toml``, which applies the patch to a
       copy, rebuilds it with ``make layout`` and counts a crash as no catch: caught, with
       ``guard_ring: FAIL`` (CI run of commit eab2c22). The tests ``amplifier_guard_*`` on
       planted copies of the built amplifier, and ``faults_patches_apply_and_say_so``.
   * - 24
     - No test cell signed off a single device, a mirror with several outputs or a ring with
       ``-mult 1``, so the amplifier would meet them first.
     - medium
     - Twelve test cells: six ``device`` cells, three mirrors with several outputs and three
       ``-mult 1`` rings, one round two PMOS cells on different wells.
     - ``signoff run signoff/primitives.toml`` with 33 cells through drc, lvs and pex, SIGNOFF
       PASS (run of commit 0e786e9).
   * - 25
     - The plan argued for a smaller ``Cc`` from the halved-capacitor verdict, and a 60 degree
       target at typical MIM left ``ff_cold`` near 56.5 degrees before wiring.
     - medium
     - ``Cc`` is chosen for the fastest worst-corner settling among the sides that keep the
       margin target at every corner with its MIM setting. The extracted amplifier must keep
       58 degrees, ngspice on the schematic with the model's wiring must keep that plus the
       margin that extraction lost against it, and the model that plus its measured error. The
       faults are reported as they fall.
     - ``sizing::choose_cc`` and ``sizing::best_side`` with the tests ``sizing_cc_*``, and
       Study: allowances for wiring, which measures the wiring of the model's nodes and the
       residual between the extracted netlist and the schematic with that wiring. On the
       committed sizes (study on the tree of commit 2c2bba6) the extracted amplifier kept 1.62
       to 2.70 degrees more than the wired schematic and settled up to 48.0 ns slower, and
       ``sizing/design.tcl`` takes 0 degrees and 48 ns, with the model's error of 2.8 degrees
       measured on the committed sizes. The
       amplifier that ``make sizes`` writes with them keeps 61.7 degrees at ``ff_cold`` after
       extraction (sign-off run of commit 2c2bba6), and ``sizing_rounding_between_counts`` is
       built on the committed sizes.
   * - 26
     - A binding row on PSRR from VSS would fail at every corner. ``Cc`` returns from ``OUT``
       to ``fold_out``, which follows VSS, so with AC on VSS and the loop holding ``OUT`` it
       carries omega Cc vss into the first stage: PSRR from VSS is about gm1 / (omega Cc), 55.7
       dB at 10 kHz at ``tt``, against the 60 dB of the VDD row.
     - high
     - ``bench/psrr_vss.sp`` puts 1 V of AC on the amplifier's VSS pin alone, with the input,
       the network and the load on the bench's ground. Its rows ``psrr_vss_10k`` (60 dB) and
       ``psrr_vss_1m`` (30 dB) are the project's own stretch rows with the limits of the VDD
       rows, and their misses stand in ``signoff/pending`` as ``stretch:opamp:psrr_vss_10k``
       and ``stretch:opamp:psrr_vss_1m`` with their figures.
     - The amplifier sign-off prints both rows at the five corners on the extracted netlist:
       51.51 to 57.32 dB at 10 kHz and 11.87 to 17.27 dB at 1 MHz (the CI run of commit
       ac9c3d4). The test ``bench_psrr_vss_against_hand`` runs the bench on the schematic at
       ``tt``: 55.70 dB against gm1 / (omega Cc) = 55.82 dB by hand (gm1 5.349 uS, Cc 0.1378
       pF), within its 2 dB. ``bench_psrr_vss_*`` run the bench on behavioural cases of known
       VSS gain just inside and just past each limit, with the load, the network or the input
       returned to VSS, and with a figure missing. Study: supply rejection of the floorplan,
       section 2, gives 54.52 dB on the extracted layout at ``tt`` against 55.70 dB on the
       schematic.
   * - 27
     - Rail shields chosen from a one-term model could cost margin for little PSRR. The supply
       coupling is a signed sum: capacitance to a node that does not follow VDD adds on ``gp``,
       ``fold_m``, ``top_out`` and ``m_bot`` and subtracts on ``m_top``, ``gn``, ``fold_out``
       and ``top_m``. A shield raises a track's capacitance (165.6 against 85.7 aF/um for 0.3
       um of met3), which on an output gate costs phase margin, and cannot reach the straps of
       ``fold_m`` and ``vab_p`` inside the NMOS bias mirror.
     - medium
     - The layout script draws a shield with the package's wiring procedures as a wire of its
       rail's net, named in its table of shields, and the table is empty in the layout. Variant
       (a) of the floorplan study fills it for the four nodes of the adding sign only;
       ``m_top`` and ``top_m`` are never shielded. The strap of ``fold_m`` stands beside the
       source strap of the NMOS bias mirror, away from ``vab_p``'s. No shield is adopted: on
       the committed sizes the variant loses 0.04 dB of PSRR from VDD at 10 kHz at ``tt`` and
       gains 1.92 dB at ``ss_hot``, a row 34.0 dB over its limit without it, and costs
       0.86 degrees of phase margin at ``ff_cold``, the binding row with the least margin
       (6.7 degrees over it without the shields).
     - Study: supply rejection of the floorplan (``tclsh sizing/supply_study.tcl``, the second
       command of ``make studies``, on the tree of commit 2c2bba6), sections 2, 3 and 5:
       variant (a) -0.04 dB and -0.86 degrees; variant (d), the straps of ``fold_m`` and
       ``vab_p`` side by side as first drawn, -23.82 dB; the shares of ``fold_out`` to
       ``vab_p`` (-2.682), ``gp`` to VSS (+1.464) and ``m_top`` to VSS (-1.196) at 10 kHz. The tests
       ``amplifier_shield_*`` (a shield tied to its rail, refused where no metal of the rail
       can tie it, and kept 0.3 um from other nets), ``supply_share_*`` and ``supply_study_*``,
       and the amplifier sign-off of the CI run of commit ac9c3d4.
   * - 28
     - The low-offset recipe would miss the settling row by slew rate. The rising edge slews at
       4 pi GBW / (gm/Id of the pair), so a weak-inversion pair (gm/Id 21) at 4.6 MHz slews
       2.75 V/us rising and, with the top sources at 0.625 of the tail, 1.72 V/us falling:
       1.84 V of slewing takes 1.07 us against the 1000 ns row. The recipe's 20 um lengths lay
       outside the tables, which ended at 4 um.
     - medium
     - ``sizing::speed`` gives the gain-bandwidth product and the slew rate of each edge, and
       the search prints them, at the slowest corner, for every candidate that the model
       judges. The model loads each folding node with the drains on it and the top mirror's
       gate node with both gates, from the tables at the candidate's sizes: the tables gain
       ``cdd_w``, the drain's overlap and junction capacitance a width, in place of half the
       gate capacitance. The tables extend to L = 8 um and 20 um, and the sizing refuses a
       length that has no table, naming its group.
     - The tests ``model_speed_hand_case`` (10 uS over 1 pF, 1.5915 MHz),
       ``model_speed_weak_inversion_pair`` (2.75 and 1.72 V/us, 1.07 us of slewing),
       ``model_speed_refuses_bad_input``,
       ``model_long_top_mirror_loads_its_gate_node`` (a 20 um top mirror loads its node within
       25 % of 2/3 Cox W L of both gates, and that pole falls inside the loop's crossover),
       ``model_long_sinks_load_folding_nodes_by_drain`` (sinks at 8 um against 2 um), ``tables_cdd_matches_drain_admittance``
       (within 2 % at L = 1 um and 20 um), the table tests at 8 um and 20 um
       (``tables_*_l8_matches_op``, ``tables_*_l20_matches_op``) and the length refusals
       (``sizing_group_at_3_um_refused``, ``sizing_group_just_under_8_um_refused``,
       ``sizing_diode_at_6_um_refused``, ``sizing_group_at_8_um_accepted``,
       ``sizing_group_at_20_um_accepted``), and the ngspice confirmation of ``make sizes``.

   * - 29
     - The argument that the settling fault cannot be caught did not hold. A fixed output pole
       predicted halved margins well above those run, because with cascoded compensation the
       non-dominant pole moves with ``Cc``, and a design that settles mostly linearly settles
       slower with ``Cc`` halved.
     - medium
     - The search reports ngspice's settling and margin with ``Cc`` halved for every candidate
       that it confirms, at every corner, and never chooses by them. No choice is made with a
       fault in view, and the faults are reported as they fall.
     - ``sizing::halved_figures`` in the report of ``make sizes``: on the committed sizes the
       schematic with the model's wiring keeps 24.5 to 43.9 degrees with ``Cc`` halved and
       settles in 640 ns to 862 ns. The extracted amplifier of the sign-off run of commit
       2c2bba6 settles in 632 ns to 883 ns with the whole ``Cc``, and with it halved in 576 ns
       to 729 ns, so the settling fault is not caught, while its margin falls from 61.7 to 73.8
       degrees to 29.8 to 47.7 degrees. The design slews at 2.7 to 5.0 V/us with the whole
       ``Cc``, and with it halved the faster slewing outweighs the ringing. The tests
       ``model_halved_side_by_hand`` and the fault tests ``compensation_fault_*`` hold the
       halved side.
   * - 30
     - The ``ac`` bench held ``INN`` at AC ground, missing the pole of ``INN``'s capacitance on
       the network's 50 kOhm: 34.9 degrees at ``ff_cold``.
     - high
     - Double injection at ``INN``; the sizing breaks its loop there.
     - ``bench_ac_input_capacitance``, ``model_loop_margin_against_cascade``.
   * - 31
     - The datasheet took the follower benches as a working connection, then gave the open-loop
       margin at unity, loaded by the network, as the follower's margin.
     - medium
     - Section 1 states both connections and gives no follower figure.
     - ``bench_ac_two_pole``.
   * - 32
     - With ``Cc`` halved the resized amplifier still settles within the 1000 ns row.
     - low
     - None found. Three recorded attempts (commits 03b927d, 047d1cd and b2b9439) reached
       858.7 ns at best.
     - ``signoff/pending``, row ``opamp:faults:compensation_halved_settling``.

2. Study of finding 11
======================

``doc/studies/input_cm_low.sp`` holds one side of the input pair (W = 30 um, L = 1 um, 15 uA,
well tied to the source) with its drain at 0.75 V, and was run at three corners. The figures
that decide the case are given below. The full table and the command are in
``doc/studies/input_cm_low.txt``.

=========  =========  ===========  =============  ===============================
Corner     Vg (V)     Region       gm/gds         Highest drain, half gain (V)
=========  =========  ===========  =============  ===============================
tt         -0.1       saturation   34.1           0.665
ss, 125 C  -0.1       triode       6.1            0.585
fs, 125 C  -0.1       triode       0.78           0.500
=========  =========  ===========  =============  ===============================
