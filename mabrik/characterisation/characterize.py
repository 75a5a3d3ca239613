# ----------------------------------------------------------------------------
# characterize.py   ngspice characterisation of the library
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import itertools
import shutil
import sys
import time
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from mabrik.base import ngspice
from mabrik.base.ngspice import MODELS, SpiceError
from mabrik.characterisation import function as functions
from mabrik.characterisation import liberty
from mabrik.characterisation.function import Function
from mabrik.characterisation.method import (DELAY_PCT, GRID, SLEW_DERATE, SLEW_HIGH_PCT,
                                            SLEW_LOW_PCT, Arcs, CharacterizeError, Corner, Figures,
                                            checked_load, corners, library_cells, loads, slews)

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"

# ---- decks -----------------------------------------------------------------

PIN_SLEW_NS = 0.1             # input edge of the pin capacitance decks
PIN_LOAD_PF = 0.01
START_NS = 1.0
WINDOW_NS = 12.0              # one input edge and the output's settling
PRESET_NS = 3.0               # each vector that sets a state before the measured edges
SETTLED = 0.02                # share of the swing left at the end of a window
STEP_PS = 2
MAX_STEP_PS = 5
DECK_LIMIT = 49
STILL_NS = 1000               # transient of the leakage cross-check
SECONDS = "_seconds"          # run time of a deck, beside its measures
SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}


# ---- netlists --------------------------------------------------------------

def ports(netlist: Path, cell: str) -> list[str]:
    try:
        return ngspice.ports(netlist, cell)
    except SpiceError as error:
        raise CharacterizeError(f"{error}; run signoff extract first") from None


