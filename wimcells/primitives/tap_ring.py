"""Tap ring and guard ring"""

from wimcells.geometry import Layout
from wimcells.rules import rule

# Ring tap width, so that licon.7 holds on both sides of the contact strip
RING_WIDTH = 410

TAPS = {
    "p": ("psubdiff", "psubdiffcont"),
    "n": ("nsubdiff", "nsubdiffcont"),
}


def draw_tap_ring(net, polarity, x1, y1, x2, y2, width=RING_WIDTH):
    """Draw a closed ring of taps whose inner edge bounds (x1, y1, x2, y2).

    The ring carries a contact strip and li all the way round, tied to
    `net`. It reports one li pin for each side.
    """
    if polarity not in TAPS:
        raise ValueError(f"tap ring: polarity must be 'p' or 'n', got {polarity!r}")
    tap, contact = TAPS[polarity]
    layout = Layout()
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    sides = {
        "bottom": (ox1, oy1, ox2, y1),
        "top": (ox1, y2, ox2, oy2),
        "left": (ox1, y1, x1, y2),
        "right": (x2, y1, ox2, y2),
    }

    # Paint taps round the ring
    for name, (a, b, c, d) in sides.items():
        layout.add(tap, a, b, c, d)

    # Run contacts and li along the middle of each side
    half = rule("licon.1") // 2
    mid = width // 2
    inset = mid - half + rule("li.5")
    strips = {
        "bottom": (ox1 + inset, oy1 + mid - half, ox2 - inset, oy1 + mid + half),
        "top": (ox1 + inset, oy2 - mid - half, ox2 - inset, oy2 - mid + half),
        "left": (ox1 + mid - half, y1 - mid + half + rule("licon.2"), ox1 + mid + half, y2 + mid - half - rule("licon.2")),
        "right": (ox2 - mid - half, y1 - mid + half + rule("licon.2"), ox2 - mid + half, y2 + mid - half - rule("licon.2")),
    }
    for name, (a, b, c, d) in strips.items():
        layout.add(contact, a, b, c, d)
    li = {
        "bottom": (ox1 + mid - half, oy1 + mid - half, ox2 - mid + half, oy1 + mid + half),
        "top": (ox1 + mid - half, oy2 - mid - half, ox2 - mid + half, oy2 - mid + half),
        "left": (ox1 + mid - half, oy1 + mid - half, ox1 + mid + half, oy2 - mid + half),
        "right": (ox2 - mid - half, oy1 + mid - half, ox2 - mid + half, oy2 - mid + half),
    }
    for name, (a, b, c, d) in li.items():
        layout.add("li", a, b, c, d)
        layout.pin(net, "li", a, b, c, d)
    return layout
