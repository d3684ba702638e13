# ==============================================================
# test_wrapper.py   Icarus run of the cosim wrapper testbench
# ==============================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SOURCES = [
    ROOT / "tests" / "rtl" / "wrapper_check.sv",
    ROOT / "benches" / "rtl" / "cosim_top.sv",
    ROOT / "rtl" / "sequencer.sv",
]


def run_tool(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"{command[0]} exited with {result.returncode}\n{log}"
    return log


def test_wrapper_check(tmp_path):
    # A missing simulator fails the test rather than skipping it.
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog, "iverilog not found on PATH"
    assert vvp, "vvp not found on PATH"
    for source in SOURCES:
        assert source.is_file(), f"missing {source}"

    image = tmp_path / "wrapper_check.vvp"
    run_tool([iverilog, "-g2012", "-s", "wrapper_check", "-o", str(image)]
             + [str(source) for source in SOURCES], tmp_path)
    log = run_tool([vvp, "-n", str(image)], tmp_path)

    counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    assert len(counts) == 1, f"no single failure count in the log\n{log}"
    assert int(counts[0]) == 0, log
    assert log.count("run   mode") == 5, f"not every run finished\n{log}"
