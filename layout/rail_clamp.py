# ------------------------------------------------------------------------------
# rail_clamp.py    KLayout drawing of the RC-triggered rail clamp
# ------------------------------------------------------------------------------
# klayout -zz -r layout/rail_clamp.py, from the project root, with KLAYOUT_PATH
# set to the kit's klayout folder so that the SG13_dev PCells load.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CONT, M1, M2, M2_TEXT, M3, M5, NWELL, POLY, POLYRES, TGO, TM1, VIA1, VIA2, box, cuts,
                     gate_bar, label, mos, pcell, picture, read_cell, start, via)
from drawing import microns as size_of

GDS   = "build/layout/rail_clamp.gds"
IMAGE = "doc/img/rail_clamp_layout.png"
CELL  = "cells/rail_clamp.spice"

# Magic takes one label of a net as its port, so a supply is labelled on its
# bus alone and never on a driver track.
SUPPLIES = ("VDD", "VSS")

# ------------------------------------------------------------------------------
# Circuit of cells/rail_clamp.spice
# ------------------------------------------------------------------------------
# The drivers are placed left to right in PLACEMENT order, nmos in the lower row
# and pmos in the upper one, each in an x range of its own. A source on its
# row's rail (VSS for nmos, VDD for pmos) is tied to the rail strip, and every
# other terminal drops a Metal3 stub onto the Metal2 track of its net between
# the rows. A track is added for every new net name.
PLACEMENT = ["Mp1", "Mn1", "Marm", "Mp2h", "Mp2", "Mn2", "Mn2h", "Mp3", "Mn3"]


def microns(text):
    return size_of(text, CELL)


def mos_sizes(name):
    model, nodes, parameters = CIRCUIT[name]
    kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}.get(model)
    if kind is None:
        raise ValueError(f"{CELL}: X{name} is a {model}, not a thick-oxide MOS")
    drain, gate, source, _ = nodes
    return kind, microns(parameters["w"]), microns(parameters["l"]), int(parameters.get("ng", "1")), drain, gate, source


def square_side(name):
    parameters = CIRCUIT[name][2]
    if parameters["w"] != parameters["l"]:
        raise ValueError(f"{CELL}: X{name} is not square")
    return microns(parameters["w"])


CIRCUIT = read_cell(CELL)

# name, kind, w um, l um, ng, drain, gate, source
DRIVERS = [(name,) + mos_sizes(name) for name in PLACEMENT]

_, CLAMP_W, CLAMP_L, CLAMP_NG, *_ = mos_sizes("Mclamp")
CLAMP_ROWS = 7
DETECT_R   = {key: CIRCUIT["Rdet"][2][key] for key in ("w", "l", "b")}
CAP_SIDE   = square_side("Cdet")
HOLD_R     = {key: CIRCUIT["Rhold"][2][key] for key in ("w", "l", "b")}
HOLD_SIDE  = square_side("Chold")

# ------------------------------------------------------------------------------
# ESD bus width
# ------------------------------------------------------------------------------
# Width rule: half the current per um at which a line melts under a 150 ns
# rectangular pulse. Heated adiabatically (heat loss into the oxide ignored),
# a line melts when J^2 t = c / (rho0 alpha) ln((1 + alpha (Tmelt - T0)) /
# (1 + alpha (Tamb - T0))), with AlCu c = 2.43 J/(cm3 K), alpha = 0.0039 /K,
# Tmelt = 660 C, Tamb = 85 C, T0 = 27 C and rho0 = Rsq t from the kit's typical
# interconnect stack. The HBM pulse decays with 150 ns, so it heats half as
# much as the rectangle.
#
#   layer        t um   Rsq ohm  melts mA/um  allowed mA/um
#   Metal1       0.42   0.110    128           64
#   Metal2-5     0.49   0.088    155           78
#   TopMetal1    2.00   0.018    693          346
#
# On Metal2, 2.7 A at 4 kV needs 34.8 um and 1.33 A at 2 kV 17.2 um. A clamp
# row strap carries its row's share (0.39 A at 4 kV on 5.6 um) and a finger's
# Metal1 strip 7.7 mA on 0.36 um. Metal2 wider than 30 um needs slits, so each
# bus is two 17.5 um strips beside a 1 um slot, bridged every 10 um.
STRIP = 17.5
SLOT  = 1.0
BUS   = 2 * STRIP + SLOT

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
top = start("rail_clamp")


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# x = 0 is the inner edge of the gap beside the VSS bus. The clamp gate spine
# and the detect riser lie left of every driver, so that no stub meets them.
GAP        = 2.0
SPINE      = (0.0, 1.0)
DETECT_X   = 2.3
ARRAY_X    = 3.5
DRIVER_X   = 4.5
ROW_PITCH  = 13.0
FINGERS    = CLAMP_NG // CLAMP_ROWS
FINGER_W   = CLAMP_W / CLAMP_NG
TRACK      = 0.6
TRACK_STEP = 1.3

