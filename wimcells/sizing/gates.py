"""Gate networks for the solver"""

import numpy as np

from wimcells.sizing.circuit import SWEEP_INERTIA, Circuit

# Pull-up drive groups of st_nand2: name, gate, drain and source
NAND2_PULL_UP = (("P0A", "A", "XP", "VDD"), ("P0B", "B", "XP", "VDD"),
                 ("P1A", "A", "Y", "XP"), ("P1B", "B", "Y", "XP"))


def st_inverter(circuit, counts, slots, input_node, output, prefix, ground="VSS", supply="VDD"):
    """Add an ST inverter (thesis Section 2.4.1) from `input_node` to `output`.

    `counts` maps N0, N1 and N2 to parallel counts and P0, P1 and P2 to
    series counts, each a number or an array over the batch; `slots` gives
    the largest series count of each pfet group. The pull-down ends at
    `ground` and the pull-up at `supply`, so that cut devices can sit
    between a stack and its rail.
    """
    xn = circuit.add_node(f"{prefix}XN")
    xp = circuit.add_node(f"{prefix}XP")
    circuit.add_node(output)
    circuit.add("nfet", xn, input_node, ground, counts["N0"])
    circuit.add("nfet", output, input_node, xn, counts["N1"])
    circuit.add("nfet", "VDD", output, xn, counts["N2"])
    circuit.add_stack(f"{prefix}P0", "pfet", xp, input_node, supply, counts["P0"], 1, slots["P0"])
    circuit.add_stack(f"{prefix}P1", "pfet", output, input_node, xp, counts["P1"], 1, slots["P1"])
    circuit.add_stack(f"{prefix}P2", "pfet", "VSS", output, xp, counts["P2"], 1, slots["P2"])
    return circuit


def st_not(counts, slots):
    """Return the network of st_not with input A and output Y."""
    circuit = Circuit(fixed=["VDD", "VSS", "A"], free=[])
    return st_inverter(circuit, counts, slots, "A", "Y", "")


def st_nand2(counts, slots):
    """Return the network of st_nand2 with inputs A and B and output Y (thesis Section 2.4.3).

    Each nfet of st_not becomes two in series, N0A and N0B through MN0 and
    N1A and N1B through MN1, and each pfet two in parallel, P0A with P0B and
    P1A with P1B. The feedback devices N2 and P2 stay single groups.
    `counts` maps the nfet groups to parallel counts and the pfet groups to
    series counts; `slots` gives the largest series count of each pfet group.
    """
    circuit = Circuit(fixed=["VDD", "VSS", "A", "B"], free=[])
    for node in ("Y", "XN", "XP", "MN0", "MN1"):
        circuit.add_node(node)
    circuit.add("nfet", "MN0", "A", "VSS", counts["N0A"])
    circuit.add("nfet", "XN", "B", "MN0", counts["N0B"])
    circuit.add("nfet", "Y", "A", "MN1", counts["N1A"])
    circuit.add("nfet", "MN1", "B", "XN", counts["N1B"])
    circuit.add("nfet", "VDD", "Y", "XN", counts["N2"])
    for name, gate, drain, source in NAND2_PULL_UP:
        circuit.add_stack(name, "pfet", drain, gate, source, counts[name], 1, slots[name])
    circuit.add_stack("P2", "pfet", "VSS", "Y", "XP", counts["P2"], 1, slots["P2"])
    return circuit


def clocked_inverter(circuit, counts, slots, input_node, output, prefix, enable, enable_bar, shunt_gate,
                     shielded_cut=False):
    """Add an ST inverter whose stacks are cut from the rails unless `enable` is high.

    The pfet cut is a shielded pair (PC1 from VDD, PC2 to P0) gated by
    `enable_bar`, with a shunt (PS) from the pair's middle to VSS gated by
    `shunt_gate`; PS is a chain of series fingers (architecture, Devices and
    Memory). The nfet cut NC is a single group from N0 to VSS gated by
    `enable`, or, with `shielded_cut`, the mirror pair NC1 from VSS and NC2 to
    N0 with a shunt NS from their middle to VDD, also gated by `shunt_gate`.
    NC, NC1, NC2, PC1 and PC2 are parallel counts of single fingers, and PS
    and NS series counts of one branch.
    """
    cut_low = circuit.add_node(f"{prefix}CN")
    cut_high = circuit.add_node(f"{prefix}CP")
    middle = circuit.add_node(f"{prefix}CM")
    st_inverter(circuit, counts, slots, input_node, output, prefix, ground=cut_low, supply=cut_high)
    if shielded_cut:
        low_middle = circuit.add_node(f"{prefix}CNM")
        circuit.add("nfet", low_middle, enable, "VSS", counts["NC1"])
        circuit.add("nfet", cut_low, enable, low_middle, counts["NC2"])
        circuit.add_stack(f"{prefix}NS", "nfet", "VDD", shunt_gate, low_middle, counts["NS"], 1,
                          slots.get("NS"))
    else:
        circuit.add("nfet", cut_low, enable, "VSS", counts["NC"])
    circuit.add("pfet", middle, enable_bar, "VDD", counts["PC1"])
    circuit.add("pfet", cut_high, enable_bar, middle, counts["PC2"])
    circuit.add_stack(f"{prefix}PS", "pfet", "VSS", shunt_gate, middle, counts["PS"], 1, slots.get("PS"))
    return circuit


