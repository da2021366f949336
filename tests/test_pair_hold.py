"""Pair bench hold judgement"""

import shlex
import tomllib

import pytest

from conftest import ROOT
from wimcells.measure import levels

CASES = ROOT / "tests" / "cases"


def pair_post():
    """Return the arguments of the tt pair bench's post line in signoff/cells.toml."""
    config = tomllib.loads((ROOT / "signoff" / "cells.toml").read_text())
    bench = next(b for b in config["bench"] if b["name"] == "pair_tt")
    words = shlex.split(bench["post"])
    return words[words.index("wimcells.measure.levels") + 1:]


def run(name, capsys):
    """Run the pair bench's post script on one saved waveform."""
    print(f"pair post on {name}")
    code = levels.main(pair_post() + ["--waveform", str(CASES / name)])
    out = capsys.readouterr()
    print(out.out, out.err)
    values = {k.strip(): float(v) for k, v in (line.split("=") for line in out.out.splitlines() if "=" in line)}
    return code, values


def test_collapsed_hold_with_correct_read_back_fails(capsys):
    # Both nodes sit at 0.101 V at the end of the hold, and S reads back high
    code, values = run("pair_collapsed.txt", capsys)
    assert code == 0
    assert values["high_min"] > 0.9
    assert values["hold"] == 0
    assert values["pass"] == 0


def test_hold_just_inside_the_band_passes(capsys):
    # 0.1126 V over 0.1125 V and 0.0374 V under 0.0375 V of a 0.15 V hold
    code, values = run("pair_hold_just_inside.txt", capsys)
    assert code == 0
    assert values["hold"] == 1
    assert values["pass"] == 1


@pytest.mark.parametrize("name", ["pair_hold_just_outside.txt", "pair_hold_low_outside.txt"])
def test_hold_just_outside_the_band_fails(name, capsys):
    code, values = run(name, capsys)
    assert code == 0
    assert values["hold"] == 0
    assert values["pass"] == 0


def test_hold_without_its_expectation_fails(capsys):
    code = levels.main(["--waveform", str(CASES / "pair_collapsed.txt"), "--at", "10m,41m",
                        "--expect", "v(s)=1,1 v(sb)=0,0", "--hold", "30.4m", "--pass"])
    assert code == 1


def test_hold_with_one_stored_node_fails(capsys):
    code = levels.main(["--waveform", str(CASES / "pair_collapsed.txt"), "--at", "10m,41m",
                        "--expect", "v(s)=1,1 v(sb)=0,0", "--hold", "30.4m", "--hold-expect", "v(s)=1",
                        "--pass"])
    assert code == 1


def test_hold_after_the_waveform_fails(capsys):
    code = levels.main(["--waveform", str(CASES / "pair_collapsed.txt"), "--at", "10m,41m",
                        "--expect", "v(s)=1,1 v(sb)=0,0", "--hold", "50m", "--hold-expect", "v(s)=1 v(sb)=0",
                        "--pass"])
    assert code == 1


def test_band_edges_in_both_orders():
    # Swap which node is low; the band test must follow the values, not the names
    assert levels.hold_kept(0.0374, 0.1126, 0.15)
    assert not levels.hold_kept(0.1126, 0.0374, 0.15)
    with pytest.raises(levels.LevelsError):
        levels.hold_kept(0.01, 0.1, 0.0)
