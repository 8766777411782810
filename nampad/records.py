# ------------------------------------------------------------------------------
# records.py    behavioural model records as a datasheet page
# ------------------------------------------------------------------------------
"""Write doc/model.rst and its two sweep plots from the `signoff sim` runs of
make model. A point whose run gave no value is written as not measured, and
signoff's own rows are copied with their status as printed."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nampad import tables

ROOT = Path(__file__).resolve().parent.parent
MISSING = "not measured"


class RecordError(Exception):
    """A run folder is missing, garbled or does not hold the sweep."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def conditions(where, origin="where"):
    """Corner and {name: value} of a signoff point such as 'tt_3v30_27c kv=2.0 pad=1.0'."""
    words = where.split()
    if not words:
        raise RecordError(f"{origin}: empty point")
    found = {}
    for word in words[1:]:
        name, separator, value = word.partition("=")
        if not separator or not name:
            raise RecordError(f"{origin}: '{word}' is not NAME=NUMBER")
        try:
            found[name] = float(value)
        except ValueError:
            raise RecordError(f"{origin}: '{word}' is not NAME=NUMBER") from None
    return words[0], found


def read_values(path):
    """Every record of values.csv as (row, corner, conditions, value).

    A file with the header alone is read as no records, because signoff keeps
    no value of a row when any of its runs failed.
    """
    try:
        found = tables.read_values(path, allow_empty=True)
    except tables.TableError as error:
        raise RecordError(str(error)) from None
    records = []
    for number, record in enumerate(found, start=2):
        if not math.isfinite(record["value"]):
            raise RecordError(f"{path}: line {number} value is not finite")
        corner, point = conditions(record["where"], f"{path}: line {number}")
        records.append((record["row"], corner, point, record["value"]))
    return records


def lookup(records, row, point):
    """The value of a row at a point of the sweep, or None where there is none."""
    matches = [value for name, _, found, value in records
               if name == row and all(found.get(key) == wanted for key, wanted in point.items())]
    if len(matches) > 1:
        raise RecordError(f"row {row} has {len(matches)} values at {point}")
    return matches[0] if matches else None


def check_grid(records, rows, grid):
    """Fail on a value of these rows that lies outside the sweep."""
    names = {row for row, _, _ in rows}
    for row, corner, found, _ in records:
        if row in names and not any(all(found.get(key) == wanted for key, wanted in point.items())
                                    for point in grid):
            shown = " ".join(f"{key}={value:g}" for key, value in found.items())
            raise RecordError(f"row {row} has a value at {corner} {shown}, outside the sweep")


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

@dataclass
class Sweep:
    title:   str
    bench:   str
    folder:  Path
    axes:    list    # (parameter, heading, values, format)
    rows:    list    # (signoff row, heading, format)
    intro:   str
    spread:  str = ""  # axis whose values become columns

    def values(self, name):
        return next(values for axis, _, values, _ in self.axes if axis == name)

    def grid(self):
        return grid(self.axes)


def grid(axes):
    """Every combination of the axes' values, the last axis fastest."""
    points = [{}]
    for name, _, values, _ in axes:
        points = [dict(point, **{name: value}) for point in points for value in values]
    return points


