import klayout.db as db

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("comparator")

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "tgo": (44, 0),
    "m1": (8, 0),
    "via1": (19, 0),
    "m2": (10, 0),
    "via2": (29, 0),
    "m3": (30, 0),
    "via3": (49, 0),
    "m4": (50, 0),
    "via4": (66, 0),
    "m5": (67, 0),
    "topvia1": (125, 0),
    "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
index = {name: ly.layer(*pair) for name, pair in LAYERS.items()}


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hline(layer, x0, x1, y, width=0.24):
    rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(layer, x, y0, y1, width=0.24):
    rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def label(layer, name, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(x, y)))


def via1(x, y, vertical=True):
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if vertical:
        rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        rect("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect("m2", x - 0.145, y - 0.12, x + 0.145, y + 0.12)


def via2(x, y):
    rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m2", x - 0.3, y - 0.12, x + 0.3, y + 0.12)
    rect("m3", x - 0.12, y - 0.3, x + 0.12, y + 0.3)


def vias(x, y, low, high):
    # cuts and pads from one metal up to another
    cuts = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        rect(cuts[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for layer in (lower, upper):
            if layer == "m1":
                rect("m1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
            else:
                rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def path(layer, points, width=0.24):
    # Manhattan wire through the points, square ends
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            hline(layer, x0 - width / 2, x1 + width / 2 if x1 > x0 else x1 - width / 2, y0, width)
        else:
            vline(layer, x0, y0 - width / 2 if y1 > y0 else y0 + width / 2, y1 + width / 2 if y1 > y0 else y1 - width / 2, width)


class Device:
    def __init__(self, kind, w, l, ng, x, y):
        self.finger = round(w / ng, 3)
        self.l = l
        self.ng = ng
        self.dog = self.finger < 0.3
        self.pitch = l + (0.44 if self.dog else 0.38)
        self.gate_offset = 0.37 if self.dog else 0.34
        self.x = x
        self.y = y
        self.top = y + (0.3 if self.dog else self.finger)
        self.right = x + ng * self.pitch + 0.3
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        cell = ly.create_cell(kind, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def col(self, i):
        return self.x + i * self.pitch + 0.15

    def gate(self, k):
        x0 = self.x + self.gate_offset + k * self.pitch
        return x0, x0 + self.l

    def gate_mid(self, k=0):
        x0, x1 = self.gate(k)
        return (x0 + x1) / 2

    def contact(self, k=0, up=True, x=None):
        # poly stub and one contact beyond the active, Metal1 pad ready for a via
        x0, x1 = self.gate(k)
        cx = (x0 + x1) / 2 if x is None else x
        if self.l > 1.0:
            x0, x1 = cx - 0.15, cx + 0.15
        if up:
            cy = self.top + 0.23
            rect("poly", x0, self.top, x1, cy + 0.15)
        else:
            cy = self.y - 0.23
            rect("poly", x0, cy - 0.15, x1, self.y)
        rect("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        rect("m1", cx - 0.105, cy - 0.22, cx + 0.105, cy + 0.22)
        return cx, cy

    def stub(self, i, y):
        # Metal1 from a source or drain column out to y
        x = self.col(i)
        if y > self.top:
            rect("m1", x - 0.08, self.y + 0.02, x + 0.08, y)
        else:
            rect("m1", x - 0.08, y, x + 0.08, self.top - 0.02)
        return x


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def ptap(x, y, w):
    pcell("ptap1", {"w": f"{w:g}u", "l": "0.5u"}, x, y)


def ntap(x, y, w=1.0, l=0.6):
    pcell("ntap1", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)


pmos = lambda *a: Device("pmosHV", *a)
nmos = lambda *a: Device("nmosHV", *a)


def well(*boxes):
    # n-well 0.62 um around its p+ and n+ areas
    x0 = min(b[0] for b in boxes) - 0.62
    y0 = min(b[1] for b in boxes) - 0.62
    x1 = max(b[2] for b in boxes) + 0.62
    y1 = max(b[3] for b in boxes) + 0.62
    rect("nwell", x0, y0, x1, y1)


def extent(device):
    return (device.x, device.y, device.right, device.top)


def gate_bar(device, ks, up, x0=None, x1=None):
    # poly bar across the listed gates, contacts at each gate, Metal1 bar on top
    g0 = device.gate(ks[0])[0]
    g1 = device.gate(ks[-1])[1]
    if up:
        y = device.top + 0.26
        rect("poly", g0, device.top + 0.11, g1, device.top + 0.41)
    else:
        y = device.y - 0.26
        rect("poly", g0, device.y - 0.41, g1, device.y - 0.11)
    for k in ks:
        cx = device.gate_mid(k)
        rect("cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    rect("m1", g0 if x0 is None else x0, y - 0.08, g1 if x1 is None else x1, y + 0.08)
    return y


def join(device, columns, y):
    # columns carried in Metal1 up or down to a bar at y
    for i in columns:
        x = device.col(i)
        if y > device.top:
            rect("m1", x - 0.08, device.y + 0.1, x + 0.08, y + 0.08)
        else:
            rect("m1", x - 0.08, y - 0.08, x + 0.08, device.top - 0.1)


def widen(device, i):
    # a column shared by two abutted devices has no stub, so give it area
    rect("m1", device.col(i) - 0.1, device.y - 0.15, device.col(i) + 0.1, device.top + 0.15)


def mim(size, x, y, x_island, y_island):
    # top plate out through TopMetal1 to a Metal5 island, then down to Metal3
    pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    for cut, lower, upper in (("via3", "m3", "m4"), ("via4", "m4", "m5")):
        rect(cut, x_island - 0.095, y_island - 0.095, x_island + 0.095, y_island + 0.095)
        rect(lower, x_island - 0.31, y_island - 0.31, x_island + 0.31, y_island + 0.31)
        rect(upper, x_island - 0.31, y_island - 0.31, x_island + 0.31, y_island + 0.31)
    rect("topvia1", x_island - 0.21, y_island - 0.21, x_island + 0.21, y_island + 0.21)
    x0 = min(x + 0.38, x_island - 0.63)
    x1 = max(x + size - 0.38, x_island + 0.63)
    y0 = min(y + size / 2 - 0.82, y_island - 0.82)
    y1 = max(y + size / 2 + 0.82, y_island + 0.82)
    rect("tm1", x0, y0, x1, y1)


def plate_to_m3(x, y):
    for cut, lower, upper in (("via3", "m3", "m4"), ("via4", "m4", "m5")):
        rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(lower, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        rect(upper, x - 0.31, y - 0.31, x + 0.31, y + 0.31)


# rows
Y_NB = 1.0
Y_STRIP = 1.56
Y_MIRROR = 1.84
Y_PAIR = 3.58
Y_GAP = 8.4
Y_T1 = 10.27
Y_B2 = 12.15
Y_B1 = 14.15
Y_M16 = 16.2

# substrate rail along the bottom
ptap(0.3, 0.0, 37.5)
hline("m1", 0.3, 37.9, 0.25, 0.3)

# balance-gated nmos under the mirror
m27 = nmos(0.15, 12.0, 1, 0.3, Y_NB)
m28 = nmos(0.15, 12.0, 1, 13.3, Y_NB)
m11 = nmos(0.3, 3.6, 1, 26.5, Y_NB)
for device, column in ((m27, 1), (m28, 0), (m11, 1)):
    device.stub(column, 0.3)
X_BALANCE_GATES = ((m27, 7.08), (m28, 15.46), (m11, m11.gate_mid()))

# mirror load, ABBA on one diffusion, end dummies apart and on vssa
m34 = nmos(2.0, 8.0, 4, 2.74, Y_MIRROR)
for k in range(4):
    x, y = m34.contact(k, up=False)
    rect("poly", x - 0.15, Y_NB + 0.3, x + 0.15, y)
hline("m1", m34.col(0) - 0.08, m34.col(4) + 0.08, Y_STRIP, 0.16)
for column in (0, 4):
    m34.stub(column, Y_STRIP)
for column in (1, 3):
    x = m34.col(column)
    via1(x, Y_MIRROR + 0.25)
    path("m2", [(x, Y_MIRROR + 0.25), (x, 0.25)])
    via1(x, 0.25)
for x in (1.4, 36.77):
    dummy = nmos(0.5, 0.45, 1, x, Y_MIRROR)
    cx, cy = dummy.contact(0)
    join(dummy, [0, 1], cy)
    hline("m1", dummy.col(0) - 0.08, dummy.col(1) + 0.08, cy, 0.16)
    side = dummy.col(0) if x < 10 else dummy.col(1)
    via1(side, cy)
    path("m2", [(side, cy), (side, 0.25)])
    via1(side, 0.25)

# nb gates join the mirror's poly, one strip of balance
for device, x in X_BALANCE_GATES:
    rect("poly", x - 0.15, Y_NB + 0.3, x + 0.15, Y_MIRROR)

# clamp m30 and its replica unit m31, side by side
m31 = pmos(0.5, 0.6, 1, 0.62, Y_PAIR)
m30 = pmos(1.5, 0.6, 3, 4.94, Y_PAIR)
Y_UNIT_TAP = Y_PAIR + 1.1
ntap(0.62, Y_UNIT_TAP)
ntap(5.6, Y_UNIT_TAP)
well(extent(m31), (0.62, Y_UNIT_TAP, 1.62, Y_UNIT_TAP + 0.6))
well(extent(m30), (5.6, Y_UNIT_TAP, 6.6, Y_UNIT_TAP + 0.6))
y_unit_bar = Y_UNIT_TAP + 0.3
join(m31, [1], y_unit_bar)
hline("m1", 0.7, m31.col(1) + 0.08, y_unit_bar, 0.26)
join(m30, [1, 3], y_unit_bar)
hline("m1", 5.68, m30.col(3) + 0.08, y_unit_bar, 0.26)
y = gate_bar(m30, [0, 1, 2], False, x0=m30.col(0) - 0.08)
join(m30, [0, 2], y)
x, _ = m31.contact(0, up=False)
hline("m1", x - 0.1, m30.col(0), y, 0.16)
vline("m1", m30.col(0), Y_STRIP, y, 0.16)

# m31 drain and a vssa riser between the wells
x_vssa = 3.3
m31.stub(0, Y_PAIR - 0.5)
via1(m31.col(0), Y_PAIR - 0.5)
hline("m2", m31.col(0) - 0.145, x_vssa, Y_PAIR - 0.5)
via1(x_vssa, 0.25)

# input pair, one diffusion: dummy, A A B B B B A A, dummy
pair = pmos(20.0, 1.0, 10, 11.22, Y_PAIR)
y_stage_pair, y_balance, y_tail = Y_PAIR + 0.3, Y_PAIR + 0.87, Y_PAIR + 1.6
for i in (0, 1, 3, 5, 7, 9, 10):
    via1(pair.col(i), y_tail)
hline("m2", pair.col(0) - 0.145, pair.col(10) + 0.145, y_tail)
for i in (4, 6):
    via1(pair.col(i), y_stage_pair)
y = gate_bar(pair, [3, 4, 5, 6], True)
label("m1", "inn", pair.gate_mid(4), y)
y = gate_bar(pair, [1, 2], False, x1=pair.gate(8)[1])
gate_bar(pair, [7, 8], False)
label("m1", "inp", pair.gate_mid(2), y)
for k, i in ((0, 0), (9, 10)):
    x, y = pair.contact(k)
    join(pair, [i], y)
    rect("m1", min(x, pair.col(i)) - 0.105, y - 0.22, max(x, pair.col(i)) + 0.105, y + 0.22)
x_tail = 18.0
y_tail_tap = Y_PAIR + 2.6
ntap(x_tail - 1.5, y_tail_tap, 3.0)
well(extent(pair), (x_tail - 1.5, y_tail_tap, x_tail + 1.5, y_tail_tap + 0.6))
via2(x_tail, y_tail)
vline("m3", x_tail, y_tail, y_tail_tap + 0.3)
vias(x_tail, y_tail_tap + 0.3, "m1", "m3")

# balance from each half of the pair down to the strip
for i in (2, 8):
    x = pair.col(i)
    vias(x, y_balance, "m1", "m3")
    vline("m3", x, Y_STRIP, y_balance)
    vias(x, Y_STRIP, "m1", "m3")

# stage leaves the pair at the mirror and runs in Metal4 below the pair, because wiring over
# the tail well or the clamp well couples to those nets
Y_S = 4.81
Y_S_RUN = 2.78
x_stage = pair.col(6)
hline("m2", pair.col(4) - 0.145, x_stage + 0.145, y_stage_pair)
vias(m30.col(3), y_unit_bar, "m1", "m4")
vline("m4", m30.col(3), Y_S_RUN, y_unit_bar, 0.4)
via2(x_stage, y_stage_pair)
m34.stub(2, Y_S_RUN)
vias(x_stage, Y_S_RUN, "m1", "m4")
vline("m3", x_stage, Y_S_RUN, y_stage_pair)

# latch input devices: m8 between the wells, m7 in its own, m12 past it
m8 = nmos(0.3, 0.45, 1, 26.56, Y_S - 0.53)
m7 = pmos(1.0, 0.6, 1, 28.93, Y_S - 1.23)
m12 = nmos(0.3, 0.45, 1, 31.45, 3.0)
x_m12_stage = m12.col(0)
hline("m4", m30.col(3) - 0.2, x_m12_stage + 0.2, Y_S_RUN, 0.4)
for device in (m8, m7):
    x, y = device.contact(0)
    vias(x, y, "m1", "m3")
    vline("m3", x, Y_S_RUN, y)
    vias(x, Y_S_RUN, "m3", "m4")
vias(x_m12_stage, m12.y + 0.15, "m1", "m4")

# m7 tap carries source7
y_m7_tap = Y_S + 0.3
ntap(29.1, y_m7_tap)
well(extent(m7), (29.1, y_m7_tap, 30.1, y_m7_tap + 0.6))
join(m7, [1], y_m7_tap + 0.3)

# n1 around the input devices
y_n1 = m7.y + 0.32
m8.stub(1, y_n1 - 0.08)
hline("m1", m8.col(1) - 0.08, m7.col(0) + 0.08, y_n1, 0.16)
x_n1 = 28.05
via1(x_n1, y_n1)
x, y = m12.contact(0)
via1(x, y + 0.17)
path("m2", [(x_n1, y_n1), (x, y_n1), (x, y + 0.17)])

# source8 straight down to m11
x_source8 = m11.col(0)
y_source8 = y_n1 + 0.05
m8.stub(0, y_source8)
vias(m8.col(0), y_source8, "m1", "m2")
vias(x_source8, Y_NB + 0.1, "m1", "m2")
vline("m2", 26.68, Y_NB + 0.1, y_source8, 0.4)

# source12 from m28 to m12 and up to m24 in Metal4
x_source12 = m12.col(1)
vias(m28.col(1), Y_NB + 0.1, "m1", "m4")
hline("m4", m28.col(1) - 0.2, x_source12 + 0.2, Y_NB + 0.1, 0.4)
vias(x_source12, m12.y + 0.1, "m1", "m4")
vline("m4", x_source12, Y_NB + 0.1, m12.y + 0.1, 0.4)

# replica stack m7a in two rows
m7a_low = pmos(4.0, 0.6, 4, 33.82, Y_PAIR)
m7a_high = pmos(4.0, 0.6, 4, 33.82, Y_PAIR + 1.36)
y_low = gate_bar(m7a_low, [0, 1, 2, 3], False, x0=m7a_low.col(0) - 0.08, x1=m7a_low.col(4) + 0.08)
y_high = gate_bar(m7a_high, [0, 1, 2, 3], True, x0=m7a_high.col(0) - 0.08, x1=m7a_high.col(4) + 0.08)
join(m7a_low, [0, 2, 4], y_low)
join(m7a_high, [0, 2, 4], y_high)
for i in range(5):
    rect("m1", m7a_low.col(i) - 0.08, m7a_low.top - 0.1, m7a_low.col(i) + 0.08, m7a_high.y + 0.1)
y_feed = m7a_low.top + 0.2
for i in (1, 3):
    via1(m7a_low.col(i), y_feed)
hline("m2", m7a_low.col(1) - 0.145, m7a_low.col(3) + 0.145, y_feed)
x_feed = 35.5
y_feed_tap = y_high + 0.4
ntap(34.6, y_feed_tap, m7a_low.right - 34.6)
well(extent(m7a_low), extent(m7a_high), (34.6, y_feed_tap, m7a_low.right, y_feed_tap + 0.6))
via2(x_feed, y_feed)
vline("m3", x_feed, y_feed, y_feed_tap + 0.3)
vias(x_feed, y_feed_tap + 0.3, "m1", "m3")

# latch nmos in the strip between the wells
m45 = nmos(0.3, 8.0, 1, 0.62, Y_GAP)
m41 = nmos(0.15, 0.45, 1, 9.0, Y_GAP)
m47 = nmos(0.3, 8.0, 1, 12.77, Y_GAP)
m43 = nmos(0.15, 0.45, 1, 21.15, Y_GAP)
m15 = nmos(0.3, 0.45, 1, 23.3, Y_GAP)
m10 = nmos(0.15, 2.0, 1, 26.4, Y_GAP)
m18 = nmos(0.15, 0.45, 1, 30.4, Y_GAP)
m24 = nmos(0.15, 0.45, 1, 31.29, Y_GAP)

for device in (m45, m47):
    widen(device, 1)

# pmos row above them
m44 = pmos(0.3, 8.0, 1, 0.62, Y_T1)
m40 = pmos(0.15, 0.45, 1, 9.0, Y_T1)
m5 = pmos(0.3, 0.45, 1, 11.22, Y_T1)
m46 = pmos(0.3, 8.0, 1, 12.77, Y_T1)
m42 = pmos(0.15, 0.45, 1, 21.15, Y_T1)
m13 = pmos(0.15, 0.45, 1, 22.75, Y_T1)
m13b = pmos(0.3, 5.0, 1, 23.64, Y_T1)
m25 = pmos(0.3, 0.45, 1, 29.7, Y_T1)
m9 = pmos(0.3, 0.45, 1, 30.53, Y_T1)
m14 = pmos(0.3, 0.45, 1, 32.0, Y_T1)
m26 = pmos(0.3, 0.45, 1, 33.55, Y_T1)
m23 = pmos(0.3, 0.45, 1, 34.38, Y_T1)
m21 = pmos(0.3, 0.45, 1, 35.95, Y_T1)
rect("psd", m44.x - 0.18, Y_T1 - 0.45, m21.right + 0.18, Y_T1 + 0.75)
for device in (m44, m46, m13):
    widen(device, 1)

# vssa line under the strip of nmos
Y_VSSA_LINE = 7.95
hline("m1", m45.col(0) - 0.08, m18.col(1) + 0.08, Y_VSSA_LINE, 0.16)
via1(x_vssa, Y_VSSA_LINE)
vline("m2", x_vssa, 0.25, Y_VSSA_LINE)
for device, column in ((m45, 0), (m47, 0), (m15, 0), (m18, 1)):
    device.stub(column, Y_VSSA_LINE)

# limiter gates: vdda for the nmos, vssa for the pmos
for lower, upper, x_low, x_up in ((m45, m44, 2.0, 5.0), (m47, m46, 14.2, 17.2)):
    x, y = lower.contact(0, x=x_low)
    path("m1", [(x, y), (x, Y_T1 - 0.77), (upper.col(0), Y_T1 - 0.77), (upper.col(0), Y_T1 + 0.1)], 0.16)
    x, y = upper.contact(0, up=False, x=x_up)
    vline("m1", x, Y_VSSA_LINE, y, 0.16)
x, y = m13b.contact(0, up=False, x=25.0)
vline("m1", x, Y_VSSA_LINE, y, 0.16)

# rst_b and reset through the first slow inverter
x_rst_b, y = m41.contact(0)
_, y_rst_b = m40.contact(0, up=False)
vline("m1", x_rst_b, y, y_rst_b, 0.21)
label("m1", "rst_b", x_rst_b, (y + y_rst_b) / 2)
x_reset = m41.col(1)
vline("m1", x_reset, m41.y + 0.1, m40.top - 0.1, 0.16)
Y_CHANNEL = 9.45
via1(x_reset, Y_CHANNEL)
x, y = m43.contact(0)
_, y_up = m42.contact(0, up=False)
vline("m1", x, y, y_up, 0.21)
via1(x, Y_CHANNEL)
hline("m2", x_reset - 0.145, x + 0.145, Y_CHANNEL)

# rearm_b from the second slow inverter to m13, m18 and m24
x_rearm = m43.col(1)
vline("m1", x_rearm, m43.y + 0.1, m42.top - 0.1, 0.16)
m13.contact(0, up=False)
y = Y_T1 - 0.52
hline("m1", x_rearm - 0.08, m13.gate_mid() + 0.1, y, 0.2)
x_stack = x_rearm + 0.41
y_rearm = y
vias(x_stack, y, "m1", "m4")
x_right = (m18.gate_mid() + m24.gate_mid()) / 2
for device in (m18, m24):
    device.contact(0)
hline("m1", m18.gate_mid(), m24.gate_mid(), m18.top + 0.35, 0.16)
vline("m1", x_right, m18.top + 0.35, Y_CHANNEL, 0.26)
vias(x_right, Y_CHANNEL, "m1", "m4")
path("m4", [(x_stack, y), (x_stack, Y_CHANNEL), (x_right, Y_CHANNEL)], 0.4)

# source10 along Metal4 under the strip
Y_SOURCE10 = 7.2
vias(m27.col(0), Y_NB + 0.1, "m1", "m4")
for device, column in ((m10, 1), (m18, 0)):
    x = device.col(column)
    vias(x, Y_GAP + 0.05, "m1", "m4")
    vline("m4", x, Y_SOURCE10, Y_GAP + 0.05, 0.4)
path("m4", [(m27.col(0), Y_NB + 0.1), (m27.col(0), Y_SOURCE10), (m18.col(0), Y_SOURCE10)], 0.4)

# source12 on to m24
path("m4", [(x_source12, m12.y + 0.1), (x_source12, Y_GAP + 0.15), (m24.col(1), Y_GAP + 0.15)], 0.4)
vias(m24.col(1), Y_GAP + 0.15, "m1", "m4")

# n1 up to m10, m9 and m25
x, y = m10.contact(0)
via1(x, y + 0.07)
hline("m2", x - 0.145, x_n1 + 0.12, y + 0.07)
vline("m2", x_n1, y_n1, Y_T1 - 0.23)
x, y = m9.contact(0, up=False)
via1(x, y)
hline("m2", x_n1 - 0.12, x + 0.145, y)
m25.stub(0, y)
via1(m25.col(0), y)

# out: m10, m13b, m9, m25 and m14 gates, m15 gate
Y_OUT = Y_T1 + 0.68
x_out = m10.col(0)
vline("m1", x_out, m10.y + 0.1, Y_OUT, 0.16)
via1(x_out, Y_OUT)
for device, column in ((m13b, 1), (m9, 1)):
    device.stub(column, Y_OUT)
    via1(device.col(column), Y_OUT)
for device in (m25, m14):
    x, y = device.contact(0)
    via1(x, Y_OUT)
hline("m2", x_out - 0.145, m14.gate_mid() + 0.145, Y_OUT)
label("m2", "out", m14.gate_mid(), Y_OUT)
x, y = m15.contact(0)
via1(x, Y_CHANNEL)
vline("m1", x, y, Y_CHANNEL, 0.21)
via1(x_out, Y_CHANNEL)
hline("m2", x - 0.145, x_out + 0.145, Y_CHANNEL)

# limit: m9 and m25 to m14 and on to m16
Y_LIMIT = Y_T1 + 1.13
for device, column in ((m25, 1), (m14, 0)):
    device.stub(column, Y_LIMIT + 0.08)

# en_b: m5 and m15 over Metal2 and Metal3, m14 over Metal4, the rest on a Metal1 bar
Y_EN = Y_OUT
x, y = m5.contact(0)
via1(x, Y_EN)
x_en = m15.col(1)
hline("m2", x - 0.145, x_en + 0.2, Y_EN)
vias(x_en, Y_GAP + 0.15, "m1", "m3")
vline("m3", x_en, Y_GAP + 0.15, Y_EN)
via2(x_en, Y_EN)
label("m2", "en_b", x + 1.0, Y_EN)
Y_EN_BAR = Y_T1 - 0.52
for device in (m26, m23, m21):
    device.contact(0, up=False)
m14.stub(1, Y_EN_BAR)
hline("m1", m14.col(1) - 0.08, m21.gate_mid() + 0.105, Y_EN_BAR, 0.2)
Y_EN_M4 = Y_T1 - 0.12
vias(x_en, Y_EN_M4, "m3", "m4")
vias(m14.col(1), Y_EN_M4, "m1", "m4")
rect("m1", m14.col(1) - 0.13, Y_EN_BAR - 0.1, m14.col(1) + 0.13, Y_EN_M4)
hline("m4", x_en - 0.2, m14.col(1) + 0.2, Y_EN_M4, 0.4)

# tail into m5, source6 out of it
via2(pair.col(0), y_tail)
vline("m3", pair.col(0), y_tail, Y_T1 + 0.15)
vias(m5.col(0), Y_T1 + 0.15, "m1", "m3")

# bias rows, drains on the even columns, m20 is the last pair of b2
X_B = 2.0
b2 = pmos(7.0, 4.0, 7, X_B, Y_B2)
b1 = pmos(7.0, 4.0, 7, X_B, Y_B1)
x_vbs = b2.col(5) - 0.65
for row in (b2, b1):
    y = gate_bar(row, list(range(7)), False)
    via1(x_vbs, y, vertical=False)
    join(row, [1, 3, 5, 7], row.top + 0.3)
    hline("m1", 0.62, b2.right + 1.42, row.top + 0.3, 0.16)
    for i in (0, 2, 4, 6):
        via1(row.col(i), row.y + 0.5)
vline("m2", x_vbs, b2.y - 0.26, b1.y - 0.26)
label("m1", "vbs", x_vbs, b1.y - 0.26)
hline("m2", b2.col(0) - 0.145, b2.col(4) + 0.145, b2.y + 0.5)
hline("m2", b1.col(0) - 0.145, b1.col(6) + 0.145, b1.y + 0.5)
x_source6 = m5.col(1)
vias(x_source6, Y_T1 + 0.15, "m1", "m3")
vline("m3", x_source6, Y_T1 + 0.15, b1.y + 0.5)
via2(x_source6, b2.y + 0.5)
via2(x_source6, b1.y + 0.5)

# source20 from b2 to m26
x_source20 = m26.col(0)
hline("m2", b2.col(6) - 0.145, x_source20 + 0.12, b2.y + 0.5)
vline("m2", x_source20, Y_T1 + 0.15, b2.y + 0.5)
vias(x_source20, Y_T1 + 0.15, "m1", "m2")

# bias sample m51 and m50 right of the rows on one diffusion, vbs from the end of b1's gate bar,
# the vbp pin on Metal2
m51 = pmos(0.3, 0.45, 1, 34.9, b1.y + 0.15)
m50 = pmos(0.3, 0.45, 1, 34.9 + m51.pitch, b1.y + 0.15)
y_vbs = b1.y - 0.26
x_vbs_end = b1.gate(6)[1] - 0.22
via1(x_vbs_end, y_vbs, vertical=False)
hline("m2", x_vbs_end - 0.145, m51.col(0) + 0.145, y_vbs)
for device, column in ((m51, 0), (m50, 1)):
    device.stub(column, y_vbs)
    via1(device.col(column), y_vbs)
# the pad runs left, away from the limit line
hline("m2", m50.col(1) - 0.5, m50.col(1) + 0.145, y_vbs)
label("m2", "vbp", m50.col(1), y_vbs)
widen(m50, 0)
label("m1", "sample", m50.col(0), m50.y + 0.15)

# rst_b over the bias rows in Metal3
x, y = m50.contact(0)
Y_RST_B = b1.top + 0.45
vias(x_rst_b, y_rst_b, "m1", "m3")
vias(x, y, "m1", "m3")
path("m3", [(x_rst_b, y_rst_b), (x_rst_b, Y_RST_B), (x, Y_RST_B), (x, y)])

# en_b from the end of its Metal4 line up to m51 in Metal3, turning below vbs and the rst_b line
x, y = m51.contact(0)
vias(x, y, "m1", "m3")
path("m3", [(m14.col(1), Y_EN_M4), (m14.col(1), b2.top), (x, b2.top), (x, y)])

# vdda: taps at both ends of the bias rows, the row sources, a lane down to the pmos row
for x in (0.62, b2.right + 0.42):
    ntap(x, b2.y, 1.0, b1.top - b2.y)
    vline("m1", x + 0.5, b2.y + 0.2, b1.top + 0.3, 0.26)
Y_VDDA = Y_T1 + 1.18
for device in (m44, m46, m13):
    device.stub(0, Y_VDDA)
    via1(device.col(0), Y_VDDA)
hline("m2", m44.col(0) - 0.145, m13.col(0) + 0.145, Y_VDDA)
x_vdda = b2.gate_mid(0)
via2(x_vdda, Y_VDDA)
vline("m3", x_vdda, Y_VDDA, b1.top + 0.3)
for row in (b2, b1):
    vias(x_vdda, row.top + 0.3, "m1", "m3")
label("m1", "vdda", 8.0, b1.top + 0.3)

# m16 across the top, gate on vssa through the cfeed plate
m16 = pmos(0.3, 36.0, 1, 0.62, Y_M16)
m16.stub(0, b1.top + 0.3)
x, y = m16.contact(0, up=False, x=5.0)
vias(x, y, "m1", "m5")
x_limit = m16.col(1)
path("m1", [(m25.col(1), Y_LIMIT), (x_limit, Y_LIMIT), (x_limit, m16.y + 0.1)], 0.16)

# vdda well over the top rows
rect("nwell", 0.0, Y_T1 - 0.62, m16.right + 0.62, m16.top + 0.62)
rect("psd", b2.x - 0.18, b2.top + 0.3, b2.right + 0.18, b1.y - 0.4)
rect("psd", b1.x - 0.18, b1.top + 0.3, b1.right + 0.18, m16.y - 0.4)

# feed: m7a to m26 and m23, and on to cfeed
x_feed_top = m26.col(1)
path("m3", [(x_feed, y_feed_tap + 0.3), (x_feed, Y_T1 - 0.52), (x_feed_top, Y_T1 - 0.52), (x_feed_top, Y_T1 + 0.15)])
vias(x_feed_top, Y_T1 + 0.15, "m1", "m3")
Y_FEED = Y_T1 + 1.08
vias(x_feed, Y_T1 - 0.52, "m3", "m4")
path("m4", [(x_feed, Y_T1 - 0.52), (x_feed, Y_FEED), (13.5, Y_FEED), (13.5, 10.5)], 0.4)

# source7: m7 and its tap to m23
x_source7 = m23.col(1)
Y_SOURCE7 = 7.7
via1(m7.col(1), y_m7_tap + 0.3)
path("m2", [(m7.col(1), y_m7_tap + 0.3), (m7.col(1), Y_SOURCE7), (x_source7, Y_SOURCE7), (x_source7, Y_T1 + 0.15)])
vias(x_source7, Y_T1 + 0.15, "m1", "m2")

# armed_top: m7a to m21
x_top = m21.col(0)
vias(x_top, y_high, "m1", "m3")
vline("m3", x_top, y_high, Y_T1 + 0.15)
vias(x_top, Y_T1 + 0.15, "m1", "m3")

# armed: the replica unit up the left edge and across the top to m21
x_armed = 2.6
hline("m1", m31.col(1), x_armed + 0.13, y_unit_bar, 0.26)
vias(x_armed, y_unit_bar, "m1", "m3")
Y_ARMED = m16.top + 0.3
x_armed_end = m21.col(1)
vline("m3", x_armed, y_unit_bar, Y_ARMED)
vias(x_armed, Y_ARMED, "m3", "m4")
path("m4", [(x_armed, Y_ARMED), (x_armed_end, Y_ARMED), (x_armed_end, Y_T1 + 0.15)], 0.3)
vias(x_armed_end, Y_T1 + 0.15, "m1", "m4")

# cfeed over the left third, crearm beside it, bottom plates on vssa
mim(11.6, 0.6, 4.7, 13.5, 10.5)
vias(x_vssa, 5.8, "m2", "m3")
plate_to_m3(x_vssa, 5.8)
x_crearm = 16.0
mim(5.0, x_crearm, 11.9, x_stack, 14.4)
# over the feed line on Metal5, down to the rearm_b stack
path("m5", [(x_stack, 14.4), (x_stack, y_rearm)], 0.4)
vias(x_stack, y_rearm, "m4", "m5")
plate_to_m3(x_crearm + 0.4, 12.3)
vline("m3", x_crearm + 0.4, Y_VSSA_LINE, 12.3)
vias(x_crearm + 0.4, Y_VSSA_LINE, "m1", "m3")

label("m1", "vssa", 2.0, 0.25)

# one thick-oxide region over the whole cell, 0.27 um past the rail's active
box = top.dbbox()
rect("tgo", box.left, -0.27, box.right, box.top)

ly.write(output)
