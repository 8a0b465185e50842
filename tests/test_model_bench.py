# ------------------------------------------------------------------------------
# test_model_bench.py  known answers for the model bench's fits and figures
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

FREQ = np.geomspace(1e3, 30e6, 90)


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def csa_nodes(cf=230e-15, tau_f=11e-6, cin=1.8e-12, cdet=5e-12, a0=1.2e4, tau_a=4e-6):
    s = 2j * math.pi * FREQ
    gain = -a0 / (1 + s * tau_a)
    feedback = cf / tau_f + s * cf
    # 1 + s C_i V_in + Y_f (V_in - A V_in) = 0
    v_in = -1 / (s * (cdet + cin) + feedback * (1 - gain))
    return v_in, gain * v_in


def cr_rc2(time, tau=0.4e-6, height=0.1, start=1e-6):
    """Unit-peak CR-RC^2 pulse, peak at 2 tau after start."""
    shifted = np.clip(time - start, 0, None) / tau
    return height * (shifted / 2) ** 2 * np.exp(2 - shifted)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = write_table(tmp_path / "ac.txt", ["frequency", "a", "b"], [[1, 2, 3], [4, 5, 6]])
    table = model_bench.read_table(path, ["frequency", "b"])
    assert list(table["b"]) == [3, 6]


