"""Charge drawn through a source, from a transient's points."""
import numpy as np


class ChargeError(ValueError):
    pass


def charge(time, current, start, stop):
    """Integral of the current over [start, stop], trapezoidal, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ChargeError("time and current must be matching series of at least two points")
    if np.any(np.diff(time) <= 0):
        raise ChargeError("time must rise strictly")
    if not np.all(np.isfinite(current)):
        raise ChargeError("the current holds a value that is not a number")
    if not (time[0] <= start < stop <= time[-1]):
        raise ChargeError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))
