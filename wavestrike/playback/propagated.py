# ---------------------------------------------------------------------------
# propagated.py  propagated-width model against direct runs
# ---------------------------------------------------------------------------
# Shares nothing with characterisation but the library reader: its own deck,
# input pulse, run and log reading, so a fault there cannot hide here.

import concurrent.futures
import csv
import math
import os
import sys

from .. import kit, tables
from . import common
from .common import (PlaybackError, corner_from_environment, every_vector, fixture, input_pins,
                     netlist_ports, read_library, spice_number, typical_pins)

# Study settings of the direct runs, held apart from characterisation; a
# library made with other settings is refused.
SOURCE = "pwl"
EDGE_SHARE = 0.1              # of vdd, edges from 10 % to 90 %
CRITERION = "vdd/2"
LOAD = "none"
FULL_SWING = 0.9              # of vdd, excursion with measurable edges
SETTINGS = {
    "prop_source":     SOURCE,
    "prop_edge_share": EDGE_SHARE,
    "prop_criterion":  CRITERION,
    "prop_load":       LOAD,
    "prop_full_swing": FULL_SWING,
}
BAND_LIMIT = 1.1              # T_IN / T_TH, highest band a library may leave out

# Direct runs
T_LOW = 1e-12                 # s, low end of the T_TH bisection
T_HIGH = 5e-9                 # s, upper end, run first, also the longest T_IN
BISECTION_STEPS = 14          # final bracket ratio 1.0005
TSTEP = 1e-12                 # s, also the largest internal step
START = 20e-12                # s, input pulse start
SETTLE = 0.5e-9               # s, after the input's end
RECOVERY_SHARE = 0.1          # of vdd, from the rail
FAILURES = ("aborted", "Timestep too small", "Error", "failed!")
TEMPLATE = kit.PROJECT_ROOT / "decks" / "playback_propagated.sp"

# Figures
POINT_KEYS = 3                # SIGNOFF_MU1 to 3 and SIGNOFF_TIN1 to 3
MARK_RATIO = 10.0
ERROR_SHARE = 0.05
ERROR_FLOOR_PS = 2.0
FIGURES = {"t_th": "t_th_error_ratio", "t_out": "width_error_ratio", "edge": "edge_error_ratio"}
POLARITIES = ("positive", "negative")
COLUMNS = ("corner", "cell", "pin", "side", "polarity", "output", "c_out_ff", "edge_ps", "vdd", "temp",
           "kind", "mu", "t_in_ps", "library", "direct", "ratio", "scored")


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------


def _value(environment, name):
    text = environment[name]
    try:
        return spice_number(text)
    except PlaybackError as error:
        raise PlaybackError("%s %r: %s" % (name, text, error)) from None


def study_from_environment(environment):
    """C_OUT, input edge, mu1 to mu3 and tin1 to tin3 of signoff's row, in fF and ps."""
    mu_names = ["SIGNOFF_MU%d" % index for index in range(1, POINT_KEYS + 1)]
    width_names = ["SIGNOFF_TIN%d" % index for index in range(1, POINT_KEYS + 1)]
    names = ["SIGNOFF_C_OUT", "SIGNOFF_EDGE"] + mu_names + width_names
    common.check_keys(environment, names, r"SIGNOFF_(MU|TIN)\d*",
                      "SIGNOFF_MU1 to 3 and SIGNOFF_TIN1 to 3")

    c_out = _value(environment, "SIGNOFF_C_OUT")
    if not 0 < c_out < 1e-12:
        raise PlaybackError("SIGNOFF_C_OUT %r must be a load above 0 and below 1 pF"
                            % environment["SIGNOFF_C_OUT"])
    edge = _value(environment, "SIGNOFF_EDGE")
    if not 0 < edge <= T_HIGH:
        raise PlaybackError("SIGNOFF_EDGE %r must be an edge above 0 and up to %g s"
                            % (environment["SIGNOFF_EDGE"], T_HIGH))

    mu = []
    for name in mu_names:
        value = _value(environment, name)
        if not value > 1.0:
            raise PlaybackError("%s %r must be a T_IN/T_TH above 1" % (name, environment[name]))
        mu.append(value)
    widths = []
    for name in width_names:
        value = _value(environment, name)
        if not T_LOW < value <= T_HIGH:
            raise PlaybackError("%s %r must be a width above %g s and up to %g s"
                                % (name, environment[name], T_LOW, T_HIGH))
        widths.append(value)
    for group, values in ((mu_names, mu), (width_names, widths)):
        for index, value in enumerate(values):
            for other in range(index):
                if math.isclose(value, values[other], rel_tol=1e-9):
                    raise PlaybackError("%s %r repeats %s" % (group[index], environment[group[index]],
                                                              group[other]))
    return {"c_out_ff": c_out / 1e-15, "edge_ps": edge / 1e-12, "mu": tuple(mu),
            "t_in_ps": tuple(value / 1e-12 for value in widths)}


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------


