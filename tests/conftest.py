# -----------------------------------------------------------------------------
# conftest.py  raw file writer and command runner for tests
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def write_raw(path, time, vectors, binary=True, plotname="Transient Analysis", points=None):
    """A real transient raw file as ngspice writes it. points overrides the header's count."""
    names = ["time", *vectors]
    table = np.column_stack([np.asarray(time, float)] + [np.asarray(wave, float) for wave in vectors.values()])
    kinds = ["time"] + ["current" if name.startswith("i(") or "#branch" in name else "voltage" for name in vectors]
    header = [
        "Title: test waveforms",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))),
    ]
    if binary:
        body = ("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    else:
        rows = [f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) for index, row in enumerate(table)]
        body = ("\n".join(header) + "\nValues:\n" + "\n".join(rows)).encode()
    Path(path).write_bytes(body)
    return Path(path)


def sample(waves):
    """Piecewise-linear waves, each a list of (time, value) corners, on one shared time grid."""
    grid = np.unique(np.concatenate([[time for time, _ in corners] for corners in waves.values()]))
    return grid, {name: np.interp(grid, *zip(*corners)) for name, corners in waves.items()}


def toggles(edges, high, stop, start_high=False, ramp=1e-9):
    """Corners of a logic wave that toggles with its midpoint at each edge time."""
    level = high if start_high else 0.0
    corners = [(0.0, level)]
    for edge in edges:
        corners.append((edge - ramp / 2, level))
        level = high - level
        corners.append((edge + ramp / 2, level))
    corners.append((stop, level))
    return corners


def run_measure(folder, *arguments):
    """python3 -m pump_measure in the project root, with SIGNOFF_DIR set to folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "pump_measure", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr
