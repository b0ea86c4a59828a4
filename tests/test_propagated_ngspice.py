# ---------------------------------------------------------------------------
# test_propagated_ngspice.py  propagated deck against hand calculations
# ---------------------------------------------------------------------------

import dataclasses
import io
import re

import pytest

from wavestrike import conditions, kit, spice
from wavestrike.measure import propagated

IDEAL = "ws_ideal_inv"
INVERTER = "sg13g2_inv_1"
VDD = 1.2
T_EDGE = 40.0                  # ps
MU = (1.05, 1.3, 2.0, 4.0, 8.0)

# Ideal inverter, times in ps
DELAY_FALL = 12.0              # input VDD/2 crossing to the output starting to fall
DELAY_RISE = 4.0
EDGE_FALL = 32.0               # output 10 % to 90 % times
EDGE_RISE = 56.0
GAIN = 1e13                    # 1/s, of the slew follower outside its slew limits
IDEAL_STEP = 0.05e-12          # s


def ideal_netlist():
    """Inverter with delay lines on its input and a slew-limited output.

    The output is high while either delayed input is low.  This gives the
    inverter's arcs only because the fall delay is the longer one.
    """
    assert DELAY_FALL > DELAY_RISE
    fall_rate = 0.8 * VDD / (EDGE_FALL * 1e-12)
    rise_rate = 0.8 * VDD / (EDGE_RISE * 1e-12)
    low = "0.5*(1-tanh((v(%s,VSS)-v(VDD,VSS)/2)/0.0002))"
    return "\n".join([
        ".subckt %s Y A VDD VSS" % IDEAL,
        "tfall A VSS af VSS z0=1k td=%gp" % DELAY_FALL,
        "rfall af VSS 1k",
        "trise A VSS ar VSS z0=1k td=%gp" % DELAY_RISE,
        "rrise ar VSS 1k",
        "blogic level VSS v=v(VDD,VSS)*(1-(1-%s)*(1-%s))" % (low % "af", low % "ar"),
        "bslew VSS yi i=1f*max(%g, min(%g, %g*(v(level,VSS)-v(yi,VSS))))" % (-fall_rate, rise_rate, GAIN),
        "cslew yi VSS 1f",
        "rleak yi VSS 1e12",
        "eout Y VSS yi VSS 1",
        ".ends %s" % IDEAL,
        "",
    ])


def plan(c_out, t_edge=T_EDGE):
    return conditions.Plan(cells=(INVERTER,), sizes=((1, 1),), cl=(2.0,), vdd=(VDD,), temp=(25.0,),
                           metrics=("propagated",), c_out=(c_out,), t_edge=(t_edge,))


def run(decks, folder):
    return spice.run_decks(decks, folder, jobs=1, label="propagated", stream=io.StringIO())


def by_hand(t_in, first_delay, second_delay, first_edge, second_edge):
    """(T_OUT or None, swing) of the slew-limited output pulse, times in ps."""
    first_rate = 0.8 * VDD / first_edge
    second_rate = 0.8 * VDD / second_edge
    held = t_in + second_delay - first_delay
    excursion = min(VDD, first_rate * max(held, 0.0))
    if excursion <= VDD / 2:
        return None, excursion / VDD
    return held + (excursion - VDD / 2) / second_rate - (VDD / 2) / first_rate, excursion / VDD


def timing(polarity, swapped=False):
    """Delays and edges of the output pulse in its own order, leading first."""
    fall, rise = (DELAY_RISE, DELAY_FALL) if swapped else (DELAY_FALL, DELAY_RISE)
    if polarity == "positive":
        return fall, rise, EDGE_FALL, EDGE_RISE
    return rise, fall, EDGE_RISE, EDGE_FALL


