# ----------------------------------------------------------------------------
# crosscheck.py   second sources for the characteriser's figures
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mabrik.base import ngspice
from mabrik.base.ngspice import MODELS, SpiceError
from mabrik.characterisation import characterize as ch
from mabrik.characterisation import function, kitlib
from mabrik.characterisation.characterize import CharacterizeError, Corner, Deck, Probe
from mabrik.characterisation.function import Function

ROOT = Path(__file__).resolve().parents[2]
KIT_LIBERTY = MODELS.parents[2] / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELLS = ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__xor2_2")
KIT_POINT = (3, 3)            # index of the kit's own slew and load
KIT_TOLERANCE = 0.10
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

ENERGY_CELL, ENERGY_PIN = "mab_buf_8", "A"
ENERGY_POINT = (0, 0)         # fastest input into the lightest load
ENERGY_WINDOW_NS = 6.0
ENERGY_TOLERANCE = 0.05

LEAKAGE_CELLS = ("mab_inv_4", "mab_c2_2")
LEAKAGE_NS = 1000             # transient whose second half is averaged
LEAKAGE_TOLERANCE = 0.05

CAPACITANCE_CURRENT_UA = 2.0
CAPACITANCE_START_NS = 1.0
CAPACITANCE_STOP_NS = 16.0
CAPACITANCE_LOAD_PF = 0.01
CAPACITANCE_TOLERANCE = 0.05
DECK_LIMIT = 49

ARCS = (("mab_c2_2", "A", "rise"), ("mab_c2r_2", "R", "fall"))
ARC_POINT = (3, 3)            # slew and load in the middle of the grid
ARC_EDGE_NS = 2.0
ARC_STOP_NS = 8.0
ARC_TOLERANCE = 0.05
HELD = 0.1                    # share of the supply an output may lie off its rail


@dataclass(frozen=True)
class Row:
    check: str
    item: str
    ours: float
    other: float
    tolerance: float
    unit: str
    wrong: bool = False

    @property
    def error(self) -> float:
        if self.other == 0:
            return float("inf")
        return abs(self.ours - self.other) / abs(self.other)

    @property
    def passed(self) -> bool:
        return not self.wrong and self.error <= self.tolerance


# ---- kit cells at one point --------------------------------------------------

def kit_function(cell: str, path: Path = KIT_LIBERTY) -> Function:
    text = kitlib.read(Path(path))
    body = kitlib.group(text, "cell", cell, str(path))
    pins, functions, loads = {}, {}, {}
    for pin in ("A", "B", "X", "Y"):
        try:
            pin_body = kitlib.group(body, "pin", pin, cell)
        except kitlib.LibertyError:
            continue
        direction = kitlib.attribute(pin_body, "direction")
        pins[pin] = direction
        if direction == "output":
            functions[pin] = kitlib.attribute(pin_body, "function")
            loads[pin] = float(kitlib.attribute(pin_body, "max_capacitance"))
    return Function(cell, pins, functions, None, loads)


def kit_point(cell: str, fn: Function, path: Path = KIT_LIBERTY) -> tuple[float, float]:
    """The slew and load of KIT_POINT in the kit's own tables."""
    arc = fn.arcs()[0]
    table = kitlib.table(path, cell, arc.output, "cell_rise", arc.pin, arc.sense)
    return table.slews[KIT_POINT[0]], table.loads[KIT_POINT[1]]


def point_probes(fn: Function, slew: float, load: float) -> list[Probe]:
    probes = []
    for arc in fn.arcs():
        for side in arc.sides:
            (vectors, _), = ch.side_vectors(fn, arc.pin, dict(side))
            probes.append(Probe(fn.cell, arc.pin, vectors, slew,
                                ch.checked_load(load, fn.max_capacitance[arc.output]),
                                arc.output, arc.sense, (fn.cell, arc.pin, arc.sense, side)))
    return probes


