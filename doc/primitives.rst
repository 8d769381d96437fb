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

``locant::mirror`` draws a reference device and one or more output devices in one row, with
dummies at both row ends. The reference is diode connected. Reference and output fingers are
interleaved so that every group has the same centroid.

2.1 Arguments
-------------

The arguments are listed below. Lengths are in microns and must lie on the 0.005 um grid.

=============  =========  ==================================  =====================================
Argument       Default    Allowed                             Meaning
=============  =========  ==================================  =====================================
``-type``      ``n``      ``n``, ``p``                        ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
``-w``         1          0.42 to 26.92                       finger width
``-l``         0.5        0.5 or more                         gate length
``-fingers``   2          an even integer, 2 or more          fingers of the reference device
``-mult``      1          ratios giving whole units           output units per reference unit, or
                                                                  a list of ratios, one an output
``-dummies``   1          an integer, 0 or more               dummy gates at each row end
``-body``      ``S``      ``S`` or a net name                 body net, the source by default
``-name``      generated  letters, digits and ``_``           cell name
=============  =========  ==================================  =====================================

An argument outside its range, an unknown option, an option without a value and a cell name
that already exists are refused with an error that names the argument, the value and the
allowed range. No cell is left behind after a refusal. The finger count must be even because a
common-centroid row needs every device to hold its fingers in pairs. For the same reason every
output must come to a whole number of two-finger units, so a ratio below one is allowed where
it does (``-fingers 8 -mult 0.5`` gives an output of two units against a reference of four). The width is capped
because body taps are drawn only above and below the row, and the kit's latch-up rules (LU.2 and
LU.3) require every diffusion to lie within 15 um of a tap contact.

2.2 Ports
---------

The ports of a mirror cell are listed below. Each is a labelled metal shape in the cell's top
level.

========  =====  =======================================================
Port      Layer  Connection
========  =====  =======================================================
``IN``    met1   reference drain and every active gate (the gate strap)
``OUT``   met2   output drains (strap under the row), with one ratio
``OUTk``  met2   drains of output k (a strap each), with a list of ratios
``S``     met2   sources and dummy gates (strap under the row)
body      met1   lower tap rail, only when ``-body`` names another net
========  =====  =======================================================

With a list of ratios the output straps lie under the row in the order of the list, ``OUT1``
nearest, and the ``S`` strap below them. With the default ``-body``, both tap rails are joined to
the ``S`` strap by via1 at the row ends, so ``S`` is also the body pin.

2.3 Finger order
----------------

Two fingers that share a drain strip form one unit. The reference has ``fingers/2`` units and
the output ``fingers * mult / 2``. The units are placed in a palindrome, with the reference
units spread evenly through each half. The row then begins and ends on a source strip, so each
end dummy has drain, gate and source on ``S``.

A palindrome of units does not exist when both unit counts are odd (for example 2 fingers with
``-mult 1``). The row then begins and ends with a single output finger, and the end dummies sit
between ``OUT`` and ``S``. Such a dummy is a device that is held off. Its leakage adds to the
output current and is seen at 125 °C in ``mirror_n_small`` (section 8.1).

With a list of ratios, such as ``-mult {1 1 2}``, the reference and every output are placed
as units in one palindrome, so each output's centroid lies on the reference's. One half of the
row is filled by taking, at each place, the group that is furthest behind its share, and the
other half mirrors it. At most one group may then have an odd number of units, which takes the
centre. A list that gives two or more groups an odd count is refused with that reason and is
never drawn off centre. The row begins and ends on a source strip, so both dummies are shorted.
A single ratio draws the same row as before the list form existed.

3. Single device
================

``locant::device`` draws one transistor of ``fingers * mult`` fingers in one row, with the
sources on every other strip, dummies at both row ends and body taps above and below. It draws
the lone devices of the amplifier (cascodes, bias diodes, class-AB and output devices), which
the schematic and the layout script then wire as they need.

3.1 Arguments
-------------

The arguments are listed below. Lengths are in microns and must lie on the 0.005 um grid.

=============  =========  ==================================  =====================================
Argument       Default    Allowed                             Meaning
=============  =========  ==================================  =====================================
``-type``      ``n``      ``n``, ``p``                        ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
``-w``         1          0.42 to 26.92                       finger width
``-l``         0.5        0.5 or more                         gate length
``-fingers``   2          an integer, 1 or more               fingers of one unit device
``-mult``      1          an integer, 1 or more               unit devices
``-dummies``   1          an integer, 0 or more               dummy gates at each row end
``-body``      ``S``      ``S`` or a net other than D and G   body net, the source by default
``-name``      generated  letters, digits and ``_``           cell name
=============  =========  ==================================  =====================================

``fingers * mult`` must be even, so the row begins and ends on a source strip and both dummies
are shorted to ``S``. Bad arguments are refused as for the mirror, and no cell is left behind.
The straps under the row are the mirror's, so the widest finger is the same.

3.2 Ports
---------

The ports of a device cell are listed below.

========  =====  =======================================================
Port      Layer  Connection
========  =====  =======================================================
``D``     met2   drains (strap under the row)
``G``     met1   every active gate (the gate strap)
``S``     met2   sources and dummy gates (strap under the row)
body      met1   lower tap rail, only when ``-body`` names another net
========  =====  =======================================================

