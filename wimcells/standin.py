"""Zero-area junction stand-in"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wimcells import ngspice, tables
from wimcells.replicas import LIBRARY, PDK_ROOT

# Area that a zero-area side gets, in the units of the extracted netlist (square microns)
# BSIM4 replaces the junction of a side whose area and perimeter are both zero
# by a default saturation current of 1e-14 A. Magic's extraction puts a net's
# whole diffusion on one device and zero on the rest, so with the p-well at VDD
# every such nfet side injects tens of pA. A millionth of a square micron keeps
# the model's own sum, the gate-edge term and the area counted on the other device.
TINY_AREA = 1e-6

# Device lines of the extracted netlists and their area and perimeter fields
DEVICE = re.compile(r"^\s*X\S*\s+(\S+\s+){4}sky130_fd_pr__[np]fet\S*\s", re.IGNORECASE)
SIDES = (("ad", "pd"), ("as", "ps"))
FIELD = r"(?<![\w.]){name}=(\S+)"

# Instances and output files of a bench deck
INSTANCE = re.compile(r"^\s*x\S*\s.*\s(\S+)\s*$", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

TABLE = Path("benches/standin.toml")
CONFIG = Path("signoff/cells.toml")


class StandinError(ValueError):
    """A table, netlist, deck or run that the stand-in cannot use."""


@dataclass(frozen=True)
class Row:
    """One row of the specification that the stand-in measures."""

    name: str
    bench: str
    key: str
    corners: tuple
    bound: float
    sense: str
    reference: str


def rewrite(text, label):
    """Return a netlist with every zero-area, zero-perimeter side given TINY_AREA, and the count of sides."""
    lines, count = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().upper().startswith("X") and not DEVICE.match(line):
            raise StandinError(f"{label}: line {number} is an instance that is not a kit fet: {line.strip()!r}")
        if DEVICE.match(line):
            for area, perimeter in SIDES:
                values = {}
                for name in (area, perimeter):
                    found = re.findall(FIELD.format(name=name), line)
                    if len(found) != 1:
                        raise StandinError(f"{label}: line {number} has {len(found)} fields {name}=")
                    try:
                        values[name] = float(found[0])
                    except ValueError:
                        raise StandinError(f"{label}: line {number}: {name}={found[0]} is not a number") from None
                if values[area] == 0 and values[perimeter] == 0:
                    line = re.sub(FIELD.format(name=area), f"{area}={TINY_AREA:g}", line)
                    count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def load_rows(table_path, config_path):
    """Return the rows that the stand-in table names, with their figures and bounds from the configuration."""
    table = tables.read(table_path, StandinError, "the stand-in rows", "stand-in table")
    config = tables.read(config_path, StandinError, "the sign-off configuration", "configuration")
    limits = read_limits(config, config_path)
    specs = {entry.get("name"): entry for entry in limits.get("spec", []) + config.get("spec", [])}
    entries = table.get("row", [])
    if not entries:
        raise StandinError(f"{table_path}: no [[row]] entries")
    rows = []
    for entry in entries:
        name = entry.get("name")
        if name not in specs:
            raise StandinError(f"{table_path}: row {name!r} is not a [[spec]] row of {config_path}")
        spec = specs[name]
        bench, _, key = str(spec.get("figure", "")).partition(".")
        if not key:
            raise StandinError(f"{config_path}: row {name} has no figure of the form bench.key")
        senses = [sense for sense in ("max", "min") if sense in spec]
        if len(senses) != 1:
            raise StandinError(f"{config_path}: row {name} needs one bound, max or min")
        corners = tuple(spec.get("corners", []))
        reference = entry.get("reference")
        if not corners or reference not in corners:
            raise StandinError(f"{table_path}: row {name}: reference corner {reference!r} is not one of {corners}")
        rows.append(Row(name, bench, key, corners, float(spec[senses[0]]), senses[0], reference))
    return rows, config


def read_limits(config, config_path):
    """Return the limits file that the configuration includes, with the corners and the locked rows."""
    include = config.get("include")
    if not include:
        raise StandinError(f"{config_path}: no include with the corners")
    return tables.read(include, StandinError, "the limits", "limits file")


def corner_table(config, config_path):
    """Return {corner name: entry} from the limits file that the configuration includes."""
    limits = read_limits(config, config_path)
    corners = {entry["name"]: entry for entry in limits.get("corner", []) if "name" in entry}
    if not corners:
        raise StandinError(f"{config['include']}: no [[corner]] entries")
    return corners


def bench_deck(config, bench, config_path):
    """Return the path of a bench's deck and its post command from the configuration."""
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            return Path(entry["deck"]), entry["post"]
    raise StandinError(f"{config_path}: no [[bench]] named {bench}")


def read_deck(path, bench):
    """Return the text of a bench's deck."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StandinError(f"{path}: cannot read the deck of {bench} ({error.strerror})") from None


def cells_of(deck_text):
    """Return the subcircuits that a deck instantiates, in the order of first use."""
    names = []
    for line in deck_text.splitlines():
        found = INSTANCE.match(line)
        if found and found.group(1) not in names:
            names.append(found.group(1))
    return names


def run_deck(corner, deck_text, cells_text, options):
    """Return the deck of one run: the process, temperature and parameters, the cells, then the bench."""
    params = dict(corner.get("params", {}), vdd=corner["vdd"])
    lines = [f"* Stand-in run at {corner['name']}",
             f".lib {PDK_ROOT / LIBRARY} {corner['process']}",
             f".temp {corner['temp']}",
             ".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n" + cells_text + "\n" + deck_text


def figure(stdout, key, label):
    """Return one figure from the lines that a post script printed."""
    values = {}
    for line in stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            values[found.group(1)] = found.group(2)
    if key not in values:
        raise StandinError(f"{label}: the post script printed no {key}")
    try:
        return float(values[key])
    except ValueError:
        raise StandinError(f"{label}: {key} = {values[key]} is not a number") from None


def worst(values, sense):
    """Return the corner and value that lie nearest the bound's wrong side: the highest for max, the lowest for min."""
    if not values:
        raise StandinError("no figures to judge")
    pick = max if sense == "max" else min
    return pick(sorted(values.items()), key=lambda item: item[1])


def meets(value, row):
    return value <= row.bound if row.sense == "max" else value >= row.bound


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure rows on extracted netlists with the zero-area sides mended.")
    parser.add_argument("--table", default=str(TABLE), help="rows to stand in for")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration with the rows and benches")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted cells")
    parser.add_argument("--out", default="build/standin", help="folder for the runs")
    parser.add_argument("--workers", type=int, default=ngspice.WORKERS, help="ngspice runs at once")
    parser.add_argument("--cells", action="store_true", help="print the cells that the benches need, and stop")
    args = parser.parse_args(argv)

    # Read the rows, the corners and each bench's deck
    rows, config = load_rows(args.table, args.config)
    corners = corner_table(config, args.config)
    options = config.get("spice", {}).get("options", "")
    decks = {row.bench: read_deck(bench_deck(config, row.bench, args.config)[0], row.bench) for row in rows}
    if args.cells:
        print("\n".join(sorted({cell for text in decks.values() for cell in cells_of(text)})))
        return 0
    out = Path(args.out)
    plans = []
    for row in rows:
        deck_text = decks[row.bench]
        outputs = tuple(OUTPUT.findall(deck_text))
        if not outputs:
            raise StandinError(f"{row.bench}: the deck writes no wrdata file for its post script")

        # Read every extracted cell, as extracted and with the zero-area sides mended
        extracted, mended, count = [], [], 0
        for cell in cells_of(deck_text):
            path = Path(args.extracted) / f"{cell}.spice"
            try:
                text = path.read_text()
            except OSError as error:
                raise StandinError(f"{path}: cannot read the extracted {cell} ({error.strerror})") from None
            changed, sides = rewrite(text, str(path))
            extracted.append(text)
            mended.append(changed)
            count += sides
        print(f"standin: {row.name}: {row.bench} on {len(extracted)} extracted cells, "
              f"{count} zero-area sides mended", flush=True)

        # Plan the mended run at every corner and the run as extracted at the reference corner
        for corner in row.corners:
            if corner not in corners:
                raise StandinError(f"{args.config}: row {row.name} names corner {corner}, which the limits lack")
            plans.append((row, corner, "mended", run_deck(corners[corner], deck_text, "".join(mended), options)))
        plans.append((row, row.reference, "extracted",
                      run_deck(corners[row.reference], deck_text, "".join(extracted), options)))

    # Run every deck, then each post script in a folder of its own
    jobs = [ngspice.Job(f"{row.name} {variant} at {corner}", deck, tuple(OUTPUT.findall(deck)))
            for row, corner, variant, deck in plans]
    results = ngspice.Runner(out / "runs", workers=args.workers).run(jobs)
    figures = {}
    for (row, corner, variant, _), result in zip(plans, results):
        folder = out / row.name / variant / corner
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in result.outputs.items():
            (folder / name).write_text(text)
        post = bench_deck(config, row.bench, args.config)[1]
        environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_CORNER=corner)
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], env=environment,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise StandinError(f"{row.name} {variant} at {corner}: the post script exited with {done.returncode}; "
                               f"see {folder / 'post.log'}")
        figures[(row.name, variant, corner)] = figure(done.stdout, row.key, f"{row.name} {variant} at {corner}")

    # Judge each row: it must miss as extracted and meet its bound mended
    failures = []
    for row in rows:
        mended = {corner: figures[(row.name, "mended", corner)] for corner in row.corners}
        corner, value = worst(mended, row.sense)
        reference = figures[(row.name, "extracted", row.reference)]
        print(f"standin: {row.name}: as extracted {reference:.4g} VDD at {row.reference}; mended {value:.4g} VDD "
              f"at {corner} ({row.sense} {row.bound:g}); "
              + ", ".join(f"{name} {mended[name]:.4g}" for name in row.corners), flush=True)
        if not meets(value, row):
            failures.append(f"{row.name} misses its bound with the zero-area sides mended: {value:.4g} at {corner}")
        if meets(reference, row):
            failures.append(f"{row.name} meets its bound as extracted at {row.reference} ({reference:.4g}), "
                            "so the zero-area sides no longer explain its pending row")
    for failure in failures:
        print(f"standin: error: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"standin: {len(rows)} rows meet their bounds with the zero-area sides mended", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StandinError, ngspice.SpiceError) as error:
        print(f"standin: error: {error}", file=sys.stderr)
        sys.exit(1)
