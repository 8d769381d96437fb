====================================
Two-stage class-AB amplifier, 3.3 V
====================================

1. Design
=========

The amplifier is a folded-cascode first stage with a PMOS input pair, followed by a class-AB
common-source output stage on thick-oxide ``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5`` devices.
The schematic is ``netlist/opamp.spice`` (subcircuit ``opamp``). It holds only kit devices and
the project's own subcircuits, and reads every width, length and finger count from
``netlist/opamp_sizes.spice``, which ``make sizes`` writes.

1.1 Pins
--------

The pins of ``opamp`` are listed below.

=========  =========  ========================================================
Pin        Direction  Description
=========  =========  ========================================================
``VDD``    supply     3.3 V supply, 3.0 V to 3.6 V
``VSS``    supply     ground and substrate
``INP``    input      non-inverting input
``INN``    input      inverting input
``OUT``    output     rail-to-rail output
``IBIAS``  input      reference current of 5 uA flowing into the pin
=========  =========  ========================================================

1.2 Signal path
---------------

The PMOS pair (``xpair``) sits in an n-well tied to its common source node ``tail``, so its
threshold does not move with the input level. A cascoded PMOS source (``XM3``, ``XM4``) feeds
the tail. ``INP`` drives the side that folds into ``fold_out``, the output branch, and ``INN``
the side that folds into ``fold_m``, the mirror branch. Each folding node carries an NMOS sink
(``XM5``, ``XM6``) and an NMOS cascode (``XM7``, ``XM8``).

The top of the summing stage is a cascoded PMOS mirror (``XM9`` to ``XM12``) whose gates are
taken from the drain of the mirror-branch cascode. Below it, the mirror branch holds a floating
current source (``XMFP``, ``XMFN``) and the output branch holds the class-AB control pair
(``XMABP``, ``XMABN``) between the two output gates ``gp`` and ``gn``. Both pairs are biased by
two reference stacks of diodes, one referred to VDD (``XMD1``, ``XMD2``) and one to VSS
(``XMD3``, ``XMD4``). Each output device and its control transistor form a translinear loop
with one stack, which sets the quiescent current of the output devices ``XMPO`` and ``XMNO``.
The lower PMOS diode ``XMD2`` and the PMOS transistors of both floating pairs sit in n-wells
tied to their sources, so the VDD-referred stack keeps its headroom at ``sf_cold``.

The top sources carry 2.8 uA each against a 4 uA tail, 0.7 of the tail, so each folding
cascode keeps current when the whole tail is steered to its side during slewing.

1.3 Bias
--------

All bias comes from ``IBIAS`` through the NMOS diode ``XMB1``. Three legs of 2.5 uA each make
the PMOS source bias ``pbias`` (``XMB2``, ``XMB3``), the PMOS cascode bias ``pcas`` (``XMB4``,
``XMB5``) and the NMOS cascode bias ``ncas`` (``XMB6``, ``XMB7``). The cascode bias diodes are
narrow devices whose gate voltage covers the cascode and the saturation voltage of the device
under it with a margin. ``ncas`` holds both folding nodes between 0.25 V and 0.30 V at the five
corners (section 3), under the 0.5 V that keeps the input devices saturated with the inputs at
VSS - 0.1 V. Two more legs of 2.5 uA feed the class-AB reference stacks.

1.4 Compensation
----------------

The compensation capacitor ``Cc`` is cascoded Miller compensation from ``OUT`` to ``fold_out``,
the source of the output-branch NMOS cascode, a node referred to VSS. The mirror-branch folding
node carries no capacitor. ``Cc`` is subcircuit ``opamp_cc``: 2 units of ``cap_mim_m3_1``,
11 um x 11 um, about 0.5 pF, with the top plates on ``fold_out`` and the bottom plates on
``OUT``, so the bottom plate's capacitance to the substrate loads the output and not the
folding node. The compensation study (section 5) compares this choice with the plan's two
other options.

2. Sizes
========

2.1 Operating-point form
------------------------

