"""Unit finger sweeps"""

import os
from pathlib import Path

import numpy as np

from wimcells import ngspice
from wimcells.kit import check_kind, kit
from wimcells.primitives.finger_row import contact_gap

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
WORKERS = 2
STEP = 0.0125
SOURCE_STEPS = 10
TABLE = "sweep.txt"
COLUMNS = ("v-sweep", "v(d)", "v(g)", "v(s)", "i(vd)")


class SweepError(RuntimeError):
    """A sweep that did not run or cannot be read."""


def deck(corner, kind, unit, kit_name="sky130"):
    """Return the ngspice deck that sweeps one unit finger at one corner.

    The body sits at VDD for both types, as in the layout. Drain and gate
    sweep from 0 to VDD, and the source steps through the same range.
    """
    check_kind(kind)
    model = kit(kit_name)["models"][kind]
    width = unit[f"{kind}_width_nm"] / 1000
    length = unit["length_nm"] / 1000
    side = contact_gap() / 1000
    vdd = corner.vdd
    sources = " ".join(f"{vdd * step / SOURCE_STEPS:.6g}" for step in range(SOURCE_STEPS + 1))
    return f"""* Unit {kind} finger sweep at {corner.name}

* Load the corner
.lib {PDK_ROOT / LIBRARY} {corner.process}
.temp {corner.temperature:g}

* Lower gmin and abstol below the off-currents
.options gmin=1e-16 abstol=1e-16

* Terminals, with the body at VDD
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 {vdd:g}

* One unit finger with the diffusion of a merged row
xm d g s b {model} w={width:g} l={length:g} ad={width * side:.6g} as={width * side:.6g} pd={2 * side:.6g} ps={2 * side:.6g}

.control
set wr_vecnames
set wr_singlescale
set appendwrite
foreach source {sources}
  alter vs dc = $source
  dc vd 0 {vdd:g} {STEP:g} vg 0 {vdd:g} {STEP:g}
  wrdata {TABLE} v(d) v(g) v(s) i(vd)
end
.endc
.end
"""


def parse(text, label):
    """Return an array of (drain, gate, source, drain current) rows.

    The drain current is the current into the drain. Every line must be a
    header or five numbers.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if tuple(fields) == COLUMNS:
            continue
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{label}: line {number} has {len(fields)} fields: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{label}: line {number} is not numbers: {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise SweepError(f"{label}: line {number} is not finite: {line.strip()!r}")
        rows.append((values[1], values[2], values[3], -values[4]))
    if not rows:
        raise SweepError(f"{label}: no sweep rows")
    return np.array(rows)


def expected_rows(vdd):
    points = int(round(vdd / STEP)) + 1
    return points * points * (SOURCE_STEPS + 1)


def run(corners, unit, folder):
    """Sweep both finger types at every corner; return {(corner, kind): rows}."""
    # Make one job per corner and finger type
    pairs = [(corner, kind) for corner in corners for kind in ("nfet", "pfet")]
    jobs = [ngspice.Job(f"{kind} sweep at {corner.name}", deck(corner, kind, unit), (TABLE,))
            for corner, kind in pairs]

    # Run the sweeps on the shared runner
    results = ngspice.Runner(folder, WORKERS).run(jobs)

    # Read each table and check its row count
    tables = {}
    for (corner, kind), job, result in zip(pairs, jobs, results):
        rows = parse(result.outputs[TABLE], job.name)
        if len(rows) != expected_rows(corner.vdd):
            raise SweepError(f"{job.name}: {len(rows)} rows, expected {expected_rows(corner.vdd)}")
        tables[(corner.name, kind)] = rows
    return tables
