"""Latch study netlists and codes"""

import sys
from collections import Counter

import pytest

from conftest import ROOT
from wimcells import fingers as finger_file
from wimcells import tables
from wimcells.codes import CodeError, carried

sys.path.insert(0, str(ROOT / "studies" / "latch"))
import netlist  # noqa: E402

SPICE = ROOT / "build" / "spice"


@pytest.fixture(scope="module")
def table():
    return finger_file.load(ROOT / "sizing" / "fingers.toml")


@pytest.fixture(scope="module")
def trim():
    return tables.read(ROOT / "sizing" / "trim.toml", ValueError, "trim codes", "trim table")


def devices(lines):
    """Return each device line as (name, model, gate, diffusion nets, body, sizes), upper-cased."""
    found = set()
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        name, drain, gate, source, body, model = (word.upper() for word in words[:6])
        sizes = {}
        for word in words[6:]:
            key, value = word.split("=")
            if key.upper() in ("W", "L"):
                sizes[key.upper()] = float(value)
        found.add((name, model, gate, frozenset((drain, source)), body, tuple(sorted(sizes.items()))))
    return found


@pytest.mark.parametrize("cell, ports", [
    ("st_not", ["A", "Y", "VDD", "VSS"]),
    ("keeper", ["A", "Y", "W", "WB", "VDD", "VSS"]),
    ("write_driver", ["A", "Y", "W", "WB", "VDD", "VSS"]),
])
def test_gate_matches_the_schematic_netlist(table, trim, cell, ports):
    # Compare with xschem's netlist of the cell that the build draws at the tt code
    # Strapped spares carry other names in the drawn cell than the study's
    # extra parallel branches, so the devices are compared without names.
    # The study leaves a left-out spare on another net than the row does, so
    # shorted devices are compared without their net; they carry no channel
    # current, and only their junction sits elsewhere.
    code = carried(ROOT / "sizing" / "codes.toml")["tt"]
    schematic = SPICE / f"{cell}_code{code}.spice"
    print(f"comparing with {schematic}")
    assert schematic.exists(), f"{schematic} is missing; run make all"
    drawn = schematic.read_text().splitlines()
    assert f".subckt {cell}_code{code} {' '.join(ports)}" in drawn
    ours = netlist.subcircuit(netlist.at_code(table, trim, code), cell,
                              netlist.Widths.from_table(table)).splitlines()
    assert ours[0].split()[1:] == [cell] + ports
    assert unnamed(ours) == unnamed(drawn)


def unnamed(lines):
    """Return the device lines as a multiset without names, and shorted devices without their net."""
    found = Counter()
    for line in lines:
        for device in devices([line]):
            _, model, gate, nets, body, sizes = device
            found[(model, gate, nets if len(nets) == 2 else "shorted", body, sizes)] += 1
    return found


def test_one_device_line_per_finger(table):
    # Count active, bypassed and spare fingers of each gate
    widths = netlist.Widths.from_table(table)
    for cell in netlist.CELLS:
        expected = sum(entry["parallel"] * entry["series"] + entry.get("spare", 0)
                       for entry in table[cell].values())
        lines = netlist.subcircuit(table, cell, widths).splitlines()
        print(f"{cell}: {expected} fingers")
        assert len([line for line in lines if line.startswith("X")]) == expected
        assert not any(" m=" in line for line in lines)


@pytest.mark.parametrize("number, bypassed, strapped", [
    (0, 7, 0), (1, 7, 2), (2, 6, 0), (5, 2, 0), (6, 3, 3), (7, 0, 3),
])
def test_code_follows_the_rule_in_every_gate(table, trim, number, bypassed, strapped):
    coded = netlist.at_code(table, trim, number)
    print(f"code {number}: bypass {bypassed}, strap {strapped}")

    # Bypass the same fingers of every pull-up, keeping one active
    for cell in ("st_not", "keeper", "write_driver"):
        for group in ("P0", "P1"):
            series = table[cell][group]["series"]
            assert coded[cell][group]["bypassed"] == min(bypassed, series - 1)

    # Strap the same share of spares into every pull-down, NC included
    for cell in ("st_not", "keeper", "write_driver"):
        for group in ("N0", "N1") + (("NC",) if cell != "st_not" else ()):
            assert coded[cell][group]["parallel"] == 3 + strapped
            assert coded[cell][group]["spare"] == 3 - strapped

    # Leave the feedback devices and the shielded pair alone
    for cell in ("keeper", "write_driver"):
        for group in ("N2", "P2", "PC1", "PC2", "PS"):
            assert coded[cell][group] == table[cell][group]


