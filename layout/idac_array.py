# DAC unit array layout

import os

# Letter map, top row first: M master, U unit, D dummy. Units are numbered in reading order.
PLAN = """
D D D D D
D U U U D
D U U U D
D M U M D
D U U U D
D U M U D
D U U U D
D D U D D
D U U U D
D U M U D
D U U U D
D M U M D
D U U U D
D U U U D
D D D D D
"""

# device and grid
WIDTH = 2.1
LENGTH = 17.0
PITCH_X = 18.5
PITCH_Y = 5.0
ORIGIN_X = 5.0

# vertical places in a row, from the bottom of its diffusion
RAIL = (-0.9, -0.4)
STUB = (0.9, 1.2)
GATE_LINE = (2.85, 3.15)
IB_LINE = (3.45, 3.75)
STRAP_TOP = 3.8

# contacts on the gate poly, bottom edges: above the diffusion, and down on the rail
GATE_CONTACT = 2.30
DUMMY_CONTACT = -0.80

# well tap under the rail of every device, for latch-up distance
TAP_X = 12.5
TAP_Y = -1.6

# drain tracks on Metal3, left to right above each device
TRACK_START = 2.0
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2

# spines on Metal3 at the left edge
SPINES = {"vdd": (0.5, 1.5), "gate": (2.0, 2.6), "ib": (3.1, 3.7)}

OUTPUT = os.environ.get("IDAC_GDS", "build/gds/idac_array.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("idac_array")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "nwell": (31, 0)}.items()}


def box(layer, left, bottom, right, top_edge):
    top.shapes(LAYERS[layer]).insert(pya.DBox(left, bottom, right, top_edge))


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, x, y):
    box("metal3_pin", x - 0.1, y - 0.3, x + 0.1, y)
    top.shapes(LAYERS["metal3_text"]).insert(pya.DText(name, pya.DTrans(x, y - 0.15)))


# read the plan
rows = [line.split() for line in PLAN.strip().splitlines()]
rows.reverse()
columns = len(rows[0])
print(f"idac_array: {len(rows)} rows of {columns}")

# place the kit's PCell once for each kind
transistor = layout.create_cell("pmos", "SG13_dev", {"w": WIDTH * 1e-6, "l": LENGTH * 1e-6, "ng": 1})
tap = layout.create_cell("ntap1", "SG13_dev", {"w": 1e-6, "l": 1e-6})

# contact columns and gate centre of the PCell
source_x = 0.15
drain_x = 17.53
gate_x = 0.34 + LENGTH / 2

# number the units in reading order, top row first
names = {}
unit = 0
for row in reversed(range(len(rows))):
    for column in range(columns):
        letter = rows[row][column]
        if letter == "U":
            names[row, column] = f"a{unit}"
            unit += 1
        elif letter == "M":
            names[row, column] = "am"
print(f"idac_array: {unit} units, {sum(name == 'am' for name in names.values())} master devices")

# give every column one track per net that it holds
tracks = {}
for column in range(columns):
    held = []
    for row in reversed(range(len(rows))):
        name = names.get((row, column))
        if name and name not in held:
            held.append(name)
    for index, name in enumerate(held):
        tracks[column, name] = ORIGIN_X + column * PITCH_X + TRACK_START + index * TRACK_PITCH

right_edge = ORIGIN_X + columns * PITCH_X
array_top = (len(rows) - 1) * PITCH_Y + STRAP_TOP + 1.6
array_bottom = RAIL[0] - 0.6

for row in range(len(rows)):
    y0 = row * PITCH_Y

    # draw rail and gate lines of the row
    box("metal1", SPINES["vdd"][0], y0 + RAIL[0], right_edge, y0 + RAIL[1])
    box("metal2", SPINES["gate"][0] - 0.1, y0 + GATE_LINE[0], right_edge, y0 + GATE_LINE[1])
    box("metal2", SPINES["ib"][0] - 0.1, y0 + IB_LINE[0], right_edge, y0 + IB_LINE[1])
    rail_y = y0 + sum(RAIL) / 2
    spine_x = sum(SPINES["vdd"]) / 2
    for dx in (-0.25, 0.25):
        via("via1", spine_x + dx, rail_y)
        via("via2", spine_x + dx, rail_y)
    box("metal2", spine_x - 0.4, rail_y - 0.2, spine_x + 0.4, rail_y + 0.2)
    via("via2", sum(SPINES["gate"]) / 2, y0 + sum(GATE_LINE) / 2)
    via("via2", sum(SPINES["ib"]) / 2, y0 + sum(IB_LINE) / 2)

    for column in range(columns):
        x0 = ORIGIN_X + column * PITCH_X
        top.insert(pya.DCellInstArray(transistor.cell_index(), pya.DTrans(x0, y0)))
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x0 + TAP_X, y0 + TAP_Y)))
        box("metal1", x0 + source_x - 0.08, y0 + RAIL[0], x0 + source_x + 0.08, y0)
        name = names.get((row, column))

        # tie a dummy's gate and drain to the rail
        if name is None:
            box("poly", x0 + gate_x - 0.15, y0 + RAIL[0] + 0.03, x0 + gate_x + 0.15, y0)
            box("cont", x0 + gate_x - 0.08, y0 + DUMMY_CONTACT, x0 + gate_x + 0.08, y0 + DUMMY_CONTACT + 0.16)
            box("metal1", x0 + drain_x - 0.08, y0 + RAIL[0], x0 + drain_x + 0.08, y0)
            continue

        # strap the gate up to its line
        box("poly", x0 + gate_x - 0.15, y0 + WIDTH, x0 + gate_x + 0.15, y0 + GATE_CONTACT + 0.23)
        box("cont", x0 + gate_x - 0.08, y0 + GATE_CONTACT, x0 + gate_x + 0.08, y0 + GATE_CONTACT + 0.16)
        box("metal1", x0 + gate_x - 0.15, y0 + GATE_CONTACT - 0.05, x0 + gate_x + 0.15, y0 + STRAP_TOP)
        line = IB_LINE if name == "am" else GATE_LINE
        via("via1", x0 + gate_x, y0 + sum(line) / 2)

        # take the drain to its own track
        stub_y = y0 + sum(STUB) / 2
        box("metal1", x0 + drain_x - 0.105, stub_y - 0.145, x0 + drain_x + 0.105, stub_y + 0.145)
        via("via1", x0 + drain_x, stub_y)
        box("metal2", x0 + TRACK_START - 0.1, y0 + STUB[0], x0 + drain_x + 0.155, y0 + STUB[1])
        via("via2", tracks[column, name], stub_y)

# draw tracks and spines to the top edge
master_x = [x for (_, name), x in tracks.items() if name == "am"]
for (column, name), x in tracks.items():
    box("metal3", x - TRACK_WIDTH / 2, array_bottom, x + TRACK_WIDTH / 2, array_top)
    if name != "am" or x == min(master_x):
        label(name, x, array_top)
for name, (left, right) in SPINES.items():
    box("metal3", left, array_bottom, right, array_top)
    label(name, (left + right) / 2, array_top)

# join the master tracks above the array
bar_y = (len(rows) - 1) * PITCH_Y + STRAP_TOP + 0.6
box("metal2", min(master_x) - 0.2, bar_y, max(master_x) + 0.2, bar_y + 0.3)
for x in master_x:
    via("via2", x, bar_y + 0.15)

# cover everything with one well
box("nwell", 0.0, array_bottom - 0.5, right_edge + 0.5, array_top + 0.5)

# write the cell
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print(f"idac_array: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
print(f"idac_array: wrote {OUTPUT}")
