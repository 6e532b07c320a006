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


def late_join_misses(runs, late_edge=4):
    """Indices of runs whose chain 2 broke the late-join rule.

    Each run is one burst, given as (GCLK toggles, GCLK2 toggles). Chain 2
    joins from GCLK's late_edge-th toggle of a burst, so a burst of n GCLK
    toggles must give max(0, n - late_edge + 1) GCLK2 toggles.
    """
    if not runs:
        raise MeasureError("no burst to judge")
    misses = []
    for index, run in enumerate(runs):
        try:
            gclk, gclk2 = run
        except (TypeError, ValueError):
            raise MeasureError(f"run {index}: {run!r} is not a pair of toggle counts") from None
        for name, count in (("GCLK", gclk), ("GCLK2", gclk2)):
            if not isinstance(count, (int, float)) or count != count or count < 0 or count != int(count):
                raise MeasureError(f"run {index}: {name} toggles {count!r} is not a whole count")
        if gclk2 != max(0, gclk - late_edge + 1):
            misses.append(index)
    return misses
