# ----------------------------------------------------------------------------
# disc.py  discriminator layout from the kit's PCells
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

kit = os.environ["KLAYOUT_PATH"]
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("disc")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY, CONT, NWELL = layer(5), layer(6), layer(31)
METAL1, VIA1, METAL2, VIA2, METAL3 = layer(8), layer(19), layer(10), layer(29), layer(30)
METAL2_PIN, METAL2_TEXT = layer(10, 2), layer(10, 25)

TRACK_PITCH = 0.7
WIRE = 0.3
EDGE = 0.6
DEVICE_GAP = 1.6
COLUMN_PITCH = 0.8
LANE_GAP = 0.8


def box(cell_layer, x1, y1, x2, y2):
    top.shapes(cell_layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cut, x, y):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ============================================================================
# Floor plan
# ============================================================================
# Each MOS entry: kind, total width, length, fingers, gate net, net of the
# even strips and its side, net of the odd strips and its side. Side "g" is
# the gate side, "f" the far side. Rows marked flipped face their gate side
# down. The input pair is an ABBA quad over rows A and B with dummies, and
# the stage-1 diodes are split into an ABBA line in row D. Rows C and D run
# stage by stage from left to right with each tail and VBP source beside its
# devices, which keeps the gain and latch nodes short.
DUMMY = ("nmos", 6, 0.5, 1, "VSS", "VSS", "f", "VSS", "g")


def pair_unit(gate, drain):
    return ("nmos", 6, 0.5, 1, gate, "t1", "f", drain, "g")


def diode_unit(drain):
    return ("pmos", 1.5, 0.4, 1, drain, "VDD", "f", drain, "g")


rows = [
    ("R", False, [("rppd", 13, "SO", "TA"), ("rppd", 34, "THR", "TB")]),
    ("A", False, [("ptap", "VSS", "g"), DUMMY,
                  pair_unit("TA", "d1"), pair_unit("TB", "d2"),
                  pair_unit("TB", "d2"), pair_unit("TA", "d1"), DUMMY, ("ptap", "VSS", "g")]),
    ("B", True, [("ptap", "VSS", "f"), DUMMY,
                 pair_unit("TB", "d2"), pair_unit("TA", "d1"),
                 pair_unit("TA", "d1"), pair_unit("TB", "d2"), DUMMY, ("ptap", "VSS", "f")]),
    ("C", False, [("ptap", "VSS", "f"),
                  ("nmos", 20, 1, 10, "VBN", "VSS", "g", "t1", "f"),
                  ("ptap", "VSS", "f"),
                  ("nmos", 8, 0.5, 2, "d1", "t3", "f", "f1", "g"),
                  ("nmos", 8, 0.5, 2, "d2", "t3", "f", "f2", "g"),
                  ("nmos", 16, 1, 8, "VBN", "VSS", "g", "t3", "f"),
                  ("ptap", "VSS", "f"),
                  ("nmos", 24, 1, 12, "VBN", "VSS", "g", "t2", "f"),
                  ("ptap", "VSS", "f"),
                  ("nmos", 2, 0.5, 1, "f1", "t2", "f", "e1", "g"),
                  ("nmos", 2, 0.5, 1, "f2", "t2", "f", "e2", "g"),
                  ("nmos", 1.4, 0.7, 1, "o1", "VSS", "f", "o1", "g"),
                  ("nmos", 1.4, 0.7, 1, "o1", "VSS", "f", "x", "g"),
                  ("nmos", 1.12, 0.7, 1, "x", "VSS", "f", "xb", "g"),
                  ("nmos", 1, 0.13, 1, "xb", "VSS", "f", "DOUT", "g"),
                  ("nmos", 0.3, 0.13, 1, "HYST", "VSS", "f", "hystb", "g"),
                  ("ptap", "VSS", "f")]),
    ("D", True, [("ntap", "VDD", "f"),
                 ("pmos", 12, 1, 3, "VBP", "VDD", "f", "d1", "g"),
                 diode_unit("d1"), diode_unit("d2"), diode_unit("d2"), diode_unit("d1"),
                 ("pmos", 12, 1, 3, "VBP", "VDD", "f", "d2", "g"),
                 ("ntap", "VDD", "f"),
                 ("pmos", 12, 1, 3, "VBP", "VDD", "f", "f1", "g"),
                 ("pmos", 3.5, 0.4, 1, "f1", "VDD", "f", "f1", "g"),
                 ("pmos", 3.5, 0.4, 1, "f2", "VDD", "f", "f2", "g"),
                 ("pmos", 12, 1, 3, "VBP", "VDD", "f", "f2", "g"),
                 ("ntap", "VDD", "f"),
                 ("pmos", 1, 0.13, 1, "e1", "VDD", "f", "o1", "g"),
                 ("pmos", 1, 0.13, 1, "e1", "VDD", "f", "e1", "g"),
                 ("pmos", 1.9, 0.13, 1, "e2", "hs", "f", "e1", "g"),
                 ("pmos", 4, 0.13, 2, "hystb", "hs", "f", "VDD", "g"),
                 ("pmos", 1.9, 0.13, 1, "e1", "hs", "f", "e2", "g"),
                 ("pmos", 1, 0.13, 1, "e2", "VDD", "f", "e2", "g"),
                 ("pmos", 1, 0.13, 1, "e2", "VDD", "f", "x", "g"),
                 ("ntap", "VDD", "f"),
                 ("pmos", 8, 1, 2, "VBP", "VDD", "f", "xb", "g"),
                 ("pmos", 2, 0.13, 1, "xb", "VDD", "f", "DOUT", "g"),
                 ("pmos", 0.6, 0.13, 1, "HYST", "VDD", "f", "hystb", "g"),
                 ("ntap", "VDD", "f")]),
]

