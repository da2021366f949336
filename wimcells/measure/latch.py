"""Latch study results"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from wimcells.measure import levels

# Ends of the phases of the sequence, in seconds
RESOLVE_END = 10e-3
HOLD_END = 30.5e-3
READ_END = 41e-3

# Supplies in millivolts
RUN_MV = 250
HOLD_MV = 150
SCAN_STEP_MV = 10
SCAN_FLOOR_MV = 10

# Largest gap between a sampled supply and the one that the run names, in volts
SUPPLY_TOLERANCE = 1e-4

# Cases of the study, the latch alone and with a disabled write driver whose
# data input sits on the rail opposite S (the hard case) or on the rail of S
CASES = ("latch", "data_opposite", "data_same")
STARTS = ("high", "low")
HEADER = ("case", "corner", "code", "start", "hold_mv",
          "resolve_vdd", "resolve_s", "resolve_sb",
          "hold_vdd", "hold_s", "hold_sb",
          "read_vdd", "read_s", "read_sb")


class LatchError(ValueError):
    """A result or waveform that the report cannot use."""


@dataclass(frozen=True)
class Run:
    """The figures of one run: supply and stored nodes in volts at the end of each phase.

    `case` is one of CASES and `start` the value that S is expected to take.
    """

    case: str
    corner: str
    code: int
    start: str
    hold_mv: int
    resolve_vdd: float
    resolve_s: float
    resolve_sb: float
    hold_vdd: float
    hold_s: float
    hold_sb: float
    read_vdd: float
    read_s: float
    read_sb: float

    def __post_init__(self):
        if self.case not in CASES:
            raise LatchError(f"unknown case {self.case!r}, expected one of {', '.join(CASES)}")
        if self.start not in STARTS:
            raise LatchError(f"unknown start {self.start!r}, expected high or low")
        for phase, named in (("resolve", RUN_MV), ("hold", self.hold_mv), ("read", RUN_MV)):
            supply = getattr(self, f"{phase}_vdd")
            if abs(supply - named / 1000) > SUPPLY_TOLERANCE:
                raise LatchError(f"{self.label}: supply at the end of the {phase} is {supply:g} V, not {named} mV")

    @property
    def key(self):
        return (self.case, self.corner, self.code, self.start, self.hold_mv)

    @property
    def label(self):
        return f"{self.case} {self.corner} code {self.code} start {self.start} at {self.hold_mv} mV"

    def pair(self, phase):
        """Return the low and high stored node at the end of a phase, in volts."""
        s, sb = getattr(self, f"{phase}_s"), getattr(self, f"{phase}_sb")
        return (sb, s) if self.start == "high" else (s, sb)

    def inside(self, phase):
        low, high = self.pair(phase)
        return levels.hold_kept(low, high, getattr(self, f"{phase}_vdd"))


def resolves(run):
    """Return whether S and SB lie on their expected sides of the band after the resolve."""
    return run.inside("resolve")


def reads_back(run):
    """Return whether S and SB lie on their expected sides of the band at the end of the read."""
    return run.inside("read")


def holds(run):
    """Return whether a run keeps its value through the hold (finding R14 of the design review).

    The stored nodes must lie inside the band of the hold supply at its end,
    and the read-back must be correct as well; the read-back never decides
    alone.
    """
    return resolves(run) and run.inside("hold") and reads_back(run)


def from_waveform(path, case, corner, code, start, hold_mv):
    """Return the figures of one run from its wrdata file of v(vdd), v(s) and v(sb)."""
    columns = levels.read_waveform(path)
    values = {}
    for phase, time in (("resolve", RESOLVE_END), ("hold", HOLD_END), ("read", READ_END)):
        for node, vector in (("vdd", "v(vdd)"), ("s", "v(s)"), ("sb", "v(sb)")):
            try:
                values[f"{phase}_{node}"] = levels.sample(columns, vector, time)
            except levels.LevelsError as error:
                raise LatchError(f"{path}: {error}") from None
    return Run(case, corner, code, start, hold_mv, **values)


def write_results(path, runs, notes):
    """Write the runs as CSV after comment lines, one for each note."""
    lines = [f"# {note}" for note in notes]
    rows = [",".join(HEADER)]
    for run in sorted(runs, key=lambda r: (r.case, r.corner, r.code, r.start, -r.hold_mv)):
        row = []
        for name in HEADER:
            value = getattr(run, name)
            row.append(f"{value:.7f}" if isinstance(value, float) else str(value))
        rows.append(",".join(row))
    Path(path).write_text("\n".join(lines + rows) + "\n")


def read_results(path):
    """Return the notes and runs of a results file; a missing, garbled or repeated row fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LatchError(f"{path}: cannot read results ({error.strerror})") from None
    lines = text.splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or tuple(body[0].split(",")) != HEADER:
        raise LatchError(f"{path}: first row after the comments must be {','.join(HEADER)}")

    # Read each row into a run
    types = {field.name: field.type for field in fields(Run)}
    runs = {}
    for number, row in enumerate(csv.reader(body[1:]), start=2):
        if len(row) != len(HEADER):
            raise LatchError(f"{path}: row {number} has {len(row)} fields where {len(HEADER)} are named")
        values = {}
        for name, text in zip(HEADER, row):
            try:
                value = types[name](text)
            except ValueError:
                raise LatchError(f"{path}: row {number}: unreadable {name} {text!r}") from None
            if isinstance(value, float) and not math.isfinite(value):
                raise LatchError(f"{path}: row {number}: {name} is not finite")
            values[name] = value
        try:
            run = Run(**values)
        except LatchError as error:
            raise LatchError(f"{path}: row {number}: {error}") from None
        if run.key in runs:
            raise LatchError(f"{path}: row {number} repeats {run.label}")
        runs[run.key] = run
    if not runs:
        raise LatchError(f"{path}: no runs")
    return notes, list(runs.values())


