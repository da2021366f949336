"""Schmitt-trigger NAND2"""

from wimcells.cells.compose import Cell, cell_name, compose

PORTS = [("A", "input"), ("B", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout")]

# Group nets: type, gate, drain, source (thesis Section 2.4.3)
GROUPS = {
    "N0A": ("nfet", "A", "MN0", "VSS"),
    "N0B": ("nfet", "B", "XN", "MN0"),
    "N1A": ("nfet", "A", "Y", "MN1"),
    "N1B": ("nfet", "B", "MN1", "XN"),
    "N2": ("nfet", "Y", "VDD", "XN"),
    "P0A": ("pfet", "A", "XP", "VDD"),
    "P0B": ("pfet", "B", "XP", "VDD"),
    "P1A": ("pfet", "A", "Y", "XP"),
    "P1B": ("pfet", "B", "Y", "XP"),
    "P2": ("pfet", "Y", "VSS", "XP"),
}


def build(table, style, name=None, trim=None, code=None):
    """Return the ST NAND2 in the merged or non-merged style, at a trim code if given."""
    cell = Cell(
        name=name or cell_name("st_nand2", style, code),
        title="Schmitt-trigger NAND2",
        ports=PORTS,
        groups=GROUPS,
        counts="st_nand2",
        probes=("XN", "XP"),
    )
    return compose(cell, table, style, trim, code)
