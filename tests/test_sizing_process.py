"""Finger search of each process and the trim ladder"""

import re

import numpy as np
import pytest

from conftest import ROOT
from wimcells.sizing import __main__ as sizing_main
from wimcells.sizing import models, search, trim
from wimcells.sizing.corners import Corner

# Corners of a small table: two processes, fs at 0 C and 50 C and sf at 0 C and 50 C
CORNERS = [Corner("fs_0", "fs", 0.0, 0.25), Corner("fs_50", "fs", 50.0, 0.25),
           Corner("sf_0", "sf", 0.0, 0.25), Corner("sf_50", "sf", 50.0, 0.25),
           Corner("tt_25", "tt", 25.0, 0.25)]
FS = search.process_columns(CORNERS)["fs"]


def result(candidate=search.Candidate(4, 1, 3, 2), low=0.05, high=0.95, centring=0.2):
    """Make a search result with the same levels at every corner, chain and latch alike."""
    count = len(CORNERS)
    made = search.Result(candidate, np.full(count, high), np.full(count, low), np.full(count, high),
                         np.full(count, low), 2e-9)
    made.rise = np.full(count, 0.5 + centring)
    made.fall = np.full(count, 0.5 - centring / 2)
    return made


def test_process_columns_follow_the_corners():
    columns = search.process_columns(CORNERS)
    print(f"columns: {columns}")
    assert columns == {"fs": [0, 1], "sf": [2, 3], "tt": [4]}


@pytest.mark.parametrize("low, holds", [(0.249, True), (0.251, False)])
def test_low_level_at_fs_50_against_the_band(low, holds):
    # Set the chain's low level at fs, 50 C alone
    made = result()
    made.not_low[CORNERS.index(CORNERS[1])] = low
    print(f"low level {low} VDD at fs_50: tier {made.process_tier(FS)}")
    assert (made.process_tier(FS)[0] is False) == holds
    assert made.works_at(FS) == holds


@pytest.mark.parametrize("high, works", [(0.751, True), (0.749, False)])
def test_latch_high_at_fs_0_against_the_band(high, works):
    made = result()
    made.latch_high[0] = high
    assert made.works_at(FS) == works


def test_process_pick_takes_the_larger_margin_in_both_orders():
    # Give one set a margin of 0.12 VDD and the other 0.05 VDD at fs, the second better centred
    wide = result(search.Candidate(8, 1, 6, 6), low=0.13, high=0.87, centring=0.3)
    narrow = result(search.Candidate(4, 1, 3, 2), low=0.20, high=0.80, centring=0.1)
    print(f"margins: {wide.margin(FS):.3f} and {narrow.margin(FS):.3f}")
    assert search.pick_for([wide, narrow], FS) is wide
    assert search.pick_for([narrow, wide], FS) is wide


def test_margin_past_enough_leaves_the_pick_to_centring():
    # Both margins lie past MARGIN_ENOUGH, so the better centred set wins in both orders
    wider = result(search.Candidate(8, 1, 6, 6), low=0.02, high=0.98, centring=0.3)
    centred = result(search.Candidate(4, 1, 3, 2), low=0.08, high=0.92, centring=0.1)
    assert wider.margin(FS) > centred.margin(FS) > search.MARGIN_ENOUGH
    assert search.pick_for([wider, centred], FS) is centred
    assert search.pick_for([centred, wider], FS) is centred


def test_unsettled_level_never_wins_a_process():
    broken = result(search.Candidate(8, 1, 6, 6), centring=0.0)
    broken.latch_low[1] = np.nan
    plain = result(search.Candidate(4, 1, 3, 2), centring=0.3)
    assert broken.margin(FS) == -np.inf
    assert search.pick_for([broken, plain], FS) is plain
    assert search.pick_for([plain, broken], FS) is plain


def test_margin_steps_round_down_and_stop_at_enough():
    assert search.margin_steps(0.0999) == 9
    assert search.margin_steps(0.1) == 10
    assert search.margin_steps(0.5) == search.margin_steps(search.MARGIN_ENOUGH)
    assert search.margin_steps(-np.inf) == -np.inf


def test_feedback_key_prefers_more_working_processes_in_both_orders():
    # Two feedback sets: one works at both fs and sf, the other only at sf
    good = {"fs": result(search.Candidate(8, 1, 6, 6)), "sf": result(search.Candidate(2, 1, 1, 6)),
            "tt": result(search.Candidate(4, 1, 3, 6))}
    bad = {"fs": result(search.Candidate(8, 2, 6, 2), low=0.3), "sf": result(search.Candidate(2, 2, 1, 2)),
           "tt": result(search.Candidate(4, 2, 3, 2))}
    keys = sorted([search.feedback_key(bad, CORNERS), search.feedback_key(good, CORNERS)])
    assert keys[0] == search.feedback_key(good, CORNERS)
    assert search.feedback_key(good, CORNERS)[0] == -3
    assert search.feedback_key(bad, CORNERS)[0] == -2


