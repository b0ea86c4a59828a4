# ---------------------------------------------------------------------------
# test_cells.py  the cell set's vectors, output states and deck sizes
# ---------------------------------------------------------------------------

import re

import pytest

from wavestrike import conditions, kit, spice
from wavestrike.measure import generated, qcrit

CASES = kit.PROJECT_ROOT / "tests" / "cases"
NEW_CELLS = ("sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_buf_4")
OP_VDD = 0.8


@pytest.fixture(scope="module")
def kit_views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    cells = NEW_CELLS + ("sg13g2_inv_1",)
    written = kit.write_netlists(cells, folder)
    written[kit.LOAD_SUBCIRCUIT] = kit.write_load_netlist(folder)
    netlists = {name: path.read_text() for name, path in written.items()}
    return kit.cell_functions(cells), netlists


# ---------------------------------------------------------------------------
# Output state at every static vector
# ---------------------------------------------------------------------------

def op_deck(cell, function, netlists, vector):
    inputs, nodes = qcrit.fixture_lines(function, netlists[cell], vector)
    text = (CASES / "op_state.sp").read_text()
    for name, value in (("vdd", OP_VDD), ("inputs", inputs), ("dut_nodes", nodes), ("cell", cell)):
        text = text.replace("{{%s}}" % name, str(value))
    files = {"cells.sp": netlists[cell], "load.sp": netlists[kit.LOAD_SUBCIRCUIT]}
    return spice.Deck(name="op-%s-%s" % (cell, kit.vector_name(vector).replace(" ", "_").replace("=", "")),
                      text=text, files=files, points=1)


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_operating_point_agrees_with_function(tmp_path, kit_views, cell):
    functions, netlists = kit_views
    vectors = kit.static_vectors(functions[cell])
    assert len(vectors) == 2 ** len(functions[cell].inputs)
    decks = [op_deck(cell, functions[cell], netlists, vector) for vector, _ in vectors]
    records = spice.run_decks(decks, tmp_path, label=cell)
    for (vector, state), deck_records in zip(vectors, records):
        vout = float(deck_records[0]["vout"])
        rail = OP_VDD if state else 0.0
        assert abs(vout - rail) < 0.1 * OP_VDD, "%s %s: %g V" % (cell, kit.vector_name(vector), vout)


def test_function_has_both_output_states(kit_views):
    functions, _ = kit_views
    for cell in NEW_CELLS:
        states = {state for _, state in kit.static_vectors(functions[cell])}
        assert states == {0, 1}, cell


# ---------------------------------------------------------------------------
# Generated width of a two-stage cell
# ---------------------------------------------------------------------------

def test_buffer_pulse_follows_its_output_state(tmp_path, kit_views):
    functions, netlists = kit_views
    cell = "sg13g2_buf_4"
    vdd = 1.2
    vectors = kit.static_vectors(functions[cell])
    assert [(vector["A"], state) for vector, state in vectors] == [(0, 0), (1, 1)]
    decks = [deck for vector, _ in vectors for deck in generated.width_decks(
        cell, functions[cell], netlists, vector, 1, 1, [(2.0, vdd, 25.0, [10.0])])]
    records = spice.run_decks(decks, tmp_path, jobs=1, label=cell)

    # The record gives no direction of the pulse. It is read from the state at
    # the operating point, the struck drain and the VDD/2 crossing times, because
    # the deck measures the first crossing falling and the second rising for a
    # high output (the reverse for a low one), and an output at one rail can only
    # cross VDD/2 away from it first.
    for (vector, state), (record,) in zip(vectors, records):
        point, let, width = generated.interpret_width(record, cell, kit.vector_name(vector), state)
        assert (point, let) == ((2.0, vdd, 25.0), 10.0)
        assert record["state"] == str(state)
        assert abs(float(record["vout"]) - (vdd if state else 0.0)) < 0.1 * vdd
        assert record["drain"] == ("1" if state else "-1")
        assert record["crossed"] == "1"
        assert 0 < float(record["first"]) < float(record["second"]) < float(record["stop"])
        assert width > 0


# ---------------------------------------------------------------------------
# Target and load sizes in the rendered deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("s_t, s_l", [(2, 4), (4, 2)])
def test_deck_places_target_and_load_sizes(kit_views, s_t, s_l):
    functions, netlists = kit_views
    cell = "sg13g2_inv_1"
    deck = qcrit.make_deck(cell, functions[cell], netlists, {"A": 0}, s_t, s_l,
                           (2.0,), (1.2,), (25.0,))
    target = [line for line in deck.text.splitlines() if line.startswith("xdut ")]
    load = [line for line in deck.text.splitlines() if line.startswith("xload ")]
    assert len(target) == 1 and len(load) == 1
    assert re.search(r"\s%s\s+m=%d$" % (cell, s_t), target[0])
    assert re.search(r"\s%s\s+m=%d$" % (kit.LOAD_SUBCIRCUIT, s_l), load[0])


def test_sample_builds_inv_1_at_unequal_sizes_only():
    plan = conditions.SAMPLE
    assert plan.sizes_of("sg13g2_inv_1") == ((1, 1), (2, 4))
    assert plan.sizes_of("sg13g2_nand2_1") == ((1, 1),)


@pytest.mark.parametrize("extra, message", [
    ((("sg13g2_nor2_2", (2, 4)),), "not in the plan"),
    ((("sg13g2_inv_1", (1, 1)),), "already common"),
    ((("sg13g2_inv_1", (3, 1)),), "not on the size grid"),
])
def test_bad_extra_size_pair_is_refused(extra, message):
    with pytest.raises(conditions.ConditionError, match=message):
        conditions.Plan(cells=("sg13g2_inv_1",), sizes=((1, 1),), cl=(2.0,), vdd=(1.2,),
                             temp=(25.0,), extra_sizes=extra)


def test_narrowed_plan_keeps_only_its_cells_extra_pairs():
    nand = conditions.SAMPLE.with_cells(["sg13g2_nand2_1"])
    both = conditions.SAMPLE.with_cells(["sg13g2_nand2_1", "sg13g2_inv_1"])
    inv = conditions.SAMPLE.with_cells(["sg13g2_inv_1"])

    assert nand.cells == ("sg13g2_nand2_1",) and nand.extra_sizes == ()
    assert both.cells == conditions.SAMPLE.cells and both.extra_sizes == conditions.SAMPLE.extra_sizes
    assert inv.cells == ("sg13g2_inv_1",) and inv.sizes_of("sg13g2_inv_1") == ((1, 1), (2, 4))
