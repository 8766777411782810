# ------------------------------------------------------------------------------
# test_fit.py    fits and agreement of the model bench
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from nampad import decks, fit, model

UT = 0.025852


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_resistance_known_answer():
    voltage = np.linspace(0.0, 0.5, 11)
    assert fit.fit_resistance(voltage, voltage / 2.5) == pytest.approx(2.5, rel=1e-9)


def test_resistance_rejects_reversed_current():
    voltage = np.linspace(0.0, 0.5, 11)
    with pytest.raises(fit.FitError):
        fit.fit_resistance(voltage, -voltage / 2.5)


def test_mos_known_answer():
    gate, drain = np.meshgrid(np.arange(1.0, 3.6, 0.5), np.arange(0.2, 5.01, 0.2))
    gate, drain = gate.ravel(), drain.ravel()
    truth = {"beta": 3.6, "vt": 0.73, "slope": 1.4, "theta": 2.0, "vsat": 1.5, "lambda": 0.05}
    current = fit.ekv(gate, drain, 0.0, *truth.values(), UT)
    found = fit.fit_mos(gate, drain, np.zeros_like(drain), current, UT)
    model_current = fit.ekv(gate, drain, 0.0, *found.values(), UT)
    assert np.max(np.abs(model_current / current - 1)) < 0.01
    assert found["vt"] == pytest.approx(0.73, abs=0.02)


def test_mos_is_symmetric():
    forward = fit.ekv(2.0, 1.5, 0.0, 1.0, 0.7, 1.3, 0.5, 1.5, 0.0, UT)
    reverse = fit.ekv(2.0, 0.0, 1.5, 1.0, 0.7, 1.3, 0.5, 1.5, 0.0, UT)
    assert reverse == pytest.approx(-forward, rel=1e-9)


def test_junction_round_trip():
    current = np.logspace(-3, 0.5, 30)
    voltage = fit.junction_voltage(current, 1e-14, 1.1, 0.8, UT)
    back = fit.junction_current(voltage, 1e-14, 1.1, 0.8, UT)
    assert np.max(np.abs(back / current - 1)) < 1e-9
    found = fit.fit_junction(voltage, current, UT)
    assert found["resistance"] == pytest.approx(0.8, rel=0.02)
    assert found["emission"] == pytest.approx(1.1, rel=0.02)


def test_time_constant_known_answer():
    time = np.linspace(0, 10e-6, 2001)
    drive = np.minimum(time / 1e-9, 1.0) * 3.3
    node = 3.3 * (1 - np.exp(-time / 1.1e-6))
    assert fit.fit_rc_lag(time, drive, node) == pytest.approx(1.1e-6, rel=0.01)


def test_decay_known_answer():
    time = np.linspace(2e-6, 8e-6, 50)
    assert fit.fit_decay(time, 0.9 * np.exp(-time / 1.5e-6)) == pytest.approx(1.5e-6, rel=1e-6)


def test_gate_coupling_known_answer():
    freq = np.logspace(3, 9, 121)
    omega = 2 * np.pi * freq
    ratio = 1j * omega * 14e-12 * 8e3 / (1 + 1j * omega * (14e-12 + 3e-12) * 8e3)
    found = fit.fit_gate_coupling(freq, ratio, 8e3)
    assert found["couple"] == pytest.approx(14e-12, rel=0.01)
    assert found["gate"] == pytest.approx(3e-12, rel=0.01)


def test_inversion_capacitance_known_answer():
    device = {"vt": 0.65, "slope": 1.3}
    ut = 0.02585
    share = 1.0 / (1.0 + math.exp(-(1.0 - 0.65) / (2 * 1.3 * ut)))
    found = fit.inversion_capacitance(9e-12 * share, 1.0, device, ut)
    assert found == pytest.approx(9e-12, rel=1e-9)


def test_inversion_capacitance_refuses_a_gate_below_vt():
    with pytest.raises(fit.FitError):
        fit.inversion_capacitance(1e-12, 0.5, {"vt": 0.65, "slope": 1.3}, 0.02585)


def ramps(step=5e-12, stop=4e-9):
    """Supply ramps from 0 V to 2 and 3 V in 1 ns, runs by samples."""
    time = np.arange(0.0, stop, step)
    return step, np.array([np.minimum(time / 1e-9, 1.0) * top for top in (2.0, 3.0)])


def test_first_stage_known_answer():
    step, supply = ramps()
    stage = fit.first_stage(step, supply, 0.25, 8e8, 0.5)
    found = fit.fit_first_stage(step, supply, stage, 0.25)
    assert found["rate"] == pytest.approx(8e8, rel=0.01)
    assert found["offset"] == pytest.approx(0.5, abs=0.01)


def test_first_stage_couples_an_unpowered_edge():
    step, supply = ramps()
    stage = fit.first_stage(step, supply, 0.25, 0.0, 0.5)
    assert stage[:, -1] == pytest.approx(0.25 * supply[:, -1], rel=1e-9)


