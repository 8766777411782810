# ------------------------------------------------------------------------------
# meas.py    THD, noise and peaks from bench output files
# ------------------------------------------------------------------------------
"""Post-processing of the files that the bench decks write into their run folder."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasError(Exception):
    """An input file is missing, garbled or does not fit the measurement."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@dataclass
class Plot:
    name:    str
    names:   list
    values:  np.ndarray    # one column per vector
    kinds:   list = None   # raw files only: voltage, voltage^2-density, ...

    def kind(self, name):
        if self.kinds is None or name not in self.names:
            raise MeasError(f"no vector {name} in plot '{self.name}'")
        return self.kinds[self.names.index(name)]

    def vector(self, name):
        # ngspice writes a vector made by let as v(name)
        for index, item in enumerate(self.names):
            if item in (name, f"v({name})"):
                return self.values[:, index]
        raise MeasError(f"no vector {name} in plot '{self.name}'")


def _number(text, path):
    try:
        if "," in text:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise MeasError(f"{path}: '{text}' is not a number") from None


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasError(f"{path}: no data")
    names = lines[0]
    if len(names) < 2:
        raise MeasError(f"{path}: header names fewer than two columns")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasError(f"{path}: line {number} has {len(fields)} columns, "
                            f"the header {len(names)}")
        rows.append([_number(field, path) for field in fields])
    values = np.array(rows, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{path}: holds nan or inf")
    return Plot(path.name, names, values)


def read_raw(path):
    """Read every plot of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].startswith("Title:"):
            position += 1
            continue
        fields = {}
        position += 1
        while position < len(lines) and not lines[position].startswith("Variables:"):
            key, _, value = lines[position].partition(":")
            fields[key.strip()] = value.strip()
            position += 1
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise MeasError(f"{path}: header lacks the variable or point count") from None

        # names may hold spaces, so split on tabs
        names = []
        kinds = []
        for line in lines[position + 1:position + 1 + count]:
            parts = line.strip("\n").split("\t")
            if len(parts) < 4:
                raise MeasError(f"{path}: garbled variable line '{line}'")
            names.append(parts[2])
            kinds.append(parts[3].split()[0])
        position += 1 + count
        if position >= len(lines) or not lines[position].startswith("Values:"):
            raise MeasError(f"{path}: no Values section after {count} variables")
        position += 1

        tokens = []
        while position < len(lines) and not lines[position].startswith("Title:"):
            tokens.extend(lines[position].split())
            position += 1
        if len(tokens) != points * (count + 1):
            raise MeasError(f"{path}: {len(tokens)} values where {points} points of "
                            f"{count} vectors need {points * (count + 1)}")
        table = [[_number(token, path) for token in tokens[row * (count + 1) + 1:
                                                           (row + 1) * (count + 1)]]
                 for row in range(points)]
        indices = [tokens[row * (count + 1)] for row in range(points)]
        if indices != [str(row) for row in range(points)]:
            raise MeasError(f"{path}: point indices out of order")
        values = np.array(table)
        if not np.all(np.isfinite(values)):
            raise MeasError(f"{path}: holds nan or inf")
        plots.append(Plot(fields.get("Plotname", ""), names, values, kinds))
    if not plots:
        raise MeasError(f"{path}: no plot")
    return plots


# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

def peak(x, y):
    """Return (x, y) at the largest magnitude of y, the first on a tie."""
    y = np.asarray(y)
    if y.size == 0:
        raise MeasError("peak of an empty record")
    index = int(np.argmax(np.abs(y)))
    return x[index], y[index]


def most_negative(names, values):
    """Return (name, value) of the lowest value, the first on a tie."""
    if len(names) == 0:
        raise MeasError("no values to judge")
    index = int(np.argmin(values))
    return names[index], values[index]


# ------------------------------------------------------------------------------
# Total harmonic distortion
# ------------------------------------------------------------------------------

@dataclass
class Distortion:
    thd_dbc:     float
    fundamental: float          # peak amplitude
    harmonics:   np.ndarray     # peak amplitudes of orders 2 to order
    periods:     int


def uniform_step(time):
    time = np.asarray(time, dtype=float)
    if time.size < 3:
        raise MeasError("fewer than three time points")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasError("time grid is not uniform (linearize the record)")
    return step


def amplitude_spectrum(value):
    """Peak amplitude per FFT bin of a coherent record.

    The first point is dropped, because it repeats the last one.
    """
    record = np.asarray(value, dtype=float)[1:]
    return np.abs(np.fft.rfft(record)) * 2.0 / record.size


def thd(time, value, freq, order=10):
    """THD of a record that spans a whole number of signal periods."""
    step = uniform_step(time)
    per_period = 1.0 / (freq * step)
    samples = round(per_period)
    if abs(per_period - samples) > 1e-6 * per_period:
        raise MeasError(f"step {step:.4g} s does not divide the period of {freq:.6g} Hz")
    periods, rest = divmod(len(time) - 1, samples)
    if periods < 1 or rest:
        raise MeasError(f"record spans {(len(time) - 1) / samples:.3f} periods, "
                        "not a whole number (truncated run?)")
    if order < 2:
        raise MeasError("harmonic order below 2")
    if order * periods >= periods * samples / 2:
        raise MeasError(f"harmonic {order} lies above the Nyquist frequency")

    spectrum = amplitude_spectrum(value)
    bins = np.arange(spectrum.size)
    top, _ = peak(bins[1:], spectrum[1:])
    if top != periods:
        raise MeasError(f"largest line at {top * freq / periods:.6g} Hz, "
                        f"not at the fundamental {freq:.6g} Hz")

    fundamental = spectrum[periods]
    harmonics = spectrum[periods * np.arange(2, order + 1)]
    # a numerically perfect sine reads -300 dBc rather than -inf
    ratio = max(np.sum(harmonics ** 2) / fundamental ** 2, 1e-30)
    return Distortion(10.0 * math.log10(ratio), fundamental, harmonics, periods)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def integrate_power(freq, density, low, high):
    """Integrate a power density (V^2/Hz) from low to high.

    The trapezoid runs over log frequency on density times frequency, which is
    exact for flicker noise and close for white noise on a logarithmic sweep.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasError("frequencies must be positive and rising")
    if low >= high:
        raise MeasError("band edges out of order")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover "
                        f"{low:.4g} to {high:.4g} Hz")
    logs = np.log(freq)
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[math.log(low)], logs[inside], [math.log(high)]])
    shaped = np.interp(grid, logs, density * freq)
    return float(np.sum(np.diff(grid) * (shaped[1:] + shaped[:-1]) / 2.0))


