# controller views: d_cosim library and kit-cell netlist
CTRL_RTL := rtl/kotsar_ctrl.sv

.PHONY: ctrl
ctrl: build/ctrl/kotsar_ctrl.so build/ctrl/kotsar_ctrl_cells.spice
all: ctrl

# the kit's cell models, for the controller's clock gates
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS  := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

# ngspice would read Verilator's options as its own, so they follow a --.
# vlnggen names its library after the first .v argument, the kit's model file
# here, so we take whatever single library it leaves behind. The kit's models
# carry specify blocks and timescales that Verilator only warns of.
build/ctrl/kotsar_ctrl.so: rtl/kotsar_ctrl_cosim.sv $(CTRL_RTL) $(KIT_MODELS)
	rm -rf build/ctrl/vlnggen && mkdir -p build/ctrl/vlnggen
	cd build/ctrl/vlnggen && ngspice -- vlnggen --top-module kotsar_ctrl_cosim \
	  -Wno-SPECIFYIGN -Wno-TIMESCALEMOD $(addprefix -v ,$(KIT_MODELS)) \
	  $(addprefix $(CURDIR)/,rtl/kotsar_ctrl_cosim.sv $(CTRL_RTL)) > vlnggen.log 2>&1
	@libs=$$(find build/ctrl/vlnggen -maxdepth 1 -name '*.so'); \
	  [ $$(echo "$$libs" | wc -w) -eq 1 ] || { echo "vlnggen built no library, see build/ctrl/vlnggen/vlnggen.log"; exit 1; }; \
	  mv $$libs $@

build/ctrl/kotsar_ctrl_cells.spice: flow/synth.tcl flow/kotsar_ctrl_cells.sv $(CTRL_RTL)
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c flow/synth.tcl
	@grep -q '^\.SUBCKT kotsar_ctrl_cells ' $@ || { echo "no kotsar_ctrl_cells subcircuit in $@"; exit 1; }
