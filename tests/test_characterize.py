# ----------------------------------------------------------------------------
# test_characterize.py   characteriser's grid, decks and measurements
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik.characterisation import characterize as ch
from mabrik.characterisation import function, kitlib, liberty, verilog
from mabrik.characterisation.characterize import CharacterizeError, Corner, Deck, Probe
from mabrik.characterisation.function import Function

TT = Corner("tt", "tt", 1.8, 25, "views/liberty/mabrik__tt_025C_1v80.lib")
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterize"


# ---- grid ------------------------------------------------------------------

def test_corners_come_from_the_limits_file():
    names = [(c.name, c.vdd, c.temp) for c in ch.corners()]
    assert names == [("tt", 1.8, 25), ("ss", 1.6, 100)]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="cannot read the corners"):
        ch.corners(tmp_path / "none.toml")


def test_grid_runs_from_10_ps_to_1_5_ns_and_to_max_capacitance():
    assert ch.slews()[0] == 0.01 and ch.slews()[-1] == 1.5 and len(ch.slews()) == 7
    grid = ch.loads(0.85)
    assert grid[0] == 0.0005 and grid[-1] == 0.85 and grid == sorted(grid)


def test_load_just_past_max_capacitance_is_refused():
    assert ch.checked_load(0.85, 0.85) == 0.85
    with pytest.raises(CharacterizeError, match="past max_capacitance"):
        ch.checked_load(0.8501, 0.85)


def test_max_capacitance_under_the_first_load_is_refused():
    with pytest.raises(CharacterizeError, match="not above"):
        ch.loads(0.0004)


def test_ramp_is_the_full_swing_of_a_20_to_80_slew():
    assert ch.ramp(0.1) == pytest.approx(0.1 / 0.6)


# ---- worst side state --------------------------------------------------------

