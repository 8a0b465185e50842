# ------------------------------------------------------------------------------
# test_model_records.py  known answers for the model's long records
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_records  # noqa: E402

FITTED = [0.1 * step for step in range(1, 11)]
BEYOND = [1.5, 2.0, 2.5, 4.0, 5.0]


def compressed(charge, gain=100.0, sign=-1):
    """A line up to 1 fC, then (charge - 1)% off it."""
    bend = max(charge - 1, 0) / 100
    return gain * charge * (1 + sign * bend)


def write_peaks(tmp_path, heights, order=1):
    path = tmp_path / "peaks.txt"
    rows = [(charge, heights(charge)) for charge in FITTED + BEYOND][::order]
    path.write_text("".join(f"{charge * 1e-15:.6e} {height:.9f}\n" for charge, height in rows))
    return path


def write_spectrum(tmp_path, rows):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum\n" + "".join(f"{f:.9e} {d:.9e}\n" for f, d in rows))
    return path


def write_table(tmp_path, rows):
    path = tmp_path / "enc.txt"
    path.write_text("".join(f"{c:.6e} {n:.9e} {h:.6f}\n" for c, n, h in rows))
    return path


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_known_departure_in_both_orders(tmp_path, order):
    figures, deviations = model_records.linearity(model_records.read_peaks(write_peaks(tmp_path, compressed, order)))
    assert figures["gain_mv_fc"] == pytest.approx(100.0, rel=1e-9)
    assert figures["inl_to_1fc_pct"] == pytest.approx(0.0, abs=1e-9)
    # -1.5% at 2.5 fC and -3% at 4 fC, so -2% lies a third of the way in log
    assert figures["leaves_2pct_fc"] == pytest.approx(2.5 * 1.6 ** (1 / 3), rel=1e-9)
    assert figures["largest_deviation_pct"] == pytest.approx(4.0, rel=1e-9)
    assert dict(deviations)[4.0] == pytest.approx(-3.0, rel=1e-9)


def test_expansion_leaves_at_the_same_charge(tmp_path):
    figures, deviations = model_records.linearity(
        model_records.read_peaks(write_peaks(tmp_path, lambda q: compressed(q, sign=1))))
    assert figures["leaves_2pct_fc"] == pytest.approx(2.5 * 1.6 ** (1 / 3), rel=1e-9)
    assert dict(deviations)[4.0] == pytest.approx(3.0, rel=1e-9)


def test_half_gain_is_seen(tmp_path):
    figures, _ = model_records.linearity(
        model_records.read_peaks(write_peaks(tmp_path, lambda q: compressed(q, gain=50.0))))
    assert figures["gain_mv_fc"] == pytest.approx(50.0, rel=1e-9)


def test_straight_line_never_leaves(tmp_path):
    figures, _ = model_records.linearity(model_records.read_peaks(write_peaks(tmp_path, lambda q: 100 * q)))
    assert "leaves_2pct_fc" not in figures
    assert figures["largest_charge_fc"] == pytest.approx(5.0)


def test_known_inl_up_to_1fc():
    residuals = [0.0] * 10
    residuals[2], residuals[6] = 1.0, -1.0
    peaks = [(charge, 100 * charge + residual) for charge, residual in zip(FITTED, residuals)]
    figures, _ = model_records.linearity(peaks)
    line = model_records.fit_line(peaks)
    worst = max(abs(v - (line[1] + line[0] * q)) for q, v in peaks)
    assert figures["inl_to_1fc_pct"] == pytest.approx(100 * worst / 100.0, rel=1e-6)
    assert figures["inl_to_1fc_pct"] > 0.9


@pytest.mark.parametrize("text", [
    "",
    "1e-16 10.0 3.0\n",
    "1e-16 ten\n",
    "1e-16 nan\n",
    "1e-16 10\n1e-16 11\n2e-16 20\n3e-16 30\n",
    "1e-16 10\n2e-16 20\n",
    "-1e-16 10\n2e-16 20\n3e-16 30\n",
])
def test_garbled_peaks_fail(tmp_path, text):
    path = tmp_path / "peaks.txt"
    path.write_text(text)
    with pytest.raises(model_records.RecordDataError):
        model_records.linearity(model_records.read_peaks(path))


def test_falling_peaks_fail():
    with pytest.raises(model_records.RecordDataError):
        model_records.linearity([(0.1, 30.0), (0.2, 20.0), (0.3, 10.0)])


# ------------------------------------------------------------------------------
# Noise and ENC
# ------------------------------------------------------------------------------

def log_grid(low, high, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (step / per_decade) for step in range(count + 1)]


def test_white_density_integrates_exactly():
    spectrum = [(f, 10e-9) for f in log_grid(1, 1e6)]
    assert model_records.integrate_density(spectrum) == pytest.approx(1e-16 * (1e6 - 1), rel=1e-9)


