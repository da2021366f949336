"""Middle-node solver tests"""

import numpy as np
import pytest
from scipy.optimize import brentq

from wimcells.sizing import fit, gates
from wimcells.sizing.circuit import Circuit, SolveError

VDD = 0.25
THERMAL = 8.617333262e-5 * 298.15
MODELS = {
    "nfet": {"i_zero": 3.0e-9, "vth": 0.38, "n": 1.33, "eta": 0.01, "beta": 0.29, "lambda": 0.8,
             "i_junction": 2.0e-16, "m_junction": 1.27},
    "pfet": {"i_zero": 4.0e-9, "vth": 0.11, "n": 1.41, "eta": 0.04, "beta": 0.25, "lambda": 16.0,
             "i_junction": 0.0, "m_junction": 1.0},
}
COUNTS = {"N0": 4, "N1": 1, "N2": 2, "P0": 1, "P1": 2, "P2": 1}


def batch(models, cases=1):
    return ({kind: {name: np.full(cases, value) for name, value in table.items()} for kind, table in models.items()},
            np.full(cases, THERMAL), np.full(cases, VDD))


def held_output(models, input_voltage, output_voltage, counts=COUNTS):
    """Solve both middle nodes with the input and the output held."""
    circuit = Circuit(fixed=["VDD", "VSS", "A", "Y"], free=[])
    gates.st_inverter(circuit, counts, {name: counts[name] for name in ("P0", "P1", "P2")}, "A", "Y", "")
    table, thermal, supply = batch(models)
    voltages = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0, "A": input_voltage / VDD,
                                               "Y": output_voltage / VDD})
    voltages = circuit.settle(voltages, table, thermal, supply)
    return {name: voltages[0, circuit.index[name]] for name in ("XN", "XP")}


def hand_xn(models, input_voltage, output_voltage, counts=COUNTS):
    """Solve the pull-down middle node from the fitted equation alone.

    N0 sinks XN to VSS; N1 joins it to Y and N2 to VDD (thesis Section 2.4.1).
    Every nfet diffusion on XN adds its junction current.
    """
    nfet = models["nfet"]

    def into(x):
        from_n0 = -counts["N0"] * fit.current(nfet, "nfet", x, input_voltage, 0.0, VDD, THERMAL)
        from_n1 = counts["N1"] * fit.channel(nfet, "nfet", output_voltage, input_voltage, x, VDD, THERMAL)
        from_n1 -= counts["N1"] * fit.junction(nfet, "nfet", x, VDD, THERMAL)
        from_n2 = counts["N2"] * fit.channel(nfet, "nfet", VDD, output_voltage, x, VDD, THERMAL)
        from_n2 -= counts["N2"] * fit.junction(nfet, "nfet", x, VDD, THERMAL)
        return from_n0 + from_n1 + from_n2

    return brentq(into, -0.05, VDD + 0.05, xtol=1e-12)


def hand_xp(models, input_voltage, output_voltage):
    """Solve the pull-up middle node with single fingers: Equation 10 of the thesis."""
    pfet = models["pfet"]

    def into(x):
        from_p0 = -fit.channel(pfet, "pfet", x, input_voltage, VDD, VDD, THERMAL)
        from_p1 = fit.channel(pfet, "pfet", output_voltage, input_voltage, x, VDD, THERMAL)
        from_p2 = fit.channel(pfet, "pfet", 0.0, output_voltage, x, VDD, THERMAL)
        return from_p0 + from_p1 + from_p2

    return brentq(into, -0.05, VDD + 0.05, xtol=1e-12)


def test_pull_down_middle_node_matches_hand_calculation():
    # Hold the input low and the output high, where N2 lifts XN (thesis Section 2.4.1)
    print("solving XN with the input low and the output high")
    solved = held_output(MODELS, 0.0, VDD)["XN"]
    hand = hand_xn(MODELS, 0.0, VDD)
    assert solved == pytest.approx(hand, abs=1e-5)

    # Show that a factor of 2 in N0 or swapped N0 and N1 moves XN far past the tolerance
    doubled = hand_xn(MODELS, 0.0, VDD, dict(COUNTS, N0=2 * COUNTS["N0"]))
    swapped = hand_xn(MODELS, 0.0, VDD, dict(COUNTS, N0=COUNTS["N1"], N1=COUNTS["N0"]))
    assert abs(doubled - solved) > 100 * 1e-5
    assert abs(swapped - solved) > 100 * 1e-5


def test_pull_up_middle_node_matches_hand_calculation():
    # Hold the input high and the output low, where P2 pulls XP down
    counts = {name: 1 for name in COUNTS}
    print("solving XP with the input high and the output low")
    solved = held_output(MODELS, VDD, 0.0, counts)["XP"]
    hand = hand_xp(MODELS, VDD, 0.0)
    assert solved == pytest.approx(hand, abs=1e-5)

    # Show that swapping the pull-up and pull-down models moves XP far past the tolerance
    swapped = {"nfet": MODELS["pfet"], "pfet": MODELS["nfet"]}
    assert abs(hand_xp(swapped, VDD, 0.0) - solved) > 100 * 1e-5
    doubled = dict(MODELS, pfet=dict(MODELS["pfet"], i_zero=2 * MODELS["pfet"]["i_zero"]))
    assert held_output(doubled, VDD, 0.0, counts)["XP"] == pytest.approx(solved, abs=1e-5)


def test_gate_follows_its_input():
    # Check the solved gate inverts at the rails
    circuit = gates.st_not(COUNTS, {"P0": 1, "P1": 2, "P2": 1})
    table, thermal, supply = batch(MODELS, 2)
    voltages = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0, "A": np.array([0.0, 1.0]),
                                               "Y": np.array([1.0, 0.0])})
    voltages = circuit.settle(voltages, table, thermal, supply)
    output = voltages[:, circuit.index["Y"]] / VDD
    assert output[0] > 0.9 and output[1] < 0.1


def test_unsettled_case_fails():
    circuit = gates.st_not(COUNTS, {"P0": 1, "P1": 2, "P2": 1})
    table, thermal, supply = batch(MODELS)
    voltages = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0, "A": 0.5, "Y": 0.5})
    with pytest.raises(SolveError, match="did not settle"):
        circuit.settle(voltages, table, thermal, supply, limit=2)
    loose = circuit.settle(voltages, table, thermal, supply, limit=2, strict=False)
    assert np.all(np.isnan(loose[:, circuit.first_free:]))
