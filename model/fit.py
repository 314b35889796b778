#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

GAINS = (1, 2, 4, 8)
MIN_POINTS = 10

# FIT BANDS
# Both fits start at the bottom of the sweep. A is fitted up to 10 MHz, because at
# ss_bcs_hot the Miller feedforward already lifts |A| above any all-pole shape from
# about 15 MHz. B is fitted up to 3 times the crossover of the measured A B, because
# the input signal couples into INN through the pair's gate capacitance and lifts
# the measured |B| far above 1/G from about 10 MHz.
OPEN_LOOP_TOP_HZ = 10e6

# A sweep that starts above 1 Hz misses ADMO and the first pole (a few hertz), and the
# fit would extrapolate them, so it is refused as cut short.
OPEN_LOOP_BOTTOM_HZ = 1.0
FEEDBACK_SPAN = 3.0

# The input RC has its pole near 5 MHz from the pin and near 3 MHz from the bench
# source, so both responses are fitted up to 20 MHz.
INPUT_TOP_HZ = 20e6
SOURCE_OHM = 10e3

# A fit is rejected when the RMS of the complex log error, log(model / data) with
# the phase unwrapped, exceeds 0.05 (about 5 % in magnitude or 3 deg in phase).
RESIDUAL_LIMIT = 0.05

# Poles and zeros are bounded to 1000 times below and above the fitted band. A
# singularity that the band cannot see then stops at the upper bound instead of
# drifting to an arbitrary frequency.
BOUND_FACTOR = 1e3

# A pair with Q at or below 0.5 is two real poles, which the real form covers.
PAIR_Q_RANGE = (0.5, 20.0)
PAIR_Q_STARTS = (0.7, 2.0, 6.0)

# The fitted closed loop must match the measured one in bandwidth and peaking.
CLOSED_LOOP_LIMIT = 0.03

# LADDER RECORDS
# At gain 2 both first-level halves of one kind are turned on from 1 us for 1 us
# (model/ladder.sp), which shorts top to t4 and t2 to t1: the NMOS halves at VOUT 2.0
# and 2.6 V, where they weaken, the PMOS halves at 2.0 and 1.5 V. A half's strength is
# the share of t4's way to FB taken 30 ns after the mid edge, and its threshold comes
# from the two levels. Gains 4 and 8 give the recovery of t2 and t1, each fitted from
# 50 ns after the release until its deviation falls to 5%.
LADDER_RUNS = ("n2_20", "n2_26", "p2_20", "p2_15", "n4_20", "n8_20")
LADDER_RATIOS = (0.5, 0.25, 0.125)
LADDER_SHORT_S = 1e-6
LADDER_RELEASE_S = 2e-6
LADDER_EDGE_S = 20e-9
LADDER_SETTLE_S = 50e-9
LADDER_PEAK_S = 300e-9
LADDER_PULL_S = 30e-9
LADDER_FLOOR = 0.05

CODE_PATTERNS = ("0000", "0001", "0010", "0011", "0100", "0111",
                 "1000", "1011", "1100", "1101", "1110", "1111")
DC_NAMES = ("dc_vref_v", "dc_vdd_v") + tuple(f"dc_{node}_{polarity}_v"
                                  for polarity in "ab" for node in ("vout", "filtered", "tap"))
FIGURE_NAMES = DC_NAMES + (
    "swing_top_v", "swing_bottom_v", "slew_rise_v_per_us", "slew_fall_v_per_us",
    *(f"code_gain_{pattern}" for pattern in CODE_PATTERNS),
    "chop_kick_ab_v", "chop_kick_ba_v", "chop_low_vout_v", "chop_high_vout_v")
SWING_RANGE_V = (0.0, 1.5)
PACKAGE_SECTIONS = (
    ("OUTPUT RANGE AND SLEW", ("SWING_TOP_V", "SWING_BOTTOM_V", "SLEW_RISE_V_PER_US", "SLEW_FALL_V_PER_US")),
    ("GAIN PINS THAT DO NOT COMPLEMENT", tuple(f"CODE_GAIN_{pattern}" for pattern in CODE_PATTERNS)),
    ("LADDER", ("LADDER_TAU_T4_S", "LADDER_TAU_T2_S", "LADDER_TAU_T1_S", "LADDER_COUPLING",
                "NMOS_SHORT_TAU_S", "NMOS_SHORT_LEVEL_V", "NMOS_THRESHOLD_V",
                "PMOS_SHORT_TAU_S", "PMOS_SHORT_LEVEL_V", "PMOS_THRESHOLD_V")),
    ("CHOPPER", ("OTA_OFFSET_NOMINAL_V", "OTA_RESIDUAL_NOMINAL_V", "BUFFER_OFFSET_NOMINAL_V",
                 "BUFFER_RESIDUAL_NOMINAL_V", "CHOP_KICK_AB_V", "CHOP_KICK_BA_V",
                 "CHOP_LOW_SHIFT_V", "CHOP_HIGH_SHIFT_V")),
)