# A rail gets a track only where it is no source on its own row's rail strip.
nets = ["detect", "gate"]
for _, kind, _, _, _, drain, gate, source in DRIVERS:
    own = "VSS" if kind == "nmos" else "VDD"
    for net in (drain, gate, source):
        if net not in nets and not (net == source == own):
            nets.append(net)
if FINGERS * CLAMP_ROWS != CLAMP_NG:
    raise ValueError(f"{CLAMP_NG} clamp fingers do not fill {CLAMP_ROWS} rows")

# ------------------------------------------------------------------------------
# Clamp array
# ------------------------------------------------------------------------------
# Each row is one PCell of FINGERS fingers over a substrate tie, and the top row
# has a tie above it too. Sources run down to their tie and up to the VSS strap,
# drains up to the VDD strap, gates along the row's bar to the spine.
array_right, ties, vdd_straps = 0.0, [], []
for row in range(CLAMP_ROWS):
    y = row * ROW_PITCH
    ties.append(y - 1.38)
    strips, gates = mos("nmos", ARRAY_X, y, FINGERS * FINGER_W, CLAMP_L, FINGERS)
    array_right = strips[-1].right + 0.3
    for index, strip in enumerate(strips):
        x = strip.center().x
        if index % 2 == 0:
            box(M1, x - 0.18, y - 1.24, x + 0.18, y)
            cuts(VIA1, x - 0.18, y + 0.2, x + 0.18, y + 4.5)
        else:
            cuts(VIA1, x - 0.18, y + 5.5, x + 0.18, y + FINGER_W - 0.2)
    left, _ = gate_bar(gates, y + FINGER_W, +1, 0.0)
    box(M1, SPINE[0], y + FINGER_W + 0.28, left, y + FINGER_W + 0.72)
    box(M2, -GAP, y - 1.6, array_right, y + 4.7)
    vdd_straps.append((y + 5.3, y + 10.9))
ties.append(CLAMP_ROWS * ROW_PITCH - 1.38)

for y in ties:
    pcell("ptap1", ARRAY_X, y, {"w": f"{array_right - ARRAY_X:.2f}u", "l": "0.78u"})
box(TGO, ARRAY_X - 0.6, ties[0] - 0.6, array_right + 0.6, ties[-1] + 0.78 + 0.6)

# top tie to the VSS bus
box(M2, -GAP, ties[-1] - 0.2, array_right, ties[-1] + 0.98)
cuts(VIA1, ARRAY_X + 0.4, ties[-1] + 0.14, array_right - 0.4, ties[-1] + 0.64)

# gate spine
spine_top = ties[-1] + 2.2
box(M1, SPINE[0], FINGER_W + 0.28, SPINE[1], spine_top)
via(SPINE[0], spine_top - 0.6, SPINE[1], spine_top, (1, 3))

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
finger = {kind: max(w / ng for _, k, w, _, ng, *_ in DRIVERS if k == kind) for kind in ("nmos", "pmos")}
n_tie = spine_top + 1.2
n_active = n_tie + 0.78 + 0.6
channel = n_active + finger["nmos"] + 0.9 + 0.8
track_y = {net: channel + index * TRACK_STEP + TRACK / 2 for index, net in enumerate(nets)}
p_active = channel + len(nets) * TRACK_STEP + 0.8 + 0.9
p_tie = p_active + finger["pmos"] + 0.8
track_x = {net: [] for net in nets}


def stub(x, y, net, width=0.4):
    """Metal3 from (x, y) onto the track of net, with its via."""
    ty = track_y[net]
    end = ty + TRACK / 2 if ty > y else ty - TRACK / 2
    box(M3, x - width / 2, y, x + width / 2, end)
    cuts(VIA2, x - width / 2, ty - TRACK / 2, x + width / 2, ty + TRACK / 2)
    track_x[net] += [x - width / 2, x + width / 2]


