import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro_power  # noqa: E402

COLUMN = """* tk_column, extracted
.subckt tk_column RWL0 PCHB KB0 LE WD WEN WCK WCKB Q VDD VSS
X0 VDD sb0 s0 VDD sg13_lv_pmos w=0.15u l=0.26u
X1 wbl WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X2 xwd_db WCKB xwd_dip1 VDD sg13_lv_pmos w=0.3u l=0.13u
X3 xpk_k0 KB0 VDD VDD sg13_lv_pmos w=0.15u l=6u
X4 net_1_0 KB0 VDD VDD sg13_lv_pmos w=0.15u l=6u
X5 rbl SNS net_1_0 VDD sg13_lv_pmos w=0.15u l=0.13u
X6 rbl PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X7 SNS rbl VDD VDD sg13_lv_pmos
+ w=0.6u l=0.13u
X8 xsl_leb LE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X9 Q xsl_x VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X10 wbl WWL0 s0 VSS sg13_lv_nmos w=0.15u l=0.13u
C0 rbl VDD 0.1f
.ends tk_column
"""

BLOCKS = {"X0": "cells", "X1": "write_drivers", "X2": "write_drivers", "X3": "keepers", "X4": "keepers",
          "X5": "keepers", "X6": "rbl_restore", "X7": "sense_latches", "X8": "sense_latches", "X9": "sense_latches"}


def lines_by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip()}


# EXTRACTED COLUMN

def test_column_devices_go_to_their_blocks():
    text, counts = macro_power.split_column(COLUMN)
    lines = lines_by_name(text)
    for name, block in BLOCKS.items():
        words = lines[name].split()
        assert "VDD" not in words[1:5], name
        assert macro_power.node(block) in words[1:5], name
    assert counts == {"cells": 1, "write_drivers": 2, "keepers": 3, "rbl_restore": 1, "sense_latches": 3}


def test_column_keeps_what_has_no_supply():
    text, _ = macro_power.split_column(COLUMN)
    lines = lines_by_name(text)
    assert lines["X10"] == "X10 wbl WWL0 s0 VSS sg13_lv_nmos w=0.15u l=0.13u"
    assert lines["C0"] == "C0 rbl VDD 0.1f"
    assert lines[".subckt"].split()[-2:] == ["VDD", "VSS"]


def test_column_device_of_no_block_fails():
    with pytest.raises(macro_power.ProbeError, match="X11"):
        macro_power.split_column(COLUMN.replace(".ends", "X11 mystery other VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends"))


def test_netlist_without_the_column_fails():
    with pytest.raises(macro_power.ProbeError, match="no subcircuit tk_column"):
        macro_power.split_column(COLUMN.replace("tk_column", "tk_other"))


# SUBCIRCUITS BY NAME

CLOCK = """.subckt tk_clock CLK PCHB VDD VSS
XP2P PCHB PI VDD VDD sg13_lv_pmos w=3u l=0.13u
XP2N PCHB PI VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XEOP LE EN VDD VDD sg13_lv_pmos w=7.2u l=0.13u
XLRD RD PCH PCHB RDL RDQB VDD VSS tk_latch
.ends tk_clock
"""


def test_clock_devices_by_name():
    text, counts = macro_power.split_by_name(CLOCK, "tk_clock", macro_power.CLOCK_RULES)
    lines = lines_by_name(text)
    assert lines["XP2P"].split()[3:5] == ["vdd_pchb_driver"] * 2
    assert lines["XP2N"].split()[3:5] == ["VSS", "VSS"]
    assert lines["XEOP"].split()[3] == "vdd_le_driver"
    assert lines["XLRD"].split()[6] == "vdd_clock"
    assert counts == {"pchb_driver": 1, "le_driver": 1, "clock": 1}


def test_instance_without_a_rule_is_kept():
    macro = ".subckt tk_macro CLK VDD VSS\nXTIM TWL PCHB\n+ KB2 KB1 KB0 TSNS VDD VSS tk_sense_timer\nXARR A VDD VSS tk_array\n.ends\n"
    text, counts = macro_power.split_by_name(macro, "tk_macro", macro_power.MACRO_RULES, instances=True)
    lines = lines_by_name(text)
    assert lines["XTIM"].split()[-3:] == ["vdd_timer", "VSS", "tk_sense_timer"]
    assert lines["XARR"] == "XARR A VDD VSS tk_array"
    assert counts == {"timer": 1}


def test_device_without_a_rule_fails():
    with pytest.raises(macro_power.ProbeError, match="XZZ"):
        macro_power.split_by_name(".subckt cell A VDD VSS\nXZZ A A VDD VDD sg13_lv_pmos\n.ends\n", "cell", [])


def test_missing_subcircuit_fails():
    with pytest.raises(macro_power.ProbeError, match="no subcircuit tk_clock"):
        macro_power.split_by_name(CLOCK.replace("tk_clock", "tk_other"), "tk_clock", macro_power.CLOCK_RULES)


# AVERAGE

def test_average_of_a_square_wave():
    time = np.array([0, 1, 1.0001, 2, 2.0001, 3, 3.0001, 4]) * 1e-9
    current = np.array([1, 1, 3, 3, 1, 1, 3, 3]) * 1e-6
    assert macro_power.average(time, current, 0, 4e-9) == pytest.approx(2e-6, rel=1e-3)
    assert macro_power.average(time, current, 1.5e-9, 2e-9) == pytest.approx(3e-6, rel=1e-3)