GainFit = namedtuple("GainFit", "open_params feedback_params ugf margin residual bw_error peak_error")


class FitError(Exception):
    pass


# READING

def read_table(path, columns):
    """The numbers of a wrdata file with so many columns a line, as rows."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: {len(fields)} columns, expected {columns} (truncated file?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{text}'") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: value not finite in '{text}'")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise FitError(f"{path}: {len(rows)} points, expected at least {MIN_POINTS}")
    return np.array(rows)


def read_response(path):
    """Reads an ngspice wrdata file of one complex AC vector."""
    data = read_table(path, 3)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: frequencies must be positive and rise from line to line")
    return freq, data[:, 1] + 1j * data[:, 2]


def read_figures(path):
    """Reads the large-signal figures, lines of name = value."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FitError(f"{path}:{number}: {name} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {name} is not finite: '{text}'")
        if name in figures:
            raise FitError(f"{path}:{number}: {name} is given twice")
        figures[name] = value
    missing = [name for name in FIGURE_NAMES if name not in figures]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return figures


def cut_band(freq, response, top):
    if freq[-1] < top * (1 - 1e-9):
        raise FitError(f"sweep ends at {freq[-1]:.4g} Hz, short of the fit band to {top:.4g} Hz")
    keep = freq <= top * (1 + 1e-9)
    if np.count_nonzero(keep) < MIN_POINTS:
        raise FitError(f"only {np.count_nonzero(keep)} points below {top:.4g} Hz")
    return freq[keep], response[keep]


# FITTED FUNCTIONS

def log_open_loop(freq, admo, poles_hz, pair=None):
    """Log of A with real poles and, in the pair form, one complex pair (pair_hz, q)."""
    freq = np.asarray(freq, dtype=float)
    section = 1j * freq[:, None] / np.asarray(poles_hz, dtype=float)
    result = np.log(admo) - np.log1p(section).sum(axis=1)
    if pair is not None:
        pair_hz, q = pair
        ratio = freq / pair_hz
        # 1 + jx/Q - x^2 stays in the upper half plane, so its principal log never wraps
        result = result - np.log(1 - ratio**2 + 1j * ratio / q)
    return result


def log_feedback(freq, gain, zero_hz, pole1_hz, pole2_hz):
    freq = np.asarray(freq, dtype=float)
    return (np.log(gain) + np.log1p(1j * freq / zero_hz)
            - np.log1p(1j * freq / pole1_hz) - np.log1p(1j * freq / pole2_hz))


def log_one_pole(freq, gain, pole_hz):
    return np.log(gain) - np.log1p(1j * np.asarray(freq, dtype=float) / pole_hz)


def open_loop(freq, admo, poles_hz, pair=None):
    return np.exp(log_open_loop(freq, admo, poles_hz, pair))


def feedback(freq, gain, zero_hz, pole1_hz, pole2_hz):
    return np.exp(log_feedback(freq, gain, zero_hz, pole1_hz, pole2_hz))


def input_pole(freq, r_ohm, c_f):
    return 1 / (1 + 2j * math.pi * np.asarray(freq, dtype=float) * r_ohm * c_f)


def closed_loop(freq, open_params, feedback_params):
    forward = open_loop(freq, *open_params)
    return forward / (1 + forward * feedback(freq, *feedback_params))


def is_pair(open_params):
    return len(open_params) > 2 and open_params[2] is not None


# FITTING

def unwrapped_log(response):
    """Complex log with the phase unwrapped from the first point."""
    return np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))


def log_error(model_log, data_log):
    """RMS of the complex log error between two unwrapped logs."""
    return float(np.sqrt(np.mean(np.abs(model_log - data_log) ** 2)))


def band_bounds(freq, in_hz):
    """Log bounds of the parameters; the ones flagged in in_hz are held to the band."""
    low = np.where(in_hz, math.log(freq[0] / BOUND_FACTOR), -np.inf)
    high = np.where(in_hz, math.log(freq[-1] * BOUND_FACTOR), np.inf)
    return low, high


