"""Settled logic levels"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Largest drift between the two samples of a settled point, as a share of the supply
SETTLE_LIMIT = 0.01

# Logic band as shares of the supply
BAND = (0.25, 0.75)


class LevelsError(ValueError):
    """A waveform or expectation that the measurement cannot use."""


def parse_time(text):
    """Read a time such as 400u, 1.3m or 2e-6 in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower().removesuffix("s")
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise LevelsError(f"unreadable time {text!r}") from None


def parse_expect(text, points):
    """Read 'node=1,0,1 other=0,1,0' into a map of expected logic values."""
    expect = {}
    for item in text.split():
        if "=" not in item:
            raise LevelsError(f"expectation {item!r} has no '='")
        node, values = item.split("=", 1)
        bits = values.split(",")
        if len(bits) != points or any(b not in ("0", "1") for b in bits):
            raise LevelsError(f"expectation for {node} must be {points} values of 0 or 1, got {values!r}")
        expect[node.lower()] = [int(b) for b in bits]
    if not expect:
        raise LevelsError("no expectations given")
    return expect


def read_waveform(path):
    """Read an ngspice wrdata file with one time column and vector names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LevelsError(f"{path}: cannot read waveform ({error.strerror})") from None
    if not lines:
        raise LevelsError(f"{path}: empty waveform")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != "time":
        raise LevelsError(f"{path}: first line must name the vectors, starting with time")
    columns = {n: [] for n in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise LevelsError(f"{path}:{number}: {len(fields)} fields where {len(names)} are named")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise LevelsError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise LevelsError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise LevelsError(f"{path}: fewer than two time points")
    return columns


def sample(columns, node, time):
    """Interpolate one vector at one time."""
    times = columns["time"]
    if node not in columns:
        raise LevelsError(f"waveform has no vector {node}")
    # Take a time that misses an end by rounding alone as that end; 27.1m reads as 0.0271000...03
    slack = 1e-9 * max(abs(times[0]), abs(times[-1]))
    if times[-1] < time <= times[-1] + slack:
        time = times[-1]
    if times[0] - slack <= time < times[0]:
        time = times[0]
    if not times[0] <= time <= times[-1]:
        raise LevelsError(f"sample time {time:g} s lies outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    values = columns[node]
    for k in range(1, len(times)):
        if times[k] >= time:
            t0, t1 = times[k - 1], times[k]
            if t1 == t0:
                return values[k]
            share = (time - t0) / (t1 - t0)
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def hold_kept(low, high, supply):
    """Return whether a stored pair ends a hold inside the band of the hold supply.

    A pair that collapses to one voltage during a hold regenerates its old
    value in a deterministic simulation, so the read-back after the hold
    never decides retention alone (finding R14 of the design review).
    """
    if not supply > 0:
        raise LevelsError(f"hold supply is {supply:g} V")
    return low / supply < BAND[0] and high / supply > BAND[1]


def measure(columns, supply_node, times, expect, settle):
    """Return the highest expected low and lowest expected high, as shares of the supply.

    Each point is sampled twice, `settle` seconds apart; a node that moves by
    more than SETTLE_LIMIT of the supply between them has not settled.
    """
    low_max, high_min = None, None
    correct = True
    for index, time in enumerate(times):
        supply = sample(columns, supply_node, time)
        if supply <= 0:
            raise LevelsError(f"supply {supply_node} is {supply:g} V at {time:g} s")
        for node, bits in expect.items():
            level = sample(columns, node, time) / supply
            earlier = sample(columns, node, time - settle) / supply
            if abs(level - earlier) > SETTLE_LIMIT:
                raise LevelsError(f"{node} has not settled at {time:g} s: {earlier:.4f} to {level:.4f} of the supply")
            if bits[index]:
                high_min = level if high_min is None else min(high_min, level)
                correct &= level > 0.5
            else:
                low_max = level if low_max is None else max(low_max, level)
                correct &= level < 0.5
    return low_max, high_min, correct


def holds(columns, supply_node, times, expect):
    """Return whether every stored pair ends each hold inside the band of its supply.

    `expect` names the value of each stored node at the end of each hold;
    it must name at least one low and one high node for every hold.
    """
    kept = True
    for index, time in enumerate(times):
        supply = sample(columns, supply_node, time)
        lows = [sample(columns, node, time) for node, bits in expect.items() if not bits[index]]
        highs = [sample(columns, node, time) for node, bits in expect.items() if bits[index]]
        if not lows or not highs:
            raise LevelsError(f"hold at {time:g} s needs a low and a high stored node")
        kept &= hold_kept(max(lows), min(highs), supply)
    return kept


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the settled low and high levels of a bench.")
    parser.add_argument("--waveform", default="levels.txt", help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("--supply", default="v(vdd)", help="supply vector")
    parser.add_argument("--at", required=True, help="settled points, comma-separated times")
    parser.add_argument("--settle", default="20u", help="gap between the two samples of a point")
    parser.add_argument("--expect", required=True, help="node=bit,bit,... for every gate output")
    parser.add_argument("--pass", dest="show_pass", action="store_true", help="also print pass")
    parser.add_argument("--hold", help="ends of holds, comma-separated times; a hold that ends outside the band fails pass")
    parser.add_argument("--hold-expect", help="node=bit,bit,... for the stored nodes at the end of each hold")
    parser.add_argument("--prefix", help="word put with an underscore before every printed figure name")
    args = parser.parse_args(argv)
    try:
        # Refuse a prefix that would garble the printed names
        prefix = ""
        if args.prefix is not None:
            if not re.fullmatch(r"[a-z][a-z0-9_]*", args.prefix):
                raise LevelsError(f"prefix {args.prefix!r} must be lower-case letters, digits and underscores")
            prefix = args.prefix + "_"

        times = [parse_time(t) for t in args.at.split(",")]
        expect = parse_expect(args.expect, len(times))
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        columns = read_waveform(folder / args.waveform)
        low_max, high_min, correct = measure(columns, args.supply.lower(), times, expect, parse_time(args.settle))

        # Judge each hold by its stored nodes, never by the read-back alone
        kept = None
        if args.hold or args.hold_expect:
            if not (args.hold and args.hold_expect):
                raise LevelsError("--hold and --hold-expect go together")
            hold_times = [parse_time(t) for t in args.hold.split(",")]
            kept = holds(columns, args.supply.lower(), hold_times, parse_expect(args.hold_expect, len(hold_times)))
    except LevelsError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    if low_max is None or high_min is None:
        print("levels: expectations hold no low or no high level", file=sys.stderr)
        return 1

    # Print the figures
    print(f"{prefix}low_max = {low_max:.6f}")
    print(f"{prefix}high_min = {high_min:.6f}")
    if kept is not None:
        print(f"{prefix}hold = {int(kept)}")
    if args.show_pass:
        print(f"{prefix}pass = {int(correct and kept is not False)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
