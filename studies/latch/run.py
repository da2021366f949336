"""Latch study per process"""

import argparse
import hashlib
import os
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

import netlist  # noqa: E402
from wimcells import codes as code_file  # noqa: E402
from wimcells import fingers as finger_file  # noqa: E402
from wimcells.codes import CodeError  # noqa: E402
from wimcells.fingers import FingersError  # noqa: E402
from wimcells.measure import latch  # noqa: E402
from wimcells.ngspice import Job, Runner, SpiceError  # noqa: E402
from wimcells.sizing import corners as corner_file  # noqa: E402

BUILD = ROOT / "build" / "studies" / "latch"
RESULTS = {kind: STUDY / f"{kind}.csv" for kind in latch.KINDS}
TABLE = ROOT / "doc" / "latch_table.rst"
FINGERS = ROOT / "sizing" / "fingers.toml"
TRIM = ROOT / "sizing" / "trim.toml"
CODES = ROOT / "sizing" / "codes.toml"
LIMITS = ROOT / corner_file.LIMITS
WORKERS = 2
WAVEFORM = "latch.txt"

# Runs handed to the runner at once
# The runner keeps every waveform of a batch in memory, about 0.3 MB a hold run.
BATCH = 240

# Mismatch samples: processes, number and first seed
MISMATCH_PROCESSES = ("sf", "fs")
SAMPLES = 40
FIRST_SEED = 1

# Rail of the data line in each kind of run, by the value that S holds or is written
# The write driver is an inverter, so a data line at VSS writes a 1.
DATA = {
    latch.WRITE: {"high": "VSS", "low": "VDD"},
    "data_same": {"high": "VDD", "low": "VSS"},
    "data_opposite": {"high": "VSS", "low": "VDD"},
}

# State (S, SB) that the latch holds before a write: the other value at the rails
BEFORE_WRITE = {"high": (0.0, netlist.RUN_SUPPLY), "low": (netlist.RUN_SUPPLY, 0.0)}

# Whether each kind scans the hold supply unless told otherwise
SCAN = {"process": True, "bracket": False, "mismatch": False}


class StudyError(RuntimeError):
    """A study that cannot run as asked."""


