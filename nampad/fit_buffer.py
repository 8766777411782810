# ------------------------------------------------------------------------------
# fit_buffer.py    fit of the buffer model to the transistor buffer
# ------------------------------------------------------------------------------
"""Fits model/buffer.va to the transistor buffer at one corner and checks it.

The transistor buffer is characterised at its PROT nodes, so the fitted model
starts behind the pads' series resistors. All signals are differential:
vp = V(prot_p) - V(prot_n), vs = V(sum_p) - V(sum_n), vo = V(outp) - V(outn),
and i is the difference of the two source currents. With the feedback
admittance Yf = 1/Rf + jw Cf of the range in use, the model obeys

    input node     (vp - vs) / Rin = i
    summing node   (vp - vs) / Rin = (vo + vs) Yf + jw Csum vs
    output node    Ilim tanh(gm vs / Ilim) - g3 vo^3 = vo (1/Ro + jw (Co + CL)) + (vo + vs) Yf

where CL is the external load on each output.
"""
import math
from dataclasses import dataclass

import numpy as np

from nampad import decks


class FitError(Exception):
    """A characterisation table is missing, garbled or cannot be fitted."""


# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------
SOURCE_RESISTANCE = 1e3        # Ohm, each side
PAD_RESISTANCE    = 2.5        # Ohm, the pad's series resistor
LOAD_CAPACITANCE  = 5e-12      # F, each output
INPUT_CM          = 1.65       # V
FULL_SCALE        = 1.0        # V, peak differential output
SIGNAL_FREQ       = 20e3       # Hz, gain figure
FIT_BAND          = (10e3, 2e6)  # Hz, capacitance fit
SWEEP_STEPS       = 40         # dc transfer, per range
RANGES            = {"g1": (0, 1.0), "g4": (1, 4.0)}   # G4 level, nominal gain

MODEL_NAME = "buffer_fit"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Response:
    """Small-signal response of one range to 1 V differential at the sources."""
    freq:      np.ndarray
    output:    np.ndarray
    protected: np.ndarray
    current:   np.ndarray
    summing:   np.ndarray = None


@dataclass
class Transfer:
    """DC transfer of one range over the full-scale sweep."""
    protected: np.ndarray
    output:    np.ndarray
    summing:   np.ndarray = None


def _column(table, name, where):
    if name not in table:
        raise FitError(f"{where}: no vector {name}")
    try:
        values = np.asarray(table[name], dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where}: vector {name} is not numeric") from None
    if values.ndim != 1 or values.size < 2:
        raise FitError(f"{where}: vector {name} holds {values.size} points")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{where}: vector {name} holds nan or inf")
    return values


def _columns(table, names, where):
    columns = [_column(table, name, where) for name in names]
    if len({column.size for column in columns}) != 1:
        raise FitError(f"{where}: vectors of different lengths")
    return columns


def response(table, summing=True, where="ac table"):
    """Read an ac table of real and imaginary parts into a Response."""
    stems = ["vo", "vp", "is"] + (["vs"] if summing else [])
    names = ["frequency"] + [f"{stem}_{part}" for stem in stems for part in ("re", "im")]
    freq, *parts = _columns(table, names, where)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{where}: frequencies are not positive and rising")
    values = [parts[2 * index] + 1j * parts[2 * index + 1] for index in range(len(stems))]
    return Response(freq, *values)


def transfer(table, summing=True, where="dc table"):
    """Read a dc table into a Transfer."""
    names = ["vp", "vo"] + (["vs"] if summing else [])
    return Transfer(*_columns(table, names, where))


# ------------------------------------------------------------------------------
# Linear fit
# ------------------------------------------------------------------------------

def input_resistance(low):
    """Rin = (vp - vs) / i at the lowest frequency."""
    return float(np.real((low.protected[0] - low.summing[0]) / low.current[0]))


def feedback_ratio(low):
    """Rf / Rin = (vo + vs) / (vp - vs) at the lowest frequency."""
    return float(np.real((low.output[0] + low.summing[0])
                         / (low.protected[0] - low.summing[0])))


