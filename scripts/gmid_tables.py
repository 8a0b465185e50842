#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid_tables.py  gm/ID and buffer delay tables from ngspice
# ------------------------------------------------------------------------------
"""Writes the sizing tables of the sg13_lv devices and the SRST buffer.

build/tables/DEVICE_CORNER.csv holds, for each length, gm/ID, ID/W, gds/ID,
Cgg/W, fT and the thermal noise density against VGS at |VDS| = 0.6 V.
build/tables/buffer_delay.csv holds the kit buffer's delay into the loads that
SRST and PD see. Every figure is simulated here; nothing is typed in.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "decayshaper.limits.toml"

LENGTHS_UM = [0.13, 0.15, 0.2, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VGS_STEP = 0.02
CORNERS = ["typical", "slow_cold", "fast_hot", "slow_hot"]
BUFFERS = ["sg13g2_buf_1", "sg13g2_buf_2"]
LOADS_FF = [10, 50, 200]

MOS_DECK = """{device} table
{kit}
.param len=1u supply={vdd}
vd d 0 {drain}
vg g 0 0
vb b 0 {bulk}
vs s 0 {source}
xm d g s b {device} w={width}u l={{len}}
.control
{sweeps}
.endc
.end
"""

# Operating-point values of the OSDI devices stay frozen through a dc sweep,
# so each gate voltage gets its own op.
SWEEP = """alterparam len={length}u
reset
foreach vgate {gates}
alter vg dc=$vgate
op
echo row {length} $vgate $&@n.xm.n{device}[ids] $&@n.xm.n{device}[gm] $&@n.xm.n{device}[gds] $&@n.xm.n{device}[cgg] $&@n.xm.n{device}[sid]
end
"""

BUFFER_DECK = """{cell} delay
{kit}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param supply={vdd}
vdd vdd 0 {{supply}}
vin a 0 pulse(0 {{supply}} 1n 0.1n 0.1n 5n 10n)
xbuf x a vdd 0 {cell}
cload x 0 {{cload}}
.param cload=10f
.control
{sweeps}
.endc
.end
"""

BUFFER_SWEEP = """alterparam cload={load}f
reset
tran 1p 12n
meas tran rise_{load} trig v(a) val={half} rise=1 targ v(x) val={half} rise=1
meas tran fall_{load} trig v(a) val={half} fall=1 targ v(x) val={half} fall=1
"""


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir():
        sys.exit(f"gmid_tables.py: no ihp-sg13g2 kit under {root}")
    return root


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        sys.exit(f"gmid_tables.py: no corner {name!r} in {LIMITS.name}")
    return corners[name]


def kit_lines(entry):
    """The kit's corner sections for one corner, named in the deck."""
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".temp {entry['temp']}",
        ".option method=gear",
    ])


def run(deck_text, name, folder):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (place / ".spiceinit").write_text("\n".join(init) + "\n")
    (place / "run.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(place), OMP_NUM_THREADS="1")
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, env=environment, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (place / "run.log").write_text(completed.stdout)
    if completed.returncode != 0 or "rror" in completed.stdout:
        sys.exit(f"gmid_tables.py: ngspice failed on {name}; see {place / 'run.log'}")
    return completed.stdout


def mos_table(device, corner_name, folder):
    entry = corner(corner_name)
    vdd = entry["vdd"]
    pmos = "pmos" in device
    steps = round(vdd / VGS_STEP)
    gates = " ".join(f"{(vdd - step * VGS_STEP) if pmos else step * VGS_STEP:.3f}" for step in range(1, steps + 1))
    sweeps = [SWEEP.format(length=length, gates=gates, device=device) for length in LENGTHS_UM]
    deck = MOS_DECK.format(device=device, kit=kit_lines(entry), vdd=vdd, width=WIDTH_UM, drain=vdd - 0.6 if pmos else 0.6,
                           bulk=vdd if pmos else 0, source=vdd if pmos else 0, sweeps="".join(sweeps))
    name = f"{device}_{corner_name}"
    text = run(deck, name, folder)
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) != 8 or words[0] != "row":
            continue
        length, vg, ids, gm, gds, cgg, sid = (float(word) for word in words[1:])
        current = abs(ids)
        if current < 1e-12:
            continue
        vgs = vdd - vg if pmos else vg
        rows.append({
                "l_um": length, "vgs_v": round(vgs, 4), "gm_id": gm / current, "id_w_a_per_um": current / WIDTH_UM,
                "gds_id": gds / current, "cgg_w_f_per_um": cgg / WIDTH_UM, "ft_hz": gm / (2 * math.pi * cgg),
                "sid_w_a2_per_hz_um": sid / WIDTH_UM,
            })
    if not rows:
        sys.exit(f"gmid_tables.py: no data for {device} at {corner_name}")
    return rows


def buffer_table(corner_name, folder):
    entry = corner(corner_name)
    rows = []
    for cell in BUFFERS:
        sweeps = "".join(BUFFER_SWEEP.format(load=load, half=entry["vdd"] / 2) for load in LOADS_FF)
        deck = BUFFER_DECK.format(cell=cell, kit=kit_lines(entry), pdk=pdk_root(), vdd=entry["vdd"], sweeps=sweeps)
        text = run(deck, f"{cell}_{corner_name}", folder)
        values = printed_values(text)
        for load in LOADS_FF:
            for edge in ("rise", "fall"):
                key = f"{edge}_{load}"
                if key not in values:
                    sys.exit(f"gmid_tables.py: no {edge} delay of {cell} into {load} fF at {corner_name}")
                rows.append({"cell": cell, "corner": corner_name, "load_ff": load, "edge": edge, "delay_ps": values[key] * 1e12})
    return rows


def printed_values(text):
    values = {}
    for line in text.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=":
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                pass
    return values


def write(path, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/gmid_tables.py from ngspice runs; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    work = args.out / "runs"
    work.mkdir(exist_ok=True)

    for name in CORNERS:
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            write(args.out / f"{device}_{name}.csv", mos_table(device, name, work))
    write(args.out / "buffer_delay.csv", [row for name in CORNERS for row in buffer_table(name, work)])
    print(f"tables written to {args.out}")


if __name__ == "__main__":
    main()
