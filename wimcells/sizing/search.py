"""Finger search"""

import concurrent.futures
import itertools
import math
from dataclasses import dataclass

import numpy as np

from wimcells.replicas import worker_count
from wimcells.sizing import circuit, evaluate

# Candidate counts: N0 = N1 parallel, N2 parallel, P0 = P1 series, P2 series
# The drive counts of every process come from one grid, so that the trim
# ladder can reach each process's counts with metal alone.
# N2 of 2 and P2 of 2 or 3 never won a process in a run over the wider grid
# (doc/sizing.rst), and dropping them keeps make sizing inside the CI budget.
DRIVE_PARALLEL = (2, 3, 4, 6, 8, 12, 16)
FEEDBACK_PARALLEL = (1,)
DRIVE_SERIES = (1, 2, 3, 4, 5, 6, 7, 8)
FEEDBACK_SERIES = (4, 6, 8)

# Feedback of the clocked gates: extra P2 series fingers, and N2 parallel fingers
CLOCKED_FEEDBACK_EXTRA = (0,)
CLOCKED_FEEDBACK_PARALLEL = (1,)

# The shielded pair of each clocked gate stands in for two pull-up series fingers
# PC1 and PC2 are one finger each. The shunts are single branches of series
# fingers. The keeper's PS is off while the keeper drives, so it is a long
# chain (R15). The write driver's PS and NS are gated by the node that they
# protect and must pull the pair's middle to the far rail, so they stay
# single fingers; a chain there let a stored 0 at fs rise to 0.38 VDD in the solver.
CUT_SERIES = 2
CUT_PARALLEL = 1
SHUNT_SERIES = 8
WRITER_SHUNT_SERIES = 1
NFET_SHUNT_SERIES = 1

# Round a process's margin down to this share of VDD before the pick compares it
# Finer margins would pick the widest counts of the grid for a gain of a few mV.
MARGIN_STEP = 0.01

# Count a margin only up to this share of VDD, levels at 0.10 and 0.90 VDD with a type weakened
# Past it the levels sit near the rails, and the switching points decide.
MARGIN_ENOUGH = 0.15

# Candidate counts of st_nand2, around the thesis's start (Section 2.4.3)
# N1 stays at or below N0 and P0 at or below P1, as the thesis prefers. The
# nfet counts are multiples of st_not's N0 at the drawn code, because every
# code straps spares into them in that share.
NAND2_DRIVE_FACTORS = (1, 1.5, 2, 3)
NAND2_INNER_FACTORS = (1, 1.5, 2, 3)
# A run over N2 of 1 or 2 and P2 of 3 or 4 picked N2 = 1 and P2 = 4, the
# shared feedback of st_not; the grid keeps those to fit the CI budget.
NAND2_FEEDBACK_PARALLEL = (1,)
NAND2_OUTER_SERIES = (6, 8, 10, 12)
NAND2_INNER_SERIES = (8, 12, 16)
NAND2_FEEDBACK_SERIES = (4,)

# Hold the chain's levels with each device type weakened this many times in turn.
# The extracted chain at fs, 50 C sits about 0.06 VDD below the solver's low
# level, from junctions and spares that the solver does not count.
MODEL_MARGIN = 2.0

