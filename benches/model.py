# ==============================================================
# model.py   Model bench: block runs, fit, model against transistors
# ==============================================================

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath import decks, model_fit                      # noqa: E402
from readpath.measure import format_figure, measure_delay  # noqa: E402
from readpath.waves import WaveError                       # noqa: E402

LATCH  = ROOT / "benches" / "model" / "latch.sp"
WAKE   = ROOT / "benches" / "model" / "wake.sp"
DELAY  = ROOT / "benches" / "delay.sp"
CONFIG = ROOT / "signoff" / "readpath.toml"
SOURCES = [ROOT / "benches" / "rtl" / "model_tb.sv",
           ROOT / "benches" / "rtl" / "cosim_top.sv",
           ROOT / "rtl" / "sequencer.sv",
           ROOT / "model" / "readpath_model.sv"]

# Icarus delays resolve to 1 ps, so the model may differ from the law by that.
AGREEMENT_NS = 0.002


# --------------------------------------------------------------
# Condition of the delay bench
# --------------------------------------------------------------

def delay_reads():
    """The reads that the delay bench measures, from its post command."""
    with open(CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    for bench in config.get("bench", []):
        if bench.get("name") == "delay":
            match = re.search(r"--read((?:\s+\d+)+)", bench.get("post", ""))
            if match is None:
                raise decks.BenchError(f"{CONFIG}: the delay bench's post names no --read")
            return [int(number) for number in match.group(1).split()]
    raise decks.BenchError(f"{CONFIG}: no delay bench")


# --------------------------------------------------------------
# Block runs
# --------------------------------------------------------------

def latch_points(folder, vdd):
    """Delays of the latch run's test reads, with the cell, push and load currents."""
    cases, currents = model_fit.read_cases(folder / "run.log")
    points = []
    for index, (sink_bl, sink_blb) in enumerate(cases):
        path = folder / f"latch{index}.dat"
        print(f"latch case {index}: {sink_bl:g} uA at BL, {sink_blb:g} uA at BLB", file=sys.stderr)
        delay = measure_delay(str(path), vdd, 1, listing=sys.stderr)["sen_to_dout_ns"]
        points.append(model_fit.Point(sink_bl, sink_blb, delay))
    return points, currents


def write_parameters(path, params, currents, wake):
    values = [("T0_NS", params.t0_ns), ("TAU_NS", params.tau_ns),
              ("I_FULL_UA", params.i_full_ua), ("I_OS_UA", params.i_os_ua),
              ("Q_FC", params.q_fc), ("I_LOAD_UA", params.i_load_ua),
              ("I_CELL_UA", currents["cell_ua"]), ("I_PUSH_UA", currents["push_ua"]),
              ("T_RAIL_NS", wake["rail_ns"]), ("I_SLEEP_NA", wake["sleep_na"])]
    lines = ["// Written by benches/model.py from this run's block simulations"]
    lines += [f"    .{name:<10s} ({value:.6g})," for name, value in values]
    lines[-1] = lines[-1].rstrip(",")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, ioffset_ua, ileak_ua, read):
    """Compile and run the model's testbench; returns its SEN-to-DOUT delay in ns and the value read."""
    program = folder / f"model_tb_read{read}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "model_tb", "-I", str(folder),
                       "-P", f"model_tb.IOFFSET_UA={ioffset_ua!r}",
                       "-P", f"model_tb.ILEAK_UA={ileak_ua!r}",
                       "-P", f"model_tb.READ={read}",
                       "-o", str(program)] + [str(source) for source in SOURCES]
    logs = (f"iverilog_read{read}.log", f"vvp_read{read}.log")
    for command, name in ((compile_command, logs[0]), (["vvp", "-n", str(program)], logs[1])):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        (folder / name).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise decks.BenchError(f"{command[0]} exited with {result.returncode}; see {folder / name}")
    output = (folder / logs[1]).read_text()
    if re.search(r"^model_tb:", output, re.M):
        raise decks.BenchError(f"the model's testbench failed; see {folder / logs[1]}")
    found = decks.figures(output, ["model_delay_ns", "model_read"], "model testbench")
    if found["model_read"] not in (0, 1):
        raise decks.BenchError(f"the model's testbench read {found['model_read']}, neither 0 nor 1")
    return found["model_delay_ns"], int(found["model_read"])


