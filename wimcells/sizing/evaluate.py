"""Levels, switching points and leakage of candidate counts"""

import numpy as np

from wimcells.sizing import gates
from wimcells.sizing.models import batch

CHAIN_STAGES = 6
BAND = (0.25, 0.75)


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
    reported as the highest low and the lowest high of S and SB.
    """
    circuit = gates.latch(driver, keeper, writer, slots, clocked_slots)
    results = {}
    for stored in (0, 1):
        # Hold the stored value against the opposite data
        data = stored
        state = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0, "W": 0, "WB": 1, "D": data,
                                                "S": stored, "SB": 1 - stored})
        held = circuit.settle(state, models, thermal, supply, clamp=("S", "SB"), strict=False)
        results[f"hold{stored}"] = held

        # Write the other value from that hold
        written = held.copy()
        written[:, circuit.index["W"]] = supply
        written[:, circuit.index["WB"]] = 0
        written[:, circuit.index["D"]] = stored * supply
        results[f"write{1 - stored}"] = circuit.settle(written, models, thermal, supply, strict=False)

    index_s, index_sb = circuit.index["S"], circuit.index["SB"]
    low, high = [], []
    for name, state in results.items():
        value = int(name[-1])
        s = state[:, index_s] / supply
        sb = state[:, index_sb] / supply
        low.append(s if value == 0 else sb)
        high.append(sb if value == 0 else s)
    current = np.maximum(supply_current(circuit, results["hold0"], models, thermal),
                         supply_current(circuit, results["hold1"], models, thermal))
    return np.max(low, axis=0), np.min(high, axis=0), current


def switching_points(counts, slots, models, thermal, supply, points=101):
    """Return the rising and falling switching points of st_not as shares of VDD."""
    circuit = gates.st_not(counts, slots)
    ratios, up, down = gates.transfer(circuit, models, thermal, supply, points=points)
    return gates.crossing(ratios, up, "up"), gates.crossing(ratios, down, "down")
