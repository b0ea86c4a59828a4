# ---------------------------------------------------------------------------
# report.py  playback error histograms, summaries and strike currents
# ---------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import numpy

from . import conditions
from .measure import generated, qcrit

BINS = (0.0, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0, 10.0, numpy.inf)
COLUMNS = ("corner", "cell", "vector", "strike", "library_fc", "direct_fc", "ratio")
GENERATED_COLUMNS = ("corner", "cell", "vector", "s_t", "s_l", "cl_ff", "vdd", "temp", "kind", "nu",
                     "let", "library", "direct", "ratio")
KINDS = ("let_th", "width")
KIND_NAMES = {"let_th": "LET_TH", "width": "generated width"}
PROPAGATED_COLUMNS = ("corner", "cell", "pin", "side", "polarity", "output", "c_out_ff", "edge_ps", "vdd",
                      "temp", "kind", "mu", "t_in_ps", "library", "direct", "ratio", "scored")
PROPAGATED_KINDS = ("t_th", "t_out", "edge")
PROPAGATED_NAMES = {"t_th": "T_TH", "t_out": "T_OUT", "edge": "output edge"}
PROPAGATED_FOLDER = "spec/propagated_playback"

# Single strikes of the delivered-current figure
DELIVERED_CELL = "sg13g2_inv_1"
DELIVERED_VECTOR = {"A": 0}
DELIVERED_LETS = (1.0, 10.0, 80.0)
DELIVERED_SUPPLIES = ((0.80, 16e-9), (1.20, 5e-9))    # V, stop time in s
DELIVERED_LOAD = 2.0                                  # fF
DELIVERED_TEMP = 25.0                                 # C


class ReportError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------


def _read_table(paths, columns):
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in columns if name not in (reader.fieldnames or ())]
            if missing:
                raise ReportError("%s lacks the column %s" % (path, ", ".join(missing)))
            for row in reader:
                if None in row or any(value is None for value in row.values()):
                    raise ReportError("%s has a short or long row: %r" % (path, row))
                rows.append(row)
    return rows


def _read_ratio(row):
    try:
        row["ratio"] = float(row["ratio"])
    except (KeyError, ValueError):
        raise ReportError("playback row without a readable ratio: %r" % row) from None
    if not math.isfinite(row["ratio"]) or row["ratio"] < 0:
        raise ReportError("playback row with a ratio of %r: %r" % (row["ratio"], row))


def _read_rows(paths, columns):
    rows = _read_table(paths, columns)
    for row in rows:
        _read_ratio(row)
    return rows


def read_playback(folder):
    """Every critical-charge playback point that signoff's runs of the bench wrote under folder."""
    paths = sorted(Path(folder).glob("spec/qcrit_playback/*/qcrit_playback.csv"))
    if not paths:
        raise ReportError("no qcrit_playback.csv under %s; run signoff first" % folder)
    return _read_rows(paths, COLUMNS)


def read_generated_playback(folder):
    """Every LET_TH and width playback point that signoff's runs wrote under folder."""
    paths = sorted(Path(folder).glob("spec/generated_playback/*/generated_playback.csv"))
    if not paths:
        raise ReportError("no generated_playback.csv under %s; run signoff first" % folder)
    rows = _read_rows(paths, GENERATED_COLUMNS)
    for row in rows:
        if row["kind"] not in KINDS:
            raise ReportError("playback row of unknown kind %r: %r" % (row["kind"], row))
    return rows


def propagated_paths(folder):
    return sorted(Path(folder).glob(PROPAGATED_FOLDER + "/*/propagated_playback.csv"))


