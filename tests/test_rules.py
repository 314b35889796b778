import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
GDS = {
    "Activ": (1, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "PolyRes": (128, 0), "TopMetal2": (134, 0), "GatPoly": (5, 0),
}
NOFILL_LAYERS = {
    "Activ": (1, 23), "GatPoly": (5, 23), "Metal1": (8, 23), "Metal2": (10, 23), "Metal3": (30, 23),
    "Metal4": (50, 23), "Metal5": (67, 23), "TopMetal1": (126, 23), "TopMetal2": (134, 23),
}
GDS.update({f"{name}.nofill": layer for name, layer in NOFILL_LAYERS.items()})
FIGURE = re.compile(r"^([a-z]\w*) = (-?\d+(?:\.\d+)?)$")
PLAIN = re.compile(r"^([a-z]\w*): [\w+ ]+$")

# a tie, a well and a short Metal1 stub far from every case, so the needed layers are there
FRAME = [
    ("Activ", (-201, -1, -200, 0)), ("pSD", (-201, -1, -200, 0)),
    ("NWell", (-230, -10, -220, 0)), ("Metal1", (-240, 0, -239.8, 0.2)),
]
TIE_STRIP = [("Activ", (-1, -50, 0, 50)), ("pSD", (-1.2, -50.2, 0.2, 50.2))]


def write(path, shapes, frame=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, box in (FRAME if frame else []) + shapes:
        top.shapes(layout.layer(*GDS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, timeout=120)
    figures, notes = {}, {}
    for line in result.stdout.splitlines():
        figure = FIGURE.match(line)
        plain = PLAIN.match(line)
        assert figure or plain, f"unexpected line {line!r}"
        if figure:
            figures[figure.group(1)] = float(figure.group(2))
        else:
            notes[plain.group(1)] = line
    return result, figures, notes


def measure(tmp_path, shapes):
    result, figures, notes = run(write(tmp_path / "case.gds", shapes))
    assert result.returncode == 0, result.stderr
    return figures, notes


def moved(shapes, mirror=False, turn=False):
    """The same case mirrored about x = 0 or turned by 90 degrees."""
    out = []
    for name, (x1, y1, x2, y2) in shapes:
        if mirror:
            x1, x2 = -x2, -x1
        if turn:
            x1, y1, x2, y2 = -y2, x1, -y1, x2
        out.append((name, (x1, y1, x2, y2)))
    return out


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def lines(metal, width, length, space, other_width):
    """A line of width next to one of other_width, both length long, with space between."""
    return [(metal, (0, 0, width, length)), (metal, (width + space, 0, width + space + other_width, length))]


# LU.b

@pytest.mark.parametrize("far, expected", [(19, 19.0), (21, 21.0)])
def test_box_beside_tie(tmp_path, far, expected):
    figures, _ = measure(tmp_path, TIE_STRIP + nplus(far - 1, 0, far, 1))
    assert figures["lu_b_max_um"] == pytest.approx(expected, abs=0.01)


def test_every_part_of_strip(tmp_path):
    figures, _ = measure(tmp_path, TIE_STRIP + nplus(15, 0, 30, 1))
    assert figures["lu_b_max_um"] == pytest.approx(30.0, abs=0.01)


def test_off_axis_box_reads_true_distance(tmp_path):
    # far corner (13, 17) against tie corner (1, 1): 12 and 16, so 20 and not 28 or 16
    tie = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2))]
    figures, _ = measure(tmp_path, tie + nplus(12, 16, 13, 17))
    assert figures["lu_b_max_um"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_of_two_boxes(tmp_path, mirror):
    shapes = TIE_STRIP + nplus(11, 0, 12, 1) + nplus(-18, 0, -17, 1)
    figures, _ = measure(tmp_path, moved(shapes, mirror=mirror))
    assert figures["lu_b_max_um"] == pytest.approx(17.0, abs=0.01)


def test_only_activ_outside_well_counts(tmp_path):
    well = [("NWell", (33, -2, 38, 3)), ("Activ", (35, 0, 36, 1))]
    pplus_in_well = [("NWell", (20, -2, 23, 3)), ("Activ", (21, 0, 22, 1)), ("pSD", (20.8, -0.2, 22.2, 1.2))]
    tie = [("Activ", (60, 0, 61, 1)), ("pSD", (59.8, -0.2, 61.2, 1.2))]
    figures, _ = measure(tmp_path, TIE_STRIP + nplus(18, 0, 19, 1) + well + pplus_in_well + tie)
    assert figures["lu_b_max_um"] == pytest.approx(19.0, abs=0.01)


@pytest.mark.parametrize("far, expected", [(19, 19.0), (21, 21.0)])
def test_cell_without_well(tmp_path, far, expected):
    frame = [shape for shape in FRAME if shape[0] != "NWell"]
    path = tmp_path / "case.gds"
    write(path, frame + TIE_STRIP + nplus(far - 1, 0, far, 1), frame=False)
    result, figures, _ = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_max_um"] == pytest.approx(expected, abs=0.01)


def test_rhigh_bars_alone(tmp_path):
    bars = []
    for x in (0, 3):
        bars += [("PolyRes", (x, 0, x + 1, 10)), ("nSD", (x - 0.2, -0.6, x + 1.2, 10.6)),
                 ("pSD", (x - 0.2, -0.6, x + 1.2, 10.6)),
                 ("Metal1", (x, -0.5, x + 1, -0.1)), ("Metal1", (x, 10.1, x + 1, 10.5))]
    figures, notes = measure(tmp_path, bars)
    assert "lu_b_max_um" not in figures
    assert notes["lu_b"] == "lu_b: no N+ areas"
    assert figures["metal_over_rhigh_um2"] == 0


def test_nplus_without_tie_fails(tmp_path):
    frame = [shape for shape in FRAME if shape[0] != "Activ"]
    path = tmp_path / "case.gds"
    write(path, frame + nplus(0, 0, 1, 1), frame=False)
    result, figures, _ = run(path)
    assert result.returncode != 0
    assert "substrate tie" in result.stderr
    assert "lu_b_max_um" not in figures


# SPACING

CLASS_CASES = [
    ("metal1_wide", lines("Metal1", 0.5, 5, 0.21, 0.2), -0.01),
    ("metal1_wide", lines("Metal1", 0.5, 5, 0.23, 0.2), 0.01),
    ("metal3_wide", lines("Metal3", 0.5, 5, 0.23, 0.2), -0.01),
    ("metal3_wide", lines("Metal3", 0.5, 5, 0.25, 0.2), 0.01),
    ("metal2_10um", lines("Metal2", 12, 20, 0.59, 12), -0.01),
    ("metal2_10um", lines("Metal2", 12, 20, 0.61, 12), 0.01),
    ("metal5_10um", lines("Metal5", 12, 20, 0.59, 0.2), -0.01),
    ("topmetal2_wide", lines("TopMetal2", 6, 60, 4.9, 2), -0.1),
    ("topmetal2_wide", lines("TopMetal2", 6, 60, 5.1, 2), 0.1),
]


@pytest.mark.parametrize("name, shapes, margin", CLASS_CASES)
def test_space_at_rule(tmp_path, name, shapes, margin):
    figures, notes = measure(tmp_path, shapes)
    assert figures[f"{name}_margin_um"] == pytest.approx(margin, abs=1e-4)
    assert figures[f"{name}_places"] == 1
    assert figures["spacing_margin_um"] == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("run_um", [0.8, 1.0])
def test_short_run_is_no_place(tmp_path, run_um):
    shapes = [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.71, 2, 0.91, 2 + run_um))]
    figures, notes = measure(tmp_path, shapes)
    assert notes["metal1_wide"] == "metal1_wide: no places"
    assert "metal1_wide_margin_um" not in figures
    assert notes["spacing_margin"] == "spacing_margin: no places in any class"


