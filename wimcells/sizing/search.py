"""Finger search"""

import concurrent.futures
import itertools
from dataclasses import dataclass

import numpy as np

from wimcells.sizing import evaluate

# Candidate counts: N0 = N1 parallel, N2 parallel, P0 = P1 series, P2 series
DRIVE_PARALLEL = (2, 3, 4, 6, 8, 12, 16)
FEEDBACK_PARALLEL = (1, 2)
DRIVE_SERIES = (1, 2, 3, 4, 5, 6)
FEEDBACK_SERIES = (1, 2, 3, 4)

# Feedback of the clocked gates: extra P2 series fingers, and N2 parallel fingers
CLOCKED_FEEDBACK_EXTRA = (0, 2, 4)
CLOCKED_FEEDBACK_PARALLEL = (1, 2)

# The shielded pair of each clocked gate stands in for two pull-up series fingers
# PC1 and PC2 are one finger each, and the shunt PS one finger.
CUT_SERIES = 2
CUT_PARALLEL = 1
SHUNT_PARALLEL = 1

# Candidate counts of st_nand2, around the thesis's start (Section 2.4.3)
# N1 stays at or below N0 and P0 at or below P1, as the thesis prefers.
NAND2_DRIVE_PARALLEL = (6, 8, 12)
NAND2_INNER_PARALLEL = (4, 6, 8, 12)
NAND2_FEEDBACK_PARALLEL = (1, 2)
NAND2_OUTER_SERIES = (6, 8, 10, 12)
NAND2_INNER_SERIES = (8, 12, 16)
NAND2_FEEDBACK_SERIES = (3, 4)

# Corners where st_nand2 fails first; every candidate is screened there before the rest
NAND2_SCREEN = ("fs_50", "sf_0")

# Hold the chain's levels with each device type weakened this many times in turn.
# The extracted chain at fs, 50 C sits about 0.06 VDD below the solver's low
# level, from junctions and spares that the solver does not count.
MODEL_MARGIN = 2.0

# Solver processes, one thread each
WORKERS = 2

# Leakage per bit: the latch, its read NAND2 and the periphery's share, in st_not gates
LEAKAGE_LIMIT = 5e-9
GATES_PER_BIT = 5
LEAKAGE_CORNER = "tt_25"


@dataclass(frozen=True, order=True)
class Candidate:
    drive_parallel: int
    feedback_parallel: int
    drive_series: int
    feedback_series: int
    clocked_feedback_extra: int = 0
    clocked_feedback_parallel: int = 1

    def fingers(self):
        st_not = 2 * self.drive_parallel + self.feedback_parallel + 2 * self.drive_series + self.feedback_series
        clocked = sum(self.clocked().values()) + CUT_SERIES
        return st_not + 2 * clocked

    def st_not_key(self):
        return (self.drive_parallel, self.feedback_parallel, self.drive_series, self.feedback_series)

    def base(self):
        return Candidate(self.drive_parallel, self.feedback_parallel, self.drive_series, self.feedback_series)

    def st_not(self):
        return {"N0": self.drive_parallel, "N1": self.drive_parallel, "N2": self.feedback_parallel,
                "P0": self.drive_series, "P1": self.drive_series, "P2": self.feedback_series}

    def clocked(self):
        """Return the counts of the keeper and the writer, whose P0 gives way to the cut pair."""
        return dict(self.st_not(), P0=max(1, self.drive_series - CUT_SERIES),
                    N2=self.clocked_feedback_parallel, P2=self.feedback_series + self.clocked_feedback_extra,
                    NC=self.drive_parallel, PC1=CUT_PARALLEL, PC2=CUT_PARALLEL, PS=SHUNT_PARALLEL)


