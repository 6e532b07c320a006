#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_table.py  Datasheet row table from a sign-off run
# -----------------------------------------------------------------------------
"""Usage: datasheet_table.py RUNS OUTPUT

RUNS holds build/signoff/NAME/ of a whole sign-off run (for example a clean
clone after .ci/run). Writes the row table of the datasheet as reStructuredText.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# configuration, the files that hold its rows, and the view of its figures
DRAWN = "every block extracted"
APD = "every block extracted"
SOURCES = [
    ("kedro", ["signoff/kedro.limits.toml", "signoff/kedro.toml"], DRAWN, ""),
    ("crossings", ["signoff/crossings.toml"], DRAWN, ""),
    ("kedro_stage", ["signoff/kedro_stage.toml"], "extracted", ""),
    ("kedro_comp", ["signoff/kedro_comp.toml"], "extracted", ""),
    ("kedro_div", ["signoff/kedro_div.toml"], "extracted", ""),
    ("kedro_clkgen", ["signoff/kedro_clkgen.toml"], "extracted", "Clock generator: "),
    ("kedro_skip", ["signoff/kedro_skip.toml"], "extracted", "Skip gate: "),
    ("kedro_apd", ["signoff/kedro_apd.toml"], APD, "APD variant: "),
    ("kedro_stage_hv", ["signoff/kedro_stage_hv.toml"], "extracted", "APD last stage: "),
    ("kedro_div_apd", ["signoff/kedro_div_apd.toml"], "extracted", "APD divider: "),
]
MODEL_FIGURES = [("model_vout_mean_v", "Model: regulated mean output", "V"),
                 ("model_ripple_mv", "Model: ripple, worst case", "mV"),
                 ("model_pce_pct", "Model: PCE at 5 uA", "%"),
                 ("model_idd_ua", "Model: supply current at 5 uA", "uA")]


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g} {unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g} {unit}"
    else:
        text = f"at most {spec['max']:g} {unit}"
    return text + (", stretch" if spec.get("stretch") else "")


def margin(spec, value):
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def rows(runs):
    for name, files, view, prefix in SOURCES:
        specs = {spec["name"]: spec for path in files for spec in tomllib.loads((ROOT / path).read_text()).get("spec", [])}
        table = runs / name / "spec" / "values.csv"
        with table.open() as handle:
            for record in csv.DictReader(handle):
                spec = specs[record["row"]]
                value = float(record["value"])
                shown = "model and " + view if record["row"] == "model_agreement" else view
                yield (prefix + spec.get("about", record["row"]), limit_text(spec), record["where"],
                       f"{value:.4g} {record['unit']}", f"{margin(spec, value):.3g} {record['unit']}", shown)
    for corner in ("tt", "slow_cold", "fast_hot"):
        log = (runs / "kedro" / "spec" / "model" / corner / "command.log").read_text()
        for figure, about, unit in MODEL_FIGURES:
            value = next(float(line.split("=")[1]) for line in log.splitlines()
                         if line.startswith(figure + " ="))
            yield (about, "none", corner, f"{value:.4g} {unit}", "", "model")


def main():
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    lines = [".. Written by scripts/datasheet_table.py from a whole sign-off run; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 16 16 12 10 12", "",
             "   * - Row", "     - Limit", "     - Corner", "     - Value", "     - Margin", "     - View"]
    for row in rows(runs):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
