# ---------------------------------------------------------------------------
# test_playback_pins.py  the playbacks' own reader of Liberty pins
# ---------------------------------------------------------------------------

import argparse
import csv
import io
import shutil
from pathlib import Path

import pytest

from wavestrike import kit
from wavestrike.playback import common, generated, qcrit
from wavestrike.playback.common import PlaybackError

CASES = Path(__file__).resolve().parent / "cases"
PINS = CASES / "pins.lib"
TABLES = CASES / "tables"


def case_text():
    return PINS.read_text()


def pins_of(text, cells):
    return common.liberty_pins(text, cells, "pins.lib")


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------


def test_pins_of_the_case_library():
    pins = pins_of(case_text(), ["sg13g2_inv_1", "sg13g2_mux2_1"])
    assert pins["sg13g2_inv_1"] == common.CellPins("sg13g2_inv_1", ("A",), "Y")
    assert pins["sg13g2_mux2_1"] == common.CellPins("sg13g2_mux2_1", ("A0", "A1", "S"), "X")


def test_comments_and_continued_lines_are_read():
    tokens = [token for token, _ in common.liberty_tokens(case_text(), "pins.lib")]
    assert not any(token.startswith("/*") or "\\" in token for token in tokens)
    index = tokens.index('"0.011, 0.032"')
    assert tokens[index:index + 4] == ['"0.011, 0.032"', ",", '"0.024, 0.047"', ")"]


def test_missing_cell_fails():
    with pytest.raises(PlaybackError, match="pins.lib holds no cell sg13g2_nand2_1"):
        pins_of(case_text(), ["sg13g2_inv_1", "sg13g2_nand2_1"])


@pytest.mark.parametrize("cell, message", [
    ("ws_two_outputs",   r"ws_two_outputs has 2 output pins \(Q, QN\), the playback needs exactly one"),
    ("ws_no_output",     r"ws_no_output has 0 output pins, the playback needs exactly one"),
    ("ws_bidirectional", r"pin Z of ws_bidirectional is inout"),
])
def test_cell_without_exactly_one_output_fails(cell, message):
    with pytest.raises(PlaybackError, match=message):
        pins_of(case_text(), [cell])


def test_cell_given_twice_fails():
    text = case_text()
    start = text.index("  cell (ws_no_output)")
    block = text[start:text.index("  cell (ws_bidirectional)")]
    with pytest.raises(PlaybackError, match="holds cell ws_no_output twice, on lines 71 and 77"):
        pins_of(text.replace(block, block * 2), ["ws_no_output"])


@pytest.mark.parametrize("old, new, message", [
    ("pin (S) {\n      direction : input;\n", "pin (S) {\n", "pin S of sg13g2_mux2_1 states 0 directions"),
    ("pin (S) {\n      direction : input;\n", "pin (S) {\n      direction : input;\n"
     "      direction : output;\n", "pin S of sg13g2_mux2_1 states 2 directions"),
    ("pin (A1) {", "pin (A0) {", "sg13g2_mux2_1 has pin A0 twice"),
    ("pin (S) {", "pin (S, T) {", "pin group of sg13g2_mux2_1 with 2 names"),
    ("pin (S) {", "bus (S) {", "sg13g2_mux2_1 has a bus group"),
])
def test_unreadable_pins_fail(old, new, message):
    with pytest.raises(PlaybackError, match=message):
        pins_of(case_text().replace(old, new), ["sg13g2_mux2_1"])


@pytest.mark.parametrize("damage, message", [
    pytest.param(lambda text: text.rstrip()[:-1], "pins.lib ends inside library", id="no-closing-brace"),
    pytest.param(lambda text: text.replace("    pin (A0) {\n      direction : input;\n    }\n",
                                           "    pin (A0) {\n      direction : input;\n"),
                 "ends inside library", id="pin-left-open"),
    pytest.param(lambda text: text.replace("direction : input;\n      capacitance",
                                           "direction : input\n      capacitance"),
                 r"line 36: attribute direction is not NAME : VALUE ;", id="no-semicolon"),
    pytest.param(lambda text: text.replace("direction : output;", "direction output;", 1),
                 r"line 43: direction is followed by 'output'", id="no-colon"),
    pytest.param(lambda text: text.replace('function : "!A";', 'function : "!A;'),
                 "pins.lib", id="open-string"),
    pytest.param(lambda text: text + "/* left open\n", "line 86: comment is never closed",
                 id="open-comment"),
    pytest.param(lambda text: text.replace('0.032", \\\n', '0.032", \\ \n'), r"line 30: stray \\",
                 id="stray-backslash"),
    pytest.param(lambda text: text.replace("pin (X) {", "pin (X Y) {"), "line 42: garbled arguments of pin",
                 id="arguments-without-comma"),
    pytest.param(lambda text: text.replace("pin (X) {", "pin (X,) {"), "garbled arguments of pin",
                 id="trailing-comma"),
    pytest.param(lambda text: text.replace("timing () {", "timing () ["), "followed by '\\['",
                 id="bracket"),
    pytest.param(lambda text: text + "cell (ws_stray) {\n}\n", "line 86: 'cell' after the library group",
                 id="after-library"),
    pytest.param(lambda text: text.replace("library (ws_pins)", "library ws_pins"),
                 r"does not begin with library \(NAME\) \{", id="no-library"),
    pytest.param(lambda text: "", r"does not begin with library", id="empty"),
])
def test_garbled_liberty_fails(damage, message):
    with pytest.raises(PlaybackError, match=message):
        pins_of(damage(case_text()), ["sg13g2_inv_1"])


