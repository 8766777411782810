# ------------------------------------------------------------------------------
# plots.py    datasheet plots from typical-corner bench runs
# ------------------------------------------------------------------------------
"""Draw the datasheet plots into doc/img from the run folders of the hbm and
gain-1 THD benches, which `make plots` runs through signoff sim at the
typical corner. Every plot names its run in its title."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nampad import meas

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "doc" / "img"


def run_of(folder, bench):
    """The one run of a bench in a signoff sim folder, and its name."""
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise SystemExit(f"plots: expected one {bench} run in {folder}, found {len(runs)}")
    return runs[0], runs[0].name


def hbm_plot(folder, netlist):
    run, name = run_of(folder, "hbm")
    wave = meas.read_table(run / "hbm_wave.dat")
    time = wave.vector("time") * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for vector, label in (("v(xdut.prot_p)", "V(PROT_P)"), ("v(VDD)", "VDD"),
                          ("v(xdut.sum_p)", "V(SUM_P), buffer gate"),
                          ("v(xdut.xclamp.gate)", "clamp gate")):
        axis.plot(time, wave.vector(vector), label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage to VSS (V)")
    axis.set_title(f"+2 kV HBM into INP, VDD floating\nhbm run {name}\n{netlist}", fontsize=8)
    axis.grid(True, alpha=0.3)
    current = axis.twinx()
    current.semilogy(time, np.maximum(np.abs(wave.vector("izap")), 1e-6), color="black",
                     linewidth=0.8, linestyle="--", label="zap current")
    current.set_ylabel("zap current (A)")
    current.set_ylim(1e-5, 3)
    lines = axis.get_legend_handles_labels()
    more = current.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(IMAGES / "hbm_2kv.png")
    plt.close(figure)


def spectrum_plot(folder, netlist):
    run, name = run_of(folder, "thd_g1")
    table = meas.read_table(run / "thd_g1.dat")
    time = table.vector("time")
    result = meas.thd(time, table.vector("vdiff"), 20e3)
    spectrum = meas.amplitude_spectrum(table.vector("vdiff"))
    frequency = np.arange(spectrum.size) / (time[-1] - time[0]) / 1e3
    level = 20 * np.log10(np.maximum(spectrum, 1e-15) / result.fundamental)
    shown = frequency <= 220
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency[shown], level[shown], marker=".", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-180, 10)
    axis.set_title(f"Gain 1, 2 Vpp differential, 20 kHz, THD {result.thd_dbc:.1f} dBc\n"
                   f"thd_g1 run {name}, {netlist}", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "thd_g1_spectrum.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hbm", required=True, help="signoff sim folder of one hbm run")
    parser.add_argument("--thd", required=True, help="signoff sim folder of one thd_g1 run")
    parser.add_argument("--netlist", required=True,
                        help="what was simulated, e.g. 'schematic, extracted rail clamp'")
    args = parser.parse_args(argv)
    IMAGES.mkdir(parents=True, exist_ok=True)
    hbm_plot(args.hbm, args.netlist)
    spectrum_plot(args.thd, args.netlist)
    print(f"plots: written to {IMAGES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
