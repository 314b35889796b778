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
LADDER_RUNS = ("n2_20", "n2_26", "p2_20", "p2_15", "n4_20", "n8_20")
LADDER_TAU_S = {"T4": 0.3e-6, "T2": 0.4e-6, "T1": 0.5e-6}
LADDER_RECOVERY = {"T4": ("n2_20", 0), "T2": ("n4_20", 1), "T1": ("n8_20", 2)}
LADDER_COUPLING = 0.35
HALVES = {"NMOS": (15e-9, 1.65, 0.9), "PMOS": (20e-9, 2.0, 0.5)}  # time constant, level, threshold
PAIR = {"q07": (1.5e5, [5.0, 2.5e6], (8e6, 0.7)), "q15": (1e5, [5.0, 2.5e6], (8e6, 1.5))}
FAST_LOOP = (8e5, [2.0, 2e6, 20e6, 60e6])
INPUT = (20e3, 1.6e-12)
OPEN_CASES = {1: "pair_q15", 2: "four_pole", 4: "four_pole", 8: "pair_q07"}
OPEN_PARAMS = {"four_pole": FOUR_POLE, "pair_q07": PAIR["q07"], "pair_q15": PAIR["q15"]}
OTA_OFFSET, OTA_RESIDUAL = 250e-6, -40e-6
BUFFER_OFFSET, BUFFER_RESIDUAL = -120e-6, 35e-6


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


# PAIR FORM

@pytest.mark.parametrize("name", ["q07", "q15"])
def test_pair_recovered_and_chosen(name):
    freq, response = case(f"pair_{name}")
    (admo, poles, (pair_hz, q)), residual = fit.fit_open_loop_forms(freq, response)
    expected_admo, expected_poles, (expected_hz, expected_q) = PAIR[name]
    assert pair_hz == pytest.approx(expected_hz, rel=0.01)
    assert q == pytest.approx(expected_q, rel=0.01)
    assert admo == pytest.approx(expected_admo, rel=0.01)
    assert poles == pytest.approx(expected_poles, rel=0.01)
    real_residual = fit.real_form(*fit.open_loop_band(freq, response, fit.OPEN_LOOP_TOP_HZ))[1]
    assert residual < 1e-6 and real_residual > 0.02


@pytest.mark.parametrize("name,params", [("four_pole", FOUR_POLE), ("fast_loop", FAST_LOOP)])
def test_real_poles_keep_the_real_form(name, params):
    freq, response = case(name)
    (admo, poles), residual = fit.fit_open_loop_forms(freq, response)
    assert admo == pytest.approx(params[0], rel=0.01)
    assert poles == pytest.approx(params[1], rel=0.01)
    pair_residual = fit.log_error(
        fit.log_open_loop(freq[freq <= 10e6], *fit.fit_open_loop_pair(freq, response)),
        fit.unwrapped_log(response[freq <= 10e6]))
    assert residual < 1e-6 < pair_residual


def test_pair_at_lowest_q_is_written_as_real_poles():
    freq = np.geomspace(0.1, 1e9, 201)
    response = fit.open_loop(freq, 2e5, [5.0, 2.5e6], (12e6, 0.5))
    (admo, poles), residual = fit.fit_open_loop_forms(freq, response)
    assert poles == pytest.approx([5.0, 2.5e6, 12e6, 12e6], rel=0.01)
    assert residual < 1e-3


def test_pair_at_highest_q_is_dropped():
    # A feedforward zero above the band lifts |A| as a resonance would, and the pair
    # form fits it slightly better with its Q and frequency pinned at their bounds.
    freq = np.geomspace(0.1, 1e9, 401)
    response = fit.open_loop(freq, 3e5, [5.0, 6.7e6, 300e6, 300e6]) * (1 + 1j * freq / 40e6)
    band = fit.open_loop_band(freq, response, fit.OPEN_LOOP_TOP_HZ)
    (_, _, (_, q)), pair_residual = fit.pair_form(*band)
    assert q == pytest.approx(fit.PAIR_Q_RANGE[1], rel=1e-6)
    params, residual = fit.fit_open_loop_forms(freq, response)
    assert not fit.is_pair(params)
    assert pair_residual < residual < fit.RESIDUAL_LIMIT


