# ---------------------------------------------------------------------------
# test_generated_tables.py  LET_TH and width tables: query, format
# ---------------------------------------------------------------------------

import itertools
import math
import random

import pytest

from wavestrike import conditions, tables
from wavestrike.measure import generated

# Unequal spacing on every axis, a LET_TH grid with thirds in temperature, and
# a nu axis with both pieces that reaches every row's ceiling
CL = (1.0, 2.0, 4.5)
VDD = (0.8, 0.9, 1.2)
TEMP = (-40.0, 25.0, 125.0)
GRID = (CL, VDD, TEMP)
THRESHOLD_TEMP = conditions.split_grid(TEMP, 3)
THRESHOLD_GRID = (CL, VDD, THRESHOLD_TEMP)
NU = (1.02, 1.05, 1.2, 1.5, 2.0, 4.0, 9.0, 30.0, 45.0, 70.0)
SETTINGS = conditions.generated_settings()


def threshold_of(cl, vdd, temp):
    return 0.5 + 0.1 * cl + 1.3 * vdd * vdd + 0.002 * temp + 0.01 * cl * vdd + 0.02 * cl * cl \
        + 1.5e-5 * (temp + 10.0) ** 2


def width_of(cl, vdd, temp, nu):
    """A width that is exactly sqrt(nu - 1) shaped below 1.5, linear above."""
    scale = 30.0 + 3.0 * cl - 8.0 * vdd + 0.05 * temp + 0.7 * cl * temp / 100.0
    if nu <= 1.5:
        return scale * math.sqrt(nu - 1.0) / math.sqrt(0.5)
    return scale * (1.0 + 1.7 * (nu - 1.5))


def library(lengths=None):
    """Rows as long as their ceilings ask, unless lengths names others."""
    threshold = tables.ThresholdTable("A=0", 1, "n", 1, 1)
    width = tables.WidthTable("A=0", 1, "n", 1, 1)
    for index in itertools.product(*[range(len(axis)) for axis in THRESHOLD_GRID]):
        threshold.values[index] = threshold_of(*(axis[i] for axis, i in zip(THRESHOLD_GRID, index)))
    ceilings = tables.row_ceilings(GRID, THRESHOLD_GRID, threshold.values)
    for (i, cl), (j, vdd), (k, temp) in itertools.product(enumerate(CL), enumerate(VDD), enumerate(TEMP)):
        count = tables.row_length(NU, ceilings[(i, j, k)]) if lengths is None else lengths[(i, j, k)]
        width.rows[(i, j, k)] = tuple(width_of(cl, vdd, temp, nu) for nu in NU[:count])
    return tables.SetLibrary("sg13g2_inv_1", GRID, [], dict(SETTINGS), NU, [threshold], [width],
                             THRESHOLD_GRID)


def by_hand(cl, vdd, temp, let):
    """Trilinear over corners, each corner's width at the interpolated nu by its own piece."""
    lib = library()
    threshold = lib.lookup_threshold("A=0", cl, vdd, temp)
    nu = let / threshold
    total = 0.0
    for corner in itertools.product(*[_pair(axis, x) for axis, x in zip(GRID, (cl, vdd, temp))]):
        weight = 1.0
        point = []
        for (value, w) in corner:
            weight *= w
            point.append(value)
        nodes = (1.0,) + NU
        values = (0.0,) + tuple(width_of(*point, x) for x in NU)
        index = max(n for n in range(len(nodes) - 1) if nodes[n] <= nu)
        low, high = nodes[index], nodes[index + 1]
        if high <= 1.5:
            t = (math.sqrt(nu - 1) - math.sqrt(low - 1)) / (math.sqrt(high - 1) - math.sqrt(low - 1))
        else:
            t = (nu - low) / (high - low)
        total += weight * (values[index] * (1 - t) + values[index + 1] * t)
    return total


