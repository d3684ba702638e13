# ==============================================================
# test_flow_figures.py   Known-answer tests of the flow's figures
# ==============================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def run(folder):
    """Run the figure script on a log folder and return (code, stdout, stderr)."""
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(folder)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def copy(case, tmp_path):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


# --------------------------------------------------------------
# Known answers
# --------------------------------------------------------------

def test_clean_run():
    assert figures.figures(CASES / "clean") == {
        "setup_slack_ns": pytest.approx(0.1234),
        "hold_slack_ns":  pytest.approx(0.0567),
        "violations":     0,
    }


def test_failing_run_keeps_signs_and_adds_both_counts():
    # Routing errors (3) and antenna nets (2) add up; antenna pins (4) are not counted.
    assert figures.figures(CASES / "failing") == {
        "setup_slack_ns": pytest.approx(-0.5654),
        "hold_slack_ns":  pytest.approx(-0.0417),
        "violations":     5,
    }


def test_script_prints_exactly_three_lines():
    code, stdout, _ = run(CASES / "failing")
    assert code == 0
    assert stdout.splitlines() == [
        "setup_slack_ns = -0.5654",
        "hold_slack_ns = -0.0417",
        "violations = 5",
    ]


# --------------------------------------------------------------
# Missing and garbled reports
# --------------------------------------------------------------

@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_report_fails(tmp_path, name):
    folder = copy("clean", tmp_path)
    (folder / name).unlink()
    with pytest.raises(figures.FlowError):
        figures.figures(folder)
    code, stdout, _ = run(folder)
    assert code != 0
    assert stdout == ""


@pytest.mark.parametrize("name, key", [
    ("6_report.json",  "finish__timing__setup__ws"),
    ("6_report.json",  "finish__timing__hold__ws"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
])
def test_missing_figure_fails(tmp_path, name, key):
    folder = copy("clean", tmp_path)
    path = folder / name
    lines = [line for line in path.read_text().splitlines() if f'"{key}"' not in line]
    path.write_text("\n".join(lines).replace(",\n}", "\n}"))
    with pytest.raises(figures.FlowError, match=key):
        figures.figures(folder)


@pytest.mark.parametrize("name, old, new", [
    ("6_report.json",  '"finish__timing__setup__ws": 0.1234', '"finish__timing__setup__ws": "0.1234"'),
    ("6_report.json",  '"finish__timing__hold__ws": 0.0567',  '"finish__timing__hold__ws": null'),
    ("6_report.json",  '"finish__timing__hold__ws": 0.0567',  '"finish__timing__hold__ws": NaN'),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2.5'),
    ("5_2_route.json", '"detailedroute__antenna__violating__nets": 0',
                       '"detailedroute__antenna__violating__nets": true'),
])
def test_garbled_figure_fails(tmp_path, name, old, new):
    folder = copy("clean", tmp_path)
    path = folder / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(figures.FlowError):
        figures.figures(folder)


@pytest.mark.parametrize("text", ["", '{"finish__timing__setup__ws": 0.12', "[0.1, 0.2]"])
def test_unreadable_report_fails(tmp_path, text):
    folder = copy("clean", tmp_path)
    (folder / "6_report.json").write_text(text)
    with pytest.raises(figures.FlowError):
        figures.figures(folder)
    code, stdout, _ = run(folder)
    assert code != 0
    assert stdout == ""


# --------------------------------------------------------------
# Flow script
# --------------------------------------------------------------

def test_flow_without_kit_fails_before_running():
    environment = dict(os.environ)
    environment.pop("FLOW_HOME", None)
    result = subprocess.run([str(ROOT / "flow" / "flow.sh")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
