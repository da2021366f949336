"""Schmitt-trigger NAND2"""

import re

import pytest

from conftest import ROOT
from wimcells import codes, fingers
from wimcells.cells import compose, st_nand2, st_not
from wimcells.cells.netlist import parse, read
from wimcells.geometry import Layout, Rect

NETLISTS = ROOT / "build" / "spice"
FINGERS = ROOT / "sizing" / "fingers.toml"
CASES = ROOT / "tests" / "cases"
TRIM = ROOT / "sizing" / "trim.toml"
CELLS = ("st_nand2", "st_nand2_nonmerged")

# Check the cells that the tt process carries
TT_CODE = codes.carried(ROOT / "sizing" / "codes.toml")["tt"]


def drawn_name(cell):
    """Return the name under which the build draws a cell at the tt code."""
    return f"{cell}_code{TT_CODE}"


def tt_counts(table):
    """Return the st_nand2 counts of a finger table at the tt code."""
    return codes.at_code(table, codes.load(TRIM), TT_CODE)["st_nand2"]
PORTS = {"A", "B", "Y", "VDD", "VSS"}

# Groups of the thesis's ST NAND2 (Section 2.4.3): kind, gate, drain, source
TABLE = {
    "N0A": ("nfet", "A", "MN0", "VSS"),
    "N0B": ("nfet", "B", "XN", "MN0"),
    "N1A": ("nfet", "A", "Y", "MN1"),
    "N1B": ("nfet", "B", "MN1", "XN"),
    "N2": ("nfet", "Y", "VDD", "XN"),
    "P0A": ("pfet", "A", "XP", "VDD"),
    "P0B": ("pfet", "B", "XP", "VDD"),
    "P1A": ("pfet", "A", "Y", "XP"),
    "P1B": ("pfet", "B", "Y", "XP"),
    "P2": ("pfet", "Y", "VSS", "XP"),
}

# Pairs in series through a private net, and pairs in parallel
SERIES = {"MN0": {"N0A", "N0B"}, "MN1": {"N1A", "N1B"}}
PARALLEL = [("P0A", "P0B"), ("P1A", "P1B")]


def netlist_text(cell):
    """Return the netlist that the build wrote for one cell."""
    path = NETLISTS / f"{drawn_name(cell)}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make before the tests")
    return path.read_text()


def patched(text, case):
    """Apply one fault patch of tests/cases to a copy of a netlist or finger file.

    Each rule line reads PATTERN => REPLACEMENT, a Python regular expression
    applied to every line; a rule that matches nothing stops the test.
    """
    lines = (CASES / case).read_text().splitlines()
    assert lines[0].startswith("# Deliberate test bug:"), f"{case} does not say that it is a deliberate test bug"
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        pattern, replacement = line.split(" =>", 1)
        text, count = re.subn(pattern, replacement.strip(), text, flags=re.M)
        assert count, f"{case}: {pattern!r} matches nothing"
    return text


def chains(devices, name, drain, source):
    """Walk the active fingers of one group from its drain and return the lengths reached, or a fault."""
    active = [d for d in devices if d.group == name and not d.spare and not d.shorted]
    lengths = []
    for first in [d for d in active if drain in d.ends]:
        finger, net, length = first, drain, 1
        net = next(iter(finger.ends - {net}))
        while net != source:
            nxt = [d for d in active if net in d.ends and d is not finger]
            if len(nxt) != 1 or net in (drain, source):
                return f"{name}: net {net} joins {len(nxt)} more fingers, expected one"
            finger = nxt[0]
            net = next(iter(finger.ends - {net}))
            length += 1
            if length > len(active):
                return f"{name}: chain from {drain} does not reach {source}"
        lengths.append(length)
    return lengths


def outer_nets(devices, name):
    """Return the nets where a group's current-carrying fingers meet other devices or ports."""
    inside = [d for d in devices if d.group == name and not d.shorted]
    outside = {net for d in devices if d.group != name and not d.shorted for net in d.ends}
    return frozenset(net for d in inside for net in d.ends if net in outside or net in PORTS)


