# ------------------------------------------------------------------------------
# test_recovery_deck.py  the recovery measurement on ideal overloads
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "recovery_known.sp"
MEASURE = ROOT / "benches" / "recovery_measure.inc"
WAITS = (5, 10, 20, 40, 80, 150)


def run(tmp_path, cut=None, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # own copy of the case, with the measurement by its full path and the parameters last
    text = DECK.read_text().replace("../../benches/recovery_measure.inc", str(MEASURE))
    assert str(MEASURE) in text
    if cut:
        assert cut in text
        text = text.replace(cut, "")
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    body, end = text.rsplit(".end", 1)
    (tmp_path / "run.sp").write_text(body + overrides + ".end" + end)

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    output = done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, output, {name: float(value) for name, value in values.items()}


def gain_error_pct(charge_fc, wait_us, drop=0.4, tau_gain_us=20):
    return -100 * drop * (charge_fc / 100) * math.exp(-wait_us / tau_gain_us)


def test_known_returns_and_gains(tmp_path):
    code, output, values = run(tmp_path)
    assert code == 0 and "Error" not in output
    assert values["settled_mv"] == pytest.approx(100, rel=1e-3)

    # 10 and 100 mV per fC back to 2 mV with 0.5 us
    assert values["baseline_recovery_10fc_us"] == pytest.approx(0.5 * math.log(100e-3 / 2e-3), rel=0.01)
    assert values["baseline_recovery_100fc_us"] == pytest.approx(0.5 * math.log(1 / 2e-3), rel=0.01)
    assert abs(values["end_offset_100fc_mv"]) < 1e-3
    for charge in (10, 100):
        for wait in WAITS:
            figure = values[f"gain_error_{charge}fc_{wait}us_pct"]
            assert figure == pytest.approx(gain_error_pct(charge, wait), abs=0.01)


def test_last_return_from_below_counts(tmp_path):
    # Back into the band from above after 2 us, out below it, and back from
    # below when 5 mV decaying with 100 us falls to 2 mV.
    _, _, values = run(tmp_path, under="0.5m")
    assert values["baseline_recovery_10fc_us"] == pytest.approx(100 * math.log(5e-3 / 2e-3), rel=0.01)


def test_record_ending_outside_the_band_gives_no_figure(tmp_path):
    # 100 fC leaves OUT 42.6 mV under its baseline at 160 us.
    _, _, values = run(tmp_path, under="0.5m")
    assert "baseline_recovery_100fc_us" not in values
    assert values["end_offset_100fc_mv"] == pytest.approx(-50 * math.exp(-1.6), rel=0.01)
    assert values["end_offset_10fc_mv"] == pytest.approx(-5 * math.exp(-1.6), rel=0.01)
    assert values["gain_error_100fc_150us_pct"] == pytest.approx(gain_error_pct(100, 150), abs=0.01)


def test_record_ending_above_the_band_gives_no_figure(tmp_path):
    _, _, values = run(tmp_path, tau_back="100u")
    assert "baseline_recovery_10fc_us" not in values
    assert "baseline_recovery_100fc_us" not in values
    assert values["end_offset_10fc_mv"] == pytest.approx(100 * math.exp(-1.6), rel=0.01)


def test_gain_above_the_settled_height_is_positive(tmp_path):
    _, _, values = run(tmp_path, drop=-0.2)
    assert values["gain_error_100fc_10us_pct"] == pytest.approx(gain_error_pct(100, 10, drop=-0.2), abs=0.01)
    assert values["gain_error_100fc_10us_pct"] > 0


def test_missing_output_fails(tmp_path):
    text = DECK.read_text()
    channel = text[text.index("bout"):text.index(".include")]
    code, output, values = run(tmp_path, cut=channel)
    assert "Error" in output or code != 0
    assert not values