``sizing/characterise.tcl`` writes gm/Id tables from ngspice DC sweeps of a 10 um device at
each corner and at L = 0.5, 1, 2 and 4 um (``make tables``). For a given set of branch currents,
``sizing/size_opamp.tcl`` sizes every device from these tables. Devices of one group share a
current density, so mirrors copy by width. Each group's density is the one that gives its gm/Id
target at the corner that asks for the widest device, and the same width gives a higher gm/Id at
the other corners. The two cascode bias diodes are sized at the corner that asks for the
narrowest device. The script then checks at every corner the saturation margin of every device
(at least 50 mV), the class-AB stack bottoms (0.1 V over the sink's saturation voltage), the
folding nodes (at most 0.5 V), the top sources (at least 0.625 of the tail) and the narrowest
width (0.42 um).

2.2 Time-domain search
----------------------

The script builds the linear small-signal model of the gain-of-2 loop at each corner from the
tables: the pair's transconductance into both folding nodes, the folding cascodes, the top
mirror, one node for both output gates, and the output with its 10 pF and the feedback network.
Junction capacitance is taken as half the gate capacitance of each device. ``Cc`` takes the
kit's MIM area capacitance of each corner. The step response comes from the poles and residues
of the closed loop, and slewing at the tail current over ``Cc`` (rising) or the smaller of the
tail and top currents over ``Cc`` (falling) delays it. The phase margin comes from the loop gain.

The search runs through the candidates of ``sizing/design.tcl`` (tail, output and leg currents,
and ``Cc`` in units) in order of quiescent current, and keeps the first whose model settles
within 850 ns with 60 degrees of margin at every corner and meets the operating-point checks.
ngspice then confirms each such candidate with the ``step``, ``ac``, ``swing`` and ``psrr``
benches at the five corners, at most 200 runs in all. In the run of ``make sizes`` on commit
15a95fb, the model screened 8 candidates and ngspice ran 24 times: the 33.1 uA candidate (6 uA
of output current) missed the swing row at ``ss_hot`` by 1.8 mV, and the 35.1 uA candidate was
confirmed. The search floors (a 4 uA tail, two units of ``Cc``, 2.5 uA legs) are the designer's,
with their reasons in ``sizing/design.tcl``. The model's prediction is compared with ngspice in
the prediction study (section 5).

The groups and their currents are listed below. Widths are per finger, and the whole width is
the finger width times the finger count.

===============  ============================  ====  ===========  ======  ======  ==  ======
Group            Devices                       Type  gm/Id (1/V)  W (um)  L (um)  NF  I (uA)
===============  ============================  ====  ===========  ======  ======  ==  ======
input pair       ``xpair`` (a side)            pfet  10           1.90    1       2   2
tail, top, bias  ``XM3``                       pfet  8            5.42    2       2   4
                 ``XM9``, ``XM10``             pfet  8            7.58    2       1   2.8
                 ``XMB3``, ``XMB6``, ``XMS2``  pfet  8            6.77    2       1   2.5
PMOS cascodes    ``XM4``                       pfet  12           7.74    0.5     1   4
                 ``XM11``, ``XM12``            pfet  12           5.42    0.5     1   2.8
NMOS sinks       ``XM5``, ``XM6``              nfet  8            6.31    2       1   4.8
                 ``XMB1``                      nfet  8            6.57    2       1   5
                 ``XMB2``, ``XMB4``, ``XMS1``  nfet  8            3.29    2       1   2.5
NMOS cascodes    ``XM7``, ``XM8``              nfet  12           2.23    0.5     1   2.8
PMOS class AB    ``XMD1``, ``XMD2``            pfet  10           4.75    1       1   2.5
                 ``XMFP``, ``XMABP``           pfet  10           2.66    1       1   1.4
                 ``XMPO``                      pfet  10           7.60    1       2   8
NMOS class AB    ``XMD3``, ``XMD4``            nfet  10           2.43    1       1   2.5
                 ``XMFN``, ``XMABN``           nfet  10           1.36    1       1   1.4
                 ``XMNO``                      nfet  10           7.78    1       1   8
cascode bias     ``XMB5``                      pfet  -            1.77    2       1   2.5
                 ``XMB7``                      nfet  -            0.74    2       1   2.5
===============  ============================  ====  ===========  ======  ======  ==  ======

Every group is bound at ``ss_hot``, the PMOS cascode bias diode at ``fs_hot`` and the NMOS
cascode bias diode at ``sf_cold``. The input pair has an even finger count on each side, as the
common-centroid pair primitive needs.

3. Operating point
==================

``make op`` runs ``bench/op.sp`` once at each corner, with the amplifier as a unity-gain
follower at 1.0 V, a 10 pF load and 5 uA into ``IBIAS``, and writes ``doc/opamp_op.txt`` with
every transistor's region, current, \|Vds\|, \|Vdsat\| and margin. The figures below are from
the run of ``make op`` on commit 15a95fb.

=======  =======  ======  =======  =========  ================  ================
Corner   VDD (V)  Supply  Output   Folding    VDD stack bottom  Least margin (V)
                  (uA)    devices  nodes (V)  over sink Vdsat
                          (uA)                (V)
=======  =======  ======  =======  =========  ================  ================
tt       3.3      36.5    9.6      0.26       0.903             0.102 (``XM3``)
ss_hot   3.0      35.8    9.0      0.30       0.776             0.093 (``XM3``)
ff_cold  3.6      37.9    10.4     0.25       1.112             0.114 (``XM3``)
sf_cold  3.0      36.0    8.9      0.25       0.242             0.077 (``XM3``)
fs_hot   3.6      37.1    10.2     0.29       1.649             0.106 (``XM5``)
=======  =======  ======  =======  =========  ================  ================

The supply column is the current of ``VDD`` plus the 5 uA of ``IBIAS``. At ``tt`` it is
36.5 uA, under the plan's budget of 200 uA. Every transistor that carries current is saturated
at every corner, and the least margin is 77 mV, at the tail source ``XM3`` at ``sf_cold``. The
pair's dummies carry no current.

4. Specification
================

``signoff run signoff/opamp.toml`` runs seven benches at the five corners. The amplifier has no
layout yet, so every row is measured on the schematic (item ``ROW/schematic``), and each row
itself stays open in ``signoff/pending`` for the missing layout. The conditions of each bench
are listed below.

===========  ===================================================================================
Bench        Conditions
===========  ===================================================================================
``ac``       open loop, DC bias through the gain-of-2 network over an inductor that is open for
             AC, input at VDD/4, 10 pF; phase margin of the loop gain, half the open-loop gain
``step``     gain of 2 (100 kOhm, 100 kOhm), 1 V input steps about VDD/4 with 1 ns edges, both
             edges in one 2.5 us transient, 0.1 % of the ideal 2 V step, slower edge; the falling
             band is centred on the output just before the fall, so what the rising edge has
             left to settle counts against the falling edge
``psrr``     gain of 2, input at VDD/4, 1 V AC on VDD, 20 log10(2 / abs(vout/vdd))
``swing``    open loop, 100 mV overdrive about 1.0 V, 10 kOhm to VDD/2
``iq``       follower at 1.0 V, no resistive load, current of VDD plus the 5 uA of ``IBIAS``
``offset``   follower at 1.0 V, one operating point a mismatch sample, 30 samples at ``tt``
``ac_cm``    as ``ac`` with both inputs at VSS - 0.1 V and at VDD - 1.75 V, the lower resistor
             returned to 2 Vcm - VDD/2 so the output sits at VDD/2
===========  ===================================================================================

The figures of each row at each corner are given below, with the worst corner and its margin
to the limit. They come from the sign-off run of commit 15a95fb in CI.

===================  ========  ========  ========  ========  ========  ========  =====  ==================
Row                  Limit     tt        ss_hot    ff_cold   sf_cold   fs_hot    Unit   Worst (margin)
===================  ========  ========  ========  ========  ========  ========  =====  ==================
``dc_gain``          >= 70     87.5      82.7      91.9      90.7      83.4      dB     ss_hot (12.7)
``phase_margin``     >= 55     85.5      87.7      82.9      84.8      86.4      deg    ff_cold (27.9)
``settling``         <= 1000   441.8     575.8     349.2     407.8     491.8     ns     ss_hot (424.2)
``psrr_10k``         >= 60     92.8      89.0      90.6      93.3      91.2      dB     ss_hot (29.0)
``swing_high``       <= 250    146.3     192.2     113.2     124.4     178.9     mV     ss_hot (57.8)
``swing_low``        <= 250    83.6      125.8     61.1      59.1      126.7     mV     fs_hot (123.3)
``quiescent``        <= 250    36.5      35.8      37.9      36.0      37.1      uA     ff_cold (212.1)
``dc_gain_cm_low``   >= 70     90.6      85.6      94.7      93.2      86.5      dB     ss_hot (15.6)
``dc_gain_cm_high``  >= 70     85.0      80.8      89.3      89.1      80.0      dB     fs_hot (10.0)
``psrr_1m``          >= 30     53.2      49.8      50.8      54.4      51.4      dB     ss_hot (19.8)
===================  ========  ========  ========  ========  ========  ========  =====  ==================

Every binding row and both rows of the input range are met at every corner on the schematic.
The row nearest its limit is the high output swing at ``ss_hot``, which is the row that stopped
the lowest-current search. The offset row (a stretch row) reads a sigma of 17.0 mV against
2 mV and stands as ``stretch:opamp:offset_sigma``. On the schematic one mismatch sample covers
all fingers of an instance, which overstates the spread (section 5).

5. Studies
==========

The three studies of the plan are kept in ``doc/studies/`` and written by ``make studies``
(``sizing/studies.tcl``), each with the commit it ran on. Their findings, from the run on the
tree of commit 33726fb, are summarised below.

=================  =============================================================================
Study              Finding
=================  =============================================================================
prediction         the model's phase margin is 1.2 to 1.9 degrees under ngspice at ``tt`` and
                   ``ss_hot``, and its settling 5 % to 11 % over
compensation       cascoded Miller to ``fold_out`` gives the best PSRR (89 dB at 10 kHz, 50 dB
                   at 1 MHz at ``ss_hot``) and margin; Miller to both output gates falls under
                   the 55 degree row, and a 27 fF capacitor on the PMOS side costs 12 dB of PSRR
halved ``Cc``      settling gets faster at every corner and the margin falls to 56.5 degrees at
                   ``ff_cold`` at the least, so neither halved-capacitor fault is caught
=================  =============================================================================

The input offset is predicted from the kit's threshold mismatch coefficients (8.2 mV um for the
NMOS and 12 mV um for the PMOS device) over the area of the pair, the folding sinks and the top
mirror, each referred to the input by its transconductance over the pair's. With one mismatch
draw for all fingers of a schematic instance, as in the Monte Carlo of the schematic, the
prediction is 14.7 mV at ``tt`` against 17.0 mV from the 30 samples of the ``offset`` bench.
With one draw a finger, as the layout will have, it is 11.9 mV. Both predictions come from
``make sizes`` and the Monte Carlo from the sign-off run, of commit 15a95fb.