def structure_faults(devices, counts):
    """Return every way the netlist departs from the table and the counts."""
    faults = []
    for name, (kind, gate, drain, source) in TABLE.items():
        entry = counts[name]
        parallel, series = entry.get("parallel", 1), entry.get("series", 1)
        spare, bypassed = entry.get("spare", 0), entry.get("bypassed", 0)
        members = [d for d in devices if d.group == name]
        active = [d for d in members if not d.spare and not d.shorted]
        strapped = [d for d in members if not d.spare and d.shorted]
        spares = [d for d in members if d.spare]

        # Count fingers of each role
        for role, found, expected in (("active", active, parallel * (series - bypassed)),
                                      ("bypassed", strapped, parallel * bypassed), ("spare", spares, spare)):
            if len(found) != expected:
                faults.append(f"{name}: {len(found)} {role} fingers, expected {expected}")

        # Check kinds, gates and where the idle fingers sit
        off = "VSS" if kind == "nfet" else "VDD"
        for d in active + strapped:
            if d.kind != kind or d.gate != gate:
                faults.append(f"{d.name}: {d.kind} gated by {d.gate}, expected {kind} gated by {gate}")
        for d in strapped:
            if d.ends != {source}:
                faults.append(f"{d.name}: bypassed finger on {sorted(d.ends)}, expected on {source}")
        for d in spares:
            if d.kind != kind or d.gate != off or not d.shorted or not d.ends <= {drain, source}:
                faults.append(f"{d.name}: spare is not a shorted {kind} gated by {off} on {drain} or {source}")

        # Walk each branch from drain to source
        lengths = chains(devices, name, drain, source)
        if isinstance(lengths, str):
            faults.append(lengths)
        elif lengths != [series - bypassed] * parallel:
            faults.append(f"{name}: branches of {lengths} fingers from {drain} to {source}, "
                          f"expected {parallel} branches of {series - bypassed}")

    # Check the series pairs and the parallel pairs
    for net, pair in SERIES.items():
        touching = {d.group for d in devices if not d.shorted and net in d.ends}
        if touching != pair:
            faults.append(f"{net} joins {sorted(touching)}, expected {sorted(pair)} in series")
    for first, second in PARALLEL:
        ends = [outer_nets(devices, first), outer_nets(devices, second)]
        if ends[0] != ends[1]:
            faults.append(f"{first} runs between {sorted(ends[0])} and {second} between {sorted(ends[1])}")
    return faults


def test_groups_follow_the_thesis_table():
    assert st_nand2.GROUPS == TABLE


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_description(cell):
    table = fingers.load(FINGERS)
    drawn = st_nand2.build(table, "merged" if cell == "st_nand2" else "non-merged", trim=codes.load(TRIM),
                           code=TT_CODE)
    devices = read(NETLISTS / f"{drawn_name(cell)}.spice", drawn_name(cell))
    print(f"{cell}: {len(devices)} devices in the netlist, {len(drawn.fingers)} fingers in the description")
    assert drawn.name == drawn_name(cell)
    assert sorted((d.name, d.kind, d.gate, d.ends) for d in devices) == \
        sorted((f.name, f.kind, f.gate, frozenset((f.left, f.right))) for f in drawn.fingers)


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_structure_and_counts(cell):
    counts = tt_counts(fingers.load(FINGERS))
    devices = parse(netlist_text(cell), drawn_name(cell))
    print(f"{cell}: checking {len(devices)} devices against the table and the counts")
    assert structure_faults(devices, counts) == []


@pytest.mark.parametrize("case, message", [
    ("st_nand2_n1b_parallel.patch", "MN1 joins ['N1A'], expected ['N1A', 'N1B'] in series"),
    ("st_nand2_p0a_finger_missing.patch", "P0A: "),
    ("st_nand2_n0b_wrong_gate.patch", "gated by A, expected nfet gated by B"),
    ("st_nand2_p1b_in_series.patch", "P1A runs between"),
])
def test_structure_check_finds_planted_netlist_fault(case, message):
    counts = tt_counts(fingers.load(FINGERS))
    devices = parse(patched(netlist_text("st_nand2"), case), drawn_name("st_nand2"))
    faults = structure_faults(devices, counts)
    print(f"{case}: {faults}")
    assert any(message in fault for fault in faults)


