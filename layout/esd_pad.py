# ------------------------------------------------------------------------------
# esd_pad.py    KLayout drawing of the gate-coupled input pad cell
# ------------------------------------------------------------------------------
# klayout -zz -r layout/esd_pad.py, from the project root, with KLAYOUT_PATH
# set to the kit's klayout folder so that the SG13_dev PCells load.

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, PSD, M1, M2, M3, M3_PIN, M3_TEXT, M5, NWELL, RULE, TGO, TM1, TM1_PIN, TM1_TEXT, TV1, VIA1, box, cuts,
                     gate_bar, label, layout, mos, pcell, picture, read_cell, start, via)
from drawing import microns as size_of
from rules import bus_widths

GDS   = "build/layout/esd_pad.gds"
IMAGE = "doc/img/esd_pad_layout.png"
CELL  = "cells/esd_pad.spice"

# ------------------------------------------------------------------------------
# Circuit of cells/esd_pad.spice
# ------------------------------------------------------------------------------
CIRCUIT = read_cell(CELL)


def microns(text):
    return size_of(text, CELL)


def transistor(name):
    """kind, total w um, l um and fingers of one MOS of the cell, m copies of
    ng fingers each."""
    model, _, parameters = CIRCUIT[name]
    kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}.get(model)
    if kind is None:
        raise ValueError(f"{CELL}: X{name} is a {model}, not a thick-oxide MOS")
    copies = int(parameters.get("m", "1"))
    return (kind, microns(parameters["w"]) * copies, microns(parameters["l"]),
            int(parameters.get("ng", "1")) * copies)


def resistor(name):
    parameters = CIRCUIT[name][2]
    return microns(parameters["w"]), microns(parameters["l"]), parameters["b"]


def square_side(name):
    parameters = CIRCUIT[name][2]
    if parameters["w"] != parameters["l"]:
        raise ValueError(f"{CELL}: X{name} is not square")
    return microns(parameters["w"])


RS_W, RS_L, RS_B = resistor("Rs")
GATE_N_R = resistor("Rgn")
GATE_P_R = resistor("Rgp")
CAP_N    = square_side("Ccn")
CAP_P    = square_side("Ccp")

# ------------------------------------------------------------------------------
# ESD widths
# ------------------------------------------------------------------------------
# Every metal on the zap path is as wide as layout/rules.py's 2 kV bus for its
# layer, scaled by the share of the zap that it carries.
BUS = bus_widths()


def width(layer, share=1.0, least=0.0):
    return max(least, math.ceil(BUS[layer] * share / 0.05 - 1e-9) * 0.05)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Each pull device is cut into MAIN_ROWS rows of equal fingers, with its gate
# clamp as one more row on top, all in one closed guard ring. Both groups
# share their row heights, so that the drain straps of facing rows meet under
# the PROT spine between the rings. The NMOS group lies on the left, the PMOS
# group mirrored on the right, and the resistors and capacitors outside the
# rings, Rs below and the gate networks above.
MAIN_ROWS    = 6
RS_COLUMNS   = 2
RS_ROWS      = 4
TIE          = {"nmos": ("ptap1", 0.78), "pmos": ("ntap1", 1.0)}
TIE_MAX      = max(tie for _, tie in TIE.values())
ACTIVE_GAP   = 0.8
GATE_BAR     = 0.9
POLY_SPACE   = 0.6
ROW_BASE     = TIE_MAX + ACTIVE_GAP
SPINE_GAP    = 1.0
SPINE_W      = 0.5
ROW_X        = 3.4
GATE_REACH   = 1.5
RING_GAP     = 3.0
CLAMP_STRAP  = 1.0
CORNER       = RULE["Cnt_b"] + 0.12
IMPLANT      = 0.03
WELL_MARGIN  = 0.62
OXIDE_MARGIN = 0.6
PASSIVE_GAP  = 3.0
BRIDGE       = 10.0
PAD_Y        = 2.0

# The rppd PCell draws EXTBlock this far beyond the body. An outer head's band
# is as tall as a shared one, which holds a row of TopVia1.
RS_EXTENT  = 0.61
OUTER_BAND = 0.96

