"""Clocked gates as the solver models them and as they are drawn"""

import copy

import numpy as np
import pytest

import second_simulation
from conftest import ROOT
from wimcells import codes, configs, fingers
from wimcells.cells import clocked
from wimcells.sizing import gates, middle, models, search, write
from wimcells.sizing.circuit import Circuit

FINGERS = fingers.load(ROOT / "sizing" / "fingers.toml")
ST_NOT = middle.active_counts(FINGERS)


def committed_candidate():
    """Return the search candidate that the committed keeper and st_not stand for."""
    keeper = write.active_counts(FINGERS["keeper"])
    return search.Candidate(ST_NOT["N0"], ST_NOT["N2"], ST_NOT["P0"], ST_NOT["P2"],
                            keeper["P2"] - ST_NOT["P2"], keeper["N2"])


# Shunt chains of each clocked gate: group and its modelled series count
SHUNTS = {"keeper": {"PS": search.SHUNT_SERIES},
          "write_driver": {"PS": search.WRITER_SHUNT_SERIES, "NS": search.NFET_SHUNT_SERIES}}


def modelled(candidate, cell):
    """Return the solver's counts of one clocked gate."""
    return candidate.keeper() if cell == "keeper" else candidate.writer()


@pytest.mark.parametrize("cell", ["keeper", "write_driver"])
def test_drawn_clocked_gate_has_the_modelled_counts(cell):
    drawn = write.active_counts(FINGERS[cell])
    print(f"{cell}: drawn {drawn}")
    assert drawn == modelled(committed_candidate(), cell)
    assert drawn["PC1"] == drawn["PC2"] == 1
    assert FINGERS[cell]["PC1"]["series"] == FINGERS[cell]["PC2"]["series"] == 1

    # Check each shunt is one branch of the modelled series fingers
    for name, series in SHUNTS[cell].items():
        group = FINGERS[cell][name]
        print(f"{cell} {name}: {group}")
        assert group["parallel"] == 1 and group.get("bypassed", 0) == 0, name
        assert group["series"] == series, name


def test_clocked_gates_share_every_group_but_the_cuts():
    # Compare the keeper and the writer with the shared groups
    candidate = committed_candidate()
    shared = candidate.clocked()
    keeper, writer = candidate.keeper(), candidate.writer()
    assert set(keeper) - set(shared) == {"NC"}
    assert set(writer) - set(shared) == {"NC1", "NC2", "NS"}
    for name in shared:
        if name != "PS":
            assert keeper[name] == writer[name] == shared[name], name
    assert keeper["PS"] == search.SHUNT_SERIES
    assert writer["PS"] == search.WRITER_SHUNT_SERIES
    assert keeper["NC"] == writer["NC1"] == writer["NC2"] == candidate.drive_parallel


@pytest.mark.parametrize("series, kept", [(6, 4), (4, 2), (3, 1), (2, 1), (1, 1)])
def test_keeper_p0_is_two_short_of_st_not_and_never_below_one(series, kept):
    assert search.Candidate(3, 2, series, 3).clocked()["P0"] == kept


def devices_between(circuit, kind, drain, gate, source):
    return [device for device in circuit.devices
            if (device.kind, device.drain, device.gate, device.source) == (kind, drain, gate, source)]


def chain_between(circuit, kind, drain, gate, source, name):
    """Return the fingers of one modelled stack from `drain` to `source` and how many are strapped over.

    The stack's inner nodes are NAME.1, NAME.2 and on, as Circuit.add_stack names them.
    """
    node, fingers = drain, []
    while node != source:
        step = [device for device in circuit.devices
                if (device.kind, device.gate, device.drain) == (kind, gate, node)
                and (device.source == source or device.source.startswith(f"{name}."))]
        assert len(step) == 1, f"{name}: {len(step)} fingers leave {node}"
        fingers.append(step[0])
        node = step[0].source
    strapped = sum(bool(mask) for start, _, mask in circuit.shorts if start.startswith(f"{name}."))
    return fingers, strapped


# Groups that the solver builds as a branch of series fingers
STACKS = ("P0", "P1", "P2", "PS", "NS")

