# ---------------------------------------------------------------------------
# test_propagated_tables.py  pass threshold and propagated width tables
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import math

import pytest

from wavestrike import conditions, kit, tables
from wavestrike.measure import propagated
from wavestrike.measure.qcrit import MeasureError

CELL = "sg13g2_inv_1"
ARC = propagated.Arc(CELL, "A", "-", "positive", "negative")
KEY = ("A", "-", "positive")

# Unequal spacing on every axis; the rows at the largest load stop one mu
# node early with a tail, so queries in the last interval use both kinds
C_OUT = (1.0, 2.0, 4.5)
VDD = (0.8, 1.0, 1.2)
TEMP = (-40.0, 25.0, 125.0)
T_EDGE = (20.0, 60.0, 150.0)
AXES = (C_OUT, VDD, TEMP, T_EDGE)
MU = (1.02, 1.1, 1.3, 2.0, 3.0, 5.0)
SWING = (0.62, 0.8, 0.93, 0.985, 0.99, 0.995)
RISE = (0.3, 0.6, 0.85, 1.0, 1.0, 1.0)


def written(value):
    return float("%.6g" % value)


def t_th_of(c_out, vdd, temp, t_edge):
    return written(30.0 + 8.0 * c_out - 15.0 * vdd + 0.05 * temp + 0.4 * t_edge + 0.3 * c_out * vdd
                   + 0.001 * temp * t_edge)


def delay_of(c_out, vdd, temp, t_edge):
    return 5.0 + 3.0 * c_out + 2.0 * vdd + 0.02 * temp + 0.1 * t_edge


def row_of(index):
    """T_OUT, swing and edge of one corner row, every value its own."""
    c_out, vdd, temp, t_edge = (axis[i] for axis, i in zip(AXES, index))
    t_th = t_th_of(c_out, vdd, temp, t_edge)
    delay = delay_of(c_out, vdd, temp, t_edge)
    shift = 5e-5 * (index[0] + 3 * index[1] + 9 * index[2] + 27 * index[3])
    count = 5 if c_out == C_OUT[-1] else len(MU)
    t_out, swing, edge = [], [], []
    for k in range(count):
        width = written(t_th * (MU[k] - 1.0) + delay * RISE[k])
        peak = written(SWING[k] + shift)
        t_out.append(width)
        swing.append(peak)
        if peak < conditions.FULL_SWING:
            edge.append(written(0.4 * width / (peak - 0.5)))
        else:
            edge.append(written(10.0 + 0.3 * t_edge + 2.0 * c_out + vdd + 0.01 * temp + 1.5 * min(k, 3) + 0.05 * k + 60.0 * shift))
    return t_th, tuple(t_out), tuple(swing), tuple(edge)


def full_of(index):
    """mu, T_OUT, swing and edge of one corner row at its T_90, between mu 1.1 and 1.3.

    The swing stays within 2e-4 of a full swing, as the deck's bisection
    leaves it, so that a query just below T_90 swings partially.
    """
    c_out, vdd, temp, t_edge = (axis[i] for axis, i in zip(AXES, index))
    t_th, t_out, swing, edge = row_of(index)
    order = index[0] + 3 * index[1] + 9 * index[2] + 27 * index[3]
    mu = written(1.17 + 0.1 * (order + 1) / 82)
    rise = RISE[1] + (RISE[2] - RISE[1]) * (mu - MU[1]) / (MU[2] - MU[1])
    return (mu, written(t_th * (mu - 1.0) + delay_of(c_out, vdd, temp, t_edge) * rise),
            written(0.9 + 2e-6 * (order + 1)), written(edge[2] + 4.0 + 0.02 * order))


def rise_at(mu):
    n = max(k for k in range(len(MU) - 1) if MU[k] <= mu)
    return RISE[n] + (RISE[n + 1] - RISE[n]) * (mu - MU[n]) / (MU[n + 1] - MU[n])


def knee_of(index):
    """mu, T_OUT, swing and edge of one corner row at KNEE times its T_90.

    Rows whose T_90 lies above mu 1.25 put their knee past the node at 1.3,
    so both orders of knee and node are read.  The swing lies between its
    neighbours and the edge between the node at 1.3 and T_90.
    """
    c_out, vdd, temp, t_edge = (axis[i] for axis, i in zip(AXES, index))
    t_th, t_out, swing, edge = row_of(index)
    order = index[0] + 3 * index[1] + 9 * index[2] + 27 * index[3]
    mu = written(conditions.KNEE * full_of(index)[0])
    past = mu > MU[2]
    return (mu, written(t_th * (mu - 1.0) + delay_of(c_out, vdd, temp, t_edge) * rise_at(mu)),
            written((0.95 if past else 0.91) + 3e-6 * (order + 1)),
            written(edge[2] + (0.5 if past else 1.5) + 0.01 * order))


def points_of(index):
    """(mu, T_OUT, swing, edge) of a row's nodes, its T_90 and its knee, in order of mu."""
    t_th, t_out, swing, edge = row_of(index)
    return sorted(list(zip(MU, t_out, swing, edge)) + [full_of(index), knee_of(index)])