With the default ``-body`` the tap rails are joined to the ``S`` strap at the row ends. A PMOS
device keeps its own n-well round the row and its taps, so devices whose bodies are on
different nets can stand in one row of cells, 2.0 um apart (nwell.8).

4. Differential pair
====================

``locant::diff_pair`` draws two matched devices, side A and side B, that share one source. In
one row the fingers run in the order ABBA ABBA, and in two rows the bottom row starts on side B
and the top row on side A, which forms a cross-coupled quad. Both sides then share one centroid
in x and in y. Dummies stand at every row end with their gates and sources on ``S``, and the body
is its own pin ``B``.

4.1 Arguments
-------------

The arguments are listed below. Lengths are in microns and must lie on the 0.005 um grid.

=============  =========  ==================================  =====================================
Argument       Default    Allowed                             Meaning
=============  =========  ==================================  =====================================
``-type``      ``n``      ``n``, ``p``                        ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
``-w``         1          0.42 to 26.03                       finger width
``-l``         0.5        0.5 or more                         gate length
``-fingers``   2          an integer, 1 or more               fingers of each side
``-mult``      1          an integer, 1 or more               multiplier on the fingers of a side
``-dummies``   1          an integer, 0 or more               dummy gates at each row end
``-rows``      1          1 or 2                              rows of fingers
``-name``      generated  letters, digits and ``_``           cell name
=============  =========  ==================================  =====================================

Each side has ``fingers * mult`` fingers, and that number must be even, because an odd count
has no common-centroid placement in one row and splits unevenly between two. Bad arguments are
refused as for the mirror, with the argument, the value and the allowed range, and no cell is
left behind. The widest finger is smaller than the mirror's because the gate straps above the
row move the top tap further from the diffusion.

4.2 Ports
---------

The ports of a pair cell are listed below. The labels sit on the middle 1 um of each strap, on
the top row for side A and ``S`` and on the bottom row for side B.

========  =====  =======================================================
Port      Layer  Connection
========  =====  =======================================================
``DA``    met2   drains of side A
``DB``    met2   drains of side B
``GA``    met2   gates of side A (strap above the row)
``GB``    met2   gates of side B (strap above the row)
``S``     met2   sources and dummy gates (strap under the row)
``B``     met1   lower tap rail, the body
========  =====  =======================================================

4.3 Finger order and straps
---------------------------

Drain strips alternate between the sides, with a source strip between each two, so every
source strip carries one finger of each side and both sides see the same source resistance.
A row with an even count of fingers a side is a palindrome that begins and ends on a drain
strip of side A. With two rows, the bottom row ends on ``DB`` strips, and a count that is odd
in each row is allowed because the second row exchanges the sides.

The ``DA`` and ``DB`` straps lie in met2 over the diffusion, mirrored about its centre line,
so each drain column reaches its strap through the same length of met1. Below a finger width
of about 0.94 um the two drain straps do not fit over the diffusion and are placed in the
channel under the row, below the ``S`` strap. In two rows, met1 joiners beyond the row ends
join ``S``, ``DA`` and ``GA`` on the left and ``S``, ``DB`` and ``GB`` on the right.

The drawing is not symmetric in the following respects:

- In one row, side A has one drain strip more than side B, so its drain junction is larger,
  by a quarter in ``pair_n_medium``.
- In one row, both end dummies are drained on ``DA``. Their leakage at 125 °C is the largest
  part of the offset of the small cells (section 8.3).
- Below 0.94 um the drain straps lie at two depths, so their lengths differ.
- The ``GA`` strap lies nearer the row than ``GB`` in each row.

An order in units of two fingers round one drain strip (ABBA by unit) was tried on the work
tree before commit 988ff45. It equalises the drain strips and leaves the dummies fully off, but
the end source strips carry one finger's current where the others carry two. In
``signoff run signoff/primitives.toml`` the worst offset of ``pair_n_medium`` rose from 0.18 uV
to 15.8 uV and that of ``pair_p_medium`` from 0.29 uV to 42.5 uV, so the finger order above was
kept.

5. Guard rings
==============

``locant::guard_ring`` draws closed rings round a rectangular opening. Each tap ring is a strip
of thick-oxide tap with contacts along all four sides, local interconnect and a met1 ring. With
``-mult 1`` only the tap ring of the inner type is drawn: a p+ ring ``TAP`` to the substrate
round NMOS, or an n+ well tie ``TAP`` round PMOS, whose n-well then covers the whole opening so
that it merges with the wells of the devices inside. Round PMOS cells whose wells are on
different nets, ``-inner p -wells own`` draws a p+ substrate ring ``SUB`` alone and no n-well, and
each cell keeps its own well and n+ taps. With ``-mult 2`` a moat is added outside, as listed
below.

=============================  ============================================================
Call                           Rings, from the opening outwards
=============================  ============================================================
``-inner n -moat nwell``       p+ ring ``TAP``, n-well moat ``MOAT`` with its n+ tap
``-inner p -moat nwell``       n+ well tie ``TAP``, p+ substrate ring ``SUB``, n-well moat
                               ``MOAT``
``-inner n -moat dnwell``      p+ ring ``TAP`` that ties the isolated p-well, n-well ring
                               ``MOAT`` over the edge of a deep n-well under the opening
