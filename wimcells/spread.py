"""Diffusion shared over device sides"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

GENERATOR = "python -m wimcells.spread"

# Places written for each share, in microns and square microns
# Magic writes four places of area and two of perimeter. Six keep a share of
# the largest net of the library within a millionth of a square micron.
PLACES = 6

# Lines of Magic's flat netlist
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)((?:\s+\S+=\S+)+)\s*$")
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
FIELDS = ("ad", "pd", "as", "ps", "w", "l")

# Sides of a device: terminal position, area field, perimeter field
SIDES = (("drain", 0, "ad", "pd"), ("source", 2, "as", "ps"))


class SpreadError(ValueError):
    """A netlist that cannot be read, or a shared netlist that does not keep Magic's diffusion."""


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    fields: dict
    texts: dict


@dataclass
class Netlist:
    cell: str
    ports: tuple
    devices: list
    capacitors: list
    capacitor_texts: list


# Scale factors of the suffixes that Magic writes after a capacitance
SUFFIXES = {"": 0, "f": -15, "a": -18, "p": -12, "n": -9, "u": -6}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$")


def split(text, label):
    """Return the decimal part and the power of ten of a written number, or fail naming the line."""
    found = NUMBER.match(text)
    if not found or found.group(2).lower() not in SUFFIXES:
        raise SpreadError(f"{label}: {text!r} is not a number")
    try:
        value = Decimal(found.group(1))
    except InvalidOperation:
        raise SpreadError(f"{label}: {text!r} is not a number") from None
    return value, SUFFIXES[found.group(2).lower()]


def number(text, label):
    """Return the value of a written number, with its suffix."""
    value, power = split(text, label)
    return value.scaleb(power)


def rounding(text):
    """Return half a unit in the last place of a written number, with its suffix."""
    value, power = split(text, "rounding")
    return Decimal(5).scaleb(value.as_tuple().exponent - 1 + power)


def parse(text, label):
    """Return the one flat subcircuit of a netlist that Magic wrote."""
    cell, ports, devices, capacitors, capacitor_texts = None, None, [], [], []
    ended = False
    for count, line in enumerate(text.splitlines(), 1):
        where = f"{label}: line {count}"
        stripped = line.strip()

        # Skip comments and blank lines
        if not stripped or stripped.startswith("*"):
            continue

        # Read the subcircuit's head and end
        head = SUBCIRCUIT.match(stripped)
        if head:
            if cell is not None:
                raise SpreadError(f"{where}: a second subcircuit")
            cell, ports = head.group(1), tuple(head.group(2).split())
            continue
        if stripped.split()[0].lower() == ".ends":
            if cell is None or ended or stripped.split()[1:] not in ([], [cell]):
                raise SpreadError(f"{where}: .ends without its subcircuit")
            ended = True
            continue
        if cell is None or ended:
            raise SpreadError(f"{where}: a line outside the subcircuit: {stripped!r}")

        # Read a kit fet with its fields
        device = DEVICE.match(stripped)
        if device:
            pairs = [pair.split("=", 1) for pair in device.group(7).split()]
            texts = dict(pairs)
            if len(texts) != len(pairs) or set(texts) != set(FIELDS):
                raise SpreadError(f"{where}: device {device.group(1)} has fields "
                                  f"{' '.join(name for name, _ in pairs)}, not {' '.join(FIELDS)}")
            fields = {name: number(value, f"{where}: {name}") for name, value in texts.items()}
            devices.append(Device(device.group(1), device.group(2, 3, 4, 5), device.group(6), fields, texts))
            continue

        # Read a wiring capacitor
        capacitor = CAPACITOR.match(stripped)
        if capacitor:
            capacitors.append((capacitor.group(1), capacitor.group(2), capacitor.group(3),
                               number(capacitor.group(4), f"{where}: capacitance")))
            capacitor_texts.append(capacitor.group(4))
            continue
        raise SpreadError(f"{where}: not a kit fet, a capacitor or a subcircuit line: {stripped!r}")

    if cell is None:
        raise SpreadError(f"{label}: no subcircuit")
    if not ended:
        raise SpreadError(f"{label}: the subcircuit {cell} has no .ends, so the netlist is cut short")
    if not devices:
        raise SpreadError(f"{label}: the subcircuit {cell} has no devices")
    return Netlist(cell, ports, devices, capacitors, capacitor_texts)


