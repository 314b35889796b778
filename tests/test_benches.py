import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "ideal_cells.spice"
VDD = 3.3
VREF = 1.3
DEFAULTS = {
    "sa_gain": 1e4, "sa_p1": 100.0, "sa_p2": 3e6, "sa_slope": 0.0, "sa_offset": 0.0,
    "sa_supply": 0.0, "sa_idd": 7e-6,
    "sb_gain": 1e4, "sb_p1": 1e3, "sb_p2": 1e8, "sb_rnoise": 1e-3,
    "sl_unit": 1e3, "sa_residual": 0.0, "sa_rout": 1.0, "rvref": 1e-3,
}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
BOLTZMANN = 1.380649e-23


def run_bench(bench, tmp_path, **changes):
    """Runs benches/BENCH.sp on the stand-ins and returns its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    params = dict(DEFAULTS, **changes)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    # A parameter that the deck sets itself takes the test's value in place.
    for index, line in enumerate(body):
        if line.startswith(".param"):
            body[index] = re.sub(
                r"\b(\w+)=(\S+)",
                lambda match: f"{match.group(1)}={params[match.group(1)]:g}" if match.group(1) in params else match.group(0),
                line)
    header = [
        f"{bench} on ideal stand-ins",
        f".param vdd={VDD} vref={VREF}",
        ".param " + " ".join(f"{name}={value:g}" for name, value in params.items()),
        f".include {CELLS}",
    ]
    (tmp_path / "spice").symlink_to(ROOT / "spice")
    (tmp_path / "deck.sp").write_text("\n".join(header + body) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
        timeout=600, env={"HOME": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, result.stdout + result.stderr


# CLOSED FORMS

def two_pole(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def ota(frequency, p, level_input=2.0):
    scale = 1 + p["sa_slope"] * (level_input - 2.0)
    return two_pole(frequency, p["sa_gain"] * scale, p["sa_p1"], p["sa_p2"])


def buffer_open(frequency, p):
    return two_pole(frequency, p["sb_gain"], p["sb_p1"], p["sb_p2"])


def buffer_closed(frequency, p):
    loop = buffer_open(frequency, p)
    return loop / (1 + loop)


def crossing(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain sampled on a fine grid."""
    magnitude = np.abs(loop)
    index = np.nonzero(magnitude < 1)[0][0]
    f_low, f_high = frequency[index - 1], frequency[index]
    m_low, m_high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    crossover = math.exp(math.log(f_low) + (math.log(f_high) - math.log(f_low)) * m_low / (m_low - m_high))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return crossover, 180 + np.interp(math.log(crossover), np.log(frequency), phase)


FREQUENCY = np.logspace(-1, 9, 200001)


def main_loop(p, gain, vout):
    vin = VREF + (vout - VREF) / gain
    return ota(FREQUENCY, p, vin) * buffer_closed(FREQUENCY, p) / gain


# LOOP

def test_loop_two_pole(tmp_path):
    figures, log = run_bench("loop", tmp_path)
    p = DEFAULTS
    crossover, margin = crossing(FREQUENCY, main_loop(p, 1, 2.0))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(p["sa_gain"] * p["sb_gain"] / (1 + p["sb_gain"])), abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    for gain in (2, 4, 8):
        assert figures[f"pm_g{gain}_deg"] == pytest.approx(crossing(FREQUENCY, main_loop(p, gain, 2.0))[1], abs=0.3)
    lag = -np.degrees(np.angle(buffer_closed(np.array([crossover]), p)))[0]
    assert figures["buffer_lag_deg"] == pytest.approx(lag, abs=0.1)


@pytest.mark.parametrize("slope", [0.2, -0.2])
def test_loop_takes_worst_level_in_both_orders(tmp_path, slope):
    figures, log = run_bench("loop", tmp_path, sa_slope=slope)
    p = dict(DEFAULTS, sa_slope=slope)
    gains = [20 * math.log10(abs(main_loop(p, 1, vout)[0])) for vout in (1.3, 2.0, 2.6)]
    margins = [crossing(FREQUENCY, main_loop(p, 1, vout))[1] for vout in (1.3, 2.0, 2.6)]
    assert figures["dc_gain_db"] == pytest.approx(min(gains), abs=0.05)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.3)
    assert figures["pm_deg"] < max(margins) - 0.5


def test_loop_without_crossover_fails(tmp_path):
    figures, log = run_bench("loop", tmp_path, sa_gain=0.5)
    assert "failed" in log or "Error" in log
    assert figures.get("pm_deg", -1000) < 0


# BUFFER LOOP

