"""Latch study report"""

import pytest

from conftest import ROOT
from wimcells.measure import latch

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_25", "fs_50")
PROCESSES = {"tt": ["tt_25"], "fs": ["fs_50"]}


def run(case="latch", corner="tt_25", code=5, start="high", hold_mv=150,
        low=0.01, high=0.14, resolved=True, read=True):
    """Return one run whose stored nodes end the hold at `low` and `high` volts."""
    good, bad = (0.004, 0.246), (0.125, 0.125)
    after = good if resolved else bad
    back = good if read else bad
    hold = hold_mv / 1000

    # Put S on the high side for a high start
    def nodes(pair):
        return (pair[1], pair[0]) if start == "high" else pair

    resolve_s, resolve_sb = nodes(after)
    hold_s, hold_sb = nodes((low, high))
    read_s, read_sb = nodes(back)
    return latch.Run(case, corner, code, start, hold_mv, 0.25, resolve_s, resolve_sb,
                     hold, hold_s, hold_sb, 0.25, read_s, read_sb)


def complete(corner, code, lowest=None, fail_at_150=(), cases_fail=()):
    """Return every run of one corner and code.

    The latch holds from 150 mV down to `lowest` and fails one step below
    it; with `lowest` None it fails at 150 mV and at every step up.
    """
    runs = []
    for case in latch.CASES:
        for start in latch.STARTS:
            kept = case not in cases_fail and lowest is not None and start not in fail_at_150
            runs.append(run(case, corner, code, start, 150, *((0.01, 0.14) if kept else (0.07, 0.08))))
    if lowest is None:
        for mv in range(160, 251, 10):
            runs += [run("latch", corner, code, start, mv, 0.45 * mv / 1000, 0.55 * mv / 1000)
                     for start in latch.STARTS]
        return runs
    for mv in range(lowest, 150, 10):
        runs += [run("latch", corner, code, start, mv, 0.05 * mv / 1000, 0.95 * mv / 1000) for start in latch.STARTS]
    if lowest - 10 >= latch.SCAN_FLOOR_MV:
        runs += [run("latch", corner, code, start, lowest - 10, 0.45 * (lowest - 10) / 1000,
                     0.55 * (lowest - 10) / 1000) for start in latch.STARTS]
    return runs


def test_collapsed_hold_that_reads_back_fails():
    # Both nodes sit at 0.101 V at the end of the hold and come back right
    figures = latch.from_waveform(CASES / "latch_collapsed.txt", "latch", "fs_50", 5, "high", 150)
    print(figures)
    assert latch.resolves(figures)
    assert latch.reads_back(figures)
    assert not latch.holds(figures)


def test_hold_just_inside_the_band_passes():
    # S at 0.7507 and SB at 0.2493 of the 150 mV hold supply
    figures = latch.from_waveform(CASES / "latch_just_inside.txt", "latch", "tt_25", 5, "high", 150)
    assert latch.holds(figures)


def test_hold_just_outside_the_band_fails():
    # S at 0.7493 and SB at 0.2507 of the 150 mV hold supply
    figures = latch.from_waveform(CASES / "latch_just_outside.txt", "latch", "tt_25", 5, "high", 150)
    assert latch.reads_back(figures)
    assert not latch.holds(figures)


@pytest.mark.parametrize("start", latch.STARTS)
@pytest.mark.parametrize("low, high, kept", [
    (0.0374, 0.14, True), (0.0376, 0.14, False),
    (0.01, 0.1126, True), (0.01, 0.1124, False),
])
def test_each_band_limit_in_both_starts(start, low, high, kept):
    assert latch.holds(run(start=start, low=low, high=high)) is kept


def test_wrong_read_back_fails_a_hold_inside_the_band():
    assert not latch.holds(run(read=False))


def test_unresolved_run_does_not_hold():
    assert not latch.holds(run(resolved=False))


def test_supply_just_past_the_tolerance_fails():
    with pytest.raises(latch.LatchError, match="supply at the end of the hold"):
        latch.Run("latch", "tt_25", 5, "high", 150, 0.25, 0.24, 0.01, 0.15 + 1.01e-4, 0.14, 0.01,
                  0.25, 0.24, 0.01)
    latch.Run("latch", "tt_25", 5, "high", 150, 0.25, 0.24, 0.01, 0.15 + 0.99e-4, 0.14, 0.01, 0.25, 0.24, 0.01)