def test_run_above_limit_is_a_place(tmp_path):
    shapes = [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.71, 2, 0.91, 3.2))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_margin_um"] == pytest.approx(-0.01, abs=1e-4)


def test_lines_at_width_limit_are_not_wide(tmp_path):
    figures, notes = measure(tmp_path, lines("Metal1", 0.3, 5, 0.18, 0.3))
    assert notes["metal1_wide"] == "metal1_wide: no places"


@pytest.mark.parametrize("mirror, turn", [(False, False), (True, False), (False, True)])
def test_worst_side_of_wide_line(tmp_path, mirror, turn):
    shapes = [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (-0.45, 0, -0.25, 5)), ("Metal1", (0.73, 0, 0.93, 5))]
    figures, _ = measure(tmp_path, moved(shapes, mirror, turn))
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.01, abs=1e-4)
    assert figures["metal1_wide_places"] == 2


def test_two_wide_lines_are_one_place(tmp_path):
    figures, _ = measure(tmp_path, lines("Metal4", 1, 5, 0.3, 1))
    assert figures["metal4_wide_margin_um"] == pytest.approx(0.06, abs=1e-4)
    assert figures["metal4_wide_places"] == 1


@pytest.mark.parametrize("metal1_space, metal3_space, worst", [(0.21, 0.28, -0.01), (0.26, 0.22, -0.02)])
def test_worst_class(tmp_path, metal1_space, metal3_space, worst):
    shapes = lines("Metal1", 0.5, 5, metal1_space, 0.2) + lines("Metal3", 0.5, 5, metal3_space, 0.2)
    figures, _ = measure(tmp_path, shapes)
    assert figures["spacing_margin_um"] == pytest.approx(worst, abs=1e-4)


