"""Rectangles, labels and Magic Tcl"""

from dataclasses import dataclass, field

from wimcells.rules import GRID


# Layer of shapes that only hold a place and are never drawn
FRAME = "frame"


class GeometryError(ValueError):
    """A shape off the manufacturing grid or with no area."""


@dataclass(frozen=True)
class Rect:
    """A rectangle on one Magic layer, in nanometres."""

    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def moved(self, dx, dy):
        return Rect(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def flipped_y(self):
        return Rect(self.layer, self.x1, -self.y2, self.x2, -self.y1)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


@dataclass(frozen=True)
class Label:
    """A net label on one layer, optionally a port of the cell."""

    text: str
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    port: int = 0
    direction: str = "inout"
    use: str = "signal"


@dataclass(frozen=True)
class Pin:
    """A place where a net of a primitive can be reached."""

    net: str
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def moved(self, dx, dy):
        return Pin(self.net, self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def flipped_y(self):
        return Pin(self.net, self.layer, self.x1, -self.y2, self.x2, -self.y1)

    @property
    def center_x(self):
        return (self.x1 + self.x2) // 2

    @property
    def center_y(self):
        return (self.y1 + self.y2) // 2


@dataclass
class Layout:
    """Shapes of one primitive or cell, and the pins that it reports."""

    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def add(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise GeometryError(f"{layer} rectangle ({x1}, {y1}, {x2}, {y2}) nm is off the {GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise GeometryError(f"{layer} rectangle ({x1}, {y1}, {x2}, {y2}) nm has no area")
        self.rects.append(Rect(layer, x1, y1, x2, y2))

    def pin(self, net, layer, x1, y1, x2, y2):
        self.pins.append(Pin(net, layer, x1, y1, x2, y2))

    def merge(self, other, dx=0, dy=0, flip_y=False):
        """Copy another layout in, flipped about y = 0 first if asked."""
        for r in other.rects:
            self.rects.append((r.flipped_y() if flip_y else r).moved(dx, dy))
        for p in other.pins:
            self.pins.append((p.flipped_y() if flip_y else p).moved(dx, dy))
        for lab in other.labels:
            y1, y2 = (-lab.y2, -lab.y1) if flip_y else (lab.y1, lab.y2)
            self.labels.append(Label(lab.text, lab.layer, lab.x1 + dx, y1 + dy, lab.x2 + dx, y2 + dy,
                                     lab.port, lab.direction, lab.use))

    def bbox(self, layers=None):
        shapes = [r for r in self.rects if layers is None or r.layer in layers]
        if not shapes:
            raise GeometryError("no shapes to bound")
        return (min(r.x1 for r in shapes), min(r.y1 for r in shapes),
                max(r.x2 for r in shapes), max(r.y2 for r in shapes))

    def pins_of(self, net):
        return [p for p in self.pins if p.net == net]


def _um(value):
    return f"{value / 1000:.3f}um"


def magic_tcl(layout, cell, title):
    """Return a Magic Tcl script that draws the layout and saves it."""
    # Create the cell in memory before Magic loads it. Otherwise Magic finds a
    # kit cell of the same name on its search path (the SRAM macros have a
    # write_driver) and keeps that cell's GDS properties through the erase.
    lines = [
        f"# {title}",
        "drc off",
        f"cellname create {cell}",
        f"load {cell} -silent",
        "snap internal",
        "select top cell",
        "erase *",
    ]

    # Paint shapes, one layer at a time
    for layer in sorted({r.layer for r in layout.rects} - {FRAME}):
        lines.append(f"# {layer}")
        for r in layout.rects:
            if r.layer == layer:
                lines.append(f"box values {_um(r.x1)} {_um(r.y1)} {_um(r.x2)} {_um(r.y2)}")
                lines.append(f"paint {layer}")

    # Label nets and ports
    for lab in layout.labels:
        lines.append(f"box values {_um(lab.x1)} {_um(lab.y1)} {_um(lab.x2)} {_um(lab.y2)}")
        lines.append(f"label {lab.text} c {lab.layer}")
        if lab.port:
            lines.append(f"port make {lab.port}")
            lines.append(f"port class {lab.direction}")
            lines.append(f"port use {lab.use}")

    lines += [
        "select top cell",
        f"save {cell}",
    ]
    return "\n".join(lines) + "\n"
