# Placement and channel wiring
import os
import sys

import klayout.db as db

DEVICES = os.environ.get("DEVICE_DIR", "build/devices")

# Clearances between item outlines
GAP = 1.2
GAP_WELLS = 2.2

# Deep n-well: n-well ring, its tap, and room around the devices inside
DNW_NW_OUT = 0.4
DNW_NW_IN = 1.03
DNW_INSIDE = 0.7
DNW_DEVICE_GAP = 0.4

# Channel above each row, and the rising columns at the sides
CHANNEL_GAP = 1.5
TRACK_PITCH = 0.6
LATCH_PITCH = 2.0
TRACK_WIDTH = 0.3
TRACK_SPACE = 1.0
STUB_WIDTH = 0.2
STUB_PITCH = 0.37
BAND_GAP = 1.5
RISER_PITCH = 0.8
RISER_WIDTH = 0.3
RISER_MARGIN = 1.5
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

top = None


def start(name):
    global top
    top = layout.create_cell(name)
    return top


def snap(value):
    return round(value / GRID) * GRID


def snapped(b):
    return db.DBox(snap(b.left), snap(b.bottom), snap(b.right), snap(b.top))


def centred(x, y, width, height):
    x, y = snap(x), snap(y)
    return db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def ring_region(outer, inner):
    return db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))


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
    """One device. A leading "~" on its name mirrors it about its own vertical axis, a "^" turns it
    a quarter turn. MOS: cell, source, gate, drain, body. Resistor: cell, end, end, body.
    Capacitor: unit cell, top plate, bottom plate, units across, units up."""

    def __init__(self, entry):
        name = entry[0]
        self.mirror = name.startswith("~")
        self.turn = name.startswith("^")
        self.name = name.lstrip("~^")
        self.cell = device(entry[1])
        self.kind = entry[1].split("_")[0]
        self.nets = entry[2:]
        self.body = self.nets[-1] if self.kind in ("pmos", "nmos") else None
        self.drop = None
        if self.mirror:
            self.base = db.DTrans(db.DTrans.M90)
        elif self.turn:
            self.base = db.DTrans(db.DTrans.R90)
        else:
            self.base = db.DTrans(db.DTrans.R0)
        unit = self.cell.dbbox()
        if self.kind == "mim":
            across, up = self.nets[2], self.nets[3]
            self.pitch = (unit.width() + 1.0, unit.height() + 1.0)
            local = db.DBox(unit.left, unit.bottom, unit.right + (across - 1) * self.pitch[0],
                            unit.top + (up - 1) * self.pitch[1] + 2.0)
        elif self.kind == "res" and not self.turn:
            local = unit + db.DBox(0, 0, unit.right + 0.8, 0)
        else:
            local = unit
        self.local = local
        self.outline = self.base * local

    def place(self, x, y):
        """Put the outline's lower left corner at x, y and work out pins and shapes."""
        outline = self.base * self.local
        self.trans = db.DTrans(snap(x - outline.left), snap(y - outline.bottom)) * self.base
        self.outline = db.DTrans(snap(x - outline.left), snap(y - outline.bottom)) * outline
        self.pins = []
        self.shapes = []
        self.instances = []
        getattr(self, "place_" + self.kind)()

    def add(self, lay, b):
        self.shapes.append((lay, snapped(b)))

    def draw(self):
        for cell, trans in self.instances:
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
        for lay, b in self.shapes:
            top.shapes(lay).insert(b)

    def corner(self):
        """Top-left corner of the guard ring in the cell's own frame."""
        rings = shapes_on(self.cell, LI)
        left = min(rings, key=lambda b: b.center().x)
        upper = max(rings, key=lambda b: b.center().y)
        return db.DPoint(left.center().x, upper.center().y)

    def place_mos(self):
        self.instances.append((self.cell, self.trans))
        metal = shapes_on(self.cell, MET1)
        source = min(metal, key=lambda b: b.center().x)
        drain = max(metal, key=lambda b: b.center().x)
        gate = max(metal, key=lambda b: b.center().y)
        net_source, net_gate, net_drain, net_body = self.nets
        self.pin(net_source, self.trans * source.center(), "sd")
        self.pin(net_drain, self.trans * drain.center(), "sd")
        self.pin(net_gate, self.trans * gate.center(), "gate")
        self.ring(net_body)
        if self.drop:
            # hand the gate to a lower band on met3, straight down over the device
            point = self.pins.pop(2)[1]
            self.add(VIA1, centred(point.x, point.y, 0.15, 0.15))
            self.add(MET2, centred(point.x, point.y, 0.28, 0.37))
            self.add(VIA2, centred(point.x, point.y, 0.2, 0.2))
            self.add(MET3, centred(point.x, point.y, 0.5, 0.5))
            self.drop_point = point

    def place_pmos(self):
        self.place_mos()

    def place_nmos(self):
        self.place_mos()

    def place_res(self):
        self.instances.append((self.cell, self.trans))
        lower, upper = sorted(shapes_on(self.cell, MET1), key=lambda b: b.center().y)
        if self.turn:
            self.pin(self.nets[0], self.trans * lower.center(), "gate")
            self.pin(self.nets[1], self.trans * upper.center(), "gate")
            self.ring(self.nets[2])
            return
        self.pin(self.nets[1], self.trans * upper.center(), "gate")

        # bring the lower end up beside the body
        riser = self.cell.dbbox().right + 0.475
        low = lower.center()
        for piece in (db.DBox(low.x, low.y - 0.13, riser + 0.13, low.y + 0.13),
                      db.DBox(riser - 0.13, low.y - 0.13, riser + 0.13, upper.center().y + 0.13)):
            self.add(MET1, self.trans * piece)
        self.pin(self.nets[0], self.trans * db.DPoint(riser, upper.center().y), "gate")
        self.ring(self.nets[2])

    def ring(self, net):
        point = self.trans * self.corner()
        self.add(MCON, centred(point.x, point.y, 0.17, 0.17))
        self.add(MET1, centred(point.x, point.y, 0.32, 0.32))
        self.pins.append((net, point, "via1"))

    def pin(self, net, point, shape):
        # widen the kit's contact strip so that a via1 fits
        if shape == "sd":
            self.add(MET1, centred(point.x, point.y, 0.26, 0.32))
        else:
            self.add(MET1, centred(point.x, point.y, 0.32, 0.26))
        self.pins.append((net, point, "via1"))

    def place_mim(self):
        top_net, bottom_net, across, up = self.nets
        unit = self.cell.dbbox()
        capm = shapes_on(self.cell, CAPM)[0]
        plate = max(shapes_on(self.cell, MET4), key=lambda b: b.area())
        for i in range(across):
            for j in range(up):
                step = db.DTrans(i * self.pitch[0], j * self.pitch[1])
                self.instances.append((self.cell, self.trans * step))
        array = db.DBox(unit.left, unit.bottom,
                        unit.right + (across - 1) * self.pitch[0],
                        unit.top + (up - 1) * self.pitch[1])

        def local(lay, b):
            self.add(lay, self.trans * b)

        # join the bottom plates
        local(MET3, array)

        # join the top plates up each column and across the top
        for i in range(across):
            dx = i * self.pitch[0]
            local(MET4, db.DBox(plate.left + dx, plate.bottom, plate.right + dx, array.top + 1.9))
        local(MET4, db.DBox(plate.left, array.top + 0.3,
                            plate.right + (across - 1) * self.pitch[0], array.top + 1.9))

        # bring the top plate down to met2 through a met3 island
        xc = (plate.left + plate.right) / 2
        yc = array.top + 1.6
        local(MET3, db.DBox(xc - 0.5, yc - 0.3, xc + 0.5, yc + 0.3))
        local(VIA3, db.DBox(xc - 0.3, yc - 0.1, xc - 0.1, yc + 0.1))
        local(VIA2, db.DBox(xc + 0.1, yc - 0.1, xc + 0.3, yc + 0.1))
        self.pins.append((top_net, self.trans * db.DPoint(xc + 0.2, yc), "via2"))

        # take the bottom plate down to met2 beside the last unit's capm, or hand it to a lower band
        xb = (capm.right + unit.right) / 2 - 0.3 + (across - 1) * self.pitch[0]
        yb = array.top - 0.4
        if self.drop:
            self.drop_point = self.trans * db.DPoint(xb, array.bottom)
            return
        local(VIA2, db.DBox(xb - 0.1, yb - 0.1, xb + 0.1, yb + 0.1))
        self.pins.append((bottom_net, self.trans * db.DPoint(xb, yb), "via2"))


