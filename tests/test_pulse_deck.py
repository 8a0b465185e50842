# ------------------------------------------------------------------------------
# test_pulse_deck.py  the pulse bench's measurement on ideal pulses
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pulse_figures  # noqa: E402

DECK = ROOT / "tests" / "cases" / "pulse_known.sp"
MEASURE = ROOT / "benches" / "pulse_measure.inc"


def run(tmp_path, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # own copy of the case, with the measurement by its full path and the parameters last
    text = DECK.read_text().replace("../../benches/pulse_measure.inc", str(MEASURE))
    assert str(MEASURE) in text
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    body, end = text.rsplit(".end", 1)
    (tmp_path / "run.sp").write_text(body + overrides + ".end" + end)

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    errors = [line for line in (done.stdout + done.stderr).split("\n") if "Error" in line and "Error: measure" not in line]
    assert not errors, errors
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {name: float(value) for name, value in values.items()}, tmp_path / "pulse_peaks.txt"


def test_known_pulses(tmp_path):
    values, peaks = run(tmp_path)
    result = pulse_figures.figures(pulse_figures.read_peaks(peaks))
    assert result["gain_mv_fc"] == pytest.approx(80.0, rel=1e-3)
    assert result["inl_pct"] < 0.01
    assert result["peak_time_us"] == pytest.approx(1.00, abs=0.005)
    assert values["tau_f_us"] == pytest.approx(10.0, rel=0.01)
    assert values["out_dc_v"] == pytest.approx(0.3, abs=1e-6)


def test_double_gain_and_longer_tau(tmp_path):
    values, peaks = run(tmp_path, gain_per_fc="160m", tau="0.6u", tau_f="5u")
    result = pulse_figures.figures(pulse_figures.read_peaks(peaks))
    assert result["gain_mv_fc"] == pytest.approx(160.0, rel=1e-3)
    assert result["peak_time_us"] == pytest.approx(1.20, abs=0.005)
    assert values["tau_f_us"] == pytest.approx(5.0, rel=0.01)


def test_slow_decay_at_the_limit(tmp_path):
    values, _ = run(tmp_path, tau_f="20u")
    assert values["tau_f_us"] == pytest.approx(20.0, rel=0.01)


def test_decay_is_timed_from_the_baseline(tmp_path):
    # A baseline of 0.5 V under a step of 4.35 mV: timed against 0 V, the
    # 1/e point would never be reached.
    values, _ = run(tmp_path, csa_level="0.5", tau_f="8u")
    assert values["tau_f_us"] == pytest.approx(8.0, rel=0.01)


def test_negative_step_decays_too(tmp_path):
    values, _ = run(tmp_path, csa_sign=-1, tau_f="12u")
    assert values["tau_f_us"] == pytest.approx(12.0, rel=0.01)


def test_decay_beyond_the_record_prints_nothing(tmp_path):
    values, _ = run(tmp_path, tau_f="100u")
    assert "tau_f_us" not in values


def test_inverted_pulse_fails(tmp_path):
    _, peaks = run(tmp_path, sign=-1)
    with pytest.raises(pulse_figures.PulseDataError):
        pulse_figures.figures(pulse_figures.read_peaks(peaks))


def test_rest_is_flat_without_drift(tmp_path):
    values, _ = run(tmp_path)
    assert values["rest_drift_mv"] < 1e-6


def test_rest_drift_takes_the_larger_node_in_either_order(tmp_path):
    # 1 V/s on the CSA output is 0.1 mV over the 100 us before the charge.
    values, _ = run(tmp_path, drift="1", irst_drift="-2")
    assert values["rest_drift_mv"] == pytest.approx(0.2, rel=0.01)
    values, _ = run(tmp_path, drift="-3", irst_drift="1")
    assert values["rest_drift_mv"] == pytest.approx(0.3, rel=0.01)
