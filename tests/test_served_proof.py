# ---------------------------------------------------------------------------
# test_served_proof.py  grid proof at pairs served by scaling
# ---------------------------------------------------------------------------

import pytest

from wavestrike import conditions
from wavestrike.measure import qcrit
from wavestrike.proof import qcrit as gridproof

from test_gridproof import FakeRuns, fake, locked_points  # noqa: F401

HELD, SERVED, K = (1, 2), (2, 4), 2
PLAN = conditions.Plan(cells=("sg13g2_inv_1",), sizes=(HELD,), cl=(0.0, 2.0, 5.0, 10.0),
                       vdd=(0.8, 1.0, 1.2), temp=(25.0, 125.0), served=(SERVED,))


class ScaledRuns(FakeRuns):
    """A response that scales with m, C_L and charge, with a bend at low load and supply."""

    def __init__(self, bend):
        super().__init__(0.0)
        self.bend = bend

    def base(self, cl, vdd, temp):
        low_load = cl * (2.0 - cl) if cl < 2.0 else 0.0
        return 5.0 + cl + 10.0 * vdd + 0.001 * temp + self.bend * low_load * (1.2 - vdd) * 10

    def __call__(self, planned, build_root, jobs=None, label="", stream=None):
        results = []
        for deck, cell, vector, state, s_t, s_l in planned:
            k = s_t // HELD[0]
            for cl in deck.grid[0]:
                for vdd in deck.grid[1]:
                    for temp in deck.grid[2]:
                        for strike in qcrit.STRIKES:
                            opposing = strike == qcrit.STRIKES[0]
                            results.append(qcrit.QcritResult(
                                cell, vector, state, strike, "n" if state else "p", s_t, s_l, cl, vdd, temp,
                                qcrit=k * self.base(cl / k, vdd, temp) if opposing else None,
                                mark=None if opposing else qcrit.NO_UPSET))
        return results


@pytest.fixture
def scaled(fake, monkeypatch):
    def install(bend):
        runs = ScaledRuns(bend)
        monkeypatch.setattr(qcrit, "run_jobs", runs)
        return runs
    return install


def proved(runs, tmp_path):
    functions, netlists = qcrit.prepare(PLAN.cells, None)
    results = runs(qcrit.plan_decks(PLAN, functions, netlists), None)
    return gridproof.prove(PLAN, results, functions, netlists, tmp_path)


def test_served_grid_holds_scaled_nodes_the_top_and_the_nominal_load():
    grid = (conditions.CL.grid, (1.2,), (25.0,))
    assert gridproof.served_grid(grid, 2)[0] == (0.0, 2.0, 4.0, 10.0)
    assert gridproof.served_grid(grid, 4)[0] == (0.0, 2.0, 8.0, 10.0)
    with pytest.raises(gridproof.ProofError, match="nominal cl = 2 lies outside the loads 4 to 10"):
        gridproof.served_grid(((2.0, 5.0), (1.2,), (25.0,)), 2)


@pytest.mark.parametrize("point, k, expected", [
    ((2.0, 0.9, 25.0), 2, ((1, 0.8, 1.0), (0, 0.666667, 2.0))),  # nominal load is 1 fF held
    ((7.0, 1.2, 25.0), 2, ((0, 2.0, 5.0),)),                   # 3.5 fF held
    ((9.0, 1.2, 25.0), 4, ((0, 2.0, 5.0),)),                   # reachable part of 8 to 20 fF
    ((4.0, 0.9, 25.0), 2, ((1, 0.8, 1.0),)),                   # on the held 2 fF node
    ((1.33333, 0.9, 25.0), 2, ((1, 0.8, 1.0),)),               # on a split node, as %g prints it
])
def test_served_checks_test_the_held_intervals(point, k, expected):
    grid = ((0.0, 0.666667, 2.0, 5.0, 10.0), (0.8, 1.0, 1.2), (25.0, 125.0))
    tested = tuple(interval for interval in expected if interval[0] != 0)
    assert gridproof.held_intervals(grid, k, point, tested) == expected


def test_scaling_response_is_proved_at_the_served_pair(scaled, tmp_path):
    results, (proof,) = proved(scaled(0.0), tmp_path)
    assert proof.verdict == "proved" and proof.added == []
    served = [check for check in proof.checks if (check.s_t, check.s_l) == SERVED]
    held = [check for check in proof.checks if (check.s_t, check.s_l) == HELD]
    # two vectors and two strikes, each with three load, two supply and one temperature checks
    assert len(served) == len(held) == 2 * 2 * (3 + 2 + 1)
    assert {check.point[0] for check in served if check.kind == "cl"} == {1.0, 3.0, 7.0}
    assert max(check.ratio for check in proof.checks) < 1e-6


