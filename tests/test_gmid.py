# ==============================================================
# test_gmid.py   Known-answer tests of the gm/ID derivation
# ==============================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("gmid", ROOT / "scripts" / "gmid.py")
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

UT   = 0.025852
N    = 1.35
STEP = 0.01


# --------------------------------------------------------------
# Curves with known answers
# --------------------------------------------------------------

def grid(stop=1.8):
    return STEP * np.arange(round(stop / STEP) + 1)


def ekv(vgs, vt=0.45, specific=1e-6, leakage=0.0):
    """EKV interpolation ID = IS ln^2(1 + exp((VGS - Vt) / (2 n UT))), plus a constant leakage."""
    return specific * np.log1p(np.exp((vgs - vt) / (2 * N * UT))) ** 2 + leakage


def ekv_gm_id(vgs, vt=0.45):
    x = (vgs - vt) / (2 * N * UT)
    return 1 / (N * UT) * (1 / (1 + np.exp(-x))) / np.log1p(np.exp(x))


def ekv_vgs_at(target, vt=0.45):
    """Bisection for the VGS at which the EKV gm/ID equals the target."""
    low, high = vt - 1.0, vt + 3.0
    for _ in range(200):
        middle = (low + high) / 2
        if ekv_gm_id(middle, vt) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# --------------------------------------------------------------
# gm/ID from ID(VGS)
# --------------------------------------------------------------

def test_exponential_gives_one_over_n_ut():
    vgs = grid()
    current = 1e-15 * np.exp(vgs / (N * UT))
    gm_id = gmid.gm_over_id(vgs, current)
    assert gm_id == pytest.approx(np.full_like(vgs, 1 / (N * UT)), rel=1e-6)


def test_exponential_catches_a_factor_of_two():
    vgs = grid()
    current = 1e-15 * np.exp(vgs / (2 * N * UT))
    gm_id = gmid.gm_over_id(vgs, current)
    assert np.median(gm_id) == pytest.approx(1 / (2 * N * UT), rel=1e-6)
    assert np.median(gm_id) < 0.6 / (N * UT)


def test_square_law_gives_two_over_overdrive():
    vgs = grid()
    vt = 0.5
    current = 1e-4 * np.clip(vgs - vt, 0, None) ** 2
    gm_id = gmid.gm_over_id(vgs, current)
    strong = (vgs > vt + 0.1) & (vgs < vgs[-1])
    assert gm_id[strong] == pytest.approx(2 / (vgs[strong] - vt), rel=0.01)
    assert np.all(np.isnan(gm_id[vgs < vt - STEP]))


def test_gm_over_id_refuses_a_falling_sweep():
    vgs = grid()[::-1]
    with pytest.raises(gmid.GmidError):
        gmid.gm_over_id(vgs, np.exp(vgs))


def test_drain_conductance_from_a_step_either_way():
    up = np.array([1.02e-6, 2.04e-6])
    down = np.array([1.00e-6, 2.00e-6])
    assert gmid.drain_conductance(up, down, step=0.005) == pytest.approx([2e-6, 4e-6])


# --------------------------------------------------------------
# Reading at a given gm/ID
# --------------------------------------------------------------

def test_interpolation_picks_the_strong_inversion_side():
    gm_id = np.array([0.0, 10.0, 20.0, 30.0, 20.0, 10.0, 0.0])
    values = np.arange(7.0)
    assert gmid.at_gmid(gm_id, values, 15.0) == pytest.approx(4.5)
    assert gmid.at_gmid(gm_id[::-1], values, 15.0) == pytest.approx(4.5)


def test_interpolation_takes_the_crossing_after_a_hump():
    gm_id = np.array([30.0, 25.0, 18.0, 22.0, 22.0, 16.0, 8.0])
    values = np.arange(7.0)
    assert gmid.at_gmid(gm_id, values, 20.0) == pytest.approx(4 + 2 / 6)


