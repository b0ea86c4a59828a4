# ---------------------------------------------------------------------------
# playback.py  table model against direct runs, as a signoff bench
# ---------------------------------------------------------------------------
# Shares nothing with characterisation but the library reader: its own deck,
# run and log reading, so a fault there cannot hide here.

import concurrent.futures
import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, tables

# Study settings of the direct runs, held apart from characterisation; a
# library made with other settings is refused.
TAU_RISE = 5e-12              # s
TAU_FALL = 50e-12             # s
LOAD_CELL = "sg13g2_inv_1"
CRITERION = "vdd/2"
SETTINGS = {"tau_rise": TAU_RISE, "tau_fall": TAU_FALL, "load": LOAD_CELL, "criterion": CRITERION}
SUPPLIES = ("VDD", "VSS")

MARK_RATIO = 10.0
BISECTION_STEPS = 20
CHARGE_LOW = 1e-16            # C
CHARGE_HIGH = 2e-12           # C
TSTEP = 1e-12
TSTOP = 1e-9
ERROR_SHARE = 0.02
ERROR_FLOOR_FC = 0.1
TEMPLATE = kit.PROJECT_ROOT / "decks" / "playback_qcrit.sp"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
LIBERTY_TOKEN = re.compile(r'/\*[\s\S]*?(?:\*/|$)|"(?:[^"\\]|\\[\s\S])*"|[{}();:,]|\\\r?\n'
                           r'|[^\s{}();:,"\\]+|\S')


class PlaybackError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------