@pytest.mark.parametrize("text", ["", "frequency a\n1 2\n", "frequency a\n1 x\n2 3\n",
                                  "frequency a\n1 nan\n2 3\n", "frequency a\n1 2 3\n2 3 4\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_table(path, ["frequency", "a"])


def test_missing_column_and_file_fail(tmp_path):
    path = write_table(tmp_path / "ac.txt", ["frequency", "a"], [[1, 2], [3, 4]])
    with pytest.raises(BenchError):
        model_bench.read_table(path, ["frequency", "b"])
    with pytest.raises(BenchError):
        model_bench.read_table(tmp_path / "none.txt", ["frequency"])


def test_levels(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("in_dc 0.78\nout_dc 0.33\n")
    assert model_bench.read_levels(path, ["in_dc", "out_dc"]) == {"in_dc": 0.78, "out_dc": 0.33}
    path.write_text("in_dc 0.78\n")
    with pytest.raises(BenchError):
        model_bench.read_levels(path, ["in_dc", "out_dc"])
    path.write_text("in_dc 0.78\nout_dc zero\n")
    with pytest.raises(BenchError):
        model_bench.read_levels(path, ["in_dc", "out_dc"])


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_feedback_known_answer():
    v_in, v_csa = csa_nodes()
    result = model_bench.fit_feedback(FREQ, v_in, v_csa, 5e-12)
    assert result["cf"] == pytest.approx(230e-15, rel=1e-6)
    assert result["tau_f"] == pytest.approx(11e-6, rel=1e-6)
    assert result["cin"] == pytest.approx(1.8e-12, rel=1e-4)


def test_feedback_sees_half_cf():
    v_in, v_csa = csa_nodes(cf=115e-15)
    assert model_bench.fit_feedback(FREQ, v_in, v_csa, 5e-12)["cf"] == pytest.approx(115e-15, rel=1e-6)


def test_feedback_with_swapped_nodes_fails():
    v_in, v_csa = csa_nodes()
    with pytest.raises(BenchError):
        model_bench.fit_feedback(FREQ, v_csa, v_in, 5e-12)


def test_amplifier_known_answer():
    # pole at 10 kHz, so the low band reads a0 and the upper band the GBW within 3%
    tau_a = 1 / (2 * math.pi * 10e3)
    v_in, v_csa = csa_nodes(a0=1.2e4, tau_a=tau_a)
    result = model_bench.fit_amplifier(FREQ, v_in, v_csa, (1e3, 3e3), (30e3, 1e6))
    assert result["a0"] == pytest.approx(1.2e4, rel=0.03)
    gbw = result["a0"] / (2 * math.pi * result["tau_a"])
    assert gbw == pytest.approx(1.2e4 * 10e3, rel=0.03)


def test_non_inverting_amplifier_fails():
    v_in, v_csa = csa_nodes()
    with pytest.raises(BenchError):
        model_bench.fit_amplifier(FREQ, v_in, -v_csa, (1e3, 3e3), (30e3, 1e6))


def test_amplifier_without_pole_fails():
    v_in, v_csa = csa_nodes(a0=1.2e4, tau_a=1e-12)
    with pytest.raises(BenchError):
        model_bench.fit_amplifier(FREQ, v_in, v_csa, (1e3, 3e3), (30e3, 1e6))


def test_differentiator_known_answer():
    s = 2j * math.pi * FREQ
    response = -17 * s * 0.35e-6 / (1 + s * 0.35e-6 + s * s * 0.35e-6 * 0.06e-6)
    gain, tau, tau_p = model_bench.fit_differentiator(FREQ, response)
    assert (gain, tau, tau_p) == pytest.approx((-17, 0.35e-6, 0.06e-6), rel=1e-6)


def test_differentiator_as_integrator_fails():
    s = 2j * math.pi * FREQ
    with pytest.raises(BenchError):
        model_bench.fit_differentiator(FREQ, 2.3 / (1 + s * 0.4e-6))


def test_integrator_known_answer_and_sign():
    s = 2j * math.pi * FREQ
    shape = 1 + s * 0.4e-6 * (1 + s * 55e-9) ** 2
    for gain in (2.3, -2.3):
        fitted, tau, tau_p = model_bench.fit_integrator(FREQ, gain / shape)
        assert fitted == pytest.approx(gain, rel=1e-3)
        assert tau == pytest.approx(0.4e-6, rel=0.01)
        assert tau_p == pytest.approx(55e-9, rel=0.02)


def test_integrator_time_constant_doubled():
    s = 2j * math.pi * FREQ
    _, tau, _ = model_bench.fit_integrator(FREQ, 2.3 / (1 + s * 0.8e-6 * (1 + s * 55e-9) ** 2))
    assert tau == pytest.approx(0.8e-6, rel=0.01)


def test_rising_integrator_fails():
    s = 2j * math.pi * FREQ
    with pytest.raises(BenchError):
        model_bench.fit_integrator(FREQ, 2.3 * (1 + s * 0.4e-6))


def test_noise_known_answer():
    c_total = 7e-12
    en, kf, shot = 1.4e-9, 3e-13, 2e-9
    power = 2 * model_bench.ELECTRON * shot + (2 * math.pi * FREQ * c_total) ** 2 * (en ** 2 + kf / FREQ)
    result = model_bench.fit_noise(FREQ, np.sqrt(power), c_total)
    assert result["en_white"] == pytest.approx(en, rel=1e-6)
    assert result["kf_flicker"] == pytest.approx(kf, rel=1e-6)
    assert result["i_shot"] == pytest.approx(shot, rel=1e-6)


def test_noise_without_flicker_keeps_white():
    c_total = 7e-12
    power = 2 * model_bench.ELECTRON * 1e-9 + (2 * math.pi * FREQ * c_total * 1.4e-9) ** 2
    result = model_bench.fit_noise(FREQ, np.sqrt(power), c_total)
    assert result["en_white"] == pytest.approx(1.4e-9, rel=1e-6)
    assert result["kf_flicker"] == pytest.approx(0, abs=1e-20)


def test_flat_noise_fails():
    with pytest.raises(BenchError):
        model_bench.fit_noise(FREQ, np.full_like(FREQ, 1e-14) / np.sqrt(FREQ), 7e-12)


def test_filter_of_a_first_order_lowpass():
    time = np.linspace(0, 3e-6, 3001)
    step = (time >= 1e-6).astype(float)
    grid, _, response = model_bench.filter_response(time, step, [2.0], [1, 0.3e-6])
    expected = 2 * (1 - np.exp(-np.clip(grid - 1e-6, 0, None) / 0.3e-6))
    assert np.max(np.abs(response - expected)) < 0.01


def stage_step(gain, tau, tau_p=55e-9):
    time = np.linspace(0, 3.6e-6, 1801)
    stage_in = 0.2 + 0.05 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.35e-6) * (time >= 1e-6)
    grid, _, response = model_bench.filter_response(time, stage_in - 0.2, *model_bench.integrator_shape(tau, tau_p))
    stage_out = 0.3 + gain * np.interp(time, grid, response)
    return time, stage_in, stage_out


@pytest.mark.parametrize("gain", [2.3, -1.15])
def test_step_gain_and_time_constant(gain):
    time, stage_in, stage_out = stage_step(gain, 0.4e-6)
    fitted, tau = model_bench.fit_step_stage(time, stage_in, stage_out,
                                             lambda t: model_bench.integrator_shape(t, 55e-9), 0.36e-6)
    assert fitted == pytest.approx(gain, rel=0.01)
    assert tau == pytest.approx(0.4e-6, rel=0.015)


def test_step_time_constant_far_off_fails():
    time, stage_in, stage_out = stage_step(2.3, 1.2e-6)
    with pytest.raises(BenchError):
        model_bench.fit_step_stage(time, stage_in, stage_out,
                                   lambda t: model_bench.integrator_shape(t, 55e-9), 0.4e-6)


@pytest.mark.parametrize("gain", [0.86, 0.43])
def test_static_gain(gain):
    time, stage_in, _ = stage_step(1.0, 0.4e-6)
    assert model_bench.fit_static_gain(time, stage_in, 0.3 + gain * (stage_in - 0.2)) == pytest.approx(gain)


def test_step_that_does_not_move_fails():
    time = np.linspace(0, 3.6e-6, 1801)
    with pytest.raises(BenchError):
        model_bench.fit_step_gain(time, np.full_like(time, 0.2), np.full_like(time, 0.3),
                                  *model_bench.integrator_shape(0.4e-6, 55e-9))
    with pytest.raises(BenchError):
        model_bench.fit_static_gain(time, np.full_like(time, 0.2), np.full_like(time, 0.3))


def test_settle_time_known_answer():
    time = np.linspace(0, 12e-6, 2401)
    signal = 1e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.3e-6))
    assert model_bench.settle_time(time, signal, 1e-6) == pytest.approx(0.3e-6 * math.log(100), rel=0.01)


