# ==============================================================
# metered_top.py   Types out the top with metered block supplies
# ==============================================================

import re
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "readpath.spice"
OUTPUT = ROOT / "benches" / "readpath_metered.spice"
NAME   = "readpath_metered"

# Pins metered on every block, and the current latch's rail, which the
# header feeds; the header's own VVDD is its output and is not metered.
SUPPLIES = ("VDD", "VDDA")
RAILS    = {"xlat": ("VVDD",)}


def meter(instance, pin):
    """Name of the 0 V source and of the block's own supply node."""
    return f"vm{instance[1:]}_{pin.lower()}", f"{pin}_{instance[1:].upper()}"


def metered(text):
    """The top's subcircuit under NAME, each block's supply pins behind a 0 V source."""
    match = re.search(r"^\.subckt readpath\b.*?^\.ends readpath\s*$", text, re.M | re.S | re.I)
    if match is None:
        raise SystemExit(f"{SOURCE}: no subcircuit readpath")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"^\.subckt readpath\b", f".subckt {NAME}", lines[0], flags=re.I)
    lines[-1] = f".ends {NAME}"

    body, sources, instance = [], [], None
    for line in lines[1:-1]:
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            instance = tokens[0].lower()
            start = 1
        elif tokens and tokens[0] == "+" and instance is not None:
            start = 1
        else:
            instance = None
            body.append(line)
            continue

        pins = SUPPLIES + RAILS.get(instance, ())
        for pin in pins:
            if pin in tokens[start:]:
                source, node = meter(instance, pin)
                line = re.sub(rf"(?<=\s){pin}(?=\s|$)", node, line)
                entry = f"{source:<12s} {pin:<5s} {node:<10s} 0"
                if entry not in sources:
                    sources.append(entry)
        body.append(line)

    if not sources:
        raise SystemExit(f"{SOURCE}: no block supply pin found to meter")
    header = [
        "* ==============================================================",
        f"* {OUTPUT.name}   Top with a 0 V meter in each block's supply",
        "* ==============================================================",
        "* Typed out by scripts/metered_top.py from spice/readpath.spice;",
        "* edit those, not this file.",
        "",
        lines[0],
    ]
    return "\n".join(header + body + ["", "* supply meters"] + sources + [lines[-1]]) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(metered(SOURCE.read_text()))
