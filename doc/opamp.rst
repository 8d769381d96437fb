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

The amplifier is stable at a closed-loop gain of 2 with the 100 kOhm and 100 kOhm network into
10 pF, with 61.7 to 73.8 degrees of phase margin over the five corners (section 4). It is also
stable as a unity-gain follower into 10 pF, but with less margin than at a gain of 2 and little
gain margin, so its step response rings.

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
threshold does not move with the input level. The tail is fed by the third output of the PMOS
bias mirror (``xpmirror``) through the cascode ``XM4``. ``INP`` drives the side that folds into
``fold_out``, the output branch, and ``INN`` the side that folds into ``fold_m``, the mirror
branch. Each folding node carries an NMOS sink, an output of the NMOS bias mirror
(``xnmirror``), and an NMOS cascode (``XM7``, ``XM8``).

The top of the summing stage is a cascoded PMOS mirror, the pair-form cell ``xtop`` with its
gates joined and the cascodes ``XM11`` and ``XM12``, whose gates are taken from the drain of
the mirror-branch cascode. Below it, the mirror branch holds a floating current source
(``XMFP``, ``XMFN``) and the output branch holds the class-AB control pair (``XMABP``,
``XMABN``) between the two output gates ``gp`` and ``gn``. Both pairs are biased by two
reference stacks of diodes, one referred to VDD (``XMD1``, ``XMD2``) and one to VSS (``XMD3``,
``XMD4``). Each output device and its control transistor form a translinear loop with one
stack, which sets the quiescent current of the output devices ``XMPO`` and ``XMNO``. The lower
PMOS diode ``XMD2`` and the PMOS transistors of both floating pairs sit in n-wells tied to their
sources, so the VDD-referred stack keeps its headroom at ``sf_cold``.

The top sources carry 8.59 uA each against a 12.81 uA tail, 0.67 of the tail. When the whole
tail is steered to one side during slewing, that side's folding cascode still carries the top
current less half the tail, 2.19 uA, so it never cuts off.

1.3 Bias
--------

All bias comes from ``IBIAS`` through the reference of the NMOS bias mirror ``xnmirror``. Three
of its outputs carry 2.5 uA each: the PMOS source bias ``pbias``, which is the reference of the
PMOS bias mirror ``xpmirror``, the PMOS cascode bias ``pcas`` into the diode ``XMB5``, and the
VDD-referred class-AB stack. The other two are the folding sinks, 10.0 uA each, the top current
and half the tail. The PMOS bias mirror gives 2.5 uA to the NMOS cascode bias ``ncas`` (diode
``XMB7``) and to the VSS-referred stack, and 8.44 uA to the tail. The cascode bias diodes are
narrow devices whose gate voltage covers the cascode and the saturation voltage of the device
under it with a margin. ``ncas`` holds both folding nodes between 0.30 V and 0.43 V at the five
corners (section 3), under the 0.5 V that keeps the input devices saturated with the inputs at
VSS - 0.1 V.

1.4 Compensation
----------------

The compensation capacitor ``Cc`` is cascoded Miller compensation from ``OUT`` to ``fold_out``,
the source of the output-branch NMOS cascode, a node referred to VSS. The mirror-branch folding
node carries no capacitor. ``Cc`` is subcircuit ``opamp_cc`` in the form of the cap array: four
units of ``cap_mim_m3_1``, 15.25 um x 15.25 um, two by two inside a ring of twelve dummy units on
the bottom plate, 1.907 pF at nominal MIM. The top plates are on ``fold_out`` and the bottom plates
on ``OUT``, so the bottom plate's capacitance to the substrate loads the output and not the
folding node. The compensation study (section 5) compares this choice with the plan's two other
options.

2. Sizes
========

2.1 Operating-point form
------------------------

``sizing/characterise.tcl`` writes gm/Id tables from ngspice DC sweeps of a 10 um device at
each corner and at L = 0.5, 1, 2, 4, 8 and 20 um (``make tables``). For a given set of branch
currents, ``sizing/size_opamp.tcl`` sizes every device from these tables in the form that its
Locant cell can draw. Each device group has a gm/Id target, and its density is the one that
gives that target at the corner that asks for the widest device. The targets and lengths of the
input pair, the top mirror and the NMOS mirror that holds the folding sinks are search variables
(section 2.3), and those of the other groups are fixed in ``sizing/design.tcl``.

The lengths are held once, in ``TABLE_LENGTHS`` of the Makefile, which both ``make tables`` and
the script read. Before it reads a table the script refuses a device group or cascode diode of
``sizing/design.tcl`` at any other length, and its one-line message names the group or diode,
its length and the tabled lengths. At 125 C the nfet tables at L = 20 um run on below the
plateau that ends the shorter ones, to gm/Id 25 1/V at about 1e-14 A/um (tables of commit
43cdb6e), which is the model's deep weak inversion and of no use to a design.

A bias mirror is one ``mirror`` cell with several outputs, so all its members share one finger
width and one length, and every member holds a whole number of two-finger units. The reference
takes the most fingers that give the fixed outputs (the legs) an even number of units while
each finger stays 0.42 um wide or more at the group's density and the finger count times L stays
within 64 um (``reference_span``), so a long mirror is drawn with fewer, wider fingers. The
finger is that width rounded up to 0.01 um. The tail is searched in every second unit of its
mirror and the folding sinks in pairs of units, because the sinks are two equal outputs and a
palindrome takes one group of an odd count at most. Every other device is a cell of its own
with an even finger count, at most 10 um a finger, its finger width rounded up so that it keeps
its gm/Id. The two cascode bias diodes are sized at the corner that asks for the narrowest
device and rounded down.

