# ---------------------------------------------------------------------------
# qcrit.py  critical-charge grid proved by direct runs at midpoints
# ---------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

from .. import conditions, kit, tables
from ..measure import qcrit
from . import write_tables

ERROR_SHARE = 0.02          # bound of the metric: 2 % of the direct value
ERROR_FLOOR_FC = 0.1        # or 0.1 fC, whichever is larger
SPLIT_RATIO = 0.5           # a check past half the bound splits its interval
MAX_SPLITS = 2              # splits of one interval, counted from the library grid
MARK_RATIO = 10.0           # a mark that disagrees, or a query between mark and value
AXIS_NAMES = ("cl", "vdd", "temp")
NOMINAL = (conditions.CL.nominal, conditions.VDD.nominal, conditions.TEMP.nominal)
CENTRE_SIZES = ((1, 1),)    # size pairs whose grid-cell centres are checked too


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    cell: str
    vector: str
    strike: str
    s_t: int
    s_l: int
    kind: str               # cl, vdd or temp for a line check, centre for a cell centre
    point: tuple            # cl, vdd, temp
    intervals: tuple        # (axis index, low, high) of every interval the point tests
    library: object         # fC or mark
    direct: object          # fC or mark
    ratio: float


@dataclass
class CellProof:
    cell: str
    grid: tuple                                     # cl, vdd, temp values
    depth: dict = field(default_factory=dict)       # (axis, low, high) -> splits so far
    checks: list = field(default_factory=list)      # checks of the last round
    checked: int = 0                                # checks over every round
    added: list = field(default_factory=list)       # (axis name, value) of each split
    verdict: str = "open"                           # open, proved or missed

    @property
    def worst(self):
        return max(self.checks, key=lambda check: check.ratio, default=None)


# ---------------------------------------------------------------------------
# Error and split decision
# ---------------------------------------------------------------------------


def error_ratio(library_value, direct_value):
    """Error as a share of the bound; a mark that disagrees scores MARK_RATIO."""
    if isinstance(library_value, str) or isinstance(direct_value, str):
        return 0.0 if library_value == direct_value else MARK_RATIO
    bound = max(ERROR_SHARE * direct_value, ERROR_FLOOR_FC)
    return abs(library_value - direct_value) / bound


def decide(checks, depth):
    """Intervals to split, and the checks that no further split may cure.

    Every interval that a check past SPLIT_RATIO tests is split, unless it was
    split MAX_SPLITS times already; a check whose intervals are all at that
    depth is unresolved.
    """
    splits = set()
    unresolved = []
    for check in checks:
        if check.ratio <= SPLIT_RATIO:
            continue
        open_intervals = [interval for interval in check.intervals
                          if depth.get(interval, 0) < MAX_SPLITS]
        if not open_intervals:
            unresolved.append(check)
        splits.update(open_intervals)
    return sorted(splits), unresolved


def split_grid(grid, depth, splits):
    """Grid and depth map after splitting every split interval into thirds.

    Thirds, not halves, because the sign-off's corners and loads lie on the
    midpoints of the library grid, and a halved interval would put them on the
    grid, where the playback no longer sees an interpolated value.
    """
    grid = [list(axis) for axis in grid]
    depth = dict(depth)
    for axis, low, high in splits:
        points = split_points(low, high)
        for value in points:
            conditions.check(AXIS_NAMES[axis], value)
            if value in grid[axis]:
                raise ProofError("%s = %g is already on the grid" % (AXIS_NAMES[axis], value))
            grid[axis].append(value)
        level = depth.pop((axis, low, high), 0) + 1
        edges = (low,) + points + (high,)
        for part in zip(edges[:-1], edges[1:]):
            depth[(axis,) + part] = level
    return tuple(tuple(sorted(axis)) for axis in grid), depth


def spice_value(value):
    """A value as the deck prints it (%g), so that results match their points."""
    return float("%g" % value)


def split_points(low, high):
    return (spice_value(low + (high - low) / 3), spice_value(low + 2 * (high - low) / 3))


def midpoint(low, high):
    return spice_value((low + high) / 2)


# ---------------------------------------------------------------------------
# Check points
# ---------------------------------------------------------------------------


def intervals(axis_values):
    return list(zip(axis_values[:-1], axis_values[1:]))


def line_points(grid):
    """Midpoint of every interval on the line through the nominal point."""
    for index, name in enumerate(AXIS_NAMES):
        if NOMINAL[index] not in grid[index]:
            raise ProofError("nominal %s = %g is off the grid" % (name, NOMINAL[index]))
    points = []
    for index, name in enumerate(AXIS_NAMES):
        for low, high in intervals(grid[index]):
            point = list(NOMINAL)
            point[index] = midpoint(low, high)
            points.append((name, tuple(point), ((index, low, high),)))
    return points


def centre_points(grid):
    """Centre of every grid cell of the three axes."""
    points = []
    for cells in itertools.product(*(intervals(axis) for axis in grid)):
        point = tuple(midpoint(low, high) for low, high in cells)
        tested = tuple((index, low, high) for index, (low, high) in enumerate(cells))
        points.append(("centre", point, tested))
    return points


