=================
Locant primitives
=================

1. Row engine
=============

Every MOS primitive is drawn by one finger-row engine, ``locant::draw_row``. A row is a strip
of thick-oxide diffusion crossed by vertical gates. Neighbouring fingers share their source and
drain diffusion, and every diffusion strip carries a contact column, a local-interconnect
column, an mcon column and a met1 column 0.26 um wide. The strips are 0.29 um wide, twice the
kit's gate-to-contact distance, so the gate pitch is L + 0.29 um.

Each gate ends above the diffusion in a poly contact. Gates of one net that stand side by side
share a local-interconnect bar over their contacts. A bar whose net is also the net of the
strip just outside it (a dummy tied to its source) is joined to that strip in local
interconnect. Every other bar carries a met1 strap, and met1 columns of the same net under the
bar are raised to meet it, which is how a diode connection is made.

Body taps are drawn by default as two tap strips, one above and one below the row, each with a
contact row, local interconnect and a met1 rail. Two met1 verticals beyond the row ends join
the rails. A PMOS row and its taps sit in one n-well that encloses the diffusion and the n+
taps by 0.33 um.

1.1 Layers
----------

The Magic layers that the engine paints for each device type are listed below. Magic writes
the thick-oxide marker and the implants into the GDS from these types.

=================  ===================  ===================
Element            ``-type n``          ``-type p``
=================  ===================  ===================
Diffusion          ``mvndiff``          ``mvpdiff``
Gate               ``mvnfet``           ``mvpfet``
Diffusion contact  ``mvndc``            ``mvpdc``
Body tap           ``mvpsd``            ``mvnsd``
Tap contact        ``mvpsc``            ``mvnsc``
Well               substrate            ``nwell``
=================  ===================  ===================

1.2 Rules
---------

Rule values are read when the package loads. Values that the kit's Magic ruleset holds
(``sky130::ruleset``) are taken from it. The thick-oxide and metal values that it does not hold
are kept in ``locant/rules.tcl``, each with its rule name from the SkyWater SKY130 design rules
(Periphery rules). The package refuses to load under any technology other than ``sky130A``.

2. Current mirror
=================

``locant::mirror`` draws a reference device and an output device in one row, with dummies at
both row ends. The reference is diode connected. Reference and output fingers are interleaved
so that both groups have the same centroid.

2.1 Arguments
-------------

The arguments are listed below. Lengths are in microns and must lie on the 0.005 um grid.

=============  =========  ==================================  =====================================
Argument       Default    Allowed                             Meaning
=============  =========  ==================================  =====================================
``-type``      ``n``      ``n``, ``p``                        ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
``-w``         1          0.42 or more                        finger width
``-l``         0.5        0.5 or more                         gate length
``-fingers``   2          an even integer, 2 or more          fingers of the reference device
``-mult``      1          an integer, 1 or more               output units per reference unit
``-dummies``   1          an integer, 0 or more               dummy gates at each row end
``-body``      ``S``      ``S`` or a net name                 body net, the source by default
``-name``      generated  letters, digits and ``_``           cell name
=============  =========  ==================================  =====================================

An argument outside its range, an unknown option, an option without a value and a cell name
that already exists are refused with an error that names the argument, the value and the
allowed range. No cell is left behind after a refusal. The finger count must be even because a
common-centroid row needs every device to hold its fingers in pairs.

2.2 Ports
---------

The ports of a mirror cell are listed below. Each is a labelled metal shape in the cell's top
level.

========  =====  =======================================================
Port      Layer  Connection
========  =====  =======================================================
``IN``    met1   reference drain and every active gate (the gate strap)
``OUT``   met2   output drains (strap under the row)
``S``     met2   sources and dummy gates (strap under the row)
body      met1   lower tap rail, only when ``-body`` names another net
========  =====  =======================================================

With the default ``-body``, both tap rails are joined to the ``S`` strap by via1 at the row
ends, so ``S`` is also the body pin.

2.3 Finger order
----------------

Two fingers that share a drain strip form one unit. The reference has ``fingers/2`` units and
the output ``fingers * mult / 2``. The units are placed in a palindrome, with the reference
units spread evenly through each half. The row then begins and ends on a source strip, so each
end dummy has drain, gate and source on ``S``.

A palindrome of units does not exist when both unit counts are odd (for example 2 fingers with
``-mult 1``). The row then begins and ends with a single output finger, and the end dummies sit
between ``OUT`` and ``S``. Such a dummy is a device that is held off. Its leakage adds to the
output current and is seen at 125 °C in ``mirror_n_small`` (section 4.1).

3. Test cells
=============