The operating points, the checks and the model then use the drawn sizes. The script checks at
every corner the saturation margin of every device (at least 50 mV), the class-AB stack bottoms
(0.1 V over the sink's saturation voltage), the folding nodes (at most 0.5 V), the top sources
(at least 0.625 of the tail), the narrowest finger (0.42 um), whole units in both mirrors and
one odd group a mirror. ``sizing::check_sizes`` refuses a sizes file that a primitive could not
draw, naming the cell and the rule, and ``make sizes`` runs it on the file that it writes.

2.2 Model
---------

The script builds the linear small-signal model of the amplifier at each corner from the
tables. Its nodes are the folding nodes ``fold_out`` and ``fold_m``, the top mirror's gates,
the output gates ``gp`` and ``gn`` and the output with its 10 pF. The two output gates are
joined by the class-AB pair, each floating device driven at its source. In the gain-of-2 loop
the feedback tap ``INN`` is a node too, loaded by half the gate capacitance of one pair side,
because the common source follows the mean of both inputs, and by its wiring. It sees the
network's 50 kOhm, so its capacitance puts a pole in the feedback path. Each node carries the gate
capacitance of the gates on it and the drain capacitance of the drains on it, both from the
tables at the candidate's sizes. The drain's figure (``cdd_w``) holds its overlap and the
junction of a drain shared by two fingers, so a longer device loads the node of its gate with
its gate area and the node of its drain with its width alone. ``Cc`` takes the kit's MIM area
capacitance of each corner.

Every node also carries the wiring measured on the extracted layout of the committed sizes
(Study: allowances for wiring, on the tree of commit 2c2bba6). Where a wire grows with a cell, the figure is taken per
um of that cell. The wiring of ``sizing/design.tcl`` is listed below.

========================  ===============  ==============================================
Node                      Wiring           Taken per
========================  ===============  ==============================================
``fold_out``, ``fold_m``  0.607 fF/um      um of the NMOS mirror's row (the straps)
``tail``                  0.3416 fF/um2    um2 of the input pair's row (mostly its n-well)
``INN``                   0.0560 fF/um2    um2 of the input pair's row
``gp``                    57.5 fF          fixed
``gn``                    58.9 fF          fixed
``m_top``                 83.1 fF          fixed
========================  ===============  ==============================================

On the committed sizes the NMOS mirror's row is 449.8 um long and the pair's row covers
863.6 um2 (``model_mirror_length_and_pair_area_by_hand``), so each folding node carries
273.0 fF, the common source 295.0 fF and ``INN`` 48.4 fF of wiring. The extracted layout
carries 273.1 fF on ``fold_out`` and 160.2 fF on ``fold_m`` (section 5), so the model gives the
mirror-branch folding node the wiring of the output branch's.

The step response comes from the poles and residues of the closed loop. Slewing delays it, at
the tail current over ``Cc`` on the rising edge and at the smaller of the tail and top currents
over ``Cc`` on the falling edge. The rising edge first lifts the common source by the 1 V input
step, charging its wiring from the tail current. The phase margin comes from the loop gain of
the gain-of-2 configuration broken at ``INN`` (``sizing::loop_network``): the pair is driven as
``INN`` drives it, and ``INN`` keeps the network and its capacitance, as in the ``ac`` bench. For
every candidate that it judges, the script prints the gain-bandwidth product gm1 / (2 pi
``Cc``) and the slew rate of each edge at the slowest corner. The rising rate equals 4 pi GBW /
(gm/Id of the pair), so a pair biased for matching at a high gm/Id slews slower at the same
gain-bandwidth.

2.3 Search
----------

The search variables are the branch currents and the gate areas of three device groups, listed
below. A group's gm/Id is taken at its binding corner, and with L it sets the width and so the
finger count.

============  ===============================================================
Variable      Values searched
============  ===============================================================
leg           2.5 uA or 5 uA, half or all of the NMOS mirror's reference
tail          every second unit of the PMOS bias mirror, 1 to 64 units
sinks         pairs of units of the NMOS bias mirror, 2 to 32 units
output        8, 10, 12, 16, 20, 24, 32, 48, 64 or 84 uA
``pair``      gm/Id 12, 14 or 16 1/V, L 1, 2, 4 or 8 um
``ptop``      gm/Id 5, 6 or 8 1/V, L 2, 4 or 8 um
``nsink``     gm/Id 6, 7 or 8 1/V, L 2, 4 or 8 um
``Cc``        side of the four units, 2 um to 30 um in 0.25 um steps
============  ===============================================================

The top sources carry the sink current less half the tail and must carry 0.625 of the tail or
more. The swing row sets the least output current, because with 6 uA the candidates missed it
at ``ss_hot`` by 6.3 mV or more (``make sizes`` on the tree of commit 94be0d1). The pair runs in
weak inversion for matching, and the sinks and the top mirror run at a low gm/Id so that their
gain to the input stays small. The sinks stop at gm/Id 6, where a Vdsat near 0.26 V and the
fold margin already take the folding node to 0.46 V of its 0.5 V. The top mirror stops at 8 um.
The pole of its gates, gm over both gates' capacitance, does not depend on the current at one
gm/Id and L, and at 20 um it lies at 1.05 MHz for gm/Id 5 at ``ss_hot``, inside the loop of any
candidate that settles in time.

The search follows the order of the plan in three passes:

1. Every stretch row: the offset sigma predicted with one mismatch draw a finger at most the
   offset target, PSRR from VDD at 1 MHz at least 30 dB and PSRR from VSS at 10 kHz at least
   60 dB, each PSRR row with the layout's loss added.
2. The specification's stretch rows, as the first pass without the row from VSS.
3. The binding rows alone, each set of currents with the gate areas of its least predicted
   offset, least offset first.

Within a pass the sets of currents come in order of quiescent current, each within the 200 uA
budget at ``tt``. In the first two passes each set takes the gate areas of the pair and the top
mirror with the least total gate area among those whose estimated offset meets the target. The
estimate works from the widths before rounding, and the predictor of the drawn sizes then holds
the target again. At most 250 candidates reach the model in one pass. The project's row on PSRR
from VSS at 1 MHz is not searched. It needs a gain-bandwidth product of 37 MHz at every corner,
a crossover of 18 MHz into 10 pF, whose output pole alone asks for about 2 mS, near 200 uA of
output current.

The offset target is the 2 mV row over the ratio of the extracted netlist's Monte Carlo to the
predictor, 2.200 mV against 1.660 mV on the sizes of commit 4bc027e, which gives 1.51 mV
(section 4). The layout's losses are the largest over the five corners on the committed sizes,
11.38 dB from VDD at 1 MHz (``fs_hot``) and 0.48 dB from VSS at 10 kHz (``ff_cold``), from
``signoff sim --schematic`` against the sign-off run on the tree of commit 2c2bba6.

Each side of ``Cc`` is screened at every corner before any step response. The slower edge must
slew 2 V within the settling target, and the pole of the top mirror's gates must lie above the
loop's crossover, half the gain-bandwidth product. In the first pass the rejection of VSS at
10 kHz, 20 log10(GBW / 10 kHz) less the layout's loss, must meet 60 dB as well. The margin
grows with ``Cc``, so the smallest side that keeps the margin target at every corner with that
corner's MIM setting is found by bisection. The walk up from there takes the side whose worst
corner settles fastest.

The targets of ``sizing/design.tcl`` and the runs that set them are listed below.

====================  =========  ==================================================================
Target                Value      Reason
====================  =========  ==================================================================
margin, extracted     58 deg     the 55 degree row and 3 degrees for the spread of the wiring
                                 between layouts
margin, ngspice       58 deg     the extracted target and what extraction loses against the
                                 schematic with the model's wiring: the extracted layout of the
                                 committed sizes kept 1.62 to 2.70 degrees more, and a residual
                                 under zero is taken as zero
margin, model         60.8 deg   the ngspice target and the model's error, 2.8 degrees over
                                 ngspice at ``sf_cold`` (65.6 against 62.8 degrees, ``make
                                 sizes`` with the wiring of section 2.2), on the sizes that the
                                 search chooses with it
settling              952 ns     the 1000 ns row less 48.0 ns that the extracted layout lost
                                 against the schematic with the model's wiring at ``fs_hot`` on
                                 the committed sizes, held by the model and ngspice
====================  =========  ==================================================================

ngspice confirms each candidate that the model passes, on its schematic with the model's wiring
as capacitors to VSS. It runs the ``ac`` bench at every corner first, the quickest refusal, and
then ``step``, ``swing``, ``ac_cm``, ``psrr``, ``psrr_vss`` and the operating point at each
corner. The candidate must keep the settling and margin targets and the gain and swing rows,
50 mV of saturation margin on every device that carries current at every corner, at most 200 uA
of supply current at ``tt``, and the stretch rows of its pass. Once ngspice refuses a candidate,
the other gate areas of the same currents are not tried, because its refusals (gain, swing and
settling at one corner) follow the currents. Every confirmed candidate also gets ngspice's
settling and margin with ``Cc`` halved, units of the side whose ``cc_of`` is half on the 5 nm
grid as the fault draws them (section 6.5). They are printed and never used to choose. The
search refuses a confirmation that could take it past 300 ngspice runs.

2.4 The committed design
------------------------

In the run of ``make sizes`` with the wiring of section 2.2, which took 10 min 30 s on one core
beside other runs, the second pass found the design. Of 61980 sets of currents within 200 uA,
the first pass brought 2976 candidates to the screen. It refused 2726 of them, whose top mirror
was 8 um long, because the pole of its gates lay inside the loop's crossover at every side of
``Cc`` that keeps the VSS row. The model judged the other 250, and none kept a side at 60.8
degrees (37.3 at best), because the VSS row asks for a gain-bandwidth product of 10.7 MHz at
every corner and the margin of the loop with the pole of ``INN`` asks for less. The second pass
judged 113 candidates: 99 kept no side at 60.8 degrees, 12 settled too slowly at ``ss_hot`` in
the model, and the 113th was the first that ngspice ran. It was confirmed in 45 runs, after 460
model evaluations in both passes: an 8.44 uA tail, 5.78 uA top sources, 10 uA of output
current and ``Cc`` of four 15.25 um units, 1.907 pF, 47.5 uA in all by the branch currents. The
model's figures against ngspice's on the schematic with the model's wiring are listed below,
from the same run.

=======  ========  ========  ========  ========  ========  =======  =======  =========  =========
Corner   PM model  PM        Rise      Fall      Settling  Cc (pF)  GBW      Slew rise  Slew fall
         (deg)     ngspice   model     model     ngspice            (MHz)    (V/us)     (V/us)
                   (deg)     (ns)      (ns)      (ns)
=======  ========  ========  ========  ========  ========  =======  =======  =========  =========
tt       67.9      65.8      595       762       648       1.907    5.168    4.425      3.032
ss_hot   74.2      72.2      783       936       836       2.126    3.790    3.968      2.719
ff_cold  61.5      58.9      644       803       612       1.697    6.820    4.972      3.407
sf_cold  65.6      62.8      619       794       620       1.907    5.996    4.425      3.032
fs_hot   70.9      69.2      684       832       710       1.907    4.261    4.425      3.032
=======  ========  ========  ========  ========  ========  =======  =======  =========  =========

The model's margin reads 1.7 to 2.8 degrees over ngspice, and its slower edge takes 1.12 to
1.31 times ngspice's settling, so the model errs on the slow side. The confirmation's other
figures, with the margin and settling that ngspice gives with ``Cc`` halved (four units of
10.73 um), are listed below.

=======  ==============  ===============  ==================  ===========  ================
Corner   PSRR from VDD   PSRR from VSS    Least saturation    PM, ``Cc``   Settling, ``Cc``
         1 MHz (dB)      10 kHz (dB)      margin (mV)         halved       halved (ns)
                                                              (deg)
=======  ==============  ===============  ==================  ===========  ================
tt       53.72           54.91            96.2                34.1         719
ss_hot   50.07           51.95            112.9               43.9         640
ff_cold  55.60           57.66            87.6                24.5         862
sf_cold  54.22           56.21            77.4                30.5         714
fs_hot   51.30           53.22            110.4               38.2         677
=======  ==============  ===============  ==================  ===========  ================

With ``Cc`` halved the margin falls under the 55 degree row at every corner, and the step
settles in 640 ns to 862 ns, within the 1000 ns row. The cells and their currents are listed
below. W is the finger width, and the whole width is W times NF.

======================  ================================  ====  ===========  ======  ======  ==  ======
Cell                    Devices                           Type  gm/Id (1/V)  W (um)  L (um)  NF  I (uA)
======================  ================================  ====  ===========  ======  ======  ==  ======
``opamp_pair``          ``xpair`` (a side)                pfet  12           8.31    4       10  4.22
``opamp_pmirror``       reference ``pbias``               pfet  8            0.43    2       16  2.5
                        ``ncas``, ``vab_n``               pfet  8            0.43    2       16  2.5
                        ``tail_d`` (tail source)          pfet  8            0.43    2       54  8.44
``opamp_top``           ``xtop`` (a side)                 pfet  5            5.94    8       4   5.78
``opamp_nmirror``       reference ``IBIAS``               nfet  6            1.75    8       8   5
                        ``pbias``, ``pcas``, ``vab_p``    nfet  6            1.75    8       4   2.5
                        ``fold_m``, ``fold_out`` (sinks)  nfet  6            1.75    8       16  10.0
``opamp_tail_cascode``  ``XM4``                           pfet  12           8.17    0.5     2   8.44
``opamp_pcascode``      ``XM11``, ``XM12``                pfet  12           5.60    0.5     2   5.78
``opamp_ncascode``      ``XM7``, ``XM8``                  nfet  12           2.31    0.5     2   5.78
``opamp_pdiode``        ``XMD1``, ``XMD2``                pfet  10           2.38    1       2   2.5
``opamp_pfloat``        ``XMFP``, ``XMABP``               pfet  10           2.75    1       2   2.89
``opamp_pout``          ``XMPO``                          pfet  10           9.50    1       2   10
``opamp_ndiode``        ``XMD3``, ``XMD4``                nfet  10           1.22    1       2   2.5
``opamp_nfloat``        ``XMFN``, ``XMABN``               nfet  10           1.41    1       2   2.89
``opamp_nout``          ``XMNO``                          nfet  10           4.87    1       2   10
``opamp_pcas``          ``XMB5``                          pfet  -            0.43    2       2   2.5
``opamp_ncas``          ``XMB7``                          nfet  -            0.46    4       2   2.5
``opamp_cc``            ``xcc``, four units               MIM   -            15.25   15.25   4   -
======================  ================================  ====  ===========  ======  ======  ==  ======

The sizes are those of ``netlist/opamp_sizes.spice`` and the currents those of the sizing.
Every group is bound at ``ss_hot``, the PMOS cascode bias diode at ``sf_cold`` and the NMOS
cascode bias diode at ``fs_hot``. The NMOS cascode bias diode is 4 um long so that its two
fingers stay 0.42 um wide. The NMOS mirror's reference takes 8 fingers of 8 um, the 64 um of
its span. Every cell of the table is a form that its primitive accepts, which
``sizing::check_sizes`` confirms.

3. Operating point
==================

``make op`` runs ``bench/op.sp`` once at each corner, with the amplifier as a unity-gain
follower at 1.0 V, a 10 pF load and 5 uA into ``IBIAS``, and writes ``doc/opamp_op.txt`` with
every transistor's region, current, \|Vds\|, \|Vdsat\| and margin. The follower is a DC operating
point only. The figures below are from the run of ``make op`` on the tree of commit 2c2bba6,
whose report is the committed one.

=======  =======  ======  =======  =========  ================  =========================
Corner   VDD (V)  Supply  Output   Folding    VDD stack bottom  Least margin (V)
                  (uA)    devices  nodes (V)  over sink Vdsat
                          (uA)                (V)
=======  =======  ======  =======  =========  ================  =========================
tt       3.3      46.7    9.5      0.35       0.882             0.096 (``xtop``)
ss_hot   3.0      47.2    10.0     0.43       0.733             0.113 (``xtop``)
ff_cold  3.6      46.2    9.0      0.30       1.108             0.088 (``xtop``)
sf_cold  3.0      44.5    7.5      0.32       0.232             0.077 (``xtop``)
fs_hot   3.6      48.8    11.4     0.41       1.613             0.110 (``xtop``)
=======  =======  ======  =======  =========  ================  =========================

The supply column is the current of ``VDD`` plus the 5 uA of ``IBIAS``. At ``tt`` it is
46.7 uA, under the plan's budget of 200 uA, against 47.5 uA by the branch currents of the
sizing. Every transistor that carries current is saturated at every corner, and the least
margin is 77 mV, at the top mirror at ``sf_cold``. The folding sinks keep 141 mV or more. The
output devices carry 7.5 uA to 11.4 uA against the 10 uA of the sizing, because the
translinear loops run at the drawn finger widths. The floating current source does not share
the mirror branch as the sizing assumes: ``XMFN`` carries 5.6 uA to 5.7 uA of it and ``XMFP``
28 nA to 71 nA, in weak inversion, while the class-AB pair in the output branch splits 2.0 uA
to 2.2 uA (``XMABP``) against 3.5 uA to 3.7 uA (``XMABN``). The dummies carry no current.

4. Specification
================

``signoff run signoff/opamp.toml`` runs eight benches at the five corners on the extracted
netlist of the wired amplifier ``opamp`` (section 6), with the resistance and capacitance of its
wires, and the offset row on 30 mismatch samples at ``tt``. The conditions of each bench are
listed below.

============  ===================================================================================
Bench         Conditions
============  ===================================================================================
``ac``        DC gain: open loop, DC bias through the gain-of-2 network over an inductor that is
              open for AC, input at VDD/4, 10 pF; phase margin: loop gain of the gain-of-2
              configuration (100 kOhm, 100 kOhm, 10 pF, input at VDD/4), broken at ``INN`` by
              Middlebrook's double injection in two more copies of the loop, so that ``INN``
              keeps its capacitance on the network; ``follower_margin_deg``: the open-loop
              gain's phase where it falls through 1, with the network's DC load on ``OUT``,
              which a follower does not have, so it is not the follower's margin
``step``      gain of 2 (100 kOhm, 100 kOhm), 1 V input steps about VDD/4 with 1 ns edges, both
              edges in one 2.5 us transient, 0.1 % of the ideal 2 V step, slower edge; the falling
              band is centred on the output just before the fall, so what the rising edge has
              left to settle counts against the falling edge
``psrr``      gain of 2, input at VDD/4, 1 V AC on VDD, 20 log10(2 / abs(vout/vdd))
``psrr_vss``  as ``psrr`` with the 1 V AC on the amplifier's VSS pin alone; the input, the network
              and the load return to the bench's ground, 20 log10(2 / abs(vout/vss))
``swing``     open loop, 100 mV overdrive about 1.0 V, 10 kOhm to VDD/2
``iq``        follower at 1.0 V as a DC operating point only, no resistive load, current of VDD
              plus the 5 uA of ``IBIAS``
``offset``    follower at 1.0 V as a DC operating point only, one operating point a mismatch
              sample, 30 samples at ``tt``
``ac_cm``     as ``ac`` with both inputs at VSS - 0.1 V and at VDD - 1.75 V, the lower resistor
              returned to 2 Vcm - VDD/2 so the output sits at VDD/2
============  ===================================================================================

The figures of each row at each corner on the extracted netlist are given below, with the
worst corner and its margin to the limit, from ``signoff run signoff/opamp.toml`` on the tree of
commit 2c2bba6, whose spec check passed. The ``phase_margin`` row is read on the loop gain of
the gain-of-2 configuration with the network on ``INN``, which crosses 1 at 1.75 MHz to
3.00 MHz. ``psrr_vss_10k`` and ``psrr_vss_1m`` are the project's own stretch rows, with the
limits of the VDD rows, and both are missed at every corner (section 6.4).

===================  ========  ========  ========  ========  ========  ========  ====  ================
Row                  Limit     tt        ss_hot    ff_cold   sf_cold   fs_hot    Unit  Worst (margin)
===================  ========  ========  ========  ========  ========  ========  ====  ================
``dc_gain``          >= 70     96.0      92.6      98.1      96.8      93.1      dB    ss_hot (22.6)
``phase_margin``     >= 55     67.9      73.8      61.7      65.1      71.2      deg   ff_cold (6.7)
``settling``         <= 1000   693.2     883.2     632.2     662.8     757.8     ns    ss_hot (116.8)
``psrr_10k``         >= 60     105.7     94.0      106.7     105.3     100.8     dB    ss_hot (34.0)
``swing_high``       <= 250    128.0     165.4     102.0     108.7     156.3     mV    ss_hot (84.6)
``swing_low``        <= 250    78.9      113.6     60.9      57.8      115.5     mV    fs_hot (134.5)
``quiescent``        <= 250    46.8      47.3      46.2      44.5      48.8      uA    fs_hot (201.2)
``psrr_1m``          >= 30     42.1      36.7      47.3      44.7      38.3      dB    ss_hot (6.7)
``dc_gain_cm_low``   >= 70     99.4      95.8      101.5     99.8      96.4      dB    ss_hot (25.8)
``dc_gain_cm_high``  >= 70     92.8      90.5      94.0      94.6      89.1      dB    fs_hot (19.1)
``psrr_vss_10k``     >= 60     53.9      51.1      56.4      55.1      52.3      dB    ss_hot (-8.9)
``psrr_vss_1m``      >= 30     14.0      11.7      16.3      15.1      12.7      dB    ss_hot (-18.3)
===================  ========  ========  ========  ========  ========  ========  ====  ================

The ``ac`` bench also prints the margin of the open-loop gain where it falls through 1
(``follower_margin_deg``). That gain carries the gain-of-2 network's DC load on ``OUT``, which a
unity-gain follower does not have, so the figure is not the follower's margin and reads above
it. No row holds it. On the extracted netlist it is listed below, from
``signoff sim signoff/opamp.toml ac`` on the tree of commit eb21475.

===================  ========  ========  ========  ========  ========  ====
Figure               tt        ss_hot    ff_cold   sf_cold   fs_hot    Unit
===================  ========  ========  ========  ========  ========  ====
Margin at unity      70.4      75.0      65.8      68.9      71.9      deg
Unity-gain crossing  5.19      3.91      6.65      5.74      4.52      MHz
===================  ========  ========  ========  ========  ========  ====

Every binding row and both rows of the input range are met at every corner on the extracted
netlist. The amplifier draws 46.8 uA at ``tt`` and 48.8 uA at its worst corner, within the
budget of 200 uA. The binding row with the least margin is the phase margin at ``ff_cold``,
and the settling row at ``ss_hot`` keeps 117 ns.

The offset row (a stretch row) reads a sigma of 1.31 mV against 2 mV over 30 mismatch samples
at ``tt`` on the extracted netlist, where each finger draws its own mismatch (sign-off run on
the tree of commit 2c2bba6). The sizing's predictor gives 1.49 mV with one draw a finger, so
the Monte Carlo lies at 0.88 of it, and 5.03 mV with one draw for all fingers of a schematic
instance, as in the Monte Carlo of the schematic. Its budget by group, from ``make sizes`` on
the tree of commit 2c2bba6, is listed below.

=============  ===============
Group          Predictor (mV)
=============  ===============
Input pair     0.93
Folding sinks  0.96
Top mirror     0.66
Total          1.49
=============  ===============

The pair and the sinks carry nearly equal shares, and the top mirror less. The offset target
of the search came from the first four designs below in turn. The first target was the row
itself, and each later one the 2 mV row over the ratio of the Monte Carlo to the predictor
measured on the design before it. The designs are listed with their quiescent current by the
branch currents and their Monte Carlo over 30 samples at ``tt`` on the extracted netlist, each
from the sign-off run on its own tree.

=======  ===========  ===============  ==============  ================  =========
Commit   Target (mV)  Quiescent (uA)   Predicted (mV)  Monte Carlo (mV)  Row
=======  ===========  ===============  ==============  ================  =========
ba5cfd6  2.00         67.5             1.95            2.039             missed
731545d  1.91         40.5             1.83            2.198             missed
4bc027e  1.66         40.5             1.66            2.200             missed
eb8628a  1.51         67.5             1.51            1.470             met
3f3d709  1.51         45.5             1.49            1.672             met
2c2bba6  1.51         47.5             1.49            1.311             met
=======  ===========  ===============  ==============  ================  =========

The ratio of the Monte Carlo to the predictor ran from 0.88 to 1.33 over these designs, inside
the factor of 1.4 that a 30-sample sigma spans (section 5). The designs of commits 3f3d709 and
2c2bba6 differ only in their output devices, and their Monte Carlos, 1.672 mV and 1.311 mV,
show the spread of one set of 30 seeds. The committed design, of commit 2c2bba6, meets the row
by 0.69 mV. The design of commit ba5cfd6 had the
currents of commit eb8628a with 4 um sinks at gm/Id 6 1/V and ``Cc`` of 11.5 um units.

5. Studies
==========

The studies of the plan are kept in ``doc/studies/`` and written by ``make studies``, each with
the commit it ran on, all on the committed sizes. The findings of every study, each from its
run on the tree of commit 2c2bba6, are summarised below.

=================  =============================================================================
Study              Finding
=================  =============================================================================
prediction         the model, which carries its wiring, against ngspice on the schematic
                   without it: the model's margin is 2.6 to 4.2 degrees under ngspice, and
                   its settling (762 ns to 935 ns) 1.13 to 1.41 times ngspice's (568 ns to
                   826 ns); section 2.4 gives the model against the schematic with its wiring
compensation       cascoded Miller to ``fold_out`` gives the best PSRR (87.5 dB at 10 kHz,
                   47.3 dB at 1 MHz at ``ss_hot``) and settles fastest; Miller to both output
                   gates falls to 38.3 degrees at ``tt`` and does not settle within 1200 ns
                   there, and a 27 fF capacitor on the PMOS side costs 5.8 dB to 7.1 dB of
                   PSRR at 10 kHz
halved ``Cc``      the margin falls to 40.5 to 56.4 degrees, under the 55 degree row at four
                   corners, and the step settles faster at every corner (451 ns to 500 ns
                   against 568 ns to 826 ns), so the margin fault is caught and the settling
                   fault is not
sweep of ``Cc``    from 0.2 pF to the committed 1.907 pF at the five corners; at 0.5 pF and
                   below the margin falls to 26.1 degrees or less and the step settles within
                   1000 ns at three corners at most, 1.430 pF keeps 56.4 degrees at ``ff_cold``
                   and settles in 510 ns to 589 ns, and 1.907 pF keeps 65.7 degrees and
                   settles in 568 ns to 826 ns
supply rejection   on the extracted netlist PSRR from VDD at ``tt`` is 12.65 dB above the
                   schematic's at 10 kHz (105.75 against 93.10 dB) and 10.52 dB under it at
                   1 MHz; rail shields on the four nodes of the adding sign lose 0.04 dB at
                   10 kHz at ``tt``, gain 1.92 dB at ``ss_hot`` and cost 0.86 degrees at
                   ``ff_cold``; shared supply trunks change no figure by 0.01 dB; the output
                   stage beside the input pair loses 0.87 dB at ``tt`` and gains 2.33 dB at
                   ``ss_hot``; the straps of ``fold_m`` and ``vab_p`` side by side lose
                   23.82 dB; PSRR from VSS moves by 0.34 dB at most across the variants
