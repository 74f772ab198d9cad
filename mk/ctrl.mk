# controller views: d_cosim library and kit-cell netlist
CTRL_RTL := rtl/kotsar_ctrl.sv

.PHONY: ctrl
ctrl: build/ctrl/kotsar_ctrl.so build/ctrl/kotsar_ctrl_cells.spice
all: ctrl

# vlnggen names its library after the first .v argument, so with .sv sources
# we take whatever single library it leaves behind.
build/ctrl/kotsar_ctrl.so: rtl/kotsar_ctrl_cosim.sv $(CTRL_RTL)
	rm -rf build/ctrl/vlnggen && mkdir -p build/ctrl/vlnggen
	cd build/ctrl/vlnggen && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	@libs=$$(find build/ctrl/vlnggen -maxdepth 1 -name '*.so'); \
	  [ $$(echo "$$libs" | wc -w) -eq 1 ] || { echo "vlnggen built no library, see build/ctrl/vlnggen/vlnggen.log"; exit 1; }; \
	  mv $$libs $@

build/ctrl/kotsar_ctrl_cells.spice: flow/synth.tcl flow/kotsar_ctrl_cells.sv $(CTRL_RTL)
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c flow/synth.tcl
	@grep -q '^\.SUBCKT kotsar_ctrl_cells ' $@ || { echo "no kotsar_ctrl_cells subcircuit in $@"; exit 1; }
