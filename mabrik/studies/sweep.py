# ----------------------------------------------------------------------------
# sweep.py   size sweep of drive cells at 100 fF
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from mabrik.base import ngspice
from mabrik.base.corners import LIMITS, Corner
from mabrik.base.ngspice import SpiceError
from mabrik.characterisation.method import CONFIG
from mabrik.layout import cells, gds
from mabrik.studies import drive100, sizing
from mabrik.studies.drive100 import BenchError, Pair, ResetSide, Side
from mabrik.studies.sizing import SizingError

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
KIT_LEF = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
KIT_SITE_UM = 0.46
KIT_ROW_UM = 2.72
WORKERS = 2

# Same settings as the extraction of signoff extract, read from its Tcl.
EXTRACT = """crashbackups stop
if {{[catch {{
drc off
gds read "{cell}.gds"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class SweepError(Exception):
    pass


# ---- pairs and limits ------------------------------------------------------

def pair_of(name: str) -> Pair:
    """The drive100 pair of an own cell, which states its function and kit cell."""
    for pair in drive100.PAIRS:
        if pair.own == name:
            return pair
    raise SweepError(f"{name} has no pair in the bench drive100")


def limits(cell: str, paths: tuple[Path, ...] = (LIMITS, CONFIG)) -> dict[str, float]:
    """Delay and input ratios of the specification for a cell, by its rows' names,
    and those of its reset pin where it has such rows.

    The locked limits hold the rows of the drive cells and mab_c2_2, the sign-off
    configuration those that the project added for mab_c2r_2.
    """
    short = cell.removeprefix("mab_")
    rows = {}
    try:
        for path in paths:
            rows.update({row["name"]: row
                         for row in tomllib.loads(Path(path).read_text()).get("spec", [])})
        bounds = {"delay": float(rows[f"{short}_delay_ratio"]["max"]),
                  "stretch": float(rows[f"{short}_delay_stretch"]["max"]),
                  "input": float(rows[f"{short}_input_ratio"]["max"])}
        for key in ("delay", "input"):
            row = rows.get(f"{short}_reset_{key}_ratio")
            if row is not None:
                bounds[f"reset_{key}"] = float(row["max"])
        return bounds
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SweepError(f"no limits for {cell} in {', '.join(map(str, paths))}: "
                         f"{error!r}") from None


# ---- variants and extraction -----------------------------------------------

@dataclass(frozen=True)
class Point:
    label: str
    sizes: dict
    overrides: dict


def points(name: str) -> list[Point]:
    """The chosen sizes first, then every point of the cell's SWEEP that differs."""
    module = cells.source(name)
    chosen, tried = getattr(module, "SIZES", None), getattr(module, "SWEEP", None)
    if not isinstance(chosen, dict) or not isinstance(tried, list):
        raise SweepError(f"{name} has no SIZES and SWEEP to sweep")
    result = [Point("chosen", dict(chosen), {})]
    for index, overrides in enumerate(tried, start=1):
        unknown = sorted(set(overrides) - set(chosen))
        if unknown:
            raise SweepError(f"{name} point {index} has no size {', '.join(unknown)}")
        sizes = {**chosen, **overrides}
        if all(sizes != p.sizes for p in result):
            result.append(Point(str(index), sizes, dict(overrides)))
    return result


def variant(name: str, t, point: Point, folder: Path) -> int:
    """Writes the GDS of one point under the cell's own name; returns its width in sites."""
    try:
        cell = cells.build(name, t, **point.overrides)
    except ValueError as error:
        raise SweepError(f"{name} point {point.label}: {error}") from None
    left, _, right, _ = cell.boundary
    sites, rest = divmod(right - left, t.site.width)
    if rest:
        raise SweepError(f"{name} point {point.label} is not a whole number of sites")
    folder.mkdir(parents=True, exist_ok=True)
    gds.write(cell, folder / f"{name}.gds")
    return sites


def extract(folder: Path, cell: str) -> Path:
    (folder / "extract.tcl").write_text(EXTRACT.format(cell=cell))
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                                 "extract.tcl"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SweepError(f"Magic did not run: {error}") from None
    output = result.stdout + result.stderr
    (folder / "extract.log").write_text(output)
    if result.returncode or "SCRIPT FINISHED" not in output or not netlist.exists():
        raise SweepError(f"Magic did not extract {cell}; see {folder / 'extract.log'}")
    text = netlist.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I) \
            or not re.search(r"^X\S*\s.*sky130_fd_pr__", text, re.M):
        raise SweepError(f"{netlist} holds no devices of {cell}")
    return netlist


def kit_sites(cell: str, path: Path = KIT_LEF) -> float:
    """Width of a kit cell in its own sites, from the SIZE of its LEF macro."""
    try:
        width, _ = drive100.macro_size(Path(path), cell)
    except BenchError as error:
        raise SweepError(str(error)) from None
    return width / KIT_SITE_UM


# ---- simulation ------------------------------------------------------------

