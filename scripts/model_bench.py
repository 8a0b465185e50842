#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model parameters from block runs, model against transistors
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19

# charge, detector and load, as in benches/pulse.sp
CDET       = 5e-12
CLOAD      = 2e-12
CHARGE     = 1e-15
T_CHARGE   = 1e-6
WIDTH      = 20e-9
EDGE       = 1e-9
T_CENTROID = T_CHARGE + WIDTH / 2
MIN_HEIGHT = 1e-6

# fit bands in Hz
FEEDBACK_BAND      = (1e3, 3e6)
AMPLIFIER_LOW_BAND = (1e3, 3e3)
AMPLIFIER_GBW_BAND = (30e3, 1e6)
STAGE_BAND         = (10e3, 1.5e6)
FOLLOWER_BAND      = (1e3, 100e3)
NOISE_BAND         = (1e3, 10e6)

# search grids
TRANSCONDUCTOR_POLES = np.geomspace(1e-10, 1e-5, 700)
STEP_TAU_RATIOS      = np.geomspace(0.5, 2.0, 141)
STEP_GRID            = 1e-9

# bias start-up
T_PD_FALL    = 1e-6
T_BIAS_END   = 12e-6
SETTLE_SHARE = 0.01

RUN_SECONDS = 900

MODEL_NAME = "decayshaper_card"
MODEL_PARAMETERS = (
    "vdd", "vin_dc", "cf", "tau_f", "cin", "a0", "tau_a",
    "k_d", "tau_d", "tau_dp", "k_1", "tau_1", "tau_1p", "k_2", "tau_2", "tau_2p", "k_fol", "vout_base",
    "en_white", "kf_flicker", "i_shot", "tau_b",
)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def read_table(path, names, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path.name} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path.name} holds a word that is not a number") from None
    if rows.ndim != 2 or rows.shape[0] < least_rows or rows.shape[1] != len(header):
        raise BenchError(f"{path.name} has {len(lines) - 1} rows of the wrong shape")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def read_levels(path, names):
    """name value lines, as the decks echo them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    levels = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            continue
        try:
            levels[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path.name}: {words[0]} is not a number") from None
    for name in names:
        if name not in levels or not math.isfinite(levels[name]):
            raise BenchError(f"{path.name} gives no {name}")
    return levels


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def band(freq, limits, least=4):
    chosen = (freq >= limits[0]) & (freq <= limits[1])
    if np.count_nonzero(chosen) < least:
        raise BenchError(f"fewer than {least} points from {limits[0]:g} to {limits[1]:g} Hz")
    return chosen


def solve(columns, target):
    """Least squares of real columns, with every row of equal weight."""
    matrix = np.column_stack(columns)
    norms = np.linalg.norm(matrix, axis=0)
    if not np.all(norms > 0):
        raise BenchError("the fit is singular")
    solution, _, rank, _ = np.linalg.lstsq(matrix / norms, target, rcond=None)
    if rank < matrix.shape[1] or not np.all(np.isfinite(solution)):
        raise BenchError("the fit is singular")
    return solution / norms


# ------------------------------------------------------------------------------
# Fits of the block runs
# ------------------------------------------------------------------------------

def fit_feedback(freq, v_in, v_csa, cdet):
    """(cf, tau_f, cin) from the node equation at the CSA input.

    A unit AC current leaves the input through the bench's source, so
    1 + jw C_in V_in + (g + jw C_f)(V_in - V_csa) = 0 at every frequency.
    """
    omega = 2 * math.pi * freq
    across = v_in - v_csa
    columns = [1j * omega * v_in, across, 1j * omega * across]

    # each row is scaled to a unit right-hand side, so every frequency weighs alike
    rows = [np.concatenate([column.real, column.imag]) for column in columns]
    target = np.concatenate([-np.ones_like(freq), np.zeros_like(freq)])
    c_input, conductance, cf = solve(rows, target)
    if cf <= 0 or conductance <= 0:
        raise BenchError(f"the feedback fit gives Cf {cf:g} F and g {conductance:g} S")
    return {"cf": cf, "tau_f": cf / conductance, "cin": max(c_input - cdet, 0.0)}


def fit_amplifier(freq, v_in, v_csa, low_band, gbw_band):
    """(a0, tau_a) of A = V_csa / V_in = -a0 / (1 + jw tau_a).

    a0 is the mean gain in low_band, and the gain-bandwidth product is the
    mean of |A| f in gbw_band, where the pole dominates.
    """
    gain = -v_csa / v_in
    low = band(freq, low_band, least=2)
    middle = band(freq, gbw_band)
    if np.mean(gain[low].real) <= 0:
        raise BenchError("the amplifier does not invert")
    a0 = float(np.mean(np.abs(gain[low])))
    gbw = float(np.mean(np.abs(gain[middle]) * freq[middle]))
    if not gbw > 0 or np.abs(gain[middle][-1]) > a0 / 10:
        raise BenchError("the amplifier's pole is not below its gain-bandwidth band")
    return {"a0": a0, "tau_a": a0 / (2 * math.pi * gbw)}


def fit_differentiator(freq, response):
    """(k, tau, tau_p) of k s tau / (1 + s tau + s^2 tau tau_p).

    1/H = 1/(k tau s) + 1/k + s tau_p/k is linear in three real unknowns. The
    gain keeps its sign, so an inverting stage gives a negative k.
    """
    omega = 2 * math.pi * freq
    inverse = 1 / response
    scale = np.abs(inverse)
    zero = np.zeros_like(freq)
    rows = [np.concatenate([zero, -1 / omega / scale]),
            np.concatenate([1 / scale, zero]),
            np.concatenate([zero, omega / scale])]
    low, middle, high = solve(rows, np.concatenate([inverse.real / scale, inverse.imag / scale]))
    if low == 0 or middle == 0:
        raise BenchError("the differentiator has no gain")
    gain, tau, tau_p = 1 / middle, middle / low, high / middle
    if not tau > 0 or tau_p < 0:
        raise BenchError(f"the differentiator gives time constants of {tau:g} and {tau_p:g} s")
    return gain, tau, tau_p


def integrator_shape(tau, tau_p):
    """numerator and denominator of 1 / (1 + s tau (1 + s tau_p)^2)"""
    return [1], [1, tau, 2 * tau * tau_p, tau * tau_p ** 2]


def fit_integrator(freq, response, poles=TRANSCONDUCTOR_POLES):
    """(k, tau, tau_p) of k / (1 + s tau (1 + s tau_p)^2).

    For each tau_p of the grid, 1/H = 1/k + (tau/k) s (1 + s tau_p)^2 is linear
    in two unknowns, and the tau_p of least relative error is kept.
    """
    s = 2j * math.pi * freq
    inverse = 1 / response
    scale = np.abs(inverse)
    target = np.concatenate([inverse.real / scale, inverse.imag / scale])
    constant = np.concatenate([1 / scale, np.zeros_like(freq)])
    best = None
    for tau_p in poles:
        shape = s * (1 + s * tau_p) ** 2
        rows = [constant, np.concatenate([shape.real / scale, shape.imag / scale])]
        solution = solve(rows, target)
        error = float(np.sum((np.column_stack(rows) @ solution - target) ** 2))
        if best is None or error < best[0]:
            best = (error, tau_p, solution)
    _, tau_p, (reciprocal, slope) = best
    if reciprocal == 0:
        raise BenchError("the integrator has no gain")
    tau = slope / reciprocal
    if not tau > 0:
        raise BenchError(f"the integrator gives a time constant of {tau:g} s")
    if tau_p in (poles[0], poles[-1]):
        raise BenchError(f"the integrator's inner pole {tau_p:g} s lies at the end of the grid")
    return 1 / reciprocal, tau, tau_p


def filter_response(time, signal, numerator, denominator, step=STEP_GRID):
    """Response of numerator(s)/denominator(s) to a signal, on a grid of step s.

    Coefficients are in rising powers of s, and the state equations are
    integrated with the trapezoidal rule from rest.
    """
    order = len(denominator) - 1
    if order < 1 or len(numerator) > order + 1 or denominator[-1] == 0:
        raise ValueError("the transfer function is not proper")
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)

    # controllable canonical form
    lead = denominator[-1]
    den = np.asarray(denominator, float) / lead
    num = np.zeros(order + 1)
    num[:len(numerator)] = np.asarray(numerator, float) / lead
    direct = num[order]
    system = np.zeros((order, order))
    system[:-1, 1:] = np.eye(order - 1)
    system[-1, :] = -den[:order]
    drive = np.zeros(order)
    drive[-1] = 1.0
    readout = num[:order] - direct * den[:order]

    identity = np.eye(order)
    implicit = np.linalg.inv(identity - system * step / 2)
    forward = implicit @ (identity + system * step / 2)
    push = implicit @ drive * step / 2
    state = np.zeros(order)
    response = np.empty_like(values)
    response[0] = direct * values[0]
    for index in range(1, len(values)):
        state = forward @ state + push * (values[index - 1] + values[index])
        response[index] = readout @ state + direct * values[index]
    return grid, values, response


def step_deviations(time, stage_in, stage_out, t_charge=T_CHARGE):
    """Both records from 0.5 us before the charge, as deviations from their mean there."""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise BenchError("the step record is too short or out of order")
    before = (time >= t_charge - 0.5e-6) & (time < t_charge)
    if np.count_nonzero(before) < 3 or time[-1] < t_charge + 1e-6:
        raise BenchError("the step record does not span the charge")
    start = time >= t_charge - 0.5e-6
    return (time[start], stage_in[start] - np.mean(stage_in[before]),
            stage_out[start] - np.mean(stage_out[before]))


def fit_step_gain(time, stage_in, stage_out, numerator, denominator, t_charge=T_CHARGE):
    """(k, squared error) of k H(s) mapping the stage's input step onto its output.

    The gain is the stage's effective gain at the amplitude of the run.
    """
    window, deviation_in, deviation_out = step_deviations(time, stage_in, stage_out, t_charge)
    grid, _, response = filter_response(window, deviation_in, numerator, denominator)
    target = np.interp(grid, window, deviation_out)
    power = float(np.dot(response, response))
    if not power > 0:
        raise BenchError("the stage's input does not move in the step")
    gain = float(np.dot(response, target) / power)
    return gain, float(np.sum((target - gain * response) ** 2))


def fit_static_gain(time, stage_in, stage_out, t_charge=T_CHARGE):
    """Gain k of a stage with no dynamics of its own, from its step."""
    window, deviation_in, deviation_out = step_deviations(time, stage_in, stage_out, t_charge)
    power = float(np.dot(deviation_in, deviation_in))
    if not power > 0:
        raise BenchError("the stage's input does not move in the step")
    return float(np.dot(deviation_in, deviation_out) / power)


def fit_step_stage(time, stage_in, stage_out, shape, tau, ratios=STEP_TAU_RATIOS):
    """(k, tau) of k H(s, tau) that best maps the step, tau searched about its AC value.

    shape(tau) gives the numerator and denominator of H.
    """
    best = None
    for ratio in ratios:
        gain, error = fit_step_gain(time, stage_in, stage_out, *shape(tau * ratio))
        if best is None or error < best[0]:
            best = (error, gain, tau * ratio, ratio)
    _, gain, fitted, ratio = best
    if ratio in (ratios[0], ratios[-1]):
        raise BenchError(f"the step gives a time constant {ratio:.2f} times the AC one, at the end of the search")
    return gain, fitted


def fit_noise(freq, density, c_total):
    """(en_white, kf_flicker, i_shot) from the input-referred current noise.

    S_i(f) = 2 q I + (2 pi f C_total)^2 (en^2 + Kf / f), fitted to relative
    error. A negative flicker or shot term is dropped and the rest fitted again.
    """
    if c_total <= 0:
        raise BenchError("the input capacitance is not positive")
    power = density ** 2
    if np.any(power <= 0):
        raise BenchError("the noise spectrum holds a zero")
    terms = {"shot": np.ones_like(freq), "white": freq ** 2, "flicker": freq}
    kept = list(terms)
    while True:
        solution = solve([terms[name] / power for name in kept], np.ones_like(freq))
        values = dict(zip(kept, solution))
        negative = [name for name in kept if values[name] < 0 and name != "white"]
        if not negative:
            break
        kept.remove(negative[0])
    if values["white"] <= 0:
        raise BenchError("the input noise does not rise with frequency")
    scale = (2 * math.pi * c_total) ** 2
    return {
        "en_white": math.sqrt(values["white"] / scale),
        "kf_flicker": values.get("flicker", 0.0) / scale,
        "i_shot": values.get("shot", 0.0) / (2 * ELECTRON),
    }


def settle_time(time, signal, start, share=SETTLE_SHARE):
    """Time from start until the signal stays within share of its final value."""
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise BenchError("the start-up record is too short or out of order")
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    final = float(np.mean(signal[tail]))
    if final == 0:
        raise BenchError("the bias output ends at zero")
    error = np.abs(signal / final - 1)
    if np.max(error[tail]) > share / 10:
        raise BenchError("the bias output has not settled by the end of its record")
    outside = np.nonzero((error > share) & (time >= start))[0]
    if len(outside) == 0:
        raise BenchError("the bias output never moves after power-down is released")
    last = outside[-1]
    if last + 1 >= len(time):
        raise BenchError("the bias output settles only at the end of its record")

    # interpolate the crossing back into the record
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - share) / (e0 - e1)
    return crossing - start


# ------------------------------------------------------------------------------
# Pulse figures
# ------------------------------------------------------------------------------

def pulse_peak(time, signal, t_charge=T_CHARGE, t_centroid=T_CENTROID):
    """(height in V above the baseline before the charge, peak time from the centroid)."""
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise BenchError("the pulse record is too short or out of order")
    before = (time >= t_charge - 0.5e-6) & (time <= t_charge - 0.01e-6)
    after = time >= t_charge
    if time[0] > t_charge - 0.5e-6 or np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise BenchError("the pulse record does not span the charge")
    base = np.trapezoid(signal[before], time[before]) / (time[before][-1] - time[before][0])
    index = np.argmax(np.where(after, signal, -np.inf))
    height = signal[index] - base
    if not height > MIN_HEIGHT or index == np.argmax(after):
        raise BenchError(f"the pulse does not rise above its baseline ({height * 1e3:.3g} mV)")
    if index == len(time) - 1:
        raise BenchError("the pulse is still rising at the end of its record")
    return height, time[index] - t_centroid


def peak_error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise BenchError("a peak is not positive")
    return 100 * abs(model - transistor) / transistor


def enc_electrons(output_noise, height, charge=CHARGE):
    if not height > 0 or not output_noise > 0:
        raise BenchError("the noise or the pulse is not positive")
    return output_noise / height * charge / ELECTRON


def model_card(parameters, name=MODEL_NAME):
    missing = [key for key in MODEL_PARAMETERS if key not in parameters]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f".model {name} decayshaper_model"]
    for key in MODEL_PARAMETERS:
        value = parameters[key]
        if not math.isfinite(value):
            raise BenchError(f"{key} is not finite")
        lines.append(f"+ {key:<11} = {value:.8e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def channel_deck(title, header, netlist, root, pdk, control):
    return f"""{title}
