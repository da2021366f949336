"""Trim calibration from replica sweeps"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Window of both switching points, as shares of VDDR
WINDOW = (0.4, 0.6)

# Columns of a sweep file
HEADER = ("code", "sweep", "vddr_v", "rin_v", "rout_v")

# Sweep names and the way their input moves
DIRECTIONS = ("rise", "fall")
WORDS = {"rise": "rising", "fall": "falling"}

# Decimal places of a share of VDDR in every comparison and printed figure
# Compare rounded shares, so that the rounding of an interpolation neither
# breaks a tie nor moves a point across an edge of the window, and the
# printed figure is the one that was judged.
DIGITS = 6

# Largest step past either end of the swept range, as a share of VDDR
# Accept inputs up to this far past 0 or VDDR, because a simulator's sweep
# can overshoot its last point by a rounding error.
OVERSHOOT = 1e-6


class CalibrationError(ValueError):
    """A sweep file or a set of sweeps that the calibration cannot use."""


@dataclass(frozen=True)
class Sweep:
    """One DC sweep of one replica: RIN and ROUT in volts, in sweep order."""

    code: int
    direction: str
    supply: float
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Points:
    """Both switching points of one code as shares of VDDR, None where the output never crosses VDDR/2."""

    rise_ratio: float | None
    fall_ratio: float | None


@dataclass(frozen=True)
class Pick:
    """The code that the calibration picks, with its switching points as shares of VDDR."""

    code: int
    rise_ratio: float
    fall_ratio: float
    inside: bool


def _number(text, name, where):
    """Return a finite float of one field, or fail naming the line."""
    try:
        value = float(text)
    except ValueError:
        raise CalibrationError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{where}: {name} {text!r} is not finite")
    return value


def _code(text, where):
    """Return the code of one line, a whole number of 0 or more."""
    value = _number(text, "code", where)
    if not value.is_integer():
        raise CalibrationError(f"{where}: code {text!r} is not a whole number")
    if value < 0:
        raise CalibrationError(f"{where}: code {text!r} is negative")
    return int(value)


def _lines(path):
    """Return the numbered lines of a file that are neither blank nor comments."""
    try:
        text = Path(path).read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise CalibrationError(f"{path}: cannot read the replica sweeps ({reason})") from None
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise CalibrationError(f"{path}: the file is empty; it needs the header {','.join(HEADER)} and the sweeps")
    return numbered


def _sweep(block, supply):
    """Return the Sweep of one block of rows."""
    code, direction = block["key"]
    return Sweep(code, direction, supply, tuple(block["inputs"]), tuple(block["outputs"]))


def _close(path, block, supply):
    """Check that a finished sweep has 2 points or more and runs from one end of the range to the other."""
    sweep = _sweep(block, supply)
    if len(sweep.inputs) < 2:
        raise CalibrationError(f"{path}: line {block['first']}: the {sweep.direction} sweep of code {sweep.code} "
                               f"has {len(sweep.inputs)} point; a sweep needs 2 or more")
    start, end = (0.0, supply) if sweep.direction == "rise" else (supply, 0.0)
    slack = OVERSHOOT * supply
    if abs(sweep.inputs[0] - start) > slack or abs(sweep.inputs[-1] - end) > slack:
        raise CalibrationError(f"{path}: lines {block['first']} to {block['last']}: the {sweep.direction} sweep "
                               f"of code {sweep.code} runs from {sweep.inputs[0]:g} V to {sweep.inputs[-1]:g} V; "
                               f"a {WORDS[sweep.direction]} sweep runs from {start:g} V to {end:g} V")


def read(path, codes=None):
    """Return {code: {"rise": Sweep, "fall": Sweep}} of a sweep file.

    The file has the header code,sweep,vddr_v,rin_v,rout_v and the rows of
    each sweep in sweep order. Lines that begin with # and blank lines are
    skipped. Codes must run 0, 1, ... without a gap, and with `codes` = N
    they must be exactly 0 to N-1. Raises CalibrationError, naming the file
    and the line, for anything that the calibration cannot use.
    """
    if codes is not None and (not isinstance(codes, int) or isinstance(codes, bool) or codes < 1):
        raise CalibrationError(f"the number of codes must be a whole number of 1 or more, got {codes!r}")
    lines = _lines(path)

    # Check the header
    number, line = lines[0]
    header = tuple(field.strip() for field in next(csv.reader([line])))
    if header != HEADER:
        raise CalibrationError(f"{path}: line {number}: the header must be {','.join(HEADER)}, got {line.strip()!r}")

    # Read the rows into sweeps, one block of rows at a time
    blocks = {}
    supply = None
    current = None
    for number, line in lines[1:]:
        where = f"{path}: line {number}"
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(HEADER):
            plural = "" if len(fields) == 1 else "s"
            raise CalibrationError(f"{where}: {len(fields)} field{plural} where the header names {len(HEADER)}; "
                                   f"the fields must be separated by commas")
        code = _code(fields[0], where)
        direction = fields[1]
        if direction not in DIRECTIONS:
            raise CalibrationError(f"{where}: unknown sweep {direction!r}; a sweep is rise or fall")
        vddr, rin, rout = (_number(text, name, where) for text, name in zip(fields[2:], HEADER[2:]))

        # Hold every row to the supply of the first
        if supply is None:
            if vddr <= 0:
                raise CalibrationError(f"{where}: VDDR {fields[2]} V is not above 0")
            supply = vddr
        elif vddr != supply:
            raise CalibrationError(f"{where}: VDDR {fields[2]} V differs from the {supply:g} V of the first row")

        # Keep the input inside the swept range
        slack = OVERSHOOT * supply
        if rin < -slack or rin > supply + slack:
            raise CalibrationError(f"{where}: RIN {fields[3]} V lies outside the swept range of 0 to {supply:g} V")

        # Start a new sweep where the code or the sweep name changes
        key = (code, direction)
        if current is None or current["key"] != key:
            if current is not None:
                _close(path, current, supply)
            if key in blocks:
                raise CalibrationError(f"{where}: repeats the {direction} sweep of code {code}, "
                                       f"which begins at line {blocks[key]['first']}")
            current = {"key": key, "first": number, "last": number, "inputs": [], "outputs": []}
            blocks[key] = current

        # Require the input to move strictly in the sweep's direction
        if current["inputs"]:
            previous = current["inputs"][-1]
            if (rin <= previous) if direction == "rise" else (rin >= previous):
                raise CalibrationError(f"{where}: the {direction} sweep of code {code} goes from {previous:.9g} V "
                                       f"to {rin:.9g} V; its inputs must {direction} strictly")
        current["inputs"].append(rin)
        current["outputs"].append(rout)
        current["last"] = number
    if current is None:
        raise CalibrationError(f"{path}: no sweeps after the header")
    _close(path, current, supply)

    # Pair the two sweeps of every code
    result = {}
    for code in sorted({code for code, _ in blocks}):
        for direction in DIRECTIONS:
            if (code, direction) not in blocks:
                other = blocks[(code, "fall" if direction == "rise" else "rise")]
                raise CalibrationError(f"{path}: code {code} has no {direction} sweep "
                                       f"(its other sweep begins at line {other['first']})")
        result[code] = {direction: _sweep(blocks[(code, direction)], supply) for direction in DIRECTIONS}

    # Check that the codes run 0, 1, ... without a gap
    expected = range(codes) if codes is not None else range(max(result) + 1)
    missing = [code for code in expected if code not in result]
    extra = [code for code in result if code not in expected]
    if missing:
        raise CalibrationError(f"{path}: no sweeps of code {', '.join(map(str, missing))}; "
                               f"the codes must be 0 to {expected[-1]}")
    if extra:
        raise CalibrationError(f"{path}: sweeps of code {', '.join(map(str, extra))}, "
                               f"but --codes {codes} asks for codes 0 to {codes - 1}")
    return result


def _checked(sweeps):
    """Return the sweeps in code order, or fail where the structure is not that of read."""
    if not isinstance(sweeps, dict) or not sweeps:
        raise CalibrationError("the sweeps must be a non-empty {code: {\"rise\": Sweep, \"fall\": Sweep}}")
    for code, pair in sweeps.items():
        if not isinstance(pair, dict) or set(pair) != set(DIRECTIONS):
            raise CalibrationError(f"code {code} must have exactly a rise and a fall sweep")
        for direction, sweep in pair.items():
            if not isinstance(sweep, Sweep) or sweep.code != code or sweep.direction != direction:
                raise CalibrationError(f"the {direction} entry of code {code} is not its {direction} Sweep")
            if len(sweep.inputs) != len(sweep.outputs):
                raise CalibrationError(f"the {direction} sweep of code {code} has {len(sweep.inputs)} inputs "
                                       f"and {len(sweep.outputs)} outputs")
    return dict(sorted(sweeps.items()))


def write(path, sweeps, notes=()):
    """Write sweeps in the structure that read returns as a sweep file, after a comment line for each note.

    Values are written with repr, so read gives back the same floats.
    """
    lines = [f"# {note}" for note in notes] + [",".join(HEADER)]
    for code, pair in _checked(sweeps).items():
        for direction in DIRECTIONS:
            sweep = pair[direction]
            for rin, rout in zip(sweep.inputs, sweep.outputs):
                lines.append(f"{code},{direction},{float(sweep.supply)!r},{float(rin)!r},{float(rout)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def crossing(sweep):
    """Return the input in volts at which a sweep's output first crosses VDDR/2, or None.

    On a rising sweep the output must fall through VDDR/2, and on a falling
    sweep it must rise through it. The crossing is interpolated linearly
    between the two points that straddle it; a point exactly at VDDR/2 is
    the crossing.
    """
    half = sweep.supply / 2
    points = list(zip(sweep.inputs, sweep.outputs))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        through = (y0 > half >= y1) if sweep.direction == "rise" else (y0 < half <= y1)
        if through:
            return x0 + (half - y0) * (x1 - x0) / (y1 - y0)
    return None


def switching_points(sweeps):
    """Return {code: Points} of sweeps in the structure that read returns."""
    result = {}
    for code, pair in _checked(sweeps).items():
        shares = {}
        for direction in DIRECTIONS:
            sweep = pair[direction]
            voltage = crossing(sweep)
            shares[direction] = None if voltage is None else voltage / sweep.supply
        result[code] = Points(shares["rise"], shares["fall"])
    return result


def switches(points):
    """Return whether a code has both switching points."""
    return points.rise_ratio is not None and points.fall_ratio is not None


def inside(points):
    """Return whether both switching points of a code lie in WINDOW."""
    return switches(points) and all(WINDOW[0] <= round(ratio, DIGITS) <= WINDOW[1]
                                    for ratio in (points.rise_ratio, points.fall_ratio))


def order(code, points):
    """Return the sort key of a switching code: larger distance from 0.5, then the sum of both, then the code."""
    distances = [round(abs(round(ratio, DIGITS) - 0.5), DIGITS) for ratio in (points.rise_ratio, points.fall_ratio)]
    return (max(distances), round(sum(distances), DIGITS), code)


def pick(points):
    """Return the Pick of {code: Points}.

    Among the codes whose two points both lie in WINDOW, it takes the one
    whose larger distance from 0.5 is least, then the smaller sum of both
    distances, then the lower code. If no code lies inside, it takes the
    nearest switching code by the same order with inside False. Raises
    CalibrationError if no code switches both ways.
    """
    # Keep the codes that switch both ways
    candidates = {code: entry for code, entry in points.items() if switches(entry)}
    if not candidates:
        raise CalibrationError("no code switches both ways, so the calibration has no code to pick")

    # Take the nearest code inside the window, or else the nearest of all
    inner = {code: entry for code, entry in candidates.items() if inside(entry)}
    pool = inner or candidates
    code = min(pool, key=lambda number: order(number, pool[number]))
    entry = pool[code]
    return Pick(code, entry.rise_ratio, entry.fall_ratio, bool(inner))


def _share(ratio):
    return "none" if ratio is None else f"{ratio:.{DIGITS}f}"


def report(points, chosen, stream):
    """Write the table of every code's points, whether both lie in the window, and the pick."""
    yes = {True: "yes", False: "no"}
    print(f"calibrate: switching points as shares of VDDR, window {WINDOW[0]} to {WINDOW[1]}", file=stream)
    print(f"{'code':>4}  {'rise':>8}  {'fall':>8}  inside", file=stream)
    for code, entry in sorted(points.items()):
        mark = "picked" if chosen is not None and code == chosen.code else ""
        line = f"{code:>4}  {_share(entry.rise_ratio):>8}  {_share(entry.fall_ratio):>8}  {yes[inside(entry)]:<6}  {mark}"
        print(line.rstrip(), file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m wimcells.calibrate",
        description="Pick the trim code whose replica switching points lie nearest VDDR/2.")
    parser.add_argument("sweeps", help="CSV of replica sweeps, columns code,sweep,vddr_v,rin_v,rout_v")
    parser.add_argument("--codes", type=int, metavar="N", help="number of codes that the file must hold, 0 to N-1")
    args = parser.parse_args(argv)
    low, high = WINDOW

    try:
        sweeps = read(args.sweeps, args.codes)
        print(f"calibrate: {args.sweeps}: codes 0 to {max(sweeps)}, VDDR {sweeps[0]['rise'].supply:g} V",
              file=sys.stderr)
        points = switching_points(sweeps)

        # Name the codes that never switch
        for code, entry in sorted(points.items()):
            for direction, ratio in (("rise", entry.rise_ratio), ("fall", entry.fall_ratio)):
                if ratio is None:
                    way = "falls" if direction == "rise" else "rises"
                    print(f"calibrate: code {code} is not a candidate: its output never {way} through VDDR/2 "
                          f"on the {WORDS[direction]} sweep", file=sys.stderr)

        # Tabulate every code before the pick can fail
        try:
            chosen = pick(points)
        except CalibrationError:
            report(points, None, sys.stderr)
            raise
        report(points, chosen, sys.stderr)
    except CalibrationError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 2

    # Print the figures of the pick
    if not chosen.inside:
        print(f"calibrate: no code has both switching points inside {low} to {high} VDDR; "
              f"the nearest is code {chosen.code}", file=sys.stderr)
    print(f"code = {chosen.code}")
    print(f"rise_ratio = {chosen.rise_ratio:.{DIGITS}f}")
    print(f"fall_ratio = {chosen.fall_ratio:.{DIGITS}f}")
    return 0 if chosen.inside else 1


if __name__ == "__main__":
    sys.exit(main())
