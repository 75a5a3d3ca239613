# ----------------------------------------------------------------------------
# test_sweep.py   size sweep: variants, extraction and choice
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from mabrik.base import template
from mabrik.layout import cells, devices, gds
from mabrik.studies import drive100, sizing, sweep
from mabrik.layout import layers as L

ROOT = Path(__file__).resolve().parent.parent
RULES = template.load()
TT = sizing.Corner("tt", "tt", 1.8, 25)
SS = sizing.Corner("ss", "ss", 1.6, 100)
INVERTER = sweep.pair_of("mab_inv_4")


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


# ---- pairs and limits ------------------------------------------------------

def test_every_pair_of_the_bench_can_be_swept():
    for pair in drive100.PAIRS:
        assert sweep.pair_of(pair.own) is pair
        assert sweep.points(pair.own)[0].label == "chosen"
    with pytest.raises(sweep.SweepError, match="mab_tie_1 has no pair"):
        sweep.pair_of("mab_tie_1")


def test_limits_come_from_the_specification():
    assert sweep.limits("mab_inv_4") == {"delay": 1.0, "stretch": 0.8, "input": 1.25}
    assert sweep.limits("mab_buf_8") == {"delay": 1.0, "stretch": 0.8, "input": 1.25}
    with pytest.raises(sweep.SweepError, match="no limits for mab_nokit_1"):
        sweep.limits("mab_nokit_1")


def test_kit_widths_from_its_lef(tmp_path):
    assert sweep.kit_sites("sky130_fd_sc_hd__inv_4") == pytest.approx(5)
    assert sweep.kit_sites("sky130_fd_sc_hd__buf_8") == pytest.approx(12)
    with pytest.raises(sweep.SweepError, match="no SIZE of nokit__inv_4"):
        sweep.kit_sites("nokit__inv_4")
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.kit_sites("sky130_fd_sc_hd__inv_4", tmp_path / "absent.lef")


# ---- choice ----------------------------------------------------------------

def result(label, mean_tt, cin, sites=3, mean_ss=None):
    def at(mean):
        return drive100.Side(mean, mean, 100.0, 100.0, {"A": cin}, 1.0)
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
    text, met = sweep.report(INVERTER, [chosen, other], KIT, [TT, SS], BOUNDS)
    assert met
    assert "chosen point: delay ratio 0.900 at tt (limit 1, stretch 0.8), input limit 1.25: met" \
        in text
    assert "fastest point within the input limit: 1 (delay ratio 0.800" in text


def test_stretch_just_past_its_goal_is_printed_but_passes():
    text, met = sweep.report(INVERTER, [result("chosen", 80.01, 10.0)], KIT, [TT, SS], BOUNDS)
    assert met and "stretch goal missed by 0.000" in text
    text, met = sweep.report(INVERTER, [result("chosen", 79.99, 10.0)], KIT, [TT, SS], BOUNDS)
    assert met and "stretch goal" not in text


# ---- reset pin -------------------------------------------------------------

RESET_BOUNDS = {**BOUNDS, "reset_delay": 1.0, "reset_input": 1.25}


def with_reset(label, fall, cin_reset, mean=90.0):
    reset = drive100.ResetSide({"ab11": fall, "ab10": fall - 50.0}, {"ab11": 400.0}, cin_reset)
    base = result(label, mean, 10.0)
    return sweep.Result(label, {}, 13, base.corners, {"tt": reset, "ss": reset})


def test_reset_limits_come_from_the_configuration():
    assert sweep.limits("mab_c2r_2") == {"delay": 1.0, "stretch": 0.6, "input": 1.25,
                                         "reset_delay": 1.0, "reset_input": 1.25}


def test_reset_delay_just_past_its_limit():
    problems, met = sweep.verdict(with_reset("chosen", 90.01, 5.0), KIT, RESET_BOUNDS)
    assert not met and problems == ["  reset delay ratio over its limit at tt by 0.000",
                                    "  reset delay ratio over its limit at ss by 0.000"]
    assert sweep.verdict(with_reset("chosen", 89.99, 5.0), KIT, RESET_BOUNDS) == ([], True)


def test_reset_input_just_past_its_limit():
    problems, met = sweep.verdict(with_reset("chosen", 80.0, 12.501), KIT, RESET_BOUNDS)
    assert not met and "reset input ratio over its limit at tt" in problems[0]
    assert sweep.verdict(with_reset("chosen", 80.0, 12.499), KIT, RESET_BOUNDS)[1]


