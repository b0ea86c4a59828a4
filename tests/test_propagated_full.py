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
threshold_record, node_record, full_node, full_record, knee_record = (
    case.threshold_record, case.node_record, case.full_node, case.full_record, case.knee_record)
PARTIAL = [node_record(), node_record(mu="1.3", tin="6.5e-11", swing="0.85", second="1.5e-10")]
FULL = [full_node(mu="1.9", tin="9.5e-11", swing="0.985"), full_node(railed="1")]


def read_row(records):
    return propagated.interpret_deck(ARC, records, 1)[0]


def test_full_record_is_read():
    row = read_row([threshold_record()] + PARTIAL + FULL + [full_record(), knee_record()])
    assert row.tail and len(row.nodes) == 4
    assert row.full.lead == pytest.approx(40.0) and row.full.trail == pytest.approx(50.0)
    assert (row.full.mu, row.full.t_in, row.full.t_out, row.full.swing, row.full.edge) == (
        1.64, pytest.approx(82.0), pytest.approx(72.0), 0.9003, pytest.approx(45.0))
    assert row.knee.lead == pytest.approx(38.0) and row.knee.trail == pytest.approx(42.0)
    assert row.transients == 15 + 4 + 8 + 1


def test_row_without_a_full_swing_has_no_full_record():
    row = read_row([threshold_record()] + PARTIAL)
    assert row.full is None and not row.tail


def test_first_node_full_is_bracketed_from_t_th():
    # every halving swung fully, so the bracket still starts at T_TH
    row = read_row([threshold_record()] + FULL + [full_record(mu="1.002", tin="5.01e-11", t_lo="5e-11"),
                                                  knee_record(mu="1.04208", tin="5.2104e-11")])
    assert row.full.t_in == pytest.approx(50.1)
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
                 "bracket 81.9 to 96 ps lies outside", id="above-the-first-full-node"),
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
    knee = knee_record(mu="1.248", tin="6.24e-11")
    assert read_row(nodes + [full_record(tin="6e-11", t_lo="5.995e-11"), knee]).full.t_in == pytest.approx(60.0)
    with pytest.raises(MeasureError, match="bracket 55 to 80 ps lies outside the nodes 50.5 to 65 ps"):
        read_row(nodes + [full_record(tin="8e-11", t_lo="5.5e-11")])


def seconds(ps):
    return "%.9e" % (ps * 1e-12)


def narrowed(high, low):
    """Ratio of the T_90 bracket after the deck's halvings of high / low."""
    return (high / low) ** (0.5 ** conditions.FULL_STEPS)


@pytest.mark.parametrize("widened, accepted", [
    pytest.param(1.0, True, id="narrowed"),
    pytest.param(1 + 2e-5, False, id="too-wide"),
])
def test_bracket_must_narrow_from_the_node_before(widened, accepted):
    # the bisection ran between the partial node at 65 ps and the full one at 95 ps
    records = [threshold_record()] + PARTIAL + FULL + [
        full_record(t_lo=seconds(82.0 / (narrowed(95.0, 65.0) * widened))), knee_record()]
    if accepted:
        assert read_row(records).full.t_in == pytest.approx(82.0)
    else:
        with pytest.raises(MeasureError, match=r"bracket 81\.8769 to 82 ps has not narrowed by 8 halvings"):
            read_row(records)


@pytest.mark.parametrize("widened, accepted", [
    pytest.param(1.0, True, id="narrowed"),
    pytest.param(1 + 2e-5, False, id="too-wide"),
])
def test_bracket_must_narrow_from_t_th(widened, accepted):
    # the first node swings fully, so the bisection ran between T_TH (50 ps) and 95 ps
    t_90 = 50.0 * narrowed(95.0, 50.0) * widened
    records = [threshold_record()] + FULL + [
        full_record(mu="%.9g" % (t_90 / 50.0), tin=seconds(t_90), t_lo="5e-11"),
        knee_record(mu="%.9g" % (conditions.KNEE * t_90 / 50.0), tin=seconds(conditions.KNEE * t_90))]
    if accepted:
        assert read_row(records).knee.t_in == pytest.approx(conditions.KNEE * t_90, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="has not narrowed by 8 halvings"):
            read_row(records)