def test_structure_check_finds_planted_count_fault(tmp_path):
    path = tmp_path / "fingers.toml"
    path.write_text(patched(FINGERS.read_text(), "st_nand2_counts_n0a.patch"))
    counts = tt_counts(fingers.load(path))
    faults = structure_faults(parse(netlist_text("st_nand2"), drawn_name("st_nand2")), counts)
    print(f"patched counts: {faults}")
    assert counts["N0A"]["parallel"] >= 99
    assert any(fault.startswith("N0A: ") and f"expected {counts['N0A']['parallel']}" in fault for fault in faults)


def taps(layout):
    return [r for r in layout.rects if r.layer == "nsubdiffcont"]


@pytest.mark.xfail(strict=True, reason="listed miss: the non-merged pfet row of 74.48 um no longer needs a tap bar; the case was written for the counts before the search of each process; it fails on the present tables and is not rewritten yet")
def test_long_pfet_row_gets_tap_bar():
    # The non-merged pfet row is over twice the reach long, st_not's rows are not
    table = fingers.load(FINGERS)
    apart = st_nand2.build(table, "non-merged").layout
    x1, _, x2, _ = apart.bbox(["pdiff"])
    print(f"non-merged st_nand2: pfet row {(x2 - x1) / 1000} um, {len(taps(apart))} n-tap contacts")
    assert x2 - x1 > 2 * compose.LATCHUP_REACH
    assert len(taps(apart)) == 5
    for style in ("merged", "non-merged"):
        assert len(taps(st_not.build(table, style).layout)) == 4


@pytest.mark.xfail(strict=True, reason="listed miss: the non-merged pfet row no longer needs a tap bar; the case was written for the counts before the search of each process; it fails on the present tables and is not rewritten yet")
def test_cell_without_tap_bar_stops(monkeypatch):
    # Deliberate test bug: leave the tap bar out of every enclosure
    enclose = compose._enclose
    monkeypatch.setattr(compose, "_enclose", lambda cell, drawn, bar: enclose(cell, drawn, False))
    print("drawing the non-merged st_nand2 without its tap bar")
    with pytest.raises(ValueError, match=r"pdiff at .* is out of tap reach \(LU.3\)"):
        st_nand2.build(fingers.load(FINGERS), "non-merged")


@pytest.mark.parametrize("offset, reached", [(0, True), (5, False)])
def test_reach_limit(offset, reached):
    # Put the far edge of one pfet at the reach from a tap, then 5 nm past it
    reach = compose.LATCHUP_REACH
    layout = Layout([Rect("pdiff", 500 + reach + offset, 0, 1000 + reach + offset, 420)])
    tap = Rect("nsubdiffcont", 830, 0, 1000, 420)
    gaps = compose._latchup_gaps(layout, "pdiff", [tap])
    print(f"offset {offset} nm: {gaps}")
    assert (gaps == []) == reached


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reach_from_two_taps_in_either_order(order):
    # A pfet that each tap covers only in part, and together in full
    layout = Layout([Rect("pdiff", 0, 0, 26000, 420)])
    pair = [Rect("nsubdiffcont", -500, 0, -330, 420), Rect("nsubdiffcont", 26330, 0, 26500, 420)]
    apart = [Rect("nsubdiffcont", -500, 0, -330, 420), Rect("nsubdiffcont", 28330, 0, 28500, 420)]
    assert compose._latchup_gaps(layout, "pdiff", [pair[k] for k in order]) == []
    assert compose._latchup_gaps(layout, "pdiff", [apart[k] for k in order]) == [(13670, 0, 14330, 420)]


def test_reach_check_without_diffusion_stops():
    with pytest.raises(ValueError, match="no pdif shapes"):
        compose._latchup_gaps(Layout([Rect("pdiff", 0, 0, 500, 420)]), "pdif", [])
