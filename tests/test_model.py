import csv
import math
import re
import shutil
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
GAINS = (1, 2, 4, 8)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
PARAMETER = re.compile(r"^localparam real (\w+) = (\S+);$")
SWEEP = {"START_HZ": 150e3, "STOP_HZ": 2.4e6, "POINTS_PER_DECADE": 20}

Run = namedtuple("Run", "returncode output figures table")


def simulate(folder, bench, fit_text, step_ns=None, parameters=None, source=None):
    """Compiles artpga_model with one bench and FIT_TEXT as artpga_fit.svh, then runs it."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    include = folder / "fit"
    include.mkdir(parents=True)
    if fit_text is not None:
        (include / "artpga_fit.svh").write_text(fit_text)
    overrides = dict(parameters or {})
    if step_ns is not None:
        overrides["STEP_NS"] = step_ns
    command = ["iverilog", "-g2012", "-I", str(include), "-I", str(MODEL), "-o", str(folder / "bench.vvp")]
    command += [f"-P{bench}.{name}={value}" for name, value in overrides.items()]
    command += [str(MODEL / "artpga_model.sv"), str(source or MODEL / f"{bench}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0:
        return Run(compiled.returncode, compiled.stdout + compiled.stderr, {}, None)

    table = folder / "out.csv"
    result = subprocess.run(
        ["vvp", "-n", str(folder / "bench.vvp"), f"+out={table}"],
        capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    rows = list(csv.DictReader(table.open())) if table.exists() else None
    return Run(result.returncode, result.stdout + result.stderr, figures, rows)


def case_text(name):
    return (CASES / f"model_{name}.svh").read_text()


def parameters_of(text):
    values = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    assert len(values) == 36, "case file does not hold the four sets of nine"
    return values


# CLOSED FORMS

def sections(freq, *poles_hz):
    response = np.ones_like(np.asarray(freq, dtype=complex))
    for pole in poles_hz:
        response = response / (1 + 1j * np.asarray(freq) / pole)
    return response


def closed_loop(p, gain, freq, feedback=True):
    open_loop = p[f"ADMO_G{gain}"] * sections(freq, *(p[f"POLE{k}_G{gain}_HZ"] for k in range(1, 5)))
    if not feedback:
        return open_loop / (1 + open_loop / gain)
    back = (p[f"FB_GAIN_G{gain}"] * (1 + 1j * np.asarray(freq) / p[f"FB_ZERO_G{gain}_HZ"])
            * sections(freq, p[f"FB_POLE1_G{gain}_HZ"], p[f"FB_POLE2_G{gain}_HZ"]))
    return open_loop / (1 + open_loop * back)


def bandwidth(p, gain, feedback=True):
    target = abs(closed_loop(p, gain, 0.0, feedback)) * 10 ** (-3 / 20)
    return brentq(lambda f: abs(closed_loop(p, gain, f, feedback)) - target, 1e3, 1e8, xtol=1e-3)


def factor(pole_hz):
    return np.array([1 / (2 * math.pi * pole_hz), 1.0]) if pole_hz < 1e14 else np.array([1.0])


def step_figures(p, gain):
    """Rise time (ns), overshoot (%) and 0.1% settling time (us) of the closed loop."""
    forward = np.array([1.0])
    for k in range(1, 5):
        forward = np.polymul(forward, factor(p[f"POLE{k}_G{gain}_HZ"]))
    back = np.polymul(factor(p[f"FB_POLE1_G{gain}_HZ"]), factor(p[f"FB_POLE2_G{gain}_HZ"]))
    numerator = p[f"ADMO_G{gain}"] * back
    denominator = np.polyadd(np.polymul(forward, back),
                             p[f"ADMO_G{gain}"] * p[f"FB_GAIN_G{gain}"] * factor(p[f"FB_ZERO_G{gain}_HZ"]))
    time = np.linspace(0, 40e-6, 40001)
    _, response = signal.step(signal.lti(numerator, denominator), T=time)
    response /= numerator[-1] / denominator[-1]

    def crossing(level):
        index = np.argmax(response >= level)
        return np.interp(level, response[index - 1:index + 1], time[index - 1:index + 1])

    outside = np.nonzero(abs(response - 1) > 1e-3)[0][-1]
    return ((crossing(0.9) - crossing(0.1)) * 1e9, max(0.0, 100 * (response.max() - 1)),
            time[outside + 1] * 1e6)


# LONG RUNS, TWO AT A TIME

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    jobs = {
        "feedback_fine": ("tones", "feedback", 1.0, None),
        "sweep": ("sweep", "feedback", None, SWEEP),
        "one_pole": ("tones", "one_pole", None, None),
        "feedback": ("tones", "feedback", None, None),
        "step": ("step", "one_pole", None, None),
        "step_feedback": ("step", "feedback", None, None),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {
            name: pool.submit(simulate, tmp_path_factory.mktemp(name), bench, case_text(case), step, extra)
            for name, (bench, case, step, extra) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def figures_of(run):
    assert run.returncode == 0, run.output
    return run.figures


# TONES

def test_tones_one_pole(runs):
    figures = figures_of(runs["one_pole"])
    assert figures["model_gain_g8"] == pytest.approx(8 / (1 + 8e-5), rel=0.005)
    assert figures["model_bw_g8_khz"] == pytest.approx(10 * (1 + 1e5 / 8) / 1e3, rel=0.005)


def test_tones_close_through_feedback_function(runs):
    p = parameters_of(case_text("feedback"))
    expected = bandwidth(p, 8) / 1e3
    assert bandwidth(p, 8, feedback=False) / 1e3 < 0.7 * expected
    figures = figures_of(runs["feedback"])
    assert figures["model_gain_g8"] == pytest.approx(abs(closed_loop(p, 8, 0.0)), rel=0.001)
    assert figures["model_bw_g8_khz"] == pytest.approx(expected, rel=0.01)


def test_tones_independent_of_step(runs):
    coarse = figures_of(runs["feedback"])
    fine = figures_of(runs["feedback_fine"])
    for name in ("model_gain_g8", "model_bw_g8_khz"):
        assert fine[name] == pytest.approx(coarse[name], rel=0.003)


def test_tones_fail_without_fit(tmp_path):
    run = simulate(tmp_path, "tones", None)
    assert run.returncode != 0
    assert "artpga_fit.svh" in run.output
    assert not run.figures


def truncated(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


# A truncated fit, a loop with positive feedback, and a closed loop near 125 MHz,
# above the highest tone.
@pytest.mark.parametrize("change, message", [
    (truncated, "FB_POLE2_G8_HZ"),
    (lambda text: text.replace("FB_GAIN_G8 = 1.25000e-01", "FB_GAIN_G8 = -1.25000e-01"), "not settled"),
    (lambda text: text.replace("POLE1_G8_HZ = 1.00000e+01", "POLE1_G8_HZ = 1.00000e+04"), "no -3 dB point"),
])
def test_tones_fail_on_broken_fit(tmp_path, change, message):
    text = change(case_text("one_pole"))
    assert text != case_text("one_pole")
    run = simulate(tmp_path, "tones", text)
    assert run.returncode != 0
    assert message in run.output
    assert not run.figures


# STEP

def test_step_one_pole(runs):
    run = runs["step"]
    figures = figures_of(run)
    for gain in GAINS:
        corner = 10 * (1 + 1e5 / gain)
        assert figures[f"step_gain_g{gain}"] == pytest.approx(gain / (1 + gain * 1e-5), rel=0.001)
        assert figures[f"step_rise_g{gain}_ns"] == pytest.approx(math.log(9) / (2 * math.pi * corner) * 1e9, rel=0.01)
        assert figures[f"step_settle_g{gain}_us"] == pytest.approx(math.log(1000) / (2 * math.pi * corner) * 1e6, rel=0.02)
        assert 0 <= figures[f"step_overshoot_g{gain}_pct"] < 0.01

    assert list(run.table[0]) == ["gain", "time_us", "vout_v"]
    for gain in GAINS:
        curve = [row for row in run.table if int(row["gain"]) == gain]
        assert float(curve[0]["vout_v"]) == pytest.approx(2.0, abs=1e-3)
        assert float(curve[-1]["vout_v"]) == pytest.approx(2.01, abs=1e-3)
        assert 1000 <= len(curve) <= 5000


def test_step_with_overshoot(runs):
    figures = figures_of(runs["step_feedback"])
    p = parameters_of(case_text("feedback"))
    for gain in GAINS:
        rise, overshoot, settle = step_figures(p, gain)
        assert figures[f"step_gain_g{gain}"] == pytest.approx(abs(closed_loop(p, gain, 0.0)), rel=0.001)
        assert figures[f"step_rise_g{gain}_ns"] == pytest.approx(rise, rel=0.01)
        assert figures[f"step_overshoot_g{gain}_pct"] == pytest.approx(overshoot, rel=0.05)
        assert figures[f"step_settle_g{gain}_us"] == pytest.approx(settle, rel=0.02)
    assert figures["step_overshoot_g1_pct"] > 10


def test_step_needs_output_file(tmp_path):
    include = tmp_path / "fit"
    include.mkdir()
    (include / "artpga_fit.svh").write_text(case_text("one_pole"))
    program = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(include), "-I", str(MODEL), "-o", str(program),
                    str(MODEL / "artpga_model.sv"), str(MODEL / "step.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "step_gain" not in result.stdout


# SWEEP

def test_sweep_against_closed_form(runs):
    run = runs["sweep"]
    figures = figures_of(run)
    p = parameters_of(case_text("feedback"))
    count = math.floor(math.log10(SWEEP["STOP_HZ"] / SWEEP["START_HZ"]) * SWEEP["POINTS_PER_DECADE"] + 1e-6) + 1
    assert list(run.table[0]) == ["gain", "freq_hz", "gain_db", "phase_deg"]
    assert len(run.table) == 4 * count

    for gain in GAINS:
        rows = [row for row in run.table if int(row["gain"]) == gain]
        freq = np.array([float(row["freq_hz"]) for row in rows])
        response = closed_loop(p, gain, freq)
        dc_db = 20 * math.log10(abs(closed_loop(p, gain, 0.0)))
        assert freq == pytest.approx(SWEEP["START_HZ"] * 10 ** (np.arange(count) / SWEEP["POINTS_PER_DECADE"]), rel=1e-5)
        assert [float(row["gain_db"]) for row in rows] == pytest.approx(20 * np.log10(abs(response)), abs=0.1)
        assert [float(row["phase_deg"]) for row in rows] == pytest.approx(np.degrees(np.unwrap(np.angle(response))), abs=2.0)
        assert figures[f"sweep_bw_g{gain}_khz"] == pytest.approx(bandwidth(p, gain) / 1e3, rel=0.01)
        peaking = max(0.0, 20 * np.log10(abs(response)).max() - dc_db)
        assert figures[f"sweep_peaking_g{gain}_db"] == pytest.approx(peaking, abs=0.1)
    assert figures["sweep_peaking_g1_db"] > 0.8


# GAIN PINS

PINS = """`timescale 1ns / 1ps
module pins;
  real  vin = 1.3 + 0.7 / 8, vref = 1.3, vout;
  logic g0 = 1'b1, g0b = 1'b0, g1 = 1'b1, g1b = 1'b0;
  artpga_model dut (.vin(vin), .vref(vref), .g0(g0), .g0b(g0b), .g1(g1), .g1b(g1b), .vout(vout));
  initial begin
    #20000.5 $display("gain8_v = %.6f", vout);
    g0b = 1'b1;
    #20000 $display("g0b_stuck_v = %.6f", vout);
    g0 = 1'b0;
    #20000 $display("gain4_v = %.6f", vout);
    g1b = 1'b1;
    #20000 $display("g1b_stuck_v = %.6f", vout);
    $finish(0);
  end
endmodule
"""


def test_pins_that_do_not_complement(tmp_path):
    source = tmp_path / "pins.sv"
    source.write_text(PINS)
    run = simulate(tmp_path / "run", "pins", case_text("one_pole"), source=source)
    figures = figures_of(run)
    errors = [line for line in run.output.splitlines() if "do not complement" in line]
    assert len(errors) == 2, run.output
    assert figures["gain8_v"] == pytest.approx(1.3 + 0.7 / (1 + 8e-5), abs=1e-4)
    assert figures["g0b_stuck_v"] == pytest.approx(figures["gain8_v"], abs=1e-6)
    assert figures["gain4_v"] == pytest.approx(1.3 + 0.35 / (1 + 4e-5), abs=1e-4)
    assert figures["g1b_stuck_v"] == pytest.approx(figures["gain4_v"], abs=1e-6)
