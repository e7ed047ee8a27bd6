# Drawn gmrc_cell from the kit's PCells, run as: klayout -zz -r layout/gmrc_cell.py
import os

import pya

# Device sizes from ip/gmrc_cell.sp
SIZES = {
    "switch": {"Nx": 8},                                # XQtp XQop XQtn XQon
    "base": {"w": "10u", "l": "0.5u"},                  # XRBtp XRBtn XRBop XRBon
    "load": {"w": "10u", "l": "3u"},                    # XRlp XRln
    "hop": {"w": "2.6u", "l": "2.6u"},                  # XCdp XCdn, cap_cmim
    "coupling": {"w": "26u", "l": "26u"},               # XCcp XCcn, cap_rfcmim
    "series": {"w": "49u", "l": "0.5u"},                # XRsp XRsn
    "diode": {"w": "4u", "l": "0.25u", "ng": 2},        # XMd
    "gate_isolation": {"w": "0.5u", "l": "20u"},        # XRg
    "tail": {"w": "90u", "l": "0.25u", "ng": 30},       # XMtp XMtn
    "keep_alive": {"w": "1u", "l": "0.25u", "ng": 1},   # XMkp XMkn
    "power_down": {"w": "1u", "l": "0.13u", "ng": 1},   # XMoff
    "replica_load": {"w": "2u", "l": "8.2u"},           # XRrc
    "replica": {"Nx": 1},                               # XQr
    "replica_emitter": {"w": "2u", "l": "11u"},         # XRre
    "replica_cap": {"w": "10u", "l": "10u"},            # XCr
    "base_feed": {"w": "1u", "l": "5.5u"},              # XRbt XRbo
    "base_bypass": {"w": "10u", "l": "10u"},            # XCbt XCbo
    "lowering": {"w": "1u", "l": "12u"},                # XRpt XRpo
    "cascode": {"w": "32u", "l": "0.45u", "ng": 4},     # XMct XMco XMhc, sg13_hv_nmos
    "lowering_switch": {"w": "2u", "l": "0.13u", "ng": 1},  # XMlt XMlo XMhs
    "hold": {"w": "0.5u", "l": "37u"},                  # XRdo, rhigh
    "trim_hold": {"w": "0.5u", "l": "7.4u"},            # XRdt, rhigh
    "delay": {"w": "0.5u", "l": "10u"},                 # XRgo, rhigh
    "delay_cap": {"w": "5u", "l": "5u"},                # XCgo
    "pull_up": {"w": "0.5u", "l": "37u"},               # XRsi XRei, rhigh
    "pull_down": {"w": "0.5u", "l": "210u"},            # XRsd XRed, rhigh
    "filter": {"w": "3u", "l": "3u"},                   # XCs XCe
    "inverter": {"w": "1u", "l": "0.13u", "ng": 1},     # XMsi XMei
    "select_input": {"w": "0.5u", "l": "1.85u"},        # XRsf, rhigh
    "split_input": {"w": "0.5u", "l": "5u"},            # XRpf, rhigh
    "enable_input": {"w": "0.5u", "l": "5u"},           # XRef, rhigh
    "input_cap": {"w": "3u", "l": "3u"},                # XCsf XCpf XCef
    "split_select": {"w": "1u", "l": "0.13u", "ng": 1},  # XMsp
    "holding_load": {"w": "1u", "l": "17.5u"},          # XRh
    "trim": {"w": "0.5u", "l": "1.85u"},                # XRtr, rhigh
    "trim_mirror": {"w": "1u", "l": "0.25u", "ng": 1},  # XMtr
    "trim_switch": {"w": "1u", "l": "0.13u", "ng": 1},  # XMts
    "trim_cascode": {"w": "2u", "l": "0.45u", "ng": 1},  # XMtc, sg13_hv_nmos
}

# Longest straight resistor; a longer one is drawn as segments in series
LONGEST = 37.0

# Each tail is drawn as this many segments, interleaved with the other
# side's along two rows
TAIL_SEGMENTS = 5

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("gmrc_cell")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
NUMBERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
           "TopMetal1": 126, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66,
           "TopVia1": 125, "GatPoly": 5, "Cont": 6}


# Drawing
def layer(name, purpose=0):
    return layout.layer(NUMBERS[name], purpose)


def um(value):
    return int(round(value * 1000))


