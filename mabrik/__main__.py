# ----------------------------------------------------------------------------
# __main__.py   command line: build views of the library
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from mabrik import cells, gds, lef, template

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
    out = Path(args.out)
    for name, cell in built.items():
        gds.write(cell, out / "gds" / f"{name}.gds")
        lef.write(texts[name], out / "lef" / f"{name}.lef")
    lef.write(lef.site(rules), out / "lef" / f"{rules.site.name}.lef")
    print(f"mabrik: built {len(built)} cells in {out}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="mabrik")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write GDS and LEF of every cell")
    command.add_argument("cells", nargs="*")
    command.add_argument("--template", default=str(template.DEFAULT))
    command.add_argument("--out", default=str(ROOT / "build"))
    command.set_defaults(run=build)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
