# -----------------------------------------------------------------------------
# test_stress.py  netlist flattening and stress margin cases
# -----------------------------------------------------------------------------

import shutil

import pytest
from conftest import CASES, run_measure, write_raw

from pump_measure import MeasureError, read_raw
from pump_measure.netlist import mos_devices, parameter, read_deck
from pump_measure.stress import stress_margin

US = 1e-6
ORDERS = ["stress", "stress_reversed"]
TIME = [0, 1 * US, 2 * US]

# Node voltages at 0, 1 and 2 us. The deep n-well sits at 8 V, which no MOS device sees.
NODES = {
    "v(vdd)":            [1.8, 1.8, 1.8],
    "v(en)":             [0.0, 1.8, 1.8],
    "v(xdut.ph)":        [1.8, 1.95, 0.0],
    "v(xdut.mid)":       [0.0, 2.0, 3.0],
    "v(vout)":           [0.0, 4.0, 5.1],
    "v(xdut.xstage1.a)": [0.0, 3.5, 1.0],
    "xdut.xstage1.pw":   [0.0, 0.0, 0.0],
    "xdut.xstage2.a":    [0.0, 5.0, 2.0],
    "xdut.xstage2.pw":   [0.0, 2.0, 3.0],
    "xdut.xstage1.dnw":  [0.0, 8.0, 8.0],
    "xdut.xstage2.dnw":  [0.0, 8.0, 8.0],
}

# Largest pair voltage of each device, worked out from NODES. A PMOS body
# is also judged against the substrate at ground (pair b-sub).
EXPECTED = {
    "xdut.xinv.xmn":     (1.95, 2.1, "d-s"),
    "xdut.xinv.xmp":     (1.8,  2.1, "d-g"),
    "xdut.xstage1.xmn1": (3.5,  5.5, "d-b"),
    "xdut.xstage1.xmp1": (3.0,  5.5, "b-sub"),
    "xdut.xstage2.xmn1": (3.05, 5.5, "d-g"),
    "xdut.xstage2.xmp1": (5.1,  5.5, "b-sub"),
}


def run_folder(tmp_path, order, nodes=NODES):
    folder = tmp_path / order
    shutil.copytree(CASES / order, folder)
    write_raw(folder / "waves.raw", TIME, nodes)
    return folder


# =============================================================================
# Netlist
# =============================================================================

@pytest.mark.parametrize("order", ORDERS)
def test_devices_and_hierarchical_nodes(order):
    devices = {device.name: device for device in mos_devices(CASES / order / "run.sp")}
    assert sorted(devices) == sorted(EXPECTED)
    assert devices["xdut.xinv.xmn"].nodes == ("xdut.ph", "en", "0", "0")
    assert devices["xdut.xinv.xmp"].nodes == ("xdut.ph", "en", "vdd", "vdd")
    assert devices["xdut.xstage1.xmn1"].nodes == ("xdut.xstage1.a", "xdut.ph", "vdd", "xdut.xstage1.pw")
    assert devices["xdut.xstage2.xmp1"].nodes == ("vout", "xdut.xstage2.a", "xdut.xstage2.a", "vout")
    assert devices["xdut.xstage2.xmn1"].model == "sky130_fd_pr__nfet_g5v0d10v5"


def test_last_vdd_parameter_wins():
    assert parameter(CASES / "stress" / "run.sp", "vdd") == pytest.approx(1.98)


def test_card_syntax(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* title\n"
        ".global vss\n"
        ".param vdd = {1.62} ; comment\n"
        "X1 A\n+ B VSS GND mos4 $ tail\n"
        ".subckt MOS4 d g s b\n"
        "xm d g s b sky130_fd_pr__nfet_01v8 w={ 2 * 0.5 } l=0.15\n"
        ".ends\n"
        ".control\nx1 is not a card here\n.endc\n"
        ".end\n"
        "xafter a b c d mos4\n"
    )
    devices = mos_devices(tmp_path / "run.sp")
    assert [(device.name, device.nodes) for device in devices] == [("x1.xm", ("a", "b", "vss", "0"))]
    assert read_deck(tmp_path / "run.sp").parameters["vdd"] == "{1.62}"
    assert parameter(tmp_path / "run.sp", "vdd") == pytest.approx(1.62)