def test_buffer_loop_two_pole(tmp_path):
    figures, log = run_bench("buffer_loop", tmp_path, sb_gain=1e3, sb_p1=1e4, sb_p2=2e7)
    p = dict(DEFAULTS, sb_gain=1e3, sb_p1=1e4, sb_p2=2e7)
    crossover, margin = crossing(FREQUENCY, buffer_open(FREQUENCY, p))
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_vout20_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


# FUNCTION AND TRANSFER

def gain_errors(p):
    held = p["sb_gain"] / (1 + p["sb_gain"])
    return {gain: 100 * ((p["sa_gain"] / (1 + p["sa_gain"] * held / gain)) / gain - 1) for gain in (1, 2, 4, 8)}


@pytest.mark.parametrize("changes,worst_gain", [
    ({"sa_gain": 1e5, "sa_p1": 10.0, "sb_gain": 1e3}, 1),
    ({"sa_gain": 1e3, "sa_p1": 1e3, "sb_gain": 1e7}, 8),
])
def test_function_takes_worst_gain_in_both_orders(tmp_path, changes, worst_gain):
    figures, log = run_bench("function", tmp_path, **changes)
    errors = gain_errors(dict(DEFAULTS, **changes))
    for gain, error in errors.items():
        assert figures[f"gain_error_g{gain}_pct"] == pytest.approx(error, abs=0.005)
    assert figures["gain_error_worst_pct"] == pytest.approx(abs(errors[worst_gain]), abs=0.005)
    assert max(errors, key=lambda gain: abs(errors[gain])) == worst_gain


@pytest.mark.parametrize("offset", [5e-3, -3e-3])
def test_transfer_offset_and_sign(tmp_path, offset):
    figures, log = run_bench("transfer", tmp_path, sa_gain=1e6, sb_gain=1e8, sa_offset=offset)
    assert figures["offset_g8_mv"] == pytest.approx(1e3 * offset, abs=0.02)
    assert figures["gain_error_g8_pct"] == pytest.approx(0.0, abs=0.005)
    assert figures["ladder_ratio_error_g8_pct"] == pytest.approx(0.0, abs=0.001)


def test_transfer_gain_error(tmp_path):
    figures, log = run_bench("transfer", tmp_path, sa_gain=2e3)
    assert figures["gain_error_g8_pct"] == pytest.approx(gain_errors(dict(DEFAULTS, sa_gain=2e3))[8], abs=0.005)


# CLOSED LOOP, SUPPLY REJECTION, FEEDTHROUGH

def test_closed_loop_bandwidth(tmp_path):
    figures, log = run_bench("closed_loop", tmp_path)
    p = DEFAULTS
    response = np.abs(ota(FREQUENCY, p) / (1 + ota(FREQUENCY, p) * buffer_closed(FREQUENCY, p) / 8))
    corner = FREQUENCY[np.nonzero(response < response[0] / math.sqrt(2))[0][0]]
    assert figures["bw_g8_khz"] == pytest.approx(corner / 1e3, rel=0.01)


def test_psrr_from_output_coupling(tmp_path):
    figures, log = run_bench("psrr", tmp_path, sa_supply=0.1)
    expected = 20 * math.log10(abs(ota(np.array([1e3]), DEFAULTS)[0]) / 0.1)
    assert figures["psrr_1k_db"] == pytest.approx(expected, abs=0.1)


