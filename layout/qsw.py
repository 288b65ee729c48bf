import os

import klayout.db as db

output = globals().get("output", "build/gds/qsw.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("qsw")

POLY, CONT, NWELL = layout.layer(5, 0), layout.layer(6, 0), layout.layer(31, 0)
METAL1, VIA1, METAL2 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0)
VIA2, METAL3 = layout.layer(29, 0), layout.layer(30, 0)
VIA3, METAL4 = layout.layer(49, 0), layout.layer(50, 0)
VIA4, METAL5 = layout.layer(66, 0), layout.layer(67, 0)
TOPVIA1, TOPMETAL1 = layout.layer(125, 0), layout.layer(126, 0)
PIN1, PIN2, PIN3 = layout.layer(8, 2), layout.layer(10, 2), layout.layer(30, 2)
PIN4, PIN5 = layout.layer(50, 2), layout.layer(67, 2)


def nm(value):
    return int(round(value * 1000))


def device(name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


class Frame:
    def __init__(self, trans=db.Trans(), cell=top):
        self.trans = trans
        self.cell = cell

    def moved(self, x, y, rotation=0, mirror=False):
        return Frame(self.trans * db.Trans(rotation, mirror, nm(x), nm(y)), self.cell)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layer).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)).transformed(self.trans))

    def place(self, cell, x, y, rotation=0, mirror=False):
        placement = self.trans * db.Trans(rotation, mirror, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), placement))

    def cuts(self, layer, x1, y1, x2, y2, size=0.19, pitch=0.48):
        # cuts centred in the box, on a pitch that also meets the spacing of large via arrays
        def centres(low, high):
            count = max(1, int((high - low - size + pitch) / pitch + 1e-6))
            start = (low + high) / 2 - (count - 1) * pitch / 2
            return [round(start + pitch * index, 3) for index in range(count)]

        for x in centres(min(x1, x2), max(x1, x2)):
            for y in centres(min(y1, y2), max(y1, y2)):
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via1(self, x, y, metal2=True):
        # metal1 widened for the enclosure, metal2 pad of the minimum area
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        if metal2:
            self.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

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


# switch: the kit's 12 um device turned so that its strips run along x, sources and drains each
# gathered by one metal2 line over the diffusion, gate bar on the west end
SWITCH_LENGTH, SWITCH_HEIGHT = 3.0, 2.34
DRAIN_X, SOURCE_X, GATE_X = 0.6, 2.4, -0.33
GATE_Y = 1.17
switch = layout.create_cell("switch")
local = Frame(cell=switch)
local.place(device("nmos", w="12u", l="0.13u", ng=4), SWITCH_LENGTH, 0, rotation=1)
local.box(POLY, -0.48, 0.34, -0.18, 2.0)
for y in (0.66, 1.17, 1.68):
    local.contact(GATE_X, y)
local.box(METAL1, GATE_X - 0.105, 0.53, GATE_X + 0.105, 1.81)
local.via1(GATE_X, GATE_Y)
for strip in range(5):
    local.via1(DRAIN_X if strip % 2 else SOURCE_X, 0.15 + 0.51 * strip, metal2=False)
local.box(METAL2, DRAIN_X - 0.13, 0, DRAIN_X + 0.13, SWITCH_HEIGHT)
local.box(METAL2, SOURCE_X - 0.13, 0, SOURCE_X + 0.13, SWITCH_HEIGHT)

# dummy gate: the vga's common-source device, turned with its fingers along x
DUMMY_HEIGHT = 12.54
dummy_gate = layout.create_cell("dummy_gate")
local = Frame(cell=dummy_gate)
local.place(device("nmos", w="48u", l="0.13u", ng=24), 2.0, 0, rotation=1)
local.box(POLY, -0.48, 0.34, -0.18, 12.2)
for strip in range(1, 24):
    local.contact(-0.33, 0.15 + 0.51 * strip)
local.box(METAL1, -0.435, 0.53, -0.225, 12.01)
for strip in range(25):
    y = 0.15 + 0.51 * strip
    local.box(METAL1, 1.9, y - 0.08, 2.5, y + 0.08)
local.place(device("ptap1", w="0.8u", l=f"{DUMMY_HEIGHT:g}u"), 3.0, 0)