def test_pair_phase_is_continuous():
    freq = np.geomspace(1e3, 1e9, 4001)
    params = (1e4, [1e3, 1e8], (3e6, 5.0))
    flat = (1.0, 1e12, 1e12, 1e12)
    phase = fit.loop_phase_deg(freq, params, flat)
    reference = np.degrees(np.unwrap(np.angle(fit.open_loop(freq, *params) * fit.feedback(freq, *flat))))
    assert phase == pytest.approx(reference, abs=1e-6)
    assert phase[-1] < -270


def test_pair_loop_margin():
    open_params = (3e4, [1e2, 30e6], (3e6, 1.5))
    feedback_params = (0.5, 1e12, 1e12, 1e12)
    ugf, margin = fit.loop_margin(open_params, feedback_params)
    reference_ugf, reference_margin_deg = reference_margin(open_params, feedback_params)
    assert ugf == pytest.approx(reference_ugf, rel=1e-3)
    assert margin == pytest.approx(reference_margin_deg, abs=0.05)
    assert 30 < margin < 45


# INPUT POLE

def input_time_constants(source):
    tau_pin = fit.fit_time_constant("input_pin", *case("input_pin"))[0]
    tau_source = fit.fit_time_constant("input_source", *case(source))[0]
    return tau_pin, tau_source


def test_input_rc_recovered():
    tau_pin, tau_source = input_time_constants("input_source")
    assert tau_pin == pytest.approx(INPUT[0] * INPUT[1], rel=1e-4)
    assert tau_source == pytest.approx((10e3 + INPUT[0]) * INPUT[1], rel=1e-4)
    assert fit.input_rc(tau_pin, tau_source, 10e3) == pytest.approx(INPUT, rel=0.01)
    assert fit.input_rc(tau_pin, tau_source, 5e3) == pytest.approx((INPUT[0] / 2, INPUT[1] * 2), rel=0.01)


def test_input_rc_refuses_source_faster_than_pin():
    with pytest.raises(fit.FitError, match="not above"):
        fit.input_rc(*input_time_constants("input_source_fast"), 10e3)


def test_input_pole_refuses_short_sweep():
    with pytest.raises(fit.FitError, match="input_pin: .*short of the fit band"):
        fit.fit_time_constant("input_pin", *case("short_band"))


# CLOSED LOOP

@pytest.mark.parametrize("name,gain", [("four_pole", 1), ("four_pole", 8), ("pair_q15", 1), ("pair_q07", 8)])
def test_closed_loop_check_passes_consistent_data(name, gain):
    freq, measured = case(f"closed_{name}_g{gain}")
    errors = fit.check_closed_loop(gain, freq, measured, OPEN_PARAMS[name], FEEDBACK[gain], INPUT)
    assert errors == pytest.approx((0, 0), abs=1e-6)


def test_closed_loop_shape():
    freq, measured = case("closed_four_pole_g1")
    bandwidth, peaking = fit.closed_loop_shape("four_pole", freq, measured)
    dense = np.geomspace(1e5, 1e7, 200001)
    magnitude = np.abs(fit.input_pole(dense, *INPUT) * fit.closed_loop(dense, FOUR_POLE, FEEDBACK[1]))
    dc = abs(measured[0])
    assert bandwidth == pytest.approx(dense[np.nonzero(magnitude < dc / math.sqrt(2))[0][0]], rel=0.003)
    assert peaking == pytest.approx(magnitude.max() / dc, rel=0.003)
    assert peaking > 1.05
    assert fit.closed_loop_shape("four_pole", freq, case("closed_four_pole_g8")[1])[1] == pytest.approx(1, abs=1e-9)


def test_closed_loop_check_refuses_narrow_bandwidth():
    freq, measured = case("closed_narrow_g8")
    with pytest.raises(fit.FitError, match=r"gain 8: closed-loop bandwidth .* \+5\.0 %"):
        fit.check_closed_loop(8, freq, measured, FOUR_POLE, FEEDBACK[8], INPUT)


def test_closed_loop_check_refuses_fit_that_passes_the_residual_limit():
    # A pair of Q 1.5 at 18 MHz in place of the poles at 2, 20 and 60 MHz, the rest fitted.
    distorting = (8e5, [2.008, 1.715e6], (18e6, 1.5))
    freq, response = fit.cut_band(*case("fast_loop"), fit.OPEN_LOOP_TOP_HZ)
    residual = fit.log_error(fit.log_open_loop(freq, *distorting), fit.unwrapped_log(response))
    assert 0.03 < residual < fit.RESIDUAL_LIMIT

    freq, measured = case("closed_fast_loop_g1")
    with pytest.raises(fit.FitError, match=r"gain 1: closed-loop bandwidth 2\.096 MHz fitted against 2\.184 MHz"):
        fit.check_closed_loop(1, freq, measured, distorting, FEEDBACK[1], INPUT)
    assert fit.check_closed_loop(1, freq, measured, FAST_LOOP, FEEDBACK[1], INPUT) == pytest.approx((0, 0), abs=1e-6)


