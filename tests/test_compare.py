import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("compare", ROOT / "model" / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

BAND = compare.BAND_V


def exponential(time, start, before, after, tau):
    """Level before, then an exponential approach to after from start on."""
    moved = np.clip(time - start, 0, None)
    return before + (after - before) * (1 - np.exp(-moved / tau))


def expected_settle(height, tau):
    return tau * math.log(abs(height) / BAND)


def write_spice(path, time, vout):
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(time, vout)))


def write_model(path, time, vout):
    path.write_text("time_s,vout_v\n" + "".join(f"{t:.5e},{v:.9f}\n" for t, v in zip(time, vout)))


# SETTLING

@pytest.mark.parametrize("before, after", [(1.35, 2.55), (2.55, 1.35), (2.0, 2.01)])
def test_settling_of_an_exponential(before, after):
    time = np.arange(0, 20e-6, 5e-9)
    tau = 0.5e-6 if abs(after - before) > 0.1 else 0.1e-6
    vout = exponential(time, 2e-6, before, after, tau)
    assert compare.settling(time, vout, 2e-6, 19e-6) == pytest.approx(expected_settle(after - before, tau), rel=0.002)


def test_settling_ignores_the_level_before_the_window():
    time = np.arange(0, 20e-6, 5e-9)
    vout = exponential(time, 2e-6, 1.35, 2.55, 0.5e-6)
    vout[time < 1.9e-6] = 0.0
    assert compare.settling(time, vout, 2e-6, 19e-6) == pytest.approx(expected_settle(1.2, 0.5e-6), rel=0.002)


def test_ringing_counts_its_last_excursion():
    time = np.arange(0, 20e-6, 2e-9)
    moved = np.clip(time - 2e-6, 0, None)
    vout = 2.0 + 0.1 * (1 - np.exp(-moved / 1e-6) * np.cos(2 * np.pi * moved / 1e-6))
    settle = compare.settling(time, vout, 2e-6, 19e-6)
    outside = np.nonzero(np.abs(vout - vout[-1]) > BAND)[0][-1]
    assert settle == pytest.approx(time[outside] - 2e-6, abs=4e-9)
    assert settle > expected_settle(0.1, 1e-6) - 0.5e-6


def test_record_still_moving_reads_the_window():
    time = np.arange(0, 20e-6, 5e-9)
    vout = 1.35 + 0.01e6 * np.clip(time - 2e-6, 0, None)
    assert compare.settling(time, vout, 2e-6, 19e-6) == pytest.approx(17e-6)


def test_window_outside_the_record_fails():
    time = np.arange(0, 10e-6, 5e-9)
    with pytest.raises(compare.CompareError, match="misses the window"):
        compare.settling(time, np.zeros_like(time), 2e-6, 19e-6)


# ONE CASE

def test_case_error_and_difference():
    time = np.arange(0, 22e-6, 5e-9)
    transistor = (time, exponential(time, 2e-6, 1.35, 2.55, 0.5e-6))
    model = (time, exponential(time, 2e-6, 1.35, 2.55, 0.55e-6) + 2e-3)
    result = compare.compare_case("g1_rise", "g1", transistor, model, 2e-6, 21.9e-6)
    assert result["error_pct"] == pytest.approx(10.0, abs=0.1)
    assert result["difference_us"] == pytest.approx(0.1 * expected_settle(1.2, 0.5e-6) * 1e6, rel=0.01)
    # the slower exponential lags most where both decays have the same slope
    lag_time = math.log(0.55 / 0.5) * 0.55e-6 * 0.5e-6 / 0.05e-6
    lag = 1.2 * (math.exp(-lag_time / 0.55e-6) - math.exp(-lag_time / 0.5e-6))
    assert result["largest_difference_mv"] == pytest.approx(1e3 * (lag - 2e-3), rel=0.01)


def test_model_faster_reads_negative():
    time = np.arange(0, 22e-6, 5e-9)
    transistor = (time, exponential(time, 2e-6, 2.55, 1.35, 0.5e-6))
    model = (time, exponential(time, 2e-6, 2.55, 1.35, 0.4e-6))
    result = compare.compare_case("g1_fall", "g1", transistor, model, 2e-6, 21.9e-6)
    assert result["error_pct"] == pytest.approx(-20.0, abs=0.1)


def test_case_where_the_transistors_never_move_fails():
    time = np.arange(0, 22e-6, 5e-9)
    flat = (time, np.full_like(time, 2.0))
    with pytest.raises(compare.CompareError, match="never leave the band"):
        compare.compare_case("g1_small", "g1", flat, flat, 2e-6, 21.9e-6)


@pytest.mark.parametrize("errors, expected", [((-8.0, 6.0), -8.0), ((6.0, -8.0), -8.0), ((3.0, -2.0), 3.0)])
def test_worst_by_magnitude_in_both_orders(errors, expected):
    results = [{"error_pct": error} for error in errors]
    assert compare.worst(results)["error_pct"] == expected