# ---------------------------------------------------------------------------
# Knee records
# ---------------------------------------------------------------------------

T_90 = propagated.interpret_node(full_record(), ARC, "row")
ROW = [threshold_record()] + PARTIAL + FULL + [full_record()]
NOT_FOLLOWING = r"the knee point at %s ps, swing %s, is not a full swing at 1\.04 times T_90"


def late(t_in):
    """A T_90 at t_in ps, for rows whose knee would pass 5 ns."""
    return propagated.interpret_node(full_record(tin=seconds(t_in)), ARC, "row")


@pytest.mark.parametrize("record, full, t_in", [
    pytest.param(knee_record(), T_90, 85.28, id="at-1.04-t_90"),
    pytest.param(knee_record(tin=seconds(85.28 * (1 + 5e-6))), T_90, 85.28 * (1 + 5e-6), id="5e-6-above"),
    pytest.param(knee_record(tin=seconds(4807.0 * 1.04)), late(4807.0), 4807.0 * 1.04, id="just-below-5-ns"),
])
def test_knee_record_is_read(record, full, t_in):
    knee = propagated.interpret_knee(record, ARC, full, "row")
    assert knee.t_in == pytest.approx(t_in, rel=1e-12)
    assert (knee.t_out, knee.swing, knee.lead, knee.trail, knee.edge) == (
        pytest.approx(76.0), 0.93, pytest.approx(38.0), pytest.approx(42.0), pytest.approx(40.0))


@pytest.mark.parametrize("full", [pytest.param(None, id="no-t_90"), pytest.param(late(4810.0), id="t_90-late")])
def test_no_knee_where_it_would_pass_5_ns(full):
    assert propagated.interpret_knee(None, ARC, full, "row") is None
    with pytest.raises(MeasureError, match=r"row: a knee point without a T_90 below 4807\.69 ps"):
        propagated.interpret_knee(knee_record(tin=seconds(5002.4)), ARC, full, "row")


@pytest.mark.parametrize("record, message", [
    pytest.param(None, "row: the row has a T_90 but no knee point", id="missing"),
    pytest.param(knee_record(full="0", swing="0.89"), NOT_FOLLOWING % ("85.28", "0.89"), id="not-full"),
    pytest.param(knee_record(tin=seconds(85.28 * (1 + 2e-5))), NOT_FOLLOWING % ("85.2817", "0.93"),
                 id="2e-5-above"),
    pytest.param(knee_record(tin=seconds(85.28 * (1 - 2e-5))), NOT_FOLLOWING % ("85.2783", "0.93"),
                 id="2e-5-below"),
    pytest.param(knee_record(tin="8.2e-11"), NOT_FOLLOWING % ("82", "0.93"), id="at-t_90"),
])
def test_garbled_knee_record_is_refused(record, message):
    with pytest.raises(MeasureError, match=message):
        propagated.interpret_knee(record, ARC, T_90, "row")


@pytest.mark.parametrize("records", [
    pytest.param(ROW[:-1] + [knee_record(), full_record()], id="knee-before-full"),
    pytest.param(ROW + [knee_record(), knee_record()], id="second-knee"),
    pytest.param(ROW + [knee_record(), FULL[1]], id="node-after-knee"),
    pytest.param([threshold_record()] + PARTIAL + [knee_record()], id="knee-without-full"),
])
def test_knee_record_out_of_place_is_refused(records):
    with pytest.raises(MeasureError, match="record of kind '(knee|node)' out of place"):
        read_row(records)


def test_deck_row_without_its_knee_is_refused():
    with pytest.raises(MeasureError, match="the row has a T_90 but no knee point"):
        read_row(ROW)


def test_row_whose_knee_passes_5_ns_has_none():
    # T_TH 3 ns and T_90 at 4.85 ns, so KNEE times T_90 lies past the deck's 5 ns
    records = [threshold_record(t_lo="2.999e-09", t_hi="3e-09"),
               node_record(tin="3.03e-09", second="2.6e-10"),
               full_node(mu="1.65", tin="4.95e-09", second="5.06e-09", trail_a="5.03e-09", trail_b="5.07e-09"),
               full_record(mu="1.61667", tin="4.85e-09", t_lo="4.845e-09", second="4.9e-09",
                           trail_a="4.85e-09", trail_b="4.9e-09")]
    row = read_row(records)
    assert row.full.t_in == pytest.approx(4850.0) and row.knee is None and not row.tail
    with pytest.raises(MeasureError, match="a knee point without a T_90 below"):
        read_row(records + [knee_record(mu="1.68133", tin="5.044e-09")])


