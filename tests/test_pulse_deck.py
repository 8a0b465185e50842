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

def run(tmp_path, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    arguments = [sys.executable, str(ROOT / "scripts" / "ngrun.py"), str(DECK), "--dir", str(tmp_path)]
    for name, value in params.items():
        arguments += ["--param", f"{name}={value}"]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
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

def test_inverted_pulse_fails(tmp_path):
    _, peaks = run(tmp_path, sign=-1)
    with pytest.raises(pulse_figures.PulseDataError):
        pulse_figures.figures(pulse_figures.read_peaks(peaks))
