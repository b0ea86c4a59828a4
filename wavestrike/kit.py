# ---------------------------------------------------------------------------
# kit.py  process kit access: netlists, models, cell functions
# ---------------------------------------------------------------------------

import itertools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# The load is the kit's inverter under a name of its own, so that an edit of a
# target's netlist never reaches the load.
LOAD_CELL = "sg13g2_inv_1"
LOAD_SUBCIRCUIT = "ws_load_inv_1"
CELL_SET = (
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_nor2_2",
    "sg13g2_a21oi_1",
    "sg13g2_mux2_1",
    "sg13g2_xnor2_1",
    "sg13g2_buf_4",
)

PROJECT_ROOT = Path(__file__).resolve().parent.parent


class KitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the process kit %s cannot be found" % kit)
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError("process kit %s not found under PDK_ROOT (%s)" % (kit, root))
    return path


def _kit_file(kit, relative):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError("process kit %s has no %s" % (kit, relative))
    return path


def stdcell_spice(kit=KIT):
    return _kit_file(kit, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def typical_liberty(kit=KIT):
    return _kit_file(kit, "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def spiceinit(kit=KIT):
    return _kit_file(kit, "libs.tech/ngspice/.spiceinit")


def model_files(kit=KIT):
    """Files that a deck loading the low-voltage MOS corner library depends on."""
    models = kit_root(kit) / "libs.tech/ngspice/models"
    osdi = kit_root(kit) / "libs.tech/ngspice/osdi"
    files = [models / "cornerMOSlv.lib"]
    files += sorted(models.glob("sg13g2_moslv_*.lib"))
    files += sorted(osdi.glob("*.osdi"))
    for path in files:
        if not path.is_file():
            raise KitError("process kit %s has no model file %s" % (kit, path.name))
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise KitError("%s is not on PATH" % name)
    return path


# ---------------------------------------------------------------------------
# Cell netlists
# ---------------------------------------------------------------------------

def subcircuit(cell, kit=KIT):
    text = stdcell_spice(kit).read_text()
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*\n?" % re.escape(cell),
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise KitError("cell %s is not in the kit's netlist %s" % (cell, stdcell_spice(kit).name))
    return match.group(0)


def subcircuit_ports(netlist_text):
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return [word for word in words[2:] if "=" not in word]
    raise KitError("netlist holds no .subckt line")


def write_netlists(cells, folder, kit=KIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for cell in cells:
        path = folder / ("%s.sp" % cell)
        text = subcircuit(cell, kit)
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
        written[cell] = path
    return written


def load_netlist(kit=KIT):
    """The load cell's subcircuit, renamed to LOAD_SUBCIRCUIT."""
    text = subcircuit(LOAD_CELL, kit)
    renamed, count = re.subn(r"^(\.subckt\s+)%s(?=\s)" % re.escape(LOAD_CELL),
                             r"\g<1>%s" % LOAD_SUBCIRCUIT, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise KitError("cannot rename the load cell %s" % LOAD_CELL)
    renamed = re.sub(r"^(\.ends)\s+%s\b" % re.escape(LOAD_CELL), r"\g<1> %s" % LOAD_SUBCIRCUIT,
                     renamed, flags=re.MULTILINE | re.IGNORECASE)
    return renamed


def write_load_netlist(folder, kit=KIT):
    path = Path(folder) / ("%s.sp" % LOAD_SUBCIRCUIT)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = load_netlist(kit)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Cell functions from Liberty
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class CellFunction:
    cell: str
    inputs: tuple
    output: str
    function: str

    def evaluate(self, values):
        return evaluate_function(self.function, values)


def cell_functions(cells, kit=KIT):
    script = PROJECT_ROOT / "sta" / "cell_functions.tcl"
    env = dict(os.environ)
    env["WAVESTRIKE_LIBERTY"] = str(typical_liberty(kit))
    env["WAVESTRIKE_CELLS"] = " ".join(cells)
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise KitError("OpenSTA failed on %s:\n%s" % (script.name, result.stdout + result.stderr))
    return parse_cell_functions(result.stdout, cells)


def parse_cell_functions(text, cells):
    pins = {cell: [] for cell in cells}
    for line in text.splitlines():
        words = line.split(None, 4)
        if not words:
            continue
        if words[0] == "missing":
            raise KitError("cell %s is not in the kit's Liberty" % words[1])
        if words[0] != "pin" or len(words) < 4 or words[1] not in pins:
            raise KitError("unexpected line from cell_functions.tcl: %r" % line)
        function = words[4].strip() if len(words) == 5 else ""
        pins[words[1]].append((words[2], words[3], function))

    functions = {}
    for cell in cells:
        inputs = tuple(name for name, direction, _ in pins[cell] if direction == "input")
        outputs = [(name, function) for name, direction, function in pins[cell]
                   if direction == "output"]
        if len(outputs) != 1 or not outputs[0][1]:
            raise KitError("cell %s has no single output pin with a function" % cell)
        functions[cell] = CellFunction(cell, inputs, outputs[0][0], outputs[0][1])
    return functions


def static_vectors(function):
    """Every input combination with its output value, in Liberty pin order."""
    vectors = []
    for bits in itertools.product((0, 1), repeat=len(function.inputs)):
        values = dict(zip(function.inputs, bits))
        vectors.append((values, function.evaluate(values)))
    return vectors


def vector_name(values):
    return " ".join("%s=%d" % (pin, bit) for pin, bit in values.items())


# ---------------------------------------------------------------------------
# Liberty function expressions
# ---------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'^*&+|()])")


def _tokens(expression):
    tokens = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise ValueError("cannot read function %r at %r" % (expression, text[position:]))
        token = match.group(1)

        # juxtaposed operands mean AND
        if tokens and _ends_operand(tokens[-1]) and _starts_operand(token):
            tokens.append("*")
        tokens.append(token)
        position = match.end()
    return tokens


def _ends_operand(token):
    return token not in ("!", "^", "*", "&", "+", "|", "(")


def _starts_operand(token):
    return token not in ("'", "^", "*", "&", "+", "|", ")")


def evaluate_function(expression, values):
    tokens = _tokens(expression)
    if not tokens:
        raise ValueError("empty function")
    parser = _FunctionParser(tokens, values, expression)
    result = parser.parse_or()
    if parser.index != len(tokens):
        raise ValueError("trailing tokens in function %r" % expression)
    return result


class _FunctionParser:
    def __init__(self, tokens, values, expression):
        self.tokens = tokens
        self.values = values
        self.expression = expression
        self.index = 0

    def _peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise ValueError("function %r ends early" % self.expression)
        self.index += 1
        return token

    def parse_or(self):
        value = self.parse_and()
        while self._peek() in ("+", "|"):
            self._take()
            value = self.parse_and() | value
        return value

    def parse_and(self):
        value = self.parse_xor()
        while self._peek() in ("*", "&"):
            self._take()
            value = self.parse_xor() & value
        return value

    def parse_xor(self):
        value = self.parse_unary()
        while self._peek() == "^":
            self._take()
            value = self.parse_unary() ^ value
        return value

    def parse_unary(self):
        token = self._take()
        if token == "!":
            value = 1 - self.parse_unary()
        elif token == "(":
            value = self.parse_or()
            if self._take() != ")":
                raise ValueError("unbalanced parenthesis in %r" % self.expression)
        elif token in ("0", "1"):
            value = int(token)
        elif token in self.values:
            value = int(self.values[token])
        else:
            raise ValueError("function %r names unknown pin %r" % (self.expression, token))
        while self._peek() == "'":
            self._take()
            value = 1 - value
        return value