def test_feedthrough_at_ten_times_crossover(tmp_path):
    figures, log = run_bench("feedthrough", tmp_path)
    p = DEFAULTS
    crossover, margin = crossing(FREQUENCY, ota(FREQUENCY, p) * buffer_closed(FREQUENCY, p))
    tenfold = np.array([10 * crossover])
    response = ota(tenfold, p) / (1 + ota(tenfold, p) * buffer_closed(tenfold, p))
    assert figures["crossover_g1_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(abs(response[0])), abs=0.1)


# SUPPLY CURRENT AND NOISE

def test_supply_current(tmp_path):
    figures, log = run_bench("supply", tmp_path)
    assert figures["idd_ua"] == pytest.approx(8.0, abs=0.01)
    assert figures["vref_current_ua"] == pytest.approx(1e6 * 1.3 / 8e3, rel=0.001)


@pytest.mark.parametrize("rnoise,worst_gain", [(1e-3, 8), (1e5, 1)])
def test_noise_takes_worst_gain_in_both_orders(tmp_path, rnoise, worst_gain):
    figures, log = run_bench("noise", tmp_path, sb_rnoise=rnoise)
    four_kt = 4 * BOLTZMANN * 300.15
    expected = {
        1: math.sqrt(four_kt * (1e4 + rnoise)) * 1e9,
        8: math.sqrt(four_kt * (1e4 + 7 / 8 * 1e3 + rnoise / 64)) * 1e9,
    }
    for gain, density in expected.items():
        assert figures[f"noise_10k_g{gain}_nv"] == pytest.approx(density, rel=0.01)
    assert figures["noise_10k_nv"] == pytest.approx(expected[worst_gain], rel=0.01)


# SMALL STEP

def step_figures(gain, p=DEFAULTS):
    """Rise time (ns), overshoot (%) and settling to 0.1% (us) of the stand-ins' closed loop."""
    time, response = closed_response(gain, p, 14e-6, 700001)
    rise = time[np.argmax(response >= 0.9)] - time[np.argmax(response >= 0.1)]
    overshoot = max(0.0, 100 * (response.max() - 1))
    outside = np.nonzero(np.abs(response - 1) > 1e-3)[0]
    return rise * 1e9, overshoot, time[outside[-1]] * 1e6


def test_small_step(tmp_path):
    figures, log = run_bench("small_step", tmp_path)
    for gain in (1, 8):
        rise, overshoot, settle = step_figures(gain)
        assert figures[f"step_gain_g{gain}"] == pytest.approx(gain, rel=0.005), log
        assert figures[f"step_rise_g{gain}_ns"] == pytest.approx(rise, rel=0.02)
        assert figures[f"step_overshoot_g{gain}_pct"] == pytest.approx(overshoot, abs=0.3)
        assert figures[f"step_settle_g{gain}_us"] == pytest.approx(settle, rel=0.05)


# GAIN CHANGE, KICKBACK AND CHOPPER SETTLING

CODES = ((0, 1), (1, 0), (0, 2), (2, 0), (0, 3), (3, 1), (1, 2), (2, 1), (1, 3), (3, 2), (2, 3), (3, 0))
BAND = 1.3e-3


def held(p):
    return p["sb_gain"] / (1 + p["sb_gain"])


def settled_output(p, gain, vin):
    """DC output of the stand-ins' closed loop at a gain, input and level-dependent gain."""
    a = p["sa_gain"] * (1 + p["sa_slope"] * (vin - 2.0))
    return a * (vin - VREF * (1 - 1 / gain) + p["sa_residual"]) / (1 + a * held(p) / gain)


def closed_response(gain, p, end, points=300001):
    """Normalized step response of the stand-ins' closed loop at one gain,
    H = A / (1 + A Ab / ((1 + Ab) G)) with two-pole A and Ab."""
    from scipy import signal

    def two_pole_tf(dc, pole1, pole2):
        w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2
        return np.array([dc]), np.polymul([1 / w1, 1], [1 / w2, 1])

    ota_num, ota_den = two_pole_tf(p["sa_gain"], p["sa_p1"], p["sa_p2"])
    buffer_num, buffer_den = two_pole_tf(p["sb_gain"], p["sb_p1"], p["sb_p2"])
    numerator = np.polymul(ota_num, np.polyadd(buffer_den, buffer_num)) * gain
    denominator = np.polyadd(np.polymul(ota_den, np.polyadd(buffer_den, buffer_num)) * gain,
                             np.polymul(ota_num, buffer_num))
    time = np.linspace(0, end, points)
    _, response = signal.step(signal.lti(numerator, denominator), T=time)
    return time, response / response[-1]


def settling(time, response, height):
    outside = np.nonzero(np.abs(height) * np.abs(response - 1) > BAND)[0]
    return time[outside[-1]] * 1e6 if len(outside) else 0.0


def gain_change_expected(p):
    vin = VREF + 0.1625
    finals = [settled_output(p, 2 ** code, vin) for code in range(4)]
    settle, excursion = {}, {}
    for start, end in CODES:
        time, response = closed_response(2 ** end, p, 30e-6)
        height = finals[end] - finals[start]
        name = f"g{2 ** start}_g{2 ** end}"
        settle[name] = settling(time, response, height)
        excursion[name] = 1e3 * abs(height) * max(0.0, response.max() - 1)
    return finals, settle, excursion


@pytest.mark.parametrize("changes,worst", [
    ({}, "g1_g8"),
    ({"sa_p2": 2.5e5}, "g8_g1"),
])
def test_gain_change_takes_worst_change_in_both_orders(tmp_path, changes, worst):
    figures, log = run_bench("gain_change", tmp_path, **changes)
    p = dict(DEFAULTS, **changes)
    finals, settle, excursion = gain_change_expected(p)
    for code, level in enumerate(finals):
        assert figures[f"vout_final_g{2 ** code}_v"] == pytest.approx(level, abs=1e-4)
    # The skewed pins move the start of a change by up to 60 ns.
    for name, expected in settle.items():
        for skew in ("late", "early"):
            assert figures[f"settle_{name}_{skew}_us"] == pytest.approx(expected, abs=0.1), name
    assert max(settle, key=settle.get) == worst
    assert figures["settle_us"] == pytest.approx(settle[worst], abs=0.1)
    assert figures["settle_us"] == max(value for name, value in figures.items()
                                       if name.startswith("settle_g"))
    # With every gate off, the tap holds, so the late skew of 8 to 1 is a clean step.
    assert figures["excursion_g8_g1_late_mv"] == pytest.approx(excursion["g8_g1"], rel=0.05)
    assert figures["excursion_mv"] == max(value for name, value in figures.items()
                                          if name.startswith("excursion_g"))
    assert figures["final_error_mv"] < 0.05


def test_gain_change_vref_peak(tmp_path):
    figures, log = run_bench("gain_change", tmp_path)
    # 8 to 1 with the complements early turns every gate on and puts FB on the foot unit.
    feedback = settled_output(DEFAULTS, 8, VREF + 0.1625) * held(DEFAULTS)
    assert figures["vref_peak_ua"] == pytest.approx(1e6 * (feedback - VREF) / DEFAULTS["sl_unit"], rel=0.02)


def test_gain_change_that_never_settles_fails(tmp_path):
    figures, log = run_bench("gain_change", tmp_path, sa_p1=0.1)
    assert figures["settle_us"] == 1000


def kickback_expected(p, gain, end=30e-6, step=1e-9):
    """VOUT after 2 pF at 0 V joins through 1 kOhm, by the exact solution of the linear stand-ins."""
    from scipy.linalg import expm

    vin = VREF + 1.3 / gain
    a = p["sa_gain"] * (1 + p["sa_slope"] * (vin - 2.0))
    tau1, tau2 = 1 / (2 * math.pi * p["sa_p1"]), 1 / (2 * math.pi * p["sa_p2"])
    taub1, taub2 = 1 / (2 * math.pi * p["sb_p1"]), 1 / (2 * math.pi * p["sb_p2"])
    wiring, sample, switch, rout = 15e-15, 2e-12, 1e3, p["sa_rout"]
    # states: n2, n4, vout, sample, m2, m4
    matrix = np.zeros((6, 6))
    matrix[0, 0], matrix[0, 5] = -1 / tau1, -a / gain / tau1
    matrix[1, 0], matrix[1, 1] = 1 / tau2, -1 / tau2
    matrix[2, 1], matrix[2, 2], matrix[2, 3] = 1 / (rout * wiring), -(1 / rout + 1 / switch) / wiring, 1 / (switch * wiring)
    matrix[3, 2], matrix[3, 3] = 1 / (switch * sample), -1 / (switch * sample)
    matrix[4, 2], matrix[4, 4], matrix[4, 5] = p["sb_gain"] / taub1, -1 / taub1, -p["sb_gain"] / taub1
    matrix[5, 4], matrix[5, 5] = 1 / taub2, -1 / taub2
    forcing = np.zeros(6)
    forcing[0] = a * (vin - VREF * (1 - 1 / gain)) / tau1
    final = -np.linalg.solve(matrix, forcing)
    start = final.copy()
    start[3] = 0.0
    propagate = expm(matrix * step)
    state = start - final
    last_out = 0.0
    for index in range(1, int(end / step) + 1):
        state = propagate @ state
        if abs(state[2]) > BAND:
            last_out = index * step
    return last_out * 1e6


@pytest.mark.parametrize("changes,worst_gain", [
    ({"sa_rout": 2e4}, 8),
    ({"sa_rout": 2e4, "sa_slope": -1.5}, 1),
])
def test_kickback_takes_worst_gain_in_both_orders(tmp_path, changes, worst_gain):
    figures, log = run_bench("kickback", tmp_path, **changes)
    p = dict(DEFAULTS, **changes)
    expected = {gain: kickback_expected(p, gain) for gain in (1, 8)}
    for gain, settle in expected.items():
        assert figures[f"kickback_g{gain}_us"] == pytest.approx(settle, rel=0.03, abs=0.02)
    assert max(expected, key=expected.get) == worst_gain
    assert figures["kickback_us"] == pytest.approx(expected[worst_gain], rel=0.03, abs=0.02)


def test_kickback_that_never_settles_fails(tmp_path):
    # The output resistance alone recharges the capacitor, with a time constant of 2 ms.
    figures, log = run_bench("kickback", tmp_path, sa_rout=1e9, sa_p1=0.1)
    assert figures["kickback_us"] == 1000


def test_chop_settle(tmp_path):
    figures, log = run_bench("chop_settle", tmp_path, sa_offset=5e-3)
    p = dict(DEFAULTS, sa_offset=5e-3)
    vin = VREF + 1.3 / 16
    levels = {side: settled_output(dict(p, sa_residual=sign * 5e-3), 8, vin) for side, sign in (("a", 1), ("b", -1))}
    assert figures["vout_final_a_v"] == pytest.approx(levels["a"], abs=1e-4)
    assert figures["vout_final_b_v"] == pytest.approx(levels["b"], abs=1e-4)
    time, response = closed_response(8, p, 30e-6)
    expected = settling(time, response, levels["b"] - levels["a"])
    assert figures["settle_ab_us"] == pytest.approx(expected, abs=0.1)
    assert figures["settle_ba_us"] == pytest.approx(expected, abs=0.1)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.1)