def test_waveform_that_ends_before_the_read_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("\n".join((CASES / "latch_collapsed.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(latch.LatchError, match="outside the waveform"):
        latch.from_waveform(short, "latch", "tt_25", 5, "high", 150)


def test_waveform_without_a_node_fails(tmp_path):
    lines = (CASES / "latch_collapsed.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(latch.LatchError, match="no vector v"):
        latch.from_waveform(cut, "latch", "tt_25", 5, "high", 150)


def test_results_round_trip(tmp_path):
    runs = complete("tt_25", 5, lowest=90)
    path = tmp_path / "results.csv"
    latch.write_results(path, runs, ["note one"])
    notes, again = latch.read_results(path)
    assert notes == ["note one"]
    assert sorted(again, key=lambda r: r.key) == sorted(runs, key=lambda r: r.key)
    assert latch.read_results(CASES / "latch_results_good.csv")[1]


@pytest.mark.parametrize("name, message", [
    ("latch_results_garbled.csv", "unreadable hold_s"),
    ("latch_results_short_row.csv", "fields where"),
    ("latch_results_no_header.csv", "first row"),
    ("latch_results_repeated.csv", "repeats"),
    ("latch_results_wrong_supply.csv", "not 150 mV"),
    ("latch_results_unknown_case.csv", "unknown case"),
    ("latch_results_not_finite.csv", "not finite"),
    ("latch_results_absent.csv", "cannot read"),
])
def test_bad_results_fail(name, message):
    with pytest.raises(latch.LatchError, match=message):
        latch.read_results(CASES / name)


def test_missing_run_fails():
    runs = complete("tt_25", 5, lowest=90)
    for dropped in (0, 3, 5, len(runs) - 1):
        rest = runs[:dropped] + runs[dropped + 1:]
        print(f"dropped {runs[dropped].label}")
        with pytest.raises(latch.LatchError):
            latch.summarise(rest, ["tt_25"], [5])


def test_scan_stops_at_the_first_failure_down():
    table = latch.index(complete("tt_25", 5, lowest=90))
    assert latch.scan_step(table, "tt_25", 5) is None
    assert latch.lowest_hold(table, "tt_25", 5) == 90


def test_scan_asks_for_the_next_step():
    runs = [r for r in complete("tt_25", 5, lowest=90) if r.hold_mv >= 110]
    table = latch.index(runs)
    assert latch.scan_step(table, "tt_25", 5) == 100
    with pytest.raises(latch.LatchError, match="not complete"):
        latch.lowest_hold(table, "tt_25", 5)


def test_scan_runs_up_when_150_fails():
    # Hold only from 180 mV
    runs = complete("fs_50", 5, lowest=None)
    runs = [r for r in runs if r.hold_mv <= 170] + [run("latch", "fs_50", 5, s, 180, 0.02, 0.16) for s in latch.STARTS]
    table = latch.index(runs)
    assert latch.scan_step(table, "fs_50", 5) is None
    assert latch.lowest_hold(table, "fs_50", 5) == 180


def test_scan_that_fails_up_to_250_gives_none():
    table = latch.index(complete("fs_50", 5, lowest=None))
    assert latch.lowest_hold(table, "fs_50", 5) is None


def test_one_failing_start_fails_the_hold():
    for start in latch.STARTS:
        runs = complete("tt_25", 5, lowest=140, fail_at_150=(start,))
        runs = [r for r in runs if r.hold_mv == 150]
        runs += [run("latch", "tt_25", 5, s, mv, 0.45 * mv / 1000, 0.55 * mv / 1000)
                 for mv in range(160, 251, 10) for s in latch.STARTS]
        summary = latch.summarise(runs, ["tt_25"], [5])[("tt_25", 5)]
        assert not summary.holds
        assert summary.lowest_mv is None


def test_worst_nodes_in_either_order():
    # Start high ends lower on its high node, start low higher on its low node
    runs = [r for r in complete("tt_25", 5, lowest=140) if r.key[0] != "latch" or r.hold_mv != 150]
    pair = [run("latch", "tt_25", 5, "high", 150, 0.01, 0.13), run("latch", "tt_25", 5, "low", 150, 0.02, 0.14)]
    for ordered in (pair, pair[::-1]):
        summary = latch.summarise(runs + ordered, ["tt_25"], [5])[("tt_25", 5)]
        assert summary.held["latch"].low == pytest.approx(0.02)
        assert summary.held["latch"].high == pytest.approx(0.13)


def study(order):
    """Return the runs of three codes at two corners, in the order of `order`.

    Code 3 works at tt_25 only. Code 5 works at both. Code 6 works at both
    too but holds only down to 120 mV at fs_50, where code 5 reaches 100 mV.
    """
    runs = {
        3: complete("tt_25", 3, lowest=80) + complete("fs_50", 3, lowest=140, cases_fail=("data_opposite",)),
        5: complete("tt_25", 5, lowest=90) + complete("fs_50", 5, lowest=100),
        6: complete("tt_25", 6, lowest=60) + complete("fs_50", 6, lowest=120),
    }
    return [r for code in order for r in runs[code]]


@pytest.mark.parametrize("order", [(3, 5, 6), (6, 5, 3), (5, 3, 6)])
@pytest.mark.parametrize("backwards", [False, True])
def test_pick_does_not_depend_on_order(order, backwards):
    runs = study(order)[::-1] if backwards else study(order)
    codes = list(order)
    answer = latch.pick(latch.summarise(runs, CORNERS, codes), CORNERS, codes, PROCESSES)
    print(answer)
    assert answer.every_corner == (5, 6)
    assert answer.best == 5
    assert answer.best_failing == ()
    assert answer.by_process == {"tt": (3, 5, 6), "fs": (5, 6)}


@pytest.mark.parametrize("codes", [(3, 6), (6, 3)])
def test_pick_without_a_code_for_every_corner(codes):
    # Code 6 fails the hard case at fs_50; code 3 fails it too but holds lower at tt_25
    runs = (complete("tt_25", 3, lowest=80) + complete("fs_50", 3, lowest=110, cases_fail=("data_opposite",))
            + complete("tt_25", 6, lowest=60) + complete("fs_50", 6, lowest=120, cases_fail=("data_same",)))
    answer = latch.pick(latch.summarise(runs, CORNERS, list(codes)), CORNERS, list(codes), PROCESSES)
    assert answer.every_corner == ()
    assert answer.best == 3
    assert answer.best_failing == ("fs_50",)
    assert answer.by_process == {"tt": (3, 6), "fs": ()}


def test_table_names_its_source_and_every_row():
    runs = study((3, 5, 6))
    summaries = latch.summarise(runs, CORNERS, [3, 5, 6])
    text = latch.table(summaries, CORNERS, [3, 5, 6], PROCESSES, ["Run: test"])
    print(text)
    assert text.splitlines()[0].startswith(".. Generated by studies/latch/run.py")
    assert "Codes that work at every corner: 5, 6." in text
    assert len([line for line in text.splitlines() if line.startswith(("tt_25 ", "fs_50 "))]) == 6
