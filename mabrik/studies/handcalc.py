# ----------------------------------------------------------------------------
# handcalc.py   pin capacitance by hand from the kit's models
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from mabrik.base.corners import Corner, CornerError, corners
from mabrik.base import ngspice
from mabrik.base.ngspice import MODELS, SpiceError

ROOT = Path(__file__).resolve().parents[2]
EPSILON_0 = 8.8541878128e-12     # F/m
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
GROUNDED = ("VGND", "VNB")
PARAMETERS = ("epsrox", "toxe", "cgso", "cgdo", "cf")
LOAD_FF = 10
RAMP_S = 100e-12 / 0.6       # full swing of a 100 ps 20 to 80 percent ramp
START_S = 1e-9
EDGE_S = 3e-9                # each edge's window, far past the output's settling
STEP_S = 1e-12
SETTLED = 0.002              # charge change over the window's second half


class HandError(Exception):
    pass


# ---- numbers and expressions -----------------------------------------------

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([a-z]*)", re.I)
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*|\.\d+)|([a-z_][\w.]*)|(\*\*|[-+*/^(),]))", re.I)
FUNCTIONS = {
    "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log, "abs": abs,
    "min": min, "max": max, "pow": math.pow,
    # Statistical draws stand at their nominal value outside Monte Carlo.
    "agauss": lambda nominal, *spread: nominal, "gauss": lambda nominal, *spread: nominal,
    "aunif": lambda nominal, *spread: nominal, "unif": lambda nominal, *spread: nominal,
}


def number(text: str, where: str) -> float:
    """A SPICE number with its scale suffix (1.5f, 7.515e-17, 2meg)."""
    body = text.strip()
    sign = -1.0 if body.startswith("-") else 1.0
    match = NUMBER.fullmatch(body.lstrip("+-"))
    if match is None or body[:2] in ("--", "-+", "+-", "++"):
        raise HandError(f"{where}: {text!r} is not a number")
    value = sign * float(match.group(1) + (match.group(2) or ""))
    letters = match.group(3).lower()
    for suffix in ("meg", "mil"):
        if letters.startswith(suffix):
            return value * SCALES[suffix]
    if letters and letters[0] not in SCALES:
        raise HandError(f"{where}: {text!r} is not a number")
    return value * SCALES[letters[0]] if letters else value


class Expression:
    """Arithmetic of a SPICE parameter: + - * / ** ^, parentheses, braces,
    numbers with suffixes, names and a few functions."""

    def __init__(self, text: str, where: str):
        self.text, self.where = text, where
        flat = text.replace("{", "(").replace("}", ")").replace("'", " ")
        self.tokens = self.scan(flat)
        self.position = 0
        if not self.tokens:
            raise HandError(f"{where}: empty value")
        self.tree = self.sum()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.tokens[self.position][1]!r}")

    def fail(self, why: str):
        raise HandError(f"{self.where}: cannot read {self.text!r}: {why}")

    def scan(self, text: str) -> list[tuple[str, object]]:
        tokens, index = [], 0
        while text[index:].strip():
            match = TOKEN.match(text, index)
            if match is None:
                self.fail(f"stray {text[index:].strip()[:12]!r}")
            digits, name, operator = match.groups()
            if digits is not None:
                found = NUMBER.match(text, match.start(1))
                tokens.append(("number", number(found.group(0), self.where)))
                index = found.end()
                continue
            tokens.append(("name", name.lower()) if name else ("op", operator))
            index = match.end()
        return tokens

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("it ends early")
        self.position += 1
        return token

    def sum(self):
        node = self.product()
        while self.peek() in (("op", "+"), ("op", "-")):
            node = (self.take()[1], node, self.product())
        return node

    def product(self):
        node = self.signed()
        while self.peek() in (("op", "*"), ("op", "/")):
            node = (self.take()[1], node, self.signed())
        return node

    def signed(self):
        if self.peek() in (("op", "+"), ("op", "-")):
            sign = self.take()[1]
            return ("neg", self.signed()) if sign == "-" else self.signed()
        return self.power()

    def power(self):
        node = self.atom()
        if self.peek() in (("op", "**"), ("op", "^")):
            self.take()
            node = ("**", node, self.signed())
        return node

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return ("number", value)
        if kind == "name":
            if self.peek() != ("op", "("):
                return ("name", value)
            if value not in FUNCTIONS:
                self.fail(f"unknown function {value}")
            self.take()
            arguments = [self.sum()]
            while self.peek() == ("op", ","):
                self.take()
                arguments.append(self.sum())
            if self.take() != ("op", ")"):
                self.fail("unbalanced parentheses")
            return ("call", value, arguments)
        if value == "(":
            node = self.sum()
            if self.take() != ("op", ")"):
                self.fail("unbalanced parentheses")
            return node
        self.fail(f"unexpected {value!r}")

    def value(self, lookup) -> float:
        def walk(node):
            kind = node[0]
            if kind == "number":
                return node[1]
            if kind == "name":
                return lookup(node[1])
            if kind == "neg":
                return -walk(node[1])
            if kind == "call":
                return FUNCTIONS[node[1]](*(walk(a) for a in node[2]))
            left, right = walk(node[1]), walk(node[2])
            if kind == "+":
                return left + right
            if kind == "-":
                return left - right
            if kind == "*":
                return left * right
            if kind == "/":
                if right == 0:
                    raise HandError(f"{self.where}: {self.text!r} divides by zero")
                return left / right
            return left ** right
        try:
            return float(walk(self.tree))
        except (ValueError, OverflowError, TypeError) as error:
            raise HandError(f"{self.where}: {self.text!r} cannot be evaluated: {error}") from None


