# -----------------------------------------------------------------------------
# bench.py  Model testbench: block runs, model and the chain it predicts
# -----------------------------------------------------------------------------
"""Run by signoff as the command bench 'model', once for each corner.

Simulates the stage, the comparator, the idle pump and one chain with
skipping disabled through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the
model's parameters to the first three, and prints the model's unregulated
output against the chain's.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pump_measure.errors import MeasureError
from pump_measure.spread import figure_in_log

from . import equations
from .equations import Comparator, Pump, Stage

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ("kedro_stage", "kedro_clkgen", "kedro_skip", "kedro_div", "kedro_comp")

FREQUENCY = 1e6
LOAD = 1e6
RESERVOIR = 100e-12
VREF = 1.2


# =============================================================================
# Runs
# =============================================================================

def write_deck(source, folder, header, netlist, params):
    """The deck with the library's cells and models from signoff, and the given parameters last."""
    lines = source.read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = []
    for line in lines[1:]:
        cell = re.match(r"\s*\.include\s+\S*/cells/(\w+)\.spice", line)
        if cell and cell[1] in LIBRARY:
            continue
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    tail = [f".include {netlist}", f".include {header}"]
    tail += [f".param {name}={value:.6g}" for name, value in params.items()]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join([lines[0], *body, *tail, ".end", ""]))
    return deck


def simulate(source, name, params=None):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    deck = write_deck(ROOT / source, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params or {})
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|^\s*meas.*failed!|simulation interrupted|aborted", log):
        raise MeasureError(f"the {name} run failed, see {folder / 'run.log'}")
    return log


# =============================================================================
# Parameters
# =============================================================================

def fit_stage(vdd, runs, gains):
    """Stage parameters from the parallel stages at two gains.

    The output current falls on a line with the gain. Its zero sets the no-load
    gain VDD_plate / (1 + alpha) and its slope the stage resistance, which the
    transfer's time constant splits into the slow and fast limits.
    """
    (low, high), (first, second) = gains, runs
    current = [figure_in_log(run, "out_a") / 3 for run in runs]
    if not current[0] > current[1] > 0:
        raise MeasureError(f"stage currents {current[0]:.4g} and {current[1]:.4g} A do not fall with the gain")
    resistance = (high - low) / (current[0] - current[1])
    no_load_gain = low + current[0] * resistance
    plate = figure_in_log(first, "plate_v")
    alpha = plate / no_load_gain - 1
    tau = figure_in_log(first, "tau_s")
    slow = resistance / math.sqrt(1 + (4 * FREQUENCY * tau) ** 2)
    capacitance = 1 / (2 * FREQUENCY * (1 + alpha) * slow)
    supply = [figure_in_log(run, "supply_a") for run in runs]
    output = [3 * value for value in current]
    ratio = (supply[0] - supply[1]) / (output[0] - output[1])
    stage = Stage(capacitance=capacitance, alpha=alpha, switch_resistance=2 * FREQUENCY * tau * slow,
                  plate_swing=plate / vdd, supply_ratio=ratio, loss_current=supply[0] - ratio * output[0],
                  reference_vdd=vdd, reference_frequency=FREQUENCY)
    divider = 5.0 / figure_in_log(first, "divider_a")
    return stage, divider, figure_in_log(first, "ratio")


def fit_comparator(run):
    return Comparator(upper=figure_in_log(run, "trip_upper_mv") * 1e-3,
                      lower=figure_in_log(run, "trip_lower_mv") * 1e-3,
                      delay=figure_in_log(run, "release_delay_ns") * 1e-9)


def fit_static(vdd, run):
    """Comparator and idle currents of the static run, in A.

    The run must have held both chains with their plates high and REQ low
    through its window, and each current must have settled.
    """
    if figure_in_log(run, "req_max_v") > 0.5 * vdd:
        raise MeasureError("REQ rose in the static run, so edges were passed")
    for plate in ("ph1", "ph3"):
        if figure_in_log(run, f"{plate}_min_v") < 0.9 * vdd or figure_in_log(run, f"{plate}_move_v") > 0.05 * vdd:
            raise MeasureError(f"{plate.upper()} was not held high through the static run")
    for name in ("comp_drift_pct", "logic_drift_pct"):
        drift = figure_in_log(run, name)
        if abs(drift) > 1:
            raise MeasureError(f"{name} = {drift:g}, so the static current had not settled")
    comparator = figure_in_log(run, "comp_ua") * 1e-6
    idle = figure_in_log(run, "logic_ua") * 1e-6
    if not comparator > 0 or idle < 0:
        raise MeasureError(f"static currents of {comparator:g} and {idle:g} A flow the wrong way")
    return comparator, idle


# =============================================================================
# Bench
# =============================================================================

def agreement_pct(predicted, measured):
    """Magnitude of the model's error against the transistors, in percent."""
    if not measured > 0:
        raise MeasureError(f"the transistor output {measured:g} V is not a pumped level")
    return 100 * abs(predicted - measured) / measured


def report(name, value, digits=6):
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    gains = (0.55 * vdd, 0.8 * vdd)
    runs = [simulate("benches/model/stage.sp", f"stage{index + 1}", {"gain": gain})
            for index, gain in enumerate(gains)]
    stage, divider, ratio = fit_stage(vdd, runs, gains)
    comparator = fit_comparator(simulate("benches/blocks/comp_step.sp", "comparator"))
    comparator_current, idle_current = fit_static(vdd, simulate("benches/model/static.sp", "static"))
    static = comparator_current + idle_current
    load = LOAD * divider / (LOAD + divider)

    chain = Pump(stage=stage, static_current=static, chains=1, frequency=FREQUENCY)
    predicted = equations.unregulated_output(chain, vdd, load, 1)
    measured = figure_in_log(simulate("benches/model/pump_free.sp", "chain", {"vstart": predicted}), "vout_v")

    report("stage_c_pf", stage.capacitance * 1e12)
    report("stage_alpha", stage.alpha)
    report("stage_switch_ohm", stage.switch_resistance)
    report("stage_plate_ratio", stage.plate_swing)
    report("stage_supply_ratio", stage.supply_ratio)
    report("stage_loss_ua", stage.loss_current * 1e6)
    report("comp_upper_mv", comparator.upper * 1e3)
    report("comp_lower_mv", comparator.lower * 1e3)
    report("comp_delay_ns", comparator.delay * 1e9)
    report("comp_ua", comparator_current * 1e6)
    report("idle_ua", idle_current * 1e6)
    report("static_ua", static * 1e6)
    report("divider_mohm", divider * 1e-6)
    report("divider_ratio", ratio)
    report("unreg_model_v", predicted)
    report("unreg_transistor_v", measured)
    report("unreg_err_pct", agreement_pct(predicted, measured))

    pump = Pump(stage=stage, static_current=static, chains=2, frequency=FREQUENCY)
    regulated = equations.regulation(pump, comparator, vdd, VREF, ratio, load, RESERVOIR)
    supply = equations.supply_current(pump, vdd, regulated.mean / load, regulated.edges_per_second)
    report("model_vout_mean_v", regulated.mean)
    report("model_ripple_mv", regulated.ripple * 1e3)
    report("model_transfers_per_burst", regulated.transfers)
    report("model_idd_ua", supply * 1e6)
    report("model_pce_pct", 100 * regulated.mean ** 2 / LOAD / (vdd * supply))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ValueError, KeyError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
