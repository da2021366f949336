"""Fingers at a trim code"""

import copy

import pytest

from conftest import ROOT
from wimcells import codes, fingers
from wimcells.cells import clocked, st_nand2, st_not
from wimcells.codes import CodeError

COMMITTED_FINGERS = fingers.load(ROOT / "sizing" / "fingers.toml")
COMMITTED_TRIM = codes.load(ROOT / "sizing" / "trim.toml")


def small_tables():
    """Make a finger table of one cell drawn at code 1, and two codes."""
    table = {"unit": {"nfet_width_nm": 420, "pfet_width_nm": 420, "length_nm": 350},
             "st_not": {"N0": {"parallel": 2, "series": 1, "spare": 2},
                        "P0": {"parallel": 1, "series": 4, "spare": 1, "bypassed": 1},
                        "P2": {"parallel": 1, "series": 2, "spare": 1}}}
    trim = {"default": 1, "code": [
        {"number": 0, "bypassed": {"st_not": {"N0": 0, "P0": 3, "P2": 0}},
         "strapped": {"st_not": {"N0": 2, "P0": 0, "P2": 0}}},
        {"number": 1, "bypassed": {"st_not": {"N0": 0, "P0": 1, "P2": 0}},
         "strapped": {"st_not": {"N0": 0, "P0": 0, "P2": 0}}},
    ]}
    return table, trim


def active(group):
    return group["series"] - group.get("bypassed", 0)


def test_small_table_at_a_code():
    # Check code 0 against counts written out here
    table, trim = small_tables()
    print("applying code 0 to a small table")
    at = codes.at_code(table, trim, 0)
    assert at["st_not"]["N0"] == {"parallel": 4, "series": 1, "spare": 0}
    assert at["st_not"]["P0"] == {"parallel": 1, "series": 4, "spare": 1, "bypassed": 3}
    assert at["st_not"]["P2"] == table["st_not"]["P2"]
    assert table["st_not"]["N0"]["parallel"] == 2, "the table passed in must stay as it was"


def test_default_code_returns_the_drawn_table():
    print(f"applying the default code {COMMITTED_TRIM['default']} to sizing/fingers.toml")
    assert codes.at_code(COMMITTED_FINGERS, COMMITTED_TRIM, COMMITTED_TRIM["default"]) == COMMITTED_FINGERS


@pytest.mark.parametrize("number", [0, 6])
def test_end_codes_give_the_counts_of_the_trim_table(number):
    # Rebuild st_not's drive groups at the code from the trim table's own entry
    entry = next(entry for entry in COMMITTED_TRIM["code"] if entry["number"] == number)
    at = codes.at_code(COMMITTED_FINGERS, COMMITTED_TRIM, number)["st_not"]
    print(f"code {number}: P0 keeps {active(at['P0'])} series fingers, N0 has {at['N0']['parallel']}")
    for name in ("P0", "P1"):
        assert active(at[name]) == COMMITTED_FINGERS["st_not"][name]["series"] - entry["bypassed"]["st_not"][name]
    for name in ("N0", "N1"):
        drawn = COMMITTED_FINGERS["st_not"][name]
        assert at[name]["parallel"] == drawn["parallel"] + entry["strapped"]["st_not"][name]
        assert at[name]["parallel"] + at[name]["spare"] == drawn["parallel"] + drawn["spare"]


def test_committed_table_has_codes_0_to_10():
    assert codes.numbers(COMMITTED_TRIM) == list(range(11))


def test_codes_span_the_drawn_fingers():
    # Draw at code 0, the code with the fewest nfet fingers, which straps no spare
    at = {entry["number"]: codes.at_code(COMMITTED_FINGERS, COMMITTED_TRIM, entry["number"])["st_not"]
          for entry in COMMITTED_TRIM["code"]}
    for number, groups in at.items():
        print(f"code {number}: P0 keeps {active(groups['P0'])} series fingers, N0 has {groups['N0']['parallel']}")
    assert COMMITTED_TRIM["default"] == 0
    assert at[0]["N0"] == COMMITTED_FINGERS["st_not"]["N0"]
    assert at[0]["N0"]["parallel"] == min(groups["N0"]["parallel"] for groups in at.values())

    # Keep every drawn series finger of P0 at some code, and strap every spare of N0 at some code
    assert active(at[0]["P0"]) == min(active(groups["P0"]) for groups in at.values())
    assert max(active(groups["P0"]) for groups in at.values()) == COMMITTED_FINGERS["st_not"]["P0"]["series"]
    assert min(groups["N0"]["spare"] for groups in at.values()) == 0


