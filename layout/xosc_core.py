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
    "M4A": ("pmos", "0.3u", "20u", 1),
    "M4B": ("nmos", "0.3u", "20u", 1),
    "M5A": ("nmos", "0.3u", "0.5u", 1),
    "M5B": ("pmos", "0.3u", "0.5u", 1),
    "M10": ("nmos", "40u", "0.13u", 8),
    "M11": ("pmos", "1u", "0.5u", 1),
    "M12": ("nmos", "80u", "0.13u", 16),
    "M13": ("pmos", "1u", "0.5u", 1),
    "M15": ("nmos", "0.3u", "0.5u", 1),
    "M16": ("nmos", "0.3u", "0.5u", 1),
}
UNIT = "15.9u"  # side of every MIM unit
PITCH = 17.9
BANKS = {  # CC C1A C1B C2A C2B: top and bottom plate
    "g": ("XG", "XC"), "a": ("XI", "VSS"), "b": ("XI", "N1"), "c": ("XO", "VSS"), "d": ("XO", "N2"),
}
# Bank of every unit, top row first. CC keeps the XI plates away from XO, and a column of C2A
# keeps CC's bottom plate away from N2.
ARRAY = """
g g g g c c c
g g g c c c c
b b g c c c c
a b g c d d c
a b g c d d c
a b g c d d d
a b g c d d d
a b g c d d d
a b g c d d d
"""

# FLOORPLAN
RAIL_Y = 0.5  # centre of the substrate tie strip
NMOS_Y = 2.5  # bottom of every NMOS active area
PMOS_X, PMOS_Y = 12.0, 3.5  # M3A, M3B and M4A every 2 um up, then M5B, M13 and M11 in one row
BUS = {  # Metal2 tracks, bottom and top; XI and XO have three tracks between them
    "RQ": (14.0, 14.6), "EN": (15.2, 15.8), "ENB": (16.4, 17.0), "XI": (17.6, 18.6),
    "N1": (19.2, 19.8), "RQB": (20.4, 21.0), "N2": (21.6, 22.2), "XO": (22.8, 23.8),
}
ARRAY_Y = 25.5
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
buses = {}  # net: [left, right] of the risers and drops that land on its bus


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


def reach(net, x, width):
    span = buses.setdefault(net, [x - width / 2, x + width / 2])
    span[0], span[1] = min(span[0], x - width / 2), max(span[1], x + width / 2)


def riser(net, x, y, start="Metal1", width=0.7):
    """A Metal3 run from (x, y) up to the net's bus."""
    bus = sum(BUS[net]) / 2
    if start != "Metal3":
        via(start, "Metal3", x, y, *((2, 2) if width > 0.5 else (1, 1)))
    if width <= 0.5:
        box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.5)  # a single via leaves too little Metal2
    box("Metal3", x - width / 2, y, x + width / 2, bus)
    via("Metal2", "Metal3", x, bus)
    reach(net, x, 0.7)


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


def gate_up(x, gate_y, net, height=1.0, width=0.7):
    """Metal1 from a gate contact up to a riser."""
    box("Metal1", x - 0.14, gate_y, x + 0.14, gate_y + height)
    riser(net, x, gate_y + height, width=width)


def to_rail(strip):
    box("Metal1", strip.left, RAIL_Y, strip.right, strip.bottom + 0.1)


def nmos(name, x):
    """Sources down to the substrate rail, drains on a Metal2 strap, gates joined above the device."""
    strips, gates, active = mos(name, x, NMOS_Y)
    for strip in strips[0::2]:
        to_rail(strip)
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


def switch(name, x, gate_net, drain_net):
    """A single-finger NMOS with its source on the rail and gate and drain each on a riser."""
    strips, gates, active = mos(name, x, NMOS_Y)
    to_rail(strips[0])
    gate_y = gate_contact(gates[0], gates[0].center().x)
    gate_up(gates[0].center().x, gate_y, gate_net, 1.2, 0.5)
    drain_x = strips[1].right + 0.65
    box("Metal1", strips[1].left, active.bottom, drain_x + 0.15, active.top)
    box("Metal1", drain_x - 0.15, active.bottom, drain_x + 0.15, active.top + 1.7)
    riser(drain_net, drain_x, active.top + 1.7, width=0.5)


# SUBSTRATE RAIL
# One ptap strip under the whole block ties the substrate and carries VSS for every NMOS source.
place(pcell("ptap1", w="121.5u", l="1u"), 0.5, 0.0)
label("Metal1", "VSS", 1.0, 0.5)

# N1 SWITCH, XI CLAMP AND GB PULL-DOWN
strips, gates, active, gate_y = nmos("M10", 1.0)
gate_up(gates[0].center().x, gate_y, "RQB")
riser("N1", active.center().x, active.center().y, "Metal2")

switch("M16", 6.0, "ENB", "XI")

