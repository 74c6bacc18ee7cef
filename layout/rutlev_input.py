#!/usr/bin/env python3
"""Layout of rutlev_input: the two input pairs, the tails, the Ik source and the trimmed native diode."""

import os

import klayout.db as db

# device sizes (um); a finger is W / FINGERS wide
PTAIL_W, PTAIL_L, PTAIL_FINGERS = 32, 2, 4
IK_W, IK_L, IK_FINGERS = 64, 2, 8
PPAIR_W, PPAIR_L, PPAIR_FINGERS = 16, 1, 4
NPAIR_W, NPAIR_L, NPAIR_FINGERS = 6.5, 1, 4
NTAIL_W, NTAIL_L, NTAIL_FINGERS = 36, 2, 6
DIODE_W, DIODE_L = 1, 8
SWITCH_W, SWITCH_L = 4, 0.5

# diode units in the lower four rows of the array, left to right; the upper rows are their point mirror
PLACEMENT = [
    [8, 2, 3, 9],
    [10, 4, 5, 11],
    [12, 6, 7, 13],
    [14, 0, 1, 15],
]
SEGMENTS = [("unit 0", [0]), ("TRIM0", [1]), ("TRIM1", [2, 3]), ("TRIM2", [4, 5, 6, 7]), ("TRIM3", list(range(8, 16)))]
SWITCH_GATES = ["VDD", "TRIM0"] + ["TRIM1"] * 2 + ["TRIM2"] * 4 + ["TRIM3"] * 8

# rules and pitches (um)
SD = 0.55           # source or drain column beside a gate
TAP_W = 0.41
GAP = 0.45          # diffusion to tap where no gate pad lies between
CLEAR = 1.35        # diffusion to tap across a row of gate pads and a track
ISLAND_GAP = 0.3
WELL = 0.6
ROW_PITCH = DIODE_W + 2.6
TRACK = 0.45

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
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
    row.columns = [snap(x + n * (SD + length) + SD / 2) for n in range(len(columns))]
    row.gates = [snap(x + SD + n * (SD + length) + length / 2) for n in range(len(gates))]
    right = x + len(columns) * SD + len(gates) * length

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
    cuts = contacts(y, y + width, 0.17, 0.34, 0.06)
    li_low, li_high = cuts[0] - 0.165, cuts[-1] + 0.165
    vias = contacts(li_low, li_high, 0.17, 0.36, 0.0)
    for n, (column_x, net) in enumerate(zip(row.columns, columns)):
        for cut_y in cuts:
            square("licon", column_x, cut_y, 0.17)
        low, high = li_low, li_high
        if n in ties:
            side = next(pad for gate, pad in zip(gates, pads) if gate == net and pad)
            low, high = min(low, row.strap[side]), max(high, row.strap[side])
        if n in reach:
            low, high = min(low, reach[n]), max(high, reach[n])
        rect("li", column_x - 0.085, low, column_x + 0.085, high)
        if n not in bare:
            for via_y in vias:
                square("mcon", column_x, via_y, 0.17)
            rect("met1", column_x - 0.145, vias[0] - 0.145, column_x + 0.145, vias[-1] + 0.145)
    return row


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


def ring(x1, y1, x2, y2, kind):
    """Tap ring around the clear box (x1, y1, x2, y2)."""
    tap(x1 - TAP_W, y1 - TAP_W, x2 + TAP_W, y1, kind)
    tap(x1 - TAP_W, y2, x2 + TAP_W, y2 + TAP_W, kind)
    tap(x1 - TAP_W, y1, x1, y2, kind)
    tap(x2, y1, x2 + TAP_W, y2, kind)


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
y_s = y_ring_top + TAP_W / 2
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
        for k, (unit, column, gate) in enumerate(((left, 0, 0), (right, 2, 1))):
            fingers_drawn.append((unit, island.gates[gate], y + DIODE_W / 2))
            track = snap(y + DIODE_W + 0.9 + TRACK * (2 * half + k))
            finger_sources.append((unit, island.columns[column], y, track))
            unit_tracks[unit].append(track)

