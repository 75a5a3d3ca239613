# ----------------------------------------------------------------------------
# ngspice.py   the one ngspice runner and its readers
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
POINTS = 500_000              # time points of a transient, over ten times the C-element bench


class SpiceError(Exception):
    pass


# ---- run -------------------------------------------------------------------

def limited(text: str, points: int) -> str:
    """The deck with a breakpoint after the given number of time points.

    ngspice has no limit on a transient's total points (ITL5 is read but
    ignored), so the deck runs from a control block that sets one with
    `stop after`. The block ends in quit, because in batch mode a deck with
    .meas lines would otherwise run its analyses a second time once the block
    is done.
    """
    if points < 1:
        raise SpiceError(f"a run needs a limit of at least one time point, not {points}")
    lines = text.rstrip("\n").split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise SpiceError("the deck does not end with .end")
    if re.search(r"^\s*stop\s", text, re.M | re.I):
        raise SpiceError("the deck sets a breakpoint of its own")
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) > 1:
        raise SpiceError("the deck has more than one control block")
    if starts:
        close = next((i for i in range(starts[0], len(lines))
                      if lines[i].strip().lower() == ".endc"), None)
        if close is None:
            raise SpiceError("the deck's control block has no .endc")
        body = lines[starts[0] + 1:close]
        if not any(line.lower().split()[:1] in (["run"], ["tran"], ["op"], ["dc"], ["ac"])
                   for line in body):
            raise SpiceError("the deck's control block runs no analysis, which quit would skip")
        lines[starts[0]:close + 1] = [".control", f"stop after {points}", *body, "quit", ".endc"]
    else:
        lines[-1:] = [".control", f"stop after {points}", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def missing_files(text: str, folder: Path) -> list[str]:
    """Included netlists and model libraries that do not exist."""
    found = []
    for match in re.finditer(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", text, re.M | re.I):
        path = Path(match.group(1))
        if not (path if path.is_absolute() else folder / path).is_file():
            found.append(match.group(1))
    return found


def run(folder: Path, name: str, text: str, points: int = POINTS) -> str:
    """Run one deck in its own folder on one thread and return ngspice's output.

    The deck is written as NAME.sp beside a .spiceinit, and the output is kept
    as NAME.log. A run that ngspice cannot start, that exits with an error,
    or that reaches its limit of time points stops with an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = limited(text, points)
    missing = missing_files(deck, folder)
    if missing:
        raise SpiceError(f"{name}: no file {', '.join(missing)}")
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SpiceError(f"ngspice did not run: {error}") from None
    output = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {log}")
    if re.search(r"doAnalyses: pause requested|^\s*run simulation interrupted", output, re.M):
        raise SpiceError(f"{name} reached its limit of {points} time points; see {log}")
    return output


# ---- printed values --------------------------------------------------------

MEASURE = re.compile(r"^\s*([\w().#]+)\s*=\s*(\S+)", re.M)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILURE = re.compile(r"failed!|^\s*error|\berror:|aborted|timestep too small|singular matrix",
                     re.M | re.I)


def check(output: str) -> None:
    """Stop on an error, an abort or a failed measure that ngspice printed."""
    failure = FAILURE.search(output)
    if failure:
        line = output[output.rfind("\n", 0, failure.start()) + 1:output.find("\n", failure.end())]
        raise SpiceError(f"ngspice reported an error or a failed measure: {line.strip()}")


def measures(output: str, names: list[str]) -> dict[str, float]:
    """The named measures or printed values (such as i(vp0)) of an ngspice
    output, each printed once as a number. Names match in case, so that the
    memory report's "Stack = 0 bytes" is never read as a measure stack."""
    check(output)
    found: dict[str, float] = {}
    for name, text in MEASURE.findall(output):
        if name not in names:
            continue
        if not NUMBER.fullmatch(text):
            raise SpiceError(f"measure {name} is not a number: {text!r}")
        if name in found:
            raise SpiceError(f"measure {name} is printed twice")
        found[name] = float(text)
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"missing measures: {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def printed(output: str) -> dict[str, float]:
    """Every value that ngspice printed as a number, for a diagnosis after
    measures() has failed; a name printed twice keeps its last value."""
    return {name: float(text) for name, text in MEASURE.findall(output)
            if NUMBER.fullmatch(text)}


# ---- vectors ---------------------------------------------------------------

def vectors(path: Path, nodes: list[str], end: float) -> tuple[list[float], dict[str, list[float]]]:
    """Time and node columns of a wrdata file (wr_singlescale, wr_vecnames)
    that must reach the end time."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as error:
        raise SpiceError(f"no simulator output: {error}") from None
    names = rows[0].split() if rows else []
    if not names or names[0] != "time":
        raise SpiceError(f"{path.name} does not begin with a header of vector names")
    columns = {}
    for node in nodes:
        if f"v({node})" not in names:
            raise SpiceError(f"{path.name} has no node {node}")
        columns[node] = names.index(f"v({node})")

    times, values = [], {node: [] for node in nodes}
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            numbers = [float(f) for f in fields]
        except ValueError:
            raise SpiceError(f"{path.name} line {number} holds other than numbers") from None
        if times and numbers[0] < times[-1]:
            raise SpiceError(f"{path.name} line {number} goes back in time")
        times.append(numbers[0])
        for node in nodes:
            values[node].append(numbers[columns[node]])
    if not times or times[-1] < end * (1 - 1e-9):
        reached = times[-1] if times else 0
        raise SpiceError(f"{path.name} stops at {reached * 1e6:g} us, before {end * 1e6:g} us")
    return times, values


# ---- subcircuits -----------------------------------------------------------

def subcircuit(text: str, cell: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of the one subcircuit of that name, with
    continuation lines joined and comments, inline ones too, dropped."""
    lines: list[str] = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise SpiceError(f"the netlist holds {len(starts)} subcircuits {cell}")
    ports = []
    for word in lines[starts[0]].split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise SpiceError(f"the subcircuit {cell} has no .ends")


def ports(netlist: Path, cell: str) -> list[str]:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read netlist {netlist}: {error.strerror}") from None
    try:
        return subcircuit(text, cell)[0]
    except SpiceError as error:
        raise SpiceError(f"{netlist}: {error}") from None
