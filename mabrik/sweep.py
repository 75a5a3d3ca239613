# ----------------------------------------------------------------------------
# sweep.py   size sweep of drive cells at 100 fF
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mabrik import cells, gds, kitlib, sizing, study
from mabrik.sizing import Corner, SizingError, connect
from mabrik.study import StudyError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sweep.toml"
LIMITS = ROOT / "signoff" / "mabrik.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
KIT_LEF = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
KIT_LIB = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SITE_UM = 0.46
KIT_ROW_UM = 2.72

LOAD_FF = 100
SLEW_PS = 100                # 20 to 80 percent
RAMP_NS = SLEW_PS / 0.6 / 1000
START_NS = 1.0
HOLD_NS = 4.0                # each input level
WORKERS = 2
POWER = {"VGND", "VNB", "VPWR", "VPB"}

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


# ---- cell functions --------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    input: str
    sense: str                               # positive or negative
    side: tuple[tuple[str, int], ...] = ()   # other inputs and their levels


@dataclass(frozen=True)
class Function:
    cell: str
    reference: str
    output: str
    arcs: tuple[Arc, ...]


def functions(path: Path = BENCH) -> dict[str, Function]:
    try:
        entries = tomllib.loads(Path(path).read_text())["cell"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SweepError(f"cannot read the cells of {path}: {error!r}") from None
    found = {}
    for entry in entries:
        try:
            function = Function(entry["name"], entry["reference"], entry["output"],
                                tuple(arc_from(a) for a in entry["arcs"]))
        except (KeyError, TypeError, AttributeError) as error:
            raise SweepError(f"{path}: a cell entry lacks or garbles {error}") from None
        if not function.arcs:
            raise SweepError(f"{path}: {function.cell} has no arcs")
        for arc in function.arcs:
            if arc.input == function.output or function.output in dict(arc.side):
                raise SweepError(f"{path}: {function.cell} drives its output {function.output}")
        found[function.cell] = function
    return found


def arc_from(entry: dict) -> Arc:
    sense = entry["sense"]
    if sense not in ("positive", "negative"):
        raise TypeError(f"sense {sense!r}")
    side = entry.get("side", {})
    if any(level not in (0, 1) or isinstance(level, bool) for level in side.values()):
        raise TypeError(f"side levels {side}")
    if entry["input"] in side:
        raise TypeError(f"input {entry['input']} among its own side levels")
    return Arc(entry["input"], sense, tuple(sorted(side.items())))


def limits(cell: str, path: Path = LIMITS) -> dict[str, float]:
    """Delay and input ratios of the specification for a cell, by its rows' names."""
    short = cell.removeprefix("mab_")
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return {"delay": float(rows[f"{short}_delay_ratio"]["max"]),
                "stretch": float(rows[f"{short}_delay_stretch"]["max"]),
                "input": float(rows[f"{short}_input_ratio"]["max"])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SweepError(f"no limits for {cell} in {path}: {error!r}") from None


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
                                timeout=300, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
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
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    start = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$", text, re.M)
    end = start and re.search(rf"^END\s+{re.escape(cell)}\s*$", text[start.end():], re.M)
    match = end and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+\S+\s*;",
                              text[start.end():start.end() + end.start()], re.M)
    if not match:
        raise SweepError(f"no macro {cell} with a SIZE in {path}")
    return float(match.group(1)) / KIT_SITE_UM


# ---- deck ------------------------------------------------------------------

def deck(netlist: Path, cell: str, function: Function, corner: Corner) -> str:
    """One instance per arc, each with its own source and 100 fF load."""
    try:
        names = sizing.ports(netlist, cell)
    except SizingError as error:
        raise SweepError(str(error)) from None
    signals = [p for p in names if p not in POWER]
    if function.output not in signals:
        raise SweepError(f"{cell} has no output {function.output} (ports {' '.join(names)})")
    vdd = corner.vdd
    lines = sizing.header(f"size sweep of {cell} at {corner.name}", netlist, corner, False)
    lines.append(f"Vhi hi 0 {vdd:g}")
    fall_at = START_NS + HOLD_NS
    ramp = (f"pwl(0 0 {START_NS:g}n 0 {START_NS + RAMP_NS:.6g}n {vdd:g} {fall_at:g}n {vdd:g} "
            f"{fall_at + RAMP_NS:.6g}n 0)")
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for i, arc in enumerate(function.arcs):
        nets = {pin: ("hi" if level else "0") for pin, level in arc.side}
        nets.update({arc.input: f"in{i}", function.output: f"out{i}"})
        undriven = [p for p in signals if p not in nets]
        unknown = [p for p in nets if p not in signals]
        if undriven or unknown:
            raise SweepError(f"arc {i} of {cell} leaves {' '.join(undriven) or 'nothing'} "
                             f"undriven and names {' '.join(unknown) or 'nothing'} not a port")
        trigger = {"rise": "rise", "fall": "fall"} if arc.sense == "positive" else \
            {"rise": "fall", "fall": "rise"}
        out = f"v(out{i})"
        lines += [
            f"V{i} in{i} 0 {ramp}",
            f"X{i} {connect(names, nets)} {cell}",
            f"C{i} out{i} 0 {LOAD_FF}f",
        ]
        for edge in ("rise", "fall"):
            lines.append(f".meas tran {edge}{i} trig v(in{i}) val={half:g} {trigger[edge]}=1 "
                         f"targ {out} val={half:g} {edge}=1")
        lines += [
            f".meas tran slew_rise{i} trig {out} val={low:g} rise=1 targ {out} val={high:g} rise=1",
            f".meas tran slew_fall{i} trig {out} val={high:g} fall=1 targ {out} val={low:g} fall=1",
            f".meas tran q{i}_rise integ i(V{i}) from={START_NS - 0.1:g}n to={fall_at - 0.1:g}n",
            f".meas tran q{i}_fall integ i(V{i}) from={fall_at - 0.1:g}n "
            f"to={fall_at + HOLD_NS:g}n",
        ]
    lines += [f".tran 1p {START_NS + 2 * HOLD_NS:g}n", ".end"]
    return "\n".join(lines) + "\n"


# ---- figures ---------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    rise: float              # ps, output rising, mean over arcs
    fall: float
    slew_rise: float         # ps, 20 to 80 percent
    slew_fall: float
    pin: str
    cin: float               # fF, largest pin

    @property
    def mean(self) -> float:
        return (self.rise + self.fall) / 2


def names(function: Function) -> list[str]:
    return [f"{kind}{i}" for i in range(len(function.arcs))
            for kind in ("rise", "fall", "slew_rise", "slew_fall")] + \
           [f"q{i}_{edge}" for i in range(len(function.arcs)) for edge in ("rise", "fall")]


def measures(output: str, wanted: list[str]) -> dict[str, float]:
    try:
        return study.measures(output, wanted)
    except StudyError as error:
        raise SweepError(str(error)) from None


def capacitances(values: dict[str, float], vdd: float) -> dict[str, float]:
    """Charge over swing in fF; a source delivers negative current into the pin."""
    result = {}
    for name, charge in values.items():
        sign = -1 if name.endswith("_rise") else 1
        result[name] = sign * charge / vdd * 1e15
        if result[name] < 0:
            raise SweepError(f"{name}: the pin gives back charge ({result[name]:.3f} fF)")
    return result


def pin_capacitances(values: dict[str, float], function: Function,
                     vdd: float) -> dict[str, float]:
    """Each pin's charge over swing, edges averaged, the largest of its arcs."""
    caps = capacitances({k: v for k, v in values.items() if k.startswith("q")}, vdd)
    result: dict[str, float] = {}
    for i, arc in enumerate(function.arcs):
        value = (caps[f"q{i}_rise"] + caps[f"q{i}_fall"]) / 2
        result[arc.input] = max(value, result.get(arc.input, value))
    return result


def largest(capacitance: dict[str, float]) -> tuple[str, float]:
    if not capacitance:
        raise SweepError("no pin capacitances to compare")
    pin = max(capacitance, key=lambda k: (capacitance[k], k))
    return pin, capacitance[pin]


def figures(output: str, function: Function, vdd: float) -> Figures:
    values = measures(output, names(function))
    for name, value in values.items():
        if not name.startswith("q") and not 0 < value < HOLD_NS * 1e-9:
            raise SweepError(f"measure {name} = {value} s lies outside its input level")
    count = len(function.arcs)

    def mean(kind: str) -> float:
        return sum(values[f"{kind}{i}"] for i in range(count)) / count * 1e12

    pin, cin = largest(pin_capacitances(values, function, vdd))
    return Figures(mean("rise"), mean("fall"), mean("slew_rise"), mean("slew_fall"), pin, cin)


def simulate(netlist: Path, cell: str, function: Function, corner: Corner,
             out: Path) -> Figures:
    try:
        output = study.simulate(out, "sweep", deck(netlist, cell, function, corner))
    except StudyError as error:
        raise SweepError(f"{cell} at {corner.name}: {error}") from None
    return figures(output, function, corner.vdd)


# ---- choice ----------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    label: str
    sizes: dict
    sites: float
    corners: dict[str, Figures]


def ratios(own: Result, kit: Result) -> dict[str, tuple[float, float]]:
    """Delay and input ratios against the kit cell, at each corner."""
    missing = sorted(set(kit.corners) ^ set(own.corners))
    if missing:
        raise SweepError(f"point {own.label} and the kit cell differ in corners {missing}")
    return {name: (figures.mean / kit.corners[name].mean, figures.cin / kit.corners[name].cin)
            for name, figures in own.corners.items()}


def best(results: list[Result], kit: Result, input_limit: float) -> Result:
    """The fastest point at its slower corner among those within the input limit at
    every corner; fewer sites decide a tie."""
    candidates = []
    for result in results:
        found = ratios(result, kit)
        if all(cin <= input_limit for _, cin in found.values()):
            candidates.append((max(delay for delay, _ in found.values()), result.sites,
                               result.label, result))
    if not candidates:
        raise SweepError(f"no point keeps its input within {input_limit:g} times the kit cell's")
    return min(candidates, key=lambda c: c[:3])[3]


# ---- run -------------------------------------------------------------------

def run(name: str, function: Function, t, corners: list[Corner], out: Path,
        extracted: Path, workers: int = WORKERS) -> tuple[list[Result], Result]:
    if not 1 <= workers <= WORKERS:
        raise SweepError(f"{workers} workers; the sweep runs on 1 to {WORKERS}")
    kit_netlist = extracted / f"{function.reference}.spice"
    if not kit_netlist.exists():
        raise SweepError(f"no extracted netlist {kit_netlist}; run signoff extract first")
    kit_width = kit_sites(function.reference)

    tried = points(name)
    netlists, widths = {}, {}
    for point in tried:
        folder = out / name / point.label
        widths[point.label] = variant(name, t, point, folder)
        netlists[point.label] = extract(folder, name)

    jobs = [(point.label, name, netlists[point.label], corner) for point in tried
            for corner in corners]
    jobs += [("kit", function.reference, kit_netlist, corner) for corner in corners]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(label, corner.name): pool.submit(simulate, netlist, cell, function, corner,
                                                     out / name / label / corner.name)
                   for label, cell, netlist, corner in jobs}
        done = {key: future.result() for key, future in futures.items()}

    results = [Result(p.label, p.sizes, widths[p.label],
                      {c.name: done[(p.label, c.name)] for c in corners}) for p in tried]
    kit = Result("kit", {}, kit_width, {c.name: done[("kit", c.name)] for c in corners})
    return results, kit


