#!/usr/bin/env python3
"""Layout of rutlev_input: the two input pairs, the tails and their references, the Ik source, the trimmed
native diode and the P tail's n-diffusion resistors."""

import itertools
import os

import klayout.db as db

# device sizes (um); a finger is W / FINGERS wide
PPAIR_W, PPAIR_L, PPAIR_FINGERS = 39, 2.5, 4
NPAIR_W, NPAIR_L, NPAIR_FINGERS = 14.2, 2.75, 4
PTAIL_W, PTAIL_L, PTAIL_FINGERS = 64, 2, 8                      # XMPT
PTAIL_DIODE_W, PTAIL_DIODE_L, PTAIL_DIODE_FINGERS = 16, 2, 2    # XMPTR
PTAIL_FEED_W, PTAIL_FEED_L, PTAIL_FEED_FINGERS = 3, 2, 1        # XMPTN
IK_W, IK_L, IK_FINGERS = 140, 4, 14                             # XMK
NTAIL_W, NTAIL_L, NTAIL_FINGERS = 288, 2, 12                    # XMNT
NTAIL_DIODE_W, NTAIL_DIODE_L, NTAIL_DIODE_FINGERS = 48, 2, 2    # XMNTD
NTAIL_FEED_W, NTAIL_FEED_L, NTAIL_FEED_FINGERS = 16, 2, 2       # XMNTR
DIODE_W, DIODE_L = 1, 9
SWITCH_W, SWITCH_L = 4, 0.5
RES_W, RES_L = 1, 93                                            # XRPT, XRPTA to XRPTD

# tail rows from the left, with T for a tail finger and R for a reference finger
# each row reads the same from either end, so the reference shares the tail's centroid
PTAIL_ORDER = "TTTTRRTTTT"
NTAIL_ORDER = "TTTRTTTTTTRTTT"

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
# XRPT sits in the middle of the four replica strips, on their centroid
RESISTORS = [("dummy", "VSS", "VSS"), ("XRPTA", "VDD", "PTR1"), ("XRPTB", "PTR2", "PTR1"), ("XRPT", "VDD", "PTS"),
             ("XRPTC", "PTR2", "PTR3"), ("XRPTD", "PTRS", "PTR3"), ("dummy", "VSS", "VSS")]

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
WIDE = 1.0          # tracks for Ik or a tail's current
RAIL = 2.0          # supply rails along the sources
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


def mean(values):
    return sum(values) / len(values)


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


def via1_rail(x, y, width):
    """via1s up a met1 column where a met2 rail of the given width crosses it."""
    for via_y in contacts(y - width / 2, y + width / 2, 0.32, 0.5, 0.0):
        via1(x, via_y)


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


def fingers(x, y, kind, width, length, columns, gates, pads, ties=(), bare=()):
    """A row of gates over one diffusion strip whose lower left corner is (x, y).

    columns and gates name the net of each source/drain column and gate; pads gives each gate's
    contact side ("top" or "bottom"). Gates of one net on one side share an li strap, and a column in
    ties runs its li into the strap of its own net. Columns in bare get no mcon or met1.
    """
    assert len(columns) == len(gates) + 1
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
        column(column_x, y, width, low, high, bare=n in bare)
    return row


def resistor(x, y, nets, reach=None):
    """One n-diffusion strip: RES_L under the resistor marker with a contacted end of SD on either side.

    With reach, both ends run their li to that y and get no met1.
    """
    right = x + 2 * SD + RES_L
    rect("diff", x, y, right, y + RES_W)
    rect("diffres", x + SD, y, x + SD + RES_L, y + RES_W)
    ends = [snap(x + SD / 2), snap(right - SD / 2)]
    for end_x in ends:
        column(end_x, y, RES_W, reach, reach, bare=reach is not None)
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