def simulate(netlist: Path, pair: Pair, kit: Path, corner: Corner,
             out: Path) -> tuple[Side, Side, ResetSide | None]:
    """The cell beside its kit cell in the drive100 deck of their pair, and the
    cell alone with its reset pin switched where the bench has that."""
    try:
        ports = tuple(sizing.ports(netlist, pair.own))
        body = drive100.deck([pair], {pair.own: ports}).split("\n", 1)[1]
        header = sizing.header(f"size sweep of {pair.own} at {corner.name}", netlist, corner,
                               False)[:-1]
        text = "\n".join(header + [f".include {kit.resolve()}", f".param vdd={corner.vdd:g}", body])
        log = ngspice.run(out, "drive100", text)
        own, kit_side = drive100.sides(log, corner.vdd, pair)
        reset = None
        for found in drive100.resets_of([pair]):
            values = drive100.printed(log, drive100.reset_names(found))
            reset = drive100.reset_side(found, values, corner.vdd)
        return own, kit_side, reset
    except (SizingError, SpiceError, BenchError) as error:
        raise SweepError(f"{pair.own} at {corner.name}: {error}") from None


# ---- choice ----------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    label: str
    sizes: dict
    sites: float
    corners: dict[str, Side]
    resets: dict[str, ResetSide] = field(default_factory=dict)


def ratios(own: Result, kit: Result) -> dict[str, tuple[float, float]]:
    """Delay and largest-input ratios against the kit cell, at each corner."""
    missing = sorted(set(kit.corners) ^ set(own.corners))
    if missing:
        raise SweepError(f"point {own.label} and the kit cell differ in corners {missing}")
    return {name: (side.delay_ps / kit.corners[name].delay_ps,
                   side.largest_input[1] / kit.corners[name].largest_input[1])
            for name, side in own.corners.items()}


def reset_ratios(own: Result, kit: Result) -> dict[str, tuple[float, float]]:
    """Slowest fall of the output on the reset pin over the point's own mean
    delay, and the reset pin's input over the kit cell's largest, at each corner."""
    missing = sorted(set(own.resets) ^ set(own.corners))
    if missing:
        raise SweepError(f"point {own.label} has no reset run at {missing}")
    ratios(own, kit)
    return {name: (reset.slowest_fall[1] / own.corners[name].delay_ps,
                   reset.input_ff / kit.corners[name].largest_input[1])
            for name, reset in own.resets.items()}


def best(results: list[Result], kit: Result, input_limit: float,
         reset_limits: dict[str, float] | None = None) -> Result:
    """The fastest point at its slower corner among those within the input limit at
    every corner, and within the reset limits where they are given; fewer sites
    decide a tie."""
    reset_limits = reset_limits or {}
    candidates = []
    for result in results:
        found = ratios(result, kit)
        if not all(cin <= input_limit for _, cin in found.values()):
            continue
        if reset_limits:
            reset = reset_ratios(result, kit).values()
            if any(delay > reset_limits.get("reset_delay", math.inf)
                   or cin > reset_limits.get("reset_input", math.inf) for delay, cin in reset):
                continue
        candidates.append((max(delay for delay, _ in found.values()), result.sites,
                           result.label, result))
    if not candidates:
        limits = " and the reset limits" if reset_limits else ""
        raise SweepError(f"no point keeps its input within {input_limit:g} times the kit "
                         f"cell's{limits}")
    return min(candidates, key=lambda c: c[:3])[3]


# ---- run -------------------------------------------------------------------

def run(name: str, t, corners: list[Corner], out: Path, extracted: Path,
        workers: int = WORKERS) -> tuple[list[Result], Result]:
    """Every point of a cell beside its kit cell; the kit figures come from the
    chosen point's runs, since every run holds the same kit cell."""
    if not 1 <= workers <= WORKERS:
        raise SweepError(f"{workers} workers; the sweep runs on 1 to {WORKERS}")
    pair = pair_of(name)
    kit_netlist = extracted / f"{pair.kit}.spice"
    if not kit_netlist.exists():
        raise SweepError(f"no extracted netlist {kit_netlist}; run signoff extract first")
    kit_width = kit_sites(pair.kit)

    tried = points(name)
    netlists, widths = {}, {}
    for point in tried:
        folder = out / name / point.label
        widths[point.label] = variant(name, t, point, folder)
        netlists[point.label] = extract(folder, name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(p.label, c.name): pool.submit(simulate, netlists[p.label], pair, kit_netlist,
                                                  c, out / name / p.label / c.name)
                   for p in tried for c in corners}
        done = {key: future.result() for key, future in futures.items()}

    results = [Result(p.label, p.sizes, widths[p.label],
                      {c.name: done[(p.label, c.name)][0] for c in corners},
                      {c.name: done[(p.label, c.name)][2] for c in corners
                       if done[(p.label, c.name)][2] is not None}) for p in tried]
    kit = Result("kit", {}, kit_width,
                 {c.name: done[(tried[0].label, c.name)][1] for c in corners})
    return results, kit