# A drain is widened only where its vias stand, to keep PROT's wiring small.
PATCH = RULE["V1_a"] + 2 * RULE["V1_c1"]

# A row strap carries its row's share of the zap, and an Rs strip the share of
# the two segments whose heads it joins.
SUPPLY_STRAP = width("Metal2", 1 / MAIN_ROWS)
PAD_BUS      = width("TopMetal1")
SUPPLY_BUS   = width("Metal2")
RS_STRIP     = width("TopMetal1", 2 / (RS_COLUMNS * RS_ROWS), RULE["TM1_a"])

# PROT's drop sits inside the measured GCPMOS Vds on a zap returned through
# VDD. A Metal3 row strap gave 0.35 Ohm from the port to the joined drains, so
# every drain stacks up to a TopMetal1 row strap instead, which also keeps the
# strap's capacitance off the gates and sources below, and the spine is six
# times its melt width.
PROT_STRAP   = max(width("TopMetal1", 1 / MAIN_ROWS), 2.9)    # two TopVia1 over each drain
PROT_SPINE   = 6 * width("TopMetal1")
GROUPS = {"nmos": ("Mn", "Mnc"), "pmos": ("Mp", "Mpc")}
FINGER = max(transistor(name)[1] / transistor(name)[3] for pair in GROUPS.values() for name in pair)
PITCH  = FINGER + GATE_BAR + POLY_SPACE + TIE_MAX + ACTIVE_GAP

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
TOP_PATCH = RULE["TV1_a"] + 2 * RULE["TV1_c"]


def drain_stack(x, low, high):
    """Vias from a drain's Metal1 up to TopMetal1 over one drain strip."""
    via(x - PATCH / 2, low, x + PATCH / 2, high, (1, 5))
    box(M5, x - TOP_PATCH / 2, low, x + TOP_PATCH / 2, high)
    cuts(TV1, x - TOP_PATCH / 2, low + RULE["TV1_d"], x + TOP_PATCH / 2, high - RULE["TV1_d"], RULE["TV1_c"])