def kit_rows(fn: Function, figures: dict[tuple, dict[str, float]],
             path: Path = KIT_LIBERTY) -> list[Row]:
    rows = []
    for (_, pin, sense, side), measured in figures.items():
        output = fn.outputs[0]
        for name in FIGURES:
            table = kitlib.table(path, fn.cell, output, name, pin, sense)
            expected = table.values[KIT_POINT[0]][KIT_POINT[1]]
            label = f"{fn.cell.removeprefix('sky130_fd_sc_hd__')} {pin} {sense.split('_')[0]} {name}"
            rows.append(Row("kit", label, measured[name] * 1e3, expected * 1e3,
                            KIT_TOLERANCE, "ps"))
    return rows


# ---- decks ---------------------------------------------------------------

def header(title: str, corner: Corner, netlists: dict[str, str], cells) -> list[str]:
    # Gear integration, because the trapezoidal rule leaves a ringing supply
    # current after an edge that the leakage samples would pick up.
    lines = [f"* {title}", f".lib {MODELS} {corner.process}", f".temp {corner.temp:g}",
             ".option klu method=gear"]
    lines += [f".include {netlists[c]}" for c in sorted(set(cells))]
    return lines + [f"Vdd vdd 0 {corner.vdd:g}"]


def connect(cell: str, ports: list[str], nets: dict[str, str]) -> str:
    """Port list of one instance, supplies by name."""
    supply = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    missing = [p for p in ports if p not in nets and p not in supply]
    if missing:
        raise CharacterizeError(f"{cell}: port {', '.join(missing)} is neither a supply nor a "
                                "pin of its function source")
    return " ".join(nets.get(p) or supply[p] for p in ports)


def transcript(folder: Path, name: str, text: str) -> str:
    try:
        return ngspice.run(folder / name, name, text)
    except SpiceError as error:
        raise CharacterizeError(f"{folder / name}: {error}") from None


def simulate(folder: Path, name: str, text: str, names: list[str]) -> dict[str, float]:
    output = transcript(folder, name, text)
    try:
        return ngspice.measures(output, names)
    except SpiceError as error:
        raise CharacterizeError(f"{folder / name}: {error}") from None


# ---- pin capacitance by a constant current ------------------------------------

@dataclass(frozen=True)
class Event:
    """One input edge from a still state that the function source lists."""
    cell: str
    pin: str
    levels: tuple[tuple[str, int], ...]
    state: int | None

    @property
    def edge(self) -> str:
        return "fall" if dict(self.levels)[self.pin] else "rise"


def events(fn: Function) -> list[Event]:
    return [Event(fn.cell, pin, tuple(levels.items()), state)
            for levels, state in fn.states() for pin in fn.inputs]


def charge_deck(corner: Corner, chosen: list[Event], fns: dict[str, Function],
                netlists: dict[str, str], ports_of: dict[str, list[str]]) -> tuple[str, list[str]]:
    """Each edge is driven by a constant current until the pin reaches the
    other rail, so the pin's charge is the current times that time. The held
    state is set by an initial condition on the output."""
    vdd, current = corner.vdd, CAPACITANCE_CURRENT_UA * 1e-6
    lines = header("pin charge of every input edge, driven by a constant current", corner,
                   netlists, [e.cell for e in chosen])
    start = CAPACITANCE_START_NS
    lines.append(f"Vgo go 0 pwl(0 0 {start:g}n 0 {start + 0.001:g}n 1)")
    names, conditions = [], []
    for index, event in enumerate(chosen):
        fn, levels = fns[event.cell], dict(event.levels)
        nets = {p: f"s{index}_{p}" for p in fn.inputs} | {o: f"o{index}_{o}" for o in fn.outputs}
        driven = nets[event.pin]
        lines.append(f"* {event.cell} {event.pin} {event.edge} from {fn.when(levels, event.state)}")
        for pin in fn.inputs:
            if pin != event.pin:
                lines.append(f"Vs{index}_{pin} {nets[pin]} 0 {levels[pin] * vdd:g}")

        # The current dies away just past the far rail, so that the gate is
        # not driven far beyond it once the crossing has been measured.
        if event.edge == "rise":
            lines.append(f"B{index} 0 {driven} I = {current:g} * v(go) * 0.5 * "
                         f"(1 - tanh((v({driven}) - {1.1 * vdd:g}) / 0.02))")
            names.append(f"t{index}")
            lines.append(f".meas tran t{index} when v({driven})={vdd:g} rise=1")
        else:
            lines.append(f"B{index} {driven} 0 I = {current:g} * v(go) * 0.5 * "
                         f"(1 + tanh((v({driven}) + {0.1 * vdd:g}) / 0.02))")
            names.append(f"t{index}")
            lines.append(f".meas tran t{index} when v({driven})=0 fall=1")
        conditions.append(f"v({driven})={levels[event.pin] * vdd:g}")

        lines.append(f"X{index} {connect(event.cell, ports_of[event.cell], nets)} {event.cell}")
        for output in fn.outputs:
            lines.append(f"C{index}_{output} {nets[output]} 0 {CAPACITANCE_LOAD_PF:g}p")
            if event.state is not None:
                conditions.append(f"v({nets[output]})={fn.output(output, levels, event.state) * vdd:g}")
            for tag, at in (("b", start - 0.05), ("e", CAPACITANCE_STOP_NS - 0.1)):
                names.append(f"{tag}{index}_{output.lower()}")
                lines.append(f".meas tran {tag}{index}_{output.lower()} find v({nets[output]}) "
                             f"at={at:g}n")
    lines.append(".ic " + " ".join(conditions))
    lines += [f".tran 2p {CAPACITANCE_STOP_NS:g}n 0 5p", ".end", ""]
    return "\n".join(lines), names


