"""Draw the Tomkeep read column on IHP SG13G2 under ordinary logic rules.

Usage: python3 layout/tk_column.py [build/gds/tk_column.gds]
"""
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4 = (49, 0), (50, 0)
TEXT, BOUNDARY = (63, 0), (189, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES (um)
CONTACT = 0.16
VIA = 0.19
SPACE = 0.21        # Metal2 to Metal4
MIN_LENGTH = 0.72   # a 0.2 um wide piece of Metal2 to Metal4 that meets Mn.d


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """A cell with helpers for the few shapes that a hand layout repeats.

    Metal2 to Metal4 boxes drawn with a net are kept, so that the router can
    keep its own wires clear of them."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)
        self.shapes = {METAL2: [], METAL3: [], METAL4: []}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net is not None and layer in self.shapes:
            self.shapes[layer].append((x0, y0, x1, y1, net))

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

    def via1(self, x, y, wide_x=True, metal2=True, net=None):
        self.square(VIA1, x, y, VIA)
        ex, ey = (0.05, 0.01) if wide_x else (0.01, 0.05)
        self.box(METAL1, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey)
        if metal2:
            ex, ey = (0.05, 0.005) if wide_x else (0.005, 0.05)
            self.box(METAL2, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey, net)

    def via2(self, x, y, wide_x=True, metal3_wide_x=None, net=None):
        self.square(VIA2, x, y, VIA)
        for layer, wide in ((METAL2, wide_x), (METAL3, wide_x if metal3_wide_x is None else metal3_wide_x)):
            ex, ey = (0.05, 0.005) if wide else (0.005, 0.05)
            self.box(layer, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey, net)

    def via3(self, x, y, net=None):
        """Metal3 pad along x (a track), Metal4 pad along y (a spine)."""
        self.square(VIA3, x, y, VIA)
        self.box(METAL3, x - 0.145, y - 0.10, x + 0.145, y + 0.10, net)
        self.box(METAL4, x - 0.10, y - 0.145, x + 0.10, y + 0.145, net)

    def stack(self, x, y, net=None):
        """Via1 and Via2 on one spot, Metal1 to Metal3, pads upright; the Metal2 is long enough for M2.d."""
        self.via1(x, y, wide_x=False, net=net)
        self.via2(x, y, wide_x=False, net=net)
        self.box(METAL2, x - 0.10, y - 0.36, x + 0.10, y + 0.36, net)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def name(self, text, x, y):
        """A net name on TEXT, which no extractor takes for a port."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[0], texttype=TEXT[1]))


# BITCELL
# Boundary A (y = 0) carries VSS, the substrate tie and RWL; boundary B
# (y = CELL_HEIGHT) carries VDD and the NWell, both shared with the mirrored
# neighbour. Bitlines run upright on Metal3, with RBL in the middle of the
# pitch and the supplies on the column's edges, where a mirrored neighbour
# shares them. The write bitlines sit 0.48 um from the supply tracks, which
# cuts their total wire by a quarter for 6% more on RBL; closer to RBL the
# write bitlines gain little and RBL keeps rising.
CELL_LEFT, CELL_RIGHT, CELL_HEIGHT = -0.6, 3.6, 3.13
ROWS = 16
TRACK = {"VSS": (-0.82, -0.38), "WBL": (0.10, 0.30), "RBL": (1.40, 1.60),
         "WBLB": (2.70, 2.90), "VDD": (3.38, 3.82)}
RAIL = 0.12  # half width of the Metal2 supply rails on the boundaries
RWL_Y, WWL_Y = 0.43, 2.00


def centre(net):
    return sum(TRACK[net]) / 2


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
    # RBL jogs to the middle of the pitch on Metal3, which couples less to RWL than Metal2
    draw.via1(2.22, 0.87)
    draw.via2(2.22, 0.87)
    draw.box(METAL2, 2.075, 0.77, 2.365, 1.27)                      # M2.d
    draw.box(METAL3, TRACK["RBL"][0], 0.77, 2.365, 0.97)

    # MAIN STRIP: WBL | PG1 | Q | PD1 | VSS | PD2 | QB | PG2 | WBLB
    draw.box(ACTIV, 0.09, main_low, 0.39, main_low + 0.30)
    draw.box(ACTIV, 0.39, main_low, 0.66, main_low + 0.15)
    draw.box(ACTIV, 0.66, main_low, 2.32, main_low + 0.40)
    draw.box(ACTIV, 2.32, main_low, 2.59, main_low + 0.15)
    draw.box(ACTIV, 2.59, main_low, 2.89, main_low + 0.30)
    for x in (0.24, 0.81, 1.53, 2.17, 2.74):
        draw.square(CONT, x, row, CONTACT)
    for x, pad, track, outward in ((0.24, (0.02, 0.345), centre("WBL"), -1), (2.74, (2.635, 2.955), centre("WBLB"), 1)):
        draw.via1(x, row, wide_x=False)
        draw.via2(track, row, wide_x=False)
        low, high = min(x, track) - 0.145, max(x, track) + 0.145
        # a short jog grows away from RBL's via to meet M2.d, the Metal2 area rule
        if outward < 0:
            low = min(low, high - 0.50)
        else:
            high = max(high, low + 0.50)
        draw.box(METAL2, low, row - 0.145, high, row + 0.145)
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
    draw.box(NWELL, 0.30, pull_low - 0.31, CELL_RIGHT, top)     # meets the mirrored neighbour's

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
    draw.via2(CELL_LEFT, 0.0)
    draw.via2(CELL_RIGHT, top)
    draw.box(BOUNDARY, CELL_LEFT, 0.0, CELL_RIGHT, top)
    return draw.cell


# PERIPHERY ROWS
# A row has VSS on Metal1 at local y = 0 and VDD at local y = height, NMOS
# along the VSS side and PMOS along the VDD side, and upright gates. Rows are
# mirrored in pairs to share rails and wells. Gate pins sit on three rows in
# the gap between the strips, LOW, MID and HIGH. Rails cross the column from
# edge to edge; the substrate tie sits on the left edge and the well tie on
# the right one, each shared with the mirrored neighbour.
RAIL_M1 = 0.17          # half width of the row rails: 0.34 um, a wide Metal1 line
RAIL_END = 0.15         # rails reach past the edge to cover the shared ties
ROW_LEFT = -0.09        # first contact of a row, 0.18 from the tie's pSD
PSD_RIGHT = 3.40        # pSD.d1 from the well tie
NWELL_RIGHT = 3.99      # NW.e around the well tie
STRAP = 0.15            # half width of the Metal2 supply straps on the edges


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
        self.x = ROW_LEFT
        self.p_extent = [None, None]

    @staticmethod
    def height_of(wn, wp):
        return Row(None, 0.0, False, wn, wp).height

    def y(self, local):
        return self.y0 - local if self.flip else self.y0 + local

    @property
    def vdd(self):
        return self.y(self.height)

    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, x0, self.y(y0), x1, self.y(y1))

    def wells(self):
        self.box(PSD, CELL_LEFT, self.p_low - 0.30, PSD_RIGHT, self.height)
        self.box(NWELL, CELL_LEFT, self.p_low - 0.31, NWELL_RIGHT, self.height + 0.45)

    def strip(self, items, pmos):
        """One diffusion strip. items: ('c', net) contacts, ('g', w) gates at the columns, ('d',) a bare node."""
        columns = iter(self.columns)
        for index, item in enumerate(items):
            if item[0] == "c":
                width = max([0.30] + [items[k][1] for k in (index - 1, index + 1) if 0 <= k < len(items) and items[k][0] == "g"])
                cx = self.contacts[index]
                self.diffusion(cx - 0.15, cx + 0.15, width, pmos)
                self.draw.square(CONT, cx, self.y(self.p_row if pmos else self.n_row), CONTACT)
            elif index in self.contacts:
                width = max(items[k][1] for k in (index - 1, index + 1))
                cx = self.contacts[index]
                self.diffusion(cx - 0.15, cx + 0.15, width, pmos)
            elif item[0] == "g":
                gx = next(columns)
                left = self.contacts.get(index - 1, gx - 0.09) + (0.15 if index - 1 in self.contacts else 0.0)
                right = self.contacts.get(index + 1, gx + 0.22) - (0.15 if index + 1 in self.contacts else 0.0)
                self.diffusion(left, right, item[1], pmos)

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
        self.strip(nmos, False)
        self.strip(pmos, True)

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
        self.draw.square(CONT, cx, self.y(local), CONTACT)
        self.box(METAL1, cx - 0.15, local - 0.15, cx + 0.15, local + 0.15)
        return Pin(cx, self.y(local), self.y(local))

    def to_rail(self, cx, pmos):
        if pmos:
            self.box(METAL1, cx - 0.08, self.p_row - 0.13, cx + 0.08, self.height)
        else:
            self.box(METAL1, cx - 0.08, 0.0, cx + 0.08, self.n_row + 0.13)

    def output(self, x):
        self.box(METAL1, x - 0.105, self.n_row - 0.13, x + 0.105, self.p_row + 0.13)
        # a via's Metal1 cover must stay inside the bar
        return Pin(x, *sorted((self.y(self.n_row + 0.03), self.y(self.p_row - 0.03))))

    # GATES
    def inverter(self, wn, wp, pin="MID"):
        self.place([("c", "VSS"), ("g", wn), ("c", "out")], [("c", "VDD"), ("g", wp), ("c", "out")])
        column = self.columns[0]
        self.gate(column, self.n_low - 0.18, self.p_high + 0.18)
        self.to_rail(self.contacts[0], False)
        self.to_rail(self.contacts[0], True)
        return {"in": self.gate_pin(column, pin, -0.20), "out": self.output(self.contacts[2])}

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
        return {"in": self.gate_pin(outer, pins[0], -0.20), "enable_n": self.gate_pin(inner, pins[1], 0.085),
                "enable_p": self.gate_pin(inner, pins[2], 0.085), "out": self.output(self.contacts[4])}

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
        leg = Pin(out, *sorted((self.y(self.n_row + 0.03), self.y(turn - 0.04))))
        return {"a": self.gate_pin(first, pins[0], -0.20), "b": self.gate_pin(second, pins[1], -0.20), "out": leg}