def tail_row(x, y, kind, width, length, order, nets, gate):
    """A tail and its reference in one row of fingers, in order, with dummies.

    nets gives each letter of order its two column nets, the first one outermost. The two devices have no
    net in common, so each run of one letter is an island of its own, ISLAND_GAP from the next, and the right
    half mirrors the left. A dummy stands at each end of the row and on either side of every reference
    island, tied to the column beside it. Columns on the gate net are tied to the gate strap, which runs in
    li along the top and in met1 over any other net's pad. Of those, only the reference's drains get mcons
    and met1, where its feed lands, so that no current runs along the strap.
    """
    assert order == order[::-1]
    runs = [(letter, len(list(group))) for letter, group in itertools.groupby(order)]
    plans = []
    for n, (letter, count) in enumerate(runs):
        mirror = len(runs) - 1 - n
        columns = plans[mirror][1][::-1] if mirror < n else alternating(count, *nets[letter])
        plans.append([[letter] * count, columns, [gate] * count])
    for n, (letters, columns, gates) in enumerate(plans):
        if n == 0 or letters[0] == "R":
            letters, columns, gates = [None] + letters, columns[:1] + columns, columns[:1] + gates
        if n == len(plans) - 1 or letters[-1] == "R":
            letters, columns, gates = letters + [None], columns + columns[-1:], gates + columns[-1:]
        plans[n] = letters, columns, gates

    row = Row()
    row.x0, row.y0, row.y1 = x, y, y + width
    row.columns, row.fingers, pads = [], [], []
    for n, (letters, columns, gates) in enumerate(plans):
        last = len(columns) - 1
        dummies = [k for k, letter in enumerate(letters) if letter is None]
        outer = {k for k in dummies if k == 0} | {k + 1 for k in dummies if k + 1 == last}
        ties = {k for k, net in enumerate(columns) if net == gate} | {k + step for k in dummies for step in (0, 1)}
        drains = {k for k, net in enumerate(columns) if net == gate and "R" in letters[max(k - 1, 0):k + 1]}
        contactless = {k for k, net in enumerate(columns) if net == gate or k in outer} - drains
        island = fingers(x, y, kind, width, length, columns, gates, ["top"] * len(gates), ties=sorted(ties),
                         bare=contactless)
        row.columns += [(column_x, net) for k, (column_x, net) in enumerate(zip(island.columns, columns)) if k not in contactless]
        row.fingers += [(gate_x, letter) for gate_x, letter in zip(island.gates, letters) if letter]
        pads += list(zip(island.gates, gates))
        x = island.x1 + ISLAND_GAP
    row.x1 = island.x1
    row.strap = island.strap

    # gate strap
    strap = row.strap["top"]
    spans = []
    for on_gate, group in itertools.groupby(sorted(pads), key=lambda pad: pad[1] == gate):
        group = list(group)
        if on_gate:
            spans.append((group[0][0], group[-1][0]))
    for low, high in spans:
        rect("li", low - 0.165, strap - 0.085, high + 0.165, strap + 0.085)
    for (_, high), (low, _) in zip(spans, spans[1:]):
        mcon(high, strap)
        mcon(low, strap)
        m1(high, strap, low, strap)
    return row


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

# switches under the array
y_band_top = y_ring_bottom
y_band_bottom = y_band_top - (CLEAR + SWITCH_W + GAP)
ring(x_dummy_left - GAP, y_band_bottom, array_right + GAP, y_band_top, "p")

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

# tracks under the band: T, wide for the N tail's current, then VDD and the trim gates
y_track = {"T": y_band_bottom - TAP_W - 0.6 - WIDE / 2}
for n, net in enumerate(["VDD", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]):
    y_track[net] = y_track["T"] - WIDE / 2 - 0.3 - TRACK * n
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

# N tail and its diode in one row
assert NTAIL_ORDER.count("T") == NTAIL_FINGERS and NTAIL_ORDER.count("R") == NTAIL_DIODE_FINGERS
assert ntail_width == finger_width(NTAIL_DIODE_W, NTAIL_DIODE_FINGERS) and NTAIL_L == NTAIL_DIODE_L
y_ntail_ring = y_ppair - CLEAR - TAP_W - WELL - WELL_CLEAR - TAP_W
y_ntail = y_ntail_ring - CLEAR - ntail_width
ntail = tail_row(x_pair, y_ntail, "nfet", ntail_width, NTAIL_L, NTAIL_ORDER, {"T": ("VSS", "T"), "R": ("VSS", "VBNT")},
                 "VBNT")
ring(x_pair - GAP, y_ntail - GAP, ntail.x1 + GAP, y_ntail_ring, "p", skip=("left",))
tap(x_pair - GAP - TAP_W, y_ntail - GAP - TAP_W, x_pair - GAP, y_band_bottom - TAP_W, "p")

# T joins the switches to the N tail's drains under the band
t_drains = [column_x for column_x, net in ntail.columns if net == "T"]
for column_x in t_drains:
    via1_rail(column_x, y_track["T"], WIDE)
wire("met2", t_columns[0], y_track["T"], t_drains[-1], y_track["T"], WIDE)

# VSS: the N tail's and its diode's sources on one rail below T, which drops to the pin from its middle
# Every finger then sees the same metal to the pin, which the tail's 12 to 1 ratio needs at its low overdrive.
y_vss_rail = snap((y_ntail + y_track["T"] - WIDE / 2) / 2)
vss_sources = [column_x for column_x, net in ntail.columns if net == "VSS"]
for column_x in vss_sources:
    via1_rail(column_x, y_vss_rail, RAIL)
