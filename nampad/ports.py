# ------------------------------------------------------------------------------
# ports.py    port-to-device resistance of an R+C extracted block
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

SUPPLIES = ("VDD", "VSS")

# Only the drain and source of a MOS count as its terminals, since the zap
# current leaves a supply through them and never through a gate or the bulk.
MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
DRAIN, GATE, SOURCE = 0, 1, 2

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?$", re.I)


class PortsError(Exception):
    """The netlist is missing or garbled, or a port has no path to its devices."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:  str
    model: str
    nodes: list


@dataclass
class Netlist:
    name:      str
    ports:     list
    resistors: list = field(default_factory=list)    # (node, node, ohm)
    devices:   list = field(default_factory=list)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise PortsError(f"{where}: '{text}' is not a value")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIXES.get(suffix, 1.0)


def logical_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise PortsError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def read(path, cell=None):
    """The one subcircuit of an extracted netlist, or the one named cell."""
    path = Path(path)
    if not path.is_file():
        raise PortsError(f"{path}: no such file")
    try:
        lines = logical_lines(path)
    except UnicodeDecodeError:
        raise PortsError(f"{path}: not a text file") from None

    found, current = [], None
    for number, text in lines:
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise PortsError(f"{where}: unexpected .subckt")
            current = Netlist(words[1], [word for word in words[2:] if "=" not in word])
        elif head == ".ends":
            if current is None:
                raise PortsError(f"{where}: .ends with no .subckt")
            found.append(current)
            current = None
        elif head == ".end":
            break
        elif current is None:
            raise PortsError(f"{where}: '{words[0]}' outside a subcircuit")
        elif head[0] == "r":
            if len(words) < 4:
                raise PortsError(f"{where}: resistor with {len(words) - 1} fields")
            ohm = value(words[3], where)
            if ohm < 0:
                raise PortsError(f"{where}: negative resistance {ohm:g}")
            current.resistors.append((words[1], words[2], ohm))
        elif head[0] == "c":
            if len(words) < 4:
                raise PortsError(f"{where}: capacitor with {len(words) - 1} fields")
            value(words[3], where)
        elif head[0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise PortsError(f"{where}: device with {len(plain) - 1} nodes")
            current.devices.append(Device(words[0], plain[-1], plain[:-1]))
        else:
            raise PortsError(f"{where}: unread line '{text[:40]}'")
    if current is not None:
        raise PortsError(f"{path}: .subckt {current.name} has no .ends")

    if cell:
        chosen = [netlist for netlist in found if netlist.name == cell]
        if not chosen:
            raise PortsError(f"{path}: no subcircuit {cell}")
        return chosen[0]
    if len(found) != 1:
        raise PortsError(f"{path}: {len(found)} subcircuits, name one")
    return found[0]


# ------------------------------------------------------------------------------
# Resistance
# ------------------------------------------------------------------------------

def on_net(node, net):
    """Magic names the pieces of a resistance-extracted net NET__*."""
    return node == net or node.startswith(net + "__")


def terminals(netlist, net, gate=None):
    """{node: [device names]} of the MOS channel ends on net, optionally only
    of the devices whose gate is on the net gate."""
    found = {}
    for device in netlist.devices:
        if not MOS.match(device.model):
            continue
        if len(device.nodes) != 4:
            raise PortsError(f"{device.name}: {device.model} with {len(device.nodes)} nodes, expected 4")
        if gate and not on_net(device.nodes[GATE], gate):
            continue
        for end in (DRAIN, SOURCE):
            node = device.nodes[end]
            if on_net(node, net):
                found.setdefault(node, [])
                if device.name not in found[node]:
                    found[node].append(device.name)
    return found


@dataclass
class Result:
    port:      str
    devices:   int
    terminals: int
    joined:    float
    worst:     float
    worst_at:  list
    best:      float


def resistance(netlist, port, gate=None):
    """Effective resistance from port to its MOS terminals joined, and to the
    worst and best single terminal with the others left open."""
    if port not in netlist.ports:
        raise PortsError(f"{netlist.name}: no port {port} (ports {' '.join(netlist.ports)})")
    ends = terminals(netlist, port, gate)
    selection = f" with gate on {gate}" if gate else ""
    if not ends:
        raise PortsError(f"{netlist.name}: no MOS{selection} has a drain or source on {port}")
    wires = [(a, b, ohm) for a, b, ohm in netlist.resistors if on_net(a, port) and on_net(b, port)]
    if not wires:
        raise PortsError(f"{netlist.name}: no resistor on net {port}, so the netlist is not R+C extracted")

    # Zero-ohm resistors join their nodes.
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohm in wires:
        if ohm == 0:
            parent[root(a)] = root(b)
    nodes = sorted({root(node) for a, b, _ in wires for node in (a, b)} | {root(node) for node in ends} | {root(port)})
    index = {node: number for number, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for a, b, ohm in wires:
        i, j = index[root(a)], index[root(b)]
        if ohm == 0 or i == j:
            continue
        conductance = 1.0 / ohm
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [conductance, conductance, -conductance, -conductance]
    size = len(nodes)
    laplacian = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()

    _, component = connected_components(laplacian != 0, directed=False)
    home = component[index[root(port)]]
    cut = sorted(node for node in ends if component[index[root(node)]] != home)
    if cut:
        names = ", ".join(f"{node} ({' '.join(ends[node])})" for node in cut[:3])
        raise PortsError(f"{netlist.name}: no path from port {port} to {len(cut)} terminals: {names}")

    # Ground the port, and keep only its own piece of the net.
    ground = index[root(port)]
    keep = [number for number in range(size) if component[number] == home and number != ground]
    position = {number: place for place, number in enumerate(keep)}
    at = {node: index[root(node)] for node in ends}
    solver = splu(laplacian[keep][:, keep].tocsc()) if keep else None

    singles = {}
    for node, number in at.items():
        if number == ground:
            singles[node] = 0.0
            continue
        unit = np.zeros(len(keep))
        unit[position[number]] = 1.0
        singles[node] = float(solver.solve(unit)[position[number]])

    # Joined: every terminal held at 1 V against the grounded port.
    fixed = sorted(set(at.values()))
    if ground in fixed:
        joined = 0.0
    else:
        free = [number for number in keep if number not in set(fixed)]
        potential = np.zeros(size)
        potential[fixed] = 1.0
        if free:
            coupling = laplacian[free][:, fixed] @ np.ones(len(fixed))
            potential[free] = splu(laplacian[free][:, free].tocsc()).solve(-coupling)
        current = float((laplacian[fixed] @ potential).sum())
        if current <= 0:
            raise PortsError(f"{netlist.name}: no current from port {port} into its terminals")
        joined = 1.0 / current

    worst = max(singles.values())
    worst_at = sorted({name for node, ohm in singles.items() if ohm == worst for name in ends[node]})
    devices = len({name for names in ends.values() for name in names})
    return Result(port, devices, len(ends), joined, worst, worst_at, min(singles.values()))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nampad.ports",
                                     description="Port-to-device resistance of an R+C extracted netlist.")
    parser.add_argument("netlist", help="netlist written by signoff extract with parasitics = \"rc\"")
    parser.add_argument("--cell", help="subcircuit, where the file holds more than one")
    parser.add_argument("--port", action="append", help=f"supply port (default {' '.join(SUPPLIES)})")
    parser.add_argument("--gate", help="count only the MOS whose gate is on this net")
    options = parser.parse_args(arguments)

    try:
        netlist = read(options.netlist, options.cell)
        results = [resistance(netlist, port, options.gate) for port in options.port or SUPPLIES]
    except PortsError as error:
        print(f"ports: {error}")
        return 2

    selection = f", MOS with gate on {options.gate}" if options.gate else ", every MOS"
    print(f"ports: {options.netlist}, cell {netlist.name}{selection}")
    print(f"{'port':6} {'devices':>7} {'terminals':>9} {'joined ohm':>10} {'worst ohm':>9} {'best ohm':>8}  worst at")
    for result in results:
        at = " ".join(result.worst_at[:4]) + (" ..." if len(result.worst_at) > 4 else "")
        print(f"{result.port:6} {result.devices:7d} {result.terminals:9d} {result.joined:10.4f} "
              f"{result.worst:9.4f} {result.best:8.4f}  {at}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