allowances         the extracted netlist loses 2.97 to 4.00 degrees of phase margin and
                   21.0 ns to 64.5 ns of settling against the schematic; against the
                   schematic with the model's wiring it keeps 1.62 to 2.70 degrees more and
                   settles 20.0 ns to 48.0 ns slower
offset budget      the pair (0.93 mV), the folding sinks (0.92 mV) and the top mirror
                   (0.67 mV) carry 98.4 % of the variance, 1.48 mV in all against 1.31 mV
                   from the Monte Carlo of the extracted netlist and 1.49 mV from the sizing's
                   predictor
=================  =============================================================================

The allowance study also measures the wiring of the model's nodes on the extracted layout of
the committed sizes, and ``sizing/design.tcl`` holds those figures (section 2.2). They are
listed below.

============  ======================
Node          Wiring
============  ======================
``fold_out``  273.1 fF, 0.607 fF/um
``fold_m``    160.2 fF
``tail``      295.0 fF, 0.3416 fF/um2
``INN``       48.4 fF, 0.0560 fF/um2
``gp``        57.5 fF
``gn``        58.9 fF
``m_top``     83.1 fF
============  ======================

Study: supply rejection of the floorplan is written by ``sizing/supply_study.tcl``, the second
command of ``make studies``, here on the tree of commit 2c2bba6. Each variant is a patch in
``doc/studies/`` that the script applies to a copy of the project's tracked files. The copy's
layout is remade with ``make layout`` and its extracted netlist run by ``signoff sim`` at
``tt``, ``ss_hot`` and ``ff_cold``. Its figures are listed below, in dB and degrees, with the
schematic's. Variant (c) drops ``OUT`` to the bottom plate's strap 40.5 um from the strap's
centre, half the 72.92 um array and 4 um beyond it.

====================  =========  ========  =========  ========  ===========  ==========  ===========
Variant               VDD 10k    VDD 1M    VSS 10k    VSS 1M    VDD 10k      VDD 1M      PM
                      ``tt``     ``tt``    ``tt``     ``tt``    ``ss_hot``   ``ss_hot``  ``ff_cold``
====================  =========  ========  =========  ========  ===========  ==========  ===========
layout                105.75     42.08     53.88      14.02     94.00        36.67       61.66
(a) rail shields      105.71     42.28     53.86      13.98     95.92        36.86       60.80
(b) shared trunks     105.75     42.08     53.88      14.02     94.00        36.67       61.66
(c) output by pair    104.88     42.05     53.89      14.03     96.33        36.70       61.70
(d) straps together   81.93      39.17     54.22      14.36     78.97        34.72       61.62
schematic             93.10      52.60     54.32      14.49     87.52        47.31       65.66
====================  =========  ========  =========  ========  ===========  ==========  ===========

The layout's difference from the schematic rests on cancelling terms. With each group of
capacitors removed in turn from the layout's extracted netlist, the largest shares of the
supply gain at 10 kHz at ``tt`` are ``fold_out`` to ``vab_p`` (38.17 fF, -2.682), ``gp`` to
VSS (20.18 fF, +1.464), ``m_top`` to VSS (16.51 fF, -1.196) and ``fold_m`` to VDD (14.74 fF,
+1.037). A positive share adds to the supply gain. The change in supply gain with ``fold_out``
to ``vab_p`` removed is 7.906e-5, against 2 omega C / gm1 = 7.990e-5 by hand (gm1 = 60.027 uS
of one side of the pair), 1.1 % apart. The schematic's PSRR from VSS is 54.32 dB at 10 kHz at
``tt``.

