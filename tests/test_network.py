"""Finger order of transistor networks"""

import pytest

from wimcells.kit import KitError, kit
from wimcells.network import Group, NetworkError, at_code, check_series_parallel, expand, non_merged, place

ST_PULL_DOWN = [
    Group("N0", "nfet", "A", "XN", "VSS", parallel=2, spare=1),
    Group("N1", "nfet", "A", "Y", "XN", parallel=2, spare=1),
    Group("N2", "nfet", "Y", "VDD", "XN", spare=1),
]
ST_PULL_UP = [
    Group("P0", "pfet", "A", "XP", "VDD", series=3, spare=1),
    Group("P1", "pfet", "A", "Y", "XP", series=3, spare=1),
    Group("P2", "pfet", "Y", "VSS", "XP", series=3, spare=1),
]
MIRROR_CUT_PULL_DOWN = [
    Group("N0", "nfet", "A", "XN", "CN", parallel=3, spare=3),
    Group("N1", "nfet", "A", "Y", "XN", parallel=3, spare=3),
    Group("N2", "nfet", "Y", "VDD", "XN", spare=1),
    Group("NC1", "nfet", "W", "CNM", "VSS", parallel=3, spare=3),
    Group("NC2", "nfet", "W", "CN", "CNM", parallel=3, spare=3),
    Group("NS", "nfet", "Y", "VDD", "CNM", series=4, spare=1),
]
NAND2_PULL_DOWN = [
    Group("NA", "nfet", "A", "Y", "MID"),
    Group("NB", "nfet", "B", "MID", "VSS"),
]


def odd_nets(fingers):
    """Return the nets of odd degree among current-carrying fingers."""
    degree = {}
    for f in fingers:
        if f.role == "spare":
            continue
        for net in (f.left, f.right):
            degree[net] = degree.get(net, 0) + 1
    return [n for n, d in degree.items() if d % 2]


def check_islands(islands, fingers):
    """Check that islands use every finger once and share nets where they touch."""
    names = [f.name for island in islands for f in island.fingers]
    assert sorted(names) == sorted(f.name for f in fingers)
    assert len(names) == len(set(names))
    for island in islands:
        for a, b in zip(island.fingers, island.fingers[1:]):
            assert a.right == b.left


@pytest.mark.parametrize("groups, expected", [
    ([Group("S", "nfet", "A", "Y", "VSS", series=4)], 1),
    ([Group("P", "pfet", "A", "Y", "VDD", parallel=4)], 1),
    (ST_PULL_DOWN, 1),
    (ST_PULL_UP, 2),
    (NAND2_PULL_DOWN, 1),
])
def test_euler_path_uses_every_device_once(groups, expected):
    print(f"placing {[g.name for g in groups]}")
    islands, fingers = place(groups)
    check_islands(islands, fingers)
    assert len(islands) == expected


def test_network_with_no_single_path_gets_fewest_breaks():
    # Three branches from one net give four odd nets, so two trails at best
    groups = [
        Group("A", "nfet", "G", "X", "P"),
        Group("B", "nfet", "G", "X", "Q"),
        Group("C", "nfet", "G", "X", "R"),
    ]
    islands, fingers = place(groups)
    check_islands(islands, fingers)
    assert len(odd_nets(fingers)) == 4
    assert len(islands) == 2


def test_st_pull_up_breaks_match_odd_nets():
    islands, fingers = place(ST_PULL_UP)
    assert len(islands) == len(odd_nets(fingers)) // 2


def test_spares_sit_at_row_ends():
    islands, _ = place(ST_PULL_DOWN)
    order = [f.role for island in islands for f in island.fingers]
    spares = [k for k, role in enumerate(order) if role == "spare"]
    inner = [k for k, role in enumerate(order) if role != "spare"]
    assert all(k < min(inner) or k > max(inner) for k in spares)


def test_spares_are_shorted_and_off():
    _, fingers = place(ST_PULL_DOWN + ST_PULL_UP)
    for f in fingers:
        if f.role == "spare":
            assert f.left == f.right
            assert f.gate == ("VSS" if f.kind == "nfet" else "VDD")


def test_merged_and_non_merged_list_same_devices():
    islands, fingers = place(ST_PULL_UP)
    ordered = [f for island in islands for f in island.fingers]
    flat = non_merged(ordered)
    assert len(flat) == len(ordered)
    assert [i.fingers[0] for i in flat] == ordered
    assert sorted((f.name, f.gate, frozenset((f.left, f.right))) for f in ordered) == \
        sorted((f.name, f.gate, frozenset((f.left, f.right))) for f in fingers)


def test_bypassed_series_finger_is_shorted_on_source():
    fingers = expand(Group("P0", "pfet", "A", "XP", "VDD", series=3, bypassed=1))
    active = [f for f in fingers if f.role == "active"]
    bypassed = [f for f in fingers if f.role == "bypassed"]
    assert len(active) == 2 and len(bypassed) == 1
    assert bypassed[0].left == bypassed[0].right == "VDD"
    assert active[0].left == "XP" and active[-1].right == "VDD"


def test_bridge_is_not_series_parallel():
    bridge = expand(Group("AB", "nfet", "G", "A", "B")) + expand(Group("AC", "nfet", "G", "A", "C")) + \
        expand(Group("BC", "nfet", "G", "B", "C")) + expand(Group("BD", "nfet", "G", "B", "D")) + \
        expand(Group("CD", "nfet", "G", "C", "D"))
    with pytest.raises(NetworkError, match="not series-parallel"):
        check_series_parallel(bridge, {"A", "D"})


def test_st_networks_are_series_parallel():
    for groups in (ST_PULL_DOWN, ST_PULL_UP, NAND2_PULL_DOWN):
        _, fingers = place(groups)
        check_series_parallel(fingers, {"A", "B", "Y", "VDD", "VSS"})