# ---------------------------------------------------------------------------
# Text format
# ---------------------------------------------------------------------------

FULL_ROW = "  1 0.8 -40 20 full :"
KNEE_ROW = "  1 0.8 -40 20 knee :"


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


def knee_entry(position, value):
    return (line_of(KNEE_ROW), case.with_entry(line_of(KNEE_ROW), position, value))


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
    text = garbled(swings("0.62", "0.8", first, "0.985", "0.99", "0.995"), full_entry(2, swing),
                   knee_entry(2, "0.988"))
    if accepted:
        assert tables.parse_library(text).propagated[0].rows[(0, 0, 0, 0)].full[2] == float(swing)
    else:
        with pytest.raises(tables.TableError, match=OUT_OF_RANGE):
            tables.parse_library(text)


def test_full_line_at_the_first_full_node_is_read():
    _, t_out, swing, edge = case.row_of((0, 0, 0, 0))
    full = (MU[2], t_out[2], swing[2], edge[2])
    knee = tuple(case.written(x) for x in (conditions.KNEE * MU[2], t_out[2] + 0.1 * (t_out[3] - t_out[2]),
                                           swing[2] + 0.005, edge[2] - 0.2))
    text = garbled((line_of(FULL_ROW), "%s %s" % (FULL_ROW, " ".join("%.6g" % x for x in full))),
                   (line_of(KNEE_ROW), "%s %s" % (KNEE_ROW, " ".join("%.6g" % x for x in knee))))
    row = tables.parse_library(text).propagated[0].rows[(0, 0, 0, 0)]
    assert (row.full, row.knee) == (full, knee)
    assert row.points(MU) == sorted(list(zip(MU, t_out, swing, edge)) + [knee])


def test_full_and_knee_lines_round_trip(tmp_path):
    lib = case.library(interpolant="area_aligned")
    path = tables.write_library(lib, tmp_path)
    text = path.read_text()
    lines = text.splitlines()
    for start, values in ((FULL_ROW, case.full_of((0, 0, 0, 0))), (KNEE_ROW, case.knee_of((0, 0, 0, 0)))):
        assert "%s %s" % (start, " ".join("%.6g" % x for x in values)) in lines
    assert sum(" full : " in line for line in lines) == sum(" knee : " in line for line in lines) == 81
    assert lines[lines.index(line_of(KNEE_ROW)) - 1] == line_of(FULL_ROW)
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
    knee = propagated.Node(1.56, 156.0, 95.0, 0.93, 38.0, 37.0, 39.0)
    result = propagated.PropagatedResult(ARC, 4.5, 0.9, 25.0, 70.0, t_th=100.0, nodes=nodes, tail=True, full=full,
                                         knee=knee)
    lib = tables.add_propagation(tables.SetLibrary(case.CELL, ()), [result], conditions.propagated_settings(),
                                 (1.1, 2.0, 3.0), None, "area_aligned")
    back = tables.parse_library(tables.format_library(lib))
    row = back.propagated[0].rows[(0, 0, 0, 0)]
    assert (row.full, row.knee) == ((1.5, 90.0, 0.9001, 40.0), (1.56, 95.0, 0.93, 38.0))


def knee_line(*values):
    return (line_of(KNEE_ROW), "%s %s" % (KNEE_ROW, " ".join(values)))