def charges(corner: Corner, chosen: list[Event], fns: dict[str, Function],
            measured: dict[str, float]) -> dict[Event, float]:
    """Capacitance in pF of each edge; an output that did not hold its state
    before the edge, or has not gone where the function source says after
    it, stops the check."""
    vdd, result = corner.vdd, {}
    for index, event in enumerate(chosen):
        fn, levels = fns[event.cell], dict(event.levels)
        after = {**levels, event.pin: 1 - levels[event.pin]}
        state = fn.next(after, event.state)
        for output in fn.outputs:
            for tag, word, expected in (
                    ("b", "starts", fn.output(output, levels, event.state) * vdd),
                    ("e", "ends", fn.output(output, after, state) * vdd)):
                seen = measured[f"{tag}{index}_{output.lower()}"]
                if abs(seen - expected) > 0.1 * vdd:
                    raise CharacterizeError(f"{event.cell} {event.pin} {event.edge} from "
                                            f"{fn.when(levels, event.state)}: {output} {word} "
                                            f"at {seen:.3f} V, not {expected:g} V")
        elapsed = measured[f"t{index}"] - (CAPACITANCE_START_NS + 0.0005) * 1e-9
        if elapsed <= 0:
            raise CharacterizeError(f"{event.cell} {event.pin}: the pin crossed before the "
                                    "current began")
        result[event] = CAPACITANCE_CURRENT_UA * 1e-6 * elapsed / vdd * 1e12
    return result


def capacitance_rows(liberty: Path, figures: dict[Event, float]) -> list[Row]:
    """The largest charge over swing of each pin and edge against the
    Liberty's rise_capacitance and fall_capacitance, and their mean against
    its capacitance."""
    largest: dict[tuple[str, str], dict[str, float]] = {}
    for event, value in figures.items():
        edges = largest.setdefault((event.cell, event.pin), {})
        edges[event.edge] = max(edges.get(event.edge, value), value)
    rows = []
    for (cell, pin), edges in sorted(largest.items()):
        if set(edges) != {"rise", "fall"}:
            raise CharacterizeError(f"{cell} {pin}: the second source has no "
                                    f"{'rise' if 'rise' not in edges else 'fall'}")
        rise, fall = kitlib.edge_capacitance(liberty, cell, pin)
        mean = kitlib.capacitance(liberty, cell, pin)
        for item, ours, other in ((f"{cell} {pin} rise", rise, edges["rise"]),
                                  (f"{cell} {pin} fall", fall, edges["fall"]),
                                  (f"{cell} {pin}", mean, (edges["rise"] + edges["fall"]) / 2)):
            rows.append(Row("capacitance", item, ours * 1e3, other * 1e3,
                            CAPACITANCE_TOLERANCE, "fF"))
    return rows


# ---- internal energy: supply charge less the load's charge ---------------------

