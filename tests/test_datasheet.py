# ----------------------------------------------------------------------------
# test_datasheet.py   datasheets written from the Liberty cases
# ----------------------------------------------------------------------------

import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from mabrik.layout import cells
from mabrik.characterisation import datasheet, kitlib

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
TYPICAL, SLOW = "mabrik__tt_025C_1v80.lib", "mabrik__ss_100C_1v60.lib"
NAMES = ["mab_inv_4", "mab_xor2_2", "mab_c2_2", "mab_tap_1"]
RULE = re.compile(r"=+( +=+)*")


def run(liberty, out, names=NAMES):
    return datasheet.main(["--liberty-dir", str(liberty), "--out", str(out)] + names)


@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheets")
    assert run(CASES, out) == 0
    return out


def tables(text):
    """Simple tables of a page by their header rows."""
    lines, found, index = text.splitlines(), {}, 0
    while index + 2 < len(lines):
        if not (RULE.fullmatch(lines[index]) and RULE.fullmatch(lines[index + 2])):
            index += 1
            continue
        starts = [m.start() for m in re.finditer("=+", lines[index])]

        def cut(line):
            ends = starts[1:] + [None]
            return [line[a:b].strip() for a, b in zip(starts, ends)]
        end = index + 3
        while not RULE.fullmatch(lines[end]):
            end += 1
        found[tuple(cut(lines[index + 1]))] = [cut(line) for line in lines[index + 3:end]]
        index = end + 1
    return found


def figures(pages, cell, corner, load):
    text = (pages / f"{cell}.rst").read_text()
    table = next(rows for header, rows in tables(text).items() if header[:2] == ("Arc", "Corner"))
    return [float(v) for v in next(r for r in table if r[1:3] == [corner, load])[3:]]


# ---- timing ----------------------------------------------------------------

# entries of mab_inv_4 around 0.1 ns and 0.1 pF in the tt case, rows 0.05 and
# 0.15 ns, columns 0.05 and 0.15 pF
NEIGHBOURS = {
    "cell_rise":       ((0.1455, 0.3665), (0.1985, 0.4295)),
    "cell_fall":       ((0.0955, 0.2285), (0.1465, 0.2895)),
    "rise_transition": ((0.172, 0.480), (0.200, 0.508)),
    "fall_transition": ((0.127, 0.355), (0.161, 0.389)),
    "rise_power":      ((0.0525, 0.1585), (0.0615, 0.1675)),
    "fall_power":      ((0.046, 0.134), (0.064, 0.152)),
}


def test_neighbours_are_those_of_the_case():
    for kind, (first, second) in NEIGHBOURS.items():
        table = kitlib.table(CASES / TYPICAL, "mab_inv_4", "Y", kind)
        assert (table.slews[1:3], table.loads[1:3]) == ([0.05, 0.15], [0.05, 0.15])
        assert (tuple(table.values[1][1:3]), tuple(table.values[2][1:3])) == (first, second)


def test_typical_figures_are_the_mean_of_their_neighbours(pages):
    mean = {kind: sum(first + second) / 4 for kind, (first, second) in NEIGHBOURS.items()}
    expected = [mean["cell_rise"], mean["cell_fall"], mean["rise_transition"],
                mean["fall_transition"], mean["rise_power"] + mean["fall_power"]]
    assert expected[:2] == pytest.approx([0.285, 0.19])
    assert figures(pages, "mab_inv_4", "tt", "0.100") == pytest.approx(expected, abs=5e-5)


def test_max_capacitance_lies_on_a_column(pages):
    # 0.85 pF is the sixth load of the case, so only the slew is interpolated
    table = kitlib.table(CASES / TYPICAL, "mab_inv_4", "Y", "cell_rise")
    assert (table.loads[5], table.values[1][5], table.values[2][5]) == (0.85, 2.3615, 2.4945)
    rise = figures(pages, "mab_inv_4", "tt", "0.850")[0]
    assert rise == pytest.approx((2.3615 + 2.4945) / 2, abs=5e-5)


def test_slow_corner_has_its_own_figures(pages):
    rise = (0.1905 + 0.4715 + 0.2535 + 0.5445) / 4
    fall = (0.1255 + 0.2985 + 0.1865 + 0.3695) / 4
    assert figures(pages, "mab_inv_4", "ss", "0.100")[:2] == pytest.approx([rise, fall],
                                                                           abs=5e-5)


def test_each_arc_of_the_xor_has_its_own_row(pages):
    text = (pages / "mab_xor2_2.rst").read_text()
    arcs = next(rows for header, rows in tables(text).items() if header[-1] == "When")
    assert [r[1:] for r in arcs] == [["A", "X", "positive_unate", "!B"],
                                     ["A", "X", "negative_unate", "B"],
                                     ["B", "X", "positive_unate", "!A"],
                                     ["B", "X", "negative_unate", "A"]]


def test_c_element_arcs_give_one_edge_each(pages):
    found = tables((pages / "mab_c2_2.rst").read_text())
    assert found[("Arc", "From", "To", "Sense", "When")] == [
        ["1", "A", "Q", "positive_unate", "B"], ["2", "A", "Q", "positive_unate", "!B"],
        ["3", "B", "Q", "positive_unate", "A"], ["4", "B", "Q", "positive_unate", "!A"]]
    rows = found[("Arc", "Corner", "Load (pF)", "Rise (ns)", "Fall (ns)", "Rise slew (ns)",
                  "Fall slew (ns)", "Energy (pJ)")]
    # arc 1 at tt: 0.1 + 0.3 s + 2 c + 0.5 s c + 0.02 s^2 + 0.1 c^2, at 0.1 pF on the
    # load axis and midway between the slews 0.05 and 0.15 ns
    rise = sum(0.1 + 0.3 * s + 2 * 0.1 + 0.5 * s * 0.1 + 0.02 * s * s + 0.1 * 0.01
               for s in (0.05, 0.15)) / 2
    first = next(r for r in rows if r[:3] == ["1", "tt", "0.100"])
    assert float(first[3]) == pytest.approx(rise, abs=6e-5)
    assert first[4] == "-" and first[6] == "-"
    second = next(r for r in rows if r[:3] == ["2", "tt", "0.100"])
    assert second[3] == "-" and second[5] == "-" and float(second[4]) > 0