def test_settle_time_with_overshoot():
    time = np.linspace(0, 12e-6, 2401)
    after = np.clip(time - 1e-6, 0, None)
    signal = 1e-6 * (1 + 5 * np.exp(-after / 0.2e-6) * (after > 0))
    assert model_bench.settle_time(time, signal, 1e-6) == pytest.approx(0.2e-6 * math.log(500), rel=0.01)


def test_unsettled_bias_fails():
    time = np.linspace(0, 12e-6, 2401)
    with pytest.raises(BenchError):
        model_bench.settle_time(time, 1e-6 * (1 - np.exp(-time / 5e-6)), 1e-6)


# ------------------------------------------------------------------------------
# Pulse figures
# ------------------------------------------------------------------------------

def test_pulse_known_answer():
    time = np.linspace(0, 4e-6, 4001)
    height, peak_time = model_bench.pulse_peak(time, 0.33 + cr_rc2(time), 1e-6, 1e-6)
    assert height == pytest.approx(0.1, rel=1e-4)
    assert peak_time == pytest.approx(0.8e-6, abs=2e-9)


def test_pulse_of_half_height_and_later_peak():
    time = np.linspace(0, 4e-6, 4001)
    height, peak_time = model_bench.pulse_peak(time, 0.33 + cr_rc2(time, 0.5e-6, 0.05), 1e-6, 1e-6)
    assert height == pytest.approx(0.05, rel=1e-4)
    assert peak_time == pytest.approx(1.0e-6, abs=2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_picks_the_larger_bump_in_both_orders(order):
    time = np.linspace(0, 6e-6, 6001)
    bumps = [cr_rc2(time, 0.2e-6, 0.06, 1.2e-6), cr_rc2(time, 0.2e-6, 0.09, 3.5e-6)]
    if order == -1:
        bumps = [cr_rc2(time, 0.2e-6, 0.09, 1.2e-6), cr_rc2(time, 0.2e-6, 0.06, 3.5e-6)]
    height, peak_time = model_bench.pulse_peak(time, 0.3 + bumps[0] + bumps[1], 1e-6, 1e-6)
    assert height == pytest.approx(0.09, rel=1e-3)
    expected = 2.9e-6 if order == 1 else 0.6e-6
    assert peak_time == pytest.approx(expected, abs=3e-9)


def test_inverted_pulse_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(BenchError):
        model_bench.pulse_peak(time, 0.33 - cr_rc2(time), 1e-6, 1e-6)


def test_pulse_without_baseline_fails():
    time = np.linspace(0.9e-6, 4e-6, 3101)
    with pytest.raises(BenchError):
        model_bench.pulse_peak(time, 0.33 + cr_rc2(time), 1e-6, 1e-6)


def test_peak_error_both_orders():
    assert model_bench.peak_error_pct(0.105, 0.100) == pytest.approx(5.0)
    assert model_bench.peak_error_pct(0.100, 0.105) == pytest.approx(100 * 0.005 / 0.105)
    with pytest.raises(BenchError):
        model_bench.peak_error_pct(0.1, 0.0)


def test_enc():
    # 1 mV of noise on a 100 mV pulse of 1 fC is 62.4 electrons
    assert model_bench.enc_electrons(1e-3, 0.1) == pytest.approx(62.415, rel=1e-4)


def test_model_card_holds_every_parameter():
    parameters = {name: float(index + 1) for index, name in enumerate(model_bench.MODEL_PARAMETERS)}
    card = model_bench.model_card(parameters)
    assert card.startswith(f".model {model_bench.MODEL_NAME} decayshaper_model\n")
    written = {line.split()[1]: float(line.split()[3]) for line in card.splitlines()[1:]}
    assert written == parameters


def test_model_card_with_missing_or_bad_value_fails():
    parameters = {name: 1.0 for name in model_bench.MODEL_PARAMETERS}
    del parameters["cf"]
    with pytest.raises(BenchError):
        model_bench.model_card(parameters)
    parameters["cf"] = float("nan")
    with pytest.raises(BenchError):
        model_bench.model_card(parameters)


def test_step_source_rises_then_decays():
    text = model_bench.step_source(0.78, 4.35e-3, 2e-6)
    assert text.startswith("pwl(") and text.endswith(")")
    words = [float(word) for word in text[4:-1].split()]
    points = list(zip(words[::2], words[1::2]))
    assert points[0] == (0.0, 0.78)
    assert points[1] == (1e-6, 0.78)
    assert points[2] == pytest.approx((1.02e-6, 0.78435))
    value = np.interp(3.02e-6, [p[0] for p in points], [p[1] for p in points])
    assert value - 0.78 == pytest.approx(4.35e-3 / math.e, rel=1e-4)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
