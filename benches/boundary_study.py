#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# boundary_study.py   nwell edge that balances mab_inv_4 at 100 fF
# ----------------------------------------------------------------------------

"""Sweeps the nwell lower edge with the fingers of mab_inv_4 filling their
regions, and prints rise and fall delay at 100 fF with a 100 ps (20 to 80
percent) input ramp at tt, 1.80 V, 25 C.

    python3 benches/boundary_study.py [--out build/study]
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mabrik import template  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
LOAD_FF = 100
RAMP_PS = 100 / 0.6          # full swing of a 100 ps 20 to 80 percent ramp
PERIOD_NS = 4
FINGERS = 2


# ---- deck ------------------------------------------------------------------

def inverter(index: int, wn: float, wp: float, drain: float, source: float) -> str:
    lines = []
    for finger in range(FINGERS):
        sides = dict(ad=drain * wn / 2, as_=source * wn, pd=drain + 2 * wn, ps=2 * source + wn)
        lines.append(f"XN{index}_{finger} y{index} a 0 0 sky130_fd_pr__nfet_01v8_lvt "
                     f"w={wn:.3f} l=0.15 ad={sides['ad']:.4f} as={sides['as_']:.4f} "
                     f"pd={sides['pd']:.3f} ps={sides['ps']:.3f}")
        sides = dict(ad=drain * wp / 2, as_=source * wp, pd=drain + 2 * wp, ps=2 * source + wp)
        lines.append(f"XP{index}_{finger} y{index} a vdd vdd sky130_fd_pr__pfet_01v8 "
                     f"w={wp:.3f} l=0.15 ad={sides['ad']:.4f} as={sides['as_']:.4f} "
                     f"pd={sides['pd']:.3f} ps={sides['ps']:.3f}")
    lines.append(f"C{index} y{index} 0 {LOAD_FF}f")
    lines.append(f".meas tran fall{index} trig v(a) val=0.9 rise=1 targ v(y{index}) val=0.9 fall=1")
    lines.append(f".meas tran rise{index} trig v(a) val=0.9 fall=1 targ v(y{index}) val=0.9 rise=1")
    return "\n".join(lines)


def deck(points: list[tuple[int, float, float]], t) -> str:
    ramp = RAMP_PS / 1000
    half_period = PERIOD_NS / 2
    # shared drain strip between the gates, and the outer source strips
    drain = (t.rules.licon_size + 2 * t.rules.licon_gate_spacing) / 1000
    source = (t.rules.licon_diff_enclosure + t.rules.licon_size + t.rules.licon_gate_spacing) / 1000
    body = [f"* boundary study of mab_inv_4 at {LOAD_FF} fF",
            f".lib {MODELS} tt", ".option scale=1e-6 klu", ".temp 25",
            "Vdd vdd 0 1.8",
            f"Va a 0 pwl(0 0 0.5n 0 {0.5 + ramp:.4f}n 1.8 {0.5 + half_period:.4f}n 1.8 "
            f"{0.5 + half_period + ramp:.4f}n 0)"]
    for index, wn, wp in points:
        body.append(inverter(index, wn, wp, drain, source))
    body += [f".tran 1p {PERIOD_NS + 1}n", ".end"]
    return "\n".join(body) + "\n"


# ---- run -------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--first", type=float, default=1.50, help="lowest nwell edge, um")
    parser.add_argument("--last", type=float, default=1.80, help="highest nwell edge, um")
    parser.add_argument("--step", type=float, default=0.025)
    args = parser.parse_args()
    t = template.load()

    gap, enclosure = t.devices.gate_gap, t.rules.nwell_pdiff_enclosure
    edges = []
    edge = round(args.first * 1000)
    while edge <= round(args.last * 1000):
        edges.append(edge)
        edge += round(args.step * 1000)
    points = []
    for index, nwell in enumerate(edges):
        wn = (nwell + enclosure - gap - t.devices.diff_bottom) / 1000
        wp = (t.devices.diff_top - nwell - enclosure) / 1000
        points.append((index, wn, wp))

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.sp").write_text(deck(points, t))
    (out / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "study.sp"], cwd=out, capture_output=True,
                         text=True, env=environment, timeout=600)
    (out / "study.log").write_text(run.stdout + run.stderr)
    found = dict(re.findall(r"^((?:rise|fall)\d+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    if run.returncode != 0 or len(found) != 2 * len(points):
        print(f"boundary_study: ngspice failed or measured {len(found)} of "
              f"{2 * len(points)} delays; see {out / 'study.log'}", file=sys.stderr)
        return 1

    print(f"{'nwell_um':>9} {'wn_um':>6} {'wp_um':>6} {'rise_ps':>8} {'fall_ps':>8} {'rise/fall':>9}")
    rows = []
    for (index, wn, wp), nwell in zip(points, edges):
        rise, fall = float(found[f"rise{index}"]) * 1e12, float(found[f"fall{index}"]) * 1e12
        rows.append((nwell, rise - fall))
        print(f"{nwell / 1000:9.3f} {wn:6.3f} {wp:6.3f} {rise:8.1f} {fall:8.1f} {rise / fall:9.3f}")

    # balance by linear interpolation, rounded down to the manufacturing grid
    for (a, da), (b, db) in zip(rows, rows[1:]):
        if da <= 0 <= db or db <= 0 <= da:
            balance = a + (b - a) * (0 - da) / (db - da)
            grid = t.grid.manufacturing
            print(f"balanced at nwell edge {int(balance) // grid * grid / 1000:.3f} um")
            return 0
    print("boundary_study: rise and fall do not cross in the sweep", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
