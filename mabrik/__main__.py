# ----------------------------------------------------------------------------
# __main__.py   command line: build views of the library
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from mabrik.base import template
from mabrik.base.corners import CornerError, corners
from mabrik.layout import cells, gds, lef, magic
from mabrik.studies import boundary, drive100, sizing, sweep

ROOT = Path(__file__).resolve().parent.parent


def build(args) -> int:
    try:
        rules = template.load(args.template)
    except template.TemplateError as error:
        print(f"mabrik: {error}", file=sys.stderr)
        return 2
    names = args.cells or cells.names()
    built = {name: cells.build(name, rules) for name in names}

    # everything is built before the first file is written
    texts = {name: lef.macro(cell, rules) for name, cell in built.items()}
    try:
        layouts = {name: magic.text(cell, rules) for name, cell in built.items()}
    except magic.MagicError as error:
        print(f"mabrik: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    for name, cell in built.items():
        gds.write(cell, out / "gds" / f"{name}.gds")
        lef.write(texts[name], out / "lef" / f"{name}.lef")
        magic.write(layouts[name], out / "mag" / f"{name}.mag")
    lef.write(lef.site(rules), out / "lef" / f"{rules.site.name}.lef")
    print(f"mabrik: built {len(built)} cells in {out}")
    return 0


def study(args) -> int:
    try:
        rules = template.load(args.template)
        rows, edge = boundary.run(rules, Path(args.out), *(round(v * 1000) for v in
                                                       (args.first, args.last, args.step)))
    except (template.TemplateError, boundary.StudyError) as error:
        print(f"mabrik: {error}", file=sys.stderr)
        return 2
    print(boundary.report(rows, edge))
    return 0


def keeper(args) -> int:
    extracted = Path(args.extracted)
    own = extracted / f"{args.cell}.spice"
    out = Path(args.out)
    try:
        slow = corners()[args.slow]
        rows = sizing.fight(own, args.cell, slow, args.samples, out, seed=args.seed)
        nominal, = sizing.fight(own, args.cell, slow, 1, out / "nominal", mismatch=False)
        estimate = sizing.estimate(own, slow, out) * 1000
    except KeyError as error:
        print(f"mabrik: no corner {error} in the limits file", file=sys.stderr)
        return 2
    except (CornerError, sizing.SizingError) as error:
        print(f"mabrik: {error}", file=sys.stderr)
        return 2
    text, met = sizing.report(args.cell, slow, args.samples, args.seed, rows, nominal, estimate)
    print(text)
    return 0 if met else 1


def sizes(args) -> int:
    out, extracted = Path(args.out), Path(args.extracted)
    met = True
    try:
        rules = template.load(args.template)
        known = corners()
        chosen = [known[name] for name in args.corners]
        names = args.cells or [pair.own for pair in drive100.PAIRS]
        for name in names:
            pair = sweep.pair_of(name)
            bounds = sweep.limits(name)
            results, kit = sweep.run(name, rules, chosen, out, extracted, args.workers)
            text, passed = sweep.report(pair, results, kit, chosen, bounds)
            print(text, flush=True)
            met = met and passed
    except KeyError as error:
        print(f"mabrik: no corner {error} in the limits file", file=sys.stderr)
        return 2
    except (template.TemplateError, CornerError, sizing.SizingError, sweep.SweepError) as error:
        print(f"mabrik: {error}", file=sys.stderr)
        return 2
    return 0 if met else 1


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="mabrik")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write GDS, LEF and Magic views of every cell")
    command.add_argument("cells", nargs="*")
    command.add_argument("--template", default=str(template.DEFAULT))
    command.add_argument("--out", default=str(ROOT / "build"))
    command.set_defaults(run=build)
    command = commands.add_parser("study", help="sweep the nwell edge of mab_inv_4 at 100 fF")
    command.add_argument("--template", default=str(template.DEFAULT))
    command.add_argument("--out", default=str(ROOT / "build" / "study"))
    command.add_argument("--first", type=float, default=1.50, help="lowest nwell edge, um")
    command.add_argument("--last", type=float, default=1.80, help="highest nwell edge, um")
    command.add_argument("--step", type=float, default=0.025, help="um")
    command.set_defaults(run=study)

    command = commands.add_parser("keeper", help="keeper fight of a C-element at the slow corner")
    command.add_argument("--cell", default="mab_c2_2")
    command.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    command.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    command.add_argument("--slow", default="ss")
    command.add_argument("--samples", type=int, default=30)
    command.add_argument("--seed", type=int, default=sizing.SEED)
    command.set_defaults(run=keeper)

    command = commands.add_parser("sweep", help="sizes of drive cells against the kit at 100 fF")
    command.add_argument("cells", nargs="*")
    command.add_argument("--template", default=str(template.DEFAULT))
    command.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    command.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    command.add_argument("--corners", nargs="+", default=["tt", "ss"])
    command.add_argument("--workers", type=int, default=sweep.WORKERS)
    command.set_defaults(run=sizes)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
