# ----------------------------------------------------------------------------
# test_drive100.py   delay bench at 100 fF and its cross-check
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from mabrik.characterisation import kitlib
from mabrik.studies import drive100

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "drive100" / "three_pairs_tt.out").read_text()
PAIRS = {p.name: p for p in drive100.PAIRS}
BUILT = [PAIRS[n] for n in ("inv_4", "buf_8", "c2_2")]
SMALL = CASES / "liberty" / "small.lib"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / drive100.KIT_LIBERTY
KIT_CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"


def with_value(name, value, log=LOG):
    """The log with one measure's printed value replaced."""
    changed, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", rf"\g<1>{value}", log)
    assert count == 1
    return changed


def subckt_ports(text, cell):
    match = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*)$", text)
    assert match, cell
    return tuple(match.group(1).split())


# ---- deck ------------------------------------------------------------------

def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "drive100.sp").read_text() == drive100.deck()


@pytest.mark.parametrize("pair", drive100.PAIRS, ids=lambda p: p.name)
def test_ports_follow_the_netlists(pair):
    own = ROOT / "cells" / pair.own / f"{pair.own}.cdl"
    assert subckt_ports(own.read_text(), pair.own) == pair.own_ports
    assert subckt_ports(KIT_CDL.read_text(), pair.kit) == pair.kit_ports


def test_fed_back_pin_joins_the_output():
    lines = drive100.instance(PAIRS["c2_2"], "kit")
    assert "Xc2_2_kit a_c2_2_kit b_c2_2_kit out_c2_2_kit 0 0 vpwr_c2_2_kit vpwr_c2_2_kit " \
           "out_c2_2_kit sky130_fd_sc_hd__maj3_2" in lines


def test_reset_held_low_on_the_own_cell_only():
    pair = PAIRS["c2r_2"]
    assert "Xc2r_2_own a_c2r_2_own b_c2r_2_own 0 0 0 vpwr_c2r_2_own vpwr_c2r_2_own " \
           "out_c2r_2_own mab_c2r_2" in drive100.instance(pair, "own")
    assert [(e.pin, e.rising, e.output) for e in drive100.edges(pair)] == \
           [(e.pin, e.rising, e.output) for e in drive100.edges(PAIRS["c2_2"])]


def test_reset_left_open_fails():
    pair = replace(PAIRS["c2r_2"], tied_low=())
    with pytest.raises(drive100.BenchError, match="mab_c2r_2 has ports R that the bench leaves open"):
        drive100.instance(pair, "own")


def test_open_port_fails():
    pair = replace(PAIRS["c2_2"], fed_back=())
    with pytest.raises(drive100.BenchError, match="leaves open"):
        drive100.instance(pair, "kit")


def test_ramp_is_100_ps_from_20_to_80_percent():
    assert drive100.RAMP_S * 0.6 == pytest.approx(100e-12)


# ---- edges -----------------------------------------------------------------

def test_inverter_edges():
    edges = drive100.edges(PAIRS["inv_4"])
    assert [(e.pin, e.rising, e.output) for e in edges] == [("A", True, 0), ("A", False, 1)]


def test_merger_edges_cover_both_inputs_at_both_side_levels():
    edges = drive100.edges(PAIRS["xor2_2"])
    assert all(e.switches for e in edges)
    arcs = {(e.pin, e.rising, e.output) for e in edges}
    assert len(arcs) == 8
    assert sum(e.output for e in edges) == 4


def test_c_element_switches_on_the_last_input_only():
    edges = drive100.edges(PAIRS["c2_2"])
    assert [e.switches for e in edges] == [False, True, False, True] * 2
    assert {(e.pin, e.output) for e in edges if e.switches} == \
        {("B", 1), ("B", 0), ("A", 1), ("A", 0)}


def test_two_inputs_changing_together_fail():
    pair = replace(PAIRS["xor2_2"], sequence=({"A": 0, "B": 0}, {"A": 1, "B": 1}))
    with pytest.raises(drive100.BenchError, match="changes 2 inputs"):
        drive100.edges(pair)


def test_sequence_without_a_falling_output_fails():
    pair = replace(PAIRS["inv_4"], sequence=({"A": 1}, {"A": 0}))
    with pytest.raises(drive100.BenchError, match="no falling output edge"):
        drive100.edges(pair)


