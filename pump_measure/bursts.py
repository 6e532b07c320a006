# -----------------------------------------------------------------------------
# bursts.py  gated clock transfers per burst
# -----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError
from .window import check_window, crossings


def whole_bursts(time, gclk, vdd, period, start, stop):
    """Gated clock edge times of each burst that lies wholly inside [start, stop]."""
    check_window(time, start, stop)
    edges, _ = crossings(time, gclk, vdd / 2)

    # Gaps come in whole half periods, so a limit of 1.25 periods separates one
    # held edge (same burst) from two (new burst) whatever the gate delay.
    limit = 1.25 * period
    bursts = np.split(edges, np.flatnonzero(np.diff(edges) > limit) + 1) if edges.size else []
    return [burst for burst in bursts
            if burst[0] >= start and burst[-1] <= stop and burst[-1] + limit < time[-1]]


def transfers_per_burst(time, gclk, vdd, period, start, stop):
    """Gated clock edges in each burst that lies wholly inside [start, stop]."""
    counts = [burst.size for burst in whole_bursts(time, gclk, vdd, period, start, stop)]
    if not counts:
        raise MeasureError(f"no whole burst of the gated clock lies between {start:g} and {stop:g} s")
    return counts
