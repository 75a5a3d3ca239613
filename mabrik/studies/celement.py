# ----------------------------------------------------------------------------
# celement.py   hold and state bench of the C-elements
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from mabrik.base import ngspice
from mabrik.base.ngspice import SpiceError

HOLD_S = 100e-6
AGREE_S = 2e-6
RAMP_S = 100e-12 / 0.6       # full swing of a 100 ps 20 to 80 percent ramp
SETTLE_S = 50e-9
SAMPLE_S = 1e-6
BEFORE_EDGE_S = 1e-9
MAX_STEP_S = 20e-9
LOAD_FF = 5
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
WAVES = "celement.txt"


class BenchError(Exception):
    pass


# ---- cell kinds ------------------------------------------------------------

@dataclass(frozen=True)
class Kind:
    inputs: tuple[str, ...]
    output: str
    drive: Callable[[dict[str, int]], int | None]
    sequence: tuple[tuple[dict[str, int], float], ...]


def c2_drive(levels: dict[str, int]) -> int | None:
    """Level the inputs force on Q, or None where the keeper holds it."""
    return levels["A"] if levels["A"] == levels["B"] else None


C2 = Kind(
    inputs=("A", "B"),
    output="Q",
    drive=c2_drive,
    sequence=(
        ({"A": 0, "B": 0}, AGREE_S),
        ({"A": 1, "B": 0}, HOLD_S),
        ({"A": 0, "B": 0}, AGREE_S),
        ({"A": 0, "B": 1}, HOLD_S),
        ({"A": 1, "B": 1}, AGREE_S),
        ({"A": 0, "B": 1}, HOLD_S),
        ({"A": 1, "B": 1}, AGREE_S),
        ({"A": 1, "B": 0}, HOLD_S),
        ({"A": 0, "B": 0}, AGREE_S),
    ),
)


def c2r_drive(levels: dict[str, int]) -> int | None:
    """As mab_c2_2, except that R at 1 forces Q to 0."""
    return 0 if levels["R"] else c2_drive(levels)


# Reset is asserted at every input state and released at each. It is asserted
# three times with Q at 1: with the inputs disagreeing both ways, and with
# both inputs high, one of which falls before the release.
C2R = Kind(
    inputs=("A", "B", "R"),
    output="Q",
    drive=c2r_drive,
    sequence=(
        ({"A": 0, "B": 0, "R": 1}, AGREE_S),
        ({"A": 1, "B": 0, "R": 1}, AGREE_S),
        ({"A": 1, "B": 1, "R": 1}, AGREE_S),
        ({"A": 1, "B": 1, "R": 0}, AGREE_S),
        ({"A": 0, "B": 1, "R": 0}, HOLD_S),
        ({"A": 0, "B": 1, "R": 1}, AGREE_S),
        ({"A": 0, "B": 1, "R": 0}, HOLD_S),
        ({"A": 1, "B": 1, "R": 0}, AGREE_S),
        ({"A": 1, "B": 0, "R": 0}, HOLD_S),
        ({"A": 1, "B": 0, "R": 1}, AGREE_S),
        ({"A": 1, "B": 0, "R": 0}, HOLD_S),
        ({"A": 1, "B": 1, "R": 0}, AGREE_S),
        ({"A": 0, "B": 1, "R": 0}, HOLD_S),
        ({"A": 0, "B": 0, "R": 0}, AGREE_S),
        ({"A": 0, "B": 0, "R": 1}, AGREE_S),
        ({"A": 0, "B": 0, "R": 0}, AGREE_S),
        ({"A": 1, "B": 0, "R": 0}, HOLD_S),
        ({"A": 1, "B": 1, "R": 0}, AGREE_S),
        ({"A": 1, "B": 1, "R": 1}, AGREE_S),
        ({"A": 0, "B": 1, "R": 1}, AGREE_S),
        ({"A": 0, "B": 1, "R": 0}, HOLD_S),
        ({"A": 0, "B": 0, "R": 0}, AGREE_S),
    ),
)

KINDS = {"mab_c2_2": C2, "mab_c2r_2": C2R}


