# ----------------------------------------------------------------------------
# test_maxcap.py   output slews at max_capacitance against the band
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from mabrik import function
from mabrik import maxcap as mc
from mabrik.characterize import Corner
from mabrik.function import Function
from mabrik.kitlib import LibertyError

SS = Corner("ss", "ss", 1.6, 100, "views/liberty/mabrik__ss_100C_1v60.lib")
LIBERTY = mc.ROOT / SS.lib
FIRST_AFTER_INV = '    cell ("mab_buf_8")'
MEASURES = Path(__file__).parent / "cases" / "maxcap" / "measures.out"
INV_FIGURE = 1.429504


# ---- band and worst edge ---------------------------------------------------

@pytest.mark.parametrize("figure, passed", [(1.351, True), (1.349, False),
                                            (1.649, True), (1.651, False)])
def test_a_figure_just_past_either_edge_of_the_band_fails(figure, passed):
    assert mc.Row("c", "Y", 0.85, 0.5, figure, "Liberty").passed is passed
    assert mc.Row("c", "Y", 0.85, figure, 0.5, "Liberty").passed is passed


def test_the_larger_of_rise_and_fall_is_the_figure_in_either_order():
    assert mc.Row("c", "Y", 0.85, 1.2, 1.7, "deck").figure == 1.7
    assert mc.Row("c", "Y", 0.85, 1.7, 1.2, "deck").figure == 1.7


def test_the_largest_slews_over_two_arcs_in_either_order():
    arcs = [(1.2, 1.4), (1.5, 1.1)]
    assert mc.largest(arcs) == (1.5, 1.4)
    assert mc.largest(arcs[::-1]) == (1.5, 1.4)
    with pytest.raises(mc.MaxcapError):
        mc.largest([])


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
    rows, plain = mc.check(["mab_inv_4", "mab_buf_8", "mab_xor2_2"], LIBERTY)
    assert [(r.cell, r.source, r.passed) for r in rows] == [
        ("mab_inv_4", "Liberty", True), ("mab_buf_8", "Liberty", True),
        ("mab_xor2_2", "Liberty", True)]
    assert rows[0].figure == pytest.approx(INV_FIGURE, abs=1e-6) and plain == []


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


# ---- deck ------------------------------------------------------------------

def celements():
    return [function.load("mab_c2_2"), function.load("mab_c2r_2")]


def test_deck_measures_give_a_row_for_each_c_element():
    rows = mc.deck_rows(MEASURES.read_text(), celements(), SS)
    assert [(r.cell, r.output, r.source, r.passed) for r in rows] == [
        ("mab_c2_2", "Q", "deck", True), ("mab_c2r_2", "Q", "deck", True)]
    assert rows[1].rise == pytest.approx(1.40442) and rows[1].fall == pytest.approx(0.8263368)


@pytest.mark.parametrize("change", [
    lambda t: re.sub(r"(?m)^c2r_2_fall .*\n", "", t),
    lambda t: t.replace("1.404420e-09", "1.4O4420e-09"),
])
def test_a_missing_or_garbled_measure_fails(change):
    with pytest.raises(mc.MaxcapError, match="deck: "):
        mc.deck_rows(change(MEASURES.read_text()), celements(), SS)


def test_an_output_that_did_not_switch_fails():
    text = MEASURES.read_text().replace("1.600006e+00", "3.200000e-01")
    rows = mc.deck_rows(text, celements(), SS)
    assert not rows[0].passed and rows[0].remark == "Q at 0.320 V after rising"
    assert rows[1].passed


def test_the_deck_gives_the_c_elements_slews_within_the_band(tmp_path):
    assert (mc.ch.EXTRACTED / "mab_c2_2.spice").exists(), "run make extract first"
    rows, _ = mc.check(["mab_c2_2", "mab_c2r_2"], LIBERTY, runs=tmp_path)
    assert [(r.cell, r.source) for r in rows] == [("mab_c2_2", "deck"), ("mab_c2r_2", "deck")]
    assert all(r.passed for r in rows), mc.report(rows, [])


# ---- deck against the inverter tables ----------------------------------------

# Q of a C-element is driven by the two nfets of mab_inv_4 and one of its two
# pfets, so at the same load its fall slew is about that of mab_inv_4, and its
# rise slew about twice. The state node drives the output more slowly than a
# 0.1 ns ramp, so the deck reads 2 to 9 percent above these figures, and the
# bound is 12 percent.
HAND_BOUND = 0.12


def by_hand(load):
    from mabrik import kitlib
    tables = {name: kitlib.table(LIBERTY, "mab_inv_4", "Y", name, "A", "negative_unate")
              for name in mc.TRANSITIONS}
    return (2 * tables["rise_transition"].at(mc.INPUT_SLEW_NS, load),
            tables["fall_transition"].at(mc.INPUT_SLEW_NS, load))


def near(figure, hand):
    return abs(figure - hand) / hand <= HAND_BOUND


def test_c_element_slews_of_the_recorded_deck_run_agree_with_the_inverter_by_hand():
    for row in mc.deck_rows(MEASURES.read_text(), celements(), SS):
        rise, fall = by_hand(row.max_capacitance)
        assert rise == pytest.approx(1.368, abs=0.002) and fall == pytest.approx(0.760, abs=0.002)
        assert near(row.rise, rise) and near(row.fall, fall), row
        # swapped edges, or either figure doubled or halved, lie outside the bound
        assert not near(row.fall, rise) and not near(row.rise, fall)
        for factor in (0.5, 2.0):
            assert not near(row.rise * factor, rise) and not near(row.fall * factor, fall)
