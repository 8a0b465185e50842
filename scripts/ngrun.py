#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ngrun.py  run one deck by hand at one corner
# ------------------------------------------------------------------------------
"""Runs an ngspice deck at a corner of signoff/decayshaper.limits.toml.

The deck keeps its own title, .include lines and .control block. Its kit
model lines are dropped and replaced by the corner's, as signoff does, so a
deck written for signoff runs here unchanged.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "decayshaper.limits.toml"
CONFIG = ROOT / "signoff" / "decayshaper.toml"
KIT_LINE = re.compile(r"(?i)^\s*\.(lib|inc\w*)\s+['\"]?\S*(corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib|sg13g2_stdcell\.spice)")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "ihp-sg13g2").is_dir():
        sys.exit(f"ngrun: no ihp-sg13g2 kit under {root}")
    return root


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        sys.exit(f"ngrun: no corner {name!r}; the corners are {', '.join(corners)}")
    return corners[name]


def header(entry, seed=None):
    models = Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "RES": f"res_{entry.get('res', 'typ')}{end}",
        "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines.append(f".include {pdk_root()}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines.append(f".option seed={seed or 1} {options}")
    lines.append(f".temp {entry['temp']}")
    return lines


def spiceinit(folder):
    osdi = sorted(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def inlined(path, parents=()):
    """The file's lines with the project's own .include files read in, as signoff reads a deck."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"(?i)^\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line)
        if match and not KIT_LINE.match(line):
            other = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            if not other.exists():
                sys.exit(f"ngrun: {path} includes {match[1]}, which is missing")
            if other.resolve() not in parents:
                lines += inlined(other, (*parents, path.resolve()))
            continue
        lines.append(line)
    return lines


def linked_models(lines, folder):
    """ngspice lowers the case of a path in sim_args, so the file is linked into the run folder."""
    result = []
    for number, line in enumerate(lines):
        match = re.match(r'(?i)^(\.model.*sim_args\s*=\s*\[\s*")(/[^"]+)', line)
        if match:
            place = folder / f"cosim{number}"
            place.unlink(missing_ok=True)
            place.symlink_to(match[2])
            line = line.replace(match[2], f"./{place.name}")
        result.append(line)
    return result


def build_deck(deck, entry, seed, overrides, folder):
    lines = deck.read_text().split("\n")
    body = [line for line in inlined(deck)[1:] if not KIT_LINE.match(line)]
    body = linked_models(body, folder)
    params = {"vdd": entry["vdd"], **entry.get("params", {}), **overrides}
    # The last .param wins, as in a signoff run, so the deck keeps its defaults for nothing else.
    tail = [f".param {name}={value}" for name, value in params.items()]
    end = [i for i, line in enumerate(body) if line.strip().lower() == ".end"]
    cut = end[-1] if end else len(body)
    return "\n".join([lines[0], *header(entry, seed), *body[:cut], *tail, ".end", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", type=Path, help="run folder (default build/runs/DECK_CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the corner's")
    args = parser.parse_args()

    entry = corner(args.corner)
    overrides = dict(item.split("=", 1) for item in args.param)
    folder = args.dir or ROOT / "build" / "runs" / f"{args.deck.stem}_{args.corner}{'_s%d' % args.seed if args.seed else ''}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    run_deck = folder / "run.sp"
    run_deck.write_text(build_deck(args.deck.resolve(), entry, args.seed, overrides, folder))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, env=environment, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(done.stdout)
    sys.stdout.write(done.stdout)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