def test_clamp_gate_known_answer():
    step, supply = ramps()
    stage = fit.first_stage(step, supply, 0.25, 8e8, 0.5)
    gate = fit.clamp_gate(step, supply, stage, 0.22, 0.5, 0.35, 0.02, 1.2e9, 0.7, 0.1)
    found = fit.fit_clamp_gate(step, supply, stage, gate, 0.22, 0.7)
    assert found["trip"] == pytest.approx(0.5, abs=0.02)
    assert found["offset"] == pytest.approx(0.35, abs=0.03)
    assert found["rate"] == pytest.approx(1.2e9, rel=0.05)
    assert found["pull_down"] == pytest.approx(0.1, rel=0.1)


def test_rms_pct_of_a_constant_offset():
    reference = np.zeros((2, 10))
    assert fit.rms_pct(reference + 0.03, reference, 3.0) == pytest.approx(1.0)


def test_clamp_gate_stalls_until_the_stage_trips():
    step, supply = ramps()
    stage = np.zeros(supply.shape)
    gate = fit.clamp_gate(step, supply, stage, 0.22, 0.5, 0.35, 0.02, 1.2e9, 0.7, 0.1)
    assert np.all(gate < 0.22 * supply + 1e-9)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert fit.crossing(time, np.array([2.0, 1.0, 0.0]), 0.5) == pytest.approx(1.5)
    with pytest.raises(fit.FitError):
        fit.crossing(time, np.array([2.0, 1.0, 0.0]), 0.5, falling=False)


def test_crossing_takes_the_last_fall():
    time = np.arange(5.0)
    value = np.array([1.0, 0.0, 1.0, 0.0, 0.0])
    assert fit.crossing(time, value, 0.5) == pytest.approx(0.5)
    assert fit.crossing(time, value, 0.5, last=True) == pytest.approx(2.5)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_error_catches_factor_two_and_sign():
    assert fit.error_pct(2.1, 2.0) == pytest.approx(5.0)
    assert fit.error_pct(1.9, 2.0) == pytest.approx(-5.0)
    assert abs(fit.error_pct(4.0, 2.0)) > 10.0
    assert abs(fit.error_pct(1.0, 2.0)) > 10.0
    assert abs(fit.error_pct(-2.0, 2.0)) > 10.0


@pytest.mark.parametrize("model_value, reference", [(None, 2.0), (2.0, None),
                                                    (math.nan, 2.0), (2.0, 0.0)])
def test_error_rejects_missing_figures(model_value, reference):
    with pytest.raises(fit.FitError):
        fit.error_pct(model_value, reference)


def test_rail_peak_takes_the_larger_span():
    time = np.linspace(0, 4e-6, 5)
    run = {"time": time, "v(VDD)": np.array([0, 1.9, 1.0, 0.5, 0.2]),
           "v(VSS)": np.zeros(5), "v(xdut.vdd_pad)": np.array([0, 2.1, 1.0, 0.5, 0.2]),
           "v(xdut.vss_pad)": np.array([0, 0.05, 0, 0, 0]), "v(xdut.prot_p)": np.array([0, 3.5, 2.0, 1.0, 0.5])}
    assert model.rail_peak(run) == pytest.approx(2.05)


def test_rail_peak_rejects_a_zap_that_never_came():
    time = np.linspace(0, 4e-6, 5)
    run = {"time": time, "v(VDD)": np.zeros(5), "v(VSS)": np.zeros(5), "v(xdut.vdd_pad)": np.zeros(5),
           "v(xdut.vss_pad)": np.zeros(5), "v(xdut.prot_p)": np.full(5, 1e-3)}
    with pytest.raises(decks.SimulationError):
        model.rail_peak(run)


def test_rail_peak_rejects_a_short_run():
    time = np.linspace(0, 1e-6, 5)
    run = {"time": time, "v(VDD)": np.ones(5), "v(VSS)": np.zeros(5),
           "v(xdut.vdd_pad)": np.ones(5), "v(xdut.vss_pad)": np.zeros(5)}
    with pytest.raises(decks.SimulationError):
        model.rail_peak(run)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_fit_rejects_empty_and_nan():
    with pytest.raises(fit.FitError):
        fit.fit_resistance([], [])
    with pytest.raises(fit.FitError):
        fit.fit_resistance([0.1, math.nan], [0.04, 0.08])
    with pytest.raises(fit.FitError):
        fit.fit_resistance([0.1, 0.2], [0.04])


def test_missing_table_fails(tmp_path):
    with pytest.raises(decks.SimulationError):
        decks.read(tmp_path / "absent.dat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" time v(VDD)\n 0.0 1.0\n 1e-9 one\n")
    with pytest.raises(decks.SimulationError):
        decks.read(path)


def test_nested_grid_must_match(tmp_path):
    data = {"run": {"v-sweep": np.zeros(10)}}
    with pytest.raises(decks.SimulationError):
        model.nested(data, "run", (0.0, 1.0, 0.1), (0.0, 1.0, 0.5))


def test_corner_requires_signoff_environment():
    with pytest.raises(decks.SimulationError):
        decks.Corner(environ={})


def test_turn_on_known_answer():
    supply = np.linspace(0.0, 3.3, 34)
    current = 1e-3 * fit.turn_on(supply, 1.45, 0.35) / fit.turn_on(3.3, 1.45, 0.35)
    found = fit.fit_turn_on(supply, current)
    assert found["half"] == pytest.approx(1.45, abs=0.01)
    assert found["width"] == pytest.approx(0.35, rel=0.02)
