# -----------------------------------------------------------------------------
# test_sweeps.py  model sweep cases
# -----------------------------------------------------------------------------

import math

import pytest

from pump_measure import MeasureError
from pump_model.equations import Comparator, Stage
from pump_model.sweeps import apd_model, operating_point, read_model, ripple_waveform

STAGE = Stage(capacitance=6.75e-12, alpha=0.1, switch_resistance=500.0, plate_swing=1.0,
              supply_ratio=2.0, loss_current=5e-6, reference_vdd=1.8, reference_frequency=1e6)
COMPARATOR = Comparator(upper=1.5e-3, lower=-1.5e-3, delay=200e-9)
MODEL = (STAGE, 0.9e-6, COMPARATOR, 20e6, 0.24)

LOG = """stage_c_pf = 6.75
stage_alpha = 0.1
stage_switch_ohm = 500
stage_plate_ratio = 1.0
stage_supply_ratio = 2.0
stage_loss_ua = 5.0
static_ua = 0.9
comp_upper_mv = 1.5
comp_lower_mv = -1.5
comp_delay_ns = 200
divider_mohm = 20
divider_ratio = 0.24
"""


def test_model_is_read_back_from_its_figures():
    stage, static, comparator, divider, ratio = read_model(LOG, 1.8)
    for name, value in STAGE.__dict__.items():
        assert getattr(stage, name) == pytest.approx(value)
    assert static == pytest.approx(0.9e-6)
    for name, value in COMPARATOR.__dict__.items():
        assert getattr(comparator, name) == pytest.approx(value)
    assert divider == pytest.approx(20e6)
    assert ratio == pytest.approx(0.24)


@pytest.mark.parametrize("line", ["stage_alpha = 0.1\n", "static_ua = 0.9\n"])
def test_missing_figure_is_refused(line):
    with pytest.raises(MeasureError):
        read_model(LOG.replace(line, ""), 1.8)


def test_light_load_is_regulated_and_heavy_load_is_not():
    light = operating_point(*MODEL, 1.8, 5e-6)
    heavy = operating_point(*MODEL, 1.8, 40e-6)
    assert light[0] == pytest.approx(5.0, abs=0.1)
    assert not math.isnan(light[2])
    assert heavy[0] < 4.5
    assert math.isnan(heavy[2])


def test_apd_variant_regulates_to_6v():
    # tap at 5 of 25 units: 1.2 V / 0.2 = 6.0 V, held by four stages at 5 uA
    model = apd_model(MODEL)
    assert model[4] == pytest.approx(0.2)
    vout, efficiency, ripple = operating_point(*model, 1.8, 5e-6, stages=4)
    assert vout == pytest.approx(6.0, abs=0.1)
    assert not math.isnan(ripple)
    assert 0 < efficiency < 100


def test_apd_variant_needs_its_fourth_stage():
    # Three stages give 1.8 + 3 x 1.8 / 1.1 = 6.71 V open circuit behind
    # 3 x 67 kOhm / 2, so 5.7 V at 10 uA; four give 8.35 V behind 135 kOhm.
    three = operating_point(*apd_model(MODEL), 1.8, 10e-6, stages=3)
    four = operating_point(*apd_model(MODEL), 1.8, 10e-6, stages=4)
    assert three[0] == pytest.approx(5.72, abs=0.02) and math.isnan(three[2])
    assert four[0] == pytest.approx(6.0, abs=0.1)


def test_efficiency_rises_with_supply_falling_toward_the_target():
    # a lower VDD wastes less of the 4 x VDD conversion on the 5 V target
    assert operating_point(*MODEL, 1.62, 5e-6)[1] > operating_point(*MODEL, 1.98, 5e-6)[1]


def test_waveform_stays_near_the_band():
    step, wave = ripple_waveform(*MODEL, 1.8, 5e-6, periods=100)
    steady = wave[len(wave) // 2:]
    assert step == pytest.approx(10e-9)
    assert 4.9 < steady.min() < steady.max() < 5.15
    assert steady.max() - steady.min() > 0.02


def test_static_current_lowers_the_efficiency_most_at_light_load():
    idle = (STAGE, 5e-6, *MODEL[2:])
    light = operating_point(*MODEL, 1.8, 1e-6)[1] - operating_point(*idle, 1.8, 1e-6)[1]
    heavy = operating_point(*MODEL, 1.8, 10e-6)[1] - operating_point(*idle, 1.8, 10e-6)[1]
    assert light > heavy > 0
