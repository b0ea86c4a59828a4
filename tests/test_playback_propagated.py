# ---------------------------------------------------------------------------
# test_playback_propagated.py  propagated-width playback bench and its log reader
# ---------------------------------------------------------------------------

import argparse
import csv
import io
from pathlib import Path

import pytest

from wavestrike import cli, kit, tables
from wavestrike.playback import propagated
from wavestrike.playback.common import CellPins, PlaybackError

CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "propagated_inv_1.log").read_text()
DECK = "propagated-sg13g2_inv_1-A---positive"
STUDY = {"c_out_ff": 4.5, "edge_ps": 70.0, "mu": (1.03, 1.08, 1.3), "t_in_ps": (170.0, 420.0, 1300.0)}
CORNER = {"name": "centre_0p875_75", "vdd": 0.875, "temp": 75.0}
INVERTER = CellPins("sg13g2_inv_1", ("A",), "Y")

ENVIRONMENT = {
    "SIGNOFF_DIR":     "build/signoff/centre",
    "SIGNOFF_HEADER":  "build/signoff/centre/header.spice",
    "SIGNOFF_NETLIST": "build/signoff/centre/cells.spice",
    "SIGNOFF_VDD":     "0.875",
    "SIGNOFF_TEMP":    "75",
    "SIGNOFF_CORNER":  "centre_0p875_75",
    "SIGNOFF_C_OUT":   "4.5f",
    "SIGNOFF_EDGE":    "70p",
    "SIGNOFF_MU1":     "1.03",
    "SIGNOFF_MU2":     "1.08",
    "SIGNOFF_MU3":     "1.3",
    "SIGNOFF_TIN1":    "170p",
    "SIGNOFF_TIN2":    "420p",
    "SIGNOFF_TIN3":    "1300p",
}


# ---------------------------------------------------------------------------
# Stub library
# ---------------------------------------------------------------------------


class StubLibrary:
    """The propagation interface of tables.SetLibrary, answering fixed values."""

    def __init__(self, cell, keys, t_th=86.0, t_out=100.0, edge=60.0, band=None, settings=None):
        self.cell = cell
        self.keys = list(keys)
        self.pass_thresholds = [key[:3] for key in self.keys]
        self.settings = dict(propagated.SETTINGS if settings is None else settings)
        self.band = band
        self.t_th, self.t_out, self.edge = t_th, t_out, edge

    def propagation_keys(self):
        return list(self.keys)

    def _table(self, pin, side, polarity):
        if (pin, side, polarity) not in self.pass_thresholds:
            raise tables.TableError("%s has no propagation table for %s" % (self.cell, pin))

    def lookup_pass_threshold(self, pin, side, polarity, c_out, vdd, temp, t_edge, s_t=1):
        self._table(pin, side, polarity)
        return self.t_th

    def lookup_propagated(self, pin, side, polarity, c_out, vdd, temp, t_edge, t_in, s_t=1):
        self._table(pin, side, polarity)
        if self.t_th == tables.FILTERED or t_in < self.t_th:
            return tables.FILTERED
        if self.band is not None and t_in / self.t_th < self.band:
            raise tables.BandLeftOut("inside the band")
        return tables.Propagated(t_out=self.t_out, swing=1.0, edge=self.edge)


INVERTER_KEYS = [("A", "-", "positive", "negative"), ("A", "-", "negative", "positive")]
NAND_KEYS = [("A", "B=1", "positive", "negative"), ("A", "B=1", "negative", "positive"),
             ("B", "A=1", "positive", "negative"), ("B", "A=1", "negative", "positive")]


# ---------------------------------------------------------------------------
# Error ratio
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("library, direct, past", [
    (105.1, 100.0, True),
    (104.9, 100.0, False),
    (94.9,  100.0, True),
    (95.1,  100.0, False),
    (22.01, 20.0,  True),
    (17.99, 20.0,  True),
    (21.99, 20.0,  False),
])
def test_ratio_at_its_bound(library, direct, past):
    assert (propagated.error_ratio(library, direct) > 1.0) is past