def energy_deck(corner: Corner, fn: Function, arc, slew: float, load: float,
                netlist: str, ports: list[str]) -> tuple[str, list[str]]:
    vdd, window = corner.vdd, ENERGY_WINDOW_NS
    full = slew / 0.6                       # straight ramp, 20 to 80 percent in slew
    first, second = 2.0, 2.0 + window
    side = dict(arc.sides[0])
    nets = {p: f"in_{p}" for p in fn.inputs} | {o: f"out_{o}" for o in fn.outputs}
    lines = header(f"internal energy of {fn.cell} {arc.pin} to {arc.output}", corner,
                   {fn.cell: netlist}, [fn.cell])
    for pin in fn.inputs:
        if pin == arc.pin:
            lines.append(f"Vin {nets[pin]} 0 pwl(0 0 {first:g}n 0 {first + full:.6g}n {vdd:g} "
                         f"{second:g}n {vdd:g} {second + full:.6g}n 0)")
        else:
            lines.append(f"Vside_{pin} {nets[pin]} 0 {side[pin] * vdd:g}")
    lines.append(f"X1 {connect(fn.cell, ports, nets)} {fn.cell}")
    for output in fn.outputs:
        if output == arc.output:
            lines += [f"Vload {nets[output]} loaded 0", f"Cload loaded 0 {load:g}p"]
        else:
            lines.append(f"C_{output} {nets[output]} 0 {load:g}p")
    names = []
    for tag, begin in (("up", first), ("down", second)):
        lines.append(f".meas tran supply_{tag} integ i(vdd) from={begin:g}n to={begin + window:g}n")
        lines.append(f".meas tran load_{tag} integ i(vload) from={begin:g}n to={begin + window:g}n")
        names += [f"supply_{tag}", f"load_{tag}"]
    for tag, at in (("0", first), ("1", second), ("2", second + window)):
        lines.append(f".meas tran still_{tag} find i(vdd) at={at - 0.05:g}n")
        names.append(f"still_{tag}")
    lines += [f".tran 2p {second + window:g}n 0 5p", ".end", ""]
    return "\n".join(lines), names


def energies(corner: Corner, sense: str, measured: dict[str, float]) -> dict[str, float]:
    """Internal energy in pJ of the output's rise and fall: the supply's
    charge less the charge that went into the load, less leakage, times vdd."""
    vdd, window = corner.vdd, ENERGY_WINDOW_NS * 1e-9
    result = {}
    for tag, before, after in (("up", "still_0", "still_1"), ("down", "still_1", "still_2")):
        supplied = -measured[f"supply_{tag}"]
        stored = max(measured[f"load_{tag}"], 0.0)
        leak = -(measured[before] + measured[after]) / 2 * window
        energy = vdd * (supplied - stored - leak) * 1e12
        output_rises = (tag == "up") == (sense == "positive_unate")
        result["rise" if output_rises else "fall"] = energy
    return result


def energy_rows(liberty: Path, fn: Function, arc, figures: dict[str, float]) -> list[Row]:
    rows = []
    for edge in ("rise", "fall"):
        table = kitlib.power(liberty, fn.cell, arc.output, f"{edge}_power", arc.pin, arc.when)
        i, j = ENERGY_POINT
        rows.append(Row("energy", f"{fn.cell} {arc.pin} to {arc.output} {edge}_power "
                        f"{table.slews[i]:g} ns {table.loads[j] * 1e3:g} fF",
                        table.values[i][j], figures[edge], ENERGY_TOLERANCE, "pJ"))
    return rows


# ---- C-element arcs at one table point ----------------------------------------

@dataclass(frozen=True)
class Switch:
    """One output edge of a C-element arc, from one held state."""
    cell: str
    pin: str
    output: str
    edge: str                                  # of the output
    when: str | None                           # of the arc's timing group
    levels: tuple[tuple[str, int], ...]        # inputs before the edge
    start: str                                 # held state, as a Liberty when
    slew: float                                # ns
    load: float                                # pF

    @property
    def arc(self) -> str:
        return f"{self.cell} {self.pin} to {self.output}"