@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": 2.0}, "b"), ({"b": 2.0, "a": 1.0}, "b")])
def test_worst_takes_the_largest_in_either_order(values, key):
    assert ch.worst(values) == (key, 2.0)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_least_takes_the_smallest_in_either_order(values):
    assert ch.worst(values, largest=False) == ("a", 1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(CharacterizeError):
        ch.worst({})


# ---- decks -----------------------------------------------------------------

def and_or() -> Function:
    return Function("and_or", {"A": "input", "B": "input", "C": "input", "Y": "output"},
                    {"Y": "A&(B|C)"}, None, {"Y": 0.1})


def test_an_arc_allowing_three_side_states_gets_a_deck_for_each():
    decks = ch.table_decks(and_or(), TT, "x.spice")
    a_decks = [d for d in decks if d.probes[0].pin == "A"]
    assert len(a_decks) == 3
    assert all(len(d.probes) == 49 for d in decks)


def fake_table(deck: Deck, delay_ns: float) -> dict[str, float]:
    """Measures of a deck whose probes all show one delay, settled, with no
    supply charge."""
    vdd, result = deck.corner.vdd, {}
    for index, probe in enumerate(deck.probes):
        result |= {f"d_r{index}": delay_ns * 1e-9, f"d_f{index}": delay_ns * 1e-9 / 2,
                   f"s_r{index}": 0.1e-9, f"s_f{index}": 0.1e-9,
                   f"q_r{index}": 0.0, f"q_f{index}": 0.0,
                   f"l_0{index}": 0.0, f"l_1{index}": 0.0, f"l_2{index}": 0.0}
        for output, levels in probe.levels:
            for k, level in enumerate(levels):
                result[f"y{k}_{output.lower()}{index}"] = level * vdd
    return result


@pytest.mark.parametrize("delays", [(0.1, 0.3, 0.2), (0.3, 0.1, 0.2), (0.2, 0.1, 0.3)])
def test_an_arc_takes_the_slowest_side_state_in_any_order(delays):
    decks = [d for d in ch.table_decks(and_or(), TT, "x.spice") if d.probes[0].pin == "A"]
    by_side = {}
    for deck, delay in zip(decks, delays):
        measured = fake_table(deck, delay)
        for index in range(len(deck.probes)):
            measured[f"s_r{index}"] = delay * 1e-9 / 10
        by_side[int(deck.name.rsplit(".", 1)[1])] = ch.table_figures(deck, measured)
    tables = ch.slowest(by_side)
    flat = {name: [v for row in tables[name] for v in row] for name in tables}
    assert flat["cell_rise"] == pytest.approx([0.3] * 49)
    assert flat["cell_fall"] == pytest.approx([0.15] * 49)
    # the slew goes with the delay it was measured beside
    assert flat["rise_transition"] == pytest.approx([0.03] * 49)


def test_energy_of_the_rising_output_loses_the_load_charge():
    fn = Function("inv", {"A": "input", "Y": "output"}, {"Y": "!A"}, None, {"Y": 0.1})
    deck = ch.table_decks(fn, TT, "x.spice")[0]
    measured = fake_table(deck, 0.1)
    probe = deck.probes[-1]
    index = len(deck.probes) - 1
    charge = probe.load * 1e-12 * 1.8          # coulombs drawn to charge the load
    # the output of an inverter rises on the falling input, the second window
    measured[f"q_f{index}"] = -charge
    figures = ch.table_figures(deck, measured)[probe.key]
    assert figures["rise_power"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fall_power"] == pytest.approx(0.0, abs=1e-9)
    measured[f"q_r{index}"], measured[f"q_f{index}"] = -charge, 0.0
    swapped = ch.table_figures(deck, measured)[probe.key]
    assert swapped["fall_power"] == pytest.approx(probe.load * 1.8 ** 2)
    assert swapped["rise_power"] == pytest.approx(-probe.load * 1.8 ** 2)


def test_an_unsettled_output_stops_the_run():
    fn = Function("inv", {"A": "input", "Y": "output"}, {"Y": "!A"}, None, {"Y": 0.1})
    deck = ch.table_decks(fn, TT, "x.spice")[0]
    measured = fake_table(deck, 0.1)
    measured["y1_y0"] = 0.9
    with pytest.raises(CharacterizeError, match="Y at 0.900 V 12.0 ns after edge 1"):
        ch.table_figures(deck, measured)


def test_delay_and_slew_sense_follow_the_arc():
    fn = Function("inv", {"A": "input", "Y": "output"}, {"Y": "!A"}, None, {"Y": 0.1})
    deck = ch.table_decks(fn, TT, "x.spice")[0]
    measured = fake_table(deck, 0.4)
    figures = ch.table_figures(deck, measured)[deck.probes[0].key]
    # the rising input comes first and gives the inverter's falling output
    assert figures["cell_fall"] == pytest.approx(0.4)
    assert figures["cell_rise"] == pytest.approx(0.2)
    text = "\n".join(ch.measures(deck, 0, deck.probes[0]).values())
    assert "rise=1 td=1.0n targ v(o0_Y) val=0.9 fall=1" in text


def test_c_element_arc_decks_move_the_last_input_once_from_its_state():
    fn = function.load("mab_c2_2")
    decks = {d.name: d for d in ch.table_decks(fn, TT, "x.spice")}
    assert sorted(decks) == ["mab_c2_2.A.Q.positive.fall.0", "mab_c2_2.A.Q.positive.rise.0",
                             "mab_c2_2.B.Q.positive.fall.0", "mab_c2_2.B.Q.positive.rise.0"]
    deck = decks["mab_c2_2.A.Q.positive.fall.0"]
    probe = deck.probes[0]
    assert [dict(v) for v in probe.vectors] == [{"A": 1, "B": 1}, {"A": 1, "B": 0}]
    assert probe.levels == (("Q", (1, 0)),)
    assert ch.pin_steps(deck, probe, "A")[-1] == (deck.edge_ns, 0)
    assert deck.stop_ns == deck.edge_ns + ch.WINDOW_NS
    text = "\n".join(ch.measures(deck, 0, probe).values())
    assert f"fall=1 td={deck.edge_ns}n targ v(o0_Q) val=0.9 fall=1" in text
    assert "d_r0" not in ch.measures(deck, 0, probe)


def test_c_element_arc_gives_only_its_own_edge():
    fn = function.load("mab_c2_2")
    deck = next(d for d in ch.table_decks(fn, TT, "x.spice") if d.name.endswith("rise.0"))
    figures = ch.table_figures(deck, fake_table(deck, 0.3))[(0, 0)]
    assert figures["cell_rise"] == pytest.approx(0.3)
    assert "cell_fall" not in figures and "fall_power" not in figures
    tables = ch.slowest({0: ch.table_figures(deck, fake_table(deck, 0.3))})
    assert sorted(tables) == ["cell_rise", "rise_power", "rise_transition"]


def test_reset_fall_takes_the_slowest_of_the_three_states_holding_one():
    fn = function.load("mab_c2r_2")
    decks = [d for d in ch.table_decks(fn, TT, "x.spice") if ".R.Q.negative.fall." in d.name]
    assert len(decks) == 3
    for deck in decks:
        probe = deck.probes[0]
        assert dict(probe.vectors[-1])["R"] == 0 and probe.levels == (("Q", (1, 0)),)
    for order in ((0.2, 0.5, 0.3), (0.5, 0.3, 0.2)):
        by_side = {}
        for deck, delay in zip(decks, order):
            measured = fake_table(deck, 0.0)
            for index in range(len(deck.probes)):
                measured[f"d_r{index}"] = delay * 1e-9
            by_side[int(deck.name.rsplit(".", 1)[1])] = ch.table_figures(deck, measured)
        assert ch.slowest(by_side)["cell_fall"][3][3] == pytest.approx(0.5)


def test_a_preset_that_leaves_the_wrong_state_stops_the_run():
    fn = function.load("mab_c2_2")
    deck = next(d for d in ch.table_decks(fn, TT, "x.spice") if d.name.endswith("fall.0"))
    measured = fake_table(deck, 0.3)
    measured["y0_q5"] = 0.0
    with pytest.raises(CharacterizeError, match="Q at 0.000 V before its edge"):
        ch.table_figures(deck, measured)
    pins, = ch.pin_decks([fn], TT, {fn.cell: "x.spice"})
    measured = {f"qi_{e}{i}": (-1e-15 if e == "r" else 1e-15) for i in range(12) for e in "rf"}
    for index, probe in enumerate(pins.probes):
        for output, levels in probe.levels:
            for k, level in enumerate(levels):
                measured[f"y{k}_q{index}"] = level * 1.8
    assert len(ch.pin_figures(pins, measured)) == 12
    index = next(i for i, p in enumerate(pins.probes) if p.key == ("B", (("A", 0),), 1, 1))
    measured[f"y0_q{index}"] = 0.0
    with pytest.raises(CharacterizeError, match="before its edge"):
        ch.pin_figures(pins, measured)


def test_a_state_that_no_input_sequence_reaches_is_refused():
    # every row holds, so no vector sets the state and no preset reaches it
    holding = Function("hold", {"A": "input", "Q": "output"}, {"Q": "IQ"},
                       function.Statetable(("A",), "IQ", ("L : - : N", "H : - : N")), {"Q": 0.1})
    arc = function.Arc("A", "Q", "positive_unate", None, ((),), "rise", (0,))
    with pytest.raises(CharacterizeError, match="no input sequence reaches"):
        ch.arc_vectors(holding, arc, 0)
    c_element = function.load("mab_c2_2")
    moving = function.Arc("A", "Q", "positive_unate", "B", ((("B", 0),),), "rise", (1,))
    with pytest.raises(CharacterizeError, match="no still state"):
        ch.arc_vectors(c_element, moving, 0)


def test_c_element_pin_probes_start_from_every_held_state():
    fn = function.load("mab_c2_2")
    deck, = ch.pin_decks([fn], TT, {fn.cell: "x.spice"})
    keys = [p.key for p in deck.probes]
    assert ("A", (("B", 1),), 0, 0) in keys and ("A", (("B", 1),), 1, 0) in keys
    assert ("A", (("B", 0),), 0, 0) in keys and ("A", (("B", 0),), 1, 0) not in keys
    for probe in deck.probes:
        state, start, levels = probe.key[2], probe.key[3], dict(probe.vectors[-1])
        assert fn.next(levels, state) == state and levels[probe.pin] == start


def test_c_element_pin_falls_from_a_state_that_no_rise_of_it_reaches():
    # B falling with A low and Q high switches Q, and B rising never leads there
    fn = function.load("mab_c2_2")
    deck, = ch.pin_decks([fn], TT, {fn.cell: "x.spice"})
    assert len(deck.probes) == 12
    probe = next(p for p in deck.probes if p.key == ("B", (("A", 0),), 1, 1))
    assert dict(probe.vectors[-1]) == {"A": 0, "B": 1}
    assert ch.pin_steps(deck, probe, "B")[-2:] == [(deck.edge_ns, 0),
                                                   (deck.edge_ns + ch.WINDOW_NS, 1)]
    measures = ch.measures(deck, 0, probe)
    assert f"from={deck.edge_ns}n" in measures["qi_f0"]
    assert f"from={deck.edge_ns + ch.WINDOW_NS}n" in measures["qi_r0"]


def test_combinational_pins_start_low_only():
    fn = function.load("mab_xor2_2")
    deck, = ch.pin_decks([fn], TT, {fn.cell: "x.spice"})
    assert sorted(p.key for p in deck.probes) == [
        ("A", (("B", 0),), None, 0), ("A", (("B", 1),), None, 0),
        ("B", (("A", 0),), None, 0), ("B", (("A", 1),), None, 0)]


def test_preset_waveform_moves_one_pin_at_a_time():
    fn = function.load("mab_c2_2")
    deck, = ch.pin_decks([fn], TT, {fn.cell: "x.spice"})
    probe = next(p for p in deck.probes if p.key == ("A", (("B", 1),), 1, 0))
    assert [dict(v) for v in probe.vectors] == [{"A": 1, "B": 1}, {"A": 0, "B": 1}]
    steps = ch.pin_steps(deck, probe, "A")
    assert steps[0] == (0.0, 1) and steps[1][1] == 0 and steps[-2:] == [
        (deck.edge_ns, 1), (deck.edge_ns + ch.WINDOW_NS, 0)]


def test_leakage_states_hold_both_levels_where_the_inputs_disagree():
    fns = [function.load("mab_c2_2"), function.load("mab_tap_1")]
    deck, = ch.leakage_decks(fns, TT, {"mab_c2_2": "a", "mab_tap_1": "b"})
    assert len(deck.states) == 7
    text, names = ch.leakage_deck(deck, {"mab_c2_2": ["Q"], "mab_tap_1": []},
                                  {"mab_c2_2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                                   "mab_tap_1": ["VGND", "VNB", "VPB", "VPWR"]})
    assert ".nodeset" in text and "v(o1_Q)=0" in text and "v(o2_Q)=1.8" in text


def test_a_pin_missing_from_the_netlist_ports_fails():
    fn = function.load("mab_inv_4")
    deck, = ch.pin_decks([fn], TT, {fn.cell: "x.spice"})
    with pytest.raises(CharacterizeError, match="neither a supply nor a pin"):
        ch.instance(deck, 0, deck.probes[0], ["A", "VGND", "VNB", "VPB", "VPWR", "Z"], ["Y"])


# ---- ngspice output ----------------------------------------------------------

def test_output_with_every_measure_is_read():
    text = (CASES / "table.out").read_text()
    assert ch.parsed(text, ["d_r0", "s_r0"], "case") == {"d_r0": 2.5e-11, "s_r0": 4.0e-11}


@pytest.mark.parametrize("case, message", [
    ("truncated.out", "missing measures: s_r0"),
    ("garbled.out", "not a number"),
    ("failed.out", "ngspice reported"),
    ("empty.out", "missing measures: d_r0"),
])
def test_bad_ngspice_output_stops_with_a_clear_error(case, message):
    with pytest.raises(CharacterizeError, match=message):
        ch.parsed((CASES / case).read_text(), ["d_r0", "s_r0"], case)


def test_missing_netlist_stops_and_writes_no_liberty(tmp_path):
    status = ch.main(["mab_inv_4", "--extracted", str(tmp_path / "none"),
                      "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())


def test_netlist_without_the_subcircuit_fails(tmp_path):
    (tmp_path / "mab_inv_4.spice").write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(CharacterizeError, match="holds 0 subcircuits mab_inv_4"):
        ch.ports(tmp_path / "mab_inv_4.spice", "mab_inv_4")


@pytest.mark.parametrize("case", ["garbled.out", "truncated.out", "failed.out"])
def test_bad_run_writes_no_liberty(tmp_path, monkeypatch, case):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat {CASES / case}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "mab_inv_4.spice").write_text(
        ".subckt mab_inv_4 A VGND VNB VPB VPWR Y\n.ends\n")
    status = ch.main(["mab_inv_4", "--extracted", str(extracted), "--workers", "1",
                      "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")])
    assert status == 1 and not (tmp_path / "lib").exists()


# ---- Liberty -----------------------------------------------------------------

def test_liberty_needs_figures_of_every_cell():
    fn = function.load("mab_tie_1")
    with pytest.raises(CharacterizeError, match="no figures of mab_tie_1"):
        liberty.library(TT, [], {"mab_tie_1": fn})


def test_liberty_header_states_thresholds_and_generator():
    fn = function.load("mab_tie_1")
    figures = ch.Figures("mab_tie_1", TT, leakage=[("", 0.5)])
    text = liberty.library(TT, [figures], {"mab_tie_1": fn})
    assert text.startswith("/* mabrik__tt_025C_1v80.lib, generated by the characteriser of mabrik")
    for line in ("slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 "input_threshold_pct_rise : 50;", "slew_derate_from_library : 1;",
                 'function : "1";', 'function : "0";', "cell_leakage_power : 0.5;"):
        assert line in text


def test_celement_output_follows_its_internal_node():
    fn = function.load("mab_c2_2")
    figures = ch.Figures("mab_c2_2", TT, capacitance={"A": (0.003, 0.003), "B": (0.003, 0.003)},
                         leakage=[("!A&!B&!Q", 0.8), ("A&B&Q", 0.03)])
    text = liberty.library(TT, [figures], {"mab_c2_2": fn})
    pin = kitlib.group(kitlib.group(text, "cell", "mab_c2_2", "c2"), "pin", "Q", "c2")
    assert kitlib.attribute(pin, "state_function") == "IQ"
    assert kitlib.attribute(pin, "internal_node") == "IQ"
    assert kitlib.attribute(pin, "function") is None
    assert verilog.read_cell(verilog.Library("c2", text), "mab_c2_2").functions == {"Q": "IQ"}


def test_area_comes_from_the_boundary_and_a_missing_layout_stops():
    assert liberty.area("mab_inv_4") == pytest.approx(1.38 * 5.44)
    lef = (ROOT / "views" / "lef" / "mab_buf_8.lef").read_text()
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef).groups()
    assert liberty.area("mab_buf_8") == pytest.approx(float(width) * float(height))
    with pytest.raises(CharacterizeError, match="no layout of mab_none_1"):
        liberty.area("mab_none_1")
