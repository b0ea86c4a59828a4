# ---------------------------------------------------------------------------
# test_gridproof.py  split decision, check points and the proof loop
# ---------------------------------------------------------------------------

import csv
import tomllib

import pytest

from wavestrike import conditions, kit
from wavestrike.proof import qcrit as gridproof
from wavestrike.measure import qcrit

VDD_INTERVAL = (1, 0.8, 0.85)


def check(ratio, intervals=(VDD_INTERVAL,), library=10.0, direct=10.0):
    return gridproof.Check("sg13g2_inv_1", "A=0", "opposing", 1, 1, "vdd", (2.0, 0.825, 25.0),
                           intervals, library, direct, ratio)


# ---------------------------------------------------------------------------
# Error ratio and split decision
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("library, direct, ratio", [
    (10.1, 10.0, 0.5),            # library above the direct run
    (9.9, 10.0, 0.5),             # and below it
    (2.0, 1.0, 10.0),             # floor of 0.1 fC below 5 fC
    ("no_upset", "no_upset", 0.0),
    ("no_upset", 3.0, 10.0),
    (3.0, "below_range", 10.0),
    ("mark_boundary", "no_upset", 10.0),
])
def test_error_ratio(library, direct, ratio):
    assert gridproof.error_ratio(library, direct) == pytest.approx(ratio)


@pytest.mark.parametrize("library", [10.0 * (1 + 0.0099), 10.0 * (1 - 0.0099)])
def test_midpoint_just_inside_half_the_bound_is_not_split(library):
    ratio = gridproof.error_ratio(library, 10.0)
    assert ratio == pytest.approx(0.495)
    assert gridproof.decide([check(ratio)], {}) == ([], [])


@pytest.mark.parametrize("library", [10.0 * (1 + 0.0101), 10.0 * (1 - 0.0101)])
def test_midpoint_just_past_half_the_bound_is_split(library):
    ratio = gridproof.error_ratio(library, 10.0)
    assert ratio == pytest.approx(0.505)
    assert gridproof.decide([check(ratio)], {}) == ([VDD_INTERVAL], [])


def test_interval_split_twice_is_not_split_again():
    splits, unresolved = gridproof.decide([check(0.7)], {VDD_INTERVAL: 2})
    assert splits == []
    assert len(unresolved) == 1


def test_centre_miss_splits_every_open_interval_of_its_grid_cell():
    intervals = ((0, 2.0, 5.0), VDD_INTERVAL, (2, 25.0, 125.0))
    splits, unresolved = gridproof.decide([check(0.8, intervals)], {(0, 2.0, 5.0): 2})
    assert splits == [VDD_INTERVAL, (2, 25.0, 125.0)]
    assert unresolved == []


def test_split_inserts_thirds_and_counts_depth():
    grid = ((0.0, 2.0), (0.8, 0.85, 0.9), (25.0,))
    grid, depth = gridproof.split_grid(grid, {}, [VDD_INTERVAL])
    assert grid[1] == (0.8, 0.816667, 0.833333, 0.85, 0.9)
    assert depth == {(1, 0.8, 0.816667): 1, (1, 0.816667, 0.833333): 1, (1, 0.833333, 0.85): 1}
    grid, depth = gridproof.split_grid(grid, depth, [(1, 0.8, 0.816667)])
    assert grid[1][:4] == (0.8, 0.805556, 0.811111, 0.816667)
    assert depth[(1, 0.8, 0.805556)] == 2 and depth[(1, 0.833333, 0.85)] == 1


def locked_points():
    """VDD, TEMP and C_L values at which signoff plays the sample and library back."""
    values = {"vdd": set(), "temp": set(), "cl": set()}
    for name in ("sample.limits.toml", "library.limits.toml", "sample.toml"):
        data = tomllib.loads((kit.PROJECT_ROOT / "signoff" / name).read_text())
        for corner in data.get("corner", []):
            values["vdd"].add(corner["vdd"])
            values["temp"].add(corner["temp"])
        for spec in data.get("spec", []):
            for text in spec.get("at", {}).get("cl", []):
                values["cl"].add(float(text.rstrip("f")))
    return values


