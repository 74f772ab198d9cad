# controller through the stock ORFS flow: routed netlist and the flow's reports
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/kotsar_ctrl/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/kotsar_ctrl/base
FLOW_INPUTS  := rtl/kotsar_ctrl.sv flow/flow.sh flow/config.mk flow/constraint.sdc \
                flow/tracks.tcl flow/cts.tcl flow/corners.tcl flow/typical.tcl
TYPICAL_LIB  := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Two benches can ask for the netlist at the same moment, so the flow runs
# under a lock. A caller that waited then finds the netlist up to date.
.PHONY: routed
routed:
	@mkdir -p build
	@flock build/flow.lock $(MAKE) --no-print-directory build/flow/kotsar_ctrl_routed.v

build/flow/kotsar_ctrl_routed.v: $(FLOW_INPUTS)
	rm -rf $@ $(addprefix $(FLOW_WORK)/,logs objects reports results)
	@mkdir -p $(FLOW_WORK)
	flow/flow.sh > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -n 30 $(FLOW_WORK)/flow.log; echo "the flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }
	@test -s $(FLOW_RESULTS)/6_final.v || { echo "the flow left no $(FLOW_RESULTS)/6_final.v"; exit 1; }
	TYPICAL_LIB=$(TYPICAL_LIB) RESULTS_DIR=$(FLOW_RESULTS) sta -no_init -no_splash -exit flow/typical.tcl \
	  > $(FLOW_REPORTS)/6_power_typ.rpt 2>&1 \
	  || { cat $(FLOW_REPORTS)/6_power_typ.rpt; echo "OpenSTA failed on the routed netlist"; exit 1; }
	cp $(FLOW_RESULTS)/6_final.v $@

# The routed controller as kit cells with one capacitor a net from the SPEF,
# for the system bench, and its power alone at tt outside CI. Callers run make
# routed first, because this rule does not take the flow's lock.
.PHONY: controller-power
build/ctrl/kotsar_ctrl_routed.spice: build/flow/kotsar_ctrl_routed.v build/ctrl/kotsar_ctrl_cells.spice \
                                     flow/routed_spice.tcl flow/wire_caps.py
	rm -f $@
	yosys -q -l build/ctrl/routed_spice.log -c flow/routed_spice.tcl
	python3 flow/wire_caps.py $(FLOW_RESULTS)/6_final.spef build/ctrl/kotsar_ctrl_routed_nowire.spice $@

controller-power:
	$(MAKE) --no-print-directory routed
	$(MAKE) --no-print-directory build/ctrl/kotsar_ctrl_routed.spice
	signoff sim signoff/kotsar.toml controller_power --corner tt -j 1
