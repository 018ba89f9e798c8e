import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gdstk  # noqa: E402

import kit  # noqa: E402

# OUTLINE
WIDTH = 108.6
RING = 0.6                      # tie ring active width, pSD adds 0.03 each side
PITCH = 0.5                     # metal2 track pitch

# RSIL SECTION
RSIL_X = 4.3                    # left end of the resistor bodies
RSIL_Y = 1.2                    # bottom dummy
RSIL_PITCH = 0.7
RSIL_UNITS = 29
RSIL_TOP = RSIL_Y + (RSIL_UNITS + 1) * RSIL_PITCH + 0.5

# ROWS
# Each row has its active bottom at y0, gate contacts below y0 and metal2 tracks over the
# row at y0 + 0.25 + PITCH * level. Supply strips are the rails that sources and dummies reach.
BASE = RSIL_TOP + 1.2
ROWS = {
    "pair": {"y0": BASE, "rail": ("VSS", BASE + 5.61, BASE + 6.11),
             "tracks": {"source2": 0, "drain2": 1, "gate_n": 2}},
    "nmos": {"y0": BASE + 6.8, "rail": ("VSS", BASE + 5.61, BASE + 6.11),
             "tracks": {"cascode_p": 0, "gate_a": 0, "gate_n": 1, "stack_n": 2, "EN": 2, "cascode_n": 3,
                        "drain2": 4, "gate_p": 5, "disable": 6, "start_b": 7, "latch": 8, "en_b": 9}},
    "mirror": {"y0": BASE + 13.1, "rail": ("VDD", BASE + 23.55, BASE + 24.0),
               "tracks": {"gate_p": 0, "drain_p2": 1, "ring_tap": 2, "IRAIL": 3, "gate_n": 4,
                          "IRING": 5, "cascode_p": 6, "gate_a": 7}},
    "pmos": {"y0": BASE + 24.65, "rail": ("VDD", BASE + 29.25, BASE + 29.75),
             "tracks": {"gate_p": 0, "cascode_n": 1, "cascode_p": 2, "en_b": 3, "latch": 4,
                        "disable": 5, "start_b": 6, "inject": 7, "cascode_s": 7, "gate_n": 8}},
}
WELL = (BASE + 12.45, BASE + 30.37)
HEIGHT = BASE + 31.28

# XMPB WELL
# XMPB has its body on cascode_s and sits in a well of its own at the top left. The VDD well keeps
# 1.8 um (NW.b1) clear of it and steps down over the mirror row's cascodes below.
ISLAND = (1.08, ROWS["pmos"]["y0"] - 0.62, 5.02, WELL[1])
ISLAND_TIE = (1.7, 4.4)                     # x span, level with the pmos rail
VDD_LEFT = ISLAND[2] + 1.83                 # left edge of the VDD well beside the island
VDD_STEP = ROWS["mirror"]["y0"] + 7.5       # top of the VDD well left of VDD_LEFT

