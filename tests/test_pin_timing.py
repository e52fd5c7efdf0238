import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pin_timing  # noqa: E402
from tomkeep import schedule  # noqa: E402


def edges(text):
    """(start in ns, level) of each move of a pwl source."""
    points = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    pairs = list(zip(points[::2], points[1::2]))[1:]
    return [(float(pairs[i][0].rstrip("n")), pairs[i + 1][1]) for i in range(0, len(pairs), 2)]


# SOURCES

def test_pin_moves_after_the_rising_edge():
    text = pin_timing.source("a0", {7: 1, 11: 0})
    assert edges(text) == [(pytest.approx(schedule.rise(7) * 1e9 + 0.13), "{vdd}"),
                           (pytest.approx(schedule.rise(11) * 1e9 + 0.13), "0")]
    assert "Ra0 a0s a0 100" in text


def test_late_pin_moves_its_setup_before_the_falling_edge():
    setup = 0.4e-9
    moves = edges(pin_timing.source("we", {7: 1, pin_timing.PROBE_CYCLE: 0}, late=setup))
    assert moves[0][0] == pytest.approx(schedule.rise(7) * 1e9 + 0.13)
    assert moves[1][0] == pytest.approx((schedule.fall(pin_timing.PROBE_CYCLE) - setup) * 1e9)


def test_negative_setup_moves_after_the_falling_edge():
    moves = edges(pin_timing.source("d0", {pin_timing.PROBE_CYCLE: 1}, late=-0.2e-9))
    assert moves[0][0] == pytest.approx(schedule.fall(pin_timing.PROBE_CYCLE) * 1e9 + 0.2)


def test_probe_writes_opposite_data_to_a_new_word():
    sequence = pin_timing.accesses()
    probe = next(access for access in sequence if access.cycle == pin_timing.PROBE_CYCLE)
    last = [access for access in sequence if access.write and access.cycle < probe.cycle][-1]
    assert probe.write and probe.address != last.address and probe.data == last.data ^ 0b11
    assert pin_timing.OLD_ROW ^ pin_timing.NEW_ROW == 0b1111
    reads = [access.address for access in sequence if not access.write and access.cycle > probe.cycle]
    assert sorted(reads) == sorted([pin_timing.OLD_ROW, pin_timing.NEW_ROW])
    assert probe.cycle - 1 not in [access.cycle for access in sequence]


def test_data_probes_flip_every_bit_both_ways():
    sequence = pin_timing.macro_accesses()
    memory, latched, directions = {}, None, set()
    for access in sequence:
        if access.cycle in pin_timing.D_PROBE_CYCLES:
            assert access.write and access.data in (0, pin_timing.WORD)
            assert latched == access.data ^ pin_timing.WORD
            assert memory[access.address] == access.data ^ pin_timing.WORD
            following = next(a for a in sequence if a.cycle == access.cycle + 1)
            assert not following.write and following.address == access.address
            directions.add(access.data)
        if access.write:
            memory[access.address], latched = access.data, access.data
    assert directions == {0, pin_timing.WORD}


def test_macro_deck_moves_every_data_pin_late_at_trtol_1():
    setup = -0.3e-9
    text = pin_timing.macro_probe_deck("header.spice", "cells.spice", "./tk_ctrl.vvp", setup, "d.raw")
    for bit in range(16):
        line = next(line for line in text.splitlines() if line.startswith(f"Vd{bit} "))
        starts = [start for start, _ in edges(line)]
        for cycle in pin_timing.D_PROBE_CYCLES:
            assert any(start == pytest.approx((schedule.fall(cycle) - setup) * 1e9) for start in starts)
    assert "set xtrtol=1\n" in text
    assert "tk_macro" in text
    assert "sg13g2_stdcell" not in text  # the netlist holds sg13g2_inv_1


# WORDLINE WATCH

class Plot:
    def __init__(self, time, traces):
        self.time, self.traces = time, traces

    def trace(self, name):
        return self.time if name == "time" else self.traces.get(name, np.zeros_like(self.time))


def pulse(time, start, end, height):
    return np.where((time >= start) & (time <= end), height, 0.0)


def test_selected_wordline_is_no_fault():
    sequence = [schedule.Access(7, True, 10, 1)]
    time = np.linspace(0, schedule.rise(9), 20001)
    plot = Plot(time, {"wwl10": pulse(time, schedule.fall(7), schedule.rise(8) + 0.3e-9, 1.0)})
    assert watch(plot, sequence) == []


def test_unselected_wordline_pulse_is_a_fault():
    sequence = [schedule.Access(7, True, 10, 1)]
    time = np.linspace(0, schedule.rise(9), 20001)
    plot = Plot(time, {"wwl10": pulse(time, schedule.fall(7), schedule.rise(8), 1.0),
                       "wwl5": pulse(time, schedule.fall(7) + 0.2e-9, schedule.fall(7) + 0.4e-9, 0.3)})
    faults = watch(plot, sequence)
    assert len(faults) == 1 and "WWL5" in faults[0]


def test_read_wordline_in_a_write_is_a_fault():
    sequence = [schedule.Access(7, True, 10, 1)]
    time = np.linspace(0, schedule.rise(9), 20001)
    plot = Plot(time, {"rwl10": pulse(time, schedule.fall(7), schedule.rise(8), 1.0)})
    assert len(watch(plot, sequence)) == 1


def test_wordline_below_a_tenth_is_no_fault():
    sequence = [schedule.Access(7, False, 10)]
    time = np.linspace(0, schedule.rise(9), 20001)
    plot = Plot(time, {"rwl10": pulse(time, schedule.fall(7), schedule.rise(8), 1.0),
                       "rwl3": pulse(time, schedule.fall(7), schedule.rise(8), 0.09)})
    assert watch(plot, sequence) == []


def watch(plot, sequence):
    return pin_timing.wordline_faults(plot, 1.0, sequence)