def test_sizing_stops_on_a_fit_table_without_fs_50(tmp_path):
    # Drop the fs, 50 C entry from a copy of the committed fit table
    text = (ROOT / "sizing" / "fit.toml").read_text()
    entries = text.split("[[corner]]")
    kept = [entry for entry in entries if 'name = "fs_50"' not in entry]
    assert len(kept) == len(entries) - 1
    path = tmp_path / "fit.toml"
    path.write_text("[[corner]]".join(kept))
    print(f"fit table without fs_50 at {path}")
    with pytest.raises(models.ModelError, match="fs_50"):
        sizing_main.main(["--fit", str(path), "--out", str(tmp_path / "out"),
                          "--limits", str(ROOT / "signoff" / "cells.limits.toml")])


def ladder_inputs():
    """Return strength ratios and switching points of a grid of ten combinations over four corners."""
    combos = [(series, parallel) for series in range(1, 6) for parallel in (2, 4)]
    ratios = {combo: 100.0 / combo[0] ** 1.5 / combo[1] for combo in combos}
    corners = 4
    outside = (np.full(corners, 0.9), np.full(corners, 0.8))
    points = {combo: outside for combo in combos}
    for column, combo in enumerate([(1, 2), (3, 2), (5, 2), (5, 4)]):
        rise, fall = np.full(corners, 0.9), np.full(corners, 0.8)
        rise[column], fall[column] = 0.55, 0.45
        points[combo] = (rise, fall)
    return ratios, points


def test_ladder_holds_every_required_code_and_covers_every_corner():
    ratios, points = ladder_inputs()
    codes, covered = trim.ladder([(1, 4), (4, 4)], ratios, points)
    picked = [(code.series, code.parallel) for code in codes]
    print(f"ladder: {picked}")
    assert {(1, 4), (4, 4)} <= set(picked)
    assert {(1, 2), (3, 2), (5, 2), (5, 4)} <= set(picked)
    assert covered.all()
    trim.check(codes)


def test_ladder_is_the_same_for_both_orders_of_the_required_codes():
    ratios, points = ladder_inputs()
    first, _ = trim.ladder([(1, 4), (4, 4)], ratios, points)
    second, _ = trim.ladder([(4, 4), (1, 4)], ratios, points)
    assert first == second


def test_ladder_splits_a_step_larger_than_the_limit():
    # Two required codes 20 times apart, nothing inside the window anywhere
    ratios = {(1, 1): 20.0, (2, 1): 4.0, (3, 1): 1.0, (4, 1): 0.5}
    outside = (np.full(2, 0.9), np.full(2, 0.8))
    points = {combo: outside for combo in ratios}
    codes, covered = trim.ladder([(1, 1), (3, 1)], ratios, points)
    steps = [before.ratio / after.ratio for before, after in zip(codes, codes[1:])]
    print(f"codes {[(code.series, code.parallel) for code in codes]}, steps {steps}")
    assert [(code.series, code.parallel) for code in codes] == [(1, 1), (2, 1), (3, 1)]
    assert max(steps) <= trim.LARGEST_STEP * 2
    assert not covered.any()


def test_ladder_of_two_required_codes_of_equal_strength_fails():
    ratios = {(1, 1): 2.0, (2, 2): 2.0}
    outside = (np.full(1, 0.9), np.full(1, 0.8))
    with pytest.raises(trim.TrimError, match="same strength"):
        trim.ladder([(1, 1), (2, 2)], ratios, {combo: outside for combo in ratios})


def test_default_code_has_the_fewest_pull_down_fingers():
    codes = [trim.Code(0, 1, 4, 9.0), trim.Code(1, 1, 2, 5.0), trim.Code(2, 3, 2, 1.0), trim.Code(3, 5, 8, 0.1)]
    assert trim.default_code(codes).number == 1
    assert trim.default_code(list(reversed(codes))).number == 1


def test_committed_ladder_holds_each_process_search():
    # Read the searched codes of the committed trim table
    text = (ROOT / "sizing" / "trim.toml").read_text()
    found = re.search(r"^searched = \{(.*)\}$", text, re.MULTILINE)
    assert found, "sizing/trim.toml has no searched line"
    searched = dict(item.split(" = ") for item in found.group(1).split(", "))
    numbers = [int(value) for value in re.findall(r"^number = (\d+)$", text, re.MULTILINE)]
    print(f"searched codes {searched}, ladder {numbers}")
    assert set(searched) == {"tt", "ss", "ff", "sf", "fs"}
    assert all(int(value) in numbers for value in searched.values())
