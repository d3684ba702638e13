# ==============================================================
# model_fit.py   Latch delay fit of the real-number model
# ==============================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class FitError(Exception):
    """Block-run results that cannot be read, or a fit that cannot be trusted."""


# --------------------------------------------------------------
# Delay law
# --------------------------------------------------------------

@dataclass
class Point:
    """One test read: the currents sunk at BL and BLB, and its SEN-to-DOUT delay."""
    sink_bl_ua:  float
    sink_blb_ua: float
    delay_ns:    float

    @property
    def input_ua(self):
        """Differential input, positive towards a read of 1 (a cell holding 1 pulls BLB)."""
        return self.sink_blb_ua - self.sink_bl_ua

    @property
    def opposed_ua(self):
        """The smaller sink, drawn from the bit line that the read does not pull."""
        return min(self.sink_bl_ua, self.sink_blb_ua)


@dataclass
class Parameters:
    t0_ns:     float
    tau_ns:    float
    i_full_ua: float
    i_os_ua:   float
    q_fc:      float
    i_load_ua: float


def delay_ns(params, input_ua, opposed_ua):
    """t = t0 + tau ln(I_full / |I_in - I_os|) + Q (1 / (I_load - I_opp) - 1 / I_load).

    I_opp is the net current drawn from the bit line that the read does
    not pull; a current fed into that line counts as negative.
    """
    net = abs(input_ua - params.i_os_ua)
    if net <= 0:
        raise FitError(f"input {input_ua} uA sits on the offset, so the delay is unbounded")
    if opposed_ua >= params.i_load_ua:
        raise FitError(f"{opposed_ua} uA against the read takes the whole load current "
                       f"{params.i_load_ua} uA")
    return (params.t0_ns + params.tau_ns * math.log(params.i_full_ua / net)
            + params.q_fc * (1 / (params.i_load_ua - opposed_ua) - 1 / params.i_load_ua))


def read_condition(cell_ua, push_ua, against_ua, value):
    """Input and opposed current of a read of `value` with a current applied against it.

    The cell sinks cell_ua from the bit line that it reads on and feeds
    push_ua into the other one. A positive against_ua is drawn from that
    other line; a negative one is a sink on the read's own line.
    """
    if value not in (0, 1):
        raise FitError(f"read value {value!r} is neither 0 nor 1")
    if not (math.isfinite(cell_ua) and cell_ua > 0):
        raise FitError(f"cell current {cell_ua} uA is not a positive current")
    if not (math.isfinite(push_ua) and push_ua >= 0):
        raise FitError(f"push current {push_ua} uA is negative or not a number")
    sign = 1.0 if value else -1.0
    return sign * (cell_ua + push_ua - against_ua), max(against_ua, 0.0) - push_ua


# --------------------------------------------------------------
# Fit
# --------------------------------------------------------------

GRID      = 400
STEPS     = 60
WORST_PCT = 10


def check(points, i_full_ua, i_load_ua):
    """Refuse inputs that cannot give every parameter."""
    if len(points) < 5:
        raise FitError(f"{len(points)} points, at least 5 needed for 4 parameters and a check")
    for name, value in (("full-scale current", i_full_ua), ("load current", i_load_ua)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} {value} uA is not a positive current")
    for point in points:
        values = (point.sink_bl_ua, point.sink_blb_ua, point.delay_ns)
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{point} holds NaN or infinity")
        if point.sink_bl_ua < 0 or point.sink_blb_ua < 0:
            raise FitError(f"{point}: a sink current is negative")
        if point.input_ua == 0:
            raise FitError(f"{point}: no differential current")
        if point.delay_ns <= 0:
            raise FitError(f"{point}: delay is not positive")
        if point.opposed_ua >= i_load_ua:
            raise FitError(f"{point}: {point.opposed_ua} uA against the read is not below "
                           f"the load current {i_load_ua} uA")
    if not any(point.input_ua < 0 for point in points) or not any(point.input_ua > 0 for point in points):
        raise FitError("the offset needs reads of both polarities")
    if len({abs(point.input_ua) for point in points}) < 2:
        raise FitError("tau needs at least two differential currents")
    if len({point.opposed_ua for point in points}) < 2:
        raise FitError("Q needs at least two opposing currents")


def solve(points, i_os_ua, i_load_ua):
    """Least squares of (t0 + tau ln I_full, tau, Q) at a fixed offset; returns them and the residual."""
    rows, delays = [], []
    for point in points:
        rows.append([1.0,
                     -math.log(abs(point.input_ua - i_os_ua)),
                     1 / (i_load_ua - point.opposed_ua) - 1 / i_load_ua])
        delays.append(point.delay_ns)
    matrix, delays = np.array(rows), np.array(delays)
    if np.linalg.matrix_rank(matrix) < 3:
        raise FitError("the points cannot separate t0, tau and Q")
    solution, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    residual = matrix @ solution - delays
    return solution, float(residual @ residual)


