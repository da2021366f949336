"""Solver batches and workers"""

import numpy as np
import pytest

from conftest import ROOT
from wimcells.sizing import circuit, evaluate, models, search

# Corners of the small runs: the typical one, and the two where the latch settles slowest
CORNERS = ("tt_25", "sf_0", "fs_50")

# Iteration limit that stops some latch cases of the small runs before they settle
SHORT_LIMIT = 60


@pytest.fixture(scope="module")
def fitted():
    corners, fits, _ = models.load(ROOT / "sizing" / "fit.toml")
    return [corner for corner in corners if corner.name in CORNERS], fits


def same(first, second):
    """Return whether two nested results are equal in every bit, NaN equal to NaN."""
    if isinstance(first, dict):
        return first.keys() == second.keys() and all(same(first[key], second[key]) for key in first)
    if isinstance(first, (list, tuple)):
        return len(first) == len(second) and all(same(a, b) for a, b in zip(first, second))
    if isinstance(first, search.Candidate):
        return first == second
    return np.array_equal(np.asarray(first), np.asarray(second), equal_nan=True)


def test_one_worker_and_two_give_the_same_figures(fitted):
    corners, fits = fitted
    chosen = [search.Candidate(2, 1, 1, 4), search.Candidate(3, 1, 1, 4), search.Candidate(2, 1, 2, 4)]
    found = {}
    for workers in (1, 2):
        print(f"solving {len(chosen)} candidates at {len(corners)} corners with {workers} workers")
        results = search.evaluate_all(chosen, corners, fits, workers=workers)
        search.add_switching_points(results, corners, fits, workers=workers)
        found[workers] = [(result.candidate, result.not_high, result.not_low, result.latch_high, result.latch_low,
                           result.leakage, result.rise, result.fall) for result in results]
    assert same(found[1], found[2])


@pytest.mark.parametrize("limit", [None, SHORT_LIMIT])
def test_latch_figures_do_not_depend_on_the_batch(fitted, monkeypatch, limit):
    # Solve two candidates of one topology together and each alone
    corners, fits = fitted
    if limit is not None:
        monkeypatch.setattr(circuit, "ITERATION_LIMIT", limit)
    pair = [search.Candidate(2, 1, 1, 4), search.Candidate(3, 1, 1, 4)]
    print(f"solving the latch of two candidates together and apart, limit {limit or circuit.ITERATION_LIMIT}")
    together = search.evaluate_latch(pair, corners, fits)
    apart = [search.evaluate_latch([candidate], corners, fits)[0] for candidate in pair]
    assert same(together, apart)

    # Show that the short limit stops some cases and not all, and the full limit none
    stopped = [np.isnan(figures[0]) for figures in together]
    print(f"cases stopped at the limit: {[list(found) for found in stopped]}")
    if limit is None:
        assert not any(found.any() for found in stopped)
    else:
        assert any(found.any() for found in stopped) and not all(found.all() for found in stopped)


def test_model_sets_in_one_batch_give_the_chain_of_each_set(fitted):
    corners, fits = fitted
    chosen = [search.Candidate(2, 1, 1, 4)]
    print("solving the st_not chain with three model sets in one batch and one at a time")
    high, low, current = search.evaluate_st_not(chosen, corners, fits)[0]
    table, thermal, supply = evaluate.corner_batch(corners, fits, 1)
    counts, slots = search.stack_counts(chosen, corners, "st_not"), search.slots_of(chosen)
    levels = [evaluate.st_not_levels(counts, slots, table if kind is None else search.weakened(table, kind, 2.0),
                                     thermal, supply) for kind in (None, "nfet", "pfet")]
    assert same(high, np.min([level[0] for level in levels], axis=0))
    assert same(low, np.max([level[1] for level in levels], axis=0))
    assert same(current, levels[0][2])


@pytest.mark.parametrize("costs", [None, [1, 3, 2], [3, 2, 1]])
def test_tasks_come_back_in_their_order(costs):
    tasks = [(2, 1), (2, 2), (2, 3)]
    assert search.run_tasks(pow, tasks, workers=2, costs=costs) == [2, 4, 8]
    assert search.run_tasks(pow, tasks, workers=1, costs=costs) == [2, 4, 8]


def levels_failing_at(column, corners):
    """Return st_nand2 chain levels that hold at every corner but `column`."""
    high = np.full(corners, 0.9)
    low = np.full(corners, 0.1)
    if column is not None:
        low[column] = 0.26
    return high, low, np.full(corners, 1e-10)


@pytest.mark.parametrize("failing", ["first", "last"])
def test_candidate_failing_at_one_corner_is_not_solved_again_and_does_not_hold(monkeypatch, failing):
    # Stand in for the solver: one candidate fails with the fitted models at one corner of its process
    corners = [corner for corner in models.load(ROOT / "sizing" / "fit.toml")[0] if corner.process == "tt"]
    good, bad = search.Nand2(4, 4, 1, 6, 8, 4), search.Nand2(4, 4, 1, 6, 12, 4)
    column = 0 if failing == "first" else len(corners) - 1
    solved = []

    def stand_in(chosen, part, fits, base, kinds=(None,)):
        solved.append((kinds, list(chosen)))
        return [levels_failing_at(column if nand == bad and kinds == (None,) else None, len(part))
                for nand in chosen]

    monkeypatch.setattr(search, "evaluate_nand2", stand_in)
    print(f"searching with a candidate that fails only at the {failing} corner of tt")
    base = search.Candidate(2, 1, 8, 4)
    found = search.evaluate_nand2_processes([good, bad], {"tt": {good: good, bad: bad}}, {"tt": base}, corners,
                                            workers=1, fits=None, log=print)
    by_candidate = {result.candidate: result for result in found}
    assert by_candidate[good].holds("tt")
    assert not by_candidate[bad].holds("tt")
    assert not by_candidate[bad].nominal["tt"]
    assert all(bad not in chosen for kinds, chosen in solved if kinds != (None,))
