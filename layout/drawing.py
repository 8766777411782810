# ------------------------------------------------------------------------------
# drawing.py    shared helpers of the KLayout drawing scripts
# ------------------------------------------------------------------------------
# Imported by the scripts that klayout -zz -r runs, with KLAYOUT_PATH set to the
# kit's klayout folder so that the SG13_dev PCells load.

import json
import os

import pya

KIT   = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
LYP   = os.path.join(KIT, "tech", "sg13g2.lyp")
RULES = os.path.join(KIT, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")

with open(RULES) as handle:
    RULE = json.load(handle)["techParams"]

CONTACT = RULE["Cnt_a"]

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------
def read_cell(path):
    """{device: (model, nodes, parameters)} of the one subcircuit in path."""
    devices, inside, last = {}, False, None
    with open(path) as handle:
        for line in handle:
            text = line.split("$")[0].strip()
            if text.lower().startswith(".subckt"):
                inside = True
            elif text.lower().startswith(".ends"):
                inside = False
            elif inside and text[:1] in ("X", "x"):
                words = text.split()
                plain = [word for word in words if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words if "=" in word)
                last = words[0][1:]
                devices[last] = (plain[-1], plain[1:-1], parameters)
            elif inside and text[:1] == "+" and last:
                devices[last][2].update(word.split("=", 1) for word in text[1:].split() if "=" in word)
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


def microns(text, path="the cell"):
    if not text.endswith("u"):
        raise ValueError(f"{path}: size {text} is not in um")
    return float(text[:-1])


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"

POLY, CONT, NWELL, TGO = (layout.layer(n, 0) for n in (5, 6, 31, 44))
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (layout.layer(n, 0) for n in (8, 19, 10, 29, 30, 49, 50, 66, 67))
TM1, POLYRES = layout.layer(126, 0), layout.layer(128, 0)
M2_PIN, M2_TEXT = layout.layer(10, 2), layout.layer(10, 25)
TV1 = layout.layer(125, 0)
ACTIV, PSD = layout.layer(1, 0), layout.layer(14, 0)
M3_PIN, M3_TEXT = layout.layer(30, 2), layout.layer(30, 25)
TM1_PIN, TM1_TEXT = layout.layer(126, 2), layout.layer(126, 25)

METALS = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5, 6: TM1}
HOLES  = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TV1}

top = None


def start(name):
    """The one top cell that the helpers draw into."""
    global top
    top = layout.create_cell(name)
    return top


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, margin=0.06):
    """Square vias filling a rectangle, centred, at least margin inside it.
    They keep the space of a large array (V1.b1, Vn.b1) at any count."""
    if layer == TV1:
        size, space = RULE["TV1_a"], RULE["TV1_b"]
    else:
        rule = "V1" if layer == VIA1 else "Vn"
        size, space = RULE[f"{rule}_a"], RULE[f"{rule}_b1"]
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = round(left + i * (size + space), 3), round(bottom + j * (size + space), 3)
            box(layer, x, y, x + size, y + size)


def via(x1, y1, x2, y2, stack):
    """Metal plates and cuts from stack[0] up to stack[-1] over one rectangle,
    level 6 being TopMetal1. TopVia1 keeps TopMetal1's enclosure (TV1.d)."""
    for level in range(stack[0], stack[-1] + 1):
        box(METALS[level], x1, y1, x2, y2)
        if level < stack[-1]:
            if level == 5:
                cuts(TV1, x1, y1, x2, y2, RULE["TV1_d"])
            else:
                cuts(HOLES[level], x1, y1, x2, y2)


def pcell(name, x, y, params, flip=False, rotation=0):
    """One kit PCell placed at (x, y), upside down if flipped, then turned by
    rotation degrees; returns its merged boxes on a layer."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}: KLAYOUT_PATH must be the kit's klayout folder")
    trans = pya.DCplxTrans(1.0, rotation, flip, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(layer):
        region = pya.Region(cell.begin_shapes_rec(layer)).merged()
        return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()),
                      key=lambda found: (found.left, found.bottom))
    return shapes


def label(text, x, y, text_layer=M2_TEXT, pin_layer=M2_PIN):
    top.shapes(text_layer).insert(pya.DText(text, x, y))
    box(pin_layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
def mos(kind, x, y, w, l, ng, strip=0.36, flip=False):
    """A PCell of ng fingers with its active from y up (down when flipped),
    its Metal1 strips widened to strip um where given; returns the strips and
    the gates, left to right."""
    shapes = pcell("nmosHV" if kind == "nmos" else "pmosHV", x, y, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)},
                   flip)
    strips, gates = shapes(M1), shapes(POLY)
    if strip:
        for found in strips:
            box(M1, found.center().x - strip / 2, found.bottom, found.center().x + strip / 2, found.top)
    return strips, gates


def gate_bar(gates, edge, facing, landing):
    """Poly bar joining the gates just beyond one active edge, contacted at
    every gate under a Metal1 bar, reaching landing um left of the first gate."""
    left, right = gates[0].left - landing, gates[-1].right
    box(POLY, left, edge + facing * 0.10, right, edge + facing * 0.90)
    y = edge + facing * 0.50
    for x in [gate.center().x for gate in gates] + ([left + 0.45] if landing else []):
        box(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    box(M1, left, edge + facing * 0.28, right, edge + facing * 0.72)
    return left, y


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def picture(gds, image, captions, shown, size=(640, 900)):
    """A PNG of the written GDS with captions as (text, x, y, height). The
    captions go into a copy of the layout, never into the GDS."""
    for text, x, y, height in captions:
        top.shapes(M2_TEXT).insert(pya.DText(text, pya.DTrans(x, y), height, 0))
    view_gds = os.path.join(os.path.dirname(gds), f"{top.name}_view.gds")
    layout.write(view_gds)

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.load_layout(view_gds, True)
    view.load_layer_props(LYP)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, *size)
    print(f"{top.name}: {image}, {os.path.getsize(image) // 1024} kB")
