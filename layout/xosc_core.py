import os
import sys

import klayout.db as db

KIT = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# SIZES
DEVICES = {  # name: PCell, w, l, gates
    "M1": ("nmos", "72u", "0.3u", 24),
    "M8": ("nmos", "0.36u", "0.3u", 1),
    "M3A": ("pmos", "0.3u", "20u", 1),
    "M3B": ("pmos", "0.3u", "20u", 1),
    "M10": ("nmos", "40u", "0.13u", 8),
    "M11": ("pmos", "0.15u", "10u", 1),
    "M12": ("nmos", "80u", "0.13u", 16),
    "M13": ("pmos", "0.15u", "10u", 1),
    "M15": ("nmos", "0.3u", "0.5u", 1),
}
UNIT = "15.9u"  # side of every MIM unit
PITCH = 17.9
BANKS = {"a": ("XI", "VSS"), "b": ("XI", "N1"), "c": ("XO", "VSS"), "d": ("XO", "N2")}  # C1A C1B C2A C2B: top and bottom plate
# Bank of every unit, top row first
ARRAY = """
a a c c c c c
a a c c c c c
a a c c c c c
b b d d d d c
b b d d d d c
b b d d d d c
b b d d d d c
"""

# FLOORPLAN
RAIL_Y = 0.5  # centre of the substrate tie strip
NMOS_Y = 2.5  # bottom of every NMOS active area
PMOS_X, PMOS_Y = 9.0, 3.5  # M3A, then M3B, M11 and M13 every 2 um above it
BUS = {"ENB": (14.1, 14.9), "RQB": (15.5, 16.3), "N1": (16.9, 17.7), "N2": (18.3, 19.1), "XI": (19.7, 20.9), "XO": (21.5, 22.7)}
ARRAY_Y = 26.5
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0),
}
LABEL = 25  # text purpose of the metal layers

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("xosc_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        sys.exit(f"the kit's {name} PCell drew nothing for {params}")  # KLayout only prints a PCell's exceptions
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], LABEL)).insert(db.DText(text, x, y))


def parts(cell, layer, x, y):
    region = db.Region(cell.begin_shapes_rec(index[layer])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).moved(db.DVector(x, y)) for polygon in region.each()), key=lambda part: part.left)


def via(bottom, upper, x, y, columns=2, rows=2):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows, vt1_columns=2, vt1_rows=2), x, y)


def riser(net, x, y, start="Metal1", width=0.7):
    """A Metal3 run from (x, y) up or down to the net's bus."""
    bus = sum(BUS[net]) / 2
    if start != "Metal3":
        via(start, "Metal3", x, y, *((2, 2) if width > 0.5 else (1, 1)))
    box("Metal3", x - width / 2, y, x + width / 2, bus)
    via("Metal2", "Metal3", x, bus)


def mos(name, x, y):
    kind, w, l, gates = DEVICES[name]
    cell = pcell(kind, w=w, l=l, ng=str(gates))
    place(cell, x, y)
    return parts(cell, "Metal1", x, y), parts(cell, "GatPoly", x, y), parts(cell, "Activ", x, y)[0]


def gate_contact(poly, x, side=1):
    """Poly pad with one contact beyond the end of a gate; returns the pad's centre."""
    y = poly.top + 0.15 if side > 0 else poly.bottom - 0.15
    box("GatPoly", x - 0.15, y, x + 0.15, poly.top if side > 0 else poly.bottom)
    via("GatPoly", "Metal1", x, y, 1, 1)
    return y


def nmos(name, x):
    """Sources down to the substrate rail, drains on a Metal2 strap, gates joined above the device."""
    strips, gates, active = mos(name, x, NMOS_Y)
    for strip in strips[0::2]:
        box("Metal1", strip.left, RAIL_Y, strip.right, strip.bottom + 0.1)
    gate_y = active.top + 0.33
    box("GatPoly", gates[0].left, active.top + 0.18, gates[-1].right, active.top + 0.48)
    for gate in gates:
        via("GatPoly", "Metal1", gate.center().x, gate_y, 1, 1)
    box("Metal1", gates[0].center().x - 0.13, gate_y - 0.08, gates[-1].center().x + 0.13, gate_y + 0.08)
    rows = max(1, int((active.height() + 0.12) / 0.41) - 1)  # Via1 at 0.41 um pitch, one fewer than fits
    span = rows * 0.41 - 0.12
    for strip in strips[1::2]:
        via("Metal1", "Metal2", strip.center().x, active.center().y, 1, rows)
    drains = strips[1::2]
    box("Metal2", drains[0].center().x - 0.1, active.center().y - span / 2, drains[-1].center().x + 0.1, active.center().y + span / 2)
    return strips, gates, active, gate_y


