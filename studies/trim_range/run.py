"""ST NOT trim range study"""

import itertools
import re
import string
import sys
import time
from dataclasses import dataclass
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]

# Import the shared runner from the checkout
sys.path.insert(0, str(ROOT))
from wimcells import ngspice  # noqa: E402

BUILD = ROOT / "build" / "studies" / "trim_range"
TEMPLATE = STUDY / "st_not_trim.sp"

CORNERS = (("fs", 25), ("fs", 50), ("sf", 0), ("tt", 25))
WINDOW = (0.4, 0.6)
WORKERS = 2

# Try 6 counts per corner in each search round
# Keep the batch apart from the worker count, so that the number of runs and
# each corner's tried count do not change with the number of workers.
BATCH = 6

FINGER_WIDTH = 0.42
FINGER_LENGTH = 0.35
FINGER_AREA = FINGER_WIDTH * FINGER_LENGTH

NFET_PARALLEL = range(1, 17)
PFET_SERIES = range(1, 9)
FEEDBACK = (1, 2)
CHECK_NFET_PARALLEL = 16

REVIEW_WIDTH_RATIO = 1500
REVIEW_NFET_AREA = 400

FIGURES = ("high_ratio", "low_ratio", "gain", "rise_ratio", "fall_ratio")
SWITCHING = ("rise_ratio", "fall_ratio")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Counts:
    nfet_parallel: int
    pfet_series: int
    nfet_feedback: int
    pfet_feedback: int

    def nfet_fingers(self):
        return 2 * self.nfet_parallel + self.nfet_feedback

    def pfet_fingers(self):
        return 2 * self.pfet_series + self.pfet_feedback

    def order(self):
        total = self.nfet_fingers() + self.pfet_fingers()
        return (total, self.nfet_fingers(), self.nfet_parallel,
                self.pfet_series, self.nfet_feedback, self.pfet_feedback)


def group(name, kind, parallel, series):
    """Return a subcircuit of parallel branches of series unit fingers."""
    lines = [f".subckt {name} d g s b"]
    for branch in range(parallel):
        nodes = ["d"] + [f"m{branch}_{step}" for step in range(1, series)] + ["s"]
        for step in range(series):
            lines.append(
                f"x{branch}_{step} {nodes[step]} g {nodes[step + 1]} b "
                f"sky130_fd_pr__{kind}_01v8_lvt w={FINGER_WIDTH} l={FINGER_LENGTH}")
    lines.append(".ends")
    return "\n".join(lines)


def deck(corner, temperature, counts):
    groups = [
        group("group_n0", "nfet", counts.nfet_parallel, 1),
        group("group_n1", "nfet", counts.nfet_parallel, 1),
        group("group_n2", "nfet", counts.nfet_feedback, 1),
        group("group_p0", "pfet", 1, counts.pfet_series),
        group("group_p1", "pfet", 1, counts.pfet_series),
        group("group_p2", "pfet", counts.pfet_feedback, 1),
    ]
    template = string.Template(TEMPLATE.read_text())
    return template.substitute(corner=corner, temperature=temperature,
                               groups="\n\n".join(groups))


def parse(text, label):
    """Return the printed figures; None marks a sweep in which Y never crossed VDD/2."""
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in FIGURES:
            found.setdefault(name, []).append(value)

    figures = {}
    for name in FIGURES:
        values = found.get(name, [])
        if len(values) != 1:
            raise RuntimeError(f"{label}: {name} printed {len(values)} times")
        if values[0] == "none" and name in SWITCHING:
            figures[name] = None
            continue
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise RuntimeError(f"{label}: {name} = {values[0]} is not a number") from None
    return figures


def simulate(runner, jobs):
    """Run (corner, temperature, counts) jobs on the runner; return their figures in order."""
    spice_jobs = []
    for corner, temperature, counts in jobs:
        label = (f"{corner} {temperature} C, N0=N1={counts.nfet_parallel} N2={counts.nfet_feedback} "
                 f"P0=P1={counts.pfet_series} P2={counts.pfet_feedback}")
        spice_jobs.append(ngspice.Job(label, deck(corner, temperature, counts)))
    results = runner.run(spice_jobs)
    return [parse(result.stdout, result.name) for result in results]


def passes(figures):
    low, high = WINDOW
    return all(figures[name] is not None and low <= figures[name] <= high
               for name in SWITCHING)


def candidates():
    """Return all counts, fewest fingers first, then fewest nfet fingers."""
    every = [Counts(*values) for values in
             itertools.product(NFET_PARALLEL, PFET_SERIES, FEEDBACK, FEEDBACK)]
    return sorted(every, key=Counts.order)


def ratio(value):
    return "none" if value is None else f"{value:.3f}"


