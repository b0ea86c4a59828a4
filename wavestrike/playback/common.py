# ---------------------------------------------------------------------------
# common.py  corner, pins and vectors of the playback benches
# ---------------------------------------------------------------------------

import itertools
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit, tables

SUPPLIES = ("VDD", "VSS")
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


def corner_from_environment(environment, load="SIGNOFF_CL"):
    """Corner of a signoff run; load names the key of the output load, None for a bench without."""
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
              "SIGNOFF_TEMP") + ((load,) if load else ())
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise PlaybackError("signoff did not set %s" % ", ".join(missing))
    corner = {
        "folder": Path(environment["SIGNOFF_DIR"]),
        "header": Path(environment["SIGNOFF_HEADER"]),
        "netlist": Path(environment["SIGNOFF_NETLIST"]),
        "vdd": spice_number(environment["SIGNOFF_VDD"]),
        "temp": spice_number(environment["SIGNOFF_TEMP"]),
        "name": environment.get("SIGNOFF_CORNER", "corner"),
    }
    if load:
        corner["cl_ff"] = spice_number(environment[load]) / 1e-15
    return corner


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


def library_vectors(library, vectors, held):
    """Library vector name of each enumerated vector among the held tables, None where none is."""
    names = {}
    for table in held:
        names[frozenset(read_vector(table.vector).items())] = table.vector
    known = {frozenset(vector.items()) for vector in vectors}
    stray = sorted(name for key, name in names.items() if key not in known)
    if stray:
        raise PlaybackError("%s: library vectors %s are no combination of the netlist's inputs"
                            % (library.cell, ", ".join(stray)))
    return [names.get(frozenset(vector.items())) for vector in vectors]


def serves(find, *key):
    """Whether a library's table finder holds or serves the table of key."""
    try:
        find(*key)
    except tables.TableError:
        return False
    return True


def check_settings(library, settings):
    """The library's study settings must equal the playback's own."""
    for name, own in settings.items():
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
# Fixture
# ---------------------------------------------------------------------------


def fixture(cell, inputs, output, ports, vector, driven=None):
    """DC sources of the input pins and the cell's nodes; driven is a pin left to the caller."""
    sources = []
    nodes = []
    for port in ports:
        if port == output:
            nodes.append("y")
        elif port in inputs:
            node = "pin_%s" % port.lower()
            nodes.append(node)
            if port != driven:
                sources.append("v%s %s 0 %s" % (node, node, "{vdd}" if vector[port] else "0"))
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port.upper() == "VSS":
            nodes.append("0")
        else:
            raise PlaybackError("port %s of %s is neither a pin nor a supply" % (port, cell))
    return "\n".join(sources), " ".join(nodes)


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------


def run_ngspice(folder, deck_text, stem, name):
    """Log of one deck run in its own folder with the kit's .spiceinit, one thread."""
    try:
        init = kit.spiceinit().read_text()
        ngspice = kit.tool("ngspice")
    except kit.KitError as error:
        raise PlaybackError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (folder / ("%s.sp" % stem)).write_text(deck_text)
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "%s.sp" % stem], cwd=folder, capture_output=True,
                            text=True, env=environment, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / ("%s.out" % stem)).write_text(log)
    if result.returncode != 0:
        raise PlaybackError("%s: ngspice exited with %d (folder %s)" % (name, result.returncode, folder))
    return log


def read_tagged(log, deck, tag, failures, read_line):
    """Feed each tagged line of a log to read_line until it reports the done line.

    A failure word anywhere voids the log, and a line after the done line or
    one that read_line cannot read is refused.
    """
    done = False
    for line in log.splitlines():
        text = line.strip()
        for word in failures:
            if word in text:
                raise PlaybackError("%s: ngspice reports %r" % (deck, text))
        if not text.startswith(tag):
            continue
        try:
            if done:
                raise ValueError("line after the done line")
            done = read_line(text)
        except (KeyError, ValueError, IndexError) as error:
            raise PlaybackError("%s: unreadable line %r (%s)" % (deck, text, error)) from None
    return done


def fill_template(template, values, what):
    """A deck template's text with every {{name}} filled; one left over is refused."""
    text = template.read_text()
    for name, value in values.items():
        text = text.replace("{{%s}}" % name, str(value))
    if "{{" in text:
        raise PlaybackError("%s template keeps a placeholder: %s"
                            % (what, re.search(r"\{\{\w+\}\}", text).group(0)))
    return text


def check_keys(environment, names, stray_pattern, beside):
    """Every locked key set, and none past them, which the bench would leave unplayed."""
    missing = [name for name in names if not environment.get(name, "").strip()]
    if missing:
        raise PlaybackError("signoff did not set %s" % ", ".join(missing))
    stray = sorted(name for name in environment
                   if re.fullmatch(stray_pattern, name) and name not in names)
    if stray:
        raise PlaybackError("signoff set %s beside %s" % (", ".join(stray), beside))


def read_library(folder, cell):
    """The cell's CELL.set from folder; a file describing another cell is refused."""
    try:
        library = tables.read_library(Path(folder) / ("%s.set" % cell))
    except tables.TableError as error:
        raise PlaybackError(str(error)) from None
    if library.cell != cell:
        raise PlaybackError("%s.set describes %s" % (cell, library.cell))
    return library

