# ---------------------------------------------------------------------------
# test_proof_generated.py  LET_TH and width grid proof on made-up responses
# ---------------------------------------------------------------------------

import csv
import math

import pytest

from wavestrike import conditions, kit, spice
from wavestrike.measure import generated, qcrit
from wavestrike.proof import generated as proof_module

CELL = "sg13g2_inv_1"
FUNCTION = kit.CellFunction(CELL, ("A",), "Y", "!A")
PLAN = conditions.Plan(cells=(CELL,), sizes=((1, 1), (2, 1)), cl=(2.0, 5.0), vdd=(0.8, 1.0, 1.2),
                       temp=(25.0, 125.0), metrics=("qcrit", "generated"))
NU = (1.05, 1.5, 4.0, 20.0, 80.0, 400.0)


# ---------------------------------------------------------------------------
# Made-up cell
# ---------------------------------------------------------------------------

class Response:
    """LET_TH and width from formulas, in place of ngspice."""

    def __init__(self, threshold_curve=0.0, width_curve=0.0, temp_curve=0.0, low_supply_curve=0.0):
        self.low_supply_curve = low_supply_curve
        self.threshold_curve = threshold_curve
        self.width_curve = width_curve
        self.temp_curve = temp_curve
        self.decks = []

    def threshold(self, cl, vdd, temp, s_t):
        bend = self.threshold_curve * math.exp(-(vdd - 0.8) / 0.05)
        return (0.4 + 0.05 * cl + 0.3 * vdd + 0.001 * temp + bend) * s_t

    def width(self, cl, vdd, temp, s_t, let):
        nu = let / self.threshold(cl, vdd, temp, s_t)
        scale = 20.0 + 2.0 * cl - 5.0 * vdd + 0.02 * temp + self.temp_curve * (temp - 25.0) ** 2
        scale += self.low_supply_curve * max(0.0, 0.9 - vdd) * (temp - 25.0) ** 2
        base = math.sqrt(nu - 1.0) / math.sqrt(0.5) if nu <= 1.5 else 1.0 + (nu - 1.5)
        return scale * base * (1.0 + self.width_curve * math.sin(nu))

    def run(self, planned, build_root, jobs=None, label="", stream=None):
        self.decks.append(label)
        records = []
        for deck, cell, vector, state, s_t, s_l in planned:
            deck_records = []
            if deck.kind == "threshold":
                cl_values, vdd_values, temp_values = deck.grid
                for cl in cl_values:
                    for vdd in vdd_values:
                        for temp in temp_values:
                            value = self.threshold(cl, vdd, temp, s_t)
                            deck_records.append({
                                "state": state, "drain": 1 if state else -1, "set_high": "1", "cl": cl, "vdd": vdd,
                                "temp": temp, "let_lo": value / 1.0004, "let_hi": value})
            else:
                for cl, vdd, temp, lets in deck.rows:
                    for let in lets:
                        width = self.width(cl, vdd, temp, s_t, let)
                        deck_records.append({
                            "state": state, "drain": 1 if state else -1, "crossed": "1", "cl": cl, "vdd": vdd,
                            "temp": temp, "let": let, "first": 1e-11, "second": 1e-11 + width * 1e-12})
            records.append([{key: str(value) for key, value in record.items()} for record in deck_records])
        return records