strips, gates, active = mos("M5A", 8.4, NMOS_Y)
to_rail(strips[0])
gate_y = gate_contact(gates[0], gates[0].center().x)
gate_up(gates[0].center().x, gate_y, "RQ", 1.2, 0.5)
gb_x, gb_y = strips[1].center().x, PMOS_Y + 2.63  # M3B's gate contact height
box("Metal1", strips[1].left, strips[1].bottom, strips[1].right, gb_y + 0.1)
via("Metal1", "Metal2", gb_x, gb_y, 1, 1)

# PSEUDO-RESISTORS, XI HOLD AND WEAK PULL-UPS
box("NWell", PMOS_X - 1.2, PMOS_Y - 1.5, PMOS_X + 21.9, PMOS_Y + 10.0)
place(pcell("ntap1", w="20.5u", l="1u"), PMOS_X, PMOS_Y + 8.5)
label("Metal1", "VDD", PMOS_X + 1.0, PMOS_Y + 9.0)
m3a, m3a_gate, _ = mos("M3A", PMOS_X, PMOS_Y)
m3b, m3b_gate, _ = mos("M3B", PMOS_X, PMOS_Y + 2.0)
m4a, m4a_gate, _ = mos("M4A", PMOS_X, PMOS_Y + 4.0)
m5b, m5b_gate, _ = mos("M5B", PMOS_X, PMOS_Y + 6.0)
m13, m13_gate, _ = mos("M13", PMOS_X + 3.0, PMOS_Y + 6.0)
m11, m11_gate, _ = mos("M11", m4a[1].right - 1.11, PMOS_Y + 6.0)

# XO ends, with M5B's source in line and M13's on Metal2
xo_x = m3a[0].center().x
box("Metal1", m3a[0].left, m3a[0].bottom, m3a[0].right, m5b[0].top)
xo_y = PMOS_Y + 5.4
via("Metal1", "Metal2", xo_x, xo_y, 1, 1)
via("Metal1", "Metal2", m13[0].center().x, m13[0].center().y, 1, 1)
box("Metal2", xo_x - 0.15, xo_y - 0.15, m13[0].center().x + 0.15, xo_y + 0.15)
box("Metal2", m13[0].center().x - 0.15, xo_y - 0.15, m13[0].center().x + 0.15, m13[0].center().y + 0.15)
riser("XO", xo_x + 1.85, xo_y, "Metal2")

# XG ends of M3A and M3B
box("Metal1", m3a[1].left, m3a[1].bottom, m3a[1].right, m3b[1].top)

# XI end of M4A, shared with M11's source
xi_y = PMOS_Y + 4.95
box("Metal1", m4a[1].left, m4a[1].bottom, m4a[1].right, m11[1].top)
box("Metal1", m4a[1].left, xi_y - 0.15, m4a[1].right + 1.2, xi_y + 0.15)
riser("XI", m4a[1].right + 0.85, xi_y)

# M3A gate on VSS
x = PMOS_X + 8.0
gate_y = gate_contact(m3a_gate[0], x, -1)
box("Metal1", x - 0.08, RAIL_Y, x + 0.08, gate_y)

# GB: M3B's gate, M5B's drain and M5A's drain over a Metal2 jumper
x = m5b[1].center().x
gate_y = gate_contact(m3b_gate[0], x)
box("Metal1", m5b[1].left, gate_y, m5b[1].right, m5b[1].top)
via("Metal1", "Metal2", x, gate_y, 1, 1)
box("Metal2", gb_x - 0.15, gb_y - 0.15, x + 0.15, gate_y + 0.15)
label("Metal1", "GB", x, PMOS_Y + 3.0)

# M4A gate on ENB
x = PMOS_X + 8.0
gate_y = gate_contact(m4a_gate[0], x)
gate_up(x, gate_y, "ENB", 1.0, 0.5)

# RQ and RQB gates of the pull-ups
gate_y = gate_contact(m5b_gate[0], m5b_gate[0].center().x)
gate_up(m5b_gate[0].center().x, gate_y, "RQ", 0.5, 0.5)
for gate in (m13_gate[0], m11_gate[0]):
    gate_y = gate_contact(gate, gate.center().x)
    gate_up(gate.center().x, gate_y, "RQB", 0.5, 0.5)

# Pull-up drains on the bottom-plate nodes
strip = m13[1]
box("Metal1", strip.left, strip.bottom, strip.right + 0.8, strip.bottom + 0.3)
riser("N2", strip.right + 0.65, strip.bottom + 0.15, width=0.5)
strip = m11[0]
box("Metal1", strip.left - 1.0, strip.bottom, strip.right, strip.bottom + 0.3)
riser("N1", strip.left - 0.85, strip.bottom + 0.15, width=0.5)

# M1 AND ITS REPLICA M8
# M8's drain and gate join the XG ends of M3A and M3B and the gate bar of M1.
strips, gates, active = mos("M8", 34.6, NMOS_Y)
to_rail(strips[0])
gate_y = gate_contact(gates[0], gates[0].center().x)
box("Metal1", gates[0].center().x - 0.13, gate_y - 0.08, strips[1].right, gate_y + 0.08)
box("Metal1", m3a[1].left, PMOS_Y, strips[1].right, PMOS_Y + 0.3)
m8_drain = strips[1]