def gate_up(x, gate_y, net, height=1.0):
    """Metal1 from a gate bar up to a riser."""
    box("Metal1", x - 0.14, gate_y, x + 0.14, gate_y + height)
    riser(net, x, gate_y + height)


# SUBSTRATE RAIL
# One ptap strip under the whole block ties the substrate and carries VSS for every NMOS source.
place(pcell("ptap1", w="121.5u", l="1u"), 0.5, 0.0)
label("Metal1", "VSS", 1.0, 0.5)

# M1 AND ITS REPLICA M8
strips, gates, active, gate_y = nmos("M1", 35.0)
gate_up(gates[0].center().x, gate_y, "XI")
gate_up(gates[-1].center().x, gate_y, "XI")
for fraction in (1 / 3, 2 / 3):
    riser("XO", active.left + fraction * active.width(), active.center().y, "Metal2")

strips, gates, active = mos("M8", 32.5, NMOS_Y)
box("Metal1", strips[0].left, RAIL_Y, strips[0].right, strips[0].bottom + 0.1)
gate_y = gate_contact(gates[0], gates[0].center().x)
box("Metal1", gates[0].center().x - 0.13, gate_y - 0.08, strips[1].right, gate_y + 0.08)
box("Metal1", strips[1].left, strips[1].bottom, strips[1].right, gate_y + 0.08)
gate_up(strips[1].center().x, gate_y, "XI")

# RANGE SWITCHES AND SLEEP CLAMP
strips, gates, active, gate_y = nmos("M10", 2.0)
gate_up(gates[0].center().x, gate_y, "RQB")
riser("N1", active.center().x, active.center().y, "Metal2")

strips, gates, active, gate_y = nmos("M12", 58.0)
gate_up(gates[0].center().x, gate_y, "RQB")
riser("N2", active.center().x, active.center().y, "Metal2")

strips, gates, active = mos("M15", 54.0, NMOS_Y)
box("Metal1", strips[0].left, RAIL_Y, strips[0].right, strips[0].bottom + 0.1)
gate_y = gate_contact(gates[0], gates[0].center().x)
gate_up(gates[0].center().x, gate_y, "ENB", 0.8)
box("Metal1", strips[1].left, active.bottom + 0.07, 56.0, active.bottom + 0.23)
riser("XO", 56.0, active.bottom + 0.15)

# PSEUDO-RESISTORS AND WEAK PULL-UPS
# Sources on XO at the left end. M13 sits 2 um to the right so that M11's drain can pass it on Metal3.
box("NWell", PMOS_X - 1.2, PMOS_Y - 1.5, PMOS_X + 21.9, PMOS_Y + 10.0)
place(pcell("ntap1", w="20.5u", l="1u"), PMOS_X, PMOS_Y + 8.5)
label("Metal1", "VDD", PMOS_X + 1.0, PMOS_Y + 9.0)
stack_y = PMOS_Y + 7.5
m3a, m3a_gate, _ = mos("M3A", PMOS_X, PMOS_Y)
m3b, m3b_gate, _ = mos("M3B", PMOS_X, PMOS_Y + 2.0)
m11, m11_gate, _ = mos("M11", PMOS_X, PMOS_Y + 4.0)
m13, m13_gate, _ = mos("M13", PMOS_X + 2.0, PMOS_Y + 6.0)

# XO sources
x = m3a[0].center().x
box("Metal1", m3a[0].left, m3a[0].bottom, m3a[0].right, stack_y)
box("Metal1", m3a[0].left, m13[0].bottom + 0.05, m13[0].right, m13[0].top - 0.05)
riser("XO", x, stack_y)

# M3 drains on XI
x = m3a[1].center().x
box("Metal1", m3a[1].left, m3a[1].bottom, m3a[1].right, stack_y)
riser("XI", x, stack_y)

# M3A gate on VSS
x = PMOS_X + 8.0
gate_y = gate_contact(m3a_gate[0], x, -1)
box("Metal1", x - 0.08, RAIL_Y, x + 0.08, gate_y)