# switches and N tail under the array
ntail_width = NTAIL_W / NTAIL_FINGERS
y_band_top = y_ring_bottom
band = max(GAP + ntail_width + CLEAR, CLEAR + SWITCH_W + GAP)
y_band_bottom = y_band_top - band
ring(x_dummy_left - GAP, y_band_bottom, array_right + GAP, y_band_top, "p")

ntail_columns = ["VSS" if n % 2 == 0 else "T" for n in range(NTAIL_FINGERS + 1)]
ntail = fingers(x_dummy_left, y_band_bottom + GAP, "nfet", ntail_width, NTAIL_L, ntail_columns, ["VBN"] * NTAIL_FINGERS,
                ["top"] * NTAIL_FINGERS, reach={n: y_band_bottom - TAP_W / 2 for n in range(0, NTAIL_FINGERS + 1, 2)},
                bare=range(0, NTAIL_FINGERS + 1, 2))

y_switch = y_band_bottom + CLEAR
x_switch = x_dummy_left + len(ntail_columns) * SD + NTAIL_FINGERS * NTAIL_L + 1.5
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
for column_x in ntail.columns[1::2] + t_columns:
    low = ntail.y0 if column_x in ntail.columns else y_switch
    m1(column_x, y_track["T"], column_x, low + 0.3)
    via1(column_x, y_track["T"])
m2(ntail.columns[1], y_track["T"], t_columns[-1], y_track["T"])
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

# VBN from the N tail's strap to the left edge
mcon(ntail.gates[0], ntail.strap["top"])
m1(x_pin_left, ntail.strap["top"], ntail.gates[0], ntail.strap["top"])
pin("VBN", x_pin_left, ntail.strap["top"])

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

# input pairs over the array, on the right
npair_width = NPAIR_W / NPAIR_FINGERS
ppair_width = PPAIR_W / PPAIR_FINGERS
tail_width = PTAIL_W / PTAIL_FINGERS
assert IK_W / IK_FINGERS == tail_width and IK_L == PTAIL_L
tail_columns = ["VDD" if n % 2 == 0 else "S" for n in range(IK_FINGERS)]
tail_columns += ["VDD" if n % 2 == 0 else "PS" for n in range(PTAIL_FINGERS + 1)]
tail_length = len(tail_columns) * SD + (len(tail_columns) - 1) * PTAIL_L
x_pair = x_dummy_left + tail_length + 2 * (GAP + TAP_W + WELL) + 2.0

y_npair = y_ring_top + TAP_W + CLEAR
y_npair_ring = y_npair + npair_width + CLEAR
y_ppair_top = max(y_npair_ring + TAP_W + 1.2 + TAP_W + CLEAR + ppair_width,
                  y_ring_top + TAP_W + 1.0 + WELL + TAP_W + GAP + tail_width)
y_ppair = y_ppair_top - ppair_width
y_ppair_ring = y_ppair - CLEAR - TAP_W

npair_nets = pair_nets(NPAIR_FINGERS, "S", "ND1", "ND2", "INP", "INM")
npair = pair(x_pair, y_npair, "nfet", npair_width, NPAIR_L, npair_nets)
pair_right = x_pair + len(npair.columns) * SD + len(npair.gates) * NPAIR_L
tap(x_pair - GAP - TAP_W, y_npair_ring, pair_right + GAP + TAP_W, y_npair_ring + TAP_W, "p")
tap(x_pair - GAP - TAP_W, y_ring_top + TAP_W, x_pair - GAP, y_npair_ring, "p")
tap(pair_right + GAP, y_ring_top + TAP_W, pair_right + GAP + TAP_W, y_npair_ring, "p")

ppair_nets = pair_nets(PPAIR_FINGERS, "PS", "PD1", "PD2", "INP", "INM")
ppair = pair(x_pair, y_ppair, "pfet", ppair_width, PPAIR_L, ppair_nets)
y_ps = y_ppair_top + CLEAR + TAP_W / 2
ring(x_pair - GAP, y_ppair_ring + TAP_W, pair_right + GAP, y_ppair_top + CLEAR, "n")
rect("nwell", x_pair - GAP - TAP_W - WELL, y_ppair_ring - WELL, pair_right + GAP + TAP_W + WELL, y_ps + TAP_W / 2 + WELL)

