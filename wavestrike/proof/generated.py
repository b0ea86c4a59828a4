# ---------------------------------------------------------------------------
# generated.py  LET_TH and width grids proved by direct runs
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .. import conditions, kit, tables
from ..measure import generated, qcrit
from . import qcrit as qcrit_proof
from . import write_tables

LET_TH_SHARE = 0.02               # bounds of the sign-off's generated rows
LET_TH_FLOOR_FC = 0.1
WIDTH_SHARE = 0.05
WIDTH_FLOOR_PS = 2.0
SPLIT_RATIO = qcrit_proof.SPLIT_RATIO
MAX_SPLITS = qcrit_proof.MAX_SPLITS
MARK_RATIO = qcrit_proof.MARK_RATIO
CENTRE_SIZES = qcrit_proof.CENTRE_SIZES
THRESHOLD, WIDTH, NU_AXIS = "let_th", "width", 3


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    cell: str
    vector: str
    s_t: int
    s_l: int
    metric: str             # let_th or width
    kind: str               # cl, vdd, temp or nu for a line check, centre for a cell centre
    point: tuple            # cl, vdd, temp
    nu: float               # LET over the direct LET_TH; None for a LET_TH check
    let: float              # absolute LET of a width check
    intervals: tuple        # (grid, axis, low, high) of every interval the point tests
    library: object
    direct: object
    ratio: float


@dataclass
class CellProof:
    cell: str
    threshold_grid: tuple                           # cl, vdd, temp of LET_TH
    width_grid: tuple                               # cl, vdd, temp of the widths
    nu: tuple
    depth: dict = field(default_factory=dict)       # (grid, axis, low, high) -> splits so far
    checks: list = field(default_factory=list)      # checks of the last round
    checked: int = 0
    added: list = field(default_factory=list)       # (grid, axis name, value) of each split
    verdict: str = "open"                           # open, proved or missed
    reason: str = ""

    @property
    def worst(self):
        return max(self.checks, key=lambda check: check.ratio, default=None)

    def worst_of(self, metric):
        return max((c for c in self.checks if c.metric == metric), key=lambda c: c.ratio, default=None)


# ---------------------------------------------------------------------------
# Error
# ---------------------------------------------------------------------------


def _ratio(library_value, direct_value, share, floor):
    if isinstance(library_value, str) or isinstance(direct_value, str):
        return 0.0 if library_value == direct_value else MARK_RATIO
    return abs(library_value - direct_value) / max(share * direct_value, floor)


def threshold_ratio(library_value, direct_value):
    floor = LET_TH_FLOOR_FC / (conditions.CHARGE_PER_LET * conditions.COLLECTION_DEPTH)
    return _ratio(library_value, direct_value, LET_TH_SHARE, floor)


def width_ratio(library_value, direct_value):
    return _ratio(library_value, direct_value, WIDTH_SHARE, WIDTH_FLOOR_PS)


# ---------------------------------------------------------------------------
# Check points
# ---------------------------------------------------------------------------


def _tagged(points, grid_name):
    return [(kind, point, tuple((grid_name,) + interval for interval in tested))
            for kind, point, tested in points]


def bases(grid):
    """Points the check lines pass through: the nominal point and the four VDD and TEMP corners.

    The nominal supply is the top of the range, where LET_TH is highest and a
    row reaches the lowest nu, so the corners at the least supply carry the
    lines of the low supplies and the nu line of the highest nu.
    """
    nominal = qcrit_proof.NOMINAL
    for index, name in enumerate(qcrit_proof.AXIS_NAMES):
        if nominal[index] not in grid[index]:
            raise ProofError("nominal %s = %g is off the grid" % (name, nominal[index]))
    points = [nominal]
    for vdd in (grid[1][0], grid[1][-1]):
        for temp in (grid[2][0], grid[2][-1]):
            if (nominal[0], vdd, temp) not in points:
                points.append((nominal[0], vdd, temp))
    return points


