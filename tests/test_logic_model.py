# ------------------------------------------------------------------------------
# test_logic_model.py  known answers for the model logic checks
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_model  # noqa: E402

VDD = 1.2
STEP = 5e-9
BASE = 0.35


def cycle(fall, **changes):
    values = dict(fall=fall, rise=fall + 12e-6, open=fall + 2e-6, ready=fall + 8e-6, ready_fall=20e-9,
                  tau_bias=0.25e-6, offset=1.5e-3, probe=99e-3, awake=100e-3, bump=0.0, tail=0.0)
    values.update(changes)
    return values


def edge(time, at):
    """0 before at, 1 after, with a 2 ns ramp centred on at."""
    return min(max((time - at) / 2e-9 + 0.5, 0.0), 1.0)


def pulse(delay):
    """Unit CR-RC^2 pulse peaking 1 us after the charge."""
    if delay <= 0:
        return 0.0
    x = delay / 1e-6
    return x * x * math.exp(2 * (1 - x))


def waveforms(cycles, stop):
    data = {name: [] for name in logic_model.COLUMNS}
    for index in range(round(stop / STEP) + 1):
        time = index * STEP
        pd = srst = 1.0
        ready = bias = 0.0
        quiet = awake = reference = BASE
        signal = 0.0
        for item in cycles:
            pd -= edge(time, item["fall"]) - edge(time, item["rise"])
            srst -= edge(time, item["open"]) - edge(time, item["rise"])
            ready += edge(time, item["ready"]) - edge(time, item["rise"] + item["ready_fall"])
            if item["fall"] <= time < item["rise"]:
                bias = 1 - math.exp(-(time - item["fall"]) / item["tau_bias"])
            if item["open"] <= time < item["rise"] + 1e-6:
                quiet += item["offset"] * math.exp(-(time - item["ready"]) / 10e-6)
            if item["ready"] + 3e-6 <= time < item["ready"] + 4e-6:
                quiet += item["bump"]
            signal += item["probe"] * pulse(time - item["ready"])
            awake += item["awake"] * pulse(time - item["ready"])
            if item["fall"] <= time < item["rise"]:
                awake += item["tail"]
        data["time"].append(time)
        data["pd"].append(VDD * pd)
        data["srst"].append(VDD * srst)
        data["ready"].append(VDD * ready)
        data["bias_quiet"].append(bias)
        data["out_quiet"].append(quiet)
        data["out_probe"].append(quiet + signal)
        data["out_awake"].append(awake)
        data["out_reference"].append(reference)
    return data


def run(cycles, count=None):
    stop = cycles[-1]["rise"] + 1e-6
    return logic_model.check(waveforms(cycles, stop), VDD, len(cycles) if count is None else count)


def texts(result):
    return [text for _, text in result.failures]


