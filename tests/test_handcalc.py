# ----------------------------------------------------------------------------
# test_handcalc.py   pin capacitance by hand against ngspice
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mabrik.base import ngspice
from mabrik.characterisation import kitlib
from mabrik.studies import handcalc
from mabrik.studies.handcalc import HandError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "handcalc"
MODELS = CASES / "models.lib"
CELLS = CASES / "cells.spice"
EXTRACTED = ROOT / "build" / "extracted" / "mab_inv_4.spice"

# Hand figures of the small case, W = 1 um and L = 0.15 um in the wide bin
COX = 8.63283                # fF/um2, 3.9 x 8.8541878e-12 F/m / 4e-9 m
CHANNEL = 1.29492            # fF, 1 x 0.15 x COX
EPSILON_0 = 8.8541878128e-12 # F/m
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}


def hand(cell, corner="tt", models=MODELS, netlist=CELLS, pin="A"):
    return handcalc.pin_capacitance(netlist, cell, pin, corner, models)


# ---- numbers and expressions -----------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("7.515e-17", 7.515e-17), ("2meg", 2e6), ("-3E-9", -3e-9),
    ("10fF", 1e-14), ("0.15", 0.15)])
def test_spice_numbers(text, value):
    assert handcalc.number(text, "case") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.0x", "--1", "1e", "", "abc"])
def test_garbled_numbers_fail(text):
    with pytest.raises(HandError, match="is not a number"):
        handcalc.number(text, "case")


@pytest.mark.parametrize("text, value", [
    ("{2.5E-10/2}", 1.25e-10), ("2 + 3 * 4", 14), ("-2**2", -4), ("2^3^2", 512),
    ("{1.0+x*0.0} + 0*AGAUSS(0,1E-10,1)", 1.0), ("sqrt(16)/max(1, x)", 2),
    ("(1+1)*1.5u", 3e-6)])
def test_expressions(text, value):
    got = handcalc.Expression(text, "case").value(lambda name: {"x": 2.0}[name])
    assert got == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, why", [
    ("{3E-10/}", r"unexpected '\)'"), ("2 +* 3", "unexpected"), ("nokit(1)", "unknown function"),
    ("(1", "ends early"), ("1 2", "unexpected"), ("1 ? 2 : 3", "stray")])
def test_garbled_expressions_fail(text, why):
    with pytest.raises(HandError, match=why):
        handcalc.Expression(text, "case").value(lambda name: 1.0)


def test_assignments_keep_whole_values():
    found = handcalc.assignments(
        " sw = {0.0+c*0.0} + m*AGAUSS(0,1e-9,1) cgso = {2E-10/r} level=54", "case")
    assert {k: v for k, (v, _) in found.items()} == {
        "sw": "{0.0+c*0.0} + m*AGAUSS(0,1e-9,1)", "cgso": "{2E-10/r}", "level": "54"}
    with pytest.raises(HandError, match="unbalanced"):
        handcalc.assignments(" cgso = {2E-10/r", "case")
    with pytest.raises(HandError, match="cgdo has no value"):
        handcalc.assignments(" cgdo = cf = 1", "case")


def test_parameters_in_a_loop_or_undefined_fail():
    scope = handcalc.Scope({"a": ("{b}", "case"), "b": ("{2*a}", "case")})
    with pytest.raises(HandError, match="depends on itself"):
        scope("a")
    with pytest.raises(HandError, match="nokit is not defined"):
        handcalc.Scope({})("nokit")


# ---- hand figures of the small case ----------------------------------------

def test_inverter_at_tt():
    result = hand("hand_inv")
    share, = result.shares
    assert (share.model.card, share.w, share.l) == ("hand_model.2", 1.0, 0.15)
    assert share.cox == pytest.approx(COX, rel=1e-5)
    assert result.channel == pytest.approx(CHANNEL, rel=1e-5)
    # source on VGND once at 0.25 fF/um, drain on Y twice at 0.3 fF/um
    assert result.overlap == pytest.approx(0.85)
    # 0.01 fF/um on each side, the drain's twice
    assert result.fringe == pytest.approx(0.03)
    # 0.1 fF to VGND and 0.2 fF to Y, which counts twice; VGND to Y is not on A
    assert result.wiring == pytest.approx(0.3)
    assert result.wiring_miller == pytest.approx(0.2)
    assert result.total == pytest.approx(CHANNEL + 0.85 + 0.03 + 0.5, rel=1e-5)
    assert "hand_model.2" in result.table() and "2.675" in result.table()