# --------------------------------------------------------------
# Bench
# --------------------------------------------------------------

def main():
    try:
        header  = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder  = Path(os.environ["SIGNOFF_DIR"])
        vdd     = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"model: signoff's environment is incomplete ({error})")

    try:
        cells = decks.kit_cells()
        reads = delay_reads()
        applied = decks.read_params(DELAY, ["ioffset", "ileak"])
        ioffset_ua, ileak_ua = applied["ioffset"] * 1e6, applied["ileak"] * 1e6

        # The transistors' read runs on its own while the block runs go by.
        transistors = decks.start(decks.deck(DELAY, header, netlist, cells), folder / "delay", "delay")
        try:
            decks.run(decks.deck(LATCH, header, netlist, cells), folder / "latch", "latch")
            wake_log = decks.run(decks.deck(WAKE, header, netlist, cells), folder / "wake", "wake")
        except BaseException:
            transistors[0].kill()
            transistors[0].wait()
            transistors[0].log.close()
            raise
        decks.finish(*transistors, "delay")

        points, currents = latch_points(folder / "latch", vdd)
        wake = decks.figures(wake_log, ["sleep_na", "rail_ns"], "wake")

        # t0 refers to the full differential current of an unopposed read.
        full_ua = currents["cell_ua"] + currents["push_ua"]
        params = model_fit.fit(points, full_ua, currents["load_ua"])

        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        write_parameters(model_folder / "model_parameters.svh", params, currents, wake)

        # the delay bench's reads, each with ioffset + ileak drawn against it from the other bit line
        model_ns, transistor_ns = {}, {}
        for read in reads:
            model_ns[read], value = run_model(model_folder, ioffset_ua, ileak_ua, read)
            condition = model_fit.read_condition(currents["cell_ua"], currents["push_ua"],
                                                 ioffset_ua + ileak_ua, value)
            law_ns = model_fit.delay_ns(params, *condition)
            if abs(model_ns[read] - law_ns) > AGREEMENT_NS:
                raise decks.BenchError(f"the model gives {model_ns[read]:.4f} ns in read {read} "
                                       f"where its law gives {law_ns:.4f} ns")
            print(f"transistors, read {read}", file=sys.stderr)
            transistor_ns[read] = measure_delay(str(folder / "delay" / "delay.dat"), vdd, read,
                                                listing=sys.stderr)["sen_to_dout_ns"]
    except (decks.BenchError, model_fit.FitError, WaveError) as error:
        raise SystemExit(f"model: {error}")

    errors = {read: abs(model_ns[read] - transistor_ns[read]) / transistor_ns[read] * 100
              for read in reads}
    figures = {"delay_error_pct":     max(errors.values()),
               "model_delay_ns":      max(model_ns.values()),
               "transistor_delay_ns": max(transistor_ns.values())}
    for read in reads:
        figures[f"read{read}_error_pct"] = errors[read]
    figures.update({"t0_ns":         params.t0_ns,
                    "tau_ns":        params.tau_ns,
                    "i_os_ua":       params.i_os_ua,
                    "q_fc":          params.q_fc,
                    "i_load_ua":     params.i_load_ua,
                    "i_cell_ua":     currents["cell_ua"],
                    "i_push_ua":     currents["push_ua"],
                    "fit_error_pct": model_fit.worst_error_pct(params, points),
                    "rail_ns":       wake["rail_ns"],
                    "sleep_na":      wake["sleep_na"]})
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
