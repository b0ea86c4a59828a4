# ---------------------------------------------------------------------------
# test_report.py  playback summaries and histograms
# ---------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import pytest

from wavestrike import cli, kit, report

CASES = kit.PROJECT_ROOT / "tests" / "cases"
FIELDS = ["corner", "cell", "vector", "strike", "library_fc", "direct_fc", "ratio"]


def write_rows(folder, corner, rows):
    path = folder / "spec" / "qcrit_playback" / corner / "qcrit_playback.csv"
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def row(corner, ratio, direct="10.0", cell="sg13g2_inv_1"):
    return {"corner": corner, "cell": cell, "vector": "A=0", "strike": "opposing",
            "library_fc": "10.0", "direct_fc": direct, "ratio": ratio}


@pytest.mark.parametrize("first, second", [("0.25", "0.75"), ("0.75", "0.25")])
def test_worst_is_found_in_either_order(tmp_path, first, second):
    write_rows(tmp_path, "a", [row("a", first)])
    write_rows(tmp_path, "b", [row("b", second)])
    entry = report.summary(report.read_playback(tmp_path))["sg13g2_inv_1"]
    assert entry["worst"]["ratio"] == 0.75
    assert entry["worst"]["corner"] == ("b" if second == "0.75" else "a")


def test_histogram_counts_by_hand(tmp_path):
    write_rows(tmp_path, "a", [row("a", "0.05"), row("a", "0.15"), row("a", "1.01"),
                               row("a", "10", direct="no_upset"), row("a", "57.3")])
    rows = report.read_playback(tmp_path)
    counts = list(report.histogram(rows))
    assert counts == [1, 1, 0, 0, 0, 0, 1, 0, 2]
    assert sum(counts) == len(rows)
    assert report.summary(rows)["sg13g2_inv_1"]["marks"] == 1


def test_histogram_pictures_are_written(tmp_path):
    write_rows(tmp_path, "a", [row("a", "0.05"), row("a", "3.0")])
    paths = report.write_histograms(report.read_playback(tmp_path), tmp_path / "out")
    assert [path.name for path in paths] == ["qcrit_error_sg13g2_inv_1.png"]
    assert paths[0].stat().st_size > 1000


def test_missing_playback_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no qcrit_playback.csv"):
        report.read_playback(tmp_path)


def test_garbled_ratio_fails(tmp_path):
    write_rows(tmp_path, "a", [row("a", "n/a")])
    with pytest.raises(report.ReportError, match="ratio"):
        report.read_playback(tmp_path)


def test_mark_disagreements_are_drawn_and_equal_marks_are_not(tmp_path):
    rows = [row("a", "0", direct="no_upset") | {"library_fc": "no_upset"},
            row("a", "0", direct="below_range") | {"library_fc": "below_range"},
            row("a", "10", direct="no_upset"),
            row("a", "10", direct="12.5") | {"library_fc": "no_upset"},
            row("a", "10", direct="no_upset") | {"library_fc": "below_range"},
            row("a", "10", direct="no_upset") | {"library_fc": "missing"},
            row("a", "0.2")]
    write_rows(tmp_path, "a", rows)
    rows = report.read_playback(tmp_path)
    drawn = report.drawn_rows(rows, "sg13g2_inv_1")
    assert [entry["ratio"] for entry in drawn] == [10.0, 10.0, 10.0, 10.0, 0.2]
    entry = report.summary(rows)["sg13g2_inv_1"]
    assert (entry["points"], entry["marks"], entry["drawn"]) == (7, 5, 5)


