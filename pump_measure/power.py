# -----------------------------------------------------------------------------
# power.py  supply current and power conversion efficiency
# -----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError
from .window import integral, mean, span, value_at


def supply_current(time, current, start, stop):
    """Mean current delivered by the supply source, from its ngspice branch current."""
    delivered = -mean(time, current, start, stop)
    if delivered <= 0:
        raise MeasureError(f"the supply delivers no current over the window (mean branch current {-delivered:.4g} A)")
    return delivered


def disabled_current(time, current, enable, vdd, start, stop):
    """Mean supply current over a window in which the enable stays low."""
    _, levels = span(time, enable, start, stop)
    if levels.max() >= vdd / 2:
        raise MeasureError(f"the enable rises to {levels.max():.3g} V inside the disabled window")
    return supply_current(time, current, start, stop)


def efficiency(time, vout, current, vdd, load, reservoir, start, stop):
    """Load energy plus the reservoir's energy change, over the supply energy, in percent."""
    if load <= 0 or vdd <= 0 or reservoir < 0:
        raise MeasureError("the load and supply level must be positive, and the reservoir not negative")

    # Integrate v squared exactly on each linear step, because a trapezoid
    # over v squared reads high by dt dv^2 / 6 per step where steps are coarse.
    times, samples = span(time, vout, start, stop)
    before, after = samples[:-1], samples[1:]
    load_energy = np.sum(np.diff(times) * (before ** 2 + before * after + after ** 2) / 3) / load

    first, last = value_at(time, vout, start), value_at(time, vout, stop)
    stored = 0.5 * reservoir * (last ** 2 - first ** 2)
    supplied = vdd * integral(time, -current, start, stop)
    if supplied <= 0:
        raise MeasureError(f"the supply delivers no energy over the window ({supplied:.4g} J)")
    return 100 * (load_energy + stored) / supplied