# ---- instances -------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """One instance: a state reached through presets, then one pin rising
    and falling, with a load on every output. A statetable arc moves its
    pin once, from the level in the base vector."""
    cell: str
    pin: str | None
    vectors: tuple[tuple[tuple[str, int], ...], ...]   # presets, the last is the base
    slew: float                                         # ns, 20 to 80 percent
    load: float                                         # pF
    output: str | None = None
    sense: str | None = None
    key: tuple = ()
    edge: str | None = None                             # output edge of a statetable arc
    levels: tuple[tuple[str, tuple[int, ...]], ...] = ()   # outputs before and after each edge

    @property
    def moves(self) -> int:
        return 1 if self.edge else 2


def expected_levels(fn: Function, vectors, pin: str, moves: int
                    ) -> tuple[tuple[str, tuple[int, ...]], ...]:
    """Each output of the function source after the presets and after each
    move of the pin."""
    steps = [dict(v) for v in vectors]
    state = None
    for vector in steps:
        state = fn.next(vector, state)
    if fn.sequential and state is None:
        raise CharacterizeError(f"{fn.cell}: the presets {steps} leave the state unknown")
    base = steps[-1]
    flipped = {**base, pin: 1 - base[pin]}
    seen = [(base, state)]
    for levels in (flipped, base)[:moves]:
        state = fn.next(levels, state)
        seen.append((levels, state))
    return tuple((o, tuple(fn.output(o, levels, held) for levels, held in seen))
                 for o in fn.outputs if fn.functions[o] not in ("0", "1"))


@dataclass(frozen=True)
class Deck:
    name: str
    corner: Corner
    kind: str                                 # table, pins, leakage or still
    probes: tuple[Probe, ...]
    netlists: tuple[tuple[str, str], ...]     # cell, path
    states: tuple = ()                        # leakage: (cell, levels, state, outputs)
    devices: int = 1                          # devices of each instance

    @property
    def cost(self) -> float:
        """Rough run time, for packing the longest decks first."""
        return max(len(self.probes), len(self.states)) * self.devices * \
            (self.stop_ns if self.probes else 1)

    @property
    def presets(self) -> int:
        return max((len(p.vectors) - 1 for p in self.probes), default=0)

    @property
    def edge_ns(self) -> float:
        return START_NS + self.presets * PRESET_NS

    @property
    def stop_ns(self) -> float:
        return self.edge_ns + max((p.moves for p in self.probes), default=2) * WINDOW_NS


def ramp(slew: float) -> float:
    """Full swing of a straight ramp whose 20 to 80 percent time is slew."""
    return slew * SLEW_DERATE / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)


def waveform(steps: list[tuple[float, int]], vdd: float, full: float) -> str:
    points = [f"0 {steps[0][1] * vdd:g}"]
    level = steps[0][1]
    for at, new in steps[1:]:
        if new == level:
            continue
        points.append(f"{at:.6g}n {level * vdd:g}")
        points.append(f"{at + full:.6g}n {new * vdd:g}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def pin_steps(deck: Deck, probe: Probe, pin: str) -> list[tuple[float, int]]:
    vectors = [dict(v) for v in probe.vectors]
    lead = deck.presets - (len(vectors) - 1)
    steps = [(0.0, vectors[0][pin])]
    for index, vector in enumerate(vectors[1:], start=1):
        steps.append((START_NS + (lead + index - 1) * PRESET_NS, vector[pin]))
    if pin == probe.pin:
        base = vectors[-1][pin]
        if deck.kind == "table" and not probe.edge and base != 0:
            raise CharacterizeError(f"{probe.cell}: pin {pin} must start low in its base vector")
        steps.append((deck.edge_ns, 1 - base))
        if probe.moves == 2:
            steps.append((deck.edge_ns + WINDOW_NS, base))
    return steps


def instance(deck: Deck, index: int, probe: Probe, cell_ports: list[str], outputs: list[str]) -> list[str]:
    vdd = deck.corner.vdd
    nets, lines = [], [f"* {probe.cell} {probe.pin or ''} {dict(probe.vectors[-1])} "
                        f"{probe.slew:g} ns {probe.load:g} pF"]
    inputs = list(dict(probe.vectors[0]))
    for port in cell_ports:
        if port in SUPPLY_PINS:
            nets.append(f"vp{index}" if SUPPLY_PINS[port] == "supply" else "0")
        elif port in inputs:
            nets.append(f"i{index}_{port}")
        elif port in outputs:
            nets.append(f"o{index}_{port}")
        else:
            raise CharacterizeError(f"{probe.cell}: port {port} is neither a supply nor a pin "
                                    f"of its function source")
    lines.append(f"Vp{index} vp{index} 0 {vdd:g}")
    full = ramp(probe.slew)
    for pin in inputs:
        lines.append(f"Vi{index}_{pin} i{index}_{pin} 0 {waveform(pin_steps(deck, probe, pin), vdd, full)}")
    lines.append(f"X{index} {' '.join(nets)} {probe.cell}")
    for output in outputs:
        lines.append(f"C{index}_{output} o{index}_{output} 0 {probe.load:g}p")
    return lines


def edges(deck: Deck, probe: Probe) -> list[tuple[str, float, str]]:
    """Tag (the pin's edge), start and output edge of each measured edge."""
    start = dict(probe.vectors[-1])[probe.pin]
    moves = ("rise", "fall") if start == 0 else ("fall", "rise")
    if probe.edge:
        return [(moves[0][0], deck.edge_ns, probe.edge)]
    outputs = ("rise", "fall") if probe.sense == "positive_unate" else ("fall", "rise")
    return [(move[0], deck.edge_ns + k * WINDOW_NS, output)
            for k, (move, output) in enumerate(zip(moves, outputs))]


def measures(deck: Deck, index: int, probe: Probe) -> dict[str, str]:
    vdd, edge, window = deck.corner.vdd, deck.edge_ns, WINDOW_NS
    middle, low, high = vdd * DELAY_PCT / 100, vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    pin = f"v(i{index}_{probe.pin})"
    result = {}

    # outputs held before the edge and settled after each
    for output, _ in probe.levels:
        for k in range(probe.moves + 1):
            result[f"y{k}_{output.lower()}{index}"] = \
                f"find v(o{index}_{output}) at={edge + k * window - 0.05:.6g}n"

    if deck.kind != "table":
        rising, falling = edge, edge + window
        if dict(probe.vectors[-1])[probe.pin]:
            rising, falling = falling, rising
        result[f"qi_r{index}"] = f"integ i(vi{index}_{probe.pin}) from={rising}n to={rising + window}n"
        result[f"qi_f{index}"] = f"integ i(vi{index}_{probe.pin}) from={falling}n to={falling + window}n"
        return result
    out = f"v(o{index}_{probe.output})"
    for tag, start, target in edges(deck, probe):
        trigger = "rise" if tag == "r" else "fall"
        begin, end = (low, high) if target == "rise" else (high, low)
        result[f"d_{tag}{index}"] = (f"trig {pin} val={middle:g} {trigger}=1 td={start}n "
                                     f"targ {out} val={middle:g} {target}=1 td={start}n")
        result[f"s_{tag}{index}"] = (f"trig {out} val={begin:g} {target}=1 td={start}n "
                                     f"targ {out} val={end:g} {target}=1 td={start}n")
        result[f"q_{tag}{index}"] = f"integ i(vp{index}) from={start}n to={start + window}n"
    for k in range(probe.moves + 1):
        result[f"l_{k}{index}"] = f"find i(vp{index}) at={edge + k * window - 0.05:.6g}n"
    return result


def header(deck: Deck) -> list[str]:
    corner = deck.corner
    lines = [f"* characterisation deck {deck.name}", f".lib {MODELS} {corner.process}",
             f".temp {corner.temp:g}", ".option klu"]
    lines += [f".include {path}" for _, path in deck.netlists]
    return lines


def transient_deck(deck: Deck, outputs_of: dict[str, list[str]],
                   ports_of: dict[str, list[str]]) -> tuple[str, list[str]]:
    lines, names = header(deck), []
    for index, probe in enumerate(deck.probes):
        lines += instance(deck, index, probe, ports_of[probe.cell], outputs_of[probe.cell])
        for name, text in measures(deck, index, probe).items():
            lines.append(f".meas tran {name} {text}")
            names.append(name)
    lines += [f".tran {STEP_PS}p {deck.stop_ns:g}n 0 {MAX_STEP_PS}p", ".end", ""]
    return "\n".join(lines), names


def leakage_deck(deck: Deck, outputs_of: dict[str, list[str]],
                 ports_of: dict[str, list[str]], average_ns: float | None = None
                 ) -> tuple[str, list[str]]:
    """All still states of the deck's cells, solved in one operating point;
    a held state is steered by a nodeset on its output. With average_ns, a
    transient of that length instead, whose second half is averaged."""
    vdd = deck.corner.vdd
    lines, names, nodesets, printed = header(deck), [], [], []
    for index, (cell, levels, state, expected) in enumerate(deck.states):
        nets = []
        for port in ports_of[cell]:
            if port in SUPPLY_PINS:
                nets.append(f"vp{index}" if SUPPLY_PINS[port] == "supply" else "0")
            elif port in dict(levels):
                nets.append(f"i{index}_{port}")
            elif port in outputs_of[cell]:
                nets.append(f"o{index}_{port}")
            else:
                raise CharacterizeError(f"{cell}: port {port} is not in its function source")
        lines.append(f"Vp{index} vp{index} 0 {vdd:g}")
        for pin, level in levels:
            lines.append(f"Vi{index}_{pin} i{index}_{pin} 0 {level * vdd:g}")
        lines.append(f"X{index} {' '.join(nets)} {cell}")
        printed.append(f"i(vp{index})")
        names.append(f"i(vp{index})")
        # ngspice prints vectors in lower case
        for output, level in expected:
            printed.append(f"v(o{index}_{output})")
            names.append(f"v(o{index}_{output})".lower())
            if state is not None:
                nodesets.append(f"v(o{index}_{output})={level * vdd:g}")
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))
    if average_ns is not None:
        lines += [f".meas tran avg_{n.replace('(', '_').rstrip(')')} avg {n} "
                  f"from={average_ns / 2:g}n to={average_ns:g}n" for n in printed]
        lines += [f".tran {average_ns / 1000:g}n {average_ns:g}n", ".end", ""]
        return "\n".join(lines), [f"avg_{n.replace('(', '_').rstrip(')')}".lower()
                                  for n in printed]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print {name}" for name in printed]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# ---- runs ------------------------------------------------------------------