def switches(liberty: Path, fns: dict[str, Function]) -> list[Switch]:
    """Every held state of each arc in ARCS that the function source lists,
    at ARC_POINT of the arc's delay table."""
    chosen = []
    for cell, pin, edge in ARCS:
        fn = fns[cell]
        arc = next((a for a in fn.arcs() if a.pin == pin and a.edge == edge), None)
        if arc is None:
            raise CharacterizeError(f"{cell}: its function source has no {edge} of the output "
                                    f"from {pin}")
        table = kitlib.arc_table(liberty, cell, arc.output, f"cell_{edge}", pin, arc.when)
        slew, load = table.slews[ARC_POINT[0]], table.loads[ARC_POINT[1]]
        for side, state in zip(arc.sides, arc.states):
            levels = {**dict(side), pin: arc.start}
            levels = {n: levels[n] for n in fn.inputs}
            chosen.append(Switch(cell, pin, arc.output, edge, arc.when, tuple(levels.items()),
                                 fn.when(levels, state), slew, load))
    return chosen


def arc_names(count: int) -> list[str]:
    return [f"{tag}{index}" for index in range(count)
            for tag in ("before", "after", "pin", "middle", "low", "high")]


def arc_deck(corner: Corner, chosen: list[Switch], netlists: dict[str, str],
             ports_of: dict[str, list[str]]) -> tuple[str, list[str]]:
    """Each switch on its own instance, the held state set by an initial
    condition on the output, then one straight ramp of the pin."""
    vdd, edge_at = corner.vdd, ARC_EDGE_NS
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    lines = header("C-element arcs at one table point, from each held state", corner,
                   netlists, [s.cell for s in chosen])
    conditions = []
    for index, switch in enumerate(chosen):
        levels = dict(switch.levels)
        nets = {p: f"a{index}_{p}" for p in levels} | {switch.output: f"q{index}"}
        lines.append(f"* {switch.arc} {switch.edge} from {switch.start}")
        for pin, level in levels.items():
            if pin == switch.pin:
                full = switch.slew / 0.6
                lines.append(f"V{index}_{pin} {nets[pin]} 0 pwl(0 {level * vdd:g} "
                             f"{edge_at:g}n {level * vdd:g} {edge_at + full:.6g}n "
                             f"{(1 - level) * vdd:g})")
            else:
                lines.append(f"V{index}_{pin} {nets[pin]} 0 {level * vdd:g}")
        lines.append(f"X{index} {connect(switch.cell, ports_of[switch.cell], nets)} {switch.cell}")
        lines.append(f"C{index} q{index} 0 {switch.load:g}p")
        conditions.append(f"v(q{index})={vdd if switch.edge == 'fall' else 0:g}")

        pin_edge = "fall" if levels[switch.pin] else "rise"
        output, edge = f"v(q{index})", switch.edge
        lines += [f".meas tran before{index} find {output} at={edge_at - 0.05:g}n",
                  f".meas tran after{index} find {output} at={ARC_STOP_NS - 0.1:g}n",
                  f".meas tran pin{index} when v({nets[switch.pin]})={middle:g} {pin_edge}=1",
                  f".meas tran middle{index} when {output}={middle:g} {edge}=1 td={edge_at:g}n",
                  f".meas tran low{index} when {output}={low:g} {edge}=1 td={edge_at:g}n",
                  f".meas tran high{index} when {output}={high:g} {edge}=1 td={edge_at:g}n"]
    lines.append(".ic " + " ".join(conditions))
    lines += [f".tran 2p {ARC_STOP_NS:g}n 0 5p", ".end", ""]
    return "\n".join(lines), arc_names(len(chosen))


def held_before(corner: Corner, chosen: list[Switch], measured: dict[str, float]) -> None:
    for index, switch in enumerate(chosen):
        level = corner.vdd if switch.edge == "fall" else 0.0
        seen = measured.get(f"before{index}")
        if seen is not None and abs(seen - level) > HELD * corner.vdd:
            raise CharacterizeError(f"{switch.arc} {switch.edge} from {switch.start}: "
                                    f"{switch.output} is at {seen:.3f} V before the edge, "
                                    f"not {level:g} V")


def arc_measures(corner: Corner, chosen: list[Switch], output: str) -> dict[str, float]:
    """The measures of the arc deck. Where ngspice failed one, an output that
    did not hold its state is named first, because the missed crossing
    follows from it."""
    try:
        return ngspice.measures(output, arc_names(len(chosen)))
    except SpiceError as error:
        held_before(corner, chosen, ngspice.printed(output))
        raise CharacterizeError(f"C-element arcs: {error}") from None


