"""Levels, switching points and leakage of candidate counts"""

import numpy as np

from wimcells.sizing import gates
from wimcells.sizing.gates import repeated, repeated_counts
from wimcells.sizing.models import batch

CHAIN_STAGES = 6
BAND = (0.25, 0.75)

# A chain whose levels move less than this share of VDD in a stage has settled
SETTLED_CHANGE = 1e-4


def tile(values, corners):
    """Repeat each candidate's value once for every corner, corner fastest."""
    return np.repeat(np.asarray(values), corners)


def per_case(corners, *arrays):
    """Split arrays over candidates x corners into one tuple of slices per candidate."""
    cases = len(arrays[0]) // corners
    return [tuple(array[number * corners:(number + 1) * corners] for array in arrays) for number in range(cases)]


def levels_hold(high, low):
    """Return whether every high and low level lies on its side of the band."""
    return bool(np.all(high >= BAND[1]) and np.all(low <= BAND[0]))


def corner_batch(corners, fits, candidates):
    """Return models, thermal voltages and supplies for candidates x corners, corner fastest."""
    models, thermal, supply = batch(corners, fits)
    repeat = lambda array: np.tile(array, candidates)
    return ({kind: {name: repeat(values) for name, values in table.items()} for kind, table in models.items()},
            repeat(thermal), repeat(supply))


def supply_current(circuit, voltages, models, thermal):
    """Return the current that each case draws from VDD."""
    into, _ = circuit.currents(voltages, models, thermal)
    return -into[:, circuit.index["VDD"]]


def st_not_levels(counts, slots, models, thermal, supply, stages=CHAIN_STAGES):
    """Return the high and low output ratios of a long chain of st_not, and its supply currents.

    The chain starts from ideal rails, and each stage's output drives the
    next, so the levels are those that a ring or a long chain settles to.
    """
    circuit = gates.st_not(counts, slots)
    high_input = np.zeros_like(supply)
    low_input = supply.copy()
    for _ in range(stages):
        state_high = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0, "Y": 1}, default=1.0)
        state_high[:, circuit.index["A"]] = high_input
        state_high = circuit.settle(state_high, models, thermal, supply, strict=False)
        state_low = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0, "Y": 0}, default=0.5)
        state_low[:, circuit.index["A"]] = low_input
        state_low = circuit.settle(state_low, models, thermal, supply, strict=False)
        high_output = state_high[:, circuit.index["Y"]]
        low_output = state_low[:, circuit.index["Y"]]
        high_input, low_input = low_output, high_output
    current = np.maximum(supply_current(circuit, state_high, models, thermal),
                         supply_current(circuit, state_low, models, thermal))
    return high_output / supply, low_output / supply, current


def latch_levels(driver, keeper, writer, slots, models, thermal, supply, clocked_slots=None):
    """Return the latch's figures at each case: hold and write levels, and the hold current.

    Each hold keeps its value while the data line asks for the other one.
    Each write starts from the opposite hold. The worst figures are
    reported as the highest low and the lowest high of S and SB. Both
    stored values run as one batch.
    """
    cases = len(supply)
    circuit = gates.latch(repeated_counts(driver, 2), repeated_counts(keeper, 2), repeated_counts(writer, 2),
                          repeated_counts(slots, 2), repeated_counts(clocked_slots or slots, 2))
    both_models, both_thermal, both_supply = repeated(models, thermal, supply, 2)
    stored = np.repeat([0, 1], cases)

    # Hold each stored value against the opposite data
    # The write driver inverts, so data equal to the stored value asks for the other one.
    state = gates.initial(circuit, both_supply, {"VDD": 1, "VSS": 0, "W": 0, "WB": 1, "D": stored,
                                                 "S": stored, "SB": 1 - stored})
    held = circuit.settle(state, both_models, both_thermal, both_supply, clamp=("S", "SB"), strict=False)

    # Write the other value from each hold
    written = held.copy()
    written[:, circuit.index["W"]] = both_supply
    written[:, circuit.index["WB"]] = 0
    written[:, circuit.index["D"]] = stored * both_supply
    written = circuit.settle(written, both_models, both_thermal, both_supply, strict=False)

    # Take the highest low and the lowest high of S and SB over the four states
    low, high = [], []
    for state in (held, written):
        s = state[:, circuit.index["S"]] / both_supply
        sb = state[:, circuit.index["SB"]] / both_supply
        value = stored if state is held else 1 - stored
        low.append(np.where(value == 0, s, sb).reshape(2, cases))
        high.append(np.where(value == 0, sb, s).reshape(2, cases))
    current = supply_current(circuit, held, both_models, both_thermal).reshape(2, cases)
    return (np.max(np.concatenate(low), axis=0), np.min(np.concatenate(high), axis=0),
            np.maximum(current[0], current[1]))


