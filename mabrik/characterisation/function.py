# ----------------------------------------------------------------------------
# function.py   hand-written function sources of the cells
# ----------------------------------------------------------------------------

from __future__ import annotations

import itertools
import re
import tomllib
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
DIRECTIONS = ("input", "output")


class FunctionError(Exception):
    pass


# ---- expressions -----------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|^()']))")


class Expression:
    """A Liberty Boolean function: ! & | ^, parentheses, 0 and 1; a space
    or nothing between two operands is an AND, as in Liberty."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = self.scan(text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise FunctionError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")

    @staticmethod
    def scan(text: str) -> list[tuple[str, str]]:
        tokens, index = [], 0
        while index < len(text):
            if text[index:].strip() == "":
                break
            match = TOKEN.match(text, index)
            if not match:
                raise FunctionError(f"function {text!r}: cannot read {text[index:].strip()!r}")
            name, constant, operator = match.groups()
            tokens.append(("name", name) if name else ("const", constant) if constant
                          else ("op", operator))
            index = match.end()
        if not tokens:
            raise FunctionError("empty function")
        return tokens

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def either(self):
        node = self.exclusive()
        while self.peek() == ("op", "|"):
            self.take()
            node = ("|", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("^", node, self.both())
        return node

    def both(self):
        node = self.negated()
        while True:
            token = self.peek()
            if token == ("op", "&"):
                self.take()
            elif token is None or token[0] == "op" and token[1] not in "!(":
                return node
            node = ("&", node, self.negated())

    def negated(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("!", self.negated())
        node = self.atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("!", node)
        return node

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", int(value))
        if value == "(":
            node = self.either()
            if self.take() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: unbalanced parentheses")
            return node
        raise FunctionError(f"function {self.text!r}: unexpected {value!r}")

    def names(self) -> set[str]:
        found, stack = set(), [self.tree]
        while stack:
            node = stack.pop()
            if node[0] == "name":
                found.add(node[1])
            elif node[0] != "const":
                stack.extend(node[1:])
        return found

    def value(self, levels: dict[str, int]) -> int:
        def walk(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in levels:
                    raise FunctionError(f"function {self.text!r}: no level for {node[1]}")
                return levels[node[1]]
            if kind == "const":
                return node[1]
            if kind == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[kind]
        return walk(self.tree)


def same_function(first: str, second: str) -> bool:
    """True where two functions agree on every assignment of their names."""
    a, b = Expression(first), Expression(second)
    names = sorted(a.names() | b.names())
    for values in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, values))
        if a.value(levels) != b.value(levels):
            return False
    return True


# ---- statetables -----------------------------------------------------------

@dataclass(frozen=True)
class Statetable:
    inputs: tuple[str, ...]
    internal: str
    rows: tuple[str, ...]

    def parsed(self) -> list[tuple[list[str], str, str]]:
        result = []
        for row in self.rows:
            parts = [p.split() for p in row.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != 1 \
                    or len(parts[2]) != 1:
                raise FunctionError(f"statetable row {row!r} does not fit inputs "
                                    f"{' '.join(self.inputs)} and one internal node")
            given, now, after = parts[0], parts[1][0], parts[2][0]
            if any(s not in ("L", "H", "-") for s in given) or now not in ("L", "H", "-") \
                    or after not in ("L", "H", "N"):
                raise FunctionError(f"statetable row {row!r} has a symbol other than L H - N")
            result.append((given, now, after))
        return result

    def next(self, levels: dict[str, int], state: int | None) -> int | None:
        """The next state, or None where it holds an unknown state."""
        matches = []
        for given, now, after in self.parsed():
            if any(s != "-" and (s == "H") != bool(levels[n]) for s, n in zip(given, self.inputs)):
                continue
            if now != "-" and (state is None or (now == "H") != bool(state)):
                continue
            matches.append(state if after == "N" else int(after == "H"))
        if not matches:
            raise FunctionError(f"statetable has no row for {levels} in state {state}")
        if len(set(matches)) > 1:
            raise FunctionError(f"statetable rows disagree for {levels} in state {state}")
        return matches[0]

    def normal_rows(self) -> tuple[str, ...]:
        """Rows with single spaces around every symbol, for comparing tables."""
        return tuple(" ".join(row.replace("\\", " ").replace(":", " : ").split())
                     for row in self.rows)

    def liberty(self) -> str:
        return " ,\\\n".join(self.rows)


# ---- cells -----------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str                      # positive_unate or negative_unate
    when: str | None
    sides: tuple[tuple[tuple[str, int], ...], ...]   # levels of the other inputs
    edge: str | None = None         # output edge of a statetable arc, rise or fall
    states: tuple[int, ...] = ()    # state held before the edge, one for each side

    @property
    def start(self) -> int:
        """Level of the pin before the arc's first edge."""
        if self.edge is None:
            return 0
        return int((self.edge == "rise") != (self.sense == "positive_unate"))


