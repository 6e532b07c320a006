# -----------------------------------------------------------------------------
# test_state.py  idle instant, state nodes and the typed-out state
# -----------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT, sample, toggles, write_raw

from pump_measure import MeasureError, read_raw
from pump_measure.state import idle_instant, node_names, snapshot

US = 1e-6
VDD = 1.8
STOP = 20 * US

# GCLK toggles at 2, 3, 9 and 10 us, GCLK2 rises at 12 us and falls at 15 us,
# so neither moves from 3 to 9 us, from 10 to 12 us, from 12 to 15 us and
# from 15 us on.
GCLK = toggles([2 * US, 3 * US, 9 * US, 10 * US], VDD, STOP)
GCLK2 = toggles([12 * US, 15 * US], VDD, STOP)


def clocks(first, second):
    time, waves = sample({"first": first, "second": second})
    return time, [waves["first"], waves["second"]]


def test_last_quiet_stretch_before_the_limit():
    time, waves = clocks(GCLK, GCLK2)
    assert idle_instant(time, waves, VDD, 14 * US, 1 * US, 1 * US) == pytest.approx(14 * US, abs=1e-12)
    assert idle_instant(time, waves, VDD, 12.5 * US, 0.5 * US, 1 * US) == pytest.approx(11 * US, abs=1e-12)
    assert idle_instant(time, waves, VDD, 19.5 * US, 1 * US, 1 * US) == pytest.approx(19 * US, abs=1e-12)


def test_instant_on_the_period_grid():
    # 10 to 12 us ends 0.1 us early at a quarter period, 11.75 us, one whole period in
    time, waves = clocks(GCLK, GCLK2)
    assert idle_instant(time, waves, VDD, 12.5 * US, 1 * US, 0.25 * US) == pytest.approx(11.75 * US, abs=1e-12)
    # on a whole period, 11 us is too early in the stretch for 1 us of quiet
    assert idle_instant(time, waves, VDD, 12.5 * US, 1 * US, 1 * US) == pytest.approx(8 * US, abs=1e-12)


def test_a_short_stretch_is_passed_over():
    # 12 to 14 us and 10 to 12 us last 2 us, so a 3 us quiet time goes back to 3 to 9 us
    time, waves = clocks(GCLK, GCLK2)
    assert idle_instant(time, waves, VDD, 14 * US, 3 * US, 1 * US) == pytest.approx(8 * US, abs=1e-12)


def test_either_clock_moving_breaks_the_stretch_in_both_orders():
    time, waves = clocks(GCLK2, GCLK)
    assert idle_instant(time, waves, VDD, 14 * US, 3 * US, 1 * US) == pytest.approx(8 * US, abs=1e-12)
    time, waves = clocks(GCLK, GCLK2)
    assert idle_instant(time, waves, VDD, 14 * US, 3 * US, 1 * US) == pytest.approx(8 * US, abs=1e-12)


def test_never_quiet_fails():
    busy = toggles([k * US for k in range(1, 20)], VDD, STOP)
    time, waves = clocks(busy, GCLK2)
    with pytest.raises(MeasureError, match="never rest together"):
        idle_instant(time, waves, VDD, 19 * US, 1.5 * US, 1 * US)


@pytest.mark.parametrize("before", [0.5 * US, 21 * US])
def test_limit_outside_the_run_fails(before):
    time, waves = clocks(GCLK, GCLK2)
    with pytest.raises(MeasureError, match="history"):
        idle_instant(time, waves, VDD, before, 1 * US, 1 * US)


# =============================================================================
# Nodes and values
# =============================================================================

def pump_waves(tmp_path, extra=None):
    time = np.array([0, 1 * US, 2 * US])
    vectors = {
        "v(vout)": [0.0, 4.9, 5.1],
        "v(xdut.out10)": [0.0, 1.0, 3.0],
        "v(xdut.out2)": [0.0, 2.0, 4.0],
        "v(xdut.a1)": [0.0, 1.5, 1.7],
        "v(xdut.xdiv.r3)": [0.0, 0.5, 0.6],
        "v(xdut.xclkgen2.gb)": [1.8, 0.0, 1.8],
        "v(xdut.xcomp.tail)": [0.0, 0.3, 0.3],
        "v(xdut.xskip.lx)": [0.0, 1.8, 1.8],
        "v(m.xdut.xcomp.x1.msky130_fd_pr__pfet_01v8#body)": [0.0, 1.8, 1.8],
        "v(xdut.gclk)": [0.0, 0.0, 0.0],
        "i(vdd)": [0.0, 1e-6, 2e-6],
    }
    vectors.update(extra or {})
    return read_raw(write_raw(tmp_path / "waves.raw", time, vectors))


def test_state_nodes_are_the_pump_nodes_without_device_internals(tmp_path):
    waves = pump_waves(tmp_path)
    assert node_names(waves) == ["xdut.a1", "xdut.gclk", "xdut.out2", "xdut.out10", "xdut.xclkgen2.gb",
                                 "xdut.xcomp.tail", "xdut.xdiv.r3", "xdut.xskip.lx"]


def test_snapshot_interpolates(tmp_path):
    waves = pump_waves(tmp_path)
    values = snapshot(waves, ["xdut.out2", "xdut.a1"], 1.5 * US)
    assert values == pytest.approx({"vout": 5.0, "xdut.out2": 3.0, "xdut.a1": 1.6})


