"""Trim codes"""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from wimcells import codes as code_rules
from wimcells.sizing import evaluate, gates, search
from wimcells.sizing.circuit import Circuit

LARGEST_SERIES = max(search.DRIVE_SERIES)
WINDOW = (0.4, 0.6)
STRENGTH_CORNER = "tt_25"

# Ladder size and step
# One code keeps both switching points in the window over about a factor of 3
# of the strength ratio, so no step of the ladder is larger where the grid
# has a combination between its ends. MOST_CODES bounds the replicas.
LARGEST_STEP = 3.0
MOST_CODES = 16

# Pull-down counts of the ladder beyond the search's grid
# One nfet finger in N0 and N1 gives the strongest pull-up of all, which the
# extracted replica at sf needs to reach the window (doc/trim.rst).
LADDER_EXTRA_PARALLEL = (1,)


class TrimError(ValueError):
    """A trim table that breaks the rules of the codes."""


@dataclass(frozen=True)
class Code:
    """One code: active series fingers of P0 and P1, and parallel fingers of N0 and N1."""

    number: int
    series: int
    parallel: int
    ratio: float


def stack_current(kind, series, parallel, models, thermal, supply):
    """Return the on-current of `parallel` branches of `series` fingers from VDD to VSS."""
    gate = "VSS" if kind == "pfet" else "VDD"
    circuit = Circuit(fixed=["VDD", "VSS"], free=[])
    circuit.add_stack("stack", kind, "VDD", gate, "VSS", np.full(len(supply), series), parallel, series)
    voltages = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0})
    voltages = circuit.settle(voltages, models, thermal, supply)
    return -circuit.currents(voltages, models, thermal)[0][:, circuit.index["VDD"]]


def check(codes):
    """Stop on a code table whose strength is not monotonic or that repeats a code."""
    if not 1 <= len(codes) <= MOST_CODES:
        raise TrimError(f"{len(codes)} codes, expected 1 to {MOST_CODES}")
    if [code.number for code in codes] != list(range(len(codes))):
        raise TrimError("codes must be numbered 0, 1, 2 and on in their order")
    seen = set()
    for code in codes:
        if (code.series, code.parallel) in seen:
            raise TrimError(f"code {code.number} repeats the fingers of another code")
        seen.add((code.series, code.parallel))
    for before, after in zip(codes, codes[1:]):
        if not after.ratio < before.ratio:
            raise TrimError(f"code {after.number} is not weaker in its pull-up than code {before.number} "
                            f"({after.ratio:.4g} against {before.ratio:.4g})")
    return codes


def evenness(codes):
    """Return the spread of the code steps in the logarithm of the strength ratio."""
    steps = np.diff([math.log(code.ratio) for code in codes])
    return float(steps.max() - steps.min())


def inside(rise, fall):
    low, high = WINDOW
    return (rise >= low) & (rise <= high) & (fall >= low) & (fall <= high)


def series_points(series, parallel_choices, base, corners, fits):
    """Return switching points of each N0 and N1 count at one series count of P0 and P1."""
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(parallel_choices))
    parallel = evaluate.tile(list(parallel_choices), len(corners))
    counts = {"N0": parallel, "N1": parallel, "N2": base.feedback_parallel,
              "P0": series, "P1": series, "P2": base.feedback_series}
    slots = {"P0": series, "P1": series, "P2": base.feedback_series}
    rise, fall = evaluate.switching_points(counts, slots, models, thermal, supply)
    return dict(zip([(series, count) for count in parallel_choices], evaluate.per_case(len(corners), rise, fall)))


