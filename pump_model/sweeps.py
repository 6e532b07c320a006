# -----------------------------------------------------------------------------
# sweeps.py  Model sweeps of load, clock, supply and ripple
# -----------------------------------------------------------------------------
"""Usage: python3 -m pump_model.sweeps RUNS FOLDER

RUNS is the output folder of 'signoff sim signoff/kedro.toml model' at the
three corners; each corner's command.log holds the fitted parameters. The
plots are written to FOLDER.
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pump_measure.spread import figure_in_log  # noqa: E402

from . import equations  # noqa: E402
from .equations import Comparator, Pump, Stage  # noqa: E402

CORNERS = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
VREF = 1.2

# APD variant: a fourth stage and the tap at 5 of the 6 units of the 5 V divider
APD_STAGES = 4
APD_TAP = 5 / 6
RESERVOIR = 100e-12
FREQUENCY = 1e6

# photodiode and receiver input for the ripple estimate
PHOTODIODE = 0.5e-12      # F, junction capacitance at the bias
TIA_INPUT = 200.0         # Ohm, input impedance of the transimpedance amplifier


# =============================================================================
# Model from a run
# =============================================================================

def read_model(text, vdd):
    stage = Stage(capacitance=figure_in_log(text, "stage_c_pf") * 1e-12,
                  alpha=figure_in_log(text, "stage_alpha"),
                  switch_resistance=figure_in_log(text, "stage_switch_ohm"),
                  plate_swing=figure_in_log(text, "stage_plate_ratio"),
                  supply_ratio=figure_in_log(text, "stage_supply_ratio"),
                  loss_current=figure_in_log(text, "stage_loss_ua") * 1e-6,
                  reference_vdd=vdd, reference_frequency=FREQUENCY)
    static = figure_in_log(text, "static_ua") * 1e-6
    comparator = Comparator(upper=figure_in_log(text, "comp_upper_mv") * 1e-3,
                            lower=figure_in_log(text, "comp_lower_mv") * 1e-3,
                            delay=figure_in_log(text, "comp_delay_ns") * 1e-9)
    return stage, static, comparator, figure_in_log(text, "divider_mohm") * 1e6, figure_in_log(text, "divider_ratio")


def operating_point(stage, static, comparator, divider, ratio, vdd, load_current, frequency=FREQUENCY, stages=3):
    """Output, efficiency and ripple at a load current, regulated while the pump can hold it."""
    pump = Pump(stage=stage, static_current=static, frequency=frequency, stages=stages)
    target = VREF / ratio
    load = target / load_current if load_current > 0 else math.inf
    total = 1 / (1 / load + 1 / divider)
    try:
        found = equations.regulation(pump, comparator, vdd, VREF, ratio, total, RESERVOIR)
        vout, ripple, edges = found.mean, found.ripple, found.edges_per_second
    except ValueError:
        vout = equations.unregulated_output(pump, vdd, total, pump.chains)
        ripple, edges = math.nan, (2 * frequency, 2 * frequency)
    supply = equations.supply_current(pump, vdd, vout / total, edges)
    efficiency = 100 * (vout ** 2 / load) / (vdd * supply) if load_current > 0 else 0.0
    return vout, efficiency, ripple


# =============================================================================
# Plots
# =============================================================================

def pair_plot(path, title, x_label, x_values, curves):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, (vout, efficiency) in curves.items():
        top.plot(x_values, vout, label=corner)
        bottom.plot(x_values, efficiency, label=corner)
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("PCE (%)")
    bottom.set_xlabel(x_label)
    top.set_title(title)
    top.legend()
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def sweep_load(models, folder):
    currents = np.linspace(0.25e-6, 20e-6, 80)
    curves = {}
    for corner, (vdd, model) in models.items():
        points = [operating_point(*model, vdd, current) for current in currents]
        curves[corner] = ([p[0] for p in points], [p[1] for p in points])
    pair_plot(folder / "model_load.png", "Model: output and PCE against load", "load current (uA)",
              currents * 1e6, curves)


def sweep_frequency(models, folder):
    frequencies = np.linspace(0.25e6, 2e6, 50)
    curves = {}
    for corner, (vdd, model) in models.items():
        points = [operating_point(*model, vdd, 5e-6, frequency) for frequency in frequencies]
        curves[corner] = ([p[0] for p in points], [p[1] for p in points])
    pair_plot(folder / "model_frequency.png", "Model: output and PCE against clock, 5 uA", "CLK (MHz)",
              frequencies * 1e-6, curves)


def sweep_supply(models, folder):
    supplies = np.linspace(1.62, 1.98, 37)
    curves = {}
    for corner, (vdd, model) in models.items():
        points = [operating_point(*model, supply, 5e-6) for supply in supplies]
        curves[corner] = ([p[0] for p in points], [p[1] for p in points])
    pair_plot(folder / "model_supply.png", "Model: output and PCE against supply, 5 uA", "VDD (V)",
              supplies, curves)


def apd_model(model):
    # same comparator, skip gate and clock generators, so the same static current
    stage, static, comparator, divider, ratio = model
    return stage, static, comparator, divider, ratio * APD_TAP


def sweep_load_apd(models, folder):
    currents = np.linspace(0.25e-6, 20e-6, 80)
    curves = {}
    for corner, (vdd, model) in models.items():
        points = [operating_point(*apd_model(model), vdd, current, stages=APD_STAGES) for current in currents]
        curves[corner] = ([p[0] for p in points], [p[1] for p in points])
    pair_plot(folder / "model_apd_load.png", "Model, APD variant: output and PCE against load",
              "load current (uA)", currents * 1e6, curves)


def sweep_supply_apd(models, folder):
    supplies = np.linspace(1.62, 1.98, 37)
    curves = {}
    for corner, (vdd, model) in models.items():
        points = [operating_point(*apd_model(model), supply, 5e-6, stages=APD_STAGES) for supply in supplies]
        curves[corner] = ([p[0] for p in points], [p[1] for p in points])
    pair_plot(folder / "model_apd_supply.png", "Model, APD variant: output and PCE against supply, 5 uA",
              "VDD (V)", supplies, curves)


def efficiency_map(models, folder):
    vdd, model = models["tt"]
    currents = np.linspace(1e-6, 20e-6, 40)
    supplies = np.linspace(1.62, 1.98, 19)
    grid = np.array([[operating_point(*model, supply, current)[1] for current in currents] for supply in supplies])
    figure, axes = plt.subplots(figsize=(6, 4))
    contour = axes.contourf(currents * 1e6, supplies, grid, levels=12, cmap="viridis")
    figure.colorbar(contour, label="PCE (%)")
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("VDD (V)")
    axes.set_title("Model: PCE at tt devices, regulated to 5.0 V")
    figure.tight_layout()
    figure.savefig(folder / "model_efficiency_map.png", dpi=90)
    plt.close(figure)


def ripple_waveform(stage, static, comparator, divider, ratio, vdd, load_current, periods=400, steps=50):
    """Output in time from the burst rules, one point every 1/steps of a half period.

    Edges pass while the output is below the lower trip or a burst is running,
    a burst ends once the output has been above the upper trip for the release
    delay, and the output droops with the load in between.
    """
    pump = Pump(stage=stage, static_current=static)
    upper = (VREF + comparator.upper) / ratio
    lower = (VREF + comparator.lower) / ratio
    load = 1 / (load_current / upper + 1 / divider)
    half_period = 1 / (2 * pump.frequency)
    step = half_period / steps
    level, request, edges, above = lower, False, 0, 0.0
    samples = []
    for index in range(2 * periods * steps):
        if index % steps == 0 and request:
            edges += 1
            chains = 1 if edges < pump.late_edge else pump.chains
            level += equations.packet(pump, vdd, level, chains) / RESERVOIR
        level -= level / load * step / RESERVOIR
        above = above + step if level > upper else 0.0
        if level < lower:
            request = True
        elif request and above >= comparator.delay and level > upper:
            request, edges = False, 0
        samples.append(level)
    return step, np.array(samples)


def ripple_spectrum(models, folder):
    vdd, model = models["tt"]
    step, wave = ripple_waveform(*model, vdd, 5e-6)
    wave = wave[len(wave) // 4:]
    ripple = wave - wave.mean()
    window = np.hanning(len(ripple))
    amplitude = 2 * np.abs(np.fft.rfft(ripple * window)) / window.sum()
    frequency = np.fft.rfftfreq(len(ripple), step)
    current = amplitude * 2 * np.pi * frequency * PHOTODIODE
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.semilogy(frequency[1:] * 1e-6, amplitude[1:] * 1e3)
    top.set_ylabel("VOUT ripple (mV)")
    top.set_title("Model estimate at tt, 5 uA, 100 pF")
    bottom.semilogy(frequency[1:] * 1e-6, current[1:] * 1e9)
    bottom.set_ylabel("TIA input current (nA)")
    bottom.set_xlabel(f"frequency (MHz); {PHOTODIODE * 1e12:g} pF photodiode into {TIA_INPUT:g} Ohm")
    for axes in (top, bottom):
        axes.set_xlim(0, 5)
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_ripple_spectrum.png", dpi=90)
    plt.close(figure)
    shown = (frequency > 0) & (frequency <= 5e6)
    peak = int(np.flatnonzero(shown)[np.argmax(current[shown])])
    print(f"ripple spectrum: largest line below 5 MHz {amplitude[peak] * 1e3:.2f} mV at {frequency[peak] * 1e-3:.0f} kHz, "
          f"{current[peak] * 1e9:.3f} nA into the TIA input, {current[peak] * TIA_INPUT * 1e6:.3f} uV across it")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()

    models = {}
    for corner, vdd in CORNERS.items():
        log = arguments.runs / "spec" / "model" / corner / "command.log"
        models[corner] = (vdd, read_model(log.read_text(), vdd))
    arguments.folder.mkdir(parents=True, exist_ok=True)
    sweep_load(models, arguments.folder)
    sweep_frequency(models, arguments.folder)
    sweep_supply(models, arguments.folder)
    efficiency_map(models, arguments.folder)
    sweep_load_apd(models, arguments.folder)
    sweep_supply_apd(models, arguments.folder)
    ripple_spectrum(models, arguments.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
