"""Sign-off configurations"""

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wimcells import codes, tables

GENERATOR = "python -m wimcells.configs"

# Drawn cells and their ports, in the order of the library
CELLS = {
    "st_not": "A Y VDD VSS",
    "st_not_nonmerged": "A Y VDD VSS",
    "st_nand2": "A B Y VDD VSS",
    "st_nand2_nonmerged": "A B Y VDD VSS",
    "keeper": "A Y W WB VDD VSS",
    "write_driver": "A Y W WB VDD VSS",
}

# Cell drawn at every code of the trim table, as the tile's replicas
REPLICA = "st_not"

# Tile of array8x8.toml and its ports ahead of the replica outputs ROUT
TILE = "array8x8"
TILE_PORTS = ("A[2] A[1] A[0] EN RW D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0] "
              "VDD VSS VDDR RIN")

# Reason of every row that runs at one process's corners, as the locked rows give it
REASON = "each process is signed off with the trim code that the calibration picks for it"

# Lines of [spice] in both configurations
SPICE_COMMENT = ("Cut one run of a large netlist from minutes to under one",)
SPICE = {"init": ["set ngbehavior=hsa", "set ng_nomodcheck"], "options": "klu"}

# Post commands of the level benches
LEVELS = "python3 -m wimcells.measure.levels"
NOT_EXPECT = "--expect 'v(n1)=1,0,1 v(a)=0,1,0 v(y)=1,0,1 v(z1)=0,1,0 v(z2)=0,1,0'"
NAND2_EXPECT = ("--at 15m,30m,45m,60m,75m,90m,105m,120m,135m,150m,165m,180m,195m --settle 1m "
                "--expect 'v(high)=1,1,1,1,1,1,1,1,1,1,1,1,1 v(a1)=1,1,1,0,1,0,1,0,1,0,0,0,1 "
                "v(a)=0,0,0,1,0,1,0,1,0,1,1,1,0 v(b1)=1,0,1,1,1,0,0,1,0,0,1,0,1 v(b)=0,1,0,0,0,1,1,0,1,1,0,1,0 "
                "v(y)=1,1,1,1,1,0,1,1,1,0,1,0,1 v(z1)=0,0,0,0,0,1,0,0,0,1,0,1,0 v(z2)=0,0,0,0,0,1,0,0,0,1,0,1,0'")


class ConfigError(ValueError):
    """A table, template, codes file or lock that the configurations cannot be written from."""


@dataclass(frozen=True)
class Bench:
    """One bench, written once for each process.

    `post` holds the pieces of the post command, joined by spaces; several
    pieces are written on lines of their own. `{code}` in a piece takes the
    process's code.
    """

    name: str
    template: str
    post: tuple
    comment: tuple = ()


@dataclass(frozen=True)
class Row:
    """One of the project's own rows, written once for each process.

    `figure` is BENCH.NAME without the process, and `cell` the plain cell.
    """

    name: str
    figure: str
    cell: str
    about: str
    min: float | None = None
    max: float | None = None
    unit: str | None = None
    stretch: bool = False


@dataclass(frozen=True)
class Rows:
    """Rows that share one comment."""

    comment: tuple
    rows: tuple


@dataclass(frozen=True)
class Config:
    """One sign-off configuration: its file, its lock, its comments, its benches and its own rows."""

    path: str
    limits: str
    title: str
    library_comment: tuple
    layout: str
    benches: tuple
    rows: tuple
    extracted: str = ""


def levels_rows(bench, cell, what, prefix=""):
    """Return the low and high rows of one bench figure pair."""
    name = prefix or bench
    return (Row(f"{name}_low", f"{bench}.{prefix + '_' if prefix else ''}low_max", cell,
                f"highest settled low level of {what}", max=0.25, unit="VDD"),
            Row(f"{name}_high", f"{bench}.{prefix + '_' if prefix else ''}high_min", cell,
                f"lowest settled high level of {what}", min=0.75, unit="VDD"))


