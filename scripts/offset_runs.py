#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# offset_runs.py  Mismatch runs of the output trip points
# -----------------------------------------------------------------------------
"""Usage: offset_runs.py CORNER [CORNER ...] [--samples N] [--jobs N]

Runs benches/blocks/offset.sp through design/kedro_design.toml, so
the comparator and divider are simulated as drawn wherever they have a
layout there, once for each of N fixed mismatch seeds, and prints the centre
of the output trip points against 5.0 V: its mean error, sigma, 3 sigma,
and the worst 3-sigma error, which adds the mean error's magnitude.
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pump_measure.errors import MeasureError  # noqa: E402
from pump_measure.spread import row_samples, three_sigma  # noqa: E402

CONFIG = "design/kedro_design.toml"
ROW = "output_trip_centre"
TARGET = 5.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    failed = False
    for corner in arguments.corners:
        folder = ROOT / "build/offset" / corner
        command = ["signoff", "sim", CONFIG, "offset", "--corner", corner, "--samples", str(arguments.samples),
                   "-j", str(arguments.jobs), "--out", str(folder)]
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sim.log").write_text(done.stdout)
        try:
            values = row_samples((folder / "spec/values.csv").read_text(), ROW, corner)
            if len(values) != arguments.samples:
                raise MeasureError(f"{len(values)} of {arguments.samples} samples gave a value")
            spread = three_sigma(values, TARGET)
        except (OSError, MeasureError) as failure:
            print(f"offset_runs {corner}: {failure}, see {folder / 'sim.log'}", file=sys.stderr)
            failed = True
            continue
        # signoff marks a run 'schematic' only where no block of it was simulated from its layout
        view = "schematic" if ",schematic" in (folder / "spec/values.csv").read_text() else "drawn blocks extracted"
        print(f"{corner}: view = {view}")
        print(f"{corner}: samples = {len(values)}")
        print(f"{corner}: mean_error_mv = {1e3 * spread['systematic']:.2f}")
        print(f"{corner}: sigma_mv = {1e3 * spread['sigma']:.2f}")
        print(f"{corner}: three_sigma_mv = {3e3 * spread['sigma']:.2f}")
        print(f"{corner}: worst_3sigma_mv = {1e3 * spread['worst']:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
