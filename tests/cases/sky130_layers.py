# ----------------------------------------------------------------------
# sky130_layers.py  GDS layers of the guard ring test layouts
# ----------------------------------------------------------------------
#
# Kept apart from the table in checks/guard_ring.py, so a wrong number in
# the rule is not copied into the layouts that test it.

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
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
}