PORTS = ["SO", "THR", "TA", "TB", "HYST", "DOUT", "VBN", "VBP", "VDD", "VSS"]


# ============================================================================
# Devices
# ============================================================================
def um(value):
    return "%gu" % value


def pcell(entry):
    kind = entry[0]
    if kind in ("nmos", "pmos"):
        params = {"w": um(entry[1]), "l": um(entry[2]), "ng": str(entry[3])}
    elif kind == "rppd":
        # turned to lie along the row, with a pad at each end
        body = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": um(entry[1])})
        holder = layout.create_cell("rppd_%g" % entry[1])
        holder.insert(db.DCellInstArray(body.cell_index(), db.DCplxTrans(1, 90, False, 0, 0)))
        return holder
    else:
        # a 1 um tap keeps the ntap's buried layer legal (NBL.a)
        kind, params = kind + "1", {"w": "1u", "l": "1u"}
    return layout.create_cell(kind, "SG13_dev", params)


def shapes_of(cell, cell_layer):
    # PCells may repeat a shape, so duplicates are dropped
    found = {}
    for item in cell.begin_shapes_rec(cell_layer):
        shape_box = item.shape().bbox().transformed(item.trans()).to_dtype(layout.dbu)
        found[(round(shape_box.left, 3), round(shape_box.bottom, 3))] = shape_box
    return [found[key] for key in sorted(found)]


# Local terminals: (net, x, y of the strip end, side); gate side is +y.
def terminals(entry, cell):
    kind = entry[0]
    if kind == "rppd":
        pads = shapes_of(cell, METAL1)
        return [(entry[2], pads[0].center().x, pads[0].top, "g"),
                (entry[3], pads[-1].center().x, pads[-1].top, "g")], []
    if kind in ("ptap", "ntap"):
        pad = shapes_of(cell, METAL1)[0]
        side = entry[2]
        return [(entry[1], pad.center().x, pad.top if side == "g" else pad.bottom, side)], []
    _, width, _, fingers, gate, even_net, even_side, odd_net, odd_side = entry
    finger = width / fingers
    strips = [strip for strip in shapes_of(cell, METAL1) if abs(strip.height() - finger) < 1e-3]
    result = []
    for index, strip in enumerate(strips):
        net, side = (even_net, even_side) if index % 2 == 0 else (odd_net, odd_side)
        result.append((net, strip.center().x, strip.top - 0.3 if side == "g" else strip.bottom + 0.3, side))

    # gate bar along the gate ends, contacted left of the device
    gates = shapes_of(cell, GATPOLY)
    bar_low, bar_high = finger + 0.10, finger + 0.46
    extra = [(GATPOLY, -0.72, bar_low, gates[-1].right, bar_high),
             (CONT, -0.64, finger + 0.20, -0.48, finger + 0.36),
             (METAL1, -0.71, finger + 0.13, -0.41, finger + 0.43)]
    result.append((gate, -0.56, finger + 0.13, "g"))
    return result, extra


