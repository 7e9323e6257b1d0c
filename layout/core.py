# KULTA matched core layout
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


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.labels = {name: layout.layer(*number) for name, number in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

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

    # Place the units, wire the live ones and short the dummies
    for row in range(LIVE_ROWS + 2):
        for column in range(LIVE_COLUMNS + 2):
            x, y = unit_origin(row, column)
            draw.place("npn13G2", {"Nx": 1}, x, y)
            live = 0 < row <= LIVE_ROWS and 0 < column <= LIVE_COLUMNS
            if live:
                unit_routes(draw, row, column, x, y)
            else:
                dummy_short(draw, row, column, x, y)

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


def dummy_short(draw, row, column, x, y):
    """Join collector, base and emitter and run Metal1 out to the substrate ring."""
    draw.box("Metal1", x - 0.3, y - 1.26, x + 0.3, y + 1.25)
    reach = RING_GAP + 0.5
    if row == 0:
        draw.box("Metal1", x - 0.3, y - 1.26, x + 0.3, y + UNIT_BOTTOM - reach)
    elif row == LIVE_ROWS + 1:
        draw.box("Metal1", x - 0.3, y + 1.25, x + 0.3, y + UNIT_BOTTOM + PITCH_Y + reach)
    elif column == 0:
        draw.box("Metal1", x + UNIT_LEFT - reach, y - 0.2, x, y + 0.2)
    else:
        draw.box("Metal1", x, y - 0.2, x - UNIT_LEFT + reach, y + 0.2)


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
    print("quad: substrate ring")
    substrate_ring(draw)
    print("quad: emitter resistors")
    emitter_resistors(draw)
    print("quad: bypass capacitors")
    bypass_caps(draw)
    return cell


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = quad(layout)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)

    layout.write(OUTPUT)
    print(f"quad: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um, written to {OUTPUT}")


main()
