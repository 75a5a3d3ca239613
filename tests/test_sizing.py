# ----------------------------------------------------------------------------
# test_sizing.py   keeper fight and its cross-check
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from mabrik.base import corners as base_corners
from mabrik.studies import sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SS = sizing.Corner("ss", "ss", 1.6, 100)
TT = sizing.Corner("tt", "tt", 1.8, 25)


def printed(values: dict) -> str:
    return "\n".join(f"{name}              =  {value}" for name, value in values.items())


# ---- corners and netlists --------------------------------------------------

def test_corners_come_from_the_limits_file():
    corners = base_corners.corners()
    assert corners["ss"] == sizing.Corner("ss", "ss", 1.6, 100,
                                          "views/liberty/mabrik__ss_100C_1v60.lib")
    assert corners["tt"] == sizing.Corner("tt", "tt", 1.8, 25,
                                          "views/liberty/mabrik__tt_025C_1v80.lib")


def test_garbled_limits_fail():
    with pytest.raises(base_corners.CornerError, match="cannot read the corners"):
        base_corners.corners(CASES / "corner_without_vdd.toml")
    with pytest.raises(base_corners.CornerError, match="cannot read the corners"):
        base_corners.corners(CASES / "absent.toml")


def test_ports_of_a_netlist():
    assert sizing.ports(CASES / "c2_stub.spice", "mab_c2_2") == \
        ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    with pytest.raises(sizing.SizingError, match="holds 0 subcircuits nokit_cell"):
        sizing.ports(CASES / "c2_stub.spice", "nokit_cell")
    with pytest.raises(sizing.SizingError, match="cannot read netlist"):
        sizing.ports(CASES / "absent.spice", "mab_c2_2")


def test_instance_ports_by_name():
    names = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q", "R"]
    assert sizing.connect(names, {"A": "in", "B": "in", "Q": "q"}) == "in in 0 0 vdd vdd q 0"


def test_fight_deck_breaks_the_loop_at_q():
    deck = sizing.fight_deck(CASES / "c2_stub.spice", "mab_c2_2", SS, 2)
    assert deck.splitlines()[0].startswith("* ")
    assert " ss_mm" in deck
    assert "X1 in in 0 0 vdd vdd q mab_c2_2" in deck
    assert ".meas tran high1 find v(x1.qn) at=39n" in deck
    assert " ss\n" in sizing.fight_deck(CASES / "c2_stub.spice", "mab_c2_2", SS, 1, False)
    assert ".option klu seed=7\n" in sizing.fight_deck(CASES / "c2_stub.spice", "mab_c2_2",
                                                        SS, 1, seed=7)


def test_stack_and_keeper_found_in_netlist():
    deck = sizing.estimate_deck(CASES / "c2_stub.spice", SS)
    assert "XK k 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15") == 2


def test_reset_c2_fights_with_reset_released():
    netlist = ROOT / "cells" / "mab_c2r_2" / "mab_c2r_2.cdl"
    deck = sizing.fight_deck(netlist, "mab_c2r_2", SS, 1)
    assert "X0 in in 0 0 0 vdd vdd q mab_c2r_2" in deck
    deck = sizing.estimate_deck(netlist, SS)
    assert "XK k 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1" in deck

    # the series nfet on rb is part of the stack, the R inverter is not
    assert "X1 s vdd m1 0 sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15" in deck
    assert "X3 m2 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8_lvt") == 3


def test_netlist_without_keeper_fails():
    with pytest.raises(sizing.SizingError, match="expected one keeper pfet, found 0"):
        sizing.estimate_deck(CASES / "c2_no_keeper.spice", SS)


def test_stack_that_stops_short_of_ground_fails():
    found = sizing.devices(CASES / "c2_stub.spice")
    cut = [d for d in found if d[1] != "A"]
    with pytest.raises(sizing.SizingError, match="no single nfet path from qn to VGND at sn"):
        sizing.stack_path(cut)


def test_stack_that_branches_fails():
    found = sizing.devices(CASES / "c2_stub.spice")
    extra = ("sn", "A", "VGND", "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)
    with pytest.raises(sizing.SizingError, match="at sn .2 nfets meet it"):
        sizing.stack_path(found + [extra])


# ---- ngspice output --------------------------------------------------------

def test_missing_measure_fails():
    with pytest.raises(sizing.SizingError, match="missing measures: high0"):
        sizing.measures(printed({"low0": "1e-2"}), ["low0", "high0"])


def test_garbled_measure_fails():
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.measures(printed({"low0": "1.5e-O2", "high0": "1.4"}), ["low0", "high0"])


def test_failed_measure_and_error_fail():
    text = printed({"low0": "1e-2", "high0": "1.4"})
    with pytest.raises(sizing.SizingError, match="error or a failed measure"):
        sizing.measures(text + "\nhigh1 failed!", ["low0", "high0"])
    with pytest.raises(sizing.SizingError, match="error or a failed measure"):
        sizing.measures("Error: no such vector v(x0.qn)\n" + text, ["low0", "high0"])


def test_empty_output_fails():
    with pytest.raises(sizing.SizingError, match="missing measures"):
        sizing.measures("", ["low0"])


def test_truncated_log_of_a_real_run_fails():
    text = (CASES / "fight_ss_30.out").read_text()
    values = sizing.measures(text, [f"{k}{i}" for i in range(30) for k in ("low", "high")])
    assert values["low0"] == pytest.approx(1.585057e-02, rel=1e-6)
    with pytest.raises(sizing.SizingError, match="missing measures"):
        sizing.measures(text[: len(text) // 2], [f"{k}{i}" for i in range(30)
                                                  for k in ("low", "high")])


# ---- margins and the least one ---------------------------------------------

def test_margins_from_half_supply():
    rows = sizing.margins({"low0": 0.015, "high0": 1.43}, 1, 1.6)
    assert rows[0] == pytest.approx((785.0, 630.0))


def test_state_node_off_the_supplies_fails():
    with pytest.raises(sizing.SizingError, match="off the supplies"):
        sizing.margins({"low0": -0.2, "high0": 1.43}, 1, 1.6)


@pytest.mark.parametrize("rows, expected", [
    ([(700.0, 640.0), (690.0, 650.0)], (0, "up", 640.0)),
    ([(690.0, 650.0), (700.0, 640.0)], (1, "up", 640.0)),
    ([(600.0, 640.0), (700.0, 610.0)], (0, "down", 600.0)),
    ([(700.0, 610.0), (600.0, 640.0)], (1, "down", 600.0)),
])
def test_least_margin_in_both_orders(rows, expected):
    assert sizing.worst(rows) == expected


def test_no_margins_fail():
    with pytest.raises(sizing.SizingError, match="no margins"):
        sizing.worst([])


def margin_report(low_volts):
    rows = sizing.margins({"low0": low_volts, "high0": 1.5}, 1, 1.6)
    return sizing.report("mab_c2_2", SS, 1, 1, rows, rows[0], 15.0)


def test_margin_just_past_target():
    text, met = margin_report(0.5001)
    assert not met and "below target by 0.1 mV" in text
    text, met = margin_report(0.4999)
    assert met and "below target" not in text


# ---- second simulation -----------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    subprocess.run(["signoff", "extract", "signoff/mabrik.toml", "mab_c2_2"], cwd=ROOT,
                   check=True, capture_output=True)
    return ROOT / "build" / "extracted" / "mab_c2_2.spice"


def test_fight_matches_keeper_current_times_stack_resistance(extracted, tmp_path):
    # The pulled-down state node sits at the keeper's current through the
    # stack's on resistance. A factor of two or a swapped device would miss.
    (down, _), = sizing.fight(extracted, "mab_c2_2", SS, 1, tmp_path, mismatch=False)
    simulated = SS.vdd / 2 * 1000 - down
    assert simulated == pytest.approx(sizing.estimate(extracted, SS, tmp_path) * 1000, rel=0.10)


def test_the_keeper_command_reports_a_margin(extracted, tmp_path):
    result = subprocess.run([sys.executable, "-m", "mabrik", "keeper", "--cell", "mab_c2_2",
                             "--samples", "1", "--extracted", str(extracted.parent),
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "least margin" in result.stdout and "target 300 mV" in result.stdout


def test_the_keeper_command_refuses_a_corner_the_limits_lack(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mabrik", "keeper", "--cell", "mab_c2_2",
                             "--slow", "nokit", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "no corner 'nokit'" in result.stderr
