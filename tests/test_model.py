import csv
import math
import re
import shutil
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from functools import partial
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
PARAMETER = re.compile(r"^\s*localparam (real|integer) (\w+) = (\S+);")
SWEEP = {"START_HZ": 150e3, "STOP_HZ": 2.4e6, "POINTS_PER_DECADE": 20}
ILLEGAL = ("0000", "0001", "0010", "0011", "0100", "0111", "1000", "1011", "1100", "1101", "1110", "1111")
WARNING = "artpga_model: warning"
VREF = 1.3

Run = namedtuple("Run", "returncode output figures table")


def simulate(folder, bench, fit_text, step_ns=None, parameters=None, source=None, extra=()):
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
    command += [str(path) for path in extra]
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
            values[match.group(2)] = float(match.group(3))
    assert len(values) == 84, "case file does not hold every name of the fit package"
    return values


def with_value(text, name, value):
    """The case text with one name set to another value."""
    changed, count = re.subn(rf"(localparam \w+ {name} = )\S+;", rf"\g<1>{value:.5e};", text)
    assert count == 1, name
    return changed


# TESTBENCHES WRITTEN HERE
# Every bench starts at gain 8, polarity A, VDD 3.3 V, IREF 1 uA and VIN = VREF, and
# runs half a step after the model.

BENCH = """`timescale 1ns / 1ps
module NAME;
  parameter real STEP_NS = 1.0;
  real  vdd = 3.3, vss = 0.0, iref = 1e-6, vin = 1.3, vref = 1.3, vout;
  real  highest, lowest;
  real  not_a_number;
  logic g0 = 1'b1, g0b = 1'b0, g1 = 1'b1, g1b = 1'b0, chop = 1'b0, chopb = 1'b1;
  artpga_model #(.STEP_NS(STEP_NS)) dut (
    .vdd(vdd), .vss(vss), .iref(iref), .vin(vin), .vref(vref), .g0(g0), .g0b(g0b),
    .g1(g1), .g1b(g1b), .chop(chop), .chopb(chopb), .vout(vout));
  task automatic code(input integer value);
    {g1, g0} = value;
    {g1b, g0b} = ~value;
  endtask
  task automatic hold(input real time_ns);
    repeat ($rtoi(time_ns / STEP_NS + 0.5)) #(STEP_NS);
  endtask
  task automatic watch(input real time_ns);
    highest = vout;
    lowest = vout;
    repeat ($rtoi(time_ns / STEP_NS + 0.5)) begin
      #(STEP_NS);
      highest = vout > highest ? vout : highest;
      lowest = vout < lowest ? vout : lowest;
    end
  endtask
  task automatic show(input string name);
    $display("%s = %.12g", name, vout);
  endtask
  initial begin
    not_a_number = $bitstoreal(64'h7ff8000000000000);
    #(STEP_NS / 2);
BODY
    $finish(0);
  end
endmodule
"""


def run_bench(folder, name, body, fit_text):
    source = folder / f"{name}.sv"
    folder.mkdir(parents=True, exist_ok=True)
    source.write_text(BENCH.replace("NAME", name).replace("BODY", body))
    return simulate(folder / "run", name, fit_text, source=source)


SLEW = """
    code(0);
    vin = 1.4;
    hold(20e3);
    show("low_v");
    vin = 2.5;
    hold(100);
    show("rise_100_v");
    hold(300);
    show("rise_400_v");
    watch(20e3);
    show("high_v");
    $display("high_peak_v = %.12g", highest);
    vin = 1.4;
    hold(100);
    show("fall_100_v");
    hold(500);
    show("fall_600_v");
    watch(20e3);
    show("low_again_v");
    $display("low_dip_v = %.12g", lowest);
"""

CLAMP = """
    vin = 1.6;
    hold(20e3);
    show("top_33_v");
    vdd = 3.1;
    hold(5e3);
    show("top_31_v");
    vdd = 3.5;
    hold(5e3);
    show("top_35_v");
    vdd = 3.3;
    vin = 1.35;
    hold(3e3);
    show("released_v");
    vin = 1.1;
    hold(20e3);
    show("bottom_00_v");
    vss = 0.2;
    hold(5e3);
    show("bottom_02_v");
    vss = -0.1;
    vdd = 3.2;
    hold(5e3);
    show("bottom_m01_v");
"""

RANGE = """
    vin = 1.3875;
    hold(2e3);
    $display("phase = 1");
    vin = 1.3 + 1.3 / 8 + 0.0005;
    hold(1e3);
    vin = 1.3 - 0.0005;
    hold(1e3);
    $display("phase = 2");
    vin = 1.3 + 1.3 / 8 + 0.0015;
    hold(1e3);
    vin = 1.6;
    hold(1e3);
    vin = 1.3875;
    hold(1e3);
    $display("phase = 3");
    vin = 1.3 - 0.0015;
    hold(1e3);
    vin = 1.1;
    hold(1e3);
    vin = 1.3875;
    hold(1e3);
    $display("phase = 4");
    code(0);
    vin = 2.5;
    hold(1e3);
    $display("phase = 5");
    code(3);
    hold(1e3);
    code(0);
    vin = 1.3875;
    hold(1e3);
    $display("phase = 6");
    vdd = 3.7;
    hold(1e3);
    vdd = 3.65;
    hold(1e3);
    vdd = 3.3;
    hold(1e3);
    $display("phase = 7");
    vdd = 2.95;
    hold(1e3);
    vdd = 3.3;
    hold(1e3);
    $display("phase = 8");
    iref = 0.8e-6;
    hold(1e3);
    iref = 1e-6;
    hold(1e3);
    $display("phase = 9");
    iref = 1.25e-6;
    hold(1e3);
    iref = 1e-6;
    hold(1e3);
    $display("phase = 10");
"""
RANGE_WARNINGS = [[], [], ["VIN"], ["VIN"], [], ["VIN"], ["VDD"], ["VDD"], ["IREF"], ["IREF"]]