# ---- report ----------------------------------------------------------------

def verdict(result: Result, kit: Result, bounds: dict[str, float]) -> tuple[list[str], bool]:
    lines, met = [], True
    for corner, (delay, cin) in ratios(result, kit).items():
        if delay > bounds["delay"]:
            met = False
            lines.append(f"  delay ratio over its limit at {corner} by {delay - bounds['delay']:.3f}")
        if cin > bounds["input"]:
            met = False
            lines.append(f"  input ratio over its limit at {corner} by {cin - bounds['input']:.3f}")
    if "reset_delay" in bounds or "reset_input" in bounds:
        for corner, (delay, cin) in reset_ratios(result, kit).items():
            for word, value, key in (("delay", delay, "reset_delay"), ("input", cin, "reset_input")):
                if key in bounds and value > bounds[key]:
                    met = False
                    lines.append(f"  reset {word} ratio over its limit at {corner} by "
                                 f"{value - bounds[key]:.3f}")
    return lines, met


def report(pair: Pair, results: list[Result], kit: Result, corners: list[Corner],
           bounds: dict[str, float]) -> tuple[str, bool]:
    keys = list(results[0].sizes)
    fed = " with its output fed back" if pair.fed_back else ""
    lines = [f"{pair.own} against {pair.kit}{fed}, {drive100.LOAD_FF} fF load, "
             f"100 ps input slew (20 to 80 percent)",
             f"  {'point':<7}" + "".join(f"{k:>20}" for k in keys) + f"{'sites':>7}"]
    for result in results:
        lines.append(f"  {result.label:<7}" + "".join(f"{result.sizes[k]:>20}" for k in keys)
                     + f"{result.sites:>7g}")
    lines.append(f"  {'kit':<7}" + " " * 20 * len(keys) + f"{kit.sites:>7g}  "
                 f"(kit sites are {KIT_SITE_UM} by {KIT_ROW_UM} um)")
    for corner in corners:
        lines += [f"at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
                  f"  {'point':<7}{'mean_ps':>9}{'rise_ps':>9}{'fall_ps':>9}{'slew_r_ps':>10}"
                  f"{'slew_f_ps':>10}{'cin_fF':>8}{'pin':>5}{'delay/kit':>10}{'cin/kit':>9}"]
        for result in results + [kit]:
            f = result.corners[corner.name]
            k = kit.corners[corner.name]
            pin, cin = f.largest_input
            lines.append(f"  {result.label:<7}{f.delay_ps:9.1f}{f.rise_ps:9.1f}{f.fall_ps:9.1f}"
                         f"{f.rise_slew_ps:10.1f}{f.fall_slew_ps:10.1f}{cin:8.3f}{pin:>5}"
                         f"{f.delay_ps / k.delay_ps:10.3f}{cin / k.largest_input[1]:9.3f}")
        if any(corner.name in r.resets for r in results):
            lines.append(f"  {'point':<7}{'reset_fall_ps':>14}{'state':>7}{'reset_rise_ps':>14}"
                         f"{'cin_reset_fF':>13}{'fall/mean':>10}{'cin/kit':>9}")
            for result in results:
                reset = result.resets[corner.name]
                state, fall = reset.slowest_fall
                delay, cin = reset_ratios(result, kit)[corner.name]
                lines.append(f"  {result.label:<7}{fall:14.1f}{state:>7}"
                             f"{reset.slowest_rise[1]:14.1f}{reset.input_ff:13.3f}{delay:10.3f}"
                             f"{cin:9.3f}")

    chosen = results[0]
    problems, met = verdict(chosen, kit, bounds)
    slower = max(ratios(chosen, kit).items(), key=lambda item: (item[1][0], item[0]))
    resets = "".join(f", reset {word} limit {bounds[f'reset_{word}']:g}"
                     for word in ("delay", "input") if f"reset_{word}" in bounds)
    lines.append(f"chosen point: delay ratio {slower[1][0]:.3f} at {slower[0]} "
                 f"(limit {bounds['delay']:g}, stretch {bounds['stretch']:g}), input limit "
                 f"{bounds['input']:g}{resets}: {'met' if met else 'not met'}")
    lines += problems
    if slower[1][0] > bounds["stretch"]:
        lines.append(f"  stretch goal missed by {slower[1][0] - bounds['stretch']:.3f}")
    reset_limits = {k: v for k, v in bounds.items() if k.startswith("reset_")}
    within = "the input and reset limits" if reset_limits else "the input limit"
    try:
        winner = best(results, kit, bounds["input"], reset_limits)
        worst = max(delay for delay, _ in ratios(winner, kit).values())
        lines.append(f"fastest point within {within}: {winner.label} "
                     f"(delay ratio {worst:.3f} at its slower corner)")
    except SweepError as error:
        lines.append(f"fastest point within {within}: none, {error}")
    return "\n".join(lines), met
