from primitives import Drawing

# RESISTOR ARRAY
BAR_WIDTH = 2.3
BAR_LENGTH = 66.2
PITCH = 3.3
BOTTOM_HEAD = -0.28  # centre of the Metal1 heads
TOP_HEAD = BAR_LENGTH + 0.28

# Bar n (counted from the foot) lies at array position CHAIN[n - 1]. Units 5 to 8 fill the
# middle in one serpentine, and units 1, 2 and 3-4 are mirrored about it, so every section
# has its centroid between positions 16 and 17.
CHAIN = [3, 6, 27, 30, 31, 26, 7, 2, 1, 4, 5, 8, 32, 29, 28, 25] + list(range(24, 8, -1))
DUMMIES = (0, 33)
TAPS = {"t1": 4, "t2": 8, "t3": 12, "t4": 16, "t5": 20, "t6": 24, "t7": 28, "top": 32}

# array position whose foot-side head carries each net out of the array
TAP_HEADS = {"foot": 3, "t2": 2, "t1": 31, "t4": 25, "t5": 21, "t6": 17, "t7": 13, "top": 9}

# MIM SHUNTS
# Side of XC1 (across unit 1) up to XC8 (across unit 8); the schematic holds the same values.
SHUNT_SIDES = {1: 12.86, 2: 14.67, 3: 19.56, 4: 22.98, 5: 31.66, 6: 35.55, 7: 39.81, 8: 44.42}
SHUNT_ROWS = ((8, 7), (6, 5, 4), (3, 2, 1))  # rows run right, left, right
SHUNT_LEFT = 31.5  # clear of the tree inputs
SHUNT_TOP = -14.0
SHUNT_GAP = 5.0  # MIM to MIM; their Metal5 reaches 0.6 beyond the MIM

# ARRAY PLACEMENT
# The gap between XC8 and XC7 is centred between the drops of t7 and t6, and XC8 grows to
# the left from there, so the array moves right when XC8 would reach the tree.
GAP_OFFSET = (TAP_HEADS["t7"] + TAP_HEADS["t6"]) / 2 * PITCH + BAR_WIDTH / 2
ARRAY_X = round(max(26.0, SHUNT_LEFT + SHUNT_SIDES[8] + SHUNT_GAP / 2 - GAP_OFFSET), 2)

# ROUTING
WIRE = 0.4
PAD = 0.44  # intermediate via pads, for the minimum metal area
TOP_TRACKS = (67.6, 68.4, 69.2)
# Neighbouring bottom tracks carry nearby junctions, because their coupling loads the top
# with the difference of their signals.
BOTTOM_TRACKS = {"u1b": -1.6, "t1": -2.8, "u2b": -4.0, "t3": -5.2, "t4": -6.4, "top": -7.6, "t2": -8.8, "foot": -10.0}
LEFT_BUS = {"t3": 3.0, "t2": 4.5, "foot": 6.0}
TREE_INPUTS = {"top": 27.0, "t4": 27.8, "t2": 28.6, "t1": 29.4}

# GATE TREE
TREE_X = 11.5
TREE_Y = -22.5
TREE_PITCH = 2.5
PMOS_Y = 2.6  # above the NMOS row
# left strip, right strip, NMOS gate, PMOS gate of each transmission gate
TREE_COLUMNS = (
    ("t2", "pb", "g0b", "g0"),
    ("pb", "t1", "g0", "g0b"),
    ("pb", "tap", "g1", "g1b"),
    ("tap", "pa", "g1b", "g1"),
    ("pa", "t4", "g0", "g0b"),
    ("top", "pa", "g0b", "g0"),
)
NODE_TRACKS = {"top": 5.3, "t4": 4.7, "t2": 4.1, "t1": 3.5, "pa": 2.9, "pb": 2.3, "tap": 1.7}
NMOS_GATE_BUSES = {"g0b": -1.2, "g0": -1.8, "g1b": -2.4, "g1": -3.0}
PMOS_GATE_BUSES = {"g0": 7.0, "g0b": 7.6, "g1": 8.2, "g1b": 8.8}
GATE_JOINS = {"g0": 8.3, "g0b": 9.0, "g1": 9.7, "g1b": 10.4}

METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def bar_x(position):
    return ARRAY_X + position * PITCH


def head_x(position):
    return bar_x(position) + BAR_WIDTH / 2


def net(junction):
    if junction == 0:
        return "foot"
    for name, tap in TAPS.items():
        if tap == junction:
            return name
    return f"u{junction // 4 + 1}{'abc'[junction % 4 - 1]}"


def hwire(drawing, layer, x1, x2, y, width=WIRE):
    drawing.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(drawing, layer, x, y1, y2, width=WIRE):
    drawing.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(drawing, bottom, top, x, y):
    drawing.via(bottom, top, x, y)
    inner = METAL_ORDER[METAL_ORDER.index(bottom) + 1:METAL_ORDER.index(top)]
    for metal in inner:
        if metal != "Metal5" or top != "TopMetal1":
            drawing.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# MIM GEOMETRY
def place_shunts():
    boxes = {}
    start = ARRAY_X + GAP_OFFSET - SHUNT_GAP / 2 - SHUNT_SIDES[SHUNT_ROWS[0][0]]
    top, direction = SHUNT_TOP, 1
    for row in SHUNT_ROWS:
        x, bottom = start, top
        for unit in row:
            side = SHUNT_SIDES[unit]
            if direction > 0:
                boxes[unit] = (x, top - side, x + side, top)
                x += side + SHUNT_GAP
            else:
                boxes[unit] = (x - side, top - side, x, top)
                x -= side + SHUNT_GAP
            bottom = min(bottom, top - side)
        last = boxes[row[-1]]
        start = last[2] if direction > 0 else last[0]
        direction = -direction
        top = bottom - SHUNT_GAP
    return boxes


def outward(box, side, along, distance):
    """A point at distance outside the MIM edge on side, at coordinate along that edge."""
    x1, y1, x2, y2 = box
    return {
        "top": (along, y2 + distance), "bottom": (along, y1 - distance),
        "left": (x1 - distance, along), "right": (x2 + distance, along),
    }[side]


def span(drawing, layer, a, b, width):
    """A bar of metal from point a to point b, ending exactly there."""
    if a[0] == b[0]:
        drawing.box(layer, a[0] - width / 2, a[1], a[0] + width / 2, b[1])
    else:
        drawing.box(layer, a[0], a[1] - width / 2, b[0], a[1] + width / 2)


def plate_tab(drawing, box, side, along, layer):
    """Bottom plate (Metal5) brought out past the MIM edge to a via stack from layer."""
    span(drawing, "Metal5", outward(box, side, along, 0.0), outward(box, side, along, 2.0), 2.0)
    point = outward(box, side, along, 1.5)
    stack(drawing, layer, "Metal5", *point)
    return point


def top_plate_landing(drawing, box, side, along, layer):
    """Top plate (TopMetal1) brought out past the MIM edge to a via stack from layer."""
    point = outward(box, side, along, 2.6)
    stack(drawing, layer, "TopMetal1", *point)
    span(drawing, "TopMetal1", outward(box, side, along, -1.0), outward(box, side, along, 3.4), 2.0)
    return point


def link(drawing, bottom_plate, top_plate):
    """Joins the bottom plate of one shunt to the top plate of its neighbour, both on one tap.

    The kit's top plate ends up to 0.4 um inside or 0.1 um outside the MIM, depending on
    its via array, so the bridge keeps 2.2 um from the MIM it leaves.
    """
    ax1, ay1, ax2, ay2 = bottom_plate
    bx1, by1, bx2, by2 = top_plate
    if ax2 < bx1 or bx2 < ax1:
        side = "right" if ax2 < bx1 else "left"
        along = (max(ay1, by1) + min(ay2, by2)) / 2
    else:
        side = "bottom" if by2 < ay1 else "top"
        along = (max(ax1, bx1) + min(ax2, bx2)) / 2
    gap = {"right": bx1 - ax2, "left": ax1 - bx2, "bottom": ay1 - by2, "top": by1 - ay2}[side]
    span(drawing, "Metal5", outward(bottom_plate, side, along, 0.0), outward(bottom_plate, side, along, 3.5), 2.0)
    stack(drawing, "Metal5", "TopMetal1", *outward(bottom_plate, side, along, 3.0))
    span(drawing, "TopMetal1", outward(bottom_plate, side, along, 2.2), outward(bottom_plate, side, along, gap + 1.0), 2.0)


