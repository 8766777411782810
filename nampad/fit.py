# ------------------------------------------------------------------------------
# fit.py    parameter fits and agreement of the model
# ------------------------------------------------------------------------------
"""Device equations of model/devices.va in numpy, and the fits that set the
model's parameters from transistor runs."""
import math

import numpy as np
from scipy import optimize, special


class FitError(Exception):
    """The data are missing, malformed, or the fit did not converge."""


def _checked(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array)
        if not np.iscomplexobj(array):
            array = array.astype(float)
        if array.size == 0:
            raise FitError("no data to fit")
        if not np.all(np.isfinite(array)):
            raise FitError("data hold nan or inf")
        out.append(array)
    shapes = {array.shape for array in out}
    if len(shapes) > 1:
        raise FitError(f"arrays of unequal shape {sorted(shapes)}")
    return out


# ------------------------------------------------------------------------------
# Device equations
# ------------------------------------------------------------------------------
# Same expressions as model/devices.va, with voltages taken from the bulk.

def softplus(x, width):
    x = np.asarray(x, dtype=float)
    return width * np.logaddexp(0.0, x / width)


def ekv(vg, vd, vs, beta, vt, slope, theta, vsat, lam, ut):
    pinch = (np.asarray(vg, dtype=float) - vt) / slope
    qf = slope * softplus(pinch - vs, 2.0 * ut)
    qr = slope * softplus(pinch - np.asarray(vd, dtype=float), 2.0 * ut)
    vds = np.sqrt((np.asarray(vd) - vs) ** 2 + 1e-4)
    dq = np.sqrt((qf - qr) ** 2 + 1e-4)
    return (0.5 * beta / slope * (qf * qf - qr * qr) * (1.0 + lam * vds)
            / (1.0 + 0.5 * theta * (qf + qr) + dq / vsat))


def junction_voltage(current, saturation, emission, resistance, ut):
    """Terminal voltage of a junction with series resistance at CURRENT."""
    current = np.asarray(current, dtype=float)
    return emission * ut * np.log1p(current / saturation) + current * resistance


def junction_current(voltage, saturation, emission, resistance, ut):
    """Current of a junction with series resistance at terminal VOLTAGE.

    I = (N ut / R) omega(ln(Is R / N ut) + (V + Is R) / N ut) - Is, with the
    Wright omega function, which stays finite where exp would overflow.
    """
    thermal = emission * ut
    argument = (math.log(saturation * resistance / thermal)
                + (np.asarray(voltage, dtype=float) + saturation * resistance) / thermal)
    return thermal / resistance * np.real(special.wrightomega(argument)) - saturation


def substrate_share(forward, share, knee):
    """Collector share of a forward current, s0 / (1 + sqrt(I / knee))."""
    return share / (1.0 + np.sqrt(softplus(forward, 1e-6) / knee))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def _least_squares(residual, start, lower, upper, what):
    try:
        found = optimize.least_squares(residual, start, bounds=(lower, upper),
                                       x_scale="jac", max_nfev=4000)
    except ValueError as error:
        raise FitError(f"{what}: {error}") from None
    if not found.success:
        raise FitError(f"{what}: {found.message}")
    return found.x


def supply_conductance(supply, rate, offset, width=0.15):
    """Conductance per farad of a driver stage, rate softplus(VDD - offset)."""
    return rate * softplus(np.asarray(supply, dtype=float) - offset, width)


def first_stage(step, supply, couple, rate, offset, width=0.15):
    """drive1 of the model on supplies SUPPLY (runs by samples, STEP apart),
    with the detector fired.

    C dV/dt = couple C dVDD/dt + C g(VDD) (VDD - V). Each step adds the coupled
    share of the supply step, then relaxes towards VDD with the conductance at
    the start of the step.
    """
    node = np.zeros(supply.shape[0])
    out = np.zeros(supply.shape)
    for k in range(1, supply.shape[1]):
        speed = supply_conductance(supply[:, k - 1], rate, offset, width)
        node = node + couple * (supply[:, k] - supply[:, k - 1])
        node = supply[:, k] + (node - supply[:, k]) * np.exp(-speed * step)
        out[:, k] = node
    return out


