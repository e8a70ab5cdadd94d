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
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal5.pin": (67, 2),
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
# A column of switch slices with the series and shunt MIMs on either side, one slice a half
# bit. The upper rows put the series arm on the left, the lower rows on the right, so each
# bit's two halves of an arm lie on a diagonal about the array's centre. Every MIM's Metal5
# plate is X, one sheet a side whose size never follows the MIMs; a MIM's top plate reaches
# its switch by a TopMetal1 strap of fixed length. Pitches and straps are constants, so a
# MIM's size moves its own capacitance alone.
MIM_MARGIN = 0.6       # Metal5 around a MIM (Mim.c)
CELL_W = 12.2          # one X sheet, sized for an 11 um MIM
SHEET_GAP = 1.45       # slice column to an X sheet, room for the plate islands
ISLAND_X = 0.45        # TopVia1 of a plate island, outside the column
ROW_GAP = 2.5          # between two rows' top plates
SLICE_GAP = 0.6
SLICE_DEPTH = 2.2      # below the strap line
SLICE_DEPTH_CROSSED = 3.5
SLICE_TOP = 3.9        # above the strap line, room for a 2 um switch
TM1_WIDTH = 1.64
TV1 = 0.42
FIXED_STRAP = 1.7      # the fixed rows' two straps, above and below the row's centre
RING_GAP = 1.0         # X sheet to the dummy ring's Metal5
DUMMY_W = 2.0

# largest MIM side that each row takes, so the rows' places never follow the sizes
ROOM = {"fixed": 11.0, 7: 10.6, 6: 7.6, 5: 5.6, 4: 4.0, 3: 3.0, 2: 2.4, 1: 2.4, 0: 2.4}

# slice columns from its left edge: device origins, taps, the cb riser and the wells. The
# inverter's NMOS and its tie sit mid-column, in a notch between the wells, so that only the
# switches and their own plate nets lie between a plate and the column's middle.
SLICE_X = {"nl": 0.0, "pl": 2.5, "ni": 4.6, "pi": 6.7, "pr": 8.6, "nr": 10.65}
SLICE_RIGHT = 11.52
CB_X = 7.9
PTAP_X, NTAP_X = 4.6, 6.7
NWELL_X = [(2.1, 3.71), (6.3, 9.81)]
# tracks below the strap line: cb, the taps' tops, A and VCM; a crossed slice takes its
# outer nets to the far side's riser under the taps
T_CB, T_TAP, T_SWITCH = -0.65, -1.3, -1.95
T_CROSS = (-2.55, -3.15)
A_X, VCM_X = 3.16, 8.75                   # Metal4, over the PMOS switches' terminals
VSS_X, VDD_X = 5.1, 7.2                   # Metal3, over the taps
# Metal3 from the ports, 0.45 um apart with no landing pads
CODE_X = [8.2, 7.75, 6.52, 6.07, 5.62, 4.58, 4.13, 3.68]


def slice_devices(i, crossed):
    # crossed: the left switches serve the shunt arm and the right ones the series arm
    left, right = ((2, "VCM"), (1, "A")) if crossed else ((1, "A"), (2, "VCM"))
    return {
        "ni": ("nmos", 0.3, "VSS", "cb"),
        "nl": ("nmos", gen_arms.wn(i, left[0]), left[1], "plate_l"),
        "pl": ("pmos", gen_arms.wp(i, left[0]), "plate_l", left[1]),
        "pi": ("pmos", 0.6, "VDD", "cb"),
        "pr": ("pmos", gen_arms.wp(i, right[0]), right[1], "plate_r"),
        "nr": ("nmos", gen_arms.wn(i, right[0]), "plate_r", right[1]),
    }


def slice_height(i):
    # strap line to the top of the cb gate heads
    return max(max(w, 0.3) for _, w, _, _ in slice_devices(i, False).values()) + 1.85


