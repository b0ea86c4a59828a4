# ---------------------------------------------------------------------------
# tables.py  SET table model: build, write, read, query
# ---------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import conditions

FORMAT = "wavestrike-set 8"
AXES = (("cl", "fF"), ("vdd", "V"), ("temp", "C"))
NU_AXIS = ("nu", "LET/LET_TH")
METRICS = {"qcrit": "fC", "let_th": "MeV.cm2/mg", "width": "ps", "t_th": "ps", "t_out": "ps"}

# Study settings that define the metrics; the playback refuses a library whose
# settings differ from its own.  Numbers carry their unit, names none.
SETTINGS = (("tau_rise", "s"), ("tau_fall", "s"), ("load", None), ("criterion", None))
GENERATED_SETTINGS = (("charge_per_let", "fC/um"), ("collection_depth", "um"),
                      ("reservoir_cap", "F"), ("drain_res", "ohm"), ("junction_limit", "V"))
PROPAGATED_SETTINGS = (("prop_source", None), ("prop_edge_share", "VDD"), ("prop_criterion", None),
                       ("prop_load", None), ("prop_full_swing", "VDD"))
MARKS = ("no_upset", "below_range")
NO_SET = "no_set"
THRESHOLD_MARKS = (NO_SET, "below_range")
KEY_FIELDS = ("vector", "state", "strike", "drain", "s_t", "s_l")
GENERATED_FIELDS = ("vector", "state", "drain", "s_t", "s_l")

# Width against nu = LET / LET_TH: in sqrt(nu - 1) up to this node, with zero
# width at nu = 1, and linear in nu above it
SQRT_LIMIT = 1.5


class TableError(ValueError):
    pass


class OutsideGrid(TableError):
    pass


class MarkBoundary(TableError):
    pass


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------


def _bracket(axis, value, name):
    """Lower index and weight of value on a rising axis; off-grid values are refused."""
    tolerance = 1e-9 * max(1.0, abs(axis[-1]), abs(axis[0]))
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise OutsideGrid("%s = %g lies outside the grid %g to %g" % (name, value, axis[0], axis[-1]))
    if len(axis) == 1:
        return 0, 0.0
    for index in range(len(axis) - 1):
        if value <= axis[index + 1] + tolerance:
            low, high = axis[index], axis[index + 1]

            # a query a rounding error from a node sits on it, so a mark next door weighs nothing
            if abs(value - low) <= tolerance:
                return index, 0.0
            if abs(value - high) <= tolerance:
                return index, 1.0
            return index, (value - low) / (high - low)
    raise OutsideGrid("%s = %g lies outside the grid" % (name, value))


def corner_weights(brackets):
    """(index, weight) of every corner of a grid cell that weighs, from (low, t) a axis."""
    for offsets in itertools.product((0, 1), repeat=len(brackets)):
        weight = 1.0
        index = []
        for (low, t), offset in zip(brackets, offsets):
            weight *= t if offset else 1.0 - t
            index.append(low + offset)
        if weight != 0.0:
            yield tuple(index), weight


def interpolate(axes, values, point, names=None):
    """Multilinear value at point; a mark is returned only where every weighted corner holds it."""
    names = names or ["axis%d" % i for i in range(len(axes))]
    brackets = [_bracket(axis, x, name) for axis, x, name in zip(axes, point, names)]
    total = 0.0
    seen_marks = set()
    seen_value = False
    for index, weight in corner_weights(brackets):
        corner = values[index]
        if isinstance(corner, str):
            seen_marks.add(corner)
        else:
            seen_value = True
            total += weight * corner
    if seen_marks:
        if seen_value or len(seen_marks) > 1:
            raise MarkBoundary("query %s lies between %s and values; marks are never interpolated"
                               % (dict(zip(names, point)), "/".join(sorted(seen_marks))))
        return seen_marks.pop()
    return total


def _pchip_slopes(xs, ys):
    """Shape-preserving slopes: weighted harmonic means inside, three-point ends."""
    steps = [b - a for a, b in zip(xs[:-1], xs[1:])]
    secants = [(b - a) / h for a, b, h in zip(ys[:-1], ys[1:], steps)]
    if len(xs) == 2:
        return [secants[0], secants[0]]

    def end(h0, h1, m0, m1):
        slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        if math.copysign(1, slope) != math.copysign(1, m0) or m0 == 0:
            return 0.0
        if math.copysign(1, m0) != math.copysign(1, m1) and abs(slope) > 3 * abs(m0):
            return 3 * m0
        return slope

    slopes = [end(steps[0], steps[1], secants[0], secants[1])]
    for k in range(1, len(xs) - 1):
        m0, m1 = secants[k - 1], secants[k]
        if m0 == 0 or m1 == 0 or (m0 > 0) != (m1 > 0):
            slopes.append(0.0)
            continue
        w1, w2 = 2 * steps[k] + steps[k - 1], steps[k] + 2 * steps[k - 1]
        slopes.append((w1 + w2) / (w1 / m0 + w2 / m1))
    slopes.append(end(steps[-1], steps[-2], secants[-1], secants[-2]))
    return slopes


def _pchip(xs, ys, low, t):
    """Monotone cubic through (xs, ys) in interval low at position t of it."""
    if len(xs) == 1:
        return ys[0]
    slopes = _pchip_slopes(xs, ys)
    h = xs[low + 1] - xs[low]
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * ys[low] + (t3 - 2 * t2 + t) * h * slopes[low]
            + (-2 * t3 + 3 * t2) * ys[low + 1] + (t3 - t2) * h * slopes[low + 1])


def _pchip_line(axes, values, brackets, prefix):
    """Value along the remaining axes, or None where a node it needs is a mark.

    Each axis uses the nodes from one below its interval to one above it,
    which gives the slopes of the whole axis, and stops at a mark outside
    the interval, which shortens the window instead.
    """
    depth = len(prefix)
    if depth == len(axes):
        value = values[prefix]
        return None if isinstance(value, str) else value
    low, t = brackets[depth]
    axis = axes[depth]

    # on a node the other nodes of this axis weigh nothing
    if t == 0.0 or len(axis) == 1:
        return _pchip_line(axes, values, brackets, prefix + (low,))
    if t == 1.0:
        return _pchip_line(axes, values, brackets, prefix + (low + 1,))

    first, last = max(low - 1, 0), min(low + 2, len(axis) - 1)
    line = {k: _pchip_line(axes, values, brackets, prefix + (k,)) for k in range(first, last + 1)}
    if line[low] is None or line[low + 1] is None:
        return None
    start, stop = low, low + 1
    while start - 1 >= first and line[start - 1] is not None:
        start -= 1
    while stop + 1 <= last and line[stop + 1] is not None:
        stop += 1
    nodes = list(range(start, stop + 1))
    return _pchip([axis[k] for k in nodes], [line[k] for k in nodes], low - start, t)


def pchip_interpolate(axes, values, point, names=None):
    """Tensor-product monotone cubic at point; marks are treated as in interpolate.

    On each grid cell the result lies between the least and the greatest of
    the cell's corners, as a multilinear value does.
    """
    names = names or ["axis%d" % i for i in range(len(axes))]
    brackets = [_bracket(axis, x, name) for axis, x, name in zip(axes, point, names)]
    value = _pchip_line(axes, values, brackets, ())
    if value is None:
        return interpolate(axes, values, point, names)
    return value


# ---------------------------------------------------------------------------
# Width against normalised LET
# ---------------------------------------------------------------------------


def row_width(nu_axis, widths, nu, where="width row"):
    """Width of one row at nu: sqrt(nu - 1) pieces up to SQRT_LIMIT, linear above.

    The row holds widths at the first len(widths) nodes of nu_axis and zero
    width at nu = 1; a nu past its last node is refused.
    """
    nodes = (1.0,) + tuple(nu_axis[:len(widths)])
    values = (0.0,) + tuple(widths)
    tolerance = 1e-9 * nodes[-1]
    if nu < 1.0 - 1e-12 or nu > nodes[-1] + tolerance:
        raise OutsideGrid("%s: nu = %.6g lies outside its points 1 to %g" % (where, nu, nodes[-1]))
    nu = min(max(nu, 1.0), nodes[-1])
    for index in range(len(nodes) - 1):
        low, high = nodes[index], nodes[index + 1]
        if nu > high + tolerance:
            continue
        if high <= SQRT_LIMIT + 1e-12:
            position = ((math.sqrt(nu - 1.0) - math.sqrt(low - 1.0))
                        / (math.sqrt(high - 1.0) - math.sqrt(low - 1.0)))
        else:
            position = (nu - low) / (high - low)
        weights = ((values[index], 1.0 - position), (values[index + 1], position))
        used = [value for value, weight in weights if abs(weight) > 1e-12]
        if any(isinstance(value, str) for value in used):
            if len(used) == 1:
                return used[0]
            raise MarkBoundary("%s: nu = %.6g lies next to a width mark" % (where, nu))
        return sum(value * weight for value, weight in weights if abs(weight) > 1e-12)
    raise OutsideGrid("%s: nu = %.6g lies outside its points" % (where, nu))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------


@dataclass
class QcritTable:
    vector: str
    state: int
    strike: str
    drain: str
    s_t: int
    s_l: int
    values: dict = field(default_factory=dict)     # (i_cl, i_vdd, i_temp) -> fC or mark

    @property
    def key(self):
        return (self.vector, self.strike, self.s_t, self.s_l)


@dataclass
class ThresholdTable:
    vector: str
    state: int
    drain: str
    s_t: int
    s_l: int
    values: dict = field(default_factory=dict)     # (i_cl, i_vdd, i_temp) -> LET_TH or mark

    @property
    def key(self):
        return (self.vector, self.s_t, self.s_l)


@dataclass
class WidthTable:
    vector: str
    state: int
    drain: str
    s_t: int
    s_l: int
    rows: dict = field(default_factory=dict)       # (i_cl, i_vdd, i_temp) -> ps at nu nodes

    @property
    def key(self):
        return (self.vector, self.s_t, self.s_l)


