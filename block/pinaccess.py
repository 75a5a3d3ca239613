# ----------------------------------------------------------------------------
# pinaccess.py   OpenROAD access points of every signal pin
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

import odb
from openroad import Design, Tech

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mabrik.base import template  # noqa: E402
from mabrik.layout import cells, platform  # noqa: E402

ORIENTATIONS = {"N": "R0", "FS": "MX"}
ROWS = 2                                 # rows of one orientation
GAP_SITES = 2                            # empty sites beside every instance


class ProbeError(Exception):
    pass


def tcl(design: Design, command: str) -> None:
    """Runs a Tcl command and stops on its error, which OpenROAD only prints."""
    design.evalTclString(f"set probe_failed [catch {{{command}}} probe_message]")
    if design.evalTclString("set probe_failed") != "0":
        raise ProbeError(f"{command}: {design.evalTclString('set probe_message')}")


# ---- placed array ----------------------------------------------------------

def place(database, rules, masters: dict, orientation: str):
    """ROWS rows of one orientation, each holding every cell with a gap on both sides."""
    chip = database.getChip() or odb.dbChip.create(database, database.getTech())
    block = odb.dbBlock.create(chip, f"pinaccess_{orientation}")
    scale = block.getDbUnitsPerMicron() // 1000
    site_width, row_height = rules.site.width * scale, rules.row.height * scale
    site = masters[next(iter(masters))].getSite()
    widths = {name: master.getWidth() // site_width for name, master in masters.items()}
    sites = GAP_SITES + sum(width + GAP_SITES for width in widths.values())
    block.setDieArea(odb.Rect(0, 0, sites * site_width, ROWS * row_height))

    nets = 0
    for row in range(ROWS):
        y = row * row_height
        odb.dbRow_create(block, f"row{row}", site, 0, y, ORIENTATIONS[orientation],
                         "HORIZONTAL", sites, site_width)
        x = GAP_SITES * site_width
        for name, master in masters.items():
            inst = odb.dbInst_create(block, master, f"{name}_{row}")
            inst.setOrient(ORIENTATIONS[orientation])
            inst.setLocation(x, y)
            inst.setPlacementStatus("PLACED")
            for iterm in inst.getITerms():
                if iterm.getMTerm().getSigType() == "SIGNAL":
                    iterm.connect(odb.dbNet_create(block, f"net{nets}"))
                    nets += 1
            x += (widths[name] + GAP_SITES) * site_width
    return block


def on_grid(rules, point) -> bool:
    """Both coordinates on tracks, from the instance's corner, which is on the site grid."""
    x, y = point
    return ((x - rules.grid.vertical_track_offset) % rules.grid.vertical_track_pitch == 0
            and (y - rules.row.track_offset) % rules.row.track_pitch == 0)


# ---- probe -----------------------------------------------------------------

def probe(folder: Path, lef: Path) -> tuple[dict, int]:
    rules = template.load()
    tech = Tech()
    names = cells.names()
    try:
        setting = platform.values(rules, os.environ["PDK_ROOT"])
    except KeyError:
        raise ProbeError("PDK_ROOT is not set") from None
    except platform.PlatformError as error:
        raise ProbeError(str(error)) from None
    paths = [Path(setting["tech_lef"]),
             lef / f"{rules.site.name}.lef"] + [lef / f"{name}.lef" for name in names]
    for path in paths:
        if not path.is_file():
            raise ProbeError(f"no LEF {path}")
        try:
            tech.readLef(str(path))
        except RuntimeError as error:
            raise ProbeError(f"cannot read {path}: {error}") from None
    database = tech.getDB()
    design = Design(tech)

    masters = {}
    for name in names:
        master = database.findMaster(name)
        if master is None:
            raise ProbeError(f"the LEFs hold no macro {name}")
        if any(m.getSigType() == "SIGNAL" for m in master.getMTerms()):
            masters[name] = master

    # One orientation at a time, so that every access point belongs to it.
    counts = {}
    layers = f"{setting['bottom_layer']}-{setting['top_layer']}"
    for orientation in ORIENTATIONS:
        block = place(database, rules, masters, orientation)
        tcl(design, f"source {folder / 'tracks.tcl'}")
        tcl(design, f"set_routing_layers -signal {layers}")
        tcl(design, "pin_access")
        found = defaultdict(lambda: [0, 0])
        for point in block.getAccessPoints():
            term = point.getMPin().getMTerm()
            key = (term.getMaster().getName(), term.getName())
            found[key][0] += on_grid(rules, point.getPoint())
            found[key][1] += 1
        for name, master in masters.items():
            for term in master.getMTerms():
                if term.getSigType() == "SIGNAL":
                    counts[name, term.getName(), orientation] = tuple(
                        found.get((name, term.getName()), (0, 0)))
        # Access points live in the block, so the masters must forget them
        # before it goes.
        for master in masters.values():
            for term in master.getMTerms():
                for pin in term.getMPins():
                    pin.clearPinAccess(0)
        odb.dbBlock.destroy(block)
    return counts, rules.pins.min_crossings


def main() -> int:
    parser = argparse.ArgumentParser(prog="openroad -python block/pinaccess.py")
    parser.add_argument("platform", help="folder written by python3 -m mabrik.layout.platform")
    parser.add_argument("lef", help="folder of the cell LEFs and the site LEF")
    args = parser.parse_args()
    try:
        counts, least = probe(Path(args.platform), Path(args.lef))
    except (ProbeError, template.TemplateError) as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 2
    if not counts:
        print("pinaccess: no signal pin found", file=sys.stderr)
        return 2

    short = [key for key, (grid, _) in counts.items() if grid < least]
    print(f"{'Cell':<12} {'Pin':<4} {'Row':<4} {'On grid':>8} {'Valid':>6}")
    for (name, pin, orientation), (grid, valid) in sorted(counts.items()):
        mark = "  short" if grid < least else ""
        print(f"{name:<12} {pin:<4} {orientation:<4} {grid:>8} {valid:>6}{mark}")
    print(f"pinaccess: {len(short)} of {len(counts)} pins and rows have fewer than {least} "
          f"on-grid access points")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
