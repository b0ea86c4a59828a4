# ---------------------------------------------------------------------------
# test_findings.py  cell rankings, hardening worst cases and trends
# ---------------------------------------------------------------------------

import csv
import dataclasses
import itertools

import pytest

from wavestrike import cli, conditions, findings, kit, tables
from wavestrike.findings import Entry
from wavestrike.measure import propagated

LIBRARY_FILE = kit.PROJECT_ROOT / "tests" / "cases" / "tables" / "sg13g2_inv_1.set"
GENERATED_FILE = kit.PROJECT_ROOT / "tests" / "cases" / "tables" / "sg13g2_inv_1_generated.set"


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


# ---------------------------------------------------------------------------
# Hardening worst cases
# ---------------------------------------------------------------------------

def ranked(places):
    return [(place, e.cell, e.value, e.vector, e.vdd, e.temp) for place, e in places]


@pytest.mark.parametrize("order", [1, -1])
def test_least_qcrit_over_cells_vectors_and_supplies(order):
    candidates = [
        entry("sg13g2_inv_1", 21.4), entry("sg13g2_inv_1", 18.7, "A=1", vdd=1.0, temp=125.0),
        entry("sg13g2_buf_4", "no_upset"), entry("sg13g2_buf_4", 64.0, "A=1", temp=-40.0),
        entry("sg13g2_nand2_1", 12.5, "A=0 B=0"), entry("sg13g2_nand2_1", 13.1, "A=1 B=1", vdd=0.9),
        entry("sg13g2_buf_4", 3.0, vdd=1.1),               # other supply
        entry("sg13g2_buf_4", 3.0, s_l=2),                 # other size pair
        entry("sg13g2_buf_4", 3.0, cl=10.0),               # other load
    ][::order]
    assert ranked(findings.rank_over_range(candidates, findings.qcrit_key)) == [
        (1, "sg13g2_nand2_1", 12.5, "A=0 B=0", 0.8, 25.0),
        (2, "sg13g2_inv_1", 18.7, "A=1", 1.0, 125.0),
        (3, "sg13g2_buf_4", 64.0, "A=1", 0.8, -40.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_least_threshold_over_cells_vectors_and_supplies(order):
    candidates = [
        entry("sg13g2_inv_1", 3.2), entry("sg13g2_inv_1", 2.9, "A=1", vdd=1.0, temp=125.0),
        entry("sg13g2_buf_4", "no_set"), entry("sg13g2_buf_4", 40.0, "A=1", temp=-40.0),
        entry("sg13g2_nand2_1", 1.5, "A=0 B=0"),
        entry("sg13g2_nand2_1", "below_range", "A=1 B=1", vdd=0.9),
        entry("sg13g2_buf_4", 0.5, vdd=1.1),               # other supply
        entry("sg13g2_buf_4", 0.5, s_t=2),                 # other size pair
        entry("sg13g2_buf_4", 0.5, cl=5.0),                # other load
    ][::order]
    assert ranked(findings.rank_over_range(candidates, findings.threshold_key)) == [
        (1, "sg13g2_nand2_1", "below_range", "A=1 B=1", 0.9, 25.0),
        (2, "sg13g2_inv_1", 2.9, "A=1", 1.0, 125.0),
        (3, "sg13g2_buf_4", 40.0, "A=1", 0.8, -40.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_widest_pulse_over_cells_vectors_and_supplies(order):
    candidates = [
        entry("sg13g2_inv_1", 120.0), entry("sg13g2_inv_1", 180.0, "A=1", vdd=1.0, temp=-40.0),
        entry("sg13g2_buf_4", "no_set"), entry("sg13g2_buf_4", 35.0, "A=1", vdd=0.9),
        entry("sg13g2_nand2_1", "no_set", "A=1 B=1"), entry("sg13g2_nand2_1", "no_set", "A=0 B=0"),
        entry("sg13g2_mux2_1", "no_set", "A0=0 A1=0 S=0"),
        entry("sg13g2_nand2_1", 900.0, vdd=0.75),          # other supply
        entry("sg13g2_nand2_1", 900.0, s_l=4),             # other size pair
        entry("sg13g2_nand2_1", 900.0, cl=0.0),            # other load
    ][::order]
    assert ranked(findings.rank_over_range(candidates, findings.width_key)) == [
        (1, "sg13g2_inv_1", 180.0, "A=1", 1.0, -40.0),
        (2, "sg13g2_buf_4", 35.0, "A=1", 0.9, 25.0),
        (3, "sg13g2_mux2_1", "no_set", "A0=0 A1=0 S=0", 0.8, 25.0),
        (3, "sg13g2_nand2_1", "no_set", "A=0 B=0", 0.8, 25.0)]


@pytest.mark.parametrize("key", [findings.threshold_key, findings.width_key])
def test_unknown_generated_mark_is_refused(key):
    with pytest.raises(findings.FindingsError, match="unknown"):
        findings.rank_over_range([entry("c", 1.0), entry("c", "garbled", "A=1")], key)


@pytest.mark.parametrize("order", [1, -1])
def test_disagreement_names_the_cells_placed_differently(order):
    def places(*cells):
        return [(place, entry(cell, 1.0)) for place, cell in enumerate(cells, 1)][::order]

    rankings = {"qcrit": places("a", "b", "c", "d"), "let_th": places("a", "c", "b", "d")}
    rows = findings.disagreement_rows(rankings, (("qcrit", "let_th"), ("let_th", "qcrit")))
    assert [(r["ranking"], r["cell"], r["place"], r["place_against"]) for r in rows] == [
        ("qcrit", "b", 2, 3), ("qcrit", "c", 3, 2), ("let_th", "c", 2, 3), ("let_th", "b", 3, 2)]
    rankings["let_th"] = rankings["let_th"][1:]
    with pytest.raises(findings.FindingsError, match="different cells"):
        findings.disagreement_rows(rankings, (("qcrit", "let_th"),))


GRID = ((2.0, 5.0), (0.8, 0.9, 1.0), (25.0, 125.0))
NU_HARDENING = (1.05, 1.2, 1.5, 2.0, 5.0, 10.0, 20.0, 40.0)


def hardening_library(cell, charge, threshold, slope, grid=GRID, pairs=((1, 1),), generated=True):
    """A one-input cell; Q_CRIT and LET_TH rise from charge and threshold, widths are slope times nu."""
    settings = conditions.generated_settings() if generated else conditions.qcrit_settings()
    library = tables.SetLibrary(cell, grid, [], settings, NU_HARDENING if generated else (), [], [],
                                grid if generated else ())
    points = list(itertools.product(*[enumerate(axis) for axis in grid]))
    for vector, state, drain in (("A=0", 1, "n"), ("A=1", 0, "p")):
        step = 0.5 if vector == "A=0" else 0.0
        values = {tuple(i for i, _ in point): (point[0][1] / 2 + 10 * (point[1][1] - 0.8)
                                               + point[2][1] / 100 + step) for point in points}
        library.tables.append(tables.QcritTable(vector, state, "opposing", drain, 1, 1,
                                                {k: charge + v for k, v in values.items()}))
        for s_t, s_l in pairs if generated else ():
            levels = {k: threshold + v / 10 for k, v in values.items()}
            library.thresholds.append(tables.ThresholdTable(vector, state, drain, s_t, s_l, levels))
            rows = {k: tuple(slope * nu for nu in NU_HARDENING[:tables.row_length(NU_HARDENING, top)])
                    for k, top in tables.row_ceilings(grid, grid, levels).items()}
            library.widths.append(tables.WidthTable(vector, state, drain, s_t, s_l, rows))
    return library


def test_hardening_rankings_of_two_libraries():
    # inv_1 holds the least Q_CRIT, buf_4 the least LET_TH, inv_1 the widest pulses
    rankings = findings.hardening_rankings([hardening_library("sg13g2_inv_1", 5.0, 2.5, 10.0),
                                            hardening_library("sg13g2_buf_4", 20.0, 2.0, 5.0)])
    least = ("A=1", 0.8, 25.0)
    assert [(p, e.cell, e.vector, e.vdd, e.temp) for p, e in rankings["qcrit"]] == [
        (1, "sg13g2_inv_1") + least, (2, "sg13g2_buf_4") + least]
    assert ranked(rankings["let_th"])[0] == (1, "sg13g2_buf_4", pytest.approx(2.125)) + least
    widest = ranked(rankings["width_let40"])
    assert widest[0] == (1, "sg13g2_inv_1", pytest.approx(10.0 * 40.0 / 2.625)) + least
    assert [(r["ranking"], r["against"], r["cell"]) for r in findings.disagreement_rows(rankings)] == [
        ("qcrit", "let_th", "sg13g2_inv_1"), ("qcrit", "let_th", "sg13g2_buf_4"),
        ("let_th", "width_let10", "sg13g2_buf_4"), ("let_th", "width_let10", "sg13g2_inv_1"),
        ("let_th", "width_let40", "sg13g2_buf_4"), ("let_th", "width_let40", "sg13g2_inv_1")]


@pytest.mark.parametrize("change, message", [
    (dict(pairs=((2, 4),)), "no LET_TH table for A=0, s_t=1 s_l=1"),
    (dict(grid=((1.0, 5.0),) + GRID[1:]), "lacks C_L = 2 fF"),
    (dict(grid=(GRID[0], (0.8, 1.0, 1.2), GRID[2])), "lacks VDD = 0.9 V"),
])
def test_short_library_is_refused(change, message):
    library = hardening_library("sg13g2_inv_1", 5.0, 2.5, 10.0, **change)
    with pytest.raises(findings.FindingsError, match=message):
        findings.hardening_rankings([library])


def test_library_without_a_vector_is_refused():
    library = hardening_library("sg13g2_inv_1", 5.0, 2.5, 10.0)
    del library.thresholds[1], library.widths[1]
    with pytest.raises(findings.FindingsError, match="no LET_TH table for A=1"):
        findings.hardening_rankings([library])


@pytest.mark.parametrize("pair", [(2, 4), (1, 2)])
def test_size_pair_the_library_lacks_is_refused(pair):
    library = tables.read_library(GENERATED_FILE)
    assert library.lookup_width("A=0", 2.0, 0.9, 25.0, 10.0) > 0
    where = "for A=0, s_t=%d s_l=%d" % pair
    with pytest.raises(tables.TableError, match="no LET_TH table " + where):
        library.lookup_threshold("A=0", 2.0, 0.9, 25.0, *pair)
    with pytest.raises(tables.TableError, match="no LET_TH table " + where):
        library.lookup_width("A=0", 2.0, 0.9, 25.0, 10.0, *pair)
    with pytest.raises(tables.TableError, match="no width table " + where):
        library.width_table("A=0", *pair)


def run_findings(tmp_path, libraries):
    for library in libraries:
        tables.write_library(library, tmp_path / "lib")
    return cli.main(["findings", "--library", str(tmp_path / "lib"), "--out", str(tmp_path / "out"),
                     "--cells"] + [library.cell for library in libraries])


def read_rows(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_findings_writes_the_hardening_files(tmp_path, capsys):
    assert run_findings(tmp_path, [hardening_library("sg13g2_inv_1", 5.0, 2.5, 10.0),
                                   hardening_library("sg13g2_buf_4", 20.0, 2.0, 5.0)]) == 0
    rows = read_rows(tmp_path / "out" / "hardening_ranking.csv")
    assert list(rows[0]) == ["ranking", "place", "cell", "value", "unit", "vector", "vdd", "temp"]
    assert [(r["ranking"], r["cell"], r["unit"]) for r in rows[2:4]] == [
        ("let_th", "sg13g2_buf_4", "MeV cm2/mg"), ("let_th", "sg13g2_inv_1", "MeV cm2/mg")]
    assert len(read_rows(tmp_path / "out" / "hardening_disagreement.csv")) == 6
    assert "let_th against width_let10: sg13g2_buf_4 1/2, sg13g2_inv_1 2/1" in capsys.readouterr().out


def test_findings_on_critical_charge_alone(tmp_path, capsys):
    libraries = [hardening_library(cell, 5.0, 2.5, 10.0, generated=False)
                 for cell in ("sg13g2_inv_1", "sg13g2_buf_4")]
    assert run_findings(tmp_path, libraries) == 0
    assert "hardening rankings not made" in capsys.readouterr().out
    assert (tmp_path / "out" / "qcrit_ranking.csv").exists()
    assert not (tmp_path / "out" / "hardening_ranking.csv").exists()


def test_findings_refuses_a_library_without_the_unit_size_tables(tmp_path, capsys):
    libraries = [hardening_library("sg13g2_inv_1", 5.0, 2.5, 10.0, pairs=((2, 4),)),
                 hardening_library("sg13g2_buf_4", 20.0, 2.0, 5.0)]
    assert run_findings(tmp_path, libraries) == 2
    assert "no LET_TH table for A=0, s_t=1 s_l=1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------------------
# Propagated width
# ---------------------------------------------------------------------------

PROP_AXES = ((2.0, 4.0), (0.8, 1.2), (-40.0, 125.0), (40.0, 120.0))
PROP_MU = (1.1, 2.0, 4.0)
FILTERED = tables.FILTERED


def prop_threshold(c_out, vdd, temp, t_edge):
    """T_TH rising with load, temperature and edge, falling with supply, 64 to 136.5 ps."""
    return 100.0 + 10.0 * c_out - 50.0 * vdd + 0.1 * temp + 0.2 * t_edge


def constant(value):
    return lambda *point: value


def offset(value, filtered=()):
    return lambda *point: None if point in filtered else prop_threshold(*point) + value


def propagation_library(cell, arcs, library=None, band=None):
    """Propagation tables of arcs (pin, side, polarity, t_th of the node or None, excess of the node).

    T_OUT is T_IN plus the excess at the upper two mu nodes and on the tail,
    so that T_OUT - T_IN is the excess at every T_IN from 2 T_TH on.  T_90
    lies between the first two nodes, at a mu of its own at every point, and
    its knee below the second node.
    """
    results = []
    for pin, side, polarity, t_th_of, excess_of in arcs:
        output = "negative" if polarity == "positive" else "positive"
        arc = propagated.Arc(cell, pin, side, polarity, output)
        for point in itertools.product(*PROP_AXES):
            t_th = t_th_of(*point)
            if t_th is None:
                results.append(propagated.PropagatedResult(arc, *point, mark=FILTERED))
                continue
            excess = excess_of(*point)
            nodes = (propagated.Node(1.1, 1.1 * t_th, 0.5 * t_th, 0.8, 0.4 * 0.5 * t_th / 0.3),
                     propagated.Node(2.0, 2.0 * t_th, 2.0 * t_th + excess, 0.99, 30.0),
                     propagated.Node(4.0, 4.0 * t_th, 4.0 * t_th + excess, 0.995, 30.0))
            c_out, vdd, temp, t_edge = point
            mu = 1.5 + 0.01 * c_out + 0.02 * vdd + 1e-4 * temp + 5e-4 * t_edge
            edge = 34.0 + 10.0 * (mu - 1.5)
            full = propagated.Node(mu, mu * t_th, (mu - 0.3) * t_th + 0.5 * excess, 0.9 + 0.01 * (mu - 1.5),
                                   edge, edge, edge)
            knee_mu = conditions.KNEE * mu
            knee = propagated.Node(knee_mu, knee_mu * t_th, (knee_mu - 0.3) * t_th + 0.6 * excess,
                                   0.93 + 0.01 * (mu - 1.5), edge - 2.0, edge - 2.0, edge - 2.0)
            results.append(propagated.PropagatedResult(arc, *point, t_th=t_th, nodes=nodes, tail=True,
                                                       full=full, knee=knee))
    return tables.add_propagation(library or tables.SetLibrary(cell, ()), results,
                                  conditions.propagated_settings(), PROP_MU, band, "area")


def counted(libraries):
    return {(row["statement"], row["cell"], row["polarity"], row["quantity"]):
            tuple(row[name] for name in findings.PROPAGATED_FIELDS[4:])
            for row in findings.propagated_statement_rows(libraries)}


# rows, above, below, equal, filtered, no_tail, band
TAIL = ("tail_width_against_t_in", "sg13g2_inv_1")


def test_tail_sign_by_input_polarity():
    library = propagation_library("sg13g2_inv_1", [
        ("A", "-", "positive", offset(0.0, [(4.0, 0.8, 125.0, 120.0)]), constant(8.0)),
        ("A", "-", "negative", prop_threshold, lambda c_out, vdd, temp, t_edge: temp / 10 - 2.0)])
    rows = counted([library])
    assert rows[TAIL + ("positive", "T_OUT - T_IN")] == (16, 15, 0, 0, 1, 0, 0)
    assert rows[TAIL + ("negative", "T_OUT - T_IN")] == (16, 8, 8, 0, 0, 0, 0)


def test_tail_needs_a_tail():
    library = propagation_library("sg13g2_inv_1", [("A", "-", "positive", prop_threshold, constant(8.0))])
    row = library.propagated[0].rows[(0, 0, 0, 0)]
    library.propagated[0].rows[(0, 0, 0, 0)] = dataclasses.replace(row, tail=False)
    rows = counted([library])
    assert rows[TAIL + ("positive", "T_OUT - T_IN")] == (16, 15, 0, 0, 0, 1, 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_load_supply_and_temperature_move_both_ways(sign):
    library = propagation_library("sg13g2_inv_1", [
        ("A", "-", "positive", prop_threshold,
         lambda c_out, vdd, temp, t_edge: 50.0 + sign * (2.0 * c_out - 10.0 * vdd + 0.02 * temp))])
    rows = counted([library])
    rises, falls = ((8, 0) if sign == 1 else (0, 8))
    key = ("sg13g2_inv_1", "positive", "T_OUT - T_IN at 300 ps")
    assert rows[("moved_by_load",) + key] == (8, rises, falls, 0, 0, 0, 0)
    assert rows[("moved_by_supply",) + key] == (8, falls, rises, 0, 0, 0, 0)
    assert rows[("moved_by_temperature",) + key] == (8, rises, falls, 0, 0, 0, 0)

    # T_TH does not depend on the excess
    key = ("sg13g2_inv_1", "positive", "T_TH")
    assert rows[("moved_by_load",) + key] == (8, 8, 0, 0, 0, 0, 0)
    assert rows[("moved_by_supply",) + key] == (8, 0, 8, 0, 0, 0, 0)
    assert rows[("moved_by_temperature",) + key] == (8, 8, 0, 0, 0, 0, 0)


def test_rows_that_filter_the_fixed_input():
    # 400 ps filters 300 ps at C_OUT 4 fF and 0.80 V; one row filters every input
    def t_th(c_out, vdd, temp, t_edge):
        if (c_out, vdd, temp, t_edge) == (2.0, 1.2, 125.0, 120.0):
            return None
        return 400.0 if (c_out, vdd) == (4.0, 0.8) else prop_threshold(c_out, vdd, temp, t_edge)

    rows = counted([propagation_library("sg13g2_inv_1", [("A", "-", "positive", t_th, constant(5.0))])])
    excess = ("sg13g2_inv_1", "positive", "T_OUT - T_IN at 300 ps")
    threshold = ("sg13g2_inv_1", "positive", "T_TH")
    assert rows[("moved_by_load",) + excess] == (8, 0, 0, 3, 5, 0, 0)
    assert rows[("moved_by_load",) + threshold] == (8, 7, 0, 0, 1, 0, 0)
    assert rows[("moved_by_supply",) + excess] == (8, 0, 0, 3, 5, 0, 0)
    assert rows[("moved_by_supply",) + threshold] == (8, 0, 7, 0, 1, 0, 0)
    assert rows[("moved_by_temperature",) + excess] == (8, 0, 0, 5, 3, 0, 0)
    assert rows[("moved_by_temperature",) + threshold] == (8, 5, 0, 2, 1, 0, 0)
    assert rows[TAIL + ("positive", "T_OUT - T_IN")] == (16, 15, 0, 0, 1, 0, 0)


def test_fixed_input_inside_the_band_is_counted_apart():
    # 300 ps is 1.03 times a T_TH of 290 ps, inside the band up to 1.1
    def t_th(c_out, vdd, temp, t_edge):
        return 290.0 if (c_out, vdd) == (4.0, 0.8) else prop_threshold(c_out, vdd, temp, t_edge)

    library = propagation_library("sg13g2_inv_1", [("A", "-", "positive", t_th, constant(5.0))], band=1.1)
    key = ("moved_by_load", "sg13g2_inv_1", "positive", "T_OUT - T_IN at 300 ps")
    assert counted([library])[key] == (8, 0, 0, 4, 0, 0, 4)


@pytest.mark.parametrize("order", [1, -1])
def test_least_threshold_in_both_orders(order):
    assert findings.least_threshold([120.0, 95.0][::order]) == 95.0
    assert findings.least_threshold([FILTERED, 140.0][::order]) == 140.0
    assert findings.least_threshold([FILTERED, FILTERED]) == FILTERED
    with pytest.raises(findings.FindingsError, match="no least T_TH"):
        findings.least_threshold(["garbled", 1.0][::order])


INV_FILTERED = ((2.0, 0.8, -40.0, 40.0), (2.0, 0.8, 125.0, 40.0))
NAND_FILTERED = ((4.0, 1.2, 125.0, 120.0), (2.0, 0.8, 125.0, 40.0))


def inv_library(library=None):
    return propagation_library("sg13g2_inv_1", [
        ("A", "-", "positive", offset(0.0, INV_FILTERED), constant(8.0)),
        ("A", "-", "negative", offset(5.0, INV_FILTERED), constant(-4.0))], library)


def nand_library(library=None):
    def pin_a_negative(*point):
        if point in NAND_FILTERED:
            return None
        return prop_threshold(*point) + (-3.0 if point[1:3] == (1.2, 125.0) else 20.0)

    return propagation_library("sg13g2_nand2_1", [
        ("A", "B=1", "positive", offset(10.0, NAND_FILTERED), constant(-6.0)),
        ("A", "B=1", "negative", pin_a_negative, constant(6.0)),
        ("B", "A=1", "positive", offset(12.0, NAND_FILTERED), constant(-7.0)),
        ("B", "A=1", "negative", offset(15.0, NAND_FILTERED), constant(7.0))], library)


@pytest.mark.parametrize("order", [1, -1])
def test_nand_filters_more_than_inv(order):
    # below where pin A's negative arc lies under inv_1, and at the node where inv_1
    # filters alone; above where nand2_1 filters alone; both filter at one node
    libraries = [inv_library(), nand_library()]
    for library in libraries:
        library.pass_thresholds = library.pass_thresholds[::order]
    rows = counted(libraries[::order])
    assert rows[("filters_more_than_sg13g2_inv_1", "sg13g2_nand2_1", "-", "least T_TH")] == (
        16, 11, 4, 0, 1, 0, 0)
    assert findings.least_thresholds(libraries[1])[(2.0, 1.2, 125.0, 40.0)] == pytest.approx(
        prop_threshold(2.0, 1.2, 125.0, 40.0) - 3.0)
    assert not any(statement.startswith("filters_more") for statement, *_ in counted(libraries[1:]))


def test_unknown_threshold_mark_is_refused():
    library = inv_library()
    library.pass_thresholds[0].values[(0, 0, 0, 0)] = "garbled"
    with pytest.raises(findings.FindingsError, match="unknown mark 'garbled'"):
        findings.propagated_statement_rows([library])


def both_libraries():
    return [inv_library(hardening_library("sg13g2_inv_1", 5.0, 2.5, 10.0, generated=False)),
            nand_library(hardening_library("sg13g2_nand2_1", 6.0, 2.5, 10.0, generated=False)),
            hardening_library("sg13g2_buf_4", 20.0, 2.0, 5.0, generated=False)]


def test_findings_writes_the_propagated_statements(tmp_path, capsys):
    assert run_findings(tmp_path, both_libraries()) == 0
    out = capsys.readouterr().out
    assert "propagated width skipped for sg13g2_buf_4: no propagation tables" in out
    path = tmp_path / "out" / "propagated_statements.csv"
    first = path.read_text().splitlines()[0]
    assert first.startswith("# the talk's statements on propagated width") and str(tmp_path / "lib") in first
    rows = read_rows(path)
    assert list(rows[0]) == list(findings.PROPAGATED_FIELDS)
    assert {row["cell"] for row in rows} == {"sg13g2_inv_1", "sg13g2_nand2_1"}
    filtering = [row for row in rows if row["statement"] == "filters_more_than_sg13g2_inv_1"]
    assert [(row["rows"], row["above"], row["below"], row["filtered"]) for row in filtering] == [
        ("16", "11", "4", "1")]
    assert "filters_more_than_sg13g2_inv_1 sg13g2_nand2_1" in " ".join(out.split())


def test_findings_without_propagation_tables(tmp_path, capsys):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "propagated_statements.csv").write_text("earlier\n")
    libraries = [hardening_library(cell, 5.0, 2.5, 10.0, generated=False)
                 for cell in ("sg13g2_inv_1", "sg13g2_buf_4")]
    assert run_findings(tmp_path, libraries) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("propagated")]
    assert lines == ["propagated width skipped for sg13g2_inv_1, sg13g2_buf_4: no propagation tables"]
    assert not (tmp_path / "out" / "propagated_statements.csv").exists()


def test_findings_refuses_a_garbled_propagation_table(tmp_path, capsys):
    libraries = both_libraries()[:2]
    for library in libraries:
        tables.write_library(library, tmp_path / "lib")
    path = tmp_path / "lib" / "sg13g2_nand2_1.set"
    lines = path.read_text().splitlines()
    number = next(n for n, line in enumerate(lines) if line.startswith("pass_threshold")) + 1
    lines[number] = lines[number].rsplit(" ", 1)[0] + " garbled"
    path.write_text("\n".join(lines) + "\n")
    assert cli.main(["findings", "--library", str(tmp_path / "lib"), "--out", str(tmp_path / "out"),
                     "--cells", "sg13g2_inv_1", "sg13g2_nand2_1"]) == 2
    assert "garbled" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
