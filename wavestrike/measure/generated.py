# ---------------------------------------------------------------------------
# generated.py  LET_TH and generated pulse width, bias-dependent model
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .. import conditions, kit, spice, tables
from . import qcrit
from .qcrit import MeasureError, record_number

NO_SET = "no_set"              # no crossing up to the top of the LET bracket
BELOW_RANGE = qcrit.BELOW_RANGE    # a crossing at the bottom of the bracket already
PS = 1e-12


@dataclass(frozen=True)
class ThresholdRow:
    cell: str
    vector: str
    state: int
    drain: str            # n: charge leaves the node, p: charge enters it
    s_t: int
    s_l: int
    cl: float             # fF
    vdd: float            # V
    temp: float           # C
    let_th: float = None  # MeV cm2/mg, upper end of the final bracket
    mark: str = None
    transients: int = 0

    @property
    def key(self):
        return (self.cell, self.vector, self.s_t, self.s_l)


@dataclass(frozen=True)
class GeneratedResult:
    cell: str
    vector: str
    state: int
    drain: str
    s_t: int
    s_l: int
    cl: float
    vdd: float
    temp: float
    let_th: float = None
    mark: str = None
    widths: tuple = ()    # ps at the first nodes of conditions.NU; None off the width grid
    transients: int = 0

    @property
    def key(self):
        return (self.cell, self.vector, self.s_t, self.s_l)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


def _fixture(cell, function, netlists, vector, s_t, s_l):
    inputs, nodes = qcrit.fixture_lines(function, netlists[cell], vector)
    return "\n".join(part for part in (inputs, "xdut %s %s m=%d" % (nodes, cell, s_t),
                                       qcrit.load_lines(s_l)) if part)


def render(title, fixture, sweep, includes=".include cells.sp"):
    """A deck of the bias-dependent model around fixture, with its control sweep."""
    return spice.render("generated.sp", {
        "title": title,
        "includes": includes,
        "fixture": fixture,
        "sweep": sweep,
        "tau_rise": "%g" % conditions.TAU_RISE,
        "tau_fall": "%g" % conditions.TAU_FALL,
        "charge_per_let": "%g" % (conditions.CHARGE_PER_LET * 1e-15),
        "collection_depth": "%g" % conditions.COLLECTION_DEPTH,
        "reservoir_cap": "%g" % conditions.RESERVOIR_CAP,
        "drain_res": "%g" % conditions.DRAIN_RES,
        "junction_limit": "%g" % conditions.JUNCTION_LIMIT,
    })


def _deck_name(kind, cell, vector, s_t, s_l):
    return "%s-%s-%s-st%d-sl%d" % (kind, cell, kit.vector_name(vector).replace(" ", "_").replace("=", ""),
                                   s_t, s_l)


def threshold_deck(cell, function, netlists, vector, s_t, s_l, cl, vdd, temp):
    """One deck finding LET_TH at every point of cl x vdd x temp."""
    points = len(cl) * len(vdd) * len(temp)
    if points > conditions.POINTS_PER_DECK:
        raise MeasureError("deck of %d points exceeds %d" % (points, conditions.POINTS_PER_DECK))
    sweep = spice.render("generated_threshold.ctl", {
        "cl_list": " ".join("%g" % value for value in cl),
        "vdd_list": " ".join("%g" % value for value in vdd),
        "temp_list": " ".join("%g" % value for value in temp),
        "let_low": "%g" % conditions.LET_LOW,
        "let_high": "%g" % conditions.LET_HIGH,
        "steps": conditions.THRESHOLD_STEPS,
        "step": "%g" % conditions.STRIKE_STEP,
        "stop": "%g" % conditions.STRIKE_STOP,
        "stop_when": qcrit.stop_when(2),
        "stop_when_inner": qcrit.stop_when(6),
    })
    title = "%s at %s, s_t=%d s_l=%d, LET_TH" % (cell, kit.vector_name(vector), s_t, s_l)
    text = render(title, _fixture(cell, function, netlists, vector, s_t, s_l), sweep)
    files = {"cells.sp": netlists[cell], "load.sp": netlists[kit.LOAD_SUBCIRCUIT]}
    return spice.Deck(name=_deck_name("letth", cell, vector, s_t, s_l), text=text, files=files,
                      points=points)


