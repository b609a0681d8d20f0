# Amplifier core layout
import draw
from draw import (Group, Mos, Tracks, box, bus, capacitor, cuts, device, label, land, m1v, mim, resistor, ring, stack,
                  stitch_ring, strap, tap, tie, via1, via2, via3, via4)

draw.start("core")


# Input pair: ABBA over BAAB in units of 30 fingers, n-tap columns between the units, sources on a met1 bus between the rows
def input_pair():
    group = Group("input_pair")
    with group:
        gate, drain = {"A": "inp", "B": "inn"}, {"A": "v1", "B": "nm"}
        nets = ("inp", "inn", "v1", "nm")
        group.low = Tracks("y", {net: -2.4 - 1.1 * k for k, net in enumerate(nets)})
        group.high = Tracks("y", {net: 105.4 + 1.1 * k for k, net in enumerate(nets)})
        upper, width = 53.0, 50.0
        group.columns = []
        for y, order, gside, buses in ((0.0, "ABBA", -1, group.low), (upper, "BAAB", 1, group.high)):
            x = 0.0
            for k, unit in enumerate(order):
                left, right = k == 0, k == 3
                gates = ["ns"] * left + [gate[unit]] * 30 + ["ns"] * right
                row = Mos(x, y, width, 0.27, gates, "p", gside)
                last = len(gates)
                for i, c in enumerate(row.sd):
                    source = (i - left) % 2 == 0 or i in (0, last)
                    if not source:
                        row.stripe(i, buses[drain[unit]], 0.8)
                    elif gside < 0:
                        m1v(c, row.ctop, width + 0.6)
                    else:
                        m1v(c, upper - 0.6, row.cbot)
                for i in (4, 16, 26):
                    row.gate(i + left, buses[gate[unit]], 0.8)
                if left:
                    row.short(0)
                if right:
                    row.short(last)
                else:
                    tap(row.x2 + 0.5, -1.5, row.x2 + 0.91, upper + width + 1.5, "n", cut=False)
                    group.columns.append(row.x2 + 0.5)
                    cuts("licon", row.x2 + 0.62, -0.79, row.x2 + 0.79, upper + width + 0.79, 0.17, 0.33)
                x = row.x2 + 1.41
        group.source = box("met1", 0.0, width + 0.4, row.x2, upper - 0.4)
        group.ring = ring(-1.41, -1.5, row.x2 + 1.41, upper + width + 1.5, "n")
        box("nwell", -1.59, -1.68, row.x2 + 1.59, upper + width + 1.68)
        group.tie = tie(-1.205, 23.0)
        group.feeds = Tracks("y", {"lower": 23.0, "upper": 83.0})
    return group


# Stage-1 mirror: two cross-coupled rows of ten 9/8 fingers, shorted dummies at the ends
def stage1_mirror():
    group = Group("mirror")
    with group:
        upper, width = 12.0, 9.0
        group.low = Tracks("y", {"v1": -3.6, "nm": -2.5})
        group.high = Tracks("y", {"v1": 23.4, "nm": 24.5})
        for y, order, gside, buses in ((0.0, "ABABAB", -1, group.low), (upper, "BABABA", 1, group.high)):
            ends = ["nm" if d == "A" else "v1" for d in (order[0], order[5])]
            row = Mos(0.0, y, width, 8.0, ends[:1] + ["nm"] * 10 + ends[1:], "n", gside)
            row.short(0)
            row.short(12)
            drains = {1: order[0], 0: order[0], 12: order[5], 11: order[5]}
            drains.update({3 + 2 * k: order[1 + k] for k in range(4)})
            for i, c in enumerate(row.sd):
                if i in drains:
                    row.stripe(i, buses["nm" if drains[i] == "A" else "v1"], 0.8)
                else:
                    if gside < 0:
                        m1v(c, row.ctop, width + 0.6)
                    else:
                        m1v(c, upper - 0.6, row.cbot)
                    row.gate(i, buses["nm"], 0.8)
        group.upper = row
        group.source = box("met1", -1.2, width + 0.4, row.x2, upper - 0.4)
        group.ring = ring(-1.41, -1.5, row.x2 + 1.41, upper + width + 1.5, "p")
        tie(-1.205, width + 1.5)
    return group


# Tail M13 and sink M24, units at one orientation
def tail_and_sink():
    group = Group("tail_and_sink")
    with group:
        group.m13 = device(0.0, 0.0, 20.0, 1.0, 18, "p", 1, {"ns": 2.3, "pbias": 3.4}, "pbias", "ns")
        group.m24 = device(35.0, 0.0, 5.0, 1.0, 16, "n", 1, {"v2": 2.3, "nbias": 3.4}, "nbias", "v2", 2.8)
    return group


