"""Draw the Tomkeep read column on IHP SG13G2 under ordinary logic rules.

Usage: python3 layout/tk_column.py [build/gds/tk_column.gds]
"""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT, BOUNDARY = (63, 0), (189, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# RULES (um)
CONTACT = 0.16
VIA = 0.19


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """A cell with helpers for the few shapes that a hand layout repeats."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y, wide_x=True):
        """Cont with its Metal1 cover; the end cap lies along x unless wide_x is false."""
        self.square(CONT, x, y, CONTACT)
        ex, ey = (0.05, 0.0) if wide_x else (0.0, 0.05)
        self.box(METAL1, x - 0.08 - ex, y - 0.08 - ey, x + 0.08 + ex, y + 0.08 + ey)

    def poly_contact(self, x, y, wide_x=True):
        self.square(GATPOLY, x, y, CONTACT + 0.14)
        self.contact(x, y, wide_x)

    def via1(self, x, y, wide_x=True, metal2=True):
        self.square(VIA1, x, y, VIA)
        ex, ey = (0.05, 0.01) if wide_x else (0.01, 0.05)
        self.box(METAL1, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey)
        if metal2:
            ex, ey = (0.05, 0.005) if wide_x else (0.005, 0.05)
            self.box(METAL2, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey)

    def via2(self, x, y, wide_x=True, metal3_wide_x=None):
        self.square(VIA2, x, y, VIA)
        for layer, wide in ((METAL2, wide_x), (METAL3, wide_x if metal3_wide_x is None else metal3_wide_x)):
            ex, ey = (0.05, 0.005) if wide else (0.005, 0.05)
            self.box(layer, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey)

    def stack(self, x, y):
        """Via1 and Via2 on one spot, Metal1 to Metal3."""
        self.via1(x, y, wide_x=False)
        self.via2(x, y, wide_x=False)
        self.box(METAL2, x - 0.10, y - 0.36, x + 0.10, y + 0.36)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def name(self, text, x, y):
        """A net name on TEXT, which no extractor takes for a port."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[0], texttype=TEXT[1]))


# BITCELL
# Boundary A (y = 0) carries VSS, the substrate tie and RWL; boundary B
# (y = CELL_HEIGHT) carries VDD and the NWell, both shared with the mirrored
# neighbour. Bitlines and the column's edge supplies run upright on Metal3.
CELL_LEFT, CELL_RIGHT, CELL_HEIGHT = -0.6, 3.6, 3.13
TRACK = {"VSS": (-0.54, -0.10), "WBL": (0.14, 0.34), "RBL": (2.12, 2.32),
         "WBLB": (2.64, 2.84), "VDD": (3.08, 3.52)}
RAIL = 0.12  # half width of the Metal2 supply rails on the boundaries
RWL_Y, WWL_Y = 0.43, 2.00


def bitcell(library):
    draw = Drawing(library, "tk_bitcell")
    top = CELL_HEIGHT
    read_low, read_high = 0.72, 1.02
    main_low = 1.38        # 0.36 above the read stack, so that the Q column can narrow to RD's length
    row = main_low + 0.15
    pull_high = 2.86
    pull_low = pull_high - 0.30
    pull_row = pull_high - 0.15
    cross_low, cross_high = main_low + 0.62, main_low + 0.96

    # SUBSTRATE TIE ON BOUNDARY A
    draw.box(ACTIV, 0.15, -0.21, 0.45, 0.21)
    draw.box(PSD, 0.05, -0.26, 0.55, 0.26)
    draw.square(CONT, 0.30, 0.0, CONTACT)
    draw.via1(0.30, 0.0, wide_x=False, metal2=False)
    draw.box(METAL1, 0.195, -0.22, 0.405, 0.22)

    # READ STACK: VSS | RD (Q) | RS | RA (RWL) | RBL
    draw.box(ACTIV, 1.38, read_low, 2.58, read_high)
    draw.square(CONT, 1.53, 0.87, CONTACT)
    draw.square(CONT, 2.43, 0.87, CONTACT)
    draw.box(GATPOLY, 2.08, RWL_Y, 2.21, read_high + 0.18)          # RA
    draw.poly_contact(2.26, RWL_Y, wide_x=False)
    draw.via1(2.26, RWL_Y)
    draw.box(METAL1, 2.09, RWL_Y - 0.14, 2.43, RWL_Y + 0.14)
    draw.box(METAL1, 2.075, 0.765, 2.56, 0.975)                     # RBL contact to its via
    draw.via1(2.22, 0.87)
    draw.via2(2.22, 0.87)
    draw.box(METAL2, 1.92, 0.75, 2.52, 0.99)

    # MAIN STRIP: WBL | PG1 | Q | PD1 | VSS | PD2 | QB | PG2 | WBLB
    draw.box(ACTIV, 0.09, main_low, 0.39, main_low + 0.30)
    draw.box(ACTIV, 0.39, main_low, 0.66, main_low + 0.15)
    draw.box(ACTIV, 0.66, main_low, 2.32, main_low + 0.40)
    draw.box(ACTIV, 2.32, main_low, 2.59, main_low + 0.15)
    draw.box(ACTIV, 2.59, main_low, 2.89, main_low + 0.30)
    for x in (0.24, 0.81, 1.53, 2.17, 2.74):
        draw.square(CONT, x, row, CONTACT)
    for x, pad in ((0.24, (0.02, 0.345)), (2.74, (2.635, 2.955))):
        draw.via1(x, row, wide_x=False)
        draw.via2(x, row, wide_x=False)
        draw.box(METAL2, x - 0.30, row - 0.12, x + 0.30, row + 0.12)
        draw.box(METAL1, pad[0], row - 0.145, pad[1], row + 0.145)

    # GATES
    gate_low = main_low - 0.18
    draw.box(GATPOLY, 0.46, gate_low, 0.59, WWL_Y)                  # PG1
    draw.box(GATPOLY, 2.39, gate_low, 2.52, WWL_Y)                  # PG2
    draw.box(GATPOLY, 1.00, gate_low, 1.18, cross_high - 0.15)      # QB column
    draw.box(GATPOLY, 1.00, cross_high - 0.15, 1.26, pull_high + 0.18)
    draw.box(GATPOLY, 1.77, read_low - 0.18, 1.90, read_high + 0.18)  # Q column
    draw.box(GATPOLY, 1.72, read_high + 0.18, 1.90, cross_low + 0.15)
    draw.box(GATPOLY, 1.72, cross_low + 0.15, 1.98, pull_high + 0.18)

    # WRITE WORDLINE
    for contact, via in ((0.44, 0.20), (2.62, 2.90)):
        draw.poly_contact(contact, WWL_Y, wide_x=False)
        draw.box(METAL1, min(contact - 0.08, via - 0.145), WWL_Y - 0.13,
                 max(contact + 0.08, via + 0.145), WWL_Y + 0.13)
        draw.via1(via, WWL_Y)
    draw.box(METAL2, CELL_LEFT, WWL_Y - 0.10, CELL_RIGHT, WWL_Y + 0.10)

    # CROSS-COUPLING
    draw.box(METAL1, 0.70, main_low + 0.02, 0.89, pull_row + 0.13)   # Q link
    draw.box(METAL1, 2.09, main_low + 0.02, 2.36, pull_row + 0.13)   # QB link
    draw.poly_contact(1.78, cross_low)
    draw.box(METAL1, 0.70, cross_low - 0.08, 1.91, cross_low + 0.08)
    draw.poly_contact(1.20, cross_high)
    draw.box(METAL1, 1.07, cross_high - 0.08, 2.36, cross_high + 0.08)

    # VSS STUB: main strip and read stack to the rail
    draw.box(METAL1, 1.45, -0.145, 1.61, row + 0.13)
    draw.via1(1.53, 0.0, wide_x=False, metal2=False)

    # PULL-UPS: Q | PU1 (QB) | VDD | PU2 (Q) | QB
    draw.box(ACTIV, 0.63, pull_low, 0.93, pull_high)
    draw.box(ACTIV, 0.93, pull_high - 0.15, 1.33, pull_high)
    draw.box(ACTIV, 1.33, pull_low, 1.63, pull_high)
    draw.box(ACTIV, 1.63, pull_high - 0.15, 2.13, pull_high)
    draw.box(ACTIV, 2.13, pull_low, 2.43, pull_high)
    for x in (0.78, 1.48, 2.28):
        draw.square(CONT, x, pull_row, CONTACT)
    draw.box(METAL1, 1.35, pull_row - 0.08, 1.61, top)
    draw.via1(1.48, top, wide_x=False, metal2=False)
    draw.box(PSD, 0.45, pull_low - 0.18, 2.61, top)
    draw.box(NWELL, 0.30, pull_low - 0.31, 3.20, top)

    # WELL TIE ON BOUNDARY B
    draw.box(ACTIV, 2.64, top - 0.21, 2.94, top + 0.21)
    draw.square(CONT, 2.79, top, CONTACT)
    draw.via1(2.79, top, wide_x=False, metal2=False)
    draw.box(METAL1, 2.64, top - 0.16, 2.94, top + 0.16)

    # RAILS, WORDLINE AND TRACKS
    draw.box(METAL2, CELL_LEFT, -RAIL, CELL_RIGHT, RAIL)
    draw.box(METAL2, CELL_LEFT, top - RAIL, CELL_RIGHT, top + RAIL)
    draw.box(METAL2, CELL_LEFT, RWL_Y - 0.10, CELL_RIGHT, RWL_Y + 0.10)
    for x0, x1 in TRACK.values():
        draw.box(METAL3, x0, 0.0, x1, top)
    draw.via2(-0.32, 0.0)
    draw.via2(3.30, top)
    draw.box(BOUNDARY, CELL_LEFT, 0.0, CELL_RIGHT, top)
    return draw.cell


# PERIPHERY ROWS
# A row has VSS on Metal1 at local y = 0 and VDD at local y = height, NMOS
# along the VSS side and PMOS along the VDD side, and upright gates. Rows are
# mirrored in pairs to share rails and wells. Gate pins sit on three rows in
# the gap between the strips, LOW, MID and HIGH, which Metal2 tracks follow.
RAIL_M1 = 0.17          # half width of the row rails: 0.34 um, a wide Metal1 line
TIE_X = -0.21           # well and substrate ties at the left end of every row
GATE_X = 0.45           # first gate strip, clear of the WBL spine
PERIPHERY_RIGHT = 9.5   # the periphery is two column pitches and a little wide
WELL_RIGHT = PERIPHERY_RIGHT
VSS_STACK, VDD_STACK = -0.39, 9.355


class Row:
    def __init__(self, draw, y0, flip, wn, wp):
        self.draw, self.y0, self.flip = draw, y0, flip
        self.n_low = 0.36
        self.n_row = self.n_low + 0.15
        self.n_high = self.n_low + max(wn, 0.30)
        self.pins = {"LOW": self.n_high + 0.22}
        self.pins["MID"] = self.pins["LOW"] + 0.48
        self.pins["HIGH"] = self.pins["MID"] + 0.48
        self.p_low = self.pins["HIGH"] + 0.22
        self.p_high = self.p_low + max(wp, 0.30)
        self.p_row = self.p_high - 0.15
        self.height = self.p_high + 0.36
        self.x = GATE_X
        self.p_extent = [None, None]

    def y(self, local):
        return self.y0 - local if self.flip else self.y0 + local

    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, x0, self.y(y0), x1, self.y(y1))

    def at(self, x, local):
        return x, self.y(local)

    def rails(self, right=PERIPHERY_RIGHT):
        for local in (0.0, self.height):
            self.box(METAL1, CELL_LEFT, local - RAIL_M1, right, local + RAIL_M1)
        self.draw.stack(VSS_STACK, self.y(0.0))
        self.draw.stack(VDD_STACK, self.y(self.height))
        # substrate tie under VSS, well tie under VDD
        self.box(ACTIV, TIE_X - 0.15, -0.21, TIE_X + 0.15, 0.21)
        self.box(PSD, CELL_LEFT, -0.24, TIE_X + 0.18, 0.24)
        self.draw.square(CONT, *self.at(TIE_X, 0.0), CONTACT)
        self.box(ACTIV, TIE_X - 0.15, self.height - 0.21, TIE_X + 0.15, self.height + 0.21)
        self.draw.square(CONT, *self.at(TIE_X, self.height), CONTACT)

    def wells(self):
        low, high = self.p_extent
        self.box(PSD, low - 0.18, self.p_low - 0.30, high + 0.18, self.height)
        self.box(NWELL, CELL_LEFT, self.p_low - 0.31, WELL_RIGHT, self.height + 0.45)

    def strip(self, x, items, pmos):
        """One diffusion strip. items: ('c', net) contacts, ('g', w) gates at the columns, ('d',) a bare node."""
        columns = iter(self.columns)
        for index, item in enumerate(items):
            if item[0] == "c":
                width = max([0.30] + [items[k][1] for k in (index - 1, index + 1) if 0 <= k < len(items) and items[k][0] == "g"])
                cx = self.contacts[index]
                self.diffusion(cx - 0.15, cx + 0.15, width, pmos)
                self.draw.square(CONT, *self.at(cx, self.p_row if pmos else self.n_row), CONTACT)
            elif index in self.contacts:
                width = max(items[k][1] for k in (index - 1, index + 1))
                cx = self.contacts[index]
                self.diffusion(cx - 0.15, cx + 0.15, width, pmos)
            elif item[0] == "g":
                gx = next(columns)
                left = self.contacts.get(index - 1, gx - 0.09) + (0.15 if index - 1 in self.contacts else 0.0)
                right = self.contacts.get(index + 1, gx + 0.22) - (0.15 if index + 1 in self.contacts else 0.0)
                self.diffusion(left, right, item[1], pmos)
        low = self.contacts[0] - 0.15
        high = self.contacts[len(items) - 1] + 0.15
        if pmos:
            self.p_extent = [min(v for v in (self.p_extent[0], low) if v is not None),
                             max(v for v in (self.p_extent[1], high) if v is not None)]

    def diffusion(self, x0, x1, width, pmos):
        if pmos:
            self.box(ACTIV, x0, self.p_high - width, x1, self.p_high)
        else:
            self.box(ACTIV, x0, self.n_low, x1, self.n_low + width)

    def place(self, nmos, pmos, extra=None):
        """Columns and contact centres for a gate whose strips are nmos and pmos (same length).
        extra: {index: um} widens the diffusion before a contact, to make room for pins."""
        x = self.x + 0.15
        self.contacts, self.columns = {}, []
        for index, (n_item, p_item) in enumerate(zip(nmos, pmos)):
            if n_item[0] == "c" or p_item[0] == "c":
                if index:
                    x += max(self.spacing(nmos, index - 1), self.spacing(pmos, index - 1)) + 0.08
                    x += (extra or {}).get(index, 0.0)
                self.contacts[index] = x
                x += 0.08
            elif n_item[0] == "g":
                if index and (nmos[index - 1][0] == "c" or pmos[index - 1][0] == "c"):
                    x += max(self.spacing(nmos, index), self.spacing(pmos, index))
                elif index:
                    x += 0.18
                self.columns.append(x)
                x += 0.13
        self.right = x + 0.15
        self.x = self.right + 0.21
        self.strip(0, nmos, False)
        self.strip(0, pmos, True)

    @staticmethod
    def spacing(items, index):
        width = items[index][1] if items[index][0] == "g" else None
        return 0.14 if width is not None and width < 0.30 else 0.11

    def gate(self, x, low, high):
        self.box(GATPOLY, x, low, x + 0.13, high)

    def gate_pin(self, x, pin, offset):
        """A poly contact on the column at x; offset moves it off the column's centre."""
        local = self.pins[pin]
        cx = x + 0.065 + offset
        self.box(GATPOLY, cx - 0.15, local - 0.15, cx + 0.15, local + 0.15)
        self.draw.square(CONT, *self.at(cx, local), CONTACT)
        self.box(METAL1, cx - 0.15, local - 0.15, cx + 0.15, local + 0.15)
        return cx, local

    def to_rail(self, cx, pmos):
        if pmos:
            self.box(METAL1, cx - 0.08, self.p_row - 0.13, cx + 0.08, self.height)
        else:
            self.box(METAL1, cx - 0.08, 0.0, cx + 0.08, self.n_row + 0.13)

    def output(self, x):
        self.box(METAL1, x - 0.105, self.n_row - 0.13, x + 0.105, self.p_row + 0.13)

    # GATES
    def inverter(self, wn, wp, pin="MID"):
        self.place([("c", "VSS"), ("g", wn), ("c", "out")], [("c", "VDD"), ("g", wp), ("c", "out")])
        column = self.columns[0]
        self.gate(column, self.n_low - 0.18, self.p_high + 0.18)
        self.to_rail(self.contacts[0], False)
        self.to_rail(self.contacts[0], True)
        self.output(self.contacts[2])
        return {"in": self.gate_pin(column, pin, -0.20), "out": self.contacts[2]}

    def clocked_inverter(self, wn, wp, pins=("MID", "LOW", "HIGH")):
        """Input on the outer column, enables on the inner one (NMOS enable, PMOS enable)."""
        self.place([("c", "VSS"), ("g", wn), ("d",), ("g", wn), ("c", "out")],
                   [("c", "VDD"), ("g", wp), ("d",), ("g", wp), ("c", "out")], extra={4: 0.235})
        outer, inner = self.columns
        self.gate(outer, self.n_low - 0.18, self.p_high + 0.18)
        self.gate(inner, self.n_low - 0.18, self.pins[pins[1]])
        self.gate(inner, self.pins[pins[2]], self.p_high + 0.18)
        self.to_rail(self.contacts[0], False)
        self.to_rail(self.contacts[0], True)
        self.output(self.contacts[4])
        return {"in": self.gate_pin(outer, pins[0], -0.20), "enable_n": self.gate_pin(inner, pins[1], 0.085),
                "enable_p": self.gate_pin(inner, pins[2], 0.085), "out": self.contacts[4]}

    def nand(self, wn, wp, pins=("HIGH", "LOW")):
        """PMOS in parallel about the output contact, NMOS in series; the output turns along MID."""
        self.place([("c", "VSS"), ("g", wn), ("d",), ("g", wn), ("c", "out")],
                   [("c", "VDD"), ("g", wp), ("c", "out"), ("g", wp), ("c", "VDD")], extra={2: 0.09})
        first, second = self.columns
        for column in self.columns:
            self.gate(column, self.n_low - 0.18, self.p_high + 0.18)
        self.to_rail(self.contacts[0], False)
        self.to_rail(self.contacts[0], True)
        self.to_rail(self.contacts[4], True)
        middle, out = self.contacts[2], self.contacts[4]
        turn = self.pins["MID"]
        self.box(METAL1, middle - 0.105, turn - 0.105, middle + 0.105, self.p_row + 0.13)
        self.box(METAL1, middle - 0.105, turn - 0.105, out + 0.105, turn + 0.105)
        self.box(METAL1, out - 0.105, self.n_row - 0.13, out + 0.105, turn + 0.105)
        return {"a": self.gate_pin(first, pins[0], -0.20), "b": self.gate_pin(second, pins[1], -0.20),
                "out": out, "out_y": turn}


