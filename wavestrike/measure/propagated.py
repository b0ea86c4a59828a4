# ---------------------------------------------------------------------------
# propagated.py  pass threshold and propagated pulse width
# ---------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from .. import conditions, kit, spice
from . import qcrit
from .qcrit import MeasureError, record_number

FILTERED = "filtered"          # no output pulse even at the top of the T_IN bracket
PS = 1e-12
ECHO_ROUNDING = 5e-7           # relative rounding of a six-digit echo
POLARITIES = {"positive": 1, "negative": -1}


@dataclass(frozen=True)
class Arc:
    """An input pin pulsed under one side vector, with the output's answer."""
    cell: str
    pin: str
    side: str             # "B=1" or "A2=1,B1=0"; "-" for a one-input cell
    polarity: str         # input pulse, positive rests at 0
    output: str           # output pulse polarity

    @property
    def key(self):
        return (self.cell, self.pin, self.side, self.polarity)


@dataclass(frozen=True)
class Node:
    mu: float             # T_IN / T_TH
    t_in: float           # ps
    t_out: float          # ps
    swing: float          # output excursion from its resting rail, share of VDD
    edge: float           # ps, equivalent 10 % to 90 % edge
    lead: float = None    # ps, 10 % to 90 % times on a full swing
    trail: float = None


@dataclass(frozen=True)
class PropagatedResult:
    arc: Arc
    c_out: float          # fF, over S_T
    vdd: float            # V
    temp: float           # C
    t_edge: float         # ps
    t_th: float = None    # ps, upper end of the final bracket
    mark: str = None
    nodes: tuple = ()
    tail: bool = False    # the last node reached both rails
    full: Node = None     # at T_90, the least T_IN whose output swings fully
    knee: Node = None     # at KNEE times T_90
    transients: int = 0

    @property
    def point(self):
        return (self.c_out, self.vdd, self.temp, self.t_edge)


# ---------------------------------------------------------------------------
# Output pulse
# ---------------------------------------------------------------------------


def equivalent_edge(t_out, swing, lead=None, trail=None):
    """Edge in ps that a chain hands on: the mean of both 10 % to 90 % times
    on a full swing, else the edge of the input-model pulse with the same
    width and peak."""
    if swing >= conditions.FULL_SWING:
        if lead is None or trail is None or not (lead > 0 and trail > 0):
            raise MeasureError("a full swing of %.4g needs both 10 %% to 90 %% times" % swing)
        return (lead + trail) / 2
    if not swing > 0.5 or not t_out > 0:
        raise MeasureError("a pulse of swing %.4g and width %.4g ps has no equivalent edge"
                           % (swing, t_out))
    return 0.4 * t_out / (swing - 0.5)


def input_peak(t_in, t_edge):
    """Excursion of the input pulse from its resting rail, as a share of VDD."""
    return min(1.0, 0.5 + 0.4 * t_in / t_edge)


# ---------------------------------------------------------------------------
# Sensitisation
# ---------------------------------------------------------------------------


def _static_fixture(function, netlist_text, levels):
    """DC sources at every pin, each at vdd times its level parameter."""
    return qcrit.pin_fixture(function, netlist_text, lambda port: "vin_%s in_%s 0 {vdd*%s}" % (
        port.lower(), port.lower(), levels[port]))


def sense_deck(cell, function, netlists):
    """Operating points of every input vector at both supply ends."""
    levels = {pin: "level_%s" % pin.lower() for pin in function.inputs}
    inputs, nodes = _static_fixture(function, netlists[cell], levels)
    fixture = "\n".join([".param %s" % " ".join("%s=0" % name for name in levels.values()),
                         inputs, "xdut %s %s" % (nodes, cell)])
    sweep = []
    for vdd, temp in conditions.SENSE_POINTS:
        for bits in itertools.product((0, 1), repeat=len(function.inputs)):
            values = dict(zip(function.inputs, bits))
            sweep += ["alterparam vdd = %g" % vdd]
            sweep += ["alterparam %s = %d" % (levels[pin], bit) for pin, bit in values.items()]
            sweep += ["reset", "option temp = %g" % temp, "op", "let vout = v(y)",
                      'echo "@ws point vdd=%g temp=%g vector=%s vout=$&vout"'
                      % (vdd, temp, kit.vector_name(values).replace(" ", ",")),
                      "let count = $points + 1", 'set points = "$&count"', "destroy all"]
    text = spice.render("propagated.sp", {
        "title": "%s, output state of every input vector" % cell,
        "start": "%g" % conditions.PROP_START,
        "fixture": fixture,
        "pin_node": "y",
        "sweep": "\n".join(sweep),
    })
    points = len(conditions.SENSE_POINTS) * 2 ** len(function.inputs)
    return spice.Deck(name="sense-%s" % cell, text=text, files={"cells.sp": netlists[cell]},
                      points=points)


