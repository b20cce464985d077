#!/usr/bin/env python3
"""Draw one bitcell column."""

import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}

ROWS = 16
PITCH = 5.39
CELL_HEIGHT = 1.7
TAP_HEIGHT = 1.6

# Periphery nets run on vertical Metal2 tracks 0.41 um apart. BL is track 0
# and BLB track 9, where the cells' bitlines run.
def track(index):
    return round(0.85 + 0.41 * index, 3)


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("column")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_index = {name: layout.layer(*spec) for name, spec in PIN.items()}


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    box = db.Box(nm(x - 0.08), nm(y - 0.08), nm(x + 0.08), nm(y + 0.08))
    top.shapes(pin_index[metal]).insert(box)
    top.shapes(pin_index[metal]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def contact(x, y):
    square("cont", x, y, 0.16)


def via1(x, y):
    square("via1", x, y, 0.19)


# stack from Metal1 up to a Metal4 strap, pads wide enough for the area rules
def stack(x, y):
    square("via1", x, y, 0.19)
    rect("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect("m2", x - 0.25, y - 0.145, x + 0.25, y + 0.145)
    square("via2", x, y, 0.19)
    rect("m3", x - 0.25, y - 0.145, x + 0.25, y + 0.145)
    square("via3", x, y, 0.19)


# ---------------------------------------------------------------- bitcell
def bitcell(y0, mirror):
    def Y(y):
        return y0 + (CELL_HEIGHT - y if mirror else y)

    def R(layer, x1, y1, x2, y2):
        rect(layer, x1, Y(y1), x2, Y(y2))

    def C(x, y):
        contact(x, Y(y))

    for side in (0, 1):
        def X(x):
            return PITCH - x if side else x

        def S(layer, x1, y1, x2, y2):
            R(layer, X(x1), y1, X(x2), y2)

        # pull-down and access on one diffusion, VSSA shared with the next cell
        S("activ", 0.6, -0.15, 1.1, 0.8)
        S("activ", 0.75, 0.8, 0.95, 1.07)
        S("activ", 0.7, 1.07, 1.0, 1.37)
        C(X(0.85), 0.0)
        C(X(0.85), 0.65)
        C(X(0.85), 1.22)

        # pull-up, source at the VDD rail
        S("activ", 1.75, 0.5, 2.05, 0.8)
        S("activ", 1.825, 0.8, 1.975, 1.19)
        S("activ", 1.75, 1.19, 2.05, 1.49)
        C(X(1.9), 0.65)
        C(X(1.9), 1.34)
        S("m1", 1.82, 1.21, 1.98, CELL_HEIGHT)

        # access gate, contacted at the cell edge up to the Metal3 wordline
        S("poly", 0.22, 0.87, 1.13, 1.0)
        S("poly", 0.22, 0.785, 0.52, 1.085)
        C(X(0.37), 0.935)
        rect("m1", X(0.37) - 0.145, Y(0.935) - 0.16, X(0.37) + 0.145, Y(0.935) + 0.16)
        via1(X(0.37), Y(0.935))
        rect("m2", X(0.37) - 0.145, Y(0.935) - 0.25, X(0.37) + 0.145, Y(0.935) + 0.25)
        square("via2", X(0.37), Y(0.935), 0.19)

        # bitline contact up to Metal2
        rect("m1", X(0.705), Y(1.22) - 0.145, X(1.025), Y(1.22) + 0.145)
        via1(X(0.85), Y(1.22))

        # inverter gate: pull-down, riser, pull-up
        S("poly", 0.42, 0.19, 1.48, 0.32)
        S("poly", 1.35, 0.19, 1.48, 1.12)

    # left pull-up gate (QB) out to its contact, which takes QB on Metal2
    R("poly", 1.35, 0.87, 2.46, 1.12)
    R("poly", 2.16, 1.05, 2.46, 1.35)
    C(2.31, 1.2)
    R("m1", 2.165, 1.07, 2.545, 1.33)
    via1(2.31, Y(1.2))

    # right pull-up gate (Q) out to its contact, which takes Q on Metal1
    R("poly", 2.67, 0.87, PITCH - 1.35, 1.12)
    R("poly", 2.67, 0.845, 2.97, 1.145)
    C(2.82, 0.995)

    # Q on Metal1: both drains and the right gate
    R("m1", 0.72, 0.57, 2.9, 0.73)
    R("m1", 2.74, 0.57, 2.9, 1.125)

    # QB on Metal1 between its drains, then Metal2 over to the left gate
    R("m1", PITCH - 0.85 + 0.13, 0.545, PITCH - 1.9 - 0.15, 0.755)
    via1(PITCH - 1.9, Y(0.65))
    R("m2", PITCH - 1.9 - 0.1, 0.505, PITCH - 1.9 + 0.1, 1.3)
    R("m2", 2.165, 1.1, PITCH - 1.9 + 0.1, 1.3)

    # rails: VSSA at the bottom edge, VDD at the top edge
    R("m1", 0.0, -0.15, PITCH, 0.15)
    R("m1", 0.0, CELL_HEIGHT - 0.15, PITCH, CELL_HEIGHT + 0.15)

    # p-implant over the pull-ups
    R("psd", 1.42, 0.3, PITCH - 1.42, CELL_HEIGHT)


def array():
    wordlines = []
    rails = {"VSSA": [], "VDD": []}
    y = 0.0
    for row in range(ROWS):
        if row == ROWS // 2:
            tap_row(y)
            y += TAP_HEIGHT
        mirror = row % 2 == 1
        bitcell(y, mirror)
        wordline_y = y + (CELL_HEIGHT - 0.935 if mirror else 0.935)
        wordlines.append(wordline_y)
        rails["VSSA"].append(y + (CELL_HEIGHT if mirror else 0.0))
        rails["VDD"].append(y + (0.0 if mirror else CELL_HEIGHT))
        y += CELL_HEIGHT
    top_y = y

    # wordlines on Metal3
    for row, wordline_y in enumerate(wordlines):
        rect("m3", 0.0, wordline_y - 0.1, PITCH, wordline_y + 0.1)
        label("m3", f"WL{row}", PITCH / 2, wordline_y)

    # n-well stripe under the pull-ups, through the tap row
    rect("nwell", 1.42, 0.19, PITCH - 1.42, top_y - 0.19)

    # rails up to the Metal4 straps
    for rail_y in sorted(set(rails["VSSA"])):
        stack(1.5, rail_y)
    for rail_y in sorted(set(rails["VDD"])):
        stack(PITCH / 2, rail_y)
    rect("m4", 1.35, -0.15, 1.65, top_y + 0.15)
    label("m4", "VSSA", 1.5, top_y - 0.5)
    return top_y


def tap_row(y0):
    # substrate taps to VSS beside the cells, well tap to VDD in the stripe
    for x1, x2 in ((0.3, 1.1), (PITCH - 1.1, PITCH - 0.3)):
        rect("activ", x1, y0 + 0.45, x2, y0 + 0.75)
        rect("psd", x1 - 0.1, y0 + 0.35, x2 + 0.1, y0 + 0.85)
        x = x1 + 0.15
        while x + 0.15 <= x2 + 1e-6:
            contact(x, y0 + 0.6)
            x += 0.34
    rect("m1", 0.2, y0 + 0.495, PITCH - 0.2, y0 + 0.705)
    stack(3.89, y0 + 0.6)

    rect("activ", 1.8, y0 + 1.0, PITCH - 1.8, y0 + 1.3)
    x = 1.95
    while x + 0.15 <= PITCH - 1.8 + 1e-6:
        contact(x, y0 + 1.15)
        x += 0.34
    rect("m1", 1.82, y0 + 1.045, PITCH - 1.82, y0 + 1.255)
    stack(PITCH / 2, y0 + 1.15)


# ---------------------------------------------------------------- periphery
tracks = {}


def targets(place):
    # A net may have several tracks. An (x, part) pair keeps that piece apart from
    # the net's other pieces on the same track.
    if isinstance(place, (list, tuple)):
        return [item if isinstance(item, tuple) else (item, None) for item in place]
    return [(place, None)]


def link(net, place, y, xa=None, xb=None):
    for x, part in targets(place):
        # Metal1 from the shape at [xa, xb] out to the net's track, then up to it
        left = x if xa is None else xa
        right = x if xb is None else xb
        lo = min(left, x - 0.145)
        hi = max(right, x + 0.145)
        if hi - lo < 0.45:
            middle = (lo + hi) / 2
            lo, hi = middle - 0.225, middle + 0.225
        rect("m1", lo, y - 0.105, hi, y + 0.105)
        via1(x, y)
        tracks.setdefault((net, x) if part is None else (net, x, part), []).append(y)


# Gate to contact row, 0.41 um at least so that two vias on one track clear V1.b
def gate_step(length):
    return max(0.41, 0.22 + length / 2)


def strip(y0, xc, width, sequence, nets, side=-1):
    """Vertical diffusion from y0 upward, gates crossing it, gate contacts on the left (side -1) or right."""
    wide = max(width, 0.3)
    terminals = []
    gates = []
    y = y0 + 0.15
    terminals.append((sequence[0], y))
    for index in range(1, len(sequence), 2):
        gate, length = sequence[index]
        step = gate_step(length)
        y += step
        gates.append((gate, y, length))
        y += step
        terminals.append((sequence[index + 1], y))
    y_top = y + 0.15

    rect("activ", xc - width / 2, y0, xc + width / 2, y_top)
    count = max(1, int((wide - 0.14 + 0.18 + 1e-6) // 0.34))
    span = count * 0.16 + (count - 1) * 0.18
    for net, ty in terminals:
        rect("activ", xc - wide / 2, ty - 0.15, xc + wide / 2, ty + 0.15)
        first = xc - span / 2 + 0.08
        for n in range(count):
            contact(first + n * 0.34, ty)
        xa, xb = xc - span / 2 - 0.05, xc + span / 2 + 0.05
        link(net, nets[net], ty, xa, xb)
    for net, gy, length in gates:
        xg = xc + side * (wide / 2 + 0.24)
        near = 0.18 if width >= 0.3 else 0.0
        left, right = (near, 0.18) if side < 0 else (0.18, near)
        rect("poly", xc - width / 2 - left, gy - length / 2, xc + width / 2 + right, gy + length / 2)
        rect("poly", xg - 0.15, gy - max(length, 0.3) / 2, xg + 0.15, gy + max(length, 0.3) / 2)
        rect("poly", xg, gy - length / 2, xc + side * width / 2, gy + length / 2)
        contact(xg, gy)
        link(net, nets[net], gy, xg - 0.13, xg + 0.13)
    return y_top


def tap(y, x1, x2, pmos_well, net_track):
    rect("activ", x1, y - 0.15, x2, y + 0.15)
    if not pmos_well:
        rect("psd", x1 - 0.1, y - 0.25, x2 + 0.1, y + 0.25)
    count = int((x2 - x1 - 0.14 + 0.18 + 1e-6) // 0.34)
    span = count * 0.16 + (count - 1) * 0.18
    first = (x1 + x2) / 2 - span / 2 + 0.08
    for n in range(count):
        contact(first + n * 0.34, y)
    link("VDD" if pmos_well else "VSS", net_track, y, first - 0.13, first + span - 0.16 + 0.13)


def group(y_top, strips, pmos, nets, tap_x=(0.9, 4.5)):
    """Stack strips downward from y_top, with a tap below them; returns the bottom."""
    y = y_top
    for xc, width, sequence, *more in strips:
        options = more[0] if more else {}
        height = 0.3 + sum(2 * gate_step(gate[1]) for gate in sequence[1::2])
        y -= height
        strip(y, xc, width, sequence, dict(nets, **options.get("nets", {})), options.get("side", -1))
        y -= 0.5
    if pmos:
        # one implant over every PMOS of the group, clear of the well tap below
        half = max(max(entry[1], 0.3) for entry in strips) / 2
        rect("psd", PITCH / 2 - half - 0.3, y + 0.5 - 0.3, PITCH / 2 + half + 0.3, y_top + 0.3)
    tap_y = y - 0.15
    tap(tap_y, tap_x[0], tap_x[1], pmos, nets["VDD" if pmos else "VSS"])
    return tap_y - 0.15


def well(y_bottom, y_top):
    rect("nwell", 0.0, y_bottom - 0.31, PITCH, y_top + 0.31)


def draw_tracks():
    by_x = {}
    for key, ys in tracks.items():
        net, x = key[0], key[1]
        lo, hi = min(ys) - 0.145, max(ys) + 0.145
        if hi - lo < 0.75:
            mid = (lo + hi) / 2
            lo, hi = mid - 0.375, mid + 0.375
        for other_net, other_lo, other_hi in by_x.get(x, []):
            if other_net != net and lo < other_hi + 0.21 and hi > other_lo - 0.21:
                sys.exit(f"draw_column: tracks {net} and {other_net} collide at x = {x}")
        by_x.setdefault(x, []).append((net, lo, hi))
        rect("m2", x - 0.1, lo, x + 0.1, hi)


def quad(y_top, nets):
    """Input pair as a cross-coupled quad: M1 M2 over M2 M1, dummy gates at the ends."""
    x0, x1, x2 = track(2), PITCH / 2, track(7)
    g_left, g_right = 2.18, 3.21
    height = 3.0
    row0 = y_top - 0.8 - height          # upper row: M1 left, M2 right
    row1 = row0 - 1.25 - height          # lower row: M2 left, M1 right
    y_out = row0 - 0.45                 # OUT crosses on Metal3
    y_d = y_out - 0.5                   # D crosses on Metal2

    for row_y in (row0, row1):
        rect("activ", x0 - 0.15, row_y, x2 + 0.15, row_y + height)
        count = int((height - 0.14 + 0.18 + 1e-6) // 0.34)
        first = row_y + (height - count * 0.16 - (count - 1) * 0.18) / 2 + 0.08
        last = first + (count - 1) * 0.34
        for x in (x0, x1, x2):
            for n in range(count):
                contact(x, first + n * 0.34)
            rect("m1", x - 0.105, first - 0.13, x + 0.105, last + 0.13)
        for x in (g_left, g_right):
            rect("poly", x - 0.25, row_y - 0.18, x + 0.25, row_y + height + 0.18)
        # dummy gates keep the end fingers in the same surroundings as the inner ones
        for x in (0.91, 3.98):
            rect("poly", x, row_y - 0.18, x + 0.5, row_y + height + 0.18)

    # gate contacts: upper row above, lower row below, each on its own level
    def gate_contact(x, y, y_from, net):
        rect("poly", x - 0.25, min(y, y_from), x + 0.25, max(y, y_from))
        rect("poly", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        contact(x, y)
        link(net, nets[net], y, x - 0.13, x + 0.13)

    y_up = row0 + height + 0.3
    gate_contact(g_left, y_up, row0 + height, "BL")
    gate_contact(g_right, y_up, row0 + height, "BLB")
    y_low1 = row1 - 0.3
    y_low2 = row1 - 0.8
    gate_contact(g_right, y_low1, row1, "BL")
    gate_contact(g_left, y_low2, row1, "BLB")

    # common source: one column through both rows, out above the upper row
    rect("m1", x1 - 0.105, row1 + 1.0, x1 + 0.105, row0 + 1.0)
    rect("m1", x1 - 0.105, row0 + height - 0.5, x1 + 0.105, y_up + 0.6)
    link("S", nets["S"], y_up + 0.5, x1 - 0.105, x1 + 0.105)

    # Lower-row drains onto OUT and D, which run down to the load. The upper row
    # reaches them through the crossings below, on pieces of track of its own.
    for net, x, row_y in (("OUT", x0, row0), ("D", x2, row0), ("OUT", x2, row1), ("D", x0, row1)):
        for y in (row_y + 0.5, row_y + height - 0.5):
            via1(x, y)
            tracks.setdefault((net, x) if row_y == row1 else (net, x, "upper"), []).append(y)

    # OUT over to the lower row's right column on Metal3
    tracks.setdefault(("OUT", x0, "upper"), []).append(y_out)
    square("via2", x0, y_out, 0.19)
    rect("m3", x0 - 0.145, y_out - 0.1, x2 + 0.145, y_out + 0.1)
    rect("m3", x2 - 0.1, row1 + 1.0, x2 + 0.1, y_out + 0.1)
    for y in (row1 + 1.2,):
        via1(x2, y)
        rect("m2", x2 - 0.145, y - 0.25, x2 + 0.145, y + 0.25)
        square("via2", x2, y, 0.19)
        rect("m3", x2 - 0.1, y - 0.145, x2 + 0.1, y + 0.145)

    # D over to the lower row's left column on Metal2
    tracks.setdefault(("D", x2, "upper"), []).append(y_d)
    rect("m2", x0 - 0.145, y_d - 0.1, x2 + 0.1, y_d + 0.1)
    rect("m1", x0 - 0.105, row1 + 1.0, x0 + 0.105, y_d + 0.145)
    via1(x0, y_d)
    # dummy gates down to one Metal1 strap on VSS, below the gate contacts
    y_dummy = y_low2 - 0.5
    for x in (0.91, 3.98):
        rect("poly", x, y_dummy - 0.15, x + 0.5, row0 - 0.18)
        contact(x + 0.25, y_dummy)
    link("VSS", nets["VSS"], y_dummy, 0.91 + 0.25 - 0.13, 3.98 + 0.25 + 0.13)
    return y_up, y_dummy - 0.3


def bridge(x, y_high, y_low):
    """Metal4 from a Metal2 track at y_high down to one at y_low, over the pair."""
    for y in (y_high, y_low):
        square("via2", x, y, 0.19)
        rect("m3", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
        square("via3", x, y, 0.19)
    rect("m4", x - 0.1, y_low - 0.145, x + 0.1, y_high + 0.145)


def label_track(net, nets):
    x, part = targets(nets[net])[0]
    label("m2", net, x, tracks[(net, x) if part is None else (net, x, part)][0])


def periphery(y_top):
    # PRE_B on tracks mirrored about the middle, so that its edge reaches BL and BLB alike
    precharge_nets = {"VDD": track(-1), "BL": track(0), "PRE_B": (track(2), track(7)), "PDX_B": track(3),
                      "PRE": track(4), "VPRE": track(5), "BLB": track(9), "VSS": track(10)}
    write_nets = {"VDD": track(-1), "BL": track(0), "WSEL": track(2), "stack_bl": track(3),
                  "DW": track(4), "DWB": track(5), "stack_blb": track(6), "BLB": track(9),
                  "VSS": track(10)}

    # Tail above the pair, load and output stage below it, so that the bitlines end
    # at the pair and N can take track 0 below it. SAE keeps to track 4, crosses
    # the pair on Metal4 and has VDDP on both sides through the well.
    sense_nets = {"VDD": track(-1), "BL": track(0), "N": track(0), "D": track(2), "T": track(3),
                  "SAE": track(4), "S": track(5), "VBN": track(6), "SAEB": track(6), "OUT": track(7),
                  "SO": track(8), "BLB": track(9), "VSS": track(10), "VDDP": (track(3), track(5))}
    tail_nets = dict(sense_nets, SAE=((track(4), "tail"),))
    mid = PITCH / 2

    # precharge and power-down holders in one well
    y = y_top - 0.7
    bottom = group(y, [
        (mid, 1.5, ["BL", ("PRE_B", 0.13), "VPRE", ("PRE_B", 0.13), "BLB"]),
        (mid, 0.5, ["BL", ("PRE_B", 0.13), "BLB"]),
        (mid, 0.3, ["BL", ("PDX_B", 0.13), "VDD", ("PDX_B", 0.13), "BLB"]),
        (mid, 0.8, ["PRE", ("PRE_B", 0.2), "VDD"]),
    ], True, precharge_nets)
    well(bottom, y)
    for net in ("PRE_B", "PDX_B", "VPRE"):
        label_track(net, precharge_nets)

    # NMOS half of the precharge, then the write driver
    y = bottom - 0.31 - 0.35
    bottom = group(y, [
        (mid, 0.8, ["BL", ("PRE", 0.13), "VPRE", ("PRE", 0.13), "BLB"]),
        (mid, 0.3, ["PRE", ("PRE_B", 0.13), "VSS"]),
    ], False, precharge_nets)
    y = bottom - 0.45
    bottom = group(y, [
        (mid, 1.2, ["BLB", ("WSEL", 0.13), "stack_blb", ("DW", 0.13), "VSS",
                    ("DWB", 0.13), "stack_bl", ("WSEL", 0.13), "BL"]),
    ], False, write_nets)
    for net in ("DW", "DWB", "WSEL"):
        label_track(net, write_nets)

    # sense amplifier tail, its switch next to the pair
    y = bottom - 0.45
    bottom = group(y, [
        (mid, 1.0, ["VSS", ("VBN", 0.13), "T", ("VBN", 0.13), "VSS"]),
        (mid, 0.15, ["S", ("VBN", 0.13), "VSS"]),
        (mid, 2.0, ["S", ("SAE", 0.13), "T"]),
    ], False, tail_nets)
    label_track("VBN", sense_nets)
    label_track("SAE", tail_nets)

    # input pair, then a substrate tap under it
    y_up, bottom = quad(bottom - 0.3, sense_nets)
    tap(bottom - 0.15, 0.9, 4.5, False, track(10))
    bottom -= 0.3

    # SAE from the switch's gate over the pair
    y_under = bottom - 0.4
    tracks.setdefault(("SAE", track(4)), []).append(y_under)
    bridge(track(4), tracks[("SAE", track(4), "tail")][0], y_under)

    # load, OUT to D switch, output inverter and SAE inverter in one well
    y = bottom - 0.75
    bottom = group(y, [
        (mid, 2.0, ["VDDP", ("D", 0.75), "D", ("D", 0.75), "VDDP", ("D", 0.75), "OUT", ("D", 0.75), "VDDP"]),
        (mid, 0.5, ["OUT", ("SAE", 0.13), "D"]),
        (mid, 2.0, ["SO", ("OUT", 0.13), "VDDP", ("D", 0.13), "N"], {"side": 1}),
        (mid, 0.3, ["SAEB", ("SAE", 0.13), "VDDP"]),
    ], True, sense_nets)
    well(bottom, y)
    label_track("VDDP", sense_nets)

    # SAE inverter and output pull-downs
    y = bottom - 0.31 - 0.35
    bottom = group(y, [
        (mid, 0.15, ["SAEB", ("SAE", 0.13), "VSS"]),
        (mid, 0.3, ["SO", ("SAEB", 0.13), "VSS"]),
        (mid, 1.0, ["SO", ("N", 0.13), "VSS", ("N", 0.13), "N"]),
    ], False, sense_nets)
    label_track("SO", sense_nets)
    return bottom


def main():
    top_y = array()
    print(f"draw_column: {ROWS} cells and a tap row, {top_y:.2f} um high")
    bottom = periphery(-0.15)
    print(f"draw_column: periphery down to {bottom:.2f} um")

    # bitlines from the top cell to the pair
    for net, x in (("BL", track(0)), ("BLB", track(9))):
        tracks[(net, x)].append(top_y - 0.2)
    draw_tracks()
    label("m2", "BL", track(0), top_y - 0.3)
    label("m2", "BLB", track(9), top_y - 0.3)

    # supplies: Metal4 straps from the array onto the periphery's Metal2 rails
    jog = -0.55
    vdd_lo = min(tracks[("VDD", track(-1))])
    vss_lo = min(tracks[("VSS", track(10))])
    rect("m2", track(-1) - 0.1, vdd_lo - 0.145, track(-1) + 0.1, jog + 0.145)
    rect("m2", track(10) - 0.1, vss_lo - 0.145, track(10) + 0.1, jog + 0.145)
    for x_strap, x_rail in ((PITCH / 2, track(-1)), (3.89, track(10))):
        square("via3", x_strap, jog, 0.19)
        rect("m3", min(x_strap, x_rail) - 0.145, jog - 0.145, max(x_strap, x_rail) + 0.145, jog + 0.145)
        square("via2", x_rail, jog, 0.19)
    tap_y = (ROWS // 2) * CELL_HEIGHT
    rect("m4", PITCH / 2 - 0.15, jog - 0.15, PITCH / 2 + 0.15, top_y + 0.15)
    rect("m4", 3.89 - 0.15, jog - 0.15, 3.89 + 0.15, tap_y + 0.75)
    label("m4", "VDD", PITCH / 2, top_y - 0.5)
    label("m2", "VSS", track(10), vss_lo)

    out = sys.argv[1] if len(sys.argv) > 1 else "build/column.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