# Benches of cells.toml
CELL_BENCHES = (
    Bench("not", "benches/not.sp", (f"{LEVELS} --at 3m,6.05m,9.1m {NOT_EXPECT}",)),
    Bench("not_nonmerged", "benches/not_nonmerged.sp", (f"{LEVELS} --at 3m,6.05m,9.1m {NOT_EXPECT}",)),
    Bench("middle", "benches/middle.sp", (".venv/bin/python -m wimcells.measure.middle --code {code}",),
          ("Compare the middle nodes with the sizing solver at the process's code; the solver needs the",
           "project's numpy and scipy")),
    Bench("pair", "benches/pair.sp", (f"{LEVELS} --at 10m,41m --expect 'v(s)=1,1 v(sb)=0,0' --hold 30.4m "
                                      "--hold-expect 'v(s)=1 v(sb)=0' --pass",)),
    Bench("nand2", "benches/nand2.sp", (f"{LEVELS} {NAND2_EXPECT}",)),
    Bench("nand2_nonmerged", "benches/nand2_nonmerged.sp", (f"{LEVELS} {NAND2_EXPECT}",)),
    Bench("clocked", "benches/clocked.sp", (
        f"{LEVELS} --prefix write_driver --at 3m,18.05m,33.1m --settle 1m",
        "--expect 'v(data)=1,0,1 v(high)=1,1,1 v(low)=0,0,0 v(driver_a)=0,1,0 v(driver_y)=1,0,1 "
        "v(driver_z1)=0,1,0 v(driver_z2)=0,1,0' &&",
        f"{LEVELS} --prefix keeper --at 3m,18.05m,33.1m --settle 1m",
        "--expect 'v(data)=1,0,1 v(high)=1,1,1 v(low)=0,0,0 v(keeper_a)=0,1,0 v(keeper_y)=1,0,1 "
        "v(keeper_z1)=0,1,0 v(keeper_z2)=0,1,0' &&",
        f"{LEVELS} --prefix write_driver_fought --at 3m,18.05m,33.1m --settle 1m",
        "--expect 'v(driver_off1_a)=0,1,0 v(driver_off1_y)=1,1,1 v(driver_off1_z)=0,0,0 v(driver_off0_a)=0,1,0 "
        "v(driver_off0_y)=0,0,0 v(driver_off0_z)=1,1,1' &&",
        f"{LEVELS} --prefix keeper_fought --at 3m,18.05m,33.1m --settle 1m",
        "--expect 'v(keeper_off1_a)=0,1,0 v(keeper_off1_y)=1,1,1 v(keeper_off1_z)=0,0,0 v(keeper_off0_a)=0,1,0 "
        "v(keeper_off0_y)=0,0,0 v(keeper_off0_z)=1,1,1'",
    ), ("Print each group of the clocked bench under its own name",)),
)

# Own rows of cells.toml
ENABLED = "the enabled {gate} ({enable}), its st_not drivers and loads and the write line levels"
FOUGHT = ("the output of a disabled {gate} ({enable}) that an st_not holds at 1 or at 0 for at least 10 ms "
          "against each data value, its load and its data driver")

CELL_ROWS = (
    Rows(("Keep the review's loop case printed while it fails at fs",), (
        Row("pair_resolves_and_holds", "pair.pass", "st_not",
            "two st_not in a loop, started 0.02 V apart near the high rail, resolve at the corner's supply, "
            "end 20 ms at 150 mV with both nodes inside the band of 150 mV, and read back the value",
            min=1, stretch=True),
    )),
    Rows(("Hold the non-merged twin to the same rows as st_not",),
         levels_rows("not_nonmerged", "st_not_nonmerged",
                     "any gate output in the bench of the non-merged st_not")),
    Rows(("Hold the non-merged twin of st_nand2 to the same rows as st_nand2",),
         levels_rows("nand2_nonmerged", "st_nand2_nonmerged",
                     "any gate output in the bench of the non-merged st_nand2")),
    Rows(("Hold the clocked gates to the band while enabled and while an st_not fights their disabled output",),
         levels_rows("clocked", "write_driver", ENABLED.format(gate="write_driver", enable="W high"), "write_driver")
         + levels_rows("clocked", "keeper", ENABLED.format(gate="keeper", enable="W low"), "keeper")
         + levels_rows("clocked", "write_driver", FOUGHT.format(gate="write_driver", enable="W low"),
                       "write_driver_fought")
         + levels_rows("clocked", "keeper", FOUGHT.format(gate="keeper", enable="W high"), "keeper_fought")),
)

