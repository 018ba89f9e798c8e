import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# ARRAY GRID
# Rows of the 25-column array, top row first; each digit is the bit whose segment holds that
# unit and b the unswitched base. Every group is point-symmetric about the
# centre unit (row 1, column 12).
BITS = [
    "b77777666540105566777777b",
    "b77777666543234566677777b",
    "b77777766550104566677777b",
]
COLUMNS = 25
UNIT_LENGTH = 6.6
HEAD = UNIT_LENGTH + 0.43  # top of the upper head above the unit origin
PITCH_X = 1.82          # SalBlock space 0.42 between units
PITCH_Y = UNIT_LENGTH + 3.35  # four metal2 tracks in every channel
ORIGIN_X = 1.6          # dummy column -1
ORIGIN_Y = 4.25         # dummy row below the array
RING = 1.0
INSET = 0.03            # pSD of the tie ring stays inside the cell
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
RISER_WIDTH = 1.02      # three via2 across, and a 0.3 um vertical fits between two risers
LINE_WIDTH = 0.3


def column_x(column):
    return ORIGIN_X + (column + 1) * PITCH_X


def row_y(row):
    """Origin of array row `row` (-1 and 3 are the dummy rows)."""
    return ORIGIN_Y + (row + 1) * PITCH_Y


def over(column):
    """A riser centred over a column."""
    return column_x(column) + 0.5


def between(column):
    """A thin vertical in the gap left of a column."""
    return column_x(column) - 0.41


# SWITCH STACK
# Row i holds XMi between bus i (below) and bus i+1 (above); XM0 is split into XM0A on top
# and XM0B under the array, next to the two halves of tap1.
FINGERS = {7: 1, 6: 2, 5: 4, 4: 8, 3: 16, 2: 32, 1: 64, 0: 64}
BUSES = ["VSS", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "head"]
ROW_PITCH = 2.2
# Left edge of each switch row, between the risers of its two buses
ROW_LEFT = {0: 9.29, 1: 9.29, 2: 19.32, 3: 21.52, 4: 24.52, 5: 23.12, 6: 28.22, 7: 23.52}

# PORTS
# Gate line of each switch; the TRIM ports sit on top of them. A gate line never shares x
# with a riser that passes its row.
GATE_X = {7: over(3), 6: over(6), 5: over(10), 4: over(12), 3: over(14), 2: between(17),
          1: between(19), 0: over(21)}
VSS_PORT_X = 47.12
RT_VIA_X = 0.5          # RT leaves metal3 here, as the head risers block it in channel 3


# STRING
# Each series segment is a path of (row, column, side entered); the unit is left by its other
# side. Side B faces channel `row`, side T faces channel `row + 1`.
SERIES = {
    "b": ("RT", "head", [(2, 24, "T"), (1, 24, "T"), (0, 24, "T"), (0, 0, "B"), (1, 0, "B"), (2, 0, "B")]),
    7: ("head", "tap7", [
        (2, 1, "T"), (1, 1, "T"), (0, 1, "T"), (0, 2, "B"), (1, 2, "B"), (2, 2, "B"),
        (2, 3, "T"), (1, 3, "T"), (0, 3, "T"), (0, 4, "B"), (1, 4, "B"), (2, 4, "B"),
        (2, 5, "T"), (1, 5, "T"), (0, 5, "T"), (0, 6, "B"),
        (0, 23, "B"), (1, 23, "B"), (2, 23, "B"), (2, 22, "T"), (1, 22, "T"), (0, 22, "T"),
        (0, 21, "B"), (1, 21, "B"), (2, 21, "B"), (2, 20, "T"), (1, 20, "T"), (0, 20, "T"),
        (0, 19, "B"), (1, 19, "B"), (2, 19, "B"), (2, 18, "T")]),
    6: ("tap7", "tap6", [
        (2, 17, "B"), (2, 16, "T"), (1, 16, "T"), (0, 16, "T"), (0, 17, "B"), (1, 17, "B"),
        (1, 18, "T"), (0, 18, "T"),
        (0, 7, "T"), (0, 8, "B"), (1, 8, "B"), (2, 8, "B"), (2, 7, "T"), (1, 7, "T"),
        (1, 6, "B"), (2, 6, "B")]),
    5: ("tap6", "tap5", [
        (2, 9, "T"), (1, 9, "T"), (0, 9, "T"), (0, 10, "B"),
        (2, 14, "B"), (2, 15, "T"), (1, 15, "T"), (0, 15, "T")]),
    4: ("tap5", "tap4", [(0, 14, "B"), (1, 14, "B"), (2, 10, "T"), (1, 10, "T")]),
    3: ("tap4", "tap3", [(1, 11, "B"), (1, 13, "T")]),
    2: ("tap3", "tap2", [(1, 12, "B")]),
}

