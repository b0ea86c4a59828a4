# ---------------------------------------------------------------------------
# generated.py  generated-width model against direct runs
# ---------------------------------------------------------------------------
# Shares nothing with characterisation but the library reader: its own deck,
# strike model, run and log reading, so a fault there cannot hide here.

import concurrent.futures
import csv
import math
import os
import sys

from .. import kit, tables
from . import common
from .common import (PlaybackError, corner_from_environment, every_vector, fixture, input_pins,
                     library_vectors, name_vector, netlist_ports, parse_sizes, spice_number,
                     read_library, typical_pins)

# Study settings of the direct runs, held apart from characterisation; a
# library made with other settings is refused.
TAU_RISE = 5e-12              # s
TAU_FALL = 50e-12             # s
LOAD_CELL = "sg13g2_inv_1"
LOAD_PORTS = ["Y", "A", "VDD", "VSS"]
CRITERION = "vdd/2"
CHARGE_PER_LET = 10.36        # fC/um per MeV cm2/mg
COLLECTION_DEPTH = 1.0        # um
RESERVOIR_CAP = 1e-12         # F
DRAIN_RES = 5.0               # ohm
JUNCTION_LIMIT = 0.05         # V
SETTINGS = {
    "tau_rise":         TAU_RISE,
    "tau_fall":         TAU_FALL,
    "load":             LOAD_CELL,
    "criterion":        CRITERION,
    "charge_per_let":   CHARGE_PER_LET,
    "collection_depth": COLLECTION_DEPTH,
    "reservoir_cap":    RESERVOIR_CAP,
    "drain_res":        DRAIN_RES,
    "junction_limit":   JUNCTION_LIMIT,
}

# Direct runs
LET_LOW = 0.1                 # MeV cm2/mg
LET_HIGH = 80.0               # MeV cm2/mg, also the study's top LET
BISECTION_STEPS = 20
TSTEP = 1e-12                 # s, also the largest internal step
THRESHOLD_STOP = 0.4e-9       # s
STOP_BASE = 0.5e-9            # s, added to the plateau estimate
STOP_MARGIN = 1.5             # times Q over the restoring current
RECOVERY_SHARE = 0.1          # of vdd, from the rail
FAILURES = ("aborted", "Timestep too small", "Error", "failed!")
TEMPLATE = kit.PROJECT_ROOT / "decks" / "playback_generated.sp"

# Figures
NU_KEYS = 7                   # SIGNOFF_NU1 to SIGNOFF_NU7
MARK_RATIO = 10.0
LET_TH_SHARE = 0.02
LET_TH_FLOOR_FC = 0.1         # fC
WIDTH_SHARE = 0.05
WIDTH_FLOOR_PS = 2.0
KINDS = ("let_th", "width")
COLUMNS = ("corner", "cell", "vector", "s_t", "s_l", "cl_ff", "vdd", "temp", "kind", "nu", "let",
           "library", "direct", "ratio")


# ---------------------------------------------------------------------------
# Study and library
# ---------------------------------------------------------------------------


def study_from_environment(environment):
    """Normalised LETs of SIGNOFF_NU1 to SIGNOFF_NU7 and the absolute LET of SIGNOFF_LET."""
    names = ["SIGNOFF_NU%d" % index for index in range(1, NU_KEYS + 1)]
    common.check_keys(environment, names + ["SIGNOFF_LET"], r"SIGNOFF_NU\d*",
                      "SIGNOFF_NU1 to SIGNOFF_NU%d" % NU_KEYS)

    nu = []
    for name in names:
        text = environment[name]
        try:
            value = spice_number(text)
        except PlaybackError as error:
            raise PlaybackError("%s %r: %s" % (name, text, error)) from None
        if not value > 1.0:
            raise PlaybackError("%s %r must be a LET/LET_TH above 1" % (name, text))
        for other, earlier in zip(names, nu):
            if math.isclose(value, earlier, rel_tol=1e-9):
                raise PlaybackError("%s %r repeats %s" % (name, text, other))
        nu.append(value)

    text = environment["SIGNOFF_LET"]
    words = text.split()
    if len(words) != 1:
        raise PlaybackError("SIGNOFF_LET %r must be one LET" % text)
    try:
        let = spice_number(words[0])
    except PlaybackError as error:
        raise PlaybackError("SIGNOFF_LET %r: %s" % (text, error)) from None
    if not 0 < let <= LET_HIGH:
        raise PlaybackError("SIGNOFF_LET %r lies outside the study's LET range, above 0 and up to %g"
                            % (text, LET_HIGH))
    return tuple(nu), let