def parsed(output: str, names: list[str], where: str) -> dict[str, float]:
    try:
        return ngspice.measures(output, names)
    except SpiceError as error:
        raise CharacterizeError(f"{where}: {error}") from None


def run(deck: Deck, folder: str, outputs_of: dict[str, list[str]],
        ports_of: dict[str, list[str]]) -> dict[str, float]:
    path = Path(folder) / deck.corner.name / deck.name
    if deck.kind == "leakage":
        text, names = leakage_deck(deck, outputs_of, ports_of)
    elif deck.kind == "still":
        text, names = leakage_deck(deck, outputs_of, ports_of, STILL_NS)
    else:
        text, names = transient_deck(deck, outputs_of, ports_of)
    begun = time.monotonic()
    try:
        output = ngspice.run(path, "deck", text)
    except SpiceError as error:
        raise CharacterizeError(f"{path}: {error}") from None
    return parsed(output, names, str(path / "deck.log")) | {SECONDS: time.monotonic() - begun}


# ---- decks of a cell ---------------------------------------------------------

def side_vectors(fn: Function, pin: str, side: dict[str, int],
                 start: int = 0) -> list[tuple[tuple[tuple[str, int], ...], int | None]]:
    """Preset routes to the base vector (pin at start, side levels), one for
    each state that the base can hold."""
    base = {**side, pin: start}
    base = {n: base[n] for n in fn.inputs}
    if not fn.sequential:
        return [((tuple(base.items()),), None)]
    routes = []
    for state in (0, 1):
        if fn.next(base, state) == state:
            routes.append((tuple(tuple(v.items()) for v in fn.path(base, state)), state))
    return routes