def test_first_definition_wins(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* extracted cell first, as signoff writes cells.spice\n"
        ".subckt cell a b\nxm1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5\n.ends\n"
        ".subckt cell a b\nxm2 a b 0 0 sky130_fd_pr__nfet_01v8\n.ends\n"
        "xtop n1 n2 cell\n"
    )
    assert [(device.name, device.rating) for device in mos_devices(tmp_path / "run.sp")] == [("xtop.xm1", 5.5)]


@pytest.mark.parametrize("text, reason", [
    (".subckt cell a b\nxm a b 0 0 sky130_fd_pr__nfet_01v8\nxtop n1 n2 cell\n", "no .ends"),
    ("xtop n1 n2 nocell\n", "no subcircuit nocell"),
    (".subckt cell a b\nxm a b 0 0 sky130_fd_pr__nfet_01v8\n.ends\nxtop n1 cell\n", "1 nodes"),
    (".subckt cell a b\nxm a b 0 sky130_fd_pr__nfet_01v8\n.ends\nxtop n1 n2 cell\n", "not d g s b"),
    ("xm a b 0 0 sky130_fd_pr__nfet_05v0_nvt\n", "no voltage rating"),
    (".subckt cell a b\nxself a b cell\n.ends\nxtop n1 n2 cell\n", "contains itself"),
    (".include nothere.spice\nxtop n1 n2 cell\n", "nothere.spice"),
])
def test_broken_netlists(tmp_path, text, reason):
    (tmp_path / "run.sp").write_text("* broken\n" + text)
    with pytest.raises(MeasureError, match=reason):
        mos_devices(tmp_path / "run.sp")


