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

# Ports of each gate in subcircuit order, and its groups
CELLS = {
    "st_not": (("A", "Y", "VDD", "VSS"), st_not.GROUPS),
    "keeper": (("A", "Y", "W", "WB", "VDD", "VSS"), clocked.KEEPER_GROUPS),
    "write_driver": (("A", "Y", "W", "WB", "VDD", "VSS"), clocked.WRITE_DRIVER_GROUPS),
}

# Body of every finger, nfet p-well and pfet n-well alike
BODY = "VDD"

# Start of the stored nodes in volts, 0.02 V apart near the high rail as in the pair bench
START = (0.21, 0.19)


class LatchNetlistError(ValueError):
    """A finger table or code that the study cannot write."""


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


def fingers(table, cell):
    """Return the unit fingers of one gate, spares anchored as in its schematic."""
    ports, nets = CELLS[cell]
    groups = finger_file.groups(table, cell, nets)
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


def deck(table, widths, process, temperature, pdk_root, hold, start, data=None, voltages=START,
         junctions=True):
    """Return the deck of one run.

    `start` is "high" or "low", the value that S is expected to take, and
    `voltages` the high and low start of S and SB. `data` is None for the
    plain latch, or the rail that ties the input of a disabled write driver
    on S. `junctions` gives every finger the diffusion of the sizing sweeps.
    """
    if start not in ("high", "low"):
        raise LatchNetlistError(f"start must be high or low, got {start!r}")
    high, low = voltages
    cells = ["st_not", "keeper"] + (["write_driver"] if data else [])
    writer = ""
    if data:
        if data not in ("VDD", "VSS"):
            raise LatchNetlistError(f"data line must be tied to VDD or VSS, got {data!r}")
        writer = f"xwrite {data} S VSS VDD VDD VSS write_driver"
    template = string.Template(TEMPLATE.read_text())
    return template.substitute(
        pdk_root=pdk_root, process=process, temperature=f"{temperature:g}", hold=f"{hold:g}",
        subcircuits="\n\n".join(subcircuit(table, cell, widths, junctions=junctions) for cell in cells),
        writer=writer,
        start_s=high if start == "high" else low,
        start_sb=low if start == "high" else high,
    )
