"""Fingers at a trim code"""

import copy

from wimcells import tables

# Groups that a code changes in each cell
# A code bypasses series fingers of the pull-up drive groups and straps
# parallel spares into the pull-down drive groups; no other group changes.
PULL_UP = {
    "st_not": ("P0", "P1"),
    "keeper": ("P0", "P1"),
    "write_driver": ("P0", "P1"),
    "st_nand2": ("P0A", "P0B", "P1A", "P1B"),
}
PULL_DOWN = {
    "st_not": ("N0", "N1"),
    "keeper": ("N0", "N1", "NC"),
    "write_driver": ("N0", "N1", "NC1", "NC2"),
    "st_nand2": ("N0A", "N0B", "N1A", "N1B"),
}

# Group whose strapped spares set the proportion for every other pull-down drive group
REFERENCE = ("st_not", "N0")


class CodeError(ValueError):
    """A trim table or a code that cannot be applied to a finger table."""


def load(path):
    """Return the trim table of a file, as tomllib reads it."""
    return tables.read(path, CodeError, "trim codes", "trim table")


def bypassed(series, bypass):
    """Return the fingers that a code bypasses in a group of `series`: `bypass`, but never the last."""
    return min(bypass, series - 1)


def strapped(parallel, reference_parallel, reference_strapped):
    """Return the spares that a code straps into a group of `parallel` fingers.

    The share is that of the reference group, which straps
    `reference_strapped` spares into `reference_parallel` fingers, rounded up.
    """
    return -(-parallel * reference_strapped // reference_parallel)


def count(value, where):
    """Return a finger count of 0 or more, or stop naming where it came from."""
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise CodeError(f"{where} must be a whole number of 0 or more, got {value!r}")
    return value


def numbers(trim_table, where="the trim table"):
    """Return the code numbers of a trim table, lowest first.

    The table must have [[code]] entries, each a table with a whole-number
    `number`, and no number may appear twice.
    """
    entries = trim_table.get("code") if isinstance(trim_table, dict) else None
    if not isinstance(entries, list) or not entries:
        raise CodeError(f"{where} has no [[code]] entries")
    found = sorted(count(entry.get("number") if isinstance(entry, dict) else None, f"{where}: a code's number")
                   for entry in entries)
    if len(set(found)) != len(found):
        raise CodeError(f"{where}: a code number appears twice")
    return found


def find(trim_table, number):
    """Return the [[code]] entry of one code number."""
    if not isinstance(trim_table, dict) or not isinstance(trim_table.get("code"), list):
        raise CodeError("the trim table has no [[code]] entries")
    entries = {}
    for entry in trim_table["code"]:
        if not isinstance(entry, dict):
            raise CodeError("the trim table has a [[code]] entry that is not a table")
        entries[count(entry.get("number"), "a code's number")] = entry
    if isinstance(number, bool) or number not in entries:
        raise CodeError(f"no code {number!r} in the trim table, which has codes {sorted(entries)}")
    return entries[number]


def changes(entry, kind, cell, groups):
    """Return {group: fingers} that one code gives one cell under `kind` (bypassed or strapped)."""
    number = entry["number"]
    table = entry.get(kind)
    if not isinstance(table, dict):
        raise CodeError(f"code {number} has no table of {kind} fingers")
    cell_table = table.get(cell)
    if not isinstance(cell_table, dict):
        raise CodeError(f"code {number} gives no {kind} fingers for cell {cell}")
    unknown = sorted(set(cell_table) - set(groups))
    if unknown:
        raise CodeError(f"code {number} names groups that {cell} lacks: {', '.join(unknown)}")
    for name in cell_table:
        if not isinstance(groups[name], dict):
            raise CodeError(f"{cell}.{name} of the finger table is not a table of counts")
    return {name: count(value, f"code {number}: {kind} {cell}.{name}") for name, value in cell_table.items()}


def cells_of(fingers_table):
    """Return the cell tables of a finger table, without [unit]."""
    if not isinstance(fingers_table, dict):
        raise CodeError("the finger table is not a table")
    return {name: table for name, table in fingers_table.items() if name != "unit"}


def at_code(fingers_table, trim_table, number):
    """Return a copy of a finger table with every cell at code `number` of the trim table.

    `fingers_table` is the table that ``wimcells.fingers.load`` returns, drawn
    at the trim table's default code. A code sets how many series fingers of
    each named group are bypassed, and how many of its spares are strapped
    in; a strapped spare becomes an active parallel finger, so `parallel`
    grows and `spare` shrinks by that count. Groups that the code does not
    name stay as drawn. Every cell of the finger table must have an entry in
    the code. Raises CodeError for an unknown code, a garbled table, a code
    that would bypass every series finger of a group or strap more spares
    than it has, and a finger table that is not drawn at the default code.
    """
    entry = find(trim_table, number)
    default = find(trim_table, trim_table.get("default"))
    result = copy.deepcopy(fingers_table)
    for cell, groups in cells_of(result).items():
        if not isinstance(groups, dict):
            raise CodeError(f"cell {cell} of the finger table is not a table of groups")

        # Check every count of the finger table
        for name, group in groups.items():
            if not isinstance(group, dict):
                raise CodeError(f"{cell}.{name} of the finger table is not a table of counts")
            for field, value in group.items():
                count(value, f"{cell}.{name} {field}")

        # Check that the finger table is drawn at the default code
        for name, value in changes(default, "bypassed", cell, groups).items():
            drawn = groups[name].get("bypassed", 0)
            if drawn != value:
                raise CodeError(f"{cell}.{name} is drawn with {drawn} bypassed fingers, but the default code "
                                f"{default['number']} bypasses {value}")
        for name, value in changes(default, "strapped", cell, groups).items():
            if value:
                raise CodeError(f"the default code {default['number']} straps {value} spares into {cell}.{name}; "
                                f"the drawn counts must be those of the default code")

        # Bypass series fingers, keeping at least one
        for name, value in changes(entry, "bypassed", cell, groups).items():
            group = groups[name]
            series = group.get("series", 1)
            if value >= series:
                raise CodeError(f"code {number} bypasses {value} of the {series} series fingers of {cell}.{name}, "
                                f"which leaves none")
            if value or "bypassed" in group:
                group["bypassed"] = value

        # Strap spares in as parallel fingers
        for name, value in changes(entry, "strapped", cell, groups).items():
            group = groups[name]
            spare = group.get("spare", 0)
            if value > spare:
                raise CodeError(f"code {number} straps {value} spares into {cell}.{name}, which has {spare}")
            if value:
                group["parallel"] = group.get("parallel", 1) + value
                group["spare"] = spare - value
    return result


# Processes of the specification, in the order of the limits files
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CODES_FILE = "sizing/codes.toml"


def carried(path=CODES_FILE):
    """Return {process: code} of a codes file, in the order of PROCESSES.

    Every process must have a [process.P] table with a whole-number `code`,
    a boolean `inside` and the two switching points `rise_ratio` and
    `fall_ratio`, and no other process may appear.
    """
    table = tables.read(path, CodeError, "the code of each process", "codes table")
    processes = table.get("process")
    if not isinstance(processes, dict):
        raise CodeError(f"{path}: no [process.*] tables")
    unknown = sorted(set(processes) - set(PROCESSES))
    if unknown:
        raise CodeError(f"{path}: unknown processes {', '.join(unknown)}")
    result = {}
    for process in PROCESSES:
        entry = processes.get(process)
        if not isinstance(entry, dict):
            raise CodeError(f"{path}: no [process.{process}] table")
        result[process] = count(entry.get("code"), f"{path}: [process.{process}] code")
        if not isinstance(entry.get("inside"), bool):
            raise CodeError(f"{path}: [process.{process}] inside must be true or false")
        for key in ("rise_ratio", "fall_ratio"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CodeError(f"{path}: [process.{process}] {key} must be a number, got {value!r}")
    return result


def distinct(codes_by_process):
    """Return the codes that some process carries, lowest first."""
    return sorted(set(codes_by_process.values()))
