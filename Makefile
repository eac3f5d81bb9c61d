# rhotank build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/rhotank.toml
CELLS := vco_pair vco_tank vco_bias vco_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlist sim test check clean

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
sim: setup netlist
	signoff sim $(CONFIG) osc --corner tt
	signoff sim $(CONFIG) current --corner tt

test: setup
	$(PYTHON) -m pytest -v tests

check: setup netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
