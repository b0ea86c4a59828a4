# ---------------------------------------------------------------------------
# test_playback_generated.py  generated-width playback bench and its log reader
# ---------------------------------------------------------------------------

import argparse
import csv
import io
import shutil
from pathlib import Path

import pytest

from wavestrike import kit, tables
from wavestrike.playback import generated
from wavestrike.playback.common import CellPins, PlaybackError

CASES = Path(__file__).resolve().parent / "cases" / "tables"
LIBRARY_FILE = CASES / "sg13g2_inv_1_generated.set"
QCRIT_FILE = CASES / "sg13g2_inv_1.set"
NU = (1.02, 1.05, 1.15, 1.35, 3.0)
LOCKED_NU = (1.02, 1.05, 1.15, 1.35, 1.55, 2.4, 3.0)
CORNER = {"name": "centre", "cl_ff": 3.3, "vdd": 0.925, "temp": 60.0}
DECK = "generated-sg13g2_inv_1-A0-st1-sl1"

ENVIRONMENT = {
    "SIGNOFF_DIR":     "build/signoff/centre",
    "SIGNOFF_HEADER":  "build/signoff/centre/corner.sp",
    "SIGNOFF_NETLIST": "build/signoff/centre/cells.sp",
    "SIGNOFF_VDD":     "0.925",
    "SIGNOFF_TEMP":    "60",
    "SIGNOFF_CL":      "3.3f",
    "SIGNOFF_NU1":     "1.02",
    "SIGNOFF_NU2":     "1.05",
    "SIGNOFF_NU3":     "1.15",
    "SIGNOFF_NU4":     "1.35",
    "SIGNOFF_NU5":     "1.55",
    "SIGNOFF_NU6":     "2.4",
    "SIGNOFF_NU7":     "3",
    "SIGNOFF_LET":     "70",
    "SIGNOFF_CORNER":  "centre",
}


# ---------------------------------------------------------------------------
# Error ratios
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("library, direct, past", [
    (104.9, 100.0, False),
    (105.1, 100.0, True),
    (95.1,  100.0, False),
    (94.9,  100.0, True),
    (21.9,  20.0,  False),
    (22.1,  20.0,  True),
])
def test_width_ratio_at_its_bound(library, direct, past):
    ratio = generated.width_ratio(library, direct)
    assert ratio == pytest.approx(1.0, abs=0.06)
    assert (ratio > 1.0) is past


def test_let_th_floor_is_the_let_of_a_tenth_of_a_femtocoulomb():
    floor = 0.1 / 10.36
    assert generated.let_th_ratio(0.3 + 0.99 * floor, 0.3) == pytest.approx(0.99)
    assert generated.let_th_ratio(0.3 + 1.01 * floor, 0.3) == pytest.approx(1.01)


@pytest.mark.parametrize("library, past", [(10.19, False), (10.21, True), (9.81, False), (9.79, True)])
def test_let_th_ratio_at_two_percent(library, past):
    assert (generated.let_th_ratio(library, 10.0) > 1.0) is past


@pytest.mark.parametrize("score", [generated.let_th_ratio, generated.width_ratio],
                         ids=["let_th", "width"])
@pytest.mark.parametrize("library, direct, ratio", [
    ("no_set",        "no_set",      0.0),
    ("below_range",   "below_range", 0.0),
    ("no_set",        20.0,          10.0),
    (20.0,            "no_set",      10.0),
    ("no_set",        "below_range", 10.0),
    ("missing",       20.0,          10.0),
    ("mark_boundary", 20.0,          10.0),
    ("outside_row",   20.0,          10.0),
])
def test_marks(score, library, direct, ratio):
    assert score(library, direct) == ratio


# ---------------------------------------------------------------------------
# Playback rows
# ---------------------------------------------------------------------------


def direct_values(state=1, threshold=1.12351, points=None):
    if points is None:
        points = {1.02: (1.14598, 20.7662), 1.15: (1.29204, 55.6227), None: (70.0, 6843.61)}
    return {"state": state, "threshold": threshold, "points": points, "skipped": []}