# T_90 of row 1 0.8 -40 20 is mu 1.17122, T_OUT 12.8246, swing 0.900002 and edge 25.5
FOLLOW = WHERE + r": the knee at mu [\d.]+, swing [\d.]+, edge [\d.]+ does not follow T_90 at mu 1\.17122"
FALLS = WHERE + r": T_OUT falls between its points"
KNEE_MU = conditions.KNEE * 1.17122
PARTIAL_SWINGS = swings("0.62", "0.8", "0.85", "0.86", "0.87", "0.88")
NO_TAIL = (line_of(case.T_OUT_ROW), line_of(case.T_OUT_ROW)[:-len(" tail")])
KNEE_GARBLED = [
    pytest.param(lambda: garbled((line_of(KNEE_ROW), line_of(KNEE_ROW).rsplit(" ", 1)[0])),
                 r"a knee line holds mu, T_OUT, swing and edge, not 3 values", id="three-values"),
    pytest.param(lambda: garbled((line_of(KNEE_ROW), line_of(KNEE_ROW) + " 23")),
                 r"a knee line holds mu, T_OUT, swing and edge, not 5 values", id="five-values"),
    pytest.param(lambda: garbled((line_of(KNEE_ROW), line_of(KNEE_ROW) + " tail")),
                 r"only a t_out line may end in tail", id="tail"),
    pytest.param(lambda: garbled((line_of(KNEE_ROW), line_of(KNEE_ROW) + "\n" + line_of(KNEE_ROW))),
                 r"knee line repeated", id="knee-line-repeated"),
    pytest.param(lambda: garbled(PARTIAL_SWINGS, NO_TAIL, (line_of(FULL_ROW) + "\n", "")),
                 WHERE + r" holds a knee line without a full line", id="knee-without-full"),
    pytest.param(lambda: garbled((line_of(KNEE_ROW) + "\n", "")),
                 WHERE + r" holds a full line but no knee line", id="knee-line-missing"),
    pytest.param(lambda: garbled(knee_entry(0, "%.9g" % (KNEE_MU * (1 + 2e-5)))), FOLLOW, id="mu-2e-5-above"),
    pytest.param(lambda: garbled(knee_entry(0, "%.9g" % (KNEE_MU * (1 - 2e-5)))), FOLLOW, id="mu-2e-5-below"),
    pytest.param(lambda: garbled(knee_entry(2, "0.9")), FOLLOW, id="swing-below-t_90"),
    pytest.param(lambda: garbled(knee_entry(3, "25.5001")), FOLLOW, id="edge-above-t_90"),
    pytest.param(lambda: garbled(knee_entry(3, "0")), FOLLOW, id="edge-0"),
    pytest.param(lambda: garbled(knee_entry(1, "12.8146")), FALLS, id="t_out-below-t_90"),
    pytest.param(lambda: garbled(full_entry(1, "9.614")), FALLS, id="t_90-t_out-below-the-node-before"),
]


@pytest.mark.parametrize("make, message", KNEE_GARBLED)
def test_garbled_knee_line_fails(tmp_path, make, message):
    path = tmp_path / "sg13g2_inv_1.set"
    path.write_text(make())
    with pytest.raises(tables.TableError, match=message):
        tables.read_library(path)


def test_knee_line_at_its_limits_is_read():
    # mu 5e-6 off KNEE times T_90, and the swing, edge and T_OUT of T_90 itself
    text = garbled(knee_line("%.9g" % (KNEE_MU * (1 + 5e-6)), "12.8246", "0.900002", "25.5"))
    row = tables.parse_library(text).propagated[0].rows[(0, 0, 0, 0)]
    assert row.knee == (float("%.9g" % (KNEE_MU * (1 + 5e-6))), 12.8246, 0.900002, 25.5)


@pytest.mark.parametrize("build", [False, True], ids=["read", "built"])
def test_other_full_swing_setting_is_refused(build):
    message = r"tables made with full swings from 0\.8 of VDD; this reader takes 0\.9"
    with pytest.raises(tables.TableError, match=message):
        if build:
            tables.add_propagation(tables.SetLibrary(case.CELL, ()), case.results(),
                                   dict(conditions.propagated_settings(), prop_full_swing=0.8), MU, None, "area")
        else:
            tables.parse_library(garbled(("setting prop_full_swing 0.9 VDD", "setting prop_full_swing 0.8 VDD")))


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
            case.full_edge(points, row_mu, case.knee_of(index)[0]))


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
    """A row without a knee, as where KNEE times T_90 would pass 5 ns."""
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


# ---------------------------------------------------------------------------
# Knee in a row
# ---------------------------------------------------------------------------

