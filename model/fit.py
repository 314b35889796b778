#!/usr/bin/env python3
import argparse
import math
import sys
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

# A fit is rejected when the RMS of the complex log error, log(model / data) with
# the phase unwrapped, exceeds 0.05 (about 5 % in magnitude or 3 deg in phase).
RESIDUAL_LIMIT = 0.05

# Poles and zeros are bounded to 1000 times below and above the fitted band. A
# singularity that the band cannot see then stops at the upper bound instead of
# drifting to an arbitrary frequency.
BOUND_FACTOR = 1e3


class FitError(Exception):
    pass


# READING

def read_response(path):
    """Reads an ngspice wrdata file of one complex AC vector."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise FitError(f"{path}:{number}: {len(fields)} columns, expected 3 (truncated file?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{text}'") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: value not finite in '{text}'")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise FitError(f"{path}: {len(rows)} points, expected at least {MIN_POINTS}")
    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: frequencies must be positive and rise from line to line")
    return freq, data[:, 1] + 1j * data[:, 2]


def cut_band(freq, response, top):
    if freq[-1] < top * (1 - 1e-9):
        raise FitError(f"sweep ends at {freq[-1]:.4g} Hz, short of the fit band to {top:.4g} Hz")
    keep = freq <= top * (1 + 1e-9)
    if np.count_nonzero(keep) < MIN_POINTS:
        raise FitError(f"only {np.count_nonzero(keep)} points below {top:.4g} Hz")
    return freq[keep], response[keep]


# FITTED FUNCTIONS

def log_open_loop(freq, admo, poles_hz):
    section = 1j * np.asarray(freq, dtype=float)[:, None] / np.asarray(poles_hz, dtype=float)
    return np.log(admo) - np.log1p(section).sum(axis=1)


def log_feedback(freq, gain, zero_hz, pole1_hz, pole2_hz):
    freq = np.asarray(freq, dtype=float)
    return (np.log(gain) + np.log1p(1j * freq / zero_hz)
            - np.log1p(1j * freq / pole1_hz) - np.log1p(1j * freq / pole2_hz))


def open_loop(freq, admo, poles_hz):
    return np.exp(log_open_loop(freq, admo, poles_hz))


def feedback(freq, gain, zero_hz, pole1_hz, pole2_hz):
    return np.exp(log_feedback(freq, gain, zero_hz, pole1_hz, pole2_hz))


def closed_loop(freq, open_params, feedback_params):
    forward = open_loop(freq, *open_params)
    return forward / (1 + forward * feedback(freq, *feedback_params))


# FITTING

def unwrapped_log(response):
    """Complex log with the phase unwrapped from the first point."""
    return np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))


def log_error(model_log, data_log):
    """RMS of the complex log error between two unwrapped logs."""
    return float(np.sqrt(np.mean(np.abs(model_log - data_log) ** 2)))


def run_fit(label, freq, response, model_log, start, in_hz):
    """Fits the logs of the parameters; the ones flagged in in_hz are bounded to the band."""
    if np.any(np.abs(response) == 0):
        raise FitError(f"{label}: response is zero at some frequency")
    if np.any(np.asarray(start) <= 0):
        raise FitError(f"{label}: start values must be positive")
    data_log = unwrapped_log(response)
    low = np.where(in_hz, math.log(freq[0] / BOUND_FACTOR), -np.inf)
    high = np.where(in_hz, math.log(freq[-1] * BOUND_FACTOR), np.inf)
    x0 = np.clip(np.log(start), low + 1e-6, high - 1e-6)

    def residual(x):
        error = model_log(freq, np.exp(x)) - data_log
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, x0, bounds=(low, high), x_scale="jac", max_nfev=5000)
    if not result.success:
        raise FitError(f"{label}: least_squares did not converge ({result.message})")
    values = np.exp(result.x)
    rms = log_error(model_log(freq, values), data_log)
    if not math.isfinite(rms) or rms > RESIDUAL_LIMIT:
        raise FitError(f"{label}: RMS complex log error {rms:.3g} above the limit {RESIDUAL_LIMIT}")
    return values


def level_crossing(freq, magnitude, level):
    """First frequency, going up, where the magnitude falls through level (log-log interpolation)."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    x_low, x_high = math.log(freq[index - 1]), math.log(freq[index])
    y_low, y_high = math.log(magnitude[index - 1] / level), math.log(magnitude[index] / level)
    return math.exp(x_low + (x_high - x_low) * y_low / (y_low - y_high))


def open_loop_start(freq, response, poles):
    admo = abs(response[0])
    first = level_crossing(freq, np.abs(response), admo / math.sqrt(2)) or freq[-1]

    # second pole near the -135 deg point
    phase = np.degrees(np.unwrap(np.angle(response)))
    beyond = np.nonzero(phase < -135)[0]
    second = freq[beyond[0]] if len(beyond) else freq[-1]
    return admo, np.concatenate([[first], np.geomspace(second, 3 * freq[-1], poles - 1)])


