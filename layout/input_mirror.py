import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GRID
# Rows of the mirror pair, bottom to top, inside the dummy ring. I diode side, O source side,
# D dummy. Each row holds one three-unit stack of each side, and over the three rows both
# sides take the same column sum, so both centroids fall on the grid's centre.
GRID = ["IOIDOIO",
        "OIIDOOI",
        "OIODIOI"]
GROUPS = {"I": "xdiode", "O": "xsource"}

# PERIPHERAL ROWS
CASCODES = ["xdiodecascode", "xsourcecascode"]
CASCODE_BIAS = [f"xcascodebias_{unit}" for unit in range(1, 9)]
STEERING_PMOS = ["xinverterp", "xpassp", "xdump"]
CANCEL = [f"xcancel_{unit}" for unit in range(1, 5)] + ["xcancelcascode", "xstack", "xinvertern", "xpassn"]
FEED = [[f"xcascodefeed_{unit}" for unit in units] for units in ((1, 2), (3, 4))]
DIODES = [[f"xcanceldiode_{unit}"] for unit in range(1, 5)]
CAPS = ["xcascodehold"]
PROBED = []

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
          "Metal3.text": (30, 25), "Metal4.text": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
WIRE = 0.3           # every Metal2 to Metal4 wire and via pad
TRACK = 0.6          # Metal3 track pitch in a channel
COLUMN = 0.8         # Metal4 column pitch
GAP = 1.1            # active to active between devices in a row


def read_schematic(path):
    devices, ports = {}, []
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            model = next(w for w in words if w.startswith(("sg13_", "cap_")))
            nets = words[1:words.index(model)]
            params = dict(w.split("=") for w in words[words.index(model) + 1:])
            devices[words[0]] = (model, nets, params)
    return devices, ports


DEVICES, PORTS = read_schematic(os.path.join(ROOT, "cells", "input_mirror.spice"))

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("input_mirror")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(kind, params, x, y):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    cell = pcells[key]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def boxes(cell, name):
    found = {polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layer[name])).merged().each()}
    return sorted((db.DBox(b) * layout.dbu for b in found), key=lambda b: (b.left, b.bottom))