def microns(text):
    return float(text.rstrip("u"))


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hwire(name, x1, x2, y, width):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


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


def kit_bbox(kind, params):
    b = kit_cell(kind, params).bbox()
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


class Device:
    def __init__(self, kind, params, x, y, mirror=False):
        self.cell = kit_cell(kind, params)
        self.trans = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, um(x), um(y))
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
    def __init__(self, params, x, y, dummy=False, kind="nmos"):
        Device.__init__(self, kind, params, x, y)
        strips = [s for s in self.shapes("Metal1") if s[3] - s[1] > 0.3]
        fingers = self.shapes("GatPoly")
        bottom, top_edge = strips[0][1], strips[0][3]
        self.sources, self.drains = strips[0::2], strips[1::2]
        self.left, self.right = strips[0][0], strips[-1][2]

        # gate bar
        box("GatPoly", fingers[0][0] - 0.1, top_edge + 0.18, fingers[-1][2] + 0.1, top_edge + 0.50)
        for finger in fingers:
            x_finger = (finger[0] + finger[2]) / 2
            box("Cont", x_finger - 0.08, top_edge + 0.26, x_finger + 0.08, top_edge + 0.42)
        self.gate_y = top_edge + 0.34
        box("Metal1", fingers[0][0] - 0.05, top_edge + 0.21, fingers[-1][2] + 0.05, top_edge + 0.47)

        # source bar
        self.source_y = bottom - 0.46
        box("Metal1", self.left, bottom - 0.62, self.right, bottom - 0.30)
        for strip in strips if dummy else self.sources:
            box("Metal1", strip[0], bottom - 0.30, strip[2], bottom)

        # a dummy has its gate on its first source strip
        if dummy:
            box("Metal1", strips[0][0], top_edge, strips[0][2], top_edge + 0.47)
            box("Metal1", strips[0][0], top_edge + 0.21, fingers[0][0], top_edge + 0.47)
            return

        # drain strap
        self.drain_y = (bottom + top_edge) / 2
        for strip in self.drains:
            via((strip[0] + strip[2]) / 2, self.drain_y, "Metal1", "Metal2")
        hwire("Metal2", self.drains[0][0] + 0.08, self.drains[-1][2] - 0.08, self.drain_y, 0.39)
        self.drain_x = (self.drains[0][0] + self.drains[-1][2]) / 2

    def gate_tap(self, x):
        hwire("Metal1", x, (self.left + self.right) / 2, self.gate_y, 0.26)
        via(x, self.gate_y, "Metal1", "Metal2")

    def source_tap(self, x):
        hwire("Metal1", x, (self.left + self.right) / 2, self.source_y, 0.32)
        via(x, self.source_y, "Metal1", "Metal2")


# Switch pairs
# The out transistors sit inside, so the thru collectors face the
# capacitors at the outer edges. The n side is the p side mirrored.
SIDES = (("p", -1), ("n", 1))
q_left, q_bottom, q_right, q_top = kit_bbox("npn13G2", SIZES["switch"])
row_gap = 1.0
out_x = -row_gap / 2 - q_right
thru_x = out_x - (q_right - q_left) - row_gap
switch = {}
for side, sign in SIDES:
    switch["t" + side] = Bipolar(SIZES["switch"], -sign * thru_x, 0, mirror=sign > 0)
    switch["o" + side] = Bipolar(SIZES["switch"], -sign * out_x, 0, mirror=sign > 0)

# shared emitter strap and collector leads of equal length on Metal4
lead_top = 5.72
for side, sign in SIDES:
    thru, out = switch["t" + side], switch["o" + side]
    box("Metal2", min(thru.emitter[0], out.emitter[0]), thru.emitter[1],
        max(thru.emitter[2], out.emitter[2]), thru.emitter[3])
    for device in (thru, out):
        x, y = centre(device.collector)
        y += 1.0
        box("Metal1", x - 2.9, device.collector[1], x + 2.9, y + 0.2)
        via(x, y, "Metal1", "Metal4", columns=12)
        vwire("Metal4", x, y, lead_top, 1.0)
    via(centre(thru.collector)[0], lead_top, "Metal1", "Metal4", columns=12)
    label("Metal4", "out" + side, centre(out.collector)[0], lead_top)