def fit_open_loop(freq, response, poles=4, start=None, top=OPEN_LOOP_TOP_HZ):
    """Fits ADMO and real poles to A up to top; returns (admo, poles_hz ascending)."""
    if freq[0] > OPEN_LOOP_BOTTOM_HZ * (1 + 1e-9):
        raise FitError(f"sweep starts at {freq[0]:.4g} Hz, above {OPEN_LOOP_BOTTOM_HZ:g} Hz, "
                       "so ADMO and the first pole are not seen")
    freq, response = cut_band(freq, response, top)
    if start is None:
        start = open_loop_start(freq, response, poles)
    admo, poles_hz = start
    poles_hz = np.sort(np.asarray(poles_hz, dtype=float))
    if len(poles_hz) != poles:
        raise FitError(f"open loop: {len(poles_hz)} start poles for a {poles}-pole fit")
    values = run_fit(
        "open loop", freq, response,
        lambda f, v: log_open_loop(f, v[0], v[1:]),
        np.concatenate([[admo], poles_hz]),
        np.arange(poles + 1) > 0)
    return float(values[0]), np.sort(values[1:])


def fit_feedback(freq, response, start=None, top=None):
    """Fits K, one zero and two poles to B up to top; returns (gain, zero_hz, pole1_hz, pole2_hz)."""
    if top is not None:
        freq, response = cut_band(freq, response, top)
    if start is None:
        start = (abs(response[0]), 2 * freq[-1], freq[-1], 10 * freq[-1])
    gain, zero_hz, pole1_hz, pole2_hz = start
    pole1_hz, pole2_hz = sorted((pole1_hz, pole2_hz))
    values = run_fit(
        "feedback", freq, response,
        lambda f, v: log_feedback(f, *v),
        np.array([gain, zero_hz, pole1_hz, pole2_hz], dtype=float),
        np.array([False, True, True, True]))
    pole1_hz, pole2_hz = sorted(values[2:])
    return float(values[0]), float(values[1]), float(pole1_hz), float(pole2_hz)


# LOOP

def loop_phase_deg(freq, open_params, feedback_params):
    """Phase of A B as the sum of the sections' arctangents, so never wrapped."""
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


# ONE FOLDER

def fit_gain(folder, gain):
    freq, forward = read_response(folder / f"open_loop_g{gain}")
    feedback_freq, backward = read_response(folder / f"feedback_g{gain}")
    if len(freq) != len(feedback_freq) or not np.allclose(freq, feedback_freq, rtol=1e-9):
        raise FitError(f"open_loop_g{gain} and feedback_g{gain} are on different frequency grids")
    try:
        open_params = fit_open_loop(freq, forward)
        top = feedback_top(freq, forward, backward)
        feedback_params = fit_feedback(freq, backward, top=top)
        ugf, margin = loop_margin(open_params, feedback_params, band=(freq[0], freq[-1]))
    except FitError as error:
        raise FitError(f"gain {gain}: {error}") from None

    open_freq, open_response = cut_band(freq, forward, OPEN_LOOP_TOP_HZ)
    feedback_freq, feedback_response = cut_band(freq, backward, top)
    residual = max(
        log_error(log_open_loop(open_freq, *open_params), unwrapped_log(open_response)),
        log_error(log_feedback(feedback_freq, *feedback_params), unwrapped_log(feedback_response)))
    return open_params, feedback_params, ugf, margin, residual


def include_text(source, label, results):
    title = f"from {source} ({label})" if label else f"from {source}"
    lines = [f"// Generated by model/fit.py {title}; do not edit."]
    for gain, (open_params, feedback_params, *_) in results.items():
        admo, poles_hz = open_params
        names = [f"ADMO_G{gain}"] + [f"POLE{index}_G{gain}_HZ" for index in range(1, len(poles_hz) + 1)]
        names += [f"FB_GAIN_G{gain}", f"FB_ZERO_G{gain}_HZ", f"FB_POLE1_G{gain}_HZ", f"FB_POLE2_G{gain}_HZ"]
        values = [admo, *poles_hz, *feedback_params]
        lines.append(f"// GAIN {gain}")
        lines += [f"localparam real {name} = {value:.5e};" for name, value in zip(names, values)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the pole model of artpga to ngspice AC responses.")
    parser.add_argument("folder", help="folder with open_loop_gG and feedback_gG from wrdata")
    parser.add_argument("--svh", required=True, help="SystemVerilog include to write")
    parser.add_argument("--label", default="", help="text for the include's first line, such as the corner")
    args = parser.parse_args(argv)

    try:
        results = {gain: fit_gain(Path(args.folder), gain) for gain in GAINS}
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    Path(args.svh).write_text(include_text(args.folder, args.label, results))
    for gain, (*_, ugf, margin, residual) in results.items():
        print(f"loop_ugf_g{gain}_mhz = {ugf / 1e6:.3f}")
        print(f"loop_pm_g{gain}_deg = {margin:.1f}")
    print(f"fit_residual_pct = {100 * max(result[-1] for result in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
