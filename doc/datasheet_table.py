#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_bcs_hot"]
GAINS = [1, 2, 4, 8]


class TableError(Exception):
    pass


def load_config(path):
    """Rows of a configuration with its includes, in file order, and the cells drawn."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing configuration {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    include = config.get("include")
    if include:
        rows += load_config(include)[0]
    rows += config.get("spec", [])
    cells = config.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    return rows, set(cells) <= drawn and bool(cells)


def load_values(path, hint="run signoff run signoff/artpga.toml first"):
    """Values of values.csv by row name, as (where, value, unit, netlist); lines of '#' are comments."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}; {hint}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} has no number: {line['value']!r}")
            if not math.isfinite(value):
                raise TableError(f"{path}: row {line['row']} is not finite")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def load_record(path):
    """The values of a kept mismatch record and the run named on its '# run:' line."""
    values = load_values(path, "run make offset-record first")
    runs = [line[len("# run:"):].strip() for line in Path(path).read_text().splitlines()
            if line.startswith("# run:")]
    if len(runs) != 1:
        raise TableError(f"{path} names {len(runs)} runs on '# run:' lines, not one")
    match = re.fullmatch(r"(signoff sim \S+ \S+ .+?) on (commit \S+.*)", runs[0])
    if not match:
        raise TableError(f"{path}: the run {runs[0]!r} names no signoff sim command and commit")
    return values, f"``{match[1]}`` on {match[2]}"


def number(value):
    if value is None:
        return "--"
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def view(row, netlists, all_drawn):
    """model, schematic or extracted; signoff calls the netlists of [[cell]] keys configured."""
    if len(set(netlists)) != 1:
        raise TableError(f"row {row['name']} mixes netlists {sorted(set(netlists))}")
    netlist = netlists[0]
    if netlist == "configured":
        if not all_drawn:
            raise TableError(f"row {row['name']}: some cells are drawn and some are not")
        netlist = "extracted"
    if netlist not in ("schematic", "extracted"):
        raise TableError(f"row {row['name']}: unknown netlist {netlist!r}")
    if row["figure"].split(".")[0] in ("model", "model_step"):
        return "model" if row["figure"].endswith("_khz") else f"model against {netlist}"
    return netlist


def corners_of(found):
    """The corners that a row's values come from; a where reads 'tt', 'tt iref=0.85u' or 'tt, 3sigma ...'."""
    return sorted({where.replace(",", " ").split()[0] for where, _, _, _ in found})


def characteristics(rows, values, all_drawn):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 9 9 9 9 12 10 12",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - View",
        "     - Bench",
    ]
    missing = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            missing.append(row["name"])
            continue
        numbers = [value for _, value, _, _ in found]
        typical = [value for where, value, _, _ in found if where == "tt"]
        if "samples" in row:
            about = f"{row['about']} ({row['samples']} samples, {row.get('statistic', 'every sample')})"
            typical = []
        else:
            about = row["about"]
        if row.get("stretch"):
            about += " (stretch)"
        corners = corners_of(found)
        if len(corners) == 1:
            about += f" ({corners[0]} only)"
        lines += [
            f"   * - {about}",
            f"     - {number(min(numbers))}",
            f"     - {number(typical[0]) if len(typical) == 1 else '--'}",
            f"     - {number(max(numbers))}",
            f"     - {row.get('unit', '')}",
            f"     - {limit(row)}",
            f"     - {view(row, [netlist for _, _, _, netlist in found], all_drawn)}",
            f"     - {row['figure'].split('.')[0]}",
        ]
    return lines, missing