def arc_figures(corner: Corner, chosen: list[Switch], measured: dict[str, float]
                ) -> dict[Switch, tuple[float, float]]:
    """Delay and slew in ns of each switch; an output off its rail before
    the edge or at the end, or a crossing ahead of the edge, stops the check."""
    vdd, begun, result = corner.vdd, ARC_EDGE_NS * 1e-9, {}
    held_before(corner, chosen, measured)
    for index, switch in enumerate(chosen):
        level = vdd if switch.edge == "rise" else 0.0
        seen = measured[f"after{index}"]
        if abs(seen - level) > HELD * vdd:
            raise CharacterizeError(f"{switch.arc} {switch.edge} from {switch.start}: "
                                    f"{switch.output} is at {seen:.3f} V at the end, "
                                    f"not {level:g} V")
        times = {tag: measured[f"{tag}{index}"] for tag in ("pin", "middle", "low", "high")}
        early = [tag for tag, at in times.items() if at <= begun]
        if early:
            raise CharacterizeError(f"{switch.arc} {switch.edge} from {switch.start}: "
                                    f"{', '.join(early)} crossed before the edge began")
        result[switch] = ((times["middle"] - times["pin"]) * 1e9,
                          abs(times["high"] - times["low"]) * 1e9)
    return result


def arc_rows(liberty: Path, figures: dict[Switch, tuple[float, float]]) -> list[Row]:
    """Delay and slew of the slowest held state of each arc against the
    Liberty at the simulated point."""
    by_arc: dict[tuple, list[Switch]] = {}
    for switch in figures:
        key = (switch.cell, switch.pin, switch.output, switch.edge, switch.when)
        by_arc.setdefault(key, []).append(switch)
    rows, (i, j) = [], ARC_POINT
    for (cell, pin, output, edge, when), chosen in by_arc.items():
        slowest = max(chosen, key=lambda s: figures[s][0])
        for kind, value in zip((f"cell_{edge}", f"{edge}_transition"), figures[slowest]):
            table = kitlib.arc_table(liberty, cell, output, kind, pin, when)
            if not (math.isclose(table.slews[i], slowest.slew, rel_tol=1e-6)
                    and math.isclose(table.loads[j], slowest.load, rel_tol=1e-6)):
                raise kitlib.LibertyError(
                    f"{liberty.name}:{cell}/{output}/{kind} of {pin} has {table.slews[i]:g} ns "
                    f"and {table.loads[j]:g} pF at {ARC_POINT}, where {slowest.slew:g} ns "
                    f"and {slowest.load:g} pF were simulated")
            rows.append(Row("arc", f"{slowest.arc} {kind} from {slowest.start}",
                            table.values[i][j] * 1e3, value * 1e3, ARC_TOLERANCE, "ps"))
    return rows


# ---- leakage: a long transient of every still state -------------------------

def still_deck(corner: Corner, fns: list[Function], netlists: dict[str, str],
               ports_of: dict[str, list[str]]) -> tuple[str, list[str], list[tuple[str, str]],
                                                        list[tuple[str, float]]]:
    """Every still state of the function source on its own supply, a held
    state set by an initial condition on its output."""
    vdd = corner.vdd
    lines = header("leakage of every still state, averaged over a transient", corner,
                   netlists, [f.cell for f in fns])
    names, labels, conditions, expected = [], [], [], []
    index = 0
    for fn in fns:
        for levels, state in fn.states():
            nets = {p: f"s{index}_{p}" for p in fn.inputs} | \
                   {o: f"o{index}_{o}" for o in fn.outputs}
            supply = {p: f"vp{index}" for p in ("VPWR", "VPB")}
            lines.append(f"Vp{index} vp{index} 0 {vdd:g}")
            for pin in fn.inputs:
                lines.append(f"Vs{index}_{pin} {nets[pin]} 0 {levels[pin] * vdd:g}")
            lines.append(f"X{index} {connect(fn.cell, ports_of[fn.cell], nets | supply)} "
                         f"{fn.cell}")
            for output in fn.outputs:
                level = fn.output(output, levels, state) * vdd
                if state is not None:
                    conditions.append(f"v({nets[output]})={level:g}")
                name = f"held{index}_{output.lower()}"
                lines.append(f".meas tran {name} find v({nets[output]}) at={LEAKAGE_NS - 1:g}n")
                names.append(name)
                expected.append((name, level))
            lines.append(f".meas tran still{index} avg i(vp{index}) from={LEAKAGE_NS / 2:g}n "
                         f"to={LEAKAGE_NS:g}n")
            names.append(f"still{index}")
            labels.append((fn.cell, fn.when(levels, state)))
            index += 1
    if conditions:
        lines.append(".ic " + " ".join(conditions))
    lines += [f".tran {LEAKAGE_NS / 1000:g}n {LEAKAGE_NS:g}n", ".end", ""]
    return "\n".join(lines), names, labels, expected