def table_points(grid, s_t, s_l):
    points = line_points(grid)
    if (s_t, s_l) in CENTRE_SIZES:
        points += centre_points(grid)
    return points


# ---------------------------------------------------------------------------
# Served pairs
# ---------------------------------------------------------------------------


def served_pairs(served, sizes):
    """(pair, held pair, k) of every served pair whose held pair is among sizes."""
    triples = []
    for pair in served:
        serving = conditions.serving_pair(pair, sizes)
        if serving is not None:
            triples.append((pair,) + serving)
    return triples


def served_grid(grid, k):
    """Check grid of a pair served k times larger, in its own loads.

    Its C_L nodes are k times the held nodes up to the study's top, the top
    itself, and the nominal load, so the lines pass through the served pair's
    own nominal point.
    """
    top = min(k * grid[0][-1], conditions.CL.high)
    nodes = {spice_value(k * value) for value in grid[0] if k * value <= top} | {spice_value(top)}
    if not k * grid[0][0] <= NOMINAL[0] <= top:
        raise ProofError("nominal cl = %g lies outside the loads %g to %g of a pair served %d times larger"
                         % (NOMINAL[0], k * grid[0][0], top, k))
    nodes.add(NOMINAL[0])
    return (tuple(sorted(nodes)),) + tuple(grid[1:])


def held_interval(axis_values, value):
    """(low, high) of the held interval that holds value, or None on a node.

    A served node divided by k can miss the held node by the rounding of %g,
    so a value within 1e-5 of a node sits on it.
    """
    if any(abs(value - node) <= 1e-5 * max(1.0, abs(node)) for node in axis_values):
        return None
    for low, high in intervals(axis_values):
        if low < value < high:
            return low, high
    raise ProofError("%g lies outside the held grid %s" % (value, axis_values))


def held_intervals(grid, k, point, tested, prefix=()):
    """Intervals of the held grid that a check at a served point tests.

    The served C_L intervals map into the held one that holds the point's
    C_L / k, which is tested even where the served grid has a node there.
    """
    mapped = [interval for interval in tested if interval[len(prefix)] != 0]
    interval = held_interval(grid[0], point[0] / k)
    if interval is not None:
        mapped.append(prefix + (0,) + interval)
    return tuple(mapped)


def _groups(points):
    """Check points as products of axis values, each a deck."""
    groups = {}
    for kind, point, _ in points:
        if kind == "centre":
            key = ("centre", point[1], point[2])
            groups.setdefault(key, ([], (point[1],), (point[2],)))[0].append(point[0])
        else:
            index = AXIS_NAMES.index(kind)
            key = (kind,)
            if key not in groups:
                groups[key] = [[value] for value in point]
                groups[key][index] = []
            groups[key][index].append(point[index])
    return [tuple(tuple(sorted(set(values))) for values in group) for _, group in sorted(groups.items())]


# ---------------------------------------------------------------------------
# Proof
# ---------------------------------------------------------------------------


def check_jobs(proof, function, netlists, sizes, served=()):
    """Decks of every check point of a cell, for every vector and size pair, held or served."""
    planned = []
    for vector, state in kit.static_vectors(function):
        for s_t, s_l in sizes:
            for cl, vdd, temp in _groups(table_points(proof.grid, s_t, s_l)):
                planned += qcrit.grid_decks(proof.cell, function, netlists, vector, state,
                                            s_t, s_l, cl, vdd, temp)
        for pair, _, k in served:
            for cl, vdd, temp in _groups(line_points(served_grid(proof.grid, k))):
                planned += qcrit.grid_decks(proof.cell, function, netlists, vector, state,
                                            pair[0], pair[1], cl, vdd, temp)
    return planned


def _check(proof, library, direct, table, pair, kind, point, tested):
    result = direct.get((table.vector, table.strike) + pair + point)
    if result is None:
        raise ProofError("%s %s %s: no direct run at %s, s_t=%d s_l=%d"
                         % ((proof.cell, table.vector, table.strike, point) + pair))
    direct_value = result.mark or result.qcrit
    try:
        library_value = library.lookup(table.vector, table.strike, *point, s_t=pair[0], s_l=pair[1])
    except tables.MarkBoundary:
        library_value = "mark_boundary"
    return Check(proof.cell, table.vector, table.strike, pair[0], pair[1], kind, point, tested,
                 library_value, direct_value, error_ratio(library_value, direct_value))


def evaluate(proof, library, direct_results, sizes, served=()):
    """Checks of one round: the library at each check point against the direct run."""
    direct = {(r.vector, r.strike, r.s_t, r.s_l, r.cl, r.vdd, r.temp): r for r in direct_results}
    checks = []
    for table in library.tables:
        if (table.s_t, table.s_l) not in sizes:
            raise ProofError("%s holds size pair %dx%d outside the plan"
                             % (proof.cell, table.s_t, table.s_l))
        for kind, point, tested in table_points(library.axes, table.s_t, table.s_l):
            checks.append(_check(proof, library, direct, table, (table.s_t, table.s_l), kind, point, tested))
        for pair, held, k in served:
            if (table.s_t, table.s_l) != held:
                continue
            for kind, point, tested in line_points(served_grid(library.axes, k)):
                checks.append(_check(proof, library, direct, table, pair, kind, point,
                                     held_intervals(library.axes, k, point, tested)))
    return checks


