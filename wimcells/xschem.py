"""xschem schematics"""

from wimcells.kit import kit

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Pin offsets of the kit's four-terminal MOS symbols, in schematic units
MOS_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}

PIN_SYMBOLS = {"input": "ipin.sym", "output": "opin.sym", "inout": "iopin.sym"}


def _um(value_nm):
    return f"{value_nm / 1000:g}"


def schematic(fingers, ports, widths, length_nm, body, kit_name="sky130", title=""):
    """Return an xschem schematic with one kit device for every finger.

    `ports` is a list of (name, direction). `widths` maps device type to the
    unit width in nanometres, and `body` maps device type to its body net.
    Devices are placed on a grid and joined by net labels.
    """
    table = kit(kit_name)
    lines = [HEADER.rstrip("\n")]
    if title:
        lines.append(f"T {{{title}}} 0 -120 0 0 0.4 0.4 {{}}")

    # Place ports
    for index, (name, direction) in enumerate(ports):
        symbol = PIN_SYMBOLS[direction]
        lines.append(f"C {{{symbol}}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")

    # Place one device for every finger
    label = 0
    for index, finger in enumerate(fingers):
        x = (index % 8) * 200
        y = (index // 8) * 160 + 100
        model = table["models"][finger.kind].removeprefix("sky130_fd_pr__")
        symbol = table["xschem_symbol"][finger.kind]
        lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={finger.name} W={_um(widths[finger.kind])} "
            f"L={_um(length_nm)} nf=1 mult=1 model={model} spiceprefix=X}}")
        nets = {"d": finger.right, "g": finger.gate, "s": finger.left, "b": body[finger.kind]}
        for pin, (dx, dy) in MOS_PINS.items():
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"