def sides(netlist):
    """Yield (device, side, net, area field, perimeter field) for every side of every device."""
    for device in netlist.devices:
        for side, position, area, perimeter in SIDES:
            yield device, side, device.nets[position], area, perimeter


def totals(netlist):
    """Return {(net, model): [area, perimeter]} summed over the sides."""
    found = defaultdict(lambda: [Decimal(0), Decimal(0)])
    for device, _, net, area, perimeter in sides(netlist):
        found[(net, device.model)][0] += device.fields[area]
        found[(net, device.model)][1] += device.fields[perimeter]
    return dict(found)


def share(netlist):
    """Return the device lines with each net's diffusion shared over its sides by device width.

    Magic puts a net's whole diffusion on one side and writes none on the
    others. Each side gets the part of its net's area and perimeter that its
    device's width is of all the widths on that net, for each device type.
    """
    found = totals(netlist)
    widths = defaultdict(Decimal)
    for device, _, net, _, _ in sides(netlist):
        widths[(net, device.model)] += device.fields["w"]
    quantum = Decimal(1).scaleb(-PLACES)

    # Write each side's share, rounded to the places written
    lines = []
    for device in netlist.devices:
        texts = dict(device.texts)
        for side, position, area, perimeter in SIDES:
            key = (device.nets[position], device.model)
            part = device.fields["w"] / widths[key]
            texts[area] = str((found[key][0] * part).quantize(quantum))
            texts[perimeter] = str((found[key][1] * part).quantize(quantum))
        fields = " ".join(f"{name}={texts[name]}" for name in FIELDS)
        lines.append(f"{device.name} {' '.join(device.nets)} {device.model} {fields}")
    return lines


def write(magic_text, cell, ports, label):
    """Return the shared netlist of one cell from the text of Magic's, with the schematic's port order."""
    magic = parse(magic_text, label)
    if magic.cell != cell:
        raise SpreadError(f"{label}: holds subcircuit {magic.cell}, not {cell}")
    lines = [f"* {cell}, generated by {GENERATOR} from Magic's extraction, each net's diffusion shared over its "
             "device sides",
             f".subckt {cell} {' '.join(ports)}"]
    lines += share(magic)

    # Sort and number the capacitors
    # Magic writes them in a different order from one run to the next, and
    # the order moves ngspice's figures in their fifth place.
    capacitors = sorted((tuple(sorted((first, second))), value, text) for (_, first, second, value), text
                        in zip(magic.capacitors, magic.capacitor_texts))
    lines += [f"C{number} {first} {second} {text}" for number, ((first, second), _, text) in enumerate(capacitors)]
    lines.append(f".ends {cell}")
    text = "\n".join(lines) + "\n"
    check(magic_text, text, cell, ports, label)
    return text


