"""Latch study mismatch samples"""

import os
import re
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from wimcells import codes as code_file
from wimcells import fingers as finger_file
from wimcells.ngspice import Job, Runner

sys.path.insert(0, str(ROOT / "studies" / "latch"))
import netlist  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
MODELS = LIBRARY.parent / "continuous" / "models_fet.spice"

# Fingers whose threshold shift the test reads, one or two in each gate
PROBES = ("xdriver.xn0_0_0", "xdriver.xp0_0_0", "xkeeper.xn1_0_0", "xkeeper.xp1_0_0", "xwrite.xn0_0_0",
          "xwrite.xp2_0_0")


def sections(text):
    """Return {name: body} of every .lib section of the kit's library file."""
    return {name: body for name, body in re.findall(r"^\.lib (\S+)\n(.*?)^\.endl", text, re.M | re.S)}


def test_kit_switches_mismatch_on_only_in_its_mm_sections():
    # Read the kit's sections as ngspice loads them
    print(f"reading {LIBRARY}")
    found = sections(LIBRARY.read_text())
    for process in ("sf", "fs"):
        assert ".param MC_MM_SWITCH=0" in found[process], process
        assert ".param MC_MM_SWITCH=1" in found[f"{process}_mm"], process
        assert f"parameters_fet_{process}.spice" in found[f"{process}_mm"], process


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_kit_draws_a_threshold_shift_per_device(kind):
    # Find the AGAUSS term in the delvto of the lvt device that the study uses
    text = MODELS.read_text()
    start = text.index(f".subckt  sky130_fd_pr__{kind}_01v8_lvt ")
    body = text[start:text.index(".ends", start)]
    delvto = next(line for line in body.splitlines() if line.startswith("+ delvto"))
    print(delvto)
    assert f"sw_mm_vth0_sky130_fd_pr__{kind}_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)" in delvto


def operating_point(deck):
    """Return the deck with its transient replaced by an operating point that prints each probe's delvto."""
    prints = [f"print @m.{probe}.msky130_fd_pr__{'nfet' if '.xn' in probe else 'pfet'}_01v8_lvt[delvto]"
              for probe in PROBES]
    return re.sub(r"\.control.*\.endc", "\n".join([".control", "op"] + prints + [".endc"]), deck, flags=re.S)


def shifts(stdout):
    found = dict(re.findall(r"@m\.(\S+?)\.msky130\S*\[delvto\] = (\S+)", stdout))
    assert sorted(found) == sorted(PROBES), stdout[-2000:]
    return {probe: float(value) for probe, value in found.items()}


def test_one_seed_gives_the_write_and_the_hold_the_same_devices(tmp_path):
    # Draw seed 5 in a write and a hold deck, and seed 6 in a hold deck, at fs, 50 C
    table = finger_file.load(ROOT / "sizing" / "fingers.toml")
    trim = code_file.load(ROOT / "sizing" / "trim.toml")
    code = code_file.carried(ROOT / "sizing" / "codes.toml")["fs"]
    coded = netlist.at_code(table, trim, code)
    widths = netlist.Widths.from_table(table)
    decks = {
        "write_5": netlist.deck(coded, widths, "fs", 50, str(PDK_ROOT), "write", "VSS", (0.0, 0.25), seed=5),
        "hold_5": netlist.deck(coded, widths, "fs", 50, str(PDK_ROOT), "hold", "VDD", (0.25, 0.0), hold=0.15, seed=5),
        "hold_6": netlist.deck(coded, widths, "fs", 50, str(PDK_ROOT), "hold", "VDD", (0.25, 0.0), hold=0.15, seed=6),
    }
    jobs = [Job(name, operating_point(deck)) for name, deck in decks.items()]
    results = {result.name: shifts(result.stdout) for result in Runner(tmp_path, workers=2).run(jobs)}
    for name, values in results.items():
        print(name, " ".join(f"{value * 1000:.2f}" for value in values.values()), "mV")

    # Keep every device of a seed, and move them with another seed
    assert results["write_5"] == results["hold_5"]
    assert all(results["hold_5"][probe] != results["hold_6"][probe] for probe in PROBES)

    # Give two nfets of the same size different shifts within one sample
    assert results["hold_5"]["xdriver.xn0_0_0"] != results["hold_5"]["xkeeper.xn1_0_0"]
