# ------------------------------------------------------------------------------
# test_fit_buffer.py    fit of the buffer model, without ngspice
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from nampad import fit_buffer as fb
from nampad import model

ROOT = Path(__file__).resolve().parent.parent

CHOSEN = {
    "input_resistance":          50e3,
    "feedback_ratio_low":        1.004,
    "feedback_ratio_high":       4.0,
    "feedback_capacitance_low":  4.2e-12,
    "feedback_capacitance_high": 1.05e-12,
    "summing_capacitance":       3.6e-12,
    "transconductance":          3.6e-3,
    "output_resistance":         800e3,
    "output_capacitance":        1.0e-12,
    "limit_current":             0.7e-3,
    "output_compression":        6e-9,
}
OPERATING = {"output_cm": 1.655, "supply": 0.98e-3, "vdd": 3.3}


# ------------------------------------------------------------------------------
# Known answer from the circuit equations
# ------------------------------------------------------------------------------

def feedback(params, high):
    suffix = "high" if high else "low"
    return (params[f"feedback_ratio_{suffix}"] * params["input_resistance"],
            params[f"feedback_capacitance_{suffix}"])


def ac_response(params, high, freq=np.logspace(2, 8, 301)):
    """Nodal solution for 1 V differential at the sources through 1 kOhm + 2.5 Ohm."""
    source = fb.SOURCE_RESISTANCE + fb.PAD_RESISTANCE
    rin = params["input_resistance"]
    resistance, capacitance = feedback(params, high)
    output, summing, protected = [], [], []
    for omega in 2 * np.pi * freq:
        admittance = 1 / resistance + 1j * omega * capacitance
        load = (1 / params["output_resistance"]
                + 1j * omega * (params["output_capacitance"] + fb.LOAD_CAPACITANCE))
        matrix = np.array([
            [1 / source + 1 / rin, -1 / rin, 0],
            [1 / rin, -(1 / rin + admittance + 1j * omega * params["summing_capacitance"]),
             -admittance],
            [0, params["transconductance"] - admittance, -(load + admittance)]])
        vp, vs, vo = np.linalg.solve(matrix, [1 / source, 0, 0])
        protected.append(vp)
        summing.append(vs)
        output.append(vo)
    protected, summing, output = map(np.array, (protected, summing, output))
    return fb.Response(freq, output, protected, (protected - summing) / rin, summing)


def dc_transfer(params, high, points=41):
    """DC output node solved for vs over the full-scale sweep."""
    rin = params["input_resistance"]
    resistance, _ = feedback(params, high)
    gm = params["transconductance"]
    limit = params["limit_current"]

    def balance(vs, vo):
        return (limit * math.tanh(gm * vs / limit) - params["output_compression"] * vo ** 3
                - vo / params["output_resistance"] - (vo + vs) / resistance)

    output = np.linspace(-1.05, 1.05, points) * fb.FULL_SCALE
    summing = np.array([brentq(balance, -0.1, 0.1, args=(vo,), xtol=1e-16, rtol=1e-15)
                        for vo in output])
    protected = summing + rin * (output + summing) / resistance
    return fb.Transfer(protected, output, summing)


def synthetic(params=CHOSEN):
    responses = [ac_response(params, high) for high in (False, True)]
    transfers = [dc_transfer(params, high) for high in (False, True)]
    return responses, transfers


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_linear_parameters_come_back():
    responses, transfers = synthetic()
    fitted = fb.fit(responses, transfers, OPERATING)
    for name in ("input_resistance", "feedback_ratio_low", "feedback_ratio_high",
                 "transconductance", "output_resistance"):
        assert fitted[name] == pytest.approx(CHOSEN[name], rel=1e-6), name
    for name in ("feedback_capacitance_low", "feedback_capacitance_high",
                 "summing_capacitance", "output_capacitance"):
        assert fitted[name] == pytest.approx(CHOSEN[name], rel=1e-4), name


def test_compression_comes_back():
    # the fifth-order terms of the inverted cubic leave a bias near 1e-3
    responses, transfers = synthetic()
    fitted = fb.fit(responses, transfers, OPERATING)
    assert fitted["limit_current"] == pytest.approx(CHOSEN["limit_current"], rel=0.02)
    assert fitted["output_compression"] == pytest.approx(CHOSEN["output_compression"],
                                                         rel=0.02)


def test_operating_point_passes_through():
    fitted = fb.fit(*synthetic(), OPERATING)
    assert fitted["output_common_mode"] == 1.655
    assert fitted["supply_current"] == 0.98e-3
    assert fitted["nominal_supply"] == 3.3