def index(runs):
    return {run.key: run for run in runs}


def _both(table, case, corner, code, hold_mv):
    """Return the runs of both starts, or fail naming the missing one."""
    found = []
    for start in STARTS:
        run = table.get((case, corner, code, start, hold_mv))
        if run is None:
            raise LatchError(f"no result for {case} {corner} code {code} start {start} at {hold_mv} mV")
        found.append(run)
    return found


def scan_step(table, corner, code):
    """Return the next hold supply that the scan of one latch needs, or None once it is complete.

    The scan runs down from HOLD_MV in SCAN_STEP_MV to the first supply at
    which either start fails, or up to RUN_MV if HOLD_MV fails.
    """
    first = [table.get(("latch", corner, code, start, HOLD_MV)) for start in STARTS]
    if None in first:
        return HOLD_MV
    if not all(resolves(run) for run in first):
        return None
    direction = -1 if all(holds(run) for run in first) else 1
    supply = HOLD_MV
    while True:
        supply += direction * SCAN_STEP_MV
        if supply < SCAN_FLOOR_MV or supply > RUN_MV:
            return None
        runs = [table.get(("latch", corner, code, start, supply)) for start in STARTS]
        if None in runs:
            return supply
        kept = all(holds(run) for run in runs)
        if kept == (direction == 1):
            return None


def lowest_hold(table, corner, code):
    """Return the lowest hold supply in millivolts at which both starts hold, or None."""
    if scan_step(table, corner, code) is not None:
        raise LatchError(f"the supply scan of {corner} code {code} is not complete")

    def kept(supply):
        runs = [table.get(("latch", corner, code, start, supply)) for start in STARTS]
        return None not in runs and all(holds(run) for run in runs)

    # Walk down from a held start, or up to the first held supply
    if kept(HOLD_MV):
        supply = HOLD_MV
        while supply - SCAN_STEP_MV >= SCAN_FLOOR_MV and kept(supply - SCAN_STEP_MV):
            supply -= SCAN_STEP_MV
        return supply
    return next((mv for mv in range(HOLD_MV + SCAN_STEP_MV, RUN_MV + 1, SCAN_STEP_MV) if kept(mv)), None)


@dataclass(frozen=True)
class Held:
    """The worst stored nodes of both starts at the end of a hold, in volts, and whether both hold."""

    low: float
    high: float
    holds: bool


@dataclass(frozen=True)
class Summary:
    """What the report says about one code at one corner.

    Levels after the resolve are shares of the supply. `held` maps each case
    to its Held at HOLD_MV.
    """

    corner: str
    code: int
    resolves: bool
    high_after_resolve: float
    low_after_resolve: float
    lowest_mv: int
    held: dict

    @property
    def holds(self):
        return self.held["latch"].holds

    @property
    def works(self):
        return self.resolves and all(held.holds for held in self.held.values())