def output_stage(lows, feedback_resistances):
    """gm and Ro from the output node at DC in both ranges.

    gm vs - vo / Ro = (vo + vs) / Rf holds in each range, two equations in gm
    and 1/Ro.
    """
    matrix = np.array([[np.real(low.summing[0]), -np.real(low.output[0])] for low in lows])
    known = np.array([np.real(low.output[0] + low.summing[0]) / resistance
                      for low, resistance in zip(lows, feedback_resistances)])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 2:
        raise FitError("output stage: both ranges give the same loaded gain")
    transconductance, conductance = np.linalg.solve(matrix, known)
    if transconductance <= 0 or conductance <= 0:
        raise FitError(f"output stage: gm {transconductance:.4g} S and 1/Ro "
                       f"{conductance:.4g} S must both be positive")
    return float(transconductance), float(1.0 / conductance)


def _band(response_):
    inside = (response_.freq >= FIT_BAND[0]) & (response_.freq <= FIT_BAND[1])
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points between {FIT_BAND[0]:.3g} and "
                       f"{FIT_BAND[1]:.3g} Hz")
    return inside


def _least_squares(rows, known):
    # every row is already scaled to a relative error, real and imaginary apart
    matrix = np.vstack([np.real(rows), np.imag(rows)])
    target = np.concatenate([np.real(known), np.imag(known)])
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    return solution / scale


def summing_capacitances(responses, resistance, feedback_resistances):
    """Cf of each range and Csum from the summing node.

    (vp - vs) / Rin - (vo + vs) / Rf = jw ((vo + vs) Cf + vs Csum)
    """
    rows, known = [], []
    for index, (item, feedback) in enumerate(zip(responses, feedback_resistances)):
        inside = _band(item)
        omega = 2 * math.pi * item.freq[inside]
        output, summing, protected = (item.output[inside], item.summing[inside],
                                      item.protected[inside])
        scale = 1.0 / np.abs(omega * (output + summing))
        row = np.zeros((omega.size, len(responses) + 1), dtype=complex)
        row[:, index] = 1j * omega * (output + summing) * scale
        row[:, -1] = 1j * omega * summing * scale
        rows.append(row)
        known.append(((protected - summing) / resistance
                      - (output + summing) / feedback) * scale)
    solution = _least_squares(np.vstack(rows), np.concatenate(known))
    if np.any(solution < 0):
        raise FitError(f"summing node: negative capacitance in {solution}")
    return [float(value) for value in solution[:-1]], float(solution[-1])


def output_capacitance(responses, feedback_resistances, feedback_capacitances,
                       transconductance, resistance):
    """Co from the output node, with gm, Ro and the feedback branch known.

    gm vs - vo / Ro - (vo + vs) Yf - jw CL vo = jw Co vo
    """
    rows, known = [], []
    for item, feedback, capacitance in zip(responses, feedback_resistances,
                                           feedback_capacitances):
        inside = _band(item)
        omega = 2 * math.pi * item.freq[inside]
        output, summing = item.output[inside], item.summing[inside]
        admittance = 1.0 / feedback + 1j * omega * capacitance
        scale = 1.0 / np.abs(omega * output)
        rows.append((1j * omega * output * scale)[:, None])
        known.append((transconductance * summing - output / resistance
                      - (output + summing) * admittance
                      - 1j * omega * LOAD_CAPACITANCE * output) * scale)
    value = float(_least_squares(np.vstack(rows), np.concatenate(known))[0])
    if value < 0:
        raise FitError(f"output node: negative capacitance {value:.4g} F")
    return value


# ------------------------------------------------------------------------------
# Nonlinear fit
# ------------------------------------------------------------------------------

