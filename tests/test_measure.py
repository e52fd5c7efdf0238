import numpy as np
import pytest

from tomkeep.measure import (MeasurementError, ReadError, count_bit_errors, hold_snm, launch_gap,
                             rbl_droop, read_access, sweep_span, trip_point, write_trip_margin)

VDD = 1.2
NS = 1e-9


# WRITE TRIP

def write_sweep(trip, high_start=VDD, low_start=0.08, step=1e-3):
    """One side's DC sweep from VDD to -0.3 V: the high node sags as the
    bitline falls and drops to the low level at the first point below trip."""
    bitline = np.arange(VDD, -0.3 - step / 2, -step)
    high = high_start - 0.2 * (VDD - bitline) / VDD
    low = np.full(bitline.size, low_start)
    flipped = bitline < trip
    high[flipped], low[flipped] = 0.06, VDD
    return bitline, high, low


@pytest.mark.parametrize("trip", [0.2775, -0.0515])
def test_trip_point(trip):
    # the last point that still holds lies within one 1 mV step above the trip
    result = trip_point(*write_sweep(trip), VDD)
    assert trip <= result < trip + 1e-3
    assert result == pytest.approx(trip, abs=1e-3)


def test_trip_point_exact_step():
    bitline = np.array([1.2, 0.9, 0.6, 0.3, 0.0])
    high = np.array([1.2, 1.1, 0.9, 0.1, 0.05])
    low = np.array([0.1, 0.12, 0.2, 1.1, 1.2])
    assert trip_point(bitline, high, low, VDD) == 0.6


def test_write_trip_margin():
    assert write_trip_margin(0.31, 0.18) == 0.18
    assert write_trip_margin(0.18, 0.31) == 0.18
    assert write_trip_margin(-0.02, 0.31) == -0.02


@pytest.mark.parametrize("high_start, low_start", [(1.0, 0.08), (VDD, 0.4)])
def test_trip_disturbed(high_start, low_start):
    with pytest.raises(MeasurementError, match="disturbed before the sweep"):
        trip_point(*write_sweep(0.23, high_start, low_start), VDD)


def test_trip_never_flips():
    with pytest.raises(MeasurementError, match="never flips"):
        trip_point(*write_sweep(-0.5), VDD)


def two_sided_sources(gap=0.1, low=-0.3, step=1e-3):
    """The write_trip deck's two bitline sources along its sweep."""
    span = VDD - low
    sweep = np.arange(0, 2 * (gap + span) + step / 2, step)
    wbl = np.interp(sweep, [0, gap, gap + span, 2 * gap + span, 2 * (gap + span)], [VDD, VDD, low, VDD, VDD])
    wblb = np.interp(sweep, [0, gap, 2 * gap + span, 2 * (gap + span)], [low, VDD, VDD, low])
    return sweep, wbl, wblb


def test_sweep_span():
    sweep, wbl, wblb = two_sided_sources()
    first, last = sweep_span(wbl, wblb, VDD)
    assert sweep[first] == pytest.approx(0.1) and sweep[last] == pytest.approx(1.6)
    first, last = sweep_span(wblb, wbl, VDD)
    assert sweep[first] == pytest.approx(1.7) and last == sweep.size - 1


def test_sweep_span_other_side_moves():
    _, wbl, wblb = two_sided_sources()
    wbl[-10:] = 10.0    # a driver extrapolated past its last point
    with pytest.raises(MeasurementError, match="leaves vdd"):
        sweep_span(wblb, wbl, VDD)


def test_sweep_span_two_runs():
    _, wbl, _ = two_sided_sources()
    with pytest.raises(MeasurementError, match="2 runs"):
        sweep_span(np.concatenate((wbl, wbl)), np.full(2 * wbl.size, VDD), VDD)
    with pytest.raises(MeasurementError, match="0 runs"):
        sweep_span(np.full(10, VDD), np.full(10, VDD), VDD)


