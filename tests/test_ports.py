# ------------------------------------------------------------------------------
# test_ports.py    tests of the port-to-device resistance
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from nampad import ports

ROOT = Path(__file__).resolve().parent.parent


def netlist(tmp_path, body, ports_line="VDD VSS", name="case.spice"):
    path = tmp_path / name
    path.write_text(f"* case, extracted by hand\n.subckt blk {ports_line}\n{body}\n.ends blk\n")
    return path


def nmos(name, drain, gate, source, bulk="VSS"):
    return f"{name} {drain} {gate} {source} {bulk} sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.6u"


def measure(path, port, gate=None, cell=None):
    return ports.resistance(ports.read(path, cell), port, gate)


# VSS side of every case: one source on a 0.5 Ohm strap.
VSS_STRAP = "R90 VSS VSS__s 0.5"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_series_ladder(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 1.0", "R2 VDD__1 VDD__2 2.0", "R3 VDD__2 VDD__3 3.0",
                      nmos("X1", "VDD__3", "gate", "VSS__s"), VSS_STRAP])
    path = netlist(tmp_path, body)
    result = measure(path, "VDD")
    assert (result.joined, result.worst, result.best) == pytest.approx((6.0, 6.0, 6.0))
    assert measure(path, "VSS").joined == pytest.approx(0.5)


def test_r_2r_ladder(tmp_path):
    # Each 2 Ohm rung meets 2 Ohm of ladder behind it, so every stage is 1 Ohm
    # in series with 1 Ohm: 2 Ohm from the port.
    lines = ["R1 VDD VDD__1 1", "R2 VDD__1 VDD__2 1", "R3 VDD__2 VDD__3 1",
             "R4 VDD__1 VDD__t 2", "R5 VDD__2 VDD__t 2", "R6 VDD__3 VDD__t 2", "R7 VDD__3 VDD__t 2",
             nmos("X1", "VDD__t", "gate", "VSS__s"), VSS_STRAP]
    result = measure(netlist(tmp_path, "\n".join(lines)), "VDD")
    assert result.joined == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [("3.0", "6.0"), ("6.0", "3.0")])
def test_parallel_paths(tmp_path, first, second):
    body = "\n".join([f"Ra VDD VDD__d {first}", f"Rb VDD VDD__d {second}",
                      nmos("X1", "VDD__d", "gate", "VSS__s"), VSS_STRAP])
    result = measure(netlist(tmp_path, body), "VDD")
    assert result.joined == pytest.approx(2.0)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_joined_and_worst_finger(tmp_path, order):
    near = ["Rn VDD VDD__n 1.0", nmos("Xnear", "VDD__n", "gate", "VSS__s")]
    far = ["Rf VDD VDD__f 3.0", nmos("Xfar", "VSS__s", "gate", "VDD__f")]
    lines = near + far if order == "near first" else far + near
    result = measure(netlist(tmp_path, "\n".join(lines + [VSS_STRAP])), "VDD")
    assert result.joined == pytest.approx(0.75)
    assert result.worst == pytest.approx(3.0)
    assert result.best == pytest.approx(1.0)
    assert result.worst_at == ["Xfar"]
    assert (result.devices, result.terminals) == (2, 2)


def test_shared_drain_counts_once(tmp_path):
    body = "\n".join(["R1 VDD VDD__d 2.0", nmos("X1", "VDD__d", "gate", "VSS__s"),
                      nmos("X2", "VDD__d", "gate", "VSS__s"), VSS_STRAP])
    result = measure(netlist(tmp_path, body), "VDD")
    assert (result.devices, result.terminals) == (2, 1)
    assert result.worst_at == ["X1", "X2"]
    assert result.joined == pytest.approx(2.0)


def test_gate_selects_the_devices(tmp_path):
    body = "\n".join(["R1 VDD VDD__c 1.0", nmos("Xclamp", "VDD__c", "gate", "VSS__s"),
                      "R2 VDD VDD__a 10.0", nmos("Xarm", "VDD__a", "drive", "hold"), VSS_STRAP])
    path = netlist(tmp_path, body)
    assert measure(path, "VDD", gate="gate").worst == pytest.approx(1.0)
    assert measure(path, "VDD").worst == pytest.approx(10.0)


def test_gate_and_bulk_are_not_terminals(tmp_path):
    body = "\n".join(["R1 VDD VDD__d 1.0", "R2 VDD VDD__g 50.0", nmos("X1", "VDD__d", "VDD__g", "VSS__s", "VDD__g"),
                      VSS_STRAP])
    result = measure(netlist(tmp_path, body), "VDD")
    assert result.worst == pytest.approx(1.0)


