# ----------------------------------------------------------------------------
# boundary.py   nwell edge that balances mab_inv_4 at 100 fF
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from mabrik.base import ngspice
from mabrik.base.ngspice import MODELS, SpiceError
from mabrik.base.template import Template

LOAD_FF = 100
RAMP_PS = 100 / 0.6          # full swing of a 100 ps 20 to 80 percent ramp
PERIOD_NS = 4
FINGERS = 2


class StudyError(Exception):
    pass


# ---- sweep -----------------------------------------------------------------

def sweep(t: Template, first: int, last: int, step: int) -> list[tuple[int, int, int]]:
    """(nwell edge, nfet width, pfet width) in nm, fingers filling their regions."""
    if step <= 0 or last < first:
        raise StudyError(f"empty sweep from {first} to {last} by {step} nm")
    points = []
    for nwell in range(first, last + 1, step):
        wn, wp = t.widths_at(nwell)
        if min(wn, wp) < t.devices.min_width:
            raise StudyError(f"nwell edge {nwell} nm leaves a device under the least width")
        points.append((nwell, wn, wp))
    return points


# ---- deck ------------------------------------------------------------------

def inverter(index: int, wn: float, wp: float, drain: float, source: float) -> list[str]:
    lines = []
    for finger in range(FINGERS):
        for kind, width, supply, model in (("N", wn, "0", "sky130_fd_pr__nfet_01v8_lvt"),
                                           ("P", wp, "vdd", "sky130_fd_pr__pfet_01v8")):
            lines.append(f"X{kind}{index}_{finger} y{index} a {supply} {supply} {model} "
                         f"w={width:.3f} l=0.15 ad={drain * width / 2:.4f} "
                         f"as={source * width:.4f} pd={drain + 2 * width:.3f} "
                         f"ps={2 * source + width:.3f}")
    return lines + load(index)


def load(index: int) -> list[str]:
    return [f"C{index} y{index} 0 {LOAD_FF}f",
            f".meas tran fall{index} trig v(a) val=0.9 rise=1 targ v(y{index}) val=0.9 fall=1",
            f".meas tran rise{index} trig v(a) val=0.9 fall=1 targ v(y{index}) val=0.9 rise=1"]


def header(title: str) -> list[str]:
    ramp = RAMP_PS / 1000
    fall_at = 0.5 + PERIOD_NS / 2
    return [f"* {title}", f".lib {MODELS} tt", ".option scale=1e-6 klu", ".temp 25",
            "Vdd vdd 0 1.8",
            f"Va a 0 pwl(0 0 0.5n 0 {0.5 + ramp:.4f}n 1.8 {fall_at:.4f}n 1.8 "
            f"{fall_at + ramp:.4f}n 0)"]


def strips(t: Template) -> tuple[float, float]:
    """Shared drain strip between the gates, and the outer source strips, in um."""
    drain = (t.rules.licon_size + 2 * t.rules.licon_gate_spacing) / 1000
    source = (t.rules.licon_diff_enclosure + t.rules.licon_size + t.rules.licon_gate_spacing) / 1000
    return drain, source


def deck(t: Template, points) -> str:
    drain, source = strips(t)
    lines = header(f"boundary study of mab_inv_4 at {LOAD_FF} fF")
    for index, (_, wn, wp) in enumerate(points):
        lines += inverter(index, wn / 1000, wp / 1000, drain, source)
    lines += [f".tran 1p {PERIOD_NS + 1}n", ".end"]
    return "\n".join(lines) + "\n"


# ---- results ---------------------------------------------------------------

def delays(output: str, count: int) -> list[tuple[float, float]]:
    """Rise and fall delay in ps of each point, from ngspice's printed measures."""
    names = [f"{edge}{i}" for i in range(count) for edge in ("rise", "fall")]
    try:
        found = ngspice.measures(output, names)
    except SpiceError as error:
        raise StudyError(str(error)) from None
    for name, value in found.items():
        if not 0 < value < PERIOD_NS * 1e-9:
            raise StudyError(f"measure {name} = {value} s lies outside the run")
    return [(found[f"rise{i}"] * 1e12, found[f"fall{i}"] * 1e12) for i in range(count)]


def balance(edges: list[int], results: list[tuple[float, float]], grid: int) -> int:
    """First edge where rise minus fall changes sign, interpolated, down to the grid."""
    if len(edges) != len(results) or len(edges) < 2:
        raise StudyError("a balance needs at least two points")
    differences = [rise - fall for rise, fall in results]
    for (a, da), (b, db) in zip(zip(edges, differences), zip(edges[1:], differences[1:])):
        if da == 0:
            return a - a % grid
        if (da < 0) != (db < 0) or db == 0:
            edge = a + (b - a) * da / (da - db)
            return int(edge) - int(edge) % grid
    raise StudyError("rise and fall do not cross in the sweep")


# ---- run -------------------------------------------------------------------

def simulate(out: Path, name: str, text: str) -> str:
    try:
        return ngspice.run(out, name, text)
    except SpiceError as error:
        raise StudyError(str(error)) from None


def run(t: Template, out: Path, first: int, last: int, step: int) -> tuple[list, int]:
    points = sweep(t, first, last, step)
    results = delays(simulate(out, "study", deck(t, points)), len(points))
    edge = balance([p[0] for p in points], results, t.grid.manufacturing)
    return list(zip(points, results)), edge


# ---- cross-check -----------------------------------------------------------

def cross_check(t: Template, out: Path, extracted: Path) -> dict[str, tuple[float, float]]:
    """Rise and fall at 100 fF of the study's inverter at the template's nwell
    edge, of the extracted mab_inv_4 and of the extracted sky130_fd_sc_hd__inv_4,
    all driven and measured as in the study."""
    (_, wn, wp), = sweep(t, t.wells.nwell_bottom, t.wells.nwell_bottom, 1)
    drain, source = strips(t)
    cells = ["mab_inv_4", "sky130_fd_sc_hd__inv_4"]
    lines = header("cross-check of the boundary study")
    for cell in cells:
        netlist = extracted / f"{cell}.spice"
        if not netlist.exists():
            raise StudyError(f"no extracted netlist {netlist}")
        lines.append(f".include {netlist.resolve()}")
    lines += inverter(0, wn / 1000, wp / 1000, drain, source)
    for index, cell in enumerate(cells, start=1):
        lines += [f"X{index} a 0 0 vdd vdd y{index} {cell}"] + load(index)
    lines += [f".tran 1p {PERIOD_NS + 1}n", ".end"]
    results = delays(simulate(out, "cross_check", "\n".join(lines) + "\n"), 3)
    return dict(zip(["study"] + cells, results))


def report(rows, edge: int) -> str:
    lines = [f"{'nwell_um':>9} {'wn_um':>6} {'wp_um':>6} {'rise_ps':>8} {'fall_ps':>8} "
             f"{'rise/fall':>9}"]
    for (nwell, wn, wp), (rise, fall) in rows:
        lines.append(f"{nwell / 1000:9.3f} {wn / 1000:6.3f} {wp / 1000:6.3f} {rise:8.1f} "
                     f"{fall:8.1f} {rise / fall:9.3f}")
    lines.append(f"balanced at nwell edge {edge / 1000:.3f} um")
    return "\n".join(lines)
