# ----------------------------------------------------------------------------
# trimdac.py  layout of the offset-trim DAC
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

KIT = os.environ["KLAYOUT_PATH"]
sys.path += [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

# ============================================================================
# Layers and rules
# ============================================================================
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1pin": (8, 2), "m3pin": (30, 2), "m1text": (8, 25), "m3text": (30, 25),
}
VIA = 0.19
VIA_PAD = 0.31
CONT = 0.16
POLY_PAD = 0.30
WIRE2 = 0.30

# unit row: two l=25u devices sharing the middle diffusion
UNIT_W = "0.4u"
UNIT_L = "25u"
UNIT_SHIFT = 25.38
ROW_LENGTH = 51.06
ROW_PITCH = 1.2
INNER_X = 0.15
MIDDLE_X = 25.53
OUTER_X = 50.91
SPINES = (12.85, 38.23)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("trimdac")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
cells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("m1", x, y, VIA_PAD)
    square("via1", x, y, VIA)
    square("m2", x, y, VIA_PAD)


def via2(x, y):
    square("m2", x, y, VIA_PAD)
    square("via2", x, y, VIA)
    square("m3", x, y, VIA_PAD)


def poly_contact(x, y):
    square("poly", x, y, POLY_PAD)
    square("cont", x, y, CONT)
    square("m1", x, y, VIA_PAD)


def place(kind, params, x, y, mirror=False):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", params).cell_index()
    code = db.DTrans.M90 if mirror else db.DTrans.R0
    top.insert(db.DCellInstArray(cells[key], db.DTrans(code, db.DVector(x, y))))