def test_interpolation_is_empty_out_of_reach():
    gm_id = np.array([5.0, 12.0, 14.0, 9.0, 3.0])
    values = np.arange(5.0)
    assert math.isnan(gmid.at_gmid(gm_id, values, 20.0))
    assert math.isnan(gmid.at_gmid(np.array([30.0, 25.0, 21.0]), np.arange(3.0), 20.0))


def test_ekv_figures_with_a_leakage_floor():
    vgs = grid()
    width, length, vt = 2.0, 0.35, 0.6
    current = ekv(vgs, vt=vt, leakage=1e-12)
    shape = gmid.curve(vgs, current, np.full_like(vgs, 1e-6))
    result = gmid.figures(shape, width, length)

    # the leakage floor pulls gm/ID below 10 at VGS = 0, so every target is crossed twice
    assert shape.gm_id[0] < 10

    for target in (20, 15, 10):
        expected = ekv_vgs_at(target, vt)
        assert result[f"vgs_v_at_gmid{target}"] == pytest.approx(expected, abs=2e-3)
        assert result[f"id_per_w_ua_um_at_gmid{target}"] == pytest.approx(ekv(expected, vt) / width * 1e6, rel=0.02)

    assert result["vgs_v_at_gmid20"] < result["vgs_v_at_gmid15"] < result["vgs_v_at_gmid10"]
    assert result["gm_id_max_per_v"] == pytest.approx(1 / (N * UT), rel=0.02)
    at15 = ekv_vgs_at(15, vt)
    assert result["gain_vv_at_gmid15"] == pytest.approx(15 * ekv(at15, vt) / 1e-6, rel=0.02)


def test_curve_blanks_slopes_below_the_floors():
    vgs = grid()
    current = 1e-19 * np.exp(vgs / (N * UT))
    shape = gmid.curve(vgs, current, current / 10)
    resolved = current >= gmid.GMID_FLOOR
    assert np.all(np.isnan(shape.gm_id[~resolved]))
    assert shape.gm_id[resolved] == pytest.approx(np.full(resolved.sum(), 1 / (N * UT)), rel=1e-6)
    assert np.all(np.isnan(shape.gain[current < gmid.GAIN_FLOOR]))
    assert shape.gain[current >= gmid.GAIN_FLOOR] == pytest.approx(10 / (N * UT), rel=1e-6)
    assert shape.vgs[shape.peak] >= vgs[resolved][0]


def test_constant_current_threshold():
    vgs = grid()
    current = 1e-15 * np.exp(vgs / (N * UT))
    level = 0.1e-6 * 2.0 / 0.35
    expected = N * UT * math.log(level / 1e-15)
    assert gmid.at_current(vgs, current, level) == pytest.approx(expected, abs=1e-6)
    assert math.isnan(gmid.at_current(vgs, current, 1e9))


# --------------------------------------------------------------
# ngspice output
# --------------------------------------------------------------

def test_parse_wrdata(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep         cur0            cur1\n"
                    " 0.00000000e+00  1.00000000e-12  2.00000000e-12\n"
                    " 1.00000000e-02  3.00000000e-12 -4.00000000e-12\n")
    table = gmid.parse_wrdata(path)
    assert list(table) == ["v-sweep", "cur0", "cur1"]
    assert table["cur1"] == pytest.approx([2e-12, -4e-12])


def test_parse_wrdata_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(tmp_path / "absent.txt")


def test_parse_wrdata_empty_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(path)


