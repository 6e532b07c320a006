# -----------------------------------------------------------------------------
# levels.py  initial logic levels of a run
# -----------------------------------------------------------------------------

import re

import numpy as np

from .errors import MeasureError


def initial_levels(waves, names, at=None):
    """The level of each vector at the first time point at or after at."""
    time = waves.time
    index = 0
    if at is not None:
        later = np.flatnonzero(time >= at)
        if not later.size:
            raise MeasureError(f"the run ends at {time[-1]:g} s, before {at:g} s")
        index = later[0]
    return {name: float(waves.vector(name)[index]) for name in names}


def undecided(levels, vdd):
    """The names whose level lies between 20% and 80% of the supply."""
    return [name for name, level in levels.items() if 0.2 * vdd < level < 0.8 * vdd]


def figure_names(names):
    """init_NAME_v for each vector, from its last name part where those differ."""
    def clean(text):
        return re.sub(r"\W+", "_", re.sub(r"^[vi]\((.*)\)$", r"\1", text.lower())).strip("_")

    short = [clean(name.split(".")[-1]) for name in names]
    if len(set(short)) < len(short):
        short = [clean(name) for name in names]
    return {name: f"init_{part}_v" for name, part in zip(names, short)}
