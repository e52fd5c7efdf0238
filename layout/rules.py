"""Measure LU.b, the wide-line spacing rules, the read bitline's track order and the lines that cross the column on a GDS.

Usage: python3 layout/rules.py [build/gds/tk_column.gds] [tk_column]
"""
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TEXT = (63, 0)
METAL3 = (30, 0)
SUPPLIES = {"VDD", "VSS"}
SHIELDS = {"WBL", "WBLB"}
REACH = 10.0          # um searched for the space beside a wide line
TRACK_REACH = 4.2     # um searched for RBL's neighbours, one column pitch

# layer, drawing, label layers, min width (exclusive), min run (exclusive), space
WIDE_RULES = [
    ("m1", (8, 0), 0.30, 1.0, 0.22),
    ("m1_10um", (8, 0), 10.0, 10.0, 0.60),
    *[(f"m{n}", (layer, 0), 0.39, 1.0, 0.24) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    *[(f"m{n}_10um", (layer, 0), 10.0, 10.0, 0.60) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    ("tm2", (134, 0), 5.0, 50.0, 5.0),
]
LABELS = {METAL3: [(30, 25), (30, 2), TEXT]}
METALS = [((layer, 0), [(layer, 25), (layer, 2)]) for layer in (8, 10, 30, 50)]
BOUNDARY = (189, 0)
EDGE_NETS = [f"{kind}{row}" for kind in ("RWL", "WWL") for row in range(16)] + \
    ["PCHB", "LE", "WEN", "WCK", "WCKB", "KB2", "KB1", "KB0"]


class RuleError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is no readable GDS: {error}") from None
    cells = [layout.cell(top)] if top else list(layout.each_top_cell())
    if top and layout.cell(top) is None or not top and len(cells) != 1:
        raise RuleError(f"{path} has no single top cell {top or ''}".strip())
    cell = layout.cell(top) if top else layout.cell(cells[0])
    if cell.bbox().empty():
        raise RuleError(f"{path} holds no shapes in {cell.name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layers):
    found = []
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.append((text.string, text.position()))
    return found


# LU.B
def tie_distance(layout, cell):
    """Largest distance, in um, from any part of N+ Activ outside NWell to a contacted substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    contacts = region(layout, cell, CONT)
    ties = ((activ & psd) - nwell).interacting(contacts)
    n_plus = (activ - psd) - nwell
    if n_plus.is_empty():
        raise RuleError("no N+ Activ outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError("no contacted substrate tie")
    boxes = [polygon.bbox() for polygon in ties.each()]
    worst = 0.0
    for polygon in n_plus.each():
        for point in sample(polygon, step=int(0.25 / layout.dbu)):
            nearest = min(box_distance(box, point) for box in boxes)
            worst = max(worst, nearest)
    return worst * layout.dbu


def sample(polygon, step):
    """The polygon's corners and points along its edges every step."""
    for edge in polygon.each_edge():
        count = max(1, math.ceil(edge.length() / step))
        for k in range(count):
            yield db.Point(edge.p1.x + (edge.p2.x - edge.p1.x) * k // count,
                           edge.p1.y + (edge.p2.y - edge.p1.y) * k // count)


def box_distance(box, point):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return math.hypot(dx, dy)


# WIDE LINES
def wide_spacing(layout, cell, layer, width, run):
    """(wide lines, smallest space beside one or None) in um, over a parallel run above run."""
    metal = region(layout, cell, layer)
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    count = wide.count()
    if not count:
        return 0, None
    pairs = metal.space_check(int(REACH / layout.dbu), False, db.Region.Projection, None,
                              int(round(run / layout.dbu)) + 1, None)
    beside = [pair.distance() for pair in pairs.each()
              if any(db.Edges([edge]).interacting(wide).count() for edge in (pair.first, pair.second))]
    return count, min(beside) * layout.dbu if beside else None


# TRACK ORDER
def track_faults(layout, cell):
    """Metal3 neighbours of RBL that are not WBL or WBLB, and outermost tracks beside it that carry no supply."""
    metal = region(layout, cell, METAL3)
    names = {}
    for text, point in texts(layout, cell, LABELS[METAL3]):
        for polygon in metal.each():
            if polygon.inside(point) or polygon.bbox().contains(point) and db.Region(polygon).interacting(
                    db.Region(db.Box(point, point).enlarged(1, 1))).count():
                names.setdefault(polygon, set()).add(text)
    bitline = [polygon for polygon, found in names.items() if "RBL" in found]
    if len(bitline) != 1:
        raise RuleError(f"{len(bitline)} Metal3 shapes are named RBL; one is expected")
    rbl = db.Region(bitline[0])
    span = bitline[0].bbox()
    others = metal - rbl
    pairs = rbl.separation_check(others, int(TRACK_REACH / layout.dbu), False, db.Region.Projection)
    faults = []
    for pair in pairs.each():
        if pair.first.dx() != 0:
            continue                # an end of RBL, not a side that runs beside another track
        neighbour = [polygon for polygon in others.each() if db.Region(polygon).interacting(db.Edges([pair.second])).count()]
        found = set().union(*(names.get(polygon, set()) for polygon in neighbour))
        if not found & SHIELDS or found - SHIELDS:
            faults.append(f"RBL faces {'/'.join(sorted(found)) or 'an unnamed shape'} at {pair.second.bbox().center()}")
    alongside = [polygon for polygon in metal.each() if polygon.bbox().top > span.bottom and polygon.bbox().bottom < span.top]
    for edge in (min(alongside, key=lambda p: p.bbox().left), max(alongside, key=lambda p: p.bbox().right)):
        if not names.get(edge, set()) & SUPPLIES:
            faults.append(f"the outermost track at {edge.bbox().center()} carries {'/'.join(sorted(names.get(edge, set()))) or 'no name'}")
    return faults


# ARRAY EDGES
def edge_faults(layout, cell, nets):
    """Lines of nets that do not cross the cell's boundary from its left edge to its right one at one height."""
    boundary = region(layout, cell, BOUNDARY)
    if boundary.is_empty():
        raise RuleError(f"{cell.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = boundary.bbox()
    found = {}
    for drawing, labels in METALS:
        metal = region(layout, cell, drawing)
        for text, point in texts(layout, cell, labels):
            if text in nets:
                line = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
                if not line.is_empty():
                    found[text] = line
    faults = [f"{net} has no labelled line" for net in nets if net not in found]
    for net, line in found.items():
        sides = []
        for x in (box.left, box.right - 1):
            piece = line & db.Region(db.Box(x, box.bottom, x + 1, box.top))
            sides.append([(sliver.bbox().bottom, sliver.bbox().top) for sliver in piece.each()])
        if not sides[0] or not sides[1]:
            faults.append(f"{net} stops short of the {'left' if not sides[0] else 'right'} edge")
        elif sorted(sides[0]) != sorted(sides[1]):
            faults.append(f"{net} meets the edges at different heights")
    return faults


# EXTRACTED NETLIST
def same_devices(layout, cell, netlist, name):
    """The extracted subcircuit has one MOS for every gate drawn, so the GDS measured is the one simulated."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RuleError(f"{netlist} has no subcircuit {name}")
    devices = len(re.findall(r"^[xm]\S*\s.*\bsg13_lv_[np]mos\b", body[1], re.M | re.I))
    gates = (region(layout, cell, (5, 0)) & region(layout, cell, ACTIV)).count()
    if devices != gates:
        raise RuleError(f"{netlist} holds {devices} MOS in {name}, the GDS {gates} gates")


def main(argv):
    path = argv[1] if len(argv) > 1 else ROOT / "build" / "gds" / "tk_column.gds"
    top = argv[2] if len(argv) > 2 else "tk_column"
    try:
        layout, cell = load(path, top)
        if os.environ.get("SIGNOFF_NETLIST"):
            same_devices(layout, cell, os.environ["SIGNOFF_NETLIST"], top)
        print(f"tie_distance_um = {tie_distance(layout, cell):.3f}")
        for name, layer, width, run, _space in WIDE_RULES:
            count, space = wide_spacing(layout, cell, layer, width, run)
            print(f"{name}_wide_lines = {count}")
            if space is not None:
                print(f"{name}_wide_space_um = {space:.3f}")
        faults = track_faults(layout, cell)
        for fault in faults:
            print(f"# {fault}")
        print(f"track_faults = {len(faults)}")
        faults = edge_faults(layout, cell, EDGE_NETS)
        for fault in faults:
            print(f"# {fault}")
        print(f"edge_faults = {len(faults)}")
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