# Own rows of array8x8.toml, whose benches are not built yet
TILE_ROWS = (
    Rows(("Read a word, then write another one hold time after EN falls, and",
          "read both back (second review of the plan, case 1)"), (
        Row("read_then_write", "turnaround.pass", TILE,
            "a read of word 7 followed, one specified hold time after EN falls, by a write to word 0 leaves "
            "both words as written", min=1),
    )),
    Rows(("Write the first pattern once more after its inverse, so that every",
          "bit is written both ways (second review of the plan, case 2)"), (
        Row("both_flips", "pattern.flips_min", TILE, "fewest changes of value that the pattern bench writes into "
            "any one bit", min=2),
    )),
)

# Netlists that the sign-off simulates, each net's diffusion shared over its sides (doc/benches.rst)
# Magic's own netlists put a net's whole diffusion on one device side, and the
# kit's model gives every empty side a default junction that the p-well at VDD
# forward-biases.
SPREAD = "build/spread/{cell}.spice"

# Configurations that the module writes
CONFIGS = (
    Config("signoff/cells.toml", "signoff/cells.limits.toml", "Sign-off of the Schmitt-trigger blocks",
           (), "build/mag/{cell}.mag", CELL_BENCHES, CELL_ROWS, SPREAD),
    Config("signoff/array8x8.toml", "signoff/array8x8.limits.toml",
           "Sign-off of the 8x8 Schmitt-trigger latch tile",
           ("The tile is not drawn yet, so its layout is only noted",), "", (), TILE_ROWS),
)

# Folder of the decks that make writes from the templates
DECKS = "build/benches"

# A [vars] entry named in a locked row's cell or figure
VARIABLE = re.compile(r"\$([A-Za-z_][A-Za-z0-9_]*)")


def coded(cell, code):
    """Return the name under which the build draws a cell at a code."""
    return f"{cell}_code{code}"


def cells_at(code):
    """Return {plain cell: drawn cell} of every drawn cell at one code."""
    return {cell: coded(cell, code) for cell in CELLS}


@dataclass(frozen=True)
class Lock:
    """What a locked limits file asks of its configuration."""

    corners: dict
    names: tuple


def read_lock(path):
    """Return the corners of each process and the $NAME_at_P names of a locked limits file, in file order."""
    table = tables.read(path, ConfigError, "locked limits", "limits file")

    # Group the corners by process
    corners = {}
    for corner in table.get("corner", []):
        if not isinstance(corner, dict):
            raise ConfigError(f"{path}: a [[corner]] entry is not a table")
        process, name = corner.get("process"), corner.get("name")
        if process not in codes.PROCESSES:
            raise ConfigError(f"{path}: corner {name!r} has process {process!r}, not one of "
                              f"{', '.join(codes.PROCESSES)}")
        corners.setdefault(process, []).append(name)
    if not corners:
        raise ConfigError(f"{path}: no [[corner]] entries")

    # Collect the names of the rows, each a cell at a process of the corners
    names = []
    for row in table.get("spec", []):
        for key in ("cell", "figure"):
            for name in VARIABLE.findall(str(row.get(key, ""))):
                if name not in names:
                    names.append(name)
    for name in names:
        split(name, corners, path)
    return Lock(corners, tuple(names))


