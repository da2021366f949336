"""The not bench against a second simulation"""

import shlex
import tomllib

import pytest

from conftest import ROOT
from second_simulation import PROCESS, bench_body, netlists, ngspice
from second_simulation import header as deck_header
from wimcells.measure import levels

NETLIST = netlists("st_not")[0]
BENCH = ROOT / "benches" / "not.sp"
CONFIG = ROOT / "signoff" / "cells.toml"
LOW_AT_ZERO = ["v(a)", "v(z1)", "v(z2)"]
HIGH_AT_ZERO = ["v(n1)", "v(y)"]

# Agreement asked of the two simulations, as a share of the supply
TOLERANCE = 0.005


def post_arguments():
    """Return the --at and --expect arguments that the sign-off configuration gives the not bench."""
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    post = next(b["post"] for b in benches if b["name"] == f"not_{PROCESS}")
    words = shlex.split(post)
    return words[words.index("--at") + 1], words[words.index("--expect") + 1]


def test_bench_levels_match_operating_points(tmp_path, capsys, monkeypatch):
    # Run the bench's transient and its post script
    transient = tmp_path / "transient"
    transient.mkdir()
    body = bench_body(BENCH)
    print(f"running the not bench on {NETLIST.name} at tt, 25 C")
    ngspice(transient, deck_header([NETLIST], 0.25) + [line for line in body if line.strip().lower() != ".end"] + [".end"])
    monkeypatch.setenv("SIGNOFF_DIR", str(transient))
    at, expect = post_arguments()
    assert levels.main(["--at", at, "--expect", expect]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = {k.strip(): float(v) for k, v in (line.split(" = ") for line in printed)}

    # Solve the same chain at each input rail
    chain = [line for line in body if line.startswith(("vdd ", "vss ", "x"))]
    points = {}
    for rail in ("0", "0.25"):
        folder = tmp_path / f"op_{rail}"
        folder.mkdir()
        print(f"solving the operating point with the input at {rail} V")
        nodes = HIGH_AT_ZERO + LOW_AT_ZERO
        out = ngspice(folder, deck_header([NETLIST], 0.25) + chain + [f"vin in 0 {rail}", ".control", "op",
                                                  f"print {' '.join(nodes)}", ".endc", ".end"])
        points[rail] = {}
        for node in nodes:
            marker = f"{node} = "
            line = next((l for l in out.splitlines() if l.strip().startswith(marker)), None)
            if line is None:
                pytest.fail(f"no {node} in the operating point output")
            points[rail][node] = float(line.split("=")[1]) / 0.25

    # Pick the worst levels from the two operating points
    lows = [points["0"][n] for n in LOW_AT_ZERO] + [points["0.25"][n] for n in HIGH_AT_ZERO]
    highs = [points["0"][n] for n in HIGH_AT_ZERO] + [points["0.25"][n] for n in LOW_AT_ZERO]
    print(f"bench {figures}, operating points low {max(lows):.6f} high {min(highs):.6f}")
    assert figures["low_max"] == pytest.approx(max(lows), abs=TOLERANCE)
    assert figures["high_min"] == pytest.approx(min(highs), abs=TOLERANCE)
