# ------------------------------------------------------------------------------
# test_latch_deck.py  the latch-release measurement on ideal returns
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "latch_known.sp"
MEASURE = ROOT / "benches" / "latch_measure.inc"


def run(tmp_path, drop=None, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # own copy of the case, with the measurement by its full path and the parameters last
    text = DECK.read_text().replace("../../benches/latch_measure.inc", str(MEASURE))
    assert str(MEASURE) in text
    if drop:
        assert drop in text
        text = text.replace(drop, "")
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    body, end = text.rsplit(".end", 1)
    (tmp_path / "run.sp").write_text(body + overrides + ".end" + end)

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    output = done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, output, {name: float(value) for name, value in values.items()}


def settle_us(tau_us, step, bound):
    return tau_us * math.log(abs(step) / bound)


def test_known_returns(tmp_path):
    code, output, values = run(tmp_path)
    assert code == 0 and "Error" not in output and "not available" not in output
    assert values["cg_settle_us"] == pytest.approx(settle_us(1, 0.5, 2e-3), rel=0.01)
    assert values["fold_settle_us"] == pytest.approx(settle_us(2, 0.1, 2e-3), rel=0.01)
    assert values["vr_settle_us"] == pytest.approx(settle_us(0.5, 0.3, 2e-3), rel=0.01)
    assert values["in_settle_us"] == pytest.approx(settle_us(3, 0.02, 1e-3), rel=0.01)
    assert values["loop_settle_us"] == pytest.approx(values["in_settle_us"])
    assert values["out_settle_us"] == pytest.approx(settle_us(50, 0.4, 2e-3), rel=0.01)
    assert values["in_dc_v"] == pytest.approx(0.6)


def test_slowest_node_is_the_loop_figure_in_either_order(tmp_path):
    _, _, values = run(tmp_path, fold_tau="5u")
    assert values["loop_settle_us"] == pytest.approx(settle_us(5, 0.1, 2e-3), rel=0.01)
    assert values["loop_settle_us"] > values["in_settle_us"]

    _, _, values = run(tmp_path, fold_tau="1u", in_tau="6u")
    assert values["loop_settle_us"] == pytest.approx(settle_us(6, 0.02, 1e-3), rel=0.01)
    assert values["loop_settle_us"] > values["fold_settle_us"]


def test_input_is_held_to_one_millivolt(tmp_path):
    # 1.5 mV off: inside a 2 mV bound from the start, but outside 1 mV.
    _, _, values = run(tmp_path, in_step="1.5m")
    assert values["in_settle_us"] == pytest.approx(settle_us(3, 1.5e-3, 1e-3), rel=0.02)


def test_node_outside_at_the_end_gives_no_loop_figure(tmp_path):
    _, _, values = run(tmp_path, vr_tau="1m")
    assert "vr_settle_us" not in values
    assert "loop_settle_us" not in values
    assert "cg_settle_us" in values


def test_output_still_off_at_the_end_gives_no_output_figure(tmp_path):
    _, _, values = run(tmp_path, out_tau="1m")
    assert "out_settle_us" not in values
    assert "loop_settle_us" in values


def test_missing_reference_channel_fails(tmp_path):
    code, output, values = run(tmp_path, drop="xref   ideal_channel active=0\n")
    assert "Error" in output or code != 0
    assert "loop_settle_us" not in values
