# Drawn gmrc_cell: switch pairs, loads, capacitors, tail and bias from the kit's PCells
import os

import pya

# Device sizes, as in ip/gmrc_cell.sp
SIZES = {
    "switch": {"Nx": 8},
    "replica": {"Nx": 1},
    "base": {"w": "8.3u", "l": "0.5u"},
    "load": {"w": "10u", "l": "3u"},
    "hop": {"w": "4.6u", "l": "4.6u"},
    "coupling": {"w": "26u", "l": "26u"},
    "series": {"w": "49u", "l": "0.5u"},
    "diode": {"w": "4u", "l": "0.25u", "ng": 2},
    "gate_isolation": {"w": "0.5u", "l": "20u"},
    "tail_segment": {"w": "18u", "l": "0.25u", "ng": 6},
    "tail_segments": 5,
    "tail_dummy": {"w": "6u", "l": "0.25u", "ng": 2},
    "keep_alive": {"w": "1u", "l": "0.25u", "ng": 1},
    "power_down": {"w": "1u", "l": "0.13u", "ng": 1},
    "replica_load": {"w": "2u", "l": "8.2u"},
    "replica_emitter": {"w": "2u", "l": "11u"},
    "replica_cap": {"w": "10u", "l": "10u"},
    "base_feed": {"w": "1u", "l": "5.5u"},
    "base_bypass": {"w": "25u", "l": "25u"},
    "lowering": {"w": "1u", "l": "13u"},
    "lowering_switch": {"w": "2u", "l": "0.13u", "ng": 1},
    "pull_up": {"w": "0.5u", "l": "37u"},
    "inverter": {"w": "1u", "l": "0.13u", "ng": 1},
}

# Kit cells of the capacitors: cmim, rfcmim or nmosHV (an inverted gate)
KINDS = {"hop": "cmim", "coupling": "rfcmim"}

OUTPUT = os.environ.get("GMRC_GDS", "build/layout/gmrc_cell.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("gmrc_cell")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
NUMBERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
           "TopMetal1": 126, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66,
           "TopVia1": 125, "GatPoly": 5, "Cont": 6}


def layer(name, purpose=0):
    return layout.layer(NUMBERS[name], purpose)


def um(value):
    return int(round(value * 1000))


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hwire(name, x1, x2, y, width):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


# Via arrays
# Via1 to Via4 keep the array spacing of 0.29 um everywhere, and every pad
# meets the minimum metal area, so a single via needs no special case.
def via(x, y, bottom, top_metal, columns=1, rows=1):
    low, high = METALS.index(bottom), METALS.index(top_metal)
    pads = {}
    for level in range(low, high):
        name = VIAS[level]
        size, space = (0.42, 0.42) if name == "TopVia1" else (0.19, 0.29)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                vx = x - width / 2 + column * (size + space)
                vy = y - height / 2 + row * (size + space)
                box(name, vx, vy, vx + size, vy + size)
        lower = 0.1 if name == "TopVia1" else 0.06
        upper = 0.42 if name == "TopVia1" else 0.06
        for metal, margin in ((METALS[level], lower), (METALS[level + 1], upper)):
            old = pads.get(metal, (0, 0))
            pads[metal] = (max(old[0], width + 2 * margin), max(old[1], height + 2 * margin))
    for metal, (width, height) in pads.items():
        least = 1.64 if metal == "TopMetal1" else 0.39
        width, height = max(width, least), max(height, least)
        box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# Kit devices
library_cells = {}


def kit_cell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in library_cells:
        library_cells[key] = layout.create_cell(kind, "SG13_dev", params)
    return library_cells[key]


def pcell_bbox(kind, params):
    b = kit_cell(kind, params).bbox()
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


class Device:
    def __init__(self, kind, params, x, y, mirror=False):
        self.cell = kit_cell(kind, params)
        rotation = pya.Trans.M90 if mirror else pya.Trans.R0
        self.trans = pya.Trans(rotation, um(x), um(y))
        top.insert(pya.CellInstArray(self.cell.cell_index(), self.trans))

    def shapes(self, name, purpose=0):
        found = []
        for shape in self.cell.shapes(layer(name, purpose)).each():
            b = shape.bbox().transformed(self.trans)
            found.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        return sorted(found)

    def bbox(self):
        b = self.cell.bbox().transformed(self.trans)
        return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


