# ----------------------------------------------------------------------------
# test_celement.py   hold and state bench of the C-elements
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik import celement, study

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "celement"
VDD = 1.8
STEPS = celement.phases(celement.C2)
END = STEPS[-1].end


def measured(name):
    times, values = celement.waveforms(CASES / name, ["q_c2_2"], END)
    return times, values["q_c2_2"]


def droop(name):
    return celement.droop_mv(*measured(name), STEPS, VDD)


def errors(name):
    return celement.errors(*measured(name), STEPS, VDD)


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


# ---- state errors ----------------------------------------------------------

def test_clean_waveform_has_no_error():
    assert errors("clean.txt") == 0


def test_one_wrong_sample_point():
    assert errors("one_error.txt") == 1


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
    (".subckt mab_c2r_2 A B R VGND VNB VPB VPWR Q", "no subcircuit mab_c2_2"),
])
def test_deck_refuses_other_ports(tmp_path, subckt, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subckt + "\n.ends\n")
    with pytest.raises(celement.BenchError, match=message):
        celement.deck(["mab_c2_2"], tmp_path / "header.spice", netlist, VDD)


def test_ngspice_error_fails(tmp_path):
    deck = ("* missing vector\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.control\nrun\n"
            "wrdata celement.txt v(a) v(nosuch)\n.endc\n.end\n")
    with pytest.raises(celement.BenchError, match="no such vector nosuch"):
        celement.simulate(tmp_path, deck)


# ---- settings --------------------------------------------------------------

def typical_models() -> str:
    """The kit's tt section with its includes made absolute, which ngspice reads
    several times faster than the same section through .lib."""
    text = study.MODELS.read_text()
    section = text[text.index("\n.lib tt\n") + 9:text.index("\n.endl tt")]
    return re.sub(r"^\.include (\S+)", lambda m: f".include {study.MODELS.parent / m[1]}",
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