def held(corner: Corner, expected: list[tuple[str, float]], measured: dict[str, float]) -> None:
    """Every output of the leakage transient still at its state's level."""
    for name, level in expected:
        if abs(measured[name] - level) > 0.1 * corner.vdd:
            raise CharacterizeError(f"leakage transient: {name} is at {measured[name]:.3f} V, "
                                    f"not {level:g} V")


def leakage_rows(corner: Corner, liberty: Path, labels: list[tuple[str, str]],
                 measured: dict[str, float]) -> list[Row]:
    rows = []
    for index, (cell, when) in enumerate(labels):
        states = kitlib.leakage(liberty, cell)
        if when not in states:
            raise kitlib.LibertyError(f"{cell} has no leakage state {when} in {liberty.name}")
        transient = -measured[f"still{index}"] * corner.vdd * 1e9
        rows.append(Row("leakage", f"{cell} {when}", states[when], transient,
                        LEAKAGE_TOLERANCE, "nW"))
    return rows


def swapped(rows: list[Row]) -> list[str]:
    """States that miss their own second source but lie within the bound of
    another state's; states closer than the bound can't be told apart."""
    wrong = []
    for row in rows:
        if row.passed:
            continue
        cell = row.item.split()[0]
        for other in rows:
            if other is row or other.item.split()[0] != cell or other.other == 0:
                continue
            if abs(row.ours - other.other) / abs(other.other) <= row.tolerance:
                wrong.append(row.item)
                break
    return wrong


# ---- run ---------------------------------------------------------------------

def typical(corners: list[Corner]) -> Corner:
    for corner in corners:
        if corner.process == "tt":
            return corner
    raise CharacterizeError("the limits file has no typical corner")


def packed(chosen: list, size: int = DECK_LIMIT) -> list[list]:
    return [chosen[k:k + size] for k in range(0, len(chosen), size)]


@dataclass
class Second:
    """Figures of the own decks, which the Liberty is held against."""
    corner: Corner
    energy: Function
    arc: function.Arc
    energies: dict[str, float]
    labels: list[tuple[str, str]]
    leakage: dict[str, float]
    capacitances: dict[Event, float]
    arcs: dict[Switch, tuple[float, float]]


def logic_cells() -> dict[str, Function]:
    own = {c: function.load(c) for c in ch.library_cells()}
    return {c: fn for c, fn in own.items() if fn.inputs and fn.outputs}


