# ==============================================================
# test_measure.py   Known-answer tests of the waveform measurements
# ==============================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from readpath import measure, waves  # noqa: E402

VDD  = 1.8
NS   = 1e-9
EDGE = 0.05 * NS


# --------------------------------------------------------------
# Waveform builders
# --------------------------------------------------------------

def pwl(points, time):
    """Piecewise-linear signal from (ns, V) points, held flat past both ends."""
    at, value = zip(*sorted(points, key=lambda point: point[0]))
    return np.interp(time, np.array(at) * NS, value)


def write(path, names, signals, stop):
    """Write a wrdata-style file sampled every 10 ps and at every breakpoint."""
    # Times are whole picoseconds, so that no two rows round to the same printed time.
    breakpoints = [round(at * 1000) for name in names[1:] for at, _ in signals[name]]
    picoseconds = np.union1d(np.arange(0, round(stop * 1000) + 1, 10), breakpoints)
    time = picoseconds[picoseconds <= stop * 1000] * 1e-12
    columns = [time] + [pwl(signals[name], time) for name in names[1:]]
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:15s}" for name in names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def step(start, stop, at):
    """One 50 ps edge from `start` to `stop`, crossing its midpoint at `at` ns."""
    return [(at - 0.025, start), (at + 0.025, stop)]


def read_bench(reads, period=10.0, outside=0.2, gaps=None):
    """Signals of a series of reads, SEN rising at 5 ns into each period.

    Each read is a dict with expected (0 or 1), dout (extra (ns, V) points
    relative to the period start, after which DOUT holds) and diff (peak
    BL - BLB in V between SEN rising and CL falling at 6 ns).
    """
    sen, cl, exp, dout, bl, blb = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, 1.2)], [(0, 1.2)]
    for number, read in enumerate(reads):
        base = number * period + sum((gaps or {}).get(index, 0.0) for index in range(number + 1))
        sen  += step(0, VDD, base + 5) + step(VDD, 0, base + 8)
        cl   += step(0, VDD, base + 2) + step(VDD, 0, base + 6)
        exp  += step(exp[-1][1], VDD * read["expected"], base + 1)
        dout += [(base + offset, value) for offset, value in read.get("dout", [])]

        # Larger differences before SEN rises and after CL falls must be ignored.
        diff = read.get("diff", 0.03)
        bl  += [(base + 3.2, 1.2), (base + 3.5, 1.2 - outside), (base + 3.8, 1.2)]
        blb += [(base + 5.2, 1.2), (base + 5.5, 1.2 - diff), (base + 5.8, 1.2),
                (base + 6.6, 1.2), (base + 7.0, 1.2 - outside), (base + 7.4, 1.2)]
    return {"sen": sen, "cl": cl, "exp": exp, "dout": dout, "bl": bl, "blb": blb}


def settle(value, start=0.0, at=1.2):
    """DOUT points of a read moving from `start` to `value`, crossing VDD/2 `at` ns after SEN."""
    return [(4.9, start), (5 + at - 0.2, start), (5 + at + 0.2, value)]


