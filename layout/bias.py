# Master bias layout
import draw
from draw import (Group, Mos, box, bus, capacitor, device, label, land, m1v, resistor, ring, stack, tie, via1, via2,
                  via3)

draw.start("bias")

# Rows and rails
# NMOS devices stand on LOW and PMOS devices on HIGH, gates up, each row with a channel of met2 tracks above it.
LOW, HIGH, TOP = 8.0, 38.0, 86.5
RAIL = (0.4, 2.6)
A = {net: 15.3 + 1.1 * k for net, k in {
    "x31": 0, "bias_up": 0, "sink": 0, "kick": 0, "pbias": 0,
    "hold_b": 1, "ok_int": 1, "nbias": 1,
    "ready_b": 2,
    "bias_ok_b": 3,
    "bias_ok": 4, "vdd": 4,
    "ok_int_b": 5, "ncore": 5,
    "pd": 6,
    "bias_up_b": 7,
    "lost": 8, "pd_b": 8,
    "rpair": 9,
    "rswitch": 10}.items()}
B = {net: 60.3 + 1.1 * k for net, k in {
    "x35": 0, "bias_up": 0, "pullmid": 0, "kickmid": 0, "nbias": 0,
    "x37": 1, "ok_int": 1, "vss": 1, "kick": 1, "rtail": 1,
    "x38": 2, "pd_b": 2, "rpair": 2,
    "hold_b": 3, "ready_b": 3,
    "ok_int_b": 4,
    "bias_up_b": 5,
    "pd": 6,
    "lost": 7,
    "bias_ok_b": 8,
    "bias_ok": 9,
    "pbias": 10,
    "ncore": 11}.items()}

# Drop points on the channels, each a device, a channel, a net and an offset from the device's left edge
reach = []


def transistor(kind, x, w, l, gate, drain, source, nf=1, base=None, channel=None):
    # Draw one device of a row, gate and drain onto the channel above, source to its supply or up a riser
    base = base if base is not None else (LOW if kind == "n" else HIGH)
    channel = channel or (A if kind == "n" else B)
    tied = source in ("vss", "vdd", "ref")
    buses = {net: channel[net] - base - w for net in (gate, drain)}
    m = device(x, 0.0, w, l, nf, kind, 1, buses, gate, drain, tied=tied)
    for i, c in enumerate(m.sd):
        if i % 2:
            reach.append((m, channel, drain, c - x))
        elif i in (0, nf) or i % 8 == 4:
            reach.append((m, channel, gate, c - x))

    # Return the source
    if source == "ref":
        stack((m.x + m.x2) / 2, m.sbus, "met4", 1.0, 0.8)
    elif source == "vss":
        box("met1", m.x - 1.41, RAIL[0] - base, m.x2 + 1.41, m.sbus)
        via1(m.x - 1.2, RAIL[0] - base, m.x2 + 1.2, RAIL[1] - base)
        via2(m.x - 1.2, RAIL[0] - base, m.x2 + 1.2, RAIL[1] - base)
    elif source == "vdd":
        via1(m.x - 1.0, m.sbus - 0.4, m.x2 + 1.0, m.sbus + 0.4)
    else:
        riser = m.x2 + 1.91
        box("met1", m.x2 + 0.5, m.sbus - 0.7, riser + 0.13, m.sbus + 0.7)
        m1v(riser, m.sbus, channel[source] - base)
        land(riser, channel[source] - base, 0.4)
        reach.append((m, channel, source, riser - x))

        # Tie the ring to its supply
        if kind == "n":
            ring_tie = tie(m.x - 1.205, -1.305)
            m1v(ring_tie.cx, RAIL[0] - base, ring_tie.cy)
            via1(ring_tie.cx - 0.25, RAIL[0] - base, ring_tie.cx + 0.25, RAIL[1] - base)
            via2(ring_tie.cx - 0.25, RAIL[0] - base, ring_tie.cx + 0.25, RAIL[1] - base)
        elif base == HIGH:
            ring_tie = tie(m.x - 1.205, -1.305)
            m1v(ring_tie.cx, m.sbus - 0.4, ring_tie.cy)
            via1(ring_tie.cx - 0.15, m.sbus - 0.4, ring_tie.cx + 0.15, m.sbus + 0.4)
    return m