bias_resistor = device("rppd", w="0.5u", l="20u")
coupling = device("cmim", w="26u", l="26u")
RESISTOR_LENGTH = 20.0
# centre of the resistor's contact head beyond each end of its body
HEAD = 0.28

# switch group, in its own frame: in_p drains on the west column, in_n drains on the east column
# mirrored about CENTRE_X, one row per output net. rows a and dummy_p sit above the axis, b and
# dummy_n below. the real outputs leave to the east and the dummy outputs to the west.
WEST_X = 3.6
CENTRE_X = 7.6
EAST_X = 2 * CENTRE_X - WEST_X
ROW_Y = {"main": 0.7, "dummy": 3.7}
GROUP_TOP = ROW_Y["dummy"] + SWITCH_HEIGHT
STRIP = 0.8
TIE_Y = (6.6, 7.4)
TIE_END = 15.6
WEST_TRACK = {"cross": 1.2, "straight": 1.8, "dump": 2.4, "vss": 2.4}
EAST_TRACK = {"vss": 12.8, "cross": 13.4, "straight": 14.0, "dump": 14.6}
BUS_Y = {"dump": 8.0, "straight": 8.6, "cross": 9.2}
FEED = 0.2

# common-mode feeds and the capacitor plates, in the group frame
RESISTOR_X = {"dummy": -2.2, "main": 17.0}
VCM_X = {"dummy": (-1.0, -0.6), "main": (18.4, 18.8)}
VCM_TOP = 26.7
ENTRY_X = {"dummy": (-3.55, -3.05), "main": (19.85, 20.35)}
CAP_Y = 2.0
DUMMY_CAP_X = 9.8
GROUP_X = DUMMY_CAP_X + 29.6
MAIN_CAP_X = GROUP_X + 20.4

# gate node beside each capacitor, drawn in the capacitor's frame, which is mirrored for the dummy
STUB = (25.0, 29.3)
STUB_Y = (0.8, 3.2)
PAD = (27.3, 28.9)
PAD_Y = (1.2, 2.8)
STACK = (27.6, 28.6)
STACK_Y = (1.5, 2.5)
FEED_X = 27.85
FEED_HEAD = 1.985
VG_X = (29.1, 29.5)
DUMMY_X = 30.6
VG_TOP = 29.3

# cell outline and substrate tie ring
WIDTH = MAIN_CAP_X + 30.7
HEIGHT = 30.4
RING = 0.8


def row_mid(row):
    return ROW_Y[row] + GATE_Y


def capacitor_frame(half, role):
    if role == "main":
        return half.moved(MAIN_CAP_X, CAP_Y)
    return half.moved(DUMMY_CAP_X + 26.0, CAP_Y, rotation=2, mirror=True)


