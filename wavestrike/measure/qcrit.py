# ---------------------------------------------------------------------------
# qcrit.py  critical charge by bisection on the collected charge
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .. import conditions, kit, spice

NO_UPSET = "no_upset"          # no upset below the upper bracket end
BELOW_RANGE = "below_range"    # upset at the lower bracket end already
STRIKES = ("opposing", "reinforcing")


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class QcritResult:
    cell: str
    vector: str
    state: int            # output level at the operating point
    strike: str           # opposing: toward the other rail
    drain: str            # n: charge leaves the node, p: charge enters it
    s_t: int
    s_l: int
    cl: float             # fF
    vdd: float            # V
    temp: float           # C
    qcrit: float = None   # fC, upper end of the final bracket
    mark: str = None
    transients: int = 0

    @property
    def key(self):
        return (self.cell, self.vector, self.strike, self.s_t, self.s_l)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


def pin_fixture(function, netlist_text, source):
    """Input source lines and the DUT's node list, in subcircuit port order.

    source(port) gives the source line of each input pin, whose node is in_PIN.
    """
    inputs = []
    nodes = []
    for port in kit.subcircuit_ports(netlist_text):
        if port == function.output:
            nodes.append("y")
        elif port in function.inputs:
            nodes.append("in_%s" % port.lower())
            inputs.append(source(port))
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port.upper() == "VSS":
            nodes.append("0")
        else:
            raise MeasureError("port %s of %s is neither a pin nor a supply" % (port, function.cell))
    return "\n".join(inputs), " ".join(nodes)


def fixture_lines(function, netlist_text, vector):
    """DC sources at the vector's levels and the DUT's node list."""
    return pin_fixture(function, netlist_text, lambda port: "vin_%s in_%s 0 %s" % (
        port.lower(), port.lower(), "{vdd}" if vector[port] else "0"))


def load_lines(s_l):
    return ".include load.sp\nxload load_out y vdd 0 %s m=%d" % (kit.LOAD_SUBCIRCUIT, s_l)


STOP_WHEN = ("delete all",
             "if $state = 1",
             "  stop when v(y) < $vhalf_v",
             "else",
             "  stop when v(y) > $vhalf_v",
             "end")


def stop_when(indent):
    if not conditions.STOP_AT_CROSSING:
        return "* every transient runs to its stop time"
    return ("\n" + " " * indent).join(STOP_WHEN)


def make_deck(cell, function, netlists, vector, s_t, s_l, cl, vdd, temp, load=True):
    """One deck for a vector and size pair, sweeping cl, vdd and temp."""
    points = len(cl) * len(vdd) * len(temp) * len(STRIKES)
    if points > conditions.POINTS_PER_DECK:
        raise MeasureError("deck of %d points exceeds %d" % (points, conditions.POINTS_PER_DECK))
    inputs, nodes = fixture_lines(function, netlists[cell], vector)
    text = spice.render("qcrit.sp", {
        "cell": cell,
        "vector": kit.vector_name(vector),
        "s_t": s_t,
        "s_l": s_l,
        "tau_rise": "%g" % conditions.TAU_RISE,
        "tau_fall": "%g" % conditions.TAU_FALL,
        "inputs": inputs,
        "dut_nodes": nodes,
        "load": load_lines(s_l) if load else "* no load",
        "cl_list": " ".join("%g" % value for value in cl),
        "vdd_list": " ".join("%g" % value for value in vdd),
        "temp_list": " ".join("%g" % value for value in temp),
        "q_low": "%g" % conditions.Q_LOW_FC,
        "q_high": "%g" % conditions.Q_HIGH_FC,
        "steps": conditions.BISECTION_STEPS,
        "step": "%g" % conditions.STRIKE_STEP,
        "stop": "%g" % conditions.STRIKE_STOP,
        "stop_when": stop_when(4),
        "stop_when_inner": stop_when(8),
    })
    files = {"cells.sp": netlists[cell]}
    if load:
        files["load.sp"] = netlists[kit.LOAD_SUBCIRCUIT]
    name = "qcrit-%s-%s-st%d-sl%d" % (cell, kit.vector_name(vector).replace(" ", "_").replace("=", ""),
                                      s_t, s_l)
    return spice.Deck(name=name, text=text, files=files, points=points)


def grid_decks(cell, function, netlists, vector, state, s_t, s_l, cl, vdd, temp):
    """Jobs covering the product cl x vdd x temp, one deck a temperature.

    A refined grid can hold more points than a deck may, so the supply list is
    cut into runs that fit.
    """
    per_supply = len(cl) * len(STRIKES)
    if per_supply > conditions.POINTS_PER_DECK:
        raise MeasureError("%d loads exceed a deck of %d points" % (len(cl), conditions.POINTS_PER_DECK))
    step = conditions.POINTS_PER_DECK // per_supply
    jobs = []
    for value in temp:
        for start in range(0, len(vdd), step):
            deck = make_deck(cell, function, netlists, vector, s_t, s_l, cl,
                             vdd[start:start + step], (value,))
            jobs.append((deck, cell, kit.vector_name(vector), state, s_t, s_l))
    return jobs


