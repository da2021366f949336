"""Latch study results"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from wimcells.measure import levels

# End of a write run, in seconds
WRITE_END = 10e-3

# Ends of the phases of a hold run, in seconds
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

# Share of the supply that S must pass at the end of a write of 1, and stay under for a write of 0
WRITE_HIGH = 0.75
WRITE_LOW = 0.25

# Kinds of run: a write through the enabled write driver with the keeper cut,
# and the two hold cases with the write driver disabled and its data line on
# the rail of S (data_same) or on the other rail (data_opposite)
WRITE = "write"
CASES = ("data_same", "data_opposite")
STARTS = ("high", "low")

# Kinds of study, each with its own results file
KINDS = ("process", "bracket", "mismatch")

# Columns of a results file; a write leaves the hold columns empty and a hold the write columns
HEADER = ("case", "corner", "code", "seed", "start", "hold_mv",
          "write_vdd", "write_s", "write_sb",
          "resolve_vdd", "resolve_s", "resolve_sb",
          "hold_vdd", "hold_s", "hold_sb",
          "read_vdd", "read_s", "read_sb")
WRITE_FIELDS = ("write_vdd", "write_s", "write_sb")
HOLD_FIELDS = HEADER[9:]


class LatchError(ValueError):
    """A result, waveform or plan that the report cannot use."""


def _check_supply(label, phase, supply, named_mv):
    if abs(supply - named_mv / 1000) > SUPPLY_TOLERANCE:
        raise LatchError(f"{label}: supply at the end of the {phase} is {supply:g} V, not {named_mv} mV")


def _check_seed(seed):
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise LatchError(f"a mismatch seed must be a whole number of 1 or more, got {seed!r}")


@dataclass(frozen=True)
class Write:
    """The supply and stored nodes in volts at the end of one write.

    `value` is "high" for a write of 1 and "low" for a write of 0, and `seed`
    the mismatch sample, None without mismatch.
    """

    corner: str
    code: int
    value: str
    vdd: float
    s: float
    sb: float
    seed: int = None

    def __post_init__(self):
        if self.value not in STARTS:
            raise LatchError(f"unknown written value {self.value!r}, expected high or low")
        _check_seed(self.seed)
        _check_supply(self.label, "write", self.vdd, RUN_MV)

    @property
    def key(self):
        return (WRITE, self.corner, self.code, self.seed, self.value, None)

    @property
    def bit(self):
        return (self.corner, self.code, self.seed)

    @property
    def label(self):
        sample = f" seed {self.seed}" if self.seed is not None else ""
        return f"write of {1 if self.value == 'high' else 0} {self.corner} code {self.code}{sample}"

    @property
    def share(self):
        """Return S at the end of the write as a share of the supply."""
        return self.s / self.vdd


def write_passes(write):
    """Return whether a write leaves S at 0.75 VDD or more for a 1, or at 0.25 VDD or less for a 0."""
    if write.value == "high":
        return write.share >= WRITE_HIGH
    return write.share <= WRITE_LOW


@dataclass(frozen=True)
class Run:
    """The supply and stored nodes in volts at the end of each phase of one hold run.

    `case` is one of CASES, `start` the value that S is expected to hold
    (the value of the write that the run starts from), and `seed` the
    mismatch sample, None without mismatch.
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
    seed: int = None

    def __post_init__(self):
        if self.case not in CASES:
            raise LatchError(f"unknown case {self.case!r}, expected one of {', '.join(CASES)}")
        if self.start not in STARTS:
            raise LatchError(f"unknown start {self.start!r}, expected high or low")
        _check_seed(self.seed)
        for phase, named in (("resolve", RUN_MV), ("hold", self.hold_mv), ("read", RUN_MV)):
            _check_supply(self.label, phase, getattr(self, f"{phase}_vdd"), named)

    @property
    def key(self):
        return (self.case, self.corner, self.code, self.seed, self.start, self.hold_mv)

    @property
    def bit(self):
        return (self.corner, self.code, self.seed)

    @property
    def label(self):
        sample = f" seed {self.seed}" if self.seed is not None else ""
        return f"{self.case} {self.corner} code {self.code}{sample} start {self.start} at {self.hold_mv} mV"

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


