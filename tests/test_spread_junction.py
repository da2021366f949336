"""Shared junction against the kit's diode"""

import math
import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import ROOT
from wimcells import spread

CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"

# Case cell, its net of spares and the spare simulated
CELL = "spare_cell"
PORTS = ("A", "VDD", "VSS")
NET = "XN"
SPARE = "X1"
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"

# Spare's model and size, in microns
MODEL = "nlowvt_model"
LENGTH = 0.35
WIDTH = 0.42

# Corner, temperature and body bias above drain and source
CORNER = "ss"
CELSIUS = 0.0
BODY = 0.25

# Constants as ngspice's BSIM4 writes them
# Take ngspice's own Boltzmann constant over charge so that the hand figure
# differs from the simulation only by the terms the docstring drops.
BOLTZMANN_OVER_CHARGE = 8.617087e-5
ZERO_CELSIUS = 273.15

# Saturation current that BSIM4 gives a side with no area and no perimeter
DEFAULT_SATURATION = 1e-14

# Junction parameters of the bin that the hand figure reads
JUNCTION = ("jss", "jsws", "njs", "xtis", "tnom", "dwc", "xw", "diomod", "tempmod", "permod", "ijthsfwd")

# Parameters that must be absent or zero for the hand figure to hold
# Gate-edge junction, trap tunnelling, GIDL, gate tunnelling and the width terms of dwj.
ABSENT = ("jswgs", "jtss", "jtssws", "jtsswgs", "agidl", "wlc", "wwc", "wwlc", "igcmod", "igbmod")

# Agreement of simulation and hand figure
TOLERANCE = 0.02


def case_text():
    return (CASES / "spread_spare.spice").read_text()


def shared_netlist():
    """Return the shared netlist of the case, parsed."""
    text = spread.write(case_text(), CELL, PORTS, "spread_spare.spice")
    return spread.parse(text, "shared spread_spare.spice")


def spare(netlist):
    """Return the simulated spare, both of its sides on the net of spares."""
    found = [device for device in netlist.devices if device.name == SPARE]
    assert len(found) == 1, f"no single {SPARE} in the case"
    device = found[0]
    assert device.nets[0] == device.nets[2] == NET, f"{SPARE} is not a spare on {NET}"
    return device


def section(path, name):
    """Return the lines of one .lib section of a model library."""
    lines, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and words[1:] == [name]:
            inside = True
            continue
        if inside and words[0].lower() == ".endl":
            return lines
        if inside:
            lines.append(line)
    pytest.fail(f"{path}: no complete section {name}")


def included(path, lines):
    """Return every file that a section's lines include, followed through nested includes."""
    files = []
    for line in lines:
        words = line.split()
        if not words or words[0].lower() not in (".include", ".lib"):
            continue
        target = (path.parent / words[1].strip("\"'")).resolve()
        if words[0].lower() == ".include":
            files.append(target)
            files += included(target, target.read_text(errors="replace").splitlines())
        elif len(words) == 3:
            files += included(target, section(target, words[2]))
    return files


def bins(text):
    """Yield (name, {parameter: written value}) for each bin of the spare's model."""
    for block in re.split(r"(?im)^\.model\s+", text)[1:]:
        name = block.split()[0]
        if not name.startswith(f"{MODEL}."):
            continue
        written = {}
        for line in block.splitlines()[1:]:
            if not line.startswith("+"):
                break
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
                written[key.lower()] = value
        yield name, written


def microns(written):
    """Return a bin limit written in metres as decimal microns."""
    return Decimal(written).scaleb(6)


def junction_parameters():
    """Return the bin's name and its junction parameters, each a plain number in the model file.

    The corner sections of sky130.lib.spice differ only in the parameter file
    they include before the models; a corner reaches a bin only through the
    braced expressions that name those parameters. A junction parameter
    written as a plain number is therefore the same at every corner.
    """
    # Check that the ss section defines the spare only in models_fet.spice
    print(f"reading the {CORNER} section of {LIBRARY}")
    files = included(LIBRARY, section(LIBRARY, CORNER))
    defining = [path for path in files
                if re.search(rf"(?im)^\s*\.(model\s+{MODEL}\.|subckt\s+{DEVICE}\s)", path.read_text(errors="replace"))]
    assert defining == [MODELS.resolve()], f"{DEVICE} is defined in {defining}, not only in {MODELS}"
    corner_files = [path.name for path in files if path.name.startswith("parameters_fet_")]
    print(f"  {len(files)} files; fet corner parameters from {', '.join(corner_files)}")

    # Pick the bin that holds the spare
    # Compare in decimal microns: 0.42e-6 in binary floats falls just below wmin = 4.2E-7.
    length, width = Decimal(str(LENGTH)), Decimal(str(WIDTH))
    held = [(name, written) for name, written in bins(MODELS.read_text())
            if microns(written["lmin"]) <= length < microns(written["lmax"])
            and microns(written["wmin"]) <= width < microns(written["wmax"])]
    assert len(held) == 1, f"{len(held)} bins of {MODEL} hold l={LENGTH} w={WIDTH}"
    name, written = held[0]
    print(f"  bin {name}: l {written['lmin']} to {written['lmax']}, w {written['wmin']} to {written['wmax']}")

    # Refuse a junction parameter that a corner could change
    braced = sorted(key for key, value in written.items() if value.startswith("{"))
    print(f"  fields set by corner parameters: {', '.join(braced)}")
    parameters = {}
    for key in JUNCTION:
        assert key in written, f"{name} has no {key}"
        assert not written[key].startswith("{"), f"{name}: {key} = {written[key]} depends on the corner"
        parameters[key] = float(written[key])

    # Take dwj as BSIM4 does, dwc when absent
    parameters["dwj"] = float(written.get("dwj", written["dwc"]))
    for key in ABSENT:
        assert float(written.get(key, "0")) == 0, f"{name}: {key} = {written[key]}, which the hand figure leaves out"
    assert (parameters["diomod"], parameters["tempmod"], parameters["permod"]) == (1, 0, 1), \
        f"{name}: diomod, tempmod, permod are not 1, 0, 1"
    print("  " + " ".join(f"{key}={parameters[key]:g}" for key in (*JUNCTION, "dwj")))
    return name, parameters


