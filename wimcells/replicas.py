"""Replica sweeps and process codes"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

from wimcells import calibrate, codes, ngspice
from wimcells.kit import KitError, kit
from wimcells.sizing import corners as corner_table

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
GENERATOR = "python -m wimcells.replicas (make codes)"
CELL = "st_not"
TEMPERATURE = 25

# Sweep the input in steps of 2 mV
# The same run in steps of 1 mV picked the same code at every process and
# moved no switching point by more than 0.0034 VDD, while 2 mV halves the
# committed sweep files to about 60 kB a process.
STEP = 0.002

TABLE = "replica.txt"
COLUMNS = ("v-sweep", "v(rin)", "v(rout)")

# Inputs that may lie this far from the sweep's grid, in volts
GRID_TOLERANCE = 1e-6


class ReplicaError(RuntimeError):
    """A replica sweep that cannot be set up, run or read."""


def name(code):
    """Return the drawn cell of one code."""
    return f"{CELL}_code{code}"


def sweep_name(code, process):
    """Return the name of the sweep of one code at one process, as its run and its errors give it."""
    return f"{name(code)} at {process}"


def worker_count():
    """Return WIMCELLS_WORKERS if it is set, else the cores that this process may run on, which taskset narrows.

    The replica sweeps here and the sizing solver (wimcells.sizing.search.WORKERS) both size their pools by it.
    """
    return int(os.environ.get("WIMCELLS_WORKERS", "0")) or len(os.sched_getaffinity(0))


def trim_codes(path):
    """Return the code numbers of a trim table, lowest first."""
    try:
        numbers = codes.numbers(codes.load(path), str(path))
    except codes.CodeError as error:
        raise ReplicaError(str(error)) from None

    # Require codes 0 to N-1, which is what the calibration reads
    if numbers != list(range(len(numbers))):
        raise ReplicaError(f"{path}: the codes must be 0 to {len(numbers) - 1}, got {numbers}")
    return numbers


def supplies(path, processes=codes.PROCESSES):
    """Return {process: supply} from the corners of a limits file.

    Every corner of a process must have the same supply, and every process
    must have a corner.
    """
    try:
        corners = corner_table.load(path)
    except corner_table.CornerError as error:
        raise ReplicaError(str(error)) from None
    result = {}
    for process in processes:
        found = sorted({corner.vdd for corner in corners if corner.process == process})
        if not found:
            raise ReplicaError(f"{path}: no corner of process {process}")
        if len(found) > 1:
            raise ReplicaError(f"{path}: the corners of {process} have different supplies {found}")
        result[process] = found[0]
    return result


def points(supply, step=STEP):
    """Return the number of steps from 0 to `supply`, which must be a whole number of them."""
    count = round(supply / step)
    if count < 1 or abs(count * step - supply) > GRID_TOLERANCE:
        raise ReplicaError(f"a supply of {supply:g} V is not a whole number of {step * 1000:g} mV steps")
    return count


def grid(supply, step=STEP):
    """Return the inputs of the whole sweep: up from 0 to `supply`, then down to 0."""
    count = points(supply, step)
    up = [round(index * step, 9) for index in range(count + 1)]
    return up + up[-2::-1]


def deck(process, code, supply, netlist, step=STEP):
    """Return the ngspice deck that sweeps the replica of one code at one process, 25 C.

    The replica drives one more st_not of the same code. A behavioural source
    folds a single sweep of VSWEEP from 0 to 2 VDDR into RIN, up to VDDR and
    back down, so that the fall starts from the rise's last point and keeps
    the hysteresis. The passive corners of the limits file are left out,
    because the extraction holds only capacitors, which a DC sweep does not see.
    """
    count = points(supply, step)
    cell = name(code)
    return f"""* Replica {cell} at {process}, {TEMPERATURE} C

* Load the process
.lib {PDK_ROOT / LIBRARY} {process}
.temp {TEMPERATURE}

* Lower gmin and abstol below the off-currents
.options gmin=1e-16 abstol=1e-16

* Extracted replica
.include {Path(netlist).resolve()}

* Supplies
vddr vddr 0 {supply:g}
vss vss 0 0

* Input, an ideal source, because RIN is a port of the tile
* The behavioural source folds one sweep of vsweep from 0 to 2 VDDR into a
* rise to VDDR and a fall back to 0, so the fall starts from the rise's last point.
vsweep sweep 0 0
brin rin 0 v = {supply:g} - abs(v(sweep) - {supply:g})

* Replica and its load
xreplica rin rout vddr vss {cell}
xload rout load vddr vss {cell}

