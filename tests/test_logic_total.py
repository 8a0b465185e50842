# ------------------------------------------------------------------------------
# test_logic_total.py  known answers for the summed logic failures
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_total  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RTL = CASES / "logic_rtl.log"
MODEL = CASES / "logic_model.log"


def printed(capsys, *logs):
    assert logic_total.main(["logic_total.py", *map(str, logs)]) == 0
    return capsys.readouterr().out.splitlines()


def test_known_sum(capsys):
    lines = printed(capsys, RTL, MODEL)
    assert [line for line in lines if line.startswith("failures = ")] == ["failures = 3"]
    assert "rtl_failures = 2" in lines
    assert "model_failures = 1" in lines
    assert "unknown_outputs = 0" in lines
    assert "model_bias_settle_us = 2.08539" in lines
    assert sum(line.startswith("rtl: FAIL") for line in lines) == 2
    assert sum(line.startswith("model: FAIL") for line in lines) == 1


def test_logs_are_not_interchangeable(tmp_path):
    with pytest.raises(logic_total.LogicLogError):
        logic_total.total(MODEL, RTL)


def test_unequal_counts_in_both_orders(tmp_path):
    rtl = tmp_path / "rtl.log"
    rtl.write_text("failures = 0\nunknown_outputs = 1\n")
    _, figures = logic_total.total(rtl, MODEL)
    assert figures["failures"] == 1
    assert figures["unknown_outputs"] == 1
    model = tmp_path / "model.log"
    model.write_text("failures = 0\n")
    _, figures = logic_total.total(RTL, model)
    assert figures["failures"] == 2


def test_clean_logs_give_zero(tmp_path):
    rtl = tmp_path / "rtl.log"
    rtl.write_text("checks = 96\nfailures = 0\nunknown_outputs = 0\n")
    model = tmp_path / "model.log"
    model.write_text("gain_error_at_ready_pct = 0.3\nfailures = 0\n")
    _, figures = logic_total.total(rtl, model)
    assert figures["failures"] == 0


@pytest.mark.parametrize("text", [
    "",
    "checks = 96\n",
    "failures = 0\n",
    "failures = two\nunknown_outputs = 0\n",
    "failures = 1.5\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = nan\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_garbled_rtl_log_fails(tmp_path, text):
    rtl = tmp_path / "rtl.log"
    rtl.write_text(text)
    with pytest.raises(logic_total.LogicLogError):
        logic_total.total(rtl, MODEL)


@pytest.mark.parametrize("text", ["", "failures = 0\nfailures = 0\n", "failures = 2\nFAIL at 1.0 ns: x\n"])
def test_garbled_model_log_fails(tmp_path, text):
    model = tmp_path / "model.log"
    model.write_text(text)
    with pytest.raises(logic_total.LogicLogError):
        logic_total.total(RTL, model)


def test_missing_log_fails(tmp_path, capsys):
    shutil.copy(RTL, tmp_path / "rtl.log")
    assert logic_total.main(["logic_total.py", str(tmp_path / "rtl.log"), str(tmp_path / "absent.log")]) == 1
    assert "missing" in capsys.readouterr().err
    assert logic_total.main(["logic_total.py", str(tmp_path / "absent.log"), str(MODEL)]) == 1
