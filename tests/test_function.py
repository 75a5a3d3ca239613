# ----------------------------------------------------------------------------
# test_function.py   function sources, expressions and statetables
# ----------------------------------------------------------------------------

import pytest

from mabrik.characterisation import function
from mabrik.characterisation.function import Expression, FunctionError, Statetable

# ---- expressions -----------------------------------------------------------


@pytest.mark.parametrize("text, levels, value", [
    ("!A", {"A": 0}, 1),
    ("A B | !C", {"A": 0, "B": 1, "C": 1}, 0),
    ("A B | !C", {"A": 0, "B": 1, "C": 0}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 1),
    ("(A&!B) | (!A&B)", {"A": 1, "B": 1}, 0),
    ("A'", {"A": 1}, 0),
    ("1", {}, 1),
])
def test_expressions_follow_liberty_precedence(text, levels, value):
    assert Expression(text).value(levels) == value


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "", "A | | B"])
def test_garbled_expressions_fail(text):
    with pytest.raises(FunctionError):
        Expression(text)


def test_same_function_compares_every_assignment():
    assert function.same_function("(A&!B) | (!A&B)", "A^B")
    assert not function.same_function("A|B", "A^B")
    assert not function.same_function("A^B", "A|B")


# ---- statetables -------------------------------------------------------------

C_ELEMENT = Statetable(("A", "B"), "IQ", ("L L : - : L", "H H : - : H",
                                          "L H : - : N", "H L : - : N"))


def test_statetable_holds_and_switches():
    assert C_ELEMENT.next({"A": 1, "B": 1}, 0) == 1
    assert C_ELEMENT.next({"A": 0, "B": 1}, 1) == 1
    assert C_ELEMENT.next({"A": 0, "B": 1}, 0) == 0
    assert C_ELEMENT.next({"A": 0, "B": 1}, None) is None


def test_statetable_with_a_missing_or_conflicting_row_fails():
    missing = Statetable(("A", "B"), "IQ", ("L L : - : L", "H H : - : H"))
    with pytest.raises(FunctionError, match="no row"):
        missing.next({"A": 0, "B": 1}, 0)
    conflicting = Statetable(("A", "B"), "IQ", ("- - : - : L", "H H : - : H"))
    with pytest.raises(FunctionError, match="disagree"):
        conflicting.next({"A": 1, "B": 1}, 0)


def test_statetable_row_of_the_wrong_shape_fails():
    with pytest.raises(FunctionError, match="does not fit"):
        Statetable(("A", "B"), "IQ", ("L : - : L",)).parsed()
    with pytest.raises(FunctionError, match="symbol"):
        Statetable(("A", "B"), "IQ", ("L X : - : L",)).parsed()


# ---- cells -------------------------------------------------------------------

def test_reset_reaches_every_held_state_one_pin_at_a_time():
    source = function.load("mab_c2r_2")
    for levels, state in source.states():
        route = source.path(levels, state)
        assert route[-1] == levels
        for before, after in zip(route, route[1:]):
            assert sum(before[n] != after[n] for n in source.inputs) == 1
        held = source.next(route[0], None)
        for vector in route[1:]:
            held = source.next(vector, held)
        assert held == state


def test_xor_arcs_carry_their_side_in_when():
    arcs = {(a.pin, a.sense): a.when for a in function.load("mab_xor2_2").arcs()}
    assert arcs == {("A", "positive_unate"): "!B", ("A", "negative_unate"): "B",
                    ("B", "positive_unate"): "!A", ("B", "negative_unate"): "A"}


def test_c_element_arcs_switch_on_the_input_that_arrives_last():
    arcs = [(a.pin, a.sense, a.edge, a.when, a.states) for a in function.load("mab_c2_2").arcs()]
    assert arcs == [("A", "positive_unate", "rise", "B", (0,)),
                    ("A", "positive_unate", "fall", "!B", (1,)),
                    ("B", "positive_unate", "rise", "A", (0,)),
                    ("B", "positive_unate", "fall", "!A", (1,))]