wire("met2", vss_sources[0], y_vss_rail, vss_sources[-1], y_vss_rail, RAIL)
x_vss = snap((ntail.x0 + ntail.x1) / 2)
assert abs(vss_sources[0] + vss_sources[-1] - 2 * x_vss) < 1e-6
y_vss_pin = y_ntail - GAP - TAP_W / 2
wire("met2", x_vss, y_vss_pin, x_vss, y_vss_rail, RAIL)
vss_vias = contacts(x_vss - RAIL / 2, x_vss + RAIL / 2, 0.32, 0.5, 0.0)
for via_x in vss_vias:
    mcon(via_x, y_vss_pin)
    via1(via_x, y_vss_pin)
m1(vss_vias[0], y_vss_pin, vss_vias[-1], y_vss_pin)
pin("VSS", x_vss, y_vss_pin)

# pair drains and sources
x_pin_right = ntail.x1 + GAP + TAP_W + 1.2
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

# top row, in one n-well on VDD: Ik source, the N tail's feed, and the P tail with its diode
# the rows share their top edge, so that their gate straps line up
ik_width = finger_width(IK_W, IK_FINGERS)
ntail_feed_width = finger_width(NTAIL_FEED_W, NTAIL_FEED_FINGERS)
ptail_width = finger_width(PTAIL_W, PTAIL_FINGERS)
y_top_row = y_ring_top + TAP_W + WELL_CLEAR + WELL + TAP_W + GAP
y_top_row_top = y_top_row + max(ik_width, ntail_feed_width, ptail_width)

ik_columns = alternating(IK_FINGERS, "VDD", "S")
ik = fingers(x_dummy_left, y_top_row_top - ik_width, "pfet", ik_width, IK_L, ik_columns, ["VBP"] * IK_FINGERS, ["top"] * IK_FINGERS)

ntail_feed_columns = alternating(NTAIL_FEED_FINGERS, "VDD", "VBNT")
ntail_feed = fingers(ik.x1 + ISLAND_GAP, y_top_row_top - ntail_feed_width, "pfet", ntail_feed_width, NTAIL_FEED_L,
                     ntail_feed_columns, ["VBP"] * NTAIL_FEED_FINGERS, ["top"] * NTAIL_FEED_FINGERS)
vdd_sources = [column_x for column_x, net in zip(ik.columns + ntail_feed.columns, ik_columns + ntail_feed_columns) if net == "VDD"]
rect("li", ik.gates[-1], ik.strap["top"] - 0.085, ntail_feed.gates[0], ik.strap["top"] + 0.085)

assert PTAIL_ORDER.count("T") == PTAIL_FINGERS and PTAIL_ORDER.count("R") == PTAIL_DIODE_FINGERS
assert ptail_width == finger_width(PTAIL_DIODE_W, PTAIL_DIODE_FINGERS) and PTAIL_L == PTAIL_DIODE_L
ptail = tail_row(ntail_feed.x1 + ISLAND_GAP, y_top_row_top - ptail_width, "pfet", ptail_width, PTAIL_L, PTAIL_ORDER,
                 {"T": ("PTS", "PS"), "R": ("VBPT", "PTRS")}, "VBPT")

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
wire("met2", ik.columns[1], y_s, s_right, y_s, WIDE)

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
# the drop takes the drain nearest the middle of the P pair that keeps clear of the other risers
y_ptail_middle = snap((ptail.y0 + ptail.y1) / 2)
ps_columns = [x for x, net in ptail.columns if net == "PS"]
for column_x in ps_columns:
    via1(column_x, y_ptail_middle)
m2(ps_columns[0], y_ptail_middle, ps_columns[-1], y_ptail_middle)
risers = [npair.gates[2], npair.gates[5], ntail_feed.columns[1]]
x_ps_drop = min((x for x in ps_columns if x < ppair.columns[-2] and min(abs(x - riser) for riser in risers) > 1.0),
                key=lambda x: abs(x - (ppair.x0 + ppair.x1) / 2))
via2(x_ps_drop, y_ptail_middle)
m3(x_ps_drop, y_ps, x_ps_drop, y_ptail_middle)
via2(x_ps_drop, y_ps)

