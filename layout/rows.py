import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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


class Drawing:
    """One cell drawn as rows of the kit's PCells, each row on a tap strip with its wiring
    channel above. Every terminal sends a Metal2 stub up to its net's Metal3 track in that
    channel, and a net met in more than one channel also has a Metal4 column on the right."""

    def __init__(self, name):
        self.name = name
        self.devices, self.ports = read_schematic(os.path.join(ROOT, "cells", f"{name}.spice"))
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.pcells = {}
        self.stubs = []      # (row, net, x, y)
        self.rows = []       # bottom of each row's channel

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, kind, params, x, y):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def boxes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        found = {polygon.bbox() for polygon in region.each()}
        return sorted((db.DBox(b) * self.layout.dbu for b in found), key=lambda b: (b.left, b.bottom))

    def via(self, lower, x, y):
        """A cut from metal `lower` to the next, with a square pad on both."""
        half = WIRE / 2
        self.box(f"Via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (METALS[lower - 1], METALS[lower]):
            self.box(metal, x - half, y - half, x + half, y + half)

    def mos(self, name, x, y, row):
        model, nets, params = self.devices[name]
        drain, gate, source, bulk = nets
        kind = "pmos" if model == "sg13_lv_pmos" else "nmos"
        assert bulk == ("VDD" if kind == "pmos" else "VSS"), name
        cell = self.place(kind, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}, x, y)
        active = max(self.boxes(cell, "Activ"), key=lambda b: b.area()).moved(db.DVector(x, y))
        height = active.height()

        # source and drain strips
        strips = [b.moved(db.DVector(x, y)) for b in self.boxes(cell, "Metal1")]
        for index, strip in enumerate(strips):
            centre = strip.center().x
            level = y + max(height - 0.2, height / 2)
            self.via(1, centre, level)
            self.stubs.append((row, drain if index % 2 == 0 else source, centre, level))

        # gate head: poly bar across the fingers and a contact to the right of the device
        head = y + height
        gate_x = active.right + 0.45
        gate_y = head + 0.65
        fingers = [b.moved(db.DVector(x, y)) for b in self.boxes(cell, "GatPoly")]
        for finger in fingers:
            self.box("GatPoly", finger.left, head, finger.right, head + 0.85)
        self.box("GatPoly", fingers[0].left, head + 0.45, gate_x + 0.2, head + 0.85)
        self.box("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        self.box("Metal1", gate_x - 0.18, gate_y - 0.18, gate_x + 0.18, gate_y + 0.18)
        self.via(1, gate_x, gate_y)
        self.stubs.append((row, gate, gate_x, gate_y))
        return active.right + GAP, head + 0.85

    def row(self, names, y, well=False):
        """A row of devices on a tap strip, with its channel above. Returns the row's right end."""
        index = len(self.rows)
        x, top_y = 2.0, y
        for name in names:
            x, head = self.mos(name, x, y, index)
            top_y = max(top_y, head)
        tap = "ntap1" if well else "ptap1"
        self.place(tap, {"w": f"{round(x - 0.5, 3)}u", "l": "1u"}, 0.5, y - 1.6)
        self.via(1, 1.0, y - 1.1)
        self.stubs.append((index, "VDD" if well else "VSS", 1.0, y - 1.1))
        if well:
            self.box("NWell", 0.0, y - 2.0, x + 0.5, top_y + 0.5)
        self.rows.append(top_y + 0.8)
        return x

    def label(self, text, net, x, y):
        if net in self.ports or net in self.probed:
            self.top.shapes(self.layer[text]).insert(db.DText(net, db.DTrans(x, y)))

    def draw(self, rows, cap_nets, caps, probed):
        """Places `rows` (lists of instance names, each with a flag for an NWell row) bottom
        to top, wires them, and stacks the capacitors `caps` to the right of the columns."""
        self.probed = probed

        # PLACEMENT
        channels = []
        y = 2.0
        right = 0.0
        for names, well in rows:
            right = max(right, self.row(names, y + (0.6 if well else 0.0), well))
            row_nets = list(dict.fromkeys(net for index, net, _, _ in self.stubs if index == len(self.rows) - 1))
            channels.append(row_nets)
            y = self.rows[-1] + TRACK * len(row_nets) + 2.6

        # COLUMNS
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
                track = self.rows[index] + TRACK * slot + WIRE / 2
                xs = [x for row_index, name, x, _ in self.stubs if row_index == index and name == net]
                for _, name, x, level in (s for s in self.stubs if s[0] == index and s[1] == net):
                    self.box("Metal2", x - WIRE / 2, level - WIRE / 2, x + WIRE / 2, track + WIRE / 2)
                    self.via(2, x, track)
                if net in columns:
                    xs.append(columns[net])
                    self.via(3, columns[net], track)
                    low, high = reach.get(net, (track, track))
                    reach[net] = (min(low, track), max(high, track))
                self.box("Metal3", min(xs) - WIRE / 2, track - WIRE / 2, max(max(xs), min(xs) + 0.6) + WIRE / 2,
                         track + WIRE / 2)
                if net not in columns:
                    self.label("Metal3.text", net, min(xs), track)

        # CAPACITORS
        # Stacked to the right of the columns. Each top plate takes a TopMetal1 spur from a via
        # stack on its net's column, and each bottom plate a Metal5 spur from the VSS column.
        cap_x = columns[cap_nets[-1]] + 4.0
        cap_y = 2.0
        for name in caps:
            model, (plate, bottom), params = self.devices[name]
            assert bottom == "VSS"
            height = float(params["l"].rstrip("u"))
            self.place("cmim", {"w": params["w"], "l": params["l"]}, cap_x, cap_y)
            spur = cap_y + height / 2
            self.place("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1},
                       columns[plate], spur)
            self.box("TopMetal1", columns[plate], spur - 1.0, cap_x + 2.0, spur + 1.0)
            base = cap_y + 1.5
            self.via(4, columns["VSS"], base)
            self.box("Metal5", columns["VSS"] - WIRE / 2, base - 1.0, cap_x + 1.0, base + 1.0)
            for net, level in ((plate, spur), ("VSS", base)):
                low, high = reach[net]
                reach[net] = (min(low, level), max(high, level))
            cap_y += height + 4.0

        for net, (low, high) in reach.items():
            x = columns[net]
            self.box("Metal4", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
            self.label("Metal4.text", net, x, low)

        missing = [net for net in self.ports if net not in counts]
        assert not missing, f"ports with no wire: {missing}"

        os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
        self.layout.write(os.path.join(ROOT, "build", "gds", f"{self.name}.gds"))
