#!/usr/bin/env python3
"""Draw the bias core cells pnp_pair, res_r1r2 and ota_ptat for sky130A."""

import argparse
import datetime
import os
import pathlib
import warnings

import gdstk

# ota_ptat sizes (um), each device as in spice/ota_ptat.spice
OTA = {
    "tail": (2.0, 8.0),
    "pair": (64.0, 16.0),
    "folding_source": (4.0, 20.0),
    "pmos_cascode": (40.0, 2.0),
    "nmos_cascode": (8.0, 2.0),
    "mirror": (8.0, 20.0),
}
TAIL_UNITS = 10
FOLD_STACKS = 7
CAP_SIDE = 66.0

# res_r1r2 unit and counts
RES_WIDTH = 1.41
RES_LENGTH = 107.2
R1_UNITS = 2
R2_UNITS = 28

# metal strap resistors, (width, length), matching the schematics
FORCE_STRAP = (0.5, 4.0)
SENSE_STRAP = (0.3, 4.0)

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_PITCH = 7.5

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met1res": (68, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing
CUT = {
    "licon": (0.17, 0.21),
    "mcon": (0.17, 0.21),
    "via1": (0.15, 0.2),
    "via2": (0.2, 0.25),
    "via3": (0.2, 0.25),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUT[layer]
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def stack(self, x, y, top):
        """Vias from met1 up to met2 or met3 at one point."""
        self.via1(x, y)
        self.rect("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if top == "met3":
            self.via2(x, y)

    def tap_strip(self, kind, x0, y0, x1, y1):
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect("tap", x0, y0, x1, y1)
        self.rect(implant, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.rect("li", x0, y0, x1, y1)
        self.cuts("licon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        self.cuts("mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        self.rect("met1", x0, y0, x1, y1)

    def tap_ring(self, kind, x0, y0, x1, y1, width, metal_sides):
        sides = {
            "bottom": (x0, y0, x1, y0 + width),
            "top": (x0, y1 - width, x1, y1),
            "left": (x0, y0, x0 + width, y1),
            "right": (x1 - width, y0, x1, y1),
        }
        implant = "psdm" if kind == "p" else "nsdm"
        for side, box in sides.items():
            a, b, c, d = box
            self.rect("tap", a, b, c, d)
            self.rect(implant, a - 0.2, b - 0.2, c + 0.2, d + 0.2)
            self.rect("li", a, b, c, d)
            # keep cuts off the corners so that the strips' rows never collide
            if side in ("bottom", "top"):
                self.cuts("licon", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
                if side in metal_sides:
                    self.cuts("mcon", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
                    self.rect("met1", a, b, c, d)
            else:
                self.cuts("licon", a + 0.1, b + width + 0.2, c - 0.1, d - width - 0.2)
                if side in metal_sides:
                    self.cuts("mcon", a + 0.1, b + width + 0.2, c - 0.1, d - width - 0.2)
                    self.rect("met1", a, b + width, c, d - width)


SOURCE_DRAIN = 0.6
UNIT_GAP = 1.2
TRACK = 1.0
TAP_BAND = 2.0


def mos_unit(canvas, x, y, width, length):
    """One transistor, gate vertical, diffusion bottom at y; returns strap x and pad y."""
    half = length / 2
    canvas.rect("diff", x - half - SOURCE_DRAIN, y, x + half + SOURCE_DRAIN, y + width)
    canvas.rect("poly", x - half, y - 0.6, x + half, y + width + 0.2)

    # gate contact below the diffusion, widened for short gates
    pad = max(half, 0.3)
    canvas.rect("poly", x - pad, y - 1.2, x + pad, y - 0.5)
    canvas.rect("npc", x - pad - 0.1, y - 1.3, x + pad + 0.1, y - 0.4)
    canvas.rect("li", x - pad + 0.05, y - 1.1, x + pad - 0.05, y - 0.6)
    canvas.cuts("licon", x - pad + 0.12, y - 0.95, x + pad - 0.12, y - 0.75)
    canvas.cuts("mcon", x - pad + 0.12, y - 0.95, x + pad - 0.12, y - 0.75)
    canvas.rect("met1", x - pad, y - 1.15, x + pad, y - 0.55)

    straps = []
    for sign in (-1, 1):
        column = x + sign * (half + SOURCE_DRAIN / 2)
        canvas.rect("li", column - 0.125, y + 0.05, column + 0.125, y + width - 0.05)
        canvas.cuts("licon", column - 0.1, y + 0.15, column + 0.1, y + width - 0.15)
        canvas.cuts("mcon", column - 0.1, y + 0.15, column + 0.1, y + width - 0.15)
        straps.append(column)
    return straps[0], straps[1], y - 0.85


def unit_span(length):
    return length + 2 * SOURCE_DRAIN


class Row:
    """Units on one baseline, with met2 tracks above for drains and sources and below for gates."""

    def __init__(self, kind, lvt, units, top_tap=False):
        self.kind = kind
        self.lvt = lvt
        self.units = units  # (width, length, source, gate, drain)
        self.top_tap = top_tap

    def nets(self):
        upper, lower = [], []
        for _, _, source, gate, drain in self.units:
            for net in (source, drain):
                if net not in upper:
                    upper.append(net)
            if gate not in lower:
                lower.append(gate)
        return upper, lower

    def width(self):
        return sum(unit_span(u[1]) for u in self.units) + UNIT_GAP * (len(self.units) - 1)

    def height(self):
        upper, lower = self.nets()
        tallest = max(u[0] for u in self.units)
        top = TAP_BAND if self.top_tap else 0.0
        return TAP_BAND + len(lower) * TRACK + 1.6 + tallest + 0.8 + len(upper) * TRACK + top


def draw_row(canvas, row, x0, y0, right_edge, buses):
    """Draw a row from (x0, y0) and add its buses as (net, y, xmin, xmax, layer)."""
    upper, lower = row.nets()
    tallest = max(u[0] for u in row.units)
    tap_y = y0 + 0.5
    lower_top = y0 + TAP_BAND + len(lower) * TRACK
    base = lower_top + 1.6
    upper_y = base + tallest + 0.8
    lower_tracks = {net: lower_top - (i + 0.5) * TRACK for i, net in enumerate(lower)}
    upper_tracks = {net: upper_y + (i + 0.5) * TRACK for i, net in enumerate(upper)}
    reach = {}

    x = x0
    first = x0
    for width, length, source, gate, drain in row.units:
        centre = x + unit_span(length) / 2
        source_x, drain_x, pad_y = mos_unit(canvas, centre, base, width, length)
        for column, net in ((source_x, source), (drain_x, drain)):
            track = upper_tracks[net]
            canvas.rect("met1", column - 0.175, base + 0.05, column + 0.175, track + 0.25)
            canvas.via1(column, track)
            reach.setdefault((net, track), []).append(column)
        track = lower_tracks[gate]
        canvas.rect("met1", centre - 0.175, track - 0.25, centre + 0.175, pad_y)
        canvas.via1(centre, track)
        reach.setdefault((gate, track), []).append(centre)
        x += unit_span(length) + UNIT_GAP
    last = x - UNIT_GAP

    # implants and wells
    implant = "nsdm" if row.kind == "n" else "psdm"
    canvas.rect(implant, first - 0.25, base - 0.25, last + 0.25, base + tallest + 0.25)
    if row.lvt:
        canvas.rect("lvtn", first - 0.3, base - 0.3, last + 0.3, base + tallest + 0.3)
    well_top = base + tallest + 1.0
    if row.top_tap:
        top_tap_y = upper_y + len(upper) * TRACK + 0.7
        well_top = top_tap_y + 1.1
    if row.kind == "p":
        canvas.rect("nwell", x0 - 1.0, y0 - 0.5, right_edge + 1.0, well_top)

    # substrate or well tap along the bottom, on met1 out to the right
    tap_kind = "p" if row.kind == "n" else "n"
    canvas.tap_strip(tap_kind, x0, tap_y, right_edge, tap_y + 0.6)
    tap_net = "VSS" if row.kind == "n" else "VDDA"
    buses.append((tap_net, tap_y + 0.3, x0, right_edge, "met1"))
    if row.top_tap:
        canvas.tap_strip(tap_kind, x0, top_tap_y, right_edge, top_tap_y + 0.6)
        buses.append((tap_net, top_tap_y + 0.3, x0, right_edge, "met1"))


    for (net, track), columns in reach.items():
        buses.append((net, track, min(columns), max(columns), "met2"))
    return y0 + row.height()


def ota_ptat(library):
    canvas = Canvas("ota_ptat")

    pair_w, pair_l = OTA["pair"]
    mirror_w, mirror_l = OTA["mirror"]
    fold_w, fold_l = OTA["folding_source"]
    tail_w, tail_l = OTA["tail"]
    ncasc_w, ncasc_l = OTA["nmos_cascode"]
    pcasc_w, pcasc_l = OTA["pmos_cascode"]

    # input pair in eighths, common-centroid over two rows between dummies
    eighth = pair_w / 8
    drain = {"INP": "FOLDL", "INN": "FOLDR"}
    pair_rows = []
    for first, second in (("INP", "INN"), ("INN", "INP")):
        order = [first, second, second, first, first, second, second, first]
        units = [(eighth, pair_l, "TAIL", gate, drain[gate]) for gate in order]
        dummy = (eighth, pair_l, "VSS", "VSS", "VSS")
        pair_rows.append(Row("n", True, [dummy] + units + [dummy]))

    # folding mirror, two in series a side, ABBA between dummies, then the cascodes
    lower = Row("n", False, [
        (mirror_w, mirror_l, "VSS", "VSS", "VSS"),
        (mirror_w, mirror_l, "VSS", "MIR", "NLM"),
        (mirror_w, mirror_l, "VSS", "MIR", "NRM"),
        (mirror_w, mirror_l, "NRM", "MIR", "NR"),
        (mirror_w, mirror_l, "NLM", "MIR", "NL"),
        (mirror_w, mirror_l, "VSS", "VSS", "VSS"),
        (ncasc_w, ncasc_l, "NL", "VCN", "MIR"),
        (ncasc_w, ncasc_l, "NR", "VCN", "OUT"),
    ])

    # tail in units of the bias block's vbn diode, between dummies
    tail_dummy = (tail_w, tail_l, "VSS", "VSS", "VSS")
    tail_row = Row("n", False, [tail_dummy] + [(tail_w, tail_l, "VSS", "VBN", "TAIL")] * TAIL_UNITS + [tail_dummy])

    # folding sources, seven stacks of two a side, each half of a stack in its own pair of rows
    # The sides alternate along each row and swap between its two rows, so both share a centroid.
    dummy = (fold_w, fold_l, "VDDA", "VDDA", "VDDA")
    upper_rows = []
    for left, right in ((("VDDA", "FL"), ("VDDA", "FR")), (("FL", "FOLDL"), ("FR", "FOLDR"))):
        for first in (0, 1):
            sides = [(left, right)[(i + first) % 2] for i in range(FOLD_STACKS)]
            units = [(fold_w, fold_l, source, "VBP", drain) for source, drain in sides]
            upper_rows.append(Row("p", False, [dummy] + units + [dummy], top_tap=True))

    # pmos cascodes in quarters, ABBA twice
    quarter = pcasc_w / 4
    cascode_left = (quarter, pcasc_l, "FOLDL", "VCP", "MIR")
    cascode_right = (quarter, pcasc_l, "FOLDR", "VCP", "OUT")
    upper_rows.append(Row("p", True, [cascode_left, cascode_right, cascode_right, cascode_left] * 2, top_tap=True))

    rows = pair_rows + [lower, tail_row] + upper_rows
    right_edge = max(r.width() for r in rows)
    buses = []
    y = 0.0
    for row in rows:
        if row is upper_rows[0]:
            upper_bottom = y
        y = draw_row(canvas, row, 0.0, y, right_edge, buses)

    # one met3 spine a net for nets that leave a row; vdda first, next to the capacitor
    ports = ["VSS", "INP", "INN", "OUT", "VBN", "VBP", "VCP", "VCN", "VDDA"]
    rows_of = {}
    for net, track, _, _, _ in buses:
        rows_of.setdefault(net, set()).add(track)
    spined = ["VDDA"] + [n for n in rows_of if (len(rows_of[n]) > 1 or n in ports) and n != "VDDA"]
    spine_x = {net: right_edge + 2.0 + i * 1.5 for i, net in enumerate(spined)}

    for net, track, xmin, xmax, metal in buses:
        if net in spine_x:
            xmax = spine_x[net]
        if metal == "met2":
            canvas.rect("met2", xmin - 0.3, track - 0.25, xmax + 0.3, track + 0.25)
            if net in spine_x:
                canvas.via2(xmax, track)
        else:
            canvas.rect("met1", xmin, track - 0.3, xmax + 0.3, track + 0.3)
            canvas.stack(xmax, track, "met3")

    spans = {}
    for net, track, _, _, _ in buses:
        if net in spine_x:
            low, high = spans.get(net, (track, track))
            spans[net] = (min(low, track), max(high, track))

    # capacitor over the pmos rows, which hold no met3, bottom plate in met3 joined to the vdda spine
    cap_x = 1.0
    cap_y = upper_bottom + 2.0
    plate = 1.0
    canvas.rect("met3", cap_x - plate, cap_y - plate, cap_x + CAP_SIDE + plate, cap_y + CAP_SIDE + plate)
    canvas.rect("capm", cap_x, cap_y, cap_x + CAP_SIDE, cap_y + CAP_SIDE)
    canvas.cuts("via3", cap_x + 0.6, cap_y + 0.6, cap_x + CAP_SIDE - 0.6, cap_y + CAP_SIDE - 0.6)
    canvas.rect("met4", cap_x + 0.3, cap_y + 0.3, cap_x + CAP_SIDE - 0.3, cap_y + CAP_SIDE - 0.3)
    vdda_x = spine_x["VDDA"]
    canvas.rect("met3", cap_x + CAP_SIDE, cap_y, vdda_x + 0.3, cap_y + 3.0)
    low, high = spans["VDDA"]
    spans["VDDA"] = (min(low, cap_y + 1.5), max(high, cap_y + 1.5))

    # top plate over to the out spine in met4
    out_x = spine_x["OUT"]
    strap_y = cap_y + CAP_SIDE / 2
    canvas.rect("met4", cap_x + CAP_SIDE - 1.0, strap_y - 0.5, out_x + 0.5, strap_y + 0.5)
    canvas.via3(out_x, strap_y)
    low, high = spans["OUT"]
    spans["OUT"] = (min(low, strap_y), max(high, strap_y))

    for net, (low, high) in spans.items():
        x = spine_x[net]
        canvas.rect("met3", x - 0.3, low - 0.4, x + 0.3, high + 0.4)
        if net in ports:
            canvas.label("met3", net, x, (low + high) / 2)

    library.add(canvas.cell)
    return canvas.cell


def resistor_unit(canvas, x, y):
    """One res_high_po unit, body from y to y + RES_LENGTH; returns the head centres."""
    half = RES_WIDTH / 2
    head = 2.08
    canvas.rect("poly", x - half, y - head, x + half, y + RES_LENGTH + head)
    canvas.rect("polyres", x - half, y, x + half, y + RES_LENGTH)
    heads = []
    for bottom in (y - head, y + RES_LENGTH):
        slot = bottom if bottom > y else bottom + 0.08
        for offset in (-0.355, 0.355):
            canvas.rect("licon", x + offset - 0.095, slot, x + offset + 0.095, slot + 2.0)
        canvas.rect("li", x - half, bottom - 0.08, x + half, bottom + head + 0.08)
        canvas.cuts("mcon", x - half + 0.1, bottom + 0.15, x + half - 0.1, bottom + head - 0.15)
        canvas.rect("met1", x - half + 0.05, bottom + 0.03, x + half - 0.05, bottom + head - 0.03)
        heads.append((x, bottom + head / 2))
    return heads


def res_r1r2(library):
    canvas = Canvas("res_r1r2")
    pitch = RES_WIDTH + 1.0
    head = 2.08
    side = R2_UNITS // 2

    # dummy, half of r2, r1, the other half of r2, dummy
    roles = ["D"] + ["R2"] * side + ["R1"] * R1_UNITS + ["R2"] * (R2_UNITS - side) + ["D"]
    columns = len(roles)
    ring = 0.6
    margin = 3.0
    body_y = margin + ring + head + 1.0
    x_first = margin + ring + 2.0 + RES_WIDTH / 2
    heads = []
    for i in range(columns):
        heads.append(resistor_unit(canvas, x_first + i * pitch, body_y))
    x_last = x_first + (columns - 1) * pitch

    low_edge = body_y - head
    high_edge = body_y + RES_LENGTH + head
    canvas.rect("rpm", x_first - RES_WIDTH / 2 - 0.2, low_edge - 0.2, x_last + RES_WIDTH / 2 + 0.2, high_edge + 0.2)
    canvas.rect("psdm", x_first - RES_WIDTH / 2 - 0.11, low_edge - 0.11, x_last + RES_WIDTH / 2 + 0.11, high_edge + 0.11)
    canvas.rect("npc", x_first - RES_WIDTH / 2 - 0.1, low_edge - 0.1, x_last + RES_WIDTH / 2 + 0.1, high_edge + 0.1)

    def link(a, b, end):
        (xa, ya), (xb, _) = heads[a][end], heads[b][end]
        canvas.rect("met1", xa, ya - 0.6, xb, ya + 0.6)

    # r2 serpentine on the left, jump over r1 in met2, serpentine on the right
    left = list(range(1, 1 + side))
    right = list(range(1 + side + R1_UNITS, 1 + R2_UNITS + R1_UNITS))
    chain = left + right
    end = 1  # the first unit starts at the top
    for position in range(len(chain) - 1):
        a, b = chain[position], chain[position + 1]
        end = 1 - end
        if b == a + 1:
            link(a, b, end)
        else:
            (xa, ya), (xb, _) = heads[a][end], heads[b][end]
            canvas.rect("met2", xa - 0.4, ya - 0.4, xb + 0.4, ya + 0.4)
            for xv in (xa, xb):
                for dy in (-0.2, 0.2):
                    canvas.via1(xv, ya + dy)
    r2_last = chain[-1]
    r2_last_end = 1 - end

    # r1 pair joined at the bottom
    r1a, r1b = 1 + side, 2 + side
    link(r1a, r1b, 0)

    # tap ring, met1 on the bottom side only so that the straps leave over li
    ring_x0 = margin
    ring_y0 = margin
    ring_x1 = x_last + RES_WIDTH / 2 + 2.0 + ring
    ring_y1 = high_edge + 1.0 + ring
    canvas.tap_ring("p", ring_x0, ring_y0, ring_x1, ring_y1, ring, ["bottom"])
    canvas.label("met1", "VSS", (ring_x0 + ring_x1) / 2, ring_y0 + ring / 2)

    # dummies and the end of r2 to vss through side straps down to the ring
    dummy_left, dummy_right = 0, columns - 1
    canvas.rect("met1", heads[r2_last][r2_last_end][0], heads[r2_last][r2_last_end][1] - 0.6,
                heads[dummy_right][1][0], heads[dummy_right][1][1] + 0.6)
    for column, outward in ((dummy_left, -1), (dummy_right, 1)):
        xc = heads[column][0][0]
        edge = xc + outward * (RES_WIDTH / 2 + 0.55)
        strap_x0, strap_x1 = sorted((edge, edge + outward * 0.6))
        canvas.rect("met1", strap_x0, ring_y0, strap_x1, heads[column][1][1] + 0.6)
        for end_index in (0, 1):
            hy = heads[column][end_index][1]
            canvas.rect("met1", min(xc, strap_x0), hy - 0.6, max(xc, strap_x1), hy + 0.6)

    # force and sense straps at the top heads, each with a metal resistor marker
    strap_top = ring_y1 + 6.0

    def straps(column, pairs):
        xc, yc = heads[column][1]
        head_top = yc + head / 2 - 0.03
        for (offset, (width, length), name) in pairs:
            x0 = xc + offset
            canvas.rect("met1", x0, head_top - 0.2, x0 + width, strap_top)
            if length:
                canvas.rect("met1res", x0, head_top + 1.0, x0 + width, head_top + 1.0 + length)
            canvas.label("met1", name, x0 + width / 2, strap_top - 0.2)

    half = RES_WIDTH / 2 - 0.05
    straps(1, [(-half, FORCE_STRAP, "R2F"), (half - SENSE_STRAP[0], SENSE_STRAP, "R2S")])
    straps(r1a, [(-half, FORCE_STRAP, "R1F"), (half - SENSE_STRAP[0], SENSE_STRAP, "R1S")])
    straps(r1b, [(-0.25, (0.5, 0.0), "R1B")])

    library.add(canvas.cell)
    return canvas.cell


def kit_pnp(library):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
    # gdstk reports every NODE record of the kit library on stderr; those records are not needed
    saved = os.dup(2)
    with open(os.devnull, "w") as sink:
        os.dup2(sink.fileno(), 2)
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                source = gdstk.read_gds(str(kit))
        finally:
            os.dup2(saved, 2)
            os.close(saved)
    for cell in source.cells:
        if cell.name == PNP_CELL:
            library.add(cell)
            return cell
    raise SystemExit(f"{PNP_CELL} not in {kit}")


def pnp_pair(library):
    canvas = Canvas("pnp_pair")
    device = kit_pnp(library)

    # 4 x 3 array, q1 and q2 side by side in the middle row
    columns, rows = 4, 3
    origin = 3.0
    roles = {(1, 1): "Q1", (2, 1): "Q2"}
    for i in range(columns):
        for j in range(rows):
            x = origin + i * PNP_PITCH
            y = origin + j * PNP_PITCH
            canvas.cell.add(gdstk.Reference(device, (x, y)))
            # base ring to collector ring on li, left side
            canvas.rect("li", x + 0.4, y + 3.2, x + 1.1, y + 3.5)
            if (i, j) not in roles:
                # dummy emitter to base
                canvas.rect("li", x + 1.2, y + 3.2, x + 1.7, y + 3.5)

    # collector rings joined across the gaps, with their implant
    span_x = columns * PNP_PITCH - (PNP_PITCH - 6.7)
    span_y = rows * PNP_PITCH - (PNP_PITCH - 6.7)
    for i in range(columns - 1):
        x = origin + i * PNP_PITCH + 6.7
        canvas.rect("psdm", x - 0.1, origin, x + PNP_PITCH - 6.7 + 0.1, origin + span_y)
        canvas.rect("tap", x - 0.2, origin + 0.13, x + PNP_PITCH - 6.7 + 0.2, origin + span_y - 0.13)
    for j in range(rows - 1):
        y = origin + j * PNP_PITCH + 6.7
        canvas.rect("psdm", origin, y - 0.1, origin + span_x, y + PNP_PITCH - 6.7 + 0.1)
        canvas.rect("tap", origin + 0.13, y - 0.2, origin + span_x - 0.13, y + PNP_PITCH - 6.7 + 0.2)

    # vss ring, met1 at the bottom only
    ring = 0.6
    ring_x0, ring_y0 = origin - 1.5 - ring, origin - 1.5 - ring
    ring_x1, ring_y1 = origin + span_x + 1.5 + ring, origin + span_y + 1.5 + ring
    canvas.tap_ring("p", ring_x0, ring_y0, ring_x1, ring_y1, ring, ["bottom"])
    canvas.label("met1", "VSS", (ring_x0 + ring_x1) / 2, ring_y0 + ring / 2)

    # emitter straps in met1 through the channels between rows of emitter plates
    def emitter_centre(i, j):
        return origin + i * PNP_PITCH + 3.35, origin + j * PNP_PITCH + 3.35

    lower_channel = origin + (4.875 + PNP_PITCH + 1.825) / 2
    upper_channel = lower_channel + PNP_PITCH
    reach = 4.0

    def strap(i, j, channel, width, length, direction, name, offset):
        xc, yc = emitter_centre(i, j)
        x0 = xc + offset - width / 2
        x1 = xc + offset + width / 2
        plate_edge = yc - 1.3 if channel < yc else yc + 1.3
        canvas.rect("met1", x0, min(channel, plate_edge), x1, max(channel, plate_edge))
        if direction < 0:
            end = ring_x0 - reach
            canvas.rect("met1", end, channel - width / 2, x1, channel + width / 2)
            canvas.rect("met1res", end + 1.0, channel - width / 2, end + 1.0 + length, channel + width / 2)
            canvas.label("met1", name, end + 0.3, channel)
        else:
            end = ring_x1 + reach
            canvas.rect("met1", x0, channel - width / 2, end, channel + width / 2)
            canvas.rect("met1res", end - 1.0 - length, channel - width / 2, end - 1.0, channel + width / 2)
            canvas.label("met1", name, end - 0.3, channel)

    strap(1, 1, lower_channel, FORCE_STRAP[0], FORCE_STRAP[1], -1, "E1F", 0.0)
    strap(1, 1, upper_channel, SENSE_STRAP[0], SENSE_STRAP[1], -1, "E1S", 0.0)
    strap(2, 1, lower_channel, FORCE_STRAP[0], FORCE_STRAP[1], 1, "E2", 0.0)

    library.add(canvas.cell)
    return canvas.cell


CELLS = {"pnp_pair": pnp_pair, "res_r1r2": res_r1r2, "ota_ptat": ota_ptat}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        CELLS[name](library)
        # a fixed timestamp keeps rebuilt files identical
        library.write_gds(str(out / f"{name}.gds"), timestamp=datetime.datetime(2000, 1, 1))


if __name__ == "__main__":
    main()
