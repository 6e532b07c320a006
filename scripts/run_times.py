#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_times.py  Wall time of each testbench run of a sign-off
# -----------------------------------------------------------------------------
"""Usage: run_times.py [FOLDER]   (default build/signoff)

Each run folder holds the files of one ngspice run or command, written from
its start to its end, so the spread of their times is the run's wall time.
The sign-off starts no more runs than cores, so this is about the run's CPU
time too. Prints a table of the testbenches by configuration, longest first,
with the minutes of one run and of all runs, faults included.
"""

import sys
from collections import defaultdict
from pathlib import Path


LOGS = ("run.log", "command.log")


def run_folders(bench):
    """The top-most folders under a testbench folder that hold a deck's or a command's log."""
    found = []
    logs = [log for name in LOGS for log in bench.rglob(name)]
    for log in sorted(logs, key=lambda path: (len(path.parts), path)):
        folder = log.parent
        if not any(parent in found for parent in folder.parents):
            found.append(folder)
    return found


def wall_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times)


def bench_times(root):
    """{(configuration, testbench): [seconds of each run]} for every run under root."""
    table = defaultdict(list)
    for config in sorted(path for path in root.iterdir() if path.is_dir()):
        for spec in sorted(config.rglob("spec")):
            if not spec.is_dir():
                continue
            fault = spec.relative_to(config).parts
            label = f" (fault {fault[1]})" if fault[0] == "faults" else ""
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                for folder in run_folders(bench):
                    table[config.name, bench.name + label].append(wall_seconds(folder))
    return table


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not root.is_dir():
        print(f"run_times: no sign-off folder {root}", file=sys.stderr)
        return 1
    table = bench_times(root)
    if not table:
        print(f"run_times: no run folder under {root}", file=sys.stderr)
        return 1
    print("| Configuration | Testbench | Runs | Minutes a run | Minutes in all |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (config, bench), seconds in sorted(table.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        least, most = f"{min(seconds) / 60:.1f}", f"{max(seconds) / 60:.1f}"
        spread = least if least == most else f"{least} to {most}"
        print(f"| {config} | {bench} | {len(seconds)} | {spread} | {sum(seconds) / 60:.1f} |")
    print(f"| all | | {sum(len(seconds) for seconds in table.values())} | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