def clamp_gate(step, supply, stage, couple, trip, offset, trip_width, rate, threshold,
               pull_down, width=0.15):
    """Clamp gate of the model on supplies SUPPLY, driven from the first-stage
    waveforms STAGE, with the hold timer idle.

    The driver turns on with the logistic of (drive1 - trip VDD - offset) /
    trip_width, pulls up with rate softplus(max(VDD, gate) - threshold) and
    down with pull_down rate softplus(VDD - threshold), both per farad of gate.
    The model's 1 nS gate leak is left out, far below either.
    """
    gate = np.zeros(supply.shape[0])
    out = np.zeros(supply.shape)
    for k in range(1, supply.shape[1]):
        rail = supply[:, k - 1]
        on = special.expit((stage[:, k - 1] - trip * rail - offset) / trip_width)
        top = 0.5 * (rail + gate + np.sqrt((rail - gate) ** 2 + 1e-4))
        up = on * supply_conductance(top, rate, threshold, width)
        down = (1.0 - on) * pull_down * supply_conductance(rail, rate, threshold, width)
        gate = gate + couple * (supply[:, k] - rail)
        target = up * supply[:, k] / (up + down)
        gate = target + (gate - target) * np.exp(-(up + down) * step)
        out[:, k] = gate
    return out


def _waveforms(step, supply, node):
    supply, node = _checked(supply, node)
    if supply.ndim != 2 or supply.shape[1] < 10 or step <= 0.0:
        raise FitError("waveforms must be runs by samples on a uniform step")
    return supply, node, np.max(np.abs(supply), axis=1, keepdims=True)


def fit_first_stage(step, supply, stage, couple, width=0.15):
    """Rate and offset of first_stage() from drive1 waveforms, per volt of each
    run's top supply."""
    supply, stage, scale = _waveforms(step, supply, stage)

    def residual(x):
        model = first_stage(step, supply, couple, 10.0 ** x[0], x[1], width)
        return ((model - stage) / scale)[:, ::4].ravel()

    found = _least_squares(residual, [9.0, 0.5], [6.0, -1.0], [13.0, 2.0], "first stage")
    return {"rate": 10.0 ** found[0], "offset": found[1]}


def fit_clamp_gate(step, supply, stage, gate, couple, threshold, width=0.15):
    """Trip point and driver of clamp_gate() from gate waveforms, per volt of
    each run's top supply, with the driver's THRESHOLD given."""
    supply, gate, scale = _waveforms(step, supply, gate)
    stage, _ = _checked(stage, gate)

    def residual(x):
        model = clamp_gate(step, supply, stage, couple, x[0], x[1], 10.0 ** x[2],
                           10.0 ** x[3], threshold, x[4], width)
        return ((model - gate) / scale)[:, ::4].ravel()

    found = _least_squares(residual, [0.5, 0.4, -1.2, 9.0, 0.25],
                           [0.0, -1.0, -3.0, 6.0, 0.01], [1.0, 2.0, 0.0, 13.0, 3.0],
                           "clamp gate")
    return {"trip": found[0], "offset": found[1], "trip_width": 10.0 ** found[2],
            "rate": 10.0 ** found[3], "pull_down": found[4]}


def rms_pct(model, reference, scale):
    """Root mean square of MODEL - REFERENCE, in percent of SCALE."""
    return 100.0 * float(np.sqrt(np.mean(((model - reference) / scale) ** 2)))


def turn_on(supply, half, width):
    """Share of the full supply current, zero at zero supply,
    (tanh((VDD - half) / width) + tanh(half / width)) / (1 + tanh(half / width))."""
    offset = math.tanh(half / width)
    return (np.tanh((np.asarray(supply, dtype=float) - half) / width) + offset) / (1.0 + offset)


def fit_turn_on(supply, current):
    """Half-current supply and width of the bias turn-on, against the last point."""
    supply, current = _checked(supply, current)
    if supply.size < 5 or current[-1] <= 0.0:
        raise FitError("the supply sweep has no full current at its end")
    share = current / current[-1]
    found = _least_squares(lambda x: turn_on(supply, x[0], x[1]) - share, [1.4, 0.3],
                           [0.1, 0.02], [3.0, 2.0], "supply turn-on")
    return {"half": found[0], "width": found[1]}


