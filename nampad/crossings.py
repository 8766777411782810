# ------------------------------------------------------------------------------
# crossings.py    shortest benches at the crossed corners
# ------------------------------------------------------------------------------
"""Run each block's shortest benches at the crossings of the specification's
ranges (transistors against passives, fast and hot at low supply) and write
the table doc/crossings.rst. These runs are outside sign-off."""
import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nampad import run

ROOT = run.ROOT
OUTPUT = ROOT / "doc" / "crossings.rst"

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# (block, bench, corner, passives, vdd, temp, parameters)
HBM = [("esd_pad", "hbm", corner, passives, None, temp, {"kv": kv, "pad": 1})
       for corner, passives in (("ss_3v00_m40c", "bcs"), ("ff_3v60_85c", "wcs"))
       for temp in (85, -40)
       for kv in (2, -2, 4, -4)]
HBM_VDD = [("esd_pad", "hbm", corner, passives, None, 85, {"kv": kv, "pad": 1, "to_vdd": 1})
           for corner, passives in (("ss_3v00_m40c", "bcs"), ("ff_3v60_85c", "wcs"))
           for kv in (2, -2)]
CLAMP = [("rail_clamp", "ramp", "ff_3v60_85c", "wcs", None, None, {}),
         ("rail_clamp", "ramp", "ss_3v00_m40c", "bcs", None, None, {}),
         ("rail_clamp", "leak", "ff_3v60_85c", "wcs", None, None, {})]
BUFFER = [("buffer", bench, corner, passives, vdd, temp, {"ramp_us": 10} if bench == "startup" else {})
          for corner, passives, vdd, temp in (("ff_3v60_85c", "wcs", 3.0, 85),
                                              ("ff_3v60_85c", "bcs", 3.0, 85),
                                              ("ss_3v00_m40c", "bcs", 3.0, -40),
                                              ("ss_3v00_m40c", "wcs", 3.6, -40))
          for bench in ("func", "stab", "startup", "thd_g1", "thd_g4")]
CASES = HBM + HBM_VDD + CLAMP + BUFFER

# kit mismatch samples of the ramp with ff devices and slow passives, where
# the first inverter runs in subthreshold near VDD of 0.75 V
RAMP_SEEDS = range(1, 101)
RAMP_CASE = ("rail_clamp", "ramp", "ff_3v60_85c", "wcs", None, None, {})


