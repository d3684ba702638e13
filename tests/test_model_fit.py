# ==============================================================
# test_model_fit.py   Known-answer tests of the model's latch fit
# ==============================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from readpath import decks, model_fit  # noqa: E402
from readpath.model_fit import FitError, Parameters, Point  # noqa: E402

# sinks at BL and BLB of the latch run's cases, in uA
CASES = [(4, 0), (12, 0), (16, 12), (24, 12), (0, 4), (0, 12)]

# roughly the ss_cold figures, with an offset of each sign
KNOWN = Parameters(t0_ns=1.30, tau_ns=0.16, i_full_ua=17.5, i_os_ua=0.23, q_fc=11.3, i_load_ua=25.7)
MIRROR = Parameters(t0_ns=1.09, tau_ns=0.078, i_full_ua=22.9, i_os_ua=-0.74, q_fc=10.0, i_load_ua=31.1)


def points_of(params, cases=CASES):
    """Test reads whose delays follow `params` exactly."""
    return [Point(bl, blb, model_fit.delay_ns(params, blb - bl, min(bl, blb))) for bl, blb in cases]


# --------------------------------------------------------------
# Delay law
# --------------------------------------------------------------

def test_law_by_hand():
    params = Parameters(t0_ns=1.0, tau_ns=0.1, i_full_ua=20.0, i_os_ua=0.5, q_fc=10.0, i_load_ua=25.0)
    # 1 + 0.1 ln(20 / 5.5) + 10 (1/13 - 1/25)
    assert model_fit.delay_ns(params, -5.0, 12.0) == pytest.approx(1.498329, abs=1e-6)
    # a read of 1 sees the offset the other way: 1 + 0.1 ln(20 / 4.5)
    assert model_fit.delay_ns(params, 5.0, 0.0) == pytest.approx(1.149165, abs=1e-6)


def test_law_slows_with_opposed_current_and_speeds_with_fed_current():
    alone   = model_fit.delay_ns(KNOWN, -5.0, 0.0)
    opposed = model_fit.delay_ns(KNOWN, -5.0, 12.0)
    fed     = model_fit.delay_ns(KNOWN, -5.0, -5.0)
    assert fed < alone < opposed


def test_law_refuses_a_read_on_the_offset_and_a_starved_side():
    with pytest.raises(FitError):
        model_fit.delay_ns(KNOWN, KNOWN.i_os_ua, 0.0)
    with pytest.raises(FitError):
        model_fit.delay_ns(KNOWN, -5.0, KNOWN.i_load_ua)


# --------------------------------------------------------------
# Read condition
# --------------------------------------------------------------

def test_condition_of_a_read_of_zero_against_a_current():
    # the cell sinks 18 uA from BL and feeds 5 uA into BLB, 12.7 uA is drawn from BLB
    assert model_fit.read_condition(18.0, 5.0, 12.7, 0) == pytest.approx((-10.3, 7.7))


def test_condition_of_a_read_of_one_is_the_mirror():
    assert model_fit.read_condition(18.0, 5.0, 12.7, 1) == pytest.approx((10.3, 7.7))


def test_condition_with_a_current_that_helps_the_read():
    # a sink on the read's own bit line adds to the input and draws nothing from the other
    assert model_fit.read_condition(18.0, 5.0, -0.1, 0) == pytest.approx((-23.1, -5.0))


@pytest.mark.parametrize("cell, push, value", [(0.0, 1.0, 0), (-3.0, 1.0, 0), (18.0, -1.0, 0),
                                               (math.nan, 1.0, 1), (18.0, 1.0, 2)])
def test_condition_refuses_bad_currents_and_values(cell, push, value):
    with pytest.raises(FitError):
        model_fit.read_condition(cell, push, 12.7, value)


# --------------------------------------------------------------
# Fit on known answers
# --------------------------------------------------------------

@pytest.mark.parametrize("params", [KNOWN, MIRROR], ids=["positive offset", "negative offset"])
def test_fit_recovers_every_parameter(params):
    found = model_fit.fit(points_of(params), params.i_full_ua, params.i_load_ua)
    assert found.t0_ns   == pytest.approx(params.t0_ns, abs=1e-4)
    assert found.tau_ns  == pytest.approx(params.tau_ns, rel=1e-3)
    assert found.q_fc    == pytest.approx(params.q_fc, rel=1e-3)
    assert found.i_os_ua == pytest.approx(params.i_os_ua, abs=1e-3)
    assert found.i_full_ua == params.i_full_ua
    assert found.i_load_ua == params.i_load_ua
    assert model_fit.worst_error_pct(found, points_of(params)) < 0.01


