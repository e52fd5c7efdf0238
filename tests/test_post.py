import numpy as np
import pytest

from tomkeep import schedule
from tomkeep.measure import MeasurementError
from tomkeep.post import calibration_errors, check_reads, clock_fall
from tomkeep.raw import Plot, RawFileError

VDD = 1.2
NS = 1e-9
CYCLE = 1
FALL = schedule.fall(CYCLE) / NS    # 20 ns, where the clock source's falling edge starts
TIME = np.linspace(0, 40 * NS, 40001)


def trace(*points):
    times, volts = zip(*points)
    return np.interp(TIME, np.array(times) * NS, volts)


def read_plot(**changes):
    """One read in cycle 1: the clock pin crosses 50% at 20.05 ns, le is open
    from 21 to 25.2 ns, q0 rises through 50% at 21.55 ns and q1 stays low."""
    traces = {
        "time": TIME,
        "v(clk)": trace((0, VDD), (FALL, VDD), (FALL + 0.1, 0), (FALL + 5, 0), (FALL + 5.1, VDD)),
        "v(rd)": np.full(TIME.size, VDD),
        "v(sense_le)": trace((0, 0), (21.0, 0), (21.1, VDD), (25.2, VDD), (25.3, 0)),
        "v(q0)": trace((0, 0), (21.5, 0), (21.6, VDD)),
        "v(q1)": np.zeros(TIME.size),
    }
    traces.update({f"v({name})": values for name, values in changes.items()})
    return Plot("synthetic.raw", "Transient Analysis", traces)


READ = [(schedule.Access(CYCLE, False, 3), 0b01)]


def test_clock_fall_at_pin():
    assert clock_fall(read_plot(), CYCLE, VDD) == pytest.approx((FALL + 0.05) * NS, abs=1e-15)


def test_check_reads_clean():
    accesses, bit_errors, missing = check_reads(read_plot(), READ, (0, 1), VDD, "sense_le")
    assert accesses == [pytest.approx(1.5 * NS, abs=1e-15)]
    assert (bit_errors, missing) == (0, 0)


def test_check_reads_wrong_bit():
    accesses, bit_errors, missing = check_reads(read_plot(), [(READ[0][0], 0b10)], (0, 1), VDD, "sense_le")
    assert (bit_errors, missing) == (2, 0)
    assert accesses == []


def test_check_reads_missing_read():
    _, bit_errors, missing = check_reads(read_plot(rd=np.zeros(TIME.size)), READ, (0, 1), VDD, "sense_le")
    assert (bit_errors, missing) == (0, 1)


def test_check_reads_latch_never_opened():
    closed = read_plot(sense_le=np.zeros(TIME.size))
    accesses, bit_errors, _ = check_reads(closed, READ, (0, 1), VDD, "sense_le")
    assert bit_errors == 2 and accesses == []
    held_open = read_plot(sense_le=trace((0, VDD), (25.2, VDD), (25.3, 0)))
    _, bit_errors, _ = check_reads(held_open, READ, (0, 1), VDD, "sense_le")
    assert bit_errors == 2


def test_check_reads_missing_trace():
    plot = read_plot()
    del plot.traces["v(q1)"]
    with pytest.raises(RawFileError, match="no trace 'q1'"):
        check_reads(plot, READ, (0, 1), VDD, "sense_le")


def test_check_reads_clock_never_falls():
    with pytest.raises(MeasurementError, match="nothing falls"):
        check_reads(read_plot(clk=np.full(TIME.size, VDD)), READ, (0, 1), VDD, "sense_le")


# CALIBRATION COUNTS

FIRST = schedule.rise(schedule.FIRST_ACCESS_CYCLE) / NS
LONG = np.linspace(0, 2 * FIRST * NS, 2001)


def calibration_plot(ready_at, cal_fail_at=None, ready_level=VDD):
    ready = np.interp(LONG, [ready_at * NS, (ready_at + 0.1) * NS], [0, ready_level])
    cal_fail = np.zeros(LONG.size)
    if cal_fail_at is not None:
        cal_fail = np.interp(LONG, [cal_fail_at * NS, (cal_fail_at + 0.1) * NS], [0, VDD])
    return Plot("synthetic.raw", "Transient Analysis", {"time": LONG, "v(ready)": ready, "v(cal_fail)": cal_fail})


@pytest.mark.parametrize("ready_at, cal_fail_at, errors", [
    (FIRST / 2, None, 0),
    (FIRST + 10, None, 1),
    (FIRST / 2, FIRST / 2, 1),
    (FIRST + 10, FIRST + 10, 2),
])
def test_calibration_errors(ready_at, cal_fail_at, errors):
    assert calibration_errors(calibration_plot(ready_at, cal_fail_at), VDD) == errors


def test_calibration_ready_between_levels():
    with pytest.raises(MeasurementError, match="between the logic levels"):
        calibration_errors(calibration_plot(FIRST / 2, ready_level=VDD / 2), VDD)
