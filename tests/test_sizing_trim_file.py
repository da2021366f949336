"""Committed trim table"""

import tomllib

import pytest

from conftest import ROOT
from wimcells.sizing import trim

TABLE = tomllib.loads((ROOT / "sizing" / "trim.toml").read_text())
FINGERS = tomllib.loads((ROOT / "sizing" / "fingers.toml").read_text())


def test_committed_codes_follow_the_rules():
    # Rebuild st_not's codes from the table and check them
    codes = []
    for entry in TABLE["code"]:
        bypassed, strapped = entry["bypassed"]["st_not"], entry["strapped"]["st_not"]
        series = trim.LARGEST_SERIES - bypassed["P0"]
        assert bypassed["P0"] == bypassed["P1"]
        assert strapped["N0"] == strapped["N1"]
        parallel = FINGERS["st_not"]["N0"]["parallel"] + strapped["N0"]
        codes.append(trim.Code(entry["number"], series, parallel, entry["strength_ratio"]))
    print(f"checking {len(codes)} committed codes")
    trim.check(codes)


@pytest.mark.xfail(strict=True, reason="listed miss: st_not is drawn at the search's counts, not at the code that "
                                       "the calibration rule picks at tt, 25 C (review of the sizing plan, finding 1)")
def test_drawn_code_is_the_calibration_pick():
    assert TABLE["default"] == TABLE["calibration_tt_25"]