def run_fit(label, freq, response, model_log, start, bounds):
    """Fits the logs of the parameters within bounds; returns the values and the RMS log error."""
    if np.any(np.abs(response) == 0):
        raise FitError(f"{label}: response is zero at some frequency")
    if np.any(np.asarray(start) <= 0):
        raise FitError(f"{label}: start values must be positive")
    data_log = unwrapped_log(response)
    low, high = bounds
    x0 = np.clip(np.log(start), low + 1e-6, high - 1e-6)

    def residual(x):
        error = model_log(freq, np.exp(x)) - data_log
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, x0, bounds=(low, high), x_scale="jac", max_nfev=5000)
    if not result.success:
        raise FitError(f"{label}: least_squares did not converge ({result.message})")
    values = np.exp(result.x)
    return values, log_error(model_log(freq, values), data_log)


def check_residual(label, rms):
    if not math.isfinite(rms) or rms > RESIDUAL_LIMIT:
        raise FitError(f"{label}: RMS complex log error {rms:.3g} above the limit {RESIDUAL_LIMIT}")


def level_crossing(freq, magnitude, level):
    """First frequency, going up, where the magnitude falls through level (log-log interpolation)."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    x_low, x_high = math.log(freq[index - 1]), math.log(freq[index])
    y_low, y_high = math.log(magnitude[index - 1] / level), math.log(magnitude[index] / level)
    return math.exp(x_low + (x_high - x_low) * y_low / (y_low - y_high))


# OPEN LOOP

def open_loop_band(freq, response, top):
    if freq[0] > OPEN_LOOP_BOTTOM_HZ * (1 + 1e-9):
        raise FitError(f"sweep starts at {freq[0]:.4g} Hz, above {OPEN_LOOP_BOTTOM_HZ:g} Hz, "
                       "so ADMO and the first pole are not seen")
    return cut_band(freq, response, top)


def open_loop_start(freq, response, poles):
    admo = abs(response[0])
    first = level_crossing(freq, np.abs(response), admo / math.sqrt(2)) or freq[-1]

    # second pole near the -135 deg point
    phase = np.degrees(np.unwrap(np.angle(response)))
    beyond = np.nonzero(phase < -135)[0]
    second = freq[beyond[0]] if len(beyond) else freq[-1]
    return admo, np.concatenate([[first], np.geomspace(second, 3 * freq[-1], poles - 1)])


def real_form(freq, response, poles=4, start=None):
    if start is None:
        start = open_loop_start(freq, response, poles)
    admo, poles_hz = start
    poles_hz = np.sort(np.asarray(poles_hz, dtype=float))
    if len(poles_hz) != poles:
        raise FitError(f"open loop: {len(poles_hz)} start poles for a {poles}-pole fit")
    values, rms = run_fit(
        "open loop", freq, response,
        lambda f, v: log_open_loop(f, v[0], v[1:]),
        np.concatenate([[admo], poles_hz]),
        band_bounds(freq, np.arange(poles + 1) > 0))
    return (float(values[0]), np.sort(values[1:])), rms


def pair_starts(freq, response):
    """Start values of the pair form, with the pair placed at each pole of a real start."""
    admo, poles_hz = open_loop_start(freq, response, 4)
    for index in (1, 2, 3):
        rest = np.delete(poles_hz, index)
        for q in PAIR_Q_STARTS:
            yield admo, rest[:2], (poles_hz[index], q)


def pair_form(freq, response):
    """Fits ADMO, two real poles and a pair; returns the best of the starts and its residual."""
    low, high = band_bounds(freq, np.array([False, True, True, True, False]))
    low[4], high[4] = np.log(PAIR_Q_RANGE)
    best = None
    for admo, poles_hz, (pair_hz, q) in pair_starts(freq, response):
        try:
            values, rms = run_fit(
                "open loop", freq, response,
                lambda f, v: log_open_loop(f, v[0], v[1:3], v[3:]),
                np.array([admo, *sorted(poles_hz), pair_hz, q], dtype=float),
                (low, high))
        except FitError:
            # a start that does not converge is dropped
            continue
        if best is None or rms < best[1]:
            best = values, rms
    if best is None:
        raise FitError("open loop: no start of the pair form converged")
    values, rms = best
    return (float(values[0]), np.sort(values[1:3]), (float(values[3]), float(values[4]))), rms


def fit_open_loop(freq, response, poles=4, start=None, top=OPEN_LOOP_TOP_HZ):
    """Fits ADMO and real poles to A up to top; returns (admo, poles_hz ascending)."""
    freq, response = open_loop_band(freq, response, top)
    params, rms = real_form(freq, response, poles, start)
    check_residual("open loop", rms)
    return params


def fit_open_loop_pair(freq, response, top=OPEN_LOOP_TOP_HZ):
    """Fits ADMO, two real poles and a complex pair to A up to top; returns (admo, poles_hz, (pair_hz, q))."""
    freq, response = open_loop_band(freq, response, top)
    params, rms = pair_form(freq, response)
    check_residual("open loop", rms)
    return params


def fit_open_loop_forms(freq, response, top=OPEN_LOOP_TOP_HZ):
    """Fits both four-pole forms to A; returns the parameters with the lower residual, and that residual."""
    freq, response = open_loop_band(freq, response, top)
    fits = []
    errors = []
    for form in (real_form, pair_form):
        try:
            fits.append(form(freq, response))
        except FitError as error:
            errors.append(str(error))
    if not fits:
        raise FitError("; ".join(errors))

    # A pair at the upper Q bound is a resonance that the band does not resolve (on the
    # extracted amplifier, excess phase far above 10 MHz fits as Q 20 at 44 MHz and rings
    # in the time domain), so that form is dropped. A pair at the lower bound is two
    # equal real poles, so it is written in the real form.
    fits = [fit for fit in fits if not (is_pair(fit[0]) and fit[0][2][1] >= PAIR_Q_RANGE[1] * (1 - 1e-6))]
    if not fits:
        raise FitError("open loop: the real form did not converge and the pair sits at the upper Q bound")
    params, rms = min(fits, key=lambda fit: fit[1])
    if is_pair(params) and params[2][1] <= PAIR_Q_RANGE[0] * (1 + 1e-6):
        admo, poles_hz, (pair_hz, q) = params
        params = admo, np.sort([*poles_hz, pair_hz, pair_hz])
    check_residual("open loop", rms)
    return params, rms


# FEEDBACK

def fit_feedback(freq, response, start=None, top=None):
    """Fits K, one zero and two poles to B up to top; returns (gain, zero_hz, pole1_hz, pole2_hz)."""
    if top is not None:
        freq, response = cut_band(freq, response, top)
    if start is None:
        start = (abs(response[0]), 2 * freq[-1], freq[-1], 10 * freq[-1])
    gain, zero_hz, pole1_hz, pole2_hz = start
    pole1_hz, pole2_hz = sorted((pole1_hz, pole2_hz))
    values, rms = run_fit(
        "feedback", freq, response,
        lambda f, v: log_feedback(f, *v),
        np.array([gain, zero_hz, pole1_hz, pole2_hz], dtype=float),
        band_bounds(freq, np.array([False, True, True, True])))
    check_residual("feedback", rms)
    pole1_hz, pole2_hz = sorted(values[2:])
    return float(values[0]), float(values[1]), float(pole1_hz), float(pole2_hz)


# INPUT POLE

def fit_time_constant(label, freq, response, top=INPUT_TOP_HZ):
    """Fits one real pole to an input response up to top; returns its time constant and the residual."""
    try:
        freq, response = cut_band(freq, response, top)
    except FitError as error:
        raise FitError(f"{label}: {error}") from None
    start_hz = level_crossing(freq, np.abs(response), abs(response[0]) / math.sqrt(2)) or freq[-1]
    values, rms = run_fit(
        label, freq, response,
        lambda f, v: log_one_pole(f, *v),
        np.array([abs(response[0]), start_hz]),
        band_bounds(freq, np.array([False, True])))
    check_residual(label, rms)
    return 1 / (2 * math.pi * values[1]), rms


def input_rc(tau_pin, tau_source, source_ohm):
    """Series resistance and capacitance of the input RC from the two time constants."""
    if not source_ohm > 0 or not math.isfinite(source_ohm):
        raise FitError(f"source resistance {source_ohm:g} ohm must be positive")
    c_f = (tau_source - tau_pin) / source_ohm
    if not c_f > 0:
        raise FitError(f"input: time constant from the source {tau_source * 1e9:.4g} ns is not above "
                       f"the one from the pin {tau_pin * 1e9:.4g} ns, so the capacitance is not positive")
    return tau_pin / c_f, c_f


# LOOP

def loop_phase_deg(freq, open_params, feedback_params):
    """Phase of A B as the sum of the sections' phases, so never wrapped."""
    return np.degrees((log_open_loop(freq, *open_params) + log_feedback(freq, *feedback_params)).imag)