def _pair(axis, x):
    for n in range(len(axis) - 1):
        if axis[n] <= x <= axis[n + 1]:
            t = (x - axis[n]) / (axis[n + 1] - axis[n])
            return ((axis[n], 1 - t), (axis[n + 1], t))
    raise AssertionError("off the test grid")


def test_corners_all_differ():
    lib = library()
    values = [v for row in lib.widths[0].rows.values() for v in row]
    assert len(set(round(v, 9) for v in values)) == len(values)
    assert len(set(lib.thresholds[0].values.values())) == 3 * 3 * 7
    assert {len(row) for row in lib.widths[0].rows.values()} == {len(NU) - 1, len(NU)}


# ---------------------------------------------------------------------------
# Interpolation in nu
# ---------------------------------------------------------------------------

OFF_GRID = (1.7, 0.87, 60.0)          # inside the first VDD interval, off every node
LAST_CELL = (3.3, 1.05, 100.0)        # last interval of every axis


@pytest.mark.parametrize("point", [OFF_GRID, LAST_CELL], ids=["interior", "last-interval"])
@pytest.mark.parametrize("nu", [1.01, 1.03, 1.3, 1.77, 3.1, 8.2], ids=lambda nu: "nu%g" % nu)
def test_width_off_grid_in_every_axis(point, nu):
    lib = library()
    let = nu * lib.lookup_threshold("A=0", *point)
    assert lib.lookup_width("A=0", *point, let) == pytest.approx(by_hand(*point, let), rel=1e-9)


def test_sqrt_piece_is_exact_for_a_square_root_row():
    row = [width_of(2.0, 0.9, 25.0, nu) for nu in NU]
    for nu in (1.001, 1.03, 1.1, 1.33, 1.49):
        assert tables.row_width(NU, row, nu) == pytest.approx(width_of(2.0, 0.9, 25.0, nu), rel=1e-9)


def test_linear_piece_is_exact_for_a_straight_row():
    row = [width_of(2.0, 0.9, 25.0, nu) for nu in NU]
    for nu in (1.6, 3.3, 8.99):
        assert tables.row_width(NU, row, nu) == pytest.approx(width_of(2.0, 0.9, 25.0, nu), rel=1e-9)


def test_zero_width_at_threshold():
    row = [width_of(2.0, 0.9, 25.0, nu) for nu in NU]
    assert tables.row_width(NU, row, 1.0) == 0.0


def test_nu_past_a_rows_last_node_is_refused():
    row = [10.0, 20.0, 30.0]
    assert tables.row_width(NU, row, 1.2) == pytest.approx(30.0)
    with pytest.raises(tables.OutsideGrid, match="outside its points"):
        tables.row_width(NU, row, 1.2001)


def test_short_corner_row_refuses_the_query():
    lengths = {index: len(NU) for index in itertools.product(range(3), repeat=3)}
    lengths[(0, 0, 0)] = 4
    lib = library(lengths)
    point = (1.5, 0.85, -10.0)
    threshold = lib.lookup_threshold("A=0", *point)
    assert lib.lookup_width("A=0", *point, 1.45 * threshold) > 0
    with pytest.raises(tables.OutsideGrid):
        lib.lookup_width("A=0", *point, 1.6 * threshold)


# ---------------------------------------------------------------------------
# Threshold
# ---------------------------------------------------------------------------


def scipy_threshold(point):
    """LET_TH by scipy's monotone cubics along temperature, then supply, then load."""
    from scipy.interpolate import PchipInterpolator

    along_temp = [[PchipInterpolator(THRESHOLD_TEMP, [threshold_of(cl, vdd, t) for t in THRESHOLD_TEMP])(point[2])
                   for vdd in VDD] for cl in CL]
    along_vdd = [PchipInterpolator(VDD, line)(point[1]) for line in along_temp]
    return float(PchipInterpolator(CL, along_vdd)(point[0]))


@pytest.mark.parametrize("point", [OFF_GRID, LAST_CELL, (1.2, 1.19, -39.0)],
                         ids=["interior", "last-interval", "first-interval"])