def combination_table(base, corners, fits, parallel_choices, workers=search.WORKERS, log=print):
    """Return strength ratios at the strength corner and switching points at every corner.

    Each combination is (series of P0 and P1, parallel of N0 and N1), with
    the base's feedback counts.
    """
    names = [corner.name for corner in corners]
    strength = corners[names.index(STRENGTH_CORNER)]
    # Take pull-up over pull-down strength: P0 and P1 in series against N0 and N1 in series
    # The pull-down stacks of every parallel count run in one batch, and each pull-up stack once.
    models, thermal, supply = evaluate.corner_batch([strength], fits, len(parallel_choices))
    down = stack_current("nfet", 2, np.array(parallel_choices, dtype=float), models, thermal, supply)
    models, thermal, supply = evaluate.corner_batch([strength], fits, 1)
    ratios = {}
    for series in range(1, LARGEST_SERIES + 1):
        up = stack_current("pfet", 2 * series, 1, models, thermal, supply)
        for parallel, current in zip(parallel_choices, down):
            ratios[(series, parallel)] = float((up / current)[0])

    # Sweep every combination at every corner, one series count a batch
    points = {}
    tasks = [(series, list(parallel_choices), base, corners, fits) for series in range(1, LARGEST_SERIES + 1)]
    for series, found in zip(range(1, LARGEST_SERIES + 1), search.run_tasks(series_points, tasks, workers)):
        points.update(found)
        log(f"trim: switching points with P0 = P1 = {series} series done", flush=True)
    return ratios, points


def ladder_parallel():
    """Return the parallel counts of N0 and N1 that the ladder may use, in rising order."""
    return tuple(sorted(set(LADDER_EXTRA_PARALLEL) | set(search.DRIVE_PARALLEL)))


def ladder(required, ratios, points, ends=False):
    """Return the codes of the trim ladder and the corners that some code puts inside the window.

    `required` lists the (series, parallel) combinations that the ladder must
    hold, one for each process's pick. Combinations are added while one puts
    a corner inside the window that no code covers yet, the largest gain
    first, then the fewest fingers. Then the largest step of the strength
    ratio is split while it exceeds LARGEST_STEP and the grid has a
    combination inside it, the one nearest its geometric middle. Codes are
    numbered in falling strength ratio, and no two share a ratio. With
    `ends`, the grid's strongest and weakest pull-up are codes as well,
    because the solver's window can miss a corner that an extracted replica
    reaches only there.
    """
    windows = {combo: inside(*points[combo]) for combo in ratios}
    chosen = sorted(set(required))
    if ends:
        strongest = max(ratios, key=lambda combo: (ratios[combo], combo))
        weakest = min(ratios, key=lambda combo: (ratios[combo], combo))
        chosen = sorted(set(chosen) | {strongest, weakest})
    if len({ratios[combo] for combo in chosen}) != len(chosen):
        raise TrimError("two required combinations have the same strength ratio")
    if len(chosen) > MOST_CODES:
        raise TrimError(f"{len(chosen)} processes need their own codes, more than {MOST_CODES}")

    def free(combo):
        return combo not in chosen and ratios[combo] not in {ratios[other] for other in chosen}

    def covered():
        found = np.zeros(len(next(iter(windows.values()))), dtype=bool)
        for combo in chosen:
            found |= windows[combo]
        return found

    # Add combinations that cover a corner no code covers yet
    while len(chosen) < MOST_CODES:
        missing = ~covered()
        gains = [(-int((windows[combo] & missing).sum()), sum(combo), combo) for combo in ratios if free(combo)]
        gains = [gain for gain in gains if gain[0] < 0]
        if not gains:
            break
        chosen.append(min(gains)[2])

    # Split steps larger than LARGEST_STEP
    blocked = set()
    while len(chosen) < MOST_CODES:
        order = sorted(chosen, key=lambda combo: -ratios[combo])
        steps = [(ratios[upper] / ratios[lower], upper, lower) for upper, lower in zip(order, order[1:])
                 if (upper, lower) not in blocked]
        if not steps:
            break
        step, upper, lower = max(steps)
        if step <= LARGEST_STEP:
            break
        middle = math.sqrt(ratios[upper] * ratios[lower])
        inner = [(abs(math.log(ratios[combo] / middle)), sum(combo), combo) for combo in ratios
                 if free(combo) and ratios[lower] < ratios[combo] < ratios[upper]]
        if not inner:
            blocked.add((upper, lower))
            continue
        chosen.append(min(inner)[2])

    order = sorted(chosen, key=lambda combo: (-ratios[combo], combo))
    codes = [Code(number, series, parallel, ratios[(series, parallel)])
             for number, (series, parallel) in enumerate(order)]
    check(codes)
    return codes, covered()


