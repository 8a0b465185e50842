#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py  wake-up and pulse plot of the channel bench
# ------------------------------------------------------------------------------
"""Plots channel_wave.txt, which benches/channel.sp writes with wrdata.

Columns come in (time, value) pairs: OUT, the awake reference's OUT, SRST and
the CSA output. The plot is a schematic-level figure and says so.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["OUT", "OUT, awake reference", "SRST", "CSA output"]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_channel.py RUNDIR OUTPUT.png", file=sys.stderr)
        return 2
    source = Path(argv[1]) / "channel_wave.txt"
    if not source.is_file():
        print(f"plot_channel.py: {source} is missing", file=sys.stderr)
        return 1
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        print(f"plot_channel.py: {source} has {data.shape} columns, not {2 * len(NAMES)}", file=sys.stderr)
        return 1
    time = data[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot(time, data[:, 1], label=NAMES[0])
    upper.plot(time, data[:, 3], "--", label=NAMES[1])
    upper.set_ylabel("V")
    upper.legend(loc="upper left")
    upper.set_title(f"Channel wake-up and 1 fC pulse (schematic, {Path(argv[1]).name})")
    lower.plot(time, data[:, 5], label=NAMES[2])
    lower.plot(time, data[:, 7], label=NAMES[3])
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="upper right")
    figure.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
