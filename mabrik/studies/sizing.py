# ----------------------------------------------------------------------------
# sizing.py   keeper fight of the C-elements at the slow corner
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path

from mabrik.base import ngspice
from mabrik.base.corners import Corner
from mabrik.base.ngspice import MODELS, SpiceError

TARGET_MARGIN_MV = 300       # stack over keeper at ss with mismatch, design review R10
SEED = 1
SETTLE_NS = 20
RAMP_NS = 0.2
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*?\bw=(\S+)\s+l=(\S+)",
                    re.M | re.I)


class SizingError(Exception):
    pass


# ---- inputs ----------------------------------------------------------------

def ports(netlist: Path, cell: str) -> list[str]:
    try:
        return ngspice.ports(netlist, cell)
    except SpiceError as error:
        raise SizingError(str(error)) from None


def simulate(out: Path, name: str, text: str) -> str:
    try:
        return ngspice.run(out, name, text)
    except SpiceError as error:
        raise SizingError(str(error)) from None


def connect(names: list[str], nets: dict[str, str]) -> str:
    """Port list of an instance; power by name, anything unnamed to ground."""
    supply = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    return " ".join(nets.get(p, supply.get(p, "0")) for p in names)


def header(title: str, netlist: Path, corner: Corner, mismatch: bool,
           seed: int = SEED) -> list[str]:
    # The seed goes in .option: ngspice reseeds from the clock at load time
    # and ignores rndseed from .spiceinit, so runs would not repeat.
    section = f"{corner.process}_mm" if mismatch else corner.process
    return [f"* {title}", f".lib {MODELS} {section}", f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}", f".option klu seed={seed}", f"Vdd vdd 0 {corner.vdd:g}"]


def measures(output: str, names: list[str]) -> dict[str, float]:
    try:
        return ngspice.measures(output, names)
    except SpiceError as error:
        raise SizingError(str(error)) from None


# ---- keeper fight ----------------------------------------------------------

def fight_deck(netlist: Path, cell: str, corner: Corner, samples: int,
               mismatch: bool = True, seed: int = SEED) -> str:
    """Inputs agree against a keeper whose gate is held at the old output.

    The loop is broken at Q by a source, so the state node settles where the
    input stack and the keeper balance. Each instance draws its own mismatch.
    """
    if samples < 1:
        raise SizingError("the fight needs at least one sample")
    names = ports(netlist, cell)
    flip = SETTLE_NS + RAMP_NS
    lines = header(f"keeper fight of {cell} at {corner.name}", netlist, corner, mismatch, seed)
    lines += [f"Vin in 0 pwl(0 {corner.vdd:g} {SETTLE_NS}n {corner.vdd:g} {flip:g}n 0)",
              f"Vq q 0 pwl(0 0 {SETTLE_NS}n 0 {flip:g}n {corner.vdd:g})"]
    for i in range(samples):
        lines.append(f"X{i} {connect(names, {'A': 'in', 'B': 'in', 'Q': 'q'})} {cell}")
        lines.append(f".meas tran low{i} find v(x{i}.qn) at={SETTLE_NS - 1}n")
        lines.append(f".meas tran high{i} find v(x{i}.qn) at={2 * SETTLE_NS - 1}n")
    lines += [f".tran 10p {2 * SETTLE_NS}n", ".end"]
    return "\n".join(lines) + "\n"


def margins(values: dict[str, float], samples: int, vdd: float) -> list[tuple[float, float]]:
    """Margins in mV past half supply of the state node, pulled down and up."""
    half = vdd / 2
    result = []
    for i in range(samples):
        low, high = values[f"low{i}"], values[f"high{i}"]
        for level in (low, high):
            if not -0.1 * vdd <= level <= 1.1 * vdd:
                raise SizingError(f"sample {i}: state node at {level} V lies off the supplies")
        result.append(((half - low) * 1000, (high - half) * 1000))
    return result


def worst(rows: list[tuple[float, float]]) -> tuple[int, str, float]:
    """Least margin over samples and both directions: (sample, direction, mV)."""
    if not rows:
        raise SizingError("no margins to compare")
    candidates = [(value, i, direction) for i, row in enumerate(rows)
                  for direction, value in zip(("down", "up"), row)]
    value, i, direction = min(candidates)
    return i, direction, value