def rows_by_nu(rows):
    return {row["nu"]: row for row in rows if row["kind"] != "let_th"}


def test_rows_of_a_deck_by_hand():
    library = tables.read_library(LIBRARY_FILE)
    rows = generated.compare(library, "A=0", 1, 1, CORNER, direct_values(), NU)
    assert [row["kind"] for row in rows] == ["let_th", "width", "width", "width"]
    assert float(rows[0]["ratio"]) == pytest.approx(abs(1.12576 - 1.12351) / (0.02 * 1.12351), abs=1e-4)
    absolute = rows[-1]
    assert absolute["let"] == "70"
    assert float(absolute["nu"]) == pytest.approx(70 / 1.12351, rel=1e-5)
    library_ps = library.lookup_width("A=0", 3.3, 0.925, 60.0, 70.0)
    assert float(absolute["ratio"]) == pytest.approx(abs(library_ps - 6843.61) / (0.05 * 6843.61), abs=1e-4)


def test_width_next_to_threshold_has_the_one_bound(monkeypatch):
    library = tables.read_library(LIBRARY_FILE)
    monkeypatch.setattr(library, "lookup_width", lambda *arguments: 22.6)

    # 13 % at 20 ps lay inside the withdrawn 10 % or 4 ps of nu below 1.1
    for key in (1.02, None):
        direct = direct_values(threshold=1.12351, points={key: (1.02 * 1.12351, 20.0)})
        row = generated.compare(library, "A=0", 1, 1, CORNER, direct, NU)[-1]
        assert (row["kind"], row["nu"]) == ("width", "1.02")
        assert float(row["ratio"]) == pytest.approx(2.6 / 2.0)


@pytest.mark.parametrize("threshold", ["no_set", "below_range"])
def test_absolute_let_beside_a_direct_mark(threshold):
    library = tables.read_library(LIBRARY_FILE)
    direct = direct_values(threshold=threshold, points={None: (70.0, "no_set")})
    rows = generated.compare(library, "A=0", 1, 1, CORNER, direct, NU)
    assert rows[0]["ratio"] == "10.0000"
    assert rows[-1]["kind"] == "width"
    assert rows[-1]["nu"] == ""


def test_library_no_set_against_a_direct_width_and_back():
    library = tables.read_library(LIBRARY_FILE)

    # below the library's LET_TH the library holds no SET
    direct = direct_values(points={None: (1.12, 15.0)})
    assert generated.compare(library, "A=0", 1, 1, CORNER, direct, NU)[-1]["ratio"] == "10.0000"
    direct = direct_values(points={None: (1.12, "no_set")})
    assert generated.compare(library, "A=0", 1, 1, CORNER, direct, NU)[-1]["ratio"] == "0.0000"
    direct = direct_values(points={None: (3.37053, "no_set")})
    assert generated.compare(library, "A=0", 1, 1, CORNER, direct, NU)[-1]["ratio"] == "10.0000"


def test_missing_table_scores_ten():
    library = tables.read_library(LIBRARY_FILE)
    rows = generated.compare(library, "A=1", 1, 1, CORNER, direct_values(state=0), NU)
    assert all(row["library"] == "missing" for row in rows)
    assert all(row["ratio"] == "10.0000" for row in rows)


def test_other_state_scores_ten():
    library = tables.read_library(LIBRARY_FILE)
    rows = generated.compare(library, "A=0", 1, 1, CORNER, direct_values(state=0), NU)
    assert all(row["ratio"] == "10.0000" for row in rows)


def test_nu_past_the_row_scores_ten():
    library = tables.read_library(LIBRARY_FILE)
    for table in library.widths:
        table.rows = {index: row[:-2] for index, row in table.rows.items()}
    rows = generated.compare(library, "A=0", 1, 1, CORNER, direct_values(), NU)
    assert rows[-1]["library"] == "outside_row"
    assert rows[-1]["ratio"] == "10.0000"


