# ==============================================================
# read_verdict.py   One-line verdict of make read's run
# ==============================================================

import argparse
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
TOOLS = ("signoff", "ngspice")

# Lines of `signoff sim`: the bench's figures at a corner, and each row's status
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<text>.*)$")
ROW     = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
FIGURE  = re.compile(r"(\w+)=([-+0-9.eE]+)(?=,|$)")

# Rows that hold the read itself; a miss there is a wrong read.
FUNCTION_ROWS = ("function_typical", "function")


@dataclass
class Row:
    name:   str
    status: str
    detail: str


def parse_log(text, bench="read"):
    """Figures of the bench's summary line and the rows, as `signoff sim` printed them."""
    figures, rows = {}, []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            rows.append(Row(row["name"], row["status"], row["detail"]))
            continue
        summary = SUMMARY.match(line)
        if summary and summary["bench"] == bench:
            figures.update({name: float(value) for name, value in FIGURE.findall(summary["text"])})
            figures.setdefault("summary", summary["text"])
    return figures, rows


def matches(pattern, name):
    """Whole-name match where only * is special."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_reasons(text, config):
    """{row pattern: reason} of the pending list's spec rows for this configuration."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check == "spec" and matches(name, config):
            found[item or "*"] = reason.strip()
    return found


def verdict(log, pending, config="readpath", missing=()):
    """(line, exit code) of the read from the log of `signoff sim` and the pending list."""
    if missing:
        return f"read verdict: no run, {' and '.join(missing)} not found on the path", 1
    figures, rows = parse_log(log)
    if not rows:
        return "read verdict: signoff printed no row, so the read has no verdict", 1

    reasons = pending_reasons(pending, config)
    problems, open_rows = [], []
    for row in rows:
        if row.status.startswith("met") or row.status.startswith("measured"):
            continue
        if row.status == "not measured":
            problems.append(f"{row.name} not measured ({row.detail})")
        elif row.name in FUNCTION_ROWS:
            problems.append(f"{row.name} missed, {row.detail}")
        else:
            reason = next((text for pattern, text in reasons.items() if matches(pattern, row.name)), None)
            if reason is None:
                problems.append(f"{row.name} missed and not pending, {row.detail}")
            else:
                open_rows.append(f"{row.name} at {row.detail}, pending: {reason}")

    if "correct_reads" in figures and "reads_seen" in figures:
        reads = f"{figures['correct_reads']:.0f} of {figures['reads_seen']:.0f} reads correct"
    else:
        reads = "no reads counted"
    words = [f"read verdict: {reads}"]
    words += [f"FAILED {problem}" for problem in problems]
    words += [f"open {entry}" for entry in open_rows] or ["no row open"]
    return "; ".join(words), int(bool(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/read_verdict.py")
    parser.add_argument("--log", required=True, help="what signoff sim printed for the read bench")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--config", default="readpath", help="configuration name in the pending keys")
    options = parser.parse_args(argv)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    log = Path(options.log)
    pending = Path(options.pending)
    text = log.read_text(errors="replace") if log.is_file() else ""
    line, code = verdict(text, pending.read_text() if pending.is_file() else "", options.config, missing)
    print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())
