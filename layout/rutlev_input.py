#!/usr/bin/env python3
"""Layout of rutlev_input: the two input pairs, the tails and their references, the Ik source, the trimmed
native diode and the P tail's n-diffusion resistors."""

import os

import klayout.db as db

# device sizes (um); a finger is W / FINGERS wide
PPAIR_W, PPAIR_L, PPAIR_FINGERS = 39, 2.5, 4
NPAIR_W, NPAIR_L, NPAIR_FINGERS = 14.2, 2.75, 4
PTAIL_W, PTAIL_L, PTAIL_FINGERS = 32, 2, 4                      # XMPT
PTAIL_DIODE_W, PTAIL_DIODE_L, PTAIL_DIODE_FINGERS = 16, 2, 2    # XMPTR
PTAIL_FEED_W, PTAIL_FEED_L, PTAIL_FEED_FINGERS = 6, 2, 1        # XMPTN
IK_W, IK_L, IK_FINGERS = 140, 4, 14                             # XMK
NTAIL_W, NTAIL_L, NTAIL_FINGERS = 288, 2, 12                    # XMNT
NTAIL_DIODE_W, NTAIL_DIODE_L, NTAIL_DIODE_FINGERS = 48, 2, 8    # XMNTD
NTAIL_FEED_W, NTAIL_FEED_L, NTAIL_FEED_FINGERS = 16, 2, 2       # XMNTR
DIODE_W, DIODE_L = 1, 9
SWITCH_W, SWITCH_L = 4, 0.5
RES_W, RES_L = 1, 93                                            # XRPT, XRPTA, XRPTB

# diode units in the lower four rows of the array, left to right; the upper rows are their point mirror
PLACEMENT = [
    [8, 2, 3, 9],
    [10, 4, 5, 11],
    [12, 6, 7, 13],
    [14, 0, 1, 15],
]
SEGMENTS = [("unit 0", [0]), ("TRIM0", [1]), ("TRIM1", [2, 3]), ("TRIM2", [4, 5, 6, 7]), ("TRIM3", list(range(8, 16)))]
SWITCH_GATES = ["VDD", "TRIM0"] + ["TRIM1"] * 2 + ["TRIM2"] * 4 + ["TRIM3"] * 8

# resistor strips from the bottom up, each with its left and right end nets
RESISTORS = [("XRPT", "VDD", "PTS"), ("XRPTB", "PTRS", "PTRM"), ("XRPTA", "VDD", "PTRM")]

# rules and pitches (um)
SD = 0.55           # source or drain column beside a gate
TAP_W = 0.41
GAP = 0.45          # diffusion to tap where no gate pad lies between
CLEAR = 1.35        # diffusion to tap across a row of gate pads and a track
ISLAND_GAP = 0.3
WELL = 0.6
WELL_CLEAR = 0.2    # n-well to a p-tap outside it, so that the n-tap sits 0.8 from the p-tap
ROW_PITCH = DIODE_W + 2.6
TRACK = 0.45
RES_PITCH = RES_W + 0.5
RES_STAGGER = 1.0   # each strip sits this far left of the one below, so no end lies over another
HVI_CLEAR = 0.4     # HVI edge to the resistors' tap ring

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "diffres": (65, 13), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "pin": (68, 16), "label": (68, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rutlev_input")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def finger_width(width, count):
    finger = width / count
    assert abs(finger - snap(finger)) < 1e-9, f"finger width {finger} is off the 5 nm grid"
    return snap(finger)


def rect(name, x1, y1, x2, y2):
    box = db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000), round(max(x1, x2) * 1000), round(max(y1, y2) * 1000))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, width, height=None):
    height = width if height is None else height
    rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# contacts and vias, each with its own landing pads
def mcon(x, y):
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.29)


def via1(x, y):
    square("via", x, y, 0.15)
    square("met1", x, y, 0.29, 0.32)
    square("met2", x, y, 0.32, 0.3)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37, 0.3)
    square("met3", x, y, 0.33)


def stack(x, y):
    mcon(x, y)
    via1(x, y)
    via2(x, y)


def wire(name, x1, y1, x2, y2, width):
    if y1 == y2:
        rect(name, x1, y1 - width / 2, x2, y1 + width / 2)
    else:
        rect(name, x1 - width / 2, y1, x1 + width / 2, y2)


def m1(x1, y1, x2, y2):
    wire("met1", x1, y1, x2, y2, 0.29)


def m2(x1, y1, x2, y2):
    wire("met2", x1, y1, x2, y2, 0.3)


def m3(x1, y1, x2, y2):
    wire("met3", x1, y1, x2, y2, 0.33)


def pin(net, x, y):
    square("met1", x, y, 0.4)
    square("pin", x, y, 0.4)
    top.shapes(layer["label"]).insert(db.Text(net, db.Trans(db.Point(round(x * 1000), round(y * 1000)))))


