#!/usr/bin/env python3
# ==============================================================
# sensitivity.py   Offset share of each matched pair
# ==============================================================
"""Offset share of each matched pair, one gate at a time.

The netlist is the offset bench's own, as signoff writes it, with the
kit's mismatch switch turned off. Both directions of each step are
searched, so the bench's own nominal offset cancels.
"""

import argparse
import concurrent.futures
import csv
import datetime
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# --------------------------------------------------------------
# Kit mismatch, models_global of sky130A
# --------------------------------------------------------------

VTH_MISMATCH = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
    "pfet_01v8_lvt": 1.089e-2,
}
RES_BODY_MISMATCH = 2.060e-2
RES_HEAD_MISMATCH = 6.300e-2

# --------------------------------------------------------------
# Pairs
# --------------------------------------------------------------

# name, block instance, devices of one side; sizes come from spice/
TRANSISTOR_PAIRS = [
    ("n1_n2",      "xcv",  ["xn1"]),
    ("mirror",     "xlat", ["xma"]),
    ("loads",      "xsel", ["xla1", "xla2", "xla3"]),
    ("separation", "xlat", ["xsa"]),
    ("latch_nmos", "xlat", ["xna"]),
    ("latch_pmos", "xlat", ["xpa"]),
    ("p1_p2",      "xcv",  ["xp1"]),
    ("pass",       "xsel", ["xpa"]),
]

# name, block instance, resistor of one side
RESISTOR_PAIRS = [
    ("n1_n2_resistors",  "xcv",  "xrn1"),
    ("mirror_resistors", "xlat", "xrma"),
    ("p1_p2_resistors",  "xcv",  "xrp1"),
]

VOLTAGE_STEP  = 5e-3
RELATIVE_STEP = 0.02
SEARCH_STEPS  = 12
SEARCH_RANGE  = 30e-6


def read_sizes():
    """Sizes of the listed devices as drawn in the project's netlists."""
    sizes = {}
    for path in (ROOT / "spice").glob("*.spice"):
        block = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                block = words[1]
                continue
            if block is None or not words[0].lower().startswith("x"):
                continue
            params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            sizes[(block, words[0].lower())] = (model, params)
    return sizes


BLOCKS = {"xcv": "conveyor", "xlat": "current_latch", "xsel": "column_select"}


def fet_path(block, device, model):
    return f"@m.xdut.{block}.{device}.msky130_fd_pr__{model}"


def res_paths(block, device):
    return (f"@r.xdut.{block}.{device}.x0.rhead", f"@r.xdut.{block}.{device}.x0.rbody")


# --------------------------------------------------------------
# Decks
# --------------------------------------------------------------

SEARCH = """
let lo = -{range}
let hi = {range}
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
  alter iinj dc = mid
  tran 20p 18n
  meas tran vsupply find v(vdd) at=1n
  meas tran dtest find v(dout) at=17.4n
  let below = dtest lt vsupply / 2
  set reads_zero = $&below
  setplot const
  if $reads_zero
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let {name} = (lo + hi) / 2 * 1e6
echo "{name} = ${name}"
"""


def search(name):
    text = SEARCH.format(range=f"{SEARCH_RANGE:g}", steps=SEARCH_STEPS, name=name)
    return text.replace(f"${name}", f"$&{name}")