class Resistor(Device):
    def __init__(self, kind, params, x, y):
        Device.__init__(self, kind, params, x, y)
        bars = sorted(self.shapes("Metal1", 2), key=lambda b: b[1])
        self.bottom, self.top = bars[0], bars[-1]


class Bipolar(Device):
    def __init__(self, params, x, y, mirror=False):
        Device.__init__(self, "npn13G2", params, x, y, mirror)
        bars = sorted(self.shapes("Metal1", 2), key=lambda b: b[1])
        self.base, self.collector = bars[0], bars[-1]
        self.emitter = self.shapes("Metal2")[0]


class Capacitor(Device):
    def __init__(self, params, x, y):
        Device.__init__(self, "cmim", params, x, y)
        self.plate = self.shapes("TopMetal1")[0]
        self.bottom = self.shapes("Metal5")[0]


# MOS wiring
# The kit's MOS PCell leaves the gates unconnected, so each device gets a
# poly bar with contacts above its fingers, a Metal1 source bar below, and
# a Metal2 drain strap across the middle. Even strips are sources.
class Mos(Device):
    def __init__(self, params, x, y, dummy=False, shorted=False, kind="nmos"):
        Device.__init__(self, kind, params, x, y)
        strips = [s for s in self.shapes("Metal1") if s[3] - s[1] > 0.5]
        fingers = self.shapes("GatPoly")
        _, bottom, _, height = strips[0]
        self.y0, self.height = bottom, height - bottom
        self.sources, self.drains = strips[0::2], strips[1::2]
        self.left, self.right = strips[0][0], strips[-1][2]

        # gate bar
        top_edge = bottom + self.height
        box("GatPoly", fingers[0][0] - 0.1, top_edge + 0.18, fingers[-1][2] + 0.1, top_edge + 0.50)
        for finger in fingers:
            centre = (finger[0] + finger[2]) / 2
            box("Cont", centre - 0.08, top_edge + 0.26, centre + 0.08, top_edge + 0.42)
        self.gate_y = top_edge + 0.34
        box("Metal1", fingers[0][0] - 0.05, top_edge + 0.21, fingers[-1][2] + 0.05, top_edge + 0.47)

        # source bar
        self.source_y = bottom - 0.46
        box("Metal1", self.left, bottom - 0.62, self.right, bottom - 0.30)
        ends = strips if dummy or shorted else self.sources
        for strip in ends:
            box("Metal1", strip[0], bottom - 0.30, strip[2], bottom)

        # drain strap
        self.drain_y = bottom + self.height / 2
        if dummy:
            box("Metal1", strips[0][0], top_edge, strips[0][2], top_edge + 0.47)
            box("Metal1", strips[0][0], top_edge + 0.21, fingers[0][0], top_edge + 0.47)
        if dummy or shorted:
            return
        for strip in self.drains:
            centre = (strip[0] + strip[2]) / 2
            via(centre, self.drain_y, "Metal1", "Metal2")
        hwire("Metal2", self.drains[0][0] + 0.08, self.drains[-1][2] - 0.08, self.drain_y, 0.39)
        self.drain_x = (self.drains[0][0] + self.drains[-1][2]) / 2

    def gate_tap(self, x):
        # extend the gate bar sideways to a via at x
        hwire("Metal1", x, (self.left + self.right) / 2, self.gate_y, 0.26)
        via(x, self.gate_y, "Metal1", "Metal2")

    def source_tap(self, x):
        hwire("Metal1", x, (self.left + self.right) / 2, self.source_y, 0.32)
        via(x, self.source_y, "Metal1", "Metal2")


def centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


# Switch pairs
# The inner transistors are the out switches, so the thru collectors face
# the capacitors at the outer edges. The n side is the p side mirrored.
row_gap = 1.0
q_left, q_bottom, q_right, q_top = pcell_bbox("npn13G2", SIZES["switch"])
q_width = q_right - q_left
out_x = -row_gap / 2 - q_right
thru_x = out_x - q_width - row_gap

