import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_check  # noqa: E402

NETLIST = """* tk_column, extracted
.subckt tk_column RWL1 RWL0 PCHB VDD VSS
X0 rbl RWL1 xc1_rs VSS sg13_lv_nmos ad=0.111p pd=1.34u as=27f ps=0.48u w=0.3u l=0.13u
X1 xc0_rs RWL0 rbl VSS sg13_lv_nmos ad=27f pd=0.48u as=0.111p ps=1.34u w=0.3u l=0.13u
X2 rbl PCHB VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u
+ w=0.6u l=0.13u
Cw0 RWL1 rbl 1.7e-16
Cw1 rbl VSS 2f
Cw2 rbl s0 0.5f
Cw3 PCHB VSS 1f
.ends tk_column
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# MEAN CURRENT OVER THE SWING

def test_swing_mean_of_a_line_is_its_middle():
    sweep = np.linspace(0, 1.2, 241)
    assert model_check.swing_mean(sweep, 10e-6 * sweep, 0.6, 1.2) == pytest.approx(9e-6, rel=1e-6)


def test_swing_mean_between_samples():
    sweep = np.linspace(0, 1.0, 11)
    assert model_check.swing_mean(sweep, np.full(11, 3e-6), 0.53, 0.97) == pytest.approx(3e-6)


# RBL OF THE EXTRACTED COLUMN

def test_rbl_variants(tmp_path, monkeypatch):
    monkeypatch.setattr(model_check, "DRAWN_ROWS", 2)
    text, shared = model_check.rbl_variants(write(tmp_path, NETLIST))
    whole, bare = text.split(".ends tk_column_rbl\n")
    assert whole.startswith(".subckt tk_column_rbl RWL1 RWL0 PCHB VDD VSS rbl")
    assert "X0 rbl RWL1 xc1_rs" in whole and "Cw0 RWL1 rbl" in whole and "Cw2 rbl s0" in whole
    assert "X0 VDD RWL1 xc1_rs" in bare and "X1 xc0_rs RWL0 VDD" in bare
    assert "Cw0" not in bare and "Cw2" not in bare and "Cw1 rbl VSS" in bare
    assert "X2 rbl PCHB VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u" in bare
    assert shared == pytest.approx(2e-15)


def test_rbl_variants_counts_the_rows(tmp_path):
    with pytest.raises(model_check.CheckError, match="read-access devices"):
        model_check.rbl_variants(write(tmp_path, NETLIST))


def test_rbl_variants_without_the_column(tmp_path):
    with pytest.raises(model_check.CheckError, match="no complete tk_column"):
        model_check.rbl_variants(write(tmp_path, NETLIST.replace(".ends tk_column\n", "")))


# PRINTED FIGURES

@pytest.mark.parametrize("name, label, value", [
    ("c_rbl_row", "c_rbl_row_ff", 0.9e-15 * 1e15), ("i_leak", "i_leak_pa", 0.9e-15 * 1e12),
    ("t_dummy", "t_dummy_ns", 0.9e-15 * 1e9), ("timer_loads", "timer_loads", 0.9e-15)])
def test_scaled(name, label, value):
    assert model_check.scaled(name, 0.9e-15) == (label, pytest.approx(value))


def test_scaled_unknown():
    with pytest.raises(model_check.CheckError):
        model_check.scaled("gain", 1.0)


# MODEL

def test_model_commits_code_one_at_the_kit_leakage(tmp_path):
    assert model_check.model_code(tmp_path, {}, 1.2) == (1, 0)


def test_model_code_rises_with_the_replica_leakage(tmp_path):
    codes = [model_check.model_code(tmp_path, {}, 1.2, scale=scale)[0] for scale in (1.0, 2.5e4, 5e4, 1e6)]
    assert codes == sorted(codes) and len(set(codes)) == 4 and codes[0] == 1 and codes[-1] == 7


def test_model_reads_the_column_sequence(tmp_path):
    values = model_check.model_reads(tmp_path, {}, 1.2, 1)
    assert len(values["access_ns"]) == 3
    assert max(values["access_ns"]) == pytest.approx(max(values["le_ns"]) + 0.3881, abs=1e-3)


def test_model_read_with_the_keeper_winning_fails(tmp_path):
    with pytest.raises(model_check.CheckError, match="the model read"):
        model_check.model_reads(tmp_path, {"i_read": 0.1e-6}, 1.2, 1)
