# ==============================================================
# column.py   Types out the sixteen-cell column netlist
# ==============================================================

from pathlib import Path

WORDS = 16


def netlist():
    lines = [
        "* ==============================================================",
        "* column.spice   Sixteen-cell column, cells repeated",
        "* ==============================================================",
        "* Typed out by scripts/column.py; edit the script, not this file.",
        "",
        ".subckt column " + " ".join(f"WL{i}" for i in range(WORDS)) + " BL BLB VDDA VSS",
    ]
    for i in range(WORDS):
        lines.append(f"xc{i:<2d} WL{i:<2d} BL BLB VDDA VSS bitcell")
    lines.append(".ends column")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("spice", "column.spice").write_text(netlist())