=============================  ============================================================

The three rings round PMOS are the set that the amplifier's input pair needs, so that set is
one call.

5.1 Arguments
-------------

The arguments are listed below. Lengths are in microns and must lie on the 0.005 um grid.

=============  =========  ==================================  =====================================
Argument       Default    Allowed                             Meaning
=============  =========  ==================================  =====================================
``-w``         none       0.42 or more                        opening width
``-l``         none       0.42 or more                        opening height
``-fingers``   1          an integer, 1 or more               contact rows across each ring
``-mult``      2          1 or 2                              tap ring alone, or with the moat
``-moat``      ``nwell``  ``nwell``, ``dnwell``               kind of moat
``-inner``     ``n``      ``n``, ``p``                        type of the devices inside, ``n`` with ``dnwell``
``-wells``     ``ring``   ``ring``, ``own``                   one n-well under the ring, or the cells' own;
                                                              ``own`` with ``-inner p -mult 1`` only
``-around``    none       a cell that exists                  cell placed at the centre of the opening
``-name``      generated  letters, digits and ``_``           cell name
=============  =========  ==================================  =====================================

With ``-around``, an omitted ``-w`` or ``-l`` is taken from the enclosed cell's bounding box,
and a given one must be at least as large. Bad arguments are refused as for the mirror, and no
cell is left behind. The smallest opening is the narrowest thick-oxide diffusion, 0.42 um.

5.2 Ports
---------

Each ring's port is a 1 um met2 pad on the middle of its bottom side, joined to the ring's met1
by via1. The ports are listed below.

========  =====  ============================================================
Port      Layer  Connection
========  =====  ============================================================
``TAP``   met2   inner tap ring (and the n-well of the opening round PMOS)
``SUB``   met2   p+ substrate ring, with ``-inner p -mult 2`` or ``-wells own``
``MOAT``  met2   n-well moat, or n-well ring and deep n-well
========  =====  ============================================================

With ``-around`` each port of the enclosed cell is labelled again in the ring cell, on a copy of
its shape, after the ring ports. A port whose name the ring cell already has (for example a body
pin named ``TAP``) is joined to the ring through the well or substrate and is not labelled
twice.

5.3 Spacings
------------

The rings are spaced by the rules below, read from ``locant/rules.tcl``. The tap ring is
0.24 um wider than its contact band, which is ``(2 * fingers - 1) * 0.17`` um.

==========================================  ==========  ===========================
Spacing                                     Value (um)  Rule
==========================================  ==========  ===========================
opening to the inner tap ring               0.50        clearance of the primitive
enclosed cell to the inner tap ring         1.07        hvi.2a and the HVI that Magic
                                                        grows round thick-oxide taps
n-well over an n+ tap                       0.33        difftap.19
n+ tap in n-well to p+ tap                  0.76        difftap.20 with difftap.19
p+ tap to n-well                            0.13        difftap.11
n-well to n-well, thick oxide               2.00        nwell.8
n-well over the deep n-well, inside         1.03        nwell.6
n-well over the deep n-well, outside        0.40        nwell.5
==========================================  ==========  ===========================

The second clearance holds when the opening comes from ``-around``, where the enclosed cell's
taps can sit on the opening's edge. Magic's GDS output grows every thick-oxide diffusion and tap
by 0.185 um into the HVI layer, so the tap ring stands 1.07 um from the enclosed cell and the
two HVI shapes stay 0.7 um apart (hvi.2a). Magic's own DRC does not see that layer, and only the
kit's KLayout deck did. A larger opening keeps the 0.5 um.

Only one net may tap the substrate in a cell. Round NMOS that net is ``TAP``, which the enclosed
devices' own p+ taps share. Round PMOS it is ``SUB``.

An n-well inside the enclosed cell that the ring does not tie, such as a PMOS cell's well inside
a ring round NMOS, keeps 2.0 um from the moat (nwell.8). The moat is moved out as far as that
needs, whether the opening comes from ``-around`` or is given. With ``-wells own`` the n-wells of
the enclosed cell's instances must stand 2.0 um apart or touch, because the ring cannot tell
their nets, and a call that breaks this is refused naming nwell.8 and both instances. The wells
are read at every depth of the enclosed cell, one bounding box for each cell's own n-well
paint, each named after the instance of the first level that holds it, and the instances are
taken as placed unrotated. Reading every depth keeps a ring round a row cell clear of the wells
of the cells inside it, as when the amplifier's input pair stands in the block's rings without
rings of its own.

5.4 Rows of cells
-----------------

``locant::place_row -cells {A B ...} -space UM -ports {{D D1 G G1} ...} -name NAME`` places drawn
cells from left to right with their bottoms level and ``-space`` um (2.0 by default) between
their bounding boxes, which is the well spacing for PMOS device cells. Each cell's ports are
labelled again in the row cell, renamed by the cell's entry in ``-ports``, and two ports may not
share a name. ``ring_tap_wells_large`` encloses such a row of two PMOS devices.

5.5 Supplies of a block inside a ring
-------------------------------------

