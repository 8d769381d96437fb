# ----------------------------------------------------------------------
# ring_variants.py  changed copies of a built guard ring cell
# ----------------------------------------------------------------------

import sys

import klayout.db as db

# no __pycache__ under tests/cases
sys.dont_write_bytecode = True
from sky130_layers import LAYERS

LABELS = [(layer, datatype) for layer in range(67, 73) for datatype in (5, 16)]
PAD_LABELS = [(69, 5), (69, 16)]

# Drawn sizes of the added rings and transistor, in nm
GRID        = 5
TAP_WIDTH   = 410
LI_INSET    = 40
MET1_INSET  = 60
IMPLANT     = 125
MOAT_WIDTH  = 1070
RING_GAP    = 1000
CUT         = 170
VIA         = 150
VIA_PITCH   = 320
PAD_WIDTH   = 1000
PAD_HEIGHT  = 320
BRIDGE      = 500
WELL_MARGIN = 180


class VariantError(Exception):
    pass


def snap(value):
    return GRID * round(value / GRID)


# ----------------------------------------------------------------------
# Shapes of the top cell
# ----------------------------------------------------------------------

class Cell:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def shapes(self, name):
        return self.cell.shapes(self.index(name))

    def region(self, name):
        return db.Region(self.shapes(name)).merged()

    def figures(self, name):
        return [shape for shape in self.shapes(name).each()
                if shape.is_box() or shape.is_polygon() or shape.is_path()]

    def overlapping(self, name, region):
        return [shape for shape in self.figures(name)
                if not (db.Region(shape.polygon) & region).is_empty()]

    def erase(self, name, region):
        found = self.overlapping(name, region)
        for shape in found:
            self.shapes(name).erase(shape)
        return len(found)

    def cut(self, name, region, slot):
        found = [shape for shape in self.overlapping(name, region)
                 if not (db.Region(shape.polygon) & slot).is_empty()]
        for shape in found:
            remainder = db.Region(shape.polygon) - slot
            self.shapes(name).erase(shape)
            self.shapes(name).insert(remainder)
        return len(found)

    def box(self, name, box):
        self.shapes(name).insert(box)

    def frame(self, name, hole, width):
        self.shapes(name).insert(db.Region(hole.enlarged(width, width)) - db.Region(hole))

    def texts(self, layers=LABELS):
        found = []
        for number, datatype in layers:
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            found += [(index, shape.text) for shape in self.cell.shapes(index).each(db.Shapes.STexts)]
        return found


def hole_box(polygon):
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def covers(polygon, box):
    return any((db.Region(box) - db.Region(db.Polygon(list(polygon.each_point_hole(i))))).is_empty()
               for i in range(polygon.holes()))


def enclosing(region, box):
    found = [polygon for polygon in region.each() if polygon.holes() and covers(polygon, box)]
    return sorted(found, key=lambda polygon: hole_box(polygon).area())


# ----------------------------------------------------------------------
# Rings of a built cell, found from the geometry
# ----------------------------------------------------------------------

class Ring:
    def __init__(self, top, tap):
        self.tap = tap
        nsdm = top.region("nsdm") & db.Region(tap)
        self.kind = "ntap" if nsdm.area() * 2 > tap.area() else "ptap"
        self.li = self.over(top, "li", db.Region(tap))
        self.met1 = self.over(top, "met1", db.Region(self.li))
        self.vias = top.region("via") & db.Region(self.met1)
        self.net = self.pad_net(top)

    @staticmethod
    def over(top, name, below):
        found = [polygon for polygon in top.region(name).each()
                 if polygon.holes() and not (db.Region(polygon) & below).is_empty()]
        if len(found) != 1:
            raise VariantError("found %d %s rings over a tap ring, expected 1" % (len(found), name))
        return found[0]

    def pad_net(self, top):
        pads = top.region("met2").interacting(self.vias)
        labels = db.Texts([text for index, text in top.texts(PAD_LABELS)])
        names = {text.string for text in labels.interacting(pads).each()}
        if len(names) > 1:
            raise VariantError("tap ring pad holds labels %s" % ", ".join(sorted(names)))
        return names.pop() if names else None