def test_flicker_density_integrates_exactly():
    spectrum = [(f, math.sqrt(1e-12 / f)) for f in log_grid(1, 1e6)]
    assert model_records.integrate_density(spectrum) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


def test_rising_density_integrates_exactly():
    spectrum = [(f, 1e-12 * f) for f in log_grid(10, 1e4)]
    assert model_records.integrate_density(spectrum) == pytest.approx(1e-24 * (1e12 - 1e3) / 3, rel=1e-9)


def test_known_enc_at_5pf(tmp_path):
    # 1 mV rms of white noise over 1 Hz to 1 MHz against 100 mV per fC
    density = 1e-3 / math.sqrt(1e6 - 1)
    spectrum = model_records.read_spectrum(write_spectrum(tmp_path, [(f, density) for f in log_grid(1, 1e6)]))
    table = model_records.read_enc_table(write_table(tmp_path, [(2e-12, 0.5e-3, 100.0), (5e-12, 1e-3, 100.0)]))
    figures = model_records.noise(spectrum, table)
    assert figures["enc_e"] == pytest.approx(1e-2 * model_records.ELECTRONS_PER_FC, rel=1e-6)
    assert figures["enc_e"] == pytest.approx(62.415, rel=1e-4)
    assert figures["density_1khz_nv"] == pytest.approx(density * 1e9, rel=1e-9)


def test_enc_follows_ngspice_total_within_agreement():
    spectrum = [(f, 1e-3 / math.sqrt(1e6 - 1)) for f in log_grid(1, 1e6)]
    figures = model_records.noise(spectrum, [(5.0, 1.01e-3, 100.0)])
    assert figures["onoise_uv"] == pytest.approx(1010.0, rel=1e-9)
    assert figures["spectrum_onoise_uv"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["enc_e"] == pytest.approx(1.01e-2 * model_records.ELECTRONS_PER_FC, rel=1e-9)


def test_total_disagreeing_with_spectrum_fails(tmp_path):
    spectrum = [(f, 1e-9) for f in log_grid(1, 1e6)]
    with pytest.raises(model_records.RecordDataError):
        model_records.noise(spectrum, [(5.0, 2e-6, 100.0)])


def test_table_without_5pf_fails():
    spectrum = [(f, 1e-9) for f in log_grid(1, 1e6)]
    with pytest.raises(model_records.RecordDataError):
        model_records.noise(spectrum, [(2.0, 1e-6, 100.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_enc_curve_in_both_orders(tmp_path, order):
    rows = [(2e-12, 1e-3, 100.0), (8e-12, 3e-3, 50.0)][::order]
    curve = model_records.enc_curve(model_records.read_enc_table(write_table(tmp_path, rows)))
    assert [capacitance for capacitance, _ in curve] == pytest.approx([2.0, 8.0])
    assert curve[1][1] == pytest.approx(6 * curve[0][1], rel=1e-9)
    assert curve[0][1] == pytest.approx(62.415, rel=1e-4)


@pytest.mark.parametrize("text", ["", "5e-12 1e-3\n", "5e-12 1e-3 -100\n", "5e-12 x 100\n",
                                  "5e-12 1e-3 100\n5e-12 1e-3 100\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "enc.txt"
    path.write_text(text)
    with pytest.raises(model_records.RecordDataError):
        model_records.read_enc_table(path)


@pytest.mark.parametrize("text", [" frequency onoise_spectrum\n", " frequency onoise_spectrum\n1 1e-9\n",
                                  " frequency onoise_spectrum\n1 1e-9\n10 0\n", "1 1e-9 3\n10 1e-9 3\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(model_records.RecordDataError):
        model_records.read_spectrum(path)


@pytest.mark.parametrize("items", [["5:201"], ["x=1"], ["5=-3"]])
def test_garbled_transistor_points_fail(items):
    with pytest.raises(model_records.RecordDataError):
        model_records.parse_transistor(items)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def test_commands_write_plots(tmp_path, capsys):
    peaks = write_peaks(tmp_path, compressed)
    spectrum = write_spectrum(tmp_path, [(f, 1e-3 / math.sqrt(1e6 - 1)) for f in log_grid(1, 1e6)])
    table = write_table(tmp_path, [(2e-12, 0.5e-3, 100.0), (5e-12, 1e-3, 100.0)])
    assert model_records.main(["linearity", str(peaks), str(tmp_path / "linearity.png")]) == 0
    assert model_records.main(["noise", str(spectrum), str(table), str(tmp_path / "noise.png")]) == 0
    assert model_records.main(["enc", str(table), str(tmp_path / "enc.png"), "--transistor", "5=125"]) == 0
    printed = capsys.readouterr().out
    assert "model_against_transistors_5pf_pct = -50.07" in printed
    for name in ("linearity", "noise", "enc"):
        assert (tmp_path / f"{name}.png").stat().st_size > 1000


def test_missing_input_fails(tmp_path, capsys):
    assert model_records.main(["linearity", str(tmp_path / "absent.txt"), str(tmp_path / "plot.png")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()