# HOLD SNM

SWEEP = np.linspace(0, 1, 1001)


def inverter(low, high):
    return np.interp(SWEEP, [low, high], [1, 0])


def test_snm_symmetric():
    # Largest square runs from (0, 0.6) to (0.4, 1.0).
    assert hold_snm(SWEEP, inverter(0.4, 0.6), SWEEP, inverter(0.4, 0.6)) == pytest.approx(0.4, abs=1e-9)


def test_snm_unequal_lobes():
    # Squares by hand: (0, 0.6) to (19/60, 0.6 + 19/60) in one lobe and
    # (0.5, 0) to (0.5 + 5/12, 5/12) in the other.
    forward = hold_snm(SWEEP, inverter(0.3, 0.5), SWEEP, inverter(0.4, 0.6))
    swapped = hold_snm(SWEEP, inverter(0.4, 0.6), SWEEP, inverter(0.3, 0.5))
    assert forward == pytest.approx(19 / 60, abs=1e-9)
    assert swapped == pytest.approx(19 / 60, abs=1e-9)


def test_snm_monostable():
    with pytest.raises(MeasurementError, match="not bistable"):
        hold_snm(SWEEP, 1 - SWEEP, SWEEP, 0.8 * (1 - SWEEP))


# READ ACCESS

TIME = np.linspace(0, 10 * NS, 10001)
LE = np.interp(TIME, [6.0 * NS, 6.1 * NS], [VDD, 0])
EDGE, END = 2 * NS, 7 * NS


def waveform(*points):
    times, volts = zip(*points)
    return np.interp(TIME, np.array(times) * NS, volts)


def test_read_clean():
    q = waveform((3.0, 0), (3.2, VDD))
    assert read_access(TIME, q, LE, 1, VDD, EDGE, END) == pytest.approx(1.1 * NS, abs=1e-15)


def test_read_held_value():
    assert read_access(TIME, np.full(TIME.size, VDD), LE, 1, VDD, EDGE, END) is None


@pytest.mark.parametrize("late", [5.0, 6.5])
def test_read_late_wrong_crossing(late):
    q = waveform((3.0, 0), (3.2, VDD), (late, VDD), (late + 0.2, 0))
    with pytest.raises(ReadError):
        read_access(TIME, q, LE, 1, VDD, EDGE, END)


def test_read_glitch_returns():
    # falls to 0.3 V and climbs back, crossing 0.6 V upward at 3.3 + 0.1/3 ns
    q = waveform((3.0, VDD), (3.1, 0.3), (3.3, 0.3), (3.4, VDD))
    assert read_access(TIME, q, LE, 1, VDD, EDGE, END) == pytest.approx((3.3 + 0.1 / 3 - 2) * NS, abs=1e-15)


def test_read_glitch_short_of_rail():
    q = waveform((3.0, VDD), (3.1, 0.3), (3.3, 0.3), (3.4, 1.0))
    with pytest.raises(ReadError, match="never reaches the 1 rail"):
        read_access(TIME, q, LE, 1, VDD, EDGE, END)


def test_read_dip_after_settling():
    q = waveform((3.0, 0), (3.2, VDD), (4.0, VDD), (4.1, 0.9), (4.2, VDD))
    with pytest.raises(ReadError, match="leaves the 1 rail"):
        read_access(TIME, q, LE, 1, VDD, EDGE, END)


def test_read_wrong_value():
    with pytest.raises(ReadError, match="wrong"):
        read_access(TIME, waveform((3.0, 0), (3.2, VDD)), LE, 0, VDD, EDGE, END)
    with pytest.raises(ReadError, match="wrong"):
        read_access(TIME, np.full(TIME.size, VDD), LE, 0, VDD, EDGE, END)


# DROOP

