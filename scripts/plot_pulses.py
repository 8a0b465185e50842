#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_pulses.py  output pulses of the pulse bench, 0.1 to 1 fC
# ------------------------------------------------------------------------------
"""Plots the pulse_wave_CHARGE.txt files that benches/pulse_measure.inc writes.

Each file holds time and OUT from wrdata. The baseline before the charge at
1 us is taken off, so the curves start at zero.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAME = re.compile(r"pulse_wave_(\d(?:\.\d+)?e-1[56])\.txt$", re.IGNORECASE)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_pulses.py RUNDIR OUTPUT.png TITLE", file=sys.stderr)
        return 2
    files = sorted(((float(NAME.search(path.name)[1]), path) for path in Path(argv[1]).glob("pulse_wave_*.txt") if NAME.search(path.name)))
    if len(files) < 2:
        print(f"plot_pulses.py: {argv[1]} holds fewer than two pulse_wave files", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for charge, path in files:
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 2:
            print(f"plot_pulses.py: {path} is not two columns", file=sys.stderr)
            return 1
        time, out = data[:, 0], data[:, 1]
        before = (time > 0.5e-6) & (time < 0.99e-6)
        if not before.any():
            print(f"plot_pulses.py: {path} has no baseline before 1 us", file=sys.stderr)
            return 1
        axes.plot(time * 1e6, (out - out[before].mean()) * 1e3, label=f"{charge * 1e15:.1f} fC")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT above baseline (mV)")
    axes.set_title(argv[3], fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
