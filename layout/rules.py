# ------------------------------------------------------------------------------
# rules.py    own LU.b, wide-metal, supply port and guard ring check
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ------------------------------------------------------------------------------
# N+ active is Activ outside pSD and nSD.block, as the kit's deck derives it.
# A substrate tie is contacted Activ under pSD, outside NWell and PWell.block,
# and a well tie contacted N+ active inside NWell.
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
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

# ------------------------------------------------------------------------------
# Supply ports
# ------------------------------------------------------------------------------
# Magic takes one label of a net as its port. A supply label must therefore
# stand on metal as wide as that layer's ESD bus for 2 kV, the melt rule that
# sized the clamp's buses: half the current per um at which a line melts under
# a 150 ns rectangular pulse, heated adiabatically from 85 C. Thickness and
# sheet resistance come from the kit's typical interconnect stack.
SUPPLIES = ("VDD", "VSS")
STACK    = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")

HBM_KV      = 2.0
HBM_OHM     = 1500.0
PULSE_S     = 150e-9
HEAT_J_CM3K = 2.43       # AlCu
ALPHA_PER_K = 0.0039
MELT_C      = 660.0
AMBIENT_C   = 85.0
REFERENCE_C = 27.0
MELT_MARGIN = 2.0        # on current

# Magic reads a label from a metal's drawing, text or pin layer, and counts the
# pin shape as metal.
# layer          drawing    text        pin
LABELLED = {
    "Metal1":    ((8, 0),   (8, 25),   (8, 2)),
    "Metal2":    ((10, 0),  (10, 25),  (10, 2)),
    "Metal3":    ((30, 0),  (30, 25),  (30, 2)),
    "Metal4":    ((50, 0),  (50, 25),  (50, 2)),
    "Metal5":    ((67, 0),  (67, 25),  (67, 2)),
    "TopMetal1": ((126, 0), (126, 25), (126, 2)),
    "TopMetal2": ((134, 0), (134, 25), (134, 2)),
}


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
    measured = [ACTIV] + list(METALS.values()) + [drawing for drawing, _, _ in LABELLED.values()]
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
# Guard rings
# ------------------------------------------------------------------------------
def rings(layout, cell):
    """MOS actives in no closed ring of contacted tie of their own kind; violations."""
    dbu = layout.dbu
    get = lambda layer: region(layout, cell, layer)
    activ, nwell, contacts = get(ACTIV), get(NWELL), get(CONT)
    nplus = activ - get(PSD) - get(NSD_BLOCK)
    ties = {
        "nmos": ((activ & get(PSD)) - nwell - get(PWELL_BLOCK)).interacting(contacts),
        "pmos": (nplus & nwell).interacting(contacts),
    }
    devices = activ.overlapping(get(GATPOLY))
    kinds = {"nmos": devices.not_overlapping(nwell), "pmos": devices.overlapping(nwell)}
    if devices.is_empty():
        print("ring    no MOS active")
        return []

    # A ring encloses what lies in one of its holes, so an opened ring
    # encloses nothing.
    missed = []
    for kind, found in kinds.items():
        holes = db.Region()
        for ring in ties[kind].each():
            for index in range(ring.holes()):
                holes.insert(db.Polygon(list(ring.each_point_hole(index))))
        outside = found.not_inside(holes)
        missed += [f"{where(polygon.bbox(), dbu)}, {kind} active {polygon.bbox().width() * dbu:.2f} x "
                   f"{polygon.bbox().height() * dbu:.2f} um" for polygon in outside.each()]
    status = "met" if not missed else "missed"
    print(f"ring    MOS actives outside a closed ring of their own tie: {len(missed)} of {devices.count()}, {status}")
    return missed