# ---- function --------------------------------------------------------------

def test_xor_truth_table(pages):
    found = tables((pages / "mab_xor2_2.rst").read_text())
    assert found[("A", "B", "X")] == [["0", "0", "0"], ["0", "1", "1"],
                                      ["1", "0", "1"], ["1", "1", "0"]]


def test_c_element_state_table(pages):
    found = tables((pages / "mab_c2_2.rst").read_text())
    assert found[("A", "B", "Present IQ", "Next IQ")] == [
        ["L", "L", "-", "L"], ["H", "H", "-", "H"], ["L", "H", "-", "N"], ["H", "L", "-", "N"]]


# ---- physical --------------------------------------------------------------

def test_inverter_devices_match_its_netlist(pages):
    netlist = (cells.CELLS / "mab_inv_4" / "mab_inv_4.cdl").read_text()
    counted = {}
    for kind, width in re.findall(r"^X\S+ .*sky130_fd_pr__(\S+) w=(\S+)", netlist, re.M):
        count, total = counted.get(kind, (0, 0.0))
        counted[kind] = (count + 1, total + float(width))
    found = tables((pages / "mab_inv_4.rst").read_text())
    rows = found[("Device", "Count", "Total width (um)", "Lengths (um)")]
    assert {r[0]: (int(r[1]), float(r[2])) for r in rows} == \
        {k: (c, pytest.approx(w)) for k, (c, w) in counted.items()}
    assert sorted(counted) == ["nfet_01v8_lvt", "pfet_01v8"]


@pytest.mark.parametrize("cell, layers", [
    ("mab_inv_4", ["nwell", "diff", "poly", "li1", "met1"]),
    ("mab_tap_1", ["nwell", "tap", "li1", "met1"]),
])
def test_picture_parses_and_draws_every_layer(pages, cell, layers):
    path = pages / f"{cell}.svg"
    assert path.stat().st_size < 100_000
    assert path.read_text().startswith("<!-- generated by the datasheet writer of mabrik")
    root = ElementTree.parse(path).getroot()
    groups = {g.get("id"): g for g in root.iter("{http://www.w3.org/2000/svg}g")}
    for layer in layers + ["boundary"]:
        assert len(groups[layer].findall("{http://www.w3.org/2000/svg}rect")) >= 1, layer
    assert f".. image:: {cell}.svg" in (pages / f"{cell}.rst").read_text()


def test_two_runs_give_the_same_files(pages, tmp_path):
    assert run(CASES, tmp_path) == 0
    names = sorted(p.name for p in pages.iterdir())
    assert names == sorted(p.name for p in tmp_path.iterdir())
    assert len(names) == 2 * len(NAMES)
    for name in names:
        assert (pages / name).read_bytes() == (tmp_path / name).read_bytes(), name


# ---- failures --------------------------------------------------------------

def test_missing_liberty_stops(tmp_path, capsys):
    shutil.copy(CASES / TYPICAL, tmp_path)
    out = tmp_path / "out"
    assert run(tmp_path, out) == 2
    assert f"cannot read {tmp_path / SLOW}" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ('cell ("mab_xor2_2")', 'cell ("mab_xor2_9")', r"mab_xor2_2: no cell \(mab_xor2_2\)"),
    ('pin ("B")', 'pin ("C")', "mab_xor2_2: pins in .* are A input, C input, X output"),
    ("0.145500,", "0.14550O,", "mab_inv_4: .*cell_rise holds something other than numbers"),
    ("0.145500,", "nan,", "mab_inv_4: .*cell_rise: holds a value that is not finite"),
    (' ' * 12 + 'index_1("0.01, 0.05,', ' ' * 12 + 'index_1("0.05, 0.05,',
     "cell_rise: indices are not"),
    ('function : "(!A)"', 'function : "(A)"', "mab_inv_4: .*function '\\(A\\)'"),
    ('state_function : "IQ"', 'function : "IQ"', "mab_c2_2/Q: function 'IQ' names the internal"),
    ('state_function : "IQ"', 'state_function : "!IQ"', "mab_c2_2: Q has function '!IQ'"),
    ('internal_node : "IQ";', "", "mab_c2_2/Q: state_function without internal_node"),
    ("max_capacitance : 0.85;", "max_capacitance : 0.9;", "max_capacitance 0.9"),
    ("area : 7.5072;", "area : 7.0;", "area 7 um2, but the layout has 7.5072"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is '1ps'"),
    ("nom_voltage : 1.8;", "nom_voltage : 1.6;", "corner tt of the limits file has 1.8"),
])
def test_broken_typical_liberty_stops(tmp_path, capsys, old, new, message):
    text = (CASES / TYPICAL).read_text()
    assert old in text
    (tmp_path / TYPICAL).write_text(text.replace(old, new, 1))
    shutil.copy(CASES / SLOW, tmp_path)
    out = tmp_path / "out"
    assert run(tmp_path, out) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()