def test_bend_seen_only_at_the_served_pair_splits_the_held_load(scaled, tmp_path):
    # the held lines run at 2 fF and 1.2 V, where the bend is zero
    results, (proof,) = proved(scaled(0.5), tmp_path)
    assert ("cl", 0.666667) in proof.added and ("cl", 1.33333) in proof.added
    assert ("vdd", 0.866667) in proof.added
    assert proof.verdict == "proved"
    assert all(check.ratio <= gridproof.SPLIT_RATIO for check in proof.checks)


def test_signoff_loads_stay_off_every_served_node_after_two_splits():
    grid = (conditions.CL.grid, conditions.VDD.grid, conditions.TEMP.grid)
    depth = {}
    for _ in range(gridproof.MAX_SPLITS):
        splits = [(0, low, high) for low, high in gridproof.intervals(grid[0])]
        grid, depth = gridproof.split_grid(grid, depth, splits)
    for k in conditions.SCALE_FACTORS:
        for value in locked_points()["cl"]:
            assert all(abs(value / k - node) > 1e-6 for node in grid[0]), (k, value)


# ---------------------------------------------------------------------------
# LET_TH and width
# ---------------------------------------------------------------------------

from wavestrike.measure import generated  # noqa: E402
from wavestrike.proof import generated as generated_proof  # noqa: E402

import test_proof_generated as generated_case  # noqa: E402
from test_proof_generated import response  # noqa: E402,F401

GENERATED_PLAN = conditions.Plan(cells=(generated_case.CELL,), sizes=(HELD,), cl=(0.0, 2.0, 5.0, 10.0),
                                 vdd=(0.8, 1.0, 1.2), temp=(25.0, 125.0), metrics=("qcrit", "generated"),
                                 served=(SERVED,))


class ScaledResponse(generated_case.Response):
    """LET_TH times k and width at LET / k, at C_L / k, with a bend at low load and supply."""

    def __init__(self, bend):
        super().__init__()
        self.bend = bend

    def threshold(self, cl, vdd, temp, s_t):
        k = s_t // HELD[0]
        load = cl / k
        low_load = load * (2.0 - load) if load < 2.0 else 0.0
        return k * (super().threshold(load, vdd, temp, 1) + self.bend * low_load * (1.2 - vdd))

    def width(self, cl, vdd, temp, s_t, let):
        k = s_t // HELD[0]
        return super().width(cl / k, vdd, temp, 1, let / k)


@pytest.fixture
def scaled_response(response, monkeypatch):
    def install(bend):
        made = response()
        scaled = ScaledResponse(bend)
        scaled.qcrit_splits = made.qcrit_splits
        monkeypatch.setattr(generated, "_run", scaled.run)
        return scaled
    return install


def generated_proved(tmp_path):
    functions = {generated_case.CELL: generated_case.FUNCTION}
    rows = generated.measure_thresholds(GENERATED_PLAN, functions, {}, None)
    results = generated.measure_widths(rows, (GENERATED_PLAN.cl, GENERATED_PLAN.vdd, GENERATED_PLAN.temp),
                                       functions, {}, None, nu=generated_case.NU)
    return generated_proof.prove(GENERATED_PLAN, results, functions, {}, tmp_path, qcrit_results=[])


def test_scaling_threshold_and_width_are_proved_at_the_served_pair(scaled_response, tmp_path):
    scaled_response(0.0)
    results, refined, (proof,) = generated_proved(tmp_path)
    assert proof.verdict == "proved", proof.reason
    assert proof.added == []
    served = [check for check in proof.checks if (check.s_t, check.s_l) == SERVED]
    assert {check.metric for check in served} == {"let_th", "width"}
    assert {check.kind for check in served} == {"cl", "vdd", "temp", "nu"}
    assert max(check.ratio for check in served if check.metric == "let_th") < 1e-3


def test_threshold_bend_seen_only_at_the_served_pair_splits_the_held_load(scaled_response, tmp_path):
    scaled_response(1.0)
    results, refined, (proof,) = generated_proved(tmp_path)
    assert ("let_th", "cl", 0.666667) in proof.added and ("let_th", "cl", 1.33333) in proof.added
    assert 0.666667 in proof.threshold_grid[0]
    assert 0.666667 not in proof.width_grid[0]
