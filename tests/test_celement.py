# ----------------------------------------------------------------------------
# test_celement.py   hold and state bench of the C-elements
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik.base.ngspice import MODELS
from mabrik.studies import celement

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "celement"
VDD = 1.8
STEPS = celement.phases(celement.C2)
END = STEPS[-1].end
RESET_STEPS = celement.phases(celement.C2R)
RESET_END = RESET_STEPS[-1].end


def measured(name):
    times, values = celement.waveforms(CASES / name, ["q_c2_2"], END)
    return times, values["q_c2_2"]


def droop(name):
    return celement.droop_mv(*measured(name), STEPS, VDD)


def errors(name):
    return celement.errors(*measured(name), STEPS, VDD)


def reset_measured(name):
    times, values = celement.waveforms(CASES / name, ["q_c2r_2"], RESET_END)
    return times, values["q_c2r_2"]


def reset_droop(name):
    return celement.droop_mv(*reset_measured(name), RESET_STEPS, VDD)


def reset_errors(name):
    return celement.errors(*reset_measured(name), RESET_STEPS, VDD)


# ---- phases ----------------------------------------------------------------

def test_states_follow_the_function():
    assert [p.state for p in STEPS] == [0, 0, 0, 0, 1, 1, 1, 1, 0]
    assert [p.hold for p in STEPS] == [False, True, False, True, False, True, False, True, False]
    assert [p.levels for p in STEPS if p.hold] == [{"A": 1, "B": 0}, {"A": 0, "B": 1},
                                                  {"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert all(p.end - p.start == pytest.approx(100e-6) for p in STEPS if p.hold)


def test_two_inputs_at_one_edge_fail():
    kind = celement.Kind(("A", "B"), "Q", celement.c2_drive,
                         (({"A": 0, "B": 0}, 2e-6), ({"A": 1, "B": 1}, 2e-6)))
    with pytest.raises(celement.BenchError, match="other than one input"):
        celement.phases(kind)


def test_unknown_first_state_fails():
    kind = celement.Kind(("A", "B"), "Q", celement.c2_drive, (({"A": 1, "B": 0}, 2e-6),))
    with pytest.raises(celement.BenchError, match="state unknown"):
        celement.phases(kind)


@pytest.mark.parametrize("a, b, r, expected", [
    (0, 0, 0, 0), (1, 1, 0, 1), (0, 1, 0, None), (1, 0, 0, None),
    (0, 0, 1, 0), (1, 1, 1, 0), (0, 1, 1, 0), (1, 0, 1, 0),
])
def test_reset_drives_q_low(a, b, r, expected):
    assert celement.c2r_drive({"A": a, "B": b, "R": r}) == expected


def test_reset_states_follow_the_function():
    assert [p.state for p in RESET_STEPS] == [0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0,
                                                 0, 1, 0, 0, 0, 0]
    holds = [p for p in RESET_STEPS if p.hold]
    assert [(p.levels, p.state) for p in holds] == [
        ({"A": 0, "B": 1, "R": 0}, 1), ({"A": 0, "B": 1, "R": 0}, 0),
        ({"A": 1, "B": 0, "R": 0}, 1), ({"A": 1, "B": 0, "R": 0}, 0),
        ({"A": 0, "B": 1, "R": 0}, 1), ({"A": 1, "B": 0, "R": 0}, 0),
        ({"A": 0, "B": 1, "R": 0}, 0)]
    assert all(p.end - p.start == pytest.approx(100e-6) for p in holds)
    assert RESET_END == pytest.approx(730e-6)


def test_reset_meets_every_input_state():
    asserted = [p for p in RESET_STEPS if p.levels["R"]]
    assert {(p.levels["A"], p.levels["B"]) for p in asserted} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(p.state == 0 and not p.hold for p in asserted)

    # every input state is seen as reset is released, and a disagreeing
    # release follows a reset that found Q at 1
    released = [(before, after) for before, after in zip(RESET_STEPS, RESET_STEPS[1:])
                if before.levels["R"] and not after.levels["R"]]
    assert {(p.levels["A"], p.levels["B"]) for _, p in released} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for before, after in released:
        assert after.state == (after.levels["A"] & after.levels["B"])
    found = {(reset.levels["A"], reset.levels["B"]) for phase, reset in zip(RESET_STEPS, RESET_STEPS[1:])
             if reset.levels["R"] and not phase.levels["R"] and phase.state == 1}
    assert found == {(0, 1), (1, 0), (1, 1)}

    # from both inputs high, one falls in reset and the release finds them apart
    steps = list(zip(RESET_STEPS, RESET_STEPS[1:], RESET_STEPS[2:], RESET_STEPS[3:]))
    assert any(first.state == 1 and second.levels == {"A": 1, "B": 1, "R": 1}
               and third.levels["R"] and third.levels["A"] != third.levels["B"]
               and not fourth.levels["R"] and fourth.hold and fourth.state == 0
               for first, second, third, fourth in steps)


def test_reset_bench_switches_both_ways_without_reset():
    edges = [(before.state, after.state) for before, after in zip(RESET_STEPS, RESET_STEPS[1:])
             if not after.levels["R"] and not before.levels["R"] and before.state != after.state]
    assert (0, 1) in edges and (1, 0) in edges


def test_samples_of_a_hold():
    times = celement.samples(STEPS[1])
    assert len(times) == 101
    assert times[0] == pytest.approx(2.05e-6)
    assert times[1] == pytest.approx(3e-6)
    assert times[-1] == pytest.approx(101.999e-6)


# ---- droop -----------------------------------------------------------------

def test_droop_just_past_the_limit():
    assert droop("droop_past_low.txt") == pytest.approx(160.5, abs=1e-6)
    assert droop("droop_past_high.txt") == pytest.approx(160.5, abs=1e-6)


def test_droop_just_under_the_limit():
    assert droop("droop_under.txt") == pytest.approx(159.5, abs=1e-6)


def test_largest_droop_in_either_order():
    assert droop("droops_small_first.txt") == pytest.approx(120, abs=1e-6)
    assert droop("droops_large_first.txt") == pytest.approx(120, abs=1e-6)


def test_clean_waveform_has_no_droop():
    assert droop("clean.txt") == pytest.approx(0, abs=1e-9)


def test_reset_droop_just_past_the_limit():
    assert reset_droop("c2r_droop_past_low.txt") == pytest.approx(160.5, abs=1e-6)
    assert reset_droop("c2r_droop_past_high.txt") == pytest.approx(160.5, abs=1e-6)


def test_reset_droop_just_under_the_limit():
    assert reset_droop("c2r_droop_under.txt") == pytest.approx(159.5, abs=1e-6)


def test_reset_largest_droop_in_either_order():
    assert reset_droop("c2r_droops_small_first.txt") == pytest.approx(120, abs=1e-6)
    assert reset_droop("c2r_droops_large_first.txt") == pytest.approx(120, abs=1e-6)


def test_reset_clean_waveform_has_no_droop_or_error():
    assert reset_droop("c2r_clean.txt") == pytest.approx(0, abs=1e-6)
    assert reset_errors("c2r_clean.txt") == 0


def test_waveform_short_of_the_reset_sequence_fails():
    times, values = measured("clean.txt")
    with pytest.raises(celement.BenchError, match="no waveform at 411 us"):
        celement.errors(times, values, RESET_STEPS, VDD)


# ---- state errors ----------------------------------------------------------

def test_clean_waveform_has_no_error():
    assert errors("clean.txt") == 0


def test_one_wrong_sample_point():
    assert errors("one_error.txt") == 1


def test_reset_one_wrong_sample_point():
    assert reset_errors("c2r_one_error.txt") == 1
    assert reset_droop("c2r_one_error.txt") == pytest.approx(0, abs=1e-6)


def test_reset_ignored_while_inputs_agree_at_one():
    assert reset_errors("c2r_reset_ignored.txt") == 2


def test_release_with_disagreeing_inputs_must_keep_q_low():
    assert reset_errors("c2r_release_rises.txt") == 100
    assert reset_droop("c2r_release_rises.txt") == pytest.approx(1800, abs=1e-6)


def test_reset_with_both_inputs_high_must_set_the_state():
    assert reset_errors("c2r_reset_lost_at_ones.txt") == 101
    assert reset_droop("c2r_reset_lost_at_ones.txt") == pytest.approx(1800, abs=1e-6)


def test_settle_window_after_an_edge():
    assert errors("switch_in_settle.txt") == 0
    assert errors("switch_past_settle.txt") == 1


# ---- bad output ------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no simulator output"),
    ("truncated.txt", "stops at 300 us, before 410 us"),
    ("garbled.txt", "line 4 holds other than numbers"),
    ("no_header.txt", "header of vector names"),
    ("other_node.txt", "no node q_c2_2"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(celement.BenchError, match=message):
        measured(name)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no simulator output"),
    ("c2r_truncated.txt", "stops at 414 us, before 730 us"),
    ("c2r_garbled.txt", "line 7 holds other than numbers"),
    ("clean.txt", "no node q_c2r_2"),
])
def test_bad_reset_output_fails(name, message):
    with pytest.raises(celement.BenchError, match=message):
        reset_measured(name)


def test_holds_need_dense_points():
    times = [i * 20e-9 for i in range(round(END / 20e-9) + 1)]
    celement.resolved(times, STEPS)
    gap = [t for t in times if not 50e-6 < t < 50.025e-6]
    with pytest.raises(celement.BenchError, match="too few points in the hold at 2 us"):
        celement.resolved(gap, STEPS)
    with pytest.raises(celement.BenchError, match="too few points"):
        celement.resolved(measured("clean.txt")[0], STEPS)


# ---- deck ------------------------------------------------------------------

def test_deck_follows_the_netlist_port_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mab_c2_2 Q VPWR VGND\n+ VPB VNB B A\n.ends\n")
    text = celement.deck(["mab_c2_2"], tmp_path / "header.spice", netlist, VDD)
    assert "Xc2_2 q_c2_2 vdd 0 vdd 0 b_c2_2 a_c2_2 mab_c2_2" in text
    assert "wrdata celement.txt v(q_c2_2)" in text


@pytest.mark.parametrize("subckt, message", [
    (".subckt mab_c2_2 A B VGND VNB VPB VPWR Q R", "port R that the bench does not drive"),
    (".subckt mab_c2_2 A B VGND VNB VPB VPWR", "no port Q"),
    (".subckt mab_c2r_2 A B R VGND VNB VPB VPWR Q", "holds 0 subcircuits mab_c2_2"),
])
def test_deck_refuses_other_ports(tmp_path, subckt, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subckt + "\n.ends\n")
    with pytest.raises(celement.BenchError, match=message):
        celement.deck(["mab_c2_2"], tmp_path / "header.spice", netlist, VDD)


def test_deck_holds_both_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mab_c2_2 A B VGND VNB VPB VPWR Q\n.ends\n"
                       ".subckt mab_c2r_2 Q R VPWR VGND\n+ VPB VNB B A\n.ends\n")
    text = celement.deck(["mab_c2_2", "mab_c2r_2"], tmp_path / "header.spice", netlist, VDD)
    assert "Xc2_2 a_c2_2 b_c2_2 0 0 vdd vdd q_c2_2 mab_c2_2" in text
    assert "Xc2r_2 q_c2r_2 r_c2r_2 vdd 0 vdd 0 b_c2r_2 a_c2r_2 mab_c2r_2" in text
    assert "Vr_c2r_2 r_c2r_2 0 pwl(0.000000e+00 1.8 6.000000e-06 1.8 " in text
    assert ".tran 1n 7.300000e-04 0 2.000000e-08" in text
    assert "wrdata celement.txt v(q_c2_2) v(q_c2r_2)" in text


