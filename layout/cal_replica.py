import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import units  # noqa: E402

output = globals().get("output", "build/gds/cal_replica.gds")

# units in each copy's fixed capacitor, always the filter's FIXED_UNITS
FIXED_UNITS = 43

# side of the scale capacitor in um, retuned after extraction with xcscale in circuits/cal_replica.sp
SCALE_SIDE = 5.1

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cal_replica")

POLY, CONT = layout.layer(5, 0), layout.layer(6, 0)
METAL1, VIA1, METAL2 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0)
VIA2, METAL3 = layout.layer(29, 0), layout.layer(30, 0)
VIA3, METAL4 = layout.layer(49, 0), layout.layer(50, 0)
VIA4, METAL5 = layout.layer(66, 0), layout.layer(67, 0)
TOPVIA1, TOPMETAL1 = layout.layer(125, 0), layout.layer(126, 0)
NWELL = layout.layer(31, 0)
PIN2, PIN3, PIN_TOP = layout.layer(10, 2), layout.layer(30, 2), layout.layer(126, 2)


nm = units.nm


def device(name, **parameters):
    return units.device(layout, name, **parameters)


class Frame(units.Frame):
    def __init__(self, trans=db.Trans(), cell=top):
        super().__init__(trans, cell)

    def riser(self, low, x, y, half=0.31):
        """Pads and one cut a level from metal low (2 or 3) up to topmetal1, centred on x, y."""
        pads = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
        cuts = {2: VIA2, 3: VIA3, 4: VIA4}
        for level in range(low, 6):
            self.box(pads[level], x - half, y - half, x + half, y + half)
            if level < 5:
                self.via(cuts[level], x, y)
        self.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# copy array: the filter's unit on its pitch in 4 columns, the bank and its neighbour rows below the fixed
# block and a dummy row at the top. each bit fills whole rows beside its
# own switch, so that the wire on a bit node grows with its units. a bit node on topmetal1 couples to the
# rows beside it as strongly as a unit's fringe, so every bit group lies between a row on vc and a row on
# vss of the same drawing: the coupling then adds the same to vc with the bit on or off.
PITCH = units.CAP_PITCH
PLATE = 0.82
RING = 1.41
COLUMNS = 4
BANK = {1: 0, 3: 1, 5: 2, 7: 3, 8: 3, 10: 4, 11: 4, 12: 4, 13: 4}
VSS_ROWS = (0, 4, 9)
UNITS_IN_ROW = {4: 4, 3: 4, 2: 4, 1: 2, 0: 1}
FINGERS = {4: 4, 3: 4, 2: 4, 1: 2, 0: 1}

