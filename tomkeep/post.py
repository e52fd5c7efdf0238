"""Figures of each bench from the raw files that its deck wrote in SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

import numpy as np

from tomkeep import measure, raw, schedule


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def report(name, value):
    print(f"{name} = {value:.6g}")


# BITCELL

def write_trip(folder):
    plot = raw.read(folder / "write_trip.raw").plot
    vdd = plot.trace("vdd")[0]
    trips = []
    for bitline, other, high, low in (("wbl", "wblb", "q", "qb"), ("wblb", "wbl", "qb", "q")):
        first, last = measure.sweep_span(plot.trace(f"{bitline}s"), plot.trace(f"{other}s"), vdd)
        sweep = slice(first, last + 1)
        trips.append(measure.trip_point(plot.trace(bitline)[sweep], plot.trace(high)[sweep],
                                        plot.trace(low)[sweep], vdd))
    report("trip_a_mv", trips[0] * 1e3)
    report("trip_b_mv", trips[1] * 1e3)
    report("trip_mv", measure.write_trip_margin(*trips) * 1e3)


def hold_snm(folder):
    first, second = raw.read(folder / "hold_snm.raw").plots
    margin = measure.hold_snm(first.trace("q"), first.trace("qb"),
                              second.trace("qb"), second.trace("q"))
    report("snm_mv", margin * 1e3)


# READ PATH AND MACRO

COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def check_cosim(log):
    """d_cosim reports a missing image or a port mismatch only in the log, and the run goes on."""
    text = Path(log).read_text(errors="replace")
    for message in COSIM_FAILURES:
        if message in text:
            raise SystemExit(f"{log}: the controller did not run under d_cosim ({message})")

def logic_level(plot, name, moment, vdd):
    """Logic value of a controller output at a moment, failing between the levels."""
    value = float(np.interp(moment, plot.trace("time"), plot.trace(name)))
    if abs(value - vdd) <= measure.RAIL_BAND * vdd:
        return 1
    if abs(value) <= measure.RAIL_BAND * vdd:
        return 0
    raise measure.MeasurementError(f"{name} is {value:.3g} V at {moment:.4g} s, between the logic levels")


def committed_code(plot, moment, vdd):
    return sum(logic_level(plot, f"code{bit}", moment, vdd) << bit for bit in range(3))


def clock_fall(plot, cycle, vdd):
    """Fall of CLK through vdd/2 at the macro's pin, after the source's edge in a cycle."""
    return measure.first_crossing(plot.trace("time"), plot.trace("clk"), vdd / 2, False,
                                  schedule.fall(cycle), schedule.rise(cycle + 1))


def check_reads(plot, reads, bits, vdd, le_name):
    """Access times and the number of wrong, unsettled or missing bits and reads."""
    time = plot.trace("time")
    le = plot.trace(le_name)
    accesses, bit_errors, missing = [], 0, 0
    for access, word in reads:
        t_edge, t_end = clock_fall(plot, access.cycle, vdd), schedule.rise(access.cycle + 1)
        if logic_level(plot, "rd", t_edge, vdd) != 1:
            missing += 1
        measured = []
        for bit in bits:
            expected = (word >> bit) & 1
            try:
                moment = measure.read_access(time, plot.trace(f"q{bit}"), le, expected, vdd, t_edge, t_end)
            except measure.ReadError as error:
                print(f"cycle {access.cycle} row {access.address} bit {bit}: {error}", file=sys.stderr)
                measured.append(None)
                continue
            measured.append(expected)
            if moment is not None:
                accesses.append(moment)
        bit_errors += measure.count_bit_errors([(word >> bit) & 1 for bit in bits], measured)
    return accesses, bit_errors, missing


def calibration_errors(plot, vdd, first_cycle=schedule.FIRST_ACCESS_CYCLE):
    """One error for a calibration unfinished at the first access, one for CAL_FAIL."""
    first = schedule.rise(first_cycle)
    end = plot.trace("time")[-1]
    errors = 1 - logic_level(plot, "ready", first, vdd)
    errors += logic_level(plot, "cal_fail", end, vdd)
    return errors


def least_sense_order(plot, reads, bits, le_name, vdd):
    """Smallest sense order over the reads, each taken on the columns that
    read the discharging value (1) in that read; reads with none are skipped."""
    time, le = plot.trace("time"), plot.trace(le_name)
    orders = []
    for access, word in reads:
        senses = [plot.trace(f"xcol{bit}.sns") for bit in bits if (word >> bit) & 1]
        if senses:
            orders.append(measure.sense_order(time, senses, le, vdd, schedule.fall(access.cycle),
                                              schedule.rise(access.cycle + 1)))
    return measure.least_sense_order(orders)


def column_reads(folder, name, first_cycle=schedule.FIRST_ACCESS_CYCLE):
    """The raw plot of a column bench, its reads, and what check_reads finds in them."""
    check_cosim(folder / "run.log")
    plot = raw.read(folder / f"{name}.raw").plot
    vdd = plot.trace("vdd")[0]
    reads = schedule.expected_reads(schedule.column_read(first_cycle), schedule.COLUMN_INITIAL)
    return (plot, plot.trace("time"), vdd, reads) + check_reads(plot, reads, (0, 1), vdd, "sense_le")


def column_read(folder, first_cycle=schedule.FIRST_ACCESS_CYCLE):
    plot, time, vdd, reads, accesses, bit_errors, missing = column_reads(folder, "column_read", first_cycle)
    errors = bit_errors + missing + calibration_errors(plot, vdd)
    if errors:
        raise SystemExit(f"column_read: {errors} errors in reads or calibration, so no access time is taken")

    # DROOP OVER THE EVALUATION WINDOW
    # Columns on reads of the held value.
    pchb = plot.trace("pchb")
    droops, lows = [], []
    for access, word in reads:
        t_edge, t_end = clock_fall(plot, access.cycle, vdd), schedule.rise(access.cycle + 1)
        window = measure.evaluation_window(time, pchb, plot.trace("sense_le"), vdd, t_edge, t_end)
        for column in (0, 1):
            if (word >> column) & 1 == 0:
                rbl = plot.trace(f"xcol{column}.rbl")
                droops.append(measure.rbl_droop(time, rbl, *window))
                lows.append(measure.rbl_low(time, rbl, vdd, *window))

    # The replica floats only in the cycles of the search, before the first access.
    replica_droops, replica_lows = [], []
    for cycle in range(schedule.RESET_RELEASE_CYCLE + 1, first_cycle):
        t_edge, t_end = clock_fall(plot, cycle, vdd), schedule.rise(cycle + 1)
        if not any(rising for _, rising in measure.crossings(time, plot.trace("le_rep"), vdd / 2, t_edge, t_end)):
            continue
        window = measure.evaluation_window(time, pchb, plot.trace("le_rep"), vdd, t_edge, t_end)
        replica_droops.append(measure.rbl_droop(time, plot.trace("xrep.rbl"), *window))
        replica_lows.append(measure.rbl_low(time, plot.trace("xrep.rbl"), vdd, *window))

    report("access_ns", measure.worst_access(accesses) * 1e9)
    report("droop_mv", measure.worst_droop(droops) * 1e3)
    report("rbl_low_mv", measure.worst_droop(lows) * 1e3)
    report("replica_droop_mv", measure.worst_droop(replica_droops) * 1e3)
    report("replica_low_mv", measure.worst_droop(replica_lows) * 1e3)
    report("sense_order_ps", least_sense_order(plot, reads, (0, 1), "sense_le", vdd) * 1e12)
    report("code", committed_code(plot, time[-1], vdd))


def column_code7(folder):
    """column_read with every replica trial flipping. CAL_FAIL is expected
    here; a read error, an unfinished calibration or a committed code other
    than 7 each count as an error."""
    first = schedule.FIRST_ACCESS_LONG_SEARCH
    plot, time, vdd, reads, accesses, bit_errors, missing = column_reads(folder, "column_code7", first)
    ready = logic_level(plot, "ready", schedule.rise(first), vdd)
    code = committed_code(plot, time[-1], vdd)
    report("errors", bit_errors + missing + (1 - ready) + int(code != 7))
    report("code", code)
    report("cal_fail", logic_level(plot, "cal_fail", time[-1], vdd))
    if accesses:
        report("access_ns", measure.worst_access(accesses) * 1e9)
    report("sense_order_ps", least_sense_order(plot, reads, (0, 1), "sense_le", vdd) * 1e12)


READ_SETTLE = 0.1e-9   # q is sampled this long before the rising edge that closes the latch


def read_order(folder):
    """Smallest sense order of the reads, over both keeper codes and at each.
    Each read must run at its code and return 1 before the latch closes."""
    plot = raw.read(folder / "read_order.raw").plot
    time = plot.trace("time")
    vdd = plot.trace("vdd")[0]
    sense, le = plot.trace("xcol.sns"), plot.trace("sense_le")
    windows = schedule.read_order_windows()
    first = schedule.READ_ORDER_CODE7_FROM
    smallest = []
    for code, group in ((1, windows[:first]), (7, windows[first:])):
        orders = []
        for start, end in group:
            keeper = sum((1 - logic_level(plot, f"kb{bit}", start, vdd)) << bit for bit in range(3))
            if keeper != code:
                raise measure.MeasurementError(f"keeper code is {keeper}, not {code}, at {start:.4g} s")
            if logic_level(plot, "q", end - READ_SETTLE, vdd) != 1:
                raise measure.MeasurementError(f"the read from {start:.4g} s returns 0")
            orders.append(measure.sense_order(time, [sense], le, vdd, start, end))
        smallest.append(measure.least_sense_order(orders))
        report(f"sense_order_code{code}_ps", smallest[-1] * 1e12)
    report("sense_order_ps", measure.least_sense_order(smallest) * 1e12)


def read_spread(folder):
    """Spread of a read's time to the sense trip and of the sense trips in one
    mismatch sample, and the sense timer's ratio margin that covers both."""
    currents, transfer = raw.read(folder / "read_spread.raw").plots
    vdd = currents.trace("vdd")[0]
    bitline = currents.trace("bl")
    stacks = [currents.trace(name) for name in currents.names if name.lower().startswith("i(vs")]
    keepers = [currents.trace(name) for name in currents.names if name.lower().startswith("i(vk")]
    vin = transfer.trace("in")
    columns = [measure.inverter_trip(vin, transfer.trace(name)) for name in transfer.names
               if name.lower().startswith("v(o")]
    copies = [measure.inverter_trip(vin, transfer.trace(name)) for name in transfer.names
              if name.lower().startswith("v(c")]
    if not (stacks and keepers and columns and copies):
        raise measure.MeasurementError("read_spread.raw lacks stacks, keepers, inverters or copies")

    trip = float(np.mean(columns))
    column_sigma, copy_sigma = float(np.std(columns, ddof=1)), float(np.std(copies, ddof=1))
    keeper = np.mean(keepers, axis=0)
    spreads = []
    for code in (1, 7):
        times = measure.discharge_times(bitline, stacks, keeper * code / 7, trip, vdd)
        spreads.append(measure.relative_spread(times))
        report(f"stack_spread_code{code}_pct", spreads[-1] * 100)
    report("trip_mv", trip * 1e3)
    report("trip_sigma_mv", column_sigma * 1e3)
    report("copy_trip_sigma_mv", copy_sigma * 1e3)
    report("timer_ratio", measure.timer_ratio(spreads, column_sigma, copy_sigma, vdd - trip))