6. Checks
=========

The tests of the sizing flow, the model, the operating point and the bench measurements are
listed below. Each bench test runs the bench itself on a behavioural model in ``tests/cases/``
with a known answer. They run in ``make test``, and the ``amplifier`` target of the Makefile
checks in CI that ``make sizes`` writes the committed sizes file and that the operating point
meets the budget.

========================================  =====================================================
Test                                      What it covers
========================================  =====================================================
``sizing_pair_width_matches_direct``      pair width against a direct ngspice sweep, 5 %
``_sweep``
``tables_*_matches_op``                   a table row against a direct operating point, 2 %
``sizing_*_limit``                        each headroom limit just past and just inside
``sizing_binding_takes_wider_demand``     two corners with unequal demands, both orders
``sizing_missing_table_fails``,           a missing and a garbled table stop the script
``sizing_garbled_table_fails``
``op_supply_matches_device_sum``          the supply figure against the sum of the currents of
                                          the devices on VDD
``op_worst_*``, ``op_budget_limit``       least margin in both orders, budget just past
``bench_step_*``                          settling of single-pole models against tau ln(1000),
                                          either side of 1000 ns, the slower of unequal edges in
                                          both orders, and models that never settle
``bench_ac_two_pole``                     phase margin of a two-pole model against the analytic
                                          margin, 1 degree