# T_90 at mu 1.2 with its knee at 1.248 below the node at 1.3, or at 1.27
# with the node at 1.3 between it and its knee at 1.3208
BELOW_NODE = dict(full=(1.2, 14.0, 0.9001, 30.0), knee=(1.248, 17.0, 0.915, 26.0))
PAST_NODE = dict(full=(1.27, 18.0, 0.9001, 30.0), knee=(1.3208, 21.0, 0.94, 23.0))
NEVER_FULL = (0.62, 0.8, 0.85, 0.86, 0.87, 0.88)


def knee_row(arrangement=BELOW_NODE, **change):
    fields = dict(t_out=T_OUT, swing=SWING, edge=EDGE, tail=True, **arrangement)
    fields.update(change)
    return tables.PropagatedRow(**fields)


def check(row, t_th=100.0):
    tables._check_full(MU, row, t_th, "row")


@pytest.mark.parametrize("arrangement", [BELOW_NODE, PAST_NODE], ids=["below-the-node", "past-the-node"])
def test_knee_row_is_accepted(arrangement):
    check(knee_row(arrangement))


def test_knee_at_its_limits_is_accepted():
    check(knee_row(knee=(1.248 * (1 + 5e-6), 14.0, 0.9001, 30.0)))


ROW_FOLLOW = r"row: the knee at mu [\d.]+, swing [\d.]+, edge [\d.]+ does not follow T_90 at mu 1\.2, swing 0\.9001"
ROW_FALLS = r"row: T_OUT falls between its points"


@pytest.mark.parametrize("change, message", [
    pytest.param(dict(knee=(1.248 * (1 + 2e-5), 17.0, 0.915, 26.0)), ROW_FOLLOW, id="mu-2e-5-above"),
    pytest.param(dict(knee=(1.248 * (1 - 2e-5), 17.0, 0.915, 26.0)), ROW_FOLLOW, id="mu-2e-5-below"),
    pytest.param(dict(knee=(1.248, 17.0, 0.9001 - 2e-6, 26.0)), ROW_FOLLOW, id="swing-below-t_90"),
    pytest.param(dict(knee=(1.248, 17.0, 0.915, 30.0 * (1 + 2e-6))), ROW_FOLLOW, id="edge-above-t_90"),
    pytest.param(dict(knee=(1.248, 17.0, 0.915, 0.0)), ROW_FOLLOW, id="edge-0"),
    pytest.param(dict(knee=(1.248, 13.99, 0.915, 26.0)), ROW_FALLS, id="knee-t_out-below-t_90"),
    pytest.param(dict(knee=(1.248, 20.01, 0.915, 26.0)), ROW_FALLS, id="knee-t_out-above-the-next-node"),
    pytest.param(dict(full=(1.2, 9.99, 0.9001, 30.0)), ROW_FALLS, id="t_90-t_out-below-the-node-before"),
    pytest.param(dict(t_out=T_OUT[:4] + (44.99, 135.0)), ROW_FALLS, id="node-t_out-below-the-node-before"),
    pytest.param(dict(knee=None), r"row holds a full line but no knee line", id="knee-missing"),
    pytest.param(dict(swing=NEVER_FULL, tail=False, full=None), r"row holds a knee line without a full line",
                 id="knee-without-full"),
])
def test_knee_row_is_refused(change, message):
    with pytest.raises(tables.TableError, match=message):
        check(knee_row(**change))


def test_node_past_the_knee_must_not_fall():
    with pytest.raises(tables.TableError, match=ROW_FALLS):
        check(knee_row(PAST_NODE, t_out=(4.0, 10.0, 20.0, 20.99, 75.0, 135.0)))


def test_partial_row_whose_t_out_falls_is_refused():
    with pytest.raises(tables.TableError, match=ROW_FALLS):
        check(tables.PropagatedRow((4.0, 10.0, 9.99, 45.0, 75.0, 135.0), NEVER_FULL, EDGE, False))


