"""Layout primitives"""

import pytest

from wimcells.geometry import GeometryError, Layout
from wimcells.network import Group, non_merged, place
from wimcells.primitives.deep_nwell import draw_deep_nwell
from wimcells.primitives.finger_row import draw_row, finger_pitch
from wimcells.primitives.tap_ring import RING_WIDTH, draw_tap_ring


def covered(layout, layer, x, y):
    return any(r.layer == layer and r.x1 <= x <= r.x2 and r.y1 <= y <= r.y2 for r in layout.rects)


def test_tap_ring_is_closed():
    ring = draw_tap_ring("VDD", "p", 0, 0, 4000, 3000)
    print("walking the ring's tap and li round its middle line")
    middle = RING_WIDTH // 2
    for x in range(-middle, 4000 + middle + 1, 100):
        for y in (-middle, 3000 + middle):
            assert covered(ring, "psubdiff", x, y) and covered(ring, "li", x, y)
    for y in range(-middle, 3000 + middle + 1, 100):
        for x in (-middle, 4000 + middle):
            assert covered(ring, "psubdiff", x, y) and covered(ring, "li", x, y)
    assert {p.net for p in ring.pins} == {"VDD"}


def test_tap_ring_refuses_unknown_polarity():
    with pytest.raises(ValueError, match="polarity"):
        draw_tap_ring("VDD", "x", 0, 0, 1000, 1000)


def test_deep_nwell_too_small_stops():
    with pytest.raises(ValueError, match="dnwell.2"):
        draw_deep_nwell("VDD", 0, 0, 500, 500)


def test_deep_nwell_ring_overlaps_its_edge():
    well = draw_deep_nwell("VDD", 0, 0, 5000, 5000)
    x1, y1, x2, y2 = well.bbox(["dnwell"])
    print(f"deep n-well {x1} {y1} {x2} {y2}")
    assert covered(well, "nwell", x1 - 400, y1 + 2000) and covered(well, "nwell", x1 + 1030, y1 + 2000)
    assert not covered(well, "nwell", 2500, 2500)


def test_row_pitch_and_pins():
    groups = [Group("N0", "nfet", "A", "Y", "VSS", parallel=3)]
    islands, _ = place(groups)
    row = draw_row(islands, "nfet", 420, 350, ["Y", "VSS"], ["A"])
    gates = sorted(p.x1 for p in row.pins if p.net == "A" and p.layer == "li")
    assert len(gates) == 3
    assert {b - a for a, b in zip(gates, gates[1:])} == {finger_pitch(350)}
    assert {p.net for p in row.pins if p.layer == "metal1"} == {"Y", "VSS", "A"}


def test_row_refuses_unbinned_width():
    islands, _ = place([Group("N0", "nfet", "A", "Y", "VSS")])
    with pytest.raises(ValueError, match="smallest binned width"):
        draw_row(islands, "nfet", 400, 350, ["Y", "VSS"], ["A"])


def test_bypassed_finger_is_strapped_by_its_track():
    groups = [Group("P0", "pfet", "A", "Y", "VDD", series=3, bypassed=1)]
    islands, fingers = place(groups)
    bypassed = next(f for f in fingers if f.role == "bypassed")
    row = draw_row(non_merged([f for i in islands for f in i.fingers]), "pfet", 420, 350, ["VDD", "Y", "p0_0_0"], ["A"])
    track = next(p for p in row.pins if p.layer == "metal1" and p.net == bypassed.left)
    contacts = [p for p in row.pins if p.layer == "li" and p.net == bypassed.left]
    print(f"{len(contacts)} contacts on {bypassed.left}")
    for pin in contacts:
        assert covered(row, "mcon", pin.center_x, track.center_y)


def test_merged_row_is_narrower_than_non_merged():
    groups = [Group("N0", "nfet", "A", "XN", "VSS", parallel=4), Group("N1", "nfet", "A", "Y", "XN", parallel=4)]
    islands, fingers = place(groups)
    merged = draw_row(islands, "nfet", 420, 350, ["VSS", "XN", "Y"], ["A"])
    apart = draw_row(non_merged([f for i in islands for f in i.fingers]), "nfet", 420, 350, ["VSS", "XN", "Y"], ["A"])
    assert merged.bbox(["ndiff"])[2] < apart.bbox(["ndiff"])[2]
    assert sum(r.layer == "nfetlvt" for r in merged.rects) == sum(r.layer == "nfetlvt" for r in apart.rects) == 8


def test_off_grid_shape_stops():
    with pytest.raises(GeometryError, match="grid"):
        Layout().add("metal1", 0, 0, 101, 100)