A ring ties its well or the substrate, and every row inside has its own taps, but neither joins
the sources of the block. Sign-off's LVS counts a source that reaches its net only through a
well or the substrate as open, so a block whose sources are on the ring's net must reach the
ring's port pad in metal. The pad is a 1 um met2 square on the middle of the ring's bottom side,
and a met2 wire from the block's source port to it is enough. The block's pin is then named as
the ring's net (``TAP``, ``SUB`` or ``MOAT``), either by the block's call (``-body TAP``) or by a
rename when it is placed, and ``-around`` labels it once, on the ring's pad. The block's pins
therefore carry the ring's net names. In the ring test cells only the body pins are named so,
and the sources stay on their own pins.

6. Capacitor array
==================

``locant::cap_array`` draws an array of equal ``cap_mim_m3_1`` units in columns and rows and
shares them between one or two capacitors, ``A`` and ``B`` in the test cells. The bottom plates
are common (``BOT``). Each unit is a MIM rectangle on met3 with its top-plate contact and a met4
top plate. The units of a column share one met3 strip, and the strips are joined by met3 bars
below and above the array.

Every unit of the first capacitor reaches a met4 bus in the channel to the right of its column,
and every unit of the second a bus in the channel to its left, through stubs of one length, so
no stub crosses a bus and each unit carries the same wiring over the bottom plate. The first
capacitor's buses rise to a met4 header above the array and the second's fall to one below it,
so every bus crosses one met3 bar. A dummy unit has its top plate joined to the met3 strip by
via3 in the gap below it.

6.1 Arguments
-------------

The arguments are listed below. Lengths are in microns and must lie on the 0.005 um grid.

================  =========  ==================================  ==========================================
Argument          Default    Allowed                             Meaning
================  =========  ==================================  ==========================================
``-w``            4          2 to 30                             unit plate width
``-l``            4          2 to 30                             unit plate height
``-fingers``      2          an integer, 1 or more               columns of units
``-mult``         2          an integer, 1 or more               rows of units
``-assign``       none       ``{NAME count ...}``, one or two    capacitors and their unit counts
``-dummy_ring``   0          0 or 1                              a ring of dummy units round the array
``-name``         generated  letters, digits and ``_``           cell name
================  =========  ==================================  ==========================================

The counts must add up to the units inside the dummy ring. A capacitor with an odd count takes
the centre unit, so at most one count may be odd, and only in an array with both sides odd.
Capacitor names are letters, digits and ``_``, distinct, and not ``D`` or ``BOT``. Bad arguments
are refused as for the mirror, and no cell is left behind.

6.2 Ports
---------

The ports of an array cell are listed below. In the schematic each unit's top plate is its first
terminal.

========  =====  ============================================================
Port      Layer  Connection
========  =====  ============================================================
first     met4   top plates of the first capacitor (header above the array)
second    met4   top plates of the second capacitor (header below the array)
``BOT``   met3   bottom plates and dummy units (bar below the array)
========  =====  ============================================================

The capacitors are ordered by name, so ``A`` is the first.

6.3 Unit placement
------------------

The units inside the dummy ring fall into sets of up to four that map onto each other under the
two mirrorings of the array, so every capacitor built from whole sets has its centroid at the
array centre. Where the counts allow, each capacitor takes whole sets. Without a dummy ring the
smaller capacitor takes the sets nearest the centre, so in ``cap_medium`` the four units of
``A`` sit at the centre and each sees the same neighbours. With a dummy ring the smaller
capacitor takes the sets whose sides against the dummies come nearest its share, counted apart
for the sides above and below and the sides left and right, because a dummy's top plate is on
``BOT`` and couples to its neighbours. In ``cap_large`` each capacitor has four sides above or
below and four sides beside the ring. Where no split into whole sets exists, as in
``cap_small``, the units are dealt in pairs that are point-symmetric about the centre.

An earlier drawing joined the strips with one bar below the array, so only the second
capacitor's buses crossed met3, and placed ``A`` of ``cap_large`` in the two middle rows, so
only ``B`` faced the dummies above and below. In ``signoff sim`` of the ``cap`` bench on the
work tree before commit ce8bb9c it gave 0.29 % in ``cap_small`` and ``cap_large`` at ``tt``. The
second bar and the placement by sides brought both under 0.04 % (section 8.5).

7. Test cells
=============

The thirty-three test cells are drawn by ``make`` from the calls below, checked with Magic's full
DRC rules at build time, and signed off in DRC, LVS and extraction by
``signoff run signoff/primitives.toml``. The MOS cells are extracted with wire resistance
(``parasitics = "rc"``) and the capacitor arrays with capacitance only (``"c"``). The schematics
are written by ``netlist/primitives/mirrors.tcl``, ``devices.tcl``, ``pairs.tcl``, ``rings.tcl``
and ``caps.tcl`` from tables kept apart from the drawing code. The mirror and pair cells are listed first.

