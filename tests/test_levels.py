# -----------------------------------------------------------------------------
# test_levels.py  initial level cases
# -----------------------------------------------------------------------------

import pytest
from conftest import write_raw

from pump_measure import MeasureError, read_raw
from pump_measure.levels import figure_names, initial_levels, undecided

US = 1e-6
VDD = 1.8
NAMES = ["xdut.gclk", "xdut.ph1", "xdut.ph2", "xdut.req"]


@pytest.fixture
def waves(tmp_path):
    vectors = {
        "v(xdut.gclk)": [0.01, 0.0, 1.8],
        "v(xdut.ph1)":  [0.0, 0.0, 0.0],
        "v(xdut.ph2)":  [1.79, 1.8, 1.8],
        "v(xdut.req)":  [1.7, 0.9, 0.3],
    }
    return read_raw(write_raw(tmp_path / "waves.raw", [0, 1 * US, 2 * US], vectors))


def test_levels_at_the_first_point(waves):
    levels = initial_levels(waves, NAMES)
    assert levels == {"xdut.gclk": 0.01, "xdut.ph1": 0.0, "xdut.ph2": 1.79, "xdut.req": 1.7}
    assert undecided(levels, VDD) == []


def test_levels_after_a_given_time(waves):
    levels = initial_levels(waves, NAMES, at=0.5 * US)
    assert levels["xdut.req"] == 0.9
    assert undecided(levels, VDD) == ["xdut.req"]
    assert initial_levels(waves, NAMES, at=1.5 * US)["xdut.gclk"] == 1.8


@pytest.mark.parametrize("level, bad", [(0.35, False), (0.37, True), (1.43, True), (1.45, False)])
def test_band_edges(level, bad):
    assert undecided({"xdut.req": level}, VDD) == (["xdut.req"] if bad else [])


def test_after_the_run(waves):
    with pytest.raises(MeasureError, match="before"):
        initial_levels(waves, NAMES, at=3 * US)


def test_missing_vector(waves):
    with pytest.raises(MeasureError, match="xdut.comp"):
        initial_levels(waves, ["xdut.gclk", "xdut.comp"])


def test_figure_names():
    assert figure_names(NAMES) == {name: f"init_{name[5:]}_v" for name in NAMES}
    assert figure_names(["xdut.a.out", "xdut.b.out"]) == {"xdut.a.out": "init_xdut_a_out_v", "xdut.b.out": "init_xdut_b_out_v"}