# Hold gate M16 and M17, nm on their sources below
def hold_gate():
    group = Group("hold_gate")
    with group:
        buses = {"v1": 2.3, "bias_ok_b": 3.4, "bias_ok": 4.5}
        m16 = group.m16 = device(0.0, 0.0, 25.0, 0.35, 4, "n", 1, buses, "bias_ok_b", "v1", tied=False)
        m17 = group.m17 = device(10.0, 0.0, 25.0, 0.35, 4, "p", 1, buses, "bias_ok", "v1", tied=False)
        group.nm = bus("met1", m16.x2 + 0.81, m17.x - 0.81, m16.sbus, 1.4)
        group.ptap = tie(m16.x - 1.205, m16.y - 1.305)
        group.ntap = tie(m17.x2 + 1.205, m17.y + m17.w + 1.305)
    return group


# Stage 2: M22 and M23 on their own diffusions, M41 and the v2 diode XM27 in their n-well, and XM26 beside XM27
def gain_stage():
    group = Group("gain_stage")
    with group:
        buses = {"n22": 2.3, "v2": 3.4, "d4": 4.5}
        m22 = group.m22 = device(0.0, 0.0, 20.0, 0.5, 1, "p", 1, buses, "n22", "n22")
        m23 = group.m23 = device(5.0, 0.0, 20.0, 0.5, 2, "p", 1, buses, "n22", "v2")
        m41 = group.m41 = device(11.0, 5.0, 15.0, 0.35, 2, "p", 1, buses, "v2", "d4")
        m27 = group.m27 = device(22.0, 0.0, 40.0, 0.35, 4, "p", 1, {"vdio": 2.3}, "vdio", "vdio")
        box("nwell", m22.x - 1.59, m22.y - 1.69, m27.x2 + 1.59, m22.y + m22.w + 1.69)
        group.sources = (m22, m23, m41, m27)

        # Join XM26's sources to the diode, outside the well
        m26 = group.m26 = device(31.5, 26.8, 10.0, 0.35, 2, "n", -1, {"bias_ok_b": 2.3, "v2": 3.4}, "bias_ok_b", "v2",
                                 tied=False)
        bus("met2", m27.sd[0] - 0.13, m26.sd[1] + 0.3, m27.bus["vdio"], 0.8)
        m1v(m26.sd[1], m26.sbus, m27.bus["vdio"] + 0.4)
        land(m26.sd[1], m27.bus["vdio"])
        group.ptap = tie(m26.x - 1.205, m26.y - 1.305)
    return group


# DFC load: M42 and R41 under Cm2
def dfc_load():
    group = Group("dfc_load")
    with group:
        group.m42 = device(0.0, 0.0, 6.0, 2.0, 2, "n", 1, {"d4": 2.3, "g42": 3.4}, "g42", "d4")
        group.r41 = resistor(-6.0, 46.0, 53.75, 40)
    return group


# Precharge of d4 and g42 from v1: M45, M43 and M44, sources on one met1 bus
def precharge():
    group = Group("precharge")
    with group:
        buses = {"d4": 2.3, "bias_ok_b": 3.4, "bias_ok": 4.5, "g42": 5.6}
        narrow = {net: h + 1.0 for net, h in buses.items()}
        m45 = group.m45 = device(0.0, 0.0, 2.0, 0.5, 1, "n", 1, buses, "bias_ok_b", "d4", tied=False)
        group.m43 = device(5.0, 0.0, 1.0, 0.5, 1, "n", 1, narrow, "bias_ok_b", "g42", tied=False)
        m44 = group.m44 = device(15.5, 0.0, 1.0, 0.5, 1, "p", 1, narrow, "bias_ok", "g42", tied=False)
        bus("met1", m45.x - 3.0, m44.x2 + 0.81, m45.sbus, 1.4)
        group.v1 = via1(m45.x - 3.0, m45.sbus - 0.4, m45.x - 2.4, m45.sbus + 0.4)
        group.ptaps = [tie(m.x - 1.205, m.y + m.w + 1.305) for m in (m45, group.m43)]
    return group


# Feedforward Mf in four rows of the 2.625/1 unit, M21 inside the first row with its own source
def feedforward():
    group = Group("feedforward")
    with group:
        buses = {"out": 2.3, "v1": 3.4, "n22": 4.5}
        rows = (0.0, 10.825, 21.625, 32.425)
        left = device(0.0, rows[0], 2.625, 1.0, 20, "n", 1, buses, "v1", "out", 2.0)
        m21 = group.m21 = device(left.x2 + 3.52, rows[0], 2.625, 1.0, 8, "n", 1, buses, "v1", "n22", 2.0)
        right = device(m21.x2 + 3.52, rows[0], 2.625, 1.0, 18, "n", 1, buses, "v1", "out", 2.0)
        group.rows = [left, right]
        for y, nf in zip(rows[1:], (40, 38, 40)):
            group.rows.append(device(0.0, y, 2.625, 1.0, nf, "n", 1, buses, "v1", "out", 2.0))
        group.returns = [m for m in group.rows if m is not right]

        # Join the first row's two halves over M21 in met2
        bus("met2", left.x2, right.x, left.sbus, 1.6)
        via1(left.x2 - 0.5, left.sbus - 0.8, left.x2 + 1.0, left.sbus + 0.8)
        via1(right.x - 1.0, right.sbus - 0.8, right.x + 0.5, right.sbus + 0.8)
    return group