The input offset is set by threshold mismatch. Study: input offset budget measures each
active device's gain to the input in ngspice, with a source in series with its gate in the
follower at 1.0 V at ``tt``, and takes one mismatch draw a finger, the kit's coefficient
(8.2 mV um for the NMOS and 12 mV um for the PMOS device) over the square root of the device's
whole gate area. Its budget by group is listed below against the sizing script's predictor,
which refers the pair, the folding sinks and the top mirror to the input by their
transconductance over the pair's from the tables (study on the tree of commit 2c2bba6).

================  ============  ==========  ==============
Group             Gain          Sigma (mV)  Predictor (mV)
================  ============  ==========  ==============
Input pair        1.000         0.93        0.93
Folding sinks     1.19          0.92        0.96
Top mirror        0.545         0.67        0.66
Cascodes          under 0.024   0.18        -
Other devices     under 0.004   0.01        -
Total                           1.48        1.49
================  ============  ==========  ==============

The Monte Carlo of the extracted netlist gives 1.31 mV over 30 samples in the same study, so
the predictor lies at 1.140 of it, inside the factor of 1.4 that a 30-sample sigma spans, and
the study checks that bound. The study's own sum lies at 1.130 of it, and the cascodes, which
the predictor leaves out, carry 0.18 mV. The sinks' gain of 1.188 lies 4.4 % under gm of a sink
over gm of a pair side, 1.243, within the study's 10 %. With one draw for all fingers of a
schematic instance, as in the Monte Carlo of the schematic, the predictor gives 5.03 mV. On the least-current
design (study on the tree of commit f099c4e) the sinks and the top mirror had gains of 4.53
and 3.35, and the three groups carried 20.40 mV, 17.89 mV and 17.11 mV, 32.10 mV in all
against 37.34 mV from its Monte Carlo. The resized amplifier reaches the row by lowering those
gains with long devices at a low gm/Id and a pair at a higher gm/Id, and by adding gate area.

6. Layout
=========

6.1 Group cells
---------------

``layout/amplifier.tcl`` reads ``netlist/opamp_sizes.spice`` and draws every group with its
Locant procedure, so the script paints no device. A size that a procedure refuses stops the
build with that procedure's message and leaves no cell. ``make`` runs it through
``layout/build_amplifier.tcl``, which checks every cell with Magic's full DRC. Each group cell
is a cell of ``signoff/opamp.toml`` under its subcircuit's name, with ``netlist/opamp.spice`` as
its schematic. In the sign-off run on the tree of commit 2c2bba6 all 16 passed drc, lvs and
pex. Their areas are listed below, from that run.

======================  ============================================================  ==========
Cell                    Call                                                          Area (um2)
======================  ============================================================  ==========
``opamp_nmirror``       ``mirror -type n -fingers 8 -mult {0.5 0.5 0.5 2 2}``         3991.1
``opamp_pmirror``       ``mirror -type p -fingers 16 -mult {1 1 3.375}``              1487.6
``opamp_pair``          ``diff_pair -type p -fingers 10 -mult 1``                     1294.0
``opamp_top``           ``diff_pair -type p -fingers 4 -mult 1``                      938.2
``opamp_tail_cascode``  ``device -type p -fingers 2 -body B``                         70.3
``opamp_pcascode``      ``device -type p -fingers 2 -body B``                         55.7
``opamp_ncascode``      ``device -type n -fingers 2 -body B``                         34.0
``opamp_pcas``          ``device -type p -fingers 2``                                 53.6
``opamp_ncas``          ``device -type n -fingers 2``                                 85.2
``opamp_pdiode``        ``device -type p -fingers 2``                                 50.3
``opamp_ndiode``        ``device -type n -fingers 2 -body B``                         38.3
``opamp_pfloat``        ``device -type p -fingers 2``                                 53.2
``opamp_nfloat``        ``device -type n -fingers 2 -body B``                         39.8
``opamp_pout``          ``device -type p -fingers 2``                                 105.2
``opamp_nout``          ``device -type n -fingers 2``                                 65.6
``opamp_cc``            ``cap_array -fingers 4 -mult 4 -dummy_ring 1 -assign {A 4}``  4936.7
======================  ============================================================  ==========

The widths and lengths of each call are those of section 2.4.

6.2 Floorplan
-------------

The cell ``opamp_floorplan`` places the rows of the plan from north to south inside the block's
p+ ring and n-well moat, each row with its own rings, centred on the widest. It is built by
``make`` and is DRC clean in Magic. The test ``amplifier_floorplan_clean_in_kit_deck`` also
runs the kit's KLayout deck on it through ``signoff``, because Magic's DRC does not see the HVI
layer that Magic writes into the GDS. The rows are listed below, each row's cells from west to
east.

===  ============================================  ===========================================  ================
Row  Cells, west to east                           Rings                                        Size (um)
===  ============================================  ===========================================  ================
1    ``xpair``                                     n+ ring, p+ ring and n-well moat, one call   106.69 x 23.11
2    ``XMD4``, ``XMD3``, ``XMB7``, ``XMFN``,       p+ ring and deep n-well moat                 521.28 x 15.12
     ``XM7``, ``XMABN``, ``XM8``, ``xnmirror``
3    ``XMD2``, ``XMD1``, ``XMB5``, ``xtop``,       p+ ring alone, each cell with its own well   406.80 x 15.28
     ``XM11``, ``XMFP``, ``XM4``, ``XM12``,        and n+ taps, wells 2.0 um apart
     ``XMABP``, ``xpmirror``
4    ``xcc``                                       none; nothing else on met3 or met4 over it   72.92 x 67.70
5    ``XMPO``, ``XMNO``                            an n+ ring and a p+ ring, one each           23.34 x 17.27
===  ============================================  ===========================================  ================

The sizes are width by height, from ``make`` on the tree of commit 2c2bba6. The block is
531.62 um by 201.82 um, 107292 um2 (``opamp.area_um2`` of the sign-off run on the tree of
commit 2c2bba6). The tail cascode ``XM4``, whose well is on ``VDD``, sits in row 3 outside the
pair's rings. The NMOS cells of row 2 stand 1.1 um apart, so their thick-oxide taps keep HVI
0.7 um apart. The PMOS cells of row 3 and the two ring cells of row 5 stand 2.0 um apart, so
wells on ``VDD``, ``sd1``, ``m_top`` and ``gp`` keep nwell.8.

Any row can be the widest, since the rows are sized from the sizes file. The block's moat keeps
2.0 um (nwell.8) from every n-well inside it and 4.5 um (nwell.7) from the deep n-well of row 2.
With row 2 the widest, the block's rings therefore stand 2.1 um further out on every side, as
they do for the committed sizes, whose NMOS row is the widest. The tests
``floorplan_*_row_widest_is_clean`` draw the floorplan from sizes files of ``tests/cases`` in
which rows 1, 2, 4 and 5 are each the widest, and the top cell too for rows 1, 2 and 5. With
row 4 the widest the top cell cannot be wired yet, because the first stage's VDD trunk falls on
the space kept clear round the cap array (listed in ``tests/misses``).

The devices on the output gates ``gp`` and ``gn`` (``XM8``, ``XMABN``, ``XM12``, ``XMABP``) stand
at the inner ends of rows 2 and 3, next to the bias mirrors, so their wires down to row 5 are
short (section 6.4).

Each channel between two rows is sized from the signal nets that cross it. It has one track of
1.0 um for each such net, two supply branches of 3.0 um (a 2 um trunk and 1 um of space) and
2.0 um between the wells of the rows. The nets are counted from the rows of every terminal of
subcircuit ``opamp`` and the pins of each edge.

=============  ===========  =======================================================================
Channel under  Width (um)   Nets that cross it
=============  ===========  =======================================================================
row 1          12.00        ``IBIAS``, ``fold_m``, ``fold_out``, ``tail``
row 2          19.00        ``fold_out``, ``gn``, ``gp``, ``m_bot``, ``m_top``, ``ncas``, ``pbias``,
                            ``pcas``, ``tail``, ``vab_n``, ``vab_p``
row 3          11.00        ``fold_out``, ``gn``, ``gp``
row 4          11.00        ``OUT``, ``gn``, ``gp``
=============  ===========  =======================================================================

6.3 Wiring
----------

``amplifier::top`` places the floorplan in the top cell ``opamp`` and draws every net of
subcircuit ``opamp`` with ``locant::wire``. Each connection is named in the tables of
``layout/amplifier.tcl``: the signal nets with their channels and terminals, the three north
pins, the supply branches and the output stage's supply. The group cells use met1 and met2
only, so the top cell's wires run on met3 along the channels (tracks) and on met4 across them
(drops from a track to a port, with a via stack at the port). Every drop is planned before any
is drawn, those with the least room first. A drop takes the free place nearest its port's
centre, or the offset that the table gives, and keeps 0.3 um (met3.2 and met4.2) from the wires
of other nets. Two via pads of one net either are one pad or keep that space too, so their vias
never come closer than via2.2 or via3.2 allow. Ports whose labels stand one above another in a
1 um column (the pair's drains, source and gates, the top mirror's, and the ring pads) are first
run along their own met2 strap to a place of their own. A connection that names one port on two
nets is refused before the top cell is begun, and a wire that would touch another net is refused
by ``locant::wire`` before it is drawn. Met3 and met4 keep 1 um off the plates of ``xcc``, which
only its own top-plate drop from ``fold_out`` and its bottom-plate drop from ``OUT`` reach.