# HEADLINE
# Each line takes its figures from the rows named, over every corner and setting that they ran, of
# the sign-off run ("run") or of the kept 300-sample record of the offset bench ("record"). A group
# whose values are all mismatch statistics of one sample count also gives that count.
HEADLINES = [
    ("Gain-8 bandwidth of {low:.0f} kHz or more into 2 pF, IREF from 0.85 to 1.2 uA, both chopper polarities",
     ("run", ["bandwidth_g8_khz", "bandwidth_g8_iref_khz", "bandwidth_g8_b_khz", "bandwidth_g8_iref_b_khz"])),
    ("Untrimmed gain error at gain 8 of {low:+.2f} to {high:+.2f}% (mean and three sigma of {samples} mismatch "
     "samples at {corner})", ("record", ["gain_error_g8_sample_pct"])),
    ("Untrimmed offset of {low:+.1f} to {high:+.1f} mV in one chopper polarity (mean and three sigma of {samples} "
     "samples at {corner}), and {extent2:.3f} mV as the mean of both (the largest mean and three sigma of {samples2} "
     "samples over the corners, with the same draws at every corner)", ("record", ["offset_g8_mv"]), ("run", ["chop_offset_mv"])),
    ("Loop phase margin of {low:.1f} deg or more at gain 1 into 2 pF",
     ("run", ["loop_pm_deg", "loop_pm_iref_deg", "loop_pm_b_deg", "loop_pm_iref_b_deg"])),
    ("Settles to 1.3 mV within {high:.1f} us after a gain change, with the complement pins 50 ns apart",
     ("run", ["gain_change_settle_us"])),
    ("Supply current of {typ:.1f} uA at tt, the 1 uA reference current included", ("run", ["supply_current_ua"])),
]


def headline(values, record):
    """The headline's lines from the sign-off run's values and the kept mismatch record's."""
    sources = {"run": values, "record": record}
    lines = []
    for entry in HEADLINES:
        text, groups = entry[0], entry[1:]
        fields = {}
        for index, (source, names) in enumerate(groups):
            found = []
            for name in names:
                if name not in sources[source]:
                    kind = "run" if source == "run" else "mismatch record"
                    raise TableError(f"the headline needs row {name}, which the {kind} has not")
                found += sources[source][name]
            numbers = [value for _, value, _, _ in found]
            typical = [value for where, value, _, _ in found if where == "tt"]
            suffix = "" if index == 0 else str(index + 1)
            fields["low" + suffix] = min(numbers)
            fields["high" + suffix] = max(numbers)
            fields["extent" + suffix] = max(abs(value) for value in numbers)
            if typical:
                fields["typ" + suffix] = typical[0]
            statistics = [re.fullmatch(r"(\S+), 3sigma of (\d+) samples", where) for where, _, _, _ in found]
            if all(statistics) and len({match[2] for match in statistics}) == 1:
                fields["samples" + suffix] = statistics[0][2]
                if len({match[1] for match in statistics}) == 1:
                    fields["corner" + suffix] = statistics[0][1]
        try:
            lines.append("- " + text.format(**fields))
        except KeyError as error:
            raise TableError(f"the headline needs {error} from rows {groups}")
    return lines