def loop_margin(open_params, feedback_params, band=(0.1, 1e9)):
    """Unity-gain frequency in Hz and phase margin in degrees of the fitted A B."""
    def log_magnitude(log_freq):
        freq = np.exp(np.atleast_1d(log_freq))
        return (log_open_loop(freq, *open_params) + log_feedback(freq, *feedback_params)).real

    grid = np.linspace(math.log(band[0]), math.log(band[1]), 2001)
    level = log_magnitude(grid)
    if level[0] <= 0:
        raise FitError(f"loop gain is {math.exp(level[0]):.3g} at {band[0]:.3g} Hz, below 1")
    below = np.nonzero(level < 0)[0]
    if len(below) == 0:
        raise FitError(f"loop gain has no crossover between {band[0]:.3g} and {band[1]:.3g} Hz")
    index = below[0]
    ugf = math.exp(brentq(lambda x: log_magnitude(x)[0], grid[index - 1], grid[index], xtol=1e-12))
    return ugf, 180.0 + float(loop_phase_deg([ugf], open_params, feedback_params)[0])


def feedback_top(freq, forward, backward):
    """Top of the feedback fit band, from the crossover of the measured A B."""
    ugf = level_crossing(freq, np.abs(forward * backward), 1.0)
    if ugf is None:
        raise FitError("measured loop gain A B has no crossover in the sweep")
    return FEEDBACK_SPAN * ugf


