# ---------------------------------------------------------------------------
# test_tables.py  table model interpolation, marks, text format
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import random
import re
from pathlib import Path

import pytest

from wavestrike import conditions, tables
from wavestrike.measure.qcrit import (MeasureError, QcritResult, format_qcrit, greatest_qcrit,
                                      least_qcrit)

CASES = Path(__file__).parent / "cases" / "tables"
INVERTER = CASES / "sg13g2_inv_1.set"

# Unequal spacing on every axis
CL = (1.0, 2.0, 4.5)
VDD = (0.8, 0.9, 1.2)
TEMP = (-40.0, 25.0, 125.0)
GRID = (CL, VDD, TEMP)
NAMES = ["cl", "vdd", "temp"]
SETTINGS = conditions.qcrit_settings()


def charge(cl, vdd, temp):
    return 3.0 + cl + 2.0 * vdd * temp / 100.0 + 0.5 * cl * cl * vdd


def grid_values():
    return {(i, j, k): charge(cl, vdd, temp)
            for (i, cl), (j, vdd), (k, temp)
            in itertools.product(enumerate(CL), enumerate(VDD), enumerate(TEMP))}


def library_of(values):
    table = tables.QcritTable("A=0", 1, "opposing", "n", 1, 1, values)
    return tables.SetLibrary("sg13g2_inv_1", GRID, [table])


def by_interpolate(values, point):
    return tables.interpolate(GRID, values, point, NAMES)


def by_lookup(values, point):
    return library_of(values).lookup("A=0", "opposing", *point)


QUERIES = [pytest.param(by_interpolate, id="interpolate"), pytest.param(by_lookup, id="lookup")]


def trilinear(values, low, x, y, z):
    i, j, k = low
    return (values[(i, j, k)]                 * (1 - x) * (1 - y) * (1 - z)
            + values[(i + 1, j, k)]           * x       * (1 - y) * (1 - z)
            + values[(i, j + 1, k)]           * (1 - x) * y       * (1 - z)
            + values[(i, j, k + 1)]           * (1 - x) * (1 - y) * z
            + values[(i + 1, j + 1, k)]       * x       * y       * (1 - z)
            + values[(i + 1, j, k + 1)]       * x       * (1 - y) * z
            + values[(i, j + 1, k + 1)]       * (1 - x) * y       * z
            + values[(i + 1, j + 1, k + 1)]   * x       * y       * z)


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------


def test_corners_all_differ():
    values = grid_values()
    assert len(set(values.values())) == len(values) == 27


@pytest.mark.parametrize("query", QUERIES)
def test_off_grid_in_every_axis(query):
    values = grid_values()
    x = (1.5 - 1.0) / (2.0 - 1.0)
    y = (0.85 - 0.8) / (0.9 - 0.8)
    z = (0.0 + 40.0) / (25.0 + 40.0)
    expected = trilinear(values, (0, 0, 0), x, y, z)
    assert query(values, (1.5, 0.85, 0.0)) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("query", QUERIES)
def test_last_interval_of_every_axis(query):
    values = grid_values()
    x = (3.0 - 2.0) / (4.5 - 2.0)
    y = (1.0 - 0.9) / (1.2 - 0.9)
    z = (100.0 - 25.0) / (125.0 - 25.0)
    expected = trilinear(values, (1, 1, 1), x, y, z)
    assert query(values, (3.0, 1.0, 100.0)) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("query", QUERIES)
@pytest.mark.parametrize("index", [(0, 0, 0), (1, 1, 1), (2, 2, 2), (2, 0, 1)])
def test_on_a_grid_node(query, index):
    values = grid_values()
    point = tuple(axis[n] for axis, n in zip(GRID, index))
    assert query(values, point) == pytest.approx(values[index], rel=1e-12)