def number_list(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise RecordError(f"'{text}' is not a list of numbers") from None
    return values


def cell(value, form):
    if value is None:
        return MISSING
    return form(value) if callable(form) else format(value, form)


def sweep_table(sweep, records):
    """Header and body of the sweep's table, one line per point.

    The values of the spread axis, if any, become columns of each row.
    """
    check_grid(records, sweep.rows, sweep.grid())
    lines = [axis for axis in sweep.axes if axis[0] != sweep.spread]
    columns = [({}, "")]
    if sweep.spread:
        name, _, values, form = next(axis for axis in sweep.axes if axis[0] == sweep.spread)
        columns = [({name: value}, f", {cell(value, form)}") for value in values]
    header = [heading for _, heading, _, _ in lines]
    header += [f"{heading}{label}" for _, heading, _ in sweep.rows for _, label in columns]
    body = []
    for point in grid(lines):
        line = [cell(point[name], form) for name, _, _, form in lines]
        line += [cell(lookup(records, row, dict(point, **extra)), form)
                 for row, _, form in sweep.rows for extra, _ in columns]
        body.append(line)
    return header, body


def section(number, sweep, image):
    """Lines of one numbered section: the sweep table, its plot and signoff's rows."""
    header, rows = tables.read_markdown(sweep.folder / "spec" / "table.md")
    records = read_values(sweep.folder / "spec" / "values.csv")
    title = f"{number}. {sweep.title}"
    lines = [title, "=" * len(title), ""] + wrap(sweep.intro) + [""]
    table_header, body = sweep_table(sweep, records)
    lines += tables.list_table(f"{sweep.title}", table_header, body)

    if any(MISSING in line for line in body):
        lines += wrap("An entry marked not measured belongs to a row with a failed run, "
                      "because signoff keeps no value of such a row. The logs of every run "
                      f"are kept under {sweep.folder}/spec/{sweep.bench}.") + [""]

    lines += [f".. image:: img/{image.name}", ""]
    lines += wrap("The rows below are signoff's own table of the run, with their status "
                  "as printed.") + [""]
    lines += tables.list_table(f"{sweep.title}: signoff rows", header, rows)
    return lines, records


def wrap(text, width=78):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] * bool(line)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure_title(axis, text, run):
    axis.set_title(f"{text}\n{run}, Verilog-A model fitted at tt_3v30_27c", fontsize=8)


