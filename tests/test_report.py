# ---------------------------------------------------------------------------
# test_report.py  playback summaries and histograms
# ---------------------------------------------------------------------------

import csv

import pytest

from wavestrike import report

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