# Solver processes, one thread each, on every core that this process may use
# WIMCELLS_WORKERS changes only the run time, because every batch is solved alike
# in any process. With one, the solver runs in this process. The replica
# sweeps take their pool from the same count.
WORKERS = worker_count()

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
        return sum(self.st_not().values()) + sum(self.keeper().values()) + sum(self.writer().values())

    def st_not_key(self):
        return (self.drive_parallel, self.feedback_parallel, self.drive_series, self.feedback_series)

    def base(self):
        return Candidate(self.drive_parallel, self.feedback_parallel, self.drive_series, self.feedback_series)

    def st_not(self):
        return {"N0": self.drive_parallel, "N1": self.drive_parallel, "N2": self.feedback_parallel,
                "P0": self.drive_series, "P1": self.drive_series, "P2": self.feedback_series}

    def feedback(self):
        """Return the counts that every code of the trim ladder shares."""
        return (self.feedback_parallel, self.feedback_series, self.clocked_feedback_extra,
                self.clocked_feedback_parallel)

    def clocked(self):
        """Return the groups that the keeper and the writer share; P0 gives way to the cut pair."""
        return dict(self.st_not(), P0=max(1, self.drive_series - CUT_SERIES),
                    N2=self.clocked_feedback_parallel, P2=self.feedback_series + self.clocked_feedback_extra,
                    PC1=CUT_PARALLEL, PC2=CUT_PARALLEL, PS=SHUNT_SERIES)

    def keeper(self):
        """Return the keeper's counts: a single nfet cut NC."""
        return dict(self.clocked(), NC=self.drive_parallel)

    def writer(self):
        """Return the write driver's counts: the nfet cut pair NC1 and NC2 with its shunt NS."""
        return dict(self.clocked(), PS=WRITER_SHUNT_SERIES, NC1=self.drive_parallel, NC2=self.drive_parallel,
                    NS=NFET_SHUNT_SERIES)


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

    def latch_corners(self):
        return (self.latch_high >= evaluate.BAND[1]) & (self.latch_low <= evaluate.BAND[0])

    def leakage_passes(self):
        return self.leakage <= LEAKAGE_LIMIT

    def margin(self, columns):
        """Return the worst distance of a chain or latch level inside its band at these corners, as a share of VDD.

        The chain's levels are those with each device type weakened, so a
        margin of 0 or more means that the levels hold with the search's margin.
        An unsettled level gives minus infinity.
        """
        values = np.concatenate([self.not_high[columns] - evaluate.BAND[1], evaluate.BAND[0] - self.not_low[columns],
                                 self.latch_high[columns] - evaluate.BAND[1],
                                 evaluate.BAND[0] - self.latch_low[columns]])
        if np.any(np.isnan(values)):
            return -np.inf
        return float(values.min())

    def process_tier(self, columns, leakage=False):
        """Return the hard part of a process's pick: levels and latch at its corners, and leakage where it applies."""
        holds = evaluate.levels_hold(self.not_high[columns], self.not_low[columns])
        return (not holds, leakage and not self.leakage_passes(), -int(self.latch_corners()[columns].sum()))

    def process_rank(self, columns, leakage=False):
        """Return the part of a process's pick that needs no switching points: tier and margin in steps."""
        return self.process_tier(columns, leakage) + (-margin_steps(self.margin(columns)),)

    def process_key(self, columns, leakage=False):
        """Return the sort key of a process's pick: tier, margin in steps, centring, fingers."""
        return self.process_rank(columns, leakage) + (self.centring_at(columns), self.candidate.fingers(),
                                                      self.candidate)

    def centring_at(self, columns):
        """Return the worst distance of a switching point from VDD/2 at these corners."""
        if self.rise is None or self.fall is None:
            raise ValueError(f"{self.candidate}: no switching points yet")
        points = np.concatenate([self.rise[columns], self.fall[columns]])
        if np.any(np.isnan(points)):
            return np.inf
        return float(np.max(np.abs(points - 0.5)))

    def works_at(self, columns):
        """Return whether the chain holds with the margin and the latch holds at every one of these corners."""
        return self.process_tier(columns)[:1] == (False,) and bool(self.latch_corners()[columns].all())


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
    tables = [candidate.keeper() for candidate in chosen] + [candidate.writer() for candidate in chosen]
    return {name: max(table.get(name, 1) for table in tables) for name in ("P0", "P1", "P2", "PS", "NS")}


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


def model_sets(models, kinds, margin=MODEL_MARGIN):
    """Return the models of every set in `kinds` one after the other: None for the fitted models, or a type weakened."""
    sets = [models if kind is None else weakened(models, kind, margin) for kind in kinds]
    return {kind: {name: np.concatenate([table[kind][name] for table in sets]) for name in models[kind]}
            for kind in models}


def evaluate_st_not(chosen, corners, fits):
    """Return chain levels and supply current of st_not for one topology.

    The levels are the worst of the nominal models and of each device type
    weakened by MODEL_MARGIN; the current is the nominal one. The three
    model sets run as one batch.
    """
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
    counts = evaluate.repeated_counts(stack_counts(chosen, corners, "st_not"), 3)
    high, low, current = evaluate.st_not_levels(counts, slots_of(chosen), model_sets(models, (None, "nfet", "pfet")),
                                                np.tile(thermal, 3), np.tile(supply, 3))
    cases = len(supply)
    high = np.min(high.reshape(3, cases), axis=0)
    low = np.max(low.reshape(3, cases), axis=0)
    return evaluate.per_case(len(corners), high, low, current[:cases])


def evaluate_latch(chosen, corners, fits):
    """Return latch levels and hold current for one topology."""
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
    low, high, current = evaluate.latch_levels(
        stack_counts(chosen, corners, "st_not"), stack_counts(chosen, corners, "keeper"),
        stack_counts(chosen, corners, "writer"), slots_of(chosen), models, thermal, supply,
        clocked_slots=clocked_slots_of(chosen))
    return evaluate.per_case(len(corners), high, low, current)