def test_codes_fall_in_strength():
    ratios = [entry["strength_ratio"] for entry in sorted(COMMITTED_TRIM["code"], key=lambda entry: entry["number"])]
    print(f"strength ratios: {ratios}")
    assert all(after < before for before, after in zip(ratios, ratios[1:]))


def test_every_code_follows_the_rule_for_every_cell():
    # Compare each code of the trim table with the rule of wimcells.codes
    reference_cell, reference_group = codes.REFERENCE
    reference = COMMITTED_FINGERS[reference_cell][reference_group]["parallel"]
    largest = COMMITTED_FINGERS["st_not"]["P0"]["series"]
    for entry in COMMITTED_TRIM["code"]:
        bypass = entry["bypassed"]["st_not"]["P0"]
        strap = entry["strapped"][reference_cell][reference_group]
        assert bypass < largest
        for cell in ("st_not", "keeper", "write_driver", "st_nand2"):
            groups = COMMITTED_FINGERS[cell]
            for name, group in groups.items():
                wanted_bypass = codes.bypassed(group["series"], bypass) if name in codes.PULL_UP[cell] else 0
                wanted_strap = codes.strapped(group["parallel"], reference, strap) if name in codes.PULL_DOWN[cell] else 0
                assert entry["bypassed"][cell][name] == wanted_bypass, (entry["number"], cell, name)
                assert entry["strapped"][cell][name] == wanted_strap, (entry["number"], cell, name)
        print(f"code {entry['number']} follows the rule in every cell")


def test_code_groups_are_groups_of_their_cells():
    # Name in the code tables only groups that the cell descriptions draw
    described = {"st_not": st_not.GROUPS, "keeper": clocked.KEEPER_GROUPS,
                 "write_driver": clocked.WRITE_DRIVER_GROUPS, "st_nand2": st_nand2.GROUPS}
    for table in (codes.PULL_UP, codes.PULL_DOWN):
        assert set(table) == set(described)
        for cell, names in table.items():
            print(f"{cell}: {', '.join(names)}")
            assert set(names) <= set(described[cell]), cell


def test_write_driver_straps_both_nfet_cuts_and_no_shunt():
    # Strap spares into NC1 and NC2 at some code, and leave the shunt chains alone at every code
    assert codes.PULL_DOWN["write_driver"] == ("N0", "N1", "NC1", "NC2")
    for group in ("NC1", "NC2"):
        assert any(entry["strapped"]["write_driver"][group] for entry in COMMITTED_TRIM["code"]), group
    for entry in COMMITTED_TRIM["code"]:
        strapped = entry["strapped"]["write_driver"]
        print(f"code {entry['number']}: write driver straps {strapped}")
        for cell, shunts in (("keeper", ("PS",)), ("write_driver", ("PS", "NS"))):
            for shunt in shunts:
                assert entry["strapped"][cell][shunt] == entry["bypassed"][cell][shunt] == 0, (cell, shunt)


def test_keeper_keeps_one_finger_at_every_code():
    for entry in COMMITTED_TRIM["code"]:
        at = codes.at_code(COMMITTED_FINGERS, COMMITTED_TRIM, entry["number"])
        for cell in ("keeper", "write_driver", "st_nand2", "st_not"):
            for name in codes.PULL_UP[cell]:
                assert active(at[cell][name]) >= 1, (entry["number"], cell, name)
        print(f"code {entry['number']}: keeper P0 keeps {active(at['keeper']['P0'])} series fingers")


