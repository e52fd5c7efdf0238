import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import column_wire  # noqa: E402

NETLIST = """* tk_column, extracted
.subckt other A B
C0 A B 5e-15
.ends other
.subckt tk_column RBL PCHB VSS
C1 rbl PCHB 2e-15
C2 rbl VSS 3f
C3 PCHB VSS 4.5e-15
.ends tk_column
"""


def write(tmp_path, text):
    path = tmp_path / "tk_column.spice"
    path.write_text(text)
    return path


def test_wire_sums_both_ends_inside_the_cell(tmp_path):
    totals = column_wire.wire(write(tmp_path, NETLIST))
    assert totals["rbl"] == pytest.approx(5e-15)
    assert totals["pchb"] == pytest.approx(6.5e-15)
    assert "a" not in totals


def test_value_units():
    assert column_wire.value("3f") == pytest.approx(3e-15)
    assert column_wire.value("2.5e-17") == pytest.approx(2.5e-17)
    assert column_wire.value("0.1p") == pytest.approx(1e-13)


@pytest.mark.parametrize("text", ["1.2x", "fF", "1e-15q"])
def test_value_garbled(text):
    with pytest.raises(SystemExit):
        column_wire.value(text)


def test_wire_missing_cell(tmp_path):
    with pytest.raises(SystemExit, match="no subcircuit"):
        column_wire.wire(write(tmp_path, NETLIST.replace("tk_column", "tk_other")))


def test_wire_short_line(tmp_path):
    with pytest.raises(SystemExit, match="short"):
        column_wire.wire(write(tmp_path, NETLIST.replace("C3 PCHB VSS 4.5e-15", "C3 PCHB 4.5e-15")))


@pytest.mark.parametrize("table", [{"rbl": 5.5, "pchb": 6.5}, {"rbl": 5.0, "pchb": 7.15}])
def test_largest_deviation_in_either_line(tmp_path, monkeypatch, capsys, table):
    monkeypatch.setattr(column_wire, "LINES", {"rbl": ["rbl"], "pchb": ["pchb"]})
    monkeypatch.setattr(column_wire, "COLUMN_WIRE_FF", table)
    monkeypatch.setattr(column_wire, "copied_wire", lambda: [5e-15, 5e-15])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, NETLIST)))
    column_wire.main()
    assert "wire_deviation_pct = 10" in capsys.readouterr().out


def test_missing_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        column_wire.main()


def test_copied_bitline_off_the_extraction(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(column_wire, "LINES", {"rbl": ["rbl"]})
    monkeypatch.setattr(column_wire, "COLUMN_WIRE_FF", {"rbl": 5.0})
    monkeypatch.setattr(column_wire, "copied_wire", lambda: [5e-15, 4e-15])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, NETLIST)))
    column_wire.main()
    assert "wire_deviation_pct = 20" in capsys.readouterr().out


def test_lines_of_the_write_driver_and_bitlines():
    assert {"rbl", "wbl", "wblb", "pchb", "le", "wen", "wck", "wckb"} <= set(column_wire.LINES)
    assert "cs" not in column_wire.LINES
    assert set(column_wire.LINES) <= set(column_wire.COLUMN_WIRE_FF)


def test_line_without_bench_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(column_wire, "LINES", {"rbl": ["rbl"], "pchb": ["pchb"]})
    monkeypatch.setattr(column_wire, "COLUMN_WIRE_FF", {"rbl": 5.0})
    monkeypatch.setattr(column_wire, "copied_wire", lambda: [5e-15, 5e-15])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, NETLIST)))
    with pytest.raises(SystemExit, match="no figure for pchb"):
        column_wire.main()


def test_write_bitline_summed_from_its_own_net(tmp_path, monkeypatch, capsys):
    text = NETLIST.replace("C3 PCHB VSS 4.5e-15", "C3 PCHB VSS 4.5e-15\nC4 wbl VSS 15f\nC5 WBL rbl 1f")
    monkeypatch.setattr(column_wire, "LINES", {"wbl": ["wbl"]})
    monkeypatch.setattr(column_wire, "COLUMN_WIRE_FF", {"wbl": 8.0})
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, text)))
    column_wire.main()
    out = capsys.readouterr().out
    assert "wbl_ff = 16" in out and "wire_deviation_pct = 50" in out