class Pin:
    """Metal1 where a via can land: at x, anywhere from low to high."""

    def __init__(self, x, low, high):
        self.x, self.low, self.high = x, low, high

    def at(self, y):
        return min(max(y, self.low), self.high)


# ROUTING
# Metal2 runs upright from a pin to a Metal3 track, Metal3 runs across, and
# Metal4 spines carry a net between rows. The router tries every track height
# in a window and takes the one with the least Metal2 that keeps clear of
# what is drawn.
class Router:
    def __init__(self, draw, spines):
        self.draw = draw
        self.spines = spines                    # net: [x, top, bottom]

    def clear(self, layer, box, net):
        for *other, owner in self.draw.shapes[layer]:
            gap = distance(box, other)
            if owner == net and (gap == 0.0 or gap >= SPACE):
                continue
            if gap < SPACE:
                return False
        return True

    def wires(self, net, pins, y, fixed):
        """Metal3 track, Metal2 stubs and bridges of one group on a track at y."""
        xs = [pin.x for pin in pins]
        if net in self.spines:
            xs.append(self.spines[net][0])
        shapes = []
        if not fixed:
            low, high = min(xs) - 0.145, max(xs) + 0.145
            if high - low < MIN_LENGTH:
                low, high = (low + high - MIN_LENGTH) / 2, (low + high + MIN_LENGTH) / 2
            shapes.append((METAL3, (low, y - 0.10, high, y + 0.10)))
        for pin in pins:
            landing = pin.at(y)
            low, high = min(landing, y) - 0.145, max(landing, y) + 0.145
            if high - low < MIN_LENGTH:
                middle = (low + high) / 2
                low, high = middle - MIN_LENGTH / 2, middle + MIN_LENGTH / 2
            shapes.append((METAL2, (pin.x - 0.10, low, pin.x + 0.10, high)))
        for first, second in self.clusters(pins):
            shapes.append((METAL2, (first.x - 0.10, y - 0.145, second.x + 0.10, y + 0.145)))
        return shapes

    @staticmethod
    def clusters(pins):
        """Neighbouring pins of a group that share one via on the track."""
        ordered = sorted(pins, key=lambda pin: pin.x)
        return [(a, b) for a, b in zip(ordered, ordered[1:]) if b.x - a.x < 0.2 + SPACE]

    def plan(self, net, pins, y, fixed):
        """Shapes for one group on a track at y, or None where they would collide."""
        shapes = self.wires(net, pins, y, fixed)
        if net in self.spines:
            x, top, bottom = self.spines[net]
            reach = (min(bottom, y), max(top, y))
            for other, (x_other, top_other, bottom_other) in self.spines.items():
                if other != net and abs(x_other - x) < 0.2 + SPACE - 1e-6 and \
                        reach[0] < top_other + 0.145 + SPACE + 0.145 and bottom_other - 0.145 - SPACE - 0.145 < reach[1]:
                    return None
        if all(self.clear(layer, box, net) for layer, box in shapes):
            return shapes
        return None

    def route(self, net, pins, window=None, fixed=None):
        if fixed is not None:
            candidates = [fixed]
        else:
            low = min(pin.low for pin in pins) - 1.5
            high = max(pin.high for pin in pins) + 1.5
            if window:
                low, high = max(low, window[0]), min(high, window[1])
            candidates = [snap(low + 0.05 * k) for k in range(int((high - low) / 0.05) + 1)]
        best = None
        for y in candidates:
            shapes = self.plan(net, pins, y, fixed is not None)
            if shapes is None:
                continue
            cost = sum(abs(pin.at(y) - y) for pin in pins)
            if best is None or cost < best[0] - 1e-9:
                best = (cost, y)
        if best is None:
            raise RuntimeError(f"no track for {net} at {[(round(p.x, 3), round(p.low, 3)) for p in pins]}")
        y = best[1]
        draw = self.draw
        for layer, box in self.wires(net, pins, y, fixed is not None):
            draw.box(layer, *box, net)
        shared = {id(second) for _, second in self.clusters(pins)}
        for pin in pins:
            draw.via1(pin.x, pin.at(y), wide_x=False, net=net)
            if id(pin) not in shared:
                draw.via2(pin.x, y, wide_x=False, metal3_wide_x=True, net=net)
        if net in self.spines:
            spine = self.spines[net]
            draw.via3(spine[0], y, net)
            spine[1], spine[2] = max(spine[1], y), min(spine[2], y)
        return y

    def finish(self):
        for net, (x, top, bottom) in self.spines.items():
            low, high = bottom - 0.145, top + 0.145
            if high - low < MIN_LENGTH:
                low = high - MIN_LENGTH
            self.draw.box(METAL4, x - 0.10, low, x + 0.10, high, net)