class Well:
    """Deep n-well around an isolated p-well, its n-well ring tied to one net."""

    kind = "well"

    def __init__(self, entries, net):
        self.items = [Item(entry) for entry in entries]
        self.net = net
        self.body = net
        margin = DNW_NW_OUT + DNW_NW_IN + DNW_INSIDE
        self.inner_width = sum(item.outline.width() for item in self.items) \
            + DNW_DEVICE_GAP * (len(self.items) - 1)
        self.inner_height = max(item.outline.height() for item in self.items)
        self.outline = db.DBox(0, 0, self.inner_width + 2 * margin, self.inner_height + 2 * margin)

    def place(self, x, y):
        margin = DNW_NW_OUT + DNW_NW_IN + DNW_INSIDE
        self.outline = db.DBox(x, y, x + self.inner_width + 2 * margin, y + self.inner_height + 2 * margin)
        self.pins = []
        self.shapes = []
        left = x + margin
        middle = y + margin + self.inner_height / 2
        for number, item in enumerate(self.items):
            if number:
                left += DNW_DEVICE_GAP
            item.place(left, middle - item.outline.height() / 2)
            left = item.outline.right
            self.pins += item.pins

        well = self.outline
        deep = well.enlarged(-DNW_NW_OUT, -DNW_NW_OUT)
        self.shapes.append((DNWELL, snapped(deep)))
        hole = deep.enlarged(-DNW_NW_IN, -DNW_NW_IN)
        self.regions = [(NWELL, ring_region(well, hole))]

        # tie the n-well ring with an n-tap ring
        middle = (DNW_NW_IN - DNW_NW_OUT) / 2
        tap_outer = deep.enlarged(-middle + 0.205, -middle + 0.205)
        tap_inner = deep.enlarged(-middle - 0.205, -middle - 0.205)
        self.regions.append((TAP, ring_region(tap_outer, tap_inner)))
        self.regions.append((NSDM, ring_region(tap_outer.enlarged(0.125, 0.125), tap_inner.enlarged(-0.125, -0.125))))
        self.regions.append((LI, ring_region(tap_outer.enlarged(-0.035, -0.035), tap_inner.enlarged(0.035, 0.035))))
        centre = tap_outer.enlarged(-0.205, -0.205)
        count_x = int((centre.width() - 0.6) / 0.51)
        count_y = int((centre.height() - 0.6) / 0.51)
        for k in range(count_x + 1):
            px = centre.left + 0.3 + k * (centre.width() - 0.6) / count_x
            self.shapes.append((LICON, centred(px, centre.top, 0.17, 0.17)))
            self.shapes.append((LICON, centred(px, centre.bottom, 0.17, 0.17)))
        for k in range(1, count_y):
            py = centre.bottom + 0.3 + k * (centre.height() - 0.6) / count_y
            self.shapes.append((LICON, centred(centre.left, py, 0.17, 0.17)))
            self.shapes.append((LICON, centred(centre.right, py, 0.17, 0.17)))
        for point in (db.DPoint(centre.left + 0.3, centre.top), db.DPoint(centre.right - 0.3, centre.top)):
            self.shapes.append((MCON, centred(point.x, point.y, 0.17, 0.17)))
            self.shapes.append((MET1, centred(point.x, point.y, 0.32, 0.32)))
            self.pins.append((self.net, point, "via1"))

    def draw(self):
        for item in self.items:
            item.draw()
        for lay, b in self.shapes:
            top.shapes(lay).insert(b)
        for lay, region in self.regions:
            top.shapes(lay).insert(region)