def devices(netlist: str) -> int:
    try:
        return max(1, sum(1 for line in Path(netlist).read_text().splitlines()
                          if line[:1].upper() in ("X", "M")))
    except OSError:
        return 1


def arc_vectors(fn: Function, arc, number: int) -> tuple[tuple[tuple[str, int], ...], ...]:
    """Presets of one side of an arc; a statetable arc starts from its own state."""
    side = dict(arc.sides[number])
    if arc.edge is None:
        (vectors, _), = side_vectors(fn, arc.pin, side)
        return vectors
    base = {**side, arc.pin: arc.start}
    base = {n: base[n] for n in fn.inputs}
    state = arc.states[number]
    if fn.next(base, state) != state:
        raise CharacterizeError(f"{fn.cell}: {fn.when(base, state)} is no still state, so the "
                                f"{arc.edge} of {arc.output} from {arc.pin} cannot start there")
    try:
        return tuple(tuple(v.items()) for v in fn.path(base, state))
    except functions.FunctionError as error:
        raise CharacterizeError(str(error)) from None


def table_decks(fn: Function, corner: Corner, netlist: str) -> list[Deck]:
    decks = []
    for arc in fn.arcs():
        grid_loads = loads(fn.max_capacitance[arc.output])
        for number in range(len(arc.sides)):
            vectors = arc_vectors(fn, arc, number)
            levels = expected_levels(fn, vectors, arc.pin, 1 if arc.edge else 2)
            probes = tuple(Probe(fn.cell, arc.pin, vectors, s, checked_load(c, grid_loads[-1]),
                                 arc.output, arc.sense, (i, j), arc.edge, levels)
                           for i, s in enumerate(slews()) for j, c in enumerate(grid_loads))
            tag = arc.sense.split("_")[0] + (f".{arc.edge}" if arc.edge else "")
            decks.append(Deck(f"{fn.cell}.{arc.pin}.{arc.output}.{tag}.{number}", corner,
                              "table", probes, ((fn.cell, netlist),), (), devices(netlist)))
    return decks


def pin_decks(fns: list[Function], corner: Corner, netlists: dict[str, str]) -> list[Deck]:
    """Every input edge from every side state, all cells in shared decks."""
    probes = []
    for fn in fns:
        # A held state can be left by a falling pin that no rising edge of
        # the same pin leads to (B falling with A low and Q high), so the
        # pins of a sequential cell also start high. A combinational pin
        # falls back to the state it rose from, with the same charge.
        starts = (0, 1) if fn.sequential else (0,)
        for pin in fn.inputs:
            others = [n for n in fn.inputs if n != pin]
            for values, start in itertools.product(_product(len(others)), starts):
                side = dict(zip(others, values))
                for vectors, state in side_vectors(fn, pin, side, start):
                    probes.append(Probe(fn.cell, pin, vectors, PIN_SLEW_NS, PIN_LOAD_PF,
                                        key=(pin, tuple(side.items()), state, start),
                                        levels=expected_levels(fn, vectors, pin, 2)))
    chunks = [probes[k:k + DECK_LIMIT] for k in range(0, len(probes), DECK_LIMIT)]
    decks = []
    for number, chunk in enumerate(chunks):
        cells = sorted({p.cell for p in chunk})
        decks.append(Deck(f"pins.{number}", corner, "pins", tuple(chunk),
                          tuple((c, netlists[c]) for c in cells), (),
                          max(devices(netlists[c]) for c in cells)))
    return decks


