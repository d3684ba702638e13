# ==============================================================
# crossings.py   Shortest benches at the corner crossings
# ==============================================================

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# name, corner, --at settings, what it crosses
CROSSINGS = [
    ("ss_1v62_85c",    "ss_cold",        "temp=85",  "slow devices hot at low supply"),
    ("ss_1v98_m40c",   "ss_cold",        "vdd=1.98", "slow devices cold at high supply"),
    ("ff_1v62_85c",    "ff_hot",         "vdd=1.62", "fast devices hot at low supply"),
    ("sf_1v62_85c",    "sf_cold",        "temp=85",  "fast NMOS, slow PMOS, hot at low supply"),
    ("fs_1v62_85c",    "fs_cold",        "temp=85",  "slow NMOS, fast PMOS, hot at low supply"),
    ("ss_cold_low_rc", "ss_cold_low_rc", "",         "slow devices with low resistors and capacitors"),
    ("ff_hot_high_rc", "ff_hot_high_rc", "",         "fast devices with high resistors and capacitors"),
]

# shortest bench of each block
BENCHES = [
    ("cell",     "bitcell, column, column_select (replica ratio)"),
    ("conveyor", "conveyor (input resistance)"),
    ("conveyor_margins", "conveyor (margins to saturation)"),
    ("delay",    "current_latch, output_latch"),
    ("wake",     "header"),
    ("sleep",    "every block in sleep"),
    ("read",     "write_driver and the whole path"),
]

ROW = re.compile(r"^row (?P<row>\S+), (?P<status>[a-z ]+?)(?: on the \S+)?: (?P<rest>.*)$")


def run(crossing, bench, out):
    name, corner, at, _ = crossing
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
               "--samples", "0", "--out", str(out / name / bench)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match["row"], match["status"], match["rest"]))
    if not rows:
        rows.append(("(bench)", "error", f"signoff sim exited {result.returncode}, no row printed"))
    figures = result.stdout.splitlines()[0] if result.stdout else ""
    return name, bench, rows, figures


def table(results, date):
    lines = [".. ==============================================================",
             ".. crossings.rst   Shortest benches at the corner crossings",
             ".. ==============================================================",
             "",
             ".. Written by scripts/crossings.py (make crossings); do not edit.",
             "",
             "=========================",
             "Corner crossings, results",
             "=========================",
             "",
             f"Each block's shortest bench was run once on the schematics, on {date},",
             "at the crossings of process, supply, temperature and passives that the",
             "five sign-off corners leave out. The offset bench was not run here.",
             "Every row of the bench is listed, with its status as the sign-off",
             "command judged it at that crossing.",
             "",
             "1 Crossings",
             "===========",
             "",
             "The crossings are given below.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - crossing",
             "     - corner and setting",
             "     - what it crosses"]
    for name, corner, at, what in CROSSINGS:
        lines += [f"   * - {name}", f"     - {corner} {at}".rstrip(), f"     - {what}"]
    lines += ["", "2 Results", "=========", "",
              "The rows at each crossing are given below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - crossing", "     - bench", "     - row", "     - status", "     - figure"]
    for name, bench, rows, _ in results:
        for row, status, rest in rows:
            rest = re.sub(r" at \S+( \S+=\S+)*$", "", rest)
            lines += [f"   * - {name}", f"     - {bench}", f"     - {row}",
                      f"     - {status}", f"     - {rest}"]
    lines += ["", "3 Figures", "=========", "",
              "The figures that each bench printed are given below.", "", "::", ""]
    for name, bench, _, figures in results:
        lines.append(f"   {name:15s} {figures}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    options = parser.parse_args()

    out = ROOT / options.out
    work = [(crossing, bench) for crossing in CROSSINGS for bench, _ in BENCHES]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda item: run(item[0], item[1], out), work))

    date = datetime.date.today().isoformat()
    (ROOT / options.doc).write_text(table(results, date))
    limits  = tomllib.loads((ROOT / "signoff/readpath.limits.toml").read_text())
    stretch = {spec["name"] for spec in limits["spec"] if spec.get("stretch")}
    failed = [(name, bench, row) for name, bench, rows, _ in results
              for row, status, rest in rows
              if status in ("missed", "error", "not measured") and row not in stretch]
    for name, bench, row in failed:
        print(f"crossings: {row} of {bench} missed at {name}")
    print(f"crossings: {len(failed)} misses in {len(results)} runs, written to {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
