import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table as table  # noqa: E402

CONFIG = """
[library]
cells = ["artpga_ota", "artpga_ladder"]

[[cell]]
name = "artpga_ota"
layout = "build/gds/{cell}.gds"

[[cell]]
name = "artpga_ladder"
layout = "build/gds/{cell}.gds"

[[spec]]
name = "margin"
about = "Loop phase margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "offset"
about = "Offset"
figure = "offset.offset_g8_mv"
min = -12
max = 12
unit = "mV"
samples = 40
statistic = "3sigma"

[[spec]]
name = "model_error"
about = "Model error"
figure = "model.bw_g8_error_pct"
min = -10
max = 10
unit = "%"
"""

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, values, config=CONFIG):
    (tmp_path / "artpga.toml").write_text(config)
    (tmp_path / "values.csv").write_text(HEADER + values)
    rows, drawn = table.load_config(tmp_path / "artpga.toml")
    return rows, drawn, table.load_values(tmp_path / "values.csv")


def cells(lines, name):
    """The eight cells of the table row whose parameter starts with name."""
    start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - {name}"))
    return [line.split("- ", 1)[1] for line in lines[start:start + 8]]


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_cold"), ("ff_cold", "ss_cold", "tt")])
def test_min_typ_max_in_both_orders(tmp_path, order):
    numbers = {"tt": 65.7, "ss_cold": 71.9, "ff_cold": 59.9}
    values = "".join(f"margin,{corner},{numbers[corner]},deg,configured\n" for corner in order)
    values += 'offset,"tt, 3sigma of 40 samples",-5.6,mV,configured\n'
    values += 'offset,"tt, 3sigma of 40 samples",6.5,mV,configured\n'
    values += "model_error,tt,-0.1,%,configured\nmodel_error,ss_hot,-0.6,%,configured\n"
    rows, drawn, found = write(tmp_path, values)
    lines, missing = table.characteristics(rows, found, drawn)
    assert not missing
    assert cells(lines, "Loop phase margin") == ["Loop phase margin", "59.9", "65.7", "71.9", "deg",
                                                 ">= 55", "extracted", "loop"]
    offset = cells(lines, "Offset")
    assert offset[1:4] == ["-5.6", "--", "6.5"]
    assert cells(lines, "Model error")[1:4] == ["-0.6", "-0.1", "-0.1"]
    assert cells(lines, "Model error")[6] == "model against extracted"


def test_schematic_view(tmp_path):
    rows, drawn, found = write(tmp_path, "margin,tt,65.7,deg,schematic\n")
    lines, missing = table.characteristics(rows, found, drawn)
    assert cells(lines, "Loop phase margin")[6] == "schematic"
    assert missing == ["offset", "model_error"]


def test_partly_drawn_is_refused(tmp_path):
    config = CONFIG.replace('cells = ["artpga_ota", "artpga_ladder"]',
                            'cells = ["artpga_bias", "artpga_ota", "artpga_ladder"]')
    rows, drawn, found = write(tmp_path, "margin,tt,65.7,deg,configured\n", config)
    with pytest.raises(table.TableError, match="some cells are drawn"):
        table.characteristics(rows, found, drawn)


def test_mixed_netlists_are_refused(tmp_path):
    rows, drawn, found = write(tmp_path, "margin,tt,65.7,deg,configured\nmargin,ss_cold,70,deg,schematic\n")
    with pytest.raises(table.TableError, match="mixes netlists"):
        table.characteristics(rows, found, drawn)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(table.TableError, match="has no number"):
        write(tmp_path, "margin,tt,sixty,deg,configured\n")


def test_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError, match="missing"):
        table.load_values(tmp_path / "values.csv")


def test_model_log_without_figure_fails(tmp_path):
    for corner in table.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "command.log").write_text("model_bw_g8_khz = 209.7\n")
    with pytest.raises(table.TableError, match="printed no transistor_bw_g8_khz"):
        table.model_table(tmp_path)


def test_command_line_fails_on_missing_run(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "datasheet_table.py"), "--run", str(tmp_path / "none"),
         "--out", str(tmp_path / "out.rst")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "datasheet_table:" in result.stderr
    assert not (tmp_path / "out.rst").exists()


def test_single_corner_row_says_so(tmp_path):
    values = "margin,tt,65.7,deg,configured\n"
    values += 'offset,"tt, 3sigma of 40 samples",-5.6,mV,configured\n'
    values += "model_error,tt,-0.1,%,configured\nmodel_error,ss_hot,-0.6,%,configured\n"
    rows, drawn, found = write(tmp_path, values)
    lines, _ = table.characteristics(rows, found, drawn)
    assert cells(lines, "Loop phase margin")[0] == "Loop phase margin (tt only)"
    assert cells(lines, "Offset")[0] == "Offset (40 samples, 3sigma) (tt only)"
    assert cells(lines, "Model error")[0] == "Model error"


def headline_values(bandwidths):
    """A value of every row that the headline reads from the run, the bandwidth rows as given."""
    values = {name: [("tt", 1.0, "", "configured")] for entry in table.HEADLINES for source, names in entry[1:]
              if source == "run" for name in names}
    values["bandwidth_g8_khz"] = [(where, value, "kHz", "configured") for where, value in bandwidths]
    values["chop_offset_mv"] = [("tt, 3sigma of 40 samples", 0.04, "mV", "configured"),
                                ("ss_cold, 3sigma of 40 samples", -0.11, "mV", "configured")]
    values["supply_current_ua"] = [("tt", 16.71, "uA", "configured")]
    return values


