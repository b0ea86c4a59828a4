# ---------------------------------------------------------------------------
# test_propagated_full.py  T_90, the least fully swinging input
# ---------------------------------------------------------------------------

import functools
import math

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

import test_propagated_tables as case
from wavestrike import conditions, tables
from wavestrike.measure import propagated
from wavestrike.measure.qcrit import MeasureError

ARC, KEY, AXES, MU = case.ARC, case.KEY, case.AXES, case.MU
C_OUT, VDD, TEMP, T_EDGE = AXES
OFF_GRID, LAST_CELL = case.OFF_GRID, case.LAST_CELL
POINTS = [pytest.param(OFF_GRID, id="interior"), pytest.param(LAST_CELL, id="last-interval")] + case.AXIS_ONLY


# ---------------------------------------------------------------------------
# Records to results
# ---------------------------------------------------------------------------

# T_TH 50 ps; partial nodes at 50.5 and 65 ps, full ones at 95 and 100 ps
threshold_record, node_record, full_node, full_record = (
    case.threshold_record, case.node_record, case.full_node, case.full_record)
PARTIAL = [node_record(), node_record(mu="1.3", tin="6.5e-11", swing="0.85", second="1.5e-10")]
FULL = [full_node(mu="1.9", tin="9.5e-11", swing="0.985"), full_node(railed="1")]


def read_row(records):
    return propagated.interpret_deck(ARC, records, 1)[0]


def test_full_record_is_read():
    row = read_row([threshold_record()] + PARTIAL + FULL + [full_record()])
    assert row.tail and len(row.nodes) == 4
    assert row.full.lead == pytest.approx(40.0) and row.full.trail == pytest.approx(50.0)
    assert (row.full.mu, row.full.t_in, row.full.t_out, row.full.swing, row.full.edge) == (
        1.64, pytest.approx(82.0), pytest.approx(72.0), 0.9003, pytest.approx(45.0))
    assert row.transients == 15 + 4 + 8


def test_row_without_a_full_swing_has_no_full_record():
    row = read_row([threshold_record()] + PARTIAL)
    assert row.full is None and not row.tail


def test_first_node_full_is_bracketed_from_t_th():
    row = read_row([threshold_record()] + FULL + [full_record(mu="1.2", tin="6e-11", t_lo="5e-11")])
    assert row.full.t_in == pytest.approx(60.0)
    with pytest.raises(MeasureError, match="bracket 49 to 60 ps lies outside the nodes 50 to 95 ps"):
        read_row([threshold_record()] + FULL + [full_record(mu="1.2", tin="6e-11", t_lo="4.9e-11")])


FLIPPED = node_record(mu="1.6", tin="8e-11", swing="0.88", second="1.6e-10")
REFUSED = [
    pytest.param([threshold_record()] + PARTIAL + FULL, "nodes swing fully but the row has no full-swing point",
                 id="record-missing"),
    pytest.param([threshold_record()] + PARTIAL + FULL + [full_record(full="0", swing="0.89")],
                 "the full-swing point swings 0.89", id="record-not-full"),
    pytest.param([threshold_record(), PARTIAL[0], full_node(mu="1.3", tin="6.5e-11"), FLIPPED,
                  FULL[0], full_record(tin="6e-11", t_lo="5.5e-11")], "full swings among the nodes are 0101,",
                 id="flags-0101"),
    pytest.param([threshold_record(), full_node(mu="1.3", tin="6.5e-11"), FLIPPED,
                  full_record(tin="6e-11", t_lo="5.5e-11")], "full swings among the nodes are 10,", id="flags-10"),
    pytest.param([threshold_record()] + PARTIAL + [full_record()], "full swings among the nodes are 00,",
                 id="flags-00"),
    pytest.param([threshold_record()] + PARTIAL + FULL + [full_record(t_lo="6.4e-11")],
                 "bracket 64 to 82 ps lies outside the nodes 65 to 95 ps", id="below-the-node-before"),
    pytest.param([threshold_record()] + PARTIAL + FULL + [full_record(tin="9.6e-11")],
                 "bracket 81 to 96 ps lies outside", id="above-the-first-full-node"),
    pytest.param([threshold_record()] + PARTIAL + FULL + [full_record(t_lo="8.2e-11")],
                 "bracket 82 to 82 ps lies outside", id="empty-bracket"),
    pytest.param([threshold_record(passed_high="0", t_lo="1e-12", t_hi="5e-09"), full_record()],
                 "widths of a filtered row", id="filtered-row"),
    pytest.param([threshold_record()] + PARTIAL + FULL + [full_record(), full_record()],
                 "record of kind 'full' out of place", id="second-record"),
    pytest.param([threshold_record()] + PARTIAL + FULL[:1] + [full_record()] + FULL[1:],
                 "record of kind 'node' out of place", id="node-after-record"),
    pytest.param([full_record(), threshold_record()] + PARTIAL, "record of kind 'full' out of place",
                 id="record-before-threshold"),
]


