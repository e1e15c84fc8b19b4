# KLayout script for the drawn core: klayout -zz -r layout/pea_core.py
import os

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
OUTPUT = "build/gds/pea_core.gds"

ACTIV, POLY, PSD, CONT, NWELL, THICK_OX = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
M3_PIN, M3_TEXT, M4_PIN, M4_TEXT = (30, 2), (30, 25), (50, 2), (50, 25)

# npn array: 24 x 24 units in 3 x 3 tiles, Q1 at each tile's centre, one ring of dummies
ARRAY = 24
PITCH_X, PITCH_Y = 7.4, 8.0  # 0.7 and 0.9 um between the units' pSD, a track's room beside each unit


def rect(cell, layer, x1, y1, x2, y2, trans=db.DTrans()):
    cell.shapes(cell.layout().layer(*layer)).insert(trans * db.DBox(x1, y1, x2, y2))


def via(cell, cut, x, y, size=0.19, trans=db.DTrans()):
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)


def substrate_ring(cell, x1, y1, x2, y2, width=0.8):
    """Activ ring in pSD with one row of contacts along its middle."""
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width))
    for a, b, c, d in sides:
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, M1, a, b, c, d)
        rect(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    for a, b, c, d in sides:
        horizontal = c - a > d - b
        length = c - a if horizontal else d - b
        margin = 0.3 if horizontal else 0.5
        for i in range(int((length - 2 * margin) / 0.36) + 1):
            t = margin + i * 0.36
            x, y = (a + t, (b + d) / 2) if horizontal else ((a + c) / 2, b + t)
            via(cell, CONT, x, y, 0.16)


def is_q1(row, col):
    return row % 3 == 1 and col % 3 == 1


def npn_array(layout):
    """The array cell and its ports: the a and c buses on top, vss on the ring."""
    source = db.Layout()
    source.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    unit = layout.create_cell("npn13G2")
    unit.copy_tree(source.cell("npn13G2"))
    cell = layout.create_cell("npn_array")
    side = ARRAY + 2
    right, top = (side - 1) * PITCH_X, (side - 1) * PITCH_Y
    ring = db.DBox(-5.5, -0.5 * PITCH_Y - 1.5, right + 5.2, top + 0.5 * PITCH_Y + 5.5)

    # units, each diode-connected by a Metal1 strap from base to collector
    for row in range(side):
        for col in range(side):
            x, y = col * PITCH_X, row * PITCH_Y
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            rect(cell, M1, x - 1.5, y - 1.26, x - 0.975, y - 1.02)
            rect(cell, M1, x - 1.5, y + 1.01, x - 0.925, y + 1.25)
            rect(cell, M1, x - 1.5, y - 1.26, x - 1.2, y + 1.25)
            if row in (0, side - 1) or col in (0, side - 1):
                via(cell, VIA1, x - 1.35, y)
                continue
            via(cell, VIA1, x - 1.35, y + 1.13)
            if is_q1(row - 1, col - 1):
                rect(cell, M2, x - 1.6, y + 1.02, x + 2.45, y + 1.31)
                via(cell, VIA2, x + 2.25, y + 1.165)
            else:
                rect(cell, M2, x - 1.6, y + 1.02, x - 1.1, y + 1.31)
                via(cell, VIA2, x - 1.35, y + 1.165)

        # emitters, and the dummies' straps, on one Metal2 band a row
        rect(cell, M2, ring.left, y - 0.6, ring.right, y + 0.6)

    # Q2 tracks on the straps, Q1 tracks beside the units, both up to their buses.
    # Only the eight columns with Q1 units carry an a track, to keep a's wiring small.
    a_bus = db.DBox(PITCH_X - 3, top + 5.0, right - 4, top + 6.0)
    c_bus = db.DBox(PITCH_X - 3, top + 7.0, right - 1, top + 8.0)
    for col in range(1, side - 1):
        x = col * PITCH_X
        if (col - 1) % 3 == 1:
            rect(cell, M3, x + 2.1, PITCH_Y, x + 2.4, a_bus.top)
            via(cell, VIA3, x + 2.25, a_bus.center().y)
        rect(cell, M3, x - 1.5, PITCH_Y, x - 1.2, c_bus.top)
        via(cell, VIA3, x - 1.35, c_bus.center().y)
    for bus in (a_bus, c_bus):
        cell.shapes(layout.layer(*M4)).insert(bus)

    # vss: the substrate ring, with a Metal2 spine on each side joining the emitter bands
    substrate_ring(cell, ring.left, ring.bottom, ring.right, ring.top)
    for x1, x2 in ((ring.left, ring.left + 1.8), (ring.right - 1.8, ring.right)):
        rect(cell, M2, x1, ring.bottom, x2, ring.top)
        for i in range(int(ring.height() / 4.0)):
            via(cell, VIA1, ring.left + 0.4 if x1 == ring.left else ring.right - 0.4, ring.bottom + 2.0 + 4.0 * i)
    return cell, {"a": a_bus, "c": c_bus, "ring": ring}


# resistor block: four rows of core units, the divider row and the balance capacitor
PITCH = 5.0
CORE_L = 9.8
DIVIDER_L = 117.0
ROW_PITCH = 19.0
HALF = 0.2                       # half width of every wire

# floor plan, um
X_VSS, X_TOP = 1.0, 3.5          # west columns
X_CORE = 6.0                     # core unit 0
X_COL_B, X_COL_A = 137.0, 138.0  # east columns, row ends to next row starts
X_VBG = 139.5
X_DIVIDER = 141.5
X_CAP, CAP_SIZE = 210.0, 40.0
Y_CORE = 4.0

# channel levels above a row's top head edge
TRACK, TOP, RET_A, RET_B, TIE, EXIT_A, EXIT_B = 0.7, 1.6, 2.5, 3.4, 4.1, 5.8, 6.7


class _Block:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def box(self, layer, x1, y1, x2, y2):
        rect(self.cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def hwire(self, layer, y, x1, x2):
        self.box(layer, min(x1, x2) - HALF, y - HALF, max(x1, x2) + HALF, y + HALF)

    def vwire(self, layer, x, y1, y2):
        self.box(layer, x - HALF, min(y1, y2) - HALF, x + HALF, max(y1, y2) + HALF)

    def vias(self, layer, x, y, size, count=1, pitch=0.48):
        offset = (count - 1) * pitch / 2
        for i in range(count):
            for j in range(count):
                cx, cy = x - offset + i * pitch, y - offset + j * pitch
                self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via1(self, x, y):
        self.vias(VIA1, x, y, 0.19)

    def path(self, points):
        """Vertical legs on Metal2, horizontal legs on Metal1, a Via1 at every point."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 == x2:
                self.vwire(M2, x1, y1, y2)
            else:
                self.hwire(M1, y1, x1, x2)
        for x, y in points:
            self.via1(x, y)

    def pcell(self, name, params, x, y, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        target = self.cache[key]
        self.cell.insert(db.DCellInstArray(target.cell_index(), db.DTrans(rotation, False, x, y)))

    def tie(self, x1, x2, y):
        """Horizontal ptap1 strip, Activ from y to y + 1; returns the Metal1 centre line."""
        length = round(x2 - x1, 2)
        self.pcell("ptap1", {"w": "1u", "l": f"{length:g}u"}, x2, y, rotation=1)
        return y + 0.5


class _Row:
    """One row of identical rppd units with its heads and joins."""

    def __init__(self, block, x, y, length, units):
        self.block, self.x, self.y, self.length = block, x, y, length
        for i in range(units):
            block.pcell("rppd", {"w": "4u", "l": f"{length:g}u", "b": "0"}, x + i * PITCH, y)

    def xc(self, i):
        return self.x + i * PITCH + 2.0

    def head(self, side):
        return self.y - 0.28 if side == "bottom" else self.y + self.length + 0.28

    def edge(self, side):
        return self.y - 0.43 if side == "bottom" else self.y + self.length + 0.43

    def level(self, side, offset):
        return self.edge(side) + (offset if side == "top" else -offset)

    def track(self, side, i, j):
        y = self.level(side, TRACK)
        for k in (i, j):
            self.block.box(M1, self.xc(k) - 0.5, self.head(side), self.xc(k) + 0.5, y)
        self.block.hwire(M1, y, self.xc(i) - 0.3, self.xc(j) + 0.3)

    def strap(self, side, i, j):
        y = self.head(side)
        for k in (i, j):
            for dx in (-0.5, 0.5):
                self.block.via1(self.xc(k) + dx, y)
        self.block.hwire(M2, y, self.xc(i) - 0.5, self.xc(j) + 0.5)

    def bridge(self, side, i, j):
        y = self.head(side)
        self.block.box(M1, self.xc(i), y - 0.15, self.xc(j), y + 0.15)

    def join(self, kind, side, i, j):
        {"track": self.track, "strap": self.strap, "bridge": self.bridge}[kind](side, i, j)

    def drop(self, side, i, y):
        self.block.path([(self.xc(i), self.head(side)), (self.xc(i), y)])


def _core_joins(row):
    """R1a on odd positions joined by Metal1 tracks, R1b on even ones by Metal2 straps."""
    joins = []
    for k in range(1, 12 if row < 3 else 5):
        odd_side, even_side = ("bottom", "top") if row == 0 else ("top", "bottom")
        side = odd_side if k % 2 else even_side
        joins += [("track", side, 2 * k - 1, 2 * k + 1), ("strap", side, 2 * k, 2 * k + 2)]
    if row == 0:
        joins.append(("bridge", "top", 1, 2))
    if row == 3:
        joins.append(("bridge", "top", 10, 11))
        for m in range(1, 8):
            joins.append(("bridge", "bottom" if m % 2 else "top", 10 + m, 11 + m))
    return joins


def _stub(block, x, y_north):
    y = y_north - 0.5
    block.box(M2, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    block.vias(VIA2, x, y, 0.19, 2)
    block.box(M3, x - 1.0, y_north - 2.0, x + 1.0, y_north)
    return db.DBox(x - 1.0, y_north - 2.0, x + 1.0, y_north)


def _stack(block, x, y):
    """Metal2 to Metal4 pads with 2x2 vias, Via4 up to the Metal5 above."""
    for layer in (M2, M3, M4):
        block.box(layer, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for via in (VIA2, VIA3, VIA4):
        block.vias(via, x, y, 0.19, 2)


def draw_resistors(layout, cell):
    block = _Block(layout, cell)

    # core strings, four rows
    rows = []
    for n in range(4):
        units = 26 if n < 3 else 20
        row = _Row(block, X_CORE, Y_CORE + n * ROW_PITCH, CORE_L, units)
        for kind, side, i, j in _core_joins(n):
            row.join(kind, side, i, j)
        rows.append(row)
    last = [25, 25, 25, 19]

    # output divider, Ra in the middle
    divider = _Row(block, X_DIVIDER, Y_CORE, DIVIDER_L, 12)
    for i, j in ((1, 2), (3, 4), (6, 7), (8, 9)):
        divider.bridge("bottom", i, j)
    for i, j in ((2, 3), (7, 8), (9, 10)):
        divider.bridge("top", i, j)
    divider.strap("top", 4, 6)
    divider.track("top", 1, 5)

    y_edge = divider.edge("top")
    y_top, y_a = y_edge + 1.6, y_edge + 2.5
    y_north = y_edge + 5.0
    x_east = X_CAP + CAP_SIZE + 0.6

    # substrate ties, tied to vss
    south = rows[0].level("bottom", 2.3) - 1.0
    tie_south = block.tie(0.0, X_DIVIDER + 60.0, south)
    ties = [block.tie(0.0, 135.0, rows[n].level("top", TIE)) for n in range(3)]
    tie_north = block.tie(0.0, x_east, y_edge + 3.2)
    for y in [tie_south] + ties + [tie_north]:
        block.via1(X_VSS, y)
    block.vwire(M2, X_VSS, tie_south, y_north - 0.5)

    # dummies, both ends to the nearest tie
    below = [tie_south] + ties
    above = ties + [tie_north]
    for n, row in enumerate(rows):
        for i in (0, last[n]):
            row.drop("bottom", i, below[n])
            row.drop("top", i, above[n])
    for i in (0, 11):
        divider.drop("bottom", i, tie_south)
        divider.drop("top", i, tie_north)
    divider.drop("bottom", 10, tie_south)

    # row to row, ends of R1a (position 23) and R1b (24) to the next row's 1 and 2
    r0, r1 = rows[0], rows[1]
    for end, start, level in ((23, 1, RET_A), (24, 2, RET_B)):
        y = r0.level("top", level)
        block.path([(r0.xc(end), r0.head("top")), (r0.xc(end), y),
                    (r1.xc(start), y), (r1.xc(start), r1.head("bottom"))])
    for n in (1, 2):
        here, there = rows[n], rows[n + 1]
        for end, start, column, leave, enter in ((23, 1, X_COL_A, EXIT_A, RET_A),
                                                 (24, 2, X_COL_B, EXIT_B, RET_B)):
            y_leave = rows[n - 1].level("top", leave)
            y_enter = here.level("top", enter)
            block.path([(here.xc(end), here.head("bottom")), (here.xc(end), y_leave),
                        (column, y_leave), (column, y_enter),
                        (there.xc(start), y_enter), (there.xc(start), there.head("bottom"))])

    # top: core row 0, divider Rb and Ra
    y = r0.level("top", TOP)
    block.path([(r0.xc(1), r0.head("top")), (r0.xc(1), y), (X_TOP, y)])
    block.vwire(M2, X_TOP, y, y_north - 0.5)
    block.path([(divider.xc(1), divider.level("top", TRACK)), (divider.xc(1), y_top)])
    block.hwire(M1, y_top, X_TOP, divider.xc(1))
    block.via1(X_TOP, y_top)

    # vbg from Ra's lower end, up beside the divider
    y = divider.level("bottom", 1.6)
    block.path([(divider.xc(5), divider.head("bottom")), (divider.xc(5), y), (X_VBG, y)])
    block.vwire(M2, X_VBG, y, y_north - 0.5)

    # a, b and c up from row 3
    r3 = rows[3]
    for i in (9, 11, 18):
        block.via1(r3.xc(i), r3.head("top"))
        block.vwire(M2, r3.xc(i), r3.head("top"), y_north - 0.5)

    # balance capacitor, plates taken out on its west side
    y_cap = y_edge - 0.6 - CAP_SIZE - 0.6
    block.pcell("cmim", {"w": f"{CAP_SIZE:g}u", "l": f"{CAP_SIZE:g}u"}, X_CAP, y_cap)
    # TopMetal1 is widened to 1 um past the MIM on this side before the tab joins it.
    # On the PCell's 0.01 um overlap the tab's inner corners fail MIM.e and TM1.b.
    block.box(TM1, X_CAP - 1.0, y_cap - 0.01, X_CAP + 1.0, y_cap + CAP_SIZE + 0.01)
    x_a, y_plate = X_CAP - 6.5, y_cap + 31.0
    block.box(TM1, X_CAP - 7.5, y_plate - 1.5, X_CAP - 0.5, y_plate + 1.5)
    block.box(M5, X_CAP - 7.2, y_plate - 1.0, X_CAP - 4.2, y_plate + 1.0)
    block.vias(TOPVIA1, X_CAP - 4.9, y_plate, 0.42)
    _stack(block, x_a, y_plate)
    block.vwire(M2, x_a, y_plate, y_a)
    block.via1(x_a, y_a)
    block.hwire(M1, y_a, r3.xc(9), x_a)
    block.via1(r3.xc(9), y_a)

    x_bottom, y_bottom = X_CAP - 3.0, y_cap + 3.0
    block.box(M5, X_CAP - 3.6, y_bottom - 0.6, X_CAP - 0.5, y_bottom + 0.6)
    _stack(block, x_bottom, y_bottom)
    block.vwire(M2, x_bottom, y_bottom, tie_north)
    block.via1(x_bottom, tie_north)

    # port stubs on the north edge
    return {
        "top": _stub(block, X_TOP, y_north),
        "a": _stub(block, r3.xc(9), y_north),
        "b": _stub(block, r3.xc(11), y_north),
        "c": _stub(block, r3.xc(18), y_north),
        "vbg": _stub(block, X_VBG, y_north),
        "vss": _stub(block, X_VSS, y_north),
    }


# input pair: finger plan, left half of each row; the right half is its mirror image
ROWS = (("dummy", "a", "b"), ("dummy", "b", "a"))

# bus levels below the Activ (drains, tail) and above it (gates), in finger coordinates
TAIL_LEVEL, NEAR_LEVEL, FAR_LEVEL = -1.2, -2.4, -3.6
DRAIN_LEVEL = ({"a": NEAR_LEVEL, "b": FAR_LEVEL}, {"a": FAR_LEVEL, "b": NEAR_LEVEL})
GATE_LEVEL = ({"a": 1.2, "b": 2.2}, {"a": 2.2, "b": 1.2})
STALK_OFFSET = (-1.6, 1.6)

# 0.7 um between fingers keeps the PCells' pSD 0.34 um apart (pSD.b asks 0.31)
DEVICE_GAP = 0.7
TAP_GAP = 1.0
TAP_W = 1.0
CHANNEL = 3.4
BUS_W = 0.6
LINE_W = 0.6
LINE_PITCH = 3.0
RING_W = 1.0
RING_GAP = 1.0


def draw_pair(layout, cell):
    def place(child, trans):
        cell.insert(db.DCellInstArray(child.cell_index(), trans))

    device = layout.create_cell("pmosHV", "SG13_dev", {"w": "56u", "l": "7u", "ng": "1"})
    activ = device.dbbox_per_layer(layout.layer(*ACTIV))
    gate = device.dbbox_per_layer(layout.layer(*POLY))
    width, height = activ.width(), activ.height()

    # floor plan
    line_a = RING_W + RING_GAP + LINE_W / 2 + LINE_PITCH
    line_dp = line_a - LINE_PITCH
    tap_left = line_a + LINE_W / 2 + TAP_GAP
    center = tap_left + TAP_W + 2 * TAP_GAP + 3 * width + 2 * DEVICE_GAP + TAP_W / 2
    total_w = 2 * center
    bottom_row = RING_W + RING_GAP - FAR_LEVEL + BUS_W / 2
    row_y = (bottom_row, bottom_row + height + CHANNEL)
    top_bus = row_y[1] + height - FAR_LEVEL + BUS_W / 2
    port_y = top_bus + 1.2
    ring_top = port_y + 0.2 + RING_GAP
    total_h = ring_top + RING_W

    def mirror_x(x):
        return total_w - x

    buses = {}

    def join_bus(x, y, trans=db.DTrans()):
        point = trans * db.DPoint(x, y)
        buses.setdefault(round(point.y, 3), []).append(point.x)

    # fingers with their gate heads, drain and source strips
    cont_x = [gate.left + 0.16 + 0.36 * i for i in range(int((gate.width() - 0.32 + 0.2) / 0.36))]
    strip_x = (activ.left + 0.15, activ.right - 0.15)
    for row, plan in enumerate(ROWS):
        for index, kind in enumerate(plan):
            x = tap_left + TAP_W + TAP_GAP + index * (width + DEVICE_GAP)
            for side in (0, 1):
                if row == 0:
                    origin_y = row_y[0]
                    rotation = (db.DTrans.R0, db.DTrans.M90)[side]
                else:
                    origin_y = row_y[1] + height
                    rotation = (db.DTrans.M0, db.DTrans.R180)[side]
                origin_x = x if side == 0 else mirror_x(x)
                t = db.DTrans(rotation, db.DVector(origin_x, origin_y))
                place(device, t)

                rect(cell, POLY, gate.left, height, gate.right, height + 0.6, t)
                for cx in cont_x:
                    rect(cell, CONT, cx, height + 0.32, cx + 0.16, height + 0.48, t)
                pad_left = gate.left + 0.06 if kind != "dummy" else -(TAP_GAP + TAP_W / 2)
                rect(cell, M1, pad_left, height + 0.27, gate.right - 0.06, height + 0.53, t)

                if kind == "dummy":
                    levels = (TAIL_LEVEL, TAIL_LEVEL)
                else:
                    stalk = activ.center().x + STALK_OFFSET[row]
                    level = height + GATE_LEVEL[row][kind]
                    rect(cell, M1, stalk - 0.25, height + 0.27, stalk + 0.25, level + 0.2, t)
                    via(cell, VIA1, stalk, level, trans=t)
                    join_bus(stalk, level, t)
                    levels = (TAIL_LEVEL, DRAIN_LEVEL[row][kind])
                for sx, level in zip(strip_x, levels):
                    rect(cell, M1, sx - 0.08, level - 0.2, sx + 0.08, 0, t)
                    rect(cell, M1, sx - 0.15, level - 0.2, sx + 0.15, level + 0.2, t)
                    via(cell, VIA1, sx, level, trans=t)
                    join_bus(sx, level, t)

    # n-well ties on tail, each a column joining the two tail buses
    tap_bottom, tap_top = row_y[0], row_y[1] + height
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{tap_top - tap_bottom:.3f}u"})
    for tx in (tap_left, center - TAP_W / 2, mirror_x(tap_left) - TAP_W):
        place(ntap, db.DTrans(db.DVector(tx, tap_bottom)))
        cx = tx + TAP_W / 2
        rect(cell, M1, tx + 0.08, tap_bottom + TAIL_LEVEL - 0.3, tx + 0.92, tap_top - TAIL_LEVEL + 0.3)
        for y in (tap_bottom + TAIL_LEVEL, tap_top - TAIL_LEVEL):
            via(cell, VIA1, cx, y)
            join_bus(cx, y)

    # well and thick oxide over the whole array, 0.7 um round the ties (NW.e1 asks 0.62 inside ThickGateOx)
    well = db.DBox(tap_left - 0.7, row_y[0] - 0.7, mirror_x(tap_left) + 0.7, tap_top + 0.7)
    rect(cell, NWELL, well.left, well.bottom, well.right, well.top)
    rect(cell, THICK_OX, well.left, well.bottom, well.right, well.top)

    # side lines to the north edge: dp and a on the left, dn and b on the right
    lines = {
        "dp": (line_dp, row_y[0] + NEAR_LEVEL, tap_top - FAR_LEVEL),
        "a": (line_a, row_y[0] + height + GATE_LEVEL[0]["a"]),
        "dn": (mirror_x(line_dp), row_y[0] + FAR_LEVEL, tap_top - NEAR_LEVEL),
        "b": (mirror_x(line_a), row_y[0] + height + GATE_LEVEL[0]["b"]),
    }
    for x, *levels in lines.values():
        rect(cell, M1, x - LINE_W / 2, levels[0] - 0.3, x + LINE_W / 2, port_y + 0.2)
        for y in levels:
            via(cell, VIA1, x, y)
            join_bus(x, y)

    # horizontal buses on Metal2
    for y, xs in buses.items():
        rect(cell, M2, min(xs) - 0.3, y - BUS_W / 2, max(xs) + 0.3, y + BUS_W / 2)

    # substrate ring on vss
    side_ring = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": f"{total_h:.3f}u"})
    span_ring = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": f"{total_w - 2 * RING_W:.3f}u"})
    place(side_ring, db.DTrans(db.DVector(0, 0)))
    place(side_ring, db.DTrans(db.DVector(total_w - RING_W, 0)))
    for y in (0, ring_top):
        place(span_ring, db.DTrans(db.DTrans.R90, db.DVector(total_w - RING_W, y)))

    # The ptap1 pieces leave notches in Metal1 at the corners (M1.b), so the ring is closed in Metal1.
    inset = 0.08
    for x in (0, total_w - RING_W):
        rect(cell, M1, x + inset, inset, x + RING_W - inset, total_h - inset)
    for y in (0, ring_top):
        rect(cell, M1, inset, y + inset, total_w - inset, y + RING_W - inset)

    # Metal3 port stubs reaching the north edge
    north = cell.dbbox().top
    stubs = {name: (x, port_y) for name, (x, *_) in lines.items()}
    stubs["tail"] = (center, tap_top - TAIL_LEVEL)
    stubs["vss"] = (center + 5, ring_top + RING_W / 2)
    ports = {}
    for name, (x, y) in stubs.items():
        if name in lines or name == "vss":
            via(cell, VIA1, x, y)
        rect(cell, M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        via(cell, VIA2, x, y)
        ports[name] = db.DBox(x - 1, min(y - 0.3, north - 2), x + 1, north)
        cell.shapes(layout.layer(*M3)).insert(ports[name])
    return ports


# floor plan: the array on the west, then the resistor block and the pair, their stubs
# facing north onto one channel of Metal4 lines
RESISTORS_AT = (205.0, 0.0)
PAIR_AT = (460.0, 0.0)
LINES = {"vss": 134.0, "c": 138.0, "b": 142.0, "a": 146.0}
LINE_HALF = 1.0


def stack(cell, x, y, layers, cuts, half=0.5):
    for layer in layers:
        rect(cell, layer, x - half, y - half, x + half, y + half)
    for cut in cuts:
        via(cell, cut, x, y)


def drop(cell, stub, net):
    """Metal3 from a block's stub up to its channel line."""
    x = stub.center().x
    level = LINES[net]
    rect(cell, M3, stub.left, stub.bottom, stub.right, level + LINE_HALF)
    via(cell, VIA3, x - 0.4, level)
    via(cell, VIA3, x + 0.4, level)
    return x


def label(cell, net, area, layer, pin_layer, text_layer):
    rect(cell, layer, area.left, area.bottom, area.right, area.top)
    rect(cell, pin_layer, area.left, area.bottom, area.right, area.top)
    cell.shapes(cell.layout().layer(*text_layer)).insert(db.DText(net, db.DTrans(area.center())))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("pea_core")

    array, array_ports = npn_array(layout)
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    resistors = layout.create_cell("resistors")
    resistor_ports = {net: stub.moved(db.DVector(*RESISTORS_AT))
                      for net, stub in draw_resistors(layout, resistors).items()}
    top.insert(db.DCellInstArray(resistors.cell_index(), db.DTrans(db.DVector(*RESISTORS_AT))))
    pair = layout.create_cell("input_pair")
    pair_ports = {net: stub.moved(db.DVector(*PAIR_AT)) for net, stub in draw_pair(layout, pair).items()}
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(db.DVector(*PAIR_AT))))

    # channel lines, each from its west end to the last stub it reaches
    ends = {net: [] for net in LINES}
    for ports in (resistor_ports, pair_ports):
        for net in LINES:
            if net in ports:
                ends[net].append(drop(top, ports[net], net))

    # the array's buses come down its east side; vss leaves its ring there
    ring = array_ports["ring"]
    for net, x in (("a", 183.5), ("c", 186.5)):
        bus = array_ports[net]
        rect(top, M4, bus.right - 1.0, bus.bottom, x + 1.0, bus.top)
        rect(top, M3, x - 1.0, LINES[net] - LINE_HALF, x + 1.0, bus.top)
        via(top, VIA3, x, bus.center().y)
        via(top, VIA3, x, LINES[net])
        ends[net].append(x)
    x_ring = ring.right - 0.4
    stack(top, x_ring, LINES["vss"], (M2, M3), (VIA2, VIA3), 0.4)
    ends["vss"].append(x_ring)
    for net, xs in ends.items():
        y = LINES[net]
        rect(top, M4, min(xs) - 1.0, y - LINE_HALF, max(xs) + 1.0, y + LINE_HALF)

    # port labels, on Metal3 over the stubs and on the vss line
    for net, stub in (("vbg", resistor_ports["vbg"]), ("tail", pair_ports["tail"]),
                      ("dp", pair_ports["dp"]), ("dn", pair_ports["dn"])):
        label(top, net, stub, M3, M3_PIN, M3_TEXT)
    x = ends["vss"][0]
    label(top, "vss", db.DBox(x - 1.0, LINES["vss"] - LINE_HALF, x + 1.0, LINES["vss"] + LINE_HALF),
          M4, M4_PIN, M4_TEXT)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