def draw_slice(cell, i, y, crossed):
    # y is the strap line, where the plate bridges run under the devices
    base = y + 0.25
    ends = {}
    gates = {}
    top = 0.0
    for key, (kind, width, left, right) in slice_devices(i, crossed).items():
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
    track = {"plate_l": y, "plate_r": y, "cb": y + T_CB, "VSS": y + T_TAP, "VDD": y + T_TAP}
    riser = {"A": A_X, "VCM": VCM_X}
    if crossed:
        track.update({"VCM": y + T_CROSS[0], "A": y + T_CROSS[1]})
    else:
        track.update({"VCM": y + T_SWITCH, "A": y + T_SWITCH})

    # terminals down to their tracks or taps
    for net, points in ends.items():
        for x, y_end in points:
            strip(cell, x, track[net], y_end)
            if net in ("cb", "A", "VCM"):
                via(cell, x, track[net])
    stacks = {}
    plates = {}
    for net, pick in (("plate_l", min), ("plate_r", max)):
        xs = [x for x, _ in ends[net]]
        rect(cell, "metal1", min(xs) - 0.08, y - 0.13, max(xs) + 0.08, y + 0.13)
        plates[net] = pick(xs)
        via(cell, pick(xs), y, 1, 5)
    for net in ("A", "VCM"):
        bus(cell, [x for x, _ in ends[net]] + [riser[net]], track[net])
        via(cell, riser[net], track[net], 2, 4)
        stacks[net] = (riser[net], track[net])

    # taps under the inverter's devices; the wells join above the NMOS
    for kind, x, net in (("ptap1", PTAP_X, "VSS"), ("ntap1", NTAP_X, "VDD")):
        pcell(cell, kind, x, y - 2.15, w="1u", l="1u")
        stacks[net] = (VSS_X if net == "VSS" else VDD_X, y - 1.65)
        via(cell, stacks[net][0], y - 1.65, 1, 3)
    rect(cell, "nwell", NWELL_X[0][0], base + 0.65, NWELL_X[1][1], base + top + 1.15)

    # gates: CODE on Metal2, cb on Metal1 and down to the inverter's drains
    for key, (x, y_top) in gates.items():
        head = cb_y if key in ("pl", "pr") else code_y
        rect(cell, "poly", x - 0.065, y_top - 0.01, x + 0.065, head)
        rect(cell, "poly", x - 0.15, head - 0.15, x + 0.15, head + 0.15)
        rect(cell, "cont", x - 0.08, head - 0.08, x + 0.08, head + 0.08)
        rect(cell, "metal1", x - 0.13, head - 0.13, x + 0.13, head + 0.13)
        if head == code_y:
            via(cell, x, code_y)
    code = [x for key, (x, _) in gates.items() if key not in ("pl", "pr")]
    bus(cell, code + [CODE_X[i]], code_y)
    rect(cell, "via2", CODE_X[i] - 0.095, code_y - 0.095, CODE_X[i] + 0.095, code_y + 0.095)
    rect(cell, "metal1", gates["pl"][0] - 0.13, cb_y - 0.13, gates["pr"][0] + 0.13, cb_y + 0.13)
    strip(cell, CB_X, track["cb"], cb_y)
    via(cell, CB_X, track["cb"])
    bus(cell, [CB_X] + [x for x, _ in ends["cb"]], track["cb"])
    return stacks, plates, code_y


def cmim(cell, x0, y0, w, l):
    pcell(cell, "cmim", snap(x0), snap(y0), w=fmt(w), l=fmt(l))


def topvia(cell, x, y):
    h = TV1 / 2
    rect(cell, "topvia1", x - h, y - h, x + h, y + h)
    rect(cell, "metal5", x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)


