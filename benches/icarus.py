# ==============================================================
# icarus.py   Icarus benches of the sequencer
# ==============================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench: top module, figure that must close its output, sources
BENCHES = {
    "logic": ("logic_tb", "failures",
              ["benches/rtl/logic_tb.sv", "rtl/sequencer.sv", "model/readpath_model.sv"]),
    "reset": ("reset_tb", "unknown_outputs",
              ["benches/rtl/reset_tb.sv", "rtl/sequencer.sv"]),
}

FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.M)
TIMEOUT = 300


def run(name, command, folder, log):
    """One tool run, its output kept in the log; any error ends the bench."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"{name}: {command[0]} did not run: {error}")
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise SystemExit(f"{name}: {command[0]} exited with {result.returncode}; "
                         f"see {folder / (name + '.log')}")
    # Icarus reports unsupported constructs as 'sorry' and may still exit 0.
    if re.search(r"\berror\b|\bsorry\b", result.stderr, re.I):
        raise SystemExit(f"{name}: {command[0]} reported an error; "
                         f"see {folder / (name + '.log')}")
    return result.stdout


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: icarus.py {'|'.join(BENCHES)}")
    name = sys.argv[1]
    top, figure, sources = BENCHES[name]
    folder = Path(os.environ["SIGNOFF_DIR"])
    image  = folder / f"{top}.vvp"

    for source in sources:
        if not (ROOT / source).is_file():
            raise SystemExit(f"{name}: missing {source}")

    with open(folder / f"{name}.log", "w") as log:
        run(name, ["iverilog", "-g2012", "-s", top, "-o", str(image)]
            + [str(ROOT / source) for source in sources], folder, log)
        output = run(name, ["vvp", "-n", str(image)], folder, log)

    figures = FIGURE.findall(output)
    if not figures or figures[-1][0] != figure:
        raise SystemExit(f"{name}: no '{figure} = N' line closes the simulation's output")
    if not figures[-1][1].isdigit():
        raise SystemExit(f"{name}: {figure} is not a count: {figures[-1][1]}")

    for line in output.splitlines():
        if "$finish called" not in line:
            print(line)


if __name__ == "__main__":
    main()