@pytest.fixture
def response(monkeypatch):
    def threshold_deck(cell, function, netlists, vector, s_t, s_l, cl, vdd, temp):
        deck = spice.Deck(name="fake", text="", points=len(cl) * len(vdd) * len(temp))
        deck.kind, deck.grid = "threshold", (tuple(cl), tuple(vdd), tuple(temp))
        return deck

    def width_decks(cell, function, netlists, vector, s_t, s_l, rows):
        deck = spice.Deck(name="fake", text="", points=sum(len(row[3]) for row in rows))
        deck.kind, deck.rows = "width", list(rows)
        return [deck] if rows else []

    monkeypatch.setattr(generated, "threshold_deck", threshold_deck)
    monkeypatch.setattr(generated, "width_decks", width_decks)
    monkeypatch.setattr(conditions, "NU", NU)

    def added_decks(cell, function, netlists, vector, state, s_t, s_l, old, new):
        made.qcrit_splits.append((kit.vector_name(vector), s_t, s_l, old, new))
        return []

    monkeypatch.setattr(qcrit, "added_decks", added_decks)
    monkeypatch.setattr(qcrit, "run_jobs", lambda planned, *args, **kwargs: [])

    def install(**curves):
        nonlocal made
        made = Response(**curves)
        made.qcrit_splits = []
        monkeypatch.setattr(generated, "_run", made.run)
        return made
    made = None
    return install


def library_results():
    functions = {CELL: FUNCTION}
    rows = generated.measure_thresholds(PLAN, functions, {}, None)
    return generated.measure_widths(rows, (PLAN.cl, PLAN.vdd, PLAN.temp), functions, {}, None, nu=NU)


def prove(tmp_path, qcrit_results=None):
    results, refined, proofs = proof_module.prove(PLAN, library_results(), {CELL: FUNCTION}, {},
                                                  tmp_path, qcrit_results=qcrit_results)
    assert refined == []
    return results, proofs


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------


def test_width_bound_is_five_percent_or_two_ps():
    assert proof_module.width_ratio(105.0, 100.0) == pytest.approx(1.0)
    assert proof_module.width_ratio(21.0, 20.0) == pytest.approx(0.5)     # 2 ps floor
    assert proof_module.width_ratio("no_set", 20.0) == proof_module.MARK_RATIO
    assert proof_module.width_ratio("no_set", "no_set") == 0.0


def test_threshold_bound_is_two_percent_or_the_let_of_a_tenth_fc():
    assert proof_module.threshold_ratio(10.2, 10.0) == pytest.approx(1.0)
    floor = 0.1 / 10.36
    assert proof_module.threshold_ratio(0.1 + floor, 0.1) == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Check points
# ---------------------------------------------------------------------------


def test_lines_pass_through_the_nominal_point_and_the_corners():
    grid = (PLAN.cl, PLAN.vdd, PLAN.temp)
    assert proof_module.bases(grid) == [(2.0, 1.2, 25.0), (2.0, 0.8, 25.0), (2.0, 0.8, 125.0),
                                        (2.0, 1.2, 125.0)]
    points = proof_module.line_points(grid)
    assert len({point for _, point, _ in points}) == len(points)
    by_kind = {}
    for kind, point, _ in points:
        by_kind.setdefault(kind, []).append(point)
    assert sorted(by_kind["cl"]) == [(3.5, 0.8, 25.0), (3.5, 0.8, 125.0), (3.5, 1.2, 25.0), (3.5, 1.2, 125.0)]
    assert sorted(by_kind["vdd"]) == [(2.0, 0.9, 25.0), (2.0, 0.9, 125.0), (2.0, 1.1, 25.0), (2.0, 1.1, 125.0)]
    assert sorted(by_kind["temp"]) == [(2.0, 0.8, 75.0), (2.0, 1.2, 75.0)]
    with pytest.raises(proof_module.ProofError, match="nominal"):
        proof_module.bases(((0.0, 5.0), (0.8, 1.2), (25.0, 125.0)))


def test_a_grid_of_one_temperature_gives_each_base_point_once():
    grid = ((0.0, 2.0, 5.0), (0.8, 1.2), (25.0,))
    assert proof_module.bases(grid) == [(2.0, 1.2, 25.0), (2.0, 0.8, 25.0)]
    points = [point for _, point, _ in proof_module.width_points(grid, NU, 2, 1)]
    assert len(points) == len(set(points))


