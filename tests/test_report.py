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
