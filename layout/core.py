# KULTA matched core layout
import math
import os

import pya

OUTPUT = "build/layout/quad.gds"

LAYERS = {
    "Activ": (1, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal3": (30, 25)}

# Unit pitch of the npn13G2 Nx=1 PCell. The cells abut, so the pSD of the
# neighbours merges instead of leaving a gap below the pSD spacing.
PITCH_X = 6.70
PITCH_Y = 7.11
UNIT_LEFT, UNIT_BOTTOM = -3.35, -3.33

# Cross-quad rows, as in the schematic. Q1 and Q4 (and Q2 and Q3) swap
# columns from one row to the next, so every straight unit has a crossed twin
# in the same column with the same route to its X node, and every device has
# its centroid at the array centre.
ROWS = [
    ["q1", "q2", "q3", "q4", "q4", "q3", "q2", "q1"],
    ["q4", "q3", "q2", "q1", "q1", "q2", "q3", "q4"],
] * 4
DEVICES = {
    "q1": {"collector": "XP", "base": "VCP", "emitter": "INP"},
    "q2": {"collector": "XN", "base": "VCN", "emitter": "INP"},
    "q3": {"collector": "XN", "base": "VCP", "emitter": "INN"},
    "q4": {"collector": "XP", "base": "VCN", "emitter": "INN"},
}
LIVE_ROWS, LIVE_COLUMNS = len(ROWS), len(ROWS[0])

# Row tracks on Metal3, in unit coordinates. The collector tracks lie above
# the row and the base tracks of the row above interleave with them, so a
# base track (an AC ground) shields XP from XN. Collector stubs run left of
# the unit's centre line and base stubs right of it.
COLLECTOR_TRACKS = [(1.50, 2.00), (3.60, 4.10)]
BASE_TRACKS = [(-2.46, -1.96), (-4.56, -4.06)]
EMITTER_TRACKS = [(0.10, 0.60), (-0.65, -0.15)]
COLLECTOR_STUB, BASE_STUB = -0.55, 0.55

# Trunks on Metal4 over the dummy columns, outermost first. The right side
# mirrors the left with P and N exchanged, so XP and XN see the same wiring.
TRUNK_WIDTH, TRUNK_PITCH = 0.8, 1.15
LEFT_TRUNKS = ["INP", "INN", "VCP", "VCN", "XP", "XN"]
RIGHT_TRUNKS = ["INN", "INP", "VCN", "VCP", "XN", "XP"]

# Emitter resistors: four serial stripes per unit, units placed ABBA
RESISTOR_ORDER = ["INP", "INN", "INN", "INP", "INP", "INN", "INN", "INP"]
# The 0.7 um gap keeps the PCells' EXTBlock 0.34 um apart, above its 0.31 um space.
STRIPES, STRIPE_PITCH, STRIPE_WIDTH, STRIPE_LENGTH = 4, 2.7, 2.0, 98.0

CAP_SIDE = 45.0
RING_GAP, RING_WIDTH = 1.5, 1.0

# VDUM rail on Metal2 in the dummy ring, in unit coordinates: through the
# base pads in the top and bottom rows, outside the base in the side columns.
# The dummies carry none of the live Metal2, so the rail meets no matched
# route. The top row's rail lies 1.5 um from the last collector track.
RAIL_ROW = (-1.5, -1.04)
RAIL_COLUMN = (1.6, 2.2)
# VDUM leaves on the left under a base track of row 5, an AC ground, so it
# crosses no collector track, X bar or emitter resistor feed.
PIN_ROW, PIN_OUTSET = 5, 2.0


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.labels = {name: layout.layer(*number) for name, number in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def box_raw(self, number, x1, y1, x2, y2):
        layer = self.layout.layer(*number)
        self.cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def place(self, name, params, x, y, trans=pya.DTrans.R0):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"PCell {name} is missing from SG13_dev")
        placement = pya.DCellInstArray(pcell.cell_index(), pya.DTrans(trans, pya.DVector(x, y)))
        self.cell.insert(placement)
        return pcell

    def vias(self, level, x, y, count=2):
        """A row of cuts centred at (x, y); level 1 joins Metal1 and Metal2."""
        size, space = 0.19, 0.22
        span = count * size + (count - 1) * space
        for index in range(count):
            left = x - span / 2 + index * (size + space)
            self.box(f"Via{level}", left, y - size / 2, left + size, y + size / 2)

    def stack(self, bottom, top, x, y, columns=3, rows=3):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)


def unit_origin(row, column):
    """Origin of the unit at a row and column of the whole array, dummies included."""
    return column * PITCH_X, row * PITCH_Y


def array_box():
    right, top = unit_origin(LIVE_ROWS + 1, LIVE_COLUMNS + 1)
    return UNIT_LEFT, UNIT_BOTTOM, right - UNIT_LEFT, top - UNIT_BOTTOM


def trunk_x(side, net):
    """Centre of a trunk; the left trunks lie over the left dummy column."""
    left, _, right, _ = array_box()
    trunks = LEFT_TRUNKS if side == "left" else RIGHT_TRUNKS
    offset = 0.5 * TRUNK_WIDTH + trunks.index(net) * TRUNK_PITCH
    return left + offset if side == "left" else right - offset


def track(tracks, row, first_net, second_net):
    """Track span of each net in a row. The pair swaps every two rows, so a
    straight unit and its crossed twin one row away get the same stub."""
    inner, outer = tracks
    if (row - 1) // 2 % 2:
        return {first_net: outer, second_net: inner}
    return {first_net: inner, second_net: outer}


def row_tracks(row):
    return {
        "collector": track(COLLECTOR_TRACKS, row, "XP", "XN"),
        "base": track(BASE_TRACKS, row, "VCP", "VCN"),
        "emitter": track(EMITTER_TRACKS, row, "INP", "INN"),
    }


def quad_array(draw):
    trunk_left = trunk_x("left", LEFT_TRUNKS[0]) - TRUNK_WIDTH / 2
    trunk_right = trunk_x("right", RIGHT_TRUNKS[0]) + TRUNK_WIDTH / 2

    # Place the units, wire the live ones and tie off the dummies
    for row in range(LIVE_ROWS + 2):
        for column in range(LIVE_COLUMNS + 2):
            x, y = unit_origin(row, column)
            draw.place("npn13G2", {"Nx": 1}, x, y)
            live = 0 < row <= LIVE_ROWS and 0 < column <= LIVE_COLUMNS
            if live:
                unit_routes(draw, row, column, x, y)
            else:
                dummy_unit(draw, row, column, x, y)

    # Draw the row tracks from trunk to trunk. The top dummy row gets base
    # tracks too, without stubs, so that the last collector tracks are
    # shielded like the rest.
    for row in range(1, LIVE_ROWS + 2):
        _, y = unit_origin(row, 0)
        for group, nets in row_tracks(row).items():
            if row > LIVE_ROWS and group != "base":
                continue
            for net, (low, high) in nets.items():
                draw.box("Metal3", trunk_left, y + low, trunk_right, y + high)
                for side in ("left", "right"):
                    draw.vias(3, trunk_x(side, net), y + (low + high) / 2)

    # Draw the trunks over the dummy columns
    for side, trunks in (("left", LEFT_TRUNKS), ("right", RIGHT_TRUNKS)):
        for net in trunks:
            x = trunk_x(side, net)
            low, high = trunk_span(net)
            draw.box("Metal4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)


def trunk_span(net):
    """From the lowest to the highest bar or row track that the net's trunk joins."""
    spans = [resistor_bar(net) if net.startswith("IN") else bar_y(net)]
    for row in range(1, LIVE_ROWS + 2):
        _, y = unit_origin(row, 0)
        for group, nets in row_tracks(row).items():
            if net in nets and (row <= LIVE_ROWS or group == "base"):
                spans.append((y + nets[net][0], y + nets[net][1]))
    return min(low for low, _ in spans), max(high for _, high in spans)


def unit_routes(draw, row, column, x, y):
    """Stubs from one unit's terminals up to its Metal3 row tracks."""
    nets = DEVICES[ROWS[row - 1][column - 1]]
    tracks = row_tracks(row)

    # Run the collector up to its track
    low, high = tracks["collector"][nets["collector"]]
    stub = x + COLLECTOR_STUB
    draw.vias(1, stub, y + 1.13)
    draw.box("Metal2", stub - 0.37, y + 1.03, stub + 0.37, y + high)
    draw.vias(2, stub, y + (low + high) / 2)

    # Run the base down to its track
    low, high = tracks["base"][nets["base"]]
    stub = x + BASE_STUB
    draw.vias(1, stub, y - 1.14)
    draw.box("Metal2", stub - 0.37, y + low, stub + 0.37, y - 1.04)
    draw.vias(2, stub, y + (low + high) / 2)

    # Drop Via2 onto the emitter's own Metal2
    low, high = tracks["emitter"][nets["emitter"]]
    draw.vias(2, x, y + (low + high) / 2)


def dummy_unit(draw, row, column, x, y):
    """Collector and emitter out to the substrate ring on Metal1, base onto the VDUM rail."""
    reach = RING_GAP + 0.5

    # Join collector and emitter
    draw.box("Metal1", x - 0.3, y - 0.2, x + 0.3, y + 1.25)

    # Run Metal1 out to the ring. The bottom row joins its neighbours at the
    # emitter's height, because the base and its rail lie below.
    if row == 0:
        left = x + UNIT_LEFT - (reach if column == 0 else 0.0)
        right = x - UNIT_LEFT + (reach if column == LIVE_COLUMNS + 1 else 0.0)
        draw.box("Metal1", left, y - 0.2, right, y + 0.2)
    elif row == LIVE_ROWS + 1:
        draw.box("Metal1", x - 0.3, y + 1.25, x + 0.3, y + UNIT_BOTTOM + PITCH_Y + reach)
    elif column == 0:
        draw.box("Metal1", x + UNIT_LEFT - reach, y - 0.2, x, y + 0.2)
    else:
        draw.box("Metal1", x, y - 0.2, x - UNIT_LEFT + reach, y + 0.2)

    # Take the base to the rail. Keep every base pad 1 um wide or more, so the
    # route check does not read it as a live unit's stub.
    draw.vias(1, x, y - 1.14)
    low, high = RAIL_ROW
    if row == 0 or row == LIVE_ROWS + 1:
        draw.box("Metal2", x - 0.6, y + low, x + 0.6, y + high)
    elif column == 0:
        draw.box("Metal2", x - RAIL_COLUMN[1], y + low, x + 0.6, y + high)
    else:
        draw.box("Metal2", x - 0.6, y + low, x + RAIL_COLUMN[1], y + high)


def dummy_rail(draw):
    """VDUM around the array on Metal2, out to a Metal3 pin beside the ring."""
    first_x, first_y = unit_origin(0, 0)
    last_x, last_y = unit_origin(LIVE_ROWS + 1, LIVE_COLUMNS + 1)
    left, right = first_x - RAIL_COLUMN[1], last_x + RAIL_COLUMN[1]
    bottom, top = first_y + RAIL_ROW[0], last_y + RAIL_ROW[1]

    # Draw the rows and the columns of the rail
    for y in (first_y, last_y):
        draw.box("Metal2", left, y + RAIL_ROW[0], right, y + RAIL_ROW[1])
    draw.box("Metal2", left, bottom, first_x - RAIL_COLUMN[0], top)
    draw.box("Metal2", last_x + RAIL_COLUMN[0], bottom, right, top)

    # Run out over the ring to the pin
    ring_left, _, _, _ = ring_box()
    _, row_y = unit_origin(PIN_ROW, 0)
    low, high = row_tracks(PIN_ROW)["base"]["VCN"]
    middle = row_y + (low + high) / 2
    pin_x = ring_left - PIN_OUTSET
    draw.box("Metal2", pin_x - 0.5, middle - 0.2, left, middle + 0.2)
    draw.vias(2, pin_x, middle)
    draw.box("Metal3", pin_x - 0.5, middle - 0.5, pin_x + 0.5, middle + 0.5)
    draw.label("Metal3", "VDUM", pin_x, middle)


def bar_y(net):
    """Metal3 bars that close the trunks: X at the top, bases at the bottom."""
    _, bottom, _, top = array_box()
    bars = {"XP": top - 2.6, "XN": top - 1.2, "VCP": bottom + 1.2, "VCN": bottom + 2.6}
    return bars[net] - 0.5, bars[net] + 0.5


def resistor_bar(net):
    _, bottom, _, _ = array_box()
    centre = {"INP": bottom - 5.0, "INN": bottom - 6.6}[net]
    return centre - 0.5, centre + 0.5


def ring_box():
    left, bottom, right, top = array_box()
    outset = RING_GAP + RING_WIDTH
    return left - outset, bottom - outset, right + outset, top + outset


def substrate_ring(draw):
    """Four ptap1 strips outside the array, joined on Metal1 into VSS."""
    left, bottom, right, top = ring_box()
    side = RING_WIDTH

    # Leave 0.5 um between the strips, so that no two PCells put contacts too close
    strips = [
        (left, bottom, right - left, side),
        (left, top - side, right - left, side),
        (left, bottom + side + 0.5, side, top - bottom - 2 * side - 1.0),
        (right - side, bottom + side + 0.5, side, top - bottom - 2 * side - 1.0),
    ]
    for x, y, width, height in strips:
        draw.place("ptap1", {"w": f"{width:.2f}u", "l": f"{height:.2f}u"}, x, y)
    draw.box("Metal1", left + 0.08, bottom + 0.08, right - 0.08, bottom + side - 0.08)
    draw.box("Metal1", left + 0.08, top - side + 0.08, right - 0.08, top - 0.08)
    draw.box("Metal1", left + 0.08, bottom + 0.08, left + side - 0.08, top - 0.08)
    draw.box("Metal1", right - side + 0.08, bottom + 0.08, right - 0.08, top - 0.08)
    draw.label("Metal1", "VSS", left + 0.5, bottom + 0.5)


def bars(draw):
    left, _, right, _ = array_box()
    trunk_left = trunk_x("left", LEFT_TRUNKS[0]) - TRUNK_WIDTH / 2
    trunk_right = trunk_x("right", RIGHT_TRUNKS[0]) + TRUNK_WIDTH / 2
    for net in ("XP", "XN", "VCP", "VCN"):
        low, high = bar_y(net)
        draw.box("Metal3", trunk_left, low, trunk_right, high)
        for side in ("left", "right"):
            draw.vias(3, trunk_x(side, net), (low + high) / 2)
    for net in ("XP", "XN"):
        low, high = bar_y(net)
        draw.label("Metal3", net, (left + right) / 2, (low + high) / 2)


def emitter_resistors(draw):
    """Eight rsil units under the array, free ends up towards the trunks."""
    left, bottom, right, _ = array_box()
    width = len(RESISTOR_ORDER) * STRIPES * STRIPE_PITCH
    start = (left + right) / 2 - width / 2
    pads_top = bottom - 9.0
    _, ring_bottom, _, _ = ring_box()

    for index, net in enumerate(RESISTOR_ORDER):
        x = start + index * STRIPES * STRIPE_PITCH
        # Mirrored in y, so both free ends of the serial stripes face up
        draw.place("rsil", {
            "w": f"{STRIPE_WIDTH}u", "l": f"{STRIPE_LENGTH}u",
            "NumberOfSegments": STRIPES, "SegmentSpacing": f"{STRIPE_PITCH}u",
        }, x, pads_top, pya.DTrans.M0)
        net_end = x + STRIPE_WIDTH / 2
        ground_end = x + (STRIPES - 1) * STRIPE_PITCH + STRIPE_WIDTH / 2

        # Join the net end to its bar
        low, high = resistor_bar(net)
        draw.vias(1, net_end, pads_top + 0.2, count=3)
        draw.box("Metal2", net_end - 0.6, pads_top + 0.1, net_end + 0.6, high)
        draw.vias(2, net_end, (low + high) / 2, count=3)

        # Tie the ground end to the substrate ring
        draw.box("Metal1", ground_end - 0.6, pads_top + 0.07, ground_end + 0.6, ring_bottom + 0.5)

    # Run a ground rail over the stripe ends, in line with the ring's bottom strip
    draw.box("Metal1", start, ring_bottom + 0.08, start + width, ring_bottom + RING_WIDTH - 0.08)

    for net in ("INP", "INN"):
        low, high = resistor_bar(net)
        draw.box("Metal3", start, low, start + width, high)
        for side in ("left", "right"):
            draw.vias(3, trunk_x(side, net), (low + high) / 2)
        draw.label("Metal3", net, start + 1.0, (low + high) / 2)


def bypass_caps(draw):
    """Base bypass MIMs beside the array: VCP to VSS on the left, VCN to VCP on the right."""
    left, bottom, right, top = ring_box()
    y = bottom
    cap_left = left - 3.0 - CAP_SIDE - 0.6
    cap_right = right + 3.0 + 0.6
    draw.place("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, cap_left, y)
    draw.place("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, cap_right, y)
    trunk_left = trunk_x("left", LEFT_TRUNKS[0]) - TRUNK_WIDTH / 2
    trunk_right = trunk_x("right", RIGHT_TRUNKS[0]) + TRUNK_WIDTH / 2

    # Take VCP to the left top plate through a stack beside the plate
    low, high = bar_y("VCP")
    stack_x = cap_left + CAP_SIDE + 0.6 + 1.6
    draw.box("Metal3", stack_x, low, trunk_left, high)
    draw.stack("Metal3", "TopMetal1", stack_x, (low + high) / 2)
    draw.box("TopMetal1", cap_left + CAP_SIDE - 1.0, (low + high) / 2 - 0.82, stack_x + 0.82, (low + high) / 2 + 0.82)
    draw.label("Metal3", "VCP", stack_x, (low + high) / 2)

    # Tie the left bottom plate to the substrate ring
    ground_y = y + CAP_SIDE / 2
    draw.stack("Metal1", "Metal5", cap_left + CAP_SIDE + 1.2, ground_y)
    draw.box("Metal5", cap_left + CAP_SIDE + 0.5, ground_y - 0.51, cap_left + CAP_SIDE + 1.2, ground_y + 0.51)
    draw.box("Metal1", cap_left + CAP_SIDE + 0.7, ground_y - 0.5, left + 0.5, ground_y + 0.5)

    # Take VCP to the right bottom plate through a stack outside the MIM
    stack_x = cap_right - 1.6
    draw.box("Metal3", trunk_right, low, stack_x, high)
    draw.stack("Metal3", "Metal5", stack_x, (low + high) / 2)
    draw.box("Metal5", stack_x, (low + high) / 2 - 0.51, cap_right - 0.5, (low + high) / 2 + 0.51)

    # Take VCN to the right top plate
    low, high = bar_y("VCN")
    stack_x = cap_right - 3.5
    draw.box("Metal3", trunk_right, low, stack_x, high)
    draw.stack("Metal3", "TopMetal1", stack_x, (low + high) / 2)
    draw.box("TopMetal1", stack_x - 0.82, (low + high) / 2 - 0.82, cap_right + 1.0, (low + high) / 2 + 0.82)
    draw.label("Metal3", "VCN", stack_x, (low + high) / 2)


def quad(layout):
    cell = layout.create_cell("quad")
    draw = Drawing(layout, cell)

    print("quad: unit array")
    quad_array(draw)
    bars(draw)
    dummy_rail(draw)
    print("quad: substrate ring")
    substrate_ring(draw)
    print("quad: emitter resistors")
    emitter_resistors(draw)
    print("quad: bypass capacitors")
    bypass_caps(draw)
    return cell


# TIA: one row of modules on each side of a routing channel. Every net has
# one Metal3 track in the channel. The upper row drops Metal2 stubs onto the
# tracks and the lower row Metal4 stubs, so stubs of the two rows never meet.
TIA_OUTPUT = "build/layout/tia.gds"
LANE = 0.8
STUB = 0.4
MODULE_GAP = 2.5
ROW_GAP = 2.0
TRACK_WIDTH, TRACK_SPACE = 0.5, 0.5
POWER_WIDTH = 3.0
# Tracks of the matched core, in this order above the VDD track. The order
# reads the same with P and N exchanged and reversed, so both sides see the
# same neighbours, and each T track lies next to the X track it feeds back to.
TRACK_ORDER = ["VDD", "coll1p", "coll2p", "load1p", "TP", "XN", "XP", "TN", "load1n", "coll2n", "coll1n"]
# Extra space ahead of a track, to cut the coupling between the X and T nets
TRACK_GAPS = {"XN": 2.0, "XP": 1.5, "TN": 2.0}
POWER_TRACKS = ("VDD", "VSS")
PORTS = ("XP", "XN", "TP", "TN", "VXR", "IBT", "VDUM", "VDD", "VSS")


class Module:
    """A cell of devices whose pins all end on Metal2 at its lower edge."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.pins = []
        self.bottom = 0.0

    def pin(self, net, x, y_from):
        """Run a Metal2 stub from a via at y_from down to the lower edge."""
        self.pins.append((net, x))
        self.draw.box("Metal2", x - STUB / 2, self.bottom, x + STUB / 2, y_from + 0.2)

    def via1(self, x, y):
        self.draw.box("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.draw.vias(1, x, y, count=1)

    def bbox(self):
        box = self.cell.dbbox()
        return box.left - 0.5, self.bottom, box.right + 0.5, box.top


def mos_module(layout, name, model, width, length, fingers, drain, gate, source, body):
    """One multi-finger MOS: drains strapped above, sources below, gates by a
    poly bar with its contact at the right end, and a body tap underneath."""
    module = Module(layout, name)
    draw = module.draw
    finger = width / fingers
    pcell = draw.place("pmosHV" if model == "pmos" else "nmosHV",
                       {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers}, 0, 0)
    strips = sorted((shape.dbbox() for shape in pcell.shapes(layout.layer(8, 0)).each()), key=lambda box: box.left)
    polys = sorted((shape.dbbox() for shape in pcell.shapes(layout.layer(5, 0)).each()), key=lambda box: box.left)
    active_right = strips[-1].right + 0.07
    x_drain, x_source, x_body = -0.6, -0.6 - LANE, -0.6 - 2 * LANE
    module.bottom = -4.0

    # Strap drains above and sources below the active
    top = finger + 0.5
    for index, strip in enumerate(strips):
        if index % 2:
            draw.box("Metal1", strip.left, strip.top - 0.1, strip.right, top + 0.5)
        else:
            draw.box("Metal1", strip.left, -1.5, strip.right, strip.bottom + 0.1)
    drains = [s for i, s in enumerate(strips) if i % 2]
    draw.box("Metal1", x_drain - 0.3, top, max(s.right for s in drains), top + 0.5)
    draw.box("Metal1", x_source - 0.3, -1.5, strips[-1 if len(strips) % 2 else -2].right, -1.0)

    # Join the gates by a poly bar with one contact beyond the last strip
    x_gate = active_right + 0.5
    draw.box_raw((5, 0), polys[0].left, -0.58, x_gate + 0.2, -0.18)
    draw.box_raw((6, 0), x_gate - 0.08, -0.46, x_gate + 0.08, -0.30)
    draw.box("Metal1", x_gate - 0.2, -0.6, x_gate + 0.2, -0.16)

    # Tap the body under the sources
    tap_left = x_body - 0.5
    tap = "ntap1" if model == "pmos" else "ptap1"
    draw.place(tap, {"w": f"{active_right - tap_left:.2f}u", "l": "1u"}, tap_left, -3.0)
    if model == "pmos":
        draw.box_raw((31, 0), tap_left - 1.4, -3.4, x_gate + 0.6, finger + 0.62)
        # Tall fingers get a second tie up the left side, because no part of
        # the P+ active may lie more than 20 um from one
        if finger > 16:
            draw.place("ntap1", {"w": "1u", "l": f"{finger + 3.0:.2f}u"}, tap_left - 1.0, -3.0)
    elif finger > 16:
        # The same holds for the N+ active and the substrate tie. Beside
        # a long gate (the 20/20 um mirror units) a left tie alone leaves
        # the right of the active's top over 20 um away, so the tie also
        # closes over the top of the fingers, above the drain strap, and
        # reaches the lower tap up the left side
        draw.place("ptap1", {"w": "1u", "l": f"{top + 4.0:.2f}u"}, tap_left - 1.0, -3.0)
        draw.place("ptap1", {"w": f"{active_right - tap_left + 1.0:.2f}u", "l": "1u"}, tap_left - 1.0, top + 1.0)
        # Fill the Metal1 notch where the two ties meet
        draw.box("Metal1", tap_left - 0.92, top + 0.9, tap_left + 0.3, top + 1.97)

    module.via1(x_drain, top + 0.25)
    module.pin(drain, x_drain, top + 0.25)
    module.via1(x_source, -1.25)
    module.pin(source, x_source, -1.25)
    module.via1(x_body, -2.5)
    module.pin(body, x_body, -2.5)
    draw.vias(1, x_gate, -0.38, count=1)
    module.pin(gate, x_gate, -0.38)
    return module


def resistor_module(layout, name, width, length, ends, stripes=None):
    """An rppd, folded into an even number of stripes when it is long, so that
    both ends lie at the bottom. Each is one bent PCell rather than stripes in
    series, because ngspice fails to find the operating point once the long
    sense and bias resistors are split into series pieces."""
    module = Module(layout, name)
    draw = module.draw
    if stripes is None:
        stripes = max(2, 2 * math.ceil(length / 240.0)) if length >= 60.0 else 1
    bends = stripes - 1
    # Keep the two ends 0.8 um apart for their stubs
    space = max(0.18, round(0.8 - width, 2))
    # LVS reads each bend as 2 w + ps of length, so the stripes make up the rest
    stripe = round((length - bends * (2 * width + space)) / stripes / 0.01) * 0.01
    pcell = draw.place("rppd", {"w": f"{width}u", "l": f"{stripe:.3f}u", "b": bends, "ps": f"{space}u"}, 0, 0)
    module.bottom = -2.0

    # Land on the PCell's own end pads, which sit a few nm apart from stripe to stripe
    pads = sorted((shape.dbbox() for shape in pcell.shapes(layout.layer(8, 0)).each() if shape.dbbox().top <= 0), key=lambda box: box.left)
    first = pads[0].center().x
    draw.vias(1, first, pads[0].center().y, count=1)
    if bends:
        last = pads[-1].center().x
        draw.vias(1, last, pads[-1].center().y, count=1)
    else:
        # Bring the top end down beside the body on Metal1
        last = width + 0.6
        draw.box("Metal1", 0.02, stripe + 0.13, last + 0.2, stripe + 0.43)
        draw.box("Metal1", last - 0.2, -0.6, last + 0.2, stripe + 0.43)
        module.via1(last, -0.28)
    for net, x in zip(ends, (first, last)):
        module.pin(net, x, -0.28)
    return module


def hbt_module(layout, name, units):
    """npn13G2 units side by side, each with collector, base and emitter pins,
    over a substrate tap. A unit of None is a dummy with its base on VDUM."""
    module = Module(layout, name)
    draw = module.draw
    module.bottom = -6.0
    for index, nets in enumerate(units):
        x = index * PITCH_X
        draw.place("npn13G2", {"Nx": 1}, x, 0)

        collector, base, emitter = nets or ("VSS", "VDUM", "VSS")

        # Take the base out on the outer side of a dummy in the first
        # column, so that the two ends of the row mirror each other
        side = -1 if nets is None and index == 0 else 1
        x_collector, x_base = x - side * 1.6, x + side * 1.6
        draw.box("Metal1", x - side * 1.85, 1.01, x - side * 0.9, 1.25)
        module.via1(x_collector, 1.13)
        draw.box("Metal1", x + side * 0.9, -1.26, x + side * 1.85, -1.02)
        module.via1(x_base, -1.14)
        module.pin(base, x_base, -1.14)

        # Drop a dummy's collector and emitter onto the substrate tap
        if nets is None:
            draw.box("Metal2", x_collector - STUB / 2, -4.7, x_collector + STUB / 2, 1.33)
            module.via1(x_collector, -4.5)
            draw.box("Metal2", x - STUB / 2, -4.7, x + STUB / 2, -0.4)
            module.via1(x, -4.5)
            continue

        module.pin(collector, x_collector, 1.13)
        module.pin(emitter, x, -0.6)
    right = (len(units) - 1) * PITCH_X + 3.35
    draw.place("ptap1", {"w": f"{right + 2.0 + 3.35:.2f}u", "l": "1u"}, -3.35, -5.0)
    module.via1(right + 1.2, -4.5)
    module.pin("VSS", right + 1.2, -4.5)
    return module


def cap_module(layout, name, side, units, columns=None):
    """cmim units in a grid. Units of one net pair share a Metal5 bottom plate
    and TopMetal1 straps; every unit of the lowest row brings its own pins
    down otherwise. units is a list of (top, bottom) nets."""
    module = Module(layout, name)
    draw = module.draw
    columns = columns or len(units)
    rows = math.ceil(len(units) / columns)
    pitch = side + 2.0
    shared = len(set(units)) == 1
    module.bottom = -5.0
    for index in range(len(units)):
        row, column = divmod(index, columns)
        draw.place("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}, column * pitch, row * pitch)
    if shared:
        draw.box("Metal5", -0.6, -0.6, (columns - 1) * pitch + side + 0.6, (rows - 1) * pitch + side + 0.6)
        band = min(4.0, side / 2)
        for row in range(rows):
            y = row * pitch + side / 2
            draw.box("TopMetal1", side / 2, y - band / 2, (columns - 1) * pitch + side / 2, y + band / 2)
        for column in range(columns):
            x = column * pitch + side / 2
            draw.box("TopMetal1", x - band / 2, side / 2, x + band / 2, (rows - 1) * pitch + side / 2)
        pinned = [(0, units[0])]
    else:
        pinned = list(enumerate(units))
    for column, (top, bottom) in pinned:
        x = column * pitch
        x_bottom, x_top = x + min(1.0, side / 4), x + side - min(1.0, side / 4) - 0.3
        if side > 10:
            x_top = x + side - 3.0

        # Bottom plate by a Metal5 tab
        draw.box("Metal5", x_bottom - 0.55, -2.5, x_bottom + 0.55, 0)
        draw.stack("Metal2", "Metal5", x_bottom, -2.5, 2, 2)
        module.pin(bottom, x_bottom, -2.5)

        # Top plate by a TopMetal1 tab
        draw.box("TopMetal1", x_top - 0.82, -2.5, x_top + 0.82, 1.5)
        draw.stack("Metal2", "TopMetal1", x_top, -2.5)
        module.pin(top, x_top, -2.5)
    return module


class Channel:
    def __init__(self, draw):
        self.draw = draw
        self.stubs = {}

    def add(self, net, x, y, row):
        self.stubs.setdefault(net, []).append((x, y, row))

    def tracks(self):
        nets = [n for n in TRACK_ORDER if n in self.stubs] + sorted(n for n in self.stubs if n not in TRACK_ORDER and n != "VSS")
        nets.append("VSS")
        spans, y = {}, ROW_GAP
        for net in nets:
            width = POWER_WIDTH if net in POWER_TRACKS else TRACK_WIDTH
            y += TRACK_GAPS.get(net, 0.0)
            spans[net] = (y, y + width)
            y += width + TRACK_SPACE
        return spans, y + ROW_GAP - TRACK_SPACE

    def route(self, spans, height):
        """Draw the tracks and join each stub to its own track."""
        draw = self.draw
        for net, stubs in self.stubs.items():
            low, high = spans[net]
            middle = (low + high) / 2
            xs = [x for x, _, _ in stubs]
            draw.box("Metal3", min(xs) - 0.5, low, max(xs) + 0.5, high)
            if net in PORTS:
                draw.label("Metal3", net, min(xs), middle)
            # Stack the cuts along the wide supply tracks, so that neighbouring stubs keep their space
            cuts = [middle - 0.3, middle + 0.3] if net in POWER_TRACKS else [middle]
            for x, y, row in stubs:
                if row == "upper":
                    draw.box("Metal2", x - STUB / 2, low, x + STUB / 2, y)
                    for cut in cuts:
                        draw.vias(2, x, cut, count=1)
                else:
                    # Climb from the module's Metal2 to Metal4 just above the row
                    draw.box("Metal2", x - STUB / 2, y, x + STUB / 2, y + 0.8)
                    draw.box("Metal3", x - 0.25, y + 0.2, x + 0.25, y + 0.8)
                    draw.vias(2, x, y + 0.5, count=1)
                    draw.vias(3, x, y + 0.5, count=1)
                    draw.box("Metal4", x - STUB / 2, y + 0.2, x + STUB / 2, high)
                    for cut in cuts:
                        draw.vias(3, x, cut, count=1)


def twin(nets):
    """The N-side nets of a P-side device."""
    swap = {"XP": "XN", "XN": "XP", "TP": "TN", "TN": "TP"}
    out = []
    for net in nets:
        if net in swap:
            out.append(swap[net])
        elif net.endswith("p") and net not in ("gate", "clampbase"):
            out.append(net[:-1] + "n")
        else:
            out.append(net)
    return out


def group(layout, name, members):
    """Modules of one kind side by side, as one module."""
    module = Module(layout, name)
    module.bottom = members[0].bottom
    offset = 0.0
    for member in members:
        left, _, right, _ = member.bbox()
        module.cell.insert(pya.DCellInstArray(member.cell.cell_index(), pya.DTrans(pya.DVector(offset - left, 0))))
        module.pins += [(net, x + offset - left) for net, x in member.pins]
        offset += right - left + MODULE_GAP
    return module


def tia_modules(layout):
    """(upper row, lower row), each as (centre modules, [(left, right), ...]) from the axis outwards."""
    def mos(name, model, w, l, ng, d, g, s, b):
        return mos_module(layout, name, model, w, l, ng, d, g, s, b)

    def res(name, w, l, a, b, segments=None):
        return resistor_module(layout, name, w, l, (a, b), segments)

    def mos_pair(name, model, w, l, ng, d, g, s, b):
        return (mos(name + "p", model, w, l, ng, d, g, s, b),
                mos(name + "n", model, w, l, ng, *twin([d, g, s, b])))

    def res_pair(name, w, l, a, b):
        return res(name + "p", w, l, a, b), res(name + "n", w, l, *twin([a, b]))

    # Stage 1 and stage 2 units as p n n p n p p n, one centroid for both
    # sides and one end unit each, between two dummies
    order = "pnnpnppn"
    stage2 = hbt_module(layout, "tia_q6", [None] + [("coll2" + s, "load1" + s, "tail2") for s in order] + [None])
    stage1 = hbt_module(layout, "tia_q5", [None] + [("coll1" + s, "X" + s.upper(), "tail1") for s in order] + [None])

    # Rf as two serial halves per side, ABBA; Cf as two parallel units per side, ABBA
    halves = [("TP", "rfmidp"), ("TN", "rfmidn"), ("rfmidn", "XP"), ("rfmidp", "XN")]
    rf = group(layout, "tia_rf", [resistor_module(layout, f"tia_rf{index}", 2.0, 47.8, ends) for index, ends in enumerate(halves)])
    cf = cap_module(layout, "tia_cf", 5.37, [("XN", "TP"), ("XP", "TN"), ("XP", "TN"), ("XN", "TP")])

    sense = {}
    for side in "pn":
        chain = [f"T{side.upper()}", f"sense{side}1", f"sense{side}2", f"offsense{side}", f"sense{side}4", "VSS"]
        # The output end of the divider faces the axis
        sense[side] = group(layout, f"tia_sense{side}",
                            [resistor_module(layout, f"tia_sense{side}{index}", 6.0, 231, chain[index:index + 2]) for index in reversed(range(5))])

    def units(name, model, w, l, ng, count, d, g, s, b):
        return group(layout, name, [mos_module(layout, f"{name}{index}", model, w, l, ng, d, g, s, b) for index in range(count)])

    upper_pairs = [
        (rf, cf),
        mos_pair("tia_ms", "pmos", 400, 0.45, 40, "XP", "gate", "sourcep", "sourcep"),
        (mos("tia_mtp", "pmos", 200, 0.45, 20, "XP", "trimgate", "trimsp", "trimsp"),
         mos("tia_mtn", "pmos", 200, 0.45, 20, "XN", "trimfilter", "trimsn", "trimsn")),
        mos_pair("tia_mc2", "nmos", 80, 0.45, 8, "TP", "VDD", "coll2p", "VSS"),
        res_pair("tia_r2", 4, 12, "VDD", "TP"),
        (hbt_module(layout, "tia_qc1", [("XP", "clampbase", "XN")] * 2),
         hbt_module(layout, "tia_qc2", [("XN", "clampbase", "XP")] * 2)),
        mos_pair("tia_mlim", "pmos", 100, 0.45, 10, "VSS", "limitgate", "XP", "VDD"),
        (res("tia_rcp", 0.5, 384, "XP", "sense"), res("tia_rcn", 0.5, 384, "XN", "sense")),
        (res("tia_rdp", 0.5, 242, "XP", "clampref"), res("tia_rdn", 0.5, 242, "XN", "clampref")),
        (cap_module(layout, "tia_ccp", 14, [("load1p", "TP")]), cap_module(layout, "tia_ccn", 14, [("load1n", "TN")])),
        mos_pair("tia_mc1", "nmos", 20, 0.45, 2, "load1p", "VDD", "coll1p", "VSS"),
        res_pair("tia_r1", 1, 12.8, "VDD", "load1p"),
        res_pair("tia_rs", 10, 11, "VDD", "sourcep"),
        (res("tia_rtp", 2, 2, "trimtail", "trimsp"), res("tia_rtn", 2, 2, "trimtail", "trimsn")),
        (sense["p"], sense["n"]),
        (cap_module(layout, "tia_csensep", 26, [("offsensep", "VSS")]), cap_module(layout, "tia_csensen", 26, [("offsensen", "VSS")])),
        (res("tia_rodegp", 2, 923, "otatail", "otasourcep"), res("tia_rodegn", 2, 923, "otatail", "otasourcen")),
        (units("tia_moip", "pmos", 40, 10, 1, 4, "otaout", "offsensep", "otasourcep", "otasourcep"),
         units("tia_moin", "pmos", 40, 10, 1, 4, "otadiode", "offsensen", "otasourcen", "otasourcen")),
        (res("tia_rold", 2, 462, "mirrord", "VSS"), res("tia_rolo", 2, 462, "mirroro", "VSS")),
        (mos("tia_mo7", "nmos", 4, 2, 1, "trim", "otaout", "VSS", "VSS"), None),
        (mos("tia_mstartsense", "nmos", 2, 1, 1, "startpull", "sense", "VSS", "VSS"),
         mos("tia_mstartpull", "nmos", 2, 10, 1, "gate", "startpull", "VSS", "VSS")),
        (mos("tia_mstartlift", "pmos", 0.8, 1, 1, "startpull", "pbias", "VDD", "VDD"), None),
        (cap_module(layout, "tia_ctf", 58, [("trimfilter", "VDD")]), cap_module(layout, "tia_ctl", 73, [("trimlow", "VDD")])),
    ]

    lower_pairs = [
        (mos("tia_mtail1", "nmos", 100, 2, 10, "tail1", "IBT", "VSS", "VSS"),
         mos("tia_mtail2", "nmos", 400, 2, 40, "tail2", "IBT", "VSS", "VSS")),
        (mos("tia_mref", "nmos", 20, 2, 2, "IBT", "IBT", "VSS", "VSS"),
         mos("tia_mpref", "nmos", 20, 2, 2, "pbias", "IBT", "VSS", "VSS")),
        (mos("tia_mpbias", "pmos", 80, 1, 8, "pbias", "pbias", "VDD", "VDD"),
         mos("tia_mtrimtail", "pmos", 448, 1, 32, "trimtail", "pbias", "VDD", "VDD")),
        (mos("tia_mtr", "pmos", 10, 0.45, 1, "trimref", "trimref", "replica", "replica"),
         mos("tia_mtrs", "nmos", 1.4, 1, 1, "trimref", "IBT", "VSS", "VSS")),
        (res("tia_rtr", 1, 84, "VDD", "replica"), res("tia_rtf", 0.5, 192, "trimref", "trimfilter")),
        (res("tia_rtl", 1, 76, "trim", "trimlow"), res("tia_rz", 1, 75, "millermid", "trim")),
        (res("tia_rtg", 2, 0.5, "trimlow", "trimgate"), res("tia_rcg", 0.5, 19, "sense", "sensegate")),
        (mos("tia_mm1", "nmos", 8, 4, 1, "cmfbdiode", "sensegate", "cms1", "VSS"),
         mos("tia_mm2", "nmos", 8, 4, 1, "gate", "VXR", "cms2", "VSS")),
        (mos("tia_mm3", "nmos", 4, 20, 1, "cms1", "IBT", "VSS", "VSS"),
         mos("tia_mm4", "nmos", 4, 20, 1, "cms2", "IBT", "VSS", "VSS")),
        (mos("tia_mm5", "pmos", 4, 12.8, 1, "cmfbdiode", "cmfbdiode", "VDD", "VDD"),
         mos("tia_mm6", "pmos", 4, 12.8, 1, "gate", "cmfbdiode", "VDD", "VDD")),
        (res("tia_rdm", 0.5, 1154, "cms1", "cms2"), cap_module(layout, "tia_ccl", 25, [("clampbase", "VSS")])),
        (hbt_module(layout, "tia_qcr", [("clampbase", "clampbase", "clampref")]),
         mos("tia_mcr", "pmos", 16.4, 4, 1, "clampbase", "pbias", "VDD", "VDD")),
        (mos("tia_mcs", "nmos", 2.75, 4, 1, "clampref", "IBT", "VSS", "VSS"),
         mos("tia_mlimref", "pmos", 1, 0.45, 1, "limitref", "limitref", "VXR", "VDD")),
        (mos("tia_mlimsink", "nmos", 1, 5, 1, "limitref", "IBT", "VSS", "VSS"),
         mos("tia_mlimlift", "pmos", 0.8, 1, 1, "limitgate", "pbias", "VDD", "VDD")),
        (res("tia_rlimit", 0.5, 577, "limitgate", "limitref"),
         mos("tia_mo8", "pmos", 16, 1, 2, "trim", "pbias", "VDD", "VDD")),
        (mos("tia_motail", "pmos", 8, 1, 1, "otatail", "pbias", "VDD", "VDD"),
         mos("tia_mstart", "pmos", 4, 1, 1, "VSS", "sense", "gate", "gate")),
        (units("tia_mold", "nmos", 20, 20, 1, 8, "otadiode", "otadiode", "mirrord", "VSS"),
         units("tia_molo", "nmos", 20, 20, 1, 8, "otaout", "otadiode", "mirroro", "VSS")),
        (cap_module(layout, "tia_cint", 60, [("otaout", "millermid")] * 18, 6),
         cap_module(layout, "tia_cg", 57.5, [("gate", "VDD")] * 4, 2)),
    ]
    return ([stage2], upper_pairs), ([stage1], lower_pairs)


def place_row(cell, channel, row, centre, pairs, edge):
    """Place a row's modules from the axis outwards, the right one of each
    pair mirrored, and hand their pins to the channel."""
    flip = row == "lower"

    def put(module, left, mirrored):
        x0, y0, x1, y1 = module.bbox()
        if mirrored:
            dx = left + x1
            trans = pya.DTrans(pya.DTrans.R180 if flip else pya.DTrans.M90, pya.DVector(dx, edge + y0 if flip else edge - y0))
        else:
            dx = left - x0
            trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(dx, edge + y0 if flip else edge - y0))
        cell.insert(pya.DCellInstArray(module.cell.cell_index(), trans))
        for net, x in module.pins:
            point = trans * pya.DPoint(x, module.bottom)
            channel.add(net, point.x, point.y, row)
        return x1 - x0

    width = sum(m.bbox()[2] - m.bbox()[0] for m in centre) + MODULE_GAP * (len(centre) - 1)
    left = -width / 2
    for module in centre:
        left += put(module, left, False) + MODULE_GAP
    reach = width / 2 + MODULE_GAP
    for pair in pairs:
        left_module, right_module = pair
        slot = max(m.bbox()[2] - m.bbox()[0] for m in pair if m is not None)
        if left_module is not None:
            x0, _, x1, _ = left_module.bbox()
            put(left_module, -reach - (x1 - x0), False)
        if right_module is not None:
            put(right_module, reach, True)
        reach += slot + MODULE_GAP
    return reach


def tia(layout):
    cell = layout.create_cell("tia")
    draw = Drawing(layout, cell)
    channel = Channel(draw)

    print("tia: modules")
    upper, lower = tia_modules(layout)

    # Collect the stubs first, then size the channel, then place for real
    probe = layout.create_cell("tia_probe")
    place_row(probe, channel, "upper", *upper, 0.0)
    place_row(probe, channel, "lower", *lower, 0.0)
    spans, height = channel.tracks()
    layout.delete_cell(probe.cell_index())
    channel.stubs = {}

    print(f"tia: channel of {len(spans)} tracks, {height:.1f} um")
    reach_upper = place_row(cell, channel, "upper", *upper, height)
    reach_lower = place_row(cell, channel, "lower", *lower, 0.0)
    channel.route(spans, height)
    print(f"tia: rows reach {reach_upper:.1f} and {reach_lower:.1f} um from the axis")
    return cell

def main():
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = quad(layout)
    layout.write(OUTPUT)
    print(f"quad: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um, written to {OUTPUT}")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = tia(layout)
    layout.write(TIA_OUTPUT)
    print(f"tia: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um, written to {TIA_OUTPUT}")


main()