def odd_terms(x, y, amplitude):
    """c1, c3 and the full-scale cubic of y = c0 + c1 x + ... + c5 x^5.

    The equivalent cubic c3 + 5/4 c5 A^2 gives the fifth-order term's share of
    the third harmonic at peak amplitude A, so a model with a cubic alone meets
    the transistor's HD3 at full scale.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 8:
        raise FitError(f"transfer of {x.size} points is too short for a fifth-order fit")
    if x.min() > -amplitude or x.max() < amplitude:
        raise FitError(f"transfer spans {x.min():.4g} to {x.max():.4g} V, short of "
                       f"{amplitude:.4g} V peak at one end")
    coefficients = np.polynomial.polynomial.polyfit(x / amplitude, y, 5)
    linear = coefficients[1] / amplitude
    cubic = coefficients[3] / amplitude ** 3
    fifth = coefficients[5] / amplitude ** 5
    return float(linear), float(cubic + 1.25 * fifth * amplitude ** 2)


def compression(transfers, feedback_resistances, transconductance):
    """Ilim and g3 from the OTA's cubic in both ranges.

    With vs = c1 vo + c3 vo^3, the output node at DC gives in each range
    c3 (gm - 1/Rf) = g3 + kappa c1^3, where kappa = gm^3 / (3 Ilim^2).
    """
    matrix, known = [], []
    for item, feedback in zip(transfers, feedback_resistances):
        linear, cubic = odd_terms(item.output, item.summing, FULL_SCALE)
        matrix.append([1.0, linear ** 3])
        known.append(cubic * (transconductance - 1.0 / feedback))
    matrix = np.array(matrix)
    if abs(np.linalg.det(matrix)) < 1e-9 * np.abs(matrix).max() ** 2:
        raise FitError("compression: both ranges give the same OTA error")
    output_cubic, kappa = np.linalg.solve(matrix, np.array(known))
    if kappa <= 0:
        raise FitError(f"compression: input stage expands (kappa {kappa:.4g} A/V^3), "
                       "which a tanh limit cannot model")
    if output_cubic < 0:
        raise FitError(f"compression: output stage expands (g3 {output_cubic:.4g} A/V^3)")
    return float(math.sqrt(transconductance ** 3 / (3.0 * kappa))), float(output_cubic)


def fit(responses, transfers, operating):
    """Model parameters from both ranges' ac and dc tables and the op point.

    responses, transfers: [gain 1, gain 4]; operating: output_cm, supply, vdd.
    """
    for key in ("output_cm", "supply", "vdd"):
        if key not in operating or not math.isfinite(operating[key]):
            raise FitError(f"operating point: no {key}")
    if len(responses) != 2 or len(transfers) != 2:
        raise FitError("the fit needs both ranges")
    for item in responses:
        if item.summing is None:
            raise FitError("ac table without the summing nodes")
    for item in transfers:
        if item.summing is None:
            raise FitError("dc table without the summing nodes")

    resistance = float(np.mean([input_resistance(item) for item in responses]))
    ratios = [feedback_ratio(item) for item in responses]
    if not 0 < ratios[0] < ratios[1]:
        raise FitError(f"feedback ratios {ratios} out of order")
    feedback = [ratio * resistance for ratio in ratios]
    transconductance, output_resistance = output_stage(responses, feedback)
    feedback_capacitances, summing = summing_capacitances(responses, resistance, feedback)
    output = output_capacitance(responses, feedback, feedback_capacitances,
                                transconductance, output_resistance)
    limit, output_cubic = compression(transfers, feedback, transconductance)

    return {
        "input_resistance":          resistance,
        "feedback_ratio_low":        ratios[0],
        "feedback_ratio_high":       ratios[1],
        "feedback_capacitance_low":  feedback_capacitances[0],
        "feedback_capacitance_high": feedback_capacitances[1],
        "summing_capacitance":       summing,
        "transconductance":          transconductance,
        "output_resistance":         output_resistance,
        "output_capacitance":        output,
        "limit_current":             limit,
        "output_compression":        output_cubic,
        "output_common_mode":        float(operating["output_cm"]),
        "nominal_supply":            float(operating["vdd"]),
        "supply_current":            float(operating["supply"]),
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_at(item, freq):
    """|vo / vp| at FREQ, interpolated over log frequency."""
    magnitude = np.abs(item.output / item.protected)
    if not item.freq[0] <= freq <= item.freq[-1]:
        raise FitError(f"{freq:.4g} Hz lies outside the sweep")
    return float(np.interp(math.log(freq), np.log(item.freq), magnitude))


def bandwidth(item):
    """-3 dB frequency of |vo / vp| against its value at the lowest frequency."""
    magnitude = np.abs(item.output / item.protected)
    cut = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < cut)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the response does not fall by 3 dB within the sweep")
    upper = below[0]
    lower = upper - 1
    share = ((math.log(cut) - math.log(magnitude[lower]))
             / (math.log(magnitude[upper]) - math.log(magnitude[lower])))
    return float(math.exp(math.log(item.freq[lower])
                          + share * math.log(item.freq[upper] / item.freq[lower])))


def third_harmonic(item):
    """HD3 in dBc of vo(vp) at full-scale output, from the DC transfer."""
    reach = min(-np.min(item.protected), np.max(item.protected))
    linear, _ = odd_terms(item.protected, item.output, reach)
    amplitude = FULL_SCALE / linear
    _, cubic = odd_terms(item.protected, item.output, amplitude)
    harmonic = abs(cubic) * amplitude ** 3 / 4
    # a residual below the solver's resolution reads -300 dBc rather than -inf
    return 20 * math.log10(max(harmonic / FULL_SCALE, 1e-15))


def figures(responses, transfers, operating, source):
    """Gain, bandwidth, HD3, common mode and supply, named for SOURCE."""
    result = {}
    for (name, _), item, sweep in zip(RANGES.items(), responses, transfers):
        result[f"{source}_gain_{name}"] = gain_at(item, SIGNAL_FREQ)
        result[f"{source}_bw_{name}_mhz"] = bandwidth(item) / 1e6
        result[f"{source}_hd3_{name}_dbc"] = third_harmonic(sweep)
    low = responses[0]
    result[f"{source}_input_resistance_kohm"] = float(
        np.real(low.protected[0] / low.current[0])) / 1e3
    result[f"{source}_output_cm_v"] = operating["output_cm"]
    result[f"{source}_supply_ma"] = operating["supply"] * 1e3
    return result


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

TRANSISTOR = {
    "lines":   "Xdut inp inn outp outn g4 vdd 0 nampadbuffer",
    "prot":    ("xdut.prot_p", "xdut.prot_n"),
    "summing": ("xdut.sum_p", "xdut.sum_n"),
}

MODEL = {
    "lines":   "Rpad_p inp prot_p {pad}\nRpad_n inn prot_n {pad}\n"
               "Nbuf prot_p prot_n outp outn g4 vdd 0 " + MODEL_NAME,
    "prot":    ("prot_p", "prot_n"),
    "summing": None,
}


def sweep_span(gain):
    """Half the source swing that takes the output 5 % past full scale."""
    return 0.5 * 1.05 * FULL_SCALE / gain * (1 + SOURCE_RESISTANCE / 50e3)


def bench(name, device):
    """Body of the characterisation deck: op, ac and dc in both ranges."""
    prot_p, prot_n = device["prot"]
    probes = [f"v({prot_p})", f"v({prot_n})"]
    stems = "vo_re vo_im vp_re vp_im is_re is_im"
    sweep = "vp vo"
    difference = ""
    if device["summing"]:
        sum_p, sum_n = device["summing"]
        probes += [f"v({sum_p})", f"v({sum_n})"]
        stems += " vs_re vs_im"
        sweep += " vs"
        difference = f"let vs = v({sum_p}) - v({sum_n})\n"

    control = []
    for range_name, (level, gain) in RANGES.items():
        span = sweep_span(gain)
        control.append(f"""