===================  ===========================================================  =============  ==========
Cell                 Call                                                         Size (um)      Area (um2)
===================  ===========================================================  =============  ==========
``mirror_n_small``   ``mirror -type n -w 1 -l 0.5 -fingers 2 -mult 1``            7.04 x 4.92    34.6
``mirror_n_medium``  ``mirror -type n -w 2 -l 1 -fingers 4 -mult 2``              20.36 x 5.92   120.5
``mirror_n_large``   ``mirror -type n -w 5 -l 2 -fingers 8 -mult 4``              98.48 x 8.92   878.4
``mirror_p_small``   ``mirror -type p -w 1 -l 0.5 -fingers 2 -mult 1``            7.29 x 5.15    37.5
``mirror_p_medium``  ``mirror -type p -w 2 -l 1 -fingers 4 -mult 2``              20.61 x 6.15   126.8
``mirror_p_large``   ``mirror -type p -w 5 -l 2 -fingers 8 -mult 4``              98.73 x 9.15   903.4
``pair_n_small``     ``diff_pair -type n -w 1 -l 0.5 -fingers 2 -mult 1``         7.00 x 5.81    40.7
``pair_n_medium``    ``diff_pair -type n -w 2 -l 1 -fingers 4 -mult 2``           25.48 x 6.81   173.5
``pair_n_large``     ``diff_pair -type n -w 5 -l 1 -fingers 8 -mult 4 -rows 2``   49.27 x 18.78  925.3
``pair_p_small``     ``diff_pair -type p -w 1 -l 0.5 -fingers 2 -mult 1``         7.29 x 6.04    44.0
``pair_p_medium``    ``diff_pair -type p -w 2 -l 1 -fingers 4 -mult 2``           25.77 x 7.04   181.4
``pair_p_large``     ``diff_pair -type p -w 5 -l 1 -fingers 8 -mult 4 -rows 2``   49.27 x 19.01  936.6
===================  ===========================================================  =============  ==========

Each ring cell encloses a mirror, drawn first by the call in the second column with its body
pin named ``TAP``, so LVS checks the ring, the moat and the isolated p-well against real devices
and their wells. The ring call carries ``-around CELL_core``.

======================  ===================================================================  =========================================  =============  ==========
Cell                    Ring call                                                            Enclosed mirror                            Size (um)      Area (um2)
======================  ===================================================================  =========================================  =============  ==========
``ring_nwell_small``    ``guard_ring -w 10 -l 10 -fingers 1 -mult 2 -moat nwell -inner p``   ``mirror -type p -w 1 -l 0.5 -fingers 2``  18.62 x 18.62  346.7
``ring_nwell_medium``   ``guard_ring -w 30 -l 20 -fingers 2 -mult 2 -moat nwell -inner n``   ``mirror -type n -w 2 -l 1 -fingers 4``    36.18 x 26.18  947.2
``ring_nwell_large``    ``guard_ring -w 60 -l 40 -fingers 2 -mult 2 -moat nwell -inner p``   ``mirror -type p -w 5 -l 2 -fingers 4``    69.98 x 49.98  3497.6
``ring_dnwell_small``   ``guard_ring -w 10 -l 10 -fingers 1 -mult 2 -moat dnwell -inner n``  ``mirror -type n -w 1 -l 0.5 -fingers 2``  15.54 x 15.54  241.5
``ring_dnwell_medium``  ``guard_ring -w 30 -l 20 -fingers 2 -mult 2 -moat dnwell -inner n``  ``mirror -type n -w 2 -l 1 -fingers 4``    36.22 x 26.22  949.7
``ring_dnwell_large``   ``guard_ring -w 60 -l 40 -fingers 2 -mult 2 -moat dnwell -inner n``  ``mirror -type n -w 5 -l 2 -fingers 4``    66.22 x 46.22  3060.7
======================  ===================================================================  =========================================  =============  ==========

The small enclosed mirrors have ``-mult 1`` and the others ``-mult 2``. The capacitor arrays are
listed below. ``cap_medium`` has unequal counts with the smallest units, so wiring that does not
grow with the unit count shows in its figure.

==============  ============================================================================  =============  ==========
Cell            Call                                                                          Size (um)      Area (um2)
==============  ============================================================================  =============  ==========
``cap_small``   ``cap_array -w 4 -l 4 -fingers 2 -mult 2 -assign {A 2 B 2}``                  15.16 x 14.52  220.1
``cap_medium``  ``cap_array -w 4 -l 4 -fingers 4 -mult 4 -assign {A 4 B 12}``                 29.42 x 24.20  712.0
``cap_large``   ``cap_array -w 12 -l 12 -fingers 6 -mult 6 -dummy_ring 1 -assign {A 8 B 8}``  91.68 x 81.88  7506.8
==============  ============================================================================  =============  ==========

The twelve cells below were added for the amplifier's groups: single devices at three sizes of
each type, mirrors with several outputs (``mirror_n_multi_large`` has the bias ratios, three
outputs at half the reference), and rings with ``-mult 1``. Their sizes are the bounding boxes
of the GDS built on the tree of commit ad56d60, and their areas are those of the sign-off run of
commit 0e786e9.

