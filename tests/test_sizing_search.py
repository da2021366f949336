"""Finger search and trim table tests"""

import numpy as np
import pytest

from wimcells.sizing import search, trim

CORNERS = 3


def result(candidate=search.Candidate(4, 1, 3, 2), not_low=0.1, not_high=0.9, latch_low=0.1, latch_high=0.9,
           leakage=2e-9):
    """Make a search result with every corner alike."""
    return search.Result(candidate, np.full(CORNERS, not_high), np.full(CORNERS, not_low),
                         np.full(CORNERS, latch_high), np.full(CORNERS, latch_low), leakage)


def test_levels_at_the_limit_pass():
    assert result(latch_low=0.25, latch_high=0.75).latch_corners().all()


def test_levels_just_past_the_limit_fail():
    assert not result(latch_low=0.251).latch_corners().any()
    assert not result(latch_high=0.749).latch_corners().any()


def test_leakage_just_over_the_limit_fails():
    assert result(leakage=search.LEAKAGE_LIMIT).leakage_passes()
    assert not result(leakage=search.LEAKAGE_LIMIT * 1.001).leakage_passes()


def test_unsettled_levels_fail():
    assert not result(latch_high=np.nan).latch_corners().any()


@pytest.mark.parametrize("column", [0, CORNERS - 1])
@pytest.mark.parametrize("name, value", [("latch_high", 0.749), ("latch_low", 0.251)])
def test_latch_just_outside_the_band_fails_at_the_first_and_last_corner(column, name, value):
    # Move one corner of an otherwise passing latch just outside the band
    found = result()
    getattr(found, name)[column] = value
    corners = found.latch_corners()
    print(f"{name} = {value} at corner {column}: {corners}")
    assert not corners[column]
    assert corners.sum() == CORNERS - 1
    assert not found.works_at(list(range(CORNERS)))


def test_ladder_ends_are_codes():
    # Give the grid's strongest and weakest pull-up no window, so only the ends rule adds them
    ratios = {(1, 1): 40.0, (1, 2): 20.0, (2, 4): 5.0, (4, 8): 1.0, (8, 16): 0.2}
    points = {combo: (np.array([0.5 if combo == (4, 8) else 0.9]), np.array([0.5 if combo == (4, 8) else 0.9]))
              for combo in ratios}
    without, _ = trim.ladder([(4, 8)], ratios, points)
    with_ends, _ = trim.ladder([(4, 8)], ratios, points, ends=True)
    print(f"without ends {[(code.series, code.parallel) for code in without]}, "
          f"with ends {[(code.series, code.parallel) for code in with_ends]}")
    assert (1, 1) in [(code.series, code.parallel) for code in with_ends]
    assert (8, 16) in [(code.series, code.parallel) for code in with_ends]
    assert with_ends[0].ratio == 40.0 and with_ends[-1].ratio == 0.2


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