# Cases of the search that did not settle, by reason, summed over every worker
UNSETTLED = dict.fromkeys(circuit.TALLY, 0)


def counted(function, *task):
    """Return function(*task) and the cases that it left unsettled, by reason."""
    before = dict(circuit.TALLY)
    result = function(*task)
    return result, {reason: circuit.TALLY[reason] - before[reason] for reason in before}


class SettleError(RuntimeError):
    """A search that left a case unsettled."""


def unsettled_figures(results, corners):
    """Return a line for every st_not or latch figure of the search that did not settle."""
    lines = []
    for result in results:
        for name in ("not_high", "not_low", "latch_high", "latch_low"):
            for column in np.flatnonzero(np.isnan(getattr(result, name))):
                lines.append(f"{result.candidate}: {name} at {corners[column].name}")
    return lines


def require_settled(results, corners, log=print):
    """Print how many cases of the search did not settle and why; raise SettleError if any did.

    Every unsettled case stops the search, not only one that decides a pick,
    a ladder code or an `inside` flag, so that no table rests on a case
    that ran out of iterations.
    """
    total = sum(UNSETTLED.values())
    log(f"search: {total} cases did not settle: {UNSETTLED['iterations']} ran out of iterations, "
        f"{UNSETTLED['growing']} kept a growing mode after {circuit.PUSH_LIMIT} pushes, "
        f"{UNSETTLED['floating']} had a node that nothing conducts to", flush=True)
    if total:
        lines = unsettled_figures(results, corners)
        raise SettleError(f"{total} cases of the search did not settle, so no table is written; "
                          f"figures without a value: " + ("; ".join(lines) if lines else "none of st_not or the latch"))


def run_tasks(function, tasks, workers=None, costs=None):
    """Return function(*task) for every task, in the order of `tasks`, from `workers` processes or from this one.

    Each task is one batch, solved alike in any process, so the worker count
    changes only the run time. Tasks start in falling order of `costs`, so
    that the longest do not come last.
    """
    workers = min(workers or WORKERS, len(tasks))
    if workers <= 1:
        found = [counted(function, *task) for task in tasks]
    else:
        order = sorted(range(len(tasks)), key=lambda number: -costs[number]) if costs else range(len(tasks))
        found = [None] * len(tasks)
        with concurrent.futures.ProcessPoolExecutor(workers) as executor:
            futures = {number: executor.submit(counted, function, *tasks[number]) for number in order}
            for number, future in futures.items():
                found[number] = future.result()

    # Add up the unsettled cases of every task
    for _, tally in found:
        for reason, count in tally.items():
            UNSETTLED[reason] += count
    return [result for result, _ in found]


def run_groups(function, groups, corners, fits, workers, label, log):
    """Evaluate groups of candidates of one topology each on the process pool; return {candidate: figures}.

    A group's cost is taken as its candidates times its series fingers.
    """
    results = {}
    tasks = [(group, corners, fits) for group in groups]
    costs = [len(group) * (group[0].drive_series + group[0].feedback_series) for group in groups]
    for group, found in zip(groups, run_tasks(function, tasks, workers, costs)):
        for candidate, values in zip(group, found):
            results[candidate] = values
    log(f"search: {label} done, {len(groups)} topologies, {sum(len(group) for group in groups)} candidates at "
        f"{len(corners)} corners", flush=True)
    return results


def margin_steps(margin):
    """Return a margin as whole steps of MARGIN_STEP, at most MARGIN_ENOUGH; minus infinity for none."""
    if not np.isfinite(margin):
        return -np.inf
    return min(np.floor(margin / MARGIN_STEP + 1e-9), np.floor(MARGIN_ENOUGH / MARGIN_STEP + 1e-9))


def process_columns(corners):
    """Return {process: [column of each of its corners]}, in the order of the corners."""
    columns = {}
    for column, corner in enumerate(corners):
        columns.setdefault(corner.process, []).append(column)
    return columns