@dataclass(frozen=True, order=True)
class Nand2:
    """Counts of st_nand2: nfet groups in parallel fingers, pfet groups in series fingers."""

    drive_parallel: int
    inner_parallel: int
    feedback_parallel: int
    outer_series: int
    inner_series: int
    feedback_series: int

    def counts(self):
        return {"N0A": self.drive_parallel, "N0B": self.drive_parallel,
                "N1A": self.inner_parallel, "N1B": self.inner_parallel, "N2": self.feedback_parallel,
                "P0A": self.outer_series, "P0B": self.outer_series,
                "P1A": self.inner_series, "P1B": self.inner_series, "P2": self.feedback_series}

    def fingers(self):
        return sum(self.counts().values())

    def topology(self):
        return (self.outer_series, self.inner_series, self.feedback_series)

    @classmethod
    def from_st_not(cls, candidate, factor=1):
        """Return st_not's counts per input, with each series pair `factor` times as wide and long.

        A factor of 1 gives the NOT's counts for every input, and 2 the
        thesis's start: each nfet pair doubled in parallel and each pfet pair
        doubled in series.
        """
        return cls(factor * candidate.drive_parallel, factor * candidate.drive_parallel, candidate.feedback_parallel,
                   factor * candidate.drive_series, factor * candidate.drive_series, candidate.feedback_series)


@dataclass
class Result:
    candidate: Candidate
    not_high: np.ndarray
    not_low: np.ndarray
    latch_high: np.ndarray
    latch_low: np.ndarray
    leakage: float
    rise: np.ndarray = None
    fall: np.ndarray = None
    latch_current: float = None
    not_current: float = None

    def not_passes(self):
        return evaluate.levels_hold(self.not_high, self.not_low)

    def latch_corners(self):
        return (self.latch_high >= evaluate.BAND[1]) & (self.latch_low <= evaluate.BAND[0])

    def leakage_passes(self):
        return self.leakage <= LEAKAGE_LIMIT

    def centring(self):
        """Return the worst distance of a switching point from VDD/2 over the corners."""
        if self.rise is None or self.fall is None:
            raise ValueError(f"{self.candidate}: no switching points yet")
        points = np.concatenate([self.rise, self.fall])
        if np.any(np.isnan(points)):
            return np.inf
        return float(np.max(np.abs(points - 0.5)))

    def tier(self):
        """Return the hard part of the pick: levels, leakage and latch corners."""
        return (not self.not_passes(), not self.leakage_passes(), -int(self.latch_corners().sum()))

    def key(self):
        """Return the sort key of the pick: lowest first."""
        return self.tier() + (self.centring(), self.candidate.fingers(), self.candidate)


def candidates():
    """Return the st_not counts of the search, without clocked variants."""
    return [Candidate(*values) for values in
            itertools.product(DRIVE_PARALLEL, FEEDBACK_PARALLEL, DRIVE_SERIES, FEEDBACK_SERIES)]


def variants(base):
    """Return the clocked-gate variants of one st_not candidate."""
    return [Candidate(*base.st_not_key(), extra, parallel)
            for extra in CLOCKED_FEEDBACK_EXTRA for parallel in CLOCKED_FEEDBACK_PARALLEL]


def stack_counts(chosen, corners, part):
    """Return each group's counts as arrays over candidates x corners."""
    tables = [getattr(candidate, part)() for candidate in chosen]
    return {name: evaluate.tile([table[name] for table in tables], len(corners)) for name in tables[0]}


def slots_of(chosen):
    return {"P0": max(candidate.drive_series for candidate in chosen),
            "P1": max(candidate.drive_series for candidate in chosen),
            "P2": max(candidate.feedback_series for candidate in chosen)}


def clocked_slots_of(chosen):
    tables = [candidate.clocked() for candidate in chosen]
    return {name: max(table[name] for table in tables) for name in ("P0", "P1", "P2")}


def topologies(chosen, key):
    """Group candidates by their series counts, so that no batch needs straps."""
    groups = {}
    for candidate in chosen:
        groups.setdefault(key(candidate), []).append(candidate)
    return [groups[name] for name in sorted(groups)]


def st_not_topology(candidate):
    return (candidate.drive_series, candidate.feedback_series)


def latch_topology(candidate):
    return (candidate.drive_series, candidate.feedback_series, candidate.clocked_feedback_extra)


def weakened(models, kind, factor):
    """Return models with one device type's current divided by `factor`."""
    changed = {name: dict(table) for name, table in models.items()}
    changed[kind]["i_zero"] = changed[kind]["i_zero"] / factor
    return changed