def test_corner_off_the_grid_is_a_set_up_fault():
    library = tables.read_library(LIBRARY_FILE)
    generated.check_corner(library, CORNER)
    with pytest.raises(PlaybackError, match="vdd = 0.97 V, outside the grid"):
        generated.check_corner(library, dict(CORNER, vdd=0.97))
    with pytest.raises(PlaybackError, match="lies outside the grid"):
        generated.compare(library, "A=0", 1, 1, dict(CORNER, temp=130.0), direct_values(), NU)


def test_a_figure_without_points_fails():
    rows = [{"kind": "let_th"}]
    with pytest.raises(PlaybackError, match="no point of the figures width_error_ratio"):
        generated.check_figures(rows, NU, 70.0)
    generated.check_figures(rows + [{"kind": "width"}], NU, 70.0)


# ---------------------------------------------------------------------------
# Library and study settings
# ---------------------------------------------------------------------------


def test_library_with_the_playback_settings_is_accepted():
    generated.check_settings(tables.read_library(LIBRARY_FILE))


def test_library_without_generated_tables_is_refused():
    with pytest.raises(PlaybackError, match="sg13g2_inv_1.set holds no generated-width tables"):
        generated.check_settings(tables.read_library(QCRIT_FILE))


@pytest.mark.parametrize("name, value", [
    ("tau_fall",         46e-12),
    ("load",             "sg13g2_inv_2"),
    ("charge_per_let",   10.36e-15),
    ("collection_depth", 2.0),
    ("reservoir_cap",    1.1e-12),
    ("drain_res",        50.0),
    ("junction_limit",   0.026),
])
def test_library_with_other_settings_is_refused(name, value):
    library = tables.read_library(LIBRARY_FILE)
    library.settings[name] = value
    with pytest.raises(PlaybackError, match="made with %s = " % name):
        generated.check_settings(library)


def test_study_from_environment():
    assert generated.study_from_environment(ENVIRONMENT) == (LOCKED_NU, 70.0)


@pytest.mark.parametrize("name, text, message", [
    ("SIGNOFF_NU3", None,           "did not set SIGNOFF_NU3$"),
    ("SIGNOFF_NU7", None,           "did not set SIGNOFF_NU7$"),
    ("SIGNOFF_NU1", " ",            "did not set SIGNOFF_NU1$"),
    ("SIGNOFF_NU2", "abc",          "SIGNOFF_NU2 'abc': cannot read"),
    ("SIGNOFF_NU2", "1.05 1.15",    "cannot read"),
    ("SIGNOFF_NU2", "1.05,",        "cannot read"),
    ("SIGNOFF_NU1", "0.9",          "SIGNOFF_NU1 '0.9' must be a LET/LET_TH above 1"),
    ("SIGNOFF_NU1", "1",            "above 1"),
    ("SIGNOFF_NU1", "1.02f",        "above 1"),
    ("SIGNOFF_NU3", "1.050",        "SIGNOFF_NU3 '1.050' repeats SIGNOFF_NU2"),
    ("SIGNOFF_NU7", "1.02",         "SIGNOFF_NU7 '1.02' repeats SIGNOFF_NU1"),
    ("SIGNOFF_NU8", "3.5",          "signoff set SIGNOFF_NU8 beside"),
    ("SIGNOFF_NU",  "1.02 1.05",    "signoff set SIGNOFF_NU beside"),
    ("SIGNOFF_NU0", "1.01",         "signoff set SIGNOFF_NU0 beside"),
    ("SIGNOFF_LET", None,           "did not set SIGNOFF_LET"),
    ("SIGNOFF_LET", "seventy",      "cannot read"),
    ("SIGNOFF_LET", "70 60",        "one LET"),
    ("SIGNOFF_LET", "90",           "outside the study's LET range"),
])
def test_garbled_study_is_refused(name, text, message):
    environment = dict(ENVIRONMENT)
    if text is None:
        del environment[name]
    else:
        environment[name] = text
    with pytest.raises(PlaybackError, match=message):
        generated.study_from_environment(environment)


