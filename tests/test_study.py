# ----------------------------------------------------------------------------
# test_study.py   boundary study, kit table reader and their cross-check
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from mabrik.base import template
from mabrik.characterisation import kitlib
from mabrik.studies import boundary as study

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT_LIB = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def measures(pairs):
    return "\n".join(f"rise{i} = {r} targ= 1e-9 trig= 0\nfall{i} = {f} targ= 1e-9 trig= 0"
                     for i, (r, f) in enumerate(pairs))


# ---- ngspice output --------------------------------------------------------

def test_sweep_log_parses():
    results = study.delays((CASES / "study" / "sweep_13_points.out").read_text(), 13)
    assert results[0] == pytest.approx((123.2922, 146.4326))
    assert len(results) == 13


def test_garbled_measure_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        study.delays(measures([("1.2e-10", "1.3e-1O")]), 1)


def test_missing_measure_fails():
    with pytest.raises(study.StudyError, match="missing measures: fall1"):
        study.delays(measures([("1e-10", "1e-10")]) + "\nrise1 = 1e-10", 2)


def test_failed_measure_fails():
    text = measures([("1e-10", "1e-10")]) + "\n.meas tran rise1 trig v(a) failed!"
    with pytest.raises(study.StudyError, match="failed measure"):
        study.delays(text, 1)


def test_empty_output_fails():
    with pytest.raises(study.StudyError, match="missing"):
        study.delays("", 1)


def test_delay_at_end_of_run_fails():
    assert study.delays(measures([("3.999e-9", "1e-10")]), 1)[0][0] == pytest.approx(3999)
    with pytest.raises(study.StudyError, match="outside the run"):
        study.delays(measures([("4e-9", "1e-10")]), 1)
    with pytest.raises(study.StudyError, match="outside the run"):
        study.delays(measures([("-1e-12", "1e-10")]), 1)


# ---- balance ---------------------------------------------------------------

def test_balance_rising_difference():
    # rise - fall goes -10, +10: the crossing lies midway, 1525 nm
    assert study.balance([1500, 1550], [(100, 110), (110, 100)], 5) == 1525


def test_balance_falling_difference():
    assert study.balance([1500, 1550], [(110, 100), (100, 110)], 5) == 1525


def test_balance_rounds_down_to_grid():
    # -3 then +7 over 50 nm crosses at 1515.0; -1.1 then +8.8 at 1505.6, down to 1505
    assert study.balance([1500, 1550], [(97, 100), (107, 100)], 5) == 1515
    assert study.balance([1500, 1550], [(100, 101.1), (109.9, 101.1)], 5) == 1505


def test_balance_exact_point():
    assert study.balance([1500, 1550, 1600], [(90, 100), (100, 100), (110, 100)], 5) == 1550


def test_balance_without_crossing_fails():
    with pytest.raises(study.StudyError, match="do not cross"):
        study.balance([1500, 1550], [(90, 100), (95, 100)], 5)


def test_balance_needs_two_points():
    with pytest.raises(study.StudyError, match="two points"):
        study.balance([1500], [(90, 100)], 5)


def test_sweep_least_width():
    rules = template.load()
    # nfet width = edge + 180 - 600 - 235, so 0.42 um at an edge of 1075 nm
    assert study.sweep(rules, 1075, 1075, 5)[0][1] == 420
    with pytest.raises(study.StudyError, match="least width"):
        study.sweep(rules, 1070, 1075, 5)


# ---- kit tables ------------------------------------------------------------

def test_table_corner_and_middle():
    rise = kitlib.table(CASES / "liberty" / "small.lib", "good_inv", "Y", "cell_rise")
    assert rise.at(0.1, 0.01) == pytest.approx(0.10)
    assert rise.at(0.3, 0.05) == pytest.approx(0.60)
    assert rise.at(0.2, 0.03) == pytest.approx((0.10 + 0.30 + 0.20 + 0.60) / 4)


def test_table_rise_and_fall_differ():
    fall = kitlib.table(CASES / "liberty" / "small.lib", "good_inv", "Y", "cell_fall")
    assert fall.at(0.3, 0.01) == pytest.approx(0.09)


