# ---------------------------------------------------------------------------
# test_size_scaling.py  size pairs served by scaling m, C_L and charge
# ---------------------------------------------------------------------------

import itertools

import pytest

from wavestrike import conditions, kit, spice, tables
from wavestrike.playback import generated as playback_generated
from wavestrike.playback import qcrit as playback_qcrit
from wavestrike.measure import generated, qcrit

import test_generated_tables as generated_case

# Unequal spacing on every axis; the 1x2 table differs from the 1x1 one
CL = (1.0, 2.0, 4.5)
VDD = (0.8, 0.9, 1.2)
TEMP = (-40.0, 25.0, 125.0)
GRID = (CL, VDD, TEMP)
NAMES = ["cl", "vdd", "temp"]


def charge(cl, vdd, temp, pair):
    return (3.0 + cl + 2.0 * vdd * temp / 100.0 + 0.5 * cl * cl * vdd) * (1.0 if pair == (1, 1) else 1.7)


def qcrit_table(pair, values=None):
    if values is None:
        values = {(i, j, k): charge(cl, vdd, temp, pair)
                  for (i, cl), (j, vdd), (k, temp)
                  in itertools.product(enumerate(CL), enumerate(VDD), enumerate(TEMP))}
    return tables.QcritTable("A=0", 1, "opposing", "n", pair[0], pair[1], values)


SERVED = {("qcrit", (2, 2)): (1, 1), ("qcrit", (4, 4)): (1, 1), ("qcrit", (2, 4)): (1, 2)}


def qcrit_library(pairs=((1, 1), (1, 2)), served=None):
    return tables.SetLibrary("sg13g2_inv_1", GRID, [qcrit_table(pair) for pair in pairs],
                             served=dict(SERVED if served is None else served))


def scaled_grid(k):
    return (tuple(k * cl for cl in CL), VDD, TEMP)


# ---------------------------------------------------------------------------
# Critical charge
# ---------------------------------------------------------------------------

# Off the grid in every axis, and in the last interval of every axis.  At
# k = 4 the served C_L stops at the study's 10 fF, inside 8 to 18 fF.
POINTS = {2: [(1.7, 0.87, 60.0), (3.3, 1.05, 100.0)], 4: [(1.7, 0.87, 60.0), (2.45, 1.05, 100.0)]}
SERVED_CASES = [(point, pair, base, k)
                for pair, base, k in [((2, 2), (1, 1), 2), ((4, 4), (1, 1), 4), ((2, 4), (1, 2), 2)]
                for point in POINTS[k]]


@pytest.mark.parametrize("point, pair, base, k", SERVED_CASES)
def test_served_charge_is_a_table_on_the_scaled_grid(point, pair, base, k):
    library = qcrit_library()
    held = qcrit_table(base)
    second = {index: k * value for index, value in held.values.items()}
    cl, vdd, temp = point
    expected = tables.interpolate(scaled_grid(k), second, (k * cl, vdd, temp), NAMES)
    assert library.lookup("A=0", "opposing", k * cl, vdd, temp, *pair) == pytest.approx(expected, rel=1e-12)
    assert library.lookup("A=0", "opposing", k * cl, vdd, temp, *pair) == pytest.approx(
        k * library.lookup("A=0", "opposing", cl, vdd, temp, *base), rel=1e-12)


def test_served_charge_by_hand_on_a_node():
    library = qcrit_library()
    assert library.lookup("A=0", "opposing", 4.0, 0.9, 25.0, 2, 2) == pytest.approx(
        2 * charge(2.0, 0.9, 25.0, (1, 1)), rel=1e-12)
    assert library.lookup("A=0", "opposing", 4.0, 0.9, 25.0, 2, 4) == pytest.approx(
        2 * charge(2.0, 0.9, 25.0, (1, 2)), rel=1e-12)


@pytest.mark.parametrize("pair", [(2, 1), (4, 2), (3, 3), (1, 4)])
def test_pair_neither_held_nor_served_is_refused(pair):
    library = qcrit_library(served={("qcrit", (2, 2)): (1, 1), ("qcrit", (4, 2)): (2, 1)})
    with pytest.raises(tables.TableError, match="and serves none"):
        library.lookup("A=0", "opposing", 2.0, 0.9, 25.0, *pair)
    with pytest.raises(tables.TableError):
        library.table("A=0", "opposing", *pair)


def test_undeclared_pair_is_not_served():
    library = qcrit_library(served={})
    with pytest.raises(tables.TableError, match="and serves none"):
        library.lookup("A=0", "opposing", 4.0, 0.9, 25.0, 2, 2)