def _samples(path, phases):
    """Return {phase_node: volts} of a wrdata file of v(vdd), v(s) and v(sb) at the end of each phase."""
    try:
        columns = levels.read_waveform(path)
    except levels.LevelsError as error:
        raise LatchError(str(error)) from None
    values = {}
    for phase, time in phases:
        for node, vector in (("vdd", "v(vdd)"), ("s", "v(s)"), ("sb", "v(sb)")):
            try:
                values[f"{phase}_{node}"] = levels.sample(columns, vector, time)
            except levels.LevelsError as error:
                raise LatchError(f"{path}: {error}") from None
    return values


def from_waveform(path, case, corner, code, start, hold_mv, seed=None):
    """Return the figures of one hold run from its waveform; a missing or garbled file fails."""
    values = _samples(path, (("resolve", RESOLVE_END), ("hold", HOLD_END), ("read", READ_END)))
    return Run(case, corner, code, start, hold_mv, **values, seed=seed)


def from_write_waveform(path, corner, code, value, seed=None):
    """Return the figures of one write from its waveform; a missing or garbled file fails."""
    values = _samples(path, (("write", WRITE_END),))
    return Write(corner, code, value, values["write_vdd"], values["write_s"], values["write_sb"], seed=seed)


def write_results(path, records, notes):
    """Write writes and hold runs as CSV after comment lines, one for each note."""
    lines = [f"# {note}" for note in notes]
    rows = [",".join(HEADER)]

    def order(record):
        key = record.key
        return (key[1], key[2], -1 if key[3] is None else key[3], key[0], key[4], -(key[5] or 0))

    for record in sorted(records, key=order):
        if isinstance(record, Write):
            row = dict(case=WRITE, corner=record.corner, code=record.code, seed=record.seed, start=record.value,
                       write_vdd=record.vdd, write_s=record.s, write_sb=record.sb)
        else:
            row = {name: getattr(record, name) for name in HEADER if name not in WRITE_FIELDS}
        cells = []
        for name in HEADER:
            value = row.get(name)
            cells.append("" if value is None else f"{value:.7f}" if isinstance(value, float) else str(value))
        rows.append(",".join(cells))
    Path(path).write_text("\n".join(lines + rows) + "\n")


def _number(kind, text, name, where):
    try:
        value = kind(text)
    except ValueError:
        raise LatchError(f"{where}: unreadable {name} {text!r}") from None
    if isinstance(value, float) and not math.isfinite(value):
        raise LatchError(f"{where}: {name} is not finite")
    return value


def read_results(path):
    """Return the notes and records of a results file; a missing, garbled or repeated row fails."""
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

    # Read each row into a write or a hold run
    records = {}
    for number, row in enumerate(csv.reader(body[1:]), start=2):
        where = f"{path}: row {number}"
        if len(row) != len(HEADER):
            raise LatchError(f"{where} has {len(row)} fields where {len(HEADER)} are named")
        cells = dict(zip(HEADER, row))
        case = cells["case"]
        if case != WRITE and case not in CASES:
            raise LatchError(f"{where}: unknown case {case!r}, expected {WRITE} or one of {', '.join(CASES)}")
        used = WRITE_FIELDS if case == WRITE else ("hold_mv",) + HOLD_FIELDS
        empty = HOLD_FIELDS + ("hold_mv",) if case == WRITE else WRITE_FIELDS
        for name in empty:
            if cells[name]:
                raise LatchError(f"{where}: a {case} row has a {name}")
        for name in used:
            if not cells[name]:
                raise LatchError(f"{where}: a {case} row has no {name}")
        seed = _number(int, cells["seed"], "seed", where) if cells["seed"] else None
        code = _number(int, cells["code"], "code", where)
        values = {name: _number(float, cells[name], name, where) for name in used if name != "hold_mv"}
        try:
            if case == WRITE:
                record = Write(cells["corner"], code, cells["start"], values["write_vdd"], values["write_s"],
                               values["write_sb"], seed=seed)
            else:
                hold_mv = _number(int, cells["hold_mv"], "hold_mv", where)
                record = Run(case, cells["corner"], code, cells["start"], hold_mv, **values, seed=seed)
        except LatchError as error:
            raise LatchError(f"{where}: {error}") from None
        if record.key in records:
            raise LatchError(f"{where} repeats {record.label}")
        records[record.key] = record
    if not records:
        raise LatchError(f"{path}: no runs")
    return notes, list(records.values())