# ---- statements ------------------------------------------------------------

@dataclass(frozen=True)
class Statement:
    text: str
    where: str

    @property
    def words(self) -> list[str]:
        return self.text.split()

    @property
    def directive(self) -> str:
        return self.words[0].lower()


def statements(path: Path) -> list[Statement]:
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise HandError(f"cannot read {path}: {error.strerror}") from None
    result: list[list] = []
    for index, line in enumerate(lines, start=1):
        # Inline comments start at a semicolon or at a dollar sign after a blank.
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise HandError(f"{path}:{index}: continuation with nothing to continue")
            result[-1][0] += " " + stripped[1:]
            continue
        result.append([stripped, f"{Path(path).name}:{index}"])
    return [Statement(text, where) for text, where in result]


def unquoted(word: str) -> str:
    return word.strip("\"'")


def section(path: Path, name: str, trail: tuple = ()) -> list[Statement]:
    """Statements of one .lib section with its includes expanded."""
    path = Path(os.path.normpath(path))
    body, inside, found = [], False, False
    for statement in statements(path):
        words = statement.words
        if statement.directive == ".lib" and len(words) == 2:
            if words[1].lower() == name.lower():
                inside, found = True, True
            continue
        if statement.directive == ".endl":
            inside = False
            continue
        if inside:
            body.append(statement)
    if not found:
        raise HandError(f"{path} has no .lib section {name}")
    return expand(body, path, trail + ((str(path), name.lower()),))


def included(path: Path, trail: tuple) -> list[Statement]:
    path = Path(os.path.normpath(path))
    body, skipping = [], False
    for statement in statements(path):
        words = statement.words
        # Library sections of an included file are only read when called.
        if statement.directive == ".lib" and len(words) == 2:
            skipping = True
        elif statement.directive == ".endl":
            skipping = False
        elif not skipping:
            body.append(statement)
    return expand(body, path, trail + ((str(path), None),))


def expand(body: list[Statement], path: Path, trail: tuple) -> list[Statement]:
    if len(trail) > 20:
        raise HandError(f"includes nest deeper than 20 at {path}")
    result = []
    for statement in body:
        words = statement.words
        if statement.directive in (".include", ".inc"):
            if len(words) != 2:
                raise HandError(f"{statement.where}: cannot read {statement.text!r}")
            result += included(path.parent / unquoted(words[1]), trail)
        elif statement.directive == ".lib":
            if len(words) != 3:
                raise HandError(f"{statement.where}: cannot read {statement.text!r}")
            called = (str(Path(os.path.normpath(path.parent / unquoted(words[1])))),
                      words[2].lower())
            if called in trail:
                raise HandError(f"{statement.where}: section {words[2]} calls itself")
            result += section(path.parent / unquoted(words[1]), words[2], trail)
        else:
            result.append(statement)
    return result


# ---- parameters ------------------------------------------------------------

ASSIGNMENT = re.compile(r"[{}()]|(?<![\w.])([a-z_][\w.]*)\s*=(?!=)", re.I)