def test_threshold_is_the_monotone_cubic_of_a_second_implementation(point):
    assert library().lookup_threshold("A=0", *point) == pytest.approx(scipy_threshold(point), rel=1e-12)


def test_threshold_on_a_node_is_the_node():
    lib = library()
    assert lib.lookup_threshold("A=0", 2.0, 0.9, THRESHOLD_TEMP[4]) == threshold_of(2.0, 0.9, THRESHOLD_TEMP[4])


def test_threshold_stays_within_its_cell_corners():
    lib = library()
    lib.thresholds[0].values = {key: value + 0.4 * math.sin(7 * sum(key)) for key, value
                                in lib.thresholds[0].values.items()}
    draw = random.Random(11)
    for _ in range(300):
        point = (draw.uniform(CL[0], CL[-1]), draw.uniform(VDD[0], VDD[-1]),
                 draw.uniform(THRESHOLD_TEMP[0], THRESHOLD_TEMP[-1]))
        lows = [max(n for n in range(len(axis) - 1) if axis[n] <= x) for axis, x in zip(THRESHOLD_GRID, point)]
        corners = [lib.thresholds[0].values[tuple(low + d for low, d in zip(lows, offset))]
                   for offset in itertools.product((0, 1), repeat=3)]
        value = lib.lookup_threshold("A=0", *point)
        assert min(corners) - 1e-12 <= value <= max(corners) + 1e-12


def test_threshold_mark_beside_the_cell_shortens_the_cubic():
    from scipy.interpolate import PchipInterpolator

    lib = library()
    lib.thresholds[0].values[(0, 0, 1)] = "below_range"
    point = (1.5, 0.85, 10.0)
    along_temp = []
    for cl in CL:
        line = []
        for vdd in VDD:
            temps = THRESHOLD_TEMP[2:] if (cl, vdd) == (CL[0], VDD[0]) else THRESHOLD_TEMP
            line.append(PchipInterpolator(temps, [threshold_of(cl, vdd, t) for t in temps])(point[2]))
        along_temp.append(line)
    along_vdd = [PchipInterpolator(VDD, line)(point[1]) for line in along_temp]
    expected = float(PchipInterpolator(CL, along_vdd)(point[0]))
    assert lib.lookup_threshold("A=0", *point) == pytest.approx(expected, rel=1e-12)
    assert expected != pytest.approx(scipy_threshold(point), rel=1e-9)


def test_just_below_threshold_is_no_set_and_just_above_is_a_width():
    lib = library()
    threshold = lib.lookup_threshold("A=0", *OFF_GRID)
    assert lib.lookup_width("A=0", *OFF_GRID, threshold * (1 - 1e-6)) == tables.NO_SET
    above = lib.lookup_width("A=0", *OFF_GRID, threshold * (1 + 1e-4))
    assert 0 < above < 1.0
    assert above == pytest.approx(by_hand(*OFF_GRID, threshold * (1 + 1e-4)), rel=1e-6)


def test_no_set_threshold_everywhere_gives_no_set():
    lib = library()
    for index in lib.thresholds[0].values:
        lib.thresholds[0].values[index] = tables.NO_SET
    lib.widths[0].rows.clear()
    assert lib.lookup_width("A=0", *OFF_GRID, 50.0) == tables.NO_SET


def test_threshold_mark_at_one_corner_is_a_boundary():
    lib = library()
    lib.thresholds[0].values[(0, 0, 0)] = tables.NO_SET
    del lib.widths[0].rows[(0, 0, 0)]
    with pytest.raises(tables.MarkBoundary):
        lib.lookup_width("A=0", 1.5, 0.85, -10.0, 10.0)


@pytest.mark.parametrize("let", [0.0, -1.0, 80.01])
def test_let_outside_the_range_is_refused(let):
    with pytest.raises(tables.OutsideGrid, match="LET"):
        library().lookup_width("A=0", *OFF_GRID, let)


