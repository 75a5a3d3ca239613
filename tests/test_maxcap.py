# ----------------------------------------------------------------------------
# test_maxcap.py   output slews at max_capacitance against the band
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from mabrik.characterisation import function, kitlib
from mabrik.studies import maxcap as mc
from mabrik.characterisation.characterize import Corner
from mabrik.characterisation.function import Function
from mabrik.characterisation.kitlib import LibertyError

SS = Corner("ss", "ss", 1.6, 100, "views/liberty/mabrik__ss_100C_1v60.lib")
LIBERTY = mc.ROOT / SS.lib
FIRST_AFTER_INV = '    cell ("mab_buf_8")'
INV_FIGURE = 1.429504


# ---- band and worst edge ---------------------------------------------------

@pytest.mark.parametrize("figure, passed", [(1.351, True), (1.349, False),
                                            (1.649, True), (1.651, False)])
def test_a_figure_just_past_either_edge_of_the_band_fails(figure, passed):
    assert mc.Row("c", "Y", 0.85, 0.5, figure).passed is passed
    assert mc.Row("c", "Y", 0.85, figure, 0.5).passed is passed


def test_the_larger_of_rise_and_fall_is_the_figure_in_either_order():
    assert mc.Row("c", "Y", 0.85, 1.2, 1.7).figure == 1.7
    assert mc.Row("c", "Y", 0.85, 1.7, 1.2).figure == 1.7


def test_the_largest_slews_over_two_arcs_in_either_order():
    arcs = [(1.2, 1.4), (1.5, 1.1)]
    assert mc.largest(arcs) == (1.5, 1.4)
    assert mc.largest(arcs[::-1]) == (1.5, 1.4)
    with pytest.raises(mc.MaxcapError):
        mc.largest([])


def test_one_edge_arcs_of_a_statetable_take_the_largest_of_each_edge():
    arcs = [(1.2, None), (None, 0.8), (1.4, None), (None, 0.9)]
    assert mc.largest(arcs) == (1.4, 0.9)
    assert mc.largest(arcs[::-1]) == (1.4, 0.9)
    with pytest.raises(mc.MaxcapError, match="largest fall"):
        mc.largest([(1.2, None), (1.4, None)])


def test_cells_without_a_switching_output_are_listed():
    fns = {c: function.load(c) for c in mc.ch.library_cells()}
    outputs, plain = mc.plan(fns)
    assert [(fn.cell, o) for fn, o in outputs] == [
        ("mab_inv_4", "Y"), ("mab_buf_8", "X"), ("mab_xor2_2", "X"), ("mab_c2_2", "Q"),
        ("mab_c2r_2", "Q")]
    assert plain == ["mab_tie_1", "mab_tap_1", "mab_fill_1", "mab_fill_2", "mab_fill_4",
                     "mab_fill_8"]
    with pytest.raises(mc.MaxcapError, match="no output with a max_capacitance"):
        mc.plan({"odd": Function("odd", {"A": "input", "Y": "output"}, {"Y": "1"})})


# ---- committed and planted Liberty -----------------------------------------

def test_the_committed_ss_liberty_passes():
    rows, plain = mc.check(None, LIBERTY)
    assert [(r.cell, r.passed) for r in rows] == [
        ("mab_inv_4", True), ("mab_buf_8", True), ("mab_xor2_2", True), ("mab_c2_2", True),
        ("mab_c2r_2", True)]
    assert rows[0].figure == pytest.approx(INV_FIGURE, abs=1e-6) and len(plain) == 6


def planted(tmp_path, change):
    """A copy of the ss Liberty with mab_inv_4, its first cell, changed."""
    inverter, rest = LIBERTY.read_text().split(FIRST_AFTER_INV, 1)
    changed = change(inverter)
    assert changed != inverter
    path = tmp_path / LIBERTY.name
    path.write_text(changed + FIRST_AFTER_INV + rest)
    return path


def last_loads_scaled(factor):
    def row(match):
        values = match.group(1).split(", ")
        values[-1] = f"{float(values[-1]) * factor:.7g}"
        return '"' + ", ".join(values) + '"'

    def table(match):
        head, values = match.group(0).split("values", 1)
        return head + "values" + re.sub(r'"([^"]*)"', row, values)

    return lambda text: re.sub(r'(?:rise|fall)_transition \("delay_7x7"\) \{[^}]*\}', table, text)


def inverter_row(path):
    (row,), _ = mc.check(["mab_inv_4"], path)
    return row


def test_max_capacitance_raised_past_the_table_fails(tmp_path):
    path = planted(tmp_path, lambda t: t.replace("max_capacitance : 0.85;",
                                                  "max_capacitance : 1.02;"))
    row = inverter_row(path)
    assert not row.passed and "Liberty max_capacitance 1.02 pF" in row.remark
    raised = dataclasses.replace(function.load("mab_inv_4"), max_capacitance={"Y": 1.02})
    row = mc.liberty_row(path, raised, "Y", mc.liberty_arcs(path, "mab_inv_4", "Y"))
    assert not row.passed and "rise_transition from A ends at 0.85 pF" in row.remark


