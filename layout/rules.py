import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "PolyRes": (128, 0), "TopMetal2": (134, 0), "GatPoly": (5, 0),
}
# the kit's fill blockages, one per filled layer
NOFILL = {
    "Activ": (1, 23), "GatPoly": (5, 23), "Metal1": (8, 23), "Metal2": (10, 23), "Metal3": (30, 23),
    "Metal4": (50, 23), "Metal5": (67, 23), "TopMetal1": (126, 23), "TopMetal2": (134, 23),
}
NOFILL_MARGIN = 1.0  # um of blockage beyond a resistor body or a gate
# The kit's filler keeps Activ fill 0.42 um from Activ and 1.1 um from GatPoly (AFil.c1, AFil.c).
ACTIV_FILL_KEEPOUT = {"Activ": 0.42, "GatPoly": 1.1}
NEEDED = ["Activ", "pSD", "Metal1"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# name, metal, width above, run above, least space (um)
CLASSES = [("metal1_wide", "Metal1", 0.3, 1.0, 0.22)]
CLASSES += [(f"metal{n}_wide", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
CLASSES += [(f"metal{n}_10um", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
CLASSES += [("topmetal2_wide", "TopMetal2", 5.0, 50.0, 5.0)]

# A place is a facing pair within ten times its rule, so that a passing cell still reports how close
# it comes. Twice the rule found no place at all in the drawn amplifiers.
WINDOW = 10.0
CIRCLE_POINTS = 256
RESOLUTION = 0.002  # um


def fail(message):
    sys.exit(f"rules.py: {message}")


# READING

def top_cell(path):
    if not path.is_file():
        fail(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            fail(f"{path} has {len(tops)} top cells and none named {path.stem}")
        tops = named
    return layout, tops[0]


def regions(layout, top):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    for name, (number, datatype) in NOFILL.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[f"{name}.nofill"] = region.merged()
    missing = [name for name in NEEDED if shapes[name].is_empty()]
    if missing:
        fail(f"{top.name} has no shapes on {', '.join(missing)}")
    return shapes


# LU.b

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def farthest(targets, sources, dbu):
    """Largest distance from any point of targets to the nearest point of sources, in um.

    The circle is inscribed, so the figure errs high by at most a few nm.
    """
    def covered(radius):
        return (targets - sources.minkowski_sum(circle(radius))).is_empty()

    box = targets.bbox() + sources.bbox()
    high = math.ceil(1.01 * math.hypot(box.width(), box.height())) + 2
    if not covered(high):
        raise RuntimeError("distance search lost its upper bound")
    low = 0
    step = max(1, round(RESOLUTION / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu


# SPACING

def places(metal, width, run, rule, dbu):
    """Least space and count of facing pairs beside lines wider than width over a run above run."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    longer = round(run / dbu) + 1

    # Space of the whole layer and not a separation from the wide part, because a wide edge lies on
    # its own metal's edge and shields it from the far side.
    pairs = metal.space_check(round(WINDOW * rule / dbu), metrics=db.Metrics.Projection, min_projection=longer)
    edges = wide.edges()
    spaces = [pair.distance() * dbu for pair in pairs.each()
              if any((db.Edges(edge) & edges).length() >= longer for edge in (pair.first, pair.second))]
    if not spaces:
        return None, 0
    return min(spaces), len(spaces)


def check_netlist(path, name):
    """The netlist that the sign-off extracted must be of the cell that is measured."""
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read netlist {path}: {error}")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if name.lower() not in (found.lower() for found in names):
        fail(f"netlist {path} has no subcircuit {name}")


def main():
    parser = argparse.ArgumentParser(description="LU.b, wide-metal spacing, metal over rhigh and fill blockage of a GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--netlist", type=Path, help="netlist that must define the top cell")
    args = parser.parse_args()

    layout, top = top_cell(args.gds)
    if args.netlist is not None:
        check_netlist(args.netlist, top.name)
    dbu = layout.dbu
    shapes = regions(layout, top)

    # N+ AND TIES
    outside = shapes["Activ"] - shapes["NWell"]
    ties = outside & shapes["pSD"]
    diffusion = outside - shapes["pSD"]
    untied = not diffusion.is_empty() and ties.is_empty()
    if diffusion.is_empty():
        print("lu_b: no N+ areas")
    elif untied:
        print("lu_b: N+ areas and no substrate tie")
    else:
        print(f"lu_b_max_um = {farthest(diffusion, ties, dbu):.3f}")

    # SPACE BESIDE WIDE LINES
    margins = []
    for name, metal, width, run, rule in CLASSES:
        least, count = places(shapes[metal], width, run, rule, dbu)
        if count == 0:
            print(f"{name}: no places")
            continue
        margins.append(least - rule)
        print(f"{name}_margin_um = {least - rule:.3f}")
        print(f"{name}_places = {count}")
    if margins:
        print(f"spacing_margin_um = {min(margins):.3f}")
    else:
        print("spacing_margin: no places in any class")

    # METAL OVER RHIGH
    bodies = shapes["PolyRes"] & shapes["nSD"]
    if bodies.is_empty():
        print("metal_over_rhigh: no rhigh bodies")
    else:
        cover = db.Region()
        for name in METALS + ["MIM"]:
            cover += shapes[name]
        print(f"metal_over_rhigh_um2 = {(cover & bodies).area() * dbu * dbu:.4f}")

    # FILL BLOCKAGE
    # Chip fill must stay off every resistor body and gate, with a margin, on every filled layer.
    devices = shapes["PolyRes"] + (shapes["GatPoly"] & shapes["Activ"])
    if devices.is_empty():
        print("nofill: no resistor bodies or gates")
    else:
        guarded = devices.sized(round(NOFILL_MARGIN / dbu))
        blocked = guarded.dup()
        for name in NOFILL:
            if name != "Activ":
                blocked &= shapes[f"{name}.nofill"]
        print(f"nofill_uncovered_um2 = {(guarded - blocked).area() * dbu * dbu:.4f}")

        # Activ apart, since its blockage can't be drawn over a resistor body that Magic extracts
        activ_blocked = shapes["Activ.nofill"].dup()
        for name, keepout in ACTIV_FILL_KEEPOUT.items():
            activ_blocked += shapes[name].sized(round(keepout / dbu))
        print(f"activ_nofill_open_um2 = {(guarded - activ_blocked).area() * dbu * dbu:.4f}")

    if untied:
        fail(f"{top.name} has N+ areas and no substrate tie")


if __name__ == "__main__":
    main()