def record_values(samples=300):
    """The rows that the headline reads from the kept mismatch record."""
    where = f"tt, 3sigma of {samples} samples"
    return {"offset_g8_mv": [(where, -5.62, "mV", "configured"), (where, 5.87, "mV", "configured")],
            "gain_error_g8_sample_pct": [(where, -0.564, "%", "configured"), (where, 0.516, "%", "configured")]}


@pytest.mark.parametrize("order", [[("tt", 158.0), ("ss_hot", 139.0)], [("ss_hot", 139.0), ("tt", 158.0)]])
def test_headline_takes_the_least_bandwidth_in_both_orders(order):
    lines = table.headline(headline_values(order), record_values())
    assert lines[0].startswith("- Gain-8 bandwidth of 1 kHz or more")  # the other rows read 1
    values = headline_values(order)
    for name in ("bandwidth_g8_iref_khz", "bandwidth_g8_b_khz", "bandwidth_g8_iref_b_khz"):
        values[name] = [("tt", 500.0, "kHz", "configured")]
    assert table.headline(values, record_values())[0].startswith("- Gain-8 bandwidth of 139 kHz or more")


def test_headline_offsets_and_supply():
    lines = table.headline(headline_values([("tt", 150.0)]), record_values())
    assert lines[1] == ("- Untrimmed gain error at gain 8 of -0.56 to +0.52% (mean and three sigma of 300 "
                        "mismatch samples at tt)")
    assert lines[2].startswith("- Untrimmed offset of -5.6 to +5.9 mV in one chopper polarity (mean and three "
                               "sigma of 300 samples at tt), and 0.110 mV as the mean of both")
    assert "three sigma of 40 samples over the corners, with the same draws at every corner" in lines[2]
    assert "within" not in lines[1] + lines[2]
    assert lines[-1].startswith("- Supply current of 16.7 uA at tt")


def test_headline_without_a_row_fails():
    values = headline_values([("tt", 150.0)])
    del values["chop_offset_mv"]
    with pytest.raises(table.TableError, match="chop_offset_mv"):
        table.headline(values, record_values())


def test_headline_without_the_record_row_fails():
    record = record_values()
    del record["offset_g8_mv"]
    with pytest.raises(table.TableError, match="offset_g8_mv, which the mismatch record has not"):
        table.headline(headline_values([("tt", 150.0)]), record)


def test_headline_of_mixed_sample_counts_fails():
    record = record_values()
    record["offset_g8_mv"][0] = ("tt, 3sigma of 40 samples", -5.0, "mV", "configured")
    with pytest.raises(table.TableError, match="samples"):
        table.headline(headline_values([("tt", 150.0)]), record)


def test_record_names_its_run(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text("# run: signoff sim signoff/artpga.toml offset --corner tt --samples 300 on commit abc1234\n"
                      "# Written by make offset-record from that run's values.csv; do not edit.\n" + HEADER
                      + 'offset_g8_mv,"tt, 3sigma of 300 samples",-5.7,mV,configured\n')
    values, run = table.load_record(record)
    assert values["offset_g8_mv"] == [("tt, 3sigma of 300 samples", -5.7, "mV", "configured")]
    assert run == "``signoff sim signoff/artpga.toml offset --corner tt --samples 300`` on commit abc1234"


def test_record_without_its_run_fails(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text(HEADER + 'offset_g8_mv,"tt, 3sigma of 300 samples",-5.7,mV,configured\n')
    with pytest.raises(table.TableError, match="names 0 runs"):
        table.load_record(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(table.TableError, match="make offset-record"):
        table.load_record(tmp_path / "record.csv")


def test_kept_record_gives_the_headline():
    record, run = table.load_record(ROOT / "doc" / "records" / "offset_tt_300.csv")
    lines = table.headline(headline_values([("tt", 150.0)]), record)
    assert "of 300 mismatch samples at tt" in lines[1]
    assert run.startswith("``signoff sim signoff/artpga.toml offset --corner tt --samples 300`` on commit ")


def test_provenance_without_report_fails(tmp_path):
    with pytest.raises(table.TableError, match="report.json"):
        table.provenance(tmp_path)


def test_provenance_reads_the_verdict(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "SIGNOFF OPEN"}')
    verdict, tree = table.provenance(tmp_path)
    assert verdict == "SIGNOFF OPEN"
    assert tree.startswith("commit ")


def test_step_table_takes_each_corner(tmp_path):
    for index, corner in enumerate(table.CORNERS):
        folder = tmp_path / corner
        folder.mkdir()
        lines = [f"{name} = {index + 0.5}" for name, _ in table.STEP_FIGURES]
        (folder / "command.log").write_text("\n".join(["# worst case g8_g4_early"] + lines) + "\n")
    lines = table.step_table(tmp_path)
    start = lines.index("   * - Worst case at gain changes: model against transistors (%)")
    assert lines[start + 1:start + 6] == [f"     - {index + 0.5:.4g}" for index in range(5)]


def test_step_table_without_figure_fails(tmp_path):
    for corner in table.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "command.log").write_text("settle_error_pct = 12.0\n")
    with pytest.raises(table.TableError, match="model_step bench printed no settle_g1_transistor_us"):
        table.step_table(tmp_path)


def test_model_step_row_is_model_against_extracted():
    row = {"name": "model_settle", "figure": "model_step.settle_error_pct"}
    assert table.view(row, ["configured"], True) == "model against extracted"
