# ---------------------------------------------------------------------------
# tables.py  critical-charge table model: build, write, read, query
# ---------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

FORMAT = "wavestrike-set 2"
AXES = (("cl", "fF"), ("vdd", "V"), ("temp", "C"))

# Study settings that define the metric; the playback refuses a library whose
# settings differ from its own.  Numbers carry their unit, names none.
SETTINGS = (("tau_rise", "s"), ("tau_fall", "s"), ("load", None), ("criterion", None))
MARKS = ("no_upset", "below_range")
KEY_FIELDS = ("vector", "state", "strike", "drain", "s_t", "s_l")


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


def interpolate(axes, values, point, names=None):
    """Multilinear value at point; a mark is returned only where every weighted corner holds it."""
    names = names or ["axis%d" % i for i in range(len(axes))]
    brackets = [_bracket(axis, x, name) for axis, x, name in zip(axes, point, names)]
    total = 0.0
    seen_marks = set()
    seen_value = False
    for offsets in itertools.product((0, 1), repeat=len(axes)):
        weight = 1.0
        index = []
        for (low, t), offset in zip(brackets, offsets):
            weight *= t if offset else 1.0 - t
            index.append(low + offset)
        if weight == 0.0:
            continue
        corner = values[tuple(index)]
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
class QcritLibrary:
    cell: str
    axes: tuple                                    # cl, vdd, temp grids
    tables: list = field(default_factory=list)
    settings: dict = field(default_factory=dict)   # name -> float or text

    def table(self, vector, strike, s_t=1, s_l=1):
        for table in self.tables:
            if table.key == (vector, strike, s_t, s_l):
                return table
        raise TableError("%s has no table for %s, %s strike, s_t=%s s_l=%s"
                         % (self.cell, vector, strike, s_t, s_l))

    def lookup(self, vector, strike, cl, vdd, temp, s_t=1, s_l=1):
        table = self.table(vector, strike, s_t, s_l)
        return interpolate(self.axes, table.values, (cl, vdd, temp), [name for name, _ in AXES])


def _grid(values):
    return tuple(sorted(set(values)))


def check_settings(settings):
    names = [name for name, _ in SETTINGS]
    if sorted(settings) != sorted(names):
        raise TableError("study settings %s, expected %s" % (", ".join(sorted(settings)) or "none",
                                                             ", ".join(names)))
    for name, unit in SETTINGS:
        value = settings[name]
        if unit is None:
            if not isinstance(value, str) or not re.fullmatch(r"\S+", value):
                raise TableError("setting %s must be one word, not %r" % (name, value))
        elif isinstance(value, str) or not math.isfinite(value) or value <= 0:
            raise TableError("setting %s must be a finite positive number, not %r" % (name, value))
    return settings


def build(results, settings):
    """Table models, one library a cell, from critical-charge results."""
    check_settings(settings)
    libraries = {}
    by_cell = {}
    for result in results:
        by_cell.setdefault(result.cell, []).append(result)
    for cell, cell_results in sorted(by_cell.items()):
        axes = (_grid(r.cl for r in cell_results), _grid(r.vdd for r in cell_results),
                _grid(r.temp for r in cell_results))
        tables = {}
        for result in cell_results:
            key = (result.vector, result.strike, result.s_t, result.s_l)
            table = tables.get(key)
            if table is None:
                table = tables[key] = QcritTable(result.vector, result.state, result.strike,
                                                 result.drain, result.s_t, result.s_l)
            elif (table.state, table.drain) != (result.state, result.drain):
                raise TableError("%s %s: state or drain changes across the grid" % (cell, key))
            index = (axes[0].index(result.cl), axes[1].index(result.vdd), axes[2].index(result.temp))
            if index in table.values:
                raise TableError("%s %s: two results at %s" % (cell, key, index))
            table.values[index] = result.mark if result.mark else result.qcrit
        expected = len(axes[0]) * len(axes[1]) * len(axes[2])
        for key, table in tables.items():
            if len(table.values) != expected:
                raise TableError("%s %s holds %d of %d grid points"
                                 % (cell, key, len(table.values), expected))
        ordered = [tables[key] for key in sorted(tables)]
        libraries[cell] = QcritLibrary(cell, axes, ordered, dict(settings))
    return libraries


# ---------------------------------------------------------------------------
# Text format
# ---------------------------------------------------------------------------


def _format_number(value):
    return "%.6g" % value


def _format_value(value):
    return value if isinstance(value, str) else "%.6g" % value


def format_library(library):
    lines = ["# %s.set  critical-charge table model" % library.cell,
             "format %s" % FORMAT,
             "cell %s" % library.cell,
             "metric qcrit fC"]
    check_settings(library.settings)
    for name, unit in SETTINGS:
        value = library.settings[name]
        if unit is None:
            lines.append("setting %s %s" % (name, value))
        else:
            lines.append("setting %s %s %s" % (name, _format_number(value), unit))
    for (name, unit), axis in zip(AXES, library.axes):
        lines.append("axis %s %s %s" % (name, unit, " ".join(_format_number(x) for x in axis)))
    for table in library.tables:
        lines.append("")
        lines.append("table vector=%s state=%d strike=%s drain=%s s_t=%d s_l=%d"
                     % (table.vector.replace(" ", ","), table.state, table.strike, table.drain,
                        table.s_t, table.s_l))
        for i, cl in enumerate(library.axes[0]):
            for j, vdd in enumerate(library.axes[1]):
                row = [_format_value(table.values[(i, j, k)]) for k in range(len(library.axes[2]))]
                lines.append("  %s %s : %s" % (_format_number(cl), _format_number(vdd), " ".join(row)))
        lines.append("end")
    return "\n".join(lines) + "\n"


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


