# ============================================================================
# column.py     drawn column of sram16x16 from kit PCells
# ============================================================================
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KLAYOUT_PYTHON,
                 os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN  = {"Metal1": (8, 2),  "Metal2": (10, 2),  "Metal3": (30, 2),  "Metal4": (50, 2)}

WIRE       = 0.20    # Metal2 to Metal4 width
VIA        = 0.19
PAD1       = 0.31    # Metal1 landing around a contact or Via1
TRACK      = 0.50    # track and vertical line pitch
DEVICE_GAP = 0.70    # active to active between instances
STUB_DROP  = 0.25    # Metal1 from the active edge to the Via1 pad
GATE_GAP   = 0.22    # gate strap from the active edge
WELL_GAP   = 3.90    # 1.8 um between wells on different nets, after the tall-well margins
GRID       = 0.005
QUIET      = ("VDDV", "VSSV")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DCplxTrans()

    def turned(self, trans):
        return Canvas(self.layout, self.cell, trans)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYER[layer])
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box.transformed(self.trans))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, x1, x2, y, width=WIRE, end=0.05):
        self.box(layer, min(x1, x2) - end, y - width / 2, max(x1, x2) + end, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE, end=0.05):
        self.box(layer, x - width / 2, min(y1, y2) - end, x + width / 2, max(y1, y2) + end)

    def via(self, lower, x, y):
        # Via1 to Via3 with square landings that meet both enclosure rules
        name = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}[lower]
        self.square(name, x, y, VIA)
        for metal in (lower, lower + 1):
            layer = "Metal%d" % metal
            self.square(layer, x, y, PAD1 if metal == 1 else 0.29)

    def label(self, metal, text, x, y, size=0.2):
        index = self.layout.layer(*TEXT[metal])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        pin = self.layout.layer(*PIN[metal])
        self.cell.shapes(pin).insert(db.DBox(snap(x - size / 2), snap(y - size / 2),
                                             snap(x + size / 2), snap(y + size / 2)))

    def place(self, child, x, y, angle=0, mirror=False):
        local = db.DCplxTrans(1, angle, mirror, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * local))


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
PCELLS = {}