=========================  ==================================================================  =============  ==========
Cell                       Call                                                                Size (um)      Area (um2)
=========================  ==================================================================  =============  ==========
``device_n_small``         ``device -type n -w 1 -l 0.5 -fingers 2 -mult 1``                   5.46 x 4.92    26.9
``device_n_medium``        ``device -type n -w 4 -l 1 -fingers 2 -mult 3 -body B``             12.62 x 7.92   100.0
``device_n_large``         ``device -type n -w 8 -l 2 -fingers 4 -mult 4``                     43.52 x 11.92  518.8
``device_p_small``         ``device -type p -w 1 -l 0.5 -fingers 2 -mult 1``                   5.71 x 5.15    29.4
``device_p_medium``        ``device -type p -w 4 -l 1 -fingers 2 -mult 3 -body B``             12.87 x 8.15   104.9
``device_p_large``         ``device -type p -w 8 -l 2 -fingers 4 -mult 4``                     43.77 x 12.15  531.8
``mirror_n_multi_small``   ``mirror -type n -w 1 -l 0.5 -fingers 4 -mult {1 1}``               13.36 x 5.72   76.4
``mirror_p_multi_medium``  ``mirror -type p -w 2 -l 1 -fingers 4 -mult {1 1 2}``               30.93 x 7.75   239.7
``mirror_n_multi_large``   ``mirror -type n -w 4 -l 2 -fingers 8 -mult {0.5 0.5 0.5 1 1}``     89.32 x 11.12  993.2
``ring_tap_n_small``       ``guard_ring -w 10 -l 10 -fingers 1 -mult 1 -inner n``              12.25 x 12.22  149.7
``ring_tap_p_medium``      ``guard_ring -w 30 -l 20 -fingers 2 -mult 1 -inner p``              33.16 x 23.16  768.0
``ring_tap_wells_large``   ``guard_ring -w 60 -l 40 -fingers 2 -mult 1 -inner p -wells own``   62.87 x 42.87  2695.2
=========================  ==================================================================  =============  ==========

``ring_tap_n_small`` encloses ``mirror -type n -w 1 -l 0.5 -fingers 2`` and ``ring_tap_p_medium``
encloses ``mirror -type p -w 2 -l 1 -fingers 4 -mult 2``, each with its body pin on ``TAP``.
``ring_tap_wells_large`` encloses a row (``place_row -space 2.0``) of two
``device -type p -w 8 -l 2 -fingers 4 -mult 2`` cells, the first with ``-body VDD`` and the
second with ``-body B``, whose ports come up as ``D1``, ``G1``, ``S1``, ``VDD``, ``D2``, ``G2``,
``S2`` and ``B``.

8. Figures
==========

The figures below come from the sign-off run of commit ce8bb9c on 2026-12-25 (signoff 1.6c,
``signoff run signoff/primitives.toml`` inside ``.ci/run`` on a clean clone). Every figure is
measured on the extracted netlist, with strap and contact resistance in the MOS cells.

8.1 Mirror ratio error
----------------------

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

The worst case is 0.060 % (``mirror_p_medium`` at ``ff_cold``), well inside the limit.

The mirrors with several outputs run at the density of the amplifier's bias mirrors, 0.76 uA
for every um of reference gate width for NMOS and 0.37 uA/um for PMOS, and every output is
held to 1 % against its own ratio at every corner, as the project's own rows. The figures
below, in percent, are from the sign-off run of commit 0e786e9.

==============================  =======  =======  =======  =======  =======
Output                          tt       ss_hot   ff_cold  sf_cold  fs_hot
==============================  =======  =======  =======  =======  =======
``mirror_n_multi_small`` OUT1   0.0674   0.0528   0.0837   0.0841   0.0526
``mirror_n_multi_small`` OUT2   0.0634   0.0498   0.0787   0.0791   0.0496
``mirror_p_multi_medium`` OUT1  0.0052   0.0042   0.0062   0.0060   0.0043
``mirror_p_multi_medium`` OUT2  0.0123   0.0100   0.0147   0.0144   0.0102
``mirror_p_multi_medium`` OUT3  0.0498   0.0404   0.0593   0.0580   0.0410
``mirror_n_multi_large`` OUT1   0.0810   0.0632   0.1008   0.1001   0.0635
``mirror_n_multi_large`` OUT2   0.0283   0.0221   0.0351   0.0349   0.0222
``mirror_n_multi_large`` OUT3   0.0347   0.0270   0.0431   0.0428   0.0271
``mirror_n_multi_large`` OUT4   0.0236   0.0183   0.0294   0.0292   0.0184
``mirror_n_multi_large`` OUT5   0.0927   0.0722   0.1155   0.1147   0.0726
==============================  =======  =======  =======  =======  =======

The worst output is OUT5 of ``mirror_n_multi_large``, 0.115 % at ``ff_cold``. A test
plants 50 Ohm in one source connection of a reference finger of ``mirror_n_medium`` and checks
that the figure rises by between half and twice the hand estimate of 0.037 percentage points,
so the figure measures the wiring and is not numerical zero.

8.2 Mirror mismatch
-------------------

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

8.3 Pair offset
---------------

The ``pair`` bench (``bench/pair.sp``) feeds each side 0.5 uA for every um of its gate width
from the tail, the current density of the amplifier's input pair, and holds both drains at one
voltage 0.5 V beyond the gate. The figure is the magnitude of the gate voltage GA - GB that
makes the two drain currents equal, found by interpolation between two operating points. The
limit is 100 uV at every corner. The results are given below in uV.

===================  =======  ========  =========  =========  ========
Cell                 tt       ss_hot    ff_cold    sf_cold    fs_hot
===================  =======  ========  =========  =========  ========
``pair_n_small``     1.45     2.16      1.26       1.22       2.13
``pair_n_medium``    0.0760   0.176     0.0651     0.0597     0.180
``pair_n_large``     0.00388  0.00925   0.00130    0.00133    0.00999
``pair_p_small``     3.30     3.44      3.55       3.19       8.90
``pair_p_medium``    0.181    0.228     0.158      0.156      0.290
``pair_p_large``     0.0228   0.0393    0.0118     0.0124     0.0418
===================  =======  ========  =========  =========  ========