# Base resistors, one under each switch, all in the same orientation
base_y = q_bottom - 1.87
bus = {"bo": -6.7, "bt": -7.9}
bus_half = 0.0
for name, device in switch.items():
    x = centre(device.base)[0]
    resistor = Resistor("rppd", SIZES["base"], x - microns(SIZES["base"]["w"]) / 2, base_y)
    box("Metal1", resistor.top[0], resistor.top[1], resistor.top[2], device.base[3])
    net = "bt" if name.startswith("t") else "bo"
    box("Metal1", resistor.bottom[0], bus[net] - 0.4, resistor.bottom[2], resistor.bottom[3])
    via(x, bus[net], "Metal1", "Metal3", columns=8)
    label("Metal1", "b" + name, x, resistor.top[1] + 0.15)
    bus_half = max(bus_half, abs(resistor.bottom[0]) + 3.0, abs(resistor.bottom[2]) + 3.0)
for net, y in bus.items():
    hwire("Metal3", -bus_half, bus_half, y, 0.5)
    label("Metal3", net, 0, y)

# Tail rows
# Segments of the two tails alternate along each row and between the two
# rows, the keep-alive devices sit inside the dummies of the upper row, and
# each tail's drains rise on Metal4 to its own Metal3 bus above the rows.
assert SIZES["tail"]["ng"] % TAIL_SEGMENTS == 0, "tail fingers must split evenly into segments"
finger = microns(SIZES["tail"]["w"]) / SIZES["tail"]["ng"]
tail_y = (-13.6 - finger, -16.8 - 2 * finger)
fingers = SIZES["tail"]["ng"] // TAIL_SEGMENTS
kinds = {
    "tp": {"w": "%gu" % (finger * fingers), "l": SIZES["tail"]["l"], "ng": fingers},
    "dummy": {"w": "%gu" % (finger * 2), "l": SIZES["tail"]["l"], "ng": 2},
    "kp": SIZES["keep_alive"],
}
kinds["tn"], kinds["kn"] = kinds["tp"], kinds["kp"]
rows = tuple(["dummy", "kp"] + [("tp", "tn")[(index + row) % 2] for index in range(TAIL_SEGMENTS)] + ["kn", "dummy"]
             for row in (0, 1))
widths = {kind: kit_bbox("nmos", params)[2] - kit_bbox("nmos", params)[0] for kind, params in kinds.items()}
tail_gap = 1.0
slots = []
x = -(sum(widths[kind] for kind in rows[0]) + tail_gap * (len(rows[0]) - 1)) / 2
for kind in rows[0]:
    slots.append(x)
    x += widths[kind] + tail_gap
gaps = [slots[index + 1] - tail_gap / 2 for index in range(len(slots) - 1)]

# the keep-alive slots of the lower row stay empty
tail = []
for number, (row, y) in enumerate(zip(rows, tail_y)):
    devices = []
    for kind, x in zip(row, slots):
        empty = number > 0 and kind in ("kp", "kn")
        devices.append(None if empty else Mos(kinds[kind], x, y, dummy=(kind == "dummy")))
    tail.append(devices)
tail_left, tail_right = tail[0][0].left - 0.5, tail[0][-1].right + 0.5

# emitter trunks between the thru and out transistors, down to the tail buses
emitter_bus = {"p": -10.0, "n": -12.6}
trunk = {}
for side, sign in SIDES:
    thru, out = switch["t" + side], switch["o" + side]
    trunk[side] = (thru.bbox()[2] + out.bbox()[0]) / 2 if sign < 0 else (thru.bbox()[0] + out.bbox()[2]) / 2
    y = emitter_bus[side]
    box("Metal2", trunk[side] - 1.5, y - 0.25, trunk[side] + 1.5, 0)
    via(trunk[side], y, "Metal2", "Metal3", columns=5)
    label("Metal2", "in" + side, trunk[side], -2.5)
for y in emitter_bus.values():
    hwire("Metal3", min(tail_left, trunk["p"]), max(tail_right, trunk["n"]), y, 0.5)

# drain risers, offset between the rows so that they pass each other
for row, devices, shift in zip(rows, tail, (-1.5, 1.5)):
    for kind, device in zip(row, devices):
        if device and kind != "dummy":
            x = device.drain_x + (shift if kind in ("tp", "tn") else 0.0)
            y = emitter_bus[kind[1]]
            via(x, device.drain_y, "Metal2", "Metal4")
            vwire("Metal4", x, device.drain_y, y, 0.6)
            via(x, y, "Metal3", "Metal4", columns=2, rows=2)