def series(kind, specs, gap=1.2):
    # Draw devices left to right, their rings gap apart, a riser taking 0.7 more
    x, devices = 1.41, []
    for spec in specs:
        m = transistor(kind, x, *spec)
        devices.append(m)
        x = m.x2 + 2.82 + gap + (0.0 if spec[4] in ("vss", "vdd", "ref") else 0.7)
    return devices


# Hold latch, its output buffer and the loss detector's XM44, NMOS half
# XM43 and XM44 sit beside the latch, so lost stays a short net that its 0.42 uA can lift quickly.
def latch_low():
    group = Group("latch_n")
    with group:
        group.devices = series("n", [
            (1.0, 0.35, "bias_ok_b", "hold_b", "x31"),
            (1.0, 0.35, "ok_int_b", "x31", "vss"),
            (1.0, 0.35, "pd", "hold_b", "vss"),
            (1.0, 0.35, "bias_up_b", "hold_b", "vss"),
            (1.0, 0.35, "lost", "hold_b", "vss"),
            (2.0, 0.35, "hold_b", "bias_ok_b", "vss"),
            (4.0, 0.35, "bias_ok_b", "bias_ok", "vss"),
            (5.0, 1.0, "rswitch", "lost", "vss")])
    return group


# Hold latch, its output buffer and the loss detector's XM43, PMOS half
def latch_high():
    group = Group("latch_p")
    with group:
        group.devices = series("p", [
            (2.0, 0.35, "bias_ok_b", "x35", "vdd"),
            (2.0, 0.35, "ok_int_b", "x35", "vdd"),
            (2.0, 0.35, "pd", "x37", "x35"),
            (2.0, 0.35, "bias_up_b", "x38", "x37"),
            (2.0, 0.35, "lost", "hold_b", "x38"),
            (10.0, 0.35, "hold_b", "bias_ok_b", "vdd", 2),
            (8.0, 0.35, "bias_ok_b", "bias_ok", "vdd"),
            (5.0, 3.0, "pbias", "lost", "vdd")])
    return group


# Ready inverters, NMOS half
def inverters_low():
    group = Group("inverters_n")
    with group:
        group.devices = series("n", [
            (0.42, 1.0, "ready_b", "bias_up", "vss"),
            (1.0, 0.35, "bias_up", "bias_up_b", "vss"),
            (4.0, 0.35, "ready_b", "ok_int", "vss"),
            (1.0, 0.35, "ok_int", "ok_int_b", "vss")])
    return group


# Ready inverters, PMOS half
def inverters_high():
    group = Group("inverters_p")
    with group:
        group.devices = series("p", [
            (4.0, 0.35, "ready_b", "bias_up", "vdd"),
            (2.0, 0.35, "bias_up", "bias_up_b", "vdd"),
            (0.42, 1.0, "ready_b", "ok_int", "vdd"),
            (2.0, 0.35, "ok_int", "ok_int_b", "vdd")])
    return group


# Ready detector's sink, switch copy and the ncore clamp
def ready_low():
    group = Group("ready_n")
    with group:
        group.devices = series("n", [
            (1.0, 0.35, "ok_int", "ready_b", "sink"),
            (5.0, 1.0, "rswitch", "sink", "vss"),
            (1.0, 0.35, "vdd", "rpair", "rswitch"),
            (1.0, 0.35, "bias_up_b", "ncore", "vss")])
    return group


# Weak pull-up of ready_b
def pullup_high():
    group = Group("pullup_p")
    with group:
        group.devices = series("p", [
            (0.42, 20.0, "vss", "pullmid", "vdd"),
            (0.42, 20.0, "vss", "ready_b", "pullmid")])
    return group