@pytest.mark.parametrize("query", QUERIES)
def test_on_a_grid_line_in_one_axis(query):
    values = grid_values()
    y = (1.0 - 0.9) / (1.2 - 0.9)
    z = (0.0 + 40.0) / (25.0 + 40.0)
    expected = (values[(1, 1, 0)]   * (1 - y) * (1 - z)
                + values[(1, 2, 0)] * y       * (1 - z)
                + values[(1, 1, 1)] * (1 - y) * z
                + values[(1, 2, 1)] * y       * z)
    assert query(values, (2.0, 1.0, 0.0)) == pytest.approx(expected, rel=1e-12)


# ---------------------------------------------------------------------------
# Grid ends
# ---------------------------------------------------------------------------


ENDS = [pytest.param(axis_index, end, direction,
                     id="%s-%s" % (NAMES[axis_index], "low" if direction < 0 else "high"))
        for axis_index, axis in enumerate(GRID)
        for end, direction in ((axis[0], -1.0), (axis[-1], 1.0))]


def point_with(axis_index, value):
    point = [1.5, 0.85, 0.0]
    point[axis_index] = value
    return tuple(point)


@pytest.mark.parametrize("query", QUERIES)
@pytest.mark.parametrize("axis_index, end, direction", ENDS)
def test_just_past_an_end_is_refused(query, axis_index, end, direction):
    beyond = end + direction * 1e-6 * max(1.0, abs(end))
    with pytest.raises(tables.OutsideGrid, match=NAMES[axis_index]):
        query(grid_values(), point_with(axis_index, beyond))


@pytest.mark.parametrize("query", QUERIES)
@pytest.mark.parametrize("axis_index, end, direction", ENDS)
def test_exactly_at_an_end_is_accepted(query, axis_index, end, direction):
    value = query(grid_values(), point_with(axis_index, end))
    assert isinstance(value, float)


# ---------------------------------------------------------------------------
# Marks
# ---------------------------------------------------------------------------


def cell_corners(low):
    i, j, k = low
    return [(i + a, j + b, k + c) for a, b, c in itertools.product((0, 1), repeat=3)]


@pytest.mark.parametrize("query", QUERIES)
def test_mark_at_one_corner_is_a_boundary(query):
    values = grid_values()
    values[(1, 1, 1)] = "no_upset"
    with pytest.raises(tables.MarkBoundary):
        query(values, (1.5, 0.85, 0.0))


@pytest.mark.parametrize("query", QUERIES)
def test_same_mark_on_every_corner_returns_the_mark(query):
    values = grid_values()
    for corner in cell_corners((1, 1, 1)):
        values[corner] = "no_upset"
    assert query(values, (3.0, 1.0, 100.0)) == "no_upset"


@pytest.mark.parametrize("query", QUERIES)
def test_same_mark_on_every_weighted_corner_returns_the_mark(query):
    values = grid_values()
    for j, k in itertools.product((1, 2), (0, 1)):
        values[(1, j, k)] = "below_range"
    assert values[(0, 1, 0)] != "below_range"
    assert query(values, (2.0, 1.0, 0.0)) == "below_range"


@pytest.mark.parametrize("query", QUERIES)
def test_two_different_marks_are_a_boundary(query):
    values = grid_values()
    for corner in cell_corners((0, 0, 0)):
        values[corner] = "no_upset" if corner[2] == 0 else "below_range"
    with pytest.raises(tables.MarkBoundary):
        query(values, (1.5, 0.85, 0.0))


@pytest.mark.parametrize("query", QUERIES)
def test_value_on_a_node_beside_marks(query):
    values = {index: "no_upset" for index in grid_values()}
    values[(1, 1, 1)] = 14.25
    assert query(values, (2.0, 0.9, 25.0)) == 14.25


def test_value_within_tolerance_of_a_node_beside_marks():
    values = {index: "no_upset" for index in grid_values()}
    values[(1, 1, 1)] = 14.25
    assert by_lookup(values, (2.0 * (1 - 1e-12), 0.9, 25.0)) == 14.25


