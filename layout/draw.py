# Drawing primitives for the layout scripts
import math
import os
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = None
top = None
drawing = []


def start(name):
    # Begin a layout whose top cell is name
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing.clear()
    return top


def write(path):
    # Write the GDS and report the top cell's outline
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    area = top.dbbox()
    print(f"wrote {path}, {area.width():.1f} x {area.height():.1f} um, {area.area():.0f} um2")
    return area


def snap(v):
    # Round halves up, so that a group snaps alike wherever it is placed
    return math.floor(v / 0.005 + 0.5 + 1e-6) * 0.005


class Area:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def shift(self, dx, dy):
        self.x1, self.x2, self.y1, self.y2 = self.x1 + dx, self.x2 + dx, self.y1 + dy, self.y2 + dy


class Tracks(dict):
    # Named positions along one axis that move with their group
    def __init__(self, axis, positions):
        super().__init__(positions)
        self.axis = axis
        keep(self)

    def shift(self, dx, dy):
        for name in self:
            self[name] += dx if self.axis == "x" else dy


class Group:
    # Draw a device group about its own origin in a cell of its own, then place it by a shift
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.parts = []
        self.x = self.y = None

    def __enter__(self):
        drawing.append(self)
        return self

    def __exit__(self, *error):
        drawing.pop()

    def place(self, x, y):
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(x, y))))
        self.x, self.y = x, y
        for part in self.parts:
            part.shift(x, y)
        return self


def keep(part):
    # Record a part in the group being drawn, so that it reads in the top cell's coordinates once placed
    if drawing:
        group = drawing[-1]
        if group.x is None:
            group.parts.append(part)
        else:
            part.shift(group.x, group.y)
    return part


def shape(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell = drawing[-1].cell if drawing else top
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    return x1, y1, x2, y2


def box(name, x1, y1, x2, y2):
    return keep(Area(*shape(name, x1, y1, x2, y2)))


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, snap(x), snap(y)))


