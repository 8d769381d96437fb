# ----------------------------------------------------------------------
# net_capacitance.py  capacitance on nets of an extracted netlist
# ----------------------------------------------------------------------
#
# python3 layout/net_capacitance.py NETLIST NET...
#
# Prints "NET = F fF" for each net: the sum of every capacitor with one
# end on the net and the other elsewhere. A net's pieces, which the
# extraction names NET__*, count as the net, and a capacitor between two
# pieces of one net is left out. Exits 2 on a missing file, a capacitor
# line that it cannot read, or a net that no capacitor touches.

import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class InputError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)[fF]?", text)
    if not match:
        raise InputError("capacitance '%s' is not a number" % text)
    return float(match.group(1)) * SCALE[match.group(2)]


def net_of(node):
    return node.split("__")[0]


def totals(path):
    try:
        handle = open(path)
    except OSError as error:
        raise InputError("cannot read %s: %s" % (path, error.strerror))
    found = {}
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not fields[0][0] in "cC":
                continue
            if len(fields) < 4:
                raise InputError("line %d is no capacitor: %s" % (number, line.strip()))
            try:
                farads = value(fields[3])
            except InputError as error:
                raise InputError("line %d: %s" % (number, error))
            a, b = net_of(fields[1]), net_of(fields[2])
            if a == b:
                continue
            found[a] = found.get(a, 0.0) + farads
            found[b] = found.get(b, 0.0) + farads
    return found


def main(arguments):
    if len(arguments) < 2:
        raise InputError("usage: net_capacitance.py NETLIST NET...")
    found = totals(arguments[0])
    for net in arguments[1:]:
        if net not in found:
            raise InputError("no capacitor touches net %s" % net)
        print("%s = %.2f fF" % (net, found[net] * 1e15))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        print("net_capacitance: %s" % error, file=sys.stderr)
        sys.exit(2)
