#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_figures.py  ENC and device shares from a .noise run
# ------------------------------------------------------------------------------
"""Prints the ENC in electrons and each device's share of the output noise.

The totals file is ngspice's noise2 plot printed whole: onoise_total and
onoise_total_DEVICE[_PART] in V rms over the analysis band. The signal file
holds the pulse height in mV for 1 fC. The device totals, squared, must add up
to the total, which shows that no part was read as a device.
"""

import math
import re
import sys
from pathlib import Path

ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19
SHOWN = 8
BLOCKS = ("csa", "shaper", "follower", "bias")
LINE = re.compile(r"^\s*onoise_total(?:_(\S.*?))?\s*=\s*(\S+)\s*$")


class NoiseDataError(ValueError):
    pass


def read_lines(path):
    """[(name or None for the total, rms)] of every onoise_total line, in order."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"{path} is missing")
    lines = []
    for line in path.read_text().split("\n"):
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseDataError(f"{path}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseDataError(f"{path}: bad value in {line.strip()!r}")
        lines.append((match[1], value))
    return lines


def read_totals(path):
    """(total, {device: rms}) from the printed noise2 plot."""
    total, parts = None, {}
    for name, value in read_lines(path):
        if name is None:
            total = value
        else:
            parts[name] = value
    if total is None or total <= 0:
        raise NoiseDataError(f"{path} holds no positive onoise_total")
    devices = {name: value for name, value in parts.items()
               if not any(name != other and (name.startswith(other + "_") or name.startswith(other + " ")) for other in parts)}
    if not devices:
        raise NoiseDataError(f"{path} names no device")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed / total - 1) > 0.01:
        raise NoiseDataError(f"{path}: device totals add up to {summed:.4g} V, not {total:.4g} V")
    return total, devices


def read_signal(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 1:
        raise NoiseDataError(f"{path} should hold one pulse height in mV")
    try:
        height = float(words[0])
    except ValueError:
        raise NoiseDataError(f"{path}: not a number: {words[0]!r}") from None
    if not math.isfinite(height) or height <= 0:
        raise NoiseDataError(f"{path}: the 1 fC pulse must be positive, not {height}")
    return height


def short_name(device):
    """n.xdut.xcsa.xamp.xm1.nsg13_lv_pmos becomes xcsa_xamp_xm1."""
    words = device.split(".")
    if words[0] == "n":
        words = words[1:-1] or words[1:]
    if words and words[0] == "xdut":
        words = words[1:]
    if words and words[0] == "xanalog":
        words = words[1:]
    return re.sub(r"\W", "_", "_".join(words)) or "unnamed"


def block_of(device):
    for block in BLOCKS:
        if re.search(rf"(^|\.)x{block}(\.|$)", device):
            return block
    return "other"


def figures(total, devices, signal_mv):
    """enc_e, then shares in percent of the output noise power."""
    result = {"enc_e": total / (signal_mv * 1e-3) * ELECTRONS_PER_FC, "onoise_uv": total * 1e6}
    power = total ** 2
    blocks = dict.fromkeys((*BLOCKS, "other"), 0.0)
    for device, value in devices.items():
        blocks[block_of(device)] += value ** 2
    for block, part in blocks.items():
        result[f"share_{block}_pct"] = 100 * part / power
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:SHOWN]
    for device, value in ranked:
        result[f"share_{short_name(device)}_pct"] = 100 * value ** 2 / power
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: noise_figures.py TOTALS SIGNAL", file=sys.stderr)
        return 2
    try:
        total, devices = read_totals(argv[1])
        result = figures(total, devices, read_signal(argv[2]))
    except NoiseDataError as error:
        print(f"noise_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