def second_sources(folder: Path, extracted: Path, liberty: Path, workers: int = 2,
                   kit: Deck | None = None, kit_cells: dict[str, Function] | None = None
                   ) -> tuple[Second, dict[str, float] | None]:
    """Runs the own decks at tt, and the kit deck beside them where one is given."""
    corner = typical(ch.corners())
    logic = logic_cells()
    cells = {**(kit_cells or {}), **logic}
    netlists = {c: str((extracted / f"{c}.spice").resolve()) for c in cells}
    ports_of = {c: ch.ports(Path(netlists[c]), c) for c in cells}

    energy = logic[ENERGY_CELL]
    arc = next(a for a in energy.arcs() if a.pin == ENERGY_PIN)
    grid = kitlib.power(liberty, ENERGY_CELL, arc.output, "rise_power", arc.pin, arc.when)
    slew, load = grid.slews[ENERGY_POINT[0]], grid.loads[ENERGY_POINT[1]]
    batches = packed([e for fn in logic.values() for e in events(fn)])
    chosen = switches(liberty, logic)
    arc_text, _ = arc_deck(corner, chosen, netlists, ports_of)
    still_text, still_names, labels, levels = still_deck(
        corner, [logic[c] for c in LEAKAGE_CELLS], netlists, ports_of)
    decks = {"energy": energy_deck(corner, energy, arc, slew, load, netlists[ENERGY_CELL],
                                   ports_of[ENERGY_CELL]),
             "leakage": (still_text, still_names)}
    for number, batch in enumerate(batches):
        decks[f"charge.{number}"] = charge_deck(corner, batch, logic, netlists, ports_of)

    with ProcessPoolExecutor(max_workers=workers) as pool:
        kit_run = None
        if kit is not None:
            kit_run = pool.submit(ch.run, kit, str(folder), {c: f.outputs for c, f in
                                                             cells.items()}, ports_of)
        futures = {name: pool.submit(simulate, folder / corner.name, name, text, names)
                   for name, (text, names) in decks.items()}
        arc_run = pool.submit(transcript, folder / corner.name, "arcs", arc_text)
        measured = {name: future.result() for name, future in futures.items()}
        arc_output = arc_run.result()
        kit_measured = kit_run.result() if kit_run else None

    held(corner, levels, measured["leakage"])
    capacitances = {}
    for number, batch in enumerate(batches):
        capacitances |= charges(corner, batch, logic, measured[f"charge.{number}"])
    arcs = arc_figures(corner, chosen, arc_measures(corner, chosen, arc_output))
    second = Second(corner, energy, arc, energies(corner, arc.sense, measured["energy"]),
                    labels, measured["leakage"], capacitances, arcs)
    return second, kit_measured


def own_rows(liberty: Path, second: Second) -> list[Row]:
    rows = energy_rows(liberty, second.energy, second.arc, second.energies)
    leakage = leakage_rows(second.corner, liberty, second.labels, second.leakage)
    rows += leakage
    for item in swapped(leakage):
        rows.append(Row("leakage", f"{item} nearer another state", 0, 0, 0, "", wrong=True))
    rows += capacitance_rows(liberty, second.capacitances)
    return rows + arc_rows(liberty, second.arcs)


def run_all(folder: Path, extracted: Path, liberty: Path, workers: int = 2) -> list[Row]:
    corner = typical(ch.corners())
    kit = {c: kit_function(c) for c in KIT_CELLS}
    netlists = {c: str((extracted / f"{c}.spice").resolve()) for c in kit}
    probes = []
    for cell, fn in kit.items():
        slew, load = kit_point(cell, fn)
        probes += point_probes(fn, slew, load)
    point = Deck("crosscheck.points", corner, "table", tuple(probes),
                 tuple((c, netlists[c]) for c in kit))
    second, measured = second_sources(folder, extracted, liberty, workers, point, kit)

    figures = ch.table_figures(point, measured)
    rows = []
    for cell, fn in kit.items():
        rows += kit_rows(fn, {k: v for k, v in figures.items() if k[0] == cell})
    return rows + own_rows(liberty, second)


def report(rows: list[Row]) -> str:
    lines = [f"{'check':<12} {'item':<54} {'ours':>10} {'other':>10} {'error':>7} {'limit':>6}"]
    for row in rows:
        error = f"{row.error * 100:6.1f}%" if row.other else "   n/a"
        mark = "" if row.passed else "  MISS"
        lines.append(f"{row.check:<12} {row.item:<54} {row.ours:>10.4g} {row.other:>10.4g} "
                     f"{error} {row.tolerance * 100:5.0f}% {row.unit}{mark}")
    missed = sum(1 for r in rows if not r.passed)
    lines.append(f"{len(rows) - missed} of {len(rows)} within tolerance")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mabrik.studies.crosscheck")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "crosscheck")
    parser.add_argument("--extracted", type=Path, default=ch.EXTRACTED)
    parser.add_argument("--liberty", type=Path,
                        default=ROOT / "build" / "liberty" / "mabrik__tt_025C_1v80.lib")
    arguments = parser.parse_args(argv)
    try:
        rows = run_all(arguments.runs, arguments.extracted, arguments.liberty)
    except (CharacterizeError, kitlib.LibertyError, function.FunctionError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0 if all(r.passed for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