@pytest.mark.parametrize("records, message", REFUSED)
def test_garbled_full_record_is_refused(records, message):
    with pytest.raises(MeasureError, match=message):
        read_row(records)


@pytest.mark.parametrize("first, second", [("0.95", "0.985"), ("0.985", "0.95")])
def test_bracket_ends_at_the_first_full_node(first, second):
    # the first node by T_IN bounds T_90, whichever of the two swings further
    nodes = [threshold_record(), PARTIAL[0], full_node(mu="1.3", tin="6.5e-11", swing=first),
             full_node(mu="1.9", tin="9.5e-11", swing=second)]
    assert read_row(nodes + [full_record(tin="6e-11", t_lo="5.5e-11")]).full.t_in == pytest.approx(60.0)
    with pytest.raises(MeasureError, match="bracket 55 to 80 ps lies outside the nodes 50.5 to 65 ps"):
        read_row(nodes + [full_record(tin="8e-11", t_lo="5.5e-11")])


# ---------------------------------------------------------------------------
# Text format
# ---------------------------------------------------------------------------

FULL_ROW = "  1 0.8 -40 20 full :"


@functools.cache
def original():
    return case.text()


def line_of(start):
    return next(line for line in original().splitlines() if line.startswith(start))


def garbled(*swaps):
    text = original()
    for old, new in swaps:
        assert old in text
        text = text.replace(old, new, 1)
    return text


def full_entry(position, value):
    return (line_of(FULL_ROW), case.with_entry(line_of(FULL_ROW), position, value))


def swings(*values):
    return (line_of(case.SWING_ROW), "%s %s" % (case.SWING_ROW, " ".join(values)))


WHERE = r"row 1 0\.8 -40 20"
OUT_OF_RANGE = WHERE + ": T_90 holds a width, edge or swing out of range"
GARBLED = [
    pytest.param(lambda: garbled((line_of(FULL_ROW), line_of(FULL_ROW).rsplit(" ", 1)[0])),
                 r"a full line holds mu, T_OUT, swing and edge, not 3 values", id="three-values"),
    pytest.param(lambda: garbled((line_of(FULL_ROW), line_of(FULL_ROW) + " 25")),
                 r"a full line holds mu, T_OUT, swing and edge, not 5 values", id="five-values"),
    pytest.param(lambda: garbled((line_of(FULL_ROW), line_of(FULL_ROW) + " tail")),
                 r"only a t_out line may end in tail", id="tail"),
    pytest.param(lambda: garbled(full_entry(0, "1.09")), WHERE + r": T_90 at mu 1\.09 lies outside 1\.1 to 1\.3",
                 id="mu-below-the-node-before"),
    pytest.param(lambda: garbled(full_entry(0, "1.1")), WHERE + r": T_90 at mu 1\.1 lies outside",
                 id="mu-at-the-node-before"),
    pytest.param(lambda: garbled(full_entry(0, "1.3001")), WHERE + r": T_90 at mu 1\.3001 lies outside",
                 id="mu-above-the-first-full-node"),
    pytest.param(lambda: garbled(full_entry(2, "0.89")), OUT_OF_RANGE, id="swing-0.89"),
    pytest.param(lambda: garbled(full_entry(2, "0.9301")), OUT_OF_RANGE, id="swing-above-the-first-full-node"),
    pytest.param(lambda: garbled(full_entry(1, "0")), OUT_OF_RANGE, id="t_out-0"),
    pytest.param(lambda: garbled(full_entry(3, "-1")), OUT_OF_RANGE, id="edge-negative"),
    pytest.param(lambda: garbled((line_of(FULL_ROW) + "\n", "")), WHERE + r" swings fully but holds no full line",
                 id="full-line-missing"),
    pytest.param(lambda: garbled(swings("0.62", "0.8", "0.85", "0.86", "0.87", "0.88"),
                                 (line_of(case.T_OUT_ROW), line_of(case.T_OUT_ROW)[:-len(" tail")])),
                 WHERE + r" holds a full line, but its full swings are 000000, not one run to the end",
                 id="never-full"),
    pytest.param(lambda: garbled(swings("0.62", "0.8", "0.93", "0.88", "0.99", "0.995")),
                 WHERE + r" holds a full line, but its full swings are 001011", id="flags-001011"),
    pytest.param(lambda: garbled((line_of(FULL_ROW), line_of(FULL_ROW) + "\n" + line_of(FULL_ROW))),
                 r"full line repeated", id="full-line-repeated"),
]


