# ------------------------------------------------------------------------------
# plots.py    datasheet plots from typical-corner bench runs
# ------------------------------------------------------------------------------
"""Run the hbm and gain-1 THD benches at the typical corner and draw the
datasheet plots into doc/img. Every plot names its run in its title."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nampad import meas, run

ROOT = run.ROOT
IMAGES = ROOT / "doc" / "img"
CORNER = "tt_3v30_27c"


def bench(name, folder, params=None):
    deck, post = run.bench(name)
    output, failed = run.run(deck, CORNER, folder, params=params, post=post)
    if failed:
        raise SystemExit(f"plots: {name} failed, see {folder}/run.log")
    return output


def hbm_plot(folder):
    bench("hbm", folder, {"kv": 2, "pad": 1})
    wave = meas.read_table(folder / "hbm_wave.dat")
    time = wave.vector("time") * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("v(xdut.prot_p)", "V(PROT_P)"), ("v(VDD)", "VDD"),
                        ("v(xdut.sum_p)", "V(SUM_P), buffer gate")):
        axis.plot(time, wave.vector(name), label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage to VSS (V)")
    axis.set_title(f"+2 kV HBM into INP, VDD floating: hbm bench, schematic, {CORNER}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(IMAGES / "hbm_2kv.png")
    plt.close(figure)


def spectrum_plot(folder):
    bench("thd_g1", folder)
    table = meas.read_table(folder / "thd_g1.dat")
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
                   f"thd_g1 bench, schematic, {CORNER}", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "thd_g1_spectrum.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "plots"))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    IMAGES.mkdir(parents=True, exist_ok=True)
    hbm_plot(folder / "hbm")
    spectrum_plot(folder / "thd_g1")
    print(f"plots: written to {IMAGES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