# Gates of the latch model: cell, prefix, its input and the cell description's groups
LATCH_GATES = {
    "keeper": ("keeper.", "SB", clocked.KEEPER_GROUPS),
    "write_driver": ("writer.", "D", clocked.WRITE_DRIVER_GROUPS),
}


def committed_latch():
    """Return the latch model of the committed counts."""
    candidate = committed_candidate()
    slots = {name: ST_NOT[name] for name in ("P0", "P1", "P2")}
    return gates.latch(candidate.st_not(), candidate.keeper(), candidate.writer(), slots,
                       search.clocked_slots_of([candidate]))


def misplaced(circuit, cell):
    """Return the groups of the cell description that the latch model lacks on their nets with the drawn counts."""
    prefix, input_node, groups = LATCH_GATES[cell]
    ports = {"A": input_node, "Y": "S", "W": "W", "WB": "WB", "VDD": "VDD", "VSS": "VSS"}
    missing = []
    for name, (kind, gate, drain, source) in groups.items():
        nets = [ports.get(net, f"{prefix}{net}") for net in (drain, gate, source)]
        group = FINGERS[cell][name]
        if name in STACKS:
            try:
                fingers, strapped = chain_between(circuit, kind, *nets, f"{prefix}{name}")
            except AssertionError as error:
                print(f"{prefix}{name} {kind} {nets}: {error}")
                missing.append(name)
                continue
            print(f"{prefix}{name} {kind} {nets}: {len(fingers)} fingers, {strapped} strapped over")
            active = group["series"] - group.get("bypassed", 0)
            if (group["parallel"] != 1 or any(finger.count != 1 for finger in fingers)
                    or len(fingers) - strapped != active):
                missing.append(name)
        else:
            devices = devices_between(circuit, kind, *nets)
            print(f"{prefix}{name} {kind} {nets}: {[device.count for device in devices]}")
            if group["series"] != 1 or len(devices) != 1 or devices[0].count != group["parallel"]:
                missing.append(name)
    return missing


@pytest.mark.parametrize("cell", ["keeper", "write_driver"])
def test_latch_model_places_every_group_as_drawn(cell):
    # Find each drawn group, cuts and shunts included, on the model's nets
    assert set(LATCH_GATES[cell][2]) == set(FINGERS[cell])
    assert misplaced(committed_latch(), cell) == []

    # Keep P0 two fingers short of st_not's, never below one
    assert write.active_counts(FINGERS[cell])["P0"] == max(1, ST_NOT["P0"] - search.CUT_SERIES)


@pytest.mark.parametrize("cell, name, terminal, net", [
    ("keeper", "NC", "source", "VDD"),
    ("write_driver", "NC1", "drain", "writer.CN"),
    ("write_driver", "NC2", "source", "VSS"),
    ("write_driver", "NS", "drain", "VSS"),
    ("keeper", "PS", "gate", "W"),
])
def test_misplaced_cut_in_a_copy_of_the_model_is_found(cell, name, terminal, net):
    # Deliberate test bug: move one terminal of a cut or shunt finger in a copy of the model
    circuit = copy.deepcopy(committed_latch())
    prefix, input_node, groups = LATCH_GATES[cell]
    kind, gate, drain, source = groups[name]
    ports = {"A": input_node, "Y": "S", "W": "W", "WB": "WB", "VDD": "VDD", "VSS": "VSS"}
    wanted = ports.get(drain, f"{prefix}{drain}"), ports.get(gate, f"{prefix}{gate}")
    last = ports.get(source, f"{prefix}{source}")
    finger = next(device for device in circuit.devices if device.kind == kind
                  and (device.drain, device.gate) == wanted
                  and (device.source == last or device.source.startswith(f"{prefix}{name}.")))
    setattr(finger, terminal, net)
    print(f"moved the {terminal} of {prefix}{name} to {net}")
    assert name in misplaced(circuit, cell)


def committed_nand2():
    counts = write.active_counts(FINGERS["st_nand2"])
    return search.Nand2(*(counts[name] for name in ("N0A", "N1A", "N2", "P0A", "P1A", "P2")))