def note(notes, name):
    """Return the value of the note `name: value`, or fail naming it."""
    for line in notes:
        key, _, value = line.partition(":")
        if key.strip() == name:
            return value.strip()
    raise LatchError(f"the results have no note {name!r}")


def index(records):
    return {record.key: record for record in records}


def bits(records):
    """Return the bits (corner, code, seed) that some record belongs to."""
    return sorted({record.bit for record in records}, key=lambda b: (b[0], b[1], -1 if b[2] is None else b[2]))


def writes_of(table, bit):
    """Return the writes of 1 and of 0 of a bit, or fail naming the missing one."""
    corner, code, seed = bit
    found = []
    for value in STARTS:
        write = table.get((WRITE, corner, code, seed, value, None))
        if write is None:
            sample = f" seed {seed}" if seed is not None else ""
            raise LatchError(f"no write of {1 if value == 'high' else 0} for {corner} code {code}{sample}")
        found.append(write)
    return found


def _runs_at(table, bit, hold_mv):
    corner, code, seed = bit
    return [table.get((case, corner, code, seed, start, hold_mv)) for case in CASES for start in STARTS]


def _every_run(table, bit, hold_mv):
    """Return the runs of both cases and starts at one hold supply, or fail naming the missing one."""
    runs = _runs_at(table, bit, hold_mv)
    if None in runs:
        corner, code, seed = bit
        missing = [f"{case} start {start}" for (case, start), run
                   in zip(((c, s) for c in CASES for s in STARTS), runs) if run is None]
        sample = f" seed {seed}" if seed is not None else ""
        raise LatchError(f"no result for {', '.join(missing)} of {corner} code {code}{sample} at {hold_mv} mV")
    return runs


def scan_step(table, bit):
    """Return the next hold supply that the scan of one bit needs, or None once it is complete.

    A supply holds when both cases hold from both starts. The scan runs down
    from HOLD_MV in SCAN_STEP_MV to the first supply that fails, or up to
    RUN_MV if HOLD_MV fails. A bit that does not resolve is not scanned.
    """
    first = _runs_at(table, bit, HOLD_MV)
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
        runs = _runs_at(table, bit, supply)
        if None in runs:
            return supply
        kept = all(holds(run) for run in runs)
        if kept == (direction == 1):
            return None


def lowest_hold(table, bit):
    """Return the lowest hold supply in millivolts at which both cases hold from both starts, or None."""
    if scan_step(table, bit) is not None:
        raise LatchError(f"the supply scan of {bit[0]} code {bit[1]} is not complete")

    def kept(supply):
        runs = _runs_at(table, bit, supply)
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
    """What the report says about one bit (corner, code, seed).

    Write results and levels after the resolve are shares of the supply.
    `held` maps each case to its Held at HOLD_MV. `lowest_mv` is None for a
    bit that was not scanned or that holds at no supply.
    """

    corner: str
    code: int
    seed: int
    write_high: float
    write_low: float
    writes: bool
    resolves: bool
    high_after_resolve: float
    low_after_resolve: float
    held: dict
    lowest_mv: int

    @property
    def holds(self):
        return all(held.holds for held in self.held.values())

    @property
    def works(self):
        return self.writes and self.resolves and self.holds


def summarise(records, wanted=None, scanned=False):
    """Return the Summary of every bit of the records, or of the bits in `wanted`; a missing run fails."""
    table = index(records)
    result = {}
    for bit in (wanted if wanted is not None else bits(records)):
        corner, code, seed = bit
        write_high, write_low = writes_of(table, bit)

        # Take the worst of both starts of each case
        held = {}
        for case in CASES:
            pair = [run for run in _every_run(table, bit, HOLD_MV) if run.case == case]
            nodes = [run.pair("hold") for run in pair]
            held[case] = Held(max(low for low, _ in nodes), min(high for _, high in nodes),
                              all(holds(run) for run in pair))
        runs = _every_run(table, bit, HOLD_MV)
        resolved = [(run.pair("resolve"), run.resolve_vdd) for run in runs]
        result[bit] = Summary(
            corner=corner,
            code=code,
            seed=seed,
            write_high=write_high.share,
            write_low=write_low.share,
            writes=write_passes(write_high) and write_passes(write_low),
            resolves=all(resolves(run) for run in runs),
            high_after_resolve=min(high / supply for (_, high), supply in resolved),
            low_after_resolve=max(low / supply for (low, _), supply in resolved),
            held=held,
            lowest_mv=lowest_hold(table, bit) if scanned else None,
        )
    return result


def bracket(picks, code):
    """Return the processes whose picks bracket a code (finding R17 of the design review).

    `picks` maps each process to its code. The processes are ordered by
    their picks. A code that some process picks belongs to those processes,
    a code between two picks to the processes of both, and a code beyond
    the lowest or the highest pick to the processes of that end.
    """
    if not picks:
        raise LatchError("no process picks a code")
    below = [pick for pick in picks.values() if pick <= code]
    above = [pick for pick in picks.values() if pick >= code]
    ends = {max(below)} if below else set()
    ends |= {min(above)} if above else set()
    return tuple(sorted((p for p, pick in picks.items() if pick in ends), key=lambda p: (picks[p], p)))


def _simple_table(header, rows):
    """Return an RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def _words(items, none="none"):
    items = [str(item) for item in items]
    if not items:
        return none
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


YES = {True: "yes", False: "no"}


def tables_sentence(notes):
    """Return the sentence that names the sizing tables of a results file, by their digests."""
    found = notes_named(notes, "Tables")
    if not found:
        return "The results file does not name the sizing tables that it ran on."
    return f"It ran on the sizing tables {found[0]} (first 12 hex digits of each SHA-256)."


def run_sentence(notes):
    """Return the sentence that names the run of a results file."""
    return (f"These figures come from ``{note(notes, 'Command')}``, run on commit {note(notes, 'Commit')} "
            f"and started {note(notes, 'Date')}. It made {note(notes, 'Runs')}. {tables_sentence(notes)}")


def notes_named(notes, name):
    """Return the values of every note `name: value`, in order."""
    found = []
    for line in notes:
        key, _, value = line.partition(":")
        if key.strip() == name:
            found.append(value.strip())
    return found


def run_lines(notes):
    """Return the RST lines that name the run of a results file, or each run that a merge joined."""
    commands = notes_named(notes, "Part command")
    if not commands:
        return [run_sentence(notes), ""]
    parts = list(zip(commands, notes_named(notes, "Part commit"), notes_named(notes, "Part date"),
                     notes_named(notes, "Part runs")))
    if len(parts) != len(commands):
        raise LatchError("the results name a part without its commit, date or runs")
    lines = [f"These figures come from the {len(parts)} runs below, joined by ``{note(notes, 'Command')}`` "
             f"on commit {note(notes, 'Commit')}, started {note(notes, 'Date')}. {tables_sentence(notes)}", ""]
    rows = [(f"``{command}``", commit, date, runs) for command, commit, date, runs in parts]
    lines += _list_table("Runs joined in this table", ("Command", "Commit", "Started", "Runs"), rows)
    return lines + [""]


def _list_table(title, header, rows):
    """Return an RST list table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def _bit_rows(summaries, order, scanned):
    """Return the rows of the writes and resolve table and of the hold table."""
    first, second = [], []
    for bit in order:
        row = summaries[bit]
        lead = [row.corner, row.code] + ([row.seed] if row.seed is not None else [])
        first.append(lead + [f"{row.write_high:.3f}", f"{row.write_low:.3f}", YES[row.writes],
                             YES[row.resolves], f"{row.high_after_resolve:.3f}", f"{row.low_after_resolve:.3f}"])
        cells = []
        for case in CASES:
            held = row.held[case]
            cells += [f"{1000 * held.low:.1f}", f"{1000 * held.high:.1f}", YES[held.holds]]
        lowest = "not scanned" if not scanned else "none" if row.lowest_mv is None else row.lowest_mv
        second.append(lead + cells + [lowest, YES[row.works]])
    return first, second