def test_c_element_held_at_the_start_fails():
    pair = replace(PAIRS["c2_2"], sequence=({"A": 1, "B": 0}, {"A": 1, "B": 1}))
    with pytest.raises(drive100.BenchError, match="first state"):
        drive100.edges(pair)


# ---- measures --------------------------------------------------------------

def test_figures_of_a_typical_run():
    result = drive100.figures(LOG, 1.8, BUILT)
    assert result["inv_4_own_fall_ps"] == pytest.approx(127.9685, abs=1e-3)
    assert result["inv_4_kit_rise_ps"] == pytest.approx(245.8102, abs=1e-3)
    assert result["inv_4_ratio"] == pytest.approx(
        (result["inv_4_own_rise_ps"] + result["inv_4_own_fall_ps"])
        / (result["inv_4_kit_rise_ps"] + result["inv_4_kit_fall_ps"]))
    assert result["inv_4_own_cin_a_ff"] == pytest.approx(2.01978e-14 / 1.8 * 1e15, rel=1e-4)
    assert result["c2_2_cin_ratio"] == pytest.approx(
        max(result["c2_2_own_cin_a_ff"], result["c2_2_own_cin_b_ff"])
        / max(result["c2_2_kit_cin_a_ff"], result["c2_2_kit_cin_b_ff"]))


def test_delay_is_the_mean_of_rise_and_fall():
    result = drive100.figures(LOG, 1.8, BUILT)
    for side in ("own", "kit"):
        assert result[f"buf_8_{side}_ps"] == pytest.approx(
            (result[f"buf_8_{side}_rise_ps"] + result[f"buf_8_{side}_fall_ps"]) / 2)


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_largest_input_in_both_orders(first, second):
    side = drive100.Side(1, 1, 1, 1, {"A": first, "B": second}, 1)
    assert side.largest_input == (("B", 4.0) if second > first else ("A", 4.0))


def test_largest_input_picks_the_larger_pin_of_the_log():
    # The own C-element's B pin takes more charge than A in this run.
    result = drive100.figures(LOG, 1.8, BUILT)
    assert result["c2_2_own_cin_b_ff"] > result["c2_2_own_cin_a_ff"]
    # edges 2 and 4 are B rising and falling
    swapped = with_value("c2_2_own_q4", "1e-15", with_value("c2_2_own_q2", "-1e-15"))
    low = drive100.figures(swapped, 1.8, BUILT)
    assert low["c2_2_own_cin_b_ff"] < low["c2_2_own_cin_a_ff"]
    assert low["c2_2_cin_ratio"] == pytest.approx(
        low["c2_2_own_cin_a_ff"] / max(low["c2_2_kit_cin_a_ff"], low["c2_2_kit_cin_b_ff"]))


def test_missing_measure_fails():
    log = re.sub(r"(?m)^buf_8_kit_s2\s*=.*\n", "", LOG)
    with pytest.raises(drive100.BenchError, match="missing measures: buf_8_kit_s2$"):
        drive100.figures(log, 1.8, BUILT)


def test_failed_measure_fails():
    log = LOG + " .meas tran inv_4_own_d1 trig v(a) val=0.9 rise=1 failed!\n"
    with pytest.raises(drive100.BenchError, match="failed measure"):
        drive100.figures(log, 1.8, BUILT)


def test_garbled_measure_fails():
    with pytest.raises(drive100.BenchError, match="not a number"):
        drive100.figures(with_value("inv_4_own_d1", "1.2x-10"), 1.8, BUILT)


def test_measure_printed_twice_fails():
    line = re.search(r"(?m)^inv_4_own_d1\s*=.*$", LOG).group(0)
    with pytest.raises(drive100.BenchError, match="printed twice"):
        drive100.figures(LOG + line + "\n", 1.8, BUILT)


def test_empty_log_fails():
    with pytest.raises(drive100.BenchError, match="missing measures: inv_4_own_d1, .* and 50 more"):
        drive100.figures("", 1.8, BUILT)


def test_delay_just_past_the_period_fails():
    limit = drive100.PERIOD_S - drive100.RAMP_S
    drive100.figures(with_value("buf_8_own_d1", f"{limit * 0.999:.6e}"), 1.8, BUILT)
    with pytest.raises(drive100.BenchError, match="outside the edge's period"):
        drive100.figures(with_value("buf_8_own_d1", f"{limit * 1.001:.6e}"), 1.8, BUILT)


def test_negative_delay_fails():
    with pytest.raises(drive100.BenchError, match="outside the edge's period"):
        drive100.figures(with_value("buf_8_own_d1", "-1e-12"), 1.8, BUILT)


def test_charge_of_the_wrong_sign_fails():
    # inv_4 edge 1 is a rising input, which must draw a negative current.
    with pytest.raises(drive100.BenchError, match="gives back charge"):
        drive100.figures(with_value("inv_4_own_q1", "2.0e-14"), 1.8, BUILT)


def test_supply_giving_back_charge_fails():
    with pytest.raises(drive100.BenchError, match="supply takes back"):
        drive100.figures(with_value("inv_4_kit_supply", "1e-13"), 1.8, BUILT)


# ---- post script -----------------------------------------------------------

def test_post_needs_its_folder_and_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(drive100.BenchError, match="SIGNOFF_DIR is not set"):
        drive100.post()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(drive100.BenchError, match="no simulator output"):
        drive100.post()
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(drive100.BenchError, match="not a number"):
        drive100.post()


def test_post_exits_non_zero_on_a_short_log(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # The log holds no mab_xor2_2, which the full table asks for.
    assert drive100.main(["post"]) == 1


# ---- Liberty timing groups -------------------------------------------------

def test_timing_group_by_related_pin_and_sense():
    positive = kitlib.table(SMALL, "two_arc_xor", "X", "cell_rise", "A", "positive_unate")
    negative = kitlib.table(SMALL, "two_arc_xor", "X", "cell_rise", "A", "negative_unate")
    assert positive.at(0.1, 0.01) == pytest.approx(0.11)
    assert negative.at(0.1, 0.01) == pytest.approx(0.12)


def test_missing_and_doubled_timing_groups_fail():
    with pytest.raises(kitlib.LibertyError, match="no timing group"):
        kitlib.table(SMALL, "two_arc_xor", "X", "cell_rise", "C", "positive_unate")
    with pytest.raises(kitlib.LibertyError, match="2 timing groups"):
        kitlib.table(SMALL, "two_arc_xor", "X", "cell_rise", "B", "positive_unate")


# ---- cross-check -----------------------------------------------------------

def check(kind, measured, expected=100.0):
    return drive100.Check(kind, "cell", "item", measured, expected)


@pytest.mark.parametrize("kind", ["delay", "input", "energy"])
def test_ten_percent_limit_on_both_sides(kind):
    assert not check(kind, 109.9).off and not check(kind, 90.1).off
    assert check(kind, 110.1).off and check(kind, 89.9).off


def test_twenty_percent_limit_of_slews():
    assert not check("slew", 119.9).off and not check("slew", 80.1).off
    assert check("slew", 120.1).off and check("slew", 79.9).off


def test_cross_check_of_the_typical_run():
    checks = drive100.cross_check(LOG, KIT_LIBERTY, 1.8, BUILT)
    assert not [str(c) for c in checks if c.off]
    kinds = [c.kind for c in checks]
    assert kinds.count("delay") == 2 + 2 + 4 and kinds.count("slew") == 8
    assert kinds.count("input") == 1 + 1 + 2 and kinds.count("energy") == 1


def test_cross_check_catches_a_swapped_edge():
    # inv_4's fall (edge 1) and rise (edge 2) exchanged
    log = with_value("inv_4_kit_d1", "2.4581e-10", with_value("inv_4_kit_d2", "1.2614e-10"))
    off = [c for c in drive100.cross_check(log, KIT_LIBERTY, 1.8, BUILT) if c.off]
    assert [(c.kind, c.item) for c in off] == [("delay", "A to Y fall, negative_unate"),
                                              ("delay", "A to Y rise, negative_unate")]


def test_cross_check_catches_a_factor_of_two():
    log = with_value("buf_8_kit_q1", "-2.6436e-14", with_value("buf_8_kit_q2", "2.6436e-14"))
    off = [c for c in drive100.cross_check(log, KIT_LIBERTY, 1.8, BUILT) if c.off]
    assert [(c.kind, c.cell) for c in off] == [("input", "sky130_fd_sc_hd__buf_8")]


def test_cross_check_without_liberty_fails(tmp_path):
    with pytest.raises(kitlib.LibertyError, match="cannot read"):
        drive100.cross_check(LOG, tmp_path / "nokit.lib", 1.8, BUILT)


# ---- document table --------------------------------------------------------

def test_one_pair_alone():
    log = (CASES / "drive100" / "five_pairs_tt.out").read_text()
    own, kit = drive100.sides(log, 1.8, PAIRS["xor2_2"])
    result = drive100.figures(log, 1.8)
    assert own.delay_ps == pytest.approx(result["xor2_2_own_ps"])
    assert own.largest_input == ("B", result["xor2_2_own_cin_b_ff"])
    assert kit.largest_input == ("A", result["xor2_2_kit_cin_a_ff"])


def test_area_from_a_lef_macro(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("VERSION 5.8 ;\nMACRO other\n  SIZE 9 BY 9 ;\nEND other\n"
                   "MACRO mab_x\n  SIZE 1.380 BY 5.440 ;\nEND mab_x\nEND LIBRARY\n")
    assert drive100.area_um2(lef, "mab_x") == pytest.approx(1.38 * 5.44)
    assert drive100.macro_size(lef, "other") == pytest.approx((9, 9))
    with pytest.raises(drive100.BenchError, match="no SIZE of mab_y"):
        drive100.area_um2(lef, "mab_y")
    with pytest.raises(drive100.BenchError, match="cannot read .*absent.lef"):
        drive100.area_um2(tmp_path / "absent.lef", "mab_x")


def test_area_of_a_garbled_lef_stops(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("VERSION 5.8 ;\nMACRO mab_x\n  SIZE 1.3.80 BY 5.440 ;\nEND mab_x\nEND LIBRARY\n")
    with pytest.raises(drive100.BenchError, match="cannot read|no SIZE of mab_x"):
        drive100.area_um2(lef, "mab_x")


def test_area_of_a_committed_macro_and_a_kit_macro():
    own = drive100.macro_size(ROOT / "views" / "lef" / "mab_inv_4.lef", "mab_inv_4")
    assert own == pytest.approx((1.38, 5.44))
    kit = Path(os.environ["PDK_ROOT"]) / drive100.KIT_LEF
    assert drive100.macro_size(kit, "sky130_fd_sc_hd__inv_4") == pytest.approx((2.3, 2.72))


def test_table_has_a_row_for_every_cell_and_corner():
    values = drive100.figures(LOG, 1.8, BUILT)
    areas = {name: 1.0 for pair in BUILT for name in (pair.own, pair.kit)}
    text = drive100.table({"tt": values, "ss": values}, areas, BUILT)
    rows = [line for line in text.splitlines() if line.startswith(("mab_", "sky130_"))]
    assert len(rows) == 2 * 2 * len(BUILT)
    assert "sky130_fd_sc_hd__maj3_2 (fed back)" in text
    assert f"{values['inv_4_ratio']:.3f}" in rows[0]


def test_table_without_a_corner_run_fails(tmp_path):
    with pytest.raises(drive100.BenchError, match="no run at"):
        drive100.document_table(tmp_path, BUILT)


# ---- own ports in another order -------------------------------------------

def test_own_ports_in_the_extracted_order():
    ports = ("VGND", "VPWR", "VPB", "VNB", "A", "B", "Q")
    text = drive100.deck([PAIRS["c2_2"]], {"mab_c2_2": ports})
    assert "Xc2_2_own 0 vpwr_c2_2_own vpwr_c2_2_own 0 a_c2_2_own b_c2_2_own out_c2_2_own " \
           "mab_c2_2" in text


# ---- a whole run -----------------------------------------------------------

def test_whole_typical_run():
    log = (CASES / "drive100" / "five_pairs_tt.out").read_text()
    result = drive100.figures(log, 1.8)
    assert {f"{p.name}_{kind}" for p in drive100.PAIRS for kind in ("ratio", "cin_ratio")} \
        <= set(result)
    checks = drive100.cross_check(log, KIT_LIBERTY, 1.8)
    assert len(checks) == 49 and not [str(c) for c in checks if c.off]


def test_kit_inverter_holds_five_percent_of_its_liberty():
    # The inverter's unequal edges land within 5 percent of the kit's own
    # table, which the sweep's runs repeat within 1 percent.
    log = (CASES / "drive100" / "five_pairs_tt.out").read_text()
    checks = [c for c in drive100.cross_check(log, KIT_LIBERTY, 1.8, [PAIRS["inv_4"]])
              if c.kind == "delay"]
    assert len(checks) == 2
    assert all(abs(c.measured / c.expected - 1) <= 0.05 for c in checks)


# ---- reset of mab_c2r_2 ----------------------------------------------------

RESET = drive100.RESETS[0]
RESET_LOG = (CASES / "drive100" / "reset_tt.out").read_text()


def test_reset_follows_the_statetable():
    assert [(e.pin, e.rising, e.output) for e in drive100.edges(RESET)] == [
        ("R", True, 0), ("R", False, 1), ("B", False, None), ("R", True, 0),
        ("R", False, None), ("B", True, 1), ("A", False, None), ("R", True, 0)]
    falls = [RESET.state(e) for e in drive100.edges(RESET) if e.pin == "R" and e.output == 0]
    assert falls == ["ab11", "ab10", "ab01"]


def test_reset_drives_r_on_its_own_instance():
    lines = drive100.reset_instance(RESET)
    assert "Xc2r_2_reset a_c2r_2_reset b_c2r_2_reset r_c2r_2_reset 0 0 vpwr_c2r_2_reset " \
           "vpwr_c2r_2_reset out_c2r_2_reset mab_c2r_2" in lines
    assert "Cc2r_2_reset out_c2r_2_reset 0 100f" in lines
    assert "Xc2r_2_reset" not in drive100.deck(BUILT)
    with pytest.raises(drive100.BenchError, match="mab_c2r_2 has ports S that the bench leaves open"):
        drive100.reset_instance(RESET, ("A", "B", "S", *drive100.SUPPLIES, "Q"))


def test_reset_keeps_the_length_of_the_run():
    assert drive100.stop((*drive100.PAIRS, RESET)) == drive100.stop()


def test_reset_figures_of_a_typical_run():
    result = drive100.reset_figures(RESET_LOG, 1.8)
    assert result["c2r_2_reset_fall_ab11_ps"] == pytest.approx(887.0759, abs=1e-3)
    assert result["c2r_2_reset_fall_ab10_ps"] == pytest.approx(797.8483, abs=1e-3)
    assert result["c2r_2_reset_fall_ab01_ps"] == pytest.approx(820.0548, abs=1e-3)
    assert result["c2r_2_reset_fall_ps"] == result["c2r_2_reset_fall_ab11_ps"]
    assert result["c2r_2_reset_rise_ps"] == pytest.approx(404.9823, abs=1e-3)


def test_reset_ratios_against_hand_values():
    result = drive100.reset_figures(RESET_LOG, 1.8)
    # the fall from A = B = 1 over the mean of c2r_2_own_d2, d4, d6 and d8
    mean = (327.0736 + 334.8960 + 316.1149 + 339.7229) / 4
    assert result["c2r_2_reset_ratio"] == pytest.approx(887.0759 / mean, rel=1e-6)
    # R's three rises and two falls weigh equally; B is the kit's larger pin
    r = ((3.64122 + 3.64121 + 3.64122) / 3 + (3.64124 + 3.63905) / 2) / 2 / 1.8
    b = (5.80963 + 5.78475) / 2 / 1.8
    assert result["c2r_2_reset_cin_r_ff"] == pytest.approx(r, rel=1e-6)
    assert result["c2r_2_reset_cin_ratio"] == pytest.approx(r / b, rel=1e-6)


@pytest.mark.parametrize("order", [("ab11", "ab10", "ab01"), ("ab01", "ab10", "ab11")])
def test_slowest_state_in_both_orders(order):
    delays = {"ab11": 800.0, "ab10": 900.0, "ab01": 850.0}
    side = drive100.ResetSide({s: delays[s] for s in order}, {"ab11": 400.0}, 2.0)
    assert side.slowest_fall == ("ab10", 900.0)


def test_slowest_state_of_the_log_moves_with_its_delay():
    # edge 4 is R rising from A = 1, B = 0
    log = with_value("c2r_2_reset_d4", "9.0e-10", RESET_LOG)
    result = drive100.reset_figures(log, 1.8)
    assert result["c2r_2_reset_fall_ps"] == pytest.approx(900.0)
    assert result["c2r_2_reset_fall_ab11_ps"] == pytest.approx(887.0759, abs=1e-3)


def test_state_whose_output_does_not_fall_fails():
    # Q still high after R rose from A = 1, B = 0
    with pytest.raises(drive100.BenchError, match="Q at 1.800 V after edge 4, not 0 V"):
        drive100.reset_figures(with_value("c2r_2_reset_h4", "1.8", RESET_LOG), 1.8)
    log = RESET_LOG.replace("c2r_2_reset_d4      =  7.978483e-10 targ=  1.988118e-08 trig=  "
                            "1.908334e-08", "c2r_2_reset_d4 failed!")
    with pytest.raises(drive100.BenchError, match="failed measure"):
        drive100.reset_figures(log, 1.8)


def test_level_just_past_a_tenth_of_the_supply_fails():
    drive100.reset_figures(with_value("c2r_2_reset_h4", "0.179", RESET_LOG), 1.8)
    with pytest.raises(drive100.BenchError, match="after edge 4"):
        drive100.reset_figures(with_value("c2r_2_reset_h4", "0.181", RESET_LOG), 1.8)
    drive100.reset_figures(with_value("c2r_2_reset_h0", "1.621", RESET_LOG), 1.8)
    with pytest.raises(drive100.BenchError, match="before the first edge"):
        drive100.reset_figures(with_value("c2r_2_reset_h0", "1.619", RESET_LOG), 1.8)


def test_lost_held_state_fails():
    # Q must hold 1 after B falls with A = 1, before R rises again
    with pytest.raises(drive100.BenchError, match="Q at 0.000 V after edge 3, not 1.8 V"):
        drive100.reset_figures(with_value("c2r_2_reset_h3", "0", RESET_LOG), 1.8)


def test_reset_delay_just_past_the_period_fails():
    limit = drive100.PERIOD_S - drive100.RAMP_S
    drive100.reset_figures(with_value("c2r_2_reset_d8", f"{limit * 0.999:.6e}", RESET_LOG), 1.8)
    with pytest.raises(drive100.BenchError, match="edge 8: delay .* outside the edge's period"):
        drive100.reset_figures(with_value("c2r_2_reset_d8", f"{limit * 1.001:.6e}", RESET_LOG),
                               1.8)


def test_missing_reset_measure_fails():
    log = re.sub(r"(?m)^c2r_2_reset_q5\s*=.*\n", "", RESET_LOG)
    with pytest.raises(drive100.BenchError, match="missing measures: c2r_2_reset_q5$"):
        drive100.reset_figures(log, 1.8)


def test_garbled_reset_measure_fails():
    with pytest.raises(drive100.BenchError, match="c2r_2_reset_d1 is not a number"):
        drive100.reset_figures(with_value("c2r_2_reset_d1", "8.8x-10", RESET_LOG), 1.8)


def test_reset_pin_giving_back_charge_fails():
    # edge 5 is R falling, which must draw a positive current
    with pytest.raises(drive100.BenchError, match="edge 5: pin R gives back charge"):
        drive100.reset_figures(with_value("c2r_2_reset_q5", "-3.6e-15", RESET_LOG), 1.8)


def test_reset_that_never_releases_q_fails():
    # R falls only where Q holds 0, and B sets Q afterwards
    sequence = ({"A": 1, "B": 1, "R": 0}, {"A": 1, "B": 1, "R": 1}, {"A": 1, "B": 0, "R": 1},
                {"A": 1, "B": 0, "R": 0}, {"A": 1, "B": 1, "R": 0})
    reset = replace(RESET, sequence=sequence)
    values = {"c2r_2_reset_h0": 1.8, "c2r_2_reset_d1": 8e-10, "c2r_2_reset_q1": -3.6e-15,
              "c2r_2_reset_h1": 0.0, "c2r_2_reset_h2": 0.0, "c2r_2_reset_q3": 3.6e-15,
              "c2r_2_reset_h3": 0.0, "c2r_2_reset_h4": 1.8}
    assert sorted(drive100.reset_names(reset)) == sorted(values)
    with pytest.raises(drive100.BenchError, match="needs edges of R in both directions"):
        drive100.reset_side(reset, values, 1.8)


def test_reset_figures_need_the_pair_in_the_same_log():
    log = re.sub(r"(?m)^c2r_2_own_d6\s*=.*\n", "", RESET_LOG)
    with pytest.raises(drive100.BenchError, match="missing measures: c2r_2_own_d6"):
        drive100.reset_figures(log, 1.8)


def test_post_prints_the_reset_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(RESET_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert drive100.main(["post"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["c2r_2_reset_ratio"] == "2.6926"
    assert printed["c2r_2_reset_cin_ratio"] == "0.6280"
    assert printed["c2r_2_ratio"] == "0.5732"