# ---------------------------------------------------------------------------
# Round trip
# ---------------------------------------------------------------------------

ROUND_CL = (2.0, 5.0)
ROUND_VDD = (0.8, 1.0, 1.2)
ROUND_TEMP = (-40.0, 125.0)

# vector, state, opposing drain, reinforcing drain, offset
VECTORS = (("A=0 B=1", 1, "n", "p", 0.0),
           ("A=1 B=1", 0, "p", "n", 1.5))


def nand_results():
    results = []
    for vector, state, opposing_drain, reinforcing_drain, offset in VECTORS:
        for cl, vdd, temp in itertools.product(ROUND_CL, ROUND_VDD, ROUND_TEMP):
            common = dict(cell="sg13g2_nand2_1", vector=vector, state=state, s_t=1, s_l=1,
                          cl=cl, vdd=vdd, temp=temp)
            qcrit = round(4.0 + 1.3 * cl + 11.0 * vdd - 0.0125 * temp + offset, 4)
            mark = "below_range" if (cl, vdd, temp) == (2.0, 0.8, 125.0) else "no_upset"
            results.append(QcritResult(strike="opposing", drain=opposing_drain, qcrit=qcrit, **common))
            results.append(QcritResult(strike="reinforcing", drain=reinforcing_drain, mark=mark, **common))
    return results


def test_build_then_text_round_trip():
    libraries = tables.build(nand_results(), SETTINGS)
    assert list(libraries) == ["sg13g2_nand2_1"]
    library = libraries["sg13g2_nand2_1"]
    assert library.axes == (ROUND_CL, ROUND_VDD, ROUND_TEMP)
    assert len(library.tables) == 4

    parsed = tables.parse_library(tables.format_library(library))
    assert parsed == library
    assert parsed.table("A=1 B=1", "opposing").values[(1, 2, 0)] == round(4.0 + 6.5 + 13.2 + 0.5 + 1.5, 4)
    assert parsed.table("A=0 B=1", "reinforcing").values[(0, 0, 1)] == "below_range"
    assert parsed.table("A=0 B=1", "reinforcing").values[(1, 0, 1)] == "no_upset"


def test_write_then_read_round_trip(tmp_path):
    library = tables.build(nand_results(), SETTINGS)["sg13g2_nand2_1"]
    path = tables.write_library(library, tmp_path)
    assert path.name == "sg13g2_nand2_1.set"
    assert tables.read_library(path) == library


def test_case_file_round_trip():
    library = tables.read_library(INVERTER)
    assert library.cell == "sg13g2_inv_1"
    assert library.axes == ((2.0, 5.0), (0.8, 1.0, 1.2), (-40.0, 25.0, 125.0))
    assert library.lookup("A=1", "opposing", 5.0, 1.0, 25.0) == 17.4213
    assert library.lookup("A=0", "reinforcing", 3.3, 0.825, -10.0) == "no_upset"
    assert tables.parse_library(tables.format_library(library)) == library


def test_format_is_deterministic():
    results = nand_results()
    text = tables.format_library(tables.build(results, SETTINGS)["sg13g2_nand2_1"])
    assert tables.format_library(tables.build(results, SETTINGS)["sg13g2_nand2_1"]) == text

    random.Random(7).shuffle(results)
    assert tables.format_library(tables.build(results, SETTINGS)["sg13g2_nand2_1"]) == text


def test_format_holds_no_date_commit_or_command():
    text = tables.format_library(tables.build(nand_results(), SETTINGS)["sg13g2_nand2_1"])
    assert not re.search(r"\d{4}-\d{2}-\d{2}|\d{1,2}:\d{2}", text)
    assert not re.search(r"commit|\b[0-9a-f]{7,40}\b|\.venv|wavestrike ", text, re.IGNORECASE)

    keywords = {"format", "cell", "metric", "setting", "axis", "table", "end"}
    row = re.compile(r"  \S+ \S+ : \S+( \S+)*")
    for line in text.splitlines():
        if line.startswith("#"):
            assert line == "# sg13g2_nand2_1.set  SET table model"
        elif line:
            assert line.split()[0] in keywords or row.fullmatch(line), line


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

