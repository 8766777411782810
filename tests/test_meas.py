# ------------------------------------------------------------------------------
# test_meas.py    THD, noise and file reading of nampad.meas
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nampad import meas

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FREQ = 20e3
STEP = 25e-9
BOLTZMANN = 1.380649e-23


def sine_record(harmonics, periods=4, freq=FREQ, step=STEP, amplitude=1.0, offset=1.65):
    """Whole periods of a sine plus harmonics given as {order: dBc}."""
    samples = round(periods / (freq * step))
    time = 1e-4 + step * np.arange(samples + 1)
    value = offset + amplitude * np.sin(2 * np.pi * freq * time)
    for order, level in harmonics.items():
        value += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * freq * time + 0.3)
    return time, value


def log_sweep(low, high, per_decade=50):
    count = round(per_decade * math.log10(high / low)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# ------------------------------------------------------------------------------
# THD
# ------------------------------------------------------------------------------

def test_third_harmonic_at_minus_60():
    time, value = sine_record({3: -60.0})
    result = meas.thd(time, value, FREQ)
    assert result.thd_dbc == pytest.approx(-60.0, abs=0.1)
    assert result.fundamental == pytest.approx(1.0, rel=1e-6)


def test_harmonics_add_in_power():
    time, value = sine_record({2: -66.0, 5: -70.0})
    expected = 10 * math.log10(10 ** -6.6 + 10 ** -7.0)
    assert meas.thd(time, value, FREQ).thd_dbc == pytest.approx(expected, abs=0.01)


def test_amplitude_is_peak_not_peak_to_peak():
    time, value = sine_record({}, amplitude=0.25)
    assert meas.thd(time, value, FREQ).fundamental == pytest.approx(0.25, rel=1e-6)


def test_inverted_signal_reads_the_same():
    time, value = sine_record({3: -60.0})
    assert meas.thd(time, -value, FREQ).thd_dbc == pytest.approx(-60.0, abs=0.1)


def test_order_limits_the_sum():
    time, value = sine_record({3: -80.0, 11: -40.0})
    assert meas.thd(time, value, FREQ, order=10).thd_dbc == pytest.approx(-80.0, abs=0.1)
    assert meas.thd(time, value, FREQ, order=11).thd_dbc > -40.1


def test_truncated_record_fails():
    time, value = sine_record({3: -60.0})
    for cut in (1, 300):
        with pytest.raises(meas.MeasError, match="whole number"):
            meas.thd(time[:-cut], value[:-cut], FREQ)


def test_step_that_misses_the_period_fails():
    time, value = sine_record({}, step=24e-9 * 1.0001)
    with pytest.raises(meas.MeasError):
        meas.thd(time, value, FREQ)


def test_uneven_grid_fails():
    time, value = sine_record({})
    time = time.copy()
    time[10] += 0.3 * STEP
    with pytest.raises(meas.MeasError, match="uniform"):
        meas.thd(time, value, FREQ)


def test_wrong_signal_frequency_fails():
    time, value = sine_record({}, freq=2 * FREQ)
    with pytest.raises(meas.MeasError, match="largest line"):
        meas.thd(time, value, FREQ)


def test_order_above_nyquist_fails():
    time, value = sine_record({}, step=1 / (FREQ * 16))
    with pytest.raises(meas.MeasError, match="Nyquist"):
        meas.thd(time, value, FREQ, order=8)


# ------------------------------------------------------------------------------
# Peaks and worst values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([1.0, -3.0], (1, -3.0)),
                                              ([-3.0, 1.0], (0, -3.0)),
                                              ([2.0, 5.0], (1, 5.0)),
                                              ([5.0, 2.0], (0, 5.0))])
def test_peak_takes_largest_magnitude(values, expected):
    assert meas.peak(np.arange(len(values)), values) == expected


@pytest.mark.parametrize("names, values, expected", [(["a", "b"], [2.0, -1.0], ("b", -1.0)),
                                                     (["a", "b"], [-1.0, 2.0], ("a", -1.0))])
def test_most_negative_in_both_orders(names, values, expected):
    assert meas.most_negative(names, values) == expected


