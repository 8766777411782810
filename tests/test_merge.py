# ------------------------------------------------------------------------------
# test_merge.py    tests of the finger merge of extracted netlists
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

MERGE = Path(__file__).resolve().parents[1] / "layout" / "merge.py"

HEAD = "* cell, extracted by Magic\n.subckt cell VDD VSS\n"
TAIL = "Cw0 VDD VSS 5.4e-13\n.ends cell\n"

FINGER = "X{n} {d} gate {s} VSS sg13_hv_nmos ad={ad}p pd={pd}u as={as_}p ps={ps}u w=10u l={l}u pre_layout=0\n"
END    = dict(ad=3.4, pd=20.68, as_=1.9, ps=10.38)
INNER  = dict(ad=1.9, pd=10.38, as_=1.9, ps=10.38)


def run(folder, text, name="cell.spice", options=()):
    source = folder / name
    if text is not None:
        source.write_text(text)
    out = folder / "merged.spice"
    result = subprocess.run([sys.executable, str(MERGE), str(source), "--out", str(out), *options],
                            capture_output=True, text=True, timeout=60)
    return result, out


def devices(path):
    """Each MOS line as its nets and a dict of sizes in um, um2 or counts."""
    found = []
    for line in path.read_text().splitlines():
        if "sg13_" not in line or line.startswith("*"):
            continue
        tokens = line.split()
        sizes = {}
        for pair in tokens[6:]:
            key, value = pair.split("=")
            sizes[key] = float(value.rstrip("up"))
        found.append((tokens[1:6], sizes))
    return found


# ------------------------------------------------------------------------------
# Merged fingers
# ------------------------------------------------------------------------------
def test_two_fingers_become_one_device_of_two_copies(tmp_path):
    text = HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=0.6, **END) \
        + FINGER.format(n=1, d="VDD", s="VSS", l=0.6, **INNER) + TAIL
    result, out = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    [(nets, sizes)] = devices(out)
    assert nets == ["VDD", "gate", "VSS", "VSS", "sg13_hv_nmos"]
    assert sizes["m"] == 2
    assert sizes["w"] == pytest.approx(10.0) and sizes["ng"] == 1 and sizes["l"] == pytest.approx(0.6)
    assert sizes["m"] * sizes["ad"] == pytest.approx(3.4 + 1.9)
    assert sizes["m"] * sizes["pd"] == pytest.approx(20.68 + 10.38)
    assert sizes["m"] * sizes["as"] == pytest.approx(1.9 + 1.9)


def test_swapped_finger_turns_its_junctions(tmp_path):
    text = HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=0.6, **END) \
        + FINGER.format(n=8, d="VSS", s="VDD", l=0.6, **END) + TAIL
    result, out = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    [(nets, sizes)] = devices(out)
    assert nets[0] == "VDD" and nets[2] == "VSS"
    assert sizes["m"] == 2
    assert sizes["m"] * sizes["ad"] == pytest.approx(3.4 + 1.9)
    assert sizes["m"] * sizes["as"] == pytest.approx(1.9 + 3.4)
    assert sizes["m"] * sizes["pd"] == pytest.approx(20.68 + 10.38)


@pytest.mark.parametrize("first, second", [(0.6, 0.5), (0.5, 0.6)])
def test_other_length_is_not_merged(tmp_path, first, second):
    text = HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=first, **INNER) \
        + FINGER.format(n=1, d="VDD", s="VSS", l=second, **INNER) + TAIL
    result, out = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    found = devices(out)
    assert sorted(sizes["l"] for _, sizes in found) == [0.5, 0.6]
    assert all(sizes["m"] == 1 for _, sizes in found)


def test_other_gate_net_or_model_is_not_merged(tmp_path):
    text = HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=0.6, **INNER) \
        + FINGER.format(n=1, d="VDD", s="VSS", l=0.6, **INNER).replace("gate", "drive") \
        + FINGER.format(n=2, d="VDD", s="VSS", l=0.6, **INNER).replace("sg13_hv_nmos", "sg13_lv_nmos") + TAIL
    result, out = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert len(devices(out)) == 3


def test_continuation_line_is_read(tmp_path):
    text = HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=0.6, **INNER) \
        + "X1 VDD gate VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u\n+ as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0\n" \
        + "X2 VDD detect VSS rppd l=84.5u\n+ w=1u b=9 ps=0.18u\n" + TAIL
    result, out = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    [(_, sizes)] = devices(out)
    assert sizes["m"] == 2
    assert "X2 VDD detect VSS rppd l=84.5u\n+ w=1u b=9 ps=0.18u\n" in out.read_text()


def test_other_lines_pass_unchanged_under_a_banner(tmp_path):
    text = HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=0.6, **INNER) \
        + "X47 hold VSS VSS rppd l=72.3u w=0.5u b=19 ps=0.18u\nRfloat0 net_1 0 1e15\n" + TAIL
    result, out = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert re.match(r"\* .*layout/merge\.py .*cell\.spice", lines[0])
    for line in text.splitlines():
        if "sg13_" not in line:
            assert line in lines


