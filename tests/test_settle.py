# -----------------------------------------------------------------------------
# test_settle.py  settling time cases
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from pump_measure import MeasureError
from pump_measure.settle import peak_before_disable, settling_time

US = 1e-6
VDD = 1.8
TAU = 2 * US
TIME = np.linspace(0, 50 * US, 5001)
ENABLE = np.interp(TIME, [0, 1 * US, 1.01 * US, 50 * US], [0, 0, VDD, VDD])
OUTPUT = np.where(TIME > 1 * US, 5.0 * (1 - np.exp(-(TIME - 1 * US) / TAU)), 0.0)

# The output leaves the 2% band at 2 ln(50) tau after 1 us, and the enable crosses half the supply at 1.005 us.
SETTLE = 1 * US + TAU * np.log(50) - 1.005 * US


def test_exponential_start():
    seconds = settling_time(TIME, OUTPUT, ENABLE, VDD, 40 * US, 50 * US)
    assert seconds == pytest.approx(SETTLE, abs=1e-9)
    assert seconds / US == pytest.approx(7.819, abs=0.001)


def test_band_width():
    seconds = settling_time(TIME, OUTPUT, ENABLE, VDD, 40 * US, 50 * US, band=0.01)
    assert seconds == pytest.approx(1 * US + TAU * np.log(100) - 1.005 * US, abs=1e-9)


def test_rising_edge_not_falling():
    enable = np.interp(TIME, [0, 0.5 * US, 0.51 * US, 1 * US, 1.01 * US, 50 * US], [VDD, VDD, 0, 0, VDD, VDD])
    assert settling_time(TIME, OUTPUT, enable, VDD, 40 * US, 50 * US) == pytest.approx(SETTLE, abs=1e-9)


def test_restart_after_the_final_window():
    output = np.where(TIME > 45 * US, 4.0, OUTPUT)
    assert settling_time(TIME, output, ENABLE, VDD, 30 * US, 40 * US) == pytest.approx(SETTLE, abs=1e-9)


def test_falling_output():
    output = np.where(TIME > 1 * US, 5.0 + 2.0 * np.exp(-(TIME - 1 * US) / TAU), 7.0)
    expected = 1 * US + TAU * np.log(20) - 1.005 * US
    assert settling_time(TIME, output, ENABLE, VDD, 40 * US, 50 * US) == pytest.approx(expected, abs=1e-9)


def test_never_inside_the_band():
    square = np.where(np.arange(TIME.size) % 2, 5.5, 4.5)
    with pytest.raises(MeasureError, match="end of the final window"):
        settling_time(TIME, square, ENABLE, VDD, 40 * US, 50 * US)


def test_outside_the_band_at_the_end():
    output = np.where(TIME >= 49.9 * US, 5.5, OUTPUT)
    with pytest.raises(MeasureError, match="end of the final window"):
        settling_time(TIME, output, ENABLE, VDD, 40 * US, 50 * US)


def test_no_enable_edge():
    with pytest.raises(MeasureError, match="never rises"):
        settling_time(TIME, OUTPUT, np.zeros_like(TIME), VDD, 40 * US, 50 * US)


def test_already_settled():
    with pytest.raises(MeasureError, match="already"):
        settling_time(TIME, np.full_like(TIME, 5.0), ENABLE, VDD, 40 * US, 50 * US)


def test_final_window_outside_the_run():
    with pytest.raises(MeasureError, match="outside"):
        settling_time(TIME, OUTPUT, ENABLE, VDD, 45 * US, 55 * US)


# =============================================================================
# Peak before the disable
# =============================================================================

def overshoot(peak_time, peak, disable=None):
    """Output ramps to a peak, then settles at 5 V; the enable may fall at disable."""
    output = np.interp(TIME, [0, 1 * US, peak_time, peak_time + 5 * US, 50 * US], [0, 0, peak, 5.0, 5.0])
    points = [0, 1 * US, 1.01 * US] + ([disable, disable + 0.01 * US] if disable else []) + [50 * US]
    levels = [0, 0, VDD] + ([VDD, 0] if disable else []) + [VDD]
    return output, np.interp(TIME, points, levels)


def test_peak_of_an_overshoot():
    output, enable = overshoot(20 * US, 5.2)
    assert peak_before_disable(TIME, output, enable, VDD) == pytest.approx(5.2, abs=1e-9)


def test_peak_ignores_the_restart():
    output, enable = overshoot(20 * US, 5.1, disable=30 * US)
    output = np.where(TIME > 35 * US, 5.6, output)
    assert peak_before_disable(TIME, output, enable, VDD) == pytest.approx(5.1, abs=1e-9)


def test_peak_ignores_the_output_before_the_enable():
    output, enable = overshoot(20 * US, 5.1)
    output = np.where(TIME < 0.9 * US, 7.0, output)
    assert peak_before_disable(TIME, output, enable, VDD) == pytest.approx(5.1, abs=1e-9)


def test_peak_without_an_enable_edge():
    output, _ = overshoot(20 * US, 5.1)
    with pytest.raises(MeasureError, match="never rises"):
        peak_before_disable(TIME, output, np.zeros_like(TIME), VDD)