@dataclass(frozen=True)
class Function:
    cell: str
    pins: dict[str, str]
    functions: dict[str, str]
    statetable: Statetable | None = None
    max_capacitance: dict[str, float] = field(default_factory=dict)

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]

    @property
    def sequential(self) -> bool:
        return self.statetable is not None

    def vectors(self) -> list[dict[str, int]]:
        return [dict(zip(self.inputs, v))
                for v in itertools.product((0, 1), repeat=len(self.inputs))]

    def next(self, levels: dict[str, int], state: int | None) -> int | None:
        if self.statetable is None:
            return None
        return self.statetable.next(levels, state)

    def output(self, pin: str, levels: dict[str, int], state: int | None = None) -> int | None:
        names = dict(levels)
        if self.statetable is not None:
            if state is None:
                return None
            names[self.statetable.internal] = state
        return Expression(self.functions[pin]).value(names)

    def states(self) -> list[tuple[dict[str, int], int | None]]:
        """Every still input vector with each state it can hold."""
        result = []
        for levels in self.vectors():
            if self.statetable is None:
                result.append((levels, None))
                continue
            for state in (0, 1):
                if self.next(levels, state) == state:
                    result.append((levels, state))
        return result

    def resets(self) -> dict[str, int]:
        """Inputs of a statetable that set the state alone, whatever the others
        do, with the level that asserts each."""
        found = {}
        if self.statetable is None:
            return found
        for given, now, after in self.statetable.parsed():
            fixed = [(n, s) for s, n in zip(given, self.statetable.inputs) if s != "-"]
            if len(fixed) == 1 and now == "-" and after != "N" and fixed[0][0] not in found:
                found[fixed[0][0]] = int(fixed[0][1] == "H")
        return found

    def when(self, levels: dict[str, int], state: int | None = None) -> str:
        terms = [n if levels[n] else f"!{n}" for n in self.inputs if n in levels]
        if state is not None:
            output = self.outputs[0]
            terms.append(output if state else f"!{output}")
        return "&".join(terms)

    def arcs(self) -> list[Arc]:
        """Combinational arcs: for each pin and output, one arc a sense.
        Statetable arcs: one arc for each sense and output edge."""
        if self.sequential:
            return self.state_arcs()
        result = []
        for output in self.outputs:
            expression = Expression(self.functions[output])
            for pin in self.inputs:
                if pin not in expression.names():
                    continue
                others = [n for n in self.inputs if n != pin]
                senses: dict[str, list[dict[str, int]]] = {}
                for values in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, values))
                    low = expression.value({**side, pin: 0})
                    high = expression.value({**side, pin: 1})
                    if low != high:
                        sense = "positive_unate" if high else "negative_unate"
                        senses.setdefault(sense, []).append(side)
                for sense, sides in senses.items():
                    when = None
                    if len(senses) > 1:
                        when = " | ".join(self.when(s) for s in sides) if len(sides) > 1 \
                            else self.when(sides[0])
                    result.append(Arc(pin, output, sense, when,
                                      tuple(tuple(sorted(s.items())) for s in sides)))
        return result

    def state_arcs(self) -> list[Arc]:
        """Every single-pin edge from a still state that moves an output, grouped
        by sense and output edge, with the side levels that switch in its when.

        The when stays even where the arc switches from every side state that
        can hold the output at its starting level, because OpenSTA drops an arc
        without a when wherever a conditional arc between the same pins is
        enabled (R to Q fall of mab_c2r_2 beside its rise when A&B)."""
        result = []
        held = self.states()
        for output in self.outputs:
            for pin in self.inputs:
                others = [n for n in self.inputs if n != pin]
                found: dict[tuple[str, str], list[tuple[dict[str, int], int]]] = {}
                for levels, state in held:
                    moved = {**levels, pin: 1 - levels[pin]}
                    before = self.output(output, levels, state)
                    after = self.output(output, moved, self.next(moved, state))
                    if before == after:
                        continue
                    sense = "positive_unate" if moved[pin] == after else "negative_unate"
                    side = {n: levels[n] for n in others}
                    found.setdefault((sense, "rise" if after else "fall"), []).append((side, state))
                for (sense, edge), switching in sorted(found.items(),
                                                       key=lambda k: (k[0][0], k[0][1] != "rise")):
                    when = " | ".join(self.when(side) for side, _ in switching)
                    result.append(Arc(pin, output, sense, when,
                                      tuple(tuple(sorted(s.items())) for s, _ in switching),
                                      edge, tuple(state for _, state in switching)))
        return result

    def disagreement(self, pins: dict[str, str], functions: dict[str, str | None],
                     statetable: Statetable | None, where: str) -> str | None:
        """How the pins, output functions and statetable of a view (named by
        where) differ from this source, or None where they agree."""
        def listed(found):
            return ", ".join(f"{p} {d}" for p, d in sorted(found.items())) or "none"

        if pins != self.pins:
            return (f"pins in {where} are {listed(pins)}, and in the function source "
                    f"{listed(self.pins)}")
        for output, text in self.functions.items():
            given = functions.get(output)
            if given is None:
                return (f"output {output} has no function in {where}, and {text!r} in its "
                        f"function source")
            try:
                same = same_function(given, text)
            except FunctionError as error:
                return f"{output} has function {given!r} in {where}: {error}"
            if not same:
                return (f"{output} has function {given!r} in {where}, and {text!r} in its "
                        f"function source")
        ours = self.statetable
        if (statetable is None) != (ours is None):
            return (f"statetable in {where} {'missing' if statetable is None else 'given'}, and "
                    f"in the function source {'given' if statetable is None else 'missing'}")
        if ours is not None:
            for what, given, expected in (
                    ("inputs", statetable.inputs, ours.inputs),
                    ("internal node", statetable.internal, ours.internal),
                    ("rows", statetable.normal_rows(), ours.normal_rows())):
                if given != expected:
                    return (f"statetable {what} in {where} are {given}, and in the function "
                            f"source {expected}")
        return None

    def path(self, levels: dict[str, int], state: int | None) -> list[dict[str, int]]:
        """Input vectors, one pin changing at a time, that end at levels holding
        state from any start; the first vector sets the state alone."""
        if self.statetable is None:
            return [dict(levels)]
        target = (tuple(levels[n] for n in self.inputs), state)
        starts = []
        for vector in self.vectors():
            low, high = self.next(vector, 0), self.next(vector, 1)
            if low == high:
                starts.append((tuple(vector[n] for n in self.inputs), low))
        queue = deque((s, [s[0]]) for s in starts)
        seen = set(starts)
        while queue:
            (vector, held), route = queue.popleft()
            if (vector, held) == target:
                return [dict(zip(self.inputs, v)) for v in route]
            for index in range(len(vector)):
                moved = list(vector)
                moved[index] = 1 - moved[index]
                moved = tuple(moved)
                after = self.next(dict(zip(self.inputs, moved)), held)
                if (moved, after) not in seen:
                    seen.add((moved, after))
                    queue.append(((moved, after), route + [moved]))
        raise FunctionError(f"{self.cell}: no input sequence reaches {levels} holding {state}")


