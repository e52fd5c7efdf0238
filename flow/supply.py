"""Charge drawn through a source, from a transient's points."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tomkeep import measure  # noqa: E402


class ChargeError(ValueError):
    pass


def charge(time, current, start, stop):
    """Integral of the current over [start, stop], trapezoidal, with the ends interpolated."""
    try:
        points, values = measure.window(time, current, start, stop)
    except measure.MeasurementError as error:
        raise ChargeError(str(error)) from error
    # measure.window lets a window end up to one step past the run; a charge may not.
    if stop > points[-1]:
        raise ChargeError(f"window {start:g} to {stop:g} s ends after the run ({points[-1]:g} s)")
    return float(np.trapezoid(values, points))
