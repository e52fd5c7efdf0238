import math
from statistics import NormalDist

import numpy as np

LOW_NODE_LIMIT = 0.25  # of vdd, low node at the start of a write sweep
RAIL_BAND = 0.1  # of vdd, around a rail
PRECHARGE_OFF = 0.9  # of vdd, PCHB level that opens the evaluation window
TOUCH = 1e-4  # of the sweep span, for the butterfly curves
SWEEP_FLOOR = 1e-6  # of vdd, least fall that counts as a sweep step


class MeasurementError(ValueError):
    pass


class ReadError(MeasurementError):
    pass


def sweep_span(driven, other, vdd):
    """First and last index of the one falling run of a swept bitline source.

    The other bitline's source must sit at vdd, within the rail band, over
    the whole run, so the sweep writes one side of the cell at a time.
    """
    driven, other = _series(driven=driven, other=other)
    vdd = _positive("vdd", vdd)
    falling = np.diff(driven) < -SWEEP_FLOOR * vdd
    starts = np.flatnonzero(falling & ~np.r_[False, falling[:-1]])
    if starts.size != 1:
        raise MeasurementError(f"the swept source falls in {starts.size} runs, not 1")
    first = int(starts[0])
    last = first + int(np.argmin(falling[first:])) if not falling[first:].all() else falling.size
    held = np.abs(other[first:last + 1] - vdd) > RAIL_BAND * vdd
    if held.any():
        raise MeasurementError(f"the other bitline source leaves vdd during the sweep "
                               f"({other[first:last + 1][held][0]:.4g} V)")
    return first, last


def trip_point(bitline, high, low, vdd):
    """Bitline voltage at which the cell flips during one falling sweep.

    The arrays hold the sweep alone, from its first point, with high the
    storage node that starts at vdd. The trip is the bitline at the last
    point where high still lies above low, so its resolution is one sweep
    step. A negative result means the cell writes only below ground.
    """
    bitline, high, low = _series(bitline=bitline, high=high, low=low)
    vdd = _positive("vdd", vdd)

    # The low node sits at the divider of pass gate and pull-down while the
    # wordline is high with both bitlines at VDD (up to 0.14 V at 1.0 V), so it
    # is held below a quarter of VDD rather than within the rail band.
    if abs(high[0] - vdd) > RAIL_BAND * vdd or abs(low[0]) > LOW_NODE_LIMIT * vdd:
        raise MeasurementError(f"cell disturbed before the sweep: high node {high[0]:.4g} V, "
                               f"low node {low[0]:.4g} V")

    flipped = np.flatnonzero(high < low)
    if flipped.size == 0:
        raise MeasurementError(f"cell never flips during the sweep (bitline reaches {bitline[-1]:.4g} V)")
    return float(bitline[int(flipped[0]) - 1])


def write_trip_margin(trip_a, trip_b):
    """Write margin of a cell from the trip voltages of its two sides."""
    for name, trip in (("trip_a", trip_a), ("trip_b", trip_b)):
        if not math.isfinite(trip):
            raise MeasurementError(f"{name} is {trip}")
    return min(trip_a, trip_b)


def hold_snm(x1, y1, x2, y2):
    """Hold static noise margin, the side of the largest square in the smaller lobe.

    Curve 1 is QB (y1) against forced Q (x1), curve 2 is Q (y2) against
    forced QB (x2). Both are taken along the 45-degree direction, so that
    for two falling curves the diagonal of the largest square in a lobe is
    the largest distance between them along (1, 1). Differences below 1e-4
    of the sweep span count as the curves touching. Raises MeasurementError
    unless the curves cross exactly three times, so a monostable cell never
    gets a margin of 0.
    """
    x1, y1 = _series(x1=x1, y1=y1)
    x2, y2 = _series(x2=x2, y2=y2)
    first = _rotated("curve 1", x1, x1, y1)
    second = _rotated("curve 2", x2, y2, x2)

    low = max(first[0][0], second[0][0])
    high = min(first[0][-1], second[0][-1])
    if low >= high:
        raise MeasurementError("the two transfer curves do not overlap")
    grid = np.union1d(first[0], second[0])
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, *first) - np.interp(grid, *second)

    # RUNS OF ONE SIDE
    tolerance = TOUCH * max(np.ptp(x1), np.ptp(x2))
    side = np.where(np.abs(gap) <= tolerance, 0, np.sign(gap)).astype(int)
    bounds = np.flatnonzero(np.diff(side)) + 1
    runs = [(int(side[begin]), begin, stop)
            for begin, stop in zip(np.r_[0, bounds], np.r_[bounds, side.size])]

    # A crossing is a touching run or a direct change of side, and a lobe is a
    # run with crossings on both sides, so the runs at the ends stay open.
    crossings = sum(1 for sign, _, _ in runs if sign == 0)
    crossings += sum(1 for left, right in zip(runs, runs[1:]) if left[0] * right[0] < 0)
    if crossings != 3:
        raise MeasurementError(f"the transfer curves cross {crossings} times, not 3, "
                               f"so the cell is not bistable")
    lobes = [(sign, gap[begin:stop]) for sign, begin, stop in runs[1:-1] if sign != 0]
    if len(lobes) != 2 or lobes[0][0] == lobes[1][0]:
        raise MeasurementError("the transfer curves touch without forming two lobes")
    return float(min(np.abs(values).max() for _, values in lobes) / 2)