switch = {}
for side, sign in (("p", -1), ("n", 1)):
    mirror = sign > 0
    switch["t" + side] = Bipolar(SIZES["switch"], sign * -thru_x, 0, mirror)
    switch["o" + side] = Bipolar(SIZES["switch"], sign * -out_x, 0, mirror)

lead_top = 5.72
emitter_trunk = {}
for side, sign in (("p", -1), ("n", 1)):
    thru, out = switch["t" + side], switch["o" + side]

    # emitter strap
    left = min(thru.emitter[0], out.emitter[0])
    right = max(thru.emitter[2], out.emitter[2])
    box("Metal2", left, thru.emitter[1], right, thru.emitter[3])

    # collector leads of equal length on Metal4
    for device, net in ((thru, "ct" + side), (out, "out" + side)):
        x, y = centre(device.collector)
        via(x, y, "Metal1", "Metal4", columns=6)
        vwire("Metal4", x, y, lead_top, 1.0)
        via(x, lead_top, "Metal1", "Metal4", columns=6)
        if net.startswith("out"):
            label("Metal4", net, x, lead_top)

# Emitter trunks sit in the gap between the thru and out transistors
trunk_width = 1.0
for side, sign in (("p", -1), ("n", 1)):
    thru, out = switch["t" + side], switch["o" + side]
    gap = (thru.bbox()[2] + out.bbox()[0]) / 2 if sign < 0 else (thru.bbox()[0] + out.bbox()[2]) / 2
    emitter_trunk[side] = gap

# Base resistors, one under each switch, all in the same orientation
base_y = q_bottom - 0.76 - 1.11
bus = {"bo": -6.8, "bt": -8.2}
base_resistors = {}
for name, device in switch.items():
    bx = centre(device.base)[0]
    width = float(SIZES["base"]["w"][:-1])
    resistor = Resistor("rppd", SIZES["base"], bx - width / 2, base_y)
    base_resistors[name] = resistor
    box("Metal1", resistor.top[0], resistor.top[1], resistor.top[2], device.base[3])
    target = "bt" if name.startswith("t") else "bo"
    box("Metal1", resistor.bottom[0], bus[target] - 0.4, resistor.bottom[2], resistor.bottom[3])
    via(bx, bus[target], "Metal1", "Metal3", columns=8)
    label("Metal1", "b" + name, bx, resistor.top[1] + 0.15)

bus_half = max(r.bottom[2] for r in base_resistors.values()) + 3.0
for name, y in bus.items():
    hwire("Metal3", -bus_half, bus_half, y, 0.8)
    label("Metal3", name, 0, y)

# Tail row: interdigitated segments of both tails, keep-alive devices inside, dummies at the ends
tail_y = -16.6
order = ["dummy", "kp"] + ["tp", "tn"] * SIZES["tail_segments"] + ["kn", "dummy"]
params = {"dummy": SIZES["tail_dummy"], "kp": SIZES["keep_alive"], "kn": SIZES["keep_alive"],
          "tp": SIZES["tail_segment"], "tn": SIZES["tail_segment"]}
probes = {kind: pcell_bbox("nmos", value)[2] - pcell_bbox("nmos", value)[0] for kind, value in params.items()}
tail_gap = 1.0
row_width = sum(probes[k] for k in order) + tail_gap * (len(order) - 1)
x = -row_width / 2
tail = []
for kind in order:
    tail.append((kind, Mos(params[kind], x, tail_y, dummy=(kind == "dummy"))))
    x += probes[kind] + tail_gap

inp_bus, inn_bus = -10.0, -12.6
tail_left = tail[0][1].left - 0.5
tail_right = tail[-1][1].right + 0.5
for y, net in ((inp_bus, "inp"), (inn_bus, "inn")):
    hwire("Metal3", min(tail_left, emitter_trunk["p"]), max(tail_right, emitter_trunk["n"]), y, 0.5)
