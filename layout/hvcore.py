# hvcore layout
import os
import sys

import klayout.db as db

DEVICES = os.environ.get("DEVICE_DIR", "build/devices")
OUTPUT = os.environ.get("LAYOUT_GDS", "build/gds/hvcore.gds")

PORTS = "VDD VSS VPP VDDDRV VPPDRV CLK EN IN IBF OUT".split()
SUPPLIES = "VDD VDDDRV VPP VPPDRV IBF VSS".split()
LATCH = ["A", "B"]
FAST = ["INTX", "INT", "INTN", "PA", "PB"]

# One row, left to right. MOS: cell, source, gate, drain, body.
# Resistor: cell, end, end, body. Capacitor: unit cell, top plate, bottom plate, units across, units up.
# A leading "~" mirrors the item about its own vertical axis.
# The input gates sit beside the B plate driver, so that INT stays short and only INTX crosses the latch.
CLOCK = [
    ("Mck1", "pmos_w1_l0p5", "VDD", "CLK", "CLKN", "VDD"),
    ("Mck2", "nmos_w0p42_l0p5", "VSS", "CLK", "CLKN", "VSS"),
    ("Mck3", "pmos_w1_l0p5", "VDD", "CLKN", "CLKB", "VDD"),
    ("Mck4", "nmos_w0p42_l0p5", "VSS", "CLKN", "CLKB", "VSS"),
    ("Mdc1", "pmos_w0p42_l1", "VDD", "CLKN", "DC1", "VDD"),
    ("Mdc2", "nmos_w0p42_l2", "VSS", "CLKN", "DC1", "VSS"),
    ("Cdc1", "mim_4", "DC1", "VSS", 1, 1),
    ("Mdc3", "pmos_w0p42_l1", "VDD", "DC1", "CLKDN", "VDD"),
    ("Mdc4", "nmos_w0p42_l2", "VSS", "DC1", "CLKDN", "VSS"),
    ("Cdc2", "mim_4", "CLKDN", "VSS", 1, 1),
    ("Mrf1", "pmos_w1_l0p5", "VDD", "CLKB", "RN", "VDD"),
    ("Mrf2", "pmos_w1_l0p5", "VDD", "CLKDN", "RN", "VDD"),
    ("Mrf3", "nmos_w0p84_l0p5", "RF1", "CLKB", "RN", "VSS"),
    ("Mrf4", "nmos_w0p84_l0p5", "VSS", "CLKDN", "RF1", "VSS"),
]

STEER_A = [
    ("Msa1", "pmos_w1_l0p5", "VDD", "RN", "YA", "VDD"),
    ("Msa2", "pmos_w1_l0p5", "VDD", "INTDN", "YA", "VDD"),
    ("Msa3", "nmos_w0p84_l0p5", "SA1", "RN", "YA", "VSS"),
    ("Msa4", "nmos_w0p84_l0p5", "VSS", "INTDN", "SA1", "VSS"),
    ("Msa9", "pmos_w1_l0p5", "VDD", "GAN", "GA", "VDD"),
    ("Msa10", "nmos_w0p42_l0p5", "VSS", "GAN", "GA", "VSS"),
    ("Msa6", "pmos_w1_l0p5", "VDD", "YA", "GAN", "VDD"),
    ("Msa8", "nmos_w0p84_l0p5", "VSS", "YA", "SA2", "VSS"),
    ("Msa7", "nmos_w0p84_l0p5", "SA2", "INTX", "GAN", "VSS"),
    ("Msa5", "pmos_w1_l0p5", "VDD", "INTX", "GAN", "VDD"),
    ("Mpa1", "pmos_w4_l0p5", "VDD", "INTX", "PA", "VDD"),
    ("Mpa2", "nmos_w2_l0p5", "VSS", "INTX", "PA", "VSS"),
]

# Latch, pull-downs, resistors and coupling capacitors, mirrored about the centre of the VFLOOR well
LATCH_LEFT = [
    ("Rpd1", "res_l17", "VSS", "SA", "VSS"),
    ("Mg1", "pmos_w0p42_l0p5", "VPPDRV", "A", "G", "VPPDRV"),
    ("Ca", "mim_3p6", "A", "PA", 1, 1),
    ("Mpd1", "nmos_w1_l0p5", "SA", "GA", "A", "VSS"),
]
LATCH_PMOS = ("Mla1", "pmos_w0p42_l3", "VPP", "B", "A", "VPP")
VFLOOR_WELL = [
    ("Mla3", "nmos_w0p42_l0p5", "IBF", "B", "A", "IBF"),
    ("Mg2", "nmos_w0p42_l2", "IBF", "A", "G", "IBF"),
    ("~Mla4", "nmos_w0p42_l0p5", "IBF", "A", "B", "IBF"),
]
LATCH_PMOS_MIRRORED = ("~Mla2", "pmos_w0p42_l3", "VPP", "A", "B", "VPP")
LATCH_RIGHT = [
    ("~Mpd2", "nmos_w1_l0p5", "SB", "GB", "B", "VSS"),
    ("~Cb", "mim_3p6", "B", "PB", 1, 1),
    ("~Mup", "pmos_w1_l0p5", "VPPDRV", "G", "OUT", "VPPDRV"),
    ("~Rpd2", "res_l17", "VSS", "SB", "VSS"),
]

INPUT = [
    ("~Mpb2", "nmos_w2_l0p5", "VSS", "INT", "PB", "VSS"),
    ("~Mpb1", "pmos_w4_l0p5", "VDD", "INT", "PB", "VDD"),
    ("Min3", "pmos_w2_l0p5", "VDD", "INT", "INTX", "VDD"),
    ("Min4", "nmos_w1_l0p5", "VSS", "INT", "INTX", "VSS"),
    ("Min2", "nmos_w1_l0p5", "VSS", "INTN", "INT", "VSS"),
    ("Min1", "pmos_w2_l0p5", "VDD", "INTN", "INT", "VDD"),
    ("Men1", "pmos_w1_l0p5", "VDD", "IN", "INTN", "VDD"),
    ("Men2", "pmos_w1_l0p5", "VDD", "EN", "INTN", "VDD"),
    ("Men3", "nmos_w0p84_l0p5", "EN1", "IN", "INTN", "VSS"),
    ("Men4", "nmos_w0p84_l0p5", "VSS", "EN", "EN1", "VSS"),
]

# Every other gate on INT, next to the input
INT_LOADS = [
    ("Msb7", "nmos_w0p84_l0p5", "SB2", "INT", "GBN", "VSS"),
    ("Msb5", "pmos_w1_l0p5", "VDD", "INT", "GBN", "VDD"),
    ("Mdi1", "pmos_w0p42_l1", "VDD", "INT", "DI1", "VDD"),
    ("Mdi2", "nmos_w0p42_l2", "VSS", "INT", "DI1", "VSS"),
    ("Mnd3", "nmos_w0p84_l0p5", "VSS", "INT", "ND", "VSS"),
    ("Mnd1", "pmos_w2_l0p5", "VDDDRV", "INT", "ND1", "VDDDRV"),
]

STEER_B = [
    ("Msb6", "pmos_w1_l0p5", "VDD", "YB", "GBN", "VDD"),
    ("Msb8", "nmos_w0p84_l0p5", "VSS", "YB", "SB2", "VSS"),
    ("Msb10", "nmos_w0p42_l0p5", "VSS", "GBN", "GB", "VSS"),
    ("Msb9", "pmos_w1_l0p5", "VDD", "GBN", "GB", "VDD"),
    ("Msb1", "pmos_w1_l0p5", "VDD", "RN", "YB", "VDD"),
    ("Msb2", "pmos_w1_l0p5", "VDD", "INTD", "YB", "VDD"),
    ("Msb3", "nmos_w0p84_l0p5", "SB1", "RN", "YB", "VSS"),
    ("Msb4", "nmos_w0p84_l0p5", "VSS", "INTD", "SB1", "VSS"),
]

INPUT_DELAY = [
    ("Cdi1", "mim_4", "DI1", "VSS", 1, 1),
    ("Mdi3", "pmos_w0p42_l1", "VDD", "DI1", "INTD", "VDD"),
    ("Mdi4", "nmos_w0p42_l2", "VSS", "DI1", "INTD", "VSS"),
    ("Cdi2", "mim_4", "INTD", "VSS", 1, 1),
    ("Mdi5", "pmos_w1_l0p5", "VDD", "INTD", "INTDN", "VDD"),
    ("Mdi6", "nmos_w0p42_l0p5", "VSS", "INTD", "INTDN", "VSS"),
]