def test_miller_follows_the_net_not_the_terminal():
    normal, turned = hand("hand_inv").shares[0], hand("hand_inv_turned").shares[0]
    assert normal.overlap == pytest.approx(0.25 + 2 * 0.3)
    assert turned.overlap == pytest.approx(2 * 0.25 + 0.3)


def test_corner_expressions_at_ss():
    # 5 nm over 4 nm divides both overlaps by 1.25; TOXE is a number in the card
    result = hand("hand_inv", "ss")
    assert result.shares[0].model.cgso == pytest.approx(2e-10)
    assert result.shares[0].model.cgdo == pytest.approx(2.4e-10)
    assert result.total == pytest.approx(CHANNEL + 0.2 + 0.48 + 0.03 + 0.5, rel=1e-5)


def test_bins_at_their_edges():
    narrow = hand("hand_narrow").shares[0]
    assert narrow.model.card == "hand_model.1"
    assert narrow.overlap == pytest.approx(0.999 * (0.2 + 2 * 0.2))
    assert hand("hand_inv").shares[0].model.card == "hand_model.2"
    assert hand("hand_widest").shares[0].model.card == "hand_model.2"
    with pytest.raises(HandError, match="no bin of hand_model .* w=5e-06 m"):
        hand("hand_too_wide")
    with pytest.raises(HandError, match="no bin of hand_model .* l=1.49e-07 m"):
        hand("hand_too_short")


# ---- missing and garbled inputs --------------------------------------------

def test_missing_model_fails():
    with pytest.raises(HandError, match="no model nokit_nfet in section tt"):
        hand("hand_nokit")


def test_missing_parameter_fails():
    with pytest.raises(HandError, match="hand_model.1 has no cf"):
        hand("hand_inv", models=CASES / "incomplete.lib")


def test_missing_section_fails():
    with pytest.raises(HandError, match="no .lib section ss"):
        hand("hand_inv", "ss", models=CASES / "incomplete.lib")


def test_garbled_parameter_fails():
    with pytest.raises(HandError, match=r"cgdo: cannot read '\{3E-10/\}'"):
        hand("hand_inv", models=CASES / "garbled.lib")


def test_missing_files_fail(tmp_path):
    with pytest.raises(HandError, match="cannot read .*absent.spice"):
        hand("hand_inv", "ss", models=CASES / "garbled.lib")
    with pytest.raises(HandError, match="cannot read .*nokit.lib"):
        hand("hand_inv", models=tmp_path / "nokit.lib")
    with pytest.raises(HandError, match="cannot read .*absent.spice"):
        hand("hand_inv", netlist=tmp_path / "absent.spice")
    with pytest.raises(HandError, match="no corner nokit"):
        hand("hand_inv", "nokit")


@pytest.mark.parametrize("cell, pin, why", [
    ("nokit_cell", "A", "holds 0 subcircuits nokit_cell"),
    ("hand_inv", "B", "has no port B"),
    ("hand_inv", "VGND", "is a supply"),
    ("hand_wired", "A", "no device of hand_wired has its gate on A"),
    ("hand_pass", "A", "reaches a diffusion or body of X0"),
    ("hand_diode", "A", "reaches a diffusion or body of X0"),
    ("hand_resistor", "A", "R0 on A is not handled"),
    ("hand_doubled", "A", "X0 has m other than 1"),
    ("hand_garbled", "A", "'1.0x' is not a number"),
])
def test_netlists_outside_the_view_fail(cell, pin, why):
    with pytest.raises(HandError, match=why):
        hand(cell, pin=pin)


# ---- the kit's models as ngspice reads them --------------------------------

KIT_PAIR = """\
.subckt kit_pair A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
.ends kit_pair
"""


def showmod(folder, corner):
    deck = "\n".join([
        "* kit parameters as ngspice reads them", f".lib {handcalc.MODELS} {corner}",
        f".include {folder / 'pair.spice'}", "Vdd vdd 0 1.8", "Va a 0 0",
        "X1 a 0 0 vdd vdd y kit_pair", ".control", "op",
        "showmod m.x1.x0.msky130_fd_pr__nfet_01v8_lvt : toxe epsrox cgso cgdo cf",
        "showmod m.x1.x1.msky130_fd_pr__pfet_01v8 : toxe epsrox cgso cgdo cf",
        ".endc", ".end"]) + "\n"
    output = ngspice.run(folder, "showmod", deck)
    blocks = re.split(r"^\s*model\s+x1\.(x\d):(\S+)\s*$", output, flags=re.M)
    found = {}
    for device, card, body in zip(blocks[1::3], blocks[2::3], blocks[3::3]):
        values = dict(re.findall(r"^\s*(toxe|epsrox|cgso|cgdo|cf)\s+(\S+)\s*$", body, re.M))
        found[device.upper()] = (card, {k: float(v) for k, v in values.items()})
    assert sorted(found) == ["X0", "X1"], result.stdout[-2000:]
    return found


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_parameters_match_ngspice(tmp_path, corner):
    (tmp_path / "pair.spice").write_text(KIT_PAIR)
    simulator = showmod(tmp_path, corner)
    result = handcalc.pin_capacitance(tmp_path / "pair.spice", "kit_pair", "A", corner)
    for share in result.shares:
        card, values = simulator[share.device]
        assert share.model.card == card
        for name in handcalc.PARAMETERS:
            assert getattr(share.model, name) == pytest.approx(values[name], rel=1e-5), name