def test_width_points_read_nodes_on_the_lines_and_midpoints_on_the_nu_lines():
    grid = (PLAN.cl, PLAN.vdd, PLAN.temp)
    points = proof_module.width_points(grid, NU, 2, 1)
    kinds = [kind for kind, _, _ in points]
    assert kinds.count("nu") == 4 and len(kinds) == 10 + 4
    nu_lines = [point for point in points if point[0] == "nu"]
    assert [line[1] for line in nu_lines] == proof_module.bases(grid)
    for _, _, values in nu_lines:
        assert [value for value, _ in values] == [pytest.approx((a + b) / 2, rel=1e-5)
                                                  for a, b in zip(NU[:-1], NU[1:])]
        assert {tested for _, tested in values} == {(("width", 3, a, b),) for a, b in zip(NU[:-1], NU[1:])}
    assert [value for value, _ in points[0][2]] == list(NU)


def test_centres_only_at_unit_sizes():
    grid = (PLAN.cl, PLAN.vdd, PLAN.temp)
    assert len(proof_module.width_points(grid, NU, 1, 1)) == 14 + 1 * 2 * 1
    centre = proof_module.width_points(grid, NU, 1, 1)[-1]
    assert centre[0] == "centre"
    assert len(centre[2][0][1]) == 4                     # cl, vdd, temp and nu intervals
    assert len(proof_module.threshold_points(grid, 1, 1)) == 10 + 2
    assert len(proof_module.threshold_points(grid, 2, 1)) == 10


def test_reachable_keeps_lets_up_to_the_top():
    values = [(nu, ()) for nu in NU]
    assert [nu for nu, _ in proof_module.reachable(values, 1.0)] == list(NU[:-1])
    assert [nu for nu, _ in proof_module.reachable(values, 0.2)] == list(NU)
    assert [nu for nu, _ in proof_module.reachable(values, 0.2 * 1.0001)] == list(NU[:-1])


def test_deck_groups_cover_every_point_once():
    points = [(1.0, 1.2, 25.0), (3.5, 1.2, 25.0), (2.0, 0.9, 25.0), (2.0, 1.1, 25.0),
              (3.5, 0.9, 75.0), (1.0, 0.9, 75.0), (3.5, 1.1, 75.0), (1.0, 1.1, 75.0), (2.0, 1.2, 75.0),
              (1.0, 1.2, 25.0)]
    groups = proof_module._deck_groups(points)
    covered = [(c, v, t) for cl, vdd, temp in groups for c in cl for v in vdd for t in temp]
    assert sorted(covered) == sorted(set(points))


# ---------------------------------------------------------------------------
# Proof loop
# ---------------------------------------------------------------------------


def test_smooth_response_is_proved_without_splits(response, tmp_path):
    response()
    results, (proof,) = prove(tmp_path)
    assert proof.verdict == "proved", proof.reason
    assert proof.added == []
    assert proof.worst_of("let_th").ratio < 0.1
    assert proof.worst_of("width").ratio <= proof_module.SPLIT_RATIO
    assert {c.metric for c in proof.checks} == {"let_th", "width"}


def test_curved_threshold_splits_the_let_th_grid_alone(response, tmp_path):
    made = response(threshold_curve=0.5)
    results, (proof,) = prove(tmp_path, qcrit_results=[])
    assert ("let_th", "vdd", 0.866667) in proof.added
    assert 0.866667 in proof.threshold_grid[1]
    assert {r.vdd for r in results} >= {0.866667, 0.933333}
    assert set(proof.width_grid[1]) <= set(proof.threshold_grid[1])


def one_split(monkeypatch):
    monkeypatch.setattr(proof_module, "MAX_SPLITS", 1)
    monkeypatch.setattr(proof_module.qcrit_proof, "MAX_SPLITS", 1)


