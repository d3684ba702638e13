# ==============================================================
# model_plot.py   Model delay law against a latch sweep
# ==============================================================

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath import decks, model_fit          # noqa: E402
from readpath.measure import measure_delay     # noqa: E402
from readpath.waves import WaveError           # noqa: E402

CORNERS  = ("ss_cold", "tt")
VDD      = {"ss_cold": 1.62, "tt": 1.8}
CURRENTS = (3, 4, 6, 8, 12, 16)
AGAINST  = (0, 12)
LATCH    = ROOT / "benches" / "model" / "latch.sp"
COLUMNS  = ("corner", "against_ua", "input_ua", "transistor_ns", "model_ns")


# --------------------------------------------------------------
# Runs
# --------------------------------------------------------------

def model_run(corner, out):
    """The model bench at one corner; returns its run folder."""
    command = ["signoff", "sim", "signoff/readpath.toml", "model", "--corner", corner,
               "--out", str(out / corner)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    folder = out / corner / "spec" / "model" / corner
    if result.returncode != 0 or not (folder / "model" / "model_parameters.svh").is_file():
        raise SystemExit(f"model_plot: the model bench failed at {corner}; see {folder}")
    return folder


def parameters(folder):
    """The fitted latch law from the run's parameter file."""
    text = (folder / "model" / "model_parameters.svh").read_text()
    values = {name: float(value) for name, value in re.findall(r"\.(\w+)\s*\(([^)]+)\)", text)}
    try:
        return model_fit.Parameters(t0_ns=values["T0_NS"], tau_ns=values["TAU_NS"],
                                    i_full_ua=values["I_FULL_UA"], i_os_ua=values["I_OS_UA"],
                                    q_fc=values["Q_FC"], i_load_ua=values["I_LOAD_UA"])
    except KeyError as error:
        raise SystemExit(f"model_plot: {folder}: no {error} in the parameter file")


def sweep(folder, corner):
    """Reads of 0 at each current and opposing level, on the run's own netlist."""
    cases = [(current + against, against) for against in AGAINST for current in CURRENTS]
    try:
        text = decks.deck(LATCH, folder / "header.spice", folder / "cells.spice", decks.kit_cells())
    except decks.BenchError as error:
        raise SystemExit(f"model_plot: {error}")
    bl  = " ".join(f"{sink}u" for sink, _ in cases)
    blb = " ".join(f"{sink}u" for _, sink in cases)
    text, count = re.subn(r"^compose sinks_bl  values .*$", f"compose sinks_bl  values {bl}", text, flags=re.M)
    text, other = re.subn(r"^compose sinks_blb values .*$", f"compose sinks_blb values {blb}", text, flags=re.M)
    if (count, other) != (1, 1):
        raise SystemExit(f"model_plot: {LATCH} no longer lists its cases on two compose lines")

    run = folder / "sweep"
    print(f"sweep of {len(cases)} reads in {run}", flush=True)
    try:
        decks.run(text, run, "latch", label=f"sweep at {corner}", timeout=1800)
        return [(against, -(sink - against),
                 measure_delay(str(run / f"latch{index}.dat"), VDD[corner], 1)["sen_to_dout_ns"])
                for index, (sink, against) in enumerate(cases)]
    except (decks.BenchError, WaveError) as error:
        raise SystemExit(f"model_plot: {error}")


# --------------------------------------------------------------
# Plot and table
# --------------------------------------------------------------

def plot(results, date, path):
    figure, axis = plt.subplots(figsize=(7.5, 5))
    colours = {"ss_cold": "tab:blue", "tt": "tab:orange"}
    currents = np.geomspace(2.5, 18, 60)
    for corner, (params, points) in results.items():
        for against, style, marker in zip(AGAINST, ("-", "--"), ("o", "s")):
            model = [model_fit.delay_ns(params, -current, against) for current in currents]
            label = f"{corner}, {against} uA opposed"
            axis.plot(currents, model, style, color=colours[corner], label=f"model, {label}")
            chosen = [(-input_ua, delay) for level, input_ua, delay in points if level == against]
            axis.plot(*zip(*chosen), marker, color=colours[corner], fillstyle="none",
                      label=f"transistors, {label}")
    axis.set_xscale("log")
    axis.set_xticks([3, 4, 6, 8, 12, 16])
    axis.set_xticklabels(["3", "4", "6", "8", "12", "16"])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlim(2.5, 18)
    axis.set_xlabel("differential input current of a read of 0 (uA)")
    axis.set_ylabel("SEN to DOUT (ns)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper right")
    figure.suptitle("Latch delay law against the transistors, extracted core", fontsize=9)
    figure.text(0.01, 0.005, f"Generated by scripts/model_plot.py: lines from the fit of signoff sim "
                f"model, points from a sweep of its latch block deck, {date}.", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def table(results, date, path):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Written by scripts/model_plot.py on {date}: transistor delays from a sweep "
                     "of benches/model/latch.sp, model delays from the fit of signoff sim "
                     "signoff/readpath.toml model at the same corner, extracted core\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for corner, (params, points) in results.items():
            for against, input_ua, delay in points:
                writer.writerow([corner, against, f"{input_ua:g}", f"{delay:.4f}",
                                 f"{model_fit.delay_ns(params, input_ua, against):.4f}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "model_plot"),
                        help="folder for the signoff runs and the sweeps")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "plots"))
    options = parser.parse_args()
    out, doc = Path(options.out).resolve(), Path(options.doc).resolve()
    doc.mkdir(parents=True, exist_ok=True)

    date = datetime.date.today().isoformat()
    results = {}
    for corner in CORNERS:
        folder = model_run(corner, out)
        # the kit's models need signoff's own ngspice settings
        os.environ["SPICE_USERINIT_DIR"] = str(out / corner / "spice")
        results[corner] = (parameters(folder), sweep(folder, corner))

    plot(results, date, doc / "model_delay.png")
    table(results, date, doc / "model_delay.csv")
    print(f"wrote {doc / 'model_delay.png'} and {doc / 'model_delay.csv'}")


if __name__ == "__main__":
    main()
