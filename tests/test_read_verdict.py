# ==============================================================
# test_read_verdict.py   Verdict line of make read
# ==============================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from read_verdict import main, verdict  # noqa: E402


def log(correct=32, rows=None):
    """What `signoff sim` prints for the read bench at tt."""
    rows = rows or {"function_typical": "met", "function": "met", "bitline_difference": "missed"}
    lines = [f"read tt: correct_reads={correct}, reads_seen=32, bl_diff_mv=119.17"]
    details = {"function_typical": f"{correct} reads (at least 32) at tt",
               "function":         f"{correct} reads (at least 32) at tt",
               "bitline_difference": "119.168 mV (at most 50) at tt"}
    for name, status in rows.items():
        word = "not measured" if status == "none" else f"{status} on the schematic"
        lines.append(f"row {name}, {word}: {details[name]}")
    lines.append("Not a sign-off. Schematic of column_select; runs in build/read/spec")
    return "\n".join(lines) + "\n"


PENDING = ("readpath:spec:delay               1.920 ns at ss_cold against 1.5\n"
           "readpath:spec:bitline_difference  187 mV at ss_cold against 50, conveyor input resistance\n"
           "core:spec:latch_resolve           0.934 ns at ss_cold\n")


def test_pending_miss_is_open_with_its_reason():
    line, code = verdict(log(), PENDING)
    assert code == 0
    assert line.startswith("read verdict: 32 of 32 reads correct")
    assert "open bitline_difference at 119.168 mV" in line
    assert "187 mV at ss_cold against 50, conveyor input resistance" in line
    assert "delay" not in line and "latch_resolve" not in line


def test_all_met_has_no_open_row():
    rows = {"function_typical": "met", "function": "met", "bitline_difference": "met"}
    line, code = verdict(log(rows=rows), PENDING)
    assert code == 0
    assert line.endswith("no row open")


def test_wrong_read_fails_even_with_the_rest_pending():
    rows = {"function_typical": "missed", "function": "missed", "bitline_difference": "missed"}
    line, code = verdict(log(correct=31, rows=rows), PENDING + "readpath:spec:function*  listed by mistake\n")
    assert code == 1
    assert "31 of 32 reads correct" in line
    assert "FAILED function_typical missed" in line


def test_miss_that_is_not_pending_fails():
    line, code = verdict(log(), PENDING.replace("readpath:spec:bitline_difference", "core:spec:bitline_difference"))
    assert code == 1
    assert "FAILED bitline_difference missed and not pending" in line


def test_pending_key_with_a_wildcard_covers_the_row():
    line, code = verdict(log(), "readpath:spec:bitline_*  still settling at SEN\n")
    assert code == 0
    assert "pending: still settling at SEN" in line


def test_run_without_rows_or_tools_fails():
    assert verdict("", PENDING)[1] == 1
    assert verdict("signoff: not found\n", PENDING)[1] == 1
    line, code = verdict(log(), PENDING, missing=["ngspice"])
    assert code == 1 and "ngspice not found" in line


def test_row_not_measured_fails():
    rows = {"function_typical": "none", "function": "none", "bitline_difference": "none"}
    line, code = verdict(log(rows=rows), PENDING)
    assert code == 1
    assert "not measured" in line


def test_missing_log_file_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    assert main(["--log", str(tmp_path / "absent.log"), "--pending", str(pending)]) == 1
    assert capsys.readouterr().out.startswith("read verdict:")
