"""Committed trim table"""

import tomllib

import pytest

from conftest import ROOT
from wimcells.sizing import trim

TABLE = tomllib.loads((ROOT / "sizing" / "trim.toml").read_text())


def test_committed_codes_follow_the_rules():
    # Rebuild the codes from the table and check them
    codes = []
    for entry in TABLE["code"]:
        series = trim.LARGEST_SERIES - entry["bypassed"]["P0"]
        assert entry["bypassed"]["P0"] == entry["bypassed"]["P1"]
        assert entry["strapped"]["N0"] == entry["strapped"]["N1"]
        codes.append(trim.Code(entry["number"], series, entry["strapped"]["N0"], entry["strength_ratio"]))
    print(f"checking {len(codes)} committed codes")
    trim.check(codes)


@pytest.mark.xfail(strict=True, reason="listed miss: st_not is drawn at the search's counts, not at the code that "
                                       "the calibration rule picks at tt, 25 C (review of the sizing plan, finding 1)")
def test_drawn_code_is_the_calibration_pick():
    assert TABLE["default"] == TABLE["calibration_tt_25"]