# Units of the parallel segments, as (row, column, net on side B, net on side T)
PARALLEL = [
    (2, 12, "tap2", "tap1"), (0, 12, "tap1", "tap2"),
    (2, 11, "VSS", "tap1"), (2, 13, "VSS", "tap1"), (0, 11, "tap1", "VSS"), (0, 13, "tap1", "VSS"),
]

# Metal3 verticals: net -> x. A vertical joins every channel track of its net and, for the
# taps and head, rises to the net's bus in the stack.
VERTICALS = {
    "s7_16": [between(6)], "s6_8": [between(7)], "s5_4": [between(14)], "s4_2": [between(15)],
    "head": [over(1), over(2)], "tap7": [over(17), over(18)], "tap6": [over(7), over(8)],
    "tap5": [over(15)], "tap4": [over(10)], "tap3": [over(14)], "tap2": [over(12)],
    "tap1": [over(11), over(13)], "VSS": [over(9)],
}

# Jumps whose vertical has room for two via2
WIDE = {"s7_16": (0.62, 2), "s6_8": (0.62, 2)}

# Channel tracks, (net, channel) -> track, 0 the lowest
TRACKS = {
    ("s7_16", 0): 0, ("s6_8", 0): 1, ("tap1", 0): 2, ("tap5", 0): 2, ("base3", 0): 3,
    ("s7_16", 1): 0, ("s6_8", 1): 0, ("VSS", 1): 0, ("s5_4", 1): 1, ("tap4", 1): 2, ("tap2", 1): 3,
    ("tap3", 1): 2,
    ("VSS", 2): 0, ("s3_1", 2): 1, ("tap2", 2): 2, ("s5_4", 2): 1, ("s4_2", 2): 2, ("tap7", 2): 0,
    ("head", 3): 0, ("tap6", 3): 0, ("s4_2", 3): 0, ("tap1", 3): 1, ("RT", 3): 2,
}


def build_nets():
    """Terminals of every string net: net -> list of (row, column, side)."""
    nets = {}
    for bit, (start, end, path) in SERIES.items():
        for row, column, _ in path:
            assert BITS[2 - row][column] == str(bit), (bit, row, column)
        prefix = "base" if bit == "b" else f"s{bit}_"
        previous = start
        for index, (row, column, side) in enumerate(path):
            nets.setdefault(previous, []).append((row, column, side))
            previous = end if index == len(path) - 1 else f"{prefix}{index + 1}"
            nets.setdefault(previous, []).append((row, column, "T" if side == "B" else "B"))
    for row, column, bottom, top in PARALLEL:
        assert BITS[2 - row][column] in "01"
        nets.setdefault(bottom, []).append((row, column, "B"))
        nets.setdefault(top, []).append((row, column, "T"))
    return nets


def channel(row, side):
    return row if side == "B" else row + 1


def stub_x(column, side):
    """Centre of the metal1 stub from a head into its channel.

    The head below a channel (side T) uses the left part of the head, the head above
    (side B) the right part, so the two stubs of one column never meet.
    """
    return column_x(column) + (0.17 if side == "T" else 0.83)


def stub_vias(column, side):
    """The two via1 of a stub on its track, the second one out in the gap between columns."""
    x = stub_x(column, side)
    return (x, x - 0.41) if side == "T" else (x, x + 0.41)


def track_y(channel_index, track):
    head_top = row_y(channel_index - 1) + HEAD
    return head_top + 0.325 + track * TRACK_PITCH


def stack_row_y(row):
    return row_y(3) + HEAD + 0.72 + row * ROW_PITCH


def bus_band(bus):
    base = stack_row_y(bus)
    return base - 0.7, base - 0.2


