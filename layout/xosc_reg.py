import math
import os
import sys

kit = os.environ["KLAYOUT_PATH"]
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# SIZES (um)
UNIT_W, UNIT_L = 4, 1.5                         # one finger of M6, M8, M6R and M8R
CASCODE_W, CASCODE_L, CASCODE_NG = 32, 0.5, 4
R6_LENGTH, R6_UNITS, R6R_UNITS = 62.2, 4, 16    # R6R is 4 R6, both from equal units
RESISTORS = {"RLS": 3697, "R4": 194.3, "R5": 194.3, "R0": 248.8}
CAPS = {"C4": 18.8, "CB": 23.09, "C7": 12.91, "C5": 18.26, "CD6": 18.26, "C6": 23.09, "CVG": 18.26, "CS0": 44.72}
MOS = {  # w, l, fingers, units
    "MLSN": (1, 16, 1, 1), "MB1": (1, 16, 1, 1), "MCB": (1.5, 16, 1, 1), "MCH": (0.15, 16, 1, 1),
    "MSD": (0.15, 20, 1, 1), "MSDR": (0.15, 50, 1, 1), "MKD": (4, 4, 1, 1), "MSK": (12, 4, 3, 1),
    "MFT": (8, 0.5, 1, 1), "MSIN": (0.5, 0.5, 1, 1), "MS1": (0.15, 4, 1, 1), "MSINR": (0.5, 0.5, 1, 1),
    "MS1R": (0.15, 4, 1, 1), "MZ5": (0.5, 0.13, 1, 1), "MZ6": (0.5, 0.13, 1, 1), "MZ7": (0.5, 0.13, 1, 1),
    "MCS": (0.15, 0.13, 1, 1), "MN4": (0.5, 0.13, 1, 1), "MN5": (0.5, 0.13, 1, 1), "MN6": (0.5, 0.13, 1, 1),
    "M9I": (4, 4, 1, 2), "M7": (4, 4, 1, 2), "M9R": (2, 4, 1, 2), "M7R": (2, 4, 1, 2),
    "M9": (2, 2, 1, 1), "MLSP": (2, 12, 1, 1), "MBP": (2, 12, 1, 1), "MKP": (2, 2, 1, 1),
    "MS2": (2, 2, 1, 1), "MSIP": (0.5, 0.5, 1, 1), "MS2R": (4, 4, 1, 1), "MSIPR": (0.5, 0.5, 1, 1),
    "MZ1": (0.5, 0.13, 1, 1), "MZ8": (0.5, 0.13, 1, 1), "MZ2": (0.5, 0.13, 1, 1), "MZ3": (0.5, 0.13, 1, 1),
    "MZ4": (0.5, 0.13, 1, 1), "MCA": (2, 4, 1, 1), "MN1": (1, 0.13, 1, 1), "MN2": (1, 0.13, 1, 1),
    "MN3": (1, 0.13, 1, 1),
}
RPPD_HEADS = 0.276          # both contacts of an rppd stripe, as body length at w = 0.5 um
RPPD_BEND = 2 / 1.85 * 0.506 + 0.18  # body length that the model gives each bend

