# ---------------------------------------------------------------------------
# test_playback_compare.py  playback error ratio, corner and log reading
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

import pytest

from wavestrike import kit, tables
from wavestrike.playback import common, qcrit
from wavestrike.playback.common import PlaybackError

DECK = "sg13g2_inv_1-A0-st1-sl1"

ENVIRONMENT = {
    "SIGNOFF_DIR":     "build/signoff/cold_low",
    "SIGNOFF_HEADER":  "build/signoff/cold_low/corner.sp",
    "SIGNOFF_NETLIST": "build/signoff/cold_low/cells.sp",
    "SIGNOFF_VDD":     "0.825",
    "SIGNOFF_TEMP":    "-10",
    "SIGNOFF_CL":      "3.3f",
    "SIGNOFF_CORNER":  "cold_low",
}


# ---------------------------------------------------------------------------
# Error ratio
# ---------------------------------------------------------------------------


def test_ratio_above_the_floor():
    assert qcrit.error_ratio(20.0, 19.5) == pytest.approx(0.5 / 0.39)


def test_ratio_below_the_floor():
    assert qcrit.error_ratio(3.05, 3.0) == pytest.approx(0.05 / 0.1)


@pytest.mark.parametrize("library, direct, past", [
    (20.4 + 1e-4, 20.0, True),
    (20.4 - 1e-4, 20.0, False),
    (19.6 - 1e-4, 20.0, True),
    (19.6 + 1e-4, 20.0, False),
    (3.1 + 1e-4,  3.0,  True),
    (3.1 - 1e-4,  3.0,  False),
    (2.9 - 1e-4,  3.0,  True),
    (2.9 + 1e-4,  3.0,  False),
])
def test_ratio_at_the_limit(library, direct, past):
    ratio = qcrit.error_ratio(library, direct)
    assert ratio == pytest.approx(1.0, abs=2e-3)
    assert (ratio > 1.0) is past


@pytest.mark.parametrize("library, direct", [
    ("no_upset",      14.2),
    (14.2,            "no_upset"),
    ("below_range",   0.09),
    (0.09,            "below_range"),
    ("no_upset",      "below_range"),
    ("mark_boundary", 14.2),
])
def test_mark_against_anything_else_scores_ten(library, direct):
    assert qcrit.error_ratio(library, direct) == 10.0


@pytest.mark.parametrize("mark", ["no_upset", "below_range"])
def test_equal_marks_score_zero(mark):
    assert qcrit.error_ratio(mark, mark) == 0.0


def test_library_above_and_below_direct_score_alike():
    above = qcrit.error_ratio(20.5, 20.0)
    below = qcrit.error_ratio(19.5, 20.0)
    assert above == pytest.approx(below)
    assert above == pytest.approx(0.5 / 0.4)


@pytest.mark.parametrize("library", [15.0e-3, 15.0e3], ids=["pc-as-fc", "ac-as-fc"])
def test_unit_error_is_caught(library):
    assert qcrit.error_ratio(library, 15.0) > 10.0


# ---------------------------------------------------------------------------
# Numbers and corner
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("text, value", [
    ("3.3f",   3.3e-15),
    ("0.825",  0.825),
    ("1e-15",  1e-15),
    ("-10",    -10.0),
    ("3.3fF",  3.3e-15),
    (" 2.5p ", 2.5e-12),
    pytest.param("3.3F", 3.3e-15, id="upper-case-scale"),
])
def test_spice_number(text, value):
    assert common.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["abc", "3.3x", "", "1.2.3", "f"])
def test_garbled_number_fails(text):
    with pytest.raises(PlaybackError, match="cannot read"):
        common.spice_number(text)


