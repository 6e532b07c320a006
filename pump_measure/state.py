# -----------------------------------------------------------------------------
# state.py  idle instant and node state of a pump run
# -----------------------------------------------------------------------------

import re

import numpy as np

from .errors import MeasureError
from .window import value_at

# Every node of the pump, so that a testbench continues the run it was read
# from, and the pumped nodes that such a run must have. Device-internal nodes
# (m.xdut...) belong to the models and are left out.
NODE = re.compile(r"xdut\.[\w.]+")
PUMPED = re.compile(r"xdut\.(out\d+|a\d+|b\d+|pw\d+|ph\d+|tap)")


def idle_instant(time, clocks, vdd, before, quiet, period, guard=0.1e-6):
    """The last whole period at or before `before` with every clock at one logic level for `quiet` seconds.

    The pump then rests between bursts with its plates settled, and a
    testbench whose clock starts its period at zero continues from there. The
    instant keeps `guard` from the edge that ends the stretch, which starts to
    move the nodes a sample ahead of its crossing.
    """
    if not time[0] + quiet <= before <= time[-1]:
        raise MeasureError(f"no {quiet:g} s of history before {before:g} s in a run of {time[0]:g} to {time[-1]:g} s")
    # the run up to `before`, with that instant as its last point
    kept = time < before
    settled = np.ones(np.count_nonzero(kept) + 1, dtype=bool)
    breaks = np.zeros_like(settled)
    for wave in clocks:
        levels = np.append(wave[kept], np.interp(before, time, wave))
        high, low = levels > 0.8 * vdd, levels < 0.2 * vdd
        settled &= high | low
        breaks[1:] |= high[1:] != high[:-1]
    time = np.append(time[kept], before)

    # stretches of settled samples with no level change, and the last that is long enough
    group = np.cumsum(breaks | ~settled)[settled]
    times = time[settled]
    _, first = np.unique(group, return_index=True)
    last = np.append(first[1:], times.size) - 1
    ends = np.where(times[last] < before, times[last] - guard, before)
    ends = np.floor(ends / period + 1e-9) * period
    long_enough = ends - times[first] >= quiet
    if long_enough.any():
        return float(ends[long_enough][-1])
    raise MeasureError(f"the gated clocks never rest together for {quiet:g} s before {before:g} s")


def node_names(waves):
    """The nodes of the pump in a run that saved every node, sorted."""
    names = set()
    for name in waves.vectors:
        bare = re.sub(r"^v\((.*)\)$", r"\1", name)
        if NODE.fullmatch(bare):
            names.add(bare)
    if not any(PUMPED.fullmatch(name) for name in names):
        raise MeasureError(f"no pumped node of xdut in {waves.source}")
    return sorted(names, key=natural)


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def snapshot(waves, names, when):
    """Each named node voltage, and the output, at one instant."""
    state = {"vout": value_at(waves.time, waves.node("vout"), when)}
    for name in names:
        state[name] = value_at(waves.time, waves.node(name), when)
    return state
