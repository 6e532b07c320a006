# -----------------------------------------------------------------------------
# units.py  SPICE numbers with scale suffixes
# -----------------------------------------------------------------------------

import re

from .errors import MeasureError

SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


def number(text):
    """A SPICE value such as 40u, 1meg, 100p or 1.8v, in base units."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)
