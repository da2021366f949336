"""Schmitt-trigger NOT"""

from wimcells.cells.compose import Cell, compose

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


def build(table, style, name=None):
    """Return the ST NOT in the merged or non-merged style."""
    cell = Cell(
        name=name or ("st_not" if style == "merged" else f"st_not_{style.replace('-', '')}"),
        title="Schmitt-trigger NOT",
        ports=PORTS,
        groups=GROUPS,
        counts="st_not",
        probes=("XN", "XP"),
    )
    return compose(cell, table, style)