def read_access(time, q, le, expected, vdd, t_edge, t_end):
    """Access time of one read, from the falling clock edge to the last crossing of q.

    t_edge is the clock's fall through vdd/2 at the macro's pin. The latch
    must open in the read, with le rising after t_edge and before t_end,
    and the read is judged until le falls again. Returns None when q never
    crosses vdd/2 in [t_edge, t_end] and holds the expected rail throughout,
    because the output already held the value. After the last crossing q
    must reach the expected rail, within 10% of vdd, and stay there until le
    falls. Otherwise ReadError is raised.
    """
    time, q, le = _series(time=time, q=q, le=le)
    vdd = _positive("vdd", vdd)
    if expected not in (0, 1):
        raise MeasurementError(f"expected bit is {expected!r}, not 0 or 1")
    t_end = _check_window(time, t_edge, t_end)
    half = vdd / 2
    rail = expected * vdd

    crossings = _crossings(time, q, half, t_edge, t_end)
    _, t_latch = latch_window(time, le, vdd, t_edge, t_end)

    if crossings:
        t_settle = crossings[-1][0]
        if t_settle >= t_latch:
            raise ReadError(f"read unsettled: q crosses vdd/2 at {t_settle:.4g} s, "
                            f"after le falls at {t_latch:.4g} s")
        _, values = _window(time, q, t_settle, t_latch)
        inside = np.abs(values - rail) <= RAIL_BAND * vdd
        if not inside.any():
            raise ReadError(f"read wrong or unsettled: q never reaches the {expected} rail "
                            f"before le falls at {t_latch:.4g} s")
        if not inside[np.argmax(inside):].all():
            raise ReadError(f"read unsettled: q leaves the {expected} rail before le falls "
                            f"at {t_latch:.4g} s")
        return t_settle - t_edge

    _, values = _window(time, q, t_edge, t_latch)
    outside = np.abs(values - rail) > RAIL_BAND * vdd
    if outside.any():
        raise ReadError(f"read wrong or unsettled: q makes no crossing and is {values[outside][0]:.4g} V "
                        f"against the {expected} rail before le falls at {t_latch:.4g} s")
    return None


def latch_window(time, le, vdd, t_edge, t_end):
    """Times at which le rises and then falls through vdd/2 after t_edge.

    Raises ReadError when le does not rise before t_end, or falls first,
    since the latch then never opened in this read.
    """
    time, le = _series(time=time, le=le)
    vdd = _positive("vdd", vdd)
    t_end = _check_window(time, t_edge, t_end)
    crossings = _crossings(time, le, vdd / 2, t_edge, time[-1])
    if not crossings or not crossings[0][1] or crossings[0][0] >= t_end:
        raise ReadError(f"latch never opened: le does not rise between {t_edge:.4g} s and {t_end:.4g} s")
    if len(crossings) < 2:
        raise MeasurementError(f"le never falls after it rises at {crossings[0][0]:.4g} s")
    return crossings[0][0], crossings[1][0]


def first_crossing(time, values, level, rising, t_start, t_end):
    """First time at which values pass level in the given direction inside the window."""
    time, values = _series(time=time, values=values)
    t_end = _check_window(time, t_start, t_end)
    for moment, upward in _crossings(time, values, level, t_start, t_end):
        if upward == rising:
            return moment
    direction = "rises" if rising else "falls"
    raise MeasurementError(f"nothing {direction} through {level:.4g} V between {t_start:.4g} s and {t_end:.4g} s")


def window(time, values, t_start, t_end):
    """Times and values inside [t_start, t_end], with both ends interpolated."""
    time, values = _series(time=time, values=values)
    return _window(time, values, t_start, _check_window(time, t_start, t_end))


