"""Layout rules"""

# Each value is in nanometres, under its rule name in the kit's periphery
# rules (SkyWater SKY130 periphery rules). A few entries are the project's own
# choices built on those rules; their names start with "wimcells." and their
# comments say which kit rules they satisfy.

GRID = 5

RULES = {
    # Diffusion and taps
    "difftap.1": 150,   # diffusion width
    "difftap.3": 270,   # diffusion spacing
    "difftap.8": 180,   # nwell enclosure of p+ diffusion
    "difftap.9": 340,   # n+ diffusion to nwell spacing
    "difftap.10": 180,  # nwell enclosure of n+ tap
    "difftap.11": 130,  # p+ tap to nwell spacing

    # Poly
    "poly.1a": 150,     # poly width
    "poly.2": 210,      # poly spacing
    "poly.4": 75,       # poly to diffusion spacing
    "poly.7": 250,      # diffusion extension beyond gate
    "poly.8": 130,      # poly end cap beyond diffusion

    # Local interconnect contacts
    "licon.1": 170,     # licon size
    "licon.2": 170,     # licon spacing
    "licon.5a": 40,     # diffusion enclosure of licon
    "licon.5c": 60,     # diffusion enclosure of licon, one of two adjacent sides
    "licon.7": 120,     # tap enclosure of licon, one of two adjacent sides
    "licon.8": 50,      # poly enclosure of licon
    "licon.8a": 80,     # poly enclosure of licon, one of two adjacent sides
    "licon.11": 55,     # diffusion licon to gate spacing
    "licon.14": 190,    # poly licon to diffusion spacing
    "licon.9": 235,     # poly licon to p+ diffusion, with psdm.5a

    # Local interconnect
    "li.1": 170,        # li width
    "li.3": 170,        # li spacing
    "li.5": 80,         # li enclosure of licon, one of two adjacent sides
    "li.6": 56100,      # li area, in square nanometres

    # Metal contacts and metals
    "ct.1": 170,        # mcon size
    "ct.2": 190,        # mcon spacing
    "m1.1": 140,        # metal 1 width
    "m1.2": 140,        # metal 1 spacing
    "m1.4": 30,         # metal 1 enclosure of mcon
    "m1.5": 60,         # metal 1 enclosure of mcon, one of two adjacent sides
    "via.1a": 150,      # via 1 size
    "via.1a.magic": 260,  # via 1 as Magic draws it, via.1a plus 2 x via.4a
    "via.2": 170,       # via 1 spacing
    "via.4a": 55,       # metal 1 enclosure of via 1
    "via.5a": 85,       # metal 1 enclosure of via 1, one of two adjacent sides
    "m2.1": 140,        # metal 2 width
    "m2.2": 140,        # metal 2 spacing
    "m2.4": 55,         # metal 2 enclosure of via 1
    "m2.5": 85,         # metal 2 enclosure of via 1, one of two adjacent sides

    # Wells
    "nwell.1": 840,     # nwell width
    "nwell.2a": 1270,   # nwell spacing
    "nwell.5": 400,     # nwell overlap of deep nwell edge, outside
    "nwell.6": 1030,    # nwell overlap of deep nwell edge, inside
    "nwell.7": 4500,    # deep nwell spacing to unrelated nwell
    "dnwell.2": 3000,   # deep nwell width
    "dnwell.3": 6300,   # deep nwell spacing
}


def rule(name):
    """Return one rule value in nanometres."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no layout rule named {name!r} in wimcells.rules") from None


def snap_up(value):
    """Round a length in nanometres up to the manufacturing grid."""
    return -(-int(value) // GRID) * GRID