# ---------------------------------------------------------------------------
# Ideal inverting element
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def ideal_rows(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    function = kit.CellFunction(IDEAL, ("A",), "Y", "!A")
    netlists = {IDEAL: ideal_netlist()}
    rows = {}
    for polarity, output in (("positive", "negative"), ("negative", "positive")):
        arc = propagated.Arc(IDEAL, "A", "-", polarity, output)

        # The ideal element switches within a few femtoseconds, which the
        # 1 ps step would place up to a step late, so the step is cut.
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(conditions, "PROP_STEP", IDEAL_STEP)
            (deck,) = propagated.arc_decks(arc, function, netlists, plan(3.0), MU)
        assert "tran %g " % IDEAL_STEP in deck.text
        (records,) = run([deck], root)
        (rows[polarity],) = propagated.interpret_deck(arc, records, deck.points)
    return rows


@pytest.mark.slow
@pytest.mark.parametrize("polarity", ["positive", "negative"])
def test_ideal_threshold_by_hand(ideal_rows, polarity):
    first_delay, second_delay, first_edge, _ = timing(polarity)

    # the held output must reach VDD/2 on its leading edge
    expected = first_delay - second_delay + 0.5 * VDD / (0.8 * VDD / first_edge)
    assert ideal_rows[polarity].t_th == pytest.approx(expected, abs=0.1)


@pytest.mark.slow
@pytest.mark.parametrize("polarity", ["positive", "negative"])
def test_ideal_width_and_edges_by_hand(ideal_rows, polarity):
    row = ideal_rows[polarity]
    assert [node.mu for node in row.nodes] == list(MU[:len(row.nodes)])
    assert row.tail and row.nodes[-1].swing >= conditions.RAIL_SWING
    assert any(node.swing < conditions.FULL_SWING for node in row.nodes)

    _, _, first_edge, second_edge = timing(polarity)
    for node in row.nodes:
        t_out, swing = by_hand(node.t_in, *timing(polarity))
        assert node.t_out == pytest.approx(t_out, abs=1.0)
        assert node.swing == pytest.approx(swing, abs=0.01)
        if node.swing >= conditions.FULL_SWING:
            assert (node.lead, node.trail) == (pytest.approx(first_edge, abs=1.0),
                                               pytest.approx(second_edge, abs=1.0))
        else:
            assert node.lead is None
            assert node.edge == pytest.approx(0.4 * t_out / (swing - 0.5), rel=0.05)


@pytest.mark.slow
@pytest.mark.parametrize("polarity", ["positive", "negative"])
def test_ideal_t_90_and_knee_by_hand(ideal_rows, polarity):
    row = ideal_rows[polarity]
    first_delay, second_delay, first_edge, second_edge = timing(polarity)

    # the held output must reach 90 % of VDD on its leading edge
    t_90 = first_delay - second_delay + 0.9 * VDD / (0.8 * VDD / first_edge)
    assert row.full.t_in == pytest.approx(t_90, abs=0.2)
    assert row.knee.t_in == pytest.approx(conditions.KNEE * row.full.t_in, rel=1e-5)
    for node in (row.full, row.knee):
        t_out, swing = by_hand(node.t_in, *timing(polarity))
        assert node.t_out == pytest.approx(t_out, abs=1.0)
        assert node.swing == pytest.approx(swing, abs=0.01)
        assert (node.lead, node.trail) == (pytest.approx(first_edge, abs=1.0),
                                           pytest.approx(second_edge, abs=1.0))
    assert row.full.swing < row.knee.swing < row.nodes[-1].swing

    # the threshold bisection, one run a node, the T_90 bisection and the knee
    assert row.transients == 1 + conditions.PROP_STEPS + len(row.nodes) + conditions.FULL_STEPS + 1


@pytest.mark.slow
@pytest.mark.parametrize("polarity", ["positive", "negative"])
def test_swapped_delays_would_show(ideal_rows, polarity):
    for node in ideal_rows[polarity].nodes:
        swapped, _ = by_hand(node.t_in, *timing(polarity, swapped=True))
        assert swapped is None or abs(node.t_out - swapped) > 1.0
    last = ideal_rows[polarity].nodes[-1]
    assert abs(last.lead - last.trail) > 1.0


# ---------------------------------------------------------------------------
# Target size scaling
# ---------------------------------------------------------------------------


def scaled_deck(m, c_out):
    arc = propagated.Arc(INVERTER, "A", "-", "positive", "negative")
    function = kit.CellFunction(INVERTER, ("A",), "Y", "!A")
    (deck,) = propagated.arc_decks(arc, function, {INVERTER: kit.subcircuit(INVERTER)}, plan(c_out), MU[:3])

    # the fixture places the cell at m = 1
    text, count = re.subn(r"^(xdut .* %s)$" % INVERTER, r"\1 m=%d" % m, deck.text, flags=re.MULTILINE)
    assert count == 1
    return arc, dataclasses.replace(deck, name="%s-m%d" % (deck.name, m), text=text)


@pytest.mark.slow
def test_row_at_s_t_is_the_row_at_c_out_over_s_t(tmp_path):
    planned = [scaled_deck(m, 4.5 * m) for m in (1, 2, 4)]
    records = run([deck for _, deck in planned], tmp_path)
    rows = [propagated.interpret_deck(arc, found, deck.points)[0]
            for (arc, deck), found in zip(planned, records)]
    single = rows[0]
    assert len(single.nodes) == 3
    for row in rows[1:]:
        assert row.t_th == pytest.approx(single.t_th, abs=0.1)
        assert [node.t_in for node in row.nodes] == pytest.approx([node.t_in for node in single.nodes],
                                                                  abs=0.1)
        assert [node.t_out for node in row.nodes] == pytest.approx([node.t_out for node in single.nodes],
                                                                   abs=0.1)