# CLOSED LOOP

def closed_loop_shape(label, freq, response):
    """-3 dB bandwidth in Hz and peaking, the largest |H| over |H| at the first point."""
    magnitude = np.abs(response)
    bandwidth = level_crossing(freq, magnitude, magnitude[0] / math.sqrt(2))
    if bandwidth is None:
        raise FitError(f"{label} closed loop does not fall by 3 dB within the sweep")
    return bandwidth, float(np.max(magnitude) / magnitude[0])


def check_closed_loop(gain, freq, measured, open_params, feedback_params, input_params):
    """Compares H_pin A / (1 + A B) with the measured VOUT/VIN; returns the errors of bandwidth and peaking."""
    fitted = input_pole(freq, *input_params) * closed_loop(freq, open_params, feedback_params)
    fitted_bw, fitted_peak = closed_loop_shape(f"gain {gain}: fitted", freq, fitted)
    measured_bw, measured_peak = closed_loop_shape(f"gain {gain}: measured", freq, measured)
    bw_error = fitted_bw / measured_bw - 1
    peak_error = fitted_peak / measured_peak - 1
    if abs(bw_error) > CLOSED_LOOP_LIMIT:
        raise FitError(f"gain {gain}: closed-loop bandwidth {fitted_bw / 1e6:.4g} MHz fitted against "
                       f"{measured_bw / 1e6:.4g} MHz measured, {100 * bw_error:+.1f} % "
                       f"(limit {100 * CLOSED_LOOP_LIMIT:g} %)")
    if abs(peak_error) > CLOSED_LOOP_LIMIT:
        raise FitError(f"gain {gain}: closed-loop peaking {fitted_peak:.4f} fitted against "
                       f"{measured_peak:.4f} measured, {100 * peak_error:+.1f} % "
                       f"(limit {100 * CLOSED_LOOP_LIMIT:g} %)")
    return 100 * bw_error, 100 * peak_error


# LARGE SIGNAL

def chopper_offsets(figures, admo, fb_gain):
    """OTA and buffer offsets at DC, each as the part that follows the polarity and the residual."""
    vref = figures["dc_vref_v"]
    ota = {}
    buffer = {}
    for polarity in "ab":
        out = figures[f"dc_vout_{polarity}_v"] - vref
        filtered = figures[f"dc_filtered_{polarity}_v"] - vref
        tap = figures[f"dc_tap_{polarity}_v"] - vref
        ota[polarity] = out / admo - (filtered - tap)
        buffer[polarity] = tap / fb_gain - out
    return {
        "OTA_OFFSET_NOMINAL_V": (ota["a"] - ota["b"]) / 2,
        "OTA_RESIDUAL_NOMINAL_V": (ota["a"] + ota["b"]) / 2,
        "BUFFER_OFFSET_NOMINAL_V": (buffer["a"] - buffer["b"]) / 2,
        "BUFFER_RESIDUAL_NOMINAL_V": (buffer["a"] + buffer["b"]) / 2,
    }