* {range_name}: operating point, response and transfer
alterparam range4 = {level}
reset
op
let output_cm = (v(outp) + v(outn)) / 2
let supply = -i(vdd)
echo "output_cm_{range_name} = $&output_cm"
echo "supply_{range_name} = $&supply"

ac dec 50 100 100meg
let vo = v(outp) - v(outn)
let vp = v({prot_p}) - v({prot_n})
let is = (v(src_p) - v(inp) - v(src_n) + v(inn)) / {SOURCE_RESISTANCE:g}
{difference}let vo_re = real(vo)
let vo_im = imag(vo)
let vp_re = real(vp)
let vp_im = imag(vp)
let is_re = real(is)
let is_im = imag(is)
{"let vs_re = real(vs)" if device["summing"] else ""}
{"let vs_im = imag(vs)" if device["summing"] else ""}
wrdata {name}_ac_{range_name}.dat {stems}

dc vsp {INPUT_CM - span:.6f} {INPUT_CM + span:.6f} {2 * span / SWEEP_STEPS:.8f}
let vo = v(outp) - v(outn)
let vp = v({prot_p}) - v({prot_n})
{difference}wrdata {name}_dc_{range_name}.dat {sweep}""")

    return f"""
.param range4 = 0

* supply and range pin
Vdd vdd 0 {{vdd}}
Vg4 g4_src 0 {{range4 * vdd}}
Rg4 g4_src g4 1k