def test_corner_from_environment():
    corner = common.corner_from_environment(ENVIRONMENT)
    assert corner["cl_ff"] == pytest.approx(3.3)
    assert corner["vdd"] == 0.825
    assert corner["temp"] == -10.0
    assert corner["name"] == "cold_low"
    assert corner["netlist"].name == "cells.sp"


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CL"])
@pytest.mark.parametrize("blank", [False, True], ids=["absent", "empty"])
def test_missing_variable_is_named(name, blank):
    environment = dict(ENVIRONMENT)
    if blank:
        environment[name] = ""
    else:
        del environment[name]
    with pytest.raises(PlaybackError, match=name):
        common.corner_from_environment(environment)


def test_corner_on_a_library_node_beside_marks():
    axes = ((2.0, 3.6, 5.0), (0.8, 1.0, 1.2), (-40.0, 25.0, 125.0))
    values = {}
    for i in range(3):
        for j in range(3):
            for k in range(3):
                values[(i, j, k)] = "no_upset" if i == 0 else 10.0 + i + j + k
    table = tables.QcritTable("A=0", 1, "opposing", "n", 1, 1, values)
    library = tables.SetLibrary("sg13g2_inv_1", axes, [table])

    corner = common.corner_from_environment(dict(ENVIRONMENT, SIGNOFF_CL="3.6f",
                                                   SIGNOFF_VDD="1", SIGNOFF_TEMP="25"))
    assert library.lookup("A=0", "opposing", corner["cl_ff"], corner["vdd"], corner["temp"]) == 13.0


# ---------------------------------------------------------------------------
# Direct log
# ---------------------------------------------------------------------------

HEAD = """\

Circuit: * playback_qcrit.sp  direct critical charge of sg13g2_inv_1 at A=0, s_t=1 s_l=1

Doing analysis at TEMP = -10.000000 and TNOM = 27.000000

No. of Data Rows : 1
@pb op vout=8.249998e-01
"""

TRAN = "@pb tran reached=1.000000e-09 stop=1e-09\n"
OPPOSING = "@pb strike toward=1 high=1 upsets_at_top=1 lower=1.19824e-14 upper=1.2e-14\n"
REINFORCING = "@pb strike toward=-1 high=1 upsets_at_top=0 lower=1e-16 upper=2e-12\n"
DONE = "@pb done\n"

MEASURE = "extreme             =  1.226781e-01 at=  2.156000e-11\n"
LOG = HEAD + (TRAN + MEASURE) * 3 + OPPOSING + TRAN + REINFORCING + DONE


def test_read_direct():
    direct = qcrit.read_direct(LOG, DECK)
    assert sorted(direct) == ["opposing", "reinforcing"]
    assert direct["opposing"] == (1, pytest.approx(12.0))
    assert direct["reinforcing"] == (1, "no_upset")


def test_read_direct_below_range():
    opposing = "@pb strike toward=1 high=0 upsets_at_top=1 lower=1e-16 upper=1.0183e-16\n"
    reinforcing = "@pb strike toward=-1 high=0 upsets_at_top=1 lower=3.1e-14 upper=3.12e-14\n"
    direct = qcrit.read_direct(HEAD + TRAN + opposing + TRAN + reinforcing + DONE, DECK)
    assert direct["opposing"] == (0, "below_range")
    assert direct["reinforcing"] == (0, pytest.approx(31.2))


