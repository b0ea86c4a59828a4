# ---------------------------------------------------------------------------
# test_qcrit.py  critical charge against hand calculations and known runs
# ---------------------------------------------------------------------------

import re
import subprocess

import pytest

from wavestrike import conditions, kit, spice
from wavestrike.measure import qcrit

CASES = kit.PROJECT_ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# Capacitor-only node
# ---------------------------------------------------------------------------

def capnode(capacitance_ff, held_high=True):
    """A node of one capacitor, held at a rail by 1 Pohm so the strike alone moves it."""
    text = (CASES / "capnode.sp").read_text()
    text = text.replace("{{capacitance}}", "%gf" % capacitance_ff)
    text = text.replace("{{rail}}", "VDD" if held_high else "VSS")
    function = kit.CellFunction("ws_capnode", ("A",), "Y", "1" if held_high else "0")
    return text, function


def run_capnode(tmp_path, capacitance_ff, vdd=(1.2,), cl=(0.0,), held_high=True):
    text, function = capnode(capacitance_ff, held_high)
    netlists = {"ws_capnode": text}
    deck = qcrit.make_deck("ws_capnode", function, netlists, {"A": 0}, 1, 1, cl, vdd, (25.0,),
                           load=False)
    records = spice.run_deck(deck, tmp_path / "run")
    expected_state = 1 if held_high else 0
    return [qcrit.interpret(record, "ws_capnode", "A=0", expected_state, 1, 1) for record in records]


def by_strike(results, strike, vdd=None, cl=None):
    return [r for r in results if r.strike == strike and (vdd is None or r.vdd == vdd)
            and (cl is None or r.cl == cl)]


@pytest.mark.parametrize("held_high", [True, False])
def test_capacitor_node_matches_c_vdd_over_2(tmp_path, held_high):
    results = run_capnode(tmp_path, 10.0, vdd=(0.8, 1.2), cl=(0.0, 2.0), held_high=held_high)
    assert len(results) == 8
    for result in by_strike(results, "opposing"):
        expected = (10.0 + result.cl) * result.vdd / 2
        assert result.qcrit == pytest.approx(expected, rel=0.01)
        assert result.drain == ("n" if held_high else "p")
    for result in by_strike(results, "reinforcing"):
        assert result.mark == qcrit.NO_UPSET
        assert result.qcrit is None


@pytest.mark.parametrize("held_high, level", [(True, "stop_below"), (False, "stop_above")])
def test_upset_transients_end_at_the_crossing(tmp_path, held_high, level):
    run_capnode(tmp_path, 10.0, held_high=held_high)
    lines = [spice.parse_tagged(line)[1] for line in (tmp_path / "run" / "deck.log").read_text().splitlines()
             if line.startswith("@ws tran")]
    early = [f for f in lines if float(f["tend"]) < float(f["tstop"]) * 0.99]
    assert early and all(level in f and spice.crossed(f) for f in early)
    assert any(float(f["tend"]) == pytest.approx(conditions.STRIKE_STOP) for f in lines)


# ---------------------------------------------------------------------------
# Bracket limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("threshold_fc, mark", [
    (1990.0, None),
    (2010.0, qcrit.NO_UPSET),
    (0.105, None),
    (0.095, qcrit.BELOW_RANGE),
], ids=["below-upper-end", "above-upper-end", "above-lower-end", "below-lower-end"])
def test_threshold_beside_each_bracket_end(tmp_path, threshold_fc, mark):
    result = by_strike(run_capnode(tmp_path, 2 * threshold_fc / 1.2), "opposing")[0]
    assert result.mark == mark
    if mark is None:
        assert result.qcrit == pytest.approx(threshold_fc, rel=0.01)
    else:
        assert result.qcrit is None


def bracket_ratio(steps):
    return (conditions.Q_HIGH_FC / conditions.Q_LOW_FC) ** (1 / 2 ** steps)


def test_bisection_resolution_matches_step_count():
    assert bracket_ratio(conditions.BISECTION_STEPS) == pytest.approx(1.00242, abs=5e-6)
    assert bracket_ratio(conditions.BISECTION_STEPS) <= 1.0025
    assert bracket_ratio(conditions.BISECTION_STEPS - 1) > 1.0025


# ---------------------------------------------------------------------------
# Strike charge
# ---------------------------------------------------------------------------

def strike_line():
    template = (spice.DECK_FOLDER / "qcrit.sp").read_text()
    line = next(line for line in template.splitlines() if line.startswith("bstrike"))
    return line


