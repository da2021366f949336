"""The clocked bench against a second simulation"""

import shlex
import tomllib

import pytest

from conftest import ROOT
from second_simulation import PROCESS, bench_body, netlists, ngspice, printed
from second_simulation import header as deck_header
from wimcells.measure import levels

NETLISTS = netlists("st_not", "keeper", "write_driver")
BENCH = ROOT / "benches" / "clocked.sp"
CONFIG = ROOT / "signoff" / "cells.toml"
SUPPLY = 0.25
GROUPS = ["write_driver", "keeper", "write_driver_fought", "keeper_fought"]

# Edge level at each sample of the bench
EDGE = [0, 1, 0]

# Agreement asked of the two simulations, as a share of the supply
TOLERANCE = 0.005


def logic(group, edge):
    """Return the value of every gate output of one group at one edge level."""
    data = {"v(data)": 1 - edge, "v(high)": 1, "v(low)": 0}
    if group in ("write_driver", "keeper"):
        name = "driver" if group == "write_driver" else "keeper"
        return data | {f"v({name}_a)": edge, f"v({name}_y)": 1 - edge, f"v({name}_z1)": edge,
                       f"v({name}_z2)": edge}
    name = "driver" if group == "write_driver_fought" else "keeper"
    return {f"v({name}_off1_a)": edge, f"v({name}_off1_y)": 1, f"v({name}_off1_z)": 0,
            f"v({name}_off0_a)": edge, f"v({name}_off0_y)": 0, f"v({name}_off0_z)": 1}


def post_arguments():
    """Return the prefix, --at, --settle and --expect arguments of each group in the clocked bench's post."""
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    post = next(b["post"] for b in benches if b["name"] == f"clocked_{PROCESS}")
    groups = {}
    for command in post.split("&&"):
        words = shlex.split(command)
        assert words[:3] == ["python3", "-m", "wimcells.measure.levels"]
        groups[words[words.index("--prefix") + 1]] = [words[words.index(option) + 1]
                                                      for option in ("--at", "--settle", "--expect")]
    return groups


def test_every_group_is_printed():
    assert list(post_arguments()) == GROUPS


@pytest.mark.parametrize("group", GROUPS)
def test_expectation_follows_the_gates(group):
    at, _, expect = post_arguments()[group]
    assert len(at.split(",")) == len(EDGE)
    given = levels.parse_expect(expect, len(EDGE))
    model = [logic(group, edge) for edge in EDGE]
    assert given == {node: [values[node] for values in model] for node in model[0]}


def test_every_gate_output_is_expected():
    # Collect the outputs of every gate instance in the deck
    outputs = set()
    for line in BENCH.read_text().splitlines():
        if line.startswith("x"):
            fields = line.split()
            outputs.add(f"v({fields[2]})".lower())
    expected = set()
    for _, _, expect in post_arguments().values():
        expected |= set(levels.parse_expect(expect, len(EDGE)))
    assert outputs == expected


def test_bench_levels_match_operating_points(tmp_path, capsys, monkeypatch):
    # Run the bench's transient and each group's post script
    transient = tmp_path / "transient"
    transient.mkdir()
    body = bench_body(BENCH)
    print(f"running the clocked bench on {', '.join(netlist.name for netlist in NETLISTS)} at tt, 25 C")
    ngspice(transient, deck_header(NETLISTS, SUPPLY) + [line for line in body if line.strip().lower() != ".end"] + [".end"])
    monkeypatch.setenv("SIGNOFF_DIR", str(transient))
    figures = {}
    for group, (at, settle, expect) in post_arguments().items():
        assert levels.main(["--prefix", group, "--at", at, "--settle", settle, "--expect", expect]) == 0
        lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
        figures |= {k.strip(): float(v) for k, v in (line.split(" = ") for line in lines)}

    # Read the data input of each gate at each sample
    columns = levels.read_waveform(transient / "levels.txt")
    times = [levels.parse_time(t) for t in post_arguments()["keeper"][0].split(",")]
    for node in ("v(driver_a)", "v(keeper_a)", "v(driver_off1_a)", "v(keeper_off0_a)"):
        assert [int(levels.sample(columns, node, time) > SUPPLY / 2) for time in times] == EDGE

    # Solve the same gates at each edge level
    gates = [line for line in body if line.startswith(("vdd ", "vss ", "x"))]
    points = {}
    for edge in (0, 1):
        folder = tmp_path / f"op_{edge}"
        folder.mkdir()
        print(f"solving the operating point with the edge at {edge * SUPPLY} V")
        nodes = set().union(*(logic(group, edge) for group in GROUPS))
        out = ngspice(folder, deck_header(NETLISTS, SUPPLY) + gates + [f"vedge edge 0 {edge * SUPPLY}", ".control", "op",
                                                  f"print {' '.join(sorted(nodes))}", ".endc", ".end"])
        points[edge] = {node: printed(out, node) / SUPPLY for node in nodes}

    # Pick each group's worst levels from the two operating points
    for group in GROUPS:
        lows = [points[edge][node] for edge in (0, 1) for node, value in logic(group, edge).items() if not value]
        highs = [points[edge][node] for edge in (0, 1) for node, value in logic(group, edge).items() if value]
        print(f"{group}: bench {figures[f'{group}_low_max']:.6f} {figures[f'{group}_high_min']:.6f}, "
              f"operating points {max(lows):.6f} {min(highs):.6f}")
        assert figures[f"{group}_low_max"] == pytest.approx(max(lows), abs=TOLERANCE)
        assert figures[f"{group}_high_min"] == pytest.approx(min(highs), abs=TOLERANCE)