def results():
    made = []
    for index in itertools.product(*[range(len(axis)) for axis in AXES]):
        point = tuple(axis[i] for axis, i in zip(AXES, index))
        t_th, t_out, swing, edge = row_of(index)
        nodes = tuple(propagated.Node(mu=mu, t_in=mu * t_th, t_out=w, swing=s, edge=e)
                      for mu, w, s, e in zip(MU, t_out, swing, edge))
        full, knee = (propagated.Node(mu=mu, t_in=mu * t_th, t_out=w, swing=s, edge=e, lead=e, trail=e)
                      for mu, w, s, e in (full_of(index), knee_of(index)))
        made.append(propagated.PropagatedResult(ARC, *point, t_th=t_th, nodes=nodes, tail=True, full=full,
                                                knee=knee))
    return made


def library(band=None, interpolant="area"):
    lib = tables.SetLibrary(CELL, ())
    return tables.add_propagation(lib, results(), conditions.propagated_settings(), MU, band, interpolant)


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------


def bracket(axis, x):
    for n in range(len(axis) - 1):
        if axis[n] <= x <= axis[n + 1]:
            return n, (x - axis[n]) / (axis[n + 1] - axis[n])
    raise AssertionError("off the test grid")


def corners(point, axes=AXES):
    """(index, weight) of the sixteen corners of a query."""
    brackets = [bracket(axis, x) for axis, x in zip(axes, point)]
    found = []
    for offsets in itertools.product((0, 1), repeat=4):
        weight = 1.0
        for (low, t), offset in zip(brackets, offsets):
            weight *= t if offset else 1.0 - t
        found.append((tuple(low + offset for (low, _), offset in zip(brackets, offsets)), weight))
    return found


def area(t_in, t_edge):
    """Input area beyond VDD/2 in VDD ps: a trapezoid of two ramps and a top, or a triangle."""
    slope = 0.8 / t_edge
    ramp = 0.5 / slope
    if t_in >= 2 * ramp:
        return 0.5 * (t_in - 2 * ramp) + 2 * (0.5 * ramp * 0.5)
    return 0.5 * t_in * (slope * t_in / 2)


def width_from_area(value, t_edge):
    slope = 0.8 / t_edge
    ramp = 0.5 / slope
    if value >= 0.5 * ramp:
        return (value + 0.5 * ramp) / 0.5
    return math.sqrt(4.0 * value / slope)


def hand_t_th(point):
    total = sum(weight * area(t_th_of(*(axis[i] for axis, i in zip(AXES, index))), T_EDGE[index[3]])
                for index, weight in corners(point))
    return width_from_area(total, point[3])


def along_row(nodes, values, rest, mu):
    """Row value at mu: in sqrt(mu - 1) between nodes up to 1.5, linear above."""
    nodes = (1.0,) + tuple(nodes)
    values = (rest,) + tuple(values)
    n = max(k for k in range(len(nodes) - 1) if nodes[k] <= mu)
    low, high = nodes[n], nodes[n + 1]
    if high <= 1.5:
        t = (math.sqrt(mu - 1) - math.sqrt(low - 1)) / (math.sqrt(high - 1) - math.sqrt(low - 1))
    else:
        t = (mu - low) / (high - low)
    return values[n] + (values[n + 1] - values[n]) * t


def linear_along_row(nodes, values, rest, mu):
    """Row value at mu, linear between nodes, as the swing is read."""
    nodes = (1.0,) + tuple(nodes)
    values = (rest,) + tuple(values)
    n = max(k for k in range(len(nodes) - 1) if nodes[k] <= mu)
    return values[n] + (values[n + 1] - values[n]) * (mu - nodes[n]) / (nodes[n + 1] - nodes[n])


def full_edge(points, mu, bend):
    """Full-swing edge of a row at mu: held below T_90, in sqrt(mu - mu_90) on every
    interval that starts at or below bend (the knee's mu), linear on later ones."""
    full = [(node, value) for node, _, s, value in points if s >= 0.9]
    if mu <= full[0][0]:
        return full[0][1]
    if mu >= full[-1][0]:
        return full[-1][1]
    n = max(k for k in range(len(full) - 1) if full[k][0] <= mu)
    (low, low_edge), (high, high_edge) = full[n], full[n + 1]
    start = full[0][0]
    if low <= bend:
        t = (math.sqrt(mu - start) - math.sqrt(low - start)) / (math.sqrt(high - start) - math.sqrt(low - start))
    else:
        t = (mu - low) / (high - low)
    return low_edge + (high_edge - low_edge) * t


def edge_corners(point):
    """Corners of a query with t_edge weighted in its square, as full-swing edges are."""
    squared = AXES[:3] + (tuple(x * x for x in T_EDGE),)
    return corners(point[:3] + (point[3] ** 2,), squared)