@dataclass
class SetLibrary:
    cell: str
    axes: tuple                                    # cl, vdd, temp grids
    tables: list = field(default_factory=list)     # critical charge
    settings: dict = field(default_factory=dict)   # name -> float or text
    nu: tuple = ()                                 # nodes of LET / LET_TH
    thresholds: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    threshold_axes: tuple = ()                     # cl, vdd, temp grids of LET_TH
    served: dict = field(default_factory=dict)     # (metric, pair) -> held pair that serves it
    prop_axes: tuple = ()                          # c_out, vdd, temp, t_edge grids of propagation
    mu: tuple = ()                                 # nodes of T_IN / T_TH
    band: float = None                             # mu below which widths are left out
    interpolant: str = "sqrt"                      # of t_edge
    pass_thresholds: list = field(default_factory=list)
    propagated: list = field(default_factory=list)

    @property
    def metrics(self):
        held = []
        if self.tables:
            held.append("qcrit")
        if self.thresholds:
            held += ["let_th", "width"]
        if self.pass_thresholds:
            held += list(PROP_METRICS)
        return held

    def propagation_keys(self):
        """(pin, side, polarity, output) of every propagation table."""
        return [table.key + (table.output,) for table in self.pass_thresholds]

    def lookup_pass_threshold(self, pin, side, polarity, c_out, vdd, temp, t_edge, s_t=1):
        return lookup_pass_threshold(self, pin, side, polarity, c_out, vdd, temp, t_edge, s_t)

    def lookup_propagated(self, pin, side, polarity, c_out, vdd, temp, t_edge, t_in, s_t=1):
        return lookup_propagated(self, pin, side, polarity, c_out, vdd, temp, t_edge, t_in, s_t)

    def _serving(self, held, key, s_t, s_l, metric, kind):
        """The table that holds or serves a size pair, and the scale factor k."""
        by_pair = {table.key[-2:]: table for table in held if table.key[:-2] == key}
        if (s_t, s_l) in by_pair:
            return by_pair[(s_t, s_l)], 1
        base = self.served.get((metric, (s_t, s_l)))
        if base is None or base not in by_pair:
            raise TableError("%s has no %s table for %s, s_t=%s s_l=%s, and serves none"
                             % (self.cell, kind, ", ".join(str(part) for part in key), s_t, s_l))
        return by_pair[base], s_t // base[0]

    def table(self, vector, strike, s_t=1, s_l=1):
        """Critical-charge table of a pair; a served pair gives the held table it scales."""
        return self._serving(self.tables, (vector, strike), s_t, s_l, "qcrit", "critical-charge")[0]

    def threshold_table(self, vector, s_t=1, s_l=1):
        return self._serving(self.thresholds, (vector,), s_t, s_l, "generated", "LET_TH")[0]

    def width_table(self, vector, s_t=1, s_l=1):
        return self._serving(self.widths, (vector,), s_t, s_l, "generated", "width")[0]

    def lookup(self, vector, strike, cl, vdd, temp, s_t=1, s_l=1):
        table, k = self._serving(self.tables, (vector, strike), s_t, s_l, "qcrit", "critical-charge")
        values = ScaledValues(table.values, k, conditions.Q_HIGH_FC, "no_upset", self.cell, vector)
        return _served_query(interpolate, self.axes, values, (cl, vdd, temp), k)

    def lookup_threshold(self, vector, cl, vdd, temp, s_t=1, s_l=1):
        """LET_TH by monotone cubics on its own grid, or a mark."""
        table, k = self._serving(self.thresholds, (vector,), s_t, s_l, "generated", "LET_TH")
        values = ScaledValues(table.values, k, conditions.LET_HIGH, NO_SET, self.cell, vector)
        return _served_query(pchip_interpolate, self.threshold_axes, values, (cl, vdd, temp), k)

    def row_threshold(self, table, index):
        """LET_TH of the width row at index of the width grid."""
        positions = grid_positions(self.axes, self.threshold_axes)
        return self.threshold_table(table.vector, table.s_t, table.s_l).values[
            tuple(p[i] for p, i in zip(positions, index))]

    def lookup_width(self, vector, cl, vdd, temp, let, s_t=1, s_l=1):
        """Generated width in ps at an absolute LET, or no_set below LET_TH.

        LET_TH is interpolated first; the width tables are then interpolated
        at nu = LET / LET_TH in every corner row of the query's grid cell.
        """
        # LET_TH can lie below the study's least LET, so only the top is a limit
        high = conditions.LET.high
        if not 0 < let <= high + 1e-9:
            raise OutsideGrid("LET = %g lies outside the study's range, above 0 and up to %g"
                              % (let, high))
        threshold = self.lookup_threshold(vector, cl, vdd, temp, s_t, s_l)
        if threshold == NO_SET:
            return NO_SET
        if isinstance(threshold, str):
            raise MarkBoundary("%s %s: LET_TH is %s, so no width is held" % (self.cell, vector, threshold))
        if let < threshold:
            return NO_SET
        return self.width_at_nu(vector, cl, vdd, temp, let / threshold, s_t, s_l)

    def width_at_nu(self, vector, cl, vdd, temp, nu, s_t=1, s_l=1):
        """Width in ps interpolated over the corner rows of a query at one nu."""
        table, k = self._serving(self.widths, (vector,), s_t, s_l, "generated", "width")
        return _served_query(interpolate, self.axes, _RowWidths(self, table, nu), (cl, vdd, temp), k)


# ---------------------------------------------------------------------------
# Size scaling
# ---------------------------------------------------------------------------


def _served_query(method, axes, values, point, k):
    """Interpolated value at C_L / k; a served C_L past the study's range is refused."""
    names = [name for name, _ in AXES]
    cl, vdd, temp = point
    if k == 1:
        return method(axes, values, point, names)
    low, high = k * axes[0][0], min(k * axes[0][-1], conditions.CL.high)
    tolerance = 1e-9 * max(1.0, high)
    if not low - tolerance <= cl <= high + tolerance:
        raise OutsideGrid("cl = %g lies outside the grid %g to %g of a pair served %d times larger"
                          % (cl, low, high, k))
    return method(axes, values, (cl / k, vdd, temp), names)


class ScaledValues:
    """Table values times k, node by node, as a direct run at the served pair reports them.

    A node past the bracket top takes the direct run's mark.  A held
    below_range does not scale, because the served value may lie inside the
    bracket, so a query that reads it is refused.
    """

    def __init__(self, values, k, top, over_mark, cell, vector):
        self.values, self.k, self.top, self.over_mark = values, k, top, over_mark
        self.where = "%s %s" % (cell, vector)

    def __getitem__(self, index):
        value = self.values[index]
        if self.k == 1:
            return value
        if isinstance(value, str):
            if value == "below_range":
                raise TableError("%s: below_range at the held pair does not scale by %d"
                                 % (self.where, self.k))
            return value
        value *= self.k
        return self.over_mark if value > self.top else value


class _RowWidths:
    """Width of each corner row at one nu, computed as interpolate reads it."""

    def __init__(self, library, table, nu):
        self.library, self.table, self.nu = library, table, nu

    def __getitem__(self, index):
        where = "%s %s row %s" % (self.library.cell, self.table.vector, ",".join(
            "%g" % axis[i] for axis, i in zip(self.library.axes, index)))
        row = self.table.rows.get(index)
        if row is None:
            raise MarkBoundary("%s: no widths, its LET_TH is a mark" % where)
        return row_width(self.library.nu, row, self.nu, where)


def _grid(values):
    return tuple(sorted(set(values)))


def grid_positions(axes, threshold_axes):
    """Index on the LET_TH grid of every node of the width grid; the first must lie in the second."""
    positions = []
    for (name, _), axis, fine in zip(AXES, axes, threshold_axes):
        if not set(axis) <= set(fine) or axis[0] != fine[0] or axis[-1] != fine[-1]:
            raise TableError("LET_TH axis %s (%s) must hold every node and both ends of the width axis (%s)"
                             % (name, " ".join("%g" % x for x in fine), " ".join("%g" % x for x in axis)))
        positions.append([fine.index(x) for x in axis])
    return positions


def row_ceilings(axes, threshold_axes, values):
    """Highest nu that each width row must reach, by width-grid index.

    It is LET_HIGH over the least LET_TH that the LET_TH grid holds inside
    the width-grid cells around the row.  An interpolated LET_TH never lies
    below the least corner of its LET_TH cell, so every corner row of a
    query at LET_HIGH or below then holds the query's nu.  Rows whose LET_TH
    is a mark have none.
    """
    positions = grid_positions(axes, threshold_axes)
    ceilings = {}
    for index in itertools.product(*[range(len(axis)) for axis in axes]):
        value = values[tuple(p[i] for p, i in zip(positions, index))]
        if isinstance(value, str):
            continue
        box = [range(p[max(i - 1, 0)], p[min(i + 1, len(p) - 1)] + 1) for p, i in zip(positions, index)]
        least = min(other for other in (values[k] for k in itertools.product(*box))
                    if not isinstance(other, str))
        ceilings[index] = conditions.LET_HIGH / least
    return ceilings


def row_length(nu, ceiling):
    """Nodes of a row: those of nu up to and including the first at or above its ceiling."""
    for count, node in enumerate(nu, 1):
        if node >= ceiling * (1 - 1e-12):
            return count
    raise TableError("nu ceiling %.6g lies past the last node %g" % (ceiling, nu[-1]))


def wanted_settings(generated=False, propagated=False, strike=True):
    return ((SETTINGS if strike or generated else ()) + (GENERATED_SETTINGS if generated else ())
            + (PROPAGATED_SETTINGS if propagated else ()))


def check_settings(settings, generated=False, propagated=False, strike=True):
    wanted = wanted_settings(generated, propagated, strike)
    names = [name for name, _ in wanted]
    if sorted(settings) != sorted(names):
        raise TableError("study settings %s, expected %s" % (", ".join(sorted(settings)) or "none",
                                                             ", ".join(names)))
    for name, unit in wanted:
        value = settings[name]
        if unit is None:
            if not isinstance(value, str) or not re.fullmatch(r"\S+", value):
                raise TableError("setting %s must be one word, not %r" % (name, value))
        elif isinstance(value, str) or not math.isfinite(value) or value <= 0:
            raise TableError("setting %s must be a finite positive number, not %r" % (name, value))
    return settings


def check_nu(nu):
    if not nu or list(nu) != sorted(set(nu)) or nu[0] <= 1.0:
        raise TableError("nu nodes must rise strictly from above 1: %s" % (nu,))
    if not any(abs(x - SQRT_LIMIT) < 1e-12 for x in nu):
        raise TableError("nu nodes must hold %g, where the square-root piece ends" % SQRT_LIMIT)
    return tuple(nu)


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------


def _index(axes, result):
    return (axes[0].index(result.cl), axes[1].index(result.vdd), axes[2].index(result.temp))