def evaluate_st_not(chosen, corners, fits):
    """Return chain levels and supply current of st_not for one topology.

    The levels are the worst of the nominal models and of each device type
    weakened by MODEL_MARGIN; the current is the nominal one.
    """
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
    counts, slots = stack_counts(chosen, corners, "st_not"), slots_of(chosen)
    high, low, current = evaluate.st_not_levels(counts, slots, models, thermal, supply)
    for kind in ("nfet", "pfet"):
        weak_high, weak_low, _ = evaluate.st_not_levels(counts, slots, weakened(models, kind, MODEL_MARGIN),
                                                        thermal, supply)
        high = np.minimum(high, weak_high)
        low = np.maximum(low, weak_low)
    return evaluate.per_case(len(corners), high, low, current)


def evaluate_latch(chosen, corners, fits):
    """Return latch levels and hold current for one topology."""
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
    clocked = stack_counts(chosen, corners, "clocked")
    low, high, current = evaluate.latch_levels(
        stack_counts(chosen, corners, "st_not"), clocked, clocked, slots_of(chosen), models, thermal, supply,
        clocked_slots=clocked_slots_of(chosen))
    return evaluate.per_case(len(corners), high, low, current)


def run_groups(function, groups, corners, fits, workers, label, log):
    results = {}
    with concurrent.futures.ProcessPoolExecutor(workers) as executor:
        futures = [executor.submit(function, group, corners, fits) for group in groups]
        for number, (group, future) in enumerate(zip(groups, futures), 1):
            for candidate, values in zip(group, future.result()):
                results[candidate] = values
            log(f"search: {label} {number} of {len(groups)} done, {len(group)} candidates at {len(corners)} corners",
                flush=True)
    return results


def evaluate_all(chosen, corners, fits, workers=WORKERS, log=print):
    """Return a Result for each candidate and clocked variant whose st_not holds its levels.

    st_not comes first, at every corner. Only counts whose chain holds its
    levels everywhere go on to the latch, each with every clocked variant.
    """
    chains = run_groups(evaluate_st_not, topologies(chosen, st_not_topology), corners, fits, workers,
                        "st_not topology", log)
    holding = [candidate for candidate in chosen if evaluate.levels_hold(*chains[candidate][:2])]
    log(f"search: {len(holding)} of {len(chosen)} st_not candidates hold their levels at every corner", flush=True)
    latch_candidates = [variant for candidate in holding for variant in variants(candidate)]
    latches = run_groups(evaluate_latch, topologies(latch_candidates, latch_topology), corners, fits, workers,
                         "latch topology", log)
    leakage_column = [corner.name for corner in corners].index(LEAKAGE_CORNER)
    results = []
    for candidate in latch_candidates:
        high, low, not_current = chains[candidate.base()]
        latch_high, latch_low, latch_current = latches[candidate]
        leakage = latch_current[leakage_column] + GATES_PER_BIT * not_current[leakage_column]
        results.append(Result(candidate, high, low, latch_high, latch_low, float(leakage),
                              latch_current=float(latch_current[leakage_column]),
                              not_current=float(not_current[leakage_column])))
    return results


def switching_group(chosen, corners, fits, points=101):
    """Return rising and falling switching points of st_not for one topology."""
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
    rise, fall = evaluate.switching_points(stack_counts(chosen, corners, "st_not"), slots_of(chosen),
                                           models, thermal, supply, points=points)
    return evaluate.per_case(len(corners), rise, fall)


def add_switching_points(results, corners, fits, workers=WORKERS, log=print):
    """Add switching points to each result; clocked variants share their st_not's."""
    bases = sorted({result.candidate.base() for result in results})
    if not bases:
        return results
    points = run_groups(switching_group, topologies(bases, st_not_topology), corners, fits, workers,
                        "switching points of topology", log)
    for result in results:
        result.rise, result.fall = points[result.candidate.base()]
    return results


def pick(results):
    """Return the best result; the order of `results` never changes the pick."""
    if not results:
        raise ValueError("no candidates to pick from")
    return min(results, key=Result.key)


def finalists(results):
    """Return the results in the best tier of levels, leakage and latch corners."""
    best = min(result.tier() for result in results)
    return sorted((result for result in results if result.tier() == best), key=lambda result: result.candidate)