def spice_number(text):
    """A SPICE number; as in ngspice, the scale letter comes first and case is ignored."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?([fvc])?\s*",
                         text, re.IGNORECASE)
    if match is None:
        raise PlaybackError("cannot read %r as a number" % text)
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def corner_from_environment(environment):
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
              "SIGNOFF_TEMP", "SIGNOFF_CL")
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise PlaybackError("signoff did not set %s" % ", ".join(missing))
    return {
        "folder": Path(environment["SIGNOFF_DIR"]),
        "header": Path(environment["SIGNOFF_HEADER"]),
        "netlist": Path(environment["SIGNOFF_NETLIST"]),
        "vdd": spice_number(environment["SIGNOFF_VDD"]),
        "temp": spice_number(environment["SIGNOFF_TEMP"]),
        "cl_ff": spice_number(environment["SIGNOFF_CL"]) / 1e-15,
        "name": environment.get("SIGNOFF_CORNER", "corner"),
    }


# ---------------------------------------------------------------------------
# Liberty pins
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class CellPins:
    cell: str
    inputs: tuple
    output: str


@dataclass
class LibertyGroup:
    kind: str
    names: list
    line: int
    attributes: list
    groups: list


def liberty_tokens(text, source):
    """(token, line) pairs of a Liberty text, comments and line continuations left out."""
    tokens = []
    line = 1
    last = 0
    for match in LIBERTY_TOKEN.finditer(text):
        line += text.count("\n", last, match.start())
        last = match.start()
        token = match.group(0)
        if token.startswith("/*"):
            if len(token) < 4 or not token.endswith("*/"):
                raise PlaybackError("%s line %d: comment is never closed" % (source, line))
            continue
        if token in ("\\\n", "\\\r\n"):
            continue
        if token in ('"', "\\"):
            raise PlaybackError("%s line %d: stray %s" % (source, line, token))
        tokens.append((token, line))
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def _is_value(token):
    return token not in ("{", "}", "(", ")", ";", ":", ",")


def _liberty_group(tokens, index, kind, names, line, source):
    """The group whose body starts at tokens[index], and the index past its closing brace."""
    group = LibertyGroup(kind, names, line, [], [])
    while True:
        if index >= len(tokens):
            raise PlaybackError("%s ends inside %s (%s), opened on line %d"
                                % (source, kind, ", ".join(names), line))
        word, where = tokens[index]
        if word == "}":
            return group, index + 1
        following = [token for token, _ in tokens[index + 1:index + 4]] + [None] * 3
        if not _is_value(word) or word.startswith('"'):
            raise PlaybackError("%s line %d: %r where a name should stand" % (source, where, word))

        # simple attribute
        if following[0] == ":":
            if following[1] is None or not _is_value(following[1]) or following[2] != ";":
                raise PlaybackError("%s line %d: attribute %s is not NAME : VALUE ;"
                                    % (source, where, word))
            group.attributes.append((word, _unquote(following[1]), where))
            index += 4
            continue

        if following[0] != "(":
            raise PlaybackError("%s line %d: %s is followed by %r, not by ':' or '('"
                                % (source, where, word, following[0]))

        # arguments of a group or complex attribute
        arguments = []
        index += 2
        while index < len(tokens) and tokens[index][0] != ")":
            if arguments:
                if tokens[index][0] != ",":
                    raise PlaybackError("%s line %d: garbled arguments of %s" % (source, where, word))
                index += 1
            if index >= len(tokens) or not _is_value(tokens[index][0]):
                raise PlaybackError("%s line %d: garbled arguments of %s" % (source, where, word))
            arguments.append(_unquote(tokens[index][0]))
            index += 1
        if index + 1 >= len(tokens):
            raise PlaybackError("%s ends inside the arguments of %s on line %d" % (source, word, where))
        if tokens[index + 1][0] == "{":
            child, index = _liberty_group(tokens, index + 2, word, arguments, where, source)
            group.groups.append(child)
        elif tokens[index + 1][0] == ";":
            index += 2
        else:
            raise PlaybackError("%s line %d: %s (...) is followed by %r, not by '{' or ';'"
                                % (source, where, word, tokens[index + 1][0]))


def read_liberty(text, source="Liberty"):
    """The library group of a Liberty text; anything that does not parse is refused."""
    tokens = liberty_tokens(text, source)
    opening = [token for token, _ in tokens[:5]]
    if (len(opening) < 5 or opening[:2] != ["library", "("] or not _is_value(opening[2])
            or opening[3:] != [")", "{"]):
        raise PlaybackError("%s does not begin with library (NAME) {" % source)
    library, index = _liberty_group(tokens, 5, "library", [_unquote(opening[2])], tokens[0][1], source)
    if index != len(tokens):
        raise PlaybackError("%s line %d: %r after the library group" % (source, tokens[index][1],
                                                                        tokens[index][0]))
    return library


def liberty_pins(text, cells, source="Liberty"):
    """Input and output pins of each cell, by the direction attributes of its pin groups."""
    library = read_liberty(text, source)
    groups = {}
    for group in library.groups:
        if group.kind == "cell":
            if len(group.names) != 1:
                raise PlaybackError("%s line %d: cell group with %d names"
                                    % (source, group.line, len(group.names)))
            groups.setdefault(group.names[0], []).append(group)

    pins = {}
    for cell in cells:
        found = groups.get(cell, [])
        if not found:
            raise PlaybackError("%s holds no cell %s" % (source, cell))
        if len(found) > 1:
            raise PlaybackError("%s holds cell %s twice, on lines %s"
                                % (source, cell, " and ".join(str(group.line) for group in found)))
        pins[cell] = _cell_pins(found[0], source)
    return pins


def _cell_pins(group, source):
    cell = group.names[0]
    directions = {}
    for pin in group.groups:
        if pin.kind in ("bus", "bundle"):
            raise PlaybackError("%s: cell %s has a %s group, which the playback cannot drive"
                                % (source, cell, pin.kind))
        if pin.kind != "pin":
            continue
        if len(pin.names) != 1:
            raise PlaybackError("%s line %d: pin group of %s with %d names"
                                % (source, pin.line, cell, len(pin.names)))
        name = pin.names[0]
        if name in directions:
            raise PlaybackError("%s: cell %s has pin %s twice" % (source, cell, name))
        stated = [value for key, value, _ in pin.attributes if key == "direction"]
        if len(stated) != 1:
            raise PlaybackError("%s line %d: pin %s of %s states %d directions"
                                % (source, pin.line, name, cell, len(stated)))
        if stated[0] not in ("input", "output"):
            raise PlaybackError("%s line %d: pin %s of %s is %s, the playback drives only input and "
                                "output pins" % (source, pin.line, name, cell, stated[0]))
        directions[name] = stated[0]

    outputs = [name for name, direction in directions.items() if direction == "output"]
    if len(outputs) != 1:
        raise PlaybackError("%s: cell %s has %d output pins%s, the playback needs exactly one"
                            % (source, cell, len(outputs),
                               " (%s)" % ", ".join(outputs) if outputs else ""))
    inputs = tuple(name for name, direction in directions.items() if direction == "input")
    return CellPins(cell, inputs, outputs[0])


def typical_pins(cells):
    """Pins of each cell in the kit's typical Liberty, read without the characterisation's reader."""
    try:
        path = kit.typical_liberty()
    except kit.KitError as error:
        raise PlaybackError(str(error)) from None
    return liberty_pins(path.read_text(), cells, path.name)


# ---------------------------------------------------------------------------
# Pins, vectors and settings
# ---------------------------------------------------------------------------


def netlist_ports(text, cell):
    """Ports of cell's .subckt line in a SPICE netlist, continuation lines joined."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise PlaybackError("signoff's netlist holds no subcircuit %s" % cell)