def test_width_split_adds_critical_charge_at_every_pair(response, tmp_path, monkeypatch):
    one_split(monkeypatch)
    made = response(temp_curve=0.01)
    results, (proof,) = prove(tmp_path, qcrit_results=[])
    assert ("width", "temp", 58.3333) in proof.added
    assert 58.3333 in proof.width_grid[2]
    first = [call for call in made.qcrit_splits if call[3] == (PLAN.cl, PLAN.vdd, PLAN.temp)]
    assert sorted((vector, s_t, s_l) for vector, s_t, s_l, _, _ in first) == sorted(
        (vector, s_t, s_l) for vector in ("A=0", "A=1") for s_t, s_l in PLAN.sizes)
    assert {r.temp for r in results if r.widths is not None} >= {58.3333, 91.6667}


def test_wavy_width_splits_nu(response, tmp_path, monkeypatch):
    one_split(monkeypatch)
    response(width_curve=0.4)
    results, (proof,) = prove(tmp_path, qcrit_results=[])
    assert any(grid == "width" and name == "nu" for grid, name, _ in proof.added)
    assert len(proof.nu) > len(NU)
    longest = max(len(r.widths) for r in results if r.widths)
    assert longest > len(NU)


def test_width_curved_in_temperature_misses_without_a_width_split(response, tmp_path):
    response(temp_curve=0.01)
    results, (proof,) = prove(tmp_path)
    assert proof.verdict == "missed"
    assert proof.reason.startswith("needs a split of the width grid in") and "temp" in proof.reason
    assert proof.width_grid == (PLAN.cl, PLAN.vdd, PLAN.temp)
    rows = proof_module.summary_rows([proof])
    assert rows[0]["verdict"] == "missed" and float(rows[0]["worst_width_ratio"]) > 0.5
    summary, points = proof_module.write_reports([proof], tmp_path / "proof", "abc1234")
    lines = summary.read_text().splitlines()
    assert lines[0].startswith("# LET_TH and generated-width grid proof, written by wavestrike characterise")
    assert lines[0].endswith(" at abc1234")
    assert next(csv.DictReader(lines[1:]))["cell"] == CELL
    assert len(points.read_text().splitlines()) == 1 + len(proof.checks)


def test_a_missing_direct_width_fails(response, tmp_path):
    made = response()
    original = made.run

    def short(planned, build_root, jobs=None, label="", stream=None):
        records = original(planned, build_root, jobs, label, stream)
        if label.startswith("width proof"):
            records[0] = records[0][:-1]
        return records
    generated._run = short
    with pytest.raises(proof_module.ProofError, match="direct widths"):
        prove(tmp_path)


def test_threshold_intervals_hold_only_the_axes_off_the_grid():
    grid = ((2.0, 5.0), (0.8, 1.0, 1.2), (25.0, 125.0))
    assert proof_module.threshold_intervals(grid, (2.0, 1.1, 75.0)) == (
        ("let_th", 1, 1.0, 1.2), ("let_th", 2, 25.0, 125.0))
    assert proof_module.threshold_intervals(grid, (2.0, 1.2, 25.0)) == ()


def test_width_miss_from_let_th_splits_the_let_th_grid(response, tmp_path, monkeypatch):
    # LET_TH bends between supply nodes; the rows are exact at the direct nu
    one_split(monkeypatch)
    response(threshold_curve=0.2)
    results, (proof,) = prove(tmp_path)
    width_misses = [c for c in proof.checks if c.metric == "width" and c.ratio > 0.5]
    assert all(interval[0] == "let_th" for c in width_misses for interval in c.intervals)
    assert any(grid == "let_th" and name == "vdd" for grid, name, _ in proof.added)
    assert not any(grid == "width" for grid, _, _ in proof.added)


def test_bend_at_low_supply_alone_is_found_on_the_corner_lines(response, tmp_path):
    response(low_supply_curve=0.05)
    results, (proof,) = prove(tmp_path)
    misses = [c for c in proof.checks if c.metric == "width" and c.ratio > 0.5]
    corner_line = [c for c in misses if c.kind == "temp" and c.point == (2.0, 0.8, 75.0)]
    assert {(c.s_t, c.s_l) for c in corner_line} == {(1, 1), (2, 1)}
    nominal_lines = [c for c in proof.checks if c.metric == "width" and c.kind != "centre"
                     and sum(x == y for x, y in zip(c.point, (2.0, 1.2, 25.0))) == 2]
    assert nominal_lines and max(c.ratio for c in nominal_lines) < 0.5
    assert proof.verdict == "missed"


