"""Latch study over corners and trim codes"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

import netlist  # noqa: E402
from wimcells import fingers as finger_file  # noqa: E402
from wimcells import tables  # noqa: E402
from wimcells.codes import CodeError  # noqa: E402
from wimcells.fingers import FingersError  # noqa: E402
from wimcells.measure import latch  # noqa: E402
from wimcells.ngspice import Job, Runner, SpiceError  # noqa: E402
from wimcells.sizing import corners as corner_file  # noqa: E402

BUILD = ROOT / "build" / "studies" / "latch"
RESULTS = STUDY / "results.csv"
TABLE = ROOT / "doc" / "latch_table.rst"
WORKERS = 2
CODES = tuple(range(8))
WAVEFORM = "latch.txt"

# Rail of the disabled write driver's data input in each case, by the start of S
DATA = {
    "data_opposite": {"high": "VSS", "low": "VDD"},
    "data_same": {"high": "VDD", "low": "VSS"},
}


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


def parse_start(text):
    """Read high,low into the start voltages."""
    try:
        high, low = (float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected high,low in volts, got {text!r}") from None
    if not high > low:
        raise argparse.ArgumentTypeError(f"the high start must lie above the low one, got {text!r}")
    return high, low


def arguments(argv):
    parser = argparse.ArgumentParser(description="Run the latch at every corner and trim code.")
    parser.add_argument("--corners", help="corner names, comma-separated; all of the limits file if left out")
    parser.add_argument("--codes", help="trim codes, comma-separated; all eight if left out")
    parser.add_argument("--pfet-width", type=float, help="pfet finger width in um, for a variant")
    parser.add_argument("--nfet-width", type=float, help="nfet finger width in um, for a variant")
    parser.add_argument("--count", type=parse_count, action="append", default=[],
                        help="cell.group.field=number at every code, for a variant; repeatable")
    parser.add_argument("--start", type=parse_start,
                        help="high,low start of S and SB in volts, for a variant; 0.21,0.19 if left out")
    parser.add_argument("--no-junctions", action="store_true",
                        help="leave out the diffusion area and perimeter of every finger, as xschem does, for a variant")
    parser.add_argument("--variant", help="name of a variant; its results go under build/studies/latch/")
    parser.add_argument("--no-scan", action="store_true", help="run only the hold at 150 mV")
    parser.add_argument("--table-only", action="store_true",
                        help="remake doc/latch_table.rst from studies/latch/results.csv without ngspice")
    args = parser.parse_args(argv)
    changed = (args.pfet_width or args.nfet_width or args.count or args.corners or args.codes
               or args.no_scan or args.start or args.no_junctions)
    if changed and not args.variant:
        parser.error("a run with changed counts, widths, corners, codes or scans needs --variant")
    return args


def git_head():
    """Return the short head and whether the tree has changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{head or 'unknown'}{' with uncommitted changes' if dirty else ''}"


class Study:
    """The runs of one set of counts and widths, kept by their key."""

    def __init__(self, args):
        self.pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.corners = corner_file.load(ROOT / corner_file.LIMITS)
        if args.corners:
            wanted = args.corners.split(",")
            unknown = sorted(set(wanted) - {c.name for c in self.corners})
            if unknown:
                raise StudyError(f"unknown corners {', '.join(unknown)}")
            self.corners = [c for c in self.corners if c.name in wanted]
        self.codes = tuple(int(code) for code in args.codes.split(",")) if args.codes else CODES

        # Read the counts and codes, then apply the variant
        table = finger_file.load(ROOT / "sizing" / "fingers.toml")
        self.trim = tables.read(ROOT / "sizing" / "trim.toml", StudyError, "trim codes", "trim table")
        self.widths = netlist.Widths.from_table(table)
        self.widths = netlist.Widths(args.nfet_width or self.widths.nfet, args.pfet_width or self.widths.pfet,
                                     self.widths.length)
        self.tables = {code: netlist.apply_counts(netlist.at_code(table, self.trim, code), args.count)
                       for code in self.codes}
        self.folder = BUILD / (args.variant or "main")
        self.runner = Runner(self.folder / "runs", workers=WORKERS)
        self.scan = not args.no_scan
        self.start = args.start or netlist.START
        self.junctions = not args.no_junctions
        self.runs = {}
        self.count = 0

    def job(self, case, corner, code, start, hold_mv):
        name = f"{case}_{corner.name}_code{code}_{start}_{hold_mv}mV"
        deck = netlist.deck(self.tables[code], self.widths, corner.process, corner.temperature, self.pdk_root,
                            hold_mv / 1000, start, data=DATA[case][start] if case in DATA else None,
                            voltages=self.start, junctions=self.junctions)
        return (case, corner.name, code, start, hold_mv), Job(name, deck, (WAVEFORM,))

    def run(self, keyed):
        """Run jobs on the runner and keep the figures of each."""
        if not keyed:
            return
        keys, jobs = zip(*keyed)
        results = self.runner.run(jobs)
        scratch = self.folder / "waveform.txt"
        for key, result in zip(keys, results):
            scratch.write_text(result.outputs[WAVEFORM])
            self.runs[key] = latch.from_waveform(scratch, *key)
        scratch.unlink()
        self.count += len(jobs)

    def hold_round(self):
        """Run both starts of every case at the hold supply of the study."""
        keyed = []
        for corner in self.corners:
            for code in self.codes:
                for case in latch.CASES:
                    for start in latch.STARTS:
                        keyed.append(self.job(case, corner, code, start, latch.HOLD_MV))
        print(f"latch: {len(keyed)} runs at {latch.HOLD_MV} mV", flush=True)
        self.run(keyed)

    def scan_rounds(self):
        """Step the hold supply of each latch until its scan is complete."""
        step = 0
        while True:
            keyed = []
            for corner in self.corners:
                for code in self.codes:
                    supply = latch.scan_step(self.runs, corner.name, code)
                    if supply is not None:
                        keyed += [self.job("latch", corner, code, start, supply) for start in latch.STARTS]
            if not keyed:
                return
            step += 1
            print(f"latch: scan step {step}, {len(keyed) // 2} latches", flush=True)
            self.run(keyed)

    def report(self, results, table, notes):
        """Write the results, read them back and write the table of a scanned run."""
        names = [c.name for c in self.corners]
        processes = {}
        for corner in self.corners:
            processes.setdefault(corner.process, []).append(corner.name)
        latch.write_results(results, self.runs.values(), notes)
        notes, runs = latch.read_results(results)
        summaries = latch.summarise(runs, names, self.codes, scanned=self.scan)
        if self.scan:
            table.write_text(latch.table(summaries, names, self.codes, processes, notes))
        return summaries, processes


