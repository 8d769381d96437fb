# ----------------------------------------------------------------------
# guard_ring.py  guard rings around every instance of a cell
# ----------------------------------------------------------------------

import sys

import klayout.db as db

LAYERS = {
    "nwell":  (64, 20),
    "dnwell": (64, 18),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
}

# Conductor pairs, joined where their areas overlap
CONTACTS = [
    ("ntap",   "licon"),
    ("ptap",   "licon"),
    ("sd",     "licon"),
    ("poly",   "licon"),
    ("licon",  "li"),
    ("li",     "mcon"),
    ("mcon",   "met1"),
    ("met1",   "via"),
    ("via",    "met2"),
    ("met2",   "via2"),
    ("via2",   "met3"),
    ("met3",   "via3"),
    ("via3",   "met4"),
    ("met4",   "via4"),
    ("via4",   "met5"),
    ("nwell",  "ntap"),
    ("dnwell", "nwell"),
]

LABEL_LAYERS = {
    "li":   67,
    "met1": 68,
    "met2": 69,
    "met3": 70,
    "met4": 71,
    "met5": 72,
}
LABEL_DATATYPES = (5, 16)

KINDS = ("ptap", "ntap", "moat", "dnwell")
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

def parse_rings(arguments):
    rings = []
    for argument in arguments:
        kind, colon, net = argument.partition(":")
        if kind not in KINDS or not colon or not net or ":" in net:
            raise InputError("bad RING '%s', expected KIND:NET with KIND one of %s"
                             % (argument, ", ".join(KINDS)))
        rings.append((kind, net))
    return rings


def load(path):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise InputError("cannot read %s: %s" % (path, error.strerror))
    if header != GDS_HEADER:
        raise InputError("%s is not a GDS stream" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    return layout


def instances(top, cell):
    found = []
    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() == cell.cell_index():
            found.append(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return sorted(found, key=lambda t: (t.disp.x, t.disp.y, str(t)))


# ----------------------------------------------------------------------
# Layers, flattened from the top cell
# ----------------------------------------------------------------------

def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def conductors(layout, top):
    drawn = {name: flat(layout, top, name) for name in LAYERS}
    layers = {name: drawn[name] for name in LAYERS
              if name not in ("diff", "tap", "nsdm", "psdm")}

    # A tap polygon with both implants is split, since the butted n+/p+ is a junction.
    layers["ntap"] = (drawn["tap"] & drawn["nsdm"]).merged()
    layers["ptap"] = (drawn["tap"] - drawn["nsdm"]).merged()
    layers["sd"] = (drawn["diff"] - drawn["poly"]).merged()
    return drawn, layers


def gates(layout, cell):
    return (flat(layout, cell, "poly") & flat(layout, cell, "diff")).merged()


def labels(layout, top):
    found = {}
    for conductor, number in LABEL_LAYERS.items():
        texts = db.Texts()
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                texts.insert(shape.text)
        if not texts.is_empty():
            found[conductor] = texts
    return found


def trace(layers, start, seed):
    reached = {name: db.Region() for name in layers}
    reached[start] = layers[start].overlapping(seed)
    frontier = {start: reached[start]}
    while frontier:
        grown = {}
        for near, far in CONTACTS + [(b, a) for a, b in CONTACTS]:
            if near not in frontier:
                continue
            new = layers[far].overlapping(frontier[near]) - reached[far]
            if new.is_empty():
                continue
            reached[far] = (reached[far] + new).merged()
            grown[far] = (grown.get(far, db.Region()) + new).merged()
        frontier = grown
    return reached


def nets(reached, texts):
    names = set()
    for conductor, collection in texts.items():
        for text in collection.interacting(reached[conductor]).each():
            names.add(text.string)
    return sorted(names)


# ----------------------------------------------------------------------
# Ring candidates
# ----------------------------------------------------------------------

def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(i))))
            for i in range(polygon.holes())]


def with_holes(region):
    return [polygon for polygon in region.each() if polygon.holes()]


