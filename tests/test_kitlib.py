# ----------------------------------------------------------------------------
# test_kitlib.py   named groups and timing tables of the Liberty reader
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from mabrik.characterisation import kitlib

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
SMALL = CASES / "small.lib"


def test_named_groups_by_name():
    cells = kitlib.named(kitlib.read(SMALL), "cell", SMALL.name)
    assert list(cells) == ["good_inv", "garbled_inv", "short_inv", "swapped_inv", "two_arc_xor"]
    pins = kitlib.named(cells["good_inv"], "pin", "good_inv")
    assert list(pins) == ["A", "Y"]
    assert kitlib.attribute(pins["A"], "direction") == "input"


def test_name_given_twice_fails():
    text = 'cell (a) { pin ("A") { } pin (A) { } }'
    with pytest.raises(kitlib.LibertyError, match="pin A is given twice"):
        kitlib.named(text, "pin", "a")


def test_labels_keep_every_argument():
    text = 'statetable ("A B", "IQ") { table : "L L : - : L"; }'
    assert kitlib.labelled(text, "statetable", None, "c2") == [('"A B", "IQ"', ' table : "L L : - : L"; ')]


def test_lookup_of_each_timing_group():
    text = kitlib.read(SMALL)
    pin = kitlib.named(kitlib.named(text, "cell", SMALL.name)["two_arc_xor"], "pin", "x")["X"]
    found = [kitlib.lookup(text, body, "cell_rise", "two_arc_xor/X").at(0.1, 0.01)
             for body in kitlib.groups(pin, "timing", None, "two_arc_xor/X")]
    assert found == pytest.approx([0.11, 0.12, 0.13, 0.14])
    assert kitlib.table(SMALL, "two_arc_xor", "X", "cell_rise", "A", "negative_unate").at(0.1, 0.01) \
        == pytest.approx(found[1])


def test_lookup_of_missing_kind_fails():
    text = kitlib.read(SMALL)
    pin = kitlib.named(kitlib.named(text, "cell", SMALL.name)["good_inv"], "pin", "x")["Y"]
    with pytest.raises(kitlib.LibertyError, match="no fall_transition in good_inv/Y"):
        kitlib.lookup(text, pin, "fall_transition", "good_inv/Y")


# ---- output functions --------------------------------------------------------

def test_output_function_of_a_statetable_output():
    pin = 'direction : "output"; state_function : "IQ"; internal_node : "IQ";'
    assert kitlib.output_function(pin, "IQ", "c2/Q") == "IQ"
    assert kitlib.output_function('direction : "output"; function : "!A";', None, "inv/Y") == "!A"
    assert kitlib.output_function('direction : "input";', None, "inv/A") is None


@pytest.mark.parametrize("pin, internal, message", [
    ('function : "IQ"; internal_node : "IQ";', "IQ", "names the internal node IQ"),
    ('function : "IQ";', "IQ", "names the internal node IQ"),
    ('function : "IQ"; state_function : "IQ"; internal_node : "IQ";', "IQ",
     "both function and state_function"),
    ('state_function : "IQ";', "IQ", "state_function without internal_node"),
    ('state_function : "IQ"; internal_node : "IQN";', "IQ", "internal_node IQN, which is no"),
    ('function : "A"; internal_node : "IQ";', None, "internal_node IQ, which is no"),
])
def test_output_function_refuses_other_forms(pin, internal, message):
    with pytest.raises(kitlib.LibertyError, match=message):
        kitlib.output_function(pin, internal, "c2/Q")


# ---- leakage ---------------------------------------------------------------

def test_leakage_states_in_nanowatts():
    states = kitlib.leakage(CASES / "leakage.lib", "two_states")
    assert states == {"A&!Q": pytest.approx(1.2), "!A&Q": pytest.approx(20.0)}


@pytest.mark.parametrize("cell, message", [
    ("twice", "leakage state A is given twice"),
    ("garbled", "leakage of A in leakage.lib:garbled is not a number"),
    ("no_when", "lacks its when or value"),
    ("none", "no leakage state in leakage.lib:none"),
    ("absent", "no cell .absent."),
])
def test_bad_leakage_fails(cell, message):
    with pytest.raises(kitlib.LibertyError, match=message):
        kitlib.leakage(CASES / "leakage.lib", cell)


def test_leakage_in_an_unknown_unit_fails(tmp_path):
    text = (CASES / "leakage.lib").read_text().replace('"1uW"', '"1mW"')
    (tmp_path / "mW.lib").write_text(text)
    with pytest.raises(kitlib.LibertyError, match="leakage_power_unit '1mW'"):
        kitlib.leakage(tmp_path / "mW.lib", "two_states")


