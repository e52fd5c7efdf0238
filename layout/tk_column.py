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

    def via2(self, x, y, wide_x=True):
        self.square(VIA2, x, y, VIA)
        ex, ey = (0.05, 0.005) if wide_x else (0.005, 0.05)
        for layer in (METAL2, METAL3):
            self.box(layer, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey)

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


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "tk_column.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("tomkeep", unit=1e-6, precision=1e-9)
    bitcell(library)
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
