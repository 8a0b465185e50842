# ------------------------------------------------------------------------------
# test_enc_budget.py  ENC split by noise source
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from enc_budget import budget, input_devices, main  # noqa: E402
from noise_figures import NoiseDataError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "enc_budget"
ELECTRONS_PER_VOLT = 1e-15 / 1.602176634e-19 / 0.1


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "typical"
    shutil.copytree(CASES, folder)
    return folder


def split(folder):
    return budget(folder / "noise_totals.txt", folder / "noise_signal.txt", folder / "cells.spice")


# known answers
def test_input_fingers_found_by_gate():
    assert input_devices(CASES / "cells.spice") == {"x1", "x2"}


def test_groups_known_answer(run):
    result = split(run)
    assert result["input_flicker"] == pytest.approx(2.4e-4 * ELECTRONS_PER_VOLT, rel=1e-6)
    assert result["input_white"] == pytest.approx((9e-8 - 5.76e-8 - 1e-8) ** 0.5 * ELECTRONS_PER_VOLT, rel=1e-6)
    assert result["parallel"] == pytest.approx((1e-8 + 4e-8) ** 0.5 * ELECTRONS_PER_VOLT, rel=1e-6)
    assert result["csa_other"] == pytest.approx(1e-4 * ELECTRONS_PER_VOLT, rel=1e-6)
    assert result["shaper"] == pytest.approx(2e-4 * ELECTRONS_PER_VOLT, rel=1e-6)
    assert result["reference"] == pytest.approx(2e-4 * ELECTRONS_PER_VOLT, rel=1e-6)
    assert result["follower"] == 0
    assert result["total"] == pytest.approx(29.275, rel=1e-3)


def test_groups_add_up_to_total(run):
    result = split(run)
    summed = sum(value ** 2 for group, value in result.items() if group != "total") ** 0.5
    assert summed == pytest.approx(result["total"], rel=1e-6)


def test_signal_scales_inversely(run):
    (run / "noise_signal.txt").write_text("200\n")
    assert split(run)["total"] == pytest.approx(29.275 / 2, rel=1e-3)


# missing or garbled input
def test_missing_cells_fails(run):
    (run / "cells.spice").unlink()
    with pytest.raises(NoiseDataError):
        split(run)


def test_no_input_device_fails(run):
    text = (run / "cells.spice").read_text().replace(" IN FOLD", " GATE FOLD").replace(" IN VDD", " GATE VDD")
    (run / "cells.spice").write_text(text)
    with pytest.raises(NoiseDataError):
        split(run)


def test_garbled_total_fails(run):
    text = (run / "noise_totals.txt").read_text().replace("= 1.0000000000e-04\nonoise_total_n.xdut.xcsa.xfb", "= abc\nonoise_total_n.xdut.xcsa.xfb")
    (run / "noise_totals.txt").write_text(text)
    with pytest.raises(NoiseDataError):
        split(run)


def test_parts_above_total_fail(run):
    text = (run / "noise_totals.txt").read_text().replace("pmos_igs = 1.0000000000e-04", "pmos_igs = 2.5000000000e-04")
    (run / "noise_totals.txt").write_text(text)
    with pytest.raises(NoiseDataError):
        split(run)


def test_main_fails_on_empty_folder(tmp_path, capsys):
    assert main(["enc_budget.py", str(tmp_path)]) == 1
