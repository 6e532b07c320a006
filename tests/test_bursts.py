# -----------------------------------------------------------------------------
# test_bursts.py  transfers per burst and second chain cases
# -----------------------------------------------------------------------------

import pytest
from conftest import sample, toggles

from pump_measure import MeasureError
from pump_measure.bursts import idle_drift, join_steps, transfers_per_burst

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


# =============================================================================
# Second chain
# =============================================================================

JOIN_STOP = 30 * US
JOIN_GCLK = toggles([10 * US, 10.5 * US, 11 * US, 11.5 * US], VDD, JOIN_STOP)
JOIN_GCLK2 = toggles([11.5 * US + 1e-9], VDD, JOIN_STOP)
# 40 mV at each GCLK edge but the last, which carries chain 2 too (100 mV),
# then a droop until the next edge
JOIN_VOUT = [(0, 4.95), (10 * US, 4.95), (10.02 * US, 4.99), (10.5 * US, 4.985), (10.52 * US, 5.025),
             (11 * US, 5.02), (11.02 * US, 5.06), (11.5 * US, 5.055), (11.52 * US, 5.155), (JOIN_STOP, 5.0)]


def join_waves(gclk2=JOIN_GCLK2):
    time, waves = sample({"gclk": JOIN_GCLK, "gclk2": gclk2, "vout": JOIN_VOUT})
    return time, waves["vout"], waves["gclk"], waves["gclk2"]


def test_join_step_and_the_edge_before():
    joined, before = join_steps(*join_waves(), VDD, 5 * US, 25 * US)
    assert joined == pytest.approx(0.100, abs=1e-6)
    assert before == pytest.approx(0.040, abs=1e-6)


def test_no_join_in_the_window():
    assert join_steps(*join_waves(), VDD, 12 * US, 25 * US) is None
    assert join_steps(*join_waves(toggles([], VDD, JOIN_STOP)), VDD, 5 * US, 25 * US) is None


def test_join_without_a_gclk_edge_fails():
    alone = toggles([13 * US], VDD, JOIN_STOP)
    with pytest.raises(MeasureError, match="no GCLK edge"):
        join_steps(*join_waves(alone), VDD, 12 * US, 25 * US)


def test_idle_drift_up_to_the_first_gclk2_toggle():
    time, waves = sample({"gclk2": toggles([25 * US], VDD, JOIN_STOP),
                          "out4": [(0, 3.6), (25 * US, 3.6 - 25e-3), (JOIN_STOP, 3.9)],
                          "out5": [(0, 4.2), (25 * US, 4.2 + 50e-3), (JOIN_STOP, 4.0)]})
    slopes = idle_drift(time, {"out4": waves["out4"], "out5": waves["out5"]}, waves["gclk2"], VDD, 5 * US, 30 * US)
    assert slopes["out4"] == pytest.approx(-1e3, rel=1e-6)
    assert slopes["out5"] == pytest.approx(2e3, rel=1e-6)


def test_idle_drift_too_short_fails():
    time, waves = sample({"gclk2": toggles([8 * US], VDD, JOIN_STOP), "out4": [(0, 3.6), (JOIN_STOP, 3.6)]})
    with pytest.raises(MeasureError, match="idles only"):
        idle_drift(time, {"out4": waves["out4"]}, waves["gclk2"], VDD, 5 * US, 30 * US)