def hand_propagated(point, t_in):
    """(T_OUT, swing, edge) by the weighting rules, with each row's tail by hand."""
    t_th = hand_t_th(point)
    mu = t_in / t_th
    share = area(t_in, point[3]) / area(t_th, point[3])
    weighted_out = weighted_in = swing = edge = 0.0
    for index, weight in corners(point):
        row_t_th, t_out, swings, edges = row_of(index)
        nodes, outs, peaks, _ = zip(*points_of(index))
        last = MU[len(t_out) - 1]
        row_in = width_from_area(area(row_t_th, T_EDGE[index[3]]) * share, T_EDGE[index[3]])
        row_mu = row_in / row_t_th
        if row_mu > last:
            row_out = t_out[-1] + (row_mu - last) * row_t_th
        else:
            row_out = along_row(nodes, outs, 0.0, row_mu)
        weighted_out += weight * row_out
        weighted_in += weight * row_in
        swing += weight * (swings[-1] if row_mu > last else linear_along_row(nodes, peaks, 0.5, row_mu))
    for index, weight in edge_corners(point):
        row_t_th, t_out, swings, edges = row_of(index)
        last = MU[len(t_out) - 1]
        edge += weight * (edges[-1] if mu > last else full_edge(points_of(index), mu, knee_of(index)[0]))
    t_out = weighted_out * t_in / weighted_in
    if swing < 0.9:
        edge = 0.4 * t_out / (swing - 0.5)
    return t_out, swing, edge


def test_corners_all_differ():
    lib = library()
    thresholds = list(lib.pass_thresholds[0].values.values())
    assert len(set(thresholds)) == len(thresholds) == 81
    for part in tables.ROW_PARTS:
        values = [v for row in lib.propagated[0].rows.values() for v in getattr(row, part)]
        assert len(set(values)) == len(values)
    for part in range(4):
        for line in (tables.FULL_PART, tables.KNEE_PART):
            values = [getattr(row, line)[part] for row in lib.propagated[0].rows.values()]
            assert len(set(values)) == len(values) == 81
    knees = [row.knee[0] for row in lib.propagated[0].rows.values()]
    assert min(knees) < MU[2] < max(knees)
    assert {len(row.t_out) for row in lib.propagated[0].rows.values()} == {5, 6}


def test_area_by_hand_matches_the_interpolant_helpers():
    for t_in, t_edge in ((10.0, 40.0), (50.0, 40.0), (300.0, 40.0), (90.0, 150.0)):
        assert tables.overdrive_area(t_in, t_edge) == pytest.approx(area(t_in, t_edge), rel=1e-12)
        assert tables.width_of_area(area(t_in, t_edge), t_edge) == pytest.approx(t_in, rel=1e-12)


# ---------------------------------------------------------------------------
# Pass threshold
# ---------------------------------------------------------------------------

OFF_GRID = (1.5, 0.85, 0.0, 33.0)          # first interval of every axis, off every node
LAST_CELL = (3.0, 1.1, 100.0, 120.0)       # last interval of every axis
AXIS_ONLY = [
    pytest.param((1.3, 1.0, 25.0, 60.0), id="c_out"),
    pytest.param((2.0, 1.15, 25.0, 60.0), id="vdd"),
    pytest.param((2.0, 1.0, 70.0, 60.0), id="temp"),
    pytest.param((2.0, 1.0, 25.0, 100.0), id="t_edge"),
]


@pytest.mark.parametrize("point", [pytest.param(OFF_GRID, id="interior"),
                                   pytest.param(LAST_CELL, id="last-interval")] + AXIS_ONLY)
def test_pass_threshold_is_the_weighted_area(point):
    assert library().lookup_pass_threshold(*KEY, *point) == pytest.approx(hand_t_th(point), rel=1e-12)


def test_pass_threshold_mixes_both_area_pieces():
    # corners at 60 ps lie on both sides of the full ramp (75 ps)
    point = (3.0, 0.9, 25.0, 50.0)
    pieces = {t_th_of(*(axis[i] for axis, i in zip(AXES, index))) >= 1.25 * T_EDGE[index[3]]
              for index, weight in corners(point) if weight > 0 and index[3] == 1}
    assert pieces == {True, False}
    assert library().lookup_pass_threshold(*KEY, *point) == pytest.approx(hand_t_th(point), rel=1e-12)


def test_pass_threshold_on_a_node_is_the_node():
    assert library().lookup_pass_threshold(*KEY, 2.0, 1.0, 25.0, 60.0) == t_th_of(2.0, 1.0, 25.0, 60.0)


def cubic_t_th(point):
    """The area by monotone cubics along VDD and TEMP and linearly along C_OUT and t_edge."""
    from scipy.interpolate import PchipInterpolator

    def along(c_out, t_edge):
        lines = [PchipInterpolator(TEMP, [area(t_th_of(c_out, vdd, temp, t_edge), t_edge)
                                          for temp in TEMP])(point[2]) for vdd in VDD]
        return float(PchipInterpolator(VDD, lines)(point[1]))

    (c_low, c_t), (e_low, e_t) = bracket(C_OUT, point[0]), bracket(T_EDGE, point[3])
    total = 0.0
    for c_offset, c_weight in ((0, 1.0 - c_t), (1, c_t)):
        for e_offset, e_weight in ((0, 1.0 - e_t), (1, e_t)):
            total += c_weight * e_weight * along(C_OUT[c_low + c_offset], T_EDGE[e_low + e_offset])
    return width_from_area(total, point[3])


@pytest.mark.parametrize("point", [pytest.param(OFF_GRID, id="interior"),
                                   pytest.param(LAST_CELL, id="last-interval")] + AXIS_ONLY)