.include {header}
.include {netlist}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/circuits/decayshaper_analog.spice

.param cdet={CDET:g} charge={CHARGE:g} t_charge={T_CHARGE:g} edge={EDGE:g} width={WIDTH:g}

* supply and control pins through kit buffers
vsupply  vdd  0 {{vdd}}
vlow     low  0 0
xbuf_pd  pd   low vdd 0 sg13g2_buf_1
xbuf_sr  srst low vdd 0 sg13g2_buf_1

* detector and load
cdet   in 0 {{cdet}}
idet   in 0 dc 0 ac 1 pulse(0 {{charge/width}} {{t_charge}} {{edge}} {{edge}} {{width-edge}} 1)
xdut   in out pd srst vdd 0 decayshaper_analog
cload  out 0 {CLOAD:g}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc

.end
"""


BLOCKS_CONTROL = """\
* rest levels
op
let in_dc = v(in)
let csa_dc = v(xdut.csa_out)
let out_dc = v(out)
echo "in_dc $&in_dc" > levels.txt
echo "csa_dc $&csa_dc" >> levels.txt
echo "out_dc $&out_dc" >> levels.txt

* noise at the CSA input
noise v(xdut.csa_out) idet dec 20 1k 30meg
setplot noise1
wrdata blocks_noise.txt inoise_spectrum