@pytest.mark.parametrize("direction", [1, -1])
def test_strike_integral_equals_requested_charge(tmp_path, direction):
    deck = "\n".join([
        "* strike charge check",
        ".param q=10e-15 dir=%d" % direction,
        ".param taur=%g tauf=%g" % (conditions.TAU_RISE, conditions.TAU_FALL),
        "vhold y 0 0",
        strike_line(),
        ".control",
        "tran 1p 2n",
        "meas tran charge integ i(vhold) from=0 to=2n",
        'echo "@ws charge fc=$&charge"',
        ".endc",
        ".end",
    ])
    path = spice.prepare_folder(tmp_path, deck)
    result = subprocess.run([kit.tool("ngspice"), "-b", path.name], cwd=tmp_path, text=True,
                            capture_output=True, env=spice.ngspice_environment())
    match = re.search(r"@ws charge fc=(\S+)", result.stdout)
    assert match, result.stdout + result.stderr
    collected_fc = float(match.group(1)) / 1e-15

    # positive dir draws the charge out of y, so it flows into y through vhold
    assert collected_fc == pytest.approx(-10.0 * direction, rel=0.005)


# ---------------------------------------------------------------------------
# Kit cell
# ---------------------------------------------------------------------------

def test_inv_1_nominal_matches_second_simulation(tmp_path):
    plan = conditions.Plan(cells=("sg13g2_inv_1",), sizes=((1, 1),), cl=(2.0,),
                                vdd=(1.2,), temp=(25.0,))
    results = qcrit.measure(plan, tmp_path)
    by_key = {(r.vector, r.strike): r for r in results}
    assert by_key[("A=0", "opposing")].qcrit == pytest.approx(19.45, rel=0.02)
    assert by_key[("A=0", "opposing")].drain == "n"
    assert by_key[("A=1", "opposing")].drain == "p"
    assert by_key[("A=0", "reinforcing")].mark == qcrit.NO_UPSET
    assert by_key[("A=1", "reinforcing")].mark == qcrit.NO_UPSET


def test_operating_point_against_function_is_refused():
    record = {"state": "0", "flip": "1", "sign": "-1", "upset_high": "1", "q_lo": "1",
              "q_hi": "2", "cl": "2", "vdd": "1.2", "temp": "25"}
    with pytest.raises(qcrit.MeasureError, match="operating point"):
        qcrit.interpret(record, "sg13g2_inv_1", "A=0", 1, 1, 1)


def test_garbled_record_is_refused():
    record = {"state": "1", "flip": "1", "sign": "1", "upset_high": "1", "q_lo": "x",
              "q_hi": "2", "cl": "2", "vdd": "1.2", "temp": "25"}
    with pytest.raises(qcrit.MeasureError, match="q_lo"):
        qcrit.interpret(record, "sg13g2_inv_1", "A=0", 1, 1, 1)


def test_pin_missing_from_function_is_named():
    text = kit.subcircuit("sg13g2_nand2_1")
    function = kit.CellFunction("sg13g2_nand2_1", ("A",), "Y", "!A")
    with pytest.raises(qcrit.MeasureError, match="port B of sg13g2_nand2_1"):
        qcrit.fixture_lines(function, text, {"A": 0})


# ---------------------------------------------------------------------------
# Load
# ---------------------------------------------------------------------------

def test_load_is_its_own_renamed_subcircuit():
    function = kit.CellFunction("sg13g2_inv_1", ("A",), "Y", "!A")
    netlists = {"sg13g2_inv_1": kit.subcircuit("sg13g2_inv_1"),
                kit.LOAD_SUBCIRCUIT: kit.load_netlist()}
    deck = qcrit.make_deck("sg13g2_inv_1", function, netlists, {"A": 0}, 2, 4, (2.0,), (1.2,), (25.0,))

    assert deck.files["cells.sp"] == kit.subcircuit("sg13g2_inv_1")
    assert "\n.include load.sp\n" in deck.text
    assert "\nxload load_out y vdd 0 %s m=4\n" % kit.LOAD_SUBCIRCUIT in deck.text
    assert "\nxdut y in_a vdd 0 sg13g2_inv_1 m=2\n" in deck.text

    load = deck.files["load.sp"].splitlines()
    kit_load = kit.subcircuit(kit.LOAD_CELL).splitlines()
    assert load[0] == ".subckt %s Y A VDD VSS" % kit.LOAD_SUBCIRCUIT
    assert load[1:] == kit_load[1:]
    assert "sg13g2_inv_1" not in deck.files["load.sp"]


def test_deck_without_load_has_no_load_file():
    text, function = capnode(1.0)
    deck = qcrit.make_deck("ws_capnode", function, {"ws_capnode": text}, {"A": 0}, 1, 1,
                           (0.0,), (1.2,), (25.0,), load=False)
    assert sorted(deck.files) == ["cells.sp"]
    assert "xload" not in deck.text
