import os

import klayout.db as db

output = globals().get("output", "build/gds/vga_core.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vga_core")

POLY, CONT = layout.layer(5, 0), layout.layer(6, 0)
METAL1, VIA1, METAL2 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0)
VIA2, METAL3 = layout.layer(29, 0), layout.layer(30, 0)
VIA3, METAL4 = layout.layer(49, 0), layout.layer(50, 0)
VIA4, METAL5 = layout.layer(66, 0), layout.layer(67, 0)
PIN1, PIN3, PIN5 = layout.layer(8, 2), layout.layer(30, 2), layout.layer(67, 2)


def nm(value):
    return int(round(value * 1000))


def device(name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


# kit pcells
LOAD_LENGTH = 16.0
pcell_unit = device("nmos", w="8u", l="0.13u", ng=2)
pcell_piece = device("nmos", w="12u", l="0.13u", ng=6)
end_dummy = device("nmos", w="4u", l="0.13u", ng=2)
hold = {bit: device("nmos", w=f"{0.8 * 2**bit:g}u", l="0.2u", ng=2**bit) for bit in range(5)}
load = device("rppd", w="2u", l=f"{LOAD_LENGTH:g}u")


class Frame:
    def __init__(self, trans=db.Trans(), cell=top):
        self.trans = trans
        self.cell = cell

    def moved(self, x, y, mirror=False):
        return Frame(self.trans * db.Trans(0, mirror, nm(x), nm(y)), self.cell)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layer).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)).transformed(self.trans))

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), self.trans * db.Trans(nm(x), nm(y))))

    def cuts(self, layer, x1, y1, x2, y2):
        # 0.19 um cuts on a 0.48 um pitch, which also meets the spacing of large via arrays
        def centres(low, high):
            count = max(1, int((high - low - 0.09 + 0.29) / 0.48 + 1e-6))
            start = (low + high) / 2 - (count - 1) * 0.24
            return [round(start + 0.48 * index, 3) for index in range(count)]

        for x in centres(min(x1, x2), max(x1, x2)):
            for y in centres(min(y1, y2), max(y1, y2)):
                self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def stack(self, low, high, x1, y1, x2, y2):
        # via cuts from metal low to metal high with pads between
        cuts = [VIA1, VIA2, VIA3, VIA4]
        pads = [METAL1, METAL2, METAL3, METAL4, METAL5]
        for level in range(low, high):
            self.cuts(cuts[level - 1], x1, y1, x2, y2)
            if level > low:
                self.box(pads[level - 1], x1, y1, x2, y2)

    def label(self, text, x, y, pin=PIN3):
        self.box(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(pin).insert(db.Text(text, self.trans * db.Trans(nm(x), nm(y))))


# kit devices with each drain contacted over a short band only. a drain strip along the whole finger
# couples about 0.1 ff/um to the source strips beside it, which loads the summing node twice over once
# neutralised, and the tails. the added drain resistance is in series with a high-impedance output
# or with the low impedance of the common-gate sources.
def trimmed(device, name, strips, via, height):
    cell = layout.create_cell(name)
    drains = [nm(0.66 + 0.51 * (strip - 1)) for strip in strips]
    for layer in layout.layer_indexes():
        shapes = device.begin_shapes_rec(layer)
        while not shapes.at_end():
            centre = shapes.shape().bbox().transformed(shapes.trans()).center().x
            if not (centre in drains and layer in (METAL1, PIN1, CONT)):
                cell.shapes(layer).insert(shapes.shape(), shapes.trans())
            shapes.next()
    # contact band, kept inside the diffusion
    local = Frame(cell=cell)
    middle = min(max(via, 0.335), height - 0.335)
    for strip in strips:
        x = 0.66 + 0.51 * (strip - 1)
        local.box(METAL1, x - 0.08, middle - 0.315, x + 0.08, middle + 0.315)
        local.contact(x, middle - 0.185)
        local.contact(x, middle + 0.185)
    return cell


# unit order in a row: pairs of one group sit at mirrored places, bit 0 output and dump share the centre pair
def unit_order():
    slots = []
    for bit in (4, 3, 2, 1):
        pairs = 2 ** (bit - 1)
        for index in range(pairs):
            for side in ("o", "d"):
                slots.append(((index + 0.5) * 30 / pairs, side == "d", side, bit))
    outer = [(side, bit) for _, _, side, bit in sorted(slots)]
    return outer + [("o", 0), ("d", 0)] + outer[::-1]


DRAIN_VIA = 2.0
unit = trimmed(pcell_unit, "unit", [1], DRAIN_VIA, 4.0)
ORDER = unit_order()
LINES = [(side, bit) for side in ("o", "d") for bit in (4, 3, 2, 1, 0)]

# row frame: activ from 0 to 4 with the gate lines above it and the tail below
UNIT_PITCH = 1.02
FIRST_UNIT = 1.53
RIGHT_DUMMY = FIRST_UNIT + 62 * UNIT_PITCH + 0.51
ROW_END = FIRST_UNIT + 62 * UNIT_PITCH + 0.25
ROW_CENTRE = FIRST_UNIT + 31 * UNIT_PITCH
TAIL_BUS = (-1.25, -0.35)
TAIL_FEED = (-1.25, 0.25)
OUT_PAD = (DRAIN_VIA - 0.25, DRAIN_VIA + 0.25)
VDD_BUS = (3.1, 4.6)
OUT_LINE = (DRAIN_VIA - 0.75, DRAIN_VIA + 0.75)
HOLD_Y = 2.49
FLANK_SPACE = 0.5
FLANKS = [(OUT_LINE[0] - FLANK_SPACE - 0.3, OUT_LINE[0] - FLANK_SPACE),
          (OUT_LINE[1] + FLANK_SPACE, OUT_LINE[1] + FLANK_SPACE + 0.3)]
FLANK_END = 44.9
GATE_BAR = (4.18, 4.48)
HOLD_START = RIGHT_DUMMY + 2.12
HOLD_END = HOLD_START + 0.58 * 31 + 0.9 * 5 - 0.6


def line_y(index):
    return 5.0 + 0.5 * index


# floorplan, x across the core and y away from the p/n axis
GATE_X = {"i_p": 1.4, "i_n": 2.4, "q_p": 3.6, "q_n": 4.6}
CS_START = 6.0
RAIL = 0.4
WIDE_RAIL = 1.3
CS_ACTIV = WIDE_RAIL + 0.65
CS_TRACKS = [CS_ACTIV + 0.35 + 1.6 * index for index in range(4)]
DRAIN_TOP = CS_ACTIV + 1.885
TRACK_WIDTH = (0.45, 0.8)
DROP_X = 33.0
CS_LINES = [CS_ACTIV + 6.7 + index for index in range(5)]
SHIELD = 2
TAIL_WIDTH = 1.6
TAIL_X = {"i_p": 34.9, "i_n": 37.0, "q_p": 39.1, "q_n": 41.2}
RAIL_END = TAIL_X["i_p"] - 0.3
VDD_X = 43.3
Q_LINE_X = [45.4 + 0.6 * index for index in range(10)]
ROW_X = Q_LINE_X[0] + 6.5
LOAD_X = ROW_X + HOLD_END + 0.8
STRAP_X = LOAD_X + 0.4
STRAP_WIDTH = 1.5
I_LINE_X = [ROW_X + 93.0 + 0.6 * index for index in range(10)]
RING_X = (0.0, I_LINE_X[-1] + 1.9)
Q_ROW_Y = 10.24
I_ROW_Y = Q_ROW_Y + 4.1
RING_Y = I_ROW_Y + 10.16
PIECES = {track: trimmed(pcell_piece, f"piece_{track}", [1, 3, 5], min(y, DRAIN_TOP) - CS_ACTIV, 2.0)
          for track, y in enumerate(CS_TRACKS)}


def draw_row(frame, reach, lines, tail_left, flank_left, vdd_left, out_right):
    # common-gate units on one diffusion, sources shared between neighbours
    for index, (side, bit) in enumerate(ORDER):
        x = FIRST_UNIT + index * UNIT_PITCH
        frame.place(unit, x, 0)
        frame.box(POLY, x + 0.34, GATE_BAR[0], x + 0.98, GATE_BAR[1])
        frame.contact(x + 0.66, sum(GATE_BAR) / 2)
        target = line_y(LINES.index((side, bit)))
        frame.box(METAL1, x + 0.555, GATE_BAR[0] + 0.02, x + 0.765, target + 0.145)
        frame.via1(x + 0.66, target)
        frame.via1(x + 0.66, DRAIN_VIA)
        if side == "o":
            frame.box(METAL2, x + 0.51, OUT_PAD[0], x + 0.81, OUT_PAD[1])
            frame.stack(2, 5, x + 0.51, OUT_PAD[0], x + 0.81, OUT_PAD[1])
        else:
            frame.box(METAL2, x + 0.56, DRAIN_VIA - 0.145, x + 0.76, VDD_BUS[0])
    for index in range(63):
        x = FIRST_UNIT + index * UNIT_PITCH + 0.07
        frame.box(METAL1, x, TAIL_BUS[1], x + 0.16, 0)

    # end dummies, every terminal on vss
    for x in (0.0, RIGHT_DUMMY):
        frame.place(pcell_unit, x, 0)
        frame.box(POLY, x + 0.34, GATE_BAR[0], x + 0.98, GATE_BAR[1])
        frame.contact(x + 0.66, sum(GATE_BAR) / 2)
        frame.box(METAL1, x + 0.07, 4.0, x + 1.25, GATE_BAR[1] + 0.03)
        frame.box(METAL1, x + 0.51, GATE_BAR[1] + 0.03, x + 0.81, reach)

    # capacitance hold, one device per output group beside the group lines
    x = HOLD_START
    for bit in (4, 3, 2, 1, 0):
        fingers = 2**bit
        frame.place(hold[bit], x, HOLD_Y)
        bar = HOLD_Y - 0.33
        frame.box(POLY, x + 0.29, bar - 0.15, x + 0.58 * fingers + 0.01, bar + 0.15)
        centres = [x + 0.44 + 0.58 * finger for finger in range(fingers)]
        frame.box(METAL1, centres[0] - 0.16, bar - 0.145, centres[-1] + 0.16, bar + 0.145)
        for centre in centres:
            frame.contact(centre, bar)
        middle = (centres[0] + centres[-1]) / 2
        frame.stack(1, 5, middle - 0.3, bar - 0.145, middle + 0.3, bar + 0.145)
        frame.box(METAL1, x + 0.07, HOLD_Y + 0.8, x + 0.58 * fingers + 0.23, HOLD_Y + 1.08)
        target = line_y(LINES.index(("o", bit)))
        frame.box(METAL1, x + 0.045, HOLD_Y + 0.8, x + 0.255, target + 0.145)
        frame.via1(x + 0.15, target)
        x += 0.58 * fingers + 0.9

    # tail bus, fed at the row centre so the drop along it is symmetric
    frame.box(METAL1, FIRST_UNIT, TAIL_BUS[0], ROW_END, TAIL_BUS[1])
    frame.box(METAL2, FIRST_UNIT, TAIL_BUS[0], ROW_END, TAIL_BUS[1])
    frame.cuts(VIA1, FIRST_UNIT, TAIL_BUS[0], ROW_END, TAIL_BUS[1])
    frame.box(METAL2, tail_left, TAIL_FEED[0], 1.0, TAIL_FEED[1])
    frame.box(METAL3, -2.0, TAIL_FEED[0], ROW_CENTRE + 1.5, TAIL_FEED[1])
    frame.cuts(VIA2, -2.0, TAIL_FEED[0], 1.0, TAIL_FEED[1])
    frame.cuts(VIA2, ROW_CENTRE - 1.5, TAIL_BUS[0], ROW_CENTRE + 1.5, TAIL_BUS[1])

    # supply bus for the dump units
    frame.box(METAL2, vdd_left, VDD_BUS[0], ROW_END, VDD_BUS[1])

    # out line on metal5, 1.5 um wide for the full tail current at ff_cold, between two lines of the
    # opposite leg's tail. they cancel the drain to source coupling inside the output units, which
    # otherwise feeds the input through at code 0. their length sets the balance.
    frame.box(METAL5, FIRST_UNIT, OUT_LINE[0], out_right, OUT_LINE[1])
    for low, high in FLANKS:
        frame.box(METAL5, flank_left, low, FLANK_END, high)

    # gate lines
    for index, (left, right) in enumerate(lines):
        frame.box(METAL2, left, line_y(index) - 0.14, right, line_y(index) + 0.14)


def draw_half(side, sign):
    other = "n" if side == "p" else "p"
    half = Frame(db.Trans(0, sign < 0, 0, 0))
    track = {f"i_{side}": 0, f"i_{other}": 1, f"q_{other}": 2, f"q_{side}": 3}
    line = {f"q_{side}": 0, f"q_{other}": 1, f"i_{other}": 3, f"i_{side}": 4}

    # common-source pieces, ABCD DCBA here and DCBA ABCD in the mirrored row
    legs = [f"i_{side}", f"q_{side}", f"q_{other}", f"i_{other}"]
    for index, leg in enumerate(legs + legs[::-1]):
        x = CS_START + 1.02 + 3.06 * index
        half.place(PIECES[track[leg]], x, CS_ACTIV)
        half.box(POLY, x + 0.34, CS_ACTIV + 2.18, x + 3.02, CS_ACTIV + 2.48)
        for strip in range(1, 6):
            half.contact(x + 0.15 + 0.51 * strip, CS_ACTIV + 2.33)
        half.box(METAL1, x + 0.53, CS_ACTIV + 2.25, x + 2.83, CS_ACTIV + 2.41)
        half.box(METAL1, x + 1.065, CS_ACTIV + 2.25, x + 1.275, CS_LINES[line[leg]] + 0.145)
        half.via1(x + 1.17, CS_LINES[line[leg]])

        # drains rise on metal2 to the leg's track
        y = CS_TRACKS[track[leg]]
        for strip in (1, 3, 5):
            centre, drain = x + 0.15 + 0.51 * strip, min(y, DRAIN_TOP)
            half.via1(centre, drain)
            half.box(METAL2, centre - 0.13, drain - 0.145, centre + 0.13, max(y + 0.145, drain + 0.415))
            half.box(VIA2, centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)

        # sources down to the rail
        for strip in (0, 2, 4, 6):
            half.box(METAL1, x + 0.07 + 0.51 * strip, WIDE_RAIL - 0.05, x + 0.23 + 0.51 * strip, CS_ACTIV)

    # end dummies on vss, which also hold the shield between the i and q lines
    for x in (CS_START, CS_START + 1.02 + 3.06 * 8):
        half.place(end_dummy, x, CS_ACTIV)
        half.box(POLY, x + 0.34, CS_ACTIV + 2.18, x + 0.98, CS_ACTIV + 2.48)
        half.contact(x + 0.66, CS_ACTIV + 2.33)
        half.box(METAL1, x + 0.555, CS_ACTIV + 2.0, x + 0.765, CS_LINES[SHIELD] + 0.145)
        half.via1(x + 0.66, CS_LINES[SHIELD])
        for strip in (0.07, 0.58, 1.09):
            half.box(METAL1, x + strip, WIDE_RAIL - 0.05, x + strip + 0.16, CS_ACTIV)
    half.box(METAL2, 1.0, CS_LINES[SHIELD] - 0.15, CS_START + 26.82, CS_LINES[SHIELD] + 0.15)

    # tail tracks on metal3 from each leg's first piece. they stay narrow as far as the second piece,
    # because they carry only one piece's current there, and past the array they drop to metal2 to
    # pass under the tail verticals.
    for leg in legs:
        y = CS_TRACKS[track[leg]]
        first = CS_START + 1.02 + 3.06 * legs.index(leg) + 0.36
        second = CS_START + 1.02 + 3.06 * (7 - legs.index(leg)) + 0.36
        narrow, wide = (width / 2 for width in TRACK_WIDTH)
        half.box(METAL3, first, y - narrow, second, y + narrow)
        half.box(METAL3, second, y - wide, DROP_X + 1.6, y + wide)
        half.cuts(VIA2, DROP_X, y - wide, DROP_X + 1.6, y + wide)
        half.box(METAL2, DROP_X, y - wide, TAIL_X[leg] + TAIL_WIDTH, y + wide)

    # common-source gate lines
    for leg in legs:
        low, high = CS_LINES[line[leg]] - 0.15, CS_LINES[line[leg]] + 0.15
        half.box(METAL2, GATE_X[leg], low, CS_START + 25.0, high)

    # input verticals, each joining its line here to the mirrored line
    for vga in ("i", "q"):
        x = GATE_X[f"{vga}_{side}"]
        own, mirrored = CS_LINES[line[f"{vga}_{side}"]], CS_LINES[line[f"{vga}_{other}"]]
        half.box(METAL3, x, -mirrored - 0.25, x + 0.5, own + 0.25)
        half.cuts(VIA2, x, own - 0.15, x + 0.5, own + 0.15)
        half.cuts(VIA2, x, -mirrored - 0.15, x + 0.5, -mirrored + 0.15)
        half.label(f"g{vga}_{side}", x + 0.25, 0)

    # common-gate rows: q beside the axis with its gates toward it, i outside
    for vga, y, mirror in (("q", Q_ROW_Y, True), ("i", I_ROW_Y, False)):
        direction = -1 if mirror else 1

        def span(low, high):
            return sorted((y + direction * low, y + direction * high))

        if vga == "q":
            lines = [(Q_LINE_X[index] - ROW_X, HOLD_END + 0.1) for index in range(10)]
            reach = direction * (RAIL - 0.2 - y)
        else:
            lines = [(FIRST_UNIT - 0.2, I_LINE_X[index] + 0.3 - ROW_X) for index in range(10)]
            reach = direction * (RING_Y + 0.4 - y)
        leg, opposite = f"{vga}_{side}", f"{vga}_{other}"
        draw_row(half.moved(ROW_X, y, mirror), reach, lines, TAIL_X[leg] - ROW_X, TAIL_X[opposite] - ROW_X,
                 VDD_X - ROW_X, STRAP_X + STRAP_WIDTH - ROW_X)

        # tail vertical: both common-source exits, the row's tail feed and the mirrored row's out flanks.
        # the flank reach carries no current and stays narrow.
        x = TAIL_X[leg]
        feed = span(*TAIL_FEED)
        flanks = [span(*flank) for flank in FLANKS]
        wide = TRACK_WIDTH[1] / 2
        own = (CS_TRACKS[track[leg]] - wide, CS_TRACKS[track[leg]] + wide)
        mirrored = (CS_TRACKS[track[opposite]] - wide, CS_TRACKS[track[opposite]] + wide)
        half.box(METAL3, x, own[0], x + TAIL_WIDTH, feed[1] + 0.1)
        half.box(METAL3, x, -mirrored[1], x + TAIL_WIDTH, -mirrored[0])
        half.box(METAL3, x, -mirrored[1], x + 0.8, own[0])
        half.box(METAL3, x, -max(max(flank) for flank in flanks) - 0.1, x + 0.5, -mirrored[1])
        half.cuts(VIA2, x, own[0], x + TAIL_WIDTH, own[1])
        half.cuts(VIA2, x, -mirrored[1], x + TAIL_WIDTH, -mirrored[0])
        half.cuts(VIA2, x, feed[0], x + TAIL_WIDTH, feed[1])
        for low, high in flanks:
            half.stack(3, 5, x, -high, x + 0.5, -low)

        # supply and gate line verticals meet their mirror images on the axis
        low, high = span(*VDD_BUS)
        half.cuts(VIA2, VDD_X, low, VDD_X + TAIL_WIDTH, high)
        for index in range(10):
            x = (Q_LINE_X if vga == "q" else I_LINE_X)[index]
            centre = y + direction * line_y(index)
            half.box(METAL3, x, 0, x + 0.3, centre + 0.25)
            half.cuts(VIA2, x, centre - 0.14, x + 0.3, centre + 0.14)

    # out strap joining both rows and its end of the load
    terminal = LOAD_LENGTH / 2 + 0.13
    half.box(METAL5, STRAP_X, Q_ROW_Y - OUT_LINE[1], STRAP_X + STRAP_WIDTH, I_ROW_Y + OUT_LINE[1])
    half.stack(1, 5, STRAP_X, terminal, STRAP_X + STRAP_WIDTH, terminal + 0.3)
    half.label(f"out_{side}", STRAP_X + STRAP_WIDTH / 2, 12.0, PIN5)


draw_half("p", 1)
draw_half("n", -1)
core = Frame()

# load across the summing node
core.place(load, LOAD_X, -LOAD_LENGTH / 2)

# supply vertical on metal3 and metal4, as near the axis it carries the dump current of two rows,
# with a metal5 landing on the axis
top = I_ROW_Y + VDD_BUS[1] + 0.1
for layer in (METAL3, METAL4):
    core.box(layer, VDD_X, -top, VDD_X + TAIL_WIDTH, top)
core.cuts(VIA3, VDD_X, -top, VDD_X + TAIL_WIDTH, top)
core.box(METAL5, VDD_X, -3.0, VDD_X + TAIL_WIDTH, 3.0)
core.cuts(VIA4, VDD_X, -3.0, VDD_X + TAIL_WIDTH, 3.0)

# vss rail on the axis over a substrate tie
rail_end = ROW_X + RIGHT_DUMMY + 1.6
core.place(device("ptap1", w=f"{rail_end - 2.2:.2f}u", l="0.78u"), 1.2, -0.39)
core.box(METAL1, RING_X[0], -RAIL, rail_end, RAIL)
core.box(METAL2, RING_X[0], -RAIL, CS_START, RAIL)
core.cuts(VIA1, 1.2, -RAIL, CS_START - 0.8, RAIL)

# under the common-source rows the rail carries the source current of all four legs, so it is
# widened and stacked up to metal5, which is also the vss pin. metal3 stays narrower, away from
# the lowest tail tracks.
left = CS_START - 0.5
for layer in (METAL1, METAL2, METAL4, METAL5):
    core.box(layer, left, -WIDE_RAIL, RAIL_END, WIDE_RAIL)
core.box(METAL3, left, -WIDE_RAIL + 0.3, RAIL_END, WIDE_RAIL - 0.3)
for cut in (VIA1, VIA4):
    core.cuts(cut, left, -WIDE_RAIL, RAIL_END, WIDE_RAIL)
for cut in (VIA2, VIA3):
    core.cuts(cut, left, -WIDE_RAIL + 0.3, RAIL_END, WIDE_RAIL - 0.3)

# substrate tie ring
width = RING_X[1] - RING_X[0]
for y in (RING_Y, -RING_Y - 0.78):
    core.place(device("ptap1", w=f"{width:.2f}u", l="0.78u"), RING_X[0], y)
    core.box(METAL1, RING_X[0], y, RING_X[1], y + 0.78)
for x in (RING_X[0], RING_X[1] - 0.78):
    core.place(device("ptap1", w="0.78u", l=f"{2 * RING_Y - 0.8:.2f}u"), x, -RING_Y + 0.4)
    core.box(METAL1, x, -RING_Y, x + 0.78, RING_Y)

# ports
core.box(PIN5, left, -WIDE_RAIL, RAIL_END, WIDE_RAIL)
core.label("vss", RAIL_END - 1.0, 0, PIN5)
core.box(PIN5, VDD_X, -3.0, VDD_X + TAIL_WIDTH, 3.0)
core.label("vdd", VDD_X + TAIL_WIDTH / 2, 0, PIN5)
for index, (side, bit) in enumerate(LINES):
    core.label(f"g{side}_q{bit}", Q_LINE_X[index] + 0.15, 0)
    core.label(f"g{side}_i{bit}", I_LINE_X[index] + 0.15, 0)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
