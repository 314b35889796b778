from amplifier import DUMMY_GAP, RING, TGO_X, TGO_Y, Floorplan, Row, matched_row, ring, snap

# SIZES
DIODE = (2.0, 4.0)  # finger width and length of XMref, four fingers
BAR_WIDTH = 1.0
BAR_LENGTH = 80.0
BARS = 4  # an even count, so both heads of the chain face the diode
CAP = 20.0
PAD = 0.7  # intermediate metal pads of a via stack, for the minimum area


def pads(plan, x, y, metals):
    for metal in metals:
        plan.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def bias():
    plan = Floorplan("artpga_bias")
    draw = plan.drawing
    finger, length = DIODE

    # DIODE ROW, D A A A A D, sources below, gates and drains above
    x_left = 2.0
    y_row = snap(RING + 1.0)
    span = snap(Row.width(length, 4) + 2 * (DUMMY_GAP + Row.width(length, 1)))
    diode, dummies = matched_row(draw, "nmosHV", snap(x_left + span / 2), y_row, finger, length)
    plan.box("ThickGateOx", dummies[0].x - TGO_X, y_row - TGO_Y, dummies[1].right + TGO_X, diode.top + TGO_Y)
    for index in (0, 2, 4):
        plan.strip_to(diode, index, RING / 2)
    for dummy in dummies:
        plan.dummy_tie(dummy, y_row - 0.5, RING / 2)

    # Drains are joined to the gate contacts in Metal1 above the row.
    y_iref = snap(diode.top + 0.45)
    y_vbn = snap(y_iref + 0.7)
    plan.gate_bar(diode, False, 0.58, range(4))
    plan.box("Metal1", diode.gate(0) - 0.2, diode.top + 0.3, diode.gate(3) + 0.2, diode.top + 0.6)
    for index in (1, 3):
        plan.strip_to(diode, index, diode.top + 0.6)
    for index in range(3):
        plan.via12((diode.gate(index) + diode.gate(index + 1)) / 2, y_iref)
        plan.track("iref", y_iref, diode.gate(index), diode.gate(index + 1))

    # FILTER RESISTOR
    bar = snap(BAR_LENGTH / BARS)
    bar_bottom = snap(y_vbn + 0.85)
    bar_top = snap(bar_bottom + bar)
    pitch = plan.bar_chain("rhigh", x_left, bar_bottom, BAR_WIDTH, bar, BARS, heads_up=False)
    y_head = snap(bar_bottom - 0.28)
    x_first = snap(x_left + BAR_WIDTH / 2)
    x_last = snap(x_left + (BARS - 1) * pitch)
    draw.nofill(dummies[0].box(), dummies[1].box())
    draw.nofill((x_left, bar_bottom - 0.5, x_last + BAR_WIDTH, bar_top + 0.5))
    plan.box("Metal1", x_first - 0.13, y_iref, x_first + 0.13, y_head)
    plan.via12(x_first, y_iref)
    plan.track("iref", y_iref, x_first)

    # FILTER CAPACITOR, top plate on VBN, bottom plate on the ring
    x_stack = snap(x_last + BAR_WIDTH + 1.5)
    x_cap = snap(x_stack + 1.95)
    y_cap = bar_bottom
    y_plate = snap(y_cap + 2.0)
    draw.device("cmim", x_cap, y_cap, w=f"{CAP:g}u", l=f"{CAP:g}u")
    plan.box("Metal1", x_last + 0.02, y_head - 0.15, x_stack + 0.15, y_head + 0.15)
    plan.box("Metal1", x_stack - 0.15, y_vbn, x_stack + 0.15, y_plate)
    plan.via12(x_stack, y_vbn)
    plan.track("vbn", y_vbn, x_stack)
    draw.via("Metal1", "TopMetal1", x_stack, y_plate, columns=2, rows=2)
    plan.box("TopMetal1", x_stack, y_plate - 0.82, x_cap + 1.0, y_plate + 0.82)

    # RING
    width = snap(max(dummies[1].right, x_cap + CAP + 0.6) + TGO_X + 0.5 + RING)
    height = snap(max(bar_top, y_cap + CAP) + 2.5)
    ring(plan, width, height)
    x_ground = snap(x_cap + CAP / 2)
    y_ground = snap(height - RING / 2)
    draw.via("Metal1", "Metal5", x_ground, y_ground, columns=1, rows=2)
    pads(plan, x_ground, y_ground, ("Metal2", "Metal3", "Metal4"))
    plan.box("Metal5", x_ground - 1.0, y_cap + CAP, x_ground + 1.0, y_ground + 0.4)

    # PORTS AND LABELS
    for key in ("iref", "vbn"):
        plan.extend(key, 0.2)
    plan.draw_tracks()
    draw.label("Metal2", "iref", 0.3, y_iref)
    draw.label("Metal2", "vbn", 0.3, y_vbn)
    draw.label("Metal1", "vss", 0.5, 0.5)
    return draw