@pytest.mark.parametrize("column", ["cell", "ratio", "direct_fc", "library_fc"])
def test_csv_without_a_column_fails(tmp_path, column):
    path = tmp_path / "spec" / "qcrit_playback" / "a" / "qcrit_playback.csv"
    path.parent.mkdir(parents=True)
    fields = [name for name in FIELDS if name != column]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerow(row("a", "0.5"))
    with pytest.raises(report.ReportError, match="lacks the column %s" % column):
        report.read_playback(tmp_path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "spec" / "qcrit_playback" / "a" / "qcrit_playback.csv"
    path.parent.mkdir(parents=True)
    path.write_text(",".join(FIELDS) + "\na,sg13g2_inv_1,A=0,opposing,10.0\n")
    with pytest.raises(report.ReportError, match="short or long row"):
        report.read_playback(tmp_path)


# ---------------------------------------------------------------------------
# LET_TH and generated width
# ---------------------------------------------------------------------------

GENERATED_CASE = CASES / "generated_playback.csv"
CORNER = "centre_1p15_75"


def generated_path(folder, corner=CORNER):
    path = folder / "spec" / "generated_playback" / corner / "generated_playback.csv"
    path.parent.mkdir(parents=True)
    return path


def case_rows():
    with open(GENERATED_CASE, newline="") as handle:
        return list(csv.DictReader(handle))


def write_generated(folder, rows, corner=CORNER, fields=report.GENERATED_COLUMNS):
    with open(generated_path(folder, corner), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def test_generated_case_is_read(tmp_path):
    shutil.copy(GENERATED_CASE, generated_path(tmp_path))
    rows = report.read_generated_playback(tmp_path)
    assert len(rows) == 12
    assert {row["kind"] for row in rows} == set(report.KINDS)
    assert [row["ratio"] for row in rows[:2]] == [0.2060, 0.7118]


def test_generated_summary_by_cell_and_kind(tmp_path):
    shutil.copy(GENERATED_CASE, generated_path(tmp_path))
    entries = report.generated_summary(report.read_generated_playback(tmp_path))
    assert len(entries) == 4
    worst = {key: (entry["worst"]["vector"], entry["worst"]["ratio"]) for key, entry in entries.items()}
    assert worst[("sg13g2_inv_1", "let_th")] == ("A=1", 1.4002)
    assert worst[("sg13g2_inv_1", "width")] == ("A=1", 10.0)
    assert worst[("sg13g2_nand2_1", "let_th")] == ("A=1 B=1", 0.1429)
    assert worst[("sg13g2_nand2_1", "width")] == ("A=1 B=1", 1.5471)

    nand_threshold = entries[("sg13g2_nand2_1", "let_th")]
    assert (nand_threshold["points"], nand_threshold["marks"], nand_threshold["drawn"]) == (2, 1, 1)
    inv_width = entries[("sg13g2_inv_1", "width")]
    assert (inv_width["points"], inv_width["marks"], inv_width["drawn"]) == (6, 0, 6)


@pytest.mark.parametrize("first, second", [("0.25", "0.75"), ("0.75", "0.25")])
def test_generated_worst_is_found_in_either_order(tmp_path, first, second):
    base = case_rows()[3]
    write_generated(tmp_path, [base | {"corner": "a", "ratio": first}], corner="a")
    write_generated(tmp_path, [base | {"corner": "b", "ratio": second}], corner="b")
    entry = report.generated_summary(report.read_generated_playback(tmp_path))[("sg13g2_inv_1", "width")]
    assert entry["points"] == 2
    assert entry["worst"]["ratio"] == 0.75
    assert entry["worst"]["corner"] == ("b" if second == "0.75" else "a")


def test_generated_report_lists_every_kind(tmp_path):
    rows = case_rows()
    write_generated(tmp_path, [row for row in rows if not (row["cell"] == "sg13g2_nand2_1"
                                                          and row["kind"] == "width")])
    text = report.format_generated_report(report.read_generated_playback(tmp_path))
    lines = text.splitlines()
    assert any(line.split()[:3] == ["sg13g2_nand2_1", "width", "0"] and "no points" in line
               for line in lines)
    worst = next(line for line in lines if line.split()[:2] == ["sg13g2_inv_1", "width"])
    assert "10.0000" in worst and "A=1 1x1 nu=1.5 let=4.607 library=outside_row" in worst
    assert "width error ratio histogram, all cells" in text
    assert "threshold" not in text


def test_generated_histograms_are_written(tmp_path):
    shutil.copy(GENERATED_CASE, generated_path(tmp_path))
    paths = report.write_generated_histograms(report.read_generated_playback(tmp_path), tmp_path / "out")
    assert sorted(path.name for path in paths) == sorted(
        "%s_error_%s.png" % (kind, cell) for kind in report.KINDS
        for cell in ("sg13g2_inv_1", "sg13g2_nand2_1"))
    assert all(path.stat().st_size > 1000 for path in paths)


def test_missing_generated_playback_fails(tmp_path):
    write_rows(tmp_path, "a", [row("a", "0.5")])
    with pytest.raises(report.ReportError, match="no generated_playback.csv"):
        report.read_generated_playback(tmp_path)


@pytest.mark.parametrize("column", ["cell", "kind", "ratio", "library", "direct", "nu"])
def test_generated_csv_without_a_column_fails(tmp_path, column):
    write_generated(tmp_path, case_rows(),
                    fields=[name for name in report.GENERATED_COLUMNS if name != column])
    with pytest.raises(report.ReportError, match="lacks the column %s" % column):
        report.read_generated_playback(tmp_path)


@pytest.mark.parametrize("ratio", ["n/a", "", "nan", "-0.5"])
def test_generated_garbled_ratio_fails(tmp_path, ratio):
    rows = case_rows()
    rows[4]["ratio"] = ratio
    write_generated(tmp_path, rows)
    with pytest.raises(report.ReportError, match="ratio"):
        report.read_generated_playback(tmp_path)


@pytest.mark.parametrize("kind", ["pulse", "threshold_width"])
def test_generated_unknown_kind_fails(tmp_path, kind):
    rows = case_rows()
    rows[1]["kind"] = kind
    write_generated(tmp_path, rows)
    with pytest.raises(report.ReportError, match="unknown kind"):
        report.read_generated_playback(tmp_path)


@pytest.mark.slow
def test_delivered_current_figure(tmp_path):
    path = report.write_delivered_current(tmp_path / "build", tmp_path / "out")
    assert path == tmp_path / "out" / "delivered_current.png"
    assert path.stat().st_size > 10000


# ---------------------------------------------------------------------------
# Propagated width
# ---------------------------------------------------------------------------

PROPAGATED_CASE = CASES / "propagated_playback.csv"


def propagated_path(folder, corner=CORNER):
    path = folder / "spec" / "propagated_playback" / corner / "propagated_playback.csv"
    path.parent.mkdir(parents=True)
    return path


def propagated_rows():
    with open(PROPAGATED_CASE, newline="") as handle:
        return list(csv.DictReader(handle))


def write_propagated(folder, rows, corner=CORNER, fields=report.PROPAGATED_COLUMNS):
    with open(propagated_path(folder, corner), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def test_propagated_summary_by_hand(tmp_path):
    shutil.copy(PROPAGATED_CASE, propagated_path(tmp_path))
    rows = report.read_propagated_playback(tmp_path)
    assert len(rows) == 16
    entries = report.propagated_summary(rows)
    counts = {key: (entry["points"], entry["band"], entry["equal_marks"], entry["mark_disagreements"],
                    entry["misses"], entry["drawn"], entry["worst"]["ratio"])
              for key, entry in entries.items()}
    assert counts == {
        ("sg13g2_inv_1", "t_th"): (2, 0, 0, 0, 0, 2, 0.1540),
        ("sg13g2_inv_1", "t_out"): (3, 1, 0, 0, 0, 3, 0.5244),
        ("sg13g2_inv_1", "edge"): (3, 1, 0, 0, 2, 3, 1.6407),
        ("sg13g2_nand2_1", "t_th"): (2, 0, 1, 0, 1, 1, 1.4418),
        ("sg13g2_nand2_1", "t_out"): (2, 0, 0, 1, 1, 1, 10.0),
        ("sg13g2_nand2_1", "edge"): (2, 0, 0, 1, 1, 1, 10.0)}
    assert entries[("sg13g2_inv_1", "edge")]["worst"]["polarity"] == "negative"
    assert entries[("sg13g2_nand2_1", "t_out")]["worst"]["library"] == "filtered"


def test_propagated_report_lines(tmp_path):
    shutil.copy(PROPAGATED_CASE, propagated_path(tmp_path))
    text = report.format_propagated_report(report.read_propagated_playback(tmp_path), tmp_path)
    lines = {tuple(line.split()[:2]): line.split() for line in text.splitlines()[1:]}
    assert lines[("sg13g2_inv_1", "edge")][2:8] == ["3", "1", "0", "0", "2", "1.6407"]
    assert lines[("sg13g2_nand2_1", "t_out")][2:8] == ["2", "0", "0", "1", "1", "10.0000"]
    assert "mu=1.08 t_in=101.591 library=244.572 direct=266.429" in " ".join(lines[("sg13g2_inv_1", "edge")])
    assert len(lines) == 6


def test_propagated_report_lists_a_kind_without_points(tmp_path):
    write_propagated(tmp_path, [row for row in propagated_rows() if row["kind"] != "edge"
                                or row["cell"] != "sg13g2_nand2_1"])
    text = report.format_propagated_report(report.read_propagated_playback(tmp_path), tmp_path)
    assert any(line.split()[:3] == ["sg13g2_nand2_1", "edge", "0"] and "no points" in line
               for line in text.splitlines())


def test_propagated_band_points_alone_have_no_worst(tmp_path):
    write_propagated(tmp_path, [row for row in propagated_rows() if row["scored"] == "band"])
    rows = report.read_propagated_playback(tmp_path)
    entry = report.propagated_summary(rows)[("sg13g2_inv_1", "t_out")]
    assert (entry["points"], entry["band"], entry["worst"]) == (0, 1, None)
    assert "band points only" in report.format_propagated_report(rows, tmp_path)


@pytest.mark.parametrize("first, second", [("0.25", "0.75"), ("0.75", "0.25")])
def test_propagated_worst_is_found_in_either_order(tmp_path, first, second):
    base = propagated_rows()[3]
    write_propagated(tmp_path, [base | {"corner": "a", "ratio": first}], corner="a")
    write_propagated(tmp_path, [base | {"corner": "b", "ratio": second}], corner="b")
    entry = report.propagated_summary(report.read_propagated_playback(tmp_path))[("sg13g2_inv_1", "t_out")]
    assert entry["points"] == 2
    assert entry["worst"]["ratio"] == 0.75
    assert entry["worst"]["corner"] == ("b" if second == "0.75" else "a")


def test_propagated_histograms_leave_out_marks_and_band(tmp_path):
    shutil.copy(PROPAGATED_CASE, propagated_path(tmp_path))
    rows = report.read_propagated_playback(tmp_path)
    drawn = [row for row in rows if report.propagated_drawn(row)]
    assert len(drawn) == 11
    assert all(row["library"] != "filtered" and row["scored"] == "yes" for row in drawn)
    paths = report.write_propagated_histograms(rows, tmp_path / "out")
    assert sorted(path.name for path in paths) == sorted(
        "propagated_%s_error_%s.png" % (kind, cell) for kind in report.PROPAGATED_KINDS
        for cell in ("sg13g2_inv_1", "sg13g2_nand2_1"))
    assert all(path.stat().st_size > 1000 for path in paths)


def test_absent_propagated_playback_is_reported(tmp_path):
    shutil.copy(GENERATED_CASE, generated_path(tmp_path))
    rows = report.read_propagated_playback(tmp_path)
    assert rows == []
    text = report.format_propagated_report(rows, tmp_path)
    assert text == "no propagated playback under %s" % (tmp_path / "spec" / "propagated_playback")
    assert report.write_propagated_histograms(rows, tmp_path / "out") == []


@pytest.mark.parametrize("column", ["cell", "kind", "ratio", "library", "direct", "scored"])
def test_propagated_csv_without_a_column_fails(tmp_path, column):
    write_propagated(tmp_path, propagated_rows(),
                     fields=[name for name in report.PROPAGATED_COLUMNS if name != column])
    with pytest.raises(report.ReportError, match="lacks the column %s" % column):
        report.read_propagated_playback(tmp_path)


@pytest.mark.parametrize("ratio", ["n/a", "", "nan", "-0.5"])
def test_propagated_garbled_ratio_fails(tmp_path, ratio):
    rows = propagated_rows()
    rows[4]["ratio"] = ratio
    write_propagated(tmp_path, rows)
    with pytest.raises(report.ReportError, match="ratio"):
        report.read_propagated_playback(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"kind": "width"}, "unknown kind"),
    ({"scored": "no"}, "neither yes nor band"),
    ({"scored": "band"}, "band point with a ratio"),
])
def test_propagated_garbled_row_fails(tmp_path, change, message):
    rows = propagated_rows()
    rows[5] |= change
    write_propagated(tmp_path, rows)
    with pytest.raises(report.ReportError, match=message):
        report.read_propagated_playback(tmp_path)


