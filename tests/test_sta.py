# ----------------------------------------------------------------------------
# test_sta.py   OpenSTA chains through the C-elements against ngspice
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from mabrik.base import ngspice
from mabrik.characterisation import characterize as ch
from mabrik.characterisation import function, kitlib

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "views" / "liberty" / "mabrik__tt_025C_1v80.lib"
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.015
BOUND = 0.05
VDD = 1.8
EDGE_NS = 1.0
STOP_NS = 4.0

# cell, driven pin and tied pins of each chain
CHAINS = {
    "c2_a":       ("mab_c2_2", "A", {"B": 1}),
    "c2r_a":      ("mab_c2r_2", "A", {"B": 1, "R": 0}),
    "c2r_r_a":    ("mab_c2r_2", "R", {"A": 1, "B": 0}),
    "c2r_r_b":    ("mab_c2r_2", "R", {"A": 0, "B": 1}),
    "c2r_r_both": ("mab_c2r_2", "R", {"A": 1, "B": 1}),
}


# ---- OpenSTA ---------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    pin: str
    edge: str                 # ^ or v
    cap: float | None         # pF, on driver pins only
    slew: float               # ns
    delay: float
    time: float


def verilog(top: str, chain: str) -> str:
    cell, pin, tied = CHAINS[chain]
    pins = [f".{pin}(driven)"] + [f".{p}(1'b{level})" for p, level in tied.items()] + [".Q(q)"]
    return (f"module {top} (in, out);\n  input in;\n  output out;\n  wire driven, q;\n"
            f"  mab_buf_8 first (.A(in), .X(driven));\n"
            f"  {cell} gate ({', '.join(pins)});\n"
            f"  mab_buf_8 last (.A(q), .X(out));\nendmodule\n")


def script(liberty: Path, top: str) -> str:
    return "\n".join([
        f"read_liberty {liberty}",
        "read_verilog chain.v",
        f"link_design {top}",
        "create_clock -name virtual -period 10",
        "set_input_delay 0 -clock virtual [get_ports in]",
        "set_output_delay 0 -clock virtual [get_ports out]",
        f"set_input_transition {INPUT_SLEW_NS} [get_ports in]",
        f"set_load {OUTPUT_LOAD_PF} [get_ports out]",
        "report_checks -path_delay max -rise_from [get_ports in] -to [get_ports out] "
        "-fields {slew cap input_pins} -digits 5", ""])


LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\((\S+)\)\s*$", re.M)
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)


def stages(report: str) -> tuple[list[Stage], float]:
    """Pins of the one path in a report_checks report, and its arrival."""
    if "No paths found" in report:
        pytest.fail("OpenSTA found no rising path from in to out")
    found = []
    for numbers, edge, pin, _ in LINE.findall(report):
        values = [float(v) for v in numbers.split()]
        cap = values[0] if len(values) == 4 else None
        found.append(Stage(pin, edge, cap, *values[-3:]))
    if not found or found[-1].pin != "out":
        pytest.fail(f"OpenSTA report has no path ending at out:\n{report[-800:]}")
    arrival = ARRIVAL.search(report)
    if arrival is None:
        pytest.fail(f"OpenSTA report has no data arrival time:\n{report[-800:]}")
    return found, float(arrival.group(1))


def run_sta(folder: Path, liberty: Path, chain: str) -> tuple[dict[str, Stage], float]:
    binary = shutil.which("sta")
    if binary is None:
        pytest.fail("OpenSTA (sta) is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(verilog(chain, chain))
    (folder / "chain.tcl").write_text(script(liberty, chain))
    result = subprocess.run([binary, "-no_init", "-no_splash", "-threads", "1", "-exit",
                             "chain.tcl"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "chain.log").write_text(output)
    problem = re.search(r"^(Error|Warning).*$", output, re.M)
    if result.returncode != 0 or problem:
        pytest.fail(f"OpenSTA on {chain}: exit {result.returncode}, "
                    f"{problem.group(0) if problem else 'see ' + str(folder / 'chain.log')}")
    found, arrival = stages(output)
    return {s.pin: s for s in found}, arrival


def expected_arc(chain: str) -> function.Arc:
    """The arc of the function source that a rising driven pin takes from
    the tied levels."""
    cell, pin, tied = CHAINS[chain]
    side = tuple(sorted(tied.items()))
    arc, = [a for a in function.load(cell).arcs()
            if a.pin == pin and a.start == 0 and side in a.sides]
    return arc


def sta_figures(folder: Path, liberty: Path, chain: str) -> dict[str, float]:
    pins, arrival = run_sta(folder, liberty, chain)
    return {"total": arrival, "stage": pins["gate/Q"].delay}


# ---- ngspice ---------------------------------------------------------------

def deck() -> str:
    """The mab_c2_2 chain of extracted cells, B tied high and Q held low by
    an initial condition, driven by the ramp and load given to OpenSTA."""
    full = INPUT_SLEW_NS / 0.6
    netlists = [(ch.EXTRACTED / f"{c}.spice").resolve() for c in ("mab_buf_8", "mab_c2_2")]
    lines = ["* chain mab_buf_8, mab_c2_2 A with B high, mab_buf_8",
             f".lib {ch.MODELS} tt", ".temp 25", ".option klu"]
    lines += [f".include {path}" for path in netlists]
    lines += [f"Vdd vdd 0 {VDD:g}",
              f"Vin in 0 pwl(0 0 {EDGE_NS:g}n 0 {EDGE_NS + full:.6g}n {VDD:g})",
              "X1 in 0 0 vdd vdd driven mab_buf_8",
              "X2 driven vdd 0 0 vdd vdd q mab_c2_2",
              "X3 q 0 0 vdd vdd out mab_buf_8",
              f"Cout out 0 {OUTPUT_LOAD_PF:g}p",
              ".ic v(q)=0",
              f".meas tran held find v(q) at={EDGE_NS - 0.05:g}n",
              f".meas tran total trig v(in) val={VDD / 2:g} rise=1 "
              f"targ v(out) val={VDD / 2:g} rise=1",
              f".meas tran stage trig v(driven) val={VDD / 2:g} rise=1 "
              f"targ v(q) val={VDD / 2:g} rise=1",
              f".tran 2p {STOP_NS:g}n 0 5p", ".end", ""]
    return "\n".join(lines)


def spice_figures(output: str) -> dict[str, float]:
    try:
        measured = ngspice.measures(output, ["held", "total", "stage"])
    except ngspice.SpiceError as error:
        pytest.fail(f"chain deck: {error}")
    if abs(measured["held"]) > 0.1 * VDD:
        pytest.fail(f"chain deck: Q is at {measured['held']:.3f} V before the edge, not 0 V")
    return {"total": measured["total"] * 1e9, "stage": measured["stage"] * 1e9}


def misses(sta: dict[str, float], spice: dict[str, float]) -> list[str]:
    return [name for name in ("stage", "total")
            if abs(sta[name] - spice[name]) > BOUND * spice[name]]


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    assert (ch.EXTRACTED / "mab_c2_2.spice").exists(), "run make extract first"
    folder = tmp_path_factory.mktemp("chain")
    try:
        output = ngspice.run(folder, "chain", deck())
    except ngspice.SpiceError as error:
        pytest.fail(f"chain deck: {error}")
    return spice_figures(output)


def doubled_cell_rise(tmp_path: Path, cell: str) -> Path:
    """A copy of the typical Liberty with every cell_rise of one cell doubled."""
    text = LIBERTY.read_text()
    body = kitlib.group(text, "cell", cell, LIBERTY.name)
    table = re.compile(r"(cell_rise\s*\([^)]*\)\s*\{.*?values\s*\()(.*?)(\)\s*;)", re.S)

    def double(match):
        values = re.sub(r"\d[\d.]*(?:e-?\d+)?", lambda n: f"{float(n.group()) * 2:.7g}",
                        match.group(2))
        return match.group(1) + values + match.group(3)

    changed = table.sub(double, body)
    assert changed != body
    path = tmp_path / "doubled.lib"
    path.write_text(text.replace(body, changed))
    return path


# ---- paths through each C-element ----------------------------------------------

# With A and B tied high the R to Q fall stands beside the enabled rise when A&B.
# OpenSTA drops an arc without a when in that case, so the fall carries its own.
@pytest.mark.parametrize("chain", ["c2_a", "c2r_a", "c2r_r_a", "c2r_r_b", "c2r_r_both"])
def test_sta_times_a_rising_input_through_each_c_element(tmp_path, chain):
    cell, pin, _ = CHAINS[chain]
    arc = expected_arc(chain)
    pins, arrival = run_sta(tmp_path, LIBERTY, chain)
    driven, output = pins[f"gate/{pin}"], pins["gate/Q"]
    assert driven.edge == "^" and output.edge == ("^" if arc.edge == "rise" else "v")
    table = kitlib.arc_table(LIBERTY, cell, "Q", f"cell_{arc.edge}", pin, arc.when)
    assert output.delay == pytest.approx(table.at(driven.slew, output.cap), rel=1e-3, abs=2e-5)
    assert arrival == pytest.approx(pins["out"].time) and arrival > output.delay > 0


def test_a_falling_input_is_not_timed_through_the_agreeing_c_element(tmp_path):
    pins, _ = run_sta(tmp_path, LIBERTY, "c2_a")
    script_text = (tmp_path / "chain.tcl").read_text().replace("-rise_from", "-fall_from")
    (tmp_path / "chain.tcl").write_text(script_text)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             "chain.tcl"], cwd=tmp_path, capture_output=True, text=True)
    assert "No paths found" in result.stdout + result.stderr
    assert pins["gate/Q"].edge == "^"


# ---- OpenSTA against ngspice -------------------------------------------------------

def test_c_element_chain_agrees_with_ngspice(tmp_path, spice):
    sta = sta_figures(tmp_path, LIBERTY, "c2_a")
    assert misses(sta, spice) == [], f"OpenSTA {sta}, ngspice {spice}"


def test_doubled_c_element_cell_rise_misses_ngspice(tmp_path, spice):
    sta = sta_figures(tmp_path, doubled_cell_rise(tmp_path, "mab_c2_2"), "c2_a")
    assert misses(sta, spice) == ["stage", "total"]


def test_chain_figures_just_past_their_bound_miss():
    spice = {"stage": 0.1, "total": 0.3}
    assert misses({"stage": 0.1 * 1.0499, "total": 0.3 * 0.9501}, spice) == []
    assert misses({"stage": 0.1 * 0.9499, "total": 0.3 * 1.0501}, spice) == ["stage", "total"]
    assert misses({"stage": 0.1 * 1.0501, "total": 0.3}, spice) == ["stage"]


# ---- broken inputs ---------------------------------------------------------------

def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="OpenSTA \\(sta\\) is not on the PATH"):
        run_sta(tmp_path, LIBERTY, "c2_a")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="OpenSTA on c2_a: exit"):
        run_sta(tmp_path, tmp_path / "none.lib", "c2_a")


@pytest.mark.parametrize("report, message", [
    ("No paths found.\n", "no rising path"),
    ("   0.00860    0.12247    0.00000    0.00000 ^ in (in)\n"
     "              0.12247    0.0O000    0.00000 ^ first/A (mab_buf_8)\n",
     "no path ending at out"),
    ("   0.01500    0.02117    0.07498    0.27003 ^ last/X (mab_buf_8)\n"
     "              0.02117    0.00000    0.27003 ^ out (out)\n", "no data arrival time"),
])
def test_garbled_sta_report_fails(report, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        stages(report)


@pytest.mark.parametrize("lines, message", [
    ("held = 1.2e+00\ntotal = 2.7e-10\nstage = 1.1e-10\n", "Q is at 1.200 V before the edge"),
    ("held = 1.0e-07\ntotal = 2.7e-10\n", "missing measures: stage"),
    ("held = 1.0e-07\ntotal = 2.7e-1O\nstage = 1.1e-10\n", "measure total is not a number"),
])
def test_garbled_or_missing_chain_measures_fail(lines, message):
    assert spice_figures("held = 1.0e-07\ntotal = 2.7e-10\nstage = 1.1e-10\n") == \
        pytest.approx({"total": 0.27, "stage": 0.11})
    with pytest.raises(pytest.fail.Exception, match=message):
        spice_figures(lines)