def _qcrit_tables(cell, axes, results):
    tables = {}
    for result in results:
        key = (result.vector, result.strike, result.s_t, result.s_l)
        table = tables.get(key)
        if table is None:
            table = tables[key] = QcritTable(result.vector, result.state, result.strike,
                                             result.drain, result.s_t, result.s_l)
        elif (table.state, table.drain) != (result.state, result.drain):
            raise TableError("%s %s: state or drain changes across the grid" % (cell, key))
        index = _index(axes, result)
        if index in table.values:
            raise TableError("%s %s: two results at %s" % (cell, key, index))
        table.values[index] = result.mark if result.mark else result.qcrit
    return [tables[key] for key in sorted(tables)]


def _generated_tables(cell, axes, threshold_axes, results, nu):
    """LET_TH tables on their own grid, width tables on the width grid.

    A result off the width grid carries widths None: it holds LET_TH alone.
    """
    thresholds = {}
    widths = {}
    for result in results:
        key = (result.vector, result.s_t, result.s_l)
        threshold = thresholds.get(key)
        if threshold is None:
            threshold = thresholds[key] = ThresholdTable(result.vector, result.state, result.drain,
                                                         result.s_t, result.s_l)
            widths[key] = WidthTable(result.vector, result.state, result.drain, result.s_t, result.s_l)
        elif (threshold.state, threshold.drain) != (result.state, result.drain):
            raise TableError("%s %s: state or drain changes across the grid" % (cell, key))
        index = _index(threshold_axes, result)
        if index in threshold.values:
            raise TableError("%s %s: two results at %s" % (cell, key, index))
        if result.mark:
            if result.mark not in THRESHOLD_MARKS or result.widths:
                raise TableError("%s %s at %s: mark %s with widths %s"
                                 % (cell, key, index, result.mark, result.widths))
            threshold.values[index] = result.mark
            continue
        threshold.values[index] = result.let_th
        if result.widths is None:
            continue
        if not result.widths or len(result.widths) > len(nu):
            raise TableError("%s %s at %s: %d widths for %d nu nodes"
                             % (cell, key, index, len(result.widths), len(nu)))
        widths[key].rows[_index(axes, result)] = tuple(result.widths)
    return ([thresholds[key] for key in sorted(thresholds)], [widths[key] for key in sorted(widths)])


def check_rows(library, where):
    """Every width row where LET_TH is a number, exactly as long as its ceiling asks.

    The ceilings are taken from LET_TH as the file writes it, so a row reads
    back with the length that it was built with.  A mark may open a row but
    never follow a width.
    """
    for table in library.widths:
        name = " ".join(map(str, table.key))
        values = library.threshold_table(table.vector, table.s_t, table.s_l).values
        ceilings = row_ceilings(library.axes, library.threshold_axes,
                                {index: as_written(value) for index, value in values.items()})
        if set(table.rows) != set(ceilings):
            raise TableError("%s: width table %s holds rows at %d points, LET_TH numbers at %d"
                             % (where, name, len(table.rows), len(ceilings)))
        for index, row in sorted(table.rows.items()):
            point = " ".join(_format_number(axis[i]) for axis, i in zip(library.axes, index))
            wanted = row_length(library.nu, ceilings[index])
            if len(row) != wanted:
                raise TableError("%s: width table %s row %s holds %d widths, its ceiling nu %.4g needs %d"
                                 % (where, name, point, len(row), ceilings[index], wanted))
            first_width = next((k for k, value in enumerate(row) if not isinstance(value, str)), len(row))
            if any(isinstance(value, str) for value in row[first_width:]):
                raise TableError("%s: width table %s row %s holds a mark after a width"
                                 % (where, name, point))


def build(results, settings, generated=(), nu=()):
    """Table models, one library a cell, from critical-charge and generated-width results."""
    check_settings(settings, bool(generated))
    if generated:
        nu = check_nu(nu)
    by_cell = {}
    for result in results:
        by_cell.setdefault(result.cell, ([], []))[0].append(result)
    for result in generated:
        by_cell.setdefault(result.cell, ([], []))[1].append(result)
    libraries = {}
    for cell, (qcrit_results, generated_results) in sorted(by_cell.items()):
        grids = []
        width_results = [r for r in generated_results if r.widths is not None]
        for part in (qcrit_results, width_results):
            if part:
                grids.append(_grid_of(part))
        if generated_results and not width_results:
            raise TableError("%s: LET_TH results without a width grid" % cell)
        if len(grids) == 2 and grids[0] != grids[1]:
            raise TableError("%s: critical charge and generated width lie on different grids" % cell)
        axes = grids[0]
        threshold_axes = _grid_of(generated_results) if generated_results else ()
        if threshold_axes:
            grid_positions(axes, threshold_axes)
        qcrit_tables = _qcrit_tables(cell, axes, qcrit_results)
        thresholds, widths = _generated_tables(cell, axes, threshold_axes, generated_results, nu)
        for table, grid in [(t, axes) for t in qcrit_tables] + [(t, threshold_axes) for t in thresholds]:
            expected = len(grid[0]) * len(grid[1]) * len(grid[2])
            if len(table.values) != expected:
                raise TableError("%s %s holds %d of %d grid points"
                                 % (cell, table.key, len(table.values), expected))
        library = SetLibrary(cell, axes, qcrit_tables, dict(settings),
                             nu if generated_results else (), thresholds, widths, threshold_axes)
        check_rows(library, cell)
        libraries[cell] = library
    return libraries


def _grid_of(results):
    return (_grid(r.cl for r in results), _grid(r.vdd for r in results), _grid(r.temp for r in results))


# ---------------------------------------------------------------------------
# Text format
# ---------------------------------------------------------------------------


def _format_number(value):
    return "%.6g" % value


def _format_value(value):
    return value if isinstance(value, str) else "%.6g" % value


def as_written(value):
    """A number, word or nested tuple of them, rounded as the file writes it."""
    if isinstance(value, tuple):
        return tuple(as_written(part) for part in value)
    return value if isinstance(value, str) else float(_format_number(value))


def format_library(library):
    generated = bool(library.thresholds)
    propagated = bool(library.pass_thresholds)
    strike = bool(library.tables or library.thresholds)
    check_settings(library.settings, generated, propagated, strike)
    lines = ["# %s.set  SET table model" % library.cell,
             "format %s" % FORMAT,
             "cell %s" % library.cell]
    for metric in library.metrics:
        lines.append("metric %s %s" % (metric, METRICS[metric]))
    for name, unit in wanted_settings(generated, propagated, strike):
        value = library.settings[name]
        if unit is None:
            lines.append("setting %s %s" % (name, value))
        else:
            lines.append("setting %s %s %s" % (name, _format_number(value), unit))
    if strike:
        for (name, unit), axis in zip(AXES, library.axes):
            lines.append("axis %s %s %s" % (name, unit, " ".join(_format_number(x) for x in axis)))
    if generated:
        lines.append("axis %s %s %s" % (NU_AXIS + (" ".join(_format_number(x) for x in library.nu),)))
        for (name, unit), axis in zip(AXES, library.threshold_axes):
            lines.append("threshold_axis %s %s %s"
                         % (name, unit, " ".join(_format_number(x) for x in axis)))
    for (metric, pair), base in sorted(library.served.items()):
        lines.append("serve %s %dx%d %dx%d" % ((metric,) + pair + base))
    if propagated:
        lines += propagation_header(library)

    for table in library.tables:
        lines.append("")
        lines.append("table vector=%s state=%d strike=%s drain=%s s_t=%d s_l=%d"
                     % (table.vector.replace(" ", ","), table.state, table.strike, table.drain,
                        table.s_t, table.s_l))
        lines += _grid_rows(library.axes, table.values)
        lines.append("end")
    for table in library.thresholds:
        lines.append("")
        lines.append("threshold %s" % _generated_fields(table))
        lines += _grid_rows(library.threshold_axes, table.values)
        lines.append("end")
    for table in library.widths:
        lines.append("")
        lines.append("width %s" % _generated_fields(table))
        for index in sorted(table.rows):
            point = " ".join(_format_number(axis[i]) for axis, i in zip(library.axes, index))
            lines.append("  %s : %s" % (point, " ".join(_format_value(w) for w in table.rows[index])))
        lines.append("end")
    if propagated:
        lines += propagation_blocks(library)
    return "\n".join(lines) + "\n"


def _generated_fields(table):
    return ("vector=%s state=%d drain=%s s_t=%d s_l=%d"
            % (table.vector.replace(" ", ","), table.state, table.drain, table.s_t, table.s_l))


def _grid_rows(axes, values):
    lines = []
    for i, cl in enumerate(axes[0]):
        for j, vdd in enumerate(axes[1]):
            row = [_format_value(values[(i, j, k)]) for k in range(len(axes[2]))]
            lines.append("  %s %s : %s" % (_format_number(cl), _format_number(vdd), " ".join(row)))
    return lines