# Out hold XMH, one row of sixty fingers
def out_hold():
    group = Group("out_hold")
    with group:
        group.mh = device(0.0, 0.0, 10.0, 0.35, 60, "n", 1, {"out": 2.9, "bias_ok_b": 4.6}, "bias_ok_b", "out", 2.0, 2.0)
    return group


# Output device M3, its stripes widened in met1 for its current at 125 C
def output_device():
    group = Group("output_device")
    with group:
        m3 = group.m3 = device(0.0, 0.0, 50.0, 0.35, 20, "p", -1, {"v2": 2.3, "out": 4.25}, "v2", "out", 3.0, 2.5)
        for i, c in enumerate(m3.sd):
            if i % 2:
                box("met1", c - 0.2, m3.bus["out"] - 1.25, c + 0.2, m3.ctop + 0.14)
            else:
                box("met1", c - 0.2, m3.cbot - 0.14, c + 0.2, m3.sbus)
    return group


# Cm1 in a 2 x 2 array: Cm1a on out in the lower row, Cm1b on cm1b in the upper row, v1 on every top plate
# Each row's bottom plate and its part of the met5 sheet are one net, tied together through met4 islands in the
# column gap, so the sheet over Cm1b adds to Cm1b and not to Cm1a.
def cm1_array():
    group = Group("cm1")
    with group:
        width, fixed, switched, column_gap, row_gap = 96.0, 70.0, 122.5, 4.0, 3.5
        columns = (0.0, width + column_gap)
        right, upper = 2 * width + column_gap, fixed + row_gap
        group.fixed = [mim(x, 0.0, width, fixed) for x in columns]
        group.switched = [mim(x, upper, width, switched) for x in columns]
        group.gap = Tracks("x", {"column": width + column_gap / 2})

        # Split the bottom plates between the rows, 2.5 um apart
        # Magic asks 1.34 um from a MIM to unrelated met3 (capm.11), and each plate keeps 3 um from the other row.
        group.out = box("met3", -0.5, -0.5, right + 0.5, fixed + 0.5)
        group.cm1b = box("met3", -0.5, upper - 0.5, right + 0.5, upper + switched + 0.5)

        # Bridge the top plates across both gaps
        gap = group.gap["column"]
        for unit in group.fixed:
            box("met4", unit.cx - 10.0, fixed - 1.0, unit.cx + 10.0, upper + 1.0)
        bridges = [(group.fixed[0].cy - 10.0, group.fixed[0].cy + 10.0),
                   (group.switched[0].cy - 10.0, group.switched[0].cy + 10.0)]
        for y1, y2 in bridges:
            box("met4", gap - 3.0, y1, gap + 3.0, y2)

        # Tie each row's sheet to its plate in the column gap, clear of the bridges
        for (y1, y2), (bottom, top) in zip(bridges, ((0.5, fixed - 0.5), (upper + 0.5, upper + switched - 0.5))):
            for lo, hi in ((bottom, y1 - 0.5), (y2 + 0.5, top)):
                via3(gap - 1.5, lo, gap + 1.5, hi)
                via4(gap - 1.5, lo, gap + 1.5, hi)
        split = fixed + row_gap / 2
        box("met5", -0.5, -0.5, right + 0.5, split - 0.8)
        box("met5", -0.5, split + 0.8, right + 0.5, upper + switched + 0.5)
    return group