def test_missing_upper_metals_have_no_places(tmp_path):
    figures, notes = measure(tmp_path, lines("Metal1", 0.5, 5, 0.3, 0.2))
    for name in ("metal2_wide", "metal5_10um", "topmetal2_wide"):
        assert notes[name] == f"{name}: no places"
    assert figures["spacing_margin_um"] == pytest.approx(0.08, abs=1e-4)


# METAL OVER RHIGH

BODY = [("PolyRes", (0, 0, 1, 10)), ("nSD", (-0.2, -0.6, 1.2, 10.6))]


@pytest.mark.parametrize("layer", ["Metal1", "Metal3", "TopMetal2", "MIM"])
def test_metal_over_body(tmp_path, layer):
    figures, _ = measure(tmp_path, BODY + [(layer, (-0.5, 4, 1.5, 6))])
    assert figures["metal_over_rhigh_um2"] == pytest.approx(2.0, abs=1e-4)


def test_metal_over_head_only(tmp_path):
    figures, _ = measure(tmp_path, BODY + [("Metal1", (0, -0.5, 1, -0.1)), ("Metal2", (0, 10.1, 1, 10.5))])
    assert figures["metal_over_rhigh_um2"] == 0


def test_polyres_without_nsd_is_no_rhigh(tmp_path):
    figures, notes = measure(tmp_path, [("PolyRes", (0, 0, 1, 10)), ("Metal1", (0, 4, 1, 6))])
    assert "metal_over_rhigh_um2" not in figures
    assert notes["metal_over_rhigh"] == "metal_over_rhigh: no rhigh bodies"


# FILL BLOCKAGE

def blockage(x1, y1, x2, y2, skip=()):
    return [(f"{name}.nofill", (x1, y1, x2, y2)) for name in NOFILL_LAYERS if name not in skip]


GATE = [("Activ", (20, 0, 24, 2)), ("GatPoly", (21.5, -0.5, 22.5, 2.5))]


def test_body_under_blockage(tmp_path):
    figures, _ = measure(tmp_path, BODY + blockage(-1, -1, 2, 11))
    assert figures["nofill_uncovered_um2"] == 0


def test_blockage_without_margin(tmp_path):
    # the body guarded by 1 um is 3 by 12; a cover of the body alone leaves 36 - 10
    figures, _ = measure(tmp_path, BODY + blockage(0, 0, 1, 10))
    assert figures["nofill_uncovered_um2"] == pytest.approx(26.0, abs=0.05)


