#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# blockrun.py  Run a block testbench at one KEDRO corner
# -----------------------------------------------------------------------------
"""Usage: blockrun.py DECK CORNER [--config FILE] [--out DIR] [--param NAME=VALUE ...]

The corner is read from signoff/kedro.limits.toml, or from the [[corner]]
tables of another configuration such as signoff/crossings.toml. The deck may use $ROOT for
the project folder. Output lines 'name = value' are echoed to stdout, and the
whole log is kept in the run folder.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def corner(name, config="signoff/kedro.limits.toml"):
    limits = tomllib.loads((ROOT / config).read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return entry
    raise SystemExit(f"blockrun: no corner {name} in {config}")


def section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SystemExit(f"blockrun: no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(entry, mismatch=False):
    text = "\n".join(section(LIBRARY, entry["process"] + ("_mm" if mismatch else "")))
    resistance, capacitance = entry.get("res", "typ"), entry.get("cap", "typ")
    # The kit pairs passive corners with typical devices only, so swap them in here.
    if resistance != "typ":
        text = text.replace("res_nom", f"res_{resistance}").replace("cap_nom", f"cap_{capacitance}")
        text = text.replace("res_typical__cap_typical", f"res_{resistance}__cap_{capacitance}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--config", default="signoff/kedro.limits.toml")
    parser.add_argument("--out", default=None)
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--seed", type=int, default=None)
    arguments = parser.parse_args()

    entry = corner(arguments.corner, arguments.config)
    deck = Path(arguments.deck).resolve()
    folder = Path(arguments.out or ROOT / "build/blocks" / deck.stem / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    lines = deck.read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.lib\s", line) and line.strip().lower() != ".end"]
    header = [f"* {deck.name} at {arguments.corner}", model_lines(entry, arguments.seed is not None),
              f".option seed={arguments.seed or 1}", f".temp {entry['temp']}"]
    # The last .param wins, so the overrides go after the deck's defaults.
    body += [f".param vdd={entry['vdd']}"] + [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    body += [f".param {item}" for item in arguments.param]
    run = folder / "run.sp"
    run.write_text("\n".join(header + body) + "\n.end\n")

    environment = os.environ | {"SPICE_USERINIT_DIR": str(ROOT / "benches")}
    done = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    for line in done.stdout.split("\n"):
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+", line) or re.search(r"(?i)error|failed", line):
            print(line.strip())
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