FIRST_HEADER = ("Write 1 (VDD)", "Write 0 (VDD)", "Writes", "Resolves", "High (VDD)", "Low (VDD)")
SECOND_HEADER = ("Same low (mV)", "Same high (mV)", "Holds", "Opposite low (mV)", "Opposite high (mV)", "Holds",
                 "Lowest (mV)", "Works")


def corner_order(corners):
    """Return a sort key for bits that follows the order of `corners`, then code and seed."""
    place = {name: number for number, name in enumerate(corners)}

    def key(bit):
        if bit[0] not in place:
            raise LatchError(f"corner {bit[0]} is not in the limits file")
        return (place[bit[0]], bit[1], -1 if bit[2] is None else bit[2])
    return key


def process_section(notes, records, corners, processes):
    """Return the RST lines of the per-process results.

    `corners` lists the corner names in the order of the limits file, and
    `processes` maps each corner to its process.
    """
    scanned = note(notes, "Scan") == "yes"
    summaries = summarise(records, scanned=scanned)
    order = sorted(summaries, key=corner_order(corners))
    lines = run_lines(notes)

    # Say which processes work at all their corners
    by_process = {}
    for bit in order:
        by_process.setdefault(processes[bit[0]], []).append(summaries[bit])
    working = [p for p, rows in by_process.items() if all(row.works for row in rows)]
    failing = [f"{p} (fails at {_words([row.corner for row in rows if not row.works])})"
               for p, rows in by_process.items() if not all(row.works for row in rows)]
    lines += [f"Processes whose code works at every corner that was run: {_words(working)}. "
              f"Processes that fail somewhere: {_words(failing)}.", ""]

    # Answer per process: the 150 mV hold, and the supply that every corner holds at
    rows = []
    for process, members in by_process.items():
        kept = [row.corner for row in members if row.works]
        lost = [row.corner for row in members if not row.works]
        lowest = [row.lowest_mv for row in members]
        if not scanned:
            common = "not scanned"
        elif None in lowest:
            common = "none"
        else:
            common = f"{max(lowest)} mV"
        codes = _words(sorted({row.code for row in members}))
        rows.append((process, codes, YES[not lost], _words(kept), _words(lost), common))
    lines += _list_table("Holding a bit at 150 mV, per process",
                         ("Process", "Code", "Works at every corner", "Corners that work",
                          "Corners that fail", "Lowest supply that every corner holds at"), rows) + [""]

    # Tabulate each corner
    first, second = _bit_rows(summaries, order, scanned)
    lines += _simple_table(("Corner", "Code") + FIRST_HEADER, first) + [""]
    lines += _simple_table(("Corner", "Code") + SECOND_HEADER, second)
    return lines


def bracket_section(notes, records, corners, processes):
    """Return the RST lines of the bracket runs (finding R17)."""
    picks = parse_picks(note(notes, "Picks"))
    scanned = note(notes, "Scan") == "yes"
    summaries = summarise(records, scanned=scanned)
    order = sorted(summaries, key=corner_order(corners))
    lines = run_lines(notes)

    # List each code with its bracket and the corners where it fails
    codes = sorted({bit[1] for bit in order})
    rows, unproven = [], []
    for code in codes:
        members = [summaries[bit] for bit in order if bit[1] == code]
        expected = {c for c in corners if processes[c] in bracket(picks, code)}
        ran = {row.corner for row in members}
        failing = [row.corner for row in members if not row.works]
        missing = sorted(expected - ran, key=corners.index)
        if failing or missing:
            unproven.append(code)
        rows.append((code, _words(bracket(picks, code)), _words(failing), _words(missing)))
    lines += [f"Codes that the study has not shown to work at every corner of their bracket: {_words(unproven)}.",
              ""]
    lines += _simple_table(("Code", "Bracketing processes", "Corners where it fails", "Corners not run"),
                           rows) + [""]
    first, second = _bit_rows(summaries, order, scanned)
    lines += _simple_table(("Corner", "Code") + FIRST_HEADER, first) + [""]
    lines += _simple_table(("Corner", "Code") + SECOND_HEADER, second)
    return lines