# Start-up and power-down clamps, NMOS half
def startup_low():
    group = Group("startup_n")
    with group:
        group.devices = series("n", [
            (5.0, 1.0, "nbias", "kick", "vss"),
            (1.0, 0.5, "kick", "vdd", "nbias"),
            (0.42, 0.5, "pd", "kick", "vss"),
            (1.0, 0.5, "pd", "nbias", "vss")])
    return group


# Start-up pull-up and the pbias clamp
def startup_high():
    group = Group("startup_p")
    with group:
        group.devices = series("p", [
            (0.42, 20.0, "pd", "kickmid", "vdd"),
            (0.42, 20.0, "pd", "kick", "kickmid"),
            (1.0, 0.5, "pd_b", "pbias", "vdd")])
    return group


# Beta multiplier's NMOS side: the rswitch mirror, the ncore diode, M1 amid the M2 units, and R1
def master_low():
    group = Group("master_n")
    with group:
        group.refs = series("n", [
            (5.0, 1.0, "rswitch", "ready_b", "ref"),
            (5.0, 1.0, "rswitch", "rswitch", "ref"),
            (5.0, 1.0, "ncore", "ncore", "ref")])

        # Draw the units at one pitch, a shorted dummy at each end
        degeneration, ground, pitch = -2.3, -3.4, 2.6
        start = group.refs[-1].x2 + 2.82 + 1.2 + 1.0
        units = []
        for k, name in enumerate(["dummy"] + ["m2"] * 4 + ["m1"] + ["m2"] * 4 + ["dummy"]):
            unit = Mos(start + k * pitch, 0.0, 5.0, 1.0, ["nbias"], "n", 1)
            if name == "dummy":
                unit.short(0)
                unit.short(1)
                unit.stripe(0, ground, 0.8)
                continue
            drain = "nbias" if name == "m1" else "pbias"
            unit.gate(0, A["nbias"] - LOW, 0.8)
            unit.stripe(1, A[drain] - LOW, 0.8)
            unit.stripe(0, ground if name == "m1" else degeneration, 0.8)
            reach.append((unit, A, "nbias", unit.sd[0] - unit.x))
            reach.append((unit, A, drain, unit.sd[1] - unit.x))
            units.append(unit)
        group.units = units
        last = start + 10 * pitch + 1.9
        outline = ring(start - 1.41, -1.51, last + 1.41, 6.51, "p")
        ring_tie = tie(start - 1.205, -1.305)
        m1v(ring_tie.cx, ground - 0.4, ring_tie.cy)
        land(ring_tie.cx, ground, 0.3)

        # Draw R1 as five equal bars, its far end up to the reference line
        r1 = resistor(outline.x2 + 2.0, -1.0, 6.11, 5, pitch=1.4, width=0.69)
        m1v(r1[0].cx, degeneration - 0.4, r1[0].y1 + 0.2, 0.29)
        land(r1[0].cx, degeneration, 0.29)
        stack(r1[1].cx, r1[1].cy, "met4", 0.8, 1.0)
        box("met4", r1[1].cx - 0.5, -3.9, r1[1].cx + 0.5, r1[1].cy + 0.5)
        group.r1 = r1

        # Join the sources: M2 units to R1, M1, the dummies and the ring to the reference line
        bus("met2", units[0].sd[0] - 0.13, r1[0].cx + 0.15, degeneration, 0.8)
        bus("met2", ring_tie.cx - 0.15, last - 0.225 + 0.13, ground, 0.8)
        via2(start + 1.75, ground - 0.4, start + 2.75, ground + 0.4)
        via3(start + 1.75, ground - 0.4, start + 2.75, ground + 0.4)
    return group


