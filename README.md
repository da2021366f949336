# wimcells

wimcells is a Python package of Magic layout primitives, each with an xschem schematic and bench. From these primitives it builds Schmitt-trigger (ST) memory for SKY130, so that a battery-free tag keeps its data through supply sags to a few hundred millivolts. The cells are drawn for a 250 mV supply on `nfet_01v8_lvt` and `pfet_01v8_lvt` devices at L = 0.35 um.

One Python description of each block writes its xschem schematic, a Magic Tcl script that draws its layout, and its bench. `make` runs xschem and Magic on them, and `signoff` judges what they built.

## What you need

| tool | use |
|---|---|
| Magic | draws the layouts, extracts them and checks them with its full rules |
| Netgen | compares layout and schematic (LVS) |
| KLayout | runs the kit's DRC deck |
| xschem | netlists the schematics and benches |
| ngspice | runs the benches |
| `signoff` | the sign-off command that the project needs (`signoff help` describes it) |

You also need the sky130A kit at `$PDK_ROOT` and Python 3.11 or newer. The package installs numpy, scipy and matplotlib, and its `test` extra installs pytest.

## Setting up

Build the cells and sign off both configurations from the repository's root:

```sh
python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && make && make signoff
```

Once the virtual environment exists, run the tests:

```sh
make test
```

`make test` first runs `make sizing` and `make codes`. `make codes` extracts the `st_not` replica of every trim code and sweeps each one at every process into `build/codes/`, which takes about 4 minutes on 2 cores, and `tests/test_replicas.py` then fails when its picks differ from `sizing/codes.toml`. `doc/sizing.rst` gives the time of `make sizing`.

`make` writes everything into `build/`. The schematics that Python writes go to `build/xschem/`, xschem's netlists to `build/spice/`, and Magic's scripts and layouts to `build/tcl/` and `build/mag/`.

## Sizing

The finger counts and trim codes in `sizing/` come from the sizing solver in `wimcells/sizing/`. It fits the subthreshold equation to ngspice sweeps of one unit finger of each type at every corner, and searches the counts and the trim codes. The 22 sweeps are committed in `sizing/sweeps/`.

| target | what it does |
|---|---|
| `make sizing` | re-simulates the two sweeps at tt, 25 C and stops unless they agree with the committed ones, then fits the committed sweeps, searches and writes fresh copies of the tables into `build/sizing/` |
| `make sizing-full` | runs all 22 sweeps, writes them into `build/sizing/sweeps/`, and fits and searches from them into `build/sizing/` |

The build reads the committed files and never writes them. A test fails when the committed tables and the fresh copies differ by more than the tolerances in `doc/sizing.rst`, which also explains the solver. After a change to the sweeps, you copy `build/sizing/sweeps/*.txt` into `sizing/sweeps/` and the three tables into `sizing/`.

## Sign-off

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means that a configuration is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, which holds the items that are not met yet. `SIGNOFF FAIL` and `SIGNOFF ERROR` mean that something failed outside that list or that the configuration could not be read.

| configuration | what it signs off |
|---|---|
| `signoff/cells.toml` | the gates and blocks, each on its own bench, with a bench and a cell for each process |
| `signoff/array8x8.toml` | the 8x8 tile, with a tile for each process |

Each process (tt, ss, ff, sf and fs) is signed off at its own corners, on the cells drawn at the trim code that the calibration picks there (`doc/trim.rst`). `doc/benches.rst` describes the benches of each process and how you run one.

Both configurations are generated. `python -m wimcells.configs` writes them from its table of benches and rows, `sizing/codes.toml` and `sizing/trim.toml`, so you change that table and run the command rather than edit the files. `make` writes each bench's deck for every process into `build/benches/` from its template in `benches/`. The limits of each configuration are in the file of the same name that ends in `.limits.toml`.

`make signoff` runs both configurations. CI runs `.ci/run`, which installs what the build needs, runs `make`, `make codes`, `make sizing`, the tests and both configurations, and prints `signoff/pending`.

The sign-off simulates the project's own extracted netlists, which `make` writes into `build/spread/`. Magic extracts each cell into `build/magic/`, and `python -m wimcells.spread` shares each net's diffusion area and perimeter over the device sides on it, because Magic puts it all on one side and the kit's model gives every empty side a default junction that the p-well at VDD forward-biases. `make codes` sweeps the same netlists. `doc/benches.rst` (Extracted netlists) gives the rule and the figures that it moved.

## Cells

The build draws every cell at a trim code, under a name that ends in the code. It draws `st_not` at every code 0 to 10, because these are the tile's replicas, and the other cells at the codes that some process carries, 0, 5, 7, 9 and 10. Processes with the same code share one drawn cell. `doc/trim.rst` gives the codes and the code of each process.

| cell | codes | what it is |
|---|---|---|
| `st_not_code{K}` | 0 to 10 | ST NOT, merged style, in which neighbouring fingers share a diffusion |
| `st_not_nonmerged_code{K}` | 0, 5, 7, 9, 10 | the same netlist as `st_not` in the non-merged style, in which every finger has its own diffusion and contacts |
| `st_nand2_code{K}` | 0, 5, 7, 9, 10 | ST NAND2, merged style |
| `st_nand2_nonmerged_code{K}` | 0, 5, 7, 9, 10 | the same netlist as `st_nand2` in the non-merged style |
| `keeper_code{K}` | 0, 5, 7, 9, 10 | the bitcell's keeper, an ST inverter whose pull-up and pull-down are cut while the write line is high, with a shunt chain in its pfet cut |
| `write_driver_code{K}` | 0, 5, 7, 9, 10 | the bitcell's write inverter, which drives its output from the data line only while the write line is high, with a shielded cut pair on both sides |

## Documents

| page | what it tells you |
|---|---|
| `doc/st_not.rst` | the ST NOT, its cells at each code, its layout, its benches and its signed-off levels at each process |
| `doc/st_nand2.rst` | the ST NAND2, its cells at each code, its layout and its signed-off levels at each process |
| `doc/clocked.rst` | the keeper and the write driver, how their cuts are shielded, their cells at each code and their signed-off levels at each process |
| `doc/benches.rst` | the benches of each process, how their decks are made and run, the `nand2` and `clocked` benches, and the sign-off results by process |
| `doc/latch.rst` | the latch of each process at its code, with writes, the bracket runs of every code and the mismatch runs |
| `doc/sizing.rst` | the sizing solver, the search of each process, the trim ladder and the solver's results by code and corner |
| `doc/trim.rst` | the trim codes, the code of each process, the cells at a code, the corners that the codes cannot cover and how a die is calibrated |
| `doc/array8x8.rst` | the rules that the 8x8 tile and its benches must keep, before it is drawn |
| `doc/design_review.rst` | the findings of the reviews of the plan and what covers each |
| `doc/study_trim_range.rst` | how far the trim range reaches on one ST NOT |
| `doc/ci_budget.rst` | the wall time of each CI step |

## Repository

| folder | contents |
|---|---|
| `wimcells/` | the Python package, with the primitives and the cell generators |
| `sizing/` | the fit, finger counts and trim codes of the sizing solver, and the code of each process with the replica sweeps it comes from, which the build reads |
| `benches/` | the bench templates, from which `make` writes each process's decks into `build/benches/` |
| `signoff/` | sign-off configurations, their limits and the pending list |
| `tests/` | unit tests for pytest, with their inputs in `tests/cases/` |
| `studies/` | studies that CI does not run |
| `doc/` | design documents |
| `.ci/` | the CI script |