@dataclass
class Nand2Result:
    """Levels of one st_nand2 candidate: nominal, and the worst with each device type weakened."""

    candidate: Nand2
    high: np.ndarray
    low: np.ndarray
    margin_high: np.ndarray
    margin_low: np.ndarray
    leakage: float
    rise: dict = None
    fall: dict = None

    def nominal_corners(self):
        return (self.high >= evaluate.BAND[1]) & (self.low <= evaluate.BAND[0])

    def margin_corners(self):
        return (self.margin_high >= evaluate.BAND[1]) & (self.margin_low <= evaluate.BAND[0])

    def passes(self):
        return bool(self.margin_corners().all())

    def leakage_passes(self):
        return self.leakage <= LEAKAGE_LIMIT

    def centring(self):
        """Return the worst distance of a switching point of either input from VDD/2 over the corners."""
        if self.rise is None or self.fall is None:
            raise ValueError(f"{self.candidate}: no switching points yet")
        points = np.concatenate([self.rise["A"], self.rise["B"], self.fall["A"], self.fall["B"]])
        if np.any(np.isnan(points)):
            return np.inf
        return float(np.max(np.abs(points - 0.5)))

    def tier(self):
        """Return the hard part of the pick: leakage, corners held with the margin, corners held nominally."""
        return (not self.leakage_passes(), -int(self.margin_corners().sum()), -int(self.nominal_corners().sum()))

    def key(self):
        return self.tier() + (self.centring(), self.candidate.fingers(), self.candidate)


def nand2_candidates():
    """Return the st_nand2 counts of the search."""
    return [Nand2(*values) for values in itertools.product(
        NAND2_DRIVE_PARALLEL, NAND2_INNER_PARALLEL, NAND2_FEEDBACK_PARALLEL,
        NAND2_OUTER_SERIES, NAND2_INNER_SERIES, NAND2_FEEDBACK_SERIES)
        if values[1] <= values[0] and values[3] <= values[4]]


def nand2_counts(chosen, corners):
    tables = [candidate.counts() for candidate in chosen]
    return {name: evaluate.tile([table[name] for table in tables], len(corners)) for name in tables[0]}


def nand2_slots(chosen):
    return {name: max(candidate.counts()[name] for candidate in chosen) for name in ("P0A", "P0B", "P1A", "P1B", "P2")}


def evaluate_nand2(chosen, corners, fits, base, kinds=(None,)):
    """Return the chain levels and supply current of st_nand2 for one topology.

    The chain's st_not has the counts of `base`. `kinds` lists the model
    sets: None for the fitted models, or a device type weakened by
    MODEL_MARGIN; the levels are the worst over the sets and the current is
    that of the first set.
    """
    high = low = current = None
    for kind in kinds:
        models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
        if kind is not None:
            models = weakened(models, kind, MODEL_MARGIN)
        found = evaluate.st_nand2_levels(nand2_counts(chosen, corners), nand2_slots(chosen), base.st_not(),
                                         slots_of([base]), models, thermal, supply)
        if high is None:
            high, low, current = found["chain_high"], found["chain_low"], found["current"]
        else:
            high, low = np.minimum(high, found["chain_high"]), np.maximum(low, found["chain_low"])
    return evaluate.per_case(len(corners), high, low, current)


def run_nand2(chosen, corners, fits, base, kinds, workers, label, log):
    """Evaluate st_nand2 candidates by topology on the process pool; return {candidate: (high, low, current)}."""
    groups = topologies(chosen, Nand2.topology)
    results = {}
    with concurrent.futures.ProcessPoolExecutor(workers) as executor:
        futures = [executor.submit(evaluate_nand2, group, corners, fits, base, kinds) for group in groups]
        for number, (group, future) in enumerate(zip(groups, futures), 1):
            for candidate, values in zip(group, future.result()):
                results[candidate] = values
            log(f"search: st_nand2 {label} {number} of {len(groups)} done, {len(group)} candidates at "
                f"{len(corners)} corners", flush=True)
    return results


