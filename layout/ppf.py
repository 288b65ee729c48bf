import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import units  # noqa: E402

output = globals().get("output", "build/gds/ppf.gds")

# units in each arm's fixed capacitor, set so that the extracted filter balances mid-bank
FIXED_UNITS = 43

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ppf")

POLY, CONT = layout.layer(5, 0), layout.layer(6, 0)
METAL1, VIA1, METAL2 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0)
VIA2, METAL3 = layout.layer(29, 0), layout.layer(30, 0)
VIA3, METAL4 = layout.layer(49, 0), layout.layer(50, 0)
VIA4, METAL5 = layout.layer(66, 0), layout.layer(67, 0)
TOPVIA1, TOPMETAL1 = layout.layer(125, 0), layout.layer(126, 0)
PIN1, PIN2, PIN3 = layout.layer(8, 2), layout.layer(10, 2), layout.layer(30, 2)
PIN5, PIN_TOP = layout.layer(67, 2), layout.layer(126, 2)

# kit sheet and via resistances in ohm, typical, from the kit's extraction rules
SHEET = {"metal5": 0.088, "topmetal1": 0.018}
TOPVIA1_CUT = 2.2
ARM_LIMIT = 0.3


nm = units.nm


def device(name, **parameters):
    return units.device(layout, name, **parameters)


class Frame(units.Frame):
    def __init__(self, trans=db.Trans(), cell=top):
        super().__init__(trans, cell)

    def stack(self, low, high, x1, y1, x2, y2):
        # via cuts from metal low to metal high (6 is topmetal1) with pads between
        cuts = [VIA1, VIA2, VIA3, VIA4]
        pads = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
        for level in range(low, high):
            if level < 5:
                self.cuts(cuts[level - 1], x1, y1, x2, y2)
            else:
                self.topvias(x1, y1, x2, y2)
            if level > low:
                self.box(pads[level - 1], x1, y1, x2, y2)
        self.box(pads[low - 1], x1, y1, x2, y2)
        self.box(pads[high - 1], x1, y1, x2, y2)


# arm array: 4 columns on the unit pitch, dummy rows at both ends, two bank blocks of 4 rows about an odd
# number of fixed rows. the top plates form the arm node, fed along the left side from the resistor; the
# fixed units' bottom plates are bridged into a sheet that leaves along the right side.
PITCH = units.CAP_PITCH
PLATE = 0.82
RING = 1.41
COLUMNS = 4
HALF = "half"

