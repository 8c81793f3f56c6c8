# Fagri build

PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))

.PHONY: all netlist osdi lock check test signoff clean
.PRECIOUS: build/xschem/%.spice

all: netlist osdi

netlist: $(NETLISTS)

osdi: $(OSDI)

# netlist one leaf
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/symbols/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem $(XSCHEM_FLAGS) -o ../build/xschem -N $*.spice $*.sch
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi

# add junctions, spreads and wire loads
build/netlist/%.spice: build/xschem/%.spice tools/netlist.py
	$(PYTHON) tools/netlist.py $* $< $@

# compile the Verilog-A model
build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# closed loop at the typical corner
lock: all
	signoff sim signoff/fagri.toml loop --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/fagri.toml

check: test signoff

clean:
	rm -rf build