# DRAWING
def draw_array(drawing):
    for position in range(len(CHAIN) + len(DUMMIES)):
        drawing.device("rhigh", bar_x(position), 0.0, w=f"{BAR_WIDTH}u", l=f"{BAR_LENGTH}u", b=0)
    drawing.nofill((bar_x(0), BOTTOM_HEAD - 0.5, bar_x(len(CHAIN) + 1) + BAR_WIDTH, TOP_HEAD + 0.5))

    # junction straps
    busy = {}
    jumps = []
    for junction in range(1, len(CHAIN)):
        below, above = CHAIN[junction - 1], CHAIN[junction]
        bottom = junction % 2 == 0
        head = BOTTOM_HEAD if bottom else TOP_HEAD
        if abs(below - above) == 1:
            left = bar_x(min(below, above))
            drawing.box("Metal1", left + 0.02, head - 0.13, left + PITCH + BAR_WIDTH - 0.02, head + 0.13)
        elif bottom:
            track = BOTTOM_TRACKS[net(junction)]
            for position in (below, above):
                drop(drawing, position, track)
            hwire(drawing, "Metal3", head_x(below), head_x(above), track)
        else:
            jumps.append((abs(below - above), junction, min(below, above), max(below, above)))

    # jumps over the top heads, longest on the lowest track
    for _, junction, left, right in sorted(jumps, reverse=True):
        level = next(level for level in range(len(TOP_TRACKS))
                     if all(right < other_left or other_right < left for other_left, other_right in busy.get(level, [])))
        busy.setdefault(level, []).append((left, right))
        for position in (left, right):
            x = head_x(position)
            stack(drawing, "Metal1", "Metal2", x, TOP_HEAD)
            vwire(drawing, "Metal2", x, TOP_HEAD, TOP_TRACKS[level])
            stack(drawing, "Metal2", "Metal3", x, TOP_TRACKS[level])
        hwire(drawing, "Metal3", head_x(left), head_x(right), TOP_TRACKS[level])


def drop(drawing, position, y):
    """Metal2 from a foot-side head down to y, where it meets Metal3."""
    x = head_x(position)
    stack(drawing, "Metal1", "Metal2", x, BOTTOM_HEAD)
    vwire(drawing, "Metal2", x, BOTTOM_HEAD, y)
    stack(drawing, "Metal2", "Metal3", x, y)
    return x


def draw_dummies(drawing, ring_y):
    left, right = bar_x(DUMMIES[0]), bar_x(DUMMIES[1])
    for tie_x, x1, x2 in ((left - 1.4, left - 1.6, left + 1.0), (right + BAR_WIDTH + 1.4, right + 1.3, right + BAR_WIDTH + 1.6)):
        for head in (BOTTOM_HEAD, TOP_HEAD):
            drawing.box("Metal1", x1, head - 0.13, x2, head + 0.13)
            stack(drawing, "Metal1", "Metal2", tie_x, head)
        vwire(drawing, "Metal2", tie_x, BOTTOM_HEAD, ring_y)
        stack(drawing, "Metal1", "Metal2", tie_x, ring_y)


