# ---------------------------------------------------------------------------
# findings.py  cell ranking and the talk's trends from the library
# ---------------------------------------------------------------------------

import csv
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import conditions, tables
from .measure import generated, qcrit
from .proof import source_revision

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
    value: object                        # fC, MeV cm2/mg or ps, or a mark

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


# ---------------------------------------------------------------------------
# Hardening worst cases
# ---------------------------------------------------------------------------

HARDENING_LETS = (10.0, 40.0)            # MeV cm2/mg
SUPPLY_RANGE = (CHIP_SUPPLIES[0], CHIP_SUPPLIES[-1])
RANKING_UNITS = {"qcrit": "fC", "let_th": "MeV cm2/mg"}      # widths in ps
DISAGREEMENT_PAIRS = (("qcrit", "let_th"), ("qcrit", "width_let10"), ("qcrit", "width_let40"),
                      ("let_th", "width_let10"), ("let_th", "width_let40"))
HARDENING_FILES = ("hardening_ranking.csv", "hardening_disagreement.csv")
DISAGREEMENT_FIELDS = ("ranking", "against", "cell", "place", "place_against")


def width_ranking(let):
    return "width_let%g" % let


def in_range(vdd, low=SUPPLY_RANGE[0], high=SUPPLY_RANGE[1]):
    return low - 1e-9 <= vdd <= high + 1e-9


# sort keys, the worst case least
def qcrit_key(entry):
    return entry.rank


def threshold_key(entry):
    mark = entry.value if isinstance(entry.value, str) else None
    try:
        return generated.threshold_rank(mark, None if mark else entry.value)
    except qcrit.MeasureError as error:
        raise FindingsError("%s %s: %s" % (entry.cell, entry.vector, error)) from None


def width_key(entry):
    try:
        group, width = generated.width_rank(entry.value)
    except qcrit.MeasureError as error:
        raise FindingsError("%s %s: %s" % (entry.cell, entry.vector, error)) from None
    return (-group, -width)


def rank_over_range(all_entries, key, low=SUPPLY_RANGE[0], high=SUPPLY_RANGE[1], cl=RANK_CL,
                    s_t=1, s_l=1):
    """(place, entry) of each cell's worst entry over the supply range, worst first.

    Cells whose worst cases rank equal share a place, so that two cells with
    the same mark are not told apart by their names. A tie inside one cell
    names its lowest supply, then its coldest temperature.
    """
    chosen = {}
    for entry in all_entries:
        if (entry.cl, entry.s_t, entry.s_l) != (cl, s_t, s_l) or not in_range(entry.vdd, low, high):
            continue
        order = (key(entry), entry.vdd, entry.temp, entry.vector)
        best = chosen.get(entry.cell)
        if best is None or order < best[0]:
            chosen[entry.cell] = (order, entry)
    ranks = [order[0] for order, _ in chosen.values()]
    ranked = sorted(chosen.values(), key=lambda item: (item[0][0], item[1].cell))
    return [(1 + sum(rank < order[0] for rank in ranks), entry) for order, entry in ranked]


def threshold_entries(library):
    """Every LET_TH value of a library, on the LET_TH grid."""
    out = []
    cl_axis, vdd_axis, temp_axis = library.threshold_axes
    for table in library.thresholds:
        for (i, j, k), value in table.values.items():
            out.append(Entry(library.cell, table.vector, table.s_t, table.s_l,
                             cl_axis[i], vdd_axis[j], temp_axis[k], value))
    return out


def width_entries(library, let, cl=RANK_CL, s_t=1, s_l=1, low=SUPPLY_RANGE[0], high=SUPPLY_RANGE[1]):
    """Width at an absolute LET on every width-grid row of one load, size pair and supply range."""
    out = []
    _, vdd_axis, temp_axis = library.axes
    for table in library.widths:
        if (table.s_t, table.s_l) != (s_t, s_l):
            continue
        for vdd, temp in itertools.product(vdd_axis, temp_axis):
            if not in_range(vdd, low, high):
                continue
            try:
                value = library.lookup_width(table.vector, cl, vdd, temp, let, s_t, s_l)
            except tables.TableError as error:
                raise FindingsError("%s %s at cl=%g vdd=%g temp=%g, LET %g: %s"
                                    % (library.cell, table.vector, cl, vdd, temp, let, error)) from None
            out.append(Entry(library.cell, table.vector, s_t, s_l, cl, vdd, temp, value))
    return out


def cell_vectors(library):
    """Every input vector of the cell, from the pins that its tables name."""
    names = {table.vector for table in library.tables + library.thresholds + library.widths}
    if not names:
        raise FindingsError("%s holds no tables" % library.cell)
    pins = set()
    for name in names:
        words = name.split()
        if not words or not all(re.fullmatch(r"[A-Za-z_]\w*=[01]", word) for word in words):
            raise FindingsError("%s: garbled vector %r" % (library.cell, name))
        pins.add(tuple(word.split("=")[0] for word in words))
    if len(pins) != 1:
        raise FindingsError("%s: its tables name different input pins" % library.cell)
    pins = pins.pop()
    return [" ".join("%s=%d" % pair for pair in zip(pins, bits))
            for bits in itertools.product((0, 1), repeat=len(pins))]


def check_hardening(library, cl=RANK_CL, supplies=CHIP_SUPPLIES):
    """Refuse a library that lacks a table or grid value that the rankings read."""
    for vector in cell_vectors(library):
        try:
            library.table(vector, OPPOSING)
            library.threshold_table(vector)
            library.width_table(vector)
        except tables.TableError as error:
            raise FindingsError(str(error)) from None
    for name, grid in (("width", library.axes), ("LET_TH", library.threshold_axes)):
        if not grid or cl not in grid[0]:
            raise FindingsError("%s: the %s grid lacks C_L = %g fF" % (library.cell, name, cl))
        missing = [vdd for vdd in supplies if not any(abs(vdd - x) < 1e-9 for x in grid[1])]
        if missing:
            raise FindingsError("%s: the %s grid lacks VDD = %s V"
                                % (library.cell, name, ", ".join("%g" % vdd for vdd in missing)))


def hardening_rankings(libraries, lets=HARDENING_LETS):
    """Least Q_CRIT, least LET_TH and widest pulse at each LET, by ranking name."""
    for library in libraries:
        check_hardening(library)
    charges, thresholds = [], []
    widths = {let: [] for let in lets}
    for library in libraries:
        charges += entries(library)
        thresholds += threshold_entries(library)
        for let in lets:
            widths[let] += width_entries(library, let)
    rankings = {"qcrit": rank_over_range(charges, qcrit_key),
                "let_th": rank_over_range(thresholds, threshold_key)}
    for let in lets:
        rankings[width_ranking(let)] = rank_over_range(widths[let], width_key)
    return rankings


def disagreement_rows(rankings, pairs=DISAGREEMENT_PAIRS):
    """The cells placed differently by the two rankings of each pair."""
    rows = []
    for first, second in pairs:
        places = [{entry.cell: place for place, entry in rankings[name]} for name in (first, second)]
        if sorted(places[0]) != sorted(places[1]):
            raise FindingsError("rankings %s and %s hold different cells" % (first, second))
        for cell in sorted(places[0], key=lambda cell: (places[0][cell], cell)):
            if places[0][cell] != places[1][cell]:
                rows.append({"ranking": first, "against": second, "cell": cell,
                             "place": places[0][cell], "place_against": places[1][cell]})
    return rows


def format_hardening(name, value):
    if name == "qcrit":
        return format_charge(value)
    if name == "let_th":
        if value == "below_range":
            return "< %g" % conditions.LET_LOW
        if value == tables.NO_SET:
            return "> %g" % conditions.LET_HIGH
        return "%.4f" % value
    return value if isinstance(value, str) else "%.1f" % value


def hardening_rows(rankings):
    rows = []
    for name, places in rankings.items():
        for place, entry in places:
            rows.append({"ranking": name, "place": place, "cell": entry.cell,
                         "value": format_hardening(name, entry.value),
                         "unit": RANKING_UNITS.get(name, "ps"), "vector": entry.vector,
                         "vdd": "%g" % entry.vdd, "temp": "%g" % entry.temp})
    return rows


# ---------------------------------------------------------------------------
# Propagated width
# ---------------------------------------------------------------------------

FIXED_T_IN = 300.0                       # ps
REFERENCE_CELL = "sg13g2_inv_1"
PROPAGATED_FILE = "propagated_statements.csv"
PROPAGATED_FIELDS = ("statement", "cell", "polarity", "quantity", "rows", "above", "below", "equal",
                     "filtered", "no_tail", "band")
MOVING_AXES = ((0, "moved_by_load"), (1, "moved_by_supply"), (2, "moved_by_temperature"))
EXCESS = "T_OUT - T_IN"
FIXED_EXCESS = "T_OUT - T_IN at %g ps" % FIXED_T_IN

# Values closer than this count as equal, because the area interpolant's
# round trip moves a grid node's own value by rounding alone.
SAME_PS = 1e-6


def grid_nodes(library):
    """Every (C_OUT, VDD, TEMP, t_edge) node of the propagation grid."""
    return list(itertools.product(*library.prop_axes))


def _lookup(library, table, function, point, *more):
    try:
        value = function(library, table.pin, table.side, table.polarity, *point, *more)
    except tables.BandLeftOut:
        raise
    except tables.TableError as error:
        raise FindingsError("%s pin %s, side %s, %s input at %s: %s" % (
            library.cell, table.pin, table.side, table.polarity,
            " ".join("%g" % x for x in point), error)) from None
    if isinstance(value, str) and value != tables.FILTERED:
        raise FindingsError("%s pin %s, side %s, %s input: unknown mark %r"
                            % (library.cell, table.pin, table.side, table.polarity, value))
    return value


def pass_threshold(library, table, point):
    return _lookup(library, table, tables.lookup_pass_threshold, point)


def excess_at(library, table, point, t_in):
    """T_OUT - T_IN in ps at t_in, filtered, or BandLeftOut inside the band a library leaves out."""
    value = _lookup(library, table, tables.lookup_propagated, point, t_in)
    return value if isinstance(value, str) else value.t_out - t_in


def _side_of(first, second):
    """Where second lies against first: above, below or equal."""
    if second > first + SAME_PS:
        return "above"
    if second < first - SAME_PS:
        return "below"
    return "equal"


def _counter(counts, statement, cell, polarity, quantity):
    key = (statement, cell, polarity, quantity)
    if key not in counts:
        counts[key] = dict.fromkeys(PROPAGATED_FIELDS[4:], 0)
    return counts[key]


def tail_counts(library, counts):
    """Sign of T_OUT - T_IN on the tail of every arc's grid rows, by input polarity."""
    t_in = conditions.PROP_T_HIGH / 1e-12
    for table in library.propagated:
        count = _counter(counts, "tail_width_against_t_in", library.cell, table.polarity, EXCESS)
        for index in itertools.product(*[range(len(axis)) for axis in library.prop_axes]):
            point = tuple(axis[i] for axis, i in zip(library.prop_axes, index))
            count["rows"] += 1
            if pass_threshold(library, table, point) == tables.FILTERED:
                count["filtered"] += 1
            elif not table.rows[index].tail:
                count["no_tail"] += 1
            else:

                # the longest input of the study lies on every tail
                count[_side_of(0.0, excess_at(library, table, point, t_in))] += 1


def moved_counts(library, counts, t_in=FIXED_T_IN):
    """T_OUT - T_IN at t_in and T_TH, from the least to the greatest C_OUT, VDD and TEMP."""
    for table in library.pass_thresholds:
        for axis_number, statement in MOVING_AXES:
            axis = library.prop_axes[axis_number]
            least, greatest = min(axis), max(axis)
            excess = _counter(counts, statement, library.cell, table.polarity, FIXED_EXCESS)
            threshold = _counter(counts, statement, library.cell, table.polarity, "T_TH")
            for low in grid_nodes(library):
                if low[axis_number] != least:
                    continue
                high = low[:axis_number] + (greatest,) + low[axis_number + 1:]

                # T_TH
                values = [pass_threshold(library, table, point) for point in (low, high)]
                threshold["rows"] += 1
                if tables.FILTERED in values:
                    threshold["filtered"] += 1
                else:
                    threshold[_side_of(*values)] += 1

                # T_OUT - T_IN
                excess["rows"] += 1
                try:
                    values = [excess_at(library, table, point, t_in) for point in (low, high)]
                except tables.BandLeftOut:
                    excess["band"] += 1
                    continue
                if tables.FILTERED in values:
                    excess["filtered"] += 1
                else:
                    excess[_side_of(*values)] += 1


