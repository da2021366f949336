"""Finger counts"""

from pathlib import Path

from wimcells import tables
from wimcells.network import Group, NetworkError, check_group

FIELDS = ("parallel", "series", "spare", "bypassed")


class FingersError(ValueError):
    """A finger file that cannot be read."""


def load(path):
    """Read a finger file and return its unit sizes and cell tables."""
    path = Path(path)
    table = tables.read(path, FingersError, "finger counts", "finger counts")

    # Check the unit sizes
    unit = table.get("unit")
    if not isinstance(unit, dict):
        raise FingersError(f"{path}: no [unit] table")
    for key in ("nfet_width_nm", "pfet_width_nm", "length_nm"):
        value = unit.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            raise FingersError(f"{path}: [unit] {key} must be a whole number of nanometres above 0, got {value!r}")
    return table


def groups(table, cell, nets, path="sizing/fingers.toml"):
    """Return the groups of one cell, with nets from the cell description.

    `nets` maps each group name to (kind, gate, drain, source).
    """
    counts = table.get(cell)
    if not isinstance(counts, dict):
        raise FingersError(f"{path}: no table [{cell}]")
    missing = sorted(set(nets) - set(counts))
    extra = sorted(set(counts) - set(nets))
    if missing:
        raise FingersError(f"{path}: [{cell}] has no counts for {', '.join(missing)}")
    if extra:
        raise FingersError(f"{path}: [{cell}] names unknown groups {', '.join(extra)}")
    result = []
    for name, (kind, gate, drain, source) in nets.items():
        entry = counts[name]
        if not isinstance(entry, dict):
            raise FingersError(f"{path}: [{cell}.{name}] must be a table of counts")
        unknown = sorted(set(entry) - set(FIELDS))
        if unknown:
            raise FingersError(f"{path}: [{cell}.{name}] has unknown keys {', '.join(unknown)}")
        group = Group(name, kind, gate, drain, source, **{k: entry.get(k, Group.__dataclass_fields__[k].default)
                                                           for k in FIELDS})
        try:
            check_group(group)
        except NetworkError as error:
            raise FingersError(f"{path}: [{cell}.{name}]: {error}") from None
        result.append(group)
    return result