# gate lines and the ground bars on their substrate taps
ground_bars = []
for devices, y in zip(tail, tail_y):
    hwire("Metal1", devices[2].left, devices[-3].right, devices[2].gate_y, 0.26)
    bar = (tail_left, y - 1.9, tail_right, y - 0.30)
    tap = kit_cell("ptap1", {"w": "%.2fu" % (tail_right - tail_left), "l": "0.8u"})
    top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(um(tail_left), um(bar[1]))))
    box("Metal1", *bar)
    ground_bars.append(bar)
ground_bar = ground_bars[0]
bar_y = centre(ground_bar)[1]

# Loads and replica load under the supply strap
vcc_y = 16.0
loads = []
for side, sign in SIDES:
    x = centre(switch["t" + side].collector)[0]
    loads.append(Resistor("rppd", SIZES["load"], x - microns(SIZES["load"]["w"]) / 2, lead_top + 0.28))
replica_load = Resistor("rppd", SIZES["replica_load"], -microns(SIZES["replica_load"]["w"]) / 2, lead_top - 0.72)
for resistor in loads + [replica_load]:
    box("Metal1", resistor.top[0], resistor.top[1], resistor.top[2], vcc_y + 0.5)
    via(centre(resistor.top)[0], vcc_y, "Metal1", "TopMetal1", columns=3, rows=2)
strap_half = max(abs(b) for resistor in loads for b in (resistor.top[0], resistor.top[2])) + 1.0
box("TopMetal1", -strap_half, vcc_y - 2.0, strap_half, vcc_y + 2.0)
label("TopMetal1", "vcc", 0, vcc_y)

# the replica node runs down the cell's axis on Metal4
vbr_top = centre(replica_load.bottom)[1]
via(0, vbr_top, "Metal1", "Metal4", columns=2)

# Coupling and hop capacitors at the outer edges, series resistors below
# The coupling capacitor is the kit's rfcmim. Its top plate tab faces the
# thru collector and its bottom plate tab the cell's edge.
for side, sign in SIDES:
    thru = switch["t" + side]
    lead_x = centre(thru.collector)[0]
    stack_x = (thru.bbox()[0] if sign < 0 else thru.bbox()[2]) + sign * 2.6
    width = microns(SIZES["coupling"]["w"])
    coupling = Device("rfcmim", SIZES["coupling"], stack_x + sign * 6.1, lead_top - width / 2, mirror=sign < 0)
    ring = coupling.bbox()
    hop = Capacitor(SIZES["hop"], stack_x - microns(SIZES["hop"]["w"]) / 2, lead_top + 3.5)

    # collector node to both top plates
    hwire("Metal3", stack_x, lead_x, lead_top, 0.6)
    via(stack_x, lead_top, "Metal3", "TopMetal1", columns=2, rows=2)
    box("TopMetal1", stack_x + sign * 1.5, lead_top - 1.5, stack_x, lead_top + 1.5)
    box("TopMetal1", stack_x - 0.82, lead_top, stack_x + 0.82, hop.plate[1] + 0.5)
    label("Metal3", "ct" + side, (stack_x + lead_x) / 2, lead_top)

    # hop capacitor and guard ring to ground, down to the tail ground bar
    ground_x = stack_x - sign * 1.3
    hop_y = centre(hop.bottom)[1]
    box("Metal5", hop.bottom[0] if sign < 0 else ground_x, hop_y - 0.5,
        ground_x if sign < 0 else hop.bottom[2], hop_y + 0.5)
    via(ground_x, hop_y, "Metal4", "Metal5")
    vwire("Metal4", ground_x, hop_y, bar_y, 0.6)
    hwire("Metal1", stack_x + sign * 1.0, ground_x, ring[1] + 3.0, 0.6)
    via(ground_x, ring[1] + 3.0, "Metal1", "Metal4")
    via(ground_x, bar_y, "Metal3", "Metal4")
    bar_x = ground_bar[0] + 0.4 if sign < 0 else ground_bar[2] - 0.4
    hwire("Metal3", ground_x, bar_x, bar_y, 0.6)
    via(bar_x, bar_y, "Metal1", "Metal3")

    # bottom plate tab down to the series resistor, which starts at the cell's edge
    tab = coupling.shapes("Metal5", 2)[0]
    series_width = microns(SIZES["series"]["w"])
    edge = ring[0] if sign < 0 else ring[2]
    series = Resistor("rppd", SIZES["series"], edge if sign < 0 else edge - series_width, ring[1] - 2.8)
    series_y = centre(series.top)[1]
    landing = edge - sign * 1.3
    box("Metal5", tab[0], series_y, tab[2], tab[3])
    hwire("Metal5", centre(tab)[0], landing, series_y, 0.6)
    via(landing, series_y, "Metal1", "Metal5", columns=4)
    label("Metal5", "cx" + side, centre(tab)[0], series_y)
    label("Metal1", "thru" + side, centre(series.bottom)[0], centre(series.bottom)[1])