def test_check_model_stops_on_a_drawn_keeper_that_differs():
    # Deliberate test bug: the keeper's P0 drawn with st_not's series fingers active instead of the cut's share
    tables = {cell: copy.deepcopy(FINGERS[cell]) for cell in write.CELLS}
    write.check_model(tables, committed_candidate(), committed_nand2())
    tables["keeper"]["P0"]["series"] = tables["keeper"]["P0"]["series"] + search.CUT_SERIES
    with pytest.raises(ValueError, match="keeper is drawn"):
        write.check_model(tables, committed_candidate(), committed_nand2())


@pytest.mark.parametrize("cell, name, change", [
    ("write_driver", "PC1", {"parallel": 2}),
    ("keeper", "PS", {"series": search.SHUNT_SERIES - 1}),
    ("write_driver", "NC1", {"parallel": FINGERS["write_driver"]["NC1"]["parallel"] + 1}),
    ("write_driver", "NC2", {"parallel": FINGERS["write_driver"]["NC2"]["parallel"] - 1}),
    ("write_driver", "NS", {"series": search.NFET_SHUNT_SERIES + 1}),
])
def test_check_model_stops_on_a_cut_or_shunt_that_differs(cell, name, change):
    # Deliberate test bug: one cut or shunt group drawn with a count the solver did not model
    tables = {table: copy.deepcopy(FINGERS[table]) for table in write.CELLS}
    tables[cell][name].update(change)
    print(f"{cell} {name} drawn as {tables[cell][name]}")
    with pytest.raises(ValueError, match=f"{cell} is drawn"):
        write.check_model(tables, committed_candidate(), committed_nand2())


def test_check_model_stops_on_a_write_driver_without_its_shunt():
    # Deliberate test bug: the write driver drawn without NS
    tables = {cell: copy.deepcopy(FINGERS[cell]) for cell in write.CELLS}
    del tables["write_driver"]["NS"]
    with pytest.raises(ValueError, match="write_driver is drawn"):
        write.check_model(tables, committed_candidate(), committed_nand2())


# Shunt check: process, corner and temperature, and the agreement asked of the solver
# The off-current of the keeper's PS chain at fs, 50 C is the hazard that the
# chain is there for, so the solver's figure must hold within a factor of 1.5.
SHUNT_PROCESS = "fs"
SHUNT_CORNER = "fs_50"
SHUNT_TEMPERATURE = 50
SHUNT_AGREEMENT = 1.5


def solver_shunt_current(branches=1):
    """Return the solver's current through PC1 on and the keeper's PS chain off, VDD to VSS, at fs, 50 C.

    `branches` repeats the chain in parallel, for the planted error.
    """
    corners, fits, _ = models.load(ROOT / "sizing" / "fit.toml")
    corner = [corner for corner in corners if corner.name == SHUNT_CORNER]
    assert corner, f"sizing/fit.toml has no corner {SHUNT_CORNER}"
    table, thermal, supply = models.batch(corner, fits)
    series = FINGERS["keeper"]["PS"]["series"]

    # Build PC1 with its gate at VSS and the chain with its gate at VDD
    circuit = Circuit(fixed=["VDD", "VSS"], free=[])
    circuit.add_node("CM")
    circuit.add("pfet", "CM", "VSS", "VDD", FINGERS["keeper"]["PC1"]["parallel"])
    circuit.add_stack("PS", "pfet", "VSS", "VDD", "CM", series, branches, series)

    # Settle and read the current into VSS
    voltages = gates.initial(circuit, supply, {"VDD": 1, "VSS": 0}, default=1.0)
    voltages = circuit.settle(voltages, table, thermal, supply)
    into = circuit.currents(voltages, table, thermal)[0]
    current = float(into[0, circuit.index["VSS"]])
    assert current == pytest.approx(-float(into[0, circuit.index["VDD"]]), rel=1e-6)
    return current, float(supply[0])