def crossings(time, values, level, t_start, t_end):
    """(time, rising) of every pass of values through level inside the window."""
    time, values = _series(time=time, values=values)
    t_end = _check_window(time, t_start, t_end)
    return _crossings(time, values, level, t_start, t_end)


def evaluation_window(time, pchb, le, vdd, t_edge, t_end):
    """Evaluation window of a read bitline, from PCHB rising through 90% of
    vdd after t_edge to the fall of le that closes the latch."""
    vdd = _positive("vdd", vdd)
    start = first_crossing(time, pchb, PRECHARGE_OFF * vdd, True, t_edge, t_end)
    _, stop = latch_window(time, le, vdd, t_edge, t_end)
    if stop <= start:
        raise MeasurementError(f"le falls at {stop:.4g} s, before precharge ends at {start:.4g} s")
    return start, stop


def rbl_droop(time, rbl, t_start, t_end):
    """Largest fall of the read bitline from any earlier level in the window.

    Coupling lifts the bitline above vdd as PCHB and the wordline rise, so a
    fall measured from the window's first sample or from vdd would hide that
    much of the droop.
    """
    time, rbl = _series(time=time, rbl=rbl)
    _, values = _window(time, rbl, t_start, _inside(time, t_start, t_end))
    return float(np.max(np.maximum.accumulate(values) - values))


def rbl_low(time, rbl, vdd, t_start, t_end):
    """Depth of the read bitline's lowest point below vdd in the window,
    negative while it stays above vdd."""
    time, rbl = _series(time=time, rbl=rbl)
    vdd = _positive("vdd", vdd)
    _, values = _window(time, rbl, t_start, _inside(time, t_start, t_end))
    return float(vdd - values.min())


def launch_gap(time, wordlines, launched, vdd, t_edge, t_end):
    """Time from the last wordline falling below 10% of vdd after a rising
    edge to the first move of the array's latched address or data.

    wordlines and launched are lists of arrays on the time base. Only
    wordlines that are above 10% of vdd at t_edge count. A launched signal
    moves when it leaves its value at t_edge by more than 10% of vdd. Returns
    None when no wordline was high or nothing moves before t_end; a negative
    result is a race.
    """
    time = _series(time=time)[0]
    vdd = _positive("vdd", vdd)
    t_end = _check_window(time, t_edge, t_end)
    threshold = RAIL_BAND * vdd

    falls = []
    for index, line in enumerate(wordlines):
        line = _series(time=time, wordline=line)[1]
        if np.interp(t_edge, time, line) <= threshold:
            continue
        crossings = [moment for moment, rising in _crossings(time, line, threshold, t_edge, t_end) if not rising]
        if not crossings:
            raise MeasurementError(f"wordline {index} is still high at {t_end:.4g} s")
        falls.append(crossings[-1])
    if not falls:
        return None

    moves = []
    for signal in launched:
        signal = _series(time=time, signal=signal)[1]
        start = float(np.interp(t_edge, time, signal))
        for level in (start - threshold, start + threshold):
            moves += [moment for moment, _ in _crossings(time, signal, level, t_edge, t_end)]
    if not moves:
        return None
    return min(moves) - max(falls)


def sense_order(time, senses, le, vdd, t_start, t_end):
    """Time from the latest rise of the sense outputs through vdd/2 to the
    first rise of le through vdd/2 within one read, positive when le rises later.

    senses is a list of arrays on the time base, the sense outputs of the
    columns that read the discharging value. The last rise of each inside
    [t_start, t_end] counts. A sense output or le that never rises there
    raises MeasurementError.
    """
    time, le = _series(time=time, le=le)
    vdd = _positive("vdd", vdd)
    _check_window(time, t_start, t_end)
    if len(senses) == 0:
        raise MeasurementError("no sense output to take a sense order from")
    half = vdd / 2

    flips = []
    for index, sense in enumerate(senses):
        sense = _series(time=time, sense=sense)[1]
        rises = [moment for moment, rising in _crossings(time, sense, half, t_start, t_end) if rising]
        if not rises:
            raise MeasurementError(f"sense output {index} never rises through vdd/2 "
                                   f"between {t_start:.4g} s and {t_end:.4g} s")
        flips.append(rises[-1])
    opens = [moment for moment, rising in _crossings(time, le, half, t_start, t_end) if rising]
    if not opens:
        raise MeasurementError(f"le never rises through vdd/2 between {t_start:.4g} s and {t_end:.4g} s")
    return opens[0] - max(flips)


