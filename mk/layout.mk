# comparator layout, drawn by a Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/gds/comparator.gds
all: layout

build/gds/comparator.gds: layout/comparator.tcl
	@mkdir -p build/gds
	rm -f $@
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/comparator.log 2>&1
	@grep -q "Error" build/gds/comparator.log && { grep "Error" build/gds/comparator.log; rm -f $@; exit 1; } || true
	@test -s $@ || { echo "magic wrote no $@, see build/gds/comparator.log"; exit 1; }

doc/comparator_layout.png: build/gds/comparator.gds layout/snapshot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/snapshot.py