def _product(count: int) -> list[tuple[int, ...]]:
    return [tuple((k >> b) & 1 for b in reversed(range(count))) for k in range(2 ** count)]


def leakage_decks(fns: list[Function], corner: Corner, netlists: dict[str, str]) -> list[Deck]:
    states = []
    for fn in fns:
        for levels, state in fn.states():
            expected = tuple((o, fn.output(o, levels, state)) for o in fn.outputs)
            states.append((fn.cell, tuple(levels.items()), state, expected))
    chunks = [states[k:k + DECK_LIMIT] for k in range(0, len(states), DECK_LIMIT)]
    return [Deck(f"leakage.{n}", corner, "leakage", (),
                 tuple((c, netlists[c]) for c in sorted({s[0] for s in chunk})), tuple(chunk))
            for n, chunk in enumerate(chunks)]


def worst(values: dict, largest: bool = True):
    """The key and value of the largest (or least) value; ties keep the first key."""
    if not values:
        raise CharacterizeError("no values to pick the worst of")
    pick = max if largest else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def held_levels(deck: Deck, index: int, probe: Probe, measured: dict[str, float]) -> None:
    """Stop where an output misses its level before the edge or after one."""
    vdd = deck.corner.vdd
    for output, levels in probe.levels:
        for k, level in enumerate(levels):
            seen = measured[f"y{k}_{output.lower()}{index}"]
            if abs(seen - level * vdd) > SETTLED * vdd:
                when = "before its edge" if k == 0 else f"{WINDOW_NS} ns after edge {k}"
                raise CharacterizeError(f"{deck.name}: probe {index} ({probe.cell} "
                                        f"{dict(probe.vectors[-1])}) has {output} at {seen:.3f} V "
                                        f"{when}, where its function source gives {level}")


def table_figures(deck: Deck, measured: dict[str, float]) -> dict[tuple[int, int], dict[str, float]]:
    """Delays and slews in ns and internal energies in pJ of each probe."""
    vdd, window = deck.corner.vdd, WINDOW_NS * 1e-9
    points = {}
    for index, probe in enumerate(deck.probes):
        get = lambda name: measured[f"{name}{index}"]
        held_levels(deck, index, probe, measured)
        figures = {}
        for k, (tag, _, edge) in enumerate(edges(deck, probe)):
            output_rises = edge == "rise"
            leak = -(get(f"l_{k}") + get(f"l_{k + 1}")) / 2 * vdd * window
            energy = -get(f"q_{tag}") * vdd - leak
            if output_rises:
                energy -= probe.load * 1e-12 * vdd ** 2
            figures[f"cell_{edge}"] = get(f"d_{tag}") * 1e9
            figures[f"{edge}_transition"] = get(f"s_{tag}") * 1e9
            figures[f"{edge}_power"] = energy * 1e12
            figures[f"{edge}_supply"] = -get(f"q_{tag}") * vdd * 1e12
        # a slow input into a light load can cross the middle after the output
        for name, value in figures.items():
            least = -probe.slew if name.startswith("cell_") else 0
            if name.startswith(("cell_", "rise_t", "fall_t")) and not least < value < WINDOW_NS:
                raise CharacterizeError(f"{deck.name}: probe {index} {name} is {value} ns")
        points[probe.key] = figures
    return points


def pin_figures(deck: Deck, measured: dict[str, float]) -> dict[tuple[str, tuple], tuple[float, float]]:
    """Rise and fall capacitance in pF of each probe: input charge over swing."""
    vdd, result = deck.corner.vdd, {}
    for index, probe in enumerate(deck.probes):
        held_levels(deck, index, probe, measured)
        rise = -measured[f"qi_r{index}"] / vdd * 1e12
        fall = measured[f"qi_f{index}"] / vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise CharacterizeError(f"{deck.name}: probe {index} has an input charge of "
                                    f"{rise:.4g} and {fall:.4g} pF x V")
        result[(probe.cell, probe.key)] = (rise, fall)
    return result


