"""Middle nodes against the sizing solver"""

import argparse
import math
import os
import sys
from pathlib import Path

from wimcells import codes, fingers
from wimcells.fingers import FingersError
from wimcells.sizing.circuit import SolveError
from wimcells.sizing.middle import MiddleError, solve
from wimcells.sizing.models import ModelError

# Held inputs of the bench: vector names of the input, the output and both middle nodes
CASES = {
    "low": ("v(a_low)", "v(y_low)", "v(xdut_low.xn)", "v(xdut_low.xp)"),
    "high": ("v(a_high)", "v(y_high)", "v(xdut_high.xn)", "v(xdut_high.xp)"),
}
SUPPLY = "v(vdd)"


class MiddleBenchError(ValueError):
    """An operating point that the measurement cannot use."""


def read_point(path):
    """Read the one row of an ngspice wrdata file written after op."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MiddleBenchError(f"{path}: cannot read the operating point ({error.strerror})") from None
    if len(lines) != 2:
        raise MiddleBenchError(f"{path}: expected a header and one row, got {len(lines)} lines")
    names = [name.lower() for name in lines[0].split()]
    fields = lines[1].split()
    if len(fields) != len(names):
        raise MiddleBenchError(f"{path}: {len(fields)} values where {len(names)} are named")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MiddleBenchError(f"{path}: unreadable number in {lines[1].strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MiddleBenchError(f"{path}: a value is not finite")
    point = dict(zip(names, values))
    for name in [SUPPLY] + [vector for vectors in CASES.values() for vector in vectors]:
        if name not in point:
            raise MiddleBenchError(f"{path}: no vector {name}")
    return point


def compare(point, solver):
    """Return rows of (case, node, simulated, solved) and the largest gap as a share of VDD.

    `solver(input_voltage, supply)` returns the solved Y, XN and XP.
    """
    supply = point[SUPPLY]
    if supply <= 0:
        raise MiddleBenchError(f"supply is {supply:g} V")
    rows = []
    for case, (input_name, _, xn_name, xp_name) in CASES.items():
        solved = solver(point[input_name], supply)
        rows.append((case, "xn", point[xn_name], solved["XN"]))
        rows.append((case, "xp", point[xp_name], solved["XP"]))
    gap = max(abs(simulated - value) for _, _, simulated, value in rows) / supply
    return rows, gap


def solver_at_code(fit_path, fingers_path, trim_path, code, corner):
    """Return a solver of st_not at one trim code, as `compare` takes it."""
    table = codes.at_code(fingers.load(fingers_path), codes.load(trim_path), code)
    return lambda voltage, supply: solve(fit_path, table, corner, voltage, supply)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the gap between simulated and solved middle nodes.")
    parser.add_argument("--point", default="middle.txt", help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("--fit", default="sizing/fit.toml", help="fitted finger models")
    parser.add_argument("--fingers", default="sizing/fingers.toml", help="finger counts of st_not")
    parser.add_argument("--trim", default="sizing/trim.toml", help="trim codes")
    parser.add_argument("--code", type=int, required=True, help="trim code of the st_not under test")
    parser.add_argument("--corner", default=None, help="corner name; SIGNOFF_CORNER by default")
    args = parser.parse_args(argv)
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("middle: no corner given and SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    try:
        point = read_point(Path(os.environ.get("SIGNOFF_DIR", ".")) / args.point)
        rows, gap = compare(point, solver_at_code(args.fit, args.fingers, args.trim, args.code, corner))
    except (MiddleBenchError, MiddleError, ModelError, FingersError, SolveError, codes.CodeError) as error:
        print(f"middle: {error}", file=sys.stderr)
        return 1

    # Print the code, both values of each middle node, then the figure
    print(f"code = {args.code}")
    for case, node, simulated, solved in rows:
        print(f"{node}_input_{case}_simulated_v = {simulated:.6f}")
        print(f"{node}_input_{case}_solved_v = {solved:.6f}")
    print(f"error_ratio = {gap:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
