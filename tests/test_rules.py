import importlib.util
import math
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def write(path, shapes, labels=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for text, (layer, texttype), x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    library.write_gds(path)
    return rules.load(path, "case")


def tie(x, y):
    return [((1, 0), (x, y, x + 0.3, y + 0.3)), ((14, 0), (x - 0.1, y - 0.1, x + 0.4, y + 0.4)),
            ((6, 0), (x + 0.07, y + 0.07, x + 0.23, y + 0.23))]


# LU.B
def test_tie_too_far(tmp_path):
    layout, cell = write(tmp_path / "far.gds", [((1, 0), (0, 0, 1, 1))] + tie(30, 0))
    assert rules.tie_distance(layout, cell) == pytest.approx(math.hypot(30.0, 0.7), abs=0.01)


@pytest.mark.parametrize("order", [(5, 12), (12, 5)])
def test_tie_distance_takes_the_farthest_area(tmp_path, order):
    areas = [((1, 0), (-gap - 1, 0, -gap, 1)) for gap in order]
    layout, cell = write(tmp_path / "two.gds", areas + tie(0, 0.3))
    assert rules.tie_distance(layout, cell) == pytest.approx(math.hypot(13.0, 0.4), abs=0.01)


def test_uncontacted_tie_is_no_tie(tmp_path):
    shapes = [((1, 0), (0, 0, 1, 1)), ((1, 0), (3, 0, 3.3, 0.3)), ((14, 0), (2.9, -0.1, 3.4, 0.4))]
    layout, cell = write(tmp_path / "bare.gds", shapes)
    with pytest.raises(rules.RuleError):
        rules.tie_distance(layout, cell)


# WIDE LINES
def test_wide_line_too_close(tmp_path):
    shapes = [((8, 0), (0, 0, 0.5, 5)), ((8, 0), (0.7, 0, 0.9, 5))]
    layout, cell = write(tmp_path / "close.gds", shapes)
    assert rules.wide_spacing(layout, cell, (8, 0), 0.30, 1.0) == (1, pytest.approx(0.2))


@pytest.mark.parametrize("gaps", [(0.30, 0.25), (0.25, 0.30)])
def test_wide_line_takes_the_smallest_space(tmp_path, gaps):
    left, right = gaps
    shapes = [((10, 0), (0, 0, 0.5, 5)), ((10, 0), (-left - 0.2, 0, -left, 5)), ((10, 0), (0.5 + right, 0, 0.7 + right, 5))]
    layout, cell = write(tmp_path / "sides.gds", shapes)
    assert rules.wide_spacing(layout, cell, (10, 0), 0.39, 1.0) == (1, pytest.approx(0.25))


def test_short_run_and_narrow_lines_are_not_counted(tmp_path):
    shapes = [((8, 0), (0, 0, 0.5, 5)), ((8, 0), (0.7, 0, 0.9, 0.8)), ((8, 0), (3, 0, 3.2, 5)), ((8, 0), (3.4, 0, 3.6, 5))]
    layout, cell = write(tmp_path / "short.gds", shapes)
    count, space = rules.wide_spacing(layout, cell, (8, 0), 0.30, 1.0)
    assert count == 1 and space == pytest.approx(2.5)


def test_layer_without_wide_lines_gives_no_space(tmp_path):
    layout, cell = write(tmp_path / "narrow.gds", [((30, 0), (0, 0, 0.2, 5)), ((30, 0), (0.41, 0, 0.61, 5))])
    assert rules.wide_spacing(layout, cell, (30, 0), 0.39, 1.0) == (0, None)


# TRACK ORDER
def tracks(order):
    shapes, labels = [], []
    for index, name in enumerate(order):
        x = index * 0.5
        shapes.append(((30, 0), (x, 0, x + 0.2, 10)))
        labels.append((name, (63, 0), x + 0.1, 5))
    return shapes, labels


def test_track_order_held(tmp_path):
    layout, cell = write(tmp_path / "good.gds", *tracks(["VSS", "WBL", "RBL", "WBLB", "VDD"]))
    assert rules.track_faults(layout, cell) == []


@pytest.mark.parametrize("order, faces, outer", [(["VSS", "WBL", "RBL", "VDD", "WBLB"], "VDD", "WBLB"),
                                                (["WBL", "VSS", "RBL", "WBLB", "VDD"], "VSS", "WBL")])
def test_track_order_faults(tmp_path, order, faces, outer):
    layout, cell = write(tmp_path / "bad.gds", *tracks(order))
    faults = rules.track_faults(layout, cell)
    assert len(faults) == 2
    assert f"RBL faces {faces}" in faults[0] and faults[1].endswith(f"carries {outer}")


# ARRAY EDGES
def crossing(name, layer, y0, y1, x0=0.0, x1=4.2):
    return [((layer, 0), (x0, y0, x1, y1))], [(name, (layer, 25), (x0 + x1) / 2, (y0 + y1) / 2)]


def edges(tmp_path, *lines):
    shapes, labels = [((189, 0), (0, 0, 4.2, 10))], []
    for line in lines:
        shapes += line[0]
        labels += line[1]
    return write(tmp_path / "edges.gds", shapes, labels)


def test_lines_cross_from_edge_to_edge(tmp_path):
    layout, cell = edges(tmp_path, crossing("LE", 30, 2.0, 2.2), crossing("RWL0", 10, 5.0, 5.2))
    assert rules.edge_faults(layout, cell, ["LE", "RWL0"]) == []


@pytest.mark.parametrize("x0, x1, side", [(0.3, 4.2, "left"), (0.0, 3.9, "right")])
def test_line_stopping_short_is_caught(tmp_path, x0, x1, side):
    layout, cell = edges(tmp_path, crossing("WEN", 30, 2.0, 2.2, x0, x1))
    assert rules.edge_faults(layout, cell, ["WEN"]) == [f"WEN stops short of the {side} edge"]


def test_write_driver_lines_are_checked():
    assert {"WEN", "WCK", "WCKB", "PCHB", "LE"} <= set(rules.EDGE_NETS)
    assert "CS" not in rules.EDGE_NETS


def test_line_that_jogs_is_caught(tmp_path):
    shapes = [((30, 0), (0, 2.0, 2.2, 2.2)), ((30, 0), (2.0, 2.0, 2.2, 3.0)), ((30, 0), (2.0, 2.8, 4.2, 3.0))]
    layout, cell = edges(tmp_path, (shapes, [("KB0", (30, 25), 1.0, 2.1)]))
    assert rules.edge_faults(layout, cell, ["KB0"]) == ["KB0 meets the edges at different heights"]


def test_unlabelled_line_is_a_fault(tmp_path):
    layout, cell = edges(tmp_path, crossing("LE", 30, 2.0, 2.2))
    assert rules.edge_faults(layout, cell, ["LE", "PCHB"]) == ["PCHB has no labelled line"]


def test_cell_without_boundary_fails(tmp_path):
    shapes, labels = crossing("LE", 30, 2.0, 2.2)
    layout, cell = write(tmp_path / "open.gds", shapes, labels)
    with pytest.raises(rules.RuleError):
        rules.edge_faults(layout, cell, ["LE"])


# INPUTS
def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.load(tmp_path / "none.gds")
    assert rules.main(["rules", str(tmp_path / "none.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02X" + bytes(range(200)))
    with pytest.raises(rules.RuleError):
        rules.load(path)
    assert rules.main(["rules", str(path)]) == 1


# EXTRACTED NETLIST
def test_netlist_must_hold_the_drawn_gates(tmp_path):
    layout, cell = write(tmp_path / "one.gds", [((1, 0), (0, 0, 1, 0.3)), ((5, 0), (0.4, -0.2, 0.53, 0.5))])
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text(".subckt case a b\nX0 a g b b sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    bad.write_text(".subckt case a b\nX0 a g b b sg13_lv_nmos w=0.3u l=0.13u\nX1 a g b b sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    rules.same_devices(layout, cell, good, "case")
    with pytest.raises(rules.RuleError):
        rules.same_devices(layout, cell, bad, "case")