def test_rbl_droop():
    rbl = waveform((2.0, VDD), (2.5, 1.1), (3.0, VDD))
    assert rbl_droop(TIME, rbl, 1.5 * NS, 4 * NS) == pytest.approx(0.1, abs=1e-12)
    assert rbl_droop(TIME, rbl, 2.25 * NS, 4 * NS) == pytest.approx(0.05, abs=1e-12)
    assert rbl_droop(TIME, rbl, 1 * NS, 2.2 * NS) == pytest.approx(0.04, abs=1e-12)


def test_rbl_droop_empty_window():
    rbl = np.full(TIME.size, VDD)
    with pytest.raises(MeasurementError):
        rbl_droop(TIME, rbl, 3 * NS, 3 * NS)
    with pytest.raises(MeasurementError, match="no sample"):
        rbl_droop(TIME, rbl, 3.0001 * NS, 3.0002 * NS)


# PATTERN ERRORS

def test_count_bit_errors():
    assert count_bit_errors([0, 1, 1, 0], [0, 0, None, 0]) == 2
    assert count_bit_errors([1, 0], [1, 0]) == 0
    with pytest.raises(MeasurementError):
        count_bit_errors([0, 1], [0])


# LAUNCH GAP

def ramp_signal(time, t_move, start, end, width=0.1e-9):
    return np.interp(time, [t_move, t_move + width], [start, end])


LAUNCH_TIME = np.linspace(0, 10e-9, 10001)


def test_launch_gap_known():
    wordline = ramp_signal(LAUNCH_TIME, 1e-9, VDD, 0.0, 1e-9)      # below 10% at 1.9 ns
    address = ramp_signal(LAUNCH_TIME, 2.4e-9, 0.0, VDD, 1e-9)     # above 10% at 2.5 ns
    gap = launch_gap(LAUNCH_TIME, [wordline], [address], VDD, 0.5e-9, 9e-9)
    assert gap == pytest.approx(0.6e-9, abs=2e-12)


def test_launch_gap_race_is_negative():
    wordline = ramp_signal(LAUNCH_TIME, 3e-9, VDD, 0.0, 1e-9)      # below 10% at 3.9 ns
    data = ramp_signal(LAUNCH_TIME, 1e-9, VDD, 0.0, 1e-9)          # leaves its value at 1.1 ns
    gap = launch_gap(LAUNCH_TIME, [wordline], [data], VDD, 0.5e-9, 9e-9)
    assert gap == pytest.approx(-2.8e-9, abs=2e-12)


def test_launch_gap_takes_last_wordline_and_first_move():
    early = ramp_signal(LAUNCH_TIME, 1e-9, VDD, 0.0, 1e-9)         # 1.9 ns
    late = ramp_signal(LAUNCH_TIME, 2e-9, VDD, 0.0, 1e-9)          # 2.9 ns
    first = ramp_signal(LAUNCH_TIME, 3.1e-9, 0.0, VDD, 1e-9)       # 3.2 ns
    second = ramp_signal(LAUNCH_TIME, 4e-9, 0.0, VDD, 1e-9)        # 4.1 ns
    for wordlines in ([early, late], [late, early]):
        for launched in ([first, second], [second, first]):
            gap = launch_gap(LAUNCH_TIME, wordlines, launched, VDD, 0.5e-9, 9e-9)
            assert gap == pytest.approx(0.3e-9, abs=2e-12)


def test_launch_gap_idle_cycle():
    low = np.zeros_like(LAUNCH_TIME)
    address = ramp_signal(LAUNCH_TIME, 2e-9, 0.0, VDD)
    assert launch_gap(LAUNCH_TIME, [low], [address], VDD, 0.5e-9, 9e-9) is None


def test_launch_gap_stuck_wordline():
    high = np.full_like(LAUNCH_TIME, VDD)
    with pytest.raises(MeasurementError, match="still high"):
        launch_gap(LAUNCH_TIME, [high], [high], VDD, 0.5e-9, 9e-9)