# ---- phases ----------------------------------------------------------------

@dataclass(frozen=True)
class Phase:
    start: float
    end: float
    levels: dict[str, int]
    state: int
    hold: bool


def phases(kind: Kind) -> list[Phase]:
    """Phases with the state that the cell's function gives, not the simulation."""
    result = []
    start, state, previous = 0.0, None, None
    for levels, length in kind.sequence:
        if sorted(levels) != sorted(kind.inputs):
            raise BenchError(f"phase at {start * 1e6:g} us sets {sorted(levels)}, "
                             f"not the inputs {sorted(kind.inputs)}")
        # Two inputs that change together pass through an unknown middle state,
        # so every edge must change exactly one input.
        if previous is not None and sum(levels[n] != previous[n] for n in levels) != 1:
            raise BenchError(f"phase at {start * 1e6:g} us changes other than one input")
        forced = kind.drive(levels)
        if forced is None and state is None:
            raise BenchError("the first phase leaves the state unknown")
        state = state if forced is None else forced
        result.append(Phase(start, start + length, dict(levels), state, forced is None))
        start, previous = start + length, levels
    return result


def samples(phase: Phase) -> list[float]:
    """Every microsecond after the settle window, and just before the next edge."""
    first, last = phase.start + SETTLE_S, phase.end - BEFORE_EDGE_S
    if last <= first:
        raise BenchError(f"phase at {phase.start * 1e6:g} us is shorter than its settle window")
    times = [first]
    step = 1
    while phase.start + step * SAMPLE_S < last:
        times.append(phase.start + step * SAMPLE_S)
        step += 1
    return times + [last]


# ---- deck ------------------------------------------------------------------

def prefix(cell: str) -> str:
    return cell.removeprefix("mab_")


def ports(netlist: str, cell: str) -> list[str]:
    try:
        return ngspice.subcircuit(netlist, cell)[0]
    except SpiceError as error:
        raise BenchError(str(error)) from None