# DEVICES
# name: (kind, w, l, ng, row, x, source/drain nets from left to right, gate net)
DEVICES = {
    # pair, common centroid with dummies
    "DN1": ("nmosHV", 5, 20, 1, "pair", 1.4, ["VSS", "VSS"], "VSS"),
    "XMN2a": ("nmosHV", 5, 20, 1, "pair", 22.68, ["drain2", "source2"], "gate_n"),
    "XMN1": ("nmosHV", 5, 20, 1, "pair", 43.96, ["gate_n", "VSS"], "gate_n"),
    "XMN2b": ("nmosHV", 5, 20, 1, "pair", 65.24, ["source2", "drain2"], "gate_n"),
    "DN2": ("nmosHV", 5, 20, 1, "pair", 86.52, ["VSS", "VSS"], "VSS"),

    # cascode bias, IRAIL copy of XMN1, cascode, latch and hold
    "XMNP": ("nmosHV", 4, 5, 1, "nmos", 1.6, ["cascode_p", "VSS"], "stack_n"),
    "XMNS2": ("nmosHV", 4, 5, 1, "nmos", 7.88, ["VSS", "stack_n"], "stack_n"),
    "XMCL": ("nmosHV", 5, 5, 1, "nmos", 14.16, ["VSS", "VSS"], "latch"),
    "XMNA": ("nmosHV", 1.25, 20, 1, "nmos", 21.5, ["VSS", "gate_a"], "gate_n"),
    "XMNS1": ("nmosHV", 2, 5, 1, "nmos", 44.16, ["stack_n", "cascode_n"], "cascode_n"),
    "XMNC": ("nmosHV", 10, 5, 2, "nmos", 50.44, ["drain2", "gate_p", "drain2"], "cascode_n"),
    "XMND": ("nmosHV", 1, 0.45, 1, "nmos", 62.1, ["gate_n", "VSS"], "disable"),
    "XMNW": ("nmosHV", 0.5, 1, 1, "nmos", 63.83, ["VSS", "start_b"], "disable"),
    "XMNO": ("nmosHV", 0.5, 2, 1, "nmos", 66.11, ["disable", "VSS"], "latch"),
    "XMNQ": ("nmosHV", 0.5, 2, 1, "nmos", 69.39, ["VSS", "latch"], "en_b"),
    "XMENB": ("nmosHV", 1, 0.45, 1, "nmos", 72.67, ["en_b", "VSS"], "EN"),

    # output cascodes and interdigitated mirror 1 2 R R 2 1
    "XMPCR": ("pmosHV", 12, 2, 2, "mirror", 1.7, ["ring_tap", "IRING", "ring_tap"], "cascode_p"),
    "XMPC": ("pmosHV", 12, 2, 2, "mirror", 7.36, ["drain_p2", "gate_n", "drain_p2"], "cascode_p"),
    "DP1": ("pmosHV", 8, 5, 1, "mirror", 13.02, ["VDD", "VDD"], "VDD"),
    "XMP1a": ("pmosHV", 8, 5, 1, "mirror", 19.3, ["gate_p", "VDD"], "gate_p"),
    "XMP2a": ("pmosHV", 8, 5, 1, "mirror", 25.58, ["VDD", "drain_p2"], "gate_p"),
    "XMPRa": ("pmosHV", 8, 5, 1, "mirror", 31.86, ["ring_tap", "VDD"], "gate_p"),
    "XMPRb": ("pmosHV", 8, 5, 1, "mirror", 38.14, ["VDD", "ring_tap"], "gate_p"),
    "XMP2b": ("pmosHV", 8, 5, 1, "mirror", 44.42, ["drain_p2", "VDD"], "gate_p"),
    "XMP1b": ("pmosHV", 8, 5, 1, "mirror", 50.7, ["VDD", "gate_p"], "gate_p"),
    "DP2": ("pmosHV", 8, 5, 1, "mirror", 56.98, ["VDD", "VDD"], "VDD"),

    # IRAIL mirror, interdigitated AD A A AD
    "DP3": ("pmosHV", 10, 5, 1, "mirror", 63.26, ["VDD", "VDD"], "VDD"),
    "XMPADa": ("pmosHV", 10, 5, 1, "mirror", 69.54, ["gate_a", "VDD"], "gate_a"),
    "XMPAa": ("pmosHV", 10, 5, 1, "mirror", 75.82, ["VDD", "IRAIL"], "gate_a"),
    "XMPAb": ("pmosHV", 10, 5, 1, "mirror", 82.1, ["IRAIL", "VDD"], "gate_a"),
    "XMPADb": ("pmosHV", 10, 5, 1, "mirror", 88.38, ["VDD", "gate_a"], "gate_a"),
    "DP4": ("pmosHV", 10, 5, 1, "mirror", 94.66, ["VDD", "VDD"], "VDD"),

    # cascode bias, enable latch, hold and start-up
    "XMPB": ("pmosHV", 2.4, 2, 1, "pmos", 1.7, ["cascode_s", "cascode_p"], "cascode_p"),
    "XMPD": ("pmosHV", 8, 2, 2, "pmos", 8.0, ["VDD", "cascode_s", "VDD"], "cascode_s"),
    "XMPN": ("pmosHV", 3.2, 5, 1, "pmos", 22.98, ["VDD", "cascode_n"], "gate_p"),
    "XMPE": ("pmosHV", 0.6, 5, 1, "pmos", 29.26, ["VDD", "en_b"], "gate_p"),
    "XMPL": ("pmosHV", 0.5, 5, 1, "pmos", 35.54, ["en_b", "VDD"], "latch"),
    "XMPQ": ("pmosHV", 0.5, 2, 1, "pmos", 41.82, ["VDD", "latch"], "en_b"),
    "XMPO": ("pmosHV", 0.5, 2, 1, "pmos", 45.1, ["disable", "VDD"], "latch"),
    "XMPG": ("pmosHV", 1, 0.4, 1, "pmos", 48.38, ["VDD", "gate_p"], "latch"),
    "XMPW": ("pmosHV", 1.6, 5, 1, "pmos", 50.06, ["start_b", "VDD"], "gate_p"),
    "XMPS": ("pmosHV", 0.5, 5, 1, "pmos", 56.34, ["VDD", "inject"], "disable"),
    "XMPI1": ("pmosHV", 0.5, 1, 1, "pmos", 62.62, ["gate_n", "inject"], "start_b"),
    "XMPI2": ("pmosHV", 0.5, 1, 1, "pmos", 64.9, ["inject", "cascode_n"], "start_b"),
}

