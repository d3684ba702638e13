# ==============================================================
# measure.py   Read, delay and wake figures from waveforms
# ==============================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from readpath.waves import WaveError, crossings, first_crossing, load, sample, span, supply

READ_COLUMNS  = ("time", "sen", "cl", "exp", "dout", "bl", "blb")
DELAY_COLUMNS = ("time", "sen", "cl", "exp", "dout")
WAKE_COLUMNS  = ("time", "sleep", "sen", "cl", "exp", "dout", "vvdd", "vb")
STAGE_COLUMNS = ("time", "sen", "seni", "a", "ab", "out", "outb", "d", "db", "dout")

# Each latch node drives its own output inverter.
OUTPUT_OF = {"a": "out", "ab": "outb"}

TOLERANCE = 0.1


# --------------------------------------------------------------
# Reads and verdicts
# --------------------------------------------------------------

@dataclass
class Read:
    index:    int
    t_sen:    float
    t_off:    float
    t_cl:     float
    t_end:    float
    expected: int
    correct:  bool = False
    reason:   str  = ""


def find_reads(waves, vdd):
    """Every rising SEN crossing of VDD/2, with its window, expected value and verdict."""
    time, half = waves.time, vdd / 2
    rises = crossings(time, waves["sen"], half, "rise")
    reads = []
    for index, t_sen in enumerate(rises):
        t_sen = float(t_sen)
        t_end = float(rises[index + 1]) if index + 1 < len(rises) else float(time[-1])
        read = Read(index    = index,
                    t_sen    = t_sen,
                    t_off    = first_crossing(time, waves["sen"], half, "fall", after=t_sen),
                    t_cl     = first_crossing(time, waves["cl"], half, "fall", after=t_sen),
                    t_end    = t_end,
                    expected = int(sample(time, waves["exp"], t_sen) > half))
        read.correct, read.reason = judge(time, waves["dout"], read, vdd)
        reads.append(read)
    return reads


def judge(time, dout, read, vdd):
    """Verdict and reason of one read from DOUT over [t_sen, t_end]."""
    if read.t_off is None:
        return False, "SEN never falls"
    limit = TOLERANCE * vdd
    rail  = vdd if read.expected else 0.0

    for label, at in (("SEN fall", read.t_off), ("window end", read.t_end)):
        value = sample(time, dout, at)
        if abs(value - rail) > limit:
            return False, f"DOUT is {value:.3f} V at {label}, {rail:.3f} V expected"

    start  = sample(time, dout, read.t_sen)
    window = span(time, dout, read.t_sen, read.t_end)
    if read.expected and window.min() < start - limit:
        return False, f"DOUT falls {start - window.min():.3f} V below its start"
    if not read.expected and window.max() > start + limit:
        return False, f"DOUT rises {window.max() - start:.3f} V above its start"
    return True, ""


def last_crossing(time, dout, read, vdd):
    """Last DOUT crossing of VDD/2 in [t_sen, t_end], or None."""
    found = crossings(time, dout, vdd / 2, "any")
    found = found[(found >= read.t_sen) & (found <= read.t_end)]
    return float(found[-1]) if found.size else None


def largest(values):
    """Worst of a set of figures where larger is worse."""
    values = list(values)
    if not values:
        raise WaveError("no values to pick the largest from")
    return max(values)


def smallest_passing(waits, verdicts):
    """Smallest wait whose read is correct, or None."""
    passing = [wait for wait, correct in zip(waits, verdicts) if correct]
    return min(passing) if passing else None


# --------------------------------------------------------------
# Subcommands
# --------------------------------------------------------------

def measure_read(path, vdd, listing=None):
    """Figures of the read bench: correct_reads, reads_seen, bl_diff_mv and those of the first reads.

    bl_diff_first_mv is the first read of the run, which follows waking;
    bl_diff_write_mv is the largest of the first reads after later writes.
    """
    waves = load(path, READ_COLUMNS)
    reads = find_reads(waves, vdd)
    if not reads:
        raise WaveError(f"{waves.path}: SEN never rises through {vdd / 2:.3f} V")

    differences = []
    for read in reads:
        if read.t_cl is None or read.t_cl > read.t_end:
            raise WaveError(f"{waves.path}: read {read.index} has no CL fall before the next read")
        difference = span(waves.time, waves["bl"] - waves["blb"], read.t_sen, read.t_cl)
        differences.append(float(np.abs(difference).max()))

    if listing is not None:
        report(reads, listing)
    figures = {"correct_reads": sum(read.correct for read in reads),
               "reads_seen":    len(reads),
               "bl_diff_mv":    largest(differences) * 1e3,
               "bl_diff_first_mv": differences[0] * 1e3}
    after_writes = [differences[index] for index in block_starts(reads)[1:]]
    if after_writes:
        figures["bl_diff_write_mv"] = largest(after_writes) * 1e3
    return figures