def run(*arguments, env=None, cwd=ROOT):
    """Run the command line and return (code, stdout, stderr)."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_VDD", None)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    result = subprocess.run([sys.executable, "-m", "readpath.measure", *map(str, arguments)],
                            cwd=cwd, env=environment, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    """Parse `name = number` lines, failing on any other line."""
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected output line {line!r}"
        found[name] = float(value)
    return found


def read_file(folder, reads, name="read.txt", gaps=None):
    stop = len(reads) * 10.0 + sum((gaps or {}).values())
    return write(folder / name, measure.READ_COLUMNS, read_bench(reads, gaps=gaps), stop)


def delay_file(folder, reads, name="delay.txt"):
    stop = len(reads) * 10.0
    return write(folder / name, measure.DELAY_COLUMNS, read_bench(reads), stop)


# --------------------------------------------------------------
# Crossings
# --------------------------------------------------------------

def test_crossings_interpolate_both_edges():
    time   = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.4, 1.6, 1.8, 0.0])
    assert waves.crossings(time, values, 0.9, "rise") == pytest.approx([1 + 0.5 / 1.2])
    assert waves.crossings(time, values, 0.9, "fall") == pytest.approx([3.5])
    assert len(waves.crossings(time, values, 0.9, "any")) == 2
    assert waves.first_crossing(time, values, 0.9, "rise", after=2.0) is None


def test_span_interpolates_both_ends():
    time   = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 0.0])
    assert list(waves.span(time, values, 0.5, 1.5)) == pytest.approx([0.5, 1.0, 0.5])


def test_largest_and_smallest_passing_in_both_orders():
    assert measure.largest([0.038, 0.058]) == measure.largest([0.058, 0.038]) == 0.058
    assert measure.smallest_passing([2, 4], [False, True]) == 4
    assert measure.smallest_passing([4, 2], [True, False]) == 4
    assert measure.smallest_passing([3, 5], [True, True]) == 3
    assert measure.smallest_passing([5, 3], [True, True]) == 3
    assert measure.smallest_passing([1, 2], [False, False]) is None


# --------------------------------------------------------------
# Delay
# --------------------------------------------------------------

@pytest.mark.parametrize("expected", [1, 0])
def test_known_delay(tmp_path, expected):
    start, value = (0.0, VDD) if expected else (VDD, 0.0)
    reads = [{"expected": 1 - expected, "dout": [(0, start)]},
             {"expected": expected, "dout": settle(value, start, at=1.2)}]
    path = delay_file(tmp_path, reads)

    # Read 1 has SEN rising at 15 ns and DOUT crossing at 16.2 ns.
    code, stdout, stderr = run("delay", path, "--read", 1, "--vdd", VDD)
    assert code == 0, stderr
    delay = figures(stdout)["sen_to_dout_ns"]
    assert abs(delay - 1.2) < 1e-3
    assert set(figures(stdout)) == {"sen_to_dout_ns", "read1_ns"}


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_delay_is_the_slowest_read_in_both_orders(tmp_path, first, second):
    reads = [{"expected": 0, "dout": [(0, 0.0)]},
             {"expected": 1, "dout": settle(VDD, 0.0, at=first)},
             {"expected": 0, "dout": settle(0.0, VDD, at=second)}]
    path = delay_file(tmp_path, reads)

    code, stdout, stderr = run("delay", path, "--read", 1, 2, "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert abs(result["read1_ns"] - first) < 1e-3
    assert abs(result["read2_ns"] - second) < 1e-3
    assert abs(result["sen_to_dout_ns"] - max(first, second)) < 1e-3


def test_delay_fails_when_one_of_its_reads_is_wrong(tmp_path):
    reads = [{"expected": 0, "dout": [(0, 0.0)]},
             {"expected": 1, "dout": settle(VDD, 0.0, at=1.2)},
             {"expected": 0, "dout": [(0, VDD)]}]
    path = delay_file(tmp_path, reads)
    code, stdout, stderr = run("delay", path, "--read", 1, 2, "--vdd", VDD)
    assert code != 0
    assert stdout == ""


def test_delay_function_against_sen_at_10ns(tmp_path):
    names = measure.DELAY_COLUMNS
    signals = {"sen":  step(0, VDD, 10) + step(VDD, 0, 14),
               "cl":   step(0, VDD, 2) + step(VDD, 0, 11),
               "exp":  [(0, VDD)],
               "dout": [(0, 0), (11.0, 0), (11.4, VDD)]}
    path = write(tmp_path / "delay.txt", names, signals, 20)

    # SEN crosses VDD/2 at 10 ns and DOUT at 11.2 ns.
    figure = measure.measure_delay(path, VDD, 0)["sen_to_dout_ns"]
    assert abs(figure - 1.2) < 1e-3


def test_delay_takes_last_crossing_after_glitch(tmp_path):
    dout = [(4.9, 0), (5.4, 0), (5.8, VDD), (5.8, VDD), (6.1, VDD), (6.5, 0), (6.8, 0), (7.2, VDD)]
    path = delay_file(tmp_path, [{"expected": 1, "dout": dout}])

    # Crossings at 5.6, 6.3 and 7.0 ns against SEN at 5 ns.
    code, stdout, stderr = run("delay", path, "--read", 0, "--vdd", VDD)
    assert code == 0, stderr
    assert abs(figures(stdout)["sen_to_dout_ns"] - 2.0) < 1e-3


def test_delay_of_unchanged_data_fails(tmp_path):
    path = delay_file(tmp_path, [{"expected": 1, "dout": [(0, VDD)]}])
    code, stdout, stderr = run("delay", path, "--read", 0, "--vdd", VDD)
    assert code != 0
    assert stdout == ""
    assert "never crosses" in stderr


def test_delay_of_wrong_read_fails_with_reason(tmp_path):
    path = delay_file(tmp_path, [{"expected": 1, "dout": settle(VDD, 0.0, at=3.5)}])
    code, stdout, stderr = run("delay", path, "--read", 0, "--vdd", VDD)
    assert code != 0
    assert stdout == ""
    assert "wrong" in stderr and "SEN fall" in stderr


@pytest.mark.parametrize("base, loaded", [(1.0, 1.2), (1.2, 1.0)])
def test_change_is_relative_to_the_base_in_both_orders(tmp_path, base, loaded):
    reads = lambda at: [{"expected": 0, "dout": [(0, 0.0)]},
                        {"expected": 1, "dout": settle(VDD, 0.0, at=at)}]
    base_path   = delay_file(tmp_path, reads(base), name="base.txt")
    loaded_path = delay_file(tmp_path, reads(loaded), name="loaded.txt")

    code, stdout, stderr = run("change", base_path, loaded_path, "--read", 1, "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert abs(result["base_ns"] - base) < 1e-3
    assert abs(result["loaded_ns"] - loaded) < 1e-3
    assert abs(result["change_pct"] - abs(loaded - base) / base * 100) < 0.01


def test_change_with_a_missing_file_fails(tmp_path):
    reads = [{"expected": 0, "dout": [(0, 0.0)]}, {"expected": 1, "dout": settle(VDD, 0.0)}]
    base_path = delay_file(tmp_path, reads, name="base.txt")
    code, stdout, stderr = run("change", base_path, tmp_path / "none.txt", "--read", 1, "--vdd", VDD)
    assert code != 0
    assert stdout == ""


def test_delay_of_missing_read_fails(tmp_path):
    path = delay_file(tmp_path, [{"expected": 1, "dout": settle(VDD)}])
    code, stdout, stderr = run("delay", path, "--read", 1, "--vdd", VDD)
    assert code != 0
    assert "read 1 asked" in stderr


# --------------------------------------------------------------
# Delay stages
# --------------------------------------------------------------

# Stage ends after SEN, in ns: SENI, latch node, output, D or DB, DOUT
STAGE_ENDS = (0.2, 1.0, 1.2, 1.3, 1.6)


def stage_signals(expected, ends=STAGE_ENDS, falling="ab", first="d"):
    """Stage nodes of two reads: a 1 - expected at 0 ns, then `expected` with SEN at 15 ns.

    In the second read `falling` drops from VDD through VDD/2 at its
    stage end, its own output rises, and `first` of D and DB crosses
    before the other. The other latch node dips 0.3 V and recovers.
    """
    base = 10.0
    seni, latch, output, moved, dout = (base + 5 + end for end in ends)
    other = {"a": "ab", "ab": "a"}[falling]
    start, value = (0.0, VDD) if expected else (VDD, 0.0)
    late = {"d": "db", "db": "d"}[first]
    d_start = {"d": start, "db": VDD - start}

    signals = {"sen":  step(0, VDD, 5) + step(VDD, 0, 8) + step(0, VDD, base + 5) + step(VDD, 0, base + 8),
               "seni": step(0, VDD, 5.2) + step(VDD, 0, 8.2) + step(0, VDD, seni) + step(VDD, 0, base + 8.2),
               falling: [(0, VDD), (latch - 0.2, VDD), (latch + 0.2, 0), (base + 8.2, 0), (base + 8.4, VDD)],
               other: [(0, VDD), (latch - 0.2, VDD), (latch, VDD - 0.3), (latch + 0.4, VDD)],
               measure.OUTPUT_OF[falling]: [(0, 0)] + step(0, VDD, output) + step(VDD, 0, base + 8.3),
               measure.OUTPUT_OF[other]: [(0, 0)],
               first: [(0, d_start[first])] + step(d_start[first], VDD - d_start[first], moved),
               late: [(0, d_start[late])] + step(d_start[late], VDD - d_start[late], moved + 0.05),
               "dout": [(0, start)] + step(start, value, dout)}
    return signals


def stage_files(folder, expected, **options):
    """Delay file and stage file of the same two reads."""
    delay = delay_file(folder, [{"expected": 1 - expected, "dout": [(0, VDD * (1 - expected))]},
                                {"expected": expected,
                                 "dout": settle(VDD * expected, VDD * (1 - expected),
                                                at=options.get("ends", STAGE_ENDS)[-1])}])
    stages = write(folder / "stages.txt", measure.STAGE_COLUMNS,
                   stage_signals(expected, **options), 20)
    return delay, stages


@pytest.mark.parametrize("expected, falling, first", [(0, "ab", "d"), (1, "a", "db"), (0, "a", "db"),
                                                      (1, "ab", "d")])
def test_known_stage_times_in_both_polarities(tmp_path, expected, falling, first):
    delay, stages = stage_files(tmp_path, expected, falling=falling, first=first)
    code, stdout, stderr = run("delay", delay, "--read", 1, "--stages", stages, "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["sen_to_dout_ns"] == pytest.approx(1.6, abs=1e-3)
    assert result["stage_seni_ns"] == pytest.approx(0.2, abs=1e-3)
    assert result["stage_latch_ns"] == pytest.approx(0.8, abs=1e-3)
    assert result["stage_out_ns"] == pytest.approx(0.2, abs=1e-3)
    assert result["out_to_d_ns"] == pytest.approx(0.1, abs=1e-3)
    assert result["stage_dout_ns"] == pytest.approx(0.4, abs=1e-3)


def test_dout_written_before_d_is_timed_from_the_output(tmp_path):
    # The output latch writes DOUT and D in parallel, and here DOUT crosses first.
    ends = (0.2, 1.0, 1.2, 1.5, 1.4)
    delay, stages = stage_files(tmp_path, 1, ends=ends, falling="a", first="db")
    code, stdout, stderr = run("delay", delay, "--read", 1, "--stages", stages, "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["stage_dout_ns"] == pytest.approx(0.2, abs=1e-3)
    assert result["out_to_d_ns"] == pytest.approx(0.3, abs=1e-3)


def test_stage_times_add_up_to_the_delay(tmp_path):
    ends = (0.15, 0.9, 1.25, 1.3, 1.75)
    delay, stages = stage_files(tmp_path, 0, ends=ends)
    code, stdout, stderr = run("delay", delay, "--read", 1, "--stages", stages, "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    total = sum(value for name, value in result.items() if name.startswith("stage_"))
    assert total == pytest.approx(result["sen_to_dout_ns"], abs=1e-6)
    assert result["stage_latch_ns"] == pytest.approx(0.75, abs=1e-3)


def run_stages(folder, signals, name):
    """The delay command on the reads of stage_files with other stage signals."""
    delay, _ = stage_files(folder, 0)
    stages = write(folder / name, measure.STAGE_COLUMNS, signals, 20)
    return run("delay", delay, "--read", 1, "--stages", stages, "--vdd", VDD)


def test_stage_output_is_the_falling_nodes_own(tmp_path):
    # AB falls, but only OUT (the output of A) rises: the output stage has no end.
    signals = stage_signals(0, falling="ab")
    signals["out"], signals["outb"] = signals["outb"], signals["out"]
    code, stdout, stderr = run_stages(tmp_path, signals, "swapped.txt")
    assert code != 0
    assert stdout == ""
    assert "OUTB never crosses" in stderr


def test_stage_latch_that_never_falls_fails(tmp_path):
    signals = stage_signals(0)
    signals["a"] = signals["ab"] = [(0, VDD)]
    delay, _ = stage_files(tmp_path, 0)
    stages = write(tmp_path / "still.txt", measure.STAGE_COLUMNS, signals, 20)
    with pytest.raises(waves.WaveError, match="A or AB never crosses"):
        measure.measure_delays(delay, VDD, [1], stages=stages)


def test_stage_file_of_another_run_fails(tmp_path):
    signals = stage_signals(0)
    signals["sen"] = step(0, VDD, 5) + step(VDD, 0, 8) + step(0, VDD, 15.5) + step(VDD, 0, 18)
    code, stdout, stderr = run_stages(tmp_path, signals, "other.txt")
    assert code != 0
    assert stdout == ""
    assert "as in the delay file" in stderr


@pytest.mark.parametrize("name, change, message", [
    ("missing", None,                                                          "no such file"),
    ("columns", lambda lines: [" ".join(line.split()[:-1]) for line in lines], "9 columns"),
    ("garbled", lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],   "not numeric"),
])
def test_bad_stage_file_fails(tmp_path, name, change, message):
    delay, stages = stage_files(tmp_path, 0)
    if change is None:
        stages.unlink()
    else:
        stages.write_text("\n".join(change(stages.read_text().splitlines())) + "\n")
    code, stdout, stderr = run("delay", delay, "--read", 1, "--stages", stages, "--vdd", VDD)
    assert code != 0
    assert stdout == ""
    assert message in stderr


# --------------------------------------------------------------
# Read verdicts and bit-line difference
# --------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.038, -0.058), (-0.058, 0.038)])
def test_bl_diff_is_largest_magnitude_in_both_orders(tmp_path, first, second):
    reads = [{"expected": 1, "dout": settle(VDD), "diff": first},
             {"expected": 0, "dout": settle(0.0, VDD), "diff": second}]
    code, stdout, stderr = run("read", read_file(tmp_path, reads), "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["bl_diff_mv"] == pytest.approx(58.0, abs=0.01)
    assert result["correct_reads"] == 2
    assert result["reads_seen"] == 2


@pytest.mark.parametrize("late, early", [(0.047, 0.021), (0.021, 0.047)])
def test_first_reads_after_waking_and_after_writes(tmp_path, late, early):
    # Reads 0 and 3 open blocks: 40 ns of writes come before read 3.
    reads = [{"expected": 1, "dout": settle(VDD), "diff": 0.061},
             {"expected": 0, "dout": settle(0.0, VDD), "diff": 0.010},
             {"expected": 1, "dout": settle(VDD, 0.0), "diff": 0.012},
             {"expected": 0, "dout": settle(0.0, VDD), "diff": early},
             {"expected": 1, "dout": settle(VDD, 0.0), "diff": 0.015},
             {"expected": 0, "dout": settle(0.0, VDD), "diff": late}]
    code, stdout, stderr = run("read", read_file(tmp_path, reads, gaps={3: 40.0, 5: 40.0}), "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["bl_diff_first_mv"] == pytest.approx(61.0, abs=0.01)
    assert result["bl_diff_write_mv"] == pytest.approx(47.0, abs=0.01)
    assert result["bl_diff_mv"] == pytest.approx(61.0, abs=0.01)
    assert result["correct_reads"] == 6


def test_no_later_block_prints_no_write_figure(tmp_path):
    reads = [{"expected": 1, "dout": settle(VDD), "diff": 0.02},
             {"expected": 0, "dout": settle(0.0, VDD), "diff": 0.03}]
    code, stdout, stderr = run("read", read_file(tmp_path, reads), "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["bl_diff_first_mv"] == pytest.approx(20.0, abs=0.01)
    assert "bl_diff_write_mv" not in result


@pytest.mark.parametrize("expected, dip", [(1, -0.2), (0, 0.2), (1, -0.12)])
def test_wrong_way_excursion_counts_as_wrong(expected, dip):
    rail = VDD * expected
    time = np.arange(0, 20, 0.01) * NS
    dout = pwl([(0, rail), (6.0, rail), (6.2, rail + dip * VDD), (6.6, rail)], time)
    read = measure.Read(index=0, t_sen=5 * NS, t_off=8 * NS, t_cl=6 * NS, t_end=15 * NS,
                        expected=expected)
    correct, reason = measure.judge(time, dout, read, VDD)
    assert not correct
    assert ("falls" if expected else "rises") in reason


def test_small_excursion_is_allowed():
    time = np.arange(0, 20, 0.01) * NS
    dout = pwl([(0, VDD), (6.0, VDD), (6.2, 0.95 * VDD), (6.6, VDD)], time)
    read = measure.Read(index=0, t_sen=5 * NS, t_off=8 * NS, t_cl=6 * NS, t_end=15 * NS,
                        expected=1)
    assert measure.judge(time, dout, read, VDD) == (True, "")


def test_dip_in_bench_file_lowers_correct_reads(tmp_path):
    dip = [(5.5, VDD), (5.7, 0.8 * VDD), (6.0, VDD)]
    reads = [{"expected": 1, "dout": settle(VDD)},
             {"expected": 1, "dout": dip},
             {"expected": 0, "dout": settle(0.0, VDD)}]
    code, stdout, stderr = run("--list", "read", read_file(tmp_path, reads), "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["correct_reads"] == 2
    assert result["reads_seen"] == 3
    lines = stderr.splitlines()
    assert len(lines) == 3
    assert "wrong" in lines[1] and "falls" in lines[1]
    assert "correct" in lines[0] and "correct" in lines[2]


def test_unchanged_data_with_still_dout_is_correct(tmp_path):
    reads = [{"expected": 1, "dout": settle(VDD)},
             {"expected": 1},
             {"expected": 0, "dout": settle(0.0, VDD)},
             {"expected": 0}]
    code, stdout, stderr = run("read", read_file(tmp_path, reads), "--vdd", VDD)
    assert code == 0, stderr
    assert figures(stdout)["correct_reads"] == 4


def test_late_dout_is_wrong(tmp_path):
    reads = [{"expected": 1, "dout": settle(VDD, at=3.5)},
             {"expected": 0, "dout": settle(0.0, VDD, at=2.0)}]
    code, stdout, stderr = run("read", read_file(tmp_path, reads), "--vdd", VDD)
    assert code == 0, stderr
    assert figures(stdout)["correct_reads"] == 1


def test_inverted_dout_is_wrong(tmp_path):
    reads = [{"expected": 1, "dout": [(0, 0.0)]}]
    code, stdout, stderr = run("read", read_file(tmp_path, reads), "--vdd", VDD)
    assert code == 0, stderr
    assert figures(stdout)["correct_reads"] == 0


# --------------------------------------------------------------
# Wake
# --------------------------------------------------------------

def wake_file(path, correct, vvdd_at_wake, wake_to_cross=6.0, vvdd_full=8.0, vb_at_cl=0.4, vb_dip=0.0):
    """SLEEP falls at 5 ns, SEN rises at 9 ns, DOUT moves from 0 to the expected 1 or stays.

    VVDD ramps from vvdd_at_wake at 5 ns to VDD at vvdd_full ns. VB rises
    from 0 V at 5 ns and is vb_at_cl where CL starts to rise, then holds but
    for a dip of vb_dip at 8 ns, inside the first read.
    """
    names = measure.WAKE_COLUMNS
    cross = 5 + wake_to_cross
    signals = {"sleep": step(VDD, 0, 5),
               "sen":   step(0, VDD, 9) + step(VDD, 0, 14),
               "cl":    step(0, VDD, 6) + step(VDD, 0, 10),
               "exp":   [(0, VDD)],
               "dout":  [(0, 0)] + ([(cross - 0.2, 0), (cross + 0.2, VDD)] if correct else []),
               "vvdd":  [(0, 0), (5, vvdd_at_wake), (vvdd_full, VDD)],
               "vb":    [(0, 0), (5, 0), (6 - 0.025 + 0.1 * 0.05, vb_at_cl), (7.5, vb_at_cl),
                         (8, vb_at_cl - vb_dip), (8.5, vb_at_cl), (20, vb_at_cl)]}
    return write(path, names, signals, 20)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_picks_smallest_correct_wait(tmp_path, order):
    short = wake_file(tmp_path / "wait2.txt", correct=False, vvdd_at_wake=1.5)
    long  = wake_file(tmp_path / "wait4.txt", correct=True,  vvdd_at_wake=1.2, wake_to_cross=6.5)
    files, waits = [short, long], [2, 4]
    files, waits = [files[i] for i in order], [waits[i] for i in order]

    code, stdout, stderr = run("wake", *files, "--waits", *waits, "--vdd", VDD)
    assert code == 0, stderr
    result = figures(stdout)
    assert result["wait_cycles"] == 4
    assert result["sleep_to_dout_ns"] == pytest.approx(6.5, abs=1e-3)
    assert result["vvdd_at_wake_mv"] == pytest.approx(1500, abs=0.1)


def wake_in_order(paths, waits, order):
    """measure_wake over the files taken in the given order."""
    return measure.measure_wake([paths[i] for i in order], [waits[i] for i in order], VDD)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_takes_time_of_the_smallest_wait(tmp_path, order):
    paths = [wake_file(tmp_path / "wait3.txt", correct=True, vvdd_at_wake=0.9, wake_to_cross=7.0),
             wake_file(tmp_path / "wait5.txt", correct=True, vvdd_at_wake=1.1, wake_to_cross=6.0)]
    waits = [3, 5]
    result = wake_in_order(paths, waits, order)
    assert result["wait_cycles"] == 3
    assert result["sleep_to_dout_ns"] == pytest.approx(7.0, abs=1e-3)
    assert result["vvdd_at_wake_mv"] == pytest.approx(1100, abs=0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_rail_rise_is_the_slowest_run(tmp_path, order):
    # 0 V to 1.8 V from 5 ns: 95 % (1.71 V) at 0.95 of the ramp
    paths = [wake_file(tmp_path / "wait0.txt", correct=True, vvdd_at_wake=0.0, vvdd_full=7.0),
             wake_file(tmp_path / "wait1.txt", correct=True, vvdd_at_wake=0.0, vvdd_full=9.0)]
    waits = [0, 1]
    result = wake_in_order(paths, waits, order)
    assert result["vvdd_rise_ns"] == pytest.approx(0.95 * 4.0, abs=2e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_bias_step_is_against_the_longest_wait(tmp_path, order):
    paths = [wake_file(tmp_path / "wait0.txt", correct=True, vvdd_at_wake=0.0, vb_at_cl=0.380),
             wake_file(tmp_path / "wait7.txt", correct=True, vvdd_at_wake=0.0, vb_at_cl=0.395)]
    waits = [0, 7]
    result = wake_in_order(paths, waits, order)
    assert result["wait_cycles"] == 0
    assert result["vb_step_mv"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_bias_over_the_first_read_is_against_the_settled_read(tmp_path, order):
    # A dip that both runs share is the CL edge's own kick and cancels.
    paths = [wake_file(tmp_path / "wait0.txt", correct=True, vvdd_at_wake=0.0, vb_at_cl=0.380, vb_dip=0.013),
             wake_file(tmp_path / "wait7.txt", correct=True, vvdd_at_wake=0.0, vb_at_cl=0.395, vb_dip=0.003)]
    result = wake_in_order(paths, [0, 7], order)
    assert result["vb_step_mv"] == pytest.approx(15.0, abs=0.05)
    assert result["vb_read_mv"] == pytest.approx(25.0, abs=0.1)


def test_wake_bias_with_a_shared_kick_is_the_step(tmp_path):
    paths = [wake_file(tmp_path / "wait0.txt", correct=True, vvdd_at_wake=0.0, vb_at_cl=0.380, vb_dip=0.02),
             wake_file(tmp_path / "wait7.txt", correct=True, vvdd_at_wake=0.0, vb_at_cl=0.395, vb_dip=0.02)]
    result = measure.measure_wake(paths, [0, 7], VDD)
    assert result["vb_read_mv"] == pytest.approx(15.0, abs=0.1)


def test_wake_rail_that_never_rises_fails(tmp_path):
    path = wake_file(tmp_path / "wait0.txt", correct=True, vvdd_at_wake=0.0, vvdd_full=40.0)
    with pytest.raises(waves.WaveError, match="never reaches"):
        measure.measure_wake([path], [0], VDD)


def test_wake_with_no_correct_wait_fails(tmp_path):
    path = wake_file(tmp_path / "wait1.txt", correct=False, vvdd_at_wake=1.0)
    code, stdout, stderr = run("wake", path, "--waits", 1, "--vdd", VDD)
    assert code != 0
    assert stdout == ""
    assert "no wait reads correctly" in stderr


def test_wake_with_unmatched_waits_fails(tmp_path):
    path = wake_file(tmp_path / "wait1.txt", correct=True, vvdd_at_wake=1.0)
    code, stdout, stderr = run("wake", path, "--waits", 1, 2, "--vdd", VDD)
    assert code != 0
    assert "1 files for 2 waits" in stderr


# --------------------------------------------------------------
# Bad input
# --------------------------------------------------------------

def good_delay_lines():
    return ["time sen cl exp dout",
            "0.0e+00 0 0 1.8 0",
            "1.0e-09 1.8 1.8 1.8 0",
            "2.0e-09 1.8 0 1.8 1.8",
            "3.0e-09 0 0 1.8 1.8"]


def test_good_minimal_file_passes(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("\n".join(good_delay_lines()) + "\n")
    code, stdout, stderr = run("delay", path, "--read", 0, "--vdd", VDD)
    assert code == 0, stderr
    assert figures(stdout)["sen_to_dout_ns"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("name, change, message", [
    ("empty",     lambda lines: [],                                          "empty file"),
    ("blank",     lambda lines: ["", "   "],                                 "empty file"),
    ("header",    lambda lines: lines[:1],                                   "fewer than two rows"),
    ("no_header", lambda lines: lines[1:],                                   "not a header"),
    ("garbled",   lambda lines: lines[:2] + ["1.0e-09 1.8 1.8 abc 0"] + lines[3:], "not numeric"),
    ("short",     lambda lines: lines[:2] + ["1.0e-09 1.8 1.8 1.8"] + lines[3:],   "has 4 fields"),
    ("columns",   lambda lines: [line + " 0" for line in lines],             "6 columns"),
    ("nan",       lambda lines: lines[:2] + ["1.0e-09 1.8 1.8 nan 0"] + lines[3:], "NaN"),
    ("time",      lambda lines: lines[:3] + ["1.0e-09 1.8 0 1.8 1.8"] + lines[4:], "time does not increase"),
])
def test_bad_file_fails(tmp_path, name, change, message):
    path = tmp_path / f"{name}.txt"
    path.write_text("\n".join(change(good_delay_lines())) + "\n")
    code, stdout, stderr = run("delay", path, "--read", 0, "--vdd", VDD)
    assert code != 0
    assert stdout == ""
    assert message in stderr
    with pytest.raises(waves.WaveError):
        measure.measure_delay(path, VDD, 0)


def test_missing_file_fails(tmp_path):
    code, stdout, stderr = run("read", tmp_path / "absent.txt", "--vdd", VDD)
    assert code != 0
    assert stdout == ""
    assert "no such file" in stderr


def test_wrong_column_count_for_subcommand_fails(tmp_path):
    path = delay_file(tmp_path, [{"expected": 1, "dout": settle(VDD)}])
    code, stdout, stderr = run("read", path, "--vdd", VDD)
    assert code != 0
    assert stdout == ""
    assert "5 columns" in stderr


def test_no_reads_fails(tmp_path):
    path = write(tmp_path / "still.txt", measure.READ_COLUMNS,
                 {"sen": [(0, 0)], "cl": [(0, 0)], "exp": [(0, 0)], "dout": [(0, 0)],
                  "bl": [(0, 1.2)], "blb": [(0, 1.2)]}, 10)
    code, stdout, stderr = run("read", path, "--vdd", VDD)
    assert code != 0
    assert "SEN never rises" in stderr


def test_supply_from_environment_and_missing_supply(tmp_path):
    path = read_file(tmp_path, [{"expected": 1, "dout": settle(VDD)}])
    code, stdout, _ = run("read", path, env={"SIGNOFF_VDD": str(VDD)})
    assert code == 0 and figures(stdout)["correct_reads"] == 1

    code, stdout, stderr = run("read", path)
    assert code != 0
    assert stdout == ""
    assert "SIGNOFF_VDD" in stderr


def test_relative_path_is_taken_from_signoff_dir(tmp_path):
    read_file(tmp_path, [{"expected": 1, "dout": settle(VDD)}], name="run.txt")
    code, stdout, stderr = run("read", "run.txt", "--vdd", VDD, env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, stderr
    assert figures(stdout)["reads_seen"] == 1

    code, _, stderr = run("read", "run.txt", "--vdd", VDD)
    assert code != 0
    assert "no such file" in stderr


def test_figures_print_without_exponent():
    assert measure.format_figure("sen_to_dout_ns", 1.2) == "sen_to_dout_ns = 1.2000"
    assert measure.format_figure("bl_diff_mv", 58.0) == "bl_diff_mv = 58.000"
    assert measure.format_figure("correct_reads", 32) == "correct_reads = 32"
    assert "e" not in measure.format_figure("bl_diff_mv", 1e-7).split(" = ")[1]
