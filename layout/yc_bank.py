"""Switched capacitor bank layout"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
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
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
CAPM = (89, 44)
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

METALS = {"li": LI, "m1": MET1, "m2": MET2, "m3": MET3, "m4": MET4}
ORDER = ["li", "m1", "m2", "m3", "m4"]

# Cuts between metals: layer, size, space, enclosure below, enclosure above
CUTS = {
    "li": (MCON, 0.17, 0.19, 0.0, 0.06),
    "m1": (VIA1, 0.15, 0.17, 0.085, 0.085),
    "m2": (VIA2, 0.20, 0.20, 0.085, 0.065),
    "m3": (VIA3, 0.20, 0.20, 0.09, 0.065),
}

DEFAULT_OUTPUT = "build/gds/yc_bank.gds"
TOP = "yc_bank"

# Capacitor unit and bank arrangement
UNIT = 5.36
UNIT_PITCH = UNIT + 0.84
PLATE_MARGIN = 0.3
PLATE_INNER = 0.32
CAPM_INNER = 2.0
BAND_GAP = 1.2
BITS = {3: (2, 4, 40), 2: (2, 2, 20), 1: (2, 1, 10), 0: (1, 1, 5)}
ORDER_OF_BITS = (3, 2, 1, 0)

# Switch, bias resistor and inverter
SWITCH_W = 2.0
SWITCH_L = 0.15
SWITCH_SD = 0.33
BIAS_W = 0.35
BIAS_L = 10.0
RES_HEAD = 2.08
RES_INNER = 5.0

# Varactor, couplers and fixed capacitor
VARACTOR_W = 0.42
VARACTOR_L = 0.5
VARACTOR_SD = 0.29
VARACTOR_ROWS = 14
VARACTOR_FINGERS = 34
VARACTOR_INNER = 2.4
BAR_W = 0.33
BAR_SPACE = 0.16
PAIR_GAP = 0.51
STRAP_SPACE = 0.17
VCTL_LINE = (1.0, 1.8)
COUPLER = 39.3
GATE_RES_W = 1.41
GATE_RES_L = 3.0
FIXED = 16.86

# Off-level pass device and pull-down, beside the inverter
PASS_W = 1.0
PASS_X = 0.6
PULL_W = 0.42

# Trunks on met1 at the bank's centre, east of the switches
TRUNKS = {"vmid": 1.95, "vdd": 2.4, "b3": 2.85, "b2": 3.3, "b1": 3.75, "b0": 4.2, "vss": 4.65}
TRUNK_W = 0.3

# Off-level divider, two res_high_po rows below the bands, heads at the vmid trunk
LEVEL_W = 0.7
LEVEL_TOP_L = 25.7  # vmid at 0.44 of vdd, as in the schematic
LEVEL_BOTTOM_L = 20.0
LEVEL_ROWS = (-3.6, -5.8)
LEVEL_X = 1.5
LEVEL_VSS_Y = -7.0
LEVEL_VDD_Y = -2.75


def snap(value):
    # Round halves up with a little slack, so that an edge computed two ways lands on one grid point
    return math.floor(value / 0.005 + 0.5 + 1e-6) * 0.005


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centre the largest array of square cuts inside the box; at least one cut must fit."""
        columns = math.floor((x2 - x1 + space) / (size + space) + 1e-6)
        rows = math.floor((y2 - y1 + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no cut fits in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} on {layer}")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap((x1 + x2 - width) / 2)
        bottom = snap((y1 + y2 - height) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def label(self, level, text, x1, y1, x2, y2):
        self.box(METALS[level], x1, y1, x2, y2)
        self.box(PINS[level], x1, y1, x2, y2)
        index = self.layout.layer(*PINS[level])
        position = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.cell.shapes(index).insert(db.DText(text, position))


def stack(sheet, lower, upper, x1, y1, x2, y2):
    """Metal boxes from lower to upper over one rectangle, with cut arrays between them."""
    levels = ORDER[ORDER.index(lower):ORDER.index(upper) + 1]
    for level in levels:
        sheet.box(METALS[level], x1, y1, x2, y2)
    for level in levels[:-1]:
        layer, size, space, below, above = CUTS[level]
        margin = max(below, above)
        sheet.cuts(layer, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def mos(sheet, x0, y0, fingers, width, length, sd, implant, end_cap=0.13):
    """Fingers with vertical gates along x, one licon column in every source/drain strip.

    Returns the x centres of the strips, from the left, and the gate x ranges.
    """
    pitch = length + sd
    total = fingers * pitch + sd
    sheet.box(DIFF, x0, y0, x0 + total, y0 + width)
    sheet.box(implant, x0 - 0.125, y0 - 0.125, x0 + total + 0.125, y0 + width + 0.125)
    centres = []
    for i in range(fingers + 1):
        centre = x0 + i * pitch + sd / 2
        centres.append(centre)
        margin = 0.06 if width < 1.0 else 0.1
        sheet.cuts(LICON, centre - 0.085, y0 + margin, centre + 0.085, y0 + width - margin, 0.17, 0.17)
    gates = []
    for i in range(fingers):
        left = x0 + i * pitch + sd
        gates.append((left, left + length))
        sheet.box(POLY, left, y0 - end_cap, left + length, y0 + width + end_cap)
    return centres, gates


def poly_resistor(sheet, x0, yc, width, length, direction):
    """res_high_po along x from x0, heads of 2.08 um with one licon slot per 0.7 um of width.

    Returns the two head boxes (x1, x2) in drawing order.
    """
    sign = 1 if direction > 0 else -1
    total = 2 * RES_HEAD + length
    x1, x2 = sorted((x0, x0 + sign * total))
    y1, y2 = yc - width / 2, yc + width / 2
    sheet.box(POLY, x1, y1, x2, y2)
    sheet.box(POLYRES, x1 + RES_HEAD, y1, x2 - RES_HEAD, y2)
    sheet.box(PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    sheet.box(NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    rpm_half = max(width / 2 + 0.2, 0.635)
    sheet.box(RPM, x1 - 0.2, yc - rpm_half, x2 + 0.2, yc + rpm_half)

    # Slots of 0.19 x 2.0 um, as the kit's own cells draw them
    slots = max(1, math.floor(width / 0.7 + 1e-6))
    pitch = (width - 0.16 - 0.19) / max(slots - 1, 1)
    heads = []
    for head_x1, head_x2, inner in ((x1, x1 + RES_HEAD, x1 + RES_HEAD), (x2 - RES_HEAD, x2, x2 - RES_HEAD)):
        slot_x1 = inner - 2.0 if inner == head_x2 else inner
        for s in range(slots):
            bottom = y1 + 0.08 + s * pitch if slots > 1 else yc - 0.095
            sheet.box(LICON, slot_x1, bottom, slot_x1 + 2.0, bottom + 0.19)
        li_x1 = head_x1 if inner == head_x2 else head_x1 - 0.08
        li_x2 = head_x2 + 0.08 if inner == head_x2 else head_x2
        sheet.box(LI, li_x1, y1, li_x2, y2)
        heads.append((head_x1, head_x2))
    ordered = heads if sign > 0 else heads[::-1]
    return ordered


def head_metal(sheet, head, yc, width):
    """mcon row and met1 over a resistor head."""
    x1, x2 = head
    half = max(width / 2 - 0.05, 0.125)
    sheet.box(MET1, x1 + 0.03, yc - half, x2 - 0.03, yc + half)
    sheet.cuts(MCON, x1 + 0.09, yc - half + 0.03, x2 - 0.09, yc + half - 0.03, 0.17, 0.19)


def ptap(sheet, x1, y1, x2, y2):
    sheet.box(TAP, x1, y1, x2, y2)
    sheet.box(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    sheet.box(LI, x1, y1, x2, y2)


def ntap(sheet, x1, y1, x2, y2):
    sheet.box(TAP, x1, y1, x2, y2)
    sheet.box(NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    sheet.box(LI, x1, y1, x2, y2)


def switch_cell(layout, bit):
    """One bit's nfet_01v8_lvt switch, drawn with vertical gates and turned by its instance.

    Sources (even strips) rise to met2 at y 1.3 to 2.1 and drains at y -0.1 to 0.7, so that
    after the turn each side's strips reach its own bottom plate straight above them.
    """
    fingers = BITS[bit][2]
    cell = layout.create_cell(f"yc_bank_switch{bit}")
    sheet = Sheet(layout, cell)
    centres, gates = mos(sheet, 0.0, 0.0, fingers, SWITCH_W, SWITCH_L, SWITCH_SD, NSDM)
    total = centres[-1] + SWITCH_SD / 2
    sheet.box(LVTN, -0.18, -0.18, total + 0.18, SWITCH_W + 0.18)

    # Strap every strip on li
    for centre in centres:
        sheet.box(LI, centre - 0.085, 0.0, centre + 0.085, SWITCH_W)

    # Lift sources and drains to met2
    for i, centre in enumerate(centres):
        low, high = (1.3, 2.1) if i % 2 == 0 else (-0.1, 0.7)
        stack(sheet, "m1", "m2", centre - 0.185, low, centre + 0.185, high)
        sheet.cuts(MCON, centre - 0.085, low + 0.06, centre + 0.085, high - 0.06, 0.17, 0.19)
        layer, size, space, below, above = CUTS["m2"]
        sheet.cuts(layer, centre - 0.1, low + 0.085, centre + 0.1, high - 0.085, size, space)

    # Tie the gates to a bar below the strips
    bar_y1, bar_y2 = -0.58, -0.25
    for left, right in gates:
        sheet.box(POLY, left, bar_y2, right, 0.0)
    sheet.box(POLY, -0.8, bar_y1, total, bar_y2)
    sheet.cuts(LICON, 0.0, bar_y1 + 0.08, total - 0.1, bar_y2 - 0.08, 0.17, 0.17)
    sheet.box(NPC, -0.82, bar_y1 - 0.02, total + 0.02, bar_y2 + 0.02)
    sheet.box(LI, -0.8, bar_y1 + 0.08, total - 0.02, bar_y2 - 0.08)

    # Gate tap beyond the first strip
    sheet.box(LI, -0.8, bar_y1, -0.3, bar_y2)
    stack(sheet, "li", "m2", -0.8, bar_y1 - 0.05, -0.3, bar_y2 + 0.05)

    # Body tap along the source side
    ptap(sheet, 0.0, 2.4, total, 2.81)
    return cell, total


def inverter(sheet, x0, yc, trunks):
    """Minimum inverter with a horizontal gate: nfet to the west, pfet to the east.

    x0 is the nfet's west edge and yc the gate centre line.  Returns the output's met1 box,
    the gate pad's x range and the nfet's ptap.
    """
    n_x1, n_x2 = x0, x0 + 0.42
    p_x1, p_x2 = n_x2 + 0.8, n_x2 + 0.8 + 0.84
    y1, y2 = yc - 0.405, yc + 0.405

    # Diffusion, implants and wells
    sheet.box(DIFF, n_x1, y1, n_x2, y2)
    sheet.box(NSDM, n_x1 - 0.125, y1 - 0.125, n_x2 + 0.125, y2 + 0.125)
    sheet.box(DIFF, p_x1, y1, p_x2, y2)
    sheet.box(PSDM, p_x1 - 0.125, y1 - 0.125, p_x2 + 0.125, y2 + 0.125)
    tap_x1, tap_x2 = p_x2 + 0.27, p_x2 + 0.27 + 0.41
    ntap(sheet, tap_x1, y1, tap_x2, y2)
    sheet.box(NWELL, p_x1 - 0.18, y1 - 0.18, tap_x2 + 0.18, y2 + 0.18)

    # Gate with its contact west of the nfet
    sheet.box(POLY, n_x1 - 0.6, yc - 0.075, p_x2 + 0.13, yc + 0.075)
    pad_x1, pad_x2 = n_x1 - 0.6, n_x1 - 0.27
    sheet.box(POLY, pad_x1, yc - 0.165, pad_x2, yc + 0.165)
    sheet.box(LICON, pad_x1 + 0.08, yc - 0.085, pad_x2 - 0.08, yc + 0.085)
    sheet.box(NPC, pad_x1 - 0.1, yc - 0.265, pad_x2 + 0.1, yc + 0.265)
    sheet.box(LI, pad_x1, yc - 0.085, pad_x2, yc + 0.085)

    # Source and drain contacts
    strips = {}
    for name, (x1, x2) in (("n", (n_x1, n_x2)), ("p", (p_x1, p_x2))):
        for side, (s1, s2) in (("source", (y1, yc - 0.075)), ("drain", (yc + 0.075, y2))):
            middle = (s1 + s2) / 2
            sheet.cuts(LICON, x1 + 0.06, middle - 0.085, x2 - 0.06, middle + 0.085, 0.17, 0.17)
            sheet.box(LI, x1, middle - 0.085, x2, middle + 0.085)
            strips[name, side] = (x1, x2, middle)

    # Tie the nfet source to a ptap below it
    x1, x2, middle = strips["n", "source"]
    ptap_box = (x1 - 0.1, y1 - 0.68, x2 + 0.1, y1 - 0.27)
    ptap(sheet, *ptap_box)
    sheet.box(LI, x1, y1 - 0.68, x2, middle + 0.085)

    # Tie the pfet source to the ntap and take it down to a met2 hop over the vmid trunk
    x1, x2, middle = strips["p", "source"]
    sheet.box(LI, x1, middle - 0.085, tap_x2, middle + 0.085)
    sheet.box(LI, tap_x1, y1, tap_x2, y2)
    sheet.cuts(MCON, x1 + 0.06, middle - 0.085, x2 - 0.06, middle + 0.085, 0.17, 0.19)
    hop_y1, hop_y2 = yc - 1.5, yc - 1.24
    sheet.box(MET1, x1, hop_y1, x2, middle + 0.145)
    sheet.box(MET2, x1, hop_y1, trunks["vdd"] + 0.2, hop_y2)
    sheet.cuts(VIA1, x1 + 0.085, hop_y1 + 0.055, x2 - 0.085, hop_y2 - 0.055, 0.15, 0.17)
    vdd = trunks["vdd"]
    sheet.cuts(VIA1, vdd - 0.075, hop_y1 + 0.055, vdd + 0.075, hop_y2 - 0.055, 0.15, 0.17)

    # Join both drains on met1
    nx1, nx2, middle = strips["n", "drain"]
    px1, px2, _ = strips["p", "drain"]
    sheet.cuts(MCON, nx1 + 0.06, middle - 0.085, nx2 - 0.06, middle + 0.085, 0.17, 0.19)
    sheet.cuts(MCON, px1 + 0.06, middle - 0.085, px2 - 0.06, middle + 0.085, 0.17, 0.19)
    sheet.box(MET1, nx1 - 0.06, middle - 0.145, px2 + 0.06, middle + 0.145)
    return (nx1 - 0.06, middle - 0.145, px2 + 0.06, middle + 0.145), (pad_x1, pad_x2), ptap_box


def off_switches(sheet, pad, drain, yr, off):
    """Pull-down west of the inverter's gate pad and lvt pass device east of its well.

    pad is the inverter's gate pad (x1, x2), drain its joined drains' met1 box and off the off
    node's met2 rows. Returns the pull-down's ptap.
    """
    off_y1, off_y2 = off

    # Pull-down on the inverter's own gate
    x1, x2 = pad[0] - 0.25 - PULL_W, pad[0] - 0.25
    y1, y2 = yr - 0.405, yr + 0.405
    sheet.box(DIFF, x1, y1, x2, y2)
    sheet.box(NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.box(POLY, x1 - 0.13, yr - 0.075, pad[0], yr + 0.075)
    source, top = device_contacts(sheet, x1, x2, yr)
    ptap_box = (x1 - 0.1, y1 - 0.68, x2 + 0.1, y1 - 0.27)
    ptap(sheet, *ptap_box)
    sheet.box(LI, x1, y1 - 0.68, x2, source + 0.085)
    sheet.cuts(MCON, x1 + 0.06, top - 0.085, x2 - 0.06, top + 0.085, 0.17, 0.19)
    sheet.box(MET1, x1, top - 0.145, x2, off_y2)
    sheet.cuts(VIA1, x1 + 0.085, off_y1, x2 - 0.085, off_y2, 0.15, 0.17)

    # Pass device from vmid, its gate on the inverter's output
    x1, x2 = PASS_X, PASS_X + PASS_W
    sheet.box(DIFF, x1, y1, x2, y2)
    sheet.box(NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.box(LVTN, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    pad_x1, pad_x2 = x1 - 0.6, x1 - 0.27
    sheet.box(POLY, pad_x1, yr - 0.075, x2 + 0.13, yr + 0.075)
    sheet.box(POLY, pad_x1, yr - 0.165, pad_x2, yr + 0.165)
    sheet.box(LICON, pad_x1 + 0.08, yr - 0.085, pad_x2 - 0.08, yr + 0.085)
    sheet.box(NPC, pad_x1 - 0.1, yr - 0.265, pad_x2 + 0.1, yr + 0.265)
    sheet.box(LI, pad_x1, yr - 0.085, pad_x2, yr + 0.085)
    stack(sheet, "li", "m1", pad_x1 - 0.03, yr - 0.145, pad_x2 + 0.03, yr + 0.145)
    sheet.box(MET1, drain[2], drain[1], pad_x2 + 0.03, drain[3])
    source, top = device_contacts(sheet, x1, x2, yr)
    sheet.cuts(MCON, x1 + 0.06, source - 0.085, x2 - 0.06, source + 0.085, 0.17, 0.19)
    sheet.box(MET1, x1, source - 0.145, TRUNKS["vmid"] + TRUNK_W / 2, source + 0.145)
    sheet.cuts(MCON, x1 + 0.06, top - 0.085, x2 - 0.06, top + 0.085, 0.17, 0.19)
    sheet.box(MET1, x1, top - 0.145, x2, top + 0.145)
    sheet.box(MET1, x2 - 0.5, top - 0.145, x2, off_y2)
    sheet.cuts(VIA1, x2 - 0.5 + 0.085, off_y1, x2 - 0.085, off_y2, 0.15, 0.17)
    return ptap_box


def device_contacts(sheet, x1, x2, yc):
    """licon rows and li strips of a single nfet with its gate along x at yc; returns the source and drain y."""
    rows = []
    for s1, s2 in ((yc - 0.405, yc - 0.075), (yc + 0.075, yc + 0.405)):
        middle = (s1 + s2) / 2
        sheet.cuts(LICON, x1 + 0.08, middle - 0.085, x2 - 0.08, middle + 0.085, 0.17, 0.17)
        sheet.box(LI, x1, middle - 0.085, x2, middle + 0.085)
        rows.append(middle)
    return rows


def level_divider(sheet):
    """vdd to vmid on the upper row and vmid to vss on the lower, both drawn west from LEVEL_X.

    Returns the lowest y of the metal, where the vss return runs east to its trunk.
    """
    upper, lower = LEVEL_ROWS
    vmid = TRUNKS["vmid"]
    half = 0.125
    far_heads = []
    for yc, length in ((upper, LEVEL_TOP_L), (lower, LEVEL_BOTTOM_L)):
        near, far = poly_resistor(sheet, LEVEL_X, yc, LEVEL_W, length, -1)
        for head in (near, far):
            head_metal(sheet, head, yc, LEVEL_W)
        sheet.box(MET1, near[1] - 0.5, yc - half, vmid + TRUNK_W / 2, yc + half)
        far_heads.append((far, yc))

    # Label vdd on the upper far head and carry it to its trunk on met2
    (x1, x2), yc = far_heads[0]
    sheet.label("m1", "vdd", x1 + 0.03, yc - half, x2 - 0.03, yc + half)
    vdd_y1, vdd_y2 = LEVEL_VDD_Y - 0.13, LEVEL_VDD_Y + 0.13
    vdd = TRUNKS["vdd"]
    sheet.box(MET1, x1 + 0.03, yc, x1 + 0.6, vdd_y2)
    sheet.box(MET2, x1 + 0.03, vdd_y1, vdd + 0.2, vdd_y2)
    sheet.cuts(VIA1, x1 + 0.115, vdd_y1 + 0.055, x1 + 0.515, vdd_y2 - 0.055, 0.15, 0.17)
    sheet.cuts(VIA1, vdd - 0.075, vdd_y1 + 0.055, vdd + 0.075, vdd_y2 - 0.055, 0.15, 0.17)

    # Return the lower far head to vss below the rows
    (x1, x2), yc = far_heads[1]
    vss_y1, vss_y2 = LEVEL_VSS_Y - 0.15, LEVEL_VSS_Y + 0.15
    sheet.box(MET1, x1 + 0.03, vss_y1, x1 + 0.6, yc + half)
    sheet.box(MET1, x1 + 0.03, vss_y1, TRUNKS["vss"] + TRUNK_W / 2, vss_y2)
    return vss_y1


def unit_plates(sheet, x_inner, y0, columns, rows, side):
    """Capacitor units with their top-plate via3 arrays; returns the capm boxes."""
    extents = []
    for column in range(columns):
        for row in range(rows):
            near = x_inner + column * UNIT_PITCH
            x1, x2 = (near, near + UNIT) if side > 0 else (-near - UNIT, -near)
            y1 = y0 + row * UNIT_PITCH
            sheet.box(CAPM, x1, y1, x2, y1 + UNIT)
            sheet.cuts(VIA3, x1 + 0.3, y1 + 0.3, x2 - 0.3, y1 + UNIT - 0.3, 0.2, 0.2)
            extents.append((x1, y1, x2, y1 + UNIT))
    return extents


def bit_band(layout, sheet, top, bit, yb, planes):
    """One bit: resistor row at the bottom, switch at the centre, units on both sides."""
    columns, rows, fingers = BITS[bit]
    yr = yb + 1.0

    # Bias resistors, inner heads on sw_p/sw_n and outer heads on the off node
    outer_heads = []
    for side in (-1, 1):
        heads = poly_resistor(sheet, side * RES_INNER, yr, BIAS_W, BIAS_L, side)
        inner, outer = heads
        for head in heads:
            head_metal(sheet, head, yr, BIAS_W)
        x1, x2 = inner
        stack(sheet, "m1", "m3", x1 + 0.03, yr - 0.185, x2 - 0.03, yr + 0.185)
        outer_heads.append(outer)

    # Off node on met2 from one outer head to the other
    off_y1, off_y2 = yr + 0.45, yr + 0.75
    west = outer_heads[0][0] + 0.03
    east = outer_heads[1][1] - 0.03
    sheet.box(MET2, west, off_y1, east, off_y2)
    for head in outer_heads:
        x1, x2 = head
        sheet.box(MET1, x1 + 0.03, yr - 0.125, x1 + 0.6, off_y2)
        sheet.cuts(VIA1, x1 + 0.03 + 0.085, off_y1, x1 + 0.6 - 0.085, off_y2, 0.15, 0.17)

    # Inverter between the inner heads, west of the trunks, with the off switches beside it
    drain, pad, ptap_box = inverter(sheet, -3.0, yr, TRUNKS)
    pull_tap = off_switches(sheet, pad, drain, yr, (off_y1, off_y2))

    # Both nfet sources to the vss trunk on met2
    vss = TRUNKS["vss"]
    for x1, y1, x2, y2 in (ptap_box, pull_tap):
        stack(sheet, "li", "m1", x1, y1, x2, y2)
        sheet.cuts(VIA1, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)
    sheet.box(MET2, pull_tap[0], yr - 1.05, vss + TRUNK_W / 2, yr - 0.7)
    sheet.cuts(VIA1, vss - 0.075, yr - 0.95, vss + 0.075, yr - 0.8, 0.15, 0.17)

    # Inverter gate to its trunk on met2, below the off node
    pad_x1, pad_x2 = pad
    trunk = TRUNKS[f"b{bit}"]
    stack(sheet, "li", "m1", pad_x1 - 0.03, yr - 0.145, pad_x2 + 0.03, yr + 0.145)
    sheet.box(MET2, pad_x1 - 0.03, yr - 0.16, trunk + TRUNK_W / 2, yr + 0.16)
    sheet.cuts(VIA1, pad_x1 + 0.055, yr - 0.075, pad_x2 - 0.055, yr + 0.075, 0.15, 0.17)
    sheet.cuts(VIA1, trunk - 0.075, yr - 0.075, trunk + 0.075, yr + 0.075, 0.15, 0.17)

    # Switch, turned so that its sources face sw_p on the west
    cell, length = switch_cell(layout, bit)
    ty = yr + 1.8
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(1.0, ty))))
    tap_y1, tap_y2 = ty - 0.8, ty - 0.3
    sheet.box(MET2, 1.05, tap_y1, trunk + TRUNK_W / 2, tap_y2)
    sheet.cuts(VIA1, trunk - 0.075, tap_y1 + 0.085, trunk + 0.075, tap_y2 - 0.085, 0.15, 0.17)

    # Units and plates
    y_units = yr + 1.0
    band_top = max(y_units + rows * UNIT_PITCH - 0.84 + PLATE_MARGIN, ty + length + 0.3)
    for side, name in ((-1, "tank_p"), (1, "tank_n")):
        extents = unit_plates(sheet, CAPM_INNER, y_units, columns, rows, side)
        far = CAPM_INNER + (columns - 1) * UNIT_PITCH + UNIT + PLATE_MARGIN
        far = max(far, RES_INNER + RES_HEAD + 0.3)
        sheet.box(MET3, side * PLATE_INNER, yb, side * far, band_top)
        planes[name].extend(extents)
    return band_top


def varactor_rows(sheet, side, y0):
    """Varactor rows of one side from y0 up, in pairs that share one gate bar.

    Returns the gate bars' bottom edges, the inner end's x, the outer tap column (x1, x2) and the top of the diffusion.
    """
    row_length = VARACTOR_FINGERS * (VARACTOR_L + VARACTOR_SD) + VARACTOR_SD
    x1 = VARACTOR_INNER if side > 0 else -VARACTOR_INNER - row_length
    x2 = x1 + row_length
    pair_height = 2 * VARACTOR_W + 2 * BAR_SPACE + BAR_W
    strap_low, strap_high = STRAP_SPACE, STRAP_SPACE + 0.17

    # Rows and gate bars
    bars = []
    straps = [y0 - strap_high]
    for pair in range(VARACTOR_ROWS // 2):
        y_a = y0 + pair * (pair_height + PAIR_GAP)
        y_bar = y_a + VARACTOR_W + BAR_SPACE
        y_b = y_bar + BAR_W + BAR_SPACE
        bars.append(y_bar)
        straps.append(y_b + VARACTOR_W + strap_low)
        for row_y, toward_bar in ((y_a, 1), (y_b, -1)):
            centres, gates = mos(sheet, x1, row_y, VARACTOR_FINGERS, VARACTOR_W, VARACTOR_L, VARACTOR_SD, PSDM)
            for left, right in gates:
                if toward_bar > 0:
                    sheet.box(POLY, left, row_y + VARACTOR_W, right, y_bar)
                else:
                    sheet.box(POLY, left, y_bar + BAR_W, right, row_y)
            for centre in centres:
                if toward_bar > 0:
                    sheet.box(LI, centre - 0.085, row_y - strap_high, centre + 0.085, row_y + 0.38)
                else:
                    sheet.box(LI, centre - 0.085, row_y + 0.04, centre + 0.085, row_y + VARACTOR_W + strap_high)
        sheet.box(POLY, x1, y_bar, x2, y_bar + BAR_W)
        sheet.cuts(LICON, x1 + 0.1, y_bar + 0.08, x2 - 0.1, y_bar + 0.25, 0.17, 0.17)
        sheet.box(NPC, x1, y_bar - 0.02, x2, y_bar + 0.35)
        sheet.box(LI, x1, y_bar + 0.08, x2, y_bar + 0.25)
        sheet.box(MET1, x1, y_bar + 0.02, x2, y_bar + 0.31)
        sheet.cuts(MCON, x1 + 0.1, y_bar + 0.08, x2 - 0.1, y_bar + 0.25, 0.17, 0.19)
    top = straps[-1] - strap_low
    sheet.box(PSDM, x1 - 0.125, y0 - 0.125, x2 + 0.125, top + 0.125)

    # Tap columns at both ends, joined to every row by an li strap between the pairs
    columns = [(x1 - 0.68, x1 - 0.27), (x2 + 0.27, x2 + 0.68)]
    for tap_x1, tap_x2 in columns:
        ntap(sheet, tap_x1, y0, tap_x2, top)
        sheet.box(LI, tap_x1, y0 - strap_high, tap_x2, top + strap_high)
    for y_strap in straps:
        sheet.box(LI, columns[0][0], y_strap, columns[1][1], y_strap + 0.17)
    sheet.box(NWELL, columns[0][0] - 0.18, y0 - 0.18, columns[1][1] + 0.18, top + 0.18)

    # Lift the outer column to met1; the gate bars cross the inner one
    tap_x1, tap_x2 = columns[1] if side > 0 else columns[0]
    sheet.box(MET1, tap_x1, y0 - strap_high, tap_x2, top + strap_high)
    sheet.cuts(MCON, tap_x1 + 0.06, y0 - strap_high + 0.06, tap_x2 - 0.06, top + strap_high - 0.06, 0.17, 0.19)
    inner = x1 if side > 0 else x2
    return bars, inner, (tap_x1, tap_x2), top


def varactor_side(sheet, side, yv, plate_top):
    """Gate resistor, varactor rows and their strap down to the coupler plate of one side.

    yv is the section's bottom and plate_top the coupler plate's top. Returns the vctl rail
    (x1, x2), the top of the diffusion and the gate resistor's ground tap.
    """
    res_y = yv + 1.0
    bars, inner, (tap_x1, tap_x2), top = varactor_rows(sheet, side, yv + 3.1)

    # Gate bars to var_p/var_n on met2 at the inner end, down to the coupler plate
    strap_x1, strap_x2 = (inner + 0.9, inner + 1.9) if side < 0 else (inner - 1.9, inner - 0.9)
    sheet.box(MET2, strap_x1, plate_top - 2.6, strap_x2, bars[-1] + BAR_W)
    for y_bar in bars:
        sheet.box(MET1, min(strap_x1, inner), y_bar + 0.02, max(strap_x2, inner), y_bar + 0.31)
        sheet.cuts(VIA1, strap_x1 + 0.085, y_bar + 0.02 + 0.07, strap_x2 - 0.085, y_bar + 0.31 - 0.07, 0.15, 0.17)
    sheet.cuts(VIA2, strap_x1 + 0.085, plate_top - 2.5, strap_x2 - 0.085, plate_top - 0.4, 0.2, 0.2)

    # vctl rail from the outer column's top to the shared line
    rail_x1, rail_x2 = (tap_x1, tap_x2 + 0.4) if side > 0 else (tap_x1 - 0.4, tap_x2)
    sheet.box(MET2, rail_x1, top - 0.6, rail_x2, top + VCTL_LINE[1])
    sheet.cuts(VIA1, tap_x1 + 0.055, top - 0.55, tap_x2 - 0.055, top + 0.25, 0.15, 0.17)

    # Gate resistor to vss, beside the strap
    res_x0 = strap_x1 if side < 0 else strap_x2
    heads = poly_resistor(sheet, res_x0, res_y, GATE_RES_W, GATE_RES_L, -1 if side < 0 else 1)
    for head in heads:
        head_metal(sheet, head, res_y, GATE_RES_W)
    near, far = heads
    x1, x2 = near
    sheet.box(MET1, min(x1, strap_x1), res_y - 0.6, max(x2, strap_x2), res_y + 0.6)
    sheet.cuts(VIA1, strap_x1 + 0.085, res_y - 0.5, strap_x2 - 0.085, res_y + 0.5, 0.15, 0.17)
    x1, x2 = far
    tap_x1, tap_x2 = (x1 - 1.2, x1 - 0.7) if side < 0 else (x2 + 0.7, x2 + 1.2)
    ptap(sheet, tap_x1, res_y - 0.7, tap_x2, res_y + 0.7)
    sheet.box(LI, min(tap_x1, x1), res_y - 0.7, max(tap_x2, x2), res_y + 0.7)
    ground_tap = (tap_x1, res_y - 0.7, tap_x2, res_y + 0.7)
    return (rail_x1, rail_x2), top, ground_tap


def coupler(sheet, side, y):
    """Coupler of one side from y up; returns its capm box and the plate's top."""
    cap_x1 = side * CAPM_INNER
    cap_x2 = side * (CAPM_INNER + COUPLER)
    cap_y1 = y + PLATE_MARGIN
    sheet.box(CAPM, cap_x1, cap_y1, cap_x2, cap_y1 + COUPLER)
    sheet.cuts(VIA3, min(cap_x1, cap_x2) + 0.3, cap_y1 + 0.3, max(cap_x1, cap_x2) - 0.3, cap_y1 + COUPLER - 0.3, 0.2, 0.2)
    plate_top = cap_y1 + COUPLER + PLATE_MARGIN
    sheet.box(MET3, side * PLATE_INNER, y, cap_x2 + side * PLATE_MARGIN, plate_top)
    return (min(cap_x1, cap_x2), cap_y1, max(cap_x1, cap_x2), cap_y1 + COUPLER), plate_top


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    sheet = Sheet(layout, top)
    planes = {"tank_p": [], "tank_n": []}

    # Bit bands, least significant at the top
    y = 0.0
    band_bottom = y
    for bit in ORDER_OF_BITS:
        columns, rows, fingers = BITS[bit]
        units = columns * rows
        print(f"bit {bit}: {units} unit{'s' if units > 1 else ''} a side, switch of {fingers} fingers")
        y = bit_band(layout, sheet, top, bit, y, planes) + BAND_GAP
    bits_top = y - BAND_GAP

    # Off-level divider below the bands
    print(f"off level: {LEVEL_TOP_L:g} um over {LEVEL_BOTTOM_L:g} um of res_high_po")
    divider_bottom = level_divider(sheet)

    # Trunks from the bottom edge through every band; vmid and vss reach down to the divider
    trunk_bottom = band_bottom - 2.0
    for name, x in TRUNKS.items():
        end = bits_top + 0.6 if name == "vss" else bits_top
        start = {"vmid": LEVEL_ROWS[1] - 0.125, "vdd": LEVEL_VDD_Y - 0.3, "vss": divider_bottom}.get(name, trunk_bottom)
        sheet.box(MET1, x - TRUNK_W / 2, start, x + TRUNK_W / 2, end)
        if name not in ("vmid", "vdd"):
            sheet.label("m1", name, x - TRUNK_W / 2, trunk_bottom, x + TRUNK_W / 2, trunk_bottom + 0.6)
    inner = CAPM_INNER - 0.1
    bits_far = max(abs(x) for box in planes["tank_p"] for x in (box[0], box[2])) + 0.3

    # Fixed capacitor across the tank, its bottom plate reaching tank_n on the east
    print(f"fixed capacitor: {FIXED:g} um")
    fixed_x1, fixed_y1 = -FIXED / 2, y + PLATE_MARGIN
    fixed_x2, fixed_y2 = FIXED / 2, fixed_y1 + FIXED
    sheet.box(CAPM, fixed_x1, fixed_y1, fixed_x2, fixed_y2)
    sheet.cuts(VIA3, fixed_x1 + 0.3, fixed_y1 + 0.3, fixed_x2 - 0.3, fixed_y2 - 0.3, 0.2, 0.2)
    sheet.box(MET3, fixed_x1 - PLATE_MARGIN, y, fixed_x2 + 3.0, fixed_y2 + PLATE_MARGIN)
    sheet.cuts(VIA3, fixed_x2 + 1.2, y + 0.3, fixed_x2 + 2.7, fixed_y2, 0.2, 0.2)
    fixed_top = fixed_y2 + PLATE_MARGIN
    y = fixed_top + BAND_GAP

    # Couplers, with the varactor above them rather than under their plates
    # Keep the gate plates and the tank planes off the varactor's wells, because every fF between
    # the gates and vctl loads the control node in full and narrows the varactor's span.
    print(f"couplers: {COUPLER:g} um")
    plate_top = y
    for side, name in ((-1, "tank_p"), (1, "tank_n")):
        box, plate_top = coupler(sheet, side, y)
        planes[name].append(box)
    coupler_far = max(abs(x) for box in planes["tank_p"] for x in (box[0], box[2])) + 0.3
    coupler_bottom = y
    y = plate_top + BAND_GAP

    # Varactor section above the couplers, no tank metal over it
    print(f"varactor: {VARACTOR_ROWS} rows of {VARACTOR_FINGERS} fingers a side")
    rails = []
    ground_taps = []
    rows_top = y
    for side in (-1, 1):
        rail, rows_top, ground_tap = varactor_side(sheet, side, y, plate_top)
        rails.append(rail)
        ground_taps.append(ground_tap)

    # Gate resistors' ground taps to the vss trunk, through a riser between the couplers
    ground_y1, ground_y2 = y - 0.5, y - 0.2
    vss = TRUNKS["vss"]
    sheet.box(MET1, -TRUNK_W / 2, bits_top + 0.3, vss + TRUNK_W / 2, bits_top + 0.6)
    sheet.box(MET1, -TRUNK_W / 2, bits_top + 0.3, TRUNK_W / 2, ground_y2)
    sheet.box(MET1, ground_taps[0][0], ground_y1, ground_taps[1][2], ground_y2)
    for x1, y1, x2, y2 in ground_taps:
        stack(sheet, "li", "m1", x1, y1, x2, y2)
        sheet.box(MET1, x1, ground_y1, x2, y2)

    # Shared vctl line above the rows
    line_y1, line_y2 = rows_top + VCTL_LINE[0], rows_top + VCTL_LINE[1]
    sheet.box(MET2, rails[0][0], line_y1, rails[1][1], line_y2)
    sheet.label("m2", "vctl", -0.4, line_y1, 0.4, line_y2)

    # Tank planes on met4, over the capacitors only
    for side in (-1, 1):
        sheet.box(MET4, side * inner, band_bottom, side * bits_far, bits_top)
    sheet.box(MET4, -bits_far, bits_top, -inner, fixed_top)
    sheet.box(MET4, -bits_far, fixed_y1 - PLATE_MARGIN, fixed_x2 + 0.3, fixed_top)
    sheet.box(MET4, fixed_x2 + 1.0, bits_top, bits_far, coupler_bottom + 1.0)
    sheet.box(MET4, -coupler_far, fixed_top - 0.1, -inner, plate_top)
    sheet.box(MET4, inner, fixed_top + 0.4, coupler_far, plate_top)
    sheet.label("m4", "tank_p", -bits_far, band_bottom, -bits_far + 2.0, band_bottom + 2.0)
    sheet.label("m4", "tank_n", bits_far - 2.0, band_bottom, bits_far, band_bottom + 2.0)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=DEFAULT_OUTPUT)
    arguments = parser.parse_args(argv)
    path = Path(arguments.output)
    if path.suffix != ".gds":
        print(f"{path}: the output must be a .gds file", file=sys.stderr)
        return 1
    print(f"drawing {TOP} into {path}")
    try:
        layout = build(path)
    except OSError as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    top = layout.cell(TOP)
    box = top.dbbox()
    print(f"{TOP}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