def test_pair_served_for_one_metric_only():
    library = qcrit_library(served={("generated", (2, 2)): (1, 1)})
    with pytest.raises(tables.TableError, match="and serves none"):
        library.lookup("A=0", "opposing", 4.0, 0.9, 25.0, 2, 2)


def test_held_pair_is_read_as_held():
    # a held 2x2 table wins over the 1x1 that could serve it
    library = qcrit_library(((1, 1), (2, 2)))
    library.tables[1].values = {index: 10 * value for index, value in library.tables[0].values.items()}
    assert library.lookup("A=0", "opposing", 2.0, 0.9, 25.0, 2, 2) == pytest.approx(
        10 * charge(2.0, 0.9, 25.0, (1, 1)), rel=1e-12)


@pytest.mark.parametrize("pair, cl, inside", [
    ((2, 2), 1.999, False), ((2, 2), 2.0, True), ((4, 4), 3.999, False), ((4, 4), 4.0, True),
    ((4, 4), 10.0, True), ((4, 4), 10.001, False), ((2, 2), 9.0, True), ((2, 2), 9.001, False)])
def test_served_load_stays_on_the_scaled_grid_and_in_the_study(pair, cl, inside):
    # the held grid ends at 4.5 fF, so 2x2 ends at 9 fF and 4x4 at the study's 10 fF
    library = qcrit_library()
    if inside:
        assert library.lookup("A=0", "opposing", cl, 0.9, 25.0, *pair) > 0
    else:
        with pytest.raises(tables.OutsideGrid, match="of a pair served"):
            library.lookup("A=0", "opposing", cl, 0.9, 25.0, *pair)


def single_value_library(value):
    values = {index: value for index in itertools.product(range(3), repeat=3)}
    return tables.SetLibrary("sg13g2_inv_1", GRID, [qcrit_table((1, 1), values)], served=dict(SERVED))


@pytest.mark.parametrize("held, k, expected", [
    (1000.0 - 1e-6, 2, pytest.approx(2000.0 - 2e-6)),
    (1000.0 + 1e-6, 2, "no_upset"),
    (500.0 + 1e-6, 4, "no_upset"),
    ("no_upset", 2, "no_upset"),
])
def test_served_charge_past_the_bracket_top_reads_no_upset(held, k, expected):
    library = single_value_library(held)
    assert library.lookup("A=0", "opposing", 4.0, 0.9, 25.0, k, k) == expected


def test_below_range_is_not_scaled():
    library = single_value_library("below_range")
    assert library.lookup("A=0", "opposing", 2.0, 0.9, 25.0, 1, 1) == "below_range"
    with pytest.raises(tables.TableError, match="below_range at the held pair does not scale by 2"):
        library.lookup("A=0", "opposing", 4.0, 0.9, 25.0, 2, 2)


def test_node_past_the_top_is_a_mark_before_interpolation():
    # one node of the query's cell scales past 2000 fC, as a direct table would mark it
    values = {index: 900.0 for index in itertools.product(range(3), repeat=3)}
    values[(1, 1, 1)] = 1100.0
    library = tables.SetLibrary("sg13g2_inv_1", GRID, [qcrit_table((1, 1), values)], served=dict(SERVED))
    assert library.lookup("A=0", "opposing", 1.5, 0.85, 0.0, 1, 1) < 1000.0
    with pytest.raises(tables.MarkBoundary):
        library.lookup("A=0", "opposing", 3.0, 0.85, 0.0, 2, 2)


# ---------------------------------------------------------------------------
# LET_TH and width
# ---------------------------------------------------------------------------

def generated_library():
    """The 1x1 tables of test_generated_tables, serving 2x2 and 4x4."""
    library = generated_case.library()
    library.served = {("generated", (2, 2)): (1, 1), ("generated", (4, 4)): (1, 1)}
    return library


def scaled_generated_library(k):
    """The same tables as a second library on C_L times k, LET_TH times k."""
    held = generated_case.library()
    threshold, width = held.thresholds[0], held.widths[0]
    scaled_threshold = tables.ThresholdTable("A=0", 1, "n", k, k,
                                             {index: k * value for index, value in threshold.values.items()})
    scaled_width = tables.WidthTable("A=0", 1, "n", k, k, dict(width.rows))
    axes = (tuple(k * cl for cl in held.axes[0]),) + held.axes[1:]
    threshold_axes = (tuple(k * cl for cl in held.threshold_axes[0]),) + held.threshold_axes[1:]
    return tables.SetLibrary(held.cell, axes, [], dict(held.settings), held.nu, [scaled_threshold],
                             [scaled_width], threshold_axes)


@pytest.mark.parametrize("k, point", [(k, point) for k in (2, 4) for point in POINTS[k]])
def test_served_threshold_is_the_monotone_cubic_on_the_scaled_grid(point, k):
    cl, vdd, temp = point
    served = generated_library().lookup_threshold("A=0", k * cl, vdd, temp, k, k)
    second = scaled_generated_library(k).lookup_threshold("A=0", k * cl, vdd, temp, k, k)
    held = generated_library().lookup_threshold("A=0", cl, vdd, temp)
    assert served == pytest.approx(second, rel=1e-12)
    assert served == pytest.approx(k * held, rel=1e-12)


@pytest.mark.parametrize("k, point", [(k, point) for k in (2, 4) for point in POINTS[k]])
def test_served_width_keeps_the_width_at_k_times_the_let(point, k):
    cl, vdd, temp = point
    held = generated_library()
    let = 3.0 * held.lookup_threshold("A=0", cl, vdd, temp)
    served = held.lookup_width("A=0", k * cl, vdd, temp, k * let, k, k)
    assert served == pytest.approx(held.lookup_width("A=0", cl, vdd, temp, let), rel=1e-12)
    assert served == pytest.approx(scaled_generated_library(k).lookup_width(
        "A=0", k * cl, vdd, temp, k * let, k, k), rel=1e-12)
    assert served == pytest.approx(generated_case.by_hand(cl, vdd, temp, let), rel=1e-9)


def test_served_width_below_the_served_threshold_is_no_set():
    held = generated_library()
    threshold = held.lookup_threshold("A=0", 2.0, 0.9, 25.0)
    assert held.lookup_width("A=0", 4.0, 0.9, 25.0, 2 * threshold * 0.999, 2, 2) == tables.NO_SET
    assert held.lookup_width("A=0", 4.0, 0.9, 25.0, 2 * threshold * 1.001, 2, 2) > 0


@pytest.mark.parametrize("held, expected", [
    (40.0 - 1e-6, pytest.approx(80.0 - 2e-6)),
    (40.0 + 1e-6, tables.NO_SET),
    (tables.NO_SET, tables.NO_SET),
])
def test_served_threshold_past_the_bracket_top_reads_no_set(held, expected):
    library = generated_library()
    library.thresholds[0].values = {index: held for index in library.thresholds[0].values}
    assert library.lookup_threshold("A=0", 4.0, 0.9, 25.0, 2, 2) == expected


def test_served_threshold_from_below_range_is_refused():
    library = generated_library()
    library.thresholds[0].values = {index: "below_range" for index in library.thresholds[0].values}
    with pytest.raises(tables.TableError, match="does not scale by 4"):
        library.lookup_threshold("A=0", 8.0, 0.9, 25.0, 4, 4)


# ---------------------------------------------------------------------------
# Playback lists
# ---------------------------------------------------------------------------

def test_playback_lists_only_pairs_neither_held_nor_served():
    library = qcrit_library(served={("qcrit", (2, 2)): (1, 1)})
    lines = playback_qcrit.missing_tables(library, [{"A": 0}], ["A=0"], [(2, 2), (2, 1)])
    # the library holds opposing tables only
    assert lines == ["sg13g2_inv_1.set holds no table for A=0, reinforcing strike, size pair 2x2",
                     "sg13g2_inv_1.set holds no table for A=0, opposing strike, size pair 2x1",
                     "sg13g2_inv_1.set holds no table for A=0, reinforcing strike, size pair 2x1"]


def test_generated_playback_lists_only_pairs_neither_held_nor_served():
    library = generated_library()
    lines = playback_generated.missing_tables(library, [{"A": 0}], ["A=0"], [(2, 2), (4, 4), (2, 1)])
    assert lines == ["sg13g2_inv_1.set holds no generated-width table for A=0, size pair 2x1"]


# ---------------------------------------------------------------------------
# ngspice at two points
# ---------------------------------------------------------------------------

SCALING_POINT = dict(cell="sg13g2_inv_1", vdd=0.85, temp=-40.0)

# Both bisections report the upper end of their last bracket, so two exact
# values differ by less than one bracket ratio, plus the transient's reltol.
RELTOL = 1e-3
CHARGE_BOUND = (conditions.Q_HIGH_FC / conditions.Q_LOW_FC) ** (0.5 ** conditions.BISECTION_STEPS) - 1 + RELTOL
LET_BOUND = (conditions.LET_HIGH / conditions.LET_LOW) ** (0.5 ** conditions.THRESHOLD_STEPS) - 1 + RELTOL


