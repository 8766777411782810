# ------------------------------------------------------------------------------
# rules.py    own LU.b and wide-metal spacing check
# ------------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ------------------------------------------------------------------------------
# N+ active is Activ outside pSD and nSD.block, as the kit's deck derives it.
# A substrate tie is contacted Activ under pSD, outside NWell and PWell.block.
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules of the specification
# ------------------------------------------------------------------------------
LU_B_UM = 20.0

# name      layer        space um  wider than um  run above um
SPACING = [
    ("M1.e",   "Metal1",    0.22,     0.30,          1.0),
    ("M1.f",   "Metal1",    0.60,    10.0,          10.0),
    ("M2.e",   "Metal2",    0.24,     0.39,          1.0),
    ("M2.f",   "Metal2",    0.60,    10.0,          10.0),
    ("M3.e",   "Metal3",    0.24,     0.39,          1.0),
    ("M3.f",   "Metal3",    0.60,    10.0,          10.0),
    ("M4.e",   "Metal4",    0.24,     0.39,          1.0),
    ("M4.f",   "Metal4",    0.60,    10.0,          10.0),
    ("M5.e",   "Metal5",    0.24,     0.39,          1.0),
    ("M5.f",   "Metal5",    0.60,    10.0,          10.0),
    ("TM2.bR", "TopMetal2", 5.00,     5.0,          50.0),
]

CIRCLE_POINTS = 256
SHOWN         = 5


class Unreadable(Exception):
    pass


def read(path, name=None):
    """The GDS's top cell, or Unreadable."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Unreadable(f"{path}: no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    measured = [ACTIV] + list(METALS.values())
    if all(region(layout, cell, layer).is_empty() for layer in measured):
        raise Unreadable(f"{path}: cell {cell.name} holds nothing on Activ or on a measured metal")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    """Polygon inside a circle of radius (dbu), so that coverage is never overstated."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.2f}, {center.y * dbu:.2f})"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def latch_up(layout, cell):
    """Worst distance from N+ outside an n-well to a substrate tie; violations."""
    dbu = layout.dbu
    get = lambda layer: region(layout, cell, layer)
    nplus = get(ACTIV) - get(PSD) - get(NSD_BLOCK) - get(NWELL)
    ties = ((get(ACTIV) & get(PSD)) - get(NWELL) - get(PWELL_BLOCK)).interacting(get(CONT))
    if nplus.is_empty():
        print("LU.b    no N+ area outside an n-well")
        return []
    if ties.is_empty():
        print(f"LU.b    {nplus.count()} N+ areas and no substrate tie")
        return [where(polygon.bbox(), dbu) for polygon in nplus.each()]

    def uncovered(distance_um):
        reach = db.Region([polygon.minkowski_sum(disk(distance_um / dbu), False) for polygon in ties.each()])
        return nplus - reach

    low, high = 0.0, LU_B_UM
    for _ in range(20):
        if uncovered(high).is_empty():
            break
        low, high = high, 2 * high
    for _ in range(30):
        if high - low < 0.005:
            break
        middle = (low + high) / 2
        low, high = (middle, high) if not uncovered(middle).is_empty() else (low, middle)
    missed = uncovered(LU_B_UM)
    status = "met" if missed.is_empty() else "missed"
    print(f"LU.b    worst distance from N+ to a substrate tie: {high:.3f} um, at most {LU_B_UM:g}, {status}")
    return [where(polygon.bbox(), dbu) for polygon in missed.each()]


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def spacing(layout, cell, rule):
    """Least space beside a wide line over a long run; violations."""
    name, layer, space, width, run = rule
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{name:7} no {layer} line wider than {width:g} um")
        return []
    # Unshielded, because the wide lines are part of the metal too, and
    # KLayout lets a line's own edge shield it from its neighbour.
    search = max(2 * space, space + 1.0)
    pairs = metal.separation_check(wide, round(search / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        print(f"{name:7} no space under {search:g} um beside a {layer} line wider than {width:g} um")
        return []
    least = min(pair.distance() for pair in pairs.each()) * dbu
    found = [pair for pair in pairs.each() if pair.distance() * dbu < space - dbu / 2]
    status = "met" if not found else "missed"
    print(f"{name:7} least space beside a {layer} line wider than {width:g} um: {least:.3f} um, at least {space:g}, {status}")
    return [where(pair.bbox(), dbu) for pair in found]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# Exit 0 when every rule holds, 1 on a violation, 2 when the GDS can't be read.
def main(arguments):
    if not 1 <= len(arguments) <= 2:
        print("usage: rules.py GDS [TOP]")
        return 2
    try:
        layout, cell = read(*arguments)
    except Unreadable as error:
        print(f"rules: can't read {error}")
        return 2
    print(f"rules: {arguments[0]}, cell {cell.name}")
    failed = 0
    for name, check in [("LU.b", lambda: latch_up(layout, cell))] + \
                       [(rule[0], lambda rule=rule: spacing(layout, cell, rule)) for rule in SPACING]:
        places = check()
        for place in places[:SHOWN]:
            print(f"        {name} violation at {place}")
        if len(places) > SHOWN:
            print(f"        and {len(places) - SHOWN} more")
        failed += len(places)
    print(f"rules: {'FAIL, ' + str(failed) + ' violations' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