def contacts(start, end, size, pitch, margin):
    """Centres of a column of cuts between start and end, centred, at least margin from either end."""
    count = int((end - start - 2 * margin - size) / pitch + 1e-6) + 1
    first = snap((start + end) / 2 - (count - 1) * pitch / 2)
    return [first + n * pitch for n in range(count)]


def column(x, y, width, low=None, high=None, bare=False):
    """Licons up a diffusion column, li over them (stretched to low and high), mcons and met1 unless bare."""
    cuts = contacts(y, y + width, 0.17, 0.34, 0.06)
    for cut_y in cuts:
        square("licon", x, cut_y, 0.17)
    li_low, li_high = cuts[0] - 0.165, cuts[-1] + 0.165
    rect("li", x - 0.085, min(li_low, low if low is not None else li_low), x + 0.085, max(li_high, high if high is not None else li_high))
    if not bare:
        vias = contacts(li_low, li_high, 0.17, 0.36, 0.0)
        for via_y in vias:
            square("mcon", x, via_y, 0.17)
        rect("met1", x - 0.145, vias[0] - 0.145, x + 0.145, vias[-1] + 0.145)


class Row:
    pass


def fingers(x, y, kind, width, length, columns, gates, pads, ties=(), reach=None, bare=()):
    """A row of gates over one diffusion strip whose lower left corner is (x, y).

    columns and gates name the net of each source/drain column and gate; pads gives each gate's
    contact side ("top" or "bottom"). Gates of one net on one side share an li strap; a column in
    ties runs its li into the strap of its own net, and reach runs a column's li to a given y.
    Columns in bare get no mcon or met1.
    """
    assert len(columns) == len(gates) + 1
    reach = reach or {}
    row = Row()
    row.y0, row.y1 = y, y + width
    row.x0 = x
    row.columns = [snap(x + n * (SD + length) + SD / 2) for n in range(len(columns))]
    row.gates = [snap(x + SD + n * (SD + length) + length / 2) for n in range(len(gates))]
    right = x + len(columns) * SD + len(gates) * length
    row.x1 = right

    rect("diff", x, y, right, y + width)
    # implants reach 0.16 so that islands 0.3 apart share one (nsdm.1 wants 0.38 between two)
    rect("psdm" if kind == "pfet" else "nsdm", x - 0.16, y - 0.16, right + 0.16, y + width + 0.16)
    if kind == "native":
        rect("lvtn", x - 0.3, y - 0.3, right + 0.3, y + width + 0.3)

    # gates and their pads
    row.strap = {"top": y + width + 0.49, "bottom": y - 0.49}
    for gate_x, side in zip(row.gates, pads):
        low = y - 0.74 if side == "bottom" else y - 0.13
        high = y + width + 0.74 if side == "top" else y + width + 0.13
        rect("poly", gate_x - length / 2, low, gate_x + length / 2, high)
        if side:
            square("licon", gate_x, row.strap[side], 0.17)
    for side in ("top", "bottom"):
        placed = [gate_x for gate_x, pad in zip(row.gates, pads) if pad == side]
        if placed:
            rect("npc", min(placed) - 0.2, row.strap[side] - 0.2, max(placed) + 0.2, row.strap[side] + 0.2)

    # li straps: neighbouring pads and tied columns of one net on one side share a strap
    for side in ("top", "bottom"):
        items = [(gate_x - 0.165, gate_x + 0.165, gate) for gate_x, gate, pad in zip(row.gates, gates, pads) if pad == side]
        nets = {item[2] for item in items}
        items += [(row.columns[n] - 0.085, row.columns[n] + 0.085, columns[n]) for n in ties if columns[n] in nets]
        items.sort()
        straps = []
        for low, high, net in items:
            if straps and straps[-1][2] == net:
                straps[-1][1] = max(straps[-1][1], high)
            else:
                straps.append([low, high, net])
        for low, high, net in straps:
            if high - low < 0.4:
                low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
            rect("li", low, row.strap[side] - 0.085, high, row.strap[side] + 0.085)

    # source and drain columns
    for n, (column_x, net) in enumerate(zip(row.columns, columns)):
        low, high = None, None
        if n in ties:
            side = next(pad for gate, pad in zip(gates, pads) if gate == net and pad)
            low = high = row.strap[side]
        if n in reach:
            low = reach[n] if low is None else min(low, reach[n])
            high = reach[n] if high is None else max(high, reach[n])
        column(column_x, y, width, low, high, bare=n in bare)
    return row


def resistor(x, y, nets):
    """One n-diffusion strip: RES_L under the resistor marker with a contacted end of SD on either side."""
    right = x + 2 * SD + RES_L
    rect("diff", x, y, right, y + RES_W)
    rect("diffres", x + SD, y, x + SD + RES_L, y + RES_W)
    ends = [snap(x + SD / 2), snap(right - SD / 2)]
    for end_x in ends:
        column(end_x, y, RES_W)
    return list(zip(ends, nets))