# pair drains and sources
x_pin_right = ring_right + TAP_W / 2 + 1.2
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

# pair gates: INP on the top straps, INM on the bottom ones, joined in met3 and pinned above the P pair
y_top_pin = y_ps + TAP_W / 2 + WELL + 0.6
for name, gate, side in (("INP", 2, "top"), ("INM", 5, "bottom")):
    x = npair.gates[gate]
    stack(x, npair.strap[side])
    stack(x, ppair.strap[side])
    m3(x, npair.strap[side], x, y_top_pin)
    via2(x, y_top_pin)
    via1(x, y_top_pin)
    pin(name, x, y_top_pin)

# P tail and Ik source, gates on VBP
y_tail = y_ppair_top - tail_width
tail_gates = len(tail_columns) - 1
vdd_columns = [n for n, net in enumerate(tail_columns) if net == "VDD"]
tail = fingers(x_dummy_left, y_tail, "pfet", tail_width, PTAIL_L, tail_columns, ["VBP"] * tail_gates, ["top"] * tail_gates,
               reach={n: y_tail - GAP - TAP_W / 2 for n in vdd_columns}, bare=vdd_columns)
ring(x_dummy_left - GAP, y_tail - GAP, x_dummy_left + tail_length + GAP, y_ppair_top + CLEAR, "n")
rect("nwell", x_dummy_left - GAP - TAP_W - WELL, y_tail - GAP - TAP_W - WELL,
     x_dummy_left + tail_length + GAP + TAP_W + WELL, y_ps + TAP_W / 2 + WELL)
for column_x, net in zip(tail.columns, tail_columns):
    if net == "S":
        m1(column_x, y_s, column_x, tail.y1)
        via1(column_x, y_s)
    elif net == "PS":
        m1(column_x, tail.y0, column_x, y_ps)
        via1(column_x, y_ps)
s_right = max(npair.columns[n] for n in range(1, len(npair.columns) - 1, 2))
m2(tail.columns[1], y_s, s_right, y_s)
m2(tail.columns[tail_columns.index("PS")], y_ps, ppair.columns[-2], y_ps)
mcon(x_pair - GAP - TAP_W / 2, y_ps)
via1(x_pair - GAP - TAP_W / 2, y_ps)

# S columns of the array up to the S track
# where a tail column lands close by, the column joins its via in met1 instead of taking its own
s_vias = [x for x, net in zip(tail.columns, tail_columns) if net == "S"]
for column_x in sorted(set(s_columns)):
    m1(column_x, row_y[1], column_x, y_s)
    near = min(s_vias, key=lambda x: abs(x - column_x))
    if abs(near - column_x) < 0.6:
        m1(near, y_s, column_x, y_s)
    else:
        via1(column_x, y_s)

# VBP and VDD pins above the tail
mcon(tail.gates[0], tail.strap["top"])
m1(tail.gates[0], tail.strap["top"], tail.gates[0], y_top_pin)
pin("VBP", tail.gates[0], y_top_pin)
x_vdd = tail.columns[2]
mcon(x_vdd, y_ps)
m1(x_vdd, y_ps, x_vdd, y_top_pin)
pin("VDD", x_vdd, y_top_pin)

# VDD down the left side to the always-on switch gate
x_vdd_rail = ring_left
stack(x_vdd_rail, y_tail + tail_width / 2)
m3(x_vdd_rail, y_track["VDD"], x_vdd_rail, y_tail + tail_width / 2)
via2(x_vdd_rail, y_track["VDD"])
m2(x_vdd_rail, y_track["VDD"], switch_gate["VDD"][0], y_track["VDD"])

# HVI over everything drawn, then the lower left corner to the origin
bbox = top.bbox().to_dtype(layout.dbu)
rect("hvi", bbox.left - WELL, bbox.bottom - WELL, bbox.right + WELL, bbox.top + WELL)
shift_x, shift_y = WELL - bbox.left, WELL - bbox.bottom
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
