"""Latch study netlists"""

import copy
import string
from dataclasses import dataclass
from pathlib import Path

from wimcells import fingers as finger_file
from wimcells.codes import at_code  # noqa: F401
from wimcells.cells import clocked, st_not
from wimcells.kit import kit
from wimcells.network import place
from wimcells.primitives.finger_row import contact_gap

STUDY = Path(__file__).resolve().parent
TEMPLATE = STUDY / "latch.sp"

# Ports of each gate in subcircuit order, and the groups of its cell description
CELLS = {
    "st_not": (("A", "Y", "VDD", "VSS"), st_not.GROUPS),
    "keeper": (("A", "Y", "W", "WB", "VDD", "VSS"), clocked.KEEPER_GROUPS),
    "write_driver": (("A", "Y", "W", "WB", "VDD", "VSS"), clocked.WRITE_DRIVER_GROUPS),
}

# Nets of the write driver's two kinds of nfet cut, the single NC and the mirror shielded pair
# The cell description names only one kind, so a finger table of the other
# kind takes its nets from here. A group that the description names takes
# its nets from there.
SINGLE_CUT = {"NC": ("nfet", "W", "CN", "VSS")}
MIRROR_CUT = {
    "NC1": ("nfet", "W", "CNM", "VSS"),
    "NC2": ("nfet", "W", "CN", "CNM"),
    "NS": ("nfet", "Y", "VDD", "CNM"),
}
EXTRA_GROUPS = {"st_not": {}, "keeper": {}, "write_driver": {**SINGLE_CUT, **MIRROR_CUT}}

# Body of every finger, nfet p-well and pfet n-well alike
BODY = "VDD"

# Supply of the write and of the resolve and read phases, in volts
RUN_SUPPLY = 0.25

# Rails of each gate's write lines (W, WB) in the two kinds of run
# A write cuts the keeper and enables the write driver; a hold does the reverse.
LINES = {
    "write": {"keeper": ("VDD", "VSS"), "write_driver": ("VDD", "VSS")},
    "hold": {"keeper": ("VSS", "VDD"), "write_driver": ("VSS", "VDD")},
}

# Sequence of a hold run: resolve 10 ms, ramp to the hold supply, hold 20 ms, ramp back, read 10 ms
HOLD_SEQUENCE = "pwl(0 {run} 10m {run} 10.5m {hold} 30.5m {hold} 31m {run})"
HOLD_STOP = "41m"

# Length of a write run
WRITE_STOP = "10m"


class LatchNetlistError(ValueError):
    """A finger table, code or run that the study cannot write."""


@dataclass(frozen=True)
class Widths:
    """Unit finger sizes in micrometres."""

    nfet: float
    pfet: float
    length: float

    @classmethod
    def from_table(cls, table):
        unit = table["unit"]
        return cls(unit["nfet_width_nm"] / 1000, unit["pfet_width_nm"] / 1000, unit["length_nm"] / 1000)


def apply_counts(table, overrides):
    """Return the table with counts changed, each override as (cell, group, field, value)."""
    result = copy.deepcopy(table)
    for cell, group, field, value in overrides:
        if cell not in result or group not in result[cell]:
            raise LatchNetlistError(f"no group {cell}.{group} to change")
        if field not in finger_file.FIELDS:
            raise LatchNetlistError(f"{cell}.{group}: unknown field {field!r}")
        result[cell][group][field] = value
    return result


def group_nets(table, cell):
    """Return {group: (kind, gate, drain, source)} of every group that the finger table gives one gate.

    The nets come from the cell description, and for the write driver's
    mirror cut from MIRROR_CUT where the description lacks it. A clocked
    gate has either the single cut NC or the whole mirror pair NC1, NC2 and
    NS, never both and never part of the pair.
    """
    _, described = CELLS[cell]
    known = dict(described)
    for name, nets in EXTRA_GROUPS[cell].items():
        known.setdefault(name, nets)
    counts = table.get(cell)
    if not isinstance(counts, dict):
        raise LatchNetlistError(f"the finger table has no [{cell}]")
    unknown = sorted(set(counts) - set(known))
    if unknown:
        raise LatchNetlistError(f"[{cell}] names groups whose nets the study does not know: {', '.join(unknown)}")

    # Check the nfet cut of a clocked gate
    if cell != "st_not":
        pair = [name for name in MIRROR_CUT if name in counts]
        if "NC" in counts and pair:
            raise LatchNetlistError(f"[{cell}] has both the cut NC and the mirror pair's {', '.join(pair)}")
        if pair and len(pair) != len(MIRROR_CUT):
            missing = [name for name in MIRROR_CUT if name not in counts]
            raise LatchNetlistError(f"[{cell}] has {', '.join(pair)} of the mirror pair but not {', '.join(missing)}")
        if "NC" not in counts and not pair:
            raise LatchNetlistError(f"[{cell}] has no nfet cut, neither NC nor NC1, NC2 and NS")

    # Keep the order of the description, then that of the extra groups
    return {name: nets for name, nets in known.items() if name in counts}