def test_unknown_device_type_stops():
    with pytest.raises(KitError, match="jfet"):
        expand(Group("J0", "jfet", "A", "Y", "VSS"))


def test_unknown_kit_stops():
    with pytest.raises(KitError, match="nokit"):
        kit("nokit")


@pytest.mark.parametrize("field, value", [("parallel", 0), ("series", -1), ("parallel", 1.5), ("spare", -1)])
def test_bad_count_stops(field, value):
    with pytest.raises(NetworkError, match=f"N0: {field}"):
        expand(Group("N0", "nfet", "A", "Y", "VSS", **{field: value}))


def main_islands(islands):
    """Return the islands that hold a finger other than a spare."""
    return [island for island in islands if any(f.role != "spare" for f in island.fingers)]


def test_mirror_cut_breaks_match_odd_nets():
    # The write driver's pull-down, with the shunt chain NS to the row's opposite rail
    islands, fingers = place(MIRROR_CUT_PULL_DOWN)
    check_islands(islands, fingers)
    print(f"{len(main_islands(islands))} islands with drawn fingers, odd nets {sorted(odd_nets(fingers))}")
    assert len(main_islands(islands)) == len(odd_nets(fingers)) // 2
    check_series_parallel([f for f in fingers if f.role != "spare"], {"A", "Y", "W", "VDD", "VSS"}, {"VDD"})


LARGE_PULL_DOWN = [
    Group("N0", "nfet", "A", "XN", "CN", parallel=24, spare=21),
    Group("N1", "nfet", "A", "Y", "XN", parallel=24, spare=21),
    Group("N2", "nfet", "Y", "VDD", "XN", parallel=2, spare=1),
    Group("NC1", "nfet", "W", "CNM", "VSS", parallel=24, spare=21),
    Group("NC2", "nfet", "W", "CN", "CNM", parallel=24, spare=21),
    Group("NS", "nfet", "Y", "VDD", "CNM", series=8, spare=1),
]
LARGE_PULL_UP = [
    Group("P1", "pfet", "A", "Y", "XP", series=10, spare=1),
    Group("P0", "pfet", "A", "XP", "CP", series=10, spare=1),
    Group("P2", "pfet", "Y", "VSS", "XP", series=8, spare=1),
    Group("PC2", "pfet", "WB", "CP", "CM", spare=1),
    Group("PC1", "pfet", "WB", "CM", "VDD", spare=1),
    Group("PS", "pfet", "Y", "VSS", "CM", series=8, spare=1),
]
TERMINALS = {"A", "Y", "W", "WB", "VDD", "VSS"}


def test_large_pull_down_takes_every_strap():
    # Place the write driver's pull-down at counts far above the present ones
    trimmed = ("N0", "N1", "NC1", "NC2")
    islands, fingers = place(LARGE_PULL_DOWN, trimmed=frozenset(trimmed))
    check_islands(islands, fingers)
    print(f"pull-down: {len(fingers)} fingers in {len(islands)} islands")

    # Strap every number of spares into the four drive groups at once
    for count in range(22):
        coded = at_code(islands, LARGE_PULL_DOWN, {}, {name: count for name in trimmed})
        active = [f for island in coded for f in island.fingers if f.role != "spare"]
        check_series_parallel(active, TERMINALS, {"VDD"})
        for name in trimmed:
            assert sum(f.group == name and f.role == "strapped" for f in active) == count, (name, count)


def test_large_pull_up_takes_every_bypass():
    # Place a clocked gate's pull-up at counts far above the present ones
    islands, fingers = place(LARGE_PULL_UP)
    check_islands(islands, fingers)
    print(f"pull-up: {len(fingers)} fingers in {len(islands)} islands")

    # Bypass every number of series fingers but the last in P0 and P1
    for count in range(10):
        coded = at_code(islands, LARGE_PULL_UP, {"P0": count, "P1": count}, {})
        active = [f for island in coded for f in island.fingers if f.role != "spare"]
        check_series_parallel(active, TERMINALS, {"VSS"})
        for name in ("P0", "P1"):
            assert sum(f.group == name and not f.shorted for f in active) == 10 - count, (name, count)


# Pull-down of st_nand2 at the drawn code: one N1B finger and 15 spares beside N2's spare
NAND2_DRAWN_PULL_DOWN = [
    Group("N0A", "nfet", "A", "MN0", "VSS", parallel=2, spare=30),
    Group("N0B", "nfet", "B", "XN", "MN0", parallel=2, spare=30),
    Group("N1A", "nfet", "A", "Y", "MN1", parallel=1, spare=15),
    Group("N1B", "nfet", "B", "MN1", "XN", parallel=1, spare=15),
    Group("N2", "nfet", "Y", "VDD", "XN", spare=1),
]


def test_left_out_spares_stay_on_their_own_nets_at_every_strap_count():
    # Strap every number of spares into the drive groups, and check each spare left out
    trimmed = ("N0A", "N0B", "N1A", "N1B")
    islands, fingers = place(NAND2_DRAWN_PULL_DOWN, trimmed=frozenset(trimmed))
    check_islands(islands, fingers)
    nets = {group.name: (group.drain, group.source) for group in NAND2_DRAWN_PULL_DOWN}
    print(f"st_nand2 pull-down: {len(fingers)} fingers in {len(islands)} islands")
    for count in range(16):
        coded = at_code(islands, NAND2_DRAWN_PULL_DOWN, {},
                        {"N0A": 2 * count, "N0B": 2 * count, "N1A": count, "N1B": count})
        for finger in (f for island in coded for f in island.fingers if f.role == "spare"):
            assert finger.left == finger.right and finger.left in nets[finger.group], (finger, count)