def test_reset_arcs_fall_from_every_state_holding_one_and_rise_only_with_both_inputs():
    arcs = {(a.pin, a.edge): a for a in function.load("mab_c2r_2").arcs()}
    assert sorted(arcs) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise"),
                            ("R", "fall"), ("R", "rise")]
    assert arcs[("A", "rise")].when == "B&!R" and arcs[("B", "fall")].when == "!A&!R"
    fall = arcs[("R", "fall")]
    assert fall.sense == "negative_unate" and fall.start == 0
    assert fall.when == "!A&B | A&!B | A&B"
    assert [dict(s) for s in fall.sides] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert fall.states == (1, 1, 1)
    rise = arcs[("R", "rise")]
    assert rise.when == "A&B" and rise.start == 1 and rise.states == (0,)


def test_arc_of_a_state_that_some_side_holds_without_switching_keeps_its_when():
    # A latch passes D only while G is high, so D's arcs name G
    latch = function.Function("latch", {"D": "input", "G": "input", "Q": "output"}, {"Q": "IQ"},
                              Statetable(("D", "G"), "IQ", ("L H : - : L", "H H : - : H",
                                                            "- L : - : N")), {"Q": 0.1})
    arcs = {(a.pin, a.edge): a.when for a in latch.arcs()}
    assert arcs[("D", "rise")] == "G" and arcs[("D", "fall")] == "G"
    assert arcs[("G", "rise")] == "D"


def test_c_element_leakage_states_name_the_output():
    whens = [function.load("mab_c2_2").when(levels, state)
             for levels, state in function.load("mab_c2_2").states()]
    assert whens == ["!A&!B&!Q", "!A&B&!Q", "!A&B&Q", "A&!B&!Q", "A&!B&Q", "A&B&Q"]


def test_disagreement_names_the_first_difference():
    source = function.load("mab_c2_2")
    pins = dict(source.pins)
    table = Statetable(("A", "B"), "IQ", ("L L:-:L", "H H : - : H", "L H : - : N", "H L : - : N"))
    assert source.disagreement(pins, {"Q": "IQ"}, table, "case") is None
    assert "pins in case" in source.disagreement({**pins, "R": "input"}, {"Q": "IQ"}, table,
                                                 "case")
    assert "Q has function '!IQ'" in source.disagreement(pins, {"Q": "!IQ"}, table, "case")
    assert "statetable in case missing" in source.disagreement(pins, {"Q": "IQ"}, None, "case")
    swapped = Statetable(("A", "B"), "IQ", ("H H : - : H", "L L : - : L",
                                            "L H : - : N", "H L : - : N"))
    assert "statetable rows" in source.disagreement(pins, {"Q": "IQ"}, swapped, "case")


def test_missing_or_garbled_function_source_fails(tmp_path):
    with pytest.raises(FunctionError, match="no function source"):
        function.load("mab_none", tmp_path)
    (tmp_path / "mab_x").mkdir()
    (tmp_path / "mab_x" / "cell.toml").write_text('[pins]\nA = "input"\nY = "output"\n'
                                                  '[function]\nY = "!B"\n'
                                                  '[max_capacitance]\nY = 0.1\n')
    with pytest.raises(FunctionError, match="names B"):
        function.load("mab_x", tmp_path)
    (tmp_path / "mab_x" / "cell.toml").write_text('[pins]\nA = "inout"\n')
    with pytest.raises(FunctionError, match="direction 'inout'"):
        function.load("mab_x", tmp_path)
    (tmp_path / "mab_x" / "cell.toml").write_text('[pins]\nA = "input"\nY = "output"\n'
                                                  '[function]\nY = "!A"\n')
    with pytest.raises(FunctionError, match="max_capacitance"):
        function.load("mab_x", tmp_path)
