# ----------------------------------------------------------------------------
# test_crosscheck.py   comparisons of the characteriser's second sources
# ----------------------------------------------------------------------------

import pytest

from mabrik import crosscheck as cc
from mabrik import function
from mabrik.characterize import CharacterizeError, Corner

TT = Corner("tt", "tt", 1.8, 25, "views/liberty/mabrik__tt_025C_1v80.lib")
INV = "sky130_fd_sc_hd__inv_4"


def test_a_row_just_past_its_tolerance_fails():
    assert cc.Row("kit", "x", 110.0, 100.0, 0.10, "ps").passed
    assert not cc.Row("kit", "x", 110.01, 100.0, 0.10, "ps").passed
    assert not cc.Row("kit", "x", 89.99, 100.0, 0.10, "ps").passed


def test_a_row_against_zero_fails():
    assert not cc.Row("kit", "x", 0.0, 0.0, 0.10, "ps").passed


def kit_figures(fn, rise, fall, rise_slew, fall_slew):
    arc, = fn.arcs()
    return {(fn.cell, arc.pin, arc.sense, ()): {"cell_rise": rise, "cell_fall": fall,
                                               "rise_transition": rise_slew,
                                               "fall_transition": fall_slew}}


def test_kit_inverter_at_its_own_point_agrees_and_a_swapped_edge_does_not():
    fn = cc.kit_function(INV)
    slew, load = cc.kit_point(INV, fn)
    assert (slew, load) == (0.122474, 0.0167788)
    rows = cc.kit_rows(fn, kit_figures(fn, 0.1008018, 0.05854, 0.06312, 0.04299))
    assert [r.item.split()[-1] for r in rows] == list(cc.FIGURES)
    assert rows[0].other == pytest.approx(100.8018)
    swapped = cc.kit_rows(fn, kit_figures(fn, 0.05854, 0.1008018, 0.04299, 0.06312))
    assert not any(r.passed for r in swapped)


def test_kit_figures_at_half_or_double_fail():
    fn = cc.kit_function(INV)
    for factor in (0.5, 2.0):
        rows = cc.kit_rows(fn, kit_figures(fn, 0.1008018 * factor, 0.05854 * factor,
                                           0.06312 * factor, 0.04299 * factor))
        assert not any(r.passed for r in rows)


def test_kit_cell_missing_from_the_liberty_fails():
    with pytest.raises(Exception, match="nokit"):
        cc.kit_function("nokit__inv_4")


def test_energy_into_a_known_load_is_c_v_squared():
    fn = function.load("mab_inv_4")
    good = cc.energy_rows(fn, TT, {"rise_supply": 0.85 * 1.8 ** 2 * 1.03, "fall_supply": 0.05},
                          0.85)
    assert all(r.passed for r in good)
    # the load charged on the falling edge, or counted twice
    swapped = cc.energy_rows(fn, TT, {"rise_supply": 0.05, "fall_supply": 0.85 * 1.8 ** 2},
                             0.85)
    doubled = cc.energy_rows(fn, TT, {"rise_supply": 2 * 0.85 * 1.8 ** 2, "fall_supply": 0.0},
                             0.85)
    assert not all(r.passed for r in swapped) and not all(r.passed for r in doubled)


def leakage_case(first_op, second_op, first_average, second_average):
    fn = function.load("mab_inv_4")
    states = tuple(("mab_inv_4", tuple(levels.items()), state, ())
                   for levels, state in fn.states())
    point = {"i(vp0)": -first_op / 1.8e9, "i(vp1)": -second_op / 1.8e9}
    average = {"avg_i_vp0": -first_average / 1.8e9, "avg_i_vp1": -second_average / 1.8e9}
    return cc.leakage_rows(fn, TT, point, average, states)


def test_leakage_rows_compare_each_state_with_its_own_transient():
    rows = leakage_case(0.017, 1.57, 0.0171, 1.571)
    assert [r.item for r in rows] == ["mab_inv_4 !A", "mab_inv_4 A"]
    assert all(r.passed for r in rows) and cc.swapped(rows) == []


@pytest.mark.parametrize("order", [(0.017, 1.57), (1.57, 0.017)])
def test_swapped_leakage_states_are_caught_in_either_order(order):
    low, high = order
    rows = leakage_case(high, low, low, high)
    assert not any(r.passed for r in rows)
    assert sorted(cc.swapped(rows)) == ["mab_inv_4 !A", "mab_inv_4 A"]


def test_report_counts_misses():
    rows = [cc.Row("kit", "a", 1.0, 1.0, 0.1, "ps"), cc.Row("kit", "b", 2.0, 1.0, 0.1, "ps")]
    text = cc.report(rows)
    assert "MISS" in text.splitlines()[2] and text.endswith("1 of 2 within tolerance")


def test_no_typical_corner_fails():
    with pytest.raises(CharacterizeError, match="no typical corner"):
        cc.typical([Corner("ss", "ss", 1.6, 100, "x.lib")])


def test_pin_capacitance_of_the_committed_liberty_against_the_hand_figure(monkeypatch):
    netlists = cc.ch.EXTRACTED
    assert (netlists / "mab_inv_4.spice").exists(), "run make extract first"
    liberty = cc.ROOT / "views" / "liberty" / "mabrik__tt_025C_1v80.lib"
    row = cc.capacitance_row(TT, liberty, netlists)
    assert row.passed and row.unit == "fF"
    measured = cc.kitlib.capacitance(liberty, "mab_inv_4", "A")
    for factor in (0.5, 2.0):
        monkeypatch.setattr(cc.kitlib, "capacitance", lambda *a, f=factor: measured * f)
        assert not cc.capacitance_row(TT, liberty, netlists).passed