def read_propagated_playback(folder):
    """Every propagated-width playback point under folder; none where signoff did not play it back.

    A band point carries no ratio, so only scored points must hold one.
    """
    rows = _read_table(propagated_paths(folder), PROPAGATED_COLUMNS)
    for row in rows:
        if row["kind"] not in PROPAGATED_KINDS:
            raise ReportError("playback row of unknown kind %r: %r" % (row["kind"], row))
        if row["scored"] == "yes":
            _read_ratio(row)
        elif row["scored"] == "band":
            if row["ratio"] or row["library"] != "band" or row["kind"] == "t_th":
                raise ReportError("band point with a ratio, a library value or of T_TH: %r" % row)
            row["ratio"] = None
        else:
            raise ReportError("playback row scored %r, neither yes nor band: %r" % (row["scored"], row))
    return rows


# ---------------------------------------------------------------------------
# Summaries
# ---------------------------------------------------------------------------


def histogram(rows):
    ratios = numpy.array([row["ratio"] for row in rows])
    counts, _ = numpy.histogram(ratios, bins=BINS)
    return counts


def _tally(rows, library, direct):
    entry = {"points": 0, "marks": 0, "drawn": 0, "worst": None}
    for row in rows:
        entry["points"] += 1
        if not _is_number(row[direct]):
            entry["marks"] += 1
        if not _same_mark(row[library], row[direct]):
            entry["drawn"] += 1
        if entry["worst"] is None or row["ratio"] > entry["worst"]["ratio"]:
            entry["worst"] = row
    return entry


def summary(rows):
    """Per cell: points, marks compared, worst ratio and where it was."""
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append(row)
    return {cell: _tally(cell_rows, "library_fc", "direct_fc") for cell, cell_rows in cells.items()}


def generated_summary(rows):
    """Per cell and kind: points, marks compared, worst ratio and where it was."""
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["kind"]), []).append(row)
    return {key: _tally(group, "library", "direct") for key, group in groups.items()}


def _same_mark(library, direct):
    return not _is_number(direct) and library == direct


def same_mark(row):
    """Both sides hold the same mark, so the row carries no error to draw."""
    return _same_mark(row["library_fc"], row["direct_fc"])


def drawn_rows(rows, cell):
    """Rows of a cell that the histogram draws: all but those holding the same mark twice."""
    return [row for row in rows if row["cell"] == cell and not same_mark(row)]


def drawn_generated_rows(rows, cell, kind):
    """Rows of a cell and kind that the histogram draws, as drawn_rows does."""
    return [row for row in rows if row["cell"] == cell and row["kind"] == kind
            and not _same_mark(row["library"], row["direct"])]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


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


def _place(row):
    where = "%s %s %sx%s" % (row["corner"], row["vector"], row["s_t"], row["s_l"])
    if row["kind"] != "let_th":
        where += " nu=%s let=%s" % (row["nu"] or "-", row["let"] or "-")
    return where + " library=%s direct=%s" % (row["library"], row["direct"])


def format_generated_report(rows):
    lines = ["%-16s %-16s %7s %6s %6s %8s  %s"
             % ("cell", "kind", "points", "marks", "drawn", "worst", "worst at")]
    entries = generated_summary(rows)

    # a kind without points is listed, so that the gap shows
    for cell in sorted({row["cell"] for row in rows}):
        for kind in KINDS:
            entry = entries.get((cell, kind))
            if entry is None:
                lines.append("%-16s %-16s %7d  no points" % (cell, kind, 0))
                continue
            lines.append("%-16s %-16s %7d %6d %6d %8.4f  %s" % (
                cell, kind, entry["points"], entry["marks"], entry["drawn"], entry["worst"]["ratio"],
                _place(entry["worst"])))

    for kind in KINDS:
        counts = histogram([row for row in rows if row["kind"] == kind])
        lines.append("")
        lines.append("%s error ratio histogram, all cells" % kind)
        for low, high, count in zip(BINS[:-1], BINS[1:], counts):
            lines.append("  %5.2f to %5.2f  %4d" % (low, high, count))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Propagated width
# ---------------------------------------------------------------------------


def propagated_drawn(row):
    """A scored point with numbers on both sides; marks and band points are counted apart."""
    return row["scored"] == "yes" and _is_number(row["library"]) and _is_number(row["direct"])


