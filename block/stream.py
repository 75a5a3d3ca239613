# ----------------------------------------------------------------------------
# stream.py   merges the routed DEF with the cells' GDS
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from mabrik.base import template
from mabrik.layout import platform

MAP = "sky130A/libs.tech/klayout/tech/sky130A.map"


class StreamError(Exception):
    pass


def merge(def_path: Path, lefs: list[Path], gds_files: list[Path], top: str) -> db.Layout:
    for path in [def_path, *lefs, *gds_files]:
        if not path.is_file():
            raise StreamError(f"no file {path}")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(os.environ["PDK_ROOT"]) / MAP)
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise StreamError(f"cannot read {def_path}: {error}") from None

    # Macros with a FOREIGN statement come in empty, and each cell GDS read
    # into the same layout fills the cell of its name.
    placed = {cell.name for cell in layout.each_cell() if cell.name != top}
    for path in gds_files:
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise StreamError(f"cannot read {path}: {error}") from None
    empty = sorted(name for name in placed
                   if layout.cell(name).bbox().empty())
    if empty:
        raise StreamError(f"no GDS for the placed cells {', '.join(empty)}")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top]:
        raise StreamError(f"top cells {', '.join(tops)}, expected only {top}")
    return layout


def main() -> int:
    parser = argparse.ArgumentParser(prog="python3 block/stream.py")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    parser.add_argument("--gds", type=Path, nargs="+", required=True)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        print("stream: PDK_ROOT is not set", file=sys.stderr)
        return 2

    # the technology LEF is the one the platform names
    try:
        tech_lef = Path(platform.values(template.load(), os.environ["PDK_ROOT"])["tech_lef"])
        layout = merge(args.def_path, [tech_lef, *args.lef], args.gds, args.top)
    except (template.TemplateError, platform.PlatformError, StreamError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 2
    # no timestamps, so that a rerun writes the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(args.out), options)
    print(f"stream: wrote {args.out} with {layout.cells() - 1} cells under {args.top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