# RQB gates
x = PMOS_X + 5.0
gate_y = gate_contact(m3b_gate[0], x)
for gate in (m11_gate[0], m13_gate[0]):
    gate_contact(gate, x)
box("Metal1", x - 0.08, gate_y, x + 0.08, stack_y)
riser("RQB", x, stack_y)

# Pull-up drains on the bottom-plate nodes
riser("N1", m11[1].center().x, m11[1].center().y)
riser("N2", m13[1].center().x, m13[1].center().y)

# BUSES
box("Metal2", 0.0, BUS["ENB"][0], 57.0, BUS["ENB"][1])
box("Metal2", 0.0, BUS["RQB"][0], 59.5, BUS["RQB"][1])
box("Metal2", 3.0, BUS["N1"][0], 20.5, BUS["N1"][1])
box("Metal2", 21.0, BUS["N2"][0], 65.5, BUS["N2"][1])
box("Metal2", 28.5, BUS["XI"][0], 52.0, BUS["XI"][1])
box("Metal2", 8.5, BUS["XO"][0], 57.0, BUS["XO"][1])
for net, y in (("ENB", 14.5), ("RQB", 15.9)):
    label("Metal2", net, 0.5, y)
label("Metal2", "N1", 10.0, 17.3)
label("Metal2", "N2", 30.0, 18.7)

# Unused range and enable ports, kept as pins for the level above.
box("Metal2", 0.0, 23.3, 2.0, 23.8)
box("Metal2", 0.0, 24.4, 2.0, 24.9)
label("Metal2", "RQ", 1.0, 23.55)
label("Metal2", "EN", 1.0, 24.65)

# MIM BANKS
# Each unit's Metal5 bottom plate reaches halfway across the gap to a neighbour on the same net,
# and top plates of one net are bridged on TopMetal1.
grid = [row.split() for row in ARRAY.strip().splitlines()][::-1]
unit = pcell("cmim", w=UNIT, l=UNIT)
side = float(UNIT.rstrip("u"))
half = PITCH / 2 + 0.05


def same(row, column, step, plate):
    """Whether the neighbour one step away has the same net on this plate (0 top, 1 bottom)."""
    r, c = row + step[1], column + step[0]
    return 0 <= r < len(grid) and 0 <= c < len(grid[r]) and BANKS[grid[r][c]][plate] == BANKS[grid[row][column]][plate]


for row, letters in enumerate(grid):
    for column in range(len(letters)):
        x, y = column * PITCH, ARRAY_Y + row * PITCH
        place(unit, x, y)
        centre = db.DPoint(x + side / 2, y + side / 2)
        reach = [half if same(row, column, step, 1) else side / 2 + 0.6 for step in ((-1, 0), (0, -1), (1, 0), (0, 1))]
        box("Metal5", centre.x - reach[0], centre.y - reach[1], centre.x + reach[2], centre.y + reach[3])
        if same(row, column, (1, 0), 0):
            box("TopMetal1", centre.x, centre.y - 2.0, centre.x + PITCH, centre.y + 2.0)
        if same(row, column, (0, 1), 0):
            box("TopMetal1", centre.x - 2.0, centre.y, centre.x + 2.0, centre.y + PITCH)
label("TopMetal1", "XI", side / 2, ARRAY_Y + side / 2)
label("TopMetal1", "XO", 4 * PITCH + side / 2, ARRAY_Y + side / 2)


# PLATES TO BUSES
def drop(net, x, plate):
    """A plate's run from the lower edge of the array down to its bus, or for VSS to the rail."""
    y = RAIL_Y if net == "VSS" else sum(BUS[net]) / 2
    width = 4.0 if plate == "TopMetal1" else 2.0
    box(plate, x - width / 2, y, x + width / 2, ARRAY_Y + 1.0)
    via("Metal1" if net == "VSS" else "Metal2", plate, x, y)


drop("XI", 31.0, "TopMetal1")
drop("XO", 43.3, "TopMetal1")
drop("N1", 6.0, "Metal5")
drop("N2", 64.5, "Metal5")
drop("VSS", 115.0, "Metal5")

# OUTPUT
# Lower left corner at the origin
corner = top.dbbox().p1
top.transform(db.DTrans(-corner.x, -corner.y))
layout.write(sys.argv[1])