# ------------------------------------------------------------------------------
# Junction carried above
# ------------------------------------------------------------------------------
PMOS = "X{n} {d} gate_p {s} VDD sg13_hv_pmos ad={ad}p pd={pd}u as={as_}p ps={ps}u w=10u l=0.5u pre_layout=0\n"
DROP = ("--drop-junction", "sg13_hv_pmos:PROT")


def test_junction_on_the_pnp_net_is_zeroed_on_either_side(tmp_path):
    text = HEAD + PMOS.format(n=0, d="PROT", s="VDD", **END) + PMOS.format(n=1, d="VDD", s="PROT", **INNER) \
        + FINGER.format(n=2, d="PROT", s="VSS", l=0.6, **INNER) + TAIL
    result, out = run(tmp_path, text, options=DROP)
    assert result.returncode == 0, result.stderr
    pmos, nmos = devices(out)
    assert pmos[0][0] == "PROT" and pmos[0][2] == "VDD"
    assert pmos[1]["ad"] == 0 and pmos[1]["pd"] == 0
    assert pmos[1]["m"] * pmos[1]["as"] == pytest.approx(1.9 + 1.9)
    assert nmos[1]["ad"] == pytest.approx(1.9)


def test_junction_drop_with_no_device_on_the_net_fails(tmp_path):
    result, out = run(tmp_path, HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=0.6, **INNER) + TAIL, options=DROP)
    assert result.returncode != 0
    assert "no sg13_hv_pmos on net PROT" in result.stderr
    assert not out.exists()


# ------------------------------------------------------------------------------
# Self-heating resistor
# ------------------------------------------------------------------------------
HEAT = ("--heat", "XRs:PAD:PROT")
RS   = "X{n} PAD PROT VSS rppd l=5.5u w=600u b=0 ps=0.18u\n"


@pytest.mark.parametrize("pad, prot", [("PAD", "PROT"), ("PROT__label2xt7", "PAD__label1xt0")])
def test_heated_resistor_is_renamed_and_switched(tmp_path, pad, prot):
    line = RS.format(n=7).replace("PAD PROT", f"{pad} {prot}")
    result, out = run(tmp_path, HEAD + line + TAIL, options=HEAT)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert ".subckt cell VDD VSS sw_et=0" in lines
    assert f"XRs {pad} {prot} VSS rppd l=5.5u w=600u b=0 ps=0.18u sw_et={{sw_et}}" in lines


def test_parallel_segments_become_one_heated_resistor(tmp_path):
    segments = RS.format(n=7).replace("600u", "75u") + RS.format(n=8).replace("600u", "75u")
    result, out = run(tmp_path, HEAD + segments + TAIL, options=HEAT)
    assert result.returncode == 0, result.stderr
    assert "XRs PAD PROT VSS rppd l=5.5u w=150u b=0 ps=0.18u sw_et={sw_et}" in out.read_text().splitlines()


def test_segments_on_split_nodes_are_each_heated(tmp_path):
    segments = RS.format(n=7).replace("PAD PROT", "PAD__label1xt0 PROT__label2xt0") \
        + RS.format(n=8).replace("PAD PROT", "PAD__label1xt1 PROT__label2xt1")
    result, out = run(tmp_path, HEAD + segments + TAIL, options=HEAT)
    assert result.returncode == 0, result.stderr
    names = [line.split()[0] for line in out.read_text().splitlines() if "sw_et={sw_et}" in line]
    assert names == ["XRs", "XRs_2"]


def test_heating_with_no_resistor_fails(tmp_path):
    result, out = run(tmp_path, HEAD + FINGER.format(n=0, d="VDD", s="VSS", l=0.6, **INNER) + TAIL, options=HEAT)
    assert result.returncode != 0
    assert "no resistor between PAD and PROT" in result.stderr
    assert not out.exists()


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "X0 VDD gate VSS sg13_hv_nmos w=10u l=0.6u\n",
    "X0 VDD gate VSS VSS sg13_hv_nmos w=ten l=0.6u\n",
    "X0 VDD gate VSS VSS sg13_hv_nmos l=0.6u\n",
    "X0 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u as=1.9p\n",
    "X0 VDD gate VSS VSS VDD sg13_hv_nmos w=10u l=0.6u\n",
    "M0 VDD gate VSS VSS nmos w=10u l=0.6u\n",
])
def test_garbled_device_fails(tmp_path, line):
    result, out = run(tmp_path, HEAD + line + TAIL)
    assert result.returncode != 0
    assert "merge:" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text", [None, "", HEAD + "Cw0 VDD VSS 1e-15\n"])
def test_missing_or_unfinished_input_fails(tmp_path, text):
    result, out = run(tmp_path, text)
    assert result.returncode != 0
    assert "merge:" in result.stderr
    assert not out.exists()


def test_failed_merge_removes_an_old_netlist(tmp_path):
    (tmp_path / "merged.spice").write_text("* old\n")
    result, out = run(tmp_path, HEAD + "X0 VDD gate VSS sg13_hv_nmos w=10u l=0.6u\n" + TAIL)
    assert result.returncode != 0
    assert not out.exists()
