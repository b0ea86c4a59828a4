# ---------------------------------------------------------------------------
# qcrit.py  critical-charge model against direct runs
# ---------------------------------------------------------------------------
# Shares nothing with characterisation but the library reader: its own deck,
# run and log reading, so a fault there cannot hide here.

import concurrent.futures
import csv
import os
import sys
from pathlib import Path

from .. import kit, tables
from . import common
from .common import (PlaybackError, corner_from_environment, every_vector, fixture, input_pins,
                     library_vectors, name_vector, netlist_ports, parse_sizes, serves,
                     typical_pins)

# Study settings of the direct runs, held apart from characterisation; a
# library made with other settings is refused.
TAU_RISE = 5e-12              # s
TAU_FALL = 50e-12             # s
LOAD_CELL = "sg13g2_inv_1"
CRITERION = "vdd/2"
SETTINGS = {"tau_rise": TAU_RISE, "tau_fall": TAU_FALL, "load": LOAD_CELL, "criterion": CRITERION}

MARK_RATIO = 10.0
BISECTION_STEPS = 20
CHARGE_LOW = 1e-16            # C
CHARGE_HIGH = 2e-12           # C
TSTEP = 1e-12
TSTOP = 1e-9
ERROR_SHARE = 0.02
ERROR_FLOOR_FC = 0.1
TEMPLATE = kit.PROJECT_ROOT / "decks" / "playback_qcrit.sp"


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------


def check_settings(library):
    """The library's study settings must equal the playback's own."""
    common.check_settings(library, SETTINGS)


def missing_tables(library, vectors, names, sizes):
    """A line for every vector and size pair that the library neither holds nor serves.

    names are the library's vector names from library_vectors. Such a point is
    still played back, and scores like a wrong mark.
    """
    lines = []
    for vector, name in zip(vectors, names):
        for s_t, s_l in sizes:
            for strike in ("opposing", "reinforcing"):
                if name is None or not serves(library.table, name, strike, s_t, s_l):
                    lines.append("%s.set holds no table for %s, %s strike, size pair %dx%d"
                                 % (library.cell, name_vector(vector), strike, s_t, s_l))
    return lines


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------


def render(cell, cell_pins, ports, vector, s_t, s_l, corner):
    if sorted(vector) != sorted(cell_pins.inputs):
        raise PlaybackError("%s: vector %s does not set the pins %s"
                            % (cell, name_vector(vector), ", ".join(cell_pins.inputs)))
    sources, nodes = fixture(cell, cell_pins.inputs, cell_pins.output, ports, vector)
    values = {
        "cell": cell, "vector": name_vector(vector), "s_t": s_t, "s_l": s_l,
        "header": corner["header"], "netlist": corner["netlist"],
        "inputs": sources, "dut_nodes": nodes, "load_cell": LOAD_CELL,
        "tau_rise": "%g" % TAU_RISE, "tau_fall": "%g" % TAU_FALL,
        "charge_low": "%g" % CHARGE_LOW, "charge_high": "%g" % CHARGE_HIGH,
        "steps": BISECTION_STEPS + 1, "tstep": "%g" % TSTEP, "tstop": "%g" % TSTOP,
    }
    return common.fill_template(TEMPLATE, values, "playback")


def read_direct(log, deck):
    """Direct results of one playback deck: strike -> (state, fC or mark)."""
    strikes = {}
    done = False
    for line in log.splitlines():
        text = line.strip()
        for word in ("aborted", "Timestep too small", "Error", "failed!"):
            if word in text:
                raise PlaybackError("%s: ngspice reports %r" % (deck, text))
        if not text.startswith("@pb"):
            continue
        try:
            done = _read_line(text, strikes) or done
        except (KeyError, ValueError, IndexError) as error:
            raise PlaybackError("%s: unreadable line %r (%s)" % (deck, text, error)) from None
    if not done or sorted(strikes) != ["opposing", "reinforcing"]:
        raise PlaybackError("%s: log is incomplete" % deck)
    return strikes


def _crossed(fields):
    """A run may end early only with its output past half, where the upset is decided."""
    if "final" not in fields:
        return False
    final, half = float(fields["final"]), float(fields["half"])
    if fields["high"] not in ("0", "1"):
        raise ValueError("high must be 0 or 1")
    return final <= half if fields["high"] == "1" else final >= half