# The held 1x1 tables hold 1 and 2.5 fF; the served queries land on those
# nodes, so the comparison holds no interpolation error and an omitted C_L / k
# reads off the grid.
HELD_LOADS = (1.0, 2.5)
SERVED_QUERIES = [((2, 2), 2.0), ((2, 2), 5.0), ((4, 4), 4.0), ((4, 4), 10.0)]


def measured_charge(tmp_path, functions, netlists, pair, loads):
    cell = SCALING_POINT["cell"]
    planned = []
    for vector, state in kit.static_vectors(functions[cell]):
        planned += qcrit.grid_decks(cell, functions[cell], netlists, vector, state, pair[0], pair[1], loads,
                                    (SCALING_POINT["vdd"],), (SCALING_POINT["temp"],))
    return qcrit.run_jobs(planned, tmp_path, jobs=1)


def test_ngspice_served_charge_matches_direct_runs(tmp_path):
    cell = SCALING_POINT["cell"]
    functions, netlists = qcrit.prepare((cell,), tmp_path)
    held = measured_charge(tmp_path, functions, netlists, (1, 1), HELD_LOADS)
    library = tables.build(held, conditions.qcrit_settings())[cell]
    library.served = {("qcrit", (2, 2)): (1, 1), ("qcrit", (4, 4)): (1, 1)}
    compared = 0
    for pair, load in SERVED_QUERIES:
        for result in measured_charge(tmp_path, functions, netlists, pair, (load,)):
            served = library.lookup(result.vector, result.strike, load, SCALING_POINT["vdd"],
                                    SCALING_POINT["temp"], *pair)
            if result.mark:
                assert served == result.mark
                continue
            assert served == pytest.approx(result.qcrit, rel=CHARGE_BOUND), (pair, load, result.vector)
            compared += 1
    assert compared == len(SERVED_QUERIES) * 2


def measured_thresholds(tmp_path, functions, netlists, pair, loads, vector, state):
    cell = SCALING_POINT["cell"]
    deck = generated.threshold_deck(cell, functions[cell], netlists, vector, pair[0], pair[1], loads,
                                    (SCALING_POINT["vdd"],), (SCALING_POINT["temp"],))
    (records,) = spice.run_decks([deck], tmp_path, jobs=1, label="let_th")
    return [generated.interpret_threshold(record, cell, kit.vector_name(vector), state, *pair)
            for record in records]


def measured_widths(tmp_path, functions, netlists, pair, rows, vector, state):
    cell = SCALING_POINT["cell"]
    decks = generated.width_decks(cell, functions[cell], netlists, vector, pair[0], pair[1], rows)
    widths = []
    for records in spice.run_decks(decks, tmp_path, jobs=1, label="width"):
        widths += [generated.interpret_width(record, cell, kit.vector_name(vector), state)[2]
                   for record in records]
    return widths


@pytest.mark.parametrize("vector, state", [({"A": 0}, 1), ({"A": 1}, 0)], ids=["n_drain", "p_drain"])
def test_ngspice_served_threshold_and_width_match_direct_runs(tmp_path, vector, state):
    cell = SCALING_POINT["cell"]
    vdd, temp = SCALING_POINT["vdd"], SCALING_POINT["temp"]
    functions, netlists = qcrit.prepare((cell,), tmp_path)
    nus = (1.5, 3.2)
    held = measured_thresholds(tmp_path, functions, netlists, (1, 1), HELD_LOADS, vector, state)
    threshold = tables.ThresholdTable(kit.vector_name(vector), state, held[0].drain, 1, 1,
                                      {(i, 0, 0): row.let_th for i, row in enumerate(held)})
    rows = [(row.cl, vdd, temp, [nu * row.let_th for nu in nus]) for row in held]
    widths = measured_widths(tmp_path, functions, netlists, (1, 1), rows, vector, state)
    width = tables.WidthTable(kit.vector_name(vector), state, held[0].drain, 1, 1,
                              {(i, 0, 0): tuple(widths[2 * i:2 * i + 2]) for i in range(len(held))})
    grid = (HELD_LOADS, (vdd,), (temp,))
    library = tables.SetLibrary(cell, grid, [], dict(conditions.generated_settings()), nus, [threshold],
                                [width], grid, {("generated", (2, 2)): (1, 1), ("generated", (4, 4)): (1, 1)})

    for pair, load in SERVED_QUERIES:
        (direct,) = measured_thresholds(tmp_path, functions, netlists, pair, (load,), vector, state)
        served = library.lookup_threshold(kit.vector_name(vector), load, vdd, temp, *pair)
        assert served == pytest.approx(direct.let_th, rel=LET_BOUND), (pair, load)

        # the served LET_TH puts each LET on a nu node of the held row
        lets = [nu * served for nu in nus]
        direct_widths = measured_widths(tmp_path, functions, netlists, pair, [(load, vdd, temp, lets)],
                                        vector, state)
        for let, direct_width in zip(lets, direct_widths):
            served_width = library.lookup_width(kit.vector_name(vector), load, vdd, temp, let, *pair)
            assert served_width == pytest.approx(direct_width, rel=RELTOL), (pair, load, let)


