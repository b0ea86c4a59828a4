# ---------------------------------------------------------------------------
# test_cli.py  command-line refusals
# ---------------------------------------------------------------------------

import pytest

from wavestrike import cli, conditions
from wavestrike.measure.generated import GeneratedResult
from wavestrike.measure.qcrit import MeasureError, QcritResult


def test_cell_outside_the_plan_is_refused(capsys):
    assert cli.main(["characterise", "--sample", "--cells", "sg13g2_nokit_1"]) == 2
    assert "sg13g2_nokit_1 not in the plan's cells" in capsys.readouterr().err


def test_report_without_playback_is_refused(tmp_path, capsys):
    assert cli.main(["report", "--signoff", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "no qcrit_playback.csv" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, message", [
    ("-1", "needs at least one job, not -1"),
    ("0", "needs at least one job, not 0"),
    ("two", "'two' is not a whole number"),
])
def test_bad_job_count_is_refused(capsys, jobs, message):
    with pytest.raises(SystemExit) as exit_info:
        cli.main(["characterise", "--sample", "--jobs", jobs])
    assert exit_info.value.code == 2
    assert message in capsys.readouterr().err


def test_report_on_a_csv_without_cell_is_refused(tmp_path, capsys):
    path = tmp_path / "spec" / "qcrit_playback" / "edge" / "qcrit_playback.csv"
    path.parent.mkdir(parents=True)
    path.write_text("corner,vector,strike,library_fc,direct_fc,ratio\nedge,A=0,opposing,1,1,0\n")
    assert cli.main(["report", "--signoff", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "lacks the column cell" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Summary of the characterise command
# ---------------------------------------------------------------------------

def result(cell, qcrit=None, mark=None, strike="opposing", vdd=1.2):
    return QcritResult(cell=cell, vector="A=0", state=1, strike=strike, drain="n", s_t=1, s_l=1,
                       cl=2.0, vdd=vdd, temp=25.0, qcrit=qcrit, mark=mark)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_summary_ranks_marks_as_bounds(order):
    results = [result("sg13g2_inv_1", mark="below_range", vdd=0.8),
               result("sg13g2_inv_1", 6.9),
               result("sg13g2_inv_1", mark="no_upset", strike="reinforcing"),
               result("sg13g2_nand2_1", 5.7),
               result("sg13g2_nand2_1", mark="no_upset")][::order]
    lines = cli.summary_lines(["sg13g2_inv_1", "sg13g2_nand2_1"], results)
    inverter = lines[1].split()
    assert inverter[:7] == ["sg13g2_inv_1", "3", "<", "0.1", "6.900", "A=0", "opposing"]
    assert "vdd=0.8" in lines[1]
    nand = lines[2].split()
    assert nand[:6] == ["sg13g2_nand2_1", "2", "5.700", ">", "2000", "A=0"]


def test_summary_of_a_cell_without_points():
    lines = cli.summary_lines(["sg13g2_inv_1"], [])
    assert "no points" in lines[1]


def test_library_builds_both_metrics_at_the_model_pairs():
    assert conditions.LIBRARY.sizes_of("sg13g2_mux2_1") == conditions.MODEL_SIZES
    assert conditions.LIBRARY.metrics == ("qcrit", "generated")
    assert conditions.SAMPLE.sizes_of("sg13g2_inv_1") == ((1, 1), (2, 4))


def test_unknown_metric_is_refused(capsys):
    with pytest.raises(SystemExit):
        cli.main(["characterise", "--sample", "--metrics", "width"])
    assert "invalid choice: 'width'" in capsys.readouterr().err


def width_row(vector, vdd, let_th, widths):
    return GeneratedResult("sg13g2_inv_1", vector, 1 if vector == "A=0" else 0,
                           "n" if vector == "A=0" else "p", 1, 1, 2.0, vdd, 25.0,
                           let_th=let_th, widths=tuple(widths))


def rising(let_th, count, slope):
    """Widths of slope ps per unit LET at the first count nu nodes."""
    return [slope * nu * let_th for nu in conditions.NU[:count]]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_generated_summary_names_least_threshold_and_widest_pulse(order):
    # rows flat past their second node, reaching LET 80 (nu 56 and nu 160)
    narrow = width_row("A=0", 1.2, 1.9, [15.0] + [23.0] * 27)
    wide = width_row("A=1", 0.8, 0.7, [25.0] + [40.0] * 30)
    line = cli.generated_summary_lines(["sg13g2_inv_1"], [narrow, wide][::order])[1].split()
    assert line[:4] == ["sg13g2_inv_1", "2", "0.7000", "40.0"]
    assert line[4] == "A=1"


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_widest_pulse_is_read_at_let_80_between_nodes(order):
    # A=0 has its last node below LET 80 at 57.2 (nu 40), A=1 has a node on LET 80.
    # At the nodes A=1 is wider (28,000 ps against 22,861 ps), at LET 80 A=0 is.
    far = width_row("A=0", 1.2, 1.4288, rising(1.4288, 28, 400.0))
    near = width_row("A=1", 0.8, 1.0, rising(1.0, 29, 350.0))
    line = cli.generated_summary_lines(["sg13g2_inv_1"], [far, near][::order])[1].split()
    assert line[3:7] == ["32000.0", "A=0", "LET", "80"]
    assert "vdd=1.2" in line


@pytest.mark.parametrize("let_th, count", [(1.0, 28), (0.9999, 29), (1.4288, 27)],
                         ids=["node_56", "node_80_just_below", "node_40"])
def test_row_short_of_let_80_is_refused(let_th, count):
    rows = [width_row("A=0", 1.2, let_th, rising(let_th, count, 400.0)),
            width_row("A=1", 0.8, 1.0, rising(1.0, 29, 350.0))]
    with pytest.raises(MeasureError, match="A=0, cl=2 vdd=1.2 temp=25: widths stop at LET"):
        cli.generated_summary_lines(["sg13g2_inv_1"], rows)


def test_row_reaching_let_80_on_its_last_node_is_read_there():
    lines = cli.generated_summary_lines(["sg13g2_inv_1"], [width_row("A=0", 1.2, 1.0,
                                                                     rising(1.0, 29, 350.0))])
    assert lines[1].split()[3:7] == ["28000.0", "A=0", "LET", "80"]


def test_size_pairs_restrict_both_metrics():
    plan = cli.restrict_sizes(conditions.LIBRARY, ["1x4", "1x1", "2x1"])
    assert plan.sizes == ((1, 1), (2, 1), (1, 4))
    assert plan.metrics == ("qcrit", "generated")


@pytest.mark.parametrize("words, message", [
    (["3x1"], "not in the plan"), (["4x2"], "served by scaling from 2x1"), (["1x1", "1x1"], "given twice"),
    (["1by1"], "is not S_TxS_L"), (["2x4"], "no pair common")])
def test_size_pairs_outside_the_plan_are_refused(words, message):
    plan = conditions.SAMPLE if words == ["2x4"] else conditions.LIBRARY
    with pytest.raises(conditions.ConditionError, match=message):
        cli.restrict_sizes(plan, words)


def test_served_pair_is_not_characterised(capsys):
    assert cli.main(["characterise", "--sizes", "2x2", "--build", "/nonexistent"]) == 2
    assert "size pair 2x2 is served by scaling from 1x1, so give --sizes 1x1" in capsys.readouterr().err


def test_each_served_pair_is_named_with_its_held_pair(capsys):
    assert cli.main(["characterise", "--sizes", "2x2", "4x2", "--build", "/nonexistent"]) == 2
    assert ("size pair 2x2 is served by scaling from 1x1, so give --sizes 1x1; "
            "size pair 4x2 is served by scaling from 2x1, so give --sizes 2x1") in capsys.readouterr().err


def test_cell_whose_width_proof_misses_is_left_out_cleanly(monkeypatch, tmp_path, capsys):
    # a generated-only run with no earlier file: the cell keeps no metric at all
    from wavestrike.proof import generated as generated_proof

    def measure(plan, functions, netlists, build_root, jobs=None, stream=None):
        return [width_row("A=0", 1.2, 1.9, rising(1.9, 28, 1.0))]

    def prove(plan, results, functions, netlists, build_root, jobs=None, stream=None, qcrit_results=None):
        proof = generated_proof.CellProof("sg13g2_inv_1", (), (), conditions.NU, verdict="missed",
                                          reason="needs a split of the width grid in temp")
        return results, [], [proof]

    monkeypatch.setattr(cli.qcrit, "prepare", lambda cells, build_root: ({}, {}))
    monkeypatch.setattr(cli.generated, "measure", measure)
    monkeypatch.setattr(cli.generated_proof, "prove", prove)
    monkeypatch.setattr(cli.generated_proof, "write_reports", lambda proofs, folder, revision: [])
    code = cli.main(["characterise", "--cells", "sg13g2_inv_1", "--sizes", "1x1", "--metrics", "generated",
                     "--build", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert "left out the LET_TH and width of sg13g2_inv_1" in out
    assert "left out sg13g2_inv_1: this run keeps no metric of it" in out
    assert not (tmp_path / "lib" / "sg13g2_inv_1.set").exists()
