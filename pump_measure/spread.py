# -----------------------------------------------------------------------------
# spread.py  mismatch spread of a figure over samples
# -----------------------------------------------------------------------------

import csv
import io
import math
import re

from .errors import MeasureError


def figure_in_log(text, name):
    """The last 'name = value' line of an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise MeasureError(f"no {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e9:
        raise MeasureError(f"{name} = {found[-1]} marks a failed measurement")
    return value


def three_sigma(samples, target):
    """Mean error against the target, the sample sigma, and the worst 3-sigma error."""
    if len(samples) < 2:
        raise MeasureError(f"a spread needs at least two samples, got {len(samples)}")
    count = len(samples)
    average = sum(samples) / count
    sigma = math.sqrt(sum((value - average) ** 2 for value in samples) / (count - 1))
    systematic = average - target
    return {"mean": average, "systematic": systematic, "sigma": sigma,
            "worst": abs(systematic) + 3 * sigma}


def row_samples(text, row, corner):
    """The sample values of one row at one corner, from a signoff values.csv."""
    lines = list(csv.DictReader(io.StringIO(text)))
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise MeasureError("the values table has no row, where and value columns")
    found = []
    for line in lines:
        where = (line["where"] or "").split()
        if line["row"] != row or not where or where[0] != corner or "sample" not in where:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{row} at {line['where']} has no number: {line['value']!r}")
        found.append(value)
    if not found:
        raise MeasureError(f"no sample of {row} at {corner} in the values table")
    return found