``bench_psrr_flat_supply_gain``           PSRR of a known supply gain, 0.5 dB
``bench_swing_clamped``                   headroom of an output that clips at known levels, 5 mV
``bench_figures_*``                       a bench that does not print a figure fails
``model_single_pole_settles_in_tau``      the model's settling of one pole against
``_ln_1000``                              tau ln(1000), 1 %, and slewing against a hand figure
``model_two_pole_overshoot``              overshoot of a loop of damping 0.4, 1 %
``model_phase_margin_against_ngspice``    the model's margin of the committed amplifier against
                                          the ``ac`` bench at ``tt``, 3 degrees
``model_search_picks_lower_current``      the lower-current of two feasible candidates, given
``_in_both_orders``                       in both orders
``model_refuses_just_past_targets``       settling and margin just past and just inside
``model_mim_factor_from_kit``,            the kit's MIM corner factors and mismatch
``model_mismatch_coefficients_*``         coefficients against their values
========================================  =====================================================

7. Open items
=============

The layout is not drawn, so no row is signed off on an extracted netlist, and every row stands
in ``signoff/pending``. Neither halved-capacitor fault is caught (section 5), and both stand in
``signoff/pending`` under their ``opamp:faults:`` keys. The bias mirrors have up to six outputs
of different ratios, which ``locant::mirror`` (one reference and one output) cannot draw as one
cell, so in this schematic they are kit transistors and not subcircuits of the mirror form.