def check_band(cell, band):
    if band is not None and band > BAND_LIMIT:
        raise PlaybackError("%s.set leaves out the band up to mu %g, above the %g that the bench "
                            "allows" % (cell, band, BAND_LIMIT))


def check_settings(library):
    """The library must hold propagation tables, made with the playback's own settings."""
    if not library.pass_thresholds:
        raise PlaybackError("%s.set holds no propagation tables" % library.cell)
    common.check_settings(library, SETTINGS)
    check_band(library.cell, library.band)


def side_name(side):
    return ",".join("%s=%d" % (pin, bit) for pin, bit in side.items()) or "-"


def read_side(text):
    if text == "-":
        return {}
    side = {}
    for word in text.split(","):
        pin, sign, bit = word.partition("=")
        if not sign or not pin or bit not in ("0", "1") or pin in side:
            raise PlaybackError("library side %r is unreadable" % text)
        side[pin] = int(bit)
    return side


def library_keys(library, pins):
    """(side as written, output) of each (pin, side, polarity) the library holds.

    A key that is no pin and assignment of the netlist's other inputs is refused.
    """
    keys = {}
    for pin, side, polarity, output in library.propagation_keys():
        assignment = read_side(side)
        if (pin not in pins or sorted(assignment) != sorted(p for p in pins if p != pin)
                or polarity not in POLARITIES or output not in POLARITIES):
            raise PlaybackError("%s.set holds a propagation table for pin %s, side %s, %s input, "
                                "%s output, which fits no pin and side of the netlist's inputs %s"
                                % (library.cell, pin, side, polarity, output, " ".join(pins)))
        keys[(pin, frozenset(assignment.items()), polarity)] = (side, output)
    return keys


def rows_of(pins):
    """(pin, side, polarity) of every input, every assignment of the other inputs and both polarities."""
    rows = []
    for pin in pins:
        for side in every_vector([other for other in pins if other != pin]):
            for polarity in POLARITIES:
                rows.append((pin, side, polarity))
    return rows


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------


def render(cell, cell_pins, ports, pin, side, polarity, corner, study):
    if sorted(list(side) + [pin]) != sorted(cell_pins.inputs):
        raise PlaybackError("%s: pin %s and side %s do not set the pins %s"
                            % (cell, pin, side_name(side), ", ".join(cell_pins.inputs)))
    sources, nodes = fixture(cell, cell_pins.inputs, cell_pins.output, ports, side, driven=pin)
    points = list(study["mu"]) + [width * 1e-12 for width in study["t_in_ps"]]
    values = {
        "cell": cell, "pin": pin, "side": side_name(side), "polarity": polarity,
        "header": corner["header"], "netlist": corner["netlist"],
        "side_sources": sources, "dut_nodes": nodes, "pin_node": "pin_%s" % pin.lower(),
        "pol": 1 if polarity == "positive" else -1,
        "t_edge": "%.10g" % (study["edge_ps"] * 1e-12), "c_out": "%.10g" % (study["c_out_ff"] * 1e-15),
        "start": "%g" % START, "settle": "%g" % SETTLE, "tstep": "%g" % TSTEP,
        "t_low": "%g" % T_LOW, "t_high": "%g" % T_HIGH, "steps": BISECTION_STEPS + 1,
        "recovery_share": "%g" % RECOVERY_SHARE, "edge_share": "%g" % EDGE_SHARE,
        "mu_count": len(study["mu"]), "point_list": " ".join("%.10g" % value for value in points),
    }
    return common.fill_template(TEMPLATE, values, "propagated playback")