def split(name, corners, path):
    """Return the cell and the process of a NAME_at_P variable, or stop naming the lock."""
    cell, _, process = name.rpartition("_at_")
    if not cell or process not in corners:
        raise ConfigError(f"{path}: ${name} is not CELL_at_PROCESS for a process of the lock's corners")
    return cell, process


def trim_codes(path):
    """Return the code numbers of a trim table, lowest first."""
    try:
        return codes.numbers(codes.load(path), str(path))
    except codes.CodeError as error:
        raise ConfigError(str(error)) from None


def carried(path, lock, numbers):
    """Return {process: code} for the lock's processes, each code one of the trim table's."""
    try:
        by_process = codes.carried(path)
    except codes.CodeError as error:
        raise ConfigError(str(error)) from None
    result = {}
    for process in lock.corners:
        code = by_process[process]
        if code not in numbers:
            raise ConfigError(f"{path}: process {process} carries code {code}, which the trim table lacks")
        result[process] = code
    return result


def quote(text):
    """Return a TOML basic string."""
    return json.dumps(text)


def number(value):
    """Return a TOML number, whole numbers without a point."""
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    return repr(value)


def long_string(pieces):
    """Return pieces joined by spaces, as a TOML string on one line or on one line a piece."""
    if len(pieces) == 1:
        return quote(pieces[0])
    for piece in pieces:
        if "\\" in piece or '"' in piece or "\n" in piece:
            raise ConfigError(f"a piece of a long string holds a backslash, a double quote or a newline: {piece!r}")
    return '"""\\\n' + " \\\n".join(pieces) + '"""'


class Writer:
    """A TOML text and the table that it must parse to."""

    def __init__(self):
        self.lines = []
        self.data = {}

    def comment(self, lines):
        """Write comment lines."""
        self.lines += [f"# {line}" if line else "#" for line in lines]

    def blank(self):
        """Write an empty line."""
        self.lines.append("")

    def key(self, table, name, value, text=None):
        """Write one key of `table`, as `text` where given."""
        table[name] = value
        if text is None:
            if isinstance(value, str):
                text = quote(value)
            elif isinstance(value, bool):
                text = "true" if value else "false"
            elif isinstance(value, (int, float)):
                text = number(value)
            else:
                text = "[" + ", ".join(quote(item) for item in value) + "]"

                # Put a long list one item a line
                if len(name) + len(text) > 100:
                    text = "[\n" + "".join(f"    {quote(item)},\n" for item in value) + "]"
        self.lines.append(f"{name} = {text}")

    def table(self, name):
        """Start a table and return it."""
        self.lines.append(f"[{name}]")
        self.data[name] = {}
        return self.data[name]

    def entry(self, name):
        """Start an entry of an array of tables and return it."""
        self.lines.append(f"[[{name}]]")
        self.data.setdefault(name, []).append({})
        return self.data[name][-1]

    def text(self):
        """Return the text, once it parses to the table that was written."""
        text = "\n".join(self.lines) + "\n"
        if tomllib.loads(text) != self.data:
            raise ConfigError("the written configuration does not parse to its table")
        return text


def library(config, numbers, by_process):
    """Return {drawn cell: ports} of a configuration's library, in library order."""
    distinct = codes.distinct(by_process)
    if config.benches:
        drawn = {}
        for cell, ports in CELLS.items():
            for code in numbers if cell == REPLICA else distinct:
                drawn[coded(cell, code)] = ports
        return drawn

    # Give the tile one replica output for each code of the trim table
    outputs = " ".join(f"ROUT[{index}]" for index in reversed(range(len(numbers))))
    return {coded(TILE, code): f"{TILE_PORTS} {outputs}" for code in distinct}


