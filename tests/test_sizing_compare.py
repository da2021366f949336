"""Sizing table comparison tests"""

import pytest

from conftest import ROOT
from wimcells.sizing import compare

CASES = ROOT / "tests" / "cases"


def differences(base, case, tolerance):
    found = compare.files(CASES / base, CASES / case, tolerance)
    print(f"{case}: {found or 'agrees'}")
    return found


@pytest.mark.parametrize("case", ["sizing_fit_base.toml", "sizing_fit_relative_inside.toml",
                                  "sizing_fit_floor_inside.toml"])
def test_fit_case_inside_agrees(case):
    assert differences("sizing_fit_base.toml", case, compare.fit_tolerance) == []


@pytest.mark.parametrize("case, where", [
    ("sizing_fit_relative_outside.toml", "corner[0].nfet.i_zero: 1e-09 against 1.00011e-09"),
    ("sizing_fit_floor_outside.toml", "corner[0].nfet.eta: 0.0001 against 0.0001011"),
    ("sizing_fit_integer_changed.toml", "corner[0].temp: 25 against 26"),
    ("sizing_fit_missing_key.toml", "corner[0].nfet.lambda: missing"),
    ("sizing_fit_extra_key.toml", "corner[0].nfet.beta: not expected"),
    ("sizing_fit_float_for_integer.toml", "corner[0].temp: integer 25 against float 25.0"),
])
def test_fit_case_outside_fails(case, where):
    found = differences("sizing_fit_base.toml", case, compare.fit_tolerance)
    assert len(found) == 1 and found[0].startswith(where)


@pytest.mark.parametrize("case", ["sizing_trim_base.toml", "sizing_trim_one_step.toml",
                                  "sizing_trim_just_inside.toml"])
def test_trim_case_inside_agrees(case):
    # The base holds NaN at fs_0, so it also checks that NaN agrees with NaN
    assert differences("sizing_trim_base.toml", case, compare.trim_tolerance) == []


@pytest.mark.parametrize("case, where", [
    ("sizing_trim_just_outside.toml", "code[0].rise.tt_25: 0.774 against 0.7756"),
    ("sizing_trim_two_steps.toml", "code[0].rise.tt_25: 0.774 against 0.776"),
    ("sizing_trim_number_for_nan.toml", "code[0].rise.fs_0: nan against 0.99"),
    ("sizing_trim_code_changed.toml", "default: 5 against 6"),
])
def test_trim_case_outside_fails(case, where):
    found = differences("sizing_trim_base.toml", case, compare.trim_tolerance)
    assert len(found) == 1 and found[0].startswith(where)


def test_nan_against_number_fails_in_both_orders():
    assert differences("sizing_trim_number_for_nan.toml", "sizing_trim_base.toml", compare.trim_tolerance)


def test_relative_tolerance_takes_the_larger_value_in_both_orders():
    tolerance = compare.Tolerance(relative=1e-4)
    assert tolerance.allows(1.0, 1.0001) and tolerance.allows(1.0001, 1.0)
    assert not tolerance.allows(1.0, 1.00011) and not tolerance.allows(1.00011, 1.0)


def test_strength_ratio_takes_the_fitted_tolerance():
    assert compare.trim_tolerance(("code", 0, "strength_ratio")) == compare.FITTED
    assert compare.trim_tolerance(("code", 0, "rise", "tt_25")) == compare.SWITCHING
    assert compare.fit_tolerance(("corner", 0, "nfet", "vth")) == compare.EXPONENT
    assert compare.fit_tolerance(("corner", 0, "nfet", "i_zero")) == compare.FITTED


def test_missing_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.files(CASES / "sizing_fit_base.toml", tmp_path / "fit.toml", compare.fit_tolerance)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "fit.toml"
    garbled.write_text("[[corner]]\nname = tt_25\n")
    with pytest.raises(compare.CompareError, match="garbled"):
        compare.files(garbled, CASES / "sizing_fit_base.toml")


def test_file_of_unknown_name_fails():
    with pytest.raises(compare.CompareError, match="no tolerance"):
        compare.files(CASES / "sizing_fit_base.toml", CASES / "sizing_fit_base.toml")
