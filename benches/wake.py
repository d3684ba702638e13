# ==============================================================
# wake.py   Wake bench: one ngspice run for each wait
# ==============================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath.measure import format_figure, measure_wake  # noqa: E402
from readpath.waves import WaveError                      # noqa: E402

TEMPLATE = ROOT / "benches" / "wake.sp"
# The longest wait is the settled reference of VB for vb_step_mv.
WAITS    = (0, 1, 2, 7)
KIT      = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVERS  = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4")


def kit_cells(names):
    """The kit's own subcircuits of the drivers, as the kit writes them."""
    text = (Path(os.environ["PDK_ROOT"]) / KIT).read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if match is None:
            raise SystemExit(f"wake: {name} not found in the kit library")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def inline(text):
    """The project's own includes written out, with $ROOT set, as signoff does for a deck."""
    def expand(match):
        return inline((ROOT / match.group(1)).read_text())
    return re.sub(r"^\.include \$ROOT/(\S+)$", expand, text, flags=re.M).replace("$ROOT", str(ROOT))


def deck(wait, header, netlist, cells):
    """The wake deck for one wait: signoff's header and blocks, the kit's drivers, the bench."""
    body = inline(TEMPLATE.read_text())
    title, body = body.split("\n", 1)
    bits = "\n".join(f".param bit{bit} = {(wait >> bit) & 1}" for bit in range(3))
    body = re.sub(r"^\.param bit\d = 0\n", "", body, flags=re.M)
    return "\n".join([title, f".include {header}", f".include {netlist}", cells, bits, body])


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder  = Path(os.environ["SIGNOFF_DIR"])
    cells   = kit_cells(DRIVERS)

    # Icarus runs once a process, so every wait gets its own ngspice.
    files = []
    for wait in WAITS:
        run = folder / f"wait{wait}"
        run.mkdir(exist_ok=True)
        (run / "wake.sp").write_text(deck(wait, header, netlist, cells))
        with open(run / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=run, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=900)
        if result.returncode != 0:
            raise SystemExit(f"wake: ngspice exited with {result.returncode} at wait {wait}; "
                             f"see {run / 'run.log'}")
        log = (run / "run.log").read_text()
        if re.search(r"^Error|Unable to open input file|mismatched XSPICE/co-simulator", log, re.M):
            raise SystemExit(f"wake: ngspice or Icarus reported an error at wait {wait}; "
                             f"see {run / 'run.log'}")
        files.append(run / "wake.dat")

    try:
        figures = measure_wake([str(path) for path in files], list(WAITS),
                               float(os.environ["SIGNOFF_VDD"]), listing=sys.stderr)
    except WaveError as error:
        raise SystemExit(f"wake: {error}")
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
