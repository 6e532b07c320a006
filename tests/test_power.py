# -----------------------------------------------------------------------------
# test_power.py  supply current and PCE cases
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from pump_measure import MeasureError
from pump_measure.power import disabled_current, efficiency, supply_current

US = 1e-6
VDD = 1.8
LOAD = 1e6
RESERVOIR = 100e-12
TIME = np.linspace(0, 10 * US, 1001)
SUPPLY = np.full_like(TIME, -20e-6)

# Load energy of a 4.9 to 5.0 V ramp over 10 us, and the reservoir's change
LOAD_ENERGY = (4.9 ** 2 + 4.9 * 5.0 + 5.0 ** 2) / 3 / LOAD * 10 * US
RESERVOIR_ENERGY = 0.5 * RESERVOIR * (5.0 ** 2 - 4.9 ** 2)
SUPPLY_ENERGY = VDD * 20e-6 * 10 * US


def test_pce_rising_output():
    rising = np.linspace(4.9, 5.0, TIME.size)
    pce = efficiency(TIME, rising, SUPPLY, VDD, LOAD, RESERVOIR, 0, 10 * US)
    assert pce == pytest.approx(100 * (LOAD_ENERGY + RESERVOIR_ENERGY) / SUPPLY_ENERGY, rel=1e-5)
    assert pce == pytest.approx(81.815, abs=0.01)


def test_pce_falling_output():
    falling = np.linspace(5.0, 4.9, TIME.size)
    pce = efficiency(TIME, falling, SUPPLY, VDD, LOAD, RESERVOIR, 0, 10 * US)
    assert pce == pytest.approx(100 * (LOAD_ENERGY - RESERVOIR_ENERGY) / SUPPLY_ENERGY, rel=1e-5)
    assert pce == pytest.approx(54.315, abs=0.01)


def test_pce_window_inside_the_run():
    rising = np.linspace(4.9, 5.0, TIME.size)
    pce = efficiency(TIME, rising, SUPPLY, VDD, LOAD, RESERVOIR, 2.5 * US, 7.5 * US)
    load = (4.925 ** 2 + 4.925 * 4.975 + 4.975 ** 2) / 3 / LOAD * 5 * US
    stored = 0.5 * RESERVOIR * (4.975 ** 2 - 4.925 ** 2)
    assert pce == pytest.approx(100 * (load + stored) / (VDD * 20e-6 * 5 * US), rel=1e-5)


def test_pce_refuses_a_supply_that_absorbs():
    with pytest.raises(MeasureError, match="no energy"):
        efficiency(TIME, np.full_like(TIME, 5.0), -SUPPLY, VDD, LOAD, RESERVOIR, 0, 10 * US)


def test_supply_current_is_time_weighted():
    time = np.array([0, 1, 2, 2.001, 10]) * US
    current = np.array([-10, -10, -10, -30, -30]) * 1e-6
    expected = (10 * 2 + 20 * 0.001 + 30 * 7.999) / 10
    assert supply_current(time, current, 0, 10 * US) * 1e6 == pytest.approx(expected, rel=1e-9)
    assert supply_current(TIME, SUPPLY, 0, 10 * US) == pytest.approx(20e-6, rel=1e-12)


def test_supply_current_of_the_wrong_sign():
    with pytest.raises(MeasureError, match="no current"):
        supply_current(TIME, -SUPPLY, 0, 10 * US)


def test_pce_window_outside_the_run():
    with pytest.raises(MeasureError, match="outside"):
        efficiency(TIME, np.full_like(TIME, 5.0), SUPPLY, VDD, LOAD, RESERVOIR, 0, 11 * US)


# EN low from 2 to 8 us, with 0.5 uA drawn there and 20 uA elsewhere
ENABLE = np.where((TIME > 2 * US) & (TIME < 8 * US), 0.0, VDD)
DISABLED = np.where(ENABLE < VDD / 2, -0.5e-6, -20e-6)


def test_disabled_current_inside_the_low_window():
    assert disabled_current(TIME, DISABLED, ENABLE, VDD, 3 * US, 7 * US) == pytest.approx(0.5e-6, rel=1e-9)


def test_disabled_current_refuses_a_window_where_enable_is_high():
    with pytest.raises(MeasureError, match="enable rises"):
        disabled_current(TIME, DISABLED, ENABLE, VDD, 1 * US, 7 * US)
    with pytest.raises(MeasureError, match="enable rises"):
        disabled_current(TIME, DISABLED, ENABLE, VDD, 3 * US, 9 * US)


def test_disabled_current_window_outside_the_run():
    with pytest.raises(MeasureError, match="outside"):
        disabled_current(TIME, DISABLED, np.zeros_like(TIME), VDD, 3 * US, 11 * US)
