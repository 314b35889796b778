#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["artpga_bias", "artpga_ota", "artpga_buffer", "artpga_ladder"]
WIDTH = 800  # px


def layer_properties():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set, so the kit's layer properties can't be found")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        sys.exit(f"missing layer properties {path}")
    return path


def picture(gds, properties, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"{gds} has an empty top cell")
    height = max(100, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(out), WIDTH, min(height, 2 * WIDTH), 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="PNG pictures of the drawn cells")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out-dir", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    properties = layer_properties()
    missing = [cell for cell in args.cells if not (args.gds_dir / f"{cell}.gds").is_file()]
    if missing:
        sys.exit(f"missing GDS in {args.gds_dir} for {', '.join(missing)}: run `make gds`")
    for cell in args.cells:
        out = args.out_dir / f"layout_{cell}.png"
        picture(args.gds_dir / f"{cell}.gds", properties, out)
        print(f"wrote {out}")


if __name__ == "__main__":
    main()
