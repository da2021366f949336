"""Middle nodes of st_not"""

import numpy as np
from scipy.optimize import root

from wimcells import fingers
from wimcells.sizing import gates, models

NFET_GROUPS = ("N0", "N1", "N2")
PFET_GROUPS = ("P0", "P1", "P2")


# Largest gap between the settled state and scipy's root, in volts
AGREEMENT = 1e-4


class MiddleError(ValueError):
    """Counts or a corner that the middle-node solve cannot take."""


def active_counts(table, cell="st_not"):
    """Return the solver's counts of one ST cell from a finger table.

    nfet groups must be single fingers in parallel and pfet groups single
    branches of series fingers, the two shapes that the solver models.
    Spares that are left out carry no current and are not counted.
    """
    counts = table.get(cell)
    if not isinstance(counts, dict):
        raise MiddleError(f"no table [{cell}] in the finger counts")
    result = {}
    for name in NFET_GROUPS + PFET_GROUPS:
        entry = counts.get(name)
        if not isinstance(entry, dict):
            raise MiddleError(f"[{cell}] has no counts for {name}")
        parallel = entry.get("parallel", 1)
        series = entry.get("series", 1) - entry.get("bypassed", 0)
        if name in NFET_GROUPS:
            if series != 1:
                raise MiddleError(f"[{cell}.{name}] has {series} active series fingers; the solver takes 1")
            result[name] = parallel
        else:
            if parallel != 1:
                raise MiddleError(f"[{cell}.{name}] has {parallel} branches; the solver takes 1")
            result[name] = series
    return result


def solve(fit_path, finger_counts, corner_name, input_voltage, supply):
    """Return the solved voltages of Y, XN and XP of st_not at a held input.

    `finger_counts` is a finger file, or a finger table as
    ``wimcells.fingers.load`` and ``wimcells.codes.at_code`` return it.
    """
    corners, fits, _ = models.load(fit_path)
    chosen = [corner for corner in corners if corner.name == corner_name]
    if not chosen:
        raise MiddleError(f"{fit_path}: no fit for corner {corner_name!r}")
    table = finger_counts if isinstance(finger_counts, dict) else fingers.load(finger_counts)
    counts = active_counts(table)
    table, thermal, _ = models.batch(chosen, fits)
    supply = np.array([supply])
    slots = {name: counts[name] for name in PFET_GROUPS}
    circuit = gates.st_not(counts, slots)

    # Start the output at the level that the input asks for
    output = 1.0 if input_voltage < supply[0] / 2 else 0.0
    voltages = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0, "Y": output}, default=output)
    voltages[:, circuit.index["A"]] = input_voltage
    voltages = circuit.settle(voltages, table, thermal, supply)

    # Solve the node equations with scipy from the settled state
    # Each node's residual is scaled by the currents that meet there, so
    # that femtoampere nodes weigh as much as nanoampere ones.
    start = circuit.first_free

    def residual(free):
        trial = voltages.copy()
        trial[0, start:] = free
        into, scale = circuit.currents(trial, table, thermal)
        return into[0, start:] / (scale[0, start:] + 1e-30)

    found = root(residual, voltages[0, start:], method="hybr", options={"xtol": 1e-12})
    if not found.success:
        raise MiddleError(f"scipy found no root of st_not at {corner_name}: {found.message}")
    gap = float(np.max(np.abs(found.x - voltages[0, start:])))
    if gap > AGREEMENT:
        raise MiddleError(f"scipy's root of st_not at {corner_name} lies {gap:.2e} V from the settled state")
    voltages[0, start:] = found.x
    return {name: float(voltages[0, circuit.index[name]]) for name in ("Y", "XN", "XP")}
