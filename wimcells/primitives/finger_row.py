"""Finger row"""

from wimcells.geometry import FRAME, Layout
from wimcells.kit import check_kind, kit
from wimcells.rules import rule

# Routing pitches shared by every primitive, in nanometres
TRACK_WIDTH = 260      # metal 1 track, wide enough for via 1 (via.1a plus 2 x via.4a)
TRACK_PITCH = 400      # TRACK_WIDTH plus m1.2, rounded up
TRACK_OVERHANG = 100   # track past the outer contacts, for m1.5 at the mcon


def contact_gap():
    """Return the gate-to-gate distance across a contacted diffusion."""
    return 2 * rule("licon.11") + rule("licon.1")


def finger_pitch(length):
    """Return the pitch of fingers that share a contacted diffusion."""
    return length + contact_gap()


def island_end():
    """Return how far diffusion runs past the outer gate of an island."""
    return max(rule("poly.7"), rule("licon.11") + rule("licon.1") + rule("licon.5a"))


def draw_row(islands, kind, width, length, diffusion_tracks, gate_tracks, kit_name="sky130"):
    """Draw a row of unit fingers with its gates up and its tracks.

    `islands` come from `network.place` (merged) or `network.non_merged`.
    Diffusion contacts drop in li to metal 1 tracks below the row, in the
    order of `diffusion_tracks`; gate contacts rise in li to the tracks
    above, in the order of `gate_tracks`. Nets that have no track keep a
    bare contact. A None in either list keeps an empty slot, so that a row
    drawn at another trim code keeps its size. The row reports a pin for
    every track, gate and contact.
    """
    check_kind(kind, where="finger row")
    table = kit(kit_name)
    device = table["magic_device"][kind]
    diffusion = table["magic_diffusion"][kind]
    contact = table["magic_contact"][kind]
    if width < table["smallest_width_nm"]:
        raise ValueError(f"finger row: width {width} nm is under the kit's smallest binned width "
                         f"{table['smallest_width_nm']} nm")
    layout = Layout()
    half = rule("licon.1") // 2
    end = island_end()
    gap = contact_gap()
    enclosure = rule("licon.5c")
    x = 0
    columns = []
    gates = []

    # Lay out islands left to right
    for island in islands:
        nets = island.nets
        span = 2 * end + len(island.fingers) * length + (len(island.fingers) - 1) * gap
        layout.add(diffusion, x, 0, x + span, width)
        centre = x + end - rule("licon.11") - half
        for k, net in enumerate(nets):
            columns.append((net, centre))
            if k < len(island.fingers):
                gx = centre + half + rule("licon.11")
                gates.append((island.fingers[k], gx))
                centre = gx + length + rule("licon.11") + half
        x += span + rule("difftap.3")
    row_right = x - rule("difftap.3")

    # Draw channels and gate poly
    contact_bottom = width + max(rule("licon.14"), rule("licon.9"))
    contact_top = contact_bottom + rule("licon.1")
    poly_top = contact_top + rule("licon.8a")
    for finger, gx in gates:
        layout.add(device, gx, 0, gx + length, width)
        layout.add("poly", gx, -rule("poly.8"), gx + length, 0)
        layout.add("poly", gx, width, gx + length, poly_top)
        middle = gx + length // 2
        layout.add("pc", middle - half, contact_bottom, middle + half, contact_top)
        layout.pin(finger.gate, "li", middle - half, contact_bottom, middle + half, contact_top)

    # Draw diffusion contacts
    for net, cx in columns:
        layout.add(contact, cx - half, enclosure, cx + half, width - enclosure)
        layout.pin(net, "li", cx - half, enclosure, cx + half, width - enclosure)

    # Place tracks below and above the row, and hold the empty slots
    track_y = {}
    slots = []
    first_below = -rule("poly.8") - TRACK_WIDTH // 2 - 40
    first_above = poly_top + TRACK_WIDTH // 2 + 40
    for side, nets, first, step in (("below", diffusion_tracks, first_below, -TRACK_PITCH),
                                    ("above", gate_tracks, first_above, TRACK_PITCH)):
        for k, net in enumerate(nets):
            if net is None:
                slots.append(first + k * step)
            else:
                track_y[(side, net)] = first + k * step
    left = -TRACK_OVERHANG
    for y in slots:
        layout.add(FRAME, left, y - TRACK_WIDTH // 2, row_right + TRACK_OVERHANG, y + TRACK_WIDTH // 2)
    for (side, net), y in sorted(track_y.items(), key=lambda item: item[1]):
        layout.add("metal1", left, y - TRACK_WIDTH // 2, row_right + TRACK_OVERHANG, y + TRACK_WIDTH // 2)
        layout.pin(net, "metal1", left, y - TRACK_WIDTH // 2, row_right + TRACK_OVERHANG, y + TRACK_WIDTH // 2)

    # Drop diffusion contacts to their tracks
    for net, cx in columns:
        y = track_y.get(("below", net))
        if y is None:
            layout.add("li", cx - half, enclosure - rule("li.5"), cx + half, width - enclosure + rule("li.5"))
            continue
        layout.add("li", cx - half, y - half, cx + half, width - enclosure + rule("li.5"))
        layout.add("mcon", cx - half, y - half, cx + half, y + half)

    # Raise gate contacts to their tracks
    for finger, gx in gates:
        middle = gx + length // 2
        y = track_y.get(("above", finger.gate))
        if y is None:
            layout.add("li", middle - half, contact_bottom - rule("li.5"), middle + half, contact_top + rule("li.5"))
            continue
        layout.add("li", middle - half, contact_bottom - rule("li.5"), middle + half, y + half)
        layout.add("mcon", middle - half, y - half, middle + half, y + half)

    return layout