# Cm1b's switch XMS (low threshold) and its inverter XMP and XMN in one row, the keeper above in two strips of six 0.42/8 gates
# The strips join at their right ends, so the keeper's out end and cm1b end both sit at the left.
def cm1_switch():
    group = Group("cm1_switch")
    with group:
        group.rails = Tracks("y", {"vss": 11.0, "vdd": 12.4, "upper_vdd": 20.2, "cm1b": 21.3})
        rails = group.rails
        drive = {"gate": 2.3, "light_load": 4.5}
        xmp = group.xmp = device(4.0, 4.0, 1.0, 0.5, 1, "p", 1, drive, "light_load", "gate")
        xmn = group.xmn = device(9.5, 4.58, 0.42, 0.5, 1, "n", 1, drive, "light_load", "gate")
        xms = group.xms = device(15.0, 0.0, 5.0, 0.15, 6, "n", 1, {"gate": 2.3, "cm1b": 3.4}, "gate", "cm1b",
                                 tied=False)
        box("lvtn", xms.x - 0.4, xms.y - 0.4, xms.x2 + 0.4, xms.y + xms.w + 0.4)
        bus("met2", xmp.sd[1] - 0.13, xms.sd[-1] + 0.13, xms.bus["gate"], 0.8)

        # Draw the keeper's strips and join them at the right
        lower = group.lower = Mos(0.0, 15.0, 0.42, 8.0, ["vdd"] * 6, "n", -1)
        upper = group.upper = Mos(0.0, 17.42, 0.42, 8.0, ["vdd"] * 6, "n", 1)
        group.ring = ring(-1.41, lower.y - 1.51, lower.x2 + 1.41, upper.y + upper.w + 1.51, "p")
        m1v(lower.sd[6], lower.cbot - 0.14, upper.ctop + 0.14)
        for i in (2, 4):
            lower.gate(i, rails["vdd"], 0.8)
            upper.gate(i, rails["upper_vdd"], 0.8)
        upper.stripe(0, rails["cm1b"], 0.8)
        bus("met2", -2.8, lower.sd[4] + 0.13, rails["vdd"], 0.8)
        bus("met2", -2.8, upper.sd[4] + 0.13, rails["upper_vdd"], 0.8)
        group.vdd = strap(-2.5, rails["vdd"], rails["upper_vdd"])
        for y in (rails["vdd"], rails["upper_vdd"]):
            land(-2.5, y)

        # Tie the inverter's supplies and the p-tap rings to the rails
        m1v(xmp.x - 1.205, xmp.sbus, rails["vdd"] + 0.4)
        land(xmp.x - 1.205, rails["vdd"])
        m1v(xmn.x - 1.205, xmn.sbus, rails["vss"] + 0.4)
        land(xmn.x - 1.205, rails["vss"])
        for x, y in ((xms.x - 1.205, xms.y + xms.w + 1.305), (-1.205, lower.y - 1.305)):
            tie(x, y)
            m1v(x, min(y, rails["vss"]) - 0.145, max(y, rails["vss"]) + 0.145)
            land(x, rails["vss"])
        bus("met2", -2.8, xms.x - 1.205 + 0.3, rails["vss"], 0.8)
    return group


# Place the groups
pair = input_pair().place(5.0, 7.0)
mirror = stage1_mirror().place(2.0, 120.6)
tail = tail_and_sink().place(5.0, 150.0)
hold = hold_gate().place(80.0, 161.0)
gain = gain_stage().place(117.0, 4.0)
load = dfc_load().place(124.0, 75.0)
held = precharge().place(118.0, 43.4)
cm2 = capacitor("cm2", 78.0, 128.0).place(112.0, 60.0)
c41 = capacitor("c41", 44.0, 44.0).place(144.0, 2.0)
ff = feedforward().place(199.41, 19.175)
mh = out_hold().place(ff.x, 62.0).mh
m3 = output_device().place(204.0, 135.0).m3
cm1 = cm1_array().place(192.0, 2.0)
switch = cm1_switch().place(228.0, 134.0)
m13, m24, m16, m17 = tail.m13, tail.m24, hold.m16, hold.m17
m21, mf = ff.m21, ff.rows

# Tracks of the routes between the groups
# The left strip holds the vdd riser and the quiet rail's riser, and the port buses start at its edge.
X = {"vdd": -3.75, "quiet": -2.0, "edge": 0.6, "inp": 1.2, "inn": 2.4, "sink": 50.7, "tail": 102.5, "bias_ok_b": 105.5,
     "bias_ok": 107.0, "v1": 110.5, "nm": 111.7, "d4": 114.0, "m26": 146.6, "g42": 154.0, "v2": 165.0, "m21": 180.0,
     "pad": 181.0, "feed": 187.0, "pin": 189.0, "return": 194.5, "out": cm1.gap["column"],
     "v1_mf": cm1.gap["column"] + 4.0, "light_load": switch.x - 4.5, "switch_vss": 193.0}
Y = {"m21": -3.0, "vss": -2.0, "return": -1.0, "vdd_low": -1.0, "quiet": 66.0, "vdd": 194.5, "edge": cm1.cm1b.y2, "m3_vdd": 190.0}

# Run the pair's and the mirror's buses from the left edge to their straps
for group in (pair, mirror):
    for net in group.low:
        bus("met2", X["edge"], X["nm"] + 0.6, group.low[net], 0.8)
        bus("met2", X["edge"], X["nm"] + 0.6, group.high[net], 0.8)
for net in ("inp", "inn", "v1", "nm"):
    strap(X[net], pair.low[net], pair.high[net])
    land(X[net], pair.low[net])
    land(X[net], pair.high[net])
for net in ("v1", "nm"):
    strap(X[net], pair.high[net], mirror.high[net])
    land(X[net], mirror.low[net])
    land(X[net], mirror.high[net])

# Run the tail's and the sink's buses
bus("met2", m13.x - 1.4, X["tail"] + 0.5, m13.bus["ns"], 0.8)
bus("met2", X["edge"], m13.x2 + 1.4, m13.bus["pbias"], 0.8)
bus("met2", X["edge"], X["v2"] + 0.3, m24.bus["v2"], 0.8)
bus("met2", X["edge"], m24.x2 + 1.4, m24.bus["nbias"], 0.8)

