"""Cells drawn at trim codes"""

from collections import Counter
from dataclasses import replace

import pytest

from conftest import ROOT
from wimcells import build, codes, fingers
from wimcells.cells import clocked, st_nand2, st_not
from wimcells.cells.netlist import read
from wimcells.geometry import FRAME, Layout, magic_tcl
from wimcells.network import Group, NetworkError, at_code, place

FINGERS = ROOT / "sizing" / "fingers.toml"
TRIM = ROOT / "sizing" / "trim.toml"
CODES = ROOT / "sizing" / "codes.toml"
NETLISTS = ROOT / "build" / "spice"

# Layers that a code may change: local interconnect, metal and their contacts
METAL = {"li", "mcon", "metal1", "via1", "metal2", FRAME}

# Every cell and style that the build draws at a code
DRAWN = {
    "st_not": lambda table, trim, code: st_not.build(table, "merged", trim=trim, code=code),
    "st_not_nonmerged": lambda table, trim, code: st_not.build(table, "non-merged", trim=trim, code=code),
    "st_nand2": lambda table, trim, code: st_nand2.build(table, "merged", trim=trim, code=code),
    "st_nand2_nonmerged": lambda table, trim, code: st_nand2.build(table, "non-merged", trim=trim, code=code),
    "keeper": lambda table, trim, code: clocked.build(table, "merged", "keeper", trim, code),
    "write_driver": lambda table, trim, code: clocked.build(table, "merged", "write_driver", trim, code),
}
PLAIN = {
    "st_not": lambda table: st_not.build(table, "merged"),
    "st_not_nonmerged": lambda table: st_not.build(table, "non-merged"),
    "st_nand2": lambda table: st_nand2.build(table, "merged"),
    "st_nand2_nonmerged": lambda table: st_nand2.build(table, "non-merged"),
    "keeper": lambda table: clocked.build(table, "merged", "keeper"),
    "write_driver": lambda table: clocked.build(table, "merged", "write_driver"),
}


@pytest.fixture(scope="module")
def table():
    return fingers.load(FINGERS)


@pytest.fixture(scope="module")
def trim():
    return codes.load(TRIM)


def front_end(drawn):
    """Return the shapes below local interconnect: wells, diffusion, implants, poly and their contacts."""
    return Counter(r for r in drawn.layout.rects if r.layer not in METAL)


def channels(devices):
    """Return the devices that carry current, as (kind, gate, diffusion nets), without names."""
    return Counter((kind, gate, frozenset(ends)) for kind, gate, ends in devices if len(set(ends)) == 2)


@pytest.mark.parametrize("cell", DRAWN)
def test_only_metal_changes_between_codes(table, trim, cell):
    numbers = codes.numbers(trim)
    reference = front_end(DRAWN[cell](table, trim, numbers[0]))
    for number in numbers[1:]:
        print(f"{cell}: code {number} against code {numbers[0]}")
        assert front_end(DRAWN[cell](table, trim, number)) == reference, f"{cell} code {number}"


@pytest.mark.parametrize("cell", DRAWN)
def test_cell_at_code_has_the_devices_of_the_code(table, trim, cell):
    # Compare with the same cell drawn from the finger table of that code
    for number in codes.numbers(trim):
        drawn = DRAWN[cell](table, trim, number)
        plain = PLAIN[cell](codes.at_code(table, trim, number))
        print(f"{cell}: code {number}, {len(drawn.fingers)} fingers")
        assert drawn.name == f"{cell}_code{number}"
        assert channels((f.kind, f.gate, (f.left, f.right)) for f in drawn.fingers) == \
            channels((f.kind, f.gate, (f.left, f.right)) for f in plain.fingers)


def test_built_cells_carry_each_process_code(table, trim):
    # Read every cell that a process carries from the netlists that make wrote
    carried = codes.carried(CODES)
    for process, number in carried.items():
        for cell in DRAWN:
            name = f"{cell}_code{number}"
            path = NETLISTS / f"{name}.spice"
            if not path.is_file():
                pytest.fail(f"{path} is missing: run make before the tests")
            devices = read(path, name)
            expected = PLAIN[cell](codes.at_code(table, trim, number))
            print(f"{process}: {name} has {len(devices)} devices")
            assert channels((d.kind, d.gate, (d.drain, d.source)) for d in devices) == \
                channels((f.kind, f.gate, (f.left, f.right)) for f in expected.fingers)


def test_codes_differ_in_the_built_netlists():
    # Code 0 and the highest code of st_not must not be drawn alike
    numbers = sorted({int(p.stem.rsplit("code", 1)[1]) for p in NETLISTS.glob("st_not_code*.spice")})
    assert len(numbers) >= 2, "run make before the tests"
    low = read(NETLISTS / f"st_not_code{numbers[0]}.spice", f"st_not_code{numbers[0]}")
    high = read(NETLISTS / f"st_not_code{numbers[-1]}.spice", f"st_not_code{numbers[-1]}")
    assert channels((d.kind, d.gate, (d.drain, d.source)) for d in low) != \
        channels((d.kind, d.gate, (d.drain, d.source)) for d in high)