# ---------------------------------------------------------------------------
# Width checks where one side's LET_TH is a mark
# ---------------------------------------------------------------------------

GRID = ((2.0, 5.0), (0.8, 1.0, 1.2), (25.0, 125.0))
MARKED = (3.5, 1.2, 25.0)          # a line midpoint in C_L, where one side has no SET


class StubLibrary:
    """LET_TH 1.0 and width 30 ps everywhere, or no_set at MARKED."""

    def __init__(self, marked):
        self.marked = marked

    def lookup_threshold(self, vector, cl, vdd, temp, s_t=1, s_l=1):
        return "no_set" if self.marked and (cl, vdd, temp) == MARKED else 1.0

    def lookup_width(self, vector, cl, vdd, temp, let, s_t=1, s_l=1):
        return "no_set" if self.marked and (cl, vdd, temp) == MARKED else 30.0

    def width_at_nu(self, vector, cl, vdd, temp, nu, s_t=1, s_l=1):
        return 30.0


def direct_runs(marked):
    """Direct LET_TH of 1.0 (no_set at MARKED) and direct widths of 30 ps."""
    thresholds, widths = {}, {}
    for _, point, nu_values in proof_module.width_points(GRID, NU, 1, 1):
        mark = "no_set" if marked and point == MARKED else None
        key = (CELL, "A=0", 1, 1) + point
        thresholds[key] = generated.ThresholdRow(CELL, "A=0", 1, "n", 1, 1, *point,
                                                 let_th=None if mark else 1.0, mark=mark)
        widths[key] = [] if mark else [(nu, 30.0) for nu, _ in proof_module.reachable(nu_values, 1.0)]
    for _, point, _ in proof_module.threshold_points(GRID, 1, 1):
        key = (CELL, "A=0", 1, 1) + point
        thresholds.setdefault(key, generated.ThresholdRow(CELL, "A=0", 1, "n", 1, 1, *point, let_th=1.0))
    return thresholds, widths


@pytest.mark.parametrize("library_mark, direct_mark", [(False, True), (True, False)],
                         ids=["library_number_direct_mark", "library_mark_direct_number"])
def test_width_check_against_a_mark_scores_ten(library_mark, direct_mark):
    proof = proof_module.CellProof(CELL, GRID, GRID, NU)
    table = generated.ThresholdRow(CELL, "A=0", 1, "n", 1, 1, 2.0, 1.2, 25.0, let_th=1.0)
    thresholds, widths = direct_runs(direct_mark)
    checks = proof_module._table_checks(proof, StubLibrary(library_mark), thresholds, widths, table,
                                        (1, 1), 1, GRID, GRID)
    at_mark = [c for c in checks if c.metric == "width" and c.point == MARKED]
    assert at_mark and all(c.ratio == proof_module.MARK_RATIO for c in at_mark)
    assert all(c.ratio == 0.0 for c in checks if c.point != MARKED)
    if direct_mark:
        check, = at_mark
        assert (check.library, check.direct) == (1.0, "no_set")
        assert check.intervals == (("let_th", 0, 2.0, 5.0),)


def test_width_check_where_both_sides_have_no_set_passes():
    proof = proof_module.CellProof(CELL, GRID, GRID, NU)
    table = generated.ThresholdRow(CELL, "A=0", 1, "n", 1, 1, 2.0, 1.2, 25.0, let_th=1.0)
    thresholds, widths = direct_runs(True)
    checks = proof_module._table_checks(proof, StubLibrary(True), thresholds, widths, table,
                                        (1, 1), 1, GRID, GRID)
    check, = [c for c in checks if c.metric == "width" and c.point == MARKED]
    assert (check.library, check.direct, check.ratio) == ("no_set", "no_set", 0.0)
