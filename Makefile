# rhotank build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := vco_pair vco_tank vco_bias vco_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist sim test check clean

all: netlist

netlist: $(NETLISTS)

# Netlist each leaf as a subcircuit; xschem needs its own folder under HOME
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) $<
	@test -s $@

sim: netlist
	signoff sim signoff/rhotank.toml osc --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: netlist
	signoff run signoff/rhotank.toml

clean:
	rm -rf build