def fight(netlist: Path, cell: str, corner: Corner, samples: int, out: Path,
          mismatch: bool = True, seed: int = SEED) -> list[tuple[float, float]]:
    text = fight_deck(netlist, cell, corner, samples, mismatch, seed)
    names = [f"{kind}{i}" for i in range(samples) for kind in ("low", "high")]
    output = simulate(out, f"fight_{corner.name}", text)
    return margins(measures(output, names), samples, corner.vdd)


# ---- keeper fight by hand --------------------------------------------------

def devices(netlist: Path) -> list[tuple[str, str, str, str, float, float]]:
    """(drain, gate, source, model, w, l) of each device in a flat netlist."""
    text = Path(netlist).read_text()
    return [(d, g, s, model, float(w), float(l))
            for d, g, s, _, model, w, l in DEVICE.findall(text)]


def stack_path(found: list[tuple[str, str, str, str, float, float]]) -> list[tuple]:
    """The nfets in series from qn to VGND, with the keeper and the output left out."""
    nfets = [d for d in found if "nfet" in d[3] and d[1] not in ("Q", "qn")]
    path, node = [], "qn"
    while node != "VGND":
        step = [d for d in nfets if node in (d[0], d[2]) and d not in path]
        if len(step) != 1 or len(path) == len(nfets):
            raise SizingError(f"no single nfet path from qn to VGND at {node} "
                              f"({len(step)} nfets meet it)")
        path.append(step[0])
        node = step[0][2] if step[0][0] == node else step[0][0]
    return path


def estimate_deck(netlist: Path, corner: Corner) -> str:
    """The keeper pfet alone, and the nfet stack alone at a small drain voltage."""
    found = devices(netlist)
    keeper = [d for d in found if d[1] == "Q" and "pfet" in d[3]]
    if len(keeper) != 1:
        raise SizingError(f"{netlist}: expected one keeper pfet, found {len(keeper)}")
    stack = stack_path(found)
    if len(stack) < 2:
        raise SizingError(f"{netlist}: expected a stack of two nfets or more, found {len(stack)}")
    _, _, _, model_p, wp, lp = keeper[0]
    vdd = corner.vdd
    lines = [f"* keeper fight by hand at {corner.name}", f".lib {MODELS} {corner.process}",
             f".temp {corner.temp:g}", f"Vdd vdd 0 {vdd:g}", "Vs s 0 0.02",
             f"XK k 0 vdd vdd {model_p} w={wp:g} l={lp:g}", "Vk k 0 0"]

    # every gate of the stack is high, as A, B and rb are while the stack pulls down
    nodes = ["s"] + [f"m{i}" for i in range(1, len(stack))] + ["0"]
    for i, (_, _, _, model_n, wn, ln) in enumerate(stack, start=1):
        lines.append(f"X{i} {nodes[i - 1]} vdd {nodes[i]} 0 {model_n} w={wn:g} l={ln:g}")
    lines += [".tran 0.1n 2n", ".meas tran keeper find i(Vk) at=1n",
              ".meas tran stack find i(Vs) at=1n", ".end"]
    return "\n".join(lines) + "\n"


def estimate(netlist: Path, corner: Corner, out: Path) -> float:
    """State node level in V when the stack pulls down: keeper current times stack resistance."""
    output = simulate(out, f"estimate_{corner.name}", estimate_deck(netlist, corner))
    values = measures(output, ["keeper", "stack"])
    current, stack_current = abs(values["keeper"]), abs(values["stack"])
    if stack_current == 0:
        raise SizingError("the stack carries no current")
    return current * 0.02 / stack_current


# ---- report ----------------------------------------------------------------

def report(cell: str, corner: Corner, samples: int, seed: int, rows: list[tuple[float, float]],
           nominal: tuple[float, float], estimate_mv: float) -> tuple[str, bool]:
    sample, direction, margin = worst(rows)
    below = margin < TARGET_MARGIN_MV
    lines = [
        f"keeper fight of {cell} at {corner.name} ({corner.process}, {corner.vdd:g} V, "
        f"{corner.temp:g} C), {samples} mismatch samples, seed {seed}",
        f"  least margin      {margin:8.1f} mV  (sample {sample}, pulled {direction}; "
        f"target {TARGET_MARGIN_MV} mV)",
        f"  nominal margins   {nominal[0]:8.1f} mV down, {nominal[1]:.1f} mV up",
        f"  state node low    {corner.vdd / 2 * 1000 - nominal[0]:8.2f} mV simulated, "
        f"{estimate_mv:.2f} mV by keeper current times stack resistance",
    ]
    if below:
        lines.append(f"  margin below target by {TARGET_MARGIN_MV - margin:.1f} mV")
    return "\n".join(lines), not below