# ---- pin capacitance and internal energy -------------------------------------

POWER = '''library (x) { cell ("c") {
    pin ("A") { direction : input; capacitance : 0.003; rise_capacitance : 0.0031; fall_capacitance : %s; }
    pin ("X") { direction : output;
        internal_power () { related_pin : "A"; when : "B";
            rise_power ("p") { index_1 ("0.1, 1"); index_2 ("0.01, 0.1"); values ("1, 2", "3, 4"); } }
        internal_power () { related_pin : "A"; when : "!B";
            rise_power ("p") { index_1 ("0.1, 1"); index_2 ("0.01, 0.1"); values ("5, 6", "7, 8"); } } } }
    power_lut_template ("p") { variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; } }
'''


def test_rise_and_fall_capacitance_are_read_in_their_order(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(POWER % "0.0029")
    assert kitlib.edge_capacitance(path, "c", "A") == (0.0031, 0.0029)


@pytest.mark.parametrize("fall, message", [("", "no fall_capacitance"),
                                           ("0.00x9", "not a number")])
def test_missing_or_garbled_edge_capacitance_fails(tmp_path, fall, message):
    path = tmp_path / "x.lib"
    path.write_text(POWER % fall if fall else (POWER % "0").replace(" fall_capacitance : 0;", ""))
    with pytest.raises(kitlib.LibertyError, match=message):
        kitlib.edge_capacitance(path, "c", "A")


def test_internal_power_of_each_when(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(POWER % "0.0029")
    assert kitlib.power(path, "c", "X", "rise_power", "A", "B").values[0][0] == 1
    assert kitlib.power(path, "c", "X", "rise_power", "A", "!B").values[1][1] == 8
    with pytest.raises(kitlib.LibertyError, match="0 internal_power groups"):
        kitlib.power(path, "c", "X", "rise_power", "A")
    with pytest.raises(kitlib.LibertyError, match="no fall_power"):
        kitlib.power(path, "c", "X", "fall_power", "A", "B")


# ---- timing groups of a statetable cell --------------------------------------

ARCS = '''library (x) { cell ("c2r") {
    pin ("Q") { direction : output;
        timing () { related_pin : "A"; when : "B";
            cell_rise ("d") { index_1 ("0.1, 1"); index_2 ("0.01, 0.1"); values ("1, 2", "3, 4"); } }
        timing () { related_pin : "A"; when : "!B";
            cell_fall ("d") { index_1 ("0.1, 1"); index_2 ("0.01, 0.1"); values ("5, 6", "7, 8"); } }
        timing () { related_pin : "R"; when : "A&B";
            cell_rise ("d") { index_1 ("0.1, 1"); index_2 ("0.01, 0.1"); values ("9, 9", "9, 9"); } }
        timing () { related_pin : "R";
            cell_fall ("d") { index_1 ("0.1, 1"); index_2 ("0.01, 0.1"); values ("2, 3", "4, %s"); } } } }
    lu_table_template ("d") { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; } }
'''


def test_arc_table_of_each_when_and_of_the_group_without_one(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(ARCS % "5")
    assert kitlib.arc_table(path, "c2r", "Q", "cell_rise", "A", "B").values[1][1] == 4
    assert kitlib.arc_table(path, "c2r", "Q", "cell_fall", "A", "!B").values[0][0] == 5
    assert kitlib.arc_table(path, "c2r", "Q", "cell_fall", "R").values[1][1] == 5
    assert kitlib.arc_table(path, "c2r", "Q", "cell_rise", "R", "A&B").values[0][0] == 9


def test_arc_table_missing_twice_given_or_without_its_kind_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(ARCS % "5")
    with pytest.raises(kitlib.LibertyError, match="0 timing groups of related_pin A and when none"):
        kitlib.arc_table(path, "c2r", "Q", "cell_rise", "A")
    with pytest.raises(kitlib.LibertyError, match="no cell_rise in x.lib:c2r/Q/cell_rise"):
        kitlib.arc_table(path, "c2r", "Q", "cell_rise", "A", "!B")
    path.write_text((ARCS % "5").replace('when : "!B"', 'when : "B"'))
    with pytest.raises(kitlib.LibertyError, match="2 timing groups of related_pin A and when B"):
        kitlib.arc_table(path, "c2r", "Q", "cell_rise", "A", "B")
    path.write_text(ARCS % "5x")
    with pytest.raises(kitlib.LibertyError, match="something other than numbers"):
        kitlib.arc_table(path, "c2r", "Q", "cell_fall", "R")
