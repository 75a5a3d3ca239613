# ----------------------------------------------------------------------------
# test_block.py   counter netlist and the GDS merge of the block
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "block"
BUILD = ROOT / "build"
LOGIC = {"mab_inv_4", "mab_buf_8", "mab_xor2_2", "mab_c2_2", "mab_c2r_2", "mab_tie_1"}


def instances() -> dict[str, str]:
    text = (ROOT / "block" / "counter18.v").read_text()
    return {name: cell for cell, name in re.findall(r"^\s+(mab_\w+)\s+(\w+)\s*\(", text, re.M)}


# ---- netlist ----------------------------------------------------------------

def test_counter_uses_every_logic_cell():
    config = tomllib.loads((ROOT / "signoff" / "mabrik.toml").read_text())
    used = set(instances().values())
    assert used == LOGIC
    assert LOGIC <= set(config["library"]["cells"])


def test_inverted_and_first_stages_are_resettable():
    cells = instances()
    for counter in "abc":
        assert cells[f"{counter}_c1"] == "mab_c2r_2"
        assert cells[f"{counter}_c2"] == "mab_c2r_2"
        assert cells[f"{counter}_c3"] == "mab_c2_2"


# ---- GDS merge --------------------------------------------------------------

def stream(tmp_path, def_path, gds):
    out = tmp_path / "block.gds"
    lefs = sorted((BUILD / "lef").glob("*.lef"))
    result = subprocess.run(
        [sys.executable, "block/stream.py", str(def_path), str(out), "--top", "tap_inv",
         "--lef", *map(str, lefs), "--gds", *map(str, gds)],
        cwd=ROOT, capture_output=True, text=True)
    return result, out


def test_merge_fills_placed_cells(tmp_path):
    gds = [BUILD / "gds" / "mab_tap_1.gds", BUILD / "gds" / "mab_inv_4.gds"]
    result, out = stream(tmp_path, CASES / "tap_inv.def", gds)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["tap_inv"]
    drawn = db.Layout()
    drawn.read(str(BUILD / "gds" / "mab_inv_4.gds"))
    assert layout.cell("mab_inv_4").bbox() == drawn.top_cell().bbox() != db.Box()
    top = layout.top_cell()
    placed = {layout.cell(i.cell_index).name: i.trans.disp.x for i in top.each_inst()}
    assert placed == {"mab_tap_1": 0, "mab_inv_4": 460}
    label = layout.layer(69, 5)
    assert [s.text.string for s in top.shapes(label).each() if s.is_text()] == ["a"]


def test_merge_refuses_missing_cell_gds(tmp_path):
    result, out = stream(tmp_path, CASES / "tap_inv.def", [BUILD / "gds" / "mab_tap_1.gds"])
    assert result.returncode == 2
    assert "no GDS for the placed cells mab_inv_4" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("name, message", [
    ("no_such.def", r"no file .*no_such\.def"),
    ("garbled.def", r"cannot read .*garbled\.def"),
])
def test_merge_refuses_bad_def(tmp_path, name, message):
    path = tmp_path / name
    if name == "garbled.def":
        path.write_text((CASES / "tap_inv.def").read_text().replace("COMPONENTS 2 ;",
                                                                   "COMPONENTS two ;"))
    result, out = stream(tmp_path, path, [BUILD / "gds" / "mab_tap_1.gds"])
    assert result.returncode == 2
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()


# ---- testbench --------------------------------------------------------------

def simulate(tmp_path, old: str = "", new: str = "", netlist: str = ""):
    netlist = netlist or (ROOT / "block" / "counter18.v").read_text()
    if old:
        assert netlist.count(old) == 1
        netlist = netlist.replace(old, new)
    path = tmp_path / "counter18.v"
    path.write_text(netlist)
    models = sorted(str(p) for p in (ROOT / "views" / "verilog").glob("mab_*.v"))
    binary = tmp_path / "sim"
    subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(binary),
                    str(ROOT / "block" / "counter18_tb.v"), str(path), *models],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def toggles(text: str) -> list[int]:
    return [int(n) for n in re.findall(r"o8 toggled at event (\d+)", text)]


def test_testbench_passes_on_the_counter(tmp_path):
    result = simulate(tmp_path)
    assert result.returncode == 0, result.stdout
    assert toggles(result.stdout) == [18, 36, 54, 72]
    assert "counter18_tb: PASS, 72 events" in result.stdout


def test_testbench_sees_unreset_stage(tmp_path):
    result = simulate(tmp_path, "mab_c2r_2  a_c2    (.A(event_a_n), .B(o1_far), .R(reset), .Q(o2));",
                      "mab_c2_2   a_c2    (.A(event_a_n), .B(o1_far), .Q(o2));")
    assert result.returncode != 0
    assert "o2 is x after reset" in result.stdout
    assert "counter18_tb: FAIL" in result.stdout + result.stderr


def test_testbench_sees_both_inputs_high_at_release(tmp_path):
    result = simulate(tmp_path, ".A(event_a), .B(back_a)", ".A(event_a_n), .B(back_a)")
    assert result.returncode != 0
    assert "a_c1 sees A = B = 1 at release" in result.stdout


@pytest.mark.xfail(strict=True, reason="with the C-elements' own specify delays the second "
                   "stage sees the inverted event before o1 even without the output buffer, so "
                   "this plant no longer fires a spurious transition in the models")
def test_testbench_sees_spurious_transitions(tmp_path):
    # Without the output buffer the second stage sees o1 before the inverted
    # event in the models, and fires once too often.
    result = simulate(tmp_path, ".B(o1_far)", ".B(o1)")
    assert result.returncode != 0
    assert re.search(r"o2 made \d+ transitions in \d+ events, expected", result.stdout)
    assert toggles(result.stdout) != [18, 36, 54, 72]


def test_testbench_sees_a_late_inverted_event(tmp_path):
    # Three buffers ahead of the inverter delay the inverted event past o1_far,
    # so the second stage of counter A fires once too often.
    chain = ("    wire slow_0, slow_1, slow_2;\n"
             "    mab_buf_8  slow0 (.A(event_a), .X(slow_0));\n"
             "    mab_buf_8  slow1 (.A(slow_0), .X(slow_1));\n"
             "    mab_buf_8  slow2 (.A(slow_1), .X(slow_2));\n"
             "    mab_inv_4  a_inv   (.A(slow_2), .Y(event_a_n));")
    result = simulate(tmp_path, "    mab_inv_4  a_inv   (.A(event_a), .Y(event_a_n));", chain)
    assert result.returncode != 0
    assert re.search(r"o2 made \d+ transitions in \d+ events, expected", result.stdout)


def test_testbench_stops_an_oscillation(tmp_path):
    # a C-element fed back through an inverter on both inputs is a ring
    netlist = (ROOT / "block" / "counter18.v").read_text()
    for old, new in [(".A(event_a), .B(back_a)", ".A(back_a), .B(back_a)"),
                     (".A(o3), .Y(back_a)", ".A(o1), .Y(back_a)")]:
        assert netlist.count(old) == 1
        netlist = netlist.replace(old, new)
    result = simulate(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "counter18_tb: FAIL, more than 1152 output transitions" in result.stdout + result.stderr
