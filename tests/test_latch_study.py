"""Latch study netlists and codes"""

import copy
import sys
from collections import Counter
from types import SimpleNamespace

import pytest

from conftest import ROOT
from wimcells import codes as code_file
from wimcells import fingers as finger_file
from wimcells.codes import CodeError, carried
from wimcells.measure import latch
from wimcells.sizing.corners import Corner

sys.path.insert(0, str(ROOT / "studies" / "latch"))
import netlist  # noqa: E402

SPICE = ROOT / "build" / "spice"


@pytest.fixture(scope="module")
def table():
    return finger_file.load(ROOT / "sizing" / "fingers.toml")


@pytest.fixture(scope="module")
def trim():
    return code_file.load(ROOT / "sizing" / "trim.toml")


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


def unnamed(lines):
    """Return the device lines as a multiset without names, and shorted devices without their net."""
    found = Counter()
    for line in lines:
        for device in devices([line]):
            _, model, gate, nets, body, sizes = device
            found[(model, gate, nets if len(nets) == 2 else "shorted", body, sizes)] += 1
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


def test_every_code_of_the_trim_table_follows_its_entry(table, trim):
    # Bypass and strap what each code names, and keep one active series finger
    numbers = code_file.numbers(trim)
    print(f"codes {numbers}")
    for number in numbers:
        entry = code_file.find(trim, number)
        coded = netlist.at_code(table, trim, number)
        for cell in netlist.CELLS:
            for group, counts in coded[cell].items():
                drawn = table[cell][group]
                bypassed = entry["bypassed"][cell].get(group, drawn.get("bypassed", 0))
                strapped = entry["strapped"][cell].get(group, 0)
                assert counts.get("bypassed", 0) == bypassed, f"code {number} {cell}.{group}"
                assert counts["parallel"] == drawn["parallel"] + strapped, f"code {number} {cell}.{group}"
                assert counts.get("spare", 0) == drawn.get("spare", 0) - strapped
                assert counts["series"] - counts.get("bypassed", 0) >= 1


def test_default_code_gives_the_drawn_latch(table, trim):
    coded = netlist.at_code(table, trim, trim["default"])
    for cell in netlist.CELLS:
        assert coded[cell] == table[cell]


def test_code_past_the_ladder_fails(table, trim):
    past = max(code_file.numbers(trim)) + 1
    with pytest.raises(CodeError, match=f"no code {past}"):
        netlist.at_code(table, trim, past)


def test_unknown_override_fails(table):
    with pytest.raises(netlist.LatchNetlistError, match="no group"):
        netlist.apply_counts(table, [("keeper", "P9", "series", 2)])
    with pytest.raises(netlist.LatchNetlistError, match="unknown field"):
        netlist.apply_counts(table, [("keeper", "P2", "width", 2)])


# Build the gates from a hand-made table with the mirror cut and series shunts

def mirror_table(table, ns=3, ps=4, keeper_ps=5):
    """Return a copy of the table whose write driver has NC1, NC2 and NS, and whose shunts are chains."""
    made = copy.deepcopy(table)
    writer = {name: counts for name, counts in made["write_driver"].items() if name not in ("NC", "NC1", "NC2", "NS")}
    writer["NC1"] = {"parallel": 2, "series": 1, "spare": 2}
    writer["NC2"] = {"parallel": 2, "series": 1, "spare": 2}
    writer["NS"] = {"parallel": 1, "series": ns, "spare": 1}
    writer["PS"] = {"parallel": 1, "series": ps, "spare": 1}
    made["write_driver"] = writer
    made["keeper"]["PS"] = {"parallel": 1, "series": keeper_ps, "spare": 1}
    return made


