"""Second simulations of the benches"""

import os
import subprocess

import pytest

from conftest import ROOT
from wimcells import codes, configs

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# Process whose cells the second simulations run, and its code
PROCESS = "tt"
CODE = codes.carried(ROOT / "sizing" / "codes.toml")[PROCESS]


def netlists(*cells):
    """Return xschem's netlists of plain cells as drawn at the process's code."""
    return [ROOT / "build" / "spice" / f"{configs.coded(cell, CODE)}.spice" for cell in cells]


def bench_body(template):
    """Return a bench template's lines after its title, with the process's cells."""
    return configs.deck(template, configs.cells_at(CODE), "second simulation").splitlines()[2:]


def header(netlists, supply, corner="tt", temp=25):
    """Return the model and netlist lines that a bench itself leaves out."""
    for netlist in netlists:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: run make before the tests")
    return ([f"* second simulation at {corner}, {temp} C", f".lib {MODELS} {corner}", f".temp {temp}",
             f".param vdd={supply:g}"] + [f".include {netlist}" for netlist in netlists])


def ngspice(folder, lines):
    """Run one deck in its own folder and return its output."""
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def printed(out, node):
    """Read one node voltage from ngspice's print output."""
    line = next((l for l in out.splitlines() if l.strip().startswith(f"{node} = ")), None)
    if line is None:
        pytest.fail(f"no {node} in the operating point output")
    return float(line.split("=")[1])