# the fixed capacitor takes whole rows, an odd number so that the centre row is one of them, less up to two
# holes in the centre row
FIXED_ROW_COUNT = -(-FIXED_UNITS // COLUMNS) | 1
HOLE_COUNT = COLUMNS * FIXED_ROW_COUNT - FIXED_UNITS
if FIXED_UNITS < 1 or HOLE_COUNT > 2:
    raise ValueError(f"FIXED_UNITS {FIXED_UNITS}: the fixed rows hold 4 units each, an odd number of rows, "
                     "less at most two holes")
ROWS = FIXED_ROW_COUNT + 10
CENTRE = ROWS // 2
FIXED_ROWS = range(5, ROWS - 5)
UPPER_ROWS = range(ROWS - 5, ROWS - 1)
BANK_ROWS = [*range(1, 5), *UPPER_ROWS]
DUMMY_ROWS = (0, ROWS - 1)

# bank units of the upper block, top row first; the lower block holds each unit's image through the arm's
# centre, where bit 0 takes the place of the half step
UPPER_BLOCK = [[4, 3, 4, 2], [3, 4, 1, 4], [4, 2, 4, 3], [4, 3, 4, HALF]]

# units left out of the fixed capacitor, each the other's image. a single hole sits left of the centre, and
# the arm's image in the other lane carries it right of the centre, so each pair keeps its centroid
HOLES = [(1, CENTRE), (2, CENTRE)][:HOLE_COUNT]


def column_x(column):
    return column * PITCH


def row_y(row):
    return (row - CENTRE) * PITCH


def bank_value(column, row):
    if row in UPPER_ROWS:
        return UPPER_BLOCK[ROWS - 2 - row][column]
    value = UPPER_BLOCK[row - 1][COLUMNS - 1 - column]
    return 0 if value == HALF else value


# left side: arm node bus, joined to column 0 in every core row, and the resistor at the centre row
MESH_BUS = (-6.39, -1.45)
MESH_SPAN = (row_y(1) - PLATE, row_y(ROWS - 2) + PLATE)
RESISTOR_X = MESH_BUS[0] - 0.835
BUS_A_EDGE = RESISTOR_X - 0.835

# right side: bottom plate sheet, topvia1 up to the bus that takes the arm's bottom net
FACE = (column_x(COLUMNS) - PLATE, 16.5)
SHEET_SPAN = (row_y(FIXED_ROWS[0]) - RING, row_y(FIXED_ROWS[-1]) + RING)
HALF_PARTNER = (COLUMNS, UPPER_ROWS[0])

# bank switch nodes leave on metal3 tracks under the array, one per bit, each from metal4 stubs
TRACK_X = {3: 1.0, 4: 3.0, 2: 5.15, 1: 7.78, 0: 9.9, HALF: 11.0}
LANES = [-1.05, -0.45, 0.15, 0.75]
TRACK_WIDTH = 0.3

# switch zones beyond the dummy rows, the lower one a mirror image: substrate tie, switches of bits 3 to 0,
# the five gate lines, the bit 4 switch, a second tie, and in the upper zone the bias resistors
DUMMY_Y = row_y(DUMMY_ROWS[1])
ZONE = {"tie": DUMMY_Y + 2.12, "row1": DUMMY_Y + 3.52, "row2": DUMMY_Y + 9.72, "tie2": DUMMY_Y + 12.32}
GATE_LINE = [DUMMY_Y + 6.62 + 0.5 * bit for bit in range(5)]
ROW1 = [(3, -1.2), (2, 3.98), (1, 7.12), (0, 9.24)]
ROW2 = [(4, -1.2)]
BIAS_Y = [DUMMY_Y + 14.52 + 1.6 * index for index in range(6)]
BIAS_ORDER = [4, 3, 2, 1, 0, HALF]
BIAS_LENGTH = 50.0
UPPER_END = BIAS_Y[-1] + 1.0

switch_half = {bit: device("nmos", w=f"{2 ** (bit + 1)}u", l="0.13u", ng=2 ** bit) for bit in range(1, 5)}
switch_half[0] = device("nmos", w="4u", l="0.13u", ng=2)
bias = device("rppd", w="0.5u", l=f"{BIAS_LENGTH:g}u")
feed = device("rppd", w="0.5u", l="20u")
zone_tie = device("ptap1", w="11.8u", l="0.78u")
cap = units.capacitor(layout)
resistor = units.resistor(layout)


def unit_at(frame, column, row):
    frame.place(cap, column_x(column), row_y(row))


def plate(frame, column, row):
    x, y = column_x(column), row_y(row)
    frame.box(TOPMETAL1, x - PLATE, y - PLATE, x + PLATE, y + PLATE)
    frame.box(METAL5, x - RING, y - RING, x + RING, y + RING)


def draw_array(frame):
    holes = set(HOLES)
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (column, row) in holes:
                plate(frame, column, row)
            else:
                unit_at(frame, column, row)
    unit_at(frame, *HALF_PARTNER)

    # arm node: rows bridged on topmetal1 and joined at the left bus
    frame.box(TOPMETAL1, MESH_BUS[0], MESH_SPAN[0], MESH_BUS[1], MESH_SPAN[1])
    for row in range(1, ROWS - 1):
        y = row_y(row)
        frame.box(TOPMETAL1, MESH_BUS[1] - 0.01, y - PLATE, column_x(COLUMNS - 1), y + PLATE)

    # dummy rows, each shorted across its plates at the left end and left floating
    for row in DUMMY_ROWS:
        y = row_y(row)
        frame.box(TOPMETAL1, MESH_BUS[0], y - PLATE, column_x(COLUMNS - 1) + PLATE, y + PLATE)
        frame.box(METAL5, MESH_BUS[0], y - RING, column_x(COLUMNS - 1) + RING, y + RING)
        frame.topvias(MESH_BUS[0], y - PLATE, -2.2, y + PLATE)

    # fixed units: bottom plates bridged along each row in the ring bands, outside the topmetal1 bridges,
    # so that each unit carries the same topmetal1 over its own ring as a bank unit
    for row in FIXED_ROWS:
        y = row_y(row)
        for low, high in ((y - RING, y - PLATE), (y + PLATE, y + RING)):
            frame.box(METAL5, 0, low, FACE[1], high)
    frame.box(METAL5, column_x(COLUMNS - 1) + RING - 0.01, SHEET_SPAN[0], FACE[1], SHEET_SPAN[1])
    face_cuts = frame.topvias(FACE[0], SHEET_SPAN[0], FACE[1], SHEET_SPAN[1])

    # half step: its partner's bottom plate joins the bank unit beside it
    column, row = HALF_PARTNER
    y = row_y(row)
    for low, high in ((y - RING, y - PLATE), (y + PLATE, y + RING)):
        frame.box(METAL5, column_x(column - 1), low, column_x(column), high)

    # bank units down to their tracks
    for row in BANK_ROWS:
        y = row_y(row)
        for column in range(COLUMNS):
            value = bank_value(column, row)
            x, lane, track = column_x(column), y + LANES[column], TRACK_X[value]
            via = x + 1.11 if track > x else x - 1.11
            frame.via(VIA4, via, lane)
            low, high = min(via, track) - 0.15, max(via, track) + 0.15
            if high - low < 0.6:
                low, high = (low, low + 0.6) if track > x else (high - 0.6, high)
            frame.box(METAL4, low, lane - 0.14, high, lane + 0.14)
            frame.via(VIA3, track, lane)
    return face_cuts


def track_span(value):
    """Lowest and highest y of a bit's track: from its switch in the lower zone to its bias resistor."""
    low = -(ZONE["row2"] + 1.5 + 0.2) if value == 4 else -(ZONE["row1"] + 0.5 + 0.2)
    if value == HALF:
        low = row_y(UPPER_ROWS[0]) + LANES[COLUMNS - 1] - 0.2
    return low, BIAS_Y[BIAS_ORDER.index(value)] + 0.4


def draw_tracks(frame):
    for value, x in TRACK_X.items():
        low, high = track_span(value)
        frame.box(METAL3, x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)


def draw_switches(frame, trunk, arm_x, bits):
    """One zone's switches in frame, which is the upper zone as drawn or mirrored in y. trunk gives the
    gate line and vss trunk x in this frame, arm_x the arm's offset from it."""

    def switch(bit, x, y, gate_below):
        fingers = 2 ** bit if bit else 2
        cell = switch_half[bit]
        frame.place(cell, x, y)
        bar = (y - 0.48, y - 0.18) if gate_below else (y + 2.18, y + 2.48)
        frame.box(POLY, x + 0.25, bar[0], x + 0.51 * (fingers - 1) + 0.56, bar[1])
        middle = sum(bar) / 2
        for finger in range(fingers):
            frame.contact(x + 0.405 + 0.51 * finger, middle)
        frame.box(METAL1, x + 0.275, middle - 0.08, x + 0.51 * (fingers - 1) + 0.535, middle + 0.08)

        # gate up or down to its line
        line = GATE_LINE[bit]
        reach = x + 0.405
        frame.box(METAL1, reach - 0.105, min(middle, line) - 0.145, reach + 0.105, max(middle, line) + 0.145)
        frame.via1(reach, line)

        # drains on the strap low in the device, sources on the strap high in it (mirrored for row 2)
        drain_y, source_y = (y + 1.5, y + 0.5) if gate_below else (y + 0.5, y + 1.5)
        for strip in range(fingers + 1):
            centre = x + 0.15 + 0.51 * strip
            frame.via1(centre, drain_y if strip % 2 else source_y)
        last = x + 0.15 + 0.51 * (fingers - 1)
        frame.box(METAL2, x + 0.46, drain_y - 0.14, max(last + 0.2, x + 1.06), drain_y + 0.14)
        frame.via(VIA2, TRACK_X[bit], drain_y)
        return source_y

    # row 1: bits 3 to 0 with the gates up, row 2: bit 4 with the gate down; one source strap a row
    # reaches the bus of the arm's bottom net
    sources = [switch(bit, x, ZONE["row1"], False) for bit, x in ROW1 if bit in bits]
    sources.append(switch(4, ROW2[0][1], ZONE["row2"], True))
    for source_y in sorted(set(sources)):
        frame.box(METAL2, ROW1[0][1] - 0.05, source_y - 0.14, FACE[1] - 0.2, source_y + 0.14)
        frame.stack(2, 6, FACE[0] + 0.2, source_y - 0.4, FACE[1] - 0.2, source_y + 0.4)

    # substrate ties on vss, below row 1 and above row 2
    for y in (ZONE["tie"], ZONE["tie2"]):
        frame.place(zone_tie, ROW1[0][1], y)
        frame.box(METAL2, ROW1[0][1] + 0.1, y + 0.25, ROW1[0][1] + 11.7, y + 0.53)
        frame.cuts(VIA1, ROW1[0][1] + 0.1, y + 0.25, ROW1[0][1] + 11.7, y + 0.53)
        frame.box(METAL2, trunk["vss"] - arm_x - 0.2, y + 0.25, ROW1[0][1] + 0.2, y + 0.53)
        frame.via(VIA2, trunk["vss"] - arm_x, y + 0.39)

    # gate lines to the trunk
    for bit in range(5):
        line = GATE_LINE[bit]
        x = trunk[bit] - arm_x
        frame.box(METAL2, min(x, ROW1[0][1]) - 0.2, line - 0.14, max(x + 0.2, ROW1[-1][1] + 1.4), line + 0.14)
        frame.via(VIA2, x, line)


def draw_bias(frame, outward):
    """Bias resistors of the five switch nodes and the half step, from each track to vcm outward."""
    near = 11.6 if outward < 0 else -1.6
    for value, y in zip(BIAS_ORDER, BIAS_Y):
        if outward < 0:
            frame.place(bias, near, y - 0.25, 1)
            pad, far = near + 0.28, near - BIAS_LENGTH - 0.28
        else:
            frame.place(bias, near, y + 0.25, 3)
            pad, far = near - 0.28, near + BIAS_LENGTH + 0.28
        frame.via1(pad, y)
        track = TRACK_X[value]
        frame.box(METAL2, min(pad, track) - 0.15, y - 0.14, max(pad, track) + 0.15, y + 0.14)
        frame.via(VIA2, track, y)
        frame.via1(far, y)
        frame.box(METAL2, far - 0.35, y - 0.14, far + 0.35, y + 0.14)
        frame.via(VIA2, far, y)
    far = near - BIAS_LENGTH - 0.28 if outward < 0 else near + BIAS_LENGTH + 0.28
    frame.box(METAL3, far - 0.2, BIAS_Y[0] - 0.3, far + 0.2, BIAS_Y[-1] + 0.3)
    return far


def draw_arm(frame, name, outward, trunk, arm_x):
    """One arm in frame, centred on its array. Returns the number of topvia1 cuts on its face."""
    face_cuts = draw_array(frame)
    frame.place(resistor, RESISTOR_X, 0, 3)
    frame.label(name, (MESH_BUS[0] + MESH_BUS[1]) / 2, 0, PIN_TOP)
    draw_tracks(frame)
    upper = Frame(frame.trans, frame.cell)
    lower = Frame(frame.trans * db.Trans(0, True, 0, 0), frame.cell)
    draw_switches(upper, trunk, arm_x, {3, 2, 1})
    draw_switches(lower, trunk, arm_x, {3, 2, 1, 0})
    far = draw_bias(frame, outward)
    vcm = outward * VCM_X - arm_x
    middle = (BIAS_Y[0] + BIAS_Y[-1]) / 2
    frame.box(METAL3, min(far, vcm) - 0.2, middle - 0.2, max(far, vcm) + 0.2, middle + 0.2)
    return face_cuts


# block floorplan: an upper lane holds i_p and q_n, the lower lane is its image through the centre and holds
# i_n and q_p, so the i pair and the q pair share one centroid. each lane reads, from the left, the input
# bus, a resistor and its array, the mid bus, a resistor and its array, the other input bus.
LANE_Y = ZONE["tie2"] + 1.6
ARM_X = (-22.32, 18.08)
MID_BUS = (ARM_X[0] + FACE[0], ARM_X[1] + BUS_A_EDGE)
INPUT_WIDTH = 10.0
INPUT_BUS = (ARM_X[0] + BUS_A_EDGE - INPUT_WIDTH, ARM_X[0] + BUS_A_EDGE)
TRUNK = {4: -3.0, 3: -1.8, 2: -0.6, 1: 0.6, 0: 1.8, "vss": 3.0}
BLOCK_TOP = LANE_Y + UPPER_END + 1.0
COUPLING = 63.0
COUPLING_X = INPUT_BUS[1] - 5.5 - COUPLING
VCM_X = 64.0
RECESS = 6.0
STUB = (5.0, 1.98)


def draw_lane(frame, names, trunk, mid_top):
    results = []
    for (name, outward), x in zip(names, ARM_X):
        results.append(draw_arm(frame.moved(x, LANE_Y), name, outward, trunk, x))

    # buses of this lane's half of the block. the bus that feeds a resistor stands back from the arm node
    # bus beside it and reaches the resistor on a stub, since a bus alongside couples about 6 ff across
    # the resistor, which turns q from i by 1.2 degrees
    left, right = INPUT_BUS[1] - RECESS, MID_BUS[1] - RECESS
    frame.box(TOPMETAL1, INPUT_BUS[0] - RECESS, 0, left, BLOCK_TOP)
    frame.box(TOPMETAL1, MID_BUS[0], 0, right, mid_top)
    frame.box(TOPMETAL1, -INPUT_BUS[1], 0, -INPUT_BUS[0], BLOCK_TOP)
    for start, end in ((left, INPUT_BUS[1]), (right, MID_BUS[1])):
        frame.box(TOPMETAL1, start, LANE_Y - STUB[0], end - 2.0, LANE_Y + STUB[0])
        frame.box(TOPMETAL1, end - 2.0, LANE_Y - STUB[1], end, LANE_Y + STUB[1])
    return results


# strip above the upper lane: mid capacitor, its feed, the trim inputs and gate line drivers
STRIP = BLOCK_TOP + 0.4
MID_CAP = 26.0
MID_CAP_Y = STRIP + 1.0
VCM_TOP = MID_CAP_Y + MID_CAP + 2.6
INVERTER_X = 19.0
TIE_Y = STRIP + 1.0
NMOS_Y = TIE_Y + 1.4
PMOS_Y = NMOS_Y + 2.6
FLAG_Y = NMOS_Y + 1.8
VDD_Y = PMOS_Y + 2.7
GATE_LINE_TOP = [VDD_Y + 2.2 + 0.6 * index for index in range(5)]
TRUNK_TOP = GATE_LINE_TOP[-1] + 0.5

upper_lane = Frame()
lower_lane = Frame(db.Trans(2, False, 0, 0))
upper = draw_lane(upper_lane, [("i_p", -1), ("q_n", 1)], TRUNK, MID_CAP_Y + 2.0)
lower = draw_lane(lower_lane, [("i_n", -1), ("q_p", 1)], {key: -value for key, value in TRUNK.items()}, BLOCK_TOP)

core = Frame()

# trunk of the gate lines and vss
for key, x in TRUNK.items():
    core.box(METAL3, x - 0.2, -BLOCK_TOP, x + 0.2, TRUNK_TOP)
core.label("vss", TRUNK["vss"], 0, PIN3)


def draw_side(frame, name):
    """Input coupling capacitor and its dc feed on the left side in frame."""
    frame.place(device("cmim", w=f"{COUPLING:g}u", l=f"{COUPLING:g}u"), COUPLING_X, -COUPLING / 2)
    frame.label(name, COUPLING_X + 1.0, 0, PIN5)

    # feed from the input bus above the capacitor to the vcm vertical
    x, y = INPUT_BUS[1] - RECESS - 5.0, COUPLING / 2 + 1.5
    frame.stack(1, 6, x - 0.82, y, x + 0.82, y + 1.64)
    frame.box(METAL1, x - 0.23, y + 1.5, x + 0.23, y + 1.9)
    frame.place(feed, x - 0.25, y + 2.0)
    frame.via1(x, y + 22.28)
    frame.box(METAL2, -VCM_X - 0.2, y + 22.14, x + 0.15, y + 22.42)
    frame.via(VIA2, -VCM_X, y + 22.28)


draw_side(Frame(), "in_p")
draw_side(Frame(db.Trans(2, False, 0, 0)), "in_n")

# vcm: a vertical on each side joined above the mid capacitor
for x in (-VCM_X, VCM_X):
    core.box(METAL3, x - 0.2, -BLOCK_TOP, x + 0.2, VCM_TOP + 0.3)
    core.cuts(VIA3, x - 0.2, VCM_TOP - 0.3, x + 0.2, VCM_TOP + 0.3)
core.box(METAL4, -VCM_X - 0.2, VCM_TOP - 0.3, VCM_X + 0.2, VCM_TOP + 0.3)
core.label("vcm", 0, VCM_TOP, layout.layer(50, 2))

# mid capacitor, bottom plate to the vss trunk
core.place(device("cmim", w=f"{MID_CAP:g}u", l=f"{MID_CAP:g}u"), -MID_CAP / 2, MID_CAP_Y)
x = TRUNK["vss"]
core.box(METAL4, x - 0.3, MID_CAP_Y - 0.6, x + 0.3, MID_CAP_Y - 0.05)
core.via(VIA4, x, MID_CAP_Y - 0.32)
core.via(VIA3, x, MID_CAP_Y - 0.32)

# mid feed beside it, its mid end lifted to topmetal1 and strapped to the capacitor's top plate
x, y = -MID_CAP / 2 - 3.0, MID_CAP_Y + 0.4
core.place(feed, x - 0.25, y + 2.0)
core.stack(1, 6, x - 0.82, y, x + 0.82, y + 1.64)
core.box(METAL1, x - 0.23, y + 1.5, x + 0.23, y + 1.9)
core.box(TOPMETAL1, x - 0.82, y, MID_BUS[0], y + 1.64)
core.via1(x, y + 22.28)
core.box(METAL2, x - 0.15, y + 22.1, x + 0.15, VCM_TOP + 0.15)
core.via(VIA2, x, VCM_TOP)
core.box(METAL3, x - 0.2, VCM_TOP - 0.25, x + 0.2, VCM_TOP + 0.25)
core.via(VIA3, x, VCM_TOP)


def inverter(x, nmos, pmos):
    """Inverter with its input on a poly flag left of the gate at FLAG_Y and its output on a metal2
    vertical over the drains. Returns the output x."""
    core.place(nmos, x, NMOS_Y)
    core.place(pmos, x, PMOS_Y)
    core.box(POLY, x + 0.34, NMOS_Y + 0.5, x + 0.47, PMOS_Y)
    core.box(POLY, x - 0.35, FLAG_Y - 0.15, x + 0.47, FLAG_Y + 0.15)
    core.contact(x - 0.2, FLAG_Y)
    core.box(METAL1, x - 0.35, FLAG_Y - 0.18, x - 0.05, FLAG_Y + 0.18)
    core.via(VIA1, x - 0.2, FLAG_Y)
    core.box(METAL2, x - 0.39, FLAG_Y - 0.14, x - 0.01, FLAG_Y + 0.14)

    # sources to the rails
    core.box(METAL1, x + 0.07, TIE_Y + 0.3, x + 0.23, NMOS_Y + 0.1)
    core.box(METAL1, x + 0.07, PMOS_Y + 0.9, x + 0.23, VDD_Y + 0.3)

    # drains joined on metal2
    core.via1(x + 0.66, NMOS_Y + 0.25)
    core.via1(x + 0.66, PMOS_Y + 0.5)
    return x + 0.66


# trim inputs and gate line drivers, bit 4 on the left; each gate line climbs above those to its left
core.place(device("ptap1", w="22u", l="0.78u"), INVERTER_X - 2.0, TIE_Y - 0.2)
core.via1(INVERTER_X - 1.7, TIE_Y + 0.19)
core.box(METAL2, TRUNK["vss"] - 0.2, TIE_Y + 0.05, INVERTER_X - 1.55, TIE_Y + 0.33)
core.via(VIA2, TRUNK["vss"], TIE_Y + 0.19)
core.place(device("ntap1", w="22u", l="1u"), INVERTER_X - 2.0, VDD_Y)
core.box(layout.layer(31, 0), INVERTER_X - 2.3, PMOS_Y - 0.31, INVERTER_X + 20.3, VDD_Y + 1.24)
core.via1(INVERTER_X + 19.6, VDD_Y + 0.5)
core.box(METAL2, INVERTER_X + 19.45, VDD_Y + 0.3, INVERTER_X + 20.5, VDD_Y + 0.7)
core.label("vdd", INVERTER_X + 20.2, VDD_Y + 0.5)
small_n, small_p = device("nmos", w="0.5u", l="0.13u", ng=1), device("pmos", w="1u", l="0.13u", ng=1)
large_n, large_p = device("nmos", w="1u", l="0.13u", ng=1), device("pmos", w="2u", l="0.13u", ng=1)
for index, bit in enumerate((4, 3, 2, 1, 0)):
    x = INVERTER_X + 4.0 * index
    middle = inverter(x, small_n, small_p)
    core.box(METAL2, middle - 0.14, NMOS_Y + 0.05, middle + 0.14, PMOS_Y + 0.7)
    core.box(METAL2, middle - 0.14, FLAG_Y - 0.14, x + 2.0 - 0.06, FLAG_Y + 0.14)
    driven = inverter(x + 2.0, large_n, large_p)
    line = GATE_LINE_TOP[index]
    core.box(METAL2, driven - 0.14, NMOS_Y + 0.05, driven + 0.14, line + 0.14)
    core.box(METAL2, TRUNK[bit] - 0.2, line - 0.14, driven + 0.14, line + 0.14)
    core.via(VIA2, TRUNK[bit], line)

    # trim pin below the row
    core.box(METAL2, x - 0.34, TIE_Y - 1.2, x - 0.06, FLAG_Y)
    core.label(f"trim{bit}", x - 0.2, TIE_Y - 1.0)


def arm_wiring(face_cuts):
    """Resistance of the arm's rc path that is no unit cell's, from the drawn squares, in ohm: the input
    bus from the coupling capacitor to the lane, the mid bus from the lane to the centre, the stub to the
    resistor, the arm node bus and the row bridges spread over the units they feed, the bottom plate sheet
    and the face vias."""
    top = SHEET["topmetal1"]
    input_bus = top * (LANE_Y - COUPLING / 2) / INPUT_WIDTH
    mid_bus = top * LANE_Y / (MID_BUS[1] - MID_BUS[0] - RECESS)
    stub = top * ((RECESS - 2.0) / (2 * STUB[0]) + 2.0 / (2 * STUB[1]))
    arm_bus = top * MESH_SPAN[1] / (MESH_BUS[1] - MESH_BUS[0]) / 3 / 2
    rows = len(FIXED_ROWS)
    row = top * (column_x(COLUMNS - 1) + PLATE - MESH_BUS[1]) / (2 * PLATE) / 3 / rows
    gap = PITCH - 2 * RING
    pitch = SHEET["metal5"] * ((PITCH - gap) / (2 * RING) + gap / (2 * (RING - PLATE)))
    sheet = COLUMNS * pitch / 3 / rows
    return input_bus + mid_bus + stub + arm_bus + row + sheet + TOPVIA1_CUT / face_cuts


# every arm is the same drawing, moved or turned, so each has the same wiring
worst = 0.0
for name, face_cuts in zip(("i_p", "q_n", "i_n", "q_p"), upper + lower):
    ohms = arm_wiring(face_cuts)
    worst = max(worst, ohms)
    print(f"arm {name} wiring outside the unit cells: {ohms:.3f} ohm")
if worst >= ARM_LIMIT:
    raise RuntimeError(f"arm wiring of {worst:.3f} ohm reaches {ARM_LIMIT} ohm")

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
