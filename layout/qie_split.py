# ------------------------------------------------------------------------------
# qie_split.py    drawn splitter core from the kit's PCells
# ------------------------------------------------------------------------------
# This script generates build/gds/qie_split.gds (run by make layout).

import os
import sys

import pya

OUTPUT = os.path.join("build", "gds", "qie_split.gds")
LIBRARY = "SG13_dev"

# ==============================================================================
# Unit map
# ==============================================================================
# Interior of the 7 x 7 array, top row first, with D for a dummy unit. A ring
# of dummy units is added around it. No mirror-symmetric map gives zero sums in
# both axes, because the counts 27, 9, 3 and 9 are all odd, so this map has none.

UNIT_MAP = """
    1 D 1 1 2 1 1
    1 1 D D 1 2 3
    2 D 3 1 1 1 D
    1 1 2 4 2 1 2
    2 1 D 1 1 1 1
    1 D 1 1 2 1 1
    1 3 2 1 1 D D
"""

RANGE_UNITS = {1: 27, 2: 9, 3: 3, 4: 1}

# ==============================================================================
# Pitches and sizes (um)
# ==============================================================================

UNIT_PITCH_X = 6.30      # npn13G2 substrate rings abut
UNIT_PITCH_Y = 6.71
UNIT_RING_LEFT = -3.15   # outer edge of the PCell's substrate ring
UNIT_RING_BOTTOM = -3.13
UNIT_RING_TOP = 3.58

RES_PITCH = 2.0
RES_LENGTH = 169.0
DIVIDER_PITCH = 2.0
DIVIDER_TOP = [101.5, 101.5, 158.0, 158.0, 157.0]  # xrg1 (203u), then xrg2 (473u)

EMITTER_TRACK = 0.6      # M3 emitter verticals in a column
TRACK = 0.8              # collector tracks, wider than needed to cut their coupling
JOG_PITCH = 0.7          # fan-out levels, whose via pads may line up
WIRE = 0.3
VIA = 0.19
CUT = 0.16

FINGER_PITCH = 1.38      # sg13_hv_nmos, l = 1u, as the PCell spaces them
GUARD = 0.6              # width of the substrate guard ring

# ==============================================================================
# Layers
# ==============================================================================

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("qie_split")

LAYER_NUMBERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "metal1.pin": (8, 2),
    "via1": (19, 0), "metal2": (10, 0), "metal2.pin": (10, 2),
    "via2": (29, 0), "metal3": (30, 0), "metal3.pin": (30, 2),
    "via3": (49, 0), "metal4": (50, 0), "metal4.pin": (50, 2),
}
LAYERS = {name: layout.layer(*number) for name, number in LAYER_NUMBERS.items()}

# ==============================================================================
# Drawing helpers
# ==============================================================================

wire_length = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, net=None, width=WIRE):
    box(layer, x1, y - width / 2, x2, y + width / 2)
    if net:
        wire_length[net] = wire_length.get(net, 0.0) + abs(x2 - x1)


def vwire(layer, x, y1, y2, net=None, width=WIRE):
    box(layer, x - width / 2, y1, x + width / 2, y2)
    if net:
        wire_length[net] = wire_length.get(net, 0.0) + abs(y2 - y1)


