# ---------------------------------------------------------------------------
# findings.py  cell ranking and the talk's trends from the library
# ---------------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

from . import tables
from .proof import source_revision
from .measure import qcrit

OPPOSING = "opposing"
CHIP_SUPPLIES = (0.80, 0.90, 1.00)       # V, the chip's supply range
RANK_CL = 2.0                            # fF


class FindingsError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    vector: str
    s_t: int
    s_l: int
    cl: float
    vdd: float
    temp: float
    value: object                        # fC, or below_range / no_upset

    @property
    def rank(self):
        mark = self.value if isinstance(self.value, str) else None
        try:
            return qcrit.rank(mark, None if mark else self.value)
        except qcrit.MeasureError as error:
            raise FindingsError("%s %s: %s" % (self.cell, self.vector, error)) from None


def entries(library):
    """Every opposing-strike grid value of a library."""
    out = []
    cl_axis, vdd_axis, temp_axis = library.axes
    for table in library.tables:
        if table.strike != OPPOSING:
            continue
        for (i, j, k), value in table.values.items():
            out.append(Entry(library.cell, table.vector, table.s_t, table.s_l,
                             cl_axis[i], vdd_axis[j], temp_axis[k], value))
    return out


def least(candidates):
    candidates = list(candidates)
    if not candidates:
        return None
    return min(candidates, key=lambda entry: entry.rank)


def rank_cells(all_entries, vdd, cl=RANK_CL, s_t=1, s_l=1):
    """Least Q_CRIT of each cell at one supply and load, least first."""
    chosen = {}
    for entry in all_entries:
        if (entry.vdd, entry.cl, entry.s_t, entry.s_l) != (vdd, cl, s_t, s_l):
            continue
        best = chosen.get(entry.cell)
        if best is None or entry.rank < best.rank:
            chosen[entry.cell] = entry
    return sorted(chosen.values(), key=lambda entry: (entry.rank, entry.cell))


# ---------------------------------------------------------------------------
# Trends
# ---------------------------------------------------------------------------


def _value(index, cell, vector, s_t, s_l, cl, vdd, temp):
    entry = index.get((cell, vector, s_t, s_l, cl, vdd, temp))
    if entry is None or isinstance(entry.value, str):
        return None
    return entry.value


def trend_rows(all_entries, cl=RANK_CL, temp=25.0):
    """Per cell and vector: size, supply and temperature trends of Q_CRIT."""
    index = {(e.cell, e.vector, e.s_t, e.s_l, e.cl, e.vdd, e.temp): e for e in all_entries}
    keys = sorted({(e.cell, e.vector) for e in all_entries})
    supplies = sorted({e.vdd for e in all_entries})
    rows = []
    for cell, vector in keys:
        for vdd in supplies:
            unit = _value(index, cell, vector, 1, 1, cl, vdd, temp)
            target = _value(index, cell, vector, 4, 1, cl, vdd, temp)
            load = _value(index, cell, vector, 1, 4, cl, vdd, temp)
            cold = _value(index, cell, vector, 1, 1, cl, vdd, -40.0)
            hot = _value(index, cell, vector, 1, 1, cl, vdd, 125.0)
            if unit is None:
                continue
            rows.append({
                "cell": cell, "vector": vector, "vdd": "%g" % vdd,
                "qcrit_fc": "%.3f" % unit,
                "target_4_ratio": "-" if target is None else "%.3f" % (target / unit),
                "load_4_ratio": "-" if load is None else "%.3f" % (load / unit),
                "hot_over_cold": "-" if cold is None or hot is None else "%.3f" % (hot / cold),
            })
    return rows