# ------------------------------------------------------------------------------
# Supply ports
# ------------------------------------------------------------------------------
def bus_widths(path=STACK):
    """2 kV ESD bus width in um of every labelled layer, from the kit's stack."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    stack = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*CONDUCTOR\s+(\w+)\s*\{(.*)\}", line)
            if match:
                fields = dict(re.findall(r"(\w+)\s*=\s*([-+.\w]+)", match.group(2)))
                stack[match.group(1)] = fields
    widths = {}
    heating = math.log((1 + ALPHA_PER_K * (MELT_C - REFERENCE_C)) / (1 + ALPHA_PER_K * (AMBIENT_C - REFERENCE_C)))
    for layer in LABELLED:
        try:
            thickness = float(stack[layer]["THICKNESS"]) * 1e-6
            resistivity = float(stack[layer]["RPSQ"]) * thickness
        except (KeyError, ValueError):
            raise Unreadable(f"{path}: no thickness and sheet resistance of {layer}") from None
        density = math.sqrt(HEAT_J_CM3K * 1e6 / (resistivity * ALPHA_PER_K) * heating / PULSE_S)
        allowed = density * thickness / MELT_MARGIN
        widths[layer] = HBM_KV * 1e3 / HBM_OHM / allowed * 1e6
    return widths


def labels(layout, cell, supplies):
    """(text, layer, point) of every supply label in the top cell itself."""
    found = []
    for layer, sources in LABELLED.items():
        for source in sources:
            index = layout.find_layer(*source)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string in supplies:
                    found.append((shape.text_string, layer, shape.text_pos))
    return found


def width_at(metal, point):
    """Side of the largest square of metal that holds point, in dbu."""
    probe = db.Region(db.Box(point, point).enlarged(1, 1))
    under = metal.interacting(probe)
    if under.is_empty():
        return 0

    # At twice the scale every width is even, so a shrink by half a width
    # takes a shape exactly that wide away and the search ends on its width.
    double = db.ICplxTrans(2.0)
    under, probe = under.transformed(double), probe.transformed(double)
    holds = lambda half: not under.sized(-half).sized(half).interacting(probe).is_empty()
    box = under.bbox()
    low, high = 0, min(box.width(), box.height()) // 2 + 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if holds(middle) else (low, middle)
    return high


def ports(layout, cell, supplies, widths):
    """Narrowest metal under a supply label against its layer's bus; violations."""
    dbu = layout.dbu
    found = labels(layout, cell, supplies)
    if not found:
        print(f"port    no label of {' or '.join(supplies)} in cell {cell.name}")
        return []
    metals = {}
    judged = []
    for text, layer, point in found:
        if layer not in metals:
            drawing, _, pin = LABELLED[layer]
            metals[layer] = region(layout, cell, drawing) + region(layout, cell, pin)
            metals[layer].merge()
        width = width_at(metals[layer], point) * dbu
        judged.append((width / widths[layer], width, text, layer, point))
    _, width, text, layer, point = min(judged, key=lambda item: item[0])
    missed = [item for item in judged if item[1] < widths[item[3]] - dbu / 2]
    status = "met" if not missed else "missed"
    print(f"port    narrowest metal under a supply label, against its layer's bus: {width:.3f} um, {text} on {layer}, "
          f"at least {widths[layer]:.1f}, {status}")
    return [f"({point.x * dbu:.2f}, {point.y * dbu:.2f}), {text} on {width:.3f} um of {layer}"
            for _, width, text, layer, point in missed]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# Exit 0 when every rule holds, 1 on a violation, 2 when the GDS or the kit's
# stack can't be read.
def main(arguments):
    parser = argparse.ArgumentParser(prog="rules.py",
                                     description="Own LU.b, wide-metal spacing, port and guard ring check.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="cell to check, where the GDS has more than one top cell")
    parser.add_argument("--supply", action="append", help=f"supply net name (default {' '.join(SUPPLIES)})")
    parser.add_argument("--rings", action="store_true", help="also check that each MOS active lies in a closed "
                        "ring of its own tie")
    try:
        options = parser.parse_args(arguments)
    except SystemExit:
        return 2
    supplies = tuple(options.supply or SUPPLIES)
    try:
        layout, cell = read(options.gds, options.top)
        widths = bus_widths()
    except Unreadable as error:
        print(f"rules: can't read {error}")
        return 2
    print(f"rules: {options.gds}, cell {cell.name}")
    failed = 0
    checks = [("LU.b", lambda: latch_up(layout, cell))] + \
             [(rule[0], lambda rule=rule: spacing(layout, cell, rule)) for rule in SPACING] + \
             [("port rule", lambda: ports(layout, cell, supplies, widths))]
    # The rail clamp ties its rows with tie rows, not rings, so the ring rule
    # runs only when asked.
    if options.rings:
        checks.append(("ring rule", lambda: rings(layout, cell)))
    for name, check in checks:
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