* transfer of every stage
save in out xdut.csa_out xdut.xshaper.diff xdut.xshaper.int1 xdut.shaper_out
ac dec 20 1k 30meg
let in_re = real(v(in))
let in_im = imag(v(in))
let csa_re = real(v(xdut.csa_out))
let csa_im = imag(v(xdut.csa_out))
let diff_re = real(v(xdut.xshaper.diff))
let diff_im = imag(v(xdut.xshaper.diff))
let int1_re = real(v(xdut.xshaper.int1))
let int1_im = imag(v(xdut.xshaper.int1))
let int2_re = real(v(xdut.shaper_out))
let int2_im = imag(v(xdut.shaper_out))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata blocks_ac.txt in_re in_im csa_re csa_im diff_re diff_im int1_re int1_im int2_re int2_im out_re out_im
"""

PULSE_CONTROL = """\
save out
tran 2n 3.6u
wrdata channel_pulse.txt v(out)"""


def bias_deck(title, header, netlist, pdk):
    return f"""{title}
.include {header}
.include {netlist}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PD falls at {T_PD_FALL * 1e6:g} us through a kit buffer
vsupply vdd   0     {{vdd}}
vpdin   pdin  0     pwl(0 {{vdd}} {T_PD_FALL:g} {{vdd}} {T_PD_FALL + 1e-9:g} 0)
vrstsrc rsts  0     0.6
xbuffer pd pdin vdd 0 sg13g2_buf_1
xbias   pd icsan icsap irst irstb ish isf vref vdd 0 bias

