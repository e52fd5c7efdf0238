"""Run the kit's DRC on three columns placed side by side as in the array.

Usage: $PYTHON_EXE layout/abut.py [build/gds/tk_column.gds] [tk_column]
"""
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rules  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
TOP = "tk_column_abut"

# The runs that signoff makes on a single column: back end flat, front end
# deep, and the deck of extra rules.
RUNS = [
    ("back", DRC / "ihp-sg13g2.drc", ["run_mode=flat", "no_feol=true"]),
    ("front", DRC / "ihp-sg13g2.drc", ["run_mode=deep", "no_beol=true", "no_offgrid=true", "no_angle=true",
                                        "no_pin=true", "no_forbidden=true"]),
    ("extra", DRC / "rule_decks" / "sg13g2_maximal.drc", ["run_mode=flat"]),
]


class AbutError(Exception):
    pass


def abutted(gds, name, out):
    """Write three copies of the column, the middle one mirrored about its right edge, into out."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AbutError(f"{gds} is no readable GDS: {error}") from None
    column = layout.cell(name)
    if column is None:
        raise AbutError(f"{gds} has no cell {name}")
    boundary = layout.find_layer(189, 0)
    if boundary is None:
        raise AbutError(f"{name} has no boundary")
    box = db.Region(column.begin_shapes_rec(boundary)).bbox()
    if box.empty():
        raise AbutError(f"{name} has no boundary")
    pitch = box.width()
    trio = layout.create_cell(TOP)
    trio.insert(db.CellInstArray(column.cell_index(), db.Trans(0, 0)))
    trio.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.M90, db.Vector(2 * box.right, 0))))
    trio.insert(db.CellInstArray(column.cell_index(), db.Trans(2 * pitch, 0)))
    layout.write(str(out))


def count(report):
    """Violations in a KLayout report database."""
    if not Path(report).is_file():
        raise AbutError(f"{report} was not written")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AbutError(f"{report} is no report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise AbutError(f"{report} is no report database")
    found = {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip("'")
        found[category] = found.get(category, 0) + 1
    return found


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "tk_column.gds"
    name = argv[2] if len(argv) > 2 else "tk_column"
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "abut")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trio = folder / f"{TOP}.gds"
    try:
        if not gds.is_file():
            raise AbutError(f"{gds} does not exist")
        if os.environ.get("SIGNOFF_NETLIST"):
            rules.same_devices(*rules.load(gds, name), os.environ["SIGNOFF_NETLIST"], name)
        abutted(gds, name, trio)
        total = 0
        for run, deck, options in RUNS:
            report = folder / f"{run}.lyrdb"
            report.unlink(missing_ok=True)
            command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={trio}", "-rd", f"report={report}",
                       "-rd", f"topcell={TOP}", "-rd", f"top_cell={TOP}", "-rd", "thr=1", "-rd", "threads=1",
                       "-rd", "no_recommended=false", "-rd", f"log={folder / run}.log"]
            for option in options:
                command += ["-rd", option]
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            if result.returncode:
                raise AbutError(f"the {run} DRC run exited with {result.returncode}: {result.stderr[-400:]}")
            for category, number in sorted(count(report).items()):
                print(f"# {run} {category}: {number}")
                total += number
        print(f"abutment_drc_errors = {total}")
    except (AbutError, rules.RuleError) as error:
        print(f"abut: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