def threshold_jobs(plan, functions, netlists, cells=None):
    """Threshold decks of a plan's LET_TH grid, one a vector, size pair and temperature."""
    jobs = []
    per_temp = len(plan.cl) * len(plan.vdd)
    if per_temp > conditions.POINTS_PER_DECK:
        raise MeasureError("%d loads and supplies exceed a deck of %d points"
                           % (per_temp, conditions.POINTS_PER_DECK))
    for cell in cells or plan.cells:
        for vector, state in kit.static_vectors(functions[cell]):
            for s_t, s_l in plan.sizes_of(cell):
                for temp in plan.threshold_temp:
                    deck = threshold_deck(cell, functions[cell], netlists, vector, s_t, s_l,
                                          plan.cl, plan.vdd, (temp,))
                    jobs.append((deck, cell, kit.vector_name(vector), state, s_t, s_l))
    return jobs


def added_threshold_jobs(cell, function, netlists, sizes, old, new):
    """Threshold decks of the points of grid new that grid old lacks, one a temperature.

    Decks of the old grid keep their text, so a refined LET_TH grid runs only
    the points that it adds.
    """
    if not all(set(a) <= set(b) for a, b in zip(old, new)):
        raise MeasureError("refined LET_TH grid of %s drops points of the grid before it" % cell)
    added = [tuple(value for value in b if value not in a) for a, b in zip(old, new)]
    parts = ((added[0], new[1], new[2]), (old[0], added[1], new[2]), (old[0], old[1], added[2]))
    jobs = []
    for vector, state in kit.static_vectors(function):
        for s_t, s_l in sizes:
            for cl, vdd, temps in parts:
                if not (cl and vdd and temps):
                    continue
                # one deck a part where it fits, since most of a small deck's time is set-up
                per_temp = len(cl) * len(vdd)
                step = max(1, conditions.POINTS_PER_DECK // per_temp)
                for start in range(0, len(temps), step):
                    deck = threshold_deck(cell, function, netlists, vector, s_t, s_l, cl, vdd,
                                          temps[start:start + step])
                    jobs.append((deck, cell, kit.vector_name(vector), state, s_t, s_l))
    return jobs


def width_row_block(cl, vdd, temp, lets):
    return spice.render("generated_width_row.ctl", {
        "cl": "%g" % cl,
        "cl_farad": "%g" % (cl * 1e-15),
        "vdd": "%g" % vdd,
        "temp": "%g" % temp,
        "lets": " ".join("%.9g" % let for let in lets),
        "recovery_share": "%g" % conditions.RECOVERY_SHARE,
        "stop_base": "%g" % conditions.WIDTH_STOP_BASE,
        "stop_margin": "%g" % conditions.WIDTH_STOP_MARGIN,
        "charge_per_let_c": "%g" % (conditions.CHARGE_PER_LET * conditions.COLLECTION_DEPTH * 1e-15),
        "reservoir_cap": "%g" % conditions.RESERVOIR_CAP,
        "empty_share": "%g" % conditions.RESERVOIR_EMPTY,
        "settle": "%g" % conditions.WIDTH_SETTLE,
        "long_run": "%g" % conditions.LONG_RUN,
        "long_step": "%g" % conditions.LONG_STEP,
        "long_method": conditions.LONG_METHOD,
        "step": "%g" % conditions.STRIKE_STEP,
    })


def width_decks(cell, function, netlists, vector, s_t, s_l, rows):
    """Decks measuring widths; rows are (cl, vdd, temp, lets), packed in order."""
    decks = []
    batch = []
    count = 0

    def flush():
        if not batch:
            return
        sweep = spice.render("generated_width.ctl", {
            "rows": "\n".join(width_row_block(*row) for row in batch)})
        first = batch[0]
        title = "%s at %s, s_t=%d s_l=%d, widths from cl=%g vdd=%g temp=%g" % (
            cell, kit.vector_name(vector), s_t, s_l, first[0], first[1], first[2])
        text = render(title, _fixture(cell, function, netlists, vector, s_t, s_l), sweep)
        files = {"cells.sp": netlists[cell], "load.sp": netlists[kit.LOAD_SUBCIRCUIT]}
        name = "%s-%d" % (_deck_name("width", cell, vector, s_t, s_l), len(decks))
        decks.append(spice.Deck(name=name, text=text, files=files,
                                points=sum(len(row[3]) for row in batch)))

    for row in rows:
        if not row[3]:
            raise MeasureError("%s at %s: a width row holds no LET" % (cell, kit.vector_name(vector)))
        if count and count + len(row[3]) > conditions.WIDTH_POINTS_PER_DECK:
            flush()
            batch, count = [], 0
        batch.append(row)
        count += len(row[3])
    flush()
    return decks


# ---------------------------------------------------------------------------
# Records to results
# ---------------------------------------------------------------------------


def _state_and_drain(record, cell, vector, expected_state):
    state = int(record_number(record, "state"))
    if state != expected_state:
        raise MeasureError("%s at %s: operating point gives output %d, the function %d"
                           % (cell, vector, state, expected_state))
    drain = record.get("drain")
    if drain not in ("1", "-1") or (drain == "1") != (state == 1):
        raise MeasureError("%s at %s: drain %r does not follow output %d" % (cell, vector, drain, state))
    return state, "n" if drain == "1" else "p"


def interpret_threshold(record, cell, vector, expected_state, s_t, s_l):
    state, drain = _state_and_drain(record, cell, vector, expected_state)
    set_high = record.get("set_high")
    if set_high not in ("0", "1"):
        raise MeasureError("%s at %s: set_high %r is neither 0 nor 1" % (cell, vector, set_high))
    low, high = record_number(record, "let_lo"), record_number(record, "let_hi")
    value = mark = None
    if set_high == "0":
        mark = NO_SET
    elif low <= conditions.LET_LOW:
        mark = BELOW_RANGE
    else:
        value = high
    return ThresholdRow(cell=cell, vector=vector, state=state, drain=drain, s_t=s_t, s_l=s_l,
                        cl=record_number(record, "cl"), vdd=record_number(record, "vdd"), temp=record_number(record, "temp"),
                        let_th=value, mark=mark, transients=int(record.get("transients", 0)))


def interpret_width(record, cell, vector, expected_state):
    """(cl, vdd, temp), LET and width in ps (or no_set) of one width point."""
    _state_and_drain(record, cell, vector, expected_state)
    crossed = record.get("crossed")
    if crossed not in ("0", "1"):
        raise MeasureError("%s at %s: crossed %r is neither 0 nor 1" % (cell, vector, crossed))
    point = (record_number(record, "cl"), record_number(record, "vdd"), record_number(record, "temp"))
    let = record_number(record, "let")
    if crossed == "0":
        return point, let, NO_SET
    first, second = record_number(record, "first"), record_number(record, "second")
    if not 0 <= first < second:
        raise MeasureError("%s at %s, LET %g: crossings at %g s and %g s are out of order"
                           % (cell, vector, let, first, second))
    return point, let, (second - first) / PS


# ---------------------------------------------------------------------------
# Normalised LET
# ---------------------------------------------------------------------------


def ceilings(rows, grid):
    """Highest nu that each row of the width grid must reach, by the table model's rule.

    rows lie on the LET_TH grid, which holds grid (cl, vdd, temp); LET_TH is
    taken as the table file writes it, so the rows read back unchanged.
    """
    by_table = {}
    for row in rows:
        by_table.setdefault(row.key, []).append(row)
    result = {}
    for key, table_rows in by_table.items():
        fine = tuple(sorted({getattr(row, name) for row in table_rows}) for name in ("cl", "vdd", "temp"))
        values = {}
        for row in table_rows:
            index = tuple(axis.index(getattr(row, name)) for axis, name in zip(fine, ("cl", "vdd", "temp")))
            if index in values:
                raise MeasureError("%s %s: two LET_TH rows at %s" % (row.cell, row.vector, index))
            values[index] = row.mark or tables.as_written(row.let_th)
        try:
            limits = tables.row_ceilings(grid, fine, values)
        except tables.TableError as error:
            raise MeasureError("%s %s: %s" % (key[0], key[1], error)) from None
        for index, ceiling in limits.items():
            result[(key,) + tuple(axis[i] for axis, i in zip(grid, index))] = ceiling
    return result


def nu_nodes(ceiling, nu=conditions.NU):
    """The nodes of nu up to and including the first at or above ceiling."""
    try:
        return tuple(nu[:tables.row_length(nu, ceiling)])
    except tables.TableError as error:
        raise MeasureError(str(error)) from None


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


def _run(planned, build_root, jobs, label, stream):
    options = {} if stream is None else {"stream": stream}
    records = spice.run_decks([item[0] for item in planned], build_root, jobs, label=label, **options)
    for (deck, *_), deck_records in zip(planned, records):
        if len(deck_records) != deck.points:
            raise MeasureError("deck %s returned %d of %d points"
                               % (deck.name, len(deck_records), deck.points))
    return records


def run_thresholds(planned, build_root, jobs=None, stream=None, label="let_th"):
    """Threshold rows of planned LET_TH decks, in deck order."""
    records = _run(planned, build_root, jobs, label, stream) if planned else []
    rows = []
    for (deck, cell, vector, state, s_t, s_l), deck_records in zip(planned, records):
        for record in deck_records:
            rows.append(interpret_threshold(record, cell, vector, state, s_t, s_l))
    return rows


def run_widths(planned, build_root, jobs=None, stream=None, label="width"):
    """(LET, width) in run order and the transient count at each (cell, vector, s_t, s_l, cl, vdd, temp)."""
    records = _run(planned, build_root, jobs, label, stream) if planned else []
    measured = {}
    transients = {}
    for (deck, cell, vector, state, s_t, s_l), deck_records in zip(planned, records):
        for record in deck_records:
            point, let, width = interpret_width(record, cell, vector, state)
            place = (cell, vector, s_t, s_l) + point
            measured.setdefault(place, []).append((let, width))
            transients[place] = transients.get(place, 0) + int(record.get("transients", 0))
    return measured, transients


def measure_thresholds(plan, functions, netlists, build_root, jobs=None, stream=None):
    return run_thresholds(threshold_jobs(plan, functions, netlists), build_root, jobs, stream)


def measure_widths(rows, grid, functions, netlists, build_root, jobs=None, stream=None,
                   nu=conditions.NU, label="width"):
    """Generated results of threshold rows, widths simulated at the common nu nodes.

    Rows on grid (cl, vdd, temp) get widths; the others hold LET_TH alone.
    """
    limits = ceilings(rows, grid)

    def on_grid(row):
        return row.cl in grid[0] and row.vdd in grid[1] and row.temp in grid[2]

    by_table = {}
    for row in rows:
        by_table.setdefault(row.key, []).append(row)
    planned = []
    for key, table_rows in sorted(by_table.items()):
        cell, vector_name, s_t, s_l = key
        vectors = {kit.vector_name(v): v for v, _ in kit.static_vectors(functions[cell])}
        if vector_name not in vectors:
            raise MeasureError("%s has no static vector %s" % (cell, vector_name))
        vector = vectors[vector_name]
        width_rows = []
        for row in sorted(table_rows, key=lambda r: (r.temp, r.cl, r.vdd)):
            if row.mark or not on_grid(row):
                continue
            nodes = nu_nodes(limits[(row.key, row.cl, row.vdd, row.temp)], nu)
            width_rows.append((row.cl, row.vdd, row.temp, [node * row.let_th for node in nodes]))
        state = table_rows[0].state
        for deck in width_decks(cell, functions[cell], netlists, vector, s_t, s_l, width_rows):
            planned.append((deck, cell, vector_name, state, s_t, s_l))
    measured, transients = run_widths(planned, build_root, jobs, stream, label)

    results = []
    for row in rows:
        place = row.key + (row.cl, row.vdd, row.temp)
        widths = () if on_grid(row) else None
        if not row.mark and on_grid(row):
            points = measured.get(place, [])
            nodes = nu_nodes(limits[(row.key, row.cl, row.vdd, row.temp)], nu)
            lets = [node * row.let_th for node in nodes]
            if len(points) != len(lets) or any(abs(let - wanted) > 1e-6 * wanted
                                               for (let, _), wanted in zip(points, lets)):
                raise MeasureError("%s at %s, cl=%g vdd=%g temp=%g: widths at %d of %d LETs"
                                   % (row.cell, row.vector, row.cl, row.vdd, row.temp,
                                      len(points), len(lets)))
            widths = tuple(width for _, width in points)
        results.append(GeneratedResult(
            cell=row.cell, vector=row.vector, state=row.state, drain=row.drain, s_t=row.s_t,
            s_l=row.s_l, cl=row.cl, vdd=row.vdd, temp=row.temp, let_th=row.let_th, mark=row.mark,
            widths=widths, transients=row.transients + transients.get(place, 0)))
    return results


def measure(plan, functions, netlists, build_root, jobs=None, stream=None):
    rows = measure_thresholds(plan, functions, netlists, build_root, jobs, stream)
    return measure_widths(rows, (plan.cl, plan.vdd, plan.temp), functions, netlists, build_root,
                          jobs, stream)


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------


def threshold_rank(mark, value):
    """Sort key of a LET_TH: below_range under every value, no_set above."""
    return qcrit.rank(mark, value, NO_SET, "LET_TH")


def least_threshold(rows):
    """The row with the least LET_TH, marks ranked; None for no rows."""
    rows = list(rows)
    if not rows:
        return None
    return min(rows, key=lambda row: threshold_rank(row.mark, row.let_th))


def width_rank(width):
    """Sort key of a width: no_set under every width."""
    if width == NO_SET:
        return (0, 0.0)
    if isinstance(width, str) or width is None:
        raise MeasureError("unknown width %r" % (width,))
    return (1, width)


def widest_pulse(points):
    """The (label, width) pair with the widest pulse, no_set ranked lowest; None for none."""
    points = list(points)
    if not points:
        return None
    return max(points, key=lambda point: width_rank(point[1]))


def widths_up_to(result, let, nu=conditions.NU):
    """(LET, width) of a result's nodes below an absolute LET, and at that LET itself.

    The width rises with LET, so the widest pulse up to a limit lies on the
    limit, mostly between two nodes, and is read there from the row.
    """
    if result.mark or result.widths is None:
        return []
    ceiling = let / result.let_th
    where = "%s at %s, cl=%g vdd=%g temp=%g" % (result.cell, result.vector, result.cl,
                                                result.vdd, result.temp)
    reached = result.let_th * (nu[len(result.widths) - 1] if result.widths else 1.0)
    if reached < let * (1 - 1e-12):
        raise MeasureError("%s: widths stop at LET %.4g, short of %g" % (where, reached, let))
    points = [(node * result.let_th, width) for node, width in zip(nu, result.widths)
              if node < ceiling * (1 - 1e-12)]
    points.append((let, tables.row_width(nu, result.widths, ceiling, where)))
    return points


# ---------------------------------------------------------------------------
# Single strikes
# ---------------------------------------------------------------------------


def trace_deck(cell, function, netlists, vector, s_t, s_l, cl, vdd, temp, lets, stop, fixture=None):
    """A deck of single strikes at each LET, writing time, v(y), v(res) and the delivered current."""
    sweep = spice.render("generated_trace.ctl", {
        "lets": " ".join("%.9g" % let for let in lets),
        "vdd": "%g" % vdd,
        "cl_farad": "%g" % (cl * 1e-15),
        "temp": "%g" % temp,
        "step": "%g" % conditions.STRIKE_STEP,
        "stop": "%g" % stop,
    })
    if fixture is None:
        fixture = _fixture(cell, function, netlists, vector, s_t, s_l)
        files = {"cells.sp": netlists[cell], "load.sp": netlists[kit.LOAD_SUBCIRCUIT]}
        includes = ".include cells.sp"
    else:
        files, includes = {}, "* no cells"
    title = "%s at %s, single strikes" % (cell, kit.vector_name(vector) if vector else "-")
    return spice.Deck(name="trace-%s" % cell, text=render(title, fixture, sweep, includes),
                      files=files, points=len(lets))


def run_traces(deck, folder):
    """Waveforms of a trace deck run in folder: one (let, state, columns) a strike.

    columns maps time, v_y, v_res and delivered (A, into the struck node for a
    p-drain, out of it for an n-drain) to numpy arrays.
    """
    import numpy

    records = spice.run_deck(deck, folder)
    traces = []
    for record in records:
        data = numpy.loadtxt(Path(folder) / record["file"])
        if data.ndim != 2 or data.shape[1] != 6:
            raise MeasureError("trace %s holds %s columns, not 6" % (record["file"], data.shape))
        traces.append((float(record["let"]), int(record["state"]),
                       {"time": data[:, 0], "v_y": data[:, 1], "v_res": data[:, 3],
                        "delivered": data[:, 5]}))
    return traces
