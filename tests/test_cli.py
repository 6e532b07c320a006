# -----------------------------------------------------------------------------
# test_cli.py  command line cases of the regulation, startup and loadreg benches
# -----------------------------------------------------------------------------

import shutil

import pytest
from conftest import CASES, run_measure, sample, toggles, write_raw

from pump_measure import MeasureError
from pump_measure.units import number

US = 1e-6
VDD = 1.8
LOGIC = {"v(xdut.ph1)": [(0, 0.0)], "v(xdut.ph2)": [(0, VDD)], "v(xdut.req)": [(0, VDD)]}


def logic_levels(stop, **changes):
    waves = {name: corners + [(stop, corners[-1][1])] for name, corners in LOGIC.items()}
    return dict(waves, **changes)


def run_folder(folder, waves, vdd=VDD):
    time, vectors = sample(waves)
    write_raw(folder / "waves.raw", time, vectors)
    (folder / "run.sp").write_text(f"* bench at tt\n.include cells.spice\n.param vdd={vdd}\n")
    return folder


# =============================================================================
# Regulation
# =============================================================================

REGULATION_STOP = 150 * US
TRIANGLE = [(5 * US * step, 4.95 if step % 2 == 0 else 5.05) for step in range(31)]
BURSTS = [60.0 * US, 60.5 * US, 61.0 * US, 80.0 * US, 100.0 * US, 100.5 * US]


def regulation_waves(**changes):
    waves = logic_levels(REGULATION_STOP)
    waves.update({
        "v(vout)": TRIANGLE,
        "i(vdd)": [(0, -25e-6), (REGULATION_STOP, -25e-6)],
        "v(xdut.gclk)": toggles(BURSTS, VDD, REGULATION_STOP),
    })
    return dict(waves, **changes)


def mean_square(low, high):
    """Mean of v squared over whole half periods of a triangle between low and high."""
    middle, swing = (low + high) / 2, (high - low) / 2
    return middle ** 2 + swing ** 2 / 3


def test_regulation(tmp_path):
    folder = run_folder(tmp_path, regulation_waves())
    code, figures, errors = run_measure(folder, "regulation", "--load", "1meg", "--reservoir", "100p")
    assert code == 0, errors
    pce = 100 * mean_square(4.95, 5.05) / 1e6 / (VDD * 25e-6)
    assert figures == pytest.approx({
        "vout_mean_v": 5.0, "ripple_mv": 100.0, "vout_max_v": 5.05, "vout_min_v": 4.95,
        "pce_pct": pce, "idd_ua": 25.0, "bursts_in_window": 3, "transfers_per_burst_max": 3, "transfers_per_burst_mean": 2,
        "init_gclk_v": 0.0, "init_ph1_v": 0.0, "init_ph2_v": VDD, "init_req_v": VDD,
    }, rel=1e-5)
    assert figures["pce_pct"] == pytest.approx(55.557, abs=0.001)


@pytest.mark.parametrize("gclk", [
    [(0, 0.0), (REGULATION_STOP, 0.0)],
    toggles([n * 0.5 * US for n in range(1, int(REGULATION_STOP / (0.5 * US)))], VDD, REGULATION_STOP),
], ids=["never starts", "never stops"])
def test_regulation_without_a_whole_burst(tmp_path, gclk):
    folder = run_folder(tmp_path, regulation_waves(**{"v(xdut.gclk)": gclk}))
    code, figures, errors = run_measure(folder, "regulation", "--load", "1meg", "--reservoir", "100p")
    assert code == 0, errors
    assert figures["bursts_in_window"] == 0
    assert "transfers_per_burst_max" not in figures and "transfers_per_burst_mean" not in figures
    assert "no whole burst" in errors
    assert figures["vout_mean_v"] == pytest.approx(5.0)


def test_regulation_window_with_reservoir_change(tmp_path):
    folder = run_folder(tmp_path, regulation_waves())
    code, figures, errors = run_measure(folder, "regulation", "--window", "50u", "145u",
                                        "--load", "1meg", "--reservoir", "100p")
    assert code == 0, errors
    load = mean_square(4.95, 5.05) / 1e6 * 95 * US
    stored = 0.5 * 100e-12 * (5.05 ** 2 - 4.95 ** 2)
    assert figures["pce_pct"] == pytest.approx(100 * (load + stored) / (VDD * 25e-6 * 95 * US), rel=1e-5)
    assert figures["pce_pct"] == pytest.approx(56.727, abs=0.001)