def write_library(library, folder):
    path = Path(folder) / ("%s.set" % library.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(format_library(library))
    return path


def _parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError("%s: unreadable value %r" % (where, text)) from None
    if not math.isfinite(value):
        raise TableError("%s: value %r is not finite" % (where, text))
    return value


def _parse_value(text, where, marks=MARKS, quantity="charge"):
    """A table entry: a mark, or a finite positive number."""
    if text in marks:
        return text
    value = _parse_number(text, where)
    if value <= 0:
        raise TableError("%s: %s %r is not positive" % (where, quantity, text))
    return value


def _parse_setting(words, where):
    units = dict(SETTINGS + GENERATED_SETTINGS + PROPAGATED_SETTINGS)
    name = words[1] if len(words) > 1 else None
    if name not in units:
        raise TableError("%s: unknown setting %r" % (where, name))
    if units[name] is None:
        if len(words) != 3:
            raise TableError("%s: bad setting line" % where)
        return name, words[2]
    if len(words) != 4 or words[3] != units[name]:
        raise TableError("%s: setting %s needs a value in %s" % (where, name, units[name]))
    value = _parse_number(words[2], where)
    if value <= 0:
        raise TableError("%s: setting %s must be positive" % (where, name))
    return name, value


def _parse_table_line(words, where):
    """The table a header line opens: critical charge, LET_TH or width."""
    kind = words[0]
    fields = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    wanted = KEY_FIELDS if kind == "table" else GENERATED_FIELDS
    if sorted(fields) != sorted(wanted) or len(fields) != len(words) - 1:
        raise TableError("%s: bad %s line" % (where, kind))
    try:
        vector = fields["vector"].replace(",", " ")
        state, s_t, s_l = int(fields["state"]), int(fields["s_t"]), int(fields["s_l"])
    except ValueError:
        raise TableError("%s: bad %s line" % (where, kind)) from None
    _check_sizes((s_t, s_l), where)
    if kind == "table":
        return QcritTable(vector, state, fields["strike"], fields["drain"], s_t, s_l)
    if kind == "threshold":
        return ThresholdTable(vector, state, fields["drain"], s_t, s_l)
    return WidthTable(vector, state, fields["drain"], s_t, s_l)


def _parse_grid_row(line, table, axes, where):
    """One table row: cl vdd : a value each temp, or cl vdd temp : a width each nu node."""
    match = re.fullmatch(r"(\S+(?:\s+\S+)*?)\s+:\s+(.+)", line)
    if match is None:
        raise TableError("%s: unreadable line %r" % (where, line))
    missing = [name for name, _ in AXES if name not in axes]
    if missing:
        raise TableError("%s: table row before the axis %s" % (where, ", ".join(missing)))
    point = [_parse_number(x, where) for x in match.group(1).split()]
    entries = match.group(2).split()
    names = [name for name, _ in AXES]
    width = isinstance(table, WidthTable)
    if len(point) != (3 if width else 2):
        raise TableError("%s: unreadable line %r" % (where, line))
    try:
        index = tuple(axes[name].index(x) for name, x in zip(names, point))
    except ValueError:
        raise TableError("%s: row %s is not on the grid"
                         % (where, " ".join("%g" % x for x in point))) from None
    if width:
        if "nu" not in axes:
            raise TableError("%s: width row before the axis nu" % where)
        if len(entries) > len(axes["nu"]):
            raise TableError("%s: row holds %d widths for %d nu nodes"
                             % (where, len(entries), len(axes["nu"])))
        if index in table.rows:
            raise TableError("%s: row repeated" % where)
        table.rows[index] = tuple(_parse_value(x, where, (NO_SET,), "width") for x in entries)
        return
    if len(entries) != len(axes["temp"]):
        raise TableError("%s: row holds %d of %d values" % (where, len(entries), len(axes["temp"])))
    if isinstance(table, ThresholdTable):
        values = [_parse_value(x, where, THRESHOLD_MARKS, "LET_TH") for x in entries]
        for value in values:
            if not isinstance(value, str) and not conditions.LET_LOW < value <= conditions.LET_HIGH:
                raise TableError("%s: LET_TH %s lies outside the bisection's bracket, above %g and up to %g"
                                 % (where, _format_number(value), conditions.LET_LOW, conditions.LET_HIGH))
    else:
        values = [_parse_value(x, where) for x in entries]
    for k, value in enumerate(values):
        if index + (k,) in table.values:
            raise TableError("%s: row repeated" % where)
        table.values[index + (k,)] = value


def parse_library(text, source="library"):
    text, propagation = _split_propagation(text, source)
    header = {}
    metrics = []
    axes = {}
    threshold_axes = {}
    settings = {}
    served = {}
    tables = {"table": [], "threshold": [], "width": []}
    table = None
    kind = None
    axis_units = dict(AXES + (NU_AXIS,))
    for number, raw in enumerate(text.splitlines(), 1):
        where = "%s line %d" % (source, number)
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()

        # header, each line once and before the first table
        if words[0] in ("format", "cell", "metric", "setting", "axis", "threshold_axis", "serve"):
            if table is not None or any(tables.values()):
                raise TableError("%s: %s line after the first table" % (where, words[0]))
            if words[0] == "setting":
                name, value = _parse_setting(words, where)
                if name in settings:
                    raise TableError("%s: setting %s repeated" % (where, name))
                settings[name] = value
            elif words[0] in ("axis", "threshold_axis"):
                held = axes if words[0] == "axis" else threshold_axes
                units = axis_units if words[0] == "axis" else dict(AXES)
                if len(words) < 4 or words[1] not in units or words[2] != units[words[1]]:
                    raise TableError("%s: bad %s line" % (where, words[0]))
                if words[1] in held:
                    raise TableError("%s: %s %s repeated" % (where, words[0], words[1]))
                grid = tuple(_parse_number(x, where) for x in words[3:])
                if list(grid) != sorted(set(grid)):
                    raise TableError("%s: %s %s must rise strictly" % (where, words[0], words[1]))
                held[words[1]] = grid
            elif words[0] == "serve":
                metric, pair, base = _parse_serve(words, where)
                if (metric, pair) in served:
                    raise TableError("%s: serve %s %dx%d repeated" % ((where, metric) + pair))
                served[(metric, pair)] = base
            elif words[0] == "metric":
                if len(words) != 3 or METRICS.get(words[1]) != words[2]:
                    raise TableError("%s: unknown metric %s" % (where, " ".join(words[1:])))
                if words[1] in metrics:
                    raise TableError("%s: metric %s repeated" % (where, words[1]))
                metrics.append(words[1])
            else:
                if words[0] in header:
                    raise TableError("%s: %s line repeated" % (where, words[0]))
                header[words[0]] = words[1:]
                if words[0] == "format" and " ".join(words[1:]) != FORMAT:
                    raise TableError("%s: format %r is not %r" % (where, " ".join(words[1:]), FORMAT))
                if words[0] == "cell" and len(words) != 2:
                    raise TableError("%s: bad cell line" % where)
        elif words[0] in tables:
            if table is not None:
                raise TableError("%s: table inside a table" % where)
            kind = words[0]
            table = _parse_table_line(words, where)
        elif words[0] == "end":
            if table is None:
                raise TableError("%s: end without a table" % where)
            if any(other.key == table.key for other in tables[kind]):
                raise TableError("%s: second %s for %s" % (where, kind, ", ".join(map(str, table.key))))
            tables[kind].append(table)
            table = None
        else:
            if table is None:
                raise TableError("%s: unreadable line %r" % (where, line))
            _parse_grid_row(line, table, threshold_axes if kind == "threshold" else axes, where)
    if table is not None:
        raise TableError("%s: last table has no end" % source)
    strike = any(metric in metrics for metric in ("qcrit", "let_th", "width"))
    if sorted(header) != ["cell", "format"] or not metrics or (
            strike and any(name not in axes for name, _ in AXES)):
        raise TableError("%s: header incomplete (format, cell, metric and three axes are needed)"
                         % source)
    if not strike and any(name in axes for name, _ in AXES):
        raise TableError("%s: axes of critical charge or generated width without their metrics" % source)
    generated = "let_th" in metrics or "width" in metrics
    if generated and not ("let_th" in metrics and "width" in metrics and "nu" in axes):
        raise TableError("%s: LET_TH and width come together, with the nu axis" % source)
    if "nu" in axes and not generated:
        raise TableError("%s: nu axis without generated width" % source)
    if generated != bool(threshold_axes) or any(name not in threshold_axes for name, _ in AXES if generated):
        raise TableError("%s: generated width needs the three LET_TH axes, and only it has them" % source)
    try:
        check_settings(settings, generated, "t_th" in metrics, strike)
        nu = check_nu(axes["nu"]) if generated else ()
    except TableError as error:
        raise TableError("%s: %s" % (source, error)) from None

    # every declared metric holds tables, every table kind is declared
    for metric, kind in (("qcrit", "table"), ("let_th", "threshold"), ("width", "width")):
        if (metric in metrics) != bool(tables[kind]):
            raise TableError("%s: metric %s %s" % (source, metric, "has no table" if metric in metrics
                                                   else "is not declared, yet has tables"))
    grid = tuple(axes[name] for name, _ in AXES) if strike else ()
    threshold_grid = tuple(threshold_axes[name] for name, _ in AXES) if generated else ()
    if generated:
        try:
            grid_positions(grid, threshold_grid)
        except TableError as error:
            raise TableError("%s: %s" % (source, error)) from None
    for table, held in ([(t, grid) for t in tables["table"]]
                        + [(t, threshold_grid) for t in tables["threshold"]]):
        expected = len(held[0]) * len(held[1]) * len(held[2])
        if len(table.values) != expected:
            raise TableError("%s: table %s holds %d of %d values"
                             % (source, " ".join(map(str, table.key)), len(table.values), expected))

    # a width row for every LET_TH that is a number, as long as its ceiling asks
    thresholds = {table.key: table for table in tables["threshold"]}
    if sorted(thresholds) != sorted(table.key for table in tables["width"]):
        raise TableError("%s: LET_TH and width tables name different vectors or sizes" % source)
    for table in tables["width"]:
        state = thresholds[table.key]
        if (table.state, table.drain) != (state.state, state.drain):
            raise TableError("%s: width table %s disagrees with its LET_TH table on state or drain"
                             % (source, " ".join(map(str, table.key))))
    library = SetLibrary(header["cell"][0], grid, tables["table"], settings, nu,
                         tables["threshold"], tables["width"], threshold_grid, served)
    check_rows(library, source)
    check_served(library, source)
    return _parse_propagation(propagation, source, library, metrics)


def _parse_serve(words, where):
    """serve METRIC SxS BASE: a pair that the tables of BASE serve by scaling."""
    try:
        pairs = [conditions.parse_pair(word) for word in words[2:]]
    except conditions.ConditionError as error:
        raise TableError("%s: %s" % (where, error)) from None
    if len(words) != 4 or words[1] not in conditions.METRICS:
        raise TableError("%s: bad serve line" % where)
    pair, base = pairs
    for sizes in pairs:
        _check_sizes(sizes, where)
    serving = conditions.serving_pair(pair, {base})
    if serving is None:
        raise TableError("%s: %dx%d is not %s times %dx%d"
                         % ((where,) + pair + (" or ".join(map(str, conditions.SCALE_FACTORS)),) + base))
    return words[1], pair, base


def _check_sizes(pair, where):
    """A held or served pair lies on the study's S_T and S_L grids."""
    for axis, size in zip((conditions.S_T, conditions.S_L), pair):
        if size not in axis.grid:
            raise TableError("%s: size pair %dx%d is off the study's sizes, %s %s"
                             % ((where,) + pair + (axis.name, " ".join(map(str, axis.grid)))))


def check_served(library, where):
    """Every served pair has its base held and is not held itself."""
    for (metric, pair), base in sorted(library.served.items()):
        held = {table.key[-2:] for table in (library.tables if metric == "qcrit" else library.thresholds)}
        if pair in held:
            raise TableError("%s: %s at %dx%d is both held and served" % ((where, metric) + pair))
        if base not in held:
            raise TableError("%s: %s at %dx%d is served from %dx%d, which holds no table"
                             % ((where, metric) + pair + base))


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise TableError("library file %s not found" % path)
    return parse_library(path.read_text(), path.name)


# ---------------------------------------------------------------------------
# One metric rebuilt
# ---------------------------------------------------------------------------

# Grids and settings the tables of each metric depend on.  A kept metric must
# agree with the rebuilt library wherever that holds them too, and brings the
# rest along with its tables.
DEPENDS_ON = {
    "qcrit":     (("axes",),      SETTINGS),
    "generated": (("axes", "nu", "threshold_axes"), SETTINGS + GENERATED_SETTINGS),
    "propagated": (("prop_axes", "mu"), PROPAGATED_SETTINGS),
}
METRIC_NAMES = {"qcrit": "critical charge", "generated": "LET_TH and generated width",
                "propagated": "pass threshold and propagated width"}


def _text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, tuple):
        return (" / " if value and isinstance(value[0], tuple) else " ").join(map(_text, value))
    return _format_number(value)