def tap(x1, y1, x2, y2, kind):
    """One tap strip with a column of licons along it and li over them."""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 > y2 - y1:
        middle = snap((y1 + y2) / 2)
        for cut_x in contacts(x1, x2, 0.17, 0.34, 0.12):
            square("licon", cut_x, middle, 0.17)
        rect("li", x1, middle - 0.085, x2, middle + 0.085)
    else:
        middle = snap((x1 + x2) / 2)
        for cut_y in contacts(y1, y2, 0.17, 0.34, 0.12):
            square("licon", middle, cut_y, 0.17)
        rect("li", middle - 0.085, y1 - TAP_W / 2 - 0.085, middle + 0.085, y2 + TAP_W / 2 + 0.085)


def ring(x1, y1, x2, y2, kind, skip=()):
    """Tap ring around the clear box (x1, y1, x2, y2), less the sides in skip that a neighbour's ring provides.

    Without its left side, the ring's top and bottom start at x1 and abut the neighbour's tap, whose
    contacts would otherwise collide with their own.
    """
    left = x1 if "left" in skip else x1 - TAP_W
    for side, low in (("bottom", y1 - TAP_W), ("top", y2)):
        if side not in skip:
            tap(left, low, x2 + TAP_W, low + TAP_W, kind)
            if "left" in skip:
                middle = snap(low + TAP_W / 2)
                rect("li", x1 - TAP_W, middle - 0.085, x1, middle + 0.085)
    if "left" not in skip:
        tap(x1 - TAP_W, y1, x1, y2, kind)
    tap(x2, y1, x2 + TAP_W, y2, kind)


def alternating(count, outer, inner):
    """Columns of a plain multi-finger device: outer, inner, outer, ... with count gates."""
    return [outer if n % 2 == 0 else inner for n in range(count + 1)]


