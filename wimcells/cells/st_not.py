"""Schmitt-trigger NOT"""

from wimcells.cells.compose import Cell, cell_name, compose

PORTS = [("A", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout")]

# Group nets: type, gate, drain, source (thesis Section 2.4.1)
GROUPS = {
    "N0": ("nfet", "A", "XN", "VSS"),
    "N1": ("nfet", "A", "Y", "XN"),
    "N2": ("nfet", "Y", "VDD", "XN"),
    "P0": ("pfet", "A", "XP", "VDD"),
    "P1": ("pfet", "A", "Y", "XP"),
    "P2": ("pfet", "Y", "VSS", "XP"),
}


def build(table, style, name=None, trim=None, code=None):
    """Return the ST NOT in the merged or non-merged style, at a trim code if given."""
    cell = Cell(
        name=name or cell_name("st_not", style, code),
        title="Schmitt-trigger NOT",
        ports=PORTS,
        groups=GROUPS,
        counts="st_not",
        probes=("XN", "XP"),
    )
    return compose(cell, table, style, trim, code)
