#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pulse_figures.py  charge gain, peaking time and INL from peaks
# ------------------------------------------------------------------------------
"""Reads the peaks that benches/pulse.sp writes and prints the pulse figures.

Each line holds a charge in coulombs, the pulse height in mV and the peak time
in us. The gain is the least-squares slope through every point, the INL the
largest distance from that line as a share of the largest pulse, and the
peaking time is the one at the largest charge.
"""

import math
import sys
from pathlib import Path

MIN_POINTS = 3


class PulseDataError(ValueError):
    pass


def read_peaks(path):
    path = Path(path)
    if not path.is_file():
        raise PulseDataError(f"{path} is missing")
    points = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise PulseDataError(f"{path}:{number}: expected charge, height and time, got {line!r}")
        try:
            charge, height, time = (float(word) for word in words)
        except ValueError:
            raise PulseDataError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(map(math.isfinite, (charge, height, time))):
            raise PulseDataError(f"{path}:{number}: not finite: {line!r}")
        points.append((charge * 1e15, height, time))
    return points


def fit_line(points):
    """Least-squares (slope, offset) of (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise PulseDataError("the points of the fit share one charge")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def figures(points):
    """{gain_mv_fc, inl_pct, peak_time_us} of (charge in fC, height in mV, time in us) points."""
    if len(points) < MIN_POINTS:
        raise PulseDataError(f"{len(points)} points, at least {MIN_POINTS} needed for a line")
    charges = [point[0] for point in points]
    if len(set(charges)) != len(charges) or min(charges) <= 0:
        raise PulseDataError("charges must be positive and distinct")
    slope, offset = fit_line([(q, v) for q, v, _ in points])
    largest = max(points, key=lambda point: point[0])
    if largest[1] <= 0:
        raise PulseDataError(f"the pulse at {largest[0]:g} fC is not positive ({largest[1]:g} mV)")
    worst = max(abs(v - (offset + slope * q)) for q, v, _ in points)
    return {"gain_mv_fc": slope, "inl_pct": 100 * worst / largest[1], "peak_time_us": largest[2]}


def main(argv):
    if len(argv) != 2:
        print("usage: pulse_figures.py PEAKS", file=sys.stderr)
        return 2
    try:
        result = figures(read_peaks(argv[1]))
    except PulseDataError as error:
        print(f"pulse_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