def _read_line(text, strikes):
    words = text.split()
    fields = {}
    for word in words[2:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise ValueError("field %s has no value" % word)
        fields[key] = value
    kind = words[1]
    if kind == "tran":
        if float(fields["reached"]) < float(fields["stop"]) * (1 - 1e-6) and not _crossed(fields):
            raise ValueError("transient stopped at %s s" % fields["reached"])
    elif kind == "strike":
        if fields["toward"] not in ("1", "-1"):
            raise ValueError("toward must be 1 or -1")
        strike = "opposing" if fields["toward"] == "1" else "reinforcing"
        if strike in strikes:
            raise ValueError("%s strike reported twice" % strike)
        state = int(fields["high"])
        if fields["upsets_at_top"] not in ("0", "1"):
            raise ValueError("upsets_at_top must be 0 or 1")
        lower = float(fields["lower"])
        upper = float(fields["upper"])
        if fields["upsets_at_top"] == "0":
            value = "no_upset"
        elif lower <= CHARGE_LOW:
            value = "below_range"
        else:
            value = upper / 1e-15
        strikes[strike] = (state, value)
    elif kind == "done":
        return True
    elif kind != "op":
        raise ValueError("unknown tag %s" % kind)
    return False


def run_direct(folder, deck_text, name):
    return read_direct(common.run_ngspice(folder, deck_text, "playback", name), name)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def error_ratio(library_value, direct_value):
    """Error as a share of its bound; a mark that disagrees scores MARK_RATIO."""
    library_mark = isinstance(library_value, str)
    direct_mark = isinstance(direct_value, str)
    if library_mark or direct_mark:
        return 0.0 if library_value == direct_value else MARK_RATIO
    bound = max(ERROR_SHARE * direct_value, ERROR_FLOOR_FC)
    return abs(library_value - direct_value) / bound


def compare(library, vector, strike, s_t, s_l, corner, direct):
    """One playback row; a table the library lacks scores like a wrong mark."""
    state, direct_value = direct[strike]
    try:
        table = library.table(vector, strike, s_t, s_l)
        library_state = table.state
        library_value = library.lookup(vector, strike, corner["cl_ff"], corner["vdd"],
                                       corner["temp"], s_t, s_l)
    except tables.MarkBoundary:
        library_value = "mark_boundary"
    except tables.OutsideGrid:
        raise
    except tables.TableError:
        library_state, library_value = None, "missing"
    ratio = error_ratio(library_value, direct_value)
    if library_state != state:
        ratio = MARK_RATIO
    return {"corner": corner["name"], "cell": library.cell, "vector": vector, "strike": strike,
            "s_t": s_t, "s_l": s_l, "cl_ff": "%g" % corner["cl_ff"], "vdd": "%g" % corner["vdd"],
            "temp": "%g" % corner["temp"], "state_library": library_state, "state_direct": state,
            "library_fc": library_value if isinstance(library_value, str) else "%.5g" % library_value,
            "direct_fc": direct_value if isinstance(direct_value, str) else "%.5g" % direct_value,
            "ratio": "%.4f" % ratio}


def main(arguments, environment=None, stream=sys.stdout):
    corner = corner_from_environment(os.environ if environment is None else environment)
    sizes = parse_sizes(arguments.sizes, arguments.cells)
    pins = typical_pins(arguments.cells)
    if not corner["netlist"].is_file():
        raise PlaybackError("signoff's netlist %s not found" % corner["netlist"])
    netlist = corner["netlist"].read_text()
    netlist_ports(netlist, LOAD_CELL)
    jobs = []
    for cell in arguments.cells:
        library = tables.read_library(Path(arguments.library) / ("%s.set" % cell))
        if library.cell != cell:
            raise PlaybackError("%s.set describes %s" % (cell, library.cell))
        if not library.tables:
            raise PlaybackError("%s.set holds no critical-charge tables" % cell)
        check_settings(library)
        common.check_sizes(cell, library.tables, sizes[cell])

        # every input combination of signoff's netlist, whether or not the library holds it
        ports = netlist_ports(netlist, cell)
        vectors = every_vector(input_pins(cell, netlist, pins[cell]))
        names = library_vectors(library, vectors, library.tables)
        for line in missing_tables(library, vectors, names, sizes[cell]):
            print("playback: %s" % line, file=sys.stderr)
        for vector, library_name in zip(vectors, names):
            for s_t, s_l in sizes[cell]:
                own_name = name_vector(vector)
                name = "%s-%s-st%d-sl%d" % (cell, own_name.replace(" ", "_").replace("=", ""), s_t, s_l)
                text = render(cell, pins[cell], ports, vector, s_t, s_l, corner)
                jobs.append((library, library_name or own_name, s_t, s_l, name, text))

    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_direct, corner["folder"] / job[4], job[5], job[4]) for job in jobs]
        directs = [future.result() for future in futures]

    rows = []
    for (library, vector, s_t, s_l, _, _), direct in zip(jobs, directs):
        for strike in ("opposing", "reinforcing"):
            rows.append(compare(library, vector, strike, s_t, s_l, corner, direct))

    with open(corner["folder"] / "qcrit_playback.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        stream.write("# %s %s %s library=%s direct=%s\n" % (row["cell"], row["vector"], row["strike"],
                                                          row["library_fc"], row["direct_fc"]))
        stream.write("qcrit_error_ratio = %s\n" % row["ratio"])
    return 0