def test_two_splits_of_every_interval_keep_signoff_points_off_the_grid():
    grid = (conditions.CL.grid, conditions.VDD.grid, conditions.TEMP.grid)
    depth = {}
    for _ in range(gridproof.MAX_SPLITS):
        splits = [(axis, low, high) for axis in range(3) for low, high in gridproof.intervals(grid[axis])]
        grid, depth = gridproof.split_grid(grid, depth, splits)
    assert len(grid[1]) == 6 * 9 + 1
    locked = locked_points()
    assert locked["cl"] == {1.0, 3.3, 7.7} and 0.825 in locked["vdd"] and 100 in locked["temp"]
    for index, name in enumerate(gridproof.AXIS_NAMES):
        for value in locked[name]:
            assert all(abs(value - node) > 1e-6 for node in grid[index]), (name, value)


# ---------------------------------------------------------------------------
# Check points
# ---------------------------------------------------------------------------

def test_line_points_pass_through_the_nominal_point():
    grid = (conditions.CL.grid, conditions.VDD.grid, conditions.TEMP.grid)
    points = gridproof.line_points(grid)
    assert len(points) == 3 + 6 + 2
    for kind, point, tested in points:
        index = gridproof.AXIS_NAMES.index(kind)
        for other in range(3):
            if other != index:
                assert point[other] == gridproof.NOMINAL[other]
        (axis, low, high), = tested
        assert axis == index and low < point[index] < high


def test_centres_only_for_the_unit_size_pair():
    grid = (conditions.CL.grid, conditions.VDD.grid, conditions.TEMP.grid)
    assert len(gridproof.table_points(grid, 1, 1)) == 11 + 3 * 6 * 2
    assert len(gridproof.table_points(grid, 2, 4)) == 11


def test_check_decks_cover_every_point_exactly_once():
    grid = (conditions.CL.grid, conditions.VDD.grid, conditions.TEMP.grid)
    points = {point for _, point, _ in gridproof.table_points(grid, 1, 1)}
    covered = []
    for cl, vdd, temp in gridproof._groups(gridproof.table_points(grid, 1, 1)):
        covered += [(c, v, t) for c in cl for v in vdd for t in temp]
    assert sorted(covered) == sorted(points)


def test_nominal_off_the_grid_is_refused():
    with pytest.raises(gridproof.ProofError, match="nominal"):
        gridproof.line_points(((0.0, 5.0), (0.8, 1.2), (25.0, 125.0)))


# ---------------------------------------------------------------------------
# Proof loop on a made-up cell response
# ---------------------------------------------------------------------------

class FakeRuns:
    """Critical charge from a formula, in place of ngspice."""

    def __init__(self, curvature):
        self.curvature = curvature
        self.points = 0

    def value(self, cl, vdd, temp):
        return 5.0 + cl + 10.0 * vdd + self.curvature * (vdd - 0.8) ** 2 * 1000 + 0.001 * temp

    def __call__(self, planned, build_root, jobs=None, label="", stream=None):
        results = []
        for deck, cell, vector, state, s_t, s_l in planned:
            grid = deck.grid
            for cl in grid[0]:
                for vdd in grid[1]:
                    for temp in grid[2]:
                        self.points += 1
                        for strike in qcrit.STRIKES:
                            opposing = strike == qcrit.STRIKES[0]
                            results.append(qcrit.QcritResult(
                                cell, vector, state, strike, "n" if state else "p", s_t, s_l,
                                cl, vdd, temp,
                                qcrit=self.value(cl, vdd, temp) if opposing else None,
                                mark=None if opposing else qcrit.NO_UPSET))
        return results


@pytest.fixture
def fake(monkeypatch):
    def make_deck(cell, function, netlists, vector, s_t, s_l, cl, vdd, temp, load=True):
        deck = qcrit.spice.Deck(name="fake", text="", points=len(cl) * len(vdd) * len(temp) * 2)
        deck.grid = (cl, vdd, temp)
        return deck

    def prepare(cells, build_root, kit_name=kit.KIT):
        function = kit.CellFunction("sg13g2_inv_1", ("A",), "Y", "!A")
        return {"sg13g2_inv_1": function}, {}

    monkeypatch.setattr(qcrit, "make_deck", make_deck)
    monkeypatch.setattr(qcrit, "prepare", prepare)

    def install(curvature):
        runs = FakeRuns(curvature)
        monkeypatch.setattr(qcrit, "run_jobs", runs)
        return runs
    return install