def _parse_value(text, where):
    """A table entry: a mark, or a finite positive charge."""
    if text in MARKS:
        return text
    value = _parse_number(text, where)
    if value <= 0:
        raise TableError("%s: charge %r is not positive" % (where, text))
    return value


def _parse_setting(words, where):
    units = dict(SETTINGS)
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


def parse_library(text, source="library"):
    header = {}
    axes = {}
    settings = {}
    tables = []
    table = None
    for number, raw in enumerate(text.splitlines(), 1):
        where = "%s line %d" % (source, number)
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()

        # header, each line once and before the first table
        if words[0] in ("format", "cell", "metric", "setting", "axis"):
            if table is not None or tables:
                raise TableError("%s: %s line after the first table" % (where, words[0]))
            if words[0] == "setting":
                name, value = _parse_setting(words, where)
                if name in settings:
                    raise TableError("%s: setting %s repeated" % (where, name))
                settings[name] = value
            elif words[0] == "axis":
                names = dict(AXES)
                if len(words) < 4 or words[1] not in names or words[2] != names[words[1]]:
                    raise TableError("%s: bad axis line" % where)
                if words[1] in axes:
                    raise TableError("%s: axis %s repeated" % (where, words[1]))
                grid = tuple(_parse_number(x, where) for x in words[3:])
                if list(grid) != sorted(set(grid)):
                    raise TableError("%s: axis %s must rise strictly" % (where, words[1]))
                axes[words[1]] = grid
            else:
                if words[0] in header:
                    raise TableError("%s: %s line repeated" % (where, words[0]))
                header[words[0]] = words[1:]
                if words[0] == "format" and " ".join(words[1:]) != FORMAT:
                    raise TableError("%s: format %r is not %r" % (where, " ".join(words[1:]), FORMAT))
                if words[0] == "cell" and len(words) != 2:
                    raise TableError("%s: bad cell line" % where)
                if words[0] == "metric" and words[1:] != ["qcrit", "fC"]:
                    raise TableError("%s: unknown metric %s" % (where, " ".join(words[1:])))
        elif words[0] == "table":
            if table is not None:
                raise TableError("%s: table inside a table" % where)
            fields = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if sorted(fields) != sorted(KEY_FIELDS) or len(fields) != len(words) - 1:
                raise TableError("%s: bad table line" % where)
            try:
                table = QcritTable(fields["vector"].replace(",", " "), int(fields["state"]),
                                   fields["strike"], fields["drain"], int(fields["s_t"]),
                                   int(fields["s_l"]))
            except ValueError:
                raise TableError("%s: bad table line" % where) from None
        elif words[0] == "end":
            if table is None:
                raise TableError("%s: end without a table" % where)
            if any(other.key == table.key for other in tables):
                raise TableError("%s: second table for %s, %s strike, s_t=%d s_l=%d"
                                 % (where, table.vector, table.strike, table.s_t, table.s_l))
            tables.append(table)
            table = None
        else:
            match = re.fullmatch(r"(\S+)\s+(\S+)\s+:\s+(.+)", line)
            if table is None or match is None:
                raise TableError("%s: unreadable line %r" % (where, line))
            missing = [name for name, _ in AXES if name not in axes]
            if missing:
                raise TableError("%s: table row before the axis %s" % (where, ", ".join(missing)))
            cl, vdd = _parse_number(match.group(1), where), _parse_number(match.group(2), where)
            row = [_parse_value(x, where) for x in match.group(3).split()]
            try:
                i = axes["cl"].index(cl)
                j = axes["vdd"].index(vdd)
            except ValueError:
                raise TableError("%s: row %g %g is not on the grid" % (where, cl, vdd)) from None
            if len(row) != len(axes["temp"]):
                raise TableError("%s: row holds %d of %d values" % (where, len(row), len(axes["temp"])))
            for k, value in enumerate(row):
                if (i, j, k) in table.values:
                    raise TableError("%s: row repeated" % where)
                table.values[(i, j, k)] = value
    if table is not None:
        raise TableError("%s: last table has no end" % source)
    if sorted(header) != ["cell", "format", "metric"] or len(axes) != len(AXES):
        raise TableError("%s: header incomplete (format, cell, metric and three axes are needed)"
                         % source)
    try:
        check_settings(settings)
    except TableError as error:
        raise TableError("%s: %s" % (source, error)) from None
    grid = tuple(axes[name] for name, _ in AXES)
    expected = len(grid[0]) * len(grid[1]) * len(grid[2])
    for table in tables:
        if len(table.values) != expected:
            raise TableError("%s: table %s %s holds %d of %d values"
                             % (source, table.vector, table.strike, len(table.values), expected))
    if not tables:
        raise TableError("%s: no table" % source)
    return QcritLibrary(header["cell"][0], grid, tables, settings)


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise TableError("library file %s not found" % path)
    return parse_library(path.read_text(), path.name)