def least_threshold(values):
    """Least T_TH of several arcs; filtered only where every arc filters."""
    numbers = [value for value in values if not isinstance(value, str)]
    if not values or any(isinstance(value, str) and value != tables.FILTERED for value in values):
        raise FindingsError("no least T_TH among %r" % (values,))
    return min(numbers) if numbers else tables.FILTERED


def least_thresholds(library):
    """Least T_TH over the cell's arcs at every grid node."""
    return {point: least_threshold([pass_threshold(library, table, point)
                                    for table in library.pass_thresholds])
            for point in grid_nodes(library)}


def filtering_counts(libraries, counts, reference=REFERENCE_CELL):
    """Nodes at which each cell's least T_TH lies above, below or level with the reference cell's."""
    by_cell = {library.cell: library for library in libraries}
    base = least_thresholds(by_cell[reference])
    for library in libraries:
        if library.cell == reference:
            continue
        own = least_thresholds(library)
        shared = [point for point in own if point in base]
        if not shared:
            raise FindingsError("%s and %s share no propagation grid node" % (library.cell, reference))
        count = _counter(counts, "filters_more_than_%s" % reference, library.cell, "-", "least T_TH")
        for point in shared:
            count["rows"] += 1
            mine, theirs = own[point], base[point]
            if mine == tables.FILTERED and theirs == tables.FILTERED:
                count["filtered"] += 1
            elif mine == tables.FILTERED:
                count["above"] += 1
            elif theirs == tables.FILTERED:
                count["below"] += 1
            else:
                count[_side_of(theirs, mine)] += 1


def propagated_statement_rows(libraries, reference=REFERENCE_CELL):
    """Counts of the talk's statements on propagated width over the grid nodes.

    Every library must hold propagation tables.  The filtering of the other
    cells is compared with the reference cell only where that is among them.
    """
    counts = {}
    for library in libraries:
        tail_counts(library, counts)
        moved_counts(library, counts)
    if any(library.cell == reference for library in libraries):
        filtering_counts(libraries, counts, reference)
    return [dict(zip(PROPAGATED_FIELDS[:4], key), **values) for key, values in counts.items()]


def format_propagated(rows):
    lines = ["%-30s %-16s %-8s %-22s %5s %5s %5s %5s %8s %7s %4s" % PROPAGATED_FIELDS]
    for row in rows:
        lines.append("%-30s %-16s %-8s %-22s %5d %5d %5d %5d %8d %7d %4d"
                     % tuple(row[name] for name in PROPAGATED_FIELDS))
    return "\n".join(lines)


def format_charge(value):
    if value == "below_range":
        return "< 0.1"
    if value == "no_upset":
        return "> 2000"
    return "%.3f" % value


def format_value(entry):
    return format_charge(entry.value)


def ranking_rows(all_entries, supplies=CHIP_SUPPLIES):
    rows = []
    for vdd in supplies:
        for place, entry in enumerate(rank_cells(all_entries, vdd), 1):
            rows.append({"vdd": "%g" % vdd, "place": place, "cell": entry.cell,
                         "least_qcrit_fc": format_value(entry), "vector": entry.vector,
                         "temp": "%g" % entry.temp})
    return rows


