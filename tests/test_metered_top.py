# ==============================================================
# test_metered_top.py   Metered copy of the top netlist
# ==============================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import metered_top  # noqa: E402

TOP = """* a top of two blocks and a wire load
.subckt readpath A B VDDA VDD VSS
xcol  A B
+     VDDA VSS column
xlat  A B VVDD VDD VSS current_latch
xhdr  VVDD VDD VSS header
xwa   A VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends readpath
"""


def test_each_block_supply_gets_its_own_meter():
    text = metered_top.metered(TOP)
    lines = text.splitlines()
    assert ".subckt readpath_metered A B VDDA VDD VSS" in lines
    assert "+     VDDA_COL VSS column" in lines
    assert "xlat  A B VVDD_LAT VDD_LAT VSS current_latch" in lines
    assert "xhdr  VVDD VDD_HDR VSS header" in lines
    assert "xwa   A VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in lines
    meters = [line.split() for line in lines if line.startswith("vm")]
    assert meters == [["vmcol_vdda", "VDDA", "VDDA_COL", "0"], ["vmlat_vdd", "VDD", "VDD_LAT", "0"],
                      ["vmlat_vvdd", "VVDD", "VVDD_LAT", "0"], ["vmhdr_vdd", "VDD", "VDD_HDR", "0"]]
    assert lines[-1] == ".ends readpath_metered"


def test_top_without_the_subcircuit_fails():
    with pytest.raises(SystemExit):
        metered_top.metered(TOP.replace("readpath", "other"))


def test_committed_copy_is_up_to_date():
    source = (ROOT / "spice" / "readpath.spice").read_text()
    assert (ROOT / "benches" / "readpath_metered.spice").read_text() == metered_top.metered(source)