def limits():
    """Bounds of every gating row, by figure, with their kv if any."""
    rows = []
    for name in ("nampadbuffer.limits.toml", "nampadbuffer.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    bounds = {}
    for row in rows:
        if row.get("stretch") or row.get("corners") or row.get("samples"):
            continue
        bench, figure = row["figure"].split(".")
        kvs = tuple(row.get("at", {}).get("kv", ()))
        bounds.setdefault((bench, figure), []).append((kvs, row.get("min"), row.get("max")))
    return bounds


def judge(bounds, bench, figure, value, params):
    verdicts = []
    for kvs, low, high in bounds.get((bench, figure), []):
        if kvs and params.get("kv") not in kvs:
            continue
        verdicts.append((low is None or value >= low) and (high is None or value <= high))
    if not verdicts:
        return "record"
    return "met" if all(verdicts) else "MISSED"


def one(case, folder, seed=None):
    block, bench, corner, passives, vdd, temp, params = case
    deck, post = run.bench(bench)
    tag = "_".join(str(part) for part in (bench, corner, passives, vdd, temp, *params.values(), seed))
    output, failed = run.run(deck, corner, folder / tag, seed=seed, params=params,
                             passives=passives, vdd=vdd, temp=temp, post=post)
    figures = {name: float(text) for name, text in run.figures(output)}
    return case, figures, failed


def mismatch_summary(seeds, samples, bounds):
    """Worst ramp sample, the samples over the limit and those that failed."""
    failed = [seed for seed, (_, figures, bad) in zip(seeds, samples)
              if bad or "clamp_peak_ma" not in figures]
    peaks = {seed: figures["clamp_peak_ma"] for seed, (_, figures, _) in zip(seeds, samples)
             if seed not in failed}
    worst = max(peaks, key=peaks.get) if peaks else None
    over = [seed for seed, value in peaks.items()
            if judge(bounds, "ramp", "clamp_peak_ma", value, {}) == "MISSED"]
    return worst, over, failed, peaks


def table(results, bounds):
    wanted = {"hbm": ["vddvss_peak_v", "gate_peak_v", "vprot_peak_v", "vds_peak_v", "vgs_peak_v"],
              "ramp": ["clamp_peak_ma"], "leak": ["clamp_leak_ua"],
              "func": ["gain_error_pct", "bw_g1_mhz", "bw_g4_mhz"],
              "stab": ["pm_dm_deg", "pm_cm_deg", "lg_dm_g4_20k_db"],
              "startup": ["settle_us"], "thd_g1": ["thd_dbc", "out_cm_pp_mv"],
              "thd_g4": ["thd_dbc"]}
    lines = []
    missed = 0
    corners = run.corners()
    for case, figures, failed in results:
        block, bench, corner, passives, vdd, temp, params = case
        process = corner.split("_")[0]
        supply = vdd if vdd is not None else corners[corner]["vdd"]
        celsius = temp if temp is not None else corners[corner]["temp"]
        condition = f"{process} {passives} {supply} V {celsius} C"
        condition += "".join(f" {key}={value}" for key, value in params.items())
        if failed:
            lines.append(f"   * - {block}\n     - {bench}\n     - {condition}\n"
                         f"     - run failed\n     -\n     - FAILED")
            missed += 1
            continue
        for figure in wanted[bench]:
            if figure not in figures:
                lines.append(f"   * - {block}\n     - {bench}\n     - {condition}\n"
                             f"     - {figure}\n     - not printed\n     - FAILED")
                missed += 1
                continue
            verdict = judge(bounds, bench, figure, figures[figure], params)
            missed += verdict == "MISSED"
            lines.append(f"   * - {block}\n     - {bench}\n     - {condition}\n"
                         f"     - {figure}\n     - {figures[figure]:.4g}\n     - {verdict}")
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: one(case, folder), CASES))
        samples = list(pool.map(lambda seed: one(RAMP_CASE, folder, seed), RAMP_SEEDS))
    bounds = limits()
    lines, missed = table(results, bounds)

    worst, over, failed, peaks = mismatch_summary(RAMP_SEEDS, samples, bounds)
    missed += len(failed) + len(over)
    header = [
        ".. ------------------------------------------------------------------------------",
        ".. crossings.rst    crossed-corner runs, written by make crossings",
        ".. ------------------------------------------------------------------------------",
        "",
        "==========================",
        "nampadbuffer crossing runs",
        "==========================",
        "",
        "This file is generated by ``make crossings`` (nampad/crossings.py) and is",
        "not edited by hand. Every figure comes from a plain ngspice run of the",
        "schematic at the stated devices, passives, supply and temperature, outside",
        "sign-off. A figure is judged against every gating row of the same figure;",
        "\"record\" means that no gating row applies (4 kV zaps, bandwidth, loop gain).",
        "",
        ".. list-table:: Crossing runs",
        "   :header-rows: 1",
        "   :widths: 10 10 34 20 12 14",
        "",
        "   * - Block\n     - Bench\n     - Devices, passives, supply, temperature\n"
        "     - Figure\n     - Value\n     - Verdict",
    ]
    summary = [
        "",
        "The ramp with ff devices and slow passives was also run on the kit's",
        f"mismatch sections with seeds {RAMP_SEEDS[0]} to {RAMP_SEEDS[-1]}:",
        "",
        f"- worst clamp_peak_ma {peaks[worst]:.4g} mA at seed {worst}" if worst else "- no sample ran",
        f"- samples over the ramp_current limit: {len(over)} {sorted(over)}",
        f"- samples that failed to run: {len(failed)} {sorted(failed)}",
    ]
    OUTPUT.write_text("\n".join(header + lines + summary) + "\n")
    total = len(CASES) + len(RAMP_SEEDS)
    print(f"crossings: {total} runs, {missed} missed or failed, table in {OUTPUT}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
