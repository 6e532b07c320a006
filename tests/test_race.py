# -----------------------------------------------------------------------------
# test_race.py  late-join rule of chain 2, judged over bursts
# -----------------------------------------------------------------------------

import pytest

from pump_measure import MeasureError
from pump_measure.bursts import late_join_misses


def test_bursts_that_keep_the_rule():
    # three toggles: chain 2 stays; four: it joins once; six: three times
    assert late_join_misses([(3, 0), (4, 1), (6, 3), (0, 0), (2, 0)]) == []


def test_chain_2_on_the_third_toggle_is_a_miss():
    # the race of the first skip gate: GCLK missed the first edge, GCLK2 did not
    assert late_join_misses([(4, 1), (3, 1), (3, 0)]) == [1]


def test_chain_2_missing_at_the_fourth_toggle_is_a_miss():
    assert late_join_misses([(4, 0), (3, 0)]) == [0]


def test_swapped_counts_are_a_miss():
    # GCLK2 toggling more often than GCLK can never keep the rule
    assert late_join_misses([(1, 4)]) == [0]
    assert late_join_misses([(4, 1)]) == []


def test_an_earlier_join_rule():
    assert late_join_misses([(3, 1), (3, 0)], late_edge=3) == [1]


@pytest.mark.parametrize("runs", [[], [(4,)], [(4, None)], [(4.5, 1)], [(-1, 0)], [(float("nan"), 0)], ["41"]])
def test_garbled_runs_fail(runs):
    with pytest.raises(MeasureError):
        late_join_misses(runs)
