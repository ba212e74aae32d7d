import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("plumbvref_core")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_LABEL = layout.layer(8, 25)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_LABEL = layout.layer(10, 25)
PSD = layout.layer(14, 0)
SALBLOCK = layout.layer(28, 0)
NWELL = layout.layer(31, 0)
EXTBLOCK = layout.layer(111, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def vertical(layer, x, y1, y2, width):
    box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(layer, y, x1, x2, width):
    box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def via(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.DText(text, x, y))


def place(device, parameters, x, y, angle=0):
    cell = layout.create_cell(device, "SG13_dev", parameters)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))


# BUSES
# Vertical Metal1 to the left of the arrays, one net each. Every horizontal run is Metal2 and lands on its
# bus through a via, so the two never touch by accident.
BUS = {"VSS": -1.0, "QB": -1.8, "VA": -2.6, "VREF": -3.4, "VB": -4.2}
reach = {net: [] for net in BUS}


def to_bus(net, y, x_far):
    horizontal(METAL2, y, BUS[net] - 0.15, x_far + 0.15, 0.3)
    via(BUS[net], y)
    reach[net].append(y)


# RESISTOR ARRAY
# One row of 67 rppd strips: D is a dummy, 0 to 3 are units of R0 to R3. With the middle dummy every
# resistor has its centroid exactly on the centre strip, R0 and R1 despite their odd counts. The pattern
# also gives the four resistors nearly the same mean squared distance from the centre (355 to 358
# pitches squared), so a bow across the array moves them alike.
ORDER = "D23322131031223312233212332231312D20313223321233221332203113122332D"
PITCH = 1.0
LENGTH = 194.0
# R0 and R1 have odd counts, so each has one end at the bottom. R0 puts QB there rather than VB, because VB
# is an amplifier input and the long bus would load it.
CHAINS = {"0": ("QB", "VB", "bottom"), "1": ("VREF", "VSS", "top"),
          "2": ("VA", "VREF", "top"), "3": ("VB", "VREF", "top")}
BOTTOM_TRACKS = {"0": 0, "1": 1, "2": 2, "3": 3, "QB": 4, "VSS": 5}
TOP_TRACKS = {"0": 0, "1": 1, "2": 2, "3": 3, "VA": 4, "VB": 5, "VREF": 6}


def track_y(side, key):
    if side == "bottom":
        return -1.2 - 0.6 * BOTTOM_TRACKS[key]
    return LENGTH + 1.2 + 0.6 * TOP_TRACKS[key]


def stub(position, side, key):
    x = position * PITCH + 0.25
    y = track_y(side, key)
    vertical(METAL1, x, -0.28 if side == "bottom" else LENGTH + 0.28, y, 0.29)
    via(x, y)
    return x


# The PCell keeps R at its default when l is set from a script, so it is given here (260 ohm/sq and the heads).
for position in range(len(ORDER)):
    place("rppd", {"w": "0.5u", "l": "194u", "b": "0", "R": "99.82k"}, position * PITCH, 0)

# Strips closer than their implants and blocks would leave slivers, so one shape covers the whole row.
last_strip = (len(ORDER) - 1) * PITCH
box(PSD, -0.18, -0.61, last_strip + 0.68, LENGTH + 0.61)
box(EXTBLOCK, -0.2, -0.61, last_strip + 0.7, LENGTH + 0.61)
box(SALBLOCK, -0.2, 0, last_strip + 0.7, LENGTH)

terminals = {}
for name, (first, last, side) in CHAINS.items():
    positions = [index for index, kind in enumerate(ORDER) if kind == name]
    other = "top" if side == "bottom" else "bottom"
    terminals.setdefault((side, first), []).append(stub(positions[0], side, first))
    for link, (this, following) in enumerate(zip(positions, positions[1:])):
        link_side = other if link % 2 == 0 else side
        x1 = stub(this, link_side, name)
        x2 = stub(following, link_side, name)
        horizontal(METAL2, track_y(link_side, name), x1 - 0.15, x2 + 0.15, 0.3)
    end_side = side if len(positions) % 2 == 0 else other
    terminals.setdefault((end_side, last), []).append(stub(positions[-1], end_side, last))

# Dummies are shorted by Metal1 over their own bodies and tied to VSS.
for position, kind in enumerate(ORDER):
    if kind == "D":
        box(METAL1, position * PITCH + 0.02, -0.43, position * PITCH + 0.48, LENGTH + 0.43)
        terminals.setdefault(("bottom", "VSS"), []).append(stub(position, "bottom", "VSS"))

for (side, net), xs in terminals.items():
    to_bus(net, track_y(side, net), max(xs))

