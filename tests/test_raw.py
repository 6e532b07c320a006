# -----------------------------------------------------------------------------
# test_raw.py  raw file reader cases
# -----------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest
from conftest import CASES, write_raw

from pump_measure import MeasureError, read_raw
from pump_measure.window import mean

TAU = 1e-6


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    """A folder with the raw files that ngspice writes for tests/cases/rc/rc.sp."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the real raw files come from it")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc" / "rc.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# =============================================================================
# Real ngspice files
# =============================================================================

@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_ngspice_rc_step(name, rc):
    waves = read_raw(rc / name)
    assert len(waves.time) == 267
    assert waves.time[0] == 0 and waves.time[-1] == pytest.approx(5e-6)

    # The 1 ns source edge shifts the exponential by half a nanosecond.
    final = 1 - np.exp(-(5e-6 - 0.5e-9) / TAU)
    assert waves.vector("out")[-1] == pytest.approx(final, abs=2e-4)
    assert mean(waves.time, waves.vector("v(out)"), 0, 5e-6) == pytest.approx(1 - 0.2 * (1 - np.exp(-5)), abs=3e-4)
    assert waves.vector("x1.mid")[-1] == pytest.approx((1 + final) / 2, abs=2e-4)
    assert waves.vector("v1#branch")[-1] == pytest.approx(-(1 - final) / 1000, rel=0.01)


def test_binary_and_ascii_agree(rc):
    binary, ascii = read_raw(rc / "rc.raw"), read_raw(rc / "rc_ascii.raw")
    assert np.allclose(binary.time, ascii.time, rtol=1e-14, atol=0)
    for name in binary.vectors:
        assert np.allclose(binary.vectors[name], ascii.vectors[name], rtol=1e-12, atol=1e-18)


# =============================================================================
# Own files and spellings
# =============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_written_file_and_both_spellings(tmp_path, binary):
    time = np.array([0, 1e-6, 3e-6])
    path = write_raw(tmp_path / "waves.raw", time,
                     {"v(vout)": [1, 2, 3], "xdut.ph1": [4, 5, 6], "i(vdd)": [-1, -2, -3], "vss#branch": [7, 8, 9]},
                     binary=binary)
    waves = read_raw(path)
    assert np.array_equal(waves.time, time)
    assert list(waves.vector("vout")) == [1, 2, 3]
    assert list(waves.vector("V(VOUT)")) == [1, 2, 3]
    assert list(waves.vector("v(xdut.ph1)")) == [4, 5, 6]
    assert list(waves.vector("vdd#branch")) == [-1, -2, -3]
    assert list(waves.vector("i(vss)")) == [7, 8, 9]
    assert list(waves.node("0")) == [0, 0, 0]


# =============================================================================
# Broken inputs
# =============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "waves.raw")


def test_missing_vector(rc):
    with pytest.raises(MeasureError, match="no vector xdut.req"):
        read_raw(rc / "rc.raw").vector("xdut.req")


def test_truncated_binary(tmp_path, rc):
    data = (rc / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(MeasureError, match="shorter"):
        read_raw(tmp_path / "cut.raw")


def test_point_count_too_small(tmp_path):
    path = write_raw(tmp_path / "waves.raw", [0, 1, 2], {"vout": [1, 2, 3]}, points=2)
    with pytest.raises(MeasureError, match="longer"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_point_count_too_large(tmp_path, binary):
    path = write_raw(tmp_path / "waves.raw", [0, 1, 2], {"vout": [1, 2, 3]}, binary=binary, points=4)
    with pytest.raises(MeasureError):
        read_raw(path)


def test_truncated_ascii(tmp_path, rc):
    lines = (rc / "rc_ascii.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError, match="values"):
        read_raw(tmp_path / "cut.raw")


def test_garbled_ascii_value(tmp_path, rc):
    text = (rc / "rc_ascii.raw").read_text().replace("1.000000000000000e-02", "1.0000x0000000000e-02", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(MeasureError, match="not a number"):
        read_raw(tmp_path / "bad.raw")


def test_garbled_header(tmp_path, rc):
    data = (rc / "rc.raw").read_bytes().replace(b"No. Points: 267", b"No. Points: 2x7")
    (tmp_path / "bad.raw").write_bytes(data)
    with pytest.raises(MeasureError, match="no. points"):
        read_raw(tmp_path / "bad.raw")


def test_not_a_raw_file(tmp_path):
    (tmp_path / "waves.raw").write_text("this is a log file\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "waves.raw")


def test_no_transient_plot(tmp_path):
    path = write_raw(tmp_path / "waves.raw", [0, 1], {"vout": [1, 2]}, plotname="Operating Point")
    with pytest.raises(MeasureError, match="no transient"):
        read_raw(path)


def test_time_running_backwards(tmp_path):
    path = write_raw(tmp_path / "waves.raw", [0, 2, 1], {"vout": [1, 2, 3]})
    with pytest.raises(MeasureError, match="backwards"):
        read_raw(path)
