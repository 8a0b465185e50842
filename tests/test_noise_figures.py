# ------------------------------------------------------------------------------
# test_noise_figures.py  known answers for the ENC and shares
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def signal(tmp_path, text="100.0\n"):
    path = tmp_path / "signal.txt"
    path.write_text(text)
    return path


def test_known_enc_and_shares(tmp_path):
    total, devices = noise_figures.read_totals(CASES / "noise_totals.txt")
    assert total == pytest.approx(1.5e-3)
    assert len(devices) == 2
    result = noise_figures.figures(total, devices, noise_figures.read_signal(signal(tmp_path)))
    # 1.5 mV rms against 100 mV per 6241.5 electrons
    assert result["enc_e"] == pytest.approx(93.62, rel=1e-3)
    assert result["share_csa_pct"] == pytest.approx(64.0)
    assert result["share_shaper_pct"] == pytest.approx(36.0)
    assert result["share_xcsa_xamp_xm1_pct"] == pytest.approx(64.0)


def test_file_order_does_not_matter(tmp_path):
    lines = (CASES / "noise_totals.txt").read_text().strip().split("\n")
    reversed_file = tmp_path / "reversed.txt"
    reversed_file.write_text("\n".join(reversed(lines)) + "\n")
    forward = noise_figures.read_totals(CASES / "noise_totals.txt")
    backward = noise_figures.read_totals(reversed_file)
    assert forward == backward


def test_double_signal_halves_enc(tmp_path):
    total, devices = noise_figures.read_totals(CASES / "noise_totals.txt")
    small = noise_figures.figures(total, devices, 100.0)["enc_e"]
    large = noise_figures.figures(total, devices, 200.0)["enc_e"]
    assert small == pytest.approx(2 * large)


@pytest.mark.parametrize("text", [
    "onoise_total_n.xa.nr1 = 1e-3\n",
    "onoise_total = 1e-3\nonoise_total_n.xa.nr1 = 5e-4\n",
    "onoise_total = nan\nonoise_total_n.xa.nr1 = 1e-3\n",
    "onoise_total = 1e-3\nonoise_total_n.xa.nr1 = one\n",
    "onoise_total = 1e-3\n",
    "",
])
def test_garbled_totals_fail(tmp_path, text):
    path = tmp_path / "totals.txt"
    path.write_text(text)
    with pytest.raises(noise_figures.NoiseDataError):
        noise_figures.read_totals(path)


@pytest.mark.parametrize("text", ["", "-100.0\n", "0\n", "abc\n", "1.0 2.0\n"])
def test_garbled_signal_fails(tmp_path, text):
    with pytest.raises(noise_figures.NoiseDataError):
        noise_figures.read_signal(signal(tmp_path, text))


def test_missing_files_fail(tmp_path, capsys):
    assert noise_figures.main(["noise_figures.py", str(tmp_path / "a"), str(tmp_path / "b")]) == 1
    assert "missing" in capsys.readouterr().err
