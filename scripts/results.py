# ==============================================================
# results.py   Results tables of the datasheet from a run
# ==============================================================

import argparse
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
# what each configuration simulates
NETLISTS = {
    "readpath": "the drawn core extracted (capacitance only), the column, column select and write driver as schematics",
    "core":     "each drawn cell extracted (capacitance only)",
}


# what each bench simulates, where it is not the configuration's netlist
SOURCES = {
    "logic": "model and RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow":  "routed sequencer, stock flow",
    "model": "model against the extracted core",
}
# signoff labels every row of the read path's configuration "schematic",
# because the column and column select stay schematics there; its drawn
# cells are still simulated from their extraction.
NETLIST_WORDS = {
    "readpath": {"schematic": "extracted core, schematic column"},
    "core":     {"layout": "extracted"},
}


def load(config):
    """Items of the spec check, values by row and corner, sources by row, and the verdict of one run."""
    folder = ROOT / "build" / "signoff" / config
    report = json.loads((folder / "report.json").read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        raise SystemExit(f"results: {config} has no spec check in its report")
    values  = defaultdict(dict)
    sources = defaultdict(set)
    with open(folder / "spec" / "values.csv") as stream:
        for line in csv.DictReader(stream):
            corner = re.split(r"[ ,]", line["where"])[0]
            if corner not in CORNERS:
                corner = "tt"
            values[line["row"]][corner] = (float(line["value"]), line["unit"])
            sources[line["row"]].add(line.get("netlist") or "")
    return report, spec["items"], values, sources


def limit_of(text):
    """The bound that the sign-off command printed beside a row's figure."""
    match = re.search(r"\((no limit|at (?:least|most) [^)]*)\)", text)
    return match.group(1) if match else "see row"


def bounds(limit):
    """Lower and upper bounds of a printed limit, None where it has none."""
    low  = re.search(r"at least (-?[\d.eE+-]+)", limit)
    high = re.search(r"at most (-?[\d.eE+-]+)", limit)
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def margin(limit, numbers):
    """Smallest distance inside the bounds over the corners; negative where a bound is missed."""
    low, high = bounds(limit)
    if low is None and high is None:
        return None
    spans = []
    for number in numbers:
        if low is not None:
            spans.append(number - low)
        if high is not None:
            spans.append(high - number)
    return min(spans)


def source_of(config, row, bench, found):
    if bench in SOURCES:
        return SOURCES[bench]
    words = sorted(NETLIST_WORDS[config].get(netlist, netlist) for netlist in found if netlist)
    if not words:
        raise SystemExit(f"results: no netlist recorded for row {row}")
    return " and ".join(words)


def status_of(item):
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return "open"
    return item["status"]


def figure(value):
    number, unit = value
    return f"{number:.4g}"


def table(config, run, benches):
    report, items, values, sources = load(config)
    if config not in NETLISTS:
        raise SystemExit(f"results: no netlist description for {config}")
    lines = [f"Configuration ``{config}``, {run}, verdict ``SIGNOFF {report['verdict']}``, "
             f"on {NETLISTS[config]}. A dash marks a corner where the row's bench does not run. "
             "The margin is the smallest distance inside the limit over the corners, in the row's unit, "
             "and is negative where the limit is missed.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit"]
    corners = [corner for corner in CORNERS
               if any(corner in values.get(item["name"], {}) for item in items)]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - unit", "     - margin", "     - source", "     - status"]

    def entry(row, limit, status):
        unit = next(iter(values[row].values()))[1]
        room = margin(limit, [number for number, _ in values[row].values()])
        out  = [f"   * - {row}", f"     - {limit}"]
        out += [f"     - {figure(values[row][corner]) if corner in values[row] else '-'}"
                for corner in corners]
        out += [f"     - {unit}", f"     - {'-' if room is None else f'{room:.4g}'}",
                f"     - {source_of(config, row, benches.get(row, ''), sources[row])}", f"     - {status}"]
        return out

    for item in items:
        row = item["name"]
        if not values.get(row):
            continue
        lines += entry(row, limit_of(item["text"]), status_of(item))
    listed = {item["name"] for item in items}
    for row in values:
        if row not in listed:
            lines += entry(row, "stretch", "printed, gates nothing")
    goals = report["checks"].get("goals", {}).get("items", [])
    if goals:
        lines += ["", "The goals of the run are given below.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - goal", "     - result", "     - status"]
        for item in goals:
            lines += [f"   * - {item['name']}", f"     - {item['text']}", f"     - {status_of(item)}"]
    return lines


def printed(path):
    """Every "name = number" line of one bench's log."""
    if not path.is_file():
        raise SystemExit(f"results: no log at {path}")
    found = dict(re.findall(r"^(\w+) = (-?[\d.eE+-]+)\s*$", path.read_text(), re.M))
    return {name: float(value) for name, value in found.items()}


def area_table(run):
    """Cells of the drawn core, from the analog run's figures."""
    report = json.loads((ROOT / "build" / "signoff" / "core" / "report.json").read_text())
    figures = report["figures"]
    lines = ["The drawn core's cells are given below, as the analog configuration measured "
             f"them in {run}. The cells are stacked in one column.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - width", "     - area"]
    for cell in ("conveyor", "current_latch", "header", "output_latch"):
        width = figures.get(f"spec.{cell}_width")
        area  = figures.get(f"{cell}.area_um2")
        if width is None or area is None:
            raise SystemExit(f"results: the core run has no width or area of {cell}")
        lines += [f"   * - {cell}", f"     - {width:.2f} um", f"     - {area:.1f} um2"]
    widest = max(figures[f"spec.{cell}_width"] for cell in ("conveyor", "current_latch", "header", "output_latch"))
    lines += ["   * - core", f"     - {widest:.2f} um", f"     - {figures['core_area_um2']:.1f} um2"]
    return lines


def supply_table(run):
    """Average supply currents of a read at 100 MHz (tt) and in sleep (ff_hot)."""
    spec   = ROOT / "build" / "signoff" / "readpath" / "spec"
    energy = printed(spec / "energy" / "tt" / "run.log")
    sleep  = printed(spec / "sleep" / "ff_hot" / "run.log")
    period, volts = 10e-9, 1.8
    rows = [("VDD, reads at 100 MHz", "tt", energy["vdd_share_pj"] * 1e-12 / period / volts * 1e6, "uA"),
            ("VDDA, reads at 100 MHz", "tt", energy["vdda_share_pj"] * 1e-12 / period / volts * 1e6, "uA"),
            ("input pins, reads at 100 MHz", "tt", energy["pins_share_pj"] * 1e-12 / period / volts * 1e6, "uA"),
            ("VDD and VDDA in sleep, array excluded", "ff_hot", sleep["current_na"], "nA"),
            ("array in sleep, VSSA", "ff_hot", sleep["array_na"], "nA")]
    lines = ["The average supply currents are given below, from the energy bench (tt, 1.8 V, "
             "one read each 10 ns) and the sleep bench (ff_hot, 1.98 V, 85 C) of the read path, "
             f"in {run}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - supply", "     - corner", "     - current"]
    for name, corner, value, unit in rows:
        lines += [f"   * - {name}", f"     - {corner}", f"     - {value:.3g} {unit}"]
    return lines


def row_benches(config):
    """Bench of each row, from the configuration and the limits that it includes."""
    path = ROOT / "signoff" / f"{config}.toml"
    rows = {}
    while path:
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec["figure"].split(".")[0]
        include = data.get("include")
        path = ROOT / include if include else None
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True,
                        help="words that name the run, e.g. 'signoff run of 2026-12-25 in .ci/run on a clean clone'")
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
        lines += table(config, options.run, row_benches(config)) + [""]
    if "core" in options.configs:
        lines += area_table(options.run) + [""]
    if "readpath" in options.configs:
        lines += supply_table(options.run) + [""]
    (ROOT / options.out).write_text("\n".join(lines))
    print(f"results: written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
