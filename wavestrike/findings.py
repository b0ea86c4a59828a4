# ---------------------------------------------------------------------------
# findings.py  cell ranking and the talk's trends from the library
# ---------------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

from . import gridproof, tables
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
                     % (title, gridproof.source_revision()))
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def main(arguments):
    folder = Path(arguments.library)
    all_entries = []
    for cell in arguments.cells:
        all_entries += entries(tables.read_library(folder / ("%s.set" % cell)))
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    ranking = ranking_rows(all_entries)
    if len(ranking) != len(CHIP_SUPPLIES) * len(arguments.cells):
        raise FindingsError("the ranking lacks a cell at S_T = S_L = 1, C_L = %g fF" % RANK_CL)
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
