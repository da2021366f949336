"""Cell view writer"""

import argparse
import sys
from pathlib import Path

from wimcells import codes, fingers
from wimcells.cells import clocked, st_nand2, st_not

# Cells that every carried code draws: base name, builder and style
CARRIED = [
    ("st_not", lambda table, trim, code: st_not.build(table, "merged", trim=trim, code=code)),
    ("st_not_nonmerged", lambda table, trim, code: st_not.build(table, "non-merged", trim=trim, code=code)),
    ("st_nand2", lambda table, trim, code: st_nand2.build(table, "merged", trim=trim, code=code)),
    ("st_nand2_nonmerged", lambda table, trim, code: st_nand2.build(table, "non-merged", trim=trim, code=code)),
    ("keeper", lambda table, trim, code: clocked.build(table, "merged", "keeper", trim=trim, code=code)),
    ("write_driver", lambda table, trim, code: clocked.build(table, "merged", "write_driver", trim=trim, code=code)),
]

# Cell drawn at every code of the trim table, as the tile's replicas
REPLICA = CARRIED[0]


def plan(trim, carried):
    """Return (base, builder, code) of every cell to draw, in build order.

    The replica cell is drawn at every code of the trim table, and every
    other cell at each code that some process carries.
    """
    numbers = codes.numbers(trim)
    missing = sorted(set(carried.values()) - set(numbers))
    if missing:
        raise codes.CodeError(f"the codes file carries codes {missing}, which the trim table lacks")
    cells = [(REPLICA[0], REPLICA[1], number) for number in numbers]
    for base, builder in CARRIED[1:]:
        cells += [(base, builder, number) for number in codes.distinct(carried)]
    return cells


def names(trim, carried):
    """Return the names of every cell that the build draws."""
    return [f"{base}_code{number}" for base, _, number in plan(trim, carried)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write xschem schematics and Magic scripts of every cell.")
    parser.add_argument("--fingers", default="sizing/fingers.toml", help="finger counts to read")
    parser.add_argument("--trim", default="sizing/trim.toml", help="trim codes to read")
    parser.add_argument("--codes", default=codes.CODES_FILE, help="code of each process to read")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", default="sky130", help="process kit")
    parser.add_argument("--list", action="store_true", help="print the cell names and write nothing")
    args = parser.parse_args(argv)

    # Refuse kits that the package does not draw for
    from wimcells.kit import KitError, kit
    try:
        kit(args.kit)
        table = fingers.load(args.fingers)
        trim = codes.load(args.trim)
        cells = plan(trim, codes.carried(args.codes))
    except (KitError, fingers.FingersError, codes.CodeError) as error:
        print(f"wimcells.build: {error}", file=sys.stderr)
        return 2
    if args.list:
        print(" ".join(names(trim, codes.carried(args.codes))))
        return 0

    # Write each cell's views
    out = Path(args.out)
    (out / "xschem").mkdir(parents=True, exist_ok=True)
    (out / "tcl").mkdir(parents=True, exist_ok=True)
    for base, builder, number in cells:
        try:
            drawn = builder(table, trim, number)
        except (fingers.FingersError, codes.CodeError, ValueError) as error:
            print(f"wimcells.build: {base} at code {number}: {error}", file=sys.stderr)
            return 2
        (out / "xschem" / f"{drawn.name}.sch").write_text(drawn.schematic)
        (out / "tcl" / f"{drawn.name}.tcl").write_text(drawn.tcl)
        print(f"wrote {drawn.name}: {len(drawn.fingers)} fingers, {len(drawn.layout.rects)} shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