DRIVER = [
    ("Mnd2", "pmos_w2_l0p5", "ND1", "DL4", "ND", "VDDDRV"),
    ("Mnd4", "nmos_w0p84_l0p5", "VSS", "DL4", "ND", "VSS"),
    ("Mdn", "nmos_w1_l0p5", "VSS", "ND", "OUT", "VSS"),
    ("Mdl1", "pmos_w0p42_l1", "VDDDRV", "INTD", "DL1", "VDDDRV"),
    ("Mdl2", "nmos_w0p42_l2", "VSS", "INTD", "DL1", "VSS"),
    ("Cdl1", "mim_6", "DL1", "VSS", 1, 1),
    ("Mdl3", "pmos_w0p42_l1", "VDDDRV", "DL1", "DL2", "VDDDRV"),
    ("Mdl4", "nmos_w0p42_l2", "VSS", "DL1", "DL2", "VSS"),
    ("Cdl2", "mim_6", "DL2", "VSS", 1, 1),
    ("Mdl5", "pmos_w0p42_l1", "VDDDRV", "DL2", "DL3", "VDDDRV"),
    ("Mdl6", "nmos_w0p42_l2", "VSS", "DL2", "DL3", "VSS"),
    ("Cdl3", "mim_6", "DL3", "VSS", 1, 1),
    ("Mdl7", "pmos_w0p42_l1", "VDDDRV", "DL3", "DL4", "VDDDRV"),
    ("Mdl8", "nmos_w0p42_l2", "VSS", "DL3", "DL4", "VSS"),
    ("Cdl4", "mim_6", "DL4", "VSS", 1, 1),
]

FLOOR = [
    ("Md1", "pmos_w2_l0p7", "VPP", "MID", "MID", "VPP"),
    ("Md2", "pmos_w2_l0p7", "MID", "IBF", "IBF", "MID"),
]

# Floor capacitor below the row: 50 x 50 um as nine units, because the generator draws at most 30 um a side.
# Top plate on VSS, bottom plate on VFLOOR.
FLOOR_CAP = ("Cf", "mim_16p665", "VSS", "IBF", 9, 1)

# Clearances between item outlines
GAP = 1.2
GAP_WELLS = 2.2

# Deep n-well: n-well ring, its tap, and room around the devices inside
DNW_NW_OUT = 0.4
DNW_NW_IN = 1.03
DNW_INSIDE = 0.7
DNW_DEVICE_GAP = 0.4

# Routing channel above the row
CHANNEL_GAP = 1.0
TRACK_PITCH = 0.6
LATCH_PITCH = 2.0
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001


def layer(number, datatype):
    return layout.layer(number, datatype)


NWELL = layer(64, 20)
DNWELL = layer(64, 18)
TAP = layer(65, 44)
NSDM = layer(93, 44)
HVI = layer(75, 20)
LICON = layer(66, 44)
LI = layer(67, 20)
MCON = layer(67, 44)
MET1 = layer(68, 20)
MET1_LABEL = layer(68, 5)
VIA1 = layer(68, 44)
MET2 = layer(69, 20)
VIA2 = layer(69, 44)
MET3 = layer(70, 20)
VIA3 = layer(70, 44)
MET4 = layer(71, 20)
CAPM = layer(89, 44)

top = layout.create_cell("hvcore")


def snap(value):
    return round(value / GRID) * GRID