def cuts(name, x1, y1, x2, y2, size, space):
    # Fill a region with a centred array of square cuts
    pitch = size + space
    nx = max(1, math.floor((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, math.floor((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            shape(name, x, y, x + size, y + size)


def m1v(x, y1, y2, w=0.26):
    return box("met1", x - w / 2, y1, x + w / 2, y2)


def via1(x1, y1, x2, y2):
    # Place a via1 array with both metals around it
    box("met1", x1, y1, x2, y2)
    cuts("via", x1 + 0.055, y1 + 0.085, x2 - 0.055, y2 - 0.085, 0.15, 0.17)
    return box("met2", x1, y1, x2, y2)


def via2(x1, y1, x2, y2):
    box("met2", x1, y1, x2, y2)
    cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)
    return box("met3", x1, y1, x2, y2)


def via3(x1, y1, x2, y2):
    box("met3", x1, y1, x2, y2)
    cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, 0.2)
    return box("met4", x1, y1, x2, y2)


def via4(x1, y1, x2, y2):
    box("met4", x1, y1, x2, y2)
    cuts("via4", x1 + 0.19, y1 + 0.19, x2 - 0.19, y2 - 0.19, 0.8, 0.8)
    return box("met5", x1, y1, x2, y2)


def drop(x, y1, y2, bus_y, bus_h):
    # Run a met1 stripe from a device onto a met2 bus
    lo, hi = bus_y - bus_h / 2, bus_y + bus_h / 2
    m1v(x, min(y1, lo), max(y2, hi))
    via1(x - 0.13, lo, x + 0.13, hi)


def bus(name, x1, x2, y, h):
    return box(name, x1, y - h / 2, x2, y + h / 2)


def tap(x1, y1, x2, y2, kind, cut=True):
    # Draw a tap strip contacted to li, an n-tap in its own n-well
    strip = box("tap", x1, y1, x2, y2)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if cut:
        cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.33)
    box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if kind == "n":
        box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return strip


def ring(x1, y1, x2, y2, kind, width=0.41):
    # Ring a group with taps
    tap(x1, y1, x2, y1 + width, kind)
    tap(x1, y2 - width, x2, y2, kind)
    for x in (x1, x2 - width):
        tap(x, y1, x + width, y2, kind, cut=False)
        cuts("licon", x + 0.12, y1 + width + 0.3, x + width - 0.12, y2 - width - 0.3, 0.17, 0.33)
    return keep(Area(x1, y1, x2, y2))


def tie(x, y):
    # Contact a tap's li to met1 at one point
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def clear(name, x, y, half=0.3):
    # Check that no shape of a layer anywhere in the core comes within half of a point, given in the group's coordinates
    group = drawing[-1] if drawing else None
    if group:
        x, y = x + group.x, y + group.y
    near = db.DBox(x - half, y - half, x + half, y + half)
    return top.begin_shapes_rec_overlapping(layout.layer(*LAYERS[name]), near).at_end()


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


def stitch_ring(outline, columns=(), skip=()):
    # Stitch a placed ring's four sides and any tap columns inside it, in the group's own coordinates
    group = drawing[-1]
    x1, y1, x2, y2 = outline.x1 - group.x, outline.y1 - group.y, outline.x2 - group.x, outline.y2 - group.y
    contacts = stitch(x1, y1, x2, y1 + 0.41) + stitch(x1, y2 - 0.41, x2, y2)
    for x in [x1, x2 - 0.41] + sorted(set(columns)):
        contacts += stitch(x, y1, x + 0.41, y2, skip=skip)
    return contacts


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
        self.sbus = None
        self.bus = {}
        keep(self)

    def shift(self, dx, dy):
        self.x, self.x2, self.sd = self.x + dx, self.x2 + dx, [c + dx for c in self.sd]
        self.y, self.cbot, self.ctop, self.gy = self.y + dy, self.cbot + dy, self.ctop + dy, self.gy + dy
        if self.sbus is not None:
            self.sbus += dy
        self.bus = {net: y + dy for net, y in self.bus.items()}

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


def resistor(x, y, length, bars, pitch=0.83, width=0.35):
    # Draw high-resistance poly bars in series, joined in li at alternate ends, and return the met1 pads at both ends
    top_y = y + length + 4.16
    inset = (width - 0.19) / 2
    for i in range(bars):
        bx = x + i * pitch
        box("poly", bx, y, bx + width, top_y)
        box("npc", bx - 0.095, y - 0.095, bx + width + 0.095, top_y + 0.095)
        box("polyres", bx, y + 2.08, bx + width, y + 2.08 + length)
        for hy in (y + 0.08, top_y - 2.08):
            box("licon", bx + inset, hy, bx + inset + 0.19, hy + 2.0)
            box("li", bx, hy - 0.08, bx + width, hy + 2.08)
    x2 = x + (bars - 1) * pitch + width
    box("rpm", x - 0.46, y - 0.2, x2 + 0.46, top_y + 0.2)
    box("psdm", x - 0.11, y - 0.11, x2 + 0.11, top_y + 0.11)
    for i in range(bars - 1):
        bx = x + i * pitch
        hy = top_y - 0.6 if i % 2 == 0 else y
        box("li", bx, hy, bx + pitch + width, hy + 0.6)
    ends = [(x + width / 2, y + 1.08)]
    ends.append((x2 - width / 2, y + 1.08 if bars % 2 == 0 else top_y - 1.08))
    pads = []
    for ex, ey in ends:
        cuts("mcon", ex - 0.1, ey - 0.9, ex + 0.1, ey + 0.9, 0.17, 0.19)
        pads.append(box("met1", ex - 0.145, ey - 1.0, ex + 0.145, ey + 1.0))
    return pads


def mim(x, y, w, l):
    # Draw a MIM unit: met3 bottom plate, capm, via3 field onto the met4 top plate
    box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    unit = box("capm", x, y, x + w, y + l)
    box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 1.8)
    return unit


def capacitor(name, w, l):
    # Draw one MIM unit in a cell of its own
    group = Group(name)
    with group:
        group.unit = mim(0.0, 0.0, w, l)
    return group


def strap(x, y1, y2, w=0.6):
    # Join met2 buses with a vertical met1 strap
    return box("met1", x - w / 2, y1 - 0.4, x + w / 2, y2 + 0.4)


def land(x, y, w=0.6, h=0.8):
    return via1(x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack(x, y, top="met3", w=1.0, h=0.8):
    # Stack vias from met1 up to the named metal
    via1(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    if top in ("met3", "met4"):
        via2(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    if top == "met4":
        via3(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
