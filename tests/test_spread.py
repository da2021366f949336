"""Diffusion shared over device sides"""

from decimal import Decimal

import pytest

from conftest import ROOT
from wimcells import spread

CASES = ROOT / "tests" / "cases"
PORTS = ("A", "Y", "VDD", "VSS")


def magic_text():
    return (CASES / "spread_cell.spice").read_text()


def shared():
    return spread.write(magic_text(), "spread_cell", PORTS, "spread_cell")


def device(text, name):
    return next(found for found in spread.parse(text, "case").devices if found.name == name)


def test_three_sides_share_their_net():
    print("sharing XN, which has three nfet sides, and Y, which has one")
    text = shared()
    first, second = device(text, "X0"), device(text, "X1")

    # Net XN holds X0's drain and source and X1's source
    area = first.fields["ad"] + first.fields["as"] + second.fields["as"]
    perimeter = first.fields["pd"] + first.fields["ps"] + second.fields["ps"]
    print(f"XN shares: area {first.fields['ad']} each, total {area}; perimeter total {perimeter}")
    assert area == pytest.approx(Decimal("0.3588"), abs=Decimal("1.5e-6"))
    assert perimeter == pytest.approx(Decimal("4.0"), abs=Decimal("1.5e-6"))
    assert first.fields["ad"] == first.fields["as"] == second.fields["as"] == Decimal("0.119600")


def test_one_side_keeps_its_whole_net():
    print("checking that nets of one side per device type keep their diffusion")
    text = shared()
    nfet, pfet = device(text, "X1"), device(text, "X2")
    assert (nfet.fields["ad"], nfet.fields["pd"]) == (Decimal("0.1113"), Decimal("1.37"))
    assert (pfet.fields["ad"], pfet.fields["pd"]) == (Decimal("0.2"), Decimal("2.1"))
    assert (pfet.fields["as"], pfet.fields["ps"]) == (Decimal("0.25"), Decimal("2.6"))


def test_shares_follow_the_device_width():
    print("sharing one net between a 0.42 um and a 0.84 um nfet")
    text = magic_text().replace("X2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt",
                                "X2 Y A XN VDD sky130_fd_pr__nfet_01v8_lvt").replace("as=0.25 ps=2.6", "as=0 ps=0")
    written = spread.write(text, "spread_cell", PORTS, "widths")
    assert device(written, "X2").fields["as"] == 2 * device(written, "X1").fields["as"]


def test_capacitor_order_does_not_matter():
    print("writing the made-up cell with its capacitors in another order")
    text = magic_text()
    lines = text.splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    others = [line for line in lines if not line.startswith("C")]
    reordered = "\n".join(others[:-1] + capacitors[::-1] + others[-1:]) + "\n"
    assert reordered != text
    assert spread.write(reordered, "spread_cell", PORTS, "reordered") == shared()


def test_ports_follow_the_schematic():
    text = shared()
    assert spread.parse(text, "case").ports == PORTS
    with pytest.raises(spread.SpreadError, match="not the schematic's"):
        spread.write(magic_text(), "spread_cell", ("A", "Y", "VDD", "VSUB"), "ports")


def test_side_with_no_diffusion_fails():
    print("writing a net whose only side has no area and no perimeter")
    text = magic_text().replace("X2 Y A VDD VDD", "X2 Y A Z VDD").replace("as=0.25 ps=2.6", "as=0 ps=0")
    with pytest.raises(spread.SpreadError, match="device X2 has no area and no perimeter on its source"):
        spread.write(text, "spread_cell", PORTS, "empty")


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_area_just_within_and_just_past_the_rounding():
    print("moving XN's area by just less and just more than the rounding of its three shares")
    text = shared()

    # Allow half a millionth for each of the three shares on XN
    within = changed(text, "ad=0.119600 pd=1.333333 as=0.119600", "ad=0.119601 pd=1.333333 as=0.119600")
    spread.check(magic_text(), within, "spread_cell", PORTS, "within")
    past = changed(text, "ad=0.119600 pd=1.333333 as=0.119600", "ad=0.119602 pd=1.333333 as=0.119600")
    with pytest.raises(spread.SpreadError, match="area on net XN"):
        spread.check(magic_text(), past, "spread_cell", PORTS, "past")