def fingers(table, cell):
    """Return the unit fingers of one gate, spares anchored as in its schematic."""
    nets = group_nets(table, cell)
    try:
        groups = finger_file.groups(table, cell, nets)
    except finger_file.FingersError as error:
        raise LatchNetlistError(str(error)) from None
    result = []
    for kind in ("nfet", "pfet"):
        _, placed = place([g for g in groups if g.kind == kind])
        result.extend(placed)
    return result


def junction(width):
    """Return the diffusion of a unit finger as the sizing sweeps give it: one contact gap on each side."""
    side = contact_gap() / 1000
    return f" ad={width * side:.6g} as={width * side:.6g} pd={2 * side:.6g} ps={2 * side:.6g}"


def subcircuit(table, cell, widths, name=None, junctions=True):
    """Return one gate as a subcircuit with one device line per unit finger.

    With `junctions` each finger carries the diffusion area and perimeter of
    the sizing sweeps. Without it the devices carry none, as in xschem's
    netlist, and the kit's models then give every junction a fixed
    saturation current of 10 fA, which the p-well at VDD forward-biases.
    """
    ports, _ = CELLS[cell]
    models = kit("sky130")["models"]
    lines = [f".subckt {name or cell} {' '.join(ports)}"]
    for finger in fingers(table, cell):
        width = widths.nfet if finger.kind == "nfet" else widths.pfet
        lines.append(f"X{finger.name} {finger.left} {finger.gate} {finger.right} {BODY} "
                     f"{models[finger.kind]} l={widths.length:g} w={width:g}"
                     + (junction(width) if junctions else ""))
    lines.append(".ends")
    return "\n".join(lines)


def section(process, seed):
    """Return the kit's library section: the process, or its mismatch section for a seeded sample.

    The kit's `P_mm` sections set MC_MM_SWITCH = 1, which turns on the
    AGAUSS term of every device's delvto; each device instance then draws
    its own threshold shift, and `.options seed` fixes the draws.
    """
    if seed is None:
        return process
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise LatchNetlistError(f"a mismatch seed must be a whole number of 1 or more, got {seed!r}")
    return f"{process}_mm"


def _rail(value, what):
    if value not in ("VDD", "VSS"):
        raise LatchNetlistError(f"{what} must be tied to VDD or VSS, got {value!r}")
    return value


def _level(value, what):
    """Return a start voltage for .ic, which may lie up to 50 mV outside the rails, as a write can leave it."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not -0.05 <= value <= RUN_SUPPLY + 0.05:
        raise LatchNetlistError(f"{what} must be a voltage within 50 mV of the rails, got {value!r}")
    return f"{value:.7g}"


def deck(table, widths, process, temperature, pdk_root, kind, data, start, hold=None, seed=None,
         junctions=True):
    """Return the deck of one run of the latch with its write driver.

    `kind` is "write" (keeper cut, write driver enabled, 10 ms at 250 mV) or
    "hold" (keeper enabled, write driver disabled, the sequence of
    HOLD_SEQUENCE down to `hold` volts). `data` is the rail of the data
    line, `start` the voltages (S, SB) at which the run starts, and `seed`
    the mismatch sample, or None for the process without mismatch.
    """
    if kind not in LINES:
        raise LatchNetlistError(f"a run is a write or a hold, got {kind!r}")
    if kind == "hold":
        if isinstance(hold, bool) or not isinstance(hold, (int, float)) or not 0 < hold <= RUN_SUPPLY:
            raise LatchNetlistError(f"a hold run needs a hold supply above 0 and up to {RUN_SUPPLY} V, got {hold!r}")
        supply, stop = HOLD_SEQUENCE.format(run=f"{RUN_SUPPLY:g}", hold=f"{hold:g}"), HOLD_STOP
    else:
        if hold is not None:
            raise LatchNetlistError("a write run has no hold supply")
        supply, stop = f"{RUN_SUPPLY:g}", WRITE_STOP
    try:
        start_s, start_sb = start
    except (TypeError, ValueError):
        raise LatchNetlistError(f"start must be the voltages of S and SB, got {start!r}") from None
    library = section(process, seed)
    keeper_w, keeper_wb = LINES[kind]["keeper"]
    writer_w, writer_wb = LINES[kind]["write_driver"]
    template = string.Template(TEMPLATE.read_text())
    return template.substitute(
        pdk_root=pdk_root, section=library, temperature=f"{temperature:g}",
        seed=f".options seed={seed}" if seed is not None else "* No mismatch sample",
        subcircuits="\n\n".join(subcircuit(table, cell, widths, junctions=junctions) for cell in CELLS),
        supply=supply, stop=stop, data=_rail(data, "the data line"),
        keeper_w=keeper_w, keeper_wb=keeper_wb, writer_w=writer_w, writer_wb=writer_wb,
        start_s=_level(start_s, "the start of S"), start_sb=_level(start_sb, "the start of SB"),
    )
