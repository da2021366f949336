"""Settled level measurement"""

import pytest

from conftest import ROOT
from wimcells.measure import levels

CASES = ROOT / "tests" / "cases"
EXPECT = "v(a)=0,1 v(b)=0,1 v(c)=1,0"


def run(name, capsys, expect=EXPECT, settle="0.1m"):
    """Run the post script on one case and return its exit code and output."""
    code = levels.main(["--waveform", str(CASES / name), "--at", "1m,2m", "--settle", settle,
                        "--expect", expect, "--pass"])
    out = capsys.readouterr()
    print(out.out, out.err)
    return code, out.out, out.err


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines())}


@pytest.mark.parametrize("name", ["levels_order_ab.txt", "levels_order_ba.txt"])
def test_worst_low_and_high_in_either_order(name, capsys):
    code, out, _ = run(name, capsys)
    assert code == 0
    values = figures(out)
    assert values["low_max"] == pytest.approx(0.2)
    assert values["high_min"] == pytest.approx(0.8)
    assert values["pass"] == 1


def test_swapped_expectation_shows_in_figures(capsys):
    code, out, _ = run("levels_order_ab.txt", capsys, expect="v(a)=1,0 v(b)=0,1 v(c)=1,0")
    assert code == 0
    values = figures(out)
    assert values["low_max"] == pytest.approx(0.8)
    assert values["high_min"] == pytest.approx(0.1)
    assert values["pass"] == 0


def test_hand_calculation_of_one_level(capsys):
    # Expect c high at 2 ms, where it sits at 0.05 V of a 0.25 V supply
    code, out, _ = run("levels_order_ab.txt", capsys, expect="v(a)=0,1 v(b)=0,1 v(c)=1,1")
    assert code == 0
    assert figures(out)["high_min"] == pytest.approx(0.05 / 0.25)
    assert figures(out)["low_max"] == pytest.approx(0.05 / 0.25)
    assert figures(out)["pass"] == 0


def test_drift_just_past_the_settle_limit_fails(capsys):
    # a moves 0.011 of the supply between the two samples
    code, _, err = run("levels_drifting.txt", capsys)
    assert code == 1
    assert "not settled" in err


def test_drift_just_inside_the_settle_limit_passes(capsys):
    # a moves 0.009 of the supply between the two samples
    code, _, _ = run("levels_barely_settled.txt", capsys)
    assert code == 0


@pytest.mark.parametrize("name, message", [
    ("levels_garbled.txt", "unreadable number"),
    ("levels_short_row.txt", "fields where"),
    ("levels_no_header.txt", "first line"),
    ("absent.txt", "cannot read"),
])
def test_bad_waveform_fails(name, message, capsys):
    code, _, err = run(name, capsys)
    assert code == 1
    assert message in err


@pytest.mark.parametrize("expect, message", [
    ("v(a)=0", "must be 2 values"),
    ("v(a)=0,2", "must be 2 values"),
    ("v(a)", "no '='"),
    ("v(q)=0,1", "no vector v(q)"),
])
def test_bad_expectation_fails(expect, message, capsys):
    code, _, err = run("levels_order_ab.txt", capsys, expect=expect)
    assert code == 1
    assert message in err


def test_sample_outside_waveform_fails(capsys):
    code = levels.main(["--waveform", str(CASES / "levels_order_ab.txt"), "--at", "1m,3m",
                        "--expect", EXPECT])
    assert code == 1
    assert "outside the waveform" in capsys.readouterr().err


def test_all_high_expectation_fails(capsys):
    code, _, err = run("levels_order_ab.txt", capsys, expect="v(c)=1,1")
    assert code == 1
    assert "no low" in err


def test_prefix_names_every_figure(capsys):
    # Print the same figures under the group's name
    code = levels.main(["--waveform", str(CASES / "levels_order_ab.txt"), "--at", "1m,2m", "--settle", "0.1m",
                        "--expect", EXPECT, "--pass", "--prefix", "keeper_fought"])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert figures(out) == {"keeper_fought_low_max": pytest.approx(0.2), "keeper_fought_high_min": pytest.approx(0.8),
                            "keeper_fought_pass": 1}


@pytest.mark.parametrize("prefix", ["keeper fought", "keeper=1", "Keeper", "_keeper", ""])
def test_garbled_prefix_fails(prefix, capsys):
    code = levels.main(["--waveform", str(CASES / "levels_order_ab.txt"), "--at", "1m,2m", "--settle", "0.1m",
                        "--expect", EXPECT, "--prefix", prefix])
    out = capsys.readouterr()
    assert code == 1
    assert "prefix" in out.err
    assert out.out == ""


def test_prefix_without_word_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        levels.main(["--waveform", str(CASES / "levels_order_ab.txt"), "--at", "1m,2m", "--expect", EXPECT,
                     "--prefix"])
    assert stop.value.code == 2


def test_sample_at_the_last_point_despite_rounding():
    # 27.1m parses a few units in the last place past 0.0271
    columns = {"time": [0.0, 0.0271], "v(a)": [0.0, 0.2]}
    assert levels.parse_time("27.1m") > 0.0271
    assert levels.sample(columns, "v(a)", levels.parse_time("27.1m")) == pytest.approx(0.2)


def test_sample_just_past_the_last_point_fails():
    columns = {"time": [0.0, 0.0271], "v(a)": [0.0, 0.2]}
    with pytest.raises(levels.LevelsError):
        levels.sample(columns, "v(a)", 0.02711)