def thd_plot(sweep, records, path, run):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for g4 in sweep.values("g4"):
        label = "gain 4" if g4 else "gain 1"
        points = [(freq, lookup(records, "model_thd", {"freq": freq, "g4": g4}))
                  for freq in sweep.values("freq")]
        points = [(freq, value) for freq, value in points if value is not None]
        if points:
            axis.semilogx(*zip(*points), marker="o", label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, which="both", alpha=0.3)
    figure_title(axis, "THD at 2 Vpp differential, 1 kOhm source, 5 pF load", run)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=8)
    else:
        axis.text(0.5, 0.5, MISSING, transform=axis.transAxes, ha="center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def hbm_plot(sweep, records, path, run):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    kilovolts = sorted(sweep.values("kv"))
    styles = {1.0: ("INP", "o", "-"), 2.0: ("INN", "x", "--")}
    for row, name, color in (("model_hbm_vddvss", "VDD-VSS", "tab:blue"),
                             ("model_hbm_vprot", "V(PROT)", "tab:orange")):
        for pad, (label, marker, line) in styles.items():
            # each polarity is drawn apart, so that no line crosses 0 kV
            for sign in (-1, 1):
                points = [(kv, lookup(records, row, {"pad": pad, "kv": kv}))
                          for kv in kilovolts if kv * sign > 0]
                points = [(kv, value) for kv, value in points if value is not None]
                if points:
                    axis.plot(*zip(*points), marker=marker, linestyle=line, color=color,
                              label=f"peak {name}, zap into {label}" if sign > 0 else None)
    axis.set_xlabel("zap (kV)")
    axis.set_ylabel("peak magnitude (V)")
    axis.grid(True, alpha=0.3)
    figure_title(axis, "HBM into INP or INN, VSS returned, VDD floating", run)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7, loc="upper center")
    else:
        axis.text(0.5, 0.5, MISSING, transform=axis.transAxes, ha="center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def deck_netlist(path):
    """What a deck simulates, read from its active lines."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    text = "\n".join(line for line in path.read_text().splitlines()
                     if line.strip() and not line.lstrip().startswith("*"))
    top = re.search(r"(?im)^x\S*\s.*\bnampadbuffer_model\b", text)
    cards = re.search(r"(?im)^\.include\s+\S*cards_tt\.inc", text)
    what = "the whole model top level" if top else "the buffer model alone"
    if cards:
        return f"{what}, with the cards of this run"
    return f"{what}, with the defaults of model/buffer.va in place of the cards of this run"


def pad_name(value):
    names = {1.0: "INP", 2.0: "INN"}
    if value not in names:
        raise RecordError(f"pad {value:g} is neither 1 nor 2")
    return names[value]


def release(value):
    if value == 0:
        return "not triggered"
    return f"{value:.2f}"


def sweeps(args):
    thd = Sweep(
        "Distortion against frequency", "model_thd", Path(args.thd),
        [("freq", "Frequency (kHz)", number_list(args.freq), lambda value: f"{value / 1e3:g}"),
         ("g4", "Range", number_list(args.g4), lambda value: "gain 4" if value else "gain 1")],
        [("model_thd", "THD (dBc)", ".1f"),
         ("model_thd_swing", "Output (Vppd)", ".3f")],
        "The buffer is driven in antiphase from 1 kOhm sources to close to 2 Vpp "
        "differential at the output in either range, with 5 pF on each output and VDD at "
        "3.3 V. The THD sums harmonics 2 to 10 of a coherent record. The bench "
        f"(benches/model_thd.sp) simulates {deck_netlist(args.thd_deck)}. The table gives "
        "the THD and the output amplitude at each frequency in both ranges.",
        spread="g4")
    hbm = Sweep(
        "HBM zap", "model_hbm", Path(args.hbm),
        [("pad", "Pad", number_list(args.pad), pad_name),
         ("kv", "Zap (kV)", number_list(args.kv), "g")],
        [("model_hbm_zap", "Peak current (A)", ".3f"),
         ("model_hbm_vddvss", "Peak VDD-VSS (V)", ".3f"),
         ("model_hbm_vprot", "Peak V(PROT) (V)", ".3f"),
         ("model_hbm_gate", "Peak summing node (V)", ".3f"),
         ("model_hbm_release", "Clamp on-time (us)", release),
         ("model_hbm_retrigger", "Re-triggers", ".0f")],
        "Each zap is applied to one pad through the HBM tester network (100 pF, 1.5 kOhm, "
        "7.5 uH) with VSS returned and VDD floating, and the whole model top level is "
        "simulated for 4 us. Peak VDD-VSS is taken at the clamp and at the pads' bus taps, "
        "and V(PROT) and the summing node at both sides. A clamp that is still on when "
        "the run ends reads 4 us. The table gives every pad and zap of the sweep.")
    return [(thd, "model_thd_sweep.png", thd_plot), (hbm, "model_hbm_sweep.png", hbm_plot)]


def page(args):
    name = Path(args.out).name
    title = "nampadbuffer behavioural model records"
    lines = [".. " + "-" * 78, f".. {name}    model records, generated by nampad/records.py",
             ".. " + "-" * 78, "", "=" * len(title), title, "=" * len(title), ""]
    lines += wrap(
        f"This page is generated by nampad/records.py from {args.run} and is not edited "
        "by hand. The figures come from the Verilog-A model of nampadbuffer "
        "(model/nampadbuffer.va, top level model/nampadbuffer.spice) with parameters "
        "fitted at tt_3v30_27c.") + [""]
    lines += wrap(
        "The model holds the two gate-coupled input pads, the RC-triggered rail clamp and "
        "the fully differential buffer as OpenVAF-compiled blocks. make model fits their "
        "cards to transistor runs of every block at tt_3v30_27c, compiles the model and "
        "runs the sweeps below through signoff sim with model/model.toml. Every row of "
        "that configuration is a stretch row, so the status measured means that every "
        "run of the row gave a value, and nothing is judged.") + [""]
    # every run is read before any file is written
    images = Path(args.images)
    drawn = []
    for number, (sweep, image, plot) in enumerate(sweeps(args), start=1):
        text, records = section(number, sweep, images / image)
        lines += text
        drawn.append((plot, sweep, records, images / image))
    images.mkdir(parents=True, exist_ok=True)
    for plot, sweep, records, path in drawn:
        plot(sweep, records, path, args.run)
    Path(args.out).write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    parser.add_argument("--images", default=str(ROOT / "doc" / "img"),
                        help="folder of the plots, which the page names as img/")
    parser.add_argument("--run", required=True, help="the run that made the records, named in the text")
    parser.add_argument("--thd", required=True, help="signoff sim folder of the model_thd sweep")
    parser.add_argument("--thd-deck", default=str(ROOT / "benches" / "model_thd.sp"))
    parser.add_argument("--freq", required=True, help="swept frequencies, with commas")
    parser.add_argument("--g4", required=True, help="swept G4 levels, with commas")
    parser.add_argument("--hbm", required=True, help="signoff sim folder of the model_hbm sweep")
    parser.add_argument("--kv", required=True, help="swept zap voltages, with commas")
    parser.add_argument("--pad", required=True, help="swept pads, with commas")
    args = parser.parse_args(argv)
    try:
        page(args)
    except (RecordError, tables.TableError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: written {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