def latch(driver, keeper, writer, slots, clocked_slots=None):
    """Return the clocked latch of the bitcell: driver S to SB, keeper SB to S, writer D to S.

    The keeper is cut while the write line W is high, and its shunt is gated
    by the write line's complement WB. The writer drives S only while W is
    high; its nfet cut is the mirror pair, and both its shunts are gated by
    S, the node that it protects.
    """
    clocked_slots = clocked_slots or slots
    circuit = Circuit(fixed=["VDD", "VSS", "W", "WB", "D"], free=["S", "SB"])
    st_inverter(circuit, driver, slots, "S", "SB", "driver.")
    clocked_inverter(circuit, keeper, clocked_slots, "SB", "S", "keeper.", enable="WB", enable_bar="W",
                     shunt_gate="WB")
    clocked_inverter(circuit, writer, clocked_slots, "D", "S", "writer.", enable="W", enable_bar="WB",
                     shunt_gate="S", shielded_cut=True)
    return circuit


def initial(circuit, supply, guesses, default=0.5):
    """Return a start state: guesses as shares of the supply, the rest at `default`."""
    voltages = np.outer(supply, np.full(len(circuit.names), default))
    for name, ratio in guesses.items():
        voltages[:, circuit.index[name]] = np.asarray(ratio) * supply
    return voltages


def repeated(models, thermal, supply, times):
    """Return models, thermal voltages and supplies of a batch repeated `times` times, the batch fastest."""
    return ({kind: {name: np.tile(values, times) for name, values in table.items()} for kind, table in models.items()},
            np.tile(thermal, times), np.tile(supply, times))


def repeated_counts(counts, times):
    """Return counts over a batch repeated `times` times; shared counts stay as they are."""
    return {name: np.tile(value, times) if np.ndim(value) else value for name, value in counts.items()}


def transfer(circuit, models, thermal, supply, points=101, input_node="A", output="Y", swept=None):
    """Sweep the input up from 0 and back down from VDD; return input ratios and output ratios.

    Each point starts from the last one, so the sweep keeps the gate's
    hysteresis as a DC sweep in ngspice does. A gate of several inputs
    passes `swept`, a boolean array over the cases for each input: each case
    sweeps the inputs that are true there and holds the others at VDD. Both
    directions run as one batch, point by point.
    """
    ratios = np.linspace(0, 1, points)
    cases = len(supply)
    if swept is None:
        swept = {input_node: np.ones(cases, dtype=bool)}
    inputs = tuple(swept)
    both = circuit.tiled(2)
    both_models, both_thermal, both_supply = repeated(models, thermal, supply, 2)
    both_swept = repeated_counts(swept, 2)

    # Start the up sweep high and the down sweep low
    start = np.repeat([1.0, 0.0], cases)
    voltages = np.outer(both_supply, np.ones(len(both.names))) * start[:, None]
    voltages[:, both.index["VDD"]] = both_supply
    voltages[:, both.index["VSS"]] = 0.0
    outputs = []
    for up, down in zip(ratios, ratios[::-1]):
        ratio = np.repeat([up, down], cases)
        for name in inputs:
            voltages[:, both.index[name]] = np.where(both_swept[name], ratio, 1.0) * both_supply
        voltages = both.settle(voltages, both_models, both_thermal, both_supply, inertia=SWEEP_INERTIA)
        outputs.append(voltages[:, both.index[output]] / both_supply)
    outputs = np.array(outputs).T
    return ratios, outputs[:cases], outputs[cases:, ::-1]


def crossing(ratios, outputs, direction):
    """Return the input ratio where each output first crosses one half, or NaN.

    The up sweep is read from the low input end and the down sweep from the
    high end, so each finds the point where the gate switched.
    """
    found = np.full(outputs.shape[0], np.nan)
    for case in range(outputs.shape[0]):
        values = outputs[case] if direction == "up" else outputs[case, ::-1]
        inputs = ratios if direction == "up" else ratios[::-1]
        below = values < 0.5 if direction == "up" else values > 0.5
        hits = np.flatnonzero(below)
        if len(hits) == 0 or hits[0] == 0:
            continue
        step = hits[0]
        before, after = values[step - 1], values[step]
        share = (before - 0.5) / (before - after)
        found[case] = inputs[step - 1] + share * (inputs[step] - inputs[step - 1])
    return found
