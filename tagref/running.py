# Running-state window of the core

import math
import numbers

from tagref.measure import MeasureError

# A self-biased core can solve to a false state in DC, and every figure of such a solve is
# wrong. The window is the row ibias's, so a point outside it is never the running core.
CORE_MIN_NA = 60
CORE_MAX_NA = 160


def read_currents(values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise MeasureError(f"core currents must be a sequence, not {type(values).__name__}")
    currents = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise MeasureError(f"core current {index} {value!r} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"core current {index} {value!r} is not finite")
        currents.append(float(value))
    if not currents:
        raise MeasureError("no core current to judge")
    return currents


def core_range(values):
    currents = read_currents(values)
    return min(currents), max(currents)


def outside_window(values):
    currents = read_currents(values)
    return [index for index, current in enumerate(currents) if not CORE_MIN_NA <= current <= CORE_MAX_NA]


def running(value):
    return not outside_window([value])
