"""The nand2 bench against a second simulation"""

import shlex
import tomllib

import pytest

from conftest import ROOT
from second_simulation import PROCESS, bench_body, netlists, ngspice, printed
from second_simulation import header as deck_header
from wimcells.measure import levels

NETLISTS = netlists("st_not", "st_nand2")
BENCH = ROOT / "benches" / "nand2.sp"
TWIN = ROOT / "benches" / "nand2_nonmerged.sp"
CONFIG = ROOT / "signoff" / "cells.toml"
SUPPLY = 0.25

# Input states AB that the bench steps through
SEQUENCE = ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"]

# Agreement asked of the two simulations, as a share of the supply
TOLERANCE = 0.005


def logic(a, b):
    """Return the value of every gate output of the bench at inputs a and b."""
    y = 1 - (a & b)
    return {"v(high)": 1, "v(a1)": 1 - a, "v(a)": a, "v(b1)": 1 - b, "v(b)": b, "v(y)": y,
            "v(z1)": 1 - y, "v(z2)": 1 - y}


def post_arguments(bench):
    """Return the --at, --settle and --expect arguments that the sign-off configuration gives a bench."""
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    post = next(b["post"] for b in benches if b["name"] == f"{bench}_{PROCESS}")
    words = shlex.split(post)
    return [words[words.index(option) + 1] for option in ("--at", "--settle", "--expect")]


def test_sequence_takes_every_transition_once():
    transitions = list(zip(SEQUENCE, SEQUENCE[1:]))
    assert len(set(transitions)) == len(transitions) == 12
    assert set(SEQUENCE) == {"00", "01", "10", "11"}


@pytest.mark.parametrize("bench", ["nand2", "nand2_nonmerged"])
def test_expectation_follows_the_gates(bench):
    # Check every gate output at every state against the hand model
    at, _, expect = post_arguments(bench)
    assert len(at.split(",")) == len(SEQUENCE)
    given = levels.parse_expect(expect, len(SEQUENCE))
    model = [logic(int(state[0]), int(state[1])) for state in SEQUENCE]
    assert given == {node: [values[node] for values in model] for node in model[0]}


def test_twin_is_the_same_bench_in_the_other_style():
    merged = BENCH.read_text().split("* Supplies and edge stimulus", 1)[1]
    twin = TWIN.read_text().split("* Supplies and edge stimulus", 1)[1]
    renamed = "\n".join(line.replace(" st_not", " st_not_nonmerged").replace(" st_nand2", " st_nand2_nonmerged")
                        if line.startswith("x") else line for line in merged.splitlines())
    assert twin == renamed + "\n"


def test_bench_levels_match_operating_points(tmp_path, capsys, monkeypatch):
    # Run the bench's transient and its post script
    transient = tmp_path / "transient"
    transient.mkdir()
    body = bench_body(BENCH)
    print(f"running the nand2 bench on {', '.join(netlist.name for netlist in NETLISTS)} at tt, 25 C")
    ngspice(transient, deck_header(NETLISTS, SUPPLY) + [line for line in body if line.strip().lower() != ".end"] + [".end"])
    monkeypatch.setenv("SIGNOFF_DIR", str(transient))
    at, settle, expect = post_arguments("nand2")
    assert levels.main(["--at", at, "--settle", settle, "--expect", expect]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = {k.strip(): float(v) for k, v in (line.split(" = ") for line in lines)}

    # Read the inputs of the cell under test at each sample
    columns = levels.read_waveform(transient / "levels.txt")
    times = [levels.parse_time(t) for t in at.split(",")]
    seen = ["".join(str(int(levels.sample(columns, node, time) > SUPPLY / 2)) for node in ("v(a)", "v(b)"))
            for time in times]
    assert seen == SEQUENCE

    # Solve the same gates at each input state
    gates = [line for line in body if line.startswith(("vdd ", "vss ", "x"))]
    lows, highs = [], []
    for state in sorted(set(SEQUENCE)):
        a, b = int(state[0]), int(state[1])
        folder = tmp_path / f"op_{state}"
        folder.mkdir()
        print(f"solving the operating point at AB = {state}")
        values = logic(a, b)
        out = ngspice(folder, deck_header(NETLISTS, SUPPLY) + gates + [f"vedge_a edge_a 0 {a * SUPPLY}", f"vedge_b edge_b 0 {b * SUPPLY}",
                                                  ".control", "op", f"print {' '.join(values)}", ".endc", ".end"])
        for node, value in values.items():
            (highs if value else lows).append(printed(out, node) / SUPPLY)

    # Pick the worst levels from the four operating points
    print(f"bench {figures}, operating points low {max(lows):.6f} high {min(highs):.6f}")
    assert figures["low_max"] == pytest.approx(max(lows), abs=TOLERANCE)
    assert figures["high_min"] == pytest.approx(min(highs), abs=TOLERANCE)