FIRST_ROW = "  2 0.8 : 6.8968 7.16018 7.81606\n"


def garbled(old, new, count=1):
    text = INVERTER.read_text()
    assert old in text
    return text.replace(old, new, count)


def without_last_end():
    text = INVERTER.read_text()
    cut = text.rstrip().rfind("end")
    return text[:cut]


GARBLED = [
    pytest.param(without_last_end(), r"no end", id="truncated"),
    pytest.param(garbled(FIRST_ROW, "  2 0.8 : 6.8968 7.16018\n"), r"line 16: row holds 2 of 3 values",
                 id="value-short"),
    pytest.param(garbled("7.16018", "7.1x018"), r"line 16: unreadable value '7.1x018'", id="unreadable"),
    pytest.param(garbled("format wavestrike-set 8", "format wavestrike-set 3"),
                 r"line 4: format 'wavestrike-set 3' is not", id="format"),
    pytest.param(garbled(FIRST_ROW, "  3 0.8 : 6.8968 7.16018 7.81606\n"), r"line 16: row 3 0.8 is not on the grid",
                 id="off-grid"),
    pytest.param(garbled(FIRST_ROW, FIRST_ROW + FIRST_ROW), r"line 17: row repeated", id="repeated-row"),
    pytest.param(garbled("axis temp C -40 25 125\n", ""), r"ax[ie]s", id="missing-axis"),
    pytest.param(garbled("axis temp C -40 25 125\n", "").split("\ntable")[0], r"three axes are needed",
                 id="missing-axis-no-table"),
    pytest.param(garbled(FIRST_ROW, ""), r"holds 15 of 18 values", id="missing-row"),
    pytest.param(garbled("end\n", "end\n\n" + INVERTER.read_text().split("\n\n")[1] + "\n"),
                 r"second table", id="repeated-table"),
    pytest.param(INVERTER.read_text() + "axis vdd V 0.9 1.1 1.15\n", r"axis line after the first table",
                 id="axis-after-table"),
    pytest.param(garbled("axis temp C", "axis vdd V 0.9 1.1 1.15\naxis temp C"),
                 r"line 13: axis vdd repeated", id="axis-repeated"),
    pytest.param(garbled("cell sg13g2_inv_1\n", "cell sg13g2_inv_1\ncell sg13g2_inv_2\n"),
                 r"line 6: cell line repeated", id="cell-repeated"),
    pytest.param(garbled("7.16018", "nan"), r"line 16: value 'nan' is not finite", id="nan"),
    pytest.param(garbled("7.16018", "inf"), r"line 16: value 'inf' is not finite", id="inf"),
    pytest.param(garbled("7.16018", "-7.16018"), r"line 16: charge '-7.16018' is not positive",
                 id="negative"),
    pytest.param(garbled("7.16018", "0"), r"line 16: charge '0' is not positive", id="zero"),
    pytest.param(garbled("axis temp C -40 25 125", "axis temp C -40 nan 125"), r"not finite",
                 id="axis-nan"),
    pytest.param(garbled("axis vdd V 0.8 1 1.2", "axis vdd V 0.8 1 inf"), r"not finite",
                 id="axis-inf"),
    pytest.param(garbled("setting load sg13g2_inv_1\n", ""), r"study settings .* expected",
                 id="setting-missing"),
    pytest.param(garbled("setting load sg13g2_inv_1\n", "setting load sg13g2_inv_1\n" * 2),
                 r"line 10: setting load repeated", id="setting-repeated"),
    pytest.param(garbled("setting criterion", "setting strike_node y\nsetting criterion"),
                 r"line 10: unknown setting 'strike_node'", id="setting-unknown"),
    pytest.param(garbled("5e-11 s", "5e-11"), r"line 8: setting tau_fall needs a value in s",
                 id="setting-no-unit"),
    pytest.param(garbled("5e-11 s", "nan s"), r"line 8: value 'nan' is not finite", id="setting-nan"),
    pytest.param(garbled("5e-11 s", "-5e-11 s"), r"line 8: setting tau_fall must be positive",
                 id="setting-negative"),
    pytest.param(garbled("setting tau_rise 5e-12 s\n", "") + "setting tau_rise 5e-12 s\n",
                 r"setting line after the first table", id="setting-after-table"),
]