def keep_metric(library, earlier, metric):
    """Move the tables of metric (qcrit or generated) from earlier, the cell's
    model before the rebuild, into library, which was built without them.

    Returns False where earlier holds no such tables. A grid or setting of
    theirs that differs from the rebuilt library's is refused before library
    is changed.
    """
    name_of_metric = METRIC_NAMES[metric]
    if earlier.cell != library.cell:
        raise TableError("the earlier %s.set describes %s" % (library.cell, earlier.cell))
    held = {"qcrit": earlier.tables, "generated": earlier.thresholds,
            "propagated": earlier.pass_thresholds}[metric]
    if not held:
        return False

    # grids and settings, all compared before any is taken
    grids, settings = DEPENDS_ON[metric]
    for name in grids:
        rebuilt, kept = getattr(library, name), getattr(earlier, name)
        if rebuilt and as_written(rebuilt) != as_written(kept):
            raise TableError("%s: the earlier file's %s lies on %s %s, the rebuilt metric's on %s"
                             % (library.cell, name_of_metric, name, _text(kept), _text(rebuilt)))
    for name, _ in settings:
        if name in library.settings and (as_written(library.settings[name])
                                         != as_written(earlier.settings[name])):
            raise TableError("%s: the earlier file's %s was made with %s %s, the rebuilt metric "
                             "with %s" % (library.cell, name_of_metric, name,
                                          _text(earlier.settings[name]),
                                          _text(library.settings[name])))

    for name in grids:
        if not getattr(library, name):
            setattr(library, name, getattr(earlier, name))
    for name, _ in settings:
        library.settings.setdefault(name, earlier.settings[name])
    if metric == "qcrit":
        library.tables = earlier.tables
    elif metric == "generated":
        library.thresholds, library.widths = earlier.thresholds, earlier.widths
    else:
        library.pass_thresholds, library.propagated = earlier.pass_thresholds, earlier.propagated
        library.band, library.interpolant = earlier.band, earlier.interpolant
    library.served.update({key: base for key, base in earlier.served.items() if key[0] == metric})
    return True


# ---------------------------------------------------------------------------
# Propagation
# ---------------------------------------------------------------------------

PROP_AXES = (("c_out", "fF"), ("vdd", "V"), ("temp", "C"), ("t_edge", "ps"))
MU_AXIS = ("mu", "T_IN/T_TH")
PROP_METRICS = ("t_th", "t_out")
PROP_FIELDS = ("pin", "side", "polarity", "output")
POLARITIES = ("positive", "negative")
FILTERED = "filtered"
# Query rules of propagation, named by the library's interpolant line:
# how T_TH is interpolated, where each corner row is read, and in which
# coordinate of t_edge T_OUT and the swing are weighted.
# "aligned" reads each row at the same share of the way in area from its
# T_TH to its least fully swinging T_IN, T_90, so that every corner row
# reaches its full swing where the query's interpolated T_90 lies.  T_90 is
# interpolated as the input's area beyond full_level of its excursion.
PROP_RULES = {
    "linear":       {"threshold": "linear", "row": "mu",      "weights": "linear"},
    "sqrt":         {"threshold": "sqrt",   "row": "mu",      "weights": "sqrt"},
    "area":         {"threshold": "area",   "row": "area",    "weights": "linear"},
    "area_cubic":   {"threshold": "cubic",  "row": "area",    "weights": "sqrt"},
    "area_aligned_half": {"threshold": "cubic", "row": "aligned", "weights": "sqrt", "full_level": 0.5},
    "area_aligned":      {"threshold": "cubic", "row": "aligned", "weights": "sqrt", "full_level": 0.6},
}
INTERPOLANTS = tuple(PROP_RULES)
BAND_LIMIT = 1.1               # a band left out never reaches past this mu
ROW_PARTS = ("t_out", "swing", "edge")
FULL_PART = "full"             # mu, T_OUT, swing and edge at T_90, the least fully swinging T_IN
KNEE_PART = "knee"             # the same at KNEE times T_90


class BandLeftOut(TableError):
    pass


@dataclass
class PassThresholdTable:
    pin: str
    side: str
    polarity: str
    output: str
    values: dict = field(default_factory=dict)     # (i_c_out, i_vdd, i_temp, i_t_edge) -> ps or mark

    @property
    def key(self):
        return (self.pin, self.side, self.polarity)


@dataclass(frozen=True)
class PropagatedRow:
    t_out: tuple          # ps at the first nodes of mu
    swing: tuple          # share of VDD
    edge: tuple           # ps, equivalent output edge
    tail: bool            # T_OUT - T_IN and the edge hold past the last node
    full: tuple = None    # (mu, T_OUT, swing, edge) at T_90, the least fully swinging T_IN
    knee: tuple = None    # the same at KNEE times T_90

    def points(self, mu_axis):
        """(mu, T_OUT, swing, edge) of every node, T_90 and the knee among them, in order of mu."""
        nodes = list(zip(mu_axis[:len(self.t_out)], self.t_out, self.swing, self.edge))
        for point in (self.full, self.knee):
            if point is not None and all(abs(node[0] - point[0]) > 1e-9 * node[0] for node in nodes):
                nodes.append(tuple(point))
        return sorted(nodes)


@dataclass
class PropagatedTable:
    pin: str
    side: str
    polarity: str
    output: str
    rows: dict = field(default_factory=dict)       # (i_c_out, i_vdd, i_temp, i_t_edge) -> PropagatedRow

    @property
    def key(self):
        return (self.pin, self.side, self.polarity)


@dataclass(frozen=True)
class Propagated:
    t_out: float          # ps
    swing: float          # share of VDD
    edge: float           # ps


def check_mu(mu):
    if not mu or list(mu) != sorted(set(mu)) or mu[0] <= 1.0:
        raise TableError("mu nodes must rise strictly from above 1: %s" % (mu,))
    return tuple(mu)


def _mu_weights(nodes, mu, where):
    """(index, position) of mu between nodes: in sqrt(mu - 1) up to SQRT_LIMIT, linear above."""
    tolerance = 1e-9 * nodes[-1]
    if mu < nodes[0] - 1e-12 or mu > nodes[-1] + tolerance:
        raise OutsideGrid("%s: mu = %.6g lies outside its points %g to %g" % (where, mu, nodes[0], nodes[-1]))
    mu = min(max(mu, nodes[0]), nodes[-1])
    for index in range(len(nodes) - 1):
        low, high = nodes[index], nodes[index + 1]
        if mu > high + tolerance:
            continue
        if high <= SQRT_LIMIT + 1e-12 and low >= 1.0:
            return index, ((math.sqrt(mu - 1.0) - math.sqrt(low - 1.0))
                           / (math.sqrt(high - 1.0) - math.sqrt(low - 1.0)))
        return index, (mu - low) / (high - low)
    return len(nodes) - 2, 1.0


def _full_edge(points, row, mu):
    """Edge of a full swing at mu, from the row's full-swing points; None where it has none.

    From T_90 up to the first node past the knee the edge falls as the
    square root of mu - mu_90, because the 90 % crossings part from the
    peak so; linear between later nodes.  Below T_90 the row holds the edge
    at T_90.  The reader makes every row that swings fully hold its T_90.
    """
    full = [(node, edge) for node, _, swing, edge in points if swing >= conditions.FULL_SWING]
    if not full:
        return None
    if len(full) == 1 or mu >= full[-1][0]:
        return full[-1][1] if mu >= full[-1][0] else full[0][1]
    if mu <= full[0][0]:
        return full[0][1]
    index = next(k for k in range(len(full) - 1) if mu <= full[k + 1][0])
    (low, low_edge), (high, high_edge) = full[index], full[index + 1]
    bend = (row.knee or row.full or full[0])[0]
    if low <= bend * (1 + 1e-9):
        start = full[0][0]
        return low_edge + (high_edge - low_edge) * ((math.sqrt(mu - start) - math.sqrt(low - start))
                                                    / (math.sqrt(high - start) - math.sqrt(low - start)))
    return low_edge + (high_edge - low_edge) * (mu - low) / (high - low)


def row_propagation(mu_axis, row, t_th, mu, where="propagation row"):
    """(T_OUT, swing, full-swing edge or None) of one row at mu.

    The row holds T_OUT 0 and swing 0.5 at mu = 1 by the threshold's
    definition.  T_OUT is interpolated in sqrt(mu - 1) up to SQRT_LIMIT and
    the swing linearly.  Past its last node a row with a tail keeps
    T_OUT - T_IN, the swing and the edge.
    """
    nodes = tuple(mu_axis[:len(row.t_out)])
    points = row.points(mu_axis)
    if mu > nodes[-1] * (1 + 1e-9):
        if not row.tail:
            raise OutsideGrid("%s: mu = %.6g lies past its last point %g, which has no tail"
                              % (where, mu, nodes[-1]))
        return (row.t_out[-1] + (mu - nodes[-1]) * t_th, row.swing[-1], row.edge[-1]
                if row.swing[-1] >= conditions.FULL_SWING else None)
    if mu < 1.0 - 1e-12:
        raise OutsideGrid("%s: mu = %.6g lies below 1" % (where, mu))
    at = (1.0,) + tuple(point[0] for point in points)
    mu = max(mu, 1.0)
    index, position = _mu_weights(at, mu, where)
    t_out = (0.0,) + tuple(point[1] for point in points)
    swing = (0.5,) + tuple(point[2] for point in points)

    # the swing rises in proportion to mu - 1 from threshold, so it is linear in mu
    share = (mu - at[index]) / (at[index + 1] - at[index])
    return (t_out[index] + (t_out[index + 1] - t_out[index]) * position,
            swing[index] + (swing[index + 1] - swing[index]) * share, _full_edge(points, row, mu))


