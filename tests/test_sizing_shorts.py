"""Exact shorts, exact slopes and settling of the solver"""

import math
import os
import sys

import numpy as np
import pytest

from conftest import ROOT
from wimcells import codes, fingers
from wimcells.ngspice import Job, Runner
from wimcells.sizing import circuit as circuit_module
from wimcells.sizing import evaluate, fit, gates, models, search, write
from wimcells.sizing.circuit import Circuit, SolveError

from test_sizing_solver import MODELS, THERMAL, VDD

COUNTS = {"N0": 4, "N1": 4, "N2": 1, "P0": 3, "P1": 3, "P2": 4}


def batch(cases=1):
    return ({kind: {name: np.full(cases, value) for name, value in table.items()} for kind, table in MODELS.items()},
            np.full(cases, THERMAL), np.full(cases, VDD))


def pfet_stack(series, slots):
    """Return a pfet stack from VDD to a grounded node Y, its gate at VSS."""
    network = Circuit(fixed=["VDD", "VSS", "Y"], free=[])
    network.add_stack("P", "pfet", "Y", "VSS", "VDD", np.array([series]), 1, slots)
    return network


def stack_current(network):
    """Settle the stack and return the current that it passes into Y."""
    table, thermal, supply = batch()
    voltages = gates.initial(network, supply, {"VDD": 1, "VSS": 0, "Y": 0}, default=0.5)
    voltages = network.settle(voltages, table, thermal, supply)
    return network.currents(voltages, table, thermal)[0][0, network.index["Y"]], voltages


def hand_finger_current():
    """Return one pfet finger's current from VDD into Y at 0 V, from the fitted equation by hand."""
    pfet = MODELS["pfet"]
    vgs, vds, vbs = VDD, VDD, 0.0
    x = (vgs - pfet["vth"] - pfet["eta"] * vds + pfet["beta"] * vbs) / (pfet["n"] * THERMAL)
    interpolation = 4 * math.log1p(math.exp(x / 2)) ** 2
    return pfet["i_zero"] * interpolation * (1 - math.exp(-vds / THERMAL)) * (1 + pfet["lambda"] * vds)


def test_seven_bypassed_fingers_carry_one_finger_current():
    # Settle 8 slots with 7 strapped over, and compare with one finger by hand
    print("solving a pfet chain of 8 slots with 7 bypassed")
    current, voltages = stack_current(pfet_stack(1, 8))
    hand = hand_finger_current()
    print(f"chain {current:.6e} A, hand {hand:.6e} A")
    assert current == pytest.approx(hand, rel=1e-9)

    # Check every strapped node took the rail's voltage
    network = pfet_stack(1, 8)
    for step in range(1, 8):
        assert voltages[0, network.index[f"P.{step}"]] == VDD


def test_chain_with_none_bypassed_carries_the_series_current():
    # Compare 8 slots with 8 series fingers against 8 fingers drawn one by one
    print("solving a pfet chain of 8 series fingers, strapped network and plain network")
    strapped, _ = stack_current(pfet_stack(8, 8))
    plain = Circuit(fixed=["VDD", "VSS", "Y"], free=[])
    nodes = ["Y"] + [plain.add_node(f"X{step}") for step in range(1, 8)] + ["VDD"]
    for step in range(8):
        plain.add("pfet", nodes[step], "VSS", nodes[step + 1])
    current, _ = stack_current(plain)
    one = hand_finger_current()
    print(f"strapped {strapped:.6e} A, plain {current:.6e} A, one finger {one:.6e} A")
    assert strapped == pytest.approx(current, rel=1e-9)
    assert strapped < one / 4