# READING

@pytest.mark.parametrize("text, message", [
    (" 1.0e-6  2.0\n 2.0e-6\n", "1 columns"),
    (" 1.0e-6  2.0\n 2.0e-6  2.O1\n", "not a number"),
    (" 1.0e-6  2.0\n 2.0e-6  nan\n", "not finite"),
    (" 2.0e-6  2.0\n 1.0e-6  2.0\n", "rise"),
    ("", "0 points"),
])
def test_broken_record_fails(tmp_path, text, message):
    path = tmp_path / "step_g1"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_wave(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no such file"):
        compare.read_wave(tmp_path / "step_g1")


# WHOLE FOLDER

def write_folder(folder, model_tau_scale):
    """Transistor and model records of every case, the model's tau scaled at gain 4 only."""
    for gain in compare.GAINS:
        time = np.arange(0, 72e-6, 10e-9)
        scale = model_tau_scale if gain == 4 else 1.0
        for name, tau_scale in (("spice", 1.0), ("model", scale)):
            tau = 0.2e-6 * gain * tau_scale
            vout = np.full_like(time, 1.35)
            for start, level in ((2e-6, 2.55), (22e-6, 1.35), (42e-6, 2.0), (62e-6, 2.01)):
                vout = np.where(time >= start, exponential(time, start, vout[np.searchsorted(time, start)], level, tau), vout)
            if name == "spice":
                write_spice(folder / f"step_g{gain}", time, vout)
            else:
                write_model(folder / f"model_step_g{gain}.csv", time, vout)
    for skew in compare.SKEWS:
        time = np.arange(0, 371e-6, 10e-9)
        levels = [1.3 + 0.1625 * 2 ** code for code in compare.CODES]
        for name in ("spice", "model"):
            vout = np.full_like(time, levels[0])
            for index in range(12):
                start = compare.CHANGE_START_S + index * compare.CHANGE_WINDOW_S
                tau = 0.3e-6 * 2 ** compare.CODES[index + 1]
                vout = np.where(time >= start, exponential(time, start, levels[index], levels[index + 1], tau), vout)
            if name == "spice":
                write_spice(folder / f"gain_change_{skew}", time, vout)
            else:
                write_model(folder / f"model_gain_change_{skew}.csv", time, vout)


def figures_of(lines):
    found = {}
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_folder_finds_the_slow_gain(tmp_path):
    write_folder(tmp_path, 1.06)
    results = compare.cases(tmp_path, str(tmp_path / "model_"))
    assert len(results) == 4 * 3 + 2 * 12
    figures = figures_of(compare.report(results))
    assert figures["settle_error_pct"] == pytest.approx(6.0, abs=0.2)
    assert figures["settle_error_g4_pct"] == pytest.approx(6.0, abs=0.2)
    for group in ("g1", "g2", "g8", "changes"):
        assert abs(figures[f"settle_error_{group}_pct"]) < 0.2
    assert figures["settle_g4_model_us"] > figures["settle_g4_transistor_us"]
    table = tmp_path / "compare.csv"
    compare.write_table(table, results)
    assert table.read_text().splitlines()[0].startswith("case,transistor_us,model_us")
    assert len(table.read_text().splitlines()) == 1 + len(results)


def test_main_fails_on_a_missing_model_record(tmp_path, capsys):
    write_folder(tmp_path, 1.0)
    (tmp_path / "model_gain_change_early.csv").unlink()
    assert compare.main([str(tmp_path), "--model", str(tmp_path / "model_"), "--table", str(tmp_path / "t.csv")]) == 1
    assert "model_gain_change_early.csv: no such file" in capsys.readouterr().err


def test_late_difference_sees_a_waveform_that_settles_on_time():
    # Both reach the band at the same time, but the model runs 100 mV low at 1.5 us.
    time = np.arange(0, 22e-6, 5e-9)
    transistor = exponential(time, 2e-6, 1.35, 2.55, 0.5e-6)
    bump = 0.1 * np.exp(-((time - 3.5e-6) / 0.3e-6) ** 2)
    result = compare.compare_case("g1_rise", "g1", (time, transistor), (time, transistor - bump), 2e-6, 21.9e-6)
    assert abs(result["error_pct"]) < 1
    assert result["late_difference_mv"] == pytest.approx(100, rel=0.01)


def test_late_difference_leaves_out_the_first_microsecond():
    time = np.arange(0, 22e-6, 5e-9)
    transistor = exponential(time, 2e-6, 1.35, 2.55, 0.5e-6)
    model = exponential(time, 2.05e-6, 1.35, 2.55, 0.5e-6)
    result = compare.compare_case("g1_rise", "g1", (time, transistor), (time, model), 2e-6, 21.9e-6)
    assert result["largest_difference_mv"] > 100
    assert result["late_difference_mv"] < 0.2 * result["largest_difference_mv"]