EDGE_COORDINATES = {
    "linear": lambda x: x,
    "sqrt":   lambda x: math.sqrt(max(x, 0.0)),
    "square": lambda x: x * x,
}


def _prop_coordinates(library, point, coordinate="linear"):
    """Query point and axes as weighted, t_edge in the given coordinate."""
    axes = list(library.prop_axes)
    point = list(point)
    transform = EDGE_COORDINATES[coordinate]
    axes[3] = tuple(transform(x) for x in axes[3])
    point[3] = transform(point[3])
    return axes, point


def _prop_corners(library, point, coordinate="linear"):
    """(index, weight) of every corner row of a query, weights above zero."""
    names = [name for name, _ in PROP_AXES]
    axes, coordinates = _prop_coordinates(library, point, coordinate)
    brackets = []
    for axis, x, name, shown in zip(axes, coordinates, names, point):
        try:
            brackets.append(_bracket(axis, x, name))
        except OutsideGrid:
            raise OutsideGrid("%s = %g lies outside the grid %g to %g"
                              % (name, shown, library.prop_axes[names.index(name)][0],
                                 library.prop_axes[names.index(name)][-1])) from None
    return [(index, weight) for index, weight in corner_weights(brackets) if weight > 0.0]


def _check_query(library, c_out, vdd, temp, t_edge, s_t):
    if s_t not in conditions.S_T.grid:
        raise OutsideGrid("s_t = %s is off the study's target sizes %s"
                          % (s_t, " ".join(map(str, conditions.S_T.grid))))
    if not library.pass_thresholds:
        raise TableError("%s holds no propagation tables" % library.cell)
    return (c_out / s_t, vdd, temp, t_edge)


def _prop_table(tables, kind, cell, pin, side, polarity):
    for table in tables:
        if table.key == (pin, side, polarity):
            return table
    raise TableError("%s has no %s table for pin %s, side %s, %s input"
                     % (cell, kind, pin, side, polarity))


def overdrive_area(t_in, t_edge, level=0.5):
    """Area of the input pulse beyond level (a share of VDD, from 0.5 up), in VDD ps.

    The pulse is T_IN wide at VDD/2 and rises 0.8 VDD in t_edge, so it is
    T_IN - 2.5 (level - 0.5) t_edge wide at level and reaches the rail from
    T_IN = 1.25 t_edge.
    """
    offset = 2.5 * (level - 0.5) * t_edge
    if t_in >= 1.25 * t_edge:
        return (1.0 - level) * t_in - 1.25 * t_edge * (0.25 - (level - 0.5) ** 2)
    return 0.2 * max(t_in - offset, 0.0) ** 2 / t_edge


def width_of_area(area, t_edge, level=0.5):
    """T_IN of the input pulse whose area beyond level is area."""
    if area >= 1.25 * t_edge * (1.0 - level) ** 2:
        return (area + 1.25 * t_edge * (0.25 - (level - 0.5) ** 2)) / (1.0 - level)
    return 2.5 * (level - 0.5) * t_edge + math.sqrt(area * t_edge / 0.2)


def lookup_pass_threshold(library, pin, side, polarity, c_out, vdd, temp, t_edge, s_t=1):
    """T_TH in ps by the library's rule, or filtered.

    The area rules turn each corner's T_TH into the input's area beyond
    VDD/2 at the corner's own edge, interpolate that, and turn it back at the
    query's edge, because the area moves far less with the edge than T_TH.
    The cubic one interpolates the area by monotone cubics along VDD and
    TEMP, whose grids bend it, and linearly along C_OUT and t_edge.
    """
    point = _check_query(library, c_out, vdd, temp, t_edge, s_t)
    table = _prop_table(library.pass_thresholds, "pass-threshold", library.cell, pin, side, polarity)
    rule = PROP_RULES[library.interpolant]["threshold"]
    if rule == "cubic":
        if any(isinstance(value, str) for value in table.values.values()):
            return _marked_threshold(library, table, point)
        return _cubic_width(library, table.values, point)
    total, marks = 0.0, set()
    for index, weight in _prop_corners(library, point, "sqrt" if rule == "sqrt" else "linear"):
        value = table.values[index]
        if isinstance(value, str):
            marks.add(value)
        elif rule == "area":
            total += weight * overdrive_area(value, library.prop_axes[3][index[3]])
        else:
            total += weight * value
    if marks:
        if len(marks) != 1 or total:
            raise MarkBoundary("%s pin %s: query lies between filtered rows and passing ones"
                               % (library.cell, pin))
        return marks.pop()
    return width_of_area(total, t_edge) if rule == "area" else total


def _cubic_width(library, values, point, level=0.5):
    """T_IN of the area beyond level interpolated by monotone cubics along VDD
    and TEMP and linearly along C_OUT and t_edge, from a T_IN at every grid point."""
    c_axis, vdd_axis, temp_axis, edge_axis = library.prop_axes
    total = 0.0
    for c_index, c_weight in _linear_pair(c_axis, point[0], "c_out"):
        for e_index, e_weight in _linear_pair(edge_axis, point[3], "t_edge"):
            areas = {(j, k): overdrive_area(values[(c_index, j, k, e_index)], edge_axis[e_index], level)
                     for j in range(len(vdd_axis)) for k in range(len(temp_axis))}
            total += c_weight * e_weight * pchip_interpolate((vdd_axis, temp_axis), areas,
                                                             point[1:3], ["vdd", "temp"])
    return width_of_area(total, point[3], level)


def lookup_full_threshold(library, pin, side, polarity, c_out, vdd, temp, t_edge, s_t=1):
    """T_90 in ps, the least T_IN whose output swings fully, by the T_TH rule's cubics.

    The area is taken beyond the rule's full_level, because a full swing
    needs the input well past the gate's switching point.  Every row of the
    planes that the cubics read must hold its T_90.
    """
    point = _check_query(library, c_out, vdd, temp, t_edge, s_t)
    thresholds = _prop_table(library.pass_thresholds, "pass-threshold", library.cell, pin, side, polarity)
    table = _prop_table(library.propagated, "propagation", library.cell, pin, side, polarity)
    values = {}
    for index, t_th in thresholds.values.items():
        row = table.rows.get(index)
        if not isinstance(t_th, str) and row is not None and row.full is not None:
            values[index] = row.full[0] * t_th
    c_axis, vdd_axis, temp_axis, edge_axis = library.prop_axes
    for c_index, _ in _linear_pair(c_axis, point[0], "c_out"):
        for e_index, _ in _linear_pair(edge_axis, point[3], "t_edge"):
            for j, k in itertools.product(range(len(vdd_axis)), range(len(temp_axis))):
                if (c_index, j, k, e_index) not in values:
                    raise MarkBoundary("%s pin %s: row %s has no full swing to align on"
                                       % (library.cell, pin, ",".join("%g" % axis[i] for axis, i in zip(
                                           library.prop_axes, (c_index, j, k, e_index)))))
    return _cubic_width(library, values, point, PROP_RULES[library.interpolant].get("full_level", 0.5))


def _linear_pair(axis, value, name):
    """(node, weight) of the one or two nodes around value that weigh."""
    low, t = _bracket(axis, value, name)
    return [(index, weight) for index, weight in ((low, 1.0 - t), (low + 1, t)) if weight > 0.0]


def _marked_threshold(library, table, point):
    """A cubic T_TH where the table holds marks: the mark where every corner holds it."""
    corners = [table.values[index] for index, _ in _prop_corners(library, point)]
    if all(isinstance(value, str) for value in corners) and len(set(corners)) == 1:
        return corners[0]
    raise MarkBoundary("%s pin %s: a table with filtered rows is not interpolated by cubics"
                       % (library.cell, table.pin))


def _row_input(library, t_in, t_th, t_edge, row_t_th, row_edge, t_90=None, row_t_90=None):
    """T_IN of a corner row that answers a query at t_in.

    With the area interpolant the row is read where its input's area beyond
    VDD/2 stands to its threshold area as the query's does, because rows of
    different edges line up on that ratio; otherwise at the same mu.  The
    aligned rule reads the row at the same share of the area from T_TH to
    T_90 below T_90, and in proportion to the area at T_90 above it.
    """
    rule = PROP_RULES[library.interpolant]["row"]
    if rule == "mu":
        return row_t_th * t_in / t_th
    area, row_th = overdrive_area(t_in, t_edge), overdrive_area(row_t_th, row_edge)
    if rule == "area":
        return width_of_area(row_th * area / overdrive_area(t_th, t_edge), row_edge)
    query_th, query_90 = overdrive_area(t_th, t_edge), overdrive_area(t_90, t_edge)
    if not query_90 > query_th:
        raise TableError("T_90 %.4g ps does not lie above T_TH %.4g ps" % (t_90, t_th))
    row_90 = overdrive_area(row_t_90, row_edge)
    if area <= query_90:
        return width_of_area(row_th + (row_90 - row_th) * (area - query_th) / (query_90 - query_th),
                             row_edge)
    return width_of_area(row_90 * area / query_90, row_edge)