# KEEPER UNIT
# A long KB-gated device over a minimum SNS-gated one, upright, with its RBL
# contact at the bottom and VDD at the top. All seven are this one cell,
# placed without mirroring, so that the code's weights stay 1, 2 and 4.
UNIT_PITCH = 0.88
UNIT_HEIGHT = 7.22
SNS_PIN, KB_PIN = (0.37, 0.52), (0.37, 3.85)


def keeper_unit(library):
    draw = Drawing(library, "tk_keeper_unit")
    draw.box(ACTIV, -0.075, 0.0, 0.225, 0.30)                    # RBL contact
    draw.box(ACTIV, 0.0, 0.30, 0.15, 6.92)
    draw.box(ACTIV, -0.075, 6.92, 0.225, UNIT_HEIGHT)            # VDD contact
    draw.square(CONT, 0.075, 0.15, CONTACT)
    draw.square(CONT, 0.075, 7.07, CONTACT)
    draw.box(METAL1, -0.055, 0.0, 0.205, 0.23)
    draw.box(METAL1, -0.005, 6.94, 0.155, 7.30)
    draw.box(METAL1, SNS_PIN[0] - 0.15, 0.41, SNS_PIN[0] + 0.15, 0.67)
    draw.box(GATPOLY, -0.18, 0.37, 0.33, 0.50)                    # SNS device, l = 0.13
    draw.box(GATPOLY, -0.18, 0.85, 0.33, 6.85)                    # KB device, l = 6
    for x, y in (SNS_PIN, KB_PIN):
        draw.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        draw.square(CONT, x, y, CONTACT)
    draw.box(METAL1, KB_PIN[0] - 0.15, KB_PIN[1] - 0.15, KB_PIN[0] + 0.15, KB_PIN[1] + 0.15)
    return draw.cell


