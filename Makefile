# rhotank build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/rhotank.toml
CELLS := vco_pair vco_tank vco_bias vco_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlist sim test check clean plots

all: netlist

# Install the Python packages once
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# Netlist each leaf as a subcircuit; xschem needs its own folder under HOME
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) $<
	@test -s $@

# Main job: the VCO at typical
sim: setup netlist layout
	signoff sim $(CONFIG) osc --corner tt
	signoff sim $(CONFIG) current --corner tt

test: setup
	$(PYTHON) -m pytest -v tests

check: setup netlist layout
	signoff run $(CONFIG)

# Drawn core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/gds/vco_core.gds
CORE_SCHEMATIC := build/netlist/vco_core.spice
CORE_EXTRACTED := build/extracted/vco_core.reduced.spice

.PHONY: layout plot

layout: $(CORE_GDS) $(CORE_SCHEMATIC) $(CORE_EXTRACTED)

# Draw the core in Magic, then add the resistor marker that Magic leaves out
$(CORE_GDS): layout/vco_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@ build/gds/vco_core.magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl </dev/null
	$(PYTHON) layout/extblock.py build/gds/vco_core.magic.gds $@

# Join the core and the two leaves it calls for LVS
$(CORE_SCHEMATIC): spice/vco_core.spice build/netlist/vco_pair.spice build/netlist/vco_tank.spice
	cat $^ > $@

# Extract the core with Magic and merge its fingers, which the sign-off
# configurations simulate
$(CORE_EXTRACTED): $(CORE_GDS) $(CORE_SCHEMATIC) layout/extract.toml layout/reduce.py
	signoff extract layout/extract.toml vco_core
	$(PYTHON) layout/reduce.py build/extracted/vco_core.spice $@

# Datasheet curves from a sign-off run, named by RUN
RUN ?= the working tree
RUN_FOLDER ?= build/signoff/rhotank
plots:
	$(PYTHON) -m pip install --quiet -r doc/requirements.txt
	$(PYTHON) doc/plots.py "$(RUN)" --folder $(RUN_FOLDER)

# Picture of the drawn core
plot: $(CORE_GDS)
	$(PYTHON) layout/plot.py $(CORE_GDS) doc/vco_core_layout.png

clean:
	rm -rf build

# Crossing runs outside CI, judged by signoff into build/signoff/rhotank_crossings
WORKERS ?= $(shell nproc)
.PHONY: crossings
crossings: setup netlist layout
	signoff run -j $(WORKERS) crossings/rhotank_crossings.toml