def test_zero_ohm_joins_nodes(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 0", "R2 VDD__1 VDD__2 4.0", nmos("X1", "VDD__2", "gate", "VSS__s"), VSS_STRAP])
    assert measure(netlist(tmp_path, body), "VDD").joined == pytest.approx(4.0)


def test_suffixes_and_continuation_lines(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 1.5k", "R2 VDD__1 VDD__2", "+ 500m",
                      nmos("X1", "VDD__2", "gate", "VSS__s"), VSS_STRAP])
    assert measure(netlist(tmp_path, body), "VDD").joined == pytest.approx(1500.5)


def test_command_line(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 1.0", "R2 VDD__1 VDD__2 2.0", nmos("X1", "VDD__2", "gate", "VSS__s"), VSS_STRAP])
    run = subprocess.run([sys.executable, "-m", "nampad.ports", str(netlist(tmp_path, body)), "--gate", "gate"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = {line.split()[0]: line.split() for line in run.stdout.splitlines()[2:]}
    assert float(rows["VDD"][3]) == pytest.approx(3.0)
    assert float(rows["VSS"][3]) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Inputs that can't be measured
# ------------------------------------------------------------------------------
def run_main(*arguments):
    return subprocess.run([sys.executable, "-m", "nampad.ports", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_missing_file(tmp_path):
    run = run_main(tmp_path / "absent.spice")
    assert run.returncode == 2, run.stdout
    assert "no such file" in run.stdout


@pytest.mark.parametrize("line", ["R1 VDD VDD__1", "R1 VDD VDD__1 one", "R1 VDD VDD__1 -2",
                                  "Q1 VDD gate VSS npn", "X1 VDD sg13_hv_nmos"])
def test_garbled_line(tmp_path, line):
    body = "\n".join([line, "R2 VDD VDD__d 1.0", nmos("X2", "VDD__d", "gate", "VSS__s"), VSS_STRAP])
    run = run_main(netlist(tmp_path, body))
    assert run.returncode == 2, run.stdout


def test_binary_file(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_bytes(bytes(range(256)) * 4)
    assert run_main(path).returncode == 2


def test_truncated_file(tmp_path):
    path = netlist(tmp_path, "\n".join(["R1 VDD VDD__d 1.0", nmos("X1", "VDD__d", "gate", "VSS__s"), VSS_STRAP]))
    path.write_text(path.read_text().replace(".ends blk\n", ""))
    run = run_main(path)
    assert run.returncode == 2, run.stdout
    assert "no .ends" in run.stdout


def test_device_with_no_path(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 1.0", nmos("X1", "VDD__1", "gate", "VSS__s"),
                      "R2 VDD__9 VDD__8 1.0", nmos("X2", "VDD__8", "gate", "VSS__s"), VSS_STRAP])
    run = run_main(netlist(tmp_path, body))
    assert run.returncode == 2, run.stdout
    assert "no path from port VDD" in run.stdout and "X2" in run.stdout


def test_capacitance_only_netlist(tmp_path):
    body = "\n".join([nmos("X1", "VDD", "gate", "VSS"), "C1 VDD VSS 1f"])
    run = run_main(netlist(tmp_path, body))
    assert run.returncode == 2, run.stdout
    assert "not R+C extracted" in run.stdout


def test_port_that_is_not_a_port(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 1.0", nmos("X1", "VDD__1", "gate", "VSS__s"), VSS_STRAP])
    run = run_main(netlist(tmp_path, body), "--port", "VDDA")
    assert run.returncode == 2, run.stdout


def test_no_device_on_the_net(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 1.0", nmos("X1", "VDD__1", "gate", "VSS__s"), VSS_STRAP])
    run = run_main(netlist(tmp_path, body), "--gate", "drive")
    assert run.returncode == 2, run.stdout


def test_two_subcircuits_need_a_name(tmp_path):
    body = "\n".join(["R1 VDD VDD__1 1.0", nmos("X1", "VDD__1", "gate", "VSS__s"), VSS_STRAP])
    path = netlist(tmp_path, body)
    path.write_text(path.read_text() + ".subckt other A B\nR1 A B 1\n.ends other\n")
    assert run_main(path).returncode == 2
    assert run_main(path, "--cell", "blk").returncode == 0