# the fixed capacitor fills rows 2 and 6 and a block of whole rows, less up to two holes in the block's
# centre row
FIXED_ROW_COUNT = -(-FIXED_UNITS // COLUMNS)
HOLE_COUNT = COLUMNS * FIXED_ROW_COUNT - FIXED_UNITS
if FIXED_ROW_COUNT < 3 or HOLE_COUNT > 2:
    raise ValueError(f"FIXED_UNITS {FIXED_UNITS}: the fixed rows hold 4 units each, less at most two holes")
FIXED_BLOCK = range(14, 12 + FIXED_ROW_COUNT)
DUMMY_ROW = FIXED_BLOCK[-1] + 1
ROWS = DUMMY_ROW + 1
FIXED_CENTRE = FIXED_BLOCK[len(FIXED_BLOCK) // 2]
HOLES = [(1, FIXED_CENTRE), (2, FIXED_CENTRE)][:HOLE_COUNT]


def column_x(column):
    return column * PITCH


def row_y(row):
    return row * PITCH


# left side of a copy: the top plate buses as in the filter, one for each row or group of rows, and under
# them the switch slices. right side: the bottom plate sheet and its face on vss.
BUS = (-3.1, -1.45)
DUMMY_END = -6.39
FACE = (column_x(COLUMNS) - PLATE, 16.5)
COPY_PITCH = 24.6
COPIES = 5

# switch slices, one pair in each bank row: xs from vc to the bit node, xg from the bit node to vss
XS_RIGHT = -2.92
XG_RIGHT = -6.02
STACK_X = -2.3
VC_X = -4.3
VSS_X = -9.6
TIE_X = -10.0
ON_LINE = 0.9
OFF_LINE = 1.45

switch = {fingers: device("nmos", w=f"{0.15 * fingers:.2f}u", l="0.13u", ng=fingers) for fingers in (1, 2, 4)}
cap = units.capacitor(layout)
resistor = units.resistor(layout)


def unit_at(frame, column, row):
    frame.place(cap, column_x(column), row_y(row))


def plate(frame, column, row):
    x, y = column_x(column), row_y(row)
    frame.box(TOPMETAL1, x - PLATE, y - PLATE, x + PLATE, y + PLATE)
    frame.box(METAL5, x - RING, y - RING, x + RING, y + RING)


def groups():
    """Runs of rows that share a top plate bus: each bank group, each single row, the fixed block."""
    runs = [[row] for row in (*VSS_ROWS, 2, 6)] + [list(FIXED_BLOCK)]
    for bit in range(5):
        runs.append([row for row, value in BANK.items() if value == bit])
    return runs


def draw_array(frame):
    holes = set(HOLES)
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (column, row) in holes:
                plate(frame, column, row)
            else:
                unit_at(frame, column, row)

    # dummy row at the top end, shorted across its plates at the left end and left floating
    y = row_y(DUMMY_ROW)
    frame.box(TOPMETAL1, DUMMY_END, y - PLATE, column_x(COLUMNS - 1) + PLATE, y + PLATE)
    frame.box(METAL5, DUMMY_END, y - RING, column_x(COLUMNS - 1) + RING, y + RING)
    frame.topvias(DUMMY_END, y - PLATE, -2.2, y + PLATE)

    # top plates: rows bridged on topmetal1 to their bus, dummy units of a part row to the face
    for row in range(DUMMY_ROW):
        y = row_y(row)
        count = UNITS_IN_ROW[BANK[row]] if row in BANK else COLUMNS
        frame.box(TOPMETAL1, BUS[1] - 0.01, y - PLATE, column_x(count - 1), y + PLATE)
        if count < COLUMNS:
            frame.box(TOPMETAL1, column_x(count), y - PLATE, FACE[0] + 0.01, y + PLATE)
    for rows in groups():
        frame.box(TOPMETAL1, BUS[0], row_y(min(rows)) - PLATE, BUS[1], row_y(max(rows)) + PLATE)

    # vc rows down to the copy's vc vertical, vss rows to its vss vertical
    for row in sorted({2, 6, FIXED_BLOCK[0], FIXED_CENTRE, FIXED_BLOCK[-1]}):
        y = row_y(row)
        frame.riser(3, STACK_X, y)
        frame.box(METAL3, VC_X - 0.2, y - 0.2, STACK_X, y + 0.2)
    for row in VSS_ROWS:
        y = row_y(row)
        frame.riser(2, STACK_X, y)
        frame.box(METAL2, VSS_X - 0.2, y - 0.14, STACK_X, y + 0.14)
        frame.via(VIA2, VSS_X, y)

    # bottom plates: bridged along each row in the ring bands, outside the topmetal1 bridges, into a
    # sheet with topvia1 up to the face
    for row in range(DUMMY_ROW):
        y = row_y(row)
        for low, high in ((y - RING, y - PLATE), (y + PLATE, y + RING)):
            frame.box(METAL5, 0, low, FACE[1], high)
    span = (row_y(0) - RING, row_y(DUMMY_ROW - 1) + RING)
    frame.box(METAL5, column_x(COLUMNS - 1) + RING - 0.01, span[0], FACE[1], span[1])
    frame.topvias(FACE[0], span[0], FACE[1], span[1])
    frame.box(TOPMETAL1, FACE[0], BOTTOM_STRAP[0], FACE[1], row_y(DUMMY_ROW) + PLATE)


def draw_slice(frame, row):
    """The switch pair of one bank row. Each full row holds the same slice, so the wire on a bit node
    grows with its units."""
    bit = BANK[row]
    fingers = FINGERS[bit]
    y = row_y(row)
    y0 = y - 0.3
    length = 0.3 + 0.57 * fingers
    drains, sources = [], []
    for right, line, gate in ((XS_RIGHT, ON_LINE, "on"), (XG_RIGHT, OFF_LINE, "off")):
        x0 = right - length
        frame.place(switch[fingers], x0, y0)

        # gate bar above the diffusion, strapped on metal1 and raised to the bit's line
        frame.box(POLY, x0 + 0.285, y0 + 0.38, x0 + 0.585 + 0.57 * (fingers - 1), y0 + 0.72)
        for finger in range(fingers):
            frame.contact(x0 + 0.435 + 0.57 * finger, y0 + 0.57)
        frame.box(METAL1, x0 + 0.305, y0 + 0.49, x0 + 0.565 + 0.57 * (fingers - 1), y0 + 0.65)
        frame.box(METAL1, x0 + 0.33, y0 + 0.49, x0 + 0.54, y + line + 0.145)
        frame.via1(x0 + 0.435, y + line)

        # drains on the strap through the diffusion, sources down to their own strap
        centres = [x0 + 0.15 + 0.57 * strip for strip in range(fingers + 1)]
        for index, x in enumerate(centres):
            if index % 2:
                frame.via1(x, y0 + 0.15)
                frame.box(METAL1, x - 0.105, y0 - 0.2, x + 0.105, y0 + 0.295)
                drains.append(x)
            else:
                frame.box(METAL1, x - 0.08, y0 - 0.595, x + 0.08, y0 + 0.28)
                frame.via1(x, y0 - 0.45)
        sources.append((gate, centres[0::2]))

    frame.box(METAL2, min(drains) - 0.15, y0 + 0.01, STACK_X + 0.31, y0 + 0.29)
    frame.riser(2, STACK_X, y0 + 0.15)
    for gate, centres in sources:
        if gate == "on":
            frame.box(METAL2, min(min(centres) - 0.15, VC_X - 0.2), y0 - 0.59, max(centres) + 0.15, y0 - 0.31)
            frame.via(VIA2, VC_X, y0 - 0.45)
        else:
            frame.box(METAL2, VSS_X - 0.2, y0 - 0.59, max(centres) + 0.15, y0 - 0.31)
            frame.via1(TIE_X + 0.39, y0 - 0.45)
            frame.via(VIA2, VSS_X, y0 - 0.45)


def draw_copy(frame, index):
    draw_array(frame)
    for row in BANK:
        draw_slice(frame, row)

    # substrate tie beside the slices
    low, high = row_y(1) - 1.0, row_y(max(BANK)) + 1.6
    frame.place(device("ptap1", w="0.78u", l=f"{high - low:.2f}u"), TIE_X, low)

    # vc up the copy to the strap above the array
    frame.box(METAL3, VC_X - 0.2, row_y(1) - 1.0, VC_X + 0.2, VC_STRAP[1] - 0.5)
    frame.riser(3, VC_X, sum(VC_STRAP) / 2)

    # vss of the slices down to the strap below the array
    if index:
        frame.box(METAL3, VSS_X - 0.2, BOTTOM_STRAP[0], VSS_X + 0.2, max(high, row_y(max(VSS_ROWS)) + 0.2))
    frame.riser(3, VSS_X, sum(BOTTOM_STRAP) / 2)


# straps: vss below the arrays joining the faces, vc above them
BOTTOM_STRAP = (-4.6, -2.46)
VC_STRAP = (row_y(DUMMY_ROW) + PLATE + 1.64, row_y(DUMMY_ROW) + PLATE + 3.74)
LAST = (COPIES - 1) * COPY_PITCH

for index in range(COPIES):
    draw_copy(Frame().moved(index * COPY_PITCH, 0), index)
core = Frame()
core.box(TOPMETAL1, VSS_X - 0.9, BOTTOM_STRAP[0], LAST + FACE[1], BOTTOM_STRAP[1])
core.label("vss", LAST + FACE[1] - 1.0, sum(BOTTOM_STRAP) / 2, PIN_TOP)

# bank gate lines, one pair through every copy in each bank row, from a trunk for each line
TRUNK_ORDER = [(gate, bit) for bit in (4, 3, 2, 1, 0) for gate in ("on", "off")]
TRUNK_X = {key: -10.8 - 0.65 * index for index, key in enumerate(TRUNK_ORDER)}
line_end = LAST + XS_RIGHT
for row, bit in BANK.items():
    y = row_y(row)
    for gate, offset in (("on", ON_LINE), ("off", OFF_LINE)):
        x = TRUNK_X[(gate, bit)]
        core.box(METAL2, x - 0.2, y + offset - 0.14, line_end, y + offset + 0.14)
        core.via(VIA2, x, y + offset)

# trim inputs and line drivers below the arrays: for each bit an input inverter, the on driver and the
# off driver, which takes the on line as its input. each line climbs above those to its left.
DRIVER_X = -8.0
VDD_Y = -13.0
PMOS_Y = VDD_Y - 2.7
NMOS_Y = PMOS_Y - 2.6
TIE_Y = NMOS_Y - 1.4
FLAG_Y = NMOS_Y + 1.8
LINE_Y = [VDD_Y + 2.2 + 0.6 * index for index in range(10)]
VDD_X = -21.0


def gate_flag(x, flag):
    """Poly flag left of a gate at x, contacted and taken up to metal2."""
    core.box(POLY, x - 0.35, flag - 0.15, x + 0.47, flag + 0.15)
    core.contact(x - 0.2, flag)
    core.box(METAL1, x - 0.35, flag - 0.18, x - 0.05, flag + 0.18)
    core.via(VIA1, x - 0.2, flag)


def inverter(x, nmos, pmos, tie, n_y, p_y, flag, rail):
    """Inverter with its input on a poly flag left of the gate and its output on a metal2 vertical over
    the drains. Returns the output x."""
    core.place(nmos, x, n_y)
    core.place(pmos, x, p_y)
    core.box(POLY, x + 0.34, n_y + 0.5, x + 0.47, p_y)
    gate_flag(x, flag)
    core.box(METAL2, x - 0.39, flag - 0.14, x - 0.01, flag + 0.14)

    # sources to the rails
    core.box(METAL1, x + 0.07, tie + 0.3, x + 0.23, n_y + 0.1)
    core.box(METAL1, x + 0.07, p_y + 0.9, x + 0.23, rail + 0.3)

    # drains joined on metal2
    core.via1(x + 0.66, n_y + 0.25)
    core.via1(x + 0.66, p_y + 0.5)
    return x + 0.66


def rails(x, tie_width, well_width, tie, p_y, rail):
    """Substrate tie and well tie of a driver row, each joined at its nearer end to its vertical."""
    core.place(device("ptap1", w=f"{tie_width:g}u", l="0.78u"), x, tie - 0.2)
    end = x + 0.3 if abs(x - VSS_X) < abs(x + tie_width - VSS_X) else x + tie_width - 0.3
    core.via1(end, tie + 0.19)
    core.box(METAL2, min(VSS_X, end) - 0.25, tie + 0.05, max(VSS_X, end) + 0.25, tie + 0.33)
    core.via(VIA2, VSS_X, tie + 0.19)
    core.place(device("ntap1", w=f"{well_width:g}u", l="1u"), x, rail)
    core.box(NWELL, x - 0.3, p_y - 0.31, x + well_width + 0.3, rail + 1.24)
    core.via1(x + 0.3, rail + 0.5)
    core.box(METAL2, min(VDD_X, x + 0.3) - 0.2, rail + 0.3, max(VDD_X, x + 0.3) + 0.2, rail + 0.7)
    core.via(VIA2, VDD_X, rail + 0.5)


small_n, small_p = device("nmos", w="0.5u", l="0.13u", ng=1), device("pmos", w="1u", l="0.13u", ng=1)
large_n, large_p = device("nmos", w="1u", l="0.13u", ng=1), device("pmos", w="2u", l="0.13u", ng=1)
rails(DRIVER_X - 2.0, 32.0, 32.0, TIE_Y, PMOS_Y, VDD_Y)
for index, bit in enumerate((4, 3, 2, 1, 0)):
    x = DRIVER_X + 6.0 * index
    stage = (TIE_Y, NMOS_Y, PMOS_Y, FLAG_Y, VDD_Y)
    inverse = inverter(x, small_n, small_p, *stage)
    core.box(METAL2, inverse - 0.14, NMOS_Y + 0.05, inverse + 0.14, PMOS_Y + 0.7)
    core.box(METAL2, inverse - 0.14, FLAG_Y - 0.14, x + 2.0 - 0.06, FLAG_Y + 0.14)
    on = inverter(x + 2.0, large_n, large_p, *stage)
    core.box(METAL2, on - 0.14, FLAG_Y - 0.14, x + 4.0 - 0.06, FLAG_Y + 0.14)
    off = inverter(x + 4.0, large_n, large_p, *stage)
    for gate, driven in (("on", on), ("off", off)):
        line = LINE_Y[TRUNK_ORDER.index((gate, bit))]
        trunk = TRUNK_X[(gate, bit)]
        core.box(METAL2, driven - 0.14, NMOS_Y + 0.05, driven + 0.14, line + 0.14)
        core.box(METAL2, trunk - 0.2, line - 0.14, driven + 0.14, line + 0.14)
        core.via(VIA2, trunk, line)
        top_row = max(row for row, value in BANK.items() if value == bit)
        offset = ON_LINE if gate == "on" else OFF_LINE
        core.box(METAL3, trunk - 0.2, line - 0.2, trunk + 0.2, row_y(top_row) + offset + 0.2)

    # trim pin below the row
    core.box(METAL2, x - 0.34, TIE_Y - 1.2, x - 0.06, FLAG_Y)
    core.label(f"trim{bit}", x - 0.2, TIE_Y - 1.0)

# reset: two inverters to the gate of the switch that empties vc, beside the copies' left edge
RESET_X = -19.5
RESET_VDD = VC_STRAP[0] - 8.0
RESET_P = RESET_VDD - 2.7
RESET_N = RESET_P - 2.6
RESET_TIE = RESET_N - 1.4
RESET_FLAG = RESET_N + 1.8
reset_stage = (RESET_TIE, RESET_N, RESET_P, RESET_FLAG, RESET_VDD)
rails(RESET_X - 2.0, 10.5, 6.0, RESET_TIE, RESET_P, RESET_VDD)
inverse = inverter(RESET_X, small_n, small_p, *reset_stage)
core.box(METAL2, inverse - 0.14, RESET_N + 0.05, inverse + 0.14, RESET_P + 0.7)
core.box(METAL2, inverse - 0.14, RESET_FLAG - 0.14, RESET_X + 2.0 - 0.06, RESET_FLAG + 0.14)
reset_on = inverter(RESET_X + 2.0, small_n, small_p, *reset_stage)
core.box(METAL2, reset_on - 0.14, RESET_N + 0.05, reset_on + 0.14, RESET_P + 0.7)
core.box(METAL2, RESET_X - 0.34, RESET_TIE - 1.2, RESET_X - 0.06, RESET_FLAG)
core.label("reset", RESET_X - 0.2, RESET_TIE - 1.0)

# the switch itself, beyond the well, gate from above, drain to the left copy's vc vertical
x = RESET_X + 7.0
flag = RESET_N + 2.5
core.place(device("nmos", w="2u", l="0.13u", ng=1), x, RESET_N)
core.box(POLY, x + 0.34, RESET_N + 2.0, x + 0.47, flag + 0.15)
gate_flag(x, flag)
core.box(METAL2, reset_on - 0.14, flag - 0.14, x - 0.01, flag + 0.14)
core.box(METAL1, x + 0.07, RESET_TIE + 0.3, x + 0.23, RESET_N + 0.1)
core.via1(x + 0.66, RESET_N + 1.0)
core.box(METAL2, x + 0.51, RESET_N + 0.86, VC_X + 0.2, RESET_N + 1.14)
core.via(VIA2, VC_X, RESET_N + 1.0)

# supplies of the two driver rows: vdd up the left edge, vss on the left copy's slice vertical, which
# also takes the end of the resistor string
core.box(METAL3, VDD_X - 0.2, VDD_Y, VDD_X + 0.2, RESET_VDD + 0.7)
core.label("vdd", VDD_X, VDD_Y + 2.0, PIN3)

# vc strap, with the scale capacitor below its right end; the capacitor's bottom plate joins the last
# copy's sheet
core.box(TOPMETAL1, DUMMY_END, VC_STRAP[0], LAST + FACE[1] + 1.65 + SCALE_SIDE + 0.5, VC_STRAP[1])
scale_x, scale_y = LAST + FACE[1] + 1.7, row_y(FIXED_BLOCK[0])
if scale_y + SCALE_SIDE > VC_STRAP[0]:
    raise ValueError(f"SCALE_SIDE {SCALE_SIDE}: the scale capacitor reaches the vc strap")
core.place(device("cmim", w=f"{SCALE_SIDE:g}u", l=f"{SCALE_SIDE:g}u"), scale_x, scale_y)
core.box(TOPMETAL1, scale_x, scale_y + SCALE_SIDE - 0.5, scale_x + min(SCALE_SIDE, 2.0), VC_STRAP[0] + 0.5)
core.box(METAL5, LAST + FACE[1] - 0.5, scale_y, scale_x, scale_y + min(SCALE_SIDE, 4.0))
core.label("vc", scale_x + SCALE_SIDE / 2, sum(VC_STRAP) / 2, PIN_TOP)

# vr capacitor beside the last copy, its bottom plate on the same sheet
VR_SIDE = 30.0
vr_x, vr_y = scale_x, 5.0
core.place(device("cmim", w=f"{VR_SIDE:g}u", l=f"{VR_SIDE:g}u"), vr_x, vr_y)
core.box(METAL5, LAST + FACE[1] - 0.5, vr_y + 5.0, vr_x, vr_y + VR_SIDE - 5.0)

# vss shield between the vc strap and the string, whose nodes would otherwise take the ramp's current
SHIELD = (VC_STRAP[1] + 1.64, VC_STRAP[1] + 3.28)
core.box(TOPMETAL1, VSS_X - 0.9, SHIELD[0], vr_x + VR_SIDE - 8.0, SHIELD[1])
core.riser(3, VSS_X, sum(SHIELD) / 2)

# resistor string above the shield: 25 columns of 6 units, each joined to the next on topmetal1 only,
# so that the current passes every unit's own stacks as in the filter. vr enters at the bottom of the
# right column and vss leaves at the top of the left one.
STRING_COLUMNS = 25
STRING_ROWS = 6
STRING_PITCH = (5.6, 11.17)
string_x = vr_x + VR_SIDE - 2.0 - 2.0
string_y = SHIELD[1] + 1.64 + 4.765
low, high = units.RES_LOW, units.RES_HIGH
for column in range(STRING_COLUMNS):
    x = string_x - STRING_PITCH[0] * column
    for row in range(STRING_ROWS):
        y = string_y + STRING_PITCH[1] * row
        core.place(resistor, x, y)
        if row:
            core.box(TOPMETAL1, x + low[0], y - STRING_PITCH[1] + high[3] - 0.01, x + low[2], y + low[1] + 0.01)
    if column:
        row = STRING_ROWS - 1 if column % 2 else 0
        y = string_y + STRING_PITCH[1] * row
        band = high if column % 2 else low
        core.box(TOPMETAL1, x + band[0], y + band[1], x + STRING_PITCH[0] + band[2], y + band[3])

# vr from its capacitor to the first unit, vss from the last unit to the left vss vertical
core.box(TOPMETAL1, string_x + low[0], vr_y + VR_SIDE - 2.0, string_x + low[2], string_y + low[1] + 0.01)
core.label("vr", string_x, vr_y + VR_SIDE + 5.0, PIN_TOP)
end_x = string_x - STRING_PITCH[0] * (STRING_COLUMNS - 1)
end_y = string_y + STRING_PITCH[1] * (STRING_ROWS - 1)
core.box(TOPMETAL1, VSS_X - 0.9, end_y + high[1], end_x + high[2], end_y + high[3])
core.riser(3, VSS_X, end_y + (high[1] + high[3]) / 2)
core.box(METAL3, VSS_X - 0.2, TIE_Y, VSS_X + 0.2, end_y + high[3] - 0.5)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
