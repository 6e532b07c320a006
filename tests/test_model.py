# -----------------------------------------------------------------------------
# test_model.py  charge-transfer model cases
# -----------------------------------------------------------------------------

import dataclasses

import pytest

from pump_measure import MeasureError
from pump_model import equations
from pump_model.bench import agreement_pct, fit_stage, fit_static
from pump_model.equations import Comparator, Pump, Stage

# 6.75 pF, alpha 0.1, an ideal switch, the plate swinging the full VDD
STAGE = Stage(capacitance=6.75e-12, alpha=0.1, switch_resistance=0.0, plate_swing=1.0,
              supply_ratio=2.0, loss_current=0.0, reference_vdd=1.8, reference_frequency=1e6)
CHAIN = Pump(stage=STAGE, static_current=0.0, chains=1, frequency=1e6)


def test_known_chain_by_hand():
    # N = 3, VDD 1.8 V, alpha 0.1, 1 MHz, one chain into 1 MOhm:
    # swing 1.8 / 1.1 = 1.63636 V, V_oc = 1.8 + 3 x 1.63636 = 6.70909 V,
    # R_out = 3 / (2 x 1e6 x 6.75e-12 x 1.1) = 202020 Ohm,
    # VOUT = 6.70909 x 1e6 / 1.20202e6 = 5.58151 V.
    assert equations.open_circuit(CHAIN, 1.8) == pytest.approx(6.70909, abs=1e-5)
    assert equations.output_resistance(CHAIN, 1) == pytest.approx(202020, rel=1e-5)
    assert equations.unregulated_output(CHAIN, 1.8, 1e6, 1) == pytest.approx(5.58151, abs=1e-5)


def test_two_chains_halve_the_output_resistance():
    assert equations.output_resistance(CHAIN, 2) == pytest.approx(101010, rel=1e-5)


@pytest.mark.parametrize("field, value", [("alpha", 0.2), ("capacitance", 3.4e-12),
                                          ("switch_resistance", 20e3), ("plate_swing", 0.9)])
def test_each_loss_lowers_the_output(field, value):
    worse = Pump(stage=dataclasses.replace(STAGE, **{field: value}), static_current=0.0, chains=1)
    assert equations.unregulated_output(worse, 1.8, 1e6, 1) < equations.unregulated_output(CHAIN, 1.8, 1e6, 1)


def test_heavier_load_lowers_the_output():
    assert equations.unregulated_output(CHAIN, 1.8, 5e5, 1) < equations.unregulated_output(CHAIN, 1.8, 1e6, 1)


def test_fast_limit_takes_over_at_high_frequency():
    slow = dataclasses.replace(STAGE, switch_resistance=2e3)
    # hypot(67340, 4000) Ohm
    assert equations.stage_resistance(slow, 1e6) == pytest.approx(67459, rel=1e-4)
    assert equations.stage_resistance(slow, 1e9) == pytest.approx(4000, rel=1e-2)


def test_packet_is_the_charge_of_one_edge():
    # (6.70909 - 5.0) / (2 x 1e6 x 202020) = 4.2300 pC
    assert equations.packet(CHAIN, 1.8, 5.0, 1) == pytest.approx(4.2300e-12, rel=1e-4)
    assert equations.packet(CHAIN, 1.8, 7.0, 1) == 0.0


def test_regulation_band_packet_and_droop():
    pump = Pump(stage=STAGE, static_current=0.0, chains=2, frequency=1e6)
    comparator = Comparator(upper=1.5e-3, lower=-1.5e-3, delay=0.0)
    found = equations.regulation(pump, comparator, 1.8, 1.2, 0.24, 1e6, 100e-12)
    assert found.upper - found.lower == pytest.approx(0.0125, rel=1e-6)
    # upper trip 1.2015 / 0.24 = 5.00625 V, droop 5.00625 V / 1 MOhm x 0.5 us / 100 pF
    # = 25.03 mV, packet (6.70909 - 5.00625) / (2 x 1e6 x 202020) / 100 pF = 42.15 mV.
    # From 12.5 mV below the lower trip, one edge ends 8 mV short of the upper trip.
    assert found.droop == pytest.approx(0.025031, rel=1e-3)
    assert found.half_packet == pytest.approx(0.042145, rel=1e-4)
    assert found.full_packet == pytest.approx(2 * 0.042145, rel=1e-4)
    assert found.transfers == 2
    assert found.ripple == pytest.approx(0.0125 + 0.042145 + 0.025031, rel=1e-3)


def test_release_delay_adds_a_share_of_the_next_packet():
    # The burst ends on its second edge, the third would drive chain 1 alone, and
    # the delay is half a half period.
    pump = Pump(stage=STAGE, static_current=0.0, chains=2, frequency=1e6)
    quick = equations.regulation(pump, Comparator(1.5e-3, -1.5e-3, 0.0), 1.8, 1.2, 0.24, 1e6, 100e-12)
    slow = equations.regulation(pump, Comparator(1.5e-3, -1.5e-3, 250e-9), 1.8, 1.2, 0.24, 1e6, 100e-12)
    assert slow.ripple - quick.ripple == pytest.approx(0.5 * quick.half_packet, rel=1e-6)


