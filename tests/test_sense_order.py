import numpy as np
import pytest

from tomkeep import post, schedule
from tomkeep.measure import MeasurementError, least_sense_order, sense_order

VDD = 1.0
NS = 1e-9
TIME = np.linspace(0, 10 * NS, 10001)
START, END = 2 * NS, 7 * NS


def waveform(*points):
    times, volts = zip(*points)
    return np.interp(TIME, np.array(times) * NS, volts)


def rise(at, width=0.2):
    """Rises through VDD/2 at `at` ns."""
    return waveform((at - width / 2, 0), (at + width / 2, VDD))


# ONE READ

def test_known_order():
    assert sense_order(TIME, [rise(3.0)], rise(3.5), VDD, START, END) == pytest.approx(0.5 * NS, abs=1e-15)


def test_latch_opening_first_is_negative():
    assert sense_order(TIME, [rise(3.5)], rise(3.3), VDD, START, END) == pytest.approx(-0.2 * NS, abs=1e-15)


def test_latest_sense_output_counts():
    early, late = rise(2.8), rise(3.1)
    for senses in ([early, late], [late, early]):
        assert sense_order(TIME, senses, rise(3.6), VDD, START, END) == pytest.approx(0.5 * NS, abs=1e-15)


def test_last_rise_of_a_sense_output_counts():
    sense = waveform((2.9, 0), (3.1, VDD), (3.3, VDD), (3.5, 0), (3.7, VDD))
    assert sense_order(TIME, [sense], rise(4.0), VDD, START, END) == pytest.approx(0.4 * NS, abs=1e-15)


def test_first_rise_of_le_counts():
    le = waveform((2.9, 0), (3.1, VDD), (3.3, VDD), (3.5, 0), (3.7, VDD))
    assert sense_order(TIME, [rise(3.2)], le, VDD, START, END) == pytest.approx(-0.2 * NS, abs=1e-15)


def test_rises_outside_the_window_do_not_count():
    sense = waveform((1.0, 0), (1.2, VDD), (1.4, VDD), (1.6, 0), (2.9, 0), (3.1, VDD))
    assert sense_order(TIME, [sense], rise(3.5), VDD, START, END) == pytest.approx(0.5 * NS, abs=1e-15)


def test_sense_output_that_never_rises():
    with pytest.raises(MeasurementError, match="sense output 1 never rises"):
        sense_order(TIME, [rise(3.0), np.zeros(TIME.size)], rise(3.5), VDD, START, END)
    with pytest.raises(MeasurementError, match="never rises"):
        sense_order(TIME, [np.full(TIME.size, VDD)], rise(3.5), VDD, START, END)


def test_latch_that_never_opens():
    with pytest.raises(MeasurementError, match="le never rises"):
        sense_order(TIME, [rise(3.0)], np.zeros(TIME.size), VDD, START, END)


def test_missing_or_garbled_input():
    with pytest.raises(MeasurementError, match="no sense output"):
        sense_order(TIME, [], rise(3.5), VDD, START, END)
    garbled = rise(3.0)
    garbled[4000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        sense_order(TIME, [garbled], rise(3.5), VDD, START, END)
    with pytest.raises(MeasurementError, match="samples"):
        sense_order(TIME, [rise(3.0)[:-1]], rise(3.5), VDD, START, END)
    with pytest.raises(MeasurementError, match="outside"):
        sense_order(TIME, [rise(3.0)], rise(3.5), VDD, START, 11 * NS)


# SMALLEST OVER READS

def test_least_sense_order_both_orders():
    assert least_sense_order([0.3e-9, 0.1e-9]) == 0.1e-9
    assert least_sense_order([0.1e-9, 0.3e-9]) == 0.1e-9
    assert least_sense_order([0.2e-9, -0.1e-9]) == -0.1e-9


def test_least_sense_order_needs_reads():
    with pytest.raises(MeasurementError, match="no read"):
        least_sense_order([])
    with pytest.raises(MeasurementError, match="not finite"):
        least_sense_order([0.2e-9, float("nan")])


# OVER THE READS OF A BENCH

class Plot:
    def __init__(self, traces):
        self.traces = traces

    def trace(self, name):
        return self.traces[name]


def bench_plot(sense_rises, le_rises):
    """Traces over two cycles, with edges in ns after each falling edge."""
    time = np.linspace(0, schedule.rise(2) + 1 * NS, 20001)

    def pulses(offsets):
        values = np.zeros(time.size)
        for cycle, offset in enumerate(offsets):
            if offset is not None:
                at = schedule.fall(cycle) + offset * NS
                values += np.interp(time, [at - 0.1 * NS, at + 0.1 * NS, schedule.rise(cycle + 1),
                                           schedule.rise(cycle + 1) + 0.2 * NS], [0, VDD, VDD, 0], left=0, right=0)
        return values

    traces = {"time": time, "sense_le": pulses(le_rises)}
    for bit, offsets in enumerate(sense_rises):
        traces[f"xcol{bit}.sns"] = pulses(offsets)
    return Plot(traces)


def test_bench_order_takes_discharging_columns_only():
    reads = [(schedule.Access(0, False, 15), 0b01), (schedule.Access(1, False, 15), 0b10)]
    # column 1 rises late in cycle 0, but holds 0 there; column 0 holds 0 in cycle 1
    plot = bench_plot([[1.0, 3.9], [3.9, 1.5]], [2.0, 2.0])
    order = post.least_sense_order(plot, reads, (0, 1), "sense_le", VDD)
    assert order == pytest.approx(0.5 * NS, abs=1e-14)


def test_bench_order_smallest_read_in_both_orders():
    for rises, expected in (([1.0, 1.7], 0.3), ([1.7, 1.0], 0.3)):
        reads = [(schedule.Access(0, False, 15), 0b01), (schedule.Access(1, False, 15), 0b01)]
        plot = bench_plot([rises, [None, None]], [2.0, 2.0])
        assert post.least_sense_order(plot, reads, (0, 1), "sense_le", VDD) == pytest.approx(expected * NS, abs=1e-14)


def test_bench_order_needs_a_discharging_read():
    reads = [(schedule.Access(0, False, 15), 0b00)]
    plot = bench_plot([[None, None], [None, None]], [2.0, 2.0])
    with pytest.raises(MeasurementError, match="no read"):
        post.least_sense_order(plot, reads, (0, 1), "sense_le", VDD)