# NPN ARRAY
# npn13G2 Nx = 10 at the pitch where neighbours share their substrate ring exactly. Q1 is the centre.
NPN_X, NPN_Y = 22.45, 6.21
npn_x = 3.15
npn_y = LENGTH + 8.4
for row in range(3):
    y = npn_y + row * NPN_Y
    for column in range(3):
        x = npn_x + column * NPN_X
        place("npn13G2", {"Nx": 10}, x, y)

        # diode connection
        box(METAL1, x - 1.9, y - 1.26, x - 0.9, y - 1.02)
        box(METAL1, x - 1.9, y + 1.02, x - 0.8, y + 1.46)
        if (row, column) == (1, 1):
            box(METAL1, x - 1.9, y - 2.4, x - 1.4, y + 1.46)
            via(x - 1.65, y - 2.2)
        else:
            box(METAL1, x - 1.9, y - 1.26, x - 1.4, y + 2.4)
            via(x - 1.65, y + 2.2)

        # emitter to the ring on its right
        box(METAL2, x + 17.5, y - 0.785, x + 19.75, y + 0.77)
        for dy in (-0.45, 0.0, 0.45):
            box(VIA1, x + 19.455, y + dy - 0.095, x + 19.645, y + dy + 0.095)

    to_bus("QB", y + 2.2, npn_x + 2 * NPN_X - 1.65)
    if row == 1:
        to_bus("VA", y - 2.2, npn_x + NPN_X - 1.65)

# Substrate contacts on the shared rings, which the PCell leaves bare. The horizontal lines run on to the VSS bus.
ring_x = [npn_x - 2.9 + column * NPN_X for column in range(4)]
ring_y = [npn_y - 2.88 + row * NPN_Y for row in range(4)]
for x in ring_x:
    vertical(METAL1, x, ring_y[0] - 0.2, ring_y[-1] + 0.2, 0.4)
    for y1 in ring_y[:-1]:
        for step in range(7):
            y = y1 + 0.6 + 0.8 * step
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
for y in ring_y:
    horizontal(METAL1, y, BUS["VSS"] - 0.2, ring_x[-1] + 0.2, 0.4)
    for x1 in ring_x[:-1]:
        for step in range(27):
            x = x1 + 0.6 + 0.8 * step
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
reach["VSS"].append(ring_y[-1])

# PMOS MIRROR
# MB and MO side by side in the middle, four MA units on each side and a dummy at each end, all with the
# source on the left so that every unit carries its current the same way.
MIRROR = [("dummy", 3)] + [("VA", 3)] * 4 + [("VB", 12), ("VREF", 12)] + [("VA", 3)] * 4 + [("dummy", 3)]
GAP = 0.6
mirror_y = npn_y + 2 * NPN_Y + 3.78 + 3.4
DRAIN_TRACKS = {"PG": 5.0, "VA": 5.6, "VB": 6.2, "VREF": 6.8}

x = 0.6
gates = []
drains = {"VA": [], "VB": [], "VREF": []}
for net, length in MIRROR:
    width = length + 0.68
    place("pmos", {"w": "4u", "l": f"{length}u", "ng": "1"}, x, mirror_y)
    centre = x + width / 2
    drain = x + length + 0.53
    vertical(METAL1, x + 0.15, mirror_y - 1.5, mirror_y + 0.2, 0.29)
    if net == "dummy":
        # gate and drain to VDD
        box(POLY, centre - 0.15, mirror_y - 0.5, centre + 0.15, mirror_y)
        box(CONT, centre - 0.08, mirror_y - 0.43, centre + 0.08, mirror_y - 0.27)
        vertical(METAL1, centre, mirror_y - 1.5, mirror_y - 0.22, 0.29)
        vertical(METAL1, drain, mirror_y - 1.5, mirror_y + 0.2, 0.29)
    else:
        # The PCell draws no gate contact, so a pad is added 0.27 um clear of Activ.
        box(POLY, centre - 0.15, mirror_y + 4.0, centre + 0.15, mirror_y + 4.5)
        box(CONT, centre - 0.08, mirror_y + 4.27, centre + 0.08, mirror_y + 4.43)
        vertical(METAL1, centre, mirror_y + 4.22, mirror_y + DRAIN_TRACKS["PG"], 0.29)
        via(centre, mirror_y + DRAIN_TRACKS["PG"])
        gates.append(centre)
        vertical(METAL1, drain, mirror_y + 3.8, mirror_y + DRAIN_TRACKS[net], 0.29)
        via(drain, mirror_y + DRAIN_TRACKS[net])
        drains[net].append(drain)
    x += width + GAP
mirror_right = x - GAP

horizontal(METAL2, mirror_y + DRAIN_TRACKS["PG"], min(gates) - 0.15, max(gates) + 0.15, 0.3)
for net, xs in drains.items():
    to_bus(net, mirror_y + DRAIN_TRACKS[net], max(xs))

# One NWell for the row, with an ntap1 strip 1 um wide along its bottom as the VDD rail.
tap_length = mirror_right - 0.6
place("ntap1", {"w": "1u", "l": f"{tap_length:.2f}u"}, mirror_right, mirror_y - 2.0, 90)
box(NWELL, 0.1, mirror_y - 2.4, mirror_right + 0.5, mirror_y + 5.0)
box(PSD, 0.42, mirror_y - 0.3, mirror_right + 0.18, mirror_y + 4.3)

# BUS LINES
for net, ys in reach.items():
    vertical(METAL1, BUS[net], min(ys) - 0.15, max(ys) + 0.15, 0.4)

# PORTS
label(METAL1_LABEL, "VDD", 2.0, mirror_y - 1.5)
label(METAL2_LABEL, "PG", min(gates), mirror_y + DRAIN_TRACKS["PG"])
for net in ("VSS", "VA", "VB", "VREF"):
    label(METAL1_LABEL, net, BUS[net], max(reach[net]))

# The path comes from the command line (klayout -zz -rd gds=PATH), and KLAYOUT_PATH must reach the kit's PCells.
layout.write(gds)