def load(cell: str, folder: Path = CELLS) -> Function:
    path = folder / cell / "cell.toml"
    if not path.exists():
        raise FunctionError(f"{cell} has no function source {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FunctionError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"pins", "function", "statetable", "max_capacitance"})
    if unknown or "pins" not in data:
        raise FunctionError(f"{path}: needs [pins]; unknown tables {', '.join(unknown) or 'none'}")
    pins = data["pins"]
    for pin, direction in pins.items():
        if direction not in DIRECTIONS:
            raise FunctionError(f"{path}: pin {pin} has direction {direction!r}")
    functions = data.get("function", {})
    outputs = [p for p, d in pins.items() if d == "output"]
    if sorted(functions) != sorted(outputs):
        raise FunctionError(f"{path}: functions of {sorted(functions)} but outputs {outputs}")
    table = None
    if "statetable" in data:
        entry = data["statetable"]
        table = Statetable(tuple(entry["inputs"]), entry["internal"], tuple(entry["rows"]))
        if sorted(table.inputs) != sorted(p for p, d in pins.items() if d == "input"):
            raise FunctionError(f"{path}: statetable inputs {table.inputs} are not the inputs")
        table.parsed()
    known = set(pins) | ({table.internal} if table else set())
    for pin, text in functions.items():
        missing = Expression(text).names() - known
        if missing:
            raise FunctionError(f"{path}: function of {pin} names {', '.join(sorted(missing))}")
    loads = data.get("max_capacitance", {})
    if sorted(loads) != sorted(p for p in outputs if functions[p] not in ("0", "1")):
        raise FunctionError(f"{path}: max_capacitance must name each switching output")
    result = Function(cell, dict(pins), dict(functions), table, dict(loads))
    if table is not None:
        for levels in result.vectors():
            for state in (0, 1):
                result.next(levels, state)
    return result
