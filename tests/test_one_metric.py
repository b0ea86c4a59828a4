# ---------------------------------------------------------------------------
# test_one_metric.py  one-metric rebuild keeps the other metric
# ---------------------------------------------------------------------------

import re

import pytest

from wavestrike import cli, conditions, tables
from wavestrike.measure import generated, qcrit
from wavestrike.measure.generated import GeneratedResult
from wavestrike.measure.qcrit import QcritResult

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
PLAN = conditions.Plan(cells=CELLS, sizes=((1, 1),), cl=(2.0, 5.0), vdd=(0.8, 1.2),
                       temp=(25.0,), metrics=("qcrit", "generated"))
VECTORS = {"sg13g2_inv_1": (("A=0", 1), ("A=1", 0)),
           "sg13g2_nand2_1": (("A=0 B=0", 1), ("A=1 B=1", 0))}
OTHER = {"qcrit": "generated", "generated": "qcrit"}
BLOCKS = {"qcrit": ("table",), "generated": ("threshold", "width")}


# ---------------------------------------------------------------------------
# Canned measurements
# ---------------------------------------------------------------------------

def points(plan):
    for cell in plan.cells:
        for number, (vector, state) in enumerate(VECTORS[cell]):
            for cl in plan.cl:
                for vdd in plan.vdd:
                    for temp in plan.temp:
                        yield cell, number, vector, state, cl, vdd, temp


def qcrit_results(plan, scale):
    results = []
    for cell, number, vector, state, cl, vdd, temp in points(plan):
        drain = "n" if state else "p"
        results.append(QcritResult(cell, vector, state, "opposing", drain, 1, 1, cl, vdd, temp,
                                   qcrit=scale * (10.0 * vdd + cl + number)))
        results.append(QcritResult(cell, vector, state, "reinforcing", drain, 1, 1, cl, vdd, temp,
                                   mark="no_upset"))
    return results


def generated_results(plan, scale):
    rows = []
    for cell, number, vector, state, cl, vdd, temp in points(plan):
        rows.append(generated.ThresholdRow(cell, vector, state, "n" if state else "p", 1, 1, cl, vdd,
                                           temp, let_th=scale * (1.0 + vdd + 0.1 * cl + 0.2 * number)))
    limits = generated.ceilings(rows, (plan.cl, plan.vdd, plan.temp))
    results = []
    for row in rows:
        nodes = generated.nu_nodes(limits[(row.key, row.cl, row.vdd, row.temp)])
        results.append(GeneratedResult(row.cell, row.vector, row.state, row.drain, 1, 1, row.cl, row.vdd,
                                       row.temp, let_th=row.let_th,
                                       widths=tuple(40.0 * nu * row.let_th for nu in nodes)))
    return results


@pytest.fixture
def canned(monkeypatch):
    """Scales of the canned results of each metric, and a count of measurements."""
    state = {"qcrit": 1.0, "generated": 1.0, "runs": 0}

    # the planned decks are the plan itself
    def run_jobs(plan, build_root, jobs):
        state["runs"] += 1
        return qcrit_results(plan, state["qcrit"])

    def measure(plan, functions, netlists, build_root, jobs):
        state["runs"] += 1
        return generated_results(plan, state["generated"])

    monkeypatch.setattr(conditions, "SAMPLE", PLAN)
    monkeypatch.setattr(qcrit, "prepare", lambda cells, build_root: ({}, {}))
    monkeypatch.setattr(qcrit, "plan_decks", lambda plan, functions, netlists: plan)
    monkeypatch.setattr(qcrit, "run_jobs", run_jobs)
    monkeypatch.setattr(generated, "measure", measure)
    return state


def characterise(build, *metrics):
    options = ["--metrics", *metrics] if metrics else []
    return cli.main(["characterise", "--sample", "--build", str(build), *options])


def texts(build):
    return {cell: (build / "sample" / ("%s.set" % cell)).read_text() for cell in CELLS}


def blocks(text, metric):
    """The table blocks of one metric, header line to end."""
    found, block = [], None
    for line in text.splitlines():
        if block is None and line.split(" ", 1)[0] in BLOCKS[metric]:
            block = []
        if block is not None:
            block.append(line)
            if line == "end":
                found.append("\n".join(block))
                block = None
    return found


