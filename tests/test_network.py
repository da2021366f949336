"""Finger order of transistor networks"""

import pytest

from wimcells.kit import KitError, kit
from wimcells.network import Group, NetworkError, check_series_parallel, expand, non_merged, place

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
