# kotsar build: netlists, controller views, tests
SHELL := /bin/bash
CELLS := sampler cdac cdac_driver comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test clean
all: netlist

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, even in a clean HOME
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null
	@grep -q '^\*\*.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

include $(wildcard mk/*.mk)

clean:
	rm -rf build

test: all
	python3 -m pytest -q tests

# Crossings of the specification's ranges, run once outside CI. Both runs are
# made and kept in build/signoff/, and the target fails if either does.
.PHONY: crossings
crossings: all
	status=0; \
	signoff run crossings/crossings.toml || status=1; \
	signoff run crossings/cm_edges.toml || status=1; \
	exit $$status
