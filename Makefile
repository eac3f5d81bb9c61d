# rhotank build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/rhotank.toml
CELLS := vco_pair vco_tank vco_bias vco_buffer vco_prescaler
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

# Drawn blocks
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := vco_core vco_bias vco_buffer vco_prescaler
GDS := $(BLOCKS:%=build/gds/%.gds)
EXTRACTED := $(BLOCKS:%=build/extracted/%.reduced.spice)
CORE_SCHEMATIC := build/netlist/vco_core.spice

.PHONY: layout plot rules

layout: $(GDS) $(CORE_SCHEMATIC) $(EXTRACTED)

# Draw a block in Magic, then add the resistor marker that Magic leaves out
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@ build/gds/$*.magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	$(PYTHON) layout/extblock.py build/gds/$*.magic.gds $@

# Join the core and the two leaves it calls for LVS
$(CORE_SCHEMATIC): spice/vco_core.spice build/netlist/vco_pair.spice build/netlist/vco_tank.spice
	cat $^ > $@

# Extract a block with Magic and merge its fingers, which the sign-off
# configurations simulate
build/extracted/%.reduced.spice: build/gds/%.gds build/netlist/%.spice layout/extract.toml layout/reduce.py
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# Latch-up and wide-line spacing of every drawn block
rules: $(GDS)
	for gds in $(GDS); do $(PYTHON) layout/rules.py $$gds || exit 1; done

# Datasheet curves from a sign-off run, named by RUN
RUN ?= the working tree
RUN_FOLDER ?= build/signoff/rhotank
plots: setup
	$(PYTHON) doc/plots.py "$(RUN)" --folder $(RUN_FOLDER)

# Pictures of the drawn blocks
plot: $(GDS)
	for block in $(BLOCKS); do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png; done

clean:
	rm -rf build

# Crossing runs outside CI, judged by signoff into build/signoff/rhotank_crossings
WORKERS ?= $(shell nproc)
.PHONY: crossings
crossings: setup netlist layout
	signoff run -j $(WORKERS) crossings/rhotank_crossings.toml
