# -----------------------------------------------------------------------------
# settle.py  settling time from the enable edge
# -----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError
from .window import check_window, crossings, mean, value_at


def settling_time(time, vout, enable, vdd, final_start, final_stop, band=0.02):
    """Time from the enable's first rising edge until the output last leaves the band around its final mean."""
    check_window(time, final_start, final_stop, "final window")
    edges, directions = crossings(time, enable, vdd / 2)
    rising = edges[directions > 0]
    if not rising.size:
        raise MeasureError("the enable never rises through half the supply")
    edge = rising[0]
    if edge >= final_start:
        raise MeasureError(f"the enable rises at {edge:g} s, not before the final window")

    final = mean(time, vout, final_start, final_stop)
    limit = band * abs(final)
    if limit <= 0:
        raise MeasureError("the final mean of the output is zero, so it has no band")

    # Search only up to the end of the final window, because a startup bench
    # may disable and restart the pump after it.
    inside = (time > edge) & (time < final_stop)
    times = np.concatenate(([edge], time[inside], [final_stop]))
    samples = np.concatenate(([value_at(time, vout, edge)], vout[inside], [value_at(time, vout, final_stop)]))
    error = samples - final
    outside = np.abs(error) > limit
    if not outside.any():
        raise MeasureError("the output is inside the band already at the enable edge, so there is no settling to time")
    if outside[-1]:
        raise MeasureError(f"the output is outside +-{100 * band:g}% of {final:.4g} V at the end of the final window")

    last = np.flatnonzero(outside)[-1]
    boundary = final + np.sign(error[last]) * limit
    fraction = (boundary - samples[last]) / (samples[last + 1] - samples[last])
    leaves = times[last] + fraction * (times[last + 1] - times[last])
    return leaves - edge


def peak_before_disable(time, vout, enable, vdd):
    """Largest output from the enable's first rising edge until it next falls, or to the end of the run."""
    edges, directions = crossings(time, enable, vdd / 2)
    rising = edges[directions > 0]
    if not rising.size:
        raise MeasureError("the enable never rises through half the supply")
    edge = rising[0]
    falling = edges[(directions < 0) & (edges > edge)]
    stop = falling[0] if falling.size else time[-1]
    inside = (time > edge) & (time < stop)
    if not inside.any():
        raise MeasureError(f"no output sample lies between the enable edges at {edge:g} and {stop:g} s")
    return max(vout[inside].max(), value_at(time, vout, stop))
