# -----------------------------------------------------------------------------
# test_phases.py  phase order, overlap and both-low cases
# -----------------------------------------------------------------------------

import pytest
from conftest import run_measure, sample, toggles, write_raw

from pump_measure import MeasureError
from pump_measure.phases import check_phases

NS = 1e-9
US = 1e-6
VDD = 1.8
STOP = 3 * US
CLOCK_EDGES = [1.0 * US, 1.5 * US, 2.0 * US, 2.5 * US]


def clock(both_low, glitch=None):
    """GCLK rising first. Each clock edge drops one phase after 2.5 ns and raises the other both_low later."""
    ph1, ph2 = [], []
    for index, (edge, gap) in enumerate(zip(CLOCK_EDGES, both_low)):
        falls, rises = edge + 2.5 * NS, edge + 2.5 * NS + gap
        if index % 2 == 0:
            ph2.append(falls)
            ph1.append(rises)
        else:
            ph1.append(falls)
            ph2.append(rises)
    if glitch:
        ph1 = [glitch, glitch + 5 * NS, *ph1]
    time, waves = sample({
        "gclk": toggles(CLOCK_EDGES, VDD, STOP),
        "ph1": toggles(ph1, VDD, STOP),
        "ph2": toggles(ph2, VDD, STOP, start_high=True),
    })
    return time, waves["gclk"], waves["ph1"], waves["ph2"]


@pytest.mark.parametrize("both_low", [[3 * NS, 2 * NS, 4 * NS, 1 * NS], [1 * NS, 4 * NS, 2 * NS, 3 * NS]])
def test_good_clock_in_both_orders(both_low):
    check = check_phases(*clock(both_low), VDD, 50 * NS)
    assert check.problems == []
    assert check.both_low == pytest.approx(both_low, abs=1e-15)
    assert max(check.both_low) == pytest.approx(4 * NS, abs=1e-15)
    assert min(check.both_low) == pytest.approx(1 * NS, abs=1e-15)
    assert check.overlap == 0


def test_swapped_phases_fail():
    time, gclk, ph1, ph2 = clock([3 * NS] * 4)
    check = check_phases(time, gclk, ph2, ph1, VDD, 50 * NS)
    assert len(check.problems) == 4
    assert check.both_low == []


def test_order_against_gclk_reversed_fails():
    time, gclk, ph1, ph2 = clock([3 * NS] * 4)
    check = check_phases(time, VDD - gclk, ph1, ph2, VDD, 50 * NS)
    assert check.problems


def test_overlap_is_measured_and_fails():
    check = check_phases(*clock([3 * NS, 2 * NS, -1 * NS, 2 * NS]), VDD, 50 * NS)
    assert check.overlap == pytest.approx(1 * NS, abs=1e-15)
    assert any("both above" in problem for problem in check.problems)
    assert any("PH1 rising then PH2 falling" in problem for problem in check.problems)
    assert check.both_low == pytest.approx([3 * NS, 2 * NS, 2 * NS], abs=1e-15)


def test_slow_phase_fails():
    check = check_phases(*clock([3 * NS, 1 * NS, 3 * NS, 1 * NS]), VDD, 4 * NS)
    assert len(check.problems) == 2
    assert "took 5.5 ns" in check.problems[0]


def test_missing_phase_edge_fails():
    time, gclk, ph1, ph2 = clock([3 * NS] * 4)
    check = check_phases(time, gclk, ph1 * 0, ph2, VDD, 50 * NS)
    assert check.problems


def test_phase_edge_before_the_clock_fails():
    check = check_phases(*clock([3 * NS] * 4, glitch=0.5 * US), VDD, 50 * NS)
    assert any("before any gated clock edge" in problem for problem in check.problems)
    check = check_phases(*clock([3 * NS] * 4, glitch=0.5 * US), VDD, 50 * NS, start=0.9 * US)
    assert check.problems == []


def test_still_clock_fails():
    time, gclk, ph1, ph2 = clock([3 * NS] * 4)
    with pytest.raises(MeasureError, match="no edge"):
        check_phases(time, gclk * 0, ph1, ph2, VDD, 50 * NS)


# =============================================================================
# Command line
# =============================================================================

def clock_run(tmp_path, gclk, ph1, ph2, time):
    write_raw(tmp_path / "waves.raw", time, {"v(xdut.gclk)": gclk, "v(xdut.ph1)": ph1, "v(xdut.ph2)": ph2})
    (tmp_path / "run.sp").write_text("* clock at tt\n.param vdd=1.8\n")
    return tmp_path


def test_clock_command(tmp_path):
    time, gclk, ph1, ph2 = clock([3 * NS, 2 * NS, 4 * NS, 1 * NS])
    code, figures, errors = run_measure(clock_run(tmp_path, gclk, ph1, ph2, time), "clock")
    assert code == 0, errors
    assert figures == pytest.approx({"both_low_max_ns": 4.0, "both_low_min_ns": 1.0, "overlap_ns": 0.0}, abs=1e-6)


def test_clock_command_swapped(tmp_path):
    time, gclk, ph1, ph2 = clock([3 * NS] * 4)
    code, figures, errors = run_measure(clock_run(tmp_path, gclk, ph2, ph1, time), "clock")
    assert code != 0
    assert "PH1 falling then PH2 rising" in errors
    assert "both_low_max_ns" not in figures