@pytest.mark.parametrize("share, accepted", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_no_knee_where_it_passes_5_ns(share, accepted):
    # KNEE times T_90 at mu 1.2 reaches 5 ns at a T_TH of 5000 / 1.248 ps
    row = knee_row(knee=None)
    if accepted:
        check(row, 5000.0 / 1.248 * share)
    else:
        with pytest.raises(tables.TableError, match="holds a full line but no knee line"):
            check(row, 5000.0 / 1.248 * share)


def test_knee_past_5_ns_is_refused():
    with pytest.raises(tables.TableError, match="holds a knee line past 5000 ps"):
        check(knee_row(), 5000.0 / 1.248 * (1 + 1e-6))


def sqrt_share(mu, low, high, start):
    return (math.sqrt(mu - start) - math.sqrt(low - start)) / (math.sqrt(high - start) - math.sqrt(low - start))


def test_full_edge_with_the_knee_below_the_node_by_hand():
    row = knee_row(BELOW_NODE)
    points = row.points(MU)
    assert [point[0] for point in points] == [1.02, 1.1, 1.2, 1.248, 1.3, 2.0, 3.0, 5.0]
    expected = {
        1.15: 30.0,
        1.2: 30.0,
        1.212: 28.0,
        1.248: 26.0,
        1.27: 26.0 - 2.0 * sqrt_share(1.27, 1.248, 1.3, 1.2),
        1.3: 24.0,
        1.65: 22.5,
        2.5: 20.75,
        5.0: 20.4,
    }
    for mu, edge in expected.items():
        assert tables._full_edge(points, row, mu) == pytest.approx(edge, rel=1e-12), mu
        assert tables.row_propagation(MU, row, 100.0, mu)[2] == pytest.approx(edge, rel=1e-12), mu

    # the interval from the knee bends, the first one past it is straight
    assert expected[1.27] != pytest.approx(26.0 - 2.0 * (1.27 - 1.248) / (1.3 - 1.248), rel=1e-3)
    assert expected[1.65] != pytest.approx(24.0 - 3.0 * sqrt_share(1.65, 1.3, 2.0, 1.2), rel=1e-3)


def test_full_edge_with_a_node_before_the_knee_by_hand():
    row = knee_row(PAST_NODE)
    points = row.points(MU)
    assert [point[0] for point in points] == [1.02, 1.1, 1.27, 1.3, 1.3208, 2.0, 3.0, 5.0]
    expected = {
        1.2: 30.0,
        1.27: 30.0,
        1.2775: 27.0,
        1.3: 24.0,
        1.31: 24.0 - sqrt_share(1.31, 1.3, 1.3208, 1.27),
        1.3208: 23.0,
        1.65: 23.0 - 2.0 * sqrt_share(1.65, 1.3208, 2.0, 1.27),
        2.5: 20.75,
        4.0: 20.45,
    }
    for mu, edge in expected.items():
        assert tables._full_edge(points, row, mu) == pytest.approx(edge, rel=1e-12), mu
        assert tables.row_propagation(MU, row, 100.0, mu)[2] == pytest.approx(edge, rel=1e-12), mu

    # the node before the knee and the knee itself both start bent intervals
    assert expected[1.65] != pytest.approx(23.0 - 2.0 * (1.65 - 1.3208) / (2.0 - 1.3208), rel=1e-3)
    assert expected[2.5] != pytest.approx(21.0 - 0.5 * sqrt_share(2.5, 2.0, 3.0, 1.27), rel=1e-3)


# ---------------------------------------------------------------------------
# Six-digit echo of the swing
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("swing, full, kept", [
    ("0.9", "0", False),           # below 0.9 at full precision, rounded up by the echo
    ("0.8999995", "0", True),
    ("0.9", "1", True),
])
def test_echoed_swing_at_the_full_swing_follows_the_deck(swing, full, kept):
    times = {} if full == "0" else dict(lead_a="9e-11", lead_b="1.2e-10", trail_a="2e-10", trail_b="2.4e-10")
    node = propagated.interpret_node(node_record(swing=swing, full=full, **times), ARC, "row")
    assert (node.swing == float(swing)) == kept
    assert (node.swing >= conditions.FULL_SWING) == (full == "1")
    if full == "0":
        assert node.lead is None and node.edge == pytest.approx(0.4 * 40.0 / (node.swing - 0.5))


@pytest.mark.parametrize("swing, full", [("0.9000005", "0"), ("0.8999999", "1")])
def test_swing_against_the_deck_flag_is_refused(swing, full):
    times = {} if full == "0" else dict(lead_a="9e-11", lead_b="1.2e-10", trail_a="2e-10", trail_b="2.4e-10")
    with pytest.raises(MeasureError, match="full=%s with a swing" % full):
        propagated.interpret_node(node_record(swing=swing, full=full, **times), ARC, "row")