# Drop nm onto the mirror's gate drop at stripe 10
# That drop lies between the two devices, so nm gains only a short met1 riser and no new via.
m1v(mirror.upper.sd[10], mirror.high["nm"], m16.sbus)

# Take v1 from the hold gate to the pair's strap
bus("met2", m16.sd[1] - 0.13, X["v1"] + 0.3, m16.bus["v1"], 0.8)
strap(X["v1"], mirror.high["v1"], m16.bus["v1"])
land(X["v1"], m16.bus["v1"])

# Tie the hold gate's p-tap ring to M24's source bus and its n-tap ring to the top vdd band
box("met1", m24.x2 + 1.4, m24.sbus - 0.7, m16.x - 1.0, m24.sbus + 0.7)
m1v(hold.ptap.cx, m24.sbus, hold.ptap.cy)
m1v(hold.ntap.cx, hold.ntap.cy, Y["vdd"])
stack(hold.ntap.cx, Y["vdd"], "met3", 0.6)

# Run bias_ok_b and bias_ok from the left edge over the hold gate
bus("met2", X["edge"], X["bias_ok_b"] + 0.5, m16.bus["bias_ok_b"], 0.8)
bus("met2", X["edge"], X["bias_ok"] + 0.5, m16.bus["bias_ok"], 0.8)

# Bring the tail current to the pair's source bus in met3
box("met1", pair.source.x2, pair.source.y1, X["tail"] + 0.5, pair.source.y2)
stack(X["tail"], pair.source.cy)
box("met3", X["tail"] - 0.5, pair.source.cy - 0.4, X["tail"] + 0.5, m13.bus["ns"] + 0.4)
via2(X["tail"] - 0.5, m13.bus["ns"] - 0.4, X["tail"] + 0.5, m13.bus["ns"] + 0.4)

# Feed the stage-2 sources from vdd and run v2 and d4 to their spines
for m in gain.sources:
    m1v(m.x - 0.5, Y["vdd_low"] - 0.4, m.sbus, 0.6)
    land(m.x - 0.5, Y["vdd_low"])
bus("met2", X["vdd"] - 0.5, gain.m27.x, Y["vdd_low"], 0.8)
bus("met2", gain.m23.x, X["v2"] + 0.3, gain.m23.bus["v2"], 0.8)
bus("met2", X["d4"] - 0.4, gain.m41.x2 + 1.0, gain.m41.bus["d4"], 0.8)

# Drive XM26 from the bias_ok_b riser and tie its p-tap ring down to the vss rail
m26 = gain.m26
bus("met2", X["m26"] - 0.3, m26.sd[2] + 0.13, m26.bus["bias_ok_b"], 0.8)
m1v(gain.ptap.cx, Y["vss"] - 0.4, gain.ptap.cy)
stack(gain.ptap.cx, Y["vss"], "met3", 0.6)

# Join d4 on its riser to M41, M42 and R41, and g42 to R41's far end
m42, r41 = load.m42, load.r41
bus("met2", X["d4"] - 0.4, m42.x2 + 1.0, m42.bus["d4"], 0.8)
bus("met2", m42.x - 1.0, X["g42"] + 0.5, m42.bus["g42"], 0.8)
m1v(X["d4"], gain.m41.bus["d4"] - 0.4, cm2.unit.y2 + 3.5, 0.4)
for y in (gain.m41.bus["d4"], m42.bus["d4"]):
    land(X["d4"], y, 0.4)
box("met1", X["d4"], r41[0].cy - 0.4, r41[0].cx, r41[0].cy + 0.4)
m1v(r41[1].cx, m42.bus["g42"] - 0.4, r41[1].cy, 0.29)
land(r41[1].cx, m42.bus["g42"], 0.29)

# Return M42 on the quiet met2 line
m1v(m42.x - 1.0, Y["quiet"] - 0.4, m42.sbus, 0.6)
land(m42.x - 1.0, Y["quiet"])
bus("met2", X["quiet"] - 0.5, m42.x - 0.7, Y["quiet"], 0.8)

# Join the precharge row to v1, d4, g42 and the quiet return
m45, m43, m44 = held.m45, held.m43, held.m44
bus("met2", X["v1"] - 0.3, held.v1.x2, m45.sbus, 0.8)
land(X["v1"], m45.sbus)
bus("met2", X["d4"] - 0.2, m45.sd[1] + 0.13, m45.bus["d4"], 0.8)
land(X["d4"], m45.bus["d4"], 0.4)
bus("met2", m43.sd[1] - 0.13, X["g42"] + 0.5, m43.bus["g42"], 0.8)
for tap_tie in held.ptaps:
    m1v(tap_tie.cx, tap_tie.cy, Y["quiet"])
    land(tap_tie.cx, Y["quiet"])