def assignments(text: str, where: str) -> dict[str, tuple[str, str]]:
    """name = value pairs at the outer level of a line, values as written."""
    depth, marks = 0, []
    for match in ASSIGNMENT.finditer(text):
        token = match.group(0)
        if token in "{(":
            depth += 1
        elif token in "})":
            depth -= 1
        elif depth == 0:
            marks.append(match)
    if depth != 0:
        raise HandError(f"{where}: unbalanced braces in {text[:60]!r}")
    result = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end():following.start() if following else len(text)].strip()
        if not value:
            raise HandError(f"{where}: {mark.group(1)} has no value")
        result[mark.group(1).lower()] = (value, where)
    return result


class Scope:
    """Parameter values, looked up here first and then in the enclosing scope."""

    def __init__(self, definitions: dict[str, tuple[str, str]], parent: Scope | None = None,
                 given: dict[str, float] | None = None):
        self.definitions, self.parent = definitions, parent
        self.values = dict(given or {})
        self.pending: set[str] = set()

    def __call__(self, name: str) -> float:
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            if self.parent is None:
                raise HandError(f"parameter {name} is not defined")
            return self.parent(name)
        if name in self.pending:
            raise HandError(f"parameter {name} depends on itself")
        text, where = self.definitions[name]
        self.pending.add(name)
        try:
            value = Expression(text, f"{where}: {name}").value(self)
        finally:
            self.pending.discard(name)
        self.values[name] = value
        return value


# ---- model library ---------------------------------------------------------

@dataclass(frozen=True)
class Card:
    name: str
    kind: str
    parameters: dict[str, tuple[str, str]]
    where: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    defaults: dict[str, tuple[str, str]]
    devices: tuple[Statement, ...]
    cards: tuple[Card, ...]
    where: str


@dataclass(frozen=True)
class Library:
    parameters: dict[str, tuple[str, str]]
    subcircuits: dict[str, list[Subcircuit]]
    cards: tuple[Card, ...]
    scale: float
    where: str


def card(statement: Statement) -> Card:
    words = statement.words
    if len(words) < 3:
        raise HandError(f"{statement.where}: cannot read {statement.text[:60]!r}")
    rest = statement.text.split(None, 3)[3] if len(words) > 3 else ""
    rest = rest.strip()
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    return Card(words[1].lower(), words[2].lower(), assignments(rest, statement.where),
                statement.where)


def subcircuit(header: Statement, body: list[Statement]) -> Subcircuit:
    words = header.text.split()
    first = re.search(r"[^\s=]+\s*=", header.text)
    defaults = assignments(header.text[first.start():], header.where) if first else {}
    devices, cards = [], []
    for statement in body:
        if statement.directive == ".param":
            defaults.update(assignments(statement.text[len(".param"):], statement.where))
        elif statement.directive == ".model":
            cards.append(card(statement))
        elif not statement.directive.startswith("."):
            devices.append(statement)
    return Subcircuit(words[1].lower(), defaults, tuple(devices), tuple(cards),
                      header.where)


def scan(body: list[Statement], where: str) -> Library:
    shared: dict[str, tuple[str, str]] = {}
    subcircuits: dict[str, list[Subcircuit]] = {}
    cards, scale, opened = [], None, None
    for statement in body:
        directive = statement.directive
        if opened is not None:
            if directive == ".ends":
                found = subcircuit(*opened)
                subcircuits.setdefault(found.name, []).append(found)
                opened = None
            elif directive == ".subckt":
                raise HandError(f"{statement.where}: subcircuit inside {opened[0].words[1]}")
            else:
                opened[1].append(statement)
        elif directive == ".subckt":
            opened = (statement, [])
        elif directive == ".param":
            shared.update(assignments(statement.text[len(".param"):], statement.where))
        elif directive == ".model":
            cards.append(card(statement))
        elif directive in (".option", ".options") and "parser" not in statement.text.lower():
            given = assignments(statement.text.split(None, 1)[1], statement.where) \
                if len(statement.words) > 1 else {}
            if "scale" in given:
                scale = number(given["scale"][0], statement.where)
    if opened is not None:
        raise HandError(f"{opened[0].where}: subcircuit {opened[0].words[1]} is not closed")
    return Library(shared, subcircuits, tuple(cards), 1.0 if scale is None else scale, where)


@lru_cache(maxsize=4)
def cached(path: str, name: str, stamp: tuple) -> Library:
    return scan(section(Path(path), name), f"section {name} of {path}")


def library(path: Path, name: str) -> Library:
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise HandError(f"cannot read {path}: {error.strerror}") from None
    return cached(str(path.resolve()), name, (stat.st_mtime_ns, stat.st_size))


