import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

# cell name, module, function; modules load only when their cell is drawn
CELLS = {
    "artpga_ota": ("amplifier", "ota"),
    "artpga_buffer": ("amplifier", "buffer"),
    "artpga_ladder": ("ladder", "ladder"),
    "artpga_bias": ("bias", "bias"),
}

# klayout -zz -r layout/draw.py [-rd cells=artpga_ota,artpga_ladder] [-rd out=build/gds]
wanted = globals().get("cells", ",".join(CELLS)).split(",")
folder = pathlib.Path(globals().get("out", HERE.parent / "build" / "gds"))
folder.mkdir(parents=True, exist_ok=True)
for name in wanted:
    if name not in CELLS:
        raise ValueError(f"no drawing for {name}; known: {', '.join(CELLS)}")
    module, function = CELLS[name]
    drawing = getattr(__import__(module), function)()
    drawing.write(folder / f"{name}.gds")
    print(f"wrote {folder / name}.gds")
