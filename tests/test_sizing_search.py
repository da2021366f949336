"""Finger search and trim table tests"""

import numpy as np
import pytest

from wimcells.sizing import search, trim

CORNERS = 3


def result(candidate=search.Candidate(4, 1, 3, 2), not_low=0.1, not_high=0.9, latch_low=0.1, latch_high=0.9,
           leakage=2e-9, centring=0.2):
    """Make a search result with every corner alike."""
    made = search.Result(candidate, np.full(CORNERS, not_high), np.full(CORNERS, not_low),
                         np.full(CORNERS, latch_high), np.full(CORNERS, latch_low), leakage)
    made.rise = np.full(CORNERS, 0.5 + centring)
    made.fall = np.full(CORNERS, 0.5 - centring / 2)
    return made


def test_levels_at_the_limit_pass():
    assert result(not_low=0.25, not_high=0.75).not_passes()
    assert result(latch_low=0.25, latch_high=0.75).latch_corners().all()


def test_levels_just_past_the_limit_fail():
    assert not result(not_low=0.251).not_passes()
    assert not result(not_high=0.749).not_passes()
    assert not result(latch_low=0.251).latch_corners().any()
    assert not result(latch_high=0.749).latch_corners().any()


def test_leakage_just_over_the_limit_fails():
    assert result(leakage=search.LEAKAGE_LIMIT).leakage_passes()
    assert not result(leakage=search.LEAKAGE_LIMIT * 1.001).leakage_passes()


def test_unsettled_levels_fail():
    assert not result(not_low=np.nan).not_passes()
    assert not result(latch_high=np.nan).latch_corners().any()


def test_pick_is_the_same_in_both_orders():
    # Prefer the better centred of two otherwise equal results
    centred = result(search.Candidate(4, 1, 3, 2), centring=0.1)
    skewed = result(search.Candidate(2, 1, 1, 1), centring=0.3)
    assert search.pick([centred, skewed]) is centred
    assert search.pick([skewed, centred]) is centred

    # Prefer levels that hold over better centring
    failing = result(search.Candidate(2, 1, 1, 1), not_low=0.3, centring=0.0)
    assert search.pick([failing, skewed]) is skewed
    assert search.pick([skewed, failing]) is skewed

    # Prefer more latch corners over fewer fingers
    fewer = result(search.Candidate(2, 1, 1, 1), centring=0.1)
    fewer.latch_low[0] = 0.5
    assert search.pick([fewer, skewed]) is skewed
    assert search.pick([skewed, fewer]) is skewed


def test_pick_breaks_ties_by_fingers():
    small = result(search.Candidate(2, 1, 1, 1))
    large = result(search.Candidate(16, 2, 6, 4))
    assert search.pick([small, large]) is small
    assert search.pick([large, small]) is small


def test_pick_of_nothing_fails():
    with pytest.raises(ValueError):
        search.pick([])


def test_unsettled_switching_point_never_wins():
    broken = result(search.Candidate(2, 1, 1, 1), centring=0.0)
    broken.rise[1] = np.nan
    skewed = result(search.Candidate(4, 1, 3, 2), centring=0.3)
    assert search.pick([broken, skewed]) is skewed
    assert search.pick([skewed, broken]) is skewed


def codes(ratios):
    return [trim.Code(number, number + 1, 4, ratio) for number, ratio in enumerate(ratios)]


def test_trim_codes_monotonic_in_strength_pass():
    trim.check(codes([64, 32, 16, 8, 4, 2, 1, 0.5]))


def test_trim_code_out_of_order_fails():
    with pytest.raises(trim.TrimError, match="code 4"):
        trim.check(codes([64, 32, 16, 8, 9, 2, 1, 0.5]))


def test_trim_code_of_equal_strength_fails():
    with pytest.raises(trim.TrimError, match="code 2"):
        trim.check(codes([64, 32, 32, 8, 4, 2, 1, 0.5]))


def test_trim_code_that_repeats_another_fails():
    repeated = codes([64, 32, 16, 8, 4, 2, 1, 0.5])
    repeated[5] = trim.Code(5, repeated[2].series, repeated[2].parallel, 2)
    with pytest.raises(trim.TrimError, match="repeats"):
        trim.check(repeated)


def test_trim_table_of_any_count_up_to_the_limit_passes():
    trim.check(codes([64, 32, 16]))
    trim.check(codes([2.0 ** -number for number in range(trim.MOST_CODES)]))


def test_trim_table_past_the_limit_or_empty_fails():
    with pytest.raises(trim.TrimError, match="expected 1 to"):
        trim.check(codes([2.0 ** -number for number in range(trim.MOST_CODES + 1)]))
    with pytest.raises(trim.TrimError, match="expected 1 to"):
        trim.check([])


def test_trim_table_numbered_out_of_order_fails():
    shuffled = codes([64, 32, 16])
    shuffled[1] = trim.Code(5, shuffled[1].series, shuffled[1].parallel, shuffled[1].ratio)
    with pytest.raises(trim.TrimError, match="numbered"):
        trim.check(shuffled)
