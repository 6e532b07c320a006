# -----------------------------------------------------------------------------
# test_bursts.py  transfers per burst cases
# -----------------------------------------------------------------------------

import pytest
from conftest import sample, toggles

from pump_measure import MeasureError
from pump_measure.bursts import transfers_per_burst

US = 1e-6
VDD = 1.8
STOP = 14 * US

# One held edge (a 1 us gap) stays inside a burst, two held edges end it.
FIRST = [2.0, 2.5, 3.5]
SECOND = [6.0]
THIRD = [9.0, 9.5]


def gated_clock(*bursts):
    edges = [(start + edge - bursts[index][0]) * US
             for index, (start, burst) in enumerate(zip((2.0, 6.0, 9.0), bursts)) for edge in burst]
    time, waves = sample({"gclk": toggles(edges, VDD, STOP)})
    return time, waves["gclk"]


@pytest.mark.parametrize("bursts, counts", [
    ((FIRST, SECOND, THIRD), [3, 1, 2]),
    ((THIRD, SECOND, FIRST), [2, 1, 3]),
])
def test_counts_in_both_orders(bursts, counts):
    time, gclk = gated_clock(*bursts)
    found = transfers_per_burst(time, gclk, VDD, 1 * US, 1 * US, 12 * US)
    assert found == counts
    assert max(found) == 3 and sum(found) / len(found) == 2


def test_burst_cut_by_the_window_is_left_out():
    time, gclk = gated_clock(FIRST, SECOND, THIRD)
    assert transfers_per_burst(time, gclk, VDD, 1 * US, 2.2 * US, 12 * US) == [1, 2]
    assert transfers_per_burst(time, gclk, VDD, 1 * US, 1 * US, 9.2 * US) == [3, 1]


def test_longer_period_joins_bursts():
    time, gclk = gated_clock(FIRST, SECOND, THIRD)
    assert transfers_per_burst(time, gclk, VDD, 2.2 * US, 1 * US, 12 * US) == [4, 2]


def test_no_whole_burst():
    time, gclk = gated_clock(FIRST, SECOND, THIRD)
    with pytest.raises(MeasureError, match="no whole burst"):
        transfers_per_burst(time, gclk, VDD, 1 * US, 4 * US, 5 * US)


def test_window_outside_the_run():
    time, gclk = gated_clock(FIRST, SECOND, THIRD)
    with pytest.raises(MeasureError, match="outside"):
        transfers_per_burst(time, gclk, VDD, 1 * US, 1 * US, 20 * US)