def lookup_propagated(library, pin, side, polarity, c_out, vdd, temp, t_edge, t_in, s_t=1):
    """T_OUT, swing and equivalent edge at T_IN in ps, or filtered below T_TH.

    T_TH is interpolated first.  Each corner row is read at its own T_IN
    (_row_input), T_OUT is weighted and scaled by T_IN over the rows'
    weighted T_IN, so it is 0 at T_TH and keeps T_OUT - T_IN on the tail,
    and the swing is weighted alike.  The full-swing edge is read at the
    query's mu and weighted in the square of t_edge, as output edges bend
    with the input edge.  The edge is a partial swing's edge where the
    weighted swing stays below a full swing.
    """
    if not 0 < t_in <= conditions.PROP_T_HIGH / 1e-12 * (1 + 1e-9):
        raise OutsideGrid("T_IN = %g ps lies outside the study's range, above 0 and up to %g ps"
                          % (t_in, conditions.PROP_T_HIGH / 1e-12))
    t_th = lookup_pass_threshold(library, pin, side, polarity, c_out, vdd, temp, t_edge, s_t)
    if t_th == FILTERED or t_in < t_th:
        return FILTERED
    mu = t_in / t_th
    if library.band is not None and mu < library.band:
        raise BandLeftOut("%s pin %s: T_IN %.4g ps is %.4g times T_TH, inside the band up to %g "
                          "that the library leaves out" % (library.cell, pin, t_in, mu, library.band))
    point = _check_query(library, c_out, vdd, temp, t_edge, s_t)
    thresholds = _prop_table(library.pass_thresholds, "pass-threshold", library.cell, pin, side, polarity)
    table = _prop_table(library.propagated, "propagation", library.cell, pin, side, polarity)

    def corner_row(index):
        row = table.rows.get(index)
        row_t_th = thresholds.values[index]
        where = "%s pin %s row %s" % (library.cell, pin, ",".join(
            "%g" % axis[i] for axis, i in zip(library.prop_axes, index)))
        if row is None or isinstance(row_t_th, str):
            raise MarkBoundary("%s: filtered, so it holds no widths" % where)
        return row, row_t_th, where

    aligned = PROP_RULES[library.interpolant]["row"] == "aligned"
    t_90 = (lookup_full_threshold(library, pin, side, polarity, c_out, vdd, temp, t_edge, s_t)
            if aligned else None)

    def row_mu(index):
        """mu at which the corner row answers the query."""
        row, row_t_th, where = corner_row(index)
        row_t_90 = row.full[0] * row_t_th if aligned else None
        row_in = _row_input(library, t_in, t_th, t_edge, row_t_th, library.prop_axes[3][index[3]],
                            t_90, row_t_90)
        return row, row_t_th, where, row_in

    # width and swing
    t_out = weighted_in = swing = 0.0
    for index, weight in _prop_corners(library, point, PROP_RULES[library.interpolant]["weights"]):
        row, row_t_th, where, row_in = row_mu(index)
        row_out, row_swing, _ = row_propagation(library.mu, row, row_t_th, row_in / row_t_th, where)
        t_out += weight * row_out
        weighted_in += weight * row_in
        swing += weight * row_swing
    t_out *= t_in / weighted_in

    # full-swing edge, read at the query's mu, or where the aligned rows answer
    full_edge = 0.0
    missing_edge = False
    for index, weight in _prop_corners(library, point, "square"):
        row, row_t_th, where, row_in = row_mu(index)
        row_edge = row_propagation(library.mu, row, row_t_th, row_in / row_t_th if aligned else mu,
                                   where)[2]
        if row_edge is None:
            missing_edge = True
        else:
            full_edge += weight * row_edge

    if swing <= 0.5:
        edge = math.inf
    elif swing < conditions.FULL_SWING:
        edge = 0.4 * t_out / (swing - 0.5)
    elif missing_edge:
        raise MarkBoundary("%s pin %s: a full swing at mu %.4g next to a row that never swings fully"
                           % (library.cell, pin, mu))
    else:
        edge = full_edge
    return Propagated(t_out, swing, edge)


# ---------------------------------------------------------------------------
# Propagation tables: build, write, read
# ---------------------------------------------------------------------------


def _prop_fields(table):
    return "pin=%s side=%s polarity=%s output=%s" % (table.pin, table.side, table.polarity, table.output)


def propagation_header(library):
    lines = ["prop_axis %s %s %s" % (name, unit, " ".join(_format_number(x) for x in axis))
             for (name, unit), axis in zip(PROP_AXES, library.prop_axes)]
    lines.append("axis %s %s %s" % (MU_AXIS + (" ".join(_format_number(x) for x in library.mu),)))
    lines.append("interpolant t_edge %s" % library.interpolant)
    if library.band is not None:
        lines.append("band mu %s" % _format_number(library.band))
    return lines


def propagation_blocks(library):
    lines = []
    axes = library.prop_axes
    for table in library.pass_thresholds:
        lines += ["", "pass_threshold %s" % _prop_fields(table)]
        for i, j, k in itertools.product(*[range(len(axis)) for axis in axes[:3]]):
            row = [_format_value(table.values[(i, j, k, m)]) for m in range(len(axes[3]))]
            lines.append("  %s : %s" % (" ".join(_format_number(axis[n]) for axis, n
                                                 in zip(axes, (i, j, k))), " ".join(row)))
        lines.append("end")
    for table in library.propagated:
        lines += ["", "propagated %s" % _prop_fields(table)]
        for index in sorted(table.rows):
            row = table.rows[index]
            point = " ".join(_format_number(axis[n]) for axis, n in zip(axes, index))
            for part in ROW_PARTS:
                values = " ".join(_format_number(x) for x in getattr(row, part))
                lines.append("  %s %s : %s%s" % (point, part, values,
                                                 " tail" if part == "t_out" and row.tail else ""))
            for part in (FULL_PART, KNEE_PART):
                if getattr(row, part) is not None:
                    lines.append("  %s %s : %s" % (point, part, " ".join(_format_number(x)
                                                                         for x in getattr(row, part))))
        lines.append("end")
    return lines


def add_propagation(library, results, settings, mu, band=None, interpolant="sqrt"):
    """Pass-threshold and propagation tables of one cell's results, put into library."""
    check_settings(settings, propagated=True, strike=False)
    mu = check_mu(mu)
    if interpolant not in INTERPOLANTS:
        raise TableError("t_edge interpolant %r is not one of %s" % (interpolant, ", ".join(INTERPOLANTS)))
    if band is not None and not 1.0 < band <= BAND_LIMIT:
        raise TableError("a band left out must end above mu 1 and at most at %g, not %g" % (BAND_LIMIT, band))
    axes = tuple(_grid(getattr(r, name) for r in results) for name in ("c_out", "vdd", "temp", "t_edge"))
    thresholds, widths = {}, {}
    for result in results:
        arc = result.arc
        if arc.cell != library.cell:
            raise TableError("%s: a propagation result of %s" % (library.cell, arc.cell))
        key = (arc.pin, arc.side, arc.polarity)
        table = thresholds.get(key)
        if table is None:
            table = thresholds[key] = PassThresholdTable(arc.pin, arc.side, arc.polarity, arc.output)
            widths[key] = PropagatedTable(arc.pin, arc.side, arc.polarity, arc.output)
        elif table.output != arc.output:
            raise TableError("%s %s: output polarity changes across the grid" % (library.cell, key))
        index = tuple(axis.index(x) for axis, x in zip(axes, result.point))
        if index in table.values:
            raise TableError("%s %s: two results at %s" % (library.cell, key, index))
        if result.mark:
            table.values[index] = result.mark
            continue
        table.values[index] = result.t_th
        if len(result.nodes) > len(mu):
            raise TableError("%s %s: %d nodes for %d mu nodes" % (library.cell, key, len(result.nodes), len(mu)))
        full, knee = ((None if node is None else (node.mu, node.t_out, node.swing, node.edge))
                      for node in (result.full, result.knee))
        widths[key].rows[index] = PropagatedRow(tuple(node.t_out for node in result.nodes),
                                                tuple(node.swing for node in result.nodes),
                                                tuple(node.edge for node in result.nodes), result.tail,
                                                full, knee)
    library.prop_axes, library.mu, library.band, library.interpolant = axes, mu, band, interpolant
    library.pass_thresholds = [thresholds[key] for key in sorted(thresholds)]
    library.propagated = [widths[key] for key in sorted(widths)]
    library.settings.update(settings)
    check_propagation(library, library.cell)
    return library


def check_propagation(library, where):
    """Full tables, a row for every passing T_TH, and tails only where both rails were reached."""
    axes = library.prop_axes
    expected = math.prod(len(axis) for axis in axes)
    if library.settings.get("prop_full_swing") != conditions.FULL_SWING:
        raise TableError("%s: tables made with full swings from %s of VDD; this reader takes %g"
                         % (where, library.settings.get("prop_full_swing"), conditions.FULL_SWING))
    widths = {table.key: table for table in library.propagated}
    if sorted(widths) != sorted(table.key for table in library.pass_thresholds):
        raise TableError("%s: pass-threshold and propagation tables name different arcs" % where)
    for table in library.pass_thresholds:
        name = " ".join(table.key)
        if len(table.values) != expected:
            raise TableError("%s: pass-threshold table %s holds %d of %d values"
                             % (where, name, len(table.values), expected))
        rows = widths[table.key]
        if rows.output != table.output:
            raise TableError("%s: propagation table %s disagrees with its threshold on the output polarity"
                             % (where, name))
        passing = {index for index, value in table.values.items() if not isinstance(value, str)}
        if set(rows.rows) != passing:
            raise TableError("%s: propagation table %s holds rows at %d points, T_TH numbers at %d"
                             % (where, name, len(rows.rows), len(passing)))
        for index, row in sorted(rows.rows.items()):
            point = " ".join(_format_number(axis[i]) for axis, i in zip(axes, index))
            lengths = {len(getattr(row, part)) for part in ROW_PARTS}
            if len(lengths) != 1 or not row.t_out:
                raise TableError("%s: propagation table %s row %s holds parts of different lengths"
                                 % (where, name, point))
            if len(row.t_out) > len(library.mu):
                raise TableError("%s: propagation table %s row %s holds %d nodes for %d mu nodes"
                                 % (where, name, point, len(row.t_out), len(library.mu)))
            t_th = table.values[index]
            last_in = library.mu[len(row.t_out) - 1] * t_th
            if row.tail and not (row.swing[-1] >= conditions.RAIL_SWING
                                 and last_in >= 1.25 * axes[3][index[3]] * (1 - 1e-6)):
                raise TableError("%s: propagation table %s row %s has a tail, yet its last node "
                                 "reached no rail" % (where, name, point))
            share = conditions.SETTLE_SHARE + 1e-5
            if row.tail and (len(row.t_out) < 2 or row.swing[-2] < conditions.FULL_SWING
                             or abs(row.edge[-1] - row.edge[-2]) > share * row.edge[-1]
                             or abs(row.swing[-1] - row.swing[-2]) > share):
                raise TableError("%s: propagation table %s row %s has a tail, yet its last node "
                                 "had not settled" % (where, name, point))
            if not row.tail and len(row.t_out) < len(library.mu) and \
                    library.mu[len(row.t_out)] * t_th <= conditions.PROP_T_HIGH / 1e-12:
                raise TableError("%s: propagation table %s row %s ends below %g ps without a tail"
                                 % (where, name, point, conditions.PROP_T_HIGH / 1e-12))
            if any(not (x > 0) for x in row.t_out + row.edge) or any(not (x > 0.5) for x in row.swing):
                raise TableError("%s: propagation table %s row %s holds a width, edge or swing out of range"
                                 % (where, name, point))
            _check_full(library.mu, row, t_th, "%s: propagation table %s row %s" % (where, name, point))