for kind, device in tail:
    if kind == "dummy":
        continue
    y = inp_bus if kind in ("tp", "kp") else inn_bus
    via(device.drain_x, device.drain_y, "Metal2", "Metal4")
    vwire("Metal4", device.drain_x, device.drain_y, y, 0.4)
    via(device.drain_x, y, "Metal3", "Metal4", columns=2)

# gate line across the tail segments
first = tail[2][1]
last = tail[-3][1]
hwire("Metal1", first.left, last.right, first.gate_y, 0.26)

# emitter trunks down to their tail buses
for side, y in (("p", inp_bus), ("n", inn_bus)):
    box("Metal2", emitter_trunk[side] - trunk_width / 2, y - 0.25, emitter_trunk[side] + trunk_width / 2, 0)
    via(emitter_trunk[side], y, "Metal2", "Metal3", columns=2)
    label("Metal2", "in" + side, emitter_trunk[side], -2.5)

# ground bar with its substrate tap
tap_top = tail_y - 1.1
ground_bar = (tail_left, tap_top - 0.8, tail_right, tail_y - 0.30)
tap = layout.create_cell("ptap1", "SG13_dev", {"w": "%.2fu" % (tail_right - tail_left), "l": "0.8u"})
top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(um(tail_left), um(tap_top - 0.8))))
box("Metal1", *ground_bar)


# Loads, replica load and the supply strap
vcc_y = 16.0
loads = {}
for side in ("p", "n"):
    x = centre(switch["t" + side].collector)[0]
    width = float(SIZES["load"]["w"][:-1])
    loads[side] = Resistor("rppd", SIZES["load"], x - width / 2, lead_top + 0.28)
replica_width = float(SIZES["replica_load"]["w"][:-1])
replica_load = Resistor("rppd", SIZES["replica_load"], -replica_width / 2, lead_top - 1.0 + 0.28)
for resistor in list(loads.values()) + [replica_load]:
    x = centre(resistor.top)[0]
    box("Metal1", resistor.top[0], resistor.top[1], resistor.top[2], vcc_y + 0.5)
    via(x, vcc_y, "Metal1", "TopMetal1", columns=3, rows=2)
strap_half = loads["n"].top[2] + 1.0
box("TopMetal1", -strap_half, vcc_y - 2.0, strap_half, vcc_y + 2.0)
label("TopMetal1", "vcc", 0, vcc_y)

# replica node runs down the cell's axis on Metal4
vbr_x = 0.0
vbr_top = centre(replica_load.bottom)[1]
via(vbr_x, vbr_top, "Metal1", "Metal4", columns=2)

