import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
import gen_arms  # noqa: E402

# OTA SIZES
TAIL_W = 1.0           # one tail unit, as wien_bias's
TAIL_L = 4.0
TAIL_COUNT = 6
PAIR_W = 16.0          # each side of the pair
PAIR_L = 1.0
PAIR_FINGERS = 4       # each side, a multiple of 4 for the AABB..BBAA order
MIRROR_W = 3.0
MIRROR_L = 2.0
MIRROR_FINGERS = 2     # each side

# LEAD-LAG RESISTOR SEGMENTS
RHIGH_L = 24.05        # half of each resistor's 48.1 um of rhigh
RPPD_L = 21.575        # a quarter of its 86.3 um of rppd, so all segments are near 24 um
RES_W = 0.5
RES_PITCH = 0.8        # close enough that the implant and block layers merge

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "mim": (36, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1.pin": (8, 2), "metal2.pin": (10, 2), "metal3.pin": (30, 2), "metal4.pin": (50, 2),
    "topmetal1.pin": (126, 2),
}
BUS = 0.6              # pitch of horizontal Metal2 buses
PAD = 0.3              # via landing pads


# HELPERS
def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(cell, name, x, y, **params):
    device = cell.layout().create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))
    return device


def via(cell, x, y, bottom=1, top=2, alone=False):
    # a pad that no wire joins is 0.4 um square for the minimum metal area
    for level in range(bottom, top):
        rect(cell, "via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(bottom, top + 1):
        half = 0.2 if bottom < level < top or (alone and level == top) else PAD / 2
        rect(cell, "metal%d" % level, x - half, y - half, x + half, y + half)


def land(cell, x, y, landed):
    # a column too close to another one's via on the same bus shares it through a bridge
    near = [v for v in landed if abs(v - x) < 0.7]
    if near:
        rect(cell, "metal1", min(x, near[0]) - PAD / 2, y - PAD / 2,
             max(x, near[0]) + PAD / 2, y + PAD / 2)
    else:
        via(cell, x, y)
    landed.append(x)


def bus(cell, xs, y, margin=PAD / 2, half=0.15):
    rect(cell, "metal2", min(xs) - margin, y - half, max(xs) + margin, y + half)


def label(cell, name, text, x, y):
    rect(cell, name + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layer(cell.layout(), name + ".pin")).insert(pya.DText(text, x, y))


def strip(cell, x, y1, y2):
    rect(cell, "metal1", x - 0.08, y1, x + 0.08, y2)


def snap(value):
    # to the 5 nm drawing grid
    return round(value * 200) / 200


def fmt(value):
    return "%gu" % value


# MOS ROWS
class Row:
    # a kit MOS PCell of ng fingers, with the centres of its diffusion columns and its gates
    def __init__(self, cell, kind, finger_w, length, fingers, x, y):
        pcell(cell, kind, x, y, w=fmt(finger_w * fingers), l=fmt(length), ng=fingers)
        pitch = length + 0.38
        self.columns = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + length) for k in range(fingers)]
        self.bottom = y
        self.top = y + finger_w
        self.left = x
        self.right = x + fingers * pitch + 0.3


def row_width(length, fingers):
    return fingers * (length + 0.38) + 0.3


def gate_contact(cell, gate, top):
    center = (gate[0] + gate[1]) / 2
    rect(cell, "poly", gate[0], top, gate[1], top + 0.6)
    rect(cell, "cont", center - 0.08, top + 0.30, center + 0.08, top + 0.46)
    rect(cell, "metal1", center - 0.3, top + 0.22, center + 0.3, top + 0.54)
    return center


def dummy(cell, kind, finger_w, length, x, y, rail_y):
    # gate and both sides joined in Metal1 and taken to the rail, so LVS drops it as shorted
    device = Row(cell, kind, finger_w, length, 1, x, y)
    gate_contact(cell, device.gates[0], device.top)
    rect(cell, "metal1", device.columns[0] - 0.08, device.top + 0.22,
         device.columns[1] + 0.08, device.top + 0.54)
    for column in device.columns:
        strip(cell, column, min(device.top + 0.54, rail_y), max(device.top + 0.54, rail_y))
    return device


