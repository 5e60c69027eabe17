"""Gasket-Steer unit array layout, drawn with klayout.db."""

import argparse
import math
import os
import re
import struct
import zlib

import numpy as np
import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
TEXT = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# unit pitch and the unit's own geometry (um, from the unit's lower-left corner)
PITCH_X = 6.0
PITCH_Y = 5.7
DIFF_X = (0.6, 2.4)
DIFF_Y = (0.71, 5.41)
TAP_Y = (0.0, 0.41)
TAP_PSDM_Y = (TAP_Y[0] - 0.125, 0.535)
CS_GATE_Y = (1.00, 4.30)
CAS_GATE_Y = (4.60, 5.10)
LICON_X = [0.735 + 0.34 * n for n in range(5)]
SOURCE_LICON_Y = 0.77
DRAIN_LICON_Y = 5.18
MIDDLE_LICON_Y = 4.365
TAP_LICON_Y = 0.12
VCS_LINE_Y = (1.80, 2.10)
VCAS_LINE_Y = (3.20, 3.50)
DRAIN_PAD_Y = (5.12, 5.41)
DRAIN_VIA_Y = 5.265
SOURCE_VIA_X = (1.085, 1.915)
SOURCE_VIA_Y = 0.53

# avss mesh: met3 stripe along each row, met4 stripe along each column
MESH3_Y = (0.15, PITCH_Y - 0.25)
MESH4_X = (0.2, PITCH_X - 0.2)
STRAP_GAP = 0.4
STRAP_WIDTH = 4.0

# xk tracks share a channel to the right of the unit
TRACK_X0 = 2.65
TRACK_PITCH = 0.46
TRACK_SLOTS = 7
TRACK_WIDTH = 0.26

# switch and padding dummy widths of cells/unit_array.spice (um)
SWITCH_W = {0: 1.65, 1: 1.65, 2: 1.65, 3: 4.8, 4: 4.8, 5: 4.8, 6: 15, 7: 15, 8: 15,
            9: 60, 10: 60, 11: 60}