The tracks of each channel, from north to south, are listed below. A supply branch is 2.0 um
of met3 in a 3.0 um slot, and a signal track 0.3 um in a 1.0 um slot, centred in the channel.
Every signal wire is 0.3 um wide, on 0.52 um via pads. ``gn`` and ``gp`` have a track under row
2 for their row 2 and row 3 terminals and one under row 4 for the output devices, joined by a
met4 riser beside the cap array, ``gn`` on its east side and ``gp`` on its west side. The
channels keep the widths of section 6.2, and the build checks that each channel holds its
tracks.

=============  ===========================================================================
Channel under  Tracks, north to south
=============  ===========================================================================
row 1          ``VSS``, ``VDD``, ``fold_m``
row 2          ``VDD``, ``VSS``, ``sn1``, ``vab_n``, ``ncas``, ``fold_out``, ``tail``,
               ``m_bot``, ``gn``, ``pbias``, ``gp``, ``vab_p``, ``m_top``, ``pcas``
row 3          ``tail_d``, ``top_m``, ``top_out``, ``sd1``, ``VSS``, ``VDD``
row 4          ``gn``, ``gp``, ``OUT``
=============  ===========================================================================

The supplies are star-routed as section 4.4 of Locant architecture sets out. The ``VDD`` pin
(met4) stands on the south edge west of the output stage and the ``VSS`` pin (met3) east of it.
From each pin one trunk feeds the output stage alone: a 2 um met4 trunk up to the source and n+
ring of ``XMPO``, and a 2 um met3 trunk up to the source and p+ ring of ``XMNO``. A second trunk
from each pin feeds the first stage and bias: ``VDD`` on 2 um of met4 along the south edge and
up the west edge, ``VSS`` on 2 um of met3 along the south edge and up the east edge, each with a
2 um met3 branch into the channels under rows 1, 2 and 3. The two trunks of a net meet only at
its pin. The block's own p+ ring and n-well moat are tied at the pins on met2 straps of their
own. Every substrate tap (the block's p+ ring, the p+ rings of rows 1, 3 and 5) and the isolated
p-well of row 2 reach ``VSS`` in metal. ``INP``, ``INN`` and ``IBIAS`` are met4 pins on the
north edge, and ``OUT`` a met4 pin on the south edge between the rings of row 5. ``tail`` is
labelled on its met3 track, so the guard-ring rule can trace the pair's n+ ring to it.

The NMOS bias mirror ``xnmirror`` brings its outputs out on met2 straps side by side.
``fold_m`` is on its fifth output, whose strap stands beside the source strap on ``VSS``, and
``fold_out`` on its fourth, beside ``vab_p`` on the third. ``fold_m`` adds to the supply gain
through its capacitance to a node that follows VDD, while ``fold_out`` subtracts, so ``fold_m``
is kept away from ``vab_p``. With the straps as first drawn (``fold_m`` on the fourth output,
beside ``vab_p``) PSRR from VDD at 10 kHz at ``tt`` is 23.82 dB lower (variant (d) of Study:
supply rejection of the floorplan, run on the tree of commit 2c2bba6), and it was 10.09 dB lower
on the least-current design (run on the tree of commit d1805ba).

A rail shield is a strip of the rail that a node follows, one layer below the node's track or
riser, the wire's width plus 0.3 um on each side: ``amplifier::shield_track`` draws it on met2
under a met3 track, run from the rail's trunk past the track's far end, and
``amplifier::shield_riser`` on met3 under a met4 riser, on each stretch that keeps 0.3 um from
met3 of other nets and meets met3 of the rail, which ties it. Each is a ``locant::wire`` of the
rail's net, named in the table ``shields`` of ``layout/amplifier.tcl``. The table is empty: no
shield is adopted. Variant (a) of the study (run on the tree of commit 2c2bba6) shields ``gp``
(its tracks under rows 2 and 4 and its riser), ``top_out``, ``m_bot`` and ``fold_m``, the nodes
of the adding sign. It loses 0.04 dB of PSRR from VDD at 10 kHz at ``tt``, gains 1.92 dB at
``ss_hot`` and costs 0.86 degrees of phase margin at ``ff_cold``, the binding row with the least
margin. On the least-current design it gained 1.93 dB for 1.39 degrees (run on the tree of
commit d1805ba). The VDD row at 10 kHz keeps 34.0 dB over its limit at ``ss_hot`` without
shields (section 4). ``m_top`` and
``top_m``, which subtract, are never shielded.

In the CI run of commit eab2c22 on two cores, drawing every group cell, the floorplan and the
wired top cell took 0.85 s, 1.04 s and 1.15 s in three rounds of one Magic session, against a
goal of 5 s for the group cells and the floorplan. Magic's DRC of the cells takes most of the
build's time.

6.4 The amplifier after extraction
----------------------------------

``opamp`` passes drc, lvs and pex in ``signoff run signoff/opamp.toml``, with every group cell,
and the benches of section 4 run on its extracted netlist with wire resistance and capacitance.
The amplifier of the committed sizes meets every binding row at the five corners after
extraction (sign-off run on the tree of commit 2c2bba6), with 61.7 degrees of margin at
``ff_cold``, 3.7 degrees over the 58 degrees that the sizing sets for the extracted amplifier.
Against the figures that ngspice gave on the schematic with the model's wiring (section 2.4), it
keeps 1.6 to 2.7 degrees more margin and settles 20 ns to 48 ns slower. The settling target
sets aside the largest of these, 48 ns at ``fs_hot`` (section 2.3), and the settling row keeps
117 ns at ``ss_hot``. Against the schematic without
wiring it loses 3.0 to 4.0 degrees and 21 ns to 64 ns of settling (ngspice figures of Study:
prediction of the sizing model, on the tree of commit 2c2bba6).

Phase margins from runs before commit d172577, those of the record below among them, are of
half the open-loop gain with ``INN`` held at AC ground, not of the loop that the amplifier
closes. The rest of this section is the record of the least-current design of commit 94be0d1,
whose layout set the order of the rows and the straps. The capacitance on the nets that matter,
summed by ``layout/net_capacitance.py`` over every capacitor of the extracted netlist with one
end on the net (its own wires, those inside the group cells and the coupling to other nets), is
listed below from the CI run of commit ac9c3d4.

============  ===========  ====================================================================
Net           Capacitance  What it loads
============  ===========  ====================================================================
``fold_out``  56.3 fF      the folding node that ``Cc`` returns to (0.140 pF)
``OUT``       36.1 fF      the output, beside the 10 pF load
``gp``        29.9 fF      the gate of the output PMOS
``gn``        28.3 fF      the gate of the output NMOS
============  ===========  ====================================================================

That design met every binding row at the five corners after extraction (CI run of commit
ac9c3d4). It lost 7.8 to 8.8 degrees of phase margin against the schematic of the same sizes,
and kept 4.4 degrees over the 55 degree row at ``ff_cold``. Study: allowances for wiring
measured the same losses (7.80 to 8.80 degrees, and 49.0 ns to 127.5 ns of settling, on the tree
of commit 30fe06c), and the sizing's targets then took the largest of each. The capacitance on
``gp`` weighed most. In the first wired placement, with both bias mirrors at the west ends of
their rows and 0.5 um signal wires, ``gp`` carried 43.9 fF and the margin at ``ff_cold`` was
55.7 degrees. The order of section 6.2 brought ``gp`` to 31.9 fF and the margin to 58.7 degrees
(CI run of commit 5772ff4), and 0.3 um signal wires to 30.0 fF and 59.3 degrees (CI run of
commit eab2c22). The first placement's figures come from a sign-off run on this machine of a
tree that was not committed. Settling grew by 48 ns to 128 ns against the schematic, still
inside its row. The offset's sigma on the extracted netlist, where each finger draws its own
mismatch, was 37.3 mV (CI run of commit ac9c3d4), against the 31.9 mV that section 4 gives
for one draw a finger.

Supply rejection was the layout's largest loss. In the CI run of commit eab2c22, PSRR from VDD
at 10 kHz fell by 9.8 dB to 11.0 dB against the schematic, 74.3 dB against 85.0 dB at ``tt``.
Its cause was the capacitance from ``gp`` to VSS, 11.9 fF: ``gp`` follows VDD, so its
capacitance to a node that does not draws a supply current that the first stage supplies, while
its capacitance to VDD costs nothing. The same holds with the sign of each node's path to the
output: capacitance to a node that does not follow VDD adds to the supply gain on ``gp``,
``fold_m``, ``top_out`` and ``m_bot``, and subtracts on ``m_top``, ``gn``, ``fold_out`` and
``top_m``, which the top mirror returns inverted. The first wired layout also ran the strap of
``fold_m`` beside that of ``vab_p`` inside the NMOS bias mirror (6.0 fF). With ``fold_m`` moved
beside the mirror's source strap (section 6.3), the loss at 10 kHz at ``tt`` is 0.57 dB (84.39
dB against 84.96 dB), and it rests on cancelling terms: the shares of ``gp`` to VSS (+2.230 of
the supply gain), ``m_top`` to VSS (-1.734) and ``fold_out`` to ``vab_p`` (-1.149), from Study:
supply rejection of the floorplan as run on the tree of commit d1805ba. The n-well of
``XMABP``, tied to ``gp``, is 5.85 fF of the 11.93 fF from ``gp`` to VSS, and carries +1.094 of
the supply gain.