def search(runner):
    """Search the counts of every corner in rounds of one batch per corner."""
    queue = {corner: candidates() for corner in CORNERS}
    tried = {corner: [] for corner in CORNERS}
    found = {}
    runs = 0

    while queue:
        # Take the next batch of every open corner
        batch = []
        for corner, remaining in queue.items():
            batch += [(corner, counts) for counts in remaining[:BATCH]]
            queue[corner] = remaining[BATCH:]
        jobs = [(name, temperature, counts) for (name, temperature), counts in batch]
        results = simulate(runner, jobs)
        runs += len(results)

        # Stop a corner at its first passing counts in search order
        for (corner, counts), figures in zip(batch, results):
            tried[corner].append((counts, figures))
        for corner in list(queue):
            hit = next(((counts, figures) for counts, figures in tried[corner]
                        if passes(figures)), None)
            if hit:
                found[corner] = hit
                del queue[corner]
            elif not queue[corner]:
                found[corner] = None
                del queue[corner]
        print(f"round done: {runs} runs, {len(found)} of {len(CORNERS)} corners settled",
              flush=True)

    return found, tried, runs


def check_nfet_width(runner, found):
    """Rerun the fs counts with 16 nfet fingers to see how much the nfets move the points."""
    jobs = []
    for corner in CORNERS:
        if corner[0] == "fs" and found[corner]:
            counts = found[corner][0]
            wide = Counts(CHECK_NFET_PARALLEL, counts.pfet_series,
                          counts.nfet_feedback, counts.pfet_feedback)
            jobs.append((corner[0], corner[1], wide))
    return jobs, simulate(runner, jobs)


def main():
    started = time.monotonic()
    BUILD.mkdir(parents=True, exist_ok=True)
    print(f"ST NOT trim range study, window {WINDOW[0]} to {WINDOW[1]} VDD, "
          f"{len(candidates())} counts per corner", flush=True)

    # Search the counts, then check the nfet width
    runner = ngspice.Runner(BUILD, WORKERS)
    found, tried, runs = search(runner)
    check_jobs, check_results = check_nfet_width(runner, found)
    runs += len(check_jobs)

    # Print the counts per corner
    print()
    print("corner    N0,N1  N2  P0,P1  P2  rise   fall   high   low    gain    nfet um2  total um2  tried")
    for corner in CORNERS:
        name = f"{corner[0]} {corner[1]} C"
        if not found[corner]:
            print(f"{name:<9} no counts inside the window ({len(tried[corner])} tried)")
            continue
        counts, figures = found[corner]
        nfet_area = counts.nfet_fingers() * FINGER_AREA
        total_area = (counts.nfet_fingers() + counts.pfet_fingers()) * FINGER_AREA
        print(f"{name:<9} {counts.nfet_parallel:>5}  {counts.nfet_feedback:>2}  "
              f"{counts.pfet_series:>5}  {counts.pfet_feedback:>2}  "
              f"{ratio(figures['rise_ratio'])}  {ratio(figures['fall_ratio'])}  "
              f"{figures['high_ratio']:.3f}  {figures['low_ratio']:.3f}  "
              f"{figures['gain']:>6.2f}  {nfet_area:>8.3f}  {total_area:>9.3f}  "
              f"{len(tried[corner]):>5}")

    # Print the nfet width check at fs
    print()
    print("corner    N0,N1  N2  P0,P1  P2  rise   fall   high   low    gain")
    for (name, temperature, counts), figures in zip(check_jobs, check_results):
        label = f"{name} {temperature} C"
        print(f"{label:<9} {counts.nfet_parallel:>5}  {counts.nfet_feedback:>2}  "
              f"{counts.pfet_series:>5}  {counts.pfet_feedback:>2}  "
              f"{ratio(figures['rise_ratio'])}  {ratio(figures['fall_ratio'])}  "
              f"{figures['high_ratio']:.3f}  {figures['low_ratio']:.3f}  {figures['gain']:>6.2f}")

    # Compare the fs counts with the review
    print()
    for corner in CORNERS:
        if corner[0] != "fs" or not found[corner]:
            continue
        counts = found[corner][0]
        width_ratio = counts.nfet_parallel * counts.pfet_series
        nfet_area = counts.nfet_fingers() * FINGER_AREA
        print(f"{corner[0]} {corner[1]} C: nfet to pfet W/L ratio {width_ratio} "
              f"(review: {REVIEW_WIDTH_RATIO}), nfet gate area {nfet_area:.3f} um2 "
              f"(review: over {REVIEW_NFET_AREA} um2)")

    print()
    print(f"{runs} ngspice runs on {WORKERS} workers in {time.monotonic() - started:.0f} s")
    return 0 if all(found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