# ---- devices of the netlist ------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    given: dict[str, tuple[str, str]]
    where: str

    @property
    def terminals(self) -> dict[str, str]:
        if len(self.nodes) != 4:
            raise HandError(f"{self.where}: {self.name} is not a four-terminal device")
        return dict(zip(("drain", "gate", "source", "bulk"), self.nodes))

    def size(self, name: str) -> float:
        """w or l in the netlist's units, before the kit's scale."""
        for multiplier in ("m", "mult", "nf"):
            if multiplier in self.given and number(self.given[multiplier][0], self.where) != 1:
                raise HandError(f"{self.where}: {self.name} has {multiplier} other than 1")
        if name not in self.given:
            raise HandError(f"{self.where}: {self.name} has no {name}")
        return number(self.given[name][0], self.where)


@dataclass(frozen=True)
class Wire:
    name: str
    other: str
    farads: float
    where: str


def cell_body(path: Path, cell: str) -> tuple[list[str], list[Statement]]:
    try:
        ports, body = ngspice.subcircuit(Path(path).read_text(errors="replace"), cell)
    except OSError as error:
        raise HandError(f"cannot read {path}: {error.strerror}") from None
    except SpiceError as error:
        raise HandError(f"{path}: {error}") from None
    return ports, [Statement(line, f"{Path(path).name}, subcircuit {cell}") for line in body]


def split(statement: Statement) -> tuple[list[str], dict[str, tuple[str, str]]]:
    """Words of an element line before its first assignment, and the assignments."""
    first = re.search(r"[^\s=]+\s*=", statement.text)
    if first is None:
        return statement.words, {}
    return (statement.text[:first.start()].split(),
            assignments(statement.text[first.start():], statement.where))


def netlist(path: Path, cell: str) -> tuple[list[str], list[Device], list[Statement]]:
    """Ports, subcircuit devices and other elements of one cell of a flat netlist."""
    ports, body = cell_body(path, cell)
    devices, others = [], []
    for statement in body:
        if statement.directive.startswith("."):
            raise HandError(f"{statement.where}: {statement.directive} inside {cell} "
                            f"is not handled")
        if statement.directive[0] != "x":
            others.append(statement)
            continue
        plain, given = split(statement)
        if len(plain) < 3:
            raise HandError(f"{statement.where}: cannot read {statement.text!r}")
        devices.append(Device(plain[0], tuple(plain[1:-1]), plain[-1].lower(), given,
                              statement.where))
    return ports, devices, others


def wires(others: list[Statement], pin: str) -> list[Wire]:
    found = []
    for statement in others:
        words = statement.words
        if pin not in words[1:3]:
            continue
        if statement.directive[0] != "c":
            raise HandError(f"{statement.where}: {words[0]} on {pin} is not handled; only "
                            f"capacitors and gates may load the pin")
        if len(words) != 4:
            raise HandError(f"{statement.where}: cannot read capacitor {statement.text!r}")
        a, b = words[1:3]
        if a == b:
            continue
        found.append(Wire(words[0], b if a == pin else a, number(words[3], statement.where),
                          statement.where))
    return found


# ---- model lookup ----------------------------------------------------------

@dataclass(frozen=True)
class Model:
    subcircuit: str
    card: str
    level: float
    epsrox: float
    toxe: float              # m
    cgso: float              # F/m
    cgdo: float              # F/m
    cf: float                # F/m


def inside(value: float, low: float, high: float) -> bool:
    """The kit's binning rule, low <= value < high, with rounding room."""
    room = 1e-9 * abs(value)
    return low - room <= value < high - room


def evaluated(definitions: dict[str, tuple[str, str]], name: str, scope: Scope) -> float:
    """A parameter of a card or element line, in the scope of its subcircuit."""
    text, where = definitions[name]
    return Expression(text, f"{where}: {name}").value(scope)