def test_missing_deck(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        mos_devices(tmp_path / "run.sp")


# =============================================================================
# Margin
# =============================================================================

@pytest.mark.parametrize("order", ORDERS)
def test_every_device_stress(tmp_path, order):
    folder = run_folder(tmp_path, order)
    ranked = stress_margin(mos_devices(folder / "run.sp"), read_raw(folder / "waves.raw"))
    assert len(ranked) == len(EXPECTED)
    for stress in ranked:
        volts, rating, pair = EXPECTED[stress.device]
        assert (stress.volts, stress.rating, stress.pair) == (pytest.approx(volts), rating, pair)
    assert ranked[0].device == "xdut.xinv.xmn"
    assert ranked[0].margin == pytest.approx(0.15)
    assert [stress.margin for stress in ranked] == sorted(stress.margin for stress in ranked)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_is_a_5v_device(tmp_path, order):
    nodes = dict(NODES, **{"v(vout)": [0.0, 4.0, 5.45], "xdut.xstage2.a": [0.0, 5.0, 0.0]})
    folder = run_folder(tmp_path, order, nodes)
    ranked = stress_margin(mos_devices(folder / "run.sp"), read_raw(folder / "waves.raw"))
    assert (ranked[0].device, ranked[0].pair) == ("xdut.xstage2.xmp1", "d-g")
    assert ranked[0].margin == pytest.approx(0.05)
    assert ranked[1].device == "xdut.xinv.xmn"


@pytest.mark.parametrize("order", ORDERS)
def test_nwell_to_substrate(tmp_path, order):
    # vout is the stage-2 PMOS n-well: 5.6 V against ground is over the 5.5 V
    # rating, while its drain, gate and source stay within 2.1 V of it.
    nodes = dict(NODES, **{"v(vout)": [0.0, 4.0, 5.6], "xdut.xstage2.a": [0.0, 5.0, 4.0],
                           "v(xdut.mid)": [0.0, 2.0, 4.5]})
    folder = run_folder(tmp_path, order, nodes)
    ranked = stress_margin(mos_devices(folder / "run.sp"), read_raw(folder / "waves.raw"))
    assert (ranked[0].device, ranked[0].pair) == ("xdut.xstage2.xmp1", "b-sub")
    assert ranked[0].margin == pytest.approx(-0.1)


def test_nmos_body_not_judged_against_substrate(tmp_path):
    # The stage-2 NMOS rides at 6 V in its deep n-well pocket, and only the
    # 1.8 V gate step at 0 us counts; its p-well is not judged against ground.
    level = [0.0, 6.0, 6.0]
    nodes = dict(NODES, **{"xdut.xstage2.pw": level, "xdut.xstage2.a": level,
                           "v(xdut.mid)": level, "v(xdut.ph)": [1.8, 6.0, 6.0]})
    folder = run_folder(tmp_path, "stress", nodes)
    ranked = {stress.device: stress for stress in
              stress_margin(mos_devices(folder / "run.sp"), read_raw(folder / "waves.raw"))}
    assert ranked["xdut.xstage2.xmn1"].pair != "b-sub"
    assert ranked["xdut.xstage2.xmn1"].volts == pytest.approx(1.8)


def test_missing_node_fails(tmp_path):
    nodes = {name: wave for name, wave in NODES.items() if name != "xdut.xstage2.pw"}
    folder = run_folder(tmp_path, "stress", nodes)
    with pytest.raises(MeasureError, match="xdut.xstage2.pw of xdut.xstage2.xmn1"):
        stress_margin(mos_devices(folder / "run.sp"), read_raw(folder / "waves.raw"))


# =============================================================================
# Declared deep n-well
# =============================================================================

DEEP_ORDERS = ["deep_nwell", "deep_nwell_reversed"]

# The last stage's PMOS n-well (vout) sits in a deep n-well that xwell2
# declares through its DNW port; the stage on hi has a plain n-well.
DEEP_NODES = {
    "v(vdd)":            [1.8, 1.8, 1.8],
    "v(en)":             [0.0, 1.8, 1.8],
    "v(xdut.mid)":       [0.0, 3.0, 4.5],
    "v(vout)":           [0.0, 5.0, 6.0],
    "v(xdut.hi)":        [0.0, 4.0, 5.0],
    "xdut.xstage1.a":    [0.0, 3.0, 4.5],
    "xdut.xstage1.pw":   [0.0, 1.8, 1.8],
    "xdut.xstage2.a":    [0.0, 5.0, 5.0],
    "xdut.xstage2.pw":   [0.0, 3.0, 4.5],
    "xdut.xstage3.a":    [0.0, 4.0, 5.0],
    "xdut.xstage3.pw":   [0.0, 1.8, 1.8],
}


def deep_margins(tmp_path, order, nodes):
    folder = run_folder(tmp_path, order, nodes)
    ranked = stress_margin(mos_devices(folder / "run.sp"), read_raw(folder / "waves.raw"))
    return ranked, {stress.device: stress for stress in ranked}


@pytest.mark.parametrize("order", DEEP_ORDERS)
def test_declared_bodies(order):
    devices = {device.name: device.deep_nwell for device in mos_devices(CASES / order / "run.sp")}
    assert devices == {
        "xdut.xstage1.xmn1": False, "xdut.xstage1.xmp1": False,
        "xdut.xstage2.xmn1": False, "xdut.xstage2.xmp1": True,
        "xdut.xstage3.xmn1": False, "xdut.xstage3.xmp1": False,
    }


@pytest.mark.parametrize("order", DEEP_ORDERS)
def test_declared_body_at_6v_passes(tmp_path, order):
    ranked, by_device = deep_margins(tmp_path, order, DEEP_NODES)
    assert by_device["xdut.xstage2.xmp1"].pair != "b-sub"
    assert by_device["xdut.xstage2.xmp1"].volts == pytest.approx(1.0)
    assert (ranked[0].device, ranked[0].pair) == ("xdut.xstage3.xmp1", "b-sub")
    assert ranked[0].margin == pytest.approx(0.5)


@pytest.mark.parametrize("order", DEEP_ORDERS)
def test_undeclared_body_at_6v_fails(tmp_path, order):
    nodes = dict(DEEP_NODES, **{"v(xdut.hi)": [0.0, 5.0, 6.0], "xdut.xstage3.a": [0.0, 5.0, 6.0]})
    ranked, _ = deep_margins(tmp_path, order, nodes)
    assert (ranked[0].device, ranked[0].pair) == ("xdut.xstage3.xmp1", "b-sub")
    assert ranked[0].margin == pytest.approx(-0.5)


@pytest.mark.parametrize("order", DEEP_ORDERS)
def test_stage_without_its_well_declaration_fails(tmp_path, order):
    folder = run_folder(tmp_path, order, DEEP_NODES)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("xwell2 out 0 wells_hv\n", ""))
    ranked = stress_margin(mos_devices(folder / "run.sp"), read_raw(folder / "waves.raw"))
    assert (ranked[0].device, ranked[0].pair) == ("xdut.xstage2.xmp1", "b-sub")
    assert ranked[0].margin == pytest.approx(-0.5)