def channel_ports(text, cell):
    """Ports of cell that reach the drain or source of a MOS device inside it."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b" % re.escape(cell), joined,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise PlaybackError("signoff's netlist holds no subcircuit %s" % cell)
    lines = match.group(0).splitlines()
    ports = set(netlist_ports(lines[0], cell))
    reached = set()
    for line in lines[1:]:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and "mos" in words[5].lower():
            reached.update({words[1], words[3]} & ports)
    return reached


def input_pins(cell, netlist, cell_pins):
    """The netlist's input pins in port order; they must be the ones Liberty names.

    Names alone cannot tell the output from an input, so the output must
    reach a MOS channel in the netlist and no input may.
    """
    ports = netlist_ports(netlist, cell)
    if cell_pins.output not in ports:
        raise PlaybackError("%s: output %s is not a port of the netlist (%s)"
                            % (cell, cell_pins.output, " ".join(ports)))
    pins = [port for port in ports if port.upper() not in SUPPLIES and port != cell_pins.output]
    if sorted(pins) != sorted(cell_pins.inputs):
        raise PlaybackError("%s: netlist inputs %s differ from the Liberty inputs %s"
                            % (cell, " ".join(pins), " ".join(cell_pins.inputs)))
    channels = sorted(port for port in channel_ports(netlist, cell) if port.upper() not in SUPPLIES)
    if channels != [cell_pins.output]:
        raise PlaybackError("%s: the netlist drives %s from a transistor channel, where Liberty "
                            "names the output %s" % (cell, ", ".join(channels) or "no pin",
                                                     cell_pins.output))
    return pins


def every_vector(pins):
    """Every combination of the input pins, the playback's own enumeration."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def name_vector(vector):
    return " ".join("%s=%d" % (pin, bit) for pin, bit in vector.items())


def read_vector(name):
    vector = {}
    for word in name.split():
        pin, sign, bit = word.partition("=")
        if not sign or not pin or bit not in ("0", "1") or pin in vector:
            raise PlaybackError("library vector %r is unreadable" % name)
        vector[pin] = int(bit)
    return vector


