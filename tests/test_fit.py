import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GAINS = (1, 2, 4, 8)

spec = importlib.util.spec_from_file_location("fit", ROOT / "model" / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

FOUR_POLE = (2e5, [5.0, 2.5e6, 12e6, 40e6])
TWO_POLE = (1e4, [100.0, 3e6])
FEEDBACK = {gain: (1.0 / gain, 1.5e6, 1.2e6, 20e6) for gain in GAINS}
RISING = (1.0 / 8, 0.8e6, 1.6e6, 30e6)


def case(name):
    return fit.read_response(CASES / f"fit_{name}.txt")


def reference_margin(open_params, feedback_params):
    """Crossover and margin on a dense grid, with the phase unwrapped by NumPy."""
    freq = np.geomspace(1e-1, 1e9, 400001)
    loop = fit.open_loop(freq, *open_params) * fit.feedback(freq, *feedback_params)
    index = np.nonzero(np.abs(loop) < 1)[0][0]
    return freq[index], 180 + np.degrees(np.unwrap(np.angle(loop)))[index]


# READING

def test_read_four_pole():
    freq, response = case("four_pole")
    assert len(freq) == 201
    assert freq[0] == pytest.approx(0.1)
    assert response[0] == pytest.approx(fit.open_loop(freq[:1], *FOUR_POLE)[0], rel=1e-9)


@pytest.mark.parametrize("name,message", [
    ("truncated_line", "2 columns"),
    ("empty", "0 points"),
    ("garbled", "not a number"),
    ("not_finite", "not finite"),
    ("falling_frequency", "rise"),
    ("missing", "no such file"),
])
def test_read_rejects_broken_file(name, message):
    with pytest.raises(fit.FitError, match=message):
        case(name)


def test_fit_rejects_sweep_short_of_band():
    freq, response = case("short_band")
    assert freq[-1] == pytest.approx(1e6)
    with pytest.raises(fit.FitError, match="short of the fit band"):
        fit.fit_open_loop(freq, response)


def test_fit_rejects_sweep_that_starts_late():
    freq, response = case("late_start")
    assert freq[0] == pytest.approx(1e3)
    with pytest.raises(fit.FitError, match="starts at"):
        fit.fit_open_loop(freq, response)


# FITS

def test_four_pole_recovered():
    admo, poles = fit.fit_open_loop(*case("four_pole"))
    assert admo == pytest.approx(FOUR_POLE[0], rel=0.01)
    assert poles == pytest.approx(FOUR_POLE[1], rel=0.01)
    assert list(poles) == sorted(poles)


@pytest.mark.parametrize("start_poles", [[30.0, 1e7], [1e4, 1e5]])
def test_two_pole_independent_of_start_order(start_poles):
    freq, response = case("two_pole")
    admo, poles = fit.fit_open_loop(freq, response, poles=2, start=(3e3, start_poles))
    reversed_admo, reversed_poles = fit.fit_open_loop(
        freq, response, poles=2, start=(3e3, start_poles[::-1]))
    assert admo == reversed_admo
    assert list(poles) == list(reversed_poles)
    assert admo == pytest.approx(TWO_POLE[0], rel=0.01)
    assert poles == pytest.approx(TWO_POLE[1], rel=0.01)


def test_feedback_recovered():
    params = fit.fit_feedback(*case("feedback_g2"))
    assert params == pytest.approx(FEEDBACK[2], rel=0.01)


def test_rising_feedback_recovered():
    freq, response = case("feedback_rising")
    params = fit.fit_feedback(freq, response, top=3e6)
    assert params == pytest.approx(RISING, rel=0.01)
    assert abs(fit.feedback(2e5, *params)) * 8 > 1.01


def test_feedback_poles_independent_of_start_order():
    freq, response = case("feedback_g2")
    first = fit.fit_feedback(freq, response, start=(1.0, 3e6, 5e5, 5e7))
    second = fit.fit_feedback(freq, response, start=(1.0, 3e6, 5e7, 5e5))
    assert first == second
    assert first == pytest.approx(FEEDBACK[2], rel=0.01)


def test_feedback_band_ends_at_three_times_crossover():
    freq, forward = case("four_pole")
    backward = case("feedback_g1")[1]
    ugf, margin = fit.loop_margin(FOUR_POLE, FEEDBACK[1])
    assert fit.feedback_top(freq, forward, backward) == pytest.approx(3 * ugf, rel=0.005)


def test_noise_does_not_fit():
    with pytest.raises(fit.FitError, match="RMS complex log error"):
        fit.fit_open_loop(*case("noise"))


def test_ripple_residual_follows_amplitude():
    residuals = []
    for name in ("small", "large"):
        freq, response = fit.cut_band(*case(f"ripple_{name}"), fit.OPEN_LOOP_TOP_HZ)
        params = fit.fit_open_loop(freq, response)
        residuals.append(fit.log_error(fit.log_open_loop(freq, *params), fit.unwrapped_log(response)))
    assert 0.003 < residuals[0] < 0.015
    assert 0.01 < residuals[1] < 0.045
    assert residuals[1] > 2 * residuals[0]


# LOOP

def test_two_pole_loop_closed_form():
    # The feedback zero cancels its first pole, leaving T = 5000 / ((1 + jf/1 kHz)(1 + jf/5 MHz)).
    open_params = (1e4, [1e3])
    feedback_params = (0.5, 2e6, 2e6, 5e6)
    a, b, dc = 1e3, 5e6, 5e3
    square = (-(1 / a**2 + 1 / b**2) + math.sqrt((1 / a**2 + 1 / b**2) ** 2 + 4 * (dc**2 - 1) / (a * b) ** 2)) \
        / (2 / (a * b) ** 2)
    ugf = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(ugf / a) + math.atan(ugf / b))
    assert ugf == pytest.approx(3.93e6, rel=0.001)
    assert margin == pytest.approx(51.84, abs=0.01)
    assert fit.loop_margin(open_params, feedback_params) == pytest.approx((ugf, margin), rel=1e-6)