def test_fit_follows_a_doubled_tau():
    doubled = Parameters(**{**vars(KNOWN), "tau_ns": 2 * KNOWN.tau_ns})
    found = model_fit.fit(points_of(doubled), KNOWN.i_full_ua, KNOWN.i_load_ua)
    assert found.tau_ns == pytest.approx(0.32, rel=1e-3)


def test_fit_reports_its_worst_point_in_either_order():
    params = model_fit.fit(points_of(KNOWN), KNOWN.i_full_ua, KNOWN.i_load_ua)
    near = Point(4, 0, model_fit.delay_ns(KNOWN, -4, 0) * 1.01)
    far  = Point(12, 0, model_fit.delay_ns(KNOWN, -12, 0) * 1.03)
    assert model_fit.worst_error_pct(params, [near, far]) == pytest.approx(100 * 0.03 / 1.03, rel=1e-3)
    assert model_fit.worst_error_pct(params, [far, near]) == pytest.approx(100 * 0.03 / 1.03, rel=1e-3)


def test_fit_of_noisy_reads_stays_close():
    noise = [1.004, 0.997, 1.002, 0.996, 1.003, 0.999]
    points = [Point(p.sink_bl_ua, p.sink_blb_ua, p.delay_ns * factor)
              for p, factor in zip(points_of(KNOWN), noise)]
    found = model_fit.fit(points, KNOWN.i_full_ua, KNOWN.i_load_ua)
    assert found.tau_ns == pytest.approx(KNOWN.tau_ns, rel=0.15)
    assert found.q_fc == pytest.approx(KNOWN.q_fc, rel=0.15)
    assert model_fit.worst_error_pct(found, points) < 1


# --------------------------------------------------------------
# Fit on inputs it must refuse
# --------------------------------------------------------------

def test_fit_needs_five_points():
    with pytest.raises(FitError, match="at least 5"):
        model_fit.fit(points_of(KNOWN)[:4], KNOWN.i_full_ua, KNOWN.i_load_ua)


def test_fit_needs_both_polarities():
    cases = [(4, 0), (12, 0), (16, 12), (24, 12), (8, 0)]
    with pytest.raises(FitError, match="both polarities"):
        model_fit.fit(points_of(KNOWN, cases), KNOWN.i_full_ua, KNOWN.i_load_ua)


def test_fit_needs_two_opposed_currents():
    cases = [(4, 0), (12, 0), (8, 0), (0, 4), (0, 12)]
    with pytest.raises(FitError, match="two opposing"):
        model_fit.fit(points_of(KNOWN, cases), KNOWN.i_full_ua, KNOWN.i_load_ua)


@pytest.mark.parametrize("full, load", [(0.0, 25.7), (-17.5, 25.7), (17.5, 0.0), (17.5, math.inf)])
def test_fit_refuses_non_positive_currents(full, load):
    with pytest.raises(FitError, match="not a positive current"):
        model_fit.fit(points_of(KNOWN), full, load)


@pytest.mark.parametrize("bad", [Point(-4, 0, 1.5), Point(4, 4, 1.5), Point(4, 0, 0.0),
                                 Point(4, 0, math.nan), Point(40, 30, 1.5)],
                         ids=["negative sink", "no difference", "zero delay", "nan", "starved"])
def test_fit_refuses_a_bad_point(bad):
    with pytest.raises(FitError):
        model_fit.fit(points_of(KNOWN) + [bad], KNOWN.i_full_ua, KNOWN.i_load_ua)


def test_fit_refuses_reads_that_the_law_misses():
    # a read of 0 at 4 uA taking 5 ns fits no offset inside the reads
    points = points_of(KNOWN)
    points[0] = Point(4, 0, 5.0)
    with pytest.raises(FitError):
        model_fit.fit(points, KNOWN.i_full_ua, KNOWN.i_load_ua)


def test_fit_refuses_a_latch_that_speeds_up_when_opposed():
    faster = Parameters(**{**vars(KNOWN), "q_fc": -KNOWN.q_fc})
    with pytest.raises(FitError, match="Q comes out"):
        model_fit.fit(points_of(faster), KNOWN.i_full_ua, KNOWN.i_load_ua)


def test_fit_refuses_a_latch_that_slows_with_current():
    # delays that grow with the input current give a negative tau
    points = [Point(p.sink_bl_ua, p.sink_blb_ua, 3.0 - p.delay_ns) for p in points_of(KNOWN)]
    with pytest.raises(FitError, match="tau"):
        model_fit.fit(points, KNOWN.i_full_ua, KNOWN.i_load_ua)


# --------------------------------------------------------------
# Latch run's log
# --------------------------------------------------------------