def default_code(codes):
    """Return the code that the cells are drawn at: the fewest pull-down fingers, then the lowest number.

    A code can only strap spares in, so the drawn code must have the fewest.
    """
    return min(codes, key=lambda code: (code.parallel, code.number))


def at_combination(shared, series, parallel):
    """Return a Candidate with the feedback counts of `shared` and the drive counts of one combination."""
    return search.Candidate(parallel, shared.feedback_parallel, series, shared.feedback_series,
                            shared.clocked_feedback_extra, shared.clocked_feedback_parallel)


def nand2_at(nand, base, code, codes):
    """Return the Nand2 of the counts that one code gives a candidate drawn at the default code."""
    _, counts = counts_at(nand, base, code, codes)
    return search.Nand2(counts["N0A"], counts["N1A"], counts["N2"], counts["P0A"], counts["P1A"], counts["P2"])


def counts_at(nand, base, code, codes):
    """Return the st_not and st_nand2 counts that one code gives, by the rule of wimcells.codes.

    The code bypasses as many series fingers of st_nand2's pull-up drive
    groups as of st_not's, never the last, and straps spares into its
    pull-down drive groups in the share of st_not's N0.
    """
    largest = max(other.series for other in codes)
    default_bypass = largest - base.drive_series
    bypass = largest - code.series
    strap = code.parallel - base.drive_parallel
    counts = {}
    for name, value in nand.counts().items():
        if name in code_rules.PULL_UP["st_nand2"]:
            drawn = value + default_bypass
            counts[name] = drawn - code_rules.bypassed(drawn, bypass)
        elif name in code_rules.PULL_DOWN["st_nand2"]:
            counts[name] = value + code_rules.strapped(value, base.drive_parallel, strap)
        else:
            counts[name] = value
    not_counts = dict(base.st_not(), N0=code.parallel, N1=code.parallel, P0=code.series, P1=code.series)
    return not_counts, counts


def nand2_code_figures(not_counts, counts, corners, fits, margin=search.MODEL_MARGIN):
    """Return the levels with the fitted models and with each type weakened, and the switching points."""
    slots = {name: counts[name] for name in ("P0A", "P0B", "P1A", "P1B", "P2")}
    not_slots = {name: not_counts[name] for name in ("P0", "P1", "P2")}
    # Solve the three model sets as one batch
    kinds = (None, "nfet", "pfet")
    models, thermal, supply = evaluate.corner_batch(corners, fits, 1)
    found = evaluate.st_nand2_levels(counts, slots, not_counts, not_slots, search.model_sets(models, kinds, margin),
                                     np.tile(thermal, len(kinds)), np.tile(supply, len(kinds)))
    figures = {}
    for number, kind in enumerate(kinds):
        part = slice(number * len(corners), (number + 1) * len(corners))
        figures[kind or "fitted"] = (found["chain_high"][part], found["chain_low"][part])
    figures["rise"], figures["fall"] = evaluate.st_nand2_switching_points(counts, slots, models, thermal, supply)
    return figures


def nand2_codes(nand, base, codes, corners, fits, margin=search.MODEL_MARGIN, workers=search.WORKERS, log=print):
    """Return, for every code, st_nand2's counts, chain levels and switching points at every corner."""
    table = {}
    tasks = [(*counts_at(nand, base, code, codes), corners, fits, margin) for code in codes]
    for code, task, found in zip(codes, tasks, search.run_tasks(nand2_code_figures, tasks, workers)):
        table[code.number] = dict(found, counts=task[1])
        log(f"trim: st_nand2 at code {code.number} done", flush=True)
    return table