def macro_pattern(folder):
    check_cosim(folder / "run.log")
    plot = raw.read(folder / "macro_pattern.raw").plot
    time = plot.trace("time")
    vdd = plot.trace("vdd")[0]
    accesses = schedule.macro_pattern()
    reads = schedule.expected_reads(accesses)
    times, bit_errors, missing = check_reads(plot, reads, range(16), vdd, "xmacro.sense_le")
    calibration = calibration_errors(plot, vdd)
    report("bit_errors", bit_errors)
    report("missing_reads", missing)
    report("calibration_errors", calibration)
    report("errors", bit_errors + missing + calibration)
    report("code", committed_code(plot, time[-1], vdd))
    if times:
        report("access_ns", measure.worst_access(times) * 1e9)

    wordlines = [plot.trace(f"xmacro.{kind}wl{row}") for kind in "rw" for row in range(16)]
    launched = [plot.trace(f"xmacro.xdec.al{bit}") for bit in range(4)]
    launched += [plot.trace(f"xmacro.xarr.xcol{column}.xwd_d") for column in range(16)]
    launched.append(plot.trace("xmacro.xclk.wrl"))
    gaps = []
    for access in accesses[1:] + [schedule.Access(schedule.last_cycle(accesses), False, 0)]:
        gap = measure.launch_gap(time, wordlines, launched, vdd,
                                 schedule.rise(access.cycle), schedule.fall(access.cycle))
        if gap is not None:
            gaps.append(gap)
    if not gaps:
        raise SystemExit("macro_pattern: no cycle launched new address or data after a wordline")
    report("launch_gap_ns", measure.worst_launch_gap(gaps) * 1e9)


BENCHES = {
    "write_trip": write_trip,
    "hold_snm": hold_snm,
    "column_read": column_read,
    "column_code7": column_code7,
    "read_order": read_order,
    "read_spread": read_spread,
    "macro_pattern": macro_pattern,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m tomkeep.post {{{','.join(BENCHES)}}}")
    BENCHES[argv[1]](run_folder())


if __name__ == "__main__":
    main(sys.argv)
