# ------------------------------------------------------------------------------
# test_rules.py    tests of the own LU.b, wide-metal, port and ring check
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def write(folder, boxes, name="case.gds", texts=()):
    """A GDS of one cell holding boxes given as (layer, x1, y1, x2, y2) and
    texts as (layer, string, x, y), in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for layer, string, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.DText(string, x, y))
    path = folder / name
    layout.write(str(path))
    return path


def check(path, *options):
    run = subprocess.run([sys.executable, str(RULES), str(path), *options], capture_output=True, text=True,
                         timeout=120)
    return run.returncode, run.stdout + run.stderr


def figure(output, rule):
    match = re.search(rf"^{re.escape(rule)}\s.*: (\d+\.\d+) um", output, re.M)
    assert match, output
    return float(match.group(1))


def tie(x=0.0, y=0.0):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("reach, code", [(19.9, 0), (20.1, 1)])
def test_nplus_reach_from_tie(tmp_path, reach, code):
    path = write(tmp_path, tie() + [(ACTIV, 3.0, 0.0, 1.0 + reach, 1.0)])
    result, output = check(path)
    assert result == code, output
    assert figure(output, "LU.b") == pytest.approx(reach, abs=0.01)


def test_nplus_beside_the_far_tie(tmp_path):
    path = write(tmp_path, tie() + tie(60.0) + [(ACTIV, 3.0, 0.0, 59.0, 1.0)])
    result, output = check(path)
    assert result == 1, output
    assert figure(output, "LU.b") == pytest.approx(29.5, abs=0.01)


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    path = write(tmp_path, tie() + [(ACTIV, 3.0, 0.0, 40.0, 1.0), (NWELL, 2.5, -1.0, 41.0, 2.0)])
    result, output = check(path)
    assert result == 0, output


@pytest.mark.parametrize("spoiled", ["no contact", "in nwell"])
def test_tie_that_does_not_count(tmp_path, spoiled):
    boxes = tie() + [(ACTIV, 3.0, 0.0, 10.0, 1.0)]
    if spoiled == "no contact":
        boxes = [box for box in boxes if box[0] != CONT]
    else:
        boxes.append((NWELL, -1.0, -1.0, 2.0, 2.0))
    result, output = check(write(tmp_path, boxes))
    assert result == 1, output


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def pair(layer, width, length, space, neighbour_width=0.2, neighbour_length=None):
    """A wide line at the origin and a neighbour beside it, space um away."""
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [(METALS[layer], 0.0, 0.0, width, length),
            (METALS[layer], width + space, 0.0, width + space + neighbour_width, neighbour_length)]


@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, space, code):
    result, output = check(write(tmp_path, pair("Metal1", 0.5, 5.0, space)))
    assert result == code, output
    assert figure(output, "M1.e") == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, code", [(0.23, 1), (0.25, 0)])
def test_upper_metal_beside_wide_line(tmp_path, layer, space, code):
    result, output = check(write(tmp_path, pair(layer, 0.5, 5.0, space)))
    assert result == code, output
    assert figure(output, f"M{layer[-1]}.e") == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("layer, width", [("Metal1", 0.3), ("Metal2", 0.39)])
def test_line_at_the_width_limit_is_not_wide(tmp_path, layer, width):
    result, output = check(write(tmp_path, pair(layer, width, 5.0, 0.21)))
    assert result == 0, output


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_short_run_beside_wide_line(tmp_path, layer):
    result, output = check(write(tmp_path, pair(layer, 0.5, 5.0, 0.21, neighbour_length=1.0)))
    assert result == 0, output


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, code", [(0.59, 1), (0.61, 0)])
def test_metal_beside_very_wide_line(tmp_path, layer, space, code):
    result, output = check(write(tmp_path, pair(layer, 12.0, 12.0, space)))
    assert result == code, output
    assert figure(output, f"M{layer[-1]}.f") == pytest.approx(space, abs=0.001)


def test_very_wide_line_over_short_run(tmp_path):
    result, output = check(write(tmp_path, pair("Metal2", 12.0, 12.0, 0.5, neighbour_length=9.0)))
    assert result == 0, output


@pytest.mark.parametrize("space, code", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_wide_line(tmp_path, space, code):
    result, output = check(write(tmp_path, pair("TopMetal2", 6.0, 60.0, space, neighbour_width=2.0)))
    assert result == code, output
    assert figure(output, "TM2.bR") == pytest.approx(space, abs=0.001)


def test_two_wide_lines_see_each_other(tmp_path):
    result, output = check(write(tmp_path, pair("Metal2", 2.0, 5.0, 0.23, neighbour_width=2.0)))
    assert result == 1, output


# ------------------------------------------------------------------------------
# Supply ports
# ------------------------------------------------------------------------------
# The 2 kV bus widths of the melt rule: 20.76 um on Metal1, 17.19 um on Metal2
# to Metal5 and 3.85 um on TopMetal1.
DRAWN = {**METALS, "TopMetal1": (126, 0)}
TEXT  = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}
PIN   = {"Metal2": (10, 2)}


def strip(layer, x, width, length=60.0):
    return (DRAWN[layer], x, 0.0, x + width, length)


def port_line(output):
    match = re.search(r"^port\s.*: (\d+\.\d+) um, (\w+) on (\w+),", output, re.M)
    assert match, output
    return float(match.group(1)), match.group(2), match.group(3)


def test_supply_on_thin_track(tmp_path):
    path = write(tmp_path, [strip("Metal2", 0.0, 0.6)], texts=[(TEXT["Metal2"], "VDD", 0.3, 30.0)])
    result, output = check(path)
    assert result == 1, output
    assert port_line(output) == (pytest.approx(0.6, abs=0.001), "VDD", "Metal2")
    assert "port rule violation at (0.30, 30.00), VDD on 0.600 um of Metal2" in output


def test_supply_on_wide_bus(tmp_path):
    path = write(tmp_path, [strip("Metal2", 0.0, 18.0)], texts=[(TEXT["Metal2"], "VSS", 9.0, 30.0)])
    result, output = check(path)
    assert result == 0, output
    assert port_line(output) == (pytest.approx(18.0, abs=0.001), "VSS", "Metal2")
    assert "violation" not in output


@pytest.mark.parametrize("layer, width, code", [("Metal1", 20.7, 1), ("Metal1", 20.8, 0),
                                                ("Metal2", 17.1, 1), ("Metal2", 17.3, 0),
                                                ("Metal3", 17.1, 1), ("Metal3", 17.3, 0),
                                                ("TopMetal1", 3.8, 1), ("TopMetal1", 3.9, 0)])
def test_bus_width_of_each_layer(tmp_path, layer, width, code):
    path = write(tmp_path, [strip(layer, 0.0, width)], texts=[(TEXT[layer], "VDD", width / 2, 30.0)])
    result, output = check(path)
    assert result == code, output
    assert port_line(output)[0] == pytest.approx(width, abs=0.001)


def test_supply_with_no_metal_under_it(tmp_path):
    path = write(tmp_path, [strip("Metal2", 0.0, 20.0)], texts=[(TEXT["Metal2"], "VDD", 30.0, 30.0)])
    result, output = check(path)
    assert result == 1, output
    assert port_line(output) == (0.0, "VDD", "Metal2")


def test_supply_over_metal_of_another_layer(tmp_path):
    path = write(tmp_path, [strip("Metal3", 0.0, 20.0), strip("Metal2", 0.0, 0.6)],
                 texts=[(TEXT["Metal2"], "VDD", 10.0, 30.0)])
    result, output = check(path)
    assert result == 1, output
    assert port_line(output)[0] == 0.0


def test_supply_on_pin_alone(tmp_path):
    boxes = [(PIN["Metal2"], 9.8, 29.8, 10.2, 30.2), strip("Metal3", 0.0, 20.0)]
    path = write(tmp_path, boxes, texts=[(TEXT["Metal2"], "VSS", 10.0, 30.0)])
    result, output = check(path)
    assert result == 1, output
    assert port_line(output)[0] == pytest.approx(0.4, abs=0.001)


def test_track_joined_to_its_bus(tmp_path):
    bus = strip("Metal2", 100.0, 20.0)
    track = (METALS["Metal2"], 0.0, 30.0, 100.5, 30.6)
    on_track = write(tmp_path, [bus, track], "track.gds", texts=[(TEXT["Metal2"], "VDD", 0.3, 30.3)])
    on_bus = write(tmp_path, [bus, track], "bus.gds", texts=[(TEXT["Metal2"], "VDD", 110.0, 30.3)])
    result, output = check(on_track)
    assert result == 1, output
    assert port_line(output)[0] == pytest.approx(0.6, abs=0.001)
    result, output = check(on_bus)
    assert result == 0, output
    assert port_line(output)[0] == pytest.approx(20.0, abs=0.001)


def test_slotted_bus(tmp_path):
    boxes = [strip("Metal2", 0.0, 17.5), strip("Metal2", 18.5, 17.5)]
    boxes += [(METALS["Metal2"], 0.0, y, 36.0, y + 3.0) for y in (0.0, 10.0, 20.0, 30.0, 40.0, 50.0)]
    result, output = check(write(tmp_path, boxes, texts=[(TEXT["Metal2"], "VSS", 8.75, 1.0)]))
    assert result == 0, output
    assert port_line(output)[0] == pytest.approx(17.5, abs=0.001)


@pytest.mark.parametrize("order", ["VDD first", "VSS first"])
@pytest.mark.parametrize("narrow, wide, code", [(18.0, 20.0, 0), (0.6, 5.0, 1)])
def test_worst_of_two_supplies(tmp_path, order, narrow, wide, code):
    first, second = ("VDD", "VSS") if order == "VDD first" else ("VSS", "VDD")
    boxes = [strip("Metal2", 0.0, narrow), strip("Metal2", 40.0, wide)]
    texts = [(TEXT["Metal2"], first, narrow / 2, 30.0), (TEXT["Metal2"], second, 40.0 + wide / 2, 30.0)]
    result, output = check(write(tmp_path, boxes, texts=texts))
    assert result == code, output
    assert port_line(output) == (pytest.approx(narrow, abs=0.001), first, "Metal2")
    assert output.count("port rule violation") == (2 if code else 0)


@pytest.mark.parametrize("order", ["Metal1 first", "Metal2 first"])
def test_worst_against_its_own_layer(tmp_path, order):
    metal1 = ([strip("Metal1", 0.0, 20.0)], [(TEXT["Metal1"], "VDD", 10.0, 30.0)])
    metal2 = ([strip("Metal2", 40.0, 17.5)], [(TEXT["Metal2"], "VSS", 48.75, 30.0)])
    parts = [metal1, metal2] if order == "Metal1 first" else [metal2, metal1]
    boxes = [box for part in parts for box in part[0]]
    texts = [text for part in parts for text in part[1]]
    result, output = check(write(tmp_path, boxes, texts=texts))
    assert result == 1, output
    assert port_line(output) == (pytest.approx(20.0, abs=0.001), "VDD", "Metal1")
    assert output.count("port rule violation") == 1


def test_other_labels_are_not_ports(tmp_path):
    path = write(tmp_path, [strip("Metal2", 0.0, 0.6)], texts=[(TEXT["Metal2"], "gate", 0.3, 30.0)])
    result, output = check(path)
    assert result == 0, output
    assert re.search(r"^port\s+no label of VDD or VSS", output, re.M), output
    result, output = check(path, "--supply", "gate")
    assert result == 1, output
    assert port_line(output) == (pytest.approx(0.6, abs=0.001), "gate", "Metal2")


def test_labels_of_a_subcell_are_not_ports(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("case"), layout.create_cell("child")
    child.shapes(layout.layer(*METALS["Metal2"])).insert(db.DBox(0.0, 0.0, 0.6, 60.0))
    child.shapes(layout.layer(*TEXT["Metal2"])).insert(db.DText("VDD", 0.3, 30.0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    top.shapes(layout.layer(*METALS["Metal2"])).insert(db.DBox(10.0, 0.0, 30.0, 60.0))
    top.shapes(layout.layer(*TEXT["Metal2"])).insert(db.DText("VDD", 20.0, 30.0))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    result, output = check(path)
    assert result == 0, output
    assert port_line(output)[0] == pytest.approx(20.0, abs=0.001)


def test_kit_stack_missing(tmp_path):
    path = write(tmp_path, [strip("Metal2", 0.0, 18.0)], texts=[(TEXT["Metal2"], "VSS", 9.0, 30.0)])
    run = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert run.returncode == 2, run.stdout


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
def ring(kind="p", gap=False, contacts=True, size=20.0, width=1.0):
    """Tie diffusion round the square (0, 0) to (size, size), contacted on
    every side, p+ or n+, with a gap in its right side if asked."""
    sides = [(0.0, 0.0, size, width), (0.0, size - width, size, size), (0.0, width, width, size - width)]
    if gap:
        middle = size / 2
        sides += [(size - width, width, size, middle - 1.0), (size - width, middle + 1.0, size, size - width)]
    else:
        sides.append((size - width, width, size, size - width))
    boxes = [(ACTIV, *side) for side in sides]
    if kind == "p":
        boxes += [(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2) for x1, y1, x2, y2 in sides]
    if contacts:
        for x1, y1, x2, y2 in sides:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            boxes.append((CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return boxes


def transistor(kind="n", x=5.0, y=5.0):
    boxes = [(ACTIV, x, y, x + 10.0, y + 3.0), (POLY, x + 4.5, y - 0.5, x + 5.5, y + 3.5)]
    if kind == "p":
        boxes.append((PSD, x - 0.3, y - 0.3, x + 10.3, y + 3.3))
    return boxes


WELL = [(NWELL, -1.0, -1.0, 21.0, 21.0)]


def test_nmos_in_closed_ring(tmp_path):
    result, output = check(write(tmp_path, ring() + transistor()), "--rings")
    assert result == 0, output
    assert re.search(r"^ring\s.*: 0 of 1, met", output, re.M), output


def test_nmos_in_opened_ring(tmp_path):
    result, output = check(write(tmp_path, ring(gap=True) + transistor()), "--rings")
    assert result == 1, output
    assert "ring rule violation at (10.00, 6.50), nmos active 10.00 x 3.00 um" in output


def test_opened_ring_passes_unless_asked(tmp_path):
    result, output = check(write(tmp_path, ring(gap=True) + transistor()))
    assert result == 0, output
    assert not re.search(r"^ring\s", output, re.M), output


def test_pmos_in_closed_well_ring(tmp_path):
    result, output = check(write(tmp_path, ring("n") + transistor("p") + WELL), "--rings")
    assert result == 0, output


def test_pmos_in_opened_well_ring(tmp_path):
    result, output = check(write(tmp_path, ring("n", gap=True) + transistor("p") + WELL), "--rings")
    assert result == 1, output
    assert "ring rule violation at (10.00, 6.50), pmos active" in output


@pytest.mark.parametrize("case", ["pmos in a substrate ring", "nmos in a well ring"])
def test_ring_of_the_other_kind(tmp_path, case):
    if case == "pmos in a substrate ring":
        boxes = ring("p") + transistor("p") + [(NWELL, 3.0, 3.0, 17.0, 10.0)]
    else:
        well = [(NWELL, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5) for _, x1, y1, x2, y2 in ring("n")[:4]]
        boxes = ring("n") + transistor("n") + well + tie(8.0, 12.0)
    result, output = check(write(tmp_path, boxes), "--rings")
    assert result == 1, output
    assert output.count("ring rule violation") == 1


def test_ring_without_contacts(tmp_path):
    result, output = check(write(tmp_path, ring(contacts=False) + transistor() + tie(8.0, 12.0)), "--rings")
    assert result == 1, output
    assert "ring rule violation" in output


def test_each_device_judged(tmp_path):
    boxes = ring() + transistor() + transistor(x=30.0) + tie(26.0, 5.0)
    result, output = check(write(tmp_path, boxes), "--rings")
    assert result == 1, output
    assert re.search(r"^ring\s.*: 1 of 2, missed", output, re.M), output
    assert "ring rule violation at (35.00, 6.50), nmos active" in output


# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------
def test_missing_gds(tmp_path):
    result, output = check(tmp_path / "absent.gds")
    assert result == 2, output


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result, output = check(path)
    assert result == 2, output


def test_truncated_gds(tmp_path):
    path = write(tmp_path, pair("Metal1", 0.5, 5.0, 0.3))
    path.write_bytes(path.read_bytes()[:-40])
    result, output = check(path)
    assert result == 2, output


def test_empty_gds(tmp_path):
    result, output = check(write(tmp_path, []))
    assert result == 2, output


def test_gds_of_other_layers(tmp_path):
    result, output = check(write(tmp_path, [((99, 0), 0.0, 0.0, 5.0, 5.0)]))
    assert result == 2, output