def describe(args):
    """Return the notes of a variant: what differs from the committed counts."""
    changes = []
    if args.pfet_width:
        changes.append(f"pfet fingers {args.pfet_width:g} um wide")
    if args.nfet_width:
        changes.append(f"nfet fingers {args.nfet_width:g} um wide")
    changes += [f"{cell}.{group}.{field} = {value}" for cell, group, field, value in args.count]
    if args.no_junctions:
        changes.append("no diffusion area or perimeter on any finger")
    if args.start:
        changes.append(f"start at {args.start[0]:g} and {args.start[1]:g} V")
    return ", ".join(changes) or "committed counts and widths"


def main(argv=None):
    args = arguments(argv)
    try:
        return run_study(args, argv)
    except (StudyError, CodeError, FingersError, SpiceError, netlist.LatchNetlistError, latch.LatchError,
            corner_file.CornerError) as error:
        print(f"latch: {error}", file=sys.stderr)
        return 1


def run_study(args, argv):
    """Run the study that `args` asks for and print its answer."""
    if args.table_only:
        return latch.main(["--results", str(RESULTS), "--table", str(TABLE),
                           "--limits", str(ROOT / corner_file.LIMITS)])

    started = time.monotonic()
    stamp = f"Date: {time.strftime('%Y-%m-%d %H:%M %Z')} at the start, git head {git_head()}"
    study = Study(args)
    print(f"latch: {len(study.corners)} corners, codes {', '.join(map(str, study.codes))}, "
          f"{describe(args)}, {WORKERS} workers", flush=True)

    # Hold at 150 mV, then scan the hold supply
    study.hold_round()
    if study.scan:
        study.scan_rounds()
    elapsed = time.monotonic() - started

    # Write the results and the table
    command = "python studies/latch/run.py" + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()
    notes = [
        "Generated by studies/latch/run.py; do not edit. Remake the table with --table-only.",
        f"Run: {command}",
        stamp,
        f"Variant: {describe(args)}",
        f"{study.count} ngspice runs on {WORKERS} workers in {elapsed:.0f} s",
    ]
    if args.variant:
        results, table = study.folder / "results.csv", study.folder / "table.rst"
    else:
        results, table = RESULTS, TABLE
    summaries, processes = study.report(results, table, notes)
    print(f"latch: wrote {results}" + (f" and {table}" if study.scan else ""), flush=True)

    # Print each corner and code, then the answer
    names = [c.name for c in study.corners]
    for (corner, code), row in summaries.items():
        cases = ", ".join(f"{case} {1000 * held.low:.1f}/{1000 * held.high:.1f} mV "
                          f"{'holds' if held.holds else 'fails'}" for case, held in row.held.items())
        lowest = f", lowest {row.lowest_mv} mV" if study.scan else ""
        print(f"latch: {corner} code {code}: {'resolves' if row.resolves else 'does not resolve'} "
              f"(high {row.high_after_resolve:.3f}, low {row.low_after_resolve:.3f}), {cases}{lowest}")
    answer = latch.pick(summaries, names, study.codes, processes)
    print(f"latch: codes at every corner: {', '.join(map(str, answer.every_corner)) or 'none'}")
    print(f"latch: best code {answer.best}, failing at {', '.join(answer.best_failing) or 'none'}")
    for process, codes in answer.by_process.items():
        print(f"latch: {process}: codes {', '.join(map(str, codes)) or 'none'}")
    print(f"latch: {study.count} ngspice runs in {elapsed:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