def box(lay, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(lay).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(lay, x, y, size):
    rect(lay, x, y, size, size)


def rect(lay, x, y, width, height):
    x, y = snap(x), snap(y)
    box(lay, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# Read device cells
cells = {}


def device(name):
    if name not in cells:
        source = db.Layout()
        source.read(os.path.join(DEVICES, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        cells[name] = cell
    return cells[name]


def shapes_on(cell, lay):
    return [shape.dbbox() for shape in cell.shapes(lay).each()]


class Item:
    """One placed device with its pins in the top cell's coordinates."""

    def __init__(self, entry):
        name = entry[0]
        self.mirror = name.startswith("~")
        self.name = name.lstrip("~")
        self.cell = device(entry[1])
        self.kind = entry[1].split("_")[0]
        self.nets = entry[2:]
        self.trans = db.DTrans(db.DTrans.M90 if self.mirror else db.DTrans.R0)
        if self.kind == "mim":
            across, up = self.nets[2], self.nets[3]
            unit = self.cell.dbbox()
            self.pitch = (unit.width() + 1.0, unit.height() + 1.0)
            self.outline = self.trans * db.DBox(unit.left, unit.bottom,
                                                unit.right + (across - 1) * self.pitch[0],
                                                unit.top + (up - 1) * self.pitch[1] + 2.0)
        elif self.kind == "res":
            self.outline = self.trans * (self.cell.dbbox() + db.DBox(0, 0, self.cell.dbbox().right + 0.8, 0))
        else:
            self.outline = self.trans * self.cell.dbbox()

    def place(self, x, y):
        """Put the outline's lower left corner at x, y."""
        shift = db.DTrans(snap(x - self.outline.left), snap(y - self.outline.bottom))
        self.trans = shift * self.trans
        self.outline = shift * self.outline
        self.pins = []
        getattr(self, "draw_" + self.kind)()

    def corner(self):
        """Top-left corner of the guard ring in the cell's own frame."""
        rings = shapes_on(self.cell, LI)
        left = min(rings, key=lambda b: b.center().x)
        upper = max(rings, key=lambda b: b.center().y)
        return db.DPoint(left.center().x, upper.center().y)

    def draw_mos(self):
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        metal = shapes_on(self.cell, MET1)
        source = min(metal, key=lambda b: b.center().x)
        drain = max(metal, key=lambda b: b.center().x)
        gate = max(metal, key=lambda b: b.center().y)
        net_source, net_gate, net_drain, net_body = self.nets
        self.pin(net_source, self.trans * source.center(), "sd")
        self.pin(net_drain, self.trans * drain.center(), "sd")
        self.pin(net_gate, self.trans * gate.center(), "gate")
        self.ring(net_body)

    def draw_pmos(self):
        self.draw_mos()

    def draw_nmos(self):
        self.draw_mos()

    def draw_res(self):
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        lower, upper = sorted(shapes_on(self.cell, MET1), key=lambda b: b.center().y)
        self.pin(self.nets[1], self.trans * upper.center(), "gate")

        # bring the lower end up beside the body
        riser = self.cell.dbbox().right + 0.475
        low = lower.center()
        for piece in (db.DBox(low.x, low.y - 0.13, riser + 0.13, low.y + 0.13),
                      db.DBox(riser - 0.13, low.y - 0.13, riser + 0.13, upper.center().y + 0.13)):
            edges = self.trans * piece
            box(MET1, edges.left, edges.bottom, edges.right, edges.top)
        self.pin(self.nets[0], self.trans * db.DPoint(riser, upper.center().y), "gate")
        self.ring(self.nets[2])

    def ring(self, net):
        point = self.trans * self.corner()
        square(MCON, point.x, point.y, 0.17)
        square(MET1, point.x, point.y, 0.32)
        self.pins.append((net, point, "via1"))

    def pin(self, net, point, shape):
        # widen the kit's contact strip so that a via1 fits
        if shape == "sd":
            rect(MET1, point.x, point.y, 0.26, 0.32)
        else:
            rect(MET1, point.x, point.y, 0.32, 0.26)
        self.pins.append((net, point, "via1"))

    def draw_mim(self):
        top_net, bottom_net, across, up = self.nets
        unit = self.cell.dbbox()
        capm = shapes_on(self.cell, CAPM)[0]
        plate = max(shapes_on(self.cell, MET4), key=lambda b: b.area())
        for i in range(across):
            for j in range(up):
                step = db.DTrans(i * self.pitch[0], j * self.pitch[1])
                top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans * step))
        array = db.DBox(unit.left, unit.bottom,
                        unit.right + (across - 1) * self.pitch[0],
                        unit.top + (up - 1) * self.pitch[1])

        def abs_box(lay, b):
            top.shapes(lay).insert(self.trans * b)

        # join the bottom plates
        abs_box(MET3, array)

        # join the top plates up each column and across the top
        for i in range(across):
            dx = i * self.pitch[0]
            abs_box(MET4, db.DBox(plate.left + dx, plate.bottom, plate.right + dx, array.top + 1.9))
        abs_box(MET4, db.DBox(plate.left, array.top + 0.3,
                              plate.right + (across - 1) * self.pitch[0], array.top + 1.9))

        # bring the top plate down to met2 through a met3 island
        xc = (plate.left + plate.right) / 2
        yc = array.top + 1.6
        abs_box(MET3, db.DBox(xc - 0.5, yc - 0.3, xc + 0.5, yc + 0.3))
        abs_box(VIA3, db.DBox(xc - 0.3, yc - 0.1, xc - 0.1, yc + 0.1))
        abs_box(VIA2, db.DBox(xc + 0.1, yc - 0.1, xc + 0.3, yc + 0.1))
        self.pins.append((top_net, self.trans * db.DPoint(xc + 0.2, yc), "via2"))

        # take the bottom plate down to met2 beside the last unit's capm
        xb = (capm.right + unit.right) / 2 - 0.3 + (across - 1) * self.pitch[0]
        yb = array.top - 0.4
        abs_box(VIA2, db.DBox(xb - 0.1, yb - 0.1, xb + 0.1, yb + 0.1))
        self.pins.append((bottom_net, self.trans * db.DPoint(xb, yb), "via2"))


def gap(left, right):
    if left == right == "pmos":
        return GAP_WELLS
    return GAP


def build(entries):
    return [Item(entry) for entry in entries]


def ring_region(outer, inner):
    return db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))