def library_vectors(library, vectors, held=None):
    """Library vector name of each enumerated vector, None where it has no table.

    held are the tables to search, the critical-charge tables by default.
    """
    names = {}
    for table in library.tables if held is None else held:
        names[frozenset(read_vector(table.vector).items())] = table.vector
    known = {frozenset(vector.items()) for vector in vectors}
    stray = sorted(name for key, name in names.items() if key not in known)
    if stray:
        raise PlaybackError("%s: library vectors %s are no combination of the netlist's inputs"
                            % (library.cell, ", ".join(stray)))
    return [names.get(frozenset(vector.items())) for vector in vectors]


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


def serves(find, *key):
    """Whether a library's table finder holds or serves the table of key."""
    try:
        find(*key)
    except tables.TableError:
        return False
    return True


def check_settings(library, settings=None):
    """The library's study settings must equal the playback's own (SETTINGS by default)."""
    for name, own in (SETTINGS if settings is None else settings).items():
        if name not in library.settings:
            raise PlaybackError("%s.set states no setting %s" % (library.cell, name))
        value = library.settings[name]
        if isinstance(own, str):
            same = value == own
        else:
            same = not isinstance(value, str) and math.isclose(value, own, rel_tol=1e-6)
        if not same:
            raise PlaybackError("%s.set was made with %s = %s, the playback uses %s"
                                % (library.cell, name, value, own))


def check_sizes(cell, held, sizes):
    """Every size pair of the held tables must be one that the playback is given."""
    stray = sorted({(table.s_t, table.s_l) for table in held} - set(sizes))
    if stray:
        raise PlaybackError("%s.set holds size pairs %s that the playback is not given"
                            % (cell, ", ".join("%dx%d" % pair for pair in stray)))


def parse_sizes(words, cells):
    """Size pairs of each cell: SxL for every cell, CELL:SxL for one."""
    sizes = {cell: [] for cell in cells}
    for word in words:
        match = re.fullmatch(r"(?:(\w+):)?(\d+)x(\d+)", word)
        if match is None:
            raise PlaybackError("size pair %r is neither S_TxS_L nor CELL:S_TxS_L" % word)
        owner, pair = match.group(1), (int(match.group(2)), int(match.group(3)))
        if owner is not None and owner not in sizes:
            raise PlaybackError("size pair %r names a cell that is not played back" % word)
        for cell in ([owner] if owner else cells):
            if pair in sizes[cell]:
                raise PlaybackError("size pair %dx%d of %s given twice" % (pair + (cell,)))
            sizes[cell].append(pair)
    return sizes


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------


def fixture(cell, inputs, output, ports, vector):
    sources = []
    nodes = []
    for port in ports:
        if port == output:
            nodes.append("y")
        elif port in inputs:
            node = "pin_%s" % port.lower()
            nodes.append(node)
            sources.append("v%s %s 0 %s" % (node, node, "{vdd}" if vector[port] else "0"))
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port.upper() == "VSS":
            nodes.append("0")
        else:
            raise PlaybackError("port %s of %s is neither a pin nor a supply" % (port, cell))
    return "\n".join(sources), " ".join(nodes)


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
    text = TEMPLATE.read_text()
    for name, value in values.items():
        text = text.replace("{{%s}}" % name, str(value))
    if "{{" in text:
        raise PlaybackError("playback template keeps a placeholder: %s"
                            % re.search(r"\{\{\w+\}\}", text).group(0))
    return text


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
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "playback.sp").write_text(deck_text)
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([kit.tool("ngspice"), "-b", "playback.sp"], cwd=folder,
                            capture_output=True, text=True, env=environment,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "playback.out").write_text(log)
    if result.returncode != 0:
        raise PlaybackError("%s: ngspice exited with %d (folder %s)" % (name, result.returncode, folder))
    return read_direct(log, name)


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
        check_sizes(cell, library.tables, sizes[cell])

        # every input combination of signoff's netlist, whether or not the library holds it
        ports = netlist_ports(netlist, cell)
        vectors = every_vector(input_pins(cell, netlist, pins[cell]))
        names = library_vectors(library, vectors)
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