def test_negative_margin_keeps_its_sign():
    open_params = (1e4, [1e3, 1e6, 2e6])
    feedback_params = (1.0, 1e12, 1e12, 1e12)
    ugf, margin = fit.loop_margin(open_params, feedback_params)
    reference_ugf, reference_margin_deg = reference_margin(open_params, feedback_params)
    assert ugf == pytest.approx(reference_ugf, rel=1e-3)
    assert margin == pytest.approx(reference_margin_deg, abs=0.05)
    assert -40 < margin < -5


@pytest.mark.parametrize("open_params,message", [
    ((0.5, [1e3]), "below 1"),
    ((1e3, [1e10]), "no crossover"),
])
def test_loop_without_crossover_fails(open_params, message):
    with pytest.raises(fit.FitError, match=message):
        fit.loop_margin(open_params, (1.0, 1e12, 1e12, 1e12))


def test_closed_loop_of_fitted_functions():
    freq = np.array([1.0, 1e5])
    response = fit.closed_loop(freq, FOUR_POLE, FEEDBACK[8])
    forward = fit.open_loop(freq, *FOUR_POLE)
    assert response == pytest.approx(forward / (1 + forward * fit.feedback(freq, *FEEDBACK[8])))
    assert abs(response[0]) == pytest.approx(8 / (1 + 8 / 2e5), rel=1e-4)


# COMMAND LINE

FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")
PARAMETER = re.compile(r"^localparam real (\w+) = (-?\d\.\d{5}e[+-]\d{2});$")


def folder_of(tmp_path, open_cases):
    folder = tmp_path / "synthetic"
    folder.mkdir()
    for gain in GAINS:
        shutil.copy(CASES / f"fit_{open_cases.get(gain, 'four_pole')}.txt", folder / f"open_loop_g{gain}")
        shutil.copy(CASES / f"fit_feedback_g{gain}.txt", folder / f"feedback_g{gain}")
    return folder