# Bias tracks below the tail row, one Metal3 track a net
# Device terminals rise to the tracks on Metal2, and the tail row, the
# capacitors and the devices under the bias row drop to them on Metal4, so
# the two never meet. The slow control nodes take the tracks nearest the
# bias row, which keeps their wiring short, and short nets that never
# overlap share a track.
nets = ["gnd", "gmain", "ibias", "vbr", "bt", "bo", "ct", "co", "pdt", "pdo", "er", "hp", "sel_thru", "en",
        ("split", "hh", "sf", "ef", "tr"), "go", "pf", "enb", "seln", "ts", "tm"]
track = {}
for index, names in enumerate(nets):
    for net in names if isinstance(names, tuple) else (names,):
        track[net] = ground_bars[-1][1] - 2.0 - 1.2 * index
reach = {net: [] for net in track}


def stub(net, x, y, metal="Metal1"):
    if metal != "Metal2":
        via(x, y, metal, "Metal2")
    vwire("Metal2", x, y, track[net], 0.4)
    via(x, track[net], "Metal2", "Metal3")
    reach[net].append(x)


def drop(net, x, y, metal="Metal1", width=0.6):
    if metal != "Metal4":
        via(x, y, *sorted((metal, "Metal4"), key=METALS.index))
    vwire("Metal4", x, y, track[net], width)
    via(x, track[net], "Metal3", "Metal4")
    reach[net].append(x)


# The drain and source drops of a small MOS are 0.7 um apart, so drops from
# under the bias row are narrower.
def narrow_drop(net, x, y, metal="Metal1"):
    drop(net, x, y, metal, width=0.4)


# Rows of bias devices
def segments(kind, size):
    # odd counts keep one end at the top and the other at the bottom
    length = microns(SIZES[size]["l"])
    count = 1
    while length / count > LONGEST:
        count += 2
    return count, dict(SIZES[size], l="%gu" % (length / count))


def span(kind, size):
    if kind == "axis":
        return 4.0
    if kind in ("rppd", "rhigh"):
        count, params = segments(kind, size)
        b = kit_bbox(kind, params)
        return count * (b[2] - b[0]) + (count - 1) * 1.1 + 1.6
    b = kit_bbox(kind, SIZES[size])
    return b[2] - b[0] + (0.0 if kind == "npn13G2" else 1.6)


def length(devices):
    return sum(span(kind, size) for kind, size, _ in devices) + 1.2 * (len(devices) - 1)