def test_cubic_rule_follows_monotone_cubics_in_vdd_and_temp(point):
    lib = library(interpolant="area_cubic")
    assert lib.lookup_pass_threshold(*KEY, *point) == pytest.approx(cubic_t_th(point), rel=1e-9)


def test_cubic_rule_differs_from_the_linear_area():
    assert library(interpolant="area_cubic").lookup_pass_threshold(*KEY, *OFF_GRID) != pytest.approx(
        hand_t_th(OFF_GRID), rel=1e-6)


def test_linear_interpolant_weights_t_th_itself():
    lib = library(interpolant="linear")
    expected = sum(weight * t_th_of(*(axis[i] for axis, i in zip(AXES, index)))
                   for index, weight in corners(OFF_GRID))
    assert lib.lookup_pass_threshold(*KEY, *OFF_GRID) == pytest.approx(expected, rel=1e-12)


# ---------------------------------------------------------------------------
# Propagated width
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("point", [pytest.param(OFF_GRID, id="interior"),
                                   pytest.param(LAST_CELL, id="last-interval")] + AXIS_ONLY)
@pytest.mark.parametrize("mu", [1.015, 1.05, 1.15, 1.6, 2.4, 4.0], ids=lambda mu: "mu%g" % mu)
def test_propagated_off_grid_in_every_axis(point, mu):
    lib = library()
    t_in = mu * lib.lookup_pass_threshold(*KEY, *point)
    value = lib.lookup_propagated(*KEY, *point, t_in)
    t_out, swing, edge = hand_propagated(point, t_in)
    assert value.t_out == pytest.approx(t_out, rel=1e-12)
    assert value.swing == pytest.approx(swing, rel=1e-12)
    assert value.edge == pytest.approx(edge, rel=1e-12)


def test_partial_swing_edge_comes_from_the_weighted_width():
    value = library().lookup_propagated(*KEY, *OFF_GRID, 1.05 * hand_t_th(OFF_GRID))
    assert value.swing < 0.9
    assert value.edge == pytest.approx(0.4 * value.t_out / (value.swing - 0.5), rel=1e-12)


def test_tail_keeps_t_out_minus_t_in_past_the_last_node():
    lib = library()
    point = (4.5, 1.2, 125.0, 150.0)
    t_th, t_out, swing, edge = row_of((2, 2, 2, 2))
    assert len(t_out) == 5
    for mu in (3.5, 5.0, 9.0):
        value = lib.lookup_propagated(*KEY, *point, mu * t_th)
        assert value.t_out == pytest.approx(t_out[-1] + (mu - MU[4]) * t_th, rel=1e-12)
        assert value.swing == swing[-1]
        assert value.edge == edge[-1]

    # the tail of every corner, past every row
    far = 4000.0
    assert lib.lookup_propagated(*KEY, *LAST_CELL, far).t_out == pytest.approx(
        hand_propagated(LAST_CELL, far)[0], rel=1e-12)


def test_row_without_tail_refuses_past_its_last_node():
    t_th, t_out, swing, edge = row_of((0, 0, 0, 0))
    row = tables.PropagatedRow(t_out, swing, edge, tail=False)
    assert tables.row_propagation(MU, row, t_th, MU[-1])[0] == t_out[-1]
    with pytest.raises(tables.OutsideGrid, match="has no tail"):
        tables.row_propagation(MU, row, t_th, MU[-1] * 1.001)


def test_below_the_threshold_is_filtered():
    lib = library()
    t_th = lib.lookup_pass_threshold(*KEY, *OFF_GRID)
    assert lib.lookup_propagated(*KEY, *OFF_GRID, 0.999 * t_th) == tables.FILTERED
    assert lib.lookup_propagated(*KEY, *OFF_GRID, 1.0) == tables.FILTERED
    assert lib.lookup_propagated(*KEY, *OFF_GRID, 1.001 * t_th) != tables.FILTERED


def test_width_is_zero_at_the_threshold():
    lib = library()
    t_th = lib.lookup_pass_threshold(*KEY, *OFF_GRID)
    assert lib.lookup_propagated(*KEY, *OFF_GRID, t_th).t_out == pytest.approx(0.0, abs=1e-6)


def test_band_is_left_out_up_to_its_mu():
    lib = library(band=1.05)
    t_th = lib.lookup_pass_threshold(*KEY, *OFF_GRID)
    with pytest.raises(tables.BandLeftOut, match="inside the band"):
        lib.lookup_propagated(*KEY, *OFF_GRID, 1.049 * t_th)
    assert lib.lookup_propagated(*KEY, *OFF_GRID, 0.99 * t_th) == tables.FILTERED
    above = lib.lookup_propagated(*KEY, *OFF_GRID, 1.0501 * t_th)
    assert above.t_out == pytest.approx(hand_propagated(OFF_GRID, 1.0501 * t_th)[0], rel=1e-12)


