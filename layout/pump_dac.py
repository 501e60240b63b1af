import os
import sys
from collections import defaultdict

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "hvtp": (78, 44),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}
CELL_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

# dimensions in nm
STRIP = 400
CUT = 170
CUT_PITCH = 360
ENDCAP = 150
PAD_GAP = 250
ISLAND_GAP = 340
STRAP = 320
TRACK_PITCH = 500
TRACK = 300
BAND_MARGIN = 350
RING_MARGIN = 450
RING_TAP = 450
RISER_PITCH = 800
RISER = 400
VSS_RISER = -1700
VDD_RISER = -2500

PORTS = ("vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 "
         "icp3 icp2 icp1 icp0 iref_cp iref_dac out").split()


def nm(value):
    return int(round(value * 200)) * 5


class Shapes:
    def __init__(self):
        self.boxes = defaultdict(list)

    def box(self, layer, x1, y1, x2, y2):
        self.boxes[layer].append(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def merge(self, other, transform):
        for layer, boxes in other.boxes.items():
            self.boxes[layer].extend(box.transformed(transform) for box in boxes)


def cut_column(low, high, pitch=CUT_PITCH):
    count = max(1, (high - low - CUT) // pitch + 1)
    start = (low + high) // 2 - ((count - 1) * pitch + CUT) // 2
    return [start + i * pitch for i in range(count)]


# devices

class Finger:
    def __init__(self, left, gate, right, width, length, lvt=False):
        self.left, self.gate, self.right = left, gate, right
        self.width, self.length, self.lvt = nm(width), nm(length), lvt


def unit_pairs(source, gate, drain, count, width, length, lvt=False):
    fingers = []
    for i in range(count):
        if i % 2 == 0:
            fingers.append(Finger(source, gate, drain, width, length, lvt))
        else:
            fingers.append(Finger(drain, gate, source, width, length, lvt))
    return fingers


class Gap:
    def __init__(self, space=0, at=None):
        self.space, self.at = nm(space), None if at is None else nm(at)


class Terminal:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


class Row:
    """fingers drawn with the diffusion from y = 0 up, gate contacts above it and diffusion straps going down"""

    def __init__(self, name, kind, items, gate_down=False, body=None):
        self.name, self.kind, self.gate_down = name, kind, gate_down
        self.body = body or ("vss" if kind == "n" else "vdd")
        self.shapes = Shapes()
        self.terminals = []
        self.draw(items)

    def strip(self, x, width, net):
        shapes = self.shapes
        shapes.box("diff", x, 0, x + STRIP, width)
        centre = x + STRIP // 2
        cuts = cut_column(60, width - 60)
        for y in cuts:
            shapes.box("licon", centre - CUT // 2, y, centre + CUT // 2, y + CUT)
            shapes.box("mcon", centre - CUT // 2, y, centre + CUT // 2, y + CUT)
        low, high = cuts[0] - 80, cuts[-1] + CUT + 80
        if high - low < 340:
            low, high = (low + high) // 2 - 170, (low + high) // 2 + 170
        shapes.box("li", centre - CUT // 2 - 80, low, centre + CUT // 2 + 80, high)
        self.terminals.append(Terminal(net, centre, cuts[-1] + CUT + 60, "diff"))

    def gate(self, x, finger, pad):
        shapes = self.shapes
        length, width = finger.length, finger.width
        shapes.box("diff", x, 0, x + length, width)
        centre = x + length // 2
        shapes.box("poly", x, -ENDCAP, x + length, pad + CUT + 80)
        shapes.box("poly", min(x, centre - 135), pad - 80, max(x + length, centre + 135), pad + CUT + 80)
        shapes.box("licon", centre - CUT // 2, pad, centre + CUT // 2, pad + CUT)
        shapes.box("mcon", centre - CUT // 2, pad, centre + CUT // 2, pad + CUT)
        shapes.box("li", centre - CUT // 2 - 80, pad - 80, centre + CUT // 2 + 80, pad + CUT + 80)
        self.terminals.append(Terminal(finger.gate, centre, pad - 60, "gate"))

    def draw(self, items):
        fingers = [item for item in items if isinstance(item, Finger)]
        top = max(finger.width for finger in fingers)
        pad = top + PAD_GAP
        self.pad = pad
        islands = []
        x = 0
        last = None
        for item in items:
            if isinstance(item, Gap):
                if last is not None:
                    x += STRIP
                    islands[-1][2] = x
                x = max(x + ISLAND_GAP + item.space, item.at if item.at is not None else 0)
                last = None
                continue
            finger = item
            left, right = finger.left, finger.right
            shared = (last is not None and last[0] == finger.width and last[2] == finger.lvt
                      and last[1] in (left, right))
            if shared and last[1] == right:
                left, right = right, left
            if not shared:
                if last is not None:
                    x += STRIP
                    islands[-1][2] = x
                    x += ISLAND_GAP
                islands.append([x, finger.width, None, finger.lvt])
                self.strip(x, finger.width, left)
            x += STRIP
            self.gate(x, finger, pad)
            x += finger.length
            self.strip(x, finger.width, right)
            last = (finger.width, right, finger.lvt)
        x += STRIP
        islands[-1][2] = x
        self.width = x
        implant = "nsdm" if self.kind == "n" else "psdm"
        self.shapes.box(implant, -125, -125, x + 125, top + 125)
        low_vt = [island for island in islands if island[3]]
        if low_vt:
            self.shapes.box("lvtn", low_vt[0][0] - 180, -ENDCAP - 180, low_vt[-1][2] + 180, top + 180)
        self.shapes.box("npc", -100, pad - 100, x + 100, pad + CUT + 100)
        self.ring(0, -ENDCAP, x, pad + CUT + 90)

    def ring(self, x1, y1, x2, y2):
        inner = (x1 - RING_MARGIN, y1 - RING_MARGIN, x2 + RING_MARGIN, y2 + RING_MARGIN)
        self.outer, corner = guard_ring(self.shapes, "psdm" if self.kind == "n" else "nsdm", inner)
        self.terminals.append(Terminal(self.body, corner.x, corner.y + 145, "diff"))
        if self.kind == "p":
            outer = self.outer
            self.shapes.box("nwell", outer[0] - 180, outer[1] - 180, outer[2] + 180, outer[3] + 180)


def guard_ring(shapes, implant, inner):
    outer = (inner[0] - RING_TAP, inner[1] - RING_TAP, inner[2] + RING_TAP, inner[3] + RING_TAP)
    sides = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
             (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])]
    for side in sides:
        shapes.box("tap", *side)
        shapes.box(implant, side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
        shapes.box("li", side[0] + 50, side[1] + 50, side[2] - 50, side[3] - 50)
    half = RING_TAP // 2
    for xc in (outer[0] + half, outer[2] - half):
        for y in cut_column(outer[1] + RING_TAP + 100, outer[3] - RING_TAP - 100, 510):
            shapes.box("licon", xc - CUT // 2, y, xc + CUT // 2, y + CUT)
    for yc in (outer[1] + half, outer[3] - half):
        for x in cut_column(outer[0] + RING_TAP + 100, outer[2] - RING_TAP - 100, 510):
            shapes.box("licon", x, yc - CUT // 2, x + CUT, yc + CUT // 2)
    corner = db.Point(outer[0] + half, outer[1] + half)
    shapes.centred("mcon", corner.x, corner.y, CUT, CUT)
    shapes.centred("met1", corner.x, corner.y, STRAP, 290)
    return outer, corner


# standard cells

NAND = "sky130_fd_sc_hd__nand2_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
CELL_WIDTH = 1380
PIN_Y = 1190
PINS = {NAND: {"A": (1145, 1645), "B": (225, -275), "Y": (685, 685)},
        INVERTER: {"A": (445, 245), "Y": (905, 1105)}}


class Logic:
    """steering gates in one row, pins taken up on metal3 to the band above"""

    def __init__(self, gates, start):
        self.shapes = Shapes()
        self.terminals = []
        self.placed = []
        x = start
        last_strap = -10 ** 9
        self.occupied = []
        self.well_tap(x)
        x += 460
        for gate in gates:
            kind, pins = gate[0], gate[1]
            if kind == "tap":
                self.well_tap(x)
                x += 460
                continue
            first = min(strap for _, strap in PINS[kind].values())
            origin = max(x, last_strap + RISER_PITCH - first)
            self.placed.append((kind, origin))
            self.occupied.append((origin, origin + CELL_WIDTH))
            for pin, net in pins.items():
                centre, strap = PINS[kind][pin]
                self.pin(origin + centre, origin + strap, net)
                last_strap = max(last_strap, origin + strap)
            x = origin + CELL_WIDTH
        self.well_tap(x)
        x += 460
        self.width = x
        self.shapes.box("met1", VDD_RISER - 300, -240, x, 240)
        self.shapes.box("met1", VDD_RISER - 300, 2480, x, 2960)
        self.shapes.box("nwell", start - 190, 1305, x + 190, 2910)
        self.shapes.box("hvtp", start, 1250, x, 2720)
        self.occupied.sort()
        for (_, end), (following, _) in zip(self.occupied, self.occupied[1:]):
            if following > end:
                self.shapes.box("nsdm", end, -190, following, 1015)
                self.shapes.box("psdm", end, 1355, following, 2910)
        for net, riser, y in (("vss", VSS_RISER, 0), ("vdd", VDD_RISER, 2720)):
            self.shapes.centred("via", riser, y, 150, 150)
            self.shapes.centred("met2", riser, y, 380, 380)
            self.shapes.centred("via2", riser, y, 200, 200)

    def pin(self, centre, strap, net):
        shapes = self.shapes
        shapes.centred("mcon", centre, PIN_Y, CUT, CUT)
        shapes.box("met1", min(centre, strap) - 160, PIN_Y - 160, max(centre, strap) + 160, PIN_Y + 160)
        shapes.centred("via", strap, PIN_Y, 150, 150)
        shapes.centred("met2", strap, PIN_Y, 380, 380)
        shapes.centred("via2", strap, PIN_Y, 200, 200)
        self.terminals.append(Terminal(net, strap, PIN_Y - 200, "up"))

    def well_tap(self, x):
        shapes = self.shapes
        self.occupied.append((x, x + 460))
        shapes.box("tap", x + 145, 320, x + 315, 845)
        shapes.box("tap", x + 145, 1525, x + 315, 2400)
        shapes.box("psdm", x, 190, x + 460, 975)
        shapes.box("nsdm", x, 1395, x + 460, 2530)
        shapes.box("li", x + 85, 0, x + 375, 810)
        shapes.box("li", x + 85, 1470, x + 375, 2720)
        shapes.box("li", x, -85, x + 460, 85)
        shapes.box("li", x, 2635, x + 460, 2805)
        for y in (555, 1645, 2110):
            shapes.box("licon", x + 145, y, x + 315, y + 170)
        for y in (-85, 2635):
            shapes.box("mcon", x + 145, y, x + 315, y + 170)


# matching

def interleave(counts):
    """spread each name's items evenly through one sequence"""
    keyed = []
    for name, count in counts.items():
        keyed += [((i + 0.5) / count, name) for i in range(count)]
    return [name for _, name in sorted(keyed, key=lambda item: item[0])]


def centroid(counts):
    """a sequence symmetric about its centre; odd remainders go to the middle"""
    half = interleave({name: count // 2 for name, count in counts.items() if count // 2})
    middle = [name for name, count in counts.items() if count % 2]
    return half[::-1] + middle + half


def mirror_row(units, gate, width, length, source="vdd", lvt=False):
    """units of one gate and source, paired on shared drains, with dummies at both ends"""
    pairs = {net: count // 2 for net, count in units.items() if count // 2}
    singles = [net for net, count in units.items() if count % 2]
    order = centroid(pairs)
    middle = len(order) // 2
    items = [Finger(source, source, source, width, length, lvt)]
    for index, net in enumerate(order):
        if index == middle:
            items += [Finger(source, gate[net] if isinstance(gate, dict) else gate, net, width, length, lvt)
                      for net in singles]
        items += unit_pairs(source, gate[net] if isinstance(gate, dict) else gate, net, 2, width, length, lvt)
    if not order:
        items += [Finger(source, gate, net, width, length, lvt) for net in singles]
    items.append(Finger(source, source, source, width, length, lvt))
    return items


def trim_rows(count):
    pairs = {"n1": 25, "p2": 17, "d5": 8, "d4": 4, "d3": 2, "d2": 1}
    per_row = 20
    slots = [(row, slot) for row in range(count) for slot in range(per_row)]
    half = slots[:len(slots) // 2]
    order = sorted(half, key=lambda place: (place[1] % 4, place[0], place[1]))
    grid = {}
    names = ["dummy"] + interleave(pairs)
    names += ["dummy"] * (len(half) - 1 - len(names)) + ["d1"]
    for place, name in zip(order, names):
        grid[place] = name
        grid[(count - 1 - place[0], per_row - 1 - place[1])] = "d0" if name == "d1" else name
    rows = []
    for row in range(count):
        items = [Finger("vss", "vss", "vss", 0.5, 1)]
        for slot in range(per_row):
            name = grid[(row, slot)]
            if name == "dummy":
                items += [Finger("vss", "vss", "vss", 0.5, 1)] * 2
            elif name == "d0":
                items += [Finger("vss", "n1", "d0", 0.5, 1), Gap()]
            else:
                items += unit_pairs("vss", "n1", name, 2, 0.5, 1)
        items.append(Finger("vss", "vss", "vss", 0.5, 1))
        rows.append(items)
    return rows


# rows of the cell

COLUMNS = ["t0", "t1", "t2", "t3", "t4", "t5", "t6", "b2", "b1", "b0"]


def logic_gates():
    gates = []
    for index, column in enumerate(COLUMNS):
        if index % 3 == 2:
            gates.append(("tap", {}))
        gates.append((NAND, {"A": "dacen", "B": column, "Y": f"nb_{column}"}))
        gates.append((INVERTER, {"A": f"nb_{column}", "Y": f"on_{column}"}))
        gates.append((NAND, {"A": "dacen", "B": f"on_{column}", "Y": f"off_{column}"}))
    gates.append((INVERTER, {"A": "g5", "Y": "g5n"}))
    return gates


def switch_row(columns_x):
    items = []
    for index, column in enumerate(COLUMNS):
        items.append(Gap(at=columns_x[index] / 1000))
        items.append(Finger("out", f"on_{column}", f"c_{column}", 0.42, 0.15))
        items.append(Finger(f"c_{column}", f"off_{column}", "vdd", 0.42, 0.15))
    return items


def cascode_row(columns_x):
    widths = {"b2": 1, "b1": 0.5, "b0": 0.42}
    items = [Finger("vss", "vss", "vss", 2, 0.3)]
    for index, column in enumerate(COLUMNS):
        items.append(Gap(at=columns_x[index] / 1000))
        items.append(Finger(f"s_{column}", "dvcn", f"c_{column}", widths.get(column, 2), 0.3))
    items += [Finger("vss", "vss", "vss", 0.42, 0.3), Gap()]
    items += [Finger("dsr", "dvcn", "dxr", 2, 0.3), Finger("nrd", "vdd", "dxr", 0.42, 0.15),
              Finger("vss", "dvcn", "dvcn", 0.42, 1)]
    return items


def pump_switch_row():
    items = [Finger("vss", "vss", "vss", 4, 0.3)]
    items += unit_pairs("sn", "vcn", "cn", 10, 4, 0.3)
    items += [Finger("vss", "vss", "vss", 4, 0.3)]
    items += [Finger("sr", "vcn", "xr", 4, 0.3), Finger("snr", "vcn", "cnr", 4, 0.3),
              Finger("vss", "vss", "vss", 4, 0.3)]
    items += [Finger("out", "dn", "cn", 4.2, 0.15), Finger("cn", "dnb", "vdd", 2, 0.15)]
    items += [Finger("nref", "vdd", "xr", 0.42, 0.15), Finger("cnr", "vdd", "rep", 0.42, 0.15),
              Finger("vss", "vcn", "vcn", 0.42, 1)]
    return items


def pump_cascode_row():
    items = [Finger("vdd", "vdd", "vdd", 8, 0.3)]
    items += unit_pairs("cp", "vcp", "sp", 10, 8, 0.3)
    items += [Finger("cp", "upb", "out", 8, 0.15)]
    items += [Finger("spr", "vcp", "cpr", 8, 0.3), Finger("vdd", "vdd", "vdd", 8, 0.3)]
    items += [Finger("vss", "up", "cp", 4, 0.15), Finger("cpr", "vss", "rep", 0.8, 0.15),
              Finger("vcp", "vcp", "vdd", 0.84, 0.5)]
    return items


def sink_row():
    units = {"sn": 30, "sr": 3, "snr": 3, "vcp": 3, "tail": 1, "dsr": 2, "s_b2": 1}
    units.update({f"s_{column}": 2 for column in COLUMNS[:7]})
    gates = {net: "nref" for net in units}
    gates.update({net: "nrd" for net in units if net.startswith("s_") or net == "dsr"})
    items = mirror_row(units, gates, 2, 0.5, source="vss")
    items += [Gap(), Finger("s_b1", "nrd", "vss", 1, 0.5), Finger("vss", "nrd", "s_b0", 0.5, 0.5)]
    return items


def stack():
    logic = Logic(logic_gates(), 0)
    columns_x = [origin for kind, origin in logic.placed if kind == INVERTER][:10]
    mirror_units = {"iref_cp": 8, "nref": 8, "l3": 8, "l2": 4, "l1": 2, "l0": 1, "vcn": 8}
    dac_units = {"iref_dac": 8, "n1": 8, "dl3": 8, "dl2": 4, "dl1": 2, "dl0": 1, "dvcn": 8}
    rows = [
        Row("switches", "n", switch_row(columns_x), gate_down=True),
        Row("dac_cascodes", "n", cascode_row(columns_x)),
        Row("pump_switches", "n", pump_switch_row(), gate_down=True),
        Row("pump_cascodes", "p", pump_cascode_row(), gate_down=True),
        Row("pump_sources", "p", mirror_row({"sp": 30, "spr": 3}, "vbp", 4, 0.5)),
        Row("pump_mirror", "p", mirror_row(mirror_units, "iref_cp", 2, 1), gate_down=True),
        Row("dac_mirror", "p", mirror_row(dac_units, "iref_dac", 2, 1)),
        Row("dac_trim_mirror", "p", mirror_row({"p2": 8, "nrd": 5}, "p2", 2, 1), gate_down=True),
        Row("amplifier_load", "p", [Finger("a1", "a1", "vdd", 2, 1, True), Finger("vdd", "a1", "vbp", 2, 1, True)]),
        Row("sinks", "n", sink_row(), gate_down=True),
        Row("amplifier_pair", "n", [Finger("a1", "rep", "tail", 4, 1), Finger("tail", "outf", "vbp", 4, 1)]),
        Row("code_switches", "n", [
            Finger("l3", "icp3", "nref", 1, 0.15, True), Finger("nref", "icp2", "l2", 1, 0.15, True),
            Finger("l1", "icp1", "nref", 1, 0.15, True), Finger("nref", "icp0", "l0", 1, 0.15, True),
            Finger("dl3", "icp3", "n1", 1, 0.15, True), Finger("n1", "icp2", "dl2", 1, 0.15, True),
            Finger("dl1", "icp1", "n1", 1, 0.15, True), Finger("n1", "icp0", "dl0", 1, 0.15, True)],
            gate_down=True),
        Row("trim_switches", "n", [
            Finger("d5", "g5n", "p2", 0.42, 0.15), Finger("p2", "g4", "d4", 0.42, 0.15),
            Finger("d3", "g3", "p2", 0.42, 0.15), Finger("p2", "g2", "d2", 0.42, 0.15),
            Finger("d1", "g1", "p2", 0.42, 0.15), Finger("p2", "g0", "d0", 0.42, 0.15)]),
    ]
    for index, items in enumerate(trim_rows(6)):
        rows.append(Row(f"trim_{index}", "n", items, gate_down=index % 2 == 0))
    return logic, rows


# bands, tracks and risers

def facing(row):
    """the terminals a row sends down and up"""
    down, up = [], []
    for terminal in row.terminals:
        toward_diff = terminal.side == "diff"
        goes_down = toward_diff != row.gate_down
        (down if goes_down else up).append(terminal)
    return down, up


def pack(intervals):
    tracks = []
    order = sorted(intervals.items(), key=lambda item: (item[1][0], item[1][1]))
    assignment = {}
    for net, (low, high) in order:
        for index, end in enumerate(tracks):
            if end + 400 < low:
                tracks[index] = high
                assignment[net] = index
                break
        else:
            assignment[net] = len(tracks)
            tracks.append(high)
    return assignment, len(tracks)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pump_dac")
    library = db.Layout()
    library.read(CELL_LIBRARY)
    cells = {}
    for name in (NAND, INVERTER):
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(library.cell(name))

    logic, rows = stack()
    shapes = Shapes()
    shapes.merge(logic.shapes, db.Trans())
    for kind, origin in logic.placed:
        top.insert(db.CellInstArray(cells[kind].cell_index(), db.Trans(origin, 0)))

    # band i sits below row i, half 0 of it takes the row below and half 1 the row above
    halves = defaultdict(list)
    halves[(0, 0)] = list(logic.terminals)
    for index, row in enumerate(rows):
        down, up = facing(row)
        halves[(index, 1)] += down
        halves[(index + 1, 0)] += up
    # the gates' metal3 straps and the switch row's metal1 straps share the band under the switches
    halves[(0, 0)] += halves.pop((0, 1))

    places = defaultdict(set)
    for key, terminals in halves.items():
        for terminal in terminals:
            places[terminal.net].add(key)
    riser_x = {"vss": VSS_RISER, "vdd": VDD_RISER}
    taken = []
    logic_straps = [terminal.x for terminal in logic.terminals]
    extent = max(max(row.width for row in rows), logic.width)
    fixed = right_column_risers(extent)
    for net in sorted(places, key=lambda net: -len(places[net])):
        if net in riser_x or len(places[net]) < 2:
            continue
        bands = [band for band, _ in places[net]]
        span = (min(bands), max(bands))
        xs = [terminal.x for key in places[net] for terminal in halves[key] if terminal.net == net]
        wanted = sum(xs) / len(xs)
        slots = sorted(range(extent // RISER_PITCH + 3), key=lambda slot: abs(slot * RISER_PITCH + 400 - wanted))
        for slot in slots:
            x = slot * RISER_PITCH + 400
            clash = any(x == other and span[0] <= high and low <= span[1] for other, low, high in taken)
            if span[0] == 0 and any(abs(x - strap) < 700 for strap in logic_straps):
                clash = True
            if not clash:
                riser_x[net] = x
                taken.append((x, *span))
                break
        else:
            raise RuntimeError(f"no riser slot for {net}")

    tracks = {}
    heights = {}
    for key, terminals in halves.items():
        intervals = {}
        for terminal in terminals:
            low, high = intervals.get(terminal.net, (terminal.x, terminal.x))
            intervals[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
        for net, (low, high) in list(intervals.items()):
            ends = [low, high]
            if net in riser_x and len(places[net]) > 1 or net in ("vss", "vdd"):
                ends.append(riser_x[net])
            for x, band, _ in fixed.get(net, []):
                if band == key:
                    ends.append(x)
            intervals[net] = (min(ends) - 300, max(ends) + 300)
        assignment, count = pack(intervals)
        tracks[key] = (assignment, intervals)
        heights[key] = count

    # stacking
    track_y = {}
    y = 2960 + BAND_MARGIN
    row_y = []
    for index, row in enumerate(rows + [None]):
        for half in (0, 1):
            key = (index, half)
            if key not in tracks:
                continue
            assignment, _ = tracks[key]
            count = heights[key]
            for net, slot in assignment.items():
                position = slot if half == 1 else count - 1 - slot
                if index == 0:
                    position = slot
                track_y[(key, net)] = y + position * TRACK_PITCH + TRACK_PITCH // 2
            y += count * TRACK_PITCH
        y += BAND_MARGIN
        if row is None:
            break
        outer = row.outer
        if row.gate_down:
            transform = db.Trans(db.Trans.M0, 0, y + outer[3])
        else:
            transform = db.Trans(0, y - outer[1])
        row.transform = transform
        row_y.append((y, y + outer[3] - outer[1]))
        shapes.merge(row.shapes, transform)
        y += outer[3] - outer[1] + BAND_MARGIN

    # wells between p rows
    for index in range(1, len(rows)):
        below, above = rows[index - 1], rows[index]
        if below.kind == "p" and above.kind == "p":
            shapes.box("nwell", below.outer[0] - 180, row_y[index - 1][1], min(below.outer[2], above.outer[2]) + 180,
                       row_y[index][0])

    # tracks and straps
    labels = {}
    for key, (assignment, intervals) in tracks.items():
        for net, (low, high) in intervals.items():
            level = track_y[(key, net)]
            shapes.box("met2", low, level - TRACK // 2, high, level + TRACK // 2)
            if net in PORTS and net not in labels:
                labels[net] = ("met2", (low + high) // 2, level)
            if net in riser_x and (len(places[net]) > 1 or net in ("vss", "vdd")):
                shapes.centred("via2", riser_x[net], level, 200, 200)
            for x, band, via in fixed.get(net, []):
                if band == key and via == "via2":
                    shapes.centred("via2", x, level, 200, 200)
    for key, terminals in halves.items():
        for terminal in terminals:
            level = track_y[(key, terminal.net)]
            owner = terminal_owner(terminal, rows, logic)
            if owner is logic:
                shapes.box("met3", terminal.x - RISER // 2, terminal.y, terminal.x + RISER // 2, level + 200)
                shapes.centred("via2", terminal.x, level, 200, 200)
                continue
            point = owner.transform.trans(db.Point(terminal.x, terminal.y))
            if level < point.y:
                shapes.box("met1", terminal.x - STRAP // 2, level - 160, terminal.x + STRAP // 2, point.y)
            else:
                shapes.box("met1", terminal.x - STRAP // 2, point.y, terminal.x + STRAP // 2, level + 160)
            shapes.centred("via", terminal.x, level, 150, 150)

    # risers
    for net, x in riser_x.items():
        ys = [track_y[(key, net)] for key in places[net]]
        if net == "vss":
            ys.append(0)
        if net == "vdd":
            ys.append(2720)
        if len(ys) < 2:
            continue
        shapes.box("met3", x - RISER // 2, min(ys) - 250, x + RISER // 2, max(ys) + 250)
        if net in ("vss", "vdd"):
            labels[net] = ("met3", x, (min(ys) + max(ys)) // 2)

    right_column(shapes, extent, track_y, labels)

    for layer, boxes in shapes.boxes.items():
        region = db.Region()
        for box in boxes:
            region.insert(box)
        top.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
    for net, (layer, x, y) in labels.items():
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, db.Trans(x, y)))
    missing = [port for port in PORTS if port not in labels]
    if missing:
        raise RuntimeError(f"ports without a label: {missing}")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.bbox()
    print(f"pump_dac {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


def terminal_owner(terminal, rows, logic):
    if terminal in logic.terminals:
        return logic
    for row in rows:
        if terminal in row.terminals:
            return row
    raise KeyError(terminal.net)


# capacitors and resistor beside the rows

def right_column_risers(extent):
    start = extent + 3000
    return {
        "out": [(start, (3, 0), "via")],
        "outf": [(start + 4000, (11, 0), "via"), (start + 4200, (11, 0), "via2")],
        "vss": [(start + 8000, (12, 0), "via2"), (start - 1400, (3, 0), "via")],
        "vbp": [(start + 3400, (5, 0), "via2")],
        "rep": [(start + 8800, (3, 0), "via2")],
    }


def right_column(shapes, extent, track_y, labels):
    start = extent + 3000
    out_y = track_y[((3, 0), "out")]
    outf_y = track_y[((11, 0), "outf")]
    resistor(shapes, start, out_y, outf_y, track_y[((3, 0), "vss")])
    mim(shapes, start + 6000, start + 4200, start + 8000, nm(22), outf_y, track_y[((12, 0), "vss")])
    mim(shapes, start + 6000, start + 3400, start + 8800, nm(20), track_y[((5, 0), "vbp")],
        track_y[((3, 0), "rep")])


def resistor(shapes, x, out_y, outf_y, vss_y):
    """three straight high-resistance poly bars in series, 36 um each"""
    body = nm(36)
    width = nm(0.35)
    head = 2100
    pitch = 2000
    bottom = out_y + 4000
    centres = [x, x + pitch, x + 2 * pitch]
    for centre in centres:
        left = centre - width // 2
        shapes.box("poly", left, bottom - head, left + width, bottom + body + head)
        shapes.box("polyres", left, bottom, left + width, bottom + body)
        for start in (bottom - head + 80, bottom + body + 20):
            shapes.box("licon", centre - 95, start, centre + 95, start + 2000)
            shapes.box("li", left, start - 60, left + width, start + 2060)
    shapes.box("rpm", x - width // 2 - 290, bottom - head - 200, centres[-1] + width // 2 + 290,
               bottom + body + head + 200)
    shapes.box("psdm", x - width // 2 - 110, bottom - head - 110, centres[-1] + width // 2 + 110,
               bottom + body + head + 110)
    shapes.box("npc", x - width // 2 - 95, bottom - head - 95, centres[-1] + width // 2 + 95,
               bottom + body + head + 95)
    top_head = bottom + body + head // 2
    low_head = bottom - head // 2
    _, corner = guard_ring(shapes, "psdm", (x - width // 2 - 1000, bottom - head - 1000,
                                            centres[-1] + width // 2 + 1000, bottom + body + head + 1000))
    shapes.box("met1", corner.x - STRAP // 2, min(corner.y, vss_y) - 160, corner.x + STRAP // 2,
               max(corner.y, vss_y) + 160)
    shapes.centred("via", corner.x, vss_y, 150, 150)
    shapes.box("li", centres[0], top_head - 300, centres[1], top_head + 300)
    shapes.box("li", centres[1], low_head - 300, centres[2], low_head + 300)
    for centre, y, target in ((centres[0], low_head, out_y), (centres[2], top_head, outf_y)):
        shapes.centred("mcon", centre, y, CUT, CUT)
        shapes.box("met1", centre - STRAP // 2, min(y, target) - 160, centre + STRAP // 2, max(y, target) + 160)
        shapes.centred("via", centre, target, 150, 150)


def mim(shapes, x, top_riser, bottom_riser, size, top_y, bottom_y):
    """cap_mim_m3_1 with its plate's lower left corner at x, the top plate brought out on metal4"""
    y = bottom_y + 3000
    shapes.box("capm", x, y, x + size, y + size)
    shapes.box("met3", x - 300, y - 300, x + size + 300, y + size + 300)
    shapes.box("met4", x, y, x + size, y + size)
    for cx in range(x + 400, x + size - 600, 1000):
        for cy in range(y + 400, y + size - 600, 1000):
            shapes.box("via3", cx, cy, cx + 200, cy + 200)
    tab_y = y + size // 2
    shapes.box("met4", top_riser - 300, tab_y - 300, x + 10, tab_y + 300)
    shapes.centred("via3", top_riser, tab_y, 200, 200)
    shapes.box("met3", top_riser - RISER // 2, min(top_y, tab_y) - 250, top_riser + RISER // 2,
               max(top_y, tab_y) + 250)
    shapes.box("met3", bottom_riser - RISER // 2, bottom_y - 250, bottom_riser + RISER // 2, y)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_dac.gds")