# ---------------------------------------------------------------------------
# Kept metric
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rebuilt", ["qcrit", "generated"])
def test_rebuilt_metric_keeps_the_other_byte_for_byte(tmp_path, canned, capsys, rebuilt):
    assert characterise(tmp_path / "build") == 0
    before = texts(tmp_path / "build")

    canned[rebuilt] = 1.5
    assert characterise(tmp_path / "build", rebuilt) == 0
    after = texts(tmp_path / "build")
    assert "keeps no" not in capsys.readouterr().out

    # the same file as a build of both metrics from these results
    assert characterise(tmp_path / "both") == 0
    assert after == texts(tmp_path / "both")

    kept = OTHER[rebuilt]
    for cell in CELLS:
        assert blocks(after[cell], kept) == blocks(before[cell], kept)
        assert len(blocks(after[cell], kept)) == 4
        assert blocks(after[cell], rebuilt) != blocks(before[cell], rebuilt)
        assert tables.parse_library(after[cell]).metrics == ["qcrit", "let_th", "width"]


def test_rebuild_without_earlier_file_writes_its_metric_alone(tmp_path, canned, capsys):
    assert characterise(tmp_path, "qcrit") == 0
    lines = capsys.readouterr().out.splitlines()
    for cell in CELLS:
        notes = [line for line in lines if line.startswith("%s.set keeps no" % cell)]
        assert notes == ["%s.set keeps no LET_TH and generated width, because no earlier file "
                         "was found" % cell]
        assert tables.read_library(tmp_path / "sample" / ("%s.set" % cell)).metrics == ["qcrit"]

    assert characterise(tmp_path, "qcrit") == 0
    assert ("sg13g2_inv_1.set keeps no LET_TH and generated width, because the earlier file "
            "held none") in capsys.readouterr().out.splitlines()


# ---------------------------------------------------------------------------
# Refused earlier files
# ---------------------------------------------------------------------------

def regrid(text, axis, old, new):
    """text with one node of the cl or vdd axis moved, or dropped with its rows for None."""
    position = {"cl": 0, "vdd": 1}[axis]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] in (["axis", axis], ["threshold_axis", axis]):
            nodes = [new if word == old else word for word in words[3:]]
            line = " ".join(words[:3] + [node for node in nodes if node is not None])
        elif line.startswith("  ") and words[position] == old:
            if new is None:
                continue
            words[position] = new
            line = "  " + " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def setting(name, value):
    return lambda text: re.sub(r"(?m)^(setting %s) \S+" % name, r"\1 %s" % value, text, count=1)


@pytest.mark.parametrize("rebuilt", ["qcrit", "generated"])
@pytest.mark.parametrize("change, message", [
    (lambda text: regrid(text, "vdd", "1.2", "1.20001"), "lies on axes 2 5 / 0.8 1.20001 / 25,"),
    (lambda text: regrid(text, "cl", "5", None), "lies on axes 2 / 0.8 1.2 / 25,"),
    (setting("tau_fall", "5.00001e-11"),
     "made with tau_fall 5.00001e-11, the rebuilt metric with 5e-11"),
    (setting("load", "sg13g2_inv_2"),
     "made with load sg13g2_inv_2, the rebuilt metric with sg13g2_inv_1"),
], ids=["vdd_last_digit", "cl_node_missing", "tau_fall_last_digit", "load_cell"])
def test_earlier_file_on_another_grid_or_settings_is_refused(tmp_path, canned, capsys, rebuilt,
                                                             change, message):
    assert characterise(tmp_path) == 0
    path = tmp_path / "sample" / "sg13g2_inv_1.set"
    text = path.read_text()
    path.write_text(change(text))
    assert path.read_text() != text
    before = texts(tmp_path)
    capsys.readouterr()

    canned[rebuilt] = 1.5
    assert characterise(tmp_path, rebuilt) == 2
    error = capsys.readouterr().err
    assert "sg13g2_inv_1: the earlier file's %s" % tables.METRIC_NAMES[OTHER[rebuilt]] in error
    assert message in error
    assert texts(tmp_path) == before


# A file that does not parse is refused before anything is simulated, a file of
# another cell once the rebuilt library stands beside it.
@pytest.mark.parametrize("rebuilt", ["qcrit", "generated"])
@pytest.mark.parametrize("change, message, simulated", [
    (lambda text: text.rsplit("end", 1)[0], "sg13g2_inv_1.set: last table has no end", False),
    (lambda text: text.replace("\nend\n", "\n  2 0.8 : 1\nend\n", 1), "row repeated", False),
    (lambda text: "", "header incomplete", False),
    (lambda text: text.replace("cell sg13g2_inv_1", "cell sg13g2_nand2_1"),
     "the earlier sg13g2_inv_1.set describes sg13g2_nand2_1", True),
], ids=["truncated", "repeated_row", "empty", "other_cell"])
def test_garbled_earlier_file_is_refused(tmp_path, canned, capsys, rebuilt, change, message,
                                         simulated):
    assert characterise(tmp_path) == 0
    path = tmp_path / "sample" / "sg13g2_inv_1.set"
    path.write_text(change(path.read_text()))
    before = texts(tmp_path)
    runs = canned["runs"]
    capsys.readouterr()

    canned[rebuilt] = 1.5
    assert characterise(tmp_path, rebuilt) == 2
    assert message in capsys.readouterr().err
    assert texts(tmp_path) == before
    assert (canned["runs"] > runs) == simulated


