# Amplifier core layout
import os
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def snap(v):
    return round(v / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, snap(x), snap(y)))


def cuts(name, x1, y1, x2, y2, size, space):
    # Fill a region with a centred array of square cuts
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) // pitch) + 1)
    ny = max(1, int((y2 - y1 - size) // pitch) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(name, x, y, x + size, y + size)


def m1v(x, y1, y2, w=0.26):
    box("met1", x - w / 2, y1, x + w / 2, y2)


def via1(x1, y1, x2, y2):
    # Place a via1 array with both metals around it
    box("met1", x1, y1, x2, y2)
    box("met2", x1, y1, x2, y2)
    cuts("via", x1 + 0.055, y1 + 0.085, x2 - 0.055, y2 - 0.085, 0.15, 0.17)


def via2(x1, y1, x2, y2):
    box("met2", x1, y1, x2, y2)
    box("met3", x1, y1, x2, y2)
    cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)


def via3(x1, y1, x2, y2):
    box("met3", x1, y1, x2, y2)
    box("met4", x1, y1, x2, y2)
    cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, 0.2)


def via4(x1, y1, x2, y2):
    box("met4", x1, y1, x2, y2)
    box("met5", x1, y1, x2, y2)
    cuts("via4", x1 + 0.19, y1 + 0.19, x2 - 0.19, y2 - 0.19, 0.8, 0.8)


def drop(x, y1, y2, bus_y, bus_h):
    # Run a met1 stripe from a device onto a met2 bus
    lo, hi = bus_y - bus_h / 2, bus_y + bus_h / 2
    m1v(x, min(y1, lo), max(y2, hi))
    via1(x - 0.13, lo, x + 0.13, hi)


def bus(name, x1, x2, y, h):
    box(name, x1, y - h / 2, x2, y + h / 2)


def tap(x1, y1, x2, y2, kind, cut=True):
    # Draw a tap strip contacted to li, an n-tap in its own n-well
    box("tap", x1, y1, x2, y2)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if cut:
        cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.33)
    box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if kind == "n":
        box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def ring(x1, y1, x2, y2, kind, width=0.41):
    # Ring a group with taps
    tap(x1, y1, x2, y1 + width, kind)
    tap(x1, y2 - width, x2, y2, kind)
    for x in (x1, x2 - width):
        tap(x, y1, x + width, y2, kind, cut=False)
        cuts("licon", x + 0.12, y1 + width + 0.3, x + width - 0.12, y2 - width - 0.3, 0.17, 0.33)


def tie(x, y):
    # Contact a tap's li to met1 at one point
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def clear(name, x, y, half=0.3):
    # Check that no shape of a layer comes within half of a point
    near = db.DBox(x - half, y - half, x + half, y + half)
    return not any(True for _ in top.shapes(layout.layer(*LAYERS[name])).each_overlapping(near))