def side_name(function, pin, values):
    others = [other for other in function.inputs if other != pin]
    return ",".join("%s=%d" % (other, values[other]) for other in others) or "-"


def arcs_from_states(cell, function, records):
    """Arcs whose output state differs between the two levels of the pin.

    Every vector must give the same state at every sense point, and the
    output must lie within a tenth of VDD of a rail.
    """
    states = {}
    for record in records:
        vdd = record_number(record, "vdd")
        vout = record_number(record, "vout")
        share = vout / vdd
        if 0.1 < share < 0.9:
            raise MeasureError("%s at %s, %g V: output rests at %.3g V, off both rails"
                               % (cell, record.get("vector"), vdd, vout))
        name = record.get("vector", "")
        state = int(share > 0.5)
        if states.setdefault(name, state) != state:
            raise MeasureError("%s at %s: output state changes with supply or temperature"
                               % (cell, name))
    arcs = []
    for pin in function.inputs:
        others = [other for other in function.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low, high = ({**side, pin: level} for level in (0, 1))
            try:
                at_low, at_high = (states[kit.vector_name({p: v[p] for p in function.inputs})
                                          .replace(" ", ",")] for v in (low, high))
            except KeyError as missing:
                raise MeasureError("%s: no operating point of vector %s" % (cell, missing)) from None
            if at_low == at_high:
                continue
            for polarity in POLARITIES:

                # the output pulses away from its resting state
                rest = at_low if polarity == "positive" else at_high
                output = "negative" if rest == 1 else "positive"
                arcs.append(Arc(cell, pin, side_name(function, pin, {**side, pin: 0}), polarity, output))
    if not arcs:
        raise MeasureError("%s: no input pin moves the output" % cell)
    return arcs


def sensitise(cells, functions, netlists, build_root, jobs=None, stream=None):
    decks = [sense_deck(cell, functions[cell], netlists) for cell in cells]
    options = {} if stream is None else {"stream": stream}
    records = spice.run_decks(decks, build_root, jobs, label="sense", **options)
    arcs = []
    for cell, deck, deck_records in zip(cells, decks, records):
        if len(deck_records) != deck.points:
            raise MeasureError("deck %s returned %d of %d points"
                               % (deck.name, len(deck_records), deck.points))
        arcs += arcs_from_states(cell, functions[cell], deck_records)
    return arcs


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


def pulse_fixture(function, netlist_text, arc):
    """The pulsed pin's PWL source, DC side pins and the cell at m = 1."""
    side = {} if arc.side == "-" else dict((word.split("=")[0], int(word.split("=")[1]))
                                           for word in arc.side.split(","))
    if sorted(side) != sorted(pin for pin in function.inputs if pin != arc.pin):
        raise MeasureError("%s: side vector %s does not cover the other pins" % (arc.cell, arc.side))

    def source(port):
        if port == arc.pin:
            return ("vin_%s in_%s 0 pwl(0 {rest} {tstart} {rest} {tstart+ramp} {top} "
                    "{tstart+ramp+flat} {top} {tstart+2*ramp+flat} {rest})" % (port.lower(), port.lower()))
        return "vin_%s in_%s 0 %s" % (port.lower(), port.lower(), "{vdd}" if side[port] else "0")

    inputs, nodes = qcrit.pin_fixture(function, netlist_text, source)
    return "%s\nxdut %s %s" % (inputs, nodes, arc.cell)


def _run_block(c_out, vdd, temp, t_edge, indent):
    text = spice.render("propagated_run.ctl", {
        "start": "%g" % conditions.PROP_START,
        "tedge_s": "%g" % (t_edge * PS),
        "settle": "%g" % conditions.PROP_SETTLE,
        "temp": "%g" % temp,
        "step": "%g" % conditions.PROP_STEP,
        "cout": "%g" % c_out,
        "vdd": "%g" % vdd,
        "tedge": "%g" % t_edge,
    })
    return _indented(text, indent)


def _indented(text, indent):
    return "\n".join((" " * indent + line if line.strip() else "") for line in text.splitlines())


def row_block(arc, c_out, vdd, temp, t_edge, mu):
    """Control lines of one row: its threshold bisection, then its widths."""
    row = spice.render("propagated_row.ctl", {
        "cout": "%g" % c_out,
        "cout_farad": "%g" % (c_out * 1e-15),
        "vdd": "%g" % vdd,
        "temp": "%g" % temp,
        "tedge": "%g" % t_edge,
        "tedge_s": "%g" % (t_edge * PS),
        "polarity": POLARITIES[arc.polarity],
        "t_high": "%g" % conditions.PROP_T_HIGH,
        "t_low": "%g" % conditions.PROP_T_LOW,
        "steps": conditions.PROP_STEPS,
        "recovery_share": "%g" % conditions.RECOVERY_SHARE,
        "edge_share": "%g" % conditions.EDGE_SHARE,
        "rail_swing": "%g" % conditions.RAIL_SWING,
        "settle_share": "%g" % conditions.SETTLE_SHARE,
        "full_ramp": "%g" % (1.25 * t_edge * PS),
        "full_steps": conditions.FULL_STEPS,
        "knee": "%g" % conditions.KNEE,
        "mu_list": " ".join("%g" % node for node in mu),
        "run": "{{run}}",
        "measure": "{{measure}}",
    })
    measure = spice.render("propagated_measure.ctl", {"full_swing": "%g" % conditions.FULL_SWING})
    lines = []
    for line in row.splitlines():
        indent = len(line) - len(line.lstrip())
        if line.strip() == "{{run}}":
            lines.append(_run_block(c_out, vdd, temp, t_edge, indent))
        elif line.strip() == "{{measure}}":
            lines.append(_indented(measure, indent))
        else:
            lines.append(line)
    return "\n".join(lines)


def arc_name(arc):
    side = arc.side.replace("=", "").replace(",", "_")
    return "%s-%s-%s-%s" % (arc.cell, arc.pin, side, arc.polarity)


def arc_decks(arc, function, netlists, plan, mu=conditions.MU):
    """One deck an arc, temperature and edge, sweeping C_OUT and VDD."""
    decks = []
    fixture = pulse_fixture(function, netlists[arc.cell], arc)
    for temp in plan.temp:
        for t_edge in plan.t_edge:
            rows = [row_block(arc, c_out, vdd, temp, t_edge, mu)
                    for c_out in plan.c_out for vdd in plan.vdd]
            title = "%s pin %s, side %s, %s input, temp=%g t_edge=%g ps" % (
                arc.cell, arc.pin, arc.side, arc.polarity, temp, t_edge)
            text = spice.render("propagated.sp", {
                "title": title,
                "start": "%g" % conditions.PROP_START,
                "fixture": fixture,
                "pin_node": "in_%s" % arc.pin.lower(),
                "sweep": "\n".join(rows),
            })
            decks.append(spice.Deck(name="propagated-%s-t%g-e%g" % (arc_name(arc), temp, t_edge),
                                    text=text, files={"cells.sp": netlists[arc.cell]},
                                    points=len(rows)))
    return decks


# ---------------------------------------------------------------------------
# Records to results
# ---------------------------------------------------------------------------


def _bit(record, name, where):
    value = record.get(name)
    if value not in ("0", "1"):
        raise MeasureError("%s: %s %r is neither 0 nor 1" % (where, name, value))
    return value == "1"


def interpret_node(record, arc, where):
    mu = record_number(record, "mu")
    t_in = record_number(record, "tin") / PS
    swing = record_number(record, "swing")
    if not _bit(record, "crossed", where):
        raise MeasureError("%s: filtered at mu %g although T_TH passed" % (where, mu))
    first, second = record_number(record, "first"), record_number(record, "second")
    if not 0 <= first < second:
        raise MeasureError("%s: crossings at %g s and %g s are out of order" % (where, first, second))
    t_out = (second - first) / PS
    lead = trail = None
    full = _bit(record, "full", where)

    # the deck judges the full swing at full precision and echoes six digits
    if full != (swing >= conditions.FULL_SWING):
        if full or swing - conditions.FULL_SWING > ECHO_ROUNDING * conditions.FULL_SWING:
            raise MeasureError("%s: full=%d with a swing of %g at mu %g" % (where, full, swing, mu))
        swing = conditions.FULL_SWING * (1 - ECHO_ROUNDING)
    if full:
        times = [record_number(record, name) for name in ("lead_a", "lead_b", "trail_a", "trail_b")]
        if not times[0] < times[1] <= times[2] < times[3]:
            raise MeasureError("%s: 10 %% and 90 %% crossings out of order at mu %g" % (where, mu))
        lead, trail = (times[1] - times[0]) / PS, (times[3] - times[2]) / PS
    return Node(mu=mu, t_in=t_in, t_out=t_out, swing=swing,
                edge=equivalent_edge(t_out, swing, lead, trail), lead=lead, trail=trail)


def interpret_full(record, arc, nodes, t_th, where):
    """The row's least fully swinging input, which lies between the nodes around it.

    The bisection's lower end is the last node below a full swing, or T_TH
    where the first node already swings fully.
    """
    if record is None:
        if any(node.lead is not None for node in nodes):
            raise MeasureError("%s: nodes swing fully but the row has no full-swing point" % where)
        return None
    node = interpret_node(record, arc, where)
    if node.lead is None:
        raise MeasureError("%s: the full-swing point swings %g" % (where, node.swing))
    flags = [item.lead is not None for item in nodes]
    if True not in flags or flags != sorted(flags):
        raise MeasureError("%s: full swings among the nodes are %s, not one run from the first"
                           % (where, "".join("1" if flag else "0" for flag in flags)))
    first = flags.index(True)
    below = nodes[first - 1].t_in if first else t_th
    low = record_number(record, "t_lo") / PS
    if not below * (1 - 1e-5) <= low < node.t_in <= nodes[first].t_in * (1 + 1e-5):
        raise MeasureError("%s: full-swing bracket %g to %g ps lies outside the nodes %g to %g ps"
                           % (where, low, node.t_in, below, nodes[first].t_in))
    if node.t_in / low > (nodes[first].t_in / below) ** (0.5 ** conditions.FULL_STEPS) * (1 + 1e-5):
        raise MeasureError("%s: full-swing bracket %g to %g ps has not narrowed by %d halvings"
                           % (where, low, node.t_in, conditions.FULL_STEPS))
    return node


def interpret_knee(record, arc, full, where):
    """The run at KNEE times T_90, which must swing fully; none where that passes 5 ns."""
    if full is None or full.t_in * conditions.KNEE > conditions.PROP_T_HIGH / PS * (1 + 1e-9):
        if record is not None:
            raise MeasureError("%s: a knee point without a T_90 below %g ps"
                               % (where, conditions.PROP_T_HIGH / PS / conditions.KNEE))
        return None
    if record is None:
        raise MeasureError("%s: the row has a T_90 but no knee point" % where)
    node = interpret_node(record, arc, where)
    if node.lead is None or abs(node.t_in / full.t_in - conditions.KNEE) > 1e-5 * conditions.KNEE:
        raise MeasureError("%s: the knee point at %g ps, swing %g, is not a full swing at %g times T_90"
                           % (where, node.t_in, node.swing, conditions.KNEE))
    return node


def interpret_row(arc, threshold, nodes, t_edge_of, full=None, knee=None):
    """Result of one row from its threshold record, its node records and its full-swing record."""
    point = tuple(record_number(threshold, name) for name in ("cout", "vdd", "temp", "tedge"))
    where = "%s pin %s side %s %s at cout=%g vdd=%g temp=%g t_edge=%g" % (
        (arc.cell, arc.pin, arc.side, arc.polarity) + point)
    state = int(record_number(threshold, "state"))
    if ("negative" if state == 1 else "positive") != arc.output:
        raise MeasureError("%s: output rests at %d, the sensitisation gave a %s pulse"
                           % (where, state, arc.output))
    transients = int(threshold.get("transients", 0))
    if not _bit(threshold, "passed_high", where):
        if nodes or full is not None or knee is not None:
            raise MeasureError("%s: widths of a filtered row" % where)
        return PropagatedResult(arc, *point, mark=FILTERED, transients=transients)
    low, high = record_number(threshold, "t_lo"), record_number(threshold, "t_hi")
    if not conditions.PROP_T_LOW < high <= conditions.PROP_T_HIGH * (1 + 1e-9) or not low < high:
        raise MeasureError("%s: T_TH bracket %g to %g s lies outside %g to %g s"
                           % (where, low, high, conditions.PROP_T_LOW, conditions.PROP_T_HIGH))
    if low <= conditions.PROP_T_LOW * (1 + 1e-9):
        raise MeasureError("%s: passes at the bottom of the T_TH bracket" % where)
    read = [interpret_node(record, arc, where) for record in nodes]
    transients += sum(int(record.get("transients", 0)) for record in nodes)
    if not read:
        raise MeasureError("%s: no width node below %g ps" % (where, conditions.PROP_T_HIGH / PS))
    # the deck ends a row at its first settled node, which holds for any longer pulse
    railed = [_bit(record, "railed", where) for record in nodes]
    if any(railed[:-1]):
        raise MeasureError("%s: a node after the row had settled" % where)
    tail = railed[-1]
    if tail and not settled(read, t_edge_of(point)):
        raise MeasureError("%s: the deck settled a row whose last two nodes disagree" % where)
    full_node = interpret_full(full, arc, read, high / PS, where)
    knee_node = interpret_knee(knee, arc, full_node, where)
    transients += sum(int(record.get("transients", 0)) for record in (full, knee) if record is not None)
    return PropagatedResult(arc, *point, t_th=high / PS, nodes=tuple(read), tail=tail,
                            full=full_node, knee=knee_node, transients=transients)


def settled(nodes, t_edge):
    """The last node reached both rails and moved little from the one before.

    The echoed values carry six digits, so the test allows that rounding.
    """
    if len(nodes) < 2:
        return False
    last, before = nodes[-1], nodes[-2]
    if last.lead is None or before.lead is None:
        return False
    share = conditions.SETTLE_SHARE + 1e-5
    return (last.swing >= conditions.RAIL_SWING - 1e-6 and last.t_in >= 1.25 * t_edge - 1e-9
            and abs(last.edge - before.edge) <= share * last.edge
            and abs(last.swing - before.swing) <= share)


def interpret_deck(arc, records, rows):
    results = []
    current, nodes, full, knee = None, [], None, None
    for record in records:
        kind = record.get("kind")
        if kind == "threshold":
            if current is not None:
                results.append(interpret_row(arc, current, nodes, lambda point: point[3], full, knee))
            current, nodes, full, knee = record, [], None, None
        elif kind == "node" and current is not None and full is None:
            nodes.append(record)
        elif kind == "full" and current is not None and full is None:
            full = record
        elif kind == "knee" and full is not None and knee is None:
            knee = record
        else:
            raise MeasureError("%s: record of kind %r out of place" % (arc_name(arc), kind))
    if current is not None:
        results.append(interpret_row(arc, current, nodes, lambda point: point[3], full, knee))
    if len(results) != rows:
        raise MeasureError("%s: %d of %d rows returned" % (arc_name(arc), len(results), rows))
    return results


def measure(plan, functions, netlists, build_root, jobs=None, stream=None, arcs=None):
    """Propagation rows of every sensitised arc of the plan's cells."""
    if arcs is None:
        arcs = sensitise(plan.cells, functions, netlists, build_root, jobs, stream)
    planned = []
    for arc in arcs:
        for deck in arc_decks(arc, functions[arc.cell], netlists, plan):
            planned.append((deck, arc))
    options = {} if stream is None else {"stream": stream}
    records = spice.run_decks([deck for deck, _ in planned], build_root, jobs,
                              label="propagated", **options)
    results = []
    for (deck, arc), deck_records in zip(planned, records):
        results += interpret_deck(arc, deck_records, deck.points)
    return results


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------


def least_threshold(results):
    """Row with the least T_TH; a filtered row never is."""
    passing = [result for result in results if result.mark is None]
    return min(passing, key=lambda result: result.t_th) if passing else None


def widest_output(results):
    """(row, node) of the widest T_OUT over every node."""
    best = None
    for result in results:
        for node in result.nodes:
            if best is None or node.t_out > best[1].t_out:
                best = (result, node)
    return best