def test_let_below_the_study_axis_but_above_threshold_is_answered():
    lib = library()
    lib.thresholds[0].values = {key: value * 0.4 for key, value in lib.thresholds[0].values.items()}
    threshold = lib.lookup_threshold("A=0", *OFF_GRID)
    assert threshold * 1.05 < conditions.LET.low
    assert lib.lookup_width("A=0", *OFF_GRID, threshold * 1.05) > 0


def test_corner_outside_the_grid_is_refused():
    with pytest.raises(tables.OutsideGrid, match="vdd"):
        library().lookup_width("A=0", 2.0, 1.25, 25.0, 10.0)


# ---------------------------------------------------------------------------
# Ceilings: every corner row of an in-range query holds its nu
# ---------------------------------------------------------------------------


def rows_of(thresholds):
    rows = []
    for (cl, vdd, temp), value in thresholds.items():
        mark = value if isinstance(value, str) else None
        rows.append(generated.ThresholdRow("sg13g2_inv_1", "A=0", 1, "n", 1, 1, cl, vdd, temp,
                                           None if mark else value, mark))
    return rows


def test_every_corner_row_of_an_in_range_query_holds_its_nu():
    draw = random.Random(7)
    thresholds = {point: draw.uniform(0.45, 40.0) for point in itertools.product(*THRESHOLD_GRID)}
    limits = generated.ceilings(rows_of(thresholds), GRID)
    threshold = tables.ThresholdTable("A=0", 1, "n", 1, 1)
    width = tables.WidthTable("A=0", 1, "n", 1, 1)
    for index in itertools.product(*[range(len(axis)) for axis in THRESHOLD_GRID]):
        threshold.values[index] = thresholds[tuple(axis[i] for axis, i in zip(THRESHOLD_GRID, index))]
    for (i, cl), (j, vdd), (k, temp) in itertools.product(enumerate(CL), enumerate(VDD), enumerate(TEMP)):
        key = (("sg13g2_inv_1", "A=0", 1, 1), cl, vdd, temp)
        width.rows[(i, j, k)] = tuple(10.0 * nu for nu in generated.nu_nodes(limits[key]))
    lib = tables.SetLibrary("sg13g2_inv_1", GRID, [], dict(SETTINGS), conditions.NU, [threshold], [width],
                            THRESHOLD_GRID)
    for _ in range(400):
        point = (draw.uniform(CL[0], CL[-1]), draw.uniform(VDD[0], VDD[-1]), draw.uniform(TEMP[0], TEMP[-1]))
        assert lib.lookup_width("A=0", *point, 80.0) != tables.NO_SET or \
            lib.lookup_threshold("A=0", *point) > 80.0


def test_ceiling_takes_the_least_threshold_between_width_rows_in_each_order():
    grid = ((2.0, 5.0), (0.8, 0.9, 1.0), (25.0, 125.0))
    fine = ((2.0, 5.0), (0.8, 0.85, 0.9, 0.95, 1.0), (25.0, 125.0))
    base = {point: 5.0 for point in itertools.product(*fine)}
    for low, high in ((0.85, 0.95), (0.95, 0.85)):
        values = dict(base)
        values[(2.0, low, 25.0)] = 2.0
        values[(2.0, high, 25.0)] = 4.0
        limits = generated.ceilings(rows_of(values), grid)
        key = ("sg13g2_inv_1", "A=0", 1, 1)
        assert limits[(key, 2.0, 0.9, 25.0)] == pytest.approx(80.0 / 2.0)
        assert limits[(key, 5.0, 0.8 if low == 0.85 else 1.0, 125.0)] == pytest.approx(80.0 / 2.0)
        assert limits[(key, 5.0, 1.0 if low == 0.85 else 0.8, 125.0)] == pytest.approx(80.0 / 4.0)