def check_figures(figures):
    for name in ("swing_top_v", "swing_bottom_v"):
        if not SWING_RANGE_V[0] < figures[name] < SWING_RANGE_V[1]:
            raise FitError(f"{name} = {figures[name]:g} V is outside {SWING_RANGE_V[0]:g} to {SWING_RANGE_V[1]:g} V")
    for name in ("slew_rise_v_per_us", "slew_fall_v_per_us"):
        if not figures[name] > 0:
            raise FitError(f"{name} = {figures[name]:g} is not positive")
    for pattern in CODE_PATTERNS:
        if not figures[f"code_gain_{pattern}"] > 0:
            raise FitError(f"code_gain_{pattern} = {figures[f'code_gain_{pattern}']:g} is not positive")
    for name in ("chop_low_vout_v", "chop_high_vout_v"):
        if not 0 <= figures[name] <= figures["dc_vdd_v"]:
            raise FitError(f"{name} = {figures[name]:g} V is outside VSS to VDD")


def large_signal(figures, admo, fb_gain):
    """Package values of the output range, gain pins and chopper, by package name."""
    check_figures(figures)
    levels = ("chop_low_vout_v", "chop_high_vout_v")
    values = {name.upper(): figures[name] for name in FIGURE_NAMES if name not in DC_NAMES + levels}
    values.update(chopper_offsets(figures, admo, fb_gain))

    # Equal chopper pins move VOUT at gain 8 as an input-referred shift would.
    for name, level in zip(("CHOP_LOW_SHIFT_V", "CHOP_HIGH_SHIFT_V"), levels):
        values[name] = (figures[level] - figures["dc_vout_a_v"]) * fb_gain
    return values


# LADDER

def read_record(path, vectors):
    """Time and each vector of an ngspice wrdata file that writes several real vectors."""
    data = read_table(path, 2 * vectors)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: times must rise from line to line")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def ladder_nodes(path, vref):
    """Time, FB and the deviations of t4, t2 and t1 from their shares of FB."""
    time, (tap, fb, *nodes) = read_record(path, 5)
    return time, fb, [node - (vref + ratio * (fb - vref)) for node, ratio in zip(nodes, LADDER_RATIOS)]


def recovery_time(label, time, deviation):
    """Time constant of the deviation's decay after the release, from a straight line in log."""
    start = LADDER_RELEASE_S + LADDER_EDGE_S / 2 + LADDER_SETTLE_S
    after = time >= start
    if not np.any(after) or time[-1] < start + 1e-6:
        raise FitError(f"{label}: record ends at {time[-1]:.4g} s, before the recovery")
    first = np.interp(start, time, deviation)
    if first == 0:
        raise FitError(f"{label}: no deviation at the release")
    span = after & (deviation * np.sign(first) > LADDER_FLOOR * abs(first))
    ends = np.nonzero(after & ~span)[0]
    if len(ends):
        span &= time < time[ends[0]]
    if np.count_nonzero(span) < MIN_POINTS:
        raise FitError(f"{label}: {np.count_nonzero(span)} points of recovery")
    slope = np.polyfit(time[span], np.log(np.abs(deviation[span])), 1)[0]
    if not slope < 0:
        raise FitError(f"{label}: the deviation does not decay after the release")
    return -1 / slope


def short_strength(label, time, deviation, reach):
    """Rate of the pull on t4, 1 / time constant, from the share of its reach taken
    LADDER_PULL_S after the short's mid edge; 0 where the half does not move it."""
    start = LADDER_SHORT_S + LADDER_EDGE_S / 2
    if time[0] > start or time[-1] < start + LADDER_PULL_S:
        raise FitError(f"{label}: record misses the short")
    if np.any(np.abs(deviation[time < LADDER_SHORT_S]) > 0.05 * abs(reach)):
        raise FitError(f"{label}: t4 moves before the short begins")
    share = np.interp(start + LADDER_PULL_S, time, deviation) / reach
    if share >= 1 - 1e-3:
        raise FitError(f"{label}: t4 reaches FB within {LADDER_PULL_S * 1e9:.0f} ns, too fast to read")
    return max(0.0, -math.log(1 - share) / LADDER_PULL_S) if share > 0 else 0.0


def threshold(label, strengths, levels, vdd, nmos):
    """Threshold of a half from its strength at two node voltages.

    The pull's rate goes as overdrive^2, so its root is a straight line in the node
    voltage that reaches zero at the threshold: VDD less the threshold for the NMOS
    halves, whose gates sit at VDD, and the threshold itself for the PMOS halves."""
    roots = [math.sqrt(strength) for strength in strengths]
    if roots[0] <= roots[1]:
        raise FitError(f"{label}: the pull at {levels[1]:.3g} V is not weaker than at {levels[0]:.3g} V")
    crossing = levels[0] + roots[0] * (levels[1] - levels[0]) / (roots[0] - roots[1])
    return vdd - crossing if nmos else crossing


