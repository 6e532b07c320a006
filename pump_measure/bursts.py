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


# =============================================================================
# Second chain
# =============================================================================

def join_steps(time, vout, gclk, gclk2, vdd, start, stop, settle=0.3e-6):
    """Output rise at the first GCLK2 toggle in [start, stop], and at the GCLK edge before it.

    The rise is the largest output within `settle` after the gated clock's
    crossing less the output at the crossing, before the plates move. The
    difference of the two is the second chain's packet after its idle time.
    """
    check_window(time, start, stop)
    joins, _ = crossings(time, gclk2, vdd / 2)
    joins = joins[(joins >= start) & (joins <= stop)]
    if not joins.size:
        return None
    edges, _ = crossings(time, gclk, vdd / 2)
    # the GCLK edge of the same CLK edge lies within a few gate delays
    together = edges[np.abs(edges - joins[0]) < 0.1 * settle]
    earlier = edges[edges < joins[0] - 0.1 * settle]
    if not together.size or not earlier.size:
        raise MeasureError(f"no GCLK edge with, and before, the GCLK2 toggle at {joins[0]:g} s")

    def rise(edge):
        if edge + settle > time[-1]:
            raise MeasureError(f"the run ends within {settle:g} s of the edge at {edge:g} s")
        inside = (time >= edge) & (time <= edge + settle)
        return float(vout[inside].max() - np.interp(edge, time, vout))

    return rise(together[0]), rise(earlier[-1])


def idle_drift(time, nodes, gclk2, vdd, start, stop, shortest=10e-6):
    """Slope of each node, in V/s, from start to the first GCLK2 toggle or stop.

    The nodes of a chain whose clock is held drift with their leakage alone.
    """
    check_window(time, start, stop)
    toggles, _ = crossings(time, gclk2, vdd / 2)
    toggles = toggles[(toggles > start) & (toggles < stop)]
    end = toggles[0] if toggles.size else stop
    if end - start < shortest:
        raise MeasureError(f"the second chain idles only {end - start:g} s from {start:g} s")
    inside = (time >= start) & (time <= end)
    return {name: float(np.polyfit(time[inside], wave[inside], 1)[0]) for name, wave in nodes.items()}


def whole_periods(time, gclk, vdd, period, start, stop):
    """From the first burst that starts in [start, stop] to the last, or the window if fewer than two start there.

    A mean over a window that is not a whole number of burst periods counts
    one burst too many or too few, which at no load, with a burst every
    20 us, moves the supply current by a tenth.
    """
    check_window(time, start, stop)
    edges, _ = crossings(time, gclk, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return start, stop
    firsts = np.concatenate(([edges[0]], edges[1:][np.diff(edges) > 1.25 * period]))
    if firsts.size < 2:
        return start, stop
    return float(firsts[0]), float(firsts[-1])