def mismatch_section(notes, records, corners, processes):
    """Return the RST lines of the mismatch runs (finding R19)."""
    summaries = summarise(records)
    order = sorted(summaries, key=corner_order(corners))
    lines = run_lines(notes) + [f"Each sample is one seed of the kit's mismatch models, seeds "
                                f"{note(notes, 'Seeds')}.", ""]
    missing = notes_named(notes, "Not run")
    missing = missing[0].split() if missing and missing[0] != "none" else []
    if missing:
        lines += [f"The corners {_words(missing)} were not run, so their rows are missing.", ""]
    rows = []
    for corner in corners:
        members = [summaries[bit] for bit in order if bit[0] == corner]
        if not members:
            continue
        codes = sorted({row.code for row in members})
        rows.append((processes[corner], corner, _words(codes), len(members),
                     sum(row.writes for row in members), sum(row.resolves for row in members),
                     sum(row.holds for row in members), sum(row.works for row in members),
                     f"{min(row.write_high for row in members):.3f}", f"{max(row.write_low for row in members):.3f}"))
    lines += _simple_table(("Process", "Corner", "Code", "Samples", "Write", "Resolve", "Hold", "All three",
                            "Lowest write 1 (VDD)", "Highest write 0 (VDD)"), rows) + [""]

    # Count the samples that work at every corner of their process
    seeds = {}
    for bit in order:
        seeds.setdefault(processes[bit[0]], {}).setdefault(bit[2], []).append(summaries[bit].works)
    for process, samples in seeds.items():
        whole = sum(all(works) for works in samples.values())
        ran = sorted({bit[0] for bit in order if processes[bit[0]] == process}, key=corners.index)
        left = [corner for corner in missing if processes.get(corner) == process]
        where = "every corner" if not left else f"every corner that was run, {_words(ran)}"
        lines.append(f"At {process}, {whole} of {len(samples)} samples write, resolve and hold at {where}.")
    return lines


def parse_picks(text):
    """Read 'sf=0 ss=5' into {process: code}."""
    picks = {}
    for item in text.split():
        process, _, code = item.partition("=")
        try:
            picks[process] = int(code)
        except ValueError:
            raise LatchError(f"unreadable pick {item!r}") from None
    if not picks:
        raise LatchError("no picks in the note")
    return picks


def format_picks(picks):
    """Write {process: code} as 'sf=0 ss=5', lowest pick first."""
    return " ".join(f"{p}={c}" for p, c in sorted(picks.items(), key=lambda item: (item[1], item[0])))


SECTIONS = {
    "process": ("Each process at its own code", process_section),
    "bracket": ("Every code at the processes that bracket it", bracket_section),
    "mismatch": ("Mismatch samples at sf and fs", mismatch_section),
}


def page(results, corners, processes, sources, kinds=None):
    """Return the generated RST page of the kinds of run in `kinds`, all if None.

    `results` maps each kind to (notes, records), or to None where no
    results file exists, and `sources` names the file of each kind.
    """
    lines = [".. Generated by studies/latch/run.py from the study's results files; do not edit.", ""]
    for kind in kinds or KINDS:
        title, section = SECTIONS[kind]
        lines += [title, "~" * len(title), ""]
        if results.get(kind) is None:
            lines += [f"No results file of this kind exists ({sources[kind]}). This kind has not been run "
                      f"with the present tables.", ""]
            continue
        notes, records = results[kind]
        lines += section(notes, records, corners, processes) + [""]
    return "\n".join(lines).rstrip() + "\n"
