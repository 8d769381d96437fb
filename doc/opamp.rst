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

The top sources carry 21 uA each against a 30 uA tail, 0.7 of the tail, so each folding
cascode keeps current when the whole tail is steered to its side during slewing.

1.3 Bias
--------

All bias comes from ``IBIAS`` through the NMOS diode ``XMB1``. Three legs of 5 uA each make
the PMOS source bias ``pbias`` (``XMB2``, ``XMB3``), the PMOS cascode bias ``pcas`` (``XMB4``,
``XMB5``) and the NMOS cascode bias ``ncas`` (``XMB6``, ``XMB7``). The cascode bias diodes are
narrow devices whose gate voltage covers the cascode and the saturation voltage of the device
under it with a margin. ``ncas`` holds both folding nodes between 0.25 V and 0.31 V at the five
corners (section 3), under the 0.5 V that keeps the input devices saturated with the inputs at
VSS - 0.1 V.

1.4 Compensation
----------------

The compensation capacitor ``Cc`` is cascoded Miller compensation from ``OUT`` to ``fold_out``,
the source of the output-branch NMOS cascode, a node referred to VSS. The mirror-branch folding
node carries no capacitor. ``Cc`` is subcircuit ``opamp_cc``: 16 units of
``cap_mim_m3_1``, 11 um x 11 um, about 4.0 pF, with the top plates on ``fold_out`` and the bottom
plates on ``OUT``, so the bottom plate's capacitance to the substrate loads the output and not
the folding node.

2. Sizes
========

``sizing/size_opamp.tcl`` sizes the amplifier from the design variables in
``sizing/design.tcl`` and the gm/Id tables in ``sizing/tables``, which
``sizing/characterise.tcl`` writes from ngspice DC sweeps of a 10 um device at each corner and
at L = 0.5, 1, 2 and 4 um (``make tables``). Devices of one group share a current density, so
mirrors copy by width. Each group's density is the one that gives its gm/Id target at the
corner that asks for the widest device, and the same width gives a higher gm/Id at the other
corners. The two cascode bias diodes are sized at the corner that asks for the narrowest
device. The script then checks the headroom of every device at every corner from the tables
and exits non-zero on a failed check.

The groups and their currents are listed below. Widths are per finger, and the whole width is
the finger width times the finger count.

================  ================================  =====  ===========  ======  ======  ====  ========
Group             Devices                           Type   gm/Id (1/V)  W (um)  L (um)  NF    I (uA)
================  ================================  =====  ===========  ======  ======  ====  ========
input pair        ``xpair`` (a side)                pfet   10           7.12    1       4     15
tail, top, bias   ``XM3``                           pfet   8            9.03    2       9     30
                  ``XM9``, ``XM10``                 pfet   8            9.48    2       6     21
                  ``XMB3``, ``XMB6``, ``XMS2``      pfet   8            6.77    2       2     5
PMOS cascodes     ``XM4``                           pfet   12           9.68    0.5     6     30
                  ``XM11``, ``XM12``                pfet   12           8.13    0.5     5     21
NMOS sinks        ``XM5``, ``XM6``                  nfet   8            9.47    2       5     36
                  ``XMB1``, ``XMB2``, ``XMB4``,     nfet   8            6.57    2       1     5
                  ``XMS1``
NMOS cascodes     ``XM7``, ``XM8``                  nfet   12           8.38    0.5     2     21
PMOS class AB     ``XMD1``, ``XMD2``                pfet   10           9.49    1       1     5
                  ``XMFP``, ``XMABP``               pfet   10           9.97    1       2     10.5
                  ``XMPO``                          pfet   10           9.97    1       16    84
NMOS class AB     ``XMD3``, ``XMD4``                nfet   10           4.86    1       1     5
                  ``XMFN``, ``XMABN``               nfet   10           5.11    1       2     10.5
                  ``XMNO``                          nfet   10           9.08    1       9     84
cascode bias      ``XMB5``                          pfet   -            3.55    2       1     5
                  ``XMB7``                          nfet   -            1.49    2       1     5
================  ================================  =====  ===========  ======  ======  ====  ========

Every group is bound at ``ss_hot``, the PMOS cascode bias diode at ``fs_hot`` and the NMOS
cascode bias diode at ``sf_cold``. The input pair has an even finger count on each side, as the
common-centroid pair primitive needs.

3. Operating point
==================

``make op`` runs ``bench/op.sp`` once at each corner, with the amplifier as a unity-gain
follower at 1.0 V, a 10 pF load and 5 uA into ``IBIAS``, and writes ``doc/opamp_op.txt`` with
every transistor's region, current, \|Vds\|, \|Vdsat\| and margin. The figures below are from
the run of ``make op`` on commit 8ce4c9a, which CI repeated on a clean clone with the same result.

=========  =======  ========  ===========  ===========  =================  ====================
Corner     VDD (V)  Supply    Output       Folding      VDD stack bottom   Least margin (V)
                    (uA)      devices      nodes (V)    over sink Vdsat
                              (uA)                      (V)