def group(kind):
    """One device group in a cell of its own, with the ring's outer corner at
    the origin: rows of the pull device with its gate clamp on top, tie rows
    between them, a closed guard ring round all, the gate spine on the left,
    supply straps out to the left edge and drain straps out to the right.
    Returns the cell and its figures in its own um."""
    main, clamp = GROUPS[kind]
    tie_cell, tie = TIE[kind]
    cell = start(f"esd_pad_{kind}")
    ng = transistor(main)[3]
    if ng % MAIN_ROWS:
        raise ValueError(f"{CELL}: {ng} fingers of X{main} do not fill {MAIN_ROWS} rows")
    rows = [(main, ng // MAIN_ROWS)] * MAIN_ROWS + [(clamp, transistor(clamp)[3])]
    spine = (tie + SPINE_GAP, tie + SPINE_GAP + SPINE_W)

    # devices
    placed = []
    for index, (name, fingers) in enumerate(rows):
        _, w, l, ng = transistor(name)
        y = ROW_BASE + index * PITCH
        strips, gates = mos(kind, ROW_X, y, w / ng * fingers, l, fingers, strip=None)
        placed.append((name, strips, gates, y, w / ng))
    right = max(strips[-1].right for _, strips, *_ in placed) + GATE_REACH
    ring_right = right + tie
    ring_top = placed[-1][3] + placed[-1][4] + GATE_BAR + POLY_SPACE
    height = ring_top + tie

    # Guard ring. The sides stop short of the bars, so that no contact of a
    # side comes nearer than Cnt.b to one of a bar, and plain diffusion
    # closes each corner.
    for y in (0, ring_top):
        pcell(tie_cell, 0, y, {"w": f"{ring_right:.2f}u", "l": f"{tie}u"})
    for x in (0, right):
        side = pcell(tie_cell, x + tie, tie + CORNER, {"w": f"{ring_top - tie - 2 * CORNER:.2f}u", "l": f"{tie}u"},
                     rotation=90)(M1)[0]
        box(M1, side.left, side.left - x, side.right, height - (side.left - x))
        for y in (tie, ring_top - CORNER):
            box(ACTIV, x, y, x + tie, y + CORNER)
            if kind == "nmos":
                box(PSD, x - IMPLANT, y, x + tie + IMPLANT, y + CORNER)

    # tie rows under the device rows, the lowest being the ring
    ties = [(0.0, tie)]
    for _, _, _, y, _ in placed[1:]:
        bottom = y - ACTIVE_GAP - tie
        pcell(tie_cell, ROW_X - 0.5, bottom, {"w": f"{right - 0.6 - ROW_X + 0.5:.2f}u", "l": f"{tie}u"})
        ties.append((bottom, bottom + tie))

    # supply straps from the ties out to the left edge, where the bus lies
    for (low, high), (_, _, _, y, _) in zip(ties, placed):
        box(M2, -0.2, y - 0.3 - SUPPLY_STRAP, right - 0.8, y - 0.3)
        cuts(VIA1, ROW_X, low + 0.05, right - 1.2, high - 0.05)
    box(M2, -0.2, -0.2, tie - 0.1, height + 0.2)
    cuts(VIA1, 0.1, 0.4, tie - 0.1, height - 0.4)

    # sources down to their ties, drains up to their straps, gates along bars
    for (name, strips, gates, y, finger_w), (_, tie_top) in zip(placed, ties):
        for strip in strips[0::2]:
            box(M1, strip.left, tie_top - 0.3, strip.right, y)
        pull = name == main
        zone = (y + finger_w - 0.3 - (PROT_STRAP if pull else CLAMP_STRAP), y + finger_w - 0.3)
        for strip in strips[1::2]:
            xc = strip.center().x
            if pull:
                drain_stack(xc, *zone)
            else:
                via(xc - PATCH / 2, zone[0], xc + PATCH / 2, zone[1], (1, 3))
        if pull:
            box(TM1, strips[1].center().x - TOP_PATCH / 2 - RULE["TV1_d"], zone[0], ring_right + RING_GAP / 2 + PROT_SPINE / 2, zone[1])
            gate_bar(gates, y + finger_w, +1, gates[0].left - spine[0])
        else:
            # The gate clamp's gate goes to the ring on the right, its drain
            # to the gate spine on the left.
            box(M3, spine[0], zone[0], strips[-2].center().x + PATCH / 2, zone[1])
            _, gate_y = gate_bar(gates, y + finger_w, +1, 0.0)
            box(M1, gates[-1].right - 0.2, gate_y - 0.22, right + tie / 2, gate_y + 0.22)

    # gate spine, on Metal1 beside the pull rows and on Metal3 above them
    _, _, _, first_y, first_w = placed[0]
    _, _, _, last_y, last_w = placed[MAIN_ROWS - 1]
    middle = last_y + last_w / 2
    box(M1, spine[0], first_y + first_w, spine[1], last_y + last_w + GATE_BAR)
    via(spine[0], middle - 0.4, spine[1] + 0.1, middle + 0.4, (1, 3))
    box(M3, spine[0], middle - 0.4, spine[1] + 0.1, height + PASSIVE_GAP)

    if kind == "pmos":
        box(NWELL, -WELL_MARGIN, -WELL_MARGIN, ring_right + WELL_MARGIN, height + WELL_MARGIN)
    return cell, {"width": ring_right, "height": height, "spine": (spine[0], spine[1] + 0.1),
                  "tie": tie}


n_cell, N = group("nmos")
p_cell, P = group("pmos")

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
top = start("esd_pad")

segment_w = RS_W / (RS_COLUMNS * RS_ROWS)
segment = {"w": f"{segment_w:g}u", "l": f"{RS_L:g}u", "b": RS_B}
segment_pitch = RS_L + 2 * RS_EXTENT
rs_bottom = PAD_Y + PAD_BUS + 3.0
groups_y = rs_bottom + RS_ROWS * segment_pitch + PASSIVE_GAP + SUPPLY_STRAP

n_x = SUPPLY_BUS - N["tie"]
spine_x = n_x + N["width"] + RING_GAP / 2
p_x = spine_x + RING_GAP / 2 + P["width"]
spine = (spine_x - PROT_SPINE / 2, spine_x + PROT_SPINE / 2)
top.insert(pya.DCellInstArray(n_cell.cell_index(), pya.DTrans(n_x, groups_y)))
top.insert(pya.DCellInstArray(p_cell.cell_index(), pya.DTrans(pya.DTrans.M90, p_x, groups_y)))
groups_top = groups_y + max(N["height"], P["height"])
box(TGO, n_x - OXIDE_MARGIN, groups_y - OXIDE_MARGIN - WELL_MARGIN,
    p_x + WELL_MARGIN + OXIDE_MARGIN, groups_top + WELL_MARGIN + OXIDE_MARGIN)

# ------------------------------------------------------------------------------
# Rs
# ------------------------------------------------------------------------------
# Each column stacks RS_ROWS segments, every other one upside down, so that
# facing heads share a net and one strip. A strip stacks vias from Metal1 to
# TopMetal1 all along its heads, so that only TopMetal1 carries the current
# along it. PAD strips run out to a comb on the column's outer side, PROT
# strips to the spine, and the PAD bus joins both combs below.
def rs_column(left, outward):
    """RS_ROWS segments from x = left, their PAD comb on the outward side
    (-1 left, +1 right). Returns the comb and the lowest PROT strip."""
    heads = []
    for row in range(RS_ROWS):
        flip = row % 2 == 1
        y = rs_bottom + (row + 1) * segment_pitch - RS_EXTENT if flip else rs_bottom + row * segment_pitch + RS_EXTENT
        low, high = sorted(pcell("rppd", left, y, segment, flip=flip)(M1), key=lambda found: found.bottom)
        nets = ("PROT", "PAD") if flip else ("PAD", "PROT")
        heads += [(low, nets[0]), (high, nets[1])]

    # facing heads share a band, and the outer heads grow away from the body
    bands, index = [], 0
    while index < len(heads):
        head, net = heads[index]
        if index + 1 < len(heads) and heads[index + 1][1] == net:
            bands.append((net, head.bottom, heads[index + 1][0].top))
            index += 2
        elif index == 0:
            bands.append((net, head.top - OUTER_BAND, head.top))
            index += 1
        else:
            bands.append((net, head.bottom, head.bottom + OUTER_BAND))
            index += 1

    x1, x2 = heads[0][0].left, heads[0][0].right
    comb = (x1 - 2.0 - PAD_BUS, x1 - 2.0) if outward < 0 else (x2 + 2.0, x2 + 2.0 + PAD_BUS)
    pad_top = 0.0
    for net, y1, y2 in bands:
        via(x1, y1, x2, y2, (1, 6))
        middle = (y1 + y2) / 2
        if net == "PAD":
            reach = (comb[0], x2) if outward < 0 else (x1, comb[1])
            pad_top = max(pad_top, middle + RS_STRIP / 2)
        else:
            reach = (x1, spine[1]) if outward < 0 else (spine[0], x2)
        box(TM1, reach[0], middle - RS_STRIP / 2, reach[1], middle + RS_STRIP / 2)
    box(TM1, comb[0], PAD_Y, comb[1], pad_top)
    return comb, min(y1 for net, y1, _ in bands if net == "PROT")


left_comb, prot_bottom = rs_column(spine[0] - 2.2 - segment_w, -1)
right_comb, _ = rs_column(spine[1] + 2.2, +1)
box(TM1, left_comb[0], PAD_Y, right_comb[1], PAD_Y + PAD_BUS)
label("PAD", (left_comb[0] + right_comb[1]) / 2, PAD_Y + PAD_BUS / 2, TM1_TEXT, TM1_PIN)

# ------------------------------------------------------------------------------
# Gate networks
# ------------------------------------------------------------------------------
# Each coupling capacitor stands beside the PROT spine, its top plate bridged
# onto the spine on TopMetal1. Its bottom plate reaches the gate spine and the
# gate resistor along a Metal5 strip, and the resistor's far end reaches the
# group's supply bus on Metal2.
passives_y = groups_top + PASSIVE_GAP


def gate_network(cap_side, resistor_size, side, gate_x, cap_x, bus_x):
    """Capacitor at cap_x, resistor between it and the gate spine at gate_x,
    side being -1 left of the PROT spine and +1 right of it. Returns the top."""
    y = passives_y
    pcell("cmim", cap_x, y, {"w": f"{cap_side:g}u", "l": f"{cap_side:g}u"})
    plate = cap_x + cap_side - 0.45 if side < 0 else cap_x + 0.45
    box(TM1, plate, y + 2.0, spine[0] if side < 0 else spine[1], y + 2.0 + BRIDGE)

    # gate spine, resistor and bottom plate on one Metal5 strip
    box(M3, gate_x - 0.3, groups_top, gate_x + 0.3, y + 2.5)
    via(gate_x - 0.3, y + 0.5, gate_x + 0.3, y + 2.5, (3, 5))
    w, l, b = resistor_size
    resistor_x = gate_x + 2.0 if side < 0 else gate_x - 2.0 - w
    low, high = sorted(pcell("rppd", resistor_x, y + 3.5, {"w": f"{w:g}u", "l": f"{l:g}u", "b": b})(M1),
                       key=lambda found: found.bottom)
    box(M1, low.left, y + 0.5, low.right, low.top)
    via(low.left, y + 0.5, low.right, y + 2.5, (1, 5))
    box(M5, min(gate_x - 0.3, cap_x), y + 0.5, max(gate_x + 0.3, cap_x + cap_side), y + 2.5)

    # far end to the supply bus
    box(M1, high.left, high.bottom, high.right, high.top + 1.5)
    via(high.left, high.top + 0.3, high.right, high.top + 1.5, (1, 2))
    box(M2, min(bus_x, high.left), high.top + 0.3, max(bus_x, high.right), high.top + 1.5)
    return max(y + cap_side + 0.6, high.top + 1.5)


gate_n_x = n_x + sum(N["spine"]) / 2
gate_p_x = p_x - sum(P["spine"]) / 2
top_n = gate_network(CAP_N, GATE_N_R, -1, gate_n_x, spine[0] - 2.0 - CAP_N, SUPPLY_BUS / 2)
top_p = gate_network(CAP_P, GATE_P_R, +1, gate_p_x, spine[1] + 2.0, p_x - P["tie"] + SUPPLY_BUS / 2)
height = max(top_n, top_p) + 2.0

# PROT spine, from the lowest Rs strip up to the capacitor bridges
box(TM1, spine[0], prot_bottom, spine[1], passives_y + 2.0 + BRIDGE)

# ------------------------------------------------------------------------------
# Buses and labels
# ------------------------------------------------------------------------------
vdd_bus = (p_x - P["tie"], p_x - P["tie"] + SUPPLY_BUS)
box(M2, 0, 0, SUPPLY_BUS, height)
box(M2, vdd_bus[0], 0, vdd_bus[1], height)
label("VSS", SUPPLY_BUS / 2, height / 2)
label("VDD", sum(vdd_bus) / 2, height / 2)
label("PROT", spine_x, (rs_bottom + RS_ROWS * segment_pitch + groups_y) / 2, TM1_TEXT, TM1_PIN)
label("gate_n", gate_n_x, groups_top + 1.0, M3_TEXT, M3_PIN)
label("gate_p", gate_p_x, groups_top + 1.0, M3_TEXT, M3_PIN)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
os.makedirs(os.path.dirname(IMAGE), exist_ok=True)
layout.write(GDS)
cell_w = vdd_bus[1]
print(f"esd_pad: {GDS}, {cell_w:.1f} x {height:.1f} um, {cell_w * height / 1e6:.4f} mm2")

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (10, 25), (30, 0), (31, 0), (36, 0), (126, 0), (128, 0)}
picture(GDS, IMAGE, [("esd_pad, drawn by layout/esd_pad.py", 0, -10.0, 5.0),
                     ("PAD", left_comb[0] - 25.0, PAD_Y, 7.0), ("Rs", left_comb[0] - 20.0, rs_bottom + 12.0, 7.0),
                     ("PROT", spine[0] - 22.0, groups_y - 5.5, 7.0),
                     ("Ccn", spine[0] - 2.0 - CAP_N, passives_y + CAP_N + 3.0, 7.0),
                     ("Ccp", spine[1] + 2.0, passives_y + CAP_P + 3.0, 7.0)], SHOWN, (900, 720))