class Rings:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = Cell(layout, top)
        core = layout.cell(top.name + "_core")
        placed = [inst for inst in top.each_inst()
                  if core is not None and inst.cell_index == core.cell_index()]
        if len(placed) != 1:
            raise VariantError("%s holds %d instances of %s_core, expected 1"
                               % (top.name, len(placed), top.name))
        self.instance = placed[0]
        self.box = self.instance.bbox()

        taps = enclosing(self.top.region("tap"), self.box)
        if not taps:
            raise VariantError("no tap ring in %s encloses the %s_core instance" % (top.name, top.name))
        self.taps = [Ring(self.top, polygon) for polygon in taps]

        moats = enclosing(self.top.region("nwell"), self.box)
        self.moat = moats[0] if moats else None
        self.moat_tap = None
        if self.moat is not None:
            inside = [ring for ring in self.taps
                      if not (db.Region(ring.tap) & db.Region(self.moat)).is_empty()]
            self.moat_tap = inside[0] if inside else None
        self.deep = self.moat is not None and not \
            self.top.region("dnwell").interacting(db.Region(self.moat)).is_empty()

    def inner(self):
        return self.taps[0]

    def need_moat(self):
        if self.moat is None or self.moat_tap is None:
            raise VariantError("no n-well moat with an n+ tap ring encloses the instance")
        return self.moat, self.moat_tap

    def neighbour(self):
        moat, moat_tap = self.need_moat()
        position = self.taps.index(moat_tap)
        if position == 0:
            raise VariantError("no tap ring inside the moat")
        return self.taps[position - 1]

    # Rings from the inside out, as (kind, net); the moat carries its n+ tap's net.
    def sequence(self):
        order = []
        for ring in self.taps:
            if ring.net is None:
                raise VariantError("the %s ring has no labelled pad" % ring.kind)
            if ring is self.moat_tap:
                order.append(("dnwell" if self.deep else "moat", ring.net))
            else:
                order.append((ring.kind, ring.net))
        return order

    def outermost(self):
        boxes = [ring.tap.bbox() for ring in self.taps]
        if self.moat is not None:
            boxes.append(self.moat.bbox())
        return max(box.right for box in boxes)


# ----------------------------------------------------------------------
# Changes
# ----------------------------------------------------------------------

