#!/usr/bin/env python3
# ==============================================================
# noise.py   Input-referred noise estimate at the read point
# ==============================================================
"""Runs benches/noise.sp on signoff's nominal netlist at one corner.

The deck is not a signoff bench. It reuses the model header, cells and
column of the offset bench as signoff writes it, so that the corner is
the one that the rows use.
"""

import argparse
import pathlib
import re
import subprocess
import sys

from sensitivity import ROOT, fresh_work, nominal_netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--work", default="build/noise")
    args = parser.parse_args()

    work = fresh_work(args.work, args.corner)
    head, _ = nominal_netlist(args.corner, work)
    models = head[:head.index(".ends readpath")] + ".ends readpath\n"
    temp = re.search(r"^\.temp\s+(\S+)", head, re.M)
    if temp is None:
        sys.exit("noise: the offset netlist sets no temperature")

    # bench body: title and the blocks already in the netlist left out
    body = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]
    body = "\n".join(line for line in body.splitlines()
                     if not line.startswith(".include $ROOT/spice/"))
    body = body.replace("{temp_celsius}", temp.group(1))
    deck = work / "noise.sp"
    deck.write_text(models + body + "\n")

    log = work / "noise.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                                stdout=out, stderr=subprocess.STDOUT)
    figures = re.findall(r"^(\w+) = ([-\d.eE+]+)$", log.read_text(), re.M)
    names = [name for name, _ in figures]
    if result.returncode != 0 or "input_noise_na" not in names:
        sys.exit(f"noise: ngspice failed at {args.corner}, see {log}")
    # thermal noise of the conveyor's poly resistors, referred to BL
    text = log.read_text()
    resistors = [float(value) for value in
                 re.findall(r"^onoise_total_r\.\S+_thermal = ([-\d.eE+]+)", text, re.M)]
    gain = 1e3 * float(dict(figures)["gain_kohm"])
    if not resistors or min(resistors) <= 0:
        sys.exit("noise: the poly resistors report no thermal noise")
    share = (2 * sum(value ** 2 for value in resistors)) ** 0.5 / gain * 1e9

    print(f"corner {args.corner}, nominal models, estimate")
    for name, value in figures:
        print(f"{name} = {float(value):.4g}")
    print(f"resistors_noise_na = {share:.4g}")


if __name__ == "__main__":
    main()