BOTTOM_ROW_Y = 1.6      # XM0B, gate 0.3 um clear of the ring's pSD
BOTTOM_BUS = (BOTTOM_ROW_Y + 1.5, BOTTOM_ROW_Y + 2.0)
HEIGHT = bus_band(8)[1] + 0.3 + RING + 2 * INSET
WIDTH = column_x(COLUMNS) + 1.2 + 0.31 + 2 * INSET + RING      # EXTBlock 0.31 from the ring


# DRAWING HELPERS
def via(cell, cut, x, y):
    cell.add(gdstk.rectangle((x - 0.095, y - 0.095), (x + 0.095, y + 0.095), *kit.LAYER[cut]))


def vias(cell, cut, x, y, count):
    """A row of `count` cuts along x, centred on (x, y)."""
    for step in range(count):
        via(cell, cut, x + (step - (count - 1) / 2) * 0.41, y)


def draw_ring(cell):
    inner_bottom = INSET + RING + INSET + 0.31
    inner_top = HEIGHT - INSET - RING - INSET - 0.31
    side = inner_top - inner_bottom - 2 * INSET
    for x, y, w, l in [(INSET, INSET, WIDTH - 2 * INSET, RING),
                       (INSET, HEIGHT - INSET - RING, WIDTH - 2 * INSET, RING),
                       (INSET, inner_bottom + INSET, RING, side),
                       (WIDTH - INSET - RING, inner_bottom + INSET, RING, side)]:
        tie = kit.device("ptap1", w=f"{w:.3f}u", l=f"{l:.3f}u")
        kit.place(cell, tie, x, y)
    edge = INSET + 0.08
    kit.rect(cell, "metal1", edge, edge, WIDTH - edge, INSET + RING - 0.03)
    kit.rect(cell, "metal1", edge, HEIGHT - INSET - RING + 0.03, WIDTH - edge, HEIGHT - edge)
    kit.rect(cell, "metal1", edge, edge, INSET + RING - 0.08, HEIGHT - edge)
    kit.rect(cell, "metal1", WIDTH - INSET - RING + 0.08, edge, WIDTH - edge, HEIGHT - edge)


def draw_units(cell):
    unit = kit.device("rppd", w="1u", l=f"{UNIT_LENGTH}u", b=0)
    for row in range(-1, 4):
        for column in range(-1, COLUMNS + 1):
            kit.place(cell, unit, column_x(column), row_y(row))

    # dummy ties
    left, right = column_x(-1) + 0.02, column_x(COLUMNS) + 0.98
    for row in (-1, 3):
        for offset in (-0.43, HEAD - 0.3):
            kit.rect(cell, "metal1", left, row_y(row) + offset, right, row_y(row) + offset + 0.3)
    bottom, top = row_y(-1) - 0.43, row_y(3) + HEAD
    kit.rect(cell, "metal1", INSET + 0.08, bottom, column_x(-1) + 0.98, top)
    kit.rect(cell, "metal1", column_x(COLUMNS) + 0.02, bottom, WIDTH - INSET - 0.08, top)


def adjacent(first, second):
    """Whether two heads can be joined on metal1 without leaving their channel: the heads
    facing each other across a channel, or neighbouring heads on the same side."""
    (row_a, column_a, side_a), (row_b, column_b, side_b) = sorted([first, second])
    if column_a == column_b and row_b == row_a + 1:
        return side_a == "T" and side_b == "B"
    return row_a == row_b and abs(column_a - column_b) == 1 and side_a == side_b


def head_span(row, side):
    base = row_y(row)
    return (base + HEAD - 0.3, base + HEAD) if side == "T" else (base - 0.43, base - 0.13)