@pytest.mark.parametrize("make, message", GARBLED)
def test_garbled_full_line_fails(tmp_path, make, message):
    path = tmp_path / "sg13g2_inv_1.set"
    path.write_text(make())
    with pytest.raises(tables.TableError, match=message):
        tables.read_library(path)


@pytest.mark.parametrize("first, swing, accepted", [
    pytest.param("0.93", "0.95", False, id="first-below-the-later"),
    pytest.param("0.99", "0.987", True, id="first-above-the-later"),
])
def test_full_swing_is_bounded_by_the_first_full_node(first, swing, accepted):
    # the later nodes swing 0.985 and above, so only the first one decides
    text = garbled(swings("0.62", "0.8", first, "0.985", "0.99", "0.995"), full_entry(2, swing))
    if accepted:
        assert tables.parse_library(text).propagated[0].rows[(0, 0, 0, 0)].full[2] == float(swing)
    else:
        with pytest.raises(tables.TableError, match=OUT_OF_RANGE):
            tables.parse_library(text)


def test_full_line_at_the_first_full_node_is_read():
    _, t_out, swing, edge = case.row_of((0, 0, 0, 0))
    full = (MU[2], t_out[2], swing[2], edge[2])
    text = garbled((line_of(FULL_ROW), "%s %s" % (FULL_ROW, " ".join("%.6g" % x for x in full))))
    row = tables.parse_library(text).propagated[0].rows[(0, 0, 0, 0)]
    assert row.full == full
    assert row.points(MU) == sorted(zip(MU, t_out, swing, edge))


def test_full_line_round_trip(tmp_path):
    lib = case.library(interpolant="area_aligned")
    path = tables.write_library(lib, tmp_path)
    text = path.read_text()
    expected = "%s %s" % (FULL_ROW, " ".join("%.6g" % x for x in case.full_of((0, 0, 0, 0))))
    assert expected in text.splitlines()
    assert sum(" full : " in line for line in text.splitlines()) == 81
    back = tables.read_library(path)
    assert back.interpolant == "area_aligned"
    assert back.propagated[0].rows == lib.propagated[0].rows
    assert tables.format_library(back) == text


def test_full_line_is_read_on_a_short_mu_axis():
    # the full line's four numbers outnumber the three mu nodes of the row
    nodes = (propagated.Node(1.1, 110.0, 30.0, 0.7, 60.0),
             propagated.Node(2.0, 200.0, 150.0, 0.99, 30.0, 29.0, 31.0),
             propagated.Node(3.0, 300.0, 250.0, 0.992, 30.1, 29.1, 31.1))
    full = propagated.Node(1.5, 150.0, 90.0, 0.9001, 40.0, 39.0, 41.0)
    result = propagated.PropagatedResult(ARC, 4.5, 0.9, 25.0, 70.0, t_th=100.0, nodes=nodes, tail=True, full=full)
    lib = tables.add_propagation(tables.SetLibrary(case.CELL, ()), [result], conditions.propagated_settings(),
                                 (1.1, 2.0, 3.0), None, "area_aligned")
    back = tables.parse_library(tables.format_library(lib))
    assert back.propagated[0].rows[(0, 0, 0, 0)].full == (1.5, 90.0, 0.9001, 40.0)