@pytest.mark.parametrize("library, direct, ratio", [
    ("filtered",      "filtered", 0.0),
    ("filtered",      40.0,       10.0),
    (40.0,            "filtered", 10.0),
    ("missing",       40.0,       10.0),
    ("mark_boundary", "filtered", 10.0),
])
def test_marks(library, direct, ratio):
    assert propagated.error_ratio(library, direct) == ratio


# ---------------------------------------------------------------------------
# Study from signoff
# ---------------------------------------------------------------------------


def test_study_from_environment():
    study = propagated.study_from_environment(ENVIRONMENT)
    assert study["c_out_ff"] == pytest.approx(4.5)
    assert study["edge_ps"] == pytest.approx(70.0)
    assert study["mu"] == pytest.approx((1.03, 1.08, 1.3))
    assert study["t_in_ps"] == pytest.approx((170.0, 420.0, 1300.0))


def test_mu_just_above_one_is_accepted():
    study = propagated.study_from_environment(dict(ENVIRONMENT, SIGNOFF_MU1="1.0001"))
    assert study["mu"][0] == pytest.approx(1.0001)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_MU1": "1"},         "must be a T_IN/T_TH above 1"),
    ({"SIGNOFF_MU2": "0.9"},       "must be a T_IN/T_TH above 1"),
    ({"SIGNOFF_MU2": "1.03"},      "SIGNOFF_MU2 '1.03' repeats SIGNOFF_MU1"),
    ({"SIGNOFF_TIN3": "170p"},     "SIGNOFF_TIN3 '170p' repeats SIGNOFF_TIN1"),
    ({"SIGNOFF_MU4": "2"},         "signoff set SIGNOFF_MU4"),
    ({"SIGNOFF_TIN4": "2n"},       "signoff set SIGNOFF_TIN4"),
    ({"SIGNOFF_MU3": "1.3x"},      "SIGNOFF_MU3 '1.3x': cannot read"),
    ({"SIGNOFF_EDGE": "70 p"},     "SIGNOFF_EDGE '70 p': cannot read"),
    ({"SIGNOFF_C_OUT": "4.5"},     "below 1 pF"),
    ({"SIGNOFF_TIN1": "6n"},       "up to 5e-09 s"),
    ({"SIGNOFF_TIN2": ""},         "did not set SIGNOFF_TIN2"),
])
def test_garbled_study_is_refused(changes, message):
    with pytest.raises(PlaybackError, match=message):
        propagated.study_from_environment(dict(ENVIRONMENT, **changes))


def test_missing_key_is_refused():
    environment = dict(ENVIRONMENT)
    del environment["SIGNOFF_MU3"]
    with pytest.raises(PlaybackError, match="did not set SIGNOFF_MU3"):
        propagated.study_from_environment(environment)


# ---------------------------------------------------------------------------
# Library checks
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("band", [None, 1.05, 1.1])
def test_band_up_to_the_limit_is_accepted(band):
    propagated.check_settings(StubLibrary("sg13g2_inv_1", INVERTER_KEYS, band=band))


def test_band_past_the_limit_is_refused():
    with pytest.raises(PlaybackError, match="band up to mu 1.1001"):
        propagated.check_settings(StubLibrary("sg13g2_inv_1", INVERTER_KEYS, band=1.1001))


@pytest.mark.parametrize("name, value", [("prop_source", "driver"), ("prop_edge_share", 0.2),
                                         ("prop_criterion", "vdd/3"), ("prop_load", "inv_1")])
def test_library_with_other_settings_is_refused(name, value):
    settings = dict(propagated.SETTINGS, **{name: value})
    with pytest.raises(PlaybackError, match="was made with %s" % name):
        propagated.check_settings(StubLibrary("sg13g2_inv_1", INVERTER_KEYS, settings=settings))


def test_library_without_propagation_tables_is_refused():
    with pytest.raises(PlaybackError, match="holds no propagation tables"):
        propagated.check_settings(StubLibrary("sg13g2_inv_1", []))


def test_library_keys_by_content_of_the_side():
    keys = propagated.library_keys(StubLibrary("sg13g2_a21oi_1", [("A1", "B1=0,A2=1", "positive",
                                                                   "negative")]), ["A1", "A2", "B1"])
    assert keys == {("A1", frozenset({("A2", 1), ("B1", 0)}), "positive"): ("B1=0,A2=1", "negative")}