def partial_edge(vdd, t_out, peak):
    """Edge of the input-model pulse with the same T_OUT and peak excursion (V)."""
    if not peak > vdd / 2:
        raise ValueError("a peak excursion of %g V does not pass vdd/2" % peak)
    return 0.4 * vdd * t_out / (peak - vdd / 2)


def read_direct(log, deck, study):
    """Direct results of one deck.

    Returns the operating points, T_TH in ps (or filtered) and the points by
    their index in the deck's list, mu first, each with T_IN, T_OUT, swing and
    equivalent edge in ps.
    """
    direct = {"vdd": None, "high": None, "sensitised": None, "threshold": None, "points": {},
              "skipped": []}
    done = common.read_tagged(log, deck, "@pp", FAILURES,
                              lambda text: _read_line(text, direct, study, deck))
    if not done or direct["sensitised"] is None:
        raise PlaybackError("%s: log is incomplete" % deck)
    if direct["sensitised"]:
        if direct["threshold"] is None:
            raise PlaybackError("%s: log is incomplete, it holds no T_TH" % deck)
        count = len(study["mu"]) + len(study["t_in_ps"])
        settled = set(direct["points"]) | set(direct["skipped"])
        if settled != set(range(count)):
            raise PlaybackError("%s: log is incomplete, it settles %d of %d points"
                                % (deck, len(settled), count))
    return direct


def _fields(words):
    fields = {}
    for word in words:
        key, sign, value = word.partition("=")
        if not sign:
            raise ValueError("field %s has no value" % word)
        fields[key] = value
    return fields


def _bit(fields, name):
    if fields[name] not in ("0", "1"):
        raise ValueError("%s must be 0 or 1" % name)
    return int(fields[name])


def _read_line(text, direct, study, deck):
    words = text.split()
    fields = _fields(words[2:])
    kind = words[1]
    if kind == "op":
        if direct["vdd"] is not None:
            raise ValueError("operating points reported twice")
        vdd, rest, flipped = float(fields["vdd"]), float(fields["rest"]), float(fields["flipped"])
        if not vdd > 0:
            raise ValueError("vdd must be positive")
        direct["vdd"] = vdd
        direct["high"] = rest > vdd / 2
        direct["sensitised"] = direct["high"] != (flipped > vdd / 2)
    elif kind == "insensitive":
        if direct["vdd"] is None or direct["sensitised"]:
            raise ValueError("insensitive, where the operating points differ")
    elif kind == "tran":
        if float(fields["reached"]) < float(fields["stop"]) * (1 - 1e-6):
            raise ValueError("transient stopped at %s s" % fields["reached"])
    elif kind == "threshold":
        if not direct["sensitised"] or direct["threshold"] is not None:
            raise ValueError("T_TH out of order")
        lower, upper = float(fields["lower"]), float(fields["upper"])
        if _bit(fields, "passes_at_top") == 0:
            direct["threshold"] = tables.FILTERED
        elif lower <= T_LOW * (1 + 1e-9):
            raise ValueError("T_TH lies below the bisection's low end of %g s" % T_LOW)
        elif not lower < upper:
            raise ValueError("bracket %g s to %g s" % (lower, upper))
        else:
            direct["threshold"] = upper / 1e-12
    elif kind == "skip":
        index = _index(fields, direct, study)
        threshold = direct["threshold"]
        if index >= len(study["mu"]):
            raise ValueError("an absolute width is never skipped")
        if threshold != tables.FILTERED and study["mu"][index] * threshold * 1e-12 <= T_HIGH * (1 + 1e-9):
            raise ValueError("mu %g lies inside the width range, yet it was skipped" % study["mu"][index])
        direct["skipped"].append(index)
    elif kind == "point":
        index = _index(fields, direct, study)
        direct["points"][index] = _point(fields, direct, study, index, deck)
    elif kind == "done":
        return True
    else:
        raise ValueError("unknown tag %s" % kind)
    return False