class Space:
    """Empty room in a band, so that a net dropped from a higher band lands clear of the pins below."""

    kind = "space"
    name = None
    body = None

    def __init__(self, width):
        self.width = width
        self.outline = db.DBox(0, 0, width, 0)
        self.pins = []

    def place(self, x, y):
        self.outline = db.DBox(x, y, x + self.width, y)

    def draw(self):
        pass


def gap(left, right):
    kinds = {left.kind, right.kind}
    if "space" in kinds:
        return GAP_WELLS / 2
    if kinds == {"pmos", "well"} and left.body == right.body:
        return 0.0
    if "well" in kinds:
        return GAP_WELLS
    if left.kind == right.kind == "pmos":
        return GAP_WELLS
    return GAP


class Band:
    """A row of items, tops level, with a channel of met1 tracks above it."""

    def __init__(self, name, entries, split=None, axis_after=None, centre=None):
        self.name = name
        self.items = [entry if isinstance(entry, (Well, Space)) else Item(entry) for entry in entries]
        self.split = split or {}
        self.axis_after = axis_after
        self.centre = centre
        self.width = sum(item.outline.width() for item in self.items) + sum(
            gap(a, b) for a, b in zip(self.items, self.items[1:]))
        self.height = max(item.outline.height() for item in self.items)
        self.drops = []

    def place(self, x, top_y):
        self.top = top_y
        for number, item in enumerate(self.items):
            if number:
                x += gap(self.items[number - 1], item)
            item.place(x, top_y - item.outline.height())
            x = item.outline.right
        self.left = self.items[0].outline.left
        self.right = self.items[-1].outline.right

    def axis(self):
        """x of the mirror axis: the middle of the named item, or between it and the next."""
        names = [getattr(item, "name", None) for item in self.items]
        if self.axis_after is not None and self.axis_after in names:
            number = names.index(self.axis_after)
            return (self.items[number].outline.right + self.items[number + 1].outline.left) / 2
        for item in self.items:
            if isinstance(item, Well) and any(inner.name == self.centre for inner in item.items):
                return item.outline.center().x
        return (self.left + self.right) / 2

    def pins(self):
        pins = []
        for item in self.items:
            pins += item.pins
        return pins