def label(layer, x, y, name, size=0.4):
    square(f"{layer}pin", x, y, size)
    top.shapes(index[f"{layer}text"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# ============================================================================
# Unit array
# ============================================================================
# Two columns of 58 unit rows face a central bus channel, with a column of
# dummies outside each and a dummy row at both ends. Every pair of slots
# mirrored through the array's centre belongs to one group, so each bit's
# centroid is the centre. The half units sit in the middle rows, bit 0 and
# its partner in the pref group beside them.
ROWS = 58
BUSES = ["bit5", "bit4", "bit3", "bit2", "bit1", "bit0", "half0", "half1", "pref", "VDD"]
BUS_X0 = 0.9
BUS_PITCH = 0.55
COLUMN_X = BUS_X0 + BUS_PITCH * len(BUSES) + 1.0
DUMMY_X = COLUMN_X + ROW_LENGTH + 3.0
EDGE = DUMMY_X + ROW_LENGTH + 1.5

# Well tap strips cross the array after rows 14 and 42, at mirrored places,
# because no point of a 51 um row may lie 20 um from a tap (LU.a).
STRIPS = (15, 43)
STRIP_GAP = 2.4
CONTACT_ROWS = 4


def row_y(row):
    return row * ROW_PITCH + STRIP_GAP * sum(row >= strip for strip in STRIPS)


BOTTOM_RAIL = (row_y(-1) - 3.0, row_y(-1) - 1.8)
TOP_RAIL = (row_y(ROWS) + 2.2, row_y(ROWS) + 3.4)
STRIP_Y = [row_y(strip) - STRIP_GAP / 2 - 0.6 for strip in STRIPS]
SEGMENTS = [(-1, STRIPS[0] - 1), (STRIPS[0], STRIPS[1] - 1), (STRIPS[1], ROWS)]

# channels of Metal3 tracks under the array, one slot a net
TRACK_PITCH = 0.8
CHANNEL_A = BOTTOM_RAIL[0] - 1.8
CHANNEL_A_SLOTS = {"pref": 0, "bit5": 1, "bit4": 2, "bit3": 3, "bit2": 4, "bit1": 5, "bit0": 6,
                   "half0": 7, "half1": 8, "pa": 2, "nb": 4, "vca": 5, "VSSA": 7}
CHANNEL_C_NETS = ["na", "VBN", "vca", "pa", "nb", "pref", "vcb"]
SWITCH_Y = CHANNEL_A - 8 * TRACK_PITCH - 3.6
CHANNEL_B = SWITCH_Y - 3.0
CHANNEL_B_NETS = ["TA", "TB", "VSS", "SEARCH", "searchb"] + [f"TRIM{bit}" for bit in range(6)] + \
                 [f"trimb{bit}" for bit in range(6)]
DRIVER_Y = CHANNEL_B - TRACK_PITCH * len(CHANNEL_B_NETS) - 2.5
tracks = {}


def track_y(channel, net):
    if channel == "A":
        return CHANNEL_A - TRACK_PITCH * CHANNEL_A_SLOTS[net]
    if channel == "B":
        return CHANNEL_B - TRACK_PITCH * CHANNEL_B_NETS.index(net)
    return CHANNEL_C - TRACK_PITCH * CHANNEL_C_NETS.index(net)


def bus_x(net, side):
    return side * (BUS_X0 + BUS_PITCH * BUSES.index(net))


def slot_groups():
    """Group of every (side, row), side -1 for the left column."""
    centre = [ROWS // 2 - 1, ROWS // 2]
    groups = {(-1, centre[0]): "half0", (-1, centre[1]): "half0",
              (1, centre[0]): "half1", (1, centre[1]): "half1",
              (-1, centre[0] - 1): "bit0", (1, ROWS - centre[0]): "pref"}
    counts = {"pref": 24, "bit5": 16, "bit4": 8, "bit3": 4, "bit2": 2, "bit1": 1}
    free = [row for row in range(ROWS) if (-1, row) not in groups]

    # each group evenly along the free rows
    places = []
    for name, count in counts.items():
        places += [((i + 0.5) / count, name) for i in range(count)]
    for row, (_, name) in zip(free, sorted(places)):
        groups[(-1, row)] = name
        groups[(1, ROWS - 1 - row)] = name
    return groups


def unit_row(x0, y0, side):
    params = {"w": UNIT_W, "l": UNIT_L, "ng": "1"}
    place("pmos", params, x0, y0, mirror=side < 0)
    place("pmos", params, x0 + side * UNIT_SHIFT, y0, mirror=side < 0)

    # the shared middle contact alone is under Metal1's minimum area
    x = x0 + side * MIDDLE_X
    box("m1", x - 0.08, y0 - 0.1, x + 0.08, y0 + 0.5)


def at(side, offset):
    return side * (COLUMN_X + offset)


def inner_stub(side, row, net):
    y0 = row_y(row)
    xb = bus_x(net, side)
    box("m1", xb - side * VIA_PAD / 2, y0, at(side, INNER_X + 0.08), y0 + 0.4)
    via1(xb, y0 + 0.2)


def outer_stub(side, row):
    y0 = row_y(row)
    box("m1", at(side, OUTER_X - 0.08), y0, at(side, ROW_LENGTH + 0.9), y0 + 0.4)


def spine(x, tie, segments):
    """Gate poly down a column, broken at the tap strips; tie connects each segment."""
    for first, last in segments:
        box("poly", x - 0.25, row_y(first) - 0.18, x + 0.25, row_y(last) + 0.58)
        tie(x, first, last)


def pref_tie(x, first, last):
    for row in range(first, last, CONTACT_ROWS):
        y = row_y(row) + 0.8
        poly_contact(x, y)
        via1(x, y)


def vdd_tie(x, first, last):
    # contact in the gap next to the strip or rail that the segment touches
    if last < ROWS:
        y = row_y(last) + 0.8
        box("poly", x - 0.25, row_y(last) + 0.5, x + 0.25, y)
    else:
        y = row_y(first) - 0.4
        box("poly", x - 0.25, y, x + 0.25, row_y(first))
    poly_contact(x, y)
    strip = min(STRIP_Y, key=lambda level: abs(level - y))
    box("m1", x - 0.15, y, x + 0.15, strip + 0.5)


groups = slot_groups()
for side in (-1, 1):
    for row in range(-1, ROWS + 1):
        unit_row(at(side, 0), row_y(row), side)

    # inner ends
    for row in range(ROWS):
        group = groups[(side, row)]
        if group in ("half0", "half1") and row == ROWS // 2:
            inner_stub(side, row, "VDD")
        else:
            inner_stub(side, row, group)

    # outer ends on the VDD bar, except where the half units turn round
    for row in range(-1, ROWS + 1):
        if groups.get((side, row)) not in ("half0", "half1"):
            outer_stub(side, row)
    box("m1", at(side, ROW_LENGTH + 0.5), BOTTOM_RAIL[1], at(side, ROW_LENGTH + 0.9), TOP_RAIL[0])
    turn = ROWS // 2 - 1
    box("m1", at(side, OUTER_X - 0.08), row_y(turn), at(side, OUTER_X + 0.08), row_y(turn + 1) + 0.4)

    # end dummies tie every terminal to the VDD rails
    for row, rail in ((-1, BOTTOM_RAIL[1]), (ROWS, TOP_RAIL[0])):
        y0 = row_y(row)
        for offset in (INNER_X, MIDDLE_X):
            box("m1", at(side, offset - 0.08), y0 + 0.2, at(side, offset + 0.08), rail)

    # gate spines, strapped to pref on Metal2
    for offset in SPINES:
        x = at(side, offset)
        spine(x, pref_tie, [(max(first, 0), min(last, ROWS - 1)) for first, last in SEGMENTS])

        # the end dummies' gates go to VDD, or netgen keeps them as one device
        for row, step in ((-1, -1), (ROWS, 1)):
            y0 = row_y(row)
            edge, y = (y0 - 0.18, y0 - 0.8) if step < 0 else (y0 + 0.58, y0 + 1.2)
            box("poly", x - 0.15, min(edge, y), x + 0.15, max(edge, y))
            poly_contact(x, y)
            rail = BOTTOM_RAIL[1] if step < 0 else TOP_RAIL[0]
            box("m1", x - 0.15, y, x + 0.15, rail)
        box("m2", x - WIRE2 / 2, track_y("A", "pref"), x + WIRE2 / 2, row_y(ROWS - 3) + 0.8)

    # central buses, down to their tracks in channel A
    for net in BUSES:
        x = bus_x(net, side)
        bottom = (BOTTOM_RAIL[0] + BOTTOM_RAIL[1]) / 2 if net == "VDD" else track_y("A", net)
        box("m2", x - 0.1, bottom, x + 0.1, row_y(ROWS - 1) + 0.4)

    # ---- dummy columns --------------------------------------------------------
    # every terminal and gate on VDD
    x0 = side * DUMMY_X
    for row in range(-1, ROWS + 1):
        unit_row(x0, row_y(row), side)
    for offset in (INNER_X, MIDDLE_X, OUTER_X):
        x = x0 + side * offset
        box("m1", x - 0.08, BOTTOM_RAIL[1], x + 0.08, TOP_RAIL[0])
    for offset in SPINES:
        spine(x0 + side * offset, vdd_tie, SEGMENTS)

    # implant over each segment of both columns
    for x1 in (at(side, 0), x0):
        for first, last in SEGMENTS:
            box("psd", x1 - side * 0.18, row_y(first) - 0.3, x1 + side * (ROW_LENGTH + 0.18), row_y(last) + 0.7)

    # tap strips
    for x1 in (at(side, 1.5), x0 + side * 1.5):
        for y in STRIP_Y:
            place("ntap1", {"w": "48u", "l": "1u"}, min(x1, x1 + side * 48.0), y)

# ---- VDD rails, strips and the array's well ----------------------------------------
for y1, y2 in [BOTTOM_RAIL, TOP_RAIL] + [(y + 0.1, y + 0.9) for y in STRIP_Y]:
    box("m1", -EDGE, y1, EDGE, y2)
for y1, y2 in (BOTTOM_RAIL, TOP_RAIL):
    x = -EDGE + 1.0
    while x < EDGE - 2.0:
        place("ntap1", {"w": "1u", "l": "1u"}, x, (y1 + y2) / 2 - 0.5)
        x += 10.0
box("nwell", -EDGE - 0.5, BOTTOM_RAIL[0] - 0.6, EDGE + 0.5, TOP_RAIL[1] + 0.6)


# ============================================================================
# Periphery
# ============================================================================
# Below the array lie channel A (Metal3 tracks for the bit lines, pref and
# the reference's own nets), the steering switches, channel B (TA, TB and
# the gate lines) and the switch drivers. The reference chain sits at the
# left under channel A. Each terminal drops a Via1 and runs on Metal2 to its
# track, so no two terminals of one channel share an x.


def to_track(x, y, channel, net):
    """Via1 at a terminal, Metal2 to the net's track, Via2 onto it."""
    level = track_y(channel, net)
    via1(x, y)
    box("m2", x - 0.1, y, x + 0.1, level)
    via2(x, level)
    tracks.setdefault((channel, net), []).append(x)


def device(kind, w, l, x, y):
    """Place a MOS; give its source and drain x, gate middle x, bottom and top."""
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    return {"s": x + 0.15, "d": x + l + 0.53, "g": x + 0.34 + l / 2, "bottom": y, "top": y + w,
            "gate": (x + 0.34, x + 0.34 + l)}


def gate_contact(mos, above, x=None):
    x = mos["g"] if x is None else x
    if above:
        y = mos["top"] + 0.65
        box("poly", mos["gate"][0], mos["top"], mos["gate"][1], y)
    else:
        y = mos["bottom"] - 0.65
        box("poly", mos["gate"][0], y, mos["gate"][1], mos["bottom"])
    box("poly", min(x - 0.15, mos["gate"][0]), y - 0.15, max(x + 0.15, mos["gate"][1]), y + 0.15)
    poly_contact(x, y)
    return x, y


def terminal_m1(x, y1, y2):
    box("m1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


# ---- bus lines onto channel A ----------------------------------------------------
for side in (-1, 1):
    for net in BUSES[:-1]:
        x = bus_x(net, side)
        via2(x, track_y("A", net))
        tracks.setdefault(("A", net), []).append(x)
    via1(bus_x("VDD", side), (BOTTOM_RAIL[0] + BOTTOM_RAIL[1]) / 2)
    for offset in SPINES:
        x = at(side, offset)
        via2(x, track_y("A", "pref"))
        tracks.setdefault(("A", "pref"), []).append(x)

# ---- steering switches -------------------------------------------------------
# bit k to TA when TRIMk is high (gate on trimbk), to TB when low
SWITCH_X0 = COLUMN_X + 1.0
SWITCH_PITCH = 2.2
switches = []
for bit in range(5, -1, -1):
    switches += [(f"bit{bit}", f"trimb{bit}", "TA"), (f"bit{bit}", f"TRIM{bit}", "TB")]
switches += [("half0", "VSS", "TB"), ("half1", "SEARCH", "TA"), ("half1", "searchb", "TB")]
for number, (source, gate, drain) in enumerate(switches):
    mos = device("pmos", 0.6, 0.13, SWITCH_X0 + SWITCH_PITCH * number, SWITCH_Y)
    terminal_m1(mos["s"], mos["top"], mos["top"] + 0.9)
    to_track(mos["s"], mos["top"] + 0.9, "A", source)
    gx, gy = gate_contact(mos, above=False)
    to_track(gx, gy, "B", gate)
    jog = mos["d"] + 0.9
    box("m1", mos["d"] - 0.08, mos["bottom"] - 0.3, jog + VIA_PAD / 2, mos["bottom"] - 0.1)
    terminal_m1(mos["d"], mos["bottom"], mos["bottom"] - 0.3)
    via1(jog, mos["bottom"] - 0.2)
    level = track_y("B", drain)
    box("m2", jog - 0.1, mos["bottom"] - 0.2, jog + 0.1, level)
    via2(jog, level)
    tracks.setdefault(("B", drain), []).append(jog)
SWITCH_END = SWITCH_X0 + SWITCH_PITCH * len(switches)

# switch well, its taps and the VDD feed from the array
SWITCH_RAIL = (SWITCH_Y - 1.9, SWITCH_Y - 1.3)
box("m1", bus_x("VDD", 1) - 0.2, SWITCH_RAIL[0], SWITCH_END, SWITCH_RAIL[1])
x = SWITCH_X0
while x < SWITCH_END - 1.0:
    place("ntap1", {"w": "1u", "l": "1u"}, x + 0.5, SWITCH_RAIL[0] - 0.2)
    x += 10.0
box("nwell", SWITCH_X0 - 1.0, SWITCH_RAIL[0] - 0.6, SWITCH_END + 0.5, SWITCH_Y + 0.91)
box("m2", bus_x("VDD", 1) - 0.1, (BOTTOM_RAIL[0] + BOTTOM_RAIL[1]) / 2, bus_x("VDD", 1) + 0.1, DRIVER_Y + 1.5)
via1(bus_x("VDD", 1), (SWITCH_RAIL[0] + SWITCH_RAIL[1]) / 2)

# ---- switch drivers ------------------------------------------------------------
DRIVER_X0 = SWITCH_END + 2.0
DRIVER_PITCH = 2.4
drivers = [("SEARCH", "searchb")] + [(f"TRIM{bit}", f"trimb{bit}") for bit in range(5, -1, -1)]
for number, (source, output) in enumerate(drivers):
    x0 = DRIVER_X0 + DRIVER_PITCH * number
    upper = device("pmos", 0.6, 0.13, x0, DRIVER_Y)
    lower = device("nmos", 0.3, 0.13, x0, DRIVER_Y - 1.6)
    box("poly", upper["gate"][0], lower["top"], upper["gate"][1], upper["bottom"])
    gy = DRIVER_Y - 0.8
    box("poly", upper["g"] - 0.15, gy - 0.15, upper["g"] + 0.15, gy + 0.15)
    poly_contact(upper["g"], gy)
    to_track(upper["g"], gy, "B", source)

    # output: both drains out to one Metal1 line
    out = upper["d"] + 0.4
    box("m1", upper["d"] - 0.08, upper["bottom"] + 0.1, out + 0.08, upper["bottom"] + 0.5)
    box("m1", lower["d"] - 0.08, lower["bottom"], out + 0.08, lower["top"])
    terminal_m1(out, lower["bottom"], upper["bottom"] + 0.5)
    to_track(out, gy, "B", output)

    # sources to the rails
    terminal_m1(upper["s"], upper["top"], DRIVER_Y + 1.2)
    terminal_m1(lower["s"], lower["bottom"], DRIVER_Y - 2.6)
DRIVER_END = DRIVER_X0 + DRIVER_PITCH * len(drivers)
box("m1", bus_x("VDD", 1) - 0.2, DRIVER_Y + 1.2, DRIVER_END, DRIVER_Y + 1.8)
via1(bus_x("VDD", 1), DRIVER_Y + 1.5)
box("m1", DRIVER_X0 - 1.0, DRIVER_Y - 3.2, DRIVER_END, DRIVER_Y - 2.6)
for x in (DRIVER_X0, DRIVER_X0 + 9.0):
    place("ntap1", {"w": "1u", "l": "1u"}, x, DRIVER_Y + 1.0)
    place("ptap1", {"w": "1u", "l": "1u"}, x, DRIVER_Y - 3.4)
box("nwell", DRIVER_X0 - 1.0, DRIVER_Y - 0.6, DRIVER_END + 0.5, DRIVER_Y + 2.3)

# VSS gate line of the half switch, from the driver rail
vss_x = DRIVER_END - 0.5
via1(vss_x, DRIVER_Y - 2.9)
box("m2", vss_x - 0.1, DRIVER_Y - 2.9, vss_x + 0.1, track_y("B", "VSS"))
via2(vss_x, track_y("B", "VSS"))
tracks.setdefault(("B", "VSS"), []).append(vss_x)

# ---- unit reference -------------------------------------------------------------
# The pMOS fingers stand in one row under channel A with one poly bar for
# their gates, the start-up pull-up below them. The nMOS of the chain sit
# lower still and run down to channel C, which joins channel A at the left.
REFERENCE_TOP = CHANNEL_A - 8 * TRACK_PITCH - 2.0
P_PITCH = 5.5
P_END = -(COLUMN_X + 2.0)
P_X0 = P_END - 18 * P_PITCH
fingers = []
for number, drain in enumerate(["pa"] * 16 + ["nb", "vca"]):
    mos = device("pmos", 8, 4, P_X0 + P_PITCH * number, REFERENCE_TOP - 8)
    fingers.append(mos)
    to_track(mos["d"], mos["top"] - 0.2, "A", drain)
    terminal_m1(mos["s"], mos["bottom"], REFERENCE_TOP - 9.0)
bar_y = REFERENCE_TOP + 0.65
box("poly", fingers[0]["gate"][0], bar_y - 0.2, fingers[-1]["gate"][1], bar_y + 0.2)
for mos in fingers:
    box("poly", mos["gate"][0], mos["top"], mos["gate"][1], bar_y)
poly_contact(fingers[12]["g"], bar_y)
to_track(fingers[12]["g"], bar_y, "A", "pa")

# start-up pull-up: vca, shared diffusion, VDD; gates on VSS
PULL_Y = REFERENCE_TOP - 12.0
pull_x = -61.0
unit_row(pull_x, PULL_Y, 1)
terminal_m1(pull_x + INNER_X, PULL_Y + 0.4, PULL_Y + 1.2)
box("m1", pull_x + INNER_X - 0.08, PULL_Y + 1.0, pull_x + 3.0, PULL_Y + 1.3)
to_track(pull_x + 3.0, PULL_Y + 1.15, "A", "vca")
terminal_m1(pull_x + OUTER_X, PULL_Y + 0.4, REFERENCE_TOP - 9.0)
for offset in SPINES:
    x = pull_x + offset
    box("poly", x - 0.25, PULL_Y - 0.8, x + 0.25, PULL_Y)
    poly_contact(x, PULL_Y - 0.8)
box("m1", pull_x + SPINES[0], PULL_Y - 0.95, pull_x + SPINES[1], PULL_Y - 0.65)
to_track(pull_x + SPINES[0], PULL_Y - 0.8, "A", "VSSA")

REF_RAIL = (REFERENCE_TOP - 10.2, REFERENCE_TOP - 9.0)
box("m1", P_X0 - 0.5, REF_RAIL[0], P_END, REF_RAIL[1])
box("nwell", P_X0 - 1.5, PULL_Y - 0.31 - 0.3, P_END, REFERENCE_TOP + 1.2)
box("psd", pull_x - 0.18, PULL_Y - 0.3, pull_x + ROW_LENGTH + 0.18, PULL_Y + 0.7)
x = P_X0 + 1.0
while x < P_END - 2.0:
    place("ntap1", {"w": "1u", "l": "1u"}, x, REF_RAIL[0] + 0.1)
    x += 10.0

# VDD to the reference well from the array's rail
vdd_x = -(COLUMN_X - 0.7)
box("m2", vdd_x - 0.1, REF_RAIL[1] - 0.3, vdd_x + 0.1, BOTTOM_RAIL[1] - 0.6)
via1(vdd_x, BOTTOM_RAIL[1] - 0.6)
via1(vdd_x, REF_RAIL[1] - 0.3)
box("m1", P_END - 0.5, REF_RAIL[0], vdd_x + 0.2, REF_RAIL[1])

# nMOS of the chain: four VBN finger copies with their cascodes, the pref
# pair and the cascode bias diodes
N_Y = PULL_Y - 6.5
N_RAIL = (N_Y - 2.4, N_Y - 1.2)
CHANNEL_C = N_RAIL[0] - 1.0
nmos = []
for copy in range(4):
    x0 = -60.0 + 5.0 * copy
    nmos += [(2, 1, x0, {"d": "na", "g": "VBN", "s": "VSS"}, False),
             (4, 0.5, x0 + 2.3, {"d": "pa", "g": "vca", "s": "na"}, True)]
nmos += [(2, 16, -40.0, {"d": "nb", "g": "nb", "s": "VSS"}, False),
         (2, 16, -22.5, {"d": "pref", "g": "nb", "s": "VSS"}, False),
         (1, 2, -5.0, {"d": "vca", "g": "vca", "s": "vcb"}, False),
         (1, 2, -1.7, {"d": "vcb", "g": "vcb", "s": "VSS"}, True)]
for w, l, x0, nets, tab in nmos:
    mos = device("nmos", w, l, x0, N_Y)
    for part in ("s", "d"):
        if nets[part] == "VSS":
            terminal_m1(mos[part], mos["bottom"], N_RAIL[1])
        else:
            to_track(mos[part], mos["bottom"] + 0.2, "C", nets[part])
    gx, gy = gate_contact(mos, above=False, x=mos["d"] + 0.6 if tab else None)
    to_track(gx, gy, "C", nets["g"])
N_LEFT = P_X0 - 1.0
box("m1", N_LEFT, N_RAIL[0], 2.0, N_RAIL[1])
x = -58.0
while x < 0.0:
    place("ptap1", {"w": "1u", "l": "1u"}, x, N_RAIL[0] + 0.1)
    x += 10.0

# channel C joins channel A at the left edge
for number, net in enumerate(["pa", "nb", "vca", "pref"]):
    x = P_X0 - 2.0 - 0.6 * number
    level = track_y("C", net)
    via2(x, level)
    box("m2", x - 0.1, level, x + 0.1, track_y("A", net))
    via2(x, track_y("A", net))
    tracks[("C", net)].append(x)
    tracks[("A", net)].append(x)

# VSS of the pull-up gates, and the ground rail under everything
gnd_x = -62.0
level = track_y("A", "VSSA")
via2(gnd_x, level)
tracks.setdefault(("A", "VSSA"), []).append(gnd_x)
box("m2", gnd_x - 0.1, N_RAIL[1] - 0.3, gnd_x + 0.1, level)
via1(gnd_x, N_RAIL[1] - 0.3)
GROUND_Y = min(DRIVER_Y - 5.5, CHANNEL_C - TRACK_PITCH * len(CHANNEL_C_NETS) - 1.0)
GROUND = (GROUND_Y - 1.2, GROUND_Y)
box("m1", N_LEFT, GROUND[0], DRIVER_END + 1.0, GROUND[1])
box("m1", N_LEFT, GROUND[0], N_LEFT + 0.6, N_RAIL[1])
box("m1", DRIVER_END + 0.4, GROUND[0], DRIVER_END + 1.0, DRIVER_Y - 2.6)
box("m1", DRIVER_END - 0.2, DRIVER_Y - 3.2, DRIVER_END + 1.0, DRIVER_Y - 2.6)

# ---- tracks and ports ---------------------------------------------------------------
tracks[("C", "VBN")].append(N_LEFT)
for (channel, net), xs in tracks.items():
    y = track_y(channel, net)
    box("m3", min(xs) - VIA_PAD / 2, y - VIA_PAD / 2, max(xs) + VIA_PAD / 2, y + VIA_PAD / 2)
for net in ["TA", "TB", "SEARCH"] + [f"TRIM{bit}" for bit in range(6)]:
    xs = tracks[("B", net)]
    label("m3", max(xs), track_y("B", net), net, size=0.3)
label("m3", N_LEFT, track_y("C", "VBN"), "VBN", size=0.3)
label("m1", 0.0, (BOTTOM_RAIL[0] + BOTTOM_RAIL[1]) / 2, "VDD")
label("m1", 0.0, (GROUND[0] + GROUND[1]) / 2, "VSS")

layout.write(sys.argv[1])