def check(magic_text, own_text, cell, ports, label):
    """Fail unless a shared netlist keeps Magic's devices, diffusion and capacitance, and no side is empty."""
    magic = parse(magic_text, f"{label} (Magic)")
    own = parse(own_text, f"{label} (shared)")

    # Require the same cell, ports and devices
    if own.cell != cell or magic.cell != cell:
        raise SpreadError(f"{label}: subcircuits {own.cell} and {magic.cell}, not {cell}")
    if own.ports != tuple(ports) or sorted(magic.ports) != sorted(ports):
        raise SpreadError(f"{label}: ports {' '.join(own.ports)} and Magic's {' '.join(magic.ports)} are not "
                          f"the schematic's {' '.join(ports)}")
    if len(own.devices) != len(magic.devices):
        raise SpreadError(f"{label}: {len(own.devices)} devices against Magic's {len(magic.devices)}")
    for ours, theirs in zip(own.devices, magic.devices):
        same = (ours.name, ours.nets, ours.model, ours.fields["w"], ours.fields["l"]) == \
               (theirs.name, theirs.nets, theirs.model, theirs.fields["w"], theirs.fields["l"])
        if not same:
            raise SpreadError(f"{label}: device {ours.name} differs from Magic's {theirs.name} in its nets or size")

    # Refuse a side with neither area nor perimeter
    for device, side, net, area, perimeter in sides(own):
        if device.fields[area] == 0 and device.fields[perimeter] == 0:
            raise SpreadError(f"{label}: device {device.name} has no area and no perimeter on its {side} "
                              f"(net {net})")

    # Compare area and perimeter for each net and device type
    # A net may differ from Magic's by half the last place of each value written on it.
    allowed = defaultdict(lambda: [Decimal(0), Decimal(0)])
    for device, _, net, area, perimeter in sides(own):
        allowed[(net, device.model)][0] += rounding(device.texts[area])
        allowed[(net, device.model)][1] += rounding(device.texts[perimeter])
    ours, theirs = totals(own), totals(magic)
    if set(ours) != set(theirs):
        raise SpreadError(f"{label}: nets and device types differ from Magic's")
    for key in sorted(theirs):
        for index, what in enumerate(("area", "perimeter")):
            if abs(ours[key][index] - theirs[key][index]) > allowed[key][index]:
                raise SpreadError(f"{label}: {key[1]} {what} on net {key[0]} is {ours[key][index]} against "
                                  f"Magic's {theirs[key][index]}, beyond the rounding of {allowed[key][index]}")

    # Compare the total capacitance
    # Allow the rounding of Magic's own digits, because the capacitors are
    # copied. Magic writes some capacitances as a bare 0, which counts as exact.
    total_ours = sum((value for *_, value in own.capacitors), Decimal(0))
    total_theirs = sum((value for *_, value in magic.capacitors), Decimal(0))
    allowed_capacitance = sum((rounding(text) for text, (*_, value) in zip(magic.capacitor_texts, magic.capacitors)
                               if value != 0), Decimal(0))
    if abs(total_ours - total_theirs) > allowed_capacitance:
        raise SpreadError(f"{label}: total capacitance {total_ours:.6e} F against Magic's {total_theirs:.6e} F, "
                          f"beyond the rounding of {allowed_capacitance:.1e} F")
    return own


def schematic_ports(path, cell):
    """Return the port order of a cell's schematic netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpreadError(f"{path}: cannot read the schematic of {cell} ({error.strerror})") from None
    for line in text.splitlines():
        head = SUBCIRCUIT.match(line.strip())
        if head and head.group(1) == cell:
            return tuple(head.group(2).split())
    raise SpreadError(f"{path}: no subcircuit {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Share each net's diffusion over its device sides in Magic's "
                                                 "extracted netlists.")
    parser.add_argument("--magic", default="build/magic", help="folder of Magic's extracted netlists")
    parser.add_argument("--schematic", default="build/spice", help="folder of the schematic netlists")
    parser.add_argument("--out", default="build/spread", help="folder for the shared netlists")
    parser.add_argument("cells", nargs="+", help="cells to write")
    args = parser.parse_args(argv)

    # Refuse to write into the folder of Magic's netlists
    magic_folder, out = Path(args.magic), Path(args.out)
    if out.resolve() == magic_folder.resolve():
        raise SpreadError(f"{out}: the shared netlists need a folder of their own, apart from Magic's")
    out.mkdir(parents=True, exist_ok=True)

    # Write each cell
    for cell in args.cells:
        source = magic_folder / f"{cell}.spice"
        try:
            magic_text = source.read_text()
        except OSError as error:
            raise SpreadError(f"{source}: cannot read Magic's netlist of {cell} ({error.strerror})") from None
        ports = schematic_ports(Path(args.schematic) / f"{cell}.spice", cell)
        text = write(magic_text, cell, ports, str(source))
        (out / f"{cell}.spice").write_text(text)
        netlist = parse(magic_text, str(source))
        empty = sum(1 for device, _, _, area, perimeter in sides(netlist)
                    if device.fields[area] == 0 and device.fields[perimeter] == 0)
        print(f"spread: {cell}: {len(netlist.devices)} devices, {2 * len(netlist.devices)} sides, "
              f"{empty} without diffusion in Magic's netlist", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpreadError as error:
        print(f"spread: error: {error}", file=sys.stderr)
        sys.exit(1)