# OTA
def draw_ota(layout):
    cell = layout.create_cell("wien_ota")

    # tail row over a substrate tie
    tail_width = row_width(TAIL_L, 1) * 2 + row_width(TAIL_L, TAIL_COUNT) + 0.6
    x0 = -tail_width / 2
    pcell(cell, "ptap1", x0, 0.0, w=fmt(tail_width), l="0.78u")
    vss_tie = 0.39
    y = 1.8
    tail_top = y + TAIL_W
    nbias_bus = tail_top + 0.38
    tail_bus = nbias_bus + BUS
    vss_bus = tail_bus + BUS
    dm_bus = vss_bus + BUS
    out_bus = dm_bus + BUS

    left = dummy(cell, "nmos", TAIL_W, TAIL_L, x0, y, vss_tie)
    tail = Row(cell, "nmos", TAIL_W, TAIL_L, TAIL_COUNT, left.right + 0.3, y)
    right = dummy(cell, "nmos", TAIL_W, TAIL_L, tail.right + 0.3, y, vss_tie)
    vss_columns = []
    for column in (left.columns[0], right.columns[-1]):
        strip(cell, column, tail_top, vss_bus)
        land(cell, column, vss_bus, vss_columns)

    tail_columns = []
    for k, column in enumerate(tail.columns):
        if k % 2 == 0:
            strip(cell, column, vss_tie, tail.bottom)
        else:
            strip(cell, column, tail.top, tail_bus)
            land(cell, column, tail_bus, tail_columns)
    nbias_gates = [gate_contact(cell, gate, tail.top) for gate in tail.gates]
    for x in nbias_gates:
        via(cell, x, nbias_bus)
    bus(cell, nbias_gates, nbias_bus, 0.3, 0.16)

    # differential pair, AABB..BBAA, with the tail on every even column
    assert PAIR_FINGERS % 4 == 0, "the pair's order needs a multiple of 4 fingers a side"
    fingers = 2 * PAIR_FINGERS
    finger_w = PAIR_W / PAIR_FINGERS
    pair_width = row_width(PAIR_L, fingers)
    y = out_bus + 0.7
    px = -pair_width / 2
    left = dummy(cell, "nmos", finger_w, PAIR_L, px - 0.3 - row_width(PAIR_L, 1), y, vss_bus)
    pair = Row(cell, "nmos", finger_w, PAIR_L, fingers, px, y)
    right = dummy(cell, "nmos", finger_w, PAIR_L, pair.right + 0.3, y, vss_bus)
    for column in (left.columns[0], right.columns[-1]):
        land(cell, column, vss_bus, vss_columns)
    bus(cell, vss_columns, vss_bus)

    side = ["A" if (k // 2) % 4 in (0, 3) else "B" for k in range(fingers)]
    drains = {"A": [], "B": []}
    for k, column in enumerate(pair.columns):
        if k % 2 == 0:
            strip(cell, column, tail_bus, pair.bottom)
            land(cell, column, tail_bus, tail_columns)
        else:
            drain_bus = dm_bus if side[k - 1] == "A" else out_bus
            strip(cell, column, drain_bus, pair.bottom)
            via(cell, column, drain_bus)
            drains[side[k - 1]].append(column)
    bus(cell, tail_columns, tail_bus)

    inn_bus = pair.top + 0.38
    inp_bus = inn_bus + BUS
    gates = {"A": [], "B": []}
    for k, gate in enumerate(pair.gates):
        x = gate_contact(cell, gate, pair.top)
        if side[k] == "A":
            rect(cell, "metal1", x - 0.3, pair.top + 0.22, x + 0.3, inp_bus + 0.16)
            via(cell, x, inp_bus)
        else:
            via(cell, x, inn_bus)
        gates[side[k]].append(x)
    bus(cell, gates["A"], inp_bus, 0.3, 0.16)
    bus(cell, gates["B"], inn_bus, 0.3, 0.16)

    # mirror in its well, ABBA with VDD on every odd column
    m_fingers = 2 * MIRROR_FINGERS
    m_finger_w = MIRROR_W / MIRROR_FINGERS
    vdd_bus = inp_bus + 1.2
    out_stack = vdd_bus + BUS
    y = out_stack + 0.75
    mx = -row_width(MIRROR_L, m_fingers) / 2
    dummy_width = row_width(MIRROR_L, 1)
    left = dummy(cell, "pmos", m_finger_w, MIRROR_L, mx - 0.3 - dummy_width, y, vdd_bus)
    mirror = Row(cell, "pmos", m_finger_w, MIRROR_L, m_fingers, mx, y)
    right = dummy(cell, "pmos", m_finger_w, MIRROR_L, mirror.right + 0.3, y, vdd_bus)
    for device in (left, right):
        for column in device.columns:
            via(cell, column, vdd_bus)

    # NWell ties 1 um wide, kept 1 um from the dummies for the nBuLay spacing
    ties = [left.left - 2.0, right.right + 1.0]
    for x in ties:
        pcell(cell, "ntap1", x, y, w="1u", l=fmt(m_finger_w))
        strip(cell, x + 0.5, vdd_bus, y + 0.5)
        via(cell, x + 0.5, vdd_bus)
    rect(cell, "nwell", ties[0] - 0.4, y - 0.45, ties[1] + 1.4, y + m_finger_w + 0.45)
    bus(cell, [x + 0.5 for x in ties], vdd_bus)

    gate_x = []
    for gate in mirror.gates:
        gate_x.append(gate_contact(cell, gate, mirror.top))
    rect(cell, "poly", mirror.gates[0][0], mirror.top + 0.18, mirror.gates[-1][1], mirror.top + 0.6)
    rect(cell, "metal1", mirror.columns[0] - 0.08, mirror.top + 0.22,
         mirror.columns[-1] + 0.08, mirror.top + 0.54)
    out_columns = []
    for k, column in enumerate(mirror.columns):
        if k % 2 == 1:
            strip(cell, column, vdd_bus, mirror.bottom)
            via(cell, column, vdd_bus)
        elif (k // 2) % 2 == 0:
            strip(cell, column, mirror.top, mirror.top + 0.54)  # dm, diode-connected
        else:
            strip(cell, column, out_stack, mirror.bottom)
            via(cell, column, out_stack, 1, 3)
            out_columns.append(column)
            rect(cell, "metal3", column - 0.15, out_bus, column + 0.15, out_stack)
            via(cell, column, out_bus, 2, 3)

    # dm from the mirror's gate line down to the pair's drains
    dm_x = gate_x[0]
    via(cell, dm_x, mirror.top + 0.38, 1, 3)
    rect(cell, "metal3", dm_x - 0.15, dm_bus, dm_x + 0.15, mirror.top + 0.38)
    via(cell, dm_x, dm_bus, 2, 3)
    bus(cell, drains["A"] + [dm_x], dm_bus)
    bus(cell, drains["B"] + out_columns, out_bus)

    # PORTS
    label(cell, "metal2", "VDD", ties[0] + 0.5, vdd_bus)
    label(cell, "metal2", "VSS", x0 + 0.5, vss_bus)
    label(cell, "metal2", "NBIAS", nbias_gates[0], nbias_bus)
    label(cell, "metal2", "INP", gates["A"][0], inp_bus)
    label(cell, "metal2", "INN", gates["B"][0], inn_bus)
    label(cell, "metal2", "OUT", drains["B"][0], out_bus)
    return cell


# LEAD-LAG RESISTORS
def draw_res(layout):
    cell = layout.create_cell("wien_res")
    # three blocks (rhigh, rppd, rppd) of eight columns: dummy, R1, R2, RL, RL, R2, R1, dummy
    block_pitch = 8 * RES_PITCH + 1.0
    blocks = [("rhigh", RHIGH_L), ("rppd", RPPD_L), ("rppd", RPPD_L)]
    centers = []
    for b, (kind, length) in enumerate(blocks):
        x0 = b * block_pitch
        for k in range(8):
            pcell(cell, kind, x0 + k * RES_PITCH, 0.0, w=fmt(RES_W), l=fmt(length), b=0)
        centers.append([x0 + k * RES_PITCH + RES_W / 2 for k in range(8)])
    pad = 0.23
    bottom = -0.28
    tops = [length + 0.28 for kind, length in blocks]
    top = max(tops)

    # dummies to the substrate tie on rails beside each block
    tie_y = -3.2
    rails = [centers[0][0] - 0.9] + [c[-1] + 0.9 for c in centers]
    pcell(cell, "ptap1", rails[0] - 0.4, tie_y, w=fmt(rails[-1] - rails[0] + 0.8), l="0.78u")
    for rail in rails:
        rect(cell, "metal1", rail - 0.15, tie_y + 0.39, rail + 0.15, top + 0.13)
    for b, column in enumerate(centers):
        for x, rail in ((column[0], rails[b]), (column[-1], rails[b + 1])):
            for y in (bottom, tops[b]):
                rect(cell, "metal1", rail, y - 0.13, x, y + 0.13)

    # bottom ends inside each block: RL to RL, R2 to R2, R1 to R1
    for column in centers:
        rect(cell, "metal1", column[3] - pad, bottom - 0.15, column[4] + pad, bottom + 0.15)
        for k, y in ((2, -1.0), (1, -1.6)):
            for x in (column[k], column[7 - k]):
                strip(cell, x, y, bottom)
                via(cell, x, y)
            bus(cell, [column[k], column[7 - k]], y)

    # top ends from block to block, nested spans on their own tracks
    tracks = [top + 0.7 + BUS * t for t in range(3)]
    for b in range(2):
        for k in (1, 2, 3):
            y = tracks[k - 1]
            ends = (centers[b][7 - k], centers[b + 1][k])
            for x, block in zip(ends, (b, b + 1)):
                strip(cell, x, tops[block], y)
                via(cell, x, y)
            bus(cell, ends, y)

    # ports: SINE to R1 and RL, X to R2 on the rhigh side; A to R1, VCM to R2 and RL
    rhigh, last = centers[0], centers[2]
    rect(cell, "metal1", last[4] - pad, tops[2] - 0.13, last[5] + pad, tops[2] + 0.13)
    for x, block, y, alone in ((rhigh[1], 0, tracks[0], False), (rhigh[3], 0, tracks[0], False),
                               (rhigh[2], 0, tracks[1], True), (last[4], 2, tracks[0], True),
                               (last[6], 2, tracks[0], True)):
        strip(cell, x, tops[block], y)
        via(cell, x, y, alone=alone)
    bus(cell, [rhigh[1], rhigh[3]], tracks[0])
    label(cell, "metal2", "SINE", rhigh[1], tracks[0])
    label(cell, "metal2", "X", rhigh[2], tracks[1])
    label(cell, "metal2", "VCM", last[4], tracks[0])
    label(cell, "metal2", "A", last[6], tracks[0])
    label(cell, "metal1", "VSS", rails[0], tie_y + 0.39)
    return cell


# TRIM ARMS
# The series arm (p1, A) lies left of a column of switch slices and the shunt arm (p2, VSS)
# right of it, mirrored, one row a bit. The two MIMs of a bit share one Metal5 plate that
# abuts its own slice, so a plate net is that plate and a few um of strap.
MIM_SPACE = 0.6        # the two MIMs of a bit, on one Metal5 plate
MIM_MARGIN = 0.6       # Metal5 around a MIM (Mim.c), as the PCell draws it
PLATE_GAP = 3.0        # least space between two rows' plates
PLATE_SIDEWALL = 0.053  # fF um/um, Magic's Metal5 sidewall rule
PLATE_COUPLING = 0.15   # fF at most between two bits' plates, so long rows lie farther apart
SLICE_GAP = 0.6
SLICE_DEPTH = 2.2      # below the strap line
COLUMN_GAP = 0.3       # plate to the column
TM1_WIDTH = 1.64

# slice columns from its left edge: device origins, taps, the cb riser and the wells. The
# inverter's NMOS and its tie sit mid-column, in a notch between the wells, so that only the
# switches and their own plate nets lie between a plate and the column's middle.
SLICE_X = {"n1": 0.0, "p1": 2.5, "ni": 4.6, "pi": 6.7, "p2": 8.6, "n2": 10.65}
SLICE_RIGHT = 11.52
CB_X = 7.9
PTAP_X, NTAP_X = 4.6, 6.7
NWELL_X = [(2.1, 3.71), (6.3, 9.81)]
# tracks below the strap line: cb, the taps' tops, A and VCM
T_CB, T_TAP, T_SWITCH = -0.65, -1.3, -1.95
A_X, VCM_X = 3.16, 8.75                   # Metal4, over the PMOS switches' terminals
VSS_X, VDD_X = 5.1, 7.2                   # Metal3, over the taps
# Metal3 up to the ports, 0.45 um apart with no landing pads; the upper bits' short lines
# pass nearest A
CODE_X = [8.2, 7.75, 6.52, 6.07, 5.62, 4.58, 4.13, 3.68]


def slice_devices(i):
    return {
        "ni": ("nmos", 0.3, "VSS", "cb"),
        "n1": ("nmos", gen_arms.wn(i, 1), "A", "p1"),
        "p1": ("pmos", gen_arms.wp(i, 1), "p1", "A"),
        "pi": ("pmos", 0.6, "VDD", "cb"),
        "p2": ("pmos", gen_arms.wp(i, 2), "VCM", "p2"),
        "n2": ("nmos", gen_arms.wn(i, 2), "p2", "VCM"),
    }


def slice_height(i):
    # strap line to the top of the cb gate heads
    return max(max(w, 0.3) for _, w, _, _ in slice_devices(i).values()) + 1.85


def draw_slice(cell, i, y, top_edge):
    # y is the strap line, where the p1 and p2 bridges run under the devices
    base = y + 0.25
    ends = {}
    gates = {}
    top = 0.0
    for key, (kind, width, left, right) in slice_devices(i).items():
        x = SLICE_X[key]
        device = pcell(cell, kind, x, base, w=fmt(width), l="0.13u", ng=1)
        metal = sorted((s.dbbox() for s in device.each_shape(layer(cell.layout(), "metal1"))),
                       key=lambda b: b.left)
        for box, net in ((metal[0], left), (metal[-1], right)):
            ends.setdefault(net, []).append((x + box.center().x, base + box.bottom + 0.1))
        poly = device.dbbox_per_layer(layer(cell.layout(), "poly"))
        gates[key] = (x + poly.center().x, base + poly.top)
        top = max(top, device.dbbox_per_layer(layer(cell.layout(), "activ")).top)
    code_y = base + top + 0.45
    cb_y = code_y + 0.55
    track = {"p1": y, "p2": y, "cb": y + T_CB, "VSS": y + T_TAP, "VDD": y + T_TAP,
             "A": y + T_SWITCH, "VCM": y + T_SWITCH}

    # terminals down to their tracks or taps
    for net, points in ends.items():
        for x, y_end in points:
            strip(cell, x, track[net], y_end)
            if net in ("cb", "A", "VCM"):
                via(cell, x, track[net])
    stacks = {}
    for net, pick in (("p1", min), ("p2", max)):
        xs = [x for x, _ in ends[net]]
        rect(cell, "metal1", min(xs) - 0.08, y - 0.13, max(xs) + 0.08, y + 0.13)
        stacks[net] = (pick(xs), y)
        via(cell, pick(xs), y, 1, 5)
    for net, x in (("A", A_X), ("VCM", VCM_X)):
        bus(cell, [x for x, _ in ends[net]], track[net])
        via(cell, x, track[net], 2, 4)
        stacks[net] = (x, track[net])

    # taps under the inverter's devices; the wells join above the NMOS
    for kind, x, net in (("ptap1", PTAP_X, "VSS"), ("ntap1", NTAP_X, "VDD")):
        pcell(cell, kind, x, y - 2.15, w="1u", l="1u")
        stacks[net] = (VSS_X if net == "VSS" else VDD_X, y - 1.65)
        via(cell, stacks[net][0], y - 1.65, 1, 3)
    rect(cell, "nwell", NWELL_X[0][0], base + 0.65, NWELL_X[1][1], base + top + 1.15)

    # gates: CODE on Metal2, cb on Metal1 and down to the inverter's drains
    for key, (x, y_top) in gates.items():
        head = cb_y if key in ("p1", "p2") else code_y
        rect(cell, "poly", x - 0.065, y_top - 0.01, x + 0.065, head)
        rect(cell, "poly", x - 0.15, head - 0.15, x + 0.15, head + 0.15)
        rect(cell, "cont", x - 0.08, head - 0.08, x + 0.08, head + 0.08)
        rect(cell, "metal1", x - 0.13, head - 0.13, x + 0.13, head + 0.13)
        if head == code_y:
            via(cell, x, code_y)
    code = [x for key, (x, _) in gates.items() if key not in ("p1", "p2")]
    bus(cell, code + [CODE_X[i]], code_y)
    rect(cell, "via2", CODE_X[i] - 0.095, code_y - 0.095, CODE_X[i] + 0.095, code_y + 0.095)
    rect(cell, "metal1", gates["p1"][0] - 0.13, cb_y - 0.13, gates["p2"][0] + 0.13, cb_y + 0.13)
    strip(cell, CB_X, track["cb"], cb_y)
    via(cell, CB_X, track["cb"])
    bus(cell, [CB_X] + [x for x, _ in ends["cb"]], track["cb"])
    rect(cell, "metal3", CODE_X[i] - 0.1, code_y - 0.15, CODE_X[i] + 0.1, top_edge)
    label(cell, "metal3", "CODE%d" % i, CODE_X[i], top_edge - 0.2)
    return stacks


def mim_row(cell, count, w, l, edge, side, y):
    # count MIMs from the plate's edge at the column outwards, their top plates joined
    spans = []
    x = edge + side * MIM_MARGIN
    for _ in range(count):
        x0 = snap(x if side > 0 else x - w)
        device = pcell(cell, "cmim", x0, snap(y - l / 2), w=fmt(w), l=fmt(l))
        spans.append((x0, x0 + w))
        x += side * (w + MIM_SPACE)
    plate = device.dbbox_per_layer(layer(cell.layout(), "topmetal1"))
    left, right = min(a for a, _ in spans), max(b for _, b in spans)
    if plate.height() < TM1_WIDTH:
        rect(cell, "topmetal1", left + plate.left, y - TM1_WIDTH / 2, right - w + plate.right,
             y + TM1_WIDTH / 2)
    elif count > 1:
        bottom = snap(y - l / 2)
        rect(cell, "topmetal1", left + plate.left, bottom + plate.bottom, right - w + plate.right,
             bottom + plate.top)
    return spans


def plate_width(count, w):
    return count * (w + MIM_SPACE) - MIM_SPACE + 2 * MIM_MARGIN


def strap_clear(rows, edge, side, width):
    # MIM.e: the strap's outer edge lies over a MIM of every row or 0.6 um clear of it
    outer = edge + side * width
    for row in rows:
        inside = any(a + 0.05 <= outer <= b - 0.05 for a, b in row)
        near = any(min(abs(outer - a), abs(outer - b)) < 0.6 for a, b in row)
        if near and not inside:
            return False
    return True


def draw_arms(layout):
    cell = layout.create_cell("wien_arms")
    left_edge = SLICE_X["n1"] - COLUMN_GAP
    right_edge = SLICE_RIGHT + COLUMN_GAP
    shunt = gen_arms.C2_FIXED_VSS
    # the fixed parts at the bottom, beside bit 0's small plates, bit 7 at the top
    rows = [("fixed",) + gen_arms.C1_FIXED] + [(i,) + gen_arms.BITS[i] for i in range(8)]

    # row centres; a row is as tall as its plate or its slice
    ys = [0.0]
    for (i, n, w, l), (_, n_next, w_next, l_next) in zip(rows, rows[1:]):
        facing = min(plate_width(n, w), plate_width(n_next, w_next))
        gap = max(PLATE_GAP, PLATE_SIDEWALL * facing / PLATE_COUPLING)
        if i == "fixed":
            half = max(l, shunt[2]) / 2 + MIM_MARGIN
            above = max(half + gap, 1.8 + SLICE_GAP)
        else:
            above = max(l / 2 + MIM_MARGIN + gap, slice_height(i) + SLICE_GAP)
        below = max(l_next / 2 + MIM_MARGIN, SLICE_DEPTH)
        ys.append(round(ys[-1] + above + below, 2))
    y_fixed = ys[0]
    top = ys[-1] + slice_height(7) + 0.5

    # slices and plates
    spans = {-1: [], 1: []}
    stacks = {}
    for (i, n, w, l), y in zip(rows, ys):
        if i == "fixed":
            spans[-1].append(mim_row(cell, n, w, l, left_edge, -1, y))
            spans[1].append(mim_row(cell, shunt[0], shunt[1], shunt[2], right_edge, 1, y))
            continue
        for net, point in draw_slice(cell, i, y, top).items():
            stacks.setdefault(net, []).append(point)
        for side, net in ((-1, "p1"), (1, "p2")):
            edge = left_edge if side < 0 else right_edge
            spans[side].append(mim_row(cell, n, w, l, edge, side, y))
            rect(cell, "metal5", edge + side * 0.3, y - 0.15, stacks[net][-1][0], y + 0.15)

    # fixed parts: A to the series plate, VSS to the shunt plate, on Metal5 across the column
    a_x, vss_x = stacks["A"][0][0], stacks["VSS"][0][0]
    via(cell, a_x, y_fixed + 1.5, 4, 5)
    rect(cell, "metal5", left_edge - 0.3, y_fixed + 1.35, a_x, y_fixed + 1.65)
    via(cell, vss_x, y_fixed - 1.5, 3, 5)
    rect(cell, "metal5", vss_x, y_fixed - 1.65, right_edge + 0.3, y_fixed - 1.35)
    stacks["A"].append((a_x, y_fixed + 1.5))
    stacks["VSS"].append((vss_x, y_fixed - 1.5))

    # A and VCM up the column on Metal4, the supplies on Metal3
    for net, level in (("A", 4), ("VCM", 4), ("VSS", 3), ("VDD", 3)):
        x = stacks[net][0][0]
        ends = [y for _, y in stacks[net]]
        rect(cell, "metal%d" % level, x - 0.13, min(ends) - 0.15, x + 0.13, max(ends) + 0.15)
        label(cell, "metal%d" % level, net, x, max(ends))
    # The wells run on 2 um past the lowest ntap, so that the buried layer which the deck
    # derives from a wide well does not end across that tap's own (NBL.a).
    for x0, x1 in NWELL_X:
        rect(cell, "nwell", x0, ys[1] - SLICE_DEPTH - 2.0, x1, top)

    # X: a TopMetal1 strap up each side over the inner MIMs, one bar across the column
    straps = {}
    for side in (-1, 1):
        edge = (left_edge if side < 0 else right_edge) + side * MIM_MARGIN
        width = next(w for w in (round(TM1_WIDTH + 0.01 * k, 2) for k in range(2000))
                     if strap_clear(spans[side], edge, side, w))
        straps[side] = edge + side * width
        rect(cell, "topmetal1", edge - side * 0.03, y_fixed - TM1_WIDTH / 2, straps[side],
             ys[-1] + TM1_WIDTH / 2)
    rect(cell, "topmetal1", straps[-1], y_fixed - 1.2, straps[1], y_fixed + 1.2)
    label(cell, "topmetal1", "X", (left_edge + right_edge) / 2, y_fixed)
    return cell


def write(draw, path):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def snapshot(path, cells):
    # the cells side by side in the kit's colours, for the datasheet
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in cells:
        source = pya.Layout()
        source.read("build/gds/%s.gds" % name)
        copy = layout.create_cell(name)
        copy.copy_tree(source.top_cell())
        box = copy.dbbox()
        top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1000, 560)


write(draw_ota, "build/gds/wien_ota.gds")
write(draw_res, "build/gds/wien_res.gds")
write(draw_arms, "build/gds/wien_arms.gds")

# klayout -zz -rd png=doc/layout_core.png -r layout/core.py also draws the picture
if "png" in globals():
    snapshot(png, ["wien_ota", "wien_res", "wien_arms"])