# VBNT: the N tail's feed drain down in met3 into the N tail's row and across in met2 to its diode's drain
# The feed current must not run along the li gate strap, whose drop would lift the tail's gates above the diode's.
# the feed's drain lies between its two sources, so its via sits above the VDD rail that joins them
y_feed_via = snap(ntail_feed.y1 - 0.5)
x_vbnt = ntail_feed.columns[1]
y_vbnt = ntail.y1 - 1.0
ntail_diode_drains = [column_x for column_x, net in ntail.columns if net == "VBNT"]
via1(x_vbnt, y_feed_via)
via2(x_vbnt, y_feed_via)
m3(x_vbnt, y_vbnt, x_vbnt, y_feed_via)
via2(x_vbnt, y_vbnt)
m2(min(x_vbnt, *ntail_diode_drains), y_vbnt, max(x_vbnt, *ntail_diode_drains), y_vbnt)
for column_x in ntail_diode_drains:
    via1(column_x, y_vbnt)

# the P tail's feed, in a p-tap ring that stands on the N tail's ring, right of the P pair's n-well
# its drain column lies under a gate of the P tail, so VBPT rises straight into the P tail's row in met3
ptail_feed_width = finger_width(PTAIL_FEED_W, PTAIL_FEED_FINGERS)
x_ppair_well = ppair.x1 + GAP + TAP_W + WELL
x_vbpt = min(x for x, _ in ptail.fingers if x >= x_ppair_well + WELL_CLEAR + TAP_W + GAP + SD / 2)
x_ptail_feed = x_vbpt - SD / 2
y_ptail_feed = y_ntail_ring + TAP_W + GAP
feed_columns = alternating(PTAIL_FEED_FINGERS, "VBPT", "VSS")
ptail_feed = fingers(x_ptail_feed, y_ptail_feed, "nfet", ptail_feed_width, PTAIL_FEED_L, feed_columns,
                     ["VBN"] * PTAIL_FEED_FINGERS, ["top"] * PTAIL_FEED_FINGERS)
assert ptail_feed.x1 <= ntail.x1
ring(x_ptail_feed - GAP, y_ntail_ring + TAP_W, ptail_feed.x1 + GAP, ptail_feed.y1 + CLEAR, "p", skip=("bottom",))
mcon(ptail_feed.gates[-1], ptail_feed.strap["top"])
m1(ptail_feed.gates[-1], ptail_feed.strap["top"], x_pin_right, ptail_feed.strap["top"])
pin("VBN", x_pin_right, ptail_feed.strap["top"])

# XMPTN's source down in met3 to the N tail's VSS rail, from below the PD2 track
y_feed_source = ptail_feed.y0 + 0.3
for column_x, net in zip(ptail_feed.columns, feed_columns):
    if net == "VSS":
        via1(column_x, y_feed_source)
        via2(column_x, y_feed_source)
        m3(column_x, y_vss_rail, column_x, y_feed_source)
        via2(column_x, y_vss_rail)

# VBPT up into the P tail's row and across in met2 to its diode's drains, clear of the PS track
y_feed_drain = ptail_feed.y1 - 0.3
y_vbpt = ptail.y1 - 1.0
ptail_diode = [column_x for column_x, net in ptail.columns if net == "VBPT"]
via1(x_vbpt, y_feed_drain)
via2(x_vbpt, y_feed_drain)
m3(x_vbpt, y_feed_drain, x_vbpt, y_vbpt)
via2(x_vbpt, y_vbpt)
for column_x in ptail_diode:
    via1(column_x, y_vbpt)
m2(min(ptail_diode), y_vbpt, max(ptail_diode + [x_vbpt]), y_vbpt)

# resistors above the top row, outside HVI, in their own p-tap ring
# the dummies tie both ends to the ring in li, which lvs then drops as a shorted device
y_hvi_top = y_top_well + WELL
y_resistors = y_hvi_top + HVI_CLEAR + TAP_W + GAP
res_left = x_dummy_left - 2.0
x_resistors = res_left + (len(RESISTORS) - 1) * RES_STAGGER
strip_ends = []     # (x, y, net)
strips = []         # (name, x, y)
for n, (name, left_net, right_net) in enumerate(RESISTORS):
    x = x_resistors - n * RES_STAGGER
    y = y_resistors + n * RES_PITCH
    reach = None
    if name == "dummy":
        reach = y_resistors - GAP - TAP_W / 2 if n == 0 else y + RES_W + GAP + TAP_W / 2
    for end_x, net in resistor(x, y, (left_net, right_net), reach):
        strip_ends.append((end_x, y + RES_W / 2, net))
    strips.append((name, x + SD + RES_L / 2, y + RES_W / 2))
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
ends = {}
for x, y, net in strip_ends:
    ends.setdefault(net, []).append((x, y))