.control
dc vsweep 0 {2 * count * step:.9g} {step:g}
set wr_vecnames
set wr_singlescale
wrdata {TABLE} v(rin) v(rout)
.endc
.end
"""


def parse(text, label, supply, step=STEP):
    """Return (inputs, outputs) of one folded sweep, with the inputs on the sweep's grid.

    `label` is the sweep's name, which every error begins with. The first
    line must be the header, and every other line three numbers.
    The rows must be the grid of `grid`, so that a stopped or short sweep fails.
    """
    expected = grid(supply, step)
    lines = [line for line in text.splitlines() if line.strip()]

    # Check the header, naming a column that the run did not write
    header = tuple(lines[0].split()) if lines else ()
    if not set(header) & set(COLUMNS):
        raise ReplicaError(f"{label}: the sweep has no header {' '.join(COLUMNS)}")
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise ReplicaError(f"{label}: the sweep has no column {', '.join(missing)}")
    if header != COLUMNS:
        raise ReplicaError(f"{label}: the sweep has the columns {' '.join(header)}, expected {' '.join(COLUMNS)}")

    # Read the rows
    inputs = []
    outputs = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ReplicaError(f"{label}: line {number} has {len(fields)} fields: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReplicaError(f"{label}: line {number} is not numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ReplicaError(f"{label}: line {number} is not finite: {line.strip()!r}")
        inputs.append(values[1])
        outputs.append(values[2])

    # Check the row count and the input of every row
    if len(inputs) != len(expected):
        raise ReplicaError(f"{label}: {len(inputs)} rows, expected {len(expected)} for steps of "
                           f"{step * 1000:g} mV up to {supply:g} V and back")
    for number, (found, wanted) in enumerate(zip(inputs, expected), 2):
        if abs(found - wanted) > GRID_TOLERANCE:
            raise ReplicaError(f"{label}: line {number} has an input of {found:.9g} V, expected {wanted:g} V")
    return expected, outputs


def sweeps(code, supply, inputs, outputs):
    """Return {"rise": Sweep, "fall": Sweep} of one folded sweep; both hold the point at VDDR."""
    middle = len(inputs) // 2
    return {
        "rise": calibrate.Sweep(code, "rise", supply, tuple(inputs[:middle + 1]), tuple(outputs[:middle + 1])),
        "fall": calibrate.Sweep(code, "fall", supply, tuple(inputs[middle:]), tuple(outputs[middle:])),
    }


def simulate(supply_by_process, numbers, extracted, folder, log=print):
    """Sweep the replica of every code at every process, with one run going on each core.

    Return {process: {code: {"rise": Sweep, "fall": Sweep}}}.
    """
    # Give each code at each process a circuit and an ngspice run of its own
    # Keep each deck to one replica and its load, although every run parses the
    # kit's library again. An unconnected source added to the deck of code 2 at
    # ff moved its switch on the rise by 3 steps, and one ngspice session that
    # sourced the decks in turn parsed the library for each, more slowly each time.
    keys = [(process, code) for process in supply_by_process for code in numbers]
    jobs = [ngspice.Job(sweep_name(code, process),
                        deck(process, code, supply_by_process[process], extracted / f"{name(code)}.spice"), (TABLE,))
            for process, code in keys]
    results = ngspice.Runner(folder, min(worker_count(), len(jobs))).run(jobs, log=log)

    # Read every sweep, naming its code and process at the first fault
    found = {process: {} for process in supply_by_process}
    for (process, code), job, result in zip(keys, jobs, results):
        supply = supply_by_process[process]
        inputs, outputs = parse(result.outputs[TABLE], job.name, supply)
        found[process][code] = sweeps(code, supply, inputs, outputs)
    return found


def ratio(value):
    return "none" if value is None else f"{value:.3f}"


def report(process, switching, chosen):
    """Return the table of switching points of one process and its pick, as printed lines."""
    low, high = calibrate.WINDOW
    lines = [f"switching points of {CELL} at {process}, {TEMPERATURE} C, as shares of VDDR",
             "  code  rise   fall   both in window"]
    for code, found in switching.items():
        mark = "  <- picked" if code == chosen.code else ""
        lines.append(f"  {code:<4}  {ratio(found.rise_ratio):<5}  {ratio(found.fall_ratio):<5}  "
                     f"{'yes' if calibrate.inside(found) else 'no':<14}{mark}")
    lines.append(f"pick at {process}: code {chosen.code}, rise {chosen.rise_ratio:.3f}, "
                 f"fall {chosen.fall_ratio:.3f}, {'inside' if chosen.inside else 'outside'} {low} to {high} VDD")
    return lines


def codes_text(picks, supply_by_process):
    """Return the text of codes.toml for {process: Pick}."""
    low, high = calibrate.WINDOW
    supplies_used = sorted(set(supply_by_process.values()))
    lines = [
        f"# Generated by {GENERATOR}; do not edit",
        "#",
        "# The trim code that the dies of each process carry. wimcells.calibrate picks",
        f"# it from DC sweeps of the extracted {CELL} replica of every code, each net's",
        "# diffusion shared over its device sides (doc/benches.rst), at the",
        f"# process, {TEMPERATURE} C and VDDR = {', '.join(f'{value:g}' for value in supplies_used)} V, "
        f"each loaded by one more {CELL} of its code.",
        f"# RIN rises from 0 to VDDR and falls back to 0 in steps of {STEP * 1000:g} mV in one sweep, so",
        "# the fall starts from the rise's last point. The sweeps are in sizing/replicas/.",
        "# rise_ratio and fall_ratio are the picked code's switching points as shares",
        "# of VDDR. inside = false marks a process at which no code puts both points",
        f"# in {low} to {high} VDD; it carries the nearest code.",
    ]
    for process, chosen in picks.items():
        note = (f"# both switching points lie in {low} to {high} VDD" if chosen.inside
                else f"# no code puts both points in {low} to {high} VDD; nearest code")
        lines += ["", f"[process.{process}]", f"code = {chosen.code}",
                  f"{'inside = ' + ('true' if chosen.inside else 'false'):<21}{note}",
                  f"rise_ratio = {chosen.rise_ratio:.3f}", f"fall_ratio = {chosen.fall_ratio:.3f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the extracted replicas at every process and pick "
                                                 "each process's trim code.")
    parser.add_argument("--out", default="build/codes", help="folder for codes.toml and replicas/*.csv")
    parser.add_argument("--extracted", default="build/spread",
                        help="folder of the extracted replicas, each net's diffusion shared over its sides")
    parser.add_argument("--trim", default="sizing/trim.toml", help="trim table with the codes")
    parser.add_argument("--limits", default="signoff/cells.limits.toml", help="limits file with the corners")
    parser.add_argument("--kit", default="sky130", help="process kit")
    args = parser.parse_args(argv)
    started = time.monotonic()

    # Refuse kits that the package does not draw for
    try:
        kit(args.kit)
    except KitError as error:
        print(f"wimcells.replicas: {error}", file=sys.stderr)
        return 2

    # Read the codes and supplies, and require every extracted replica
    extracted = Path(args.extracted)
    try:
        numbers = trim_codes(args.trim)
        supply_by_process = supplies(args.limits)
        for process, supply in supply_by_process.items():
            points(supply)
        missing = [str(extracted / f"{name(code)}.spice") for code in numbers
                   if not (extracted / f"{name(code)}.spice").is_file()]
        if missing:
            raise ReplicaError(f"no extracted replica {', '.join(missing)}; run make, which extracts them")
    except ReplicaError as error:
        print(f"wimcells.replicas: {error}", file=sys.stderr)
        return 2
    runs = len(numbers) * len(supply_by_process)
    print(f"replicas: {len(numbers)} codes of {CELL} at {', '.join(supply_by_process)}, {TEMPERATURE} C, "
          f"steps of {STEP * 1000:g} mV; {runs} ngspice runs, {min(worker_count(), runs)} at a time", flush=True)

    # Remove the last run's codes, so that a failed run leaves none
    out = Path(args.out)
    (out / "replicas").mkdir(parents=True, exist_ok=True)
    (out / "codes.toml").unlink(missing_ok=True)

    # Sweep every code at every process
    try:
        found = simulate(supply_by_process, numbers, extracted, out / "runs")
    except (ReplicaError, ngspice.SpiceError) as error:
        print(f"wimcells.replicas: {error}", file=sys.stderr)
        return 1

    # Write and pick one process at a time
    picks = {}
    warnings = []
    for process, supply in supply_by_process.items():
        try:
            path = out / "replicas" / f"{process}.csv"
            calibrate.write(path, found[process], notes=(
                f"Generated by {GENERATOR}; do not edit",
                f"{CELL} replicas at {process}, {TEMPERATURE} C, VDDR = {supply:g} V, steps of {STEP * 1000:g} mV, "
                f"each loaded by one more {CELL} of its code"))
            switching = calibrate.switching_points(calibrate.read(path, codes=len(numbers)))
            chosen = calibrate.pick(switching)
        except calibrate.CalibrationError as error:
            print(f"wimcells.replicas: at {process}: {error}", file=sys.stderr)
            return 1
        picks[process] = chosen
        print("\n".join(report(process, switching, chosen)), flush=True)

        # Warn of a process that carries a code outside the window
        if not chosen.inside:
            warning = (f"warning: no code puts both switching points of {CELL} in {calibrate.WINDOW[0]} to "
                       f"{calibrate.WINDOW[1]} VDD at {process}; it carries the nearest code {chosen.code}")
            warnings.append(warning)
            print(warning, flush=True)

    # Write the codes of every process
    (out / "codes.toml").write_text(codes_text(picks, supply_by_process))
    for warning in warnings:
        print(warning)
    print(f"replicas: wrote {out}/codes.toml and {len(picks)} sweep files in {time.monotonic() - started:.0f} s; "
          f"codes {', '.join(f'{process} {chosen.code}' for process, chosen in picks.items())}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