def test_rule_keeps_the_last_finger_and_rounds_up():
    assert codes.bypassed(6, 7) == 5
    assert codes.bypassed(6, 5) == 5
    assert codes.bypassed(6, 4) == 4
    assert codes.strapped(3, 3, 2) == 2
    assert codes.strapped(6, 3, 2) == 4
    assert codes.strapped(4, 3, 2) == 3
    assert codes.strapped(1, 3, 0) == 0


def test_unknown_code_fails():
    table, trim = small_tables()
    with pytest.raises(CodeError, match="no code 8"):
        codes.at_code(table, trim, 8)
    with pytest.raises(CodeError, match="no code"):
        codes.at_code(table, trim, True)


def test_code_that_bypasses_every_finger_fails():
    table, trim = small_tables()
    trim["code"][0]["bypassed"]["st_not"]["P0"] = 4
    with pytest.raises(CodeError, match="leaves none"):
        codes.at_code(table, trim, 0)


def test_code_one_past_the_spares_fails():
    table, trim = small_tables()
    trim["code"][0]["strapped"]["st_not"]["N0"] = 3
    with pytest.raises(CodeError, match="which has 2"):
        codes.at_code(table, trim, 0)

    # Strap exactly every spare
    trim["code"][0]["strapped"]["st_not"]["N0"] = 2
    assert codes.at_code(table, trim, 0)["st_not"]["N0"]["spare"] == 0


def test_table_not_drawn_at_the_default_code_fails():
    table, trim = small_tables()
    table["st_not"]["P0"]["bypassed"] = 3
    with pytest.raises(CodeError, match="default code 1"):
        codes.at_code(table, trim, 0)


@pytest.mark.parametrize("change, message", [
    (lambda trim: trim.pop("code"), "no \\[\\[code\\]\\]"),
    (lambda trim: trim.pop("default"), "no code None"),
    (lambda trim: trim["code"][0].pop("bypassed"), "no table of bypassed"),
    (lambda trim: trim["code"][0]["strapped"].pop("st_not"), "no strapped fingers for cell st_not"),
    (lambda trim: trim["code"][0]["bypassed"]["st_not"].update(P9=1), "lacks: P9"),
    (lambda trim: trim["code"][0]["bypassed"]["st_not"].update(P0="three"), "whole number"),
    (lambda trim: trim["code"][0]["strapped"]["st_not"].update(N0=-1), "whole number"),
    (lambda trim: trim["code"][0].update(number="zero"), "number"),
    (lambda trim: trim["code"].append("code"), "not a table"),
])
def test_garbled_trim_table_fails(change, message):
    table, trim = small_tables()
    change(trim)
    with pytest.raises(CodeError, match=message):
        codes.at_code(table, trim, 0)


def test_garbled_trim_file_fails(tmp_path):
    path = tmp_path / "trim.toml"
    path.write_text("[[code]\nnumber = 0\n")
    with pytest.raises(CodeError, match="garbled"):
        codes.load(path)
    with pytest.raises(CodeError, match="cannot read"):
        codes.load(tmp_path / "absent.toml")


def test_committed_trim_without_a_cell_fails():
    trim = copy.deepcopy(COMMITTED_TRIM)
    del trim["code"][0]["bypassed"]["st_nand2"]
    with pytest.raises(CodeError, match="cell st_nand2"):
        codes.at_code(COMMITTED_FINGERS, trim, 0)


@pytest.mark.parametrize("trim, message", [
    ({}, "has no \\[\\[code\\]\\] entries"),
    ({"code": []}, "has no \\[\\[code\\]\\] entries"),
    ({"code": [{"number": 1}, {"number": 1}]}, "appears twice"),
    ({"code": [{"number": "one"}]}, "whole number"),
    ({"code": ["one"]}, "whole number"),
])
def test_garbled_code_numbers_stop(trim, message):
    with pytest.raises(codes.CodeError, match=message):
        codes.numbers(trim)


def test_code_numbers_come_lowest_first():
    assert codes.numbers({"code": [{"number": 2}, {"number": 0}, {"number": 1}]}) == [0, 1, 2]