def test_ceiling_skips_marks_and_gives_a_mark_row_none():
    grid = ((2.0, 5.0), (0.8, 0.9), (25.0,))
    values = {point: 5.0 for point in itertools.product(*grid)}
    values[(2.0, 0.8, 25.0)] = tables.NO_SET
    limits = generated.ceilings(rows_of(values), grid)
    key = ("sg13g2_inv_1", "A=0", 1, 1)
    assert (key, 2.0, 0.8, 25.0) not in limits
    assert limits[(key, 5.0, 0.9, 25.0)] == pytest.approx(16.0)


def test_ceiling_refuses_a_threshold_grid_without_the_width_grid():
    fine = ((2.0, 5.0), (0.8, 0.85), (25.0,))
    values = {point: 5.0 for point in itertools.product(*fine)}
    with pytest.raises(generated.MeasureError, match="must hold every node"):
        generated.ceilings(rows_of(values), ((2.0, 5.0), (0.8, 0.9), (25.0,)))


def test_nu_nodes_reach_the_ceiling():
    assert generated.nu_nodes(16.0)[-1] >= 16.0
    assert generated.nu_nodes(16.0)[-2] < 16.0
    assert generated.nu_nodes(conditions.NU[4])[-1] == conditions.NU[4]
    with pytest.raises(generated.MeasureError, match="past the last node"):
        generated.nu_nodes(conditions.NU[-1] * 1.01)


# ---------------------------------------------------------------------------
# Text format
# ---------------------------------------------------------------------------


def test_write_then_read_round_trip(tmp_path):
    lib = library()
    path = tables.write_library(lib, tmp_path)
    back = tables.read_library(path)
    assert back.nu == NU
    assert back.metrics == ["let_th", "width"]
    for point in (OFF_GRID, LAST_CELL):
        let = 3.0 * lib.lookup_threshold("A=0", *point)
        assert back.lookup_width("A=0", *point, let) == pytest.approx(lib.lookup_width("A=0", *point, let),
                                                                      rel=1e-5)


def garble(old, new):
    text = tables.format_library(library())
    assert old in text
    return text.replace(old, new, 1)


def first_width_row():
    text = tables.format_library(library())
    return next(line for line in text.splitlines() if line.startswith("  1 0.8 -40 :"))


def last_width_row():
    text = tables.format_library(library())
    return next(line for line in text.splitlines() if line.startswith("  4.5 1.2 125 :"))


def first_threshold_row():
    text = tables.format_library(library())
    return next(line for line in text.splitlines() if line.startswith("  1 0.8 :"))


def with_entry(line, position, value):
    """line with its entry at position after the colon replaced by value."""
    point, entries = line.split(" : ")
    words = entries.split()
    words[position] = value
    return "%s : %s" % (point, " ".join(words))