def test_regulation_supply_of_the_wrong_sign(tmp_path):
    folder = run_folder(tmp_path, regulation_waves(**{"i(vdd)": [(0, 25e-6), (REGULATION_STOP, 25e-6)]}))
    code, figures, errors = run_measure(folder, "regulation", "--load", "1meg", "--reservoir", "100p")
    assert code != 0
    assert "pce_pct" not in figures and "idd_ua" not in figures
    assert figures["vout_mean_v"] == pytest.approx(5.0)


def test_regulation_window_outside_the_run(tmp_path):
    folder = run_folder(tmp_path, regulation_waves())
    code, figures, errors = run_measure(folder, "regulation", "--window", "40u", "200u",
                                        "--load", "1meg", "--reservoir", "100p")
    assert code != 0
    assert "outside the run" in errors
    assert not {"vout_mean_v", "ripple_mv", "pce_pct", "transfers_per_burst_max"} & set(figures)


def test_regulation_missing_vector(tmp_path):
    waves = regulation_waves()
    del waves["v(xdut.gclk)"]
    code, figures, errors = run_measure(run_folder(tmp_path, waves), "regulation", "--load", "1meg", "--reservoir", "100p")
    assert code != 0
    assert "no vector xdut.gclk" in errors
    assert "transfers_per_burst_max" not in figures and "init_gclk_v" not in figures


def test_regulation_mid_rail_start(tmp_path):
    waves = regulation_waves(**{"v(xdut.req)": [(0, 0.9), (1 * US, VDD), (REGULATION_STOP, VDD)]})
    code, figures, errors = run_measure(run_folder(tmp_path, waves), "regulation", "--load", "1meg", "--reservoir", "100p")
    assert code != 0
    assert figures["init_req_v"] == pytest.approx(0.9)
    assert "xdut.req" in errors


@pytest.mark.parametrize("damage", ["missing", "truncated", "empty"])
def test_regulation_broken_raw_file(tmp_path, damage):
    folder = run_folder(tmp_path, regulation_waves())
    raw = folder / "waves.raw"
    if damage == "missing":
        raw.unlink()
    elif damage == "truncated":
        raw.write_bytes(raw.read_bytes()[:-100])
    else:
        raw.write_bytes(b"")
    code, figures, errors = run_measure(folder, "regulation", "--load", "1meg", "--reservoir", "100p")
    assert code != 0
    assert figures == {}
    assert errors.strip()


def test_supply_level_from_the_option(tmp_path):
    folder = run_folder(tmp_path, regulation_waves())
    (folder / "run.sp").unlink()
    code, figures, errors = run_measure(folder, "regulation", "--load", "1meg", "--reservoir", "100p")
    assert code != 0 and "run.sp" in errors
    code, figures, errors = run_measure(folder, "regulation", "--load", "1meg", "--reservoir", "100p", "--vdd", "1.8")
    assert code == 0, errors
    assert figures["pce_pct"] == pytest.approx(55.557, abs=0.001)


def test_regulation_load_from_the_deck(tmp_path):
    folder = run_folder(tmp_path, regulation_waves())
    (folder / "run.sp").write_text(f"* bench at tt\n.param vdd={VDD}\n.param rload=1meg\n.param rload=500k\n")
    code, figures, errors = run_measure(folder, "regulation", "--reservoir", "100p")
    assert code == 0, errors
    assert figures["pce_pct"] == pytest.approx(2 * 100 * mean_square(4.95, 5.05) / 1e6 / (VDD * 25e-6), abs=0.001)


def test_regulation_needs_the_load(tmp_path):
    folder = run_folder(tmp_path, regulation_waves())
    code, figures, errors = run_measure(folder, "regulation", "--reservoir", "100p")
    assert code != 0 and "rload" in errors and "pce_pct" not in figures
    assert figures["vout_mean_v"] == pytest.approx(5.0, abs=1e-3)


# =============================================================================
# Startup
# =============================================================================

