# ------------------------------------------------------------------------------
# model.py    model bench: block fits and the 2 kV agreement
# ------------------------------------------------------------------------------
"""Sets the parameters of model/nampadbuffer.va from transistor runs of the
blocks at one corner, then zaps the model and the transistors alike.

Run by signoff as the command of bench model. Figures named fit_ are fitted
parameters, model_ figures come from the model, transistor_ figures from the
transistor netlist, and vddvss_error_pct and vprot_error_pct compare the two.
"""
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from nampad import decks, fit, fit_buffer

PAD_CARD    = "esd_pad_fit"
CLAMP_CARD  = "rail_clamp_fit"
BUFFER_CARD = fit_buffer.MODEL_NAME

# sweep grids: start, stop, step
PROT_UP      = (0.0, 5.0, 0.1)
PROT_DOWN    = (-4.0, 0.0, 0.1)
GATE_N       = (0.0, 3.5, 0.5)
GATE_P       = (1.5, 5.0, 0.5)
PROT_WEAK    = (0.2, 3.5, 0.3)
GATE_WEAK_N  = (0.0, 1.0, 0.1)
GATE_WEAK_P  = (4.0, 5.0, 0.1)
CLAMP_VDD    = (-2.0, 5.0, 0.1)
CLAMP_DOWN   = (-4.0, 0.0, 0.1)
CLAMP_GATE   = (0.0, 5.0, 0.5)
DELAY_LEVELS = (1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
POWER_GRID   = (0.0, 6e-9, 5e-12)
SUPPLY_SWEEP = (0.0, 3.6, 0.1)

# supply ramps from 0 V of the power-up run: top, rise time
# A 2 kV zap takes VDD from 0.2 to 2.9 V in about 1 ns.
POWER_RAMPS = ((1.5, 1e-9), (2.0, 1e-9), (3.0, 1e-9), (3.0, 2e-9))

# single frequencies of the capacitance runs
RAIL_FREQ  = 10e6
INPUT_FREQ = 20e3

# gate drive of the coupling runs with the channel on, near the coupled gate's
# peak on a 2 kV zap
GATE_ON = 1.0

# overdriven supply of the channel sweeps
# VDD sits above every swept PROT, so the P+ drain and its substrate PNP are
# reverse biased and PROT carries the channel current alone.
HIGH_SUPPLY = 5.5


def points(grid):
    start, stop, step = grid
    return np.round(np.arange(start, stop + step / 2, step), 9)


def save(*vectors):
    """Control lines that write the run's table."""
    return ("set wr_singlescale\nset wr_vecnames\n"
            "wrdata {name}.dat " + " ".join(vectors))


def nested(data, name, inner, outer):
    """Inner sweep value and outer source value of each point of a nested .dc."""
    count = len(points(inner)) * len(points(outer))
    sweep = data[name]["v-sweep"]
    if len(sweep) != count:
        raise decks.SimulationError(f"{name}: {len(sweep)} points, the grid has {count}")
    return sweep, np.repeat(points(outer), len(points(inner)))


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

# The summing node follows PROT, so the buffer's input resistor carries no
# current and PROT carries the pad's alone.
# The pads' bus taps are forced as well, because the model's top level holds
# the bus estimate itself. Fitted through the bus, each pad branch took its
# 0.5 Ohm once more.
TOP_FIXTURE = """
Vdd   VDD 0 {supply}
Vss   VSS 0 0
Vdd_tap xdut.vdd_pad 0 {supply}
Vss_tap xdut.vss_pad 0 0
Vinn  INN 0 0
RG4   G4  VSS 10k
Cout_p OUTP VSS 5p
Cout_n OUTN VSS 5p
Esum  xdut.sum_p 0 xdut.prot_p 0 1
xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer
.options method=gear reltol=1e-4 gmin=1e-12
"""

# pull-down channel on, P+ drain reverse biased; pull-up channel on, both
# drains reverse biased
NMOS_FORCING = ("Vprot xdut.prot_p 0 0\nVgn xdut.xpadp.gate_n 0 0\n"
                f"Vgp xdut.xpadp.gate_p 0 {HIGH_SUPPLY}")
PMOS_FORCING = "Vprot xdut.prot_p 0 0\nVgn xdut.xpadp.gate_n 0 0\nVgp xdut.xpadp.gate_p 0 0"

PAD_RUNS = {
    # both channels in strong, then in weak inversion
    "pad_nmos": (HIGH_SUPPLY, NMOS_FORCING,
                 ("Vprot", PROT_UP), ("Vgn", GATE_N), ("i(vprot)", "i(vgn)")),
    "pad_pmos": (5.0, PMOS_FORCING,
                 ("Vprot", PROT_UP), ("Vgp", GATE_P), ("i(vprot)", "i(vgp)")),
    "pad_nmos_weak": (HIGH_SUPPLY, NMOS_FORCING,
                      ("Vprot", PROT_WEAK), ("Vgn", GATE_WEAK_N), ("i(vprot)",)),
    "pad_pmos_weak": (5.0, PMOS_FORCING,
                      ("Vprot", PROT_WEAK), ("Vgp", GATE_WEAK_P), ("i(vprot)",)),
    # P+ drain and substrate PNP, both channels off
    "pad_up": (0.0, "Vprot xdut.prot_p 0 0\nVgn xdut.xpadp.gate_n 0 0\n"
               "Egp xdut.xpadp.gate_p 0 xdut.prot_p 0 1",
               ("Vprot", PROT_UP), None, ("i(vprot)", "i(vss_tap)", "i(egp)")),
    # N+ drain, both channels off
    "pad_down": (0.0, "Vprot xdut.prot_p 0 0\nEgn xdut.xpadp.gate_n 0 xdut.prot_p 0 1\n"
                 "Vgp xdut.xpadp.gate_p 0 0",
                 ("Vprot", PROT_DOWN), None, ("i(vprot)", "i(egn)")),
    # series resistor
    "pad_rs": (0.0, "Vinp INP 0 0\nVprot xdut.prot_p 0 0\nVgn xdut.xpadp.gate_n 0 0\n"
               "Vgp xdut.xpadp.gate_p 0 0",
               ("Vinp", (0.0, 0.5, 0.05)), None, ("i(vinp)",)),
}


# Each gate is held at GATE_ON from its rail through 1 kH, which passes the
# bias and leaves the coupling band untouched. PROT sits where its drain
# junctions stay reverse biased.
CHANNEL_ON_RUNS = {
    "pad_on_n": (HIGH_SUPPLY, 3.5, f"Lhold xdut.xpadp.gate_n hold_n 1k\nVhold hold_n 0 {GATE_ON}",
                 "v(xdut.xpadp.gate_n)"),
    "pad_on_p": (5.0, 1.5, f"Lhold xdut.xpadp.gate_p hold_p 1k\nVhold hold_p 0 {5.0 - GATE_ON}",
                 "v(xdut.xpadp.gate_p)"),
}


def channel_on_deck(name, supply, prot, hold, gate):
    """Gate coupling with the channel on, PROT forced with an .ac source."""
    return (TOP_FIXTURE.format(supply=supply) + f"Vprot xdut.prot_p 0 dc {prot} ac 1\n{hold}\n"
            ".ac dec 20 1k 1g\n.control\nset num_threads=1\nrun\n"
            f"let couple = {gate}\n"
            + save("real(couple)", "imag(couple)").format(name=name) + "\n.endc\n")


def dc_deck(name, supply, forcing, inner, outer, vectors):
    sweep = f".dc {inner[0]} {' '.join(map(str, inner[1]))}"
    if outer:
        sweep += f" {outer[0]} {' '.join(map(str, outer[1]))}"
    return (TOP_FIXTURE.format(supply=supply) + forcing + "\n" + sweep
            + "\n.control\nset num_threads=1\nrun\n" + save(*vectors).format(name=name)
            + "\n.endc\n")


def pad_runs(corner):
    top = [corner.root / "cells" / "nampadbuffer.spice"]
    data = {}
    for name, (supply, forcing, inner, outer, vectors) in PAD_RUNS.items():
        body = dc_deck(name, supply, forcing, inner, outer, vectors)
        data[name] = decks.run(corner, name, body, includes=top)[name]
        nested(data, name, inner[1], outer[1] if outer else (0.0, 0.0, 1.0))

    # gate coupling and input capacitance, powered, PROT and INP at mid-rail
    body = input_ac_body(
        "xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer", "dec 20 1k 1g", "pad_ac",
        "let couple_n = v(xdut.xpadp.gate_n) / v(xdut.prot_p)\n"
        "let couple_p = (v(xdut.xpadp.gate_p) - v(vdd)) / v(xdut.prot_p)",
        ("real(in_current)", "imag(in_current)", "real(couple_n)", "imag(couple_n)",
         "real(couple_p)", "imag(couple_p)"))
    data["pad_ac"] = decks.run(corner, "pad_ac", body, includes=top)["pad_ac"]

    # gate coupling with each channel on
    for name, (supply, prot, hold, gate) in CHANNEL_ON_RUNS.items():
        body = channel_on_deck(name, supply, prot, hold, gate)
        data[name] = decks.run(corner, name, body, includes=top)[name]

    # supply current against VDD, inputs at mid-rail
    body = f"""
Vdd   VDD 0 0
Vss   VSS 0 0
Emid  mid 0 VDD 0 0.5
Rinp  mid INP 1k
Rinn  mid INN 1k
RG4   G4  VSS 10k
Cout_p OUTP VSS 5p
Cout_n OUTN VSS 5p
xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer
.options method=gear reltol=1e-4 gmin=1e-12
.dc Vdd {' '.join(map(str, SUPPLY_SWEEP))}
.control
set num_threads=1
run
let supply_current = -i(vdd)
{save("supply_current").format(name="supply_dc")}
.endc
"""
    data["supply_dc"] = decks.run(corner, "supply_dc", body, includes=top)["supply_dc"]
    nested(data, "supply_dc", SUPPLY_SWEEP, (0.0, 0.0, 1.0))

    # rail capacitance of the whole circuit, unpowered as at the start of a zap
    body = rail_ac_body("xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer", "rail_ac")
    data["rail_ac"] = decks.run(corner, "rail_ac", body, includes=top)["rail_ac"]
    return data


def input_ac_body(instance, sweep, name, lets, vectors):
    """INP driven at mid-rail with an .ac source, the chip powered."""
    return f"""
Vdd   VDD 0 {{vdd}}
Vss   VSS 0 0
Vinp  INP 0 dc 1.65 ac 1
Vinn  INN 0 1.65
RG4   G4  VSS 10k
Cout_p OUTP VSS 5p
Cout_n OUTN VSS 5p
{instance}
.options reltol=1e-4
.ac {sweep}
.control
set num_threads=1
run
let in_current = -i(vinp)
{lets}
{save(*vectors).format(name=name)}
.endc
"""


def capacitance(admittance, freq):
    """Capacitance of an imaginary admittance at FREQ."""
    return float(admittance) / (2 * math.pi * freq)


def rail_ac_body(instance, name):
    return f"""
Vdd   VDD 0 dc 0 ac 1
Vss   VSS 0 0
Vinp  INP 0 0
Vinn  INN 0 0
RG4   G4  VSS 10k
Cout_p OUTP VSS 5p
Cout_n OUTN VSS 5p
{instance}
.options reltol=1e-4
.ac lin 1 {RAIL_FREQ:g} {RAIL_FREQ:g}
.control
set num_threads=1
run
let rail_current = -i(vdd)
{save("imag(rail_current)").format(name=name)}
.endc
"""


def supply_deck(name, wave, tran, vectors):
    """The clamp alone on a supply of waveform WAVE through 1 Ohm."""
    return f"""
Vsup supply 0 pwl({wave})
Rsup supply VDD 1
Xclamp VDD 0 rail_clamp
.options method=gear reltol=1e-4
.save {" ".join(vectors)}
.tran {tran}
.control
set num_threads=1
run
{save(*vectors).format(name=name)}
.endc
"""


CLAMP_RUNS = {
    # clamp channel with its gate driven
    "clamp_iv": f"""
Vdd  VDD 0 0
Vg   xclamp.gate 0 0
Xclamp VDD 0 rail_clamp
.options method=gear reltol=1e-4 gmin=1e-12
.dc Vdd {' '.join(map(str, CLAMP_VDD))} Vg {' '.join(map(str, CLAMP_GATE))}
.control
set num_threads=1
run
{save("i(vdd)").format(name="clamp_iv")}
.endc
""",
    # drain junction, the gate following VDD so that the channel stays off
    "clamp_down": f"""
Vdd  VDD 0 0
Egate xclamp.gate 0 VDD 0 1
Xclamp VDD 0 rail_clamp
.options method=gear reltol=1e-4 gmin=1e-12
.dc Vdd {' '.join(map(str, CLAMP_DOWN))}
.control
set num_threads=1
run
{save("i(vdd)").format(name="clamp_down")}
.endc
""",
    # unpowered driver chain on supply steps, one clamp per level
    "clamp_delay": "\n".join(
        f"Vsup{k} supply{k} 0 pwl(0 0 0.2n {level} 1 {level})\n"
        f"Rsup{k} supply{k} vdd{k} 0.1\n"
        f"Xclamp{k} vdd{k} 0 rail_clamp" for k, level in enumerate(DELAY_LEVELS)) + """
.options method=gear reltol=1e-4
.tran 0.01n 20n 0 0.02n
.control
set num_threads=1
run
""" + save(*[f"v(vdd{k}) v(xclamp{k}.gate) v(xclamp{k}.drive1)"
              for k in range(len(DELAY_LEVELS))]).format(name="clamp_delay") + "\n.endc\n",
    # the same on supply ramps at the rate of a zap
    "clamp_power": "\n".join(
        f"Vsup{k} supply{k} 0 pwl(0 0 {rise:g} {top} 1 {top})\n"
        f"Rsup{k} supply{k} vdd{k} 0.1\n"
        f"Xclamp{k} vdd{k} 0 rail_clamp" for k, (top, rise) in enumerate(POWER_RAMPS)) + """
.options method=gear reltol=1e-4
.tran 0.01n 10n 0 0.02n
.control
set num_threads=1
run
""" + save(*[f"v(vdd{k}) v(xclamp{k}.gate) v(xclamp{k}.drive1)"
              for k in range(len(POWER_RAMPS))]).format(name="clamp_power") + "\n.endc\n",
    # rail capacitance and the shares of it on the gate and drive1, unpowered
    "clamp_rail": f"""
Vdd  VDD 0 dc 0 ac 1
Xclamp VDD 0 rail_clamp
.ac lin 1 {RAIL_FREQ:g} {RAIL_FREQ:g}
.control
set num_threads=1
run
let rail_current = -i(vdd)
""" + save("imag(rail_current)", "real(v(xclamp.gate))", "real(v(xclamp.drive1))").format(
        name="clamp_rail") + "\n.endc\n",
    # drive1 capacitance, unpowered
    "clamp_stage": f"""
Vdd  VDD 0 0
Vstage xclamp.drive1 0 dc 0 ac 1
Xclamp VDD 0 rail_clamp
.ac lin 1 {RAIL_FREQ:g} {RAIL_FREQ:g}
.control
set num_threads=1
run
let stage_current = -i(vstage)
""" + save("imag(stage_current)").format(name="clamp_stage") + "\n.endc\n",
    # powered edge: detector, trip point and hold timer
    "clamp_edge": supply_deck("clamp_edge", "0 0 1n {vdd}", "5n 10u 0 5n",
                              ("v(VDD)", "v(xclamp.detect)", "v(xclamp.hold)",
                               "v(xclamp.drive1)")),
    # fired, then a slow fall of VDD: where the hold timer lets go
    "clamp_release": supply_deck("clamp_release", "0 0 1n 2.5 300n 2.5 3.3u 0",
                                 "5n 3.3u 0 5n",
                                 ("v(VDD)", "v(xclamp.hold)", "v(xclamp.gate)",
                                  "v(xclamp.detect)")),
}


CLAMP_STOPS = {"clamp_delay": 20e-9, "clamp_power": 10e-9, "clamp_edge": 10e-6,
               "clamp_release": 3.3e-6}


def clamp_runs(corner):
    return {name: decks.run(corner, name, body, stop=CLAMP_STOPS.get(name))[name]
            for name, body in CLAMP_RUNS.items()}


# ------------------------------------------------------------------------------
# Pad fit
# ------------------------------------------------------------------------------

def mos_card(device, suffix):
    """Card entries of a fit_mos() result for the device named by SUFFIX."""
    return {f"{name}_{suffix}": value for name, value in device.items()}


def channel_sweeps(data, *runs):
    """PROT, gate and PROT current of several nested sweeps, end to end."""
    joined = [nested(data, name, inner, outer) + (data[name]["i(vprot)"],)
              for name, inner, outer in runs]
    return tuple(np.concatenate(column) for column in zip(*joined))


def fit_pad(data, ut):
    card = {}

    # series resistor
    run = data["pad_rs"]
    card["rs"] = fit.fit_resistance(run["v-sweep"], -run["i(vinp)"])

    # pull-down channel and its gate resistor
    # Channel currents are fitted by relative error from 10 nA up, so that
    # the weak inversion that a coupled gate reaches on a fast signal holds
    # as well as the zap's strong inversion.
    _, gate = nested(data, "pad_nmos", PROT_UP, GATE_N)
    gate_current = -data["pad_nmos"]["i(vgn)"]
    card["rgate_n"] = fit.fit_resistance(gate[gate > 0], gate_current[gate > 0])
    prot, gate, current = channel_sweeps(data, ("pad_nmos", PROT_UP, GATE_N),
                                         ("pad_nmos_weak", PROT_WEAK, GATE_WEAK_N))
    current = -current
    keep = (prot >= 0.2) & (current > 1e-8)
    nmos = fit.fit_mos(gate[keep], prot[keep], np.zeros(keep.sum()), current[keep], ut,
                       floor=1e-8)
    card.update(mos_card(nmos, "n"))

    # pull-up channel, mirrored about VDD
    _, gate = nested(data, "pad_pmos", PROT_UP, GATE_P)
    gate_current = -data["pad_pmos"]["i(vgp)"]
    below = gate < 5.0
    card["rgate_p"] = fit.fit_resistance(gate[below] - 5.0, gate_current[below])
    prot, gate, current = channel_sweeps(data, ("pad_pmos", PROT_UP, GATE_P),
                                         ("pad_pmos_weak", PROT_WEAK, GATE_WEAK_P))
    keep = (5.0 - prot >= 0.2) & (current > 1e-8)
    pmos = fit.fit_mos(5.0 - gate[keep], 5.0 - prot[keep], np.zeros(keep.sum()),
                       current[keep], ut, floor=1e-8)
    card.update(mos_card(pmos, "p"))

    # P+ drain and substrate PNP
    run = data["pad_up"]
    prot = run["v-sweep"]
    forward = -run["i(vprot)"]
    junctions = fit.fit_two_junctions(prot, forward, ut)
    card.update(is_p=junctions[0]["is"], emission_p=junctions[0]["emission"],
                rjunction_p=junctions[0]["resistance"], is_p2=junctions[1]["is"],
                emission_p2=junctions[1]["emission"], rjunction_p2=junctions[1]["resistance"])
    share = fit.fit_share(forward, run["i(vss_tap)"])
    card.update(share_sub=share["share"], knee_sub=share["knee"])
    # the gate of the pull-up follows PROT, so its clamp conducts above VDD
    clamp_current = -run["i(egp)"] - prot / card["rgate_p"]
    keep = prot >= 1.0
    card["beta_pc"] = fit.fit_beta(np.zeros(keep.sum()), -prot[keep], np.zeros(keep.sum()),
                                   -clamp_current[keep], pmos, ut)

    # N+ drain
    run = data["pad_down"]
    prot = run["v-sweep"]
    junction = fit.fit_junction(-prot, run["i(vprot)"], ut)
    card.update(is_n=junction["is"], emission_n=junction["emission"],
                rjunction_n=junction["resistance"])
    # the gate of the pull-down follows PROT, so its clamp conducts below VSS
    clamp_current = run["i(egn)"] + prot / card["rgate_n"]
    keep = prot <= -1.0
    card["beta_nc"] = fit.fit_beta(np.zeros(keep.sum()), prot[keep], np.zeros(keep.sum()),
                                   -clamp_current[keep], nmos, ut)

    # coupled gates
    run = data["pad_ac"]
    freq = run["frequency"]
    for side, resistance in (("n", card["rgate_n"]), ("p", card["rgate_p"])):
        ratio = run[f"real(couple_{side})"] + 1j * run[f"imag(couple_{side})"]
        coupling = fit.fit_gate_coupling(freq, ratio, resistance)
        card[f"couple_{side}"] = coupling["couple"]
        card[f"cgate_{side}"] = coupling["gate"]

    # inverted channels
    # The gate capacitance of a channel that is on grows by its inversion
    # charge, which the model adds above vt in the width of weak inversion.
    # The coupled gate of a 2 kV zap sits there through the peak.
    for side, device in (("n", nmos), ("p", pmos)):
        run = data[f"pad_on_{side}"]
        ratio = run["real(couple)"] + 1j * run["imag(couple)"]
        coupling = fit.fit_gate_coupling(run["frequency"], ratio, card[f"rgate_{side}"])
        card[f"cinv_{side}"] = fit.inversion_capacitance(
            coupling["couple"] + coupling["gate"] - card[f"couple_{side}"] - card[f"cgate_{side}"],
            GATE_ON, device, ut)
    return card


# ------------------------------------------------------------------------------
# Clamp fit
# ------------------------------------------------------------------------------

def fit_clamp(data, ut):
    card = {}

    # clamp channel
    # The gate follows VDD through a zap and its tail, so the channel is fitted
    # along that line, from weak inversion up. A gate more than a junction
    # above VDD would also forward-bias the driver's drain.
    run = data["clamp_iv"]
    supply, gate = nested(data, "clamp_iv", CLAMP_VDD, CLAMP_GATE)
    current = -run["i(vdd)"]
    keep = (supply >= 0.2) & (gate >= 0.5) & (np.abs(gate - supply) <= 0.51)
    mos = fit.fit_mos(gate[keep], supply[keep], np.zeros(keep.sum()), current[keep], ut,
                      floor=1e-4)
    card.update(mos_card(mos, "c"))

    # drain junction
    # A grounded gate turns the channel on in reverse once VDD falls below
    # VSS, and the channel then carries nearly all of the current, so the
    # junction is taken from a run whose gate follows VDD.
    supply, _ = nested(data, "clamp_down", CLAMP_DOWN, (0.0, 0.0, 1.0))
    junction = fit.fit_junction(-supply, data["clamp_down"]["i(vdd)"], ut)
    card.update(is_c=junction["is"], emission_c=junction["emission"],
                rjunction_c=junction["resistance"])

    # transient detector and trip point
    run = data["clamp_edge"]
    time, supply = run["time"], run["v(VDD)"]
    detect, hold, drive = run["v(xclamp.detect)"], run["v(xclamp.hold)"], run["v(xclamp.drive1)"]
    card["tau_detect"] = fit.fit_rc_lag(time, supply, detect)
    release = fit.crossing(time, drive, 0.5 * supply, falling=True, after=2e-9)
    card["trip"] = float(np.interp(release, time, detect / np.maximum(supply, 1e-3)))

    # hold timer
    firing = (time > 2e-9) & (time < release)
    card["varm"] = float(np.min(supply[firing] - hold[firing]))
    tau_arm = fit.fit_rc_lag(time[firing], supply[firing] - card["varm"], hold[firing])
    card["garm"] = CLAMP_DEFAULTS["chold"] / tau_arm
    tail = (time > release + 1e-6) & (hold > 0.02)
    card["tau_hold"] = fit.fit_decay(time[tail], hold[tail])

    # where the hold timer lets go of a falling rail
    # The gate's last fall above 0.3 V of rail is taken, because a short
    # detector lets the clamp go before the rail starts to fall.
    run = data["clamp_release"]
    live = run["v(VDD)"] > 0.3
    low = ~live & (run["time"] > 300e-9)
    if low.any():
        live[np.argmax(low):] = False
    time, supply = run["time"][live], run["v(VDD)"][live]
    hold, gate = run["v(xclamp.hold)"][live], run["v(xclamp.gate)"][live]
    off = fit.crossing(time, gate, 0.5 * supply, falling=True, after=2e-9, last=True)
    card["trip_hold"] = float(np.interp(off, time, hold) / np.interp(off, time, supply))
    return card


# fixed clamp parameters
# The hold capacitor as drawn, the 13 pF of the clamp gate, and the width of
# the drivers' weak-inversion tail. Only the ratio of each driver's strength
# to its capacitance shows in a transient, so the gate's is held and its
# drive is fitted against it.
CLAMP_DEFAULTS = {"chold": 2e-12, "cgate": 13e-12, "drive_width": 0.15}


def power_waveforms(data):
    """Supply, gate and drive1 of the step and ramp runs on one uniform grid."""
    start, stop, step = POWER_GRID
    grid = np.arange(start, stop, step)
    columns = {"supply": [], "gate": [], "stage": []}
    for name, count in (("clamp_delay", len(DELAY_LEVELS)), ("clamp_power", len(POWER_RAMPS))):
        run = data[name]
        for k in range(count):
            for key, vector in (("supply", f"v(vdd{k})"), ("gate", f"v(xclamp{k}.gate)"),
                                ("stage", f"v(xclamp{k}.drive1)")):
                columns[key].append(np.interp(grid, run["time"], run[vector]))
    return step, {key: np.array(rows) for key, rows in columns.items()}


def fit_clamp_dynamics(data, vdrive):
    """Rail capacitance, and the driver chain waking up on an unpowered rail.

    The coupled shares of a VDD edge on the gate and on drive1 come from the
    unpowered .ac run. The first stage is fitted to drive1, then the trip
    point and the gate driver to the gate, both on supply steps and ramps from
    0 V, with the detector fired throughout. The driver's threshold is VDRIVE.
    """
    run = data["clamp_rail"]
    rail = capacitance(run["imag(rail_current)"][0], RAIL_FREQ)
    couple_gate = float(run["real(v(xclamp.gate))"][0])
    couple_stage = float(run["real(v(xclamp.drive1))"][0])
    cstage = capacitance(data["clamp_stage"]["imag(stage_current)"][0], RAIL_FREQ)
    if not (0.0 < couple_gate < 1.0 and 0.0 < couple_stage < 1.0 and cstage > 0.0):
        raise fit.FitError("coupled shares of the unpowered clamp out of range")

    step, waves = power_waveforms(data)
    width, cgate = CLAMP_DEFAULTS["drive_width"], CLAMP_DEFAULTS["cgate"]
    stage = fit.fit_first_stage(step, waves["supply"], waves["stage"], couple_stage, width)
    stage_model = fit.first_stage(step, waves["supply"], couple_stage, stage["rate"],
                                  stage["offset"], width)
    driver = fit.fit_clamp_gate(step, waves["supply"], stage_model, waves["gate"],
                                couple_gate, vdrive, width)
    gate_model = fit.clamp_gate(step, waves["supply"], stage_model, couple_gate,
                                driver["trip"], driver["offset"], driver["trip_width"],
                                driver["rate"], vdrive, driver["pull_down"], width)
    scale = np.max(waves["supply"], axis=1, keepdims=True)

    # The coupling capacitors of the gate and drive1 already carry part of the
    # rail capacitance, in series with the rest of each node. With the gate
    # held at 13 pF they can carry a little more than the clamp's whole rail
    # capacitance, and the pads' rail fill, which matches the whole circuit,
    # then takes the excess off.
    coupled = (couple_gate * (1.0 - couple_gate) * cgate
               + couple_stage * (1.0 - couple_stage) * cstage)
    return {"crail": max(rail - coupled, 0.0),
            "cstage": cstage, "couple_stage": couple_stage,
            "kstage": stage["rate"] * cstage, "vstage": stage["offset"],
            "trip_stage": driver["trip"], "vtrip_stage": driver["offset"],
            "stage_width": driver["trip_width"], "kdrive": driver["rate"] * cgate,
            "vdrive": vdrive, "pull_down": driver["pull_down"],
            "couple_gate": couple_gate,
            "stage_rms_pct": fit.rms_pct(stage_model, waves["stage"], scale),
            "gate_rms_pct": fit.rms_pct(gate_model, waves["gate"], scale)}


# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------

def model_card(name, module, values):
    lines = [f".model {name} {module}"]
    lines += [f"+ {key}={value:.6e}" for key, value in sorted(values.items())]
    return "\n".join(lines)


def compile_model(corner):
    osdi = corner.folder / "nampadbuffer.osdi"
    done = subprocess.run(["openvaf", str(corner.root / "model" / "nampadbuffer.va"),
                           "-o", str(osdi)], capture_output=True, text=True)
    (corner.folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise decks.SimulationError("openvaf failed, see openvaf.log")
    return osdi


# ------------------------------------------------------------------------------
# Zap
# ------------------------------------------------------------------------------

ZAP_SAVE = ("v(VDD)", "v(VSS)", "v(xdut.vdd_pad)", "v(xdut.vss_pad)", "v(xdut.prot_p)")


def zap_body(name, instance, kv=2.0, pad=1, to_vdd=0):
    return f"""
.param kv={kv:g}
.param pad={pad}
.param to_vdd={to_vdd}
.param to_pad=0
.include {Path.cwd() / "benches" / "hbm_tester.inc"}
{instance}
RG4   G4   VSS 10k
COUTP OUTP VSS 5p
COUTN OUTN VSS 5p
.options method=gear reltol=1e-4
.save {" ".join(ZAP_SAVE)}
.tran 0.1n 4u 0 2n uic
.control
set num_threads=1
run
{save(*ZAP_SAVE).format(name=name)}
.endc
"""


def rail_peak(run):
    """Peak VDD-VSS of a zap, at the clamp and at the pads' bus taps."""
    if run["time"][-1] < 3.999e-6:
        raise decks.SimulationError("zap transient stopped early")
    # The tester's capacitor holds its charge only under uic.
    if np.max(np.abs(run["v(xdut.prot_p)"])) < 1.0:
        raise decks.SimulationError("zap never reached PROT")
    clamp = np.max(np.abs(run["v(VDD)"] - run["v(VSS)"]))
    taps = np.max(np.abs(run["v(xdut.vdd_pad)"] - run["v(xdut.vss_pad)"]))
    return float(max(clamp, taps))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fill_rail(corner, osdi, cards, rail_run):
    """Share the circuit's rail capacitance that the blocks' own runs miss
    between the two pads."""
    measured = capacitance(rail_run["imag(rail_current)"][0], RAIL_FREQ)
    trial = dict(cards[PAD_CARD], crail=0.0)
    body = rail_ac_body("xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer_model", "rail_model")
    body = cards_text({**cards, PAD_CARD: trial}) + body
    run = decks.run(corner, "rail_model", body, osdi=osdi, kit=False,
                    includes=[corner.root / "model" / "nampadbuffer.spice"])["rail_model"]
    modelled = capacitance(run["imag(rail_current)"][0], RAIL_FREQ)
    return max(0.5 * (measured - modelled), 0.0)


def fill_prot(corner, osdi, cards, pad_ac):
    """PROT capacitance that the model's coupling capacitors leave out, at 20 kHz."""
    freq = pad_ac["frequency"]
    admittance = pad_ac["imag(in_current)"]
    measured = capacitance(np.interp(INPUT_FREQ, freq, admittance), INPUT_FREQ)
    body = input_ac_body("xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer_model",
                         f"lin 1 {INPUT_FREQ:g} {INPUT_FREQ:g}", "prot_model", "",
                         ("imag(in_current)",))
    trial = dict(cards[PAD_CARD], cprot=0.0)
    body = cards_text({**cards, PAD_CARD: trial}) + body
    run = decks.run(corner, "prot_model", body, osdi=osdi, kit=False,
                    includes=[corner.root / "model" / "nampadbuffer.spice"])["prot_model"]
    modelled = capacitance(run["imag(in_current)"][0], INPUT_FREQ)
    return max(measured - modelled, 0.0), measured


MODULES = {PAD_CARD: "nampad_esd_pad", CLAMP_CARD: "nampad_rail_clamp",
           BUFFER_CARD: "nampad_buffer"}


def cards_text(cards):
    return "\n".join(model_card(name, MODULES[name], values) for name, values in cards.items()) + "\n"


def characterise(corner):
    ut = 1.380649e-23 * (corner.temp + 273.15) / 1.602176634e-19
    osdi = compile_model(corner)

    pad_data = pad_runs(corner)
    clamp_data = clamp_runs(corner)
    pad = fit_pad(pad_data, ut)
    clamp = dict(CLAMP_DEFAULTS, **fit_clamp(clamp_data, ut))
    # The gate runs cannot set the driver's threshold, which a free fit drives
    # to its bound, so the driver takes the clamp's. It then has no conductance
    # at zero supply, where the rail capacitance of the model is measured.
    dynamics = fit_clamp_dynamics(clamp_data, clamp["vt_c"])
    clamp_fit = {key: dynamics.pop(key) for key in ("stage_rms_pct", "gate_rms_pct")}
    clamp.update(dynamics)
    buffer_runs = fit_buffer.measure_transistor(corner)
    buffer = fit_buffer.characterise(corner, buffer_runs)
    run = pad_data["supply_dc"]
    at_corner = run["v-sweep"] <= corner.vdd + 1e-6
    turn_on = fit.fit_turn_on(run["v-sweep"][at_corner], run["supply_current"][at_corner])
    buffer.update(supply_half=turn_on["half"], supply_width=turn_on["width"])

    cards = {PAD_CARD: dict(pad, crail=0.0, cprot=0.0), CLAMP_CARD: clamp, BUFFER_CARD: buffer}
    cards[PAD_CARD]["crail"] = fill_rail(corner, osdi, cards, pad_data["rail_ac"])
    cards[PAD_CARD]["cprot"], input_cap = fill_prot(corner, osdi, cards, pad_data["pad_ac"])
    return osdi, cards, input_cap, buffer_runs, clamp_fit


def zap_pair(corner, osdi, cards_file, kv):
    """The same zap into INP on the transistors and on the model."""
    label = f"{'minus' if kv < 0 else 'plus'}_{abs(kv):g}kv"
    runs = {}
    for source, instance, includes, extra in (
            ("transistors", "nampadbuffer", [corner.root / "cells" / "nampadbuffer.spice"], {}),
            ("model", "nampadbuffer_model",
             [cards_file, corner.root / "model" / "nampadbuffer.spice"],
             {"osdi": osdi, "kit": False})):
        name = f"zap_{source}_{label}"
        body = zap_body(name, f"Xdut INP INN OUTP OUTN G4 VDD VSS {instance}", kv=kv)
        runs[source] = decks.run(corner, name, body, includes=includes, stop=4e-6,
                                 **extra)[name]
    return runs["model"], runs["transistors"]


def prot_peak(run):
    return float(np.max(np.abs(run["v(xdut.prot_p)"] - run["v(VSS)"])))


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        corner = decks.Corner()
        osdi, cards, input_cap, buffer_runs, clamp_fit = characterise(corner)
        cards_file = corner.folder / "model_cards.inc"
        cards_file.write_text(f"* model cards fitted at {corner.name}, written by nampad.model\n"
                              + cards_text(cards))
        buffer_figures = fit_buffer.check(corner, osdi, cards_file, buffer_runs)
        model_zap, transistor_zap = zap_pair(corner, osdi, cards_file, 2.0)
        model_peak, transistor_peak = rail_peak(model_zap), rail_peak(transistor_zap)
        error = fit.error_pct(model_peak, transistor_peak)
        prot_error = fit.error_pct(prot_peak(model_zap), prot_peak(transistor_zap))

        # The negative zap is printed beside it and judges nothing. There XMn
        # conducts in reverse with its drain 2 to 2.7 V below the bulk, where
        # the model's linear body effect makes it too strong and PROT reads
        # 1.5 to 3.7 % low.
        model_negative, transistor_negative = zap_pair(corner, osdi, cards_file, -2.0)
        prot_negative_error = fit.error_pct(prot_peak(model_negative),
                                            prot_peak(transistor_negative))
    except (decks.SimulationError, fit.FitError, fit_buffer.FitError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    pad, clamp = cards[PAD_CARD], cards[CLAMP_CARD]
    figures = {
        "fit_pad_rs_ohm":                 pad["rs"],
        "fit_pad_vt_n_v":                 pad["vt_n"],
        "fit_pad_vt_p_v":                 pad["vt_p"],
        "fit_pad_couple_n_pf":            pad["couple_n"] * 1e12,
        "fit_pad_couple_p_pf":            pad["couple_p"] * 1e12,
        "fit_pad_cinv_n_pf":              pad["cinv_n"] * 1e12,
        "fit_pad_cinv_p_pf":              pad["cinv_p"] * 1e12,
        "fit_pad_crail_pf":               pad["crail"] * 1e12,
        "fit_clamp_vt_v":                 clamp["vt_c"],
        "fit_clamp_crail_pf":             clamp["crail"] * 1e12,
        "fit_clamp_couple_gate":          clamp["couple_gate"],
        "fit_clamp_trip_stage":           clamp["trip_stage"],
        "fit_clamp_vtrip_stage_v":        clamp["vtrip_stage"],
        "fit_clamp_stage_rms_pct":        clamp_fit["stage_rms_pct"],
        "fit_clamp_gate_rms_pct":         clamp_fit["gate_rms_pct"],
        "fit_detector_tau_us":            clamp["tau_detect"] * 1e6,
        "fit_detector_trip":              clamp["trip"],
        "fit_hold_tau_us":                clamp["tau_hold"] * 1e6,
        "fit_hold_trip":                  clamp["trip_hold"],
        "transistor_input_cap_pf":        input_cap * 1e12,
        "transistor_vddvss_peak_v":       transistor_peak,
        "model_vddvss_peak_v":            model_peak,
        "transistor_vprot_peak_v":        prot_peak(transistor_zap),
        "model_vprot_peak_v":             prot_peak(model_zap),
        "transistor_vddvss_minus_2kv_v":  rail_peak(transistor_negative),
        "model_vddvss_minus_2kv_v":       rail_peak(model_negative),
        "transistor_vprot_minus_2kv_v":   prot_peak(transistor_negative),
        "model_vprot_minus_2kv_v":        prot_peak(model_negative),
        "model_vddvss_signed_error_pct":  error,
        "vddvss_error_pct":               abs(error),
        "model_vprot_signed_error_pct":   prot_error,
        "vprot_error_pct":                abs(prot_error),
        "vprot_minus_2kv_error_pct":      abs(prot_negative_error),
    }
    figures.update(buffer_figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