def refer_to_input(freq, density, gain_freq, gain):
    """Divide an output power density by the squared gain magnitude."""
    if len(freq) != len(gain_freq) or not np.allclose(freq, gain_freq, rtol=1e-9):
        raise MeasError("noise and gain sweeps have different frequencies")
    gain = np.abs(np.asarray(gain))
    if np.any(gain <= 0):
        raise MeasError("gain is zero at some frequency")
    return np.asarray(density, dtype=float) / gain ** 2


@dataclass
class Contributor:
    name:  str
    power: float                # integrated over the band, V^2 at the output


def contributors(plot, low, high):
    """Integrated output power of every noise source in a noise density plot."""
    freq = np.real(plot.values[:, 0])
    found = []
    for index, name in enumerate(plot.names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            density = np.real(plot.values[:, index])
            found.append(Contributor(name[len("onoise_"):],
                                     integrate_power(freq, density, low, high)))
    if not found:
        raise MeasError(f"plot '{plot.name}' lists no noise sources "
                        "(run .noise with a summary count)")
    return found


def check_signs(found, total):
    """Fail on a source whose integrated power is negative beyond rounding."""
    name, power = most_negative([item.name for item in found], [item.power for item in found])
    if power < -1e-9 * total:
        raise MeasError(f"noise source {name} integrates to {power:.3g} V^2, "
                        "below zero")


RPPD_THERMAL = re.compile(r"\.nr1_body thermal noise$")


def check_thermal(found, within):
    """Every rppd whose path contains `within` must make thermal noise."""
    thermal = [item for item in found
               if RPPD_THERMAL.search(item.name) and f".{within}." in item.name]
    if not thermal:
        raise MeasError(f"no rppd thermal noise source under {within}")
    for item in thermal:
        if not item.power > 0:
            raise MeasError(f"rppd {item.name} makes no thermal noise")
    return thermal


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def command_thd(args):
    folder = run_folder(args.dir)
    table = read_table(folder / f"{args.deck}.dat")
    time = table.values[:, 0]
    result = thd(time, table.vector("vdiff"), args.freq, args.order)
    print(f"thd_dbc = {result.thd_dbc:.3f}")
    print(f"out_vppd = {2 * result.fundamental:.5f}")

    # a common-mode limit cycle shows here long before it shows in the THD
    if "vcm" in table.names:
        common = table.vector("vcm")
        print(f"out_cm_v = {np.mean(common):.5f}")
        print(f"out_cm_pp_mv = {(np.max(common) - np.min(common)) * 1e3:.4f}")


def command_noise(args):
    folder = run_folder(args.dir)
    density = read_raw(folder / f"{args.deck}_density.raw")[0]
    if density.kind("onoise_spectrum") != "voltage^2-density":
        raise MeasError(f"{args.deck}_density.raw: densities are not in V^2/Hz "
                        "(set sqrnoise before the noise analysis)")
    response = read_raw(folder / f"{args.deck}_gain.raw")[0]
    freq = np.real(density.values[:, 0])
    gain = response.vector("gain_diff")
    output = np.real(density.vector("onoise_spectrum"))
    referred = refer_to_input(freq, output, np.real(response.values[:, 0]), gain)
    total = integrate_power(freq, referred, args.low, args.high)

    # source checks at the output, then the rppd share at the input
    found = contributors(density, args.low, args.high)
    check_signs(found, integrate_power(freq, output, args.low, args.high))
    for within in args.thermal:
        check_thermal(found, within)
    rppd = sum(integrate_power(freq, refer_to_input(freq, np.real(density.values[:, index]),
                                                    freq, gain), args.low, args.high)
               for index, name in enumerate(density.names)
               if RPPD_THERMAL.search(name))

    middle = int(np.argmin(np.abs(np.log(freq / 1e3))))
    print(f"vin_uvrms = {math.sqrt(total) * 1e6:.4f}")
    print(f"vin_rppd_uvrms = {math.sqrt(rppd) * 1e6:.4f}")
    print(f"gain_diff = {abs(gain[middle]):.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    distortion = commands.add_parser("thd", help="THD of DECK.dat in the run folder")
    distortion.add_argument("--deck", required=True)
    distortion.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    distortion.add_argument("--freq", type=float, default=20e3)
    distortion.add_argument("--order", type=int, default=10)
    distortion.set_defaults(handler=command_thd)

    noise = commands.add_parser("noise", help="input noise from DECK_density.raw "
                                              "and DECK_gain.raw")
    noise.add_argument("--deck", required=True)
    noise.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    noise.add_argument("--low", type=float, default=10.0)
    noise.add_argument("--high", type=float, default=100e3)
    noise.add_argument("--thermal", action="append", default=[],
                       help="instance whose rppd resistors must make thermal noise")
    noise.set_defaults(handler=command_noise)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except MeasError as error:
        print(f"meas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