def switching_points(counts, slots, models, thermal, supply, points=101):
    """Return the rising and falling switching points of st_not as shares of VDD."""
    circuit = gates.st_not(counts, slots)
    ratios, up, down = gates.transfer(circuit, models, thermal, supply, points=points)
    return gates.crossing(ratios, up, "up"), gates.crossing(ratios, down, "down")


# Input combinations of st_nand2 as (A, B)
NAND2_COMBINATIONS = ((0, 0), (0, 1), (1, 0), (1, 1))

# Transitions that change the output of st_nand2, as (from, to) combination numbers
NAND2_TRANSITIONS = ((0, 3), (1, 3), (2, 3), (3, 0), (3, 1), (3, 2))


def start_state(circuit, supply, wanted):
    """Return a start state with the output at `wanted` (0 or 1 per case).

    A case that wants a high output starts with every free node at VDD, and
    one that wants a low output with them at VDD/2, as st_not_levels starts.
    """
    state = np.outer(supply, np.ones(len(circuit.names))) * np.where(wanted, 1.0, 0.5)[:, None]
    state[:, circuit.index["VDD"]] = supply
    state[:, circuit.index["VSS"]] = 0
    state[:, circuit.index["Y"]] = wanted * supply
    return state


def settle_transitions(circuit, inputs, wanted, models, thermal, supply, sources, moves=None):
    """Settle a gate in each input state from a cold start, then in each transition between states.

    `inputs` maps each input node to its voltage in every state, an array of
    states x cases; `wanted` gives the output that each state asks for.
    `sources` lists (from, to) pairs of state numbers. Each transition starts
    from the settled state `from` with the inputs of `to`, so that a gate
    whose output cannot leave a branch stays on it, as in a transient.
    `moves` is the same network built for a batch of len(sources) x cases,
    where that differs from states x cases. Returns the output voltages of
    the cold states and of the transitions, and the cold states.
    """
    states, cases = len(wanted), len(supply)
    batch_models, batch_thermal, batch_supply = repeated(models, thermal, supply, states)
    cold = start_state(circuit, batch_supply, np.repeat(wanted, cases))
    for node, values in inputs.items():
        cold[:, circuit.index[node]] = np.concatenate(values)
    cold = circuit.settle(cold, batch_models, batch_thermal, batch_supply, strict=False).reshape(states, cases, -1)

    # Start every transition from its settled source with the inputs of its target
    moved = np.concatenate([cold[source] for source, _ in sources])
    for node, values in inputs.items():
        moved[:, circuit.index[node]] = np.concatenate([values[target] for _, target in sources])
    moved_models, moved_thermal, moved_supply = repeated(models, thermal, supply, len(sources))
    moved = (moves or circuit).settle(moved, moved_models, moved_thermal, moved_supply, strict=False)
    output = circuit.index["Y"]
    return cold[:, :, output], moved[:, output].reshape(len(sources), cases), cold


def subset(models, thermal, supply, counts, rows):
    """Return models, thermal voltages, supplies and counts of the chosen cases of a batch."""
    return ({kind: {name: values[rows] for name, values in table.items()} for kind, table in models.items()},
            thermal[rows], supply[rows], {name: value[rows] if np.ndim(value) else value for name, value in counts.items()})


