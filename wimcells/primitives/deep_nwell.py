"""Deep n-well enclosure"""

from wimcells.geometry import Layout
from wimcells.primitives.tap_ring import draw_tap_ring
from wimcells.rules import rule


def draw_deep_nwell(net, x1, y1, x2, y2, tap_width=410):
    """Draw a deep n-well whose n-well ring leaves (x1, y1, x2, y2) free.

    The inner edge of the n-well ring bounds the isolated p-well. The deep
    n-well reaches nwell.6 beyond that edge under the ring, and the ring
    reaches nwell.5 beyond the deep n-well. An n+ tap ring inside the
    n-well ring ties both to `net`.
    """
    layout = Layout()
    inside = rule("nwell.6")
    outside = rule("nwell.5")
    enclosure = rule("difftap.10")
    ring = max(inside + outside, tap_width + 2 * enclosure)

    # Paint the deep n-well and its n-well ring
    dx1, dy1, dx2, dy2 = x1 - inside, y1 - inside, x2 + inside, y2 + inside
    if min(dx2 - dx1, dy2 - dy1) < rule("dnwell.2"):
        raise ValueError("deep n-well enclosure: region is narrower than dnwell.2")
    layout.add("dnwell", dx1, dy1, dx2, dy2)
    ox1, oy1, ox2, oy2 = dx1 - outside, dy1 - outside, dx2 + outside, dy2 + outside
    ix1, iy1, ix2, iy2 = ox1 + ring, oy1 + ring, ox2 - ring, oy2 - ring
    for a, b, c, d in ((ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)):
        layout.add("nwell", a, b, c, d)

    # Tie the ring with n+ taps
    taps = draw_tap_ring(net, "n", ix1 - enclosure, iy1 - enclosure, ix2 + enclosure, iy2 + enclosure,
                         width=tap_width)
    layout.merge(taps)
    return layout
