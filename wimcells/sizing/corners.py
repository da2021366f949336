"""Corners of the specification"""

from dataclasses import dataclass
from pathlib import Path

from wimcells import tables

LIMITS = Path("signoff/cells.limits.toml")


class CornerError(ValueError):
    """A corner table that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float

    @property
    def thermal_voltage(self):
        return 8.617333262e-5 * (self.temperature + 273.15)


def from_entry(entry, error, path):
    """Return the Corner of one [[corner]] entry, or raise `error` naming the file."""
    try:
        return Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]))
    except (KeyError, TypeError, ValueError) as problem:
        raise error(f"{path}: corner {entry.get('name', '?')} lacks or garbles {problem}") from None


def load(path=LIMITS):
    """Return the corners of a limits file, in its order."""
    path = Path(path)
    table = tables.read(path, CornerError, "the corners", "corner table")

    # Read each corner
    corners = [from_entry(entry, CornerError, path) for entry in table.get("corner", [])]
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners
