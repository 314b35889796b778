from primitives import Drawing

# SIZES
# Finger widths and lengths in um. The two cells share one floorplan and differ only here.
OTA = {
    "cell": "artpga_ota",
    "nets": {"mirror": "d1", "first": "d2", "zero": "zero"},
    "pair": (10.0, 2.0),  # XM1 and XM2, two fingers each
    "load": (8.0, 1.2),  # XM3 and XM4, two fingers each
    "tail": (2.0, 4.0, 8),
    "second": (16.0, 1.2, 5),
    "sink": (2.0, 4.0, 20),
    "rz": None,
    "triode": {"rz": (10.0, 1.2, 4), "replica": (8.0, 1.2), "sink": (2.0, 4.0, 2)},  # XMrz, XM8 and XM9, XM10
    "cc": 39.0,
    "switches": ((1.0, 3.0), (1.0, 3.0)),  # NMOS and PMOS widths, input chopper then selects
    "input_pole": (1.0, 77.0, 4, 32.6),  # rppd width, length and bars, MIM side
}
BUFFER = {
    "cell": "artpga_buffer",
    "nets": {"mirror": "d1", "first": "d2", "zero": "mid"},
    "pair": (12.0, 1.5),
    "load": (4.0, 0.5),
    "tail": (2.0, 4.0, 8),
    "second": (8.0, 0.5, 5),
    "sink": (2.0, 4.0, 20),
    "rz": (0.5, 80.0, 4),  # width, length, bars in series
    "triode": None,
    "cc": 13.9,
    "switches": ((1.0, 3.0), (0.3, 0.6)),
    "input_pole": None,
}

GRID = 0.005
TRACK = 0.3  # Metal2 track and Metal3 trunk width
PITCH = 0.7  # track pitch in a channel
STRIP = 0.16  # PCell source and drain Metal1 width
STUB = 0.26  # gate contact Metal1 width
RING = 1.0  # substrate tie width
TAP_GAP = 0.4  # Activ gap where two tie strips meet
DUMMY_GAP = 0.3  # Activ gap to an end dummy, under one ThickGateOx
NWELL_OVER = 0.62  # NWell and ThickGateOx beyond PMOS Activ
TGO_X = 0.27  # NMOS ThickGateOx beyond Activ
TGO_Y = 0.52


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Row:
    """A kit MOS PCell of ng fingers with its Activ's lower left corner at (x, y)."""

    def __init__(self, drawing, pcell, x, y, finger, length, fingers):
        self.x, self.y = snap(x), snap(y)
        self.finger, self.length, self.fingers = finger, length, fingers
        self.pitch = length + 0.38
        self.top = self.y + finger
        self.right = snap(self.x + fingers * self.pitch + 0.3)
        drawing.device(pcell, self.x, self.y, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers)

    def box(self):
        return self.x, self.y, self.right, self.top

    def diffusion(self, index):
        return snap(self.x + index * self.pitch + 0.15)

    def gate(self, index):
        return snap(self.x + index * self.pitch + 0.34 + self.length / 2)

    def gate_span(self, first, last):
        return snap(self.x + first * self.pitch + 0.34), snap(self.x + last * self.pitch + 0.34 + self.length)

    @staticmethod
    def width(length, fingers):
        return snap(fingers * (length + 0.38) + 0.3)


class Floorplan:
    """Rows of fingers joined by Metal2 tracks in the channels between them and Metal3 trunks across."""

    def __init__(self, name):
        self.drawing = Drawing(name)
        self.tracks = {}

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def bar_chain(self, pcell, x, bottom, width, bar, bars, heads_up):
        """Straight resistor bars in series, joined at alternate ends; returns the pitch.

        With heads_up the first strap is at the bottom, so both heads of an even chain
        end at the top. LVS merges the bars into the one resistor of the schematic.
        """
        pitch = snap(width + 1.0)
        top = snap(bottom + bar)
        for index in range(bars):
            self.drawing.device(pcell, snap(x + index * pitch), bottom, w=f"{width:g}u", l=f"{bar:g}u", b=0)
        for index in range(bars - 1):
            x1 = snap(x + index * pitch + 0.02)
            x2 = snap(x + (index + 1) * pitch + width - 0.02)
            if (index % 2 == 0) == heads_up:
                self.box("Metal1", x1, bottom - 0.43, x2, bottom - 0.13)
            else:
                self.box("Metal1", x1, top + 0.13, x2, top + 0.43)
        return pitch

    # TRACKS AND TRUNKS
    def track(self, key, y, *xs):
        entry = self.tracks.setdefault(key, {"y": snap(y), "xs": []})
        if entry["y"] != snap(y):
            raise ValueError(f"track {key} placed at {entry['y']} and {y}")
        entry["xs"].extend(xs)
        return entry["y"]

    def extend(self, key, *xs):
        """Lengthens a placed track to reach more places."""
        self.tracks[key]["xs"].extend(xs)
        return self.tracks[key]["y"]

    def draw_tracks(self):
        for entry in self.tracks.values():
            y = entry["y"]
            self.box("Metal2", min(entry["xs"]) - 0.2, y - TRACK / 2, max(entry["xs"]) + 0.2, y + TRACK / 2)

    def via12(self, x, y):
        self.drawing.via("Metal1", "Metal2", snap(x), snap(y))

    def trunk(self, x, *tracks):
        ys = [self.extend(key, x) for key in tracks]
        for y in ys:
            self.drawing.via("Metal2", "Metal3", snap(x), y)
        self.box("Metal3", x - TRACK / 2, min(ys) - 0.1, x + TRACK / 2, max(ys) + 0.1)

    # ROW WIRING
    def strip(self, row, index, key, y_track):
        """Extends a source or drain strip to a track and drops a via there."""
        x = row.diffusion(index)
        edge = row.top if y_track > row.top else row.y
        self.box("Metal1", x - STRIP / 2, edge, x + STRIP / 2, y_track)
        self.via12(x, y_track)
        self.track(key, y_track, x)

    def strip_to(self, row, index, y_end):
        """Extends a strip to a tie or rail without a via."""
        x = row.diffusion(index)
        edge = row.top if y_end > row.top else row.y
        self.box("Metal1", x - STRIP / 2, edge, x + STRIP / 2, y_end)

    def gate_contact(self, row, index, y_contact):
        x = row.gate(index)
        edge = row.top + 0.18 if y_contact > row.top else row.y - 0.18
        left, right = row.gate_span(index, index)
        self.box("GatPoly", left, edge, right, y_contact + (0.15 if y_contact > row.top else -0.15))
        self.drawing.via("GatPoly", "Metal1", x, snap(y_contact))
        return x

    def gate_stub(self, row, index, y_contact, key, y_track):
        x = self.gate_contact(row, index, y_contact)
        self.box("Metal1", x - STUB / 2, y_contact, x + STUB / 2, y_track)
        self.via12(x, y_track)
        self.track(key, y_track, x)

    def gate_bar(self, row, below, depth, contacts):
        """Joins every gate of a row with a poly bar and contacts it under the chosen gates."""
        left, right = row.gate_span(0, row.fingers - 1)
        if below:
            y1, y2 = row.y - depth, row.y - 0.18
            y_contact = row.y - depth + 0.2
        else:
            y1, y2 = row.top + 0.18, row.top + depth
            y_contact = row.top + depth - 0.2
        self.box("GatPoly", left, y1, right, y2)
        for index in contacts:
            self.drawing.via("GatPoly", "Metal1", row.gate(index), snap(y_contact))
        return snap(y_contact)

    def dummy_tie(self, row, y_contact, y_end):
        """Ties an end dummy's gate, source and drain together and runs them to a tie."""
        self.gate_contact(row, 0, y_contact)
        self.box("Metal1", row.diffusion(0) - STRIP / 2, y_contact - 0.15, row.diffusion(1) + STRIP / 2, y_contact + 0.15)
        for index in (0, 1):
            x = row.diffusion(index)
            edge = row.top if y_end > row.top else row.y
            self.box("Metal1", x - STRIP / 2, edge, x + STRIP / 2, y_end)

    # TIES
    def tie(self, pcell, x1, y1, x2, y2):
        """A tie strip drawn as one ptap1 or ntap1 PCell."""
        width, length = snap(x2 - x1), snap(y2 - y1)
        if width >= length:
            self.drawing.device(pcell, snap(x2), snap(y1), rotation=90, w=f"{length:g}u", l=f"{width:g}u")
        else:
            self.drawing.device(pcell, snap(x1), snap(y1), w=f"{width:g}u", l=f"{length:g}u")


class Matched:
    """The four inner fingers of a six-finger row D A B B A D, indexed as a row of four.

    The dummies share the diffusion at the row's gate pitch, so the A fingers see the same
    stress at both ends of the row.
    """

    def __init__(self, drawing, pcell, centre, y, finger, length):
        self.full = Row(drawing, pcell, snap(centre - Row.width(length, 6) / 2), y, finger, length, 6)
        self.x, self.y, self.right, self.top = self.full.x, self.full.y, self.full.right, self.full.top
        self.finger, self.length, self.fingers = finger, length, 4

    def box(self):
        return self.full.box()

    def diffusion(self, index):
        return self.full.diffusion(index + 1)

    def gate(self, index):
        return self.full.gate(index + 1)

    def gate_span(self, first, last):
        return self.full.gate_span(first + 1, last + 1)


def matched_row(drawing, pcell, centre, y, finger, length):
    """Four fingers centred on centre for D A B B A D, and a one-finger dummy at each end."""
    row = Row(drawing, pcell, snap(centre - Row.width(length, 4) / 2), y, finger, length, 4)
    width = Row.width(length, 1)
    dummies = [
        Row(drawing, pcell, row.x - DUMMY_GAP - width, y, finger, length, 1),
        Row(drawing, pcell, row.right + DUMMY_GAP, y, finger, length, 1),
    ]
    return row, dummies


def dummy_ends(plan, row, y_contact, y_end):
    """Shorts each end dummy's outer strip to its neighbour and runs its gate out and on to a rail or tie.

    A dummy whose source and drain are one net drops out of LVS.
    """
    full = row.full
    y_jumper = snap(full.top - 0.35) if y_contact > full.top else snap(full.y + 0.35)
    for gate, strips, x_out in ((0, (0, 1), full.x - 0.7), (5, (5, 6), full.right + 0.7)):
        x = plan.gate_contact(full, gate, y_contact)
        plan.box("Metal1", x, y_contact - STUB / 2, x_out, y_contact + STUB / 2)
        plan.box("Metal1", x_out - STUB / 2, y_contact, x_out + STUB / 2, y_end)
        plan.box("Metal1", x_out, y_end - STUB / 2, x_out + (0.8 if gate == 0 else -0.8), y_end + STUB / 2)
        x1, x2 = (full.diffusion(index) for index in strips)
        plan.box("Metal1", x1 - STRIP / 2, y_jumper - 0.15, x2 + STRIP / 2, y_jumper + 0.15)


# CHOPPER SWITCHES
# Each column is a transmission gate: left and right strip nets, then the NMOS and PMOS gate nets.
# Polarity A (CHOP low) turns on the columns whose NMOS gate is chopb.
SWITCHES = (
    ("bank_inn", "bank_g1", "chopb", "chop"),
    ("bank_inp", "bank_g1", "chop", "chopb"),
    ("bank_inp", "bank_g2", "chopb", "chop"),
    ("bank_inn", "bank_g2", "chop", "chopb"),
    ("bank_d1", "bank_mg", "chopb", "chop"),
    ("bank_d2", "bank_mg", "chop", "chopb"),
    ("bank_d2", "bank_drive", "chopb", "chop"),
    ("bank_d1", "bank_drive", "chop", "chopb"),
)
# The input and the select halves reuse the low tracks; g1 and g2 pass over the select half.
SWITCH_TRACKS = {"bank_inp": 1.7, "bank_inn": 2.3, "bank_g1": 4.1, "bank_g2": 4.7,
                 "bank_d1": 1.7, "bank_d2": 2.3, "bank_mg": 2.9, "bank_drive": 3.5}
SWITCH_PITCH = 2.5
SWITCH_PMOS_Y = 2.6  # above the NMOS row
NMOS_BUSES = {"chopb": -1.2, "chop": -1.8}
PMOS_BUSES = {"chop": 7.0, "chopb": 7.6}
BUS_JOINS = {"chop": -1.8, "chopb": -1.1}  # Metal3 joins left of the first column


def switch_bank(plan, x0, y0, widths):
    """The eight chopper switches, NMOS row at y0 and PMOS row above, on one pair of gate buses.

    widths holds the NMOS and PMOS widths of the input chopper and of the select switches.
    """
    draw = plan.drawing
    columns = [snap(x0 + SWITCH_PITCH * index) for index in range(len(SWITCHES))]
    top = snap(y0 + SWITCH_PMOS_Y + 3.0)
    for index, (x, (left, right, nmos_gate, pmos_gate)) in enumerate(zip(columns, SWITCHES)):
        nmos_w, pmos_w = widths[0 if index < 4 else 1]
        draw.device("nmosHV", x, y0, w=f"{nmos_w:g}u", l="0.45u", ng=1)
        draw.device("pmosHV", x, snap(top - pmos_w), w=f"{pmos_w:g}u", l="0.45u", ng=1)

        # strips over both devices
        for strip_x, key in ((snap(x + 0.15), left), (snap(x + 0.98), right)):
            plan.box("Metal1", strip_x - STRIP / 2, y0, strip_x + STRIP / 2, top)
            y = snap(y0 + SWITCH_TRACKS[key])
            plan.box("Metal1", strip_x - 0.15, y - 0.15, strip_x + 0.15, y + 0.15)
            plan.via12(strip_x, y)
            plan.track(key, y, strip_x)

        # gates, NMOS below and PMOS above
        gate_x = snap(x + 0.565)
        plan.box("GatPoly", x + 0.34, y0 - 0.9, x + 0.79, y0 - 0.18)
        draw.via("GatPoly", "Metal1", gate_x, snap(y0 - 0.72))
        bus = snap(y0 + NMOS_BUSES[nmos_gate])
        plan.box("Metal1", gate_x - 0.15, bus - 0.15, gate_x + 0.15, y0 - 0.57)
        plan.via12(gate_x, bus)
        plan.box("GatPoly", x + 0.34, top + 0.18, x + 0.79, top + 1.0)
        draw.via("GatPoly", "Metal1", gate_x, snap(top + 0.82))
        bus = snap(y0 + PMOS_BUSES[pmos_gate])
        plan.box("Metal1", gate_x - 0.15, top + 0.67, gate_x + 0.15, bus + 0.15)
        plan.via12(gate_x, bus)

    # gate buses, joined in Metal3 on the left
    bus_right = snap(columns[-1] + 1.2)
    joins = {}
    for name, offset in BUS_JOINS.items():
        x = snap(x0 + offset)
        low, high = snap(y0 + NMOS_BUSES[name]), snap(y0 + PMOS_BUSES[name])
        for y in (low, high):
            plan.box("Metal2", x - TRACK / 2, y - TRACK / 2, bus_right, y + TRACK / 2)
            draw.via("Metal2", "Metal3", x, y)
        plan.box("Metal3", x - TRACK / 2, low - 0.1, x + TRACK / 2, high + 0.1)
        joins[name] = (x, snap((low + high) / 2))

    # well, ties and the VDD strap
    vdd_x = snap(columns[-1] + 2.0)
    well_left, well_right = snap(x0 - 0.9), snap(vdd_x + 0.9)
    plan.box("ThickGateOx", well_left, y0 - 1.0, well_right, top + 1.2)
    plan.box("NWell", well_left, y0 + SWITCH_PMOS_Y - NWELL_OVER, well_right, y0 + 10.74)
    draw.device("ntap1", snap(x0 - 0.4), snap(y0 + 9.5), w=f"{snap(vdd_x + 0.4 - x0 + 0.4):g}u", l="1u")
    plan.via12(vdd_x, snap(y0 + 10.0))
    draw.nofill((x0, y0, columns[-1] + 1.13, top))
    return {"right": well_right, "top": snap(y0 + 10.74), "vdd_x": vdd_x, "vdd_y": snap(y0 + 9.75),
            "chop_x": joins["chop"][0], "chop_y": joins["chop"][1],
            "chopb_x": joins["chopb"][0], "chopb_y": joins["chopb"][1]}


def bias_row(plan, row, drain_key, y_drain, y_source, y_bias):
    """An NMOS current source on VBN: drains to a track below, sources down to the tie,
    gates joined above and dropped onto the vbn track."""
    for index in range(row.fingers + 1):
        if index % 2:
            plan.strip(row, index, drain_key, y_drain)
        else:
            plan.strip_to(row, index, y_source)
    plan.gate_bar(row, False, 0.58, range(row.fingers))
    plan.box("Metal1", row.gate(0) - 0.2, row.top + 0.3, row.gate(row.fingers - 1) + 0.2, row.top + 0.6)
    for index in range(row.fingers - 1):
        plan.via12((row.gate(index) + row.gate(index + 1)) / 2, y_bias)
        plan.track("vbn", y_bias, row.gate(index), row.gate(index + 1))


def ring(plan, width, height):
    """A ptap1 ring whose strips keep a gap at the corners and are joined there in Metal1."""
    plan.tie("ptap1", 0, 0, width, RING)
    plan.tie("ptap1", 0, height - RING, width, height)
    for x in (0, width - RING):
        plan.tie("ptap1", x, RING + TAP_GAP, x + RING, height - RING - TAP_GAP)
        plan.box("pSD", x - 0.03, RING, x + RING + 0.03, RING + TAP_GAP)
        plan.box("pSD", x - 0.03, height - RING - TAP_GAP, x + RING + 0.03, height - RING)
        plan.box("Metal1", x + 0.08, 0.08, x + RING - 0.08, RING + TAP_GAP + 0.5)
        plan.box("Metal1", x + 0.08, height - RING - TAP_GAP - 0.5, x + RING - 0.08, height - 0.08)


