"""Unit cells of the polyphase filter and the drawing frame, shared by the filter and the calibration replica.

capacitor(layout): cap_cmim 1.62u x 1.62u, one bank LSB, centred on the origin.
    top plate     TopMetal1, CAP_TOP, a square of the minimum TopMetal1 width over the MIM
    bottom plate  Metal5, CAP_BOTTOM; the ring outside the MIM (CAP_RING and beyond) takes Via4 from below
    Placed on CAP_PITCH in x and y, neighbouring top plates are exactly the TopMetal1 space apart, so a
    TopMetal1 bridge of the plate's own width joins two of them, and a Metal5 bridge joins two bottom plates.

resistor(layout): rppd 4u x 1.27u, about 100 ohm, body centred on the origin with the current along y.
    terminals     TopMetal1, RES_LOW (below the body) and RES_HIGH (above it), each with a full via stack
                  from the poly contacts, which belongs to the unit and so is the same in every copy.
"""

import klayout.db as db

CAP_SIZE = 1.62
CAP_PITCH = 3.28
CAP_TOP = (-0.82, -0.82, 0.82, 0.82)
CAP_BOTTOM = (-1.41, -1.41, 1.41, 1.41)
CAP_RING = 0.81

RES_WIDTH = 4.0
RES_LENGTH = 1.27
RES_LOW = (-1.98, -4.765, 1.98, -0.835)
RES_HIGH = (-1.98, 0.835, 1.98, 4.765)

LAYERS = {
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}


def nm(value):
    return int(round(value * 1000))


_nm = nm


def device(layout, name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


class Frame:
    """Drawing in um in one cell under a transformation, as the filter and the replica draw."""

    def __init__(self, trans, cell):
        self.trans = trans
        self.cell = cell
        layout = cell.layout()
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.layers["cont"] = layout.layer(6, 0)
        self.layers["pin2"] = layout.layer(10, 2)

    def moved(self, x, y):
        return type(self)(self.trans * db.Trans(nm(x), nm(y)), self.cell)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(layer).insert(shape.transformed(self.trans))

    def place(self, cell, x, y, rotation=0):
        self.cell.insert(db.CellInstArray(cell.cell_index(), self.trans * db.Trans(rotation, False, nm(x), nm(y))))

    def cuts(self, layer, x1, y1, x2, y2, size=0.19, pitch=0.48, margin=0.05):
        def centres(low, high):
            count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
            start = (low + high) / 2 - (count - 1) * pitch / 2
            return [round(start + pitch * index, 3) for index in range(count)]

        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        found = 0
        for x in centres(x1, x2):
            for y in centres(y1, y2):
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
                found += 1
        return found

    def topvias(self, x1, y1, x2, y2):
        return self.cuts(self.layers["topvia1"], x1, y1, x2, y2, 0.42, 0.84, 0.42)

    def via(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y):
        self.via(self.layers["via1"], x, y)
        self.box(self.layers["metal1"], x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def contact(self, x, y):
        self.box(self.layers["cont"], x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def label(self, text, x, y, pin=None):
        pin = self.layers["pin2"] if pin is None else pin
        self.box(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(pin).insert(db.Text(text, self.trans * db.Trans(nm(x), nm(y))))


def _box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(_nm(x1), _nm(y1), _nm(x2), _nm(y2)))


def _cuts(cell, layer, size, pitch, margin, x1, y1, x2, y2):
    # an array of square cuts centred in the box, each at least margin inside it
    def centres(low, high):
        count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
        start = (low + high) / 2 - (count - 1) * pitch / 2
        return [round(start + pitch * index, 3) for index in range(count)]

    half = size / 2
    for x in centres(x1, x2):
        for y in centres(y1, y2):
            _box(cell, layer, x - half, y - half, x + half, y + half)


def _stack(cell, x1, y1, x2, y2):
    # metal1 to topmetal1 over one box, every via level filled
    for metal in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"):
        _box(cell, metal, x1, y1, x2, y2)
    for via in ("via1", "via2", "via3", "via4"):
        _cuts(cell, via, 0.19, 0.48, 0.05, x1, y1, x2, y2)
    _cuts(cell, "topvia1", 0.42, 0.84, 0.42, x1, y1, x2, y2)


def _pcell(layout, name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


def capacitor(layout):
    cell = layout.cell("ppf_cap_unit")
    if cell is not None:
        return cell
    cell = layout.create_cell("ppf_cap_unit")
    device = _pcell(layout, "cmim", w=f"{CAP_SIZE}u", l=f"{CAP_SIZE}u")
    half = CAP_SIZE / 2
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(_nm(-half), _nm(-half))))

    # the kit draws the top plate narrower than the topmetal1 minimum width
    _box(cell, "topmetal1", *CAP_TOP)
    return cell


def resistor(layout):
    cell = layout.cell("ppf_res_unit")
    if cell is not None:
        return cell
    cell = layout.create_cell("ppf_res_unit")
    device = _pcell(layout, "rppd", w=f"{RES_WIDTH}u", l=f"{RES_LENGTH}u")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(_nm(-RES_WIDTH / 2), _nm(-RES_LENGTH / 2))))

    # contact heads widened into stacks outward from the body. the terminals keep the topmetal1 space
    # across the body, and each via level holds 64 cuts, so a stack adds about 0.7 ohm.
    for x1, y1, x2, y2 in (RES_LOW, RES_HIGH):
        _stack(cell, x1, y1, x2, y2)
    return cell