def via(level, x, y):
    """Cut between metal level and level + 1, with 0.4 um landing pads."""
    half = VIA / 2
    box("via%d" % level, x - half, y - half, x + half, y + half)
    for metal in (level, level + 1):
        box("metal%d" % metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(low, high, x, y):
    for level in range(low, high):
        via(level, x, y)


def contacts(x1, y1, x2, y2, pitch=0.36):
    """Contact row or column inside the box, 0.07 um from its edges."""
    half = CUT / 2
    nx = max(1, int((x2 - x1 - 0.14 - CUT) / pitch) + 1)
    ny = max(1, int((y2 - y1 - 0.14 - CUT) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            box("cont", x0 + i * pitch - half, y0 + j * pitch - half,
                x0 + i * pitch + half, y0 + j * pitch + half)


def ptap(x1, y1, x2, y2, cut_margin=0.0):
    box("activ", x1, y1, x2, y2)
    box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    if x2 - x1 > y2 - y1:
        contacts(x1 + cut_margin, y1, x2 - cut_margin, y2, pitch=0.5)
    else:
        contacts(x1, y1 + cut_margin, x2, y2 - cut_margin, pitch=0.5)
    box("metal1", x1, y1, x2, y2)


def label(layer, net, x1, y1, x2, y2):
    box(layer + ".pin", x1, y1, x2, y2)
    top.shapes(LAYERS[layer + ".pin"]).insert(
        pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# a net name without a pin, for probes of the extracted netlist
def name_net(layer, net, x, y):
    top.shapes(LAYERS[layer]).insert(pya.DText(net, pya.DTrans(x, y)))


pcell_cache = {}


def place(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        cell = layout.create_cell(name, LIBRARY, params)
        if cell is None:
            sys.exit("qie_split: PCell %s not found in %s" % (name, LIBRARY))
        pcell_cache[key] = cell.cell_index()
    top.insert(pya.DCellInstArray(pcell_cache[key], pya.DTrans(x, y)))


# ==============================================================================
# Common-centroid check
# ==============================================================================

rows = [line.split() for line in UNIT_MAP.strip().splitlines()]
size = len(rows)
half_size = size // 2
unit_range = {}
for index, line in enumerate(rows):
    for column, token in enumerate(line):
        unit_range[(column - half_size, half_size - index)] = (
            0 if token == "D" else int(token))

errors = []
if size != 7 or any(len(line) != 7 for line in rows):
    errors.append("unit map is not 7 x 7")
if unit_range.get((0, 0)) != 4:
    errors.append("range 4 is not in the centre cell")
for number, count in RANGE_UNITS.items():
    cells = [cell for cell, value in unit_range.items() if value == number]
    if len(cells) != count:
        errors.append("range %d has %d units, not %d" % (number, len(cells), count))
    sum_x = sum(cell[0] for cell in cells)
    sum_y = sum(cell[1] for cell in cells)
    if sum_x or sum_y:
        errors.append("range %d centroid sums to (%d, %d), not (0, 0)"
                      % (number, sum_x, sum_y))
if errors:
    for error in errors:
        print("qie_split: " + error, file=sys.stderr)
    sys.exit(1)

# ==============================================================================
# Floor plan
# ==============================================================================
# Bottom to top: emitter resistors with the cascode-gate divider on their
# left, the emitter fan-out, the unit array, the cascodes, the clamps.

RES_Y = 0.0
GUARD_LEFT = 0.0
DIVIDER_X = GUARD_LEFT + GUARD + 2.4
RES_X = DIVIDER_X + 5 * DIVIDER_PITCH + 1.0   # dummy at index 0
RES_COUNT = 42
RES_CENTRE = RES_X + (RES_COUNT - 1) * RES_PITCH / 2 + 0.5

ARRAY_X = RES_CENTRE                           # centre unit origin


# array columns and rows count 0 to 8 from the bottom left, dummy ring included
def unit_x(column):
    return ARRAY_X + (column - 4) * UNIT_PITCH_X


def unit_origin(column, row):
    return unit_x(column), array_y + (row - 4) * UNIT_PITCH_Y


# each unit of a column has its own emitter vertical, ordered by row
def emitter_x(column, row):
    return unit_x(column) - 1.8 + EMITTER_TRACK * (row - 1)


# The resistors take the order of the emitter verticals, so the fan-out needs
# no crossing on one layer. Jogs that do not overlap share a level.
res_top = RES_Y + RES_LENGTH
emitters = []
for (cx, cy), number in unit_range.items():
    if number:
        emitters.append((cx + 4, cy + 4))
emitters.sort(key=lambda unit: emitter_x(*unit))

jogs = []
for index, (column, row) in enumerate(emitters):
    x_upper = emitter_x(column, row)
    x_lower = RES_X + (index + 1) * RES_PITCH + 0.5
    jogs.append((min(x_upper, x_lower) - 0.35, max(x_upper, x_lower) + 0.35,
                 x_upper, x_lower, column, row, index + 1))
level_end = []
jog_level = {}
for left, right, x_upper, x_lower, column, row, resistor in sorted(jogs):
    for level, end in enumerate(level_end):
        if left > end + 0.3:
            level_end[level] = right
            break
    else:
        level = len(level_end)
        level_end.append(right)
    jog_level[resistor] = level

FANOUT_BOTTOM = res_top + 1.5
fanout_top = FANOUT_BOTTOM + (len(level_end) - 1) * JOG_PITCH
array_bottom = fanout_top + 1.5
array_y = array_bottom + 4 * UNIT_PITCH_Y - UNIT_RING_BOTTOM
array_left = ARRAY_X - 4 * UNIT_PITCH_X + UNIT_RING_LEFT
array_right = ARRAY_X + 4 * UNIT_PITCH_X - UNIT_RING_LEFT
array_top = array_y + 4 * UNIT_PITCH_Y + UNIT_RING_TOP

TRUNK_X = [array_left - 1.2 - 1.2 * index for index in range(4)]   # c1..c4
TRUNK_X.append(TRUNK_X[3] - 2.4)                                     # base, kept clear of c4
track_left = TRUNK_X[4] - 0.3

# ==============================================================================
# Emitter resistors
# ==============================================================================
# One straight PCell a unit, so the drawn length is the schematic's.

for index in range(RES_COUNT):
    place("rhigh", {"w": "1u", "l": "169u"}, RES_X + index * RES_PITCH, RES_Y)

res_head_top = RES_Y + RES_LENGTH + 0.28
res_head_bottom = RES_Y - 0.28

# in rail along the bottom heads of the 40 active resistors
in_left = RES_X + RES_PITCH
in_right = RES_X + 40 * RES_PITCH + 1.0
box("metal1", in_left, RES_Y - 1.2, in_right, RES_Y - 0.15)
label("metal1", "in", in_left, RES_Y - 1.2, in_left + 1.0, RES_Y - 0.7)

# ==============================================================================
# Cascode-gate divider
# ==============================================================================
# xrg1 is two straight segments and xrg2 three, in series through their
# heads. LVS merges series resistors of one width.

divider_x = [DIVIDER_X + index * DIVIDER_PITCH for index in range(5)]
for x, length in zip(divider_x, DIVIDER_TOP):
    place("rhigh", {"w": "0.5u", "l": "%gu" % length}, x, RES_Y)


def divider_head(index, end):
    x = divider_x[index]
    y = RES_Y + DIVIDER_TOP[index] + 0.28 if end == "top" else RES_Y - 0.28
    return x + 0.25, y


def divider_strap(first, second, end):
    x1, y = divider_head(first, end)
    x2, _ = divider_head(second, end)
    box("metal1", x1 - 0.23, y - 0.13, x2 + 0.23, y + 0.13)


divider_strap(0, 1, "top")
divider_strap(1, 2, "bottom")       # vcg
divider_strap(2, 3, "top")
divider_strap(3, 4, "bottom")

vcas_x, vcas_y = divider_head(0, "bottom")
box("metal1", vcas_x - 0.23, vcas_y - 1.3, vcas_x + 0.23, vcas_y)
label("metal1", "vcas", vcas_x - 0.23, vcas_y - 1.3, vcas_x + 0.23, vcas_y - 0.8)

vcg_x = (divider_x[1] + divider_x[2]) / 2 + 0.25
box("metal1", vcg_x - 0.2, RES_Y - 1.7, vcg_x + 0.2, RES_Y - 0.15)
stack(1, 4, vcg_x, RES_Y - 1.4)

base_x, base_y = divider_head(4, "top")
stack(1, 4, base_x, base_y)

# ==============================================================================
# Emitter fan-out
# ==============================================================================

for left, right, x_upper, x_lower, column, row, resistor in jogs:
    y_level = FANOUT_BOTTOM + jog_level[resistor] * JOG_PITCH
    unit_y = unit_origin(column, row)[1]
    vwire("metal3", x_upper, y_level - 0.15, unit_y + 0.15)
    via(2, x_upper, y_level)
    hwire("metal2", x_upper, x_lower, y_level, width=0.4)
    via(1, x_lower, y_level)
    vwire("metal1", x_lower, res_head_top - 0.13, y_level + 0.15)

# dummy resistors to vss, right one on metal1, left one on metal2
for index in (0, RES_COUNT - 1):
    x = RES_X + index * RES_PITCH + 0.5
    for y in (res_head_top, res_head_bottom):
        if index == 0:
            via(1, x, y)
        else:
            box("metal1", x - 0.48, y - 0.13, x + 0.48, y + 0.13)

# ==============================================================================
# Unit array
# ==============================================================================

for column in range(9):
    for row in range(9):
        x, y = unit_origin(column, row)
        place("npn13G2", {"Nx": 1}, x, y)

# substrate ties on the vertical ring bands and the outer ring
band_bottom = array_bottom
band_top = array_top
for boundary in range(10):
    x = ARRAY_X + (boundary - 4) * UNIT_PITCH_X + UNIT_RING_LEFT
    if boundary == 0:
        x1, x2 = x, x + 0.5
    elif boundary == 9:
        x1, x2 = x - 0.5, x
    else:
        x1, x2 = x - 0.5, x + 0.5
    contacts(x1, band_bottom + 0.7, x2, band_top - 0.7, pitch=0.5)
    box("metal1", x1 + 0.1, band_bottom, x2 - 0.1, band_top)
for y1, y2 in ((array_bottom, array_bottom + 0.5), (array_top - 0.5, array_top)):
    contacts(array_left + 0.6, y1, array_right - 0.6, y2, pitch=0.5)
    box("metal1", array_left + 0.1, y1 + 0.1, array_right - 0.1, y2 - 0.1)

row_y = {}
for row in range(1, 8):
    row_y[row] = unit_origin(4, row)[1]


def collector_y(row, number):
    return row_y[row] + 1.3 + TRACK * (number - 1)


# base track close under the emitter pad, away from the c4 track of the row below
def base_y_of(row):
    return row_y[row] - 1.6


collector_net = {}
for (cx, cy), number in unit_range.items():
    if number:
        collector_net[(cx + 4, cy + 4)] = number

# Emitter nets get the schematic's names, e1 to e40 in range order. The units
# of a range are interchangeable, so LVS alone would name them at random.
emitter_net = {}
for number in range(1, 5):
    for unit in sorted(unit for unit, value in collector_net.items() if value == number):
        emitter_net[unit] = "e%d" % (len(emitter_net) + 1)

for column in range(9):
    for row in range(9):
        x, y = unit_origin(column, row)
        number = collector_net.get((column, row), 0)
        if number:
            track_y = collector_y(row, number)
            box("metal1", x - 0.15, y + 1.01, x + 0.15, track_y + 0.2)
            via(1, x, track_y)
            box("metal1", x - 0.2, base_y_of(row) - 0.2, x + 0.2, y - 1.02)
            via(1, x, base_y_of(row))
            upper = emitter_x(column, row)
            box("metal2", min(x - 0.925, upper - 0.25), y - 0.3,
                max(x + 0.925, upper + 0.25), y + 0.3)
            via(2, upper, y)
            name_net("metal3", emitter_net[(column, row)], upper, y)
        else:
            # dummy: collector, emitter and base strapped to the ring bands
            for y1, y2 in ((1.01, 1.25), (-0.3, 0.3), (-1.26, -1.02)):
                box("metal1", x - 2.8, y + y1, x + 2.8, y + y2)

# row tracks, all the same length
for row in range(1, 8):
    for number in range(1, 5):
        hwire("metal2", track_left, array_right, collector_y(row, number), "c%d" % number)
        via(2, TRUNK_X[number - 1], collector_y(row, number))
    hwire("metal2", track_left, array_right, base_y_of(row), "base")
    via(2, TRUNK_X[4], base_y_of(row))

# ==============================================================================
# Collector tracks and cascodes
# ==============================================================================

top_track_y = [array_top + 1.0 + TRACK * index for index in range(4)]

for number in range(1, 5):
    vwire("metal3", TRUNK_X[number - 1], collector_y(1, number) - 0.15,
          top_track_y[number - 1] + 0.15, "c%d" % number)
    via(2, TRUNK_X[number - 1], top_track_y[number - 1])

CASCODE_FINGERS = [27, 9, 3, 1]
SLOT = 4.4               # least width a range takes: clamp and ties
cascode_y = array_top + 5.1
cascode_x = []
x = array_left + 1.0
for fingers in CASCODE_FINGERS:
    device = fingers * FINGER_PITCH + 0.3
    slot = max(device, SLOT)
    cascode_x.append(x + (slot - device) / 2)
    x += slot + 2.5
row_right = max(array_right, x) + 1.0

for number in range(1, 5):
    hwire("metal2", track_left, row_right, top_track_y[number - 1], "c%d" % number)

# base trunk down to the divider
base_trunk_bottom = base_y_of(1) - 0.15
vwire("metal3", TRUNK_X[4], base_trunk_bottom - 1.0, base_y_of(7) + 0.15, "base")
label("metal3", "base", TRUNK_X[4] - 0.15, base_y_of(4) - 0.5,
      TRUNK_X[4] + 0.15, base_y_of(4) + 0.5)
base_jog_y = base_trunk_bottom - 0.85
via(3, TRUNK_X[4], base_jog_y)
hwire("metal4", base_x, TRUNK_X[4], base_jog_y, "base")
vwire("metal4", base_x, base_y, base_jog_y, "base")

gate_y = cascode_y + 1.7
tie_y = cascode_y + 2.6
stub_y = cascode_y + 4.0
vclamp_y = stub_y + 0.75
clamp_y = vclamp_y + 0.45
row_height = 20.0        # clamp width
vdd_y = clamp_y + row_height + 0.7
vss_y = clamp_y + row_height + 1.6
ptap_x = []
clamp_left = None

for number, (fingers, x0) in enumerate(zip(CASCODE_FINGERS, cascode_x), start=1):
    bus = "bus%d" % number
    # 1u/1u fingers, one array a range
    place("nmosHV", {"w": "%du" % fingers, "l": "1u", "ng": str(fingers)}, x0, cascode_y)
    strips = [x0 + 0.15 + FINGER_PITCH * index for index in range(fingers + 1)]
    sources = strips[0::2]
    drains = strips[1::2]
    for x in sources:
        box("metal1", x - 0.08, cascode_y - 1.1, x + 0.08, cascode_y)
    box("metal1", sources[0] - 0.08, cascode_y - 1.1, sources[-1] + 0.08, cascode_y - 0.8)
    # drains joined on metal3, away from the gates and sources
    for x in drains:
        box("via1", x - VIA / 2, cascode_y + 0.5 - VIA / 2, x + VIA / 2, cascode_y + 0.5 + VIA / 2)
        box("metal1", x - 0.145, cascode_y + 0.355, x + 0.145, cascode_y + 0.645)
        box("metal2", x - 0.2, cascode_y + 0.3, x + 0.2, cascode_y + 0.7)
        box("via2", x - VIA / 2, cascode_y + 0.5 - VIA / 2, x + VIA / 2, cascode_y + 0.5 + VIA / 2)
    box("metal3", drains[0] - 0.2, cascode_y + 0.35, drains[-1] + 0.2, cascode_y + 0.65)

    # gates joined by a poly strap above the device
    for index in range(fingers):
        gx = x0 + 0.34 + FINGER_PITCH * index
        box("gatpoly", gx, cascode_y + 1.0, gx + 1.0, cascode_y + 1.9)
        contacts(gx + 0.3, cascode_y + 1.55, gx + 0.7, cascode_y + 1.85)
    box("gatpoly", x0 + 0.34, cascode_y + 1.5,
        x0 + 0.34 + FINGER_PITCH * (fingers - 1) + 1.0, cascode_y + 1.9)

    # source down to its collector track
    source_x = sources[len(sources) // 2]
    via(1, source_x, cascode_y - 0.95)
    via(2, source_x, cascode_y - 0.95)
    vwire("metal3", source_x, top_track_y[number - 1] - 0.15, cascode_y - 0.95,
          "c%d" % number)
    via(2, source_x, top_track_y[number - 1])

    # drain straight up to the clamp of its own range
    drain_x = drains[len(drains) // 2]
    vwire("metal3", drain_x, cascode_y + 0.5, stub_y + 0.15, bus)
    via(2, drain_x, stub_y)

    # clamp centred on the riser, with a tie on each side
    cluster = 0.6 + 1.0 + 1.18 + 1.0 + 0.6
    x = drain_x - cluster / 2
    if clamp_left is None:
        clamp_left = x
    ptap_x.append(x)
    x += 0.6 + 1.0

    place("nmosHV", {"w": "20u", "l": "0.5u", "ng": "1"}, x, clamp_y)    # four alike
    source_x = x + 0.15
    gate_x = x + 0.59
    drain_x_clamp = x + 1.03
    vwire("metal1", source_x, stub_y, clamp_y, bus, width=0.16)
    via(1, source_x, stub_y)
    stub = [source_x, drain_x]
    box("gatpoly", gate_x - 0.25, clamp_y - 0.65, gate_x + 0.25, clamp_y)
    contacts(gate_x - 0.15, clamp_y - 0.6, gate_x + 0.15, clamp_y - 0.3)
    # narrow landing, so it clears the source strip beside it
    box("metal1", gate_x - 0.105, vclamp_y - 0.23, gate_x + 0.105, vclamp_y + 0.23)
    box("via1", gate_x - VIA / 2, vclamp_y - VIA / 2, gate_x + VIA / 2, vclamp_y + VIA / 2)
    vwire("metal1", drain_x_clamp, clamp_y + 20.0, vdd_y + 0.2, width=0.16)
    via(1, drain_x_clamp, vdd_y)
    x += 1.18 + 1.0
    ptap_x.append(x)
    x += 0.6 + 1.0

    hwire("metal2", min(stub) - 0.2, max(stub) + 0.2, stub_y, bus, width=0.4)
    label("metal2", bus, drain_x - 0.2, stub_y - 0.2, drain_x + 0.2, stub_y + 0.2)

clamp_right = ptap_x[-1] + 0.6
hwire("metal1", vcg_x - 0.2, row_right - 1.0, gate_y)
stack(1, 4, vcg_x, gate_y)
vwire("metal4", vcg_x, RES_Y - 1.4, gate_y)

hwire("metal2", clamp_left, clamp_right, vclamp_y, width=0.4)
label("metal2", "vclamp", clamp_left, vclamp_y - 0.2, clamp_left + 1.0, vclamp_y + 0.2)
hwire("metal2", clamp_left, clamp_right, vdd_y, width=0.4)
label("metal2", "vdd", clamp_left, vdd_y - 0.2, clamp_left + 1.0, vdd_y + 0.2)

for x in ptap_x:
    ptap(x, clamp_y, x + 0.6, clamp_y + row_height)
    vwire("metal1", x + 0.3, clamp_y + row_height, vss_y + 0.2, width=0.6)
    via(1, x + 0.3, vss_y)

# ==============================================================================
# Guard ring and vss
# ==============================================================================

ring_left = GUARD_LEFT
ring_right = max(row_right, RES_X + RES_COUNT * RES_PITCH) + 2.0
ring_bottom = RES_Y - 4.0
ring_top = vss_y + 1.5

ptap(ring_left, ring_bottom, ring_right, ring_bottom + GUARD)
ptap(ring_left, ring_top - GUARD, ring_right, ring_top)
ptap(ring_left, ring_bottom, ring_left + GUARD, ring_top, cut_margin=GUARD + 0.1)
ptap(ring_right - GUARD, ring_bottom, ring_right, ring_top, cut_margin=GUARD + 0.1)
label("metal1", "vss", ring_left, ring_bottom, ring_left + GUARD, ring_bottom + 1.0)

hwire("metal2", ring_left + 0.3, ring_right - 0.3, vss_y, width=0.4)
via(1, ring_left + 0.3, vss_y)
via(1, ring_right - 0.3, vss_y)

ptap(ring_left + GUARD, tie_y, ring_right - GUARD, tie_y + 0.6)

# array ring to the guard ring
mid_y = array_y
box("metal1", ring_left, mid_y - 0.3, array_left + 0.4, mid_y + 0.3)
box("metal1", array_right - 0.4, mid_y - 0.3, ring_right, mid_y + 0.3)

# dummy resistors
right_dummy = RES_X + (RES_COUNT - 1) * RES_PITCH + 0.5
for y in (res_head_top, res_head_bottom):
    box("metal1", right_dummy, y - 0.13, ring_right, y + 0.13)
    hwire("metal2", ring_left + 0.3, RES_X + 0.5, y)
    via(1, ring_left + 0.3, y)

# ==============================================================================
# Output
# ==============================================================================

for net in sorted(wire_length):
    print("qie_split: %-5s %8.1f um of routed wire" % (net, wire_length[net]))
bbox = top.dbbox()
print("qie_split: %.1f x %.1f um" % (bbox.width(), bbox.height()))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