# Place the row, tops level with y = 0
row = []
x = 0.0
previous = None


def place_row(items):
    global x, previous
    for item in items:
        if previous is not None:
            x += gap(previous, item.kind)
        item.place(x, -item.outline.height())
        x = item.outline.right
        previous = item.kind
        row.append(item)


place_row(build(CLOCK + STEER_A + LATCH_LEFT))

# Place the latch PMOS against the deep n-well, their n-wells merged with its VPP ring
place_row(build([LATCH_PMOS]))

# Draw the deep n-well around the VFLOOR p-well
well_left = x
inside = build(VFLOOR_WELL)
height = max(item.outline.height() for item in inside)
x += DNW_NW_OUT + DNW_NW_IN + DNW_INSIDE
well_top = -DNW_INSIDE - DNW_NW_IN - DNW_NW_OUT
for number, item in enumerate(inside):
    if number:
        x += DNW_DEVICE_GAP
    item.place(x, well_top - (height + item.outline.height()) / 2)
    x = item.outline.right
    row.append(item)
x += DNW_INSIDE + DNW_NW_IN + DNW_NW_OUT
well = db.DBox(well_left, well_top - height - 2 * DNW_INSIDE - 2 * DNW_NW_IN - DNW_NW_OUT, x, 0)
deep = well.enlarged(-DNW_NW_OUT, -DNW_NW_OUT)
box(DNWELL, deep.left, deep.bottom, deep.right, deep.top)
hole = deep.enlarged(-DNW_NW_IN, -DNW_NW_IN)
top.shapes(NWELL).insert(ring_region(well, hole))

# Tie the n-well ring to VPP with an n-tap ring
middle = (DNW_NW_IN - DNW_NW_OUT) / 2
tap_outer = deep.enlarged(-middle + 0.205, -middle + 0.205)
tap_inner = deep.enlarged(-middle - 0.205, -middle - 0.205)
top.shapes(TAP).insert(ring_region(tap_outer, tap_inner))
top.shapes(NSDM).insert(ring_region(tap_outer.enlarged(0.125, 0.125), tap_inner.enlarged(-0.125, -0.125)))
top.shapes(LI).insert(ring_region(tap_outer.enlarged(-0.035, -0.035), tap_inner.enlarged(0.035, 0.035)))
centre = tap_outer.enlarged(-0.205, -0.205)
count_x = int((centre.width() - 0.6) / 0.51)
count_y = int((centre.height() - 0.6) / 0.51)
for k in range(count_x + 1):
    px = centre.left + 0.3 + k * (centre.width() - 0.6) / count_x
    square(LICON, px, centre.top, 0.17)
    square(LICON, px, centre.bottom, 0.17)
for k in range(1, count_y):
    py = centre.bottom + 0.3 + k * (centre.height() - 0.6) / count_y
    square(LICON, centre.left, py, 0.17)
    square(LICON, centre.right, py, 0.17)
for ring_pin in (db.DPoint(centre.left + 0.3, centre.top), db.DPoint(centre.right - 0.3, centre.top)):
    square(MCON, ring_pin.x, ring_pin.y, 0.17)
    square(MET1, ring_pin.x, ring_pin.y, 0.32)
    row[-1].pins.append(("VPP", ring_pin, "via1"))

# Abut the mirrored latch PMOS to the ring, then the rest of the row
previous = None
place_row(build([LATCH_PMOS_MIRRORED]))
place_row(build(LATCH_RIGHT + INPUT + INT_LOADS + STEER_B + INPUT_DELAY + DRIVER + FLOOR))

# Cover the row with one high-voltage marker
outline = db.DBox()
for item in row:
    outline += item.outline
outline += well
box(HVI, outline.left - 0.5, outline.bottom - 0.5, outline.right + 0.5, outline.top + 0.5)