* sources in antiphase through 1 kOhm
Vsp src_p 0 dc {INPUT_CM} ac 0.5
Bsn src_n 0 v = {2 * INPUT_CM} - v(src_p)
Rsp src_p inp {SOURCE_RESISTANCE:g}
Rsn src_n inn {SOURCE_RESISTANCE:g}

* device under test
{device["lines"].format(pad=PAD_RESISTANCE)}

* ADC load
Clp outp 0 {LOAD_CAPACITANCE:g}
Cln outn 0 {LOAD_CAPACITANCE:g}

* The transfer's cubic residual is microvolts, so the tolerances are tight.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(src_p) v(src_n) i(vdd) {" ".join(probes)}
{"".join(control)}
.endc
"""


def measure(corner, name, device, includes=(), osdi=None):
    """Run the characterisation deck on DEVICE and read its tables."""
    stems = [f"{name}_{kind}_{range_name}" for range_name in RANGES for kind in ("ac", "dc")]
    tables = decks.run(corner, name, bench(name, device), includes=includes, osdi=osdi,
                       outputs=stems)
    summing = device["summing"] is not None
    responses = [response(tables[f"{name}_ac_{range_name}"], summing,
                          f"{name}_ac_{range_name}.dat") for range_name in RANGES]
    transfers = [transfer(tables[f"{name}_dc_{range_name}"], summing,
                          f"{name}_dc_{range_name}.dat") for range_name in RANGES]
    printed = tables["printed"]
    for key in ("output_cm_g1", "supply_g1"):
        if key not in printed:
            raise decks.SimulationError(f"{name}: printed no {key}")
    operating = {"output_cm": printed["output_cm_g1"], "supply": printed["supply_g1"],
                 "vdd": corner.vdd}
    return responses, transfers, operating


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def measure_transistor(corner):
    return measure(corner, "buffer_transistor", TRANSISTOR,
                   includes=[corner.root / "cells/nampadbuffer.spice"])


def characterise(corner, measured=None):
    """Fitted parameters of nampad_buffer at CORNER, from the transistor buffer."""
    return fit(*(measured or measure_transistor(corner)))


def check(corner, osdi, model_card_path, measured=None):
    """Figures of the compiled model beside the transistor buffer's, same decks.

    MEASURED is the transistor run that characterise was given, if any.
    """
    transistor = figures(*(measured or measure_transistor(corner)), "transistor")
    model = figures(*measure(corner, "buffer_model", MODEL, includes=[model_card_path],
                             osdi=osdi), "model")
    return {**transistor, **model}