def place(devices, x, edge, connect):
    # devices hang from edge; each outline is (kind, size, left, right, bottom)
    outlines = []
    for kind, size, pins in devices:
        bottom = edge
        if kind in ("rppd", "rhigh"):
            count, params = segments(kind, size)
            pitch = kit_bbox(kind, params)[2] - kit_bbox(kind, params)[0] + 1.1
            parts = [Resistor(kind, params, x + 0.8 + index * pitch, edge - microns(params["l"]) - 0.43)
                     for index in range(count)]
            for index in range(count - 1):
                ends = (parts[index].top, parts[index + 1].top) if index % 2 == 0 else \
                    (parts[index].bottom, parts[index + 1].bottom)
                box("Metal1", ends[0][0], ends[0][1], ends[1][2], ends[1][3])
            connect(pins["top"], centre(parts[-1].top)[0], centre(parts[-1].top)[1])
            end = parts[0].bottom
            side_x = parts[0].bbox()[2] + 0.5 if count == 1 else parts[0].bbox()[0] - 0.4
            box("Metal1", min(end[0], side_x), end[1], max(end[2], side_x), end[3])
            connect(pins["bottom"], side_x, centre(end)[1])
            bottom = min(part.bbox()[1] for part in parts)
        elif kind in ("nmos", "nmosHV"):
            height = kit_bbox(kind, SIZES[size])[3] - 0.18
            device = Mos(SIZES[size], x + 0.8, edge - 0.6 - height, kind=kind)
            device.gate_tap(device.left - 0.6)
            connect(pins["g"], device.left - 0.6, device.gate_y)
            connect(pins["d"], device.drain_x, device.drain_y, "Metal2")
            device.source_tap(device.right + 0.6)
            connect(pins["s"], device.right + 0.6, device.source_y)
            bottom = min(device.bbox()[1], device.source_y - 0.16)
        elif kind == "cmim":
            width = microns(SIZES[size]["w"])
            cap = Capacitor(SIZES[size], x + 1.4, edge - 2.0 - width)
            cap_x, tab_y = centre(cap.plate)[0], cap.bottom[3] + 0.75
            box("TopMetal1", cap_x - 0.82, cap.plate[3] - 0.5, cap_x + 0.82, tab_y)
            via(cap_x, tab_y, "Metal2", "TopMetal1")
            connect(pins["top"], cap_x, tab_y, "Metal2")
            side_x, side_y = cap.bottom[2] + 0.5, centre(cap.bottom)[1]
            box("Metal5", cap.bottom[2] - 0.5, side_y - 0.4, side_x, side_y + 0.4)
            via(side_x, side_y, "Metal2", "Metal5")
            connect(pins["bottom"], side_x, side_y, "Metal2")
            bottom = cap.bbox()[1]
        elif kind == "npn13G2":
            b = kit_bbox(kind, SIZES[size])
            replica = Bipolar(SIZES[size], x - b[0], edge - b[3])
            base, collector = replica.base, replica.collector
            box("Metal1", base[0] - 0.8, base[1], base[0] - 0.2, collector[3])
            box("Metal1", base[0] - 0.8, base[1], base[0], base[3])
            box("Metal1", base[0] - 0.8, collector[1], collector[0], collector[3])
            connect("vbr", base[0] - 0.5, (base[3] + collector[1]) / 2)
            emitter_x, emitter_y = centre(replica.emitter)
            connect("er", emitter_x + 0.5, emitter_y, "Metal2")
            label("Metal2", "er", emitter_x, emitter_y)
            bottom = replica.bbox()[1]
        outlines.append((kind, size, x, x + span(kind, size), bottom))
        x += span(kind, size) + 1.2
    return outlines


# bias devices in one row, hanging from a common top edge
row_top = min(track.values()) - 1.5
row = [
    ("rhigh", "split_input", {"top": "pf", "bottom": "split"}),
    ("rppd", "lowering", {"top": "ct", "bottom": "bt"}),
    ("nmosHV", "cascode", {"d": "ct", "g": "vbr", "s": "pdt"}),
    ("nmos", "lowering_switch", {"d": "pdt", "g": "seln", "s": "gnd"}),
    ("rppd", "base_feed", {"top": "vbr", "bottom": "bt"}),
    ("rhigh", "pull_up", {"top": "seln", "bottom": "vbr"}),
    ("rhigh", "pull_down", {"top": "seln", "bottom": "gnd"}),
    ("rhigh", "select_input", {"top": "sf", "bottom": "sel_thru"}),
    ("nmos", "inverter", {"d": "seln", "g": "sf", "s": "gnd"}),
    ("nmos", "diode", {"d": "ibias", "g": "ibias", "s": "gnd"}),
    ("rppd", "gate_isolation", {"top": "gmain", "bottom": "ibias"}),
    ("npn13G2", "replica", {}),
    ("axis", None, {}),
    ("rppd", "replica_emitter", {"top": "er", "bottom": "gnd"}),
    ("nmos", "power_down", {"d": "gmain", "g": "enb", "s": "gnd"}),
    ("nmos", "inverter", {"d": "enb", "g": "ef", "s": "gnd"}),
    ("rhigh", "enable_input", {"top": "ef", "bottom": "en"}),
    ("rhigh", "pull_down", {"top": "enb", "bottom": "gnd"}),
    ("rhigh", "pull_up", {"top": "enb", "bottom": "vbr"}),
    ("cmim", "delay_cap", {"top": "go", "bottom": "gnd"}),
    ("rhigh", "hold", {"top": "pdo", "bottom": "gnd"}),
    ("rhigh", "delay", {"top": "go", "bottom": "sel_thru"}),
    ("rppd", "base_feed", {"top": "vbr", "bottom": "bo"}),
    ("nmos", "lowering_switch", {"d": "pdo", "g": "go", "s": "gnd"}),
    ("nmosHV", "cascode", {"d": "co", "g": "vbr", "s": "pdo"}),
    ("rppd", "lowering", {"top": "co", "bottom": "bo"}),
]
axis = [kind for kind, _, _ in row].index("axis")
row_left = -length(row[:axis]) - 1.2 - span("axis", None) / 2
outlines = place(row, row_left, row_top, stub)
row_right = outlines[-1][3]
replica_bottom = [bottom for kind, _, _, _, bottom in outlines if kind == "npn13G2"][0]