# Coupling and hop capacitors at the outer edges, series resistors below
# The coupling capacitor is the kit's rfcmim with its guard ring. Its top
# plate tab faces the thru collector and its bottom plate tab the cell edge.
bar_y = (ground_bar[1] + ground_bar[3]) / 2
for side, sign in (("p", -1), ("n", 1)):
    thru = switch["t" + side]
    lead_x = centre(thru.collector)[0]
    outer = thru.bbox()[0] if sign < 0 else thru.bbox()[2]
    stack_x = outer + sign * 2.6
    width = float(SIZES["coupling"]["w"][:-1])
    if KINDS["coupling"] == "rfcmim":
        coupling = Device("rfcmim", SIZES["coupling"], stack_x + sign * 6.1, lead_top - width / 2, mirror=sign < 0)
        tab = coupling.shapes("Metal5", 2)[0]
        box("TopMetal1", stack_x + sign * 1.5, lead_top - 1.5, stack_x, lead_top + 1.5)
    else:
        edge = stack_x + sign * 2.0
        coupling = Capacitor(SIZES["coupling"], edge - width if sign < 0 else edge, lead_top - width / 2)
        box("TopMetal1", coupling.plate[2] if sign < 0 else coupling.plate[0], lead_top - 1.5,
            stack_x, lead_top + 1.5)
        outer_edge = coupling.bottom[0] if sign < 0 else coupling.bottom[2]
        tab = (min(outer_edge, outer_edge + sign * 2.0), lead_top - 1.5,
               max(outer_edge, outer_edge + sign * 2.0), lead_top + 1.5)
        box("Metal5", *tab)
    ring = coupling.bbox()
    if KINDS["hop"] == "cmim":
        hop_width = float(SIZES["hop"]["w"][:-1])
        hop = Capacitor(SIZES["hop"], stack_x - hop_width / 2, lead_top + 3.5)
    else:
        b = pcell_bbox(KINDS["hop"], SIZES["hop"])
        hop = Mos(SIZES["hop"], stack_x - (b[2] - b[0]) / 2 - b[0], lead_top + 3.5, shorted=True, kind=KINDS["hop"])

    # collector node to both top plates
    hwire("Metal3", stack_x, lead_x, lead_top, 0.6)
    via(stack_x, lead_top, "Metal3", "TopMetal1", columns=2, rows=2)
    if KINDS["hop"] == "cmim":
        box("TopMetal1", stack_x - 0.82, lead_top, stack_x + 0.82, hop.plate[1] + 0.5)
    else:
        hop.gate_tap(stack_x)
        via(stack_x, hop.gate_y, "Metal2", "Metal3")
        vwire("Metal3", stack_x, lead_top, hop.gate_y, 0.6)
    label("Metal3", "ct" + side, (stack_x + lead_x) / 2, lead_top)

    # hop capacitor and guard ring to ground on Metal4, down to the tail ground bar
    ground_x = stack_x - sign * 1.3
    if KINDS["hop"] == "cmim":
        ground_top = centre(hop.bottom)[1]
        box("Metal5", hop.bottom[0] if sign < 0 else ground_x, ground_top - 0.5,
            ground_x if sign < 0 else hop.bottom[2], ground_top + 0.5)
        via(ground_x, ground_top, "Metal4", "Metal5")
    else:
        ground_top = hop.source_y
        hop.source_tap(ground_x)
        via(ground_x, ground_top, "Metal2", "Metal4")
    vwire("Metal4", ground_x, ground_top, bar_y, 0.6)
    if KINDS["coupling"] == "rfcmim":
        ring_y = ring[1] + 3.0
        hwire("Metal1", stack_x + sign * 1.0, ground_x, ring_y, 0.6)
        via(ground_x, ring_y, "Metal1", "Metal4")
    via(ground_x, bar_y, "Metal3", "Metal4")
    bar_x = ground_bar[0] + 0.4 if sign < 0 else ground_bar[2] - 0.4
    hwire("Metal3", ground_x, bar_x, bar_y, 0.6)
    via(bar_x, bar_y, "Metal1", "Metal3")

    # bottom plate tab to the series resistor
    tab_x = centre(tab)[0]
    series_width = float(SIZES["series"]["w"][:-1])
    cap_centre = (ring[0] + ring[2]) / 2
    series = Resistor("rppd", SIZES["series"], cap_centre - series_width / 2, ring[1] - 2.8)
    series_y = centre(series.top)[1]
    box("Metal5", tab[0], series_y, tab[2], tab[3])
    hwire("Metal5", tab_x, cap_centre, series_y, 0.6)
    via(cap_centre, series_y, "Metal1", "Metal5", columns=12)
    label("Metal5", "cx" + side, tab_x, series_y)
    label("Metal1", "thru" + side, cap_centre, centre(series.bottom)[1])

# Bias tracks below the tail row, one Metal3 track a net
channel_top = ground_bar[1] - 2.0
nets = ["gnd", "gmain", "ibias", "vbr", "seln", "enb", "bt", "bo", "pdt", "pdo", "sel_thru", "en", "er"]
track = {net: channel_top - 1.2 * index for index, net in enumerate(nets)}
reach = {net: [] for net in nets}


def stub(net, x, y, metal="Metal1"):
    # a Metal2 riser from a terminal up to its track
    if metal != "Metal2":
        via(x, y, metal, "Metal2")
    vwire("Metal2", x, y, track[net], 0.4)
    via(x, track[net], "Metal2", "Metal3")
    reach[net].append(x)


def riser(net, x):
    via(x, track[net], "Metal3", "Metal4")
    reach[net].append(x)