# Gates joined by one poly bar below the row, contacted on the named device
GATE_BARS = [
    (["XMN2a", "XMN1", "XMN2b"], "XMN1"),
    (["XMP1a", "XMP2a", "XMPRa", "XMPRb", "XMP2b", "XMP1b"], "XMP1a"),
    (["XMPADa", "XMPAa", "XMPAb", "XMPADb"], "XMPADa"),
    (["XMPCR", "XMPC"], "XMPCR"),
]

# Metal3 spines between rows, by x.
SPINES = {
    "gate_n": 45.6, "gate_a": 43.0, "drain2": 56.1, "gate_p": 24.0, "cascode_n": 47.6, "cascode_p": 12.6,
    "en_b": 73.4, "latch": 68.2, "disable": 66.5, "start_b": 104.9,
    "EN": 76.0, "IRAIL": 77.5, "VDD": 74.6,
}

# MIM
CAP_X, CAP_Y = 102.9, HEIGHT - 5.8   # MIM origin, the top right corner


rect = kit.rect


def via1(cell, x, y):
    rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(cell, x, y, bottom="metal1", top="metal3"):
    """Vias from metal `bottom` to `top` on one spot, with pads on the metals between."""
    cuts = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
    order = kit.METALS
    for lower in order[order.index(bottom):order.index(top)]:
        rect(cell, cuts[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for middle in order[order.index(bottom) + 1:order.index(top)]:
        rect(cell, middle, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def contacts(cell, x0, y0, x1, y1, pitch=0.5):
    """A row of contacts along the longer side of a tie strip."""
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.3) / pitch) + 1)
    start = (length - (count - 1) * pitch) / 2
    for index in range(count):
        if horizontal:
            x, y = x0 + start + index * pitch, (y0 + y1) / 2
        else:
            x, y = (x0 + x1) / 2, y0 + start + index * pitch
        rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def ptap(cell, x0, y0, x1, y1):
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, "metal1", x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "metal1", x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)


class Mos:
    def __init__(self, name, kind, w, l, ng, row, x, nets, gate):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.row, self.x, self.nets, self.gate = row, x, nets, gate
        self.y = ROWS[row]["y0"]
        self.height = w / ng
        self.cell = kit.device(kind, w=f"{w}u", l=f"{l}u", ng=ng)

    def strips(self):
        """Centres of the source and drain strips."""
        return [self.x + 0.15 + index * (self.l + 0.38) for index in range(self.ng + 1)]

    def gates(self):
        return [(self.x + 0.34 + index * (self.l + 0.38), self.x + 0.34 + index * (self.l + 0.38) + self.l)
                for index in range(self.ng)]

    @property
    def right(self):
        return self.x + self.ng * (self.l + 0.38) + 0.3


def track_y(row, net):
    return ROWS[row]["y0"] + 0.25 + PITCH * ROWS[row]["tracks"][net]