def fit_ladder(folder, vref, vdd):
    """The ladder nodes' recovery, the coupling from t4 to t2 and t1, and each half's pull, by package name."""
    runs = {run: ladder_nodes(folder / f"ladder_{run}", vref) for run in LADDER_RUNS}
    values = {
        "LADDER_TAU_T4_S": recovery_time("ladder_n2_20", runs["n2_20"][0], runs["n2_20"][2][0]),
        "LADDER_TAU_T2_S": recovery_time("ladder_n4_20", runs["n4_20"][0], runs["n4_20"][2][1]),
        "LADDER_TAU_T1_S": recovery_time("ladder_n8_20", runs["n8_20"][0], runs["n8_20"][2][2]),
    }

    # coupling: the shift of t2 and t1 over t4's at t4's peak
    time, fb, (t4, t2, t1) = runs["n2_20"]
    during = (time >= LADDER_SHORT_S) & (time <= LADDER_SHORT_S + LADDER_PEAK_S)
    peak = np.argmax(np.abs(t4[during]))
    values["LADDER_COUPLING"] = float((t2[during][peak] + t1[during][peak]) / 2 / t4[during][peak])
    if not 0 <= values["LADDER_COUPLING"] < 1:
        raise FitError(f"ladder_n2_20: coupling {values['LADDER_COUPLING']:.3g} from t4 is outside 0 to 1")

    # NMOS halves by t4, the lower node, PMOS halves by FB, the upper one
    for half, runs_of_half in (("NMOS", ("n2_20", "n2_26")), ("PMOS", ("p2_20", "p2_15"))):
        strengths, levels = [], []
        for run in runs_of_half:
            time, fb, (t4, _, _) = runs[run]
            before = np.searchsorted(time, LADDER_SHORT_S) - 1
            reach = 0.5 * (fb[before] - vref)
            strengths.append(short_strength(f"ladder_{run}", time, t4, reach))
            levels.append(float(vref + reach if half == "NMOS" else fb[before]))
        if strengths[0] <= 0:
            raise FitError(f"{half} halves: no pull at {levels[0]:.3g} V")
        values[f"{half}_SHORT_TAU_S"] = 1 / strengths[0]
        values[f"{half}_SHORT_LEVEL_V"] = levels[0]
        values[f"{half}_THRESHOLD_V"] = threshold(f"{half} halves", strengths, levels, vdd, half == "NMOS")
    return values


# ONE FOLDER

def fit_gain(folder, gain, input_params):
    freq, forward = read_response(folder / f"open_loop_g{gain}")
    feedback_freq, backward = read_response(folder / f"feedback_g{gain}")
    closed_freq, measured = read_response(folder / f"closed_loop_g{gain}")
    if len(freq) != len(feedback_freq) or not np.allclose(freq, feedback_freq, rtol=1e-9):
        raise FitError(f"open_loop_g{gain} and feedback_g{gain} are on different frequency grids")
    try:
        open_params, open_residual = fit_open_loop_forms(freq, forward)
        top = feedback_top(freq, forward, backward)
        feedback_params = fit_feedback(freq, backward, top=top)
        ugf, margin = loop_margin(open_params, feedback_params, band=(freq[0], freq[-1]))
    except FitError as error:
        raise FitError(f"gain {gain}: {error}") from None
    bw_error, peak_error = check_closed_loop(
        gain, closed_freq, measured, open_params, feedback_params, input_params)

    feedback_freq, feedback_response = cut_band(freq, backward, top)
    feedback_residual = log_error(
        log_feedback(feedback_freq, *feedback_params), unwrapped_log(feedback_response))
    return GainFit(open_params, feedback_params, ugf, margin,
                   max(open_residual, feedback_residual), bw_error, peak_error)


def fit_input(folder, source_ohm):
    """Input R and C from the pin and source responses; returns them and the worse residual."""
    tau_pin, pin_residual = fit_time_constant("input_pin", *read_response(folder / "input_pin"))
    tau_source, source_residual = fit_time_constant("input_source", *read_response(folder / "input_source"))
    return input_rc(tau_pin, tau_source, source_ohm), max(pin_residual, source_residual)


# PACKAGE