# one side of the p/n axis, drawn for the upper side and mirrored for the lower
def draw_half(half, gate_name):
    group = half.moved(GROUP_X, 0)
    for row in ("main", "dummy"):
        y = ROW_Y[row]
        middle = row_mid(row)
        group.place(switch, WEST_X, y)
        group.place(switch, EAST_X, y, rotation=2, mirror=True)

        # sources of the two columns joined across the centre, then lifted to metal4
        group.box(METAL2, WEST_X + SOURCE_X - 0.13, middle - 0.13, EAST_X - SOURCE_X + 0.13, middle + 0.13)
        group.stack(2, 4, CENTRE_X - 0.3, middle - 0.25, CENTRE_X + 0.3, middle + 0.25)

    # drain columns, continued through the axis by the mirrored half
    for x in (WEST_X + DRAIN_X, EAST_X - DRAIN_X):
        group.box(METAL2, x - 0.13, 0, x + 0.13, GROUP_TOP)

    # each output on metal4 into the margin of its capacitor's plate, with its feed from vcm on the way
    for row in ("main", "dummy"):
        middle = row_mid(row)
        entry = ENTRY_X[row]
        west, east = min(entry[0], CENTRE_X - 0.3), max(entry[1], CENTRE_X + 0.3)
        group.box(METAL4, west, middle - 0.25, east, middle + 0.25)
        group.box(METAL4, entry[0], middle - 0.25, entry[1], middle + 1.75)
        group.cuts(VIA4, entry[0], middle - 0.25, entry[1], middle + 1.75)

        x = RESISTOR_X[row]
        head = middle + HEAD
        group.place(bias_resistor, x, head)
        group.stack(1, 4, x - 0.05, middle - 0.25, x + 0.55, middle + 0.25)
        end = head + RESISTOR_LENGTH + HEAD
        line = VCM_X[row]
        group.via1(x + 0.25, end)
        group.box(METAL2, min(x + 0.1, line[0]), end - 0.15, max(x + 0.4, line[1]), end + 0.15)
        group.via2(sum(line) / 2, end)
        group.box(METAL3, line[0], 0, line[1], VCM_TOP)
        group.cuts(VIA3, line[0], VCM_TOP - 0.4, line[1], VCM_TOP)
    group.box(METAL4, VCM_X["dummy"][0], VCM_TOP - 0.4, VCM_X["main"][1], VCM_TOP)

    # coupling capacitors and their gate nodes
    for role in ("dummy", "main"):
        local = capacitor_frame(half, role)
        local.place(coupling, 0, 0)
        local.box(TOPMETAL1, STUB[0], STUB_Y[0], STUB[1], STUB_Y[1])
        local.box(METAL5, PAD[0], PAD_Y[0], PAD[1], PAD_Y[1])
        local.cuts(TOPVIA1, PAD[0], PAD_Y[0], PAD[1], PAD_Y[1], size=0.42, pitch=0.84)
        local.stack(2, 5, STACK[0], STACK_Y[0], STACK[1], STACK_Y[1])
        local.box(METAL2, STACK[0], STACK_Y[0], STACK[1], STACK_Y[1])

        # gate feed from vg, its lower head under the stack
        head = FEED_HEAD + HEAD
        local.place(bias_resistor, FEED_X, head)
        local.via1(FEED_X + 0.25, FEED_HEAD, metal2=False)
        end = head + RESISTOR_LENGTH + HEAD
        local.via1(FEED_X + 0.25, end)
        local.box(METAL2, FEED_X + 0.05, end - 0.15, VG_X[1], end + 0.15)
        local.via2(sum(VG_X) / 2, end)
        local.box(METAL3, VG_X[0], -CAP_Y, VG_X[1], VG_TOP - CAP_Y)
        local.cuts(VIA3, VG_X[0], VG_TOP - CAP_Y - 0.4, VG_X[1], VG_TOP - CAP_Y)

    # dummy gate device where the vga would sit, its sources and drains tied to the ring
    local = capacitor_frame(half, "dummy")
    local.place(dummy_gate, DUMMY_X, 1.0)
    local.box(METAL2, STACK[1] - 0.1, FEED_HEAD - 0.15, DUMMY_X - 0.18, FEED_HEAD + 0.15)
    local.via1(DUMMY_X - 0.33, FEED_HEAD, metal2=False)
    local.box(METAL1, DUMMY_X + 2.4, 1.0, DUMMY_X + 3.88, HEIGHT - RING / 2 - CAP_Y)

    # vg lines of both capacitors joined beyond the plates
    half.box(METAL4, DUMMY_CAP_X + 26.0 - VG_X[1], VG_TOP - 0.4, MAIN_CAP_X + VG_X[1], VG_TOP)

    # ring side
    half.place(device("ptap1", w=f"{WIDTH:.2f}u", l=f"{RING:g}u"), 0, HEIGHT - RING)
    half.box(METAL1, 0, HEIGHT - RING, WIDTH, HEIGHT)

    # group ties above and below the switches, clear of the strip's diffusion
    group.place(device("ptap1", w=f"{TIE_END - STRIP - 0.4:.2f}u", l=f"{TIE_Y[1] - TIE_Y[0]:g}u"),
                STRIP + 0.4, TIE_Y[0])
    group.box(METAL1, 0, TIE_Y[0], TIE_END, TIE_Y[1])

    capacitor_frame(half, "main").label(gate_name, sum(PAD) / 2, sum(PAD_Y) / 2, PIN5)


draw_half(Frame(), "g_p")
draw_half(Frame(db.Trans(0, True, 0, 0)), "g_n")
core = Frame()
group = core.moved(GROUP_X, 0)

# ring sides, their diffusion kept apart from the top and bottom pieces, and a tie strip on the
# group's west side that joins the logic's vss rail to the ring
for frame, x in ((core, 0), (core, WIDTH - RING), (group, 0)):
    frame.place(device("ptap1", w=f"{RING:g}u", l=f"{2 * HEIGHT - 2 * RING - 1.0:.2f}u"), x, -HEIGHT + RING + 0.5)
    frame.box(METAL1, x, -HEIGHT, x + RING, HEIGHT)