# ---------------------------------------------------------------------------
# serve lines of the library file
# ---------------------------------------------------------------------------

def served_text():
    library = qcrit_library()
    library.settings = dict(conditions.qcrit_settings())
    return tables.format_library(library)


def test_serve_lines_round_trip():
    text = served_text()
    assert "serve qcrit 2x2 1x1\nserve qcrit 2x4 1x2\nserve qcrit 4x4 1x1\n" in text
    library = tables.parse_library(text)
    assert library.served == SERVED
    assert tables.format_library(library) == text
    assert library.lookup("A=0", "opposing", 4.0, 0.9, 25.0, 2, 4) == pytest.approx(
        2 * charge(2.0, 0.9, 25.0, (1, 2)), rel=1e-5)


@pytest.mark.parametrize("old, new, message", [
    ("serve qcrit 2x4 1x2", "serve qcrit 2x4 1x1", "2x4 is not 2 or 4 times 1x1"),
    ("serve qcrit 2x4 1x2", "serve qcrit 4x2 1x2", "4x2 is not 2 or 4 times 1x2"),
    ("serve qcrit 2x4 1x2", "serve qcrit 3x6 1x2", "size pair 3x6 is off the study's sizes, s_t 1 2 4"),
    ("serve qcrit 2x4 1x2", "serve qcrit 2by4 1x2", "size pair '2by4' is not S_TxS_L"),
    ("serve qcrit 2x4 1x2", "serve width 2x4 1x2", "bad serve line"),
    ("serve qcrit 2x4 1x2", "serve qcrit 2x4", "bad serve line"),
    ("serve qcrit 2x4 1x2", "serve qcrit 2x2 1x1", "serve qcrit 2x2 repeated"),
    ("serve qcrit 2x4 1x2", "serve qcrit 4x2 2x1", "served from 2x1, which holds no table"),
    ("serve qcrit 2x4 1x2", "serve generated 2x4 1x2", "served from 1x2, which holds no table"),
    ("serve qcrit 2x4 1x2", "serve qcrit 4x8 1x2", "size pair 4x8 is off the study's sizes, s_l 1 2 4"),
    ("serve qcrit 2x4 1x2", "serve qcrit 8x4 2x1", "size pair 8x4 is off the study's sizes, s_t 1 2 4"),
    ("serve qcrit 2x4 1x2", "serve qcrit 6x3 3x1", "size pair 6x3 is off the study's sizes, s_t 1 2 4"),
    ("s_t=1 s_l=2", "s_t=1 s_l=8", "size pair 1x8 is off the study's sizes, s_l 1 2 4"),
])
def test_garbled_serve_line_fails(old, new, message):
    text = served_text()
    assert old in text
    with pytest.raises(tables.TableError, match=message):
        tables.parse_library(text.replace(old, new))


def test_held_and_served_pair_fails():
    library = qcrit_library(((1, 1), (1, 2), (2, 2)))
    library.settings = dict(conditions.qcrit_settings())
    with pytest.raises(tables.TableError, match="qcrit at 2x2 is both held and served"):
        tables.parse_library(tables.format_library(library))


def test_serve_line_after_a_table_fails():
    text = served_text()
    text = text.replace("serve qcrit 4x4 1x1\n", "") + "serve qcrit 4x4 1x1\n"
    with pytest.raises(tables.TableError, match="serve line after the first table"):
        tables.parse_library(text)


def test_kept_metric_brings_its_serve_lines():
    earlier = qcrit_library()
    earlier.settings = dict(conditions.qcrit_settings())
    earlier.served[("generated", (4, 4))] = (1, 1)
    library = tables.SetLibrary("sg13g2_inv_1", (), served={("generated", (2, 2)): (1, 1)})
    assert tables.keep_metric(library, earlier, "qcrit")
    assert library.served == dict(SERVED) | {("generated", (2, 2)): (1, 1)}