@pytest.mark.parametrize("key", [("C", "B=1", "positive", "negative"),
                                 ("A", "-", "positive", "negative"),
                                 ("A", "B=2", "positive", "negative"),
                                 ("A", "B=1", "rising", "negative")])
def test_stray_library_key_is_refused(key):
    with pytest.raises(PlaybackError):
        propagated.library_keys(StubLibrary("sg13g2_nand2_1", [key]), ["A", "B"])


def test_rows_cover_every_pin_side_and_polarity():
    rows = propagated.rows_of(["A", "B"])
    assert len(rows) == 8
    assert ("A", {"B": 1}, "negative") in rows and ("B", {"A": 0}, "positive") in rows


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def test_deck_keeps_no_placeholder():
    corner = dict(CORNER, header=Path("header.spice"), netlist=Path("cells.spice"))
    text = propagated.render("sg13g2_nand2_1", CellPins("sg13g2_nand2_1", ("A", "B"), "Y"),
                             ["Y", "A", "B", "VDD", "VSS"], "B", {"A": 1}, "negative", corner, STUDY)
    assert "{{" not in text
    assert "xdut y pin_a pin_b vdd 0 sg13g2_nand2_1 m=1" in text
    assert "vpin_a pin_a 0 {vdd}" in text and "vpin_b" not in text
    assert "vpulse pin_b pin_rest pwl(" in text
    assert "cout y 0 {c_out_load}" in text and "c_out_load=4.5e-15" in text
    assert "foreach entry_v 1.03 1.08 1.3 1.7e-10 4.2e-10 1.3e-09" in text


# ---------------------------------------------------------------------------
# Direct log
# ---------------------------------------------------------------------------


def test_partial_edge_by_hand():
    # 0.4 * 0.875 V * 40 ps / (0.6 V - 0.4375 V)
    assert propagated.partial_edge(0.875, 40.0, 0.6) == pytest.approx(86.153846)
    with pytest.raises(ValueError):
        propagated.partial_edge(0.875, 40.0, 0.4375)


def test_read_direct_on_a_recorded_log():
    direct = propagated.read_direct(LOG, DECK, STUDY)
    assert direct["sensitised"] and direct["high"]
    assert direct["threshold"] == pytest.approx(86.3784)
    points = direct["points"]
    assert sorted(points) == list(range(6))
    assert points[0]["t_in"] == pytest.approx(1.03 * 86.3784, rel=1e-5)
    assert points[0]["t_out"] == pytest.approx(182.495 - 141.734)

    # a partial swing, its edge from T_OUT and the peak excursion
    peak = 0.875 - 0.401031
    assert points[0]["edge"] == pytest.approx(0.4 * 0.875 * 40.761 / (peak - 0.4375))

    # a full swing, the mean of its leading and trailing 10 % to 90 % times
    assert points[3]["edge"] == pytest.approx(((160.599 - 104.335) + (343.34 - 274.198)) / 2)
    assert propagated.output_of(direct) == "negative"


def test_read_direct_filtered_threshold_skips_the_mu_points():
    head = LOG[:LOG.index("@pp threshold")]
    tail = LOG[LOG.index("@pp point index=3"):]
    log = (head + "@pp threshold passes_at_top=0 lower=1e-12 upper=5e-09\n"
           + "".join("@pp skip index=%d\n" % index for index in range(3)) + tail)
    direct = propagated.read_direct(log, DECK, STUDY)
    assert direct["threshold"] == "filtered"
    assert direct["skipped"] == [0, 1, 2]


def test_insensitive_deck():
    log = "@pp op vdd=0.875 rest=0.875 flipped=0.874\n@pp insensitive\n@pp done\n"
    assert propagated.read_direct(log, DECK, STUDY)["sensitised"] is False


THRESHOLD = "@pp threshold passes_at_top=1 lower=8.63335E-11 upper=8.63784E-11\n"
POINT_0 = LOG[LOG.index("@pp point index=0"):].splitlines()[0] + "\n"


