# -----------------------------------------------------------------------------
# errors.py  failure of a measurement
# -----------------------------------------------------------------------------


class MeasureError(Exception):
    """A figure that cannot be measured, with the reason in plain words."""