def test_inverted_output_is_refused():
    responses, transfers = synthetic()
    for item in responses:
        item.output = -item.output
    with pytest.raises(fb.FitError):
        fb.fit(responses, transfers, OPERATING)


def test_expanding_input_stage_is_refused():
    responses, transfers = synthetic()
    for item in transfers:
        item.summing = item.summing - 50.0 * item.summing ** 3
    with pytest.raises(fb.FitError, match="expands"):
        fb.fit(responses, transfers, OPERATING)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_single_pole_bandwidth_and_gain():
    freq = np.logspace(2, 8, 301)
    pole = 0.75e6
    item = fb.Response(freq, 4.0 / (1 + 1j * freq / pole), np.ones(freq.size),
                       np.ones(freq.size))
    assert fb.bandwidth(item) == pytest.approx(pole, rel=1e-3)
    assert fb.gain_at(item, 20e3) == pytest.approx(4.0 / math.hypot(1, 20e3 / pole),
                                                   rel=1e-5)


def test_third_harmonic_of_a_cubic():
    gain, cubic = 4.0, -2e-3
    protected = np.linspace(-0.2701, 0.27, 41)
    item = fb.Transfer(protected, gain * protected + cubic * protected ** 3)
    amplitude = fb.FULL_SCALE / gain
    expected = 20 * math.log10(abs(cubic) * amplitude ** 3 / 4 / fb.FULL_SCALE)
    assert fb.third_harmonic(item) == pytest.approx(expected, abs=0.01)


def test_fifth_order_folds_into_the_third_harmonic():
    cubic, fifth = 3e-6, -2e-6
    x = np.linspace(-1.05, 1.05, 41)
    _, equivalent = fb.odd_terms(x, 5e-3 * x + cubic * x ** 3 + fifth * x ** 5, 1.0)

    # third harmonic of the same polynomial driven by a full-scale cosine
    theta = 2 * np.pi * np.arange(64) / 64
    drive = np.cos(theta)
    spectrum = np.fft.rfft(cubic * drive ** 3 + fifth * drive ** 5) * 2 / theta.size
    assert equivalent * 1.0 / 4 == pytest.approx(spectrum[3].real, rel=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def ac_table():
    item = ac_response(CHOSEN, False, freq=np.logspace(2, 8, 31))
    table = {"frequency": item.freq}
    for stem, values in (("vo", item.output), ("vp", item.protected),
                         ("is", item.current), ("vs", item.summing)):
        table[f"{stem}_re"] = values.real
        table[f"{stem}_im"] = values.imag
    return table


def test_table_reads_back():
    table = ac_table()
    item = fb.response(table)
    assert item.freq.size == 31
    assert item.output == pytest.approx(table["vo_re"] + 1j * table["vo_im"])
    assert item.summing == pytest.approx(table["vs_re"] + 1j * table["vs_im"])


def test_missing_vector_is_an_error():
    table = ac_table()
    del table["vs_im"]
    with pytest.raises(fb.FitError, match="vs_im"):
        fb.response(table)


def test_missing_operating_figure_is_an_error():
    with pytest.raises(fb.FitError, match="supply"):
        fb.fit(*synthetic(), {"output_cm": 1.655, "vdd": 3.3})


@pytest.mark.parametrize("garble", ["text", "nan", "short", "order"])
def test_garbled_table_is_an_error(garble):
    table = ac_table()
    if garble == "text":
        table["vo_re"] = ["0.97", "oops"] + list(table["vo_re"][2:])
    elif garble == "nan":
        table["vp_im"] = table["vp_im"].copy()
        table["vp_im"][5] = np.nan
    elif garble == "short":
        table["is_re"] = table["is_re"][:-1]
    else:
        table["frequency"] = table["frequency"][::-1]
    with pytest.raises(fb.FitError):
        fb.response(table)


def test_short_transfer_is_an_error():
    item = dc_transfer(CHOSEN, False)
    with pytest.raises(fb.FitError, match="short of"):
        fb.odd_terms(item.output / 2, item.summing, fb.FULL_SCALE)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def test_card_names_are_parameters_of_the_module():
    source = (ROOT / "model" / "buffer.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    fitted = fb.fit(*synthetic(), OPERATING)
    assert set(fitted) <= declared
    card = model.model_card(fb.MODEL_NAME, "nampad_buffer", fitted)
    assert card.startswith(f".model {fb.MODEL_NAME} nampad_buffer\n")
    for name, value in fitted.items():
        line = re.search(rf"^\+ {name}=(\S+)$", card, re.MULTILINE)
        assert line and float(line.group(1)) == pytest.approx(value, rel=1e-6), name
