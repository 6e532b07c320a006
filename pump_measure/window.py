# -----------------------------------------------------------------------------
# window.py  time-weighted window statistics and threshold crossings
# -----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError


def check_window(time, start, stop, what="window"):
    slack = 1e-6 * (time[-1] - time[0])
    if not stop > start:
        raise MeasureError(f"the {what} {start:g} to {stop:g} s is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the {what} {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def span(time, values, start, stop):
    """The samples inside [start, stop], with interpolated end points."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def integral(time, values, start, stop):
    times, samples = span(time, values, start, stop)
    return float(np.trapezoid(samples, times))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def ripple(time, values, start, stop):
    _, samples = span(time, values, start, stop)
    return float(samples.max() - samples.min())


# =============================================================================
# Threshold crossings
# =============================================================================

def crossings(time, values, level):
    """Interpolated times where values pass level, and +1 for rising or -1 for falling."""
    above = values > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[steps], values[steps + 1]
    fraction = (level - before) / (after - before)
    times = time[steps] + fraction * (time[steps + 1] - time[steps])
    return times, np.where(above[steps + 1], 1, -1)


def high_intervals(time, values, level):
    """The (start, end) intervals where values lie above level."""
    times, directions = crossings(time, values, level)
    starts = list(times[directions > 0])
    ends = list(times[directions < 0])
    if values[0] > level:
        starts.insert(0, time[0])
    if values[-1] > level:
        ends.append(time[-1])
    return list(zip(starts, ends))