# Put the floor capacitor under the right end of the row and bring its plates up through gaps in the row
floor = Item(FLOOR_CAP)
width = floor.outline.width()
above = [item.outline.bottom for item in row if item.outline.right > outline.right - width]
floor.place(outline.right - width, min(above) - 2.0 - floor.outline.height())
gaps = [(left.outline.right + right.outline.left) / 2 for left, right in zip(row, row[1:])
        if right.outline.left - left.outline.right >= 1.0]
(top_plate, top_point, _), (bottom_plate, bottom_point, _) = floor.pins
floor.pins = []
top_column = max(gap for gap in gaps if gap < top_point.x - 1.0)
bottom_column = min((gap for gap in gaps if gap > top_point.x + 1.0), key=lambda gap: abs(gap - bottom_point.x))
bottom_jog = bottom_point.y + 1.2
for point in (top_point, bottom_point):
    square(VIA2, point.x, point.y, 0.2)
    rect(MET2, point.x, point.y, 0.28, 0.37)
box(MET2, top_column, top_point.y - 0.14, top_point.x, top_point.y + 0.14)
box(MET2, bottom_point.x - 0.14, bottom_point.y, bottom_point.x + 0.14, bottom_jog + 0.14)
box(MET2, bottom_column, bottom_jog - 0.14, bottom_point.x + 0.14, bottom_jog + 0.14)
floor.pins.append((top_plate, db.DPoint(top_column, top_point.y), "met2"))
floor.pins.append((bottom_plate, db.DPoint(bottom_column, bottom_jog), "met2"))
row.append(floor)
print(f"hvcore: placed {len(row)} devices in {outline.width():.1f} um of row")

# Collect the pins of each net
nets = {}
for item in row:
    for net, point, kind in item.pins:
        nets.setdefault(net, []).append((point, kind))


# Stack one track per net: latch nodes lowest and apart, then the input path, other signals by span, supplies on top
def span(net):
    xs = [point.x for point, kind in nets[net]]
    return max(xs) - min(xs)


signals = sorted((net for net in nets if net not in SUPPLIES + LATCH + FAST), key=span)
order = LATCH + FAST + signals + SUPPLIES
assert sorted(order) == sorted(nets)
channel = outline.top + 0.5 + CHANNEL_GAP
track_y = {}
y = channel
for net in order:
    track_y[net] = y
    y += LATCH_PITCH if net in LATCH else TRACK_PITCH


def free_column(x, taken):
    while any(abs(x - other) < 0.4 for other in taken):
        x += 0.05
    return x


# Shield each latch node's track with li on its own plate, so that the track couples to the plate
for node, plate in (("A", "PA"), ("B", "PB")):
    xs = [point.x for point, kind in nets[node]]
    taken = [point.x for net in order if net != plate for point, kind in nets[net]]
    contact = db.DPoint(free_column(max(xs) + 0.7, taken), track_y[node])
    box(LI, min(xs) - 0.5, contact.y - 0.3, contact.x + 0.3, contact.y + 0.3)
    square(MCON, contact.x, contact.y, 0.17)
    square(MET1, contact.x, contact.y, 0.32)
    nets[plate].append((contact, "via1"))

for net in order:
    points = nets[net]
    y = track_y[net]
    xs = [point.x for point, kind in points]
    box(MET1, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    if net in PORTS:
        top.shapes(MET1_LABEL).insert(db.DText(net, db.DTrans(min(xs) - 0.1, y)))
    for point, kind in points:
        if kind == "via1":
            square(VIA1, point.x, point.y, 0.15)
            rect(MET2, point.x, point.y, 0.26, 0.32)
        elif kind == "via2":
            square(VIA2, point.x, point.y, 0.2)
            rect(MET2, point.x, point.y, 0.28, 0.37)
        box(MET2, point.x - STUB_WIDTH / 2, point.y, point.x + STUB_WIDTH / 2, y)
        square(VIA1, point.x, y, 0.15)
        rect(MET2, point.x, y, 0.26, 0.32)

# Check that no two stubs of different nets share a column
columns = sorted((point.x, net) for net in order for point, kind in nets[net])
for (x1, net1), (x2, net2) in zip(columns, columns[1:]):
    if net1 != net2 and x2 - x1 < 0.37:
        sys.exit(f"stubs of {net1} and {net2} are {x2 - x1:.3f} um apart at x = {x1:.3f}")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"hvcore: {len(row)} devices, {len(order)} nets, {bbox.width():.2f} x {bbox.height():.2f} um, "
      f"{bbox.width() * bbox.height():.0f} um2, written to {OUTPUT}")