# substrate tie along the row, so no device sits more than 20 um from one
tie = kit_cell("ptap1", {"w": "%.2fu" % (row_right - row_left), "l": "0.78u"})
top.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(um(row_left), um(row_top + 0.6))))
stub("gnd", 1.0, row_top + 0.99)

# Replica decoupling under the axis, fed by the replica node from above
width = microns(SIZES["replica_cap"]["w"])
replica_cap = Capacitor(SIZES["replica_cap"], -width / 2, replica_bottom - 6.0 - width)
plate_y = replica_cap.plate[3] + 1.5
box("TopMetal1", -0.82, replica_cap.plate[3] - 0.5, 0.82, plate_y)
via(0, plate_y, "Metal4", "TopMetal1")
vwire("Metal4", 0, vbr_top, plate_y, 0.6)
via(0, track["vbr"], "Metal3", "Metal4")
reach["vbr"].append(0)
ground_x = replica_cap.bottom[2] + 1.0
ground_y = centre(replica_cap.bottom)[1]
box("Metal5", replica_cap.bottom[2] - 0.5, ground_y - 0.4, ground_x, ground_y + 0.4)
drop("gnd", ground_x, ground_y, "Metal5")

# Base bypass capacitors beside the bias row
# Each base bus runs down a side on Metal4 to its track and its capacitor.
for net, sign in (("bt", -1), ("bo", 1)):
    x = sign * (max(-row_left, row_right, -tail_left, tail_right) + 1.5)
    width = microns(SIZES["base_bypass"]["w"])
    cap = Capacitor(SIZES["base_bypass"], x - 4.0 - width if sign < 0 else x + 4.0, track["gnd"] - 1.0 - width)
    plate_y = cap.plate[3] - 2.0
    hwire("Metal3", x, sign * bus_half, bus[net], 0.8)
    via(x, bus[net], "Metal3", "Metal4", columns=2)
    vwire("Metal4", x, bus[net], min(plate_y, track[net]), 0.8)
    via(x, track[net], "Metal3", "Metal4")
    reach[net].append(x)
    via(x, plate_y, "Metal4", "TopMetal1")
    box("TopMetal1", x, plate_y - 0.82, cap.plate[2] - 0.5 if sign < 0 else cap.plate[0] + 0.5, plate_y + 0.82)
    ground_x = x + sign * 2.2
    ground_y = centre(cap.bottom)[1]
    box("Metal5", ground_x, ground_y - 0.4, cap.bottom[2] - 0.5 if sign < 0 else cap.bottom[0] + 0.5, ground_y + 0.4)
    drop("gnd", ground_x, ground_y, "Metal5")

# Tail gates, keep-alive gates and ground from the tracks
upper, lower = tail
for device, x in ((upper[1], upper[1].left - 0.7), (upper[-2], upper[-2].right + 0.7)):
    device.gate_tap(x)
    drop("ibias", x, device.gate_y, "Metal2", width=0.4)
middle = len(gaps) // 2
for x in (gaps[middle - 1], gaps[middle + 1]):
    via(x, lower[2].gate_y, "Metal1", "Metal4")
    drop("gmain", x, upper[2].gate_y)
for x in (gaps[1], gaps[-2]):
    for bar in ground_bars:
        via(x, centre(bar)[1], "Metal1", "Metal4", rows=3)
    drop("gnd", x, bar_y, "Metal4")
    via(x, track["gnd"], "Metal3", "TopMetal1")
