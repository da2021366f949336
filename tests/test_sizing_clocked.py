"""Clocked gates as the solver models them and as they are drawn"""

import copy

import pytest

from conftest import ROOT
from wimcells import fingers
from wimcells.sizing import gates, middle, search, write

FINGERS = fingers.load(ROOT / "sizing" / "fingers.toml")
ST_NOT = middle.active_counts(FINGERS)


def committed_candidate():
    """Return the search candidate that the committed keeper and st_not stand for."""
    keeper = write.active_counts(FINGERS["keeper"])
    return search.Candidate(ST_NOT["N0"], ST_NOT["N2"], ST_NOT["P0"], ST_NOT["P2"],
                            keeper["P2"] - ST_NOT["P2"], keeper["N2"])


@pytest.mark.parametrize("cell", ["keeper", "write_driver"])
def test_drawn_clocked_gate_has_the_modelled_counts(cell):
    drawn = write.active_counts(FINGERS[cell])
    modelled = committed_candidate().clocked()
    print(f"{cell}: drawn {drawn}")
    assert drawn == modelled
    assert drawn["PC1"] == drawn["PC2"] == 1
    assert FINGERS[cell]["PC1"]["series"] == FINGERS[cell]["PC2"]["series"] == 1


@pytest.mark.parametrize("series, kept", [(6, 4), (4, 2), (3, 1), (2, 1), (1, 1)])
def test_keeper_p0_is_two_short_of_st_not_and_never_below_one(series, kept):
    assert search.Candidate(3, 2, series, 3).clocked()["P0"] == kept


def devices_between(circuit, kind, drain, gate, source):
    return [device for device in circuit.devices
            if (device.kind, device.drain, device.gate, device.source) == (kind, drain, gate, source)]


@pytest.mark.parametrize("prefix, enable, enable_bar, shunt", [
    ("keeper.", "WB", "W", "WB"),
    ("writer.", "W", "WB", "S"),
])
def test_latch_model_cuts_as_drawn(prefix, enable, enable_bar, shunt):
    # Build the latch from the committed counts and find each cut device by its nets
    candidate = committed_candidate()
    clocked = candidate.clocked()
    slots = {name: ST_NOT[name] for name in ("P0", "P1", "P2")}
    circuit = gates.latch(candidate.st_not(), clocked, clocked, slots, search.clocked_slots_of([candidate]))
    cut_low, cut_high, middle_node = f"{prefix}CN", f"{prefix}CP", f"{prefix}CM"
    found = {
        "NC": devices_between(circuit, "nfet", cut_low, enable, "VSS"),
        "PC1": devices_between(circuit, "pfet", middle_node, enable_bar, "VDD"),
        "PC2": devices_between(circuit, "pfet", cut_high, enable_bar, middle_node),
        "PS": devices_between(circuit, "pfet", "VSS", shunt, middle_node),
    }
    for name, devices in found.items():
        print(f"{prefix}{name}: {[device.count for device in devices]}")
        assert len(devices) == 1, name
        assert devices[0].count == FINGERS["keeper"][name]["parallel"], name

    # Count the series fingers of P0 from the cut pair to XP
    p0 = [device for device in circuit.devices if device.gate == ("SB" if prefix == "keeper." else "D")
          and device.kind == "pfet" and (device.drain.startswith(f"{prefix}P0") or device.drain == f"{prefix}XP")]
    assert len(p0) == clocked["P0"] == ST_NOT["P0"] - search.CUT_SERIES


def test_check_model_stops_on_a_drawn_keeper_that_differs():
    # Deliberate test bug: the keeper's P0 drawn with st_not's 8 series fingers instead of 6
    chosen = search.Result(committed_candidate(), None, None, None, None, 0.0)
    nand = search.Nand2Result(search.Nand2(*(write.active_counts(FINGERS["st_nand2"])[name]
                                             for name in ("N0A", "N1A", "N2", "P0A", "P1A", "P2"))),
                              None, None, None, None, 0.0)
    tables = {cell: copy.deepcopy(FINGERS[cell]) for cell in write.CELLS}
    write.check_model(tables, chosen, nand)
    tables["keeper"]["P0"]["series"] = 8
    with pytest.raises(ValueError, match="keeper is drawn"):
        write.check_model(tables, chosen, nand)


def test_check_model_stops_on_a_second_pc1_finger():
    # Deliberate test bug: two PC1 fingers in the write driver
    chosen = search.Result(committed_candidate(), None, None, None, None, 0.0)
    nand = search.Nand2Result(search.Nand2(*(write.active_counts(FINGERS["st_nand2"])[name]
                                             for name in ("N0A", "N1A", "N2", "P0A", "P1A", "P2"))),
                              None, None, None, None, 0.0)
    tables = {cell: copy.deepcopy(FINGERS[cell]) for cell in write.CELLS}
    tables["write_driver"]["PC1"]["parallel"] = 2
    with pytest.raises(ValueError, match="write_driver is drawn"):
        write.check_model(tables, chosen, nand)