CODES = "\n    vin = 1.31;" + "".join(f"""
    code(0);
    hold(5e3);
    show("before_{pattern}_v");
    {{g1, g1b, g0, g0b}} = 4'b{pattern};
    hold(200);
    show("early_{pattern}_v");
    hold(5e3);
    show("final_{pattern}_v");""" for pattern in ILLEGAL)

OFFSETS = """
    vin = 1.3875;
    hold(40e3);
    show("a_v");
    {chop, chopb} = 2'b10;
    hold(40e3);
    show("b_v");
    {chop, chopb} = 2'b01;
    hold(40e3);
    show("a_again_v");
"""

def fast_slew(text):
    """The case with slew rates far above any move, so that only the linear loop acts."""
    for name in ("SLEW_RISE_V_PER_US", "SLEW_FALL_V_PER_US"):
        text = with_value(text, name, 1e6)
    return text


def fast_loop_text():
    """The one-pole case with its dominant pole 1000 times higher, so that VOUT follows the
    tap within nanoseconds and shows the ladder node's deviation times the gain."""
    text = case_text("one_pole")
    for gain in GAINS:
        text = with_value(text, f"POLE1_G{gain}_HZ", 1e4)
    return text


# A short of top and t4 at gain 2 (G0 and G0B high), then of t2 and t1 at gain 4 (G0
# and G0B high again), each released after 1 us.
LADDER = """
    code(1);
    vin = 1.3 + 0.7 / 2;
    hold(5e3);
    show("g2_before_v");
    g0b = 1'b1;
    hold(1e3);
    g0b = 1'b0;
    hold(100);
    show("g2_early_v");
    hold(300);
    show("g2_late_v");
    hold(5e3);
    show("g2_after_v");
    code(2);
    vin = 1.3 + 0.7 / 4;
    hold(5e3);
    show("g4_before_v");
    g0 = 1'b1;
    hold(1e3);
    g0 = 1'b0;
    hold(100);
    show("g4_early_v");
    hold(300);
    show("g4_late_v");
    hold(5e3);
    show("g4_after_v");
"""


def halves_text():
    """The fast loop with the shorting patterns of gain 2 at gain 2, so that FB holds while
    one half pulls t4."""
    text = fast_loop_text()
    for pattern in ("0111", "0100"):
        text = with_value(text, f"CODE_GAIN_{pattern}", 2.0)
    return text


# Gain 2 with both G0 pins high (NMOS halves) or low (PMOS halves) for 5 ns, at two
# output levels each, read 20 ns after the release.
HALVES = "\n    code(1);" + "".join(f"""
    vin = 1.3 + ({level} - 1.3) / 2;
    hold(5e3);
    show("{name}_before_v");
    {pin} = 1'b{value};
    hold(5);
    {pin} = 1'b{1 - value};
    hold(20);
    show("{name}_after_v");
    hold(5e3);
    show("{name}_final_v");""" for name, pin, value, level in (
    ("nmos_20", "g0b", 1, 2.0), ("nmos_26", "g0b", 1, 2.6), ("pmos_20", "g0", 0, 2.0), ("pmos_15", "g0", 0, 1.5)))


KICK = """
    hold(1);
    show("power_up_v");
    vin = 1.3875;
    hold(5e3);
    show("a_v");
    {chop, chopb} = 2'b10;
    hold(1);
    show("ab_v");
    hold(5e3);
    show("b_v");
    {chop, chopb} = 2'b01;
    hold(1);
    show("ba_v");
    hold(5e3);
    show("a_again_v");
"""

EQUAL = """
    vin = 1.3875;
    hold(20e3);
    show("start_v");
    {chop, chopb} = 2'b00;
    hold(20e3);
    show("low_v");
    {chop, chopb} = 2'b01;
    hold(20e3);
    show("low_back_v");
    {chop, chopb} = 2'b11;
    hold(20e3);
    show("high_v");
    {chop, chopb} = 2'b01;
    hold(20e3);
    show("high_back_v");
"""

REFERENCE = """
    vin = 1.3875;
    hold(20e3);
    show("before_v");
    vref = 1.31;
    hold(20);
    show("after_20_v");
    hold(30e3);
    show("final_v");
"""

# CHOP clocked at gain 8 for 40 edges, the complement either with the true pin or
# DEAD ns after it, so that both pins sit equal for that long at every edge.
DEAD = """
    vin = 1.3875;
    hold(20e3);
    repeat (40) begin
      {chop, chopb} = {~chop, chop};
      watch(12.5e3);
    end
    show("simultaneous_v");
    {chop, chopb} = 2'b01;
    hold(20e3);
    repeat (40) begin
      chop = ~chop;
      watch(2);
      if (highest != highest || lowest != lowest)
        $display("undefined_output = 1");
      chopb = ~chop;
      watch(12.5e3 - 2);
    end
    show("dead_v");
"""

