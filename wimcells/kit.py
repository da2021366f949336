"""Process kit names"""

# Kits that the package draws for
KITS = {
    "sky130": {
        "models": {
            "nfet": "sky130_fd_pr__nfet_01v8_lvt",
            "pfet": "sky130_fd_pr__pfet_01v8_lvt",
        },
        "magic_device": {"nfet": "nfetlvt", "pfet": "pfetlvt"},
        "magic_diffusion": {"nfet": "ndiff", "pfet": "pdiff"},
        "magic_contact": {"nfet": "ndiffc", "pfet": "pdiffc"},
        "xschem_symbol": {
            "nfet": "sky130_fd_pr/nfet_01v8_lvt.sym",
            "pfet": "sky130_fd_pr/pfet_01v8_lvt.sym",
        },
        "smallest_width_nm": 420,
    },
}

DEVICE_KINDS = ("nfet", "pfet")


class KitError(ValueError):
    """A kit or device type that the package does not draw for."""


def kit(name):
    """Return the table of one kit."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: wimcells draws for {', '.join(sorted(KITS))}")
    return KITS[name]


def check_kind(kind, where="device"):
    """Stop on a device type that the kit does not have."""
    if kind not in DEVICE_KINDS:
        raise KitError(f"{where}: unknown device type {kind!r}, expected one of {', '.join(DEVICE_KINDS)}")
    return kind


def off_rail(kind, supply="VDD", ground="VSS"):
    """Return the rail that turns a device of this type off."""
    return ground if check_kind(kind) == "nfet" else supply