def leakage_figures(deck: Deck, measured: dict[str, float]) -> list[tuple[str, tuple, int | None, float]]:
    vdd, result = deck.corner.vdd, []
    for index, (cell, levels, state, expected) in enumerate(deck.states):
        for output, level in expected:
            seen = measured[f"v(o{index}_{output})".lower()]
            if abs(seen - level * vdd) > 0.1 * vdd:
                raise CharacterizeError(f"{deck.name}: {cell} {output} settles at {seen:.3f} V "
                                        f"in state {dict(levels)}, {state}, not at {level}")
        current = -measured[f"i(vp{index})"]
        result.append((cell, levels, state, current * vdd * 1e9))
    return result


def slowest(by_side: dict[int, dict[tuple[int, int], dict[str, float]]]) -> dict[str, list[list[float]]]:
    """Tables of an arc whose when allows several side states: at each point
    and edge, the slowest state's delay with its own slew and energy."""
    first = next(iter(by_side.values()))[(0, 0)]
    found = [e for e in ("rise", "fall") if f"cell_{e}" in first]
    tables = {f"{kind}": [[0.0] * GRID for _ in range(GRID)]
              for edge in found for kind in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")}
    for i in range(GRID):
        for j in range(GRID):
            for edge in found:
                number, delay = worst({n: points[(i, j)][f"cell_{edge}"]
                                       for n, points in by_side.items()})
                chosen = by_side[number][(i, j)]
                tables[f"cell_{edge}"][i][j] = delay
                tables[f"{edge}_transition"][i][j] = chosen[f"{edge}_transition"]
                tables[f"{edge}_power"][i][j] = chosen[f"{edge}_power"]
    return tables


def collect(fns: dict[str, Function], corner: Corner, decks: list[Deck],
            results: dict[str, dict[str, float]]) -> dict[str, Figures]:
    figures = {c: Figures(c, corner) for c in fns}
    sides: dict[tuple, dict[int, dict]] = {}
    pins: dict[str, dict[str, dict]] = {}
    for deck in decks:
        measured = results[deck.name]
        if deck.kind == "table":
            probe = deck.probes[0]
            number = int(deck.name.rsplit(".", 1)[1])
            sides.setdefault((probe.cell, probe.pin, probe.output, probe.sense, probe.edge),
                             {})[number] = table_figures(deck, measured)
        elif deck.kind == "pins":
            for (cell, key), value in pin_figures(deck, measured).items():
                pins.setdefault(cell, {}).setdefault(key[0], {})[key] = value
        else:
            for cell, levels, state, power in leakage_figures(deck, measured):
                figures[cell].leakage.append((fns[cell].when(dict(levels), state), power))
    for (cell, pin, output, sense, edge), by_side in sides.items():
        tables = slowest(by_side)
        arc = next(a for a in fns[cell].arcs()
                   if (a.pin, a.output, a.sense, a.edge) == (pin, output, sense, edge))
        if sorted(by_side) != list(range(len(arc.sides))):
            raise CharacterizeError(f"{cell} at {corner.name}: {pin} to {output} {sense} "
                                    f"{edge or ''} has {len(by_side)} of {len(arc.sides)} sides")
        figures[cell].arcs[(pin, output, sense, edge)] = Arcs(
            {k: v for k, v in tables.items() if not k.endswith("power")},
            {k: v for k, v in tables.items() if k.endswith("power")}, slews(),
            loads(fns[cell].max_capacitance[output]), arc.when)
    for cell, by_pin in pins.items():
        for pin, by_key in by_pin.items():
            _, rise = worst({k: v[0] for k, v in by_key.items()})
            _, fall = worst({k: v[1] for k, v in by_key.items()})
            figures[cell].capacitance[pin] = (rise, fall)
    for cell, fn in fns.items():
        missing = [p for p in fn.inputs if p not in figures[cell].capacitance]
        if missing or len(figures[cell].leakage) != len(fn.states()):
            raise CharacterizeError(f"{cell} at {corner.name}: figures missing "
                                    f"({', '.join(missing) or 'leakage'})")
    return figures


# ---- executors -------------------------------------------------------------

def executor(scheduler: str | None, workers: int) -> Executor:
    if scheduler:
        try:
            from distributed import Client
        except ImportError:
            raise CharacterizeError("a scheduler was named but dask.distributed is not installed") from None
        return Client(scheduler).get_executor()
    return ProcessPoolExecutor(max_workers=workers)


def progress(total: int):
    if sys.stderr.isatty():
        try:
            from tqdm import tqdm
        except ImportError:
            return None
        return tqdm(total=total, unit="deck", file=sys.stderr)
    return None


def characterize(cells: list[str], corner_list: list[Corner], folder: Path,
                 extracted: Path = EXTRACTED, workers: int = 2, scheduler: str | None = None,
                 pool: Executor | None = None, fns: dict[str, Function] | None = None,
                 times: dict[tuple[str, str], float] | None = None
                 ) -> dict[str, dict[str, Figures]]:
    fns = fns or {c: functions.load(c) for c in cells}
    netlists = {c: str((extracted / f"{c}.spice").resolve()) for c in cells}
    ports_of = {c: ports(Path(netlists[c]), c) for c in cells}
    outputs_of = {c: fns[c].outputs for c in cells}
    for cell in cells:
        named = set(ports_of[cell]) - set(SUPPLY_PINS)
        if named != set(fns[cell].pins):
            raise CharacterizeError(f"{cell}: netlist ports {sorted(named)} are not the pins "
                                    f"{sorted(fns[cell].pins)} of its function source")
    decks: list[Deck] = []
    for corner in corner_list:
        for cell in cells:
            fn = fns[cell]
            if fn.inputs:
                decks += table_decks(fn, corner, netlists[cell])
        decks += pin_decks([fns[c] for c in cells], corner, netlists)
        decks += leakage_decks([fns[c] for c in cells], corner, netlists)
    decks.sort(key=lambda d: -d.cost)
    for corner in corner_list:
        shutil.rmtree(Path(folder) / corner.name, ignore_errors=True)

    own = pool is None
    pool = pool or executor(scheduler, workers)
    results: dict[tuple[str, str], dict[str, float]] = {}
    bar = progress(len(decks))
    begun = time.monotonic()
    try:
        futures = {pool.submit(run, d, str(folder), outputs_of, ports_of): d for d in decks}
        for done in as_completed(futures):
            deck = futures[done]
            results[(deck.corner.name, deck.name)] = done.result()
            if bar is not None:
                bar.update(1)
            else:
                print(f"deck {deck.corner.name}/{deck.name} done at "
                      f"{time.monotonic() - begun:.0f} s", flush=True)
    finally:
        if bar is not None:
            bar.close()
        if own and isinstance(pool, ProcessPoolExecutor):
            pool.shutdown(cancel_futures=True)
        elif own:
            pool.shutdown()
    if times is not None:
        for deck in decks:
            owner = deck.probes[0].cell if deck.kind == "table" else deck.kind
            key = (deck.corner.name, owner)
            times[key] = times.get(key, 0.0) + results[(deck.corner.name, deck.name)][SECONDS]
    return {corner.name: collect(fns, corner, [d for d in decks if d.corner == corner],
                                 {d.name: results[(corner.name, d.name)]
                                  for d in decks if d.corner == corner})
            for corner in corner_list}


# ---- command ---------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mabrik.characterisation.characterize")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "liberty")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "characterize")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--scheduler", help="address of a Dask distributed scheduler")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or library_cells()
    corner_list = corners()
    try:
        begun = time.monotonic()
        times: dict[tuple[str, str], float] = {}
        figures = characterize(cells, corner_list, arguments.runs, arguments.extracted,
                               arguments.workers, arguments.scheduler, times=times)
        arguments.out.mkdir(parents=True, exist_ok=True)
        for corner in corner_list:
            text = liberty.library(corner, [figures[corner.name][c] for c in cells],
                                   {c: functions.load(c) for c in cells})
            path = arguments.out / Path(corner.lib).name
            path.write_text(text)
            print(f"wrote {path}")
        for (corner, owner), seconds in sorted(times.items()):
            print(f"core-seconds {corner:<4} {owner:<12} {seconds:6.0f}")
        print(f"characterised {len(cells)} cells at {len(corner_list)} corners "
              f"in {time.monotonic() - begun:.0f} s, {sum(times.values()):.0f} core-seconds")
    except (CharacterizeError, functions.FunctionError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