def test_startup(tmp_path):
    from test_settle import ENABLE, OUTPUT, SETTLE, TIME
    from test_stress import NODES

    folder = tmp_path / "startup"
    shutil.copytree(CASES / "stress", folder)
    stop = TIME[-1]
    waves = {name: list(zip([0, 1 * US, 2 * US, stop], [*wave, wave[-1]])) for name, wave in NODES.items()}
    waves.update(logic_levels(stop, **{"v(xdut.gclk)": [(0, 0.0), (stop, 0.0)]}))
    waves["v(vout)"] = list(zip(TIME, OUTPUT))
    waves["v(en)"] = list(zip(TIME, ENABLE))
    time, vectors = sample(waves)
    write_raw(folder / "waves.raw", time, vectors)

    code, figures, errors = run_measure(folder, "startup", "--vdd", "1.8")
    assert code == 0, errors
    assert figures["t_settle_us"] == pytest.approx(SETTLE / US, abs=1e-3)
    assert figures["stress_margin_v"] == pytest.approx(0.15)
    assert figures["init_ph2_v"] == pytest.approx(VDD)
    # At 1 us the enable is still low, so the gate pair sees the same 1.95 V and comes first.
    assert "xdut.xinv.xmn" in errors and "pair d-g" in errors


def steady_startup_folder(tmp_path):
    """A start-up to 6 V at 20 us, then a 120 mV triangle about 6 V with three bursts."""
    from test_stress import NODES

    folder = tmp_path / "steady"
    shutil.copytree(CASES / "stress", folder)
    stop = REGULATION_STOP
    waves = {name: list(zip([0, 1 * US, 2 * US, stop], [*wave, wave[-1]])) for name, wave in NODES.items()}
    waves.update(logic_levels(stop, **{"v(xdut.gclk)": toggles(BURSTS, VDD, stop)}))
    waves["v(en)"] = [(0, 0.0), (1 * US, 0.0), (1.01 * US, VDD), (stop, VDD)]
    waves["v(vout)"] = [(0, 0.0)] + [(20 * US + 5 * US * step, 5.94 if step % 2 == 0 else 6.06) for step in range(27)]
    waves["i(vdd)"] = [(0, -30e-6), (stop, -30e-6)]
    time, vectors = sample(waves)
    write_raw(folder / "waves.raw", time, vectors)
    return folder