def test_chop_settle_that_never_settles_fails(tmp_path):
    figures, log = run_bench("chop_settle", tmp_path, sa_offset=5e-3, sa_p1=0.1)
    assert figures["settle_us"] == 1000


# LOOP WITHOUT THE ADC CAPACITOR

@pytest.mark.parametrize("cadc", [2e-12, 0.0])
def test_loop_with_and_without_adc_capacitor(tmp_path, cadc):
    figures, log = run_bench("loop", tmp_path, sa_rout=2e4, cadc=cadc)
    p = DEFAULTS
    output_pole = 1 / (2 * math.pi * 2e4 * (15e-15 + cadc))
    loop = main_loop(p, 1, 2.0) / (1 + 1j * FREQUENCY / output_pole)
    crossover, margin = crossing(FREQUENCY, loop)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


# REFERENCE SOURCE RESISTANCE AND CHOPPED OFFSET

@pytest.mark.parametrize("offset", [5e-3, -3e-3])
def test_transfer_with_reference_resistance(tmp_path, offset):
    figures, log = run_bench("transfer", tmp_path, sa_gain=1e6, sb_gain=1e8, sa_offset=offset, rvref=50)
    unit = DEFAULTS["sl_unit"]
    gain = (8 * unit + 50) / (unit + 50)
    assert figures["gain_error_g8_pct"] == pytest.approx(100 * (gain / 8 - 1), abs=0.005)
    assert figures["offset_g8_mv"] == pytest.approx(1e3 * offset, abs=0.02)