def fit_resistance(voltage, current):
    """Resistance through the origin, R = sum V^2 / sum V I."""
    voltage, current = _checked(voltage, current)
    product = float(np.sum(voltage * current))
    if product <= 0.0:
        raise FitError("current does not rise with voltage")
    return float(np.sum(voltage * voltage)) / product


def _forward(voltage, current, floor, least):
    """The points of a junction sweep whose current exceeds FLOOR, at least LEAST."""
    voltage, current = _checked(voltage, current)
    keep = current > floor
    if np.count_nonzero(keep) < least:
        raise FitError(f"fewer than {least} forward points above the floor")
    return voltage[keep], current[keep]


def fit_junction(voltage, current, ut, floor=1e-3):
    """Saturation current, emission coefficient and series resistance."""
    voltage, current = _forward(voltage, current, floor, 4)

    def residual(x):
        return junction_voltage(current, 10.0 ** x[0], x[1], x[2], ut) - voltage

    found = _least_squares(residual, [-14.0, 1.2, 0.5], [-30.0, 0.5, 1e-4],
                           [-9.0, 10.0, 1000.0], "junction")
    return {"is": 10.0 ** found[0], "emission": found[1], "resistance": found[2]}


def fit_two_junctions(voltage, current, ut, floor=1e-3):
    """Two junctions in parallel, each with its own series resistance.

    Saturation currents stay below 1 nA, so that neither branch leaks in
    reverse.
    """
    voltage, current = _forward(voltage, current, floor, 7)

    def total(x):
        return (junction_current(voltage, 10.0 ** x[0], x[1], x[2], ut)
                + junction_current(voltage, 10.0 ** x[3], x[4], x[5], ut))

    found = _least_squares(lambda x: (total(x) - current) / (current + floor),
                           [-14.0, 1.2, 1.0, -10.0, 2.0, 5.0],
                           [-30.0, 0.5, 1e-3, -30.0, 0.5, 1e-3],
                           [-9.0, 5.0, 100.0, -9.0, 5.0, 1000.0], "two junctions")
    return [{"is": 10.0 ** found[0], "emission": found[1], "resistance": found[2]},
            {"is": 10.0 ** found[3], "emission": found[4], "resistance": found[5]}]


def fit_gate_coupling(freq, ratio, resistance, low=1e4, high=1e8):
    """Coupling and gate capacitance of H = jw Cc R / (1 + jw (Cc + Cg) R)."""
    freq, ratio = _checked(freq, ratio)
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 4:
        raise FitError("fewer than four frequencies in the coupling band")
    omega, ratio = 2 * np.pi * freq[keep], ratio[keep]

    def residual(x):
        couple, gate = 10.0 ** x[0], 10.0 ** x[1]
        model = 1j * omega * couple * resistance / (1 + 1j * omega * (couple + gate) * resistance)
        error = (model - ratio) / np.maximum(np.abs(ratio), 1e-3)
        return np.concatenate([error.real, error.imag])

    found = _least_squares(residual, [-11.0, -11.0], [-15.0, -15.0], [-8.0, -8.0],
                           "gate coupling")
    return {"couple": 10.0 ** found[0], "gate": 10.0 ** found[1]}


def inversion_capacitance(added, gate, device, ut):
    """Full inversion capacitance of a channel whose gate capacitance grew by
    ADDED at GATE volts of drive, a fit_mos() result DEVICE.

    The model's inversion charge is cinv softplus(vg - vt, 2 n ut), whose
    capacitance is cinv times the logistic of (vg - vt) / 2 n ut.
    """
    if not math.isfinite(added):
        raise FitError("gate capacitance with the channel on is not finite")
    width = 2.0 * device["slope"] * ut
    share = special.expit((gate - device["vt"]) / width)
    if share < 0.5:
        raise FitError(f"a gate at {gate:g} V leaves the channel below vt {device['vt']:.3g} V")
    return max(added, 0.0) / share


def fit_share(forward, collector):
    """Substrate share s0 / (1 + sqrt(I / knee)) of a forward current."""
    forward, collector = _checked(forward, collector)
    keep = forward > 1e-3
    if np.count_nonzero(keep) < 3:
        raise FitError("fewer than three forward points for the substrate share")
    forward, collector = forward[keep], collector[keep]

    def residual(x):
        return substrate_share(forward, x[0], 10.0 ** x[1]) - collector / forward

    found = _least_squares(residual, [0.4, 0.0], [0.0, -4.0], [0.999, 3.0], "substrate share")
    return {"share": found[0], "knee": 10.0 ** found[1]}