def pair_nets(count, source, drain_a, drain_b, gate_a, gate_b):
    """ABBA in units of two fingers that share a drain, with a dummy gate on the source at each end."""
    assert count % 4 == 0
    columns, gates = [source, source], [source]
    for unit in "ABBA" * (count // 4):
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        columns += [drain, source]
        gates += [gate, gate]
    return columns + [source], gates + [source]


def pair(x, y, kind, width, length, nets):
    columns, gates = nets
    pads = ["top" if gate in (gates[0], gates[1]) else "bottom" for gate in gates]
    last = len(columns) - 1
    return fingers(x, y, kind, width, length, columns, gates, pads, ties=(0, 1, last - 1, last), bare=(0, last))


def row_length(count, length):
    return (count + 1) * SD + count * length


# diode array
diode_fingers = PLACEMENT + [row[::-1] for row in PLACEMENT[::-1]]
dummy_length = 2 * SD + DIODE_L
island_length = 3 * SD + 2 * DIODE_L
x_dummy_left = 0.0
x_island_a = x_dummy_left + dummy_length + ISLAND_GAP
x_centre_tap = x_island_a + island_length + GAP
x_island_b = x_centre_tap + TAP_W + GAP
x_dummy_right = x_island_b + island_length + ISLAND_GAP
array_right = x_dummy_right + dummy_length
ring_left = x_dummy_left - GAP - TAP_W / 2
ring_right = array_right + GAP + TAP_W / 2

array_bottom = 0.0
row_y = [array_bottom + n * ROW_PITCH for n in range(len(diode_fingers) + 2)]
y_ring_top = row_y[-1] + DIODE_W + CLEAR
# S runs in the gap above the array's top ring, clear of the N pair's drain track below the ring
y_s = y_ring_top + TAP_W + (WELL_CLEAR + WELL) / 2
y_ring_bottom = array_bottom - GAP - TAP_W

ring(x_dummy_left - GAP, array_bottom - GAP, array_right + GAP, y_ring_top, "p")
tap(x_centre_tap, array_bottom - GAP, x_centre_tap + TAP_W, y_ring_top, "p")

fingers_drawn = []      # (unit, gate x, gate y)
unit_tracks = {unit: [] for unit in range(16)}
finger_sources = []     # (unit, column x, row y, track y)
s_columns = []
for n, y in enumerate(row_y):
    active = 0 < n < len(row_y) - 1
    for x in (x_dummy_left, x_dummy_right):
        dummy = fingers(x, y, "native", DIODE_W, DIODE_L, ["VSS", "VSS"], ["VSS"], ["top"], ties=(0, 1), bare=(0, 1))
    rect("li", ring_left, dummy.strap["top"] - 0.085, x_dummy_left + dummy_length - 0.19, dummy.strap["top"] + 0.085)
    rect("li", x_dummy_right + 0.19, dummy.strap["top"] - 0.085, ring_right, dummy.strap["top"] + 0.085)
    if not active:
        for x in (x_island_a, x_island_b):
            fingers(x, y, "native", DIODE_W, DIODE_L, ["VSS"] * 3, ["VSS"] * 2, ["top"] * 2, ties=(0, 1, 2), bare=(0, 1, 2))
        rect("li", ring_left, dummy.strap["top"] - 0.085, ring_right, dummy.strap["top"] + 0.085)
        continue
    units = diode_fingers[n - 1]
    for half, x in enumerate((x_island_a, x_island_b)):
        left, right = units[2 * half], units[2 * half + 1]
        island = fingers(x, y, "native", DIODE_W, DIODE_L, [f"U{left}", "S", f"U{right}"], ["S", "S"], ["top"] * 2,
                         ties=(1,))
        s_columns.append(island.columns[1])
        for k, (unit, column_index, gate) in enumerate(((left, 0, 0), (right, 2, 1))):
            fingers_drawn.append((unit, island.gates[gate], y + DIODE_W / 2))
            track = snap(y + DIODE_W + 0.9 + TRACK * (2 * half + k))
            finger_sources.append((unit, island.columns[column_index], y, track))
            unit_tracks[unit].append(track)

# switches and the N tail's diode under the array
ntail_diode_width = finger_width(NTAIL_DIODE_W, NTAIL_DIODE_FINGERS)
y_band_top = y_ring_bottom
band = max(GAP + ntail_diode_width + CLEAR, CLEAR + SWITCH_W + GAP)
y_band_bottom = y_band_top - band
ring(x_dummy_left - GAP, y_band_bottom, array_right + GAP, y_band_top, "p")

x_ntail_diode = array_right - row_length(NTAIL_DIODE_FINGERS, NTAIL_DIODE_L)
ntail_diode_columns = alternating(NTAIL_DIODE_FINGERS, "VSS", "VBNT")
vss_columns = range(0, NTAIL_DIODE_FINGERS + 1, 2)
ntail_diode = fingers(x_ntail_diode, y_band_bottom + GAP, "nfet", ntail_diode_width, NTAIL_DIODE_L, ntail_diode_columns,
                      ["VBNT"] * NTAIL_DIODE_FINGERS, ["top"] * NTAIL_DIODE_FINGERS,
                      ties=range(1, NTAIL_DIODE_FINGERS, 2), reach={n: y_band_bottom - TAP_W / 2 for n in vss_columns},
                      bare=range(NTAIL_DIODE_FINGERS + 1))

y_switch = y_band_bottom + CLEAR
x_switch = x_dummy_left + 1.0
switch_pitch = 3 * SD + 2 * SWITCH_L + ISLAND_GAP
switch_drain = {}
switch_gate = {}
t_columns = []
for island in range(8):
    units = (2 * island, 2 * island + 1)
    gates = [SWITCH_GATES[u] for u in units]
    row = fingers(x_switch + island * switch_pitch, y_switch, "nfet", SWITCH_W, SWITCH_L, [f"U{units[0]}", "T", f"U{units[1]}"],
                  gates, ["bottom"] * 2)
    switch_drain[units[0]], switch_drain[units[1]] = row.columns[0], row.columns[2]
    for unit, gate_x in zip(units, row.gates):
        switch_gate.setdefault(SWITCH_GATES[unit], []).append(gate_x)
    t_columns.append(row.columns[1])
y_switch_strap = row.strap["bottom"]
for net in ("TRIM2", "TRIM3"):
    rect("li", switch_gate[net][0], y_switch_strap - 0.085, switch_gate[net][-1], y_switch_strap + 0.085)

# tracks under the band: T, then VDD and the trim gates
y_track = {net: y_band_bottom - TAP_W - 0.6 - TRACK * n for n, net in enumerate(["T", "VDD", "TRIM0", "TRIM1", "TRIM2", "TRIM3"])}
x_pin_left = ring_left - TAP_W / 2 - 1.2
for column_x in t_columns:
    m1(column_x, y_track["T"], column_x, y_switch + 0.3)
    via1(column_x, y_track["T"])
for n, net in enumerate(("VDD", "TRIM0", "TRIM1", "TRIM2", "TRIM3")):
    drop = switch_gate[net][0]
    mcon(drop, y_switch_strap)
    m1(drop, y_track[net], drop, y_switch_strap)
    via1(drop, y_track[net])
    if net != "VDD":
        # pins on neighbouring tracks are staggered to keep their met1 apart
        x_pin = x_pin_left - 0.8 * (n % 2 == 0)
        m2(x_pin, y_track[net], drop, y_track[net])
        via1(x_pin, y_track[net])
        pin(net, x_pin, y_track[net])

# VSS on the band's lower ring
x_vss = x_switch + 8 * switch_pitch + 2.0
mcon(x_vss, y_band_bottom - TAP_W / 2)
pin("VSS", x_vss, y_band_bottom - TAP_W / 2)

# unit nets: met1 up from each finger's source, met2 across, met3 down to its switch
for unit, column_x, y, track in finger_sources:
    m1(column_x, y + DIODE_W / 2, column_x, track)
    via1(column_x, track)
    m2(column_x, track, switch_drain[unit], track)
    via2(switch_drain[unit], track)
y_switch_via = y_switch + SWITCH_W / 2
for unit in range(16):
    x = switch_drain[unit]
    via1(x, y_switch_via)
    via2(x, y_switch_via + 0.5)
    m2(x, y_switch_via, x, y_switch_via + 0.5)
    m3(x, y_switch_via + 0.5, x, max(unit_tracks[unit]))

# right of the array, from the top: N pair, P pair in its own n-well, N tail
# the column's rings share the array's right ring as their left side
npair_width = finger_width(NPAIR_W, NPAIR_FINGERS)
ppair_width = finger_width(PPAIR_W, PPAIR_FINGERS)
ntail_width = finger_width(NTAIL_W, NTAIL_FINGERS)
x_pair = array_right + GAP + TAP_W + GAP
x_ring_right_outer = ring_right + TAP_W / 2

npair_nets = pair_nets(NPAIR_FINGERS, "S", "ND1", "ND2", "INP", "INM")
y_npair = y_ring_top - CLEAR - npair_width
npair = pair(x_pair, y_npair, "nfet", npair_width, NPAIR_L, npair_nets)
y_npair_ring = y_npair - CLEAR - TAP_W
ring(x_pair - GAP, y_npair_ring + TAP_W, npair.x1 + GAP, y_ring_top, "p", skip=("left",))

# the P pair's n-tap keeps 0.8 from the p-taps around it on every side
x_ppair = x_ring_right_outer + WELL_CLEAR + WELL + TAP_W + GAP
ppair_nets = pair_nets(PPAIR_FINGERS, "PS", "PD1", "PD2", "INP", "INM")
y_ppair_top = y_npair_ring - WELL_CLEAR - WELL - TAP_W - CLEAR
y_ppair = y_ppair_top - ppair_width
ppair = pair(x_ppair, y_ppair, "pfet", ppair_width, PPAIR_L, ppair_nets)
y_ppair_tap = y_ppair_top + CLEAR + TAP_W / 2
y_ps = y_ppair_top + CLEAR + TAP_W + (WELL + WELL_CLEAR) / 2
ring(x_ppair - GAP, y_ppair - CLEAR, ppair.x1 + GAP, y_ppair_top + CLEAR, "n")
rect("nwell", x_ppair - GAP - TAP_W - WELL, y_ppair - CLEAR - TAP_W - WELL, ppair.x1 + GAP + TAP_W + WELL,
     y_ppair_top + CLEAR + TAP_W + WELL)

y_ntail_ring = y_ppair - CLEAR - TAP_W - WELL - WELL_CLEAR - TAP_W
y_ntail = y_ntail_ring - CLEAR - ntail_width
ntail_columns = alternating(NTAIL_FINGERS, "VSS", "T")
ntail = fingers(x_pair, y_ntail, "nfet", ntail_width, NTAIL_L, ntail_columns, ["VBNT"] * NTAIL_FINGERS, ["top"] * NTAIL_FINGERS,
                reach={n: y_ntail - GAP - TAP_W / 2 for n in range(0, NTAIL_FINGERS + 1, 2)},
                bare=range(0, NTAIL_FINGERS + 1, 2))
ring(x_pair - GAP, y_ntail - GAP, ntail.x1 + GAP, y_ntail_ring, "p", skip=("left",))
tap(x_pair - GAP - TAP_W, y_ntail - GAP - TAP_W, x_pair - GAP, y_band_bottom - TAP_W, "p")

# T joins the switches to the N tail's drains under the band
for column_x in ntail.columns[1::2]:
    via1(column_x, y_track["T"])
m2(t_columns[0], y_track["T"], ntail.columns[-2], y_track["T"])

# pair drains and sources
x_pin_right = npair.x1 + GAP + TAP_W + 1.2
for row, (columns, _), names, y_source in ((npair, npair_nets, ("ND1", "ND2"), y_s),
                                               (ppair, ppair_nets, ("PD1", "PD2"), y_ps)):
    y_drain = {names[0]: row.y1 + 1.0, names[1]: row.y0 - 1.0}
    for n in range(1, len(columns) - 1):
        y_end = y_source if n % 2 == 1 else y_drain[columns[n]]
        m1(row.columns[n], min(y_end, row.y0), row.columns[n], max(y_end, row.y1))
        via1(row.columns[n], y_end)
    for name in names:
        first = min(x for x, net in zip(row.columns, columns) if net == name)
        m2(first, y_drain[name], x_pin_right, y_drain[name])
        via1(x_pin_right, y_drain[name])
        pin(name, x_pin_right, y_drain[name])
m2(x_ppair - GAP - TAP_W / 2, y_ps, ppair.columns[-2], y_ps)
mcon(x_ppair - GAP - TAP_W / 2, y_ppair_tap)
m1(x_ppair - GAP - TAP_W / 2, y_ppair_tap, x_ppair - GAP - TAP_W / 2, y_ps)
via1(x_ppair - GAP - TAP_W / 2, y_ps)

# top row, in one n-well on VDD: Ik source, the N tail's feed, the P tail's diode and the P tail
# the rows share their top edge, so that their gate straps line up
ik_width = finger_width(IK_W, IK_FINGERS)
ntail_feed_width = finger_width(NTAIL_FEED_W, NTAIL_FEED_FINGERS)
ptail_diode_width = finger_width(PTAIL_DIODE_W, PTAIL_DIODE_FINGERS)
ptail_width = finger_width(PTAIL_W, PTAIL_FINGERS)
y_top_row = y_ring_top + TAP_W + WELL_CLEAR + WELL + TAP_W + GAP
y_top_row_top = y_top_row + max(ik_width, ntail_feed_width, ptail_diode_width, ptail_width)
y_vdd_tap = y_top_row - GAP - TAP_W / 2

ik_columns = alternating(IK_FINGERS, "VDD", "S")
ik_vdd = range(0, IK_FINGERS + 1, 2)
ik = fingers(x_dummy_left, y_top_row_top - ik_width, "pfet", ik_width, IK_L, ik_columns, ["VBP"] * IK_FINGERS, ["top"] * IK_FINGERS,
             reach={n: y_vdd_tap for n in ik_vdd}, bare=ik_vdd)

feed_vdd = range(0, NTAIL_FEED_FINGERS + 1, 2)
ntail_feed = fingers(ik.x1 + ISLAND_GAP, y_top_row_top - ntail_feed_width, "pfet", ntail_feed_width, NTAIL_FEED_L,
                     alternating(NTAIL_FEED_FINGERS, "VDD", "VBNT"), ["VBP"] * NTAIL_FEED_FINGERS, ["top"] * NTAIL_FEED_FINGERS,
                     reach={n: y_vdd_tap for n in feed_vdd}, bare=feed_vdd)
rect("li", ik.gates[-1], ik.strap["top"] - 0.085, ntail_feed.gates[0], ik.strap["top"] + 0.085)

# the P tail's diode has its drains outside, on its gate strap, and its source in the middle
diode_drains = range(0, PTAIL_DIODE_FINGERS + 1, 2)
ptail_diode = fingers(ntail_feed.x1 + ISLAND_GAP, y_top_row_top - ptail_diode_width, "pfet", ptail_diode_width, PTAIL_DIODE_L,
                      alternating(PTAIL_DIODE_FINGERS, "VBPT", "PTRS"), ["VBPT"] * PTAIL_DIODE_FINGERS,
                      ["top"] * PTAIL_DIODE_FINGERS, ties=diode_drains, bare=diode_drains)
ptail_columns = alternating(PTAIL_FINGERS, "PTS", "PS")
ptail = fingers(ptail_diode.x1 + ISLAND_GAP, y_top_row_top - ptail_width, "pfet", ptail_width, PTAIL_L, ptail_columns,
                ["VBPT"] * PTAIL_FINGERS, ["top"] * PTAIL_FINGERS)
rect("li", ptail_diode.gates[-1], ptail.strap["top"] - 0.085, ptail.gates[0], ptail.strap["top"] + 0.085)

x_top_row_right = ptail.x1
ring(x_dummy_left - GAP, y_top_row - GAP, x_top_row_right + GAP, y_top_row_top + CLEAR, "n")
y_top_well = y_top_row_top + CLEAR + TAP_W + WELL
rect("nwell", x_dummy_left - GAP - TAP_W - WELL, y_top_row - GAP - TAP_W - WELL, x_top_row_right + GAP + TAP_W + WELL, y_top_well)

# S: Ik drains, N pair sources and the array's S columns on one met2 track
for column_x, net in zip(ik.columns, ik_columns):
    if net == "S":
        m1(column_x, y_s, column_x, ik.y1)
        via1(column_x, y_s)
s_right = max(npair.columns[n] for n in range(1, len(npair.columns) - 1, 2))
m2(ik.columns[1], y_s, s_right, y_s)

# where an Ik drain lands close by, an array column joins its via in met1 instead of taking its own
s_vias = [x for x, net in zip(ik.columns, ik_columns) if net == "S"]
for column_x in sorted(set(s_columns)):
    m1(column_x, row_y[1], column_x, y_s)
    near = min(s_vias, key=lambda x: abs(x - column_x))
    if abs(near - column_x) < 0.6:
        m1(near, y_s, column_x, y_s)
    else:
        via1(column_x, y_s)

# PS: the P tail's drains joined in met2 and dropped in met3 onto the P pair's source track
y_ptail_middle = snap((ptail.y0 + ptail.y1) / 2)
ps_columns = [x for x, net in zip(ptail.columns, ptail_columns) if net == "PS"]
for column_x in ps_columns:
    via1(column_x, y_ptail_middle)
m2(ps_columns[0], y_ptail_middle, ps_columns[-1], y_ptail_middle)
x_ps_drop = ps_columns[-1]
via2(x_ps_drop, y_ptail_middle)
m3(x_ps_drop, y_ps, x_ps_drop, y_ptail_middle)
via2(x_ps_drop, y_ps)

# VBNT: the N tail's feed drains down in met3 to the N tail's gate strap and on to its diode's strap
y_feed_middle = snap((ntail_feed.y0 + ntail_feed.y1) / 2)
x_vbnt = ntail_feed.columns[1]
via1(x_vbnt, y_feed_middle)
via2(x_vbnt, y_feed_middle)
y_vbnt_bottom = ntail_diode.strap["top"]
m3(x_vbnt, y_vbnt_bottom, x_vbnt, y_feed_middle)
stack(x_vbnt, ntail.strap["top"])
via2(x_vbnt, y_vbnt_bottom)
m2(ntail_diode.gates[-1], y_vbnt_bottom, x_vbnt, y_vbnt_bottom)
mcon(ntail_diode.gates[-1], y_vbnt_bottom)
via1(ntail_diode.gates[-1], y_vbnt_bottom)

# the P tail's feed, alone in a p-tap ring in the corner right of the top row
ptail_feed_width = finger_width(PTAIL_FEED_W, PTAIL_FEED_FINGERS)
x_ptail_feed = x_top_row_right + GAP + TAP_W + WELL + WELL_CLEAR + TAP_W + GAP
# its drain faces the P tail and its gate strap is on top, so VBN leaves to the right over the source
y_ptail_feed = y_ring_top + TAP_W + GAP
feed_columns = alternating(PTAIL_FEED_FINGERS, "VBPT", "VSS")
feed_vss = range(1, PTAIL_FEED_FINGERS + 1, 2)
ptail_feed = fingers(x_ptail_feed, y_ptail_feed, "nfet", ptail_feed_width, PTAIL_FEED_L, feed_columns,
                     ["VBN"] * PTAIL_FEED_FINGERS, ["top"] * PTAIL_FEED_FINGERS,
                     reach={n: y_ring_top + TAP_W / 2 for n in feed_vss}, bare=feed_vss)
ring(x_ptail_feed - GAP, y_ring_top + TAP_W, ptail_feed.x1 + GAP, ptail_feed.y1 + CLEAR, "p", skip=("bottom",))
mcon(ptail_feed.gates[-1], ptail_feed.strap["top"])
m1(ptail_feed.gates[-1], ptail_feed.strap["top"], x_pin_right, ptail_feed.strap["top"])
pin("VBN", x_pin_right, ptail_feed.strap["top"])

# VBPT: the P tail's strap to the feed's drain in met2
x_vbpt = ptail.gates[-1]
y_vbpt = ptail.strap["top"]
x_feed_drain = ptail_feed.columns[0]
mcon(x_vbpt, y_vbpt)
via1(x_vbpt, y_vbpt)
m2(x_vbpt, y_vbpt, x_feed_drain, y_vbpt)
m1(x_feed_drain, ptail_feed.y1 - 0.3, x_feed_drain, y_vbpt)
via1(x_feed_drain, y_vbpt)

# resistors above the top row, outside HVI, in their own p-tap ring
y_hvi_top = y_top_well + WELL
y_resistors = y_hvi_top + HVI_CLEAR + TAP_W + GAP
x_resistors = x_dummy_left
strip_ends = []     # (x, y, net)
for n, (_, left_net, right_net) in enumerate(RESISTORS):
    x = x_resistors - n * RES_STAGGER
    y = y_resistors + n * RES_PITCH
    for end_x, net in resistor(x, y, (left_net, right_net)):
        strip_ends.append((end_x, y + RES_W / 2, net))
res_left = x_resistors - (len(RESISTORS) - 1) * RES_STAGGER
res_right = x_resistors + 2 * SD + RES_L
res_top = y_resistors + (len(RESISTORS) - 1) * RES_PITCH + RES_W
ring(res_left - GAP, y_resistors - GAP, res_right + GAP, res_top + GAP, "p")
# one implant over the strips, because separate ones would stand closer than nsdm.1 allows
rect("nsdm", res_left - 0.16, y_resistors - 0.16, res_right + 0.16, res_top + 0.16)
for end_x, end_y, net in strip_ends:
    if net in ("PTS", "PTRS"):
        via1(end_x, end_y)

# top pins
y_top_pin = res_top + GAP + TAP_W + 0.6
ends = {net: [(x, y) for x, y, name in strip_ends if name == net] for net in ("VDD", "PTS", "PTRS", "PTRM")}

# PTRM joins the two upper strips' right ends
(x_low, y_low), (x_high, y_high) = sorted(ends["PTRM"], key=lambda item: item[1])
m1(x_high, y_low, x_high, y_high)
m1(x_high, y_low, x_low, y_low)

# PTS: the tail's sources on a met2 track over its gate pads, up to the lowest strip's right end
y_pts = ptail.y1 + 1.0
pts_columns = [x for x, net in zip(ptail.columns, ptail_columns) if net == "PTS"]
for column_x in pts_columns:
    m1(column_x, ptail.y1 - 0.3, column_x, y_pts)
    via1(column_x, y_pts)
(x_pts, y_pts_end), = ends["PTS"]
m2(pts_columns[0], y_pts, x_pts, y_pts)
m2(x_pts, y_pts, x_pts, y_pts_end)

# PTRS: the diode's source on a met2 track above the top row's tap ring, up to the middle strip's left end
y_ptrs = y_top_row_top + CLEAR + TAP_W + 0.35
x_ptrs_column = ptail_diode.columns[1]
m1(x_ptrs_column, ptail_diode.y1 - 0.3, x_ptrs_column, y_ptrs)
via1(x_ptrs_column, y_ptrs)
(x_ptrs, y_ptrs_end), = ends["PTRS"]
m2(x_ptrs, y_ptrs, x_ptrs_column, y_ptrs)
m2(x_ptrs, y_ptrs, x_ptrs, y_ptrs_end)

# VDD: the resistors' VDD ends up to the pin; the lowest one also drops to the top row's tap ring
y_vdd_ring_top = y_top_row_top + CLEAR + TAP_W / 2
vdd_ends = sorted(ends["VDD"])
for x, y in vdd_ends:
    m1(x, y, x, y_top_pin)
x_ring_vdd, _ = max(vdd_ends)
m1(x_ring_vdd, y_vdd_ring_top, x_ring_vdd, y_resistors)
mcon(x_ring_vdd, y_vdd_ring_top)
m1(vdd_ends[0][0], y_top_pin, vdd_ends[-1][0], y_top_pin)
pin("VDD", (vdd_ends[0][0] + vdd_ends[-1][0]) / 2, y_top_pin)

# VBP from the Ik source's strap
mcon(ik.gates[1], ik.strap["top"])
m1(ik.gates[1], ik.strap["top"], ik.gates[1], y_top_pin)
pin("VBP", ik.gates[1], y_top_pin)

# pair gates: INP on the top straps, INM on the bottom ones, joined in met3 and pinned above the resistors
for name, gate, side in (("INP", 2, "top"), ("INM", 5, "bottom")):
    x = npair.gates[gate]
    stack(x, npair.strap[side])
    stack(x, ppair.strap[side])
    m3(x, ppair.strap[side], x, y_top_pin)
    via2(x, y_top_pin)
    via1(x, y_top_pin)
    pin(name, x, y_top_pin)

# VDD down the left side to the always-on switch gate
x_vdd_rail = ring_left
y_vdd_rail = snap((ik.y0 + ik.y1) / 2)
stack(x_vdd_rail, y_vdd_rail)
m3(x_vdd_rail, y_track["VDD"], x_vdd_rail, y_vdd_rail)
via2(x_vdd_rail, y_track["VDD"])
m2(x_vdd_rail, y_track["VDD"], switch_gate["VDD"][0], y_track["VDD"])

# HVI over everything but the resistors, then the lower left corner to the origin
bbox = top.bbox().to_dtype(layout.dbu)
rect("hvi", bbox.left - WELL, bbox.bottom - WELL, bbox.right + WELL, y_hvi_top)
bbox = top.bbox().to_dtype(layout.dbu)
shift_x, shift_y = -bbox.left, -bbox.bottom
top.transform(db.Trans(round(shift_x * 1000), round(shift_y * 1000)))

# centroids from the fingers as drawn
centre_x = sum(f[1] for f in fingers_drawn) / len(fingers_drawn)
centre_y = sum(f[2] for f in fingers_drawn) / len(fingers_drawn)
print(f"diode array centre ({centre_x + shift_x:.3f}, {centre_y + shift_y:.3f}) um")
print(f"{'segment':8} {'units':>5} {'fingers':>7} {'dx um':>7} {'dy um':>7}")
for name, members in SEGMENTS:
    placed = [f for f in fingers_drawn if f[0] in members]
    dx = round(sum(f[1] for f in placed) / len(placed) - centre_x, 3) + 0.0
    dy = round(sum(f[2] for f in placed) / len(placed) - centre_y, 3) + 0.0
    print(f"{name:8} {len(members):5} {len(placed):7} {dx:7.3f} {dy:7.3f}")


os.makedirs("build/gds", exist_ok=True)
# no time stamps, so that a redrawn layout is byte for byte the same and a sign-off run stays current
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write("build/gds/rutlev_input.gds", options)
bbox = top.bbox().to_dtype(layout.dbu)
print(f"rutlev_input: {bbox.width():.2f} x {bbox.height():.2f} um")