def row_places():
    # the rows' centres: bit 0 just above the array's centre, bit 1 below it, then bits 2 to 7
    # and the fixed parts outwards, each lower row the mirror of its upper one
    def keep(row):
        return max(ROOM[row], TM1_WIDTH) / 2 + 0.05

    slices = max(SLICE_DEPTH, SLICE_DEPTH_CROSSED) + SLICE_GAP + SLICE_TOP
    order = [0] + list(range(2, 8)) + ["fixed"]
    d = {0: max(keep(0) + keep(1) + ROW_GAP, slices) / 2}
    for inner, outer in zip(order, order[1:]):
        gap = keep(inner) + keep(outer) + ROW_GAP
        if outer != "fixed":
            gap = max(gap, slices)
        d[outer] = round(d[inner] + gap, 2)
    return d


def draw_arms(layout):
    cell = layout.create_cell("wien_arms")
    d = row_places()
    left_in, right_in = -SHEET_GAP, SLICE_RIGHT + SHEET_GAP
    sides = {-1: (left_in - CELL_W, left_in), 1: (right_in, right_in + CELL_W)}

    # (bit or "fixed", y, crossed); bits 0 and 1 are the centre's two rows
    rows = [(0, d[0], False), (1, -d[0], True)]
    for i in list(range(2, 8)) + ["fixed"]:
        rows += [(i, d[i], False), (i, -d[i], True)]
    sheet_top = d["fixed"] + ROOM["fixed"] / 2 + MIM_MARGIN

    # X: a Metal5 sheet a side, bridged across the column at both fixed rows
    for x0, x1 in sides.values():
        rect(cell, "metal5", x0, -sheet_top, x1, sheet_top)
    for y in (d["fixed"], -d["fixed"]):
        rect(cell, "metal5", left_in, y - 0.5, right_in, y + 0.5)
    label(cell, "metal5", "X", left_in - CELL_W / 2, 0.0)

    def place(side, w, l, y):
        # the MIM against its sheet's inner edge, under a TopMetal1 plate of its own size (the
        # PCell's covers its vias only); returns its inner edge
        inner = sides[side][1] - MIM_MARGIN if side < 0 else sides[side][0] + MIM_MARGIN
        x0 = inner - w if side < 0 else inner
        cmim(cell, x0, y - l / 2, w, l)
        # 0.05 um past the MIM, as far as the PCell's own plate reaches
        cw, cl = max(w + 0.1, TM1_WIDTH), max(l + 0.1, TM1_WIDTH)
        x_mid = x0 + w / 2
        rect(cell, "topmetal1", snap(x_mid - cw / 2), snap(y - cl / 2), snap(x_mid + cw / 2),
             snap(y + cl / 2))
        return inner

    def strap(side, inner, y, x_end):
        rect(cell, "topmetal1", inner + side * 0.5, y - TM1_WIDTH / 2, x_end,
             y + TM1_WIDTH / 2)

    stacks = {}
    code_ends = {}
    for bit, y, crossed in rows:
        assert bit == "fixed" or slice_height(bit) <= SLICE_TOP, "a switch outgrows its row"
        if bit == "fixed":
            # series to A, shunt to VSS, each on its own island in the column
            series = 1 if crossed else -1
            for side, (w, l), net, x_net, y_strap in (
                    (series, gen_arms.C1_FIXED, "A", A_X, y + FIXED_STRAP),
                    (-series, gen_arms.C2_FIXED, "VSS", VSS_X, y - FIXED_STRAP)):
                assert max(w, l) <= ROOM["fixed"], "a fixed MIM outgrows its row"
                inner = place(side, w, l, y)
                strap(side, inner, y_strap, x_net - side * (TV1 / 2 + 0.42))
                topvia(cell, x_net, y_strap)
                via(cell, x_net, y_strap, 4 if net == "A" else 3, 5)
                stacks.setdefault(net, []).append((x_net, y_strap))
            continue
        w, l = gen_arms.BITS[bit]
        assert max(w, l) <= ROOM[bit], f"bit {bit}'s MIM outgrows its row"
        nets, plates, code_y = draw_slice(cell, bit, y, crossed)
        for net, point in nets.items():
            stacks.setdefault(net, []).append(point)
        code_ends.setdefault(bit, []).append(code_y)
        for side, net in ((-1, "plate_l"), (1, "plate_r")):
            inner = place(side, w, l, y)
            x_via = (0.0 - ISLAND_X) if side < 0 else SLICE_RIGHT + ISLAND_X
            topvia(cell, x_via, y)
            rect(cell, "metal5", min(x_via, plates[net]) - 0.15, y - TV1 / 2 - 0.1,
                 max(x_via, plates[net]) + 0.15, y + TV1 / 2 + 0.1)
            strap(side, inner, y, x_via - side * (TV1 / 2 + 0.42))

    # A and VCM along the column on Metal4, the supplies and the code on Metal3
    top = max(y for _, y, _ in rows)
    for net, level in (("A", 4), ("VCM", 4), ("VSS", 3), ("VDD", 3)):
        x = stacks[net][0][0]
        ends = [y for _, y in stacks[net]]
        rect(cell, "metal%d" % level, x - 0.13, min(ends) - 0.15, x + 0.13, max(ends) + 0.15)
        label(cell, "metal%d" % level, net, x, max(ends))
    for bit, ends in code_ends.items():
        rect(cell, "metal3", CODE_X[bit] - 0.1, min(ends) - 0.15, CODE_X[bit] + 0.1, top)
        label(cell, "metal3", "CODE%d" % bit, CODE_X[bit], top - 0.2)
    # The wells run on 2 um past the outer ntaps, so that the buried layer which the deck
    # derives from a wide well does not end across a tap's own (NBL.a).
    low, high = -d[7] - SLICE_DEPTH_CROSSED - 2.0, d[7] + SLICE_TOP + 0.5
    for x0, x1 in NWELL_X:
        rect(cell, "nwell", x0, low, x1, high)

    draw_ring(cell, d, sides, sheet_top)
    return cell