PSRR from VDD and from VSS at the five corners is listed below, before (CI run of commit
eab2c22) and after the strap of ``fold_m`` was moved (CI run of commit ac9c3d4), in dB.

=============  ======  ========  ========  ========  ========  ========
Figure         Run     tt        ss_hot    ff_cold   sf_cold   fs_hot
=============  ======  ========  ========  ========  ========  ========
VDD, 10 kHz    before  74.29     72.04     76.09     75.55     72.77
VDD, 10 kHz    after   84.39     81.42     86.53     83.03     82.79
VDD, 1 MHz     before  34.18     32.04     35.95     35.48     32.58
VDD, 1 MHz     after   43.42     39.82     46.16     45.26     41.00
VSS, 10 kHz    before  55.17     52.08     58.07     56.18     53.85
VSS, 10 kHz    after   54.52     51.51     57.32     55.53     53.20
VSS, 1 MHz     before  15.23     12.44     18.02     16.23     13.93
VSS, 1 MHz     after   14.58     11.87     17.27     15.59     13.28
=============  ======  ========  ========  ========  ========  ========

The "before" rows from VSS come from a sign-off run on this machine of the layout of commit
54adc3d (as drawn since commit a73a860) with the ``psrr_vss`` bench of commit 0cb2574, and
those from VDD from the same run, which agrees with the CI run of commit eab2c22 to 0.05 dB.
Variant (d) of Study: supply rejection of the floorplan, which draws the old straps again, gave
the same figures at ``tt`` and ``ss_hot`` in its run on the tree of commit d1805ba.
PSRR from VSS follows gm1 / (omega Cc), because ``Cc`` returns to ``fold_out``, which follows
VSS: 55.82 dB at 10 kHz at ``tt`` by hand (gm1 = 5.349 uS, Cc = 0.1378 pF), 55.70 dB on the
schematic and 54.52 dB after extraction. On that design both VSS rows were missed at every
corner, 8.5 dB short at 10 kHz at ``ss_hot``. The first pass of the search holds
20 log10(GBW / 10 kHz) to the row at 10 kHz (section 2.3), but none of its candidates keeps the
margin of the loop with the pole of ``INN``. The committed amplifier reads 51.1 dB to 56.4 dB at
10 kHz and 11.7 dB to 16.3 dB at 1 MHz after extraction (section 4), and both rows stand in
``signoff/pending``.

6.5 Guard-ring rule and faults
------------------------------

``make check-guard CELL=opamp`` runs the rule of the plan on ``build/gds/opamp.gds`` round the
instance of ``opamp_pair``, with the n+ ring on ``tail``, the p+ ring on ``VSS`` and the moat on
``VDD``, and passes. The three faults of ``signoff/opamp.toml`` are planted in copies of the
project and rebuilt with ``make layout``, and their verdicts in the sign-off run on the tree of
commit 2c2bba6 are listed below.

================================  ===============================================  ====================================
Fault                             Patch                                            Verdict
================================  ===============================================  ====================================
``input_guard_ring_removed``      leaves the pair's ring call and its straps to    caught: the copy builds and the rule
                                  ``tail``, ``VSS`` and ``VDD`` out of the layout  prints ``guard_ring: FAIL``
                                  script; the block's rings stay
``compensation_halved_margin``    gives every unit of ``Cc``, dummies included,    caught: 29.8 to 47.7 degrees
                                  the side of half its MIM estimate on the 5 nm    against 61.7 to 73.8 degrees with
                                  grid (15.25 um to 10.73 um), worked out in the   the whole ``Cc``
                                  schematic and in the layout script from
                                  whatever the sizes file holds
``compensation_halved_settling``  the same patch                                   not caught: the step settles in
                                                                                   576 ns to 729 ns, inside the
                                                                                   1000 ns row, against 632 ns to
                                                                                   883 ns with the whole ``Cc``
================================  ===============================================  ====================================

The patch leaves the sizes file alone, and ``tests/compensation_fault.test.tcl`` applies it to a
sizes file of 6.25 um units as well.

Halving ``Cc`` takes the margin under the 55 degree row at every corner, so the margin fault is
caught. The step stays inside the 1000 ns row, so the settling fault is not caught. The
``faults`` check of the sign-off run fails on it, because no item of ``spec:settling`` went from
pass to fail, and the fault stands in ``signoff/pending``. The step of this design is mostly
slewing. The model's falling edge slews at 2.72 V/us to 3.41 V/us (section 2.4), so slewing alone
takes 587 ns to 736 ns of the 2 V step, and halving ``Cc`` doubles the slew rate. With ``Cc``
halved the amplifier therefore settles faster at four corners and slower only at ``ff_cold``,
where the halved margin is lowest. The figures with ``Cc`` halved in the same sign-off run are
listed below, and those with the whole ``Cc`` are in section 4.

=======  ==========  =============
Corner   PM (deg)    Settling (ns)
=======  ==========  =============
tt       38.6        648.2
ss_hot   47.7        576.2
ff_cold  29.8        729.2
sf_cold  35.1        650.7
fs_hot   42.6        613.2
=======  ==========  =============

A fault's copy is built with ``make layout``, which draws only the amplifier and its group
cells (``make cells`` draws the 33 primitive test cells), so a fault costs its build, its
extraction and its benches. Narrowing the build alone gained little, because the benches take
most of the time: on two cores the ``faults`` check took 610 s in the CI run of commit eab2c22
and 596 s in that of commit 4c63788, whose faults build only the amplifier. The benches of the
amplifier now solve with KLU, which gives the figures of ngspice's default solver: the step
bench at ``tt`` on the extracted netlist of commit ef671ba reads 542.75 ns with either, in 35 s
against 120 s, one run each on one core. With KLU the ``faults`` check took 205 s and the
``spec`` check 223 s (against 540 s in that of commit 4c63788) in the CI run of commit ac9c3d4.
The runs of commits 4c63788 and ac9c3d4 were each pinned to two cores of this machine
(``taskset``) while other jobs ran on its other cores. No fault, corner or sample was removed.

7. Checks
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
``sizing_binding_takes_wider_demand``,    two corners with unequal demands, both orders, and no
``sizing_binding_refuses_no_corner``      corner refused
``sizing_group_meets_gm_id_everywhere``   the pair's width giving at least its gm/Id at every
                                          corner
``sizing_missing_table_fails``,           a missing and a garbled table, and a value outside a
``sizing_garbled_table_fails``,           table, stop the script
``sizing_value_outside_table_fails``
``sizing_*_um_refused``                   a group at 3 um and at 7.995 um, and a diode at 6 um,
                                          refused before any table is read
``sizing_*_um_accepted``                  a group at 8 um and one at 20 um sized
``sizing_lengths_*``                      a missing or garbled ``TABLE_LENGTHS`` fails
``sizing_tabled_lengths_match_table``     a table for every device, corner and tabled length,
``_files``                                and none at another length
``op_supply_matches_device_sum``          the supply figure against the sum of the currents of
                                          the devices on VDD
``op_worst_*``, ``op_budget_limit``,      least margin in both orders, budget just past, and
``op_region_classes``                     the region of a device that is off, in triode, just
                                          saturated and in weak inversion
``bench_step_*``                          settling of single-pole models against tau ln(1000),
                                          either side of 1000 ns, the slower of unequal edges
                                          in both orders, and models that never settle
``bench_ac_two_pole``                     phase margin, and the margin of the open-loop gain
                                          at unity, of a two-pole model against the analytic
                                          margins, 1 degree
``bench_ac_input_capacitance``            the same model with 5 pF on each input, so that the
                                          loop broken at ``INN`` holds the pole of ``INN`` on
                                          the network's 50 kOhm, against 33.2 degrees at
                                          384 kHz by hand, 1 degree and 2 % of crossover
``bench_psrr_flat_supply_gain``           PSRR of a known supply gain, 0.5 dB
``bench_psrr_vss_*``                      PSRR from VSS of behavioural cases just inside and
                                          just past each limit, 0.02 dB; each bench reading its
                                          own supply alone; the load, the network or the input
                                          returned to VSS missing the hand figure; a figure
                                          missing; no VSS path refused; and the schematic at
                                          ``tt`` against gm1 / (omega Cc), 2 dB
``bench_swing_clamped``                   headroom of an output that clips at known levels,
                                          5 mV
``bench_iq_ideal``,                       the supply current of 33 kOhm across the supply, the
``bench_offset_reads_model_offset``,      offset of a 1.5 mV model and both input levels of a
``bench_ac_cm_ideal``                     gain of 1e5, against hand figures
``bench_figures_*``                       a bench that does not print a figure fails
``model_single_pole_settles_in_tau``      the model's settling of one pole against
``_ln_1000``                              tau ln(1000), 1 %, and slewing against a hand figure
``model_slewing_shifts_the_response``     a single pole slewing at 1 V/us against its ramp and
                                          tau ln(50) after it, 2 %
