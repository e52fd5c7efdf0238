import importlib.util
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("abut", ROOT / "layout" / "abut.py")
abut = importlib.util.module_from_spec(spec)
spec.loader.exec_module(abut)


def column(path, boundary=True):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("col")
    if boundary:
        cell.add(gdstk.rectangle((-0.5, 0), (1.5, 3), layer=189, datatype=0))
    cell.add(gdstk.rectangle((-0.4, 1), (-0.3, 2), layer=30, datatype=0))      # marker by the left edge
    library.write_gds(path)


# PLACEMENT
def test_middle_copy_is_mirrored_about_its_left_neighbours_right_edge(tmp_path):
    column(tmp_path / "col.gds")
    abut.abutted(tmp_path / "col.gds", "col", tmp_path / "trio.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "trio.gds"))
    top = layout.cell(abut.TOP)
    markers = db.Region(top.begin_shapes_rec(layout.find_layer(30, 0)))
    lefts = sorted(round(polygon.bbox().left * layout.dbu, 3) for polygon in markers.each())
    assert lefts == [-0.4, 3.3, 3.6]


def test_column_without_boundary_fails(tmp_path):
    column(tmp_path / "col.gds", boundary=False)
    with pytest.raises(abut.AbutError):
        abut.abutted(tmp_path / "col.gds", "col", tmp_path / "trio.gds")


def test_missing_cell_fails(tmp_path):
    column(tmp_path / "col.gds")
    with pytest.raises(abut.AbutError):
        abut.abutted(tmp_path / "col.gds", "tk_column", tmp_path / "trio.gds")


# REPORTS
def report(path, categories):
    items = "".join(f"<item><tags/><category>'{name}'</category><cell>{abut.TOP}</cell></item>" for name in categories)
    path.write_text(f"<?xml version='1.0'?><report-database><categories/><items>{items}</items></report-database>")
    return path


def test_violations_are_counted_by_rule(tmp_path):
    path = report(tmp_path / "two.lyrdb", ["M2.b", "pSD.b", "M2.b"])
    assert abut.count(path) == {"M2.b": 2, "pSD.b": 1}


def test_clean_report_counts_nothing(tmp_path):
    assert abut.count(report(tmp_path / "clean.lyrdb", [])) == {}


def test_missing_report_fails(tmp_path):
    with pytest.raises(abut.AbutError):
        abut.count(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "garbled.lyrdb"
    path.write_text("<report-database><items><item>")
    with pytest.raises(abut.AbutError):
        abut.count(path)


def test_missing_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert abut.main(["abut", str(tmp_path / "none.gds")]) == 1