# pin or input, unknown value, value to return to
UNKNOWNS = [(pin, value, back) for pin, back in
            (("g0", "1'b1"), ("g0b", "1'b0"), ("g1", "1'b1"), ("g1b", "1'b0"), ("chop", "1'b0"), ("chopb", "1'b1"))
            for value in ("1'bx", "1'bz")]
UNKNOWNS += [("vin", "not_a_number", "1.3875"), ("vref", "not_a_number", "1.3"), ("vdd", "not_a_number", "3.3"),
             ("vss", "not_a_number", "0.0"), ("iref", "not_a_number", "1e-6"), ("iref", "0.1e-6", "1e-6"),
             ("vdd", "0.99", "3.3")]
ALIVE = [("iref", "0.12e-6", "1e-6"), ("vdd", "1.05", "3.3")]


def unknown_name(pin, value):
    return f"{pin}_{value.replace(chr(39), '').replace('.', 'p').replace('-', 'm')}"


UNKNOWN = "\n    vin = 1.3875;\n    hold(20e3);\n    show(\"before_v\");" + "".join(f"""
    {pin} = {value};
    hold(20);
    show("{unknown_name(pin, value)}_during_v");
    hold(500);
    show("{unknown_name(pin, value)}_late_v");
    {pin} = {back};
    hold(10);
    show("{unknown_name(pin, value)}_after_v");""" for pin, value, back in UNKNOWNS) + "".join(f"""
    {pin} = {value};
    hold(20);
    show("{unknown_name(pin, value)}_during_v");
    {pin} = {back};
    hold(20e3);
    show("{unknown_name(pin, value)}_after_v");""" for pin, value, back in ALIVE)


def chop_run(folder, parameters):
    return simulate(folder, "chop", case_text("chop"), step_ns=10.0, parameters=parameters)


def source_run(folder, ohms):
    resistance = folder / "source_resistance.sv"
    folder.mkdir(parents=True, exist_ok=True)
    resistance.write_text(f"module source_resistance;\n  defparam tones.dut.SOURCE_OHM = {ohms};\nendmodule\n")
    return simulate(folder / "run", "tones", case_text("input_pole"), extra=[resistance])


CHOP_OFFSETS = {"OTA_OFFSET_V": 1.5e-3, "BUFFER_OFFSET_V": -4e-3}


# CLOSED FORMS

def sections(freq, *poles_hz):
    response = np.ones_like(np.asarray(freq, dtype=complex))
    for pole in poles_hz:
        response = response / (1 + 1j * np.asarray(freq) / pole)
    return response


def pair_response(freq, pair_hz, q):
    ratio = 1j * np.asarray(freq) / pair_hz
    return 1 / (1 + ratio / q + ratio ** 2)


def open_loop(p, gain, freq):
    response = p[f"ADMO_G{gain}"] * sections(freq, p[f"POLE1_G{gain}_HZ"], p[f"POLE2_G{gain}_HZ"])
    if p[f"PAIR_G{gain}"]:
        return response * pair_response(freq, p[f"PAIR_G{gain}_HZ"], p[f"PAIR_Q_G{gain}"])
    return response * sections(freq, p[f"POLE3_G{gain}_HZ"], p[f"POLE4_G{gain}_HZ"])


def input_pole(p, freq, source_ohm=0.0):
    time_constant = (source_ohm + p["INPUT_R_OHM"]) * p["INPUT_C_F"]
    return 1 / (1 + 2j * math.pi * np.asarray(freq) * time_constant)


def closed_loop(p, gain, freq, feedback=True, source_ohm=0.0):
    forward = open_loop(p, gain, freq)
    if not feedback:
        return forward / (1 + forward / gain)
    back = (p[f"FB_GAIN_G{gain}"] * (1 + 1j * np.asarray(freq) / p[f"FB_ZERO_G{gain}_HZ"])
            * sections(freq, p[f"FB_POLE1_G{gain}_HZ"], p[f"FB_POLE2_G{gain}_HZ"]))
    return input_pole(p, freq, source_ohm) * forward / (1 + forward * back)


def bandwidth(p, gain, feedback=True, source_ohm=0.0):
    target = abs(closed_loop(p, gain, 0.0, feedback, source_ohm)) * 10 ** (-3 / 20)
    return brentq(lambda f: abs(closed_loop(p, gain, f, feedback, source_ohm)) - target, 1e3, 1e8, xtol=1e-3)


def factor(pole_hz):
    return np.array([1 / (2 * math.pi * pole_hz), 1.0]) if pole_hz < 1e14 else np.array([1.0])