@pytest.mark.parametrize("powers", [[1e-12, -1e-13], [-1e-13, 1e-12]])
def test_negative_source_fails_in_either_place(powers):
    found = [meas.Contributor(f"source{index}", power) for index, power in enumerate(powers)]
    with pytest.raises(meas.MeasError, match="below zero"):
        meas.check_signs(found, sum(powers))


def test_positive_sources_pass():
    found = [meas.Contributor("a", 1e-12), meas.Contributor("b", 0.0)]
    meas.check_signs(found, 1e-12)


def test_silent_rppd_fails():
    found = [meas.Contributor("n.xdut.xgain.xrinp.nr1_body thermal noise", 1e-12),
             meas.Contributor("n.xdut.xgain.xrinn.nr1_body thermal noise", 0.0)]
    with pytest.raises(meas.MeasError, match="xrinn"):
        meas.check_thermal(found, "xgain")
    assert len(meas.check_thermal(found[:1], "xgain")) == 1
    with pytest.raises(meas.MeasError, match="no rppd"):
        meas.check_thermal(found, "xcmfb")


# ------------------------------------------------------------------------------
# Noise integration
# ------------------------------------------------------------------------------

def test_white_density_integrates_to_known_rms():
    freq = log_sweep(10, 100e3)
    power = meas.integrate_power(freq, np.full(freq.size, 1e-16), 10, 100e3)
    assert math.sqrt(power) == pytest.approx(1e-8 * math.sqrt(100e3 - 10), rel=1e-3)


def test_flicker_density_integrates_to_log_ratio():
    freq = log_sweep(1, 1e6)
    power = meas.integrate_power(freq, 1e-12 / freq, 10, 100e3)
    assert power == pytest.approx(1e-12 * math.log(1e4), rel=1e-6)


def test_band_edges_between_points():
    freq = log_sweep(1, 1e6, per_decade=7)
    power = meas.integrate_power(freq, np.full(freq.size, 1e-16), 10, 100e3)
    assert power == pytest.approx(1e-16 * (100e3 - 10), rel=2e-2)


def test_sweep_short_of_the_band_fails():
    freq = log_sweep(100, 100e3)
    with pytest.raises(meas.MeasError, match="cover"):
        meas.integrate_power(freq, np.full(freq.size, 1e-16), 10, 100e3)


@pytest.mark.parametrize("gain", [4.0, -4.0, 4j])
def test_referral_divides_by_squared_gain(gain):
    freq = log_sweep(10, 100e3)
    referred = meas.refer_to_input(freq, np.full(freq.size, 16e-16), freq,
                                   np.full(freq.size, gain))
    assert referred == pytest.approx(np.full(freq.size, 1e-16))


def test_referral_on_other_frequencies_fails():
    freq = log_sweep(10, 100e3)
    with pytest.raises(meas.MeasError, match="different frequencies"):
        meas.refer_to_input(freq, np.ones(freq.size), freq * 1.01, np.ones(freq.size))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

RAW = """Title: raw reader case
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(gain_diff)\tvoltage
\t2\tonoise_n.x1.nr1_body thermal noise\tvoltage
Values:
 0\t1.0e+01,0.0
\t3.0,4.0
\t1.0e-16,0.0

 1\t1.0e+02,0.0
\t-4.0,0.0
\t2.0e-16,0.0
"""


def test_raw_reader_keeps_spaced_names_and_complex_values(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW)
    plot = meas.read_raw(path)[0]
    assert plot.names[2] == "onoise_n.x1.nr1_body thermal noise"
    assert np.abs(plot.vector("gain_diff")) == pytest.approx([5.0, 4.0])


def raw_text(plotname, columns):
    """ngspice ASCII raw text from (name, kind, values) columns, all real."""
    count = len(columns[0][2])
    lines = ["Title: case", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(columns)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{columns[0][2][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, _, values in columns[1:]]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind, passes", [("voltage^2-density", True),
                                          ("voltage-density", False)])