def summarise(runs, corners, codes, scanned=True):
    """Return the Summary of every corner and code; a missing run fails.

    Without `scanned`, the runs hold no supply scan and every lowest hold
    supply is None.
    """
    table = index(runs)
    result = {}
    for corner in corners:
        for code in codes:

            # Take the worst of both starts
            held = {}
            for case in CASES:
                pair = _both(table, case, corner, code, HOLD_MV)
                nodes = [run.pair("hold") for run in pair]
                held[case] = Held(max(low for low, _ in nodes), min(high for _, high in nodes),
                                  all(holds(run) for run in pair))
            latch = _both(table, "latch", corner, code, HOLD_MV)
            resolved = [(run.pair("resolve"), run.resolve_vdd) for run in latch]
            result[(corner, code)] = Summary(
                corner=corner,
                code=code,
                resolves=all(resolves(run) for run in latch),
                high_after_resolve=min(high / supply for (_, high), supply in resolved),
                low_after_resolve=max(low / supply for (low, _), supply in resolved),
                lowest_mv=lowest_hold(table, corner, code) if scanned else None,
                held=held,
            )
    return result


@dataclass(frozen=True)
class Pick:
    """The answer of the study."""

    every_corner: tuple
    best: int
    best_failing: tuple
    by_process: dict


def order(summaries, corners, code):
    """Return the sort key of a code: most working corners, then most plain holds,
    then the lowest worst hold supply, then the lower number."""
    rows = [summaries[(corner, code)] for corner in corners]
    working = sum(row.works for row in rows)
    held = sum(row.holds for row in rows)
    worst = max(RUN_MV + SCAN_STEP_MV if row.lowest_mv is None else row.lowest_mv for row in rows)
    return (-working, -held, worst, code)


def pick(summaries, corners, codes, processes):
    """Return the codes that work at every corner, the best single code and the codes of each process.

    `processes` maps each process to its corners.
    """
    every = tuple(sorted(code for code in codes if all(summaries[(c, code)].works for c in corners)))
    best = min(codes, key=lambda code: order(summaries, corners, code))
    failing = tuple(c for c in corners if not summaries[(c, best)].works)
    by_process = {process: tuple(sorted(code for code in codes
                                        if all(summaries[(c, code)].works for c in members)))
                  for process, members in processes.items()}
    return Pick(every, best, failing, by_process)


def _words(items, none="none"):
    return ", ".join(str(item) for item in items) if items else none


def _simple_table(header, rows):
    """Return an RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def table(summaries, corners, codes, processes, notes):
    """Return the generated RST page of the results."""
    yes = {True: "yes", False: "no"}
    lines = [".. Generated by studies/latch/run.py from studies/latch/results.csv; do not edit.", ""]
    lines += [f".. {note}" for note in notes if not note.startswith("Generated")] + [""]

    # Answer the question
    answer = pick(summaries, corners, codes, processes)
    lines += [
        "Codes that work at every corner: " + _words(answer.every_corner) + ".",
        "",
        f"Best single code: {answer.best}, failing at {_words(answer.best_failing)}.",
        "",
    ]
    rows = [(process, _words(answer.by_process[process])) for process in processes]
    lines += _simple_table(("Process", "Codes that work at all its temperatures"), rows) + [""]

    # Tabulate each corner and code
    header = ("Corner", "Code", "Resolves", "High", "Low", "Low node", "High node", "Holds", "Lowest",
              "Opposite low", "Opposite high", "Holds", "Same low", "Same high", "Holds")
    rows = []
    for corner in corners:
        for code in codes:
            row = summaries[(corner, code)]
            cells = [corner, code, yes[row.resolves], f"{row.high_after_resolve:.3f}",
                     f"{row.low_after_resolve:.3f}"]
            for case in CASES:
                held = row.held[case]
                cells += [f"{1000 * held.low:.1f}", f"{1000 * held.high:.1f}", yes[held.holds]]
                if case == "latch":
                    cells.append("none" if row.lowest_mv is None else row.lowest_mv)
            rows.append(cells)
    lines += _simple_table(header, rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Remake the latch table from the study's results.")
    parser.add_argument("--results", default="studies/latch/results.csv")
    parser.add_argument("--table", default="doc/latch_table.rst")
    parser.add_argument("--limits", default="signoff/cells.limits.toml")
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7")
    args = parser.parse_args(argv)

    from wimcells.sizing.corners import CornerError, load
    try:
        corners = load(args.limits)
        notes, runs = read_results(args.results)
        names = [corner.name for corner in corners]
        processes = {}
        for corner in corners:
            processes.setdefault(corner.process, []).append(corner.name)
        codes = [int(code) for code in args.codes.split(",")]
        summaries = summarise(runs, names, codes)
        Path(args.table).write_text(table(summaries, names, codes, processes, notes))
    except (LatchError, CornerError, ValueError) as error:
        print(f"latch: {error}", file=sys.stderr)
        return 1
    print(f"latch: wrote {args.table} from {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