MOS_PARAMETERS = ("beta", "vt", "slope", "theta", "vsat", "lambda")


def fit_mos(vg, vd, vs, current, ut, floor=1e-3):
    """Fit the parameters of ekv() to a current grid, by relative error."""
    vg, vd, vs, current = _checked(vg, vd, vs, current)

    def residual(x):
        model = ekv(vg, vd, vs, x[0], x[1], x[2], x[3], 10.0 ** x[4], x[5], ut)
        return (model - current) / (np.abs(current) + floor)

    found = _least_squares(residual, [1.0, 0.7, 1.3, 0.5, 0.0, 0.02],
                           [1e-6, -1.0, 1.0, 0.0, -2.0, 0.0],
                           [1e3, 3.0, 3.0, 20.0, 2.0, 1.0], "MOS")
    values = list(map(float, found))
    values[4] = 10.0 ** values[4]
    return dict(zip(MOS_PARAMETERS, values))


def fit_beta(vg, vd, vs, current, device, ut, floor=1e-4):
    """Fit beta alone, with the other parameters of DEVICE, a fit_mos() result."""
    vg, vd, vs, current = _checked(vg, vd, vs, current)
    shape = ekv(vg, vd, vs, 1.0, device["vt"], device["slope"], device["theta"],
                device["vsat"], 0.0, ut)
    weight = 1.0 / (np.abs(current) + floor)
    denominator = float(np.sum((shape * weight) ** 2))
    if denominator <= 0.0:
        raise FitError("the device is off over the whole grid")
    beta = float(np.sum(shape * current * weight * weight)) / denominator
    if beta <= 0.0:
        raise FitError("the gate clamp current has the wrong sign")
    return beta


def fit_rc_lag(time, drive, node):
    """Time constant of node' = (drive - node) / tau, by least squares.

    Each step is integrated exactly for a drive that is linear over the step.
    """
    time, drive, node = _checked(time, drive, node)
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise")

    def follow(tau):
        out = np.empty_like(node)
        out[0] = node[0]
        for k in range(1, len(time)):
            step = time[k] - time[k - 1]
            decay = math.exp(-step / tau)
            slope = (drive[k] - drive[k - 1]) / step
            out[k] = (drive[k] - slope * tau
                      + (out[k - 1] - drive[k - 1] + slope * tau) * decay)
        return out

    found = _least_squares(lambda x: follow(10.0 ** x[0]) - node,
                           [math.log10(max(time[-1] - time[0], 1e-12) / 5)],
                           [-15.0], [0.0], "time constant")
    return 10.0 ** found[0]


def fit_decay(time, value):
    """Time constant of an exponential decay, from a log-linear fit."""
    time, value = _checked(time, value)
    if np.any(value <= 0.0):
        raise FitError("a decay must stay positive")
    slope = np.polyfit(time, np.log(value), 1)[0]
    if slope >= 0.0:
        raise FitError("the value does not decay")
    return -1.0 / slope


def crossing(time, value, level, falling=True, after=0.0, last=False):
    """First (or LAST) time after AFTER at which VALUE crosses LEVEL, interpolated."""
    time, value = _checked(time, value)
    level = np.broadcast_to(np.asarray(level, dtype=float), value.shape)
    above = value > level
    found = None
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        if (above[k - 1] and not above[k]) if falling else (not above[k - 1] and above[k]):
            share = (level[k - 1] - value[k - 1]) / ((value[k] - value[k - 1])
                                                     - (level[k] - level[k - 1]))
            found = time[k - 1] + share * (time[k] - time[k - 1])
            if not last:
                return found
    if found is None:
        raise FitError(f"no {'falling' if falling else 'rising'} crossing")
    return found


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def error_pct(model, reference):
    """Signed error of the model against the reference, in percent."""
    for value, label in ((model, "model"), (reference, "reference")):
        if value is None or not math.isfinite(value):
            raise FitError(f"{label} figure missing or not finite")
    if reference == 0.0:
        raise FitError("reference figure is zero")
    return 100.0 * (model - reference) / reference