def pcell(layout, name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", params)
    return PCELLS[key]


def boxes(layout, cell, layer):
    index = layout.layer(*LAYER[layer])
    return [shape.dbox for shape in cell.each_shape(index) if shape.is_box()]


def um(value):
    return "%gu" % value


class Part:
    def _extent(self, layout):
        active = db.DBox()
        for b in boxes(layout, self.cell, "Activ"):
            active += b
        well = db.DBox()
        for b in boxes(layout, self.cell, "NWell"):
            well += b
        self.active = active
        self.well_box = well
        self.width = active.width()
        self.height = active.height()


class Device(Part):
    """One kit transistor, its diffusion columns and gate fingers read from the PCell."""

    def __init__(self, layout, name, kind, drain, gate, source, w, l, ng, well=None):
        self.name = name
        self.kind = kind
        self.nets = (drain, gate, source)
        self.well = well or ("VDD" if kind == "p" else "VSS")
        model = {"n": "nmos", "p": "pmos"}[kind]
        self.cell = pcell(layout, model, {"w": um(w), "l": um(l), "ng": ng})
        self._extent(layout)
        metal = sorted({(b.left, b.right) for b in boxes(layout, self.cell, "Metal1")})
        self.columns = [(left + right) / 2 - self.active.left for left, right in metal]
        poly = sorted({(b.left, b.right) for b in boxes(layout, self.cell, "GatPoly")})
        self.fingers = [(a - self.active.left, b - self.active.left) for a, b in poly]
        self.reach = 0.05

    def terminals(self):
        # columns alternate source and drain, source first
        return [(x, self.nets[2] if k % 2 == 0 else self.nets[0]) for k, x in enumerate(self.columns)]


class Tap(Part):
    def __init__(self, layout, kind, net):
        self.name = "tap"
        self.kind = kind
        self.nets = (net,)
        self.well = net if kind == "p" else "VSS"
        model = {"n": "ptap1", "p": "ntap1"}[kind]
        self.cell = pcell(layout, model, {"w": um(0.78), "l": um(0.78)})
        self._extent(layout)
        metal = max(boxes(layout, self.cell, "Metal1"), key=lambda b: b.area())
        self.columns = [(metal.left + metal.right) / 2 - self.active.left]
        self.fingers = []
        self.reach = self.height / 2

    def terminals(self):
        return [(self.columns[0], self.nets[0])]


class Cap:
    """A cap_cmim, top plate first as in the schematic."""

    def __init__(self, layout, name, top, bottom, w, l):
        self.name = name
        self.nets = (top, bottom)
        self.cell = pcell(layout, "cmim", {"w": um(w), "l": um(l)})
        self.w = w
        self.l = l


# ----------------------------------------------------------------------------
# Block drawing
# ----------------------------------------------------------------------------
# A block is one row of nMOS and one row of pMOS. Every diffusion column and
# gate leaves its row on a vertical Metal2 stub and lands on a Metal3 track
# of its net in one of four channels: below the nMOS row, above it for nMOS
# gates, below the pMOS row for pMOS gates and above the pMOS row. A net that
# lands in more than one channel is joined by a vertical Metal4 line, either
# the column's own (given in rails) or one to the right of the devices.
class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.nrow = []
        self.prow = []
        self.caps = []

    def add(self, kind, name, drain, gate, source, w, l, ng=1, well=None):
        device = Device(self.layout, name, kind, drain, gate, source, w, l, ng, well)
        (self.nrow if kind == "n" else self.prow).append(device)

    def tap(self, kind, net):
        (self.nrow if kind == "n" else self.prow).append(Tap(self.layout, kind, net))

    def cap(self, name, top, bottom, w, l):
        self.caps.append(Cap(self.layout, name, top, bottom, w, l))

    # ------------------------------------------------------------------------
    def draw(self, rails, left=0.0):
        """rails maps a column net to the x of its Metal4 line; returns the track of every net."""
        c = self.canvas
        pins = {"bottom": [], "ngate": [], "pgate": [], "top": []}

        # nMOS row, active bottom on y = 0
        x = left
        for device in self.nrow:
            c.place(device.cell, x - device.active.left, -device.active.bottom)
            device.x = x
            for column, net in device.terminals():
                cx = x + column
                c.box("Metal1", cx - 0.08, -STUB_DROP, cx + 0.08, device.reach)
                pins["bottom"].append((cx, -STUB_DROP - PAD1 / 2, net))
            if device.fingers:
                pins["ngate"].append(self._gate(device, x, 0, device.height, up=True))
            x += device.width + DEVICE_GAP
        nright = x
        ntop = max(device.height for device in self.nrow) if self.nrow else 0

        # pMOS row, placed after the channels are sized
        x = left
        wells = []
        for device in self.prow:
            if wells and wells[-1][0] != device.well:
                x += WELL_GAP
            if not wells or wells[-1][0] != device.well:
                wells.append([device.well, x, x])
            device.x = x
            x += device.width + DEVICE_GAP
            wells[-1][2] = x - DEVICE_GAP
        pright = x

        # nets per channel and the lines that join channels
        gate_nets_n = [p[2] for p in pins["ngate"]]
        gate_nets_p = [device.nets[1] for device in self.prow if device.fingers]
        top_nets = []
        for device in self.prow:
            top_nets += [net for _, net in device.terminals()]
        top_nets += [net for cap in self.caps for net in cap.nets]
        bottom_nets = [p[2] for p in pins["bottom"]]
        channels = {"bottom": self._order(bottom_nets), "ngate": self._order(gate_nets_n),
                    "pgate": self._order(gate_nets_p), "top": self._order(top_nets)}
        count = {}
        for nets in channels.values():
            for net in nets:
                count[net] = count.get(net, 0) + 1
        local = [net for net in sorted(count) if count[net] > 1 and net not in rails]
        right = max(nright, pright, left + 1.0) + 0.5
        lines = dict(rails)
        for k, net in enumerate(local):
            lines[net] = right + k * TRACK

        # channel heights
        pad_bottom = -STUB_DROP - PAD1
        track_y = {}
        y = self._assign(track_y, "bottom", channels["bottom"], pad_bottom - 0.4, -TRACK)
        self.bottom = y + TRACK - 0.4
        y = ntop + GATE_GAP + 0.30 + 0.6
        for net in channels["ngate"]:
            track_y[("ngate", net)] = y
            y += TRACK
        for net in channels["pgate"]:
            track_y[("pgate", net)] = y
            y += TRACK
        pbottom = y + 0.5 + GATE_GAP + 0.30
        ptop = pbottom + (max(device.height for device in self.prow) if self.prow else 0)

        # pMOS row, active top aligned on ptop
        for device in self.prow:
            y0 = ptop - device.height
            c.place(device.cell, device.x - device.active.left, ptop - device.active.top)
            for column, net in device.terminals():
                cx = device.x + column
                c.box("Metal1", cx - 0.08, ptop - device.reach, cx + 0.08, ptop + STUB_DROP)
                pins["top"].append((cx, ptop + STUB_DROP + PAD1 / 2, net))
            if device.fingers:
                pins["pgate"].append(self._gate(device, device.x, y0, ptop, up=False))
        # A tall well grows a generated buried layer 1 um inside its edge,
        # and a tap's own nBuLay must then sit wholly inside it (NBL.a).
        margin = 1.3 if ptop - pbottom > 1.5 else 0.31
        for net, x1, x2 in wells:
            well = db.DBox(x1 - margin, pbottom - GATE_GAP - 0.6, x2 + margin, ptop + margin)
            for device in self.prow:
                if device.well == net and x1 <= device.x <= x2 and not device.well_box.empty():
                    shift = db.DVector(device.x - device.active.left, ptop - device.active.top)
                    well += device.well_box.moved(shift)
            c.box("NWell", well.left, well.bottom, well.right, well.top)

        y = self._assign(track_y, "top", channels["top"], ptop + STUB_DROP + PAD1 + 0.4, TRACK)
        self.top = y - TRACK + 0.4

        # caps above the top channel, stubs down on Metal4
        if self.caps:
            self.top = self._caps(left, track_y, pins)

        # stubs
        for channel, plist in pins.items():
            for px, py, net in plist:
                ty = track_y[(channel, net)]
                c.via(1, px, py)
                c.vwire("Metal2", px, py, ty)
                c.via(2, px, ty)

        # tracks and the lines that join them
        self.tracks = {}
        for (channel, net), ty in track_y.items():
            xs = [px for px, _, n in pins[channel] if n == net] + self._cap_xs(channel, net)
            if net in lines:
                xs.append(lines[net])
                c.via(3, lines[net], ty)
            c.hwire("Metal3", min(xs), max(xs), ty)
            self.tracks.setdefault(net, []).append((min(xs), max(xs), ty))
        for net in local:
            ys = [ty for (channel, n), ty in track_y.items() if n == net]
            c.vwire("Metal4", lines[net], min(ys), max(ys))
        self.right = right + len(local) * TRACK
        return self.tracks

    @staticmethod
    def _assign(track_y, channel, nets, y, step):
        # virtual rails take the outer track with one track left empty inside
        # it, to keep their coupling within the rail budget
        nets = [net for net in nets if net not in QUIET] + [net for net in nets if net in QUIET]
        for net in nets:
            if net in QUIET:
                y += step
            track_y[(channel, net)] = y
            y += step
        return y

    @staticmethod
    def _order(nets):
        seen = []
        for net in nets:
            if net not in seen:
                seen.append(net)
        return seen

    def _gate(self, device, x, y0, y9, up):
        # poly strap across the fingers with one contact over the first
        c = self.canvas
        first, last = device.fingers[0], device.fingers[-1]
        if up:
            y1 = y9 + GATE_GAP
        else:
            y1 = y0 - GATE_GAP - 0.30
        c.box("GatPoly", x + first[0], y1, x + last[1], y1 + 0.30)
        lo = y9 if up else y1 + 0.30
        hi = y1 if up else y0
        for f in device.fingers:
            c.box("GatPoly", x + f[0], lo, x + f[1], hi)
        gx = x + (first[0] + first[1]) / 2
        gy = y1 + 0.15
        c.box("GatPoly", gx - 0.15, y1, gx + 0.15, y1 + 0.30)
        c.square("Cont", gx, gy, 0.16)
        c.square("Metal1", gx, gy, PAD1)
        return (gx, gy, device.nets[1])

    def _caps(self, left, track_y, pins):
        c = self.canvas
        base = max(track_y[("top", net)] for cap in self.caps for net in cap.nets) + 1.5
        x = left + 0.6
        self.cap_stubs = []
        for cap in self.caps:
            plate = 1.2 + cap.w
            c.place(cap.cell, x + 0.6, base + 0.6)
            top_net, bottom_net = cap.nets
            # bottom plate drops on Via4 at its left edge
            bx = x + 0.3
            by = base + 0.3
            c.square("Via4", bx, by, VIA)
            c.square("Metal5", bx, by, 0.29)
            c.square("Metal4", bx, by, 0.29)
            c.vwire("Metal4", bx, by, track_y[("top", bottom_net)])
            c.via(3, bx, track_y[("top", bottom_net)])
            self.cap_stubs.append(("top", bottom_net, bx))
            # top plate out on TopMetal1 to a Metal5 island beside the plate
            ix = x + plate + 0.9
            iy = base + 0.6 + cap.l / 2
            c.square("Metal5", ix, iy, 1.0)
            c.square("TopVia1", ix, iy, 0.42)
            plate_top = db.DBox()
            for b in boxes(self.layout, cap.cell, "TopMetal1"):
                plate_top += b
            plate_top = plate_top.moved(db.DVector(x + 0.6, base + 0.6))
            c.box("TopMetal1", min(plate_top.left, x + 0.6), min(plate_top.bottom, iy - 0.82),
                  ix + 0.82, max(plate_top.top, iy + 0.82))
            c.square("Via4", ix, iy, VIA)
            c.square("Metal4", ix, iy, 0.29)
            c.vwire("Metal4", ix, iy, track_y[("top", top_net)])
            c.via(3, ix, track_y[("top", top_net)])
            self.cap_stubs.append(("top", top_net, ix))
            x = ix + 0.82 + 1.7
        return base + 1.2 + max(cap.l for cap in self.caps) + 0.5

    def _cap_xs(self, channel, net):
        return [x for ch, n, x in getattr(self, "cap_stubs", []) if ch == channel and n == net]


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Each block keeps its devices in one table: kind, name, drain, gate, source,
# w and l in um, fingers and, for a pMOS, its well net. A tap row entry has
# the name "tap" and its net as drain. A dummy has every terminal on its rail,
# so LVS drops it.
PORTS_OF = {
    "bitcell":   "BL BLB WL VDDV VSSV VDD VSS",
    "precharge": "PCHB BL BLB VDD",
    "wdriver":   "WEP D BL BLB VDD VSS",
    "senseamp":  "BL BLB SAE Q VDD VSS",
    "bics_vdd":  "VDDV BYP BYPB SETN VBN VBP VDD VSS",
    "bics_vss":  "VSSV BYP BYPB SETP VBN VBP VDD VSS",
    "flaglatch": "SETN SETP ARM CLR FLAG VDD VSS",
}


def build(layout, name, table, caps=(), rails=None):
    ports = PORTS_OF[name].split()
    rails = {net: x for net, x in (rails or {}).items() if net in ports}
    block = Block(layout, name)

    # taps at both ends of each row, within the latch-up distance
    for kind in ("n", "p"):
        taps = [row for row in table if row[0] == kind and row[1] == "tap"]
        first = [k for k, row in enumerate(table) if row[0] == kind]
        if taps and first:
            table = table[:first[0]] + [taps[0]] + table[first[0]:]

    for row in table:
        kind, device, drain, gate, source, w, l = row[:7]
        ng = row[7] if len(row) > 7 else 1
        well = row[8] if len(row) > 8 else None
        if device == "tap":
            block.tap(kind, drain)
        else:
            block.add(kind, device, drain, gate, source, w, l, ng, well)
    for cap in caps:
        block.cap(*cap)
    block.draw(rails)
    return block


def precharge(layout, rails):
    table = [
        ("p", "MPBL",  "BL",  "PCHB", "VDD", 0.6, 0.13),
        ("p", "MPEQ",  "BL",  "PCHB", "BLB", 0.4, 0.13),
        ("p", "MPBLB", "BLB", "PCHB", "VDD", 0.6, 0.13),
        ("p", "tap",   "VDD", None,   None,  0,   0),
    ]
    return build(layout, "precharge", table, rails=rails)


def wdriver(layout, rails):
    table = [
        ("n", "MNINV",   "DB",   "D",   "VSS",  0.15, 0.13),
        ("n", "MNDBL",   "NBL",  "DB",  "VSS",  1.2,  0.13),
        ("n", "MNWBL",   "BL",   "WEP", "NBL",  1.2,  0.13),
        ("n", "MNWBLB",  "BLB",  "WEP", "NBLB", 1.2,  0.13),
        ("n", "MNDBLB",  "NBLB", "D",   "VSS",  1.2,  0.13),
        ("n", "tap",     "VSS",  None,  None,   0,    0),
        ("p", "MPINV",   "DB",   "D",   "VDD",  0.3,  0.13),
        ("p", "tap",     "VDD",  None,  None,   0,    0),
    ]
    return build(layout, "wdriver", table, rails=rails)


def senseamp(layout, rails):
    table = [
        ("n", "MNXL",   "SN",   "RN",  "XL",   0.6,  0.13),
        ("n", "MNINL",  "XL",   "BL",  "TAIL", 1.5,  0.2),
        ("n", "MNTAIL", "TAIL", "SAE", "VSS",  1.0,  0.13),
        ("n", "MNINR",  "XR",   "BLB", "TAIL", 1.5,  0.2),
        ("n", "MNXR",   "RN",   "SN",  "XR",   0.6,  0.13),
        ("n", "MNRNB",  "RNB",  "RN",  "VSS",  0.4,  0.13),
        ("n", "MNQ",    "Q",    "RNB", "VSS",  0.6,  0.13),
        ("n", "MNK1",   "QK",   "Q",   "VSS",  0.15, 0.13),
        ("n", "MNK2",   "Q",    "QK",  "VSS",  0.15, 0.5),
        ("n", "tap",    "VSS",  None,  None,   0,    0),
        ("p", "MPRXL",  "XL",   "SAE", "VDD",  0.3,  0.13),
        ("p", "MPRSL",  "SN",   "SAE", "VDD",  0.4,  0.13),
        ("p", "MPXL",   "SN",   "RN",  "VDD",  0.6,  0.13),
        ("p", "MPXR",   "RN",   "SN",  "VDD",  0.6,  0.13),
        ("p", "MPRSR",  "RN",   "SAE", "VDD",  0.4,  0.13),
        ("p", "MPRXR",  "XR",   "SAE", "VDD",  0.3,  0.13),
        ("p", "MPRNB",  "RNB",  "RN",  "VDD",  0.8,  0.13),
        ("p", "MPQ",    "Q",    "SN",  "VDD",  1.2,  0.13),
        ("p", "MPK1",   "QK",   "Q",   "VDD",  0.3,  0.13),
        ("p", "MPK2",   "Q",    "QK",  "VDD",  0.15, 0.5),
        ("p", "tap",    "VDD",  None,  None,   0,    0),
    ]
    return build(layout, "senseamp", table, rails=rails)


def bics_vdd(layout, rails):
    # mirror copies split in halves either side of the input, dummies outside
    table = [
        ("n", "MBL",  "G",    "VBN",  "VSS",  0.5,  8.0),
        ("n", "MN3",  "X",    "VBN",  "VSS",  0.75, 2.0),
        ("n", "MN4",  "SETN", "X",    "VSS",  0.5,  0.13),
        ("n", "tap",  "VSS",  None,   None,   0,    0),
        ("p", "DUM1", "VDD",  "VDD",  "VDD",  1.0,  0.5),
        ("p", "MP2A", "D2",   "G",    "VDD",  2.0,  0.5, 2),
        ("p", "MP1",  "VDDV", "G",    "VDD",  1.0,  0.5),
        ("p", "MP2B", "D2",   "G",    "VDD",  2.0,  0.5, 2),
        ("p", "DUM2", "VDD",  "VDD",  "VDD",  1.0,  0.5),
        ("p", "MPK",  "X",    "VBP",  "D2",   0.5,  0.13),
        ("p", "MP5",  "SETN", "VBP",  "VDD",  0.5,  2.0),
        ("p", "MPB",  "VDDV", "BYPB", "VDD",  2.0,  0.13),
        ("p", "MPC",  "VDD",  "VDD",  "VDDV", 0.5,  0.13),
        ("p", "tap",  "VDD",  None,   None,   0,    0),
        ("p", "MPR",  "G",    "G",    "VDDV", 16.0, 0.5, 4, "VDDV"),
        ("p", "tap",  "VDDV", None,   None,   0,    0),
    ]
    caps = [
        # name   top    bottom  w     l
        ("CSV", "BYP", "VDDV", 2.0,  2.0),
        ("CSG", "BYP", "G",    1.15, 1.15),
    ]
    return build(layout, "bics_vdd", table, caps, rails)


def bics_vss(layout, rails):
    table = [
        ("n", "DUM1", "VSS",  "VSS",  "VSS",  1.0,  0.5),
        ("n", "MN2A", "D2",   "G",    "VSS",  2.0,  0.5, 2),
        ("n", "MN1",  "VSSV", "G",    "VSS",  1.0,  0.5),
        ("n", "MN2B", "D2",   "G",    "VSS",  2.0,  0.5, 2),
        ("n", "DUM2", "VSS",  "VSS",  "VSS",  1.0,  0.5),
        ("n", "MNR",  "G",    "G",    "VSSV", 16.0, 0.5, 4),
        ("n", "MNK",  "X",    "G",    "D2",   8.0,  0.5, 2),
        ("n", "MN5",  "SETP", "VBN",  "VSS",  0.5,  2.0),
        ("n", "MNBY", "VSSV", "BYP",  "VSS",  2.0,  0.13),
        ("n", "MNC",  "VSS",  "VSS",  "VSSV", 0.5,  0.13),
        ("n", "tap",  "VSS",  None,   None,   0,    0),
        ("p", "MBL",  "G",    "VBP",  "VDD",  0.5,  8.0),
        ("p", "MP3",  "X",    "VBP",  "VDD",  0.75, 2.0),
        ("p", "MP4",  "SETP", "X",    "VDD",  0.5,  0.13),
        ("p", "tap",  "VDD",  None,   None,   0,    0),
    ]
    caps = [
        ("CC",  "VSSV", "G",    5.0,  5.0),
        ("CSV", "BYPB", "VSSV", 2.0,  2.0),
        ("CSG", "BYPB", "G",    1.15, 1.15),
    ]
    return build(layout, "bics_vss", table, caps, rails)


def flaglatch(layout, rails):
    table = [
        ("n", "MNS0", "SN",  "SETN", "VSS", 0.15, 0.13),
        ("n", "MNS1", "SB",  "ARM",  "SA",  0.30, 0.13),
        ("n", "MNS2", "SA",  "SN",   "VSS", 0.30, 0.13),
        ("n", "MNS3", "SA",  "SETP", "VSS", 0.30, 0.13),
        ("n", "MNC0", "CD",  "CLR",  "VSS", 0.15, 1.5),
        ("n", "MNC1", "CPB", "CLR",  "CM",  0.30, 0.13),
        ("n", "MNC2", "CM",  "CD",   "VSS", 0.30, 0.13),
        ("n", "MNL0", "Q",   "SB",   "QM",  0.30, 0.13),
        ("n", "MNL1", "QM",  "N1",   "VSS", 0.30, 0.13),
        ("n", "MNL2", "N1",  "Q",    "NM",  0.30, 0.13),
        ("n", "MNL3", "NM",  "CPB",  "VSS", 0.30, 0.13),
        ("n", "MNO",  "FLAG", "N1",  "VSS", 0.50, 0.13),
        ("n", "tap",  "VSS", None,   None,  0,    0),
        ("p", "MPS0", "SN",  "SETN", "VDD", 0.30, 0.13),
        ("p", "MPS1", "SB",  "ARM",  "VDD", 0.30, 0.13),
        ("p", "MPS2", "SM",  "SN",   "VDD", 0.60, 0.13),
        ("p", "MPS3", "SB",  "SETP", "SM",  0.60, 0.13),
        ("p", "MPC0", "CD",  "CLR",  "VDD", 0.15, 1.5),
        ("p", "MPC1", "CPB", "CLR",  "VDD", 0.30, 0.13),
        ("p", "MPC2", "CPB", "CD",   "VDD", 0.30, 0.13),
        ("p", "MPL0", "Q",   "SB",   "VDD", 0.30, 0.13),
        ("p", "MPL1", "Q",   "N1",   "VDD", 0.30, 0.13),
        ("p", "MPL2", "N1",  "Q",    "VDD", 0.30, 0.13),
        ("p", "MPL3", "N1",  "CPB",  "VDD", 0.30, 0.13),
        ("p", "MPO",  "FLAG", "N1",  "VDD", 1.00, 0.13),
        ("p", "tap",  "VDD", None,   None,  0,    0),
    ]
    return build(layout, "flaglatch", table, rails=rails)



# ----------------------------------------------------------------------------
# Bit cell
# ----------------------------------------------------------------------------
# A thin 6T cell, point-symmetric about its centre: the right half is the left
# half turned by 180 degrees. Rows abut in y with every other row mirrored, so
# the contacts, taps and bars on the top and bottom edges are shared by two
# rows. All shapes are in the cell's own um, y = 0 on its bottom edge.
PITCH    = 1.08
WIDTH    = 5.12
X_N      = 1.00      # nMOS strip, access over pull-down
X_P      = 1.95      # pMOS strip
X_VSSV   = 1.45      # left VSSV line
X_WL     = 0.495     # word line poly contact
X_TAP    = 0.34      # substrate tap, left half only
TURN     = db.DCplxTrans(1, 180, False, db.DVector(WIDTH, PITCH))

# vertical lines of the array: net, metal and x of each line
LINES = [
    ("VSS",  "Metal4", X_TAP),
    ("BL",   "Metal2", X_N),
    ("VSSV", "Metal2", X_VSSV),
    ("VDDV", "Metal2", X_P),
    ("VDD",  "Metal2", WIDTH / 2),
    ("VDDV", "Metal2", WIDTH - X_P),
    ("VSSV", "Metal2", WIDTH - X_VSSV),
    ("BLB",  "Metal2", WIDTH - X_N),
]


def contact(c, x, y, metal=(0.26, 0.16)):
    c.square("Cont", x, y, 0.16)
    c.box("Metal1", x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)


def bitcell_half(layout, c, tapped):
    nmos_pd = pcell(layout, "nmos", {"w": um(0.36), "l": um(0.13), "ng": 1})
    nmos_pg = pcell(layout, "nmos", {"w": um(0.24), "l": um(0.13), "ng": 1})
    pmos_pu = pcell(layout, "pmos", {"w": um(0.15), "l": um(0.13), "ng": 1})

    # pull-down and access device share the Q contact at y = 0.51
    c.place(nmos_pd, X_N + 0.18, -0.15, 90)
    c.place(nmos_pg, X_N + 0.15, 0.36, 90)
    c.place(pmos_pu, X_P + 0.15, -0.15, 90)

    # word line contact outside the strip
    c.box("GatPoly", X_WL - 0.15, 0.645, X_WL + 0.15, 0.945)
    c.box("GatPoly", X_WL, 0.73, X_N - 0.25, 0.86)
    contact(c, X_WL, 0.795)
    c.box("Metal1", X_WL - 0.145, 0.63, X_WL + 0.145, 0.96)
    c.square("Via1", X_WL, 0.795, VIA)
    c.box("Metal2", X_WL - 0.145, 0.395, X_WL + 0.145, 0.94)
    c.square("Via2", X_WL, PITCH / 2, VIA)

    # inverter gate, poly across to the QB contact beside the other pull-up
    c.box("GatPoly", X_N + 0.30, 0.19, X_P - 0.22, 0.35)
    c.box("GatPoly", X_P + 0.15, 0.22, 2.95, 0.35)
    c.box("GatPoly", 2.65, 0.23, 2.95, 0.53)
    contact(c, 2.80, 0.38)

    # Q from the shared contact to the pull-up and the other gate's contact
    c.box("Metal1", X_N, 0.43, 2.45, 0.65)
    c.box("Metal1", 2.19, 0.43, 2.45, 0.78)

    # bit line contact on the top edge
    c.box("Metal1", X_N - 0.15, 0.92, X_N + 0.15, 1.24)
    c.square("Via1", X_N, PITCH, VIA)

    # virtual rails on the bottom edge
    c.box("Metal1", X_N - 0.18, -0.08, X_VSSV + 0.145, 0.08)
    c.box("Metal1", X_VSSV - 0.145, -0.105, X_VSSV + 0.145, 0.105)
    c.square("Via1", X_VSSV, 0, VIA)
    c.box("Metal1", X_P - 0.145, -0.16, X_P + 0.145, 0.16)
    c.square("Via1", X_P, 0, VIA)

    # well tap on the top edge, out to the VDD line in the middle
    c.box("Activ", X_P - 0.205, 0.93, X_P + 0.205, 1.23)
    c.square("Cont", X_P, PITCH, 0.16)
    c.box("Metal1", X_P - 0.13, 1.0, 2.705, 1.16)
    c.box("Metal1", 2.415, 0.975, 2.705, 1.185)
    c.square("Via1", WIDTH / 2, PITCH, VIA)

    # One substrate tap per cell keeps VSS a single piece in the cell on its
    # own, so the turned half draws none.
    if tapped:
        c.box("Activ", X_TAP - 0.15, -0.205, X_TAP + 0.15, 0.205)
        c.box("pSD", X_TAP - 0.18, -0.35, X_TAP + 0.18, 0.35)
        c.square("Cont", X_TAP, 0, 0.16)
        c.box("Metal1", X_TAP - 0.145, -0.175, X_TAP + 0.145, 0.175)
        for lower in (1, 2, 3):
            c.square("Via%d" % lower, X_TAP, 0, VIA)
        for metal in ("Metal2", "Metal3"):
            c.box(metal, X_TAP - 0.21, -0.175, X_TAP + 0.21, 0.175)


def bitcell(layout):
    cell = layout.create_cell("bitcell")
    c = Canvas(layout, cell)
    bitcell_half(layout, c, tapped=True)
    bitcell_half(layout, c.turned(TURN), tapped=False)

    # well over both pull-ups and both well taps
    c.box("NWell", X_P - 0.46, -0.46, WIDTH - X_P + 0.46, PITCH + 0.46)

    # word line across the cell
    c.box("Metal3", X_WL - 0.145, 0.44, WIDTH - X_WL + 0.145, 0.64)

    # Each half reaches its rail contacts on its own line, so bars on the
    # edges join the two lines of each rail within every cell.
    c.box("Metal3", X_VSSV - 0.145, PITCH - 0.1, WIDTH - X_VSSV + 0.145, PITCH + 0.1)
    c.square("Via2", X_VSSV, PITCH, VIA)
    c.square("Via2", WIDTH - X_VSSV, PITCH, VIA)
    c.box("Metal3", X_P - 0.145, -0.1, WIDTH - X_P + 0.145, 0.1)
    c.square("Via2", X_P, 0, VIA)
    c.square("Via2", WIDTH - X_P, 0, VIA)

    # vertical lines
    for net, metal, x in LINES:
        c.box(metal, x - WIRE / 2, -0.145, x + WIRE / 2, PITCH + 0.145)
    return cell


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------
# The virtual rails stand 2 um clear of their neighbours along the sensors,
# because their coupling there counts against the 70 fF rail budget.
RAIL_ORDER = ["VDDV", None, "VSSV", None, "BL", "BLB", "VDD", "VSS", "SETN", "SETP",
              "PCHB", "SAE", "WEP", "D", "Q", "BYP", "BYPB", "ARM", "CLR", "FLAG", "VBN", "VBP"]
RAILS = {}
x = -0.6
for net in RAIL_ORDER:
    if net is None:
        x -= 2.0
    else:
        RAILS[net] = x
        x -= TRACK
PORTS = ["PCHB", "SAE", "WEP", "D", "Q", "BYP", "BYPB", "ARM", "CLR", "FLAG",
         "VBN", "VBP", "VDD", "VSS"]
BELOW = [senseamp, wdriver, precharge]
ABOVE = [bics_vdd, bics_vss, flaglatch]
BLOCK_GAP = 1.0
STRAP_GAP = 0.7
STRAPS_BELOW = ["BL", "BLB", "VDD", "VSS"]
STRAPS_ABOVE = ["VDDV", "VSSV"]


def column(out):
    layout = db.Layout()
    layout.dbu = 0.001
    PCELLS.clear()
    top = layout.create_cell("column")
    canvas = Canvas(layout, top)
    reach = {}

    def connect(block, y):
        for net, tracks in block.tracks.items():
            if net in RAILS:
                for _, _, ty in tracks:
                    reach.setdefault(net, []).append(ty + y)

    def stack(blocks, y):
        for draw in blocks:
            block = draw(layout, RAILS)
            offset = y - block.bottom
            canvas.place(block.cell, 0, offset)
            connect(block, offset)
            y = offset + block.top + BLOCK_GAP
        return y

    def strap(net, y, edge):
        # array line out to the column line on a Metal3 strap
        xs = [x for name, metal, x in LINES if name == net]
        metal = [metal for name, metal, x in LINES if name == net][0]
        for x in xs:
            canvas.vwire(metal, x, edge, y, end=0.145)
            canvas.via(2 if metal == "Metal2" else 3, x, y)
        canvas.hwire("Metal3", RAILS[net], max(xs), y)
        canvas.via(3, RAILS[net], y)
        reach.setdefault(net, []).append(y)

    # bitline periphery and the straps below the array
    y = stack(BELOW, 0.0)
    base = y + len(STRAPS_BELOW) * TRACK + 0.5
    for k, net in enumerate(STRAPS_BELOW):
        strap(net, base - STRAP_GAP - k * TRACK, base)

    # array, every other row mirrored onto the row below
    cell = bitcell(layout)
    for row in range(16):
        if row % 2:
            canvas.place(cell, 0, base + (row + 1) * PITCH, 0, mirror=True)
        else:
            canvas.place(cell, 0, base + row * PITCH)
        canvas.label("Metal3", "WL%d" % row, WIDTH / 2, base + row * PITCH + PITCH / 2)
    end = base + 16 * PITCH

    # rail straps above the array, then the sensors that watch the rails
    for k, net in enumerate(STRAPS_ABOVE):
        strap(net, end + STRAP_GAP + k * TRACK, end)
    stack(ABOVE, end + STRAP_GAP + len(STRAPS_ABOVE) * TRACK + BLOCK_GAP)

    # column lines
    for net, ys in reach.items():
        low, high = min(ys), max(ys)
        if high - low < 1.0:
            high = low + 1.0
        canvas.vwire("Metal4", RAILS[net], low, high)
        if net in PORTS:
            canvas.label("Metal4", net, RAILS[net], (low + high) / 2)
    layout.write(os.path.join(out, "column.gds"))


def standalone_bitcell(out):
    layout = db.Layout()
    layout.dbu = 0.001
    PCELLS.clear()
    cell = bitcell(layout)
    c = Canvas(layout, cell)
    labelled = set()
    for net, metal, x in LINES:
        if net not in labelled:
            c.label(metal, net, x, PITCH / 2)
            labelled.add(net)
    c.label("Metal3", "WL", WIDTH / 2, PITCH / 2)
    layout.write(os.path.join(out, "bitcell.gds"))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    standalone_bitcell(out)
    column(out)


if __name__ == "__main__":
    main()