``model_two_pole_overshoot``              overshoot of a loop of damping 0.4, 1 %
``model_loop_margin_against_cascade``     the model's loop broken at ``INN`` against half the
                                          open-loop gain times the pole of ``INN`` on 50 kOhm,
                                          0.5 degrees and 2 % of crossover, at ``tt`` and
                                          ``ff_cold``, and the margin with ``INN`` held at AC
                                          ground at least 5 degrees higher
``model_phase_margin_against_ngspice``    the model's margin of the committed amplifier against
                                          the ``ac`` bench at ``tt`` on the schematic with the
                                          model's wiring, 3 degrees
``model_search_picks_lower_current``      the lower-current of two feasible candidates, given
``_in_both_orders``                       in both orders
``model_search_offset_row_comes_before``  with the offset row held, a candidate just over the
``_current``                              target refused before the model, and one just under
                                          it passed
``model_search_offset_pass_skips_lower``  a set of less current whose least offset misses the
``_current``                              target skipped in the first pass, given in both
                                          orders
``model_search_areas_smallest_first``,    the gate areas of one set that meet the estimate,
``model_search_least_picks_in_both``      smallest first and none left out, and the least
``_orders``                               offset and least area of written estimates in both
                                          orders
``model_offset_estimate_against``         the offset estimate before rounding against the
``_predictor``                            predictor on the drawn sizes, 10 %
``model_confirmation_run_limit``          the 300-run limit of the ngspice confirmations, one
                                          refused from 256 runs and one run from 255
``model_refuses_just_past_targets``       settling and margin just past and just inside
``sizing_rounding_between_counts``        a tail of 27.5 units refused as it stands, rounded
                                          down to the committed 27 meeting every target,
                                          rounded up slowing the model's falling edge at
                                          ``ss_hot`` past the settling target
``model_speed_*``                         gain-bandwidth and slew rates of a written case and
                                          of the weak-inversion pair of review finding 28 by
                                          hand, the falling edge's current in both orders, and
                                          bad input refused
``model_long_*``                          a 20 um top mirror loading its gate node within 25 %
                                          of 2/3 Cox W L, its pole inside the loop's crossover
                                          at ``tt``, and 8 um sinks loading the folding nodes
                                          by drain width alone, the straps taken out
``tables_cdd_matches_drain_admittance``   ``cdd_w`` against the drain admittance at 1 kHz, 2 %,
                                          at L = 1 um and 20 um
``sizing_sinks_odd_units_fail``,          odd sink counts, the reference of each bias mirror
``sizing_mirror_reference_fingers``,      against the rule, and a span of exactly the
``sizing_mirror_reference_span``          reference's fingers times L and one just under it
``sizing_cc_*``                           the ``Cc`` pick: unequal settling in both orders,
                                          margins either side of the target, a tie, a refused
                                          side
``model_screen_*``                        each screen of a ``Cc`` side just past and just
                                          inside: the slower edge's slewing, the top mirror's
                                          pole against the crossover, and the rejection of VSS
                                          with and without its row
``model_halved_side_by_hand``             the halved side of 4.00 um units (2.775 um) by hand,
                                          and half the capacitance at 4.0 um, 9.5 um and
                                          12.0 um, 0.5 %
``model_least_saturation_in_both``        the least saturation margin in both orders with a
``_orders``,                              dummy left out, no device carrying current refused,
``model_saturation_limit_of``             and the 50 mV limit just past and just inside
``_confirmation``
``model_stretch_limits_of_each_pass``     the stretch rows of each pass with the layout's
                                          losses
``model_candidate_netlist_carries``       the candidate's netlist holding the model's wiring in
``_wiring``                               subcircuit ``opamp``, and a schematic without it
                                          refused
``model_mirror_length_and_pair_area``     the NMOS mirror's row (449.82 um) by hand and against
``_by_hand``                              the drawn cell, 2 %, and the pair's row (863.575 um2)
                                          by hand, with the wiring they give
``model_committed_refuses_missing``       a sizes header that names no gate area or a garbled
``_areas``,                               one, and a schematic without subcircuit ``opamp`` for
``model_op_devices_refuse_missing``       the operating point, refused
``_subcircuit``
``amplifier_*``                           a refused size stops the layout with the procedure's
                                          message and leaves no cell, the mirrors' calls from
                                          the sizes, the channel nets of a written case, and
                                          the floorplan in the kit's deck
``amplifier_wire_*``                      the wiring plan: a wire of another net 300 nm away
                                          free and 295 nm away taken, a wire of the same net
                                          touching or apart, two pads of one net one or apart,
                                          the nearest free place with the blocker on either
                                          side in turn, no free place, an overfull channel, a
                                          garbled terminal, and a port named on two nets
                                          refused before the top cell is begun
``amplifier_guard_*``                     the rings that ``make check-guard CELL=opamp``
                                          passes, the built amplifier passing, and planted
                                          copies of it failing: the pair's n+ ring removed, its
                                          moat cut by one grid step, its p+ ring cut from
                                          ``VSS`` and strapped to ``tail``, and all its rings
                                          removed with the block's rings present
``amplifier_shield_*``                    a rail shield under a track run from its trunk, one
                                          under a riser tied only on the stretch that meets its
                                          rail, a shield 0.3 um from another net, and a riser
                                          that no metal of its rail can tie refused
``supply_share_*``                        the rail table of a written netlist against sums by
                                          hand, groups of net and rail or of two nets, shares
                                          of a written circuit against hand figures with the
                                          groups in both orders, and a garbled line, a missing
                                          file, an unknown net and a failed run refused
``supply_study_*``                        the figures that ``signoff sim`` prints, complete,
                                          garbled, missing, at another corner or twice; a patch
                                          that applies exactly, one that needs fuzz, one
                                          already applied, a stale and a garbled one; every
                                          variant applying to the tracked files; the changes
                                          and the groups of the shares with unequal values in
                                          both orders; the well's capacitance of a written cell
                                          by hand; and a written report
``net_capacitance_*``                     the sums of a written netlist against the sums by
                                          hand, in both orders of the nets, and a garbled line,
                                          a missing file, an unknown net and no net refused
``allowance_*``                           the margin and settling lost to wiring and the
                                          residuals against the schematic with the model's
                                          wiring, each in its own sense, the largest of unequal
                                          figures in both orders, the wiring of a written
                                          netlist by hand, a missing or garbled figure or
                                          netlist refused, and a run whose only failures are
                                          missed rows kept
``offset_*``                              the budget of a written two-device case by hand with
                                          unequal terms in both orders, bad terms refused, the
                                          gains of a written follower, the factor of 1.4 just
                                          inside and just past either way, the Monte Carlo text
                                          that ``signoff sim`` prints, complete, garbled or
                                          missing
``faults_patches_apply_and_say_so``       every patch in ``tests/faults`` applies to the tree
                                          and first says that it is a deliberate test bug
``compensation_fault_*``                  the halved-Cc patch on a copy of the tree: the
                                          committed sizes and a 6.25 um case halved in the
                                          schematic and the layout script alike with the sizes
                                          file untouched, 2.90 um halved to the array's least
                                          side and 2.89 um refused, a missing, garbled or cut
                                          sizes file refused by the layout, the build and the
                                          schematic, and the variant of the study
``floorplan_*_row_widest_is_clean``,      floorplans of sizes files in which rows 1, 2, 4 and 5
``floorplan_cap_row_widest_top_is``       are each the widest, clean, and the wired top cell
``_wired``                                for rows 1, 2 and 5; the top cell with row 4 the
                                          widest is a listed miss (section 6.2)
``sizing_sizes_*``                        sizes files that a primitive cannot draw (an output
                                          not in whole units, an odd pair split, two odd
                                          groups, unequal mirror fingers, an odd device, a
                                          ``Cc`` plate under 2 um, a garbled or missing file)
                                          refused with the cell and the rule
``limits_*``                              rows of the sign-off file, and an array over lines
                                          refused
``model_mim_factor_from_kit``,            the kit's MIM corner factors and mismatch
``model_mismatch_coefficients_*``         coefficients against their values
========================================  =====================================================

8. Open items
=============

Every binding row is met on the extracted netlist of the wired amplifier (sign-off run on the
tree of commit 2c2bba6, section 4). The items of ``signoff/pending`` that concern the amplifier
are these. The settling fault is not caught, because the halved amplifier settles within the
1000 ns row (section 6.5). Both rows on PSRR from VSS are missed: 51.1 dB against 60 dB at
10 kHz and 11.7 dB against 30 dB at 1 MHz at ``ss_hot`` (section 4). The first needs a
gain-bandwidth product of 10.7 MHz at every corner, which no candidate of the search's first
pass gets with the margin of the loop, and the second 37 MHz, which is not searched
(section 2.3). The offset row is met with 1.31 mV. No rail shield is adopted (section 6.3). In the
operating point the floating PMOS ``XMFP`` carries under 0.1 uA of the 2.89 uA that the sizing
gives it (section 3). The LEF, the Verilog-A model, the datasheet, the crossings and the two
variants are not built yet and stand in ``signoff/pending``.