The six mirror test cells are drawn by ``make`` from the calls below, checked with Magic's full
DRC rules at build time, and signed off in DRC, LVS and extraction (``parasitics = "rc"``) by
``signoff run signoff/primitives.toml``. Their schematics are written by
``netlist/primitives/mirrors.tcl`` from a table kept apart from the drawing code.

===================  =================================================  =============  ==========
Cell                 Call                                               Size (um)      Area (um2)
===================  =================================================  =============  ==========
``mirror_n_small``   ``mirror -type n -w 1 -l 0.5 -fingers 2 -mult 1``  7.04 x 4.92    34.6
``mirror_n_medium``  ``mirror -type n -w 2 -l 1 -fingers 4 -mult 2``    20.36 x 5.92   120.5
``mirror_n_large``   ``mirror -type n -w 5 -l 2 -fingers 8 -mult 4``    98.48 x 8.92   878.4
``mirror_p_small``   ``mirror -type p -w 1 -l 0.5 -fingers 2 -mult 1``  7.29 x 5.15    37.5
``mirror_p_medium``  ``mirror -type p -w 2 -l 1 -fingers 4 -mult 2``    20.61 x 6.15   126.8
``mirror_p_large``   ``mirror -type p -w 5 -l 2 -fingers 8 -mult 4``    98.73 x 9.15   903.4
===================  =================================================  =============  ==========

4. Figures
==========

The figures below come from the sign-off run of commit 7780321 on 2026-12-25 (signoff 1.6c,
``signoff run signoff/primitives.toml`` inside ``.ci/run`` on a clean clone, 2 cores). Every
figure is measured on the extracted netlist with strap and contact resistance.

4.1 Systematic ratio error
--------------------------

The ``mirror`` bench (``bench/mirror.sp``) drives each reference with 0.5 uA for every um of
reference gate width, the density of the amplifier's diode stacks and input pair, and holds
each output at its reference's voltage. The figure is the magnitude of the output-to-reference
ratio error against ``-mult``. The limit is 1 % at every corner. The results are given below in
percent.

===================  =======  ========  =========  =========  ========
Cell                 tt       ss_hot    ff_cold    sf_cold    fs_hot
===================  =======  ========  =========  =========  ========
``mirror_n_small``   0.0025   0.0156    0.0026     0.0026     0.0086
``mirror_n_medium``  0.0267   0.0205    0.0338     0.0334     0.0206
``mirror_n_large``   0.0253   0.0197    0.0316     0.0315     0.0198
``mirror_p_small``   0.0047   0.0040    0.0057     0.0050     0.0093
``mirror_p_medium``  0.0507   0.0414    0.0601     0.0586     0.0422
``mirror_p_large``   0.0212   0.0179    0.0250     0.0244     0.0185
===================  =======  ========  =========  =========  ========

The worst case is 0.060 % (``mirror_p_medium`` at ``ff_cold``), well inside the limit. A test
plants 50 Ohm in one source connection of a reference finger of ``mirror_n_medium`` and checks
that the figure rises by between half and twice the hand estimate of 0.037 percentage points,
so the figure measures the wiring and is not numerical zero.

4.2 Mismatch
------------

The ``mirror_mc`` bench (``bench/mirror_mc.sp``) runs the medium mirrors at the same density
over 30 mismatch samples at ``tt`` and prints the signed ratio error. The stretch limit is a
sigma of 1 %. Both medium cells miss it, as listed below.

===================  ===========  =======
Cell                 Sigma (%)    Status
===================  ===========  =======
``mirror_n_medium``  3.69         missed
``mirror_p_medium``  6.12         missed
===================  ===========  =======

The medium reference has 8 um2 of gate and the output 16 um2, and at 0.5 uA/um the devices
work in moderate inversion, where gm/Id is high. Both make the ratio sensitive to threshold
mismatch. The rows stay open in ``signoff/pending``.

5. Verification
===============

The checks that cover the row engine and the mirror are listed below. The test suite runs in
``make test`` before sign-off.

==============================  ==============================================================
Check                           What it covers
==============================  ==============================================================
Magic DRC at build              full rule deck on each cell, build fails on any error
``signoff`` drc, lvs, pex       kit KLayout deck and Magic rules, Netgen match, RC extraction
``signoff`` spec                ``mirror`` at five corners, ``mirror_mc`` at ``tt``
``signoff`` rebuilt             committed schematics equal the ones the script writes
Argument tests                  each limit just past and at, garbled lists, wrong kit ``nokit``
Geometry tests                  reference and output centroids equal, dummies at both ends and
                                finger counts, read from Magic's extraction of the drawing
Bench test                      planted 50 Ohm source resistor against a hand estimate
==============================  ==============================================================