box("TopMetal1", tail_left, track["ibias"] - 0.5, tail_right, track["gnd"] + 1.5)
label("TopMetal1", "gnd", 0, track["gmain"])

# Devices under the bias row
# They drop to the tracks on Metal4, so they keep clear of the bias row's
# capacitors, whose vias reach Metal4.
def lowest(left, right):
    return min(bottom for _, _, x1, x2, bottom in outlines if x1 < right and x2 > left)


# filter capacitors under the inverters, mirrored about the axis
# A Metal5 strip joins their bottom plates to the replica capacitor's, since
# ground drops of their own would meet the tail's.
def plate_drop(net, x, y, metal="Metal1"):
    if net != "gnd":
        narrow_drop(net, x, y, metal)


inputs = (
    [("cmim", "filter", {"top": "seln", "bottom": "gnd"}),
     ("cmim", "input_cap", {"top": "sf", "bottom": "gnd"})],
    [("cmim", "input_cap", {"top": "ef", "bottom": "gnd"}),
     ("cmim", "filter", {"top": "enb", "bottom": "gnd"})],
)
inputs_x = replica_cap.bbox()[2] + 0.4
width = max(length(devices) for devices in inputs)
inputs_top = min(lowest(-inputs_x - width, -inputs_x), lowest(inputs_x, inputs_x + width)) - 1.2
place(inputs[0], -inputs_x - length(inputs[0]), inputs_top, plate_drop)
place(inputs[1], inputs_x, inputs_top, plate_drop)
widths = [microns(SIZES[size]["w"]) for devices in inputs for _, size, _ in devices]
strip_y = inputs_top - 2.0 - min(widths) / 2
box("Metal5", -inputs_x - width, strip_y - 0.4, inputs_x + width, strip_y + 0.4)
box("Metal5", -1.0, strip_y, 1.0, centre(replica_cap.bottom)[1])

# split select, emitter-holding load and split trim under the lowering
# paths, beyond the long resistors
ends = (
    [("cmim", "input_cap", {"top": "pf", "bottom": "gnd"}),
     ("nmos", "split_select", {"d": "seln", "g": "pf", "s": "gnd"}),
     ("nmos", "lowering_switch", {"d": "hp", "g": "pf", "s": "gnd"}),
     ("nmosHV", "cascode", {"d": "hh", "g": "vbr", "s": "hp"}),
     ("rppd", "holding_load", {"top": "vbr", "bottom": "hh"})],
    [("nmos", "trim_switch", {"d": "ts", "g": "pf", "s": "gnd"}),
     ("rhigh", "trim_hold", {"top": "ts", "bottom": "gnd"}),
     ("nmos", "trim_mirror", {"d": "tm", "g": "gmain", "s": "ts"}),
     ("nmosHV", "trim_cascode", {"d": "tr", "g": "vbr", "s": "tm"}),
     ("rhigh", "trim", {"top": "tr", "bottom": "bo"})],
)
ends_top = min(bottom for _, size, _, _, bottom in outlines if size == "lowering") - 1.9
ends_x = max(max(-x1, x2) for kind, _, x1, x2, bottom in outlines if kind == "cmim" or bottom < ends_top) + 0.5
for devices, x in ((ends[0], -ends_x - length(ends[0])), (ends[1], ends_x)):
    assert lowest(x, x + length(devices)) > ends_top + 1.5, "the bias row reaches into the devices under it"
    grounds = len(reach["gnd"])
    place(devices, x, ends_top, narrow_drop)

    # substrate tie above the devices, met by their ground drops
    tie = kit_cell("ptap1", {"w": "%.2fu" % length(devices), "l": "0.78u"})
    top.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(um(x), um(ends_top + 0.6))))
    for ground in reach["gnd"][grounds:]:
        via(ground, ends_top + 0.99, "Metal1", "Metal4")

# Tracks and their labels
for net in track:
    hwire("Metal3", min(reach[net]), max(reach[net]), track[net], 0.6)
    label("Metal3", net, min(reach[net]), track[net])
for names in nets:
    if isinstance(names, tuple):
        extents = sorted((min(reach[net]), max(reach[net])) for net in names)
        assert all(left[1] + 1.5 < right[0] for left, right in zip(extents, extents[1:])), "shared track overlaps"

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/gmrc_cell.gds")