def test_network_with_shorts_equals_network_without_the_bypassed_fingers():
    # Solve st_not with 8 slots per pull-up stack against the same counts drawn without slots
    table, thermal, supply = batch(2)
    short = gates.st_not(dict(COUNTS, P0=np.array([3, 3]), P1=np.array([3, 3]), P2=np.array([4, 4])),
                         {"P0": 8, "P1": 8, "P2": 8})
    drawn = gates.st_not(COUNTS, {"P0": 3, "P1": 3, "P2": 4})
    results = []
    for network in (short, drawn):
        voltages = gates.initial(network, supply, {"VDD": 1, "VSS": 0, "A": np.array([0.0, 1.0]),
                                                   "Y": np.array([1.0, 0.0])})
        results.append(network.settle(voltages, table, thermal, supply))

    # Compare every node that both networks have
    for name in drawn.names:
        gap = np.abs(results[0][:, short.index[name]] - results[1][:, drawn.index[name]]).max()
        print(f"{name}: largest gap {gap:.2e} V")
        assert gap < 1e-9, name

    # Check the merged nodes carry the name of the node that they join
    merge = short.compiled()["merge"]
    assert short.names[merge[0, short.index["P0.5"]]] == "VDD"
    assert short.names[merge[0, short.index["P1.5"]]] == "XP"
    assert short.names[merge[0, short.index["P2.5"]]] == "XP"


def test_strap_between_fixed_nodes_fails():
    network = Circuit(fixed=["VDD", "VSS", "A"], free=["Y"])
    network.add("nfet", "Y", "A", "VSS")
    network.shorts.append(("VDD", "A", True))
    with pytest.raises(ValueError, match="fixed node"):
        network.compiled()


def test_slopes_match_central_differences():
    # Compare the exact slopes with central differences away from the kink at zero vds
    rng = np.random.default_rng(7)
    for kind, table in MODELS.items():
        params = {name: np.asarray(value) for name, value in table.items()}
        drain, gate, source = (rng.uniform(0, VDD, 50) for _ in range(3))
        source = np.where(np.abs(drain - source) < 0.01, source + 0.02, source)
        _, *slopes = fit.channel_slopes(params, kind, drain, gate, source, VDD, THERMAL)
        step = 1e-7
        for position, slope in enumerate(slopes):
            moved = [[drain, gate, source][side] + (step if side == position else 0) for side in range(3)]
            back = [[drain, gate, source][side] - (step if side == position else 0) for side in range(3)]
            difference = (fit.channel(params, kind, *moved, VDD, THERMAL)
                          - fit.channel(params, kind, *back, VDD, THERMAL)) / (2 * step)
            error = np.abs(difference - slope) / (np.abs(slope) + 1e-18)
            print(f"{kind} terminal {position}: largest relative error {error.max():.1e}")
            assert error.max() < 1e-5


def test_shorted_finger_keeps_its_conductance():
    # Check the drain slope at zero vds against the channel's conductance by hand
    pfet = MODELS["pfet"]
    params = {name: np.asarray(value) for name, value in pfet.items()}
    _, by_drain, by_gate, by_source = fit.channel_slopes(params, "pfet", 0.1, 0.0, 0.1, VDD, THERMAL)
    x = (0.1 - pfet["vth"] + pfet["beta"] * (0.1 - VDD)) / (pfet["n"] * THERMAL)
    hand = pfet["i_zero"] * 4 * math.log1p(math.exp(x / 2)) ** 2 / THERMAL
    assert by_drain == pytest.approx(hand, rel=1e-12)
    assert by_source == pytest.approx(-hand, rel=1e-12)
    assert by_gate == 0


def test_one_step_is_a_failure():
    network = gates.st_not(COUNTS, {"P0": 3, "P1": 3, "P2": 4})
    table, thermal, supply = batch()
    voltages = gates.initial(network, supply, {"VDD": 1, "VSS": 0, "A": 0.5, "Y": 0.5})
    with pytest.raises(SolveError, match="did not settle in 1 iterations"):
        network.settle(voltages, table, thermal, supply, limit=1)
    loose = network.settle(voltages, table, thermal, supply, limit=1, strict=False)
    assert np.all(np.isnan(loose[:, network.first_free:]))
    assert list(network.unsettled["iterations"]) == [0]


def test_node_with_no_path_is_a_failure():
    # Hang a free node on a gate alone, where no current decides its voltage
    network = gates.st_not(COUNTS, {"P0": 3, "P1": 3, "P2": 4})
    network.add_node("LOOSE")
    network.add("nfet", "VSS", "LOOSE", "VSS")
    table, thermal, supply = batch()
    voltages = gates.initial(network, supply, {"VDD": 1, "VSS": 0, "A": 0, "Y": 1})
    with pytest.raises(SolveError, match="nothing conducts to"):
        network.settle(voltages, table, thermal, supply)
    before = circuit_module.TALLY["floating"]
    loose = network.settle(voltages, table, thermal, supply, strict=False)
    assert np.all(np.isnan(loose[0]))
    assert circuit_module.TALLY["floating"] == before + 1


