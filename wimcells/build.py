"""Cell view writer"""

import argparse
import sys
from pathlib import Path

from wimcells import fingers
from wimcells.cells import clocked, st_nand2, st_not

# Cells that the build draws: builder, style and cell name (None for the style's own)
CELLS = [
    (st_not.build, "merged", None),
    (st_not.build, "non-merged", None),
    (st_nand2.build, "merged", None),
    (st_nand2.build, "non-merged", None),
    (clocked.build, "merged", "keeper"),
    (clocked.build, "merged", "write_driver"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write xschem schematics and Magic scripts of every cell.")
    parser.add_argument("--fingers", default="sizing/fingers.toml", help="finger counts to read")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", default="sky130", help="process kit")
    args = parser.parse_args(argv)

    # Refuse kits that the package does not draw for
    from wimcells.kit import KitError, kit
    try:
        kit(args.kit)
        table = fingers.load(args.fingers)
    except (KitError, fingers.FingersError) as error:
        print(f"wimcells.build: {error}", file=sys.stderr)
        return 2

    # Write each cell's views
    out = Path(args.out)
    (out / "xschem").mkdir(parents=True, exist_ok=True)
    (out / "tcl").mkdir(parents=True, exist_ok=True)
    for builder, style, name in CELLS:
        try:
            drawn = builder(table, style, name)
        except fingers.FingersError as error:
            print(f"wimcells.build: {error}", file=sys.stderr)
            return 2
        (out / "xschem" / f"{drawn.name}.sch").write_text(drawn.schematic)
        (out / "tcl" / f"{drawn.name}.tcl").write_text(drawn.tcl)
        print(f"wrote {drawn.name}: {len(drawn.fingers)} fingers, {len(drawn.layout.rects)} shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