def _index(fields, direct, study):
    if direct["threshold"] is None:
        raise ValueError("point before T_TH")
    index = int(fields["index"])
    if not 0 <= index < len(study["mu"]) + len(study["t_in_ps"]):
        raise ValueError("index %d is not one of the deck's points" % index)
    if index in direct["points"] or index in direct["skipped"]:
        raise ValueError("point %d reported twice" % index)
    return index


def _point(fields, direct, study, index, deck):
    vdd, threshold = direct["vdd"], direct["threshold"]
    t_in = float(fields["t_in"]) / 1e-12
    if index < len(study["mu"]):
        if threshold == tables.FILTERED:
            raise ValueError("mu %g has no width, T_TH is filtered" % study["mu"][index])
        expected = study["mu"][index] * threshold
    else:
        expected = study["t_in_ps"][index - len(study["mu"])]
    if not math.isclose(t_in, expected, rel_tol=1e-4):
        raise ValueError("T_IN %g ps, where the point asks for %g ps" % (t_in, expected))
    if fields["attempts"] not in ("1", "2"):
        raise ValueError("attempts must be 1 or 2")
    if _bit(fields, "recovered") == 0:
        raise PlaybackError("%s: y is not back within %g %% of vdd from its rail at T_IN %g ps after "
                            "two runs, the last %s s long"
                            % (deck, 100 * RECOVERY_SHARE, t_in, fields["stop"]))

    extreme = float(fields["extreme"])
    peak = vdd - extreme if direct["high"] else extreme
    swing = peak / vdd
    crossed, full = _bit(fields, "crossed"), _bit(fields, "full")
    if crossed != (swing > 0.5) and abs(swing - 0.5) > 1e-4:
        raise ValueError("crossed=%d with a swing of %g" % (crossed, swing))
    if full != (swing > FULL_SWING) and abs(swing - FULL_SWING) > 1e-4:
        raise ValueError("full=%d with a swing of %g" % (full, swing))
    if full and not crossed:
        raise ValueError("a full swing that never crossed vdd/2")
    point = {"t_in": t_in, "swing": swing, "t_out": tables.FILTERED, "edge": tables.FILTERED}
    if not crossed:
        return point

    first, second = float(fields["first"]), float(fields["second"])
    if not 0 < first < second:
        raise ValueError("crossings at %g s and %g s" % (first, second))
    point["t_out"] = (second - first) / 1e-12
    if full:
        lead = (float(fields["lead_start"]), float(fields["lead_end"]))
        trail = (float(fields["trail_start"]), float(fields["trail_end"]))
        if not 0 < lead[0] < lead[1] <= trail[0] < trail[1]:
            raise ValueError("edges at %g to %g s and %g to %g s" % (lead + trail))
        point["edge"] = ((lead[1] - lead[0]) + (trail[1] - trail[0])) / 2 / 1e-12
    else:
        point["edge"] = partial_edge(vdd, point["t_out"], peak)
    return point


def run_direct(folder, deck_text, name, study):
    return read_direct(common.run_ngspice(folder, deck_text, "playback_propagated", name), name, study)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def error_ratio(library_value, direct_value):
    """Error as a share of the larger of 5 % and 2 ps; a mark that disagrees scores MARK_RATIO."""
    if isinstance(library_value, str) or isinstance(direct_value, str):
        return 0.0 if library_value == direct_value else MARK_RATIO
    return abs(library_value - direct_value) / max(ERROR_SHARE * direct_value, ERROR_FLOOR_PS)


def output_of(direct):
    """Output pulse polarity: an output resting high pulses low."""
    return "negative" if direct["high"] else "positive"