strips, gates, active, gate_y = nmos("M1", 36.6)
box("Metal1", m8_drain.left, m8_drain.bottom, m8_drain.right, gate_y + 0.08)
box("Metal1", m8_drain.left, gate_y - 0.08, gates[0].center().x, gate_y + 0.08)
label("Metal1", "XG", gates[1].center().x, gate_y)
xg_x = gates[3].center().x
xg_y = gate_y + 1.7
box("Metal1", xg_x - 0.15, gate_y, xg_x + 0.15, xg_y)
via("Metal1", "TopMetal1", xg_x, xg_y)
for fraction in (1 / 3, 2 / 3):
    riser("XO", active.left + fraction * active.width(), active.center().y, "Metal2")

# RANGE SWITCH M12, XO CLAMP AND XI HOLD M4B
switch("M15", 54.6, "ENB", "XO")

strips, gates, active, gate_y = nmos("M12", 58.6)
gate_up(gates[0].center().x, gate_y, "RQB")
riser("N2", active.center().x, active.center().y, "Metal2")

strips, gates, active = mos("M4B", 69.5, NMOS_Y)
gate_y = gate_contact(gates[0], gates[0].center().x)
gate_up(gates[0].center().x, gate_y, "EN", 1.2, 0.5)
for strip, net in ((strips[0], "XI"), (strips[1], "XO")):
    box("Metal1", strip.left, strip.bottom, strip.right, active.top + 1.7)
    riser(net, strip.center().x, active.top + 1.7)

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
        extent = [half if same(row, column, step, 1) else side / 2 + 0.6 for step in ((-1, 0), (0, -1), (1, 0), (0, 1))]
        box("Metal5", centre.x - extent[0], centre.y - extent[1], centre.x + extent[2], centre.y + extent[3])
        if same(row, column, (1, 0), 0):
            box("TopMetal1", centre.x, centre.y - 2.0, centre.x + PITCH, centre.y + 2.0)
        if same(row, column, (0, 1), 0):
            box("TopMetal1", centre.x - 2.0, centre.y, centre.x + 2.0, centre.y + PITCH)
label("TopMetal1", "XI", side / 2, ARRAY_Y + side / 2)
label("TopMetal1", "XG", 2 * PITCH + side / 2, ARRAY_Y + side / 2)
label("TopMetal1", "XO", 4 * PITCH + side / 2, ARRAY_Y + side / 2)


# PLATES TO BUSES
def drop(net, x, plate, y=None):
    """A plate's run from the lower edge of the array down to its bus, or for VSS to the rail."""
    if y is None:
        y = RAIL_Y if net == "VSS" else sum(BUS[net]) / 2
        via("Metal1" if net == "VSS" else "Metal2", plate, x, y)
        if net != "VSS":
            reach(net, x, 0.7)
    width = 2.2 if plate == "TopMetal1" else 2.0
    box(plate, x - width / 2, y, x + width / 2, ARRAY_Y + 1.0)


drop("VSS", 2.5, "Metal5")
drop("XI", 10.0, "TopMetal1")
drop("N1", 20.0, "Metal5")
drop("XG", xg_x, "TopMetal1", xg_y)

# RS AND CC'S BOTTOM PLATE
# RS lies across between the XO bus and the array, turned a quarter, with its XC head under
# CC's bottom plate and its XI head on a riser down to the XI bus.
rs_x, rs_y = 52.38, 24.1
top.insert(db.DCellInstArray(pcell("rppd", w="1u", l="1.6u", b=0).cell_index(), db.DTrans(db.DTrans.R90, rs_x, rs_y)))
head_y = rs_y + 0.5
via("Metal1", "Metal5", rs_x - 1.88, head_y)
drop("XC", rs_x - 1.88, "Metal5", head_y)
label("Metal5", "XC", rs_x - 1.88, head_y + 0.5)
riser("XI", rs_x + 0.28, head_y, width=0.5)
drop("XO", 62.0, "TopMetal1")
drop("N2", 75.0, "Metal5")
drop("VSS", 68.5, "Metal5")

# BUSES
for net, (bottom, upper) in BUS.items():
    left, right = buses[net]
    if net in ("RQ", "EN", "ENB", "RQB"):
        left = 0.0
        label("Metal2", net, 0.5, (bottom + upper) / 2)
    box("Metal2", left, bottom, right, upper)
label("Metal2", "N1", buses["N1"][0] + 0.5, sum(BUS["N1"]) / 2)
label("Metal2", "N2", buses["N2"][0] + 0.5, sum(BUS["N2"]) / 2)

# OUTPUT
# Lower left corner at the origin
corner = top.dbbox().p1
top.transform(db.DTrans(-corner.x, -corner.y))
layout.write(sys.argv[1])