def active(lines, prefix):
    """Return the (drain, gate, source) of the active fingers whose names start with `prefix`."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith(f"X{prefix}_") and "_spare" not in words[0]:
            found.append(tuple(words[1:4]))
    return found


def test_mirror_cut_and_shunt_chains_from_a_hand_made_table(table):
    made = mirror_table(table, ns=3, ps=4, keeper_ps=5)
    widths = netlist.Widths.from_table(made)
    writer = netlist.subcircuit(made, "write_driver", widths).splitlines()
    keeper = netlist.subcircuit(made, "keeper", widths).splitlines()
    print("\n".join(writer))

    # Put NC1 from CNM to VSS and NC2 from CN to CNM, both gated by W
    assert active(writer, "NC1") == [("CNM", "W", "VSS")] * 2
    assert active(writer, "NC2") == [("CN", "W", "CNM")] * 2
    assert not active(writer, "NC")

    # Chain NS from VDD to CNM and PS from VSS to CM, both gated by Y
    assert active(writer, "NS") == [("VDD", "Y", "ns_0_0"), ("ns_0_0", "Y", "ns_0_1"), ("ns_0_1", "Y", "CNM")]
    ps = active(writer, "PS")
    assert len(ps) == 4 and ps[0][:2] == ("VSS", "Y") and ps[-1][2] == "CM"

    # Keep the keeper's single cut and chain its shunt, gated by WB
    keeper_ps = active(keeper, "PS")
    assert len(keeper_ps) == 5 and {gate for _, gate, _ in keeper_ps} == {"WB"}
    assert active(keeper, "NC") == [("CN", "WB", "VSS")] * made["keeper"]["NC"]["parallel"]

    # Give every finger its own line
    expected = sum(c["parallel"] * c["series"] + c.get("spare", 0) for c in made["write_driver"].values())
    assert len([line for line in writer if line.startswith("X")]) == expected


def test_mirror_table_at_a_code_straps_the_pair(table):
    # Strap one spare into NC1 and NC2 at a hand-made code 1, and bypass two P0 fingers
    made = mirror_table(table)
    cells = {cell: {group: 0 for group in made[cell]} for cell in made if cell != "unit"}
    drawn = {cell: {group: counts.get("bypassed", 0) for group, counts in made[cell].items()}
             for cell in made if cell != "unit"}
    strapped = copy.deepcopy(cells)
    strapped["write_driver"].update(NC1=1, NC2=1)
    bypassed = copy.deepcopy(drawn)
    bypassed["write_driver"]["P0"] = 2
    trim = {"default": 0, "code": [
        {"number": 0, "bypassed": drawn, "strapped": cells},
        {"number": 1, "bypassed": bypassed, "strapped": strapped},
    ]}
    coded = netlist.at_code(made, trim, 1)
    assert coded["write_driver"]["NC1"] == {"parallel": 3, "series": 1, "spare": 1}
    assert coded["write_driver"]["NS"] == made["write_driver"]["NS"]
    lines = netlist.subcircuit(coded, "write_driver", netlist.Widths.from_table(made)).splitlines()
    assert len(active(lines, "NC1")) == 3


@pytest.mark.parametrize("cell, change, message", [
    ("write_driver", lambda t: t["write_driver"].update(NC={"parallel": 1, "series": 1}), "both the cut NC"),
    ("write_driver", lambda t: t["write_driver"].pop("NS"), "but not NS"),
    ("write_driver", lambda t: [t["write_driver"].pop(name) for name in ("NC1", "NC2", "NS")], "no nfet cut"),
    ("keeper", lambda t: t["keeper"].update(NC1={"parallel": 1, "series": 1}), "does not know: NC1"),
    ("write_driver", lambda t: t["write_driver"].update(PX={"parallel": 1, "series": 1}), "does not know: PX"),
    ("write_driver", lambda t: t["write_driver"]["NS"].update(series=0), "series must be"),
])
def test_bad_hand_made_table_fails(table, cell, change, message):
    made = mirror_table(table)
    change(made)
    with pytest.raises(netlist.LatchNetlistError, match=message):
        netlist.subcircuit(made, cell, netlist.Widths.from_table(made))


def test_single_cut_table_still_builds(table):
    # Give the write driver the single cut NC of the earlier tables
    made = mirror_table(table)
    for name in ("NC1", "NC2", "NS"):
        made["write_driver"].pop(name)
    made["write_driver"]["NC"] = {"parallel": 3, "series": 1, "spare": 3}
    lines = netlist.subcircuit(made, "write_driver", netlist.Widths.from_table(made)).splitlines()
    assert active(lines, "NC") == [("CN", "W", "VSS")] * 3


# Write the decks

def test_write_deck_cuts_the_keeper_and_enables_the_write_driver(table):
    text = netlist.deck(table, netlist.Widths.from_table(table), "sf", 0, "/kit", "write", "VSS", (0.0, 0.25))
    print(text[-900:])
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice sf\n" in text
    assert ".temp 0" in text
    assert ".options gmin=1e-16" in text
    assert "ngbehavior" not in text and "seed" not in text.split("* Gates")[0].replace("* No mismatch sample", "")
    assert "vdd VDD 0 0.25\n" in text
    assert "xkeeper SB S VDD VSS VDD VSS keeper" in text
    assert "xwrite VSS S VDD VSS VDD VSS write_driver" in text
    assert ".ic v(s)=0 v(sb)=0.25" in text
    assert "tran 10u 10m" in text


def test_hold_deck_enables_the_keeper_and_disables_the_write_driver(table):
    text = netlist.deck(table, netlist.Widths.from_table(table), "fs", 50, "/kit", "hold", "VDD",
                        (0.2471, 0.0003), hold=0.12)
    assert "pwl(0 0.25 10m 0.25 10.5m 0.12 30.5m 0.12 31m 0.25)" in text
    assert "xkeeper SB S VSS VDD VDD VSS keeper" in text
    assert "xwrite VDD S VSS VDD VDD VSS write_driver" in text
    assert ".ic v(s)=0.2471 v(sb)=0.0003" in text
    assert "tran 10u 41m" in text
    for cell, (ports, _) in netlist.CELLS.items():
        assert f".subckt {cell} {' '.join(ports)}" in text


def test_seeded_deck_loads_the_mismatch_section(table):
    text = netlist.deck(table, netlist.Widths.from_table(table), "fs", 50, "/kit", "hold", "VDD",
                        (0.25, 0.0), hold=0.15, seed=17)
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice fs_mm\n" in text
    assert ".options seed=17\n" in text


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="read", data="VDD", start=(0.25, 0)), "write or a hold"),
    (dict(kind="write", data="VCC", start=(0.25, 0)), "data line"),
    (dict(kind="write", data="VDD", start=0.25), "voltages of S and SB"),
    (dict(kind="write", data="VDD", start=(0.9, 0)), "start of S"),
    (dict(kind="write", data="VDD", start=(0.25, 0), hold=0.15), "no hold supply"),
    (dict(kind="hold", data="VDD", start=(0.25, 0)), "hold supply"),
    (dict(kind="hold", data="VDD", start=(0.25, 0), hold=0.3), "hold supply"),
    (dict(kind="hold", data="VDD", start=(0.25, 0), hold=0.15, seed=0), "seed"),
    (dict(kind="hold", data="VDD", start=(0.25, 0), hold=0.15, seed=True), "seed"),
])
def test_deck_refuses_a_bad_run(table, arguments, message):
    with pytest.raises(netlist.LatchNetlistError, match=message):
        netlist.deck(table, netlist.Widths.from_table(table), "tt", 25, "/kit", **arguments)


def test_every_finger_carries_the_diffusion_of_the_sizing_sweeps(table):
    # One contact gap of 0.28 um on each side of a 0.42 um finger
    widths = netlist.Widths.from_table(table)
    lines = [line for line in netlist.subcircuit(table, "keeper", widths).splitlines() if line.startswith("X")]
    assert all(line.endswith(" ad=0.1176 as=0.1176 pd=0.56 ps=0.56") for line in lines)


def test_xschem_style_fingers_carry_no_diffusion(table):
    widths = netlist.Widths.from_table(table)
    text = netlist.subcircuit(table, "keeper", widths, junctions=False)
    assert " ad=" not in text and " pd=" not in text


# Plan the runs

def test_data_line_of_each_run():
    import run
    assert run.DATA["write"] == {"high": "VSS", "low": "VDD"}
    assert run.DATA["data_same"] == {"high": "VDD", "low": "VSS"}
    assert run.DATA["data_opposite"] == {"high": "VSS", "low": "VDD"}
    assert run.BEFORE_WRITE == {"high": (0.0, 0.25), "low": (0.25, 0.0)}


def corners_by_process():
    names = {"tt": (0, 25, 50), "ss": (0, 50), "ff": (0, 50), "sf": (0, 50), "fs": (0, 50)}
    return {p: [Corner(f"{p}_{t}", p, t, 0.25) for t in temps] for p, temps in names.items()}


def planned(kind, picks, numbers, **extra):
    import run
    args = SimpleNamespace(kind=kind, processes=None, corners=None, codes=None, samples=40)
    vars(args).update(extra)
    return [(corner.name, code, seed) for corner, code, seed in run.plan(args, picks, numbers, corners_by_process())]


PICKS = {"tt": 6, "ss": 4, "ff": 8, "sf": 1, "fs": 11}


def test_process_plan_runs_each_process_at_its_code():
    bits = planned("process", PICKS, list(range(12)))
    print(bits)
    assert len(bits) == 11
    assert ("tt_25", 6, None) in bits and ("sf_0", 1, None) in bits and ("fs_50", 11, None) in bits


def test_bracket_plan_takes_every_code_of_a_longer_ladder():
    # Twelve codes from the trim table, none of them a constant of the study
    bits = planned("bracket", PICKS, list(range(12)))
    codes = sorted({code for _, code, _ in bits})
    assert codes == list(range(12))
    assert {corner for corner, code, _ in bits if code == 0} == {"sf_0", "sf_50"}
    assert {corner for corner, code, _ in bits if code == 5} == {"ss_0", "ss_50", "tt_0", "tt_25", "tt_50"}
    assert {corner for corner, code, _ in bits if code == 10} == {"ff_0", "ff_50", "fs_0", "fs_50"}


def test_bracket_plan_refuses_a_code_outside_the_trim_table():
    import run
    with pytest.raises(run.StudyError, match="not in the trim table"):
        planned("bracket", PICKS, list(range(12)), codes=[12])


def test_mismatch_plan_gives_each_sample_a_fixed_seed():
    bits = planned("mismatch", PICKS, list(range(12)))
    assert len(bits) == 40 * 4
    assert {code for corner, code, _ in bits if corner.startswith("sf")} == {1}
    assert {code for corner, code, _ in bits if corner.startswith("fs")} == {11}
    assert sorted({seed for _, _, seed in bits}) == list(range(1, 41))


@pytest.mark.parametrize("argv", [
    ["process", "--corners", "tt_25"],
    ["bracket", "--codes", "3"],
    ["bracket", "--name", "v", "--codes", "three"],
    ["mismatch", "--samples", "4"],
    ["process", "--no-scan"],
    ["bracket", "--scan"],
    ["process", "--count", "keeper.P2.series=4"],
    ["process", "--no-junctions"],
    ["process", "--name", "v", "--count", "keeper.P2=4"],
    ["process", "--name", "v", "--workers", "0"],
    ["mismatch", "--name", "v", "--samples", "0"],
])
def test_restricted_or_bad_run_stops(argv):
    import run
    with pytest.raises(SystemExit):
        run.arguments(argv)


def test_full_runs_need_no_name():
    import run
    for kind in ("process", "bracket", "mismatch"):
        args = run.arguments([kind])
        assert args.scan is run.SCAN[kind]
    args = run.arguments(["process", "--name", "v", "--count", "keeper.P2.series=4", "--corners", "tt_25,sf_0"])
    assert args.count == [("keeper", "P2", "series", 4)]
    assert args.corners == ["tt_25", "sf_0"]


# Join restricted runs

def part_file(folder, name, corners, seeds=range(1, 41), **change):
    """Write the results file of a mismatch run of some corners at the present tables."""
    import run
    from test_latch_report import complete
    picks = carried(run.CODES)
    numbers = code_file.numbers(code_file.load(run.TRIM), str(run.TRIM))
    notes = {
        "Generated by studies/latch/run.py mismatch; do not edit.": None,
        "Command": f"python studies/latch/run.py mismatch --corners {','.join(corners)} --name {name}",
        "Commit": "0123abc",
        "Date": "Wed Dec 23 12:00:00 UTC 2026",
        "Runs": f"{6 * 40 * len(corners)} ngspice runs on 3 workers in 600 s",
        "Picks": latch.format_picks(picks),
        "Codes": " ".join(map(str, numbers)),
        "Scan": "no",
        "Variant": "committed counts",
        "Tables": run.tables(),
        "Seeds": f"{seeds[0]} to {seeds[-1]}",
    }
    notes.update(change)
    records = [record for corner in corners for seed in seeds
               for record in complete(corner, picks[corner.split("_")[0]], lowest=150, seed=seed)]
    path = folder / f"{name}.csv"
    latch.write_results(path, records, [key if value is None else f"{key}: {value}" for key, value in notes.items()])
    return path


@pytest.fixture
def merged(tmp_path, monkeypatch):
    """Point the study's committed results and table at a scratch folder."""
    import run
    monkeypatch.setattr(run, "STUDY", tmp_path)
    monkeypatch.setattr(run, "RESULTS", {kind: tmp_path / f"{kind}.csv" for kind in latch.KINDS})
    monkeypatch.setattr(run, "TABLE", tmp_path / "table.rst")
    return tmp_path