def test_agreement_is_a_magnitude():
    assert agreement_pct(5.1, 5.0) == pytest.approx(2.0)
    assert agreement_pct(4.9, 5.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        agreement_pct(5.0, 0.0)


def stage_log(out, supply, plate=1.8, tau=5e-9, divider=2.5e-7, ratio=0.24):
    return (f"out_a = {out:.6e}\nsupply_a = {supply:.6e}\nplate_v = {plate}\n"
            f"tau_s = {tau}\ndivider_a = {divider}\nratio = {ratio}\n")


def test_stage_fit_recovers_a_known_stage():
    # one stage at 1 MHz: I = 2 f C (1 + alpha) (swing / (1 + alpha) - gain), C 6.75 pF, alpha 0.1
    slope = 2 * 1e6 * 6.75e-12 * 1.1
    gains = (0.99, 1.44)
    current = [slope * (1.8 / 1.1 - gain) for gain in gains]
    logs = [stage_log(3 * value, 2 * 3 * value + 1e-6, tau=1e-12) for value in current]
    stage, divider, ratio = fit_stage(1.8, logs, gains)
    assert stage.alpha == pytest.approx(0.1, rel=1e-4)
    assert stage.capacitance == pytest.approx(6.75e-12, rel=1e-4)
    assert stage.supply_ratio == pytest.approx(2.0, rel=1e-6)
    assert stage.loss_current == pytest.approx(1e-6, rel=1e-4)
    assert divider == pytest.approx(20e6)


def test_stage_fit_refuses_currents_that_rise_with_the_gain():
    logs = [stage_log(1e-5, 2e-5), stage_log(2e-5, 4e-5)]
    with pytest.raises(MeasureError):
        fit_stage(1.8, logs, (0.99, 1.44))


def test_stage_fit_refuses_a_garbled_log():
    with pytest.raises(MeasureError):
        fit_stage(1.8, ["out_a = x\n", "out_a = 1e-5\n"], (0.99, 1.44))


# =============================================================================
# Static current
# =============================================================================

def test_static_current_adds_to_the_supply_exactly():
    # 5 uA out at 5 V into 1 MOhm, 1 MHz edges on chain 1: 2 uA static adds
    # 2 uA, and the PCE falls by the ratio of the two supply currents.
    quiet = Pump(stage=STAGE, static_current=0.0)
    idle = Pump(stage=STAGE, static_current=2e-6)
    edges = (1e6, 0.0)
    before = equations.supply_current(quiet, 1.8, 5e-6, edges)
    after = equations.supply_current(idle, 1.8, 5e-6, edges)
    assert after - before == pytest.approx(2e-6, rel=1e-9)
    ratio = equations.efficiency(1.8, 5.0, 1e6, after) / equations.efficiency(1.8, 5.0, 1e6, before)
    assert ratio == pytest.approx(before / after, rel=1e-12)


@pytest.mark.parametrize("static", [0.0, 1e-9, 0.8e-6, 4.8e-6, 50e-6])
@pytest.mark.parametrize("output", [0.0, 5e-6, 20e-6])
def test_static_current_never_lowers_the_supply(static, output):
    edges = (2e5, 1e5)
    quiet = equations.supply_current(Pump(stage=STAGE, static_current=0.0), 1.8, output, edges)
    assert equations.supply_current(Pump(stage=STAGE, static_current=static), 1.8, output, edges) >= quiet


def test_negative_static_current_is_refused():
    with pytest.raises(ValueError):
        Pump(stage=STAGE, static_current=-1e-7)


STATIC_LOG = """comp_ua = 0.80
comp_drift_pct = 0.01
logic_ua = 0.11
logic_drift_pct = -0.02
req_max_v = 5e-05
ph1_min_v = 1.8
ph3_min_v = 1.8
ph1_move_v = 0
ph3_move_v = 0
"""


def test_static_fit_reads_both_currents():
    comparator, idle = fit_static(1.8, STATIC_LOG)
    assert comparator == pytest.approx(0.80e-6)
    assert idle == pytest.approx(0.11e-6)


@pytest.mark.parametrize("name", ["comp_ua", "logic_ua", "req_max_v", "ph3_min_v", "logic_drift_pct"])
def test_static_fit_refuses_a_missing_figure(name):
    log = "".join(line + "\n" for line in STATIC_LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(MeasureError):
        fit_static(1.8, log)


@pytest.mark.parametrize("line, garbled", [("comp_ua = 0.80", "comp_ua = nan"),
                                           ("logic_ua = 0.11", "logic_ua = 1e+30"),
                                           ("logic_ua = 0.11", "logic_ua = -0.11"),
                                           ("req_max_v = 5e-05", "req_max_v = 1.79"),
                                           ("ph1_min_v = 1.8", "ph1_min_v = 0.01"),
                                           ("comp_drift_pct = 0.01", "comp_drift_pct = 12")])
def test_static_fit_refuses_a_garbled_run(line, garbled):
    with pytest.raises(MeasureError):
        fit_static(1.8, STATIC_LOG.replace(line, garbled))