def test_parse_wrdata_header_only(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep cur0\n")
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(path)


@pytest.mark.parametrize("line", [
    " 1.0e-02  garbage\n",
    " 1.0e-02\n",
    " 1.0e-02  1.0e-12  5.0e-12\n",
    " 1.0e-02  nan\n",
])
def test_parse_wrdata_garbled_line(tmp_path, line):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep cur0\n 0.0 1.0e-12\n" + line)
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(path)


def test_log_errors():
    assert gmid.log_errors("Note: Compatibility modes selected: hs a\nNo. of Data Rows : 181\n") == []
    assert gmid.log_errors("Error: no such vector cur7\n")
    assert gmid.log_errors("doAnalyses: TRAN:  Timestep too small\n")


def test_model_library_needs_the_section(tmp_path):
    library = tmp_path / gmid.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.endl tt\n")
    assert gmid.model_library(tmp_path, "tt") == library
    with pytest.raises(gmid.GmidError):
        gmid.model_library(tmp_path, "nokit")
    with pytest.raises(gmid.GmidError):
        gmid.model_library(tmp_path / "absent", "tt")


def test_deck_runs_one_thread_and_names_each_device():
    corner = gmid.CORNERS[2]
    text = gmid.deck(corner, Path("/pdk/sky130.lib.spice"))
    assert text.startswith("*")
    assert "set num_threads=1" in text
    assert '.lib "/pdk/sky130.lib.spice" ff' in text
    assert ".temp 85" in text
    assert "wrdata leakage.txt" in text
    assert " m=" not in text
    for device in gmid.DEVICES:
        assert f"{device.model} w=2.0 l={device.length} " in text
    assert "wrdata leakage.txt" not in gmid.deck(gmid.CORNERS[0], Path("/pdk/sky130.lib.spice"))


# --------------------------------------------------------------
# Committed tables
# --------------------------------------------------------------

def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")


def test_read_csv(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, [f"# {gmid.NOTICE}", "# note", ",".join(gmid.TABLE_COLUMNS), "tt,0.00,1e-06,27.7,72.2"])
    rows = gmid.read_csv(path, gmid.TABLE_COLUMNS)
    assert rows == [{"corner": "tt", "vgs_v": "0.00", "id_per_w_ua_um": "1e-06", "gm_id_per_v": "27.7", "gain_vv": "72.2"}]


@pytest.mark.parametrize("lines", [
    [],
    ["corner,vgs_v,id_per_w_ua_um,gm_id_per_v,gain_vv", "tt,0.00,1e-06,27.7,72.2"],
    [f"# {gmid.NOTICE}", "corner,vgs,id,gm_id,gain", "tt,0.00,1e-06,27.7,72.2"],
    [f"# {gmid.NOTICE}", ",".join(gmid.TABLE_COLUMNS)],
    [f"# {gmid.NOTICE}", ",".join(gmid.TABLE_COLUMNS), "tt,0.00,1e-06,27.7"],
])
def test_read_csv_refuses_a_malformed_table(tmp_path, lines):
    path = tmp_path / "table.csv"
    write_table(path, lines)
    with pytest.raises(gmid.GmidError):
        gmid.read_csv(path, gmid.TABLE_COLUMNS)


def test_read_csv_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_csv(tmp_path / "absent.csv", gmid.TABLE_COLUMNS)


def test_value_refuses_text_and_empty_where_required(tmp_path):
    row = {"vgs_v": "abc", "gain_vv": ""}
    with pytest.raises(gmid.GmidError):
        gmid.value(tmp_path, row, "vgs_v")
    with pytest.raises(gmid.GmidError):
        gmid.value(tmp_path, row, "gain_vv")
    assert math.isnan(gmid.value(tmp_path, row, "gain_vv", required=False))


def test_check_fails_on_an_empty_folder(tmp_path):
    problems = gmid.check(tmp_path)
    assert len(problems) == 2 * len(gmid.DEVICES) + 2
    assert gmid.main(["--check", "--out", str(tmp_path)]) == 1


def test_committed_tables_parse():
    assert gmid.check(ROOT / "doc" / "gmid") == []


def test_check_fails_on_a_garbled_committed_row(tmp_path):
    source = ROOT / "doc" / "gmid"
    for path in source.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    assert gmid.check(tmp_path) == []
    table = tmp_path / f"{gmid.DEVICES[0].label}.csv"
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace(",", ";", 1)
    table.write_text("\n".join(lines) + "\n")
    problems = gmid.check(tmp_path)
    assert len(problems) == 1 and table.name in problems[0]