def test_noise_post_needs_squared_densities(tmp_path, kind, passes):
    freq = log_sweep(10, 100e3)
    white = np.full(freq.size, 16e-16)
    (tmp_path / "case_density.raw").write_text(raw_text("noise", [
        ("frequency", "frequency", freq),
        ("onoise_spectrum", kind, white),
        ("onoise_n.x1.nr1_body thermal noise", kind, white)]))
    (tmp_path / "case_gain.raw").write_text(raw_text("ac", [
        ("frequency", "frequency", freq),
        ("v(gain_diff)", "voltage", np.full(freq.size, 4.0))]))
    result = post("noise", "--deck", "case", "--dir", str(tmp_path))
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        expected = 1e-8 * math.sqrt(100e3 - 10) * 1e6
        assert float(figures["vin_uvrms"]) == pytest.approx(expected, rel=1e-3)
        assert float(figures["vin_rppd_uvrms"]) == pytest.approx(expected, rel=1e-3)
    else:
        assert "sqrnoise" in result.stderr


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW[:RAW.rindex("\t-4.0")])
    with pytest.raises(meas.MeasError, match="values where"):
        meas.read_raw(path)


def test_table_with_text_fails(tmp_path):
    path = tmp_path / "case.dat"
    path.write_text(" time vdiff\n 1.0e-4 0.5\n 1.1e-4 oops\n")
    with pytest.raises(meas.MeasError, match="not a number"):
        meas.read_table(path)


def test_ragged_table_fails(tmp_path):
    path = tmp_path / "case.dat"
    path.write_text(" time vdiff\n 1.0e-4 0.5\n 1.1e-4\n")
    with pytest.raises(meas.MeasError, match="columns"):
        meas.read_table(path)


def test_missing_file_fails():
    with pytest.raises(meas.MeasError, match="no such file"):
        meas.read_table(CASES / "absent.dat")


def post(*args):
    return subprocess.run([sys.executable, "-m", "nampad.meas", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_post_script_exits_nonzero_on_missing_file(tmp_path):
    result = post("thd", "--deck", "thd_g1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "thd_dbc" not in result.stdout


def test_post_script_exits_nonzero_on_garbled_file(tmp_path):
    (tmp_path / "thd_g1.dat").write_text(" time vdiff\n nan nan\n")
    result = post("thd", "--deck", "thd_g1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_post_script_prints_figures(tmp_path):
    time, value = sine_record({3: -60.0}, amplitude=0.5)
    lines = [" time vdiff vcm"] + [f" {t:.10e} {v:.10e} 1.5" for t, v in zip(time, value)]
    (tmp_path / "thd_g1.dat").write_text("\n".join(lines) + "\n")
    result = post("thd", "--deck", "thd_g1", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["thd_dbc"]) == pytest.approx(-60.0, abs=0.1)
    assert float(figures["out_vppd"]) == pytest.approx(1.0, rel=1e-4)
    assert float(figures["out_cm_v"]) == pytest.approx(1.5, rel=1e-6)
    assert float(figures["out_cm_pp_mv"]) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# ngspice on the bench settings
# ------------------------------------------------------------------------------
# These decks hold ideal elements only, so they run in plain ngspice without
# the kit.

def ngspice(deck, folder):
    text = deck.read_text().replace(".include benches/", f".include {ROOT}/benches/")
    (folder / deck.name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.returncode == 0

def test_thd_settings_resolve_below_minus_90(tmp_path):
    assert ngspice(CASES / "thd_divider.sp", tmp_path), (tmp_path / "run.log").read_text()
    table = meas.read_table(tmp_path / "thd_divider.dat")
    result = meas.thd(table.values[:, 0], table.vector("vdiff"), FREQ)
    assert result.thd_dbc < -90.0
    assert 2 * result.fundamental == pytest.approx(1.5, rel=1e-3)


def test_noise_bench_analyses_on_a_divider(tmp_path):
    assert ngspice(CASES / "noise_divider.sp", tmp_path), (tmp_path / "run.log").read_text()
    result = post("noise", "--deck", "noise_divider", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    # the noiseless 1 kOhm leaves 99 kOhm of thermal noise at the input
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 99e3 * (100e3 - 10)) * 1e6
    assert float(figures["vin_uvrms"]) == pytest.approx(expected, rel=1e-3)
    assert float(figures["gain_diff"]) == pytest.approx(0.5, rel=1e-6)
