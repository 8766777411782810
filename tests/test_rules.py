# ------------------------------------------------------------------------------
# test_rules.py    tests of the own LU.b and wide-metal check
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def write(folder, boxes, name="case.gds"):
    """A GDS of one cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = folder / name
    layout.write(str(path))
    return path


def check(path):
    run = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True, timeout=120)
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