# pbias mirror: XM15, M3 against M4, XM26 and XM11, every source on the reference line
def mirror_high():
    group = Group("mirror_p")
    with group:
        group.devices = series("p", [
            (5.0, 1.5, "pbias", "ready_b", "ref"),
            (20.0, 1.0, "pbias", "nbias", "ref"),
            (20.0, 1.0, "pbias", "pbias", "ref"),
            (20.0, 1.0, "pbias", "ncore", "ref"),
            (10.0, 1.0, "pbias", "rtail", "ref")])
    return group


# Input copy XM12, its top at the PMOS row's top, its ring tied at the top
def copy_column():
    group = Group("copy")
    with group:
        m12 = group.m12 = transistor("p", 1.41, 50.0, 0.27, "nbias", "rpair", "rtail", 8, base=LOW, channel=B)
        ring_tie = tie(m12.x - 1.205, m12.w + 1.305)
        m1v(ring_tie.cx, ring_tie.cy, TOP - 1.5 - LOW)
        via1(ring_tie.cx - 0.3, TOP - 1.9 - LOW, ring_tie.cx + 0.3, TOP - 1.1 - LOW)
        via2(ring_tie.cx - 0.3, TOP - 1.9 - LOW, ring_tie.cx + 0.3, TOP - 1.1 - LOW)
    return group


def extent(group):
    area = group.cell.dbbox()
    return area.left, area.right


def after(group, x, y):
    # Place a group with its left edge at x
    return group.place(x - extent(group)[0], y)


# Place the PMOS row from the left, the input copy after it
high = []
x = 47.0
for make in (latch_high, inverters_high, pullup_high, startup_high, mirror_high):
    group = after(make(), x, HIGH)
    high.append(group)
    x = group.x + extent(group)[1] + 1.5
copy = after(copy_column(), x + 0.5, LOW)
right = copy.x + extent(copy)[1] + 1.0

# Place the NMOS row under its PMOS partners, the beta multiplier against the input copy
low = []
for make, partner in zip((latch_low, inverters_low, ready_low, startup_low), high):
    low.append(after(make(), partner.x + extent(partner)[0], LOW))
master = master_low()
master = master.place(copy.x + extent(copy)[0] - 2.0 - extent(master)[1], LOW)
low.append(master)
print(f"placed {len(high)} PMOS groups, {len(low)} NMOS groups and the input copy, right edge at {right:.2f}")

# Place the MIM units at the left, XC1 on ready_b under XC2 on bias_ok_b
xc1 = capacitor("xc1", 35.0, 35.0).place(0.2, 4.5)
xc2 = capacitor("xc2", 40.0, 40.0).place(0.2, 41.5)

# Tracks of the routes between the groups
# X holds the met3 risers that join a net's two channels, PIN the met1 drops to the bottom edge.
X = {"bias_ok_b": 50.0, "ok_int_b": 57.0, "bias_up_b": 66.5, "lost": 72.0, "hold_b": 76.5, "bias_ok": 83.0,
     "ready_b": 96.4, "bias_up": 100.4, "ok_int": 111.4, "vss": 120.9, "vdd": 157.9, "kick": 184.4, "pd": 190.9,
     "pd_b": 198.4, "ncore": 212.0, "nbias": 237.1, "pbias": 243.1, "rpair": 255.6}
PIN = {"pd": 191.6, "pd_b": 193.0, "nbias": 194.4, "pbias": 195.8}
EDGE = ("bias_ok_b", "bias_ok", "pbias", "ncore")
TAB = {"ready_b": 37.7, "bias_ok_b": 42.3}
SUPPLY = {"riser": 45.0, "line": HIGH - 1.8}

# Run each net along its channels from its first point to its last
points = {}
for m, channel, net, dx in reach:
    points.setdefault((channel is B, net), []).append(m.x + dx)
for net, x in X.items():
    for upper, channel in ((False, A), (True, B)):
        if net in channel:
            points.setdefault((upper, net), []).append(x)
for net, x in PIN.items():
    points[(False, net)].append(x)