# inputs on the axis, in_n over in_p
core.box(METAL2, 0, -FEED, GROUP_X + WEST_X + DRAIN_X + 0.13, FEED)
core.box(METAL4, 0, -FEED, GROUP_X + EAST_X - DRAIN_X + 0.2, FEED)
group.stack(2, 4, EAST_X - DRAIN_X - 0.2, -FEED, EAST_X - DRAIN_X + 0.2, FEED)
core.label("in_p", 0.4, 0, PIN2)
core.label("in_n", 0.4, 0, PIN4)

# switch gates to their tracks, then up to the bus or, for the off pair, to the ties
GATES = [("west", 1, "straight"), ("west", 2, "dump"), ("west", -1, "cross"), ("west", -2, "vss"),
         ("east", 1, "cross"), ("east", 2, "vss"), ("east", -1, "straight"), ("east", -2, "dump")]
for side, place, line in GATES:
    y = (1 if place > 0 else -1) * row_mid("main" if abs(place) == 1 else "dummy")
    if side == "west":
        track = WEST_TRACK[line]
        group.box(METAL2, track - 0.15, y - 0.13, WEST_X + GATE_X + 0.145, y + 0.13)
    else:
        track = EAST_TRACK[line]
        group.box(METAL2, EAST_X - GATE_X - 0.145, y - 0.13, track + 0.15, y + 0.13)
    group.via2(track, y)
    if line == "vss":
        end = (1 if place > 0 else -1) * sum(TIE_Y) / 2
        group.via1(track, end)
    else:
        end = BUS_Y[line]
    group.via2(track, end)
    group.box(METAL3, track - 0.15, min(y, end) - 0.15, track + 0.15, max(y, end) + 0.15)

for line, y in BUS_Y.items():
    group.box(METAL2, WEST_TRACK[line] - 0.15, y - 0.15, EAST_TRACK[line] + 0.15, y + 0.15)

# control logic above the group: inverters for en and sign, the two nor gates and the dump inverter,
# each column an nmos below a pmos on one gate line
LOGIC_X, LOGIC_Y, PITCH = 1.4, 11.0, 1.7
TRACK_Y = [LOGIC_Y + 2.3, LOGIC_Y + 2.85, LOGIC_Y + 3.4]
PMOS_Y = LOGIC_Y + 4.5
VSS_RAIL = (LOGIC_Y - 1.2, LOGIC_Y - 0.6)
VDD_RAIL = (LOGIC_Y + 9.0, LOGIC_Y + 10.2)
PAD_LEVEL = LOGIC_Y + 1.65
COLUMNS = [
    # nmos w, pmos w, pmos source on vdd, gate net, nmos drain, pmos drain
    (0.5, 1, True, "en", "en_b", "en_b"),
    (0.5, 1, True, "en_b", "en_t", "en_t"),
    (1, 2, True, "en_t", "dump", "dump"),
    (1, 4, True, "en_b", "straight", "straight_m"),
    (1, 4, False, "sign_t", "straight", "straight"),
    (1, 4, True, "en_b", "cross", "cross_m"),
    (1, 4, False, "sign_b", "cross", "cross"),
    (0.5, 1, True, "sign_b", "sign_t", "sign_t"),
    (0.5, 1, True, "sign", "sign_b", "sign_b"),
]
TRACK_OF = {"en_b": 0, "sign_b": 0, "sign_t": 1, "en_t": 2, "straight": 2, "cross": 2}
nmos = {width: device("nmos", w=f"{width:g}u", l="0.13u", ng=1) for width in (0.5, 1)}
pmos = {width: device("pmos", w=f"{width:g}u", l="0.13u", ng=1) for width in (1, 2, 4)}


def column_x(index):
    return LOGIC_X + index * PITCH