def test_kit_pins_of_the_cell_set():
    pins = common.typical_pins(list(kit.CELL_SET))
    assert {cell: (pins[cell].inputs, pins[cell].output) for cell in kit.CELL_SET} == {
        "sg13g2_inv_1":   (("A",), "Y"),
        "sg13g2_nand2_1": (("A", "B"), "Y"),
        "sg13g2_nor2_2":  (("A", "B"), "Y"),
        "sg13g2_a21oi_1": (("A1", "A2", "B1"), "Y"),
        "sg13g2_mux2_1":  (("A0", "A1", "S"), "X"),
        "sg13g2_xnor2_1": (("A", "B"), "Y"),
        "sg13g2_buf_4":   (("A",), "X"),
    }


def test_kit_without_the_cell_fails():
    with pytest.raises(PlaybackError, match="holds no cell sg13g2_nokit_1"):
        common.typical_pins(["sg13g2_inv_1", "sg13g2_nokit_1"])


# ---------------------------------------------------------------------------
# Both benches take their pins from this reader
# ---------------------------------------------------------------------------

FIXTURE_LINE = "xdut y pin_a vdd 0 sg13g2_inv_1 m=1"


class Recorded(Exception):
    pass


def refuse(cells, *rest):
    raise AssertionError("the playback called kit.cell_functions")


def swap(cells, *rest):
    return {cell: kit.CellFunction(cell, ("Y",), "A", "!Y") for cell in cells}


def bench_environment(tmp_path, vdd, temp, cl):
    nu = ("1.02", "1.05", "1.15", "1.35", "1.55", "2.4", "3")
    header = tmp_path / "corner.sp"
    keys = "".join(".param nu%d=%s\n" % (index + 1, value) for index, value in enumerate(nu))
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.param vdd=%s cl=%s\n.temp %s\n.param let=70\n"
                      % (vdd, cl, temp) + keys)
    netlist = tmp_path / "cells.sp"
    netlist.write_text(kit.subcircuit("sg13g2_inv_1"))
    work = tmp_path / "work"
    work.mkdir()
    environment = {
        "SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_CL": cl, "SIGNOFF_CORNER": "centre",
        "SIGNOFF_LET": "70",
    }
    for index, value in enumerate(nu):
        environment["SIGNOFF_NU%d" % (index + 1)] = value
    return environment


def library_folder(tmp_path, case):
    folder = tmp_path / ("lib_" + case.stem)
    folder.mkdir()
    shutil.copy(case, folder / "sg13g2_inv_1.set")
    return str(folder)


@pytest.mark.parametrize("stand_in", [refuse, swap], ids=["refused", "swapped"])
@pytest.mark.parametrize("module, case", [(qcrit, "sg13g2_inv_1.set"),
                                          (generated, "sg13g2_inv_1_generated.set")],
                         ids=["qcrit", "generated"])
def test_benches_place_y_by_their_own_reader(tmp_path, monkeypatch, stand_in, module, case):
    bench = bench_environment(tmp_path, "0.925", "60", "3.3f")
    monkeypatch.setattr(kit, "cell_functions", stand_in)
    decks = {}

    def record(folder, text, name, *rest):
        decks[name] = text
        raise Recorded(name)

    monkeypatch.setattr(module, "run_direct", record)
    arguments = argparse.Namespace(library=library_folder(tmp_path, TABLES / case),
                                   cells=["sg13g2_inv_1"], sizes=["1x1"])
    with pytest.raises(Recorded):
        module.main(arguments, bench, io.StringIO())
    assert len(decks) == 2
    assert all(FIXTURE_LINE in text.splitlines() for text in decks.values())


@pytest.mark.slow
def test_critical_charge_bench_with_swapped_functions(tmp_path, monkeypatch):

    # on a node of the library, where the direct run must agree with it
    bench = bench_environment(tmp_path, "1", "25", "2f")
    monkeypatch.setattr(kit, "cell_functions", swap)
    arguments = argparse.Namespace(library=library_folder(tmp_path, TABLES / "sg13g2_inv_1.set"),
                                   cells=["sg13g2_inv_1"], sizes=["1x1"])
    assert qcrit.main(arguments, bench, io.StringIO()) == 0

    with open(Path(bench["SIGNOFF_DIR"]) / "qcrit_playback.csv") as handle:
        rows = {(row["vector"], row["strike"]): row for row in csv.DictReader(handle)}
    assert sorted(rows) == [("A=0", "opposing"), ("A=0", "reinforcing"),
                            ("A=1", "opposing"), ("A=1", "reinforcing")]
    assert rows[("A=0", "opposing")]["state_direct"] == "1"
    assert rows[("A=1", "opposing")]["state_direct"] == "0"
    assert all(float(row["ratio"]) < 1 for row in rows.values())