def test_no_pumped_node_fails(tmp_path):
    time = np.array([0, 1 * US])
    waves = read_raw(write_raw(tmp_path / "waves.raw", time, {"v(vout)": [0, 5], "v(xdut.xdiv.r1)": [0, 1]}))
    with pytest.raises(MeasureError, match="no pumped node"):
        node_names(waves)


# =============================================================================
# Typed-out state
# =============================================================================

def startup_folder(folder, process, mim, vdd, out1):
    """A start-up run folder: a deck naming its corner files and a raw file with one idle stretch."""
    folder.mkdir()
    (folder / "run.sp").write_text(
        "* run\n"
        f".include /kit/continuous/parameters_fet_{process}.spice\n"
        f".include /kit/continuous/parameters_cap_{mim}.spice\n"
        f".param vdd={vdd}\n.end\n")
    time, waves = sample({"gclk": toggles([2 * US, 3 * US], vdd, 10 * US),
                          "out1": [(0, 0), (4 * US, out1), (10 * US, out1)]})
    zero = np.zeros_like(time)
    write_raw(folder / "waves.raw", time, {
        "v(vout)": zero + 5.0, "v(xdut.gclk)": waves["gclk"], "v(xdut.gclk2)": zero,
        "v(xdut.out1)": waves["out1"], "v(xdut.a1)": zero + 1.25})
    return folder


def type_state(tmp_path, *runs):
    output = tmp_path / "state.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/pump_state.py"), str(output), *runs,
                           "--run", "test runs", "--before", "8u", "--quiet", "1u"],
                          capture_output=True, text=True, timeout=60)
    return done, output


def test_typed_state_picks_each_corner(tmp_path):
    tt = startup_folder(tmp_path / "tt", "tt", "nom", 1.8, 3.5)
    hot = startup_folder(tmp_path / "hot", "ff", "low", 1.98, 3.9)
    done, output = type_state(tmp_path, f"tt={tt}", f"fast_hot={hot}")
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert "* Generated by scripts/pump_state.py from test runs. Do not edit." in text
    assert ".param state_tt              = {state_process == 2 && state_mim == 2 && abs(vdd - 1.8) < 0.005 ? 1 : 0}" in text
    assert ".param state_fast_hot        = {state_process == 3 && state_mim == 3 && abs(vdd - 1.98) < 0.005 ? 1 : 0}" in text
    assert ".func pump_state(v_tt, v_fast_hot) {state_tt*v_tt + state_fast_hot*v_fast_hot}" in text
    assert "{pump_state(3.50000, 3.90000)}" in text
    assert "{pump_state(1.25000, 1.25000)}" in text


def test_state_in_ngspice(tmp_path):
    """The typed-out file sets the node of the matching corner, and a deck of no corner stops."""
    tt = startup_folder(tmp_path / "tt", "tt", "nom", 1.8, 3.5)
    hot = startup_folder(tmp_path / "hot", "ff", "low", 1.98, 3.9)
    done, output = type_state(tmp_path, f"tt={tt}", f"fast_hot={hot}")
    assert done.returncode == 0, done.stderr

    def simulate(vdd, tox, mim):
        deck = tmp_path / f"deck_{vdd}.sp"
        deck.write_text(
            "state test\n"
            f".param vdd={vdd} sw_tox_lv_corner={tox} sw_cap_mim_ca={mim}\n"
            f".include {output}\n"
            "vdd VDD 0 {vdd}\n"
            ".subckt pump VDD VOUT\nc1 OUT1 0 1p\nc2 A1 0 1p\nc3 VOUT 0 1p\nc4 GCLK 0 1p\nc5 GCLK2 0 1p\n.ends\n"
            "xdut VDD VOUT pump\n"
            ".control\nset num_threads=1\n"
            "if pump_state_found <> 1\n  echo error: no pump state\n  quit 1\nend\n"
            "tran 1n 2n uic\nprint v(xdut.out1)[0]\n.endc\n.end\n")
        return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)

    hot_run = simulate(1.98, 4.0e-9, 1.78e-15)
    assert hot_run.returncode == 0, hot_run.stdout
    assert "v(xdut.out1)[0] = 3.9" in hot_run.stdout
    tt_run = simulate(1.8, 4.148e-9, 2e-15)
    assert "v(xdut.out1)[0] = 3.5" in tt_run.stdout
    lost = simulate(1.8, 4.3e-9, 2e-15)
    assert lost.returncode != 0
    assert "no pump state" in lost.stdout


def test_two_runs_of_one_corner_fail(tmp_path):
    first = startup_folder(tmp_path / "one", "tt", "nom", 1.8, 3.5)
    second = startup_folder(tmp_path / "two", "tt", "nom", 1.8, 3.6)
    done, output = type_state(tmp_path, f"tt={first}", f"typical={second}")
    assert done.returncode != 0
    assert "cannot tell them apart" in done.stderr
    assert not output.exists()


def test_garbled_runs_fail(tmp_path):
    folder = startup_folder(tmp_path / "tt", "tt", "nom", 1.8, 3.5)
    (folder / "run.sp").write_text("* run\n.param vdd=1.8\n.end\n")
    done, _ = type_state(tmp_path, f"tt={folder}")
    assert done.returncode != 0
    assert "names no process" in done.stderr
    done, _ = type_state(tmp_path, str(folder))
    assert done.returncode != 0
    assert "is not CORNER=FOLDER" in done.stderr
    (folder / "waves.raw").write_bytes(b"Title: cut\n")
    done, _ = type_state(tmp_path, f"tt={folder}")
    assert done.returncode != 0