def library_threshold(library, side, pin, polarity, corner, study):
    try:
        return library.lookup_pass_threshold(pin, side, polarity, study["c_out_ff"], corner["vdd"],
                                             corner["temp"], study["edge_ps"])
    except tables.OutsideGrid as error:
        raise PlaybackError("%s: %s" % (library.cell, error)) from None
    except tables.MarkBoundary:
        return "mark_boundary"
    except tables.TableError:
        return "missing"


def library_propagated(library, side, pin, polarity, corner, study, t_in):
    """Library T_OUT and edge at T_IN, a mark for both, or None inside the band left out."""
    try:
        value = library.lookup_propagated(pin, side, polarity, study["c_out_ff"], corner["vdd"],
                                          corner["temp"], study["edge_ps"], t_in)
    except tables.BandLeftOut:
        return None
    except tables.OutsideGrid as error:
        raise PlaybackError("%s: %s" % (library.cell, error)) from None
    except tables.MarkBoundary:
        return "mark_boundary", "mark_boundary"
    except tables.TableError:
        return "missing", "missing"
    if value == tables.FILTERED:
        return value, value
    for part in (value.t_out, value.edge):
        if isinstance(part, bool) or not isinstance(part, (int, float)) or not math.isfinite(part):
            raise PlaybackError("%s: pin %s, side %s, %s input at T_IN %g ps gives %r"
                                % (library.cell, pin, side, polarity, t_in, value))
    return value.t_out, value.edge


def _number(value):
    return value if isinstance(value, str) else "%.6g" % value


def compare(library, keys, cell, pin, side, polarity, corner, study, direct):
    """Rows of one deck: T_TH, then T_OUT and the edge at every point."""
    own_side = side_name(side)
    key = keys.get((pin, frozenset(side.items()), polarity))
    output = output_of(direct)
    wrong_output = key is not None and key[1] != output
    library_side = key[0] if key else own_side

    def row(kind, mu, t_in, library_value, direct_value, scored=True):
        ratio = error_ratio(library_value, direct_value) if scored else None
        if wrong_output and scored:
            ratio = MARK_RATIO
        return {"corner": corner["name"], "cell": cell, "pin": pin, "side": own_side,
                "polarity": polarity, "output": output, "c_out_ff": "%g" % study["c_out_ff"],
                "edge_ps": "%g" % study["edge_ps"], "vdd": "%g" % corner["vdd"],
                "temp": "%g" % corner["temp"], "kind": kind, "mu": "" if mu is None else "%g" % mu,
                "t_in_ps": "" if t_in is None else "%.6g" % t_in,
                "library": _number(library_value) if scored else "band",
                "direct": _number(direct_value), "ratio": "%.4f" % ratio if scored else "",
                "scored": "yes" if scored else "band"}

    threshold = "missing" if key is None else library_threshold(library, library_side, pin, polarity,
                                                                corner, study)
    rows = [row("t_th", None, None, threshold, direct["threshold"])]
    for index in sorted(direct["points"]):
        point = direct["points"][index]
        mu = study["mu"][index] if index < len(study["mu"]) else None
        if key is None:
            values = ("missing", "missing")
        else:
            values = library_propagated(library, library_side, pin, polarity, corner, study,
                                        point["t_in"])
        for kind, position in (("t_out", 0), ("edge", 1)):
            if values is None:
                rows.append(row(kind, mu, point["t_in"], None, point[kind], scored=False))
            else:
                rows.append(row(kind, mu, point["t_in"], values[position], point[kind]))
    return rows


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------


def check_figures(rows, study):
    """Every figure needs a scored point; one with none would read as a pass."""
    empty = [kind for kind in FIGURES
             if not any(row["kind"] == kind and row["scored"] == "yes" for row in rows)]
    if empty:
        raise PlaybackError("no scored point of the figures %s at mu %s and T_IN %s ps"
                            % (", ".join(FIGURES[kind] for kind in empty),
                               " ".join("%g" % value for value in study["mu"]),
                               " ".join("%g" % value for value in study["t_in_ps"])))