def step_figures(p, gain):
    """Rise time (ns), overshoot (%) and 0.1% settling time (us) of the closed loop."""
    forward = np.polymul(factor(p[f"POLE1_G{gain}_HZ"]), factor(p[f"POLE2_G{gain}_HZ"]))
    if p[f"PAIR_G{gain}"]:
        wn = 2 * math.pi * p[f"PAIR_G{gain}_HZ"]
        forward = np.polymul(forward, [1 / wn ** 2, 1 / (p[f"PAIR_Q_G{gain}"] * wn), 1.0])
    else:
        forward = np.polymul(forward, np.polymul(factor(p[f"POLE3_G{gain}_HZ"]), factor(p[f"POLE4_G{gain}_HZ"])))
    back = np.polymul(factor(p[f"FB_POLE1_G{gain}_HZ"]), factor(p[f"FB_POLE2_G{gain}_HZ"]))
    numerator = p[f"ADMO_G{gain}"] * back
    denominator = np.polyadd(np.polymul(forward, back),
                             p[f"ADMO_G{gain}"] * p[f"FB_GAIN_G{gain}"] * factor(p[f"FB_ZERO_G{gain}_HZ"]))
    denominator = np.polymul(denominator, [p["INPUT_R_OHM"] * p["INPUT_C_F"], 1.0])
    time = np.linspace(0, 40e-6, 40001)
    _, response = signal.step(signal.lti(numerator, denominator), T=time)
    response /= numerator[-1] / denominator[-1]

    def crossing(level):
        index = np.argmax(response >= level)
        return np.interp(level, response[index - 1:index + 1], time[index - 1:index + 1])

    outside = np.nonzero(abs(response - 1) > 1e-3)[0][-1]
    return ((crossing(0.9) - crossing(0.1)) * 1e9, max(0.0, 100 * (response.max() - 1)),
            time[outside + 1] * 1e6)


def read_bandwidth(freq, db, dc_db):
    """The -3 dB point as the sweep bench reads it, in power loss against frequency squared."""
    loss = 10 ** ((dc_db - np.asarray(db)) / 10)
    index = np.argmax(np.asarray(db) < dc_db - 3)
    assert index > 0
    share = (10 ** 0.3 - loss[index - 1]) / (loss[index] - loss[index - 1])
    return math.sqrt(freq[index - 1] ** 2 + (freq[index] ** 2 - freq[index - 1] ** 2) * share)


def dc_gain(p, gain):
    return p[f"ADMO_G{gain}"] / (1 + p[f"ADMO_G{gain}"] * p[f"FB_GAIN_G{gain}"])