def slot_height(rings, polygons):
    # Move the slot off the contacts, so no cut or via bridges it.
    holes = [hole_box(polygon) for polygon in polygons]
    left = min(polygon.bbox().left for polygon in polygons)
    right = max(hole.left for hole in holes)
    bottom = max(hole.bottom for hole in holes)
    top = min(hole.top for hole in holes)
    middle = snap((bottom + top) / 2)
    contacts = rings.top.region("licon") + rings.top.region("mcon") + rings.top.region("via")
    for step in range(0, (top - bottom) // GRID):
        for y in (middle + step * GRID, middle - step * GRID):
            slot = db.Region(db.Box(left, y, right, y + GRID))
            if (slot & contacts).is_empty():
                return y
    raise VariantError("no place on the left side clear of contacts for a slot")


def slot_across(rings, layers):
    y = slot_height(rings, [polygon for name, polygon in layers])
    for name, polygon in layers:
        slot = db.Region(db.Box(polygon.bbox().left, y, hole_box(polygon).left, y + GRID))
        if not rings.top.cut(name, db.Region(polygon), slot):
            raise VariantError("nothing on %s to cut" % name)


def tap_ring_removed(rings):
    if not rings.top.erase("tap", db.Region(rings.inner().tap)):
        raise VariantError("no tap shapes to delete")


def tap_ring_gap(rings):
    ring = rings.inner()
    slot_across(rings, [("tap", ring.tap), ("li", ring.li), ("met1", ring.met1)])


def moat_gap(rings):
    moat, ring = rings.need_moat()
    slot_across(rings, [("nwell", moat), ("tap", ring.tap), ("li", ring.li), ("met1", ring.met1)])


def moat_removed(rings):
    moat, ring = rings.need_moat()
    if not rings.top.erase("nwell", db.Region(moat)):
        raise VariantError("no n-well shapes to delete")


def instance_moved(rings):
    shift = snap(rings.outermost() + 1000 - rings.box.right)
    rings.instance.transform(db.Trans(db.Vector(shift, 0)))


def moat_strap_cut(rings):
    moat, ring = rings.need_moat()
    if not rings.top.erase("via", ring.vias):
        raise VariantError("no via under the %s pad" % ring.net)


# A met1 bridge from the left side of one ring to the left side of the
# ring inside it
def bridge(rings, ring, other):
    outer, inner = hole_box(ring.met1), hole_box(other.met1)
    left = snap((ring.met1.bbox().left + outer.left) / 2)
    right = snap((other.met1.bbox().left + inner.left) / 2)
    middle = snap((inner.bottom + inner.top) / 2)
    rings.top.box("met1", db.Box(left, middle - BRIDGE // 2, right, middle + BRIDGE // 2))


def moat_to_other_net(rings):
    moat_strap_cut(rings)
    moat, ring = rings.need_moat()
    bridge(rings, ring, rings.neighbour())


# The p+ substrate ring cut from its pad and strapped to the tap ring
# inside it, so it reaches that ring's net and not its own
def substrate_ring_to_tap_ring(rings):
    found = [position for position, ring in enumerate(rings.taps)
             if position > 0 and ring.kind == "ptap" and ring is not rings.moat_tap]
    if not found:
        raise VariantError("no p+ ring with a tap ring inside it")
    ring, other = rings.taps[found[0]], rings.taps[found[0] - 1]
    if not rings.top.erase("via", ring.vias):
        raise VariantError("no via under the %s pad" % ring.net)
    bridge(rings, ring, other)


# Every shape of the ring cell deleted, its instance kept: the rings of
# the cells above are all that is left round it
def own_rings_removed(rings):
    cell = rings.top.cell
    for index in rings.layout.layer_indexes():
        cell.shapes(index).clear()


# ----------------------------------------------------------------------
# Block rings round the ring cell and one more transistor
# ----------------------------------------------------------------------

def transistor(block, x, y, pmos):
    diff = db.Box(x, y, x + 1200, y + 650)
    block.box("diff", diff)
    block.box("poly", db.Box(x + 500, y - 205, x + 700, y + 855))
    block.box("psdm" if pmos else "nsdm", diff.enlarged(IMPLANT, IMPLANT))
    if pmos:
        block.box("nwell", diff.enlarged(WELL_MARGIN, WELL_MARGIN))
    return diff.enlarged(WELL_MARGIN, WELL_MARGIN + 205)


def contacts(block, hole, width):
    middle = hole.center()
    offset = (width - CUT) // 2
    corners = [(hole.left - width + offset, middle.y - CUT // 2),
               (hole.right + offset, middle.y - CUT // 2),
               (middle.x - CUT // 2, hole.top + offset)]
    for x, y in corners:
        for name in ("licon", "mcon"):
            block.box(name, db.Box(x, y, x + CUT, y + CUT))


def pad(block, hole, width, net):
    x = snap(hole.center().x)
    y = snap(hole.bottom - width / 2)
    area = db.Box(x - PAD_WIDTH // 2, y - PAD_HEIGHT // 2, x + PAD_WIDTH // 2, y + PAD_HEIGHT // 2)
    block.box("met1", area)
    block.box("met2", area)
    for shift in (-VIA_PITCH, 0, VIA_PITCH):
        block.box("via", db.Box(x + shift - VIA // 2, y - VIA // 2, x + shift + VIA // 2, y + VIA // 2))
    for name in ("licon", "mcon"):
        block.box(name, db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))
    block.cell.shapes(block.layout.layer(*PAD_LABELS[0])).insert(db.Text(net, x, y))


def tap_ring(block, hole, kind, net):
    block.frame("tap", hole, TAP_WIDTH)
    implant = "nsdm" if kind == "ntap" else "psdm"
    block.frame(implant, hole.enlarged(-IMPLANT, -IMPLANT), TAP_WIDTH + 2 * IMPLANT)
    block.frame("li", hole.enlarged(-LI_INSET, -LI_INSET), TAP_WIDTH - 2 * LI_INSET)
    block.frame("met1", hole.enlarged(-MET1_INSET, -MET1_INSET), TAP_WIDTH - 2 * MET1_INSET)
    contacts(block, hole, TAP_WIDTH)
    pad(block, hole, TAP_WIDTH, net)
    return hole.enlarged(TAP_WIDTH, TAP_WIDTH)


def moat(block, hole, net, deep):
    block.frame("nwell", hole, MOAT_WIDTH)
    if deep:
        half = MOAT_WIDTH // 2
        block.box("dnwell", hole.enlarged(half, half))
    margin = (MOAT_WIDTH - TAP_WIDTH) // 2
    tap_ring(block, hole.enlarged(margin, margin), "ntap", net)
    return hole.enlarged(MOAT_WIDTH, MOAT_WIDTH)


def outer_rings(rings, removal):
    order = rings.sequence()
    pmos = rings.inner().kind == "ntap"
    removal(rings)

    # The new top takes the ring cell's name, so TOP and CELL stay as built.
    layout, inner = rings.layout, rings.top.cell
    name = inner.name
    inner.name = name + "_inner"
    block = Cell(layout, layout.create_cell(name))
    block.cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))

    # The rule reads labels of the top cell only, so the ring cell's labels are repeated there.
    for index, text in rings.top.texts():
        block.cell.shapes(index).insert(text)

    area = inner.bbox()
    extra = transistor(block, area.right + RING_GAP, snap(rings.box.center().y), pmos)
    hole = (area + extra).enlarged(RING_GAP, RING_GAP)
    for kind, net in order:
        if kind in ("moat", "dnwell"):
            hole = moat(block, hole, net, kind == "dnwell")
        else:
            hole = tap_ring(block, hole, kind, net)
        hole = hole.enlarged(RING_GAP, RING_GAP)


def outer_rings_own_tap_missing(rings):
    outer_rings(rings, tap_ring_removed)


def outer_rings_own_moat_missing(rings):
    outer_rings(rings, moat_removed)


VARIANTS = {
    "tap_ring_removed":             tap_ring_removed,
    "tap_ring_gap":                 tap_ring_gap,
    "moat_gap":                     moat_gap,
    "moat_removed":                 moat_removed,
    "instance_moved":               instance_moved,
    "outer_rings_own_tap_missing":  outer_rings_own_tap_missing,
    "outer_rings_own_moat_missing": outer_rings_own_moat_missing,
    "moat_strap_cut":               moat_strap_cut,
    "moat_to_other_net":            moat_to_other_net,
    "substrate_ring_to_tap_ring":   substrate_ring_to_tap_ring,
    "own_rings_removed":            own_rings_removed,
}


def main(arguments):
    if len(arguments) != 4 or arguments[3] not in VARIANTS:
        raise VariantError("usage: ring_variants.py IN.gds OUT.gds TOP VARIANT, VARIANT one of %s"
                           % ", ".join(VARIANTS))
    source, target, name, variant = arguments
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(name)
    if top is None:
        raise VariantError("%s has no cell %s" % (source, name))
    if layout.dbu != 0.001:
        raise VariantError("%s has a database unit of %g um, expected 0.001" % (source, layout.dbu))
    VARIANTS[variant](Rings(layout, top))
    layout.write(target)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (VariantError, RuntimeError) as error:
        sys.exit("ring_variants: %s" % error)