# COLUMN
ROWS = 16
PERIPHERY_TOP = -0.45       # NW.f from the substrate ties of cell 0
TRACK_PITCH = 0.42
WBL_SPINE, WBLB_SPINE, PCHB_SPINE, PCH_SPINE = 0.12, 7.95, 8.40, 8.85


class Column:
    """The top cell: the array, the keeper row and the logic rows below it."""

    def __init__(self, library):
        self.draw = Drawing(library, "tk_column")
        self.library = library
        self.pins = {}

    def wire2(self, x, y0, y1):
        self.draw.box(METAL2, x - 0.10, min(y0, y1) - 0.145, x + 0.10, max(y0, y1) + 0.145)

    def track(self, y, x0, x1):
        # The WBL spine's via ends its track flush, clear of the VSS spine beside it.
        left = min(x0, x1) - (0.10 if min(x0, x1) == WBL_SPINE else 0.145)
        self.draw.box(METAL3, left, y - 0.10, max(x0, x1) + 0.145, y + 0.10)

    def stub(self, x, pin_y, track_y, bus=False):
        """Metal2 from a Metal1 pin (an upright bar, or a bus when bus is set) to a Metal3 track."""
        self.draw.via1(x, pin_y, wide_x=bus)
        self.wire2(x, pin_y, track_y)
        self.draw.via2(x, track_y, wide_x=False, metal3_wide_x=True)

    def channel(self, top, nets, stubs, spines=None):
        """Metal3 tracks under top, in the order given; stubs: [(net, x, pin_y)]; spines: {net: x} on Metal2."""
        ys = {net: top - 0.25 - index * TRACK_PITCH for index, net in enumerate(nets)}
        reach = {net: [] for net in nets}
        for net, x, pin_y, *bus in stubs:
            self.stub(x, pin_y, ys[net], bool(bus))
            reach[net].append(x)
        for net, x in (spines or {}).items():
            self.draw.via2(x, ys[net], wide_x=False, metal3_wide_x=x > WBL_SPINE)
            reach[net].append(x)
        for net, xs in reach.items():
            low, high = min(xs), max(xs)
            self.track(ys[net], low, max(high, low + 0.45))
        return ys, top - 0.25 - (len(nets) - 1) * TRACK_PITCH - 0.35

    # ARRAY
    def array(self):
        cell = bitcell(self.library)
        draw = self.draw
        for row in range(ROWS):
            if row % 2:
                draw.cell.add(gdstk.Reference(cell, (0, (row + 1) * CELL_HEIGHT), x_reflection=True))
            else:
                draw.cell.add(gdstk.Reference(cell, (0, row * CELL_HEIGHT)))
            base = row * CELL_HEIGHT
            rwl = base + (CELL_HEIGHT - RWL_Y if row % 2 else RWL_Y)
            wwl = base + (CELL_HEIGHT - WWL_Y if row % 2 else WWL_Y)
            draw.label(METAL2, f"RWL{row}", CELL_LEFT + 0.3, rwl)
            draw.label(METAL2, f"WWL{row}", CELL_LEFT + 0.3, wwl)
        top = ROWS * CELL_HEIGHT
        for net in ("WBL", "RBL", "WBLB"):
            x0, x1 = TRACK[net]
            draw.name(net, (x0 + x1) / 2, top / 2)
        draw.label(METAL3, "VSS", sum(TRACK["VSS"]) / 2, top / 2)
        draw.label(METAL3, "VDD", sum(TRACK["VDD"]) / 2, top / 2)

    # KEEPER ROW
    def keeper(self):
        draw = self.draw
        unit = keeper_unit(self.library)
        y0 = PERIPHERY_TOP - 7.87                                 # unit origin; NWell 0.24 above the tie
        self.keeper_bottom = y0 - 0.30
        for index in range(7):
            draw.cell.add(gdstk.Reference(unit, (0.30 + index * UNIT_PITCH, y0)))
        units = [0.30 + index * UNIT_PITCH for index in range(7)]
        draw.box(METAL1, 0.15, y0 - 0.30, 7.30, y0)                 # RBL
        draw.box(METAL1, units[0] + 0.22, y0 + 0.41, units[6] + 0.52, y0 + 0.67)   # SNS
        for name, first, last in (("KB2", 0, 3), ("KB1", 4, 5), ("KB0", 6, 6)):
            draw.box(METAL1, units[first] + 0.22, y0 + 3.70, units[last] + 0.52, y0 + 4.00)
            draw.label(METAL1, name, units[first] + KB_PIN[0], y0 + KB_PIN[1])
        draw.box(METAL1, CELL_LEFT, y0 + 7.25, PERIPHERY_RIGHT, y0 + 7.59)   # VDD
        draw.stack(VDD_STACK, y0 + 7.42)
        draw.box(ACTIV, TIE_X - 0.15, y0 + 7.21, TIE_X + 0.15, y0 + 7.63)
        draw.square(CONT, TIE_X, y0 + 7.42, CONTACT)
        # precharge, w = 0.6 across the strip
        draw.box(ACTIV, 6.40, y0 + 1.20, 7.21, y0 + 1.80)
        draw.box(GATPOLY, 6.74, y0 + 1.02, 6.87, y0 + 2.17)
        draw.square(CONT, 6.55, y0 + 1.50, CONTACT)
        draw.square(CONT, 7.06, y0 + 1.50, CONTACT)
        draw.box(METAL1, 6.47, y0 - 0.10, 6.63, y0 + 1.63)
        draw.box(METAL1, 6.98, y0 + 1.37, 7.14, y0 + 7.30)
        draw.box(GATPOLY, 6.49, y0 + 1.87, 6.79, y0 + 2.17)
        draw.square(CONT, 6.64, y0 + 2.02, CONTACT)
        draw.box(METAL1, 6.49, y0 + 1.87, 6.79, y0 + 2.17)
        draw.label(METAL1, "PCHB", 6.64, y0 + 2.02)
        draw.box(PSD, 0.0, y0 - 0.30, 7.39, y0 + 7.40)
        draw.box(NWELL, CELL_LEFT, y0 - 0.61, 7.60, PERIPHERY_TOP)
        # RBL leaves the Metal3 track here; the other tracks run on past the keeper
        draw.box(METAL3, *(TRACK["RBL"][0], y0 - 0.15 - 0.145), *(TRACK["RBL"][1], 0.0))
        draw.stack(sum(TRACK["RBL"]) / 2, y0 - 0.15)
        return {"RBL": y0 - 0.15, "SNS": y0 + 0.54, "PCHB": (6.64, y0 + 2.02)}


    # LOGIC ROWS
    def row(self, top, wn, wp):
        """An upright row whose VDD rail lies just under top."""
        probe = Row(self.draw, 0.0, False, wn, wp)
        return Row(self.draw, top - 0.17 - probe.height, False, wn, wp)

    def logic(self, keeper):
        draw = self.draw
        jog = self.keeper_bottom - 0.35

        # BITLINES AND SUPPLIES OFF THE ARRAY
        # WBL and WBLB leave their tracks below the keeper, so that RBL has them
        # beside it over its whole run.
        for net in ("WBL", "WBLB", "VSS", "VDD"):
            draw.box(METAL3, TRACK[net][0], self.keeper_bottom, TRACK[net][1], 0.0)
        draw.box(METAL3, TRACK["WBL"][0], jog - 0.10, TRACK["WBL"][1], self.keeper_bottom)
        draw.via2(sum(TRACK["WBL"]) / 2, jog, wide_x=False)
        draw.box(METAL2, WBL_SPINE - 0.10, jog - 0.145, TRACK["WBL"][1], jog + 0.145)
        draw.box(METAL3, TRACK["WBLB"][0], jog - 0.10, TRACK["WBLB"][1], self.keeper_bottom)
        self.track(jog, sum(TRACK["WBLB"]) / 2, WBLB_SPINE)
        draw.via2(WBLB_SPINE, jog)
        draw.stack(sum(TRACK["VDD"]) / 2, self.keeper_bottom + 0.30 + 7.42)

        # SENSE ROW: INV_S, TRI_1, two crossings for LE and LEB, INV_O, INV_F, TRI_2
        top_a = jog - 0.25
        probe_ys = {net: top_a - 0.25 - index * TRACK_PITCH for index, net in enumerate(("PCHB", "RBL", "SNS", "LE", "LEB"))}
        sense = self.row(top_a - 0.25 - 4 * TRACK_PITCH - 0.35, 0.6, 1.2)
        y = sense.y
        sense_in = sense.inverter(0.15, 0.6, pin="HIGH")
        first = sense.clocked_inverter(0.15, 0.3)
        cross_le = first["out"] + 0.45
        cross_leb = cross_le + 0.45
        sense.x = cross_leb + 0.215
        out = sense.inverter(0.6, 1.2)
        feedback_in = sense.inverter(0.15, 0.3)
        second = sense.clocked_inverter(0.15, 0.15)
        sense.rails()
        sense.wells()
        mid = y(sense.pins["MID"])
        up = y(sense.pins["HIGH"])
        stubs_a = [("PCHB", keeper["PCHB"][0], keeper["PCHB"][1]),
                   ("RBL", sense_in["in"][0], keeper["RBL"], "bus"), ("RBL", *self.at(sense, sense_in["in"])),
                   ("SNS", sense_in["out"], keeper["SNS"], "bus"), ("SNS", sense_in["out"], mid),
                   ("SNS", *self.at(sense, first["in"])), ("LEB", *self.at(sense, first["enable_p"])),
                   ("LE", *self.at(sense, second["enable_p"]))]
        ys_a, _ = self.channel(top_a, ["PCHB", "RBL", "SNS", "LE", "LEB"], stubs_a,
                               {"PCHB": PCHB_SPINE, "LE": cross_le, "LEB": cross_leb})
        draw.label(METAL3, "LE", cross_le, ys_a["LE"])
        draw.label(METAL1, "Q", out["out"], mid)

        top_b = sense.y0 - 0.17 - 0.10
        low = y(sense.pins["LOW"])
        stubs_b = [("LE", *self.at(sense, first["enable_n"])), ("X", first["out"], mid),
                   ("X", *self.at(sense, out["in"])), ("X", *self.at(sense, feedback_in["in"])),
                   ("Y", feedback_in["out"], low), ("Y", *self.at(sense, second["in"])),
                   ("LEB", *self.at(sense, second["enable_n"])), ("X", second["out"], mid)]

        # WRITE ROW ONE: INV_P, TRI_D, INV_D, TRI_DH, and INV_E of the sense latch
        nets_b = ["X", "Y", "LEB", "LE", "PCH", "PCHB"]
        ys_b = {net: top_b - 0.25 - index * TRACK_PITCH for index, net in enumerate(nets_b)}
        first_write = self.row(top_b - 0.25 - 5 * TRACK_PITCH - 0.35, 0.15, 0.3)
        y = first_write.y
        precharge = first_write.inverter(0.15, 0.3)
        data = first_write.clocked_inverter(0.15, 0.3)
        data_out = first_write.inverter(0.15, 0.3)
        hold = first_write.clocked_inverter(0.15, 0.15)
        first_write.x = max(first_write.x, second["enable_n"][0] - 0.72)   # LEB straight down from TRI_2
        enable = first_write.inverter(0.15, 0.3)
        first_write.rails()
        first_write.wells()
        mid = y(first_write.pins["MID"])
        stubs_b += [("PCHB", *self.at(first_write, precharge["in"])), ("PCH", precharge["out"], mid),
                    ("PCHB", *self.at(first_write, data["enable_p"])), ("PCH", *self.at(first_write, hold["enable_p"])),
                    ("LE", *self.at(first_write, enable["in"])), ("LEB", enable["out"], mid)]
        for net, x in (("LE", cross_le), ("LEB", cross_leb)):
            self.wire2(x, ys_a[net], ys_b[net])
        self.channel(top_b, nets_b, stubs_b,
                     {"PCHB": PCHB_SPINE, "PCH": PCH_SPINE, "LE": cross_le, "LEB": cross_leb})
        draw.label(METAL1, "WD", *self.at(first_write, data["in"]))

        top_c = first_write.y0 - 0.17 - 0.10
        stubs_c = [("PCH", *self.at(first_write, data["enable_n"])), ("DB", data["out"], mid),
                   ("DB", *self.at(first_write, data_out["in"])), ("D", data_out["out"], mid),
                   ("D", *self.at(first_write, hold["in"])), ("PCHB", *self.at(first_write, hold["enable_n"])),
                   ("DB", hold["out"], mid)]

        # WRITE ROW TWO: NAND_L, NAND_R, TRI_C, INV_C
        nets_c = ["DB", "PCH", "D", "WBLB", "WBL", "PCHB"]
        second_write = self.row(top_c - 0.25 - (len(nets_c) - 1) * TRACK_PITCH - 0.35, 1.0, 0.6)
        y = second_write.y
        left = second_write.nand(1.0, 0.6)
        right = second_write.nand(1.0, 0.6)
        select = second_write.clocked_inverter(0.15, 0.3)
        select_out = second_write.inverter(0.15, 0.3, pin="LOW")
        second_write.rails()
        second_write.wells()
        mid = y(second_write.pins["MID"])
        low = y(second_write.pins["LOW"])
        stubs_c += [("DB", *self.at(second_write, left["b"])), ("WBL", left["out"], mid),
                    ("D", *self.at(second_write, right["b"])), ("WBLB", right["out"], mid),
                    ("PCHB", *self.at(second_write, select["enable_p"]))]
        ys_c, _ = self.channel(top_c, nets_c, stubs_c, {"PCH": PCH_SPINE, "PCHB": PCHB_SPINE,
                                                        "WBL": WBL_SPINE, "WBLB": WBLB_SPINE})
        draw.label(METAL1, "CS", *self.at(second_write, select["in"]))

        top_d = second_write.y0 - 0.17 - 0.10
        stubs_d = [("C", *self.at(second_write, left["a"])), ("C", *self.at(second_write, right["a"])),
                   ("PCH", *self.at(second_write, select["enable_n"])), ("CB", select["out"], low),
                   ("CB", *self.at(second_write, select_out["in"])), ("C", select_out["out"], low)]

        # WRITE ROW THREE: TRI_CH
        nets_d = ["C", "CB", "PCH"]
        third_write = self.row(top_d - 0.25 - (len(nets_d) - 1) * TRACK_PITCH - 0.35, 0.15, 0.15)
        y = third_write.y
        third_write.x = 3.0
        select_hold = third_write.clocked_inverter(0.15, 0.15)
        third_write.rails()
        third_write.wells()
        mid = y(third_write.pins["MID"])
        stubs_d += [("C", *self.at(third_write, select_hold["in"])), ("PCH", *self.at(third_write, select_hold["enable_p"])),
                    ("CB", select_hold["out"], mid)]
        ys_d, _ = self.channel(top_d, nets_d, stubs_d, {"PCH": PCH_SPINE})

        top_e = third_write.y0 - 0.17 - 0.10
        ys_e, bottom = self.channel(top_e, ["PCHB"], [("PCHB", *self.at(third_write, select_hold["enable_n"]))],
                                    {"PCHB": PCHB_SPINE})

        # SPINES
        self.wire2(WBL_SPINE, jog, ys_c["WBL"])
        self.wire2(WBLB_SPINE, jog, ys_c["WBLB"])
        self.wire2(PCHB_SPINE, ys_a["PCHB"], ys_e["PCHB"])
        self.wire2(PCH_SPINE, ys_b["PCH"], ys_d["PCH"])
        draw.box(METAL3, -0.58, bottom, -0.20, self.keeper_bottom)
        draw.box(METAL3, 9.21, bottom, 9.50, self.keeper_bottom + 0.30 + 7.59)
        draw.label(METAL3, "VDD", 9.355, bottom + 1.0)
        draw.box(BOUNDARY, CELL_LEFT, bottom, PERIPHERY_RIGHT, ROWS * CELL_HEIGHT)

    @staticmethod
    def at(row, pin):
        return pin[0], row.y(pin[1])


def column(library):
    top = Column(library)
    top.array()
    top.logic(top.keeper())
    return top.draw.cell


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "tk_column.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("tomkeep", unit=1e-6, precision=1e-9)
    column(library)
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