def parse_count(text):
    """Read cell.group.field=value into a count override."""
    try:
        target, value = text.split("=")
        cell, group, field = target.split(".")
        return cell, group, field, int(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected cell.group.field=number, got {text!r}") from None


def parse_list(text):
    return [item for item in text.split(",") if item]


def parse_seeds(text):
    """Read FIRST-LAST into a range of seeds."""
    try:
        first, last = (int(item) for item in text.split("-"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected FIRST-LAST, got {text!r}") from None
    if first < 1 or last < first:
        raise argparse.ArgumentTypeError(f"expected 1 <= FIRST <= LAST, got {text!r}")
    return range(first, last + 1)


def parse_numbers(text):
    """Read a comma-separated list of whole numbers."""
    try:
        return [int(item) for item in parse_list(text)]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected whole numbers, comma-separated, got {text!r}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(description="Run the latch study or remake its tables.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    runs = {
        "process": "run each process at its own code and corners",
        "bracket": "run every code of the trim table at the corners of the processes that bracket it",
        "mismatch": "run mismatch samples of the sf and fs codes at their corners",
    }
    for kind, text in runs.items():
        sub = kinds.add_parser(kind, help=text, description=text)
        sub.add_argument("--processes", type=parse_list, help="processes, comma-separated; all if left out")
        sub.add_argument("--corners", type=parse_list, help="corners, comma-separated; all of each process if left out")
        if kind == "bracket":
            sub.add_argument("--codes", type=parse_numbers, help="codes, comma-separated; every code of the trim table "
                                                              "if left out")
        if kind == "mismatch":
            sub.add_argument("--samples", type=int, default=SAMPLES, help=f"samples per corner, {SAMPLES} if left out")
            sub.add_argument("--seeds", type=parse_seeds, help="first and last seed as FIRST-LAST, in place of "
                                                               "--samples, for one part of a run to merge")
        scan = sub.add_mutually_exclusive_group()
        scan.add_argument("--scan", dest="scan", action="store_true", default=None, help="scan the hold supply")
        scan.add_argument("--no-scan", dest="scan", action="store_false", help="run only the hold at 150 mV")
        sub.add_argument("--count", type=parse_count, action="append", default=[],
                         help="cell.group.field=number at every code, for a variant; repeatable")
        sub.add_argument("--no-junctions", action="store_true",
                         help="leave out the diffusion area and perimeter of every finger, for a variant")
        sub.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once, {WORKERS} if left out")
        sub.add_argument("--name", help="name of a restricted run or variant; its results stay under "
                                        "build/studies/latch/NAME/")
    merge = kinds.add_parser("merge", help="join the results files of restricted runs of one kind into its "
                                           "committed results file")
    merge.add_argument("merged", choices=latch.KINDS, help="kind of run whose parts are joined")
    merge.add_argument("parts", nargs="+", type=Path, help="results files of the restricted runs")
    table = kinds.add_parser("table", help="remake doc/latch_table.rst from the results files without ngspice")
    table.add_argument("--results", type=Path, default=STUDY,
                       help="folder of process.csv, bracket.csv and mismatch.csv; studies/latch if left out")
    table.add_argument("--out", type=Path, default=TABLE, help="page to write; doc/latch_table.rst if left out")
    args = parser.parse_args(argv)
    if args.kind in ("table", "merge"):
        return args

    # Keep a restricted run or a variant out of the committed results
    if args.scan is None:
        args.scan = SCAN[args.kind]
    changed = (args.processes or args.corners or getattr(args, "codes", None) or args.count or args.no_junctions
               or args.scan != SCAN[args.kind] or getattr(args, "samples", SAMPLES) != SAMPLES
               or getattr(args, "seeds", None))
    if changed and not args.name:
        parser.error("a run with fewer processes, corners, codes or samples, changed counts or another scan "
                     "needs --name")
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    if getattr(args, "samples", 1) < 1:
        parser.error("--samples must be 1 or more")
    if getattr(args, "seeds", None) and args.samples != SAMPLES:
        parser.error("give --seeds or --samples, not both")
    return args


def git_head():
    """Return the short head and whether the tree has changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{head or 'unknown'}{' with uncommitted changes' if dirty else ''}"


def date():
    """Return the date as `date` prints it."""
    text = subprocess.run(["date"], capture_output=True, text=True).stdout.strip()
    if not text:
        raise StudyError("date printed nothing")
    return text


def tables():
    """Return the first 12 hex digits of the SHA-256 of the finger, trim and code tables."""
    return " ".join(f"{path.name}={hashlib.sha256(path.read_bytes()).hexdigest()[:12]}"
                    for path in (FINGERS, TRIM, CODES))


def limits():
    """Return the corners of the limits file and {process: [corners]} in its order."""
    corners = corner_file.load(LIMITS)
    by_process = {}
    for corner in corners:
        by_process.setdefault(corner.process, []).append(corner)
    return corners, by_process


def plan(args, picks, numbers, by_process):
    """Return the bits (corner, code, seed) of one kind of run, with Corner objects."""
    processes = args.processes or list(code_file.PROCESSES)
    unknown = sorted(set(processes) - set(by_process))
    if unknown:
        raise StudyError(f"unknown processes {', '.join(unknown)}")
    known = {c.name for members in by_process.values() for c in members}
    unknown = sorted(set(args.corners or ()) - known)
    if unknown:
        raise StudyError(f"unknown corners {', '.join(unknown)}")

    def corners_of(process):
        return [c for c in by_process[process] if not args.corners or c.name in args.corners]

    bits = []
    if args.kind == "process":
        for process in processes:
            bits += [(corner, picks[process], None) for corner in corners_of(process)]
    elif args.kind == "bracket":
        wanted = args.codes or numbers
        unknown = sorted(set(wanted) - set(numbers))
        if unknown:
            raise StudyError(f"codes {', '.join(map(str, unknown))} are not in the trim table")
        for code in wanted:
            for process in latch.bracket(picks, code):
                if process in processes:
                    bits += [(corner, code, None) for corner in corners_of(process)]
    else:
        seeds = seed_range(args)
        for process in MISMATCH_PROCESSES:
            if process in processes:
                bits += [(corner, picks[process], seed) for corner in corners_of(process) for seed in seeds]
    if not bits:
        raise StudyError("the run has nothing to do")
    return bits


def seed_range(args):
    """Return the seeds of a mismatch run, from --seeds or from --samples."""
    seeds = getattr(args, "seeds", None)
    return seeds if seeds else range(FIRST_SEED, FIRST_SEED + args.samples)


class Study:
    """The writes and hold runs of a set of bits, kept by their key."""

    def __init__(self, args):
        self.pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.corners, self.by_process = limits()
        self.picks = code_file.carried(CODES)

        # Take the tables' digests when they are read, so that a table changed during the run cannot pass
        self.digests = tables()

        # Read the counts and codes, then apply the variant
        table = finger_file.load(FINGERS)
        trim = code_file.load(TRIM)
        self.numbers = code_file.numbers(trim, str(TRIM))
        self.widths = netlist.Widths.from_table(table)
        self.bits = plan(args, self.picks, self.numbers, self.by_process)
        self.tables = {code: netlist.apply_counts(netlist.at_code(table, trim, code), args.count)
                       for code in sorted({bit[1] for bit in self.bits})}
        self.folder = BUILD / (args.name or args.kind)
        self.runner = Runner(self.folder / "runs", workers=args.workers)
        self.workers = args.workers
        self.scan = args.scan
        self.junctions = not args.no_junctions
        self.records = {}
        self.count = 0
        self.rounds = []

    def name(self, bit, case, start, hold_mv=None):
        corner, code, seed = bit
        sample = f"_seed{seed}" if seed is not None else ""
        supply = f"_{hold_mv}mV" if hold_mv is not None else ""
        return f"{case}_{corner.name}_code{code}{sample}_{start}{supply}"

    def deck(self, bit, kind, data, start, hold=None):
        corner, code, seed = bit
        return netlist.deck(self.tables[code], self.widths, corner.process, corner.temperature, self.pdk_root,
                            kind, data, start, hold=hold, seed=seed, junctions=self.junctions)

    def write_job(self, bit, value):
        deck = self.deck(bit, "write", DATA[latch.WRITE][value], BEFORE_WRITE[value])
        return ("write", bit, value), Job(self.name(bit, latch.WRITE, value), deck, (WAVEFORM,))

    def hold_job(self, bit, case, start, hold_mv):
        corner, code, seed = bit
        written = self.records[(latch.WRITE, corner.name, code, seed, start, None)]
        deck = self.deck(bit, "hold", DATA[case][start], (written.s, written.sb), hold=hold_mv / 1000)
        return ("hold", bit, case, start, hold_mv), Job(self.name(bit, case, start, hold_mv), deck, (WAVEFORM,))

    def run(self, label, keyed):
        """Run jobs in batches and keep the figures of each."""
        started = time.monotonic()
        scratch = self.folder / "waveform.txt"
        for first in range(0, len(keyed), BATCH):
            part = keyed[first:first + BATCH]
            keys, jobs = zip(*part)
            results = self.runner.run(jobs)
            for key, result in zip(keys, results):
                scratch.write_text(result.outputs[WAVEFORM])
                record = self.figures(scratch, key)
                self.records[record.key] = record
            self.count += len(jobs)
        scratch.unlink(missing_ok=True)
        took = time.monotonic() - started
        self.rounds.append((label, len(keyed), took))
        print(f"latch: {label}: {len(keyed)} runs in {took:.0f} s on {workers(self.workers)}", flush=True)

    def figures(self, path, key):
        corner, code, seed = key[1]
        if key[0] == "write":
            return latch.from_write_waveform(path, corner.name, code, key[2], seed=seed)
        _, _, case, start, hold_mv = key
        return latch.from_waveform(path, case, corner.name, code, start, hold_mv, seed=seed)

    def writes(self):
        """Write 1 and 0 into every bit through the enabled write driver."""
        keyed = [self.write_job(bit, value) for bit in self.bits for value in latch.STARTS]
        print(f"latch: {len(keyed)} writes", flush=True)
        self.run("writes", keyed)

    def holds(self):
        """Hold both cases from the state that each write leaves at the hold supply of the study."""
        keyed = [self.hold_job(bit, case, start, latch.HOLD_MV)
                 for bit in self.bits for case in latch.CASES for start in latch.STARTS]
        print(f"latch: {len(keyed)} runs at {latch.HOLD_MV} mV", flush=True)
        self.run(f"holds at {latch.HOLD_MV} mV", keyed)

    def scan_rounds(self):
        """Step the hold supply of each bit until its scan is complete."""
        step = 0
        while True:
            keyed = []
            for bit in self.bits:
                supply = latch.scan_step(self.records, self.key(bit))
                if supply is not None:
                    keyed += [self.hold_job(bit, case, start, supply) for case in latch.CASES for start in latch.STARTS]
            if not keyed:
                return
            step += 1
            print(f"latch: scan step {step}, {len(keyed) // 4} bits", flush=True)
            self.run(f"scan step {step}", keyed)

    @staticmethod
    def key(bit):
        corner, code, seed = bit
        return (corner.name, code, seed)


def workers(count):
    return f"{count} worker{'' if count == 1 else 's'}"


def describe(args):
    """Return what a variant changes from the committed counts."""
    changes = [f"{cell}.{group}.{field} = {value}" for cell, group, field, value in args.count]
    if args.no_junctions:
        changes.append("no diffusion area or perimeter on any finger")
    return ", ".join(changes) or "committed counts"


def command(argv):
    words = argv if argv is not None else sys.argv[1:]
    return " ".join(["python studies/latch/run.py"] + list(words))


def main(argv=None):
    args = arguments(argv)
    try:
        if args.kind == "table":
            return write_table(args.results, args.out)
        if args.kind == "merge":
            return merge(args.merged, args.parts, argv)
        return run_study(args, argv)
    except (StudyError, CodeError, FingersError, SpiceError, netlist.LatchNetlistError, latch.LatchError,
            corner_file.CornerError) as error:
        print(f"latch: {error}", file=sys.stderr)
        return 1


def write_table(folder, out, only=None):
    """Write the page of every kind whose results file exists in `folder`."""
    corners, _ = limits()
    names = [corner.name for corner in corners]
    processes = {corner.name: corner.process for corner in corners}
    results, sources = {}, {}
    for kind in (only or latch.KINDS):
        path = Path(folder) / f"{kind}.csv"
        sources[kind] = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        results[kind] = latch.read_results(path) if path.exists() else None
        print(f"latch: {kind}: {'read ' + str(path) if results[kind] else 'no ' + str(path)}", flush=True)
    text = latch.page(results, names, processes, sources, kinds=only)
    Path(out).write_text(text)
    print(f"latch: wrote {out}", flush=True)
    return 0


# Notes that every part of a merge must share, and the notes of each part that the merge keeps
SHARED = ("Picks", "Codes", "Scan", "Variant", "Tables")
PART = ("Command", "Commit", "Date", "Runs")


def merge(kind, parts, argv):
    """Join the results files of restricted runs of one kind into its committed results file.

    Each part must be a run of `kind` with the committed counts, on the
    present picks and codes, and the parts must share their notes and
    repeat no run. A corner of the full plan may be missing as a whole,
    and the merged file names it, but a corner whose bits the parts do not
    all hold stops the merge. The parts of a mismatch run may split a
    corner's seeds between them.
    """
    _, by_process = limits()
    picks = code_file.carried(CODES)
    numbers = code_file.numbers(code_file.load(TRIM), str(TRIM))

    # Read each part and check its kind and shared notes
    notes_of, records = [], {}
    for path in parts:
        notes, part = latch.read_results(path)
        print(f"latch: merge: read {len(part)} runs from {path}", flush=True)
        if not notes or notes[0] != f"Generated by studies/latch/run.py {kind}; do not edit.":
            raise StudyError(f"{path} is not the results file of a {kind} run")
        if latch.note(notes, "Variant") != describe(SimpleNamespace(count=[], no_junctions=False)):
            raise StudyError(f"{path} is a variant, {latch.note(notes, 'Variant')}")
        if latch.note(notes, "Scan") != ("yes" if SCAN[kind] else "no"):
            raise StudyError(f"{path} has another scan than a full {kind} run")
        if latch.parse_picks(latch.note(notes, "Picks")) != picks:
            raise StudyError(f"{path} has picks {latch.note(notes, 'Picks')}, not those of {CODES.name}")
        if latch.note(notes, "Codes") != " ".join(map(str, numbers)):
            raise StudyError(f"{path} has codes {latch.note(notes, 'Codes')}, not those of {TRIM.name}")
        if latch.note(notes, "Tables") != tables():
            raise StudyError(f"{path} ran on other tables, {latch.note(notes, 'Tables')}")
        for record in part:
            if record.key in records:
                raise StudyError(f"{path} repeats {record.label}")
            records[record.key] = record
        notes_of.append(notes)

    # Check that each corner that ran has every bit of the full plan
    full = SimpleNamespace(kind=kind, processes=None, corners=None, codes=None, samples=SAMPLES)
    planned = {}
    for corner, code, seed in plan(full, picks, numbers, by_process):
        planned.setdefault(corner.name, set()).add((corner.name, code, seed))
    ran = {}
    for record in records.values():
        if record.corner not in planned:
            raise StudyError(f"{record.label} is not in the plan of a full {kind} run")
        ran.setdefault(record.corner, set()).add(record.bit)
    for corner, bits in ran.items():
        if bits != planned[corner]:
            raise StudyError(f"the parts run {len(bits)} of the {len(planned[corner])} bits of {corner}")
    latch.summarise(list(records.values()), scanned=SCAN[kind])
    missing = [corner for corner in planned if corner not in ran]

    # Write the merged file with the notes of every part
    total = sum(int(latch.note(notes, "Runs").split()[0]) for notes in notes_of)
    merged = [
        f"Generated by studies/latch/run.py merge {kind}; do not edit.",
        f"Command: {command(argv)}",
        f"Commit: {git_head()}",
        f"Date: {date()}",
        f"Runs: {total} ngspice runs in {len(parts)} parts",
    ]
    merged += [f"{name}: {latch.note(notes_of[0], name)}" for name in SHARED]
    if kind == "mismatch":
        merged.append(f"Seeds: {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}")
    merged.append(f"Not run: {' '.join(missing) or 'none'}")
    for notes in notes_of:
        merged += [f"Part {name.lower()}: {latch.note(notes, name)}" for name in PART]
    latch.write_results(RESULTS[kind], records.values(), merged)
    print(f"latch: merge: wrote {RESULTS[kind]}, {len(records)} runs, corners not run: {' '.join(missing) or 'none'}",
          flush=True)
    return write_table(STUDY, TABLE)


def run_study(args, argv):
    """Run the kind of study that `args` asks for and print its answer."""
    started = time.monotonic()
    stamp = date()
    head = git_head()
    study = Study(args)
    print(f"latch: {args.kind}, {len(study.bits)} bits, codes {', '.join(map(str, sorted(study.tables)))}, "
          f"{describe(args)}, {workers(study.workers)}", flush=True)

    # Write, hold at 150 mV, then scan the hold supply
    study.writes()
    study.holds()
    if study.scan:
        study.scan_rounds()
    elapsed = time.monotonic() - started

    # Write the results and the page
    notes = [
        f"Generated by studies/latch/run.py {args.kind}; do not edit.",
        f"Command: {command(argv)}",
        f"Commit: {head}",
        f"Date: {stamp}",
        f"Runs: {study.count} ngspice runs on {workers(study.workers)} in {elapsed:.0f} s",
        f"Picks: {latch.format_picks(study.picks)}",
        f"Codes: {' '.join(map(str, study.numbers))}",
        f"Scan: {'yes' if study.scan else 'no'}",
        f"Variant: {describe(args)}",
        f"Tables: {study.digests}",
    ]
    if tables() != study.digests:
        raise StudyError(f"the sizing tables changed during the run: {study.digests} at the start, {tables()} now")
    if args.kind == "mismatch":
        seeds = seed_range(args)
        notes.append(f"Seeds: {seeds[0]} to {seeds[-1]}")
    for label, count, took in study.rounds:
        notes.append(f"Round: {label}, {count} runs in {took:.0f} s")
    study.folder.mkdir(parents=True, exist_ok=True)
    if args.name:
        results, table = study.folder / f"{args.kind}.csv", study.folder / "table.rst"
        latch.write_results(results, study.records.values(), notes)
        write_table(study.folder, table, only=(args.kind,))
    else:
        results = RESULTS[args.kind]
        latch.write_results(results, study.records.values(), notes)
        write_table(STUDY, TABLE)
    print(f"latch: wrote {results}", flush=True)

    # Print each bit, then the time per run
    _, records = latch.read_results(results)
    summaries = latch.summarise(records, scanned=study.scan)
    for bit, row in summaries.items():
        sample = f" seed {row.seed}" if row.seed is not None else ""
        cases = ", ".join(f"{case} {1000 * held.low:.1f}/{1000 * held.high:.1f} mV "
                          f"{'holds' if held.holds else 'fails'}" for case, held in row.held.items())
        lowest = ""
        if study.scan:
            lowest = ", holds at no supply" if row.lowest_mv is None else f", lowest {row.lowest_mv} mV"
        print(f"latch: {row.corner} code {row.code}{sample}: write 1 {row.write_high:.3f}, write 0 "
              f"{row.write_low:.3f} ({'pass' if row.writes else 'fail'}), "
              f"{'resolves' if row.resolves else 'does not resolve'}, {cases}{lowest}")
    print(f"latch: {study.count} ngspice runs in {elapsed:.0f} s on {workers(study.workers)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
