# ------------------------------------------------------------------------------
# test_cells.py    netlist rules of the hand-written cells
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "pnpMPA"}

# rated gate lengths for 3.3 V on the gate, in um
RATED_L = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def cell_files():
    files = sorted(CELLS.glob("*.spice"))
    if not files:
        raise FileNotFoundError(f"no cells in {CELLS}")
    return files


def lines(path):
    """Element lines with continuations joined and comments removed."""
    joined = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined


def instances(path):
    """(name, model, parameters) of every X line of a cell file."""
    found = []
    for line in lines(path):
        if not line[0] in "xX":
            continue
        fields = line.split()
        words = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        found.append((fields[0], words[-1], params))
    return found


def own_subcircuits():
    names = set()
    for path in cell_files():
        for line in lines(path):
            match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                names.add(match.group(1))
    return names


def microns(value):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", value.lower())
    if not match:
        raise ValueError(f"length '{value}' is not a plain number")
    return float(match.group(1)) * SCALE[match.group(2)]


def test_microns_reads_units():
    assert microns("0.6u") == pytest.approx(0.6)
    assert microns("500n") == pytest.approx(0.5)
    with pytest.raises(ValueError):
        microns("{lgate}")


@pytest.mark.parametrize("path", cell_files(), ids=lambda path: path.name)
def test_only_kit_devices(path):
    """No ideal element inside a cell, except the top's bus estimates."""
    own = own_subcircuits()
    for line in lines(path):
        if line.startswith("."):
            continue
        kind = line[0].upper()
        if kind == "R" and path.name == "nampadbuffer.spice" and line.lower().startswith("rbus_"):
            continue
        assert kind == "X", f"{path.name}: ideal element '{line}'"
    for name, model, params in instances(path):
        assert model in KIT or model in own, f"{path.name}: {name} uses unknown {model}"
        if model in own:
            assert "m" not in params, f"{path.name}: {name} has m= on an own subcircuit"


@pytest.mark.parametrize("path", cell_files(), ids=lambda path: path.name)
def test_gate_lengths_rated(path):
    """Every gate takes the full supply, so every MOS has the rated length."""
    for name, model, params in instances(path):
        if model in RATED_L:
            assert microns(params["l"]) >= RATED_L[model] - 1e-9, \
                f"{path.name}: {name} has l={params['l']}, rated {RATED_L[model]} um"
