import numpy as np
import pytest

from tomkeep import measure
from tomkeep.measure import (MeasurementError, ReadError, count_bit_errors, evaluation_window, expected_code,
                             first_crossing, hold_snm, latch_window, launch_gap, rbl_droop, rbl_low, read_access,
                             sweep_span, trip_point, worst_access, worst_droop, worst_launch_gap,
                             write_trip_margin)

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
LE = np.interp(TIME, [2.5 * NS, 2.6 * NS, 7.2 * NS, 7.3 * NS], [0, VDD, VDD, 0])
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


def test_read_latch_never_opened():
    q = waveform((3.0, 0), (3.2, VDD))
    open_early = np.interp(TIME, [7.2 * NS, 7.3 * NS], [VDD, 0])
    for le in (np.zeros(TIME.size), open_early, np.interp(TIME, [7.1 * NS, 7.2 * NS], [0, VDD])):
        with pytest.raises(ReadError, match="never opened"):
            read_access(TIME, q, le, 1, VDD, EDGE, END)
        with pytest.raises(ReadError, match="never opened"):
            read_access(TIME, np.full(TIME.size, VDD), le, 1, VDD, EDGE, END)


def test_latch_window():
    opened, closed = latch_window(TIME, LE, VDD, EDGE, END)
    assert opened == pytest.approx(2.55 * NS, abs=1e-15)
    assert closed == pytest.approx(7.25 * NS, abs=1e-15)


def test_read_latch_closes_late():
    # q settles at 7.1 ns, after the window but while the latch is still open
    le = np.interp(TIME, [2.5 * NS, 2.6 * NS], [0, VDD])
    with pytest.raises(MeasurementError, match="never falls"):
        read_access(TIME, waveform((3.0, 0), (3.2, VDD)), le, 1, VDD, EDGE, END)


def test_access_from_clock_at_half_swing():
    # the source's edge starts at 1.95 ns and the pin crosses 50% at 2.0 ns
    clock = np.interp(TIME, [1.95 * NS, 2.05 * NS], [VDD, 0])
    edge = first_crossing(TIME, clock, VDD / 2, False, 1.95 * NS, END)
    assert edge == pytest.approx(2.0 * NS, abs=1e-15)
    q = waveform((3.0, 0), (3.2, VDD))
    assert read_access(TIME, q, LE, 1, VDD, edge, END) == pytest.approx(1.1 * NS, abs=1e-15)
    with pytest.raises(MeasurementError, match="nothing rises"):
        first_crossing(TIME, clock, VDD / 2, True, 1.95 * NS, END)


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


def test_rbl_droop_after_kick():
    # a 28 mV kick above VDD, then a 21 mV fall from its top
    rbl = waveform((2.0, VDD), (2.2, VDD + 0.028), (4.0, VDD + 0.007))
    assert rbl_droop(TIME, rbl, 2.0 * NS, 5 * NS) == pytest.approx(0.021, abs=1e-12)
    assert rbl_low(TIME, rbl, VDD, 2.0 * NS, 5 * NS) == pytest.approx(0, abs=1e-12)
    assert rbl_low(TIME, rbl, VDD, 2.1 * NS, 5 * NS) == pytest.approx(-0.007, abs=1e-12)


def test_rbl_droop_largest_fall():
    # falls of 30 mV and then 50 mV from a higher level, in both orders
    first = waveform((2.0, VDD), (2.5, VDD - 0.03), (3.0, VDD + 0.02), (3.5, VDD - 0.03))
    second = waveform((2.0, VDD + 0.02), (2.5, VDD - 0.03), (3.0, VDD), (3.5, VDD - 0.03))
    assert rbl_droop(TIME, first, 1 * NS, 5 * NS) == pytest.approx(0.05, abs=1e-12)
    assert rbl_droop(TIME, second, 1 * NS, 5 * NS) == pytest.approx(0.05, abs=1e-12)
    assert rbl_low(TIME, first, VDD, 1 * NS, 5 * NS) == pytest.approx(0.03, abs=1e-12)


def test_rbl_low_both_orders():
    deep_first = waveform((2.0, VDD - 0.03), (2.5, VDD), (3.0, VDD - 0.01), (3.5, VDD))
    deep_last = waveform((2.0, VDD - 0.01), (2.5, VDD), (3.0, VDD - 0.03), (3.5, VDD))
    for rbl in (deep_first, deep_last):
        assert rbl_low(TIME, rbl, VDD, 1 * NS, 5 * NS) == pytest.approx(0.03, abs=1e-12)


def test_rbl_droop_empty_window():
    rbl = np.full(TIME.size, VDD)
    with pytest.raises(MeasurementError):
        rbl_droop(TIME, rbl, 3 * NS, 3 * NS)
    with pytest.raises(MeasurementError, match="no sample"):
        rbl_droop(TIME, rbl, 3.0001 * NS, 3.0002 * NS)
    with pytest.raises(MeasurementError, match="no sample"):
        rbl_low(TIME, rbl, VDD, 3.0001 * NS, 3.0002 * NS)


PCHB = np.interp(TIME, [2.1 * NS, 2.3 * NS], [0, VDD])


def test_evaluation_window():
    start, stop = evaluation_window(TIME, PCHB, LE, VDD, EDGE, END)
    assert start == pytest.approx(2.28 * NS, abs=1e-15)
    assert stop == pytest.approx(7.25 * NS, abs=1e-15)