The worst case is 8.90 uV (``pair_p_small`` at ``fs_hot``). In the small cells the offset
follows the leakage of the two end dummies on ``DA``, which is why it peaks at the hot corners.
A test plants 50 Ohm in one source connection of a side-A finger of the extracted
``pair_n_small`` and checks that the signed offset moves by between half and twice the hand
estimate of 14.5 uV. The finger carries 0.5 uA, so its source rises by 25 uV, which the model
weighs by 1 + gmb/gm = 1.16 at ``tt``, and the figure is halved because side A has two fingers.

8.4 Pair mismatch
-----------------

The ``pair_mc`` bench (``bench/pair_mc.sp``) runs the medium pairs at the same bias over 30
mismatch samples at ``tt`` and prints the signed offset. The stretch limit is a sigma of 3 mV.
Both medium cells miss it, as listed below.

=================  ===========  =======
Cell               Sigma (mV)   Status
=================  ===========  =======
``pair_n_medium``  3.24         missed
``pair_p_medium``  4.20         missed
=================  ===========  =======

Each side of a medium pair has 16 um2 of gate. Scaling by the square of the miss, the NMOS
pair would need about 19 um2 a side and the PMOS pair about 32 um2 to meet 3 mV. With 30
samples the sigma itself is known to about 13 %, so the NMOS miss is within the sampling
error. The rows stay open in ``signoff/pending``.

8.5 Capacitor ratio
-------------------

The ``cap`` bench (``bench/cap.sp``) holds each array's bottom plate at VDD/2 with 1 V AC on it
and every top plate at ground through a 0 V source, at 1 MHz. Each source then carries the
current of one capacitor to the bottom plate, wiring included, and capacitance to the substrate
does not enter. The figure is the magnitude of the error of C(A)/C(B) against the ratio of unit
counts. The limit is 0.5 % at every corner. The results are given below in percent.

===================  =======  ========  =========  =========  ========
Cell                 tt       ss_hot    ff_cold    sf_cold    fs_hot
===================  =======  ========  =========  =========  ========
``cap_small``        0.0320   0.0277    0.0373     0.0320     0.0320
``cap_medium``       0.0558   0.0482    0.0650     0.0558     0.0558
``cap_large``        0.0258   0.0229    0.0292     0.0258     0.0258
===================  =======  ========  =========  =========  ========

The worst case is 0.0650 % (``cap_medium`` at ``ff_cold``). Two tests compare the bench with
hand figures at ``tt``, and the figures below are from the tests on the tree of commit ce8bb9c.
The capacitance of one unit of ``cap_small``, half of its A with its wiring, is 36.44 fF against
35.04 fF from the kit's 2.0 fF/um2 and 0.19 fF/um (4.0 % high, the limit is 10 %). With 2 fF
planted from A to ``BOT`` in a copy of the extracted ``cap_medium``, the figure rises by 1.375
points against 1.43 by hand (2 fF over four hand units of 35.04 fF), inside the allowed factor
of 1.5.

9. Guard-ring rule
==================

``checks/guard_ring.py`` is the project's guard-ring rule, run with KLayout's Python module. It
reads a GDS, finds every instance of a named cell under the top cell, and checks the rings that
it is given, each as a kind and the net that the ring must reach. The command is given below.

.. code-block:: sh

   $PYTHON_EXE checks/guard_ring.py GDS TOP CELL KIND:NET [KIND:NET ...]
   make check-guard CELL=ring_nwell_small INNER=p

The ring kinds are listed below, with the GDS layers that the rule reads.

==========  ===============================================================================
Kind        Ring
==========  ===============================================================================
``ptap``    tap (65/44) under p+ implant (94/20), one polygon with a hole
``ntap``    tap (65/44) under n+ implant (93/44), one polygon with a hole, in an n-well that
            also covers the instance
``moat``    n-well (64/20), one polygon with a hole
``dnwell``  deep n-well (64/18) over the instance, with an n-well ring over its whole edge
==========  ===============================================================================

For every instance and every ring asked for, the rule requires the conditions below, and a
ring of that kind that meets all of them must exist.

=====================  ======================================================================
Condition              Requirement
=====================  ======================================================================
Closed                 the instance's bounding box lies in one hole of the ring polygon, so
                       a gap of one grid step opens the ring
Own ring               no transistor outside the instance (poly over diffusion) lies in the
                       hole, or in the deep n-well, so a ring round a whole block never
                       stands in for the instance's own
Connected              traced through contacts, vias and metal, the ring reaches a label of
                       the required net
Only its net           the ring reaches no label of another net
=====================  ======================================================================

Conductors join only where their areas overlap. An n-well joins the n+ taps inside it, and a
deep n-well joins the n-wells over it. The substrate and the p-wells are not traced, so a p+
ring reaches its net through its own metal. Only labels placed in the top cell name nets.