PLAN = conditions.Plan(cells=("sg13g2_inv_1",), sizes=((1, 1),), cl=(2.0, 5.0),
                            vdd=(0.8, 1.0, 1.2), temp=(25.0, 125.0))


def base_results(runs):
    functions, netlists = qcrit.prepare(PLAN.cells, None)
    return runs(qcrit.plan_decks(PLAN, functions, netlists), None)


def test_linear_response_is_proved_without_splits(fake, tmp_path):
    runs = fake(0.0)
    results, (proof,) = gridproof.prove(PLAN, base_results(runs), *qcrit.prepare(PLAN.cells, None), tmp_path)
    assert proof.verdict == "proved"
    assert proof.added == []
    assert proof.worst.ratio < 1e-6


def test_curved_response_is_split_until_it_passes(fake, tmp_path):
    runs = fake(0.02)
    results, (proof,) = gridproof.prove(PLAN, base_results(runs), *qcrit.prepare(PLAN.cells, None), tmp_path)
    assert proof.verdict == "proved"
    assert ("vdd", 0.866667) in proof.added and ("vdd", 0.933333) in proof.added
    assert proof.worst.ratio <= gridproof.SPLIT_RATIO
    grid = [sorted({getattr(r, name) for r in results}) for name in ("cl", "vdd", "temp")]
    assert grid[1][:3] == [0.8, 0.866667, 0.933333]
    assert tuple(map(tuple, grid)) == proof.grid
    assert len(results) == 2 * len(grid[0]) * len(grid[1]) * len(grid[2]) * 2


def test_table_that_misses_after_two_splits_leaves_its_cell_out(fake, tmp_path):
    runs = fake(2.0)
    results, (proof,) = gridproof.prove(PLAN, base_results(runs), *qcrit.prepare(PLAN.cells, None), tmp_path)
    assert proof.verdict == "missed"
    assert proof.worst.ratio > gridproof.SPLIT_RATIO
    rows = gridproof.summary_rows([proof])
    assert rows[0]["verdict"] == "missed" and float(rows[0]["worst_ratio"]) > 0.5
    summary, points = gridproof.write_reports([proof], tmp_path / "proof", "abc1234")
    lines = summary.read_text().splitlines()
    assert lines[0].startswith("# critical-charge grid proof, written by wavestrike characterise")
    assert lines[0].endswith(" at abc1234")
    assert next(csv.DictReader(lines[1:]))["cell"] == "sg13g2_inv_1"


def test_added_decks_of_a_twice_split_grid_fit_and_cover_the_new_points(fake):
    functions, netlists = qcrit.prepare(("sg13g2_inv_1",), None)
    grid = (conditions.CL.grid, conditions.VDD.grid, conditions.TEMP.grid)
    splits = [(axis, low, high) for axis in range(3) for low, high in gridproof.intervals(grid[axis])]
    once, depth = gridproof.split_grid(grid, {}, splits)
    splits = [(axis, low, high) for axis in range(2) for low, high in gridproof.intervals(once[axis])]
    twice, _ = gridproof.split_grid(once, depth, splits)
    jobs = qcrit.added_decks("sg13g2_inv_1", functions["sg13g2_inv_1"], netlists, {"A": 0}, 1,
                             1, 1, once, twice)
    covered = []
    for deck, *_ in jobs:
        assert deck.points <= conditions.POINTS_PER_DECK
        cl, vdd, temp = deck.grid
        covered += [(c, v, t) for c in cl for v in vdd for t in temp]
    new = {(c, v, t) for c in twice[0] for v in twice[1] for t in twice[2]}
    new -= {(c, v, t) for c in once[0] for v in once[1] for t in once[2]}
    assert len(covered) == len(set(covered)) and set(covered) == new
