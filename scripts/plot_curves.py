#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_curves.py  Start-up and burst plots from pump testbench runs
# -----------------------------------------------------------------------------
"""Usage: plot_curves.py RUNS FOLDER

RUNS is the output folder of 'signoff sim signoff/kedro.toml regulation
startup --corner tt'. Writes doc/curve_startup.png and doc/curve_bursts.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pump_measure.raw import read_raw  # noqa: E402

US = 1e6


def startup(runs, folder):
    waves = read_raw(runs / "spec/startup/tt/waves.raw")
    time = waves.time * US
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, waves.node("VOUT"))
    top.axhspan(4.9, 5.1, color="green", alpha=0.15, label="5.0 V within 2 %")
    top.set_ylabel("VOUT (V)")
    top.set_title("Start-up and restart at tt, 1 MOhm and 100 pF")
    top.legend(loc="lower right")
    bottom.plot(time, waves.node("EN"))
    bottom.set_ylabel("EN (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "curve_startup.png", dpi=90)
    plt.close(figure)


def bursts(runs, folder):
    waves = read_raw(runs / "spec/regulation/tt/waves.raw")
    time = waves.time * US
    start, stop = 35.0, 43.0
    inside = (time >= start) & (time <= stop)
    rows = [("VOUT (V)", ["VOUT"]), ("REQ, GCLK (V)", ["xdut.REQ", "xdut.GCLK"]),
            ("PH1, PH2 (V)", ["xdut.PH1", "xdut.PH2"])]
    figure, axes = plt.subplots(len(rows), 1, figsize=(6, 5.5), sharex=True,
                                gridspec_kw={"height_ratios": [2, 1, 1]})
    for row, (label, names) in zip(axes, rows):
        for name in names:
            row.plot(time[inside], waves.node(name)[inside], label=name.split(".")[-1], linewidth=0.9)
        row.set_ylabel(label)
        row.grid(True, alpha=0.3)
        if len(names) > 1:
            row.legend(loc="upper right", fontsize=7)
    axes[0].set_title("Steady bursts at tt, 1 MOhm and 100 pF")
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(folder / "curve_bursts.png", dpi=90)
    plt.close(figure)


def main():
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    startup(runs, folder)
    bursts(runs, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