def variables(config, lock, by_process):
    """Return {process: {NAME_at_P: drawn cell}} of the lock's names and the project's cells."""
    plain = list(CELLS) if config.benches else [TILE]
    for name in lock.names:
        cell, _ = split(name, lock.corners, config.limits)
        if cell not in plain:
            plain.append(cell)
    return {process: {f"{cell}_at_{process}": coded(cell, code) for cell in plain}
            for process, code in by_process.items()}


def write_row(writer, row, process, corners):
    """Write one project row for one process."""
    entry = writer.entry("spec")
    bench, figure = row.figure.split(".", 1)
    writer.key(entry, "name", f"{row.name}_{process}")
    writer.key(entry, "figure", f"{bench}_{process}.{figure}")
    for key in ("min", "max", "unit"):
        if getattr(row, key) is not None:
            writer.key(entry, key, getattr(row, key))
    writer.key(entry, "corners", corners)
    writer.key(entry, "reason", REASON)
    if row.stretch:
        writer.key(entry, "stretch", True)
    writer.key(entry, "cell", f"${row.cell}_at_{process}")
    writer.key(entry, "about", row.about)


def configuration(config, lock, numbers, by_process):
    """Return the text of one configuration."""
    writer = Writer()

    # Say that the file is generated, and how it is laid out
    writer.comment([f"Generated by {GENERATOR} from sizing/codes.toml and sizing/trim.toml; do not edit", "",
                    config.title, ""])
    writer.comment([f"Every {'bench and ' if config.benches else ''}row is written once for each process of "
                    "the locked corners, on the",
                    "cells at the code that sizing/codes.toml gives that process, and runs at that",
                    "process's corners. Processes with the same code share one drawn cell."])
    if config.benches:
        writer.comment([f"make writes each bench's deck into {DECKS}/ from its template in benches/,",
                        "with every cell renamed to the process's cell."])
    writer.blank()
    writer.key(writer.data, "include", config.limits)
    writer.blank()

    # Name the cell of each process
    table = writer.table("vars")
    for process, names in variables(config, lock, by_process).items():
        writer.comment([f"{process} carries code {by_process[process]}"])
        for name, cell in names.items():
            writer.key(table, name, cell)
    writer.blank()

    # List every drawn cell once
    drawn = library(config, numbers, by_process)
    writer.comment(config.library_comment)
    if config.benches:
        writer.comment([f"{REPLICA} is drawn at every code of sizing/trim.toml, as the tile's replicas, and the",
                        "other cells at each code that some process carries."])
    table = writer.table("library")
    writer.key(table, "cells", list(drawn))
    writer.key(table, "layout", config.layout)
    writer.key(table, "schematic", "build/spice/{cell}.spice")
    if config.extracted:
        writer.key(table, "extracted", config.extracted)
    for cell, ports in drawn.items():
        writer.blank()
        entry = writer.entry("cell")
        writer.key(entry, "name", cell)
        writer.key(entry, "ports", ports)
    writer.blank()

    # Set the simulator
    writer.comment(SPICE_COMMENT)
    table = writer.table("spice")
    writer.key(table, "init", SPICE["init"])
    writer.key(table, "options", SPICE["options"])

    # Write each bench once for each process
    for bench in config.benches:
        writer.blank()
        writer.comment(bench.comment)
        for index, (process, code) in enumerate(by_process.items()):
            if index:
                writer.blank()
            entry = writer.entry("bench")
            writer.key(entry, "name", f"{bench.name}_{process}")
            writer.key(entry, "deck", f"{DECKS}/{bench.name}_{process}.sp")
            pieces = tuple(piece.replace("{code}", str(code)) for piece in bench.post)
            writer.key(entry, "post", " ".join(pieces), long_string(pieces))

    # Write the project's rows once for each process
    for group in config.rows:
        writer.blank()
        writer.comment(group.comment)
        first = True
        for process, corners in lock.corners.items():
            for row in group.rows:
                if not first:
                    writer.blank()
                first = False
                write_row(writer, row, process, corners)
    return writer.text()