def test_propagated_short_row_fails(tmp_path):
    path = propagated_path(tmp_path)
    path.write_text(PROPAGATED_CASE.read_text().splitlines()[0] + "\ncentre_1p15_75,sg13g2_inv_1,A\n")
    with pytest.raises(report.ReportError, match="short or long row"):
        report.read_propagated_playback(tmp_path)


def signoff_folder(folder):
    write_rows(folder, "a", [row("a", "0.5")])
    shutil.copy(GENERATED_CASE, generated_path(folder))
    return folder


def test_report_command_says_when_propagated_playback_is_absent(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(report, "write_delivered_current",
                        lambda build, out: Path(out) / "delivered_current.png")
    signoff_folder(tmp_path)
    assert cli.main(["report", "--signoff", str(tmp_path), "--out", str(tmp_path / "out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if "propagated" in line] == [
        "no propagated playback under %s" % (tmp_path / "spec" / "propagated_playback")]
    assert lines[-1] == "wrote %s" % (tmp_path / "out" / "delivered_current.png")


def test_report_command_refuses_a_garbled_propagated_playback(tmp_path, capsys):
    signoff_folder(tmp_path)
    write_propagated(tmp_path, propagated_rows(),
                     fields=[name for name in report.PROPAGATED_COLUMNS if name != "ratio"])
    assert cli.main(["report", "--signoff", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "lacks the column ratio" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