def line_points(grid):
    """Midpoint of every interval on the lines through each base point, each point once."""
    points, seen = [], set()
    for base in bases(grid):
        for index, name in enumerate(qcrit_proof.AXIS_NAMES):
            for low, high in qcrit_proof.intervals(grid[index]):
                point = list(base)
                point[index] = qcrit_proof.midpoint(low, high)
                point = tuple(point)
                if point not in seen:
                    seen.add(point)
                    points.append((name, point, ((index, low, high),)))
    return points


def threshold_points(grid, s_t, s_l):
    """LET_TH check points of a table: (kind, point, intervals)."""
    points = line_points(grid)
    if (s_t, s_l) in CENTRE_SIZES:
        points += qcrit_proof.centre_points(grid)
    return _tagged(points, THRESHOLD)


def nu_midpoints(nu):
    return [(qcrit_proof.spice_value((low + high) / 2), low, high) for low, high in zip(nu[:-1], nu[1:])]


def width_points(grid, nu, s_t, s_l):
    """Width check points of a table: (kind, point, nu values, intervals of each).

    A line check off the grid in C_L, VDD or TEMP reads every nu node; the nu
    lines read every nu midpoint at each base point; a centre reads the nu
    midpoints off the grid in all four axes.
    """
    points = []
    for kind, point, tested in _tagged(line_points(grid), WIDTH):
        points.append((kind, point, [(node, tested) for node in nu]))
    for base in bases(grid):
        points.append(("nu", base, [(middle, ((WIDTH, NU_AXIS, low, high),))
                                    for middle, low, high in nu_midpoints(nu)]))
    if (s_t, s_l) in CENTRE_SIZES:
        for kind, point, tested in _tagged(qcrit_proof.centre_points(grid), WIDTH):
            points.append((kind, point, [(middle, tested + ((WIDTH, NU_AXIS, low, high),))
                                         for middle, low, high in nu_midpoints(nu)]))
    return points


def reachable(nu_values, threshold):
    """Those nu of a point whose LET lies within the study's range."""
    return [(value, tested) for value, tested in nu_values
            if value * threshold <= conditions.LET_HIGH * (1 + 1e-12)]


def _deck_groups(points):
    """Check points as products of axis values, each a LET_TH deck of one temperature.

    At each temperature the supplies that share a set of loads go in one deck,
    so every point is run once and no point is added.
    """
    by_temp = {}
    for cl, vdd, temp in set(points):
        by_temp.setdefault(temp, {}).setdefault(vdd, set()).add(cl)
    products = []
    for temp, supplies in sorted(by_temp.items()):
        by_loads = {}
        for vdd, loads in supplies.items():
            by_loads.setdefault(tuple(sorted(loads)), []).append(vdd)
        for loads, vdds in sorted(by_loads.items()):
            products.append((loads, tuple(sorted(vdds)), (temp,)))
    return products


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------


def _vectors(function):
    return {kit.vector_name(vector): (vector, state) for vector, state in kit.static_vectors(function)}


def check_grids(proof, sizes, served=()):
    """(pair, k, LET_TH grid, width grid) of every held and served pair, in the pair's own loads."""
    grids = [(pair, 1, proof.threshold_grid, proof.width_grid) for pair in sizes]
    for pair, _, k in served:
        grids.append((pair, k, qcrit_proof.served_grid(proof.threshold_grid, k),
                      qcrit_proof.served_grid(proof.width_grid, k)))
    return grids


def threshold_jobs(proof, function, netlists, sizes, served=()):
    """LET_TH decks at every check point of a cell, LET_TH and width points alike."""
    planned = []
    for name, (vector, state) in sorted(_vectors(function).items()):
        for (s_t, s_l), _, threshold_grid, width_grid in check_grids(proof, sizes, served):
            points = [point for _, point, _ in threshold_points(threshold_grid, s_t, s_l)]
            points += [point for _, point, _ in width_points(width_grid, proof.nu, s_t, s_l)]
            for cl, vdd, temp in _deck_groups(points):
                deck = generated.threshold_deck(proof.cell, function, netlists, vector, s_t, s_l,
                                                cl, vdd, temp)
                deck.name = "proof-" + deck.name
                planned.append((deck, proof.cell, name, state, s_t, s_l))
    return planned


