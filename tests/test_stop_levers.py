# ---------------------------------------------------------------------------
# test_stop_levers.py  deviation of a lever from the reference setting
# ---------------------------------------------------------------------------

import importlib.util

import pytest

from wavestrike import kit
from wavestrike.measure import qcrit

SPEC = importlib.util.spec_from_file_location("stop_levers", kit.PROJECT_ROOT / "bench" / "stop_levers.py")
stop_levers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stop_levers)


def result(value=None, mark=None):
    return qcrit.QcritResult("sg13g2_inv_1", "A=0", 1, "opposing", "n", 1, 1, 2.0, 0.8, 25.0,
                             qcrit=value, mark=mark)


@pytest.mark.parametrize("other, past", [
    (10.0 * 1.0049, False), (10.0 * 1.0051, True),
    (10.0 * 0.9951, False), (10.0 * 0.9949, True),
])
def test_quarter_bound_on_either_side(other, past):
    assert (stop_levers.deviation(result(10.0), result(other)) > 1) == past


def test_floor_of_a_quarter_of_0p1_fc():
    assert stop_levers.deviation(result(1.0), result(1.024)) < 1
    assert stop_levers.deviation(result(1.0), result(1.026)) > 1


@pytest.mark.parametrize("first, second", [
    (result(mark="no_upset"), result(5.0)),
    (result(5.0), result(mark="no_upset")),
    (result(mark="below_range"), result(mark="no_upset")),
])
def test_marks_that_differ_are_past_any_bound(first, second):
    assert stop_levers.deviation(first, second) == float("inf")


def test_equal_marks_agree():
    assert stop_levers.deviation(result(mark="no_upset"), result(mark="no_upset")) == 0.0