def draw_string(cell, nets):
    # neighbouring heads
    for net in list(nets):
        terminals = nets[net]
        if len(terminals) == 2 and net not in VERTICALS and adjacent(*terminals):
            (row_a, column_a, side_a), (row_b, column_b, side_b) = sorted(terminals)
            if column_a == column_b:
                kit.rect(cell, "metal1", column_x(column_a) + 0.02, head_span(row_a, "T")[0],
                         column_x(column_a) + 0.98, head_span(row_b, "B")[1])
            else:
                low, high = head_span(row_a, side_a)
                kit.rect(cell, "metal1", column_x(min(column_a, column_b)) + 0.02, low,
                         column_x(max(column_a, column_b)) + 0.98, high)
            del nets[net]

    spans = track_spans(nets)

    # channel tracks
    for (net, index), (left, right) in spans.items():
        y = track_y(index, TRACKS[(net, index)])
        kit.rect(cell, "metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # head stubs
    tabs = {}
    for net, terminals in nets.items():
        for row, column, side in terminals:
            index = channel(row, side)
            x, y = stub_x(column, side), track_y(index, TRACKS[(net, index)])
            if side == "T":
                head = row_y(row) + HEAD
                kit.rect(cell, "metal1", x - 0.15, head - 0.3, x + 0.15, y + 0.145)
            else:
                head = row_y(row) - 0.43
                kit.rect(cell, "metal1", x - 0.15, y - 0.145, x + 0.15, head + 0.3)
            tabs.setdefault((net, index), []).append(stub_vias(column, side))

    # Tabs of one net that meet on a track merge into one, and cuts closer than the via pitch
    # are dropped.
    for (net, index), pairs in tabs.items():
        y = track_y(index, TRACKS[(net, index)])
        pieces = sorted((min(cuts) - 0.145, max(cuts) + 0.145) for cuts in pairs)
        merged = [list(pieces[0])]
        for left, right in pieces[1:]:
            if left - merged[-1][1] < 0.2:
                merged[-1][1] = max(merged[-1][1], right)
            else:
                merged.append([left, right])
        for left, right in merged:
            kit.rect(cell, "metal1", left, y - 0.145, right, y + 0.145)
        kept = []
        for cut in sorted(cut for cuts in pairs for cut in cuts):
            if not kept or cut - kept[-1] >= 0.41:
                kept.append(cut)
        for cut in kept:
            via(cell, "via1", cut, y)

    # verticals and risers
    for net, xs in VERTICALS.items():
        ys = [track_y(index, TRACKS[(name, index)]) for (name, index) in spans if name == net]
        ends = list(ys)
        if net in BUSES:
            ends.append(sum(bus_band(BUSES.index(net))) / 2)
        if net == "tap1":
            ends.append(sum(BOTTOM_BUS) / 2)
        width, cuts = (RISER_WIDTH, 3) if net in BUSES else WIDE.get(net, (LINE_WIDTH, 1))
        for x in xs:
            kit.rect(cell, "metal3", x - width / 2, min(ends) - 0.25, x + width / 2, max(ends) + 0.25)
            for y in ys:
                vias(cell, "via2", x, y, cuts)


def track_spans(nets):
    """x extent of every channel track, (net, channel) -> (left, right)."""
    points = {("RT", 3): [RT_VIA_X]}
    for net, terminals in nets.items():
        for row, column, side in terminals:
            points.setdefault((net, channel(row, side)), []).extend(stub_vias(column, side))
    for net, xs in VERTICALS.items():
        reach = 0.41 if net in BUSES else 0.205 * (WIDE.get(net, (0, 1))[1] - 1)
        for key in points:
            if key[0] == net:
                points[key] += [x - reach for x in xs] + [x + reach for x in xs]
    spans = {}
    for key, xs in points.items():
        left, right = min(xs) - 0.15, max(xs) + 0.15
        if right - left < 0.5:
            left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
        spans[key] = (left, right)
    return spans


def draw_switch(cell, bit, x0, y0, gate_x, floor=None):
    """One switch row at (x0, y0): even strips down to the lower bus (or to `floor`), odd
    strips up over the gate bar to the upper bus, gate contact at the right end."""
    fingers = FINGERS[bit]
    device = kit.device("nmos", w=f"{0.65 * fingers:.2f}u", l="0.13u", ng=fingers)
    kit.place(cell, device, x0, y0)
    for strip in range(fingers + 1):
        x = x0 + 0.07 + 0.51 * strip
        if strip % 2 == 0:
            kit.rect(cell, "metal1", x, y0 - 0.2 if floor is None else floor, x + 0.16, y0)
        else:
            kit.rect(cell, "metal1", x, y0 + 0.65, x + 0.16, y0 + 1.5)

    end = x0 + 0.3 + 0.51 * fingers
    kit.rect(cell, "gatpoly", x0 + 0.34, y0 + 0.83, end + 0.47, y0 + 1.13)
    kit.rect(cell, "cont", end + 0.24, y0 + 0.9, end + 0.4, y0 + 1.06)
    kit.rect(cell, "metal1", end + 0.19, y0 + 0.85, end + 0.85, y0 + 1.11)
    via(cell, "via1", end + 0.65, y0 + 0.98)
    kit.rect(cell, "metal2", min(end + 0.5, gate_x - 0.2), y0 + 0.78, max(end + 0.85, gate_x + 0.2), y0 + 1.18)
    via(cell, "via2", gate_x, y0 + 0.98)
    return x0, end


def draw_switches(cell):
    extents = {}
    for bit in range(8):
        y, gate_x = stack_row_y(bit), GATE_X[bit]
        left, right = draw_switch(cell, bit, ROW_LEFT[bit], y, gate_x)
        for bus in (BUSES[bit], BUSES[bit + 1]):
            low, high = extents.get(bus, (left, right))
            extents[bus] = (min(low, left), max(high, right))
        kit.rect(cell, "metal3", gate_x - LINE_WIDTH / 2, y + 0.78, gate_x + LINE_WIDTH / 2, HEIGHT)

    # XM0B under the array, its gate line running up to TRIM0
    gate_x = GATE_X[0]
    left, right = draw_switch(cell, 0, ROW_LEFT[0], BOTTOM_ROW_Y, gate_x, floor=INSET + RING - 0.1)
    kit.rect(cell, "metal3", gate_x - LINE_WIDTH / 2, BOTTOM_ROW_Y + 0.78,
             gate_x + LINE_WIDTH / 2, stack_row_y(0) + 1.18)
    strap(cell, left, right, *BOTTOM_BUS, VERTICALS["tap1"])

    # buses, reaching out to their risers
    for index, bus in enumerate(BUSES):
        low, high = bus_band(index)
        left, right = extents[bus]
        for x in VERTICALS[bus]:
            left, right = min(left, x - RISER_WIDTH / 2), max(right, x + RISER_WIDTH / 2)
        if bus == "VSS":
            kit.rect(cell, "metal1", column_x(-1) + 0.02, row_y(3) + HEAD - 0.3, column_x(COLUMNS) + 0.98, high)
            left, right = column_x(-1) + 0.02, column_x(COLUMNS) + 0.98
        strap(cell, left, right, low, high, VERTICALS[bus])


def strap(cell, left, right, low, high, risers):
    """A bus on metal1 and metal2, with via1 along it and via2 under its risers."""
    kit.rect(cell, "metal1", left, low, right, high)
    kit.rect(cell, "metal2", left, low, right, high)
    count = int((right - left - 0.4) / 0.6) + 1
    for step in range(count):
        via(cell, "via1", left + 0.3 + step * 0.6, (low + high) / 2)
    for x in risers:
        vias(cell, "via2", x, (low + high) / 2, 3)


def draw_ports(cell):
    ports = {}
    top = (HEIGHT - 1.0, HEIGHT)
    for bit, x in GATE_X.items():
        ports[f"TRIM{bit}"] = ("metal3", (x - 0.5, top[0], x + 0.5, top[1]))

    # VSS on the top tie ring
    ports["VSS"] = ("metal3", (VSS_PORT_X - 0.8, top[0], VSS_PORT_X + 0.8, top[1]))
    middle = sum(top) / 2
    kit.rect(cell, "metal2", VSS_PORT_X - 0.7, middle - 0.4, VSS_PORT_X + 0.7, middle + 0.4)
    for dy in (-0.205, 0.205):
        vias(cell, "via1", VSS_PORT_X, middle + dy, 3)
        vias(cell, "via2", VSS_PORT_X, middle + dy, 3)
    y = track_y(3, TRACKS[("RT", 3)])
    ports["RT"] = ("metal3", (0.0, y - 0.5, 1.0, y + 0.5))
    via(cell, "via2", RT_VIA_X, y)
    for name, (layer, box) in ports.items():
        kit.rect(cell, layer, *box)
    return ports


def draw():
    cell = gdstk.Cell("rstring")
    nets = build_nets()
    draw_ring(cell)
    draw_units(cell)
    draw_string(cell, nets)
    draw_switches(cell)
    ports = draw_ports(cell)
    return cell, ports