def test_plan_draws_replicas_at_every_code(trim):
    carried = {"tt": 5, "ss": 3, "ff": 6, "sf": 0, "fs": 6}
    names = build.names(trim, carried)
    print(f"{len(names)} cells")
    assert [n for n in names if n.startswith("st_not_code")] == [f"st_not_code{k}" for k in codes.numbers(trim)]
    for cell in ("st_not_nonmerged", "st_nand2", "st_nand2_nonmerged", "keeper", "write_driver"):
        assert [n for n in names if n.rsplit("_code", 1)[0] == cell] == [f"{cell}_code{k}" for k in (0, 3, 5, 6)]


def test_plan_refuses_a_code_that_the_trim_table_lacks(trim):
    with pytest.raises(codes.CodeError, match="carries codes \\[99\\]"):
        build.plan(trim, {"tt": 5, "ss": 3, "ff": 6, "sf": 0, "fs": 99})


def test_build_stops_on_a_codes_file_without_a_process(tmp_path, capsys):
    path = tmp_path / "codes.toml"
    path.write_text(CODES.read_text().split("[process.fs]")[0])
    assert build.main(["--codes", str(path), "--out", str(tmp_path / "build")]) == 2
    assert "no [process.fs] table" in capsys.readouterr().err


def row(*groups):
    return [Group(*group) for group in groups]


def test_spares_of_two_trimmed_groups_keep_apart():
    # Two trimmed groups that share a row end would need the end net after an odd strap
    groups = row(("A", "nfet", "G", "M", "VSS", 1, 1, 3), ("B", "nfet", "H", "X", "M", 1, 1, 3))
    islands, _ = place(groups, trimmed=frozenset({"A", "B"}))
    print(f"islands {[[f.name for f in island.fingers] for island in islands]}")
    for a in range(4):
        for b in range(4):
            coded = at_code(islands, groups, {}, {"A": a, "B": b})
            fingers_at = [f for island in coded for f in island.fingers]
            assert sum(f.role == "strapped" and f.group == "A" for f in fingers_at) == a
            assert sum(f.role == "strapped" and f.group == "B" for f in fingers_at) == b


@pytest.mark.xfail(strict=True, reason="listed miss: the case's odd strap count was written for the counts before the search of each process; it fails on the present tables and is not rewritten yet")
def test_shared_run_with_odd_strap_stops(table):
    # Placed without the rule, st_nand2's N0A and N0B spares share the MN0 end
    groups = [replace(g, bypassed=0) for g in fingers.groups(table, "st_nand2", st_nand2.GROUPS) if g.kind == "nfet"]
    islands, _ = place(groups)
    print(f"islands {[[f.name for f in island.fingers] for island in islands]}")
    with pytest.raises(NetworkError, match="neither end of group N0B"):
        at_code(islands, groups, {}, {"N0A": 1, "N0B": 1})


@pytest.mark.parametrize("bypassed, strapped, message", [
    ({"P0": 4}, {}, "bypasses 4 of 4 series fingers"),
    ({}, {"N0": 3}, "straps 3 spares in, and the group has 2"),
    ({"N9": 1}, {}, "names group N9"),
])
def test_code_that_cannot_be_drawn_stops(bypassed, strapped, message):
    groups = row(("N0", "nfet", "A", "Y", "VSS", 1, 1, 2), ("P0", "pfet", "A", "Y", "VDD", 1, 4, 0))
    islands, _ = place(groups, trimmed=frozenset({"N0"}))
    with pytest.raises(NetworkError, match=message):
        at_code(islands, groups, bypassed, strapped)


def test_bypass_changes_no_finger_place():
    # Bypassing joins inner nets to the source and moves no finger
    groups = row(("P0", "pfet", "A", "Y", "VDD", 1, 4, 0))
    islands, _ = place(groups)
    for count in range(4):
        coded = at_code(islands, groups, {"P0": count}, {})
        names = [f.name for island in coded for f in island.fingers]
        assert names == [f.name for island in islands for f in island.fingers]
        assert sum(f.left == f.right == "VDD" for island in coded for f in island.fingers) == count


def test_row_placed_with_bypassed_fingers_stops():
    groups = row(("P0", "pfet", "A", "Y", "VDD", 1, 4, 0, 1))
    islands, _ = place(groups)
    with pytest.raises(NetworkError, match="no bypassed finger"):
        at_code(islands, groups, {"P0": 2}, {})


def test_frame_is_never_drawn():
    layout = Layout()
    layout.add(FRAME, 0, 0, 100, 100)
    layout.add("metal1", 0, 0, 100, 100)
    script = magic_tcl(layout, "frame_case", "frame case")
    assert "paint metal1" in script and f"paint {FRAME}" not in script
    assert layout.bbox() == (0, 0, 100, 100)
