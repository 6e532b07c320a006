# -----------------------------------------------------------------------------
# cli.py  command line for the KEDRO post-run measurements
# -----------------------------------------------------------------------------

import argparse
import contextlib
import math
import os
import sys
from pathlib import Path

from . import bursts, levels, netlist, phases, power, settle, stress, window
from .errors import MeasureError
from .raw import read_raw
from .units import number


class Report:
    """Prints each figure as it is measured and keeps every failure for the end."""

    def __init__(self, bench):
        self.bench = bench
        self.failures = []

    def figure(self, name, value):
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
        text = f"{value:.6g}" if abs(value) >= 1e-4 else f"{value:.6f}"
        print(f"{name} = {text}", flush=True)

    def note(self, text):
        print(f"pump_measure {self.bench}: {text}", file=sys.stderr, flush=True)

    @contextlib.contextmanager
    def part(self):
        try:
            yield
        except MeasureError as failure:
            self.failures.append(str(failure))

    def finish(self):
        for failure in self.failures:
            self.note(failure)
        return 1 if self.failures else 0


# =============================================================================
# Shared steps
# =============================================================================

def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder (set SIGNOFF_DIR or give --dir)")
    return Path(folder)


def load_waves(args):
    return read_raw(run_folder(args) / args.raw)


def supply_level(args):
    if args.vdd is not None:
        return args.vdd
    return netlist.parameter(run_folder(args) / args.deck, "vdd")


def window_of(given, waves, length):
    """The given window, or the last stretch of the run of that length."""
    if given:
        return given
    return waves.time[-1] - length, waves.time[-1]


def report_levels(args, waves, vdd, out):
    names = [args.gclk, args.ph1, args.ph2, args.comp]
    found = levels.initial_levels(waves, names, args.at)
    for name, figure in levels.figure_names(names).items():
        out.figure(figure, found[name])
    if bad := levels.undecided(found, vdd):
        raise MeasureError(f"initial level between 20% and 80% of {vdd:g} V on {', '.join(bad)}")


def report_stress(args, waves, out):
    devices = netlist.mos_devices(run_folder(args) / args.deck)
    ranked = stress.stress_margin(devices, waves, getattr(args, "after", None))
    worst = ranked[0]
    out.figure("stress_margin_v", worst.margin)
    deep = sum(device.deep_nwell for device in devices if "pfet" in device.model)
    out.note(f"least stress margin on {worst.device} ({worst.model}), pair {worst.pair}, "
             f"{worst.volts:.4g} V against {worst.rating:g} V, over {len(ranked)} devices, "
             f"{deep} PMOS bodies on a declared deep n-well")
    for prefix in args.show or ():
        largest = stress.largest_under(ranked, prefix.lower())
        out.note(f"largest pair voltage under {prefix}: {largest.volts:.4g} V on {largest.device}, pair {largest.pair}")


# =============================================================================
# Benches
# =============================================================================

def steady_figures(args, waves, vdd, start, stop, out):
    """Mean, ripple, PCE, supply current and bursts over a steady window."""
    time = waves.time
    vout = waves.vector(args.vout)

    with out.part():
        out.figure("vout_mean_v", window.mean(time, vout, start, stop))
        out.figure("ripple_mv", 1e3 * window.ripple(time, vout, start, stop))
        _, inside = window.span(time, vout, start, stop)
        out.figure("vout_max_v", float(inside.max()))
        out.figure("vout_min_v", float(inside.min()))

    with out.part():
        current = waves.vector(args.supply)
        load = args.load if args.load is not None else netlist.parameter(run_folder(args) / args.deck, "rload")
        out.figure("pce_pct", power.efficiency(time, vout, current, vdd, load, args.reservoir, start, stop))
        out.figure("idd_ua", 1e6 * power.supply_current(time, current, start, stop))

    # A pump that never stops, or never starts, has no whole burst. That is a
    # measured state, so it is counted and said, and the rows judge the rest.
    with out.part():
        found = bursts.whole_bursts(time, waves.vector(args.gclk), vdd, args.period, start, stop)
        out.figure("bursts_in_window", len(found))
        if found:
            counts = [burst.size for burst in found]
            out.figure("transfers_per_burst_max", max(counts))
            out.figure("transfers_per_burst_mean", sum(counts) / len(counts))
        else:
            out.note("no whole burst of the gated clock lies in the window, so transfers per burst are not measured")