def _check_full(mu_axis, row, t_th, where):
    """T_90 lies between the last node below a full swing (or T_TH) and the first
    node above it, swings fully there, and stands where the nodes swing fully.
    The knee lies at KNEE times T_90 unless that passes 5 ns.  T_OUT rises
    through both, and the edge falls from T_90 to the knee."""
    flags = [swing >= conditions.FULL_SWING for swing in row.swing]
    if row.full is None:
        if any(flags):
            raise TableError("%s swings fully but holds no %s line" % (where, FULL_PART))
        if row.knee is not None:
            raise TableError("%s holds a %s line without a %s line" % (where, KNEE_PART, FULL_PART))
        _check_rising(mu_axis, row, where)
        return
    if True not in flags or flags != sorted(flags):
        raise TableError("%s holds a %s line, but its full swings are %s, not one run to the end"
                         % (where, FULL_PART, "".join("1" if flag else "0" for flag in flags)))
    first = flags.index(True)
    low = mu_axis[first - 1] if first else 1.0
    mu, t_out, swing, edge = row.full
    if not low < mu <= mu_axis[first] * (1 + 1e-9):
        raise TableError("%s: T_90 at mu %g lies outside %g to %g" % (where, mu, low, mu_axis[first]))
    if not (conditions.FULL_SWING <= swing <= row.swing[first] + 1e-6 and t_out > 0 and edge > 0):
        raise TableError("%s: T_90 holds a width, edge or swing out of range" % where)
    high = conditions.PROP_T_HIGH / 1e-12
    if row.knee is None:
        if mu * conditions.KNEE * t_th <= high * (1 + 1e-9):
            raise TableError("%s holds a %s line but no %s line" % (where, FULL_PART, KNEE_PART))
    else:
        knee_mu, knee_out, knee_swing, knee_edge = row.knee
        if mu * conditions.KNEE * t_th > high * (1 + 1e-9):
            raise TableError("%s holds a %s line past %g ps" % (where, KNEE_PART, high))
        if abs(knee_mu / mu - conditions.KNEE) > 1e-5 * conditions.KNEE or knee_swing < swing - 1e-6 \
                or not knee_edge > 0 or knee_edge > edge * (1 + 1e-6):
            raise TableError("%s: the knee at mu %g, swing %g, edge %g does not follow T_90 at mu %g, "
                             "swing %g, edge %g" % (where, knee_mu, knee_swing, knee_edge, mu, swing, edge))
    _check_rising(mu_axis, row, where)


def _check_rising(mu_axis, row, where):
    points = row.points(mu_axis)
    if any(later[1] < earlier[1] for earlier, later in zip(points, points[1:])):
        raise TableError("%s: T_OUT falls between its points" % where)


def _split_propagation(text, source):
    """Propagation lines blanked out of text, and (line number, words) of each."""
    kept, taken = [], []
    inside = False
    tables_seen = False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        head = words[0] if words else ""
        if inside:
            taken.append((number, words))
            kept.append("")
            if head == "end":
                inside = False
            continue
        if head in ("pass_threshold", "propagated"):
            inside = True
            tables_seen = True
            taken.append((number, words))
            kept.append("")
        elif head in ("prop_axis", "interpolant", "band") or (head == "axis" and words[1:2] == ["mu"]):
            if tables_seen:
                raise TableError("%s line %d: %s line after the first table" % (source, number, head))
            taken.append((number, words))
            kept.append("")
        else:
            if head in ("table", "threshold", "width"):
                tables_seen = True
            kept.append(raw)
    if inside:
        raise TableError("%s: last table has no end" % source)
    return "\n".join(kept) + "\n", taken


def _parse_prop_row(words, table, axes, mu, where):
    line = " ".join(words)
    if ":" not in words:
        raise TableError("%s: unreadable line %r" % (where, line))
    split = words.index(":")
    head, entries = words[:split], words[split + 1:]
    if isinstance(table, PassThresholdTable):
        if len(head) != 3:
            raise TableError("%s: unreadable line %r" % (where, line))
        point = [_parse_number(x, where) for x in head]
        try:
            index = tuple(axis.index(x) for axis, x in zip(axes, point))
        except ValueError:
            raise TableError("%s: row %s is not on the grid" % (where, " ".join(head))) from None
        if len(entries) != len(axes[3]):
            raise TableError("%s: row holds %d of %d values" % (where, len(entries), len(axes[3])))
        for k, text in enumerate(entries):
            value = _parse_value(text, where, (FILTERED,), "T_TH")
            low, high = conditions.PROP_T_LOW / 1e-12, conditions.PROP_T_HIGH / 1e-12
            if not isinstance(value, str) and not low < value <= high * (1 + 1e-9):
                raise TableError("%s: T_TH %s lies outside the bisection's bracket, above %g and up to %g ps"
                                 % (where, text, low, high))
            if index + (k,) in table.values:
                raise TableError("%s: row repeated" % where)
            table.values[index + (k,)] = value
        return None
    if len(head) != 5 or head[4] not in ROW_PARTS + (FULL_PART, KNEE_PART):
        raise TableError("%s: unreadable line %r" % (where, line))
    point = [_parse_number(x, where) for x in head[:4]]
    try:
        index = tuple(axis.index(x) for axis, x in zip(axes, point))
    except ValueError:
        raise TableError("%s: row %s is not on the grid" % (where, " ".join(head[:4]))) from None
    tail = bool(entries) and entries[-1] == "tail"
    if tail:
        if head[4] != "t_out":
            raise TableError("%s: only a t_out line may end in tail" % where)
        entries = entries[:-1]
    if head[4] in (FULL_PART, KNEE_PART) and len(entries) != 4:
        raise TableError("%s: a %s line holds mu, T_OUT, swing and edge, not %d values"
                         % (where, head[4], len(entries)))
    if head[4] not in (FULL_PART, KNEE_PART) and (not entries or len(entries) > len(mu)):
        raise TableError("%s: row holds %d values for %d mu nodes" % (where, len(entries), len(mu)))
    values = []
    for text in entries:
        if text in (FILTERED,) + MARKS + THRESHOLD_MARKS:
            raise TableError("%s: mark %s inside a propagation row" % (where, text))
        values.append(_parse_number(text, where))
    return index, head[4], tuple(values), tail


def _parse_propagation(taken, source, library, metrics):
    """Propagation header and tables of a file, put into the library read from the rest."""
    axes, mu, interpolant, band = {}, None, None, None
    pending = {}
    thresholds, widths = [], []
    table = None
    for number, words in taken:
        where = "%s line %d" % (source, number)
        head = words[0]
        if head == "prop_axis":
            units = dict(PROP_AXES)
            if len(words) < 4 or words[1] not in units or words[2] != units[words[1]]:
                raise TableError("%s: bad prop_axis line" % where)
            if words[1] in axes:
                raise TableError("%s: prop_axis %s repeated" % (where, words[1]))
            grid = tuple(_parse_number(x, where) for x in words[3:])
            if list(grid) != sorted(set(grid)):
                raise TableError("%s: prop_axis %s must rise strictly" % (where, words[1]))
            axes[words[1]] = grid
        elif head == "axis":
            if mu is not None or len(words) < 4 or words[2] != MU_AXIS[1]:
                raise TableError("%s: bad or repeated mu axis line" % where)
            mu = check_mu(tuple(_parse_number(x, where) for x in words[3:]))
        elif head == "interpolant":
            if interpolant is not None or len(words) != 3 or words[1] != "t_edge" or words[2] not in INTERPOLANTS:
                raise TableError("%s: bad or repeated interpolant line" % where)
            interpolant = words[2]
        elif head == "band":
            if band is not None or len(words) != 3 or words[1] != "mu":
                raise TableError("%s: bad or repeated band line" % where)
            band = _parse_number(words[2], where)
            if not 1.0 < band <= BAND_LIMIT:
                raise TableError("%s: a band left out must end above mu 1 and at most at %g"
                                 % (where, BAND_LIMIT))
        elif head in ("pass_threshold", "propagated"):
            fields = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if sorted(fields) != sorted(PROP_FIELDS) or len(fields) != len(words) - 1 \
                    or fields["polarity"] not in POLARITIES or fields["output"] not in POLARITIES:
                raise TableError("%s: bad %s line" % (where, head))
            if len(axes) != len(PROP_AXES) or mu is None:
                raise TableError("%s: %s table before the four prop_axis lines and the mu axis" % (where, head))
            kind = PassThresholdTable if head == "pass_threshold" else PropagatedTable
            table = kind(*(fields[name] for name in PROP_FIELDS))
            pending = {}
        elif head == "end":
            held = thresholds if isinstance(table, PassThresholdTable) else widths
            if any(other.key == table.key for other in held):
                raise TableError("%s: second table for %s" % (where, " ".join(table.key)))
            if isinstance(table, PropagatedTable):
                for index, parts in sorted(pending.items()):
                    if not set(ROW_PARTS) <= set(parts):
                        raise TableError("%s: propagation row lacks %s"
                                         % (where, ", ".join(sorted(set(ROW_PARTS) - set(parts)))))
                    full, knee = (parts.get(part) for part in (FULL_PART, KNEE_PART))
                    table.rows[index] = PropagatedRow(parts["t_out"][0], parts["swing"][0],
                                                      parts["edge"][0], parts["t_out"][1],
                                                      None if full is None else full[0],
                                                      None if knee is None else knee[0])
            held.append(table)
            table = None
        else:
            grid = tuple(axes[name] for name, _ in PROP_AXES)
            read = _parse_prop_row(words, table, grid, mu, where)
            if read is not None:
                index, part, values, tail = read
                if part in pending.setdefault(index, {}):
                    raise TableError("%s: %s line repeated" % (where, part))
                pending[index][part] = (values, tail)
    held = bool(thresholds or widths)
    declared = [metric for metric in PROP_METRICS if metric in metrics]
    if held != bool(declared) or (declared and sorted(declared) != sorted(PROP_METRICS)):
        raise TableError("%s: metrics t_th and t_out come together with their tables" % source)
    if (axes or mu or interpolant or band is not None) and not held:
        raise TableError("%s: propagation axes without propagation tables" % source)
    if not held:
        return library
    if len(axes) != len(PROP_AXES) or mu is None or interpolant is None:
        raise TableError("%s: propagation needs four prop_axis lines, the mu axis and the interpolant"
                         % source)
    library.prop_axes = tuple(axes[name] for name, _ in PROP_AXES)
    library.mu, library.interpolant, library.band = mu, interpolant, band
    library.pass_thresholds, library.propagated = thresholds, widths
    check_propagation(library, source)
    return library
