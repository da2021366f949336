"""st_nand2 in the sizing solver"""

import pytest

from conftest import ROOT
from wimcells import codes, fingers
from wimcells.sizing import evaluate, gates, middle, models, search, write

FIT = ROOT / "sizing" / "fit.toml"
FINGERS = fingers.load(ROOT / "sizing" / "fingers.toml")
TRIM = codes.load(ROOT / "sizing" / "trim.toml")
CARRIED = codes.carried(ROOT / "sizing" / "codes.toml")
CORNERS, FITS, _ = models.load(FIT)
ST_NOT = search.Candidate(*(middle.active_counts(FINGERS)[name] for name in ("N0", "N2", "P0", "P2")))
PFET_GROUPS = ("P0A", "P0B", "P1A", "P1B", "P2")
NAND2_KEYS = ("N0A", "N1A", "N2", "P0A", "P1A", "P2")


def corners(*names):
    return [corner for corner in CORNERS if corner.name in names] if names else CORNERS


def process_corners(process):
    return [corner for corner in CORNERS if corner.process == process]


def at_code(code):
    """Return st_not as a Candidate and st_nand2 as an Nand2, both as drawn at one trim code."""
    drawn = codes.at_code(FINGERS, TRIM, code)
    not_counts = write.active_counts(drawn["st_not"])
    nand_counts = write.active_counts(drawn["st_nand2"])
    return (search.Candidate(*(not_counts[name] for name in ("N0", "N2", "P0", "P2"))),
            search.Nand2(*(nand_counts[name] for name in NAND2_KEYS)))


def chain_levels(counts, at, base=ST_NOT, kinds=(None, "nfet", "pfet")):
    """Return the worst chain levels of one st_nand2 driven by st_not of `base` over the model sets at `at`."""
    high, low, _ = search.evaluate_nand2([counts], at, FITS, base, kinds)[0]
    return high, low


def solve(circuit, corner, held, start):
    """Settle one network at one corner with its fixed nodes held at shares of VDD."""
    table, thermal, supply = models.batch(corners(corner), FITS)
    voltages = gates.initial(circuit, supply, dict(held, VDD=1, VSS=0), default=start)
    voltages[:, circuit.index["Y"]] = start * supply
    voltages = circuit.settle(voltages, table, thermal, supply)
    return {name: voltages[0, circuit.index[name]] / supply[0] for name in circuit.names}


def test_not_counts_per_input_are_rejected_at_fs_50():
    # Give every input st_not's own counts at fs's code, as the review's NAND2 had
    base, _ = at_code(CARRIED["fs"])
    counts = search.Nand2.from_st_not(base)
    print(f"solving {counts} at fs_50, code {CARRIED['fs']}")

    # Show that st_not itself holds there, so the miss is the NAND2's
    not_high, not_low, _ = search.evaluate_st_not([base], corners("fs_50"), FITS)[0]
    assert evaluate.levels_hold(not_high, not_low)
    high, low = chain_levels(counts, corners("fs_50"), base, kinds=(None,))
    print(f"fs_50: st_not high {not_high[0]:.3f}, low {not_low[0]:.3f}; st_nand2 high {high[0]:.3f}, "
          f"low {low[0]:.3f} of VDD")
    assert not evaluate.levels_hold(high, low)
    assert low[0] > evaluate.BAND[0]


def test_drawn_counts_are_the_default_code():
    base, nand = at_code(TRIM["default"])
    assert base.st_not() == middle.active_counts(FINGERS)
    assert nand.counts() == write.active_counts(FINGERS["st_nand2"])


@pytest.mark.parametrize("process", sorted(CARRIED))
def test_solver_counts_hold_with_the_margin_at_each_process_code(process):
    # Solve st_nand2 and its st_not as drawn at the code that the process's dies carry
    base, nand = at_code(CARRIED[process])
    print(f"{process}, code {CARRIED[process]}: solving {nand} with each type weakened")
    high, low = chain_levels(nand, process_corners(process), base)
    for corner, value_high, value_low in zip(process_corners(process), high, low):
        print(f"{corner.name}: high {value_high:.3f}, low {value_low:.3f}")
    assert evaluate.levels_hold(high, low)


@pytest.mark.parametrize("process", sorted(CARRIED))
def test_solver_counts_hold_with_the_fitted_models_at_each_process_code(process):
    base, nand = at_code(CARRIED[process])
    print(f"{process}, code {CARRIED[process]}: solving {nand} with the fitted models")
    high, low = chain_levels(nand, process_corners(process), base, kinds=(None,))
    for corner, value_high, value_low in zip(process_corners(process), high, low):
        print(f"{corner.name}: high {value_high:.3f}, low {value_low:.3f}")
    assert evaluate.levels_hold(high, low)