def st_nand2_levels(counts, slots, not_counts, not_slots, models, thermal, supply, stages=CHAIN_STAGES):
    """Return the levels of st_nand2 in a chain of st_nand2 and st_not, and its supply current.

    The chain starts from ideal rails. At each stage both inputs of st_nand2
    sit at the worst levels that an st_not or an st_nand2 of the stage before
    gives, the highest low and the lowest high, in all four combinations and
    in the six transitions that change its output (00, 01 and 10 to 11 and
    back). st_not takes the same levels, in both states and both
    transitions. A case stops at the first stage whose levels leave the
    band, because a gate of the chain has then failed, and once its levels
    change by less than SETTLED_CHANGE of VDD from one stage to the next.

    Returns a dict of arrays over the batch, as shares of VDD, from each
    case's last stage: `high` and `low` of st_nand2, `chain_high` and
    `chain_low` of both gates, and `outputs`, the worst output of each
    combination; `current`, the worst supply current of st_nand2 in its
    four cold states, in amperes; and `stages`, the stages that each case ran.
    """
    cases = len(supply)
    combinations = len(NAND2_COMBINATIONS)
    wanted = np.array([1 - a * b for a, b in NAND2_COMBINATIONS])
    found = {name: np.full(cases, np.nan) for name in ("high", "low", "chain_high", "chain_low", "current")}
    found["outputs"] = {f"{a}{b}": np.full(cases, np.nan) for a, b in NAND2_COMBINATIONS}
    found["stages"] = np.zeros(cases, dtype=int)
    high_input = supply.copy()
    low_input = np.zeros_like(supply)
    active = np.arange(cases)
    for _ in range(stages):
        # Take the cases that are still running
        part_models, part_thermal, part_supply, part_counts = subset(models, thermal, supply, counts, active)
        _, _, _, part_not = subset(models, thermal, supply, not_counts, active)
        levels = (low_input[active], high_input[active])

        # Settle st_not with its input low and high, and across both edges
        inverter = gates.st_not(repeated_counts(part_not, 2), not_slots)
        not_cold, not_moved, _ = settle_transitions(
            inverter, {"A": np.array(levels)}, np.array([1, 0]), part_models, part_thermal, part_supply,
            ((1, 0), (0, 1)))
        not_high = np.minimum(not_cold[0], not_moved[0])
        not_low = np.maximum(not_cold[1], not_moved[1])

        # Settle st_nand2 in every combination and every transition of its output
        nand = gates.st_nand2(repeated_counts(part_counts, combinations), slots)
        moves = gates.st_nand2(repeated_counts(part_counts, len(NAND2_TRANSITIONS)), slots)
        inputs = {"A": np.array([levels[a] for a, _ in NAND2_COMBINATIONS]),
                  "B": np.array([levels[b] for _, b in NAND2_COMBINATIONS])}
        nand_cold, nand_moved, cold_states = settle_transitions(
            nand, inputs, wanted, part_models, part_thermal, part_supply, NAND2_TRANSITIONS, moves=moves)
        outputs = nand_cold.copy()
        for number, (_, target) in enumerate(NAND2_TRANSITIONS):
            worse = np.minimum if wanted[target] else np.maximum
            outputs[target] = worse(outputs[target], nand_moved[number])

        # Record the stage, with the worst levels of both gates
        nand_high = np.min(outputs[wanted == 1], axis=0)
        nand_low = np.max(outputs[wanted == 0], axis=0)
        chain_high = np.minimum(nand_high, not_high)
        chain_low = np.maximum(nand_low, not_low)
        batch_models, batch_thermal, _ = repeated(part_models, part_thermal, part_supply, combinations)
        current = supply_current(nand, cold_states.reshape(combinations * len(active), -1), batch_models,
                                 batch_thermal).reshape(combinations, len(active))
        for name, value in (("high", nand_high), ("low", nand_low), ("chain_high", chain_high),
                            ("chain_low", chain_low)):
            found[name][active] = value / part_supply
        for number, (a, b) in enumerate(NAND2_COMBINATIONS):
            found["outputs"][f"{a}{b}"][active] = outputs[number] / part_supply
        found["current"][active] = np.max(current, axis=0)
        found["stages"][active] += 1

        # Stop the cases that failed or settled, and feed the rest forward
        change = np.maximum(np.abs(chain_high - high_input[active]), np.abs(chain_low - low_input[active]))
        holding = (chain_high >= BAND[1] * part_supply) & (chain_low <= BAND[0] * part_supply)
        high_input[active], low_input[active] = chain_high, chain_low
        active = active[holding & (change >= SETTLED_CHANGE * part_supply)]
        if not len(active):
            break
    return found


def st_nand2_switching_points(counts, slots, models, thermal, supply, points=101):
    """Return the switching points of st_nand2 with A swept and with B swept, the other input at VDD.

    Returns rising and falling points as shares of VDD, each a dict with
    arrays over the batch for "A" and "B".
    """
    cases = len(supply)
    circuit = gates.st_nand2(repeated_counts(counts, 2), slots)
    both_models, both_thermal, both_supply = repeated(models, thermal, supply, 2)
    a_swept = np.repeat([True, False], cases)
    ratios, up, down = gates.transfer(circuit, both_models, both_thermal, both_supply, points=points,
                                      swept={"A": a_swept, "B": ~a_swept})
    rise = gates.crossing(ratios, up, "up").reshape(2, cases)
    fall = gates.crossing(ratios, down, "down").reshape(2, cases)
    return {"A": rise[0], "B": rise[1]}, {"A": fall[0], "B": fall[1]}