def test_slews_at_the_last_load_20_percent_past_the_band_fail(tmp_path):
    path = planted(tmp_path, last_loads_scaled(mc.BAND_NS[1] * 1.2 / INV_FIGURE))
    row = inverter_row(path)
    assert row.figure == pytest.approx(1.98, rel=1e-5) and not row.passed


def test_max_capacitance_other_than_the_function_source_fails(tmp_path):
    path = planted(tmp_path, lambda t: t.replace("max_capacitance : 0.85;",
                                                  "max_capacitance : 0.8;"))
    row = inverter_row(path)
    assert not row.passed and row.remark == "Liberty max_capacitance 0.8 pF"


def without_first(kind):
    return lambda text: re.sub(kind + r' \("delay_7x7"\) \{[^}]*\}', "", text, count=1)


@pytest.mark.parametrize("change, message", [
    (without_first("fall_transition"), "no fall_transition"),
    (lambda t: re.sub(r"timing \(\) \{.*?\n            \}\n", "", t, flags=re.S),
     "no timing table to mab_inv_4/Y"),
    (lambda t: t.replace("1.429504", "1.42q504", 1), "something other than numbers"),
    (lambda t: t.replace("max_capacitance : 0.85;", "max_capacitance : 0.8S;"),
     "not a number"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(LibertyError, match=message):
        inverter_row(planted(tmp_path, change))


def test_a_missing_liberty_fails_with_a_message(tmp_path, capsys):
    with pytest.raises(mc.MaxcapError, match="no Liberty file"):
        mc.check(["mab_inv_4"], tmp_path / "none.lib")
    assert mc.main(["--liberty", str(tmp_path / "none.lib")]) == 1
    assert "maxcap: no Liberty file" in capsys.readouterr().err


# ---- C-elements against the inverter tables ----------------------------------

# Q of a C-element is driven by the two nfets of mab_inv_4 and one of its two
# pfets, so at the same load its fall slew is about that of mab_inv_4, and its
# rise slew about twice. The state node drives the output more slowly than a
# 0.1 ns ramp, so the A and B arcs read a few percent above these figures, and
# the bound is 12 percent.
HAND_BOUND = 0.12


def by_hand(load):
    tables = {name: kitlib.table(LIBERTY, "mab_inv_4", "Y", name, "A", "negative_unate")
              for name in mc.TRANSITIONS}
    return (2 * tables["rise_transition"].at(mc.INPUT_SLEW_NS, load),
            tables["fall_transition"].at(mc.INPUT_SLEW_NS, load))


def near(figure, hand):
    return abs(figure - hand) / hand <= HAND_BOUND


def input_arcs(cell):
    """Largest rise and fall slew at max_capacitance over the A and B arcs."""
    arcs = [a for a in mc.liberty_arcs(LIBERTY, cell, "Q") if a[0] in ("A", "B")]
    text = kitlib.read(LIBERTY)
    rises, falls = [], []
    for _, _, _, body in arcs:
        for name, found in (("rise_transition", rises), ("fall_transition", falls)):
            if name + " (" in body:
                found.append(mc.at_input_slew(kitlib.lookup(text, body, name, cell)))
    return max(rises), max(falls)


@pytest.mark.parametrize("cell", ["mab_c2_2", "mab_c2r_2"])
def test_c_element_slews_at_max_capacitance_agree_with_the_inverter_by_hand(cell):
    rise, fall = by_hand(function.load(cell).max_capacitance["Q"])
    assert rise == pytest.approx(1.368, abs=0.002) and fall == pytest.approx(0.760, abs=0.002)
    table_rise, table_fall = input_arcs(cell)
    assert near(table_rise, rise) and near(table_fall, fall), (table_rise, table_fall)
    # swapped edges, or either figure doubled or halved, lie outside the bound
    assert not near(table_fall, rise) and not near(table_rise, fall)
    for factor in (0.5, 2.0):
        assert not near(table_rise * factor, rise) and not near(table_fall * factor, fall)


def test_a_c_element_arc_other_than_the_function_source_fails(tmp_path):
    text = LIBERTY.read_text()
    start = text.index("timing () {", text.index('cell ("mab_c2_2")'))
    at = text.index('when : "B";', start)
    path = tmp_path / LIBERTY.name
    path.write_text(text[:at] + 'when : "!A";' + text[at + len('when : "B";'):])
    with pytest.raises(LibertyError, match="mab_c2_2/Q has the arcs"):
        mc.check(["mab_c2_2"], path)