# CONNECTIONS (drain gate source; top plate first)
NETS = {
    "M6": "D6 G6 S0", "M8A": "D8A G8 S8", "M8B": "D8B G8 S8", "M6R": "N7R N7R S0", "M8R": "VBR N7R S8R",
    "M6C": "N7 N7 D6", "M8CA": "VBI N7 D8A", "M8CB": "VBP N7 D8B",
    "MLSN": "VG VNB VSS", "MB1": "VNB VNB VSS", "MCB": "CMP VNB VSS", "MCH": "CH VNB VSS", "MSD": "SU VNB VSS",
    "MSDR": "SUR EN VSS", "MKD": "VK VK VSS", "MSK": "S0 VK VSS", "MFT": "NF EN VSS", "MSIN": "SUB SU VSS",
    "MS1": "VBI SUB VSS", "MSINR": "SURB SUR VSS", "MS1R": "VBR SURB VSS", "MZ5": "VG ENB VSS",
    "MZ6": "N7R ENB VSS", "MZ7": "CMP ENB VSS", "MCS": "CMP AMPOK CH", "MN4": "AMPOK CMP VSS",
    "MN5": "AMPOK SUB VSS", "MN6": "AMPOK ENB VSS",
    "M9I": "VBI VBI VDD", "M7": "N7 VBI VDD", "M9R": "VBR VBR VDD", "M7R": "N7R VBR VDD", "M9": "VBP VBP VDD",
    "MLSP": "N7 VBR VDD", "MBP": "VNB VBR VDD", "MKP": "VK VBI VDD", "MS2": "SU VBP VDD", "MSIP": "SUB SU VDD",
    "MS2R": "SUR VBR VDD", "MSIPR": "SURB SUR VDD", "MZ1": "VBP EN VDD", "MZ8": "VBI EN VDD", "MZ2": "VBR EN VDD",
    "MZ3": "SU EN VDD", "MZ4": "SUR EN VDD", "MCA": "CMP VBI VDD", "MN1": "O1 CMP VDD", "MN2": "O2 SUB O1",
    "MN3": "AMPOK ENB O2",
    "RLS": "N7 VG", "R4": "VG G6", "R5": "VG G8", "R0": "S0 NF",
    "C4": "G6 XI", "CB": "G6 N7", "C7": "G6 VSS", "C5": "G8 VSS", "CD6": "D6 VSS", "C6": "N7 VSS",
    "CVG": "VG VSS", "CS0": "S0 VSS",
}

# FLOORPLAN
# Sensing pair: 9 rows of 22 units, M6 (6) in the middle of the centre row and the two
# halves of M8 (a, b) around it, each device point-symmetric about the centre.
SENSING = ["ab" * 11] * 4 + ["abababab666666babababa"] + ["ba" * 11] * 4
REPLICA = ["r" * 17, "r" * 7 + "666" + "r" * 7, "r" * 17]
R6_ORDER = "dbbabbbbabbbbabbbbabbd"  # a: R6, b: R6R, d: dummy
NMOS_ROW = ["MLSN", "MB1", "MCB", "MCH", "MSD", "MKD", "MSK", "MFT", "MSIN", "MS1", "MSINR", "MS1R",
            "MZ5", "MZ6", "MZ7", "MCS", "MN4", "MN5", "MN6"]
PMOS_ROW = ["M9I", "M7", "M7", "M9I", "M9R", "M7R", "M7R", "M9R", "M9", "MLSP", "MBP", "MKP", "MS2", "MSIP",
            "MS2R", "MSIPR", "MZ1", "MZ8", "MZ2", "MZ3", "MZ4", "MCA", "MN1", "MN2", "MN3"]
CAP_ROW = ["C4", "CB", "C7", "R4", "R5", "C5", "CD6", "CS0"]
UNDER_REPLICA = ["C6", "CVG"]
BUS1 = ["", "G6", "", "S0", "S8", "G8", "VG", "D6", "N7", "S8R", "VSS"]  # "" leaves a track free
BUS2 = ["O2", "O1", "AMPOK", "CH", "CMP", "SURB", "SUR", "SUB", "SU", "NF", "VK", "VNB", "N7R", "VBR", "VBI",
        "EN", "ENB", "", "VG", "VSS", "N7", "", "S0", "VBP", "D6", "D8B", "D8A"]

# LAYERS
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "mim": (36, 0), "m1": (8, 0), "v1": (19, 0),
          "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