def write_csv(path, rows, title, fields=None):
    if not rows and fields is None:
        raise FindingsError("no rows for %s" % path)
    with open(path, "w", newline="") as handle:
        handle.write("# %s, written by wavestrike findings (wavestrike/findings.py) at %s\n"
                     % (title, source_revision()))
        writer = csv.DictWriter(handle, fieldnames=list(fields or rows[0]), lineterminator="\n")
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
    ranking = ranking_rows(all_entries)
    if len(ranking) != len(CHIP_SUPPLIES) * len(arguments.cells):
        raise FindingsError("the ranking lacks a cell at S_T = S_L = 1, C_L = %g fF" % RANK_CL)

    # hardening rankings, refused before any file is written
    generated_cells = [library for library in libraries if library.thresholds or library.widths]
    without = [library.cell for library in libraries if not (library.thresholds or library.widths)]
    if generated_cells and without:
        raise FindingsError("%s hold no LET_TH or width tables, yet the hardening rankings "
                            "need every cell" % ", ".join(without))
    rankings = hardening_rankings(libraries) if generated_cells else None
    statements = width_statement_rows(generated_cells) if generated_cells else None
    propagated_cells = [library for library in libraries if library.pass_thresholds]
    no_propagation = [library.cell for library in libraries if not library.pass_thresholds]
    propagated_rows = propagated_statement_rows(propagated_cells) if propagated_cells else None

    out.mkdir(parents=True, exist_ok=True)
    written = []
    if statements:
        written.append(write_csv(out / "width_statements.csv", statements,
                                 "the talk's statements on generated width, counted over the grid"))
    written += [write_csv(out / "qcrit_ranking.csv", ranking, "cells ranked by least critical charge"),
                write_csv(out / "qcrit_trends.csv", trend_rows(all_entries),
                          "critical-charge trends with size, supply and temperature"),
                write_csv(out / "qcrit_statements.csv", statement_rows(all_entries),
                          "the talk's statements on critical charge, counted over the grid")]
    if rankings:
        disagreements = disagreement_rows(rankings)
        written += [write_csv(out / HARDENING_FILES[0], hardening_rows(rankings),
                              "hardening worst cases from %.2f to %.2f V" % SUPPLY_RANGE),
                    write_csv(out / HARDENING_FILES[1], disagreements,
                              "cells placed differently by two hardening rankings",
                              DISAGREEMENT_FIELDS)]
    else:
        # Hardening files of an earlier run are removed, because they would
        # otherwise sit beside the rankings of another library.
        for name in HARDENING_FILES:
            (out / name).unlink(missing_ok=True)
    if propagated_rows:
        written.append(write_csv(out / PROPAGATED_FILE, propagated_rows,
                                 "the talk's statements on propagated width, counted at the grid nodes "
                                 "of the library %s" % arguments.library, PROPAGATED_FIELDS))
    else:
        (out / PROPAGATED_FILE).unlink(missing_ok=True)
    for path in written:
        print("wrote %s" % path)

    # propagated width
    if no_propagation:
        print("propagated width skipped for %s: no propagation tables" % ", ".join(no_propagation))
    if propagated_rows:
        print("propagated width in %s, T_OUT - T_IN on the tails and at %g ps, least against greatest "
              "grid value, least T_TH against %s" % (arguments.library, FIXED_T_IN, REFERENCE_CELL))
        if not any(library.cell == REFERENCE_CELL for library in propagated_cells):
            print("filtering not compared: %s is not among the cells with propagation tables"
                  % REFERENCE_CELL)
        print(format_propagated(propagated_rows))

    for row in ranking:
        print("%-5s %d %-16s %8s fC  %s  %s C" % (row["vdd"], row["place"], row["cell"],
                                                row["least_qcrit_fc"], row["vector"], row["temp"]))
    if not rankings:
        print("hardening rankings not made: the library holds critical charge only, "
              "no LET_TH or width tables")
        return 0
    print("hardening worst cases, %.2f to %.2f V, S_T = S_L = 1, C_L = %g fF" % (SUPPLY_RANGE + (RANK_CL,)))
    for row in hardening_rows(rankings):
        print("%-11s %d %-16s %9s %-10s  %-16s %4s V %4s C"
              % (row["ranking"], row["place"], row["cell"], row["value"], row["unit"],
                 row["vector"], row["vdd"], row["temp"]))
    for first, second in DISAGREEMENT_PAIRS:
        rows = [row for row in disagreements if (row["ranking"], row["against"]) == (first, second)]
        print("%s against %s: %s" % (first, second, ", ".join(
            "%s %d/%d" % (row["cell"], row["place"], row["place_against"]) for row in rows)
            or "same places"))
    return 0
