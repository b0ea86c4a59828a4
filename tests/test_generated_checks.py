# ---------------------------------------------------------------------------
# test_generated_checks.py  bias-dependent model against hand calculations
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from wavestrike import conditions, kit, spice
from wavestrike.measure import generated, qcrit
from wavestrike.measure.qcrit import MeasureError

CELL = "sg13g2_inv_1"
HIGH = {"A": 0}
STRIKE_LETS = (1.0, 10.0, 80.0)
STRIKE_STOP = 10e-9           # s, the LET 80 node is back by about 3.5 ns at 1.20 V


def crossings(time, values, level):
    """Times at which values pass level, interpolated between samples."""
    above = values > level
    found = numpy.flatnonzero(above[1:] != above[:-1])
    return [time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])
            for k in found]


def delivered_fc(columns):
    return numpy.trapezoid(columns["delivered"], columns["time"]) / 1e-15


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    functions, netlists = qcrit.prepare([CELL], root)
    return root, functions, netlists


@pytest.fixture(scope="module")
def strikes(inverter):
    root, functions, netlists = inverter
    deck = generated.trace_deck(CELL, functions[CELL], netlists, HIGH, 1, 1, 2.0, 1.2, 25.0,
                                STRIKE_LETS, STRIKE_STOP)
    traces = generated.run_traces(deck, root / "strikes")
    assert [let for let, _, _ in traces] == list(STRIKE_LETS)
    assert all(state == 1 for _, state, _ in traces)
    return {let: columns for let, _, columns in traces}


# ---------------------------------------------------------------------------
# LET to charge
# ---------------------------------------------------------------------------

def test_let_10_is_103_6_fc():
    assert conditions.charge_fc(10) == 103.6
    assert conditions.charge_fc(10) == conditions.CHARGE_PER_LET * 10 * conditions.COLLECTION_DEPTH


def test_deposit_integral_at_let_10(tmp_path):
    # res is held at 0 V, so bdrain and both node sources are idle and the
    # whole deposit flows through vhold
    sweep = "\n".join([
        "alterparam let = 10",
        "reset",
        "save i(vhold)",
        "tran 1e-12 2e-09",
        "let tend = time[length(time) - 1]",
        'echo "@ws tran tend=$&tend tstop=2e-09"',
        "meas tran charge integ i(vhold) from=0 to=2e-09",
        'echo "@ws point charge=$&charge"',
        'echo "@ws end points=1"',
    ])
    text = generated.render("deposit at LET 10", "vhold res 0 0", sweep, "* no cells")
    (record,) = spice.run_deck(spice.Deck("deposit", text, {}, points=1), tmp_path)
    assert float(record["charge"]) / 1e-15 == pytest.approx(103.6, rel=0.005)


@pytest.mark.slow
def test_delivered_charge_at_let_10(strikes):
    assert delivered_fc(strikes[10.0]) == pytest.approx(103.6, rel=0.005)


# ---------------------------------------------------------------------------
# Width of an RC node
# ---------------------------------------------------------------------------

def test_width_matches_rc_charging(tmp_path):
    vdd, resistance, capacitance, current, length = 1.2, 10e3, 10e-15, 90e-6, 1e-9
    fixture = "\n".join([
        "rhold vdd y %g" % resistance,
        "ihold 0 res pwl(0 0 1p %g %g %g %g 0)" % (current, length, current, length + 1e-12),
    ])
    deck = generated.trace_deck("rc", None, {}, None, 1, 1, capacitance / 1e-15, vdd, 25.0, [0.0],
                                2e-9, fixture=fixture)
    ((_, state, columns),) = generated.run_traces(deck, tmp_path)
    assert state == 1

    # hand calculation
    tau = resistance * capacitance
    settled = vdd - current * resistance
    fall = tau * math.log(current * resistance / (current * resistance - vdd / 2))
    at_end = settled + (vdd - settled) * math.exp(-length / tau)
    rise = length + tau * math.log((vdd - at_end) / (vdd / 2))

    times = crossings(columns["time"], columns["v_y"], vdd / 2)
    assert len(times) == 2
    assert columns["v_y"].min() == pytest.approx(settled, abs=0.01)
    assert times[1] - times[0] == pytest.approx(rise - fall, rel=0.03)


# ---------------------------------------------------------------------------
# Charge conservation and plateau
# ---------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("let", [1.0, 80.0])
def test_delivered_equals_deposited(strikes, let):
    columns = strikes[let]
    assert columns["v_y"][-1] > 1.2 * (1 - conditions.RECOVERY_SHARE)
    assert delivered_fc(columns) == pytest.approx(conditions.charge_fc(let), rel=0.01)