def block_starts(reads):
    """Indices of the reads that open a block: the first, and each after a gap.

    Writes raise no SEN, so a read that follows writes comes more than twice
    the shortest read spacing after the read before it.
    """
    rises = [read.t_sen for read in reads]
    spacings = np.diff(rises)
    if not spacings.size:
        return [0] if reads else []
    shortest = float(spacings.min())
    return [0] + [index + 1 for index, spacing in enumerate(spacings) if spacing > 2 * shortest]


def read_delays(path, vdd, numbers, listing=None):
    """{number: (read, SEN to DOUT in ns)} of some reads of one delay file, loaded once."""
    waves = load(path, DELAY_COLUMNS)
    reads = find_reads(waves, vdd)
    if listing is not None:
        report(reads, listing)
    found = {}
    for number in numbers:
        if not 0 <= number < len(reads):
            raise WaveError(f"{waves.path}: read {number} asked, {len(reads)} seen")
        read = reads[number]
        if not read.correct:
            raise WaveError(f"{waves.path}: read {number} is wrong: {read.reason}")
        crossing = last_crossing(waves.time, waves["dout"], read, vdd)
        if crossing is None:
            raise WaveError(f"{waves.path}: DOUT never crosses {vdd / 2:.3f} V in read {number}, "
                            "so it has no delay")
        found[number] = (read, (crossing - read.t_sen) * 1e9)
    return found


def measure_delay(path, vdd, number, listing=None):
    """Figure of the delay bench: sen_to_dout_ns of one read."""
    return {"sen_to_dout_ns": read_delays(path, vdd, [number], listing)[number][1]}


def measure_delays(path, vdd, numbers, listing=None, stages=None):
    """Figure of the delay bench: the slowest of several reads, and each read's delay.

    With a stages file, the stage times of the slowest read are added.
    """
    if not numbers:
        raise WaveError(f"{path}: no read asked")
    reads = read_delays(path, vdd, numbers, listing)
    figures = {f"read{number}_ns": delay for number, (_, delay) in reads.items()}
    slowest = largest(list(figures.values()))
    result = {"sen_to_dout_ns": slowest, **figures}
    if stages is not None:
        read = next(read for read, delay in reads.values() if delay == slowest)
        result.update(stage_times(stages, vdd, read))
    return result


def stage_times(path, vdd, read):
    """SEN to SENI, latch node, output and DOUT of one read, each at VDD/2, in ns.

    The latch stage ends where A or AB first falls, the output stage where
    that node's own output rises, and the last stage at the last DOUT
    crossing of the read, as the delay does, so the four add up to the
    delay. The output latch writes D, DB and DOUT from the same stacks, so
    OUT to the first crossing of D or DB is printed beside them as
    out_to_d_ns and is not a stage of the sum.
    """
    waves = load(path, STAGE_COLUMNS)
    time, half = waves.time, vdd / 2

    t_sen = first_crossing(time, waves["sen"], half, "rise", after=read.t_sen - 1e-12)
    if t_sen is None or abs(t_sen - read.t_sen) > 1e-12:
        raise WaveError(f"{waves.path}: SEN does not rise at {read.t_sen * 1e9:.4f} ns "
                        "as in the delay file")

    def first(names, edge, after, stage):
        found = [(first_crossing(time, waves[name], half, edge, after=after), name) for name in names]
        found = [(at, name) for at, name in found if at is not None and at <= read.t_end]
        if not found:
            raise WaveError(f"{waves.path}: {' or '.join(name.upper() for name in names)} never crosses "
                            f"{half:.3f} V after {after * 1e9:.4f} ns, so {stage} has no end")
        return min(found)

    t_seni, _     = first(["seni"], "rise", t_sen, "the SENI stage")
    t_latch, node = first(["a", "ab"], "fall", t_seni, "the latch stage")
    t_out, _      = first([OUTPUT_OF[node]], "rise", t_latch, "the output stage")
    t_d, _        = first(["d", "db"], "any", t_out, "the write of D")
    t_dout = last_crossing(time, waves["dout"], read, vdd)
    if t_dout is None or t_dout < t_out:
        raise WaveError(f"{waves.path}: DOUT does not cross {half:.3f} V after its output "
                        f"({t_out * 1e9:.4f} ns) in read {read.index}")

    ends = [t_sen, t_seni, t_latch, t_out, t_dout]
    names = ["stage_seni_ns", "stage_latch_ns", "stage_out_ns", "stage_dout_ns"]
    times = {name: (stop - start) * 1e9 for name, start, stop in zip(names, ends, ends[1:])}
    times["out_to_d_ns"] = (t_d - t_out) * 1e9
    return times