def draw():
    cell = gdstk.Cell("ref")
    devices = {name: Mos(name, *spec) for name, spec in DEVICES.items()}
    taps = {}                                    # (row, net) -> x positions of via1 on the track
    spine_ends = {net: [] for net in SPINES}

    # TIE RING
    ring = [(0.03, 0.03, WIDTH - 0.03, 0.03 + RING), (0.03, HEIGHT - 0.03 - RING, WIDTH - 0.03, HEIGHT - 0.03),
            (0.03, 0.03, 0.03 + RING, HEIGHT - 0.03), (WIDTH - 0.03 - RING, 0.03, WIDTH - 0.03, HEIGHT - 0.03)]
    for x0, y0, x1, y1 in ring:
        rect(cell, "activ", x0, y0, x1, y1)
        rect(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        rect(cell, "metal1", x0, y0, x1, y1)
    for x0, y0, x1, y1 in ring[:2]:
        contacts(cell, x0 + RING + 0.2, y0, x1 - RING - 0.2, y1)
    for x0, y0, x1, y1 in ring[2:]:
        contacts(cell, x0, y0, x1, y1)
    ring_inner = 0.03 + RING

    # SUPPLY RAILS
    _, rail_y0, rail_y1 = ROWS["pair"]["rail"]
    ptap(cell, 1.25, rail_y0, WIDTH - 1.25, rail_y1)
    for x0, x1 in [(ring_inner - 0.1, 1.35), (WIDTH - 1.35, WIDTH - ring_inner + 0.1)]:
        rect(cell, "metal1", x0, rail_y0, x1, rail_y1)
    nwell_right = max(d.right for d in devices.values() if d.kind.startswith("pmos")) + 0.7
    for row in ("mirror", "pmos"):
        _, y0, y1 = ROWS[row]["rail"]
        ntap(cell, VDD_LEFT + 0.62, y0, nwell_right - 0.65, y1)
    rect(cell, "nwell", 0.9, WELL[0], nwell_right, VDD_STEP)
    rect(cell, "nwell", VDD_LEFT, WELL[0], nwell_right, WELL[1])
    rect(cell, "thickgateox", 0.95, BASE - 0.52, WIDTH - 0.95, WELL[1])

    # XMPB well and its tie
    rect(cell, "nwell", *ISLAND)
    _, y0, y1 = ROWS["pmos"]["rail"]
    ntap(cell, ISLAND_TIE[0], y0, ISLAND_TIE[1], y1)
    for row in ("mirror", "pmos"):
        members = [d for d in devices.values() if d.row == row]
        top = max(d.y + d.height for d in members)
        rect(cell, "psd", min(d.x for d in members) - 0.18, ROWS[row]["y0"] - 0.45,
             max(d.right for d in members) + 0.18, top + 0.4)

    # DEVICES
    for device in devices.values():
        kit.place(cell, device.cell, device.x, device.y)

    def reach(x, y_from, row, net, half=0.08):
        """Metal1 from a device terminal at (x, y_from) to its rail or its track."""
        rail, rail_y0, rail_y1 = ROWS[row]["rail"]
        if net == rail:
            if rail_y0 > y_from:
                rect(cell, "metal1", x - half, y_from, x + half, rail_y0 + 0.05)
            else:
                rect(cell, "metal1", x - half, rail_y1 - 0.05, x + half, y_from)
            return
        y = track_y(row, net)
        low, high = min(y_from, y - 0.145), max(y_from, y + 0.145)
        rect(cell, "metal1", x - half, low, x + half, high)
        rect(cell, "metal1", x - 0.11, y - 0.145, x + 0.11, y + 0.145)
        via1(cell, x, y)
        taps.setdefault((row, net), []).append(x)

    # SOURCE AND DRAIN
    for device in devices.values():
        for x, net in zip(device.strips(), device.nets):
            rail, rail_y0, _ = ROWS[device.row]["rail"]
            if net == rail and rail_y0 < device.y:
                reach(x, device.y + 0.05, device.row, net)
            else:
                reach(x, device.y + device.height - 0.05, device.row, net)

    # GATES
    # Each gate gets a poly head below its row. Gates on one bar share the contact of one device.
    barred = {name for members, _ in GATE_BARS for name in members}
    groups = [([devices[name] for name in members], devices[contacted]) for members, contacted in GATE_BARS]
    groups += [([device], device) for device in devices.values() if device.name not in barred]
    for members, contacted in groups:
        y = contacted.y
        gates = [gate for device in members for gate in device.gates()]
        for x0, x1 in gates:
            rect(cell, "gatpoly", x0, y - 0.41, x1, y - 0.1)
        rect(cell, "gatpoly", gates[0][0], y - 0.41, gates[-1][1], y - 0.18)
        x0, x1 = contacted.gates()[0]
        x = round((x0 + x1) / 2, 3)
        rect(cell, "cont", x - 0.08, y - 0.34, x + 0.08, y - 0.18)
        rect(cell, "metal1", x - 0.08, y - 0.39, x + 0.08, y - 0.18)
        reach(x, y - 0.3, contacted.row, contacted.gate)

    # XMPB tie to cascode_s
    _, y0, _ = ROWS["pmos"]["rail"]
    reach(sum(ISLAND_TIE) / 2, y0 + 0.05, "pmos", "cascode_s")

    # RSIL SECTION
    # The PCell is turned a quarter so that the bodies run along x under the pair.
    unit = kit.device("rsil", w="0.5u", l="100u")
    heads = []
    for index in range(RSIL_UNITS + 2):
        y = RSIL_Y + index * RSIL_PITCH
        kit.place(cell, unit, RSIL_X + 100, y, rotation=math.pi / 2)
        heads.append(((RSIL_X - 0.33, y + 0.02, RSIL_X - 0.07, y + 0.48),
                      (RSIL_X + 100.07, y + 0.02, RSIL_X + 100.33, y + 0.48)))
    for left, right in (heads[0], heads[-1]):
        rect(cell, "metal1", ring_inner - 0.1, left[1], left[2], left[3])
        rect(cell, "metal1", right[0], right[1], WIDTH - ring_inner + 0.1, right[3])
    # units run from the top down, RT leaves at the bottom right
    units = heads[1:-1][::-1]
    for number in range(1, RSIL_UNITS):
        side = 1 if number % 2 else 0
        upper, lower = units[number - 1][side], units[number][side]
        rect(cell, "metal1", upper[0], lower[1], upper[2], upper[3])

    # source2 spine down to the first unit
    x0, y0, x1, y1 = units[0][0]
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    stack(cell, x, y)
    top = track_y("pair", "source2")
    rect(cell, "metal3", x - 0.12, y - 0.19, x + 0.12, top + 0.145)
    via2(cell, x, top)
    taps[("pair", "source2")].append(x)

    ports = {}

    # RT
    x0, y0, x1, y1 = units[-1][1]
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    via1(cell, x, y)
    rect(cell, "metal2", x - 0.145, y - 0.15, WIDTH - 0.3, y + 0.15)
    via2(cell, WIDTH - 0.5, y)
    ports["RT"] = ("metal3", (WIDTH - 1.0, y - 0.5, WIDTH, y + 0.5))

    # IRING
    y = track_y("mirror", "IRING")
    rect(cell, "metal2", 0.3, y - 0.12, min(taps[("mirror", "IRING")]), y + 0.12)
    via2(cell, 0.5, y)
    ports["IRING"] = ("metal3", (0, y - 0.5, 1.0, y + 0.5))

    # top edge ports
    for net in ("EN", "IRAIL", "VDD"):
        x = SPINES[net]
        ports[net] = ("metal3", (x - 0.5, HEIGHT - 1.0, x + 0.5, HEIGHT))
        spine_ends[net].append(HEIGHT - 0.5)
    for row in ("mirror", "pmos"):
        _, y0, y1 = ROWS[row]["rail"]
        stack(cell, SPINES["VDD"], (y0 + y1) / 2)
        spine_ends["VDD"].append((y0 + y1) / 2)

    # MIM, start_b on the top plate
    # The top plate leaves on TopMetal1 to a Metal5 island clear of the bottom plate, then drops to
    # Metal3 through one Metal4 pad. These and the plate are the only shapes above Metal3.
    cap = kit.device("cmim", w="5u", l="5u")
    kit.place(cell, cap, CAP_X, CAP_Y)
    island = (CAP_X + 2.5, CAP_Y - 1.2)
    rect(cell, "topmetal1", island[0] - 0.82, island[1] - 0.63, island[0] + 0.82, CAP_Y + 1.0)
    rect(cell, "topvia1", island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)
    rect(cell, "metal5", island[0] - 0.31, island[1] - 0.31, island[0] + 0.31, island[1] + 0.31)
    start = (SPINES["start_b"], island[1])
    rect(cell, "metal4", min(island[0], start[0]) - 0.2, island[1] - 0.2, max(island[0], start[0]) + 0.2, island[1] + 0.2)
    rect(cell, "via4", island[0] - 0.095, island[1] - 0.095, island[0] + 0.095, island[1] + 0.095)
    rect(cell, "via3", start[0] - 0.095, start[1] - 0.095, start[0] + 0.095, start[1] + 0.095)
    spine_ends["start_b"].append(start[1])

    # VSS on the bottom plate and the ring
    x = CAP_X + 1.5
    y = HEIGHT - 0.03 - RING / 2
    stack(cell, x, y, "metal1", "metal5")
    ports["VSS"] = ("metal3", (x - 0.5, HEIGHT - 1.0, x + 0.5, HEIGHT))

    # TRACKS AND SPINES
    for (row, net), xs in taps.items():
        y = track_y(row, net)
        if net in SPINES:
            xs = xs + [SPINES[net]]
            via2(cell, SPINES[net], y)
            spine_ends[net].append(y)
        rect(cell, "metal2", min(xs) - 0.2, y - 0.12, max(xs) + 0.2, y + 0.12)
    for net, ends in spine_ends.items():
        x = SPINES[net]
        rect(cell, "metal3", x - 0.12, min(ends) - 0.145, x + 0.12, max(ends) + 0.145)

    for name, (layer, box) in ports.items():
        rect(cell, layer, *box)
    return cell, ports