* stand-in loads, the input devices of the blocks
vmsh    ish   lsh   0
xlcsan  icsan icsan 0    0    sg13_lv_nmos w=3u  l=1u
xlcsap  icsap icsap vdd  vdd  sg13_lv_pmos w=20u l=2u
xlshc   lsh   lsh   lshu 0    sg13_lv_nmos w=20u l=0.5u
xlsh    lshu  lshu  0    0    sg13_lv_nmos w=20u l=2u
xlsf    isf   isf   0    0    sg13_lv_nmos w=4u  l=1u
xlrst   irst  irst  rsts 0    sg13_lv_nmos w=1u  l=1u
xw_csan icsan 0 cparasitic c=10f
xw_csap icsap 0 cparasitic c=10f
xw_sh   lsh   0 cparasitic c=10f
xw_sf   isf   0 cparasitic c=10f
xw_rst  irst  0 cparasitic c=10f
xw_vref vref  0 cparasitic c=15f

.control
set wr_singlescale
set wr_vecnames
save i(vmsh)
tran 5n {T_BIAS_END:g} 0 10n
let ish = i(vmsh)
wrdata bias_start.txt ish
.endc

.end
"""


def step_source(rest, height, tau_f):
    """PWL of the CSA output for the charge: a ramp over the charge's width, then the reset decay."""
    points = [(0.0, rest), (T_CHARGE, rest)]
    for index in range(1, 41):
        time = T_CHARGE + WIDTH + index * 0.1e-6 - 0.1e-6
        points.append((time, rest + height * math.exp(-(time - T_CHARGE - WIDTH) / tau_f)))
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def shaper_deck(title, header, netlist, pdk, source):
    return f"""{title}
.include {header}
.include {netlist}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and control pins through kit buffers
vsupply  vdd  0 {{vdd}}
vlow     low  0 0
xbuf_pd  pd   low vdd 0 sg13g2_buf_1
xbuf_sr  srst low vdd 0 sg13g2_buf_1

* shaper and follower on their own reference, stepped as the CSA output
vstep     csa_out 0 {source}
xbias     pd icsan icsap irst irstb ish isf vref vdd 0 bias
xshaper   csa_out shaper_out srst ish vref vdd 0 shaper
xfollower shaper_out out isf vdd 0 follower
cload     out 0 {CLOAD:g}

* wire loads as in the channel
xw_shaper_out shaper_out 0 cparasitic c=10f
xw_vref       vref       0 cparasitic c=15f
xw_ish        ish        0 cparasitic c=10f
xw_isf        isf        0 cparasitic c=10f

* stand-in loads of the CSA's bias inputs
vrstsrc rsts  0     0.6
xlcsan  icsan icsan 0    0    sg13_lv_nmos w=3u  l=1u
xlcsap  icsap icsap vdd  vdd  sg13_lv_pmos w=20u l=2u
xlrst   irst  irst  rsts 0    sg13_lv_nmos w=1u  l=1u

.control
set wr_singlescale
set wr_vecnames
save csa_out xshaper.diff xshaper.int1 shaper_out out
tran 2n 3.6u
let csa = v(csa_out)
let diff = v(xshaper.diff)
let int1 = v(xshaper.int1)
let int2 = v(shaper_out)
wrdata shaper_step.txt csa diff int1 int2 v(out)
.endc

.end
"""