def gain_values(gain, result):
    admo, poles_hz = result.open_params[:2]
    if is_pair(result.open_params):
        real = [*poles_hz, 0.0, 0.0]
        pair_hz, q = result.open_params[2]
    else:
        real = list(poles_hz)
        pair_hz, q = 0.0, 0.0
    return [
        (f"ADMO_G{gain}", admo),
        (f"POLE1_G{gain}_HZ", real[0]),
        (f"POLE2_G{gain}_HZ", real[1]),
        (f"PAIR_G{gain}", int(is_pair(result.open_params))),
        (f"POLE3_G{gain}_HZ", real[2]),
        (f"POLE4_G{gain}_HZ", real[3]),
        (f"PAIR_G{gain}_HZ", pair_hz),
        (f"PAIR_Q_G{gain}", q),
        *zip((f"FB_GAIN_G{gain}", f"FB_ZERO_G{gain}_HZ", f"FB_POLE1_G{gain}_HZ", f"FB_POLE2_G{gain}_HZ"),
             result.feedback_params),
    ]


def declaration(name, value):
    if isinstance(value, int):
        return f"  localparam integer {name} = {value};"
    return f"  localparam real {name} = {value:.5e};"


def package_text(source, label, results, input_params, large):
    title = f"from {source} ({label})" if label else f"from {source}"
    sections = [(f"GAIN {gain}", gain_values(gain, result)) for gain, result in results.items()]
    sections.append(("INPUT POLE", [("INPUT_R_OHM", input_params[0]), ("INPUT_C_F", input_params[1])]))
    for heading, names in PACKAGE_SECTIONS:
        sections.append((heading, [(name, large[name]) for name in names]))
    lines = [f"// Generated by model/fit.py {title}; do not edit.", "package artpga_fit;"]
    for heading, values in sections:
        lines += ["", f"  // {heading}"]
        lines += [declaration(name, value) for name, value in values]
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the pole model of artpga to ngspice AC responses.")
    parser.add_argument("folder", help="folder with the wrdata responses of the model bench")
    parser.add_argument("--svh", required=True, help="SystemVerilog package to write")
    parser.add_argument("--label", default="", help="text for the package's first line, such as the corner")
    parser.add_argument("--figures", required=True, help="large-signal figures, lines of name = value")
    parser.add_argument("--source-ohm", type=float, default=SOURCE_OHM,
                        help="series resistance of the bench source in front of VIN")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        figures = read_figures(args.figures)
        input_params, input_residual = fit_input(folder, args.source_ohm)
        results = {gain: fit_gain(folder, gain, input_params) for gain in GAINS}
        large = large_signal(figures, results[8].open_params[0], results[8].feedback_params[0])
        large.update(fit_ladder(folder, figures["dc_vref_v"], figures["dc_vdd_v"]))
        text = package_text(args.folder, args.label, results, input_params, large)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    try:
        Path(args.svh).write_text(text)
    except OSError as error:
        print(f"fit: {args.svh}: {error.strerror}", file=sys.stderr)
        return 1

    for gain, result in results.items():
        print(f"loop_ugf_g{gain}_mhz = {result.ugf / 1e6:.3f}")
        print(f"loop_pm_g{gain}_deg = {result.margin:.1f}")
        print(f"fit_form_g{gain} = {int(is_pair(result.open_params))}")
        print(f"closed_bw_error_g{gain}_pct = {result.bw_error:.2f}")
        print(f"closed_peak_error_g{gain}_pct = {result.peak_error:.2f}")
    residual = max([input_residual] + [result.residual for result in results.values()])
    print(f"fit_residual_pct = {100 * residual:.1f}")
    print(f"input_pole_mhz = {1 / (2 * math.pi * input_params[0] * input_params[1]) / 1e6:.3f}")
    for name in ("slew_rise_v_per_us", "slew_fall_v_per_us", "swing_top_v", "swing_bottom_v"):
        print(f"{name} = {large[name.upper()]:.4g}")
    print(f"ota_offset_uv = {1e6 * large['OTA_OFFSET_NOMINAL_V']:.1f}")
    print(f"buffer_offset_uv = {1e6 * large['BUFFER_OFFSET_NOMINAL_V']:.1f}")
    for node in ("T4", "T2", "T1"):
        print(f"ladder_tau_{node.lower()}_us = {1e6 * large[f'LADDER_TAU_{node}_S']:.4f}")
    print(f"ladder_coupling = {large['LADDER_COUPLING']:.4f}")
    for half in ("NMOS", "PMOS"):
        print(f"{half.lower()}_short_tau_ns = {1e9 * large[f'{half}_SHORT_TAU_S']:.2f}")
        print(f"{half.lower()}_threshold_v = {large[f'{half}_THRESHOLD_V']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
