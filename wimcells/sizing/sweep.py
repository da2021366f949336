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

# Committed sweeps, one file for each corner and finger type
FOLDER = Path("sizing/sweeps")
GENERATOR = "python -m wimcells.sizing --full (make sizing-full)"
PICOAMPERE = 1e-12
DIGITS = 6

# Agreement of a re-simulated sweep with the committed one
# The relative part equals the tolerance of the fitted numbers in
# wimcells.sizing.compare. The floor is the deck's abstol, below which
# ngspice does not settle a current.
AGREEMENT = 1e-4
AGREEMENT_FLOOR = 1e-16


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

    # Read each table and check its rows against the grid
    tables = {}
    for (corner, kind), job, result in zip(pairs, jobs, results):
        rows = parse(result.outputs[TABLE], job.name)
        if len(rows) != expected_rows(corner.vdd):
            raise SweepError(f"{job.name}: {len(rows)} rows, expected {expected_rows(corner.vdd)}")
        check_grid(rows, corner.vdd, job.name)
        tables[(corner.name, kind)] = rows
    return tables


def grid(vdd):
    """Return the drain and gate voltages and the source voltages of a sweep at `vdd`."""
    points = int(round(vdd / STEP)) + 1
    sweep_values = np.array([round(step * STEP, 9) for step in range(points)])
    sources = np.array([float(f"{vdd * step / SOURCE_STEPS:.6g}") for step in range(SOURCE_STEPS + 1)])
    return sweep_values, sources


def file_name(corner_name, kind):
    return f"{corner_name}_{kind}.txt"


def write(path, rows, corner, kind, unit):
    """Write one sweep's drain currents, in pA, on the sweep's fixed grid.

    The rows must lie on the grid of `corner` in the deck's order: source
    slowest, then gate, then drain.
    """
    drains, sources = grid(corner.vdd)
    shape = (len(sources), len(drains), len(drains))
    check_grid(rows, corner.vdd, f"{kind} sweep at {corner.name}")
    currents = np.asarray(rows)[:, 3].reshape(shape)
    lines = [f"# Generated by {GENERATOR}; do not edit",
             f"# One unit {kind} finger, W = {unit[f'{kind}_width_nm']} nm, L = {unit['length_nm']} nm, body at VDD,",
             f"# at {corner.name} ({corner.process}, {corner.temperature:g} C, VDD {corner.vdd:g} V). Each line after",
             "# the drain line gives the source and gate voltages in V, then the current",
             "# into the drain in pA at each voltage of the drain line.",
             f"corner {corner.name}",
             f"kind {kind}",
             "drain " + " ".join(f"{value:g}" for value in drains)]
    for source_index, source in enumerate(sources):
        for gate_index, gate in enumerate(drains):
            values = " ".join(f"{value / PICOAMPERE:.{DIGITS}g}" for value in currents[source_index, gate_index])
            lines.append(f"{source:g} {gate:g} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path, corner_name, kind):
    """Return the rows (drain, gate, source, current into the drain) of a committed sweep file.

    The file must name `corner_name` and `kind`, and every line after the
    header must hold a source and a gate voltage and one current for each
    drain voltage.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise SweepError(f"{path}: cannot read the {kind} sweep at {corner_name} ({problem.strerror})") from None

    # Read the header lines
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    header = {}
    for key in ("corner", "kind", "drain"):
        if not lines or lines[0][1][0] != key:
            found = " ".join(lines[0][1]) if lines else "the end of the file"
            raise SweepError(f"{path}: expected a '{key}' line, found {found!r}")
        number, fields = lines.pop(0)
        header[key] = fields[1:]
    if header["corner"] != [corner_name] or header["kind"] != [kind]:
        raise SweepError(f"{path}: holds the {' '.join(header['kind'])} sweep at {' '.join(header['corner'])}, "
                         f"expected the {kind} sweep at {corner_name}")
    drains = numbers(header["drain"], path, "the drain line")

    # Read one line for each source and gate voltage
    rows = []
    for number, fields in lines:
        if len(fields) != len(drains) + 2:
            raise SweepError(f"{path}: line {number} has {len(fields)} fields, expected {len(drains) + 2}")
        values = numbers(fields, path, f"line {number}")
        source, gate, currents = values[0], values[1], values[2:] * PICOAMPERE
        rows += [(drain, gate, source, current) for drain, current in zip(drains, currents)]
    if not rows:
        raise SweepError(f"{path}: no sweep lines")
    return np.array(rows)


def numbers(fields, path, where):
    try:
        values = np.array([float(field) for field in fields])
    except ValueError:
        raise SweepError(f"{path}: {where} is not numbers: {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{path}: {where} is not finite: {' '.join(fields)!r}")
    return values


def check_grid(rows, vdd, label):
    """Stop unless the rows lie on the sweep's grid at `vdd`, in the deck's order."""
    drains, sources = grid(vdd)
    source, gate, drain = (axis.ravel() for axis in np.meshgrid(sources, drains, drains, indexing="ij"))
    rows = np.asarray(rows)
    if len(rows) != len(drain):
        raise SweepError(f"{label}: {len(rows)} rows, expected {len(drain)}")
    expected = np.column_stack([drain, gate, source])
    wrong = np.flatnonzero(np.any(np.abs(rows[:, :3] - expected) > 1e-9, axis=1))
    if wrong.size:
        row = wrong[0]
        raise SweepError(f"{label}: row {row + 1} lies at drain, gate and source {tuple(rows[row, :3])}, "
                         f"expected {tuple(expected[row])}")


def load(corners, folder=FOLDER):
    """Read the committed sweeps of every corner and finger type; return {(corner, kind): rows}."""
    tables = {}
    for corner in corners:
        for kind in ("nfet", "pfet"):
            rows = read(Path(folder) / file_name(corner.name, kind), corner.name, kind)
            check_grid(rows, corner.vdd, f"{Path(folder) / file_name(corner.name, kind)}")
            tables[(corner.name, kind)] = rows
    return tables


def agreement(committed, fresh, label):
    """Return the worst gap of the fresh currents as a share of the allowed gap; stop past 1.

    Each current may differ from the committed one by AGREEMENT of the
    larger of the two, or by AGREEMENT_FLOOR, whichever is more.
    """
    committed, fresh = np.asarray(committed), np.asarray(fresh)
    if committed.shape != fresh.shape or np.any(np.abs(committed[:, :3] - fresh[:, :3]) > 1e-9):
        raise SweepError(f"{label}: the fresh sweep does not lie on the committed sweep's grid")
    allowed = np.maximum(AGREEMENT * np.maximum(np.abs(committed[:, 3]), np.abs(fresh[:, 3])), AGREEMENT_FLOOR)
    share = np.abs(fresh[:, 3] - committed[:, 3]) / allowed
    worst = int(np.argmax(share))
    if share[worst] > 1:
        drain, gate, source = committed[worst, :3]
        raise SweepError(f"{label}: at drain {drain:g} V, gate {gate:g} V and source {source:g} V the fresh "
                         f"current is {fresh[worst, 3]:.6g} A against {committed[worst, 3]:.6g} A committed, "
                         f"{share[worst]:.3g} times the allowed gap (relative {AGREEMENT:g}, "
                         f"floor {AGREEMENT_FLOOR:g} A); run make sizing-full and compare the fits")
    return float(share[worst])