def restoring_current(inverter, voltage, folder):
    """Clamp current of the inverter with y held at voltage through 1 ohm."""
    _, functions, netlists = inverter
    sweep = "\n".join([
        "alterparam vdd = 1.2",
        "alterparam cl = 2e-15",
        "alterparam let = 0",
        "alterparam drain = 1",
        "alterparam rclamp = 1",
        "alterparam clampv = %.6g" % voltage,
        "reset",
        "option temp = 25",
        "op",
        "let irest = v(y) - v(clamp)",
        'echo "@ws point irest=$&irest"',
        'echo "@ws end points=1"',
    ])
    fixture = generated._fixture(CELL, functions[CELL], netlists, HIGH, 1, 1)
    text = generated.render("%s restoring current" % CELL, fixture, sweep)
    files = {"cells.sp": netlists[CELL], "load.sp": netlists[kit.LOAD_SUBCIRCUIT]}
    (record,) = spice.run_deck(spice.Deck("restore", text, files, points=1), folder)
    return float(record["irest"])


@pytest.mark.slow
def test_plateau_is_the_restoring_current(inverter, strikes, tmp_path):
    columns = strikes[80.0]
    time = columns["time"]
    low = crossings(time, columns["v_y"], 0.6)
    assert len(low) == 2

    # middle half of the time below vdd/2
    quarter = (low[1] - low[0]) / 4
    middle = (time > low[0] + quarter) & (time < low[1] - quarter)
    plateau = numpy.median(columns["delivered"][middle])
    collapsed = numpy.median(columns["v_y"][middle])
    assert numpy.ptp(columns["delivered"][middle]) < 0.05 * plateau

    assert plateau == pytest.approx(restoring_current(inverter, collapsed, tmp_path), rel=0.15)


# ---------------------------------------------------------------------------
# Unrecovered width runs
# ---------------------------------------------------------------------------

def width_at_80(inverter, folder):
    _, functions, netlists = inverter
    (deck,) = generated.width_decks(CELL, functions[CELL], netlists, HIGH, 1, 1,
                                    [(2.0, 1.2, 25.0, [80.0])])
    return spice.run_deck(deck, folder)


@pytest.mark.slow
def test_short_width_run_is_repeated_once(inverter, strikes, tmp_path, monkeypatch):
    # first stop near 2.1 ns, the node is back near 3.5 ns
    monkeypatch.setattr(conditions, "WIDTH_STOP_BASE", 0.0)
    monkeypatch.setattr(conditions, "WIDTH_STOP_MARGIN", 0.6)
    (record,) = width_at_80(inverter, tmp_path)
    assert record["attempts"] == "2"
    assert record["transients"] == "2"

    _, _, width = generated.interpret_width(record, CELL, "A=0", 1)
    trace = crossings(strikes[80.0]["time"], strikes[80.0]["v_y"], 0.6)
    assert width == pytest.approx((trace[1] - trace[0]) / generated.PS, rel=0.01)


@pytest.mark.slow
def test_unrecovered_width_run_fails(inverter, tmp_path, monkeypatch):
    # stops near 1.05 ns and 2.1 ns, both short of the recovery
    monkeypatch.setattr(conditions, "WIDTH_STOP_BASE", 0.0)
    monkeypatch.setattr(conditions, "WIDTH_STOP_MARGIN", 0.3)
    with pytest.raises(spice.DeckError, match="did not recover"):
        width_at_80(inverter, tmp_path)


# ---------------------------------------------------------------------------
# Width logs and records
# ---------------------------------------------------------------------------

WIDTH_LOG = """\
Circuit: * generated.sp  bias-dependent strike on sg13g2_inv_1 at a=0
@ws tran tend=2.10086E-09 tstop=2.10086E-09 vend=0.000183197 stop_above=1.08
@ws tran tend=3.51859E-09 tstop=4.20172E-09 vend=1.08828 stop_above=1.08
@ws point cl=2 vdd=1.2 temp=25 state=1 vout=1.2 drain=1 let=80 irest=0.000236703 stop=4.20172E-09 \
attempts=2 crossed=1 first=3.59298E-12 second=3.48276E-09
@ws tran tend=3.00112E-10 tstop=5.07306E-10 vend=1.16 stop_above=1.08
@ws point cl=2 vdd=1.2 temp=25 state=1 vout=1.2 drain=1 let=1 irest=0.000236703 stop=5.07306E-10 \
attempts=1 crossed=0 first=0 second=0
@ws end points=2
"""