def second_chain(args, waves, vdd, start, stop, out):
    """Drift of the second chain's nodes while it idles, and its packet when it joins."""
    if not (args.idle or args.join):
        return
    time, gclk2 = waves.time, waves.vector(args.gclk2)
    if args.idle:
        with out.part():
            nodes = {name: waves.vector(name) for name in args.idle}
            slopes = bursts.idle_drift(time, nodes, gclk2, vdd, start, stop)
            for name, slope in slopes.items():
                out.figure(f"drift_{name.split('.')[-1].lower()}_mv_per_us", 1e-3 * slope)
    if args.join:
        with out.part():
            steps = bursts.join_steps(time, waves.vector(args.vout), waves.vector(args.gclk), gclk2, vdd, start, stop)
            if steps is None:
                out.note("the second chain does not join in the window, so its packet is not measured")
            else:
                out.figure("join_step_mv", 1e3 * steps[0])
                out.figure("join_step_before_mv", 1e3 * steps[1])


def regulation(args, out):
    waves = load_waves(args)
    vdd = supply_level(args)
    start, stop = window_of(args.window, waves, 100e-6)
    steady_figures(args, waves, vdd, start, stop, out)
    second_chain(args, waves, vdd, start, stop, out)

    with out.part():
        report_levels(args, waves, vdd, out)


def startup(args, out):
    waves = load_waves(args)
    vdd = supply_level(args)
    time = waves.time

    with out.part():
        final_start, final_stop = window_of(args.final, waves, 10e-6)
        enable, vout = waves.vector(args.en), waves.vector(args.vout)
        seconds = settle.settling_time(time, vout, enable, vdd, final_start, final_stop, args.band / 100)
        out.figure("t_settle_us", 1e6 * seconds)

    with out.part():
        out.figure("vout_peak_v", settle.peak_before_disable(time, waves.vector(args.vout), waves.vector(args.en), vdd))

    if args.disabled:
        with out.part():
            current = power.disabled_current(time, waves.vector(args.supply), waves.vector(args.en), vdd, *args.disabled)
            out.figure("idd_en_low_ua", 1e6 * current)

    # A variant with no regulation bench of its own takes its steady figures
    # from a window after the start-up.
    if args.steady:
        steady_figures(args, waves, vdd, *args.steady, out)

    with out.part():
        report_stress(args, waves, out)

    with out.part():
        report_levels(args, waves, vdd, out)


def stress_run(args, out):
    waves = load_waves(args)
    with out.part():
        report_stress(args, waves, out)


def loadreg(args, out):
    waves = load_waves(args)
    vdd = supply_level(args)
    time = waves.time
    vout = waves.vector(args.vout)

    with out.part():
        unloaded = window.mean(time, vout, *args.noload)
        loaded = window.mean(time, vout, *args.loaded)
        if unloaded <= 0:
            raise MeasureError(f"the no-load output is {unloaded:.4g} V")
        out.figure("vout_change_pct", 100 * abs(loaded - unloaded) / unloaded)

    with out.part():
        current = waves.vector(args.supply)
        start, stop = bursts.whole_periods(time, waves.vector(args.gclk), vdd, args.period, *args.noload)
        if (start, stop) == tuple(args.noload):
            out.note("fewer than two bursts start in the no-load window, so its current is the window's mean")
        out.figure("idd_noload_ua", 1e6 * power.supply_current(time, current, start, stop))

    with out.part():
        report_levels(args, waves, vdd, out)


def clock(args, out):
    waves = load_waves(args)
    vdd = supply_level(args)
    check = phases.check_phases(waves.time, waves.vector(args.gclk), waves.vector(args.ph1),
                                waves.vector(args.ph2), vdd, args.delay, args.after)
    if check.both_low:
        out.figure("both_low_max_ns", 1e9 * max(check.both_low))
        out.figure("both_low_min_ns", 1e9 * min(check.both_low))
    else:
        out.failures.append("no gated clock edge gave both phases in order, so there is no both-low time")
    out.figure("overlap_ns", 1e9 * check.overlap)
    out.failures.extend(check.problems)


BENCHES = {"regulation": regulation, "startup": startup, "loadreg": loadreg, "clock": clock, "stress": stress_run}


# =============================================================================
# Arguments
# =============================================================================

