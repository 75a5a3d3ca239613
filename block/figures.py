# ----------------------------------------------------------------------------
# figures.py   area, cell and wire figures of a final ODB
# ----------------------------------------------------------------------------

import sys
from collections import Counter

import odb

GROUPS = ("logic", "tap", "fill", "decap", "antenna")


def group(master):
    # sky130 decaps are plain CORE macros in the LEF, so only the name tells
    if "decap" in master.getName():
        return "decap"
    return {
        "CORE_WELLTAP": "tap",
        "CORE_SPACER": "fill",
        "CORE_ANTENNACELL": "antenna",
    }.get(master.getType(), "logic")


def main(path):
    database = odb.dbDatabase.create()
    odb.read_db(database, path)
    block = database.getChip().getBlock()
    dbu = block.getDbUnitsPerMicron()
    die = block.getDieArea()
    core = block.getCoreArea()
    core_area = core.dx() * core.dy() / dbu**2

    # ---- instances ---------------------------------------------------------

    counts = Counter()
    area = Counter()
    kinds = {}
    for inst in block.getInsts():
        master = inst.getMaster()
        name = master.getName()
        counts[name] += 1
        area[name] += master.getWidth() * master.getHeight() / dbu**2
        kinds[name] = group(master)

    def group_area(*names):
        return sum(a for master, a in area.items() if kinds[master] in names)

    def group_count(*names):
        return sum(n for master, n in counts.items() if kinds[master] in names)

    # ---- wires -------------------------------------------------------------

    routed = 0
    length = 0
    for net in block.getNets():
        if net.getSigType() not in ("SIGNAL", "CLOCK"):
            continue
        wire = net.getWire()
        if wire is None:
            continue
        routed += 1
        length += wire.getLength()

    # ---- report ------------------------------------------------------------

    print(f"design          {block.getName()}")
    print(f"database        {path}")
    print(f"die             {die.dx() / dbu:.2f} um x "
          f"{die.dy() / dbu:.2f} um")
    print(f"core            {core.dx() / dbu:.2f} um x "
          f"{core.dy() / dbu:.2f} um")
    print(f"core area       {core_area:.2f} um2")
    print()

    print("cell area and utilisation (cell area over core area)")
    rows = (
        ("logic cells only", ("logic",)),
        ("logic and taps", ("logic", "tap")),
        ("all instances", GROUPS),
    )
    for label, names in rows:
        cells = group_area(*names)
        print(f"  {label:<18} {group_count(*names):>5} cells"
              f"  {cells:>9.2f} um2  {100 * cells / core_area:>6.2f} %")
    print()

    print("cells by master")
    for kind in GROUPS:
        masters = sorted(m for m in counts if kinds[m] == kind)
        if not masters:
            print(f"  {kind:<7} none")
            continue
        for master in masters:
            print(f"  {kind:<7} {master:<36} {counts[master]:>4}"
                  f"  {area[master]:>8.2f} um2")
    print()

    print(f"routed wire     {length / dbu:.2f} um over {routed} signal and"
          " clock nets (sum of dbWire.getLength)")


if __name__ == "__main__":
    main(sys.argv[1])