def drop(net, x, y, stacked=False):
    # a Metal4 drop from the tail row to a track, clear of the device risers
    if not stacked:
        via(x, y, "Metal1", "Metal4")
    vwire("Metal4", x, y, track[net], 0.6)
    riser(net, x)


# bias devices in one row, hanging from a common top edge
row_top = track[nets[-1]] - 1.5
row = [
    ("rppd", "lowering", {"top": "pdt", "bottom": "bt"}),
    ("nmos", "lowering_switch", {"d": "pdt", "g": "seln", "s": "gnd"}),
    ("rppd", "base_feed", {"top": "vbr", "bottom": "bt"}),
    ("rhigh", "pull_up", {"top": "seln", "bottom": "vbr"}),
    ("nmos", "inverter", {"d": "seln", "g": "sel_thru", "s": "gnd"}),
    ("nmos", "diode", {"d": "ibias", "g": "ibias", "s": "gnd"}),
    ("rppd", "gate_isolation", {"top": "gmain", "bottom": "ibias"}),
    ("npn13G2", "replica", {}),
    ("axis", None, {}),
    ("rppd", "replica_emitter", {"top": "er", "bottom": "gnd"}),
    ("nmos", "power_down", {"d": "gmain", "g": "enb", "s": "gnd"}),
    ("nmos", "inverter", {"d": "enb", "g": "en", "s": "gnd"}),
    ("rhigh", "pull_up", {"top": "enb", "bottom": "vbr"}),
    ("rppd", "base_feed", {"top": "vbr", "bottom": "bo"}),
    ("nmos", "lowering_switch", {"d": "pdo", "g": "sel_thru", "s": "gnd"}),
    ("rppd", "lowering", {"top": "pdo", "bottom": "bo"}),
]
widths = []
for kind, size, _ in row:
    if kind == "axis":
        widths.append(4.0)
    else:
        b = pcell_bbox(kind, SIZES[size])
        widths.append(b[2] - b[0] + (1.6 if kind != "npn13G2" else 0.0))
axis_index = [kind for kind, _, _ in row].index("axis")
x = -sum(widths[:axis_index]) - widths[axis_index] / 2 - 1.2 * axis_index
row_bottom = row_top
for (kind, size, pins), width in zip(row, widths):
    if kind in ("rppd", "rhigh"):
        length = float(SIZES[size]["l"][:-1])
        resistor = Resistor(kind, SIZES[size], x + 0.8, row_top - length - 0.43)
        stub(pins["top"], centre(resistor.top)[0], centre(resistor.top)[1])
        side_x = resistor.bbox()[2] + 0.5
        y = centre(resistor.bottom)[1]
        box("Metal1", resistor.bottom[0], resistor.bottom[1], side_x, resistor.bottom[3])
        stub(pins["bottom"], side_x, y)
        row_bottom = min(row_bottom, resistor.bbox()[1])
    elif kind == "nmos":
        height = pcell_bbox("nmos", SIZES[size])[3] - 0.18
        device = Mos(SIZES[size], x + 0.8, row_top - 0.6 - height)
        device.gate_tap(device.left - 0.6)
        stub(pins["g"], device.left - 0.6, device.gate_y)
        stub(pins["d"], device.drain_x, device.drain_y, "Metal2")
        device.source_tap(device.right + 0.6)
        stub(pins["s"], device.right + 0.6, device.source_y)
        row_bottom = min(row_bottom, device.source_y - 0.5)
    elif kind == "npn13G2":
        b = pcell_bbox(kind, SIZES[size])
        replica = Bipolar(SIZES[size], x - b[0], row_top - b[3])
        collector, base = replica.collector, replica.base
        cx = centre(collector)[0]
        box("Metal1", base[0] - 0.8, base[1], base[0] - 0.2, collector[3])
        box("Metal1", base[0] - 0.8, base[1], base[0], base[3])
        box("Metal1", base[0] - 0.8, collector[1], collector[0], collector[3])
        stub("vbr", base[0] - 0.5, (base[3] + collector[1]) / 2)
        stub("er", cx + 0.5, centre(replica.emitter)[1], "Metal2")
        label("Metal2", "er", cx, centre(replica.emitter)[1])
        row_bottom = min(row_bottom, replica.bbox()[1])
    x += width + 1.2