@pytest.mark.parametrize("rebuilt, written", [("qcrit", "12"), ("generated", "10.36")])
def test_width_setting_travels_with_the_width_tables(tmp_path, canned, rebuilt, written):
    # Critical charge does not depend on the charge per LET, so a rebuild of either
    # metric goes ahead, and the file states the value its width tables were made with.
    assert characterise(tmp_path) == 0
    path = tmp_path / "sample" / "sg13g2_inv_1.set"
    path.write_text(setting("charge_per_let", "12")(path.read_text()))
    assert characterise(tmp_path, rebuilt) == 0
    assert "setting charge_per_let %s fC/um\n" % written in path.read_text()


# ---------------------------------------------------------------------------
# A proof that misses in a one-metric rebuild of the library
# ---------------------------------------------------------------------------

@pytest.fixture
def proofs(monkeypatch, canned):
    """The library plan on the canned results, with proofs whose verdicts a test sets."""
    from wavestrike.proof import generated as generated_proof
    from wavestrike.proof import qcrit as gridproof

    verdicts = {"qcrit": {}, "generated": {}}

    def prove_qcrit(plan, results, functions, netlists, build_root, jobs=None, stream=None):
        return results, [gridproof.CellProof(cell, (), verdict=verdicts["qcrit"].get(cell, "proved"))
                         for cell in plan.cells]

    def prove_generated(plan, results, functions, netlists, build_root, jobs=None, stream=None,
                        qcrit_results=None):
        return results, qcrit_results or [], [
            generated_proof.CellProof(cell, (), (), conditions.NU,
                                      verdict=verdicts["generated"].get(cell, "proved"))
            for cell in plan.cells]

    monkeypatch.setattr(conditions, "LIBRARY", PLAN)
    monkeypatch.setattr(gridproof, "prove", prove_qcrit)
    monkeypatch.setattr(gridproof, "write_reports", lambda proofs, folder, revision: [])
    monkeypatch.setattr(generated_proof, "prove", prove_generated)
    monkeypatch.setattr(generated_proof, "write_reports", lambda proofs, folder, revision: [])
    return verdicts


def library_texts(build):
    return {cell: (build / "lib" / ("%s.set" % cell)).read_text() for cell in CELLS}


@pytest.mark.parametrize("rebuilt", ["qcrit", "generated"])
def test_missed_proof_of_the_rebuilt_metric_keeps_the_other(tmp_path, canned, proofs, capsys, rebuilt):
    build = ["characterise", "--build", str(tmp_path)]
    assert cli.main(build) == 0
    before = library_texts(tmp_path)

    canned[rebuilt] = 1.5
    proofs[rebuilt]["sg13g2_inv_1"] = "missed"
    assert cli.main(build + ["--metrics", rebuilt]) == 0
    out = capsys.readouterr().out
    assert "left out the %s of sg13g2_inv_1" % {"qcrit": "critical charge",
                                                 "generated": "LET_TH and width"}[rebuilt] in out
    after = library_texts(tmp_path)

    # the missed cell holds the kept metric alone, unchanged byte for byte
    kept = OTHER[rebuilt]
    assert blocks(after["sg13g2_inv_1"], kept) == blocks(before["sg13g2_inv_1"], kept)
    assert blocks(after["sg13g2_inv_1"], rebuilt) == []
    assert tables.parse_library(after["sg13g2_inv_1"]).metrics == (
        ["qcrit"] if kept == "qcrit" else ["let_th", "width"])

    # the proved cell holds both, the rebuilt metric rebuilt
    assert blocks(after["sg13g2_nand2_1"], kept) == blocks(before["sg13g2_nand2_1"], kept)
    assert blocks(after["sg13g2_nand2_1"], rebuilt) != blocks(before["sg13g2_nand2_1"], rebuilt)


def test_cell_whose_only_metric_misses_loses_its_earlier_file(tmp_path, canned, proofs, capsys):
    build = ["characterise", "--build", str(tmp_path), "--metrics", "qcrit"]
    assert cli.main(build) == 0
    assert (tmp_path / "lib" / "sg13g2_inv_1.set").exists()

    proofs["qcrit"]["sg13g2_inv_1"] = "missed"
    assert cli.main(build) == 0
    assert "left out sg13g2_inv_1: this run keeps no metric of it" in capsys.readouterr().out
    assert not (tmp_path / "lib" / "sg13g2_inv_1.set").exists()
    assert (tmp_path / "lib" / "sg13g2_nand2_1.set").exists()
