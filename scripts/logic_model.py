#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_model.py  wake-up checks of the sequencer around the channel model
# ------------------------------------------------------------------------------
"""Reads the waveforms of benches/logic_model.sp and checks every PD cycle.

Prints each failed check as a FAIL line with its time, the worst figures,
and failures = N. Exits non-zero when the waveforms cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ("time", "pd", "srst", "ready", "bias_quiet", "out_quiet", "out_probe", "out_awake", "out_reference")

BASELINE_LIMIT_V = 2e-3
GAIN_LIMIT = 0.02
BIAS_LIMIT = 1e-3
BIAS_SETTLE_LIMIT_S = 2e-6
EDGE_LIMIT_S = 50e-9
PULSE_WINDOW_S = 5e-6
LEAST_PULSE_V = 10e-3


class LogicDataError(ValueError):
    pass


@dataclass
class Result:
    failures: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def fail(self, time, text):
        self.failures.append((time, text))

    def worst(self, name, value):
        if name not in self.figures or value > self.figures[name]:
            self.figures[name] = value


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of a wrdata file with one time scale and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise LogicDataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LogicDataError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise LogicDataError(f"{path} lacks the columns {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise LogicDataError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        for name, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise LogicDataError(f"{path}:{number}: not a number: {word!r}") from None
            if not math.isfinite(value):
                raise LogicDataError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise LogicDataError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise LogicDataError(f"{path}: time does not rise from row to row")
    return {name: columns[name] for name in COLUMNS}


def crossings(time, values, level):
    """(time, +1 for rising or -1 for falling) where values cross level."""
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        at = time[index - 1] + share * (time[index] - time[index - 1])
        edges.append((at, 1 if after >= 0 else -1))
    return edges


def value_at(time, values, at):
    if at <= time[0]:
        return values[0]
    if at >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def span(time, start, stop):
    """Indices of the points with start <= time < stop."""
    return [index for index, at in enumerate(time) if start <= at < stop]


def difference(first, second):
    return [a - b for a, b in zip(first, second)]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def microseconds(seconds):
    return f"{seconds * 1e6:.3f} us"


def pd_intervals(data, vdd):
    """PD-high intervals and PD-low cycles as (start, stop) pairs."""
    time = data["time"]
    edges = crossings(time, data["pd"], vdd / 2)
    high, low = [], []
    started = time[0] if data["pd"][0] >= vdd / 2 else None
    fell = None
    for at, direction in edges:
        if direction > 0:
            if fell is not None:
                low.append((fell, at))
                fell = None
            started = at
        else:
            if started is not None:
                high.append((started, at))
                started = None
            fell = at
    if started is not None:
        high.append((started, time[-1]))
    return high, low


def check_held(data, vdd, high, result):
    """SRST high and READY low over every PD-high interval, after the edge."""
    time = data["time"]
    for start, stop in high:
        for index in span(time, start + EDGE_LIMIT_S, stop):
            if data["srst"][index] < vdd / 2:
                result.fail(time[index], "SRST is low while PD is high")
                break
        for index in span(time, start + EDGE_LIMIT_S, stop):
            if data["ready"][index] >= vdd / 2:
                result.fail(time[index], "READY is high while PD is high")
                break


def check_release(data, vdd, cycle, fall, rise, result):
    time = data["time"]
    bias = data["bias_quiet"]

    # bias settling from PD falling
    settled = None
    for index in span(time, fall, rise):
        if abs(bias[index] - 1) > BIAS_LIMIT:
            settled = None
        elif settled is None:
            settled = time[index]
    if settled is None:
        result.fail(fall, f"bias never within {BIAS_LIMIT:.1%} of 1 in cycle {cycle}")
    else:
        result.worst("bias_settle_us", (settled - fall) * 1e6)
        if settled - fall > BIAS_SETTLE_LIMIT_S:
            result.fail(settled, f"bias settled {microseconds(settled - fall)} after PD fell, "
                                 f"later than {microseconds(BIAS_SETTLE_LIMIT_S)} (cycle {cycle})")

    # SRST opening
    opened = [at for at, direction in crossings(time, data["srst"], vdd / 2)
              if direction < 0 and fall < at < rise]
    if not opened:
        result.fail(fall, f"SRST never opened in cycle {cycle}")
        return
    if len(opened) > 1:
        result.fail(opened[1], f"SRST opened {len(opened)} times in cycle {cycle}")
    error = abs(value_at(time, bias, opened[0]) - 1)
    result.worst("bias_error_at_srst_pct", error * 100)
    if error > BIAS_LIMIT:
        result.fail(opened[0], f"SRST opened with the bias {error:.3%} off 1 (cycle {cycle})")


def check_ready(data, vdd, cycle, fall, rise, result):
    time = data["time"]
    rose = [at for at, direction in crossings(time, data["ready"], vdd / 2)
            if direction > 0 and fall < at < rise]
    if not rose:
        result.fail(fall, f"READY never rose in cycle {cycle}")
        return
    if len(rose) > 1:
        result.fail(rose[1], f"READY rose {len(rose)} times in cycle {cycle}")
    ready = rose[0]

    # baseline at READY and until PD rises
    baseline = difference(data["out_quiet"], data["out_reference"])
    error = abs(value_at(time, baseline, ready))
    result.worst("baseline_error_at_ready_mv", error * 1e3)
    if error > BASELINE_LIMIT_V:
        result.fail(ready, f"READY rose with the baseline {error * 1e3:.3f} mV off its settled value (cycle {cycle})")
    indices = span(time, ready, rise)
    if indices:
        worst = max(indices, key=lambda index: abs(baseline[index]))
        result.worst("baseline_error_after_ready_mv", abs(baseline[worst]) * 1e3)
        if abs(baseline[worst]) > BASELINE_LIMIT_V:
            result.fail(time[worst], f"baseline {abs(baseline[worst]) * 1e3:.3f} mV off its settled value "
                                     f"between READY and PD (cycle {cycle})")

    # gain at READY against the awake channel
    indices = span(time, ready, min(ready + PULSE_WINDOW_S, rise))
    if not indices:
        result.fail(ready, f"no points after READY to measure the gain (cycle {cycle})")
        return
    # Each pulse is taken above its own level at READY, because the awake
    # channel still carries the tail of the previous cycle's charges.
    probe = difference(data["out_probe"], data["out_quiet"])
    awake = difference(data["out_awake"], data["out_reference"])
    woken = max(probe[index] for index in indices) - value_at(time, probe, ready)
    awake = max(awake[index] for index in indices) - value_at(time, awake, ready)
    if awake < LEAST_PULSE_V:
        result.fail(ready, f"the awake channel's test pulse is {awake * 1e3:.3f} mV, too small to compare (cycle {cycle})")
        return
    result.figures.setdefault("peak_awake_mv", awake * 1e3)
    error = abs(woken / awake - 1)
    result.worst("gain_error_at_ready_pct", error * 100)
    if error > GAIN_LIMIT:
        result.fail(ready, f"READY rose with the gain {error:.2%} off its settled value "
                           f"({woken * 1e3:.2f} against {awake * 1e3:.2f} mV, cycle {cycle})")


def check_ready_falls(data, vdd, cycle, rise, result):
    time = data["time"]
    if value_at(time, data["ready"], rise) < vdd / 2:
        return
    fell = [at for at, direction in crossings(time, data["ready"], vdd / 2) if direction < 0 and at >= rise]
    delay = fell[0] - rise if fell else math.inf
    result.worst("ready_fall_ns", delay * 1e9)
    if delay > EDGE_LIMIT_S:
        result.fail(rise, f"READY fell {delay * 1e9:.1f} ns after PD rose, later than "
                          f"{EDGE_LIMIT_S * 1e9:.0f} ns (cycle {cycle})")


def check(data, vdd, cycles):
    result = Result()
    high, low = pd_intervals(data, vdd)
    if len(low) != cycles:
        result.fail(data["time"][-1], f"{len(low)} complete PD cycles where {cycles} were expected")
    check_held(data, vdd, high, result)
    for cycle, (fall, rise) in enumerate(low, start=1):
        check_release(data, vdd, cycle, fall, rise, result)
        check_ready(data, vdd, cycle, fall, rise, result)
        check_ready_falls(data, vdd, cycle, rise, result)
    result.failures.sort()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waveforms")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--cycles", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        result = check(read_waveforms(arguments.waveforms), arguments.vdd, arguments.cycles)
    except LogicDataError as error:
        print(f"logic_model.py: {error}", file=sys.stderr)
        return 1
    for at, text in result.failures:
        print(f"FAIL at {at * 1e9:.1f} ns: {text}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"failures = {len(result.failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
