# -----------------------------------------------------------------------------
# __init__.py  KEDRO waveform measurements
# -----------------------------------------------------------------------------

from .errors import MeasureError
from .raw import Waves, read_raw

__all__ = ["MeasureError", "Waves", "read_raw"]