=========  =======  ========  ===========  ===========  =================  ====================
tt         3.3      189.5     89.6         0.26         0.876              0.121 (``XM5``)
ss_hot     3.0      189.2     88.7         0.31         0.750              0.117 (``XM10``)
ff_cold    3.6      191.1     90.8         0.25         1.086              0.126 (``XM10``)
sf_cold    3.0      178.5     79.5         0.25         0.218              0.100 (``XM3``)
fs_hot     3.6      199.0     98.3         0.29         1.621              0.114 (``XM5``)
=========  =======  ========  ===========  ===========  =================  ====================

The supply column is the current of ``VDD`` plus the 5 uA of ``IBIAS``. At ``tt`` it is
189.5 uA, under the plan's budget of 200 uA. Every transistor that carries current is saturated
at every corner, and the least margin is 100 mV, at the tail source ``XM3`` at ``sf_cold``. The
pair's dummies carry no current. The tail gives 27.4 uA to 28.8 uA against 30 uA by design,
because the tail source works at 0.25 V to 0.36 V while its reference diode sits near 1.2 V.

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
to the limit. They come from the sign-off run of commit 0b1b6d0 in CI.

===================  ========  ========  ========  ========  ========  ========  =====  ==================
Row                  Limit     tt        ss_hot    ff_cold   sf_cold   fs_hot    Unit   Worst (margin)
===================  ========  ========  ========  ========  ========  ========  =====  ==================
``dc_gain``          >= 70     97.4      93.6      100.9     100.6     93.4      dB     fs_hot (23.4)
``phase_margin``     >= 55     92.4      93.3      91.4      91.8      93.0      deg    ff_cold (36.4)
``settling``         <= 1000   488.2     617.2     399.2     463.2     533.2     ns     ss_hot (382.8)
``psrr_10k``         >= 60     91.8      88.7      88.9      93.0      89.7      dB     ss_hot (28.7)
``swing_high``       <= 250    14.4      19.5      10.9      12.0      18.0      mV     ss_hot (230.5)
``swing_low``        <= 250    8.1       12.4      5.9       5.7       12.5      mV     fs_hot (237.5)
``quiescent``        <= 250    189.5     189.2     191.1     178.5     199.0     uA     fs_hot (51.0)
``dc_gain_cm_low``   >= 70     97.0      92.9      100.6     100.4     92.4      dB     fs_hot (22.4)
``dc_gain_cm_high``  >= 70     97.5      93.7      101.0     100.7     93.5      dB     fs_hot (23.5)
``psrr_1m``          >= 30     52.6      49.8      49.8      53.8      50.7      dB     ff_cold (19.8)
===================  ========  ========  ========  ========  ========  ========  =====  ==================

Every binding row and both rows of the input range are met at every corner on the schematic.
The narrowest margin in proportion to its limit is the quiescent current at ``fs_hot``. The
phase margin of 91 degrees or more leaves room for the lower-current sizing of section 5.2 of
the plan, which is not written yet. The offset row (a stretch row) reads a sigma of 10.3 mV
against 2 mV. On the schematic one mismatch sample covers all fingers of a device, which
overstates the spread, and the row stands as ``stretch:opamp:offset_sigma``.

5. Checks
=========

The tests of the sizing flow, the operating point and the bench measurements are listed below.
Each bench test runs the bench itself on a behavioural model in ``tests/cases/`` with a known
answer. They run in
``make test``, and the ``amplifier`` target of the Makefile checks in CI that ``make sizes``
writes the committed sizes file and that the operating point meets the budget.

=====================================  =====================================================
Test                                   What it covers
=====================================  =====================================================
``sizing_pair_width_matches_direct``   pair width against a direct ngspice sweep, 5 %
``_sweep``
``tables_*_matches_op``                a table row against a direct operating point, 2 %
``sizing_*_limit``                     each headroom limit just past and just inside
``sizing_binding_takes_wider_demand``  two corners with unequal demands, both orders
``sizing_missing_table_fails``,        a missing and a garbled table stop the script
``sizing_garbled_table_fails``
``op_supply_matches_device_sum``       the supply figure against the sum of the currents of
                                       the devices on VDD
``op_worst_*``, ``op_budget_limit``    least margin in both orders, budget just past
``bench_step_*``                       settling of single-pole models against tau ln(1000),
                                       either side of 1000 ns, the slower of unequal edges in
                                       both orders, and models that never settle
``bench_ac_two_pole``                  phase margin of a two-pole model against the analytic
                                       margin, 1 degree
``bench_psrr_flat_supply_gain``        PSRR of a known supply gain, 0.5 dB
``bench_swing_clamped``                headroom of an output that clips at known levels, 5 mV
``bench_figures_*``                    a bench that does not print a figure fails
=====================================  =====================================================

6. Open items
=============

The layout is not drawn, so no row is signed off on an extracted netlist, and every row stands
in ``signoff/pending``. The bias mirrors have up to six outputs of different ratios, which
``locant::mirror`` (one reference and one output) cannot draw as one cell, so in this schematic
they are kit transistors and not subcircuits of the mirror form.