def point_label(row):
    label = "mu=%s t_in=%s" % (row["mu"], row["t_in_ps"]) if row["mu"] else "t_in=%s" % row["t_in_ps"]
    return label if row["t_in_ps"] else "-"


def write_rows(rows, stream):
    for row in rows:
        where = "%s %s %s %s" % (row["cell"], row["pin"], row["side"], row["polarity"])
        if row["scored"] == "band":
            stream.write("# band left out: %s %s direct %s %s ps\n"
                         % (where, point_label(row).replace("=", " "),
                            "T_OUT" if row["kind"] == "t_out" else "edge", row["direct"]))
            continue
        stream.write("# %s %s %s library=%s direct=%s\n"
                     % (where, row["kind"], point_label(row), row["library"], row["direct"]))
        stream.write("%s = %s\n" % (FIGURES[row["kind"]], row["ratio"]))


def main(arguments, environment=None, stream=sys.stdout):
    environment = os.environ if environment is None else environment
    corner = corner_from_environment(environment, load=None)
    study = study_from_environment(environment)
    pins = typical_pins(arguments.cells)
    if not corner["netlist"].is_file():
        raise PlaybackError("signoff's netlist %s not found" % corner["netlist"])
    netlist = corner["netlist"].read_text()
    if not corner["header"].is_file():
        raise PlaybackError("signoff's header %s not found" % corner["header"])

    # every input, side and polarity of signoff's netlist, whether or not the library holds it
    jobs = []
    for cell in arguments.cells:
        library = read_library(arguments.library, cell)
        check_settings(library)
        ports = netlist_ports(netlist, cell)
        inputs = input_pins(cell, netlist, pins[cell])
        keys = library_keys(library, inputs)
        for pin, side, polarity in rows_of(inputs):
            name = "propagated-%s-%s-%s-%s" % (cell, pin, side_name(side).replace(",", "_")
                                               .replace("=", ""), polarity)
            text = render(cell, pins[cell], ports, pin, side, polarity, corner, study)
            jobs.append((library, keys, cell, pin, side, polarity, name, text))

    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_direct, corner["folder"] / job[6], job[7], job[6], study)
                   for job in jobs]
        directs = [future.result() for future in futures]

    # a held table of a pin and side that the direct operating points leave unsensitised
    sensitised = {(job[2], job[3], frozenset(job[4].items()), job[5])
                  for job, direct in zip(jobs, directs) if direct["sensitised"]}
    stray = sorted({(job[2], pin, key[0], polarity) for job in jobs
                    for (pin, side, polarity), key in job[1].items()
                    if (job[2], pin, side, polarity) not in sensitised})
    if stray:
        raise PlaybackError("library tables of %s, whose pins do not reach the output at this corner"
                            % "; ".join("%s pin %s, side %s, %s input" % item for item in stray))

    rows = []
    for (library, keys, cell, pin, side, polarity, name, _), direct in zip(jobs, directs):
        if not direct["sensitised"]:
            continue
        if (pin, frozenset(side.items()), polarity) not in keys:
            print("playback: %s.set holds no propagation table for pin %s, side %s, %s input"
                  % (cell, pin, side_name(side), polarity), file=sys.stderr)
        elif keys[(pin, frozenset(side.items()), polarity)][1] != output_of(direct):
            print("playback: %s.set gives pin %s, side %s, %s input a %s output, the direct run a %s "
                  "one" % (cell, pin, side_name(side), polarity,
                           keys[(pin, frozenset(side.items()), polarity)][1], output_of(direct)),
                  file=sys.stderr)
        for index in direct["skipped"]:
            reason = ("T_TH is filtered" if direct["threshold"] == tables.FILTERED
                      else "its T_IN lies above %g ps" % (T_HIGH / 1e-12))
            print("playback: %s: no point at mu = %g, %s" % (name, study["mu"][index], reason),
                  file=sys.stderr)
        rows += compare(library, keys, cell, pin, side, polarity, corner, study, direct)

    with open(corner["folder"] / "propagated_playback.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)

    check_figures(rows, study)
    write_rows(rows, stream)
    return 0