def least_sense_order(orders):
    """The smallest sense order of several reads."""
    orders = [float(order) for order in orders]
    if not orders:
        raise MeasurementError("no read of the discharging value to take a sense order from")
    if not all(math.isfinite(order) for order in orders):
        raise MeasurementError(f"a sense order is not finite: {orders}")
    return min(orders)


# SENSE TIMER MARGIN

def discharge_times(bitline, stacks, keeper, trip, top):
    """Integral of dV / (I_stack - I_keeper) from trip up to top for each
    stack: the time that it takes to pull a bitline of 1 F from top down to
    trip against the keeper.

    bitline is the swept bitline voltage, stacks a list of current curves on
    it (one a stack) and keeper the keeper's current curve.
    """
    bitline, keeper = _series(bitline=bitline, keeper=keeper)
    if np.any(np.diff(bitline) <= 0):
        raise MeasurementError("the bitline sweep is not increasing")
    if not bitline[0] <= trip < top <= bitline[-1]:
        raise MeasurementError(f"the sweep from {bitline[0]:.4g} V to {bitline[-1]:.4g} V does not "
                               f"cover {trip:.4g} V to {top:.4g} V")
    grid = np.union1d(bitline[(bitline > trip) & (bitline < top)], [trip, top])
    times = []
    for index, stack in enumerate(stacks):
        stack = _series(bitline=bitline, stack=stack)[1]
        net = np.interp(grid, bitline, stack) - np.interp(grid, bitline, keeper)
        if np.any(net <= 0):
            raise MeasurementError(f"stack {index} does not pull down against the keeper")
        times.append(float(np.trapezoid(1 / net, grid)))
    if len(times) < 2:
        raise MeasurementError("a spread needs at least two stacks")
    return np.array(times)


