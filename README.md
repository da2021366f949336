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

Build the cells and sign off `signoff/cells.toml` from the repository's root:

```sh
python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && make && make signoff
```

Once the virtual environment exists, run the tests:

```sh
make test
```

`make test` first runs `make sizing`, which takes about 9 minutes on 2 cores the first time.

`make` writes everything into `build/`. The schematics that Python writes go to `build/xschem/`, xschem's netlists to `build/spice/`, and Magic's scripts and layouts to `build/tcl/` and `build/mag/`.

## Sizing

The finger counts and trim codes in `sizing/` come from the sizing solver in `wimcells/sizing/`. `make sizing` sweeps one unit finger of each type in ngspice at every corner, fits the subthreshold equation to the sweeps, searches the counts and the trim codes, and writes fresh copies into `build/sizing/`. The build reads the committed files and never writes them, and a test fails when they differ from the fresh copies. `doc/sizing.rst` explains the solver.

## Sign-off

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means that a configuration is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, which holds the items that are not met yet. `SIGNOFF FAIL` and `SIGNOFF ERROR` mean that something failed outside that list or that the configuration could not be read.

| configuration | what it signs off |
|---|---|
| `signoff/cells.toml` | the gates and blocks, each on its own bench |
| `signoff/array8x8.toml` | the 8x8 tile |

The limits of each configuration are in the file of the same name that ends in `.limits.toml`. CI runs `.ci/run`, which installs what the build needs, runs `make`, `make sizing`, the tests and both configurations, and prints `signoff/pending`.

## Cells

| cell | what it is |
|---|---|
| `st_not` | ST NOT, merged style, in which neighbouring fingers share a diffusion |
| `st_not_nonmerged` | the same netlist as `st_not` in the non-merged style, in which every finger has its own diffusion and contacts |
| `st_nand2` | ST NAND2, merged style |
| `st_nand2_nonmerged` | the same netlist as `st_nand2` in the non-merged style |
| `keeper` | the bitcell's keeper, an ST inverter whose pull-up and pull-down are cut while the write line is high |
| `write_driver` | the bitcell's write inverter, which drives its output from the data line only while the write line is high |

## Documents

| page | what it tells you |
|---|---|
| `doc/st_not.rst` | the ST NOT, its layout, its bench and its signed-off levels |
| `doc/st_nand2.rst` | the ST NAND2 and its layout |
| `doc/clocked.rst` | the keeper and the write driver, and how their cuts are shielded |
| `doc/benches.rst` | the `nand2` and `clocked` benches and their results |
| `doc/latch.rst` | whether one trim code keeps the bitcell's latch working at every corner |
| `doc/sizing.rst` | the sizing solver, the chosen counts and where one set of counts falls short |
| `doc/trim.rst` | the trim codes and the corners that they cannot cover |
| `doc/array8x8.rst` | the rules that the 8x8 tile and its benches must keep, before it is drawn |
| `doc/design_review.rst` | the findings of the reviews of the plan and what covers each |
| `doc/study_trim_range.rst` | how far the trim range reaches on one ST NOT |
| `doc/ci_budget.rst` | the wall time of each CI step |

## Repository

| folder | contents |
|---|---|
| `wimcells/` | the Python package, with the primitives and the cell generators |
| `sizing/` | the fit, finger counts and trim codes that `make sizing` writes and the cell generators read |
| `benches/` | the benches that `signoff` runs |
| `signoff/` | sign-off configurations, their limits and the pending list |
| `tests/` | unit tests for pytest, with their inputs in `tests/cases/` |
| `studies/` | studies that CI does not run |
| `doc/` | design documents |
| `.ci/` | the CI script |