REFUSED = [
    pytest.param(dict(c_out=0.9), "c_out = 0.9 lies outside", id="c_out-below"),
    pytest.param(dict(c_out=4.6), "c_out = 4.6 lies outside", id="c_out-above"),
    pytest.param(dict(vdd=1.25), "vdd = 1.25 lies outside", id="vdd"),
    pytest.param(dict(temp=-41.0), "temp = -41 lies outside", id="temp"),
    pytest.param(dict(t_edge=160.0), "t_edge = 160 lies outside", id="t_edge"),
    pytest.param(dict(t_in=5000.1), "T_IN = 5000.1 ps lies outside", id="t_in-above"),
    pytest.param(dict(s_t=3), "s_t = 3 is off", id="s_t-3"),
    pytest.param(dict(s_t=8), "s_t = 8 is off", id="s_t-8"),
]


@pytest.mark.parametrize("change, message", REFUSED)
def test_query_off_the_grid_is_refused(change, message):
    query = dict(c_out=2.0, vdd=1.0, temp=25.0, t_edge=60.0, t_in=400.0, s_t=1)
    query.update(change)
    with pytest.raises(tables.OutsideGrid, match=message):
        library().lookup_propagated(*KEY, **query)


def test_t_in_of_5000_ps_is_served():
    assert library().lookup_propagated(*KEY, 2.0, 1.0, 25.0, 60.0, 5000.0).t_out > 4000.0


@pytest.mark.parametrize("s_t", [2, 4])
def test_target_size_divides_the_load(s_t):
    lib = library()
    point = (1.7, 0.9, 10.0, 45.0)
    t_in = 1.4 * lib.lookup_pass_threshold(*KEY, *point)
    scaled = (point[0] * s_t,) + point[1:]
    assert lib.lookup_pass_threshold(*KEY, *scaled, s_t=s_t) == lib.lookup_pass_threshold(*KEY, *point)
    assert lib.lookup_propagated(*KEY, *scaled, t_in, s_t=s_t) == lib.lookup_propagated(*KEY, *point, t_in)


def test_filtered_corner():
    made = [result if result.point != (4.5, 0.8, -40.0, 150.0)
            else dataclasses.replace(result, t_th=None, mark=propagated.FILTERED, nodes=(), tail=False,
                                     full=None, knee=None)
            for result in results()]
    lib = tables.add_propagation(tables.SetLibrary(CELL, ()), made, conditions.propagated_settings(), MU,
                                 None, "area")
    back = tables.parse_library(tables.format_library(lib))
    assert back.pass_thresholds[0].values[(2, 0, 0, 2)] == tables.FILTERED
    assert (2, 0, 0, 2) not in back.propagated[0].rows
    for held in (lib, back):
        assert held.lookup_pass_threshold(*KEY, 4.5, 0.8, -40.0, 150.0) == tables.FILTERED
        assert held.lookup_propagated(*KEY, 4.5, 0.8, -40.0, 150.0, 400.0) == tables.FILTERED
        with pytest.raises(tables.MarkBoundary, match="between filtered rows and passing ones"):
            held.lookup_propagated(*KEY, 4.0, 0.85, -40.0, 150.0, 400.0)


def test_unknown_arc_is_refused():
    with pytest.raises(tables.TableError, match="no pass-threshold table for pin B"):
        library().lookup_pass_threshold("B", "-", "positive", 2.0, 1.0, 25.0, 60.0)
    with pytest.raises(tables.TableError, match="no pass-threshold table"):
        library().lookup_propagated("A", "-", "negative", 2.0, 1.0, 25.0, 60.0, 400.0)


# ---------------------------------------------------------------------------
# Text format
# ---------------------------------------------------------------------------


def test_write_then_read_round_trip(tmp_path):
    lib = library(band=1.03)
    back = tables.read_library(tables.write_library(lib, tmp_path))
    assert back.metrics == ["t_th", "t_out"]
    assert back.prop_axes == AXES and back.mu == MU
    assert (back.band, back.interpolant) == (1.03, "area")
    assert back.propagation_keys() == [("A", "-", "positive", "negative")]
    assert back.pass_thresholds[0].values == lib.pass_thresholds[0].values
    assert back.propagated[0].rows == lib.propagated[0].rows
    for point in (OFF_GRID, LAST_CELL):
        t_th = lib.lookup_pass_threshold(*KEY, *point)
        assert back.lookup_pass_threshold(*KEY, *point) == t_th
        for mu in (1.04, 1.6, 4.0):
            assert back.lookup_propagated(*KEY, *point, mu * t_th) == lib.lookup_propagated(*KEY, *point, mu * t_th)


def text():
    return tables.format_library(library())


def garble(old, new):
    original = text()
    assert old in original
    return original.replace(old, new, 1)


def first_line(start):
    return next(line for line in text().splitlines() if line.startswith(start))


def with_entry(line, position, value):
    point, entries = line.split(" : ")
    words = entries.split()
    words[position] = value
    return "%s : %s" % (point, " ".join(words))


def propagated_block():
    lines = text().splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith("propagated "))
    return "\n".join(lines[start:start + 1 + 5 * 81 + 1]) + "\n"


THRESHOLD_ROW = "  1 0.8 -40 :"
T_OUT_ROW = "  1 0.8 -40 20 t_out :"
SWING_ROW = "  1 0.8 -40 20 swing :"