def sensed_keeper(netlist, series):
    """Return the keeper netlist with its PS chain's end at VSS moved to a new port PSBOT.

    Stop unless the chain has `series` fingers, all gated by WB, and exactly one touches VSS.
    """
    lines, fingers_found, ends = [], 0, 0
    for line in netlist.splitlines():
        fields = line.split()
        if line.lower().startswith(".subckt"):
            line += " PSBOT"
        elif fields and fields[0].startswith("XPS_") and "spare" not in fields[0]:
            fingers_found += 1
            assert fields[2] == "WB", f"PS finger with its gate at {fields[2]}: {line}"
            ends += [fields[1], fields[3]].count("VSS")
            fields[1:4] = ["PSBOT" if net == "VSS" else net for net in fields[1:4]]
            line = " ".join(fields)
        lines.append(line)
    assert fingers_found == series, f"the netlist has {fingers_found} PS fingers, the finger table {series}"
    assert ends == 1, f"{ends} PS fingers reach VSS"
    return "\n".join(lines) + "\n"


def spice_shunt_current(folder, supply):
    """Return the current through the drawn keeper's PS chain in one ngspice op at fs, 50 C.

    W = 0 and WB = VDD turn PC1 and PC2 on and PS off. A at VDD and Y at
    VSS hold both stacks off, and a zero-volt source at the chain's VSS
    end reads the chain alone.
    """
    code = codes.carried(ROOT / "sizing" / "codes.toml")[SHUNT_PROCESS]
    cell = configs.coded("keeper", code)
    netlist = ROOT / "build" / "spice" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make before the tests")
    (folder / "keeper.spice").write_text(sensed_keeper(netlist.read_text(), FINGERS["keeper"]["PS"]["series"]))
    lines = [f"* keeper shunt chain at {SHUNT_CORNER}",
             f".lib {second_simulation.MODELS} {SHUNT_PROCESS}",
             f".temp {SHUNT_TEMPERATURE}",
             ".include keeper.spice",
             f"vdd vdd 0 {supply:g}",
             "vw w 0 0",
             f"vwb wb 0 {supply:g}",
             f"va a 0 {supply:g}",
             "vy y 0 0",
             "vsense psbot 0 0",
             f"xkeeper a y w wb vdd 0 psbot {cell}",
             ".control",
             "op",
             "print i(vsense)",
             ".endc",
             ".end"]
    print(f"ngspice: op of {cell} at {SHUNT_CORNER}, VDD {supply:g} V")
    out = second_simulation.ngspice(folder, lines)
    return second_simulation.printed(out, "i(vsense)")


def agrees(solver, spice, factor=SHUNT_AGREEMENT):
    """Return whether two currents agree within `factor` either way."""
    if not (np.isfinite(solver) and np.isfinite(spice)) or solver <= 0 or spice <= 0:
        return False
    return 1 / factor <= solver / spice <= factor


def test_keeper_shunt_off_current_at_fs_50_matches_ngspice(tmp_path):
    # Solve the chain, then simulate the drawn keeper
    solver, supply = solver_shunt_current()
    spice = spice_shunt_current(tmp_path, supply)
    print(f"keeper PS chain off-current at {SHUNT_CORNER}: solver {solver * 1e9:.3f} nA, "
          f"ngspice {spice * 1e9:.3f} nA, ratio {solver / spice:.3f}")
    assert agrees(solver, spice)

    # Plant a factor of 2 in a copy of the solver's network: two chains in parallel
    doubled, _ = solver_shunt_current(branches=2)
    print(f"planted second chain: solver {doubled * 1e9:.3f} nA, ratio {doubled / spice:.3f}")
    assert not agrees(doubled, spice)


@pytest.mark.parametrize("ratio, agreed", [
    (1.0, True), (1.5, True), (1 / 1.5, True),
    (1.51, False), (1 / 1.51, False), (2.0, False), (0.5, False),
])
def test_shunt_agreement_ends_at_a_factor_of_one_and_a_half(ratio, agreed):
    assert agrees(ratio * 7e-9, 7e-9) == agreed


def test_shunt_agreement_of_no_current_fails():
    assert not agrees(0.0, 7e-9)
    assert not agrees(7e-9, float("nan"))
    assert not agrees(-7e-9, -7e-9)