def model_deck(title, header):
    return f"""{title}
.include {header}
.include model_card.lib

.param charge={CHARGE:g} t_charge={T_CHARGE:g} edge={EDGE:g} width={WIDTH:g}

vpd    pd   0 0
vsrst  srst 0 0
cdet   in   0 {CDET:g}
idet   in   0 dc 0 ac 1 pulse(0 {{charge/width}} {{t_charge}} {{edge}} {{edge}} {{width-edge}} 1)
nmodel in out pd srst bias 0 {MODEL_NAME}
cload  out  0 {CLOAD:g}

.control
pre_osdi decayshaper.osdi
set wr_singlescale
set wr_vecnames
noise v(out) idet dec 20 1 100meg
setplot noise2
let model_noise = onoise_total
echo "model_noise $&model_noise" > model_noise.txt

save out
tran 1n 4u
wrdata model_pulse.txt v(out)
.endc

.end
"""


def spiceinit(pdk):
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck, outputs):
    log = folder / (Path(deck).stem + ".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck} ran past {RUN_SECONDS} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck} ended with code {result.returncode}, see {log.name}")
    for marker in ("simulation(s) aborted", "Error:", "doAnalyses:", "Timestep too small"):
        if marker.lower() in text.lower():
            raise BenchError(f"{deck}: '{marker}' in {log.name}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck} wrote no {output}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def extract_blocks(folder, vdd):
    """Parameters from the channel's operating point, AC and noise, and the bias start-up.

    The shaper's gains and time constants are the AC ones here, and
    extract_step replaces them.
    """
    levels = read_levels(folder / "levels.txt", ["in_dc", "csa_dc", "out_dc"])
    names = ["in", "csa", "diff", "int1", "int2", "out"]
    table = read_table(folder / "blocks_ac.txt",
                       ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")])
    freq = table["frequency"]
    node = {name: complex_column(table, name) for name in names}

    chosen = band(freq, FEEDBACK_BAND)
    feedback = fit_feedback(freq[chosen], node["in"][chosen], node["csa"][chosen], CDET)
    amplifier = fit_amplifier(freq, node["in"], node["csa"], AMPLIFIER_LOW_BAND, AMPLIFIER_GBW_BAND)

    chosen = band(freq, STAGE_BAND)
    k_d, tau_d, tau_dp = fit_differentiator(freq[chosen], node["diff"][chosen] / node["csa"][chosen])
    k_1, tau_1, tau_1p = fit_integrator(freq[chosen], node["int1"][chosen] / node["diff"][chosen])
    k_2, tau_2, tau_2p = fit_integrator(freq[chosen], node["int2"][chosen] / node["int1"][chosen])
    chosen = band(freq, FOLLOWER_BAND)
    k_fol = float(np.mean((node["out"][chosen] / node["int2"][chosen]).real))

    spectrum = read_table(folder / "blocks_noise.txt", ["frequency", "inoise_spectrum"])
    chosen = band(spectrum["frequency"], NOISE_BAND)
    c_total = CDET + feedback["cin"] + feedback["cf"]
    noise = fit_noise(spectrum["frequency"][chosen], spectrum["inoise_spectrum"][chosen], c_total)

    start = read_table(folder / "bias_start.txt", ["time", "ish"])
    settle = settle_time(start["time"], start["ish"], T_PD_FALL)

    # The fitted Cf already holds the loss to the finite gain, which the
    # model applies again, so it is taken out here.
    cf = feedback["cf"] - c_total / amplifier["a0"]
    if cf <= 0:
        raise BenchError("the amplifier's gain is too low for the fitted Cf")

    parameters = {
        "vdd": vdd, "vin_dc": levels["in_dc"], "cf": cf, "tau_f": feedback["tau_f"],
        "cin": feedback["cin"], "a0": amplifier["a0"], "tau_a": amplifier["tau_a"],
        "k_d": k_d, "tau_d": tau_d, "tau_dp": tau_dp, "k_1": k_1, "tau_1": tau_1, "tau_1p": tau_1p,
        "k_2": k_2, "tau_2": tau_2, "tau_2p": tau_2p,
        "k_fol": k_fol, "vout_base": levels["out_dc"], "tau_b": settle / math.log(1 / SETTLE_SHARE),
    }
    parameters.update(noise)

    # the CSA's step for the charge, which drives the shaper's own run
    csa_step = {"rest": levels["csa_dc"], "height": CHARGE / feedback["cf"], "tau_f": feedback["tau_f"]}
    return parameters, csa_step


def extract_step(folder, parameters):
    """Gains and time constants of the shaper stages for the CSA's 1 fC step."""
    step = read_table(folder / "shaper_step.txt", ["time", "csa", "diff", "int1", "int2", "v(out)"], least_rows=10)
    tau_dp, tau_1p, tau_2p = parameters["tau_dp"], parameters["tau_1p"], parameters["tau_2p"]
    fitted = dict(parameters)
    fitted["k_d"], fitted["tau_d"] = fit_step_stage(
        step["time"], step["csa"], step["diff"],
        lambda tau: ([0, tau], [1, tau, tau * tau_dp]), parameters["tau_d"])
    fitted["k_1"], fitted["tau_1"] = fit_step_stage(
        step["time"], step["diff"], step["int1"],
        lambda tau: integrator_shape(tau, tau_1p), parameters["tau_1"])
    fitted["k_2"], fitted["tau_2"] = fit_step_stage(
        step["time"], step["int1"], step["int2"],
        lambda tau: integrator_shape(tau, tau_2p), parameters["tau_2"])
    fitted["k_fol"] = fit_static_gain(step["time"], step["int2"], step["v(out)"])
    return fitted


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"model_bench.py: no usable {error} in the environment", file=sys.stderr)
        return 2
    root = Path.cwd().resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = root / "build/model/decayshaper.osdi"

    try:
        if not osdi.is_file():
            raise BenchError(f"{osdi} is not built (make model)")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(pdk))
        shutil.copyfile(osdi, folder / "decayshaper.osdi")

        # block runs
        (folder / "blocks.sp").write_text(channel_deck(
            f"model bench blocks, {corner}", header, netlist, root, pdk, BLOCKS_CONTROL))
        run_ngspice(folder, "blocks.sp", ["levels.txt", "blocks_ac.txt", "blocks_noise.txt"])
        (folder / "bias_start.sp").write_text(bias_deck(
            f"model bench reference start-up, {corner}", header, netlist, pdk))
        run_ngspice(folder, "bias_start.sp", ["bias_start.txt"])
        small_signal, csa_step = extract_blocks(folder, vdd)
        (folder / "shaper_step.sp").write_text(shaper_deck(
            f"model bench shaper step, {corner}", header, netlist, pdk, step_source(**csa_step)))
        run_ngspice(folder, "shaper_step.sp", ["shaper_step.txt"])
        parameters = extract_step(folder, small_signal)
        (folder / "model_card.lib").write_text(model_card(parameters))

        # transistors and model on the same charge
        (folder / "channel_pulse.sp").write_text(channel_deck(
            f"model bench transistor pulse, {corner}", header, netlist, root, pdk, PULSE_CONTROL))
        run_ngspice(folder, "channel_pulse.sp", ["channel_pulse.txt"])
        (folder / "model_pulse.sp").write_text(model_deck(f"model bench model pulse, {corner}", header))
        run_ngspice(folder, "model_pulse.sp", ["model_pulse.txt", "model_noise.txt"])

        channel = read_table(folder / "channel_pulse.txt", ["time", "v(out)"], least_rows=10)
        model = read_table(folder / "model_pulse.txt", ["time", "v(out)"], least_rows=10)
        transistor_height, transistor_time = pulse_peak(channel["time"], channel["v(out)"])
        model_height, model_time = pulse_peak(model["time"], model["v(out)"])
        noise = read_levels(folder / "model_noise.txt", ["model_noise"])["model_noise"]
        figures = {
            "peak_error_pct": peak_error_pct(model_height, transistor_height),
            "gain_mv_fc": model_height * 1e3 / (CHARGE * 1e15),
            "peak_time_us": model_time * 1e6,
            "transistor_gain_mv_fc": transistor_height * 1e3 / (CHARGE * 1e15),
            "transistor_peak_time_us": transistor_time * 1e6,
            "model_enc_e": enc_electrons(noise, model_height),
            "model_cf_ff": parameters["cf"] * 1e15,
            "model_tau_f_us": parameters["tau_f"] * 1e6,
            "model_cin_pf": parameters["cin"] * 1e12,
            "model_a0_db": 20 * math.log10(parameters["a0"]),
            "model_gbw_mhz": parameters["a0"] / (2 * math.pi * parameters["tau_a"]) * 1e-6,
            "model_k_d": parameters["k_d"],
            "model_k_d_ac": small_signal["k_d"],
            "model_tau_d_us": parameters["tau_d"] * 1e6,
            "model_tau_d_ac_us": small_signal["tau_d"] * 1e6,
            "model_tau_dp_us": parameters["tau_dp"] * 1e6,
            "model_k_1": parameters["k_1"],
            "model_k_1_ac": small_signal["k_1"],
            "model_tau_1_us": parameters["tau_1"] * 1e6,
            "model_tau_1_ac_us": small_signal["tau_1"] * 1e6,
            "model_tau_1p_us": parameters["tau_1p"] * 1e6,
            "model_k_2": parameters["k_2"],
            "model_k_2_ac": small_signal["k_2"],
            "model_tau_2_us": parameters["tau_2"] * 1e6,
            "model_tau_2_ac_us": small_signal["tau_2"] * 1e6,
            "model_tau_2p_us": parameters["tau_2p"] * 1e6,
            "model_k_fol": parameters["k_fol"],
            "model_k_fol_ac": small_signal["k_fol"],
            "model_vout_base_v": parameters["vout_base"],
            "model_en_white_nv": parameters["en_white"] * 1e9,
            "model_en_1khz_nv": math.sqrt(parameters["kf_flicker"] / 1e3 + parameters["en_white"] ** 2) * 1e9,
            "model_i_shot_pa": parameters["i_shot"] * 1e12,
            "model_tau_b_us": parameters["tau_b"] * 1e6,
        }
    except BenchError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
