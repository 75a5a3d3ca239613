# ----------------------------------------------------------------------------
# test_ngspice.py   the ngspice runner and its readers
# ----------------------------------------------------------------------------

import re

import pytest

from mabrik.base import ngspice
from mabrik.base.ngspice import SpiceError

RC = """* rc step
V1 a 0 pwl(0 0 0.1n 0 0.2n 1)
R1 a b 1k
C1 b 0 0.2p
.tran 1p 1n 0 2p
.meas tran mid when v(b)=0.5 rise=1
.meas tran end find v(b) at=0.9n
.end
"""


def rows(output: str) -> int:
    return int(re.search(r"No\. of Data Rows\s*:\s*(\d+)", output).group(1))


# ---- runs ------------------------------------------------------------------

def test_a_run_gives_its_measures(tmp_path):
    output = ngspice.run(tmp_path, "rc", RC)
    found = ngspice.measures(output, ["mid", "end"])

    # one time constant of 0.2 ns after the ramp's middle, ln 2 of it to half
    assert found["mid"] == pytest.approx(0.15e-9 + 0.2e-9 * 0.693, abs=0.02e-9)
    assert found["end"] == pytest.approx(1 - 2.718 ** (-0.75 / 0.2), abs=0.01)
    assert (tmp_path / "rc.log").read_text() == output
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_the_count_limit_just_reached_passes_and_just_exceeded_stops(tmp_path):
    points = rows(ngspice.run(tmp_path / "free", "rc", RC))
    assert points > 500

    output = ngspice.run(tmp_path / "reached", "rc", RC, points=points)
    assert rows(output) == points
    assert ngspice.measures(output, ["mid", "end"])
    with pytest.raises(SpiceError, match=f"limit of {points - 1} time points"):
        ngspice.run(tmp_path / "exceeded", "rc", RC, points=points - 1)


def test_the_deck_runs_once_and_keeps_its_control_block(tmp_path):
    deck = RC.replace(".end\n", ".control\nrun\nprint v(b)[10]\n.endc\n.end\n")
    output = ngspice.run(tmp_path, "rc", deck, points=100000)
    assert output.count("No. of Data Rows") == 1
    assert re.search(r"^v\(b\)\[10\] = ", output, re.M)
    written = (tmp_path / "rc.sp").read_text()
    assert written.count(".control") == 1 and "stop after 100000" in written


def test_an_aborted_run_stops(tmp_path):
    deck = RC.replace("C1 b 0 0.2p", "X1 b 0 mab_none_1")
    with pytest.raises(SpiceError, match="exited with 1"):
        ngspice.run(tmp_path, "rc", deck)


def test_a_failed_measure_stops(tmp_path):
    output = ngspice.run(tmp_path, "rc", RC.replace("at=0.9n", "at=5n"))
    with pytest.raises(SpiceError, match="failed measure.*end"):
        ngspice.measures(output, ["mid", "end"])


def test_a_missing_netlist_stops_before_the_run(tmp_path):
    deck = RC.replace("* rc step\n", f"* rc step\n.include {tmp_path / 'none.spice'}\n")
    with pytest.raises(SpiceError, match="no file .*none.spice"):
        ngspice.run(tmp_path, "rc", deck)
    assert not (tmp_path / "rc.log").exists()


def test_a_missing_simulator_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="did not run"):
        ngspice.run(tmp_path, "rc", RC)


@pytest.mark.parametrize("deck, why", [
    (RC.replace(".end\n", ""), "does not end with .end"),
    (RC.replace(".end\n", ".control\nrun\n.end\n"), "no .endc"),
    (RC.replace(".end\n", ".control\nrun\n.endc\n.control\n.endc\n.end\n"), "more than one"),
    (RC.replace(".end\n", ".control\nstop after 5\nrun\n.endc\n.end\n"), "breakpoint of its own"),
    (RC.replace(".end\n", ".control\nprint v(b)\n.endc\n.end\n"), "runs no analysis"),
])
def test_a_deck_the_runner_cannot_limit_is_refused(tmp_path, deck, why):
    with pytest.raises(SpiceError, match=why):
        ngspice.run(tmp_path, "rc", deck)


def test_a_limit_below_one_point_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="at least one time point"):
        ngspice.run(tmp_path, "rc", RC, points=0)


# ---- printed values --------------------------------------------------------

def test_measures_read_each_name_once_and_in_case():
    output = "mid = 1.5e-10\nStack = 0 bytes.\nend                 =  9.76e-01\n"
    assert ngspice.measures(output, ["mid", "end"]) == {"mid": 1.5e-10, "end": 0.976}
    with pytest.raises(SpiceError, match="missing measures: stack"):
        ngspice.measures(output, ["stack"])


def test_a_truncated_output_stops():
    output = "mid = 1.5e-10\nend = 9.7"
    assert ngspice.measures(output, ["mid", "end"])["end"] == 9.7
    with pytest.raises(SpiceError, match="missing measures: end"):
        ngspice.measures("mid = 1.5e-10\nen", ["mid", "end"])


@pytest.mark.parametrize("output, why", [
    ("mid = 1.5e-1O\n", "not a number"),
    ("mid = 1\nmid = 2\n", "printed twice"),
    ("Error: measure  mid  failed!\nmid = 1\n", "failed measure"),
    ("doAnalyses: timestep too small\nmid = 1\n", "timestep too small"),
    ("", "missing measures: mid"),
])
def test_a_garbled_output_stops(output, why):
    with pytest.raises(SpiceError, match=why):
        ngspice.measures(output, ["mid"])


def test_printed_keeps_the_numbers_for_a_diagnosis():
    assert ngspice.printed("a = 1\nb = x\nc = 2e-3\n") == {"a": 1.0, "c": 0.002}


# ---- vectors ---------------------------------------------------------------

def test_vectors_read_the_columns_to_the_end(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q) v(r)\n 0 0 1.8\n 1e-6 1.8 0\n 2e-6 1.7 0.1\n")
    times, values = ngspice.vectors(path, ["r", "q"], 2e-6)
    assert times == [0, 1e-6, 2e-6]
    assert values == {"r": [1.8, 0, 0.1], "q": [0, 1.8, 1.7]}


@pytest.mark.parametrize("text, why", [
    (" time v(q)\n 0 0\n 1e-6 1.8\n", "before 2 us"),
    (" time v(q)\n 0 0\n 2e-6", "2 fields, not 2|1 fields, not 2"),
    (" time v(q)\n 0 0\n 2e-6 x\n", "other than numbers"),
    (" time v(q)\n 1e-6 0\n 0 0\n 2e-6 1\n", "back in time"),
    (" v(q) time\n", "header of vector names"),
    (" time v(r)\n 0 0\n 2e-6 1\n", "no node q"),
])
def test_a_truncated_or_garbled_vector_file_stops(tmp_path, text, why):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=why):
        ngspice.vectors(path, ["q"], 2e-6)


def test_a_missing_vector_file_stops(tmp_path):
    with pytest.raises(SpiceError, match="no simulator output"):
        ngspice.vectors(tmp_path / "none.txt", ["q"], 1e-6)


# ---- subcircuits -----------------------------------------------------------

NETLIST = """* two cells
.subckt mab_inv_4 A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 $ inline
* a comment inside
; another
.ends
.SUBCKT mab_buf_8 A X VPWR VGND params: w=1
.ENDS
"""


def test_ports_and_body_of_a_subcircuit():
    ports, body = ngspice.subcircuit(NETLIST, "mab_inv_4")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert body == ["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15"]
    assert ngspice.subcircuit(NETLIST, "mab_buf_8") == (["A", "X", "VPWR", "VGND"], [])


@pytest.mark.parametrize("text, why", [
    (NETLIST.replace("mab_buf_8", "mab_inv_4"), "holds 2 subcircuits mab_inv_4"),
    (NETLIST.replace("mab_inv_4", "mab_xor2_2"), "holds 0 subcircuits mab_inv_4"),
    (NETLIST.split(".ends")[0], "no .ends"),
])
def test_a_missing_or_doubled_subcircuit_stops(text, why):
    with pytest.raises(SpiceError, match=why):
        ngspice.subcircuit(text, "mab_inv_4")


def test_ports_of_a_missing_netlist_file_stop(tmp_path):
    with pytest.raises(SpiceError, match="cannot read netlist"):
        ngspice.ports(tmp_path / "none.spice", "mab_inv_4")
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert ngspice.ports(tmp_path / "cells.spice", "mab_inv_4")[-1] == "Y"
