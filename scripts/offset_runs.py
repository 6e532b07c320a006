#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# offset_runs.py  Mismatch runs of the output trip points
# -----------------------------------------------------------------------------
"""Usage: offset_runs.py CORNER [CORNER ...] [--samples N] [--jobs N]

Runs benches/blocks/offset.sp once without mismatch and once for each seed
1 to N with the kit's mismatch models, and prints the centre of the output
trip points against 5.0 V: its mean error, sigma and worst 3-sigma error.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pump_measure.errors import MeasureError  # noqa: E402
from pump_measure.spread import figure_in_log, three_sigma  # noqa: E402

DECK = ROOT / "benches/blocks/offset.sp"
TARGET = 5.0


def centre(corner, seed):
    folder = ROOT / "build/blocks/offset" / corner / (f"seed{seed}" if seed else "nominal")
    command = [sys.executable, str(ROOT / "scripts/blockrun.py"), str(DECK), corner, "--out", str(folder)]
    if seed:
        command += ["--seed", str(seed)]
    subprocess.run(command, stdout=subprocess.DEVNULL, check=True)
    return figure_in_log((folder / "run.log").read_text(), "vout_centre_v")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    failed = False
    for corner in arguments.corners:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            found = list(pool.map(lambda seed: centre(corner, seed), range(arguments.samples + 1)))
        try:
            spread = three_sigma(found[1:], TARGET)
        except MeasureError as failure:
            print(f"offset_runs {corner}: {failure}", file=sys.stderr)
            failed = True
            continue
        print(f"{corner}: nominal_centre_v = {found[0]:.5f}")
        print(f"{corner}: samples = {arguments.samples}")
        print(f"{corner}: mean_error_mv = {1e3 * spread['systematic']:.2f}")
        print(f"{corner}: sigma_mv = {1e3 * spread['sigma']:.2f}")
        print(f"{corner}: worst_3sigma_mv = {1e3 * spread['worst']:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