def test_unstable_state_is_pushed_off_and_tested_again():
    # Start a plain inverter pair exactly at its metastable point
    network = Circuit(fixed=["VDD", "VSS"], free=["S", "SB"])
    for node, output in (("S", "SB"), ("SB", "S")):
        network.add("nfet", output, node, "VSS")
        network.add("pfet", output, node, "VDD")
    table = {"nfet": dict(MODELS["nfet"], i_junction=0.0), "pfet": dict(MODELS["nfet"], i_junction=0.0)}
    cases = {kind: {name: np.array([value]) for name, value in values.items()} for kind, values in table.items()}
    supply = np.array([VDD])
    middle = gates.initial(network, supply, {"VDD": 1, "VSS": 0}, default=0.5)
    settled = network.settle(middle, cases, np.array([THERMAL]), supply)
    s, sb = settled[0, network.index["S"]] / VDD, settled[0, network.index["SB"]] / VDD
    print(f"S {s:.4f} VDD, SB {sb:.4f} VDD")
    assert abs(s - sb) > 0.5


# Latch counts of code 4 before the settling solver, where the strapped solver failed a write of 1 at sf, 50 C
STRAPPED_CODE_FOUR = ROOT / "tests" / "cases" / "latch_code4_strapped.toml"

# Largest gap between the solver's stored nodes and ngspice's, as a share of VDD
SECOND_SIMULATION = 0.02

sys.path.insert(0, str(ROOT / "studies" / "latch"))
import netlist  # noqa: E402


def latch_network(table):
    """Return the solver's latch and its counts for a finger table of st_not, keeper and write driver."""
    driver, keeper, writer = (write.active_counts(table[cell]) for cell in ("st_not", "keeper", "write_driver"))
    slots = {name: driver[name] for name in ("P0", "P1", "P2")}
    clocked = {name: max(keeper.get(name, 1), writer.get(name, 1)) for name in ("P0", "P1", "P2", "PS", "NS")}
    return gates.latch(driver, keeper, writer, slots, clocked)


def corner_models(name):
    corners, fits, _ = models.load(ROOT / "sizing" / "fit.toml")
    corner = [entry for entry in corners if entry.name == name]
    return corner[0], evaluate.corner_batch(corner, fits, 1)


def solver_write_of_one(table, corner_name, start_s=0.0):
    """Write 1 from S at `start_s` of VDD and SB high; return S and SB as shares of VDD."""
    _, (batch_models, thermal, supply) = corner_models(corner_name)
    network = latch_network(table)
    start = gates.initial(network, supply, {"VDD": 1, "VSS": 0, "W": 1, "WB": 0, "D": 0, "S": start_s, "SB": 1})
    written = network.settle(start, batch_models, thermal, supply)
    return (written[0, network.index["S"]] / supply[0], written[0, network.index["SB"]] / supply[0])


def ngspice_state(tmp_path, table, corner_name, kind, data, start):
    """Run the latch study's deck at the corner and return S and SB at its end as shares of VDD."""
    corner, _ = corner_models(corner_name)
    widths = netlist.Widths.from_table(table)
    deck = netlist.deck(table, widths, corner.process, corner.temperature, os.environ.get("PDK_ROOT", "/opt/pdk"),
                        kind, data, start, hold=netlist.RUN_SUPPLY if kind == "hold" else None)
    runner = Runner(tmp_path / "runs", workers=1)
    runner.run([Job(f"{kind}_{corner_name}", deck, ("latch.txt",))])
    rows = np.loadtxt(tmp_path / "runs" / "worker_0" / "latch.txt", skiprows=1)
    supply = rows[-1, 1]
    return rows[-1, 2] / supply, rows[-1, 3] / supply


@pytest.mark.xfail(strict=True, reason="listed miss: the write succeeds with exact shorts (S 0.986 VDD), as the "
                   "kit's models write it in ngspice (0.987 VDD); the failing root came from the straps")