def evaluate_all(chosen, corners, fits, workers=WORKERS, log=print):
    """Return a Result for each candidate and clocked variant whose st_not holds at some process.

    st_not comes first, at every corner. Only counts whose chain holds its
    levels at every corner of at least one process go on to the latch, each
    with every clocked variant.
    """
    chains = run_groups(evaluate_st_not, topologies(chosen, st_not_topology), corners, fits, workers,
                        "st_not chains", log)
    processes = process_columns(corners)
    holding = [candidate for candidate in chosen
               if any(evaluate.levels_hold(chains[candidate][0][columns], chains[candidate][1][columns])
                      for columns in processes.values())]
    log(f"search: {len(holding)} of {len(chosen)} st_not candidates hold their levels at every corner of "
        f"some process", flush=True)
    latch_candidates = [variant for candidate in holding for variant in variants(candidate)]
    latches = run_groups(evaluate_latch, topologies(latch_candidates, latch_topology), corners, fits, workers,
                         "latches", log)
    leakage_column = [corner.name for corner in corners].index(LEAKAGE_CORNER)
    results = []
    for candidate in latch_candidates:
        high, low, not_current = chains[candidate.base()]
        latch_high, latch_low, latch_current = latches[candidate]
        leakage = latch_current[leakage_column] + GATES_PER_BIT * not_current[leakage_column]
        results.append(Result(candidate, high, low, latch_high, latch_low, float(leakage)))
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
                        "switching points", log)
    for result in results:
        result.rise, result.fall = points[result.candidate.base()]
    return results