def measure_change(base_path, loaded_path, vdd, numbers, listing=None):
    """Figure of the delay_cbl bench: change of the slowest read's delay with the load."""
    base   = measure_delays(base_path, vdd, numbers, listing)["sen_to_dout_ns"]
    loaded = measure_delays(loaded_path, vdd, numbers, listing)["sen_to_dout_ns"]
    return {"base_ns":    base,
            "loaded_ns":  loaded,
            "change_pct": abs(loaded - base) / base * 100}


def wake_run(path, vdd):
    """SLEEP edge, VVDD there, and the first read after it, of one wake file."""
    waves  = load(path, WAKE_COLUMNS)
    t_wake = first_crossing(waves.time, waves["sleep"], vdd / 2, "fall")
    if t_wake is None:
        raise WaveError(f"{waves.path}: SLEEP never falls through {vdd / 2:.3f} V")
    after = [read for read in find_reads(waves, vdd) if read.t_sen >= t_wake]
    if not after:
        raise WaveError(f"{waves.path}: no read after SLEEP falls")
    return waves, t_wake, sample(waves.time, waves["vvdd"], t_wake), after[0]


def rail_rise(waves, t_wake, vdd, share=0.95):
    """Time from the SLEEP edge until VVDD first reaches `share` of VDD."""
    reached = first_crossing(waves.time, waves["vvdd"], share * vdd, "rise", after=t_wake)
    if reached is None:
        raise WaveError(f"{waves.path}: VVDD never reaches {share * vdd:.3f} V after SLEEP falls")
    return reached - t_wake


def bias_at_first_cl(waves, t_wake, vdd):
    """VB where CL first starts to rise (10% of VDD) after the SLEEP edge."""
    t_cl = first_crossing(waves.time, waves["cl"], 0.1 * vdd, "rise", after=t_wake)
    if t_cl is None:
        raise WaveError(f"{waves.path}: CL never rises after SLEEP falls")
    return sample(waves.time, waves["vb"], t_cl)


def bias_in_first_read(waves, t_wake, settled, t_settled, vdd):
    """Largest |VB - VB settled| from the first CL edge until SEN falls, in volts.

    Each run is taken from its own first CL edge (10% of VDD), so the kick
    that every CL edge gives VB in a settled read cancels, and what is left
    is the bias still settling from the wake.
    """
    t_cl = first_crossing(waves.time, waves["cl"], 0.1 * vdd, "rise", after=t_wake)
    t_ref = first_crossing(settled.time, settled["cl"], 0.1 * vdd, "rise", after=t_settled)
    if t_cl is None or t_ref is None:
        raise WaveError(f"{waves.path}: CL never rises after SLEEP falls")
    t_off = first_crossing(waves.time, waves["sen"], vdd / 2, "fall", after=t_cl)
    if t_off is None:
        raise WaveError(f"{waves.path}: SEN never falls after the first CL edge")
    if t_ref + (t_off - t_cl) > settled.time[-1]:
        raise WaveError(f"{settled.path}: ends before the first read of the settled wait does")
    inside = waves.time[(waves.time > t_cl) & (waves.time < t_off)]
    offsets = np.concatenate(([0.0], inside - t_cl, [t_off - t_cl]))
    here = np.interp(t_cl + offsets, waves.time, waves["vb"])
    there = np.interp(t_ref + offsets, settled.time, settled["vb"])
    return float(np.abs(here - there).max())