# =============================================================================
# Command line
# =============================================================================

@pytest.mark.parametrize("order", ORDERS)
def test_startup_command_stress(tmp_path, order):
    folder = run_folder(tmp_path, order)
    code, figures, errors = run_measure(folder, "startup", "--final", "1.5u", "2u")
    assert figures["stress_margin_v"] == pytest.approx(0.15)
    assert "xdut.xinv.xmn" in errors and "pair d-s" in errors
    # This deck has no settling and no gated clock, so the bench as a whole fails.
    assert code != 0
    assert "t_settle_us" not in figures


@pytest.mark.parametrize("order", DEEP_ORDERS)
def test_startup_command_declared_well(tmp_path, order):
    folder = run_folder(tmp_path, order, DEEP_NODES)
    code, figures, errors = run_measure(folder, "startup", "--final", "1.5u", "2u")
    assert figures["stress_margin_v"] == pytest.approx(0.5)
    assert "xdut.xstage3.xmp1" in errors and "1 PMOS bodies on a declared deep n-well" in errors
    assert code != 0


@pytest.mark.parametrize("order", ORDERS)
def test_stress_command(tmp_path, order):
    folder = run_folder(tmp_path, order)
    code, figures, errors = run_measure(folder, "stress")
    assert code == 0, errors
    assert figures == {"stress_margin_v": pytest.approx(0.15)}
    assert "xdut.xinv.xmn" in errors and "0 PMOS bodies on a declared deep n-well" in errors


def test_stress_command_without_waves(tmp_path):
    shutil.copytree(CASES / "stress", tmp_path / "case")
    code, figures, errors = run_measure(tmp_path / "case", "stress")
    assert code != 0 and "stress_margin_v" not in figures


@pytest.mark.parametrize("order", DEEP_ORDERS)
def test_largest_pair_under_an_instance(tmp_path, order):
    # stage 2's devices see 3.2 V (xmn1, d-g) and 1.0 V (xmp1, d-g), its n-well
    # being declared; stage 1's n-well is not, so its 4.5 V to ground counts
    folder = run_folder(tmp_path, order, DEEP_NODES)
    code, figures, errors = run_measure(folder, "stress", "--show", "xdut.xstage2", "--show", "xdut.xstage1")
    assert code == 0, errors
    assert "under xdut.xstage2: 3.2 V on xdut.xstage2.xmn1, pair d-g" in errors
    assert "under xdut.xstage1: 4.5 V on xdut.xstage1.xmp1, pair b-sub" in errors


def test_largest_pair_under_a_missing_instance(tmp_path):
    folder = run_folder(tmp_path, "deep_nwell", DEEP_NODES)
    code, figures, errors = run_measure(folder, "stress", "--show", "xdut.xstage9")
    assert code != 0 and "no MOS device under xdut.xstage9" in errors


@pytest.mark.parametrize("order", ORDERS)
def test_stress_command_after_initial_conditions(tmp_path, order):
    # From 1.5 us only the 2 us point counts: the inverter's 1.8 V steps
    # (margin 0.3 V) come before stage 2's 5.1 V n-well (margin 0.4 V).
    folder = run_folder(tmp_path, order)
    code, figures, errors = run_measure(folder, "stress", "--after", "1.5u")
    assert code == 0, errors
    assert figures["stress_margin_v"] == pytest.approx(0.3)
    assert "least stress margin on xdut.xinv.xm" in errors


def test_stress_command_after_the_run(tmp_path):
    folder = run_folder(tmp_path, "stress")
    code, figures, errors = run_measure(folder, "stress", "--after", "3u")
    assert code != 0 and "ends before" in errors