def model(models: Library, device: Device, w: float, l: float) -> Model:
    found = models.subcircuits.get(device.model, [])
    if not found:
        raise HandError(f"no model {device.model} in {models.where}")
    if len(found) > 1:
        raise HandError(f"{device.model} is defined {len(found)} times in {models.where}, "
                        f"at {found[0].where} and {found[1].where}")
    circuit = found[0]
    transistors = [d for d in circuit.devices if d.directive[0] == "m"]
    if len(transistors) != 1:
        raise HandError(f"{circuit.where}: {device.model} holds {len(transistors)} "
                        f"transistors, not one")
    line = transistors[0]
    plain, passed = split(line)
    if len(plain) != 6:
        raise HandError(f"{line.where}: cannot read the transistor of {device.model}")
    base = plain[5].lower()
    scope = Scope(circuit.defaults, Scope(models.parameters), {"w": w, "l": l})

    # The transistor must take the instance's size unchanged, because the
    # hand terms use the drawn width and length.
    width, length, fingers = (evaluated(passed, n, scope) if n in passed else default
                              for n, default in (("w", w), ("l", l), ("nf", 1.0)))
    if (width, length, fingers) != (w, l, 1.0):
        raise HandError(f"{line.where}: {device.model} passes w={width:g} l={length:g} "
                        f"nf={fingers:g} for w={w:g} l={l:g}; only a plain pass is handled")

    cards = [c for c in circuit.cards + models.cards
             if c.name == base or c.name.startswith(base + ".")]
    if not cards:
        raise HandError(f"{line.where}: no model card {base} for {device.model}")
    scaled_w, scaled_l = w * models.scale, l * models.scale
    chosen = []
    for candidate in cards:
        limits = candidate.parameters
        bounds = [evaluated(limits, k, scope) if k in limits else default
                  for k, default in (("lmin", 0.0), ("lmax", math.inf), ("wmin", 0.0),
                                     ("wmax", math.inf))]
        if inside(scaled_l, *bounds[:2]) and inside(scaled_w, *bounds[2:]):
            chosen.append(candidate)
    if not chosen:
        raise HandError(f"no bin of {base} for {device.model} holds w={scaled_w:.4g} m "
                        f"l={scaled_l:.4g} m ({device.name})")
    if len(chosen) > 1:
        raise HandError(f"bins {chosen[0].name} and {chosen[1].name} both hold {device.name}")
    picked = chosen[0]

    if picked.kind not in ("nmos", "pmos"):
        raise HandError(f"{picked.where}: {picked.name} is a {picked.kind}, not a transistor")
    for name in ("level",) + PARAMETERS:
        if name not in picked.parameters:
            raise HandError(f"{picked.where}: {picked.name} has no {name}")
    result = Model(device.model, picked.name,
                   *(evaluated(picked.parameters, n, scope) for n in ("level",) + PARAMETERS))
    if result.level not in (14, 54):
        raise HandError(f"{picked.where}: {picked.name} is level {result.level:g}, not BSIM4")
    if result.toxe <= 0 or result.epsrox <= 0:
        raise HandError(f"{picked.where}: {picked.name} has toxe {result.toxe:g} and "
                        f"epsrox {result.epsrox:g}")
    return result


# ---- hand calculation ------------------------------------------------------

@dataclass(frozen=True)
class Share:
    device: str
    model: Model
    w: float                 # um
    l: float                 # um
    source: str
    drain: str
    source_factor: int       # 2 where the net swings against the pin
    drain_factor: int

    @property
    def cox(self) -> float:
        """Oxide capacitance in fF/um2"""
        return self.model.epsrox * EPSILON_0 / self.model.toxe * 1e3

    @property
    def channel(self) -> float:
        return self.w * self.l * self.cox

    @property
    def overlap(self) -> float:
        return self.w * (self.source_factor * self.model.cgso
                         + self.drain_factor * self.model.cgdo) * 1e9

    @property
    def fringe(self) -> float:
        return self.w * (self.source_factor + self.drain_factor) * self.model.cf * 1e9

    @property
    def total(self) -> float:
        return self.channel + self.overlap + self.fringe


@dataclass(frozen=True)
class Coupling:
    wire: Wire
    factor: int

    @property
    def total(self) -> float:
        return self.wire.farads * 1e15 * self.factor