def test_evaluation_window_swapped_edges():
    # PCHB falling instead of rising, and le closing before precharge ends
    with pytest.raises(MeasurementError, match="nothing rises"):
        evaluation_window(TIME, VDD - PCHB, LE, VDD, EDGE, END)
    late = np.interp(TIME, [6.0 * NS, 6.2 * NS], [0, VDD])
    short = np.interp(TIME, [2.5 * NS, 2.6 * NS, 3.0 * NS, 3.1 * NS], [0, VDD, VDD, 0])
    with pytest.raises(MeasurementError, match="before precharge ends"):
        evaluation_window(TIME, late, short, VDD, EDGE, END)


def test_evaluation_window_latch_never_opened():
    with pytest.raises(ReadError, match="never opened"):
        evaluation_window(TIME, PCHB, np.zeros(TIME.size), VDD, EDGE, END)


# WORST PICKS

def test_worst_picks_both_orders():
    for values in ([1.1e-9, 2.3e-9, 0.4e-9], [2.3e-9, 0.4e-9, 1.1e-9], [0.4e-9, 1.1e-9, 2.3e-9]):
        assert worst_access(values) == 2.3e-9
        assert worst_droop(values) == 2.3e-9
        assert worst_launch_gap(values) == 0.4e-9
    assert worst_launch_gap([0.3e-9, -0.1e-9]) == -0.1e-9
    assert worst_launch_gap([-0.1e-9, 0.3e-9]) == -0.1e-9
    assert worst_droop([-0.007, 0.012]) == 0.012
    assert worst_droop([0.012, -0.007]) == 0.012


@pytest.mark.parametrize("pick", [worst_access, worst_droop, worst_launch_gap])
def test_worst_picks_bad_input(pick):
    with pytest.raises(MeasurementError, match="no "):
        pick([])
    with pytest.raises(MeasurementError):
        pick([1.0, None])
    with pytest.raises(MeasurementError):
        pick([float("nan"), 1.0])


# CALIBRATION

@pytest.mark.parametrize("flips, result", [
    ([0, 0, 0, 0, 0, 0, 0, 0], (1, 0, 0)),
    ([1, 1, 1, 0, 0, 0, 0, 0], (4, 0, 0)),
    ([1, 1, 1, 1, 1, 1, 0, 0], (7, 0, 0)),
    ([1, 1, 1, 1, 1, 1, 1, 0], (7, 1, 0)),
    ([1, 1, 1, 1, 1, 1, 1, 1], (7, 1, 0)),
])
def test_expected_code(flips, result):
    assert expected_code(flips) == result


def test_expected_code_out_of_order():
    # keeper bits 1 and 2 swapped: code 4 carries two units and code 2 four
    assert expected_code([1, 1, 0, 0, 1, 0, 0, 0]) == (3, 0, 1)
    assert expected_code([1, 0, 1, 0, 1, 1, 0, 0]) == (2, 0, 3)
    assert expected_code([True, False, False, True, False, False, False, False]) == (2, 0, 1)


@pytest.mark.parametrize("flips", [[1, 1, 0], [1, 1, None, 0, 0, 0, 0, 0], [0, 2, 0, 0, 0, 0, 0, 0]])
def test_expected_code_garbled(flips):
    with pytest.raises(MeasurementError, match="not eight"):
        expected_code(flips)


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


def test_launch_gap_window_ends_on_last_sample():
    wordline = ramp_signal(LAUNCH_TIME, 1e-9, VDD, 0.0, 1e-9)      # below 10% at 1.9 ns
    address = ramp_signal(LAUNCH_TIME, 9.4e-9, 0.0, VDD, 1e-9)     # above 10% at 9.5 ns
    end = LAUNCH_TIME[-1]
    for stop in (end, end * (1 + 1e-15), end + 0.5e-12):
        gap = launch_gap(LAUNCH_TIME, [wordline], [address], VDD, 0.5e-9, stop)
        assert gap == pytest.approx(7.6e-9, abs=2e-12)
    with pytest.raises(MeasurementError, match="outside the data"):
        launch_gap(LAUNCH_TIME, [wordline], [address], VDD, 0.5e-9, end + 2e-12)


# WINDOW AND CROSSINGS

def test_window_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 4.0, 6.0])
    inside_time, inside = measure.window(time, values, 0.5, 2.5)
    assert list(inside_time) == [0.5, 1.0, 2.0, 2.5]
    assert list(inside) == [1.0, 2.0, 4.0, 5.0]


def test_window_between_two_samples():
    inside_time, inside = measure.window(np.array([0.0, 10.0]), np.array([0.0, 1.0]), 2.5, 7.5)
    assert list(inside_time) == [2.5, 7.5]
    assert list(inside) == [0.25, 0.75]


def test_window_outside_the_data_fails():
    with pytest.raises(measure.MeasurementError):
        measure.window(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0, 3.0)


def test_crossings_in_both_directions():
    time = np.linspace(0, 4, 401)
    values = np.where((time > 1) & (time < 3), 1.0, 0.0)
    found = measure.crossings(time, values, 0.5, 0.0, 4.0)
    assert [rising for _, rising in found] == [True, False]
    assert found[0][0] == pytest.approx(1.005, abs=0.01) and found[1][0] == pytest.approx(2.995, abs=0.01)


def test_crossings_garbled_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0]), 0.5, 0.0, 2.0)