@pytest.mark.parametrize("layer", ["Metal3", "TopMetal1"])
def test_one_layer_missing(tmp_path, layer):
    figures, _ = measure(tmp_path, BODY + blockage(-1, -1, 2, 11, skip=(layer,)))
    assert figures["nofill_uncovered_um2"] == pytest.approx(36.0, abs=0.05)
    assert figures["activ_nofill_open_um2"] == 0


def test_activ_missing_over_a_body(tmp_path):
    figures, _ = measure(tmp_path, BODY + blockage(-1, -1, 2, 11, skip=("Activ",)))
    assert figures["nofill_uncovered_um2"] == 0
    assert figures["activ_nofill_open_um2"] == pytest.approx(36.0, abs=0.05)


@pytest.mark.parametrize("mirror", [False, True])
def test_gate_counts_and_tie_does_not(tmp_path, mirror):
    # the gate (1 by 2) guarded is 3 by 4; the body and the frame's tie are covered or not devices
    shapes = BODY + blockage(-1, -1, 2, 11) + GATE + blockage(20.5, -1, 22.5, 3)
    figures, _ = measure(tmp_path, moved(shapes, mirror=mirror))
    assert figures["nofill_uncovered_um2"] == pytest.approx(4.0, abs=0.05)


def activ_frame(outer, inner):
    """Four boxes of Activ blockage between an outer and an inner box."""
    (x1, y1, x2, y2), (u1, v1, u2, v2) = outer, inner
    boxes = [(x1, y1, x2, v1), (x1, v2, x2, y2), (x1, v1, u1, v2), (u2, v1, x2, v2)]
    return [("Activ.nofill", box) for box in boxes]


def test_activ_blockage_round_the_diffusion(tmp_path):
    # a frame that leaves the diffusion and a 0.3 um gap open still blocks every filled layer
    inner = (19.7, -0.3, 24.3, 2.3)
    shapes = GATE + blockage(19, -2, 25, 4, skip=("Activ",)) + activ_frame((19, -2, 25, 4), inner)
    figures, _ = measure(tmp_path, shapes)
    assert figures["nofill_uncovered_um2"] == 0
    assert figures["activ_nofill_open_um2"] == 0


def test_gate_keeps_activ_fill_away(tmp_path):
    # the kit's filler keeps Activ fill 1.1 um from GatPoly, beyond the 1 um margin of a gate
    figures, _ = measure(tmp_path, GATE + blockage(19, -2, 25, 4, skip=("Activ",)))
    assert figures["nofill_uncovered_um2"] == 0
    assert figures["activ_nofill_open_um2"] == 0


def test_no_devices(tmp_path):
    figures, notes = measure(tmp_path, TIE_STRIP)
    assert "nofill_uncovered_um2" not in figures
    assert notes["nofill"] == "nofill: no resistor bodies or gates"


# BROKEN INPUT

@pytest.mark.parametrize("layer", ["Activ", "pSD", "Metal1"])
def test_missing_layer_fails(tmp_path, layer):
    shapes = [shape for shape in FRAME + TIE_STRIP + nplus(5, 0, 6, 1) if shape[0] != layer]
    result, _, _ = run(write(tmp_path / "case.gds", shapes, frame=False))
    assert result.returncode != 0
    assert layer in result.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a layout\n" * 8)
    result, figures, _ = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not figures


def test_missing_file_fails(tmp_path):
    result, figures, _ = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "case.gds"
    db.Layout().write(str(path))
    result, _, _ = run(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


# NETLIST OF THE CELL

@pytest.mark.parametrize("subcircuit, passes", [("case", True), ("other", False)])
def test_netlist_names_the_cell(tmp_path, subcircuit, passes):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subcircuit} a b\nr1 a b 1k\n.ends\n")
    path = write(tmp_path / "case.gds", TIE_STRIP + nplus(5, 0, 6, 1))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--netlist", str(netlist)],
                            capture_output=True, text=True, timeout=120)
    assert (result.returncode == 0) == passes, result.stderr
    assert ("lu_b_max_um = " in result.stdout) == passes