def test_deck_refuses_a_reset_cell_without_r(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mab_c2r_2 A B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(celement.BenchError, match="mab_c2r_2 has no port R"):
        celement.deck(["mab_c2r_2"], tmp_path / "header.spice", netlist, VDD)


def dense(path, columns):
    """A wrdata file at the bench's largest step; each column maps time to volts."""
    count = round(RESET_END / celement.MAX_STEP_S)
    rows = [" time " + " ".join(f"v({name})" for name in columns)]
    for i in range(count + 1):
        time = i * celement.MAX_STEP_S
        rows.append(f" {time:.9e} " + " ".join(f"{level(time):.6e}" for level in columns.values()))
    path.write_text("\n".join(rows) + "\n")


def follows(steps, kick=None):
    """The state of each phase, half a step late, with an optional (time, volts) excursion."""
    lag = celement.MAX_STEP_S / 2

    def level(time):
        if kick and abs(time - kick[0]) < 1e-12:
            return kick[1]
        for phase in steps:
            if phase.start <= time - lag < phase.end:
                return phase.state * VDD
        return steps[-1 if time > lag else 0].state * VDD
    return level


@pytest.mark.parametrize("c2_kick, c2r_kick", [((60e-6, 0.03), (160e-6, 0.09)),
                                               ((60e-6, 0.09), (160e-6, 0.03))])
def test_figures_of_both_cells_from_one_run(tmp_path, c2_kick, c2r_kick):
    dense(tmp_path / celement.WAVES, {"q_c2_2": follows(STEPS, c2_kick),
                                      "q_c2r_2": follows(RESET_STEPS, c2r_kick)})
    figures = celement.figures(tmp_path, ["mab_c2_2", "mab_c2r_2"], VDD)
    assert figures == {"c2_2_droop_mv": pytest.approx(c2_kick[1] * 1000, abs=1e-6),
                       "c2_2_errors": 0,
                       "c2r_2_droop_mv": pytest.approx(c2r_kick[1] * 1000, abs=1e-6),
                       "c2r_2_errors": 0}


def test_figures_need_the_longer_cell_to_the_end(tmp_path):
    dense(tmp_path / celement.WAVES, {"q_c2_2": follows(STEPS), "q_c2r_2": follows(RESET_STEPS)})
    rows = (tmp_path / celement.WAVES).read_text().splitlines()
    kept = [r for r in rows[1:] if float(r.split()[0]) <= 500e-6]
    (tmp_path / celement.WAVES).write_text("\n".join(rows[:1] + kept) + "\n")
    assert celement.figures(tmp_path, ["mab_c2_2"], VDD)["c2_2_errors"] == 0
    with pytest.raises(celement.BenchError, match="stops at 500 us, before 730 us"):
        celement.figures(tmp_path, ["mab_c2_2", "mab_c2r_2"], VDD)


def test_ngspice_error_fails(tmp_path):
    deck = ("* missing vector\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.control\nrun\n"
            "wrdata celement.txt v(a) v(nosuch)\n.endc\n.end\n")
    with pytest.raises(celement.BenchError, match="no such vector nosuch"):
        celement.simulate(tmp_path, deck)


# ---- settings --------------------------------------------------------------

def typical_models() -> str:
    """The kit's tt section with its includes made absolute, which ngspice reads
    several times faster than the same section through .lib."""
    text = MODELS.read_text()
    section = text[text.index("\n.lib tt\n") + 9:text.index("\n.endl tt")]
    return re.sub(r"^\.include (\S+)", lambda m: f".include {MODELS.parent / m[1]}",
                  section, flags=re.M)


@pytest.fixture
def settings(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{typical_models()}\n.option seed=7\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "mab_c2_2" / "mab_c2_2.cdl"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return monkeypatch


def test_missing_netlist_fails(settings, tmp_path):
    settings.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(celement.BenchError, match="no file .*absent.spice"):
        celement.bench(["mab_c2_2"])


def test_missing_supply_fails(settings):
    settings.delenv("SIGNOFF_VDD")
    with pytest.raises(celement.BenchError, match="SIGNOFF_VDD is not set"):
        celement.bench(["mab_c2_2"])


def test_seed_not_in_header_fails(settings):
    settings.setenv("SIGNOFF_SEED", "8")
    with pytest.raises(celement.BenchError, match="seed 8"):
        celement.bench(["mab_c2_2"])


def test_unknown_cell_fails(settings):
    with pytest.raises(celement.BenchError, match="no C-element kind for mab_inv_4"):
        celement.bench(["mab_inv_4"])


# ---- schematic at tt -------------------------------------------------------

def test_schematic_switches_and_holds(settings, tmp_path):
    figures = celement.bench(["mab_c2_2"])
    assert figures["c2_2_errors"] == 0
    assert 0 < figures["c2_2_droop_mv"] < 160

    times, values = celement.waveforms(tmp_path / "run" / "celement.txt", ["q_c2_2"], END)
    for phase in STEPS:
        level = celement.value_at(times, values["q_c2_2"], phase.end - 1e-9)
        assert level == pytest.approx(phase.state * VDD, abs=0.05 * VDD), phase


def test_schematic_pair_switches_holds_and_resets(settings, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / c / f"{c}.cdl").read_text()
                               for c in ("mab_c2_2", "mab_c2r_2")))
    settings.setenv("SIGNOFF_NETLIST", str(netlist))
    figures = celement.bench(["mab_c2_2", "mab_c2r_2"])
    assert figures["c2_2_errors"] == 0 and figures["c2r_2_errors"] == 0
    assert 0 < figures["c2_2_droop_mv"] < 160
    assert 0 < figures["c2r_2_droop_mv"] < 160

    times, values = celement.waveforms(tmp_path / "run" / "celement.txt", ["q_c2r_2"],
                                       RESET_END)
    for phase in RESET_STEPS:
        level = celement.value_at(times, values["q_c2r_2"], phase.end - 1e-9)
        assert level == pytest.approx(phase.state * VDD, abs=0.05 * VDD), phase