def test_keeper_keeps_one_active_finger_at_code_0(table, trim):
    coded = netlist.at_code(table, trim, 0)
    assert coded["keeper"]["P0"]["series"] - coded["keeper"]["P0"]["bypassed"] == 1
    assert coded["keeper"]["P1"]["series"] - coded["keeper"]["P1"]["bypassed"] == 1


def test_default_code_gives_the_drawn_latch(table, trim):
    coded = netlist.at_code(table, trim, trim["default"])
    for cell in netlist.CELLS:
        assert coded[cell] == table[cell]


def test_unknown_code_fails(table, trim):
    with pytest.raises(CodeError, match="no code 8"):
        netlist.at_code(table, trim, 8)


def test_unknown_override_fails(table):
    with pytest.raises(netlist.LatchNetlistError, match="no group"):
        netlist.apply_counts(table, [("keeper", "P9", "series", 2)])
    with pytest.raises(netlist.LatchNetlistError, match="unknown field"):
        netlist.apply_counts(table, [("keeper", "P2", "width", 2)])


@pytest.mark.parametrize("start, s, sb", [("high", "0.21", "0.19"), ("low", "0.19", "0.21")])
def test_deck_sets_corner_start_and_options(table, start, s, sb):
    text = netlist.deck(table, netlist.Widths.from_table(table), "fs", 50, "/kit", 0.15, start)
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice fs" in text
    assert ".temp 50" in text
    assert ".options gmin=1e-16" in text
    assert "ngbehavior" not in text
    assert f".ic v(s)={s} v(sb)={sb}" in text
    assert "pwl(0 0.25 10m 0.25 10.5m 0.15 30.5m 0.15 31m 0.25)" in text
    assert "xkeeper SB S VSS VDD VDD VSS keeper" in text
    assert "write_driver" not in text


def test_deck_ties_the_write_driver_data_input(table):
    text = netlist.deck(table, netlist.Widths.from_table(table), "tt", 25, "/kit", 0.15, "low", data="VDD")
    assert "xwrite VDD S VSS VDD VDD VSS write_driver" in text
    assert ".subckt write_driver A Y W WB VDD VSS" in text


@pytest.mark.parametrize("start, data", [("up", None), ("high", "VCC")])
def test_deck_refuses_a_bad_start_or_rail(table, start, data):
    with pytest.raises(netlist.LatchNetlistError):
        netlist.deck(table, netlist.Widths.from_table(table), "tt", 25, "/kit", 0.15, start, data=data)


def test_variant_widths_reach_every_pfet(table):
    widths = netlist.Widths(0.42, 1.0, 0.35)
    lines = netlist.subcircuit(table, "keeper", widths).splitlines()
    assert all("w=1" in line for line in lines if "pfet" in line)
    assert all("w=0.42" in line for line in lines if "nfet" in line)


def test_every_finger_carries_the_diffusion_of_the_sizing_sweeps(table):
    # One contact gap of 0.28 um on each side of a 0.42 um finger
    widths = netlist.Widths.from_table(table)
    lines = [line for line in netlist.subcircuit(table, "keeper", widths).splitlines() if line.startswith("X")]
    assert all(line.endswith(" ad=0.1176 as=0.1176 pd=0.56 ps=0.56") for line in lines)


def test_xschem_style_fingers_carry_no_diffusion(table):
    widths = netlist.Widths.from_table(table)
    text = netlist.subcircuit(table, "keeper", widths, junctions=False)
    assert " ad=" not in text and " pd=" not in text


def test_data_input_sits_opposite_or_on_the_rail_of_s():
    import run
    assert run.DATA["data_opposite"] == {"high": "VSS", "low": "VDD"}
    assert run.DATA["data_same"] == {"high": "VDD", "low": "VSS"}


@pytest.mark.parametrize("argv", [
    ["--corners", "tt_25"],
    ["--pfet-width", "1.0"],
    ["--count", "keeper.P2.series=4"],
    ["--no-junctions"],
    ["--variant", "v", "--count", "keeper.P2=4"],
    ["--variant", "v", "--start", "0.19,0.21"],
])
def test_bad_or_unnamed_variant_stops(argv):
    import run
    with pytest.raises(SystemExit):
        run.arguments(argv)


def test_variant_counts_are_read():
    import run
    args = run.arguments(["--variant", "v", "--count", "keeper.P2.series=4", "--start", "0.25,0"])
    assert args.count == [("keeper", "P2", "series", 4)]
    assert args.start == (0.25, 0.0)