def fit(points, i_full_ua, i_load_ua):
    """Fit t0, tau, I_os and Q; I_full and I_load are measured and held.

    The offset lies strictly between the weakest read of 0 and the weakest
    read of 1, else one of them would have read the other way. It is found
    on a grid and refined by golden section, with fixed counts of steps. A
    fit that misses any test read by more than WORST_PCT is refused.
    """
    check(points, i_full_ua, i_load_ua)
    low  = -min(-point.input_ua for point in points if point.input_ua < 0)
    high =  min(point.input_ua for point in points if point.input_ua > 0)
    span = high - low

    def cost(offset):
        return solve(points, offset, i_load_ua)[1]

    grid = low + span * (np.arange(1, GRID) / GRID)
    best = int(np.argmin([cost(offset) for offset in grid]))

    ratio = (math.sqrt(5) - 1) / 2
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
    cost_left, cost_right = cost(inner_left), cost(inner_right)
    for _ in range(STEPS):
        if cost_left < cost_right:
            right, inner_right, cost_right = inner_right, inner_left, cost_left
            inner_left = right - ratio * (right - left)
            cost_left = cost(inner_left)
        else:
            left, inner_left, cost_left = inner_left, inner_right, cost_right
            inner_right = left + ratio * (right - left)
            cost_right = cost(inner_right)
    offset = (left + right) / 2

    (constant, tau, charge), _ = solve(points, offset, i_load_ua)
    if not tau > 0:
        raise FitError(f"tau comes out at {tau:.4f} ns; a latch that slows with more input "
                       "current is not this law")
    if not charge >= 0:
        raise FitError(f"Q comes out at {charge:.3f} fC; a latch that speeds up when current "
                       "is drawn from its winning side is not this law")
    params = Parameters(t0_ns     = float(constant - tau * math.log(i_full_ua)),
                        tau_ns    = float(tau),
                        i_full_ua = float(i_full_ua),
                        i_os_ua   = float(offset),
                        q_fc      = float(charge),
                        i_load_ua = float(i_load_ua))
    worst = worst_error_pct(params, points)
    if worst > WORST_PCT:
        raise FitError(f"the law misses a test read by {worst:.1f}%, more than {WORST_PCT}%")
    return params


def worst_error_pct(params, points):
    """Largest |fit - point| over the points, in percent of the point."""
    return max(abs(delay_ns(params, point.input_ua, point.opposed_ua) - point.delay_ns)
               / point.delay_ns * 100 for point in points)


# --------------------------------------------------------------
# Block-run log
# --------------------------------------------------------------

NAMES  = ("sink_bl_ua", "sink_blb_ua", "cell_ua", "push_ua", "load_ua")
CASE   = re.compile(rf"^({'|'.join(NAMES)})_(\d+)\s*=\s*(.*?)\s*$")
LABELS = re.compile(rf"^({'|'.join(NAMES)})_")


def read_cases(path):
    """Sinks of each case, and the cell, push and load currents, from the latch run's log.

    Returns (cases, currents): cases is a list of (sink_bl_ua, sink_blb_ua)
    in case order, currents a dict of cell_ua, push_ua and load_ua, each
    the mean over the cases that print it.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not LABELS.match(line):
            continue
        match = CASE.match(line)
        if match is None:
            raise FitError(f"{path}: line {number} is not 'name_index = number': {line.strip()!r}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise FitError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}: line {number} holds NaN or infinity")
        key = (match.group(1), int(match.group(2)))
        if key in values:
            raise FitError(f"{path}: {key[0]}_{key[1]} is printed twice")
        values[key] = value

    indices = sorted({index for name, index in values if name.startswith("sink")})
    if not indices:
        raise FitError(f"{path}: no cases")
    if indices != list(range(len(indices))):
        raise FitError(f"{path}: cases {indices} are not numbered from 0 without gaps")
    cases = []
    for index in indices:
        if ("sink_bl_ua", index) not in values or ("sink_blb_ua", index) not in values:
            raise FitError(f"{path}: case {index} lacks one of its sinks")
        cases.append((values[("sink_bl_ua", index)], values[("sink_blb_ua", index)]))

    currents = {}
    for name in ("cell_ua", "push_ua", "load_ua"):
        found = [value for (label, _), value in values.items() if label == name]
        if not found:
            raise FitError(f"{path}: no {name}")
        if min(found) < 0 or (name != "push_ua" and min(found) == 0):
            raise FitError(f"{path}: {name} is not a positive current")
        currents[name] = sum(found) / len(found)
    return cases, currents