def draw_tree(drawing):
    columns = [TREE_X + TREE_PITCH * index for index in range(len(TREE_COLUMNS))]
    strips = {}
    for x, (left, right, nmos_gate, pmos_gate) in zip(columns, TREE_COLUMNS):
        drawing.device("nmosHV", x, TREE_Y, w="1u", l="0.45u", ng=1)
        drawing.device("pmosHV", x, TREE_Y + PMOS_Y, w="3u", l="0.45u", ng=1)

        # source and drain strips over both devices
        for strip_x, name in ((x + 0.15, left), (x + 0.98, right)):
            drawing.box("Metal1", strip_x - 0.08, TREE_Y, strip_x + 0.08, TREE_Y + PMOS_Y + 3.0)
            stack(drawing, "Metal1", "Metal2", strip_x, TREE_Y + NODE_TRACKS[name])
            drawing.box("Metal1", strip_x - 0.15, TREE_Y + NODE_TRACKS[name] - 0.15,
                        strip_x + 0.15, TREE_Y + NODE_TRACKS[name] + 0.15)
            strips.setdefault(name, []).append(strip_x)

        # gate contacts
        gate_x = x + 0.565
        drawing.box("GatPoly", x + 0.34, TREE_Y - 0.9, x + 0.79, TREE_Y - 0.18)
        drawing.via("GatPoly", "Metal1", gate_x, TREE_Y - 0.72)
        bus = TREE_Y + NMOS_GATE_BUSES[nmos_gate]
        drawing.box("Metal1", gate_x - 0.15, bus - 0.15, gate_x + 0.15, TREE_Y - 0.57)
        stack(drawing, "Metal1", "Metal2", gate_x, bus)
        top = TREE_Y + PMOS_Y + 3.18
        drawing.box("GatPoly", x + 0.34, top, x + 0.79, top + 0.82)
        drawing.via("GatPoly", "Metal1", gate_x, top + 0.64)
        bus = TREE_Y + PMOS_GATE_BUSES[pmos_gate]
        drawing.box("Metal1", gate_x - 0.15, top + 0.49, gate_x + 0.15, bus + 0.15)
        stack(drawing, "Metal1", "Metal2", gate_x, bus)

    drawing.nofill((columns[0], TREE_Y, columns[-1] + 1.2, TREE_Y + PMOS_Y + 3.0))

    # node tracks, the ladder taps reaching out to their drops
    for name, offset in NODE_TRACKS.items():
        xs = strips[name] + ([TREE_INPUTS[name]] if name in TREE_INPUTS else [])
        hwire(drawing, "Metal2", min(xs), max(xs), TREE_Y + offset, 0.3)
    drawing.label("Metal2", "tap", strips["tap"][0], TREE_Y + NODE_TRACKS["tap"])
    drawing.label("Metal2", "pa", strips["pa"][0], TREE_Y + NODE_TRACKS["pa"])
    drawing.label("Metal2", "pb", strips["pb"][0], TREE_Y + NODE_TRACKS["pb"])

    # gate buses, joined on the left
    right = columns[-1] + 1.2
    for name, join_x in GATE_JOINS.items():
        low, high = TREE_Y + NMOS_GATE_BUSES[name], TREE_Y + PMOS_GATE_BUSES[name]
        hwire(drawing, "Metal2", join_x, right, low, 0.3)
        hwire(drawing, "Metal2", join_x, right, high, 0.3)
        stack(drawing, "Metal2", "Metal3", join_x, low)
        stack(drawing, "Metal2", "Metal3", join_x, high)
        vwire(drawing, "Metal3", join_x, low, high, 0.3)
        drawing.label("Metal3", name, join_x, (low + high) / 2)

    # wells and ties
    well_left, well_right = TREE_X - 0.9, columns[-1] + 1.75 + 0.3
    drawing.box("ThickGateOx", well_left, TREE_Y - 1.0, well_right, TREE_Y + PMOS_Y + 4.2)
    drawing.box("NWell", well_left, TREE_Y + PMOS_Y - 0.62, well_right, TREE_Y + 10.74)
    drawing.device("ntap1", TREE_X - 0.4, TREE_Y + 9.5, w=f"{columns[-1] + 1.53 - TREE_X:.2f}u", l="1u")
    drawing.label("Metal1", "vdd", TREE_X + 6.0, TREE_Y + 10.0)
    drawing.device("ptap1", 1.5, TREE_Y - 4.6, w=f"{well_right - 1.5:.2f}u", l="1u")
    drawing.box("Metal1", 0.5, TREE_Y - 4.5, 1.7, TREE_Y - 3.7)


