# wimcells build

PYTHON ?= .venv/bin/python
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Name every cell at every code that the build draws
# The list comes from sizing/trim.toml and sizing/codes.toml; an empty list
# means that the package could not read them, and the build stops.
CELLS := $(shell $(PYTHON) -m wimcells.build --list 2>/dev/null)
SOURCES := $(shell find wimcells -name '*.py') sizing/fingers.toml sizing/trim.toml sizing/codes.toml

MAG := $(CELLS:%=build/mag/%.mag)
SPICE := $(CELLS:%=build/spice/%.spice)
SPREAD := $(CELLS:%=build/spread/%.spice)

SIZING_SOURCES := $(shell find wimcells/sizing -name '*.py') wimcells/kit.py wimcells/tables.py wimcells/ngspice.py wimcells/codes.py wimcells/replicas.py wimcells/calibrate.py \
	wimcells/primitives/finger_row.py \
	signoff/cells.limits.toml $(wildcard sizing/sweeps/*.txt)

.PHONY: all cells test signoff sizing clean
.SECONDARY:
all: cells $(MAG) $(SPICE) $(SPREAD) build/benches.stamp

# Stop when the cell list could not be read
cells:
	@test -n "$(CELLS)" || { $(PYTHON) -m wimcells.build --list; echo "no cells to build"; exit 1; }

# Write schematics and Magic scripts from the cell descriptions
build/views.stamp: $(SOURCES)
	$(PYTHON) -m wimcells.build --fingers sizing/fingers.toml --trim sizing/trim.toml --codes sizing/codes.toml --out build
	touch $@

build/xschem/%.sch build/tcl/%.tcl: build/views.stamp
	@test -f $@

# Draw each layout in Magic
build/mag/%.mag: build/tcl/%.tcl
	@mkdir -p build/mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl </dev/null >$*.magic.log 2>&1
	@test -f $@ || { echo "magic wrote no $@; see build/mag/$*.magic.log"; exit 1; }

# Netlist each schematic for LVS and the benches
# xschem gets an undo store in memory, because runs that start together can
# otherwise exit without a netlist.
build/spice/%.spice: build/xschem/%.sch
	@mkdir -p build/spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
		-o $(CURDIR)/build/spice -N $*.spice $< >build/spice/$*.xschem.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }

# Extract each layout flat with Magic into build/magic
build/magic/%.spice: build/mag/%.mag magic/extract.tcl
	@mkdir -p build/magic
	cd build/magic && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../magic/extract.tcl </dev/null >$*.magic.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "magic extracted no subcircuit $* into $@; see build/magic/$*.magic.log"; exit 1; }

# Share each net's diffusion over its device sides into build/spread
# The sign-off and make codes simulate these netlists, because Magic's put a
# net's whole diffusion on one side (doc/benches.rst, Extracted netlists).
build/spread/%.spice: build/magic/%.spice build/spice/%.spice wimcells/spread.py
	$(PYTHON) -m wimcells.spread --magic build/magic --schematic build/spice --out build/spread $*

# Write each bench's deck for every process from its template in benches/
BENCH_SOURCES := $(wildcard benches/*.sp) wimcells/configs.py wimcells/codes.py wimcells/tables.py \
	sizing/codes.toml sizing/trim.toml signoff/cells.limits.toml signoff/array8x8.limits.toml
build/benches.stamp: $(BENCH_SOURCES)
	$(PYTHON) -m wimcells.configs --decks
	touch $@

# Fit, search and trim into build/sizing from the committed sweeps in sizing/sweeps
# The committed sizing/ files stay as they are. The solver first re-simulates
# the two sweeps at tt, 25 C and stops unless they agree with the committed ones.
# numpy runs on one thread, because the solver runs its own two processes.
sizing: build/sizing/stamp
build/sizing/stamp: $(SIZING_SOURCES)
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m wimcells.sizing --sweeps sizing/sweeps --out build/sizing
	touch $@

# Run all 22 sweeps, then fit, search and trim into build/sizing
# The fresh sweeps go to build/sizing/sweeps, and you copy them into sizing/sweeps
# by hand. The stamp goes, so that the next make sizing refits the committed ones.
.PHONY: sizing-full
sizing-full:
	rm -f build/sizing/stamp
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m wimcells.sizing --full --out build/sizing

# Sweep the extracted replicas at every process and pick each process's code into build/codes
# The committed sizing/codes.toml stays as it is, and the build reads it.
REPLICAS := $(filter st_not_code%,$(CELLS))
CODES_SOURCES := wimcells/replicas.py wimcells/calibrate.py wimcells/ngspice.py wimcells/codes.py wimcells/kit.py \
	wimcells/tables.py wimcells/sizing/corners.py sizing/trim.toml signoff/cells.limits.toml
.PHONY: codes
codes: build/codes/codes.toml
build/codes/codes.toml: $(REPLICAS:%=build/spread/%.spice) $(CODES_SOURCES) | cells
	@test -n "$(REPLICAS)" || { echo "the build draws no st_not_code cells"; exit 1; }
	OMP_NUM_THREADS=1 $(PYTHON) -m wimcells.replicas --extracted build/spread --out build/codes

test: build/sizing/stamp build/codes/codes.toml all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cells.toml
	signoff run signoff/array8x8.toml

clean:
	rm -rf build

# Run the latch study outside CI (doc/latch.rst)
# Each kind writes studies/latch/KIND.csv and remakes doc/latch_table.rst.
# latch-study runs the three kinds one after another, because each one
# already keeps LATCH_WORKERS ngspice runs going.
LATCH_WORKERS ?= 2
LATCH_RUN = OMP_NUM_THREADS=1 $(PYTHON) studies/latch/run.py
.PHONY: latch-study latch-process latch-bracket latch-mismatch latch-table
latch-study:
	$(LATCH_RUN) process --workers $(LATCH_WORKERS)
	$(LATCH_RUN) bracket --workers $(LATCH_WORKERS)
	$(LATCH_RUN) mismatch --workers $(LATCH_WORKERS)
latch-process latch-bracket latch-mismatch: latch-%:
	$(LATCH_RUN) $* --workers $(LATCH_WORKERS)
latch-table:
	$(PYTHON) studies/latch/run.py table