PITCH, WIRE = 0.6, 0.3  # bus tracks on Metal2, pin lines on Metal3

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("xosc_reg")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pins = {1: [], 2: []}
middle = {}


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{snap(value):.4g}u"


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low="m1", high="m3", across=False):
    """Single vias from metal low up to metal high, on pads of 0.3 by 0.5."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower in levels[:-1]:
        square("v" + lower[1], x, y, 0.19)
    half = (0.25, 0.15) if across else (0.15, 0.25)
    for metal in levels:
        rect(metal, x - half[0], y - half[1], x + half[0], y + half[1])


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def outline(cell, angle=0):
    box = sum((cell.dbbox_per_layer(index[layer]) for layer in ("activ", "poly", "mim")), pya.DBox())
    return pya.DCplxTrans(1, angle, False, 0, 0) * box


def place(cell, x, y, angle=0):
    """Lower left corner of active, poly and MIM at (x, y)."""
    box = outline(cell, angle)
    trans = pya.DCplxTrans(1, angle, False, snap(x - box.left), snap(y - box.bottom))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes(cell, trans, layer):
    found = [trans * shape.dbox for shape in cell.shapes(index[layer]).each() if shape.is_box()]
    for child in cell.each_inst():
        found += shapes(child.cell, trans * child.dcplx_trans, layer)
    return found


def pin(bus, net, x, y):
    pins[bus].append((net, snap(x), snap(y)))


def clear(bus, offsets, x, above, more=()):
    """Whether pin lines at x plus offsets keep 0.6 um from those that enter the bus from the other side."""
    taken = [px for net, px, py in pins[bus] if (py > middle[bus]) == above] + list(more)
    return all(abs(x + dx - px) >= PITCH for dx, net in offsets for px in taken)


def fit(bus, offsets, x, above, more=()):
    while not clear(bus, offsets, x, above, more):
        x += 0.1
    return snap(x)


# SENSING AND REPLICA ARRAYS
def unit_array(x0, y0, rows, devices, tracks, gates, straps, centre=()):
    """Units with a ring of dummies and a substrate tie under every row. rows run bottom to top;
    tracks are the nets of the five Metal2 lines over each row, and straps gives the buses that each
    net's Metal3 strap on the right reaches. A net in centre leaves its one row straight up to bus 1,
    between the middle units, which keeps it short."""
    pitch_x, pitch_y, height = 2.6, 6.8, UNIT_W
    grid = ["." * (len(rows[0]) + 2)] + ["." + row + "." for row in rows] + ["." * (len(rows[0]) + 2)]
    track_y = [0.45 + n * (height - 0.9) / 4 for n in range(5)]
    gate_y = {"lo": height + 0.38, "hi": height + 1.05}
    strap_x = {net: x0 + len(grid[0]) * pitch_x + 0.6 + n * 0.7 for n, net in enumerate(straps)}
    unit = pcell("nmos", w=um(UNIT_W), l=um(UNIT_L), ng=1)
    spans = {}
    for r, row in enumerate(grid):
        uy = y0 + r * pitch_y
        place(pcell("ptap1", w=um(len(row) * pitch_x + 1.2), l="0.78u"), x0 - 1.2, uy - 1.38)
        for c, key in enumerate(row):
            ux = x0 + c * pitch_x
            place(unit, ux, uy - 0.18)
            rect("poly", ux + 0.34, uy + height, ux + 0.34 + UNIT_L, uy + height + 0.6)
            for n in range(3):
                square("cont", ux + 0.34 + UNIT_L * (n + 1) / 4, uy + height + 0.38, 0.16)
            rect("m1", ux + 0.34, uy + height + 0.23, ux + 0.34 + UNIT_L, uy + height + 0.53)
            ends = (ux + 0.15, ux + 0.53 + UNIT_L)
            if key == ".":
                for x in ends:
                    rect("m1", x - 0.13, uy - 0.9, x + 0.13, uy + height)
                rect("m1", ux + 0.02, uy + height - 0.2, ux + 0.5, uy + height + 0.53)
                continue
            for x in ends:
                rect("m1", x - 0.13, uy, x + 0.13, uy + height)
            drain, gate, source = NETS[devices[key]].split()
            for net, x in zip((source, drain), ends):
                y = uy + track_y[tracks.index(net)]
                square("v1", x, y, 0.19)
                spans.setdefault((net, y), []).append(x)
            gx, gy = ux + 0.34 + UNIT_L / 2, uy + gate_y[gates[gate]]
            rect("m1", gx - 0.15, uy + height + 0.23, gx + 0.15, gy + 0.15)
            square("v1", gx, gy, 0.19)
            spans.setdefault((gate, gy), []).append(gx)

    # straps
    levels = {}
    for (net, y), xs in spans.items():
        if net in centre:
            x = (min(xs) + max(xs)) / 2
            rect("m2", min(xs) - 0.2, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
            square("v2", x, y, 0.19)
            rect("m3", x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)
            pin(1, net, x, y)
            continue
        rect("m2", min(xs) - 0.2, y - WIRE / 2, strap_x[net] + 0.2, y + WIRE / 2)
        square("v2", strap_x[net], y, 0.19)
        levels.setdefault(net, []).append(y)
    for net, ys in levels.items():
        rect("m3", strap_x[net] - WIRE / 2, min(ys) - 0.2, strap_x[net] + WIRE / 2, max(ys) + 0.2)
        for number in straps[net]:
            pin(number, net, strap_x[net], max(ys) if number == 1 else min(ys))

    # ties joined on the left
    x_tie, y_low, y_high = x0 - 0.85, y0 - 0.99, y0 + (len(grid) - 1) * pitch_y - 0.99
    rect("m1", x_tie - 0.15, y_low, x_tie + 0.15, y_high)
    for number, y in ((2, y_low), (1, y_high)):
        stack(x_tie, y)
        pin(number, "VSS", x_tie, y)
    return max(strap_x.values()) + 0.3, y0 + (len(grid) - 1) * pitch_y + gate_y["hi"] + 0.3


def array_height(rows):
    return (len(rows) + 1) * 6.8 + UNIT_W + 1.35


# CASCODES
def cascodes(x0, y0):
    """M8CA, M6C and M8CB side by side over a substrate tie; every pin goes down to bus 2."""
    finger, pitch = CASCODE_W / CASCODE_NG, CASCODE_L + 0.38
    width = CASCODE_NG * pitch + 0.3
    step = width + 1.8
    place(pcell("ptap1", w=um(3 * step), l="0.78u"), x0 - 0.6, y0 - 1.38)
    stack(x0, y0 - 0.99)
    pin(2, "VSS", x0, y0 - 0.99)
    cell = pcell("nmos", w=um(CASCODE_W), l=um(CASCODE_L), ng=CASCODE_NG)
    for n, name in enumerate(["M8CA", "M6C", "M8CB"]):
        drain, gate, source = NETS[name].split()
        cx = x0 + 0.9 + n * step
        place(cell, cx, y0 - 0.18)
        for k in range(CASCODE_NG + 1):
            x = cx + 0.15 + k * pitch
            rect("m1", x - 0.13, y0, x + 0.13, y0 + finger)
            stack(x, y0 + 0.4)
            pin(2, drain if k % 2 else source, x, y0 + 0.4)
        rect("poly", cx + 0.34, y0 + finger + 0.1, cx + width - 0.34, y0 + finger + 0.78)
        for k in range(CASCODE_NG):
            square("cont", cx + 0.34 + CASCODE_L / 2 + k * pitch, y0 + finger + 0.48, 0.16)
        gx = cx + width + 0.45
        rect("m1", cx + 0.34, y0 + finger + 0.33, gx + 0.15, y0 + finger + 0.63)
        stack(gx, y0 + finger + 0.48)
        rect("m3", gx - WIRE / 2, y0 + 0.4, gx + WIRE / 2, y0 + finger + 0.48)
        pin(2, gate, gx, y0 + 0.4)
    return x0 + 3 * step, y0 + finger + 1.2


# R6 AND R6R
def resistor_array(x0, y0):
    """Equal stripes of R6 and R6R interleaved, a dummy at each end; both chains end at the top, on bus 1."""
    unit = snap((R6_LENGTH - (R6_UNITS - 1) * RPPD_HEADS) / R6_UNITS)
    pitch = 0.8
    near, far = y0 + unit + 0.28, y0 - 0.28
    lane = {near: near + 0.9, far: far - 0.9}
    stripe = pcell("rppd", w="0.5u", l=um(unit), b=0)
    chains = {"a": [], "b": []}
    for n, key in enumerate(R6_ORDER):
        place(stripe, x0 + n * pitch, y0 - 0.43)
        if key in chains:
            chains[key].append(x0 + n * pitch + 0.25)
    assert len(chains["a"]) == R6_UNITS and len(chains["b"]) == R6R_UNITS

    # dummies
    for x, side in ((x0 + 0.25, -1), (x0 + (len(R6_ORDER) - 1) * pitch + 0.25, 1)):
        for y in (near, far):
            rect("m1", x - side * 0.2, y - 0.15, x + side * 0.75, y + 0.15)
        rect("m1", x + side * 0.45, far - 0.15, x + side * 0.75, near + 0.15)
        stack(x, near)
        pin(1, "VSS", x, near)

    def link(xa, xb, end, metal):
        if metal == "m3":
            for x in (xa, xb):
                stack(x, end)
            rect("m3", xa, end - WIRE / 2, xb, end + WIRE / 2)
            return
        y = lane[end]
        for x in (xa, xb):
            square("v1", x, end, 0.19)
            rect("m2", x - WIRE / 2, min(y, end) - 0.25, x + WIRE / 2, max(y, end) + 0.25)
        rect("m2", xa, y - WIRE / 2, xb, y + WIRE / 2)

    # R6 links on Metal3 at the heads, R6R links on Metal2 lanes beyond them
    for key, metal, first, last in (("a", "m3", "S8", "S0"), ("b", "m2", "S8R", "S0")):
        xs = chains[key]
        for n in range(len(xs) - 1):
            link(xs[n], xs[n + 1], far if n % 2 == 0 else near, metal)
        for x, net in ((xs[0], first), (xs[-1], last)):
            stack(x, near)
            pin(1, net, x, near)
    return x0 + len(R6_ORDER) * pitch


# SERPENTINE RESISTORS
def serpentine_cell(name, height):
    """Odd bends put both heads on one side, and l makes the model's length that of the schematic,
    so the drawn centre line is longer by 0.45 um a bend."""
    total = RESISTORS[name]
    bends = max(1, math.ceil(total / height) - 1)
    bends += 1 - bends % 2
    return pcell("rppd", w="0.5u", l=um((total - bends * RPPD_BEND) / (bends + 1)), b=bends)


def head_offsets(name, height):
    cell = serpentine_cell(name, height)
    left = outline(cell).left
    heads = sorted(head.center().x - left for head in shapes(cell, pya.DCplxTrans(), "m1"))
    return list(zip(heads, NETS[name].split()))


def serpentine(name, x, y, height, bus):
    cell = serpentine_cell(name, height)
    trans = place(cell, x, y)
    heads = sorted((head.center() for head in shapes(cell, trans, "m1")), key=lambda point: point.x)
    for head, net in zip(heads, NETS[name].split()):
        stack(head.x, head.y)
        pin(bus, net, head.x, head.y)
    return (trans * cell.dbbox()).right


# SMALL TRANSISTORS
def transistor(name, kind):
    w, l, fingers, units = MOS[name]
    return pcell(kind, w=um(w / units), l=um(l), ng=fingers)


def pin_offsets(name, kind):
    """The pin lines of a transistor that draw_transistor puts at x = 0, its right edge and its height."""
    drain, gate, source = NETS[name].split()
    cell = transistor(name, kind)
    box = outline(cell, 90)
    active = (pya.DCplxTrans(1, 90, False, 0, 0) * cell.dbbox_per_layer(index["activ"])).moved(-box.left, 0)
    offsets = [(active.right + 0.5, gate), (active.center().x, drain)]
    if source not in ("VSS", "VDD"):
        offsets.append((active.left - 0.45, source))
    return offsets, active.right + 0.7, box.height()


def draw_transistor(name, kind, x, rail):
    """Turned so that its first source strip is at the bottom. Drains and gate go up to bus 2, and so
    does a source that is no supply; a supply source goes down to the rail."""
    drain, gate, source = NETS[name].split()
    cell = transistor(name, kind)
    trans = place(cell, x, 0, 90)
    active = trans * cell.dbbox_per_layer(index["activ"])
    strips = sorted(shapes(cell, trans, "m1"), key=lambda strip: strip.bottom)
    strips = [strip for n, strip in enumerate(strips) if n == 0 or strip.bottom > strips[n - 1].bottom + 0.01]
    polys = sorted(shapes(cell, trans, "poly"), key=lambda finger: finger.bottom)
    for n, strip in enumerate(strips):
        cx, cy = strip.center().x, strip.center().y
        if n % 2:
            stack(cx, cy, across=strip.width() >= 0.5)
            pin(2, drain, cx, cy)
        elif source not in ("VSS", "VDD"):
            rect("m1", active.left - 0.6, strip.bottom, strip.right, strip.top)
            stack(active.left - 0.45, cy)
            pin(2, source, active.left - 0.45, cy)
        elif n == 0:
            rect("m1", strip.left, rail, strip.right, cy)
        else:
            rect("m1", active.left - 0.6, strip.bottom, strip.right, strip.top)
            rect("m1", active.left - 0.6, rail, active.left - 0.3, cy + 0.15)
    yc = snap((polys[0].bottom + polys[-1].top) / 2)
    rect("poly", active.right + 0.1, min(polys[0].bottom, yc - 0.25), active.right + 0.7, max(polys[-1].top, yc + 0.25))
    square("cont", active.right + 0.5, yc, 0.16)
    stack(active.right + 0.5, yc)
    pin(2, gate, active.right + 0.5, yc)


def long_offsets(name):
    drain, gate, source = NETS[name].split()
    return [(1.0, gate), (transistor(name, "nmos").dbbox_per_layer(index["activ"]).right - 0.15, drain)]


def long_transistor(name, x, y):
    """Lies along a substrate tie, gate contacted near its source."""
    drain, gate, source = NETS[name].split()
    cell = transistor(name, "nmos")
    trans = place(cell, x, y)
    heads = sorted(shapes(cell, trans, "m1"), key=lambda head: head.left)
    rect("m1", heads[0].left, y - 1.0, heads[0].right, heads[0].center().y)
    stack(heads[-1].center().x, heads[-1].center().y)
    pin(2, drain, heads[-1].center().x, heads[-1].center().y)
    rect("poly", x + 0.7, y + 0.3, x + 1.3, y + 1.05)
    square("cont", x + 1.0, y + 0.75, 0.16)
    stack(x + 1.0, y + 0.75)
    pin(2, gate, x + 1.0, y + 0.75)
    return (trans * cell.dbbox()).right


# MIM CAPACITORS
def cap_offsets(name):
    top_net, bottom_net = NETS[name].split()
    return [(dx, net) for dx, net in ((2.5, top_net), (CAPS[name] - 1.0, bottom_net)) if net != "XI"]


def capacitor(name, x, y, bus):
    """Top plate through a TopMetal1 tab, bottom plate from its Metal5 rim; both pins go down to the bus.
    XI, which no other part of the block uses, is only labelled on its plate."""
    side = CAPS[name]
    top_net, bottom_net = NETS[name].split()
    place(pcell("cmim", w=um(side), l=um(side)), x, y)
    tab = x + 2.5
    rect("tm1", tab - 1.0, y - 3.6, tab + 1.0, y + 1.5)
    rect("m5", tab - 0.6, y - 3.4, tab + 0.6, y - 2.2)
    square("tv1", tab, y - 2.8, 0.42)
    stack(tab, y - 2.8, "m3", "m5")
    pin(bus, top_net, tab, y - 2.8)
    rim = x + side - 1.0
    if bottom_net == "XI":
        label("m5", bottom_net, rim, y - 0.3)
    else:
        stack(rim, y - 0.3, "m3", "m5", across=True)
        pin(bus, bottom_net, rim, y - 0.3)
    return x + side


# BUSES
LABELS = ["XI", "EN", "ENB", "VBP", "AMPOK", "VDD", "VSS", "G6", "D6", "S0", "N7", "VG", "G8", "S8", "VBI",
          "VBR", "N7R", "S8R", "VNB", "SU", "SUR", "CMP"]


def bus(number, order, low):
    """One Metal2 track for each net from low upward, and a Metal3 line from every pin to its track."""
    track = {net: low + 0.5 + n * PITCH for n, net in enumerate(order) if net}
    xs = {}
    for net, x, y in pins[number]:
        if net not in track:
            raise SystemExit(f"bus {number} has no track for {net}")
        rect("m3", x - WIRE / 2, min(y, track[net] - 0.2), x + WIRE / 2, max(y, track[net] + 0.2))
        square("v2", x, track[net], 0.19)
        xs.setdefault(net, []).append(x)
    for net, found in xs.items():
        rect("m2", min(found) - 0.25, track[net] - WIRE / 2, max(found) + 0.25, track[net] + WIRE / 2)
    return track, xs


# ROW 3: SMALL TRANSISTORS, SOURCES AT y = 0
nmos_top = max(pin_offsets(name, "nmos")[2] for name in NMOS_ROW)
pmos_top = max(pin_offsets(name, "pmos")[2] for name in PMOS_ROW)
lane = nmos_top + 2.0
bus2_low = lane + 1.9
middle[2] = bus2_low + 0.5 + len(BUS2) * PITCH / 2
row2 = bus2_low + 1.5 + len(BUS2) * PITCH

# ROW 2: MATCHED PARTS AND LONG RESISTORS
y0 = row2 + 1.7
x, row2_top = unit_array(2.0, y0, SENSING, {"6": "M6", "a": "M8A", "b": "M8B"}, ["S8", "D8A", "D6", "D8B", "S0"],
                         {"G8": "hi", "G6": "lo"},
                         {"D8A": [2], "D8B": [2], "S8": [1], "G8": [1], "D6": [1, 2], "S0": [1, 2]}, {"G6"})
right, top_y = cascodes(x + 1.5, y0)
riser = max(right, resistor_array(x + 2.0, top_y + 2.5)) + 1.0
pin(2, "N7", riser, row2 + 5)
pin(1, "N7", riser, row2 + 5)
x = riser + 2.5
for name in UNDER_REPLICA:
    x = capacitor(name, x, row2 + 4.5, 2) + 3.0
x, _ = unit_array(riser + 2.5, row2_top - array_height(REPLICA) + 1.38, REPLICA, {"6": "M6R", "r": "M8R"},
                  ["S8R", "VBR", "S0", "N7R", ""], {"N7R": "hi"}, {"S8R": [1], "S0": [2], "VBR": [2], "N7R": [2]})
pin(2, "VG", x + 1.0, row2 + 5)
pin(1, "VG", x + 1.0, row2 + 5)
x = serpentine("R0", x + 2.5, row2 + 0.5, row2_top - row2, 2)
serpentine("RLS", x + 2.5, row2 + 0.5, row2_top - row2, 2)

# ROW 1: ATTENUATOR, GATE BIAS AND FILTERS
bus1_low = row2_top + 0.5
middle[1] = bus1_low + 0.5 + len(BUS1) * PITCH / 2
row1 = bus1_low + 1.0 + len(BUS1) * PITCH + 4.0
x = 2.0
for name in CAP_ROW:
    if name in CAPS:
        x = capacitor(name, fit(1, cap_offsets(name), x, False), row1, 1) + 3.0
    else:
        x = serpentine(name, fit(1, head_offsets(name, 50), x, False), row1 - 0.6, 50, 1) + 2.0

# ROW 3: NMOS
x_tie = fit(2, [(0, "VSS")], 2.0, True)
stack(x_tie, lane - 1.0)
pin(2, "VSS", x_tie, lane - 1.0)
rect("m1", x_tie - 0.15, -0.9, x_tie + 0.15, lane - 1.0)
x = x_tie + 0.5
for name in NMOS_ROW:
    offsets, right, _ = pin_offsets(name, "nmos")
    x = fit(2, offsets, x + 1.0, True)
    draw_transistor(name, "nmos", x, -0.9)
    x += right
below = [px for net, px, py in pins[2] if py < middle[2]]
x_long = fit(2, long_offsets("MSDR"), x_tie + 1.0, True, below)
nmos_end = max(x, long_transistor("MSDR", x_long, lane)) + 0.6
for y in (-1.38, nmos_top + 0.6):
    place(pcell("ptap1", w=um(nmos_end - x_tie + 0.6), l="0.78u"), x_tie - 0.6, y)

# ROW 3: PMOS
x = pmos_start = nmos_end + 3.0
for name in PMOS_ROW:
    offsets, right, _ = pin_offsets(name, "pmos")
    x = fit(2, offsets, x + 1.0, True)
    draw_transistor(name, "pmos", x, -1.0)
    x += right
pmos_end = x + 0.6
place(pcell("ntap1", w=um(pmos_end - pmos_start), l="1u"), pmos_start, -1.6)
rect("nwell", pmos_start - 0.5, -2.1, pmos_end + 0.5, pmos_top + 0.8)
label("m1", "VDD", pmos_start + 0.5, -1.1)

# BUSES AND NET NAMES
tracks, xs = {}, {}
for number, order, low in ((2, BUS2, bus2_low), (1, BUS1, bus1_low)):
    found = bus(number, order, low)
    for net in found[1]:
        tracks.setdefault(net, found[0][net])
        xs.setdefault(net, min(found[1][net]))
for net in LABELS:
    if net not in ("XI", "VDD"):
        label("m2", net, xs[net] + 0.1, tracks[net])

box = top.dbbox()
top.transform(pya.DTrans(-box.left, -box.bottom))
layout.write(sys.argv[1])
