#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

GAINS = (1, 2, 4, 8)
BAND_V = 1.3e-3

# STEP WINDOWS, AS model/steps.sp
# Every window ends 0.1 us ahead of the next event, so that its final level is never
# read across an edge.
STEPS = (("rise", 2e-6, 21.9e-6), ("fall", 22e-6, 41.9e-6), ("small", 62e-6, 71.9e-6))

# GAIN CHANGES, AS benches/gain_change.sp
CODES = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)
CHANGE_START_S = 10e-6
CHANGE_WINDOW_S = 30e-6
CHANGE_GUARD_S = 0.1e-6
SKEWS = ("late", "early")

# A record whose last 2 us still move by half the band has not settled, and its
# settling time reads as the whole window.
SETTLED_SPAN_S = 2e-6

# A user who samples VOUT at a fixed time after an edge sees the difference from then on.
LATE_S = 1e-6


class CompareError(Exception):
    pass


# READING

def read_wave(path):
    """Time and VOUT from an ngspice wrdata file (two columns) or a model CSV with a header."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or (number == 1 and text.startswith("time")):
            continue
        fields = text.replace(",", " ").split()
        if len(fields) != 2:
            raise CompareError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CompareError(f"{path}:{number}: not a number in '{text}'") from None
        if not all(math.isfinite(value) for value in values):
            raise CompareError(f"{path}:{number}: value not finite in '{text}'")
        rows.append(values)
    if len(rows) < 2:
        raise CompareError(f"{path}: {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CompareError(f"{path}: times must rise from line to line")
    return data[:, 0], data[:, 1]


# MEASUREMENTS

def window(time, vout, start, stop, path=""):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise CompareError(f"{path}: record {time[0]:.4g} to {time[-1]:.4g} s misses the window "
                           f"{start:.4g} to {stop:.4g} s")
    keep = (time > start) & (time < stop)
    inside = np.concatenate([[start], time[keep], [stop]])
    return inside, np.interp(inside, time, vout)


def settling(time, vout, start, stop, path=""):
    """Seconds from start until VOUT stays within the band of its level at stop."""
    inside, level = window(time, vout, start, stop, path)
    final = level[-1]
    late = inside >= stop - SETTLED_SPAN_S
    if np.ptp(level[late]) > BAND_V / 2:
        return stop - start
    outside = np.nonzero(np.abs(level - final) > BAND_V)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(level) - 1:
        return stop - start
    # crossing of the band edge between the last sample outside and the next
    edge = final + math.copysign(BAND_V, level[last] - final)
    fraction = (level[last] - edge) / (level[last] - level[last + 1])
    return inside[last] + fraction * (inside[last + 1] - inside[last]) - start


def largest_difference(transistor, model, start, stop, path=""):
    inside, level = window(*transistor, start, stop, path)
    return float(np.max(np.abs(np.interp(inside, *model) - level)))


def late_difference(transistor, model, start, stop, path=""):
    """The largest difference from LATE_S after the event on."""
    return largest_difference(transistor, model, start + LATE_S, stop, path)


def compare_case(name, group, transistor, model, start, stop):
    settle_transistor = settling(*transistor, start, stop, name)
    settle_model = settling(*model, start, stop, name)
    if settle_transistor <= 0:
        raise CompareError(f"{name}: the transistors never leave the band, so no settling to compare")
    return {
        "case": name,
        "group": group,
        "transistor_us": settle_transistor * 1e6,
        "model_us": settle_model * 1e6,
        "difference_us": (settle_model - settle_transistor) * 1e6,
        "error_pct": 100 * (settle_model - settle_transistor) / settle_transistor,
        "largest_difference_mv": 1e3 * largest_difference(transistor, model, start, stop, name),
        "late_difference_mv": 1e3 * late_difference(transistor, model, start, stop, name),
    }


def worst(results):
    """The case whose settling error is largest in magnitude."""
    return max(results, key=lambda result: abs(result["error_pct"]))


# ONE FOLDER

def cases(folder, model_prefix):
    folder = Path(folder)
    results = []
    for gain in GAINS:
        transistor = read_wave(folder / f"step_g{gain}")
        model = read_wave(f"{model_prefix}step_g{gain}.csv")
        for name, start, stop in STEPS:
            results.append(compare_case(f"g{gain}_{name}", f"g{gain}", transistor, model, start, stop))
    for skew in SKEWS:
        transistor = read_wave(folder / f"gain_change_{skew}")
        model = read_wave(f"{model_prefix}gain_change_{skew}.csv")
        for index in range(12):
            start = CHANGE_START_S + index * CHANGE_WINDOW_S
            name = f"g{2 ** CODES[index]}_g{2 ** CODES[index + 1]}_{skew}"
            stop = start + CHANGE_WINDOW_S - CHANGE_GUARD_S
            results.append(compare_case(name, "changes", transistor, model, start, stop))
    return results


def report(results):
    lines = []
    for group in [f"g{gain}" for gain in GAINS] + ["changes"]:
        members = [result for result in results if result["group"] == group]
        case = worst(members)
        lines += [
            f"settle_{group}_transistor_us = {case['transistor_us']:.4f}",
            f"settle_{group}_model_us = {case['model_us']:.4f}",
            f"settle_{group}_difference_us = {case['difference_us']:.4f}",
            f"settle_error_{group}_pct = {case['error_pct']:.2f}",
            f"difference_{group}_mv = {max(result['largest_difference_mv'] for result in members):.3f}",
            f"difference_late_{group}_mv = {max(result['late_difference_mv'] for result in members):.3f}",
        ]
    case = worst(results)
    lines += [
        f"# worst case {case['case']}",
        f"settle_transistor_us = {case['transistor_us']:.4f}",
        f"settle_model_us = {case['model_us']:.4f}",
        f"settle_error_pct = {case['error_pct']:.2f}",
        f"largest_difference_mv = {max(result['largest_difference_mv'] for result in results):.3f}",
        f"largest_late_difference_mv = {max(result['late_difference_mv'] for result in results):.3f}",
    ]
    return lines


def write_table(path, results):
    columns = ["case", "transistor_us", "model_us", "difference_us", "error_pct", "largest_difference_mv",
               "late_difference_mv"]
    rows = [",".join(columns)]
    for result in results:
        rows.append(",".join([result["case"]] + [f"{result[column]:.4f}" for column in columns[1:]]))
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares the settling of artpga_model with the transistors'.")
    parser.add_argument("folder", help="folder with the transistors' step_gG and gain_change_SKEW from wrdata")
    parser.add_argument("--model", required=True, help="prefix of the model's CSV records")
    parser.add_argument("--table", required=True, help="CSV of every case to write")
    args = parser.parse_args(argv)

    try:
        results = cases(args.folder, args.model)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    write_table(args.table, results)
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