PAD_W = {0: 38.4, 1: 38.4, 2: 38.4, 3: 36.3, 4: 36.3, 5: 36.3, 6: 29.6, 7: 29.6, 8: 29.6}
FINGER_MAX = 10.0
UNIT_CURRENT = 8e-6

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.text = {name: self.layout.layer(*ld) for name, ld in TEXT.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, name, x, y):
        cell.shapes(self.text[layer]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


# placement

def quadrant_rings():
    """Positions of the lower-left quadrant grouped by ring around the centre, each ring
    walked as an L from the top of its column to the end of its row."""
    rings = {}
    for ring in range(8):
        edge = 7 - ring
        walk = [(edge, row) for row in range(7, edge - 1, -1)]
        walk += [(col, edge) for col in range(edge + 1, 8)]
        rings[ring] = walk
    return rings


def placement():
    """Segment of every position of the 16 x 16 grid (None for the central dummy)."""
    rings = quadrant_rings()
    quadrant = {(6, 6): 3, (7, 6): 4, (6, 7): 5}
    for ring_numbers, segments in (((2, 3), (6, 7, 8)), ((4, 5, 6, 7), (9, 10, 11))):
        walk = [p for ring in ring_numbers for p in rings[ring]]
        for n, position in enumerate(walk):
            quadrant[position] = segments[n % 3]
    grid = {}
    for (col, row), segment in quadrant.items():
        for c, r in ((col, row), (15 - col, row), (col, 15 - row), (15 - col, 15 - row)):
            grid[(c, r)] = segment
    grid.update({(7, 7): 0, (8, 7): 1, (7, 8): 2, (8, 8): None})
    return grid


# unit cells

def draw_unit(drawing, cell, dummy):
    box = drawing.box
    x0, x1 = DIFF_X

    # tap strip and implants; the tap abuts its neighbours', and psdm encloses it by 0.125 um on
    # every side (psd.5a), over the neighbours' psdm inside a row and past the row's two ends
    box(cell, "tap", 0, TAP_Y[0], PITCH_X, TAP_Y[1])
    box(cell, "psdm", -0.125, TAP_PSDM_Y[0], PITCH_X + 0.125, TAP_PSDM_Y[1])
    box(cell, "nsdm", x0 - 0.125, TAP_PSDM_Y[1], x1 + 0.125, PITCH_Y - 0.125)

    # current source and cascode in one diffusion
    box(cell, "diff", x0, DIFF_Y[0], x1, DIFF_Y[1])
    box(cell, "poly", x0 - 0.13, CS_GATE_Y[0], x1 + 0.44, CS_GATE_Y[1])
    box(cell, "poly", x0 - 0.44, CAS_GATE_Y[0], x1 + 0.13, CAS_GATE_Y[1])
    for x in LICON_X:
        for y in (TAP_LICON_Y, SOURCE_LICON_Y, DRAIN_LICON_Y):
            box(cell, "licon", x, y, x + 0.17, y + 0.17)

    # gate contacts: vcs on the right, vcas on the left
    cs_contact = (x1 + 0.19, VCS_LINE_Y[0] + 0.065)
    cas_contact = (x0 - 0.36, 4.765)
    for cx, cy in (cs_contact, cas_contact):
        box(cell, "licon", cx, cy, cx + 0.17, cy + 0.17)
        box(cell, "npc", cx - 0.1, cy - 0.1, cx + 0.27, cy + 0.27)

    # local interconnect
    li_left, li_right = LICON_X[0] - 0.08, LICON_X[-1] + 0.25
    box(cell, "li", li_left, TAP_LICON_Y, li_right, SOURCE_LICON_Y + 0.17)
    box(cell, "li", li_left, DRAIN_LICON_Y, li_right, DRAIN_LICON_Y + 0.17)
    box(cell, "li", cs_contact[0], VCS_LINE_Y[0] - 0.02, cs_contact[0] + 0.17,
        VCS_LINE_Y[1] + 0.02)
    if dummy:
        # Every terminal goes to the source, the node between the two gates too, so that each
        # device has drain and source on avss and netgen drops it as a shorted dummy.
        for x in LICON_X:
            box(cell, "licon", x, MIDDLE_LICON_Y, x + 0.17, MIDDLE_LICON_Y + 0.17)
        box(cell, "li", cas_contact[0], MIDDLE_LICON_Y, li_right, MIDDLE_LICON_Y + 0.17)
        box(cell, "li", cas_contact[0], TAP_LICON_Y, li_right, SOURCE_LICON_Y + 0.17)
        box(cell, "li", cas_contact[0], TAP_LICON_Y, cas_contact[0] + 0.17, DRAIN_LICON_Y + 0.17)
        box(cell, "li", cas_contact[0], DRAIN_LICON_Y, li_right, DRAIN_LICON_Y + 0.17)
        box(cell, "li", cs_contact[0], TAP_LICON_Y, cs_contact[0] + 0.17, VCS_LINE_Y[1] + 0.02)
        box(cell, "li", li_right - 0.17, TAP_LICON_Y, cs_contact[0] + 0.17, SOURCE_LICON_Y + 0.17)
    else:
        box(cell, "li", cas_contact[0], VCAS_LINE_Y[0], cas_contact[0] + 0.17,
            cas_contact[1] + 0.25)
        for cx, cy in ((cs_contact[0], cs_contact[1]), (cas_contact[0], VCAS_LINE_Y[0] + 0.065)):
            box(cell, "mcon", cx, cy, cx + 0.17, cy + 0.17)
        for x in (1.0, 1.83):
            box(cell, "mcon", x, DRAIN_LICON_Y, x + 0.17, DRAIN_LICON_Y + 0.17)
        box(cell, "met1", 0.94, DRAIN_PAD_Y[0], 2.06, DRAIN_PAD_Y[1])

    # source stack up to the mesh
    box(cell, "met1", 0.94, SOURCE_VIA_Y - 0.17, 2.06, SOURCE_VIA_Y + 0.17)
    box(cell, "met2", 0.90, SOURCE_VIA_Y - 0.185, 2.10, SOURCE_VIA_Y + 0.185)
    for x in SOURCE_VIA_X:
        drawing.square(cell, "mcon", x, SOURCE_VIA_Y, 0.17)
        drawing.square(cell, "via1", x, SOURCE_VIA_Y, 0.15)
        drawing.square(cell, "via2", x, SOURCE_VIA_Y, 0.2)


# switch row

def fingers(width):
    """Smallest finger count, with at most FINGER_MAX per finger, that splits width on grid."""
    count = math.ceil(width / FINGER_MAX - 1e-9)
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count, snap(width / count)


def island_regions(x_left, gates):
    """Left edges of the diffusion regions and gates of a multi-finger island."""
    regions, gate_x = [], []
    x = x_left
    for n in range(len(gates) + 1):
        regions.append(x)
        x += 0.29 if n in (0, len(gates)) else 0.28
        if n < len(gates):
            gate_x.append(x)
            x += 0.15
    return regions, gate_x, x


def switch_gates(count):
    pattern = "pnnp"
    return [pattern[n % 4] for n in range(2 * count)]


def switch_nets(gates):
    nets, net = ["dp"], "dp"
    for gate in gates:
        net = "s" if net in ("dp", "dn") else ("dn" if gate == "n" else "dp")
        nets.append(net)
    return nets


class SwitchRow:
    def __init__(self, drawing, top, order, y_source_bar):
        self.drawing = drawing
        self.top = top
        self.order = order
        self.y_bar = y_source_bar
        self.y_diff_top = y_source_bar - 1.1
        self.blocks = []
        self.plan()

    def plan(self):
        x = 0.0
        for segment in self.order:
            block = {"segment": segment, "islands": []}
            x_start = x
            block["sel_p_x"] = x_start + 0.3
            x_island = block["sel_p_x"] + 0.45
            parts = []
            if segment in PAD_W:
                count, width = fingers(PAD_W[segment])
                parts.append(("pad_p", ["p"] * count, width))
            count, width = fingers(SWITCH_W[segment])
            parts.append(("switch", switch_gates(count), width))
            if segment in PAD_W:
                count, width = fingers(PAD_W[segment])
                parts.append(("pad_n", ["n"] * count, width))
            for kind, gates, width in parts:
                regions, gate_x, x_end = island_regions(x_island, gates)
                block["islands"].append({"kind": kind, "gates": gates, "width": width,
                                         "regions": regions, "gate_x": gate_x,
                                         "x0": x_island, "x1": x_end})
                x_island = x_end + 0.4
            block["sel_n_x"] = block["islands"][-1]["x1"] + 0.45
            x = block["sel_n_x"] + 0.15 + 0.2
            self.blocks.append(block)
        self.width = x - 0.2

    def shift(self, dx):
        for block in self.blocks:
            block["sel_p_x"] += dx
            block["sel_n_x"] += dx
            for island in block["islands"]:
                island["regions"] = [r + dx for r in island["regions"]]
                island["gate_x"] = [g + dx for g in island["gate_x"]]
                island["x0"] += dx
                island["x1"] += dx

    def riser_x(self, segment):
        block = next(b for b in self.blocks if b["segment"] == segment)
        switch = next(i for i in block["islands"] if i["kind"] == "switch")
        return snap((switch["x0"] + switch["x1"]) / 2)

    def gate_bar_bottom(self, block):
        islands = [i for i in block["islands"] if i["kind"] != "pad_n"]
        bottom = min(self.y_diff_top - i["width"] for i in islands)
        return bottom - 0.34 - 0.33

    def draw(self, y_tap_top, y_outp, y_outn, y_bottom):
        d, top, box = self.drawing, self.top, self.drawing.box
        y_top = self.y_diff_top
        y_gn = y_top + 0.505
        for block in self.blocks:
            segment = block["segment"]
            y_gp = self.gate_bar_bottom(block) + 0.165
            islands = block["islands"]
            y_lowest = min(y_top - i["width"] for i in islands)
            box(top, "nsdm", islands[0]["x0"] - 0.125, y_lowest - 0.125,
                islands[-1]["x1"] + 0.125, y_top + 0.125)
            for island in islands:
                y_low = y_top - island["width"]
                box(top, "diff", island["x0"], y_low, island["x1"], y_top)
                for gate, gx in zip(island["gates"], island["gate_x"]):
                    if gate == "p":
                        box(top, "poly", gx, y_gp - 0.165, gx + 0.15, y_top + 0.13)
                    else:
                        box(top, "poly", gx, y_low - 0.13, gx + 0.15, y_gn + 0.165)
                count = int((island["width"] - 0.29) / 0.34 + 1e-9) + 1
                y_first = y_low + (island["width"] - 0.17 - 0.34 * (count - 1)) / 2
                licon_y = [y_first + 0.34 * n for n in range(count)]
                if island["kind"] == "switch":
                    nets = switch_nets(island["gates"])
                else:
                    nets = ["avss"] * len(island["regions"])
                for n, (region, net) in enumerate(zip(island["regions"], nets)):
                    lx = region + (0.06 if n == 0 else 0.055)
                    cx = lx + 0.085
                    for ly in licon_y:
                        box(top, "licon", lx, ly, lx + 0.17, ly + 0.17)
                    if net == "avss":
                        # padding dummy: diffusion tied to the tap strip below
                        box(top, "li", lx, y_tap_top - 0.2, lx + 0.17, licon_y[-1] + 0.25)
                        continue
                    box(top, "li", lx, licon_y[0] - 0.08, lx + 0.17, licon_y[-1] + 0.25)
                    span = licon_y[-1] + 0.17 - licon_y[0]
                    mcount = int((span - 0.17) / 0.36 + 1e-9) + 1
                    m_first = licon_y[0] + (span - 0.17 - 0.36 * (mcount - 1)) / 2
                    for m in range(mcount):
                        my = m_first + 0.36 * m
                        box(top, "mcon", lx, my, lx + 0.17, my + 0.17)
                    m_top, m_bottom = m_first + 0.36 * (mcount - 1) + 0.23, m_first - 0.06
                    if net == "s":
                        box(top, "met1", cx - 0.13, m_bottom, cx + 0.13, self.y_bar + 0.16)
                        d.square(top, "via1", cx, self.y_bar, 0.15)
                    else:
                        y_bus = y_outp if net == "dp" else y_outn
                        box(top, "met1", cx - 0.13, y_bus - 0.16, cx + 0.13, m_top)
                        d.square(top, "via1", cx, y_bus, 0.15)
                        d.square(top, "met2", cx, y_bus, 0.37)
                        d.square(top, "via2", cx, y_bus, 0.2)
                if island["kind"] == "switch":
                    sources = [r + 0.14 for r, net in zip(island["regions"], nets) if net == "s"]
                    xr = self.riser_x(segment)
                    left = min(sources[0] - 0.175, xr - 0.2)
                    right = max(sources[-1] + 0.175, xr + 0.2)
                    box(top, "met2", left, self.y_bar - 0.15, right, self.y_bar + 0.15)
                    d.square(top, "via2", xr, self.y_bar, 0.2)
                    box(top, "met3", xr - 0.2, self.y_bar - 0.165, xr + 0.2, self.y_bar + 0.565)
                    d.square(top, "via3", xr, self.y_bar + 0.4, 0.2)

            # gate bars and their contacts, sel_p low on the left and sel_n high on the right
            gates = [(g, gx) for i in islands for g, gx in zip(i["gates"], i["gate_x"])]
            p_gates = [gx for g, gx in gates if g == "p"]
            n_gates = [gx for g, gx in gates if g == "n"]
            xp, xn = block["sel_p_x"], block["sel_n_x"]
            box(top, "poly", xp - 0.165, y_gp - 0.165, p_gates[-1] + 0.15, y_gp + 0.165)
            box(top, "poly", n_gates[0], y_gn - 0.165, xn + 0.165, y_gn + 0.165)
            for x, y, name in ((xp, y_gp, "sel_p%d" % segment), (xn, y_gn, "sel_n%d" % segment)):
                d.square(top, "licon", x, y, 0.17)
                d.square(top, "npc", x, y, 0.37)
                box(top, "li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
                d.square(top, "mcon", x, y, 0.17)
                box(top, "met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)
                d.square(top, "via1", x, y, 0.15)
                box(top, "met2", x - 0.15, y_bottom, x + 0.15, y + 0.16)
                d.label(top, "met2", name, x, y_bottom + 0.15)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="output GDS")
    parser.add_argument("--png", help="also render the layout to this PNG")
    args = parser.parse_args()

    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("unit_array")
    active_cell = layout.create_cell("unit_active")
    dummy_cell = layout.create_cell("unit_dummy")
    draw_unit(drawing, active_cell, dummy=False)
    draw_unit(drawing, dummy_cell, dummy=True)
    box = drawing.box

    grid = placement()
    columns, rows = 18, 18
    width, height = columns * PITCH_X, rows * PITCH_Y

    # units, ring included (column and row 0 and 17 are the ring)
    for col in range(columns):
        for row in range(rows):
            inner = 1 <= col <= 16 and 1 <= row <= 16
            segment = grid.get((col - 1, row - 1)) if inner else None
            cell = active_cell if segment is not None else dummy_cell
            place = db.DTrans(col * PITCH_X, row * PITCH_Y)
            top.insert(db.DCellInstArray(cell.cell_index(), place))

    # tracks: one per segment that has units in the column, spread over the channel
    slots = {}
    for col in range(1, 17):
        present = sorted({grid[(col - 1, r)] for r in range(16)} - {None}, reverse=True)
        if len(present) > TRACK_SLOTS:
            raise SystemExit("column %d needs %d tracks" % (col, len(present)))
        step = (TRACK_SLOTS - 1) * TRACK_PITCH / max(len(present) - 1, 1)
        for slot, segment in enumerate(present):
            slots[(col, segment)] = snap(col * PITCH_X + TRACK_X0 + TRACK_WIDTH / 2 + slot * step)

    # drain stubs onto the tracks
    track_top = {}
    for (i, j), segment in grid.items():
        if segment is None:
            continue
        col, row = i + 1, j + 1
        track_x = slots[(col, segment)]
        y = row * PITCH_Y + DRAIN_VIA_Y
        box(top, "met1", col * PITCH_X + 2.0, row * PITCH_Y + DRAIN_PAD_Y[0],
            track_x + 0.16, row * PITCH_Y + DRAIN_PAD_Y[1])
        drawing.square(top, "via1", track_x, y, 0.15)
        track_top[(col, segment)] = max(track_top.get((col, segment), 0), y + 0.16)

    # bias lines: vcs strap on the left, vcas strap on the right
    for row in range(1, 17):
        y = row * PITCH_Y
        box(top, "met1", -0.9, y + VCS_LINE_Y[0], width + 0.1, y + VCS_LINE_Y[1])
        box(top, "met1", -0.1, y + VCAS_LINE_Y[0], width + 0.9, y + VCAS_LINE_Y[1])
        drawing.square(top, "via1", -0.65, y + sum(VCS_LINE_Y) / 2, 0.15)
        drawing.square(top, "via1", width + 0.65, y + sum(VCAS_LINE_Y) / 2, 0.15)
    strap_y = (PITCH_Y + VCS_LINE_Y[0] - 0.1, 16 * PITCH_Y + VCAS_LINE_Y[1] + 0.1)
    box(top, "met2", -0.9, strap_y[0], -0.4, strap_y[1])
    box(top, "met2", width + 0.4, strap_y[0], width + 0.9, strap_y[1])
    drawing.label(top, "met2", "vcs", -0.65, strap_y[0] + 0.3)
    drawing.label(top, "met2", "vcas", width + 0.65, strap_y[0] + 0.3)

    # avss mesh and its strap along the top edge
    top_strap = (height + STRAP_GAP, height + STRAP_GAP + STRAP_WIDTH)
    for row in range(rows):
        y = row * PITCH_Y
        left = -3.4 if row == 0 else 0
        right = width + 3.4 if row == 0 else width
        box(top, "met3", left, y + MESH3_Y[0], right, y + MESH3_Y[1])
    for col in range(columns):
        x = col * PITCH_X
        box(top, "met4", x + MESH4_X[0], MESH3_Y[0], x + MESH4_X[1], top_strap[0])
        for row in range(rows):
            cx, cy = x + sum(MESH4_X) / 2, row * PITCH_Y + sum(MESH3_Y) / 2
            for m in range(4):
                for n in range(4):
                    drawing.square(top, "via3", cx - 0.6 + 0.4 * m, cy - 0.6 + 0.4 * n, 0.2)
    box(top, "met4", 0.2, top_strap[0], width - 0.2, top_strap[1])
    drawing.label(top, "met4", "avss", width / 2, sum(top_strap) / 2)

    # switch order: by the x of each segment's centroid, then by index
    centroid = {}
    for segment in range(12):
        cols = [i for (i, j), s in grid.items() if s == segment]
        centroid[segment] = sum(cols) / len(cols)
    order = sorted(range(12), key=lambda s: (round(centroid[s], 6), s))

    # collectors below the ring, one met3 line per segment, small segments nearest the array
    collector_y = {segment: -0.6 - 0.7 * segment for segment in range(12)}
    y_source_bar = collector_y[11] - 0.2 - 0.3 - 0.565 - 0.05
    switches = SwitchRow(drawing, top, order, snap(y_source_bar))
    switches.shift(snap((width - switches.width) / 2))
    for segment in range(12):
        y = collector_y[segment]
        xr = switches.riser_x(segment)
        xs = [x for (col, s), x in slots.items() if s == segment]
        box(top, "met3", min(xs + [xr]) - 0.3, y - 0.2, max(xs + [xr]) + 0.3, y + 0.2)
        for (col, s), x in slots.items():
            if s != segment:
                continue
            box(top, "met2", x - TRACK_WIDTH / 2, y, x + TRACK_WIDTH / 2, track_top[(col, s)])
            drawing.square(top, "met2", x, y, 0.37)
            drawing.square(top, "via2", x, y, 0.2)
        box(top, "met4", xr - 0.2, switches.y_bar + 0.235, xr + 0.2, y + 0.2)
        drawing.square(top, "via3", xr, y, 0.2)

    # switch row, tap strip and output buses
    gate_bottom = min(switches.gate_bar_bottom(b) for b in switches.blocks)
    y_tap_top = snap(gate_bottom - 0.01 - 0.17 - 0.2)
    y_tap = (y_tap_top - 0.41, y_tap_top)
    y_outp = snap(y_tap[0] - 0.6 - 0.75)
    y_outn = snap(y_outp - 1.5 - 0.5)
    y_bottom = snap(y_outn - 0.75 - 0.6)
    switches.draw(y_tap[1] - 0.04, y_outp, y_outn, y_bottom)

    tap_left, tap_right = -3.2, width + 3.2
    box(top, "tap", tap_left, y_tap[0], tap_right, y_tap[1])
    box(top, "psdm", tap_left - 0.125, y_tap[0] - 0.125, tap_right + 0.125, y_tap[1] + 0.125)
    box(top, "li", tap_left + 0.04, y_tap[0] + 0.04, tap_right - 0.04, y_tap[1] - 0.04)
    x = tap_left + 0.2
    while x + 0.17 < tap_right - 0.2:
        box(top, "licon", x, y_tap[0] + 0.12, x + 0.17, y_tap[0] + 0.29)
        x += 0.6
    for x in (-2.8, width + 2.8):
        y = sum(y_tap) / 2
        drawing.square(top, "mcon", x, y, 0.17)
        box(top, "met1", x - 0.2, y - 0.145, x + 0.2, y + 0.145)
        drawing.square(top, "via1", x, y, 0.15)
        drawing.square(top, "met2", x, y, 0.37)
        drawing.square(top, "via2", x, y, 0.2)
        box(top, "met3", x - 0.6, y - 0.3, x + 0.6, 0.15 + 1.0)

    bus_left = switches.blocks[0]["sel_p_x"] - 0.5
    bus_right = switches.blocks[-1]["sel_n_x"] + 0.5
    for name, y in (("outp", y_outp), ("outn", y_outn)):
        box(top, "met3", bus_left, y - 0.75, bus_right, y + 0.75)
        drawing.label(top, "met3", name, bus_left + 1.0, y)

    drop = mesh_drop(grid, columns, rows)
    print("avss worst source-to-source drop at full scale: %.1f uV (limit 100 uV)" % (drop * 1e6))

    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    bbox = top.dbbox()
    print("unit_array: %.2f x %.2f um" % (bbox.width(), bbox.height()))
    if args.png:
        render(args.gds, args.png)


# avss mesh solve

def kit_resistance():
    """Sheet resistance of met3 and met4 and the resistance of one via3 (ohm), from the
    high-resistance corner of the kit's Magic extraction rules."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech")
    with open(path) as handle:
        text = handle.read()
    extract = text[text.index("\nextract"):]
    corner = extract[extract.index("variants (hrhc),(hrlc)"):]
    corner = corner[:corner.index("variants", 10)]
    values = {}
    for key, pattern in (("met3", r"resist \(allm3\)/metal3\s+(\d+)"),
                         ("met4", r"resist \(allm4\)/metal4\s+(\d+)"),
                         ("via3", r"contact via3\s+(\d+)")):
        match = re.search(pattern, corner)
        if match is None:
            raise SystemExit("no %s resistance in %s" % (key, path))
        values[key] = int(match.group(1)) / 1000.0
    return values


def mesh_drop(grid, columns, rows):
    """Worst difference between unit source nodes with every unit at 8 uA and avss held at the
    centre of the top strap, where its label is."""
    r = kit_resistance()
    width3, width4 = MESH3_Y[1] - MESH3_Y[0], MESH4_X[1] - MESH4_X[0]
    r3 = r["met3"] * PITCH_X / width3
    r4 = r["met4"] * PITCH_Y / width4
    rvia = r["via3"] / 16

    def node3(col, row):
        return row * columns + col

    def node4(col, row):
        return columns * rows + row * columns + col

    strap = 2 * columns * rows
    ground = strap + columns
    size = ground + 1
    conductance = np.zeros((size, size))

    def join(a, b, resistance):
        g = 1.0 / resistance
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    for row in range(rows):
        for col in range(columns):
            join(node3(col, row), node4(col, row), rvia)
            if col + 1 < columns:
                join(node3(col, row), node3(col + 1, row), r3)
            if row + 1 < rows:
                join(node4(col, row), node4(col, row + 1), r4)
    rise = PITCH_Y - sum(MESH3_Y) / 2 + STRAP_GAP + STRAP_WIDTH / 2
    for col in range(columns):
        join(node4(col, rows - 1), strap + col, r["met4"] * rise / width4)
        if col + 1 < columns:
            join(strap + col, strap + col + 1, r["met4"] * PITCH_X / STRAP_WIDTH)
    half = r["met4"] * (PITCH_X / 2) / STRAP_WIDTH
    join(strap + columns // 2 - 1, ground, half)
    join(strap + columns // 2, ground, half)

    current = np.zeros(size)
    sources = []
    for (i, j), segment in grid.items():
        if segment is not None:
            current[node3(i + 1, j + 1)] = UNIT_CURRENT
            sources.append(node3(i + 1, j + 1))
    keep = np.arange(size - 1)
    voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    values = voltage[sources]
    return float(values.max() - values.min())


# picture for the documents

def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech")
    view.load_layer_props(os.path.join(tech, "sky130A.lyp"))
    hidden = {LAYERS["met3"], LAYERS["via3"], LAYERS["met4"]}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props = props.dup()
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(png, 640, 720)
    note = (b"Comment\0generated by 'make doc/layout.png' from layout/unit_array.py;"
            b" the avss mesh (met3, via3, met4) is hidden")
    with open(png, "rb") as handle:
        data = handle.read()
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + note) & 0xFFFFFFFF)
    with open(png, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


if __name__ == "__main__":
    main()