def evaluate_nand2_all(chosen, base_result, corners, fits, workers=WORKERS, log=print):
    """Return an Nand2Result for every st_nand2 candidate, with the chain's st_not at the picked counts.

    Every candidate is first solved with the fitted models at the screen
    corners. Those that hold there are solved at the other corners, and those
    that hold at every corner again with each device type weakened. A
    figure that was not solved stays NaN, which holds nothing.
    """
    base = base_result.candidate
    names = [corner.name for corner in corners]
    screen = [corner for corner in corners if corner.name in NAND2_SCREEN]
    rest = [corner for corner in corners if corner.name not in NAND2_SCREEN]
    blank = np.full(len(corners), np.nan)
    high = {candidate: blank.copy() for candidate in chosen}
    low = {candidate: blank.copy() for candidate in chosen}
    margin_high = {candidate: blank.copy() for candidate in chosen}
    margin_low = {candidate: blank.copy() for candidate in chosen}
    current = {candidate: blank.copy() for candidate in chosen}

    def store(found, part, into_high, into_low, into_current=None):
        columns = [names.index(corner.name) for corner in part]
        for candidate, (part_high, part_low, part_current) in found.items():
            into_high[candidate][columns] = part_high
            into_low[candidate][columns] = part_low
            if into_current is not None:
                into_current[candidate][columns] = part_current

    # Screen at the corners where st_nand2 fails first, then solve the rest
    store(run_nand2(chosen, screen, fits, base, (None,), workers, "screen topology", log), screen, high, low, current)
    holding = [candidate for candidate in chosen
               if evaluate.levels_hold(high[candidate][[names.index(c.name) for c in screen]],
                                       low[candidate][[names.index(c.name) for c in screen]])]
    log(f"search: {len(holding)} of {len(chosen)} st_nand2 candidates hold at {', '.join(NAND2_SCREEN)}", flush=True)
    if holding:
        store(run_nand2(holding, rest, fits, base, (None,), workers, "topology", log), rest, high, low, current)

    # Solve the candidates that hold everywhere with each device type weakened
    nominal = [candidate for candidate in holding if evaluate.levels_hold(high[candidate], low[candidate])]
    log(f"search: {len(nominal)} st_nand2 candidates hold at every corner with the fitted models", flush=True)
    if nominal:
        store(run_nand2(nominal, corners, fits, base, ("nfet", "pfet"), workers, "margin topology", log), corners,
              margin_high, margin_low)
    column = names.index(LEAKAGE_CORNER)
    results = []
    for candidate in chosen:
        leakage = (base_result.latch_current + (GATES_PER_BIT - 1) * base_result.not_current
                   + current[candidate][column])
        results.append(Nand2Result(candidate, high[candidate], low[candidate],
                                   np.minimum(high[candidate], margin_high[candidate]),
                                   np.maximum(low[candidate], margin_low[candidate]), float(leakage)))
    return results


def nand2_switching_group(chosen, corners, fits, points=101):
    """Return the switching points of st_nand2 for one topology, A swept and B swept."""
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
    rise, fall = evaluate.st_nand2_switching_points(nand2_counts(chosen, corners), nand2_slots(chosen), models,
                                                    thermal, supply, points=points)
    split = evaluate.per_case(len(corners), rise["A"], rise["B"], fall["A"], fall["B"])
    return [({"A": a, "B": b}, {"A": c, "B": d}) for a, b, c, d in split]


def add_nand2_switching_points(results, corners, fits, workers=WORKERS, log=print):
    """Add the switching points of both inputs to each st_nand2 result."""
    chosen = sorted({result.candidate for result in results})
    if not chosen:
        return results
    groups = topologies(chosen, Nand2.topology)
    points = {}
    with concurrent.futures.ProcessPoolExecutor(workers) as executor:
        futures = [executor.submit(nand2_switching_group, group, corners, fits) for group in groups]
        for number, (group, future) in enumerate(zip(groups, futures), 1):
            points.update(zip(group, future.result()))
            log(f"search: st_nand2 switching points of topology {number} of {len(groups)} done", flush=True)
    for result in results:
        result.rise, result.fall = points[result.candidate]
    return results


def pick_nand2(results):
    """Return the best st_nand2 result; the order of `results` never changes the pick."""
    if not results:
        raise ValueError("no st_nand2 candidates to pick from")
    return min(results, key=Nand2Result.key)


def nand2_finalists(results):
    """Return the st_nand2 results in the best tier of leakage and corners held."""
    best = min(result.tier() for result in results)
    return sorted((result for result in results if result.tier() == best), key=lambda result: result.candidate)
