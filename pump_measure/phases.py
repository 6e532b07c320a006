# -----------------------------------------------------------------------------
# phases.py  non-overlap phase check and both-low time
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .errors import MeasureError
from .window import crossings, high_intervals

# Phase edges that each gated clock edge must cause, in this order
EXPECTED = {
    +1: (("ph2", -1), ("ph1", +1)),
    -1: (("ph1", -1), ("ph2", +1)),
}
EDGE_WORDS = {+1: "rising", -1: "falling"}


@dataclass
class PhaseCheck:
    both_low: list = field(default_factory=list)
    overlap: float = 0.0
    problems: list = field(default_factory=list)


def overlap(time, ph1, ph2, level):
    """The longest stretch with both phases above level, zero where there is none."""
    longest = 0.0
    for first_start, first_end in high_intervals(time, ph1, level):
        for second_start, second_end in high_intervals(time, ph2, level):
            longest = max(longest, min(first_end, second_end) - max(first_start, second_start))
    return longest


def check_phases(time, gclk, ph1, ph2, vdd, delay, start=None):
    if start is not None:
        keep = time >= start
        if keep.sum() < 2:
            raise MeasureError(f"the run ends before {start:g} s")
        time, gclk, ph1, ph2 = time[keep], gclk[keep], ph1[keep], ph2[keep]
    level = vdd / 2
    result = PhaseCheck(overlap=overlap(time, ph1, ph2, level))
    if result.overlap > 0:
        result.problems.append(f"PH1 and PH2 are both above half the supply for {result.overlap * 1e9:.3g} ns")

    clock_times, clock_directions = crossings(time, gclk, level)
    if not clock_times.size:
        raise MeasureError("the gated clock has no edge in the run")
    phase_edges = sorted(
        (when, name, direction)
        for name, wave in (("ph1", ph1), ("ph2", ph2))
        for when, direction in zip(*crossings(time, wave, level))
    )

    early = [edge for edge in phase_edges if edge[0] < clock_times[0]]
    if early:
        result.problems.append(f"{early[0][1].upper()} moves at {early[0][0] * 1e6:.4g} us, before any gated clock edge")

    owner = np.searchsorted(clock_times, [edge[0] for edge in phase_edges], side="right") - 1
    for index, (clock_time, clock_direction) in enumerate(zip(clock_times, clock_directions)):
        caused = [edge for edge, number in zip(phase_edges, owner) if number == index]
        expected = EXPECTED[clock_direction]
        seen = tuple((name, direction) for _, name, direction in caused)
        where = f"after the {EDGE_WORDS[clock_direction]} gated clock edge at {clock_time * 1e6:.4g} us"

        # An edge whose phases could still come after the end of the run is not judged.
        if clock_time + delay > time[-1] and seen == expected[:len(seen)]:
            continue
        if seen != expected:
            result.problems.append(f"{where} the phases moved as {_words(seen)}, not as {_words(expected)}")
            continue
        late = caused[-1][0] - clock_time
        if late > delay:
            result.problems.append(f"{where} the phases took {late * 1e9:.3g} ns, more than {delay * 1e9:.3g} ns")
        result.both_low.append(caused[1][0] - caused[0][0])
    return result


def _words(sequence):
    if not sequence:
        return "nothing"
    return " then ".join(f"{name.upper()} {EDGE_WORDS[direction]}" for name, direction in sequence)