def test_library_vectors_come_from_the_generated_tables():
    library = tables.read_library(LIBRARY_FILE)
    vectors = [{"A": 0}, {"A": 1}]
    names = generated.generated_vectors(library, vectors)
    assert names == ["A=0", None]
    lines = generated.missing_tables(library, vectors, names, [(1, 1), (2, 4)])
    assert lines == ["sg13g2_inv_1.set holds no generated-width table for A=0, size pair 2x4",
                     "sg13g2_inv_1.set holds no generated-width table for A=1, size pair 1x1",
                     "sg13g2_inv_1.set holds no generated-width table for A=1, size pair 2x4"]


def test_load_port_order_is_checked():
    generated.check_load(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(PlaybackError, match="load sg13g2_inv_1 has ports A Y VDD VSS"):
        generated.check_load(".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n")


def test_deck_keeps_no_placeholder():
    cell_pins = CellPins("sg13g2_inv_1", ("A",), "Y")
    corner = dict(CORNER, header=Path("corner.sp"), netlist=Path("cells.sp"))
    text = generated.render("sg13g2_inv_1", cell_pins, ["Y", "A", "VDD", "VSS"], {"A": 1}, 2, 4,
                            corner, NU, 70.0)
    assert "{{" not in text
    assert "xdut y pin_a vdd 0 sg13g2_inv_1 m=2" in text
    assert "xload load_out y vdd 0 sg13g2_inv_1 m=4" in text
    assert "foreach nu_v 1.02 1.05 1.15 1.35 3 0" in text


# ---------------------------------------------------------------------------
# Direct log
# ---------------------------------------------------------------------------

OP = "@pg op vout=0.925 vdd=0.925 high=1\n@pg restore current=0.000105304\n"
TRAN = "@pg tran reached=4E-10 stop=4e-10\n"
THRESHOLD = "@pg threshold high=1 upsets_at_top=1 lower=1.1235 upper=1.12351\n"
LONG = "@pg tran reached=1.08301E-08 stop=1.08301E-08\n"
ABSOLUTE = ("@pg width nu=0 let=70 stop=1.08301E-08 attempts=1 recovered=1 crossed=1 "
            "first=3.62903E-12 second=6.84724E-09\n")
DONE = "@pg done\n"


def width_line(nu, let, first, second):
    return ("@pg width nu=%s let=%s stop=7E-10 attempts=1 recovered=1 crossed=1 first=%s second=%s\n"
            % (nu, let, first, second))


WIDTHS = (width_line("1.02", "1.14598", "4.78248E-11", "6.8591E-11")
          + width_line("1.05", "1.17969", "4.31365E-11", "7.58555E-11")
          + width_line("1.15", "1.29204", "3.54563E-11", "9.1079E-11")
          + width_line("1.35", "1.51674", "2.83873E-11", "1.1119E-10")
          + width_line("3", "3.37053", "1.49218E-11", "3.00059E-10"))
MEASURE = "extreme             =  -1.529056e-03 at=  5.155000e-12\n"
LOG = OP + (TRAN + MEASURE) * 3 + THRESHOLD + WIDTHS + LONG + ABSOLUTE + DONE


def test_read_direct():
    direct = generated.read_direct(LOG, DECK, NU)
    assert direct["state"] == 1
    assert direct["threshold"] == pytest.approx(1.12351)
    assert direct["points"][1.02] == (pytest.approx(1.14598), pytest.approx(20.7662))
    assert direct["points"][None] == (70.0, pytest.approx(6843.61097))
    assert direct["skipped"] == []


def test_read_direct_with_no_set():
    threshold = "@pg threshold high=1 upsets_at_top=0 lower=0.1 upper=80\n"
    skips = "".join("@pg skip nu=%g\n" % nu for nu in NU)
    absolute = "@pg width nu=0 let=70 stop=6E-9 attempts=1 recovered=1 crossed=0 first=0 second=0\n"
    direct = generated.read_direct(OP + TRAN + threshold + skips + TRAN + absolute + DONE, DECK, NU)
    assert direct["threshold"] == "no_set"
    assert direct["points"] == {None: (70.0, "no_set")}
    assert sorted(direct["skipped"]) == sorted(NU)


def test_read_direct_below_range():
    threshold = "@pg threshold high=1 upsets_at_top=1 lower=0.1 upper=0.100001\n"
    skips = "".join("@pg skip nu=%g\n" % nu for nu in NU)
    direct = generated.read_direct(OP + TRAN + threshold + skips + LONG + ABSOLUTE + DONE, DECK, NU)
    assert direct["threshold"] == "below_range"


def test_read_direct_skips_a_let_above_the_range():
    log = LOG.replace(width_line("3", "3.37053", "1.49218E-11", "3.00059E-10"), "@pg skip nu=3\n")
    direct = generated.read_direct(log.replace("lower=1.1235 upper=1.12351", "lower=30 upper=30.0001"),
                                   DECK, NU)
    assert direct["skipped"] == [3.0]


@pytest.mark.parametrize("log, message", [
    pytest.param(LOG.replace(DONE, ""), "incomplete", id="no-done"),
    pytest.param(LOG[:LOG.index("@pg width nu=1.35")], "incomplete", id="truncated"),
    pytest.param(LOG.replace(LONG, "@pg tran reached=3.1E-09 stop=1.08301E-08\n"),
                 "stopped at 3.1E-09", id="short-tran"),
    pytest.param(LOG.replace("crossed=1 first=3.62903E-12", "crossed=1 first", 1),
                 "field first has no value", id="garbled"),
    pytest.param(LOG.replace("let=1.14598", "let=1.1459x"), "unreadable", id="unreadable-number"),
    pytest.param(LOG.replace("recovered=1 crossed=1 first=3.62903E-12",
                             "recovered=0 crossed=0 first=3.62903E-12"),
                 "not back within 10 % of vdd", id="unrecovered"),
    pytest.param(LOG.replace(MEASURE, "doAnalyses: TRAN:  Timestep too small; time = 2.1e-11\n", 1),
                 "Timestep too small", id="timestep"),
    pytest.param(LOG.replace(MEASURE, "Error: measure  first  :  failed!\n", 1),
                 "ngspice reports", id="failed-measure"),
    pytest.param(LOG.replace("@pg width nu=1.02", "@pg skip nu=1.02 "), "skipped", id="skip-in-range"),
    pytest.param(LOG.replace("nu=1.35", "nu=1.4"), "not one of the playback's", id="stray-nu"),
    pytest.param(LOG.replace("nu=1.35", "nu=1.15"), "reported twice", id="nu-twice"),
    pytest.param(LOG.replace("attempts=1", "attempts=3", 1), "attempts", id="three-attempts"),
    pytest.param(LOG.replace("second=6.8591E-11", "second=4E-11"), "crossings", id="crossings-reversed"),
    pytest.param(LOG.replace(THRESHOLD, "@pg threshold high=1 upsets_at_top=0 lower=0.1 upper=80\n"),
                 "LET_TH is no_set", id="width-without-let-th"),
    pytest.param(LOG.replace(DONE, "@pg finished\n" + DONE), "unknown tag", id="unknown-tag"),
    pytest.param(LOG + TRAN, "after the done line", id="after-done"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(PlaybackError, match=message):
        generated.read_direct(log, DECK, NU)


# ---------------------------------------------------------------------------
# Bench on a kit cell
# ---------------------------------------------------------------------------


@pytest.fixture
def corner_folder(tmp_path):
    header = tmp_path / "corner.sp"
    keys = "".join(".param nu%d=%g\n" % (index + 1, nu) for index, nu in enumerate(LOCKED_NU))
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.param vdd=0.925 cl=3.3f\n.temp 60\n.param let=70\n"
                      + keys)
    netlist = tmp_path / "cells.sp"
    netlist.write_text(kit.subcircuit("sg13g2_inv_1"))
    work = tmp_path / "work"
    work.mkdir()
    return dict(ENVIRONMENT, SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist))


def run_inverter(environment, nu, let):
    corner = generated.corner_from_environment(environment)
    cell_pins = CellPins("sg13g2_inv_1", ("A",), "Y")
    text = generated.render("sg13g2_inv_1", cell_pins, ["Y", "A", "VDD", "VSS"], {"A": 0}, 1, 1,
                            corner, nu, let)
    return generated.run_direct(corner["folder"] / DECK, text, DECK, nu)


@pytest.mark.slow
def test_bench_on_the_inverter(corner_folder, tmp_path, capsys):
    library = tmp_path / "lib"
    library.mkdir()
    shutil.copy(LIBRARY_FILE, library / "sg13g2_inv_1.set")
    arguments = argparse.Namespace(library=str(library), cells=["sg13g2_inv_1"], sizes=["1x1"])
    stream = io.StringIO()
    assert generated.main(arguments, corner_folder, stream) == 0

    printed = stream.getvalue().splitlines()
    figures = [line.split(" = ")[0] for line in printed if not line.startswith("#")]
    assert set(figures) == {"let_th_error_ratio", "width_error_ratio"}
    assert "A=1, size pair 1x1" in capsys.readouterr().err

    with open(Path(corner_folder["SIGNOFF_DIR"]) / "generated_playback.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 18 == len(figures)
    held = [row for row in rows if row["vector"] == "A=0"]
    assert [row["kind"] for row in held] == ["let_th"] + ["width"] * 8
    assert [row["nu"] for row in held[1:-1]] == ["1.02", "1.05", "1.15", "1.35", "1.55", "2.4", "3"]
    assert float(held[0]["ratio"]) == pytest.approx(0.1, abs=0.01)
    assert all(0 < float(row["ratio"]) < 1 for row in held)
    assert all(row["ratio"] == "10.0000" for row in rows if row["vector"] == "A=1")


@pytest.mark.slow
def test_short_run_is_repeated_once(corner_folder, monkeypatch):
    monkeypatch.setattr(generated, "STOP_MARGIN", 0.6)
    direct = run_inverter(corner_folder, (1.5,), 70.0)
    assert direct["points"][None][1] == pytest.approx(6843.6, rel=1e-3)
    log = (Path(corner_folder["SIGNOFF_DIR"]) / DECK / "playback_generated.out").read_text()
    assert "nu=0 let=70 " in log and "attempts=2 recovered=1" in log


@pytest.mark.slow
def test_unrecovered_run_fails(corner_folder, monkeypatch):
    monkeypatch.setattr(generated, "STOP_MARGIN", 0.2)
    with pytest.raises(PlaybackError, match="not back within 10 % of vdd"):
        run_inverter(corner_folder, (1.5,), 70.0)


@pytest.mark.slow
def test_no_set_skips_the_nu_points(corner_folder, monkeypatch):
    monkeypatch.setattr(generated, "LET_HIGH", 1.0)
    direct = run_inverter(corner_folder, (1.05, 1.5), 0.5)
    assert direct["threshold"] == "no_set"
    assert direct["points"] == {None: (0.5, "no_set")}
    assert direct["skipped"] == [1.05, 1.5]


# ---------------------------------------------------------------------------
# signoff's header
# ---------------------------------------------------------------------------


def test_header_is_included_as_signoff_wrote_it():
    corner = dict(CORNER, header=Path("build/signoff/centre/header.spice"), netlist=Path("cells.sp"))
    text = generated.render("sg13g2_inv_1", CellPins("sg13g2_inv_1", ("A",), "Y"),
                            ["Y", "A", "VDD", "VSS"], {"A": 0}, 1, 1, corner, NU, 70.0)
    assert ".include build/signoff/centre/header.spice\n" in text


def test_missing_header_fails(corner_folder, tmp_path):
    environment = dict(corner_folder, SIGNOFF_HEADER=str(tmp_path / "none.spice"))
    arguments = argparse.Namespace(library=str(CASES), cells=["sg13g2_inv_1"], sizes=["1x1"])
    with pytest.raises(PlaybackError, match="signoff's header .*none.spice not found"):
        generated.main(arguments, environment, io.StringIO())