def floorplan(sizes):
    plan = Floorplan(sizes["cell"])
    draw = plan.drawing
    mirror, first, zero = (sizes["nets"][key] for key in ("mirror", "first", "zero"))
    pair_w, pair_l = sizes["pair"]
    load_w, load_l = sizes["load"]
    tail_w, tail_l, tail_ng = sizes["tail"]
    second_w, second_l, second_ng = sizes["second"]
    sink_w, sink_l, sink_ng = sizes["sink"]
    cc = sizes["cc"]

    # COLUMN PLACES
    x_left = 2.0
    tail_width = Row.width(tail_l, tail_ng)
    centre = snap(x_left + tail_width / 2)

    # SINK ROW, gates below, drains above
    y_sink = 2.0
    sink = Row(draw, "nmosHV", x_left, y_sink, sink_w, sink_l, sink_ng)
    y_vbn_low = snap(y_sink - 0.45)
    plan.gate_bar(sink, True, 0.58, range(sink_ng))
    plan.box("Metal1", sink.gate(0) - 0.2, y_sink - 0.6, sink.gate(sink_ng - 1) + 0.2, y_sink - 0.3)
    for index in range(sink_ng - 1):
        plan.via12((sink.gate(index) + sink.gate(index + 1)) / 2, y_vbn_low)
        plan.track("vbn_low", y_vbn_low, sink.gate(index), sink.gate(index + 1))
    y_out_low = snap(sink.top + 0.7)
    tie_a = snap(sink.top + 1.0)
    for index in range(sink_ng + 1):
        if index % 2:
            plan.strip(sink, index, "out_low", y_out_low)
        else:
            plan.strip_to(sink, index, tie_a + 0.5)

    # TAIL ROW, drains below, gates above
    y_tail_track = snap(tie_a + RING + 0.3)
    y_tail = snap(tie_a + RING + 1.0)
    tail = Row(draw, "nmosHV", x_left, y_tail, tail_w, tail_l, tail_ng)
    y_vbn = snap(tail.top + 0.45)
    bias_row(plan, tail, "tail_low", y_tail_track, tie_a + 0.5, y_vbn)
    tie_b = snap(tail.top + 1.0)

    # CHOPPER SWITCHES above the tail row, left of the pair
    bank = switch_bank(plan, x_left + 2.0, snap(tie_b + RING + 2.4), sizes["switches"])
    x_gap = snap(bank["right"] + 1.0)
    gap_trunks = [snap(x_gap + index * PITCH) for index in range(6)]
    centre = snap(max(centre, gap_trunks[-1] + 1.5 + Row.width(pair_l, 6) / 2))

    # INPUT PAIR, D A B B A D with A (XM1) on g1 and B (XM2) on g2
    y_g1 = snap(tie_b + RING + 0.4)
    y_g2 = snap(y_g1 + PITCH)
    y_pair = snap(tie_b + RING + 2.0)
    pair = Matched(draw, "nmosHV", centre, y_pair, pair_w, pair_l)
    plan.box("ThickGateOx", pair.x - TGO_X, y_pair - TGO_Y, pair.right + TGO_X, pair.top + TGO_Y)
    y_pair_contact = snap(y_pair - 0.5)
    for index, key in ((0, "g1"), (1, "g2"), (2, "g2"), (3, "g1")):
        plan.gate_stub(pair, index, y_pair_contact, key, y_g1 if key == "g1" else y_g2)
    dummy_ends(plan, pair, y_pair_contact, tie_b + 0.5)

    # PAIR TO LOAD CHANNEL
    y_tail_high = snap(pair.top + 0.7)
    y_mirror = snap(y_tail_high + PITCH)
    y_first = snap(y_mirror + PITCH)
    y_mg = snap(y_first + PITCH)
    y_drive = snap(y_mg + PITCH)
    for index, key, y in ((0, "mirror", y_mirror), (1, "tail", y_tail_high), (2, "first", y_first),
                          (3, "tail", y_tail_high), (4, "mirror", y_mirror)):
        plan.strip(pair, index, key, y)

    # MIRROR LOAD, D A B B A D with A on XM3 and B on XM4, and the second stage beside it
    y_load = snap(pair.top + 4.7)
    load = Matched(draw, "pmosHV", centre, y_load, load_w, load_l)
    x_well_tap = snap(load.right + NWELL_OVER + 0.4)
    x_second = snap(x_well_tap + RING + 0.4 + NWELL_OVER)
    second = Row(draw, "pmosHV", x_second, y_load, second_w, second_l, second_ng)
    load_top = max(load.top, second.top)

    y_load_contact = plan.gate_bar(load, True, 0.78, (0, 3))
    for index in (0, 3):
        x = load.gate(index)
        plan.box("Metal1", x - STUB / 2, y_mg, x + STUB / 2, y_load_contact)
        plan.via12(x, y_mg)
        plan.track("mg", y_mg, x)
    plan.gate_bar(second, True, 0.78, range(second_ng))
    for index in range(second_ng):
        x = second.gate(index)
        plan.box("Metal1", x - STUB / 2, y_drive, x + STUB / 2, y_load_contact)
        plan.via12(x, y_drive)
        plan.track("drive", y_drive, x)

    # LOAD TO RAIL CHANNEL
    y_mirror_top = snap(load_top + 0.8)
    y_first_top = snap(y_mirror_top + PITCH)
    y_out_top = snap(y_first_top + PITCH)
    y_drive_top = snap(y_out_top + PITCH)
    y_rail = snap(load_top + 3.4)
    for index, key, y in ((0, "mirror_top", y_mirror_top), (2, "first_top", y_first_top), (4, "mirror_top", y_mirror_top)):
        plan.strip(load, index, key, y)
    for index in (1, 3):
        plan.strip_to(load, index, y_rail + 0.5)
    for index in range(second_ng + 1):
        if index % 2:
            plan.strip(second, index, "out_top", y_out_top)
        else:
            plan.strip_to(second, index, y_rail + 0.5)
    dummy_ends(plan, load, snap(load.top + 0.6), y_rail + 0.5)

    # NULLING RESISTOR AND ITS REPLICA, right of the output trunks in the same well
    triode = sizes["triode"]
    block_right = second.right
    if triode:
        rz_w, rz_l, rz_ng = triode["rz"]
        replica_w, replica_l = triode["replica"]
        x_rz = snap(second.right + 2.6)
        rz = Row(draw, "pmosHV", x_rz, y_load, rz_w, rz_l, rz_ng)
        x_replica = snap(rz.right + 1.0)
        replica = Row(draw, "pmosHV", x_replica, y_load, replica_w, replica_l, 1)
        x_rzgate = snap(replica.right + 1.0)
        rzgate = Row(draw, "pmosHV", x_rzgate, y_load, replica_w, replica_l, 1)
        block_right = rzgate.right
        y_gates = snap(y_load - 0.58)

        # XMrz from first to zero, gate on rzgate
        plan.gate_bar(rz, True, 0.78, (0, rz_ng - 1))
        for index in (0, rz_ng - 1):
            x = rz.gate(index)
            plan.box("Metal1", x - STUB / 2, y_mirror, x + STUB / 2, y_gates)
            plan.via12(x, y_mirror)
            plan.track("rzgate", y_mirror, x)
        for index in range(rz_ng + 1):
            if index % 2:
                plan.strip(rz, index, "zero", y_tail_high)
            else:
                plan.strip(rz, index, "drive_top", y_drive_top)

        # XM8 diode from VDD, XM9 diode on to rzgate
        plan.strip_to(replica, 0, y_rail + 0.5)
        plan.strip(replica, 1, "replica", y_first)
        plan.gate_stub(replica, 0, y_gates, "replica", y_first)
        plan.strip(rzgate, 0, "replica", y_first)
        plan.strip(rzgate, 1, "rzgate", y_mirror)
        plan.gate_stub(rzgate, 0, y_gates, "rzgate", y_mirror)
        draw.nofill(rz.box(), replica.box(), rzgate.box())

    # WELL
    well_left = load.x - NWELL_OVER
    well_right = block_right + NWELL_OVER
    well_top = snap(y_rail + RING + 0.3)
    plan.box("NWell", well_left, y_load - NWELL_OVER, well_right, well_top)
    plan.box("ThickGateOx", well_left, y_load - NWELL_OVER, load.right + NWELL_OVER, load.top + NWELL_OVER)
    plan.tie("ntap1", well_left + 0.3, y_rail, well_right - 0.3, y_rail + RING)
    plan.tie("ntap1", x_well_tap, y_load, x_well_tap + RING, y_rail - TAP_GAP)
    plan.box("Metal1", x_well_tap + 0.08, y_rail - TAP_GAP - 0.5, x_well_tap + RING - 0.08, y_rail + 0.5)

    # TRUNKS IN THE COLUMN
    x_drive = snap(second.right + 1.0)
    x_out = snap(second.right + 1.7)
    plan.track("drive_top", y_drive_top, x_drive)
    plan.trunk(snap(x_left + 1.0), "vbn_low", "vbn")
    plan.trunk(centre, "tail_low", "tail")
    plan.trunk(snap(centre - 2.0), "mirror", "mirror_top")
    plan.trunk(snap(centre + 2.0), "first", "first_top")
    plan.trunk(x_out, "out_low", "out_top")
    plan.trunk(x_drive, "drive", "drive_top")
    for x, keys in zip(gap_trunks, (("g1", "bank_g1"), ("g2", "bank_g2"), ("bank_d1", "mirror"),
                                    ("bank_d2", "first"), ("bank_mg", "mg"), ("bank_drive", "drive"))):
        plan.trunk(x, *keys)

    draw.nofill(sink.box(), tail.box(), pair.box(), load.box(), second.box())
    if triode:
        # XM10 sets the replica current, beside the tail row on the same bias line
        sink_w10, sink_l10, sink_ng10 = triode["sink"]
        x_sink10 = snap(max(tail.right, pair.right, x_drive) + 1.5)
        sink10 = Row(draw, "nmosHV", x_sink10, y_tail, sink_w10, sink_l10, sink_ng10)
        bias_row(plan, sink10, "rzgate_low", y_tail_track, tie_a + 0.5, y_vbn)
        plan.box("ThickGateOx", sink10.x - TGO_X, y_tail - TGO_Y, sink10.right + TGO_X, sink10.top + TGO_Y)
        plan.trunk(snap(sink10.diffusion(1) + 0.6), "rzgate_low", "rzgate")
        draw.nofill(sink10.box())

        # zero runs on its channel track to the capacitor
        x_zero = snap(max(block_right + NWELL_OVER, sink10.right) + 1.5)
        y_head = plan.extend("zero", x_zero)
        draw.via("Metal2", "TopMetal1", x_zero, y_head, columns=2, rows=2)
    else:
        # The bar hangs from the rail channel in series pieces, so that both heads meet the tracks at the top.
        rz_w, rz_l, rz_bars = sizes["rz"]
        bar = snap(rz_l / rz_bars)
        x_rz = snap(max(x_out, tail.right) + 1.5)
        bar_top = snap(y_drive_top - 0.28)
        bar_bottom = snap(bar_top - bar)
        bar_pitch = plan.bar_chain("rppd", x_rz, bar_bottom, rz_w, bar, rz_bars, heads_up=True)
        y_head = snap(bar_top + 0.28)
        plan.via12(x_rz + rz_w / 2, y_head)
        plan.extend("drive_top", snap(x_rz + rz_w / 2))
        x_last = snap(x_rz + (rz_bars - 1) * bar_pitch)
        draw.nofill((x_rz, bar_bottom - 0.5, x_last + rz_w, bar_top + 0.5))
        x_zero = snap(x_last + rz_w + 1.5)
        plan.box("Metal1", x_last + 0.02, y_head - 0.15, x_zero + 0.35, y_head + 0.15)
        draw.via("Metal1", "TopMetal1", x_zero, y_head, columns=2, rows=2)

    # MILLER CAPACITOR, bottom plate on the sink's output track, top plate to the nulling resistor
    plate_left = snap(x_zero + 0.35 + 1.0)
    x_cc = snap(plate_left + 0.6)
    y_cc = snap(tie_a + RING + 1.1)
    draw.device("cmim", x_cc, y_cc, w=f"{cc:g}u", l=f"{cc:g}u")
    x_stack = snap(plate_left + 1.0)
    draw.via("Metal2", "Metal5", x_stack, y_out_low, columns=2, rows=1)
    for metal in ("Metal3", "Metal4"):
        plan.box(metal, x_stack - 0.35, y_out_low - 0.35, x_stack + 0.35, y_out_low + 0.35)
    plan.extend("out_low", x_stack)
    plan.box("Metal5", x_stack - 0.5, y_out_low - 0.35, x_stack + 0.5, y_cc - 0.3)
    plate_top = snap(y_cc + cc + 0.03)
    if y_head - 0.82 >= y_cc + 0.5 and y_head + 0.82 <= plate_top:
        plan.box("TopMetal1", x_zero, y_head - 0.82, x_cc + 1.0, y_head + 0.82)
    else:
        plan.box("TopMetal1", x_zero - 0.82, plate_top - 1.64, x_zero + 0.82, y_head + 0.82)
        plan.box("TopMetal1", x_zero - 0.82, plate_top - 1.64, x_cc + 1.0, plate_top)

    # INPUT POLE above the switches and the column, heads of the rppd chain at the bottom
    right_edge = max(sink.right, x_cc + cc + 0.6)
    top_edge = max(well_top + 0.5, y_cc + cc + 0.6 + 0.5)
    if sizes["input_pole"]:
        pole_w, pole_l, pole_bars, pole_cap = sizes["input_pole"]
        y_pole = snap(max(well_top, bank["top"]) + 2.5)
        x_cin = snap(x_left + 0.6)
        draw.device("cmim", x_cin, y_pole, w=f"{pole_cap:g}u", l=f"{pole_cap:g}u")
        x_via = snap(x_cin + pole_cap + 1.6)
        x_rin = snap(x_via + 0.82 + 1.5)
        pole_bar = snap(pole_l / pole_bars)
        pole_pitch = plan.bar_chain("rppd", x_rin, y_pole, pole_w, pole_bar, pole_bars, heads_up=False)
        y_pole_head = snap(y_pole - 0.28)
        x_pole_last = snap(x_rin + (pole_bars - 1) * pole_pitch)
        draw.nofill((x_rin, y_pole - 0.5, x_pole_last + pole_w, y_pole + pole_bar + 0.5))

        # filtered head to the top plate, and down to the chopper on Metal2 and Metal3
        plan.box("Metal1", x_via - 0.35, y_pole_head - 0.15, x_rin + pole_w - 0.02, y_pole_head + 0.15)
        draw.via("Metal1", "TopMetal1", x_via, y_pole_head, columns=2, rows=2)
        plate_bottom = snap(y_pole + 0.55)  # the PCell's TopMetal1 plate sits 0.55 inside the MIM
        plan.box("TopMetal1", x_via - 0.82, y_pole_head - 0.82, x_via + 0.82, plate_bottom + 1.64)
        plan.box("TopMetal1", x_cin + pole_cap - 2.0, plate_bottom, x_via + 0.82, plate_bottom + 1.64)
        plan.track("filtered", y_pole_head, x_rin + pole_w / 2)
        plan.via12(x_rin + pole_w / 2, y_pole_head)
        plan.trunk(1.5, "bank_inp", "filtered")

        # bottom plate to the ring
        y_plate = snap(y_pole + 3.0)
        draw.via("Metal1", "Metal5", 0.5, y_plate)
        for metal in ("Metal2", "Metal3", "Metal4"):
            plan.box(metal, 0.28, y_plate - 0.22, 0.72, y_plate + 0.22)
        plan.box("Metal5", 0.2, y_plate - 0.4, x_cin + 1.0, y_plate + 0.4)
        draw.label("Metal1", "inp", snap(x_pole_last + pole_w / 2), y_pole_head)
        right_edge = max(right_edge, x_pole_last + pole_w + 1.0)
        top_edge = max(top_edge, y_pole + pole_cap + 1.1, y_pole + pole_bar + 1.5)

    # RING
    # Abutted tie PCells put their end contacts under Cnt.b, so the strips keep a gap under shared pSD
    # and are joined in Metal1.
    width = snap(right_edge + TGO_X + 0.5 + RING)
    height = snap(top_edge + RING)
    ring(plan, width, height)
    for y, right in ((tie_a, width - RING), (tie_b, max(tail.right, pair.right + 1.0) + 1.0)):
        plan.tie("ptap1", RING + TAP_GAP, y, right - TAP_GAP, y + RING)
        plan.box("pSD", RING, y - 0.03, RING + TAP_GAP, y + RING + 0.03)
        plan.box("Metal1", 0.08, y + 0.08, RING + TAP_GAP + 0.5, y + RING - 0.08)
    plan.box("pSD", width - RING - TAP_GAP, tie_a - 0.03, width - RING, tie_a + RING + 0.03)
    plan.box("Metal1", width - RING - TAP_GAP - 0.5, tie_a + 0.08, width - 0.08, tie_a + RING - 0.08)

    # PORTS AND LABELS
    for key in ("vbn", "bank_inn") if sizes["input_pole"] else ("vbn", "bank_inn", "bank_inp"):
        plan.extend(key, 0.2)
    plan.extend("out_low", width - 0.2)
    x_vdd = snap(well_left + 1.5)
    for offset in (0.0, 0.6):
        plan.via12(x_vdd + offset, y_rail + RING / 2)
    plan.box("Metal2", x_vdd - 0.25, y_rail + 0.2, x_vdd + 0.85, y_rail + 1.4)
    plan.box("Metal2", bank["vdd_x"] - 0.25, bank["vdd_y"], bank["vdd_x"] + 0.25, y_rail + 0.75)
    plan.box("Metal2", bank["vdd_x"] - 0.25, y_rail + 0.25, x_vdd, y_rail + 0.75)
    plan.draw_tracks()
    draw.label("Metal2", "vbn", 0.3, y_vbn)
    draw.label("Metal2", "inn", 0.3, plan.tracks["bank_inn"]["y"])
    if not sizes["input_pole"]:
        draw.label("Metal2", "inp", 0.3, plan.tracks["bank_inp"]["y"])
    draw.label("Metal3", "chop", bank["chop_x"], bank["chop_y"])
    draw.label("Metal3", "chopb", bank["chopb_x"], bank["chopb_y"])
    draw.label("Metal2", "out", snap(width - 0.3), y_out_low)
    draw.label("Metal2", "vdd", snap(x_vdd + 0.3), snap(y_rail + 1.1))
    draw.label("Metal1", "vss", 0.5, 0.5)
    draw.label("Metal2", "tail", centre, y_tail_high)
    draw.label("Metal2", mirror, snap(centre - 2.0), y_mirror_top)
    draw.label("Metal2", first, snap(centre + 2.0), y_first_top)
    draw.label("Metal2", "first", x_drive, y_drive_top)
    draw.label("Metal2", "mirror", gap_trunks[4], plan.tracks["mg"]["y"])
    draw.label("Metal2", "gate1", gap_trunks[0], y_g1)
    draw.label("Metal2", "gate2", gap_trunks[1], y_g2)
    if triode:
        draw.label("Metal2", "rzgate", rzgate.diffusion(1), y_mirror)
        draw.label("Metal2", "replica", rzgate.diffusion(0), y_first)
    draw.label("TopMetal1", zero, x_zero, y_head)
    return draw


def ota():
    return floorplan(OTA)


def buffer():
    return floorplan(BUFFER)