def band_gap(kelvin):
    """Return BSIM4's silicon band gap in volts."""
    return 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)


def side_current(parameters, area, perimeter):
    """Return BSIM4's current through one side at the bias and temperature, area in um2, perimeter in um.

    A side with neither area nor effective perimeter gets the default saturation current.
    """
    kelvin = CELSIUS + ZERO_CELSIUS
    nominal = parameters["tnom"] + ZERO_CELSIUS
    thermal = BOLTZMANN_OVER_CHARGE * kelvin

    # Scale the saturation densities to the temperature
    exponent = (band_gap(nominal) / (BOLTZMANN_OVER_CHARGE * nominal) - band_gap(kelvin) / thermal
                + parameters["xtis"] * math.log(kelvin / nominal))
    scale = math.exp(exponent / parameters["njs"])

    # Take the perimeter less the junction width
    junction_width = WIDTH * 1e-6 + parameters["xw"] - 2 * parameters["dwj"]
    area_square_metres = area * 1e-12
    perimeter_metres = max(perimeter * 1e-6 - junction_width, 0.0)

    # Sum the saturation current, or take the default
    if area_square_metres <= 0 and perimeter_metres <= 0:
        saturation = DEFAULT_SATURATION
    else:
        saturation = (area_square_metres * parameters["jss"] + perimeter_metres * parameters["jsws"]) * scale
    return saturation * math.expm1(BODY / (parameters["njs"] * thermal))


def spare_current(folder, sides):
    """Return the current that one spare, drain and source on one net at 0 V, draws at ss, 0 C."""
    deck = f"""* one spare at {CORNER}, {CELSIUS:g} C
.lib {LIBRARY} {CORNER}
.temp {CELSIUS:g}
.options gmin=1e-16 abstol=1e-16
vb b 0 {BODY}
vg g 0 0
vd d 0 0
x0 d g d b {DEVICE} {sides} w={WIDTH} l={LENGTH}
.control
op
print i(vd)
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spare.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Run ngspice on one thread
    print(f"  ngspice in {folder}: {sides}")
    done = subprocess.run(["ngspice", "-b", "spare.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        pytest.fail(f"ngspice failed with code {done.returncode} in {folder}:\n{done.stdout[-2000:]}\n"
                    f"{done.stderr[-2000:]}")
    lines = [line for line in done.stdout.splitlines() if line.strip().lower().startswith("i(vd)")]
    if len(lines) != 1:
        pytest.fail(f"ngspice printed no single current in {folder}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return abs(float(lines[0].split("=")[1]))


def fields(device):
    """Return a device's diffusion fields as written."""
    return " ".join(f"{name}={device.texts[name]}" for name in ("ad", "pd", "as", "ps"))