# PTR1 and PTR3 join right ends in met1 over the lower strip; PTR2 joins left ends over XRPT
for net in ("PTR1", "PTR3"):
    (x_low, y_low), (x_high, y_high) = sorted(ends[net], key=lambda item: item[1])
    m1(x_high, y_low, x_high, y_high)
    m1(x_high, y_low, x_low, y_low)
(x_low, y_low), (x_high, y_high) = sorted(ends["PTR2"], key=lambda item: item[1])
m1(x_low, y_low, x_low, y_high)
m1(x_high, y_high, x_low, y_high)

# PTS: the tail's sources on a met2 track over its gate pads, up to XRPT's right end
y_pts = ptail.y1 + 1.0
pts_columns = [x for x, net in ptail.columns if net == "PTS"]
for column_x in pts_columns:
    m1(column_x, ptail.y1 - 0.3, column_x, y_pts)
    via1(column_x, y_pts)
(x_pts, y_pts_end), = ends["PTS"]
m2(min(pts_columns), y_pts, max(pts_columns + [x_pts]), y_pts)
m2(x_pts, y_pts, x_pts, y_pts_end)

# PTRS: the diode's sources on a met2 track above the top row's tap ring, up to XRPTD's left end
y_ptrs = y_top_row_top + CLEAR + TAP_W + 0.35
ptrs_columns = [x for x, net in ptail.columns if net == "PTRS"]
for column_x in ptrs_columns:
    m1(column_x, ptail.y1 - 0.3, column_x, y_ptrs)
    via1(column_x, y_ptrs)
(x_ptrs, y_ptrs_end), = ends["PTRS"]
m2(x_ptrs, y_ptrs, max(ptrs_columns), y_ptrs)
m2(x_ptrs, y_ptrs, x_ptrs, y_ptrs_end)

# VDD: the sources of XMK and XMNTR on a met2 rail along the middle of their row, rising in met1 to the pin
# past XRPTA's end, with XRPT's end joined to the riser on the top row's tap ring
y_vdd_ring_top = y_top_row_top + CLEAR + TAP_W / 2
(x_ring_vdd, y_rpt_vdd), (x_vdd, y_vdd) = sorted(ends["VDD"])
y_vdd_rail = snap((ik.y0 + ik.y1) / 2)
for column_x in vdd_sources + [x_vdd]:
    via1_rail(column_x, y_vdd_rail, RAIL)
wire("met2", ring_left, y_vdd_rail, vdd_sources[-1], y_vdd_rail, RAIL)
wire("met1", x_vdd, y_vdd_rail - RAIL / 2, x_vdd, y_top_pin, WIDE)
m1(x_ring_vdd, y_vdd_ring_top, x_ring_vdd, y_rpt_vdd)
m1(x_ring_vdd, y_vdd_ring_top, x_vdd, y_vdd_ring_top)
mcon(x_ring_vdd, y_vdd_ring_top)
mcon(x_vdd, y_vdd_ring_top)
pin("VDD", x_vdd, y_top_pin)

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

# VDD from the rail's left end down the left side to the always-on switch gate
stack(ring_left, y_vdd_rail)
m3(ring_left, y_track["VDD"], ring_left, y_vdd_rail)
via2(ring_left, y_track["VDD"])
m2(ring_left, y_track["VDD"], switch_gate["VDD"][0], y_track["VDD"])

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


# the tails' references and the replica string, each against the device it copies
groups = []
for name, row in (("XMNTD against XMNT", ntail), ("XMPTR against XMPT", ptail)):
    middle = (row.y0 + row.y1) / 2
    reference = [(x, middle) for x, letter in row.fingers if letter == "R"]
    groups.append((name, reference, [(x, middle) for x, letter in row.fingers if letter == "T"]))
reference = [(x, y) for name, x, y in strips if name in ("XRPTA", "XRPTB", "XRPTC", "XRPTD")]
groups.append(("XRPTA-D against XRPT", reference, [(x, y) for name, x, y in strips if name == "XRPT"]))
print(f"{'reference':22} {'dx um':>7} {'dy um':>7}")
for name, reference, device in groups:
    dx = round(mean([x for x, _ in reference]) - mean([x for x, _ in device]), 3) + 0.0
    dy = round(mean([y for _, y in reference]) - mean([y for _, y in device]), 3) + 0.0
    print(f"{name:22} {dx:7.3f} {dy:7.3f}")

os.makedirs("build/gds", exist_ok=True)
# no time stamps, so that a redrawn layout is byte for byte the same and a sign-off run stays current
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write("build/gds/rutlev_input.gds", options)
bbox = top.bbox().to_dtype(layout.dbu)
print(f"rutlev_input: {bbox.width():.2f} x {bbox.height():.2f} um")