def test_point_outside_table_fails():
    rise = kitlib.table(CASES / "liberty" / "small.lib", "good_inv", "Y", "cell_rise")
    with pytest.raises(kitlib.LibertyError, match="outside"):
        rise.at(0.301, 0.03)
    with pytest.raises(kitlib.LibertyError, match="outside"):
        rise.at(0.2, 0.0099)


@pytest.mark.parametrize("cell, message", [
    ("garbled_inv", "other than numbers"),
    ("short_inv", "not 2 by 2"),
    ("swapped_inv", "has variables"),
    ("no_such_inv", "no cell"),
])
def test_bad_tables_fail(cell, message):
    with pytest.raises(kitlib.LibertyError, match=message):
        kitlib.table(CASES / "liberty" / "small.lib", cell, "Y", "cell_rise")


def test_missing_table_kind_fails():
    with pytest.raises(kitlib.LibertyError, match="no cell_fall"):
        kitlib.table(CASES / "liberty" / "small.lib", "garbled_inv", "Y", "cell_fall")


def test_pin_capacitance_of_a_liberty_pin():
    small = CASES / "liberty" / "small.lib"
    assert kitlib.capacitance(small, "good_inv", "A") == pytest.approx(0.0045)
    with pytest.raises(kitlib.LibertyError, match="not a number"):
        kitlib.capacitance(small, "garbled_inv", "A")
    with pytest.raises(kitlib.LibertyError, match="no pin"):
        kitlib.capacitance(small, "short_inv", "A")
    with pytest.raises(kitlib.LibertyError, match="no capacitance"):
        kitlib.capacitance(small, "good_inv", "Y")


def test_unclosed_and_missing_files_fail():
    with pytest.raises(kitlib.LibertyError, match="not closed"):
        kitlib.table(CASES / "liberty" / "unclosed.lib", "open_inv", "Y", "cell_rise")
    with pytest.raises(kitlib.LibertyError, match="cannot read"):
        kitlib.table(CASES / "liberty" / "absent.lib", "good_inv", "Y", "cell_rise")


def test_kit_table_against_hand_interpolation():
    # four table entries of sky130_fd_sc_hd__inv_4 cell_rise around 0.1 ns and 0.1 pF
    u = (0.1 - 0.0531329) / (0.1224740 - 0.0531329)
    v = (0.1 - 0.0541202) / (0.1745650 - 0.0541202)
    hand = ((1 - u) * (1 - v) * 0.1381457 + u * (1 - v) * 0.1697215
            + (1 - u) * v * 0.3582837 + u * v * 0.3898457)
    table = kitlib.table(KIT_LIB, "sky130_fd_sc_hd__inv_4", "Y", "cell_rise")
    assert table.at(0.1, 0.1) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(0.2433, abs=5e-4)


# ---- cross-check against the kit and the extracted cell --------------------

@pytest.fixture(scope="module")
def crossed(tmp_path_factory):
    subprocess.run(["signoff", "extract", "signoff/mabrik.toml", "mab_inv_4",
                    "sky130_fd_sc_hd__inv_4"], cwd=ROOT, check=True, capture_output=True)
    return study.cross_check(template.load(), tmp_path_factory.mktemp("cross"),
                             ROOT / "build" / "extracted")


def test_study_measures_kit_cell_as_its_liberty(crossed):
    rise, fall = crossed["sky130_fd_sc_hd__inv_4"]
    for kind, measured in (("cell_rise", rise), ("cell_fall", fall)):
        table = kitlib.table(KIT_LIB, "sky130_fd_sc_hd__inv_4", "Y", kind)
        assert measured == pytest.approx(1000 * table.at(0.1, 0.1), rel=0.10), kind


def test_study_inverter_matches_extracted_cell(crossed):
    for own, extracted in zip(crossed["study"], crossed["mab_inv_4"]):
        assert own == pytest.approx(extracted, rel=0.10)


# ---- command ---------------------------------------------------------------

def test_the_study_command_prints_the_balance(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mabrik", "study", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith("balanced at nwell edge ")
    assert (tmp_path / "study.log").exists()
