"""Clocked keeper and write driver"""

from wimcells.cells.compose import Cell, cell_name, compose

PORTS = [("A", "input"), ("Y", "output"), ("W", "input"), ("WB", "input"), ("VDD", "inout"), ("VSS", "inout")]

# Keeper groups: type, gate, drain, source; enabled while W is low
KEEPER_GROUPS = {
    "N0": ("nfet", "A", "XN", "CN"),
    "N1": ("nfet", "A", "Y", "XN"),
    "N2": ("nfet", "Y", "VDD", "XN"),
    "NC": ("nfet", "WB", "CN", "VSS"),
    "P0": ("pfet", "A", "XP", "CP"),
    "P1": ("pfet", "A", "Y", "XP"),
    "P2": ("pfet", "Y", "VSS", "XP"),
    "PC1": ("pfet", "W", "CM", "VDD"),
    "PC2": ("pfet", "W", "CP", "CM"),
    "PS": ("pfet", "WB", "VSS", "CM"),
}

# Write driver groups: type, gate, drain, source; enabled while W is high
# The nfet cut is the mirror image of the pfet pair. NS is gated by the
# stored node, so that a stored 1 holds CNM high and meets no plain off nfet.
WRITE_DRIVER_GROUPS = {
    "N0": ("nfet", "A", "XN", "CN"),
    "N1": ("nfet", "A", "Y", "XN"),
    "N2": ("nfet", "Y", "VDD", "XN"),
    "NC1": ("nfet", "W", "CNM", "VSS"),
    "NC2": ("nfet", "W", "CN", "CNM"),
    "NS": ("nfet", "Y", "VDD", "CNM"),
    "P0": ("pfet", "A", "XP", "CP"),
    "P1": ("pfet", "A", "Y", "XP"),
    "P2": ("pfet", "Y", "VSS", "XP"),
    "PC1": ("pfet", "WB", "CM", "VDD"),
    "PC2": ("pfet", "WB", "CP", "CM"),
    "PS": ("pfet", "Y", "VSS", "CM"),
}

# Cells of this module: name, title, groups
CELLS = {
    "keeper": ("Clocked keeper", KEEPER_GROUPS),
    "write_driver": ("Clocked write driver", WRITE_DRIVER_GROUPS),
}


def build(table, style, kind, trim=None, code=None):
    """Return the keeper or the write driver in the merged style, at a trim code if given."""
    if kind not in CELLS:
        raise ValueError(f"unknown clocked cell {kind!r}, expected one of {', '.join(CELLS)}")
    if style != "merged":
        raise ValueError(f"{kind}: only the merged style is drawn, got {style!r}")
    title, groups = CELLS[kind]
    cell = Cell(name=cell_name(kind, style, code), title=title, ports=PORTS, groups=groups, counts=kind,
                probes=("XN", "XP"))
    return compose(cell, table, style, trim, code)