def width_jobs(proof, function, netlists, sizes, thresholds, served=()):
    """Width decks at every width check of a cell, at LETs of the direct LET_TH."""
    planned = []
    for name, (vector, state) in sorted(_vectors(function).items()):
        for (s_t, s_l), _, _, width_grid in check_grids(proof, sizes, served):
            rows = []
            for kind, point, nu_values in width_points(width_grid, proof.nu, s_t, s_l):
                row = thresholds[(proof.cell, name, s_t, s_l) + point]
                if row.mark:
                    continue
                lets = [value * row.let_th for value, _ in reachable(nu_values, row.let_th)]
                if lets:
                    rows.append(point + (lets,))
            for deck in generated.width_decks(proof.cell, function, netlists, vector, s_t, s_l, rows):
                deck.name = "proof-" + deck.name
                planned.append((deck, proof.cell, name, state, s_t, s_l))
    return planned


def direct_thresholds(planned, build_root, jobs, stream, label):
    """(cell, vector, s_t, s_l, cl, vdd, temp) -> direct ThresholdRow."""
    return {(row.cell, row.vector, row.s_t, row.s_l, row.cl, row.vdd, row.temp): row
            for row in generated.run_thresholds(planned, build_root, jobs, stream, label)}


# ---------------------------------------------------------------------------
# Evaluation and split decision
# ---------------------------------------------------------------------------


def _width(lookup, table, point, argument, pair):
    try:
        return lookup(table.vector, *point, argument, s_t=pair[0], s_l=pair[1])
    except tables.MarkBoundary:
        return "mark_boundary"
    except tables.OutsideGrid:
        return "outside_row"


def threshold_intervals(grid, point):
    """Intervals of the LET_TH grid that hold a point off its nodes."""
    tested = []
    for axis, (values, x) in enumerate(zip(grid, point)):
        if x in values:
            continue
        for low, high in zip(values[:-1], values[1:]):
            if low < x < high:
                tested.append((THRESHOLD, axis, low, high))
    return tuple(tested)


