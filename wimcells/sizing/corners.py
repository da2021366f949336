"""Corners of the specification"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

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


def load(path=LIMITS):
    """Return the corners of a limits file, in its order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot read the corners ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: garbled corner table: {error}") from None

    # Read each corner
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners
