# ----------------------------------------------------------------------------
# test_crosscheck.py   comparisons of the characteriser's second sources
# ----------------------------------------------------------------------------

import re

import pytest

from mabrik.studies import crosscheck as cc
from mabrik.characterisation import function
from mabrik.characterisation.characterize import CharacterizeError, Corner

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
    assert all(r.passed for r in rows)
    assert [r.ours for r in rows] == pytest.approx([r.other for r in rows], rel=1e-3)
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


# ---- own decks ----------------------------------------------------------------

LIBERTY = cc.ROOT / "views" / "liberty" / "mabrik__tt_025C_1v80.lib"


def event(cell, pin, edge, state=None, **levels):
    fn = function.load(cell)
    base = {n: levels.get(n, 0) for n in fn.inputs} | {pin: 0 if edge == "rise" else 1}
    return cc.Event(cell, pin, tuple(base.items()), state)


def test_events_come_from_the_still_states_of_the_function_source():
    fn = function.load("mab_c2_2")
    found = cc.events(fn)
    assert len(found) == 12
    assert event("mab_c2_2", "B", "fall", 1, A=0) in found
    assert event("mab_c2_2", "B", "fall", 0, A=1) not in found
    assert [e.edge for e in cc.events(function.load("mab_inv_4"))] == ["rise", "fall"]


def test_charge_deck_sets_the_held_state_and_pushes_the_right_way():
    fn = function.load("mab_c2_2")
    chosen = [event("mab_c2_2", "B", "rise", 0, A=1), event("mab_c2_2", "B", "fall", 1, A=0)]
    ports = {"mab_c2_2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q"]}
    text, names = cc.charge_deck(TT, chosen, {"mab_c2_2": fn}, {"mab_c2_2": "x.spice"}, ports)
    assert names == ["t0", "b0_q", "e0_q", "t1", "b1_q", "e1_q"]
    assert "B0 0 s0_B I = 2e-06" in text and "B1 s1_B 0 I = 2e-06" in text
    assert ".ic v(s0_B)=0 v(o0_Q)=0 v(s1_B)=1.8 v(o1_Q)=1.8" in text
    assert "when v(s0_B)=1.8 rise=1" in text and "when v(s1_B)=0 fall=1" in text
    assert "X0 s0_A s0_B 0 0 vdd vdd o0_Q mab_c2_2" in text


def test_charge_is_current_times_time_over_the_swing():
    fn = function.load("mab_c2_2")
    chosen = [event("mab_c2_2", "B", "rise", 0, A=1)]
    # 2 uA for 3.4 ns over 1.8 V is 3.778 fF by hand
    measured = {"t0": (1.0005 + 3.4) * 1e-9, "b0_q": 0.0, "e0_q": 1.8}
    (value,) = cc.charges(TT, chosen, {"mab_c2_2": fn}, measured).values()
    assert value == pytest.approx(2e-6 * 3.4e-9 / 1.8 * 1e12) and value == pytest.approx(0.003778, rel=1e-3)


@pytest.mark.parametrize("measured, message", [
    ({"t0": 4.4e-9, "b0_q": 0.0, "e0_q": 0.0}, "Q ends at 0.000 V, not 1.8 V"),
    ({"t0": 4.4e-9, "b0_q": 1.8, "e0_q": 1.8}, "Q starts at 1.800 V, not 0 V"),
    ({"t0": 0.5e-9, "b0_q": 0.0, "e0_q": 1.8}, "crossed before the current began"),
])
def test_an_edge_that_went_wrong_stops_the_check(measured, message):
    fn = function.load("mab_c2_2")
    with pytest.raises(CharacterizeError, match=message):
        cc.charges(TT, [event("mab_c2_2", "B", "rise", 0, A=1)], {"mab_c2_2": fn}, measured)


def figures_of(rise_values, fall_values, cell="mab_c2_2", pin="B"):
    states = iter((0, 1, 0))
    found = {}
    for value in rise_values:
        found[event(cell, pin, "rise", next(states), A=1)] = value
    states = iter((1, 0, 1))
    for value in fall_values:
        found[event(cell, pin, "fall", next(states), A=0)] = value
    return found


@pytest.mark.parametrize("order", [(0.002447, 0.003797), (0.003797, 0.002447)])
def test_the_largest_charge_of_each_edge_is_taken_in_either_order(order):
    rows = cc.capacitance_rows(LIBERTY, figures_of(order, tuple(reversed(order))))
    assert [r.item for r in rows] == ["mab_c2_2 B rise", "mab_c2_2 B fall", "mab_c2_2 B"]
    assert [r.other for r in rows] == pytest.approx([3.797, 3.797, 3.797])
    assert all(r.passed for r in rows)


def test_a_pin_without_one_of_its_edges_fails():
    with pytest.raises(CharacterizeError, match="has no fall"):
        cc.capacitance_rows(LIBERTY, figures_of((0.0038,), ()))


def test_capacitance_just_past_its_bound_fails():
    rise, fall = cc.kitlib.edge_capacitance(LIBERTY, "mab_c2_2", "B")
    inside = cc.capacitance_rows(LIBERTY, figures_of((rise / 1.0499,), (fall / 0.9501,)))
    past = cc.capacitance_rows(LIBERTY, figures_of((rise / 1.0501,), (fall / 0.9499,)))
    assert [r.passed for r in inside[:2]] == [True, True]
    assert [r.passed for r in past[:2]] == [False, False]


def test_energy_is_supply_charge_less_the_load_charge_by_hand():
    # 30.4389 fC from the supply, 0.9048 fC into the load and 1.3 nA of
    # leakage over 6 ns: 1.8 V * (30.4389 - 0.9048 - 0.0078) fC = 53.15 fJ
    measured = {"supply_up": -30.4389e-15, "load_up": 0.9048e-15,
                "supply_down": -40.0089e-15, "load_down": -0.9139e-15,
                "still_0": -1.3e-9, "still_1": -1.3e-9, "still_2": -1.3e-9}
    positive = cc.energies(TT, "positive_unate", measured)
    assert positive["rise"] == pytest.approx(0.05314, abs=1e-5)
    assert positive["fall"] == pytest.approx(0.07200, abs=1e-5)
    negative = cc.energies(TT, "negative_unate", measured)
    assert negative == {"rise": positive["fall"], "fall": positive["rise"]}


def energy_case(rise, fall):
    fn = function.load("mab_buf_8")
    arc, = fn.arcs()
    return cc.energy_rows(LIBERTY, fn, arc, {"rise": rise, "fall": fall})


def test_energy_rows_read_the_liberty_at_its_first_point():
    rows = energy_case(0.05336, 0.0719)
    assert [r.ours for r in rows] == pytest.approx([0.05335712, 0.07189946])
    assert all(r.passed for r in rows)
    assert not any(r.passed for r in energy_case(0.0719, 0.05336))
    assert all(r.passed for r in energy_case(0.05335712 / 1.0499, 0.07189946 / 0.9501))
    assert not any(r.passed for r in energy_case(0.05335712 / 1.0501, 0.07189946 / 0.9499))


def leakage_case(first, second):
    average = {"still0": -first / 1.8e9, "still1": -second / 1.8e9}
    return cc.leakage_rows(TT, LIBERTY, [("mab_inv_4", "!A"), ("mab_inv_4", "A")], average)


def test_leakage_rows_compare_each_state_with_its_own_transient():
    rows = leakage_case(0.0171, 1.571)
    assert [r.item for r in rows] == ["mab_inv_4 !A", "mab_inv_4 A"]
    assert all(r.passed for r in rows) and cc.swapped(rows) == []


@pytest.mark.parametrize("order", [(0.0171, 1.571), (1.571, 0.0171)])
def test_swapped_leakage_states_are_caught_in_either_order(tmp_path, order):
    low, high = order
    planted = tmp_path / "planted.lib"
    text = LIBERTY.read_text()
    planted.write_text(text.replace("value : 0.01706717;", "value : @;")
                       .replace("value : 1.572886;", "value : 0.01706717;")
                       .replace("value : @;", "value : 1.572886;"))
    average = {"still0": -low / 1.8e9, "still1": -high / 1.8e9}
    labels = [("mab_inv_4", "!A"), ("mab_inv_4", "A")]
    if low > high:
        labels.reverse()
    rows = cc.leakage_rows(TT, planted, labels, average)
    assert not any(r.passed for r in rows)
    assert sorted(cc.swapped(rows)) == ["mab_inv_4 !A", "mab_inv_4 A"]


def test_states_closer_than_the_bound_are_not_called_swapped():
    rows = [cc.Row("leakage", "c !A&B", 0.80, 0.70, 0.05, "nW"),
            cc.Row("leakage", "c A&!B", 0.797, 0.797, 0.05, "nW")]
    assert cc.swapped(rows) == ["c !A&B"]
    rows[0] = cc.Row("leakage", "c !A&B", 0.60, 0.70, 0.05, "nW")
    assert cc.swapped(rows) == []


def test_still_deck_holds_each_state_and_a_lost_state_fails():
    fn = function.load("mab_c2_2")
    ports = {"mab_c2_2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q"]}
    text, names, labels, expected = cc.still_deck(TT, [fn], {"mab_c2_2": "x.spice"}, ports)
    assert labels[2] == ("mab_c2_2", "!A&B&Q") and expected[2] == ("held2_q", 1.8)
    assert "v(o2_Q)=1.8" in text.splitlines()[-3] and names[:2] == ["held0_q", "still0"]
    measured = {name: level for name, level in expected}
    cc.held(TT, expected, measured)
    measured["held2_q"] = 0.3
    with pytest.raises(CharacterizeError, match="held2_q is at 0.300 V, not 1.8 V"):
        cc.held(TT, expected, measured)


def test_a_state_missing_from_the_liberty_fails():
    with pytest.raises(cc.kitlib.LibertyError, match="no leakage state A&B"):
        cc.leakage_rows(TT, LIBERTY, [("mab_inv_4", "A&B")], {"still0": -1e-9})


def test_report_counts_misses():
    rows = [cc.Row("kit", "a", 1.0, 1.0, 0.1, "ps"), cc.Row("kit", "b", 2.0, 1.0, 0.1, "ps")]
    text = cc.report(rows)
    assert "MISS" in text.splitlines()[2] and text.endswith("1 of 2 within tolerance")


def test_no_typical_corner_fails():
    with pytest.raises(CharacterizeError, match="no typical corner"):
        cc.typical([Corner("ss", "ss", 1.6, 100, "x.lib")])


# ---- C-element arcs at one table point -------------------------------------------

RESET_FALL = "!A&B | A&!B | A&B"              # when of R to Q fall: every state that holds Q at 1

def test_switches_are_the_held_states_of_each_arc_at_the_middle_of_the_grid():
    chosen = cc.switches(LIBERTY, cc.logic_cells())
    assert [(s.arc, s.edge, s.start) for s in chosen] == [
        ("mab_c2_2 A to Q", "rise", "!A&B&!Q"), ("mab_c2r_2 R to Q", "fall", "!A&B&!R&Q"),
        ("mab_c2r_2 R to Q", "fall", "A&!B&!R&Q"), ("mab_c2r_2 R to Q", "fall", "A&B&!R&Q")]
    table = cc.kitlib.arc_table(LIBERTY, "mab_c2r_2", "Q", "cell_fall", "R", RESET_FALL)
    assert {(s.slew, s.load) for s in chosen[1:]} == {(table.slews[3], table.loads[3])}
    assert [s.when for s in chosen] == ["B", RESET_FALL, RESET_FALL, RESET_FALL]


def test_arc_deck_sets_each_held_state_and_ramps_one_pin():
    chosen = cc.switches(LIBERTY, cc.logic_cells())[:2]
    ports = {"mab_c2_2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q"],
             "mab_c2r_2": ["A", "B", "R", "VGND", "VNB", "VPB", "VPWR", "Q"]}
    text, names = cc.arc_deck(TT, chosen, {"mab_c2_2": "c2.spice", "mab_c2r_2": "c2r.spice"},
                              ports)
    assert names[:6] == ["before0", "after0", "pin0", "middle0", "low0", "high0"]
    assert len(names) == 12
    assert "V0_A a0_A 0 pwl(0 0 2n 0 2.20412n 1.8)" in text and "V0_B a0_B 0 1.8" in text
    assert "V1_R a1_R 0 pwl(0 0 2n 0 2.20412n 1.8)" in text and "V1_A a1_A 0 0" in text
    assert "X1 a1_A a1_B a1_R 0 0 vdd vdd q1 mab_c2r_2" in text
    assert ".ic v(q0)=0 v(q1)=1.8" in text
    assert ".meas tran middle0 when v(q0)=0.9 rise=1 td=2n" in text
    assert ".meas tran high1 when v(q1)=1.44 fall=1 td=2n" in text


def arc_case(**changes):
    """Measures of one A to Q rise of mab_c2_2: the pin crosses the middle
    at 2.102 ns and Q at 2.250, 2.215 and 2.284 ns."""
    measured = {"before0": 0.0, "after0": 1.8, "pin0": 2.102e-9, "middle0": 2.250e-9,
                "low0": 2.215e-9, "high0": 2.284e-9}
    return {k: changes.get(k.rstrip("0"), v) for k, v in measured.items()}


def test_arc_delay_and_slew_by_hand():
    chosen = cc.switches(LIBERTY, cc.logic_cells())[:1]
    (delay, slew), = cc.arc_figures(TT, chosen, arc_case()).values()
    assert delay == pytest.approx(0.148) and slew == pytest.approx(0.069)
    assert cc.arc_figures(TT, chosen, arc_case(before=0.179, after=1.621))


@pytest.mark.parametrize("changes, message", [
    ({"before": 0.181}, "Q is at 0.181 V before the edge, not 0 V"),
    ({"after": 1.619}, "Q is at 1.619 V at the end, not 1.8 V"),
    ({"middle": 1.99e-9, "low": 1.98e-9}, "middle, low crossed before the edge began"),
])
def test_an_arc_edge_that_went_wrong_stops_the_check(changes, message):
    chosen = cc.switches(LIBERTY, cc.logic_cells())[:1]
    with pytest.raises(CharacterizeError, match=re.escape("mab_c2_2 A to Q rise from !A&B&!Q: "
                                                          + message)):
        cc.arc_figures(TT, chosen, arc_case(**changes))


def printed(measured, **lines):
    text = {k: f"{k:<20}=  {v:e}" for k, v in measured.items()} | lines
    return "\n".join(v for v in text.values() if v) + "\n"


@pytest.mark.parametrize("lines, message", [
    ({"middle0": "middle0             =  2.2O5e-09"}, "measure middle0 is not a number"),
    ({"high0": ""}, "missing measures: high0"),
    ({"high0": " .meas tran high0 when v(q0)=1.44 rise=1 td=2n failed!"},
     "a failed measure: .meas tran high0"),
    ({"before0": "before0             =  1.79e+00",
      "middle0": " .meas tran middle0 when v(q0)=0.9 rise=1 td=2n failed!"},
     "Q is at 1.790 V before the edge, not 0 V"),
])
def test_garbled_missing_or_failed_arc_measures_fail(lines, message):
    chosen = cc.switches(LIBERTY, cc.logic_cells())[:1]
    assert cc.arc_measures(TT, chosen, printed(arc_case())) == pytest.approx(arc_case())
    with pytest.raises(CharacterizeError, match=re.escape(message)):
        cc.arc_measures(TT, chosen, printed(arc_case(), **lines))


def reset_case(delays, slews=(0.12, 0.13, 0.14)):
    chosen = cc.switches(LIBERTY, cc.logic_cells())[1:]
    return chosen, dict(zip(chosen, zip(delays, slews)))


@pytest.mark.parametrize("delays", [(0.50, 0.54, 0.63), (0.63, 0.54, 0.50), (0.54, 0.63, 0.50)])
def test_the_slowest_held_state_is_taken_in_any_order(delays):
    chosen, figures = reset_case(delays)
    rows = cc.arc_rows(LIBERTY, figures)
    slowest = chosen[delays.index(0.63)]
    assert [r.item for r in rows] == [f"mab_c2r_2 R to Q {kind} from {slowest.start}"
                                      for kind in ("cell_fall", "fall_transition")]
    assert [r.other for r in rows] == pytest.approx([630, figures[slowest][1] * 1e3])


def test_arc_figures_just_past_their_bound_fail():
    delay = cc.kitlib.arc_table(LIBERTY, "mab_c2r_2", "Q", "cell_fall", "R",
                                RESET_FALL).values[3][3]
    slew = cc.kitlib.arc_table(LIBERTY, "mab_c2r_2", "Q", "fall_transition", "R",
                               RESET_FALL).values[3][3]
    for factor, passed in ((1.0499, True), (0.9501, True), (1.0501, False), (0.9499, False)):
        # the middle state is the slowest, whatever the table's own delay
        _, figures = reset_case((delay / 3, delay / factor, delay / 2),
                                (slew / 3, slew / factor, slew / 2))
        assert [r.passed for r in cc.arc_rows(LIBERTY, figures)] == [passed, passed]


def test_arc_rows_of_a_moved_point_or_a_missing_group_fail(tmp_path):
    chosen, figures = reset_case((0.5, 0.6, 0.7))
    moved = {cc.Switch(**{**s.__dict__, "load": 0.02}): v for s, v in figures.items()}
    with pytest.raises(cc.kitlib.LibertyError, match=r"0.015 pF at \(3, 3\), where 0.122475 ns "
                                                    r"and 0.02 pF were simulated"):
        cc.arc_rows(LIBERTY, moved)
    path = tmp_path / "no_when.lib"
    path.write_text(LIBERTY.read_text().replace('when : "A&B";', 'when : "A";'))
    figures = {cc.Switch(**{**s.__dict__, "edge": "rise", "when": "A&B"}): v
               for s, v in figures.items()}
    with pytest.raises(cc.kitlib.LibertyError,
                       match="0 timing groups of related_pin R and when A&B"):
        cc.arc_rows(path, figures)


# ---- planted Liberty files against the own decks -----------------------------

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    assert (cc.ch.EXTRACTED / "mab_c2_2.spice").exists(), "run make extract first"
    found, _ = cc.second_sources(tmp_path_factory.mktemp("second"), cc.ch.EXTRACTED, LIBERTY)
    return found


def planted(tmp_path, changes):
    """A copy of the typical Liberty with (cell, group, key, factor or value)
    changes, each on the first such key after the group's opening."""
    text = LIBERTY.read_text()
    for cell, group, key, change in changes:
        start = text.index(f'cell ("{cell}")')
        start = text.index(group, start)
        match = re.compile(re.escape(key) + r'\s*:?\s*\(?\s*\\?\s*"?([-0-9.e]+)').search(text, start)
        value = float(match.group(1))
        new = change(value) if callable(change) else change
        text = text[:match.start(1)] + f"{new:.7g}" + text[match.end(1):]
    path = tmp_path / "planted.lib"
    path.write_text(text)
    return path


def missed(rows):
    return sorted(r.item for r in rows if not r.passed)


def test_the_committed_liberty_agrees_with_the_own_decks(second):
    rows = cc.own_rows(LIBERTY, second)
    assert missed(rows) == []
    assert len([r for r in rows if r.check == "capacitance"]) == 27
    assert len([r for r in rows if r.check == "arc"]) == 4


def test_inverter_pin_at_1_6_times_fails(tmp_path, second):
    every = planted(tmp_path, [("mab_inv_4", 'pin ("A")', key, lambda v: v * 1.6)
                               for key in ("capacitance", "rise_capacitance", "fall_capacitance")])
    assert missed(cc.own_rows(every, second)) == ["mab_inv_4 A", "mab_inv_4 A fall",
                                                  "mab_inv_4 A rise"]
    mean = planted(tmp_path, [("mab_inv_4", 'pin ("A")', "capacitance", 0.01796)])
    assert missed(cc.own_rows(mean, second)) == ["mab_inv_4 A"]


def test_c_element_pin_at_1_3_times_fails(tmp_path, second):
    path = planted(tmp_path, [("mab_c2_2", 'pin ("B")', "fall_capacitance", lambda v: v * 1.3)])
    assert missed(cc.own_rows(path, second)) == ["mab_c2_2 B fall"]
    path = planted(tmp_path, [("mab_c2_2", 'pin ("A")', "rise_capacitance", lambda v: v / 1.3)])
    assert missed(cc.own_rows(path, second)) == ["mab_c2_2 A rise"]


@pytest.mark.parametrize("rise, fall, misses", [
    # the characteriser before its pins started high, and the same swapped
    (0.003755294, 0.002909572, ["mab_c2_2 B fall"]),
    (0.002909572, 0.003755294, ["mab_c2_2 B rise"]),
])
def test_c_element_pin_that_misses_its_switching_fall_fails(tmp_path, second, rise, fall, misses):
    path = planted(tmp_path, [("mab_c2_2", 'pin ("B")', "rise_capacitance", rise),
                              ("mab_c2_2", 'pin ("B")', "fall_capacitance", fall)])
    assert missed(cc.own_rows(path, second)) == misses


def test_swapped_or_doubled_internal_energy_fails(tmp_path, second):
    rise = cc.kitlib.power(LIBERTY, "mab_buf_8", "X", "rise_power", "A").values[0][0]
    fall = cc.kitlib.power(LIBERTY, "mab_buf_8", "X", "fall_power", "A").values[0][0]
    swapped = planted(tmp_path, [("mab_buf_8", "rise_power", "values", fall),
                                 ("mab_buf_8", "fall_power", "values", rise)])
    names = ["mab_buf_8 A to X fall_power 0.01 ns 0.5 fF", "mab_buf_8 A to X rise_power 0.01 ns 0.5 fF"]
    assert missed(cc.own_rows(swapped, second)) == names
    doubled = planted(tmp_path, [("mab_buf_8", "fall_power", "values", lambda v: v * 2)])
    assert missed(cc.own_rows(doubled, second)) == names[:1]


def arc_values(text, cell, related, when, kind):
    """Start and end of the values of one table of a timing group."""
    body = cc.kitlib.group(text, "cell", cell, "planted")
    offset = text.index(body)
    for timing in cc.kitlib.groups(body, "timing", None, cell):
        if (cc.kitlib.attribute(timing, "related_pin"), cc.kitlib.attribute(timing, "when")) \
                == (related, when):
            table = cc.kitlib.group(timing, kind, None, cell)
            values = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
            start = offset + body.index(timing) + timing.index(table) + values.start(1)
            return start, start + len(values.group(1))
    raise AssertionError(f"{cell} has no timing group of {related} when {when}")


def arcs_planted(tmp_path, changes):
    """A copy of the typical Liberty in which each table (cell, related,
    when, kind) is scaled by a factor or takes the values of another table
    (related, when, kind) of the same cell."""
    text = LIBERTY.read_text()
    for (cell, related, when, kind), change in changes:
        start, end = arc_values(text, cell, related, when, kind)
        if isinstance(change, tuple):
            first, last = arc_values(text, cell, *change)
            new = text[first:last]
        else:
            new = re.sub(r"\d[\d.]*(?:e-?\d+)?", lambda m: f"{float(m.group()) * change:.7g}",
                         text[start:end])
        assert new != text[start:end]
        text = text[:start] + new + text[end:]
    path = tmp_path / "arcs.lib"
    path.write_text(text)
    return path


def arc_items(second, *kinds):
    return sorted(r.item for r in cc.arc_rows(LIBERTY, second.arcs)
                  if r.item.split(" from ")[0].endswith(kinds))


def test_doubled_c_element_cell_rise_fails(tmp_path, second):
    path = arcs_planted(tmp_path, [(("mab_c2_2", "A", "B", "cell_rise"), 2.0)])
    assert missed(cc.own_rows(path, second)) == arc_items(second, "A to Q cell_rise")


def test_c_element_rise_tables_exchanged_for_the_fall_tables_fail(tmp_path, second):
    path = arcs_planted(tmp_path, [
        (("mab_c2_2", "A", "B", "cell_rise"), ("A", "!B", "cell_fall")),
        (("mab_c2_2", "A", "B", "rise_transition"), ("A", "!B", "fall_transition"))])
    assert missed(cc.own_rows(path, second)) == arc_items(second, "A to Q cell_rise",
                                                          "A to Q rise_transition")


@pytest.mark.parametrize("fall, rise", [("cell_fall", "cell_rise"),
                                        ("fall_transition", "rise_transition")])
def test_reset_fall_table_replaced_by_the_release_rise_table_fails(tmp_path, second, fall, rise):
    path = arcs_planted(tmp_path, [(("mab_c2r_2", "R", RESET_FALL, fall), ("R", "A&B", rise))])
    assert missed(cc.own_rows(path, second)) == arc_items(second, f"R to Q {fall}")