def run_fit(folder, svh):
    return subprocess.run(
        [sys.executable, str(ROOT / "model" / "fit.py"), str(folder), "--svh", str(svh), "--label", "synthetic"],
        capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    folder = folder_of(tmp_path, {})
    svh = tmp_path / "fit.svh"
    result = run_fit(folder, svh)
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    names = [f"loop_{kind}_g{gain}_{unit}" for gain in GAINS for kind, unit in (("ugf", "mhz"), ("pm", "deg"))]
    assert list(figures) == names + ["fit_residual_pct"]
    for gain in GAINS:
        ugf, margin = fit.loop_margin(FOUR_POLE, FEEDBACK[gain])
        assert figures[f"loop_ugf_g{gain}_mhz"] == pytest.approx(ugf / 1e6, abs=0.002)
        assert figures[f"loop_pm_g{gain}_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["fit_residual_pct"] == 0.0

    lines = svh.read_text().splitlines()
    assert lines[0] == f"// Generated by model/fit.py from {folder} (synthetic); do not edit."
    values = {}
    for gain, start in zip(GAINS, range(1, len(lines), 10)):
        assert lines[start] == f"// GAIN {gain}"
        group = [PARAMETER.match(line) for line in lines[start + 1:start + 10]]
        assert all(group), lines[start + 1:start + 10]
        expected = [f"ADMO_G{gain}"] + [f"POLE{index}_G{gain}_HZ" for index in range(1, 5)] + [
            f"FB_GAIN_G{gain}", f"FB_ZERO_G{gain}_HZ", f"FB_POLE1_G{gain}_HZ", f"FB_POLE2_G{gain}_HZ"]
        assert [match.group(1) for match in group] == expected
        values.update((match.group(1), float(match.group(2))) for match in group)
    assert len(lines) == 41
    assert values["ADMO_G1"] == pytest.approx(2e5, rel=0.01)
    assert [values[f"POLE{index}_G8_HZ"] for index in range(1, 5)] == pytest.approx(FOUR_POLE[1], rel=0.01)
    assert values["FB_GAIN_G8"] == pytest.approx(0.125, rel=1e-4)


@pytest.mark.parametrize("worst", [1, 8])
def test_command_line_reports_worst_residual(tmp_path, capsys, worst):
    best = 9 - worst
    folder = folder_of(tmp_path, {worst: "ripple_large", best: "ripple_small"})
    assert fit.main([str(folder), "--svh", str(tmp_path / "fit.svh")]) == 0
    figures = dict(FIGURE.match(line).groups() for line in capsys.readouterr().out.splitlines())

    freq, response = fit.cut_band(*case("ripple_large"), fit.OPEN_LOOP_TOP_HZ)
    params = fit.fit_open_loop(freq, response)
    expected = 100 * fit.log_error(fit.log_open_loop(freq, *params), fit.unwrapped_log(response))
    assert float(figures["fit_residual_pct"]) == pytest.approx(expected, abs=0.06)


def test_command_line_fails_on_missing_file(tmp_path):
    folder = folder_of(tmp_path, {})
    (folder / "feedback_g4").unlink()
    svh = tmp_path / "fit.svh"
    result = run_fit(folder, svh)
    assert result.returncode == 1
    assert result.stderr.startswith("fit: ")
    assert "feedback_g4" in result.stderr
    assert result.stdout == ""
    assert not svh.exists()


def test_command_line_fails_on_truncated_file(tmp_path, capsys):
    folder = folder_of(tmp_path, {2: "truncated_line"})
    svh = tmp_path / "fit.svh"
    assert fit.main([str(folder), "--svh", str(svh)]) == 1
    output = capsys.readouterr()
    assert output.err.startswith("fit: ") and "open_loop_g2" in output.err
    assert output.out == ""
    assert not svh.exists()
