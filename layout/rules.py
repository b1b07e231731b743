"""Own layout rules"""

# Layers, from the kit's KLayout layer table and DRC deck:
#   Activ 1/0, Cont 6/0, nSD block 7/21, pSD 14/0, NWell 31/0, PWell block 46/21,
#   Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0.
# N+ is Activ not covered by pSD or the nSD block, as in the deck. A substrate tie
# is pSD Activ outside NWell and PWell block that holds a contact, since an
# uncontacted tap ties nothing.

import math
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_DISTANCE = 20.0
DISK_SIDES = 256

# Wide-line spacing: (layer, width above, run above, space)
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(2)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    return db.Region(shapes).merged()


def disk(radius_dbu):
    # Round towards the centre, so the polygon stays inside the circle and no point past the limit passes
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(int(radius_dbu * math.cos(angle)), int(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def latchup_violations(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    outside_well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK) - outside_well).merged()
    ties = (activ & psd) - outside_well
    ties = ties.interacting(region(layout, cell, CONT))
    print(f"latch-up: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")
    if nplus.is_empty():
        return 0

    # Flag every N+ area with any part beyond the distance
    reach = db.Region()
    radius = int(round(LATCHUP_DISTANCE / layout.dbu))
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disk(radius), False))
    far = nplus - reach.merged()
    return nplus.interacting(far).count()


def wide_space_violations(layout, cell):
    errors = {}
    for name, layer, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue

        # Keep the parts wider than the threshold, as the kit's deck does
        half = int(round(width / 2 / layout.dbu))
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Check unshielded, because a wide line's own edges would otherwise shield
        # it from a wide neighbour and hide the gap between them
        pairs = metal.separation_check(
            wide, int(round(space / layout.dbu)), False, db.Region.Euclidian, None,
            int(round(run / layout.dbu)) + 1, None, False)
        if pairs.is_empty():
            continue
        errors.setdefault(name, db.Region())
        errors[name].insert(pairs.polygons(1))

    # Count each gap once, whichever rules it breaks
    total = 0
    for name, found in errors.items():
        count = found.merged().count()
        print(f"wide spacing: {name} {count} gaps too narrow")
        total += count
    return total


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        shapes.max_depth = 0
        for item in shapes.each():
            found.add(item.shape().text_string)
    return found


def check_ports(netlist, layout, cell, name):
    # Check that the layout is the one extracted: every port of its subcircuit is labelled
    try:
        text = re.sub(r"\n\+", " ", open(netlist).read())
    except OSError as error:
        fail(f"cannot read {netlist}: {error}")
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        fail(f"{netlist} has no subcircuit {name}")
    ports = [port for port in match.group(1).split() if "=" not in port]
    missing = [port for port in ports if port not in labels(layout, cell)]
    if missing:
        fail(f"{name} has no label for port {' '.join(missing)} of {netlist}")
    print(f"ports {' '.join(ports)} of {netlist} are labelled")


def main(argv):
    arguments = argv[1:]
    netlist = None
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        if at + 1 >= len(arguments):
            fail("--netlist needs a file")
        netlist = arguments[at + 1]
        del arguments[at:at + 2]
    if len(arguments) != 2:
        fail("usage: rules.py LAYOUT.gds CELL [--netlist NETLIST.spice]")
    path, name = arguments

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} has no cell {name}")
    print(f"read {path}, cell {name}, {layout.cells()} cells, database unit {layout.dbu} um")
    if netlist:
        check_ports(netlist, layout, cell, name)

    # Check both rules
    latchup = latchup_violations(layout, cell)
    wide = wide_space_violations(layout, cell)
    print(f"lu_b_violations = {latchup}")
    print(f"wide_space_violations = {wide}")


if __name__ == "__main__":
    main(sys.argv)