# Join M44's n-well to the stage-2 well
well_top = gain.m22.y + gain.m22.w + 1.69
box("nwell", m44.x - 1.59, well_top, m44.x2 + 1.59, m44.y - 1.69)
box("nwell", m44.x2 + 1.59, well_top, gain.m27.x, gain.m27.y + gain.m27.w + 1.69)

# Bring bias_ok_b and bias_ok down beside the mirror in met3, and bias_ok_b on to XM26
for net in ("bias_ok_b", "bias_ok"):
    x = X[net]
    via2(x - 0.5, m16.bus[net] - 0.4, x + 0.5, m16.bus[net] + 0.4)
    box("met3", x - 0.5, m45.bus[net] - 0.4, x + 0.5, m16.bus[net] + 0.4)
    via2(x - 0.5, m45.bus[net] - 0.4, x + 0.5, m45.bus[net] + 0.4)
bus("met2", X["bias_ok_b"] - 0.5, X["m26"] + 0.3, m45.bus["bias_ok_b"], 0.8)
bus("met2", X["bias_ok"] - 0.5, m44.sd[0] + 0.13, m45.bus["bias_ok"], 0.8)
m1v(X["m26"], m26.bus["bias_ok_b"] - 0.4, m45.bus["bias_ok_b"] + 0.4)
land(X["m26"], m26.bus["bias_ok_b"])
land(X["m26"], m45.bus["bias_ok_b"])

# Reach Cm2's bottom plate from the d4 riser above its capm
# Keep Cm2's capm 1.5 um short of Cm1's met3, because Magic asks 1.34 um from a MIM to unrelated met3 (capm.11).
stack(X["d4"], cm2.unit.y2 + 3.0, "met3", 1.0, 1.0)
box("met3", X["d4"] - 0.5, cm2.unit.y2 - 3.0, X["d4"] + 0.5, cm2.unit.y2 + 3.5)

# Tap C41's bottom plate onto the quiet rail and reach its top plate from g42's riser
box("met3", c41.unit.x1, c41.unit.y1 - 2.0, c41.unit.x1 + 2.0, c41.unit.y1)
m1v(X["g42"], c41.unit.y2 + 5.0, m42.bus["g42"], 0.6)
land(X["g42"], m42.bus["g42"])
stack(X["g42"], c41.unit.y2 + 5.0, "met4")
box("met4", X["g42"] - 0.5, c41.unit.y2 - 0.5, X["g42"] + 0.5, c41.unit.y2 + 5.4)

# Join v2 on a met1 spine and reach Cm2's top plate from below
m1v(X["v2"], gain.m23.bus["v2"] - 0.4, m24.bus["v2"] + 0.4, 0.6)
land(X["v2"], gain.m23.bus["v2"])
land(X["v2"], m24.bus["v2"])
stack(X["v2"], cm2.unit.y1 - 8.0, "met4")
box("met4", X["v2"] - 0.5, cm2.unit.y1 - 8.4, X["v2"] + 0.5, cm2.unit.y1 + 0.5)

# Run Mf's buses to the out riser and the v1 riser, and its sources to the return strip
for m in mf:
    if m in ff.returns:
        box("met1", X["return"] - 2.5, m.sbus - 1.0, m.x, m.sbus + 1.0)
    bus("met2", mf[0].x - 1.41, X["out"] + 1.0, m.bus["out"], 0.8)
    bus("met2", mf[0].x - 1.41, X["v1_mf"] + 0.5, m.bus["v1"], 0.8)
    land(X["out"], m.bus["out"], 2.0)
    via1(X["v1_mf"] - 0.5, m.bus["v1"] - 0.4, X["v1_mf"] + 0.5, m.bus["v1"] + 0.4)
box("met2", X["v1_mf"] - 0.5, mf[0].bus["v1"] - 0.4, X["v1_mf"] + 0.5, mf[-1].bus["v1"] + 0.4)
bus("met2", gain.m22.x - 1.0, m21.x2, m21.bus["n22"], 0.8)

# Return XMH on Mf's strip and take its drain to the out riser
box("met1", X["return"] - 2.5, mh.sbus - 1.0, mh.x, mh.sbus + 1.0)
bus("met2", mh.sd[1] - 0.13, X["out"] + 1.0, mh.bus["out"], 2.0)
land(X["out"], mh.bus["out"], 2.0, 1.6)

# Run bias_ok_b to XMH's gate under Cm2 from the met3 drop beside the mirror
via2(X["bias_ok_b"] - 0.5, mh.bus["bias_ok_b"] - 0.4, X["bias_ok_b"] + 0.5, mh.bus["bias_ok_b"] + 0.4)
bus("met2", X["bias_ok_b"] - 0.5, mh.sd[-1] + 0.13, mh.bus["bias_ok_b"], 0.8)

