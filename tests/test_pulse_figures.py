# ------------------------------------------------------------------------------
# test_pulse_figures.py  known answers for the pulse figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pulse_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# residuals with zero mean and no slope, so the fit stays at 100 mV/fC exactly
CHARGES = [0.2, 0.4, 0.6, 0.8, 1.0]
RESIDUALS = [1.0, -2.0, 0.0, 2.0, -1.0]
TIMES = [1.01, 1.02, 1.03, 1.04, 0.97]


def points(order=1):
    rows = [(q, 100 * q + r, t) for q, r, t in zip(CHARGES, RESIDUALS, TIMES)]
    return rows[::order]


def write(tmp_path, rows):
    path = tmp_path / "peaks.txt"
    path.write_text("".join(f"{q * 1e-15:.6e} {v:.6f} {t:.6f}\n" for q, v, t in rows))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_known_line_in_both_orders(order):
    result = pulse_figures.figures(points(order))
    assert result["gain_mv_fc"] == pytest.approx(100.0, rel=1e-9)
    assert result["inl_pct"] == pytest.approx(100 * 2.0 / 99.0, rel=1e-9)
    assert result["peak_time_us"] == pytest.approx(0.97)


def test_half_gain_is_seen():
    rows = [(q, 50 * q, t) for q, t in zip(CHARGES, TIMES)]
    result = pulse_figures.figures(rows)
    assert result["gain_mv_fc"] == pytest.approx(50.0)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-9)


def test_inverted_pulse_fails():
    rows = [(q, -100 * q, t) for q, t in zip(CHARGES, TIMES)]
    with pytest.raises(pulse_figures.PulseDataError):
        pulse_figures.figures(rows)


def test_file_round_trip_in_coulombs(tmp_path):
    rows = pulse_figures.read_peaks(write(tmp_path, points()))
    assert [row[0] for row in rows] == pytest.approx(CHARGES)


def test_shipped_case_file():
    result = pulse_figures.figures(pulse_figures.read_peaks(CASES / "pulse_peaks_linear.txt"))
    assert result["gain_mv_fc"] == pytest.approx(100.0, rel=1e-6)
    assert result["inl_pct"] == pytest.approx(100 * 2.0 / 99.0, rel=1e-6)


@pytest.mark.parametrize("text", [
    "1e-16 10.0\n2e-16 20.0 1.0\n3e-16 30.0 1.0\n",
    "1e-16 ten 1.0\n2e-16 20.0 1.0\n3e-16 30.0 1.0\n",
    "1e-16 nan 1.0\n2e-16 20.0 1.0\n3e-16 30.0 1.0\n",
    "1e-16 10.0 1.0\n2e-16 20.0 1.0\n",
    "1e-16 10.0 1.0\n1e-16 20.0 1.0\n3e-16 30.0 1.0\n",
    "",
])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "peaks.txt"
    path.write_text(text)
    with pytest.raises(pulse_figures.PulseDataError):
        pulse_figures.figures(pulse_figures.read_peaks(path))


def test_missing_file_fails(tmp_path, capsys):
    assert pulse_figures.main(["pulse_figures.py", str(tmp_path / "absent.txt")]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    assert pulse_figures.main(["pulse_figures.py", str(write(tmp_path, points()))]) == 0
    out = capsys.readouterr().out
    assert "gain_mv_fc = 100" in out
    assert "peak_time_us = 0.97" in out