points[(False, "ready_b")].append(TAB["ready_b"])
points[(True, "bias_ok_b")].append(TAB["bias_ok_b"])
for (upper, net), xs in points.items():
    x2 = right if upper and net in EDGE else max(xs) + 0.3
    bus("met2", min(xs) - 0.3, x2, (B if upper else A)[net], 0.8)

# Join each net's channels in met3, vss down to its rail and vdd up to the PMOS row's supply line
for net, x in X.items():
    ends = [A.get(net, RAIL[0]), B.get(net, SUPPLY["line"])]
    box("met3", x - 0.3, min(ends) - 0.4, x + 0.3, max(ends) + 0.4)
    for y in ends:
        if y != RAIL[0]:
            via2(x - 0.3, y - 0.4, x + 0.3, y + 0.4)

# Draw the rails, and feed the PMOS row's supply line from the top rail
box("met3", 0.0, 0.0, right, 3.0)
box("met3", 0.0, TOP - 3.0, right, TOP)
supply_end = high[3].x + extent(high[3])[1] - 0.5
bus("met2", SUPPLY["riser"] - 0.75, supply_end, SUPPLY["line"], 0.8)
via2(SUPPLY["riser"] - 0.75, SUPPLY["line"] - 0.4, SUPPLY["riser"] + 0.75, SUPPLY["line"] + 0.4)
box("met3", SUPPLY["riser"] - 0.75, SUPPLY["line"] - 0.4, SUPPLY["riser"] + 0.75, TOP - 1.0)

# Join the PMOS row's wells into one
box("nwell", high[0].x + extent(high[0])[0], HIGH - 1.69, copy.x + extent(copy)[0] + 0.5, HIGH + 21.69)

# Join the bottom plates to the top rail and take each top plate out to its channel
box("met3", xc1.unit.x1 - 0.2, xc1.unit.y2, xc1.unit.x2 + 0.2, xc2.unit.y1)
box("met3", xc2.unit.x1 - 0.2, xc2.unit.y2, xc2.unit.x2 + 0.2, TOP - 2.0)
for net, unit, y in (("ready_b", xc1.unit, A["ready_b"]), ("bias_ok_b", xc2.unit, B["bias_ok_b"])):
    x = TAB[net]
    box("met4", unit.x2 - 2.0, y - 0.5, x + 0.5, y + 0.5)
    via3(x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    via2(x - 0.5, y - 0.4, x + 0.5, y + 0.4)

# Return the references to the corner pins on met4 lines of their own
# The vss line carries M1, R1, XM13, XM14 and XM27, the vdd line the pbias mirror and XM11, and the core's
# returns meet them at the same pins.
refs = master.refs[0]
box("met4", refs.x - 1.41, LOW - 3.9, right, LOW - 1.0)
box("met4", right - 4.0, 0.0, right, LOW - 1.0)
via3(right - 4.0, 0.4, right - 0.4, 2.6)
mirror = high[4].devices[0]
box("met4", mirror.x - 1.41, HIGH - 2.7, right, HIGH - 0.9)
box("met4", right - 4.0, HIGH - 2.7, right, TOP)
via3(right - 4.0, TOP - 2.6, right - 0.4, TOP - 0.4)

# Drop the bottom pins to the edge
for net, x in PIN.items():
    m1v(x, 0.0, A[net] + 0.4)
    land(x, A[net], 0.4)

# Label the ports
label("met3", "vdd", right - 1.5, TOP - 1.5)
label("met3", "vss", right - 1.5, 1.5)
for net in EDGE:
    label("met2", net, right - 0.4, B[net])
for net, x in PIN.items():
    label("met1", net, x, 0.4)

# Label R1's top end, so that a bench can read the master current across R1 on any extraction
label("met1", "degeneration", master.r1[0].cx, master.r1[0].cy)

# Write the GDS
draw.write("build/gds/bias.gds")
