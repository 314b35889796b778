import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
LABEL_PURPOSE = 25
NOFILL_PURPOSE = 23
NOFILL_MARGIN = 1.5  # um beyond a device, against fill squares beside a gate or a resistor body
# Activ is left out: Magic reads its blockage as an obstruction on the active plane, which breaks
# the extraction of rhigh, and the kit's filler keeps Activ fill 1.1 um from any GatPoly anyway.
FILLED = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Drawing:
    """One top cell of kit PCells and plain shapes, in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def device(self, pcell, x=0.0, y=0.0, rotation=0, mirror=False, **params):
        """Places a kit PCell with its origin at (x, y); sizes go as strings such as '2u', counts as integers."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {pcell}")
            self.cells[key] = cell
        cell = self.cells[key]
        transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def box(self, layer, x1, y1, x2, y2, purpose=None):
        self.top.shapes(self.layer(layer, purpose)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def nofill(self, *boxes):
        """Keeps the kit's chip fill, on every filled layer, out of the joint bounding box of some
        devices (boxes as x1, y1, x2, y2) and a margin around it."""
        x1 = min(box[0] for box in boxes) - NOFILL_MARGIN
        y1 = min(box[1] for box in boxes) - NOFILL_MARGIN
        x2 = max(box[2] for box in boxes) + NOFILL_MARGIN
        y2 = max(box[3] for box in boxes) + NOFILL_MARGIN
        for name in FILLED:
            self.box(name, x1, y1, x2, y2, NOFILL_PURPOSE)

    def label(self, metal, text, x, y):
        """A net label on a metal, which must lie on a shape of that metal."""
        self.top.shapes(self.layer(metal, LABEL_PURPOSE)).insert(pya.DText(text, x, y))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A kit via stack centred on (x, y), from bottom to top (Activ, GatPoly or a metal)."""
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        self.layout.write(str(path))