def source(name: str, net: str, levels: list[tuple[float, int]], vdd: float) -> str:
    points = [(0.0, levels[0][1] * vdd)]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        if after != before:
            points += [(time, before * vdd), (time + RAMP_S, after * vdd)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"V{name} {net} 0 pwl({text})"


def instance(cell: str, kind: Kind, cell_ports: list[str], vdd: float) -> list[str]:
    tag = prefix(cell)
    nets = {}
    for port in cell_ports:
        if port in SUPPLIES:
            nets[port] = SUPPLIES[port]
        elif port in kind.inputs or port == kind.output:
            nets[port] = f"{port.lower()}_{tag}"
        else:
            raise BenchError(f"{cell} has a port {port} that the bench does not drive")
    missing = [p for p in kind.inputs + (kind.output,) if p not in nets]
    if missing:
        raise BenchError(f"{cell} has no port {', '.join(missing)}")

    steps = phases(kind)
    lines = [source(f"{name.lower()}_{tag}", nets[name],
                    [(p.start, p.levels[name]) for p in steps], vdd) for name in kind.inputs]
    lines.append(f"X{tag} {' '.join(nets[p] for p in cell_ports)} {cell}")
    lines.append(f"C{tag} {nets[kind.output]} 0 {LOAD_FF}f")
    return lines


def output(cell: str, kind: Kind) -> str:
    return f"{kind.output.lower()}_{prefix(cell)}"


def stop(cells: list[str]) -> float:
    return max(phases(KINDS[c])[-1].end for c in cells)


def deck(cells: list[str], header: Path, netlist: Path, vdd: float) -> str:
    text = netlist.read_text()
    lines = ["* celement bench", f".include {header}", f".include {netlist}", "",
             f"Vdd vdd 0 {vdd:g}"]
    for cell in cells:
        lines += [""] + instance(cell, KINDS[cell], ports(text, cell), vdd)
    probes = " ".join(f"v({output(c, KINDS[c])})" for c in cells)
    lines += ["", f".tran 1n {stop(cells):.6e} 0 {MAX_STEP_S:.6e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "run", f"wrdata {WAVES} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- waveforms -------------------------------------------------------------

def waveforms(path: Path, nodes: list[str], end: float) -> tuple[list[float], dict[str, list[float]]]:
    try:
        return ngspice.vectors(path, nodes, end)
    except SpiceError as error:
        raise BenchError(str(error)) from None


def value_at(times: list[float], values: list[float], time: float) -> float:
    low, high = 0, len(times) - 1
    if not times[0] <= time <= times[high]:
        raise BenchError(f"no waveform at {time * 1e6:g} us")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


# ---- figures ---------------------------------------------------------------

def resolved(times: list[float], steps: list[Phase]) -> None:
    """Every hold must have its points no further apart than the bound on the step."""
    for phase in steps:
        if not phase.hold:
            continue
        inside = [phase.start] + [t for t in times if phase.start < t < phase.end] + [phase.end]
        widest = max(b - a for a, b in zip(inside, inside[1:]))
        if widest > MAX_STEP_S * 1.01:
            raise BenchError(f"too few points in the hold at {phase.start * 1e6:g} us, "
                             f"with a step of {widest * 1e9:.4g} ns")


def droop_mv(times: list[float], values: list[float], steps: list[Phase], vdd: float) -> float:
    """Largest excursion of Q from its held rail over every whole hold phase."""
    worst = None
    for phase in steps:
        if not phase.hold:
            continue
        inside = [v for t, v in zip(times, values) if phase.start < t < phase.end]
        levels = inside + [value_at(times, values, t) for t in (phase.start, phase.end)]
        excursion = vdd - min(levels) if phase.state else max(levels)
        worst = excursion if worst is None else max(worst, excursion)
    if worst is None:
        raise BenchError("the sequence has no hold phase")
    return worst * 1000


def errors(times: list[float], values: list[float], steps: list[Phase], vdd: float) -> int:
    """Sample points where Q is not on the state's side of vdd/2."""
    count = 0
    for phase in steps:
        for time in samples(phase):
            level = value_at(times, values, time)
            if not (level > vdd / 2 if phase.state else level < vdd / 2):
                count += 1
    return count


# ---- run -------------------------------------------------------------------

def simulate(folder: Path, text: str) -> None:
    (folder / WAVES).unlink(missing_ok=True)
    try:
        ngspice.check(ngspice.run(folder, "celement", text))
    except SpiceError as error:
        raise BenchError(str(error)) from None


def figures(folder: Path, cells: list[str], vdd: float) -> dict[str, float]:
    nodes = [output(c, KINDS[c]) for c in cells]
    times, values = waveforms(folder / WAVES, nodes, stop(cells))
    result = {}
    for cell, node in zip(cells, nodes):
        steps = phases(KINDS[cell])
        resolved(times, steps)
        result[f"{prefix(cell)}_droop_mv"] = droop_mv(times, values[node], steps, vdd)
        result[f"{prefix(cell)}_errors"] = errors(times, values[node], steps, vdd)
    return result


def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def checked_seed(header: Path) -> None:
    """A mismatch sample's seed must reach the models through the header."""
    seed = os.environ.get("SIGNOFF_SEED")
    if seed and not re.search(rf"^\s*\.option\s+seed\s*=\s*{re.escape(seed)}\s*$",
                              header.read_text(), re.M | re.I):
        raise BenchError(f"{header} does not set the seed {seed} of SIGNOFF_SEED")


def bench(cells: list[str]) -> dict[str, float]:
    unknown = [c for c in cells if c not in KINDS]
    if not cells or unknown:
        raise BenchError(f"no C-element kind for {', '.join(unknown) or 'an empty cell list'}")
    header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError("SIGNOFF_VDD is not a number") from None
    checked_seed(header)

    folder = Path(setting("SIGNOFF_DIR"))
    simulate(folder, deck(cells, header.resolve(), netlist.resolve(), vdd))
    return figures(folder, cells, vdd)


def main(argv: list[str] | None = None) -> int:
    cells = sys.argv[1:] if argv is None else argv
    try:
        result = bench(cells)
    except BenchError as error:
        print(f"celement: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
