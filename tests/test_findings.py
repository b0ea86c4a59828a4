# ---------------------------------------------------------------------------
# test_findings.py  least critical charge and the cell ranking
# ---------------------------------------------------------------------------

import pytest

from wavestrike import conditions, findings, kit, tables
from wavestrike.findings import Entry

LIBRARY_FILE = kit.PROJECT_ROOT / "tests" / "cases" / "tables" / "sg13g2_inv_1.set"


def entry(cell, value, vector="A=0", vdd=0.8, temp=25.0, cl=2.0, s_t=1, s_l=1):
    return Entry(cell, vector, s_t, s_l, cl, vdd, temp, value)


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_vectors_in_both_orders(order):
    candidates = [entry("c", 7.5, "A=0"), entry("c", 6.25, "A=1")][::order]
    assert findings.least(candidates).vector == "A=1"


@pytest.mark.parametrize("order", [1, -1])
def test_marks_rank_below_and_above_values(order):
    low = [entry("c", 0.5), entry("c", "below_range", "A=1")][::order]
    assert findings.least(low).value == "below_range"
    high = [entry("c", 1900.0), entry("c", "no_upset", "A=1")][::order]
    assert findings.least(high).value == 1900.0


@pytest.mark.parametrize("order", [1, -1])
def test_cell_ranking_in_both_orders(order):
    candidates = [
        entry("sg13g2_buf_4", 30.0), entry("sg13g2_buf_4", 25.0, "A=1", temp=125.0),
        entry("sg13g2_inv_1", 6.9), entry("sg13g2_inv_1", 7.2, "A=1"),
        entry("sg13g2_nand2_1", 5.7, "A=0 B=0", temp=-40.0),
        entry("sg13g2_nand2_1", 1.0, vdd=0.9),             # other supply
        entry("sg13g2_nand2_1", 1.0, s_t=2),               # other size pair
        entry("sg13g2_nand2_1", 1.0, cl=5.0),              # other load
    ][::order]
    ranked = findings.rank_cells(candidates, 0.8)
    assert [(e.cell, e.value, e.vector, e.temp) for e in ranked] == [
        ("sg13g2_nand2_1", 5.7, "A=0 B=0", -40.0),
        ("sg13g2_inv_1", 6.9, "A=0", 25.0),
        ("sg13g2_buf_4", 25.0, "A=1", 125.0)]


def test_unknown_mark_is_refused():
    with pytest.raises(findings.FindingsError, match="unknown mark"):
        findings.least([entry("c", "garbled"), entry("c", 1.0)])


def test_entries_hold_opposing_values_on_the_grid():
    library = tables.read_library(LIBRARY_FILE)
    values = findings.entries(library)
    assert {e.vector for e in values} == {"A=0", "A=1"}
    first = [e for e in values if (e.vector, e.cl, e.vdd, e.temp) == ("A=0", 2.0, 0.8, -40.0)]
    assert len(first) == 1 and first[0].value == pytest.approx(6.8968)


def test_trends_divide_by_the_unit_size_value():
    values = [entry("c", 10.0), entry("c", 15.0, s_t=4), entry("c", 12.0, s_l=4),
              entry("c", 9.0, temp=-40.0), entry("c", 11.0, temp=125.0)]
    row, = findings.trend_rows(values)
    assert (row["target_4_ratio"], row["load_4_ratio"], row["hot_over_cold"]) == ("1.500", "1.200", "1.222")


def test_statements_count_where_each_holds():
    values = []
    for (s_t, s_l), base in (((1, 1), 10.0), ((2, 1), 13.0), ((4, 1), 16.0), ((1, 2), 11.0), ((1, 4), 12.0)):
        for vdd, step in ((0.8, 0.0), (1.2, 10.0)):
            values.append(entry("c", base + step, vdd=vdd, temp=-40.0, s_t=s_t, s_l=s_l))
            # hotter is stronger at 0.8 V and weaker at 1.2 V
            values.append(entry("c", base + step + (1.0 if vdd == 0.8 else -1.0), vdd=vdd,
                                temp=125.0, s_t=s_t, s_l=s_l))
    rows = {(r["statement"], r["vdd"]): (r["cases"], r["holds"]) for r in findings.statement_rows(values)}
    assert rows[("rises_with_target_size", "0.8")] == (2, 2)
    assert rows[("target_stronger_than_load", "1.2")] == (2, 2)
    assert rows[("rises_with_supply", "1.2")] == (10, 10)
    assert rows[("higher_when_cold", "0.8")] == (5, 0)
    assert rows[("higher_when_cold", "1.2")] == (5, 5)


def test_statements_skip_marks():
    values = [entry("c", 10.0, vdd=0.8), entry("c", "no_upset", vdd=1.2)]
    assert all(r["statement"] != "rises_with_supply" for r in findings.statement_rows(values))


# ---------------------------------------------------------------------------
# Generated-width statements
# ---------------------------------------------------------------------------

NU = (1.02, 1.05, 1.1, 1.2, 1.5, 2.0, 5.0, 10.0, 20.0, 40.0, 80.0, 160.0)


def width_library(width_of):
    """LET_TH 1 everywhere on a 2 x 2 x 2 grid, widths of width_of(cl, vdd, temp) times nu."""
    axes = ((2.0, 5.0), (0.8, 1.2), (-40.0, 125.0))
    threshold = tables.ThresholdTable("A=0", 1, "n", 1, 1)
    width = tables.WidthTable("A=0", 1, "n", 1, 1)
    for i, cl in enumerate(axes[0]):
        for j, vdd in enumerate(axes[1]):
            for k, temp in enumerate(axes[2]):
                threshold.values[(i, j, k)] = 1.0
                width.rows[(i, j, k)] = tuple(width_of(cl, vdd, temp) * nu for nu in NU)
    return tables.SetLibrary("sg13g2_inv_1", axes, [], conditions.generated_settings(), NU,
                             [threshold], [width], axes)


def statements(library):
    return {(row["statement"], row["let"], row["vdd"]): (row["cases"], row["holds"])
            for row in findings.width_statement_rows([library], lets=(40.0,))}


@pytest.mark.parametrize("sign", [1, -1])
def test_width_statements_follow_each_axis_in_both_senses(sign):
    library = width_library(lambda cl, vdd, temp: 100.0 + sign * (cl - 8.0 * vdd + 0.05 * temp))
    counted = statements(library)
    assert counted[("rises_with_load", "40", "0.8")] == (2, 2 if sign == 1 else 0)
    assert counted[("falls_with_supply", "40", "0.8")] == (4, 4 if sign == 1 else 0)
    assert counted[("falls_when_colder", "40", "1.2")] == (2, 2 if sign == 1 else 0)
    assert counted[("rises_with_let", "-", "-")] == (8, 8)


def test_width_statements_skip_no_set():
    library = width_library(lambda cl, vdd, temp: 10.0)
    library.thresholds[0].values[(0, 0, 0)] = tables.NO_SET
    del library.widths[0].rows[(0, 0, 0)]
    counted = statements(library)
    assert counted[("rises_with_load", "40", "0.8")] == (1, 0)
    assert counted[("rises_with_let", "-", "-")] == (7, 7)
