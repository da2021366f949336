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


@pytest.mark.xfail(strict=True, reason="listed miss: the tt search picks code 7 for the contests and the "
                                       "switching points at tt's three corners, while the solver's calibration "
                                       "at tt, 25 C picks code 8 (doc/sizing.rst)")
def test_tt_search_code_is_the_calibration_pick():
    assert TABLE["searched"]["tt"] == TABLE["calibration_tt_25"]


@pytest.mark.xfail(strict=True, reason="listed miss: the solver's calibration at tt, 25 C picks code 8, and the "
                                       "extracted replicas pick code 7, the code that tt's dies carry; the solver "
                                       "puts code 8 at 0.514 / 0.475 VDD, nearer VDD/2 than code 7 at 0.533 / "
                                       "0.495, and the replicas put code 7 at 0.531 / 0.492 and code 8 at "
                                       "0.507 / 0.468 (doc/sizing.rst)")
def test_solver_pick_is_the_replica_pick():
    # Compare the solver's pick at tt, 25 C with the code that the dies of tt carry
    carried = tomllib.loads((ROOT / "sizing" / "codes.toml").read_text())["process"]["tt"]["code"]
    print(f"solver picks {TABLE['calibration_tt_25']}, replicas pick {carried}")
    assert TABLE["calibration_tt_25"] == carried