def draw_ring(cell, d, sides, sheet_top):
    # DUMMY RING on VSS: a Metal5 frame with one MIM a row on either side and three along
    # the top and the bottom, their top plates joined by a TopMetal1 frame
    ring_w = DUMMY_W + 2 * MIM_MARGIN
    x_out = {-1: sides[-1][0] - RING_GAP - ring_w / 2, 1: sides[1][1] + RING_GAP + ring_w / 2}
    y_out = sheet_top + RING_GAP + ring_w / 2
    for side, x in x_out.items():
        rect(cell, "metal5", x - ring_w / 2, -y_out - ring_w / 2, x + ring_w / 2,
             y_out + ring_w / 2)
        rect(cell, "topmetal1", x - TM1_WIDTH / 2, -y_out - TM1_WIDTH / 2, x + TM1_WIDTH / 2,
             y_out + TM1_WIDTH / 2)
        for row, y in d.items():
            for yy in (y, -y):
                cmim(cell, x - DUMMY_W / 2, yy - ROOM[row] / 2, DUMMY_W, ROOM[row])
    spans = [sides[-1], (sides[-1][1], sides[1][0]), sides[1]]
    for y in (y_out, -y_out):
        rect(cell, "metal5", x_out[-1], y - ring_w / 2, x_out[1], y + ring_w / 2)
        rect(cell, "topmetal1", x_out[-1], y - TM1_WIDTH / 2, x_out[1], y + TM1_WIDTH / 2)
        for x0, x1 in spans:
            cmim(cell, x0 + MIM_MARGIN, y - DUMMY_W / 2, x1 - x0 - 2 * MIM_MARGIN, DUMMY_W)
        for x in x_out.values():
            topvia(cell, x, y)
        via(cell, VSS_X, y, 3, 5)
    rect(cell, "metal3", VSS_X - 0.13, -y_out, VSS_X + 0.13, y_out)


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