def test_shared_spare_matches_the_hand_junction(tmp_path):
    """One shared spare, both sides on its net, against BSIM4's diode worked by hand.

    Kept: for each side, the area and sidewall saturation currents jss As and
    jsws (Ps - Weffcj), both scaled to 0 C from tnom = 30 C with xtis, njs and
    Eg(T), times exp(0.25 V / (njs VT)) - 1. Each side of the case's spare
    (0.402967 um2, 4.812222 um) draws about 0.25 pA, 0.49 pA for the two,
    0.07 pA of it from the area and 0.17 pA from the sidewall. Taking the
    whole 4.812222 um, without Weffcj = 0.368 um, would give 6 % more, past
    the 2 % allowed.

    Left out, each 1e-4 of that or less:
    - gmin across each junction, 1e-16 S x 0.25 V = 2.5e-17 A a side;
    - the gate-edge junction, trap tunnelling and GIDL, which the bin does not
      set (jswgs, jtss, agidl are zero or absent, as the test checks);
    - channel and impact-ionisation current, zero with drain and source on one net;
    - gate tunnelling, off with igcmod = igbmod = 0;
    - the drop over the 50 ohm body resistors, tens of picovolts at 0.5 pA;
    - the linear extension above ijthsfwd = 0.1 A, which starts near 1.1 V, not 0.25 V.
    """
    print(f"sharing {CELL} and simulating {SPARE} at {CORNER}, {CELSIUS:g} C, body {BODY} V")
    name, parameters = junction_parameters()
    device = spare(shared_netlist())
    area, perimeter = float(device.fields["as"]), float(device.fields["ps"])
    assert device.fields["ad"] == device.fields["as"] and device.fields["pd"] == device.fields["ps"], \
        f"{SPARE}: drain and source shares differ on one net"

    # Simulate the spare with its shared sides
    simulated = spare_current(tmp_path / "shared", fields(device))

    # Work both sides by hand
    hand = 2 * side_current(parameters, area, perimeter)
    print(f"  {SPARE} shared, {area:g} um2 and {perimeter:g} um a side ({name}): "
          f"simulated {simulated * 1e12:.4f} pA, hand {hand * 1e12:.4f} pA, "
          f"{100 * (simulated / hand - 1):+.2f} %")
    assert simulated == pytest.approx(hand, rel=TOLERANCE)


def test_empty_side_draws_the_default_junction_current(tmp_path):
    """The same spare with as=0 ps=0 on its source, as Magic's netlist leaves it.

    The empty source draws the default 1e-14 A (exp(0.25 V / (njs VT)) - 1),
    about 37 pA at 0 C, some 150 times a shared side. The drain keeps its
    share, so the run with both sides shared gives the drain's part to take off.
    """
    print(f"simulating {SPARE} with an empty source at {CORNER}, {CELSIUS:g} C, body {BODY} V")
    _, parameters = junction_parameters()
    device = spare(shared_netlist())
    area, perimeter = float(device.fields["ad"]), float(device.fields["pd"])
    shared_sides = fields(device)
    empty_source = f"ad={device.texts['ad']} pd={device.texts['pd']} as=0 ps=0"

    # Simulate the shared spare and the one with an empty source
    both = spare_current(tmp_path / "shared", shared_sides)
    empty = spare_current(tmp_path / "empty", empty_source)

    # Work the empty side and the whole spare by hand
    empty_hand = side_current(parameters, 0, 0)
    drain_hand = side_current(parameters, area, perimeter)
    empty_simulated = empty - both / 2
    print(f"  empty source: simulated {empty_simulated * 1e12:.3f} pA, hand {empty_hand * 1e12:.3f} pA")
    print(f"  whole spare: simulated {empty * 1e12:.3f} pA, hand {(empty_hand + drain_hand) * 1e12:.3f} pA; "
          f"shared spare {both * 1e12:.4f} pA")
    assert empty_simulated == pytest.approx(empty_hand, rel=TOLERANCE)
    assert empty == pytest.approx(empty_hand + drain_hand, rel=TOLERANCE)
    assert empty_simulated > 50 * both / 2


def test_every_side_has_its_share():
    """No empty side, and each spare's share is the net's total over its sides."""
    print(f"sharing {CELL}")
    magic = spread.parse(case_text(), "spread_spare.spice")
    shared = shared_netlist()

    # Refuse an empty side
    for device, side, net, area, perimeter in spread.sides(shared):
        assert device.fields[area] > 0 or device.fields[perimeter] > 0, \
            f"{device.name} has an empty {side} on {net}"

    # Count the sides on the net and their widths
    sides = [(device, area, perimeter) for device, _, net, area, perimeter in spread.sides(magic) if net == NET]
    widths = {device.fields["w"] for device, _, _ in sides}
    assert len(widths) == 1, f"widths on {NET} differ: {widths}"
    total_area = sum(device.fields[area] for device, area, _ in sides)
    total_perimeter = sum(device.fields[perimeter] for device, _, perimeter in sides)
    print(f"  {NET}: {len(sides)} sides, {total_area} um2, {total_perimeter} um in Magic's netlist")

    # Compare the spares' shares within half the last place written
    place = Decimal(5).scaleb(-spread.PLACES - 1)
    spares = [device for device in shared.devices if device.nets[0] == device.nets[2] == NET]
    assert len(spares) >= 3, f"only {len(spares)} spares on {NET}"
    for device in spares:
        for area, perimeter in (("ad", "pd"), ("as", "ps")):
            print(f"  {device.name} {area}={device.texts[area]} {perimeter}={device.texts[perimeter]}")
            assert abs(device.fields[area] - total_area / len(sides)) <= place
            assert abs(device.fields[perimeter] - total_perimeter / len(sides)) <= place
