# ----------------------------------------------------------------------------
# test_sweep.py   size sweep: variants, decks, measures and choice
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from mabrik import cells, devices, gds, kitlib, sizing, sweep, template
from mabrik import layers as L

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sweep"
RULES = template.load()
TT = sizing.Corner("tt", "tt", 1.8, 25)
SS = sizing.Corner("ss", "ss", 1.6, 100)
INVERTER = sweep.Function("mab_inv_4", "sky130_fd_sc_hd__inv_4", "Y",
                          (sweep.Arc("A", "negative"),))


def gates(cell):
    """Gate stripes: poly that crosses both diffusion rows."""
    return sorted(r.left for r in cell.shapes_on(L.POLY)
                  if r.bottom < RULES.ndiff_top and r.top > RULES.pdiff_bottom)


# ---- variants --------------------------------------------------------------

def test_chosen_sizes_build_the_same_cell():
    for name in ("mab_inv_4", "mab_buf_8"):
        chosen = cells.source(name).SIZES
        assert gds.stream(cells.build(name, RULES, **chosen)) == \
            gds.stream(cells.build(name, RULES))


def test_finger_override_changes_the_drawn_fingers():
    assert len(gates(cells.build("mab_inv_4", RULES))) == 2
    assert len(gates(cells.build("mab_inv_4", RULES, fingers=3))) == 3
    assert len(gates(cells.build("mab_buf_8", RULES))) == 2 + 4
    assert len(gates(cells.build("mab_buf_8", RULES, first_fingers=1, second_fingers=3))) == 1 + 3


def test_width_override_trims_the_rail_side():
    cell = cells.build("mab_inv_4", RULES, nfet_width=805, pfet_width=2695)
    rows = sorted((r.bottom, r.top) for r in cell.shapes_on(L.DIFF))
    assert rows == [(RULES.ndiff_top - 805, RULES.ndiff_top),
                    (RULES.pdiff_bottom, RULES.pdiff_bottom + 2695)]


def test_unknown_size_fails():
    with pytest.raises(ValueError, match="mab_inv_4 has no size finger"):
        cells.build("mab_inv_4", RULES, finger=3)
    with pytest.raises(ValueError, match="no size second"):
        devices.sized({"first_fingers": 1}, {"second": 4})


@pytest.mark.parametrize("width, message", [
    (803, "off the manufacturing grid"),
    (415, "outside 420 to 1005"),
    (1010, "outside 420 to 1005"),
])
def test_width_past_its_range_fails(width, message):
    with pytest.raises(ValueError, match=message):
        devices.nfet_rows(RULES, width)
    assert devices.nfet_rows(RULES, 420) == (RULES.ndiff_top - 420, RULES.ndiff_top)
    assert devices.nfet_rows(RULES, 1005) == (RULES.devices.diff_bottom, RULES.ndiff_top)


def module(chosen, tried):
    return lambda name: SimpleNamespace(SIZES=chosen, SWEEP=tried)


def test_points_start_with_the_chosen_sizes(monkeypatch):
    monkeypatch.setattr(sweep.cells, "source", module(
        {"fingers": 2, "nfet_width": 1005}, [{"fingers": 3}, {"fingers": 2}, {"nfet_width": 805}]))
    found = sweep.points("mab_inv_4")
    assert [p.label for p in found] == ["chosen", "1", "3"]
    assert found[2].sizes == {"fingers": 2, "nfet_width": 805}
    assert found[2].overrides == {"nfet_width": 805}


def test_point_with_unknown_size_fails(monkeypatch):
    monkeypatch.setattr(sweep.cells, "source", module({"fingers": 2}, [{"finger": 3}]))
    with pytest.raises(sweep.SweepError, match="point 1 has no size finger"):
        sweep.points("mab_inv_4")
    monkeypatch.setattr(sweep.cells, "source", module(None, []))
    with pytest.raises(sweep.SweepError, match="no SIZES and SWEEP"):
        sweep.points("mab_inv_4")


