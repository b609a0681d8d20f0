# Test-mode switches layout
import draw
from draw import Group, box, bus, device, label, land, m1v, stack, strap, tie

draw.start("testmode")

# Tracks and rails, in um above the bottom of the device rows
Y = {"vss": -1.8, "bias_en": 15.1, "pd": 16.2, "pd_b": 16.2, "bias_en_b": 17.3, "copy": 22.3, "gate": 23.4,
     "vdd": 23.4}


# Mode inverters, each NMOS below its PMOS and both gates turned to the tracks between them
def inverters():
    group = Group("inverters")
    with group:
        upper = Y["vdd"] - 3.8
        pitch = 5.3
        group.columns = []
        for k, (gate, drain) in enumerate((("pd", "pd_b"), ("bias_en", "bias_en_b"))):
            low = {net: Y[net] - 1.0 for net in (gate, drain)}
            high = {net: upper - Y[net] for net in (gate, drain)}
            n = device(k * pitch, 0.0, 1.0, 0.5, 1, "n", 1, low, gate, drain)
            p = device(k * pitch, upper, 2.0, 0.5, 1, "p", -1, high, gate, drain)
            group.columns.append((n, p))

        # Merge the two n-wells, which would otherwise sit closer than the well spacing
        box("nwell", -1.59, upper - 1.69, pitch + p.x2 - p.x + 1.59, upper + 3.69)
    return group


# Transmission gate XM6 and XM7, copy on the drains and ibias_tp on one source bus
def transmission_gate():
    group = Group("transmission_gate")
    with group:
        low = {"copy": Y["copy"] - 10.0, "bias_en": Y["bias_en"] - 10.0}
        high = {"copy": Y["copy"] - 20.0, "bias_en_b": Y["gate"] - 20.0}
        m6 = group.m6 = device(0.0, 0.0, 10.0, 0.35, 1, "n", 1, low, "bias_en", "copy", tied=False)
        m7 = group.m7 = device(5.35, 0.0, 20.0, 0.35, 1, "p", 1, high, "bias_en_b", "copy", tied=False)
        group.source = bus("met1", m6.x - 0.81, m7.x2 + 0.81, m6.sbus, 1.4)
        group.ptap = tie(m6.x - 1.205, m6.y - 1.305)
        group.ntap = tie(m7.x2 + 1.205, m7.y - 1.305)
    return group


# Master current copy XM5, drawn as the bias block's M4
def current_copy():
    group = Group("current_copy")
    with group:
        group.m5 = device(0.0, 0.0, 20.0, 1.0, 1, "p", 1, {"copy": Y["copy"] - 20.0, "pbias": Y["gate"] - 20.0},
                          "pbias", "copy")
    return group


# Place the groups
inv = inverters().place(2.3, 0.0)
tg = transmission_gate().place(12.6, 0.0)
master = current_copy().place(22.8, 0.0)
(m1, m2), (m3, m4) = inv.columns
m6, m7, m5 = tg.m6, tg.m7, master.m5

# Edges and riser columns
left, right = 0.0, m5.x2 + 1.59
bottom, top = Y["vss"] - 1.0, Y["vdd"] + 1.0
X = {"pd": 0.25, "pd_b": (m2.x2 + m4.x) / 2, "bias_en_b": (m6.x2 + m7.x) / 2, "ibias_tp": (m6.x2 + m7.x) / 2,
     "vdd": m5.x2 + 1.0}

# Bring pd in at the top-left corner and take pd_b out at the top edge
bus("met2", left, m1.sd[0] + 0.13, Y["pd"], 0.8)
m1v(X["pd"], Y["pd"] - 0.4, top, 0.5)
land(X["pd"], Y["pd"], 0.5)
bus("met2", m1.sd[1] - 0.13, X["pd_b"] + 0.2, Y["pd_b"], 0.8)
m1v(X["pd_b"], Y["pd_b"] - 0.4, top, 0.4)
land(X["pd_b"], Y["pd_b"], 0.4)

# Run bias_en from the left edge to XM3, XM4 and XM6
bus("met2", left, m6.sd[0] + 0.13, Y["bias_en"], 0.8)

# Lift bias_en_b between XM6 and XM7 to XM7's gate
bus("met2", m3.sd[1] - 0.13, X["bias_en_b"] + 0.3, Y["bias_en_b"], 0.8)
strap(X["bias_en_b"], Y["bias_en_b"], Y["gate"])
land(X["bias_en_b"], Y["bias_en_b"])
land(X["bias_en_b"], Y["gate"])
bus("met2", X["bias_en_b"] - 0.3, m7.sd[0] + 0.13, Y["gate"], 0.8)

# Join the copy drains
bus("met2", m6.sd[1] - 0.13, m5.sd[1] + 0.13, Y["copy"], 0.8)

# Take pbias up to the top edge
m1v(m5.sd[0], Y["gate"], top, 0.4)

# Take ibias_tp down to the bottom edge under the vss rail
land(X["ibias_tp"], m6.sbus, 0.8)
box("met2", X["ibias_tp"] - 0.4, bottom, X["ibias_tp"] + 0.4, m6.sbus)

# Tie XM6's p-tap ring to XM3's source and XM7's n-tap ring to XM5's source
box("met1", m3.x2 + 1.41, tg.ptap.y1, tg.ptap.x2, tg.ptap.y2)
box("met1", tg.ntap.x1, tg.ntap.y1, m5.x - 1.41, tg.ntap.y2)

# Merge the n-wells of XM7 and XM5
box("nwell", m7.x - 1.59, m7.y - 1.69, m5.x2 + 1.59, m7.y + m7.w + 1.69)

# Draw the supply rails and drop onto the sources
box("met3", left, Y["vss"] - 1.0, right, Y["vss"] + 1.0)
box("met3", left, Y["vdd"] - 1.0, right, Y["vdd"] + 1.0)
for m in (m1, m3):
    stack((m.x + m.x2) / 2, Y["vss"])
for m in (m2, m4):
    stack((m.x + m.x2) / 2, Y["vdd"])
box("met1", m5.x2 + 0.6, m5.sbus - 0.7, m5.x2 + 1.41, Y["vdd"] + 0.4)
stack(X["vdd"], Y["vdd"], "met3", 0.8)

# Label the ports
for layer, net, x, y in (("met3", "vdd", right - 1.0, Y["vdd"]), ("met3", "vss", right - 1.0, Y["vss"]),
                         ("met1", "pd", X["pd"], top - 0.2), ("met2", "bias_en", left + 0.2, Y["bias_en"]),
                         ("met1", "pd_b", X["pd_b"], top - 0.2), ("met2", "ibias_tp", X["ibias_tp"], bottom + 0.2),
                         ("met1", "pbias", m5.sd[0], top - 0.2)):
    label(layer, net, x, y)

# Write the GDS
draw.write("build/gds/testmode.gds")