def deck(template, cells, title):
    """Return a template deck with the cell of every instance line renamed through `cells`.

    Only the subcircuit name, the last word of an instance line before its
    parameters, changes. An instance of a cell that `cells` lacks, a
    continued instance line and a template without instances stop the run.
    """
    template = Path(template)
    try:
        lines = template.read_text().splitlines()
    except OSError as error:
        raise ConfigError(f"{template}: cannot read the bench template ({error.strerror})") from None
    result = [f"* {title}"]
    control = False
    instances = 0
    for number, line in enumerate(lines, start=1):
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        if control or not word.startswith("x"):
            result.append(line)
            continue

        # Refuse instances that go on over a continuation line
        if number < len(lines) and lines[number].lstrip().startswith("+"):
            raise ConfigError(f"{template}:{number}: an instance line goes on over a '+' line, which the "
                              f"renaming does not take")

        # Rename the last word before the parameters
        words = [match for match in re.finditer(r"\S+", line) if "=" not in match.group()]
        if len(words) < 3:
            raise ConfigError(f"{template}:{number}: an instance line without nodes and a cell: {line.strip()!r}")
        name = words[-1]
        if name.group().lower() not in cells:
            raise ConfigError(f"{template}:{number}: instance {words[0].group()} names cell {name.group()!r}, "
                              f"which the table does not know (it knows {', '.join(cells)})")
        result.append(line[:name.start()] + cells[name.group().lower()] + line[name.end():])
        instances += 1
    if not instances:
        raise ConfigError(f"{template}: no instance of a cell")
    return "\n".join(result) + "\n"


@dataclass(frozen=True)
class Sources:
    """Files that the configurations are written from."""

    codes: str = codes.CODES_FILE
    trim: str = "sizing/trim.toml"
    root: str = "."


def inputs(config, sources):
    """Return the lock, the trim codes and the codes by process of one configuration."""
    root = Path(sources.root)
    lock = read_lock(root / config.limits)
    numbers = trim_codes(root / sources.trim)
    return lock, numbers, carried(root / sources.codes, lock, numbers)


def configurations(sources=Sources()):
    """Return {path: text} of every configuration."""
    result = {}
    for config in CONFIGS:
        lock, numbers, by_process = inputs(config, sources)
        result[config.path] = configuration(config, lock, numbers, by_process)
    return result


def decks(sources=Sources()):
    """Return {path: text} of every bench's deck for every process."""
    result = {}
    root = Path(sources.root)
    for config in CONFIGS:
        if not config.benches:
            continue
        _, _, by_process = inputs(config, sources)
        for bench in config.benches:
            for process, code in by_process.items():
                title = (f"Generated by {GENERATOR} from {bench.template} for {process}, code {code}; "
                         f"do not edit")
                result[f"{DECKS}/{bench.name}_{process}.sp"] = deck(root / bench.template, cells_at(code), title)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sign-off configurations and the decks of their benches.")
    parser.add_argument("--decks", action="store_true", help=f"write only the decks into {DECKS}/, as make does")
    parser.add_argument("--codes", default=codes.CODES_FILE, help="code of each process")
    parser.add_argument("--trim", default="sizing/trim.toml", help="trim codes")
    args = parser.parse_args(argv)
    sources = Sources(args.codes, args.trim)
    try:
        files = decks(sources) if args.decks else configurations(sources) | decks(sources)
    except ConfigError as error:
        print(f"wimcells.configs: {error}", file=sys.stderr)
        return 2

    # Write what changed, and drop decks of a process or bench that is gone
    # A deck that stays the same is left alone, so that a sign-off run that
    # reads it meanwhile never finds it missing or half written.
    folder = Path(DECKS)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.sp"):
        if old.as_posix() not in files:
            old.unlink()
            print(f"removed {old}")
    for path, text in files.items():
        path = Path(path)
        if path.is_file() and path.read_text() == text:
            print(f"kept {path}")
            continue
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