def test_merge_joins_whole_corners_and_names_each_part(merged):
    import run
    parts = [part_file(merged, "a", ["sf_0", "sf_50"]), part_file(merged, "b", ["fs_0"])]
    assert run.main(["merge", "mismatch"] + [str(path) for path in parts]) == 0
    notes, records = latch.read_results(merged / "mismatch.csv")
    print("\n".join(notes))
    assert len(latch.bits(records)) == 3 * 40
    assert latch.note(notes, "Not run") == "fs_50"
    assert len(latch.notes_named(notes, "Part command")) == 2
    text = (merged / "table.rst").read_text()
    print(text)
    assert "``python studies/latch/run.py mismatch --corners fs_0 --name b``" in text
    assert "The corners fs_50 were not run" in text
    assert "At fs, 40 of 40 samples write, resolve and hold at every corner that was run, fs_0." in text
    assert "At sf, 40 of 40 samples write, resolve and hold at every corner." in text


@pytest.mark.parametrize("change, message", [
    ({"Variant": "keeper.P2.series = 4"}, "is a variant"),
    ({"Scan": "yes"}, "another scan"),
    ({"Picks": "sf=1 ss=4 tt=5 ff=6 fs=6"}, "has picks"),
    ({"Tables": "fingers.toml=000000000000"}, "other tables"),
])
def test_merge_refuses_a_part_of_another_run(merged, change, message):
    import run
    parts = [part_file(merged, "a", ["sf_0"]), part_file(merged, "b", ["sf_50"], **change)]
    with pytest.raises(run.StudyError, match=message):
        run.merge("mismatch", parts, None)
    assert not (merged / "mismatch.csv").exists()