def distance(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


# KEEPER
# Seven upright P+ fingers hang from their RBL contacts to the VDD bar. Each is
# one keeper unit: the SNS gate next to RBL, then the 6 um KB gate. The SNS
# gate is one poly line across all seven and each KB group shares its gate, so
# the units stay identical and the series node between the gates is bare
# diffusion with no wire on it. Fingers share an RBL contact in pairs at most,
# because Magic gives every device on a diffusion shared by more than two a
# large part of its whole area, and the extracted RBL then carries several
# times the junction that is drawn.
FINGERS = [0.0, 0.36, 0.72, 1.08, 1.96, 2.32, 3.01]      # KB2 x4, KB1 x2, KB0
GROUPS = {"KB2": (0, 3), "KB1": (4, 5), "KB0": (6, 6)}
PADS = [(0, 1), (2, 3), (4, 5), (6, 6)]                   # fingers on one RBL contact
FINGER = 0.075            # half width
PAD_TOP = -3.22           # RBL contacts of the fingers, Act.b under the precharge drain
RBL_ROW = -3.37
SNS_GATE = (-3.72, -3.59)
KB_GATE = (-9.90, -3.90)  # l = 6
VDD_BAR = (-10.27, -9.97)
TOP_VDD = -10.16          # VDD rail over the VDD bar, shared with the first logic row
KB_TRACK = {"KB2": -5.5, "KB1": -6.7, "KB0": -7.9}
PCHB_TRACK = -4.8
KB_PAD = {"KB2": -0.295, "KB1": 1.665, "KB0": 3.305}
KB_VIA = {"KB2": -0.14, "KB1": 1.665, "KB0": 3.14}     # clear of the supply straps

# SENSE INVERTER AND PRECHARGE
# The sense NMOS sits in the substrate under cell 0. Below it one P+ column
# holds the sense PMOS and the precharge device, which share their VDD contact,
# and ends on the precharge's own RBL contact.
SENSE_X = 0.95
NWELL_TOP = -1.38
SNS_Y = -1.30             # SNS and the RBL gate contact run across here
RBL_GATE_X = 1.50         # on the RBL track
VDD_LINE = -2.35
PCHB_PAD = (0.43, -2.52)
TRANSITION = {"SNS": -3.90, "WBL": -3.75, "WBLB": -3.75}       # clear of RBL's end
# Metal4 spines
SPINE_X = {"WBL": -0.04, "SNS": 0.84, "LE": 1.25, "LEB": 1.66, "WBLB": 3.04,
           "DB": 1.25, "D": 1.66, "WCK": 0.43, "WCKB": 2.07}


class Column:
    """The top cell: the array, then the keeper, sense and write rows below it."""

    def __init__(self, library):
        self.draw = Drawing(library, "tk_column")
        self.library = library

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
            draw.name(net, centre(net), top / 2)
        draw.label(METAL3, "VSS", centre("VSS"), top / 2)
        draw.label(METAL3, "VDD", centre("VDD"), top / 2)

    # SENSE INVERTER, PRECHARGE AND KEEPER
    def sense(self):
        draw = self.draw
        x = SENSE_X
        # sense NMOS, w = 0.15: VSS | RBL | SNS
        draw.box(ACTIV, x - 0.15, -0.50, x + 0.15, -0.20)
        draw.box(ACTIV, x - FINGER, -1.07, x + FINGER, -0.20)
        draw.box(ACTIV, x - 0.15, -1.07, x + 0.15, -0.77)
        draw.contact(x, -0.35, wide_x=False)
        draw.contact(x, -0.92, wide_x=False)
        draw.box(GATPOLY, x - FINGER - 0.18, -0.70, RBL_GATE_X - 0.05, -0.57)
        draw.box(METAL1, x - 0.10, -0.43, x + 0.10, 0.10)
        draw.via1(x, 0.0, wide_x=False, metal2=False)          # onto cell 0's VSS rail

        # sense PMOS and precharge, w = 0.6: SNS | RBL | VDD | PCHB | RBL
        draw.box(ACTIV, x - 0.30, -3.01, x + 0.30, -1.69)
        draw.contact(x, -1.84, wide_x=False)
        draw.contact(x, VDD_LINE, wide_x=False)
        draw.square(CONT, x, -2.86, CONTACT)
        draw.box(METAL1, x - 0.08, RBL_ROW, x + 0.08, -2.73)
        draw.box(GATPOLY, x - 0.48, -2.16, RBL_GATE_X - 0.05, -2.03)
        draw.box(GATPOLY, x - 0.48, -2.67, x + 0.48, -2.54)
        draw.box(GATPOLY, RBL_GATE_X - 0.18, -2.16, RBL_GATE_X - 0.05, -0.57)   # RBL gate link
        draw.poly_contact(RBL_GATE_X, SNS_Y, wide_x=False)
        draw.stack(RBL_GATE_X, SNS_Y, "RBL")
        draw.box(METAL1, RBL_GATE_X - 0.16, SNS_Y - 0.15, RBL_GATE_X + 0.16, SNS_Y + 0.15)
        draw.box(GATPOLY, PCHB_PAD[0] - 0.15, -2.67, PCHB_PAD[0] + 0.15, -2.37)
        draw.contact(*PCHB_PAD, wide_x=False)
        draw.box(METAL1, PCHB_PAD[0] - 0.15, PCHB_PAD[1] - 0.15, PCHB_PAD[0] + 0.15, PCHB_PAD[1] + 0.15)

        # SNS: both drains, across to the keeper's SNS gate on the left
        draw.box(METAL1, x - 0.08, -1.0, x + 0.08, -1.76)
        draw.box(METAL1, -0.375, SNS_Y - 0.105, x + 0.08, SNS_Y + 0.105)
        draw.box(METAL1, -0.375, SNS_GATE[0] + 0.07, -0.215, SNS_Y)

        # VDD across to the right strap
        draw.box(METAL1, x - 0.08, VDD_LINE - 0.105, CELL_RIGHT + 0.10, VDD_LINE + 0.105)
        draw.via1(CELL_RIGHT, VDD_LINE, net="VDD")

    def keeper(self):
        draw = self.draw
        left, right = FINGERS[0] - FINGER, FINGERS[-1] + FINGER
        draw.box(ACTIV, left, VDD_BAR[0], right, VDD_BAR[1])                  # VDD bar
        for x in FINGERS:
            draw.box(ACTIV, x - FINGER, VDD_BAR[1], x + FINGER, PAD_TOP - 0.30)
        contacts = []
        for first, last in PADS:
            low, high = FINGERS[first] - FINGER, FINGERS[last] + FINGER
            middle = (low + high) / 2
            low, high = min(low, middle - 0.15), max(high, middle + 0.15)
            draw.box(ACTIV, low, PAD_TOP - 0.30, high, PAD_TOP)
            draw.square(CONT, middle, RBL_ROW, CONTACT)
            contacts.append(middle)
        draw.box(METAL1, contacts[0] - 0.13, RBL_ROW - 0.08, contacts[-1] + 0.13, RBL_ROW + 0.08)

        # end of the RBL track
        draw.via1(RBL_GATE_X, RBL_ROW, net="RBL")
        draw.via2(RBL_GATE_X, RBL_ROW, wide_x=False, net="RBL")
        draw.box(METAL2, RBL_GATE_X - 0.10, RBL_ROW - 0.36, RBL_GATE_X + 0.10, RBL_ROW + 0.36, "RBL")

        # SNS gate, contacted at the left end
        draw.box(GATPOLY, -0.445, SNS_GATE[0], right + 0.18, SNS_GATE[1])
        draw.box(GATPOLY, -0.445, SNS_GATE[0], -0.145, SNS_GATE[0] + 0.30)
        draw.contact(-0.295, SNS_GATE[0] + 0.15, wide_x=False)

        # KB gates, one poly each group
        for net, (first, last) in GROUPS.items():
            low, high = FINGERS[first] - FINGER - 0.18, FINGERS[last] + FINGER + 0.18
            draw.box(GATPOLY, low, KB_GATE[0], high, KB_GATE[1])
            pad, via, y = KB_PAD[net], KB_VIA[net], KB_TRACK[net]
            draw.box(GATPOLY, pad - 0.15, y - 0.15, pad + 0.15, y + 0.15)
            draw.square(CONT, pad, y, CONTACT)
            draw.box(METAL1, min(pad, via) - 0.15, y - 0.15, max(pad, via) + 0.15, y + 0.15)
            draw.stack(via, y, net)
            draw.box(METAL3, CELL_LEFT, y - 0.10, CELL_RIGHT, y + 0.10, net)
            draw.label(METAL3, net, CELL_LEFT + 0.3, y)

        # VDD bar contacts under the rail of the first logic row
        for x in (0.18, 0.90, 1.52, 2.14, 2.70):
            draw.square(CONT, x, sum(VDD_BAR) / 2, CONTACT)

        draw.box(PSD, CELL_LEFT, VDD_BAR[0] - 0.18, PSD_RIGHT, -1.51)
        draw.box(NWELL, CELL_LEFT, VDD_BAR[0] - 0.31, NWELL_RIGHT, NWELL_TOP)

    # TRACKS BETWEEN THE ARRAY AND THE ROWS
    def tracks(self):
        draw = self.draw
        # RBL ends on the keeper's contact row. WBL and WBLB stay beside it on
        # Metal3 until past its end, then turn out to their Metal4 spines.
        draw.box(METAL3, TRACK["RBL"][0], RBL_ROW, TRACK["RBL"][1], 0.0, "RBL")
        for net in ("WBL", "WBLB"):
            x, y = SPINE_X[net], TRANSITION[net]
            draw.box(METAL3, TRACK[net][0], y - 0.10, TRACK[net][1], 0.0, net)
            draw.box(METAL3, min(x, centre(net)), y - 0.10, max(x, centre(net)), y + 0.10, net)
            draw.via3(x, y, net)
        draw.box(METAL3, TRACK["VDD"][0], -0.65, TRACK["VDD"][1], 0.0, "VDD")
        draw.via2(CELL_RIGHT, -0.50, wide_x=False, net="VDD")

        # SNS and PCHB leave the sense block on Metal2. PCHB ends at the
        # precharge gate, so its track carries no spine.
        x = SPINE_X["SNS"]
        draw.via1(x, SNS_Y, wide_x=False, net="SNS")
        draw.box(METAL2, x - 0.10, TRANSITION["SNS"], x + 0.10, SNS_Y, "SNS")
        draw.via2(x, TRANSITION["SNS"], wide_x=False, metal3_wide_x=False, net="SNS")
        draw.box(METAL3, x - 0.10, TRANSITION["SNS"] - 0.575, x + 0.10, TRANSITION["SNS"] + 0.145, "SNS")
        draw.square(VIA3, x, TRANSITION["SNS"], VIA)
        draw.box(METAL4, x - 0.10, TRANSITION["SNS"] - 0.145, x + 0.10, TRANSITION["SNS"] + 0.145, "SNS")
        x = PCHB_PAD[0]
        draw.via1(x, PCHB_PAD[1], wide_x=False, net="PCHB")
        draw.box(METAL2, x - 0.10, PCHB_TRACK, x + 0.10, PCHB_PAD[1], "PCHB")
        draw.via2(x, PCHB_TRACK, wide_x=False, metal3_wide_x=True, net="PCHB")
        draw.box(METAL3, CELL_LEFT, PCHB_TRACK - 0.10, CELL_RIGHT, PCHB_TRACK + 0.10, "PCHB")
        draw.label(METAL3, "PCHB", CELL_LEFT + 0.3, PCHB_TRACK)

    # LOGIC ROWS
    def rows(self):
        """Five rows under the keeper: the sense latch, then the write driver."""
        draw = self.draw
        plan = [("latch", False, 0.15, 0.3), ("latch_out", True, 0.6, 1.2), ("data", False, 0.15, 0.3),
                ("data_out", True, 0.15, 0.3), ("drivers", False, 1.0, 0.6)]
        rows, vdd = {}, TOP_VDD
        for name, flip, wn, wp in plan:
            height = Row.height_of(wn, wp)
            if flip:
                row = Row(draw, rows[previous].y0, True, wn, wp)
            else:
                row = Row(draw, vdd - height, False, wn, wp)
            rows[name] = row
            vdd = row.vdd
            previous = name
        self.bottom = min(min(row.y0, row.vdd) for row in rows.values())

        latch = rows["latch"]
        first = latch.clocked_inverter(0.15, 0.3)
        second = latch.clocked_inverter(0.15, 0.15)
        latch_out = rows["latch_out"]
        enable = latch_out.inverter(0.15, 0.3)
        feedback = latch_out.inverter(0.15, 0.3)
        out = latch_out.inverter(0.6, 1.2)
        data_row = rows["data"]
        data = data_row.clocked_inverter(0.15, 0.3)
        data_hold = data_row.clocked_inverter(0.15, 0.15)
        data_out = rows["data_out"].inverter(0.15, 0.3)
        drivers = rows["drivers"]
        left = drivers.nand(1.0, 0.6)
        right = drivers.nand(1.0, 0.6)

        self.rails(rows.values())
        for row in rows.values():
            row.wells()

        # SHARED LINES
        tracks = {"LE": latch.y0, "WCKB": data_row.vdd, "WCK": data_row.y0, "WEN": drivers.vdd}
        for net, y in tracks.items():
            draw.box(METAL3, CELL_LEFT, y - 0.10, CELL_RIGHT, y + 0.10, net)
            draw.label(METAL3, net, CELL_LEFT + 0.3, y)
        draw.label(METAL1, "WD", data["in"].x, data["in"].low)
        draw.label(METAL1, "Q", out["out"].x, (out["out"].low + out["out"].high) / 2)

        spines = {net: [SPINE_X[net], top, top] for net, top in
                  (("WBL", TRANSITION["WBL"]), ("WBLB", TRANSITION["WBLB"]), ("SNS", TRANSITION["SNS"]))}
        router = Router(draw, spines)
        lower = (self.bottom, TOP_VDD)

        def local(net, *nets):
            top = max(pin.high for pin in nets)
            spines[net] = [SPINE_X[net], top, top]

        # SENSE LATCH
        local("LE", first["enable_n"], second["enable_p"])
        local("LEB", first["enable_p"], second["enable_n"])
        router.route("LE", [first["enable_n"], enable["in"]], fixed=tracks["LE"])
        router.route("LE", [second["enable_p"]], lower)
        router.route("LEB", [second["enable_n"], enable["out"]], lower)
        router.route("LEB", [first["enable_p"]], lower)
        router.route("SNS", [first["in"]], lower)
        router.route("X", [first["out"], second["out"], feedback["in"], out["in"]], lower)
        router.route("Y", [feedback["out"], second["in"]], lower)

        # WRITE DRIVER
        # The two clocked inverters take WCK and WCKB on opposite sides, so
        # one pin of each clock reaches its track through a short spine.
        local("WCK", data_hold["enable_p"])
        local("WCKB", data_hold["enable_n"])
        router.route("WCK", [data["enable_n"]], fixed=tracks["WCK"])
        router.route("WCKB", [data["enable_p"]], fixed=tracks["WCKB"])
        router.route("WCK", [data_hold["enable_p"]], lower)
        router.route("WCKB", [data_hold["enable_n"]], lower)
        router.route("WEN", [left["a"], right["a"]], fixed=tracks["WEN"])
        local("DB", data["out"])
        local("D", data_out["out"])
        router.route("DB", [data["out"], data_hold["out"]], lower)
        router.route("DB", [data_out["in"]], lower)
        router.route("DB", [left["b"]], lower)
        router.route("D", [data_out["out"]], lower)
        router.route("D", [data_hold["in"]], lower)
        router.route("D", [right["b"]], lower)
        router.route("WBL", [left["out"]], lower)
        router.route("WBLB", [right["out"]], lower)
        router.finish()

    def rails(self, rows):
        draw, done = self.draw, set()
        rails = [(TOP_VDD, "VDD")]
        for row in rows:
            rails += [(row.y0, "VSS"), (row.vdd, "VDD")]
        for y, net in rails:
            if round(y, 3) in done:
                continue
            done.add(round(y, 3))
            draw.box(METAL1, CELL_LEFT - RAIL_END, y - RAIL_M1, CELL_RIGHT + RAIL_END, y + RAIL_M1)
            edge = CELL_LEFT if net == "VSS" else CELL_RIGHT
            draw.box(ACTIV, edge - 0.15, y - 0.21, edge + 0.15, y + 0.21)
            draw.square(CONT, edge, y, CONTACT)
            draw.via1(edge, y, wide_x=False, net=net)
            if net == "VSS":
                draw.box(PSD, edge - 0.33, y - 0.24, edge + 0.33, y + 0.24)

        # supply straps on the edges, shared with the neighbours
        draw.box(METAL2, CELL_LEFT - STRAP, self.bottom - RAIL_M1, CELL_LEFT + STRAP, 0.0, "VSS")
        draw.box(METAL2, CELL_RIGHT - STRAP, self.bottom - RAIL_M1, CELL_RIGHT + STRAP, -0.355, "VDD")
        draw.box(BOUNDARY, CELL_LEFT, self.bottom, CELL_RIGHT, ROWS * CELL_HEIGHT)


def column(library):
    top = Column(library)
    top.array()
    top.sense()
    top.keeper()
    top.tracks()
    top.rows()
    return top.draw.cell


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "tk_column.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("tomkeep", unit=1e-6, precision=1e-9)
    column(library)
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
