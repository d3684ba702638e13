# ==============================================================
# decks.py   Decks and ngspice runs of the command benches
# ==============================================================

import math
import os
import re
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
KIT     = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVERS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4")
ERRORS  = re.compile(r"^Error|Unable to open input file|mismatched XSPICE/co-simulator", re.M)
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A deck that cannot be built, a simulation that fails, or a figure it did not print."""


# --------------------------------------------------------------
# Deck assembly
# --------------------------------------------------------------

def kit_cells(names=DRIVERS):
    """The kit's own subcircuits, as the kit writes them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cells cannot be read")
    library = Path(root) / KIT
    if not library.is_file():
        raise BenchError(f"{library}: no such file")
    text = library.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if match is None:
            raise BenchError(f"{name} not found in the kit library")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def inline(text):
    """The project's own includes written out, with $ROOT set, as signoff does for a deck."""
    def expand(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise BenchError(f"{path}: included file not found")
        return inline(path.read_text())
    return re.sub(r"^\.include \$ROOT/(\S+)$", expand, text, flags=re.M).replace("$ROOT", str(ROOT))


def read_params(template, names):
    """Values of `.param NAME = VALUE` lines of a deck, as numbers."""
    text = Path(template).read_text()
    values = {}
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if match is None:
            raise BenchError(f"{template}: no .param {name}")
        values[name] = spice_number(match.group(1))
    return values


def spice_number(text):
    """A SPICE number with its scale suffix (12.7u, 0.1n, 3meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip(), re.I)
    if match is None:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * scale.get(suffix, 1.0)


def deck(template, header, netlist, cells="", params=None):
    """A bench deck: its title, signoff's header and blocks, extra cells, parameters, the bench.

    Each parameter given replaces the template's own `.param NAME = ...` line.
    """
    body = inline(Path(template).read_text())
    title, body = body.split("\n", 1)
    params = params or {}
    for name in params:
        body, count = re.subn(rf"^\.param\s+{name}\s*=.*\n", "", body, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"{template}: {count} lines set .param {name}, one expected")
    lines = "\n".join(f".param {name} = {value}" for name, value in params.items())
    return "\n".join([title, f".include {header}", f".include {netlist}", cells, lines, body])


# --------------------------------------------------------------
# Runs
# --------------------------------------------------------------

def start(text, folder, name):
    """Write the deck into its own folder and start ngspice there; returns (process, log path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    process.log = log
    return process, folder / "run.log"


def finish(process, log_path, label, timeout=900):
    """Wait for a run and check its exit code and log; returns the log's text."""
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{label}: ngspice took more than {timeout} s; see {log_path}") from None
    finally:
        process.log.close()
    text = Path(log_path).read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{label}: ngspice exited with {code}; see {log_path}")
    found = ERRORS.search(text)
    if found:
        raise BenchError(f"{label}: ngspice reported '{found.group(0).strip()}'; see {log_path}")
    return text


def run(text, folder, name, label=None, timeout=900):
    """Run one deck to its end; returns the log's text."""
    process, log_path = start(text, folder, name)
    return finish(process, log_path, label or name, timeout)


def figures(log, names, label):
    """The figures `names` from the `name = number` lines of a log; each must be there once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{label}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{label}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{label}: {line.strip()!r} is not a finite number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{label}: no {', '.join(missing)} in the log")
    return found