def test_variant_writes_the_cell_under_its_own_name(tmp_path):
    point = sweep.Point("1", {}, {"fingers": 4})
    assert sweep.variant("mab_inv_4", RULES, point, tmp_path) == 5
    assert b"mab_inv_4" in (tmp_path / "mab_inv_4.gds").read_bytes()
    with pytest.raises(sweep.SweepError, match="point 2: .*off the manufacturing grid"):
        sweep.variant("mab_inv_4", RULES, sweep.Point("2", {}, {"pfet_width": 2694}), tmp_path)


# ---- cell functions and limits ---------------------------------------------

def test_functions_of_the_bench():
    found = sweep.functions()
    assert found["mab_inv_4"] == INVERTER
    assert found["mab_buf_8"].arcs == (sweep.Arc("A", "positive"),)
    assert found["mab_buf_8"].reference == "sky130_fd_sc_hd__buf_8"


def test_side_levels_are_data():
    function = sweep.functions(CASES / "two_inputs.toml")["mab_xor2_2"]
    assert function.arcs[1] == sweep.Arc("A", "negative", (("B", 1),))
    assert len(function.arcs) == 4


@pytest.mark.parametrize("case, message", [
    ("sense_garbled.toml", "non_unate"),
    ("side_level_garbled.toml", "side levels"),
    ("output_missing.toml", "output"),
    ("output_driven.toml", "drives its output Y"),
    ("syntax_error.toml", "cannot read"),
    ("absent.toml", "cannot read"),
])
def test_garbled_functions_fail(case, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.functions(CASES / case)


def test_limits_come_from_the_specification():
    assert sweep.limits("mab_inv_4") == {"delay": 1.0, "stretch": 0.8, "input": 1.25}
    assert sweep.limits("mab_buf_8") == {"delay": 1.0, "stretch": 0.8, "input": 1.25}
    with pytest.raises(sweep.SweepError, match="no limits for mab_nokit_1"):
        sweep.limits("mab_nokit_1")


def test_kit_widths_from_its_lef():
    assert sweep.kit_sites("sky130_fd_sc_hd__inv_4") == pytest.approx(5)
    assert sweep.kit_sites("sky130_fd_sc_hd__buf_8") == pytest.approx(12)
    with pytest.raises(sweep.SweepError, match="no macro nokit__inv_4"):
        sweep.kit_sites("nokit__inv_4")
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.kit_sites("sky130_fd_sc_hd__inv_4", CASES / "absent.lef")


# ---- deck ------------------------------------------------------------------

def test_inverting_deck_measures_opposite_edges():
    netlist = ROOT / "tests" / "cases" / "sizing" / "c2_stub.spice"
    inverter = sweep.Function("mab_c2_2", "nokit", "Q", (sweep.Arc("A", "negative", (("B", 1),)),))
    deck = sweep.deck(netlist, "mab_c2_2", inverter, TT)
    assert deck.startswith("* size sweep of mab_c2_2 at tt\n")
    assert "X0 in0 hi 0 0 vdd vdd out0 mab_c2_2" in deck
    assert "C0 out0 0 100f" in deck
    assert ".meas tran rise0 trig v(in0) val=0.9 fall=1 targ v(out0) val=0.9 rise=1" in deck
    assert ".meas tran fall0 trig v(in0) val=0.9 rise=1 targ v(out0) val=0.9 fall=1" in deck
    assert ".meas tran slew_fall0 trig v(out0) val=1.44 fall=1 targ v(out0) val=0.36 fall=1" in deck


def test_ramp_is_100_ps_from_20_to_80_percent():
    netlist = ROOT / "tests" / "cases" / "sizing" / "c2_stub.spice"
    function = sweep.Function("mab_c2_2", "nokit", "Q", (sweep.Arc("A", "positive", (("B", 0),)),))
    deck = sweep.deck(netlist, "mab_c2_2", function, SS)
    ramp = re.search(r"^V0 in0 0 pwl\(0 0 (\S+)n 0 (\S+)n 1.6 ", deck, re.M)
    start, end = float(ramp.group(1)), float(ramp.group(2))
    assert (end - start) * 0.6 == pytest.approx(0.1, rel=1e-4)
    assert ".meas tran rise0 trig v(in0) val=0.8 rise=1 targ v(out0) val=0.8 rise=1" in deck


def test_every_arc_drives_every_input_in_port_order():
    function = sweep.functions(CASES / "two_inputs.toml")["mab_xor2_2"]
    deck = sweep.deck(CASES / "xor_stub.spice", "mab_xor2_2", function, TT)
    assert "X1 0 vdd vdd 0 hi in1 out1 mab_xor2_2" in deck
    assert "X2 0 vdd vdd 0 in2 0 out2 mab_xor2_2" in deck


def test_undriven_input_fails():
    function = sweep.functions(CASES / "side_missing.toml")["mab_xor2_2"]
    with pytest.raises(sweep.SweepError, match="leaves B undriven"):
        sweep.deck(CASES / "xor_stub.spice", "mab_xor2_2", function, TT)


def test_missing_output_or_subcircuit_fails():
    with pytest.raises(sweep.SweepError, match="no output Y"):
        sweep.deck(CASES / "xor_stub.spice", "mab_xor2_2",
                   sweep.Function("mab_xor2_2", "nokit", "Y", (sweep.Arc("A", "negative"),)), TT)
    with pytest.raises(sweep.SweepError, match="no subcircuit mab_inv_4"):
        sweep.deck(CASES / "xor_stub.spice", "mab_inv_4", INVERTER, TT)


# ---- ngspice output --------------------------------------------------------

def test_figures_of_a_real_run():
    found = sweep.figures((CASES / "inv_4_tt.out").read_text(), INVERTER, 1.8)
    assert found.rise == pytest.approx(127.7135)
    assert found.fall == pytest.approx(127.9691)
    assert found.slew_rise == pytest.approx(123.5817)
    assert found.mean == pytest.approx((127.7135 + 127.9691) / 2)
    # 20.2 fC each way over 1.8 V
    assert found.cin == pytest.approx((2.01976e-14 + 2.01989e-14) / 2 / 1.8 * 1e15)
    assert found.pin == "A"


@pytest.mark.parametrize("case, message", [
    ("truncated.out", "missing measures"),
    ("garbled.out", "not a number"),
    ("failed.out", "failed measure"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.figures((CASES / case).read_text(), INVERTER, 1.8)


def test_empty_output_fails():
    with pytest.raises(sweep.SweepError, match="missing measures"):
        sweep.figures("", INVERTER, 1.8)


def printed(**values):
    base = {"rise0": 1e-10, "fall0": 1e-10, "slew_rise0": 1e-10, "slew_fall0": 1e-10,
            "q0_rise": -1.8e-14, "q0_fall": 1.8e-14}
    base.update(values)
    return "\n".join(f"{name} = {value}" for name, value in base.items())


def test_delay_just_past_its_input_level_fails():
    assert sweep.figures(printed(rise0=3.999e-9), INVERTER, 1.8).rise == pytest.approx(3999)
    with pytest.raises(sweep.SweepError, match="outside its input level"):
        sweep.figures(printed(rise0=4.001e-9), INVERTER, 1.8)
    with pytest.raises(sweep.SweepError, match="outside its input level"):
        sweep.figures(printed(slew_fall0=-1e-12), INVERTER, 1.8)


def test_charge_of_the_wrong_sign_fails():
    with pytest.raises(sweep.SweepError, match="gives back charge"):
        sweep.figures(printed(q0_rise=1.8e-14), INVERTER, 1.8)


# ---- largest pin -----------------------------------------------------------

@pytest.mark.parametrize("caps, expected", [
    ({"A": 4.1, "B": 4.6}, ("B", 4.6)),
    ({"B": 4.6, "A": 4.1}, ("B", 4.6)),
])
def test_largest_pin_in_both_orders(caps, expected):
    assert sweep.largest(caps) == expected


def test_no_pins_fail():
    with pytest.raises(sweep.SweepError, match="no pin capacitances"):
        sweep.largest({})


@pytest.mark.parametrize("charges, expected", [
    ((1.8e-14, 3.6e-14), 20.0),
    ((3.6e-14, 1.8e-14), 20.0),
])
def test_pin_takes_its_largest_arc_in_both_orders(charges, expected):
    function = sweep.functions(CASES / "two_inputs.toml")["mab_xor2_2"]
    values = {}
    for i, charge in enumerate(charges + (9e-15, 9e-15)):
        values[f"q{i}_rise"], values[f"q{i}_fall"] = -charge, charge
    caps = sweep.pin_capacitances(values, function, 1.8)
    assert caps == pytest.approx({"A": expected, "B": 5.0})


# ---- choice ----------------------------------------------------------------

def result(label, mean_tt, cin, sites=3, mean_ss=None):
    def at(mean):
        return sweep.Figures(mean, mean, 100.0, 100.0, "A", cin)
    return sweep.Result(label, {}, sites, {"tt": at(mean_tt), "ss": at(mean_ss or mean_tt)})


KIT = result("kit", 100.0, 10.0, 5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fastest_point_in_both_orders(order):
    points = [result("slow", 90.0, 10.0), result("fast", 80.0, 10.0)]
    assert sweep.best([points[i] for i in order], KIT, 1.25).label == "fast"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slower_corner_decides_in_both_orders(order):
    points = [result("even", 85.0, 10.0, mean_ss=85.0), result("skewed", 70.0, 10.0, mean_ss=90.0)]
    assert sweep.best([points[i] for i in order], KIT, 1.25).label == "even"


def test_point_just_past_the_input_limit_is_skipped():
    points = [result("over", 60.0, 12.501), result("within", 80.0, 12.499)]
    assert sweep.best(points, KIT, 1.25).label == "within"
    with pytest.raises(sweep.SweepError, match="no point keeps its input"):
        sweep.best(points[:1], KIT, 1.25)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tie_goes_to_fewer_sites_in_both_orders(order):
    points = [result("wide", 80.0, 10.0, 4), result("narrow", 80.0, 10.0, 3)]
    assert sweep.best([points[i] for i in order], KIT, 1.25).label == "narrow"


BOUNDS = {"delay": 1.0, "stretch": 0.8, "input": 1.25}


def test_delay_just_past_its_limit():
    problems, met = sweep.verdict(result("chosen", 100.01, 10.0), KIT, BOUNDS)
    assert not met and problems == ["  delay ratio over its limit at tt by 0.000",
                                    "  delay ratio over its limit at ss by 0.000"]
    assert sweep.verdict(result("chosen", 99.99, 10.0), KIT, BOUNDS) == ([], True)


def test_input_just_past_its_limit():
    problems, met = sweep.verdict(result("chosen", 90.0, 12.501), KIT, BOUNDS)
    assert not met and "input ratio over its limit at tt" in problems[0]
    assert sweep.verdict(result("chosen", 90.0, 12.499), KIT, BOUNDS)[1]


def test_report_names_the_chosen_and_the_fastest_point():
    chosen = sweep.Result("chosen", {"fingers": 2}, 3, result("", 90.0, 10.0).corners)
    other = sweep.Result("1", {"fingers": 3}, 4, result("", 80.0, 12.0).corners)
    text, met = sweep.report(INVERTER, [chosen, other], KIT, [TT, SS], BOUNDS, None)
    assert met
    assert "chosen point: delay ratio 0.900 at tt (limit 1, stretch 0.8), input limit 1.25: met" \
        in text
    assert "fastest point within the input limit: 1 (delay ratio 0.800" in text
    assert "second source: not run" in text


def test_stretch_just_past_its_goal_is_printed_but_passes():
    text, met = sweep.report(INVERTER, [result("chosen", 80.01, 10.0)], KIT, [TT, SS], BOUNDS, None)
    assert met and "stretch goal missed by 0.000" in text
    text, met = sweep.report(INVERTER, [result("chosen", 79.99, 10.0)], KIT, [TT, SS], BOUNDS, None)
    assert met and "stretch goal" not in text


def test_corners_must_agree():
    own = sweep.Result("chosen", {}, 3, {"tt": KIT.corners["tt"]})
    with pytest.raises(sweep.SweepError, match="differ in corners"):
        sweep.ratios(own, KIT)


# ---- kit Liberty -----------------------------------------------------------

def test_pin_capacitance_of_a_liberty_pin():
    small = ROOT / "tests" / "cases" / "liberty" / "small.lib"
    assert kitlib.capacitance(small, "good_inv", "A") == pytest.approx(0.0045)
    with pytest.raises(kitlib.LibertyError, match="not a number"):
        kitlib.capacitance(small, "garbled_inv", "A")
    with pytest.raises(kitlib.LibertyError, match="no pin"):
        kitlib.capacitance(small, "short_inv", "A")
    with pytest.raises(kitlib.LibertyError, match="no capacitance"):
        kitlib.capacitance(small, "good_inv", "Y")


def test_kit_liberty_at_the_sweep_point():
    found = sweep.liberty("sky130_fd_sc_hd__inv_4", "Y", "A")
    assert found["cell_rise"] == pytest.approx(243.3, abs=0.5)
    assert found["capacitance"] == pytest.approx(9.004)
    with pytest.raises(sweep.SweepError, match="no cell"):
        sweep.liberty("nokit__inv_4", "Y", "A")


# ---- extraction and the second source --------------------------------------

@pytest.fixture(scope="module")
def extracted():
    subprocess.run(["signoff", "extract", "signoff/mabrik.toml", "mab_inv_4",
                    "sky130_fd_sc_hd__inv_4"], cwd=ROOT, check=True, capture_output=True,
                   timeout=300)
    return ROOT / "build" / "extracted"


def farads(text):
    return float(text[:-1]) * 1e-15 if text.endswith("f") else float(text)


def elements(path):
    """Devices with their nets and sizes, and capacitance in aF by pair of nets."""
    text = path.read_text()
    found = sorted(line.split(None, 1)[1] for line in text.splitlines() if line.startswith("X"))
    caps = {}
    for a, b, value in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        caps[tuple(sorted((a, b)))] = farads(value) * 1e18
    return found, caps


def test_own_extraction_equals_signoff_extract(extracted, tmp_path):
    sweep.variant("mab_inv_4", RULES, sweep.Point("chosen", {}, {}), tmp_path)
    own_devices, own_caps = elements(sweep.extract(tmp_path, "mab_inv_4"))
    signoff_devices, signoff_caps = elements(extracted / "mab_inv_4.spice")
    assert own_devices == signoff_devices
    assert own_caps == pytest.approx(signoff_caps, abs=0.01)


def test_variant_extracts_with_its_stages_joined(tmp_path):
    point = sweep.Point("1", {}, {"first_fingers": 2, "second_fingers": 3,
                                  "first_nfet_width": 755, "first_pfet_width": 2525})
    sweep.variant("mab_buf_8", RULES, point, tmp_path)
    text = sweep.extract(tmp_path, "mab_buf_8").read_text()
    devices = re.findall(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+).*?\bw=(\S+)", text, re.M)
    first = [d for d in devices if d[1] == "A"]
    second = [d for d in devices if d[1] not in ("A",)]
    assert sorted((d[3], d[4]) for d in first) == \
        [("sky130_fd_pr__nfet_01v8_lvt", "0.755")] * 2 + [("sky130_fd_pr__pfet_01v8", "2.525")] * 2
    assert len(second) == 6 and all("X" in (d[0], d[2]) for d in second)
    middle = {n for d in first for n in (d[0], d[2])} - {"VGND", "VPWR"}
    assert middle == {second[0][1]}


def test_extraction_without_layout_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="Magic did not extract mab_inv_4"):
        sweep.extract(tmp_path, "mab_inv_4")


def test_kit_inverter_against_its_liberty(extracted, tmp_path):
    # The kit cell's unequal edges must land on the right sides of its own
    # table, so a swapped edge or a factor of 2 in the deck would be caught.
    found = sweep.simulate(extracted / "sky130_fd_sc_hd__inv_4.spice", "sky130_fd_sc_hd__inv_4",
                           INVERTER, TT, tmp_path)
    table = sweep.liberty("sky130_fd_sc_hd__inv_4", "Y", "A")
    assert found.rise == pytest.approx(table["cell_rise"], rel=0.05)
    assert found.fall == pytest.approx(table["cell_fall"], rel=0.05)
    assert found.cin == pytest.approx(table["capacitance"], rel=0.10)