@dataclass(frozen=True)
class PinCapacitance:
    cell: str
    pin: str
    corner: str
    shares: tuple[Share, ...]
    couplings: tuple[Coupling, ...]

    @property
    def channel(self) -> float:
        return sum(s.channel for s in self.shares)

    @property
    def overlap(self) -> float:
        return sum(s.overlap for s in self.shares)

    @property
    def fringe(self) -> float:
        return sum(s.fringe for s in self.shares)

    @property
    def wiring(self) -> float:
        """Plain sum of the wiring capacitors on the pin's net"""
        return sum(c.wire.farads * 1e15 for c in self.couplings)

    @property
    def wiring_miller(self) -> float:
        return sum(c.total for c in self.couplings) - self.wiring

    @property
    def total(self) -> float:
        return self.channel + self.overlap + self.fringe + self.wiring + self.wiring_miller

    def table(self) -> str:
        lines = [f"pin {self.pin} of {self.cell} at {self.corner}, switching-input view (fF)",
                 f"{'device':8s} {'model card':22s} {'W um':>6s} {'L um':>6s} {'Cox':>6s} "
                 f"{'CGSO':>6s} {'CGDO':>6s} {'CF':>6s} {'S/D':>4s} {'channel':>8s} "
                 f"{'overlap':>8s} {'fringe':>7s} {'total':>7s}"]
        for s in self.shares:
            model = s.model
            lines.append(f"{s.device:8s} {model.card:22s} {s.w:6.3f} {s.l:6.3f} {s.cox:6.3f} "
                         f"{model.cgso * 1e9:6.4f} {model.cgdo * 1e9:6.4f} {model.cf * 1e9:6.4f} "
                         f"{s.source_factor:>2d}{s.drain_factor:>2d} {s.channel:8.3f} "
                         f"{s.overlap:8.3f} {s.fringe:7.3f} {s.total:7.3f}")
        for c in self.couplings:
            lines.append(f"{c.wire.name:8s} to {c.wire.other:19s} {c.wire.farads * 1e15:6.3f} "
                         f"fF, counted {c.factor}x {c.total:34.3f}")
        lines += [f"{'channel':16s} {self.channel:8.3f}", f"{'overlap':16s} {self.overlap:8.3f}",
                  f"{'fringe':16s} {self.fringe:8.3f}", f"{'wiring':16s} {self.wiring:8.3f}",
                  f"{'wiring Miller':16s} {self.wiring_miller:8.3f}",
                  f"{'total':16s} {self.total:8.3f}"]
        return "\n".join(lines)


def corner_of(name: str) -> Corner:
    try:
        known = corners()
    except CornerError as error:
        raise HandError(str(error)) from None
    if name not in known:
        raise HandError(f"no corner {name}; the limits name {', '.join(sorted(known))}")
    return known[name]


def factor(net: str) -> int:
    return 1 if net in SUPPLIES else 2


def pin_capacitance(netlist_path: str | Path, cell: str, pin: str, corner: str,
                    models: str | Path = MODELS) -> PinCapacitance:
    """Input capacitance of a pin while it switches, by hand.

    C = sum over gates on the pin of W*L*Cox + W*(kS*(CGSO+CF) + kD*(CGDO+CF))
        + sum over wiring capacitors on the pin's net of k*Cw,
    with Cox = EPSROX*eps0/TOXE and k = 1 for a capacitor to a supply, 2 for
    one to any other net, which is taken to swing fully against the pin.

    Approximations: the channel term is the whole oxide capacitance of the
    drawn gate, although the gate charge of a device turning on is smaller by
    the threshold and the inversion layer's depth, and the DLC and DWC offsets
    move the area;
    every non-supply net swings the full rail against the pin (Miller), which
    overstates nodes inside a stack; the bias-dependent overlaps CGSL and CGDL,
    the gate-bulk overlap CGBO and the junctions are left out.
    """
    netlist_path = Path(netlist_path)
    ports, devices, others = netlist(netlist_path, cell)
    if pin not in ports:
        raise HandError(f"{cell} in {netlist_path} has no port {pin}")
    if pin in SUPPLIES:
        raise HandError(f"{pin} is a supply, not an input")
    gated = []
    for device in devices:
        if pin not in device.nodes:
            continue
        terminals = device.terminals
        if pin in (terminals["drain"], terminals["source"], terminals["bulk"]):
            raise HandError(f"{device.where}: {pin} of {cell} reaches a diffusion or body of "
                            f"{device.name}; the gate view does not hold")
        gated.append(device)
    if not gated:
        raise HandError(f"no device of {cell} has its gate on {pin}")
    models_library = library(Path(models), corner_of(corner).process)

    shares = []
    for device in gated:
        w, l = device.size("w"), device.size("l")
        terminals = device.terminals
        shares.append(Share(device.name, model(models_library, device, w, l), w, l,
                            terminals["source"], terminals["drain"],
                            factor(terminals["source"]), factor(terminals["drain"])))
    couplings = tuple(Coupling(wire, factor(wire.other)) for wire in wires(others, pin))
    return PinCapacitance(cell, pin, corner, tuple(shares), couplings)


# ---- command ---------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m mabrik.studies.handcalc NETLIST CELL PIN CORNER", file=sys.stderr)
        return 2
    try:
        print(pin_capacitance(*argv).table())
    except HandError as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