def statement_rows(all_entries):
    """How often each of the talk's statements on Q_CRIT holds over the grid.

    Only grid points where every value compared is a number are counted.
    """
    index = {(e.cell, e.vector, e.s_t, e.s_l, e.cl, e.vdd, e.temp): e.value for e in all_entries
             if not isinstance(e.value, str)}
    conditions_seen = sorted({(e.cell, e.vector, e.cl, e.vdd, e.temp) for e in all_entries})
    supplies = sorted({e.vdd for e in all_entries})
    temps = sorted({e.temp for e in all_entries})
    counts = {}

    def count(statement, vdd, holds):
        cases, held = counts.get((statement, vdd), (0, 0))
        counts[(statement, vdd)] = (cases + 1, held + int(holds))

    # sizes, at every condition
    for cell, vector, cl, vdd, temp in conditions_seen:
        value = {pair: index.get((cell, vector) + pair + (cl, vdd, temp))
                 for pair in ((1, 1), (2, 1), (4, 1), (1, 2), (1, 4))}
        if None in value.values():
            continue
        count("rises_with_target_size", vdd, value[(1, 1)] < value[(2, 1)] < value[(4, 1)])
        count("rises_with_load_size", vdd, value[(1, 1)] < value[(1, 2)] < value[(1, 4)])
        count("target_stronger_than_load", vdd, value[(4, 1)] > value[(1, 4)])

    # supply, every step of the grid at each size, load and temperature
    rows_of_supply = sorted({(e.cell, e.vector, e.s_t, e.s_l, e.cl, e.temp) for e in all_entries})
    for cell, vector, s_t, s_l, cl, temp in rows_of_supply:
        values = [index.get((cell, vector, s_t, s_l, cl, vdd, temp)) for vdd in supplies]
        for low, high, vdd in zip(values[:-1], values[1:], supplies[1:]):
            if low is not None and high is not None:
                count("rises_with_supply", vdd, high > low)

    # temperature, coldest against hottest at each supply
    rows_of_temperature = sorted({(e.cell, e.vector, e.s_t, e.s_l, e.cl, e.vdd) for e in all_entries})
    for cell, vector, s_t, s_l, cl, vdd in rows_of_temperature:
        cold = index.get((cell, vector, s_t, s_l, cl, vdd, temps[0]))
        hot = index.get((cell, vector, s_t, s_l, cl, vdd, temps[-1]))
        if cold is not None and hot is not None:
            count("higher_when_cold", vdd, cold > hot)

    rows = []
    for (statement, vdd), (cases, held) in sorted(counts.items()):
        rows.append({"statement": statement, "vdd": "%g" % vdd, "cases": cases, "holds": held,
                     "share": "%.3f" % (held / cases)})
    return rows


# ---------------------------------------------------------------------------
# Generated width
# ---------------------------------------------------------------------------

STATEMENT_LETS = (10.0, 40.0, 70.0)      # MeV cm2/mg


def width_points(library, lets=STATEMENT_LETS):
    """Width at each grid point and LET: (vector, s_t, s_l, cl, vdd, temp, let) -> ps or no_set."""
    points = {}
    for table in library.thresholds:
        for cl, vdd, temp in ((a, b, c) for a in library.axes[0] for b in library.axes[1]
                              for c in library.axes[2]):
            for let in lets:
                try:
                    value = library.lookup_width(table.vector, cl, vdd, temp, let, table.s_t, table.s_l)
                except tables.TableError as error:
                    raise FindingsError("%s %s: %s" % (library.cell, table.vector, error)) from None
                points[(library.cell, table.vector, table.s_t, table.s_l, cl, vdd, temp, let)] = value
    return points


def rises_with_let(library):
    """(rows, rows whose widths rise at every nu node up to LET 80)."""
    rows = held = 0
    for table in library.widths:
        for index, widths in table.rows.items():
            threshold = library.row_threshold(table, index)
            values = [w for nu, w in zip(library.nu, widths) if nu * threshold <= 80.0 * (1 + 1e-9)]
            if any(isinstance(w, str) for w in values):
                continue
            rows += 1
            held += all(high > low for low, high in zip(values[:-1], values[1:]))
    return rows, held