def write(tmp_path, data, text=None):
    path = tmp_path / "logic_model.txt"
    if text is None:
        rows = [" ".join(logic_model.COLUMNS)]
        for index in range(len(data["time"])):
            rows.append(" ".join(f"{data[name][index]:.9e}" for name in logic_model.COLUMNS))
        text = "\n".join(rows) + "\n"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_cycle_passes_with_known_figures():
    result = run([cycle(2e-6)])
    assert result.failures == []
    assert result.figures["bias_settle_us"] == pytest.approx(0.25 * math.log(1000), abs=0.01)
    assert result.figures["baseline_error_at_ready_mv"] == pytest.approx(1.5, rel=1e-3)
    assert result.figures["gain_error_at_ready_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result.figures["peak_awake_mv"] == pytest.approx(100.0, rel=1e-4)
    assert result.figures["ready_fall_ns"] == pytest.approx(20.0, abs=0.5)


def test_file_round_trip(tmp_path):
    data = waveforms([cycle(2e-6)], 15e-6)
    assert logic_model.main([str(write(tmp_path, data)), "--cycles", "1"]) == 0


def test_slow_bias_fails():
    result = run([cycle(2e-6, tau_bias=0.5e-6)])
    assert any("bias settled 3.45" in text for text in texts(result))
    assert any("SRST opened with the bias" in text for text in texts(result))


def test_half_gain_fails():
    result = run([cycle(2e-6, probe=50e-3)])
    assert texts(result) == [t for t in texts(result) if "gain" in t]
    assert result.figures["gain_error_at_ready_pct"] == pytest.approx(50.0, rel=1e-3)


def test_double_gain_fails():
    result = run([cycle(2e-6, probe=200e-3)])
    assert len(result.failures) == 1
    assert result.figures["gain_error_at_ready_pct"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("tail", [0.5e-3, -0.5e-3])
def test_awake_tail_is_not_gain(tail):
    result = run([cycle(2e-6, tail=tail)])
    assert result.failures == []
    assert result.figures["gain_error_at_ready_pct"] == pytest.approx(1.0, rel=1e-3)


def test_inverted_test_pulse_fails():
    result = run([cycle(2e-6, probe=-100e-3)])
    assert any("gain" in text for text in texts(result))


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_baseline_off_at_ready_fails_with_either_sign(offset):
    result = run([cycle(2e-6, offset=offset)])
    assert any("READY rose with the baseline 3.000 mV" in text for text in texts(result))


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_baseline_within_limit_passes_with_either_sign(offset):
    assert run([cycle(2e-6, offset=offset)]).failures == []


def test_baseline_leaving_after_ready_fails():
    result = run([cycle(2e-6, offset=0.0, bump=2.5e-3)])
    assert len(result.failures) == 1
    at, text = result.failures[0]
    assert "between READY and PD" in text
    assert at == pytest.approx(2e-6 + 11e-6, abs=10e-9)


def test_late_ready_fall_fails():
    result = run([cycle(2e-6, ready_fall=100e-9)])
    assert any("READY fell 100" in text for text in texts(result))
    assert any("READY is high while PD is high" in text for text in texts(result))


def test_srst_opening_early_fails():
    result = run([cycle(2e-6, open=2.1e-6)])
    assert any("SRST opened with the bias" in text for text in texts(result))


def test_ready_rising_before_pd_falls_fails():
    result = run([cycle(2e-6, ready=1.5e-6)])
    assert any("READY never rose" in text for text in texts(result))
    assert any("READY is high while PD is high" in text for text in texts(result))


def test_missing_cycle_fails():
    result = run([cycle(2e-6)], count=3)
    assert any("1 complete PD cycles where 3" in text for text in texts(result))


# ------------------------------------------------------------------------------
# Worst of several cycles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_cycle_in_both_orders(order):
    probes = [99.5e-3, 98.5e-3][::order]
    taus = [0.2e-6, 0.27e-6][::order]
    cycles = [cycle(2e-6, probe=probes[0], tau_bias=taus[0]), cycle(16e-6, probe=probes[1], tau_bias=taus[1])]
    result = run(cycles)
    assert result.failures == []
    assert result.figures["gain_error_at_ready_pct"] == pytest.approx(1.5, rel=1e-3)
    assert result.figures["bias_settle_us"] == pytest.approx(0.27 * math.log(1000), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_failure_named_in_its_own_cycle(order):
    probes = [100e-3, 90e-3][::order]
    cycles = [cycle(2e-6, probe=probes[0]), cycle(16e-6, probe=probes[1])]
    result = run(cycles)
    assert len(result.failures) == 1
    at, text = result.failures[0]
    failing = 1 if order == -1 else 2
    assert f"cycle {failing}" in text
    assert at == pytest.approx(cycles[failing - 1]["ready"], abs=5e-9)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert logic_model.main([str(tmp_path / "absent.txt")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "",
    "time pd srst ready\n0 1 1 0\n1e-9 1 1 0\n",
    " ".join(logic_model.COLUMNS) + "\n0 1 1 0 0 0.35 0.35 0.35 0.35\n",
    " ".join(logic_model.COLUMNS) + "\n0 1 1 0 0 0.35 0.35 0.35 0.35\n1e-9 1 1 0 0 0.35 0.35 0.35\n",
    " ".join(logic_model.COLUMNS) + "\n0 1 1 0 0 0.35 0.35 0.35 0.35\n1e-9 1 1 0 nan 0.35 0.35 0.35 0.35\n",
    " ".join(logic_model.COLUMNS) + "\n0 1 1 0 0 0.35 0.35 0.35 0.35\n1e-9 1 1 0 x 0.35 0.35 0.35 0.35\n",
    " ".join(logic_model.COLUMNS) + "\n1e-9 1 1 0 0 0.35 0.35 0.35 0.35\n0 1 1 0 0 0.35 0.35 0.35 0.35\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = write(tmp_path, None, text)
    with pytest.raises(logic_model.LogicDataError):
        logic_model.read_waveforms(path)
    assert logic_model.main([str(path)]) == 1
