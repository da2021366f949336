"""Subcircuit devices"""

import re
from dataclasses import dataclass
from pathlib import Path

from wimcells.kit import kit


class NetlistError(ValueError):
    """A netlist that does not hold the subcircuit asked for."""


@dataclass(frozen=True)
class Device:
    """One transistor of a subcircuit, named after its finger."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def group(self):
        return re.sub(r"_(\d+_\d+|spare\d+|strap\d+)$", "", self.name)

    @property
    def spare(self):
        return re.search(r"_spare\d+$", self.name) is not None

    @property
    def shorted(self):
        return self.drain == self.source

    @property
    def ends(self):
        return frozenset((self.drain, self.source))


def read(path, cell, kit_name="sky130"):
    """Return the devices of subcircuit `cell` in a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist: {error.strerror}") from None
    return parse(text, cell, where=str(path), kit_name=kit_name)


def parse(text, cell, where="netlist", kit_name="sky130"):
    """Return the devices of subcircuit `cell` in SPICE text."""
    kinds = {model: kind for kind, model in kit(kit_name)["models"].items()}

    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # Find the subcircuit
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise NetlistError(f"{where}: {len(starts)} subcircuits named {cell}, expected 1")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise NetlistError(f"{where}: subcircuit {cell} has no .ends")

    # Read one kit transistor from each instance line
    devices = []
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise NetlistError(f"{where}: {cell}: cannot read {line!r} as a kit transistor")
        name, drain, gate, source, body_net, model = words[:6]
        if model not in kinds:
            raise NetlistError(f"{where}: {cell}: {name} is a {model}, not a transistor of the kit")
        devices.append(Device(name[1:], kinds[model], drain, gate, source, body_net))
    if not devices:
        raise NetlistError(f"{where}: subcircuit {cell} has no devices")
    return devices
