# ------------------------------------------------------------------------------
# run.py    run one bench deck in plain ngspice at one corner
# ------------------------------------------------------------------------------
"""Run a bench deck from benches/ at one corner of the locked limits file.

The deck is run as signoff runs it: the corner's model sections, temperature
and parameters go in a header, and the deck's own cell includes are kept.
Mismatch sections are used when a seed is given.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nampadbuffer.limits.toml"
CONFIG = ROOT / "signoff" / "nampadbuffer.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

SECTION_NAMES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def bench(name):
    """Return the deck and post command of a bench of the sign-off configuration."""
    with open(CONFIG, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table.get("bench", []):
        if entry["name"] == name:
            return ROOT / entry["deck"], entry.get("post")
    raise SystemExit(f"run: no bench {name} in {CONFIG}")


def figures(output):
    """The `name = number` lines of a run's output, as (name, text) pairs."""
    found = []
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found.append(match.groups())
    return found


def header(corner, seed=None):
    process = corner["process"]
    passive = SECTION_NAMES[process]
    res = corner.get("res", passive)
    cap = corner.get("cap", passive)
    hbt = corner.get("hbt", passive)
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f"* run at {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
    ]
    return lines


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def compose(deck, corner, seed=None, params=None):
    """Return the deck with the corner header after its title line.

    The supply and the given parameters go last, before .end, where they
    override the deck's own defaults as they do under sign-off.
    """
    text = Path(deck).read_text().splitlines()
    lines = header(corner, seed)
    body = [line for line in text[1:] if not re.match(r"\s*\.lib\s", line, re.IGNORECASE)]
    overrides = [f".param vdd={corner['vdd']}"]
    overrides += [f".param {name}={value}" for name, value in (params or {}).items()]
    ends = [index for index, line in enumerate(body) if re.match(r"\s*\.end\s*$", line, re.IGNORECASE)]
    cut = ends[-1] if ends else len(body)
    return "\n".join([text[0]] + lines + body[:cut] + overrides + body[cut:]) + "\n"


def run(deck, corner_name, folder, seed=None, params=None, timeout=1800, passives=None,
        vdd=None, temp=None, post=None):
    table = corners()
    if corner_name not in table:
        raise SystemExit(f"run: no corner {corner_name} in {LIMITS}")
    corner = dict(table[corner_name])

    # crossed corners: passives against transistors
    if passives:
        corner.update(res=passives, cap=passives, hbt=passives)
    if vdd is not None:
        corner["vdd"] = vdd
    if temp is not None:
        corner["temp"] = temp
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(compose(deck, corner, seed, params))
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_CORNER=corner_name,
               SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
               SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED=str(seed if seed is not None else 1))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^\s*Error|fatal", result.stdout + result.stderr,
                                                 re.IGNORECASE | re.MULTILINE)
    output = result.stdout

    # post script, as sign-off runs it
    if post and not failed:
        script = subprocess.run(post, shell=True, cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=timeout)
        (folder / "post.log").write_text(script.stdout + script.stderr)
        output += script.stdout
        failed = script.returncode != 0
    return output, bool(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck file, or the name of a bench of the configuration")
    parser.add_argument("--corner", default="tt_3v30_27c")
    parser.add_argument("--dir", required=True, help="run folder, one per worker")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--passives", choices=["typ", "wcs", "bcs"],
                        help="resistor, capacitor and HBT section in place of the corner's")
    parser.add_argument("--vdd", help="supply in place of the corner's")
    parser.add_argument("--temp", help="temperature in place of the corner's")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    deck, post = (args.deck, None) if Path(args.deck).is_file() else bench(args.deck)
    output, failed = run(deck, args.corner, args.dir, args.seed, params,
                         passives=args.passives, vdd=args.vdd, temp=args.temp, post=post)
    printed = figures(output)
    for name, text in printed:
        print(f"{name} = {text}")
    if not printed:
        print(f"run: no figure printed, see {args.dir}/run.log", file=sys.stderr)
        return 1
    if failed:
        print(f"run: ngspice reported an error, see {args.dir}/run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