def via(lower, x, y):
    """A cut from metal `lower` to the next, with a square pad on both."""
    half = WIRE / 2
    box(f"Via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (METALS[lower - 1], METALS[lower]):
        box(metal, x - half, y - half, x + half, y + half)


# WIRING BOOK
# Every terminal sends a Metal2 stub up to its net's Metal3 track in the channel above its
# row. A net met in more than one channel also has a Metal4 column on the right.
stubs = []           # (row, net, x, y)
rows = []            # bottom of each row's channel


def mos(name, x, y, row):
    model, nets, params = DEVICES[name]
    drain, gate, source, bulk = nets
    kind = "pmos" if model == "sg13_lv_pmos" else "nmos"
    assert bulk == ("VDD" if kind == "pmos" else "VSS"), name
    cell = place(kind, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}, x, y)
    active = max(boxes(cell, "Activ"), key=lambda b: b.area()).moved(db.DVector(x, y))
    height = active.height()

    # source and drain strips
    strips = [b.moved(db.DVector(x, y)) for b in boxes(cell, "Metal1")]
    for index, strip in enumerate(strips):
        centre = strip.center().x
        level = y + max(height - 0.2, height / 2)
        via(1, centre, level)
        stubs.append((row, drain if index % 2 == 0 else source, centre, level))

    # gate head: poly bar across the fingers and a contact to the right of the device
    head = y + height
    gate_x = active.right + 0.45
    gate_y = head + 0.65
    fingers = [b.moved(db.DVector(x, y)) for b in boxes(cell, "GatPoly")]
    for finger in fingers:
        box("GatPoly", finger.left, head, finger.right, head + 0.85)
    box("GatPoly", fingers[0].left, head + 0.45, gate_x + 0.2, head + 0.85)
    box("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    box("Metal1", gate_x - 0.18, gate_y - 0.18, gate_x + 0.18, gate_y + 0.18)
    via(1, gate_x, gate_y)
    stubs.append((row, gate, gate_x, gate_y))
    return active.right + GAP, head + 0.85


def row(names, y, well=False):
    """A row of devices on a tap strip, with its channel above. Returns the row's right end."""
    index = len(rows)
    x, top_y = 2.0, y
    for name in names:
        x, head = mos(name, x, y, index)
        top_y = max(top_y, head)
    tap = "ntap1" if well else "ptap1"
    place(tap, {"w": f"{round(x - 0.5, 3)}u", "l": "1u"}, 0.5, y - 1.6)
    via(1, 1.0, y - 1.1)
    stubs.append((index, "VDD" if well else "VSS", 1.0, y - 1.1))
    if well:
        box("NWell", 0.0, y - 2.0, x + 0.5, top_y + 0.5)
    rows.append(top_y + 0.8)
    return x


def array_names():
    """Instance names for the ring and the grid, bottom row first."""
    dummies = iter(range(1, 28))
    names = []
    width = len(GRID[0])
    for number, pattern in enumerate(["D" * width] + GRID + ["D" * width]):
        taken = {letter: 0 for letter in GROUPS}
        line = []
        for letter in "D" + pattern + "D":
            if letter == "D":
                line.append(f"xdummy{next(dummies)}")
                continue
            taken[letter] += 1
            line.append(f"{GROUPS[letter]}{number}_{taken[letter]}")
        names.append(line)
    return names


# PLACEMENT
NMOS_ROWS = [CANCEL] + FEED + DIODES
PMOS_ROWS = array_names() + [CASCODES, CASCODE_BIAS, STEERING_PMOS]
channels = []
y = 2.0
right = 0.0
for names in NMOS_ROWS + PMOS_ROWS:
    well = any(names is line for line in PMOS_ROWS)
    right = max(right, row(names, y + (0.6 if well else 0.0), well))
    row_nets = list(dict.fromkeys(net for index, net, _, _ in stubs if index == len(rows) - 1))
    channels.append(row_nets)
    y = rows[-1] + TRACK * len(row_nets) + 2.6

# COLUMNS
cap_nets = ["VSS", "cascode"]
counts = {}
for row_nets in channels:
    for net in row_nets:
        counts[net] = counts.get(net, 0) + 1
spread = [net for net in counts if counts[net] > 1 and net not in cap_nets]
columns = {net: right + 2.0 + COLUMN * index for index, net in enumerate(spread)}
for index, net in enumerate(cap_nets):
    columns[net] = right + 2.0 + COLUMN * len(spread) + 2.0 + 3.0 * index

# TRACKS AND STUBS
reach = {}
for index, row_nets in enumerate(channels):
    for slot, net in enumerate(row_nets):
        track = rows[index] + TRACK * slot + WIRE / 2
        xs = [x for row_index, name, x, _ in stubs if row_index == index and name == net]
        for _, name, x, level in (s for s in stubs if s[0] == index and s[1] == net):
            box("Metal2", x - WIRE / 2, level - WIRE / 2, x + WIRE / 2, track + WIRE / 2)
            via(2, x, track)
        if net in columns:
            xs.append(columns[net])
            via(3, columns[net], track)
            low, high = reach.get(net, (track, track))
            reach[net] = (min(low, track), max(high, track))
        box("Metal3", min(xs) - WIRE / 2, track - WIRE / 2, max(max(xs), min(xs) + 0.6) + WIRE / 2,
            track + WIRE / 2)
        if (net in PORTS or net in PROBED) and net not in columns:
            top.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(min(xs), track)))

# CAPACITORS
# Stacked to the right of the columns. Each top plate takes a TopMetal1 spur from a via
# stack on its net's column, and each bottom plate a Metal5 spur from the VSS column.
cap_x = columns[cap_nets[-1]] + 4.0
cap_y = 2.0
for name in CAPS:
    model, (plate, bottom), params = DEVICES[name]
    assert bottom == "VSS"
    height = float(params["l"].rstrip("u"))
    place("cmim", {"w": params["w"], "l": params["l"]}, cap_x, cap_y)
    spur = cap_y + height / 2
    place("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1},
          columns[plate], spur)
    box("TopMetal1", columns[plate], spur - 1.0, cap_x + 2.0, spur + 1.0)
    base = cap_y + 1.5
    via(4, columns["VSS"], base)
    box("Metal5", columns["VSS"] - WIRE / 2, base - 1.0, cap_x + 1.0, base + 1.0)
    for net, level in ((plate, spur), ("VSS", base)):
        low, high = reach[net]
        reach[net] = (min(low, level), max(high, level))
    cap_y += height + 4.0

for net, (low, high) in reach.items():
    x = columns[net]
    box("Metal4", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
    if net in PORTS or net in PROBED:
        top.shapes(layer["Metal4.text"]).insert(db.DText(net, db.DTrans(x, low)))

missing = [net for net in PORTS if net not in counts]
assert not missing, f"ports with no wire: {missing}"

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build", "gds", "input_mirror.gds"))