def nand2_candidates(drive_parallel):
    """Return the st_nand2 counts of the search, with nfet counts scaled from st_not's N0 of `drive_parallel`."""
    drive = sorted({math.ceil(factor * drive_parallel) for factor in NAND2_DRIVE_FACTORS})
    inner = sorted({math.ceil(factor * drive_parallel) for factor in NAND2_INNER_FACTORS})
    return [Nand2(*values) for values in itertools.product(
        drive, inner, NAND2_FEEDBACK_PARALLEL, NAND2_OUTER_SERIES, NAND2_INNER_SERIES, NAND2_FEEDBACK_SERIES)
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
    that of the first set. The sets run as one batch.
    """
    models, thermal, supply = evaluate.corner_batch(corners, fits, len(chosen))
    sets = len(kinds)
    found = evaluate.st_nand2_levels(evaluate.repeated_counts(nand2_counts(chosen, corners), sets),
                                     nand2_slots(chosen), base.st_not(), slots_of([base]),
                                     model_sets(models, kinds), np.tile(thermal, sets), np.tile(supply, sets))
    cases = len(supply)
    high = np.min(found["chain_high"].reshape(sets, cases), axis=0)
    low = np.max(found["chain_low"].reshape(sets, cases), axis=0)
    return evaluate.per_case(len(corners), high, low, found["current"][:cases])


def nand2_tasks(chosen, corners, fits, base, kinds):
    """Return the tasks of evaluate_nand2 for candidates grouped by topology, their groups and their costs."""
    groups = topologies(chosen, Nand2.topology)
    tasks = [(group, corners, fits, base, kinds) for group in groups]
    costs = [len(group) * len(corners) * len(kinds) * sum(group[0].topology()) for group in groups]
    return tasks, groups, costs


def process_finalists(results, columns, leakage=False):
    """Return the results in the best tier and margin step of one process."""
    if not results:
        raise ValueError("no candidates to pick from")
    best = min(result.process_rank(columns, leakage) for result in results)
    return [result for result in results if result.process_rank(columns, leakage) == best]


def pick_for(results, columns, leakage=False):
    """Return the best result at one process; the order of `results` never changes the pick."""
    if not results:
        raise ValueError("no candidates to pick from")
    return min(results, key=lambda result: result.process_key(columns, leakage))


def process_picks(results, corners):
    """Return {process: result}, each process picked at its own corners.

    The leakage per bit counts only at the process of LEAKAGE_CORNER.
    """
    leakage_process = next(corner.process for corner in corners if corner.name == LEAKAGE_CORNER)
    return {process: pick_for(results, columns, process == leakage_process)
            for process, columns in process_columns(corners).items()}


def feedback_key(picks, corners):
    """Return the sort key of one shared feedback set from its processes' picks: lowest first.

    It counts the processes at which the pick works, then takes the worst
    margin step over the processes, then the most fingers of any pick.
    """
    processes = process_columns(corners)
    working = sum(picks[process].works_at(columns) for process, columns in processes.items())
    margins = [picks[process].margin(columns) for process, columns in processes.items()]
    steps = margin_steps(min(margins))
    fingers = max(pick.candidate.fingers() for pick in picks.values())
    return (-working, -steps, fingers, min(pick.candidate.feedback() for pick in picks.values()))


def by_feedback(results):
    """Group results by the counts that every code shares."""
    groups = {}
    for result in results:
        groups.setdefault(result.candidate.feedback(), []).append(result)
    return groups


def choose_feedback(results, corners, fits, workers=WORKERS, log=print):
    """Return the shared feedback counts and {process: result} of the best feedback set.

    Each feedback set gets its own pick at every process. Switching points
    are solved only for the results that can still win at some process.
    """
    processes = process_columns(corners)
    leakage_process = next(corner.process for corner in corners if corner.name == LEAKAGE_CORNER)
    groups = by_feedback(results)
    finalists = set()
    for members in groups.values():
        for process, columns in processes.items():
            finalists.update(id(result) for result in process_finalists(members, columns,
                                                                        process == leakage_process))
    add_switching_points([result for result in results if id(result) in finalists], corners, fits, workers, log)
    best = None
    for feedback, members in sorted(groups.items()):
        candidates = [result for result in members if id(result) in finalists]
        picks = process_picks(candidates, corners)
        key = feedback_key(picks, corners)
        if best is None or key < best[0]:
            best = (key, feedback, picks)
    log(f"search: shared feedback {best[1]}, picks work at {-best[0][0]} of {len(processes)} processes", flush=True)
    return best[1], best[2]


@dataclass
class Nand2Process:
    """Levels of one st_nand2 candidate at each process's code: the worst of all three model sets."""

    candidate: Nand2
    margin_high: dict
    margin_low: dict
    nominal: dict

    def holds(self, process):
        return evaluate.levels_hold(self.margin_high[process], self.margin_low[process])

    def margin(self, process):
        values = np.concatenate([self.margin_high[process] - evaluate.BAND[1],
                                 evaluate.BAND[0] - self.margin_low[process]])
        return -np.inf if np.any(np.isnan(values)) else float(values.min())

    def key(self):
        """Return the sort key of the pick: processes held with the margin, held nominally, worst margin, fingers."""
        processes = sorted(self.margin_high)
        steps = margin_steps(min(self.margin(process) for process in processes))
        return (-sum(self.holds(process) for process in processes), -sum(self.nominal[process] for process in processes),
                -steps, self.candidate.fingers(), self.candidate)


def evaluate_nand2_processes(chosen, at_code, bases, corners, workers=WORKERS, fits=None, log=print):
    """Return an Nand2Process for every st_nand2 candidate, solved at each process's code and corners.

    `at_code` maps each process to {candidate: Nand2 at the process's code},
    and `bases` each process to the Candidate of st_not at that code. Each
    process first solves every candidate with the fitted models, then those
    that hold with each device type weakened.
    """
    processes = process_columns(corners)
    parts = {process: [corners[column] for column in columns] for process, columns in processes.items()}
    unique = {process: sorted(set(at_code[process].values())) for process in processes}

    def solve(chosen_by_process, kinds, label):
        # Solve every process's topologies on one pool, so that no process waits for the last of another
        tasks, owners, costs = [], [], []
        for process, nands in chosen_by_process.items():
            found = nand2_tasks(nands, parts[process], fits, bases[process], kinds)
            tasks += found[0]
            owners += [(process, group) for group in found[1]]
            costs += found[2]
        results = {process: {} for process in chosen_by_process}
        for (process, group), values in zip(owners, run_tasks(evaluate_nand2, tasks, workers, costs)):
            results[process].update(zip(group, values))
        log(f"search: st_nand2 {label} done, {len(tasks)} topologies at {len(chosen_by_process)} processes",
            flush=True)
        return results

    # Solve every candidate with the fitted models, then those that hold with each type weakened
    fitted = solve(unique, (None,), "with the fitted models")
    holding = {}
    for process in processes:
        holding[process] = [nand for nand in unique[process]
                            if evaluate.levels_hold(fitted[process][nand][0], fitted[process][nand][1])]
        log(f"search: {len(holding[process])} of {len(unique[process])} st_nand2 candidates hold at {process} "
            f"with the fitted models", flush=True)
    weak = solve({process: nands for process, nands in holding.items() if nands}, ("nfet", "pfet"),
                 "with each type weakened")

    margin_high, margin_low, nominal = {}, {}, {}
    for process, part in parts.items():
        blank = np.full(len(part), np.nan)
        for candidate in chosen:
            nand = at_code[process][candidate]
            high, low, _ = fitted[process][nand]
            found = weak.get(process, {})
            weak_high, weak_low = found[nand][:2] if nand in found else (blank, blank)
            margin_high.setdefault(candidate, {})[process] = np.minimum(high, weak_high)
            margin_low.setdefault(candidate, {})[process] = np.maximum(low, weak_low)
            nominal.setdefault(candidate, {})[process] = evaluate.levels_hold(high, low)
    return [Nand2Process(candidate, margin_high[candidate], margin_low[candidate], nominal[candidate])
            for candidate in chosen]


def pick_nand2_processes(results):
    """Return the best st_nand2 over the processes; the order of `results` never changes the pick."""
    if not results:
        raise ValueError("no st_nand2 candidates to pick from")
    return min(results, key=Nand2Process.key)