# replica node down the axis to its track
vwire("Metal4", vbr_x, vbr_top, track["vbr"], 0.6)
riser("vbr", vbr_x)

# base buses down the sides to their tracks and bypass capacitors
bypass = {}
caps_top = row_bottom - 3.0
for net, sign in (("bt", -1), ("bo", 1)):
    width = float(SIZES["base_bypass"]["w"][:-1])
    clear = float(SIZES["replica_cap"]["w"][:-1]) / 2 + width + 6.0
    x = sign * max(-tail_left + 2.0, tail_right + 2.0, clear)
    cap = Capacitor(SIZES["base_bypass"], x + 4.0 if sign < 0 else x - 4.0 - width, caps_top - width)
    plate_y = cap.plate[3] - 2.0
    hwire("Metal3", x, sign * bus_half, bus[net], 0.8)
    via(x, bus[net], "Metal3", "Metal4", columns=2)
    vwire("Metal4", x, bus[net], plate_y, 0.8)
    riser(net, x)
    via(x, plate_y, "Metal4", "TopMetal1")
    box("TopMetal1", x, plate_y - 0.82, cap.plate[0] + 0.5 if sign < 0 else cap.plate[2] - 0.5, plate_y + 0.82)
    bypass[net] = cap
    ground_x = cap.bottom[0] - 1.0 if sign < 0 else cap.bottom[2] + 1.0
    ground_y = centre(cap.bottom)[1]
    box("Metal5", ground_x, ground_y - 0.4, cap.bottom[0] + 0.5 if sign < 0 else cap.bottom[2] - 0.5, ground_y + 0.4)
    via(ground_x, ground_y, "Metal4", "Metal5")
    vwire("Metal4", ground_x, ground_y, track["gnd"], 0.6)
    riser("gnd", ground_x)

# replica decoupling on the axis
width = float(SIZES["replica_cap"]["w"][:-1])
replica_cap = Capacitor(SIZES["replica_cap"], vbr_x - width / 2, caps_top - width)
plate_y = replica_cap.plate[3] + 1.5
box("TopMetal1", vbr_x - 0.82, replica_cap.plate[3] - 0.5, vbr_x + 0.82, plate_y)
via(vbr_x, plate_y, "Metal4", "TopMetal1")
vwire("Metal4", vbr_x, track["vbr"], plate_y, 0.6)
ground_x = replica_cap.bottom[2] + 1.0
ground_y = centre(replica_cap.bottom)[1]
box("Metal5", replica_cap.bottom[2] - 0.5, ground_y - 0.4, ground_x, ground_y + 0.4)
via(ground_x, ground_y, "Metal4", "Metal5")
vwire("Metal4", ground_x, ground_y, track["gnd"], 0.6)
riser("gnd", ground_x)

# tail gates, keep-alive gates and ground from the tracks
for device, x in ((tail[1][1], tail[1][1].left - 0.7), (tail[-2][1], tail[-2][1].right + 0.7)):
    device.gate_tap(x)
    drop("ibias", x, device.gate_y)
for index in (4, 8):
    x = (tail[index][1].right + tail[index + 1][1].left) / 2
    drop("gmain", x, first.gate_y)

# ground straps: tail bar to the top metal and to the ground track
ground_y = (ground_bar[1] + ground_bar[3]) / 2
ground_columns = [(tail[i][1].right + tail[i + 1][1].left) / 2 for i in (1, 2, 10, 11)]
for x in ground_columns:
    via(x, ground_y, "Metal1", "TopMetal1", rows=2)
    drop("gnd", x, ground_y, stacked=True)
box("TopMetal1", ground_bar[0], ground_y - 2.0, ground_bar[2], ground_y + 2.0)
label("TopMetal1", "gnd", 0, ground_y)

# tracks and their labels
for net in nets:
    if reach[net]:
        hwire("Metal3", min(reach[net]), max(reach[net]), track[net], 0.6)
        label("Metal3", net, min(reach[net]), track[net])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