# RUNS, TWO AT A TIME

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    jobs = {
        "feedback_fine": partial(simulate, bench="tones", fit_text=case_text("feedback"), step_ns=1.0),
        "sweep": partial(simulate, bench="sweep", fit_text=case_text("feedback"), parameters=SWEEP),
        "pair_sweep": partial(simulate, bench="sweep", fit_text=case_text("pair"), step_ns=5.0, parameters=SWEEP),
        "step": partial(simulate, bench="step", fit_text=case_text("one_pole")),
        "step_feedback": partial(simulate, bench="step", fit_text=case_text("feedback")),
        "pair_step": partial(simulate, bench="step", fit_text=case_text("pair")),
        "large_step": partial(simulate, bench="step", fit_text=case_text("large")),
        "feedback": partial(simulate, bench="tones", fit_text=case_text("feedback")),
        "feedback_coarse": partial(simulate, bench="tones", fit_text=case_text("feedback"), step_ns=10.0),
        "one_pole": partial(simulate, bench="tones", fit_text=case_text("one_pole")),
        "pair_tones": partial(simulate, bench="tones", fit_text=case_text("pair"), step_ns=10.0),
        "pair_step_coarse": partial(simulate, bench="step", fit_text=case_text("pair"), step_ns=10.0),
        "pair_real": partial(simulate, bench="step", fit_text=with_value(case_text("pair"), "PAIR_Q_G8", 0.4),
                             step_ns=10.0),
        "input_pole": partial(source_run, ohms=0.0),
        "input_source": partial(source_run, ohms=1e5),
        "chop": partial(chop_run, parameters=CHOP_OFFSETS),
        "slew": partial(run_bench, name="slew", body=SLEW, fit_text=case_text("large")),
        "clamp": partial(run_bench, name="clamp", body=CLAMP, fit_text=case_text("large")),
        "range": partial(run_bench, name="range", body=RANGE, fit_text=case_text("large")),
        "codes": partial(run_bench, name="codes", body=CODES, fit_text=fast_slew(case_text("large"))),
        "ladder": partial(run_bench, name="ladder", body=LADDER, fit_text=fast_loop_text()),
        "coupled": partial(run_bench, name="ladder", body=LADDER,
                           fit_text=with_value(fast_loop_text(), "LADDER_COUPLING", 0.5)),
        "halves": partial(run_bench, name="halves", body=HALVES, fit_text=halves_text()),
        "unknown": partial(run_bench, name="unknown", body=UNKNOWN, fit_text=case_text("large")),
        "offsets": partial(run_bench, name="offsets", body=OFFSETS, fit_text=case_text("chop")),
        "kick": partial(run_bench, name="kick", body=KICK, fit_text=case_text("large")),
    }
    jobs["equal"] = partial(run_bench, name="equal", body=EQUAL, fit_text=case_text("large"))
    jobs["dead"] = partial(run_bench, name="dead", body=DEAD, fit_text=case_text("large"))
    jobs["reference"] = partial(run_bench, name="reference", body=REFERENCE, fit_text=case_text("feedback"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job, tmp_path_factory.mktemp(name)) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def figures_of(run):
    assert run.returncode == 0, run.output
    return run.figures


def warnings_of(run):
    return [line for line in run.output.splitlines() if line.startswith(WARNING)]


# TONES

def test_tones_one_pole(runs):
    figures = figures_of(runs["one_pole"])
    assert figures["model_gain_g8"] == pytest.approx(8 / (1 + 8e-5), rel=0.005)
    assert figures["model_bw_g8_khz"] == pytest.approx(10 * (1 + 1e5 / 8) / 1e3, rel=0.005)
    assert not warnings_of(runs["one_pole"])


def test_tones_close_through_feedback_function(runs):
    p = parameters_of(case_text("feedback"))
    expected = bandwidth(p, 8) / 1e3
    assert bandwidth(p, 8, feedback=False) / 1e3 < 0.7 * expected
    figures = figures_of(runs["feedback"])
    assert figures["model_gain_g8"] == pytest.approx(abs(closed_loop(p, 8, 0.0)), rel=0.001)
    assert figures["model_bw_g8_khz"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name", ["feedback_fine", "feedback_coarse"])
def test_tones_independent_of_step(runs, name):
    default = figures_of(runs["feedback"])
    other = figures_of(runs[name])
    for figure in ("model_gain_g8", "model_bw_g8_khz"):
        assert other[figure] == pytest.approx(default[figure], rel=0.003)


def test_tones_fail_without_fit(tmp_path):
    run = simulate(tmp_path, "tones", None)
    assert run.returncode != 0
    assert "artpga_fit.svh" in run.output
    assert not run.figures


def without_line(name):
    return lambda text: "".join(line for line in text.splitlines(keepends=True) if f" {name} = " not in line)


# A package cut short, a missing name, a pole at 0 Hz, a loop with positive feedback
# (which runs to a rail) and a closed loop near 125 MHz, above the highest tone.
@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "syntax error"),
    (lambda text: text[:len(text) // 2], "syntax error"),
    (without_line("FB_POLE2_G8_HZ"), "FB_POLE2_G8_HZ"),
    (without_line("PAIR_Q_G4"), "PAIR_Q_G4"),
    (without_line("CHOP_HIGH_SHIFT_V"), "CHOP_HIGH_SHIFT_V"),
    (without_line("CODE_GAIN_1101"), "CODE_GAIN_1101"),
    (lambda text: with_value(text, "POLE3_G8_HZ", 0.0), "pole of 0 Hz"),
    (lambda text: with_value(text, "FB_GAIN_G8", -0.125), "low-frequency gain"),
    (lambda text: with_value(text, "POLE1_G8_HZ", 1e4), "no -3 dB point"),
])
def test_tones_fail_on_broken_fit(tmp_path, change, message):
    text = change(case_text("one_pole"))
    assert text != case_text("one_pole")
    run = simulate(tmp_path, "tones", text)
    assert run.returncode != 0
    assert message in run.output
    assert not run.figures


# COMPLEX PAIR

def test_pair_tones_against_closed_form(runs):
    p = parameters_of(case_text("pair"))
    figures = figures_of(runs["pair_tones"])
    assert figures["model_gain_g8"] == pytest.approx(dc_gain(p, 8), rel=1e-4)
    assert figures["model_bw_g8_khz"] == pytest.approx(bandwidth(p, 8) / 1e3, rel=0.005)


def test_pair_sweep_against_closed_form(runs):
    run = runs["pair_sweep"]
    figures = figures_of(run)
    p = parameters_of(case_text("pair"))
    assert {p[f"PAIR_Q_G{gain}"] for gain in GAINS} == {0.7, 1.5}
    for gain in GAINS:
        rows = [row for row in run.table if int(row["gain"]) == gain]
        freq = np.array([float(row["freq_hz"]) for row in rows])
        response = closed_loop(p, gain, freq)
        assert [float(row["gain_db"]) for row in rows] == pytest.approx(20 * np.log10(abs(response)), abs=0.05)
        assert [float(row["phase_deg"]) for row in rows] == pytest.approx(np.degrees(np.unwrap(np.angle(response))), abs=0.2)
        dc_db = 20 * math.log10(dc_gain(p, gain))
        assert figures[f"sweep_bw_g{gain}_khz"] == pytest.approx(
            read_bandwidth(freq, 20 * np.log10(abs(response)), dc_db) / 1e3, rel=0.002)
        assert figures[f"sweep_bw_g{gain}_khz"] == pytest.approx(bandwidth(p, gain) / 1e3, rel=0.03)
    assert figures["sweep_peaking_g1_db"] > 2
    assert figures["sweep_peaking_g8_db"] > 1.0


@pytest.mark.parametrize("name", ["pair_step", "pair_step_coarse"])
def test_pair_step_against_closed_form(runs, name):
    figures = figures_of(runs[name])
    p = parameters_of(case_text("pair"))
    for gain in GAINS:
        rise, overshoot, settle = step_figures(p, gain)
        assert figures[f"step_gain_g{gain}"] == pytest.approx(dc_gain(p, gain), rel=1e-4)
        assert figures[f"step_rise_g{gain}_ns"] == pytest.approx(rise, rel=0.01)
        assert figures[f"step_overshoot_g{gain}_pct"] == pytest.approx(overshoot, rel=0.02)
        assert figures[f"step_settle_g{gain}_us"] == pytest.approx(settle, rel=0.02)
    assert figures["step_overshoot_g1_pct"] > 20


def test_pair_with_low_q_takes_real_poles(runs):
    figures = figures_of(runs["pair_real"])
    p = parameters_of(with_value(case_text("pair"), "PAIR_Q_G8", 0.4))
    rise, overshoot, settle = step_figures(p, 8)
    assert figures["step_rise_g8_ns"] == pytest.approx(rise, rel=0.01)
    assert figures["step_overshoot_g8_pct"] == pytest.approx(overshoot, rel=0.02)
    assert figures["step_settle_g8_us"] == pytest.approx(settle, rel=0.02)


# INPUT POLE

@pytest.mark.parametrize("name, ohms", [("input_pole", 0.0), ("input_source", 1e5)])
def test_input_pole(runs, name, ohms):
    p = parameters_of(case_text("input_pole"))
    figures = figures_of(runs[name])
    assert figures["model_gain_g8"] == pytest.approx(dc_gain(p, 8), rel=1e-4)
    assert figures["model_bw_g8_khz"] == pytest.approx(bandwidth(p, 8, source_ohm=ohms) / 1e3, rel=0.005)


def test_input_pole_lowers_bandwidth(runs):
    p = parameters_of(case_text("input_pole"))
    alone = bandwidth(parameters_of(case_text("one_pole")), 8)
    assert bandwidth(p, 8) < 0.97 * alone
    assert figures_of(runs["input_source"])["model_bw_g8_khz"] < 0.6 * figures_of(runs["input_pole"])["model_bw_g8_khz"]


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


def test_small_step_does_not_slew(runs):
    p = parameters_of(case_text("large"))
    assert p["SLEW_RISE_V_PER_US"] < 2 and p["SLEW_FALL_V_PER_US"] < 2
    figures = figures_of(runs["large_step"])
    for gain in GAINS:
        corner = p[f"POLE1_G{gain}_HZ"] * (1 + 1e5 / gain)
        assert figures[f"step_rise_g{gain}_ns"] == pytest.approx(math.log(9) / (2 * math.pi * corner) * 1e9, rel=0.01)
        assert figures[f"step_settle_g{gain}_us"] == pytest.approx(math.log(1000) / (2 * math.pi * corner) * 1e6, rel=0.02)
        assert 0 <= figures[f"step_overshoot_g{gain}_pct"] < 0.01


@pytest.mark.parametrize("bench", ["step", "sweep", "chop"])
def test_records_need_output_file(tmp_path, bench):
    include = tmp_path / "fit"
    include.mkdir()
    (include / "artpga_fit.svh").write_text(case_text("one_pole"))
    program = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(include), "-I", str(MODEL), "-o", str(program),
                    str(MODEL / "artpga_model.sv"), str(MODEL / f"{bench}.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "give +out=FILE" in result.stdout + result.stderr
    assert " = " not in result.stdout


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


# SLEW AND OUTPUT RANGE

def test_large_step_slews(runs):
    p = parameters_of(case_text("large"))
    assert p["SLEW_RISE_V_PER_US"] != p["SLEW_FALL_V_PER_US"]
    figures = figures_of(runs["slew"])
    gain = 1 / (1 + 1e-5)
    assert (figures["rise_400_v"] - figures["rise_100_v"]) / 0.3 == pytest.approx(p["SLEW_RISE_V_PER_US"], rel=0.02)
    assert (figures["fall_100_v"] - figures["fall_600_v"]) / 0.5 == pytest.approx(p["SLEW_FALL_V_PER_US"], rel=0.02)
    assert figures["rise_100_v"] == pytest.approx(figures["low_v"] + 0.1 * p["SLEW_RISE_V_PER_US"], abs=2e-3)

    # the linear loop takes over again without overshoot
    assert figures["high_v"] == pytest.approx(VREF + 1.2 * gain, abs=1e-6)
    assert figures["high_peak_v"] < figures["high_v"] + 1e-6
    assert figures["low_again_v"] == pytest.approx(VREF + 0.1 * gain, abs=1e-6)
    assert figures["low_dip_v"] > figures["low_again_v"] - 1e-6


def test_output_range_follows_supply(runs):
    p = parameters_of(case_text("large"))
    figures = figures_of(runs["clamp"])
    for name, vdd in (("top_33_v", 3.3), ("top_31_v", 3.1), ("top_35_v", 3.5)):
        assert figures[name] == pytest.approx(vdd - p["SWING_TOP_V"], abs=1e-9)
    for name, vss in (("bottom_00_v", 0.0), ("bottom_02_v", 0.2), ("bottom_m01_v", -0.1)):
        assert figures[name] == pytest.approx(vss + p["SWING_BOTTOM_V"], abs=1e-9)

    # VOUT is back on its linear value 3 us after release, so the rail left no wind-up
    assert figures["released_v"] == pytest.approx(VREF + 0.05 * dc_gain(p, 8), abs=1e-6)


def test_range_warnings_once_an_excursion(runs):
    run = runs["range"]
    assert run.returncode == 0, run.output
    phases, current = [], []
    for line in run.output.splitlines():
        if line.startswith("phase = "):
            phases.append(current)
            current = []
        elif line.startswith(WARNING):
            current.append(line)
    assert len(phases) == len(RANGE_WARNINGS), run.output
    for lines, expected in zip(phases, RANGE_WARNINGS):
        assert len(lines) == len(expected), run.output
        for line, word in zip(lines, expected):
            assert word in line


# GAIN PINS

def test_pins_that_do_not_complement(runs):
    run = runs["codes"]
    figures = figures_of(run)
    p = parameters_of(case_text("large"))
    gains = [p[f"CODE_GAIN_{pattern}"] for pattern in ILLEGAL]
    assert len(set(gains)) == 12

    warnings = warnings_of(run)
    assert len(warnings) == 12, run.output
    for line, pattern in zip(warnings, ILLEGAL):
        assert f"G1 G1B G0 G0B = {' '.join(pattern)} do not complement" in line

    for pattern, gain in zip(ILLEGAL, gains):
        final = figures[f"final_{pattern}_v"]
        assert final == pytest.approx(VREF + 0.01 * gain, abs=1e-9)

        # the dynamics are those of the legal set nearest in log, with 10 mV at the
        # input so that the change stays below the slew rate
        nearest = min(GAINS, key=lambda legal: abs(math.log(gain / legal)))
        corner = p[f"POLE1_G{nearest}_HZ"] * p[f"ADMO_G{nearest}"] / gain
        left = (figures[f"early_{pattern}_v"] - final) / (figures[f"before_{pattern}_v"] - final)
        assert left == pytest.approx(math.exp(-2 * math.pi * corner * 199.5e-9), rel=0.005)


def test_unknown_inputs_give_nan_and_recover(runs):
    figures = figures_of(runs["unknown"])
    before = figures["before_v"]
    assert before == pytest.approx(2.0, abs=1e-3)
    for pin, value, _ in UNKNOWNS:
        name = unknown_name(pin, value)
        assert math.isnan(figures[f"{name}_during_v"]), name
        assert math.isnan(figures[f"{name}_late_v"]), name
        assert figures[f"{name}_after_v"] == pytest.approx(before, abs=1e-9), name
    for pin, value, _ in ALIVE:
        name = unknown_name(pin, value)
        assert math.isfinite(figures[f"{name}_during_v"]), name
        assert figures[f"{name}_after_v"] == pytest.approx(before, abs=1e-6), name


# CHOPPER

def test_offsets_follow_polarity(runs):
    p = parameters_of(case_text("chop"))
    figures = figures_of(runs["offsets"])
    gain = dc_gain(p, 8)
    back = p["FB_GAIN_G8"]
    offset = p["OTA_OFFSET_NOMINAL_V"] - back * p["BUFFER_OFFSET_NOMINAL_V"]
    residual = p["OTA_RESIDUAL_NOMINAL_V"] - back * p["BUFFER_RESIDUAL_NOMINAL_V"]
    assert abs(offset) > 5 * abs(residual) > 0

    # A minus B is twice the input-referred offset, and their mean is the residual
    referred_a = (figures["a_v"] - VREF) / gain - 0.0875
    referred_b = (figures["b_v"] - VREF) / gain - 0.0875
    assert (referred_a - referred_b) / 2 == pytest.approx(offset, rel=1e-4)
    assert (referred_a + referred_b) / 2 == pytest.approx(residual, rel=1e-3)
    assert figures["a_again_v"] == pytest.approx(figures["a_v"], abs=1e-9)


def test_ladder_node_recovers_after_a_short(runs):
    figures = figures_of(runs["ladder"])
    p = parameters_of(fast_loop_text())
    # Top pulls t4 up toward FB, so INN reads high and VOUT low after the release, and
    # the node's deviation decays with its own time constant.
    for gain, node, sign in ((2, "T4", -1), (4, "T2", 1)):
        final = figures[f"g{gain}_after_v"]
        assert figures[f"g{gain}_before_v"] == pytest.approx(2.0, abs=1e-4)
        assert final == pytest.approx(2.0, abs=1e-4)
        early = figures[f"g{gain}_early_v"] - final
        late = figures[f"g{gain}_late_v"] - final
        assert sign * early > 0.02
        assert late / early == pytest.approx(math.exp(-300e-9 / p[f"LADDER_TAU_{node}_S"]), rel=0.01)


def test_ladder_coupling_moves_lower_nodes(runs):
    # t4 pulled up toward FB carries t2 and t1 with it, so at gain 4 the tap now reads
    # high and VOUT low after the release, where it read low without the coupling.
    plain = figures_of(runs["ladder"])
    coupled = figures_of(runs["coupled"])
    assert plain["g4_early_v"] - plain["g4_after_v"] > 0.02
    assert coupled["g4_early_v"] - coupled["g4_after_v"] < -0.02
    assert coupled["g2_early_v"] == pytest.approx(plain["g2_early_v"], abs=1e-6)


def pulled_t4(p, half, fb, steps):
    """t4's deviation after a short of so many 1 ns steps, about VREF, by the model's law."""
    deviation = 0.0
    for _ in range(steps):
        if half == "NMOS":
            overdrive = 3.3 - VREF - (fb / 2 + deviation) - p["NMOS_THRESHOLD_V"]
            reference = 3.3 - p["NMOS_SHORT_LEVEL_V"] - p["NMOS_THRESHOLD_V"]
        else:
            overdrive = VREF + fb - p["PMOS_THRESHOLD_V"]
            reference = p["PMOS_SHORT_LEVEL_V"] - p["PMOS_THRESHOLD_V"]
        pull = 1 - math.exp(-1e-9 * overdrive ** 2 / (p[f"{half}_SHORT_TAU_S"] * reference ** 2))
        deviation += (fb / 2 - deviation) * pull
    return deviation


def test_short_halves_weaken_with_the_node_voltage(runs):
    figures = figures_of(runs["halves"])
    p = parameters_of(halves_text())
    moved = {}
    for name, half, level in (("nmos_20", "NMOS", 2.0), ("nmos_26", "NMOS", 2.6),
                              ("pmos_20", "PMOS", 2.0), ("pmos_15", "PMOS", 1.5)):
        assert figures[f"{name}_before_v"] == pytest.approx(level, abs=1e-4)
        final = figures[f"{name}_final_v"]
        expected = -2 * pulled_t4(p, half, level - VREF, 5) * math.exp(-20e-9 / p["LADDER_TAU_T4_S"])
        moved[name] = (figures[f"{name}_after_v"] - final) / (level - VREF)
        assert figures[f"{name}_after_v"] - final == pytest.approx(expected, rel=0.03)
    # as a share of the pull's full reach, the NMOS halves weaken toward VDD and the
    # PMOS halves toward VSS
    assert moved["nmos_26"] > moved["nmos_20"]
    assert moved["pmos_15"] > moved["pmos_20"]


def test_kick_in_both_directions(runs):
    p = parameters_of(case_text("large"))
    assert p["CHOP_KICK_AB_V"] * p["CHOP_KICK_BA_V"] < 0
    figures = figures_of(runs["kick"])
    assert figures["power_up_v"] == pytest.approx(VREF, abs=1e-12)
    assert figures["ab_v"] - figures["a_v"] == pytest.approx(p["CHOP_KICK_AB_V"], rel=0.02)
    assert figures["ba_v"] - figures["b_v"] == pytest.approx(p["CHOP_KICK_BA_V"], rel=0.02)
    assert figures["b_v"] == pytest.approx(figures["a_v"], abs=1e-9)
    assert figures["a_again_v"] == pytest.approx(figures["a_v"], abs=1e-9)


def test_equal_chop_pins_shift_the_input(runs):
    # Both pins low or high keep the polarity and shift the input, so VOUT moves by the
    # closed-loop gain times the shift and comes back when the pins complement again.
    p = parameters_of(case_text("large"))
    figures = figures_of(runs["equal"])
    gain = 1 / (p["FB_GAIN_G8"] + 1 / p["ADMO_G8"])
    for level, name in (("low", "CHOP_LOW_SHIFT_V"), ("high", "CHOP_HIGH_SHIFT_V")):
        assert figures[f"{level}_v"] - figures["start_v"] == pytest.approx(gain * p[name], rel=0.01)
        assert figures[f"{level}_back_v"] == pytest.approx(figures["start_v"], abs=1e-7)
    assert not any(WARNING in line for line in runs["equal"].output.splitlines())


def test_reference_step_moves_the_output_through_the_loop(runs):
    # +10 mV on VREF at gain 8 ends 70 mV lower, as the ladder's foot moves, with no
    # step of VOUT on the way.
    figures = figures_of(runs["reference"])
    assert abs(figures["after_20_v"] - figures["before_v"]) < 1e-3
    assert figures["final_v"] - figures["before_v"] == pytest.approx(-0.07, rel=0.01)


def test_chop_dead_time_keeps_the_output(runs):
    run = runs["dead"]
    figures = figures_of(run)
    assert "undefined_output" not in figures
    assert figures["dead_v"] == pytest.approx(figures["simultaneous_v"], abs=1e-4)


def test_chop_record(runs):
    run = runs["chop"]
    figures = figures_of(run)
    p = parameters_of(case_text("chop"))
    back = p["FB_GAIN_G8"]
    offset = CHOP_OFFSETS["OTA_OFFSET_V"] - back * CHOP_OFFSETS["BUFFER_OFFSET_V"]
    residual = p["OTA_RESIDUAL_NOMINAL_V"] - back * p["BUFFER_RESIDUAL_NOMINAL_V"]
    assert figures["chop_offset_a_mv"] == pytest.approx((residual + offset) * 1e3, abs=1e-4)
    assert figures["chop_offset_b_mv"] == pytest.approx((residual - offset) * 1e3, abs=1e-4)
    assert figures["chop_residual_mean_uv"] == pytest.approx(residual * 1e6, abs=0.1)
    assert figures["chop_residual_max_uv"] == pytest.approx(residual * 1e6, abs=0.1)

    assert list(run.table[0]) == ["time_us", "vout_v", "chop"]
    time = np.array([float(row["time_us"]) for row in run.table])
    vout = np.array([float(row["vout_v"]) for row in run.table])
    chop = np.array([int(row["chop"]) for row in run.table])
    assert time[-1] == pytest.approx(18 * 50.0)
    assert np.all(np.diff(time) > 0)
    assert np.all(chop == (np.floor((time - 1e-6) / 25.0) % 2))

    # each half period ends on its static level
    gain = dc_gain(p, 8)
    ends = vout[np.isclose(time % 25.0, 0.0)]
    expected = VREF + gain * (0.0875 + residual + offset * np.where(np.arange(len(ends)) % 2 == 0, 1, -1))
    assert ends == pytest.approx(expected, abs=1e-6)
