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
    "sl_unit": 1e3,
}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
BOLTZMANN = 1.380649e-23


def run_bench(bench, tmp_path, **changes):
    """Runs benches/BENCH.sp on the stand-ins and returns its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    params = dict(DEFAULTS, **changes)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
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
    from scipy import signal

    def two_pole_tf(dc, pole1, pole2):
        w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2
        return np.array([dc]), np.polymul([1 / w1, 1], [1 / w2, 1])

    ota_num, ota_den = two_pole_tf(p["sa_gain"], p["sa_p1"], p["sa_p2"])
    buffer_num, buffer_den = two_pole_tf(p["sb_gain"], p["sb_p1"], p["sb_p2"])
    # H = A / (1 + A Ab / ((1 + Ab) G)), with A = a/d and Ab = b/e
    numerator = np.polymul(ota_num, np.polyadd(buffer_den, buffer_num)) * gain
    denominator = np.polyadd(np.polymul(ota_den, np.polyadd(buffer_den, buffer_num)) * gain,
                             np.polymul(ota_num, buffer_num))
    time = np.linspace(0, 14e-6, 700001)
    _, response = signal.step(signal.lti(numerator, denominator), T=time)
    final = response[-1]
    rise = time[np.argmax(response >= 0.9 * final)] - time[np.argmax(response >= 0.1 * final)]
    overshoot = max(0.0, 100 * (response.max() - final) / final)
    outside = np.nonzero(np.abs(response - final) > 1e-3 * final)[0]
    return rise * 1e9, overshoot, time[outside[-1]] * 1e6


def test_small_step(tmp_path):
    figures, log = run_bench("small_step", tmp_path)
    for gain in (1, 8):
        rise, overshoot, settle = step_figures(gain)
        assert figures[f"step_gain_g{gain}"] == pytest.approx(gain, rel=0.005), log
        assert figures[f"step_rise_g{gain}_ns"] == pytest.approx(rise, rel=0.02)
        assert figures[f"step_overshoot_g{gain}_pct"] == pytest.approx(overshoot, abs=0.3)
        assert figures[f"step_settle_g{gain}_us"] == pytest.approx(settle, rel=0.05)