GARBLED = [
    pytest.param(lambda: garble(first_line(SWING_ROW), first_line(SWING_ROW).rsplit(" ", 1)[0]),
                 r"row 1 0.8 -40 20 holds parts of different lengths", id="short-row"),
    pytest.param(lambda: garble(first_line(T_OUT_ROW), with_entry(first_line(T_OUT_ROW), 1, "filtered")),
                 r"mark filtered inside a propagation row", id="mark-after-a-number"),
    pytest.param(lambda: garble(first_line(THRESHOLD_ROW), with_entry(first_line(THRESHOLD_ROW), 0, "0.5")),
                 r"T_TH 0.5 lies outside the bisection's bracket", id="t_th-below-bracket"),
    pytest.param(lambda: garble(first_line(THRESHOLD_ROW), with_entry(first_line(THRESHOLD_ROW), 0, "6000")),
                 r"T_TH 6000 lies outside the bisection's bracket", id="t_th-above-bracket"),
    pytest.param(lambda: garble(first_line(SWING_ROW), with_entry(first_line(SWING_ROW), 5, "0.97")),
                 r"row 1 0.8 -40 20 has a tail, yet its last node reached no rail", id="tail-without-rail"),
    pytest.param(lambda: garble("prop_axis temp C -40 25 125\n", ""),
                 r"table before the four prop_axis lines", id="prop_axis-missing"),
    pytest.param(lambda: garble(first_line(THRESHOLD_ROW), first_line(THRESHOLD_ROW) + "\n"
                                + first_line(THRESHOLD_ROW)), r"row repeated", id="threshold-row-repeated"),
    pytest.param(lambda: garble(first_line(T_OUT_ROW), first_line(T_OUT_ROW) + "\n" + first_line(T_OUT_ROW)),
                 r"t_out line repeated", id="t_out-line-repeated"),
    pytest.param(lambda: garble("interpolant t_edge area", "interpolant t_edge cubic"),
                 r"bad or repeated interpolant line", id="unknown-interpolant"),
    pytest.param(lambda: garble("interpolant t_edge area", "interpolant t_edge area\nband mu 1.1001"),
                 r"band left out must end above mu 1 and at most at 1.1", id="band-above-1.1"),
    pytest.param(lambda: garble("metric t_out ps\n", ""),
                 r"metrics t_th and t_out come together", id="t_th-without-t_out"),
    pytest.param(lambda: garble(propagated_block(), ""),
                 r"pass-threshold and propagation tables name different arcs", id="no-propagated-table"),
    pytest.param(lambda: garble(first_line(T_OUT_ROW), first_line(T_OUT_ROW).replace(" -40 ", " -30 ")),
                 r"row 1 0.8 -30 20 is not on the grid", id="off-grid-row"),
    pytest.param(lambda: text().rsplit("end", 1)[0], r"last table has no end", id="truncated"),
]


@pytest.mark.parametrize("make, message", GARBLED)
def test_garbled_propagation_text_fails(make, message):
    with pytest.raises(tables.TableError, match=message):
        tables.parse_library(make(), "test.set")


def test_band_of_1_1_is_read():
    lib = tables.parse_library(garble("interpolant t_edge area", "interpolant t_edge area\nband mu 1.1"))
    assert lib.band == 1.1


def test_band_above_1_1_is_refused_on_build():
    with pytest.raises(tables.TableError, match="at most at 1.1"):
        library(band=1.1001)
    assert library(band=1.1).band == 1.1


# ---------------------------------------------------------------------------
# Equivalent edge
# ---------------------------------------------------------------------------


def test_partial_swing_edge_by_hand():
    # peak 0.7 VDD: the input-model pulse of 40 ps reaches it with 0.4 * 40 / 0.2
    assert propagated.equivalent_edge(40.0, 0.7) == pytest.approx(80.0, rel=1e-12)
    assert propagated.equivalent_edge(25.0, 0.85) == pytest.approx(0.4 * 25.0 / 0.35, rel=1e-12)


def test_full_swing_edge_is_the_mean_of_both_edges():
    assert propagated.equivalent_edge(120.0, 0.95, lead=30.0, trail=50.0) == pytest.approx(40.0)
    assert propagated.equivalent_edge(120.0, 0.9, lead=20.0, trail=24.0) == pytest.approx(22.0)


@pytest.mark.parametrize("call, message", [
    pytest.param(lambda: propagated.equivalent_edge(120.0, 0.95), "needs both", id="full-without-times"),
    pytest.param(lambda: propagated.equivalent_edge(120.0, 0.95, lead=30.0), "needs both", id="full-one-time"),
    pytest.param(lambda: propagated.equivalent_edge(40.0, 0.5), "has no equivalent edge", id="swing-0.5"),
    pytest.param(lambda: propagated.equivalent_edge(0.0, 0.7), "has no equivalent edge", id="no-width"),
])
def test_garbled_edge_call_is_refused(call, message):
    with pytest.raises(MeasureError, match=message):
        call()


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------


def result(t_th=None, mark=None, widths=(), vdd=1.0):
    nodes = tuple(propagated.Node(mu=1.1 + k, t_in=100.0, t_out=width, swing=0.95, edge=20.0, lead=20.0,
                                  trail=20.0) for k, width in enumerate(widths))
    return propagated.PropagatedResult(ARC, 3.0, vdd, 25.0, 40.0, t_th=t_th, mark=mark, nodes=nodes)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_least_threshold(order):
    rows = [result(t_th=60.0, vdd=0.8), result(mark=propagated.FILTERED, vdd=0.9), result(t_th=45.0, vdd=1.2)]
    assert propagated.least_threshold(rows[::order]).vdd == 1.2