def test_startup_steady_window(tmp_path):
    folder = steady_startup_folder(tmp_path)
    code, figures, errors = run_measure(folder, "startup", "--vdd", "1.8", "--final", "30u", "130u",
                                        "--steady", "30u", "130u", "--load", "1.2meg", "--reservoir", "100p")
    pce = 100 * mean_square(5.94, 6.06) / 1.2e6 / (VDD * 30e-6)
    assert figures["vout_mean_v"] == pytest.approx(6.0, rel=1e-5)
    assert figures["ripple_mv"] == pytest.approx(120.0, rel=1e-5)
    assert figures["pce_pct"] == pytest.approx(pce, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(30.0, rel=1e-5)
    assert figures["bursts_in_window"] == 3
    assert figures["vout_peak_v"] == pytest.approx(6.06, rel=1e-5)
    # The stress deck's plain stage-2 n-well is the output here, 6.06 V over ground.
    assert figures["stress_margin_v"] == pytest.approx(-0.56, abs=1e-6)
    assert code == 0, errors


def test_startup_without_steady_window(tmp_path):
    folder = steady_startup_folder(tmp_path)
    code, figures, errors = run_measure(folder, "startup", "--vdd", "1.8", "--final", "30u", "130u")
    assert code == 0, errors
    assert "vout_mean_v" not in figures and "pce_pct" not in figures


def test_startup_disabled_current(tmp_path):
    folder = steady_startup_folder(tmp_path)
    code, figures, errors = run_measure(folder, "startup", "--vdd", "1.8", "--final", "30u", "130u",
                                        "--disabled", "0.2u", "0.9u")
    assert code == 0, errors
    assert figures["idd_en_low_ua"] == pytest.approx(30.0, rel=1e-5)

    code, figures, errors = run_measure(folder, "startup", "--vdd", "1.8", "--final", "30u", "130u",
                                        "--disabled", "0.2u", "5u")
    assert code == 1 and "enable rises" in errors and "idd_en_low_ua" not in figures


def test_startup_steady_needs_the_reservoir(tmp_path):
    code, figures, errors = run_measure(tmp_path, "startup", "--steady", "30u", "130u")
    assert code == 2 and "--reservoir" in errors


# =============================================================================
# Load regulation
# =============================================================================

LOADREG_STOP = 50 * US


@pytest.mark.parametrize("loaded", [4.9, 5.1])
def test_loadreg_drop_and_rise(tmp_path, loaded):
    waves = logic_levels(LOADREG_STOP)
    waves["v(xdut.gclk)"] = [(0, 0.0), (LOADREG_STOP, 0.0)]
    waves["v(vout)"] = [(0, 5.0), (25 * US, 5.0), (26 * US, loaded), (LOADREG_STOP, loaded)]
    waves["i(vdd)"] = [(0, -3e-6), (25 * US, -3e-6), (26 * US, -15e-6), (LOADREG_STOP, -15e-6)]
    folder = run_folder(tmp_path, waves)
    code, figures, errors = run_measure(folder, "loadreg", "--noload", "10u", "20u", "--loaded", "30u", "40u")
    assert code == 0, errors
    assert figures["vout_change_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["idd_noload_ua"] == pytest.approx(3.0, rel=1e-9)


def burst_current(starts, stop, level=-1e-6, pulse=-101e-6):
    """Supply current of 1 uA with a 100 uA, 0.1 us pulse at each burst start."""
    corners = [(0, level)]
    for start in starts:
        corners += [(start, level), (start + 1e-9, pulse), (start + 0.1 * US, pulse), (start + 0.1 * US + 1e-9, level)]
    return corners + [(stop, level)]


@pytest.mark.parametrize("window", [("10u", "55u"), ("5u", "58u")])
def test_loadreg_noload_over_whole_burst_periods(tmp_path, window):
    # bursts every 20 us at 11, 31 and 51 us (a 0.5 us gap joins the second
    # edge of the burst at 31 us), so 20 us hold one pulse of 10 pC over
    # 1 uA: 1.5 uA. The plain means of these windows are 1.67 and 1.57 uA.
    stop = 60 * US
    starts = [11 * US, 31 * US, 51 * US]
    waves = logic_levels(stop)
    waves["v(xdut.gclk)"] = toggles([11 * US, 31 * US, 31.5 * US, 51 * US], VDD, stop)
    waves["v(vout)"] = [(0, 5.0), (stop, 5.0)]
    waves["i(vdd)"] = burst_current(starts, stop)
    folder = run_folder(tmp_path, waves)
    code, figures, errors = run_measure(folder, "loadreg", "--noload", *window, "--loaded", "56u", "59u")
    assert code == 0, errors
    assert figures["idd_noload_ua"] == pytest.approx(1.5, rel=2e-3)


def test_loadreg_noload_without_two_bursts_uses_the_window(tmp_path):
    stop = 60 * US
    waves = logic_levels(stop)
    waves["v(xdut.gclk)"] = toggles([31 * US], VDD, stop)
    waves["v(vout)"] = [(0, 5.0), (stop, 5.0)]
    waves["i(vdd)"] = burst_current([31 * US], stop)
    folder = run_folder(tmp_path, waves)
    code, figures, errors = run_measure(folder, "loadreg", "--noload", "10u", "50u", "--loaded", "52u", "58u")
    assert code == 0, errors
    assert figures["idd_noload_ua"] == pytest.approx(1.25, rel=2e-3)
    assert "fewer than two bursts" in errors


def test_loadreg_needs_its_windows(tmp_path):
    code, figures, errors = run_measure(tmp_path, "loadreg", "--noload", "10u", "20u")
    assert code == 2 and "--loaded" in errors


# =============================================================================
# Numbers
# =============================================================================

@pytest.mark.parametrize("text, value", [
    ("40u", 40e-6), ("1meg", 1e6), ("100p", 100e-12), ("1.8", 1.8), ("1.8v", 1.8), ("2.5n", 2.5e-9),
    ("1e-6", 1e-6), ("3k", 3e3), ("10m", 10e-3), ("-4.5", -4.5),
])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


def test_not_a_number():
    with pytest.raises(MeasureError, match="not a number"):
        number("fast")