def stitch(x1, y1, x2, y2, step=7.0, skip=()):
    # Contact a tap strip to met2 every step or less where the metal leaves room, the met2 broken at skip
    horizontal = x2 - x1 > y2 - y1
    length = x2 - x1 if horizontal else y2 - y1
    count = int(length // step) + 2
    placed = []
    for k in range(count):
        target = 0.3 + k * (length - 0.6) / (count - 1)
        for offset in sorted((0.05 * j for j in range(-40, 41)), key=abs):
            s = min(max(target + offset, 0.3), length - 0.3)
            x, y = snap(x1 + s if horizontal else (x1 + x2) / 2), snap((y1 + y2) / 2 if horizontal else y1 + s)
            if all(clear(name, x, y) for name in ("met1", "mcon", "via", "met2")):
                tie(x, y)
                via1(x - 0.16, y - 0.16, x + 0.16, y + 0.16)
                placed.append(s)
                break
    gaps = [b - a for a, b in zip([0.0] + placed, placed + [length])]
    if len(placed) < count or max(gaps) > 10.0:
        raise SystemExit(f"stitch: no room for a contact every 10 um on the strip at ({x1}, {y1})")
    if horizontal:
        bus("met2", x1, x2, (y1 + y2) / 2, 0.8)
    else:
        ends = [y1] + [y for gap in skip for y in gap] + [y2]
        for lo, hi in zip(ends[::2], ends[1::2]):
            box("met2", (x1 + x2) / 2 - 0.21, lo, (x1 + x2) / 2 + 0.21, hi)
    return len(placed)


# Draw vertical fingers on one diffusion, one gate net a finger, the poly bus above (gside 1) or below (-1)
class Mos:
    def __init__(self, x, y, w, l, gates, kind, gside=1, space=0.45):
        self.x, self.y, self.w, self.l, self.kind = x, y, w, l, kind
        nf = len(gates)
        pitch = l + space
        self.sd = [x + space / 2 + i * pitch for i in range(nf + 1)]
        self.x2 = x + space + nf * pitch
        box("diff", x, y, self.x2, y + w)
        box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, self.x2 + 0.125, y + w + 0.125)
        if kind == "p":
            box("nwell", x - 0.18, y - 0.18, self.x2 + 0.18, y + w + 0.18)

        # Contact the source and drain stripes
        n = max(1, int((w - 0.2 - 0.17) // 0.34) + 1)
        self.cbot = snap(y + w / 2 - ((n - 1) * 0.34 + 0.17) / 2)
        self.ctop = self.cbot + (n - 1) * 0.34 + 0.17
        for c in self.sd:
            cuts("licon", c - 0.085, self.cbot, c + 0.085, self.ctop, 0.17, 0.17)
            box("li", c - 0.085, self.cbot - 0.08, c + 0.085, self.ctop + 0.08)
            cuts("mcon", c - 0.085, self.cbot - 0.08, c + 0.085, self.ctop + 0.08, 0.17, 0.19)
            m1v(c, self.cbot - 0.08 - 0.06, self.ctop + 0.08 + 0.06)

        # Draw the gate fingers and a poly bus for each run of one gate net
        self.gy = y + w + 0.535 if gside > 0 else y - 0.535
        self.runs = []
        for i, net in enumerate(gates):
            gx = self.sd[i] + space / 2
            if gside > 0:
                box("poly", gx, y - 0.13, gx + l, self.gy)
            else:
                box("poly", gx, self.gy, gx + l, y + w + 0.13)
            if self.runs and self.runs[-1][0] == net and self.runs[-1][2] == i - 1:
                self.runs[-1][2] = i
            else:
                self.runs.append([net, i, i])
        for net, i1, i2 in self.runs:
            xa = self.sd[i1] - 0.165 if i1 == 0 else self.sd[i1] + space / 2
            xb = self.sd[i2 + 1] + 0.165 if i2 == nf - 1 else self.sd[i2 + 1] - space / 2
            box("poly", xa, self.gy - 0.235, xb, self.gy + 0.235)
            cuts("licon", xa + 0.08, self.gy - 0.085, xb - 0.08, self.gy + 0.085, 0.17, 0.17)
            box("npc", xa - 0.02, self.gy - 0.185, xb + 0.02, self.gy + 0.185)
            box("li", xa, self.gy - 0.085, xb, self.gy + 0.085)
        self.gside = gside

    def short(self, i):
        # Join stripe i to the gate bus in li, for a dummy at the end
        c = self.sd[i]
        if self.gside > 0:
            box("li", c - 0.085, self.ctop, c + 0.085, self.gy)
        else:
            box("li", c - 0.085, self.gy, c + 0.085, self.cbot)

    def stripe(self, i, bus_y, bus_h):
        # Take stripe i to a met2 bus above or below the device
        c = self.sd[i]
        drop(c, self.cbot, self.ctop, bus_y, bus_h)

    def gate(self, i, bus_y, bus_h):
        # Take the gate bus out at stripe i's position, which must not leave on the gate side
        c = self.sd[i]
        box("mcon", c - 0.085, self.gy - 0.085, c + 0.085, self.gy + 0.085)
        drop(c, self.gy - 0.145, self.gy + 0.145, bus_y, bus_h)


def resistor(x, y, length, bars, pitch=0.83):
    # Draw high-resistance poly bars in series, joined in li at alternate ends
    top_y = y + length + 4.16
    for i in range(bars):
        bx = x + i * pitch
        box("poly", bx, y, bx + 0.35, top_y)
        box("npc", bx - 0.095, y - 0.095, bx + 0.445, top_y + 0.095)
        box("polyres", bx, y + 2.08, bx + 0.35, y + 2.08 + length)
        for hy in (y + 0.08, top_y - 2.08):
            box("licon", bx + 0.08, hy, bx + 0.27, hy + 2.0)
            box("li", bx, hy - 0.08, bx + 0.35, hy + 2.08)
    x2 = x + (bars - 1) * pitch + 0.35
    box("rpm", x - 0.46, y - 0.2, x2 + 0.46, top_y + 0.2)
    box("psdm", x - 0.11, y - 0.11, x2 + 0.11, top_y + 0.11)
    for i in range(bars - 1):
        bx = x + i * pitch
        hy = top_y - 0.6 if i % 2 == 0 else y
        box("li", bx, hy, bx + pitch + 0.35, hy + 0.6)
    ends = [(x + 0.175, y + 1.08)]
    ends.append((x2 - 0.175, y + 1.08 if bars % 2 == 0 else top_y - 1.08))
    for ex, ey in ends:
        cuts("mcon", ex - 0.1, ey - 0.9, ex + 0.1, ey + 0.9, 0.17, 0.19)
        box("met1", ex - 0.145, ey - 1.0, ex + 0.145, ey + 1.0)
    return ends


def mim(x, y, w, l):
    # Draw a MIM unit: met3 bottom plate, capm, via3 field onto the met4 top plate
    box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    box("capm", x, y, x + w, y + l)
    box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 1.8)


def strap(x, y1, y2, w=0.6):
    # Join met2 buses with a vertical met1 strap
    box("met1", x - w / 2, y1 - 0.4, x + w / 2, y2 + 0.4)


def land(x, y, w=0.6, h=0.8):
    via1(x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack(x, y, top="met3", w=1.0, h=0.8):
    # Stack vias from met1 up to the named metal
    via1(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    if top in ("met3", "met4"):
        via2(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    if top == "met4":
        via3(x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def device(x, y, w, l, nf, kind, gside, buses, gate, drain, hs=1.4, dh=0.8, tied=True):
    # Draw one device in its own tap ring, sources onto a met1 bus beyond the ring, drains and gate onto met2 buses
    # An untied device keeps its source bus inside the ring's corners, so the ring can go to a supply of its own.
    m = Mos(x, y, w, l, [gate] * nf, kind, gside)
    edge = y + w if gside > 0 else y
    far = y if gside > 0 else y + w
    for i, c in enumerate(m.sd):
        if i % 2:
            m.stripe(i, edge + gside * buses[drain], dh)
        else:
            m1v(c, far - gside * 1.2, m.cbot if gside > 0 else m.ctop)
            if i in (0, nf) or i % 8 == 4:
                m.gate(i, edge + gside * buses[gate], 0.8)
    ring(x - 1.41, y - 1.51, m.x2 + 1.41, y + w + 1.51, "n" if kind == "p" else "p")
    if kind == "p":
        box("nwell", x - 1.59, y - 1.69, m.x2 + 1.59, y + w + 1.69)
    m.sbus = far - gside * (1.305 + hs / 2 - 0.205)
    inset = 0.0 if tied else 0.6
    bus("met1", x - 1.41 + inset, m.x2 + 1.41 - inset, m.sbus, hs)
    if tied:
        for t in (x - 1.205, m.x2 + 1.205):
            tie(t, far - gside * 1.305)
    m.bus = {net: edge + gside * h for net, h in buses.items()}
    return m


# Place the input pair ABBA over BAAB, n-tap columns between devices, sources on a met1 bus between the rows
PX, PY1, PY2, PW = 5.0, 7.0, 60.0, 50.0
PAIR_GATE = {"A": "inp", "B": "inn"}
pair_columns = []
PAIR_DRAIN = {"A": "v1", "B": "nm"}
BUS_LO = {"inp": 4.6, "inn": 3.5, "v1": 2.4, "nm": 1.3}
BUS_HI = {"inp": 112.4, "inn": 113.5, "v1": 114.6, "nm": 115.7}
for y, order, gside, buses in ((PY1, "ABBA", -1, BUS_LO), (PY2, "BAAB", 1, BUS_HI)):
    x = PX
    for k, dev in enumerate(order):
        left, right = k == 0, k == 3
        gates = ["ns"] * left + [PAIR_GATE[dev]] * 30 + ["ns"] * right
        row = Mos(x, y, PW, 0.25, gates, "p", gside)
        last = len(gates)
        for i, c in enumerate(row.sd):
            source = (i - left) % 2 == 0 or i in (0, last)
            if not source:
                row.stripe(i, buses[PAIR_DRAIN[dev]], 0.8)
            elif gside < 0:
                m1v(c, row.ctop, PY1 + PW + 0.6)
            else:
                m1v(c, PY2 - 0.6, row.cbot)
        for i in (4, 16, 26):
            row.gate(i + left, buses[PAIR_GATE[dev]], 0.8)
        if left:
            row.short(0)
        if right:
            row.short(last)
        else:
            tap(row.x2 + 0.5, PY1 - 1.5, row.x2 + 0.91, PY2 + PW + 1.5, "n", cut=False)
            pair_columns.append(row.x2 + 0.5)
            cuts("licon", row.x2 + 0.62, PY1 - 0.79, row.x2 + 0.79, PY2 + PW + 0.79, 0.17, 0.33)
        x = row.x2 + 1.41
PX2 = row.x2
box("met1", PX, PY1 + PW + 0.4, PX2, PY2 - 0.4)
PAIR_RING = (PX - 1.41, PY1 - 1.5, PX2 + 1.41, PY2 + PW + 1.5)
ring(*PAIR_RING, "n")
box("nwell", PX - 1.59, PY1 - 1.68, PX2 + 1.59, PY2 + PW + 1.68)
tie(PX - 1.205, 30.0)
for net, y in BUS_LO.items():
    bus("met2", 0.6, 108.3, y, 0.8)
    bus("met2", 0.6, 108.3, BUS_HI[net], 0.8)
for net, x in (("inp", 1.2), ("inn", 2.4), ("v1", 106.5), ("nm", 107.7)):
    strap(x, BUS_LO[net], BUS_HI[net])
    land(x, BUS_LO[net])
    land(x, BUS_HI[net])

# Place the stage-1 mirror in two cross-coupled rows of 9/8 fingers, shorted dummies at the ends
MX, MY1, MY2, MW = 2.0, 120.6, 132.6, 9.0
MIRROR_LO = {"v1": 117.0, "nm": 118.1}
MIRROR_HI = {"v1": 144.0, "nm": 145.1}
for y, order, gside, buses in ((MY1, "ABABAB", -1, MIRROR_LO), (MY2, "BABABA", 1, MIRROR_HI)):
    ends = ["nm" if d == "A" else "v1" for d in (order[0], order[5])]
    row = Mos(MX, y, MW, 8.0, ends[:1] + ["nm"] * 10 + ends[1:], "n", gside)
    row.short(0)
    row.short(12)
    drains = {1: order[0], 0: order[0], 12: order[5], 11: order[5]}
    drains.update({3 + 2 * k: order[1 + k] for k in range(4)})
    for i, c in enumerate(row.sd):
        if i in drains:
            row.stripe(i, buses["nm" if drains[i] == "A" else "v1"], 0.8)
        else:
            if gside < 0:
                m1v(c, row.ctop, MY1 + MW + 0.6)
            else:
                m1v(c, MY2 - 0.6, row.cbot)
            row.gate(i, buses["nm"], 0.8)
box("met1", MX - 1.2, MY1 + MW + 0.4, row.x2, MY2 - 0.4)
MIRROR_RING = (MX - 1.41, MY1 - 1.5, row.x2 + 1.41, MY2 + MW + 1.5)
ring(*MIRROR_RING, "p")
tie(MX - 1.205, MY1 + MW + 1.5)
for net in ("v1", "nm"):
    bus("met2", 0.6, 108.3, MIRROR_LO[net], 0.8)
    bus("met2", 0.6, 108.3, MIRROR_HI[net], 0.8)
for net, x in (("v1", 106.5), ("nm", 107.7)):
    strap(x, BUS_HI[net], MIRROR_HI[net])
    land(x, MIRROR_LO[net])
    land(x, MIRROR_HI[net])

# Place the tail M13 and the sink M24 at one orientation
m13 = device(5.0, 150.0, 20.0, 1.0, 18, "p", 1, {"ns": 2.3, "pbias": 3.4}, "pbias", "ns")
m24 = device(40.0, 150.0, 5.0, 1.0, 16, "n", 1, {"v2": 2.3, "nbias": 3.4}, "nbias", "v2", 2.8)
bus("met2", 3.6, 99.0, m13.bus["ns"], 0.8)
bus("met2", 0.6, m13.x2 + 1.4, m13.bus["pbias"], 0.8)
bus("met2", 0.6, 161.3, m24.bus["v2"], 0.8)
bus("met2", 0.6, m24.x2 + 1.4, m24.bus["nbias"], 0.8)

# Place the hold gate M16 and M17 above the mirror, nm on their sources below
HOLD = {"v1": 2.3, "bias_ok_b": 3.4, "bias_ok": 4.5}
m16 = device(80.0, 161.0, 25.0, 0.35, 4, "n", 1, HOLD, "bias_ok_b", "v1", tied=False)
m17 = device(90.0, 161.0, 25.0, 0.35, 4, "p", 1, HOLD, "bias_ok", "v1", tied=False)

# Drop nm onto the mirror's gate drop at stripe 10
# That drop lies between the two devices, so nm gains only a short met1 riser and no new via.
nm_x = row.sd[10]
bus("met1", m16.x2 + 0.81, m17.x - 0.81, m16.sbus, 1.4)
m1v(nm_x, MIRROR_HI["nm"], m16.sbus)

# Take v1 to the pair's strap
bus("met2", m16.sd[1] - 0.13, 106.8, m16.bus["v1"], 0.8)
strap(106.5, MIRROR_HI["v1"], m16.bus["v1"])
land(106.5, m16.bus["v1"])

# Tie the p-tap ring to M24's source bus and the n-tap ring to the top vdd band
box("met1", m24.x2 + 1.4, m24.sbus - 0.7, m16.x - 1.0, m24.sbus + 0.7)
tie(m16.x - 1.205, m16.y - 1.305)
m1v(m16.x - 1.205, m24.sbus, m16.y - 1.305)
tie(m17.x2 + 1.205, m17.y + m17.w + 1.305)
m1v(m17.x2 + 1.205, m17.y + m17.w + 1.305, 194.5)
stack(m17.x2 + 1.205, 194.5, "met3", 0.6)

# Run bias_ok_b and bias_ok from the left edge over the hold gate
bus("met2", 0.6, 102.0, m16.bus["bias_ok_b"], 0.8)
bus("met2", 0.6, 103.5, m16.bus["bias_ok"], 0.8)

# Bring the tail current to the pair's source bus in met3
box("met1", PX2, PY1 + PW + 0.4, 99.0, PY2 - 0.4)
stack(98.5, 58.5)
box("met3", 98.0, 58.1, 99.0, m13.bus["ns"] + 0.4)
via2(98.0, m13.bus["ns"] - 0.4, 99.0, m13.bus["ns"] + 0.4)

# Place M22 and M23 on their own diffusions, then M41 and the v2 diode M27
TOP = 24.0
GAIN = {"n22": 2.3, "v2": 3.4, "d4": 4.5}
m22 = device(113.0, TOP - 20.0, 20.0, 0.5, 1, "p", 1, GAIN, "n22", "n22")
m23 = device(118.0, TOP - 20.0, 20.0, 0.5, 2, "p", 1, GAIN, "n22", "v2")
m41 = device(124.0, TOP - 15.0, 15.0, 0.35, 2, "p", 1, GAIN, "v2", "d4")
m27 = device(135.0, TOP - 20.0, 40.0, 0.35, 4, "p", 1, {"vdio": 2.3}, "vdio", "vdio")
box("nwell", m22.x - 1.59, TOP - 21.69, m27.x2 + 1.59, TOP + 1.69)
for m in (m22, m23, m41, m27):
    m1v(m.x - 0.5, -1.4, m.sbus, 0.6)
    land(m.x - 0.5, -1.0)
bus("met2", -4.25, m27.x, -1.0, 0.8)
bus("met2", 118.0, 161.3, TOP + GAIN["v2"], 0.8)
bus("met2", 109.6, m41.x2 + 1.0, TOP + GAIN["d4"], 0.8)

# Place the switch M26 beside M27, outside the well, v2 and its gate below
m26 = device(144.5, TOP + 6.8, 10.0, 0.35, 2, "n", -1, {"bias_ok_b": 2.3, "v2": 3.4}, "bias_ok_b", "v2", tied=False)
bus("met2", m27.sd[0] - 0.13, m26.sd[1] + 0.3, m27.bus["vdio"], 0.8)
m1v(m26.sd[1], m26.sbus, m27.bus["vdio"] + 0.4)
land(m26.sd[1], m27.bus["vdio"])
bus("met2", 142.3, m26.sd[2] + 0.13, m26.bus["bias_ok_b"], 0.8)

# Tie M26's p-tap ring down to the vss rail
tie(m26.x - 1.205, m26.y - 1.305)
m1v(m26.x - 1.205, -2.4, m26.y - 1.305)
stack(m26.x - 1.205, -2.0, "met3", 0.6)

# Place M42 and R41 under Cm2, with d4 on a met1 riser at the column's edge
m42 = device(120.0, 75.0, 6.0, 2.0, 2, "n", 1, {"d4": 2.3, "g42": 3.4}, "g42", "d4")
bus("met2", 109.6, m42.x2 + 1.0, m42.bus["d4"], 0.8)
bus("met2", m42.x - 1.0, 150.5, m42.bus["g42"], 0.8)
r41 = resistor(114.0, 121.0, 53.75, 40)
m1v(110.0, TOP + GAIN["d4"] - 0.4, 191.5, 0.4)
for y in (TOP + GAIN["d4"], m42.bus["d4"]):
    land(110.0, y, 0.4)
box("met1", 110.0, r41[0][1] - 0.4, r41[0][0], r41[0][1] + 0.4)
m1v(r41[1][0], m42.bus["g42"] - 0.4, r41[1][1], 0.29)
land(r41[1][0], m42.bus["g42"], 0.29)
m1v(119.0, 65.6, m42.sbus, 0.6)
land(119.0, 66.0)
bus("met2", -2.5, 119.3, 66.0, 0.8)

# Place the precharge devices M45, M43 and M44 above M22 to M41, sources on v1
HELD = 43.4
PRECHARGE = {"d4": 2.3, "bias_ok_b": 3.4, "bias_ok": 4.5, "g42": 5.6}
NARROW = {net: h + 1.0 for net, h in PRECHARGE.items()}
m45 = device(114.0, HELD, 2.0, 0.5, 1, "n", 1, PRECHARGE, "bias_ok_b", "d4", tied=False)
m43 = device(119.0, HELD, 1.0, 0.5, 1, "n", 1, NARROW, "bias_ok_b", "g42", tied=False)
m44 = device(129.5, HELD, 1.0, 0.5, 1, "p", 1, NARROW, "bias_ok", "g42", tied=False)
bus("met1", 111.0, m44.x2 + 0.81, m45.sbus, 1.4)
via1(111.0, m45.sbus - 0.4, 111.6, m45.sbus + 0.4)
bus("met2", 106.2, 111.6, m45.sbus, 0.8)
land(106.5, m45.sbus)

# Join d4 to its riser and g42 to C41's top plate
bus("met2", 109.8, m45.sd[1] + 0.13, m45.bus["d4"], 0.8)
land(110.0, m45.bus["d4"], 0.4)
bus("met2", m43.sd[1] - 0.13, 150.5, m43.bus["g42"], 0.8)

# Tie the p-tap rings to M42's return, and M44's n-well into the well of M22 to M27
for m in (m45, m43):
    tie(m.x - 1.205, m.y + m.w + 1.305)
    m1v(m.x - 1.205, m.y + m.w + 1.305, 66.0)
    land(m.x - 1.205, 66.0)
box("nwell", m44.x - 1.59, TOP + 1.69, m44.x2 + 1.59, HELD - 1.69)
box("nwell", m44.x2 + 1.59, TOP + 1.69, m27.x, m27.y + m27.w + 1.69)

# Bring bias_ok_b and bias_ok down beside the mirror in met3, and bias_ok_b on to M26
for x, net in ((101.5, "bias_ok_b"), (103.0, "bias_ok")):
    via2(x - 0.5, m16.bus[net] - 0.4, x + 0.5, m16.bus[net] + 0.4)
    box("met3", x - 0.5, m45.bus[net] - 0.4, x + 0.5, m16.bus[net] + 0.4)
    via2(x - 0.5, m45.bus[net] - 0.4, x + 0.5, m45.bus[net] + 0.4)
bus("met2", 101.0, 142.9, m45.bus["bias_ok_b"], 0.8)
bus("met2", 102.5, m44.sd[0] + 0.13, m45.bus["bias_ok"], 0.8)
m1v(142.6, m26.bus["bias_ok_b"] - 0.4, m45.bus["bias_ok_b"] + 0.4)
land(142.6, m26.bus["bias_ok_b"])
land(142.6, m45.bus["bias_ok_b"])

# Draw Cm2 over the middle column clear of the mirror, d4 on the bottom plate
# Keep its capm 1.5 um short of Cm1's met3, because Magic asks 1.34 um from a MIM to unrelated met3 (capm.11).
mim(108.0, 60.0, 78.0, 128.0)
stack(110.0, 191.0, "met3", 1.0, 1.0)
box("met3", 109.5, 185.0, 110.5, 191.5)

# Draw C41 below the v1 crossing, its bottom plate tapped onto the quiet rail
mim(140.0, 2.0, 44.0, 44.0)
box("met3", 140.0, 0.0, 142.0, 2.0)
m1v(150.0, 51.0, m42.bus["g42"], 0.6)
land(150.0, m42.bus["g42"])
stack(150.0, 51.0, "met4")
box("met4", 149.5, 45.5, 150.5, 51.4)

# Join v2 on a met1 spine and reach Cm2's top plate from below
m1v(161.0, TOP + GAIN["v2"] - 0.4, m24.bus["v2"] + 0.4, 0.6)
land(161.0, TOP + GAIN["v2"])
land(161.0, m24.bus["v2"])
stack(161.0, 52.0, "met4")
box("met4", 160.5, 51.6, 161.5, 60.5)

# Place the Mf rows under Cm1, M21 inside the first row with its own source
MF_X, ROWS = 195.41, (19.175, 30.0, 40.8, 51.6)
MF_BUS = {"out": 2.3, "v1": 3.4, "n22": 4.5}
left = device(MF_X, ROWS[0], 2.625, 1.0, 20, "n", 1, MF_BUS, "v1", "out", 2.0)
m21 = device(left.x2 + 3.52, ROWS[0], 2.625, 1.0, 8, "n", 1, MF_BUS, "v1", "n22", 2.0)
right = device(m21.x2 + 3.52, ROWS[0], 2.625, 1.0, 18, "n", 1, MF_BUS, "v1", "out", 2.0)
mf = [left, right]
for y, nf in zip(ROWS[1:], (40, 38, 40)):
    mf.append(device(MF_X, y, 2.625, 1.0, nf, "n", 1, MF_BUS, "v1", "out", 2.0))
for m in mf:
    if m is not right:
        box("met1", 188.0, m.sbus - 1.0, m.x, m.sbus + 1.0)
    bus("met2", MF_X - 1.41, 287.0, m.bus["out"], 0.8)
    bus("met2", MF_X - 1.41, 290.5, m.bus["v1"], 0.8)
    land(286.0, m.bus["out"], 2.0)
    via1(289.5, m.bus["v1"] - 0.4, 290.5, m.bus["v1"] + 0.4)
bus("met2", left.x2, right.x, left.sbus, 1.6)
via1(left.x2 - 0.5, left.sbus - 0.8, left.x2 + 1.0, left.sbus + 0.8)
via1(right.x - 1.0, right.sbus - 0.8, right.x + 0.5, right.sbus + 0.8)
box("met2", 289.5, mf[0].bus["v1"] - 0.4, 290.5, mf[-1].bus["v1"] + 0.4)
bus("met2", 112.0, m21.x2, m21.bus["n22"], 0.8)

# Place the out hold MH above the Mf rows, its source on Mf's return
mh = device(MF_X, 62.0, 10.0, 0.35, 60, "n", 1, {"out": 2.9, "bias_ok_b": 4.6}, "bias_ok_b", "out", 2.0, 2.0)
box("met1", 188.0, mh.sbus - 1.0, mh.x, mh.sbus + 1.0)
bus("met2", mh.sd[1] - 0.13, 287.0, mh.bus["out"], 2.0)
land(286.0, mh.bus["out"], 2.0, 1.6)

# Run bias_ok_b to its gate under Cm2 from the met3 drop beside the mirror
via2(101.0, mh.bus["bias_ok_b"] - 0.4, 102.0, mh.bus["bias_ok_b"] + 0.4)
bus("met2", 101.0, mh.sd[-1] + 0.13, mh.bus["bias_ok_b"], 0.8)

# Place M3 with its own vdd riser to the pin
# Put v2's bus next to M3, because out is strapped in met1 and the gate drops must not cross it.
m3 = device(200.0, 135.0, 50.0, 0.35, 20, "p", -1, {"v2": 2.3, "out": 4.25}, "v2", "out", 3.0, 2.5)
bus("met2", 160.7, m3.x2, m3.bus["v2"], 0.8)
land(161.0, m3.bus["v2"])
box("met1", m3.x - 1.41, m3.sbus, m3.x2 + 1.41, 196.5)
via1(m3.x - 1.41, m3.sbus, m3.x2 + 1.41, 196.5)
box("met1", 184.0, 192.5, m3.x, 196.5)
via1(184.0, 192.5, m3.x - 2.0, 196.5)
via2(184.0, 192.5, 186.0, 196.5)

# Widen M3's stripes in met1 for its current at 125 C
for i, c in enumerate(m3.sd):
    if i % 2:
        box("met1", c - 0.2, m3.bus["out"] - 1.25, c + 0.2, m3.ctop + 0.14)
    else:
        box("met1", c - 0.2, m3.cbot - 0.14, c + 0.2, m3.sbus)

# Take M3's drain to the out riser on a 2.5 um met2 bus strapped in met1
bus("met1", m3.x + 0.5, 287.7, m3.bus["out"], 2.5)
bus("met2", m3.x + 0.5, 287.7, m3.bus["out"], 2.5)
via1(m3.x2 + 1.0, m3.bus["out"] - 1.25, 287.7, m3.bus["out"] + 1.25)

# Draw Cm1 in four units, out on the bottom plate and v1 on the top
for x in (188.0, 288.0):
    for y in (2.0, 102.0):
        mim(x, y, 96.0, 96.0)
box("met3", 187.5, 1.5, 384.5, 198.5)
for x1, y1, x2, y2 in ((283.0, 40.0, 289.0, 60.0), (283.0, 140.0, 289.0, 160.0),
                       (230.0, 97.0, 250.0, 103.0), (330.0, 97.0, 350.0, 103.0)):
    box("met4", x1, y1, x2, y2)
box("met1", 284.3, mf[0].bus["out"] - 0.4, 287.7, m3.bus["out"])
stack(286.0, 100.0, "met3", 2.0, 1.0)

# Cover v1 with a met5 sheet on out, tied down through met4 islands in the gaps between the units
for x1, y1, x2, y2 in ((284.5, 2.5, 287.5, 39.5), (284.5, 60.5, 287.5, 139.5), (284.5, 160.5, 287.5, 197.5),
                       (192.0, 98.5, 226.0, 101.5), (254.0, 98.5, 280.0, 101.5), (292.0, 98.5, 326.0, 101.5),
                       (354.0, 98.5, 380.0, 101.5)):
    via3(x1, y1, x2, y2)
    via4(x1, y1, x2, y2)
box("met5", 187.5, 1.5, 384.5, 198.5)

# Bring v1 from the pair to Mf's gates and the top plate
stack(106.5, mf[-1].bus["v1"])
box("met3", 106.0, mf[-1].bus["v1"] - 0.5, 184.0, mf[-1].bus["v1"] + 0.5)
bus("met2", 182.0, MF_X, mf[-1].bus["v1"], 0.8)
via2(182.5, mf[-1].bus["v1"] - 0.4, 183.5, mf[-1].bus["v1"] + 0.4)
via3(182.5, mf[-1].bus["v1"] - 0.5, 183.5, mf[-1].bus["v1"] + 0.5)
box("met4", 182.5, mf[-1].bus["v1"] - 0.5, 189.0, mf[-1].bus["v1"] + 0.5)

# Return Mf and MH to the vss pin alone, the mirror, M21 and the rest meeting on the quiet rail
box("met1", 188.0, -2.0, 193.0, mh.sbus + 1.0)
stack(190.5, -1.0, "met3", 5.0, 2.0)
box("met3", 177.0, -4.0, 193.0, 0.0)
box("met3", -2.5, -4.0, 177.0, 0.0)
box("met3", -2.5, -4.0, 0.5, MY1 + MW + 2.0)
m1v(m21.x + 6.0, -3.4, m21.sbus, 0.6)
land(m21.x + 6.0, -3.0)
bus("met2", 175.5, m21.x + 6.3, -3.0, 0.8)
via2(175.5, -3.4, 176.5, -2.6)
box("met1", -2.5, MY1 + MW + 0.4, MX - 1.2, MY2 - 0.4)
stack(-2.0, MY1 + MW + 1.5)
via2(-2.5, 65.6, -1.5, 66.4)

# Return M24 and M13 to the pins on met4 of their own
# The bias block's reference will join the pins here, so the sources of M24 and M13 must stay within 0.3 mV of them.
# M24's riser is centred on the pair to load both of its sides alike.
for x1, x2, y, h in ((40.7, 60.7, m24.sbus, 1.4), (m13.x - 1.0, m13.x2 + 1.0, m13.sbus, 0.7)):
    via1(x1, y - h, x2, y + h)
    via2(x1, y - h, x2, y + h)
    via3(x1, y - h, x2, y + h)
box("met4", 40.7, -4.0, 60.7, m24.sbus + 1.4)
box("met4", 40.7, -7.0, 184.0, 1.7)
via3(180.0, -4.0, 184.0, 0.0)
box("met4", m13.x - 1.4, m13.sbus - 0.7, m13.x2 + 1.4, 198.5)
box("met4", m13.x - 1.4, 188.5, 184.0, 198.5)
via3(180.0, 193.0, 183.6, 196.0)

# Feed the rest of vdd through the left riser
box("met3", -4.5, -1.5, -3.0, 196.0)
box("met3", -4.5, 193.0, 186.0, 196.0)
via2(-4.25, -1.4, -3.25, -0.6)
box("met2", -4.25, 29.6, PX - 1.0, 30.4)
via1(PX - 1.335, 29.6, PX - 1.075, 30.4)
via2(-4.25, 29.6, -3.25, 30.4)

# Stitch the pair's and the mirror's tap rings to metal at least every 10 um
# The pair's met2 is broken around M42's return at y = 66, so each half reaches the vdd riser on its own met2.
# The mirror's met2 joins the mirror's source bus.
contacts = 0
for (x1, y1, x2, y2), columns, skip in ((PAIR_RING, sorted(set(pair_columns)), ((65.3, 66.7),)), (MIRROR_RING, [], ())):
    contacts += stitch(x1, y1, x2, y1 + 0.41) + stitch(x1, y2 - 0.41, x2, y2)
    for x in [x1, x2 - 0.41] + columns:
        contacts += stitch(x, y1, x + 0.41, y2, skip=skip)
box("met2", -4.25, 89.6, PX - 1.0, 90.4)
via2(-4.25, 89.6, -3.25, 90.4)
via1(MX - 1.41, MY1 + MW + 0.7, MX - 1.0, MY2 - 0.7)
print(f"stitched the pair's and the mirror's tap rings with {contacts} contacts")

# Label the ports
for name, net, x, y in (("met3", "vdd", 185.0, 194.5), ("met3", "vss", 185.0, -2.0),
                        ("met1", "inp", 1.2, 50.0), ("met1", "inn", 2.4, 50.0),
                        ("met3", "out", 286.0, 100.0), ("met2", "pbias", 1.0, m13.bus["pbias"]),
                        ("met2", "nbias", 1.0, m24.bus["nbias"]), ("met2", "bias_ok", 1.0, m16.bus["bias_ok"]),
                        ("met2", "bias_ok_b", 1.0, m16.bus["bias_ok_b"])):
    label(name, net, x, y)

# Write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
area = top.dbbox()
print(f"wrote build/gds/core.gds, {area.width():.1f} x {area.height():.1f} um, {area.area():.0f} um2")