def build(name, bands, ports, order, supplies):
    """Stack the bands bottom up, give each net a track in each band it touches, and join bands at the sides."""
    start(name)

    # line the bands up on the mirror axis of the band that has one
    anchor = next((band for band in bands if band.split), bands[0])
    anchor.place(0, 0)
    axis = anchor.axis()
    for band in bands:
        if band is anchor:
            continue
        band.place(0, 0)
        shift = axis - band.axis()
        band.place(shift, 0)

    # note every net's bands, and the plates and gates that drop to a lower band
    homes = {}
    for number, band in enumerate(bands):
        for net, point, kind in band.pins():
            homes.setdefault(net, set()).add(number)
    for number, band in enumerate(bands):
        for item in band.items:
            if isinstance(item, Item) and item.drop:
                net, target = item.drop
                bands[target].drops.append((net, item))
                homes.setdefault(net, set()).add(target)

    # give the rising columns room on both sides, as far from the axis on each
    reach = max(axis - min(band.left for band in bands), max(band.right for band in bands) - axis)
    xmin, xmax = axis - reach, axis + reach
    risers = {}
    counts = [0, 0]

    def column(side):
        offset = RISER_MARGIN + counts[side] * RISER_PITCH
        counts[side] += 1
        return xmin - offset if side == 0 else xmax + offset

    for net in sorted(homes, key=lambda n: (order.index(n) if n in order else len(order), n)):
        if len(homes[net]) < 2:
            continue
        xs = [point.x for band in bands for pin_net, point, kind in band.pins() if pin_net == net]
        risers[net] = column(0 if sum(xs) / len(xs) < axis else 1)
    left_count, right_count = counts

    # stack bottom up: row, then its channel
    y = 0.0
    tracks = {}
    for number, band in enumerate(bands):
        band.place(band.left, y + band.height)
        y = band.top + CHANNEL_GAP

        # collect the columns of each net in this band
        columns = {}
        for net, point, kind in band.pins():
            key = net
            if net in band.split:
                key = net + ("@L" if point.x < band.axis() else "@R")
            columns.setdefault(key, []).append((point, kind))
        for net, item in band.drops:
            columns.setdefault(net, []).append((None, item))

        def extent(key):
            xs = [point.x if point else item.drop_point.x for point, item in columns[key]]
            net = key.split("@")[0]
            if net in risers:
                xs.append(risers[net])
            return min(xs) - TRACK_WIDTH, max(xs) + TRACK_WIDTH

        def rank(key):
            lo, hi = extent(key)
            if key in order:
                return (0, order.index(key))
            return (2 if key in supplies else 1, hi - lo)

        slots = []
        slot_y = []
        band.track = {}
        for key in sorted(columns, key=rank):
            lo, hi = extent(key)
            for index, used in enumerate(slots):
                if all(hi + TRACK_SPACE <= a or lo >= b + TRACK_SPACE for a, b in used):
                    used.append((lo, hi))
                    break
            else:
                wide = band.split and len(slots) <= 2
                slot_y.append(y if not slots else slot_y[-1] + (LATCH_PITCH if wide else TRACK_PITCH))
                slots.append([(lo, hi)])
                index = len(slots) - 1
            band.track[key] = (slot_y[index], lo, hi)
        band.channel_top = slot_y[-1] + TRACK_WIDTH
        for key, (track_y, lo, hi) in band.track.items():
            tracks.setdefault(key.split("@")[0], []).append((number, track_y))
        band.columns = columns
        y = band.channel_top + BAND_GAP
        print(f"{name}: band {band.name}, {len(band.items)} items, {band.width:.1f} um wide, "
              f"{len(slots)} tracks for {len(columns)} nets")

    # draw devices
    for band in bands:
        for item in band.items:
            item.draw()

    # draw tracks, stubs and vias
    stubs = []
    for number, band in enumerate(bands):
        for key, points in band.columns.items():
            track_y, lo, hi = band.track[key]
            net = key.split("@")[0]
            box(MET1, lo, track_y - TRACK_WIDTH / 2, hi, track_y + TRACK_WIDTH / 2)
            if net in ports:
                label = db.DText(net, db.DTrans(snap(lo + 0.2), snap(track_y)))
                top.shapes(MET1_LABEL).insert(label)
                ports = [port for port in ports if port != net]
            for point, kind in points:
                if point is None:
                    # capacitor plate dropped from a higher band on met3
                    drop = kind.drop_point
                    box(MET3, drop.x - 0.25, track_y - 0.2, drop.x + 0.25, drop.y + 0.1)
                    via_stack(drop.x, track_y, up_to=3)
                    stubs.append((number, drop.x, track_y - 0.2, drop.y, net))
                    continue
                if kind == "via1":
                    rect(VIA1, point.x, point.y, 0.15, 0.15)
                    rect(MET2, point.x, point.y, 0.26, 0.32)
                elif kind == "via2":
                    rect(VIA2, point.x, point.y, 0.2, 0.2)
                    rect(MET2, point.x, point.y, 0.28, 0.37)
                box(MET2, point.x - STUB_WIDTH / 2, point.y, point.x + STUB_WIDTH / 2, track_y)
                rect(VIA1, point.x, track_y, 0.15, 0.15)
                rect(MET2, point.x, track_y, 0.26, 0.32)
                stubs.append((number, point.x, point.y - 0.2, track_y + 0.2, net))

        # join the two halves of each cross-coupled net over the axis
        for net, level in band.split.items():
            left_points = [p for p, k in band.columns[net + "@L"]]
            right_points = [p for p, k in band.columns[net + "@R"]]
            y_left = band.track[net + "@L"][0]
            y_right = band.track[net + "@R"][0]
            x_left = max(p.x for p in left_points)
            x_right = min(p.x for p in right_points)
            middle = (y_left + y_right) / 2
            bridge(level, (x_left, y_left), (x_right, y_right), middle)
            if level == MET2:
                stubs.append((number, x_left, min(y_left, middle), max(y_left, middle), net))
                stubs.append((number, x_right, min(y_right, middle), max(y_right, middle), net))
                stubs.append((number, (x_left + x_right) / 2, middle, middle, net, x_left, x_right))

    # join each net's bands on its met3 column at the side
    for net, x in risers.items():
        levels = [track_y for number, track_y in tracks[net]]
        box(MET3, x - RISER_WIDTH / 2, min(levels) - 0.2, x + RISER_WIDTH / 2, max(levels) + 0.2)
        for track_y in levels:
            via_stack(x, track_y, up_to=3)

    check_columns(stubs)

    # cover everything with one high-voltage marker
    outline = db.DBox()
    for band in bands:
        for item in band.items:
            outline += item.outline
    outline += db.DBox(xmin - RISER_MARGIN - left_count * RISER_PITCH, 0,
                       xmax + RISER_MARGIN + right_count * RISER_PITCH, y)
    box(HVI, outline.left - 0.5, outline.bottom - 0.5, outline.right + 0.5, outline.top + 0.5)
    missing = [port for port in ports]
    if missing:
        sys.exit(f"{name}: ports with no track: {' '.join(missing)}")
    return risers