def value(text):
    try:
        return number(text)
    except MeasureError as failure:
        raise argparse.ArgumentTypeError(str(failure)) from None


def parser():
    common = argparse.ArgumentParser(add_help=False)
    files = common.add_argument_group("run")
    files.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    files.add_argument("--raw", default="waves.raw", help="raw file in the run folder (default waves.raw)")
    files.add_argument("--deck", default="run.sp", help="deck in the run folder (default run.sp)")
    files.add_argument("--vdd", type=value, help="supply level in V (default the last .param vdd of the deck)")
    files.add_argument("--at", type=value, help="time of the initial levels (default the first point)")
    files.add_argument("--show", action="append", metavar="INSTANCE",
                       help="note the largest pair voltage of the devices under this instance (repeatable)")
    names = common.add_argument_group("vectors")
    for option, default, meaning in (
        ("--vout",   "vout",       "output"),
        ("--en",     "en",         "enable"),
        ("--gclk",   "xdut.gclk",  "gated clock"),
        ("--gclk2",  "xdut.gclk2", "second gated clock"),
        ("--ph1",    "xdut.ph1",   "phase 1"),
        ("--ph2",    "xdut.ph2",   "phase 2"),
        ("--comp",   "xdut.req",   "comparator output"),
        ("--supply", "vdd#branch", "branch current of the supply source"),
    ):
        names.add_argument(option, default=default, help=f"{meaning} (default {default})")

    top = argparse.ArgumentParser(prog="python3 -m pump_measure", description="Measurements on a KEDRO ngspice run.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    bench = benches.add_parser("regulation", parents=[common], help="regulated output, PCE and bursts")
    bench.add_argument("--window", nargs=2, type=value, metavar=("T0", "T1"), help="default the last 100 us")
    bench.add_argument("--load", type=value, help="load resistance in Ohm (default the last .param rload of the deck)")
    bench.add_argument("--reservoir", type=value, required=True, help="reservoir capacitance in F")
    bench.add_argument("--period", type=value, default=1e-6, help="CLK period (default 1u)")
    bench.add_argument("--idle", action="append", metavar="NODE",
                       help="print the drift of this second-chain node until GCLK2 first toggles (repeatable)")
    bench.add_argument("--join", action="store_true",
                       help="print the output rise where GCLK2 first toggles, and at the GCLK edge before")

    bench = benches.add_parser("startup", parents=[common], help="settling time and device stress")
    bench.add_argument("--final", nargs=2, type=value, metavar=("T0", "T1"), help="default the last 10 us")
    bench.add_argument("--band", type=value, default=2.0, help="settling band in percent (default 2)")
    bench.add_argument("--disabled", nargs=2, type=value, metavar=("T0", "T1"),
                       help="print the mean supply current over this window, in which EN must stay low")
    bench.add_argument("--steady", nargs=2, type=value, metavar=("T0", "T1"),
                       help="steady window for the regulation figures (default none)")
    bench.add_argument("--load", type=value, help="load resistance in Ohm (default the last .param rload of the deck)")
    bench.add_argument("--reservoir", type=value, help="reservoir capacitance in F, with --steady")
    bench.add_argument("--period", type=value, default=1e-6, help="CLK period (default 1u)")

    bench = benches.add_parser("loadreg", parents=[common], help="load regulation and no-load current")
    bench.add_argument("--noload", nargs=2, type=value, required=True, metavar=("T0", "T1"))
    bench.add_argument("--loaded", nargs=2, type=value, required=True, metavar=("T0", "T1"), help="10 uA load")
    bench.add_argument("--period", type=value, default=1e-6, help="CLK period (default 1u)")

    bench = benches.add_parser("stress", parents=[common], help="device stress alone")
    bench.add_argument("--after", type=value,
                       help="judge from this time on, past a deck's initial conditions (default the whole run)")

    bench = benches.add_parser("clock", parents=[common], help="phase order, overlap and both-low time")
    bench.add_argument("--delay", type=value, default=50e-9, help="longest GCLK to phase delay (default 50n)")
    bench.add_argument("--after", type=value, help="start of the check (default the first point)")
    return top


def main(argv=None):
    top = parser()
    args = top.parse_args(argv)
    if getattr(args, "steady", None) and args.reservoir is None:
        top.error("startup --steady needs --reservoir")
    out = Report(args.bench)
    with out.part():
        BENCHES[args.bench](args, out)
    return out.finish()