def propagated_summary(rows):
    """Per cell and kind: scored points, band points, marks, misses and the worst ratio."""
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["kind"]), []).append(row)
    entries = {}
    for key, group in groups.items():
        entry = {"points": 0, "band": 0, "equal_marks": 0, "mark_disagreements": 0, "misses": 0,
                 "drawn": 0, "worst": None}
        for row in group:
            if row["scored"] == "band":
                entry["band"] += 1
                continue
            entry["points"] += 1
            if propagated_drawn(row):
                entry["drawn"] += 1
            elif row["library"] == row["direct"]:
                entry["equal_marks"] += 1
            else:
                entry["mark_disagreements"] += 1
            if row["ratio"] > 1.0:
                entry["misses"] += 1
            if entry["worst"] is None or row["ratio"] > entry["worst"]["ratio"]:
                entry["worst"] = row
        entries[key] = entry
    return entries


def _propagated_place(row):
    where = "%s %s %s %s" % (row["corner"], row["pin"], row["side"], row["polarity"])
    if row["kind"] != "t_th":
        where += " mu=%s t_in=%s" % (row["mu"] or "-", row["t_in_ps"])
    return where + " library=%s direct=%s" % (row["library"], row["direct"])


def format_propagated_report(rows, folder):
    if not rows:
        return "no propagated playback under %s" % (Path(folder) / PROPAGATED_FOLDER)
    lines = ["%-16s %-6s %7s %5s %6s %8s %6s %8s  %s" % (
        "cell", "kind", "points", "band", "marks", "disagree", "misses", "worst", "worst at")]
    entries = propagated_summary(rows)
    for cell in sorted({row["cell"] for row in rows}):
        for kind in PROPAGATED_KINDS:
            entry = entries.get((cell, kind))
            if entry is None:
                lines.append("%-16s %-6s %7d  no points" % (cell, kind, 0))
                continue
            worst = entry["worst"]
            lines.append("%-16s %-6s %7d %5d %6d %8d %6d %8s  %s" % (
                cell, kind, entry["points"], entry["band"], entry["equal_marks"],
                entry["mark_disagreements"], entry["misses"],
                "-" if worst is None else "%.4f" % worst["ratio"],
                "band points only" if worst is None else _propagated_place(worst)))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _draw_histogram(ratios, xlabel, title, path):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6, 3.5))
    axis.hist(ratios, bins=20, range=(0, max([1.2] + ratios)), color="tab:blue")
    axis.axvline(1.0, color="tab:red", linestyle="--", label="bound")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("points")
    axis.set_title(title, fontsize=10)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def write_histograms(rows, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in sorted({row["cell"] for row in rows}):
        cell_rows = [row for row in rows if row["cell"] == cell]
        drawn = drawn_rows(rows, cell)
        title = ("%s critical charge, %d points, %d equal marks not drawn"
                 % (cell, len(drawn), len(cell_rows) - len(drawn)))
        written.append(_draw_histogram([row["ratio"] for row in drawn],
                                       "|Q_lib - Q_direct| / max(2 %, 0.1 fC)", title,
                                       folder / ("qcrit_error_%s.png" % cell)))
    return written


def write_generated_histograms(rows, folder):
    """One histogram a cell and kind, named KIND_error_CELL.png; a kind without rows gets none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in sorted({row["cell"] for row in rows}):
        for kind in KINDS:
            kind_rows = [row for row in rows if row["cell"] == cell and row["kind"] == kind]
            if not kind_rows:
                continue
            drawn = drawn_generated_rows(rows, cell, kind)
            title = ("%s %s, %d points, %d equal marks not drawn"
                     % (cell, KIND_NAMES[kind], len(drawn), len(kind_rows) - len(drawn)))
            written.append(_draw_histogram([row["ratio"] for row in drawn],
                                           "|library - direct| / bound", title,
                                           folder / ("%s_error_%s.png" % (kind, cell))))
    return written


def write_propagated_histograms(rows, folder):
    """One histogram a cell and kind, named propagated_KIND_error_CELL.png; a kind without rows gets none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in sorted({row["cell"] for row in rows}):
        for kind in PROPAGATED_KINDS:
            kind_rows = [row for row in rows if row["cell"] == cell and row["kind"] == kind]
            if not kind_rows:
                continue
            drawn = [row for row in kind_rows if propagated_drawn(row)]
            band = sum(row["scored"] == "band" for row in kind_rows)
            title = ("%s %s, %d points, %d marks, %d band not drawn"
                     % (cell, PROPAGATED_NAMES[kind], len(drawn), len(kind_rows) - len(drawn) - band, band))
            written.append(_draw_histogram([row["ratio"] for row in drawn],
                                           "|library - direct| / max(5 %, 2 ps)", title,
                                           folder / ("propagated_%s_error_%s.png" % (kind, cell))))
    return written


# ---------------------------------------------------------------------------
# Delivered current
# ---------------------------------------------------------------------------


def delivered_traces(build_root):
    """Single strikes of the figure: {vdd: [(let, columns), ...]}, each node back at its rail."""
    build_root = Path(build_root)
    functions, netlists = qcrit.prepare([DELIVERED_CELL], build_root)
    traces = {}
    for vdd, stop in DELIVERED_SUPPLIES:
        deck = generated.trace_deck(DELIVERED_CELL, functions[DELIVERED_CELL], netlists,
                                    DELIVERED_VECTOR, 1, 1, DELIVERED_LOAD, vdd, DELIVERED_TEMP,
                                    DELIVERED_LETS, stop)
        strikes = generated.run_traces(deck, build_root / "runs" / ("delivered-%gV" % vdd))
        if [let for let, _, _ in strikes] != list(DELIVERED_LETS):
            raise ReportError("delivered-current run at %g V gave LETs %s"
                              % (vdd, [let for let, _, _ in strikes]))

        # a strike cut off before recovery would hide the end of the plateau
        for let, state, columns in strikes:
            if state != 1:
                raise ReportError("%s at A=0 reads output %d at %g V" % (DELIVERED_CELL, state, vdd))
            if columns["v_y"][-1] < vdd * (1 - conditions.RECOVERY_SHARE):
                raise ReportError("LET %g at %g V: y is at %.3g V after %g ns, not back at its rail"
                                  % (let, vdd, columns["v_y"][-1], stop / 1e-9))
        traces[vdd] = [(let, columns) for let, _, columns in strikes]
    return traces


def write_delivered_current(build_root, out):
    """Delivered current of single strikes at 0.80 V and 1.20 V, drawn into out/delivered_current.png."""
    traces = delivered_traces(build_root)
    pyplot = _pyplot()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # log axes, so that the LET 1 pulse and the plateau of LET 80 both show
    peak = max(columns["delivered"].max() for strikes in traces.values() for _, columns in strikes)
    figure, axes = pyplot.subplots(1, len(traces), figsize=(10, 4), sharey=True)
    for axis, (vdd, strikes) in zip(axes, sorted(traces.items())):
        for let, columns in strikes:
            shown = (columns["time"] > 0) & (columns["delivered"] > 0)
            axis.plot(columns["time"][shown] / 1e-9, columns["delivered"][shown] / 1e-6,
                      label="LET %g" % let)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlim(1e-3, max(columns["time"][-1] for _, columns in strikes) / 1e-9)
        axis.set_ylim(1.0, 2 * peak / 1e-6)
        axis.set_xlabel("time (ns)")
        axis.set_title("%s A=0, %.2f V, %g fF, %g C" % (DELIVERED_CELL, vdd, DELIVERED_LOAD,
                                                       DELIVERED_TEMP), fontsize=10)
        axis.grid(True, which="major", alpha=0.3)
        axis.legend()
    axes[0].set_ylabel("delivered current (uA)")
    figure.tight_layout()
    path = out / "delivered_current.png"
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