@pytest.mark.parametrize("log, message", [
    pytest.param(LOG.replace(MEASURE, "doAnalyses: TRAN:  Timestep too small; time = 2.1e-11, "
                             "timestep = 1.25e-22: trouble with node \"y\"\n", 1),
                 "Timestep too small", id="timestep"),
    pytest.param(LOG.replace(DONE, ""), "incomplete", id="no-done"),
    pytest.param(LOG.replace(TRAN, "@pb tran reached=4.375e-10 stop=1e-09\n", 1),
                 "stopped at 4.375e-10", id="short-tran"),
    pytest.param(LOG.replace(OPPOSING, ""), "incomplete", id="no-opposing"),
    pytest.param(LOG.replace(REINFORCING, ""), "incomplete", id="no-reinforcing"),
    pytest.param(LOG.replace(REINFORCING, OPPOSING), "reported twice", id="opposing-twice"),
    pytest.param(LOG.replace(DONE, "@pb finished\n" + DONE), "unknown tag", id="unknown-tag"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(PlaybackError, match=message):
        qcrit.read_direct(log, DECK)


@pytest.mark.parametrize("high, final, crossed", [
    ("1", "4.12e-01", True), ("1", "4.125e-01", True), ("1", "4.13e-01", False),
    ("0", "4.13e-01", True), ("0", "4.125e-01", True), ("0", "4.12e-01", False)])
def test_run_may_end_early_only_past_half(high, final, crossed):
    early = "@pb tran reached=6.2e-11 stop=1e-09 final=%s half=0.4125 high=%s\n" % (final, high)
    log = LOG.replace(TRAN, early, 1)
    if crossed:
        assert qcrit.read_direct(log, DECK)["opposing"] == (1, pytest.approx(12.0))
    else:
        with pytest.raises(PlaybackError, match="stopped at 6.2e-11"):
            qcrit.read_direct(log, DECK)


def test_early_end_with_a_garbled_level_fails():
    early = "@pb tran reached=6.2e-11 stop=1e-09 final=0.3 half=0.4125 high=2\n"
    with pytest.raises(PlaybackError, match="high must be 0 or 1"):
        qcrit.read_direct(LOG.replace(TRAN, early, 1), DECK)


@pytest.mark.parametrize("log", [
    pytest.param(LOG.replace(" upsets_at_top=1", ""), id="strike-without-field"),
    pytest.param(LOG.replace("upper=1.2e-14", "upper=1.2x-14"), id="strike-unreadable"),
    pytest.param(LOG.replace(" reached=1.000000e-09", "", 1), id="tran-without-field"),
])
def test_garbled_tag_line_fails(log):
    with pytest.raises(PlaybackError):
        qcrit.read_direct(log, DECK)


# ---------------------------------------------------------------------------
# One playback row
# ---------------------------------------------------------------------------

LIBRARY_FILE = Path(__file__).resolve().parent / "cases" / "tables" / "sg13g2_inv_1.set"
NODE = {"name": "node", "cl_ff": 2.0, "vdd": 1.2, "temp": 25.0}


def test_compare_on_a_node_by_hand():
    library = tables.read_library(LIBRARY_FILE)
    direct = {"opposing": (1, 19.0), "reinforcing": (1, "no_upset")}
    row = qcrit.compare(library, "A=0", "opposing", 1, 1, NODE, direct)
    assert float(row["ratio"]) == pytest.approx(abs(19.459 - 19.0) / (0.02 * 19.0), abs=1e-4)
    row = qcrit.compare(library, "A=0", "reinforcing", 1, 1, NODE, direct)
    assert float(row["ratio"]) == 0.0


def test_compare_missing_table_scores_as_a_wrong_mark():
    library = tables.read_library(LIBRARY_FILE)
    library.tables = [t for t in library.tables if t.vector != "A=1"]
    direct = {"opposing": (0, 24.0), "reinforcing": (0, "no_upset")}
    for strike in ("opposing", "reinforcing"):
        row = qcrit.compare(library, "A=1", strike, 1, 1, NODE, direct)
        assert row["library_fc"] == "missing"
        assert float(row["ratio"]) == qcrit.MARK_RATIO


def test_compare_state_against_library_scores_as_a_wrong_mark():
    library = tables.read_library(LIBRARY_FILE)
    direct = {"opposing": (0, 19.459), "reinforcing": (0, "no_upset")}
    for strike in ("opposing", "reinforcing"):
        row = qcrit.compare(library, "A=0", strike, 1, 1, NODE, direct)
        assert float(row["ratio"]) == qcrit.MARK_RATIO


def test_compare_outside_grid_is_refused():
    library = tables.read_library(LIBRARY_FILE)
    direct = {"opposing": (1, 19.0), "reinforcing": (1, "no_upset")}
    corner = dict(NODE, vdd=1.25)
    with pytest.raises(tables.OutsideGrid):
        qcrit.compare(library, "A=0", "opposing", 1, 1, corner, direct)


# ---------------------------------------------------------------------------
# Own enumeration of input vectors
# ---------------------------------------------------------------------------

NETLIST = """\
* two cells as signoff writes them
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_mux2_1 X A0 A1
+ S VDD VSS
XN0 X S VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""


def test_netlist_ports_in_port_order():
    assert common.netlist_ports(NETLIST, "sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert common.netlist_ports(NETLIST, "sg13g2_mux2_1") == ["X", "A0", "A1", "S", "VDD", "VSS"]


def test_netlist_without_the_cell_fails():
    with pytest.raises(PlaybackError, match="no subcircuit sg13g2_nand2_1"):
        common.netlist_ports(NETLIST, "sg13g2_nand2_1")


def test_every_combination_of_the_netlist_inputs():
    cell_pins = common.CellPins("sg13g2_mux2_1", ("S", "A1", "A0"), "X")
    pins = common.input_pins("sg13g2_mux2_1", NETLIST, cell_pins)
    assert pins == ["A0", "A1", "S"]
    vectors = common.every_vector(pins)
    assert len(vectors) == 8
    assert len({common.name_vector(vector) for vector in vectors}) == 8
    assert vectors[0] == {"A0": 0, "A1": 0, "S": 0}
    assert vectors[-1] == {"A0": 1, "A1": 1, "S": 1}


@pytest.mark.parametrize("cell_pins, message", [
    (common.CellPins("sg13g2_inv_1", ("A", "B"), "Y"), "differ from the Liberty inputs"),
    (common.CellPins("sg13g2_inv_1", (), "Y"), "differ from the Liberty inputs"),
    (common.CellPins("sg13g2_inv_1", ("A",), "Z"), "output Z is not a port"),
    pytest.param(common.CellPins("sg13g2_inv_1", ("Y",), "A"), "drives Y from a transistor channel, "
                 "where Liberty names the output A", id="output-and-input-swapped"),
])
def test_netlist_and_liberty_pins_must_agree(cell_pins, message):
    with pytest.raises(PlaybackError, match=message):
        common.input_pins("sg13g2_inv_1", NETLIST, cell_pins)


def test_channel_ports_of_the_kit_cells():
    from wavestrike import kit

    netlist = kit.stdcell_spice().read_text()
    assert common.channel_ports(netlist, "sg13g2_mux2_1") == {"X", "VDD", "VSS"}
    assert common.channel_ports(netlist, "sg13g2_buf_4") == {"X", "VDD", "VSS"}
    with pytest.raises(PlaybackError, match="no subcircuit sg13g2_nokit_1"):
        common.channel_ports(netlist, "sg13g2_nokit_1")


def test_vector_without_a_table_is_kept_for_playback():
    library = tables.read_library(LIBRARY_FILE)
    library.tables = [t for t in library.tables if t.vector != "A=1"]
    vectors = common.every_vector(["A"])
    assert common.library_vectors(library, vectors, library.tables) == ["A=0", None]


def test_library_vectors_match_in_any_pin_order():
    library = tables.read_library(LIBRARY_FILE)
    for table in library.tables:
        table.vector = table.vector + " B=1"
    vectors = common.every_vector(["B", "A"])
    assert common.library_vectors(library, vectors, library.tables) == [None, None, "A=0 B=1", "A=1 B=1"]


@pytest.mark.parametrize("vector, message", [
    ("A=0 C=1", "no combination"),
    ("A=2", "unreadable"),
    ("A=0 A=1", "unreadable"),
])
def test_stray_library_vector_fails(vector, message):
    library = tables.read_library(LIBRARY_FILE)
    library.tables[0].vector = vector
    with pytest.raises(PlaybackError, match=message):
        common.library_vectors(library, common.every_vector(["A"]), library.tables)


# ---------------------------------------------------------------------------
# Study settings and size pairs
# ---------------------------------------------------------------------------


def test_library_with_the_playback_settings_is_accepted():
    qcrit.check_settings(tables.read_library(LIBRARY_FILE))


@pytest.mark.parametrize("name, value", [
    ("tau_fall", 46e-12),
    ("tau_rise", 5.5e-12),
    ("load", "sg13g2_inv_2"),
    ("criterion", "vdd/3"),
])
def test_library_with_other_settings_is_refused(name, value):
    library = tables.read_library(LIBRARY_FILE)
    library.settings[name] = value
    with pytest.raises(PlaybackError, match="made with %s = " % name):
        qcrit.check_settings(library)


def test_library_without_a_setting_is_refused():
    library = tables.read_library(LIBRARY_FILE)
    del library.settings["criterion"]
    with pytest.raises(PlaybackError, match="no setting criterion"):
        qcrit.check_settings(library)


CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]


def test_size_pairs_of_every_cell_and_of_one():
    sizes = common.parse_sizes(["1x1", "sg13g2_inv_1:2x4"], CELLS)
    assert sizes == {"sg13g2_inv_1": [(1, 1), (2, 4)], "sg13g2_nand2_1": [(1, 1)]}
    assert common.parse_sizes(["4x2"], CELLS)["sg13g2_nand2_1"] == [(4, 2)]


@pytest.mark.parametrize("words", [["1-1"], ["x1"], ["1x1", "1x1"], ["2x4x1"],
                                   ["1x1", "sg13g2_inv_1:1x1"], ["sg13g2_nor2_2:1x1"],
                                   ["sg13g2_inv_1:"], [":1x1"]])
def test_garbled_size_pairs_fail(words):
    with pytest.raises(PlaybackError):
        common.parse_sizes(words, CELLS)


# ---------------------------------------------------------------------------
# Tables the library lacks
# ---------------------------------------------------------------------------

def missing(library, sizes):
    vectors = common.every_vector(["A"])
    return qcrit.missing_tables(library, vectors, common.library_vectors(library, vectors, library.tables), sizes)


def test_complete_library_lacks_no_table():
    library = tables.read_library(LIBRARY_FILE)
    assert missing(library, [(1, 1)]) == []


def test_library_without_a_vector_is_named():
    library = tables.read_library(LIBRARY_FILE)
    library.tables = [t for t in library.tables if t.vector != "A=1"]
    lines = missing(library, [(1, 1)])
    assert lines == ["sg13g2_inv_1.set holds no table for A=1, opposing strike, size pair 1x1",
                     "sg13g2_inv_1.set holds no table for A=1, reinforcing strike, size pair 1x1"]


def test_library_without_a_size_pair_is_named():
    library = tables.read_library(LIBRARY_FILE)
    lines = missing(library, [(1, 1), (2, 4)])
    assert len(lines) == 4
    assert all("size pair 2x4" in line for line in lines)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("  2 1 : ", "  2 1 :: ", 1), "unreadable"),
    (lambda text: text.replace("axis temp C -40 25 125", "axis temp C -40 125 25"), "rise"),
    (lambda text: text[:text.rindex("end")], "no end"),
])
def test_library_bench_fails_on_a_garbled_library(tmp_path, damage, message):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(kit.subcircuit("sg13g2_inv_1"))
    library = tmp_path / "lib"
    library.mkdir()
    (library / "sg13g2_inv_1.set").write_text(damage(LIBRARY_FILE.read_text()))
    environment = dict(ENVIRONMENT, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist))
    arguments = argparse.Namespace(library=str(library), cells=["sg13g2_inv_1"], sizes=["1x1"])
    with pytest.raises(tables.TableError, match=message):
        qcrit.main(arguments, environment)