def candidates(drawn, layers):
    # kind: (polygon, areas that may hold the instance, seed layer), and
    # for an n+ ring the n-well that it ties, which must hold the instance
    # too, so a moat's own n+ tap never counts as the well tie
    nwell_rings = db.Region(with_holes(layers["nwell"]))

    found = {
        "ptap": [(p, hole_regions(p), "ptap")
                 for p in with_holes((drawn["tap"] & drawn["psdm"]).merged())],
        "ntap": [(p, hole_regions(p), "ntap",
                  layers["nwell"].interacting(db.Region(p)))
                 for p in with_holes(layers["ntap"])],
        "moat": [(p, hole_regions(p), "nwell")
                 for p in with_holes(layers["nwell"])],
        "dnwell": [],
    }

    # The n-well ring must cover the whole outline of the deep n-well.
    for polygon in layers["dnwell"].each():
        outline = db.Edges(polygon)
        if outline.outside_part(nwell_rings).is_empty():
            found["dnwell"].append((polygon, [db.Region(polygon)], "dnwell"))
    return found


def covers(area, box):
    return (db.Region(box) - area).is_empty()


# ----------------------------------------------------------------------
# Verdict for one instance and one required ring
# ----------------------------------------------------------------------

def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def judge(kind, net, box, others, rings, net_of):
    closed = []
    for number, ring in enumerate(rings):
        if len(ring) > 3 and not covers(ring[3], box):
            continue
        for area in ring[1]:
            if covers(area, box):
                count = others.overlapping(area).count()
                closed.append((count, number))
                break
    if not closed:
        where = " in its n-well" if kind == "ntap" else ""
        return False, "fail: no closed %s ring%s encloses the instance" % (kind, where)

    clean = [number for count, number in closed if count == 0]
    for number in clean:
        if net_of(number) == [net]:
            return True, ("closed, encloses the instance, no other transistor, reaches %s  pass"
                          % net)
    if not clean:
        fewest = min(count for count, number in closed)
        noun = "transistor" if fewest == 1 else "transistors"
        if len(closed) == 1:
            return False, ("fail: the only closed %s ring also encloses %d other %s"
                           % (kind, fewest, noun))
        return False, ("fail: all %d closed %s rings also enclose other transistors, %d at least"
                       % (len(closed), kind, fewest))

    # Report the ring nearest to passing: one reaching the net among others comes first.
    reached = min((net not in net_of(number), len(net_of(number)), net_of(number))
                  for number in clean)[2]
    if not reached:
        return False, "fail: reaches no labelled net"
    if net in reached:
        return False, "fail: reaches %s" % listing(reached)
    return False, "fail: reaches %s, not %s" % (listing(reached), net)


def main(arguments):
    if len(arguments) < 4:
        raise InputError("usage: guard_ring.py GDS TOP CELL RING [RING ...], RING = KIND:NET")
    path, top_name, cell_name = arguments[:3]
    required = parse_rings(arguments[3:])

    layout = load(path)
    top = layout.cell(top_name)
    if top is None:
        raise InputError("%s has no cell %s" % (path, top_name))
    cell = layout.cell(cell_name)
    placements = instances(top, cell) if cell else []
    if not placements:
        raise InputError("no instance of %s under %s" % (cell_name, top_name))
    if cell.bbox().empty():
        raise InputError("cell %s is empty" % cell_name)

    texts = labels(layout, top)
    named = {text.string for collection in texts.values() for text in collection.each()}
    for kind, net in required:
        if net not in named:
            raise InputError("no label %s in %s" % (net, top_name))

    drawn, layers = conductors(layout, top)
    rings = candidates(drawn, layers)
    all_gates = gates(layout, top)
    own_gates = gates(layout, cell)
    traced = {}

    def net_of(kind):
        def lookup(number):
            if (kind, number) not in traced:
                polygon, areas, seed = rings[kind][number][:3]
                reached = trace(layers, seed, db.Region(polygon))
                traced[kind, number] = nets(reached, texts)
            return traced[kind, number]
        return lookup

    failures = 0
    for transform in placements:
        box = cell.bbox().transformed(transform)
        others = (all_gates - own_gates.transformed(transform)).merged()
        x, y = transform.disp.x * layout.dbu, transform.disp.y * layout.dbu
        for kind, net in required:
            passed, verdict = judge(kind, net, box, others, rings[kind], net_of(kind))
            failures += not passed
            print("%s at (%.3f, %.3f) %s:%s  %s"
                  % (cell_name, x, y, kind, net, verdict))

    total = len(placements) * len(required)
    if failures:
        print("guard_ring: FAIL (%d of %d rings)" % (failures, total))
        return 1
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as error:
        print("guard_ring: %s" % error, file=sys.stderr)
        sys.exit(2)