GARBLED = [
    pytest.param(lambda: garble("metric width ps\n", ""), r"come together", id="no-width-metric"),
    pytest.param(lambda: garble("axis nu LET/LET_TH", "axis nu LET"), r"bad axis line", id="nu-unit"),
    pytest.param(lambda: garble("1.02 1.05 1.2 1.5 2", "1.02 1.05 1.2 1.6 2"), r"must hold 1.5", id="no-sqrt-node"),
    pytest.param(lambda: garble(first_width_row(), first_width_row() + " 5 6 7 8"), r"widths for 10 nu nodes",
                 id="too-many-widths"),
    pytest.param(lambda: garble(first_width_row(), first_width_row().rsplit(" ", 1)[0]),
                 r"holds 9 widths, its ceiling nu .* needs 10", id="row-cut-short"),
    pytest.param(lambda: garble(last_width_row(), last_width_row() + " 9000"),
                 r"holds 10 widths, its ceiling nu .* needs 9", id="row-past-its-ceiling"),
    pytest.param(lambda: garble(first_width_row(), with_entry(first_width_row(), 1, "no_set")),
                 r"mark after a width", id="mark-after-a-width"),
    pytest.param(lambda: garble(first_threshold_row(), with_entry(first_threshold_row(), 2, "1125.76")),
                 r"LET_TH 1125.76 lies outside the bisection's bracket", id="threshold-above-bracket"),
    pytest.param(lambda: garble(first_threshold_row(), with_entry(first_threshold_row(), 2, "0.1")),
                 r"LET_TH 0.1 lies outside the bisection's bracket", id="threshold-at-bracket-foot"),
    pytest.param(lambda: garble(first_threshold_row(), with_entry(first_threshold_row(), 2, "80.0001")),
                 r"LET_TH 80.0001 lies outside the bisection's bracket", id="threshold-just-above-bracket"),
    pytest.param(lambda: garble("threshold_axis temp C -40 -18.3333 3.3333 25",
                                "threshold_axis temp C -40 -18.3333 3.3333 24"),
                 r"must hold every node and both ends", id="threshold-axis-without-width-node"),
    pytest.param(lambda: garble("threshold_axis cl fF 1 2 4.5\n", ""), r"table row before the axis cl",
                 id="threshold-axis-missing"),
    pytest.param(lambda: garble(first_width_row(), first_width_row().replace(" : ", " : x")),
                 r"unreadable value", id="garbled-width"),
    pytest.param(lambda: garble(first_width_row() + "\n", ""), r"holds rows at 26 points", id="missing-row"),
    pytest.param(lambda: garble(first_width_row(), first_width_row().replace("-40", "-30")),
                 r"not on the grid", id="off-grid-row"),
    pytest.param(lambda: tables.format_library(library()).rsplit("end", 1)[0], r"no end", id="truncated"),
    pytest.param(lambda: garble("setting junction_limit 0.05 V\n", ""), r"study settings", id="setting-missing"),
]


def test_threshold_at_the_top_of_the_bracket_is_read():
    text = garble(first_threshold_row(), with_entry(first_threshold_row(), 2, "80"))
    assert tables.parse_library(text, "test.set").thresholds[0].values[(0, 0, 2)] == 80.0


@pytest.mark.parametrize("make, message", GARBLED)
def test_garbled_generated_text_fails(make, message):
    with pytest.raises(tables.TableError, match=message):
        tables.parse_library(make(), "test.set")


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------


def row(let_th=None, mark=None, vdd=1.0):
    return generated.ThresholdRow("sg13g2_inv_1", "A=0", 1, "n", 1, 1, 2.0, vdd, 25.0, let_th, mark)


@pytest.mark.parametrize("order", [0, 1])
def test_least_threshold_picks_the_least(order):
    rows = [row(1.31, vdd=0.8), row(1.29, vdd=1.2)]
    assert generated.least_threshold(rows if order else rows[::-1]).let_th == 1.29


@pytest.mark.parametrize("order", [0, 1])
def test_below_range_threshold_is_under_every_value(order):
    rows = [row(0.2), row(mark=generated.BELOW_RANGE)]
    assert generated.least_threshold(rows if order else rows[::-1]).mark == generated.BELOW_RANGE


@pytest.mark.parametrize("order", [0, 1])
def test_no_set_threshold_is_above_every_value(order):
    rows = [row(79.0), row(mark=generated.NO_SET)]
    assert generated.least_threshold(rows if order else rows[::-1]).let_th == 79.0


@pytest.mark.parametrize("order", [0, 1])
def test_widest_pulse_picks_the_widest(order):
    points = [("a", 1201.5), ("b", 1201.7)]
    assert generated.widest_pulse(points if order else points[::-1]) == ("b", 1201.7)


@pytest.mark.parametrize("order", [0, 1])
def test_no_set_is_narrower_than_every_width(order):
    points = [("a", generated.NO_SET), ("b", 2.1)]
    assert generated.widest_pulse(points if order else points[::-1]) == ("b", 2.1)


def test_worst_of_nothing_is_none():
    assert generated.least_threshold([]) is None
    assert generated.widest_pulse([]) is None


def test_unknown_marks_are_refused():
    with pytest.raises(generated.MeasureError):
        generated.least_threshold([row(mark="odd"), row(1.0)])
    with pytest.raises(generated.MeasureError):
        generated.widest_pulse([("a", "odd"), ("b", 1.0)])
