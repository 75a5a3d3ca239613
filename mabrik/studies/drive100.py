# ----------------------------------------------------------------------------
# drive100.py   delay at 100 fF beside the kit cells
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mabrik.base import ngspice
from mabrik.base.corners import CornerError, corners
from mabrik.base.ngspice import SpiceError
from mabrik.characterisation import function as functions
from mabrik.characterisation import kitlib

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "drive100.sp"
RAMP_S = 100e-12 / 0.6       # full swing of a 100 ps 20 to 80 percent ramp
START_S = 1e-9
PERIOD_S = 6e-9
LOAD_FF = 100
LIBERTY_SLEW_NS = 0.1        # the kit's slews are 20 to 80 percent
TYPICAL_VDD = 1.80           # the supply of the kit's tt Liberty
SIDES = ("own", "kit")
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class BenchError(Exception):
    pass


# ---- pairs -----------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    name: str
    own: str
    kit: str
    inputs: tuple[str, ...]
    output: str
    function: Behaviour
    sequence: tuple[dict[str, int], ...]
    own_ports: tuple[str, ...]
    kit_ports: tuple[str, ...]
    kit_output: str
    fed_back: tuple[str, ...] = ()     # kit pins tied to the kit cell's output
    tied_low: tuple[str, ...] = ()     # own pins held at 0, such as a reset

    def held(self, levels: dict[str, int]) -> dict[str, int]:
        return {**levels, **{pin: 0 for pin in self.tied_low}}

    def cell(self, side: str) -> str:
        return self.own if side == "own" else self.kit

    def ports(self, side: str) -> tuple[str, ...]:
        return self.own_ports if side == "own" else self.kit_ports

    def out(self, side: str) -> str:
        return self.output if side == "own" else self.kit_output


@dataclass(frozen=True)
class Behaviour:
    """The output of a cell as its function source gives it."""
    cell: str

    def __call__(self, levels: dict[str, int], state: int | None) -> int:
        source = functions.load(self.cell)
        output = source.outputs[0]
        if not source.sequential:
            return source.output(output, levels)
        held = source.next(levels, state)
        if held is None:
            raise BenchError(f"the first state of {self.cell} is not set by its inputs")
        return source.output(output, levels, held)

    @property
    def inverting(self) -> bool:
        source = functions.load(self.cell)
        return len(source.inputs) == 1 and not source.sequential and \
            functions.same_function(source.functions[source.outputs[0]], f"!{source.inputs[0]}")


SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
ONE_INPUT = ({"A": 0}, {"A": 1}, {"A": 0})
# Each input switches with the other one low and high, in both directions.
TWO_INPUTS = ({"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 1, "B": 0},
              {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1}, {"A": 0, "B": 1},
              {"A": 0, "B": 0})
# Both inputs take their turn as the last to arrive, rising and falling.
C_ELEMENT = ({"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 0, "B": 1},
             {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1}, {"A": 1, "B": 0},
             {"A": 0, "B": 0})

PAIRS = (
    Pair("inv_4", "mab_inv_4", "sky130_fd_sc_hd__inv_4", ("A",), "Y", Behaviour("mab_inv_4"), ONE_INPUT,
         ("A", *SUPPLIES, "Y"), ("A", *SUPPLIES, "Y"), "Y"),
    Pair("buf_8", "mab_buf_8", "sky130_fd_sc_hd__buf_8", ("A",), "X", Behaviour("mab_buf_8"), ONE_INPUT,
         ("A", *SUPPLIES, "X"), ("A", *SUPPLIES, "X"), "X"),
    Pair("xor2_2", "mab_xor2_2", "sky130_fd_sc_hd__xor2_2", ("A", "B"), "X", Behaviour("mab_xor2_2"),
         TWO_INPUTS, ("A", "B", *SUPPLIES, "X"), ("A", "B", *SUPPLIES, "X"), "X"),
    Pair("c2_2", "mab_c2_2", "sky130_fd_sc_hd__maj3_2", ("A", "B"), "Q", Behaviour("mab_c2_2"), C_ELEMENT,
         ("A", "B", *SUPPLIES, "Q"), ("A", "B", "C", *SUPPLIES, "X"), "X", fed_back=("C",)),
    Pair("c2r_2", "mab_c2r_2", "sky130_fd_sc_hd__maj3_2", ("A", "B"), "Q", Behaviour("mab_c2r_2"),
         C_ELEMENT, ("A", "B", "R", *SUPPLIES, "Q"), ("A", "B", "C", *SUPPLIES, "X"), "X",
         fed_back=("C",), tied_low=("R",)),
)


# ---- reset -----------------------------------------------------------------

@dataclass(frozen=True)
class Reset:
    """An own cell alone, whose reset pin is switched among the inputs of its pair."""
    name: str
    pair: Pair
    pin: str
    sequence: tuple[dict[str, int], ...]

    @property
    def inputs(self) -> tuple[str, ...]:
        return (*self.pair.inputs, self.pin)

    @property
    def function(self) -> Behaviour:
        return self.pair.function

    def held(self, levels: dict[str, int]) -> dict[str, int]:
        return levels

    def state(self, edge: Edge) -> str:
        """The other inputs before an edge, such as ab10."""
        before = self.sequence[edge.index - 1]
        return "".join(p.lower() for p in self.pair.inputs) + \
            "".join(str(before[p]) for p in self.pair.inputs)


# Q is set by A = B = 1, then held at 1 through B falling and through A
# falling, and R rises from each of the three states.
C_ELEMENT_RESET = ({"A": 1, "B": 1, "R": 0}, {"A": 1, "B": 1, "R": 1}, {"A": 1, "B": 1, "R": 0},
                   {"A": 1, "B": 0, "R": 0}, {"A": 1, "B": 0, "R": 1}, {"A": 1, "B": 0, "R": 0},
                   {"A": 1, "B": 1, "R": 0}, {"A": 0, "B": 1, "R": 0}, {"A": 0, "B": 1, "R": 1})

RESETS = (
    Reset("c2r_2_reset", next(p for p in PAIRS if p.name == "c2r_2"), "R", C_ELEMENT_RESET),
)
LEVEL_LEAD_S = 0.1e-9         # output levels are read this long before the next edge


def resets_of(pairs) -> tuple[Reset, ...]:
    return tuple(r for r in RESETS if r.pair in pairs)


# ---- edges -----------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    index: int
    time: float
    pin: str
    rising: bool
    output: int | None       # new output level, or None where it holds

    @property
    def switches(self) -> bool:
        return self.output is not None


def edges(pair: Pair) -> list[Edge]:
    """The input edges of the sequence, with the output that the function gives."""
    result = []
    state = pair.function(pair.held(pair.sequence[0]), None)
    for index, (before, after) in enumerate(zip(pair.sequence, pair.sequence[1:]), start=1):
        if sorted(after) != sorted(pair.inputs):
            raise BenchError(f"{pair.name} step {index} sets {sorted(after)}, "
                             f"not the inputs {sorted(pair.inputs)}")
        changed = [n for n in pair.inputs if after[n] != before[n]]
        if len(changed) != 1:
            raise BenchError(f"{pair.name} step {index} changes {len(changed)} inputs, not one")
        new = pair.function(pair.held(after), state)
        pin = changed[0]
        result.append(Edge(index, START_S + (index - 1) * PERIOD_S, pin, after[pin] == 1,
                           new if new != state else None))
        state = new
    for direction in ("rising", "falling"):
        if not any(e.switches and e.output == (direction == "rising") for e in result):
            raise BenchError(f"{pair.name} has no {direction} output edge")
    return result


def stop(pairs=PAIRS) -> float:
    return max(edges(p)[-1].time + PERIOD_S for p in pairs)


# ---- deck ------------------------------------------------------------------

def tag(pair: Pair, side: str) -> str:
    return f"{pair.name}_{side}"


def node(pin: str, pair: Pair, side: str) -> str:
    return f"{pin.lower()}_{tag(pair, side)}"


def wave(levels: list[int]) -> str:
    points = [f"0 {'{vdd}' if levels[0] else 0}"]
    for index, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if after != before:
            time = START_S + (index - 1) * PERIOD_S
            points += [f"{time:.6e} {'{vdd}' if before else 0}",
                       f"{time + RAMP_S:.6e} {'{vdd}' if after else 0}"]
    return "pwl(" + " ".join(points) + ")"


def instance(pair: Pair, side: str, ports: tuple[str, ...] | None = None) -> list[str]:
    name = tag(pair, side)
    supply = f"vpwr_{name}"
    nets = {"VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply}
    for pin in pair.inputs:
        nets[pin] = node(pin, pair, side)
    output = node("out", pair, side)
    nets[pair.out(side)] = output
    if side == "kit":
        for pin in pair.fed_back:
            nets[pin] = output
    else:
        for pin in pair.tied_low:
            nets[pin] = "0"
    ports = pair.ports(side) if ports is None else ports
    return cell_lines(name, pair.cell(side), nets, ports, pair.inputs, pair.sequence, output)


def cell_lines(name: str, cell: str, nets: dict[str, str], ports: tuple[str, ...],
               inputs: tuple[str, ...], sequence, output: str) -> list[str]:
    """Supply, input sources, instance and load of one cell of the deck."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"{cell} has ports {', '.join(missing)} that the bench leaves open")

    supply = f"vpwr_{name}"
    lines = [f"V{supply} {supply} 0 {{vdd}}"]
    for pin in inputs:
        levels = [step[pin] for step in sequence]
        lines.append(f"V{pin.lower()}_{name} {nets[pin]} 0 {wave(levels)}")
    lines.append(f"X{name} {' '.join(nets[p] for p in ports)} {cell}")
    lines.append(f"C{name} {output} 0 {LOAD_FF}f")
    return lines


def measures(pair: Pair, side: str) -> list[str]:
    name = tag(pair, side)
    output = node("out", pair, side)
    lines = []
    for edge in edges(pair):
        source = f"v{edge.pin.lower()}_{name}"
        pin = node(edge.pin, pair, side)
        window = f"td={edge.time:.6e}"
        if edge.switches:
            into, out = ("rise" if edge.rising else "fall"), ("rise" if edge.output else "fall")
            low, high = ("0.2", "0.8") if edge.output else ("0.8", "0.2")
            lines += [
                f".meas tran {name}_d{edge.index} trig v({pin}) val={{vdd/2}} {into}=1 {window} "
                f"targ v({output}) val={{vdd/2}} {out}=1 {window}",
                f".meas tran {name}_s{edge.index} trig v({output}) val={{{low}*vdd}} {out}=1 "
                f"{window} targ v({output}) val={{{high}*vdd}} {out}=1 {window}",
                f".meas tran {name}_q{edge.index} integ i({source}) "
                f"from={edge.time:.6e} to={edge.time + PERIOD_S:.6e}",
            ]
    lines.append(f".meas tran {name}_supply integ i(vvpwr_{name}) "
                 f"from={START_S:.6e} to={stop((pair,)):.6e}")
    return lines


def reset_instance(reset: Reset, ports: tuple[str, ...] | None = None) -> list[str]:
    name, pair = reset.name, reset.pair
    supply = f"vpwr_{name}"
    nets = {"VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply,
            pair.output: f"out_{name}"}
    for pin in reset.inputs:
        nets[pin] = f"{pin.lower()}_{name}"
    ports = pair.own_ports if ports is None else ports
    return cell_lines(name, pair.own, nets, ports, reset.inputs, reset.sequence, f"out_{name}")


def reset_measures(reset: Reset) -> list[str]:
    """Delay of every edge of the reset pin that moves the output, the pin's
    charge at each of its edges, and the output level before every edge and
    at the end."""
    name = reset.name
    output, pin, source = f"out_{name}", f"{reset.pin.lower()}_{name}", f"v{reset.pin.lower()}_{name}"
    lines = [f".meas tran {name}_h0 find v({output}) at={START_S - LEVEL_LEAD_S:.6e}"]
    for edge in edges(reset):
        window = f"td={edge.time:.6e}"
        if edge.pin == reset.pin:
            if edge.switches:
                into, out = ("rise" if edge.rising else "fall"), ("rise" if edge.output else "fall")
                lines.append(f".meas tran {name}_d{edge.index} trig v({pin}) val={{vdd/2}} {into}=1 "
                             f"{window} targ v({output}) val={{vdd/2}} {out}=1 {window}")
            lines.append(f".meas tran {name}_q{edge.index} integ i({source}) "
                         f"from={edge.time:.6e} to={edge.time + PERIOD_S:.6e}")
        lines.append(f".meas tran {name}_h{edge.index} find v({output}) "
                     f"at={edge.time + PERIOD_S - LEVEL_LEAD_S:.6e}")
    return lines


def deck(pairs=PAIRS, own_ports: dict[str, tuple[str, ...]] | None = None) -> str:
    lines = [
        "* drive100: own cells beside sky130_fd_sc_hd cells at 100 fF",
        "* ----------------------------------------------------------------------------",
        "* drive100.sp   written by the drive100 bench of mabrik (make decks); not edited by hand",
        "* ----------------------------------------------------------------------------",
        "",
        "* Every cell has its own supply and input sources, so that the charge of each",
        "* input and the energy of each cell are measured apart.",
    ]
    for pair in pairs:
        for side in SIDES:
            lines += ["", f"* ---- {pair.cell(side)} " + "-" * (70 - len(pair.cell(side)))]
            ports = (own_ports or {}).get(pair.own) if side == "own" else None
            lines += instance(pair, side, ports)
    resets = resets_of(pairs)
    for reset in resets:
        title = f"{reset.pair.own}, {reset.pin} switched"
        lines += ["", f"* ---- {title} " + "-" * (70 - len(title))]
        lines += reset_instance(reset, (own_ports or {}).get(reset.pair.own))
    lines += ["", "* ---- measures " + "-" * 62]
    for pair in pairs:
        for side in SIDES:
            lines += measures(pair, side)
    for reset in resets:
        lines += reset_measures(reset)
    lines += ["", f".tran 1p {stop((*pairs, *resets)):.6e}", ".end"]
    return "\n".join(lines) + "\n"


# ---- figures ---------------------------------------------------------------

def names(pair: Pair, side: str) -> list[str]:
    name = tag(pair, side)
    result = []
    for edge in edges(pair):
        if edge.switches:
            result += [f"{name}_{kind}{edge.index}" for kind in "dsq"]
    return result + [f"{name}_supply"]


def printed(log: str, wanted: list[str]) -> dict[str, float]:
    """The wanted measures of an ngspice log, each printed once as a number."""
    try:
        return ngspice.measures(log, wanted)
    except SpiceError as error:
        raise BenchError(str(error)) from None


def mean(values: list[float]) -> float:
    return sum(values) / len(values)


@dataclass(frozen=True)
class Side:
    rise_ps: float
    fall_ps: float
    rise_slew_ps: float
    fall_slew_ps: float
    input_ff: dict[str, float]
    energy_fj: float

    @property
    def delay_ps(self) -> float:
        return (self.rise_ps + self.fall_ps) / 2

    @property
    def largest_input(self) -> tuple[str, float]:
        pin = max(sorted(self.input_ff), key=lambda p: self.input_ff[p])
        return pin, self.input_ff[pin]


def side(pair: Pair, which: str, values: dict[str, float], vdd: float) -> Side:
    name = tag(pair, which)
    rises, falls, rise_slews, fall_slews = [], [], [], []
    charges: dict[str, list[float]] = {}
    switching = [e for e in edges(pair) if e.switches]
    for edge in switching:
        delay = values[f"{name}_d{edge.index}"]
        slew = values[f"{name}_s{edge.index}"]
        for label, value in (("delay", delay), ("slew", slew)):
            if not 0 < value < PERIOD_S - RAMP_S:
                raise BenchError(f"{name} edge {edge.index}: {label} {value:.4g} s lies outside "
                                 f"the edge's period")
        (rises if edge.output else falls).append(delay * 1e12)
        (rise_slews if edge.output else fall_slews).append(slew * 1e12)

        # i(V) runs from the source's + node through the source, so a rising
        # input draws a negative current from it.
        charge = values[f"{name}_q{edge.index}"] * (-1 if edge.rising else 1)
        if charge <= 0:
            raise BenchError(f"{name} edge {edge.index}: pin {edge.pin} gives back charge "
                             f"({charge * 1e15:.3f} fC)")
        charges.setdefault(edge.pin, []).append(charge / vdd * 1e15)

    supply = -values[f"{name}_supply"]
    if supply <= 0:
        raise BenchError(f"{name}: the supply takes back charge ({supply * 1e15:.3f} fC)")
    return Side(mean(rises), mean(falls), mean(rise_slews), mean(fall_slews),
                {pin: mean(values) for pin, values in charges.items()},
                supply * vdd / len(switching) * 1e15)


def sides(log: str, vdd: float, pair: Pair) -> tuple[Side, Side]:
    """The own and the kit cell of one pair in a log that holds that pair alone."""
    values = printed(log, [n for which in SIDES for n in names(pair, which)])
    return side(pair, "own", values, vdd), side(pair, "kit", values, vdd)


def figures(log: str, vdd: float, pairs=PAIRS) -> dict[str, float]:
    wanted = [n for pair in pairs for which in SIDES for n in names(pair, which)]
    values = printed(log, wanted)
    result = {}
    for pair in pairs:
        own, kit = (side(pair, which, values, vdd) for which in SIDES)
        for which, figures_of in (("own", own), ("kit", kit)):
            prefix = f"{pair.name}_{which}"
            result[f"{prefix}_rise_ps"] = figures_of.rise_ps
            result[f"{prefix}_fall_ps"] = figures_of.fall_ps
            result[f"{prefix}_ps"] = figures_of.delay_ps
            result[f"{prefix}_rise_slew_ps"] = figures_of.rise_slew_ps
            result[f"{prefix}_fall_slew_ps"] = figures_of.fall_slew_ps
            for pin, value in sorted(figures_of.input_ff.items()):
                result[f"{prefix}_cin_{pin.lower()}_ff"] = value
            result[f"{prefix}_energy_fj"] = figures_of.energy_fj
        result[f"{pair.name}_ratio"] = own.delay_ps / kit.delay_ps
        result[f"{pair.name}_cin_ratio"] = own.largest_input[1] / kit.largest_input[1]
    return result


# ---- reset figures ---------------------------------------------------------

def reset_names(reset: Reset) -> list[str]:
    result = [f"{reset.name}_h0"]
    for edge in edges(reset):
        if edge.pin == reset.pin and edge.switches:
            result.append(f"{reset.name}_d{edge.index}")
        if edge.pin == reset.pin:
            result.append(f"{reset.name}_q{edge.index}")
        result.append(f"{reset.name}_h{edge.index}")
    return result


@dataclass(frozen=True)
class ResetSide:
    fall_ps: dict[str, float]     # by the state of the other inputs, such as ab10
    rise_ps: dict[str, float]
    input_ff: float

    @staticmethod
    def slowest(delays: dict[str, float]) -> tuple[str, float]:
        state = max(sorted(delays), key=lambda s: delays[s])
        return state, delays[state]

    @property
    def slowest_fall(self) -> tuple[str, float]:
        return self.slowest(self.fall_ps)

    @property
    def slowest_rise(self) -> tuple[str, float]:
        return self.slowest(self.rise_ps)


def reset_side(reset: Reset, values: dict[str, float], vdd: float) -> ResetSide:
    name = reset.name
    found = edges(reset)
    level = reset.function(reset.sequence[0], None)
    expected = [(0, level)]
    for edge in found:
        level = edge.output if edge.switches else level
        expected.append((edge.index, level))
    for index, level in expected:
        seen = values[f"{name}_h{index}"]
        if abs(seen - level * vdd) > 0.1 * vdd:
            place = "before the first edge" if index == 0 else f"after edge {index}"
            raise BenchError(f"{name}: {reset.pair.output} at {seen:.3f} V {place}, "
                             f"not {level * vdd:g} V")

    falls, rises, charges = {}, {}, {True: [], False: []}
    for edge in found:
        if edge.pin != reset.pin:
            continue
        if edge.switches:
            delay = values[f"{name}_d{edge.index}"]
            if not 0 < delay < PERIOD_S - RAMP_S:
                raise BenchError(f"{name} edge {edge.index}: delay {delay:.4g} s lies outside "
                                 f"the edge's period")
            (rises if edge.output else falls)[reset.state(edge)] = delay * 1e12
        charge = values[f"{name}_q{edge.index}"] * (-1 if edge.rising else 1)
        if charge <= 0:
            raise BenchError(f"{name} edge {edge.index}: pin {reset.pin} gives back charge "
                             f"({charge * 1e15:.3f} fC)")
        charges[edge.rising].append(charge / vdd * 1e15)

    # The pin has more rising than falling edges, so each direction is
    # averaged first, to weigh them as equally as the pairs' pins do.
    if not falls or not rises or not all(charges.values()):
        raise BenchError(f"{name} needs edges of {reset.pin} in both directions that move "
                         f"{reset.pair.output} both ways")
    return ResetSide(falls, rises, (mean(charges[True]) + mean(charges[False])) / 2)


def reset_figures(log: str, vdd: float, resets=RESETS) -> dict[str, float]:
    """The reset pin's delays and charge, each against the mean delay and the
    kit's largest input of the reset's pair in the same log."""
    values = printed(log, [n for reset in resets for n in reset_names(reset)])
    result = {}
    for reset in resets:
        own, kit = sides(log, vdd, reset.pair)
        found = reset_side(reset, values, vdd)
        prefix = reset.name
        for state, delay in sorted(found.fall_ps.items()):
            result[f"{prefix}_fall_{state}_ps"] = delay
        for state, delay in sorted(found.rise_ps.items()):
            result[f"{prefix}_rise_{state}_ps"] = delay
        result[f"{prefix}_fall_ps"] = found.slowest_fall[1]
        result[f"{prefix}_rise_ps"] = found.slowest_rise[1]
        result[f"{prefix}_cin_{reset.pin.lower()}_ff"] = found.input_ff
        result[f"{prefix}_ratio"] = found.slowest_fall[1] / own.delay_ps
        result[f"{prefix}_cin_ratio"] = found.input_ff / kit.largest_input[1]
    return result


# ---- cross-check against the kit's Liberty ---------------------------------

# Delays must agree within 10 percent. Slews are held to 20 percent, because
# the kit's tables come from another extraction and its 20 to 80 percent
# transitions of buf_8 read 15 percent above this bench; that still catches a
# factor of 2 and a swapped edge, whose slews differ by 2 to 4 times here.
TOLERANCES = {"delay": 0.10, "slew": 0.20, "input": 0.10, "energy": 0.10}


@dataclass(frozen=True)
class Check:
    kind: str
    cell: str
    item: str
    measured: float
    expected: float

    @property
    def off(self) -> bool:
        return abs(self.measured - self.expected) > TOLERANCES[self.kind] * self.expected

    def __str__(self) -> str:
        unit = {"delay": "ps", "slew": "ps", "input": "fF", "energy": "fJ"}[self.kind]
        return (f"{self.kind:6s} {self.cell:24s} {self.item:34s} {self.measured:8.2f} {unit}  "
                f"against {self.expected:8.2f} {unit}  {self.measured / self.expected:6.3f}")


def cross_check(log: str, liberty: Path, vdd: float, pairs=PAIRS) -> list[Check]:
    """The kit cells of a typical run against their Liberty at 100 ps and 100 fF.

    Pins fed back from the output add their capacitance to the load. The energy
    of the inverter is held against half of C V squared of the load.
    """
    wanted = [n for pair in pairs for n in names(pair, "kit")]
    values = printed(log, wanted)
    checks = []
    for pair in pairs:
        name = tag(pair, "kit")
        load = LOAD_FF * 1e-3 + sum(kitlib.capacitance(liberty, pair.kit, p) for p in pair.fed_back)
        for edge in edges(pair):
            if not edge.switches:
                continue
            sense = "positive_unate" if edge.rising == bool(edge.output) else "negative_unate"
            direction = "rise" if edge.output else "fall"
            item = f"{edge.pin} to {pair.kit_output} {direction}, {sense}"
            for kind, table, measure in (("delay", f"cell_{direction}", "d"),
                                         ("slew", f"{direction}_transition", "s")):
                expected = kitlib.table(liberty, pair.kit, pair.kit_output, table, edge.pin,
                                        sense).at(LIBERTY_SLEW_NS, load) * 1e3
                checks.append(Check(kind, pair.kit, item,
                                    values[f"{name}_{measure}{edge.index}"] * 1e12, expected))
        kit = side(pair, "kit", values, vdd)
        for pin, measured in sorted(kit.input_ff.items()):
            checks.append(Check("input", pair.kit, f"pin {pin}", measured,
                                kitlib.capacitance(liberty, pair.kit, pin) * 1e3))
        if pair.function.inverting:
            checks.append(Check("energy", pair.kit, "per output edge, half C V squared",
                                kit.energy_fj, 0.5 * LOAD_FF * vdd ** 2))
    return checks


# ---- document tables -------------------------------------------------------

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def macro_size(path: Path, cell: str) -> tuple[float, float]:
    """Width and height in um of a LEF macro, from the outline that the
    klayout module's LEF reader draws for its SIZE."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    outline = next((i for i in layout.layer_indexes()
                    if layout.get_info(i).name == "OUTLINE"), None)
    box = layout.cell(cell).dbbox_per_layer(outline) \
        if outline is not None and layout.has_cell(cell) else db.DBox()
    if box.empty():
        raise BenchError(f"no SIZE of {cell} in {path}")
    return box.width(), box.height()


def area_um2(path: Path, cell: str) -> float:
    width, height = macro_size(path, cell)
    return width * height


def table(results: dict[str, dict[str, float]], areas: dict[str, float], pairs=PAIRS) -> str:
    """reStructuredText table of every cell at every corner."""
    head = ("Cell", "Corner", "Rise (ps)", "Fall (ps)", "Mean (ps)", "Ratio",
            "Slew r/f (ps)", "Cin (fF)", "Cin ratio", "Energy (fJ)", "Area (um2)")
    rows = []
    for pair in pairs:
        for which in SIDES:
            for corner, values in results.items():
                prefix = f"{pair.name}_{which}"
                inputs = [values[k] for k in sorted(values)
                          if k.startswith(f"{prefix}_cin_") and k.endswith("_ff")]
                own = which == "own"
                rows.append((
                    pair.cell(which) + (" (fed back)" if pair.fed_back and not own else ""),
                    corner,
                    f"{values[f'{prefix}_rise_ps']:.1f}", f"{values[f'{prefix}_fall_ps']:.1f}",
                    f"{values[f'{prefix}_ps']:.1f}",
                    f"{values[f'{pair.name}_ratio']:.3f}" if own else "",
                    f"{values[f'{prefix}_rise_slew_ps']:.0f} / {values[f'{prefix}_fall_slew_ps']:.0f}",
                    f"{max(inputs):.2f}",
                    f"{values[f'{pair.name}_cin_ratio']:.3f}" if own else "",
                    f"{values[f'{prefix}_energy_fj']:.1f}",
                    f"{areas[pair.cell(which)]:.2f}"))
    widths = [max(len(str(r[i])) for r in rows + [head]) for i in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda row: "  ".join(str(v).ljust(w) for v, w in zip(row, widths)).rstrip()
    return "\n".join([rule, line(head), rule] + [line(r) for r in rows] + [rule]) + "\n"


def document_table(folder: Path, pairs=PAIRS) -> str:
    results = {}
    for name, corner in corners().items():
        log = folder / name / "run.log"
        try:
            results[name] = figures(log.read_text(), corner.vdd, pairs)
        except OSError as error:
            raise BenchError(f"no run at {name}: {error}") from None
    kit = Path(setting("PDK_ROOT")) / KIT_LEF
    areas = {p.kit: area_um2(kit, p.kit) for p in pairs}
    for pair in pairs:
        areas[pair.own] = area_um2(ROOT / "views" / "lef" / f"{pair.own}.lef", pair.own)
    return table(results, areas, pairs)


# ---- commands --------------------------------------------------------------

def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def post() -> dict[str, float]:
    log = Path(setting("SIGNOFF_DIR")) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise BenchError(f"no simulator output: {error}") from None
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError("SIGNOFF_VDD is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD {vdd} is not a supply")
    return figures(text, vdd) | reset_figures(text, vdd)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["deck"]:
            sys.stdout.write(deck())
        elif argv == ["post"]:
            for name, value in post().items():
                print(f"{name} = {value:.4f}")
        elif len(argv) == 2 and argv[0] == "table":
            sys.stdout.write(document_table(Path(argv[1])))
        elif len(argv) == 2 and argv[0] == "cross-check":
            liberty = Path(setting("PDK_ROOT")) / KIT_LIBERTY
            checks = cross_check(Path(argv[1]).read_text(), liberty, TYPICAL_VDD)
            for check in checks:
                print(("OFF  " if check.off else "     ") + str(check))
            wrong = [c for c in checks if c.off]
            print(f"drive100 cross-check: {len(checks) - len(wrong)} of {len(checks)} within "
                  f"tolerance")
            if wrong:
                return 1
        else:
            print("usage: python3 -m mabrik.studies.drive100 deck | post | cross-check RUN_LOG | "
                  "table RUN_FOLDER",
                  file=sys.stderr)
            return 2
    except (BenchError, CornerError, kitlib.LibertyError, OSError) as error:
        print(f"drive100: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