The rule prints one line for each instance and ring and ends with ``guard_ring: PASS`` or
``guard_ring: FAIL (N of M rings)``. It exits with 0 on a pass, 1 on a ring failure and 2 on
unusable input (a missing, unreadable or garbled GDS, no such top cell, no instance of the cell,
a malformed ring argument, or a required net with no label in the top cell).

In the test run of commit 1d1cd21, every ring cell passes with the rings that its type needs, and
``ring_nwell_small`` and ``ring_nwell_large`` pass with all three rings (``ntap:TAP``,
``ptap:SUB``, ``moat:MOAT``). The ``-mult 1`` cells pass with their one ring in the test run of
commit ad56d60: ``ptap:TAP`` for ``ring_tap_n_small``, ``ntap:TAP`` for ``ring_tap_p_medium``
and ``ptap:SUB`` for ``ring_tap_wells_large``.

10. Placement and wiring
========================

The amplifier's script places cells and wires them with four procedures of ``locant/place.tcl``.
They work in the open cell on the instances one level down, and every length is in um.

==========================================================  ==================================================
Call                                                        Result
==========================================================  ==================================================
``place CELL NAME X Y``                                     an instance ``NAME`` of ``CELL`` with the lower
                                                            left corner of its bounding box at ``X``, ``Y``
``pin NAME INSTANCE PORT``                                  a port ``NAME`` of the open cell on a copy of the
                                                            instance port's shape
``wire -net N -from END -to END -layer m1..m4 -width W``    a straight wire of net ``N`` with via stacks at
                                                            both ends
``label_shape NAME LAYER X1 Y1 X2 Y2 ?port|net?``           a shape painted on ``LAYER`` and labelled
                                                            ``NAME``: a port of the open cell with the next
                                                            index, or with ``net`` a plain label that names
                                                            the net
==========================================================  ==================================================

An end is an instance port, ``{INSTANCE PORT}``, or a point ``{@ X Y}``. A wire runs on its layer
along the centre line of its first end to the centre of the second, whose shape that line must
cross. At a port it drops through a via stack to the port's layer. At a point that lies on a
wire of the same net drawn before, it drops to that wire's layer. An L-shaped route is two
wires that meet at a point. Every pad of a via stack keeps 0.10 um of metal round its via
(``wire_via_surround``), and the pads are at least as wide as the wire. A stack that starts on
met1 keeps its met1 pad to 0.32 um, the drawn via1 and 0.03 um round it (``m1_via1_surround``),
so that the pad on a 0.29 um met1 strap keeps 0.14 um (met1.2) from the met1 beside it.

A wire is refused, before any shape is drawn, when either port already belongs to another net,
when its ends are not in line, when the segment or a pad would overlap a port of another net or
a wire of another net on the same layer, or when a port, an instance or the layer does not
exist. Spacing to other shapes is left to DRC. The tests join two mirrors, the output of one
into the reference of the other, and check the result with Magic's DRC and with the kit's
deck and LVS through ``signoff``.

11. Verification
================

The checks that cover the primitives and the guard-ring rule are listed below. The test suite
runs in ``make test`` before sign-off.

==============================  ==============================================================
Check                           What it covers
==============================  ==============================================================
Magic DRC at build              full rule deck on each cell, build fails on any error
``signoff`` drc, lvs, pex       kit KLayout deck and Magic rules, Netgen match, RC extraction
``signoff`` spec                ``mirror``, ``pair`` and ``cap`` at five corners, ``mirror_mc``
                                and ``pair_mc`` at ``tt``, each output of the three mirrors
                                with several outputs against its own 1 % row
``signoff`` rebuilt             committed schematics equal the ones the scripts write
Argument tests                  each limit just past and at (the widest finger included),
                                odd splits, odd ``device`` products, ratios that do not come
                                to whole units and lists with two odd groups, garbled lists,
                                wrong kit ``nokit``
Geometry tests                  centroids of reference and output, of side A and side B, and
                                of each capacitor and the array, equal in x and y, dummies at
                                every row end and in the dummy ring, finger and unit counts,
                                the centroid of every output of a mirror with several
                                outputs, and the body net of each device cell, read from
                                Magic's extraction of the drawing. A single ratio draws the
                                device records of the mirror before the list form
Bench tests                     planted 50 Ohm source resistor against a hand estimate in
                                ``mirror`` and ``pair``, planted 500 uV gate source read back
                                by ``pair`` in both signs
Capacitor tests                 unit size just past and at 2 and 30 um, counts that do not add
                                up, odd counts, one unit against the kit's values, planted
                                2 fF against a hand estimate
Guard-ring argument tests       each limit just past and at, the smallest opening of every
                                ring kind clean in DRC, openings from an enclosed cell, the
                                1.07 um clearance round an enclosed cell, a
                                PMOS cell inside an NMOS ring with either moat, and wells of
                                a ``-wells own`` row 1.995 um apart (refused) and 2.0 um
                                apart (clean)
Wiring tests                    two mirrors wired and clean in DRC and LVS, the same with one
                                wire left out failing LVS, and each refusal of ``wire``
Guard-ring rule tests           small cases written by ``tests/cases/guard_ring_cases.py``,
                                and changed copies of the built ring cells and of the built
                                amplifier written by ``tests/cases/ring_variants.py``, each
                                of which must fail
==============================  ==============================================================