def test_failing_write_of_one_at_code_four_sf_fails():
    # Write 1 from a held 0 at sf, 50 C with the counts of code 4 before the settling solver
    table = fingers.load(STRAPPED_CODE_FOUR)
    s, sb = solver_write_of_one(table, "sf_50")
    print(f"write of 1 at sf_50: S {s:.4f} VDD, SB {sb:.4f} VDD")
    assert s == pytest.approx(0.063, abs=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: with exact shorts the network has no root with S low "
                   "while the write line is high, so a write started at S = 0.063 VDD reaches 0.986 VDD")
def test_write_started_on_the_failing_root_fails():
    # Start the write of 1 from the state that the strapped solver ended in
    table = fingers.load(STRAPPED_CODE_FOUR)
    s, _ = solver_write_of_one(table, "sf_50", start_s=0.063)
    print(f"write of 1 from S = 0.063 VDD: S {s:.4f} VDD")
    assert s < evaluate.BAND[1]


def test_write_of_one_at_code_four_sf_matches_ngspice(tmp_path):
    # Compare the solver's written state with the end of ngspice's write transient
    table = fingers.load(STRAPPED_CODE_FOUR)
    solved = solver_write_of_one(table, "sf_50")
    simulated = ngspice_state(tmp_path, table, "sf_50", "write", "VSS", (0.0, netlist.RUN_SUPPLY))
    print(f"write of 1 at sf_50: solver S {solved[0]:.4f} SB {solved[1]:.4f}, "
          f"ngspice S {simulated[0]:.4f} SB {simulated[1]:.4f} VDD")
    assert solved[0] == pytest.approx(simulated[0], abs=SECOND_SIMULATION)
    assert solved[1] == pytest.approx(simulated[1], abs=SECOND_SIMULATION)
    assert simulated[0] > evaluate.BAND[1]


def test_held_one_at_the_fs_code_matches_ngspice(tmp_path):
    # Hold 1 at fs, 50 C at the code that fs carries, the data line asking for 0
    trim = codes.load(ROOT / "sizing" / "trim.toml")
    number = codes.carried(ROOT / "sizing" / "codes.toml")["fs"]
    table = codes.at_code(fingers.load(ROOT / "sizing" / "fingers.toml"), trim, number)
    _, (batch_models, thermal, supply) = corner_models("fs_50")
    network = latch_network(table)
    start = gates.initial(network, supply, {"VDD": 1, "VSS": 0, "W": 0, "WB": 1, "D": 1, "S": 1, "SB": 0})
    held = network.settle(start, batch_models, thermal, supply, clamp=("S", "SB"))
    solved = (held[0, network.index["S"]] / supply[0], held[0, network.index["SB"]] / supply[0])

    # Run the same hold in ngspice at the full supply until it settles
    simulated = ngspice_state(tmp_path, table, "fs_50", "hold", "VDD", (netlist.RUN_SUPPLY, 0.0))
    print(f"held 1 at fs_50, code {number}: solver S {solved[0]:.4f} SB {solved[1]:.4f}, "
          f"ngspice S {simulated[0]:.4f} SB {simulated[1]:.4f} VDD")
    assert solved[0] == pytest.approx(simulated[0], abs=SECOND_SIMULATION)
    assert solved[1] == pytest.approx(simulated[1], abs=SECOND_SIMULATION)


def small_search(monkeypatch, limit):
    """Run the search over the tt pick at tt_25 on one worker with `limit` iterations; return its results."""
    corners, fits, _ = models.load(ROOT / "sizing" / "fit.toml")
    part = [corner for corner in corners if corner.name == "tt_25"]
    monkeypatch.setattr(circuit_module, "ITERATION_LIMIT", limit)
    for reason in search.UNSETTLED:
        monkeypatch.setitem(search.UNSETTLED, reason, 0)
    chosen = [search.Candidate(16, 1, 4, 8, 0, 1)]
    return search.evaluate_all(chosen, part, fits, workers=1), part


def test_search_with_too_few_steps_fails(monkeypatch):
    # Starve every case of the search, the deciding ones with them
    results, part = small_search(monkeypatch, 3)
    print(f"unsettled: {search.UNSETTLED}")
    assert search.UNSETTLED["iterations"] > 0
    with pytest.raises(search.SettleError, match="did not settle"):
        search.require_settled(results, part)


def test_search_with_enough_steps_settles(monkeypatch):
    results, part = small_search(monkeypatch, circuit_module.ITERATION_LIMIT)
    search.require_settled(results, part)
    assert sum(search.UNSETTLED.values()) == 0