def draw_ring(drawing, x1, y1, x2, y2):
    width = x2 - x1
    height = y2 - y1
    drawing.device("ptap1", x1, y1, w=f"{width:.2f}u", l="1u")
    drawing.device("ptap1", x1, y2 - 1.0, w=f"{width:.2f}u", l="1u")
    for x in (x1, x2 - 1.0):
        drawing.device("ptap1", x, y1 + 1.5, w="1u", l=f"{height - 3.0:.2f}u")
        drawing.box("Metal1", x + 0.08, y1 + 0.5, x + 0.92, y1 + 2.0)
        drawing.box("Metal1", x + 0.08, y2 - 2.0, x + 0.92, y2 - 0.5)
    drawing.label("Metal1", "vss", x1 + width / 2, y1 + 0.5)


def check_floorplan(shunts):
    """Stops the build where changed shunt sides no longer fit the drops."""
    for name, unit in (("top", 8), ("t7", 8), ("t6", 7), ("t5", 6)):
        x = head_x(TAP_HEADS[name])
        assert shunts[unit][0] + 1.2 < x < shunts[unit][2] - 1.2, f"{name} misses the plate of XC{unit}"
    assert shunts[5][0] + 1.2 < min(gap_drop(shunts), shunts[5][2] - 1.2), "t4 misses the plate of XC5"
    assert min(shunts[4][0], shunts[3][0]) > max(LEFT_BUS.values()) + 4.0, "the left bus runs under a shunt"
    assert shunts[8][0] >= SHUNT_LEFT, "XC8 reaches the tree inputs"


def gap_drop(shunts):
    return (shunts[8][2] + shunts[7][0]) / 2


