# ==============================================================
# results.py   Results tables of the datasheet from a run
# ==============================================================

import argparse
import csv
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
# what each configuration simulates
NETLISTS = {
    "readpath": "the drawn core extracted (capacitance only), the column, column select and write driver as schematics",
    "core":     "each drawn cell extracted (capacitance only)",
}


def load(config):
    """Items of the spec check, values by row and corner, and the verdict of one run."""
    folder = ROOT / "build" / "signoff" / config
    report = json.loads((folder / "report.json").read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        raise SystemExit(f"results: {config} has no spec check in its report")
    values = defaultdict(dict)
    with open(folder / "spec" / "values.csv") as stream:
        for line in csv.DictReader(stream):
            corner = re.split(r"[ ,]", line["where"])[0]
            values[line["row"]][corner] = (float(line["value"]), line["unit"])
    return report, spec["items"], values


def limit_of(text):
    """The bound that the sign-off command printed beside a row's figure."""
    match = re.search(r"\((no limit|at (?:least|most) [^)]*)\)", text)
    return match.group(1) if match else "see row"


def status_of(item):
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return "open"
    return item["status"]


def figure(value):
    number, unit = value
    return f"{number:.4g}"


def table(config, date):
    report, items, values = load(config)
    if config not in NETLISTS:
        raise SystemExit(f"results: no netlist description for {config}")
    lines = [f"Configuration ``{config}``, ``signoff run`` of {date}, verdict "
             f"``SIGNOFF {report['verdict']}``, on {NETLISTS[config]}. A dash marks a "
             "corner where the row's bench does not run.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit"]
    corners = [corner for corner in CORNERS
               if any(corner in values.get(item["name"], {}) for item in items)]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - unit", "     - status"]
    for item in items:
        row = item["name"]
        if not values.get(row):
            continue
        unit = next(iter(values[row].values()))[1]
        lines += [f"   * - {row}", f"     - {limit_of(item['text'])}"]
        lines += [f"     - {figure(values[row][corner]) if corner in values[row] else '-'}"
                  for corner in corners]
        lines += [f"     - {unit}", f"     - {status_of(item)}"]
    listed = {item["name"] for item in items}
    for row in values:
        if row in listed:
            continue
        unit = next(iter(values[row].values()))[1]
        lines += [f"   * - {row}", "     - stretch"]
        lines += [f"     - {figure(values[row][corner]) if corner in values[row] else '-'}"
                  for corner in corners]
        lines += [f"     - {unit}", "     - printed, gates nothing"]
    goals = report["checks"].get("goals", {}).get("items", [])
    if goals:
        lines += ["", "The goals of the run are given below.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - goal", "     - result", "     - status"]
        for item in goals:
            lines += [f"   * - {item['name']}", f"     - {item['text']}", f"     - {status_of(item)}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", default="doc/results.rst")
    parser.add_argument("configs", nargs="+")
    options = parser.parse_args()

    lines = [".. ==============================================================",
             ".. results.rst   Sign-off results, every row and corner",
             ".. ==============================================================",
             "",
             ".. Written by scripts/results.py from build/signoff/; do not edit.",
             ""]
    for config in options.configs:
        lines += table(config, options.date) + [""]
    (ROOT / options.out).write_text("\n".join(lines))
    print(f"results: written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
