# -----------------------------------------------------------------------------
# test_window.py  window mean, ripple and crossing cases
# -----------------------------------------------------------------------------

import numpy as np
import pytest
from conftest import sample

from pump_measure import MeasureError
from pump_measure.window import crossings, high_intervals, mean, ripple

US = 1e-6

# 5 V for 9 us on two samples, then 6 V on a hundred, so only a time weight gets it right
STEP_TIME = np.concatenate(([0, 9 * US], np.linspace(9.01 * US, 10 * US, 100)))
STEP_WAVE = np.where(STEP_TIME > 9 * US, 6.0, 5.0)

TRIANGLE_TIME, TRIANGLE = sample({"v": [(0, 4.95), (1 * US, 5.05), (2 * US, 4.95), (3 * US, 5.05), (4 * US, 4.95)]})
TRIANGLE = TRIANGLE["v"]


def test_mean_is_time_weighted():
    assert mean(STEP_TIME, STEP_WAVE, 0, 10 * US) == pytest.approx(5.0995, abs=1e-9)
    assert mean(STEP_TIME, STEP_WAVE, 4.5 * US, 9.5 * US) == pytest.approx(5.099, abs=1e-9)


def test_mean_uses_interpolated_ends():
    assert mean(TRIANGLE_TIME, TRIANGLE, 0, 4 * US) == pytest.approx(5.0, abs=1e-12)
    assert mean(TRIANGLE_TIME, TRIANGLE, 0, 0.5 * US) == pytest.approx(4.975, abs=1e-12)
    assert mean(TRIANGLE_TIME, TRIANGLE, 0.5 * US, 1 * US) == pytest.approx(5.025, abs=1e-12)


def test_ripple():
    assert ripple(TRIANGLE_TIME, TRIANGLE, 0, 4 * US) == pytest.approx(0.1, abs=1e-12)
    assert ripple(TRIANGLE_TIME, TRIANGLE, 0.25 * US, 0.75 * US) == pytest.approx(0.05, abs=1e-12)
    assert ripple(STEP_TIME, STEP_WAVE, 0, 8 * US) == 0


@pytest.mark.parametrize("start, stop", [(-1 * US, 2 * US), (1 * US, 4.1 * US), (2 * US, 2 * US), (3 * US, 1 * US)])
def test_window_outside_the_run(start, stop):
    with pytest.raises(MeasureError):
        mean(TRIANGLE_TIME, TRIANGLE, start, stop)
    with pytest.raises(MeasureError):
        ripple(TRIANGLE_TIME, TRIANGLE, start, stop)


def test_crossings_and_intervals():
    times, directions = crossings(TRIANGLE_TIME, TRIANGLE, 5.0)
    assert times == pytest.approx([0.5 * US, 1.5 * US, 2.5 * US, 3.5 * US])
    assert list(directions) == [1, -1, 1, -1]
    times, directions = crossings(TRIANGLE_TIME, TRIANGLE, 5.04)
    assert times == pytest.approx([0.9 * US, 1.1 * US, 2.9 * US, 3.1 * US])
    intervals = np.array(high_intervals(TRIANGLE_TIME, 10 - TRIANGLE, 5.0)).ravel()
    assert intervals == pytest.approx(np.array([0, 0.5, 1.5, 2.5, 3.5, 4]) * US)
