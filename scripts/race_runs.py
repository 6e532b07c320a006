#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# race_runs.py  REQ edges swept across a CLK edge at the skip gate
# -----------------------------------------------------------------------------
"""Usage: race_runs.py CORNER [CORNER ...] [--jobs N]

Runs benches/blocks/skip_race.sp with REQ rising from -1000 to +1500 ps
about a CLK edge in 100 ps steps, then in 2 ps steps across the 100 ps where
the GCLK latches stop seeing it, then in 0.1 ps steps across the 2 ps found.
Each run is one burst, judged by the late-join rule of chain 2. Prints the
number of runs, the delay at which GCLK stops seeing the edge, and the runs
that broke the rule; exits 1 if any did.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pump_measure.bursts import late_join_misses  # noqa: E402
from pump_measure.errors import MeasureError  # noqa: E402
from pump_measure.spread import figure_in_log  # noqa: E402

DECK = ROOT / "benches/blocks/skip_race.sp"


def burst(corner, delta_ps):
    folder = ROOT / "build/blocks/skip_race" / corner / f"{delta_ps:+.1f}ps"
    command = [sys.executable, str(ROOT / "scripts/blockrun.py"), str(DECK), corner,
               "--out", str(folder), "--param", f"delta={delta_ps:.1f}p"]
    subprocess.run(command, stdout=subprocess.DEVNULL, check=True)
    text = (folder / "run.log").read_text()
    return figure_in_log(text, "gclk_toggles"), figure_in_log(text, "gclk2_toggles")


def sweep(pool, corner, start, step, count):
    delays = [round(start + index * step, 1) for index in range(count)]
    return list(zip(delays, pool.map(lambda delta: burst(corner, delta), delays)))


def boundary(runs):
    """The last delay at which GCLK saw the edge (four toggles) and the next one."""
    for (before, (seen, _)), (after, (missed, _)) in zip(runs, runs[1:]):
        if seen == 4 and missed == 3:
            return before, after
    raise MeasureError("no step from four GCLK toggles to three in the sweep")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()

    failed = False
    for corner in arguments.corners:
        try:
            with ThreadPoolExecutor(arguments.jobs) as pool:
                runs = sweep(pool, corner, -1000, 100, 26)
                low, _ = boundary(runs)
                fine = sweep(pool, corner, low, 2, 51)
                low, _ = boundary(fine)
                finest = sweep(pool, corner, low, 0.1, 21)
                last, first = boundary(finest)
            everything = runs + fine + finest
            misses = late_join_misses([counts for _, counts in everything])
        except (MeasureError, subprocess.CalledProcessError) as failure:
            print(f"race_runs {corner}: {failure}", file=sys.stderr)
            failed = True
            continue
        print(f"{corner}: runs = {len(everything)}")
        print(f"{corner}: gclk_sees_edge_until_ps = {last:.1f}")
        print(f"{corner}: gclk_misses_edge_from_ps = {first:.1f}")
        print(f"{corner}: late_join_misses = {len(misses)}")
        for index in misses:
            delta, (gclk, gclk2) = everything[index]
            print(f"{corner}: miss at {delta:+.1f} ps: GCLK {gclk:.0f} toggles, GCLK2 {gclk2:.0f}")
        failed = failed or bool(misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