@pytest.mark.parametrize("process", sorted(TRIM["searched"]))
def test_solver_counts_hold_with_the_margin_at_each_searched_code(process):
    # Solve at the code of each process's own finger search, where the st_nand2 search picked
    code = TRIM["searched"][process]
    base, nand = at_code(code)
    print(f"{process}, searched code {code}: solving {nand} with each type weakened")
    high, low = chain_levels(nand, process_corners(process), base)
    assert evaluate.levels_hold(high, low)


def test_default_code_fails_at_fs():
    # Show that the check can fail: the drawn code is not fs's and its chain does not hold there
    base, nand = at_code(TRIM["default"])
    assert CARRIED["fs"] != TRIM["default"]
    high, low = chain_levels(nand, process_corners("fs"), base, kinds=(None,))
    print(f"fs at the default code: high {high}, low {low}")
    assert not evaluate.levels_hold(high, low)


def tied_output(counts, corner, level, start):
    """Solve st_nand2 with both inputs at `level` of VDD."""
    circuit = gates.st_nand2(counts, {name: counts[name] for name in PFET_GROUPS})
    return solve(circuit, corner, {"A": level, "B": level}, start)["Y"]


def not_output(counts, corner, level, start):
    circuit = gates.st_not(counts, {name: counts[name] for name in ("P0", "P1", "P2")})
    return solve(circuit, corner, {"A": level}, start)["Y"]


# Input point of the tied check: tt, 25 C, on the high branch just short of the rising point
# There the output already sags, so a change of strength moves it. The drawn
# code's rising point at tt, 25 C lies near 0.87 VDD.
TIED = ("tt_25", 0.82, 1.0)
TOLERANCE = 0.004


def test_tied_inputs_at_doubled_counts_match_st_not():
    # Tie A to B at the thesis's start, which has st_not's strength (thesis Section 2.4.3)
    doubled = search.Nand2.from_st_not(ST_NOT, factor=2).counts()
    tied = tied_output(doubled, *TIED)
    alone = not_output(ST_NOT.st_not(), *TIED)
    print(f"{TIED[0]} at {TIED[1]} VDD: st_nand2 with tied inputs {tied:.4f}, st_not {alone:.4f} of VDD")
    assert tied == pytest.approx(alone, abs=TOLERANCE)

    # Show that a factor of 2 in the pull-down or the pull-up moves the output past the tolerance
    halved = dict(doubled, N0A=doubled["N0A"] // 2, N0B=doubled["N0B"] // 2, N1A=doubled["N1A"] // 2,
                  N1B=doubled["N1B"] // 2)
    longer = {name: 2 * value if name in ("P0A", "P0B", "P1A", "P1B") else value for name, value in doubled.items()}
    for label, changed in (("nfet pairs at half", halved), ("pfet pairs twice as long", longer)):
        moved = tied_output(changed, *TIED)
        print(f"{label}: {moved:.4f} of VDD")
        assert abs(moved - alone) > 5 * TOLERANCE


@pytest.mark.parametrize("a, b, on, off", [
    (1, 0, "MN1", "MN0"),
    (0, 1, "MN0", "MN1"),
])
def test_each_input_reaches_its_own_fingers(a, b, on, off):
    # With one input high the output stays high; the inner node of its series pair follows Y or VSS
    counts = search.Nand2.from_st_not(ST_NOT, factor=2).counts()
    circuit = gates.st_nand2(counts, {name: counts[name] for name in PFET_GROUPS})
    state = solve(circuit, "tt_25", {"A": a, "B": b}, 1.0)
    print(f"A={a} B={b}: " + " ".join(f"{name} {state[name]:.3f}" for name in ("Y", "XN", "MN0", "MN1")))
    assert state["Y"] > 0.9
    if a:
        # N0A holds MN0 at VSS and N1A joins MN1 to Y
        assert state["MN0"] < 0.05 and abs(state["MN1"] - state["Y"]) < 0.05
    else:
        # N0B joins MN0 to XN and N1B joins MN1 to XN
        assert abs(state["MN0"] - state["XN"]) < 0.1 and abs(state["MN1"] - state["XN"]) < 0.05


def test_nand2_truth_table_with_ideal_inputs():
    counts = search.Nand2.from_st_not(ST_NOT, factor=2).counts()
    circuit = gates.st_nand2(counts, {name: counts[name] for name in PFET_GROUPS})
    for a, b in evaluate.NAND2_COMBINATIONS:
        output = solve(circuit, "tt_25", {"A": a, "B": b}, 1.0 - a * b)["Y"]
        print(f"A={a} B={b}: Y {output:.3f} of VDD")
        assert (output > 0.9) if a * b == 0 else (output < 0.1)