def check_settings(library):
    """The library must hold generated tables, made with the playback's own settings."""
    if not library.thresholds:
        raise PlaybackError("%s.set holds no generated-width tables" % library.cell)
    common.check_settings(library, SETTINGS)


def check_corner(library, corner):
    """The corner must lie on the library's grid; a query outside it is a set-up fault."""
    point = (corner["cl_ff"], corner["vdd"], corner["temp"])
    for (name, unit), axis, value in zip(tables.AXES, library.axes, point):
        tolerance = 1e-9 * max(1.0, abs(axis[0]), abs(axis[-1]))
        if not axis[0] - tolerance <= value <= axis[-1] + tolerance:
            raise PlaybackError("corner %s has %s = %g %s, outside the grid of %s.set (%g to %g)"
                                % (corner["name"], name, value, unit, library.cell, axis[0], axis[-1]))


def generated_vectors(library, vectors):
    """Library vector name of each enumerated vector, None where it has no LET_TH table."""
    return library_vectors(library, vectors, library.thresholds + library.widths)


def missing_tables(library, vectors, names, sizes):
    """A line for every vector and size pair that the library neither holds nor serves."""
    lines = []
    for vector, name in zip(vectors, names):
        for s_t, s_l in sizes:
            if name is None or not common.serves(library.threshold_table, name, s_t, s_l):
                lines.append("%s.set holds no generated-width table for %s, size pair %dx%d"
                             % (library.cell, name_vector(vector), s_t, s_l))
    return lines


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------


def render(cell, cell_pins, ports, vector, s_t, s_l, corner, nu, let):
    if sorted(vector) != sorted(cell_pins.inputs):
        raise PlaybackError("%s: vector %s does not set the pins %s"
                            % (cell, name_vector(vector), ", ".join(cell_pins.inputs)))
    sources, nodes = fixture(cell, cell_pins.inputs, cell_pins.output, ports, vector)
    values = {
        "cell": cell, "vector": name_vector(vector), "s_t": s_t, "s_l": s_l,
        "header": corner["header"], "netlist": corner["netlist"],
        "inputs": sources, "dut_nodes": nodes, "load_cell": LOAD_CELL,
        "tau_rise": "%g" % TAU_RISE, "tau_fall": "%g" % TAU_FALL,
        "charge_per_let": "%g" % (CHARGE_PER_LET * COLLECTION_DEPTH * 1e-15),
        "reservoir_cap": "%g" % RESERVOIR_CAP, "drain_res": "%g" % DRAIN_RES,
        "junction_limit": "%g" % JUNCTION_LIMIT, "recovery_share": "%g" % RECOVERY_SHARE,
        "let_low": "%g" % LET_LOW, "let_high": "%g" % LET_HIGH, "steps": BISECTION_STEPS + 1,
        "tstep": "%g" % TSTEP, "threshold_stop": "%g" % THRESHOLD_STOP,
        "stop_base": "%g" % STOP_BASE, "stop_margin": "%g" % STOP_MARGIN,
        "nu_list": " ".join("%.10g" % value for value in nu), "let_absolute": "%.10g" % let,
    }
    return common.fill_template(TEMPLATE, values, "generated playback")


