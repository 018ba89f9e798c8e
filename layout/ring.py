import gdstk

import kit

KIT_NAME = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
            "metal5": "Metal5", "topmetal1": "TopMetal1"}

# FLOORPLAN
PITCH = 6.1                 # stage pitch along x
ROW_N = 0.75                # starving NMOS finger pitch
ROW_P = 0.7                 # starving PMOS finger pitch
Y_BIASN = 1.15
Y_SN = 1.45                 # first XMSN finger
Y_XMN = 5.55
Y_IN = 8.15                 # stage input contact and stage-to-stage wire
Y_XMP = 8.75
Y_SP = 12.35                # first XMSP finger
Y_BIASP = 15.9
Y_FEEDBACK = 6.5            # Metal3, under the cap plates
NWELL_Y = (8.4, 17.4)
NTAP_Y = (16.5, 17.1)
PTAP_TOP = (17.85, 18.45)
PTAP = 0.6
NTAP = 0.5
CAP_X = 2.84                # cap centre in a stage
CAP_Y = 3.48                # MIM lower edge
CAP_VSS = (5.53, 3.6)       # bottom plate down to the XMSN source strap
LINE = 0.3                  # Metal1 pads, Metal2 and Metal3 lines


box = kit.rect


def via(cell, x, y, bottom, top, size=0.4):
    """A kit via stack with square Metal1 to Metal4 pads, so that no pad is below the minimum area."""
    stack = kit.device("via_stack", b_layer=KIT_NAME[bottom], t_layer=KIT_NAME[top], vn_columns=1, vn_rows=1)
    (left, low), (right, high) = stack.bounding_box()
    kit.place(cell, stack, x - (left + right) / 2, y - (low + high) / 2)
    metals = list(KIT_NAME)
    for metal in metals[metals.index(bottom):metals.index(top) + 1]:
        if metal not in ("metal5", "topmetal1"):
            box(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def poly_contact(cell, x, y):
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def tie(cell, x0, y0, x1, y1, kind):
    box(cell, "activ", x0, y0, x1, y1)
    box(cell, "metal1", x0, y0, x1, y1)
    if kind == "ptap":
        box(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    along_x = x1 - x0 >= y1 - y0
    length = x1 - x0 if along_x else y1 - y0
    count = int((length - 0.3) / 0.4) + 1
    start = (length - (count - 1) * 0.4) / 2
    for i in range(count):
        x, y = (x0 + start + 0.4 * i, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, y0 + start + 0.4 * i)
        box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def nmos_stack(cell, x, rows):
    """W 0.5u L 5u fingers on one poly strip, drains on the left, sources on the right."""
    finger = kit.device("nmos", w="0.5u", l="5u", ng=1)
    for i in range(rows):
        kit.place(cell, finger, x, Y_SN + ROW_N * i)
    top = Y_SN + ROW_N * (rows - 1) + 0.5
    box(cell, "gatpoly", x + 0.34, Y_BIASN - 0.15, x + 5.34, top)
    poly_contact(cell, x + 2.84, Y_BIASN)
    via(cell, x + 2.84, Y_BIASN, "metal1", "metal2", size=LINE)
    box(cell, "metal1", x + 5.45, PTAP / 2, x + 5.61, top)            # sources to the substrate ring
    return top


def pmos_finger(cell, x, y):
    """A W 0.45u L 2u finger, drain on the left, gate strip up to the BIASP contact."""
    kit.place(cell, kit.device("pmos", w="0.45u", l="2u", ng=1), x, y)
    box(cell, "gatpoly", x + 0.34, y, x + 2.34, Y_BIASP + 0.15)
    box(cell, "metal1", x + 2.45, y, x + 2.61, NTAP_Y[0] + 0.3)       # source to the well tie


def stage(cell, x):
    # STARVING NMOS
    nmos_stack(cell, x, 5)
    box(cell, "metal1", x + 0.07, Y_SN, x + 0.23, Y_XMN + 2.0)        # SN

    # INVERTER
    kit.place(cell, kit.device("nmos", w="2u", l="0.5u", ng=1), x, Y_XMN)
    kit.place(cell, kit.device("pmos", w="3u", l="0.5u", ng=1), x, Y_XMP)
    box(cell, "gatpoly", x + 0.34, Y_XMN + 2.0, x + 0.84, Y_XMP)
    box(cell, "cont", x + 0.51, Y_IN - 0.08, x + 0.67, Y_IN + 0.08)
    box(cell, "metal1", x + 0.2, Y_IN - 0.15, x + 0.67, Y_IN + 0.15)
    via(cell, x + 0.35, Y_IN, "metal1", "metal2", size=LINE)
    box(cell, "metal1", x + 0.95, Y_XMN, x + 1.11, Y_XMP + 3.0)       # OUT
    box(cell, "metal1", x + 0.95, Y_IN - 0.15, x + 1.25, Y_IN + 0.15)
    via(cell, x + 1.1, Y_IN, "metal1", "metal2", size=LINE)
    box(cell, "metal2", x + 0.95, Y_IN - 0.15, x + PITCH + 0.5, Y_IN + 0.15)

    # STARVING PMOS
    for i in range(5):
        pmos_finger(cell, x, Y_SP + ROW_P * i)
    box(cell, "metal1", x + 0.07, Y_XMP, x + 0.23, Y_SP + ROW_P * 4 + 0.45)   # SP
    poly_contact(cell, x + 1.34, Y_BIASP)
    via(cell, x + 1.34, Y_BIASP, "metal1", "metal2", size=LINE)

    # LOAD CAP
    # The top plate comes down through TopMetal1 and a Metal5 island beside the bottom plate.
    kit.place(cell, kit.device("cmim", w="3.5u", l="3.5u"), x + CAP_X - 1.75, CAP_Y)
    via(cell, x + CAP_X, Y_IN, "metal2", "topmetal1")
    box(cell, "topmetal1", x + CAP_X - 0.82, CAP_Y + 2.8, x + CAP_X + 0.82, Y_IN)
    box(cell, "metal5", x + CAP_X + 2.0, CAP_VSS[1] - 0.3, x + CAP_VSS[0] + 0.3, CAP_VSS[1] + 0.3)
    via(cell, x + CAP_VSS[0], CAP_VSS[1], "metal1", "metal5")


def bias(cell, x):
    # NMOS DIODE AND MIRROR
    # Five XMBN fingers with the XMMN finger on top, on the same kind of poly strip as XMSN.
    top = nmos_stack(cell, x, 6)
    box(cell, "metal1", x + 0.07, Y_BIASN, x + 0.23, top - ROW_N)
    via(cell, x + 0.15, Y_BIASN, "metal1", "metal2", size=LINE)

    # PMOS DIODE
    pmos_finger(cell, x, Y_SP + ROW_P * 2)
    box(cell, "metal1", x + 0.07, top - 0.5, x + 0.23, Y_BIASP + 0.15)
    box(cell, "metal1", x + 0.07, Y_BIASP - 0.15, x + 1.49, Y_BIASP + 0.15)
    poly_contact(cell, x + 1.34, Y_BIASP)
    via(cell, x + 1.34, Y_BIASP, "metal1", "metal2", size=LINE)


def draw():
    """The ring block as (cell, ports), lower-left corner at (0, 0), ports as {name: (layer, rectangle)}."""
    cell = gdstk.Cell("ring")
    right = 5 * PITCH
    left_edge, right_edge = -2.3, right + 6.68
    top = PTAP_TOP[1] + 0.03

    # STAGES AND BIAS
    for k in range(5):
        stage(cell, k * PITCH)
    bias(cell, right)
    box(cell, "metal2", 2.5, Y_BIASN - 0.15, right + 6.1, Y_BIASN + 0.15)
    box(cell, "metal2", 1.0, Y_BIASP - 0.15, right + 1.5, Y_BIASP + 0.15)

    # FEEDBACK
    via(cell, right + 0.35, Y_IN, "metal2", "metal3")
    via(cell, 0.35, Y_IN, "metal2", "metal3")
    box(cell, "metal3", 0.2, Y_FEEDBACK - 0.15, right + 0.5, Y_FEEDBACK + 0.15)
    box(cell, "metal3", right + 0.2, Y_FEEDBACK - 0.15, right + 0.5, Y_IN)

    # WELL AND TIES
    box(cell, "nwell", -1.3, NWELL_Y[0], right + 4.0, NWELL_Y[1])
    tie(cell, -1.0, NTAP_Y[0], right + 3.7, NTAP_Y[1], "ntap")
    tie(cell, -1.0, NWELL_Y[0] + 0.3, -1.0 + NTAP, NTAP_Y[0], "ntap")
    tie(cell, right + 3.7 - NTAP, NWELL_Y[0] + 0.3, right + 3.7, NTAP_Y[0], "ntap")
    tie(cell, left_edge, 0.0, right_edge, PTAP, "ptap")
    tie(cell, left_edge, PTAP_TOP[0], right_edge, PTAP_TOP[1], "ptap")
    tie(cell, left_edge, PTAP, left_edge + PTAP, PTAP_TOP[0], "ptap")
    tie(cell, right_edge - PTAP, PTAP, right_edge, PTAP_TOP[0], "ptap")

    # PORT TAPS
    rail_y = (NTAP_Y[0] + NTAP_Y[1]) / 2
    box(cell, "metal3", 0.2, Y_FEEDBACK - 0.15, 0.5, top)                                # OUTP
    via(cell, 4.6, Y_IN, "metal2", "metal3")
    box(cell, "metal3", 4.45, Y_IN, 4.75, top)                                           # OUTN
    via(cell, 2 * PITCH + 1.5, rail_y, "metal1", "metal3")
    box(cell, "metal3", 2 * PITCH + 1.35, rail_y, 2 * PITCH + 1.65, top)                 # RAIL
    via(cell, 3 * PITCH + 1.5, (PTAP_TOP[0] + PTAP_TOP[1]) / 2, "metal1", "metal3")     # VSS
    via(cell, right + 5.9, Y_BIASN, "metal2", "metal3")
    box(cell, "metal3", right + 5.9, Y_BIASN - 0.15, right_edge + 0.03, Y_BIASN + 0.15)  # IRING

    # PORTS
    ports = {name: (x - 0.5, top - 1.0, x + 0.5, top)
             for name, x in (("OUTP", 0.35), ("OUTN", 4.6), ("RAIL", 2 * PITCH + 1.5), ("VSS", 3 * PITCH + 1.5))}
    ports["IRING"] = (right_edge + 0.03 - 1.0, Y_BIASN - 0.5, right_edge + 0.03, Y_BIASN + 0.5)
    dx, dy = 0.03 - left_edge, 0.03
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    for name, (x0, y0, x1, y1) in ports.items():
        rectangle = (round(x0 + dx, 3), round(y0 + dy, 3), round(x1 + dx, 3), round(y1 + dy, 3))
        ports[name] = ("metal3", rectangle)
        box(cell, "metal3", *rectangle)
    return cell, ports