def test_merge_joins_a_corner_split_by_seeds(merged):
    import run
    parts = [part_file(merged, "a", ["sf_0"], seeds=range(1, 21)),
             part_file(merged, "b", ["sf_0"], seeds=range(21, 41))]
    run.merge("mismatch", parts, None)
    notes, records = latch.read_results(merged / "mismatch.csv")
    assert len(latch.bits(records)) == 40
    assert latch.note(notes, "Seeds") == "1 to 40"
    assert latch.note(notes, "Not run") == "sf_50 fs_0 fs_50"


def test_seeds_give_one_part_of_a_mismatch_run():
    import run
    args = run.arguments(["mismatch", "--seeds", "21-40", "--corners", "sf_0", "--name", "p"])
    assert list(run.seed_range(args)) == list(range(21, 41))
    for argv in (["mismatch", "--seeds", "21-40"], ["mismatch", "--name", "p", "--seeds", "0-4"],
                 ["mismatch", "--name", "p", "--seeds", "9-4"],
                 ["mismatch", "--name", "p", "--seeds", "1-4", "--samples", "4"]):
        with pytest.raises(SystemExit):
            run.arguments(argv)


def test_merge_refuses_a_repeated_run(merged):
    import run
    parts = [part_file(merged, "a", ["sf_0"]), part_file(merged, "b", ["sf_0"])]
    with pytest.raises(run.StudyError, match="repeats"):
        run.merge("mismatch", parts, None)


def test_merge_refuses_a_corner_run_in_part(merged):
    import run
    path = part_file(merged, "a", ["sf_0"])
    notes, records = latch.read_results(path)
    latch.write_results(path, [record for record in records if record.seed != 40], notes)
    with pytest.raises(run.StudyError, match="39 of the 40 bits of sf_0"):
        run.merge("mismatch", [path], None)
