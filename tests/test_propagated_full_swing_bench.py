# ---------------------------------------------------------------------------
# test_propagated_full_swing_bench.py  T_90 level and knee form figures
# ---------------------------------------------------------------------------

import importlib.util
import math

import pytest

from wavestrike import kit, tables
from wavestrike.measure import propagated

SPEC = importlib.util.spec_from_file_location("propagated_full_swing",
                                              kit.PROJECT_ROOT / "bench" / "propagated_full_swing.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


@pytest.mark.parametrize("level", [0.5, 0.6])
def test_level_error_by_hand(level):
    # areas 10 and 30 at 40 and 120 ps interpolate to 20 at 80 ps
    low = (40.0, tables.width_of_area(10.0, 40.0, level))
    high = (120.0, tables.width_of_area(30.0, 120.0, level))
    exact = tables.width_of_area(20.0, 80.0, level)
    assert bench.level_error(low, high, (80.0, exact), level) == pytest.approx(0.0, abs=1e-12)
    assert bench.level_error(low, high, (80.0, exact * 1.01), level) == pytest.approx(1 / 1.01 - 1)
    assert bench.level_error(high, low, (80.0, exact), level) == pytest.approx(0.0, abs=1e-12)


def node(mu, edge, swing, t_th=50.0):
    return propagated.Node(mu=mu, t_in=mu * t_th, t_out=mu * t_th - 40.0, swing=swing, edge=edge,
                           lead=edge - 1.0, trail=edge + 1.0)


def row_with(dense_edge):
    """T_90 at mu 1.3 (edge 60 ps), knee at 1.352 (50 ps), nodes at 1.6 and 2.0, dense runs past T_90."""
    full, knee = node(1.3, 60.0, 0.9), node(1.352, 50.0, 0.95)
    dense = [1.3 * 1.01, 1.3 * 1.02, 1.3 * 1.07]
    nodes = [node(1.25, 80.0, 0.85)] + [node(mu, dense_edge(mu), 0.92) for mu in dense] + \
        [node(1.6, 40.0, 0.99), node(2.0, 38.0, 1.0)]
    return propagated.PropagatedResult(None, 4.5, 0.9, 25.0, 70.0, t_th=50.0, nodes=tuple(nodes), tail=False,
                                       full=full, knee=knee), dense


def knee_model(mu):
    share = (math.sqrt(mu - 1.3) - math.sqrt(1.352 - 1.3)) / (math.sqrt(1.6 - 1.3) - math.sqrt(1.352 - 1.3))
    if mu <= 1.352:
        return 60.0 - 10.0 * math.sqrt((mu - 1.3) / 0.052)
    return 50.0 - 10.0 * share


def test_edges_on_the_knee_model_score_zero_with_the_knee():
    row, dense = row_with(knee_model)
    errors = bench.edge_errors(row, dense)
    assert len(errors["with knee"]) == 3
    assert max(abs(value) for value in errors["with knee"]) < 1e-12

    # without the knee the square root runs from T_90 to the node at 1.6
    for mu, value in zip(dense, errors["without knee"]):
        expected = 60.0 - 20.0 * math.sqrt((mu - 1.3) / 0.3)
        assert value == pytest.approx(expected / knee_model(mu) - 1)


def test_edge_error_sign_follows_the_direct_edge():
    row, dense = row_with(lambda mu: knee_model(mu) * 1.1)
    errors = bench.edge_errors(row, dense)
    assert all(value == pytest.approx(1 / 1.1 - 1) for value in errors["with knee"])


def test_summary_reads_least_greatest_and_mean():
    assert bench.summary([0.01, -0.02, 0.005]) == "-2.00 to +1.00 %, mean |1.17| %"
    assert bench.summary([-0.02, 0.005, 0.01]) == "-2.00 to +1.00 %, mean |1.17| %"