def test_chop_offset_both_polarities(tmp_path):
    figures, log = run_bench("chop_offset", tmp_path, sa_gain=1e6, sb_gain=1e8, sa_offset=5e-3, sa_residual=2e-4)
    assert figures["offset_a_mv"] == pytest.approx(5.2, abs=0.02)
    assert figures["offset_b_mv"] == pytest.approx(-4.8, abs=0.02)
    assert figures["chop_offset_mv"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("offset,residual", [(5e-3, 0.0), (0.0, 2e-4), (5e-3, -1e-4)])
def test_chop_clock_average(tmp_path, offset, residual):
    figures, log = run_bench("chop_clock", tmp_path, sa_gain=1e6, sa_p1=1.0, sb_gain=1e8,
                             sa_offset=offset, sa_residual=residual)
    assert figures["chop_clock_mv"] == pytest.approx(1e3 * residual, abs=0.01)


# POWER-UP WITH THE CHOPPER PINS LOW

def test_function_release_and_power_sequence(tmp_path):
    from scipy.optimize import brentq

    figures, log = run_bench("function", tmp_path)
    p = DEFAULTS
    time, response = closed_response(1, p, 20e-6)
    # Equal chopper pins leave the stand-in at 0 V, so the release is a step to VREF at gain 1.
    expected = settling(time, response, settled_output(p, 1, VREF))
    assert figures["chop_release_us"] == pytest.approx(expected, abs=0.05)
    assert figures["vin_first_release_us"] == pytest.approx(expected, abs=0.05)
    assert figures["fb_railed_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vref_railed_ua"] == pytest.approx(-1e6 * VREF / (8 * p["sl_unit"]), rel=0.001)
    # VIN at 1.3 V with VDD at 0 V drives the stand-in's input junction through 10 kOhm.
    thermal = BOLTZMANN * 300.15 / 1.602176634e-19
    current = brentq(lambda i: 1e4 * i + thermal * math.log(i / 1e-14 + 1) - VREF, 1e-9, 1e-3)
    assert figures["vin_first_peak_ua"] == pytest.approx(1e6 * current, rel=0.01)
    assert figures["vin_peak_ua"] < 0.01