def liberty(reference: str, output: str, pin: str, path: Path = KIT_LIB) -> dict[str, float]:
    """The kit's tt Liberty at the sweep's slew and load: delays and slews in ps,
    the input's capacitance in fF."""
    try:
        found = {kind: kitlib.table(path, reference, output, kind).at(SLEW_PS / 1000,
                                                                      LOAD_FF / 1000) * 1000
                 for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        found["capacitance"] = kitlib.capacitance(path, reference, pin) * 1000
    except kitlib.LibertyError as error:
        raise SweepError(str(error)) from None
    return found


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
    return lines, met


def report(function: Function, results: list[Result], kit: Result, corners: list[Corner],
           bounds: dict[str, float], second: dict[str, float] | None) -> tuple[str, bool]:
    keys = list(results[0].sizes)
    lines = [f"{function.cell} against {function.reference}, {LOAD_FF} fF load, "
             f"{SLEW_PS} ps input slew (20 to 80 percent)",
             f"  {'point':<7}" + "".join(f"{k:>18}" for k in keys) + f"{'sites':>7}"]
    for result in results:
        lines.append(f"  {result.label:<7}" + "".join(f"{result.sizes[k]:>18}" for k in keys)
                     + f"{result.sites:>7g}")
    lines.append(f"  {'kit':<7}" + " " * 18 * len(keys) + f"{kit.sites:>7g}  "
                 f"(kit sites are {KIT_SITE_UM} by {KIT_ROW_UM} um)")
    for corner in corners:
        lines += [f"at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
                  f"  {'point':<7}{'mean_ps':>9}{'rise_ps':>9}{'fall_ps':>9}{'slew_r_ps':>10}"
                  f"{'slew_f_ps':>10}{'cin_fF':>8}{'pin':>5}{'delay/kit':>10}{'cin/kit':>9}"]
        for result in results + [kit]:
            f = result.corners[corner.name]
            k = kit.corners[corner.name]
            lines.append(f"  {result.label:<7}{f.mean:9.1f}{f.rise:9.1f}{f.fall:9.1f}"
                         f"{f.slew_rise:10.1f}{f.slew_fall:10.1f}{f.cin:8.3f}{f.pin:>5}"
                         f"{f.mean / k.mean:10.3f}{f.cin / k.cin:9.3f}")

    chosen = results[0]
    problems, met = verdict(chosen, kit, bounds)
    slower = max(ratios(chosen, kit).items(), key=lambda item: (item[1][0], item[0]))
    lines.append(f"chosen point: delay ratio {slower[1][0]:.3f} at {slower[0]} "
                 f"(limit {bounds['delay']:g}, stretch {bounds['stretch']:g}), input limit "
                 f"{bounds['input']:g}: {'met' if met else 'not met'}")
    lines += problems
    if slower[1][0] > bounds["stretch"]:
        lines.append(f"  stretch goal missed by {slower[1][0] - bounds['stretch']:.3f}")
    try:
        winner = best(results, kit, bounds["input"])
        worst = max(delay for delay, _ in ratios(winner, kit).values())
        lines.append(f"fastest point within the input limit: {winner.label} "
                     f"(delay ratio {worst:.3f} at its slower corner)")
    except SweepError as error:
        lines.append(f"fastest point within the input limit: none, {error}")

    if second is None:
        lines.append("second source: not run, since it needs the tt corner and a cell "
                     "with one arc")
    else:
        tt = kit.corners.get("tt")
        if tt is None:
            raise SweepError("the Liberty comparison needs the tt corner")
        lines.append(f"second source: {function.reference} at tt against the kit's Liberty "
                     f"at {SLEW_PS / 1000:g} ns and {LOAD_FF / 1000:g} pF")
        for label, own, table in (("rise", tt.rise, second["cell_rise"]),
                                  ("fall", tt.fall, second["cell_fall"]),
                                  ("slew rise", tt.slew_rise, second["rise_transition"]),
                                  ("slew fall", tt.slew_fall, second["fall_transition"])):
            lines.append(f"  {label:<10}{own:8.1f} ps  Liberty {table:7.1f} ps  "
                         f"({(own - table) / table * 100:+.1f} percent)")
        table = second["capacitance"]
        lines.append(f"  {'input':<10}{tt.cin:8.3f} fF  Liberty {table:7.3f} fF  "
                     f"({(tt.cin - table) / table * 100:+.1f} percent)")
    return "\n".join(lines), met