@pytest.mark.parametrize("log, message", [
    pytest.param(LOG.replace("@pp done", ""), "incomplete", id="no-done"),
    pytest.param(LOG.replace(THRESHOLD, ""), "point before T_TH", id="no-threshold"),
    pytest.param(LOG[:LOG.index("@pp point index=4")] + "@pp done\n", "settles 4 of 6",
                 id="missing-points"),
    pytest.param(LOG.replace("crossed=1 first=1.41734E-10", "crossed=1 first"),
                 "field first has no value", id="garbled"),
    pytest.param(LOG.replace("extreme=0.401031", "extreme=0.4O1031"), "unreadable",
                 id="unreadable-number"),
    pytest.param(LOG.replace("attempts=1 recovered=1 extreme=0.401031",
                             "attempts=2 recovered=0 extreme=0.401031"),
                 "not back within 10 % of vdd", id="unrecovered"),
    pytest.param(LOG.replace(POINT_0, "doAnalyses: TRAN:  Timestep too small; time = 2.1e-11\n"),
                 "Timestep too small", id="timestep"),
    pytest.param(LOG.replace(POINT_0, POINT_0 + "@pp skip index=3\n"), "reported twice|never skipped",
                 id="absolute-skipped"),
    pytest.param(LOG.replace("index=5", "index=6"), "not one of the deck's points", id="stray-index"),
    pytest.param(LOG.replace("t_in=1.7e-10", "t_in=1.8e-10"), "where the point asks", id="wrong-t-in"),
    pytest.param(LOG.replace("upper=8.63784E-11", "upper=5E-09").replace(
        "lower=8.63335E-11", "lower=1E-12"), "below the bisection's low end", id="below-range"),
    pytest.param(LOG.replace("full=1 lead_start=1.04335E-10", "full=0 lead_start=1.04335E-10", 1),
                 "full=0 with a swing", id="full-flag"),
    pytest.param(LOG.replace("reached=5.6075E-09", "reached=3E-09"), "stopped at 3E-09",
                 id="short-tran"),
    pytest.param(LOG.replace("@pp done", "@pp finished\n@pp done"), "unknown tag", id="unknown-tag"),
    pytest.param(LOG + "@pp insensitive\n", "after the done line", id="after-done"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(PlaybackError, match=message):
        propagated.read_direct(log, DECK, STUDY)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def inverter_rows(library):
    direct = propagated.read_direct(LOG, DECK, STUDY)
    keys = propagated.library_keys(library, ["A"])
    return propagated.compare(library, keys, "sg13g2_inv_1", "A", {}, "positive", CORNER, STUDY, direct)


def test_rows_of_a_deck():
    rows = inverter_rows(StubLibrary("sg13g2_inv_1", INVERTER_KEYS, t_th=86.3784 * 1.0499))
    assert [row["kind"] for row in rows] == ["t_th"] + ["t_out", "edge"] * 6
    assert 0.99 < float(rows[0]["ratio"]) < 1.0
    assert rows[1]["mu"] == "1.03" and rows[7]["mu"] == "" and rows[7]["t_in_ps"] == "170"
    assert all(row["scored"] == "yes" and row["output"] == "negative" for row in rows)


def test_band_points_are_left_out_and_printed_without_a_figure():
    rows = inverter_rows(StubLibrary("sg13g2_inv_1", INVERTER_KEYS, t_th=86.3784, band=1.1))
    band = [row for row in rows if row["scored"] == "band"]
    assert [(row["kind"], row["mu"]) for row in band] == [("t_out", "1.03"), ("edge", "1.03"),
                                                          ("t_out", "1.08"), ("edge", "1.08")]
    assert all(row["ratio"] == "" and row["library"] == "band" for row in band)

    stream = io.StringIO()
    propagated.write_rows(rows, stream)
    printed = stream.getvalue().splitlines()
    left_out = [line for line in printed if line.startswith("# band left out")]
    assert left_out[0] == "# band left out: sg13g2_inv_1 A - positive mu 1.03 t_in 88.9698 direct T_OUT 40.761 ps"
    assert len(left_out) == 4 and not any("=" in line for line in left_out)
    assert sum(1 for line in printed if " = " in line) == len(rows) - 4


def test_missing_table_scores_ten():
    rows = inverter_rows(StubLibrary("sg13g2_inv_1", INVERTER_KEYS[1:]))
    assert all(row["library"] == "missing" and row["ratio"] == "10.0000" for row in rows)


def test_other_output_polarity_scores_ten():
    keys = [("A", "-", "positive", "positive"), INVERTER_KEYS[1]]
    rows = inverter_rows(StubLibrary("sg13g2_inv_1", keys, t_th=86.3784))
    assert all(row["ratio"] == "10.0000" for row in rows)


def test_library_filtered_against_a_direct_width():
    rows = inverter_rows(StubLibrary("sg13g2_inv_1", INVERTER_KEYS, t_th=200.0))
    mu_rows = [row for row in rows if row["mu"]]
    assert all(row["library"] == "filtered" and row["ratio"] == "10.0000" for row in mu_rows)


def test_a_figure_without_points_fails():
    rows = inverter_rows(StubLibrary("sg13g2_inv_1", INVERTER_KEYS, t_th=86.3784, band=1.1))
    propagated.check_figures(rows, STUDY)
    with pytest.raises(PlaybackError, match="width_error_ratio, edge_error_ratio"):
        propagated.check_figures([row for row in rows if row["kind"] == "t_th" or row["scored"] == "band"],
                                 STUDY)


def test_cli_refuses_sizes_of_the_propagated_playback(capsys):
    assert cli.main(["playback", "propagated", "--library", "nowhere", "--cells", "sg13g2_inv_1",
                     "--sizes", "1x1"]) == 2
    assert "takes no --sizes" in capsys.readouterr().err
    assert cli.main(["playback", "qcrit", "--library", "nowhere", "--cells", "sg13g2_inv_1"]) == 2
    assert "needs --sizes" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Bench on kit cells
# ---------------------------------------------------------------------------


@pytest.fixture
def corner_folder(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 75\n.param vdd=0.875\n"
                      ".param c_out=4.5f edge=70p mu1=1.03 mu2=1.08 mu3=1.3\n"
                      ".param tin1=170p tin2=420p tin3=1300p\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(kit.subcircuit("sg13g2_inv_1") + kit.subcircuit("sg13g2_nand2_1"))
    work = tmp_path / "work"
    work.mkdir()
    return dict(ENVIRONMENT, SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist))


@pytest.mark.slow
def test_width_against_the_deck_own_threshold(corner_folder):
    corner = propagated.corner_from_environment(corner_folder, load=None)

    def run(study, name):
        text = propagated.render("sg13g2_inv_1", INVERTER, ["Y", "A", "VDD", "VSS"], "A", {},
                                 "positive", corner, study)
        return propagated.run_direct(corner["folder"] / name, text, name, study)

    threshold = run(STUDY, "first")["threshold"]
    around = dict(STUDY, t_in_ps=(threshold * 0.998, threshold * 1.002, 1300.0))
    points = run(around, "second")["points"]
    assert points[3]["t_out"] == "filtered"
    assert 0 < points[4]["t_out"] < 0.2 * threshold


@pytest.mark.slow
def test_bench_on_two_cells(corner_folder, monkeypatch):
    stubs = {"sg13g2_inv_1": StubLibrary("sg13g2_inv_1", INVERTER_KEYS),
             "sg13g2_nand2_1": StubLibrary("sg13g2_nand2_1", NAND_KEYS)}
    monkeypatch.setattr(propagated, "read_library", lambda folder, cell: stubs[cell])
    arguments = argparse.Namespace(library="stub", cells=list(stubs))
    stream = io.StringIO()
    assert propagated.main(arguments, corner_folder, stream) == 0

    with open(Path(corner_folder["SIGNOFF_DIR"]) / "propagated_playback.csv") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
    assert tuple(reader.fieldnames) == propagated.COLUMNS
    assert len(rows) == 6 * 13
    assert {(row["cell"], row["pin"], row["side"]) for row in rows} == {
        ("sg13g2_inv_1", "A", "-"), ("sg13g2_nand2_1", "A", "B=1"), ("sg13g2_nand2_1", "B", "A=1")}
    figures = {line.split(" = ")[0] for line in stream.getvalue().splitlines() if " = " in line}
    assert figures == set(propagated.FIGURES.values())