def evaluate(proof, library, thresholds, widths, sizes, served=()):
    """Checks of one round: the library at each check point against the direct run."""
    checks = []
    for table in library.thresholds:
        if (table.s_t, table.s_l) not in sizes:
            raise ProofError("%s holds size pair %dx%d outside the plan" % (proof.cell, table.s_t, table.s_l))
        for pair, k, threshold_grid, width_grid in check_grids(proof, sizes, served):
            if (pair[0] // k, pair[1] // k) == (table.s_t, table.s_l):
                checks += _table_checks(proof, library, thresholds, widths, table, pair, k,
                                        threshold_grid, width_grid)
    return checks


def _table_checks(proof, library, thresholds, widths, table, pair, k, threshold_grid, width_grid):
    """Checks of one table at a held pair (k = 1) or at a pair it serves."""
    checks = []
    key = (proof.cell, table.vector) + pair

    def direct_threshold(point):
        row = thresholds.get(key + point)
        if row is None:
            raise ProofError("%s %s: no direct LET_TH at %s, s_t=%d s_l=%d"
                             % ((proof.cell, table.vector, point) + pair))
        return row

    def held(point, tested, grid_name):
        if k == 1:
            return tested
        grid = proof.threshold_grid if grid_name == THRESHOLD else proof.width_grid
        return qcrit_proof.held_intervals(grid, k, point, tested, (grid_name,))

    for kind, point, tested in threshold_points(threshold_grid, *pair):
        row = direct_threshold(point)
        direct = row.mark or row.let_th
        try:
            value = library.lookup_threshold(table.vector, *point, s_t=pair[0], s_l=pair[1])
        except tables.MarkBoundary:
            value = "mark_boundary"
        checks.append(Check(proof.cell, table.vector, pair[0], pair[1], THRESHOLD, kind, point,
                            None, None, held(point, tested, THRESHOLD), value, direct,
                            threshold_ratio(value, direct)))

    for kind, point, nu_values in width_points(width_grid, proof.nu, *pair):
        row = direct_threshold(point)

        # No direct width where the direct LET_TH is a mark: the library's
        # LET_TH there, a number or another mark, is scored against it.
        if row.mark:
            try:
                value = library.lookup_threshold(table.vector, *point, s_t=pair[0], s_l=pair[1])
            except tables.MarkBoundary:
                value = "mark_boundary"
            tested = threshold_intervals(proof.threshold_grid, (point[0] / k,) + point[1:])
            checks.append(Check(proof.cell, table.vector, pair[0], pair[1], WIDTH, kind, point,
                                None, None, tested, value, row.mark, width_ratio(value, row.mark)))
            continue
        measured = widths.get(key + point, [])
        expected = reachable(nu_values, row.let_th)
        if len(measured) != len(expected):
            raise ProofError("%s %s at %s: %d direct widths for %d nu values"
                             % (proof.cell, table.vector, point, len(measured), len(expected)))
        for (value_nu, tested), (let, direct) in zip(expected, measured):
            if not math.isclose(let, value_nu * row.let_th, rel_tol=1e-6):
                raise ProofError("%s %s at %s: direct width at LET %g, wanted %g"
                                 % (proof.cell, table.vector, point, let, value_nu * row.let_th))
            value = _width(library.lookup_width, table, point, let, pair)
            ratio = width_ratio(value, direct)
            tested = held(point, tested, WIDTH)

            # A miss that the rows alone, read at the direct nu, do not
            # show comes from LET_TH, whose grid is then split instead.
            if ratio > SPLIT_RATIO:
                rows_alone = _width(library.width_at_nu, table, point, value_nu, pair)
                if width_ratio(rows_alone, direct) <= SPLIT_RATIO:
                    tested = threshold_intervals(proof.threshold_grid, (point[0] / k,) + point[1:])
            checks.append(Check(proof.cell, table.vector, pair[0], pair[1], WIDTH, kind, point,
                                value_nu, let, tested, value, direct, ratio))
    return checks


def decide(checks, depth):
    return qcrit_proof.decide(checks, depth)


def split(proof, splits):
    """The proof's grids and nu nodes with every split interval cut in thirds.

    A width interval is cut on the LET_TH grid too, which must hold every
    node of the width grid.
    """
    threshold = [list(axis) for axis in proof.threshold_grid]
    width = [list(axis) for axis in proof.width_grid]
    nu = list(proof.nu)
    depth = dict(proof.depth)
    added = []
    for grid_name, axis, low, high in splits:
        values = qcrit_proof.split_points(low, high)
        if axis == NU_AXIS:
            target, name = nu, "nu"
        else:
            name = qcrit_proof.AXIS_NAMES[axis]
            for value in values:
                conditions.check(name, value)
            target = threshold[axis] if grid_name == THRESHOLD else width[axis]
        for value in values:
            if value in target:
                raise ProofError("%s %s = %g is already a node" % (grid_name, name, value))
            target.append(value)
            added.append((grid_name, name, value))
            if grid_name == WIDTH and axis != NU_AXIS and value not in threshold[axis]:
                threshold[axis].append(value)
        level = depth.pop((grid_name, axis, low, high), 0) + 1
        edges = (low,) + values + (high,)
        for part in zip(edges[:-1], edges[1:]):
            depth[(grid_name, axis) + part] = level
    proof.threshold_grid = tuple(tuple(sorted(axis)) for axis in threshold)
    proof.width_grid = tuple(tuple(sorted(axis)) for axis in width)
    proof.nu = tuple(sorted(nu))
    proof.depth = depth
    proof.added += added
    return added


# ---------------------------------------------------------------------------
# Proof
# ---------------------------------------------------------------------------


def threshold_row(result):
    return generated.ThresholdRow(cell=result.cell, vector=result.vector, state=result.state,
                                  drain=result.drain, s_t=result.s_t, s_l=result.s_l, cl=result.cl,
                                  vdd=result.vdd, temp=result.temp, let_th=result.let_th,
                                  mark=result.mark)


def rebuild(proof, rows, old_threshold, function, netlists, sizes, build_root, jobs, stream, label):
    """LET_TH rows and generated results of one cell on the proof's grids and nu nodes.

    Width decks of a table whose rows are unchanged keep their text, so only
    what a split adds or moves is simulated.
    """
    planned = generated.added_threshold_jobs(proof.cell, function, netlists, sizes, old_threshold,
                                             proof.threshold_grid)
    rows = rows + generated.run_thresholds(planned, build_root, jobs, stream, "let_th " + label)
    functions = {proof.cell: function}
    results = generated.measure_widths(rows, proof.width_grid, functions, netlists, build_root, jobs,
                                       stream, nu=proof.nu, label="width " + label)
    return rows, results


def prove(plan, results, functions, netlists, build_root, jobs=None, stream=None, qcrit_results=None):
    """Prove the LET_TH and width grids of every cell, refining them where a check misses.

    Critical charge shares the width grid, so a split of the width grid adds
    critical-charge points to qcrit_results as well; without them such a
    split is not taken and the cell misses.  Returns the generated and the
    critical-charge results on each cell's final grids and each cell's proof.
    """
    proofs = {}
    by_cell = {}
    rows_of = {}
    qcrit_of = {cell: [] for cell in plan.cells}
    for result in qcrit_results or ():
        qcrit_of.setdefault(result.cell, []).append(result)
    for cell in plan.cells:
        cell_results = [r for r in results if r.cell == cell]
        threshold_grid = tuple(tuple(sorted({getattr(r, name) for r in cell_results}))
                               for name in ("cl", "vdd", "temp"))
        width_grid = tuple(tuple(sorted({getattr(r, name) for r in cell_results if r.widths is not None}))
                           for name in ("cl", "vdd", "temp"))
        proofs[cell] = CellProof(cell, threshold_grid, width_grid, tuple(conditions.NU))
        by_cell[cell] = cell_results
        rows_of[cell] = [threshold_row(result) for result in cell_results]
    settings = conditions.generated_settings()
    served = qcrit_proof.served_pairs(plan.served, plan.sizes)

    for round_number in range(MAX_SPLITS + 1):
        active = [cell for cell in plan.cells if proofs[cell].verdict == "open"]
        if not active:
            break

        # direct runs of every open cell at once
        planned = []
        for cell in active:
            planned += threshold_jobs(proofs[cell], functions[cell], netlists, plan.sizes_of(cell), served)
        thresholds = direct_thresholds(planned, build_root, jobs, stream, "let_th proof %d" % round_number)
        planned = []
        for cell in active:
            planned += width_jobs(proofs[cell], functions[cell], netlists, plan.sizes_of(cell),
                                  thresholds, served)
        widths, _ = generated.run_widths(planned, build_root, jobs, stream, "width proof %d" % round_number)

        # split decision
        for cell in active:
            proof = proofs[cell]
            sizes = plan.sizes_of(cell)
            library = tables.build([], settings, by_cell[cell], proof.nu)[cell]
            library.served = {("generated", pair): held for pair, held, _ in served}
            if library.axes != proof.width_grid or library.threshold_axes != proof.threshold_grid:
                raise ProofError("%s: library grids differ from the proof's" % cell)
            proof.checks = evaluate(proof, library, thresholds, widths, sizes, served)
            proof.checked += len(proof.checks)
            splits, unresolved = decide(proof.checks, proof.depth)
            width_splits = [s for s in splits if s[0] == WIDTH and s[1] != NU_AXIS]
            if not splits and not unresolved:
                proof.verdict = "proved"
                continue
            if unresolved or round_number == MAX_SPLITS:
                proof.verdict = "missed"
                proof.reason = "%d checks past half the bound after %d splits" % (
                    len(unresolved) or sum(c.ratio > SPLIT_RATIO for c in proof.checks), MAX_SPLITS)
                continue
            if width_splits and qcrit_results is None:
                proof.verdict = "missed"
                proof.reason = "needs a split of the width grid in %s, and no critical charge was given to split with it" % (
                    ", ".join(sorted({qcrit_proof.AXIS_NAMES[s[1]] for s in width_splits})))
                continue
            old_threshold, old_width = proof.threshold_grid, proof.width_grid
            split(proof, splits)
            label = "refine %d" % round_number
            rows_of[cell], by_cell[cell] = rebuild(proof, rows_of[cell], old_threshold, functions[cell],
                                                   netlists, sizes, build_root, jobs, stream, label)
            if proof.width_grid != old_width:
                added = []
                for vector, state in kit.static_vectors(functions[cell]):
                    for s_t, s_l in plan.sizes_of(cell):
                        added += qcrit.added_decks(cell, functions[cell], netlists, vector, state,
                                                   s_t, s_l, old_width, proof.width_grid)
                qcrit_of[cell] += qcrit.run_jobs(added, build_root, jobs, label="qcrit " + label,
                                                 stream=stream)

    refined = [result for cell in plan.cells for result in by_cell[cell]]
    refined_qcrit = [result for cell in plan.cells for result in qcrit_of[cell]]
    return refined, refined_qcrit, [proofs[cell] for cell in plan.cells]


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

SUMMARY_COLUMNS = ("cell", "verdict", "let_th_checks", "width_checks", "splits", "added",
                   "worst_let_th_ratio", "worst_let_th_at", "worst_width_ratio", "worst_width_at", "reason")
CHECK_COLUMNS = ("cell", "vector", "s_t", "s_l", "metric", "kind", "cl_ff", "vdd", "temp", "nu", "let",
                 "library", "direct", "ratio")


def _text(value):
    return value if isinstance(value, str) else "%.6g" % value


def describe(check):
    where = "%s st%d sl%d %s cl=%g vdd=%g temp=%g" % ((check.vector, check.s_t, check.s_l, check.kind)
                                                      + check.point)
    return where if check.nu is None else "%s nu=%.4g" % (where, check.nu)


def summary_rows(proofs):
    rows = []
    for proof in proofs:
        row = {"cell": proof.cell, "verdict": proof.verdict,
               "let_th_checks": sum(c.metric == THRESHOLD for c in proof.checks),
               "width_checks": sum(c.metric == WIDTH for c in proof.checks),
               "splits": len(proof.added),
               "added": " ".join("%s:%s=%g" % item for item in proof.added) or "-",
               "reason": proof.reason or "-"}
        for metric in (THRESHOLD, WIDTH):
            worst = proof.worst_of(metric)
            row["worst_%s_ratio" % metric] = "-" if worst is None else "%.3f" % worst.ratio
            row["worst_%s_at" % metric] = "-" if worst is None else describe(worst)
        rows.append(row)
    return rows


def write_reports(proofs, folder, revision):
    """Summary and every check of the last round; revision names the code that ran."""
    checks = [{"cell": check.cell, "vector": check.vector, "s_t": check.s_t, "s_l": check.s_l,
               "metric": check.metric, "kind": check.kind, "cl_ff": "%g" % check.point[0],
               "vdd": "%g" % check.point[1], "temp": "%g" % check.point[2],
               "nu": "" if check.nu is None else "%.6g" % check.nu,
               "let": "" if check.let is None else "%.6g" % check.let,
               "library": _text(check.library), "direct": _text(check.direct),
               "ratio": "%.4f" % check.ratio}
              for proof in proofs for check in proof.checks]
    return write_tables(folder, "generated_proof", "LET_TH and generated-width grid proof, written by "
                        "wavestrike characterise (wavestrike/proof/generated.py) at %s" % revision,
                        SUMMARY_COLUMNS, summary_rows(proofs), CHECK_COLUMNS, checks)