def read_direct(log, deck, nu):
    """Direct results of one deck.

    Returns the output state, LET_TH (or a mark) and the width points, keyed
    by nu with None for the absolute LET, each as (LET, ps or no_set).
    """
    direct = {"state": None, "threshold": None, "points": {}, "skipped": []}
    done = common.read_tagged(log, deck, "@pg", FAILURES,
                              lambda text: _read_line(text, direct, nu, deck))
    if not done or direct["threshold"] is None:
        raise PlaybackError("%s: log is incomplete" % deck)
    settled = set(direct["points"]) | set(direct["skipped"])
    if settled != set(nu) | {None}:
        raise PlaybackError("%s: log is incomplete, it settles %d of %d width points"
                            % (deck, len(settled), len(nu) + 1))
    return direct


def _read_line(text, direct, nu, deck):
    words = text.split()
    fields = {}
    for word in words[2:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise ValueError("field %s has no value" % word)
        fields[key] = value
    kind = words[1]
    if kind == "op":
        if direct["state"] is not None:
            raise ValueError("operating point reported twice")
        direct["state"] = _bit(fields, "high")
        float(fields["vout"])
    elif kind == "restore":
        if not float(fields["current"]) > 0:
            raise ValueError("restoring current must be positive")
    elif kind == "tran":
        if float(fields["reached"]) < float(fields["stop"]) * (1 - 1e-6):
            raise ValueError("transient stopped at %s s" % fields["reached"])
    elif kind == "threshold":
        if direct["state"] is None or direct["threshold"] is not None:
            raise ValueError("LET_TH out of order")
        if _bit(fields, "high") != direct["state"]:
            raise ValueError("state differs from the operating point")
        lower, upper = float(fields["lower"]), float(fields["upper"])
        if _bit(fields, "upsets_at_top") == 0:
            direct["threshold"] = tables.NO_SET
        elif lower <= LET_LOW * (1 + 1e-9):
            direct["threshold"] = "below_range"
        else:
            direct["threshold"] = upper
    elif kind in ("width", "skip"):
        key = _point(fields, direct, nu)
        threshold = direct["threshold"]
        if kind == "skip":
            if key is None:
                raise ValueError("the absolute LET is never skipped")
            if not isinstance(threshold, str) and key * threshold <= LET_HIGH * (1 + 1e-9):
                raise ValueError("nu %g lies inside the LET range, yet it was skipped" % key)
            direct["skipped"].append(key)
            return False
        if key is not None and isinstance(threshold, str):
            raise ValueError("nu %g has no LET, LET_TH is %s" % (key, threshold))
        let = float(fields["let"])
        if fields["attempts"] not in ("1", "2"):
            raise ValueError("attempts must be 1 or 2")
        if _bit(fields, "recovered") == 0:
            raise PlaybackError("%s: y is not back within %g %% of vdd from its rail at LET %g after "
                                "two runs, the last %s s long"
                                % (deck, 100 * RECOVERY_SHARE, let, fields["stop"]))
        if _bit(fields, "crossed"):
            first, second = float(fields["first"]), float(fields["second"])
            if not 0 < first < second:
                raise ValueError("crossings at %g s and %g s" % (first, second))
            width = (second - first) / 1e-12
        else:
            width = tables.NO_SET
        direct["points"][key] = (let, width)
    elif kind == "done":
        return True
    else:
        raise ValueError("unknown tag %s" % kind)
    return False


def _bit(fields, name):
    if fields[name] not in ("0", "1"):
        raise ValueError("%s must be 0 or 1" % name)
    return int(fields[name])


def _point(fields, direct, nu):
    """nu of a width line, None for the absolute LET (nu=0)."""
    if direct["threshold"] is None:
        raise ValueError("width point before LET_TH")
    value = float(fields["nu"])
    if value == 0:
        key = None
    else:
        matches = [x for x in nu if math.isclose(x, value, rel_tol=1e-9)]
        if not matches:
            raise ValueError("nu %g is not one of the playback's" % value)
        key = matches[0]
    if key in direct["points"] or key in direct["skipped"]:
        raise ValueError("width point %s reported twice" % ("absolute LET" if key is None else key))
    return key


def run_direct(folder, deck_text, name, nu):
    return read_direct(common.run_ngspice(folder, deck_text, "playback_generated", name), name, nu)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def error_ratio(library_value, direct_value, share, floor):
    """Error as a share of its bound; a mark that disagrees scores MARK_RATIO."""
    if isinstance(library_value, str) or isinstance(direct_value, str):
        return 0.0 if library_value == direct_value else MARK_RATIO
    return abs(library_value - direct_value) / max(share * direct_value, floor)


def let_th_ratio(library_value, direct_value):
    floor = LET_TH_FLOOR_FC / (CHARGE_PER_LET * COLLECTION_DEPTH)
    return error_ratio(library_value, direct_value, LET_TH_SHARE, floor)


def width_ratio(library_value, direct_value):
    return error_ratio(library_value, direct_value, WIDTH_SHARE, WIDTH_FLOOR_PS)


def absolute_nu(let, threshold):
    """nu of the absolute LET, shown beside its row; 0 for no SET, inf for a LET_TH below range."""
    if threshold == tables.NO_SET:
        return 0.0
    if isinstance(threshold, str):
        return math.inf
    return let / threshold


def library_threshold(library, vector, s_t, s_l, corner):
    """Library state and LET_TH; a table the library lacks reads as missing."""
    try:
        state = library.threshold_table(vector, s_t, s_l).state
        value = library.lookup_threshold(vector, corner["cl_ff"], corner["vdd"], corner["temp"], s_t, s_l)
    except tables.OutsideGrid as error:
        raise PlaybackError("%s: %s" % (library.cell, error)) from None
    except tables.MarkBoundary:
        value = "mark_boundary"
    except tables.TableError:
        state, value = None, "missing"
    return state, value


def library_width(library, vector, s_t, s_l, corner, let):
    """Library width at an absolute LET; a query it cannot answer reads as a mark.

    check_corner has placed the corner on the grid and the direct LETs stay
    within the study's range, so an OutsideGrid here is a nu past the row.
    """
    try:
        return library.lookup_width(vector, corner["cl_ff"], corner["vdd"], corner["temp"], let, s_t, s_l)
    except tables.MarkBoundary:
        return "mark_boundary"
    except tables.OutsideGrid:
        return "outside_row"
    except tables.TableError:
        return "missing"


def _number(value):
    return value if isinstance(value, str) else "%.6g" % value


def _row(library, vector, s_t, s_l, corner, kind, nu, let, library_value, direct_value, ratio):
    return {"corner": corner["name"], "cell": library.cell, "vector": vector, "s_t": s_t, "s_l": s_l,
            "cl_ff": "%g" % corner["cl_ff"], "vdd": "%g" % corner["vdd"], "temp": "%g" % corner["temp"],
            "kind": kind, "nu": "" if nu is None else "%.6g" % nu, "let": "" if let is None else "%.6g" % let,
            "library": _number(library_value), "direct": _number(direct_value), "ratio": "%.4f" % ratio}


def compare(library, vector, s_t, s_l, corner, direct, nu):
    """Playback rows of one deck: LET_TH, then a width at each nu and at the absolute LET."""
    state, threshold = library_threshold(library, vector, s_t, s_l, corner)
    ratio = let_th_ratio(threshold, direct["threshold"])
    if state != direct["state"]:
        ratio = MARK_RATIO
    rows = [_row(library, vector, s_t, s_l, corner, "let_th", None, None, threshold,
                 direct["threshold"], ratio)]

    for key in list(nu) + [None]:
        if key not in direct["points"]:
            continue
        let, width = direct["points"][key]
        point_nu = absolute_nu(let, direct["threshold"]) if key is None else key
        library_value = library_width(library, vector, s_t, s_l, corner, let)
        ratio = width_ratio(library_value, width)
        if state != direct["state"]:
            ratio = MARK_RATIO
        shown = point_nu if math.isfinite(point_nu) and point_nu > 0 else None
        rows.append(_row(library, vector, s_t, s_l, corner, "width", shown, let, library_value, width,
                         ratio))
    return rows


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------


def check_load(netlist):
    """The fixture wires the load by port order."""
    ports = netlist_ports(netlist, LOAD_CELL)
    if [port.upper() for port in ports] != LOAD_PORTS:
        raise PlaybackError("load %s has ports %s, the fixture needs %s"
                            % (LOAD_CELL, " ".join(ports), " ".join(LOAD_PORTS)))


def check_figures(rows, nu, let):
    """Every figure needs a point; one with none would read as a pass."""
    empty = [kind for kind in KINDS if not any(row["kind"] == kind for row in rows)]
    if empty:
        raise PlaybackError("no point of the figures %s; nu %s and LET %g leave them empty"
                            % (", ".join("%s_error_ratio" % kind for kind in empty),
                               " ".join("%g" % value for value in nu), let))


def main(arguments, environment=None, stream=sys.stdout):
    environment = os.environ if environment is None else environment
    corner = corner_from_environment(environment)
    nu, let = study_from_environment(environment)
    sizes = parse_sizes(arguments.sizes, arguments.cells)
    pins = typical_pins(arguments.cells)
    if not corner["netlist"].is_file():
        raise PlaybackError("signoff's netlist %s not found" % corner["netlist"])
    netlist = corner["netlist"].read_text()
    check_load(netlist)
    if not corner["header"].is_file():
        raise PlaybackError("signoff's header %s not found" % corner["header"])

    jobs = []
    for cell in arguments.cells:
        library = read_library(arguments.library, cell)
        check_settings(library)
        check_corner(library, corner)
        common.check_sizes(cell, library.thresholds, sizes[cell])

        # every input combination of signoff's netlist, whether or not the library holds it
        ports = netlist_ports(netlist, cell)
        vectors = every_vector(input_pins(cell, netlist, pins[cell]))
        names = generated_vectors(library, vectors)
        for line in missing_tables(library, vectors, names, sizes[cell]):
            print("playback: %s" % line, file=sys.stderr)
        for vector, library_name in zip(vectors, names):
            for s_t, s_l in sizes[cell]:
                own_name = name_vector(vector)
                name = "generated-%s-%s-st%d-sl%d" % (cell, own_name.replace(" ", "_").replace("=", ""),
                                                      s_t, s_l)
                text = render(cell, pins[cell], ports, vector, s_t, s_l, corner, nu, let)
                jobs.append((library, library_name or own_name, s_t, s_l, name, text))

    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_direct, corner["folder"] / job[4], job[5], job[4], nu) for job in jobs]
        directs = [future.result() for future in futures]

    rows = []
    for (library, vector, s_t, s_l, name, _), direct in zip(jobs, directs):
        for key in direct["skipped"]:
            reason = ("LET_TH is %s" % direct["threshold"] if isinstance(direct["threshold"], str)
                      else "its LET lies above %g" % LET_HIGH)
            print("playback: %s: no width at nu = %g, %s" % (name, key, reason), file=sys.stderr)
        rows += compare(library, vector, s_t, s_l, corner, direct, nu)

    with open(corner["folder"] / "generated_playback.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)

    check_figures(rows, nu, let)
    for row in rows:
        stream.write("# %s %s %dx%d %s nu=%s let=%s library=%s direct=%s\n"
                     % (row["cell"], row["vector"], row["s_t"], row["s_l"], row["kind"],
                        row["nu"] or "-", row["let"] or "-", row["library"], row["direct"]))
        stream.write("%s_error_ratio = %s\n" % (row["kind"], row["ratio"]))
    return 0