def ladder():
    drawing = Drawing("artpga_ladder")
    shunts = place_shunts()
    check_floorplan(shunts)
    draw_array(drawing)
    draw_tree(drawing)

    # top onto the top plate of XC8
    x = head_x(TAP_HEADS["top"])
    landing = top_plate_landing(drawing, shunts[8], "top", x, "Metal2")
    drop(drawing, TAP_HEADS["top"], BOTTOM_TRACKS["top"])
    vwire(drawing, "Metal2", x, BOTTOM_TRACKS["top"], landing[1])

    # t7, t6 and t5 straight down onto bottom plates
    for name, unit in (("t7", 8), ("t6", 7), ("t5", 6)):
        x = head_x(TAP_HEADS[name])
        tab = plate_tab(drawing, shunts[unit], "top", x, "Metal2")
        stack(drawing, "Metal1", "Metal2", x, BOTTOM_HEAD)
        vwire(drawing, "Metal2", x, BOTTOM_HEAD, tab[1])
        drawing.label("Metal2", name, x, BOTTOM_HEAD - 1.0)

    # t4 down the gap between XC8 and XC7 onto XC5, stepping left where XC5 ends short of it
    x = gap_drop(shunts)
    tab = plate_tab(drawing, shunts[5], "top", min(x, shunts[5][2] - 1.2), "Metal3")
    track = BOTTOM_TRACKS["t4"]
    drop(drawing, TAP_HEADS["t4"], track)
    stack(drawing, "Metal2", "Metal3", x, track)
    vwire(drawing, "Metal2", x, track, tab[1])
    stack(drawing, "Metal2", "Metal3", x, tab[1])
    hwire(drawing, "Metal3", tab[0], x, tab[1])

    # tree inputs
    for name, input_x in TREE_INPUTS.items():
        track = BOTTOM_TRACKS[name]
        if name in ("t2", "t1"):
            drop(drawing, TAP_HEADS[name], track)
        hwire(drawing, "Metal3", input_x, head_x(TAP_HEADS[name]), track)
        stack(drawing, "Metal2", "Metal3", input_x, track)
        vwire(drawing, "Metal2", input_x, track, TREE_Y + NODE_TRACKS[name])
        drawing.label("Metal3", name, input_x + 3.0, track)

    # t1 down the right side, clear of the shunts, onto the top plate of XC1
    x = head_x(TAP_HEADS["t1"])
    clear = max(box[2] for box in shunts.values()) + 3.0
    if x < clear:
        x = max(clear, x + 1.0)
    hwire(drawing, "Metal3", head_x(TAP_HEADS["t1"]), x, BOTTOM_TRACKS["t1"])
    stack(drawing, "Metal2", "Metal3", x, BOTTOM_TRACKS["t1"])
    y = (max(shunts[2][1], shunts[1][1]) + min(shunts[2][3], shunts[1][3])) / 2
    landing = top_plate_landing(drawing, shunts[1], "right", y, "Metal3")
    vwire(drawing, "Metal2", x, BOTTOM_TRACKS["t1"], y)
    stack(drawing, "Metal2", "Metal3", x, y)
    hwire(drawing, "Metal3", x, landing[0], y)
    right_bus = x

    # left bus: t3 onto XC4, t2 onto XC3, foot round the bottom onto XC1
    start = min(CHAIN[TAPS["t3"] - 1], CHAIN[TAPS["t3"]])
    hwire(drawing, "Metal3", LEFT_BUS["t3"], head_x(start), BOTTOM_TRACKS["t3"])
    drawing.label("Metal3", "t3", LEFT_BUS["t3"] + 3.0, BOTTOM_TRACKS["t3"])
    hwire(drawing, "Metal3", LEFT_BUS["t2"], TREE_INPUTS["t2"], BOTTOM_TRACKS["t2"])
    foot_x = drop(drawing, TAP_HEADS["foot"], BOTTOM_TRACKS["foot"])
    hwire(drawing, "Metal3", LEFT_BUS["foot"], foot_x, BOTTOM_TRACKS["foot"])
    drawing.label("Metal3", "foot", LEFT_BUS["foot"] + 3.0, BOTTOM_TRACKS["foot"])
    for name, unit in (("t3", 4), ("t2", 3)):
        box = shunts[unit]
        tab = plate_tab(drawing, box, "left", (box[1] + box[3]) / 2, "Metal3")
        stack(drawing, "Metal2", "Metal3", LEFT_BUS[name], BOTTOM_TRACKS[name])
        vwire(drawing, "Metal2", LEFT_BUS[name], BOTTOM_TRACKS[name], tab[1])
        stack(drawing, "Metal2", "Metal3", LEFT_BUS[name], tab[1])
        hwire(drawing, "Metal3", LEFT_BUS[name], tab[0], tab[1])
    box = shunts[1]
    tab = plate_tab(drawing, box, "bottom", (box[0] + box[2]) / 2, "Metal3")
    floor = min(box[1] for box in shunts.values()) - 2.0
    stack(drawing, "Metal2", "Metal3", LEFT_BUS["foot"], BOTTOM_TRACKS["foot"])
    vwire(drawing, "Metal2", LEFT_BUS["foot"], BOTTOM_TRACKS["foot"], floor)
    stack(drawing, "Metal2", "Metal3", LEFT_BUS["foot"], floor)
    hwire(drawing, "Metal3", LEFT_BUS["foot"], tab[0], floor)
    vwire(drawing, "Metal3", tab[0], floor, tab[1])

    # shunts and their links
    for unit, (x1, y1, x2, y2) in shunts.items():
        side = SHUNT_SIDES[unit]
        drawing.device("cmim", x1, y1, w=f"{side}u", l=f"{side}u")
    for unit in range(1, len(SHUNT_SIDES)):
        link(drawing, shunts[unit + 1], shunts[unit])

    # substrate ring and dummies
    top = TOP_TRACKS[-1] + 1.8
    bottom = floor - 2.0
    right = max(bar_x(DUMMIES[1]) + BAR_WIDTH + 2.8, right_bus + 2.0)
    draw_ring(drawing, 0.0, bottom, right, top)
    draw_dummies(drawing, top - 0.5)
    return drawing