def test_least_threshold_of_filtered_rows_alone():
    assert propagated.least_threshold([result(mark=propagated.FILTERED)]) is None


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_widest_output(order):
    rows = [result(t_th=60.0, widths=(10.0, 90.0), vdd=0.8), result(mark=propagated.FILTERED, vdd=0.9),
            result(t_th=45.0, widths=(30.0, 70.0, 85.0), vdd=1.2)]
    row, node = propagated.widest_output(rows[::order])
    assert (row.vdd, node.t_out) == (0.8, 90.0)


# ---------------------------------------------------------------------------
# Sensitisation
# ---------------------------------------------------------------------------

NAND2 = kit.parse_cell_functions("pin sg13g2_nand2_1 A input\npin sg13g2_nand2_1 B input\n"
                                 "pin sg13g2_nand2_1 Y output !(A&B)\n", ["sg13g2_nand2_1"])["sg13g2_nand2_1"]


def sense_records(shares=None):
    """Operating points of every vector at both sense points, output at its rail."""
    records = []
    for vdd, temp in conditions.SENSE_POINTS:
        for a, b in itertools.product((0, 1), repeat=2):
            name = "A=%d,B=%d" % (a, b)
            share = (shares or {}).get((name, vdd), float(not (a and b)))
            records.append({"vdd": "%g" % vdd, "temp": "%g" % temp, "vector": name,
                            "vout": "%g" % (share * vdd)})
    return records


def test_nand2_arcs_hold_the_other_input_at_1():
    arcs = propagated.arcs_from_states("sg13g2_nand2_1", NAND2, sense_records())
    assert sorted((arc.pin, arc.side, arc.polarity, arc.output) for arc in arcs) == [
        ("A", "B=1", "negative", "positive"), ("A", "B=1", "positive", "negative"),
        ("B", "A=1", "negative", "positive"), ("B", "A=1", "positive", "negative")]
    assert {arc.cell for arc in arcs} == {"sg13g2_nand2_1"}


def test_output_near_a_rail_is_accepted():
    shares = {("A=1,B=1", 0.8): 0.08, ("A=0,B=0", 1.2): 0.93}
    assert len(propagated.arcs_from_states("sg13g2_nand2_1", NAND2, sense_records(shares))) == 4


@pytest.mark.parametrize("shares, message", [
    pytest.param({("A=1,B=1", 0.8): 0.5}, "off both rails", id="mid-rail"),
    pytest.param({("A=0,B=1", 1.2): 0.2}, "off both rails", id="near-a-rail"),
    pytest.param({("A=0,B=1", 0.8): 0.0}, "changes with supply or temperature", id="state-changes"),
])
def test_unclear_operating_point_is_refused(shares, message):
    with pytest.raises(MeasureError, match=message):
        propagated.arcs_from_states("sg13g2_nand2_1", NAND2, sense_records(shares))


def test_missing_vector_is_refused():
    records = [record for record in sense_records() if record["vector"] != "A=1,B=0"]
    with pytest.raises(MeasureError, match="no operating point of vector"):
        propagated.arcs_from_states("sg13g2_nand2_1", NAND2, records)


# ---------------------------------------------------------------------------
# Records to results
# ---------------------------------------------------------------------------

POINT = {"cout": "3", "vdd": "1.2", "temp": "25", "tedge": "40"}


def threshold_record(**change):
    record = dict(POINT, kind="threshold", state="1", vout="1.2", passed_high="1",
                  t_lo="4.99e-11", t_hi="5e-11", transients="15")
    record.update(change)
    return record


def node_record(**change):
    record = dict(POINT, kind="node", state="1", mu="1.01", tin="5.05e-11", swing="0.7", crossed="1",
                  first="1e-10", second="1.4e-10", full="0", lead_a="0", lead_b="0", trail_a="0",
                  trail_b="0", transients="1", railed="0")
    record.update(change)
    return record


def full_node(**change):
    fields = dict(mu="2", tin="1e-10", swing="0.99", first="1e-10", second="2.1e-10", full="1",
                  lead_a="9e-11", lead_b="1.2e-10", trail_a="2e-10", trail_b="2.4e-10")
    fields.update(change)
    return node_record(**fields)


def full_record(**change):
    """The deck's T_90 record, bisected between 50.5 ps (mu 1.01) and a node at 95 ps or more."""
    fields = dict(kind="full", mu="1.64", tin="8.2e-11", t_lo="8.19e-11", swing="0.9003", first="1e-10",
                  second="1.72e-10", full="1", lead_a="1.1e-10", lead_b="1.5e-10", trail_a="1.55e-10",
                  trail_b="2.05e-10", transients="8")
    fields.update(change)
    return node_record(**fields)