def added_decks(cell, function, netlists, vector, state, s_t, s_l, old, new):
    """Jobs covering the points of grid new that grid old lacks.

    Decks of the old grid keep their text, so a refined grid reruns only the
    points that it adds.
    """
    (cl, vdd, temp), (cl_new, vdd_new, temp_new) = old, new
    if not (set(cl) <= set(cl_new) and set(vdd) <= set(vdd_new) and set(temp) <= set(temp_new)):
        raise MeasureError("refined grid of %s drops points of the grid before it" % cell)
    jobs = []
    for part in ((_added(cl, cl_new), vdd_new, temp_new),
                 (cl, _added(vdd, vdd_new), temp_new),
                 (cl, vdd, _added(temp, temp_new))):
        if all(part):
            jobs += grid_decks(cell, function, netlists, vector, state, s_t, s_l, *part)
    return jobs


def _added(old, new):
    return tuple(value for value in new if value not in old)


def plan_decks(plan, functions, netlists):
    """Decks of a plan, each with the cell, vector and expected state it measures."""
    jobs = []
    for cell in plan.cells:
        function = functions[cell]
        for vector, state in kit.static_vectors(function):
            for s_t, s_l in plan.sizes_of(cell):
                jobs += grid_decks(cell, function, netlists, vector, state, s_t, s_l,
                                   plan.cl, plan.vdd, plan.temp)
    return jobs


# ---------------------------------------------------------------------------
# Records to results
# ---------------------------------------------------------------------------


def record_number(record, key):
    try:
        return float(record[key])
    except (KeyError, ValueError):
        raise MeasureError("point record lacks a number for %s: %r" % (key, record)) from None


def interpret(record, cell, vector, expected_state, s_t, s_l):
    state = int(record_number(record, "state"))
    if state != expected_state:
        raise MeasureError("%s at %s: operating point gives output %d, the function %d"
                           % (cell, vector, state, expected_state))
    flip = record.get("flip")
    if flip not in ("1", "-1"):
        raise MeasureError("unknown strike flip %r" % flip)
    strike = STRIKES[0] if flip == "1" else STRIKES[1]
    sign = record_number(record, "sign")
    upset_high = int(record_number(record, "upset_high"))
    q_lo = record_number(record, "q_lo")
    q_hi = record_number(record, "q_hi")
    value = mark = None
    if not upset_high:
        mark = NO_UPSET
    elif q_lo <= conditions.Q_LOW_FC:
        mark = BELOW_RANGE
    else:
        value = q_hi
    return QcritResult(cell=cell, vector=vector, state=state, strike=strike,
                       drain="n" if sign > 0 else "p", s_t=s_t, s_l=s_l,
                       cl=record_number(record, "cl"), vdd=record_number(record, "vdd"),
                       temp=record_number(record, "temp"), qcrit=value, mark=mark,
                       transients=int(record.get("transients", 0)))


def prepare(cells, build_root, kit_name=kit.KIT):
    """Functions and netlists of the cells and the load, written to the build."""
    functions = kit.cell_functions(cells, kit_name)
    folder = Path(build_root) / "netlists"
    written = kit.write_netlists(cells, folder, kit_name)
    written[kit.LOAD_SUBCIRCUIT] = kit.write_load_netlist(folder, kit_name)
    netlists = {name: path.read_text() for name, path in written.items()}
    for name in sorted(netlists):
        print("netlist %-16s sha256 %s" % (name, spice.digest(netlists[name])[:16]))
    return functions, netlists


def run_jobs(planned, build_root, jobs=None, label="qcrit", stream=None):
    """Results of planned decks, every record checked against its deck."""
    options = {} if stream is None else {"stream": stream}
    records = spice.run_decks([item[0] for item in planned], build_root, jobs,
                              label=label, **options)
    results = []
    for (deck, cell, vector, state, s_t, s_l), deck_records in zip(planned, records):
        if len(deck_records) != deck.points:
            raise MeasureError("deck %s returned %d of %d points"
                               % (deck.name, len(deck_records), deck.points))
        for record in deck_records:
            results.append(interpret(record, cell, vector, state, s_t, s_l))
    return results


def measure(plan, build_root, jobs=None, kit_name=kit.KIT, stream=None):
    functions, netlists = prepare(plan.cells, build_root, kit_name)
    return run_jobs(plan_decks(plan, functions, netlists), build_root, jobs, stream=stream)


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------


def rank(mark, value, above=NO_UPSET, quantity="critical charge"):
    """Sort key of a bisected figure: below_range under every value, the mark above it over them."""
    if mark == BELOW_RANGE:
        return (0, 0.0)
    if mark == above:
        return (2, 0.0)
    if mark is not None:
        raise MeasureError("unknown mark %r" % mark)
    if value is None:
        raise MeasureError("a %s holds neither a value nor a mark" % quantity)
    return (1, value)


def _rank(result):
    try:
        return rank(result.mark, result.qcrit)
    except MeasureError as error:
        raise MeasureError("result of %s at %s: %s" % (result.cell, result.vector, error)) from None


def least_qcrit(results):
    """The result with the least critical charge, marks ranked; None for no results."""
    results = list(results)
    if not results:
        return None
    return min(results, key=_rank)


def greatest_qcrit(results):
    """The result with the greatest critical charge, marks ranked.

    A reinforcing strike that gives no_upset is the expected outcome and says
    nothing about the cell, so it is passed over; an opposing no_upset ranks
    above every value.
    """
    candidates = [r for r in results if not (r.strike == STRIKES[1] and r.mark == NO_UPSET)]
    if not candidates:
        return None
    return max(candidates, key=_rank)


def format_qcrit(result):
    """Critical charge in fC as text, a mark as its bound."""
    if result.mark == BELOW_RANGE:
        return "< %g" % conditions.Q_LOW_FC
    if result.mark == NO_UPSET:
        return "> %g" % conditions.Q_HIGH_FC
    return "%.3f" % result.qcrit