def test_closed_loop_check_refuses_wrong_peaking():
    # The bandwidth of this fit is 1.0 % above the measured one, the peaking 6.2 %.
    freq, measured = case("closed_four_pole_g1")
    with pytest.raises(fit.FitError, match=r"gain 1: closed-loop peaking 1\.1804 fitted against 1\.1116 measured"):
        fit.check_closed_loop(1, freq, measured, (2e5, [5.0, 2.2e6], (10e6, 0.7)), FEEDBACK[1], INPUT)


def test_closed_loop_check_includes_input_pole():
    freq, measured = case("closed_four_pole_g2")
    with pytest.raises(fit.FitError, match="gain 2: closed-loop bandwidth"):
        fit.check_closed_loop(2, freq, measured, FOUR_POLE, FEEDBACK[2], (2 * INPUT[0], INPUT[1]))


# FIGURES

def figures_case(name):
    return fit.read_figures(CASES / f"fit_{name}.txt")


def test_offsets_known_answer():
    values = fit.large_signal(figures_case("figures"), PAIR["q07"][0], FEEDBACK[8][0])
    assert values["OTA_OFFSET_NOMINAL_V"] == pytest.approx(OTA_OFFSET, rel=1e-6)
    assert values["OTA_RESIDUAL_NOMINAL_V"] == pytest.approx(OTA_RESIDUAL, rel=1e-6)
    assert values["BUFFER_OFFSET_NOMINAL_V"] == pytest.approx(BUFFER_OFFSET, rel=1e-6)
    assert values["BUFFER_RESIDUAL_NOMINAL_V"] == pytest.approx(BUFFER_RESIDUAL, rel=1e-6)


def test_offsets_follow_admo():
    # OUT / ADMO is 4.7 uV here, so half the ADMO moves the residual by about 12 %.
    values = fit.large_signal(figures_case("figures"), PAIR["q07"][0] / 2, FEEDBACK[8][0])
    assert abs(values["OTA_RESIDUAL_NOMINAL_V"] / OTA_RESIDUAL - 1) > 0.05


def test_figures_passed_through():
    figures = figures_case("figures")
    values = fit.large_signal(figures, PAIR["q07"][0], FEEDBACK[8][0])
    for pattern in fit.CODE_PATTERNS:
        assert values[f"CODE_GAIN_{pattern}"] == 1 + int(pattern, 2) / 8
    assert (values["SWING_TOP_V"], values["SWING_BOTTOM_V"]) == (0.21, 0.17)
    assert (values["SLEW_RISE_V_PER_US"], values["SLEW_FALL_V_PER_US"]) == (3.4, 2.9)
    assert (values["CHOP_KICK_AB_V"], values["CHOP_KICK_BA_V"]) == (0.012, -0.007)
    # the output shifts of equal pins, referred to the input through the gain-8 feedback
    assert values["CHOP_LOW_SHIFT_V"] == pytest.approx((1.7 - 2.0002) * FEEDBACK[8][0], rel=1e-9)
    assert values["CHOP_HIGH_SHIFT_V"] == pytest.approx((2.01 - 2.0002) * FEEDBACK[8][0], rel=1e-9)
    names = [name for heading, group in fit.PACKAGE_SECTIONS for name in group if heading != "LADDER"]
    assert sorted(values) == sorted(names)


@pytest.mark.parametrize("name,message", [
    ("figures_missing", r"fit_figures_missing\.txt: no chop_kick_ba_v$"),
    ("figures_garbled", r"fit_figures_garbled\.txt:13: slew_fall_v_per_us is not a number"),
    ("figures_not_finite", r"fit_figures_not_finite\.txt:9: dc_tap_b_v is not finite"),
    ("figures_absent", "no such file"),
])
def test_figures_refuse_broken_file(name, message):
    with pytest.raises(fit.FitError, match=message):
        figures_case(name)


