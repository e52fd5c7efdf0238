import math
from statistics import NormalDist

import numpy as np
import pytest

from tomkeep.measure import MeasurementError, discharge_times, inverter_trip, relative_spread, timer_ratio

BITLINE = np.linspace(0.4, 1.0, 601)


# DISCHARGE TIME

def test_constant_currents():
    stacks = [np.full(BITLINE.size, 10e-6), np.full(BITLINE.size, 20e-6)]
    keeper = np.full(BITLINE.size, 2e-6)
    times = discharge_times(BITLINE, stacks, keeper, 0.5, 1.0)
    assert times == pytest.approx([0.5 / 8e-6, 0.5 / 18e-6], rel=1e-12)


def test_current_that_falls_with_the_bitline():
    # I = 20 uA/V x V gives ln(1.0 / 0.52) / 20e-6
    stacks = [20e-6 * BITLINE, 40e-6 * BITLINE]
    times = discharge_times(BITLINE, stacks, np.zeros(BITLINE.size), 0.52, 1.0)
    assert times[0] == pytest.approx(math.log(1 / 0.52) / 20e-6, rel=1e-4)
    assert times[1] == pytest.approx(times[0] / 2, rel=1e-12)


def test_discharge_needs_a_covering_sweep_and_a_winning_stack():
    stacks = [np.full(BITLINE.size, 10e-6)] * 2
    with pytest.raises(MeasurementError, match="does not cover"):
        discharge_times(BITLINE, stacks, np.zeros(BITLINE.size), 0.3, 1.0)
    with pytest.raises(MeasurementError, match="stack 1 does not pull down"):
        discharge_times(BITLINE, [stacks[0], np.full(BITLINE.size, 1e-6)], np.full(BITLINE.size, 2e-6), 0.5, 1.0)
    with pytest.raises(MeasurementError, match="two stacks"):
        discharge_times(BITLINE, stacks[:1], np.zeros(BITLINE.size), 0.5, 1.0)
    garbled = np.full(BITLINE.size, 10e-6)
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        discharge_times(BITLINE, [stacks[0], garbled], np.zeros(BITLINE.size), 0.5, 1.0)


def test_relative_spread():
    assert relative_spread([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2, rel=1e-12)
    assert relative_spread([3.0, 1.0]) == pytest.approx(math.sqrt(2) / 2, rel=1e-12)
    for values in ([1.0], [1.0, float("nan")], [-1.0, -2.0]):
        with pytest.raises(MeasurementError):
            relative_spread(values)


# SENSE TRIP

VIN = np.linspace(0.3, 0.8, 501)


def test_inverter_trip():
    # vout = 1 - 4 (vin - 0.3), which meets vin at 0.44
    vout = np.clip(1 - 4 * (VIN - 0.3), 0, 1)
    assert inverter_trip(VIN, vout) == pytest.approx(0.44, abs=1e-12)


def test_inverter_trip_needs_one_falling_crossing():
    with pytest.raises(MeasurementError, match="0 times"):
        inverter_trip(VIN, np.full(VIN.size, 1.0))
    with pytest.raises(MeasurementError, match="not once falling"):
        inverter_trip(VIN, VIN + 0.1 * np.sin(VIN * 200))


# RATIO MARGIN

def test_no_spread_needs_no_margin():
    assert timer_ratio([0], 0, 0, 0.5) == 0


def test_stack_term_alone():
    # r = a sqrt(1 + (1 + r)^2 / 2) with a = 5 x 0.05, solved as a quadratic
    a2 = 0.25 ** 2
    expected = (a2 + math.sqrt(a2 ** 2 + 4 * (1 - a2 / 2) * 1.5 * a2)) / (2 * (1 - a2 / 2))
    assert timer_ratio([0.05], 0, 0, 0.5) == pytest.approx(expected, abs=1e-9)


def test_trip_term_alone():
    z = NormalDist().inv_cdf(0.995 ** (1 / 16))
    assert timer_ratio([0], 0.014, 0, 0.5) == pytest.approx(z * 0.028, abs=1e-9)


def test_terms_add_and_copy_scales_with_the_timer():
    r = timer_ratio([0.07], 0.014, 0.0077, 0.483)
    z = NormalDist().inv_cdf(0.995 ** (1 / 16))
    expected = 5 * 0.07 * math.sqrt(1 + (1 + r) ** 2 / 2) + z * math.hypot(0.014, (1 + r) * 0.0077) / 0.483
    assert r == pytest.approx(expected, abs=1e-9)


def test_widest_stack_spread_sets_the_margin():
    wide = timer_ratio([0.07], 0.014, 0.0077, 0.483)
    assert timer_ratio([0.06, 0.07], 0.014, 0.0077, 0.483) == wide
    assert timer_ratio([0.07, 0.06], 0.014, 0.0077, 0.483) == wide
    assert wide > timer_ratio([0.06], 0.014, 0.0077, 0.483)


def test_spread_out_of_reach():
    with pytest.raises(MeasurementError, match="no ratio margin"):
        timer_ratio([0.5], 0, 0, 0.5)
    for spreads, swing in (([-0.01], 0.5), ([0.05], 0), ([], 0.5), ([0.05, float("nan")], 0.5)):
        with pytest.raises(MeasurementError):
            timer_ratio(spreads, 0, 0, swing)