def provenance(run):
    """The report's verdict and the commit of the working tree that the run came from."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise TableError(f"missing {report}")
    verdict = json.loads(report.read_text()).get("verdict")
    if not verdict:
        raise TableError(f"{report} has no verdict")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "layout", "benches", "signoff"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise TableError("git can't name the commit of the run")
    tree = f"commit {commit}" + (" with uncommitted changes to the circuits or benches" if changed else "")
    return verdict, tree


def bench_figures(folder):
    """Figures that the model bench printed at each corner, from its run logs."""
    figures = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            raise TableError(f"missing {log}")
        found = {}
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
            if match:
                found[match[1]] = float(match[2])
        figures[corner] = found
    return figures


MODEL_FIGURES = [("transistor_bw_g8_khz", "Gain-8 bandwidth, extracted transistors (kHz)"),
                 ("model_bw_g8_khz", "Gain-8 bandwidth, model (kHz)"),
                 ("bw_g8_error_pct", "Model against transistors (%)")]
for _gain in GAINS:
    MODEL_FIGURES.append((f"loop_ugf_g{_gain}_mhz", f"Loop crossover at gain {_gain}, fit (MHz)"))
    MODEL_FIGURES.append((f"loop_pm_g{_gain}_deg", f"Loop phase margin at gain {_gain}, fit (deg)"))
    MODEL_FIGURES.append((f"fit_form_g{_gain}", f"Open loop at gain {_gain}: 0 four real poles, 1 a pair"))
MODEL_FIGURES += [("fit_residual_pct", "Largest RMS fit residual (%)"),
                  ("input_pole_mhz", "Input pole seen from the VIN pin (MHz)"),
                  ("slew_rise_v_per_us", "Slew rate rising (V/us)"),
                  ("slew_fall_v_per_us", "Slew rate falling (V/us)"),
                  ("ladder_tau_t4_us", "Recovery of t4 after a short (us)"),
                  ("nmos_threshold_v", "Threshold of the tree's NMOS halves (V)"),
                  ("pmos_threshold_v", "Threshold of the tree's PMOS halves (V)")]

STEP_FIGURES = []
for _group, _text in [(f"g{_gain}", f"gain {_gain}") for _gain in GAINS] + [("changes", "gain changes")]:
    STEP_FIGURES.append((f"settle_{_group}_transistor_us", f"Worst case at {_text}: transistors (us)"))
    STEP_FIGURES.append((f"settle_{_group}_model_us", f"Worst case at {_text}: model (us)"))
    STEP_FIGURES.append((f"settle_error_{_group}_pct", f"Worst case at {_text}: model against transistors (%)"))
STEP_FIGURES.append(("largest_difference_mv", "Largest difference of VOUT during a step or change (mV)"))
STEP_FIGURES.append(("largest_late_difference_mv", "The same from 1 us after the step or change on (mV)"))


def figure_table(folder, names, bench):
    figures = bench_figures(folder)
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
    ] + [f"     - {corner}" for corner in CORNERS]
    for name, text in names:
        lines.append(f"   * - {text}")
        for corner in CORNERS:
            if name not in figures[corner]:
                raise TableError(f"the {bench} bench printed no {name} at {corner}")
            lines.append(f"     - {number(figures[corner][name])}")
    return lines


def model_table(folder):
    return figure_table(folder, MODEL_FIGURES, "model")


def step_table(folder):
    return figure_table(folder, STEP_FIGURES, "model_step")


def main():
    parser = argparse.ArgumentParser(description="Datasheet tables from a signoff run")
    parser.add_argument("--config", default="signoff/artpga.toml")
    parser.add_argument("--run", default="build/signoff/artpga", help="folder of signoff run")
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    parser.add_argument("--headline", default="doc/datasheet_headline.rst")
    parser.add_argument("--record", default="doc/records/offset_tt_300.csv",
                        help="kept values of the offset bench over 300 samples (make offset-record)")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    rows, all_drawn = load_config(arguments.config)
    values = load_values(run / "spec" / "values.csv")
    table, missing = characteristics(rows, values, all_drawn)
    if missing:
        raise TableError(f"no values for rows {', '.join(missing)} in {run / 'spec' / 'values.csv'}")

    verdict, tree = provenance(run)
    record, record_run = load_record(arguments.record)
    lead = headline(values, record) + [
        "",
        "The table generator writes the figures of this list on the extracted cells: the untrimmed",
        "gain error and offset in one polarity from",
        f"{record_run},",
        "the others from the sign-off run of the tables below.",
    ]
    stamp = [
        f".. Generated by doc/datasheet_table.py from {run}/spec/values.csv and the model",
        "   bench's logs of signoff run signoff/artpga.toml; do not edit.",
        "",
    ]
    headline_stamp = [
        f".. Generated by doc/datasheet_table.py from {run}/spec/values.csv of signoff run",
        f"   signoff/artpga.toml and from {arguments.record}; do not edit.",
        "",
    ]
    text = stamp + [
        "Electrical characteristics",
        "--------------------------",
        "",
        f"These tables come from one run of ``signoff run signoff/artpga.toml`` on {tree},",
        f"whose verdict was {verdict}.",
        "Min and max are taken over the five corners (and the IREF settings and chopper",
        "polarities of the rows that name them), typ is the value at tt, and a mismatch row",
        "gives its mean minus and plus three sigma. A row run at one corner names it. The",
        "bench column names the testbench of the run.",
        "",
    ] + table + [
        "",
        "Model fit at each corner",
        "------------------------",
        "",
        "Figures printed by the model bench, which fits the model to the transistors at each",
        "corner (VOUT = 2.0 V) and runs it with sine tones in Icarus.",
        "",
    ] + model_table(run / "spec" / "model") + [
        "",
        "Model settling against the transistors",
        "--------------------------------------",
        "",
        "Settling to 1.3 mV printed by the model_step bench, which replays the transistors'",
        "output steps through 10 kOhm and the twelve gain changes at both skews on the model",
        "fitted at the same corner. Each group gives its case with the largest error.",
        "",
    ] + step_table(run / "spec" / "model_step")
    Path(arguments.out).write_text("\n".join(text) + "\n")
    print(f"wrote {arguments.out}")
    Path(arguments.headline).write_text("\n".join(headline_stamp + lead) + "\n")
    print(f"wrote {arguments.headline}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