def prove(plan, results, functions, netlists, build_root, jobs=None, stream=None):
    """Prove every cell's grid, refining it where a check misses.

    Returns the results on each cell's final grid and the proof of each cell.
    """
    base = (tuple(plan.cl), tuple(plan.vdd), tuple(plan.temp))
    proofs = {cell: CellProof(cell, base) for cell in plan.cells}
    by_cell = {cell: [r for r in results if r.cell == cell] for cell in plan.cells}
    settings = conditions.qcrit_settings()
    served = served_pairs(plan.served, plan.sizes)

    for round_number in range(MAX_SPLITS + 1):
        active = [cell for cell in plan.cells if proofs[cell].verdict == "open"]
        if not active:
            break

        # direct runs at every check point of the open cells
        planned = []
        for cell in active:
            planned += check_jobs(proofs[cell], functions[cell], netlists, plan.sizes_of(cell), served)
        direct = qcrit.run_jobs(planned, build_root, jobs, label="proof %d" % round_number,
                                stream=stream)

        # split decision
        refine = []
        for cell in active:
            proof = proofs[cell]
            library = tables.build(by_cell[cell], settings)[cell]
            library.served = {("qcrit", pair): held for pair, held, _ in served}
            if library.axes != proof.grid:
                raise ProofError("%s: library grid %s differs from the proof's %s"
                                 % (cell, library.axes, proof.grid))
            proof.checks = evaluate(proof, library, [r for r in direct if r.cell == cell],
                                    plan.sizes_of(cell), served)
            proof.checked += len(proof.checks)
            splits, unresolved = decide(proof.checks, proof.depth)
            if not splits and not unresolved:
                proof.verdict = "proved"
            elif unresolved or round_number == MAX_SPLITS:
                proof.verdict = "missed"
            else:
                old = proof.grid
                proof.grid, proof.depth = split_grid(proof.grid, proof.depth, splits)
                proof.added += [(AXIS_NAMES[axis], value) for axis, low, high in splits
                                for value in split_points(low, high)]
                refine.append((cell, old))

        # results at the points that the splits add
        planned = []
        for cell, old in refine:
            for vector, state in kit.static_vectors(functions[cell]):
                for s_t, s_l in plan.sizes_of(cell):
                    planned += qcrit.added_decks(cell, functions[cell], netlists, vector, state,
                                                 s_t, s_l, old, proofs[cell].grid)
        if planned:
            added = qcrit.run_jobs(planned, build_root, jobs, label="refine %d" % round_number,
                                   stream=stream)
            for result in added:
                by_cell[result.cell].append(result)

    refined = [result for cell in plan.cells for result in by_cell[cell]]
    return refined, [proofs[cell] for cell in plan.cells]


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

SUMMARY_COLUMNS = ("cell", "verdict", "points_checked", "splits", "added", "worst_ratio", "worst_at")
CHECK_COLUMNS = ("cell", "vector", "strike", "s_t", "s_l", "kind", "cl_ff", "vdd", "temp",
                 "library_fc", "direct_fc", "ratio")


def _text(value):
    return value if isinstance(value, str) else "%.5g" % value


def describe(check):
    return "%s %s st%d sl%d %s cl=%g vdd=%g temp=%g" % (
        (check.vector, check.strike, check.s_t, check.s_l, check.kind) + check.point)


def summary_rows(proofs):
    rows = []
    for proof in proofs:
        worst = proof.worst
        rows.append({
            "cell": proof.cell,
            "verdict": proof.verdict,
            "points_checked": proof.checked,
            "splits": len(proof.added),
            "added": " ".join("%s=%g" % pair for pair in proof.added) or "-",
            "worst_ratio": "-" if worst is None else "%.3f" % worst.ratio,
            "worst_at": "-" if worst is None else describe(worst),
        })
    return rows


def write_reports(proofs, folder, revision):
    """Summary and every check of the last round; revision names the code that ran."""
    checks = [{"cell": check.cell, "vector": check.vector, "strike": check.strike, "s_t": check.s_t,
               "s_l": check.s_l, "kind": check.kind, "cl_ff": "%g" % check.point[0],
               "vdd": "%g" % check.point[1], "temp": "%g" % check.point[2],
               "library_fc": _text(check.library), "direct_fc": _text(check.direct),
               "ratio": "%.4f" % check.ratio}
              for proof in proofs for check in proof.checks]
    return write_tables(folder, "grid_proof", "critical-charge grid proof, written by wavestrike "
                        "characterise (wavestrike/proof/qcrit.py) at %s" % revision,
                        SUMMARY_COLUMNS, summary_rows(proofs), CHECK_COLUMNS, checks)