# Give M3 its own vdd riser to the pin
# Put v2's bus next to M3, because out is strapped in met1 and the gate drops must not cross it.
bus("met2", X["v2"] - 0.3, m3.x2, m3.bus["v2"], 0.8)
land(X["v2"], m3.bus["v2"])
riser_top = Y["vdd"] + 2.0
box("met1", m3.x - 1.41, m3.sbus, m3.x2 + 1.41, riser_top)
via1(m3.x - 1.41, m3.sbus, m3.x2 + 1.41, riser_top)
box("met1", X["pin"] - 1.0, Y["vdd"] - 2.0, m3.x, riser_top)
via1(X["pin"] - 1.0, Y["vdd"] - 2.0, m3.x - 2.0, riser_top)
via2(X["pin"] - 1.0, Y["vdd"] - 2.0, X["pin"] + 1.0, riser_top)

# Take M3's drain to the out riser on a 2.5 um met2 bus strapped in met1
bus("met1", m3.x + 0.5, X["out"] + 1.7, m3.bus["out"], 2.5)
bus("met2", m3.x + 0.5, X["out"] + 1.7, m3.bus["out"], 2.5)
via1(m3.x2 + 1.0, m3.bus["out"] - 1.25, X["out"] + 1.7, m3.bus["out"] + 1.25)

# Join the out riser to Cm1's bottom plate in the gap between the units
box("met1", X["out"] - 1.7, mf[0].bus["out"] - 0.4, X["out"] + 1.7, m3.bus["out"])
out_pin = cm1.fixed[0].y2 - 6.0
stack(X["out"], out_pin, "met3", 2.0, 1.0)

# Join the switch's sources and the keeper's out end to M3's drain bus
xms, keeper = switch.xms, switch.lower
box("met1", xms.x - 0.81, m3.bus["out"], xms.x2 + 0.81, xms.sbus)
m1v(keeper.sd[0], m3.bus["out"], keeper.ctop + 0.14)

# Join the switch's drains and the keeper's cm1b end to Cm1b's bottom plate in the column gap
cm1b_pin = (xms.bus["cm1b"] + switch.rails["cm1b"]) / 2
bus("met2", xms.sd[1] - 0.13, X["out"] + 0.3, xms.bus["cm1b"], 0.8)
bus("met2", switch.upper.sd[0] - 0.13, X["out"] + 0.3, switch.rails["cm1b"], 0.8)
strap(X["out"], xms.bus["cm1b"], switch.rails["cm1b"])
for y in (xms.bus["cm1b"], switch.rails["cm1b"]):
    land(X["out"], y)
stack(X["out"], cm1b_pin, "met3", 2.0, 1.0)

# Feed the switch's vdd from M3's riser, its vss from the top of Mf's return strip, and light_load from the top edge
bus("met2", m3.x2 + 1.0, switch.vdd.cx + 0.3, Y["m3_vdd"], 0.8)
m1v(switch.vdd.cx, switch.rails["upper_vdd"], Y["m3_vdd"] + 0.4, 0.6)
land(switch.vdd.cx, Y["m3_vdd"])
m1v(X["switch_vss"], mh.sbus, switch.rails["vss"] + 0.4, 0.6)
land(X["switch_vss"], switch.rails["vss"])
bus("met2", X["switch_vss"] - 0.3, switch.x - 2.5, switch.rails["vss"], 0.8)
light_load = switch.xmn.bus["light_load"]
bus("met2", X["light_load"] - 0.3, switch.xmn.sd[0] + 0.13, light_load, 0.8)
m1v(X["light_load"], light_load - 0.4, Y["edge"])
land(X["light_load"], light_load)

# Bring v1 from the pair to Mf's gates and the top plate
v1_feed = mf[-1].bus["v1"]
stack(X["v1"], v1_feed)
box("met3", X["v1"] - 0.5, v1_feed - 0.5, X["feed"] + 1.0, v1_feed + 0.5)
bus("met2", X["feed"] - 1.0, mf[0].x, v1_feed, 0.8)
via2(X["feed"] - 0.5, v1_feed - 0.4, X["feed"] + 0.5, v1_feed + 0.4)
via3(X["feed"] - 0.5, v1_feed - 0.5, X["feed"] + 0.5, v1_feed + 0.5)
box("met4", X["feed"] - 0.5, v1_feed - 0.5, cm1.fixed[0].x1 + 1.0, v1_feed + 0.5)