def test_capacitance_just_within_and_just_past_the_rounding():
    print("moving the total capacitance by just less and just more than the rounding of Magic's values")
    text = shared()

    # Allow half a unit of Magic's last digit of 0.12f and 3.4131e-15, 5.05e-18 F
    spread.check(magic_text(), changed(text, "C0 A VSS 0.12f", "C0 A VSS 0.125049f"), "spread_cell", PORTS, "within")
    with pytest.raises(spread.SpreadError, match="total capacitance"):
        spread.check(magic_text(), changed(text, "C0 A VSS 0.12f", "C0 A VSS 0.125051f"), "spread_cell", PORTS,
                     "past")


@pytest.mark.parametrize("old, new, message", [
    ("as=0.3 ps=3.3", "as=0.3", "has fields"),
    ("as=0.3 ps=3.3", "as=0.3 ps=3.3x", "is not a number"),
    ("as=0.3 ps=3.3", "as=0.3 ps=3.3 ps=3.3", "has fields"),
    ("C0 A VSS 0.12f", "C0 A VSS twelve", "is not a number"),
    ("C0 A VSS 0.12f", "C0 A VSS", "not a kit fet, a capacitor"),
    ("X1 Y A XN VDD sky130_fd_pr__nfet_01v8_lvt", "X1 Y A XN VDD sky130_fd_pr__res_generic_po", "not a kit fet"),
    (".ends spread_cell", "", "no .ends"),
])
def test_garbled_or_truncated_netlist_fails(old, new, message):
    print(f"writing a netlist with {old!r} as {new!r}")
    with pytest.raises(spread.SpreadError, match=message):
        spread.write(changed(magic_text(), old, new), "spread_cell", PORTS, "garbled")


def test_netlist_cut_after_a_device_fails():
    text = magic_text()
    cut = text[:text.index("X2")]
    with pytest.raises(spread.SpreadError, match="no .ends"):
        spread.write(cut, "spread_cell", PORTS, "cut")


def test_twin_cell_fails():
    print("writing the netlist of spread_cell as its non-merged twin")
    with pytest.raises(spread.SpreadError, match="holds subcircuit spread_cell, not spread_cell_nonmerged"):
        spread.write(magic_text(), "spread_cell_nonmerged", PORTS, "twin")


def test_changed_device_fails():
    text = changed(shared(), "X1 Y A XN VDD", "X1 Y A VSS VDD")
    with pytest.raises(spread.SpreadError, match="device X1 differs"):
        spread.check(magic_text(), text, "spread_cell", PORTS, "moved")


def test_command_writes_a_folder_of_its_own(tmp_path):
    print("running the command on the made-up cell")
    magic, schematic, out = tmp_path / "magic", tmp_path / "spice", tmp_path / "spread"
    magic.mkdir()
    schematic.mkdir()
    (magic / "spread_cell.spice").write_text(magic_text())
    (schematic / "spread_cell.spice").write_text(".subckt spread_cell A Y VDD VSS\n.ends\n")
    arguments = ["--magic", str(magic), "--schematic", str(schematic)]
    assert spread.main(arguments + ["--out", str(out), "spread_cell"]) == 0
    assert (out / "spread_cell.spice").read_text() == shared()
    with pytest.raises(spread.SpreadError, match="a folder of their own"):
        spread.main(arguments + ["--out", str(magic), "spread_cell"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="cannot read Magic's netlist of spread_cell"):
        spread.main(["--magic", str(tmp_path), "--schematic", str(tmp_path), "--out", str(tmp_path / "out"),
                     "spread_cell"])


def test_built_netlists_have_no_empty_side():
    print("reading every shared netlist of the build")
    built = sorted((ROOT / "build" / "spread").glob("*.spice"))
    assert built, "no shared netlists in build/spread; run make"
    for path in built:
        cell = path.stem
        own = spread.parse(path.read_text(), str(path))
        magic_path = ROOT / "build" / "magic" / path.name
        ports = spread.schematic_ports(ROOT / "build" / "spice" / path.name, cell)
        spread.check(magic_path.read_text(), path.read_text(), cell, ports, str(path))
        print(f"{cell}: {len(own.devices)} devices, every side with diffusion")