@pytest.mark.parametrize("text, message", GARBLED)
def test_garbled_text_fails(text, message):
    with pytest.raises(tables.TableError, match=message):
        tables.parse_library(text)


def test_missing_axis_fails():
    with pytest.raises(tables.TableError):
        tables.parse_library(garbled("axis temp C -40 25 125\n", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match=r"sg13g2_inv_1\.set not found"):
        tables.read_library(tmp_path / "sg13g2_inv_1.set")


def test_garbled_file_names_the_file(tmp_path):
    path = tmp_path / "sg13g2_inv_1.set"
    path.write_text(without_last_end())
    with pytest.raises(tables.TableError, match=r"^sg13g2_inv_1\.set: last table has no end"):
        tables.read_library(path)


def test_build_lacking_a_grid_point_fails():
    results = nand_results()
    del results[5]
    with pytest.raises(tables.TableError, match=r"holds 11 of 12 grid points"):
        tables.build(results, SETTINGS)


def test_build_with_two_results_at_a_point_fails():
    results = nand_results()
    results.append(results[0])
    with pytest.raises(tables.TableError, match=r"two results"):
        tables.build(results, SETTINGS)


# ---------------------------------------------------------------------------
# Least critical charge
# ---------------------------------------------------------------------------


def result(qcrit=None, mark=None, temp=25.0):
    return QcritResult(cell="sg13g2_inv_1", vector="A=0", state=1, strike="opposing", drain="n",
                       s_t=1, s_l=1, cl=5.0, vdd=1.0, temp=temp, qcrit=qcrit, mark=mark)


ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])


@ORDERS
def test_least_qcrit_picks_the_least(order):
    low = result(9.75, temp=125.0)
    high = result(12.5, temp=-40.0)
    results = [result(mark="no_upset"), low, high][::order]
    assert least_qcrit(results) is low


@ORDERS
def test_below_range_is_under_every_value(order):
    below = result(mark="below_range")
    assert least_qcrit([below, result(6.9)][::order]) is below
    assert least_qcrit([result(mark="no_upset"), below][::order]) is below
    assert format_qcrit(below) == "< 0.1"


@ORDERS
def test_opposing_no_upset_is_above_every_value(order):
    above = result(mark="no_upset")
    assert greatest_qcrit([result(2.5), above, result(37.8)][::order]) is above
    assert format_qcrit(above) == "> 2000"


@ORDERS
def test_greatest_qcrit_picks_the_greatest(order):
    high = result(37.8, temp=-40.0)
    results = [result(mark="below_range"), result(2.5), high][::order]
    assert greatest_qcrit(results) is high
    assert format_qcrit(high) == "37.800"


@ORDERS
def test_reinforcing_no_upset_is_passed_over_by_greatest(order):
    reinforcing = dataclasses.replace(result(mark="no_upset"), strike="reinforcing", drain="p")
    value = result(12.5)
    assert greatest_qcrit([reinforcing, value][::order]) is value
    assert greatest_qcrit([reinforcing]) is None


def test_least_qcrit_of_nothing_is_none():
    assert least_qcrit([]) is None
    assert greatest_qcrit([]) is None


def test_result_without_value_or_mark_is_refused():
    with pytest.raises(MeasureError, match="neither a value nor a mark"):
        least_qcrit([result(), result(3.0)])