LOG = """\
Note: no compatibility mode selected!
sinka                                    4e-06
sink_bl_ua_0 = 4
sink_blb_ua_0 = 0
sink_bl_ua_1 = 0
sink_blb_ua_1 = 12
cell_ua_1 = 18
push_ua_1 = 5.5
load_ua_1 = 27
sink_bl_ua_2 = 0
sink_blb_ua_2 = 4
cell_ua_2 = 19
push_ua_2 = 6.5
load_ua_2 = 28
"""


def test_log_gives_cases_and_mean_currents(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    cases, currents = model_fit.read_cases(path)
    assert cases == [(4, 0), (0, 12), (0, 4)]
    assert currents == pytest.approx({"cell_ua": 18.5, "push_ua": 6.0, "load_ua": 27.5})


def test_log_missing_is_an_error(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        model_fit.read_cases(tmp_path / "run.log")


@pytest.mark.parametrize("change, message", [
    (("sink_bl_ua_1 = 0", "sink_bl_ua_1 = 0u"), "not numeric"),
    (("sink_bl_ua_1 = 0", "sink_bl_ua_1 0"), "not 'name_index = number'"),
    (("sink_bl_ua_1 = 0", "sink_bl_ua_one = 0"), "not 'name_index = number'"),
    (("cell_ua_2 = 19", "cell_ua_2 = nan"), "NaN"),
    (("sink_bl_ua_1 = 0\n", ""), "lacks one of its sinks"),
    (("sink_bl_ua_2 = 0", "sink_bl_ua_3 = 0"), "lacks one of its sinks"),
    (("cell_ua_1 = 18\n", "cell_ua_1 = 18\ncell_ua_1 = 18\n"), "twice"),
    (("load_ua_2 = 28", "load_ua_2 = 0"), "not a positive current"),
    (("push_ua_1 = 5.5", "push_ua_1 = -5.5"), "not a positive current"),
])
def test_log_garbled_is_an_error(tmp_path, change, message):
    assert change[0] in LOG
    path = tmp_path / "run.log"
    path.write_text(LOG.replace(*change))
    with pytest.raises(FitError, match=message):
        model_fit.read_cases(path)


def test_log_without_a_cell_current_is_an_error(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("cell_ua_1 = 18\n", "").replace("cell_ua_2 = 19\n", ""))
    with pytest.raises(FitError, match="no cell_ua"):
        model_fit.read_cases(path)


def test_log_without_cases_is_an_error(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: no compatibility mode selected!\n")
    with pytest.raises(FitError, match="no cases"):
        model_fit.read_cases(path)


# --------------------------------------------------------------
# Deck helpers of the command benches
# --------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("12.7u", 12.7e-6), ("0.1n", 1e-10), ("3meg", 3e6),
                                         ("-2.5e-3", -2.5e-3), ("5fF", 5e-15), ("4", 4.0)])
def test_spice_numbers(text, value):
    assert decks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["u", "twelve", "1.2.3", ""])
def test_spice_number_garbled_is_an_error(text):
    with pytest.raises(decks.BenchError):
        decks.spice_number(text)


def test_deck_parameters_are_read_and_replaced(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\n.param ioffset = 12.7u\n.param ileak   = 0.1n\nr1 a 0 1k\n.end\n")
    assert decks.read_params(template, ["ioffset", "ileak"]) == pytest.approx(
        {"ioffset": 12.7e-6, "ileak": 1e-10})
    text = decks.deck(template, "H.spice", "N.spice", params={"ioffset": "10u"})
    assert text.splitlines()[:3] == ["* title", ".include H.spice", ".include N.spice"]
    assert ".param ioffset = 10u" in text
    assert "12.7u" not in text
    with pytest.raises(decks.BenchError):
        decks.read_params(template, ["iwrong"])
    with pytest.raises(decks.BenchError):
        decks.deck(template, "H.spice", "N.spice", params={"iwrong": 1})


def test_figures_are_found_once_and_finite():
    log = "delay_error_pct = 3.2\nother line\nrail_ns = 1.29\n"
    assert decks.figures(log, ["rail_ns"], "wake") == {"rail_ns": 1.29}
    with pytest.raises(decks.BenchError, match="no sleep_na"):
        decks.figures(log, ["sleep_na"], "wake")
    with pytest.raises(decks.BenchError, match="twice"):
        decks.figures(log + "rail_ns = 1.3\n", ["rail_ns"], "wake")
    with pytest.raises(decks.BenchError, match="finite"):
        decks.figures("rail_ns = nan\n", ["rail_ns"], "wake")
    with pytest.raises(decks.BenchError, match="not a number"):
        decks.figures("rail_ns = 1.2ns\n", ["rail_ns"], "wake")