def measure_wake(paths, waits, vdd, listing=None):
    """Figures of the wake bench over one file per wait.

    The longest wait is the settled reference of VB: vb_step_mv compares
    VB at the first CL edge of the smallest passing wait with it, and
    vb_read_mv the whole first read, from that edge until SEN falls.
    """
    if len(paths) != len(waits):
        raise WaveError(f"{len(paths)} files for {len(waits)} waits")
    if len(set(waits)) != len(waits):
        raise WaveError(f"repeated wait in {waits}")

    runs = [wake_run(path, vdd) for path in paths]
    if listing is not None:
        for wait, (waves, t_wake, vvdd, read) in zip(waits, runs):
            print(f"wait {wait}  {waves.path}", file=listing)
            report([read], listing)

    wait = smallest_passing(waits, [run[3].correct for run in runs])
    if wait is None:
        reasons = "; ".join(f"wait {w}: {run[3].reason}" for w, run in zip(waits, runs))
        raise WaveError(f"no wait reads correctly ({reasons})")

    waves, t_wake, _, read = runs[waits.index(wait)]
    settled = runs[waits.index(max(waits))]
    vb_step = abs(bias_at_first_cl(waves, t_wake, vdd) - bias_at_first_cl(settled[0], settled[1], vdd))
    crossing = last_crossing(waves.time, waves["dout"], read, vdd)
    if crossing is None:
        raise WaveError(f"{waves.path}: DOUT never crosses {vdd / 2:.3f} V after wake, "
                        "so it has no wake time")
    return {"wait_cycles":      wait,
            "sleep_to_dout_ns": (crossing - t_wake) * 1e9,
            "vvdd_at_wake_mv":  largest(run[2] for run in runs) * 1e3,
            "vvdd_rise_ns":     largest(rail_rise(run[0], run[1], vdd) for run in runs) * 1e9,
            "vb_step_mv":       vb_step * 1e3,
            "vb_read_mv":       bias_in_first_read(waves, t_wake, settled[0], settled[1], vdd) * 1e3}


# --------------------------------------------------------------
# Output
# --------------------------------------------------------------

DECIMALS = {"ns": 4, "mv": 3, "pct": 3}


def report(reads, stream):
    """One line a read: index, time, expected value, verdict and reason."""
    for read in reads:
        verdict = "correct" if read.correct else "wrong"
        print(f"read {read.index:3d}  {read.t_sen * 1e9:10.3f} ns  expected {read.expected}  "
              f"{verdict:7s}  {read.reason}".rstrip(), file=stream)


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    decimals = DECIMALS.get(name.rsplit("_", 1)[-1], 6)
    return f"{name} = {value:.{decimals}f}"


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m readpath.measure")
    parser.add_argument("--vdd", help="supply voltage in V (default $SIGNOFF_VDD)")
    parser.add_argument("--list", action="store_true", help="print a line a read on stderr")
    commands = parser.add_subparsers(dest="command", required=True)

    read = commands.add_parser("read", help="correct reads and bit-line difference")
    read.add_argument("file")

    delay = commands.add_parser("delay", help="SEN to DOUT delay of the slowest of some reads")
    delay.add_argument("file")
    delay.add_argument("--read", type=int, nargs="+", required=True, dest="numbers")
    delay.add_argument("--stages", help="file of the stage nodes, for the slowest read's stage times")

    change = commands.add_parser("change", help="change of the slowest read's delay with a heavier load")
    change.add_argument("base")
    change.add_argument("loaded")
    change.add_argument("--read", type=int, nargs="+", required=True, dest="numbers")

    wake = commands.add_parser("wake", help="smallest passing wait and wake time")
    wake.add_argument("files", nargs="+")
    wake.add_argument("--waits", type=int, nargs="+", required=True)

    # --vdd and --list are accepted after the subcommand as well as before it
    for command in (read, delay, change, wake):
        command.add_argument("--vdd", dest="vdd_late", help=argparse.SUPPRESS)
        command.add_argument("--list", action="store_true", dest="list_late", help=argparse.SUPPRESS)
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        vdd = supply(options.vdd_late if options.vdd_late is not None else options.vdd)
        listing = sys.stderr if (options.list or options.list_late) else None
        if options.command == "read":
            figures = measure_read(options.file, vdd, listing)
        elif options.command == "delay":
            figures = measure_delays(options.file, vdd, options.numbers, listing, options.stages)
        elif options.command == "change":
            figures = measure_change(options.base, options.loaded, vdd, options.numbers, listing)
        else:
            figures = measure_wake(options.files, options.waits, vdd, listing)
    except WaveError as error:
        print(f"measure {options.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
