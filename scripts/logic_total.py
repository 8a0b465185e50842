#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_total.py  one failure count from both logic testbenches
# ------------------------------------------------------------------------------
"""Sums the failures of the Icarus testbench and of the model testbench.

Exits non-zero when either log lacks its result or holds it twice.
"""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LogicLogError(ValueError):
    pass


def read_log(path, counts):
    """(FAIL lines, {name: value}) of a log, with each name in counts present once as a whole number."""
    path = Path(path)
    if not path.is_file():
        raise LogicLogError(f"{path} is missing")
    failed, figures = [], {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            failed.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in figures:
            raise LogicLogError(f"{path} prints {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise LogicLogError(f"{path}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise LogicLogError(f"{path}: {name} is {word}")
        figures[name] = value
    for name in counts:
        if name not in figures:
            raise LogicLogError(f"{path} prints no {name}")
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise LogicLogError(f"{path}: {name} is not a count: {figures[name]}")
        figures[name] = int(figures[name])
    return failed, figures


def total(rtl_log, model_log):
    rtl_failed, rtl = read_log(rtl_log, ("failures", "unknown_outputs"))
    model_failed, model = read_log(model_log, ("failures",))
    if len(model_failed) != model["failures"]:
        raise LogicLogError(f"{model_log} lists {len(model_failed)} failed checks but counts {model['failures']}")
    lines = [f"rtl: {line}" for line in rtl_failed] + [f"model: {line}" for line in model_failed]
    figures = {f"model_{name}": value for name, value in model.items() if name != "failures"}
    figures["rtl_failures"] = rtl["failures"]
    figures["model_failures"] = model["failures"]
    figures["unknown_outputs"] = rtl["unknown_outputs"]
    figures["failures"] = rtl["failures"] + model["failures"]
    return lines, figures


def main(argv):
    if len(argv) != 3:
        print("usage: logic_total.py RTL_LOG MODEL_LOG", file=sys.stderr)
        return 2
    try:
        lines, figures = total(argv[1], argv[2])
    except LogicLogError as error:
        print(f"logic_total.py: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