# ---------------------------------------------------------------------------
# Input area
# ---------------------------------------------------------------------------


def integrated_area(t_in, t_edge, level):
    """Area beyond level of the trapezoid input, summed numerically."""
    times = np.linspace(-t_in, t_in, 400001)
    wave = np.clip(0.5 + 0.8 / t_edge * (t_in / 2 - np.abs(times)), 0.0, 1.0)
    beyond = np.maximum(wave - level, 0.0)
    return float(np.sum((beyond[1:] + beyond[:-1]) / 2 * np.diff(times)))


@pytest.mark.parametrize("level, t_in, expected", [
    (0.5, 30.0, 4.5), (0.5, 50.0, 12.5), (0.5, 80.0, 27.5),
    (0.6, 8.0, 0.0), (0.6, 30.0, 2.0), (0.6, 50.0, 8.0), (0.6, 80.0, 20.0),
])
def test_area_by_hand(level, t_in, expected):
    # 40 ps edge: a partial swing holds 0.2 (T - 2.5 (L - 0.5) t_e)^2 / t_e, a full
    # one (1 - L) T - 1.25 t_e (0.25 - (L - 0.5)^2)
    assert tables.overdrive_area(t_in, 40.0, level) == pytest.approx(expected, rel=1e-12, abs=1e-12)
    assert integrated_area(t_in, 40.0, level) == pytest.approx(expected, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("level", [0.5, 0.6])
@pytest.mark.parametrize("t_edge", [40.0, 150.0])
def test_area_is_continuous_at_the_full_ramp(level, t_edge):
    ramp = 1.25 * t_edge
    partial = 0.2 * (ramp - 2.5 * (level - 0.5) * t_edge) ** 2 / t_edge
    full = (1 - level) * ramp - 1.25 * t_edge * (0.25 - (level - 0.5) ** 2)
    assert partial == pytest.approx(full, rel=1e-12) == pytest.approx(ramp * (1 - level) ** 2, rel=1e-12)
    assert tables.overdrive_area(ramp, t_edge, level) == pytest.approx(full, rel=1e-12)
    assert tables.overdrive_area(ramp * (1 - 1e-12), t_edge, level) == pytest.approx(full, rel=1e-9)


@pytest.mark.parametrize("level", [0.5, 0.6])
@pytest.mark.parametrize("share", [0.5, 0.999, 1.001, 3.0])
def test_width_of_area_inverts_the_area(level, share):
    t_in = share * 1.25 * 40.0
    area = tables.overdrive_area(t_in, 40.0, level)
    assert (area < 1.25 * 40.0 * (1 - level) ** 2) == (share < 1)
    assert tables.width_of_area(area, 40.0, level) == pytest.approx(t_in, rel=1e-12)


# ---------------------------------------------------------------------------
# Full-swing threshold
# ---------------------------------------------------------------------------


def area_beyond(t_in, t_edge, level):
    """Area beyond level, as a triangle or a trapezoid of the input's widths at level and at its top."""
    at_level = t_in - 2.5 * (level - 0.5) * t_edge
    if at_level <= 0:
        return 0.0
    if t_in <= 1.25 * t_edge:
        return at_level * (0.4 * at_level / t_edge) / 2
    return (1 - level) * (at_level + t_in - 1.25 * t_edge) / 2


def width_beyond(value, t_edge, level):
    return brentq(lambda t_in: area_beyond(t_in, t_edge, level) - value, 2.5 * (level - 0.5) * t_edge,
                  10000.0, xtol=1e-13, rtol=1e-15)


def t_90_of(index):
    return case.full_of(index)[0] * case.t_th_of(*(axis[i] for axis, i in zip(AXES, index)))


def hand_t_90(point, level):
    """T_90 by monotone cubics of the area beyond level along VDD and TEMP, linear along C_OUT and t_edge."""
    def along(c_index, e_index):
        lines = [PchipInterpolator(TEMP, [area_beyond(t_90_of((c_index, j, k, e_index)), T_EDGE[e_index], level)
                                          for k in range(3)])(point[2]) for j in range(3)]
        return float(PchipInterpolator(VDD, lines)(point[1]))

    (c_low, c_t), (e_low, e_t) = case.bracket(C_OUT, point[0]), case.bracket(T_EDGE, point[3])
    total = sum(c_weight * e_weight * along(c_low + c_offset, e_low + e_offset)
                for c_offset, c_weight in ((0, 1 - c_t), (1, c_t))
                for e_offset, e_weight in ((0, 1 - e_t), (1, e_t)))
    return width_beyond(total, point[3], level)


@pytest.fixture(scope="module")
def aligned():
    return case.library(interpolant="area_aligned")


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("rule, level", [("area_aligned", 0.6), ("area_aligned_half", 0.5)])
def test_full_threshold_follows_cubics_of_the_area_beyond_its_level(point, rule, level):
    lib = case.library(interpolant=rule)
    t_90 = tables.lookup_full_threshold(lib, *KEY, *point)
    assert t_90 == pytest.approx(hand_t_90(point, level), rel=1e-9)
    assert t_90 > lib.lookup_pass_threshold(*KEY, *point)


def test_full_threshold_on_a_node_is_the_node(aligned):
    point = (2.0, 1.0, 25.0, 60.0)
    assert tables.lookup_full_threshold(aligned, *KEY, *point) == pytest.approx(t_90_of((1, 1, 1, 1)), rel=1e-12)


def test_full_levels_give_different_thresholds(aligned):
    half = case.library(interpolant="area_aligned_half")
    assert tables.lookup_full_threshold(aligned, *KEY, *OFF_GRID) != pytest.approx(
        tables.lookup_full_threshold(half, *KEY, *OFF_GRID), rel=1e-6)


def library_with_a_partial_row(index=(0, 2, 2, 0)):
    """The aligned library whose row at index never swings fully, so it holds no T_90."""
    made = []
    for result in case.results():
        if result.point == tuple(axis[i] for axis, i in zip(AXES, index)):
            nodes = tuple(propagated.Node(node.mu, node.t_in, node.t_out, peak, 0.4 * node.t_out / (peak - 0.5))
                          for node, peak in zip(result.nodes, (0.62, 0.8, 0.85, 0.86, 0.87, 0.88)))
            result = propagated.PropagatedResult(ARC, *result.point, t_th=result.t_th, nodes=nodes)
        made.append(result)
    return tables.add_propagation(tables.SetLibrary(case.CELL, ()), made, conditions.propagated_settings(), MU,
                                  None, "area_aligned")


def test_query_next_to_a_row_without_full_swing_is_refused():
    lib = library_with_a_partial_row()
    assert lib.propagated[0].rows[(0, 2, 2, 0)].full is None

    # the cubics read every VDD and TEMP plane, so a query far from 1.2 V and 125 C is refused too
    message = "row 1,1.2,125,20 has no full swing to align on"
    for point in (OFF_GRID, (1.5, 1.1, 100.0, 33.0)):
        with pytest.raises(tables.MarkBoundary, match=message):
            tables.lookup_full_threshold(lib, *KEY, *point)
        with pytest.raises(tables.MarkBoundary, match=message):
            lib.lookup_propagated(*KEY, *point, 1.6 * lib.lookup_pass_threshold(*KEY, *point))

    # planes of other loads or edges are served
    for point in ((3.0, 0.85, 0.0, 33.0), (1.5, 0.85, 0.0, 100.0)):
        assert tables.lookup_full_threshold(lib, *KEY, *point) == pytest.approx(hand_t_90(point, 0.6), rel=1e-9)


# ---------------------------------------------------------------------------
# Aligned reading
# ---------------------------------------------------------------------------

QUERY = (1.5, 0.85, 0.0, 33.0)


def sqrt_corners(point):
    return case.corners(point[:3] + (math.sqrt(point[3]),), AXES[:3] + (tuple(map(math.sqrt, T_EDGE)),))


def hand_row_input(t_in, t_th, t_90, t_edge, index):
    """T_IN of a corner row: the same share of area from its T_TH to its T_90 below
    the query's T_90, in proportion to the area at T_90 above it."""
    row_t_th, row_edge = case.t_th_of(*(axis[i] for axis, i in zip(AXES, index))), T_EDGE[index[3]]
    row_th, row_90 = case.area(row_t_th, row_edge), case.area(t_90_of(index), row_edge)
    area, query_th, query_90 = (case.area(x, t_edge) for x in (t_in, t_th, t_90))
    if area <= query_90:
        return case.width_from_area(row_th + (row_90 - row_th) * (area - query_th) / (query_90 - query_th),
                                    row_edge)
    return case.width_from_area(row_90 * area / query_90, row_edge)


def row_reading(index, row_mu):
    """(T_OUT, swing, full-swing edge) of a corner row at row_mu, its tail by hand."""
    row_t_th, t_out, peaks, edges = case.row_of(index)
    points = case.points_of(index)
    last = MU[len(t_out) - 1]
    if row_mu > last:
        return t_out[-1] + (row_mu - last) * row_t_th, peaks[-1], edges[-1]
    nodes, outs, swings, _ = zip(*points)
    return (case.along_row(nodes, outs, 0.0, row_mu), case.linear_along_row(nodes, swings, 0.5, row_mu),
            case.full_edge(points, row_mu))


def hand_aligned(point, t_in):
    t_th, t_90 = case.cubic_t_th(point), hand_t_90(point, 0.6)

    def row_mu(index):
        row_in = hand_row_input(t_in, t_th, t_90, point[3], index)
        return row_in, row_in / case.t_th_of(*(axis[i] for axis, i in zip(AXES, index)))

    weighted_out = weighted_in = swing = edge = 0.0
    for index, weight in sqrt_corners(point):
        row_in, mu = row_mu(index)
        row_out, row_swing, _ = row_reading(index, mu)
        weighted_out += weight * row_out
        weighted_in += weight * row_in
        swing += weight * row_swing
    for index, weight in case.edge_corners(point):
        edge += weight * row_reading(index, row_mu(index)[1])[2]
    t_out = weighted_out * t_in / weighted_in
    if swing < 0.9:
        edge = 0.4 * t_out / (swing - 0.5)
    return t_out, swing, edge


@pytest.mark.parametrize("share", [0.4, 1.0, 1.04, 1.8], ids=lambda share: "t_90x%g" % share)
def test_corner_rows_are_read_at_their_share_of_area(aligned, share):
    t_th = aligned.lookup_pass_threshold(*KEY, *QUERY)
    t_90 = tables.lookup_full_threshold(aligned, *KEY, *QUERY)
    t_in = t_th + share * (t_90 - t_th) if share < 1 else share * t_90
    for index, _ in sqrt_corners(QUERY):
        row_t_th = case.t_th_of(*(axis[i] for axis, i in zip(AXES, index)))
        row_in = tables._row_input(aligned, t_in, t_th, QUERY[3], row_t_th, T_EDGE[index[3]], t_90, t_90_of(index))
        assert row_in == pytest.approx(hand_row_input(t_in, t_th, t_90, QUERY[3], index), rel=1e-12)
        if share == 1.0:
            assert row_in == pytest.approx(t_90_of(index), rel=1e-12)
        else:
            assert (row_in < t_90_of(index)) == (share < 1)


@pytest.mark.parametrize("point", [pytest.param(QUERY, id="interior"), pytest.param(LAST_CELL, id="last-interval")])
@pytest.mark.parametrize("share", [0.4, 1.04, 1.8, 6.0], ids=lambda share: "t_90x%g" % share)
def test_aligned_reading_is_the_weighted_corner_rows(aligned, point, share):
    t_th = aligned.lookup_pass_threshold(*KEY, *point)
    t_90 = tables.lookup_full_threshold(aligned, *KEY, *point)
    t_in = t_th + share * (t_90 - t_th) if share < 1 else share * t_90
    value = aligned.lookup_propagated(*KEY, *point, t_in)
    t_out, swing, edge = hand_aligned(point, t_in)
    assert (swing < 0.9) == (share < 1)
    assert value.t_out == pytest.approx(t_out, rel=1e-9)
    assert value.swing == pytest.approx(swing, rel=1e-9)
    assert value.edge == pytest.approx(edge, rel=1e-9)


def test_at_t_90_every_corner_swings_fully(aligned):
    t_90 = tables.lookup_full_threshold(aligned, *KEY, *QUERY)
    value = aligned.lookup_propagated(*KEY, *QUERY, t_90)
    fulls = {index: case.full_of(index) for index, _ in case.corners(QUERY)}
    weighted = sqrt_corners(QUERY)
    assert value.swing == pytest.approx(sum(weight * fulls[index][2] for index, weight in weighted), rel=1e-12)
    assert value.swing >= conditions.FULL_SWING
    assert value.t_out == pytest.approx(
        sum(weight * fulls[index][1] for index, weight in weighted) * t_90
        / sum(weight * t_90_of(index) for index, weight in weighted), rel=1e-12)

    # the edge leaves T_90 as a square root, which turns rounding of the read mu into about 1e-8
    assert value.edge == pytest.approx(
        sum(weight * fulls[index][3] for index, weight in case.edge_corners(QUERY)), rel=1e-6)


def test_just_below_t_90_the_edge_is_a_partial_swing_edge(aligned):
    t_in = tables.lookup_full_threshold(aligned, *KEY, *QUERY) * (1 - 1e-3)
    value = aligned.lookup_propagated(*KEY, *QUERY, t_in)
    assert 0.89 < value.swing < conditions.FULL_SWING
    assert value.edge == pytest.approx(0.4 * value.t_out / (value.swing - 0.5), rel=1e-12)
    assert value.edge == pytest.approx(hand_aligned(QUERY, t_in)[2], rel=1e-9)


# ---------------------------------------------------------------------------
# Full-swing edge
# ---------------------------------------------------------------------------

T_OUT = (4.0, 10.0, 20.0, 45.0, 75.0, 135.0)
SWING = (0.62, 0.8, 0.93, 0.985, 0.99, 0.995)
EDGE = (12.9, 12.8, 24.0, 21.0, 20.5, 20.4)


def edge_row(full):
    return tables.PropagatedRow(T_OUT, SWING, EDGE, True, full)


@pytest.mark.parametrize("t_90_edge", [30.0, 18.0], ids=["above-the-nodes", "below-the-nodes"])
def test_full_edge_by_hand(t_90_edge):
    row = edge_row((1.2, 14.0, 0.9001, t_90_edge))
    points = row.points(MU)
    assert [point[0] for point in points] == [1.02, 1.1, 1.2, 1.3, 2.0, 3.0, 5.0]
    expected = {
        1.0: t_90_edge, 1.05: t_90_edge, 1.15: t_90_edge, 1.2: t_90_edge,
        1.25: t_90_edge + (24.0 - t_90_edge) * math.sqrt(0.5),
        1.28: t_90_edge + (24.0 - t_90_edge) * math.sqrt(0.8),
        1.3: 24.0,
        1.65: 22.5,
        4.0: 20.45,
        5.0: 20.4,
        7.0: 20.4,
    }
    for mu, edge in expected.items():
        assert tables._full_edge(points, row, mu) == pytest.approx(edge, rel=1e-12), mu
        assert tables.row_propagation(MU, row, 100.0, mu)[2] == pytest.approx(edge, rel=1e-12), mu


def test_t_90_on_the_first_full_node_starts_the_square_root_there():
    row = edge_row((1.3, 20.0, 0.93, 24.0))
    points = row.points(MU)
    assert len(points) == len(MU)
    assert tables._full_edge(points, row, 1.2) == 24.0
    assert tables._full_edge(points, row, 1.65) == pytest.approx(24.0 - 3.0 * math.sqrt(0.5), rel=1e-12)
    assert tables._full_edge(points, row, 2.5) == pytest.approx(20.75, rel=1e-12)


def test_row_reads_t_out_and_swing_through_t_90():
    row = edge_row((1.2, 14.0, 0.9001, 30.0))
    t_out, swing, _ = tables.row_propagation(MU, row, 100.0, 1.15)
    share = (math.sqrt(0.15) - math.sqrt(0.1)) / (math.sqrt(0.2) - math.sqrt(0.1))
    assert t_out == pytest.approx(10.0 + 4.0 * share, rel=1e-12)
    assert swing == pytest.approx(0.8 + 0.1001 * 0.5, rel=1e-12)
    assert tables.row_propagation(MU, row, 100.0, 1.2)[:2] == (pytest.approx(14.0), pytest.approx(0.9001))