def relative_spread(values):
    """Sample standard deviation over the mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or values.mean() <= 0:
        raise MeasurementError(f"a relative spread needs two or more finite values of positive mean, not {values}")
    return float(values.std(ddof=1) / values.mean())


def inverter_trip(vin, vout):
    """Input voltage at which a falling transfer curve crosses vout = vin."""
    vin, vout = _series(vin=vin, vout=vout)
    difference = vout - vin
    falls = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    rises = np.flatnonzero((difference[:-1] <= 0) & (difference[1:] > 0))
    if falls.size != 1 or rises.size:
        raise MeasurementError(f"the transfer curve crosses vout = vin {falls.size + rises.size} times, not once falling")
    index = int(falls[0])
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return float(vin[index] + fraction * (vin[index + 1] - vin[index]))


def timer_ratio(stack_spreads, column_trip_sigma, copy_trip_sigma, swing, cells_sigma=5.0,
                columns=16, confidence=0.995):
    """Smallest ratio margin r of a sense timer with two stacks on 2(1 + r)
    bitline loads that covers the spread of a read, at the largest of
    stack_spreads (one for each keeper code).

    The latest cell against the timer spreads by the stack spread x
    sqrt(1 + (1 + r)^2 / 2), since the timer averages two stacks over a time
    1 + r longer, and it is taken at cells_sigma. The sense trips of the
    column and of the timer's copy, which sits on a bitline 1 + r slower,
    spread by sqrt(column^2 + ((1 + r) copy)^2) over the swing, taken at the
    level that all columns fall inside with the given confidence. The two
    terms are added.
    """
    stack_spreads = [float(spread) for spread in stack_spreads]
    if not stack_spreads:
        raise MeasurementError("no stack spread to cover")
    for name, value in [("stack spread", spread) for spread in stack_spreads] + [
            ("column_trip_sigma", column_trip_sigma), ("copy_trip_sigma", copy_trip_sigma)]:
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{name} must be 0 or more, not {value}")
    swing = _positive("swing", swing)
    columns_sigma = NormalDist().inv_cdf(confidence ** (1 / columns))
    stack_spread = max(stack_spreads)

    def shortfall(r):
        cells = cells_sigma * stack_spread * math.sqrt(1 + (1 + r) ** 2 / 2)
        trips = columns_sigma * math.hypot(column_trip_sigma, (1 + r) * copy_trip_sigma) / swing
        return cells + trips - r

    low, high = 0.0, 10.0
    if shortfall(high) > 0:
        raise MeasurementError("no ratio margin up to 10 covers the spread")
    if shortfall(low) <= 0:
        return 0.0
    for _ in range(60):
        middle = (low + high) / 2
        if shortfall(middle) > 0:
            low = middle
        else:
            high = middle
    return high


def count_bit_errors(expected_bits, measured):
    """Count the bits that were read wrong or unsettled (None)."""
    if len(expected_bits) != len(measured):
        raise MeasurementError(f"{len(expected_bits)} expected bits against {len(measured)} measured")
    errors = 0
    for index, (bit, reading) in enumerate(zip(expected_bits, measured)):
        if bit not in (0, 1):
            raise MeasurementError(f"expected bit {index} is {bit!r}")
        if reading is not None and reading not in (0, 1):
            raise MeasurementError(f"measured bit {index} is {reading!r}")
        if reading is None or reading != bit:
            errors += 1
    return errors


# WORST OF A RUN

def worst_access(times):
    """Slowest of the access times."""
    return _pick("access times", times, max)


def worst_droop(droops):
    """Largest of the droops, or of the depths below vdd."""
    return _pick("droops", droops, max)


def worst_launch_gap(gaps):
    """Smallest of the launch gaps, the nearest to a race."""
    return _pick("launch gaps", gaps, min)


# CALIBRATION

def expected_code(flips):
    """Code and CAL_FAIL that the search must commit for an open-loop sweep
    of the eight codes, and the number of flips above a code that held.

    Keeper current rises with the code, so every code above one that held
    must hold too. The search stops at the first hold and never sees a flip
    above it, which a slip in the keeper's weights would cause.
    """
    if len(flips) != 8 or any(flip not in (0, 1) for flip in flips):
        raise MeasurementError(f"open-loop flips {flips!r} are not eight values of 0 or 1")
    first = next((code for code, flip in enumerate(flips) if not flip), None)
    if first is None or first == 7:
        return 7, 1, 0
    return first + 1, 0, int(sum(flips[first + 1:]))


# HELPERS

def _series(**arrays):
    converted = []
    length = None
    for name, values in arrays.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise MeasurementError(f"{name} must be a 1-D array of at least 2 samples")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds a value that is not finite")
        if length is not None and values.size != length:
            raise MeasurementError(f"{name} has {values.size} samples, not {length}")
        if name == "time" and np.any(np.diff(values) <= 0):
            raise MeasurementError("time is not strictly increasing")
        length = values.size
        converted.append(values)
    return converted


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive, not {value}")
    return float(value)


def _check_window(time, t_start, t_end):
    # A window may end up to one print step past the data, so that a window
    # ending at the run's stop time is not lost to rounding; it is then cut
    # at the last sample.
    slack = float(np.max(np.diff(time)))
    if not (time[0] <= t_start < time[-1] and t_start < t_end <= time[-1] + slack):
        raise MeasurementError(f"window {t_start:.4g} s to {t_end:.4g} s is empty or outside "
                               f"the data ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return min(float(t_end), float(time[-1]))


def _inside(time, t_start, t_end):
    t_end = _check_window(time, t_start, t_end)
    if not np.any((time >= t_start) & (time <= t_end)):
        raise MeasurementError(f"no sample in the window {t_start:.4g} s to {t_end:.4g} s")
    return t_end


def _pick(name, values, choose):
    values = list(values)
    if not values:
        raise MeasurementError(f"no {name} to pick from")
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} hold {value!r}")
    return float(choose(values))


def _window(time, values, t_start, t_end):
    inner = (time > t_start) & (time < t_end)
    window_time = np.concatenate(([t_start], time[inner], [t_end]))
    return window_time, np.interp(window_time, time, values)


def _crossings(time, values, level, t_start, t_end):
    """Interpolated (time, rising) pairs where values pass level inside the window."""
    window_time, window_values = _window(time, values, t_start, t_end)
    above = window_values >= level
    result = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        before, after = window_values[index - 1], window_values[index]
        fraction = (level - before) / (after - before)
        moment = window_time[index - 1] + fraction * (window_time[index] - window_time[index - 1])
        result.append((float(moment), bool(above[index])))
    return result


def _rotated(name, forced, q, qb):
    # Coordinates along (1, -1) and (1, 1) in the (Q, QB) plane, left
    # unscaled, so a square side is half the gap along (1, 1).
    if not (np.all(np.diff(forced) > 0) or np.all(np.diff(forced) < 0)):
        raise MeasurementError(f"{name} is not a sweep, its forced voltage is not monotonic")
    across = q - qb
    along = q + qb
    if across[-1] < across[0]:
        across, along = across[::-1], along[::-1]
    if not np.all(np.diff(across) > 0):
        raise MeasurementError(f"{name} is not a falling transfer curve")
    return across, along