segments = {}
for index, (n_width, p_width, to_vdd, gate, n_drain, p_drain) in enumerate(COLUMNS):
    x = column_x(index)
    group.place(nmos[n_width], x, LOGIC_Y + 1.0 - n_width)
    group.place(pmos[p_width], x, PMOS_Y)

    # shared gate with its contact on the source side
    group.box(POLY, x + 0.34, LOGIC_Y + 1.1, x + 0.47, PMOS_Y - 0.1)
    group.box(POLY, x - 0.02, PAD_LEVEL - 0.15, x + 0.47, PAD_LEVEL + 0.15)
    group.contact(x + 0.13, PAD_LEVEL)
    if gate in TRACK_OF:
        level = TRACK_Y[TRACK_OF[gate]]
        group.box(METAL1, x + 0.025, PAD_LEVEL - 0.13, x + 0.235, level + 0.145)
        group.via1(x + 0.13, level, metal2=False)
        segments.setdefault((gate, TRACK_OF[gate]), []).append(x + 0.13)
    else:
        group.box(METAL1, x + 0.025, PAD_LEVEL - 0.13, x + 0.235, PAD_LEVEL + 0.32)

    # sources to the rails
    group.box(METAL1, x + 0.07, VSS_RAIL[1] - 0.1, x + 0.23, LOGIC_Y + 1.1 - n_width)
    if to_vdd:
        group.box(METAL1, x + 0.07, PMOS_Y + p_width - 0.1, x + 0.23, VDD_RAIL[0] + 0.1)

    # drains, joined through the channel where both carry the output
    through = n_drain == p_drain
    level = TRACK_Y[TRACK_OF[n_drain]] if n_drain in TRACK_OF else PAD_LEVEL
    group.box(METAL1, x + 0.58, LOGIC_Y + 0.9, x + 0.74, PMOS_Y + 0.1 if through else level + 0.145)
    group.via1(x + 0.66, level, metal2=n_drain not in TRACK_OF)
    if n_drain in TRACK_OF:
        segments.setdefault((n_drain, TRACK_OF[n_drain]), []).append(x + 0.66)

    # series pmos: drain of the vdd device to the source of the output device
    if not through:
        middle = PMOS_Y + p_width / 2
        group.box(METAL1, x + 0.58, middle - 0.15, column_x(index + 1) + 0.23, middle + 0.15)

for (_, track), xs in segments.items():
    group.box(METAL2, min(xs) - 0.15, TRACK_Y[track] - 0.13, max(xs) + 0.15, TRACK_Y[track] + 0.13)

# rails, ties and well
group.place(device("ptap1", w=f"{column_x(8) + 0.6 - STRIP:.2f}u", l=f"{VSS_RAIL[1] - VSS_RAIL[0]:g}u"),
            STRIP + 0.4, VSS_RAIL[0])
group.box(METAL1, 0, VSS_RAIL[0], column_x(8) + 1.0, VSS_RAIL[1])
group.place(device("ntap1", w=f"{column_x(8) - LOGIC_X + 0.5:.2f}u", l="1u"), LOGIC_X, VDD_RAIL[0] + 0.1)
group.box(METAL1, LOGIC_X - 0.3, VDD_RAIL[0], column_x(8) + 1.0, VDD_RAIL[1])
group.box(NWELL, LOGIC_X - 0.34, PMOS_Y - 0.31, column_x(8) + 1.21, VDD_RAIL[1] + 0.24)

# outputs down to the bus on metal3
drops = {"dump": column_x(2) + 0.66, "straight": column_x(3) + 1.2, "cross": column_x(5) + 1.2}
for line, x in drops.items():
    start = PAD_LEVEL if line == "dump" else TRACK_Y[2]
    group.via2(x, start)
    group.via2(x, BUS_Y[line])
    group.box(METAL3, x - 0.15, BUS_Y[line] - 0.15, x + 0.15, start + 0.15)

# control pins up to the top edge
for name, index in (("en", 0), ("sign", 8)):
    x = column_x(index) + 0.13
    group.via1(x, PAD_LEVEL)
    group.via2(x, PAD_LEVEL)
    group.box(METAL3, x - 0.15, PAD_LEVEL - 0.15, x + 0.15, HEIGHT - RING - 0.3)
    group.label(name, x, HEIGHT - RING - 0.6)

# ports
group.label("vcm", sum(VCM_X["main"]) / 2, 10.0)
core.label("vg", MAIN_CAP_X + sum(VG_X) / 2, 10.0)
group.label("vdd", column_x(4), sum(VDD_RAIL) / 2, PIN1)
core.label("vss", RING / 2, 20.0, PIN1)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