def test_figures_refuse_name_given_twice(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text((CASES / "fit_figures.txt").read_text() + "swing_top_v = 0.3\n")
    with pytest.raises(fit.FitError, match="figures.txt:30: swing_top_v is given twice"):
        fit.read_figures(path)


@pytest.mark.parametrize("name,value,message", [
    ("slew_rise_v_per_us", -3.4, "not positive"),
    ("slew_fall_v_per_us", 0.0, "not positive"),
    ("swing_top_v", 1.6, "outside"),
    ("swing_bottom_v", -0.01, "outside"),
    ("code_gain_1011", 0.0, "not positive"),
    ("chop_low_vout_v", -0.2, "outside VSS to VDD"),
    ("chop_high_vout_v", 3.5, "outside VSS to VDD"),
])
def test_figures_refuse_implausible_value(name, value, message):
    figures = figures_case("figures")
    figures[name] = value
    with pytest.raises(fit.FitError, match=f"{name} .*{message}"):
        fit.large_signal(figures, PAIR["q07"][0], FEEDBACK[8][0])


# COMMAND LINE

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
DECLARATION = re.compile(r"^  localparam (real|integer) (\w+) = (-?\d\.\d{5}e[+-]\d{2}|\d+);$")


def folder_of(tmp_path, open_cases, closed_cases=None):
    folder = tmp_path / "synthetic"
    folder.mkdir()
    closed_cases = {**OPEN_CASES, **open_cases, **(closed_cases or {})}
    for gain in GAINS:
        shutil.copy(CASES / f"fit_{open_cases.get(gain, OPEN_CASES[gain])}.txt", folder / f"open_loop_g{gain}")
        shutil.copy(CASES / f"fit_feedback_g{gain}.txt", folder / f"feedback_g{gain}")
        shutil.copy(CASES / f"fit_closed_{closed_cases[gain]}_g{gain}.txt", folder / f"closed_loop_g{gain}")
    shutil.copy(CASES / "fit_input_pin.txt", folder / "input_pin")
    shutil.copy(CASES / "fit_input_source.txt", folder / "input_source")
    for run in LADDER_RUNS:
        shutil.copy(CASES / f"fit_ladder_{run}.txt", folder / f"ladder_{run}")
    return folder


def arguments(folder, svh, figures="figures", *extra):
    return [str(folder), "--svh", str(svh), "--figures", str(CASES / f"fit_{figures}.txt"), *extra]


def run_fit(folder, svh, figures="figures"):
    return subprocess.run(
        [sys.executable, str(ROOT / "model" / "fit.py"), *arguments(folder, svh, figures), "--label", "synthetic"],
        capture_output=True, text=True, timeout=120)


def read_package(svh):
    """Declarations of the package by name, each as (type, value), and the section headings."""
    lines = svh.read_text().splitlines()
    assert lines[1] == "package artpga_fit;"
    assert lines[-1] == "endpackage"
    declarations = {}
    headings = []
    for line in lines[2:-1]:
        if line.startswith("  // "):
            headings.append(line[5:])
            continue
        if not line:
            continue
        match = DECLARATION.match(line)
        assert match, line
        kind, name, value = match.groups()
        assert name not in declarations
        declarations[name] = (kind, float(value) if kind == "real" else int(value))
    return lines[0], headings, declarations


def package_names():
    names = []
    for gain in GAINS:
        names += [f"ADMO_G{gain}", f"POLE1_G{gain}_HZ", f"POLE2_G{gain}_HZ", f"PAIR_G{gain}",
                  f"POLE3_G{gain}_HZ", f"POLE4_G{gain}_HZ", f"PAIR_G{gain}_HZ", f"PAIR_Q_G{gain}",
                  f"FB_GAIN_G{gain}", f"FB_ZERO_G{gain}_HZ", f"FB_POLE1_G{gain}_HZ", f"FB_POLE2_G{gain}_HZ"]
    names += ["INPUT_R_OHM", "INPUT_C_F"]
    names += ["SWING_TOP_V", "SWING_BOTTOM_V", "SLEW_RISE_V_PER_US", "SLEW_FALL_V_PER_US"]
    names += [f"CODE_GAIN_{pattern}" for pattern in (
        "0000", "0001", "0010", "0011", "0100", "0111", "1000", "1011", "1100", "1101", "1110", "1111")]
    names += ["LADDER_TAU_T4_S", "LADDER_TAU_T2_S", "LADDER_TAU_T1_S", "LADDER_COUPLING",
              "NMOS_SHORT_TAU_S", "NMOS_SHORT_LEVEL_V", "NMOS_THRESHOLD_V",
              "PMOS_SHORT_TAU_S", "PMOS_SHORT_LEVEL_V", "PMOS_THRESHOLD_V"]
    names += ["OTA_OFFSET_NOMINAL_V", "OTA_RESIDUAL_NOMINAL_V", "BUFFER_OFFSET_NOMINAL_V",
              "BUFFER_RESIDUAL_NOMINAL_V", "CHOP_KICK_AB_V", "CHOP_KICK_BA_V", "CHOP_LOW_SHIFT_V", "CHOP_HIGH_SHIFT_V"]
    return names


def test_command_line(tmp_path):
    folder = folder_of(tmp_path, {})
    svh = tmp_path / "fit.svh"
    result = run_fit(folder, svh)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    names = []
    for gain in GAINS:
        names += [f"loop_ugf_g{gain}_mhz", f"loop_pm_g{gain}_deg", f"fit_form_g{gain}",
                  f"closed_bw_error_g{gain}_pct", f"closed_peak_error_g{gain}_pct"]
    assert list(figures) == names + ["fit_residual_pct", "input_pole_mhz", "slew_rise_v_per_us",
                                     "slew_fall_v_per_us", "swing_top_v", "swing_bottom_v",
                                     "ota_offset_uv", "buffer_offset_uv",
                                     "ladder_tau_t4_us", "ladder_tau_t2_us", "ladder_tau_t1_us", "ladder_coupling",
                                     "nmos_short_tau_ns", "nmos_threshold_v", "pmos_short_tau_ns", "pmos_threshold_v"]
    for gain in GAINS:
        ugf, margin = fit.loop_margin(OPEN_PARAMS[OPEN_CASES[gain]], FEEDBACK[gain])
        assert figures[f"loop_ugf_g{gain}_mhz"] == pytest.approx(ugf / 1e6, abs=0.002)
        assert figures[f"loop_pm_g{gain}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures[f"fit_form_g{gain}"] == (1 if OPEN_CASES[gain].startswith("pair") else 0)
        assert figures[f"closed_bw_error_g{gain}_pct"] == 0.0
        assert figures[f"closed_peak_error_g{gain}_pct"] == 0.0
    assert figures["fit_residual_pct"] == 0.0
    assert figures["input_pole_mhz"] == pytest.approx(1 / (2 * math.pi * INPUT[0] * INPUT[1]) / 1e6, abs=0.001)
    assert figures["ota_offset_uv"] == 250.0
    assert figures["buffer_offset_uv"] == -120.0

    title, headings, values = read_package(svh)
    assert title == f"// Generated by model/fit.py from {folder} (synthetic); do not edit."
    assert headings == [f"GAIN {gain}" for gain in GAINS] + [
        "INPUT POLE", "OUTPUT RANGE AND SLEW", "GAIN PINS THAT DO NOT COMPLEMENT", "LADDER", "CHOPPER"]
    assert list(values) == package_names()
    integers = {name for name, (kind, _) in values.items() if kind == "integer"}
    assert integers == {f"PAIR_G{gain}" for gain in GAINS}

    values = {name: value for name, (_, value) in values.items()}
    for gain in GAINS:
        pair = values[f"PAIR_G{gain}"]
        assert pair == figures[f"fit_form_g{gain}"]
        real_poles = [values[f"POLE{index}_G{gain}_HZ"] for index in (3, 4)]
        pair_values = [values[f"PAIR_G{gain}_HZ"], values[f"PAIR_Q_G{gain}"]]
        assert all(value > 0 for value in (pair_values if pair else real_poles))
        assert all(value == 0 for value in (real_poles if pair else pair_values))
    assert values["ADMO_G2"] == pytest.approx(2e5, rel=0.01)
    assert [values[f"POLE{index}_G4_HZ"] for index in range(1, 5)] == pytest.approx(FOUR_POLE[1], rel=0.01)
    assert values["ADMO_G8"] == pytest.approx(PAIR["q07"][0], rel=0.01)
    assert [values["POLE1_G8_HZ"], values["POLE2_G8_HZ"]] == pytest.approx(PAIR["q07"][1], rel=0.01)
    assert [values["PAIR_G8_HZ"], values["PAIR_Q_G8"]] == pytest.approx(PAIR["q07"][2], rel=0.01)
    assert values["PAIR_Q_G1"] == pytest.approx(1.5, rel=0.01)
    assert values["FB_GAIN_G8"] == pytest.approx(0.125, rel=1e-4)
    assert values["INPUT_R_OHM"] == pytest.approx(INPUT[0], rel=0.01)
    assert values["INPUT_C_F"] == pytest.approx(INPUT[1], rel=0.01)
    assert values["OTA_OFFSET_NOMINAL_V"] == pytest.approx(OTA_OFFSET, rel=1e-4)
    assert values["OTA_RESIDUAL_NOMINAL_V"] == pytest.approx(OTA_RESIDUAL, rel=1e-4)
    assert values["BUFFER_OFFSET_NOMINAL_V"] == pytest.approx(BUFFER_OFFSET, rel=1e-4)
    assert values["BUFFER_RESIDUAL_NOMINAL_V"] == pytest.approx(BUFFER_RESIDUAL, rel=1e-4)
    assert values["CODE_GAIN_0111"] == 1.875
    assert values["CHOP_LOW_SHIFT_V"] == pytest.approx((1.7 - 2.0002) * FEEDBACK[8][0], rel=1e-5)


def test_command_line_source_resistance(tmp_path):
    folder = folder_of(tmp_path, {})
    svh = tmp_path / "fit.svh"
    assert fit.main(arguments(folder, svh, "figures", "--source-ohm", "5e3")) == 0
    values = {name: value for name, (_, value) in read_package(svh)[2].items()}
    assert values["INPUT_R_OHM"] == pytest.approx(INPUT[0] / 2, rel=0.01)
    assert values["INPUT_C_F"] == pytest.approx(INPUT[1] * 2, rel=0.01)


@pytest.mark.parametrize("worst", [1, 8])
def test_command_line_reports_worst_residual(tmp_path, capsys, worst):
    best = 9 - worst
    folder = folder_of(tmp_path, {worst: "ripple_large", best: "ripple_small"})
    assert fit.main(arguments(folder, tmp_path / "fit.svh")) == 0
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
    folder = folder_of(tmp_path, {2: "truncated_line"}, {2: "four_pole"})
    svh = tmp_path / "fit.svh"
    assert fit.main(arguments(folder, svh)) == 1
    output = capsys.readouterr()
    assert output.err.startswith("fit: ") and "open_loop_g2" in output.err
    assert output.out == ""
    assert not svh.exists()


@pytest.mark.parametrize("change,message", [
    ("closed_narrow_g8", "gain 8: closed-loop bandwidth"),
    ("input_source_fast", "input: time constant from the source"),
    ("no_input_pin", "input_pin: no such file"),
    ("no_closed_loop", "closed_loop_g4: no such file"),
])
def test_command_line_refuses(tmp_path, change, message):
    folder = folder_of(tmp_path, {})
    if change == "closed_narrow_g8":
        shutil.copy(CASES / "fit_closed_narrow_g8.txt", folder / "closed_loop_g8")
    elif change == "input_source_fast":
        shutil.copy(CASES / "fit_input_source_fast.txt", folder / "input_source")
    elif change == "no_input_pin":
        (folder / "input_pin").unlink()
    else:
        (folder / "closed_loop_g4").unlink()
    svh = tmp_path / "fit.svh"
    result = run_fit(folder, svh)
    assert result.returncode == 1
    assert result.stderr.startswith("fit: ") and message in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert result.stdout == ""
    assert not svh.exists()


@pytest.mark.parametrize("figures,message", [
    ("figures_missing", "no chop_kick_ba_v"),
    ("figures_garbled", "slew_fall_v_per_us is not a number"),
    ("figures_not_finite", "dc_tap_b_v is not finite"),
])
def test_command_line_refuses_broken_figures(tmp_path, capsys, figures, message):
    folder = folder_of(tmp_path, {})
    svh = tmp_path / "fit.svh"
    assert fit.main(arguments(folder, svh, figures)) == 1
    output = capsys.readouterr()
    assert output.err.startswith("fit: ") and message in output.err
    assert output.out == ""
    assert not svh.exists()


# LADDER

def ladder_case(run, vref=1.3):
    return fit.ladder_nodes(CASES / f"fit_ladder_{run}.txt", vref)


@pytest.mark.parametrize("node", ["T4", "T2", "T1"])
def test_ladder_recovery_time(node):
    run, index = LADDER_RECOVERY[node]
    time, _, deviations = ladder_case(run)
    assert fit.recovery_time(run, time, deviations[index]) == pytest.approx(LADDER_TAU_S[node], rel=0.01)


@pytest.mark.parametrize("run, half", [("n2_20", "NMOS"), ("p2_20", "PMOS")])
def test_ladder_short_strength(run, half):
    time, fb, deviations = ladder_case(run)
    reach = 0.5 * (fb[0] - 1.3)
    assert 1 / fit.short_strength(run, time, deviations[0], reach) == pytest.approx(HALVES[half][0], rel=0.01)


@pytest.mark.parametrize("nmos, levels, threshold", [(True, (1.65, 1.95), 0.9), (False, (2.0, 1.5), 0.5)])
def test_ladder_threshold_in_both_kinds(nmos, levels, threshold):
    def strength(level):
        overdrive = 3.3 - level - threshold if nmos else level - threshold
        return 2e7 * overdrive ** 2
    found = fit.threshold("half", [strength(level) for level in levels], list(levels), 3.3, nmos)
    assert found == pytest.approx(threshold, abs=1e-9)


def test_ladder_half_off_at_the_upper_level():
    # no pull at the second level puts the threshold exactly there
    assert fit.threshold("half", [4e7, 0.0], [1.65, 1.95], 3.3, True) == pytest.approx(3.3 - 1.95)


def test_ladder_half_stronger_at_the_upper_level_fails():
    with pytest.raises(fit.FitError, match="not weaker"):
        fit.threshold("NMOS halves", [1e7, 4e7], [1.65, 1.95], 3.3, True)


def test_ladder_fit(tmp_path):
    values = fit.fit_ladder(folder_of(tmp_path, {}), 1.3, 3.3)
    for node, tau in LADDER_TAU_S.items():
        assert values[f"LADDER_TAU_{node}_S"] == pytest.approx(tau, rel=0.01)
    assert values["LADDER_COUPLING"] == pytest.approx(LADDER_COUPLING, rel=0.01)
    for half, (tau, level, threshold) in HALVES.items():
        assert values[f"{half}_SHORT_TAU_S"] == pytest.approx(tau, rel=0.01)
        assert values[f"{half}_SHORT_LEVEL_V"] == pytest.approx(level, abs=1e-6)
        assert values[f"{half}_THRESHOLD_V"] == pytest.approx(threshold, abs=0.01)


def test_ladder_halves_at_one_level_fail(tmp_path):
    # Both NMOS runs at the same level and pull leave the threshold undetermined.
    folder = folder_of(tmp_path, {})
    shutil.copy(CASES / "fit_ladder_n2_20.txt", folder / "ladder_n2_26")
    with pytest.raises(fit.FitError, match="NMOS halves"):
        fit.fit_ladder(folder, 1.3, 3.3)


def test_ladder_growing_deviation_fails():
    time, _, deviations = ladder_case("growing_n4_20")
    with pytest.raises(fit.FitError, match="does not decay"):
        fit.recovery_time("n4_20", time, deviations[1])


def test_ladder_record_cut_before_the_release_fails(tmp_path):
    path = tmp_path / "ladder_n2_20"
    path.write_text("\n".join((CASES / "fit_ladder_n2_20.txt").read_text().splitlines()[:900]) + "\n")
    time, _, deviations = fit.ladder_nodes(path, 1.3)
    with pytest.raises(fit.FitError, match="before the recovery"):
        fit.recovery_time("n2_20", time, deviations[0])


@pytest.mark.parametrize("text, message", [
    (" 1.0e-6 1.65 1.0e-6 2.0 1.0e-6 1.65 1.0e-6 1.48 1.0e-6\n" * 20, "9 columns"),
    (" 1.0e-6 1.65 1.0e-6 2.O 1.0e-6 1.65 1.0e-6 1.48 1.0e-6 1.39\n" * 20, "not a number"),
])
def test_ladder_broken_record_fails(tmp_path, text, message):
    path = tmp_path / "ladder_n2_20"
    path.write_text(text)
    with pytest.raises(fit.FitError, match=message):
        fit.read_record(path, 5)


def test_command_line_fails_without_ladder_record(tmp_path):
    folder = folder_of(tmp_path, {})
    (folder / "ladder_n8_20").unlink()
    svh = tmp_path / "fit.svh"
    result = run_fit(folder, svh)
    assert result.returncode == 1
    assert "ladder_n8_20: no such file" in result.stderr
    assert not svh.exists()