def test_reset_ratio_uses_the_slowest_state_and_the_points_own_mean():
    ratios = sweep.reset_ratios(with_reset("1", 180.0, 5.0, mean=120.0), KIT)
    assert ratios["tt"] == pytest.approx((180.0 / 120.0, 5.0 / 10.0))


def test_reset_run_missing_at_a_corner_fails():
    point = with_reset("chosen", 80.0, 5.0)
    point = sweep.Result("chosen", {}, 13, point.corners, {"tt": point.resets["tt"]})
    with pytest.raises(sweep.SweepError, match="no reset run at \\['ss'\\]"):
        sweep.verdict(point, KIT, RESET_BOUNDS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_just_past_a_reset_limit_is_skipped_in_both_orders(order):
    points = [with_reset("slow reset", 90.01, 5.0, mean=80.0),
              with_reset("within", 89.99, 5.0, mean=90.0)]
    chosen = sweep.best([points[i] for i in order], KIT, 1.25, RESET_BOUNDS)
    assert chosen.label == "within"
    assert sweep.best([points[i] for i in order], KIT, 1.25).label == "slow reset"
    points = [with_reset("wide reset", 50.0, 12.501, mean=80.0),
              with_reset("within", 50.0, 12.499, mean=90.0)]
    assert sweep.best([points[i] for i in order], KIT, 1.25, RESET_BOUNDS).label == "within"


def test_no_point_within_the_reset_limits():
    with pytest.raises(sweep.SweepError, match="and the reset limits"):
        sweep.best([with_reset("slow", 200.0, 5.0)], KIT, 1.25, RESET_BOUNDS)


def test_report_lists_the_reset_of_every_point():
    pair = sweep.pair_of("mab_c2r_2")
    points = [with_reset("chosen", 85.0, 5.0), with_reset("1", 270.0, 4.0)]
    text, met = sweep.report(pair, points, KIT, [TT, SS], RESET_BOUNDS)
    assert met and "reset delay limit 1, reset input limit 1.25: met" in text
    assert "fastest point within the input and reset limits: chosen" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("  1 ")]
    assert ["1", "270.0", "ab11", "400.0", "4.000", "3.000", "0.400"] in rows


def test_corners_must_agree():
    own = sweep.Result("chosen", {}, 3, {"tt": KIT.corners["tt"]})
    with pytest.raises(sweep.SweepError, match="differ in corners"):
        sweep.ratios(own, KIT)


# ---- extraction and simulation --------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    subprocess.run(["signoff", "extract", "signoff/mabrik.toml", "mab_inv_4",
                    "sky130_fd_sc_hd__inv_4"], cwd=ROOT, check=True, capture_output=True)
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


def test_chosen_point_simulates_as_the_bench(extracted, tmp_path):
    # The sweep's run of the chosen mab_inv_4 must give the figures of the
    # bench's own run on the netlist that signoff extract wrote.
    sweep.variant("mab_inv_4", RULES, sweep.Point("chosen", {}, {}), tmp_path)
    own, kit, reset = sweep.simulate(sweep.extract(tmp_path, "mab_inv_4"), INVERTER,
                                     extracted / "sky130_fd_sc_hd__inv_4.spice", TT,
                                     tmp_path / "tt")
    assert reset is None
    log = (ROOT / "tests" / "cases" / "drive100" / "five_pairs_tt.out").read_text()
    bench = drive100.figures(log, 1.8)
    assert own.rise_ps == pytest.approx(bench["inv_4_own_rise_ps"], rel=0.01)
    assert own.fall_ps == pytest.approx(bench["inv_4_own_fall_ps"], rel=0.01)
    assert own.input_ff["A"] == pytest.approx(bench["inv_4_own_cin_a_ff"], rel=0.01)
    assert kit.rise_ps == pytest.approx(bench["inv_4_kit_rise_ps"], rel=0.01)
    assert kit.fall_ps == pytest.approx(bench["inv_4_kit_fall_ps"], rel=0.01)
    assert kit.input_ff["A"] == pytest.approx(bench["inv_4_kit_cin_a_ff"], rel=0.01)


def test_simulation_without_its_netlist_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="mab_inv_4 at tt"):
        sweep.simulate(tmp_path / "absent.spice", INVERTER, tmp_path / "kit.spice", TT, tmp_path)