def control(perturbations, echoes=()):
    """Control block: a search for each signed step of one side."""
    lines = [".control", "set num_threads=1", "save v(dout) v(vdd)", "setplot const"]
    for index, (target, _) in enumerate(perturbations):
        lines.append(f"let base{index} = {target}")
    for name, target in echoes:
        lines.append(f"let {name} = {target}")
        lines.append(f'echo "offset_{name} = $&{name}"')
    for sign, tag in ((1, "up"), (-1, "down")):
        for index, (target, step) in enumerate(perturbations):
            lines.append(f"alter {target} = base{index} + {sign} * ({step})")
        lines.append(search(f"offset_{tag}"))
        for index, (target, _) in enumerate(perturbations):
            lines.append(f"alter {target} = base{index}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def base_control():
    lines = [".control", "set num_threads=1", "save v(dout) v(vdd)", "setplot const"]
    lines.append(search("offset_nominal"))
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    figures = dict(re.findall(r"^(offset_\w+) = ([-\d.eE+]+)", text, re.M))
    if result.returncode != 0 or not figures:
        sys.exit(f"sensitivity: ngspice failed on {deck}, see {log}")
    return {key: float(value) for key, value in figures.items()}


# --------------------------------------------------------------
# Netlist
# --------------------------------------------------------------

def fresh_work(folder, corner):
    """An emptied run folder for one corner under the project root."""
    work = ROOT / folder / corner
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


def nominal_netlist(corner, work):
    """The offset bench as signoff writes it at the corner, mismatch off.

    Returns the deck before and after its control block, and copies the
    cells beside it. The bench's rows are judged too and may fail, so only
    the netlist is checked.
    """
    netlist = work / "netlist"
    subprocess.run(["signoff", "sim", "signoff/readpath.toml", "offset", "--corner", corner,
                    "--schematic", "--samples", "2", "-j", "2", "--out", str(netlist)],
                   cwd=ROOT, stdout=subprocess.DEVNULL)
    sample = netlist / "spec" / "offset" / f"{corner}_sample_1"
    if not (sample / "run.sp").exists():
        sys.exit(f"signoff wrote no offset netlist in {netlist}")
    text = (sample / "run.sp").read_text()
    if ".param MC_MM_SWITCH=1" not in text or ".control" not in text:
        sys.exit("the offset netlist has no mismatch switch or control block")
    text = text.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    head, rest = text.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    shutil.copy(sample / "cells.spice", work / "cells.spice")
    return head, tail


# --------------------------------------------------------------
# Main
# --------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--work", default="build/sensitivity")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    work = fresh_work(args.work, args.corner)
    head, tail = nominal_netlist(args.corner, work)

    sizes = read_sizes()
    decks = {"nominal": base_control()}
    sigmas = {}
    for name, block, devices in TRANSISTOR_PAIRS:
        drawn = sizes.get((BLOCKS[block], devices[0]))
        if drawn is None:
            sys.exit(f"sensitivity: no {devices[0]} in {BLOCKS[block]}")
        model = drawn[0].replace("sky130_fd_pr__", "")
        width, length = float(drawn[1]["w"]), float(drawn[1]["l"])
        targets = [(fet_path(block, device, model) + "[delvto]", f"{VOLTAGE_STEP:g}")
                   for device in devices]
        decks[name] = control(targets)
        unit = VTH_MISMATCH[model] / math.sqrt(width * length)
        sigmas[name] = (math.sqrt(2) * unit / math.sqrt(len(devices)), "V",
                        f"{len(devices)} x {width:g}/{length:g}")
    for name, block, device in RESISTOR_PAIRS:
        drawn = sizes.get((BLOCKS[block], device))
        if drawn is None:
            sys.exit(f"sensitivity: no {device} in {BLOCKS[block]}")
        width = float(drawn[0].rsplit("_", 1)[1].replace("p", "."))
        length = float(drawn[1]["l"])
        head_path, body_path = res_paths(block, device)
        targets = [(body_path + "[resistance]", f"base0 * {RELATIVE_STEP:g}")]
        echoes = [("body", body_path + "[resistance]"), ("head", head_path + "[resistance]")]
        decks[name] = control(targets, echoes)
        sigmas[name] = ((width, length), "ohm", "")

    for name, body in decks.items():
        (work / f"{name}.sp").write_text(head + body + tail)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(decks, pool.map(run, [work / f"{name}.sp" for name in decks])))

    nominal = results.pop("nominal")["offset_nominal"]
    rows = []
    for name, figures in results.items():
        sigma, unit, size = sigmas[name]
        if unit == "V":
            slope = (figures["offset_up"] - figures["offset_down"]) / (2 * VOLTAGE_STEP * 1e3)
            share = abs(slope) * sigma * 1e3
            rows.append((name, size, slope, sigma * 1e3, share))
            continue

        # resistor pair: body step, then the kit's sigma of body and head
        width, length = sigma
        body, head = figures["offset_body"], figures["offset_head"]
        slope = (figures["offset_up"] - figures["offset_down"]) / (2 * RELATIVE_STEP * body)
        body_sigma = body * RES_BODY_MISMATCH / math.sqrt(width * length)
        head_sigma = head * RES_HEAD_MISMATCH / math.sqrt(width)
        pair_sigma = math.sqrt(2) * math.hypot(body_sigma, head_sigma)
        share = abs(slope) * pair_sigma
        rows.append((name, f"{body + head:.0f} ohm {width:g}/{length:g}", slope * 1e3,
                     pair_sigma, share))
    total = math.sqrt(sum(row[4] ** 2 for row in rows))

    with open(work / "shares.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["pair", "size", "slope", "sigma", "share_ua"])
        for row in rows:
            writer.writerow([row[0], row[1], f"{row[2]:.4f}", f"{row[3]:.3f}", f"{row[4]:.3f}"])

    print(f"corner {args.corner}, nominal models, {datetime.date.today()}")
    print(f"nominal offset = {nominal:.3f} uA")
    print("sensitivity in uA/mV for a threshold, uA/kohm for a resistor;")
    print("sigma in mV for a threshold difference, ohm for a resistance difference")
    print(f"{'pair':18s} {'size':20s} {'slope':>8s} {'sigma':>8s} {'share uA':>9s}")
    for name, size, slope, sigma, share in rows:
        print(f"{name:18s} {size:20s} {slope:8.3f} {sigma:8.3f} {share:9.3f}")
    print(f"{'total':18s} {'':20s} {'':8s} {'':8s} {total:9.3f}")


if __name__ == "__main__":
    main()
