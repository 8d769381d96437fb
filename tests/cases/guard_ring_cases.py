# ----------------------------------------------------------------------
# guard_ring_cases.py  write the guard ring test layouts
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

# no __pycache__ under tests/cases
sys.dont_write_bytecode = True
from sky130_layers import LAYERS

TAP_WIDTH  = 0.41
RING_GAP   = 0.5
MOAT_WIDTH = 1.0
WELL_OVER  = 0.18
IMPLANT    = 0.125
CUT        = 0.17
VIA        = 0.15
GRID       = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Case:
    def __init__(self, name, device="pmos"):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.core = self.layout.create_cell("core")
        self.labels = []
        self.label_datatype = 5
        self.label_transform = db.DCplxTrans()
        draw_core(self, self.core, device)

    def box(self, cell, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def region(self, cell, layer, region):
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def place(self, x=0.0, y=0.0, cell=None, parent=None):
        parent = parent or self.top
        cell = cell or self.core
        parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def bbox(self):
        return self.core.dbbox()

    def save(self, folder):
        for net, x, y in self.labels:
            point = self.label_transform * db.DPoint(x, y)
            index = self.layout.layer(69, self.label_datatype)
            self.top.shapes(index).insert(db.DText(net, point.x, point.y))
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw_core(case, cell, device):
    body, well_tap = ("nsdm", "psdm") if device == "nmos" else ("psdm", "nsdm")
    case.box(cell, "diff", 0, 0, 1.2, 0.65)
    case.box(cell, "poly", 0.5, -0.205, 0.7, 0.85)
    case.box(cell, body, -0.125, -0.125, 1.325, 0.775)
    for x in (0.165, 0.865):
        case.box(cell, "licon", x, 0.24, x + CUT, 0.41)
        case.box(cell, "li", x - 0.04, 0.16, x + 0.21, 0.49)
    case.box(cell, "tap", 0, 1.2, 1.2, 1.47)
    case.box(cell, well_tap, -0.125, 1.075, 1.325, 1.595)
    case.box(cell, "licon", 0.515, 1.25, 0.685, 1.42)
    case.box(cell, "li", 0.1, 1.25, 1.1, 1.42)
    if device == "pmos":
        case.box(cell, "nwell", -0.2, -0.3, 1.4, 1.8)


def frame(hole, width):
    dbu = 0.001
    outer = hole.enlarged(width, width)
    return (db.Region(outer.to_itype(dbu)) - db.Region(hole.to_itype(dbu)))


def slot(hole, width):
    # one grid step cut across the right side of a ring
    middle = snap(hole.center().y)
    return db.Region(db.DBox(hole.right, middle, hole.right + width, middle + GRID)
                     .to_itype(0.001))


def pad(case, cell, x, y, net, via=True):
    if via:
        case.box(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    case.box(cell, "met2", x - TAP_WIDTH / 2, y - 0.3, x + TAP_WIDTH / 2, y + 0.3)
    if net:
        case.labels.append((net, snap(x), snap(y)))


def tap_ring(case, cell, hole, kind, net, gap=False, via=True):
    tap = frame(hole, TAP_WIDTH)
    if gap:
        tap -= slot(hole, TAP_WIDTH)
    case.region(cell, "tap", tap)
    implant = "psdm" if kind == "ptap" else "nsdm"
    case.region(cell, implant, frame(hole.enlarged(-IMPLANT, -IMPLANT), TAP_WIDTH + 2 * IMPLANT))
    case.region(cell, "li", frame(hole, TAP_WIDTH))
    case.region(cell, "met1", frame(hole, TAP_WIDTH))

    # one contact stack on each side
    middle = hole.center()
    offset = (TAP_WIDTH - CUT) / 2
    for x, y in ((hole.left - TAP_WIDTH + offset, middle.y), (hole.right + offset, middle.y),
                 (middle.x, hole.bottom - TAP_WIDTH + offset), (middle.x, hole.top + offset)):
        for layer in ("licon", "mcon"):
            case.box(cell, layer, x, y, x + CUT, y + CUT)
    pad(case, cell, hole.left - TAP_WIDTH / 2, middle.y, net, via)
    return hole.enlarged(TAP_WIDTH, TAP_WIDTH)


def moat(case, cell, hole, pads, gap=False, via=True, touching=False):
    well = frame(hole, MOAT_WIDTH)
    if gap:
        well -= slot(hole, MOAT_WIDTH)
    case.region(cell, "nwell", well)

    # n-tap strap along the left side, inside the well
    left = hole.left - (MOAT_WIDTH + TAP_WIDTH) / 2
    right = left + TAP_WIDTH
    case.box(cell, "tap", left, hole.bottom, right, hole.top)
    case.box(cell, "nsdm", left - IMPLANT, hole.bottom - IMPLANT, right + IMPLANT, hole.top + IMPLANT)
    for layer in ("li", "met1"):
        case.box(cell, layer, left, hole.bottom, right, hole.top)
    x = (left + right) / 2
    for y in (hole.bottom + 0.3, hole.center().y - 1.0, hole.top - 0.5):
        for layer in ("licon", "mcon"):
            case.box(cell, layer, x - CUT / 2, y, x + CUT / 2, y + CUT)

    # The via sits just past the end of the strap, sharing only an edge with met1.
    if touching:
        case.box(cell, "via", x - VIA / 2, hole.top, x + VIA / 2, hole.top + VIA)
        pad(case, cell, x, hole.top + VIA / 2, pads[0][0], via=False)
    else:
        for net, shift in pads:
            pad(case, cell, x, hole.center().y + shift, net, via)
    return hole.enlarged(MOAT_WIDTH, MOAT_WIDTH)


# An omitted ring leaves its labelled pad behind, unconnected. The n-tap
# ring ties a solid n-well round the instance; block rings have no well tie.
def standard(case, cell, box, omit=(), moat_pads=(("MOAT", 0.0),), well_tie=True, **options):
    ntap_hole = box.enlarged(RING_GAP, RING_GAP)
    ptap_hole = ntap_hole.enlarged(TAP_WIDTH + RING_GAP, TAP_WIDTH + RING_GAP)
    moat_hole = ptap_hole.enlarged(TAP_WIDTH + RING_GAP, TAP_WIDTH + RING_GAP)
    if well_tie:
        well = ntap_hole.enlarged(TAP_WIDTH + WELL_OVER, TAP_WIDTH + WELL_OVER)
        case.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
        if "ntap" in omit:
            pad(case, cell, ntap_hole.left - TAP_WIDTH / 2, box.center().y, "TAP", via=False)
        else:
            tap_ring(case, cell, ntap_hole, "ntap", "TAP", gap=options.get("tap_gap", False))
    if "ptap" in omit:
        pad(case, cell, ptap_hole.left - TAP_WIDTH / 2, box.center().y, "SUB", via=False)
    else:
        tap_ring(case, cell, ptap_hole, "ptap", "SUB")
    if "moat" in omit:
        pad(case, cell, moat_hole.left - MOAT_WIDTH / 2, box.center().y, "MOAT", via=False)
    else:
        moat(case, cell, moat_hole, moat_pads, gap=options.get("moat_gap", False),
             via=options.get("moat_via", True), touching=options.get("touching", False))
    return moat_hole.enlarged(MOAT_WIDTH, MOAT_WIDTH)


def transistor(case, cell, x, y):
    case.box(cell, "diff", x, y, x + 1.2, y + 0.65)
    case.box(cell, "poly", x + 0.5, y - 0.205, x + 0.7, y + 0.85)
    case.box(cell, "nsdm", x - 0.125, y - 0.125, x + 1.325, y + 0.775)
    return db.DBox(x - 0.125, y - 0.205, x + 1.325, y + 0.85)


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def ringed(name, **options):
    case = Case(name)
    case.place()
    standard(case, case.top, case.bbox(), **options)
    return case


def moved(name, dx):
    case = Case(name)
    case.place(dx, 0)
    standard(case, case.top, case.bbox())
    return case


def outer_rings(name, **own):
    case = Case(name)
    case.place()
    inner = standard(case, case.top, case.bbox(), **own)
    extra = transistor(case, case.top, inner.right + 1.0, inner.center().y)
    block = inner + extra
    standard(case, case.top, block.enlarged(0.5, 0.5), well_tie=False)
    return case


def two_outer_tap_rings(name, outer_first):
    case = Case(name)
    case.place()
    inner = standard(case, case.top, case.bbox(), omit=("ptap",))
    first = transistor(case, case.top, inner.right + 1.0, inner.center().y)
    middle = (inner + first).enlarged(RING_GAP, RING_GAP)
    second = transistor(case, case.top, middle.right + TAP_WIDTH + 1.0, inner.center().y)
    outer = (middle.enlarged(TAP_WIDTH, TAP_WIDTH) + second).enlarged(RING_GAP, RING_GAP)
    holes = [outer, middle] if outer_first else [middle, outer]
    for hole in holes:
        tap_ring(case, case.top, hole, "ptap", "SUB")
    return case


def two_tap_rings(name, wrong_inner):
    case = Case(name)
    case.place()
    hole = case.bbox().enlarged(RING_GAP, RING_GAP)
    nets = [("VSS",), ("SUB", "VSS")]
    if not wrong_inner:
        nets.reverse()
    for names in nets:
        tap_ring(case, case.top, hole, "ptap", names[0])
        for step, net in enumerate(names[1:], 1):
            pad(case, case.top, hole.right + TAP_WIDTH / 2, hole.center().y + step, net)
        hole = hole.enlarged(TAP_WIDTH + RING_GAP, TAP_WIDTH + RING_GAP)
    return case


def two_instances(name, ringed_first):
    case = Case(name)
    box = case.bbox()
    far = standard(case, case.top, box).right + 2.0 - box.left
    order = [0.0, far] if ringed_first else [far, 0.0]
    for x in order:
        case.place(x, 0)
    return case


def solid_well():
    case = Case("solid_well", device="pmos")
    case.place()
    ntap_hole = case.bbox().enlarged(RING_GAP, RING_GAP)
    well = tap_ring(case, case.top, ntap_hole, "ntap", "TAP").enlarged(0.18, 0.18)
    case.box(case.top, "nwell", well.left, well.bottom, well.right, well.top)
    tap_ring(case, case.top, well.enlarged(RING_GAP, RING_GAP), "ptap", "SUB")
    return case


def deep_well(name, nwell_ring=True):
    case = Case(name, device="nmos")
    case.place()
    box = case.bbox()
    ptap_hole = box.enlarged(RING_GAP, RING_GAP)
    tap_ring(case, case.top, ptap_hole, "ptap", "TAP")
    ring_hole = ptap_hole.enlarged(TAP_WIDTH + RING_GAP, TAP_WIDTH + RING_GAP)
    deep = ring_hole.enlarged(MOAT_WIDTH / 2, MOAT_WIDTH / 2)
    case.box(case.top, "dnwell", deep.left, deep.bottom, deep.right, deep.top)
    moat(case, case.top, ring_hole, [("MOAT", 0.0)])
    if not nwell_ring:
        nwell = case.layout.layer(*LAYERS["nwell"])
        case.top.shapes(nwell).clear()
    return case


def nested_rotated():
    case = Case("nested_rotated")
    block = case.layout.create_cell("block")
    case.place(cell=case.core, parent=block)
    standard(case, block, case.bbox())
    case.label_transform = db.DCplxTrans(1.0, 90, False, 20.0, 10.0)
    case.top.insert(db.DCellInstArray(block.cell_index(), case.label_transform))
    return case


def label_in_subcell():
    case = ringed("label_in_subcell")
    holder = case.layout.create_cell("pad_text")
    moat_label = [label for label in case.labels if label[0] == "MOAT"][0]
    case.labels.remove(moat_label)
    net, x, y = moat_label
    holder.shapes(case.layout.layer(69, 5)).insert(db.DText(net, x, y))
    case.place(cell=holder)
    return case


def label_beside_pad():
    case = ringed("label_beside_pad")
    case.labels = [(net, x + TAP_WIDTH / 2 + GRID, y) if net == "MOAT" else (net, x, y)
                   for net, x, y in case.labels]
    return case


def moat_tap_as_well_tie():
    return ringed("moat_tap_as_well_tie", omit=("ntap",), moat_pads=(("TAP", 0.0),))


def moat_on_vss():
    case = ringed("moat_on_vss", moat_pads=(("VSS", 0.0),))
    pad(case, case.top, -6.0, -6.0, "MOAT", via=False)
    return case


def pin_labels():
    case = ringed("pin_labels")
    case.label_datatype = 16
    return case


def build():
    return [
        # ntap:TAP, ptap:SUB and moat:MOAT all drawn and strapped
        ringed("clean"),
        # p-tap ring in an isolated p-well, deep n-well under an n-well ring
        deep_well("dnwell_clean"),
        # no n-tap ring
        ringed("tap_ring_removed", omit=("ntap",)),
        # n-tap ring cut by one grid step
        ringed("tap_ring_gap", tap_gap=True),
        # moat n-well cut by one grid step
        ringed("moat_gap", moat_gap=True),
        # no moat
        ringed("moat_removed", omit=("moat",)),
        # instance box on the inner edge of the n-tap ring
        moved("instance_at_ring_edge", -RING_GAP),
        # instance box one grid step over the n-tap ring
        moved("instance_over_ring", -RING_GAP - GRID),
        # instance sticking out past the n-tap and p-tap rings
        moved("instance_outside_ring", -2.0),
        # block rings hold one more transistor, own p-tap ring missing
        outer_rings("outer_rings_no_tap_ring", omit=("ptap",)),
        # block rings hold one more transistor, own moat missing
        outer_rings("outer_rings_no_moat", omit=("moat",)),
        # two block p-tap rings holding one and two more transistors
        two_outer_tap_rings("two_outer_tap_rings", outer_first=False),
        # the same, outer ring written first
        two_outer_tap_rings("two_outer_tap_rings_swapped", outer_first=True),
        # two closed p-tap rings, inner on VSS, outer on SUB and VSS
        two_tap_rings("two_tap_rings_inner_wrong", wrong_inner=True),
        # two closed p-tap rings, inner on SUB and VSS, outer on VSS
        two_tap_rings("two_tap_rings_outer_wrong", wrong_inner=False),
        # no via under the MOAT pad
        ringed("moat_floating", moat_via=False),
        # moat via only touching the end of the met1 strap
        ringed("moat_via_touching", touching=True),
        # moat strapped to VSS, MOAT pad left unconnected
        moat_on_vss(),
        # no n-tap ring in the well, moat strapped to TAP
        moat_tap_as_well_tie(),
        # moat strapped to MOAT and to VSS
        ringed("moat_two_nets", moat_pads=(("MOAT", 0.0), ("VSS", 1.0))),
        # ringed instance written first, bare instance to its right
        two_instances("two_instances", ringed_first=True),
        # the same, bare instance written first
        two_instances("two_instances_swapped", ringed_first=False),
        # MOAT pad without its text
        ringed("label_absent", moat_pads=(("", 0.0),)),
        # MOAT text one grid step beside its pad
        label_beside_pad(),
        # MOAT text in a subcell of top
        label_in_subcell(),
        # core and rings in a block placed rotated in top
        nested_rotated(),
        # p-mos core in a solid n-well with an n-tap ring, no moat
        solid_well(),
        # deep n-well without its n-well ring
        deep_well("dnwell_no_nwell_ring", nwell_ring=False),
        # every text on the met2 pin datatype
        pin_labels(),
    ]


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: guard_ring_cases.py FOLDER")
    for case in build():
        case.save(sys.argv[1])