def width_statement_rows(libraries, lets=STATEMENT_LETS):
    """How often each of the talk's statements on generated width holds over the grid.

    Widths are compared at equal absolute LET at grid points, by the supply of
    the point; a comparison with no SET on either side is not counted.  The
    median ratio is the changed width over the width it is compared with.
    """
    counts = {}

    def count(statement, let, vdd, ratio, holds):
        entry = counts.setdefault((statement, let, vdd), [0, 0, []])
        entry[0] += 1
        entry[1] += int(holds)
        entry[2].append(ratio)

    names = ("cell", "vector", "s_t", "s_l", "cl", "vdd", "temp", "let")
    for library in libraries:
        rows, held = rises_with_let(library)
        entry = counts.setdefault(("rises_with_let", None, None), [0, 0, []])
        entry[0] += rows
        entry[1] += held
        points = width_points(library, lets)
        axes = dict(zip(("cl", "vdd", "temp"), library.axes))
        pairs = sorted({(t.s_t, t.s_l) for t in library.thresholds})
        for key, width in points.items():
            if isinstance(width, str):
                continue
            where = dict(zip(names, key))

            def other(**change):
                moved = dict(where, **change)
                value = points.get(tuple(moved[name] for name in names))
                return None if value is None or isinstance(value, str) else value

            # each step of an axis, the next grid value against this one
            for name, statement, rises in (("cl", "rises_with_load", True),
                                           ("vdd", "falls_with_supply", False),
                                           ("temp", "falls_when_colder", True)):
                axis = axes[name]
                position = axis.index(where[name])
                if position + 1 < len(axis):
                    after = other(**{name: axis[position + 1]})
                    if after is not None:
                        count(statement, where["let"], where["vdd"], after / width,
                              after > width if rises else after < width)
            if (where["s_t"], where["s_l"]) == (1, 1):
                for pair in pairs:
                    if pair[0] > 1:
                        larger = other(s_t=pair[0], s_l=pair[1])
                        if larger is not None:
                            count("falls_with_target_size_%dx%d" % pair, where["let"], where["vdd"],
                                  larger / width, larger < width)

    rows = []
    for (statement, let, vdd), (cases, held, ratios) in sorted(
            counts.items(), key=lambda item: (item[0][0], item[0][1] or 0, item[0][2] or 0)):
        if not cases:
            continue
        ratios = sorted(ratios)
        rows.append({"statement": statement, "let": "-" if let is None else "%g" % let,
                     "vdd": "-" if vdd is None else "%g" % vdd, "cases": cases, "holds": held,
                     "share": "%.3f" % (held / cases),
                     "median_ratio": "%.3f" % ratios[len(ratios) // 2] if ratios else "-"})
    return rows


def format_value(entry):
    if entry.value == "below_range":
        return "< 0.1"
    if entry.value == "no_upset":
        return "> 2000"
    return "%.3f" % entry.value


def ranking_rows(all_entries, supplies=CHIP_SUPPLIES):
    rows = []
    for vdd in supplies:
        for place, entry in enumerate(rank_cells(all_entries, vdd), 1):
            rows.append({"vdd": "%g" % vdd, "place": place, "cell": entry.cell,
                         "least_qcrit_fc": format_value(entry), "vector": entry.vector,
                         "temp": "%g" % entry.temp})
    return rows


def write_csv(path, rows, title):
    if not rows:
        raise FindingsError("no rows for %s" % path)
    with open(path, "w", newline="") as handle:
        handle.write("# %s, written by wavestrike findings (wavestrike/findings.py) at %s\n"
                     % (title, source_revision()))
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def main(arguments):
    folder = Path(arguments.library)
    all_entries = []
    libraries = [tables.read_library(folder / ("%s.set" % cell)) for cell in arguments.cells]
    for library in libraries:
        all_entries += entries(library)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    ranking = ranking_rows(all_entries)
    if len(ranking) != len(CHIP_SUPPLIES) * len(arguments.cells):
        raise FindingsError("the ranking lacks a cell at S_T = S_L = 1, C_L = %g fF" % RANK_CL)
    generated = [library for library in libraries if library.thresholds]
    if generated:
        path = write_csv(out / "width_statements.csv", width_statement_rows(generated),
                         "the talk's statements on generated width, counted over the grid")
        print("wrote %s" % path)
    for path in (write_csv(out / "qcrit_ranking.csv", ranking,
                           "cells ranked by least critical charge"),
                 write_csv(out / "qcrit_trends.csv", trend_rows(all_entries),
                           "critical-charge trends with size, supply and temperature"),
                 write_csv(out / "qcrit_statements.csv", statement_rows(all_entries),
                           "the talk's statements on critical charge, counted over the grid")):
        print("wrote %s" % path)
    for row in ranking:
        print("%-5s %d %-16s %8s fC  %s  %s C" % (row["vdd"], row["place"], row["cell"],
                                                row["least_qcrit_fc"], row["vector"], row["temp"]))
    return 0