# Return Mf and MH to the vss pin alone, the mirror, M21 and the rest meeting on the quiet rail
box("met1", X["return"] - 2.5, Y["vss"], X["return"] + 2.5, mh.sbus + 1.0)
stack(X["return"], Y["return"], "met3", 5.0, 2.0)
box("met3", X["pad"], Y["vss"] - 2.0, X["return"] + 2.5, 0.0)
box("met3", X["quiet"] - 0.5, Y["vss"] - 2.0, X["pad"], 0.0)
box("met3", X["quiet"] - 0.5, Y["vss"] - 2.0, X["quiet"] + 2.5, mirror.source.cy + 0.5)
m1v(m21.x + 6.0, Y["m21"] - 0.4, m21.sbus, 0.6)
land(m21.x + 6.0, Y["m21"])
bus("met2", X["m21"] - 0.5, m21.x + 6.3, Y["m21"], 0.8)
via2(X["m21"] - 0.5, Y["m21"] - 0.4, X["m21"] + 0.5, Y["m21"] + 0.4)
box("met1", X["quiet"] - 0.5, mirror.source.y1, mirror.source.x1, mirror.source.y2)
stack(X["quiet"], mirror.source.cy)
via2(X["quiet"] - 0.5, Y["quiet"] - 0.4, X["quiet"] + 0.5, Y["quiet"] + 0.4)

# Return M24 and M13 to the pins on met4 of their own
# The bias block's reference will join the pins here, so the sources of M24 and M13 must stay within 0.3 mV of them.
# M24's riser is centred on the pair to load both of its sides alike.
riser = (X["sink"] - 10.0, X["sink"] + 10.0)
for x1, x2, y, h in ((*riser, m24.sbus, 1.4), (m13.x - 1.0, m13.x2 + 1.0, m13.sbus, 0.7)):
    via1(x1, y - h, x2, y + h)
    via2(x1, y - h, x2, y + h)
    via3(x1, y - h, x2, y + h)
box("met4", riser[0], Y["vss"] - 2.0, riser[1], m24.sbus + 1.4)
box("met4", riser[0], Y["vss"] - 5.0, X["pin"] - 1.0, 1.7)
via3(X["pin"] - 5.0, Y["vss"] - 2.0, X["pin"] - 1.0, 0.0)
box("met4", m13.x - 1.4, m13.sbus - 0.7, m13.x2 + 1.4, Y["edge"])
box("met4", m13.x - 1.4, Y["edge"] - 10.0, X["pin"] - 1.0, Y["edge"])
via3(X["pin"] - 5.0, Y["vdd"] - 1.5, X["pin"] - 1.4, Y["vdd"] + 1.5)

# Feed the rest of vdd through the left riser
box("met3", X["vdd"] - 0.75, Y["vdd_low"] - 0.5, X["vdd"] + 0.75, Y["vdd"] + 1.5)
box("met3", X["vdd"] - 0.75, Y["vdd"] - 1.5, X["pin"] + 1.0, Y["vdd"] + 1.5)
via2(X["vdd"] - 0.5, Y["vdd_low"] - 0.4, X["vdd"] + 0.5, Y["vdd_low"] + 0.4)
box("met2", X["vdd"] - 0.5, pair.feeds["lower"] - 0.4, pair.ring.x1 + 0.41, pair.feeds["lower"] + 0.4)
via1(pair.tie.cx - 0.13, pair.feeds["lower"] - 0.4, pair.tie.cx + 0.13, pair.feeds["lower"] + 0.4)
via2(X["vdd"] - 0.5, pair.feeds["lower"] - 0.4, X["vdd"] + 0.5, pair.feeds["lower"] + 0.4)

# Stitch the pair's and the mirror's tap rings to metal at least every 10 um
# The pair's met2 is broken around M42's return at the quiet line, so each half reaches the vdd riser on its own met2.
# The mirror's met2 joins the mirror's source bus.
contacts = 0
with pair:
    quiet = Y["quiet"] - pair.y
    contacts += stitch_ring(pair.ring, pair.columns, ((quiet - 0.7, quiet + 0.7),))
with mirror:
    contacts += stitch_ring(mirror.ring)
    via1(-1.41, 9.7, -1.0, 11.3)
upper = pair.feeds["upper"]
box("met2", X["vdd"] - 0.5, upper - 0.4, pair.ring.x1 + 0.41, upper + 0.4)
via2(X["vdd"] - 0.5, upper - 0.4, X["vdd"] + 0.5, upper + 0.4)
print(f"stitched the pair's and the mirror's tap rings with {contacts} contacts")

# Label the ports
for name, net, x, y in (("met3", "vdd", X["pin"], Y["vdd"]), ("met3", "vss", X["pin"], Y["vss"]),
                        ("met1", "inp", X["inp"], 50.0), ("met1", "inn", X["inn"], 50.0),
                        ("met3", "out", X["out"], out_pin), ("met2", "pbias", 1.0, m13.bus["pbias"]),
                        ("met2", "nbias", 1.0, m24.bus["nbias"]), ("met2", "bias_ok", 1.0, m16.bus["bias_ok"]),
                        ("met2", "bias_ok_b", 1.0, m16.bus["bias_ok_b"]),
                        ("met1", "light_load", X["light_load"], Y["edge"] - 0.5), ("met3", "cm1b", X["out"], cm1b_pin)):
    label(name, net, x, y)

# Write the GDS
draw.write("build/gds/core.gds")