def knee_record(**change):
    """The deck's run at KNEE times the T_90 of full_record: T_OUT 76 ps, edges 38 and 42 ps."""
    fields = dict(kind="knee", mu="1.7056", tin="8.528e-11", swing="0.93", first="1e-10", second="1.76e-10",
                  full="1", lead_a="1.1e-10", lead_b="1.48e-10", trail_a="1.6e-10", trail_b="2.02e-10")
    fields.update(change)
    return node_record(**fields)


def test_passing_row_with_nodes():
    result = propagated.interpret_row(ARC, threshold_record(),
                                      [node_record(), full_node(mu="1.9", tin="9.5e-11", swing="0.985"),
                                       full_node(railed="1")], lambda point: point[3], full_record(),
                                      knee_record())
    assert result.point == (3.0, 1.2, 25.0, 40.0)
    assert result.t_th == pytest.approx(50.0)
    assert result.mark is None and result.tail
    assert result.transients == 27
    partial, _, full = result.nodes
    assert (partial.t_out, partial.edge) == (pytest.approx(40.0), pytest.approx(80.0))
    assert (full.t_out, full.lead, full.trail, full.edge) == (
        pytest.approx(110.0), pytest.approx(30.0), pytest.approx(40.0), pytest.approx(35.0))
    assert (result.full.mu, result.full.t_in, result.full.t_out, result.full.swing, result.full.edge) == (
        1.64, pytest.approx(82.0), pytest.approx(72.0), 0.9003, pytest.approx(45.0))
    assert (result.knee.mu, result.knee.t_in, result.knee.t_out, result.knee.swing, result.knee.edge) == (
        1.7056, pytest.approx(85.28), pytest.approx(76.0), 0.93, pytest.approx(40.0))


def test_row_short_of_the_full_ramp_has_no_tail():
    # T_TH of 30 ps leaves room below the one node for the T_90 bracket
    node = full_node(mu="1.63")
    node["tin"] = "4.9e-11"
    threshold = threshold_record(t_lo="2.99e-11", t_hi="3e-11")
    full = full_record(mu="1.4", tin="4.2e-11", t_lo="4.196e-11")
    knee = knee_record(mu="1.456", tin="4.368e-11")
    assert not propagated.interpret_row(ARC, threshold, [node], lambda point: point[3], full, knee).tail


def test_filtered_row():
    result = propagated.interpret_row(ARC, threshold_record(passed_high="0", t_lo="1e-12", t_hi="5e-09"),
                                      [], lambda point: point[3])
    assert result.mark == propagated.FILTERED
    assert result.t_th is None and result.nodes == ()


def test_deck_of_two_rows():
    records = [threshold_record(), node_record(), full_node(), full_record(), knee_record(),
               threshold_record(passed_high="0", t_lo="1e-12", t_hi="5e-09")]
    first, second = propagated.interpret_deck(ARC, records, 2)
    assert len(first.nodes) == 2 and second.mark == propagated.FILTERED
    assert first.full.t_in == pytest.approx(82.0) and second.full is None
    assert first.knee.t_in == pytest.approx(85.28) and second.knee is None


@pytest.mark.parametrize("records, rows, message", [
    pytest.param([node_record(), threshold_record()], 1, "out of place", id="node-before-threshold"),
    pytest.param([threshold_record(), dict(node_record(), kind="tran")], 1, "out of place", id="unknown-kind"),
    pytest.param([threshold_record(), node_record(first="1.4e-10", second="1e-10")], 1, "out of order",
                 id="crossings-out-of-order"),
    pytest.param([threshold_record(), dict(full_node(), lead_b="2.1e-10")], 1, "out of order",
                 id="edges-out-of-order"),
    pytest.param([threshold_record(), node_record(crossed="0", swing="0.45")], 1,
                 "filtered at mu 1.01 although T_TH passed", id="node-filtered"),
    pytest.param([threshold_record(t_lo="1e-12", t_hi="1.0005e-12")], 1, "bottom of the T_TH bracket",
                 id="bracket-at-bottom"),
    pytest.param([threshold_record()], 1, "no width node", id="no-nodes"),
    pytest.param([threshold_record(passed_high="0"), node_record()], 1, "widths of a filtered row",
                 id="widths-of-filtered"),
    pytest.param([threshold_record(state="0"), node_record()], 1, "sensitisation gave a negative pulse",
                 id="wrong-state"),
    pytest.param([threshold_record(), node_record()], 2, "1 of 2 rows", id="row-missing"),
    pytest.param([threshold_record(), full_node(railed="1"), full_node(mu="2.3", tin="1.15e-10")], 1,
                 "a node after the row had settled", id="node-after-settling"),
    pytest.param([threshold_record(), full_node(mu="1.9", tin="9.5e-11", lead_b="1.3e-10"),
                  full_node(railed="1")], 1, "last two nodes disagree", id="settled-edges-disagree"),
    pytest.param([threshold_record(), full_node(mu="1.9", tin="9.5e-11", swing="0.97"),
                  full_node(railed="1")], 1, "last two nodes disagree", id="settled-swings-disagree"),
    pytest.param([threshold_record(), node_record(railed="yes")], 1, "railed", id="railed-garbled"),
])
def test_garbled_records_are_refused(records, rows, message):
    with pytest.raises(MeasureError, match=message):
        propagated.interpret_deck(ARC, records, rows)
