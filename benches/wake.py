# ==============================================================
# wake.py   Wake bench: one ngspice run for each wait
# ==============================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath import decks                                 # noqa: E402
from readpath.measure import format_figure, measure_wake  # noqa: E402
from readpath.waves import WaveError                      # noqa: E402

TEMPLATE = ROOT / "benches" / "wake.sp"
# The longest wait is the settled reference of VB for vb_step_mv.
WAITS    = (0, 1, 2, 7)


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder  = Path(os.environ["SIGNOFF_DIR"])

    # Icarus runs once a process, so every wait gets its own ngspice.
    try:
        cells = decks.kit_cells()
        files = []
        for wait in WAITS:
            bits = {f"bit{bit}": (wait >> bit) & 1 for bit in range(3)}
            text = decks.deck(TEMPLATE, header, netlist, cells, bits)
            decks.run(text, folder / f"wait{wait}", "wake", label=f"wake at wait {wait}")
            files.append(folder / f"wait{wait}" / "wake.dat")
        figures = measure_wake([str(path) for path in files], list(WAITS),
                               float(os.environ["SIGNOFF_VDD"]), listing=sys.stderr)
    except (decks.BenchError, WaveError) as error:
        raise SystemExit(f"wake: {error}")
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