# ============================================================================
# Placement
# ============================================================================
placed = []          # (row name, net, x, y of the strip end, faces up)
row_extent = {}
y_cursor = 0.0

row_bodies = []
for name, flipped, entries in rows:
    cells = [pcell(entry) for entry in entries]
    low = min(-1.0, *(cell.dbbox().bottom for cell in cells))
    high = max(cell.dbbox().top for cell in cells) + 0.6
    row_bodies.append((name, flipped, entries, cells, low, high))

# Channels sit between the rows. Each row owns the tracks on its side of a
# channel, so wires from the two rows never meet inside a channel.
channel_nets = {}
for name, flipped, entries, cells, low, high in row_bodies:
    for entry, cell in zip(entries, cells):
        for net, _, _, side in terminals(entry, cell)[0]:
            faces_up = (side == "g") != flipped
            channel_nets.setdefault((name, faces_up), [])
            if net not in channel_nets[(name, faces_up)]:
                channel_nets[(name, faces_up)].append(net)

# The latch nodes take the tracks nearest their devices
TRACK_ORDER = {
    ("C", True): ["VSS", "e1", "e2", "o1", "x", "f1", "VBN", "f2", "d1", "xb", "d2"],
    ("D", False): ["e1", "o1", "e2", "x", "d1", "VBP", "d2", "f1", "f2"],
}
for key, order in TRACK_ORDER.items():
    channel_nets[key].sort(key=lambda net: order.index(net) if net in order else len(order))


# Terminal spans along x, ahead of placement, for the columns and lanes
terminal_span = {}
for name, flipped, entries, cells, low, high in row_bodies:
    x = 0.0
    for entry, cell in zip(entries, cells):
        for net, term_x, _, side in terminals(entry, cell)[0]:
            point_x = x - cell.dbbox().left + term_x
            span = terminal_span.setdefault((name, (side == "g") != flipped, net), [point_x, point_x])
            span[0], span[1] = min(span[0], point_x), max(span[1], point_x)
        x += cell.dbbox().width() + DEVICE_GAP

# Nets on several tracks meet on one Metal3 column near the middle of their
# connections, which keeps the slow latch and gain nodes short.
nets_tracks, nets_x = {}, {}
for (name, faces_up, net), (left, right) in terminal_span.items():
    nets_tracks.setdefault(net, []).append((name, faces_up))
    nets_x.setdefault(net, []).extend([left, right])
