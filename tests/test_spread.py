# -----------------------------------------------------------------------------
# test_spread.py  mismatch spread cases
# -----------------------------------------------------------------------------

import pytest

from pump_measure import MeasureError
from pump_measure.spread import figure_in_log, row_samples, three_sigma


def test_sigma_of_known_samples():
    found = three_sigma([4.98, 4.99, 5.00, 5.01, 5.02], 5.0)
    assert found["sigma"] == pytest.approx(0.0158114, rel=1e-5)
    assert found["systematic"] == pytest.approx(0.0, abs=1e-12)
    assert found["worst"] == pytest.approx(0.0474342, rel=1e-5)


def test_systematic_error_keeps_its_sign_and_adds_as_magnitude():
    low = three_sigma([4.97, 4.99], 5.0)
    high = three_sigma([5.03, 5.01], 5.0)
    assert low["systematic"] == pytest.approx(-0.02)
    assert high["systematic"] == pytest.approx(0.02)
    assert low["worst"] == pytest.approx(high["worst"])
    assert low["worst"] == pytest.approx(0.02 + 3 * 0.0141421, rel=1e-4)


def test_one_sample_is_refused():
    with pytest.raises(MeasureError):
        three_sigma([5.0], 5.0)


def test_last_figure_of_the_log_is_read():
    text = "vout_centre_v        =  4.1e+00\nvout_centre_v = 4.9950400000e+00\n"
    assert figure_in_log(text, "vout_centre_v") == pytest.approx(4.99504)


@pytest.mark.parametrize("text", ["", "vout_centre_v = nan\n", "vout_centre_v = 1.0e+09\n", "vout_centre_v = x\n"])
def test_missing_or_failed_figure_is_refused(text):
    with pytest.raises(MeasureError):
        figure_in_log(text, "vout_centre_v")


VALUES = """row,where,value,unit,netlist
output_trip_centre,tt sample 1,4.9829,V,extracted
output_trip_centre,slow_cold sample 1,4.9700,V,extracted
output_trip_centre,tt sample 2,4.9841,V,extracted
ramp_error,tt,0.21,%,extracted
"""


def test_samples_of_one_row_and_corner():
    assert row_samples(VALUES, "output_trip_centre", "tt") == [4.9829, 4.9841]
    assert row_samples(VALUES, "output_trip_centre", "slow_cold") == [4.97]


@pytest.mark.parametrize("row, corner", [("output_trip_centre", "fast_hot"), ("ramp_error", "tt")])
def test_no_sample_is_refused(row, corner):
    with pytest.raises(MeasureError, match="no sample"):
        row_samples(VALUES, row, corner)


@pytest.mark.parametrize("text", ["", "name,value\nx,1\n", VALUES.replace("4.9841", "nan?"), VALUES.replace("4.9841", "nan")])
def test_garbled_values_table_is_refused(text):
    with pytest.raises(MeasureError):
        row_samples(text, "output_trip_centre", "tt")
