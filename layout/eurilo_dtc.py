#!/usr/bin/env python3
"""Eurilo DTC layout"""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "eurilo_dtc"

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GATE = 0.15
SD = 0.31
PITCH = SD + GATE
STRIP = 0.26
RAIL = 0.48

UNIT = 1.5
COLUMN_GAP = 0.9
ROW_GAP = 1.0
PLATE_GAP = 1.8
COLUMNS = 16


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0.0):
        """Fill a box with square cuts, centred, at least margin inside it."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        sx = (x0 + x1 - (nx * size + (nx - 1) * space)) / 2
        sy = (y0 + y1 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(sx + i * pitch)
                y = snap(sy + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def label(self, layer, text, x, y, half=0.1):
        self.rect(PIN[layer], x - half, y - half, x + half, y + half)
        purpose = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=purpose[0], texttype=purpose[1]))


# Transistors

def diffusion(d, x0, y0, width, fingers):
    """Diffusion with contacted source and drain columns; returns their centres and li extent."""
    length = (fingers + 1) * SD + fingers * GATE
    d.rect(DIFF, x0, y0, x0 + length, y0 + width)
    count = int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = count * 0.17 + (count - 1) * 0.17
    first = snap(y0 + (width - span) / 2)
    li_bottom, li_top = first - 0.08, first + span + 0.08
    centres = []
    for i in range(fingers + 1):
        x = x0 + SD / 2 + i * PITCH
        centres.append(x)
        for k in range(count):
            y = first + k * 0.34
            d.rect(LICON, x - 0.085, y, x + 0.085, y + 0.17)
        d.rect(LI, x - 0.085, li_bottom, x + 0.085, li_top)
        d.cuts(MCON, x - 0.085, li_bottom, x + 0.085, li_top, 0.17, 0.19)
    return centres, li_bottom, li_top


class Row:
    """A strip of devices between a vss rail with substrate taps and a vdd rail over an n-well."""

    def __init__(self, d, x0, y0, wn, wp):
        self.d = d
        self.x0 = x0
        self.y0 = y0
        self.top_n = y0 + 0.7 + wn
        self.bottom_p = self.top_n + 1.1
        self.rail_p = self.bottom_p + wp + 0.25
        self.chain = self.top_n + 0.78
        self.plate = self.bottom_p + 0.8
        self.height = self.rail_p + 0.6 - y0
        self.x = x0 + 0.8
        self.vss_end = None

    def gate_pad(self, x):
        d, y = self.d, self.top_n
        d.rect(POLY, x - 0.515, y + 0.15, x - 0.185, y + 0.48)
        d.rect(LICON, x - 0.435, y + 0.23, x - 0.265, y + 0.40)
        d.rect(NPC, x - 0.535, y + 0.13, x - 0.165, y + 0.50)
        d.rect(LI, x - 0.5, y + 0.15, x - 0.2, y + 0.48)
        d.rect(MCON, x - 0.435, y + 0.23, x - 0.265, y + 0.40)
        d.rect(MET1, x - 0.5, y + 0.17, x - 0.2, y + 0.94)
        d.via1(x - 0.35, self.chain)
        d.rect(MET2, x - 0.51, self.chain - 0.16, x - 0.19, self.chain + 0.16)
        return x - 0.35

    def device(self, wn, fingers, wp=None):
        """One n device, or an inverter when wp is given; the gate is taken from the chain on the left."""
        d = self.d
        x0 = self.x
        pad = self.gate_pad(x0)
        n_bottom = self.top_n - wn
        n_sd, n_low, n_high = diffusion(d, x0, n_bottom, wn, fingers)
        d.rect(NSDM, x0 - 0.125, n_bottom - 0.125, n_sd[-1] + SD / 2 + 0.125, self.top_n + 0.125)
        poly_top = self.top_n + 0.48
        if wp is not None:
            p_sd, p_low, p_high = diffusion(d, x0, self.bottom_p, wp, fingers)
            d.rect(PSDM, x0 - 0.125, self.bottom_p - 0.125, p_sd[-1] + SD / 2 + 0.125,
                   self.bottom_p + wp + 0.125)
            poly_top = self.bottom_p + wp + 0.13
        for i in range(fingers):
            g = x0 + SD + i * PITCH
            d.rect(POLY, g, n_bottom - 0.13, g + GATE, poly_top)
        d.rect(POLY, x0 - 0.2, self.top_n + 0.15, x0 + SD + (fingers - 1) * PITCH + GATE,
               self.top_n + 0.48)

        # Take sources to the rails and drains into the channel
        sources = n_sd[0::2]
        drains = n_sd[1::2]
        for x in sources:
            d.rect(MET1, x - STRIP / 2, self.y0 + 0.1, x + STRIP / 2, n_high + 0.06)
        top = self.top_n + 0.94 if wp is None else p_high + 0.06
        if wp is not None:
            for x in sources:
                d.rect(MET1, x - STRIP / 2, p_low - 0.06, x + STRIP / 2, self.rail_p + 0.38)
            for x in drains:
                d.rect(MET1, x - STRIP / 2, n_low - 0.06, x + STRIP / 2, top)
                d.via1(x, self.chain)
        self.x = n_sd[-1] + SD / 2 + 0.8
        return {"pad": pad, "sources": sources, "drains": drains, "low": n_low,
                "right": n_sd[-1] + SD / 2}

    def inverter(self, wn, wp, fingers):
        dev = self.device(wn, fingers, wp)
        self.bar(dev["drains"][0] - 0.16, dev["drains"][-1] + 0.16)
        return dev

    def bar(self, x0, x1, y=None):
        y = self.chain if y is None else y
        self.d.rect(MET2, x0, y - 0.16, x1, y + 0.16)

    def rails(self, left, right):
        d, y0 = self.d, self.y0
        vss_end = right if self.vss_end is None else self.vss_end
        d.rect(MET1, left, y0, vss_end, y0 + RAIL)
        d.rect(TAP, self.x0 + 0.2, y0 + 0.07, vss_end - 0.2, y0 + 0.41)
        d.rect(PSDM, self.x0 + 0.075, y0 - 0.055, vss_end - 0.075, y0 + 0.535)
        d.cuts(LICON, self.x0 + 0.32, y0 + 0.155, vss_end - 0.32, y0 + 0.325, 0.17, 0.17)
        d.rect(LI, self.x0 + 0.24, y0 + 0.155, vss_end - 0.24, y0 + 0.325)
        d.cuts(MCON, self.x0 + 0.3, y0 + 0.155, vss_end - 0.3, y0 + 0.325, 0.17, 0.19)

        top = self.rail_p
        d.rect(MET1, left, top, right, top + RAIL)
        d.rect(TAP, self.x0 + 0.2, top + 0.07, right - 0.2, top + 0.41)
        d.rect(NSDM, self.x0 + 0.075, top - 0.055, right - 0.075, top + 0.535)
        d.cuts(LICON, self.x0 + 0.32, top + 0.155, right - 0.32, top + 0.325, 0.17, 0.17)
        d.rect(LI, self.x0 + 0.24, top + 0.155, right - 0.24, top + 0.325)
        d.cuts(MCON, self.x0 + 0.3, top + 0.155, right - 0.3, top + 0.325, 0.17, 0.19)
        d.rect(NWELL, self.x0 - 0.2, self.top_n + 0.5, right + 0.2, top + 0.6)


def split(total, finger_max):
    """Fingers of at most finger_max whose widths add up to total."""
    fingers = max(1, int(total / finger_max - 1e-6) + 1)
    return round(total / fingers, 4), fingers


# Switch bank

def bit_row(d, x0, y0, bit, code_w):
    units = 2 ** bit
    sel_w, sel_f = split(0.42 * units, 1.68)
    ground_w, ground_f = split(0.84 * units, 1.68)
    tie_w, tie_f = split(0.42 * units, 1.68)
    code_f = max(1, int(code_w / 1.68 - 1e-6) + 1)
    wn = max(sel_w, ground_w, tie_w, code_w / code_f)
    # Keep room for the plate bar under the vdd rail in the small rows
    row = Row(d, x0, y0, wn, max(1.0, 2 * max(sel_w, code_w / code_f)))

    code = row.inverter(code_w / code_f, 2 * code_w / code_f, code_f)
    sel = row.inverter(sel_w, 2 * sel_w, sel_f)
    ground = row.device(ground_w, ground_f)
    sel_n = row.inverter(sel_w, 2 * sel_w, sel_f)
    row.vss_end = sel_n["right"] + 0.2
    tie = row.device(tie_w, tie_f)

    # Chain the select inverters to the switch gates
    row.bar(code["drains"][0] - 0.16, sel["pad"] + 0.16)
    row.bar(sel["drains"][0] - 0.16, sel_n["pad"] + 0.16)
    row.bar(sel_n["drains"][0] - 0.16, tie["pad"] + 0.16)

    # Join the switch drains on the plate bar
    for switch in (ground, tie):
        for x in switch["drains"]:
            d.rect(MET1, x - STRIP / 2, switch["low"] - 0.06, x + STRIP / 2, row.plate + 0.16)
            d.via1(x, row.plate)

    # Put the tie sources on a ramp bar in place of the vss rail
    ramp_left = tie["sources"][0] - STRIP / 2
    ramp_right = tie["sources"][-1] + STRIP / 2
    d.rect(MET1, ramp_left, y0, ramp_right, y0 + RAIL)
    for x in tie["sources"]:
        d.rect(MET1, x - STRIP / 2, y0, x + STRIP / 2, tie["low"] + 0.06)
    d.via1(tie["sources"][-1], y0 + RAIL / 2)
    right = tie["right"] + 0.6
    row.rails(-2.6, right)
    return {"row": row, "code": code["pad"], "plate_from": ground["drains"][0] - 0.16,
            "ramp_from": tie["sources"][-1] - 0.16, "ramp_y": y0 + RAIL / 2, "right": right}


def front_row(d, x0, y0):
    # The row is 8 um tall on the p side for the ramp's two p fingers. With
    # four fingers of 0.435 um the ramp nfet drew 20% less current at ss than
    # one of 1.74 um (narrow-width effect), and the extracted step there grew
    # to 11.5 ps; two of 0.87 um lose 7%.
    row = Row(d, x0, y0, 1.5, 8.0)
    buffer = row.inverter(0.42, 0.84, 1)
    launch = row.inverter(1.5, 3.0, 2)
    ramp = row.inverter(0.87, 8.0, 2)
    edge = row.inverter(1.25, 2.5, 4)
    edge_n = row.inverter(0.42, 0.84, 1)
    out = row.inverter(1.0, 2.0, 1)
    stages = [buffer, launch, ramp, edge, edge_n, out]
    for source, load in zip(stages, stages[1:]):
        row.bar(source["drains"][0] - 0.16, load["pad"] + 0.16)
    right = out["right"] + 1.4
    row.bar(out["drains"][0] - 0.16, right)
    row.rails(-2.6, right)
    ramp_x = (ramp["drains"][-1] + edge["pad"]) / 2
    return {"row": row, "in": buffer["pad"], "out": (right - 0.3, row.chain),
            "ramp": (ramp_x, row.chain), "right": right}


# Capacitor array

ISLAND_ROWS = {6: 4, 5: 2}


def unit(d, x, y):
    d.rect(CAPM, x, y, x + UNIT, y + UNIT)
    d.cuts(VIA3, x + 0.14, y + 0.14, x + UNIT - 0.14, y + UNIT - 0.14, 0.2, 0.2)
    d.rect(MET4, x, y, x + UNIT, y + UNIT)


def dummy(d, x, y):
    """A unit whose top plate is tied to its own bottom plate, along its lower edge."""
    d.rect(CAPM, x, y, x + UNIT, y + UNIT)
    d.cuts(VIA3, x + 0.14, y + 0.14, x + UNIT - 0.14, y + 0.34, 0.2, 0.2)
    d.rect(MET4, x + 0.07, y + 0.07, x + UNIT + 0.5, y + 0.41)
    d.via3(x + UNIT + 0.3, y + 0.24)


def band(d, x0, x1, y):
    """Top plates of one row joined over the column gaps."""
    d.rect(MET4, x0, y, x1, y + UNIT)


def islands(plates, first):
    """Switched rows of each bit, each island level with its own plate bar."""
    pitch = UNIT + ROW_GAP
    rows, taken = {}, -2
    for bit in sorted(plates, key=plates.get):
        count = ISLAND_ROWS.get(bit, 1)
        nearest = round((plates[bit] - 1.0 - first) / pitch) - (count - 1) // 2
        start = max(nearest, taken + 2)
        rows[bit] = list(range(start, start + count))
        taken = start + count - 1
    return rows


def assignment(rows):
    """Bit of every switched slot, rows from the bottom; None is a dummy."""
    grid = [[None] * COLUMNS for _ in range(max(max(r) for r in rows.values()) + 2)]
    for bit, numbers in rows.items():
        units = 2 ** bit // len(numbers)
        for r in numbers:
            for c in range(units):
                grid[r][c] = bit
    return grid


def array(d, x0, y0, islands_rows):
    pitch = UNIT + COLUMN_GAP
    grid = assignment(islands_rows)
    switched = len(grid)
    kinds = ["dummy", "fixed", "fixed"] + ["switched"] * switched + ["fixed", "fixed", "dummy"]
    gaps = [ROW_GAP, ROW_GAP, PLATE_GAP] + [ROW_GAP] * (switched - 1) + [PLATE_GAP, ROW_GAP, ROW_GAP]
    rows = [y0 - 3 * UNIT - 2 * ROW_GAP - PLATE_GAP]
    for gap in gaps:
        rows.append(rows[-1] + UNIT + gap)
    columns = [x0 + c * pitch for c in range(COLUMNS + 2)]
    left, right = columns[0], columns[-1] + UNIT
    spine = left - 1.8
    join = left - 3.0
    ramp_x = right + 1.5
    first, last = 3, 3 + switched - 1
    fixed = (1, 2, last + 1, last + 2)

    # Place dummies round the edge, in the spare rows and after the short rows
    for r, y in enumerate(rows):
        for c, x in enumerate(columns):
            edge = c in (0, COLUMNS + 1) or kinds[r] == "dummy"
            if edge or (kinds[r] == "switched" and grid[r - first][c - 1] is None):
                dummy(d, x, y)
            else:
                unit(d, x, y)

    # Take the fixed rows to ramp on the right, over the dummy column
    for r in fixed:
        band(d, columns[1], columns[COLUMNS] + UNIT, rows[r])
        d.rect(MET4, columns[COLUMNS] + UNIT, rows[r] + 0.75, ramp_x + 0.3, rows[r] + 1.25)
    d.rect(MET4, ramp_x - 0.3, rows[1] + 0.75, ramp_x + 0.3, rows[fixed[-1]] + 1.25)
    for r in range(first, last + 1):
        d.via3(ramp_x, rows[r] + 1.0)

    # Draw every switched row alike, out to the left over the dummy column to its join
    exits = {}
    for bit, numbers in islands_rows.items():
        count = 2 ** bit // len(numbers)
        for s in numbers:
            y = rows[first + s]
            band(d, columns[1], columns[count] + UNIT, y)
            d.rect(MET4, join - 0.3, y + 0.75, columns[1], y + 1.25)
            d.via3(join, y + 1.0)
            exits.setdefault(bit, []).append(y + 1.0)

    # Guard every gap with vss, so that plates of different bits never face each other
    for r in range(first, last + 2):
        t = rows[r] - ROW_GAP / 2 if r <= last else rows[last] + UNIT + ROW_GAP / 2
        d.rect(MET4, spine - 0.3, t - 0.2, right + 0.6, t + 0.2)
        d.via3(spine, t)

    # Lay the bottom plates, vss below and above and ramp across the switched rows
    low, high = rows[first], rows[last] + UNIT
    d.rect(MET3, spine - 0.3, rows[0] - 1.4, right + 0.6, rows[2] + UNIT + 0.14)
    d.rect(MET3, spine - 0.3, rows[last + 1] - 0.14, right + 0.6, rows[-1] + UNIT + 1.4)
    d.rect(MET3, spine - 0.3, rows[0], spine + 0.3, rows[-1] + UNIT)
    d.rect(MET3, left - 1.1, low - 0.14, ramp_x + 0.6, high + 0.14)

    return {"left": left, "right": ramp_x + 0.6, "bottom": rows[0] - 1.4, "top": rows[-1] + UNIT + 1.4,
            "exits": exits, "join": join, "ramp_low": low, "ramp_high": high, "spine": spine}


# Top cell

def build(library_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    d = Drawing(cell)

    # Stack the bank with the front end at the bottom and bit 6 in the middle
    code_widths = {6: 3.36, 5: 1.68, 4: 0.84, 3: 0.42, 2: 0.42, 1: 0.42, 0: 0.42}
    front = front_row(d, 0.0, 0.0)
    y = front["row"].height + 1.0

    # End the rows on one line, so that every plate bar stays short
    scratch = Drawing(gdstk.Cell("scratch"))
    widths = {bit: bit_row(scratch, 0.0, 0.0, bit, code_widths[bit])["right"] for bit in range(7)}
    bank_right = max([front["right"]] + list(widths.values()))
    bits = {}
    for bit in (0, 2, 4, 6, 5, 3, 1):
        bits[bit] = bit_row(d, bank_right - widths[bit], y, bit, code_widths[bit])
        y += bits[bit]["row"].height + 1.0
    bank_top = y - 1.0

    # Tie the rails to the supply spines
    vss_x, vdd_x = -1.0, -2.2
    for row in [front["row"]] + [bits[b]["row"] for b in range(7)]:
        d.cuts(VIA1, vss_x - 0.3, row.y0 + 0.1, vss_x + 0.3, row.y0 + RAIL - 0.1, 0.15, 0.17)
        d.cuts(VIA1, vdd_x - 0.3, row.rail_p + 0.1, vdd_x + 0.3, row.rail_p + RAIL - 0.1, 0.15, 0.17)

    # Place the capacitor rows level with their switches
    ramp_bus = bank_right + 1.0
    plates = {bit: info["row"].plate for bit, info in bits.items()}
    first = min(plates.values()) - 1.0 - (UNIT + ROW_GAP)
    placed = islands(plates, first)
    cap = array(d, ramp_bus + 4.6, first, placed)

    bottom = min(-1.8, cap["bottom"] - 1.0)
    top = max(bank_top + 1.2, cap["top"] + 1.0)
    d.rect(MET2, vss_x - 0.4, bottom - 0.4, vss_x + 0.4, bank_top)
    d.rect(MET2, vdd_x - 0.4, 0.0, vdd_x + 0.4, top - 1.0)

    ramp_points = [front["ramp"][1]]
    d.via2(*front["ramp"])
    d.rect(MET3, front["ramp"][0] - 0.25, front["ramp"][1] - 0.25, ramp_bus + 0.3, front["ramp"][1] + 0.25)
    for bit, info in bits.items():
        row = info["row"]
        d.rect(MET2, info["ramp_from"], info["ramp_y"] - 0.16, ramp_bus + 0.2, info["ramp_y"] + 0.16)
        d.via2(ramp_bus, info["ramp_y"])
        ramp_points.append(info["ramp_y"])
        d.rect(MET2, info["plate_from"], row.plate - 0.16, cap["join"] + 0.2, row.plate + 0.16)
        d.via2(cap["join"], row.plate)
        ys = [row.plate] + cap["exits"][bit]
        d.rect(MET3, cap["join"] - 0.3, min(ys) - 0.3, cap["join"] + 0.3, max(ys) + 0.3)

    # Run the ramp bus to the bottom plates between the plate bars
    taken_ys = [bits[b]["row"].plate for b in bits] + [bits[b]["ramp_y"] for b in bits]
    taken = 0
    y = cap["ramp_low"] + 0.4
    while y < cap["ramp_high"] - 0.4 and taken < 4:
        if all(abs(y - p) > 0.8 for p in taken_ys):
            d.rect(MET2, ramp_bus - 0.2, y - 0.16, cap["left"] - 0.6, y + 0.16)
            d.via2(ramp_bus, y)
            d.via2(cap["left"] - 0.9, y)
            ramp_points.append(y)
            taken += 1
            y += 3.0
        else:
            y += 0.2
    if taken == 0:
        raise SystemExit("no free track from the ramp bus to the bottom plates")
    d.rect(MET3, ramp_bus - 0.3, min(ramp_points) - 0.3, ramp_bus + 0.3, max(ramp_points) + 0.3)

    # Strap the vss plates to the spine, below the bank and over it
    strap = cap["left"] + 1.0, cap["left"] + 4.0
    low = cap["bottom"] + 0.5
    d.rect(MET2, vss_x - 0.4, bottom - 0.4, strap[1], bottom + 0.4)
    d.rect(MET2, strap[0], bottom - 0.4, strap[1], low + 0.3)
    d.cuts(VIA2, strap[0], low - 0.3, strap[1], low + 0.3, 0.2, 0.2, 0.1)
    high = cap["top"] - 0.5
    d.rect(MET4, vss_x - 0.5, top - 0.5, strap[1], top + 0.5)
    d.rect(MET4, strap[0], high - 0.3, strap[1], top + 0.5)
    d.cuts(VIA3, strap[0], high - 0.3, strap[1], high + 0.3, 0.2, 0.2, 0.1)
    d.rect(MET3, vss_x - 0.5, top - 0.5, vss_x + 0.5, top + 0.5)
    d.cuts(VIA3, vss_x - 0.5, top - 0.5, vss_x + 0.5, top + 0.5, 0.2, 0.2, 0.1)
    d.rect(MET2, vss_x - 0.4, bank_top - 1.0, vss_x + 0.4, top + 0.5)
    d.cuts(VIA2, vss_x - 0.4, top - 0.4, vss_x + 0.4, top + 0.4, 0.2, 0.2, 0.1)

    # Label the ports
    d.label(MET2, "vdd", vdd_x, 1.0)
    d.label(MET2, "vss", vss_x, 1.0)
    d.label(MET1, "in", front["in"], front["row"].chain)
    d.label(MET2, "out", *front["out"])
    for bit, info in bits.items():
        d.label(MET1, "code%d" % bit, info["code"], info["row"].chain)

    library_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(library_path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return {"width": x1 - x0, "height": y1 - y0, "rows": placed, "grid": assignment(placed)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / (CELL + ".gds"))
    args = parser.parse_args()
    info = build(args.out)
    width, height = info["width"], info["height"]
    print("wrote %s, %.2f x %.2f um, %.0f um2" % (args.out, width, height, width * height))
    return 0


if __name__ == "__main__":
    sys.exit(main())