# ---- mab_inv_4 as extracted -------------------------------------------------

def extracted_on(path: Path, cell: str, pin: str) -> tuple[dict, dict]:
    """Gates and wiring capacitors on a pin, read from the netlist apart from handcalc."""
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", path.read_text(), re.M | re.S)
    if body is None:
        raise LookupError(f"no subcircuit {cell} in {path}")
    gates, wiring = {}, {}
    for line in body.group(0).splitlines():
        words = line.split()
        if line.startswith("X") and len(words) > 5 and words[2] == pin:
            sizes = dict(w.split("=") for w in words[6:])
            gates[words[0]] = (words[1], words[3], float(sizes["w"]), float(sizes["l"]))
        elif line.startswith("C") and len(words) == 4 and pin in words[1:3]:
            other = words[2] if words[1] == pin else words[1]
            wiring[other] = wiring.get(other, 0.0) + float(words[3]) * 1e15
    return gates, wiring


def test_hand_figure_keeps_its_stated_agreement_with_the_liberty():
    # Characterisation, section 5: 14.24 fF by hand, 26 percent above the
    # characterised 11.27 fF, and the channel term alone nearer to it
    if not EXTRACTED.is_file():
        pytest.fail(f"no {EXTRACTED.relative_to(ROOT)}: run make extract")
    result = handcalc.pin_capacitance(EXTRACTED, "mab_inv_4", "A", "tt")
    liberty = ROOT / "views" / "liberty" / "mabrik__tt_025C_1v80.lib"
    measured = kitlib.capacitance(liberty, "mab_inv_4", "A") * 1e3
    assert result.total == pytest.approx(14.24, abs=0.01)
    assert 1.25 <= result.total / measured <= 1.27
    assert abs(result.channel - measured) < abs(result.total - measured)


def test_extracted_inverter_has_four_gates_and_five_wires_on_a():
    if not EXTRACTED.is_file():
        pytest.fail(f"no {EXTRACTED.relative_to(ROOT)}: run make extract")
    result = handcalc.pin_capacitance(EXTRACTED, "mab_inv_4", "A", "tt")
    gates, wiring = extracted_on(EXTRACTED, "mab_inv_4", "A")
    assert [s.device for s in result.shares] == sorted(gates) == ["X0", "X1", "X2", "X3"]
    assert sorted(c.wire.other for c in result.couplings) == sorted(wiring) \
        == ["VGND", "VNB", "VPB", "VPWR", "Y"]

    # gate terms by hand from each device's model card
    expected = 0.0
    for share in result.shares:
        drain, source, w, l = gates[share.device]
        assert (share.drain, share.source, share.w, share.l) == (drain, source, w, l)
        model = share.model
        cox = model.epsrox * EPSILON_0 / model.toxe * 1e3
        source_factor = 1 if source in SUPPLIES else 2
        drain_factor = 1 if drain in SUPPLIES else 2
        expected += w * l * cox
        expected += w * (source_factor * (model.cgso + model.cf)
                         + drain_factor * (model.cgdo + model.cf)) * 1e9

    # wiring, Y swinging against A and so counted twice
    assert result.wiring == pytest.approx(sum(wiring.values()), rel=1e-9)
    assert result.wiring_miller == pytest.approx(wiring["Y"], rel=1e-9)
    expected += sum(wiring.values()) + wiring["Y"]

    assert result.total == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("text, error", [
    (".subckt other A Y\nCw0 A Y 1e-16\n.ends other\n", LookupError),
    (".subckt mab_inv_4 A Y\nCw0 A Y 1e-1O\n.ends mab_inv_4\n", ValueError),
    (".subckt mab_inv_4 A Y\nX0 Y A 0 0 nfet l=0.15\n.ends mab_inv_4\n", KeyError),
])
def test_extracted_reader_fails_on_missing_or_garbled_netlists(tmp_path, text, error):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(error):
        extracted_on(path, "mab_inv_4", "A")
