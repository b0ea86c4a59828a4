# ---------------------------------------------------------------------------
# report.py  playback error histograms and summaries
# ---------------------------------------------------------------------------

import csv
from pathlib import Path

import numpy

BINS = (0.0, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0, 10.0, numpy.inf)
COLUMNS = ("corner", "cell", "vector", "strike", "library_fc", "direct_fc", "ratio")


class ReportError(RuntimeError):
    pass


def read_playback(folder):
    """Every playback point that signoff's runs of the bench wrote under folder."""
    paths = sorted(Path(folder).glob("spec/qcrit_playback/*/qcrit_playback.csv"))
    if not paths:
        raise ReportError("no qcrit_playback.csv under %s; run signoff first" % folder)
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or ())]
            if missing:
                raise ReportError("%s lacks the column %s" % (path, ", ".join(missing)))
            for row in reader:
                if None in row or any(value is None for value in row.values()):
                    raise ReportError("%s has a short or long row: %r" % (path, row))
                rows.append(row)
    for row in rows:
        try:
            row["ratio"] = float(row["ratio"])
        except (KeyError, ValueError):
            raise ReportError("playback row without a readable ratio: %r" % row) from None
    return rows


def histogram(rows):
    ratios = numpy.array([row["ratio"] for row in rows])
    counts, _ = numpy.histogram(ratios, bins=BINS)
    return counts


def summary(rows):
    """Per cell: points, marks compared, worst ratio and where it was."""
    cells = {}
    for row in rows:
        entry = cells.setdefault(row["cell"], {"points": 0, "marks": 0, "drawn": 0, "worst": None})
        entry["points"] += 1
        if not _is_number(row["direct_fc"]):
            entry["marks"] += 1
        if not same_mark(row):
            entry["drawn"] += 1
        if entry["worst"] is None or row["ratio"] > entry["worst"]["ratio"]:
            entry["worst"] = row
    return cells


def same_mark(row):
    """Both sides hold the same mark, so the row carries no error to draw."""
    return not _is_number(row["direct_fc"]) and row["library_fc"] == row["direct_fc"]


def drawn_rows(rows, cell):
    """Rows of a cell that the histogram draws: all but those holding the same mark twice."""
    return [row for row in rows if row["cell"] == cell and not same_mark(row)]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def write_histograms(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in sorted({row["cell"] for row in rows}):
        cell_rows = [row for row in rows if row["cell"] == cell]
        drawn = drawn_rows(rows, cell)
        figure, axis = pyplot.subplots(figsize=(6, 3.5))
        ratios = [row["ratio"] for row in drawn]
        axis.hist(ratios, bins=20, range=(0, max([1.2] + ratios)), color="tab:blue")
        axis.axvline(1.0, color="tab:red", linestyle="--", label="bound")
        axis.set_xlabel("|Q_lib - Q_direct| / max(2 %, 0.1 fC)")
        axis.set_ylabel("points")
        axis.set_title("%s critical charge, %d points, %d equal marks not drawn"
                       % (cell, len(drawn), len(cell_rows) - len(drawn)), fontsize=10)
        axis.legend()
        figure.tight_layout()
        path = folder / ("qcrit_error_%s.png" % cell)
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def format_report(rows):
    lines = ["%-16s %7s %6s %6s %8s  %s" % ("cell", "points", "marks", "drawn", "worst", "worst at")]
    for cell, entry in sorted(summary(rows).items()):
        worst = entry["worst"]
        lines.append("%-16s %7d %6d %6d %8.4f  %s %s %s" % (
            cell, entry["points"], entry["marks"], entry["drawn"], worst["ratio"], worst["corner"],
            worst["vector"], worst["strike"]))
    counts = histogram(rows)
    lines.append("")
    lines.append("error ratio histogram, all cells")
    for low, high, count in zip(BINS[:-1], BINS[1:], counts):
        lines.append("  %5.2f to %5.2f  %4d" % (low, high, count))
    return "\n".join(lines)