def box(lay, x1, y1, x2, y2):
    top.shapes(lay).insert(snapped(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def rect(lay, x, y, width, height):
    top.shapes(lay).insert(centred(x, y, width, height))


def via_stack(x, y, up_to):
    """Via1 from the met1 track to met2, and via2 to met3 when asked."""
    rect(VIA1, x, y, 0.15, 0.15)
    rect(MET1, x, y, 0.32, 0.32)
    rect(MET2, x, y, 0.32, 0.37)
    if up_to >= 3:
        rect(VIA2, x, y, 0.2, 0.2)
        rect(MET3, x, y, 0.4, 0.4)


def bridge(level, start_point, end_point, middle):
    """Z-shaped jumper between two tracks, on met2 or on met3."""
    (x1, y1), (x2, y2) = start_point, end_point
    width = STUB_WIDTH if level == MET2 else RISER_WIDTH
    if level == MET3:
        for x, y in (start_point, end_point):
            rect(VIA2, x, y, 0.2, 0.2)
            rect(MET2, x, y, 0.28, 0.37)
            rect(MET3, x, y, 0.4, 0.4)
    box(level, x1 - width / 2, min(y1, middle), x1 + width / 2, max(y1, middle))
    box(level, min(x1, x2) - width / 2, middle - width / 2, max(x1, x2) + width / 2, middle + width / 2)
    box(level, x2 - width / 2, min(y2, middle), x2 + width / 2, max(y2, middle))


def check_columns(stubs):
    """Fail when met2 of two nets comes closer than a stub pitch in one band."""
    vertical = [s for s in stubs if len(s) == 5]
    for a in range(len(vertical)):
        band_a, x_a, low_a, high_a, net_a = vertical[a]
        for b in range(a + 1, len(vertical)):
            band_b, x_b, low_b, high_b, net_b = vertical[b]
            if net_a == net_b or band_a != band_b or abs(x_a - x_b) >= STUB_PITCH:
                continue
            if low_a <= high_b + 0.2 and low_b <= high_a + 0.2:
                sys.exit(f"stubs of {net_a} and {net_b} are {abs(x_a - x_b):.3f} um apart at x = {x_a:.3f}")
    for band_h, x, y, _, net_h, x1, x2 in (s for s in stubs if len(s) == 7):
        for band_v, x_v, low, high, net_v in vertical:
            if band_v == band_h and net_v != net_h and x1 - STUB_PITCH < x_v < x2 + STUB_PITCH \
                    and low - 0.3 <= y <= high + 0.3:
                sys.exit(f"bridge of {net_h} crosses the stub of {net_v} at x = {x_v:.3f}")


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    bbox = top.dbbox()
    print(f"{top.name}: {bbox.width():.2f} x {bbox.height():.2f} um, "
          f"{bbox.width() * bbox.height():.0f} um2, written to {path}")