column_x = {}
wanted = sorted((sorted(nets_x[net])[len(nets_x[net]) // 2], net)
                for net in nets_tracks if len(nets_tracks[net]) > 1)

# a close neighbour column goes between complementary columns
PAIRS = {"TA": "TB", "d1": "d2", "f1": "f2", "e1": "e2"}
PAIRS.update({second: first for first, second in list(PAIRS.items())})
for index in range(len(wanted) - 2):
    (first_x, first), (second_x, second), (third_x, _) = wanted[index:index + 3]
    if PAIRS.get(first) == second and second_x - first_x < 2 * COLUMN_PITCH and \
            third_x - second_x < 4 * COLUMN_PITCH:
        wanted[index + 1], wanted[index + 2] = wanted[index + 2], wanted[index + 1]

last = -1e9
for x, net in wanted:
    column_x[net] = max(x, last + COLUMN_PITCH)
    last = column_x[net]

# Track spans as drawn, out to the column and at least 1 um long
drawn_span = {}
for key, (left, right) in terminal_span.items():
    if key[2] in column_x:
        left, right = min(left, column_x[key[2]]), max(right, column_x[key[2]])
    drawn_span[key] = [left, max(right, left + 1.0)]

# In the busy channels nets that do not overlap share a lane, taken in the
# order above. Overlapping complementary nets keep a lane between them to
# cut their coupling.
def clashes(key, index):
    left, right = drawn_span[key]
    for other, other_index in lane.items():
        other_left, other_right = drawn_span[other]
        if other[:2] != key[:2] or left > other_right + LANE_GAP or other_left > right + LANE_GAP:
            continue
        if other_index == index or (PAIRS.get(key[2]) == other[2] and abs(other_index - index) < 2):
            return True
    return False


lane = {}
for (name, faces_up) in TRACK_ORDER:
    for net in channel_nets[(name, faces_up)]:
        index = 0
        while clashes((name, faces_up, net), index):
            index += 1
        lane[(name, faces_up, net)] = index
for key, nets in channel_nets.items():
    if key not in TRACK_ORDER:
        for index, net in enumerate(nets):
            lane[(key[0], key[1], net)] = index


def channel_height(name, faces_up):
    lanes = [index for (row, side, _), index in lane.items() if (row, side) == (name, faces_up)]
    return 2 * EDGE + TRACK_PITCH * max(lanes + [0])


track_y = {}
for name, flipped, entries, cells, low, high in row_bodies:
    below = channel_height(name, False) if (name, False) in channel_nets else 0.0
    base = y_cursor + below
    for net in channel_nets.get((name, False), []):
        track_y[(name, False, net)] = base - EDGE - TRACK_PITCH * lane[(name, False, net)]
    origin_y = base + (high if flipped else -low)
    x = 0.0
    for entry, cell in zip(entries, cells):
        bbox = cell.dbbox()
        trans = db.DCplxTrans(1, 0, flipped, x - bbox.left, origin_y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        terms, extra = terminals(entry, cell)
        for cell_layer, x1, y1, x2, y2 in extra:
            corner1, corner2 = trans * db.DPoint(x1, y1), trans * db.DPoint(x2, y2)
            box(cell_layer, corner1.x, corner1.y, corner2.x, corner2.y)
        for net, term_x, term_y, side in terms:
            point = trans * db.DPoint(term_x, term_y)
            placed.append((name, net, point.x, point.y, (side == "g") != flipped))
        x += bbox.width() + DEVICE_GAP
    row_extent[name] = (base, base + high - low, x)
    top_of_row = base + high - low
    for net in channel_nets.get((name, True), []):
        track_y[(name, True, net)] = top_of_row + EDGE + TRACK_PITCH * lane[(name, True, net)]
    y_cursor = top_of_row + (channel_height(name, True) if (name, True) in channel_nets else 0.0)

# n-well over the whole p-channel row
base, ceiling, width = row_extent["D"]
box(NWELL, -1.0, base - 0.2, width, ceiling + 0.2)


# ============================================================================
# Wires
# ============================================================================
# Strip or gate to its own track on Metal1, Via1 onto the Metal2 track.
for name, net, x, y, faces_up in placed:
    target = track_y[(name, faces_up, net)]
    end = target + (WIRE / 2 if faces_up else -WIRE / 2)
    box(METAL1, x - WIRE / 2, y, x + WIRE / 2, end)
    via(VIA1, x, target)

for (name, faces_up, net), (left, right) in drawn_span.items():
    y = track_y[(name, faces_up, net)]
    if net in column_x:
        via(VIA2, column_x[net], y)
    box(METAL2, left - WIRE / 2, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2)

for net, tracks in nets_tracks.items():
    if len(tracks) > 1:
        ys = [track_y[(name, faces_up, net)] for name, faces_up in tracks]
        x = column_x[net]
        box(METAL3, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)


# ============================================================================
# Port labels
# ============================================================================
for net in PORTS:
    name, faces_up = nets_tracks[net][0]
    y, x = track_y[(name, faces_up, net)], drawn_span[(name, faces_up, net)][1]
    box(METAL2_PIN, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    top.shapes(METAL2_TEXT).insert(db.DText(net, db.DTrans(db.DPoint(x, y))))

layout.write(sys.argv[1])
