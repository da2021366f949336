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

SIZING_SOURCES := $(shell find wimcells/sizing -name '*.py') wimcells/kit.py wimcells/tables.py wimcells/ngspice.py wimcells/codes.py \
	wimcells/primitives/finger_row.py \
	signoff/cells.limits.toml

.PHONY: all cells test signoff sizing clean
.SECONDARY:
all: cells $(MAG) $(SPICE)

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

# Fit, search and trim into build/sizing; the committed sizing/ files stay as they are
# numpy runs on one thread, because the solver runs its own two processes.
sizing: build/sizing/stamp
build/sizing/stamp: $(SIZING_SOURCES)
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m wimcells.sizing --out build/sizing
	touch $@

test: build/sizing/stamp all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cells.toml

clean:
	rm -rf build