x = DRIVER_X
for name, kind, w, l, ng, drain, gate, source in DRIVERS:
    finger_w = w / ng
    nmos = kind == "nmos"
    y = n_active if nmos else p_active
    rail, rail_y = ("VSS", n_tie + 0.64) if nmos else ("VDD", p_tie + 0.03)
    strips, gates = mos(kind, x + 1.3, y, w, l, ng)

    left, gate_y = gate_bar(gates, y + finger_w if nmos else y, +1 if nmos else -1, 1.3)
    via(left + 0.1, gate_y - 0.22, left + 0.8, gate_y + 0.22, (1, 3))
    stub(left + 0.45, gate_y, gate)

    # Drains take the whole finger unless the source needs a strap as well.
    drains, sources = strips[1::2], strips[0::2]
    straps = [(drains, drain, (0.3, finger_w - 0.3) if source == rail else (finger_w / 2 + 0.2, finger_w - 0.3))]
    if source == rail:
        for strip in sources:
            xc = strip.center().x
            box(M1, xc - 0.18, rail_y, xc + 0.18, y if nmos else y + finger_w)
    else:
        straps.append((sources, source, (0.3, finger_w / 2 - 0.2)))
    for group, net, (low, high) in straps:
        for strip in group:
            xc = strip.center().x
            cuts(VIA1, xc - 0.18, y + low, xc + 0.18, y + high)
        box(M2, group[0].center().x - 0.18, y + low, group[-1].center().x + 0.18, y + high)
        # A source strap leaves 1 um past the last strip, which is a drain when
        # ng is odd, so that its stub clears that drain's stub.
        if net == drain:
            xc = group[len(group) // 2].center().x
        else:
            xc = strips[-1].center().x + 1.0
            box(M2, group[-1].center().x, y + low, xc + 0.3, y + high)
        via(xc - 0.3, y + low, xc + 0.3, y + high, (2, 3))
        stub(xc, y + high if nmos else y + low, net, 0.6)
    x = strips[-1].right + 1.5
driver_right = x

# rows' ties, well and thick oxide
row_w = f"{driver_right - DRIVER_X:.2f}u"
pcell("ptap1", DRIVER_X, n_tie, {"w": row_w, "l": "0.78u"})
pcell("ntap1", DRIVER_X, p_tie, {"w": row_w, "l": "1u"})
box(NWELL, DRIVER_X - 1.0, p_active - 1.6, driver_right + 1.0, p_tie + 2.0)
box(TGO, DRIVER_X - 0.6, n_tie - 0.6, driver_right + 0.6, channel - 0.2)
box(TGO, DRIVER_X - 1.6, p_active - 2.2, driver_right + 1.6, p_tie + 2.6)

# ------------------------------------------------------------------------------
# Transient detector
# ------------------------------------------------------------------------------
# The capacitor's bottom plate lies half over the VSS bus and drops onto it
# through a via field. Its top plate leaves downwards on TopMetal1 to a stack
# above the detect riser, where the resistor's lower end joins on Metal2.
rc_y = p_tie + 6.0
cap_x = -GAP - BUS / 2
pcell("cmim", cap_x, rc_y, {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"})
via(cap_x + 0.5, rc_y + 2.0, -GAP - 0.5, rc_y + 6.0, (2, 5))
stack_y = rc_y - 2.5
pcell("via_stack", DETECT_X, stack_y, {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
box(TM1, DETECT_X - 1.0, stack_y - 0.82, DETECT_X + 1.0, rc_y + 2.0)
stub(DETECT_X, stack_y, "detect", 0.6)

resistor = pcell("rppd", cap_x + CAP_SIDE + 2.0, rc_y + 1.0, DETECT_R)
body = resistor(POLYRES)[0]
rc_top = max(body.top, rc_y + CAP_SIDE)
detect_end, vdd_end = resistor(M1)
box(M1, detect_end.left, detect_end.top, detect_end.right, stack_y - 0.3)
via(detect_end.left, stack_y - 0.3, detect_end.right, stack_y + 0.3, (1, 2))
box(M2, DETECT_X, stack_y - 0.3, detect_end.right, stack_y + 0.3)
rc_right = body.right + 0.2
vdd_y = vdd_end.bottom - 0.5

# ------------------------------------------------------------------------------
# Hold timer
# ------------------------------------------------------------------------------
# The capacitor sits right of the detector's resistor, and its bottom plate
# joins the detector's on Metal5 across that resistor. The resistor stands
# right of the clamp array, its VSS end on the second row's VSS strap. Both
# reach the hold track through one Metal3 riser right of every driver, the
# capacitor from above and the resistor from below.
hold_cap_x = rc_right + 2.0
hold_x = hold_cap_x + HOLD_SIDE - 2.0
if hold_x < driver_right + 1.0:
    raise ValueError(f"hold riser at {hold_x:.2f} um meets the drivers, which end at {driver_right:.2f} um")
pcell("cmim", hold_cap_x, rc_y, {"w": f"{HOLD_SIDE}u", "l": f"{HOLD_SIDE}u"})
box(M5, cap_x + CAP_SIDE, rc_y + 2.0, hold_cap_x, rc_y + 6.0)
pcell("via_stack", hold_x, stack_y, {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
box(TM1, hold_x - 1.0, stack_y - 0.82, hold_x + 1.0, rc_y + 2.0)
stub(hold_x, stack_y, "hold", 0.6)
hold_right = hold_cap_x + HOLD_SIDE + 0.6

# resistor right of the array
resistor = pcell("rppd", array_right + 3.0, ROW_PITCH + 3.0, HOLD_R)
vss_end, hold_end = resistor(M1)
end_y = hold_end.bottom - 0.5
for end in (vss_end, hold_end):
    box(M1, end.left, end.top, end.right, end_y - 0.3)
via(vss_end.left, end_y - 0.3, vss_end.right, end_y + 0.3, (1, 2))
box(M2, array_right - 0.5, end_y - 0.3, vss_end.right, end_y + 0.3)
via(hold_end.left, end_y - 0.3, hold_end.right, end_y + 0.3, (1, 3))
box(M3, hold_end.left, end_y - 0.3, hold_x, end_y + 0.3)
stub(hold_x, end_y, "hold", 0.6)

# ------------------------------------------------------------------------------
# Tracks and buses
# ------------------------------------------------------------------------------
stub(sum(SPINE) / 2, spine_top - 0.3, "gate", 1.0)
right = max(array_right, driver_right, rc_right, hold_right) + GAP
track_x.get("VSS", []).append(-GAP)
track_x.get("VDD", []).append(right)
for net, y in track_y.items():
    box(M2, min(track_x[net]) - 0.3, y - TRACK / 2, max(track_x[net]) + 0.3, y + TRACK / 2)
    if net not in SUPPLIES:
        label(net, min(track_x[net]) + 0.3, y)
bottom, height = ties[0] - 2.0, rc_top + 2.0
for left in (-GAP - BUS, right):
    box(M2, left, bottom, left + STRIP, height)
    box(M2, left + STRIP + SLOT, bottom, left + BUS, height)
    y = bottom
    while y + 3.0 <= height:
        box(M2, left, y, left + BUS, y + 3.0)
        y += 10.0
    box(M2, left, height - 3.0, left + BUS, height)
label("VSS", -GAP - STRIP / 2, bottom + 1.0)
label("VDD", right + BUS - STRIP / 2, bottom + 1.0)

for low, high in vdd_straps:
    box(M2, ARRAY_X, low, right, high)
box(M1, -GAP - 3.0, n_tie + 0.14, DRIVER_X + 0.5, n_tie + 0.64)
cuts(VIA1, -GAP - 3.0, n_tie + 0.14, -GAP - 0.3, n_tie + 0.64)
box(M1, driver_right - 0.5, p_tie + 0.03, right + 3.0, p_tie + 0.97)
cuts(VIA1, right + 0.3, p_tie + 0.03, right + 3.0, p_tie + 0.97)
box(M1, vdd_end.left, vdd_end.top, vdd_end.right, vdd_y - 0.3)
via(vdd_end.left, vdd_y - 0.3, vdd_end.right, vdd_y + 0.3, (1, 2))
box(M2, vdd_end.left, vdd_y - 0.3, right, vdd_y + 0.3)

for path in (GDS, IMAGE):
    os.makedirs(os.path.dirname(path), exist_ok=True)
top.layout().write(GDS)
print(f"rail_clamp: {GDS}, {right + BUS + GAP + BUS:.1f} x {height - bottom:.1f} um")

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (10, 25), (30, 0), (31, 0), (36, 0), (126, 0), (128, 0)}
picture(GDS, IMAGE, [("rail_clamp, drawn by layout/rail_clamp.py", -GAP - BUS, bottom - 8.0, 4.0),
                     ("VSS", -GAP - BUS + 8.0, bottom + 4.0, 6.0), ("VDD", right + 8.0, bottom + 4.0, 6.0)], SHOWN)