def width_record(**changes):
    record = spice.parse_log(WIDTH_LOG)[0]
    record.update(changes)
    return {key: value for key, value in record.items() if value is not None}


def test_width_log_gives_its_points():
    points = spice.parse_log(WIDTH_LOG)
    assert [point["let"] for point in points] == ["80", "1"]
    assert [point["transients"] for point in points] == ["2", "1"]
    point, let, width = generated.interpret_width(points[0], CELL, "A=0", 1)
    assert (point, let) == ((2.0, 1.2, 25.0), 80.0)
    assert width == pytest.approx(3479.16702)


@pytest.mark.parametrize("bad, message", [
    (WIDTH_LOG.replace("@ws end points=2\n", ""), "no end mark"),
    (WIDTH_LOG[:WIDTH_LOG.index("@ws point")], "no end mark"),
    (WIDTH_LOG.replace("crossed=1 first=", "crossed=1 first", 1), "unreadable field"),
    (WIDTH_LOG.replace("attempts=2", "attempts=2 let=80", 1), "unreadable field"),
], ids=["no-end-mark", "cut-before-point", "garbled-field", "repeated-field"])
def test_garbled_or_truncated_width_log_fails(bad, message):
    with pytest.raises(spice.DeckError, match=message):
        spice.parse_log(bad)


@pytest.mark.parametrize("changes, message", [
    ({"first": None}, "first"),
    ({"first": "3.5E-09", "second": "3.59298E-12"}, "out of order"),
    ({"first": "3.48276E-09"}, "out of order"),
    ({"crossed": "2"}, "neither 0 nor 1"),
], ids=["no-first", "reversed", "equal", "crossed-2"])
def test_bad_width_record_fails(changes, message):
    with pytest.raises(MeasureError, match=message):
        generated.interpret_width(width_record(**changes), CELL, "A=0", 1)


def test_width_record_without_crossing_is_no_set():
    point, let, width = generated.interpret_width(spice.parse_log(WIDTH_LOG)[1], CELL, "A=0", 1)
    assert (point, let, width) == ((2.0, 1.2, 25.0), 1.0, generated.NO_SET)


# ---------------------------------------------------------------------------
# Threshold bracket ends
# ---------------------------------------------------------------------------

def threshold_record(**changes):
    record = {"cl": "2", "vdd": "1.2", "temp": "25", "state": "1", "vout": "1.2", "drain": "1",
              "set_high": "1", "let_lo": "3.1", "let_hi": "3.2", "transients": "15"}
    record.update(changes)
    return record


def interpret_threshold(record, expected_state=1):
    return generated.interpret_threshold(record, CELL, "A=0", expected_state, 1, 1)


def test_no_set_at_the_top_of_the_bracket():
    row = interpret_threshold(threshold_record(set_high="0", let_lo="%g" % conditions.LET_LOW,
                                               let_hi="%g" % conditions.LET_HIGH))
    assert (row.mark, row.let_th) == (generated.NO_SET, None)


def test_set_at_the_bottom_of_the_bracket_is_below_range():
    row = interpret_threshold(threshold_record(let_lo="%g" % conditions.LET_LOW, let_hi="0.1004"))
    assert (row.mark, row.let_th) == (generated.BELOW_RANGE, None)


def test_bracket_just_above_the_bottom_gives_its_upper_end():
    low = conditions.LET_LOW * 1.0004
    row = interpret_threshold(threshold_record(let_lo="%.9g" % low, let_hi="%.9g" % (low * 1.0004)))
    assert row.mark is None
    assert row.let_th == pytest.approx(low * 1.0004, rel=1e-9)
    assert (row.state, row.drain, row.transients) == (1, "n", 15)


@pytest.mark.parametrize("changes, expected_state, message", [
    ({}, 0, "operating point"),
    ({"drain": "-1"}, 1, "does not follow"),
    ({"state": "0", "drain": "1"}, 0, "does not follow"),
    ({"drain": "0"}, 1, "does not follow"),
], ids=["state-against-function", "p-drain-on-high", "n-drain-on-low", "no-drain"])
def test_state_or_drain_against_the_function_fails(changes, expected_state, message):
    with pytest.raises(MeasureError, match=message):
        interpret_threshold(threshold_record(**changes), expected_state)
