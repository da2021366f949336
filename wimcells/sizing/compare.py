"""Sizing table comparison"""

import math
from dataclasses import dataclass
from pathlib import Path

from wimcells import tables


class CompareError(ValueError):
    """A table that cannot be read for the comparison."""


@dataclass(frozen=True)
class Tolerance:
    """Two floats agree when they differ by at most `relative` of the larger or by `absolute`."""

    relative: float = 0.0
    absolute: float = 0.0

    def allows(self, expected, found):
        return abs(expected - found) <= max(self.relative * max(abs(expected), abs(found)), self.absolute)

    def __str__(self):
        parts = [f"relative {self.relative:g}" if self.relative else "", f"absolute {self.absolute:g}"
                 if self.absolute else ""]
        return " or ".join(part for part in parts if part) or "exact"


# Fitted numbers and the figures that the solver derives from them
# Fits on four OpenBLAS kernels differ by at most 0.05 of this gap. A number
# at its edge moves a current by at most 2.2e-3, and 1e-2 in every current of
# one device type moved no count or code. doc/sizing.rst gives the runs.
FITTED = Tolerance(relative=1e-4)

# Parameters that enter the exponent through a voltage, and may lie near zero
# An absolute 1e-6 on vth, eta or beta moves the current by 1e-6 V / (n VT),
# at most 3.3e-5 of it, less than the relative tolerance allows.
EXPONENT_PARAMETERS = ("vth", "eta", "beta")
EXPONENT = Tolerance(relative=1e-4, absolute=1e-6)

# Switching points, printed to 0.001 VDD
# A point that moves by far less than a printed step still flips its last
# digit when it lies near a rounding boundary, so one step passes and two fail.
SWITCHING = Tolerance(absolute=0.0015)


def fit_tolerance(path):
    return EXPONENT if path and path[-1] in EXPONENT_PARAMETERS else FITTED


def trim_tolerance(path):
    return SWITCHING if len(path) > 1 and path[-2] in ("rise", "fall") else FITTED


def fingers_tolerance(path):
    return FITTED


# Tolerance of each committed sizing file, by name
TOLERANCES = {"fit.toml": fit_tolerance, "fingers.toml": fingers_tolerance, "trim.toml": trim_tolerance}


def label(path):
    text = ""
    for key in path:
        text += f"[{key}]" if isinstance(key, int) else (f".{key}" if text else key)
    return text or "the table"


def kind(value):
    if isinstance(value, bool):
        return "boolean"
    if isinstance(value, int):
        return "integer"
    if isinstance(value, float):
        return "float"
    if isinstance(value, str):
        return "string"
    if isinstance(value, dict):
        return "table"
    if isinstance(value, list):
        return "array"
    return type(value).__name__


def compare(expected, found, tolerance, path=()):
    """Return a list of differences between two parsed tables, empty when they agree.

    Tables must have the same keys, arrays the same length, and every value
    the same type. Integers, strings and booleans must be equal. Floats must
    agree within tolerance(path), where path is the tuple of keys and indexes
    that leads to them, and a NaN agrees only with a NaN.
    """
    where = label(path)
    if kind(expected) != kind(found):
        return [f"{where}: {kind(expected)} {expected!r} against {kind(found)} {found!r}"]

    # Compare tables key by key and arrays entry by entry
    if isinstance(expected, dict):
        differences = [f"{label(path + (key,))}: missing" for key in expected if key not in found]
        differences += [f"{label(path + (key,))}: not expected" for key in found if key not in expected]
        for key in expected:
            if key in found:
                differences += compare(expected[key], found[key], tolerance, path + (key,))
        return differences
    if isinstance(expected, list):
        if len(expected) != len(found):
            return [f"{where}: {len(expected)} entries against {len(found)}"]
        differences = []
        for index, (first, second) in enumerate(zip(expected, found)):
            differences += compare(first, second, tolerance, path + (index,))
        return differences

    # Compare floats within the tolerance, and everything else exactly
    if isinstance(expected, float):
        if math.isnan(expected) or math.isnan(found):
            agree = math.isnan(expected) and math.isnan(found)
        elif math.isinf(expected) or math.isinf(found):
            agree = expected == found
        else:
            agree = tolerance(path).allows(expected, found)
        if agree:
            return []
        return [f"{where}: {expected!r} against {found!r}, beyond {tolerance(path)}"]
    if expected != found:
        return [f"{where}: {expected!r} against {found!r}"]
    return []


def files(expected_path, found_path, tolerance=None):
    """Return the differences between two TOML files; the tolerance follows the expected file's name."""
    expected_path, found_path = Path(expected_path), Path(found_path)
    if tolerance is None:
        if expected_path.name not in TOLERANCES:
            raise CompareError(f"{expected_path}: no tolerance for a file of this name "
                               f"(known: {', '.join(TOLERANCES)})")
        tolerance = TOLERANCES[expected_path.name]
    expected = tables.read(expected_path, CompareError, "the table to compare", "table")
    found = tables.read(found_path, CompareError, "the table to compare", "table")
    return compare(expected, found, tolerance)
